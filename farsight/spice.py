"""Running ngspice decks from signoff's command benches."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE_LEVELS = ("spice/cint2.spice", "spice/qdsm.spice")


class SimulationError(RuntimeError):
    """ngspice failed, or left out a result that a figure needs."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vrefp: float
    vrefn: float
    vcm: float
    header: str
    netlist: str
    folder: Path

    @classmethod
    def from_environment(cls):
        """The corner that signoff sets for a command bench; every variable must be there."""
        names = ("CORNER", "VDD", "TEMP", "VREFP", "VREFN", "VCM", "HEADER", "NETLIST", "DIR")
        missing = [n for n in names if not os.environ.get(f"SIGNOFF_{n}")]
        if missing:
            raise SimulationError("not run by signoff: missing " + ", ".join(f"SIGNOFF_{n}" for n in missing))
        get = lambda n: os.environ[f"SIGNOFF_{n}"]
        return cls(get("CORNER"), float(get("VDD")), float(get("TEMP")), float(get("VREFP")),
                   float(get("VREFN")), float(get("VCM")), get("HEADER"), get("NETLIST"), Path(get("DIR")))

    def preamble(self):
        """Model, corner and cell lines that open every deck of a command bench."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / level}" for level in SPICE_LEVELS]
        # the held operating points converge at ss, -40 C only with the default reltol
        lines.append(".options method=gear reltol=1e-3")
        return "\n".join(lines)


def instance_geometry(netlist, name):
    """Parameters of one rppd instance line of a SPICE netlist, as written there."""
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == name and "rppd" in words:
            geometry = words[words.index("rppd") + 1:]
            if geometry and all(re.fullmatch(r"\w+=[\w.+-]+", word) for word in geometry):
                return " ".join(geometry)
            raise SimulationError(f"{name}: unparsed geometry {' '.join(geometry)!r}")
    raise SimulationError(f"no rppd instance {name} in the netlist")


def run(deck, folder, name):
    """Writes DECK as NAME.sp in FOLDER, runs ngspice in batch and returns its log.

    No time limit is set here: signoff's own bench time-out ends a run that hangs.
    """
    return run_timed(deck, folder, name)[0]


def run_timed(deck, folder, name):
    """As run, and also the CPU seconds (user and system) of that ngspice process alone.

    Within one sign-off run a deck that another bench has already run word for word, with the same
    included files, is not run again: its log and output files are copied from that run (see
    shared_decks). The CPU returned is then that of the run that made them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    store = shared_decks()
    if store is None:
        return _simulate(folder, name)
    store.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck, folder)
    with open(store / f"{key}.lock", "w") as lock:
        # A bench that meets a deck another bench is running waits here for its result
        fcntl.flock(lock, fcntl.LOCK_EX)
        entry = store / key
        if (entry / DONE).exists():
            return _copy_result(entry, folder, name)
        before = _snapshot(folder)
        log, cpu = _simulate(folder, name)
        _keep_result(folder, name, before, entry, cpu)
        return log, cpu


def _simulate(folder, name):
    path = folder / f"{name}.sp"
    out_path, err_path = folder / f"{name}.stdout", folder / f"{name}.stderr"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err)

        # Reap the child here rather than through Popen, because only wait4 returns the usage of
        # exactly this process. os.times would also count other benches' children that end meanwhile.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = out_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0 or "Error" in log or "error:" in log.lower():
        tail = "\n".join(log.splitlines()[-15:])
        raise SimulationError(f"{name}: ngspice failed (exit {process.returncode})\n{tail}")
    return log, usage.ru_utime + usage.ru_stime


# SHARED DECKS
# The model and modulator benches run the same block decks at a corner, and the ota, loop-delay and
# comparator-offset benches run decks that the model bench runs at the same mismatch sample. Within
# one sign-off run of a configuration such a deck runs once. A deck is known by its text with the
# title and comment lines left out and each included project file put in its place, so a change to
# any netlist or cell it reads makes it a new deck. The kit's files are known by path. The store
# lies in the configuration's own folder, which signoff empties at the start of every run, so no
# result outlives the run that made it; outside signoff nothing is shared.
DONE = "done"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\"?([^\s\"]+)\"?(.*)$", re.IGNORECASE)


def shared_decks():
    """The store of one sign-off run: the configuration's folder above signoff's run folder."""
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        return None
    run_folder = Path(run_folder).resolve()
    if len(run_folder.parents) < 4 or run_folder.parents[1].name != "spec":
        raise SimulationError(f"SIGNOFF_DIR {run_folder} is not BENCH/RUN under a spec folder")
    return run_folder.parents[2] / "shared_decks"


def deck_text(text, folder, depth=0, title=True):
    """TEXT as the key sees it: no title or comment lines, project files included in place."""
    if depth > 8:
        raise SimulationError("includes nested deeper than eight files")
    lines = text.splitlines()[1:] if title else text.splitlines()
    kept = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = INCLUDE.match(stripped)
        if match:
            target = Path(match.group(2))
            target = target if target.is_absolute() else Path(folder) / target
            kit = os.environ.get("PDK_ROOT")
            if kit and str(target.resolve()).startswith(str(Path(kit).resolve())):
                kept.append(stripped)
                continue
            if not target.exists():
                raise SimulationError(f"included file {target} is missing")
            kept.append(f"<{match.group(1).lower()} {match.group(3).strip()}>")
            kept.append(deck_text(target.read_text(errors="replace"), target.parent, depth + 1, title=False))
            continue
        kept.append(stripped)
    return "\n".join(kept)


def deck_key(deck, folder):
    return hashlib.sha256(deck_text(deck, folder).encode()).hexdigest()[:24]


def _snapshot(folder):
    return {item.name: item.stat().st_mtime_ns for item in folder.iterdir() if item.is_file()}


def _keep_result(folder, name, before, entry, cpu):
    """Copies what the run wrote in FOLDER (its log and output files) into the store."""
    partial = entry.with_name(entry.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir()
    for item in folder.iterdir():
        if item.is_file() and item.name != f"{name}.sp" and before.get(item.name) != item.stat().st_mtime_ns:
            shutil.copy2(item, partial / ("log" if item.name == f"{name}.log" else f"out.{item.name}"))
    (partial / DONE).write_text(f"{cpu!r}\n")
    shutil.rmtree(entry, ignore_errors=True)
    partial.rename(entry)


def _copy_result(entry, folder, name):
    for item in entry.iterdir():
        if item.name.startswith("out."):
            shutil.copy2(item, folder / item.name[len("out."):])
    log = (entry / "log").read_text(errors="replace")
    (folder / f"{name}.log").write_text(log)
    (folder / f"{name}.shared").write_text(
        f"log and output files copied from deck {entry.name}, run once in this sign-off run\n")
    return log, float((entry / DONE).read_text())


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench_entry(main, bench):
    """Runs a command bench's main; a simulation or measurement that fails exits non-zero."""
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)

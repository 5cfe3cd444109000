"""Running ngspice decks from signoff's command benches."""

import os
import re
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
    """As run, and also the CPU seconds (user and system) of that ngspice process alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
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

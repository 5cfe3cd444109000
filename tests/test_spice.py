import os
import subprocess
import sys
import threading

import pytest

from farsight import spice

# A stand-in for ngspice: burns the CPU seconds given in its deck, prints and exits as told
FAKE_NGSPICE = f"""#!{sys.executable}
import sys, time
words = open(sys.argv[-1]).read().split()
burn, code = float(words[0]), int(words[1])
end = time.process_time() + burn
while time.process_time() < end:
    pass
print("done")
sys.exit(code)
"""

BURN = [sys.executable, "-c", "import time\nend = time.process_time() + 1.0\nwhile time.process_time() < end: pass"]


def install(program_text, tmp_path, monkeypatch):
    """PROGRAM_TEXT as the ngspice that PATH finds first."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(program_text)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    install(FAKE_NGSPICE, tmp_path, monkeypatch)
    return tmp_path


def test_cpu_is_the_process_alone(fake_ngspice):
    # a sibling child that burns 1 s and ends during the run must not be counted
    _, start_up = spice.run_timed("0 0\n", fake_ngspice / "run", "empty")
    sibling = threading.Thread(target=subprocess.run, args=(BURN,))
    before = os.times()
    sibling.start()
    log, cpu = spice.run_timed("0.5 0\n", fake_ngspice / "run", "deck")
    sibling.join()
    after = os.times()
    children = after.children_user + after.children_system - before.children_user - before.children_system
    assert "done" in log
    assert cpu - start_up == pytest.approx(0.5, abs=0.15)
    assert children > cpu + 0.8
    assert (fake_ngspice / "run" / "deck.log").read_text() == log


def test_cpu_follows_the_load(fake_ngspice):
    _, short = spice.run_timed("0.1 0\n", fake_ngspice / "run", "short")
    _, long = spice.run_timed("0.5 0\n", fake_ngspice / "run", "long")
    assert long - short == pytest.approx(0.4, abs=0.1)


def test_failed_run_raises(fake_ngspice):
    with pytest.raises(spice.SimulationError, match="exit 3"):
        spice.run_timed("0 3\n", fake_ngspice / "run", "deck")


def test_run_returns_the_log(fake_ngspice):
    assert spice.run("0 0\n", fake_ngspice / "run", "deck").strip() == "done"
    assert sorted(path.name for path in (fake_ngspice / "run").iterdir()) == ["deck.log", "deck.sp"]


# SHARED DECKS
# A stand-in that counts its runs, writes an output file and fails when its deck says so
COUNTING_NGSPICE = f"""#!{sys.executable}
import os, sys, time
text = open(sys.argv[-1]).read()
with open(os.environ["FAKE_RUNS"], "a") as runs:
    runs.write(os.getcwd() + "\\n")
time.sleep(0.3 if "slow" in text else 0)
open("out.txt", "w").write(text.splitlines()[-1])
print("done " + text.splitlines()[-1])
sys.exit(3 if "fail" in text else 0)
"""


@pytest.fixture
def counting(tmp_path, monkeypatch):
    install(COUNTING_NGSPICE, tmp_path, monkeypatch)
    monkeypatch.setenv("FAKE_RUNS", str(tmp_path / "runs.txt"))
    config = tmp_path / "build" / "signoff" / "qdsm"
    monkeypatch.setenv("SIGNOFF_DIR", str(config / "spec" / "model" / "tt"))
    (tmp_path / "runs.txt").write_text("")
    return tmp_path, config


def runs(tmp_path):
    return len((tmp_path / "runs.txt").read_text().splitlines())


def test_same_deck_runs_once(counting):
    tmp_path, config = counting
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\nR1 a b 1k\n")
    deck = "* title one\n.include {}\nvalue 7\n".format(cells)
    log, _ = spice.run_timed(deck, config / "spec" / "model" / "tt" / "gain", "gain")
    # another title and comment, the same circuit: copied, with the output file and a note
    other = "* title two\n* a comment\n.include {}\nvalue 7\n".format(cells)
    copied, _ = spice.run_timed(other, config / "spec" / "ota" / "tt" / "gain", "gain")
    assert runs(tmp_path) == 1
    assert copied == log and "done value 7" in log
    assert (config / "spec" / "ota" / "tt" / "gain" / "out.txt").read_text() == "value 7"
    assert (config / "spec" / "ota" / "tt" / "gain" / "gain.shared").exists()
    assert not (config / "spec" / "model" / "tt" / "gain" / "gain.shared").exists()


def test_changed_include_or_line_runs_again(counting):
    tmp_path, config = counting
    cells = tmp_path / "cells.spice"
    cells.write_text("R1 a b 1k\n")
    deck = "* t\n.include {}\nvalue 7\n".format(cells)
    spice.run_timed(deck, config / "spec" / "a" / "tt", "x")
    cells.write_text("R1 a b 2k\n")
    spice.run_timed(deck, config / "spec" / "b" / "tt", "x")
    spice.run_timed(deck.replace("value 7", "value 8"), config / "spec" / "c" / "tt", "x")
    assert runs(tmp_path) == 3


def test_missing_include_fails(counting):
    tmp_path, config = counting
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.run_timed("* t\n.include {}\nvalue 7\n".format(tmp_path / "nothing.spice"),
                        config / "spec" / "a" / "tt", "x")


def test_failed_deck_is_not_shared(counting):
    tmp_path, config = counting
    for bench in ("a", "b"):
        with pytest.raises(spice.SimulationError, match="exit 3"):
            spice.run_timed("* t\nfail\n", config / "spec" / bench / "tt", "x")
    assert runs(tmp_path) == 2


def test_nothing_shared_outside_signoff(counting, monkeypatch):
    tmp_path, _ = counting
    monkeypatch.delenv("SIGNOFF_DIR")
    spice.run_timed("* t\nvalue 1\n", tmp_path / "one", "x")
    spice.run_timed("* t\nvalue 1\n", tmp_path / "two", "x")
    assert runs(tmp_path) == 2


def test_garbled_run_folder_fails(counting, monkeypatch):
    tmp_path, _ = counting
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere" / "tt"))
    with pytest.raises(spice.SimulationError, match="not BENCH/RUN"):
        spice.run_timed("* t\nvalue 1\n", tmp_path / "one", "x")


def test_concurrent_benches_wait_for_one_run(counting):
    tmp_path, config = counting
    folders = [config / "spec" / bench / "tt" for bench in ("a", "b", "c")]
    threads = [threading.Thread(target=spice.run_timed, args=("* t\nslow\n", folder, "x")) for folder in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert runs(tmp_path) == 1
    assert all((folder / "out.txt").read_text() == "slow" for folder in folders)

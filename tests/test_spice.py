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


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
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

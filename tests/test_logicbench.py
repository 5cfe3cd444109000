import math
import sys
from pathlib import Path

import pytest

from farsight import logicbench
from farsight.logicbench import BenchError

CASES = Path(__file__).parent / "cases"
LSB_HZ = 50e3
C_INT = 16.6e-12


def ideal_parameters(iq_scale=1.0, c_q=C_INT):
    parameters = {"c1_i": C_INT, "c1_q": c_q, "c2_i": C_INT, "c2_q": c_q}
    for stage in (1, 2):
        for bit in range(7):
            step = 2 ** bit * 2 * math.pi * LSB_HZ * C_INT
            parameters[f"g{stage}_iq_b{bit}"] = step * iq_scale
            parameters[f"g{stage}_qi_b{bit}"] = step
    return parameters


# FIGURES
def test_figures_of_known_outputs():
    assert logicbench.figure((CASES / "logic_bench.log").read_text(), "failures") == 2
    assert logicbench.figure((CASES / "logic_reset.log").read_text(), "unknown_outputs") == 7
    assert logicbench.figure("failures = 0\n", "failures") == 0


def test_missing_repeated_or_garbled_figure_raises():
    known = (CASES / "logic_bench.log").read_text()
    with pytest.raises(BenchError, match="found 0"):
        logicbench.figure(known.replace("failures = 2\n", ""), "failures")
    with pytest.raises(BenchError, match="found 2"):
        logicbench.figure(known + "failures = 0\n", "failures")
    for garbled in ("failures = two", "failures = -1", "failures = 2 3", "failures = nan", "failures ="):
        with pytest.raises(BenchError, match="unparsed"):
            logicbench.figure(known.replace("failures = 2", garbled), "failures")


def test_failed_run_gives_no_figure(tmp_path):
    crashed = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"]
    with pytest.raises(BenchError, match="exited with 3"):
        logicbench.run(crashed, "failures", tmp_path, "bench.log")
    silent = [sys.executable, "-c", "print('done')"]
    with pytest.raises(BenchError, match="found 0"):
        logicbench.run(silent, "failures", tmp_path, "bench.log")
    clean = [sys.executable, "-c", "print('failures = 4')"]
    assert logicbench.run(clean, "failures", tmp_path, "bench.log")[0] == 4


def test_missing_tool_fails_without_a_figure(monkeypatch, capsys):
    monkeypatch.setattr(logicbench.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    assert logicbench.main(["reset"]) == 1
    captured = capsys.readouterr()
    assert "not installed: iverilog" in captured.err
    assert "=" not in captured.out


# ZEROS AND CODE PAIRS
def test_pole_of_each_integrator():
    parameters = ideal_parameters()
    assert logicbench.pole_hz(parameters, 1, 9) == pytest.approx(450e3, rel=1e-12)
    assert logicbench.pole_hz(parameters, 2, 33) == pytest.approx(1.65e6, rel=1e-12)
    assert logicbench.pole_hz(parameters, 1, 0) == 0.0

    # geometric mean of the two directions and of the two capacitors
    assert logicbench.pole_hz(ideal_parameters(iq_scale=4.0), 1, 9) == pytest.approx(900e3, rel=1e-12)
    assert logicbench.pole_hz(ideal_parameters(c_q=4 * C_INT), 2, 9) == pytest.approx(225e3, rel=1e-12)

    with pytest.raises(KeyError):
        logicbench.pole_hz({"c1_i": C_INT}, 1, 9)


def test_code_pairs_change_one_code_at_a_time_and_reload():
    centres = [(0, 22), (9, 33), (29, 53), (71, 95)]
    pairs = logicbench.code_pairs(centres)
    assert all(centre in pairs for centre in centres)
    steps = list(zip(pairs, pairs[1:]))
    assert any(before[0] != after[0] and before[1] == after[1] for before, after in steps)
    assert any(before[0] == after[0] and before[1] != after[1] for before, after in steps)
    assert pairs[-1] == pairs[-2]
    assert {0, 127} <= {code for pair in pairs for code in pair}
    assert all(0 <= code <= 127 for pair in pairs for code in pair)


def test_pair_lines_carry_both_zeros():
    line = logicbench.pair_lines(ideal_parameters(), [(9, 33)])
    code1, code2, zero1, zero2 = line.split()
    assert (int(code1), int(code2)) == (9, 33)
    assert float(zero1) == pytest.approx(450e3, rel=1e-9)
    assert float(zero2) == pytest.approx(1.65e6, rel=1e-9)

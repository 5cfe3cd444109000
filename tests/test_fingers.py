from pathlib import Path

import pytest

from farsight import fingers

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def lines_of(text):
    return [line for line in text.splitlines() if line.startswith(("X", "C"))]


def test_swapped_fingers_merge_and_others_stay():
    merged, before, after = fingers.merge(CASE.read_text())
    lines = lines_of(merged)
    assert (before, after) == (5, 4)
    assert lines[0] == ("X0 a g b VSS sg13_lv_nmos ad=3e-13 as=3e-13 pd=1.5e-06 ps=1.5e-06 "
                        "w=1.6u l=0.4u pre_layout=0 m=2")
    assert lines[1].startswith("X2 a h b VSS sg13_lv_nmos") and "m=" not in lines[1]
    assert lines[2].startswith("X3 a g b VDD sg13_lv_pmos") and "m=" not in lines[2]
    assert lines[3].startswith("X4 a g b VSS sg13_lv_nmos") and "l=0.13u" in lines[3]
    assert lines[4] == "Cw0 a VSS 1.5e-15"


def test_total_junction_area_is_kept():
    merged, _, _ = fingers.merge(CASE.read_text())
    first = lines_of(merged)[0].split()
    params = dict(word.split("=") for word in first[6:])
    assert fingers.value(params["ad"]) * int(params["m"]) == pytest.approx(0.6e-12)


def test_numbers_with_suffixes():
    assert fingers.value("3.58u") == pytest.approx(3.58e-6)
    assert fingers.value("2meg") == pytest.approx(2e6)
    assert fingers.value("1e-15") == pytest.approx(1e-15)
    with pytest.raises(fingers.NetlistError):
        fingers.value("3.5x")


def test_garbled_or_multiplied_finger_fails():
    with pytest.raises(fingers.NetlistError, match="parameter"):
        fingers.merge("X0 a g b VSS sg13_lv_nmos w=1u l\n")
    with pytest.raises(fingers.NetlistError, match="m = 2"):
        fingers.merge("X0 a g b VSS sg13_lv_nmos w=1u l=1u m=2\n")


def test_missing_or_empty_netlist_fails(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\nC0 a 0 1f\n")
    assert fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert "no transistor" in capsys.readouterr().err

from pathlib import Path

import pytest

from farsight import extracted

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def lines_of(text):
    return [line for line in text.splitlines() if line.startswith(("X", "C"))]


def test_swapped_fingers_merge_and_others_stay():
    merged, before, after = extracted.merge(CASE.read_text())
    lines = lines_of(merged)
    assert (before, after) == (5, 4)
    assert lines[0] == ("X0 a g b VSS sg13_lv_nmos ad=3e-13 as=3e-13 pd=1.5e-06 ps=1.5e-06 "
                        "w=1.6u l=0.4u pre_layout=0 m=2")
    assert lines[1].startswith("X2 a h b VSS sg13_lv_nmos") and "m=" not in lines[1]
    assert lines[2].startswith("X3 a g b VDD sg13_lv_pmos") and "m=" not in lines[2]
    assert lines[3].startswith("X4 a g b VSS sg13_lv_nmos") and "l=0.13u" in lines[3]
    assert lines[4] == "Cw0 a VSS 1.5e-15"


def test_total_junction_area_is_kept():
    merged, _, _ = extracted.merge(CASE.read_text())
    first = lines_of(merged)[0].split()
    params = dict(word.split("=") for word in first[6:])
    assert extracted.value(params["ad"]) * int(params["m"]) == pytest.approx(0.6e-12)


def test_numbers_with_suffixes():
    assert extracted.value("3.58u") == pytest.approx(3.58e-6)
    assert extracted.value("2meg") == pytest.approx(2e6)
    assert extracted.value("1e-15") == pytest.approx(1e-15)
    with pytest.raises(extracted.NetlistError):
        extracted.value("3.5x")


def test_garbled_or_multiplied_finger_fails():
    with pytest.raises(extracted.NetlistError, match="parameter"):
        extracted.merge("X0 a g b VSS sg13_lv_nmos w=1u l\n")
    with pytest.raises(extracted.NetlistError, match="m = 2"):
        extracted.merge("X0 a g b VSS sg13_lv_nmos w=1u l=1u m=2\n")


def test_missing_or_empty_netlist_fails(tmp_path, capsys):
    assert extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\nC0 a 0 1f\n")
    assert extracted.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert "no transistor" in capsys.readouterr().err


def test_small_capacitors_left_out_at_the_threshold():
    text = "C1 a 0 0.9f\nC2 a b 1e-15\nCw3 b 0 2.5e-15\nX0 a g b VSS sg13_lv_nmos w=1u l=1u\n"
    merged, _, _ = extracted.merge(text, 1e-15)
    assert [line.split()[0] for line in merged.splitlines()] == ["C2", "Cw3", "X0"]
    merged, _, _ = extracted.merge(text)
    assert len(merged.splitlines()) == 4
    with pytest.raises(extracted.NetlistError, match="capacitor"):
        extracted.merge("C1 a 0\n", 1e-15)


LOADS = Path(__file__).parent / "cases" / "vg_loads.spice"


def test_node_capacitance_sums_by_the_far_net():
    loads = extracted.node_capacitance(LOADS.read_text(), "cint1", "vgip")
    assert sorted(loads) == ["pip", "vdd", "vgin", "vss"]
    assert loads["vss"] == pytest.approx(200e-15)
    assert loads["vgin"] == pytest.approx(60e-15)
    assert loads["pip"] == pytest.approx(40e-15)
    assert loads["vdd"] == pytest.approx(10e-15)


def test_node_capacitance_reads_the_first_definition_and_continued_ports():
    assert extracted.node_capacitance(LOADS.read_text(), "CINT1", "VGIN") == pytest.approx(
        {"vss": 150e-15, "vgip": 60e-15, "pin": 30e-15})
    assert extracted.node_capacitance(LOADS.read_text(), "cint1", "spare") == {}


def test_node_capacitance_fails_on_missing_or_garbled_input():
    text = LOADS.read_text()
    with pytest.raises(extracted.NetlistError, match="no subcircuit cint2"):
        extracted.node_capacitance(text, "cint2", "vgip")
    with pytest.raises(extracted.NetlistError, match="no net vgqp"):
        extracted.node_capacitance(text, "cint1", "vgqp")
    with pytest.raises(extracted.NetlistError, match="unreadable number"):
        extracted.node_capacitance(text.replace("200f", "200x"), "cint1", "vgip")
    with pytest.raises(extracted.NetlistError, match="no .ends"):
        extracted.node_capacitance(text.split(".ends")[0], "cint1", "vgip")

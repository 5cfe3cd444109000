import subprocess
import tomllib

import pytest

from farsight import coeffs, model, spice

CONFIG = tomllib.loads((spice.ROOT / "signoff" / "qdsm.toml").read_text())
LIMITS = tomllib.loads((spice.ROOT / "signoff" / "qdsm.limits.toml").read_text())


def row(table, name):
    return next(entry for entry in table["spec"] if entry["name"] == name)


def test_nominal_row_is_the_specification_row_on_one_run():
    nominal, locked = row(CONFIG, "image_rejection_nominal"), row(LIMITS, "image_rejection")
    assert nominal["figure"] == locked["figure"] == "model.irr_db"
    assert nominal["min"] == locked["min"] == 40
    assert nominal["corners"] == ["tt"] and len(nominal["reason"].split()) >= 3
    assert "samples" not in nominal and "max" not in nominal


def test_bank_fault_aims_at_the_nominal_row():
    fault = next(entry for entry in CONFIG["fault"] if entry["name"] == "bank_bit_one_direction")
    assert fault["fails"] == "spec:image_rejection_nominal"


def test_bank_fault_falls_below_the_nominal_row():
    # the patch doubles bit 3 of bank 1's Q-to-I string on one leg, so that direction's bit 3 is
    # half as large again, which the ideal loop at the design's codes turns into an image near 34 dB
    built = subprocess.run(model.BUILD_COMMAND.split(), cwd=model.ROOT, capture_output=True, text=True)
    assert built.returncode == 0
    design = coeffs.design(1e6, 2e6)
    ideal = model.nominal_parameters(design)
    count = 2 ** 15
    tone = model.tone_near(design.fc, count)
    amplitude = ideal["vfs"] * 10 ** (-6 / 20)
    figures = []
    for parameters in (ideal, dict(ideal, g1_qi_b3=1.5 * ideal["g1_qi_b3"])):
        i_bits, q_bits = model.run(parameters, amplitude, tone, count, design.codes)
        figures.append(model.image_rejection_db(i_bits + 1j * q_bits, tone))
    minimum = row(CONFIG, "image_rejection_nominal")["min"]
    assert figures[0] == pytest.approx(59.9, abs=2) and figures[0] > minimum
    assert figures[1] == pytest.approx(34.5, abs=2) and figures[1] < minimum

import subprocess
import tomllib

import numpy as np
import pytest

from farsight import model, modulator, replaylimit, spice

CODES = (9, 32)
PARAMETERS = replaylimit.read_parameters(spice.ROOT / "tests" / "cases" / "model_parameters_tt.txt")
AMPLITUDE = PARAMETERS["vfs"] * 10 ** (-6 / 20)
SETTLE = 512


def replay_limit():
    config = tomllib.loads((spice.ROOT / "signoff" / "qdsm.toml").read_text())
    row = next(row for row in config["spec"] if row["figure"] == "modulator.replay_err_pct")
    return row["max"] / 100


@pytest.fixture(scope="module")
def record():
    result = subprocess.run(model.BUILD_COMMAND.split(), cwd=model.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return model.run_record(PARAMETERS, AMPLITUDE, 1e6, 1024, CODES, settle=SETTLE)


def replayed(record, parameters=PARAMETERS, states=None):
    i_bits, q_bits, recorded = record
    predicted = model.replay(parameters, AMPLITUDE, 1e6, CODES, i_bits, q_bits,
                             recorded if states is None else states, settle=SETTLE)
    return model.replay_error(predicted, recorded)


def changed(prefix, change):
    return {name: change(value) if name.startswith(prefix) else value for name, value in PARAMETERS.items()}


# REPLAY OF THE MODEL'S OWN RECORD
def test_own_record_replays_exactly(record):
    assert replayed(record) < 1e-6


@pytest.mark.parametrize("name, parameters", [
    ("bank 2 +30 %", changed("g2_", lambda value: 1.3 * value)),
    ("delay doubled", changed("delay_", lambda value: 2 * value)),
])
def test_model_errors_that_cost_sndr_read_over_the_limit(record, name, parameters):
    assert replayed(record, parameters) > replay_limit(), name


# A 10 % error in the restart states of the first integrator's outputs reaches the second through Rc
# within the 16 edges, and reads 9 to 10 % against the 0.9 % limit (design notes, model replay).
@pytest.mark.xfail(strict=True, reason="listed miss: a 10 % start error reads far over the replay limit")
def test_start_error_of_ten_percent_stays_under_the_limit(record):
    assert replayed(record, states=1.1 * record[2]) < replay_limit()


def test_start_error_of_the_transistor_sampling_stays_under_the_limit(record):
    # 0.5 mV rms of sampling noise on every state
    noise = np.random.default_rng(3).normal(0, 0.5e-3, record[2].shape)
    assert replayed(record, states=record[2] + noise) < replay_limit() / 2


# THE ERROR MEASURE
def test_error_known_answer_and_first_window_left_out():
    recorded = np.zeros((64, model.STATES))
    predicted = recorded.copy()
    predicted[:, 5] = 6e-3
    predicted[:, 7] = -6e-3
    predicted[1:model.RESTART + 1, :] = 5.0
    assert model.replay_error(predicted, recorded) == pytest.approx(0.01)
    assert model.replay_error(predicted, recorded, vfs=0.3) == pytest.approx(0.02)
    assert model.replay_error(predicted, recorded, outputs=model.FIRST_OUTPUTS) == pytest.approx(0.0)


@pytest.mark.parametrize("predicted, recorded", [
    (np.zeros((64, 8)), np.zeros((64, 7))),
    (np.zeros((20, 8)), np.zeros((20, 8))),
    (np.full((64, 8), np.nan), np.zeros((64, 8))),
])
def test_error_refuses_bad_states(predicted, recorded):
    with pytest.raises(model.RecordError):
        model.replay_error(predicted, recorded)


def test_record_format_and_garbled_lines():
    states = np.arange(16.0).reshape(2, 8) / 100
    text = model.format_record([1, -1], [-1, 1], states)
    i_bits, q_bits, parsed = model.parse_record(text, 2)
    assert list(i_bits) == [1, -1] and list(q_bits) == [-1, 1] and np.allclose(parsed, states)
    for bad in (text.replace("1 0 ", "2 0 ", 1), text.replace("0.0", "x", 1), text.splitlines()[0]):
        with pytest.raises(model.ModelError):
            model.parse_record(bad, 2)
    with pytest.raises(model.RecordError):
        model.format_record([1], [1, -1], states)


# TRANSISTOR STATES
def test_edge_states_take_each_integrator_with_its_sign():
    t = np.linspace(0, modulator.FIRST_EDGE + 10 * modulator.PERIOD, 2001)
    data = np.zeros((t.size, modulator.CURRENTS + 3))
    data[:, 0] = t
    column = {name.split(".")[-1]: 3 + k for k, name in enumerate(modulator.SAVED)}
    for number, (plus, minus, _) in enumerate(modulator.STATE_NODES):
        data[:, column[plus]] = 0.6 + 0.01 * (number + 1)
        data[:, column[minus]] = 0.6
    states = modulator.edge_states(data)
    assert states.shape == (9, 8)
    assert np.allclose(states[0], [0.01, 0.02, 0.03, 0.04, -0.05, -0.06, -0.07, -0.08])


def test_crossing_interpolates_at_one_db():
    assert replaylimit.crossing((1.0, 1.1, 1.2), [0.0, 0.5, 1.5], [0.0, 0.01, 0.03]) == pytest.approx((1.15, 0.02))
    assert replaylimit.crossing((0.0, 0.1), [0.0, 0.5], [0.0, 0.01]) == (None, None)

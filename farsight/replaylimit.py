"""The replay row's limit: the replay error of the model errors that cost 1 dB of SNDR.

The model with a corner's parameters makes its own record, bits and states, under the modulator
bench's tone. Each model error below is grown until the model's SNDR over 2^17 samples falls by
1 dB, and the record is then replayed through the model with that error. The limit is the smallest
of those replay errors: a model error that costs 1 dB of SNDR, of any of these kinds, reads above it.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from farsight import model, modulator

RECORD_EDGES = 2048
SETTLE = 512
SNDR_SAMPLES = 2 ** 17
LOSS_DB = 1.0

# name, parameters it moves, and the steps tried: factors, or added seconds for the delay
ERRORS = (
    ("bank 2 conductance", ("g2_",), "scale", (1.05, 1.1, 1.15, 1.2, 1.3, 1.45, 1.6)),
    ("bank 2 conductance", ("g2_",), "scale", (0.95, 0.9, 0.85, 0.8, 0.7, 0.55, 0.4)),
    ("bank 1 conductance", ("g1_",), "scale", (1.05, 1.1, 1.15, 1.2, 1.3, 1.45, 1.6)),
    ("bank 1 conductance", ("g1_",), "scale", (0.95, 0.9, 0.85, 0.8, 0.7, 0.55, 0.4)),
    ("loop delay", ("delay_",), "add", (0.1e-9, 0.2e-9, 0.4e-9, 0.6e-9, 0.9e-9, 1.3e-9, 1.8e-9)),
    ("OTA unity gain", ("gbw_",), "scale", (0.8, 0.6, 0.45, 0.33, 0.25, 0.18, 0.12)),
    ("Rc", ("r_c_",), "scale", (1.05, 1.1, 1.2, 1.3, 1.45, 1.6, 1.8)),
    ("Rc", ("r_c_",), "scale", (0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4)),
    ("Rdac2", ("r_dac2_",), "scale", (1.05, 1.1, 1.2, 1.3, 1.45, 1.6, 1.8)),
    ("Rdac2", ("r_dac2_",), "scale", (0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4)),
)


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, separator, value = line.partition("=")
        if not separator:
            raise ValueError(f"{path} line {number} is not 'name = value'")
        parameters[name.strip()] = float(value)
    return parameters


def moved(parameters, prefixes, kind, step):
    changed = dict(parameters)
    for name in parameters:
        if name.startswith(prefixes):
            changed[name] = parameters[name] * step if kind == "scale" else parameters[name] + step
    return changed


def sndr(parameters, codes, amplitude, tone):
    i_bits, q_bits = model.run(parameters, amplitude, tone, SNDR_SAMPLES, codes)
    return model.sndr_db(i_bits + 1j * q_bits, tone)


def crossing(steps, losses, errors):
    """Replay error where the SNDR loss reaches LOSS_DB, interpolated between the steps around it."""
    for k in range(1, len(steps)):
        if losses[k] >= LOSS_DB > losses[k - 1]:
            share = (LOSS_DB - losses[k - 1]) / (losses[k] - losses[k - 1])
            return steps[k - 1] + share * (steps[k] - steps[k - 1]), errors[k - 1] + share * (errors[k] - errors[k - 1])
    return None, None


def limit(parameters, codes, echo=print):
    amplitude = parameters["vfs"] * 10 ** (modulator.AMPLITUDE_DBFS / 20)
    tone = model.tone_near(modulator.TONE_HZ, SNDR_SAMPLES)
    reference = sndr(parameters, codes, amplitude, tone)
    i_bits, q_bits, states = model.run_record(parameters, amplitude, modulator.TONE_HZ, RECORD_EDGES, codes,
                                             settle=SETTLE)
    echo(f"reference SNDR {reference:.2f} dB")
    found = []
    for name, prefixes, kind, steps in ERRORS:
        losses, errors = [0.0], [0.0]
        for step in steps:
            trial = moved(parameters, prefixes, kind, step)
            losses.append(reference - sndr(trial, codes, amplitude, tone))
            predicted = model.replay(trial, amplitude, modulator.TONE_HZ, codes, i_bits, q_bits, states, settle=SETTLE)
            errors.append(model.replay_error(predicted, states, vfs=parameters["vfs"]))
            echo(f"{name:20s} {step:10.4g}: loss {losses[-1]:6.2f} dB, replay error {100 * errors[-1]:6.2f} %")
            if losses[-1] >= LOSS_DB:
                break
        at, error = crossing((0.0 if kind == "add" else 1.0,) + steps[:len(losses) - 1], losses, errors)
        if at is None:
            echo(f"{name:20s} never cost {LOSS_DB} dB over the steps tried")
            continue
        echo(f"{name:20s} costs {LOSS_DB} dB at {at:.4g}, where the replay error is {100 * error:.2f} %")
        found.append((error, name, at))
    if not found:
        raise RuntimeError("no model error reached the SNDR loss")
    return min(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="replaylimit", description=__doc__.splitlines()[0])
    parser.add_argument("parameters", type=Path, help="the model bench's model_parameters.txt of a corner")
    parser.add_argument("--codes", type=int, nargs=2, required=True, metavar=("CODE1", "CODE2"))
    args = parser.parse_args(argv)
    error, name, at = limit(read_parameters(args.parameters), args.codes)
    print(f"limit: {100 * error:.2f} % of full scale, set by the {name} at {at:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

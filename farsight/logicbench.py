"""Command benches of the configuration logic: its bench around the model, and its reset test."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from farsight import coeffs

BUILD = Path("build/logic")
BENCH = BUILD / "qdsm_cfg_tb"
RESET_TEST = BUILD / "qdsm_cfg_reset_tb.vvp"

RESET_CODES = (9, 33)
CENTRES_HZ = (0.5e6, 1e6, 2e6, 4e6)
BITS = coeffs.CODE_BITS
ALTERNATE = 0b1010101


class BenchError(RuntimeError):
    """A logic bench could not run, or its output lacks its figure."""


# OUTPUT
def figure(output, name):
    """The integer printed once as 'NAME = N'; raises when it is missing, repeated or garbled."""
    lines = [line for line in output.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"unparsed figure line {lines[0]!r}")
    return int(match.group(1))


def run(command, name, folder, log):
    """Runs a built bench in FOLDER and returns its figure NAME and output; a failed run gives none."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / log).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode}\n{tail}")
    return figure(output, name), output


def build(target, tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError("not installed: " + ", ".join(missing))
    result = subprocess.run(["make", "--no-print-directory", "-f", "rtl/logic.mk", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"building {target} failed\n{result.stdout}{result.stderr}")


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or BUILD / "run")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# CODE PAIRS
def pole_hz(parameters, stage, code):
    """Pole of complex integrator STAGE at CODE, sqrt(G_iq G_qi) / (2 pi sqrt(C_i C_q))."""
    conductance = [sum(parameters[f"g{stage}_{direction}_b{bit}"] for bit in range(BITS) if code >> bit & 1)
                   for direction in ("iq", "qi")]
    capacitance = parameters[f"c{stage}_i"] * parameters[f"c{stage}_q"]
    return math.sqrt(conductance[0] * conductance[1]) / (2 * math.pi * math.sqrt(capacitance))


def code_pairs(centre_codes):
    """Load order: the given pairs with one code changed at a time between them, then the ends
    of the range, alternating bits, and a pair loaded twice."""
    pairs = []
    for current, following in zip(centre_codes, centre_codes[1:] + centre_codes[:1]):
        pairs += [tuple(current), (following[0], current[1])]
    top = 2 ** BITS - 1
    pairs += [(top, top), (0, top), (0, 0), (ALTERNATE, top ^ ALTERNATE), (top ^ ALTERNATE, ALTERNATE)]
    return pairs + pairs[-1:]


def pair_lines(parameters, pairs):
    return "".join(f"{code1} {code2} {pole_hz(parameters, 1, code1):.12e} {pole_hz(parameters, 2, code2):.12e}\n"
                   for code1, code2 in pairs)


# BENCHES
def logic_bench():
    # imported here so that the reset test runs without the model
    from farsight import model

    build(BENCH, ["verilator", "make"])
    folder = work_folder()

    centres = [coeffs.design(fc=centre) for centre in CENTRES_HZ]
    parameters = model.nominal_parameters(centres[CENTRES_HZ.index(1e6)], model.FULL_SCALE)
    model.write_parameters(parameters, folder / "model.params")
    pairs = [RESET_CODES] + code_pairs([design.codes for design in centres])
    (folder / "pairs.txt").write_text(pair_lines(parameters, pairs))

    command = [str(BENCH.resolve()), "+pairs=pairs.txt", "+params=model.params"]
    failures, output = run(command, "failures", folder, "logic_bench.log")
    for line in output.splitlines():
        if line.startswith("failure at") or line.endswith(" checks"):
            print(line)
    return {"failures": failures}


def reset_test():
    build(RESET_TEST, ["iverilog", "vvp", "make"])
    folder = work_folder()
    unknown, output = run(["vvp", "-n", str(RESET_TEST.resolve())], "unknown_outputs", folder, "reset_test.log")
    for line in output.splitlines():
        if line.startswith("unknown output ") or line.endswith(" checks"):
            print(line)
    return {"unknown_outputs": unknown}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logicbench", description=__doc__)
    parser.add_argument("bench", choices=["bench", "reset"])
    args = parser.parse_args(argv)
    try:
        figures = logic_bench() if args.bench == "bench" else reset_test()
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

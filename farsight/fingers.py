"""Extracted netlist with each multi-finger transistor as one instance, for the transient benches.

Magic extracts every finger of a drawn device as its own transistor, which made the extracted
first integrator 15 times the schematic's device count and its transient four times slower. Fingers
that share gate, bulk, model and size and join the same pair of nets (in either order, since
neighbouring fingers swap drain and source) become one instance with m = count and the mean
junction areas and perimeters. Every other line, the parasitic capacitors included, is kept as it
is.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    """A transistor line that can't be read."""


def value(text):
    """SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise NetlistError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters of a transistor line, or None."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for word in words[6:]:
        name, equals, text = word.partition("=")
        if not equals or not name:
            raise NetlistError(f"unreadable parameter {word!r} in {line!r}")
        params[name.lower()] = text
    if "m" in params and value(params["m"]) != 1:
        raise NetlistError(f"a finger with m = {params['m']} in {line!r}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(text):
    """The netlist with parallel fingers merged, and the numbers of transistors before and after."""
    groups = OrderedDict()
    out = []
    before = 0
    for line in text.splitlines():
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, params = mos
        size = tuple((key, text) for key, text in params.items() if key not in JUNCTION)
        key = (model, gate, bulk, frozenset((drain, source)), size)
        if key not in groups:
            groups[key] = (len(out), name, drain, source, [])
            out.append(None)
        groups[key][4].append(params)

    for (model, gate, bulk, _, size), (index, name, drain, source, fingers) in groups.items():
        words = [name, drain, gate, source, bulk, model]
        for key in JUNCTION:
            if all(key in finger for finger in fingers):
                mean = sum(value(finger[key]) for finger in fingers) / len(fingers)
                words.append(f"{key}={mean:.6g}")
        words += [f"{key}={text}" for key, text in size]
        if len(fingers) > 1:
            words.append(f"m={len(fingers)}")
        out[index] = " ".join(words)
    return "\n".join(out) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fingers", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="extracted netlist, as signoff extract writes it")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"fingers: no transistor in {args.netlist}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {args.netlist} with parallel fingers merged by python3 -m farsight.fingers\n")
        handle.write(merged)
    print(f"fingers: {before} transistors into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

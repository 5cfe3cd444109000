"""Magic's extraction reduced for the transient benches: fingers merged, capacitors below 1 fF out.

Magic extracts every finger of a drawn device as its own transistor, which gave the extracted
first integrator 15 times the schematic's device count, and its 1,900 coupling capacitors under
1 fF (0.27 of 7.9 pF) tripled the matrix factor time. Fingers that share gate, bulk, model and
size and join the same pair of nets (in either order, since neighbouring fingers swap drain and
source) become one instance with m = count and the mean junction areas and perimeters. Capacitors
below the threshold are left out, as Magic's own cthresh would. Every other line is kept.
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


def small_capacitor(line, threshold):
    """True for a capacitor line (C name a b value) below the threshold."""
    words = line.split()
    if not words or not words[0].upper().startswith("C"):
        return False
    if len(words) < 4:
        raise NetlistError(f"unreadable capacitor {line!r}")
    return value(words[3]) < threshold


def merge(text, min_cap=0.0):
    """The netlist with parallel fingers merged and small capacitors left out, and the numbers of
    transistors before and after."""
    groups = OrderedDict()
    out = []
    before = 0
    for line in text.splitlines():
        if small_capacitor(line, min_cap):
            continue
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


def node_capacitance(text, cell, node):
    """Capacitors on NODE inside the first definition of subcircuit CELL, summed by the net at
    their other end (lower case, in farads). The node must be a port or a net of the cell."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    node = node.lower()
    body, inside = [], False
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if not inside and words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside, ports = True, words[2:]
        elif inside and words[0] == ".ends":
            break
        elif inside and not words[0].startswith("*"):
            body.append(words)
    else:
        if not inside:
            raise NetlistError(f"no subcircuit {cell}")
        raise NetlistError(f"subcircuit {cell} has no .ends")
    if node not in ports and not any(node in words[1:] for words in body):
        raise NetlistError(f"no net {node} in {cell}")

    loads = {}
    for words in body:
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"unreadable capacitor {' '.join(words)!r} in {cell}")
        first, second = words[1:3]
        if node not in (first, second) or first == second:
            continue
        params = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        farads = value(words[3]) * value(params.get("m", "1"))
        other = second if first == node else first
        loads[other] = loads.get(other, 0.0) + farads
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="extracted", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="extracted netlist, as signoff extract writes it")
    parser.add_argument("output")
    parser.add_argument("--min-cap", default="1f", help="capacitors below this are left out")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, before, after = merge(text, value(args.min_cap))
    except (OSError, NetlistError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"extracted: no transistor in {args.netlist}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* generated by python3 -m farsight.extracted from {args.netlist}: fingers merged, "
                     f"capacitors below {args.min_cap} left out\n")
        handle.write(merged)
    print(f"extracted: {before} transistors into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

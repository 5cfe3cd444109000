"""Block decks of benches/ whose figures the model also takes: the loop delay of both paths, both
comparators' thresholds and the four OTAs' input offsets.

Run here with the corner's models and cells, as command benches, they are word for word the decks
that the model and modulator benches run at the same corner and sample, so that within one sign-off
run each runs once (spice.shared_decks). Each prints the figures named below, every one exactly once.
"""

import sys

from farsight import held, spice

FIGURES = {
    "loop_delay": ("delay_i_ns", "delay_q_ns", "delay_ns", "delay_skew_ps", "edges"),
    "comparator_offset": ("threshold_i_mv", "threshold_q_mv", "hysteresis_q_mv", "offset_mv", "hysteresis_mv"),
    "ota_offsets": ("vos_1_i_mv", "vos_1_q_mv", "vos_2_i_mv", "vos_2_q_mv"),
}


def deck(corner, name):
    """benches/NAME.sp with this corner's models and cells in place of signoff's."""
    if name not in FIGURES:
        raise spice.SimulationError(f"no block deck {name!r}; there are {', '.join(FIGURES)}")
    title, _, body = (spice.ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{body}"


def figures(corner, name):
    log = spice.run(deck(corner, name), corner.folder / name, name)
    return {figure: held.parse_value(log, figure) for figure in FIGURES[name]}


def main(argv):
    if len(argv) != 1:
        raise spice.SimulationError(f"usage: python3 -m farsight.blockdecks {'|'.join(FIGURES)}")
    spice.print_figures(figures(spice.Corner.from_environment(), argv[0]))
    return 0


if __name__ == "__main__":
    spice.bench_entry(lambda: main(sys.argv[1:]), "block deck")

"""The datasheet, doc/datasheet.rst, and its plots from the sign-off, model and long-record runs."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
import scipy.signal

from farsight import coeffs, demod, measure, model, modulator, spice

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

MODEL_SAMPLES = 2 ** 17
LEVEL_DBFS = -6.0

ROOT = spice.ROOT
SOURCES = {"layout": "extracted layout", "schematic": "schematic"}
LOGIC_SOURCES = {"logic": ("RTL around the model", "no corner"), "reset": ("RTL", "no corner"),
                 "flow": ("routed logic", "slow and fast Liberty")}


class DatasheetError(RuntimeError):
    """A run that the datasheet needs is missing, or holds no figure for a row."""


@dataclass
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    bench: str = ""


@dataclass
class Figure:
    worst: float
    where: str
    source: str


# ROWS AND FIGURES
def config_tables(config):
    """A configuration and the files it includes, parsed, the included ones first."""
    text = tomllib.loads(Path(config).read_text())
    includes = text.get("include", [])
    tables = []
    for include in [includes] if isinstance(includes, str) else includes:
        tables += config_tables(ROOT / include)
    return tables + [text]


def as_list(value):
    return [value] if isinstance(value, str) else value


def rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in their order."""
    return [Row(spec["name"], spec.get("about", spec["name"]), spec.get("unit", ""), spec.get("min"),
                spec.get("max"), spec.get("stretch", False), spec["figure"].split(".")[0])
            for text in config_tables(config) for spec in text.get("spec", [])]


def extracted_benches(config):
    """Benches of a configuration and its includes that simulate a cell with a layout."""
    tables = config_tables(config)
    drawn = {cell["name"] for text in tables for cell in text.get("cell", []) if "layout" in cell}
    return {bench["name"] for text in tables for bench in text.get("bench", [])
            if drawn & set(as_list(bench.get("cell", [])))}


def read_values(path):
    """Figures of a sign-off run by row name, from its spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from error
    values = {}
    for record in records:
        try:
            value = float(record["value"])
            name, where, netlist = record["row"], record["where"], record["netlist"]
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: unparsed record {record}") from error
        if not math.isfinite(value) or not name:
            raise DatasheetError(f"{path}: unparsed record {record}")
        values.setdefault(name, []).append((value, where, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


def worst(row, values, model_rows, mixed=()):
    """The figure with the least margin against the row's limits.

    MIXED names the benches that simulate a drawn cell's extraction beside schematics.
    """
    def margin(value):
        margins = []
        if row.low is not None:
            margins.append(value - row.low)
        if row.high is not None:
            margins.append(row.high - value)
        return min(margins) if margins else value
    value, where, netlist = min(values, key=lambda record: margin(record[0]))
    if row.name in model_rows:
        source = "model"
    elif row.bench in LOGIC_SOURCES:
        source, where = LOGIC_SOURCES[row.bench]
    elif row.name == "model_agreement":
        source = "model against extracted cint1"
    elif netlist == "schematic" and row.bench in mixed:
        source = "extracted cint1, other blocks schematic"
    else:
        source = SOURCES.get(netlist, netlist)
    return Figure(value, where, source)


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f"at least {row.low:g}"
    if row.high is not None:
        return f"at most {row.high:g}"
    return "reported"


def performance(configs, model_rows=("model_sndr", "image_rejection", "model_sndr_stretch", "sndr_spread_stretch")):
    """(row, figure or None) for every row of each (configuration, sign-off run folder) pair."""
    table = []
    for config, run in configs:
        values = read_values(Path(run) / "spec" / "values.csv")
        mixed = extracted_benches(config)
        label = f"signoff run {Path(config).relative_to(ROOT)}"
        for row in rows(config):
            found = values.get(row.name)
            table.append((row, worst(row, found, model_rows, mixed) if found else None, label))
    return table


def rst_table(header, records):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *records)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(record) for record in records] + [rule])


def performance_table(table):
    records = []
    for row, figure, run in table:
        name = row.about[0].upper() + row.about[1:]
        if row.stretch and "stretch" not in name:
            name += " (stretch)"
        if figure is None:
            records.append((name, limit_text(row), "not measured", row.unit, "", "", run))
        else:
            records.append((name, limit_text(row), f"{figure.worst:.4g}", row.unit, figure.where, figure.source, run))
    return rst_table(("Row", "Limit", "Worst", "Unit", "Where", "Source", "Run"), records)


# MODEL CURVES
def model_run(folder, corner="tt"):
    """Codes, values as built, OTA figures and parameters that the model bench used at a corner."""
    path = Path(folder) / "spec" / "model" / corner / "built.json"
    try:
        record = json.loads(path.read_text())
        return tuple(record["codes"]), record["built"], record["otas"], record["parameters"]
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"can't read the model bench's record {path}: {error}") from error


def supply_high_power(folder):
    """Power in mW at 1.32 V from make datasheet's run of the supply_high bench at tt."""
    path = Path(folder) / "spec" / "supply_high" / "tt" / "command.log"
    try:
        values = [line.split("=", 1)[1] for line in path.read_text().splitlines()
                  if line.startswith("power_high_mw = ")]
    except OSError as error:
        raise DatasheetError(f"can't read the 1.32 V run {path}: {error}") from error
    if len(values) != 1:
        raise DatasheetError(f"{path} prints power_high_mw {len(values)} times")
    try:
        power = float(values[0])
    except ValueError as error:
        raise DatasheetError(f"{path}: unparsed power {values[0].strip()!r}") from error
    if not 0 < power < math.inf:
        raise DatasheetError(f"{path}: power {power} mW is not a positive number")
    return power


def spectrum_dbfs(stream, segment=None):
    """Blackman-Harris spectrum of a complex record, a full-scale tone at 0 dB, with its frequencies.

    With SEGMENT, the spectra of that many samples are averaged over the record (Welch, no overlap).
    """
    stream = np.asarray(stream, complex)
    segment = segment or len(stream)
    count = len(stream) // segment
    if count < 1:
        raise DatasheetError(f"a record of {len(stream)} samples is shorter than one segment of {segment}")
    window = scipy.signal.windows.blackmanharris(segment, sym=False)
    blocks = stream[:count * segment].reshape(count, segment)
    power = np.mean(np.abs(np.fft.fft(blocks * window, axis=1)) ** 2, axis=0) / window.sum() ** 2
    freqs = np.fft.fftfreq(segment, 1 / coeffs.FS)
    order = np.argsort(freqs)
    return freqs[order], 10 * np.log10(np.maximum(power[order], 1e-30))


def read_bits(path):
    try:
        values = np.loadtxt(path, dtype=int, ndmin=1)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"can't read the bitstream {path}: {error}") from error
    return demod.as_bits(values)


def plot_spectra(parameters, codes, long_folder, png):
    long_i, long_q = read_bits(Path(long_folder) / "bits_i.txt"), read_bits(Path(long_folder) / "bits_q.txt")
    settle = int(round(modulator.SETTLE / modulator.PERIOD))
    transistors = (long_i + 1j * long_q)[settle:]
    segment = 2 ** int(math.log2(len(transistors)))
    tran_freqs, tran_db = spectrum_dbfs(transistors[:segment])

    amplitude = parameters["vfs"] * 10 ** (LEVEL_DBFS / 20)
    tone = model.tone_near(1e6, MODEL_SAMPLES)
    i_bits, q_bits = model.run(parameters, amplitude, tone, MODEL_SAMPLES, codes)
    model_freqs, model_db = spectrum_dbfs(i_bits + 1j * q_bits, segment)

    figure, axis = pyplot.subplots(figsize=(8, 3.6))
    axis.plot(model_freqs / 1e6, model_db, linewidth=0.8,
              label=f"model, {MODEL_SAMPLES // segment} records of {segment} averaged")
    axis.plot(tran_freqs / 1e6, tran_db, linewidth=0.8, label=f"transistors, one record of {segment}")
    axis.axvspan(0, 2, color="0.9")
    axis.set_xlim(-8, 8)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel(f"power in a {coeffs.FS / segment / 1e3:.1f} kHz bin (dBFS)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    pyplot.close(figure)


def plot_curve(x, y, x_label, y_label, png):
    figure, axis = pyplot.subplots(figsize=(5, 3.4))
    axis.plot(x, y, marker="o", markersize=3)
    axis.set_xlabel(x_label)
    axis.set_ylabel(y_label)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    pyplot.close(figure)


def plot_levels(parameters, codes, png):
    tone = model.tone_near(1e6, MODEL_SAMPLES)
    levels = np.arange(-80, 0, 5.0)
    sndr = []
    for level in levels:
        amplitude = parameters["vfs"] * 10 ** (level / 20)
        i_bits, q_bits = model.run(parameters, amplitude, tone, MODEL_SAMPLES, codes)
        sndr.append(model.sndr_db(i_bits + 1j * q_bits, tone))
    plot_curve(levels, sndr, "input level (dBFS)", "SNDR, 0 to 2 MHz (dB)", png)
    return dict(zip(levels, sndr))


def plot_centres(parameters, built, otas, png):
    amplitude = parameters["vfs"] * 10 ** (LEVEL_DBFS / 20)
    centres = np.arange(0.5e6, 4.01e6, 0.5e6)
    sndr, codes = [], []
    for centre in centres:
        centre_codes = modulator.codes_for(built, otas, fc=centre)
        tone = model.tone_near(centre, MODEL_SAMPLES)
        i_bits, q_bits = model.run(parameters, amplitude, tone, MODEL_SAMPLES, centre_codes)
        band = (centre - modulator.BANDWIDTH_HZ / 2, centre + modulator.BANDWIDTH_HZ / 2)
        sndr.append(model.sndr_db(i_bits + 1j * q_bits, tone, band=band))
        codes.append(centre_codes)
    plot_curve(centres / 1e6, sndr, "centre frequency (MHz)", "SNDR at -6 dBFS (dB)", png)
    return list(zip(centres, codes, sndr))


def plot_bode(gain_file, png):
    freqs, (gain,) = measure.read_ac(gain_file, 1)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    upper.semilogx(freqs, 20 * np.log10(np.abs(gain)))
    upper.set_ylabel("gain (dB)")
    lower.semilogx(freqs, np.degrees(np.unwrap(np.angle(gain))))
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    pyplot.close(figure)
    return measure.dc_gain_db(freqs, gain), measure.unity_crossing(freqs, gain)


# INPUT NOISE AGAINST CENTRE FREQUENCY
NOISE_ROW = re.compile(r"input_noise_fc(\d+(?:p\d+)?)mhz")


def noise_curves(values):
    """Input noise in nV/rtHz by place (corner and temperature) and centre frequency in Hz.

    Every place must hold the same centres, at least two of them.
    """
    curves = {}
    for name, records in values.items():
        match = NOISE_ROW.fullmatch(name)
        if not match:
            continue
        centre = float(match.group(1).replace("p", ".")) * 1e6
        for value, where, _ in records:
            if centre in curves.setdefault(where, {}):
                raise DatasheetError(f"{name} given twice at {where}")
            curves[where][centre] = value
    if not curves:
        raise DatasheetError("no input noise against centre frequency in the run")
    centres = {tuple(sorted(curve)) for curve in curves.values()}
    if len(centres) != 1 or len(next(iter(centres))) < 2:
        raise DatasheetError("the places of the noise run hold different or too few centres: "
                             + "; ".join(f"{where} {sorted(curve)}" for where, curve in curves.items()))
    return {where: dict(sorted(curve.items())) for where, curve in curves.items()}


def noisiest(curves):
    """The highest noise at each centre over every place, with that place."""
    worst = {}
    for where, curve in curves.items():
        for centre, value in curve.items():
            if centre not in worst or value > worst[centre][0]:
                worst[centre] = (value, where)
    return dict(sorted(worst.items()))


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def noise_sentence(curves, limit):
    """Where the noisiest place keeps the limit and where it does not, as a sentence."""
    worst = noisiest(curves)
    kept = [f"{centre / 1e6:g}" for centre, (value, _) in worst.items() if value <= limit]
    missed = [f"{centre / 1e6:g} MHz ({value:.1f} nV/rtHz at {place(where)})"
              for centre, (value, where) in worst.items() if value > limit]
    if not missed:
        return f"Every corner shown keeps {limit:g} nV/rtHz at FC = {listed(kept)} MHz."
    if not kept:
        return f"The input noise exceeds {limit:g} nV/rtHz at every centre: {listed(missed)}."
    return (f"Every corner shown keeps {limit:g} nV/rtHz at FC = {listed(kept)} MHz. "
            f"The noisiest corner exceeds it at {listed(missed)}.")


def place(where):
    corner, _, temp = where.partition(" temp=")
    return f"{corner}, {float(temp):g} C" if temp else where


def plot_noise_centres(curves, limit, png):
    figure, axis = pyplot.subplots(figsize=(5, 3.4))
    for where, curve in curves.items():
        axis.plot(np.array(list(curve)) / 1e6, list(curve.values()), marker="o", markersize=3, label=place(where))
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=0.8, label=f"{limit:g} nV/rtHz")
    axis.set_xlabel("centre frequency (MHz)")
    axis.set_ylabel("input noise, FC ± 1 MHz (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    pyplot.close(figure)


# DOCUMENT
PINS = (
    ("VDD, VSS", "supply", "1.2 V supply and ground"),
    ("VREFP, VREFN", "in", "DAC references, 0.9 V and 0.3 V; their difference is the full scale of each path"),
    ("CLK", "in", "64 MHz sampling clock, to qdsm and qdsm_cfg"),
    ("INIP, ININ, INQP, INQN", "in", "differential I and Q inputs at 0.6 V common mode, 3.3 kOhm each"),
    ("DOUTI, DOUTQ", "out", "retimed comparator bitstreams, valid from half a period after each rising CLK edge"),
    ("RST_N", "in", "qdsm_cfg reset, low active; asserted at once, released two CLK edges later"),
    ("LOAD", "in", "qdsm_cfg load strobe, at least five CLK periods high and three low"),
    ("CODE1, CODE2", "in", "7-bit bank codes, stable while LOAD is high; reset gives 9 and 33"),
)

CONDITIONS = (
    ("Supply", "1.08", "1.2", "1.32", "V"),
    ("Temperature", "-40", "27", "85", "C"),
    ("Sampling clock", "", "64", "", "MHz"),
    ("Reference VREFP - VREFN", "", "0.6", "", "V"),
    ("Input common mode", "", "0.6", "", "V"),
    ("Signal band (FC = 1 MHz)", "0", "", "2", "MHz"),
)


DOCUMENT = """farsight-quad datasheet
=======================

.. This file is generated by ``make datasheet`` (farsight/datasheet.py) from the runs named in
   it. Edit the generator, not this file.

farsight-quad is a continuous-time, second-order quadrature bandpass delta-sigma modulator in
IHP SG13G2 at 1.2 V, for the low-IF receiver of a multi-standard radio. It samples at 64 MHz and
shapes its quantisation noise away from a 2 MHz complex band around a 1 MHz IF. Two complex
RC integrators on two-stage Miller OTAs form the loop filter, and each takes its pole from a
switched rppd cross-coupling bank whose 7-bit code comes from pins through the configuration
logic qdsm_cfg. Each path has a StrongARM comparator with an SR latch, a flip-flop that samples
the latch on a delayed clock edge so that the loop delay does not follow the signal, and an NRZ
resistor DAC fed from VREFP and VREFN. A self-biased reference with start-up feeds both
integrators.

Pins
----

{pins}

The banks take C1 and C2 from qdsm_cfg, which registers CODE1 and CODE2 in the same CLK cycle,
two to three cycles after LOAD rises.

Operating conditions
--------------------

{conditions}

Performance
-----------

Each row is held at the typical, slow and fast corners (tt at 1.2 V and 27 C, ss with wcs
passives at 1.08 V and -40 C, ff with bcs passives at 1.32 V and 85 C), at both temperature ends
where the row says so, and over ten fixed mismatch seeds where matching sets it. The worst figure
is listed with the place it was found and its source: the real-number model, the schematic, or
the extracted layout of the first integrator (with every other block on its schematic). Rows
held as mean plus and minus three sigma give that figure.

{performance}

The figures come from ``signoff run signoff/qdsm.toml`` ({qdsm_run}), ``signoff run
signoff/cint1.toml`` ({cint1_run}) and ``signoff run signoff/crossed.toml`` ({crossed_run}), whose
rows hold at the crossed corners that set a block row (sf, ss, ff and fs transistors with wcs
passives at 1.32 V, -40 C, and ss transistors with bcs passives at 1.08 V, -40 C) and at tt.

* The input noise is an estimate from ngspice's .noise with the clock held, because ngspice has
  no periodic noise analysis and its devices are silent in a transient.
* Power at tt is {power:.2f} mW drawn from VDD over the modulator transient, with each reference
  counted as a buffer on VDD would draw it (sourced current at VDD, sunk current as nothing).
  At 1.32 V it is {power_high:.2f} mW, counted the same way over 1 us after settling
  (``signoff sim signoff/qdsm.toml supply_high --corner tt``, {supply_high_run}).
* The first integrator, drawn, takes {area:.3f} mm².
* The model's SNDR is measured on 2^17 samples after settling with a Blackman-Harris window,
  noise and distortion from 0 to 2 MHz, with the tone on the prime bin nearest 1 MHz.

Codes at each corner
--------------------

The codes follow RC at each corner. The coefficient tool chooses them from that corner's bank LSB
(against C1), clock-to-DAC delay, OTA gain and unity-gain frequency at the codes in use, and the
second integrator's resistors as built, each measured by the model bench (``make model``,
{model_run}) at FC = 1 MHz:

{codes}

Curves
------

.. figure:: datasheet_spectrum.png

   Spectrum at -6 dBFS and about 1 MHz, tt: the model over 2^17 samples as averaged records of
   1024, and the transistors over one record of 1024 from the 16 us record of ``make long``
   ({long}), which simulates the first integrator on its schematic. The grey band is the signal
   band.

.. figure:: datasheet_sndr_level.png

   Model SNDR against input level at tt, FC = 1 MHz.

.. figure:: datasheet_sndr_centre.png

   Model SNDR at -6 dBFS over centre frequencies, tt, each with the coefficient tool's codes
   and a 2 MHz band about its centre. The OTA figures stay those measured at the codes for 1 MHz.

{centres}

.. figure:: datasheet_noise_centre.png

   First-integrator input noise at 85 C against centre frequency, estimated from .noise with the
   clock held (``signoff run signoff/qdsm.toml``, {qdsm_run}). Each centre takes the coefficient
   tool's codes for the corner's measured values and is averaged over FC ± 1 MHz. The dashed line
   is the limit of the input-noise row, which reads the typical codes for FC = 1 MHz (9 and 33)
   at every corner.

{noise_sentence}

{noise_table}

.. figure:: datasheet_ota_bode.png

   OTA1 open-loop gain with its real virtual-ground load at tt, in the extracted first integrator
   ({gain_db:.1f} dB, unity gain at {unity_mhz:.0f} MHz).

.. figure:: cint1_layout.png

   Layout of the first integrator: both OTAs and their common-mode feedback, the bank, and the
   four integrating capacitors in a common-centroid array with a dummy ring.
"""


def codes_table(model_folder):
    records = []
    for corner in ("tt", "slow", "fast"):
        codes, built, otas, _ = model_run(model_folder, corner)
        records.append((corner, f"{built['lsb_hz'] / 1e3:.1f}", f"{built['delay_ns']:.2f}",
                        f"{built['a0_1_db']:.1f} / {built['gbw_1_mhz']:.0f}",
                        f"{built['a0_2_db']:.1f} / {built['gbw_2_mhz']:.0f}", codes[0], codes[1]))
    return rst_table(("Corner", "Bank LSB (kHz)", "Loop delay (ns)", "OTA1 dB / MHz", "OTA2 dB / MHz",
                      "CODE1", "CODE2"), records)


def noise_table(curves):
    centres = list(next(iter(curves.values())))
    records = [(f"{centre / 1e6:g}", *(f"{curve[centre]:.1f}" for curve in curves.values())) for centre in centres]
    return rst_table(("Centre (MHz)", *(f"{place(where)} (nV/rtHz)" for where in curves)), records)


def draw_noise(run, out):
    """The noise plot alone, from the values of a run of the noise bench."""
    limit = next(row.high for row in rows(ROOT / "signoff" / "qdsm.toml") if row.name == "input_noise")
    curves = noise_curves(read_values(Path(run) / "spec" / "values.csv"))
    plot_noise_centres(curves, limit, Path(out) / "datasheet_noise_centre.png")
    print(noise_sentence(curves, limit))
    print(noise_table(curves))


def area_um2(run):
    try:
        report = json.loads((Path(run) / "report.json").read_text())
        return float(report["figures"]["cint1.area_um2"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"no cint1 area in {run}/report.json: {error}") from error


def build(args):
    out = Path(args.out)
    table = performance([(ROOT / "signoff" / "qdsm.toml", args.qdsm_run), (ROOT / "signoff" / "cint1.toml", args.cint1_run),
                         (ROOT / "signoff" / "crossed.toml", args.crossed_run)])
    codes, built, otas, parameters = model_run(args.model_run)
    plot_spectra(parameters, codes, args.long, out / "datasheet_spectrum.png")
    plot_levels(parameters, codes, out / "datasheet_sndr_level.png")
    centres = plot_centres(parameters, built, otas, out / "datasheet_sndr_centre.png")
    noise_limit = next(row.high for row, _, _ in table if row.name == "input_noise")
    noise = noise_curves(read_values(Path(args.qdsm_run) / "spec" / "values.csv"))
    plot_noise_centres(noise, noise_limit, out / "datasheet_noise_centre.png")
    gain_db, unity_hz = plot_bode(Path(args.model_run) / "spec" / "model" / "tt" / "model_ota1" / "gain.txt",
                                  out / "datasheet_ota_bode.png")
    power = next((figure for row, figure, _ in table if row.name == "power_typ"), None)
    if power is None:
        raise DatasheetError("the power row has no figure")

    text = DOCUMENT.format(
        qdsm_run=args.qdsm_run, cint1_run=args.cint1_run, crossed_run=args.crossed_run, model_run=args.model_run,
        long=args.long,
        pins=rst_table(("Pin", "Direction", "Function"), PINS),
        conditions=rst_table(("Condition", "Min", "Typ", "Max", "Unit"), CONDITIONS),
        performance=performance_table(table),
        codes=codes_table(args.model_run),
        centres=rst_table(("Centre (MHz)", "CODE1", "CODE2", "SNDR (dB)"),
                          [(f"{centre / 1e6:g}", c[0], c[1], f"{sndr:.1f}") for centre, c, sndr in centres]),
        noise_sentence=noise_sentence(noise, noise_limit), noise_table=noise_table(noise),
        power=power.worst, power_high=supply_high_power(args.supply_high_run), supply_high_run=args.supply_high_run,
        area=area_um2(args.cint1_run) / 1e6, gain_db=gain_db, unity_mhz=unity_hz / 1e6)
    (out / "datasheet.rst").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet", description=__doc__)
    parser.add_argument("--qdsm-run", default="build/signoff/qdsm", help="signoff run of signoff/qdsm.toml")
    parser.add_argument("--cint1-run", default="build/signoff/cint1", help="signoff run of signoff/cint1.toml")
    parser.add_argument("--crossed-run", default="build/signoff/crossed", help="signoff run of signoff/crossed.toml")
    parser.add_argument("--model-run", default="build/signoff/model", help="make model's run")
    parser.add_argument("--long", default="build/long", help="make long's record")
    parser.add_argument("--supply-high-run", default="build/signoff/supply_high", help="the 1.32 V run at tt")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--noise-only", action="store_true",
                        help="draw only the noise plot, from --qdsm-run's values (a run of the noise bench will do)")
    try:
        args = parser.parse_args(argv)
        if args.noise_only:
            draw_noise(args.qdsm_run, args.out)
        else:
            build(args)
    except (DatasheetError, model.ModelError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

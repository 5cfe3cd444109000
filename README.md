# farsight-quad

farsight-quad is a continuous-time, second-order quadrature bandpass delta-sigma modulator in IHP
SG13G2 at 1.2 V, for the low-IF receiver of a multi-standard radio. It converts a complex signal
(I and Q, each differential) into two 1-bit streams at 64 MHz, with its noise-transfer zeros in a
2 MHz complex band around a 1 MHz IF. The loop filter is two complex integrators. Each takes its
pole, and so one noise-transfer zero, from a 7-bit rppd cross-coupling bank between its I and Q
integrators, set from pins, so the same core serves other centre frequencies and bandwidths.

```
            +---------- cint1 ----------------------+      +------- cint2 -------+
 INI± --Rin-+->[OTA1 I]--+--Rc------------------------------+->[OTA2 I]--+--> CMP I --> DOUTI
            |  ^  C1I    |   xbank1 (code C1<6:0>)          |  ^  C2I    |   |
            |  +--Q->I---+   I->Q and Q->I, 7-bit rppd      |  +-Q->I----+   |
 INQ± --Rin-+->[OTA1 Q]--+--Rc------------------------------+->[OTA2 Q]--+--> CMP Q --> DOUTQ
            ^                                               ^                 |
            +---- DAC1 (Rdac1, VREFP/VREFN) <---------------+---- DAC2 <------+  one DAC per path
```

Each integrator is an RC integrator on a fully differential two-stage Miller OTA with continuous
resistive-sense common-mode feedback. The quantisers are StrongARM comparators with SR latches, the
feedback is an NRZ resistor DAC per path between the bench references VREFP and VREFN, and a
self-biased reference with start-up feeds every OTA. Capacitors are cap_cmim and resistors rppd.

## Results

Transistor-level figures are from the schematic (the first integrator is not drawn yet), with
estimated wire loads. They were printed by `signoff run signoff/qdsm.toml` in `make check` (tt:
1.2 V, 27 C; slow: ss, 1.08 V, -40 C, wcs passives; fast: ff, 1.32 V, 85 C, bcs passives). Worst
is over every corner and, for the block rows, over -40 and 85 C at each corner.

| Row | Worst | Where | Limit | Bench |
|---|---|---|---|---|
| Tone amplitude error, -6 dBFS at +1 MHz | -0.237 dB | slow | ±1.5 dB | modulator |
| Tone amplitude error, typical | -0.189 dB | tt | ±0.75 dB | modulator |
| Q lag behind I | 89.45 deg | slow | 84 to 96 deg | modulator |
| Q lag behind I, typical | 89.83 deg | tt | 87 to 93 deg | modulator |
| Integrator headroom, typical | 387 mV | tt | at least 100 mV | modulator |
| Power, typical (supply and reference) | 8.52 mW | tt | at most 11 mW | modulator |
| OTA DC gain | 47.2 dB | slow, 85 C | at least 45 dB | ota |
| OTA unity-gain frequency | 210 MHz | slow, -40 C | at least 200 MHz | ota |
| OTA differential phase margin | 61.2 deg | fast, 85 C | at least 55 deg | ota |
| Common-mode loop phase margin | 57.5 deg | fast, -40 C | at least 45 deg | ota |
| Reference current after a 1 ms ramp | 12.0 uA | slow, -40 C | at least 5 uA | startup |
| First-integrator input noise at 85 C (estimate from .noise, clock held) | 23.2 nV/rtHz | slow | at most 25 nV/rtHz | noise |
| Bank switch Ron as a share of its resistor | 4.37 % | slow, -40 C | at most 5 % | xbank_block |
| OTA tail drain-source voltage | 256 mV | slow, -40 C | at least 100 mV | ota_block |

At each corner the modulator bench also printed:

| Corner | Codes | Bank LSB | Amplitude I, Q | Image | Power | Transient CPU |
|---|---|---|---|---|---|---|
| tt | 9, 33 | 49.4 kHz | -6.16, -6.22 dBFS | -48.0 dBc | 8.52 mW | 660 s |
| slow | 11, 41 | 40.0 kHz | -6.23, -6.25 dBFS | -46.1 dBc | 4.71 mW | 680 s |
| fast | 7, 27 | 60.6 kHz | -6.24, -6.17 dBFS | -45.1 dBc | 13.9 mW | 656 s |

The image here is that of the transistors without mismatch over four tone periods, not the image
rejection row, which is judged on the model with mismatch. The transient covers 0.5 us of
settling and four tone periods (4 us) at 64 MHz. It took 543 s of CPU at tt when run alone
(`signoff sim signoff/qdsm.toml modulator --corner tt`), and 660 s inside the whole run with
eight benches sharing eight cores. The 12 us record first budgeted would have taken about an
hour. In the ideal loop, four periods instead of ten widen the spread of the demodulated
amplitude from 0.001 to 0.003 dB, and that of the Q lag from 0.24 to 0.64 degrees (worst
1.55 degrees).

Not built yet, and listed in `signoff/pending`: the layout of the first integrator, the
real-number SystemVerilog model (and so model SNDR, image rejection and the model's agreement with
the transistors), the configuration logic `qdsm_cfg` with its bench, reset test and flow, and the
four planted faults.

## Use

The project needs these tools on PATH: ngspice 45, xschem, Magic, KLayout, Python 3 with numpy, scipy and pytest,
the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges
the benches against the specification's limits. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off.

```
make typ          # whole modulator on transistors, complex 1 MHz tone, both bitstreams demodulated
make check        # netlists, pytest, signoff run on every configuration, then the pending list
```

Each installs the Python packages of `requirements.txt` first. `make typ` prints both demodulated
amplitudes (`amp_i_dbfs`, `amp_q_dbfs`), the lag of Q behind I (`q_lag_deg`) and the codes that it
chose for the corner.

Other targets:

| Target | What it does |
|---|---|
| `make coeffs FC=1e6 BW=2e6` | integrator coefficients, component values and both cross-coupling codes |
| `make corners` | modulator, OTA and start-up benches at tt, slow and fast |
| `make noise` | first-integrator input noise at 85 C |
| `make netlists` | xschem netlists of the leaf cells into `build/xschem` |
| `make layout` | draws the first integrator (`build/layout/cint1.gds`), its LVS schematic and `doc/cint1_layout.png` |
| `make crossed` | each block's shortest bench at the crossed corners of `corners/crossed.toml`, outside CI, into `corners/crossed.log` |
| `make long` | the whole modulator at tt over a 16 us record, outside CI, into `build/long` |
| `make model`, `make datasheet` | not built yet; they stop with a message |

## Design

The noise-transfer zeros are placed by minimising in-band noise, which puts them at
fc ± BW/(2·sqrt 3) for second order (0.423 and 1.577 MHz here). The coefficient tool maps a
discrete-time target to the continuous-time loop with an NRZ pulse and 1 ns of loop delay, then
raises the second integrator's DAC coefficient until the loop keeps its SQNR with every integrator
gain at 0.8 and 1.25 times nominal. It corrects the codes for finite OTA gain and bandwidth, clamps
a zero below 0 Hz to code 0 and says so, and refuses a code above 127.

| Quantity | Value |
|---|---|
| Full scale, differential peak per path | (VREFP − VREFN) · Rin/Rdac1 = 0.6 V |
| Rin, Rdac1 | 3.3 kOhm rppd, the same geometry |
| C1, C2 | 16.6 pF cap_cmim (k1 = 0.285/Ts) |
| Rc, Rdac2 | 2.71 kOhm and 4.76 kOhm (k2 = 0.347/Ts, k3 = 0.198/Ts) |
| Bank LSB | 5.215 uS, 50 kHz of pole against 16.6 pF |
| Codes at FC = 1 MHz, BW = 2 MHz | 9 and 33 (typical) |

The codes follow RC, as a receiver's RC tuning would: at each corner the modulator bench measures
the bank's conductance, switches included, against C1 in a block simulation and takes the codes
from the coefficient tool for that measured LSB. Image rejection is to be measured without trim.

The benches hold the clock for the small-signal figures. The OTA figures are taken on OTA1 of the I
path inside the whole held modulator: gain and unity-gain frequency from the OTA's own transfer with
C1 replaced at AC by a separate copy into a copy of its virtual-ground network, and the phase
margins from Tian probes at the loop-break pairs that cint1 brings out. The noise figure is an
estimate from `.noise` with the clock held and both comparator outputs held at one, each input leg
at the level that cancels its held DAC bit. The I output noise is referred to both inputs (divided
by |H_I|² + |H_Q|²) and power-averaged from 10 kHz to 2 MHz.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: ota, cmfb, xbank, comparator, dac, bias, clkbuf |
| `spice/` | cint1, cint2 and the top, qdsm (with qdsm_core, which brings out the loop breaks) |
| `layout/` | the Magic script that draws cint1, the GDS fix-up for rppd and the plot of the layout |
| `corners/` | the crossed-corner configuration and its last log |
| `farsight/` | coefficient tool, demodulator, measurements and the command benches |
| `benches/` | block benches (plain ngspice decks) |
| `signoff/` | the sign-off configurations (qdsm, and cint1 of kind analog), the locked limits, the own rows in `signoff/rows/` and the pending list |
| `tests/` | pytest of the coefficient tool, the demodulator and every measurement; the planted faults in `tests/faults/` |
| `doc/` | design review table and design notes |

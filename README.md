# farsight-quad

farsight-quad is a continuous-time, second-order quadrature bandpass delta-sigma modulator in IHP
SG13G2 at 1.2 V, for the low-IF receiver of a multi-standard radio. It converts a complex signal
(I and Q, each differential) into two 1-bit streams at 64 MHz, with its noise-transfer zeros in a
2 MHz complex band around a 1 MHz IF. The loop filter is two complex integrators. Each takes its
pole, and so one noise-transfer zero, from a 7-bit rppd cross-coupling bank between its I and Q
integrators, set from pins, so the same core serves other centre frequencies and bandwidths.

```
            +---------- cint1 ----------------------+      +------- cint2 -------+
 INI± --Rin-+->[OTA1 I]--+--Rc------------------------------+->[OTA2 I]--+--> CMP I --> FF --> DOUTI
            |  ^  C1I    |   xbank1 (code C1<6:0>)          |  ^  C2I    |   |
            |  +--Q->I---+   I->Q and Q->I, 7-bit rppd      |  +-Q->I----+   |
 INQ± --Rin-+->[OTA1 Q]--+--Rc------------------------------+->[OTA2 Q]--+--> CMP Q --> FF --> DOUTQ
            ^                                               ^                 |
            +---- DAC1 (Rdac1, VREFP/VREFN) <---------------+---- DAC2 <------+  one DAC per path
```

Each integrator is an RC integrator on a fully differential two-stage Miller OTA with continuous
resistive-sense common-mode feedback. The quantisers are StrongARM comparators with SR latches,
each retimed by a flip-flop on a delayed clock edge so that the loop delay does not depend on how
long a decision takes. The feedback is an NRZ resistor DAC per path between the bench references
VREFP and VREFN, and a self-biased reference with start-up feeds every OTA. Capacitors are cap_cmim
and resistors rppd.

## Results

The figures below were printed by `signoff run` on the three configurations in `.ci/run` on a
fresh clone of commit fd3775f with an empty HOME (`make check`), which ended in SIGNOFF PASS for
cint1 and crossed and in SIGNOFF OPEN for qdsm, on its one pending row (tt: 1.2 V,
27 C; slow: ss, 1.08 V, -40 C, wcs passives; fast: ff, 1.32 V, 85 C, bcs passives). The first
integrator, cint1, is simulated from its extracted layout and the other blocks are schematics
with estimated wire loads, which is why signoff reports every transistor row as met on the
schematic. Worst is over every corner and, for the block rows, over -40 and 85 C at each corner.
`make datasheet` writes `doc/datasheet.rst` with every row and its source. The committed datasheet
and its plots come from an earlier `.ci/run` on a fresh clone (commit 7387c97, `ota_match`'s
10 uV step), `make model`, `make long` and `supply_high`, and were not regenerated for the model's
OTA offsets, replay and Q-path OTAs above. The plot of input noise against centre frequency comes
from `signoff sim signoff/qdsm.toml noise --at temp=85` on every corner.

| Row | Worst | Where | Limit | Bench |
|---|---|---|---|---|
| Tone amplitude error, -6 dBFS at +1 MHz | -0.199 dB | tt | ±1.5 dB | modulator |
| Tone amplitude error, typical | -0.199 dB | tt | ±0.75 dB | modulator |
| Q lag behind I | 90.29 deg | slow | 84 to 96 deg | modulator |
| Q lag behind I, typical | 89.94 deg | tt | 87 to 93 deg | modulator |
| Integrator headroom, typical | 348 mV | tt | at least 100 mV | modulator |
| Integrator headroom, every corner (own row) | 295 mV | slow | at least 100 mV | modulator |
| Power drawn from VDD, typical, references as buffers on VDD | 10.85 mW | tt | at most 11 mW | modulator |
| OTA1 DC gain | 48.6 dB | slow, 85 C | at least 45 dB | ota |
| OTA1 unity-gain frequency | 235 MHz | slow, -40 C | at least 200 MHz | ota |
| OTA1 differential phase margin | 60.1 deg | fast, -40 C | at least 55 deg | ota |
| OTA1 common-mode phase margin | 67.8 deg | fast, -40 C | at least 45 deg | ota |
| Reference current after a 1 ms ramp, full load | 12.0 uA | slow, -40 C | at least 5 uA | startup |
| First-integrator input noise at 85 C (estimate from .noise, clock held) | 24.36 nV/rtHz | slow | at most 25 nV/rtHz | noise |
| Model SNDR at -6 dBFS | 55.17 dB | slow | at least 54 dB | model |
| Model image rejection over four tone phases, ten seeds (every sample) | 52.5 dB | tt, seed 7 | at least 40 dB | model |
| Model against transistors, demodulated amplitude | 0.023 dB | fast | at most 0.5 dB | modulator |
| Model against transistors, replay of the second integrator over 16 edges (own row, open) | 1.31 %, missed | fast | at most 0.9 % | modulator |
| Model SNDR, stretch | 55.17 dB, missed | slow | at least 60 dB | model |
| Model SNDR spread over FC = 0.5 to 4 MHz, stretch | 6.66 dB, missed | fast | at most 6 dB | model |
| Logic bench failures | 0 | | 0 | logic |
| Unknown outputs after reset | 0 | | 0 | reset |
| Flow setup and hold slack, 5 % derate | 1.645 ns, 0.150 ns | slow, fast Liberty | at least 0 | flow |
| Routing violations | 0 | | 0 | flow |

The project's own rows, from the same run:

| Row | Worst | Where | Limit | Bench |
|---|---|---|---|---|
| OTA1 at code 89: gain, unity gain | 46.8 dB, 204 MHz | slow, 85 C and -40 C | 45 dB, 200 MHz | ota_top |
| OTA1 at code 89: margins | 64.4 deg, 71.9 deg | fast, -40 C | 55 deg, 45 deg | ota_top |
| OTA1 and OTA2 of the Q path at codes 9 and 33: margin | 59.9 deg, 60.7 deg | fast, -40 C | 55 deg | ota_q |
| OTA1 and OTA2 of the Q path at codes 4 and 18 (FC = 0.5 MHz): margin | 59.6 deg, 59.8 deg | fast, -40 C | 55 deg | ota_low |
| OTA2 at code 33: gain, unity gain | 51.5 dB, 292 MHz | slow, 85 C and -40 C | 45 dB, 200 MHz | ota |
| OTA2 at code 33: margins | 60.7 deg, 74.1 deg | fast, -40 C | 55 deg, 45 deg | ota |
| OTA2 at code 119: gain, unity gain | 47.7 dB, 239 MHz | slow, 85 C and -40 C | 45 dB, 200 MHz | ota_top |
| OTA2 at code 119: margins | 66.8 deg, 76.2 deg | fast, -40 C | 55 deg, 45 deg | ota_top |
| Bank switch Ron/R | 3.87 % | slow, -40 C | at most 5 % | xbank_block |
| OTA tail drain-source voltage, real reference | 253 mV | slow, -40 C | at least 100 mV | ota_block |
| Model image rejection, one nominal run (the bank fault's row) | 64.8 dB | tt | at least 40 dB | model |
| Retimed loop delay, change from 50 to 0.5 mV of comparator overdrive | 1.37 ps | tt | at most 30 ps | loop_delay_sweep |
| Distance from the comparator's flip point beyond which clock to DAC1 stays within 30 ps | 10 uV | every corner | at most 20 uV | loop_delay_sweep |
| Dropped decisions beyond that distance | 0 | | 0 | loop_delay_sweep |
| Comparator flip point after a 50 mV decision | -0.445 mV | fast, -40 C | within ±1 mV | loop_delay_sweep |
| d to db skew, worst decision | 2.2 ps | slow, -40 C | at most 20 ps | loop_delay_sweep |
| DAC1 common-mode kick, peak and charge | 132 uA, 3.6 fC | fast, -40 and 85 C | 500 uA, 30 fC | loop_delay_sweep |
| Clock pin to DAC1 after a 50 mV decision | 1.888 ns | slow, 85 C | at most 2.0 ns | loop_delay_sweep |

The loop-delay rows run at -40 and 85 C at every corner. `signoff run signoff/crossed.toml` holds
the block rows that a crossed corner sets: sf, ss and ff transistors with wcs passives (1.32 V,
-40 C), fs with wcs passives for the quantiser, and ss transistors with bcs passives (1.08 V,
-40 C):

| Row | Worst | Where | Limit | Bench |
|---|---|---|---|---|
| OTA1 cross-coupled share of the first stage's conductance, sigma over 100 samples | 2.11 % | ss, wcs | at most 2.5 % | ota_match |
| The same share, mean + 3 sigma over 100 samples | 87.6 % | sf, wcs | at most 94 % | ota_match |
| OTA1 first-stage gain, 100 samples at sf, ss and ff with wcs and ss with bcs (every sample) | 245 V/V | sf, wcs | 0 to 300 V/V | ota_match |
| OTA tail drain-source voltage | 246 mV | ss, bcs | at least 100 mV | ota_block |
| OTA differential and common-mode margin on the block bench | 62.0 deg, 71.2 deg | ff, wcs and ss, bcs | 55 deg, 45 deg | ota_block |
| Bank switch Ron/R | 4.72 % | ss, bcs | at most 5 % | xbank_block |
| Loop-delay rows at ff, sf and fs with wcs passives | 10 uV, 0 dropped, -0.445 mV, 0.8 ps, 110 uA, 3.2 fC, 1.011 ns | | as above | loop_delay_sweep |

Mismatch rows run ten fixed-seed samples at tt:

| Row | Worst | Limit | Bench |
|---|---|---|---|
| OTA1 and OTA2 gain, unity gain, margins (every sample) | 52.7 dB, 299 MHz, 66.0 deg, 72.9 deg | specification's | ota |
| OTA1 input offset at the pins (mean ± 3 sigma) | 1.95 mV | ±2.7 mV | ota_match |
| OTA1 first-stage gain, cross-coupled load holding (every sample) | 47.2 V/V at most | 0 to 1000 | ota_match |
| I/Q gain of Rin against DAC1 (mean ± 3 sigma) | -0.81 % | ±1 % | iq_match |
| C1 of I against Q (mean ± 3 sigma) | -0.039 % | ±1 % | iq_match |
| Bank I→Q against Q→I at code 9 (mean ± 3 sigma) | -1.37 % | ±2 % | iq_match |
| Image rejection implied by those and the skew limit (every sample) | 52.4 dB | at least 46 dB | iq_match |
| Clock-to-DAC skew between I and Q (every sample) | 9.3 ps | at most 60 ps | loop_delay |
| Comparator offset, I path (mean ± 3 sigma) | 13.4 mV | ±15 mV | comparator_offset |
| Comparator offset, Q path (mean ± 3 sigma) | 10.1 mV | ±15 mV | comparator_offset |

At each corner the modulator bench also printed:

| Corner | Codes | Bank LSB | Loop delay | OTA1 gain, unity gain | Amplitude I, Q | Power | Transient CPU |
|---|---|---|---|---|---|---|---|
| tt | 9, 32 | 49.5 kHz | 1.23 ns | 53.1 dB, 321 MHz | -6.23, -6.17 dBFS | 10.85 mW | 1283 s |
| slow | 11, 40 | 40.2 kHz | 1.88 ns | 55.3 dB, 233 MHz | -6.07, -6.32 dBFS | 6.03 mW | 1264 s |
| fast | 7, 26 | 60.6 kHz | 0.91 ns | 53.1 dB, 400 MHz | -6.18, -6.20 dBFS | 17.6 mW | 1257 s |

The transient covers 0.5 us of settling and four tone periods (4 us) at 64 MHz with its steps
held to 0.5 ns. Its CPU is that of the ngspice process alone. The power at 1.32 V comes from the
bench `supply_high`, which `make datasheet` runs at tt. The model runs the same corner's
parameters through 2^17 samples in under 2 s of CPU. In the same run the model bench gives
56.69, 55.17 and 56.12 dB of SNDR at tt, slow and fast, and 52.5 to 61.1 dB of image rejection
over the ten seeds, averaged over four tone phases. Over the seeds the OTAs' offsets put DC at
-53 to -44 dBFS, and the SNDR reads 38.7 to 47.8 dB with the DC bin and 56.0 to 56.5 dB without
it (design notes, OTA offsets in the model).

`signoff run signoff/cint1.toml` draws, checks and extracts the first integrator: zero DRC errors,
an LVS match, and its complex pole at the code that follows RC within 3.1 % of the coefficient
tool's target at every corner (`cint1_pole`, limit ±8 %). cint1 is 0.294 mm². The four planted
faults are caught: the bias resistor's length (start-up), a bank bit entered at the wrong length
on one direction (the model's image rejection on its nominal row), the LOAD edge detector on the
wrong stage (the logic bench) and a gap in the layout (DRC).

`signoff/pending` holds one row, `model_replay`: the modulator bench feeds its own transistor
decisions through the model, restarting from the transistors' sampled integrator states every 16
edges, and the model's prediction of the second integrator's outputs misses its 0.9 % limit at
slow and fast (design notes, model replay). The stretch row for 60 dB of model SNDR is printed as
missed and gates nothing. Outside CI, `make crossed` measured OTA1's unity gain at code 89, slow, -40 C over ten
mismatch samples: 202.8 MHz mean with a sigma of 12.7 MHz, four samples under 200 MHz. No row
gates it, and the design notes keep it.

`.ci/run` on a fresh clone with an empty HOME took 32.9 min and 201 CPU-min on eight cores,
against the 30 min and 150 CPU-min that we aim at. The design notes (Cost of a sign-off) list each
bench's share and what stands in the way. On a two-core machine it would take about 100 min
(estimated, not run).

## Use

The project needs these tools on PATH: ngspice 45, xschem, Magic, KLayout, Verilator 5, Icarus
Verilog, Python 3 with numpy, scipy, matplotlib and pytest, OpenROAD-flow-scripts in `$FLOW_HOME`,
the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges
the benches against the specification's limits. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off.

```
make typ          # whole modulator on transistors, complex 1 MHz tone, both bitstreams demodulated
make check        # netlists, pytest, signoff run on every configuration, then the pending list
```

Each installs the Python packages of `requirements.txt` first. On a fresh clone with an empty HOME
`make typ` took 22.3 min and 22.3 CPU-min on eight cores
(its transient alone takes about 20 min of one core), and `.ci/run` (`make check`) took 33 min on
eight cores. `make check` never runs more simulators than `nproc`
gives, and on fewer than four cores it runs the three configurations in turn. `make typ` prints
both demodulated amplitudes (`amp_i_dbfs`, `amp_q_dbfs`), the lag of Q behind I (`q_lag_deg`) and the codes that it
chose for the corner.

Other targets:

| Target | What it does |
|---|---|
| `make coeffs FC=1e6 BW=2e6` | integrator coefficients, component values and both cross-coupling codes; a negative centre is refused with its own message, since swapping I with Q at the inputs and outputs serves it |
| `make corners` | modulator, OTA and start-up benches at tt, slow and fast |
| `make noise` | first-integrator input noise at 85 C |
| `make netlists` | xschem netlists of the leaf cells into `build/xschem` |
| `make layout` | draws the first integrator (`build/layout/cint1.gds`), its LVS schematic and `doc/cint1_layout.png` |
| `make crossed` | outside CI, into `corners/crossed.log`: each block's shortest bench at every crossed corner of `corners/crossed.toml`, OTA1's cross-coupled share nominal at 40 corners (`corners/latch.toml`, written by `corners/latch.py`) and with 30 samples where it is largest, and OTA1 at code 89 with ten samples at slow, -40 C (`corners/ota_slow.toml`); the crossed corners that set a block row are also signed off in CI by `signoff/crossed.toml` |
| `make long` | the whole modulator at tt over a 16 us record, outside CI, into `build/long` |
| `make model` | the model bench at tt, slow and fast and over ten mismatch seeds at tt: SNDR, image rejection, the sweep of centre-frequency codes and the model's CPU time |
| `make logic` | builds the logic bench (Verilator) and the reset test (Icarus) into `build/logic` |
| `make flow` | the configuration logic through the kit's stock OpenROAD flow, with its slacks |
| `make datasheet` | `doc/datasheet.rst` and its plots, from the last sign-off, model and long runs and the power at 1.32 V (`supply_high`), each made first if missing |

## Design

The noise-transfer zeros are placed by minimising in-band noise, which puts them at
fc ± BW/(2·sqrt 3) for second order (0.423 and 1.577 MHz here). The coefficient tool maps a
discrete-time target to the continuous-time loop with an NRZ pulse and the loop delay (1 ns unless
it is given the measured one), then raises the second integrator's DAC coefficient until the loop
keeps its SQNR with every integrator gain at 0.8 and 1.25 times nominal. It corrects the codes for finite OTA gain and bandwidth, clamps
a zero below 0 Hz to code 0 and says so, and refuses a code above 127.

| Quantity | Value |
|---|---|
| Full scale, differential peak per path | (VREFP − VREFN) · Rin/Rdac1 = 0.6 V |
| Rin, Rdac1 | 3.3 kOhm rppd, the same geometry (2.83/35.8 um, for the I/Q gain match) |
| C1, C2 | 16.6 pF cap_cmim (k1 = 0.285/Ts) |
| Rc, Rdac2 | 2.71 kOhm and 4.76 kOhm (k2 = 0.347/Ts, k3 = 0.198/Ts) |
| Bank LSB | 5.215 uS, 50 kHz of pole against 16.6 pF |
| Codes at FC = 1 MHz, BW = 2 MHz | 9 and 33 (typical) |

The codes follow RC, as a receiver's RC tuning would: at each corner the modulator bench measures
the bank's conductance, switches included, against C1 in a block simulation and takes the codes
from the coefficient tool for that measured LSB, its own corner's loop delay (clock to DAC1
current through the clock buffer, comparator and DAC), the netlist's Rc and Rdac2, and each OTA's
gain and unity-gain frequency, measured at the codes that a first choice gives. Image rejection
is measured on the model with mismatch, without trim.

The benches hold the clock for the small-signal figures, with both latches at one. The OTA figures
are taken on OTA1 and OTA2 of the I path inside the whole held modulator, at the typical codes
(`ota`, 9 and 33) and at the highest codes in use (`ota_top`, 89 and 119, for FC = 4 MHz at slow).
Gain and unity-gain frequency come from the OTA's own transfer with its integrating capacitors
replaced at AC by a separate copy into a copy of the virtual-ground network: the two resistors, a
bank at the same code, the wire load and a copy of the input pair read from the OTA's netlist. The
phase margins come from Tian probes at the loop-break pairs that cint1 and cint2 bring out. DAC2's
held current is cancelled by a copy of Rdac2 from the opposite reference, so that OTA2 sits at its
common mode. The noise figure is an estimate from `.noise` with the clock held, each input leg at
the level that cancels its held DAC bit. The I output noise is referred to both inputs (divided by
|H_I|² + |H_Q|²) and power-averaged from 10 kHz to 2 MHz. The bench also reads the noise at the
codes that the coefficient tool gives for FC = 0.5, 1, 2 and 4 MHz at its corner, each averaged
over FC ± 1 MHz, for four stretch rows and the datasheet's plot of noise against centre
frequency. The top of the range misses 25 nV/rtHz at tt and slow (design notes, input noise
across the centre range).

The first integrator is drawn by `layout/cint1.tcl` with the kit's device generators: OTA and cmfb
of I and Q mirrored about one axis, the four C1 as a common-centroid array of 26.3 um units (ABDC /
CDBA rows) with a dummy ring, and the bank's strings of both directions interleaved bit by bit.
Every bench that names cint1 simulates its extraction (capacitance only), with each transistor's
fingers merged into one instance and coupling capacitors under 1 fF (0.27 of 7.9 pF) left out,
since the finger-by-finger netlist did not finish the transient at slow in 30 minutes.

![cint1 layout](doc/cint1_layout.png)

The real-number model (`model/qdsm_model.sv`, run in Verilator) steps the virtual ground and
output of each of the four integrators 64 times a clock period with the exact solution of each
step, with a one-pole OTA (A0, GBW) in each integrator, the per-path Rin, Rdac1, Rdac2, Rc, C1 and
C2, the bank conductance of each direction and bit, and each path's comparator offset and
clock-to-DAC delay. The model bench takes every one of these from its own block simulations at
its corner and mismatch sample, and the modulator bench runs the model under its own stimulus and
record and prints the difference in demodulated amplitude (`model_delta_db`).

The configuration logic `qdsm_cfg` sits between the pins and the banks:

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | 64 MHz modulator clock |
| RST_N | in | 1 | reset, low active, asserted at once and released through two flops |
| LOAD | in | 1 | load strobe, at least five CLK periods high and three low |
| CODE1, CODE2 | in | 7 | new codes, stable while LOAD is high |
| C1, C2 | out | 7 | bank codes; 9 and 33 after reset |

LOAD passes a two-flop synchroniser, and on its rising edge both codes are registered in the same
CLK cycle, so the two zeros never move apart.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: ota, cmfb, xbank, comparator, retime, dac, bias, clkbuf |
| `spice/` | cint1, cint2 and the top, qdsm (with qdsm_core, which brings out the loop breaks) |
| `layout/` | the Magic script that draws cint1, the GDS fix-up for rppd and the plot of the layout |
| `model/` | the real-number model `qdsm_model.sv` and its plain testbench, run in Verilator |
| `rtl/` | the configuration logic `qdsm_cfg.sv`, its bench around the model and its reset test |
| `flow/` | the OpenROAD flow settings and SDC of `qdsm_cfg` |
| `corners/` | the configurations of `make crossed` (crossed corners, the 40 corners of the cancelled-share sweep with their generator, OTA1 with mismatch at slow) and its last log |
| `farsight/` | coefficient tool, demodulator, measurements and the command benches |
| `benches/` | block benches (plain ngspice decks) |
| `signoff/` | the sign-off configurations (qdsm, the crossed corners, and cint1 of kind analog), the locked limits, the own rows in `signoff/rows/` and the pending list |
| `tests/` | pytest of the coefficient tool, the demodulator and every measurement; the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table and design notes |

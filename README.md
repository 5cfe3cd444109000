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
estimated wire loads. Each names the bench and corner that printed it, through
`signoff sim signoff/qdsm.toml BENCH --corner CORNER`.

| Figure | Value | Limit | Bench, corner |
|---|---|---|---|
RESULTS_TABLE

Not built yet, and listed in `signoff/pending`: the layout of the first integrator, the
real-number SystemVerilog model (and so model SNDR, image rejection and the model's agreement with
the transistors), the configuration logic `qdsm_cfg` with its bench, reset test and flow, and the
four planted faults.

## Use

The project needs these tools on PATH: ngspice 45, xschem, Python 3 with numpy, scipy and pytest,
the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges
the benches against the specification's limits. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off.

```
python3 -m pip install -r requirements.txt
make typ          # whole modulator on transistors, complex 1 MHz tone, both bitstreams demodulated
make check        # netlists, pytest, signoff run on every configuration, then the pending list
```

Other targets:

| Target | What it does |
|---|---|
| `make coeffs FC=1e6 BW=2e6` | integrator coefficients, component values and both cross-coupling codes |
| `make corners` | modulator, OTA and start-up benches at tt, slow and fast |
| `make noise` | first-integrator input noise at 85 C |
| `make netlists` | xschem netlists of the leaf cells into `build/xschem` |
| `make layout`, `make model`, `make datasheet` | not built yet; they stop with a message |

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
| `farsight/` | coefficient tool, demodulator, measurements and the command benches |
| `benches/` | block benches (plain ngspice decks) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest of the coefficient tool, the demodulator and every measurement |
| `doc/` | design review table and design notes |

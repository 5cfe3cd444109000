Design notes
============

Each design failure met on the way is kept here with its cause and fix, and so is each recorded
attempt at a limit that is still missed. Figures name the bench and corner that printed them.

Loop coefficients
-----------------

* The CT loop fitted by least squares to the DT target (a rotated second-order prototype with
  out-of-band gain 2.5) sat near its stability edge: 55.3 dB of ideal SQNR at -6 dBFS, and
  52.1 dB with every integrator gain at 1.25 times nominal. With real coefficients on each path
  the three k values can't match the complex target exactly. The coefficient tool now raises the
  second integrator's DAC coefficient k3 by a bounded search (0.8 to 3.0 in steps of 0.2) for the
  best worst-case SQNR over gains of 0.8, 1 and 1.25. The result is k3 raised 1.6 times, with
  58.1 dB nominal and 57.1 dB at both ends of the spread (ideal loop, 16384 samples).

Leaf cells
----------

* Bank resistors came out eight times too high at first, because the rppd ``l`` is per segment
  and the total length is (b + 1) l plus the bends. Each length was refitted by simulation.
* The first bank switches (7 um pMOS with a 1.75 um nMOS per LSB, both at 0.13 um) met 4.5 %
  Ron/R at slow but put 1.88 pF on a virtual ground at code 127 and 0.57 pF at code 0, because
  the short nMOS is off at slow and cold. The lv nMOS threshold falls steeply with length, so an
  nMOS of L = 0.4 um carries about half the current there. An nMOS of 0.4 um with a pMOS of
  0.18 um gives the same on-capacitance and half the off-capacitance.
* After that change the bank read 5.03 % at slow (``xbank_block``), because narrower fingers
  raised Ron 14 % over the estimate. Every switch was widened by 8/7, which gives 4.37 %.
* The bias start-up device drew 0.53 uA at fast, -40 C, and was lengthened from 20 to 40 um
  (0.27 uA).
* The OTA's common-mode loop first had a right-half-plane pole. The tail conducts 118 uS at
  0.32 V, and C1 couples the output common mode into the virtual grounds, which closes a positive
  common-mode loop. The first-stage loads are now biased from a 1/10 replica of the pair and tail,
  so that they track the tail current.
* The OTA's DC gain was 44.7 dB at typical. The lv devices reach gm/gds of only 19 to 33, and the
  second stage sees about 2.9 kOhm. A small cross-coupled pMOS pair in the first stage now cancels
  about half of its output conductance.
* The common-mode phase margin was 29 degrees with 30 % of the first-stage load on ``cmc``, since
  the crossover landed on the cmfb diode pole. The ``cmc`` share was cut to 10 % and Cc enlarged.
* The output common mode sat 33 mV low, because the diode-loaded cmfb has an offset whenever the
  ``cmc`` current differs from half its tail current. The fixed-load ratio was set so that the two
  match at typical (within 10 mV over the corners of ``ota_block``).
* The differential phase margin was 44 degrees with a 400/1 input pair, whose 1.1 pF reaches the
  output through C1 and lowers the second pole. The pair is now 300/0.75, with Cc = 1.2 pF and
  about 420 Ohm in series.

* The first comparator (6 um input pair) took 2.9 ns at slow for 1 mV, because inputs at Vth
  give about 30 uA. The pair was widened to 96/0.13 and the inner-node reset to VDD left out,
  which gives 0.785 ns (``comparator_block``, slow).
* Without that reset the inner nodes kept 12 mV of a 100 mV decision to the next edge, and the
  following -1 mV decision came out wrong. A 2 um pMOS now equalises them while the clock is low.
* Predrivers of 90 um in one finger nearly doubled the DAC delay (0.60 ns at slow). Fingers of
  4 to 5 um give 0.35 ns, still above the 0.2 ns of the delay budget, so the loop delay at slow is
  1.13 ns against the 1 ns that the coefficient tool assumes.

Benches
-------

* The startup bench first sensed Iref with the mirror's drain at VDD, where an l = 1 um mirror
  reads 40 % high (27.5 against 19.5 uA at tt). The sense drain is now held at 0.33 V, near the
  reference diode's own Vds.

* At the held operating point of the ota and noise benches both SR latches came out metastable
  (0.505 V on q and qb), so the DACs sat at mid level and every OTA1 output railed. The latches are
  bistable with the clock held, and an operating point has no reason to pick a side. The held
  benches now hold both comparator outputs at one with a source, and the first integrator then
  sits within 18 mV of its common mode.
* The first differential Tian probe drove its n-side current source in phase with the p side, so
  the current run was common mode and the loop gain rose to 2.3 at 10 GHz. The n-side current
  source now carries 180 degrees.
* The phase margin read 433 degrees after that fix. The coupled I/Q loop has a sharp resonance
  near 2.5 MHz that a sweep of 20 points a decade doesn't resolve, and unwrapping through it added
  a turn. The phase at the crossing is now read from the two nearest points and taken in
  (-360, 0] degrees.
* The ota bench's operating point failed at ss, -40 C (gmin and source stepping gave up) with
  reltol 1e-4. The command benches now run at reltol 1e-3, which is ample for .ac and .noise.
* The modulator transient at reltol 1e-4 took 300 s of CPU for each microsecond, so the planned
  12 us record would have taken an hour. The record was cut to 0.5 us of settling and four tone
  periods (4 us), at reltol 1e-3. In the ideal loop, four periods against ten cost an amplitude
  spread of 0.003 dB instead of 0.001 dB, and a spread of the Q lag of 0.64 degrees (worst
  1.55 degrees) instead of 0.24 degrees (52 to 63 windows of one bitstream).
* At reltol 1e-3 the transient stopped on a timestep too small at the reference node (gear at
  2.17 us at tt, trapezoidal at 1.48 us at fast). Its 10 pF decoupling cap_cmim has a 55 mOhm
  internal series resistor, a 0.55 ps node. Without the decoupling the run went through, and a
  damping resistor in series did not help. The decoupling stays, and the transient runs gear
  with vntol 1e-5 and abstol 1e-10.

OTA unity-gain frequency
------------------------

* The first full ota run read 187.8 MHz at ss, -40 C against the specification's 200 MHz, where
  the block bench had shown 385 MHz. The block bench held Iref at 20 uA, but the self-biased
  reference gives 12.5 uA there. The pair's weak-inversion gm (about ln K / R of the reference) fell
  20 % with the wcs resistors, and Cc rose 10 % with the wcs capacitors. Cc was cut from 1.2 to
  1.0 pF: the least unity-gain frequency is then 210 MHz (ss, -40 C) and the least phase margin
  61.2 degrees (ff, 85 C), from the ota bench at all three corners at -40 and 85 C.

OTA against its real load
-------------------------

* With a real copy of the virtual ground (the input pair copied from the OTA's own netlist, a bank
  at the code in use, Rin and Rdac1 in rppd), OTA1 read 199 MHz at code 9 and 174 MHz at code 89
  at slow, -40 C, against the 210 MHz that the 0.5 pF stand-in had given. These figures and the
  attempts below come from a deck of cint1 alone with Rin, Rdac1 and Rc to a held common mode,
  which was not kept. The bank at code 89 adds 1.5 pF to each virtual ground, which lowers the
  output pole through C1.
* The first redesign raised the tail current by 1.4 times and cut Cc to 0.9 pF. It reached
  254 MHz at code 89 (slow, -40 C), but at fast, -40 C the common-mode margin fell to 15 degrees
  and the differential margin to 52 degrees. More tail current strengthens the common-mode loop
  through C1 and the tail's output conductance, and the reference gives 2.4 times the slow
  current at fast, so the unity-gain frequency spread 1.8 times over the corners.
* A longer nulling resistor (5 and 7 um of rppd) lifted the slow unity-gain frequency to 308 and
  367 MHz, but put the differential margin at fast, -40 C at 43 and 32 degrees.
* The first OTA to pass every corner had a pair of 160/0.75, 1.2 times the tail current, 1.25
  times the second-stage current, Cc of 1.1 pF with a 650 Ohm nulling resistor, short cmc devices
  (2/0.5) and cross-coupled loads of 2.6/0.3, and cmfb sense capacitors of 0.38 pF, which put a
  zero near 5 MHz in the common-mode loop. A smaller pair takes gate capacitance off the virtual
  ground, which helps the margin at fast more than it costs in gm, since the pair is in weak
  inversion. With OTA1 at code 89 at slow, -40 C and at code 9 at fast, -40 C, pairs of 240, 200
  and 160 um gave 228, 235 and 234 MHz with 59, 60 and 62.5 degrees. Cross-coupled loads of
  3.2/0.3 gave 69 to 82 dB at slow, -40 C, too near latching, and were taken back to 2.6/0.3.
* With the extracted first integrator that OTA read 25.2 nV/rtHz of input noise at slow, 85 C
  (``noise``) against the specification's 25, up from 23.2. The pair's flicker noise grows as its
  area shrinks, and the OTA alone (``ota_block``, slow, 85 C) went from 6.8 to 8.1 nV/rtHz
  between pairs of 300 and 160 um. A pair of 200/0.75 gives 24.4 nV/rtHz.
* With that pair and the extracted first integrator the differential margin at fast was 55.3 and
  55.8 degrees at -40 and 85 C (``ota``), since the virtual grounds extract at 0.62 pF against the
  25 fF estimate. Cc went to 1.2 pF.
* In the held modulator DAC2's held current can only leave each second-integrator virtual ground
  through bank 2, which put OTA2's outputs 0.37 V off the common mode at code 33. At ff, 1.08 V,
  85 C its gain then read 39 dB (``make crossed``). The ota bench now cancels that current with a
  copy of Rdac2 from the opposite reference, so that OTA2 is measured about its common mode.
* At ss, -40 C and the top codes the ota decks did not converge from the held modulator's
  nodesets once the latch-hold sources were taken out, and gmin stepping then left an OTA1 output
  474 mV off its common mode. The ota bench keeps the hold sources and fails unless each carries
  under 1 uA.

Held benches
------------

* A nodeset on the SR latch outputs alone was lost when the held operating point fell back on
  gmin stepping, and both latches came out metastable at 0.49 V, with the OTA1 outputs 0.58 V off
  their common mode (``noise``, tt, 85 C). A first operating point now holds both latch outputs
  with sources, which carry 2.4 nA at tt, and every node voltage of it becomes a nodeset of the
  bench's own deck. The noise bench's own operating point then converges directly, 23 mV off.
* The balance check's own control section renamed the bench's plots (``noise1`` became
  ``noise2``). It now ends with ``destroy all``.

Loop delay
----------

* With a 10 mV comparator input the loop-delay bench missed a decision in one mismatch sample at
  tt, since the comparator offset reaches 12.6 mV there. The input is now 50 mV.
* Trapezoidal integration stopped the loop-delay deck on a timestep too small at 25 ns at tt.
  It runs with gear, as every signoff deck does.
* Clock to DAC1 current is 0.62 ns at tt, 0.96 ns at slow and 0.46 ns at fast with the present
  comparator (``loop_delay``, 0.61, 0.98 and 0.45 ns with the first), and the modulator bench
  hands its own corner's figure to the coefficient tool.
* Scaling k2 and k3 with k1 in the tool's robustness search changes no figure, because with a
  1-bit quantiser a common scale on the second integrator only scales the quantiser input.

Long record
-----------

* The 16 us record at tt ran through with 100 Newton iterations a time point (``itl4=100``) and
  took 161 s of CPU a simulated microsecond (``make long``, on the schematic of the first
  integrator). No run of the same netlist without that option was made, so the cause of the
  earlier stop is likely but not shown. The bench's own 4.5 us record takes the same option,
  after the record at slow stopped at 0.66 us on a timestep too small at VREFP without it.
* With the present comparator and rshunt the 16 us record took 143 s of CPU a simulated
  microsecond and read -0.199 dB and 90.50 degrees (``make long`` within ``make datasheet``, run
  on a fresh clone after ``.ci/run``).
* The record now also gives the transistors' SNDR, read as the model bench reads its own (the
  1,024 samples after 0.5 us of settling, 0 to 2 MHz), and the model's SNDR over a record of the
  same length with the same corner's parameters. The tone is at 1 MHz, as in the deck, and one
  such record moves by several dB with the tone's phase, so the model runs at eight phases in
  45 degree steps from the deck's own. ``make long`` at tt (first integrator on its schematic,
  0.5 ns steps) read 59.12 dB on the transistors and 54.44 to 60.80 dB on the model, with a median
  of 57.37 dB and 57.87 dB at the deck's own phase. The transient took 3,752 s of CPU (227 s a us)
  and the whole run 3,913 s, at a load of 2 to 8. Each phase is in the table under "Long record at
  slow".

First integrator layout
-----------------------

* The pole bench's operating point failed at tt with a singular matrix at the dummy capacitors,
  whose shorted plates floated. The dummies now sit on a Metal5 ring tied to VSS.
* The rppd resistors were not recognised in the first LVS, because Magic's GDS carries no
  EXTBlock. ``layout/fix_gds.py`` adds it over each rppd cell's SalBlock.
* Each virtual ground first extracted at 0.82 pF, 0.24 pF of it to its partner, because the
  tracks were placed in name order and the four virtual grounds ran side by side in every
  channel. With 1.5 um of extra space on each side of every virtual-ground track and trunk they
  carry 0.62 pF, 69 fF of it to the partner, at a cost of about 0.028 mm².
* The block is 0.29 mm², twice the plan's 0.14 mm², because every net has its own Metal4 track
  in every row's channel.

Mismatch
--------

* The I/Q gain error of Rin against DAC1 (``iq_match``, tt, ten samples) read -1.15 / +1.00 %
  (mean plus and minus three sigma) against the 1 % budget of the image, with Rin at sigma 0.22 %
  and DAC1 with its drivers at 0.27 %. Rin and Rdac1 went from rppd 2/25.27 to 2.83/35.8, twice
  the area at the same 3.3 kOhm, which gives -0.81 / +0.68 % and an implied image rejection of at
  least 52.4 dB over the ten samples.
* The comparator offset (``comparator_offset``, tt, ten samples) reads 3 sigma -19.4 / +16.2 mV
  against the 15 mV row, where the input pair's threshold mismatch alone would give about 1.1 mV.
  With mismatch on some devices only, two seeds gave 0.45 and 2.3 mV from the pair and 0.53 and
  -3.7 mV from the latch and reset devices. Every device is at the minimum length of 0.13 um,
  where the kit's length mismatch adds current-factor mismatch. Three attempts:

  - the design as it stands (pair 96/0.13, latch 6/0.13 and 3/0.13): -19.4 / +16.2 mV;
  - latch nMOS 9.2/0.2 and pMOS 4.6/0.2, 2.3 times the area at the same W/L: -17.1 / +14.0 mV;
  - and the pair at 132/0.18 as well: -11.7 / +13.8 mV, which meets the row, with the delay for
    1 mV at slow, -40 C down from 0.78 to 0.60 ns (``comparator_block``). The modulator transient
    at slow then stopped at 4.03 of 4.52 us on a timestep too small at VREFP.

  The third set is the design now. Its stop at slow came back in ``signoff sim signoff/qdsm.toml
  modulator --corner slow`` at 4.026 us, with the timestep down to 6e-22 s and VREFP named. We
  first hung each 10 pF decoupling array on 1 Ohm of route, and that run went through, but the
  next full run at slow, with code 2 at 40 in place of 41, stopped at 1.010 us the same way. The
  stops come at a different time for each pair of codes, so one run that goes through shows
  little. Replayed by ngspice alone from the failing decks, the stops at 1.010 us and 878 ns (the
  model bench's comparator deck at slow) came back at exactly the same time with gmin at 1e-11,
  and went through with rshunt=1e12, a 1 TOhm shunt on every node, which the modulator transient
  and the comparator deck now take. The route resistors were taken out again. Our best guess at
  the cause is the comparators' tail and integration nodes, which float in reset with leakage far
  below a picoampere at -40 C, but it is not shown. The comparator offset reads -11.7 / +13.8 mV
  (``comparator_offset``, tt, ten samples).

* The OTA's input offset (``ota_match``, tt, ten samples) rose from 3 sigma 1.95 mV to 2.15 mV
  at the pins when the pair shrank from 300/0.75 to 160/0.75. The row holds it to 1 % of full
  scale at the input (2.7 mV at the pins).

Extracted transient
-------------------

* With Magic's extraction of the first integrator the modulator transient at slow had not
  finished after 30 minutes, against 505 s of CPU for the 4.5 us record on the schematic
  (112 s a microsecond). Each finger of a drawn transistor was extracted as its own device,
  1,722 against the schematic's 114, and the matrix load time rose 6.6 times. Merging the fingers
  alone still left the matrix factor three times slower, from 1,900 coupling capacitors under
  1 fF that hold 0.27 of the 7.9 pF. The benches now take the extraction with the fingers merged
  and those capacitors left out (``python3 -m farsight.extracted``), and the record at slow takes
  835 s (185 s a microsecond).

Crossed corners
---------------

``make crossed`` ran each block's shortest bench once at the crossed corners of
``corners/crossed.toml`` (the ota bench at the typical codes, on the reduced extraction of cint1),
with the retimed quantiser, the OTA and the bank switches of the sections below. OTA figures are
gain in dB, unity gain in MHz, and differential and common-mode margin in degrees. The loop-delay
spread is the change of clock to DAC1 from 50 to 0.5 mV of comparator overdrive.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1
     - OTA2
     - Bank Ron/R
     - Tail Vds
     - Iref
     - Comparator, DAC delay
     - Loop-delay spread
   * - ss, wcs, 1.08 V, 85 C
     - 49.4, 251, 75.0, 79.2
     - 52.5, 315, 79.7, 83.4
     - 2.03 %
     - 310 mV
     - 19.6 uA
     - 0.56, 0.46 ns
     - 4.0 ps
   * - ff, bcs, 1.32 V, -40 C
     - 63.3, 406, 59.9, 68.3
     - 64.0, 502, 60.5, 74.4
     - 0.63 %
     - 326 mV
     - 18.9 uA
     - 0.22, 0.21 ns
     - 23.7 ps
   * - ff, bcs, 1.08 V, 85 C
     - 49.2, 347, 64.2, 74.0
     - 52.1, 425, 67.2, 78.6
     - 1.12 %
     - 373 mV
     - 27.5 uA
     - 0.36, 0.29 ns
     - 1.7 ps
   * - ss, bcs, 1.08 V, -40 C
     - 55.5, 278, 69.4, 72.9
     - 59.5, 341, 76.3, 78.0
     - 4.72 %
     - 246 mV
     - 15.3 uA
     - 0.62, 0.46 ns
     - 22.8 ps
   * - ss, bcs, 1.08 V, 85 C
     - 48.6, 292, 68.7, 74.5
     - 51.8, 360, 74.2, 79.2
     - 2.46 %
     - 298 mV
     - 24.9 uA
     - 0.56, 0.46 ns
     - 4.0 ps
   * - ff, wcs, 1.32 V, -40 C
     - 66.6, 360, 61.7, 75.4
     - 66.5, 447, 60.6, 80.6
     - 0.51 %
     - 333 mV
     - 15.0 uA
     - 0.22, 0.21 ns
     - 23.7 ps
   * - ff, wcs, 1.32 V, 85 C
     - 55.2, 355, 62.0, 77.0
     - 56.7, 441, 60.8, 82.0
     - 0.63 %
     - 391 mV
     - 23.5 uA
     - 0.24, 0.22 ns
     - 2.8 ps

* Every row was met at every crossed corner. The comparators decide 1 mV correctly at each of
  them, and ``ota_block`` agrees with the ota bench within 0.7 degrees.
* The bank's Ron/R missed its 5 % at ss transistors with bcs passives, 1.08 V, -40 C (5.57 %),
  because the bcs resistors are 10 % lower while the switches are as slow as at slow. The section
  on the bank switches below gives the fix.
* OTA2's gain read 39 and 41 dB at ff, 1.08 V, 85 C and at ss with bcs passives, 85 C in the first
  crossed run. That was the held modulator setting OTA2's outputs 0.37 V off the common mode (see
  the OTA section). With DAC2's held current cancelled it reads 53.4 and 53.1 dB.

OTA first stage
---------------

* At ff transistors with wcs passives, 1.32 V, -40 C the cross-coupled loads (2.6/0.3) cancelled
  95.1 % of the first stage's output conductance (sigma 2.0 %, 20 samples), and the first-stage
  gain reached 3,931 V/V in 20 samples and 36,233 V/V in 100. Most of that conductance is the
  input pair's own gds (81 uS against 8.8 uS of the loads and 1.4 uS of the cmc devices), and it
  falls more at ff and cold than the cross-coupled gm does. The share runs from 59 % at slow, 85 C
  to 96 % at ff with wcs passives, -40 C.
* Loads of 4/2 in place of 4/1 gave the same first-stage gain (32.4 V/V at slow, 85 C), since
  the pair's gds dominates, and cut the common-mode margin of ``ota_block`` at slow, 85 C from
  84.9 to 35.2 degrees through the slower pbias pole. A cascode on the pair does not fit, because
  the pair has about 0.23 V from drain to tail at ss, -40 C. Larger cross-coupled devices (3.5/0.6
  and 5.5/1) cut the share's sigma only from 1.97 to 1.69 and 1.67 % over 20 samples and tracked
  the second stage less well.
* The cross-coupled pair is now 2.25/0.3, the length of M14 so that its current follows the second
  stage, and the cmc devices 2.2/0.5 to keep the output common mode at 0.621 V at tt. The gain at
  the top code at slow, 85 C fell from 49.2 to 47.8 dB (``ota_top``).
* ``ota_match`` prints the cancelled share, the square root of gm8 gm9 over the product of the two
  sides' other conductances at the balance point. On the nominal deck it gives the measured
  first-stage gain within 0.05 %. Over 100 samples (``signoff sim corners/crossed.toml ota_match
  --samples 100``):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Cancelled share, mean and sigma
       - Range
       - First-stage gain
     * - ff, wcs, 1.32 V, -40 C
       - 83.67 %, 2.00 %
       - 79.56 to 89.51 %
       - 143 to 281 V/V
     * - tt, 27 C
       - 61.71 %, 1.11 %
       - 59.52 to 65.00 %
       - 50 to 58 V/V
     * - ss, bcs, 1.08 V, -40 C
       - 68.58 %, 1.62 %
       - 65.25 to 73.31 %
       - 63 to 82 V/V

  Five sigma at the worst corner is 93.7 %, so the stage sits 8.2 sigma from latching.

OTA first stage at its worst corner
-----------------------------------

* The nominal sweep of ``make crossed`` runs ``ota_match`` at 40 corners (``corners/latch.toml``,
  written by ``corners/latch.py``): tt, ss, ff, sf and fs transistors, wcs and bcs passives, 1.08
  and 1.32 V, -40 and 85 C. With the 2.25/0.3 cross-coupled loads the largest share was 90.6 % at
  sf with wcs passives, 1.32 V, -40 C, not at ff (83.7 %), because a slow nMOS pair's gds falls
  while the loads follow their own fast corner. Every corner at 1.32 V and -40 C lies above every
  other corner. Over 100 samples there (``signoff sim signoff/crossed.toml ota_match --corner
  sf_wcs_cold``) the share read 90.57 % mean, sigma 2.24 %, largest 97.11 %, and the first-stage
  gain reached 1,055 V/V.
* Smaller cross-coupled loads at the same length (so that their current still follows M14), nominal
  share at sf with wcs passives, 1.32 V, -40 C, and 30 samples there, were run:

  ========  =============  ===========================  ===================
  M8, M9    Nominal share  30 samples, mean and sigma   Mean + 5 sigma
  ========  =============  ===========================  ===================
  2.25/0.3  90.6 %         (100 samples) 90.57, 2.24 %  101.8 %
  2.05/0.3  83.2 %         not run                      not run
  2.0/0.3   81.4 %         81.09, 1.99 %                91.0 %
  1.95/0.3  79.5 %         79.24, 1.96 %                89.0 %
  ========  =============  ===========================  ===================

  The sigma hardly moves with size, so the mean sets the margin. We keep 2.0/0.3, which leaves
  mean + 5 sigma 8 % under latching and costs 1 dB of gain where the share is smallest: OTA1 at
  the top code reads 46.8 dB at slow, 85 C (``ota_top``), against 47.8 dB before and the 45 dB
  row. 1.95/0.3 would cost that gain again for a margin that no row needs.
* The nominal sweep before and after the resize (``signoff sim corners/latch.toml ota_match
  --samples 0`` on each design):

  ==================  =======  ========  =======  ========
  Corner              2.25/0.3           2.0/0.3
  ------------------  -----------------  -----------------
                      Share    Gain      Share    Gain
  ==================  =======  ========  =======  ========
  sf_wcs_high_cold     90.6 %   322 V/V   81.4 %   163 V/V
  ss_wcs_high_cold     89.5 %   279 V/V   80.3 %   149 V/V
  tt_wcs_high_cold     85.6 %   202 V/V   76.8 %   125 V/V
  sf_bcs_high_cold     84.5 %   191 V/V   75.9 %   123 V/V
  ff_wcs_high_cold     83.7 %   180 V/V   75.2 %   118 V/V
  ss_bcs_high_cold     83.3 %   170 V/V   74.7 %   113 V/V
  fs_wcs_high_cold     81.7 %   153 V/V   73.3 %   105 V/V
  tt_bcs_high_cold     80.0 %   141 V/V   71.8 %   100 V/V
  ff_bcs_high_cold     78.5 %   133 V/V   70.5 %    97 V/V
  fs_bcs_high_cold     76.4 %   116 V/V   68.6 %    87 V/V
  sf_wcs_low_cold      74.2 %    89 V/V   66.6 %    69 V/V
  ss_wcs_low_cold      73.3 %    83 V/V   65.8 %    65 V/V
  tt_wcs_low_cold      70.1 %    74 V/V   63.0 %    60 V/V
  sf_bcs_low_cold      69.5 %    74 V/V   62.5 %    60 V/V
  ss_bcs_low_cold      68.6 %    69 V/V   61.6 %    57 V/V
  ff_wcs_low_cold      68.5 %    71 V/V   61.6 %    58 V/V
  fs_wcs_low_cold      67.3 %    66 V/V   60.4 %    54 V/V
  tt_bcs_low_cold      65.9 %    64 V/V   59.1 %    53 V/V
  ff_bcs_low_cold      64.6 %    62 V/V   58.1 %    53 V/V
  sf_wcs_high_hot      64.3 %    58 V/V   57.8 %    49 V/V
  fs_bcs_low_cold      63.3 %    58 V/V   56.8 %    49 V/V
  ss_wcs_high_hot      62.1 %    52 V/V   55.8 %    45 V/V
  sf_bcs_high_hot      61.6 %    53 V/V   55.4 %    45 V/V
  tt_wcs_high_hot      61.2 %    51 V/V   55.0 %    44 V/V
  ff_wcs_high_hot      61.2 %    52 V/V   55.0 %    45 V/V
  ss_bcs_high_hot      59.5 %    48 V/V   53.4 %    42 V/V
  ff_bcs_high_hot      58.8 %    48 V/V   52.8 %    42 V/V
  tt_bcs_high_hot      58.7 %    48 V/V   52.8 %    42 V/V
  fs_wcs_high_hot      58.7 %    47 V/V   52.7 %    41 V/V
  fs_bcs_high_hot      56.4 %    44 V/V   50.6 %    39 V/V
  sf_wcs_low_hot       53.2 %    35 V/V   47.8 %    31 V/V
  ss_wcs_low_hot       51.4 %    32 V/V   46.2 %    29 V/V
  sf_bcs_low_hot       51.2 %    33 V/V   46.1 %    30 V/V
  ff_wcs_low_hot       50.7 %    32 V/V   45.6 %    29 V/V
  tt_wcs_low_hot       50.6 %    32 V/V   45.5 %    29 V/V
  ss_bcs_low_hot       49.3 %    31 V/V   44.3 %    28 V/V
  ff_bcs_low_hot       48.8 %    31 V/V   44.0 %    28 V/V
  tt_bcs_low_hot       48.7 %    30 V/V   43.8 %    28 V/V
  fs_wcs_low_hot       48.1 %    29 V/V   43.3 %    27 V/V
  fs_bcs_low_hot       45.2 %    26 V/V   40.7 %    24 V/V
  ==================  =======  ========  =======  ========

* 30 samples at the three corners of largest share (``signoff sim corners/latch.toml
  ota_match``), all at 1.32 V, -40 C with wcs passives:

  ======  ==========  =======  ==============  ========  ================
  Corner  Mean share  Sigma    Mean + 5 sigma  Largest   First-stage gain
  ======  ==========  =======  ==============  ========  ================
  sf      81.09 %     1.99 %   91.04 %         84.95 %   at most 200 V/V
  ss      80.03 %     2.00 %   90.02 %         83.80 %   at most 179 V/V
  tt      76.58 %     1.87 %   85.91 %         80.18 %   at most 146 V/V
  ======  ==========  =======  ==============  ========  ================

  ss lies 1.0 % under sf in mean + 5 sigma, within one sigma, and tt 5.1 % under it. sf and ss
  with wcs passives, 1.32 V, -40 C are therefore both gated in ``signoff/crossed.toml``, with 100
  samples each, by a sigma of at most 2.5 % and mean + 3 sigma at most 94 %. The 300 V/V gain
  row runs there too, beside its earlier corners.
* Over 100 samples (``signoff sim signoff/crossed.toml ota_match``):

  ===================  ==========  =======  ==============  ==============  ========  ================
  Corner               Mean share  Sigma    Mean + 3 sigma  Mean + 5 sigma  Largest   First-stage gain
  ===================  ==========  =======  ==============  ==============  ========  ================
  sf, wcs, 1.32 V      81.39 %     2.09 %   87.65 %         91.82 %         87.54 %   at most 245 V/V
  ss, wcs, 1.32 V      80.32 %     2.11 %   86.63 %         90.84 %         86.53 %   at most 218 V/V
  ff, wcs, 1.32 V      75.23 %     1.86 %   80.82 %         84.54 %         80.73 %   at most 153 V/V
  ss, bcs, 1.08 V      61.58 %     1.51 %   66.10 %         69.11 %         66.03 %   at most 64 V/V
  ===================  ==========  =======  ==============  ==============  ========  ================

  All four corners are at -40 C. One ``ota_match`` sample took 3.1 s of CPU in ngspice alone
  (3.0 to 3.5 s over three runs, load 5.5 on eight cores) and 4.6 s through signoff at load 7, so
  the 400 samples of ``signoff/crossed.toml`` cost about 21 to 31 CPU-min in CI, against half that
  for the 200 before.
* ``signoff run signoff/crossed.toml`` passes, and notes that 12 of the 100 ``ota_match`` samples at
  ss with bcs passives, 1.08 V, -40 C reach the fine sweep's first point only through ngspice's
  transient fallback. It is not the resize: seeds 11, 31 and 34 fall back twice in three with
  2.25/0.3 as well. Their shares (59.9 to 63.0 %) sit with the other samples there.

* With mismatch at slow, -40 C the held operating point failed Newton, gmin and source stepping,
  and the transient operating point that ngspice falls back on stopped before the integrators
  settled. Sample 2 of ``ota_top`` spent 9 CPU-min there and failed with an OTA1 output 301 mV
  off the common mode. The nominal held state falls back the same way but ends near balance
  (36 mV), and from it the sample's own latch operating point converged directly in 1.4 s. A
  sample now solves the held state first with its header's mismatch sections swapped for the
  nominal ones, and its own decks start from that. The circuit is unchanged.
* Ten samples of ``ota_top`` at slow, -40 C and code 89 (``signoff sim corners/ota_slow.toml
  ota_top --samples 10``, run by ``make crossed`` and gating nothing) all converged, at 88 s of
  CPU a sample. OTA1's unity gain reads 204.9 MHz mean with a sigma of 12.9 MHz, from 187.7 to
  221.5 MHz, against 204.0 MHz nominal. Five samples fall under 200 MHz, and mean - 3 sigma is
  166.3 MHz, so the top code at slow does not hold the specification's 200 MHz with mismatch.
  With the pin buffer on the retiming flip-flop and the held benches holding d, the same ten
  samples in the last ``make crossed`` read 202.8 MHz mean with a sigma of 12.7 MHz, from 179.4 to
  228.3 MHz, four of them under 200 MHz (mean - 3 sigma 164.6 MHz).

OTA margins on the extracted load
---------------------------------

* The ota bench's virtual-ground copy had 25 fF of wire load. It now reads each virtual ground's
  capacitance from cint1's extraction as it runs: coupling between the two virtual grounds stays
  between the copy's two nodes, coupling to the node's own C1 plate goes beside the copy of C1, and
  the rest goes to ground. OTA2 takes the schematic's estimates from cint2 and the top level.
* ``ota_block`` read 51.1 degrees against the ota bench's 57.6 at fast, -40 C. Its 0.3 pF switch
  stand-in was too small, its Rc was an ideal 3.3 kOhm against 2.7 kOhm, and its Middlebrook
  formula read 1.4 degrees below a Tian probe on the same deck. It now has the bank cell at code 9,
  rppd resistors of the real sizes, a Tian probe and the extracted wire load, and agrees with the
  ota bench within 0.7 degrees at every corner and crossed corner.
* With the extracted load and the nulling resistors of 2/5 the margin at fast, -40 C fell to 57.7
  degrees on OTA2 at the low codes. A first fix shortened the nulling resistors to 2/4.75 (OTA2 at
  fast, -40 C and the low codes, and at slow, -40 C and the top code, Cc at 1.2 pF):

  .. list-table::
     :header-rows: 1

     * - R1, R2
       - Margin, fast, -40 C
       - Unity gain, slow, -40 C
     * - 2/4
       - 65.7 deg
       - 206 MHz
     * - 2/4.5
       - 62.2 deg
       - 225 MHz
     * - 2/5
       - 57.7 deg
       - 247 MHz
     * - 2/6
       - 48.7 deg
       - 293 MHz

* With the wider bank switches below, OTA1 at code 89 then read 199.7 MHz at slow, -40 C
  (``ota_top``), under the 200 MHz row, and 58.6 degrees on the Q path at the low codes at fast,
  -40 C. A smaller Cc (1.14 pF with 2/4.5) lowered both, to 195.8 MHz and 58.1 degrees. A larger
  Cc with a longer resistor raised both: 1.3 pF with 2/5 gives 203.6 MHz and 59.3 degrees, and is
  kept. At 1.35 pF with 2/5.25 the margin on OTA2 fell to 57.5 degrees and the held deck at slow,
  -40 C did not balance.
* The least margins of the kept OTA, from the ota benches at every corner and at -40 and 85 C on
  the extracted cint1, are 59.9 (I path, codes 9 and 33), 59.7 (Q path), 59.3 (Q path, codes 4
  and 18, which ``ota_low`` measures) and 64.3 degrees (codes 89 and 119), all at fast, -40 C. The
  I path at the low codes read 59.5 degrees there.
* With mismatch at fast, -40 C on the Q path at the low codes, ten samples read 56.6 to 59.2
  degrees on OTA1 with the 1.2 pF capacitors and 2/4.75 resistors. That set was not run again with
  the kept 1.3 pF and 2/5.

Bank switches at the crossed corner
-----------------------------------

* At ss transistors with bcs resistors, 1.08 V, -40 C (``xbank_block``) the switch sizes a unit
  finger gave:

  .. list-table::
     :header-rows: 1

     * - pMOS, nMOS
       - Ron/R
       - Virtual ground at code 127
     * - 3.2/0.18, 1.6/0.4
       - 5.57 %
       - 1476 fF
     * - 3.2/0.13, 1.6/0.4
       - 7.03 %
       - 1219 fF
     * - 3.2/0.18, 1.6/0.25
       - 7.15 %
       - 1169 fF
     * - 4.4/0.18, 1.2/0.4
       - 4.97 %
       - 1623 fF
     * - 3.8/0.18, 1.8/0.4
       - 4.72 %
       - 1728 fF
     * - 3.8/0.25, 1.8/0.4
       - 4.58 %
       - 2117 fF

  Both devices carry at that corner, and in this kit both conduct more per width at longer
  channels near the minimum, so shorter switches are worse. The unit finger is 3.8/1.8, which adds
  192 fF to each virtual ground at code 89 at slow, -40 C and 68 fF at code 9.

Retimed loop delay
------------------

* The StrongARM's decision time grows with the log of its input, and the DAC followed it. Clock
  pin to DAC1 current, mean over edges and both paths (``loop_delay_sweep``), in ns:

  .. list-table::
     :header-rows: 1

     * - Corner
       - 50 mV
       - 10 mV
       - 2 mV
       - 0.5 mV
     * - tt, comparator to DAC
       - 0.617
       - 0.670
       - 0.721
       - 0.757
     * - slow, comparator to DAC
       - 0.938
       - 1.024
       - 1.128
       - 1.214
     * - fast, comparator to DAC
       - 0.461
       - 0.499
       - 0.534
       - 0.558
     * - tt, retimed
       - 1.056
       - 1.057
       - 1.058
       - 1.060
     * - slow, retimed
       - 1.629
       - 1.631
       - 1.632
       - 1.652
     * - fast, retimed
       - 0.769
       - 0.770
       - 0.771
       - 0.772

* Each path's SR latch now feeds a master-slave flip-flop (``retime``) clocked by a delayed edge
  that the clock buffer makes from one shared chain of two slow inverters. The edge reaches the
  flip-flops 0.69 ns after the clock pin at tt and 1.05 ns at slow. The least setup time at 0.5 mV
  is 130 ps at slow, 119 ps at tt and 85 ps at fast, and hold is over 15 ns. The worst edge gives
  1.676 ns at slow, 1.089 ns at tt and 0.793 ns at fast, which the coefficient tool and the model
  take.
* Loaded by MIM capacitors the delay chain was 2.4 times slower at slow than at fast, against 2.0
  to 2.2 for the comparator, and at fast the retiming edge came before a 0.5 mV decision. Gate
  loads of 3.5/1 nMOS track it (ratio 2.0).
* Two single-ended masters with their own keepers, caught during a 0.5 mV decision at slow,
  resolved apart and left d and db both high. The master became one clocked cross-coupled pair on
  both latch outputs, which kept d and db complementary down to 0.5 mV. Nearer the comparator's
  flip point they were not: the sweep of the next section read up to 379 ps from d to db at slow
  and dropped every decision within 100 uV of that point.
* With 1 um input pass gates and the edge at 0.96 ns, 0.5 mV decisions at slow reached the DAC
  103 ps late. The pass gates are 2 um and the edge 1.05 ns.
* 5 fF route estimates on the comparator outputs raised the spread at 0.5 mV at slow from 8 to
  23 ps. The estimates stay, and the row ``loop_delay_spread`` holds it under 30 ps. That spread
  alternates the sign at each amplitude, so it never sees a small input after a large decision of
  the other sign, where the comparator is slowest.
* Rc and Rdac2 stay at 2.71 and 4.76 kOhm. The coefficient tool chooses 2.70 and 4.70 kOhm at
  1.09 ns (tt), 2.84 and 4.19 kOhm at 1.68 ns (slow) and 2.80 and 5.72 kOhm at 0.79 ns (fast).
  Seven pairs between 2.63 and 2.86 kOhm and 4.5 and 5.0 kOhm were scored on the tool's ideal loop
  at all three delays (16384 points), and the built pair gives 58.3, 57.4 and 56.8 dB, within
  0.4 dB of the best pair.

Retiming at the comparator's threshold
--------------------------------------

After a 50 mV decision the StrongARM reverses at an input of its own, its flip point, and near
that point its decision time grows without bound. ``loop_delay_sweep`` therefore finds the flip
point after a decision of each sign by bisection (eleven steps between -1 and +1 mV) and then
reads clock pin to differential DAC1 current at four points a decade from 1 mV to 10 uV on the
side that reverses the previous decision. A decision is late when it leaves its 50 mV value by
more than 30 ps and dropped when DAC1 does not carry it 4 ns after the edge. With the first
retiming flip-flop it read, on the I path, in ns (six of the nine distances shown):

  .. list-table::
     :header-rows: 1

     * - Corner
       - After
       - Flip point (mV)
       - 50 mV
       - 10 mV
       - 2 mV
       - 0.5 mV
       - 1 mV away
       - 316 uV away
       - 100 uV away
       - 31.6 uV away
       - 17.8 uV away
       - 10 uV away
     * - tt
       - -50 mV
       - -0.345
       - 0.981
       - 0.982
       - 0.985
       - 0.987
       - 0.987
       - 0.994
       - 1.084
       - 1.221
       - dropped
       - dropped
     * - tt
       - +50 mV
       - +0.345
       - 1.044
       - 1.045
       - 1.047
       - 1.048
       - 1.048
       - 1.048
       - 1.098
       - 1.256
       - dropped
       - dropped
     * - slow
       - -50 mV
       - -0.284
       - 1.527
       - 1.530
       - 1.532
       - 1.664
       - 1.546
       - 1.773
       - dropped
       - dropped
       - dropped
       - dropped
     * - slow
       - +50 mV
       - +0.284
       - 1.598
       - 1.600
       - 1.601
       - 1.618
       - 1.605
       - 1.638
       - dropped
       - dropped
       - dropped
       - dropped
     * - fast
       - -50 mV
       - -0.408
       - 0.716
       - 0.716
       - 0.719
       - 0.721
       - 0.721
       - 0.723
       - 0.734
       - 0.818
       - dropped
       - dropped
     * - fast
       - +50 mV
       - +0.408
       - 0.763
       - 0.764
       - 0.765
       - 0.766
       - 0.766
       - 0.766
       - 0.767
       - 0.813
       - dropped
       - dropped

That sweep still made two decisions at the first input and held its steps to 20 ps. The first
flip-flop dropped every decision within 17.8 uV of the flip point at tt and fast and within
100 uV at slow, where d and db also crossed up to 379 ps apart.

We now use these parts:

* The flip-flop is a sense amplifier (a StrongARM latch on the SR latch outputs) with an output
  stage and a keeper. It takes ck alone, so no local ckb lags the clock, and it precharges all
  four of its nodes while ck is low, so no decision is carried into the next.
* The output stage drives the pull-up of d from sp through a pass gate that is held on and the
  pull-down of db from sp through an inverter, and the same from sn. Each path holds one nMOS and
  one pMOS, so d and db cross together at the skewed corners too. The keeper holds them while the
  sense amplifier is precharged.
* The clock buffer sharpens the delay chain's slow edge with two more inverters and drives each
  flip-flop from a 12/6 inverter. The retiming clock rises in 0.11 ns (10 to 90 %) at slow.
* Gate loads of 4.8/1 in place of 3.5/1 put the retiming edge 1.35 ns after the clock pin at slow,
  about 0.3 ns later than before. Clock to DAC1 is then 1.88 ns at slow, -40 C and 1.89 ns at 85 C,
  under the 2.0 ns that the loop keeps.
* The pins DOUTI and DOUTQ first stayed on the flip-flops' d outputs, because the held benches set
  the retimed bits with a source on DOUTI, and each db carried a matching 10 fF. Each flip-flop now
  drives its pin through a buffer of its own (two inverters, 1/0.5 and 4/2), with the same first
  inverter on db, so the pin's load never reaches the DACs' drive. The held benches hold d
  (``xcore.di``, ``xcore.dq``) in place of the pins. With the buffer, clock to DAC1 at 50 mV
  reads 1.875 ns at slow, -40 C and 1.888 ns at 85 C, every loop-delay row is still met at slow
  and at fast, -40 C (``loop_delay_sweep``), and the held OTA bench at tt balances with hold
  currents under 0.4 nA.

The sweep now reads, in ns (``loop_delay_sweep``):

  .. list-table::
     :header-rows: 1

     * - Corner
       - After
       - Flip point (mV)
       - 50 mV
       - 10 mV
       - 2 mV
       - 0.5 mV
       - 1 mV away
       - 316 uV away
       - 100 uV away
       - 31.6 uV away
       - 17.8 uV away
       - 10 uV away
     * - tt, -40 C
       - -50 mV
       - -0.330
       - 1.209
       - 1.209
       - 1.209
       - 1.210
       - 1.210
       - 1.210
       - 1.210
       - 1.210
       - 1.210
       - 1.210
     * - tt, -40 C
       - +50 mV
       - +0.330
       - 1.209
       - 1.209
       - 1.209
       - 1.210
       - 1.210
       - 1.210
       - 1.210
       - 1.210
       - 1.210
       - 1.210
     * - tt, 85 C
       - -50 mV
       - -0.251
       - 1.254
       - 1.254
       - 1.255
       - 1.255
       - 1.255
       - 1.255
       - 1.255
       - 1.255
       - 1.255
       - 1.255
     * - tt, 85 C
       - +50 mV
       - +0.251
       - 1.254
       - 1.254
       - 1.255
       - 1.255
       - 1.255
       - 1.255
       - 1.255
       - 1.255
       - 1.255
       - 1.255
     * - slow, -40 C
       - -50 mV
       - -0.278
       - 1.879
       - 1.879
       - 1.879
       - 1.880
       - 1.880
       - 1.880
       - 1.880
       - 1.880
       - 1.879
       - 1.880
     * - slow, -40 C
       - +50 mV
       - +0.278
       - 1.879
       - 1.879
       - 1.879
       - 1.880
       - 1.880
       - 1.880
       - 1.880
       - 1.880
       - 1.879
       - 1.880
     * - slow, 85 C
       - -50 mV
       - -0.268
       - 1.892
       - 1.892
       - 1.892
       - 1.893
       - 1.893
       - 1.893
       - 1.894
       - 1.894
       - 1.894
       - 1.894
     * - slow, 85 C
       - +50 mV
       - +0.268
       - 1.892
       - 1.892
       - 1.892
       - 1.893
       - 1.893
       - 1.893
       - 1.894
       - 1.894
       - 1.894
       - 1.894
     * - fast, -40 C
       - -50 mV
       - -0.445
       - 0.845
       - 0.846
       - 0.846
       - 0.846
       - 0.846
       - 0.846
       - 0.846
       - 0.846
       - 0.846
       - 0.846
     * - fast, -40 C
       - +50 mV
       - +0.445
       - 0.845
       - 0.846
       - 0.846
       - 0.846
       - 0.846
       - 0.846
       - 0.846
       - 0.846
       - 0.846
       - 0.846
     * - fast, 85 C
       - -50 mV
       - -0.345
       - 0.901
       - 0.901
       - 0.902
       - 0.902
       - 0.902
       - 0.902
       - 0.902
       - 0.902
       - 0.902
       - 0.902
     * - fast, 85 C
       - +50 mV
       - +0.345
       - 0.901
       - 0.901
       - 0.902
       - 0.902
       - 0.902
       - 0.902
       - 0.902
       - 0.902
       - 0.902
       - 0.902

Every row of the sweep at each corner and temperature:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Clean distance (uV)
       - Dropped
       - Flip point (mV)
       - Skew (ps)
       - Common mode (uA)
       - Kick (fC)
       - 50 mV (ns)
       - Spread (ps)
     * - tt, -40 C
       - 10
       - 0
       - -0.330
       - 0.84
       - 83.0
       - 3.13
       - 1.209
       - 0.98
     * - tt, 85 C
       - 10
       - 0
       - -0.251
       - 0.02
       - 81.4
       - 3.28
       - 1.254
       - 0.98
     * - slow, -40 C
       - 10
       - 0
       - -0.278
       - 1.98
       - 32.8
       - 1.92
       - 1.879
       - 1.22
     * - slow, 85 C
       - 10
       - 0
       - -0.268
       - 0.42
       - 34.6
       - 2.59
       - 1.892
       - 0.56
     * - fast, -40 C
       - 10
       - 0
       - -0.445
       - 0.53
       - 131.6
       - 3.54
       - 0.845
       - 0.67
     * - fast, 85 C
       - 10
       - 0
       - -0.345
       - 0.42
       - 117.8
       - 3.63
       - 0.901
       - 0.65

At the crossed corners (crossed configuration, each corner at its own -40 C):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Clean distance (uV)
       - Dropped
       - Flip point (mV)
       - Skew (ps)
       - Common mode (uA)
       - Kick (fC)
       - 50 mV (ns)
       - Spread (ps)
     * - ff_wcs_cold
       - 10
       - 0
       - -0.445
       - 0.53
       - 108.5
       - 2.72
       - 0.846
       - 0.67
     * - sf_wcs_cold
       - 10
       - 0
       - -0.354
       - 1.03
       - 109.1
       - 2.97
       - 0.995
       - 0.89
     * - fs_wcs_cold
       - 10
       - 0
       - -0.395
       - 0.91
       - 106.6
       - 3.20
       - 1.013
       - 0.39

Failures on the way:

* The first sense amplifier had a W 3 input pair and latch. Driven by a deck of the cell alone with
  both inputs at 0.8 V and 1 mV apart, its two outputs grew by e in 220 ps at slow. The first
  flip-flop's master read 127 ps on the same deck, and the comparator 78 ps. A W 12 pair and
  latch read 130 ps, and that size stays. With both inputs at 0.54 V the new latch needs 310 ps,
  because at slow and -40 C both input devices sit at their threshold there. The limit on a
  master as fast as the comparator is not met for inputs held at mid-supply. The sweep shows no
  sign of it: down to 10 uV from the flip point clock to DAC1 stays within 2 ps of its 50 mV value
  at every corner and temperature, because the retiming edge now comes after the SR latch has
  switched.
* Input devices beside the latch devices on a shared tail (no stack) loaded the latch with their
  own conductance. With both inputs at 1.0 V at slow it did not resolve within 3 ns, so that
  variant was dropped.
* With the edge 1.07 ns after the clock pin at slow (3.5/1 loads behind the new sharpening
  inverters), a decision 17.8 uV from the flip point reached DAC1 0.93 ns late and one at 10 uV
  was dropped. The 4.8/1 loads fixed it.
* With the first flip-flop the flip point at slow changed sign with the number of decisions
  before the one under test: +0.288 mV after one from the operating point, -0.288 mV after two and
  +0.288 mV after three. With the first sense amplifier one and two decisions gave the same
  -0.269 mV, so the sweep makes one. Steps of 50 ps in place of 20 ps gave the same flip point,
  and a run now costs 3.5 CPU-min in place of 6.8.
* The common-mode current first read against zero included the bench's own settling: its virtual
  grounds start from the operating point and settle with about 27 ns, which read as 24 fC of kick
  at slow. Read against the current just before the edge, the kick carries 2 fC.

The common-mode limit comes from OTA1's input pair. Over the kick, which is shorter than 0.2 ns,
neither OTA1 nor its common-mode loop responds, so each virtual ground and the OTA output that C1
ties to it share the charge against their capacitance to ground: 0.64 pF of extracted wiring on
the virtual ground and 0.39 pF on the output (``cint1_reduced``), plus the input device's gate,
the bank switches' junctions and the output drains, about 2 pF in all. The tail's drain-source
voltage keeps 146 mV above its 100 mV row at its worst corner (246 mV at ss, bcs, -40 C,
``ota_block``). We give the kick 15 mV of that, a tenth, so each virtual ground may take 30 fC.
While the skew row holds, the two halves push one way for no longer than the skew and one DAC1
current edge. That edge takes 31 ps from 10 to 90 % at slow (the sweep's deck at slow, one run at
50 mV), so the kick lasts at most about 51 ps and its peak may reach 590 uA. The rows hold the
peak to 500 uA and the charge to 30 fC. The sweep reads at most 132 uA (fast, -40 C) and 3.6 fC
(fast, 85 C), which DAC1 makes itself: with d and db within 2 ps of each other, its pMOS and nMOS
drivers still switch apart.

We kept Rc and Rdac2. The coefficient tool at the delays of ``loop_delay`` (1.24 ns at tt, 1.88 ns
at slow, 0.91 ns at fast, the worst edge of both paths) gives 2.54 and 4.37 kOhm, 2.86 and
4.15 kOhm, and 2.75 and 4.87 kOhm. Thirty pairs between 2.54 and 2.86 kOhm and 4.15 and 5.0 kOhm
were scored on the tool's ideal loop at all three delays (16384 points, -6 dBFS at the centre).
Single records spread by about 1 dB from pair to pair without a trend, so the built pair and
eight of the ten best were scored again as the mean over three tones (the centre, +0.3125 and
-0.4375 MHz), in dB:

  .. list-table::
     :header-rows: 1

     * - Rc (kOhm)
       - Rdac2 (kOhm)
       - 1.24 ns
       - 1.88 ns
       - 0.91 ns
       - Worst
     * - 2.71
       - 4.76
       - 57.61
       - 56.02
       - 57.79
       - 56.02
     * - 2.63
       - 4.50
       - 57.75
       - 57.48
       - 58.05
       - 57.48
     * - 2.85
       - 4.50
       - 57.48
       - 57.18
       - 57.62
       - 57.18
     * - 2.80
       - 4.15
       - 57.44
       - 56.81
       - 57.16
       - 56.81
     * - 2.80
       - 4.50
       - 57.58
       - 56.41
       - 57.89
       - 56.41
     * - 2.71
       - 4.37
       - 57.16
       - 56.53
       - 57.55
       - 56.53
     * - 2.54
       - 4.50
       - 57.83
       - 56.67
       - 57.80
       - 56.67
     * - 2.85
       - 4.15
       - 57.14
       - 56.76
       - 57.01
       - 56.76
     * - 2.54
       - 4.37
       - 57.17
       - 56.71
       - 57.49
       - 56.71

The built pair loses 1.5 dB at slow to 2.63 and 4.5 kOhm. Changing it would also move the
model's values and the OTA benches' loads, so the built pair stays, with 56.0 dB at 1.88 ns.

The whole modulator at tt with the new retiming (``modulator``, tt) reads -0.20 dB of tone
amplitude, 91.1 degrees from I to Q, 346 mV of headroom, 10.80 mW (12.67 mW at 1.32 V) and
0.007 dB against the model, with 1.237 ns of loop delay.

Power count
-----------

* The power row counted VREFP at 0.9 V and subtracted VREFN's sink. It now counts what VDD
  supplies, with each reference as a buffer on VDD would draw it: sourced current at VDD, sunk
  current as nothing. At tt that reads 10.75 mW against 10.55 mW before (``make typ`` on a fresh
  clone, before retiming), and the bench prints the power at 1.32 V beside it (12.60 mW).

Long record at slow
-------------------

* With rshunt in place a 16 us record at slow (extracted cint1, codes 11 and 41, tone at
  1.0625 MHz) stopped on a timestep too small named at VREFP. Each run below is the modulator
  bench's own deck, lengthened:

  .. list-table::
     :header-rows: 1

     * - Change
       - Result
       - CPU
     * - none (0.5 ns steps, itl4=100, rshunt)
       - stopped at 9.79153 us, the same time when every node was saved
       - 1575 s
     * - itl4=500
       - stopped at 7.40076 us
       - 1306 s
     * - restarts from saved node voltages at eight points before the stop
       - each ran through its 20 to 40 ns
       - seconds
     * - steps held to 0.1 ns
       - ran through to 16.5 us
       - 4023 s, 244 s a us
     * - steps held to 0.2 ns
       - ran through to 16.5 us
       - 2998 s, 182 s a us

* Both stops came 1.1 ns after a falling clock edge, with both DACs idle, both comparators in
  reset after a decision with setb rising through 0.34 to 0.45 V, and time steps grown to 300 to
  330 ps. VREFP sat flat at 0.89971 V for the last 3 ns, so the node in the message is not where
  the step failed. The device that triggers it was not found. The transient now holds its steps to
  0.2 ns. The runs with 0.1 and 0.2 ns read -0.22 dB and 89.9 and 89.6 degrees. Whether rshunt
  is still needed with the step limit was not run, so it stays.
* The modulator bench's command with ``--record-us 16`` under the slow corner of signoff (extracted
  cint1, 0.5 ns steps, codes 11 and 40) read 56.21 dB on the transistors over the 16 us record, and
  52.72 to 58.99 dB on the model over records of the same length at eight tone phases, with a
  median of 55.24 dB and 52.95 dB at the deck's own phase. It also read -0.19 dB, 89.68 degrees,
  295 mV of headroom and 6.02 mW. The transient took 4,115 s of CPU (249 s a us) and the whole run
  4,329 s, beside ``make long`` at tt at a load of 2 to 8. The phases of the model are given from
  the deck's own, in both runs:

  .. list-table::
     :header-rows: 1

     * - SNDR (dB)
       - tt
       - slow
     * - transistors, 16 us
       - 59.12
       - 56.21
     * - model, 0 deg
       - 57.87
       - 52.95
     * - model, 45 deg
       - 56.42
       - 53.00
     * - model, 90 deg
       - 57.84
       - 58.99
     * - model, 135 deg
       - 60.80
       - 52.72
     * - model, 180 deg
       - 54.44
       - 55.97
     * - model, 225 deg
       - 59.17
       - 54.66
     * - model, 270 deg
       - 56.90
       - 57.09
     * - model, 315 deg
       - 56.64
       - 55.82
     * - model, median
       - 57.37
       - 55.24

Fresh clone
-----------

* On a fresh clone ``make typ`` stopped after 4 s on the missing extraction of cint1, and then on
  the missing model binary. Each bench target now builds the netlists, the extraction, its
  wire-load file and the model first. ``make typ`` then ran through on a fresh clone with an
  empty HOME in 13 min 53 s.
* With the resized OTA and the new retiming, ``make typ`` on a fresh clone with an empty HOME ran
  through in 36 min 25 s of wall time and 27 CPU-min, on eight cores that ``.ci/run``, ``make
  long``, ``make crossed`` and a 16 us record at slow kept at a load of about 11. It read
  -0.20 dB, 89.94 degrees, 348 mV of headroom and 10.85 mW at tt.
* A 16 us record at slow with the extracted cint1 and 0.5 ns steps, on the final circuit with the
  sense-amplifier retiming and its pin buffer, ran through in 4,745 s of transient CPU (287 s a us,
  at a load of about 10) and read -0.19 dB, 89.68 degrees, 295 mV of headroom and 6.02 mW
  (the modulator bench's own command with ``--record-us 16`` under the slow corner of signoff).
* ``make long`` at tt (16 us, first integrator on its schematic, 0.5 ns steps) ran through on the
  same busy machine in 4,316 s of transient CPU (261 s a us) and read -0.19 dB, 90.10 degrees,
  317 mV of headroom and 10.84 mW. The datasheet's spectrum takes its bits.

Cost of a sign-off
------------------

We schedule the sign-off so that ngspice processes never outnumber the cores (``nproc``). Every
bench now runs one ngspice at a time, so a configuration's ``-j`` is its count of simulators. The
modulator bench used to run the model's block decks and the 1.32 V record beside its transient, and
the model bench its block decks beside the code choice. From four cores up ``make signoff`` gives
qdsm.toml all cores but two, and cint1.toml then crossed.toml take the other two beside it. With
fewer cores the three configurations run in turn, each with every core. signoff starts a
configuration's runs in the order of its rows, with the included locked rows first, so the three
modulator transients of ``tone_amplitude`` are the first runs of qdsm.toml.

signoff keeps no CPU figure for a run. ``report.json`` holds each check's wall time, and each run's
folder holds its deck, its command line (``*.cmd``, written when the run is queued) and its log,
which is opened when the run takes its core. The log's birth time and its last change give the
wall time of one run. CPU was measured with ``/usr/bin/time`` around ``signoff sim``, and the
benches print their own (``tran_cpu_s``, ``model_cpu_s``).

* ``tran_cpu_s`` counted every child process that ended while the transient ran, so it read
  1,778 s at tt where the ngspice process used 1,322 s. It now takes the usage of the ngspice
  process alone from ``os.wait4``.
* The step limit was chosen on the 16 us record at slow with the extracted cint1 (``python3 -m
  farsight.modulator --record-us 16 --max-step-ns N`` under the slow corner's signoff variables,
  codes 11 and 40, tone at 1 MHz). Both runs below shared the machine with other work, at a load
  of about 8 on 8 cores:

  .. list-table::
     :header-rows: 1

     * - Limit
       - Result
       - CPU
       - CPU a us
     * - 0.5 ns
       - ran through to 16.5 us, -0.19 dB, 90.54 degrees, 307 mV headroom
       - 3556 s
       - 215 s
     * - 0.3 ns
       - stopped at 54 min of CPU to free its core, before the end of the record
       - more than 3240 s
       - not known

  The transient now holds its steps to 0.5 ns. The 0.2 ns run of the earlier core (182 s a us)
  was on a quiet machine, so its CPU is not compared with these. At tt over 1.5 us the 0.2 ns limit
  had cost 41 % more CPU than 0.5 ns with identical bits.
* The 1.32 V record (449 s of CPU at tt, read by no row) is now the bench ``supply_high``, which
  ``make datasheet`` runs once at tt for the datasheet's power at 1.32 V. It read 12.63 mW in 416 s
  of CPU (``signoff sim signoff/qdsm.toml supply_high --corner tt``), 326 s of it in the transient.
* The planted bank fault now fails ``image_rejection_nominal``, the model's image rejection on one
  nominal run at tt, in place of the ten-sample row. ``signoff sim signoff/qdsm.toml model --corner
  tt`` read 63.67 dB on the design and 34.43 dB with the fault's patch, against a 40 dB
  minimum. The patched run took 169 s of CPU, where the fault on the ten-sample row took 964 s. The
  clean figure costs nothing extra in a sign-off, because ``model_sndr`` runs the same nominal run
  at tt.
* The components deck left its OTA outputs open, and at slow each of its ten operating points fell
  into source stepping. With the OTA outputs held at the common mode the
  operating points converge by dynamic gmin stepping, and the deck took 17.7 s of CPU at slow
  against 153.7 s (22.7 s against 23.5 s at tt). Every figure was identical at tt and moved by at
  most 1.3e-5 of its value at slow (``r_dac2_q``). The modulator and model benches each run it
  once at slow.
* The comparator offset is now found by bisection. Each trial runs two clock periods from the
  operating point, the first deciding on -50 or +50 mV and the second on the trial level, and ten
  halvings of +-24 mV leave 47 uV. The threshold is the mean of the searches after a low and after
  a high decision. Over three mismatch samples at tt (``comparator_offset``, samples 1 to 3) the
  ramps read 1.70, 0.00 and -2.15 mV and the bisection 1.66, 0.02 and -2.16 mV, within the ramps'
  resolution of 0.075 mV. A sample took about 58 s of CPU against about 180 s. The hysteresis reads
  -0.70 to -0.75 mV after a 50 mV decision against -0.56 mV on the ramps, whose last decision lies
  within 0.15 mV of the threshold. The offset, the mean of both sides, agrees.
* With the 0.5 ns limit and one core of its own the modulator bench at tt took 19.3 min and
  1,160 s of CPU, 980 s of it in the transient (``signoff sim signoff/qdsm.toml modulator --corner
  tt -j 1``), and met every row it holds. Its time-out is 75 minutes, three times that wall time
  with a tenth more for slow.
* Each run's CPU at tt, with no more than two ngspice processes of ours at once, on a machine that
  other work kept at a load of 6 to 8:

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs in qdsm.toml
       - CPU-min a run
     * - modulator
       - 3
       - 19.3
     * - model
       - 13 (3 corners, 10 samples)
       - 2.8 (nominal, with the sweep of centres)
     * - comparator_offset
       - 10 samples
       - 1.0 (3.0 with the ramps)
     * - bank fault, one model run
       - 1
       - 2.8 (16.1 with ten samples)
     * - dac_block
       - 3
       - 1.5
     * - comparator_block
       - 3
       - 0.8
     * - clkbuf_block
       - 3
       - 0.7
     * - ota_top
       - 6
       - 1.5 at -40 C, 0.6 at 85 C
     * - ota, ota_q, ota_low
       - 6 each
       - 1.0 to 1.1 at -40 C, 0.5 to 0.6 at 85 C
     * - loop_delay
       - 10 samples
       - 0.8 (nominal)
     * - noise
       - 3
       - 0.3
     * - ota_block, xbank_block, startup
       - 6 each
       - 0.1 or less
     * - supply_high (``make datasheet`` only)
       - 0
       - 6.9

* The second lane of the schedule: ``signoff run signoff/cint1.toml -j 2`` passed in 4.1 min
  and 6.6 CPU-min, and in crossed.toml ``ota_match`` takes about 5 s of CPU a sample at
  ff_wcs_cold (two samples), 200 samples in all.
* ``.ci/run`` prints its own wall time and the CPU of itself and every child at its end, from
  bash's ``times``.
* ``ota_match`` swept its fine range in 2 uV steps (1,001 points). In 10 uV steps four samples at
  sf with wcs passives, 1.32 V, -40 C gave the same cancelled share and offset, and first-stage
  gains within 0.01 %, in 13.8 s of CPU against 19.8 s. Holding the loop-delay sweep's steps to
  100 ps in place of 50 ps saved 17 % at slow, -40 C, with the same figures within 0.3 ps, and
  was not kept.

A clean clone with an empty HOME ran ``.ci/run`` with this schedule in 42.3 min and 275.7 CPU-min
(its own closing line, and 651 % of one core from ``/usr/bin/time``), before the 10 uV step of
``ota_match``. No other simulation shared the machine. Every configuration ended in SIGNOFF
PASS. qdsm.toml ran from the 3rd to the 42nd minute, and cint1.toml then crossed.toml ended in
the 31st. Each run's time, from its first log's birth to its last file (about its CPU, because
the simulators never outnumbered the cores):

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - Minutes
     * - modulator (23, 24 and 22 min, 1,213, 1,231 and 1,158 s in the transient)
       - 3
       - 69
     * - loop_delay_sweep, qdsm.toml (-40 and 85 C at each corner, and the spread row's own)
       - 9
       - 47
     * - ota_match, crossed.toml (100 samples at four corners)
       - 400
       - 37
     * - model
       - 13
       - 26
     * - comparator_offset
       - 10
       - 17
     * - loop_delay_sweep, crossed.toml
       - 3
       - 13
     * - ota, ota_top, ota_q, ota_low
       - 34
       - 28
     * - loop_delay
       - 10
       - 10
     * - cint1_pole, noise, flow, iq_match and the short block benches
       - 59
       - 10

The rest is the build, pytest, cint1's DRC, LVS and extraction, and the three planted faults
(177 s). What stands between this and 150 CPU-min is the transients (69), the loop-delay sweep
that the threshold rows need at six conditions and three crossed corners (60), the 400
``ota_match`` samples (37, which the four-sample comparison above puts near two thirds with the
10 uV step), and the model's block decks, which the
modulator and model benches each run at every corner because benches share no results. A
two-core machine would need about 140 min of wall time for this, over CI's 120. At the last commit, with
the 10 uV step, a clean clone passed ``.ci/run`` again in 66.4 min and 302.6 CPU-min, while
``make long``, ``make crossed`` and a 16 us record at slow shared the machine at a load of 10 to
12, so those figures are not the design's own.

Shared decks and tolerances
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first schedule left 275.7 CPU-min. The next savings came from work that benches repeat and
from block decks that ran at a tighter tolerance than their figures need. Each was compared with
the run before it on the same deck (standalone ngspice on this machine, CPU from ``/usr/bin/time``
or the run's own ``rusage``).

* **Shared decks.** The modulator and model benches run the same block decks at each corner (bank,
  loads, loop delay, held operating point, both OTA gain decks, components and comparators), and
  at each mismatch sample the model bench runs the decks of the ota, loop-delay and
  comparator-offset benches. Hashing every deck of the last clean-clone run, with its title and
  comments left out and its included project files in place, found 14.6 CPU-min of command-bench
  decks run twice or more, besides the loop-delay and comparator decks that the deck benches ran
  in their own form. ``spice.run`` now keeps each deck's log and output files in the
  configuration's folder (``shared_decks``), which signoff empties at the start of every run, and
  a bench that meets the same deck copies them and leaves a ``.shared`` note beside its log; a
  bench that meets a deck that another is still running waits for it. A failed run is not kept.
  The loop-delay and comparator-offset benches became command benches
  (``python3 -m farsight.blockdecks``) with the model bench's cells, so that their decks are the
  model's word for word. ``signoff sim signoff/qdsm.toml model comparator_offset loop_delay
  --corner tt --samples 2`` ran each comparator and loop-delay deck once and copied it twice.
* **Both comparators at once.** The model took its thresholds from a ramp of 1 mV a period over
  both paths (62 s a run), beside the comparator-offset bench's bisection of path I. The bisection
  now runs both paths in the same transient, each halving its own interval, and the model takes
  both thresholds from it. The figure ``offset_mv`` stays path I's, and path Q's has its own row
  (``comparator_offset_mismatch_q``). Over ten samples at tt (``signoff sim signoff/qdsm.toml
  comparator_offset``) path I's mean + 3 sigma read 13.4 mV and path Q's 10.1 mV. The larger of
  the two paths' thresholds, a first choice for ``offset_mv``, read 15.6 mV, because the larger
  of two draws is not a normal variable and its sigma grows, so each path keeps its own row. At
  slow the check of the decision before the trial took a low output of -0.76 mV for a failed
  measure; each measure now starts at -10 V.
* **reltol 1e-3 in the block decks.** signoff's header sets 1e-4 for every deck, where the command
  benches' own decks already use 1e-3. In the heavy block decks 1e-3 gave:

  .. list-table::
     :header-rows: 1

     * - Deck, run
       - 1e-4
       - 1e-3
     * - loop_delay_sweep, tt: flip point, clean distance, skew, CM peak, CM charge, 50 mV delay
       - -0.305 mV, 10 uV, 0.47 ps, 81.9 uA, 3.20 fC, 1.2267 ns
       - -0.306 mV, 10 uV, 0.44 ps, 75.8 uA, 3.09 fC, 1.2300 ns
     * - loop_delay_sweep, slow, -40 C
       - -0.278 mV, 10 uV, 2.21 ps, 33.2 uA, 1.93 fC, 1.8746 ns
       - -0.279 mV, 10 uV, 1.02 ps, 27.3 uA, 1.78 fC, 1.8830 ns
     * - loop_delay_sweep, fast, 85 C
       - -0.345 mV, 10 uV, 0.41 ps, 118.0 uA, 3.63 fC, 0.8993 ns
       - -0.337 mV, 10 uV, 1.41 ps, 111.8 uA, 3.59 fC, 0.8984 ns
     * - loop_delay, tt sample 1: delay I, delay Q, skew
       - 1.2206 ns, 1.2235 ns, 2.9 ps
       - 1.2237 ns, 1.2267 ns, 3.0 ps
     * - comparator_offset, tt sample 1: offset, hysteresis
       - 2.695 mV, -0.656 mV
       - 2.695 mV, -0.656 mV

  The sweep took 171 s at slow and at fast against about 320 s, the loop-delay deck 45 s against
  62 s and the comparator deck 57 s against about 100 s. No dropped decision appeared. The common
  mode's peak, a spike of a few tens of picoseconds, moves most (18 %), against a 500 uA row; the
  rest moves by less than a tenth of its row's margin. ``ota_match`` is a DC deck, and its figures
  and CPU did not change with reltol.
* **Shorter sweeps.** The loop-delay deck reads four edges in place of seven (two of each sign, as
  the inputs alternate) and stops at 115 ns. ``ota_match`` sweeps its coarse range in 1 mV steps
  and its fine range of +-1.2 mV in 20 uV steps: at tt sample 1 and at sf with wcs passives,
  1.32 V, -40 C sample 1 the offset moved by 1 uV at most, the first-stage gain by 0.04 % and the
  cancelled share not at all, in 1.88 and 2.61 s of CPU against 2.18 and 2.99 s.
* **The spread row at both temperatures.** ``loop_delay_spread`` had no ``at``, so the sweep ran
  three more times at each corner's own temperature, two of them the same deck as the slow, -40 C
  and fast, 85 C runs. It now takes ``at = {temp = [-40, 85]}`` like the sweep's other rows, and
  the crossed configuration holds it too.
* **The modulator transient.** Three attempts to cut its CPU with ngspice's tolerances, each over
  the tt deck from 0 to 0.6 or 1.2 us and compared with the 0.5 ns, reltol 1e-3 run on the bits
  at each clock edge and the integrator outputs:

  .. list-table::
     :header-rows: 1

     * - Change
       - CPU against the reference
       - Result
     * - step limit 1 or 2 ns in place of 0.5 ns
       - 99 %
       - bits identical, outputs within 0.9 mV: the limit is not what sets the steps
     * - reltol 1.5e-3, 2e-3
       - 88 %, 79 %
       - bits identical over 76 edges, outputs within 0.2 and 1.8 mV
     * - trapezoidal integration
       - 65 %
       - bits identical over 38 edges, outputs within 1.8 mV; it stopped at slow on the earlier
         core (see the extracted transient)
     * - chgtol 1e-12, 1e-13
       - 42 %, 53 %
       - bits changed within 38 edges
     * - chgtol 3e-14
       - 67 %
       - bits identical over 38 edges at tt, but the 4.5 us record stopped on a timestep too small
         at vrefp at slow (3.64 us) and at fast (1.97 us)

  About a quarter of the time points are rejected, and the load of the device models takes 85 %
  of the time. No tolerance that runs through at slow was found, and the transient keeps its
  options; its three corners stay the largest cost of a sign-off.

A clean clone of the commit with these changes, with an empty HOME, passed ``.ci/run`` in 34.0 min
and 176.9 CPU-min (its closing line; 520 % of one core from ``/usr/bin/time``), every
configuration in SIGNOFF PASS and ``signoff/pending`` empty. Two engineering runs of one ngspice
each shared the machine. Each bench's runs, from the log's birth to the last file of the run
(wall time, which for the benches that wait on a shared deck is more than their CPU):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - modulator (1,137, 1,166 and 1,198 s of CPU in the transients)
     - 3
     - 78.2
   * - model (waits for decks that the modulator bench is running)
     - 13
     - 41.9
   * - ota_match, crossed.toml
     - 400
     - 23.1
   * - loop_delay_sweep, qdsm.toml
     - 6
     - 22.0
   * - loop_delay_sweep, crossed.toml
     - 3
     - 12.5
   * - ota, ota_top, ota_low, ota_q
     - 34
     - 23.0
   * - comparator_offset and loop_delay (copied from the model bench's runs)
     - 20
     - 1.0
   * - cint1_pole, flow, iq_match, noise, the block benches, logic, reset
     - 63
     - 11

The shared store held 668 entries, and 87 decks were copied in place of a run. What stands
between this and 150 CPU-min is the three transients (58 CPU-min, for which no tolerance that runs
through at slow was found), the comparator bisection of both paths (about 100 s at each of the
model bench's 13 runs), the loop-delay sweep at nine conditions (about 35), the 400
``ota_match`` samples (23) and the held operating points of the ota benches (23). A two-core
machine would need about 177 / 2, near 90 min of wall time, against CI's 120; that was estimated
and not run.

The model held to the transistors then added the Q path's two OTA gain decks to every code choice,
the OTA offset deck, four tone phases in the model bench, the replay and the noise bench's sweep
of centres (57, 90 and 142 s of CPU at tt, fast and slow). A clean clone of that commit with an
empty HOME ran ``.ci/run`` in 32.9 min and 200.8 CPU-min (610 % of one core), with
cint1.toml and crossed.toml in SIGNOFF PASS and qdsm.toml OPEN on the one pending row,
``model_replay``. Its largest shares were the modulator bench (69.9 min of run time, 1,257 to
1,283 s of CPU in each transient), the model bench (42.3), the 400 ``ota_match`` samples (19.7),
the loop-delay sweep (16.1 and 10.3 crossed), the ota benches (22.6) and the noise bench (6.3).

Model
-----

* The model (``model/qdsm_model.sv``) steps eight states, the virtual ground and output of each
  of the four integrators, in 64 exact substeps a clock period. A substep that holds a DAC edge is
  split at that path's own delay. The first Verilator build unrolled the 14 by 14 matrix loops
  into a 26 MB C++ file whose compile ran for more than 8 minutes. With ``unroll_disable`` on
  those loops it builds in about 25 s, and 2^17 samples take 1.6 s of CPU.
* A tone at exactly 1 MHz, which is fs/64, locks the ideal loop into a periodic pattern. At
  -6 dBFS the model read 57.8 dB at one tone phase and 67.2 dB at two others, and the coefficient
  tool's own loop read 59.3 to 59.6 dB, against 57.3 to 57.9 dB on prime bins. The model bench
  puts its tone on the prime bin nearest the centre (1.00244 MHz for 2^17 samples), which gives
  57.8 dB at tt with the measured parameters (``make model``, tt). The tool's robustness search still
  evaluates its candidates at a tone of exactly fc.
* The signal transfer of the ideal model is 0.5 dB higher at -f than at +f (0.02 V tones at
  ±1.0024 MHz, 2^16 samples), so an I/Q gain error gives an image about 0.5 dB above the
  textbook value.
* The model switched its banks one clock period after the edge that registered new codes, because
  it compared the codes inside its own clock process. The logic bench failed 1,809 of its loads,
  one for every load that changed a code. The matrices are now rebuilt when a code changes, after
  the period before that edge has been closed.
* The model's parameters come from block simulations of its own corner and sample: the OTAs'
  gain decks of the ota bench at the codes in use (each path its own), one copy of every
  resistor, capacitor, DAC and bank of the core, the comparator thresholds of both paths, and the
  loop-delay bench. The first comparator deck ramped both paths in
  step. Both comparators met their thresholds at the same edge of the fine pass, and the deck
  stopped on a timestep too small at the reference. With the Q ramp two periods later the deck ran
  at tt, and at slow it stopped the same way at 878 ns. It then took the modulator transient's
  options, and one pass of 1 mV a period. The thresholds now come from the comparator-offset
  bench's deck, which bisects both paths at once (see the cost of a sign-off), so that the model
  and that bench run one deck at each mismatch sample.
* The model's SNDR over the ten mismatch seeds at tt ranges from 53.8 to 57.7 dB (``make model``).
  It follows the comparator offset: the seed with 6 and 4 mV of offset gives 53.8 dB, because the
  offset lands at DC, which lies in the 0 to 2 MHz band. The ``model_sndr`` row is judged at the
  corners only, and the spread is recorded here.
* The model's record of 2^17 samples after 4,096 of settling, 2.11 ms of simulated time, takes
  1.5 to 1.9 s of CPU (``model_cpu_s``, ``make model``), about 0.8 ms a simulated microsecond.
  The transistor transient takes 143 s a microsecond at tt (``make long``), so the model runs
  about 180,000 times faster.
* The loop-delay bench took 87 s at tt with 5 ps steps. With a 20 ps maximum step it reads 0.9 ps
  from a 10 ps run in 18 s.
* The image rejection of one record moves with the tone's phase at the record's start, by 1.7 dB
  over four phases at tt and by 5.6 dB at slow, so a single record can read the low end of its own
  scatter. The model bench now runs the tone at 0, 90, 180 and 270 degrees and takes ``irr_db``
  from the tone and image powers summed over the four records. ``irr_min_db`` is the lowest single
  record. The SNDR is still read from the record at 0 degrees. Nominal runs (``signoff sim
  signoff/qdsm.toml model --corner tt`` and ``--corner slow,fast``, ``--samples 0``, each OTA
  still at its unity-gain frequency) read:

  .. list-table::
     :header-rows: 1

     * - Corner
       - 0 deg
       - 90 deg
       - 180 deg
       - 270 deg
       - irr_db
       - irr_min_db
     * - tt
       - 60.88
       - 59.15
       - 60.73
       - 60.27
       - 60.20
       - 59.15
     * - slow
       - 56.01
       - 61.63
       - 61.38
       - 57.71
       - 58.53
       - 56.01
     * - fast
       - 59.96
       - 58.17
       - 59.61
       - 61.43
       - 59.64
       - 58.17

* Offsets land at DC, which lies in the 0 to 2 MHz band. Beside ``sndr_db`` the bench prints
  ``sndr_nodc_db``, with the window's main lobe at DC left out of the noise as the tone's is, and
  ``dc_dbfs``, the DC level of I + jQ against a complex magnitude of one. With offsets of 0.05 mV
  or less the nominal runs above read 56.84, 55.61 and 56.72 dB without DC against 56.83, 55.61
  and 56.71 dB with it at tt, slow and fast, and DC at -85.8, -83.8 and -85.1 dBFS.
* Over the ten mismatch seeds at tt (``signoff sim signoff/qdsm.toml model --corner tt
  --samples 10``, before the model carried the OTAs' offsets and their single-pole equivalent,
  which the sections on model replay and OTA offsets below give) the SNDR without DC stays within
  56.47 to 56.89 dB, while ``sndr_db`` spreads
  from 52.86 to 56.57 dB with the DC level. The SNDR spread of the seeds is therefore the comparator offsets at
  DC, and the loop's noise moves by less than 0.5 dB. The image rejection over four phases reads
  52.24 to 60.72 dB, and no single record reads under 51.65 dB.

  .. list-table::
     :header-rows: 1

     * - Seed
       - Offset I / Q (mV)
       - sndr_db
       - sndr_nodc_db
       - dc_dbfs
       - irr_db
       - irr_min_db
     * - 1
       - 6.75 / -1.27
       - 53.63
       - 56.81
       - -61.3
       - 56.21
       - 55.36
     * - 2
       - 1.76 / 3.84
       - 55.53
       - 56.85
       - -66.2
       - 56.08
       - 55.20
     * - 3
       - -6.40 / -0.40
       - 54.07
       - 56.47
       - -62.6
       - 56.55
       - 53.37
     * - 4
       - 2.44 / -4.71
       - 54.79
       - 56.57
       - -64.3
       - 55.91
       - 54.37
     * - 5
       - -4.59 / -0.30
       - 55.37
       - 56.69
       - -65.8
       - 60.72
       - 58.95
     * - 6
       - -7.03 / -5.06
       - 52.86
       - 56.63
       - -60.0
       - 52.35
       - 51.65
     * - 7
       - -0.73 / -3.70
       - 55.73
       - 56.71
       - -67.4
       - 52.24
       - 51.92
     * - 8
       - 0.09 / 3.02
       - 56.10
       - 56.89
       - -69.0
       - 56.78
       - 55.05
     * - 9
       - 0.19 / -1.90
       - 56.45
       - 56.72
       - -72.9
       - 52.59
       - 51.89
     * - 10
       - 0.14 / 1.29
       - 56.57
       - 56.68
       - -76.9
       - 54.03
       - 53.08
* Each path now takes its own OTA1 and OTA2 from the ota bench's gain deck at the codes in use.
  The codes are still chosen with the I path's figures. In the same runs:

  .. list-table::
     :header-rows: 1

     * - Corner
       - OTA1 A0, I / Q (dB)
       - OTA1 unity gain, I / Q (MHz)
       - OTA2 A0, I / Q (dB)
       - OTA2 unity gain, I / Q (MHz)
     * - tt
       - 53.07 / 53.07
       - 321.3 / 315.5
       - 55.49 / 55.48
       - 401.2 / 401.5
     * - slow
       - 55.32 / 55.32
       - 233.5 / 229.6
       - 58.75 / 58.74
       - 287.1 / 287.3
     * - fast
       - 53.08 / 53.08
       - 400.3 / 393.0
       - 55.02 / 55.01
       - 501.4 / 501.8

  The Q path's OTA1 reaches unity gain 1.6 to 1.8 % lower at every corner. On the schematic of
  cint1 (``make long`` at tt) both read 432.2 MHz, so the difference is the extracted wire load of
  the Q virtual grounds. With its own OTAs the model at tt read 56.83 dB against 57.25 dB when Q
  took the I figures, and 60.88 dB of image rejection at 0 degrees against 60.98 dB. Over the ten
  seeds at tt OTA1 reaches unity gain at 298.6 to 341.6 MHz on I and 297.1 to 328.0 MHz on Q, and
  OTA2 at 374.4 to 426.3 and 380.0 to 418.5 MHz. The gains stay within 52.7 to 53.3 dB (OTA1) and
  55.0 to 56.2 dB (OTA2) on both paths.
* The Q path's two gain decks and the three added records cost the model bench 3 to 15 s of CPU
  a run. At tt, nominal (``signoff sim signoff/qdsm.toml model --corner tt --samples 0 -j 1``), two
  runs took 178.9 and 196.8 s against 175.5 and 181.4 s before, on a machine at a load of 4 to 10.
  Alone, each Q gain deck of that run takes 10 to 11 s, and the four records take 5.9 to 6.7 s
  against 1.2 to 1.6 s for one (``model_cpu_s``).

Model replay
------------

The model's agreement row compares the demodulated tone's amplitude, which model errors that move
SNDR by several dB leave within 0.04 dB. The modulator bench now also feeds its own transistor
decisions through the model's loop filter (``model.replay``, the testbench's ``+replay=`` mode):
the model takes each edge's decisions from the record in place of its own, restarts from the
transistors' states at the first edge after settling and every 16 edges after it, and its states
at every other edge are compared with the record's. Open loop a replay never forgets its start, so
the restarts bound how far an error in the sampled states can carry. The figure
(``replay_err_pct``) is the rms error of both second-integrator outputs over all edges after the
first window, as a share of full scale (0.6 V), and ``replay_err1_pct`` is the same at the first
integrator's outputs.

* The states are the model's: the differential virtual ground x and OTA output o of 1I, 1Q, 2I and
  2Q, sampled at each clock pin's half-supply crossing. The second integrator enters the model
  with the opposite sign of o2ip - o2in, since the comparator reads o2ip - o2in where the model
  reads -o. With the second integrator's sign taken as the first's, the error read 38 % at tt.
* The limit is the replay error of the model error that costs 1 dB of SNDR and shows least in the
  replay. ``python3 -m farsight.replaylimit`` grows each model error until the model's SNDR over
  2^17 samples falls by 1 dB, with the tt parameters of the model bench (``make model``, tt; the
  copy in tests/cases/), and replays a 2,048-edge record of the unchanged model through the
  changed one:

  .. list-table::
     :header-rows: 1

     * - Model error
       - At 1 dB of SNDR
       - Replay error
     * - bank 2 conductance
       - 9 % low, 14 % high
       - 0.90 %, 1.35 %
     * - OTA unity gain (both)
       - 0.48 times
       - 1.67 %
     * - loop delay
       - 0.39 ns longer
       - 2.72 %
     * - bank 1 conductance
       - 39 % high, 51 % low
       - 6.75 %, 8.50 %
     * - Rdac2
       - 20 % high, 34 % low
       - 11.4 %, 36.0 %
     * - Rc
       - 19 % low, 50 % high
       - 15.6 %, 21.5 %

  The row holds the transistors' replay error at every corner to 0.9 %. A single 2^17 record's
  SNDR moves by about 0.2 dB with such changes, so the crossing of 1 dB is known to a few tenths
  of the steps tried. The same derivation with each corner's parameters from the model bench after
  the change below (OTAs at their single-pole equivalent, ``signoff sim signoff/qdsm.toml model``)
  read 0.66 % at tt, 0.96 % at slow and 1.65 % at fast, each set by bank 2, so the limit is known
  to about a third of itself.
* The pytests replay the model's own record: exact with the same parameters, 2.9 % with bank 2
  30 % high and 8.6 % with the delay doubled (1,024 edges at tt). A 10 % error in the restart
  states reads 9.5 %, far
  over the limit, because the first integrator's outputs reach the second through Rc with about
  0.35 of a period's gain each edge, so 16 edges carry a start error as far as a gain error. That
  test stays in as a listed miss. Noise of 0.5 mV rms on every sampled state reads 0.34 %.
* The first replay of a transistor record took each virtual ground from its output by o = -A x,
  because the record saved the outputs only, and read 4.9 % at tt and 4.8 % at slow. In the
  model's own record the virtual grounds carry about 5 mV rms, most of it the OTA's lag behind the
  integrating current (x = -do/dt / (2 pi GBW)), against 0.35 mV from o / A. The same
  approximation in the model's own replay read 3.0 %. The transient now saves all eight virtual
  grounds.
* Attempts at the 0.9 % limit, second and first integrator. The first row replays the records of
  the last clean-clone sign-off at tt and of the 16 us record at slow, which saved the outputs only;
  the others replay three records of ``signoff sim signoff/qdsm.toml modulator --corner C`` with the
  virtual grounds saved:

  .. list-table::
     :header-rows: 1

     * - Model
       - tt
       - slow
       - fast
     * - virtual grounds from o = -A x (records without them)
       - 4.9 %, 1.4 %
       - 4.8 %, 1.6 %
       - not run
     * - virtual grounds sampled, OTAs at their unity-gain frequency
       - 1.62 %, 0.71 %
       - 1.39 %, 0.72 %
       - 1.71 %, 0.66 %
     * - OTAs at the single pole that lags as their two poles do
       - 0.71 %, 0.26 %
       - 0.99 %, 0.36 %
       - 1.30 %, 0.53 %

  One parameter at a time, on the second row's model at tt: the loop delay 0.2 ns longer read
  0.90 %, both OTAs' bandwidth times 0.7 read 0.90 %, and every bank, resistor and capacitor moved
  by 2 or 3 % read 1.06 % at best (C1 2 % larger). The gain decks of the model's OTAs lag by 18 to
  43 degrees more than one pole at their unity-gain frequency (tt 33, slow 18 to 22, fast 41 to
  43), so the model now takes each OTA's bandwidth as fu / (1 + tan(excess)) from the same deck
  (``measure.single_pole_equivalent``), with the unity-gain frequency still printed for the OTA
  rows. The best single-pole bandwidth found by a scan of 0.4 to 0.7 times fu read 0.93 % at slow
  and 1.14 % at fast, so a single pole does not reach the limit there, and the row stays open.
* A fourth attempt gave each of the model's OTAs a second pole, at fu / tan(excess) from the same
  gain deck, with an inner node that moves with the OTA's output at each restart. It read 1.89 %
  at tt, 1.46 % at slow and 2.14 % at fast, worse than one pole at fu, with the model's SNDR within
  0.1 dB of the one-pole model's. The records behave as if each OTA lagged its input by a time
  constant, which a lower single pole gives and a second pole at the gain deck's excess phase does
  not, so the lag's source is not yet known: the DAC current's edge in the loop, the comparator's
  kick on the second integrator, and the virtual grounds' parasitic capacitance are the candidates
  left. The model keeps the single-pole equivalent.
* A scan on the clean-clone records (32.9 min run), with the model as run and its OTA bandwidths
  times 0.8 to 1.25 and its loop delays moved by -0.2 to +0.2 ns, found its least errors at 0.1 to
  0.2 ns more delay: 0.40 % at tt (bandwidths times 1.1, +0.1 ns), 0.32 % at slow (times 0.9,
  +0.2 ns) and 0.69 % at fast (times 1.25, +0.1 ns). Those pairs are fitted to the records and
  are not used. They point at the loop delay's definition: the loop-delay bench reads the DAC1
  current's mid-level crossing into a virtual ground held by 100 Ohm behind C1, where the model's
  delay is that of an ideal step into an ideal virtual ground.
* A fifth attempt measured that delay: the loop-delay deck with each DAC1 port into a 0 V source at
  the common mode, and the delay of the ideal step that delivers the same charge (the integral of
  the current from the clock edge to a period later). It read 1.240 to 1.256 ns at tt against
  1.239 ns at the mid-level crossing, 1.907 to 1.910 against 1.878 ns at slow and 0.900 to
  0.921 against 0.910 ns at fast: 0.01 to 0.03 ns, not the 0.1 to 0.2 ns of the scan. The DAC's
  own edge does not hold the missing lag, which therefore lies in the virtual grounds' response
  (their parasitic and OTA input capacitance, which the model's x has none of, and the OTAs' output
  stages), to be measured next.

* The retimed loop's clock-to-DAC law against overdrive, from ``loop_delay_sweep`` in the last
  clean-clone sign-off: from 50 mV down to 0.5 mV it moves by 0.5 to 3.1 ps at the six corner and
  temperature runs and 0.7 to 2.8 ps at the three crossed corners, and from 1 mV down to 10 uV
  from the comparator's flip point every decision reached DAC1 within 4 ps of its 50 mV value (at
  slow, -40 C 1.8795 to 1.8838 ns against 1.8830 ns). In the model a delay 0.39 ns longer costs
  1 dB of SNDR at tt (table above), so the whole law is worth well under 0.05 dB there, and the
  model keeps each path's delay at 50 mV from the loop-delay bench. Inputs closer to the flip
  point than 10 uV were not swept, and the model does not carry them.

OTA offsets in the model
------------------------

Each OTA of the model now carries its own input offset (``vos_1_i`` to ``vos_2_q``, the pin
difference vgin - vgip at zero output, which moves the OTA's balance to x = -vos). The model bench
takes them from a deck of the core's four OTAs, each in resistive feedback with Rin's geometry
(``benches/ota_offsets.sp``), at every corner and mismatch sample. ota_match holds one OTA, and a
deck of one OTA draws the same mismatch for every OTA that it stands for, so the four need four
instances. In the model, 1 mV at OTA1 of the I path alone took the ideal-design loop from 56.9 to
43.7 dB of SNDR at -6 dBFS (DC at -49 dBFS), because the 0 to 2 MHz band at FC = 1 MHz holds DC.

``signoff sim signoff/qdsm.toml model --samples 10 -j 4``, with the model's OTAs at the single pole
that lags as each OTA does (model replay, below):

.. list-table::
   :header-rows: 1

   * - Run
     - SNDR
     - SNDR without DC
     - DC
     - OTA1 offsets I, Q
     - Image rejection, four phases (lowest)
   * - tt
     - 56.69 dB
     - 56.71 dB
     - -85.4 dBFS
     - 0, 0
     - 61.8 dB (57.9)
   * - slow
     - 55.17 dB
     - 55.19 dB
     - -81.0 dBFS
     - 0, 0
     - 58.9 dB (57.2)
   * - fast
     - 56.12 dB
     - 56.15 dB
     - -83.1 dBFS
     - 0, 0
     - 60.8 dB (59.9)
   * - tt, ten samples
     - 38.7 to 47.8 dB
     - 56.0 to 56.5 dB
     - -53.2 to -43.6 dBFS
     - -1.72 to 0.94 mV, -0.44 to 0.87 mV
     - 52.5 to 61.1 dB (50.3 to 58.4)

The nominal corners read 0.13 dB (tt), 0.69 dB (slow) and 1.00 dB (fast) under the model with
each OTA at its unity-gain frequency, and keep ``model_sndr``'s 54 dB. Over the seeds the OTA
offsets set the SNDR with DC, and without the DC bin it stays within 0.7 dB of tt's nominal. The
sample with -1.72 mV at OTA1 of the I path reads 38.7 dB. The ``model_sndr`` row is judged at the
corners as before. The figure without DC is what the output reads once its DC is taken out after
the modulator, which this IP does not do.

Configuration logic and flow
----------------------------

* The logic bench runs qdsm_cfg around the model in Verilator with 14 code pairs, LOAD at its
  minimum width and its rise swept over a period in 125 ps steps. A rise inside a window from
  1 ns before to 0.5 ns after a CLK edge (sg13g2_dfrbp_1's setup and hold at the slow corner) is
  run both seen at once and seen a cycle late. The planted fault ``load_falling_edge`` gives
  14,274 failures.
* The reset test in Icarus starts RST_N at 0, 1, X and Z with CLK, LOAD and the codes at 0, 1, X
  and Z, and counts X or Z output bits after reset and after release. Icarus takes ``if (X)`` as
  false, so a LOAD synchroniser that lost its reset would not be caught there.
* The flow runs the kit's stock OpenROAD flow with CORNERS = slow fast and times the routed design
  at each Liberty corner alone with a 5 % derate. The kit's Liberty corners are slow at 1.08 V and
  125 C and fast at 1.32 V and -40 C, not the modulator's analog corners.
* The platform's config finds the clock period for synthesis by matching ``set clk_period`` in
  the SDC, so the SDC names its variable so.
* With the platform's routing tracks global and detailed routing took 30 s and 37 s. With tracks
  on the cells' grid (0.48 by 0.42 um) and a layer adjustment of 0.3 they took 8 s and 13 s, both
  clean.
* The fill goes in after detailed routing, where the decap cells' own Metal1 could land on routed
  wires unchecked, so only the plain fillers are used. No fill with decap cells was run.
* A clean route leaves an empty DRC report, which reads as no violation. A missing report fails.
  With nothing constrained OpenSTA reports INF slack, which the script takes as a failure.

Input noise across the centre range
-----------------------------------

The locked noise row reads the typical codes for FC = 1 MHz (9 and 33) over 10 kHz to 2 MHz. The
noise bench now also reads the codes for FC = 0.5, 1, 2 and 4 MHz, each from the coefficient tool
with the corner's measured bank LSB, loop delay, OTA figures and second-integrator resistors, as
the model bench's centre sweep takes them. Each centre is averaged over its own complex band,
FC ± 1 MHz. The bench refers the I output to independent noise at both inputs, which makes its
estimate even in frequency, so the part of the FC = 0.5 MHz band below zero is read at |f|. The
10 kHz nearest zero is left out, as in the locked row. Four stretch rows print the figures and
gate nothing.

* At FC = 0.5 MHz the tool gives bank 1 code 0 at every corner at 85 C. With the clock held the
  first integrator then has no DC path, which the loop gives it in operation, and its outputs sat
  482 mV from the common mode, so the balance check stopped the run (``noise``, tt, 85 C). An
  inductor of 1 MH alone across each C1 pinned every virtual ground to its output, and the
  operating point fell to a common mode of 44 mV. At code 0 each capacitor now has 20 kOhm, about
  bank 1 at code 9, in series with 1 MH across it. From 10 kHz up the inductor is 65,000 times
  C1's impedance. At codes 9 and 33, with these paths on both integrators, the average over each
  centre's band moved by at most 0.004 nV/rtHz (tt, 85 C).

``signoff sim signoff/qdsm.toml noise --at temp=85 -j 1`` read, in nV/rtHz with CODE1 and CODE2:

  .. list-table::
     :header-rows: 1

     * - Centre
       - tt, 85 C
       - slow, 85 C
       - fast, 85 C
     * - 0.5 MHz
       - 23.64 (0, 22)
       - 24.89 (0, 27)
       - 22.44 (0, 18)
     * - 1 MHz
       - 23.07 (9, 33)
       - 24.64 (11, 40)
       - 21.58 (7, 26)
     * - 2 MHz
       - 22.96 (30, 54)
       - 25.12 (36, 66)
       - 20.97 (24, 43)
     * - 4 MHz
       - 27.34 (72, 96)
       - 31.11 (88, 118)
       - 24.14 (58, 77)
     * - Locked row, codes 9 and 33
       - 23.07
       - 24.36
       - 21.83

25 nV/rtHz holds at 0.5 and 1 MHz at every corner, and over the whole range at fast. It is
missed at 4 MHz at tt and slow, and by 0.12 nV/rtHz at 2 MHz at slow.

We split the noise at slow, 85 C by device from .noise's own contributions (one run with a
summary at every point, each contribution referred and averaged as the bench does its total):

  .. list-table::
     :header-rows: 1

     * - Source, nV/rtHz
       - 1 MHz (11, 40)
       - 2 MHz (36, 66)
       - 4 MHz (88, 118)
     * - OTA1, both paths
       - 16.80
       - 15.63
       - 21.21
     * - Bank 1 resistors
       - 4.77
       - 9.41
       - 14.68
     * - DAC1 and DAC2 resistors and switches
       - 12.21
       - 12.18
       - 12.18
     * - Rin
       - 12.07
       - 12.05
       - 12.05
     * - Total
       - 24.64
       - 25.12
       - 31.11

From 1 to 4 MHz the noise power rises by 361 nV²/Hz. The bank's resistors give 192 of it, mostly
the strings of bit 6 (16 % of the total at 4 MHz), because their conductance grows with the code.
OTA1 gives 168, because the bank's conductance and C1 at the higher frequency raise its noise
gain at the virtual ground. Within OTA1 at 4 MHz the input pair gives 14.6 nV/rtHz and the
first-stage pMOS current-source loads 13.7 nV/rtHz, with the I path's devices ahead of the Q
path's. The bank's resistors and OTA1 share the rise about equally, and OTA1 stays the largest
single source.

No circuit was changed. These figures come from the contributions and were not simulated as
changes:

* Scaling the first integrator's impedance down by k (Rin, Rdac1 and the bank's resistors divided
  by k, C1 multiplied by k, the same codes) divides the resistors' 509 nV²/Hz at 4 MHz by k and
  leaves OTA1's part, whose noise gain depends on ratios only. Alone it needs k of about 3, three
  times DAC1's current and C1's area, and a heavier load on OTA1.
* Halving the noise power of OTA1's input pair and first-stage loads (twice the pair's gm, loads
  of half the gm at the same current) takes 4 MHz at slow to about 27.7 nV/rtHz.
* Both together with k = 1.5 give about 24.4 nV/rtHz at 4 MHz at slow.

The sweep took 96, 109 and 103 s of CPU at tt, slow and fast (``sweep_cpu_s``, the run above,
with other simulations on the machine), and 100, 126 and 103 s in a second run with ``-j 2``.
The locked row's latch operating point and three decks take about 15 s at tt. About 45 s of the
sweep is the code choice, of which the loop-delay deck takes 24 to 26 s. Each centre then takes
11 to 17 s for its latch operating point, its .noise and its two gain runs. At tt the codes for
1 MHz equal the typical codes, so the sweep copies those decks from the locked row's within the
run. The code choice's decks are not shared with the model bench's. At tt and slow the model
bench runs another temperature, and at fast the header that ``--at temp=85`` gives reads
``.temp 85.0`` where the corner's own reads ``.temp 85``, which makes every deck a new one.

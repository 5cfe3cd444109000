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

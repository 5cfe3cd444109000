Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and with small numerical models of the ideal
loop, and reported faults that they could show. A second reading of the plan later added the cases
D1 and D2. The table keeps each failing case, its severity, the fix, and the test or run that
covers it. A status of *open* means the covering part is not built yet, and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the typical codes, RC at +20 % (slow) and -18 % (fast) moves the zeros to 0.35/1.30 and
       0.52/1.95 MHz, which costs 2.2 and 3.0 dB of in-band noise and leaves under 2 dB for every
       circuit loss.
     - serious
     - The loop is chosen for the best SQNR that stays stable with every integrator gain at 0.8 and
       1.25 times nominal. The codes follow RC: the modulator bench measures the bank's LSB pole
       (switches included) against C1 at each corner and takes the codes from the coefficient tool.
     - ``test_default_design_stable_over_gain_spread`` and ``test_code_follows_measured_lsb``; the
       modulator bench prints ``lsb_khz``, ``code1`` and ``code2`` at each corner. The model's run
       at 0.8 and 1.25 is open.
   * - R2
     - Bank switches at a 0.6 V virtual ground are nearly off at ss, 1.08 V, -40 C, so a gate sized
       for 2 % Ron/R at typical reaches 10 to 20 % there.
     - serious
     - Transmission gates with widths scaled with bit weight, Ron/R equal on every bit and at most
       5 % at ss, 1.08 V, -40 C with body effect.
     - ``xbank_block`` bench prints Ron/R of every bit (row ``bank_switch_ratio``).
   * - R3
     - With the clock held, DAC1 pushes 91 uA into each virtual ground and saturates the first
       integrator, so .noise would linearise a railed OTA.
     - serious
     - Each input leg is held at the reference level that cancels its held DAC bit (0.9 V and
       0.3 V), and the noise bench fails unless every OTA1 output is within 0.1 V of the common
       mode.
     - noise bench, ``offset_mv`` and its own failure.
   * - R4
     - Noise referred to one real input reads 2 to 6 times high, because Q-path noise reaches the I
       output through the bank.
     - serious
     - The output noise is referred to both inputs (see D2).
     - ``test_independent_input_noise_reads_back`` on a passive complex integrator worked by hand.
   * - R5
     - The OTA's DC gain can't be read from the Tian loop gain at the capacitor break, where
       T(0) = 0.
     - serious
     - ``gain_db`` and ``ugb_mhz`` come from the OTA's own transfer, ``pm_deg`` and ``cm_pm_deg``
       from Tian probes.
     - ``test_one_pole_amplifier``, ``test_tian_probe_on_a_known_loop`` and the phase-margin tests.
   * - R6
     - The first integrator's peak of 1.75 full-scale units at the fast corner leaves 135 mV to a
       rail.
     - serious
     - C1 = 16.6 pF (k1 = 0.285/Ts), the second integrator scaled to half full scale, the bank LSB
       kept at 50 kHz of pole against C1 = C2.
     - row ``integrator_headroom_typ``; the modulator bench prints ``headroom_mv`` at every corner.
   * - R7
     - A pMOS input pair can't sit at 0.6 V on 1.08 V, and an nMOS pair at Vth 0.51 V leaves
       0.09 V for its tail.
     - minor
     - nMOS input pairs in weak inversion, with at least 0.1 V across the tail at ss, 1.08 V,
       -40 C.
     - ``ota_block`` bench prints the tail margin.
   * - R8
     - The bank can't reach the stretch sweep's ends: FC = 0.5 MHz needs a zero below 0 Hz and
       FC = 4 MHz needs code 65 of 63; -1 in six bits wraps to 63.
     - minor
     - Seven bits of 50 kHz; the tool clamps a zero below 0 Hz to code 0 and says so, refuses a
       code above 127 and never wraps.
     - ``test_low_centre_clamps``, ``test_high_centre_in_range``, ``test_code_never_wraps`` and
       ``test_out_of_range_refused``.
   * - R9
     - ``model_delta_db`` has only a maximum, and a negative difference would meet it.
     - minor
     - The bench prints the absolute difference.
     - open: the model is not built.
   * - R10
     - The configuration logic had no load strobe or reset pin on the top.
     - minor
     - ``qdsm_cfg`` sits between CLK, RST_N, LOAD, CODE1, CODE2 and the top's code inputs.
     - open: the logic is not built.
   * - D1
     - ``ugb_mhz`` read as v(out)/v(in) in the closed integrator includes C1's current (48 Ohm at
       200 MHz) into the OTA's finite output resistance, so the figure passes or fails on the
       capacitor and not on the OTA. The case held in part: in our two-stage model of a 120 MHz
       OTA the joined ratio stays more than 10 % away from the OTA's own gain at 200 MHz and
       crosses unity 30 % away from it. With the phases of the two currents kept, that model
       read low rather than high, so the error can go either way.
     - serious
     - The ota bench closes the capacitor loop at DC only (1 GH) and loads each OTA output with a
       separate copy of C1 into a copy of its virtual-ground network.
     - ``test_capacitor_feedthrough_misreads_the_ota``; the ota bench.
   * - D2
     - Referring the I output noise to the complex positive-frequency gain adds the I and Q
       transfers in amplitude, while independent noise at the two inputs adds in power. For a
       zero at 0.423 MHz the bench reads 0.78 of the true density.
     - serious
     - The output noise power is divided by abs(H_I)^2 + abs(H_Q)^2 from two .ac runs.
     - ``test_independent_input_noise_reads_back``.

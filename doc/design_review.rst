Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and with small numerical models of the ideal
loop, and reported faults that they could show. A second reading of the plan later added the cases
D1 and D2. The cases F1 to F8 and L1 to L5 come from a review of the first landing, in which single
blocks were simulated at one corner each, and of the plan for the corners, the layout, the model
and the logic. N1 and N2 were met later, while the model, the logic and the comparator were
built. The cases G1 to G13 and P1 to P5 come from a review of the built specification and of the
plan for the robust core, in which the landed design was simulated at crossed corners, with
mismatch and on cases that no bench covered. The cases H1 to H9 come from a review of the robust
core, in which the quantiser was simulated near the comparator's threshold, the OTA at skewed
corners with mismatch, and the sign-off under CI's own load. The table keeps each failing case, its severity, the fix, and the test or run that
covers it. A status of *open* means the covering part is not built yet, and the part stands in
``signoff/pending``, or, for H7 and H8, that the figure is measured and not yet met.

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
       modulator bench prints ``lsb_khz``, ``code1`` and ``code2`` at each corner.
       ``test_model.py`` runs the model with every integrator gain at 0.8 and 1.25.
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
     - ``model_agreement``; the modulator bench prints ``model_delta_db`` as an absolute value.
   * - R10
     - The configuration logic had no load strobe or reset pin on the top.
     - minor
     - ``qdsm_cfg`` sits between CLK, RST_N, LOAD, CODE1, CODE2 and the top's code inputs.
     - ``logic_bench``, ``logic_reset`` and the flow rows.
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
   * - F1
     - The ota bench's copy of the virtual ground carried 0.5 pF, while the real node carries the
       input pair and the bank at its code (0.41 pF at code 9, 1.49 pF at code 127). With the real
       load the unity-gain frequency at ss, wcs, 1.08 V, -40 C fell to 202 MHz at code 9 and
       190 MHz at code 127.
     - serious
     - The copy now carries a copy of the input pair read from the OTA's own netlist, a bank at the
       code in use, Rin and Rdac1 (or Rc and Rdac2) in rppd and the wire load. The OTA was
       redesigned (see the design notes) and is measured at the typical codes and at the highest
       codes in use.
     - ``ota`` and ``ota_top`` benches, every corner at -40 and 85 C; ``test_pair_copy_takes_every_size_from_the_ota``.
   * - F2
     - The bank's Ron/R passes 5 % at ss transistors with bcs passives, 1.08 V, -40 C (5.28 %).
     - serious
     - Each switch's unit finger is 3.8/1.8 um (pMOS at 0.18 um, nMOS at 0.4 um) in place of
       3.2/1.6 um, which gives 4.72 % there and adds 192 fF to each virtual ground at code 89
       (slow, -40 C). The OTA's Miller network was reworked for the unity gain that this costs
       (see G13).
     - ``bank_switch_ratio_crossed`` in the crossed configuration; ``bank_switch_ratio``.
   * - F3
     - No bench read the kit's mismatch sections, so the image rejection had no mismatch source.
       The eight Rin and Rdac1 resistors alone give 0.30 % of I/Q gain error (sigma).
     - serious
     - Block benches with ten fixed-seed samples print every I/Q ratio that sets the image and the
       image rejection that they imply.
     - ``iq_gain_mismatch``, ``iq_c1_mismatch``, ``iq_bank_mismatch``, ``iq_image_implied``
       and ``iq_delay_skew`` (ten samples each); the model's ``image_rejection`` is open.
   * - F4
     - The common-mode loop's nodes carried no wire load (cmc none, sense 2 fF). With 40 fF on each
       the common-mode margin fell to 44.3 degrees at ff, bcs, 1.32 V, -40 C.
     - serious
     - 40 fF on cmc in cint2 and 20 fF on sense in the cmfb cell until extraction; cint1 is
       simulated extracted. The cmfb sense capacitors were raised to 0.38 pF, which places a zero
       near 5 MHz in the common-mode loop.
     - ``cm_phase_margin`` and ``ota2_cm_phase_margin`` rows, and their top-code rows.
   * - F5
     - The loop delay was 1.13 ns at slow against the 1 ns of the coefficient tool, and the DAC was
       measured with ideal 100 ps data edges.
     - serious
     - The loop-delay bench measures clock to DAC1 current through the clock buffer, both
       comparators and both DACs at each corner. The modulator bench hands its own corner's delay
       and the netlist's Rc and Rdac2 to the coefficient tool, with OTA1's and OTA2's gain and
       unity-gain frequency measured at the codes that a first choice gives.
     - ``loop_delay`` bench; ``test_measured_delay_reaches_the_fit``,
       ``test_built_resistors_move_code2``, ``test_each_bank_takes_its_own_ota`` and
       ``test_loop_delay_of_both_paths``; the modulator bench prints ``delay_ns``, ``a0_1_db`` and
       ``gbw_1_mhz``.
   * - F6
     - The start-up bench loaded nbias with 9 units against the core's real load, and a transient
       that ended early would still print a figure.
     - minor
     - The bench loads nbias with every gate that the core hangs on it and fails a short run.
     - ``bias_startup``; the fault ``bias_resistor_length``.
   * - F7
     - The held benches forced the latch outputs with sources, and a NaN passed the balance check.
     - minor
     - A first operating point holds both latch outputs with sources whose currents must stay
       under 1 uA, and every node voltage of it becomes a nodeset of the bench's own deck, which
       has no source on a latch output. The ota bench keeps the sources, because its decks do not
       converge from the nodesets at ss, -40 C and the top codes, and fails unless they carry
       under 1 uA. Every held deck fails unless its first integrator is balanced, and a NaN fails.
     - ``test_balance_not_a_number_fails``, ``test_held_deck_drives_no_latch_output``,
       ``test_hold_current_read_once`` and ``test_held_run_fails_an_unbalanced_log``.
   * - F8
     - The coefficient tool's robustness search scaled k1 only.
     - minor
     - Every integrator gain is scaled by 0.8 and 1.25.
     - ``test_robust_search_scales_every_integrator_gain``. With a 1-bit quantiser a common
       scale on k2 and k3 changes no bit, so no figure moved.
   * - L1
     - The bank is a DC load on every OTA output (21 kOhm per side at code 9, 2.2 kOhm at code 86),
       and no row checked the gain there.
     - serious
     - Gain, unity gain and both margins are own rows at codes 89 and 119 (FC = 4 MHz at slow).
     - ``ota_gain_top`` to ``cm_phase_margin_top`` and the ``ota2_*_top`` rows.
   * - L2
     - OTA2 is the same cell under C2, the comparator, Rdac2 and bank 2, and had no stability rows.
       In the held modulator DAC2's held current also set OTA2's outputs 0.37 V off the common
       mode at code 33, so that at ff, 1.08 V, 85 C its gain read 39 dB.
     - serious
     - OTA2's gain, unity gain and both margins are own rows at codes 33 and 119. The ota bench
       cancels DAC2's held current through a copy of Rdac2 from the opposite reference, so that
       OTA2 is measured at the common mode about which it swings. The copy stays at AC too,
       because behind 1 GH the operating point failed at ss, -40 C.
     - ``ota2_*`` rows.
   * - L3
     - The transient costs 120 s of CPU a microsecond on the schematic, and extraction adds to it.
     - serious
     - CI keeps the 4.5 us record. At slow the schematic took 112 s of CPU a microsecond, and
       Magic's extraction did not finish in 30 minutes, because every finger became its own
       transistor (1,722 against 114) and 1,900 coupling capacitors under 1 fF made the matrix
       dense. The benches take that extraction with the fingers merged and the capacitors under
       1 fF (0.27 of 7.9 pF) left out, at 185 s a microsecond.
     - ``test_extracted.py``; the modulator bench's ``tran_cpu_s``.
   * - L4
     - The model's SNDR at slow had about 0.2 dB over the 54 dB row on the plan's budget, and four
       tone phases of 2^15 samples spread 0.9 dB.
     - serious
     - The coefficient tool takes the measured delay and each OTA's gain and unity-gain frequency.
       The model bench takes 2^17 samples after settling, with the tone on the prime bin nearest
       1 MHz, because a tone at exactly fs/64 locked the ideal loop into a pattern that read up to
       9 dB better at some phases. On that record the ideal loop gives about 57.7 dB, not 59 dB.
     - ``model_sndr`` at every corner; ``test_model.py`` holds the model's SNDR against the
       coefficient tool's own loop.
   * - L5
     - A LOAD rise inside the first synchroniser flop's setup window is seen a cycle late, so with
       three periods of LOAD the codes could be captured as they change.
     - serious
     - LOAD is at least five periods high and three low, with the codes stable while it is high.
       CODE1 and CODE2 are false paths in the flow's SDC.
     - ``logic_bench``: LOAD at its minimum width, its rise swept over a period in 125 ps steps
       with every rise inside a 1.5 ns window run both on time and a cycle late; the fault
       ``load_falling_edge``.
   * - N1
     - The model first switched its banks one clock period after the edge that registered new
       codes, since it read the codes inside its own clock process. The logic bench failed 1,809
       loads.
     - serious
     - The model rebuilds its step matrices as soon as a code changes, after that edge's own
       period has been closed.
     - ``logic_bench``.
   * - N2
     - With the larger comparator the modulator transient at slow stopped on a timestep too small at
       VREFP, at a different time for each pair of codes (4.03 us, then 1.01 us), and the model
       bench's comparator deck did the same at slow.
     - serious
     - Both take rshunt=1e12, a 1 TOhm shunt on every node, which carried the replayed stops
       through where a larger gmin did not. The shunt alone did not carry a 16 us record (G12).
     - ``tone_amplitude`` and ``model_sndr`` at slow; the design notes record the replays.
   * - G1
     - At ff transistors with wcs passives, 1.32 V, -40 C the OTA's cross-coupled loads cancelled
       about 95 % of the first stage's output conductance, and with mismatch the first-stage gain
       reached 36,233 V/V over 100 samples, about 2.6 % of OTAs latched.
     - serious
     - Most of the first stage's conductance is the input pair's own gds, so longer loads gave no
       gain and a cascode does not fit at 1.08 V. The cross-coupled pair is 2.25/0.3 um in place of
       2.6/0.3 um, which cancels 83.7 % (sigma 2.0 %) there. H5 made it 2.0/0.3 um. The gain at the top code fell from
       49.2 to 47.8 dB.
     - ``ota_first_stage_crossed``: 100 samples at each crossed corner, none above 300 V/V.
   * - G2
     - The StrongARM decides later the smaller its input, and the DAC followed it: clock to DAC was
       0.62 ns at 50 mV and 0.76 ns at 0.5 mV at tt, so the loop delay followed the signal.
     - serious
     - Each path's bits are retimed by a flip-flop on a delayed clock edge from the clock buffer
       before they reach the DAC. Clock to DAC moved by 4 ps at tt and 23 ps at slow between 50
       and 0.5 mV of overdrive, but not nearer the comparator's flip point (H1).
     - ``loop_delay_sweep`` at every corner and the row ``loop_delay_spread``; the model takes the
       retimed delay from ``loop_delay``.
   * - G3
     - The model's agreement row compares the demodulated amplitude alone, which model errors that
       move SNDR by 4.6 dB (bank 2 +30 %), 1.1 dB (delay doubled) or 0.9 dB (OTA bandwidth / 3)
       move by 0.035 dB or less.
     - serious
     - The modulator bench replays its own transistor decisions through the model's loop filter,
       restarting from the transistors' sampled states every 16 edges, and prints the rms error of
       the second integrator's outputs as a share of full scale. The limit, 0.9 %, is the replay
       error of the least of the model errors that cost 1 dB of SNDR at tt. With the virtual
       grounds sampled and each OTA at the single pole that lags as it does, the transistors read
       0.71 % at tt, 0.99 % at slow and 1.30 % at fast; a second pole at the OTAs' excess phase
       read worse. *Open* at slow and fast, in ``signoff/pending``, with the source of the lag
       still to be found.
     - ``model_replay`` at every corner; ``test_replay.py``; the design notes (model replay).
   * - G4
     - The model left out the OTAs' offsets: 1 mV of DC at its I input took SNDR from 57.9 to
       49.9 dB.
     - serious
     - Each of the model's four OTAs takes its own input offset from a deck of the core's four
       OTAs at every corner and sample. The model bench prints SNDR with and without the DC bin and
       the DC level in dBFS. Over ten samples at tt, SNDR reads 38.7 to 47.8 dB with DC (-53 to
       -44 dBFS) and 56.0 to 56.5 dB without it; ``model_sndr`` is judged at the corners.
     - The model bench's figures over the mismatch samples; the design notes (OTA offsets in the
       model).
   * - G6
     - The ota bench's virtual-ground copy carried 25 fF of wire load where the extraction of cint1
       gives 631 to 676 fF.
     - serious
     - The copy takes each virtual ground's capacitance from the extracted netlist as the bench
       runs, and ``ota_block`` takes the same load from a file that make writes from the
       extraction.
     - ``test_otabench.py`` and ``test_extracted.py``; every ota row.
   * - G8
     - On a fresh clone ``make typ`` stopped after 4 s on the missing extraction of cint1, and
       then on the missing model binary. ``make corners`` and ``make noise`` stopped the same way.
     - serious
     - Every bench target builds the netlists, the extraction, its wire-load file and the model
       binary first.
     - ``make typ`` and ``.ci/run`` on a fresh clone with an empty HOME.
   * - G9
     - The power row subtracted VREFN's sink and counted VREFP at 0.9 V.
     - minor
     - Power is what VDD supplies, with each reference counted as a buffer on VDD would draw it:
       sourced current at VDD, sunk current as nothing. The power at 1.32 V is printed by the
       bench ``supply_high``, which ``make datasheet`` runs at tt.
     - ``power_typ``; ``test_drawn_power_counts_references_from_vdd``.
   * - G10
     - Input noise was judged at the 1 MHz IF alone, while the codes for FC = 4 MHz read
       31.2 nV/rtHz at slow, 85 C.
     - moderate
     - The noise bench prints the input noise at the codes for FC = 0.5, 1, 2 and 4 MHz, each over
       its own band, and the datasheet plots it against the centre. 25 nV/rtHz holds at 0.5 and
       1 MHz at every corner and over the whole range at fast; at 4 MHz it reads 27.3 at tt and
       31.1 nV/rtHz at slow, and at 2 MHz 25.1 at slow. OTA1 is the largest source and bank 1's
       resistors add about half the rise from 1 to 4 MHz. No circuit was changed; the stretch rows
       print it.
     - ``input_noise_fc*`` stretch rows; the datasheet's noise plot; the design notes (input noise
       across the centre range).
   * - G11
     - On a busy machine two of three modulator corners passed their 30-minute limit.
     - moderate
     - The modulator bench's limit is 75 minutes, three times its wall time at slow, and the
       sign-off never runs more simulators than cores (H8).
     - ``.ci/run``.
   * - G12
     - With rshunt in place a 16 us record at slow stopped at 9.79 us on a timestep too small
       named at VREFP.
     - serious
     - The stops came 1.1 ns after a falling clock edge with both comparators in reset and time
       steps grown past 300 ps, while nothing moved at VREFP. With the transient's steps held to
       0.2 ns the same record ran through. With the retimed quantiser a 16 us record at slow also
       runs through at 0.5 ns, which the transient now takes (H8).
     - The 16 us records at slow with 0.2 and 0.1 ns steps, recorded in the design notes.
   * - G13
     - The differential phase margin at fast, -40 C was 57.0 degrees on the Q path and 56.98
       degrees at low codes, about 2 degrees over the limit.
     - moderate
     - The Miller capacitors are 1.3 pF with 2/5 um nulling resistors. With the extracted load the
       least margin is 59.3 degrees (Q path, low codes, fast, -40 C), and ``ota_block`` agrees
       with the ota bench within 0.7 degrees.
     - ``ota_phase_margin_q`` and ``ota_phase_margin_low`` with their OTA2 rows, at every corner.
   * - P1
     - An open-loop replay never forgets its start: from a zero start it read 1.50 of full scale
       in an ideal loop, from a 10 % start error 0.15, against 0.09 for bank 2 +30 %.
     - serious
     - The replay restarts from the transistors' sampled states every 16 edges and judges its
       prediction over those edges. A 10 % error in the restart states still reads 9.5 % against
       the 0.9 % limit, because the first integrator's outputs reach the second within the 16
       edges, so that pytest stays in as a listed miss; 0.5 mV rms of sampling noise reads 0.34 %.
     - ``test_replay.py``.
   * - P2
     - Retiming lengthens the loop delay to about 1.5 ns at slow, and the coefficient tool's code
       choice ignores delay and moves only Rc and Rdac2, which are built fixed.
     - serious
     - Rc and Rdac2 stay at 2.71 and 4.76 kOhm. The tool's own choices at the three corners'
       retimed delays differ from them by less than 0.4 dB of ideal SQNR, and the model keeps at
       least 56 dB at every corner.
     - ``model_sndr`` at every corner with the retimed delay.
   * - P5
     - The gate on the first stage tripped only at about 96.5 % cancellation, while a five-sigma
       rule asks for about 88 % at most.
     - serious
     - The crossed configuration holds the first-stage gain under 300 V/V on every one of 100
       samples at both crossed corners, and the OTA cancels 83.7 % nominal.
     - ``ota_first_stage_crossed``.
   * - H1
     - At slow, each small input after a decision of the other sign moved clock to DAC1 from
       1.526 ns (+1 mV) to 2.221 ns (-0.11 mV), and from -0.12 mV the SR latch flipped 40 to
       100 ps before the retiming edge and the flip-flop kept the old bit. Its master regenerated
       with a time constant near 300 ps, its clock rose in about 200 ps and the local ckb followed
       115 ps later.
     - serious
     - The flip-flop is a sense amplifier clocked by ck alone, with no local ckb, followed by an
       output stage whose every path has one nMOS and one pMOS. The retiming clock is sharpened to
       a 0.11 ns rise at slow and comes 1.35 ns after the clock pin there. Clock to DAC1 now stays
       within 2 ps of its 50 mV value down to 10 uV from the comparator's flip point at every
       corner. The sense amplifier's own time constant, 130 ps at slow with both inputs at 0.8 V,
       is still slower than the comparator's, and the later edge covers it.
     - ``loop_delay_clean_distance`` and ``loop_delay_dropped`` at every corner at -40 and 85 C,
       and at three crossed corners.
   * - H2
     - The loop-delay sweep stopped at 0.5 mV, read only one half of DAC1 and quit on a dropped
       decision, so it could not see H1. The schematic text said that d and db always came out
       complementary, while near the threshold d sat between 20 and 80 % of VDD for 600 ps.
     - serious
     - The sweep finds the flip point after a 50 mV decision of each sign by bisection, then times
       nine inputs from 1 mV to 10 uV beyond it, reads the differential DAC1 current and counts a
       dropped decision as a figure. The texts say what the runs show.
     - ``loop_delay_flip_point`` and the rows of H1.
   * - H3
     - Setup at 0.5 mV shrank from 130 ps at slow to 34 ps at ff, -40 C, because the delay chain
       speeds up at cold while the comparator slows, and the spread row ran at one temperature.
     - moderate
     - Every loop-delay row runs at -40 and 85 C at every corner and is met at both, ff with wcs
       passives, 1.32 V, -40 C included.
     - The loop-delay rows with ``at = {temp = [-40, 85]}``.
   * - H4
     - d and db were skewed by their loads (DOUTI carried 10 fF and db none): at slow d crossed
       110 ps after db, and the two DAC1 halves pushed one way for 160 ps with up to 223 uA of
       common mode.
     - moderate
     - d and db carry equal loads, and each flip-flop drives its pin through a buffer of its own,
       so the pin's load never reaches the DACs. The skew is under 3 ps at every corner.
     - ``loop_delay_skew`` (at most 20 ps), ``loop_delay_common_mode`` (at most 500 uA) and
       ``loop_delay_common_mode_charge`` (at most 30 fC), whose derivation is in the design notes.
   * - H5
     - OTA1's worst latching corner, sf transistors with wcs passives, 1.32 V, -40 C, was not
       gated: 90.6 % of the first stage's conductance cancelled nominal, and over 200 samples the
       mean was 90.7 % with a sigma of 2.1 %, 4.4 sigma from latching.
     - serious
     - A nominal sweep over 40 process, passive, supply and temperature corners confirmed that
       corner as the worst. The cross-coupled loads are 2.0/0.3 um, which cancel 81.4 % there
       nominal, and over 100 samples mean plus five sigma is 91.8 %. ss with wcs passives lies
       within one sigma of it and is gated too.
     - ``make crossed`` (the sweep and 30 samples at the three largest corners); the share rows at
       sf and ss with wcs passives, 1.32 V, -40 C.
   * - H6
     - The 300 V/V gate on the first-stage gain cut the cancelled share at about 90 %, 3.3 sigma,
       so it was no five-sigma test.
     - serious
     - Rows on the cancelled share itself over 100 samples: sigma at most 2.5 % and mean plus
       three sigma at most 94 %, so mean plus five sigma stays under 100 %. The 300 V/V row stays
       at every gated corner.
     - ``ota_first_stage_share_sigma``, ``ota_first_stage_share_3sigma`` and
       ``ota_first_stage_crossed``.
   * - H7
     - Unity gain at slow, -40 C, code 89 read 204 MHz nominal with no mismatch check, and the
       held ota bench's operating point at slow with mismatch took over 10 CPU-min a sample.
     - moderate
     - A mismatch sample's held operating point now starts from the nominal one and converges in
       about 90 s. Over 10 samples the unity gain is 202.8 MHz mean with a sigma of 12.7 MHz, and
       four samples read under 200 MHz (last ``make crossed``). This stays open as a measured
       figure and no row gates it.
     - ``make crossed`` (``corners/ota_slow.toml``) and the design notes.
   * - H8
     - A clean clone with an empty HOME took 41.2 min and 275 CPU-min on eight cores, at a load of
       22 to 27 (three ``signoff run`` at -j 8 each beside the benches' own pools), so a two-core
       machine would need at least 137 min against CI's 120.
     - serious
     - Never more simulators than cores: every bench runs one ngspice at a time, qdsm.toml takes
       all cores but two and cint1.toml then crossed.toml the other two, and on fewer than four
       cores the three run in turn. The 1.32 V record moved to ``make datasheet``, the bank fault
       to a nominal row at tt, the components deck holds its OTA outputs, the comparator offset is
       found by bisection, the transient's steps are held to 0.5 ns in place of 0.2 ns, and
       ``ota_match`` sweeps in 10 uV steps. Those savings were spent on the rows that H1 to H6
       added (the loop-delay sweep at both temperature ends of every corner and at three crossed
       corners, and 400 ``ota_match`` samples), so the decks that two benches run at one corner
       and sample now run once in a sign-off run and are copied for the other, the loop-delay and
       comparator-offset benches run the model's own decks, both comparators are bisected in one
       transient, the heavy block decks run at reltol 1e-3, and the spread row takes the sweep's
       temperatures. A clean clone took 34.0 min and 176.9 CPU-min, and 32.9 min and
       200.8 CPU-min once the model's own decks for the Q path, OTA offsets and replay were added.
       *Open*: 30 min and 150 CPU-min are not reached. The three transients take 63 CPU-min, and
       no tolerance tried ran through at slow with less; a two-core machine would need about
       100 min (estimated).
     - ``.ci/run``, which prints its own wall time and CPU at its end; the cost table in the
       design notes.
   * - H9
     - ``tran_cpu_s`` counted every child that ended during the transient: 1,778 s printed at tt
       where the ngspice process used 1,322 s.
     - minor
     - It takes the usage of the ngspice process alone from ``os.wait4``.
     - ``test_spice.py``; ``tran_cpu_s`` of the modulator bench.

=====================
Snepa design review
=====================

1 Result
========

The plan was reviewed before design work against the specification and the
limits file. Each finding below was worked as a concrete failing case, and the
plan was fixed without easing any limit of the specification. A second reading
of the plan added cases S1 to S4. The table gives each case, its severity, the
fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - In amplify the summing and CMFB nodes touch only capacitors and gates,
       so the operating point leaves them anywhere and the AC reads a dead
       amplifier.
     - Blocks four PM rows
     - Bench-only DC paths of at least 10 Gohm across Cs and Cf, CMFB nodes
       tied to their refreshed voltage, poles three decades below crossover.
     - stability bench, which prints no margin unless the operating point is
       within 20 mV (op_cm_error_mv, op_diff_mv rows)
   * - R2
     - Off-centre or too-short ladder taps move the comparator trip points
       with common mode and can lose code 48.
     - Blocks inl, missing_codes
     - Eight 75 mV segments, every threshold pair centred on 0.9 V.
     - trip bench at tt (trip_error rows); ramp
   * - R3
     - Timing a 10 us supply ramp from its start fails a perfect bias, and
       timing from the ramp's end proves nothing about a stuck start.
     - Blocks startup
     - start_us is the slowest of a 100 ns ramp from 95 % of VDD, a 10 us ramp
       from its end and a PD release, all from zero current.
     - startup bench and the planted start-up fault
   * - R4
     - Skew and bandwidth mismatch were added in quadrature, so the image
       budget read 3.6 dB better than the -46.4 dBc it gives.
     - Costs margin
     - 10 ps skew, 10 ps bandwidth mismatch and 0.2 % gain mismatch, with the
       phase terms added with their signs: -53.6 dBc.
     - Not covered yet. The model's image_spur row at three corners and five
       seeds, with per-path skew and gain from block runs, stands in
       signoff/pending.
   * - R5
     - Decisions captured on the strobe edge are taken a sample early when the
       latch is fast, giving 16 LSB errors that a zero-delay bridge hides.
     - Blocks function
     - The DEC captures on the falling edge of its clock, mid-way between
       strobes, 6.5 to 7.5 ns after the comparators decide. The bridge delays
       stand for the DEC input buffers (0.15 ns), not 0 or 1 ns.
     - convert and ramp benches through d_cosim with the comparators'
       own decision times
   * - R6
     - The DEC had no reset, so its registers start unknown and stale samples
       leak out after wake-up.
     - Blocks logic_reset
     - PD resets every register asynchronously, released through a two-flop
       synchronizer, so D reads 0 in power-down.
     - wake bench (pd_code row, codes after release). The Icarus reset test
       is pending.
   * - R7
     - The DEC clock ran during power-down and the ladder drew 75 uA from the
       references, neither of which the supply figure showed.
     - Costs margin, stretch row
     - DEC clock after the PD gate, ladder opened in PD, reference current
       printed beside the supply current.
     - powerdown bench (supply_ua, reference_ua)
   * - R8
     - At ss cold the bias falls to 0.6 of tt, so a full-scale step settles in
       15.3 to 16.3 ns against 14.6 ns available.
     - Blocks settling at ss
     - Opamp sized at ss for 250 MHz GBW and 0.3 V/ns.
     - residue bench at every corner
   * - R9
     - About 1,300 MOSFETs run at 8.5 to 11.6 CPU-min per simulated us, so
       the ramp alone can take 37 minutes.
     - Can block CI
     - 10 CPU-min per us budget, decks start from their own .ic values, the
       measured rate is recorded.
     - doc/simulation_time.md, from the benches at tt. The XSPICE bridges cut
       ngspice's trtol to 1, which doubled the run time, so the converter
       decks keep 7.
   * - R10
     - A loop read at beta 0.42 hides 5 degrees of margin at beta 0.5.
     - Blocks phase margin rows
     - Margin taken where the loaded opamp gain abs(A) = 2.
     - stability bench
   * - S1
     - No run measures sampling skew, tracking delay or strobe delay, so a
       model fed with residue figures reports -60 dBc where 80 ps of skew
       gives -42.7 dBc.
     - Blocks sndr, image_spur
     - The model's parameters include each path's sampling instant, tracking
       delay against input level and strobe delay, from clockgen and stage 1
       with a moving input at each corner and seed.
     - Not built yet. The rule stands with the model rows in signoff/pending.
   * - S2
     - The wake bench started from nodes still near 0.9 V and judged against
       the last code, so neither a latched opamp nor a stuck converter failed.
     - Blocks wakeup
     - Two releases in one record, the first with the floating nodes at VSS
       and the second with them pulled to VDD during power-down, judged
       against the ideal code of the DC input.
     - wake bench (wakeup_low_us, wakeup_high_us, pd_code)
   * - S3
     - One sample per ramp step gives path A only k + 0.25 LSB and path B only
       k + 0.75 LSB, so a code missing in one path is hidden by the other.
     - Blocks inl, missing_codes
     - Each half-LSB step is held for two samples, and INL and missing codes
       are taken per path, reporting the worse.
     - ramp bench; the missing-per-path test of the measurement code
   * - S4
     - The margin of A alone leaves out the phase lag of the switches between
       Cf and the opamp input, about 6 degrees at ss.
     - Blocks phase margin rows
     - At the frequency where abs(A) = 2 the phase of the whole loop is
       taken, with the feedback network measured from output to opamp input.
     - stability bench

2 Review of the first converter
===============================

The first converter was read again with short operating-point runs at the
three corners. The table gives each failing case, its severity, the fix and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - At ss, 1.62 V, -40 C a TG of nfet_01v8_lvt and pfet_01v8 measures
       46 kohm at 0.9 V, so every mid-rail switch is open, the loop gain
       where abs(A) = 2 is 0.1 and the converter misses codes.
     - Blocks every row at ss
     - NMOS gates of every TG of the signal path, DAC and CMFB driven from
       the regulated rail VB by the boost cell and the boosted drivers of
       stage_logic.
     - boost bench rows (VB, stress, on-resistance of each switch kind);
       every transistor row of the specification, met at ss in the whole
       run
   * - V2
     - The stability bench fed the opamp an ideal 20 uA and took its refresh
       voltages from a table chosen by the supply.
     - Wrong figures at ss and ff
     - IBIAS from a bias cell in every copy, refresh voltage VCM minus the
       cell's own cmref from a controlled source, abs(beta) where abs(A) = 2
       held within 0.8 to 1.25 of its value at 1 MHz.
     - stability bench (beta_ratio rows)
   * - V3
     - The input TG spread from 314 ohm to 1.23 kohm at tt, 92 ps against
       100 fF, while its comment claimed 30 ps.
     - Costs SNDR margin
     - Input TG 6 / 12 um with the NMOS gate boosted, at most 40 ps of Ron C
       spread at any corner (about -55 dBc at 29 MHz), comment replaced.
     - boost bench ron_input row; doc/design/mdac.md section 10
   * - V4
     - The residue bench held only +-0.59 V, so the DAC mid switch and the
       tracking of each path were never judged.
     - Hides a slow switch
     - d = 0, 1 and 2 residues after full-scale ones on both paths and a
       29 MHz sine segment, each judged against the charge held on Cs and Cf
       with the stage's own decision, each path's lag printed.
     - residue bench (settling, residue_decisions and path_lag_mismatch
       rows); measurement tests post-residue
   * - V5
     - About 650 um of off pfet_01v8 pull-ups drew 29.9 uA in PD at ff 85 C.
     - Misses the stretch row
     - Pull-ups of nodes that are low in PD are pfet_01v8_hvt or long
       pfet_01v8 in clockgen, stage_logic and the comparators' inverters
       and SR latch, the boost cell is off in PD, and the stage cores
       clamp their NMOS bias, cascode bias and output-stage gates to VSS
       in PD. The converter draws 1.52 uA at ff 85 C (run pd_a3,
       doc/design/converter.md section 5).
     - powerdown bench (pd_current, stretch, met); clocks and boost
       bench PD current rows
   * - V6
     - Four wrong non-zero codes after each PD release.
     - Confuses a user
     - Release counter in the DEC holds D at 0 until the twelfth DEC clock
       after the release. Eight were built first, and the wake bench at ss
       then showed a wrong first code taken before VB had reached its
       window (doc/design/dec.md section 4.1).
     - wake bench wake_wrong_codes row; tests/dec_release_tb.sv
   * - V7
     - A release while CLK is high gives an asynchronous first strobe and a
       short first P1.
     - Rare wrong start
     - PD release and entry synchronized to a CLK falling edge in clockgen.
     - clocks bench (first_phase, first_strobe rows), releases with CLK high
       and just before a CLK fall; wake bench releases with CLK low and high
   * - V8
     - The four-input StrongARM's trip point moves with the signal CM, and
       the flash kickback drops R4's CM by 75 mV, so codes 0 and 63 are lost.
     - Blocks inl
     - Each input device of the comparator has its own res_high_po source
       resistor and its own clocked tail switch, so its current is close to
       linear in its gate voltage and the comparison no longer depends on
       the common mode of either pair. 6 fF from each input to CLK returns
       the charge the inputs draw at the strobe.
     - trip bench (trip_common_mode row, CM at 0.825, 0.9 and 0.975 V and
       a stage-like source); ramp bench (inl 0.46 LSB at tt, 0.48 at ss,
       0.44 at ff, r4_cm_dip_mv printed)
   * - V9
     - The measurement tests passed with abs() removed, the wake tolerance
       doubled, a never-settled fallback of 0, the expected code from the
       last code, and worst-of picks reading one path or one release.
     - A broken converter could pass
     - Tests with the worse value first and last, a residue record of known
       answer, a test for each of those changes.
     - tests/test_measure.tcl; each change was applied to a copy and the
       tests failed under every one of them
   * - V10
     - The supply-ramp start-up branches were judged only against their own
       final current, so a start at 2.6 times the design current passed.
     - startup row blind
     - Each branch must settle within 5 % of the PD-release branch.
     - startup bench; the planted start-up fault is caught at every corner
   * - V11
     - A wake-up that never settles read as the time PD stayed low.
     - wakeup row could pass a dead converter
     - A release that never settles gives no figure and fails the bench,
       whatever the record length.
     - measurement test post-wake-never
   * - V12
     - The cmref servo had only a hand estimate of its crossover.
     - A loop unshown
     - Loop gain from an AC VCM, which is a series injection at the servo's
       input, in the stability bench.
     - stability bench (servo_phase_margin rows)
   * - V13
     - The pending list left out unbuilt parts, several documents
       contradicted the recorded run, the simulation-time table skipped a
       missing run.
     - Hygiene
     - Pending list completed, documents rewritten from the final run, the
       simulation-time script fails on a bench without a run.
     - signoff/pending, README, doc/simulation_time.md

3 Review of the switch-drive change
===================================

The switch-drive section of the plan was read by one reviewer with only the
specification, the limits file and the plan. The table gives each finding and
what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The equalizer's NMOS gates sit on the complement phases, which were
       not boosted, so the 0.97 % memory returns at ss.
     - Blocks settling at ss
     - Boosted complements P1BH and P2BH drive the equalizer NMOS gates
       (ports SABH, SBBH of the stage cores).
     - residue bench at ss
   * - P2
     - Over-range residues take a switch channel to 0.33 V, and after a PD
       release nodes start near 0 V, so a VB that follows VDD overstresses
       the oxide.
     - Device stress
     - VB regulated against VREFP to 2.2 V, held at VDD until the bias has
       settled.
     - boost bench (boost_vb rows, boost_stress over a record with an
       over-range channel, PD entry and release)
   * - P3
     - A thin-oxide stage between VB and VSS puts VB across an oxide.
     - Device stress
     - Every device on VB or VPUMP is thick-oxide.
     - boost_stress row: met at tt and ss, missed at ff (2.079 V), where
       thin-oxide logic nodes at VDD = 1.98 V overshoot their rail
       (signoff/pending)
   * - P4
     - A fixed window on abs(L) refuses healthy loops, because beta is near
       0.4 with the summing-node parasitics.
     - False failures
     - abs(beta) where abs(A) = 2 against its own value at 1 MHz.
     - stability bench (beta_ratio rows)
   * - P5
     - A 29 MHz sine makes a shared tracking delay count as settling error.
     - False failures
     - Ideal residue from the held charge, lag printed per path.
     - residue bench; measurement test post-residue
   * - P6
     - The VREFP DAC switches measured 2.5 kohm at ss with rail drive.
     - Costs margin
     - Boosted, and 4 / 8 um in mdac.
     - boost bench ron_dac_vrefp row
   * - P7
     - The input spread budget of 30 ps was stricter than the -45 dBc it
       serves.
     - Hygiene
     - Budget stated as a distortion, about omega dtau / 4.
     - doc/design/mdac.md section 10; the model's tracking parameters later
   * - P8
     - A central boost cell would delay only the d = 1 DAC enables.
     - Costs settling time
     - Boosted drivers in each stage_logic.
     - residue bench d = 1 residues; dac_enable_delay row, missed at tt and
       ss because the decision window opens late (signoff/pending)
   * - P9
     - A release counter of seven DEC clocks lets one code with d1 = 0
       through.
     - A wrong code at each wake-up
     - Eight DEC clocks, later twelve (V6).
     - tests/dec_release_tb.sv; wake bench wake_wrong_codes row
   * - P10
     - The plan said both early phases fall on the same CLK edge.
     - Hygiene
     - Alternate edges through matched stages.
     - sampling_skew and boost_skew rows; sampled_skew under mismatch is
       missed (23.2 ps on one of three seeds, signoff/pending)


4 Review of the converter at three corners
==========================================

The converter that met every transistor row at tt, ss and ff on the
schematic was read again with a whole sign-off run and runs at the three
corners. The findings C1 to C5 and their failing cases are listed in the
plan's review. The table gives what was built for each and the run or row
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - ID
     - Finding
     - Fix
     - Run or row and outcome
   * - C1
     - The stage-2 comparators strobed while stage 2 still tracked, and
       stage 2 held about 9 mV less than a full-scale residue at ss. The
       settling rows read the stage-1 output at CLK - 0.1 ns, a value no
       stage uses.
     - The comparators of stages 2 to 4 and the flash strobe on STROBE2,
       after the boosted early phase of their own stage has fallen. The
       residue bench reads each stage-1 residue on the voltage that the
       same path of stage 2 holds once its top-plate switch is off.
     - strobe_later_stages row (convert bench): 0.532, 0.828 and 0.379 ns
       at tt, ss and ff. settling_a 0.181, 0.199 and 0.202 % and
       settling_b 0.185, 0.192 and 0.401 % on the held charge, on the
       schematic. The sampled_settling rows are missed under mismatch
       (signoff/pending) (whole run of commit 5135784, clean clone).
   * - C2
     - STROBE led the boosted early phases by 0.62 ns at ss, so stage 1
       decided about 0.4 ns before its held instant.
     - STROBE1 strobes stage 1 only and rises within 0.2 ns of the boosted
       fall.
     - strobe_stage1 row (convert bench): 0.056, 0.168 and 0.029 ns at tt,
       ss and ff (whole run of commit 5135784, clean clone).
   * - C3
     - The end codes were 0.5 to 0.9 LSB narrow at tt, which the
       endpoint-fit INL absorbed as gain.
     - C1's fix. The ramp resolves T1 and T63 in 1/8-LSB steps and prints
       the offset and gain error.
     - end_transitions row (ramp bench): T1 and T63 at -581.2 and
       +581.2 mV at tt and ff and at -583.6 and +583.6 mV at ss, so 0, 0.125
       and 0 LSB, with an offset of 0 LSB, a gain error of 0, 0.25 and
       0 LSB and an INL of 0, 0.12 and 0 LSB (whole run of commit 5135784, clean clone).
   * - C4
     - A 64-sample record of 6-bit codes cannot judge a -45 dBc image.
     - The image row comes from the model with per-path parameters.
     - image_spur row, pending with the model bench.
   * - C5
     - The three single-run ramps set the wall time of CI.
     - The ramp runs as five segments side by side inside one command
       bench (tcl/ramp_segments.tcl), each its own ngspice run with three
       warm-up steps, the whole record kept at every corner.
     - doc/simulation_time.md: the longest ramp segment took 24.6 minutes
       at tt, but the whole .ci/run of commit 5135784 took 39.1 minutes and
       454 minutes of ngspice analysis time, over the 30 minutes and 200
       CPU-minutes aimed for (ci-time in signoff/pending).

5 Review of the strobe change
=============================

The split of the comparator strobe into STROBE1 and STROBE2 (section 4, C1
and C2) was read by one reviewer with only the specification and a
description of the change, and worked from the figures it gave. Each finding
was then checked against the circuit or a run. The table gives each case,
what was found and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Outcome
     - Test or run
   * - R-S1
     - Each strobe rises once per CLK period, so with paths that alternate
       on each CLK edge every second sample would get no decision.
     - Breaks function as written
     - Not a fault. The description said "each CLK edge" where it meant
       each CLK period: CLK runs at 60 MHz, every stage samples on its
       rising edge with the paths alternating from one period to the next,
       and each strobe rises once per period.
     - clocks bench (first_strobe, decision_window); convert bench, no
       code error at tt, ss and ff
   * - R-S2
     - The comparators of stages 2 to 4 and the flash integrate while the
       previous stage's output starts to move toward the next residue.
     - Breaks function (likely)
     - Open as a risk that the redundancy must absorb. The previous stage
       starts its next amplification only after the late phase has fallen
       and the non-overlap gap, and a 1.5-bit stage accepts a decision
       error of up to 150 mV less the comparator offset.
     - convert and ramp benches (code error, missing codes, INL), which
       carry every comparator of the converter at every corner
   * - R-S3
     - The kickback of the stage-1 comparators, now 0.1 to 0.2 ns from the
       sampling instant, would be held by stage 1.
     - Risk to INL and SNDR
     - Measured, not a fault. The voltage that stage 1 holds on a
       full-scale DC input differs from the input by 0.50 to 0.56 mV at ss
       (0.09 %, proportional to the input), against 0.92 to 1.00 mV with
       the former single STROBE. The input is driven through 50 ohm, which
       absorbs the kick.
     - residue bench at ss, held charge against the input (runs
       strobe_residue_ss and bench_residue_before_ss)
   * - R-S4
     - The sampling instant was quoted as 1.39 ns after CLK at ss in one
       place and 1.736 ns in another.
     - Verification gap
     - Confirmed. The boost bench loads the early phases with a MIM that
       stands for four stages and puts the boosted fall 0.15 to 0.29 ns
       later than the whole converter does (1.06, 1.45 and 0.92 ns at tt,
       ss and ff). The strobe rows were moved to the convert bench, which
       times both strobes against the boosted fall on the converter's own
       load. The half-VB crossing lies after the switch stops conducting,
       so the STROBE2 row is conservative.
     - rows strobe_stage1 and strobe_later_stages on the convert bench,
       every corner and the two fixed seeds
   * - R-S5
     - The STROBE1 row allows 0.4 ns of lateness, which would make the
       stage-1 decision reach its latch after the window; STROBE2 has no
       upper bound; mismatch ran only at tt; the crossings were not run.
     - Costs margin, hygiene
     - A late stage-1 decision shortens stage-1 amplification, which the
       residue bench judges with the real comparators and stage_logic. The
       crossings of the strobe timing were not run.
     - residue bench (settling_a, settling_b, sampled_settling rows)
   * - R-S6
     - The window of stages 2 to 4 opens 0.35 to 0.51 ns before their
       decisions arrive, so the previous decision's DAC enable stays on
       meanwhile.
     - Risk
     - Accepted. The latch holds one valid decision, so one enable is on
       at a time. The charge that Cf receives depends only on the final
       DAC level, so a stale enable costs settling time, not accuracy, as
       for the stage-1 enable glitch (enable-glitch-row in
       signoff/pending).
     - convert and ramp benches
   * - R-S7
     - Stages 2 to 4 lose 0.35 to 0.51 ns of amplification.
     - Costs margin
     - Accepted. The residue of stage 2 counts half as much at the input
       as that of stage 1, and stages 3 and 4 a quarter and an eighth. The
       model will take each stage's amplification time from block runs.
     - convert and ramp benches; model bench (pending)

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
     - residue bench at every corner. This round runs tt; ss and ff follow
       with the corner work.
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

..
   design_review.rst  findings of the plan's review and their cover

=============
Design review
=============

1. Findings
===========

The plan was reviewed before any circuit was designed. Each finding below was worked as a concrete
case against the plan and the specification, and the plan was changed where the case held. The table
gives the case, its severity, the fix, and the test or run that covers it. "None yet" means that the
part which would show the case is not built, and the case is on the list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The copy's output can only sit an even number of VCO half-cycles from the main output, so odd
       strobe codes land 312.5 ps off.
     - high
     - Release after r = k (even k) or (k + 5) mod 10 (odd k) half-cycles and take the copy's
       complement for odd k, with a matched polarity selector twin in the clock path.
     - ``make test-tools`` checks the code table against a half-cycle event model; the divider bench
       (row strobe_delay) covers all ten codes once it runs to the end.
   * - 2
     - The FLL divider is clocked by the main divider, so holding the dividers in reset during band
       search gives zero counts and every cold start ends in cal_fail.
     - high
     - Both dividers run freely while counting, then are reset and released together on a retimed
       reference edge.
     - None yet (logic bench).
   * - 3
     - With both pumps on, the FLL and the sub-sampling detector balance at a false point near 100 ps.
     - high
     - One pump at a time: FLL first with the gm pump gated off, handover inside the 30 ps inner
       window, FLL again only outside the 62.5 ps outer window.
     - None yet. The PFD and its window flags are built; the handover sweeps wait for the model, and
       the loop bench's whole-deck run, which prints the flags, does not run yet.
   * - 4
     - A relock that starts at the detector's null (half a VCO period) has no restoring force and
       does not settle in time.
     - high
     - The FLL is engaged first on wake, so the sub-sampling loop starts inside the inner window.
     - None yet (model relock sweep).
   * - 5
     - One count in 256 reference cycles is 31.25 MHz, so a kept band can sit with only a few MHz of
       tuning left.
     - high
     - 4096-cycle counts at 0.4 and 0.8 V must bracket 8 GHz with 20 MHz to spare; loss of lock that
       the FLL can't clear within 10 us restarts calibration.
     - None yet (logic bench).
   * - 6
     - A 4 MHz crossover with the zero at f_c/4 and the pole at 4 f_c gives a 6.1 MHz closed-loop
       bandwidth, and the gain spread exceeds what plus or minus 30% allows.
     - high
     - Bandwidth is the closed-loop -3 dB frequency, f_c is set near 2.6 MHz, K_VCO is counted 0.1 V
       either side of the lock voltage.
     - None yet (model bench).
   * - 7
     - A release from a reference-clocked kit flip-flop lands on an undefined VCO edge at some corner.
     - high
     - Two CML flip-flops on the main 1.6 GHz output synchronise the request, and the chain starts
       from the next main toggle edge.
     - Divider bench, code changes at request times stepped by T_vco/8 (written; it does not run to
       the end yet).
   * - 8
     - At 0.44 mA a gate the clear path has no margin; at 0.9 mA with the chain running, power is
       about 127 mW.
     - medium
     - Clear-path gates sized from the slow-corner delay table, chain powered down once the copy
       runs, power budget 80.8 mW.
     - The divider bench is written to print clear_hold_ps and clear_release_ps, and the loop bench
       power_mw, but neither runs to the end yet (pending clock_duty, power).
   * - 9
     - The transistor loop may not fit its run time.
     - high
     - The loop's CPU time is measured at its first run; above 30 minutes a corner the two-run
       substitute takes its place.
     - Loop bench prints the CPU time of each run; the two-run substitute stands in (pending
       full_transistor_settling).

2. Second review
================

A second reading of the plan and the specification raised five more cases, again without simulation.
Each was run against the blocks as built where a block could show it; the table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - With 130 MHz a band over 0.3 to 0.9 V, 0.4 to 0.8 V covers only about 87 MHz; after 20 MHz of
       margin at each end, a part whose bands straddle 8 GHz 90 MHz apart has no band that brackets it,
       and calibration fails.
     - high
     - The varactor was widened to ten AC-coupled sg13_lv_nmos units a side: K_VCO is 379 to 563
       MHz/V over the bands at typical, and 0.4 to 0.8 V covers 182 to 252 MHz a band against 164 MHz
       needed (97 MHz widest spacing, 40 MHz of margins, 27 MHz of drift). At the slow corner it covers
       only 135 to 149 MHz (bands 11 to 14, by-hand run), so the case stays open there (pending
       band_coverage_slow).
     - VCO bench, per-band kvco_mhz_per_v_bN at every corner.
   * - 11
     - In standby the reference runs while the divided clock does not, so the PFD wakes with up set and
       can read a small lead as a full-period lag, driving vtune to a rail.
     - high
     - pfd has a reset port that clears and holds both flip-flops; the wake sequence (hold it until midway
       between reference edges after the dividers are released) belongs to the logic.
     - None yet: the logic, the model and a wake bench are not built (pending standby_wake).
   * - 12
     - A kept band cannot follow the temperature range after calibration, because series coil loss
       alone moves the tank 45 MHz from -40 to 105 C.
     - high
     - The varactor's gate bias comes from a 1.3 x VBE multiplier that tracks the varactor threshold,
       which cut the drift of one band at fixed vtune from about 105 MHz to 19 to 27 MHz between -40
       and 105 C (typical process, by-hand run); at typical that fits inside the margin above. The keep
       margin of the calibration is not yet set from it, because the logic is not built.
     - A by-hand run of one fixed band across temperature; no bench row yet (pending
       temperature_tracking).
   * - 13
     - Duty and strobe rows are judged on the schematic, with no layout, extraction or configuration
       of kind analog planned.
     - high
     - Not built yet. The drawn divider, its analog configuration and the extracted divider in the loop
       are on the pending list, and both rows are reported as schematic figures until then.
     - None yet (pending divider_layout, analog_configuration).
   * - 14
     - vtune is held only on the filter capacitors in standby, so a long standby droops it without
       bound and relock can exceed 1 us while a 1 ms droop bench still passes.
     - medium
     - Open. The loop filter's own leakage at 105 C was measured at 1 to 6 mV/ms (slow and typical
       processes at 105 C); a stored code and a fine ladder DAC driving the filter in standby are not
       built.
     - None yet (pending standby_droop).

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
     - Logic bench case cold_start_counting_stops_in_reset, whose model gives no FLL edge while the
       divider is in reset (model with the RTL).
   * - 3
     - With both pumps on, the FLL and the sub-sampling detector balance at a false point near 100 ps.
     - high
     - One pump at a time: FLL first with the gm pump gated off, handover inside the 30 ps inner
       window, FLL again only outside the 62.5 ps outer window. The FLL stays on for 96 cycles after
       the inner window has held for 8, so that its last pulses leave no frequency step at handover.
     - Logic bench handover cases with the lock point's offset at plus and minus 10 ps and the windows
       25% wide and narrow, from eight VCO start phases, and a case that every handover follows at
       least 104 clear FLL cycles, at each corner's parameters (model with the RTL).
   * - 4
     - A relock that starts at the detector's null (half a VCO period) has no restoring force and
       does not settle in time.
     - high
     - The FLL is engaged first on wake, so the sub-sampling loop starts inside the inner window.
     - The model's relock row, swept over 32 starting phases a VCO cycle with exactly half a period
       included and the held error of both signs, and the logic bench's wake at the detector's null.
   * - 5
     - One count in 256 reference cycles is 31.25 MHz, so a kept band can sit with only a few MHz of
       tuning left.
     - high
     - 4096-cycle counts at 0.4 and 0.8 V must bracket 8 GHz with 20 MHz to spare; loss of lock that
       the FLL can't clear within 10 us restarts calibration.
     - Logic bench cases with bands 60, 64 and 68 MHz off either way; the RTL restarts calibration
       when no relock comes within 3200 reference cycles.
   * - 6
     - A 4 MHz crossover with the zero at f_c/4 and the pole at 4 f_c gives a 6.1 MHz closed-loop
       bandwidth, and the gain spread exceeds what plus or minus 30% allows.
     - high
     - Bandwidth is the closed-loop -3 dB frequency, f_c is set near 2.6 MHz, K_VCO is counted 0.1 V
       either side of the lock voltage.
     - The model's bandwidth row at every corner, from the block runs of the model bench.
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
     - The divider bench prints clear_hold_ps and clear_release_ps at every corner and seed, and the
       loop bench's whole-deck check run gives 70.39 mW at typical (schematic, loop bench at each
       corner); the divider's own rows are still open (pending clock_duty, strobe_delay).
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

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 130 MHz a band over 0.3 to 0.9 V, 0.4 to 0.8 V covers only about 87 MHz; after 20 MHz of
       margin at each end, a part whose bands straddle 8 GHz 90 MHz apart has no band that brackets it,
       and calibration fails.
     - high
     - The varactor is six AC-coupled sg13_lv_nmos units a side, and its gate reference is the mean of
       a VBE multiplier and a VGS multiplier, so that its steepest region sits near 0.6 V at every
       corner. The least coverage margin (span from 0.4 to 0.8 V less the widest spacing, two keep
       margins and 4 MHz of count error) is +82.4, +29.5 and +133.5 MHz at typical, slow and fast.
     - VCO bench, row vco_coverage_margin at every corner (schematic).
   * - 2
     - In standby the reference runs while the divided clock does not, so the PFD wakes with up set and
       can read a small lead as a full-period lag, driving vtune to a rail.
     - high
     - The logic holds the PFD in reset and the FLL pump off on wake, releases the dividers on a
       reference edge and lets the PFD go on the following falling edge, midway between reference
       edges.
     - Logic bench cases relock_from_standby at each corner's parameters (model with the RTL). The
       transistor wake run at typical is not built (pending standby_wake).
   * - 3
     - A kept band cannot follow the temperature range after calibration, because series coil loss
       alone moves the tank 45 MHz from -40 to 105 C.
     - high
     - The varactor gate reference tracks about 1.4 times the varactor threshold. The lock band drifts
       12.9, 15.2 and 14.9 MHz from -40 to 105 C at fixed vtune (typical, slow and fast processes),
       so the keep margin stays at 20 MHz (drift plus count error is below it).
     - VCO bench figures drift_mhz and keep_margin_mhz at every corner (schematic).
   * - 4
     - Duty and strobe rows are judged on the schematic, with no layout, extraction or configuration
       of kind analog planned.
     - high
     - Not built yet. The drawn divider, its analog configuration and the extracted divider in the loop
       are on the pending list, and both rows are reported as schematic figures until then.
     - None yet (pending divider_layout, analog_configuration).
   * - 5
     - vtune is held only on the filter capacitors in standby, so a long standby droops it without
       bound and relock can exceed 1 us while a 1 ms droop bench still passes.
     - medium
     - vtune_dac, an 8-bit rppd ladder over 0.3 to 0.9 V, holds the filter through the preset switch
       for the whole of standby, with no follower. Its held vtune drifts 0.0003 to 0.0044 mV/ms, and
       relock is judged from the held error (DAC step, comparator offset, ladder drift and VCO drift)
       that no standby time changes.
     - vtune_dac bench rows at every corner, and the model's relock row.

3. Review of the amended plan
=============================

After the first loop the plan was amended for the standby DAC, the pump code range and the CI
budget, and read once more against the specification. The five findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The plan still set the pump codes and spur allowance for K_VCO near 200 MHz/V, while the built
       VCO gave 333 to 681 MHz/V; at 681 MHz/V the crossover would reach 4.3 to 8.9 MHz and the spur
       allowance was 10 dB short.
     - high
     - The measured range is used throughout. After the VCO's coverage fix K_VCO at the lock point is
       645, 738 and 792 MHz/V (slow, typical, fast). The pump code rule is centred on 606 MHz/V, the
       middle of the spread that the calibration counts, with codes spaced by 2^(1/12), and the spur
       allowance at 792 MHz/V is 8.1 mV of ripple. The table now steps a ninth of an octave centred
       on 568 MHz/V, so that it reaches every K_VCO a kept band shows (finding 23).
     - VCO bench kvco_lock_mhz_per_v at every corner, the model's bandwidth row, and the spur bench
       (not built yet, pending spur_bench).
   * - 11
     - The keep rule leaves no band for part of the frequency grid at the lowest K_VCO and widest
       spacing.
     - high
     - The band plan now meets the span at every corner (case 1 of the second review).
     - Row vco_coverage_margin at every corner, and the logic bench's cold starts at each corner's
       fitted parameters.
   * - 12
     - The held error left out the comparator's offset and the VCO's drift over a standby entered at
       105 C and left at -40 C, so the sub-sampling loop could start past its null.
     - high
     - The model's relock sweep takes the held error as the DAC step, the comparator offset, the
       ladder drift and the VCO drift, both ways; the comparator is auto-zeroed; the FLL hands over only
       after the inner window has held for 8 reference cycles.
     - Model row relock over 64 cases a corner, and the logic bench's wake cases at the detector's
       null with the full held error.
   * - 13
     - A follower on vtune_dac has no headroom at 1.14 V, and an op-amp follower at -40 C has no input
       pair that works over the preset range.
     - high
     - The ladder holds the filter directly through the preset switch, and the comparator is an
       auto-zeroed switched-capacitor one with no input common-mode range.
     - vtune_dac bench at every corner. At the fast corner its comparator still decides a 1 LSB
       difference wrongly (pending dac_comparator_decision).
   * - 14
     - The CI budget is tight once the benches work.
     - medium
     - The budget stays at 150 CPU-minutes, which .ci/run prints. The settling run stops by count
       once two 40-cycle windows drift less than 2 ps/us (cap 320 cycles), block runs for the model
       are cut to about 2 to 4 minutes a corner, and longer sweeps are make targets.
     - The CPU figure that .ci/run prints: 285.8 CPU-minutes in the clean-clone run, over the
       budget, most of it the thirty divider runs and the loop bench (pending divider_cpu).

4. Review of the release, lock count, standby and loop gain amendments
=======================================================================

After the third landing the plan's strobe release, lock condition, standby states, keep rule and loop
gain were amended, and the amended plan was read once more against the specification, by reading,
arithmetic, a half-cycle event model of the divider and an AC run of a pass-switch crossbar. The
table gives the five findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Taps half a VCO cycle apart give only three distinct strobe delays, because a released copy
       changes state only at its counted edges, once a VCO period.
     - high
     - A ten-latch chain with five taps one VCO period apart on one clock phase, after latches 2, 4,
       6, 8 and 10.
     - None yet. The chain was built in a rebuild of the divider that is not adopted (design failure
       notes 4.14 to 4.19, pending divider_release), so strobe_delay stays open.
   * - 16
     - With the copy's reset made only of the release gate, the copy is unforced at DC and released
       during cold start, and an unpowered CML tap has both outputs at vcc.
     - high
     - The copy's reset is the release pulse ORed with a hold from the logic, asserted at DC and
       through cold start, acquisition, standby and every parity change; each tap has a keeper.
     - The logic bench checks every cycle of every case that strobe_hold is high at reset, through
       calibration, acquisition, standby and code changes, and that the request follows the hold's
       fall (model with the RTL). The divider side is in the rebuild that is not adopted.
   * - 17
     - The pump table was off centre and the loop gain's spread over its budget, so the bandwidth
       reached 4.9 to 6.0 MHz.
     - high
     - The table is centred on the K_VCO that calibration counts, with A_s taken at 1.20x, and
       bandwidth is judged at the calibrated lock point.
     - loop_bandwidth at the calibrated lock point and every kept band: 3.25 to 4.50 MHz over the
       three corners, 15.6% from the nearer limit (model bench, design failure note 5.19).
   * - 18
     - The keep margin and the coverage rule differed, so a VCO that just met the rule left holes
       between bands and about 7.5% of parts ended in cal_fail.
     - medium
     - One rule, stated once in tools/plan/generate.py: a band's span from 0.4 to 0.8 V at the
       lowest slope must reach the widest spacing plus twice the keep margin of 13 counts
       (25.4 MHz). The RTL, the model and the VCO bench take it from the generated files.
     - make test-plan checks the generated files; vco_coverage_margin under the one rule is 75.6 MHz
       at typical (VCO bench, schematic).
   * - 19
     - A stopped divided clock goes unreported, because the lock count lives in the divided clock's
       domain and a stale 256 is read.
     - medium
     - The count is cleared from the reference domain at each window's start and read at a fixed
       time after its end; a missing or wrong count is loss of lock.
     - Logic bench cases loss_of_lock_divided_clock_stopped and
       no_lock_divided_clock_never_started_after_wake (model with the RTL).

5. Review of the built design at its third landing
===================================================

The landed design was then read block by block, and its benches and model were run in copies. The
table gives the eight findings, each shown by such a run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The strobe copy was never released cleanly: its reset node sat within 44 mV of the clock's
       high level because the tap tail was starved through a pmos decode stack, and with that mended
       three of seven slow seeds ran a whole VCO cycle off, because the release was an RC node.
     - high
     - Release as section 2.3 of the plan now has it, timed by the selected tap's VCO edge.
     - None yet. The rebuild of design failure notes 4.14 to 4.44 is not adopted (pending divider_release and
       strobe_delay).
   * - 21
     - The AC-coupled receiver drifted to its trip point after a static input, went blind for 2.4 ns
       and then crept by 100 ps, and the pair of receivers differed by 3.05 ps sigma.
     - high
     - A receiver with a defined rest state, sized from separate parallel instances for the matching
       budget of the plan's section 4.6.
     - The receiver bench prints the rest state, the common-mode step and the pair figures. Two
       DC-coupled receivers, an edge-coupled one with a latch and an AC-coupled one without its
       cross-coupled pair missed their matching and were not adopted (design failure notes 6.21 to
       6.43, pending receiver_duty).
   * - 22
     - The divider bench's own start and slot starts set the duty figure (76% to 52% settling at
       slow, one 25 to 46% cycle at each slot start).
     - medium
     - Duty is judged after the receiver has settled and away from code changes, and no tail is
       switched in the release path.
     - None yet. The landed divider bench still judges duty across its slot starts (pending
       clock_duty).
   * - 23
     - Good parts ended in cal_fail when a kept band's K_VCO taps landed on its flat top and the
       count fell outside the pump table.
     - high
     - A K_VCO outside the table means the band is not kept and the next band is tried, and the
       K_VCO taps stay inside 0.4 to 0.8 V.
     - Logic bench band_grid_sweep at every corner (41 of 41 grid positions lock, none ends in
       cal_fail) and pump_table_reach (codes 1 to 14 reach counts 34 to 99 against the 36 to 94 that
       kept bands show), model with the RTL.
   * - 24
     - Lock was declared with no divided edges, because the PFD's flags reset to inside.
     - high
     - The flags read as set until a comparison has completed (pfd.spice and the model), and lock
       needs a 256-cycle count of 256 plus or minus 1, repeated every 4096 cycles.
     - A by-hand PFD deck at three corners shows both flags set until the first comparison; logic
       bench cases no_lock_vco_held_off_at_wake and no_lock_dividers_held_after_calibration.
   * - 25
     - Standby was honoured only from lock.
     - high
     - Standby from every state; from any state but lock nothing is stored and the wake starts a
       full calibration; a withdrawn request returns to lock; pin and register are ORed.
     - Logic bench standby cases in every state, a store withdrawn after 10 and 700 cycles, and pin and
       register in both orders (model with the RTL).
   * - 26
     - The model was judged at a lock point the part never uses, and the fast bandwidth fell to
       3.00 MHz at the logic's own lock point.
     - high
     - Bandwidth, jitter and relock are judged at the calibrated lock point and the worst kept band.
     - The model bench prints bandwidth, jitter and relock at the calibrated band and every kept band
       and judges the worst (design failure note 5.16).
   * - 27
     - Relock rested on a PFD offset that left out the divider chain and on a nominal DAC offset.
     - high
     - The offset is measured through the divider chain at each corner, relock is judged at both ends
       of the plus or minus 10 ps budget, and the DAC's held error takes its 3-sigma mismatch
       figures.
     - Relock at -10 ps, the measured offset and +10 ps with the held error of
       bench/model/dac_mismatch.txt, which holds ten-seed figures of the ladder from vdd (design
       failure notes 10.10 to 10.14). The offset through the divider chain is row 29's.
   * - 28
     - The VCO's varactor reference and tail bias were off in standby, so it woke 123 MHz off its
       held curve.
     - high
     - Oscillator bias stays on in standby and only the tails switch.
     - Model bench wake run, row vco_wake_return, at every corner.
   * - 29
     - Windows centred without the chain's delay or the hold's half period; lock point 20 to 40 ps
       off.
     - high
     - Divider clocked on the VCO's falling crossings; corner-tracking delay in the PFD's reference
       input.
     - Row pfd_lock_offset at every corner.
   * - 30
     - Documents gave no reference duty or bandwidth definition, and called the slow-cold crossing
       not run.
     - medium
     - README states 50% duty and why, the closed-loop -3 dB definition, and the crossing's
       failures.
     - README and pending corner_crossings.
   * - 31
     - The wake was read against a run with the same slow drift. The varactor reference returned
       over a microsecond.
     - high
     - Wake read against its own end. A follower drives the varactor reference.
     - Row vco_wake_return and relock at every corner.
   * - 32
     - Windows centred on a one-way stepped run; lock point 5 to 9 ps off the steady centre.
     - medium
     - Windows read at steady offsets; wider MIM in the reference delay.
     - Rows pfd_lock_offset, pfd_steady_flags at every corner.
   * - 33
     - Loop bandwidth at ff, 1.26 V, 105 C over the 5.2 MHz ceiling; documents read that crossing
       as not run.
     - high
     - None yet; documents state the failure.
     - None yet; pending corner_crossings.

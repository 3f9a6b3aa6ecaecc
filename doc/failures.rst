..
   failures.rst  design failures met, with cause and fix

===============
Design failures
===============

Each entry is a failure met while designing or bringing up letdiv, with its cause and the fix that
was made. Figures are from the schematic at the corner named.

1. Sampler and pump
===================

1.1 Held common mode collapsed
   The held common mode fell to 0.06 to 0.1 V at typical, so the off switch leaked on the troughs of
   the carrier. Cause: charge injection of the sampling switches. Fix: half-size dummy switches on the
   hold nodes, clocked late.

1.2 Gated transconductor gave the wrong gain
   With the gm pump gated by ref inside its 150 to 300 kohm degeneration, the charge per cycle was
   1.3 to 1.5 times the DC gm, because the degeneration's RC (about 1.5 ns) is comparable to half a
   reference period. Fix: the pump's inputs take the held value while ref is low and keep it while the
   sampler tracks, so the transconductor runs continuously at half the plan's gm (1.65 uS at the middle
   code) and delivers the same average current, independent of the reference duty.

1.3 Offset from common-mode steps
   Gating at the pair's sources turned common-mode steps into a -180 nA output offset through unequal
   mirror paths. Fix: the degeneration stays connected and the pair's gate common mode stays steady.

1.4 Mirror gain moved with corner
   The lv nmos output mirror's gain moved 5 to 7% between corners with its drain voltage. Fix: cascodes
   biased from a replica of the load voltage.

1.5 Switches in the degeneration turned off
   With a ref switch at each end of the degeneration, the switches turned off as a source node fell to
   0.4 V. Fix: transmission gates, later removed by fix 1.2.

1.6 Standby leakage onto vtune
   The isolation switch's pmos junction leaked 0.5 nA onto vtune and the pump node drifted to a rail in
   standby. Fix: a small pmos with its drain facing vtune, and the pump node parked on tap6 while hold is
   high.

1.7 gm pump operating point had no solution with enable high
   While ref is low the pump's input switches join the pair gates to the sampler's hold capacitors, a
   node with no DC path, so the closed loop's operating point failed gmin and source stepping and fell
   back to ngspice's transient operating point, which drops the vtune preset. Fix: two long, weak pmos
   tie the gate nodes to the cascode bias.

1.8 gm pump took 70 ns to start, with the wrong sign first
   In the closed loop the phase did not move for about 60 ns after the pump was enabled. Disabling
   starved every branch, so on enable the 300 kohm degeneration, the load diodes and the up-mirror
   gate charged from zero, and the source path ran ahead of the two-mirror sink path. Fix: the core
   stays biased while disabled and only drain switches cut the output; the sink comes straight from a
   mirror through a cascode and the up mirror is smaller. The output now settles to 5% in 8 to 12 ns.

1.9 Pump gain set for the old K_VCO
   The VCO's coverage fix raised K_VCO at the lock point to 645 to 816 MHz/V, and the model's
   bandwidth came to 6.2 to 6.5 MHz with the pump as drawn. Fix: the pair's load diodes were widened
   so that the mirrors take 1/15.1 of the pair current, which puts code 7.5 near 1.05 uS for the
   table centred on 606 MHz/V. The output now settles 14 ns after enable (8.8 ns before).

1.10 Twelve code steps an octave fell short of the kept bands
   Codes 1 to 14 took K_VCO counts of 42 to 92, while kept bands count 36 to 94 over the corners
   (logic bench, pump_table_reach cases), and three series segments already missed their own
   twelfth-octave rule by up to 4.3% at fast (DC sweep of the held input, schematic). Fix: the table
   steps a ninth of an octave and is centred on 568 MHz/V, so codes 1 to 14 take 34 to 99. Series
   resistance can follow a ninth of an octave over three bits only within 1.8% before any corner
   spread, so code 2 now narrows the load diodes and code 3 adds output mirrors, and two segments
   serve codes 0 and 1. Every code lies within 1.8% of the rule at its corner's centre at typical,
   slow and fast (model bench pump runs), and the centre stays near 1.06 uS at typical. The loop
   gain's quantisation grows from 2.9 to 3.9% either side.

1.11 Switched diode slowed the pump while unused
   With the added diode's drain left floating while code 2 is high, its gate load in the triode region
   dropped the pole on the diodes from 93 to 61 MHz and the pump's response at code 7 from 46 to 38
   MHz (AC sweep of the held input, typical, schematic). Fix: a pmos ties the unused diode's drain to
   vdd, so it stays saturated, at a cost of 6.7 uA a side from vdd. The pole on the diodes is then
   72 MHz and the response at code 7 is 42 MHz.

2. Bias
=======

2.1 Core ran at four times its current
   A PMOS-input error amplifier driving the PMOS bias line could not reach the 2.3 V it needed. Fix:
   the amplifier was dropped for a self-biased cascoded core (fix 2.6).

2.2 Operating point on an unstable equilibrium
   A sign error in that amplifier went unnoticed because the DC operating point converged onto the
   unstable state. A supply-ramp transient never started, which showed it. Fix: pair swapped, later
   replaced by fix 2.6.

2.3 Start-up released too early or deadlocked
   A start-up that sensed the core's diode node released before the amplifier had tail current, and
   one that sensed the amplifier output deadlocked at the fast corner. Fix: the start-up senses
   mirrored currents of both the PTAT core and the constant-gm cell and releases only when both run.

2.4 rf_enable disturbed the core
   A pass switch joining the output gate line to the core dumped seven gates' charge into it when
   rf_enable rose, and the core took 1.5 us to recover. Fix: the 3.3 V outputs have their own 20 uA
   master.

2.5 Ladder drifted with temperature
   The first 0.9 V reference drifted +1 mV/K, and its follower 25 mV over temperature because its two
   devices carried PTAT and flat currents. Fix: resistors retuned by sweep, and the follower moved to
   weak inversion with the resistor absorbing its offset.

2.6 Operating point failed at several corners
   gmin and source stepping found no path through the amplifier loops, and the transient fallback
   stopped on NaN in self-heating nodes. Fix: an amplifier-free cascoded PTAT core, mirror level
   shifters, and self-heating off in the four microwatt bias transistors.

2.7 Leakage after disable
   After enable fell, the 1.2 V outputs leaked about 0.3 uA for microseconds from slowly decaying gate
   nodes, and the rf level shifter drew 0.5 uA with enable low and rf_enable high. Fix: pull-downs on
   the two NMOS gate lines, and the shifter gated by a NAND2 and a series device.

2.8 Start-up took 190 to 240 ns
   The enable level shifters (L = 10 um) held the core off for 20 ns, the start kick was weak, and a
   20 uA master slewed about 4 pF of output gates. Fix: L = 2 um, a 2/0.45 um kick and a 100 uA
   master at the same current density. The bias bench now gives 165, 196 and 149 ns at typical, slow
   and fast from a 2 ns supply ramp, with the current outputs at 39 to 112 ns.

2.9 Bias bench final values corrupted
   The last time step's source current jumps by 5%, and trap rings on ib_gm at fast. Fix: gear
   integration, the final value averaged over the last 100 ns, and the last 2 ns left out.

2.10 Zero-current state ruled out only through the start-up (open, not adopted)
   This note concerns the rebuilt divider's bench of notes 4.31 to 4.44 and a bias block with XMS7,
   neither of which is in the product. The core leaves its zero-current state only while XMS1 holds
   start high, and XMS1 gives at most 0.32 uA at slow. With shunts of 10 kohm, 100 kohm and 1 Mohm
   on every node, operating-point copies of the divider bench came to states with XQ1 off, its base
   below 5 mV, start at 1 to 117 mV and en_h at 0.04, 0.30 and 1.51 V (divider bench, schematic,
   slow, seed 2, op only, by hand, with a first 0.15/80 um XMS7). XMS7, a 0.15/160 um pmos from vdd
   into XQ1 that is on while enabled, gives 18 to 51 nA over the corners, so that the core has no
   zero-current state at DC. With the kicks XMS5 and XMS6 disconnected and a 2 ns supply ramp,
   ib_divider stayed at 0.4 nA for 60 us without XMS7, and with XMS7 alone it passed 28 uA at 31.3
   us and settled at 56.4 uA (bias bench deck by hand, schematic, slow, 60 us transient). XMS7 thus
   starts the core by itself, slowly, and the kicks still set the start-up time. The outputs rose by
   0.20, 0.11 and 0.33% (ib_divider 50.36, 56.38 and 44.55 uA), tap9 by 0.34, 0.23 and 0.48 mV and
   ib_gm not at all, and start-up took 171.1, 202.5 and 153.4 ns against 162.9, 193.8 and 145.4 ns
   before (bias bench, signoff sim, schematic, typical, slow and fast). The oscillator, model, loop
   and vtune_dac rows were not run again with it.

   Removing that state did not give the divider bench its operating point. Op-only copies of the
   slow and typical signoff decks (divider bench, schematic, same options, by hand) reached it at
   slow seeds 6 and 8 by true gmin stepping and at typical seed 9 by dynamic gmin stepping, and
   fell back at slow seeds 1 to 5, 7, 9 and 10 and typical seeds 3 and 8, each within 18 to 23 s.
   Without XMS7 all thirteen fell back. The signoff run agreed. Slow seeds 6 and 8 reached the
   operating point by true gmin stepping and ran in 122 and 119 s of wall time, with 52.22 and
   51.80% duty and no strobe figure, because the copy gave one rising edge in the window of code
   0. The other eight fell back and stopped with a time step too small within 24 to 35 s, and the
   ten runs took 464 s of CPU (divider bench, signoff sim, schematic, slow, seeds 1 to 10, three
   runs at a time). Probes on the op-only copies give each deck's result at slow, seed 1 unless
   named. Rows that do not say otherwise hold XMS7 of 0.15/80 um.

   ==============================================================  ==========================
   Deck                                                            Operating point
   ==============================================================  ==========================
   XMS7 of 0.15/80 um, seeds 1 to 3                                fallback
   XMS7 of 0.15/10 um                                              fallback
   XMS7 of 0.15/80 um and a like pmos into gmn                     fallback
   ideal 0.1 or 1 uA into ncas, no XMS7                            fallback
   ideal 30, 100 or 300 nA from pbias to vss, no XMS7              fallback
   ideal 1 uA from pbias to vss, no XMS7, seeds 1 to 4             true gmin at seed 1 only
   en_h and rf_h from vcc, seeds 1 to 3                            fallback
   start or gmp held at its operating value                        fallback
   pout, ncas or pbias held at its operating value                 true gmin
   pbias held at the value of seed 1, seeds 2 to 4                 gmin at each seed
   divider's ibias from an ideal 50 uA, ib_divider on 20 kohm      true gmin
   XMS1 of 0.15/2 um, seeds 1 to 4                                 true gmin at each seed
   XMS1 of 0.15/2 um, XMS2 and XMS3 4 um wide, seeds 1 to 3        true gmin at seed 1 only
   ==============================================================  ==========================

   The stronger XMS1 leaves start at 0.14 to 0.54 V with its kicks partly on, so it is no fix.
   With en_h and rf_h from vcc, shunts of 100 kohm and 1 Mohm on every node left the core on,
   with pbias at 1.28 and 1.84 V, and 10 Mohm fell back (seed 2). The core is then on along the
   path and the solver still fails, so a unique DC state of the bias block is not enough. The
   bench converges once the core's current is held, at any of pbias, ncas or pout. Open.

3. Oscillator
=============

3.1 Varactor Q of 2 to 4
   One large rfmode varactor had a Q of 2 to 4, because the kit's gate-resistance offset applies once
   per instance. Fix: ten 10 um instances a side, Q about 10.

3.2 Varactor stuck in inversion
   With its gate biased from the tail mirror's diode (1.44 V) the varactor exceeded 1.32 V and tuned
   only 110 MHz. Fix: a separate gate reference near 1.0 V.

3.3 Band drifted 105 MHz over temperature
   A gate reference from an lv stack on a PTAT current moved -0.3 mV/K while the varactor threshold
   moves about -1 mV/K. Fix: a 1.3 x VBE multiplier, drift 19 to 27 MHz from -40 to 105 C.

3.4 Operating points failed and NaN at 105 C
   Two of 32 band runs failed their operating point after a start from .ic, and the VBIC temperature
   limiter gave NaN at 105 C. Fix: a start-up kick, nodesets and an explicit op before each transient;
   self-heating off in the oscillator's npn13G2.

3.5 Fast-corner range too high
   Corners shift the range by +6.3% (fast) and -5.6% (slow), leaving fmin only 17 MHz under 7.8 GHz at
   fast. Fix: the bank grown 3.7% and the range re-centred (fast fmin 7.717 GHz, slow fmax 8.290 GHz).

3.6 Limiter VCE over 1.5 V
   A DC-coupled limiter after the divider-branch followers would have seen 1.6 to 1.75 V VCE. Fix: AC
   coupling with the bases 0.25 V below vcc.

3.7 Slow-corner band coverage short
   At ss and 105 C the steep part of the varactor's C-V curve sat below 0.4 V, because the VBE
   multiplier that biases the varactor gate ignores the MOS threshold's process shift. Band 0 covered
   99 MHz from 0.4 to 0.8 V and the coverage margin was -71 MHz. Fix: the gate reference is the mean
   of the VBE multiplier and a 2.85 x VGS multiplier on an lv nmos of the varactor's length, and a
   sixth varactor device a side. The least margin is now +29.5 MHz at slow (VCO bench).

3.8 Drift split by process
   A reference tracking three times the threshold drifted 33 MHz at slow (rising with temperature)
   and 23 MHz at fast (falling). Fix: the mean with the VBE multiplier, about 1.4 times the
   threshold, which gives 12.9 to 15.2 MHz over -40 to 105 C on the lock band (VCO bench).

3.9 VCO bench over its CPU budget at fast
   With four vtune points a band the bench took 399 s at fast, because each tran repeated the
   gmin-stepped operating point after an explicit op. Fix: no separate op, and eight periods from
   1.4 ns in a 2.8 ns run. The temperature runs set option temp after reset, because reset restores
   the deck's own temperature.

3.10 Tuning curve lost in standby (fixed)
   The varactor gate reference and the tail gate took their current from ib_vco, which the bias
   block switched off with rf_enable. In standby the reference fell to 0 V, and after a wake it
   recovered through about 0.16 Mohm over microseconds. In the model bench's wake run at typical the
   tank did not swing until 50 to 65 ns after rf_enable, then ran 122.6 MHz above its steady curve
   100 to 120 ns after it, and relock read 1321.9 ns. Fix: ib_vco and ib_buffer are mirrored from
   the PTAT core, which stays on in standby, and the VCO and vco_buffer switch only their tails with
   rf_enable. The switched tails step their mirror gates at a wake, so both gate filters have twice
   the capacitance at half the resistance, with the same pole. Two earlier fixes were dropped. An
   always-on master for ib_vco alone left the buffer on the switched master, whose bias came up 30
   to 90 ns after rf_enable, and the VCO 4.1 MHz off at slow. A second master for both outputs,
   with a faster rf_enable shifter and a dummy load that held the switched master's drain up in
   standby, lost the bias block's operating point in the filter, sampler and VCO decks at typical. The VCO now sits 0.28, 0.26 and 1.49 MHz from its steady curve
   100 to 120 ns after a wake, and relock reads 818.8, 853.2 and 987.5 ns at typical, slow and fast
   (model bench, signoff sim, schematic).

3.11 Varactor reference slow after a wake (fixed, fast relock open)
   The varactor gates draw charge from their reference when the tank starts, and the reference, the
   mean of two shunt references through 0.32 Mohm each way, returned it over about a microsecond.
   Read against the same run 1000 to 1040 ns after rf_enable, the tank at typical ran 2.71 MHz high
   100 to 120 ns after a wake and relock read 1137.5 ns (model bench, signoff sim, schematic). Fix:
   a unity-gain follower (hv pmos pair on a 36 uA tail, 1 pF at its output) drives vref from the
   mean. The tank now sits 0.06, 0.21 and 0.92 MHz from its settled frequency 100 to 120 ns after a
   wake, and relock reads 834.4, 856.3 and 1003.1 ns at typical, slow and fast (model bench, make
   model-params, schematic). At fast the tail switch's step pulls ngate down about 83 mV at a wake
   and the tank runs about 1 MHz low from 50 to 150 ns (by-hand wake run), which keeps relock 3.1 ns
   over its limit at the +10 ps end of the PFD offset budget. Three other changes were tried and
   left out. A tail gate filter of 4.7 pF in place of 1.2 pF cut the step to 30 mV and gave relock
   of 993.8 ns at fast, but left ib_vco moving 7.1 mV at the end of the check run's 500 ns supply
   ramp at slow, so the check run's held start failed (clean-clone .ci/run). The follower's pair in a
   well tied to its tail stalled that ramp at fast (3 ns not reached in 100 s, against 150 ns in 46 s
   without the follower), so its well is on vcc. Without the 1 pF a charge step on vref rang on the
   follower's output, and gate resistors cut to a third gave no clear gain.

4. Divider
==========

4.1 Divided by 7 at the slow corner
   With one XOR on the master output, the path from the end of the clear through the toggle and the
   XOR to the counter took longer than half a VCO period. Fix: a second XOR on the toggle stage's
   master output clocks the latch that makes the clear, so its end is set by a clean clock edge.

4.2 Copy's counter glitched
   The clear's off level sat only 100 mV below the clock high. Fix: 0.4 V swing on the clear latch and
   0.5 V on the hold node.

4.3 Chain added a whole cycle
   Release-chain latches at 0.3 mA added a full cycle instead of half. Fix: 0.6 mA a latch.

4.4 Taps held the copy, main divider never left reset
   The tap pairs' collectors were swapped, and the hv nmos reset switches had their resistors on the
   source side and could not pull the static nodes down. Fix: collectors swapped back, resistors moved
   to the drain side.

4.5 Master preset weaker than the latch
   The hv preset sinks took 0.20 mA at slow and 0.38 mA at typical against a 0.4 mA latch, so the
   latch kept more than one DC state and the whole deck's operating point failed. Fix: the master tail
   is switched off during preset and the sinks let go only after it returns. Open: the off tail then
   sees 1.79 V VCE at fast (pending divider_ratings).

4.6 Floating nodes in the tap decode
   Nodes between two off lv pmos in the decode stacks had no DC path, which gave code-dependent
   operating-point failures. Fix: 550 kohm bleeds to vss.

4.7 Balanced clock at DC
   At the operating point the tank is at rest and the buffer's limiter is AC-coupled, so every clock
   pair sat half-steered. Fix: the n-side clock follower is parked while reset is high. Open: the
   divider bench still has no operating point at typical, and in the whole deck the FLL divider's
   transient stops at its first step (pending clock_duty, strobe_delay, loop_check_ran).

4.8 Divider bench had no operating point at typical and slow
   gmin and source stepping failed at every typical and slow seed and at one fast seed, and the
   transient fallback stopped at its first step on xbias.xq1. The divide-by-2.5 clocks itself through
   an XOR with its own output, so with the clock at rest it has no stable DC solution. Nodesets of the
   settled state, gmin and source options, KLU and node shunts all failed. Fix: a generator
   (bench/start/make_states.sh) ramps the bench with the clock quiet and writes the divider's node
   voltages at each corner, and the bench holds those nodes through its operating point with .ic,
   without uic, so that the bias and every other node solve with the sample's own mismatch. Every
   corner now reaches its operating point without the fallback.

4.9 A uic start from node voltages failed
   With uic the devices' inner nodes start at 0 V, and the first step failed at 33 fs on the bias
   npn13G2. Fix: .ic without uic, as above.

4.10 Holding every node left the bias settling
   With all 1062 nodes held, the bias of a mismatch sample drifted for more than 20 ns (13 mV on
   ib_divider at slow). Fix: only the divider's own nodes are held, and the bias settles in 2 to 4 ns.

4.11 Time step too small at a release breakpoint
   With 2.5 ps steps, which divide every event time, the run stopped at the slot-3 release drop with a
   step near 3e-24 s, and the default reltol stopped it on the core's npn13G2. Fix: 2.47 ps steps and
   reltol of 1e-4.

4.12 Divider rows at the fast corner
   At fast, where the bench ran before, duty spanned 48.83 to 51.59% over nine seeds, and in seven of
   them strobe_out had no edge in the window of code 0; in the other two the worst code was 260 and
   279 ps off. In the first seed strobe_out stayed high for 6 ns after the first release, then toggled
   with gaps of up to 2.5 ns. Open: the divider's redesign (pending clock_duty, strobe_delay).

4.13 Post script stopped at the first failed window
   set -e ended the post script at the first strobe window without edges, so no clear margin or
   per-code delay was printed. Fix: every measurement runs and the script fails at its end.

4.14 Rebuilt divider not adopted (open)
   A rebuild of the divider to section 2.3 of the plan was drawn up: every latch of both cores with a
   cascoded steer beside its clock pair, driven above the clock high level by reset (main) or by the
   release pulse ORed with the hold (copy), a CMOS latch on the request, the release flip-flop on the
   main output, ten chain latches with taps after 2, 4, 6, 8 and 10, one-hot decode, tap keepers, a
   polarity stage on the copy's clock with a fixed twin on the main's, and buffered outputs with
   mirrored loads (282 npn13G2, 152 MOS, 223 kit resistors after notes 4.20 to 4.28). At typical it
   now runs to its end and gives 50.47% duty, every code within 2.5 ps of k x 62.5 ps at the CML
   outputs and 60.0 ps worst at the receivers (divider bench, schematic, signoff sim, typical, no
   mismatch, 124 to 148 s of CPU on a shared machine). Its operating point still falls to the transient fallback at slow and
   fast and at most typical mismatch seeds (note 4.17), so the product keeps the landed divider and
   its start states.

4.15 Switched tail gates dragged the mirror rail
   The chain, tap, parity and preset tails first had their hv nmos gates driven by inverters fed
   from the mirror rail vgn. Each switching gate drew its charge from vgn through 45 kohm, so vgn sagged
   from 1.42 to 1.03 V within 3.5 ns and the main divider stopped when the hold fell (divider bench by
   hand, schematic, typical). Fix: every MOS tail gate stays at vgn and a 1.2 V nmos switches its
   return, with a 110 kohm bleed on each open return.

4.16 Mirror rail above the 1.2 V logic
   With 2 um of hv nmos a 50 uA unit, vgn sat at 1.37 to 1.58 V, above vdd, so the pmos of the 1.2 V
   drivers stayed on (op of the bench, schematic, three corners). Fix: 8 um at 0.5 um length a unit
   and 0.1 V of degeneration, 0.97 V at typical. A 1.9 kohm reference resistor first doubled every
   MOS tail and gave a 1.1 V release pulse; it is 3.9 kohm.

4.17 Operating point fails with the bias block at slow and fast (open)
   The divider alone, fed an ideal clock and an ideal 50 uA bias, now reaches its operating point by
   gmin stepping at typical, slow and fast, and the whole bench does at typical, but the bench still
   falls to the transient fallback at slow and fast, and at 7 of 10 typical mismatch seeds (op decks
   by hand and divider bench, signoff sim, schematic). A supply sweep from 0 to 3.135 V at slow
   converges at every 5 mV step to a sane state, so the state exists and is reached continuously
   from zero supply; dynamic gmin stepping stalls near 2e-5 S (divider alone, before note 4.22) and
   2.4e-4 S (whole bench at fast, NaN on the bias block's enable node). Three kinds of change were
   tried at slow. First, the divider's own bias: vb from an ideal source, a reference from vcc
   through 29 kohm with the bias output on a dummy diode stack or a resistor, a 10 kohm series
   resistor, a 100 kohm bleed on ibias; all fell back, while an ideal 50 uA into the divider's
   diodes converged. Second, solver options: gminfactor 2 and 3, gminsteps and srcsteps of 50 and
   200, gmin of 1e-10 and 1e-11, reltol 1e-3, abstol and vntol, KLU, pivrel 0.1 and 0.5, pivtol
   1e-20, noopiter, itl1 of 300 and 3000, and rshunt of none, 1e9 and 1e7 all fell back. rshunt of
   3e6 converged at every corner and at slow seeds 1 and 2, but it moved duty to 64.15, 68.94 and
   60.53% at typical, slow and fast (50.50% with 1e8), because the receivers' inputs are biased
   through 200 kohm. Third, 3 Mohm shunts on chosen nodes, as a probe only: on the divider's decode
   outputs slow converged and fast did not, on the bias block's inner nodes fast converged and slow
   did not, and ideal sources in place of the divider's 1.2 V logic gave slow but not fast. The
   failure moves with every small change, so no single path was found. At the supply sweep's end the
   receivers' cross-coupled pair sits balanced (pre_p = pre_n = 0.566 V), an unforced latch at its
   metastable point, and the bias block's enable shifters sit on high-impedance nodes; both are
   outside the divider. At typical seed 6 the operating point converged with the bias block's PTAT
   core at 77% of its current (44 against 57 mV across its resistor), and the divider's tails, set
   through a 6 kohm drop in its diode stack, fell further, so the main divider never divided and
   duty gave no figure (divider bench, schematic, signoff sim, ten seeds). Open.

4.18 Copy released against its own counted edge (fixed at typical)
   The release window was measured from the slot start, so it took the fall of the hold, which lets
   the copy go untimed while g is still low, for a release. Judged from 0.6 ns into the slot, after
   the hold, the pulse's fall sits 30.9 ps after and 82.8 ps before the copy's counted edges at
   typical (divider bench, schematic, signoff sim, typical). The copy no longer stops in the slot of
   code 0 (note 4.26). Open: the 35 ps on the after side, and the slow and fast corners.

4.19 Transient stops on a time step near 6e-24 s (fixed)
   The stops at the main core's clear steer and x gate came with steers saturated by 0.44 to 0.47 V
   at the operating point and with the keeper current pulling the cascode rail (notes 4.20 to 4.23).
   With those mended the typical run goes to its end at 4.93 ps steps with trap integration (36.5
   ns, 124 s of CPU), and with rshunt of 3e6 so that an operating point exists the slow and fast
   runs do too (107 and 159 s of CPU), with no time-step stop (divider bench, schematic, by hand and
   signoff sim).

4.20 Steers and cascodes saturated at the operating point
   With the cascode bases 0.37 V below vcc every active steer was 0.44 to 0.47 V into saturation at
   typical (op of the bench, schematic, npn13G2 VBC from the simulator's device listing). With the
   bases 0.12 V below vcc the steers came to 0.23 V, but the divider alone then fell back at slow,
   because the cascodes above a 0.4 V low level saturate at 105 C; at 0.08 V it failed as well and at
   0.2 and 0.29 V it converged (op decks by hand, schematic, slow). Fix: the cascode bases sit 0.2 V
   below vcc from a 1 kohm and 15 kohm divider with 1 pF, and the active steers sit at 0.32 V.

4.21 Keeper current dragged the cascode rail
   The keeper level hung from the cascode rail through 6 kohm, so the keeper sink's 0.25 mA would
   pull every cascode base down by about 1.4 V whenever the chain runs (by calculation from the 6
   kohm source of the rail). Fix: the keeper level has its own resistor and follower from vcc.

4.22 Release gate and keepers saturated
   The g pair had its bases on the latch levels and pulled the pulse node 0.55 V below vcc, so it sat
   0.63 V into saturation, and the keepers, based on the cascode rail, 0.29 to 0.45 V (op of the
   bench, schematic, typical). Fix: g reaches its pair through followers, each tap pulls the pulse
   through its own pair on shifted levels, and the keeper level is a follower one VBE below vcc, so
   it tracks the tap followers' VBE and stays 150 mV above them. That last change also let the
   divider alone converge at slow. The pairs' other sides first had resistor loads to vcc, which left
   six npn13G2 at 1.54 to 1.68 V VCE while off; they now share a diode one VBE below vcc.

4.23 xor input pairs saturated
   The xor loads hung 150 mV below vcc to lower the clock levels under the preset level, so the
   upper pairs, based at vcc, sat 0.33 V into saturation at the operating point and 0.45 V in
   operation (op of the bench, schematic, typical). Fix: the loads sit at vcc and the x and y
   followers carry the 150 mV shift.

4.24 Decode two taps off and code 7 two periods late
   With codes 1 and 2, 3 and 4 and so on sharing a tap, every even code came 250 ps and every odd one
   375 ps late at the CML outputs, and code 7 a further 250 ps, because the hold cleared g but not the
   release flip-flop's master, which kept the last slot's long request and raised g as soon as the
   hold fell (divider bench, schematic, typical). Fix: codes 0 and 1, 2 and 3 and so on share taps 3,
   4, 5, 1 and 2, and the hold clears the master as well. Every code now lies 0.2 to 2.6 ps early at
   the CML outputs (divider bench, schematic, typical, no mismatch). The strobe code table of the
   half-cycle model still holds the old pairing and must be derived again from the release on the
   main output's rising edge.

4.25 Mirrored loads not mirrored
   The bench loaded the clock pair with 3 x 3 um MIM capacitors for the FLL divider, while the divider
   gave the strobe pair a follower twin, so every code came 5 ps early at the CML outputs. Fix: the
   bench loads the clock pair with the FLL divider's own input followers at 0.1 mA and 50 fF, and the
   twin carries the same, which took the worst code from 6.08 to 2.63 ps (divider bench, schematic,
   typical).

4.26 Copy's receiver dead after the hold from power-up
   The copy was held from power-up to the first release, 4 ns, and its AC-coupled receiver then gave
   no edge for the rest of the slot of code 0, so no strobe figure was printed. Fix in the bench: the
   hold is let go from 1 ns until the first slot, so that the copy runs before its first timed
   release. In the product the hold lasts through cold start and acquisition, so the receiver's
   recovery after a long hold stays open with the receivers. The strobe figure at the receivers is
   59.0 ps at typical, because each hold and release pulse leaves the copy static for 0.8 to 1.7 ns
   and the receiver's delay has not recovered 1.3 ns later (divider bench, schematic, typical).

4.27 g against the first chain latch, at most a quarter period
   g is timed by the main divider and the first chain latch by the copy's clock, which moves by half a
   VCO period with the code's parity. g's phase against the latch's closing edges on one parity and
   on the other therefore differ by 62.5 ps of a 125 ps period, so the least of its four margins
   can't exceed 31.25 ps, short of the 35 ps asked (by analysis). At typical the margins are 28.0
   and 34.4 ps (divider bench, schematic, typical), and at slow g fell 0.5 ps before the latch
   closed, so codes 2, 4, 6 and 8 came out wrong (divider bench by hand, schematic, slow, with the
   edge-coupled receiver under development in place of the AC-coupled one). See note 4.29.

4.28 npn13G2 above 1.5 V VCE at the operating point
   At typical the vb follower sat at 2.2 V VCE and the release flip-flop's twin pairs at 1.79 to 1.80
   V (op of the bench, schematic, typical). Fix: the follower's collector hangs from a diode and the
   twins' collectors from the pairs' dump, one VBE below vcc, as the latches' clock pairs are. Open:
   the output buffer pairs at 1.51 and 1.87 V and the clock pair of the counter latch with its input
   tied high at 1.62 V.

4.29 First chain latch moved to the main's clock (open)
   The first chain latch now takes its clock from the twin followers on the main's clock, so g meets
   it at one phase on both parities, and on odd codes it is transparent together with the second
   latch, which the decode takes up by pairing codes 5 and 6, 7 and 8, 9 and 0, 1 and 2, 3 and 4 on
   taps 1 to 5. At typical every code lies within 2.4 ps of k x 62.5 ps at the CML outputs (1.9 ps
   at the receivers with the edge-coupled receiver under development), and at slow eight of the ten
   codes do, code 0 being 20.5 ps and code 4 10.2 ps off (divider bench by hand, schematic, slow
   with rshunt of 3e6). g now sits 99.7 ps after and 23.2 ps before the first latch's closing edge at
   typical and 2.0 ps after it at slow, so it must move about 40 ps against that edge to clear 35 ps
   at every corner, for example by a delay of about two gates in the first latch's clock. The
   change also cut two margins at typical: the release pulse of code 5 on tap 1 now lasts one
   half-cycle and falls 10.2 ps after the copy's counted edge, and one clear of the copy in the slot
   of code 4 fell 0.2 ps after its window closed. Open.

4.30 Operating point at fast rests on the bias block's enable shifters (open)
   With the receiver of note 6.29 in place of the landed one, the rebuilt divider's bench (the build
   before note 4.28) reached its operating point by dynamic gmin stepping at typical, with 49.996% duty
   and 1.91 ps strobe error at the receivers, and at slow, with 49.996% duty but codes 2, 4, 6 and 8
   wrong (126.2 ps), and fell back at fast there and on the build of note 4.28 (divider bench, schematic, signoff
   sim, nominal). In operating-point decks of the later build at fast, a 1 or 3 Mohm resistor from the bias block's en_h
   to vcc alone let true gmin stepping converge, as did one on en_h and rf_h together; bleeds on the
   PTAT core's nodes did not. en_h and rf_h are pulled up by a mirror pmos that carries no current
   once they are high, so they rest on leakage. A 1 Mohm rhigh keeper on each was tried only in those
   decks and is not in the product, because the divider is not adopted and every bench would have
   to run again with it. Open.

4.31 Operating point lost between the bias block and the receivers (open)
   Notes 4.31 to 4.35 and 4.37 to 4.44 concern the rebuild, run with the receiver of note 6.29 and the bias block's
   keepers of note 4.30, none of which is in the product. The divider bench of note 4.30 reached its operating point by gmin stepping at all ten fast
   seeds, but fell back to the transient fallback at typical seeds 3, 4, 7, 8 and 9 and in the
   nominal decks at typical and slow (divider bench, signoff sim, schematic, seeds 1 to 10, and
   the same decks by hand without mismatch). Operating-point copies of the deck located it. At
   typical with the bias block's divider output on 40 kohm and an ideal 50 uA into the divider,
   dynamic gmin stepping completed in 8.9 s, and with ideal currents for every block and no bias
   block true gmin stepping completed; with the receivers replaced by 1 Gohm it still fell back.
   At slow with ideal currents it fell back until the receivers were removed as well (then 7.7
   s), and with the bias block and no receivers it fell back. Ideal 5 and 15 uA into the divider
   converged at typical, so the divider solves at low bias. At typical seed 1 the receivers'
   latches rest at 0.63 and 0.59 V (clock) and 0.625 and 0.617 V (strobe), with the strobe output
   at 0.45 V, so their DC state is near the latch's metastable point, not at the input's level.
   Five changes were tried on those copies at typical, slow and fast without mismatch and at
   typical seed 9 and slow seed 8. A pull-up of 100 k, 300 k or 1 Mohm from vcc on the divider's
   bias input converged at typical and fast with 300 k only, and not at slow. An hv nmos diode and
   mirror as the divider's bias input, as the receivers have, converged at fast only. An rshunt of
   3e6 converged at the three nominal corners and fell back at typical seed 9 and slow seed 8. The
   bias block held off at time zero (enable low) converged everywhere but slow seed 8, and would
   add its 150 to 200 ns start to every run. The bias core nodesets of the DAC bench fell back at
   typical and slow. Each change to the divider also moves which seeds converge (typical seeds 5
   and 6 changed both ways with notes 4.32 and 4.33), as in note 4.17. Open: the receivers' DC
   state and the bias block's start-up state, both outside the divider. With notes 4.32 and 4.33 in
   place the operating point came by gmin stepping at all ten fast seeds, at typical seeds 1, 6, 8,
   9 and 10 only, and at no slow seed (divider bench, signoff sim, schematic, seeds 1 to 10 at each
   corner).

4.32 Main divider stalled by its own clear at fast (fixed at fast)
   In the fast run of note 4.31 the main divider gave no output edge in seeds 1, 2 and 6 and
   stopped after 3 to 5 edges in seeds 5, 8 and 10, so those runs gave no figure, and at typical
   seeds 2 and 6 it gave 33.4 and 14.0% duty. In fast seed 1 (divider deck by hand, 2.2 ns,
   schematic) the clear follower's low level sat at 2.30 to 2.38 V against 2.39 to 2.40 V for the
   counter clock's high level, because the clear latch swung 0.30 V instead of 0.4 V at -40 C. The
   clear steer then took part of the counter latch's tail in its hold phase, and the set state
   decayed every cycle. A 10 fF load on the clear node did not help (typical seed 2 stopped
   dividing, fast seed 1 stayed stalled). Loads 3.3 um long, 0.5 V of swing, let fast seeds 1, 2
   and 5 divide by hand, but the hold pair then sat further in saturation, typical seed 5 stopped
   with a time step too small at xmain.xf.xq5 at 14.0 ns, and fast seeds 2 and 6 still gave 33.4
   and 18.7% duty with clear hold margins of 0.9 and 2.2 ps (divider bench, signoff sim,
   schematic, fast, seeds 1 to 10). The swing was short because the bias block's divider current
   spreads from 34.5 to 52.6 uA over the fast seeds (6 kohm of the diode stack, 0.207 to 0.315 V
   across it in the operating points of that run), and every npn tail of the divider follows it,
   while the counter clock's high level sits a fixed shift below vcc. In seeds 1, 2 and 6 the
   clear's low level came only 0.09 to 0.15 V under that high level. Fix: the clear latch runs on
   an hv nmos tail from the mirror rail, 0.6 mA into 675 ohm, 0.4 V whatever the bias block
   gives. All ten fast seeds now divide, with 47.51 to 51.22% duty at the receivers (49.52% at
   the CML output in seed 2, the seed with the least bias current) and main clear margins of
   15.5 to 17.0 ps hold and 42.3 to 45.0 ps release once running (divider bench, signoff sim,
   schematic, fast, seeds 1 to 10, before note 4.40). Open: in the first 0.8 ns after the chain
   is first powered the main's hold margin drops to 4.9 ps (fast seed 3) and 9.6 ps (typical seed
   1), because the chain's tails switch on from the same mirror rail, and the fixed tail costs
   the operating point at typical seeds 8 and 9 (note 4.38).

4.33 First chain latch clocked through two buffers (open)
   Two CML buffers on a rail one VBE below vcc now take the main's twin clock to the first chain
   latch, so that g meets its closing edge later. With 3 fF loads they moved g by 14.5 ps (after
   86.1 and before 36.6 ps against 100.8 and 22.3 ps at typical seed 1), and with 40 fF loads by
   about 40 ps: g then clears the closing edge by 67.3 ps after and 56.1 ps before at typical seed
   6, with every code within 4.5 ps of k x 62.5 ps at the receivers and 2.2 ps at the CML outputs,
   and by 87.9 and 27.9 ps at slow seed 1, against 2.0 ps after at slow in note 4.29 (divider
   bench by hand with rshunt of 3e6, schematic). Over the seeds that ran, g clears the closing edge
   by 66.4 to 73.7 ps after and 48.3 to 56.4 ps before at typical (seeds 1, 6, 8, 9 and 10) and by
   49.2 to 56.1 ps after and 66.9 to 74.1 ps before at fast (the eight seeds whose main divider
   runs), and every code of those eight fast seeds lies within 1.4 to 8.7 ps of k x 62.5 ps at the
   receivers (divider bench, signoff sim, schematic). Open: the before margin at slow, short of 35
   ps by 7 ps in the one slow run, which no signoff run at slow could confirm (note 4.31).

4.34 Code 0 one VCO period early at typical (cause found, open)
   With notes 4.32 and 4.33 in place, code 0 lies 124.8 to 134.7 ps early at the receivers in
   typical seeds 1, 8, 9 and 10 and code 5 260 ps early in seed 1, while the other codes of those
   seeds lie within 10 ps and seed 6 gives 4.2 ps, so the strobe figure there is 117.6 to 258.8 ps
   (divider bench, signoff sim, schematic, typical). The slips move between codes with every change
   and seed. A run of typical seed 8 with the copy's latches saved (divider bench by hand,
   schematic, the divider of commit f52dfbe) shows g, the first and second chain latches and the
   selected tap on time in the slot of code 0: g rises 814 ps into the slot, the tap after latch 6
   296 ps later, as in the other codes, and the pulse falls once, 42.9 ps after a rising edge of
   the copy's x. The slip is inside the copy. In the preset state x and y are complementary, so
   after the release f clears on the next rising edge of y, and the toggle stage's master m flips
   about 37 ps later, while the counter latch s1 sets about 12 ps after the next rising edge of x,
   both one half-cycle apart. m flips 85 to 89 ps after the release and s1 sets 11.3 to 13.8 ps
   after it in codes 1 to 4 and 6 to 9. In code 0 m came 8 ps later and s1 set 0.2 ps before it,
   so m2 took s1 one y window early and the copy ran one count ahead. In steady running the same
   two edges are 19 ps apart. The race depends on the latches' own delays and not on the
   release's place in its window, so moving the tap does not widen it (note 4.39). With notes 4.37
   and 4.40 the gap is 7.9 to 16.9 ps over the ten codes of typical seed 1 (divider bench by hand,
   schematic). Open: the toggle master and the counter latch need a preset state in which the
   first cycle after the release has no race, which the half-cycle model of tools/strobe does not
   represent.

4.35 Twin-bypass fault not yet told apart by the strobe row (open)
   With the fault that takes the main divider's clock past its polarity twin, every code moved by
   4.9 to 5.1 ps at the CML outputs in fast seeds 1, 4 and 7, and the strobe figure of the eight
   fast seeds that run spans 1.3 to 11.2 ps against 1.4 to 8.7 ps without it (divider bench,
   signoff sim of the patched copy, schematic, fast, seeds 1 to 10). The strobe row fails with and
   without the fault, both times because seeds 2 and 6 give no figure (note 4.32), so the fault
   shows nothing until the divider meets the row, and it is not entered.

4.36 Held start states removed from the divider bench (open)
   The divider bench held the landed divider's nodes through its operating point from .ic start
   states written by a quiet supply ramp, because that divider has no DC state of its own (notes
   4.8 and 11.3). The hold hid the missing DC state and cost up to 133 s a run, so the start states,
   their generator and their test are removed. Without them the operating point of seed 1 was not found at
   typical and slow, where gmin stepping, source stepping and the transient fallback all failed after
   93 and 102 s of CPU on the bias block's xq1, and converged by source stepping in 8.7 s at fast (operating-point copies of the clean-clone
   run's decks, by hand, schematic). Such a run stops, and the post script refuses any run that
   needed the fallback, so those runs give no duty or strobe figure. In the clean-clone signoff run of that
   commit 18 of the 30 runs found no operating point (9 typical, 7 slow and 2 fast seeds), and
   make check took 154.1 CPU-minutes against 258.8 with the held start states. Open until a divider with a DC state from reset is adopted
   (notes 4.31 to 4.35).

4.37 Release pulse held low by a tail on the bias block's current
   The g pair's tail hung from vb, so at the fast seeds with the least divider current (note 4.32)
   g low pulled the pulse only about 0.3 V down, and the copy's force level crossed its clock's
   high level back and forth between 0.6 ns into the slot and g (fast seed 2, divider bench by
   hand, schematic). Fix: the g pair's tail is an hv nmos on the mirror rail, 0.5 mA as each
   tap's, so both pulls of the pulse are 0.45 V at every seed.

4.38 Operating point lost at typical seeds 9 and 10 (open)
   With the clear latch on its fixed tail (note 4.32) the operating point of the divider bench
   falls to the transient fallback at typical seeds 8 and 9, which reached it before (op decks of
   the bench by hand, schematic). A series drop of 80 mV in the clear follower in place of the
   fixed tail failed at seed 8, a 0.5 mA fixed tail with 0.8 kohm loads at seeds 8 and 9, and
   the g pair's fixed tail alone (note 4.37) kept both. With note 4.40 as well seeds 1, 6 and 8
   converge by true gmin stepping, and seeds 9 and 10 fall back. As in notes 4.17 and 4.31, the
   fallback's time step stops on xbias.xq1 in the bias block, and the set of seeds moves with any
   change to the divider. Open, with the operating point work on the receivers and the bias block.

4.39 Taps half a cycle later tried for the copy's release (not adopted)
   To move the release away from the race of note 4.34 the taps were put after latches 3, 5, 7,
   9 and 11 with the decode turned by two codes. The release then fell 99.6 to 110.0 ps after a
   rising edge of the copy's x, but f cleared either at once or one half-cycle later, so m
   flipped either 64 to 78 or 137 to 139 ps after the release, and five codes came 125 to 250 ps
   off (divider bench by hand, schematic, typical seed 1, strobe figure 253.0 ps). The taps stay
   on the even latches.

4.40 Release pulse of tap 1 too short on the inverted clock
   On the inverted clock the first two chain latches are transparent together, so the tap after
   latch 2 rose 42 to 50 ps after g and the pulse of code 5 ended before the copy's preset had
   settled. Code 5 then came 252 ps off at typical seed 1, and its release fell 4.1 ps after the
   copy's counted edge at fast seed 2 (divider bench by hand and signoff sim, schematic). Fix:
   tap 1 sits after a twelfth latch, one output period after latch 2, which gives the same code
   with a pulse of 10 half-cycles for code 5 and 11 for code 6, one more than section 2.3 of the
   plan allows. Code 6's release then falls about 2.0 ns into its slot, about 20 ps after the
   bench turns the chain off, while the keepers take about 0.3 ns to pull the pulse low. The
   strobe code table places tap 1 on latch 12 and its half-cycle model test passes. With notes
   4.32, 4.37 and 4.40 every code of typical seeds 1, 6 and 8 lies within 7.5 ps of k x 62.5 ps
   at the receivers and 4.7 ps at the CML outputs (strobe figures 2.9, 6.0 and 7.5 ps, duty
   49.40 to 50.45%), and every code of fast seeds 1 to 10 within 11.8 ps at the receivers and
   5.6 ps at the CML outputs, seed 2 being offset by 8 to 12 ps at the receivers alone (duty
   48.96 to 50.55%, 3 sigma 48.49% and 13.1 ps). The bench's least chain margins are then 64.0
   to 68.3 and 54.6 to 58.9 ps for g, 34.0 to 39.3 and 21.6 to 23.0 ps from latch to latch, and
   35.3 to 38.2 and 60.4 to 79.0 ps for the release window at typical, and 44.9 to 50.7 and 71.9
   to 78.3, 0.5 to 29.9 and 29.6 to 32.8, and 25.0 to 28.9 and 91.9 to 95.4 ps at fast, each
   pair after and before (divider
   bench by hand at typical, signoff sim at fast, schematic). Latch 1 and latch 2 run on clocks
   whose phase differs by half a VCO period between the two parities, so their margin can't pass
   a quarter period, 31.25 ps, on both (as note 4.27 for g). The fast after-margins under 10 ps
   were not examined.

4.41 Receiver latch left the bench without one DC state (fixed in the bench's receivers)
   The edge-coupled receiver of note 6.29 holds its level in a cross-coupled latch, which at DC has
   three solutions and rests near the middle one. The divider bench now uses the landed AC-coupled
   cml2cmos without its cross-coupled pair as a stand-in. Its second stage takes its inputs at the
   first stage's trip points, so it has one DC state (0.57 and 0.52 V on the clock receiver's
   pre_p and pre_n, 0.41 and 0.46 V on the strobe receiver's, operating point of the divider bench
   with ideal 1.2 V gates in the divider, by hand, schematic, slow, seed 1). The stand-in alone did
   not bring the operating point back at slow seeds 1 and 2 (note 4.42). Open: the stand-in's
   duty and delay matching, and the receiver bench, which did not run with it.

4.42 Operating point at slow lost on the solver's path inside the divider (open)
   Operating-point copies of the signoff deck (divider bench, schematic, slow, seed 1 unless named,
   op only, same options, by hand) located the failure by elimination. Rows that name the
   stand-in receivers keep the bias block. Each row gives how the operating point came and its CPU
   time.

   =============================================================  =======================
   Deck                                                           Operating point
   =============================================================  =======================
   as committed, seeds 1 and 2                                    fallback, 178 and 172 s
   stand-in receivers (note 4.41), seeds 1 and 2                  fallback, 121 and 143 s
   stand-in receivers, ideal 50 uA for the bias block             fallback, 100 s
   bias block, no receivers                                       fallback, 109 s
   ideal 50 uA, no receivers                                      fallback, 100 s
   ideal 50 uA, no receivers, no chain latches, buffers, taps     dynamic gmin, 6.5 s
   ideal 50 uA, no receivers, ideal 1.2 V gates                   true gmin, 7.6 s
   ideal 50 uA, no receivers, no FLL followers and twin           dynamic gmin, 9.4 s
   ideal 50 uA, no receivers, ideal vb                            fallback, 108 s
   stand-in receivers, ideal 1.2 V gates                          true gmin, 12.6 s
   stand-in receivers, ideal chain enable path                    true gmin, 13.6 s
   stand-in receivers, ideal tap decode                           fallback, 93 s
   stand-in receivers, ideal request latch                        fallback, 126 s
   stand-in receivers, no chain latches, buffers, taps            fallback, 101 s
   stand-in receivers, no chain return switch                     fallback, 193 s
   stand-in receivers, chain enable gated by reset, seeds 1, 2    fallback, 132 and 140 s
   stand-in receivers, chain return on a pmos to vdd, seeds 1, 2  fallback, 103 and 104 s
   stand-in receivers, forces and g clear ideal, seeds 1, 2       fallback, 151 and 129 s
   stand-in receivers, ideal clock, balanced                      fallback, 117 s
   stand-in receivers, ideal clock, 100 mV apart                  fallback, 162 s
   =============================================================  =======================

   No single part accounts for it. The chain enable path converged as an ideal source, but the
   deck with the chain's return switch removed, so that the chain can't be powered at all, still
   fell back, and so did the whole deck without the chain, with the forces and the clear of g
   from ideal sources, and with an ideal clock, balanced or 100 mV apart. Where the operating
   point was found, every latch is decided. The main divider's force sits 229 mV and the copy's 241 mV above their
   counter clocks' high level and 191 and 187 mV above the toggle clocks', g and its master are
   cleared, the chain rests at vcc with its return at 0.48 V, and the only imbalance in the clock
   is the buffer's own 86 mV offset (whole deck with ideal 1.2 V gates, slow, seed 1). The deck
   therefore has one sane DC state, and the failure lies in the path that gmin and source stepping
   take towards it, which each small change moves, as in notes 4.17 and 4.31. Open.

4.43 Divider bench with the stand-in receivers still falls back (open)
   With the stand-in receivers of note 4.41 the divider bench reached its operating point at
   typical seeds 1, 5, 6, 7, 9 and 10 (seed 7 by dynamic gmin stepping, the others by true gmin
   stepping), at fast seeds 1, 2, 3 and 5 to 10 (seeds 3 and 8 by dynamic, the others by true gmin
   stepping) and at no slow seed. Typical seeds 2, 3, 4 and 8, fast seed 4 and every slow seed fell
   to the transient fallback, which stopped with a time step too small within 18 to 36 s (divider
   bench, signoff sim, schematic, seeds 1 to 10 at each corner, two runs at a time). The runs that
   went on took 133 to 179 s at typical and 187 to 216 s at fast. Duty was 50.40 to 50.92% at
   typical and 50.24 to 51.56% at fast, with fast seeds 2 and 6 at 41.83 and 34.13% (note 4.32).
   The strobe error at the receivers was 137.7 to 291.0 ps at typical, set by the code slips of
   note 4.34 (122.4 to 260.3 ps at the CML outputs, and 1.34 ps there in seed 6, which printed no
   receiver figure), and 29.5 to 47.4 ps at fast against 0.95 to 8.40 ps at the CML outputs. The
   fast receiver figure was 1.4 to 8.7 ps with the edge-coupled receiver (note 4.33), so the
   stand-in brings back the AC-coupled receiver's delay creep after each hold (note 4.26) and is
   no product receiver. Open.

4.44 Inner stack nodes of the 1.2 V gates held the operating point (fixed in the divider, open at slow)
   Operating-point copies of the slow signoff deck of the build with notes 4.32, 4.37 and 4.40
   (divider bench, schematic, slow, op only, same options, by hand) were cut down so that one run
   fails within 30 s. With ideal 50 uA currents for the divider, the clock buffer and both stand-in
   receivers in place of the bias block, the divider as committed reached its operating point at
   seeds 5, 6 and 9 of ten, and at seeds 1, 4, 6 and 9 with the receivers removed as well. The
   decks of note 4.42 still converge, but they hold the divider before note 4.32. On the present
   build the whole deck fell back at seed 1 with ideal 1.2 V gates and at seeds 1 and 2 with the
   ideal chain enable path. In the cut-down deck without receivers, the divider without its chain
   converged at 3 of 10 seeds, ideal sources in place of all 1.2 V gates at all ten, and ideal
   sources in place of the tap decode alone at all ten as well. With the decode's gates kept but
   its outputs taken from ideal sources, 3 of 10 converged, so the gates themselves, not the levels
   they drive, held the solver. A supply sweep of the whole deck solved from 0 to 3.13 V in 10 mV
   steps, and between a shunt of 100 Mohm and one of 10 Gohm on every node the inner nodes of the
   nor2 and aoi22 stacks moved by up to 1.0 V (seed 1), because with both devices of a stack off
   such a node rests on leakage alone. Fix: each of the 25 inner stack nodes has a 0.4 Mohm rhigh
   bleed to vss, about 3 uA while its node is high. With it the cut-down deck reached its operating
   point at all ten seeds, with the stand-in receivers (seeds 4 and 6 by dynamic gmin stepping, the
   others by true gmin stepping, 9 to 14 s of wall time each on a shared machine) and without them
   (seeds 4, 6 and 8 by dynamic gmin stepping). Bleeds of about 6 uA on the emitter nodes of every
   CML latch and xor and on the chain's tails converged at 3 of 10 seeds, and a diode clamp on the
   release pulse at none, so neither was kept.

   The whole deck with the bias block still fell back at all ten seeds with the bleeds, and so did
   the deck with the bias block and no receivers at seeds 1 to 5. The bias block with the clock
   buffer and no divider converged by dynamic gmin stepping at seeds 1 to 8 in about 1 s, and with
   a shunt of 1 Mohm on every node the whole deck as committed converged to the bias block's
   zero-current state (ib_divider at 0.2 mV, seed 1), so the remaining failure lies in the bias
   block and the divider together. The divider bench with the bleeds fell back at every slow seed,
   and the fallback stopped with a time step too small on xbias.xq1 (divider bench, signoff sim,
   schematic, slow, seeds 1 to 10, four runs at a time). At typical it reached its operating point
   by true gmin stepping at seeds 1, 2, 4, 5, 6, 7 and 10 and fell back at seeds 3, 8 and 9,
   against seeds 1, 5, 6, 7, 9 and 10 in note 4.43, and seed 4 then stopped at 16.7 ns with a time
   step too small at xdiv.xgm.xq6. Duty was 50.33 to 51.28%. The strobe error at the CML outputs
   was 2.08, 2.94 and 7.83 ps at seeds 6, 1 and 2, and 120.3 to 248.5 ps at seeds 5, 7 and 10 with
   the code slips of note 4.34, and only seeds 2 and 10 printed a receiver figure, 54.8 and 140.2
   ps (divider bench, signoff sim, schematic, typical, seeds 1 to 10). At fast every seed reached
   its operating point, seeds 7, 8 and 9 by dynamic and the others by true gmin stepping, against 9
   of 10 in note 4.43, with 50.17 to 50.95% duty (3 sigma 51.47%), 25.6 to 40.5 ps of strobe error
   at the receivers (3 sigma 48.9 ps, the stand-in's delay creep of note 4.43) and 1.05 to 6.49 ps
   at the CML outputs, in 177 to 217 s of wall time a run (divider bench, signoff sim, schematic,
   fast, seeds 1 to 10, four runs at a time on a shared machine). Open for the bias block.

5. Loop bring-up
================

5.1 Whole transistor deck far too slow to settle
   The deck costs about 18 ms of CPU a 2.5 ps step without the divider chain (PSP evaluations about
   10 us each, three Newton iterations a step), so a 500 ns settle takes well over an hour a corner.
   Fix: the specification's two runs, a settling run with the oscillator and divider chain replaced by
   stand-ins fitted at the corner, and a ten-cycle run of the whole deck.

5.2 Settling run started near the detector's null
   The first settling run placed the reference from the transistor VCO's crossing times, but the
   stand-in oscillator starts at its own phase, so the loop started 55 ps from lock and slid the long
   way round. Fix: the stand-in's crossings are computed from its start at the tank's positive peak.

5.3 Loop slew-limited
   The pump code was chosen for the plan's 0.4 V detector gain, so with the sampler's 0.28 V and K_VCO
   near 550 MHz/V it clamped at code 0; the largest proportional correction was then 1.8 MHz and a
   47 ps start took 300 ns to pull in, with a slow overshoot. Fix: the code is chosen for a 2.6 MHz
   crossover with the sampler's detector gain at typical (code 8 at 563 MHz/V).

5.4 Settling run started from a tank crossing
   Every settling run started 10 ps from a tank crossing whatever its corner's lock point, so at fast
   it began only 19.4 ps from lock. Fix: a 12-cycle stand-in run slides the phase one way and back and
   fits the lock point, and the settling run starts 36 ps before it (37.4 to 38.2 ps measured).

5.5 One-way phase slide gave a wrong lock point
   The hold capacitors share charge with the pump's gates, so a uniform slide carried over like a
   phase shift, and the fit was off by 4 ps. Fix: slide one way, then back.

5.6 vtune steps inside one run biased the frequency fit
   The varactor's AC-coupled gates follow a step slowly, which gave 60 MHz of error at 0.4 V. Fix: one
   run per vtune level.

5.7 Pump code clamped at every corner
   K_VCO counted by the calibration's rule came to 863 to 887 MHz/V on the loop deck after the VCO's
   coverage fix, above a table centred on 476 MHz/V, so the code clamped at 0. Fix: the table is
   centred on the counted spread (606 MHz/V) and the pump gain scaled with it (1.9).

5.8 vtune_dac in the top level tripled the deck's cost
   With vtune_dac placed in letdiv.spice, each open-loop fit run of the whole deck took 140 to 210 s
   against about 40 s, because its 255-cell switch tree adds about 1,000 MOS and 382 resistors to
   every time step. Fix: vtune_dac stays out of the top level until its ladder is segmented, and the
   filter's DAC input repeats tap6 there (pending vtune_dac_top_level).

5.9 Settling run drifts at typical
   With the pump at code 4 the settling run at typical still drifts by 3.04 ps/us over its last 40
   cycles after 230 cycles (slow 0.077 ps/us). Fixed by 5.14.

5.10 Whole-deck check run stopped at its first step (fixed)
   Source stepping found an operating point of the whole deck from which the first time step
   failed. Fix: the loop bench first ramps the deck's supplies from zero for 500 ns with gear at
   100 ps steps, the reference still, the dividers in reset and the gm pump off. The ramp starts
   from the trivial operating point at zero supplies, which also charges C2 to the vtune preset.
   The check deck's operating point then holds every node of the IP at the end of that ramp except
   those of the tank, the VCO, the gm pump and C2, and the tank starts from a 20 mV kick across the
   buffer outputs. Any .ic on the tank nodes, even at their DC values, stops the first step. The
   VCO is left to the operating point because its varactor reference settles with a time constant
   near 400 ns. A 5.2 ns run from the same state gives the tank crossing that places the reference
   35 ps past the lock point. An earlier ramp stopped at 104 ns on the bias because its gear option
   sat inside an .if block, and ngspice applies every .option card whatever the condition, so the
   trapezoidal option after it took effect. A uic start lost the vtune preset, because the inner
   nodes of the kit's capacitors start at zero. At slow the held deck still stopped at its first
   step until the fix of 6.11.

5.11 Counted K_VCO far above the VCO bench's band gain
   The loop deck counts K_VCO at 863 to 887 MHz/V, against the VCO bench's 566 MHz/V for band 9 at
   typical. The VCO bench's figure spans 0.3 to 0.9 V of an S-shaped tuning curve. Separate runs of
   its deck on band 9 at typical give 918, 863, 642 and 355 MHz/V on the 0.1 V segments from 0.4 to
   0.8 V, so 891 MHz/V between 0.4 and 0.6 V, as the loop deck counts it (VCO deck one run a tap and
   loop bench fits, schematic). The counts are right, and the pump codes of 0.9 to 1.4 follow from
   them.

5.12 Model bench read the tuning curve flat
   The shape run stepped vtune through the seven taps in one run, and the varactor's AC-coupled gates
   lagged each step (as in 5.6). It read 772 MHz/V between 0.4 and 0.6 V at typical against
   891 MHz/V from separate runs, and put the lock at 0.53 V instead of 0.49 V, so the model's loop
   gain was about 13% low and the step comparison read 27.4% at fast (loop bench, model against the
   schematic settling run). Fix: one run a tap from its own operating point. The comparison now
   reads 10.9%, 8.1% and 19.2% at typical, slow and fast (loop bench in the clean-clone signoff run,
   model against the schematic settling run).

5.13 Calibration fails at slow on the true tuning curve (fixed)
   With the shape from one run a tap, the model's calibration at slow kept band 13. It interpolated
   the lock voltage to 0.66 V against a true 0.58 V and counted K_VCO on the flat top of the curve
   (362 MHz/V, below the table). It then raised cal_fail, so the model bench had no relock figure at
   slow. Fix: after the keep rule the sequencer counts once more at 0.6 V. It interpolates the lock
   voltage on the half of 0.4 to 0.8 V that holds the target count, and counts K_VCO one tap either
   side of the nearest tap. At slow the cold start keeps band 13 and counts 644.5 MHz/V against a
   local 783 MHz/V (code 6). Typical (752.0 MHz/V, code 4) and fast (781.2 MHz/V, code 3) keep
   their codes (model with the RTL on the model bench's parameters, schematic). The third count adds
   22.4 us to the cold start. Without the handover of 5.15 the model relocks in 915.65, 965.66 and
   884.39 ns at typical, slow and fast.

5.14 Settling run ended on a ringing tail
   A fixed run of 230 reference cycles left 3.24, 2.70 and 6.22 ps/us of drift at typical, slow and
   fast. The closed loop (crossover near 2 MHz, filter zero near 1 MHz, about 3.5 dB of peaking)
   rings for about 300 cycles after the start, and one 40-cycle window can read little drift at a
   turn of that ringing. Fix: the run starts 33 ps from its lock point and is checked every 16
   cycles from cycle 160 to a cap of 320. It stops when the last 40 cycles and the 40 before them
   both drift less than 2 ps/us. It now stops at 319, 271 and 303 cycles with 0.17, 1.57 and
   0.50 ps/us (loop bench, schematic, one run a corner).

5.15 Handover at the window extremes with a matched pump code (fixed)
   With the calibration of 5.13, the handover case at typical (-10 ps offset, inner window 25%
   narrow, outer 25% wide) declared lock at 49.6 ps and lost it 143 cycles later. The FLL's pulses
   leave C1 short of the lock voltage by about R I_fll e / T_ref, where e is the PFD error at the
   handover. That is 5 to 8 mV, two to three times the gm pump's largest correction R gm A_s (2.5 to
   2.9 mV). It decays only with R C1 (150 to 190 ns), because the FLL is overdamped. Holding the
   inner window one cycle longer passed the bench's four start phases but failed 26 of 112 runs at
   16 start phases over seven window and offset cases. Fix: once the inner window has held 8
   cycles, the FLL stays on with the window clear, and a flag in that time restarts the hold. With
   32 cycles no run of 224 (32 start phases, seven cases) failed, against 11 of 224 with the
   calibration alone (logic bench and a start-phase sweep, model with the RTL, typical
   parameters). The logic bench runs eight start phases and checks the fewest clear FLL cycles
   before any handover. With 32 cycles and the PFD centre 19 to 34 ps from the sampler's lock point
   (before 6.12) model relock rose to 1078.2 ns at typical and 1246.9 ns at slow; with the PFD
   centred it was 881.3, 1056.3 and 518.8 ns at typical, slow and fast. At slow the worst case
   (held error +44.1 mV, start phase 0) ended the dwell 23 ps from lock, and the shortfall on C1,
   about 0.39 mV per ps of error, drove the phase past the 81 ps outer window, so the FLL acquired
   again. Over PFD offsets of -10, 0 and +10 ps and both windows scaled by 0.75, 1 and 1.25 the
   worst relock was 1362, 1125, 1034 and 1131 ns with dwells of 32, 64, 96 and 128 cycles (model
   with the RTL, model bench parameter files of each corner). The dwell is therefore 96 cycles,
   which gives 806.3, 918.8 and 440.6 ns at the measured windows and offset, and up to 1034 ns at
   the fast corner's -10 ps extreme. The FLL pump at half or a quarter inside the inner window
   (1353 and 1191 ns at slow), the gm pump on through the dwell (1166 ns) and gating the FLL pump
   to one cycle in two or four (up to 1894 ns) were worse.

5.16 Loop figures judged at a lock point the part never uses (fixed)
   The model bench judged bandwidth, jitter and relock on the band whose middle lies nearest
   8 GHz (bands 9, 14 and 3 at typical, slow and fast), with the tuning curve's shape taken there,
   while the logic's own calibration on the same parameters keeps bands 8, 13 and 1. Fix: the
   bench runs the logic's calibration on the model's VCO table, first with a straight tuning line
   and then on the measured shape of the band it keeps, until that band holds. Bandwidth, jitter
   and relock are judged there and at every other band that the keep rule accepts, and the worst
   is printed. At the nearest band the fast bandwidth read 3.45 MHz; at the calibrated band 1 it
   read 2.72 MHz with the table centred at 606 MHz/V (model bench, model on schematic parameters,
   with the plan package's RTL).

5.17 Bandwidth spread over the kept bands (open)
   The K_VCO count runs 0.1 V either side of the tap nearest the interpolated lock voltage, and on
   the S-shaped tuning curve the slope at the lock voltage is 0.79 to 1.13 of the counted figure
   over the kept bands (fast band 1 locks at 0.70 V with 473 MHz/V against 596 MHz/V counted,
   typical band 8 at 0.59 V with 861 against 762 MHz/V). The loop gain therefore spreads about
   1.45 times before the code steps, against the 1.37 times that a 15% margin at both limits
   allows. With the table centred at 606 MHz/V the kept bands gave 2.72 to 3.80 MHz. Centres from
   600 to 795 MHz/V in 5 MHz/V steps, each with the logic's codes, gave a worst margin of -2.8% at
   606 MHz/V, 4.8% at 680 to 705, 9.6% at 710 to 750 and 10.7% at 755 to 760 MHz/V (3.23 to
   4.70 MHz), then less (model bandwidth mode at each corner's parameters). The table is centred at
   757 MHz/V. The rest of the spread needs a K_VCO count that follows the lock voltage more closely.

5.18 Relock at the PFD offset's budget ends at fast (open)
   With the held error taking the 3-sigma comparator offset and ladder error, relock at the
   calibrated band and every kept band, at the measured offset and at -10 and +10 ps, is 875.0 ns
   at typical and 903.2 ns at slow, but 1050.0 ns at fast (band 1, -10 ps, +94.1 mV held error),
   and 996.9 ns at +10 ps; at the measured offset fast band 1 relocks in 571.9 ns (model bench,
   model with the plan package's RTL on schematic parameters). Band 1 locks at 0.70 V with a local
   K_VCO of 473 MHz/V, so the 35.8 MHz that the VCO drifts from 105 to -40 C at that band and vtune
   is 75.7 mV of held error. In the worst case the FLL brings the phase inside the 22.5 ps inner
   window at about 330 ns, creeps to the PFD's centre 10 ps from the sampler's lock point, dwells
   96 cycles and hands over at 678 ns, and the sub-sampling loop then overshoots to +3.1 ps and
   settles inside 2 ps at 1044 ns. The held error at the ladder's 2.35 mV row limit still gives
   1043.8 ns, the FLL pump at 1.4 times 1015.6 ns, and C1 at 1.5 and 2 times 1206.3 and 1390.6 ns
   (model relock on the fast parameters, edited by hand). The FLL's approach to its centre and the
   dwell set this case.

5.19 Loop bandwidth low after the nine-step pump table (fixed)
   With the table at nine steps an octave centred on 568 MHz/V and the pump's gm near 1.05 uS at
   code 7.5, the kept bands gave 3.27 to 3.69 MHz at typical, 3.28 to 3.52 MHz at slow and 2.72 to
   3.54 MHz at fast, 2.9% above the 2.8 MHz limit on fast band 1 (model bench at each corner, model
   on schematic parameters). The extremes, typical band 8 at code 4 and fast band 1 at code 7, lie
   1.36 times apart, inside the 1.40 times that a 15% margin at both limits allows, so one factor
   on every code can centre them. Fix: the pair's load diodes went from 106 to 84 fingers and the
   code 2 diode from 40 to 32, which raises every code's gm 1.25 times at typical, slow and fast
   with every code within 1.5% of the rule (1.31 uS at code 7.5 at typical). With 85 fingers
   (1.24 times) fast band 1 read 3.22 MHz, just under the 15% margin. The kept bands now give 3.94
   to 4.50 MHz at typical, 3.94 to 4.22 MHz at slow and 3.25 to 4.28 MHz at fast, at least 15.6%
   inside both limits. The pump's response on code 7 rose from 40 to 45 MHz and it settles 8.7 ns
   after enable (10.5 ns before), with unchanged linearity at 0.3 V held (DC and AC sweeps of the
   pump alone, typical, schematic). Relock at fast fell from 1115.6 to 1053.1 ns at -10 ps.

5.20 Model against the settling run at fast (open)
   After the pump table moved to nine steps an octave and the gm pump was raised 1.25 times, the
   model's step response at fast differs from the settling run by 23.1% (worst 8.17 ps at cycle 92
   of 191, band 1 locked at 0.70 V with gm code 7), against 19.2% before; with the table's new step
   and the pump before the raise it read 21.0% (loop bench, signoff sim at fast, model and
   schematic). Typical and slow read 8.5% and 5.7% with the pump before the raise. Band 1 locks on
   the flat upper part of its tuning curve; whether the model's tuning table parts from the
   transistor VCO there has not been checked. Open.

5.21 Tuning slope taken on either side of a tap (fixed)
   Fast band 1 locks at 0.70 V, on a tap. The model's table was straight between taps, so at its lock
   voltage of 0.7002 V it took the 0.7 to 0.8 V segment (473 MHz/V), while the stand-in at 0.6965 V
   took the 0.6 to 0.7 V segment (685 MHz/V). Two open-loop runs of the loop deck 20 mV either side of
   the lock voltage give 596 MHz/V at fast, 787 MHz/V at typical and 724 MHz/V at slow, where the
   stand-in had 852 and 787 MHz/V and the model 861 and 803 MHz/V (loop deck by hand, schematic). Fix:
   the model's table is cubic between taps, each tap's slope the mean of the segments beside it, which
   gives 596, 808 and 755 MHz/V at fast, typical and slow at the model's own lock voltage. The stand-in
   takes the slope at the lock voltage of the parabola through the three fit levels nearest it (580,
   780 and 716 MHz/V). The step comparison now reads 7.13%, 5.57% and 17.70% at typical, slow and fast,
   against 8.48%, 6.45% and 23.13% (loop bench, signoff sim, model and schematic). On the model bench
   the worst kept band reads 4.235, 4.109 and 4.424 MHz at typical, slow and fast (3.80 to 4.42 MHz
   over the kept bands at fast, against 3.25 to 4.28 MHz), and relock 903.2, 946.9 and 996.9 ns against
   906.3, 934.4 and 1062.5 ns (model bench, signoff sim, model on schematic parameters).

5.22 Stand-in buffer raises the detector gain at fast (open)
   With the local slopes of 5.21, K_VCO times the detector amplitude is 1.31 times the model's at fast,
   against 1.09 at typical and 1.02 at slow, and the settling run at fast rises faster than the model
   (it first crosses its final phase near cycle 31 against 37). The stand-in buffer's outputs are ideal
   sources, which the sampler's charge at each edge does not load. The lock point run at fast read a
   held amplitude of 0.265 V with the whole transistor vco_buffer (10 ps steps, against 0.328 V with
   the stand-in) and 0.263 V with its two sampler followers and their bias alone (12.5 ps, against
   0.321 V), with the lock point 4.9 and 4.4 ps earlier. At typical the followers gave 0.246 V against
   0.282 V. The model's sampler decks drive the transistor buffer and give 0.243 and 0.247 V. With the
   followers the settling run compares with the model at 7.41% at fast and 4.13% at typical (against
   17.70% and 7.13%), but it settles more slowly with the lower gain, in 191 and 199 cycles against 167
   and 183, and each step costs about 20% more, so it took 505 and 459 s against 337 and 359 s
   (settling runs by hand on the signoff sim runs' decks, 12.5 ps steps, schematic). The whole
   transistor buffer cost 70% more a step. The bench keeps the stand-in buffer, because the followers
   take the loop bench to about 1,160 s at fast. Open.

5.23 Loop bandwidth over the ceiling at the fast and hot crossing (open)
   At ff with the fast corner's resistors, capacitors and HBTs, vdd 1.26 V, vcc 3.465 V and 105 C, a
   transistor loop (bias block, coil, VCO, vco_buffer with its loads, sampler, gm pump and loop
   filter) at the band and pump code that the logic picks there, given a reference phase step, read
   the closed-loop -3 dB frequency over the 5.2 MHz ceiling (by-hand run, schematic). The phase
   detector's gain is higher there than at the fast corner's -40 C, and the pump code follows the
   counted K_VCO alone, so the loop gain rises when hot. The model bench runs the three corners
   only, so no model row covers this crossing. Not mended (pending corner_crossings).

6. Clock receivers, FLL divider, PFD and FLL pump
=================================================

6.1 cml2cmos fold saturated the pair
   An hv pmos current fold needed 1.47 V of VSG at 165 uA, which saturated the input pair. Fix: a
   resistor fold with cascodes, later replaced by fix 6.3.

6.2 Single-ended and DC-coupled receivers missed duty
   A single-ended inverter chain gave 46.5% duty because its crossings sat off the trip point, and a
   DC-coupled current-mode front end gave 4 to 5% of duty error under mismatch, because lv load and
   sink mismatch met a sense slope of only about 5 mV/ps. Fix: AC coupling into inverters, each biased
   at its own trip point through 200 kohm from its own output, then a cross-coupled stage. Worst duty
   under ten mismatch seeds is now 48.94% (slow, by-hand bench), still more than planned for this block.

6.3 Trip-point replica bias settled too slowly
   Biasing the AC-coupled inputs from a replica took over 80 ns to settle and kept the replica's
   offset. Fix: self-bias from each inverter's own output, settling in about 10 ns.

6.4 FLL divider reset did not hold
   An hv nmos reset switch with its gate at 1.2 V did not hold at the slow and cold corner. Fix: a
   mirrored current switched by an lv nmos under an hv cascode.

6.5 Thermal NaN in the operating point
   The FLL divider's operating point failed with NaN in the npn13G2 thermal nodes. Fix: self-heating
   off in fll_divider and cml2cmos (1 to 2 K at these currents).

6.6 PFD flags always set
   Window flags sampled by flip-flops were always set, because their setup time (over 50 ps) exceeded
   the window. Fix: NAND arbiters decide lead or lag, so only the window delay enters. The windows are
   inverter chains, which spread +55% / -23% over corners (pending pfd_windows).

6.7 Improved PFD and FLL pump broke the loop's operating point (open)
   A PFD with RC windows and a fully cascoded FLL pump, each better on its own bench, made the loop
   deck's operating point fail at typical and fast (gmin and source stepping fail in the bias core).
   The earlier PFD and a plain switched FLL pump (49 uA up and 47 uA down into 0.6 V at typical) are
   kept until that is understood.

6.8 FLL too slow to pull in the held error
   The FLL's pull-in rate is I R K_VCO / (2 N), and 48 uA into 10 kohm with the filter zero at
   0.66 MHz took about 650 ns to pull in a 30 MHz held error, so the model's relock reached 1134 to
   1412 ns. Fix: about 90 uA into 12.5 kohm with C1 at 12.2 pF. The zero sits near 1 MHz and the FLL
   crosses over at 2.5 to 3.1 MHz with about 50 degrees of margin (hand calculation).

6.9 FLL pump bench needed the transient fallback at fast
   With a 2 um nmos mirror in the pump, the operating point of the pump bench failed at fast and at
   fast with 1.14 V. Fix: the mirror went back to 1 um length with the 4u/1u diode. The bench then
   reaches its operating point at every corner without the fallback.

6.10 Isolation switch drop at mid-rail
   At 93 uA and the slow corner the filter's isolation switch adds 0.2 V to the pump node. Fix: the
   headroom comes from the wider pmos source and switches of the pump, and the isolation switch
   keeps its size so that standby leakage onto vtune does not rise.

6.11 FLL divider reset saturates the hold pair (fixed)
   The reset's 300 uA on each slave output, beside the running 120 uA latch, pulled it 0.88 V below
   vcc while the hold pair's base sat at vcc, and the whole-deck transient stopped at its first
   step. 160 uA left 0.65 V at typical, enough to start there, but 0.77 V at slow (105 C), where the
   held deck still stopped. Fix: reset switches the slave latches' tails off and mirrors 120 uA onto
   each slave output, so the held output sits one swing below vcc (0.28 V at typical, 0.34 V at
   slow, in the whole deck's held start state, schematic). The held whole deck now starts at all three corners and counts 25 VCO periods per FLL
   period (loop bench check runs, schematic).

6.12 PFD windows centred on the PFD's zero (fixed)
   The windows sat about 2 ps from the PFD's zero, so their centre was 25.7, 33.9 and 19.3 ps from
   the sampler's lock point at typical, slow and fast against the plan's +-10 ps, and on the model
   bench's own files the logic bench's slow cold start declared lock at 42.8 ps and dropped it 58
   cycles later. Any CMOS pair adds over 30 ps into the flip-flop at typical, more than the 28 ps
   sampler delay, so a delay in the reference input alone overshoots. Fix: the reference passes a
   buf_1 (58 ps at typical) and the divided clock a pair of inv_4 (33 ps), a difference of 25, 36
   and 17 ps at typical, slow and fast that follows the sampler's 28, 38 and 19 ps, and a buf_1
   input loads each fast pair, which narrows both windows by about 6 ps. The centre now sits -1.0,
   +2.1 and -1.3 ps from the lock point, with windows of 31.5 and 58.5, 45 and 81, 22.5 and 49.5 ps
   (model bench, schematic, 9 ps steps), and the logic bench's slow cold start on those files holds
   lock. The spread at slow is +44 to +52%, beyond the 25% of the plan, though both of the plan's
   conditions hold at every corner (pending pfd_windows).

6.13 Window measurement assumed windows about the PFD's zero (fixed)
   The model bench counted clear flags on each side of zero and failed when a side had none. With
   the centring delay the inner window runs from about -2 to 56 ps at typical, and the measurement
   stopped because no step on the early side of zero saw the inner flag go from clear to set. Fix:
   steps from -90 to 162 ps, the width from the count of clear steps and the centre from their
   mean, and a failure when a flag at either end of the steps is clear. Windows about zero give the old figures, and the
   known-answer tests hold a case centred off zero.

6.14 Stepped PFD deck stopped on a time step at the FLL pump's load (open)
   Stepped runs of 131 cycles at typical, made by hand, stopped with "Timestep too small" at the
   ideal source that holds the FLL pump's output, in five of seven PFD versions on steps from
   -80 ps. The same decks on steps from -79 ps ran, and so did the model bench's 29-cycle deck at
   every corner. A resistor between the pump and that source is not tried.

6.15 PFD offset left out the divider chain (fixed, note 6.44)
   The window centre was measured against the sampler's lock point with ideal edges at the PFD, so
   the delay from the tank through vco_buffer, divider, fll_divider and cml2cmos was missing. The
   model bench now holds a deck of those blocks and the PFD, with the tank at the sampler's lock
   point, that measures each divided edge at the PFD once the receivers have settled and folds it
   into one VCO period. It has not run: with the divider before its redesign, held through its
   operating point by its start state, and with the rebuilt divider, its operating point failed
   (note 6.17). The bench ran it only with MODEL_PFD_CHAIN=1 and otherwise printed
   pfd_chain_measured = 0, and relock was judged at both ends of the plus or minus 10 ps budget.

6.16 VCO phase noise set by a small swing
   The estimate of -106.8 dBc/Hz at 1 MHz at typical (-105.2 at slow) is well short of what a Q of
   10 coil can give, because the tank swings only 0.548 V (0.504 V at slow) differential. The coil
   alone, 352 ohm in parallel at 8 GHz, gives -115.5 dBc/Hz at that swing with an ISF rms of 0.726
   (0.727 at slow, a sine's being 0.707), and the devices and the varactor add 8.6 dB (7.4 dB at
   slow). The tank holds 0.43 mW of the 9.9 mW that the core draws, a figure of merit near
   -175 dBc/Hz. The ISF and the sources agree with that picture, so the estimate stands; a larger
   swing would buy the noise back (model bench, estimate from the schematic).

6.17 FLL divider beside the divider has no operating point (open)
   By-hand operating points of the PFD-offset deck at typical, with the rebuilt divider of note
   4.14: vco_buffer, sampler, divider and both output receivers converge in 8.6 s, but
   with fll_divider added, with or without its receiver and the PFD, gmin stepping, source
   stepping and the transient fallback all fail after about 191 s (a singular matrix was reported
   at the copy's XOR common-mode node). The divider before its redesign, held by its start state,
   failed the same way after 401 s. The whole-deck runs of the loop bench avoid it only by
   starting from a supply ramp. The FLL divider's reset needs a DC state of its own.

6.18 FLL divider masters undefined at DC (fixed)
   With reset high only the slaves were forced, and the masters followed the input's phase. In the
   by-hand runs of bench/bringup/fll_divider.sh (bias, fll_divider and cml2cmos, the 1.6 GHz CML
   input through 375 ohm, schematic) an input held in the masters' hold phase left m2 at 3.150 V on
   both outputs at typical and 3.347 V at fast, a holding latch's balance point, and at slow that
   operating point needed the transient fallback. The slaves' tails also came on late, so the
   first count missed the first input edge after release at every corner. Fix: reset also switches
   the masters' tails off and mirrors 120 uA onto m1_b, m2 and m3, so every latch is forced and no
   clock pair carries current, and a larger inverter drives the six tail switches. Both input
   phases then give the same operating point at typical, slow and fast, and the first count comes
   at the first input edge. The output's rising crossing follows the input's by 75.2, 95.7 and
   58.5 ps at typical, slow and fast (77.9, 97.8 and 61.8 ps before), with a period of exactly five
   input periods, and the block draws 1.263, 1.411 and 1.114 mA from vcc while counting (1.249,
   1.401 and 1.095 mA before). With the input in the slaves' track phase at release the first count
   comes at the release itself at fast. The divider holds its output in the masters' track phase
   through reset, so in the IP the count starts at an input edge.

6.19 Open tails left the operating point to leakage (fixed)
   With every tail switched off, the tail nodes were held only by junction leakage, and at slow with
   the input in the masters' track phase the operating point of the deck of note 6.18 failed gmin
   stepping, source stepping and the transient fallback. Fix: an rhigh bleed (the divider's
   w=0.5u l=150u) from each tail to vss keeps a few uA in the off latch, far below its preset
   current. True gmin stepping then finds the operating point at all three corners in both input
   phases. The same bleed under each tail switch instead failed with cml2cmos added at typical.

6.20 PFD-offset deck still without an operating point (open)
   By-hand operating points of the PFD-offset deck at typical, with the rebuilt divider of note
   4.14, its receiver, and fll_divider as in notes 6.18 and 6.19: with fll_divider alone
   added (no receiver, PFD or pump) gmin stepping, source stepping (singular matrix at the copy's
   XOR common-mode node) and the transient fallback failed after 145 s, and so they did after 134 s
   with fll_divider fed from its own 375 ohm source and biased from a resistor, sharing only the
   supplies and reset. Without fll_divider the deck converges by dynamic gmin stepping in 6.9 s.
   fll_divider alone needs true gmin stepping, and with its hold pairs removed it converges by
   dynamic gmin stepping, so the hold pairs, whose emitters are open in reset, still block the path
   that the rest of the deck takes. The deck stays behind MODEL_PFD_CHAIN=1 (pending pfd_windows).

6.21 DC-coupled receiver slower than half a clock period (open)
   Notes 6.21 to 6.28 record two attempts at a DC-coupled receiver, neither adopted, so the product
   keeps the AC-coupled cml2cmos. In the first, the AC-coupled receiver was replaced by a DC-coupled one: npn13G2 followers and diodes shift the
   input two VBE down, a thin-oxide pmos pair in a well at its tail steers 400 uA, and hv pmos
   cascodes carry it into 1.2 V sense nodes. Each of those nodes carries 25 to 40 fF and slews at 4
   to 10 mV/ps, so the first versions (resistor fold, current comparators, inverters on resistor
   loads) took 250 to 370 ps at typical, more than the 312 ps half period. Their internal nodes never
   settled between edges, so the first edge after 20 ns of static input moved by 3.7 to 26 ps and the
   duty read 53 to 74% (receiver bench, by hand, schematic, typical). Keepers of 100 uA on the
   cascodes and a 150 uA follower sink brought the typical static recovery to 0.75 ps, but the
   receiver still takes 342, 416 and 299 ps at typical, slow and fast, and at slow its static
   recovery is 2.9 ps (receiver bench, schematic, nominal). Open: a faster conversion into the
   1.2 V domain.

6.22 hv pmos cascode put the thin-oxide pair in triode
   With its well at vcc the cascode needed 1.6 to 1.9 V of VSG at 340 uA, which left the on side of
   the thin-oxide pair 0.12 to 0.19 V of VSD. Fix: the cascode well sits at the pair's tail, which
   leaves 0.29 to 0.34 V over the corners (receiver bench operating points, schematic).

6.23 Single-ended trip points on current-defined levels missed matching
   With inverters deciding on each sense node, the nodes' common mode and swing came from keeper,
   sink and tail currents that mismatch independently, through 1.2 to 2.4 kohm at 3 to 7 mV/ps. Ten
   seeds at typical gave 2.6% duty sigma and 12 to 17 ps sigma of the pair's delay difference
   (receiver bench, schematic). Fix: two mirror-loaded comparators with swapped inputs decide on the
   difference of the sense nodes, and the cross-coupled stage after them averages their unequal
   edges. The final version gives 0.9 to 1.1% and 3.7 to 5.9 ps at typical, and 1.4 to 1.7% and
   7.3 to 7.5 ps at slow (receiver bench, schematic, seeds 1 to 10). Still open against 0.17% and
   1.0 ps.

6.24 Sense common mode pulled out of range by sink mismatch
   A self-biased inverter held the sense common mode through 1.2 kohm and had to carry the error
   between sinks and keepers. At slow seed 8 it sat at 0.89 V, the sense node reached 1.16 V, the
   cascode left saturation and the receiver stopped switching (receiver bench, schematic). Fix: the
   sinks' gates sit on the midpoint of the two load resistors, so they hold the common mode at their
   own VGS (0.55, 0.64 and 0.75 V at fast, typical and slow), and all thirty seeds switch.

6.25 Compensated divider balanced on the inverters' gate capacitance (open)
   In the DC-coupled receiver a compensated divider (R1 with C1, R2 with C2) takes the follower
   outputs to the inverters' gates. With 30 fF of MIM as C2 the edge ratio was 0.32 against the DC
   ratio of 0.39, because the first inverter and its Miller capacitance add about 70 fF, and the first
   edge after 20 ns of static input came 9.4 to 10.4 ps late (receiver bench, schematic, typical).
   With no MIM C2 and C1 of 45 fF the static recovery is 0.3 ps at typical, but MOS capacitance does
   not follow the MIM corner: 2.3 ps at slow and 1.1 ps at fast. Halving both resistors moved fast to
   0.3 ps and slow to 3.1 ps (receiver bench by hand, nominal). Open: a gate load that follows C1,
   or no divider.

6.26 First inverters fight at a 0.33 V gate swing (open)
   The divider passes 0.39 of the 0.85 V collector swing, so each first inverter's gate moves only
   0.16 V either side of its trip point and both of its devices conduct at both levels. The stage's
   50 ps delay is then the difference of two near-equal currents, and a threshold offset moves it by
   several picoseconds. Ten seeds gave 2.6 and 4.2 ps sigma of the pair's rise and fall delay
   difference and 0.41% duty sigma at typical, and 4.8, 4.9 ps and 0.63% at slow (receiver bench,
   schematic, seeds 1 to 10). With mismatch kept to one group of devices at typical seed 7, the first
   inverters gave 3.4 ps, the npn13G2v gain pair 3.0 ps, and the common-mode loop's replica and
   amplifier 2.7 ps; a half-size replica and an 8u/1u amplifier pair brought the last to 0.9 ps.
   Open against 1.0 ps and 0.17%.

6.27 Pairs after the gain stage abandoned
   A thin-oxide nmos pair on the gates, loaded by 1.3 kohm to vdd, had 0.65 to 0.8 V of VGS with its
   source lifted by body effect, so its tail sat at 0.08 to 0.15 V and the outputs swung 0.3 to 0.45 V.
   An hv pmos pair (20u/0.45u) driven from the diode-shifted followers needs neither divider nor loop
   and switches fully, but its 36 fF gate falls at 6.6 mV/ps on the 235 uA sink, so the receiver took
   240 to 257 ps at 9.4 mW with 2.8 ps static recovery. Driven from the input followers alone (0.3 V a
   side) it stayed at a 64/36 current split (receiver bench by hand, schematic, typical).

6.28 Nodesets on the bias outputs broke operating points
   With nodesets on ib_c2c_clock and ib_c2c_strobe, gmin and source stepping failed at typical seed 3,
   and with none at all they failed at seed 7, both on the bias block's npn13G2. Fix: nodesets on the
   receivers' control and amplifier outputs only, with which all ten seeds start by gmin stepping
   (receiver bench, schematic).

6.29 Edge-coupled receiver with a latch not adopted (open)
   A receiver whose input inverters sit at their trip points through 4 kohm and pulse at each input
   edge through 30 fF, with a cross-coupled latch holding the level and a 10 uA DC-coupled path
   pulling the latch towards the input's level, rests at 0 V or vdd after 20 ns of static input,
   recovers within 0.36 to 1.95 ps and moves 0.1 to 0.47 ps on a 50 mV common-mode step. Over ten
   seeds its duty sigma is 0.33, 0.52 and 0.28% and the pair's delay difference 1.55 to 1.68, 2.45 and
   1.12 to 1.39 ps sigma at typical, slow and fast, against 0.17% and 1.0 ps, and its DC state under
   mismatch starts off the input's level in 51 of 60 cases, because the latch is bistable
   (receiver bench, schematic, signoff sim, seeds 1 to 10). It draws 0.80 mA at 3.3 V and 1.43 mA at
   1.2 V at typical, against 0.5 and 0.67 mA planned. It is not in the product, because its matching
   misses the budget and the loop and model benches were not run with it. Open.

6.30 Matching of the edge-coupled receiver spread over the whole edge path (open)
   Mismatch was kept to one device group at a time on copies of the receiver bench's deck, with
   mm_ok=0 on every other kit device and on the bench's load capacitors (typical, seeds 1 to 10,
   schematic, ngspice by hand). The next table gives the sigma of the pair's delay difference and of
   receiver a's duty for each group.

   ===========================  =========  =========  ==========
   Group                        Rise (ps)  Fall (ps)  Duty (%)
   ===========================  =========  =========  ==========
   set stage                    1.13       1.15       0.19
   buffers                      1.10       1.25       0.08
   output driver and dummy      0.96       0.73       0.10
   input inverters              0.83       0.75       0.10
   input followers              0.44       0.45       0.04
   latch                        0.26       0.28       0.05
   cross-coupled pair           0.27       0.22       0.05
   coupling and bias resistors  0.17       0.16       0.02
   level path                   0.11       0.13       0.03
   bias block                   0.05       0.05       0.06
   all                          2.93       1.79       0.34
   ===========================  =========  =========  ==========

   No group dominates, and every stage after the followers is thin-oxide at 0.13 um. By the sum of
   these figures, area scaling alone would need about four times the device area along the whole
   path to reach 1.0 ps, with the 1.2 V current growing about in proportion.

6.31 Level offsets at the input inverters decide the latch only when they slow the edges (open)
   The level path's tail was steered through hv pmos mirrors into the inverters' gates, so each
   inverter rests off its trip point by the tail current times the 2 kohm bias resistor. With the
   full latch, 20 uA left 23 of 40 receivers off the input's level (the 1u/1u mirror saturated the
   npn13G2 pair), and 60 uA through 6u/1u mirrors put all 40 on it but gave 20.8 ps of static
   recovery and 5.3 ps on the common-mode step (typical, seeds 1 to 10, operating point with the
   input low and high). With a half-size latch 20 uA decided all 40 at typical but gave 7.7 ps of
   recovery. Mirrors kept on by a 10 uA bleed brought that to 3.3 ps (seeds 1 and 2), while 6 of 120
   receivers still started off the input's level (5 at slow). The recovery fell as the mirrors were
   made faster, so it comes from a level path that has not settled inside a half period. With no
   latch, all 120 at the three corners start on the input's level, but recovery is 8.8, 16.6 and
   3.3 ps, the common-mode step moves edges by 3.1, 1.7 and 4.7 ps and duty sigma is 0.46, 0.64 and
   0.49% at typical, slow and fast (seeds 1 to 10). None of these is adopted.

6.32 Level path into the latch nodes held by the set stage (not adopted)
   The level tail was mirrored by four and eight hv pmos outputs straight into the latch nodes, which
   do not filter it. At slow 4 of 40 receivers still started off the input's level with eight
   outputs (about 200 uA). The set stage's inputs rest at the first inverters' trip points, so it
   conducts in class A and the latch node moved only 0.38 V (slow, seed 1, by hand).

6.33 Larger set, buffer and pmos instances for matching (open)
   Three sizings were tried on the receiver bench by hand (seeds 1 to 10, schematic). The set stage
   and buffers at twice the size as separate instances gave duty sigma 0.26, 0.39 and 0.26% and pair
   sigma 1.59/1.92, 2.21/3.13 and 1.25/1.55 ps (rise/fall) at typical, slow and fast, against 0.34,
   0.53 and 0.25% and 2.93/1.79, 4.03/2.91 and 2.28/1.48 ps as drawn, but its static recovery rose
   to 2.9, 7.9 and 2.8 ps and the common-mode step to 1.3 ps at slow. The whole edge path at twice the size gave 0.31, 0.39 and 0.27%,
   2.15/1.89, 3.25/2.77 and 1.67/1.44 ps, 8.9 ps of recovery at slow and 2.59 mA at 1.2 V at
   typical. Every lv pmos split into twice the instances at equal area gave 0.40% and 2.07/1.79 ps
   against 0.28% and 2.53/1.69 ps as drawn over seeds 1 to 20 at typical, with 11 ps more delay.
   With the larger set stage, halving the bias resistors stopped the receiver at slow (20% duty). The
   output driver on the latch nodes with no buffers or cross-coupled pair cut the delay to 113 ps
   and the 1.2 V current to 1.16 mA at typical, but gave 0.70% and 3.34/2.25 ps. The drawn sizing
   stays. Open against 0.17% and 1.0 ps, out of reach in this topology at the planned power.

6.34 Bled level mirrors decide the DC state but cost matching at slow (not adopted)
   An hv nmos pair (4u/0.45u) replaced the npn13G2 level pair, because the pair's collectors sat up
   to 0.8 V below their bases at slow behind the hv pmos diodes. Its 30 uA tail is mirrored by
   2u/0.45u hv pmos devices into the inverters' gates, each diode kept on by a 20 uA bleed, with a
   half-size latch. All 120 receivers at the three corners start on the input's level (operating
   point with the input low and high, seeds 1 to 10), and every bench run starts by gmin stepping.
   Static recovery is 2.1, 3.9 and 1.3 ps and the common-mode step moves edges by 1.7, 2.9 and 1.1 ps
   at typical, slow and fast. Duty sigma is 0.47, 0.98 and 0.30% and the pair's delay difference
   2.80/1.80, 4.42/3.69 and 2.21/1.38 ps (rise/fall), against 0.34, 0.53 and 0.25% and 2.93/1.79,
   4.03/2.91 and 2.28/1.48 ps as drawn. The level path's mismatch alone gives 0.26% and 0.92/1.49 ps
   at slow, as the mirrors' mismatch offsets the inverters' rest levels. It draws 0.89 mA
   at 3.3 V and 1.38 mA at 1.2 V at typical. A 10 uA bleed with 1.5u/0.45u mirrors left seed 3 at
   slow to the transient fallback (receiver bench, schematic, by hand). Open: mirrors matched well
   enough for the rest offsets, or a decision that does not offset the inverters.

6.35 Steered level tail gives the receiver a unique DC state (not adopted, matching open)
   The bled mirrors of note 6.34 are replaced by one steered tail. A 1.4 kohm rppd in each follower's
   sink path sets the level pair's gates 0.56 V below the followers. An hv pmos pair (8u/0.45u)
   steers about 50 uA into the gate of the inverter whose input is high, and hv nmos sinks (2.4u/2u)
   draw about half of it from both gates, so both sides rest 40 to 60 mV off their trip points
   (typical operating point). The latch is at half its former size. Without the sinks the current
   only raised the gates, and the falling edge came 17 ps after the rising one at slow seed 8. At
   full latch size 26 of 40 receivers at slow still started off the input's level. As drawn, all
   120 receivers at the three corners start on the input's level (operating point with the input low
   and high, seeds 1 to 10, by hand), and every bench run starts by gmin stepping. The next table
   gives the receiver bench's figures against the former level path (signoff sim, seeds 1 to 10,
   schematic).

   =================================  ===============  ===============  ===============
   Figure                             Typical          Slow             Fast
   =================================  ===============  ===============  ===============
   duty sigma (%)                     0.56 (0.34)      0.93 (0.53)      0.43 (0.25)
   pair sigma, rise/fall (ps)         2.57/2.19        3.97/3.64        1.95/1.78
   former pair sigma (ps)             2.93/1.79        4.03/2.91        2.28/1.48
   static recovery (ps)               0.96 (1.71)      1.08 (1.81)      0.43 (0.63)
   common-mode step (ps)              0.41 (0.41)      0.77 (0.48)      0.44 (0.38)
   delay, worst rise/fall (ps)        167.6            251.5            122.7
   =================================  ===============  ===============  ===============

   The steered tail's own mismatch gives 0.13% and 0.58/0.59 ps at slow, against 0.26% and
   0.92/1.49 ps for the mirrors of note 6.34, so the wider duty spread comes from the other groups,
   which were not measured one by one with the smaller latch. It draws 0.74 to 1.14 mA at 3.3 V and 1.35 to 1.37 mA at 1.2 V at
   typical (seeds 1 to 10). Open against 0.17% and 1.0 ps. It is not in the product, because its
   duty spread is wider than that of the landed receiver and the rebuilt divider that needs its rest
   state is not adopted.

6.36 FLL divider beside the rebuilt divider still has no operating point (open)
   Operating-point copies of the model bench's PFD-offset deck were run at typical with the rebuilt
   divider of notes 4.31 to 4.35 and the bias block's keepers of note 4.30 (by hand, schematic). With
   the options of the divider bench (rshunt 1e8, reltol 1e-4, itl1 and itl6 1000) and without the FLL
   divider, its receiver, the PFD and the FLL pump, true gmin stepping completed in 18.5 s of CPU.
   With the FLL divider added, gmin stepping, source stepping and the transient fallback all failed
   after 172 to 217 s, the fallback on the bias block's xq1, and 50 gmin and source steps failed as
   well. The FLL divider with the bias block and a fixed CML input converged by true gmin stepping in
   2.2 s. So the FLL divider solves alone, and the pair of dividers does not, which leaves the
   whole-deck runs on their held start (pending pfd_windows and loop_check_held_start). Open.

6.37 Cross-coupled pair of the AC-coupled receiver bistable at rest (not adopted)
   Notes 6.37 to 6.43 concern a reworked AC-coupled receiver and its bench, neither of which is in
   the product, whose cml2cmos keeps its cross-coupled pair. With static input every stage of
   cml2cmos rests at its trip point, and there the weak cross-coupled pair had more gain than the
   stages that drive it. A by-hand operating point of the landed cell alone (typical, nominal, 50 uA
   ideal bias, input low, schematic) put pre_p and pre_n at 0.623 V, where the pair's inverter had
   0.484 mS of transconductance against 0.148 mS of conductance at each node, a loop gain of 3.3 per
   inverter. On the receiver bench of note 6.38 (typical, seeds 1 to 10) its operating point put
   each output at 0 or 1.2 V by seed. By those figures a pair with gain below one would be under a
   quarter of its size, too weak to join the sides. An hv pair (3u/0.45u and 6u/0.45u), off around
   the trip point, had a loop gain of 0.29, 0.26 and 0.59 per inverter at typical, slow and fast and
   returned to the symmetric point from a nodeset on one side, but it gave 3.23/4.09 ps of pair
   sigma (rise/fall), 0.49% duty sigma and 40.9 to 44.0 ps on the common-mode step at typical, no
   better than no pair, and was not adopted. In the reworked cell the pair is gone, and a 4 fF cap
   from each side's first output into the other side's gate, which has the same polarity, joins the
   sides only while the clock runs. With static input low and high, all 60 receivers at the three
   corners reach their operating point by Newton or dynamic gmin stepping, and that point has no
   loop with gain, because the caps open the only loop between the sides (receiver bench, signoff
   sim, seeds 1 to 10, schematic).

6.38 Receiver bench judged the AC-coupled receiver before its bias settled (not adopted)
   The bench's steady window ran from 2 to 5 ns, which suited the receivers of notes 6.29 to 6.35.
   The AC-coupled bias takes some 20 ns, so the landed cml2cmos read 69.1 to 71.5% duty, 267 to 294
   ps of delay and 1,270 ps on the common-mode step (typical, seeds 1 to 10). In the reworked bench
   the transient starts from a balanced input, the clock runs for 25 ns before the steady window,
   the static stretches follow, and the figures give the delay error 5, 10 and 20 ns after each
   static input. Two operating points with the input held low and held high come first.

6.39 Matching of the AC-coupled receiver set by its first inverters (open)
   Mismatch was kept to one group at a time on the two-instance cell (typical, seeds 1 to 10,
   signoff sim, schematic). The followers, sinks, bias, caps and resistors alone gave 0.40/0.40 ps
   of pair sigma and 0.016% duty sigma, and the first inverters alone 2.35/2.67 ps and 0.18%. They
   switch with only about 0.11 V either side of their trip point, so their delay is the difference
   of two near-equal currents, as in note 6.26. A by-hand operating point of 60 lv nmos of each
   kind at 0.6 V gate and drain (typical) gave a current sigma of 6.07% for one 4u/0.13u instance,
   5.73% for four 1u instances, 3.63% for one 16u instance and 3.41% for four 4u instances, so lv
   MOS mismatch in this kit falls with gate area and separate instances of equal area gain little.
   The next table gives the cells tried on the receiver bench of note 6.38 at typical.

   ====================================  ==========  ========  =========  =========
   Cell                                  Pair (ps)   Duty (%)  Step (ps)  1.2 V mA
   ====================================  ==========  ========  =========  =========
   landed, with the cross-coupled pair   3.42/3.21   0.36      20.8-24.3  0.74-0.76
   pair removed                          3.13/4.80   0.42      41.5-46.4  0.65-0.67
   pair removed, 4 fF cross caps         3.15/2.22   0.30      28.4-31.1  0.65-0.67
   pair removed, 8 fF cross caps         3.26/2.17   0.33      24.1-26.9  0.66-0.67
   two instances, 4 fF cross caps        2.56/1.95   0.34      28.7-30.9  0.96-0.97
   as above, first stage four            1.04/2.54   0.34      25.6-29.0  1.30-1.32
   ====================================  ==========  ========  =========  =========

   The cell keeps two instances of every device but the bias diode, with the dummy driver removed.
   Its pair sigma is 2.56/1.95, 2.68/2.32 and 1.96/1.48 ps and its duty sigma 0.34, 0.53 and 0.22%
   at typical, slow and fast (receiver a), with 190 to 205, 263 to 277 and 132 to 147 ps of delay.
   It draws 0.56 to 0.93, 0.65 to 1.06 and 0.48 to 0.78 mA at 3.3 V and 0.96, 0.78 and 1.25 mA at
   1.2 V, against about 0.5 and 0.67 mA planned, and a bench run took 26 to 48 s of CPU. A first
   stage at four instances costs another 0.34 mA and 43% more CPU for no clear gain over ten
   seeds. Open against 1.0 ps and 0.17%.

6.40 AC-coupled receiver moves its edges on a common-mode step and after static input (open)
   Each gate takes three quarters of a common-mode step, and only the 4 fF cross caps act
   against it. A 50 mV step of the CML loads moves the edges by 28.7 to 30.9, 51.5 to 54.0 and
   20.3 to 23.4 ps at typical, slow and fast, and the landed pair gave 20.8 to 24.3 ps at typical.
   After 20 ns of static input the first output edge comes as much as 2.4, 4.3 and 1.2 ns late,
   and the delay is then off by up to 23.3, 51.3 and 15.8 ps after 5 ns, 4.7, 4.5 and 4.0 ps after 10 ns and 0.30, 0.09
   and 0.34 ps after 20 ns (typical, slow, fast). With the input held, the output drifts through a
   whole swing some 8 ns after the clock stops and settles near 0.63 V (typical, seed 1). All
   figures are from the receiver bench, signoff sim, seeds 1 to 10, schematic. Open: the plan
   keeps the copy's static stretches short, but a hold longer than a few nanoseconds needs the
   20 ns settling before its duty and strobe figures hold.

6.41 Gain stage tail from the bias current saturated its pair at slow (fixed in the reworked cell)
   In the reworked receiver of notes 6.37 to 6.40 an npn13G2 gain pair sits between the input
   followers and the coupling caps. With its 0.7 mA tail mirrored from ibias, swing and load drop
   followed the bias current and the rppd corner. At slow the drop grew to 0.51 V and the swing to
   0.94 V, so the on side's collector sat 0.72 V below its base with 0.09 V of VCE, and at fast the
   swing fell to 0.56 V (operating point with the input low, nominal, schematic, by hand on the
   receiver bench's deck). Fix: the tail is an rppd resistor like the loads, so swing and drop are
   ratios of like resistors. With the input low the off side's VCE is 1.22, 1.10 and 1.31 V and the
   on side's collector sits 0.38, 0.41 and 0.37 V below its base at typical, slow and fast, and the
   collectors swing 0.76, 0.74 and 0.79 V.

6.42 Receiver with a gain stage meets its duty spread but not its pair matching (open)
   The gain pair steers 0.7 mA through 1.07 kohm loads hung from a common 0.4 V drop, which keeps
   every npn13G2 below 1.5 V of DC VCE at -40 C. The followers' sinks fell to 200 uA a side, as they
   now drive only the pair's bases. The larger swing first made the settling after static input
   worse, and 20 ns after it the delay was off by 4.3 ps at typical with the mirrored tail and by
   5.8 and 3.1 ps at slow and fast with the resistor tail. Halving the bias resistors to 100 kohm
   each brought that to 0.34 and 0.32 ps at typical and slow. The second stage's pmos grew from 11.5
   to 14.5 um, because the duty read 51.1 to 51.6% (receiver bench, signoff sim, nominal,
   schematic). The next table gives receiver a's figures (receiver bench, signoff sim, seeds 1 to
   10, schematic), with those of note 6.39 in brackets.

   ================================  ================  ================  ================
   Figure                            Typical           Slow              Fast
   ================================  ================  ================  ================
   duty sigma (%)                    0.122 (0.34)      0.146 (0.53)      0.102 (0.22)
   duty sigma, receiver b (%)        0.149             0.176             0.132
   pair sigma, rise/fall (ps)        1.97/2.25         2.40/2.86         1.59/1.69
   former pair sigma (ps)            2.56/1.95         2.68/2.32         1.96/1.48
   duty (%)                          49.88 to 50.26    49.35 to 49.80    50.40 to 50.66
   delay, rise and fall (ps)         197 to 202        262 to 269        147 to 153
   common-mode step (ps)             6.4 to 6.7        9.2 to 9.7        4.1 to 4.5
   first edge after static (ps)      1,130 to 1,816    2,398 to 2,409    518 to 1,202
   delay error after 5 ns (ps)       18.6 to 19.6      21.2 to 22.7      12.0 to 12.8
   delay error after 10 ns (ps)      3.8 to 4.3        3.9 to 4.5        2.2 to 2.5
   delay error after 20 ns (ps)      0.24 to 0.45      0.13 to 0.27      0.12 to 0.27
   3.3 V current (mA)                0.98 to 1.16      0.94 to 1.14      1.04 to 1.20
   1.2 V current (mA)                0.91              0.83              1.05 to 1.06
   time a run, one core (s)          31 to 36          27 to 32          38 to 48
   ================================  ================  ================  ================

   All 30 runs reached both operating points by Newton or dynamic gmin stepping, without the
   transient fallback, and each read the same operating point with the input held low and high,
   because the caps block the input at DC. The duty spread is inside 0.17% for receiver a at every
   corner, and receiver b reads 0.176% at slow. The common-mode step moves edges by about a fifth of
   what it did, and what is left comes from the resistor tail, which passes the step. The pair's
   delay difference is about as before, its rise better and its fall worse. The gates swing 0.42 to
   0.84 V at typical (nominal, by hand), only 0.55 of the collectors' swing, as the inverters' own
   capacitance divides it. With mismatch kept to one group at a time (typical, seeds 1 to 10,
   signoff decks run by hand), the first inverters alone gave 2.20/1.95 ps and 0.082%, and the
   followers, gain stage and its resistors 0.83/0.84 ps and 0.010%, and the second inverters and
   output driver 0.93/1.04 ps and 0.039%. The first inverters still set the matching. Their gates
   swing about 0.21 V either side of the trip point, twice the 0.11 V of note 6.39, yet their part
   moved only from 2.35/2.67 to 2.20/1.95 ps, so it is not set by the swing alone. Coupling caps of
   twice the area gave 1.84/2.10 ps and 0.122% with 3.4 to 3.8 ps of delay error 20 ns after static
   input (typical, seeds 1 to 10, signoff decks run by hand), and were not adopted. First inverters
   of twice the width gave 1.66/1.73 ps and 0.137% with the duty moved to 49.19 to 49.61% and 1.29
   to 1.31 mA at 1.2 V (the same typical seeds, by hand), and were not run at slow and fast. Open
   against 1.0 ps.

6.43 Reworked receiver stopped the check run's supply ramp at fast (open)
   With the receiver of notes 6.37 to 6.42 in letdiv.spice the loop bench met every row at typical
   (lock 0.166 ps, model agreement 7.13%, 78.12 mW, FLL count 25.00056) and the model bench gave
   4.235 MHz, 831.3 ns and 0.364 ps (signoff sim, typical, schematic). In the clean-clone signoff
   run of that commit every other row held at every corner as before, but at fast the check run's
   supply ramp stopped at 2.07 ns with a time step too small on xdut.xvco.xq1, so the check run
   gave no sign and no FLL count there, and the run ended SIGNOFF FAIL. The receiver was taken out
   of the product again. Open: the held-start ramp with the reworked receiver at fast.

6.44 Windows centred without the chain's delay and the hold's half period (fixed)
   pfd.spice centred the windows one sampler delay after the rising reference edge. At lock the
   tank crosses one sampler delay after the falling edge, 12.5 VCO periods later, and the divided
   edge reaches the PFD the chain's delay after that, modulo one VCO period. The loop bench's check
   run, the one deck that holds the whole chain, gave that delay from the tank's rising crossing to
   the FLL clock at the PFD as 86.0, 33.4 and 30.0 ps at typical, slow and fast (mean of the five
   edges of its second half, signoff sim at each corner), so with the windows' centre at 31.5, 49.5
   and 20.3 ps (model bench, 9 ps steps) the lock point sat 19.9, -40.2 and -33.8 ps from the
   centre. The committed model parameters with pfd_offset_s at 20.1, -39.6 and -33.8 ps (from the
   last edges alone) gave relock of 896.9, 1003.2 and 1075.0 ns (letdiv-model relock by hand). The model bench's offset also had the
   opposite sign to the model's, which reads a positive offset as a late divided edge; relock was
   judged at plus and minus 10 ps, which hid both.
   The chain's delay moves with corner by close to a VCO period. A CMOS delay in the reference
   input alone, with the rising-edge clocking, could not follow it modulo one period: the best
   length left about 11 ps at fast (kit delay runs and 9 ps PFD runs by hand, not adopted). A
   dlygate4sd1_1 and a buf_1 with the clocking below left 39.6, 36.6 and 31.5 ps (PFD runs at 3 ps
   steps by hand, not adopted). Fix: the top level clocks the divider on the VCO's falling
   crossings, which moved the chain's delay by 62.5 ps to 23.54, 95.85 and 92.49 ps (check runs);
   and the reference passes a dlygate4sd1_1, an inv_2, 2.7 kohm of rhigh into a 1.4 um square MIM
   and an inv_1 before its buf_1, about 200 ps at typical, the RC stage's smaller spread at slow
   bringing slow in line. PFD runs at 3 ps steps by hand put the lock point 4.3, -3.8 and 3.0 ps
   from the centre, and the model bench 4.94, 0.03 and 3.00 ps (make model-params, 9 ps steps); the
   windows' widths did not change. The stepped PFD deck's 1.6 ns cycle
   then left the outer flag clear beyond the window at slow; it now runs 2.4 ns, which gave the same
   windows as 3.125 ns there. The chain's delay is typed into bench/model/pfd_chain.txt, the loop
   bench's row pfd_chain_table holds it to the check run, and the model bench's row
   pfd_lock_offset gives the offset. The offset is taken at the sampler's held zero. In the clocked
   run before the change the pump current crossed zero 1.6, 0.7 and 3.3 ps later, interpolated
   between its two phases, and the loop bench's settling run, with its stand-in buffer, settled 5.2,
   4.9 and 7.4 ps later. The first loop bench runs of the fix stopped in their first open-loop run
   with "device already exists": the new delay's instances took the names XRD1 to XRD3 of the reset
   delay chain. They are XCD1 to XCD3 now.

6.45 Windows centred on a one-way stepped run (fixed)
   A window flag keeps the previous cycle's decision near the windows' edges, so the model bench's
   PFD run, which stepped the divided edge upward from 90 ps by 9 ps a cycle, moved the edges it
   crossed the way it stepped, and the centre with them. Steady runs by hand (schematic), one offset
   a run for five cycles from a reset of the PFD (2.5 and 5 ps grids), put the centre at 229.4,
   315.6 and 168.1 ps at typical, slow and fast, against 234.0, 321.7 and 171.0 ps from the stepped
   run, and every cycle of every steady run gave the same flags. With the bench reading steady
   offsets on the unchanged circuit, the lock point sat 9.44, 5.29 and 6.01 ps from the centre where
   the stepped run gave 4.94, 0.03 and 3.00 ps, and the windows' half-widths read 27/60, 39/84 and
   21/45 ps (inner/outer) against 31.5/67.5, 49.5/90 and 22.5/49.5 ps (schematic, make model-params,
   6 ps steps). Relock on those parameters rose from 834.4, 856.3 and 1003.1 ns to 843.8, 871.9 and
   1006.3 ns (model, letdiv-model relock), through the narrower windows; at the measured offset it
   read 834.4, 790.7 and 959.4 ns at the worst kept band.
   Fix: the model bench holds each offset for two cycles after a reset pulse and reads the second,
   and row pfd_steady_flags counts offsets whose two cycles differ. The centring delay's MIM grows
   from 1.4 to 2.1 um wide, which adds 7.8, 10.2 and 5.7 ps to the reference input at typical, slow
   and fast (schematic, by-hand run, pin to flip-flop clock). Steady runs by hand on a 2.5 ps grid
   put the lock point 0.8, -1.4 and 0.9 ps from the centre with 2.1 um; 1.7 um left 5.2, 3.0 and 3.4
   ps and 2.0 um 2.7, -0.1 and 0.9 ps. The model bench gives 0.44, -3.71 and 0.01 ps, with no
   unsteady offset and the windows' widths unchanged (schematic, make model-params). Relock at the
   measured offset is now 643.8, 828.2 and 534.4 ns (model, letdiv-model relock); the row is still
   set by the budget's ends, unchanged by the fix, and misses at fast (pending relock). The PFD run
   took 136 to 173 s of CPU a corner in the clean-clone .ci/run, against 51 to 75 s stepped. The
   offset is still taken at the sampler's held zero (note 6.44).

7. Control logic
================

7.1 Port named after a keyword
   The strobe copy's release request is called release, which is a SystemVerilog keyword, so the
   port list did not parse. Fix: the port is the escaped identifier \release, which Verilator, Icarus
   and Yosys accept under the same name.

7.2 Array parameters in Icarus
   Icarus 13 refuses unpacked and packed array parameters, so the pump code table did not compile
   there. Fix: the table is a function of a case statement.

7.3 Setup slack at the slow corner
   The first RTL had -2.1 ns of slack in generic mapping and -0.55 ns after stock synthesis on the
   slow library. Causes: a 17-bit divide step, decisions decoded through the next state, and a
   saturating 13-bit FLL counter. Fix: registered decisions and timer flags, sums and differences
   split over two cycles, a 10-bit divider and a 14-bit FLL counter clamped on the reference side.

7.4 Store search faster than the ladder
   The first store search gave each bit four reference cycles, but the ladder needs up to about
   180 cycles to settle to a new code at the slow corner, and the comparator must auto-zero over the
   settled level. Fix: 196 cycles a bit with the comparator in auto-zero for all but the last.

7.5 Standby preset from a ladder tap
   In standby the preset switch was left on the lock tap, so vtune would have been held on the
   nearest 0.1 V tap rather than on the stored code. Fix: tap code 7 selects vtune_dac, set in the
   same cycle as the pump is isolated and kept until the FLL is engaged after wake.

7.6 Window flags read as clear with no divided edge
   The PFD's flag flip-flops reset to "inside" and are clocked only by the PFD's own reset, so with
   the dividers held or the VCO off the logic saw both windows clear and declared lock. A by-hand
   deck of pfd.spice alone (schematic, typical) read both flags at 0 V from reset through four
   reference cycles with no divided edge. Fix: each flop holds "inside" and the flag is its inverted
   output, so both read as set until a comparison has completed; the same deck at typical, slow and
   fast then read them at the supply until the first comparison, and as before after it.

7.7 Lock kept with the divided clock stopped
   The FLL count was handed over by a handshake and held in the FLL clock's domain, and lock was never
   checked by a count, so a stalled divider left lock and ready high. Fix: the count is cleared from
   the reference domain at each window's start and read a fixed eight cycles after its end, lock needs
   a 256-cycle count of 256 plus or minus 1, and the count is repeated every 4096 cycles while locked.
   A copy of the logic without the count check kept lock through 40,000 cycles with the divider
   stopped (logic bench, typical parameters); the logic now drops it after 4,163 cycles.

7.8 Calibration failed on one band's flat end
   A K_VCO count outside the pump table sent the sequencer to cal_fail, and the K_VCO taps could reach
   0.9 V. A copy of the logic with that path ended in cal_fail at 14 of 41 grid positions at slow with
   a band that the rule keeps (logic bench band grid sweep, slow parameters). Fix: the lock tap is kept
   within 0.5 to 0.7 V so both taps lie inside 0.4 to 0.8 V, and a refused K_VCO tries the next band,
   up when the lock lies in the band's upper half and down otherwise.

7.9 Standby honoured only from lock
   Standby during calibration, acquisition, relock or cal_fail left the VCO running, and a request
   withdrawn during the store still ran all eight bits. A copy of the logic without the standby path
   failed eleven cases of the logic bench (typical parameters). Fix: standby from any other state
   powers down with nothing stored and the wake calibrates afresh, and a withdrawn request returns to
   lock with the comparator off and the store dropped.

7.10 Pump table short of the kept bands' K_VCO
   With the lock tap kept inside 0.5 to 0.7 V, bands that the keep rule accepts count K_VCO from 48 to
   94 at typical and 36 to 92 at slow over the band grid sweep, against 42 to 92 for codes 1 to 14
   (logic bench, pump_table_reach cases, model parameters). Sixteen codes a twelfth of an octave apart
   span 2.24 times, and the kept bands need 2.6. Such a band is refused and the next one kept, so no
   sweep position ends in cal_fail, but the table does not cover every kept band with a code to spare.
   The case stays in the logic bench as a listed miss.

7.11 Reset test passed a synchronous reset
   The test ran both clocks through reset, and reset_n started at 0 with no edge, so a flop with a
   synchronous reset was defined by the first clock edge. The old test gave 0 unknown outputs on the
   strobe register made synchronous. Fix: the first reset comes from an unknown level with both clocks
   still, and a second reset checks every output against its reset value; the same patch now gives 5
   unknown outputs.

8. Loop model
=============

8.1 Step check off by 22%
   The model's small-step check against its own linearised loop started from the detector's zero,
   but the pump's offset moves the lock point by 0.22 ps, so a 1 ps step was measured from the wrong
   point. Fix: the step starts from the offset lock point, and the two now agree to 0.01%.

8.2 Spurious FLL edge at every divider release
   The divider's next-edge count survived its reset, which gave one FLL edge before the first sample.
   Fix: the first edge comes one whole divided period after the restart, with a test.

8.3 False-lock check too strict
   Judging the phase at lock against the inner window flagged a converging 25.5 ps lock at the fast
   corner's parameters. Fix: the logic bench checks the outer window at lock and the phase settling at
   the true point within 2 ps.

8.4 Model step run refused unsettled runs
   The step mode failed when its run did not settle within 2 ps, so the loop bench's comparison gave
   no figure at typical and slow. Fix: the mode prints step_settled as 0 or 1 and keeps the
   trajectory either way.

9. Model bench
==============

9.1 PFD windows moved with the time step
   Steps of 25 to 50 ps moved the PFD's inner and outer thresholds by 4 to 12 ps, because the
   arbiters' race was resolved too coarsely. Fix: a 10 ps maximum step, checked against a 5 ps run.

9.2 .noise aborted
   The noise runs stopped because the input source had no AC value. Fix: a separate input source
   with ac 1.

9.3 Temperature override lost after reset
   A run's option temp was reset to the header's .temp. Fix: a .temp card in the run's own deck.

9.4 Sliding-phase pump slope is not the pump's gain
   A phase sliding 1/6 of a VCO period per cycle read only 0.32 to 0.45 of the pump's DC gm, because
   the pump current lags the held voltage by a cycle plus a pole and the hold capacitors keep 14% of
   the last sample. Fix: the gain is measured with the phase held fixed (0.99 to 1.01 of DC gm), and
   the delay, pole and carry-over are fitted from the same run as model parameters.

9.5 vtune_dac deck had no operating point at -40 C
   The comparator's inverter chains and the switch tree started far from their levels, and KLU gave
   NaN. Fix: the deck starts from hints for the standby state at code 255.

9.6 Pump gain read at one time point
   Under trap the pump's output node rings numerically, and a single-point read caught up to +9.8% at
   code 8. Fix: gear integration in that deck and a time average over 0.5 to 0.9 of each dwell.

9.7 Calibration failed at slow on the K_VCO count
   The lock tap comes from a linear interpolation of the 0.4 and 0.8 V counts, and the tuning curve is
   S-shaped, so at slow the count around tap 0.7 V read 450 MHz/V where the local slope is
   595 MHz/V, below a table centred on 715 MHz/V, and the model's cold start ended in cal_fail. Fix:
   the table is centred on the counted spread, 606 MHz/V.

9.8 DAC deck operating point fragile at slow
   In the clean-clone run's copy with the filter_zero_half fault planted, the model bench's DAC deck
   at slow failed gmin and source stepping at the first point of its temperature sweep (-40 C, on
   the bias core) and fell back to the transient operating point, although the same deck converges
   at slow in the product. Fix: the sweep walks down from 105 C in 14.5 C steps, each point starting
   from the last, and the drift measurement takes a sweep in either direction.

9.9 One failed model mode hid every model figure
   With the filter_zero_half fault planted at slow, the loop does not reach lock within the
   relock run's count, so the standby request is never granted and the model's relock mode fails.
   The model bench then exited without printing the bandwidth, and the fault was not caught at that
   corner. Fix: each model mode (bandwidth, jitter, relock) prints its figures on its own, and a mode
   that fails leaves only its own rows without a value. In the signoff faults check the fault now
   moves the bandwidth to 2.14 to 2.59 MHz over the three corners.

9.10 Wake read against a run with the same drift (fixed)
   The wake run was read against a 1.9 ns run started from the operating point. Its tank also
   starts from rest, so it sat at the same early point of the varactor reference's slow return and
   the table read 0.28 MHz at 100 to 120 ns at typical while the tank was 2.7 MHz above where it
   settled. Fix: the wake run lasts 1.045 us and is read against its own last window, 1000 to
   1040 ns after rf_enable. It takes fixed 4 ps steps (trtol 100), because the integration's
   frequency error moves with the step. Against a 2.5 ps run at typical, 4 ps steps agreed within
   0.17 MHz in the first 15 ns and 0.02 MHz from 40 ns on, while 5 ps steps were up to 2 MHz off
   (by-hand runs of the wake deck). A stop on a whole number of steps left a last step of 5e-24 s
   that failed at slow, so the run stops half a step later.

9.11 A new row's figure was not printed (fixed)
   Row pfd_steady_flags gave no value in the first clean-clone .ci/run of the steady PFD run: the
   bench measured pfd_unsteady_offsets, but the figures it prints are a fixed list of patterns,
   which left it out. Fix: the list takes it, and a test holds every row of signoff/letdiv.toml that
   reads a PFD figure of the model bench to that list.

10. vtune_dac
=============

10.1 Inverter chains needed gmin stepping
   The comparator's lv inverter chains failed direct Newton from zero, which cost 5 to 8 s an
   operating point. Fix: node hints for the standby state (logic, ladder ends, bias core).

10.2 Disabled comparator fought itself
   An output pull-down against the stage's pmos drew about 250 uA with enable low. Fix: the reset
   switches open and the stage input is pulled to vss when disabled.

10.3 Ladder leakage and settling
   With 3.9 kohm units (0.6 uA) the switch tree's junction leakage moved code 0 by 3 mV at slow, and
   the string's substrate capacitance gave a settling tail of about 1.6 us. Fix: 1 kohm units at
   2.35 uA.

10.4 Reset injection
   The first stage's reset stored -4 mV on its input, about 2.8 mV of input offset. Fix: half-size
   dummy switches, now about -0.1 mV.

10.5 Input switch kick and stored stage transients (fixed at fast by 10.6)
   The vtune and ladder switches kicked the coupling plate by tens of mV and compare glitched for
   1 to 2 ns. Fix: matched gate phases, dummies, and the vtune switch closing before the ladder
   switch opens. The fast corner still decides a 1 LSB difference wrongly. The stage resets open
   two gate delays (about 30 ps) apart while each stage rings for about 0.15 ns from its own reset,
   so the second and third stages store that transient, and the decision threshold sits 3.0 to
   3.5 mV above the ladder (threshold sweeps by hand, schematic). A delay of a 0.6 um long inverter
   before the second and third resets, 0.21 ns at fast and 0.40 ns at slow, brought the threshold
   to about +1.0 mV at typical, -0.04 to +0.46 mV at slow and +0.5 to +0.75 mV at fast, and 0 to
   +1.05 mV over six mismatch samples at fast, with decision delays of 1.42, 2.23 and 0.97 ns in a
   2.8 ns window and every other vtune_dac row unchanged (vtune_dac bench, schematic). It is not in
   the product, because with it the model bench's DAC run at fast meets a singular matrix at the
   ladder's switch-tree nodes during its temperature sweep, which that bench refuses as an error.
   A by-hand copy of that DAC run at fast (no mismatch) did not meet it with one or two such
   inverters before each later reset, so the cause was not found. Note 10.6 replaced the delay.

10.6 Later stages stored the ringing of the stage before (fixed)
   With 0.3 um reset switches the second and third stages, still in reset, rang on the kick of the
   stage before and stored it when their own resets opened (threshold +2.9 to +3.5 mV at fast).
   Two 0.6 um long inverters before each later reset brought the fast threshold to +0.8 mV, but
   put the last reset at 1.95 ns at slow, where the decision below the ladder came only after the
   2.8 ns window (vtune_dac bench and by-hand threshold runs, schematic). Fix: 1 um reset switches,
   with half-size dummies, in the second and third stages, which damp that ringing, with the old
   reset timing. 2 um overshot to about -7 mV at fast on the switches' own charge. The threshold is
   now +0.6 to +1.2 mV at fast by hand. The bench's whole-chain offset reads +1.01, and -0.67 to
   +1.75 mV over ten mismatch seeds at fast, with every decision right and delays of 0.65 to
   1.20 ns; at slow +0.28, and -0.61 to +0.93 mV over the eight seeds that ran, delays 1.73 to
   2.20 ns (vtune_dac bench, schematic). The model bench's DAC run at fast now gives both
   decisions right with no singular matrix (model bench at fast).

10.7 Operating points at slow under mismatch (open)
   At slow, seeds 3 and 8 of the vtune_dac bench fell back to the transient operating point and
   were stopped at 5 minutes: seed 3 at the drift point at -40 C, seed 8 at the standby-entry run
   and again at -40 C, both on the bias core and the ladder, with the comparator off. Seed 5 needed
   true gmin stepping at 105 C. The drift now walks down from 105 C in 14.5 C steps, as the model
   bench's DAC run does (note 9.8). That change ran at typical only, where seed 10 fell back at
   the walk's first point, 105 C. The standby-entry point is the one that fails at ss, 1.14 V and
   -40 C (pending vtune_dac_crossing).

10.8 Output gate replica cost the comparator's operating point (fixed)
   The bench measures the output gate's trip on a replica NOR, swept in DC. Powered during the
   other runs, the replica made the comparator runs' operating point fail gmin and source stepping
   at fast (no mismatch) and at slow on mismatch seed 2, and fall back to the transient operating
   point, although the circuit under test was unchanged. Fix: the replica's supply stays at 0 V
   until its own sweep.

10.9 Ladder reference error under mismatch (out of reach)
   The ladder hangs from the bias block's tap9, and under mismatch its level follows tap9. The kit
   gives every npn13G2 instance a 10% sigma area factor whatever its Nx, which is 3.6 mV sigma on
   the core's VBE difference at 27 C, about 7% of the PTAT current. Bias block alone at fast, ten
   seeds: tap9 at -40 C spans 0.852 to 0.922 V and its drift from -40 to 105 C -23.6 to +11.7 mV;
   with the npn mismatch switched off (mm_ok=0 on its npn instances) 0.896 to 0.903 V and -1.3 to
   +1.5 mV, so the npn pair and XQ3 set the error and MOS and rppd mismatch alone leave up to
   3.6 mV. Eight separate instances for each of XQ1, XQ2 and XQ3 cut the spread at -40 C to
   0.858 to 0.870 V and the drift's spread to 6.3 mV (by-hand bias runs, schematic). In the
   vtune_dac bench over ten seeds the held error against the ideal levels read 4.2 to 47.8 mV at
   fast and 8.3 to 70.3 mV at slow (eight seeds), and the drift 1.4 to 23.6 and 1.5 to 23.6 mV.
   Meeting 2.35 mV at 3 sigma would take several hundred separate instances in each place, or a
   trim. A ladder from the 1.2 V supply has no temperature drift but is 5% off at the slow and
   fast supplies (45 mV at the top code). The store search compares vtune with this same ladder, so its
   absolute error cancels in the held voltage, and only the drift over the standby temperature
   change, the hold drop, one step and the comparator's offset reach it. Out of reach without trim
   (pending vtune_dac_offset).

10.10 Ladder from vdd settled past the search's bit time (fixed)
   The ladder was moved from tap9 to vdd, with a 127.5-unit string above code 255 like the one
   below code 0, so that every tap is a fixed fraction of the supply and 10.9's reference error
   no longer reaches the held voltage. With 1 kohm units the string grew from 382.5 to 510 units
   and the highest resistance seen from a tap from 85 to 128 kohm. The first search step then
   settled to a quarter step in 738 ns at slow, 238 reference cycles against the sequencer's 196
   a bit, and the tree's junction leakage at 105 C bowed the taps up by 1.5 mV near mid-scale
   (vtune_dac bench at slow, schematic). Fix: 750 ohm units (383 kohm, 3.1 uA at typical), which
   settle in 152, 173 and 129 cycles at typical, slow and fast and bow the taps by 1.1 mV.

10.11 Drift walk lost its operating point on slow seeds (fixed)
   With the vdd ladder the walk from 105 to -40 C in 14.5 C steps fell back to the transient
   operating point on slow seeds 2 (first point) and 9 (part-way), and both runs were stopped at
   5 minutes (vtune_dac bench, ten seeds). By hand, seed 2 walked in 2.5 C steps passed on two
   runs and failed at -27.5 and -35 C on two runs of the identical deck, while a copy with the
   bias block alone walked cleanly on three runs, so the DAC's side of the deck set it. With a
   1e15 ohm shunt at every node (rshunt), which gives the stack nodes between two off devices in
   the DAC's gates a DC path, three runs of that deck passed with identical iteration counts.
   Then in the bench all ten slow seeds walked, but a fresh point at -40 C after the walk fell
   back on seed 8. Fix: rshunt and 2.5 C steps, with the cold taps read at the walk's own last
   point. Every operating point of the bench then converged without the fallback at typical, slow
   and fast on ten seeds each, in 45 to 140 s of CPU a run (vtune_dac bench, schematic). Identical
   runs still differ in their gmin steps, so this is a margin, not a proof.

10.12 Crossing at ss, 1.14 V and -40 C with the vdd ladder (open)
   A copy of the slow decks of the ten-seed run with .temp -40 was run by hand. The nominal deck
   and seeds 1 to 4 and 9 reached every operating point without the fallback, but seeds 5, 7, 8
   and 10 found no DC solution for the first standby point or a later one, and seed 6 lost a
   comparator run. Every deck that finished decided the 1 LSB difference wrongly: an input switch
   kick drives d3 to about 0.18 V and it has not recovered when the 2.8 ns window closes. The first
   search step took 193 to 201 reference cycles to settle against the sequencer's 196 (by-hand
   runs, schematic). Not mended (pending vtune_dac_crossing).

10.13 Ladder from vdd held back by the model bench (fixed)
   The ladder from vdd of notes 10.10 to 10.12 met dac_step, dac_output_error and dac_drift over ten
   seeds at every corner (vtune_dac bench, schematic, signoff sim), but in the clean-clone signoff run
   the model bench's DAC deck lost its operating point at slow, in the -40 C point of its temperature
   sweep: gmin and source stepping failed and the transient fallback stopped on the bias block's
   xq1. Without that deck the model bench gave no bandwidth, relock or jitter at slow. The ladder
   from tap9 came back until note 10.14 found the cause, and the ladder from vdd is now in place.

10.14 Drift sweep of the model bench lost the bias core at -40 C (fixed)
   The model bench's DAC deck walks the temperature from 105 C to -40 C, each point from the last
   one's solution. In 14.5 C steps its -40 C point lost its operating point at slow on the bias
   block's xq1 with the ladder from vdd, and again with the ladder from tap9 once 1 Mohm pull-ups
   were added to the bias block's enable levels, while a fresh operating point at -40 C converged by
   dynamic gmin stepping in both builds (by-hand runs of the slow deck). The bias core has a DC state
   there, and the sweep's step was too long for the solver to follow. Fix: 2.5 C steps, as in the
   vtune_dac bench (note 10.11). No point then needs gmin stepping, and the deck took 19.9 s of CPU
   against 42.5 s (by hand, slow). With the ladder from vdd the model bench then gave bandwidth
   4.109, 4.424 MHz and relock 890.7, 984.4 ns at slow and fast (model bench, signoff sim).

11. Run cost
============

11.1 KLU kept out of most decks
   The KLU solver ran the divider bench's first 12 ns in 106 s of CPU against 190 s at typical, with
   the same edges. Over the thirty seeds it lost the operating point at slow seed 8 (the transient
   fallback), and it found another DC state for the receivers' outputs, which moved early strobe
   edges by up to 3.4 ps. In the model bench's VCO and clocked decks it reported a singular matrix at
   typical and slow, and in the vtune_dac bench it saved nothing. KLU stays in the VCO and bias
   benches only, where the figures moved by 2.4e-4 or less, so make check still exceeds its budget
   (pending divider_cpu). The receivers need start states of their own before KLU can return to the
   divider bench.
   In the loop bench KLU now runs the lock point sweep and the settling run, whose oscillator and
   dividers are stand-ins. There every settling check and every printed figure stayed the same at
   all three corners (loop bench, schematic), and a 20-cycle settling run at typical took 50.2 s of
   CPU against 54.2 s with SPARSE (by hand, schematic). Loading the devices takes 88% of that run
   and the factor and solve 7%, so no solver saves more there. At slow the first Newton attempt of
   these runs meets a singular matrix at a noise node of the filter's PMOS, and dynamic gmin
   stepping then reaches the same operating point as SPARSE. In the open-loop fit runs KLU finds
   the PFD's inner flag low at typical and slow, where SPARSE finds it high. The start run meets
   singular matrices on its way to the same operating point, and to the held operating point of the
   tank and check runs KLU took 415 iterations and 69 s against 277 and 59 s at typical (by hand,
   schematic). Those runs keep SPARSE. In the model bench KLU needed the transient fallback in the
   sampler deck at slow, lost the operating point of the DAC deck at slow and saved no CPU in the
   PFD deck (by hand, schematic, on the clean-clone run's inputs), so the model bench keeps SPARSE.

11.2 Options set in a control block are lost at reset
   A reset reloads the deck and drops every option set in the control block, so the bias bench's
   10 us ramp after its reset ran with trapezoidal integration and no rshunt, although its comment
   asks for gear. The same held for the method set in vco_sweep.inc, vco_curves.spice and the model
   bench's VCO runs, where the lost method was trapezoidal, the simulator's default. Fix: each of
   those decks sets its method with an .option card, which a reset keeps, and the bias and VCO decks
   print the method of their runs in the log. The bias start-up stays at 165, 196 and 149 ns at
   typical, slow and fast from the 2 ns ramp (bias bench, schematic) and every output is within 2%
   before the 10 us ramp ends. Only the 10 us ramp's final values moved, by 1.8e-4 or less, and
   rshunt alone moved them. The VCO and model bench figures at typical are unchanged to the last
   printed digit.

11.3 Divider operating point paid for its held nodes (open)
   At typical one divider run cost 355 s of CPU, 133 s of it in the operating point (divider bench
   by hand, schematic, seed 1). In every
   iteration ngspice clears the row of each of the 881 held nodes with a pass over all 4,375 circuit
   nodes, so an iteration there cost about 69 ms against 1.4 ms in the transient. Holding only the
   263 divider nodes, with the inner nodes of the kit's npn13G2 and resistors left free, cut the
   operating point to 54 s at typical, 35 s at slow and 17 s at fast with every figure of seeds 1
   and 2 within 0.065 ps, but at typical seed 9 every gmin and source step then failed and the
   transient fallback stopped at xbias.xq1, so the full hold stays. KLU with the shorter hold gave
   the same figures at typical seed 1 in 211 s and again lost the operating point at slow seed 8.
   Fix so far: the run saves only the eight vectors the post script reads, with identical waveforms
   and 42 MB resident against 588 MB. Open: a start state that needs fewer held nodes.

11.4 Divider bench start and slots set its duty figure (open)
   The clock receiver's AC-coupled inputs are still settling at the 9 ns start. The cycle at 9.5 ns
   has 54.1% duty and the level is reached near 14 ns, so duty_pct from 9 ns is 0.17 to 0.48% above
   its value from 14 ns (divider bench by hand, schematic, typical and slow, seeds 1 and 2). Each slot start moves one or two clk_out
   cycles to periods of 592 to 664 ps and duties of 46.2 to 54.1% (typical seed 1). A shorter start
   or slot changes duty_pct by more than 0.05%, so the bench keeps its 54 ns. Open: judging the duty
   after the receiver has settled and away from the slot starts.

11.5 Divider runs cut by solver, step and hold without a result at every seed (open)
   Three ways to cut the thirty divider runs were tried on copies of the clean-clone run's decks
   (schematic, divider bench by hand). The run is bound by its 2.47 ps step: the first 14 ns take
   5,702 time points of 4.35 iterations at 1.3 ms each, 80% of it in the models of 241 npn13G2,
   about 160 MOS and 164 kit resistors with their thermal nodes, so the 54 ns transient costs 160
   to 190 s whatever the solver. First, KLU cut typical seed 30001 from 290 to 197 s with duty
   50.7211% against 50.7228% and every delay within 0.04 ps, but lost the operating point at slow
   seed 8. With gmin at 1e-10 slow seed 8 converged and typical seed 9 lost it (operating points of
   all thirty decks). Second, a 4.93 ps step ran typical seed 30001 in 149 s with KLU and moved duty
   by 0.001% and the delays by 0.2 ps or less, but with SPARSE it stopped slow seed 8 at 5.08 ns
   (timestep too small at xdiv.xmain.xm2.xq4), and a 9.87 ps step moved delay_ps_k6 by 129 ps.
   Third, holding the start state through 881 switches that open at the first step, instead of
   .ic, cut the operating point from 64 to 2.4 s at typical seed 30001 and added 14% to the
   transient, with every clk_out edge from 9.5 ns on within 0.1 ps. Typical seed 9 then lost the
   operating point, because source stepping scales the hold sources too. Nodesets on the held
   nodes brought it back in about 24 s, and with KLU as well fast seeds 4 and 8 lost it. None
   holds at every seed, so the bench keeps SPARSE, 2.47 ps and .ic, and make check stays over its
   budget (pending divider_cpu). Open: a divider with fewer devices and a DC state of its own,
   which needs no held start.

11.6 Loop bench above its share of the CPU budget (open)
   The loop bench took 1,542, 1,420 and 1,566 s of CPU at typical, slow and fast (loop bench,
   schematic, one run a corner) against about 1,000 s wanted. Its model step now reads a parameter
   file holding only the keys of the step mode, which leaves out the drift, noise, DAC and kicked
   VCO runs (106 to 128 s against 164 to 205 s), and the start run steps at 200 ps (48 to 61 s
   against 73 to 93 s), with every figure unchanged except the check run's held voltage by 6 nV.
   Device loading sets the rest. The settling run spends 88% of its CPU evaluating devices at 3.85
   Newton iterations a step, and the held operating point of the tank and check runs costs about
   59 s each at typical, nearly all of it in gmin stepping with 1,383 held nodes. Skipping the
   first Newton attempt or raising its limit to 1,000 iterations did not shorten it. A stand-in
   step of 12.5 ps cut the settling run by 16 to 18% but moved the stand-in's lock point by up to
   0.52 ps, its detector gain by up to 2.1% and model_error_pct from 19.22 to 18.11 at fast, so the
   bench keeps 10 ps. Open.

11.7 Check run held through its operating point (open)
   The whole deck has no DC state of its own, because the divide-by-2.5 and the strobe copy have
   none with the clock at rest (4.8). Four starts that hold nothing, or less, were tried at typical
   on the loop bench's 500 ns ramp state (band 9, code 1, vtune 0.5 V, schematic, by hand). A direct
   operating point at full supplies failed gmin, true gmin and source stepping, and the transient
   fallback stopped with NaN in the strobe copy. Nodesets of all 1,498 ramp voltages with no hold
   failed the same way, and so did .ic on the copy's 198 nodes with nodesets on the rest. Nodesets
   on the tank, VCO, pump and filter nodes beside the usual hold still needed gmin stepping (283
   iterations against 277). The held operating point costs about 60 s because every iteration clears
   the matrix row of each of the 1,392 held nodes (0.24 s an iteration against 3.8 ms in the
   transient). KLU reached it in 372 iterations and 59.5 s against 277 and 68.3 s with SPARSE, with
   the same 1,253 time points over the first 3 ns, but the check run keeps SPARSE. Open: a start with
   no hold once the divider's hold forces the copy at DC.

11.8 Separate tank run of the check (fixed)
   The check run placed its reference from a 5.2 ns run of the same held deck, which paid the held
   operating point a second time (150 to 160 s with the ramp in the clean-clone run). Placing the
   reference inside the check run by stopping it, altering the reference source and resuming failed.
   Resumed at 1.5 ns, after the dividers leave reset, the run stopped on its first step with
   "timestep too small" in the main divider, with or without the alter. Resumed at 0.9 ns, before
   the release, a plain resume ran but the altered source stopped it with "too many iterations",
   with SPARSE and with KLU (schematic, typical, by hand). Fix: a 22.5 fC current pulse across the
   tank at 10 ps starts the VCO in the open-loop runs and in the check run alike, in place of the
   20 mV offsets held at the operating point. After it the tank's rising crossings sit 0.4166 of a
   period after the pulse, to within 0.0003 of a period from 0.7 ns on (held deck, typical, by
   hand), so the crossing of the open-loop run nearest the lock voltage places the check run's
   reference and the tank run is gone. The bench prints the phase the check run starts at beside the
   phase it aimed at.

11.9 Loop bench still above its share of the CPU budget (open)
   Without the tank run the check run pays the held operating point once, and the ramp is the only
   start run left. At slow the bench took 1,369 s: model step 116 s, three fit runs 66 s, lock point
   36 s, settling run 692 s (271 cycles), ramp 60 s and check run 399 s (loop bench, schematic, one
   run, on a machine with about five of its eight cores busy). At typical the parts before the check
   took 108, 71, 34, 776 (319 cycles) and 45 s in one run, and the check run 397 s in a second run
   with the machine loaded more heavily, where the same parts took 23 to 35% longer. That is about
   100 s a corner less than the 1,424 to 1,601 s of the clean-clone run, not the third wanted. The
   settling run's length is the loop's own ringing (10.9 ps past the lock point from a 34.8 ps
   start at typical, then about 30 reference cycles a time constant), and its cost is device
   loading at 3.85 Newton iterations a 10 ps step, which gear integration did not lower (15,399
   iterations against 15,058 over the 12-cycle lock point run, by hand, typical). At slow the check
   run started 6.6 ps from the phase it aimed at (84.8 against 78.2 ps), well inside the detector's
   half period. Open.

11.10 Rebuilt divider still over its run budget (open)
   The rebuilt divider of note 4.14 ran 6.3 s of CPU a simulated nanosecond at typical at 2.5 ps
   steps. At 4.93 ps steps its 36.5 ns bench took 170 s of CPU at typical (divider bench, schematic,
   signoff sim, one run), against about 120 s wanted at slow. After notes 4.20 to 4.25 the same run
   took 124 s at typical, and 107 s at slow and 159 s at fast with rshunt of 3e6 (divider bench, by
   hand on one core, schematic, no mismatch), so fast is over its share. Open.

11.11 Supply ramp of the check run stopped at fast (fixed)
   With the gm pump raised 1.25 times (note 5.19), the 500 ns supply ramp that gives the check run
   its start state stopped at fast with "timestep too small" at 19.7 ns on an npn13G2 of the bias
   block, at 200 ps steps with gear integration, so the check rows gave no figure (loop bench,
   signoff sim at fast). The same ramp ran at 200 ps before the raise. Fix: 150 ps steps, with which
   the ramp runs to its end at typical, slow and fast (the start deck by hand at each corner, 85 to
   90 s of CPU against 32 s at 200 ps before its stop); 100 ps also ran at fast (114 s).

11.12 Check run at 3.125 ps steps (not adopted)
   At 3.125 ps steps the check run took 12,553 time points and 53,173 Newton iterations at typical and
   13,122 and 67,724 at fast, against 13,638 and 56,600 and 14,504 and 72,665 at 2.5 ps, so it saved
   only 6 to 7% of the work, because the simulator's error control holds many steps below 3.125 ps
   (10,500 points at that step throughout). Power, correction sign and FLL ratio stayed (25.00115
   against 25.00118 at typical). Its first sampling edge moved from 69.72 to 72.55 ps after the tank
   crossing, with 68.58 ps aimed, and its held voltage from -136.3 to -95.6 mV, because trapezoidal
   integration lowers the tank's frequency by about a twelfth of (2 pi f h) squared, 0.13% at 2.5 ps
   and 0.21% at 3.125 ps, while the reference is placed from a fit run at 2.5 ps. The check run keeps
   2.5 ps (check deck by hand on the start states of the signoff sim runs, typical and fast,
   schematic).

11.13 Settling run stopped about 40 cycles after it had settled (fixed)
   The settling run of notes 11.6 and 11.9 stopped on two settled 40-cycle windows checked every 16
   cycles from cycle 160, which kept it running about 40 cycles past the point where its last window
   had settled. It now stops at the first check, every 8 cycles from cycle 112, where the last window
   drifts less than 1 ps/us and stays within 0.5 ps of its final phase, from a 27 ps start instead of
   33 ps, and steps at 12.5 ps instead of 10 ps. Note 11.6 kept 10 ps on the lock point's move, but
   against lock point runs at 5 ps steps both steps err alike (lock point up to 0.6 and 0.9 ps,
   detector gain up to 3.0% and 2.3% at 10 and 12.5 ps, by hand at each corner). The fit asks only for
   the three levels of the lock fit on the model's calibrated band, and the model step leaves out the
   PFD deck, which its step mode does not read. The settling run now stops after 183, 215 and 167
   cycles at typical, slow and fast (48,456, 56,870 and 44,738 steps at 3.83 to 3.90 Newton iterations
   a step), and the bench took 905, 1,045 and 993 s: model step 76, 77 and 118 s, fit runs 60, 66 and
   68 s, lock point 24, 25 and 26 s, settling run 359, 411 and 338 s, ramp 48, 64 and 55 s and check
   run 337, 403 and 388 s, 59, 69 and 36 s of it in the held operating point (loop bench, signoff sim,
   one run a corner, with five to six of the machine's eight cores busy). With all eight busy the same
   runs took 1,183 s at typical and 1,141 s at fast with the same steps and iterations.

11.14 A resolved singular matrix refused as an error (fixed)
   In the clean-clone signoff run the filter fault's copy stopped the model bench at slow on its
   sampler run. That run's operating point met a singular matrix at an internal node of a ladder
   resistor in the bias block on the first Newton attempt, and dynamic gmin stepping then completed
   it, but the bench refused any log that held the words singular matrix. With the fault's shorter
   zero resistor the solver's path differs from the product's, which met no singular matrix. Fix: the
   log check is a tested measurement (run-log) that accepts a singular matrix only when gmin or source
   stepping starts on the next line and completes, and still refuses one in a transient, an
   unfinished stepping, the transient fallback, a step too small and an error line. The fault copy
   then gave 2.59 MHz bandwidth at slow, a miss, as it should (model bench, signoff sim, slow, with
   the fault applied). The 155 logs of earlier model bench runs on this machine all pass the check.

11.15 Rebuilt divider bound by device evaluation (open)
   The rebuilt divider's bench took 272 s at fast without mismatch (divider bench, signoff sim,
   schematic, the build of note 4.35). An 8 ns copy of its deck took 1,854 accepted and 321 rejected
   time points at 7.5 Newton iterations each, with 42 of its 55 s of transient spent in device load
   (ngspice by hand, rusage). reltol of 1e-3 cut the 8 ns run's transient time by 17% and gear
   integration raised it by 31%, so neither gives the cut to about 120 s a run that the CPU budget
   needs. Open: fewer devices in the divider and its bench, or a shorter bench.

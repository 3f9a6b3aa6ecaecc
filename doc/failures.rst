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

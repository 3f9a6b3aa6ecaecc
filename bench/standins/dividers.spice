* dividers.spice
*------------------------------------------------------------------------------
* dividers.spice  idle divider chain for the settling run
*------------------------------------------------------------------------------
* Stands in for divider, fll_divider and the three cml2cmos in the settling run
* of bench/loop.sh only. The FLL pump is gated off in that run, so the divided
* clocks reach nothing that acts on the loop; each output rests at its logic
* level through a resistor. The transistor run of bench/loop.sh checks the
* real chain's count.

.subckt divider vcc vdd vss clk_p clk_n reset release strobe_code0 strobe_code1
+ strobe_code2 strobe_code3 chain_enable clk_out_p clk_out_n strobe_p strobe_n ibias
r1 vcc clk_out_p 300
r2 clk_out_p vss 3k
r3 vcc clk_out_n 300
r4 clk_out_n vss 3k
r5 vcc strobe_p 300
r6 strobe_p vss 3k
r7 vcc strobe_n 300
r8 strobe_n vss 3k
r9 ibias vss 20k
.ends divider

.subckt fll_divider vcc vdd vss in_p in_n reset out_p out_n ibias
r1 vcc out_p 300
r2 out_p vss 3k
r3 vcc out_n 300
r4 out_n vss 3k
r5 ibias vss 20k
.ends fll_divider

.subckt cml2cmos vcc vdd vss in_p in_n out ibias
r1 out vss 10k
r2 ibias vss 20k
.ends cml2cmos

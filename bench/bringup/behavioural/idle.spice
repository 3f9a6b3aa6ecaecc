* idle.spice (behavioural)
*------------------------------------------------------------------------------
* idle.spice  idle clock-path stand-ins for bring-up only
*------------------------------------------------------------------------------
* In the sub-sampling state the FLL pump is off, so these only load their nets.

.subckt divider vcc vdd vss clk_p clk_n reset release strobe_code0 strobe_code1
+ strobe_code2 strobe_code3 chain_enable clk_out_p clk_out_n strobe_p strobe_n ibias
r1 vcc clk_out_p 300
r2 clk_out_n vss 3k
r3 vcc strobe_p 300
r4 strobe_n vss 3k
r5 clk_out_p vss 3k
r6 vcc clk_out_n 300
r7 strobe_p vss 3k
r8 vcc strobe_n 300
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

.subckt pfd vdd vss ref div reset up dn inner outer
r1 up vss 10k
r2 dn vss 10k
r3 inner vss 10k
r4 outer vss 10k
.ends pfd

.subckt fll_pump vdd vss up dn enable pump ibias
r1 ibias vss 50k
.ends fll_pump

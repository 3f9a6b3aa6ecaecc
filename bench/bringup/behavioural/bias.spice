* bias.spice (behavioural)
*------------------------------------------------------------------------------
* bias.spice  ideal bias currents and taps for bring-up only
*------------------------------------------------------------------------------

.subckt bias vcc vdd vss enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+ ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+ tap3 tap4 tap5 tap6 tap7 tap8 tap9
i1 vcc ib_vco 50u
i2 vcc ib_buffer 50u
i3 vcc ib_divider 50u
i4 vcc ib_fll_divider 50u
i5 vcc ib_c2c_clock 50u
i6 vcc ib_c2c_strobe 50u
i7 vcc ib_c2c_fll 50u
i8 vdd ib_gm 10u
i9 vdd ib_fll_pump 10u
v3 tap3 vss 0.3
v4 tap4 vss 0.4
v5 tap5 vss 0.5
v6 tap6 vss 0.6
v7 tap7 vss 0.7
v8 tap8 vss 0.8
v9 tap9 vss 0.9
.ends bias

* fll_divider.spice
*------------------------------------------------------------------------------
* fll_divider.spice  reset state and count of the FLL divider
*------------------------------------------------------------------------------
* Included settings come from bench/bringup/fll_divider.sh (corner header and
* the input's phase at the operating point).

.include header.spice
.include fll_divider_params.spice

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------

vcc     vcc_pin 0       {vcc}
vdd     vdd_pin 0       {vdd}
rvcc    vcc_pin vcc     0.05
rvdd    vdd_pin vdd     0.05
cvcc    vcc     0       1n
cvdd    vdd     0       1n
renable vdd     enable    1k
rrf     vdd     rf_enable 1k
xbias   vcc vdd 0 enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+       ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias

* operating point hints for the bias start-up
.nodeset v(ib_vco)=1.5 v(ib_buffer)=1.5

*------------------------------------------------------------------------------
* 1.6 GHz CML clock, the divider's 0.3 V through its 375 ohm loads
*------------------------------------------------------------------------------

* phase 0 holds the masters' track phase at DC, phase 1 their hold phase
.param t_clock=625p t_edge=30p t_release=2.45n
.param low_p={vcc - 0.3 + 0.3 * phase} high_p={vcc - 0.3 * phase}
vin_p   src_p   0       pulse({low_p} {high_p} {t_clock / 4} {t_edge} {t_edge} {t_clock / 2 - t_edge} {t_clock})
vin_n   src_n   0       pulse({high_p} {low_p} {t_clock / 4} {t_edge} {t_edge} {t_clock / 2 - t_edge} {t_clock})
rin_p   src_p   in_p    375
rin_n   src_n   in_n    375
XWP     in_p    0       cparasitic c=10f
XWN     in_n    0       cparasitic c=10f

vreset  reset_src 0     pwl(0 {vdd} {t_release} {vdd} {t_release + 50p} 0)
rreset  reset_src reset 1k

*------------------------------------------------------------------------------
* divider, its receiver and the PFD's input
*------------------------------------------------------------------------------

vsense  vcc     vcc_fll 0
xfll    vcc_fll vdd 0 in_p in_n reset out_p out_n ib_fll_divider fll_divider
xc2c    vcc vdd 0 out_p out_n fll_clock ib_c2c_fll cml2cmos
xload   fll_b   fll_clock vdd 0 sg13g2_inv_4

*------------------------------------------------------------------------------
* operating point in reset, then 20 ns from release
*------------------------------------------------------------------------------

* delay from the last input edge before the fourth divided edge
.option method=trap
.control
set num_threads=1
option numdgt=8
op
print v(xfll.m1) v(xfll.m1_b) v(xfll.m2) v(xfll.m2_b) v(xfll.m3) v(xfll.m3_b)
print v(xfll.q1) v(xfll.q1_b) v(xfll.q2) v(xfll.q2_b) v(xfll.q3) v(xfll.q3_b)
print i(vsense)
tran 2.5p 20n 0 2.5p
let clock = v(in_p) - v(in_n)
let divided = v(out_p) - v(out_n)
meas tran first_edge when divided=0 rise=1
meas tran out_edge when divided=0 rise=4
let search = out_edge - 625p
meas tran in_edge when clock=0 rise=1 from=$&search
let delay = out_edge - in_edge
print delay
meas tran period trig divided val=0 rise=3 targ divided val=0 rise=4
meas tran current avg i(vsense) from=5n to=20n
quit
.endc
.end

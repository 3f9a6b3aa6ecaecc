* fll_pump.spice
*------------------------------------------------------------------------------
* fll_pump.spice  FLL pump currents across the vtune range
*------------------------------------------------------------------------------

.include ../spice/bias.spice
.include ../spice/fll_pump.spice
.include ../spice/gm_pump.spice
.include ../spice/loop_filter.spice

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------

vcc     vcc_pin 0       {vcc}
vdd     vdd_pin 0       {vdd}
rvcc    vcc_pin vcc     0.05
rvdd    vdd_pin vdd     0.05
cvcc    vcc     0       1n
cvdd    vdd     0       1n

*------------------------------------------------------------------------------
* bias and preset ladder
*------------------------------------------------------------------------------

renable vdd     enable    1k
rrf     vdd     rf_enable 1k
xbias   vcc vdd 0 enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+       ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias
.nodeset v(ib_vco)=1.5 v(ib_buffer)=1.5

*------------------------------------------------------------------------------
* FLL pump, controls through 1 kohm as from the PFD's gates
*------------------------------------------------------------------------------

.param up_level = 1
.param dn_level = 0
vup     up_src  0       {up_level * vdd}
vdn     dn_src  0       {dn_level * vdd}
rup     up_src  up      1k
rdn     dn_src  dn      1k
rfllen  vdd     fll_enable 1k
xfll_pump vdd 0 up dn fll_enable fll_out ib_fll_pump fll_pump
vsense  fll_out pump    0

*------------------------------------------------------------------------------
* loads: gm pump gated off, filter in lock with vtune forced
*------------------------------------------------------------------------------

* The gm pump hangs its output on the pump node while the FLL drives it.
rgmen   0       gm_enable 1k
rref    0       ref       50
rgm0    0       gm_code0  1k
rgm1    0       gm_code1  1k
rgm2    0       gm_code2  1k
rgm3    0       gm_code3  1k
rhold_p tap6    hold_p    1k
rhold_n tap6    hold_n    1k
xgm_pump vdd 0 hold_p hold_n ref gm_enable gm_code0 gm_code1 gm_code2 gm_code3 pump ib_gm gm_pump

* Isolation switch closed and preset open, as during acquisition. vtune is
* swept by a source, so the pump node sits one switch drop beyond it.
xfilter vdd 0 pump vtune 0 0 0 0 0 tap3 tap4 tap5 tap6 tap7 tap8 tap9 0 loop_filter
vtune   vtune   0       0.6

.control
set num_threads=1
option numdgt=8

* up current over the sweep
dc vtune 0.05 1.1 0.01
let iup = i(vsense)
meas dc fll_pump_up_at_0v3_a find iup at=0.3
meas dc fll_pump_up_at_0v6_a find iup at=0.6
meas dc fll_pump_up_at_0v9_a find iup at=0.9
* compliance, where the current falls 5% below its 0.6 V value
let up_level95 = 0.95 * fll_pump_up_at_0v6_a
meas dc fll_pump_up_compliance_v when iup=$&up_level95 cross=last
let up_pump_v = v(pump)
meas dc fll_pump_up_pump_node_at_0v9_v find up_pump_v at=0.9

* down current over the sweep
alterparam up_level = 0
alterparam dn_level = 1
reset
dc vtune 0.05 1.1 0.01
let idn = -i(vsense)
meas dc fll_pump_dn_at_0v3_a find idn at=0.3
meas dc fll_pump_dn_at_0v6_a find idn at=0.6
meas dc fll_pump_dn_at_0v9_a find idn at=0.9
let dn_level95 = 0.95 * fll_pump_dn_at_0v6_a
meas dc fll_pump_dn_compliance_v when idn=$&dn_level95 cross=1
let dn_pump_v = v(pump)
meas dc fll_pump_dn_pump_node_at_0v3_v find dn_pump_v at=0.3

* both off, leakage magnitude at either end
alterparam up_level = 0
alterparam dn_level = 0
reset
dc vtune 0.3 0.9 0.05
let ioff = abs(i(vsense))
meas dc fll_pump_off_at_0v3_a find ioff at=0.3
meas dc fll_pump_off_at_0v9_a find ioff at=0.9
quit
.endc
.end

* common.spice
*------------------------------------------------------------------------------
* common.spice  supplies, controls and bias of the block runs
*------------------------------------------------------------------------------
* Included by every block deck of bench/model.sh, which writes model_setup.spice
* (corner header, netlist of the cells, coil) in the run folder.

.include model_setup.spice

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
* controls through 1 kohm
*------------------------------------------------------------------------------

* The wake run holds rf_enable low until t_wake. Elsewhere the edge lies
* past the end of every run.
.param rf_rest=1 t_wake=1
venable en_src  0       {vdd}
renable en_src  enable  1k
vrf     rf_src  0       pwl(0 {rf_rest*vdd} {t_wake} {rf_rest*vdd} {t_wake + 50p} {vdd})
rrf     rf_src  rf_enable 1k

* input of the noise analyses, which need a source with an AC value
vnoise_in noise_in 0    dc 0 ac 1
rnoise_in noise_in 0    1k

*------------------------------------------------------------------------------
* bias and preset ladder
*------------------------------------------------------------------------------

xbias   vcc vdd 0 enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+       ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias

* operating point hints for the bias start-up
.nodeset v(ib_vco)=1.5 v(ib_buffer)=1.5

* pumps.spice
*------------------------------------------------------------------------------
* pumps.spice  gm pump codes and FLL pump currents into the lock vtune
*------------------------------------------------------------------------------

.include common.spice
.include pump_params.spice

*------------------------------------------------------------------------------
* gm pump from held levels, reference low so that its gates follow them
*------------------------------------------------------------------------------

* Codes, held levels and FLL pump states step every 100 ns, each settled
* well before its end (pump_params.spice).
vref    ref_src 0       0
rref    ref_src ref     50
rgm0    gm0_src gm_code0 1k
rgm1    gm1_src gm_code1 1k
rgm2    gm2_src gm_code2 1k
rgm3    gm3_src gm_code3 1k
vgmen   gmen_src 0      {vdd}
rgmen   gmen_src gm_enable 1k
xgm_pump vdd 0 hold_p hold_n ref gm_enable gm_code0 gm_code1 gm_code2 gm_code3 pump_out ib_gm gm_pump
vgm_sense pump_out pump 0

xfilter vdd 0 pump vtune 0 0 0 0 0 tap3 tap4 tap5 tap6 tap7 tap8 tap9 0 loop_filter
vlock   vtune   0       {vtune_lock}

* output current noise as a voltage across 1 ohm
hpump   pump_noise 0    vgm_sense 1

*------------------------------------------------------------------------------
* FLL pump, up and down levels through 1 kohm
*------------------------------------------------------------------------------

rup     up_src  up      1k
rdn     dn_src  dn      1k
vfllen  fllen_src 0     {vdd}
rfllen  fllen_src fll_enable 1k
xfll_pump vdd 0 up dn fll_enable fll_out ib_fll_pump fll_pump
vfll_sense fll_out fll_vtune 0
vfll_lock fll_vtune 0   {vtune_lock}

* Gear integration, because the trapezoidal rule rings on the pump's output
* node by up to a tenth of the step.
.option method=gear
.tran 1n {dwell*35} 0 20n

.control
set num_threads=1
set wr_singlescale
option numdgt=12
noise v(pump_noise) vnoise_in dec 10 1k 1g
setplot previous
wrdata pump_noise.txt onoise_spectrum
run
wrdata pumps_tran.txt i(vgm_sense) i(vfll_sense)
quit
.endc
.end

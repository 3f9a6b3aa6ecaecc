* sampler.spice
*------------------------------------------------------------------------------
* sampler.spice  held voltage and pump current against tank phase
*------------------------------------------------------------------------------

.include common.spice
.include sampler_params.spice

*------------------------------------------------------------------------------
* tank-level sine through the tank's parallel resistance
*------------------------------------------------------------------------------

* f_tank is 1/6 of the reference above 25 x f_ref, so the sampling phase
* moves by 1/6 VCO period each reference cycle.
vtank_p tank_src_p 0    sin({tank_cm} {tank_amplitude/2} {f_tank})
vtank_n tank_src_n 0    sin({tank_cm} {-tank_amplitude/2} {f_tank})
rtank_p tank_src_p tank_p {tank_r}
rtank_n tank_src_n tank_n {tank_r}
xbuffer vcc 0 tank_p tank_n samp_p samp_n clk_p clk_n ib_buffer rf_enable vco_buffer
XLCP    clk_p   0       cap_cmim w=5u l=5u
XLCN    clk_n   0       cap_cmim w=5u l=5u

*------------------------------------------------------------------------------
* reference, 320 MHz with 30 ps edges through 50 ohm
*------------------------------------------------------------------------------

vref    ref_src 0       pulse(0 {vdd} 0 30p 30p {0.5/f_ref - 30p} {1/f_ref})
rref    ref_src ref     50

*------------------------------------------------------------------------------
* sampler, gm pump and filter, vtune held at the lock point
*------------------------------------------------------------------------------

xsampler vdd 0 samp_p samp_n ref hold_p hold_n sampler

vgm0    gm0_src 0       {gm_bit0*vdd}
rgm0    gm0_src gm_code0 1k
vgm1    gm1_src 0       {gm_bit1*vdd}
rgm1    gm1_src gm_code1 1k
vgm2    gm2_src 0       {gm_bit2*vdd}
rgm2    gm2_src gm_code2 1k
vgm3    gm3_src 0       {gm_bit3*vdd}
rgm3    gm3_src gm_code3 1k
vgmen   gmen_src 0      {vdd}
rgmen   gmen_src gm_enable 1k
xgm_pump vdd 0 hold_p hold_n ref gm_enable gm_code0 gm_code1 gm_code2 gm_code3 pump_out ib_gm gm_pump
vgm_sense pump_out pump 0

xfilter vdd 0 pump vtune 0 0 0 0 0 tap3 tap4 tap5 tap6 tap7 tap8 tap9 0 loop_filter
vlock   vtune   0       {vtune_lock}

* SPARSE stays, because KLU needs the transient fallback at slow
.option method=trap
.tran 2.5p {t_stop} 0 10p

.control
set num_threads=1
set wr_singlescale
option numdgt=12
run
wrdata sampler_tran.txt v(ref) v(tank_p,tank_n) v(hold_p,hold_n) i(vgm_sense) v(hold_p) v(hold_n) v(tank_p)
quit
.endc
.end

* clocked.spice
*------------------------------------------------------------------------------
* clocked.spice  gm pump current at fixed sampling phases
*------------------------------------------------------------------------------

.include common.spice
.include clocked_params.spice

*------------------------------------------------------------------------------
* tank-level sine at 25 x f_ref, its phase held and then stepped
*------------------------------------------------------------------------------

* The phase, in VCO periods, holds phase_b from the operating point to
* t_start, phase_a for one segment and phase_b again for the next, so each
* segment ends with the pump settled at a fixed sampling phase, as in lock.
vphase  phase   0       pwl(0 {phase_b} {t_start} {phase_b} {t_start + 50p} {phase_a}
+                       {t_start + t_segment} {phase_a} {t_start + t_segment + 50p} {phase_b} 1 {phase_b})
btank_p tank_src_p 0    v = tank_cm + tank_amplitude / 2 * sin(2 * pi * (f_tank * time + v(phase)))
btank_n tank_src_n 0    v = tank_cm - tank_amplitude / 2 * sin(2 * pi * (f_tank * time + v(phase)))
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

.option method=trap
.tran 5p {t_start + 2*t_segment} 0 10p

.control
set num_threads=1
set wr_singlescale
option numdgt=12
run
wrdata clocked_tran.txt v(ref) v(hold_p,hold_n) i(vgm_sense)
quit
.endc
.end

* sampler_noise.spice
*------------------------------------------------------------------------------
* sampler_noise.spice  tracked noise at the hold capacitors
*------------------------------------------------------------------------------

.include common.spice

* tank at its common mode, reference high so that the switches track
vtank_p tank_p  0       {tank_cm}
vtank_n tank_n  0       {tank_cm}
xbuffer vcc 0 tank_p tank_n samp_p samp_n clk_p clk_n ib_buffer rf_enable vco_buffer
XLCP    clk_p   0       cap_cmim w=5u l=5u
XLCN    clk_n   0       cap_cmim w=5u l=5u
vref    ref_src 0       {vdd}
rref    ref_src ref     50
xsampler vdd 0 samp_p samp_n ref hold_p hold_n sampler

* gm pump inputs as the load, its switches open while ref is high
vgmen   gmen_src 0      {vdd}
rgmen   gmen_src gm_enable 1k
xgm_pump vdd 0 hold_p hold_n ref gm_enable 0 0 0 0 pump ib_gm gm_pump
xfilter vdd 0 pump vtune 0 0 0 0 0 tap3 tap4 tap5 tap6 tap7 tap8 tap9 0 loop_filter
vlock   vtune   0       {vtune_lock}

.control
set num_threads=1
set wr_singlescale
option numdgt=12
noise v(hold_p,hold_n) vnoise_in dec 10 1k 100g
setplot previous
wrdata sampler_noise.txt onoise_spectrum
quit
.endc
.end

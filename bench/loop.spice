* loop.spice
*------------------------------------------------------------------------------
* loop.spice  closed letdiv loop from a preset band and vtune
*------------------------------------------------------------------------------
* Run by bench/loop.sh in its run folder. Its analysis writes loop_params.spice
* (corner header, cells or stand-ins, top level, band, vtune, reference
* delay, run length).

*------------------------------------------------------------------------------
* start of the run
*------------------------------------------------------------------------------

* The check run's start files override these through loop_params.spice,
* because the last .param and .option given take effect. An .option inside
* an .if block takes effect whatever the condition, so none is set there.
* supply_ramp = 1 ramps the supplies from zero, whose operating point is
* trivial. tank_kick = 1 offsets the tank at the operating point, and
* pulse_kick = 1 kicks it with a charge at 10 ps instead, from its own
* operating point. open_loop = 0 drops the crossing measures.
.param supply_ramp = 0
.param tank_kick   = 1
.param pulse_kick  = 0
.param open_loop   = 1
.param t_release   = 1n
.param t_save      = 0
.option method=trap rshunt=1e10
.csparam supply_ramp={supply_ramp}

.include loop_params.spice

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------

vcc   vcc_pin 0 pwl(0 {vcc * (1 - supply_ramp)} 2n {vcc})
vdd   vdd_pin 0 pwl(0 {vdd * (1 - supply_ramp)} 2n {vdd})
rvcc  vcc_pin vcc 0.05
rvdd  vdd_pin vdd 0.05
cvcc  vcc 0 1n
cvdd  vdd 0 1n

*------------------------------------------------------------------------------
* reference, 320 MHz with 30 ps edges through 50 ohm
*------------------------------------------------------------------------------

vref  ref_src 0 pulse(0 {vdd} {ref_delay} 30p 30p {0.5/320e6 - 30p} {1/320e6})
rref  ref_src ref 50

*------------------------------------------------------------------------------
* controls, 1.2 V levels through 1 kohm
*------------------------------------------------------------------------------

.subckt control out level=0
vlevel in 0 {level}
rout   in out 1k
.ends control

xband0   band0    control level={band_bit0*vdd}
xband1   band1    control level={band_bit1*vdd}
xband2   band2    control level={band_bit2*vdd}
xband3   band3    control level={band_bit3*vdd}
xgm0     gm_code0 control level={gm_bit0*vdd}
xgm1     gm_code1 control level={gm_bit1*vdd}
xgm2     gm_code2 control level={gm_bit2*vdd}
xgm3     gm_code3 control level={gm_bit3*vdd}
xsc0     strobe_code0 control level=0
xsc1     strobe_code1 control level=0
xsc2     strobe_code2 control level=0
xsc3     strobe_code3 control level=0
xenable  enable   control level={vdd}
xrf      rf_enable control level={vdd}
* dividers held in reset through the operating point, released at 1 ns
vdivrst  divrst_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 50p} 0)
rdivrst  divrst_src div_reset 1k
xrelease release  control level=0
xchain   chain_enable control level=0
xfll     fll_enable control level=0
xpfdrst  pfd_reset control level=0
xhold    hold     control level=0
xpreset  preset   control level=0
xtap0    tap_select0 control level={vdd}
xtap1    tap_select1 control level={vdd}
xtap2    tap_select2 control level={vdd}

* gm pump: closed runs enable it from the operating point, so that its
* start-up does not delay the loop; open-loop runs never enable it
vgm   gm_src 0 pwl(0 {gm_start} {t_close} {gm_start} {t_close + 50p} {vdd})
rgm   gm_src gm_enable 1k

*------------------------------------------------------------------------------
* the IP
*------------------------------------------------------------------------------

xdut vcc vdd 0 ref band0 band1 band2 band3 gm_code0 gm_code1 gm_code2 gm_code3
+ strobe_code0 strobe_code1 strobe_code2 strobe_code3
+ enable rf_enable div_reset release chain_enable gm_enable fll_enable pfd_reset
+ hold preset tap_select0 tap_select1 tap_select2
+ clk_out strobe_out up dn inner outer vtune letdiv

* output loads
xcclk clk_out    0 cap_cmim w=8u l=8u
xcstb strobe_out 0 cap_cmim w=8u l=8u

* Preset vtune; the operating point then charges C2 to the same voltage.
* The small tank offset kicks the VCO so that it starts.
.ic v(vtune)={vtune_preset}
.if (tank_kick == 1)
.ic v(xdut.coil_p)={vcc + 0.02} v(xdut.coil_n)={vcc - 0.02}
.endif

* 22.5 fC across the tank (about 40 mV) starts the VCO at the same phase in
* every run of a deck, so the check run can place its reference from an
* open-loop run's crossings. The source is open before and after the pulse.
ikick xdut.coil_p xdut.coil_n pulse(0 {1.5m * pulse_kick} 10p 5p 5p 10p)

.tran {t_step} {t_stop} {t_save} {t_step}

.meas tran icc       avg i(vcc)   from={t_stop - t_power} to={t_stop}
.meas tran idd       avg i(vdd)   from={t_stop - t_power} to={t_stop}
.meas tran vtune_end avg v(vtune) from={t_stop - t_power} to={t_stop}
.meas tran inner_avg avg v(inner) from={t_stop - t_power} to={t_stop}
.meas tran outer_avg avg v(outer) from={t_stop - t_power} to={t_stop}
* The tank stays still through a ramp from zero.
.if (open_loop == 1)
.meas tran tc_a when v(xdut.coil_p)=v(xdut.coil_n) rise=1  from={t_meas}
.meas tran tc_b when v(xdut.coil_p)=v(xdut.coil_n) rise=26 from={t_meas}
.endif
.meas tran tank_pp pp  v(xdut.coil_p) from={t_meas} to={t_stop}
.meas tran samp_pp pp  v(xdut.samp_p) from={t_meas} to={t_stop}
.meas tran samp_cm avg v(xdut.samp_p) from={t_meas} to={t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata phase.txt v(ref) v(xdut.coil_p) v(xdut.coil_n) v(xdut.hold_p) v(xdut.hold_n) v(xdut.fll_clock)
wrdata check.txt v(xdut.hold_p) v(xdut.hold_n) v(vtune) v(xdut.pump) v(xdut.fll_clock)
if supply_ramp = 1
  set filetype=ascii
  write start.raw
end
rusage all
* Batch mode runs the netlist's .tran a second time unless the control block quits.
quit
.endc
.end

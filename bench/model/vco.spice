* vco.spice
*------------------------------------------------------------------------------
* vco.spice  VCO frequency, drift and impulse response by band
*------------------------------------------------------------------------------

.include common.spice

*------------------------------------------------------------------------------
* band and vtune
*------------------------------------------------------------------------------

.param band_bit0=0 band_bit1=0 band_bit2=0 band_bit3=0
.param level0=0.3 level1=0.3 level2=0.3 level3=0.3 level4=0.3 level5=0.3 level6=0.3
.param t_first=1.8n dwell=1n t_ramp=30p

vband0  b0_src  0       {band_bit0*vdd}
rband0  b0_src  band0   1k
vband1  b1_src  0       {band_bit1*vdd}
rband1  b1_src  band1   1k
vband2  b2_src  0       {band_bit2*vdd}
rband2  b2_src  band2   1k
vband3  b3_src  0       {band_bit3*vdd}
rband3  b3_src  band3   1k

* vtune steps through 20 ohm onto the filter's C1, so each level settles
* within a few VCO cycles
vtune   vt_src  0       pwl(0 {level0} {t_first} {level0}
+                           {t_first + t_ramp} {level1} {t_first + dwell} {level1}
+                           {t_first + dwell + t_ramp} {level2} {t_first + 2*dwell} {level2}
+                           {t_first + 2*dwell + t_ramp} {level3} {t_first + 3*dwell} {level3}
+                           {t_first + 3*dwell + t_ramp} {level4} {t_first + 4*dwell} {level4}
+                           {t_first + 4*dwell + t_ramp} {level5} {t_first + 5*dwell} {level5}
+                           {t_first + 5*dwell + t_ramp} {level6})
rtune   vt_src  vtune   20
XCT     vtune   0       cap_cmim w=31.6u l=31.6u

*------------------------------------------------------------------------------
* oscillator and its loads, as in the VCO bench
*------------------------------------------------------------------------------

xcoil   coil_p coil_n vcc coil
xvco    vcc 0 coil_p coil_n vtune band0 band1 band2 band3 ib_vco rf_enable vco
xbuffer vcc 0 coil_p coil_n samp_p samp_n clk_p clk_n ib_buffer rf_enable vco_buffer

* sampler held in track, its heaviest load on the followers
vref    ref_src 0       {vdd}
rref    ref_src ref     50
xsampler vdd 0 samp_p samp_n ref hold_p hold_n sampler

* divider input as kit capacitors, as in the VCO bench
XLCP    clk_p   0       cap_cmim w=5u l=5u
XLCN    clk_n   0       cap_cmim w=5u l=5u

.nodeset v(xvco.tail)=2.45 v(xvco.vref)=1.0

* start-up kick, 360 fC across the tank, near the full swing's charge, so
* that the frequency settles within 1 ns. The wake run gives 10 fC instead,
* 1 ns after rf_enable, which starts the tank as its own noise would.
.param kick_peak=6m t_kick_start=0
ikick   coil_n  coil_p  pulse(0 {kick_peak} {t_kick_start} 20p 20p 40p 1)

* charge kicks of the impulse-sensitivity run, or the same breakpoints at
* zero charge, so that both runs take the same time steps
.include vco_kicks.spice

* Integration is set by a card, because each run's reset reloads the deck and
* drops the options set in the control section.
.option method=trap

.include vco_runs.spice
.end

* vco.spice
*------------------------------------------------------------------------------
* vco.spice  VCO range, coverage, gain and drift over all bands
*------------------------------------------------------------------------------

.include ../spice/coil.spice
.include ../spice/bias.spice
.include ../spice/vco.spice
.include ../spice/vco_buffer.spice
.include ../spice/sampler.spice

.param b0=0 b1=0 b2=0 b3=0 vtune_level=0.3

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
venable en_src  0       {vdd}
renable en_src  enable  1k
vrf     rf_src  0       {vdd}
rrf     rf_src  rf_enable 1k
vband0  b0_src  0       {b0*vdd}
rband0  b0_src  band0   1k
vband1  b1_src  0       {b1*vdd}
rband1  b1_src  band1   1k
vband2  b2_src  0       {b2*vdd}
rband2  b2_src  band2   1k
vband3  b3_src  0       {b3*vdd}
rband3  b3_src  band3   1k

* tuning voltage, loop filter capacitor C1 on the pin
vtune   vt_src  0       {vtune_level}
rtune   vt_src  vtune   10k
XCT     vtune   0       cap_cmim w=31.6u l=31.6u

*------------------------------------------------------------------------------
* oscillator
*------------------------------------------------------------------------------
xbias   vcc vdd 0 enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+       ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias
xcoil   coil_p coil_n vcc coil
xvco    vcc 0 coil_p coil_n vtune band0 band1 band2 band3 ib_vco rf_enable vco
xbuffer vcc 0 coil_p coil_n samp_p samp_n clk_p clk_n ib_buffer rf_enable vco_buffer

*------------------------------------------------------------------------------
* loads
*------------------------------------------------------------------------------
* sampler held in track, its heaviest load on the followers
vref    ref_src 0       {vdd}
rref    ref_src ref     50
xsampler vdd 0 samp_p samp_n ref hold_p hold_n sampler

* Kit capacitors stand in for the divider input, because with the divider
* netlist in this deck the operating point does not converge (gmin, source
* stepping and transient op all fail at typical).
XLCP    clk_p   0       cap_cmim w=5u l=5u
XLCN    clk_n   0       cap_cmim w=5u l=5u

* operating point hints for the bias start-up
.nodeset v(ib_vco)=1.5 v(ib_buffer)=1.5 v(xvco.tail)=2.45 v(xvco.vref)=1.0

* start-up kick, 120 fC across the tank
ikick   coil_n  coil_p  pulse(0 2m 0 20p 20p 40p 1)

* The solver is set by a card, because reset reloads the deck and drops
* the options set in the control section.
.option klu

.include vco_sweep.inc

.end

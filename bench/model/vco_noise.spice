* vco_noise.spice
*------------------------------------------------------------------------------
* vco_noise.spice  VCO device noise with the tank held across the cycle
*------------------------------------------------------------------------------

.include common.spice
.include vco_noise_params.spice

vband0  b0_src  0       {band_bit0*vdd}
rband0  b0_src  band0   1k
vband1  b1_src  0       {band_bit1*vdd}
rband1  b1_src  band1   1k
vband2  b2_src  0       {band_bit2*vdd}
rband2  b2_src  band2   1k
vband3  b3_src  0       {band_bit3*vdd}
rband3  b3_src  band3   1k
vtune   vt_src  0       {vtune_level}
rtune   vt_src  vtune   20
XCT     vtune   0       cap_cmim w=31.6u l=31.6u

xcoil   coil_p coil_n vcc coil
xvco    vcc 0 coil_p coil_n vtune band0 band1 band2 band3 ib_vco rf_enable vco
xbuffer vcc 0 coil_p coil_n samp_p samp_n clk_p clk_n ib_buffer rf_enable vco_buffer
vref    ref_src 0       {vdd}
rref    ref_src ref     50
xsampler vdd 0 samp_p samp_n ref hold_p hold_n sampler
XLCP    clk_p   0       cap_cmim w=5u l=5u
XLCN    clk_n   0       cap_cmim w=5u l=5u

* The tank is held at one point of its swing, and the differential current
* the devices and the coil put into the holding sources is the noise that the
* impulse sensitivity converts to phase.
vhold_p coil_p  0       {tank_cm + tank_swing}
vhold_n coil_n  0       {tank_cm - tank_swing}
hnoise_p half_p 0       vhold_p 0.5
hnoise_n tank_noise half_p vhold_n -0.5

.nodeset v(xvco.tail)=2.45 v(xvco.vref)=1.0

.include noise_runs.spice
.end

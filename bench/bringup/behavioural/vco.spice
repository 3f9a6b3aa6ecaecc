* vco.spice (behavioural)
*------------------------------------------------------------------------------
* vco.spice  behavioural VCO for loop bring-up only
*------------------------------------------------------------------------------
* Phase integrates 2 pi f(vtune) on a 1 F capacitor from time 0, so the
* operating point starts it at zero phase. Band and bias are ignored.

.subckt vco vcc vss coil_p coil_n vtune band0 band1 band2 band3 ibias enable
.param f_centre=8e9 kvco=400e6 v_centre=0.6 amplitude=0.5
bphase vss phase i = time > 0 ? 6.283185307 * (f_centre + kvco * (v(vtune, vss) - v_centre)) : 0
cphase phase vss 1
rphase phase vss 1e12
bp drive_p vss v = v(vcc, vss) + 0.5 * amplitude * cos(v(phase))
bn drive_n vss v = v(vcc, vss) - 0.5 * amplitude * cos(v(phase))
rp drive_p coil_p 1
rn drive_n coil_n 1
rbias ibias vss 20k
.ends vco

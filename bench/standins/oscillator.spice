* oscillator.spice
*------------------------------------------------------------------------------
* oscillator.spice  fitted behavioural VCO and buffer for the settling run
*------------------------------------------------------------------------------
* Stands in for vco and vco_buffer in the settling run of bench/loop.sh only.
* bench/loop.sh fits every parameter to the transistor deck at the same corner:
* 8 GHz at the lock voltage, the tuning curve's slope there, the tank swing
* and the sampler-side swing and level. The buffer's few
* picoseconds of delay are left out, which moves the lock point but not the
* settling.

.subckt vco vcc vss coil_p coil_n vtune band0 band1 band2 band3 ibias enable

* Phase integrates 2 pi f(vtune) from time 0. The lock point run adds
* fit_slide until fit_reverse and subtracts it after, so that its phase
* slides one way and then back.
bphase vss phase i = time > 0 ? 6.283185307 * (fit_f_low + fit_kvco * (v(vtune, vss) - fit_v_low)
+                    + (time < fit_reverse ? fit_slide : -fit_slide)) : 0
cphase phase vss 1
rphase phase vss 1e12

* tank drive, centre-tapped at vcc
bp drive_p vss v = v(vcc, vss) + 0.5 * fit_tank_pp * cos(v(phase))
bn drive_n vss v = v(vcc, vss) - 0.5 * fit_tank_pp * cos(v(phase))
rp drive_p coil_p 1
rn drive_n coil_n 1
rbias ibias vss 20k
.ends vco

.subckt vco_buffer vcc vss tank_p tank_n samp_p samp_n clk_p clk_n ibias enable
bsp samp_p vss v = fit_samp_cm + 0.5 * fit_samp_pp / fit_tank_pp * v(tank_p, tank_n)
bsn samp_n vss v = fit_samp_cm - 0.5 * fit_samp_pp / fit_tank_pp * v(tank_p, tank_n)
bcp clk_p vss v = v(vcc, vss) - 0.15 + 0.15 * tanh(20 * v(tank_p, tank_n))
bcn clk_n vss v = v(vcc, vss) - 0.15 - 0.15 * tanh(20 * v(tank_p, tank_n))
rbias ibias vss 20k
.ends vco_buffer

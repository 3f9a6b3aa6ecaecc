* coverage_low.spice
*------------------------------------------------------------------------------
* coverage_low.spice  least coverage in band 2, widest gap 12 to 13
*------------------------------------------------------------------------------
* Every band pivots about its 0.6 V frequency at 500 MHz/V, band 2 at 450 MHz/V.
* The frequency falls 0.2 MHz/K, so drift is 29 MHz and the keep margin 33 MHz.

.param b0=0 b1=0 b2=0 b3=0 vtune_level=0.3
.param code={b0 + 2*b1 + 4*b2 + 8*b3}
.param kvco={(code == 2) ? 450e6 : 500e6}
.param fosc={7.42e9 + code*80e6 + (code > 12)*20e6 + (vtune_level - 0.6)*kvco}
.param samp={0.3 + 0.01*code}

* tank and follower outputs as ideal sines, frequency set by temperature
btp     coil_p  0       v = 3.3 + 0.25*sin(6.283185307*({fosc} - 0.2e6*(temper - 27))*time)
btn     coil_n  0       v = 3.3 - 0.25*sin(6.283185307*({fosc} - 0.2e6*(temper - 27))*time)
bsp     samp_p  0       v = 2.4 + {samp/2}*sin(6.283185307*({fosc} - 0.2e6*(temper - 27))*time)
bsn     samp_n  0       v = 2.4 - {samp/2}*sin(6.283185307*({fosc} - 0.2e6*(temper - 27))*time)

.include ../../../bench/vco_sweep.inc

.end

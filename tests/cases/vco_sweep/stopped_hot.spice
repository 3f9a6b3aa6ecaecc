* stopped_hot.spice
*------------------------------------------------------------------------------
* stopped_hot.spice  every band runs, but not at 105 C
*------------------------------------------------------------------------------

.param b0=0 b1=0 b2=0 b3=0 vtune_level=0.3
.param code={b0 + 2*b1 + 4*b2 + 8*b3}
.param fosc={7.3e9 + code*80e6 + (vtune_level - 0.3)*400e6}

* tank and follower outputs as ideal sines, the tank silent above 100 C
btp     coil_p  0       v = 3.3 + 0.25*(temper < 100)*sin(6.283185307*{fosc}*time)
btn     coil_n  0       v = 3.3 - 0.25*(temper < 100)*sin(6.283185307*{fosc}*time)
bsp     samp_p  0       v = 2.4 + 0.15*sin(6.283185307*{fosc}*time)
bsn     samp_n  0       v = 2.4 - 0.15*sin(6.283185307*{fosc}*time)

.include ../../../bench/vco_sweep.inc

.end

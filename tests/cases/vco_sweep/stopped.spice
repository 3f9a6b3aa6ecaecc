* stopped.spice
*------------------------------------------------------------------------------
* stopped.spice  band 9 does not oscillate
*------------------------------------------------------------------------------

.param b0=0 b1=0 b2=0 b3=0 vtune_level=0.3
.param code={b0 + 2*b1 + 4*b2 + 8*b3}
.param fosc={7.3e9 + code*80e6 + (vtune_level - 0.3)*400e6}
.param tank={(code == 9) ? 0 : 0.25}
.param samp={0.3}

* tank and follower outputs as ideal sines
vtp     coil_p  0       sin(3.3 {tank} {fosc})
vtn     coil_n  0       sin(3.3 {-tank} {fosc})
vsp     samp_p  0       sin(2.4 {samp/2} {fosc})
vsn     samp_n  0       sin(2.4 {-samp/2} {fosc})

.include ../../../bench/vco_sweep.inc

.end

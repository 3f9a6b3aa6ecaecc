* high_gap.spice
*------------------------------------------------------------------------------
* high_gap.spice  known bands, widest gap between 12 and 13
*------------------------------------------------------------------------------

.param b0=0 b1=0 b2=0 b3=0 vtune_level=0.3
.param code={b0 + 2*b1 + 4*b2 + 8*b3}
.param fosc={7.3e9 + code*80e6 + (vtune_level - 0.3)*400e6 + (code > 12)*130e6}
.param samp={0.3 + 0.01*code}

* tank and follower outputs as ideal sines
vtp     coil_p  0       sin(3.3 0.25 {fosc})
vtn     coil_n  0       sin(3.3 -0.25 {fosc})
vsp     samp_p  0       sin(2.4 {samp/2} {fosc})
vsn     samp_n  0       sin(2.4 {-samp/2} {fosc})

.include ../../../bench/vco_sweep.inc

.end

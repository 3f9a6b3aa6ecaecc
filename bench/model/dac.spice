* dac.spice
*------------------------------------------------------------------------------
* dac.spice  vtune_dac ladder steps, comparator offset and drift
*------------------------------------------------------------------------------

.include common.spice

*------------------------------------------------------------------------------
* controls through 1 kohm, 50 ps edges
*------------------------------------------------------------------------------

* standby at code 255: ladder on the filter, pump isolated, comparator off
vhold   hold_src  0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rhold   hold_src  hold         1k
vpreset pre_src   0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rpreset pre_src   preset       1k

* tap_select 7 puts the filter's dac port on vtune, as in standby
vts0    ts0_src   0  {vdd}
rts0    ts0_src   tap_select0  1k
vts1    ts1_src   0  {vdd}
rts1    ts1_src   tap_select1  1k
vts2    ts2_src   0  {vdd}
rts2    ts2_src   tap_select2  1k

vcode0  c0_src    0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rcode0  c0_src    dac_code0    1k
vcode1  c1_src    0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rcode1  c1_src    dac_code1    1k
vcode2  c2_src    0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rcode2  c2_src    dac_code2    1k
vcode3  c3_src    0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rcode3  c3_src    dac_code3    1k
vcode4  c4_src    0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rcode4  c4_src    dac_code4    1k
vcode5  c5_src    0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rcode5  c5_src    dac_code5    1k
vcode6  c6_src    0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rcode6  c6_src    dac_code6    1k
vcode7  c7_src    0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rcode7  c7_src    dac_code7    1k
vdacen  de_src    0  pulse(0 0 0 50p 50p 1 2)
rdacen  de_src    dac_enable   1k
vzero   dz_src    0  pulse(0 0 0 50p 50p 1 2)
rzero   dz_src    dac_zero     1k

* vtune's level while the comparator looks, through 1 Mohm into the
* filter's pump port as the gm pump's high output resistance
vpump   pump_src  0  pwl(0 0.6 1 0.6)
rpump   pump_src  pump         1meg

*------------------------------------------------------------------------------
* filter and vtune_dac
*------------------------------------------------------------------------------

xfilter vdd 0 pump vtune hold preset tap_select0 tap_select1 tap_select2
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 out loop_filter
xdac    vdd 0 vtune dac_code0 dac_code1 dac_code2 dac_code3
+       dac_code4 dac_code5 dac_code6 dac_code7 dac_enable dac_zero compare out
+       vtune_dac

* logic input of the flip-flop that samples compare
XLC     compare   0  cap_cmim w=2u l=2u

*------------------------------------------------------------------------------
* operating point hints
*------------------------------------------------------------------------------

* Without hints, a deck of this block in its auto-zero phase found no
* operating point at -40 C (NaN with KLU). These hints give the standby
* state at code 255, from which every corner converges.
.nodeset v(xdac.s0)=1.2 v(xdac.sb0)=0 v(xdac.s1)=1.2 v(xdac.sb1)=0
.nodeset v(xdac.s2)=1.2 v(xdac.sb2)=0 v(xdac.s3)=1.2 v(xdac.sb3)=0
.nodeset v(xdac.s4)=1.2 v(xdac.sb4)=0 v(xdac.s5)=1.2 v(xdac.sb5)=0
.nodeset v(xdac.s6)=1.2 v(xdac.sb6)=0 v(xdac.s7)=1.2 v(xdac.sb7)=0
.nodeset v(xdac.en_b)=1.2 v(xdac.reset1_b)=1.2 v(xdac.reset1)=0
.nodeset v(xdac.reset2_b)=1.2 v(xdac.reset2)=0 v(xdac.reset3_b)=1.2
.nodeset v(xdac.reset3)=0 v(xdac.late_b)=1.2 v(xdac.late)=0
.nodeset v(xdac.sample_b)=0 v(xdac.sample)=1.2 v(xdac.look)=0
.nodeset v(xdac.look_b)=1.2 v(xdac.d1)=1.2 v(xdac.d2)=1.2 v(xdac.d3)=1.2
.nodeset v(xdac.decision)=0 v(xdac.decision_b)=1.2 v(compare)=0
.nodeset v(tap3)=0.3 v(tap4)=0.4 v(tap5)=0.5 v(tap7)=0.7 v(tap8)=0.8
.nodeset v(tap9)=0.9 v(out)=0.6 v(xdac.code0)=0.3 v(xdac.code255)=0.9
.nodeset v(vtune)=0.6 v(pump)=0.6

* bias core at typical, a start for every corner
.nodeset v(xbias.base)=0.73 v(xbias.coll)=0.73 v(xbias.emit)=0.055
.nodeset v(xbias.pbias)=2.27 v(xbias.ncas)=1.74 v(xbias.fref)=1.87
.nodeset v(xbias.vref)=0.83 v(xbias.q3)=0.74 v(xbias.gmn)=0.47
.nodeset v(xbias.gmp)=0.69 v(xbias.gms)=0.12 v(xbias.nfll)=0.38
.nodeset v(xbias.pfll)=0.69 v(xbias.start)=0.04

*------------------------------------------------------------------------------
* runs
*------------------------------------------------------------------------------

* The ladder's taps do not depend on the code, so the standby run at code
* 255 gives every step and the top code's drift. SPARSE stays, because with
* KLU the operating point at slow fails.
.control
set num_threads=1
set wr_singlescale
set filetype=ascii
option numdgt=12
option reltol=1e-4

* standby, the pump port cut off as a disabled pump's
alter rpump 1e12
op
let high = v(vdd)
set hi = "$&high"
write dac_ladder.raw
let level_v = v(xdac.xtree.mid)
print level_v
set level = "$&level_v"

* ladder drift at code 255 from 105 C to -40 C
* The sweep walks down from 105 C in 2.5 C steps, each from the last
* point's solution. A cold first point at ss found no operating point for
* the bias core, and 14.5 C steps lost it at -40 C at slow.
dc temp 105 -40 -2.5
wrdata dac_drift.txt v(vtune)
destroy

* comparator, vtune at code 128's level, zeroing until 0.5 ns
alter rpump 1meg
alter vhold pulse = [ 0 0 0 50p 50p 1 2 ]
alter vpreset pulse = [ 0 0 0 50p 50p 1 2 ]
alter vdacen pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vpump pwl = [ 0 $level 1 $level ]
alter vzero pulse = [ $hi 0 0.5n 50p 50p 1 2 ]

* code 127: vtune one step above the ladder
alter vcode7 pulse = [ 0 0 0 50p 50p 1 2 ]
tran 10p 3.35n 0 25p
let above_dv = v(vtune)[0] - v(out)[0]
print above_dv
wrdata dac_above.txt v(dac_zero) v(compare) v(xdac.d1)
destroy

* code 129: vtune one step below the ladder
alter vcode0 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode1 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode2 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode3 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode4 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode5 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode6 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode7 pulse = [ $hi $hi 0 50p 50p 1 2 ]
tran 10p 3.35n 0 25p
let below_dv = v(vtune)[0] - v(out)[0]
print below_dv
wrdata dac_below.txt v(dac_zero) v(compare) v(xdac.d1)
quit
.endc
.end

* vtune_dac.spice
*------------------------------------------------------------------------------
* vtune_dac.spice  standby DAC hold, drift and comparator decision
*------------------------------------------------------------------------------
* Figures come from bench/vtune_dac_post.sh, which reads the readings that
* this deck prints and the files that it writes.

.include ../spice/bias.spice
.include ../spice/loop_filter.spice
.include ../spice/vtune_dac.spice

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------

vcc     vcc_pin   0         {vcc}
vdd     vdd_pin   0         {vdd}
vdac    vdac_pin  0         {vdd}
rvcc    vcc_pin   vcc       0.05
rvdd    vdd_pin   vdd       0.05
rvdac   vdac_pin  vdd_dac   0.05
cvcc    vcc       0         1n
cvdd    vdd       0         1n
cvdac   vdd_dac   0         1n

*------------------------------------------------------------------------------
* controls through 1 kohm, 50 ps edges
*------------------------------------------------------------------------------

* standby at code 128: ladder on the filter, pump isolated, comparator off
venable en_src    0  {vdd}
renable en_src    enable       1k
vrf     rf_src    0  0
rrf     rf_src    rf_enable    1k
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

vcode0  c0_src    0  pulse(0 0 0 50p 50p 1 2)
rcode0  c0_src    dac_code0    1k
vcode1  c1_src    0  pulse(0 0 0 50p 50p 1 2)
rcode1  c1_src    dac_code1    1k
vcode2  c2_src    0  pulse(0 0 0 50p 50p 1 2)
rcode2  c2_src    dac_code2    1k
vcode3  c3_src    0  pulse(0 0 0 50p 50p 1 2)
rcode3  c3_src    dac_code3    1k
vcode4  c4_src    0  pulse(0 0 0 50p 50p 1 2)
rcode4  c4_src    dac_code4    1k
vcode5  c5_src    0  pulse(0 0 0 50p 50p 1 2)
rcode5  c5_src    dac_code5    1k
vcode6  c6_src    0  pulse(0 0 0 50p 50p 1 2)
rcode6  c6_src    dac_code6    1k
vcode7  c7_src    0  pulse({vdd} {vdd} 0 50p 50p 1 2)
rcode7  c7_src    dac_code7    1k
vdacen  de_src    0  pulse(0 0 0 50p 50p 1 2)
rdacen  de_src    dac_enable   1k
vzero   dz_src    0  pulse(0 0 0 50p 50p 1 2)
rzero   dz_src    dac_zero     1k

* The gm pump holds vtune while the search runs. It stands here as a
* source through 1 Mohm into the filter's pump port, which the filter
* parks on its tap6 port while hold is high.
vpump   pump_src  0  pwl(0 0.6 1 0.6)
rpump   pump_src  pump         1meg

*------------------------------------------------------------------------------
* blocks
*------------------------------------------------------------------------------

xbias   vcc vdd 0 enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+       ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias

xfilter vdd 0 pump vtune hold preset tap_select0 tap_select1 tap_select2
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 out loop_filter

xdac    vdd_dac 0 vtune dac_code0 dac_code1 dac_code2 dac_code3
+       dac_code4 dac_code5 dac_code6 dac_code7 dac_enable dac_zero compare out
+       vtune_dac

* logic input of the flip-flop that samples compare
XLC     compare   0  cap_cmim w=2u l=2u

* Replica of the comparator's output gate with its sample input low, swept
* for the level of d3 at which the decision turns. Its supply stays at 0 V
* until that sweep, because a powered replica cost the comparator runs'
* operating point at slow under mismatch.
vgate   gate_in   0  0
vgsup   gate_vdd  0  0
xgate   gate_in   0  gate_out  gate_vdd 0  vtune_dac_nor2

*------------------------------------------------------------------------------
* operating point hints
*------------------------------------------------------------------------------

* Inverter chains of the kit's transistors need gmin stepping from a cold
* start, which costs seconds on this deck; these hints give the standby
* state. Later states still step in places.
.nodeset v(xdac.s0)=0 v(xdac.sb0)=1.2 v(xdac.s1)=0 v(xdac.sb1)=1.2
.nodeset v(xdac.s2)=0 v(xdac.sb2)=1.2 v(xdac.s3)=0 v(xdac.sb3)=1.2
.nodeset v(xdac.s4)=0 v(xdac.sb4)=1.2 v(xdac.s5)=0 v(xdac.sb5)=1.2
.nodeset v(xdac.s6)=0 v(xdac.sb6)=1.2 v(xdac.s7)=1.2 v(xdac.sb7)=0
.nodeset v(xdac.en_b)=1.2 v(xdac.reset1_b)=1.2 v(xdac.reset1)=0
.nodeset v(xdac.reset2_b)=1.2 v(xdac.reset2)=0 v(xdac.reset3_b)=1.2
.nodeset v(xdac.reset3)=0 v(xdac.late_b)=1.2 v(xdac.late)=0
.nodeset v(xdac.sample_b)=0 v(xdac.sample)=1.2 v(xdac.look)=0
.nodeset v(xdac.look_b)=1.2 v(xdac.d1)=1.2 v(xdac.d2)=1.2 v(xdac.d3)=1.2
.nodeset v(xdac.decision)=0 v(xdac.decision_b)=1.2 v(compare)=0
.nodeset v(tap3)=0.3 v(tap4)=0.4 v(tap5)=0.5 v(tap7)=0.7 v(tap8)=0.8
.nodeset v(tap9)=0.9 v(out)=0.6 v(xdac.code0)=0.3 v(xdac.code255)=0.9
.nodeset v(vtune)=0.6 v(pump)=0.6

* bias core at typical, a start for the later operating points
.nodeset v(xbias.base)=0.73 v(xbias.coll)=0.73 v(xbias.emit)=0.055
.nodeset v(xbias.pbias)=2.27 v(xbias.ncas)=1.74 v(xbias.fref)=1.87
.nodeset v(xbias.vref)=0.83 v(xbias.q3)=0.74 v(xbias.gmn)=0.47
.nodeset v(xbias.gmp)=0.69 v(xbias.gms)=0.12 v(xbias.nfll)=0.38
.nodeset v(xbias.pfll)=0.69 v(xbias.start)=0.04

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
option numdgt=12
option reltol=1e-4

* The stack nodes between two off devices in the DAC's gates have no DC path
* but leakage, which at -40 C left the temperature walk without a solution
* on some runs and not on others. A 1e15 ohm shunt at every node gives them
* one, for about 1 fA a node.
option rshunt=1e15

*------------------------------------------------------------------------------
* standby at the corner's temperature
*------------------------------------------------------------------------------

* The pump stand-in is cut off while the filter parks the pump port on the
* ladder, as the disabled pump would be.
alter rpump 1e12
op
let high = v(vdd)
set hi = "$&high"
let lsb_v = high / 510
set lsb = "$&lsb_v"
write ladder.raw
let held_v_c128 = v(vtune)
let out_v_c128 = v(out)
let supply_v = v(vdd_dac)
let code0_v = v(xdac.code0)
let code255_v = v(xdac.code255)
let idd_dac_a = -i(vdac)
print held_v_c128 out_v_c128 supply_v code0_v code255_v idd_dac_a
set level = "$&out_v_c128"

* code 255, the hold path's highest level
alter vcode0 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode1 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode2 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode3 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode4 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode5 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode6 pulse = [ $hi $hi 0 50p 50p 1 2 ]
op
let held_v_c255 = v(vtune)
print held_v_c255

*------------------------------------------------------------------------------
* comparator at one step either side of vtune, vtune at code 128's level
*------------------------------------------------------------------------------

alter rpump 1meg
alter vhold pulse = [ 0 0 0 50p 50p 1 2 ]
alter vpreset pulse = [ 0 0 0 50p 50p 1 2 ]
alter vdacen pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vpump pwl = [ 0 $level 1 $level ]
alter vzero pulse = [ $hi 0 0.5n 50p 50p 1 2 ]

* code 127: vtune one step above the ladder
alter vcode0 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode1 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode2 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode3 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode4 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode5 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode6 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode7 pulse = [ 0 0 0 50p 50p 1 2 ]
tran 5p 3.6n 0 25p
let above_dv = v(vtune)[0] - v(out)[0]
let zero_idd_a = -i(vdac)[0]
print above_dv zero_idd_a
wrdata compare_above.txt v(dac_zero) v(compare) v(xdac.d1) v(xdac.d3)
destroy

* code 129: vtune one step below the ladder
alter vcode1 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode2 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode3 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode4 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode5 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode6 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode7 pulse = [ $hi $hi 0 50p 50p 1 2 ]
tran 5p 3.6n 0 25p
let below_dv = v(vtune)[0] - v(out)[0]
print below_dv
wrdata compare_below.txt v(dac_zero) v(compare) v(xdac.d1) v(xdac.d3)
destroy

*------------------------------------------------------------------------------
* first search step: code 0 to 128 while zeroing
*------------------------------------------------------------------------------

alter vzero pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode0 pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode7 pulse = [ 0 $hi 1n 50p 50p 1 2 ]
tran 100p 3u 0 50n
wrdata settle.txt v(xdac.plate)
destroy

*------------------------------------------------------------------------------
* standby entry: vtune one step above code 128, then held
*------------------------------------------------------------------------------

* The pump holds vtune one step above the ladder until hold and preset rise
* at 10 ns, and then sits at the ladder's level, as a disabled pump would.
alter vdacen pulse = [ 0 0 0 50p 50p 1 2 ]
alter vzero pulse = [ 0 0 0 50p 50p 1 2 ]
alter vcode7 pulse = [ $hi $hi 0 50p 50p 1 2 ]
let start = $level + $lsb
alter vpump pwl = [ 0 $&start 10n $&start 10.05n $level 1 $level ]
alter vhold pulse = [ 0 $hi 10n 50p 50p 1 2 ]
alter vpreset pulse = [ 0 $hi 10n 50p 50p 1 2 ]
tran 1u 1m 0 50u
wrdata hold.txt v(vtune)
destroy

*------------------------------------------------------------------------------
* trip of the output gate
*------------------------------------------------------------------------------

let half = $hi / 2
set half = "$&half"
alter vgsup dc = $hi
dc vgate 0.45 0.85 4m
meas dc gate_trip_v when v(gate_out)=$half fall=1
print gate_trip_v
alter vgsup dc = 0

*------------------------------------------------------------------------------
* held drift at code 255, -40 and 105 C
*------------------------------------------------------------------------------

* Held vtune at the top code, and every tap of the ladder, which the tree's
* junction leakage bows most near mid-scale. The pump stand-in is cut off
* again, as in standby.
alter rpump 1e12
alter vpump pwl = [ 0 $level 1 $level ]
alter vhold pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vpreset pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode0 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode1 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode2 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode3 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode4 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode5 pulse = [ $hi $hi 0 50p 50p 1 2 ]
alter vcode6 pulse = [ $hi $hi 0 50p 50p 1 2 ]

* The walk goes down from 105 C in 2.5 C steps, each point from the last,
* because a cold first point at ss under mismatch found no operating point
* for the bias core, 14.5 C steps lost a point on two slow seeds, and a
* fresh point at -40 C after the walk lost one more.
dc temp 105 -40 -2.5
write drift.raw
let last = length(v(vtune)) - 1
let hot_v_c255 = v(vtune)[0]
let cold_v_c255 = v(vtune)[last]
print cold_v_c255
print hot_v_c255

rusage all
quit
.endc

.end

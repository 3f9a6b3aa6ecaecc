* bias.spice
*------------------------------------------------------------------------------
* bias.spice  bias start-up from fast and slow supply ramps
*------------------------------------------------------------------------------

.include ../spice/bias.spice
.include ../spice/loop_filter.spice

.param ramp    = 2n                         ; the slow run sets 10 us

*------------------------------------------------------------------------------
* supplies, ramped together from zero
*------------------------------------------------------------------------------
vcc     vcc_pin 0       pwl(0 0 {ramp} {vcc})
vdd     vdd_pin 0       pwl(0 0 {ramp} {vdd})
rvcc    vcc_pin vcc     0.05
rvdd    vdd_pin vdd     0.05
cvcc    vcc     0       1n
cvdd    vdd     0       1n

* enable and rf_enable follow vdd through 1 kohm
renable vdd     enable    1k
rrf     vdd     rf_enable 1k

xbias   vcc vdd 0 enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+       ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias

*------------------------------------------------------------------------------
* next-stage loads
*------------------------------------------------------------------------------
* Each load repeats the input mirror of its block with the gate area that the
* block hangs on the pin. Zero-volt sources read each output current.

* vco: degenerated diode, RC filter to the 54x tail, reference mirror
.subckt load_vco vcc vss pin
XMD     pin     pin     sd      vss     sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD     sd      vss     vss     rppd w=1u l=15u
XRF     pin     ngate   vss     rppd w=0.5u l=40u
XCF     ngate   vss     cap_cmim w=20u l=20u
XMT     vss     ngate   vss     vss     sg13_hv_nmos w=108u l=1u ng=54 as=21.1p ad=20.5p ps=133u pd=129u
XMR     pref    pin     rs      vss     sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRR     rs      vss     vss     rppd w=0.5u l=40u
XMP1    pref    pref    vcc     vcc     sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends load_vco

* vco_buffer: degenerated diode, RC filter to 118 um of mirror gates
.subckt load_buffer vss pin
XMD     pin     pin     sd      vss     sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD     sd      vss     vss     rppd w=1u l=15u
XRF     pin     ngate   vss     rppd w=0.5u l=40u
XCF     ngate   vss     cap_cmim w=15u l=15u
XMG     vss     ngate   vss     vss     sg13_hv_nmos w=118u l=1u ng=59 as=23p ad=22p ps=145u pd=140u
.ends load_buffer

* divider: two diodes and the tail follower, 20 tails on its output
.subckt load_divider vcc vss pin
XQB1    pin     pin     bm      vss     npn13G2 Nx=1 selft=0
XQB2    bm      bm      be      vss     npn13G2 Nx=1 selft=0
XRB1    be      vss     vss     rppd w=0.5u l=12u
XQB3    vcc     pin     vb      vss     npn13G2 Nx=1 selft=0
XRB2    vb      vss     vss     rppd w=0.5u l=100u
XT1     vcc vss vb load_tail
XT2     vcc vss vb load_tail
XT3     vcc vss vb load_tail
XT4     vcc vss vb load_tail
XT5     vcc vss vb load_tail
XT6     vcc vss vb load_tail
XT7     vcc vss vb load_tail
XT8     vcc vss vb load_tail
XT9     vcc vss vb load_tail
XT10    vcc vss vb load_tail
XT11    vcc vss vb load_tail
XT12    vcc vss vb load_tail
XT13    vcc vss vb load_tail
XT14    vcc vss vb load_tail
XT15    vcc vss vb load_tail
XT16    vcc vss vb load_tail
XT17    vcc vss vb load_tail
XT18    vcc vss vb load_tail
XT19    vcc vss vb load_tail
XT20    vcc vss vb load_tail
.ends load_divider

.subckt load_tail vcc vss vb
XQ      vcc     vb      e       vss     npn13G2 Nx=1 selft=0
XRE     e       vss     vss     rppd w=1u l=1.6u
.ends load_tail

* fll_divider: degenerated diode and 86 um of tail gates
.subckt load_fll_divider vss pin
XNB     pin     pin     sd      vss     sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRB     sd      vss     vss     rppd w=1u l=11.5u b=0
XMG     vss     pin     vss     vss     sg13_hv_nmos w=86u l=1u ng=43 as=17p ad=16p ps=106u pd=102u
.ends load_fll_divider

* cml2cmos: diode and two follower sinks
.subckt load_c2c vss pin
XNB     pin     pin     vss     vss     sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG     vss     pin     vss     vss     sg13_hv_nmos w=16u l=1u ng=4 as=5.4p ad=3p ps=35u pd=17.5u
.ends load_c2c

* gm_pump: diode and its pmos mirror leg
.subckt load_gm vdd vss pin
XMN1    pin     pin     vss     vss     sg13_lv_nmos w=2.5u l=2u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
XMN2    pbias   pin     vss     vss     sg13_lv_nmos w=3u l=2u ng=6 as=0.72p ad=0.57p ps=6.88u pd=5.28u
XMP1    pbias   pbias   vdd     vdd     sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends load_gm

* fll_pump: diode and its 8x and 4x mirror gates
.subckt load_fll_pump vss pin
XMN0    pin     pin     vss     vss     sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG     vss     pin     vss     vss     sg13_lv_nmos w=48u l=1u ng=12 as=10.2p ad=8.2p ps=66u pd=53u
.ends load_fll_pump

vib_vco          ib_vco          l_vco             0
vib_buffer       ib_buffer       l_buffer          0
vib_divider      ib_divider      l_divider         0
vib_fll_divider  ib_fll_divider  l_fll_divider     0
vib_c2c_clock    ib_c2c_clock    l_c2c_clock       0
vib_c2c_strobe   ib_c2c_strobe   l_c2c_strobe      0
vib_c2c_fll      ib_c2c_fll      l_c2c_fll         0
vib_gm           ib_gm           l_gm              0
vib_fll_pump     ib_fll_pump     l_fll_pump        0

xlvco   vcc 0 l_vco          load_vco
xlbuf   0 l_buffer           load_buffer
xldiv   vcc 0 l_divider      load_divider
xlfll   0 l_fll_divider      load_fll_divider
xlclk   0 l_c2c_clock        load_c2c
xlstb   0 l_c2c_strobe       load_c2c
xlc2f   0 l_c2c_fll          load_c2c
xlgm    vdd 0 l_gm           load_gm
xlpump  0 l_fll_pump         load_fll_pump

* preset ladder into the loop filter, preset and hold off
xfilter vdd 0 pump vtune 0 0 0 0 0 tap3 tap4 tap5 tap6 tap7 tap8 tap9 0 loop_filter

* Solver and integration are set by a card, because reset reloads the deck
* and drops the options set in the control section. Gear integration, because
* trap rings on the current of ib_gm at the fast corner once the bias has
* settled.
.option klu method=gear rshunt=1e10

.control
set num_threads=1
set outputs = ( ib_vco ib_buffer ib_divider ib_fll_divider ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump )
set taps    = ( tap3 tap4 tap5 tap6 tap7 tap8 tap9 )

* Each output's final value is its average over the last part of the run,
* and it has settled after the last time step outside 2% of that. The last
* time step is left out, because a source current there can jump by 5%.
* The last output is given by its place in the two lists above, from 1.

*------------------------------------------------------------------------------
* fast ramp: from both supplies at 90% to the last output within 2%
*------------------------------------------------------------------------------
tran 0.05n 1.5u 0 1n
echo "bias.spice: fast ramp ran with $method integration"
let n      = length(time) - 1
let vcc_90 = -1
let vdd_90 = -1
let level  = 0.9 * v(vcc)[n]
meas tran vcc_90 when v(vcc)=$&level rise=1
let level  = 0.9 * v(vdd)[n]
meas tran vdd_90 when v(vdd)=$&level rise=1
if vcc_90 lt 0 or vdd_90 lt 0
  echo "bias.spice: a supply never reaches 90%"
  quit 1
end
let t_end  = time[n]
let t_final = t_end - 100e-9
let t_check = t_end - 2e-9
let t_from = vcc_90 * (vcc_90 ge vdd_90) + vdd_90 * (vdd_90 gt vcc_90)
let t_last = 0
let which  = 0
let index  = 0
foreach out $outputs
  let index = index + 1
  let final = 0
  meas tran final avg i(v$out) from=$&t_final to=$&t_end
  if final eq 0
    echo "bias.spice: no final value of $out"
    quit 1
  end
  let error = abs(i(v$out) / final - 1)
  let t_out = vecmax((error gt 0.02) * time * (time lt t_check))
  if t_out ge t_final
    echo "bias.spice: $out never settles"
    quit 1
  end
  let settle = (t_out - t_from) * 1e9
  echo "startup_ns_$out = $&settle"
  let which  = which * (t_out le t_last) + index * (t_out gt t_last)
  let t_last = t_last * (t_out le t_last) + t_out * (t_out gt t_last)
end
foreach out $taps
  let index = index + 1
  let final = 0
  meas tran final avg v($out) from=$&t_final to=$&t_end
  if final eq 0
    echo "bias.spice: no final value of $out"
    quit 1
  end
  let error = abs(v($out) / final - 1)
  let t_out = vecmax((error gt 0.02) * time * (time lt t_check))
  if t_out ge t_final
    echo "bias.spice: $out never settles"
    quit 1
  end
  let settle = (t_out - t_from) * 1e9
  echo "startup_ns_$out = $&settle"
  let which  = which * (t_out le t_last) + index * (t_out gt t_last)
  let t_last = t_last * (t_out le t_last) + t_out * (t_out gt t_last)
end
let startup = (t_last - t_from) * 1e9
echo "startup_ns = $&startup"
echo "startup_ns_last_output = $&which"

*------------------------------------------------------------------------------
* 10 us ramp: from the end of the ramp to the last output within 2%
*------------------------------------------------------------------------------
alterparam ramp=10u
reset
tran 0.5n 12u 0 5n
echo "bias.spice: 10 us ramp ran with $method integration"
let n      = length(time) - 1
let t_end   = time[n]
let t_final = t_end - 1e-6
let t_check = t_end - 2e-9
let t_from = 10e-6
let t_last = 0
let which  = 0
let index  = 0
foreach out $outputs
  let index = index + 1
  let final = 0
  meas tran final avg i(v$out) from=$&t_final to=$&t_end
  if final eq 0
    echo "bias.spice: no final value of $out"
    quit 1
  end
  let error = abs(i(v$out) / final - 1)
  let t_out = vecmax((error gt 0.02) * time * (time lt t_check))
  if t_out ge t_final
    echo "bias.spice: $out never settles"
    quit 1
  end
  let settle = abs((t_out - t_from) * 1e9 * (t_out gt t_from))
  echo "startup_slow_ramp_ns_$out = $&settle"
  let which  = which * (t_out le t_last) + index * (t_out gt t_last)
  let t_last = t_last * (t_out le t_last) + t_out * (t_out gt t_last)
end
foreach out $taps
  let index = index + 1
  let final = 0
  meas tran final avg v($out) from=$&t_final to=$&t_end
  if final eq 0
    echo "bias.spice: no final value of $out"
    quit 1
  end
  let error = abs(v($out) / final - 1)
  let t_out = vecmax((error gt 0.02) * time * (time lt t_check))
  if t_out ge t_final
    echo "bias.spice: $out never settles"
    quit 1
  end
  let settle = abs((t_out - t_from) * 1e9 * (t_out gt t_from))
  echo "startup_slow_ramp_ns_$out = $&settle"
  let which  = which * (t_out le t_last) + index * (t_out gt t_last)
  let t_last = t_last * (t_out le t_last) + t_out * (t_out gt t_last)
end
* An output that settles before the ramp ends counts as zero.
let startup = abs((t_last - t_from) * 1e9 * (t_last gt t_from))
echo "startup_slow_ramp_ns = $&startup"
echo "startup_slow_ramp_ns_last_output = $&which"

.endc

.end

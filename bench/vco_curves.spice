* vco_curves.spice
*------------------------------------------------------------------------------
* vco_curves.spice  VCO tuning curves of every band at typical
*------------------------------------------------------------------------------
* Run by hand from a run folder holding the kit .spiceinit, with PDK set:
*   ngspice -b PROJECT/bench/vco_curves.spice  (PROJECT is this repository)
* Writes vco_tuning.txt (band, vtune in V, frequency in GHz, amplitude in V).

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* found through the sourcepath of the kit .spiceinit
.include sg13g2_stdcell.spice

.include ../spice/coil.spice
.include ../spice/bias.spice
.include ../spice/vco.spice
.include ../spice/vco_buffer.spice
.include ../spice/sampler.spice

.param vdd=1.2 vcc=3.3 coil_scale=1
.param b0=0 b1=0 b2=0 b3=0 vtune_level=0.3

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
vcc     vcc_pin 0       {vcc}
vdd     vdd_pin 0       {vdd}
rvcc    vcc_pin vcc     0.05
rvdd    vdd_pin vdd     0.05
cvcc    vcc     0       1n
cvdd    vdd     0       1n

venable en_src  0       {vdd}
renable en_src  enable  1k
vrf     rf_src  0       {vdd}
rrf     rf_src  rf_enable 1k
vband0  b0_src  0       {b0*vdd}
rband0  b0_src  band0   1k
vband1  b1_src  0       {b1*vdd}
rband1  b1_src  band1   1k
vband2  b2_src  0       {b2*vdd}
rband2  b2_src  band2   1k
vband3  b3_src  0       {b3*vdd}
rband3  b3_src  band3   1k
vtune   vt_src  0       {vtune_level}
rtune   vt_src  vtune   10k
XCT     vtune   0       cap_cmim w=31.6u l=31.6u

*------------------------------------------------------------------------------
* oscillator and loads
*------------------------------------------------------------------------------
xbias   vcc vdd 0 enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+       ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias
xcoil   coil_p coil_n vcc coil
xvco    vcc 0 coil_p coil_n vtune band0 band1 band2 band3 ib_vco rf_enable vco
xbuffer vcc 0 coil_p coil_n samp_p samp_n clk_p clk_n ib_buffer rf_enable vco_buffer

* sampler held in track, its heaviest load on the followers
vref    ref_src 0       {vdd}
rref    ref_src ref     50
xsampler vdd 0 samp_p samp_n ref hold_p hold_n sampler

* kit capacitors stand in for the divider input, as in bench/vco.spice
XLCP    clk_p   0       cap_cmim w=5u l=5u
XLCN    clk_n   0       cap_cmim w=5u l=5u

ikick   coil_n  coil_p  pulse(0 2m 0 20p 20p 40p 1)

* Integration is set by a card, because each run's reset reloads the deck and
* drops the options set in the control section.
.option method=trap

.control
set num_threads=1
echo "band vtune_v f_ghz amp_v" > vco_tuning.txt
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  let step = 0
  while step < 7
    let vt = 0.3 + 0.1*step
    alterparam vtune_level = $&vt
    reset
    tran 2.5p 2.8n
    let vd = v(coil_p) - v(coil_n)
    let vs = v(samp_p) - v(samp_n)

    * same window as bench/vco_sweep.inc, a failed meas leaves its start value
    let t_first = -1
    let t_last = -1
    meas tran t_first when vd=0 rise=1 td=1.4n
    meas tran t_last when vd=0 rise=9 td=1.4n
    meas tran samp_max max vs from=1.8n to=2.8n
    meas tran samp_min min vs from=1.8n to=2.8n
    if t_first < 0 or t_last <= t_first
      echo "vco_curves: band $&code at $&vt V has no frequency"
      quit 1
    end
    let f = 8/(t_last - t_first)/1e9
    let a = (samp_max - samp_min)/2
    echo "$&code $&vt $&f $&a" >> vco_tuning.txt
    destroy
    let step = step + 1
  end
  let code = code + 1
end
echo "vco_curves: runs used $method integration"
.endc

.end

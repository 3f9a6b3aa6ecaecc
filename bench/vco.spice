* vco.spice
*------------------------------------------------------------------------------
* vco.spice  VCO range, overlap, gain and amplitude over all bands
*------------------------------------------------------------------------------

.include ../spice/coil.spice
.include ../spice/bias.spice
.include ../spice/vco.spice
.include ../spice/vco_buffer.spice

.param b0=0 b1=0 b2=0 b3=0 vtune_level=0.3

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
vcc     vcc_pin 0       {vcc}
vdd     vdd_pin 0       {vdd}
rvcc    vcc_pin vcc     0.05
rvdd    vdd_pin vdd     0.05
cvcc    vcc     0       1n
cvdd    vdd     0       1n

*------------------------------------------------------------------------------
* controls through 1 kohm
*------------------------------------------------------------------------------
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

* tuning voltage, loop filter capacitor C1 on the pin
vtune   vt_src  0       {vtune_level}
rtune   vt_src  vtune   10k
XCT     vtune   0       cap_cmim w=31.6u l=31.6u

*------------------------------------------------------------------------------
* oscillator
*------------------------------------------------------------------------------
xbias   vcc vdd 0 enable rf_enable ib_vco ib_buffer ib_divider ib_fll_divider
+       ib_c2c_clock ib_c2c_strobe ib_c2c_fll ib_gm ib_fll_pump
+       tap3 tap4 tap5 tap6 tap7 tap8 tap9 bias
xcoil   coil_p coil_n vcc coil
xvco    vcc 0 coil_p coil_n vtune band0 band1 band2 band3 ib_vco rf_enable vco
xbuffer vcc 0 coil_p coil_n samp_p samp_n clk_p clk_n ib_buffer vco_buffer

*------------------------------------------------------------------------------
* loads
*------------------------------------------------------------------------------
* kit capacitors stand in for the sampler and divider inputs
XLSP    samp_p  0       cap_cmim w=6u l=6u
XLSN    samp_n  0       cap_cmim w=6u l=6u
XLCP    clk_p   0       cap_cmim w=5u l=5u
XLCN    clk_n   0       cap_cmim w=5u l=5u

* start from a differential step on the tank
.ic v(coil_p)={vcc+0.2} v(coil_n)={vcc-0.2}

.control
set num_threads=1
option method=trap
let flo = vector(16)
let fhi = vector(16)
let amp = vector(16)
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
  let side = 0
  while side < 2
    let vt = 0.3 + 0.6*side
    alterparam vtune_level = $&vt
    reset
    tran 2.5p 5n
    let vd = v(coil_p) - v(coil_n)
    let vs = v(samp_p) - v(samp_n)
    meas tran t_first when vd=0 rise=1 td=2.5n
    meas tran t_last when vd=0 rise=16 td=2.5n
    meas tran samp_max max vs from=4n to=5n
    meas tran samp_min min vs from=4n to=5n
    let f = 15/(t_last - t_first)
    if side = 0
      let flo[code] = f
    else
      let fhi[code] = f
      let amp[code] = (samp_max - samp_min)/2
    end
    destroy
    let side = side + 1
  end
  let code = code + 1
end
let code = 0
let overlap = 1e12
while code < 16
  let kvco = (fhi[code] - flo[code])/0.6e6
  let f_lo = flo[code]/1e9
  let f_hi = fhi[code]/1e9
  let a = amp[code]
  echo "f_ghz_b{$&code}_lo = $&f_lo"
  echo "f_ghz_b{$&code}_hi = $&f_hi"
  echo "kvco_mhz_per_v_b{$&code} = $&kvco"
  echo "amp_v_b{$&code} = $&a"
  if code < 15
    let gap = fhi[code] - flo[code + 1]
    if gap < overlap
      let overlap = gap
    end
  end
  let code = code + 1
end
let fmin = flo[0]/1e9
let fmax = fhi[15]/1e9
let overlap_mhz = overlap/1e6
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_mhz = $&overlap_mhz"
.endc

.end

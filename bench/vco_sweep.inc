* vco_sweep.inc
*------------------------------------------------------------------------------
* vco_sweep.inc  band and vtune sweep with range figures
*------------------------------------------------------------------------------
* Included by bench/vco.spice and by its known-answer tests. The deck must
* provide coil_p, coil_n, samp_p, samp_n and the parameters b0 to b3 and
* vtune_level.

.control
set num_threads=1
option method=trap
let flo = vector(16)*0
let fhi = vector(16)*0
let amp = vector(16)*0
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
    op
    tran 2.5p 3.5n
    let vd = v(coil_p) - v(coil_n)
    let vs = v(samp_p) - v(samp_n)
    meas tran t_first when vd=0 rise=1 td=1.6n
    meas tran t_last when vd=0 rise=13 td=1.6n
    meas tran samp_max max vs from=2.5n to=3.5n
    meas tran samp_min min vs from=2.5n to=3.5n
    let f = 12/(t_last - t_first)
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
if vecmin(flo) < 1e9 or vecmin(fhi) < 1e9
  echo "vco_sweep: a band has no frequency"
  quit 1
end
let fmin = flo[0]/1e9
let fmax = fhi[15]/1e9
let overlap_mhz = overlap/1e6
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_mhz = $&overlap_mhz"
.endc

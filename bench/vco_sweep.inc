* vco_sweep.inc
*------------------------------------------------------------------------------
* vco_sweep.inc  band, vtune and temperature sweep with range figures
*------------------------------------------------------------------------------
* Included by bench/vco.spice and by its known-answer tests. The deck must
* provide coil_p, coil_n, samp_p, samp_n and the parameters b0 to b3 and
* vtune_level.

* Integration is set by a card, because each run's reset reloads the deck and
* drops the options set in the control section.
.option method=trap

* keep margin and count window of the logic's plan
.include plan.spice

.control
set num_threads=1

*------------------------------------------------------------------------------
* run list
*------------------------------------------------------------------------------
* Runs 0 to 63 take every band at 0.3, 0.4, 0.8 and 0.9 V. Runs 64 to 68 are
* filled once the band nearest 8 GHz is known: 0.5 and 0.7 V at the corner,
* then 0.6 V at -40, 27 and 105 C. reset restores the corner temperature, so
* an override holds for its own run only.
compose levels values 0.3 0.4 0.8 0.9
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 105
let runs = 69
let run_band = vector(69)*0
let run_vtune = vector(69)*0
let run_temp = vector(69)*0
let run_override = vector(69)*0
let run_f = vector(69)*0
let run_amp = vector(69)*0
let failed = 0
let lock_band = 0
let job = 0
while job < 64
  let run_band[job] = floor(job/4)
  let run_vtune[job] = levels[job - 4*floor(job/4)]
  let job = job + 1
end

*------------------------------------------------------------------------------
* transients
*------------------------------------------------------------------------------
let job = 0
while job < runs

  * lock band, nearest 8 GHz at 0.6 V by the mean of 0.4 and 0.8 V
  if job = 64
    let best = 1e12
    let code = 0
    while code < 16
      let mid = (run_f[4*code + 1] + run_f[4*code + 2])/2
      if abs(mid - 8e9) < best
        let best = abs(mid - 8e9)
        let lock_band = code
      end
      let code = code + 1
    end
    let index = 64
    while index < 69
      let run_band[index] = lock_band
      let index = index + 1
    end
    let run_vtune[64] = 0.5
    let run_vtune[65] = 0.7
    let index = 0
    while index < 3
      let run_vtune[66 + index] = 0.6
      let run_temp[66 + index] = temps[index]
      let run_override[66 + index] = 1
      let index = index + 1
    end
  end

  let code = run_band[job]
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let vt = run_vtune[job]
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam vtune_level = $&vt
  reset
  if run_override[job] = 1
    let celsius = run_temp[job]
    option temp = $&celsius
  end
  tran 2.5p 2.8n
  let vd = v(coil_p) - v(coil_n)
  let vs = v(samp_p) - v(samp_n)

  * Eight periods from 1.4 ns, once the start-up kick has settled. A failed meas
  * keeps its old value, so each starts from a value it can't give.
  let t_first = -1
  let t_last = -1
  let samp_max = 0
  let samp_min = 0
  meas tran t_first when vd=0 rise=1 td=1.4n
  meas tran t_last when vd=0 rise=9 td=1.4n
  meas tran samp_max max vs from=1.8n to=2.8n
  meas tran samp_min min vs from=1.8n to=2.8n
  if t_first > 0 and t_last > t_first
    let run_f[job] = 8/(t_last - t_first)
    let run_amp[job] = (samp_max - samp_min)/2
  else
    let failed = failed + 1
    echo "vco_sweep: band $&code at $&vt V has no frequency"
  end
  destroy
  let job = job + 1
end

echo "vco_sweep: runs used $method integration"
if failed > 0 or vecmin(run_f) < 1e9
  echo "vco_sweep: a band has no frequency"
  quit 1
end

*------------------------------------------------------------------------------
* band figures
*------------------------------------------------------------------------------
* Spacing is taken at 0.4 and at 0.8 V, the ends of the keep rule's counts.
let spacing = 0
let coverage = 1e12
let overlap = 1e12
let code = 0
while code < 16
  let f_lo = run_f[4*code]/1e9
  let f_hi = run_f[4*code + 3]/1e9
  let kvco = (run_f[4*code + 3] - run_f[4*code])/0.6e6
  let a = run_amp[4*code + 3]
  let band_coverage = (run_f[4*code + 2] - run_f[4*code + 1])/1e6
  echo "f_ghz_b{$&code}_lo = $&f_lo"
  echo "f_ghz_b{$&code}_hi = $&f_hi"
  echo "kvco_mhz_per_v_b{$&code} = $&kvco"
  echo "amp_v_b{$&code} = $&a"
  echo "coverage_mhz_b{$&code} = $&band_coverage"
  if band_coverage < coverage
    let coverage = band_coverage
  end
  if code < 15
    let gap = run_f[4*code + 3] - run_f[4*code + 4]
    if gap < overlap
      let overlap = gap
    end
    let step_low = run_f[4*code + 5] - run_f[4*code + 1]
    let step_high = run_f[4*code + 6] - run_f[4*code + 2]
    if step_low > spacing
      let spacing = step_low
    end
    if step_high > spacing
      let spacing = step_high
    end
  end
  let code = code + 1
end

*------------------------------------------------------------------------------
* lock band gain and temperature drift
*------------------------------------------------------------------------------
* The coverage margin holds the least span from 0.4 to 0.8 V against the
* widest spacing and the logic's keep margin on each side, which already
* carries the count error at the window edges.
let kvco_lock = (run_f[65] - run_f[64])/0.2e6
let f_cold = run_f[66]/1e9
let f_room = run_f[67]/1e9
let f_hot = run_f[68]/1e9
let drift = (vecmax(run_f[66,68]) - vecmin(run_f[66,68]))/1e6
let drift_hot_to_cold = (run_f[66] - run_f[68])/1e6
let keep = keep_margin_hz/1e6
let spacing_mhz = spacing/1e6
let margin = coverage - (spacing_mhz + 2*keep)

let fmin = run_f[0]/1e9
let fmax = run_f[63]/1e9
let overlap_mhz = overlap/1e6
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_mhz = $&overlap_mhz"
echo "lock_band = $&lock_band"
echo "kvco_lock_mhz_per_v = $&kvco_lock"
echo "f_lock_cold_ghz = $&f_cold"
echo "f_lock_room_ghz = $&f_room"
echo "f_lock_hot_ghz = $&f_hot"
echo "drift_mhz = $&drift"
echo "drift_hot_to_cold_mhz = $&drift_hot_to_cold"
echo "keep_margin_mhz = $&keep"
echo "spacing_widest_mhz = $&spacing_mhz"
echo "coverage_least_mhz = $&coverage"
echo "coverage_margin_mhz = $&margin"
.endc

#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  known-answer tests of the model bench's measurements
#------------------------------------------------------------------------------
# Runs from the project root. Exit status 1 on any failed check.

set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

measure() { (cd "$root" && bash bench/model.sh --measure "$@"); }

# expect FILE NAME VALUE TOLERANCE
expect() {
    local got
    got=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1")
    if [ -z "$got" ] || ! awk -v g="$got" -v v="$3" -v t="$4" 'BEGIN { exit !((g - v)^2 <= t^2) }'; then
        echo "FAIL $(basename "$1"): $2 = ${got:-missing}, expected $3 +- $4"
        failed=1
    fi
}

# refuse NAME ARGS...: the measurement must fail and print no figure
refuse() {
    local name=$1
    shift
    if measure "$@" > "$work/$name.out" 2> "$work/$name.err" || grep -q ' = ' "$work/$name.out"; then
        echo "FAIL $name: a broken input was measured"
        failed=1
    fi
}

python3 "$here/make_cases.py" "$work"

#------------------------------------------------------------------------------
# VCO frequency windows, lock vtune and gain
#------------------------------------------------------------------------------

measure frequency "$work/two_tones.txt" 0.5e-9:0.95e-9 1.3e-9:1.9e-9 > "$work/frequency.out"
expect "$work/frequency.out" f0_hz 7.9e9 0.2e6
expect "$work/frequency.out" f1_hz 8.2e9 0.2e6
refuse flat frequency "$work/flat.txt" 0.5e-9:0.95e-9

# taps 7.90 to 8.14 GHz, 8 GHz between 0.5 and 0.6 V
measure lock-vtune "$work/taps.figures" 8e9 > "$work/lock.out"
grep -qx '0.5500' "$work/lock.out" || { echo "FAIL lock-vtune: $(cat "$work/lock.out"), expected 0.5500"; failed=1; }
measure kvco "$work/taps.figures" 0.55 > "$work/kvco.out"
awk '{ exit !($1 > 399e6 && $1 < 401e6) }' "$work/kvco.out" || { echo "FAIL kvco: $(cat "$work/kvco.out"), expected 4e8"; failed=1; }
refuse unreached lock-vtune "$work/taps.figures" 9e9

# bank law: band 5 and band 12 are not simulated
measure band-law "$work/bands.txt" > "$work/bands.out"
expect "$work/bands.out" vco_f_lo_hz_b5 6.394003e+09 1e3
expect "$work/bands.out" vco_f_hi_hz_b12 5.681457e+09 1e3
expect "$work/bands.out" vco_band_fit_miss_hz 0 1e3
refuse bands_few band-law "$work/bands_few.txt"

#------------------------------------------------------------------------------
# loop filter fit, both orders of the capacitors, and half R
#------------------------------------------------------------------------------

measure filter "$work/filter_nominal.txt" > "$work/filter_nominal.out"
expect "$work/filter_nominal.out" filter_r_ohm 10e3 100
expect "$work/filter_nominal.out" filter_c1_f 24e-12 0.3e-12
expect "$work/filter_nominal.out" filter_c2_f 1.5e-12 0.03e-12
measure filter "$work/filter_half.txt" > "$work/filter_half.out"
expect "$work/filter_half.out" filter_r_ohm 5e3 50
measure filter "$work/filter_swapped.txt" > "$work/filter_swapped.out"
expect "$work/filter_swapped.out" filter_c1_f 6e-12 0.1e-12
expect "$work/filter_swapped.out" filter_c2_f 12e-12 0.2e-12
refuse filter_garbled filter "$work/filter_garbled.txt"
refuse filter_missing filter "$work/no_such_file.txt"

#------------------------------------------------------------------------------
# sampler gain, aperture delay and pump current
#------------------------------------------------------------------------------

measure sampler "$work/sampler.txt" 320e6 1 1.2 > "$work/sampler.out"
expect "$work/sampler.out" sampler_amplitude_raw_v 0.28 0.003
expect "$work/sampler.out" sampler_delay_s 20e-12 0.5e-12
expect "$work/sampler.out" pump_gm_transient_s 1.6e-6 0.02e-6
expect "$work/sampler.out" pump_offset_a -30e-9 2e-9
expect "$work/sampler.out" sampler_tank_node_v 0.45 0.005
refuse sampler_short sampler "$work/sampler_short.txt" 320e6 1 1.2

#------------------------------------------------------------------------------
# impulse sensitivity from a kicked and a quiet tone
#------------------------------------------------------------------------------

measure isf "$work/kicked.txt" "$work/quiet.txt" 1e-9 125e-12 24 10e-15 0.7e-9 > "$work/isf.out"
expect "$work/isf.out" gamma_dc 0.2 0.02
expect "$work/isf.out" gamma_rms 0.6 0.03
expect "$work/isf.out" tank_amplitude_v 0.5 0.002
refuse isf_swapped isf "$work/quiet.txt" "$work/short_tone.txt" 1e-9 125e-12 24 10e-15 0.7e-9

# tank level alone, from the quiet tone of 0.5 V at 3.3 V
measure tank "$work/quiet.txt" 1e-9 125e-12 > "$work/tank.out"
expect "$work/tank.out" tank_amplitude_v 0.5 0.002
expect "$work/tank.out" tank_cm_v 3.3 0.001
refuse tank_after_end tank "$work/quiet.txt" 1e-6 125e-12
refuse tank_flat tank "$work/flat.txt" 1e-9 125e-12
refuse tank_missing tank "$work/no_such_file.txt" 1e-9 125e-12

#------------------------------------------------------------------------------
# PFD windows, lag and lead unequal
#------------------------------------------------------------------------------

measure pfd "$work/pfd.txt" 3.125e-9 40 4e-12 1.2 20e-12 125e-12 > "$work/pfd.out"
expect "$work/pfd.out" pfd_inner_lag_s 34e-12 0.1e-12
expect "$work/pfd.out" pfd_inner_lead_s 26e-12 0.1e-12
expect "$work/pfd.out" pfd_inner_s 30e-12 0.1e-12
expect "$work/pfd.out" pfd_outer_lag_s 70e-12 0.1e-12
expect "$work/pfd.out" pfd_outer_lead_s 58e-12 0.1e-12
refuse pfd_never pfd "$work/pfd_never.txt" 3.125e-9 40 4e-12 1.2 20e-12 125e-12
measure pfd "$work/pfd_centred.txt" 3.125e-9 40 4e-12 1.2 20e-12 125e-12 > "$work/pfd_centred.out"
expect "$work/pfd_centred.out" pfd_inner_s 30e-12 0.1e-12
expect "$work/pfd_centred.out" pfd_inner_lag_s 58e-12 0.1e-12
expect "$work/pfd_centred.out" pfd_inner_lead_s 2e-12 0.1e-12
expect "$work/pfd_centred.out" pfd_outer_s 60e-12 0.1e-12
expect "$work/pfd_centred.out" pfd_centre_s 27e-12 0.1e-12
expect "$work/pfd_centred.out" pfd_offset_s 7e-12 0.1e-12
refuse pfd_open pfd "$work/pfd_open.txt" 3.125e-9 40 4e-12 1.2 20e-12 125e-12

#------------------------------------------------------------------------------
# pump codes and FLL currents
#------------------------------------------------------------------------------

measure pumps "$work/pumps.txt" 7 100e-9 "$work/pump_noise.txt" > "$work/pumps.out"
expect "$work/pumps.out" pump_gm_s_c0 1e-6 1e-9
expect "$work/pumps.out" pump_gm_s_c15 2.378414e-6 2e-9
expect "$work/pumps.out" pump_offset_dc_a 5e-9 0.1e-9
expect "$work/pumps.out" fll_pump_up_a 41e-6 0.1e-6
expect "$work/pumps.out" fll_pump_dn_a 39e-6 0.1e-6
expect "$work/pumps.out" noise_pump_a2_hz 1e-24 1e-27
measure pumps "$work/pumps_ringing.txt" 7 100e-9 "$work/pump_noise.txt" > "$work/pumps_ringing.out"
expect "$work/pumps_ringing.out" pump_gm_s_c0 1e-6 5e-9
expect "$work/pumps_ringing.out" pump_gm_s_c8 1.587401e-6 8e-9
expect "$work/pumps_ringing.out" fll_pump_up_a 41e-6 0.2e-6
refuse pumps_short pumps "$work/pumps_short.txt" 7 100e-9 "$work/pump_noise.txt"

#------------------------------------------------------------------------------
# noise estimates: receiver, sampler and VCO
#------------------------------------------------------------------------------

measure receiver "$work/receiver_ac.txt" "$work/receiver_noise.txt" 1.6e9 0.3 > "$work/receiver.out"
expect "$work/receiver.out" noise_divider_s_rms 1.0485e-13 0.002e-13
refuse receiver_short receiver "$work/receiver_ac.txt" "$work/receiver_noise_short.txt" 1.6e9 0.3
measure sampler-noise "$work/sampler_noise.txt" 320e6 > "$work/sampler_noise.out"
expect "$work/sampler_noise.out" noise_sampler_v2_hz 6.25e-11 0.01e-11
measure vco-noise "$work/isf.figures" 8e9 $(for p in 0 1 2 3 4 5 6 7; do echo "$work/vco_noise$p.txt"; done) > "$work/vco_noise.out"
expect "$work/vco_noise.out" noise_vco_dbc_hz_1mhz -109.77 0.05
expect "$work/vco_noise.out" noise_vco_flicker_corner_hz 5e5 0.05e5
refuse vco_noise_missing vco-noise "$work/isf.figures" 8e9 "$work/vco_noise0.txt" "$work/no_such_file.txt"

#------------------------------------------------------------------------------
# clocked pump at two fixed phases, both orders, swapped sign, unsettled
#------------------------------------------------------------------------------

measure clocked "$work/clocked.txt" 320e6 1.2 0 25e-9 "$work/clocked_record.txt" > "$work/clocked.out"
expect "$work/clocked.out" pump_gm_clocked_s 1.8e-6 0.02e-6
expect "$work/clocked.out" pump_offset_a -10e-9 0.5e-9
expect "$work/clocked.out" clocked_held_a_v 0.05 0.0005
expect "$work/clocked.out" clocked_held_b_v -0.04 0.0005
measure clocked "$work/clocked_reversed.txt" 320e6 1.2 0 25e-9 "$work/clocked_record.txt" > "$work/clocked_reversed.out"
expect "$work/clocked_reversed.out" pump_gm_clocked_s 1.8e-6 0.02e-6
expect "$work/clocked_reversed.out" clocked_held_a_v -0.04 0.0005
measure clocked "$work/clocked_swapped.txt" 320e6 1.2 0 25e-9 "$work/clocked_record.txt" > "$work/clocked_swapped.out"
expect "$work/clocked_swapped.out" pump_gm_clocked_s -1.8e-6 0.02e-6
measure clocked "$work/clocked_lagging.txt" 320e6 1.2 0 18.75e-9 "$work/clocked_record.txt" > "$work/clocked_lagging.out"
expect "$work/clocked_lagging.out" pump_gm_clocked_s 1.8e-6 0.02e-6
refuse clocked_slow clocked "$work/clocked_slow.txt" 320e6 1.2 0 25e-9 "$work/clocked_record.txt"
refuse clocked_short clocked "$work/clocked_short.txt" 320e6 1.2 0 25e-9 "$work/clocked_record.txt"
refuse clocked_garbled clocked "$work/clocked_garbled.txt" 320e6 1.2 0 25e-9 "$work/clocked_record.txt"
refuse clocked_missing clocked "$work/no_such_file.txt" 320e6 1.2 0 25e-9 "$work/clocked_record.txt"
refuse clocked_no_record clocked "$work/clocked.txt" 320e6 1.2 0 25e-9

#------------------------------------------------------------------------------
# pump delay, pole and hold carry from per-cycle records
#------------------------------------------------------------------------------

# one cycle's delay, 0.7 of the gap a cycle, 14% carry; then twice the delay
# and carry with half the pole, the steps in the other order, an ideal pump
measure dynamics "$work/dynamics.txt" > "$work/dynamics.out"
expect "$work/dynamics.out" pump_delay_cycles 1 0
expect "$work/dynamics.out" pump_pole_fraction 0.7 0.002
expect "$work/dynamics.out" hold_carry_fraction 0.14 0.002
expect "$work/dynamics.out" pump_dynamics_gm_s 1.7e-6 0.01e-6
measure dynamics "$work/dynamics_halved.txt" > "$work/dynamics_halved.out"
expect "$work/dynamics_halved.out" pump_delay_cycles 2 0
expect "$work/dynamics_halved.out" pump_pole_fraction 0.35 0.002
expect "$work/dynamics_halved.out" hold_carry_fraction 0.28 0.002
measure dynamics "$work/dynamics_reversed.txt" > "$work/dynamics_reversed.out"
expect "$work/dynamics_reversed.out" pump_delay_cycles 1 0
expect "$work/dynamics_reversed.out" pump_pole_fraction 0.7 0.002
expect "$work/dynamics_reversed.out" hold_carry_fraction 0.14 0.002
measure dynamics "$work/dynamics_ideal.txt" > "$work/dynamics_ideal.out"
expect "$work/dynamics_ideal.out" pump_delay_cycles 0 0
expect "$work/dynamics_ideal.out" pump_pole_fraction 1 0.002
expect "$work/dynamics_ideal.out" hold_carry_fraction 0 0.002

# the clocked run's record: no cycle before the start, the second segment at -40 mV
measure clocked "$work/clocked.txt" 320e6 1.2 0 25e-9 "$work/clocked_record.txt" > /dev/null
awk '$1 == 0 { bad = 1 } $1 == 2 && !seen { seen = 1; if ($2 + 0.04 > 5e-4 || $2 + 0.04 < -5e-4) bad = 1 } END { exit bad || !seen }' \
    "$work/clocked_record.txt" || { echo "FAIL clocked record: $(head -n 2 "$work/clocked_record.txt")"; failed=1; }
refuse dynamics_garbled dynamics "$work/dynamics_garbled.txt"
refuse dynamics_short dynamics "$work/dynamics_short.txt"
refuse dynamics_flat dynamics "$work/dynamics_flat.txt"
refuse dynamics_missing dynamics "$work/no_such_file.txt"

#------------------------------------------------------------------------------
# vtune_dac: a double step, comparator offset, drift, broken ladders
#------------------------------------------------------------------------------

dac_args() { echo "$work/$1" "$work/dac_drift.txt" "$work/$2" "$work/$3" 2.35e-3 -2.35e-3 1.2 2.8e-9; }
measure dac $(dac_args dac_ladder.raw dac_above.txt dac_below.txt) > "$work/dac.out"
expect "$work/dac.out" dac_step_v 4.706e-3 0.01e-3
expect "$work/dac.out" dac_min_step_v 2.353e-3 0.01e-3
expect "$work/dac.out" dac_offset_signed_v -0.5875e-3 0.01e-3
expect "$work/dac.out" dac_offset_v 0.5875e-3 0.01e-3
expect "$work/dac.out" dac_drift_v 0.3e-3 0.001e-3
expect "$work/dac.out" dac_decisions_right 2 0
measure dac $(dac_args dac_ladder.raw dac_above_wrong.txt dac_below.txt) > "$work/dac_wrong.out"
expect "$work/dac_wrong.out" dac_decisions_right 1 0
refuse dac_swapped dac $(dac_args dac_ladder.raw dac_below.txt dac_above.txt | sed 's/ 2.35e-3 -2.35e-3 / -2.35e-3 2.35e-3 /')
refuse dac_missing_tap dac $(dac_args dac_ladder_missing.raw dac_above.txt dac_below.txt)
refuse dac_garbled dac $(dac_args dac_ladder_garbled.raw dac_above.txt dac_below.txt)
measure dac $(dac_args dac_ladder.raw dac_above.txt dac_below.txt | sed 's/dac_drift.txt/dac_drift_down.txt/') > "$work/dac_down.out"
expect "$work/dac_down.out" dac_drift_v 0.3e-3 0.001e-3
refuse dac_unordered dac $(dac_args dac_ladder.raw dac_above.txt dac_below.txt | sed 's/dac_drift.txt/dac_drift_unordered.txt/')

[ $failed = 0 ] && echo "PASS model_bench: known answers, both orders and broken inputs of the model bench measurements"
exit $failed

//------------------------------------------------------------------------------
// params.h  loop model parameters and their reader
//------------------------------------------------------------------------------
#pragma once

#include <array>
#include <istream>
#include <stdexcept>
#include <string>

namespace letdiv {

constexpr int band_count = 16;
constexpr int code_count = 16;
constexpr int shape_first_tap = 3;
constexpr int shape_tap_count = 7;
constexpr int max_pump_delay_cycles = 8;
constexpr int wake_point_count = 8;

struct Params {
    double f_ref_hz = 0;
    int    n_div = 0;

    std::array<double, band_count>      vco_f_lo_hz{};
    std::array<double, band_count>      vco_f_hi_hz{};
    std::array<double, shape_tap_count> vco_shape{};
    int    vco_band_lock = 0;
    double vco_drift_hz_hot_to_cold = 0;

    // VCO frequency less its settled tuning curve after a wake, at times from
    // the rf_enable edge, rising; held at the last point beyond it
    std::array<double, wake_point_count> vco_wake_time_s{};
    std::array<double, wake_point_count> vco_wake_error_hz{};

    double sampler_amplitude_v = 0;
    double sampler_delay_s = 0;

    std::array<double, code_count> pump_gm_s{};
    double pump_offset_a = 0;

    // Pump dynamics: the current follows the held voltage pump_delay_cycles
    // samples late, closing pump_pole_fraction of the gap each cycle, and the
    // hold keeps hold_carry_fraction of the previous sample. The defaults are
    // an ideal pump and hold, for readers that don't ask for the keys.
    int    pump_delay_cycles = 0;
    double pump_pole_fraction = 1;
    double hold_carry_fraction = 0;

    double filter_r_ohm = 0;
    double filter_c1_f = 0;
    double filter_c2_f = 0;

    double fll_pump_up_a = 0;
    double fll_pump_dn_a = 0;

    double pfd_inner_s = 0;
    double pfd_outer_s = 0;
    double pfd_offset_s = 0;

    // dac_offset_v is the comparator's offset and the ladder's error at 3 sigma
    double dac_step_v = 0;
    double dac_offset_v = 0;
    double dac_drift_v = 0;

    double noise_vco_dbc_hz_1mhz = 0;
    double noise_vco_flicker_corner_hz = 0;
    double noise_sampler_v2_hz = 0;
    double noise_pump_a2_hz = 0;
    double noise_pump_flicker_corner_hz = 0;
    double noise_sampler_flicker_corner_hz = 0;
    double noise_divider_s_rms = 0;
    double temp_c = 0;
};

// Key groups: calibration needs the VCO keys alone, every other mode the
// loop and pump keys too, and every mode but the step, which runs without
// the logic, the FLL pump and PFD keys. Relock and jitter add theirs.
enum KeyGroup : unsigned {
    keys_loop    = 1u,
    keys_relock  = 2u,
    keys_jitter  = 4u,
    keys_pump    = 8u,
    keys_vco     = 16u,
    keys_acquire = 32u,
};

class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

Params parse_params(std::istream& input, const std::string& source, unsigned groups);
Params read_params(const std::string& path, unsigned groups);

}  // namespace letdiv

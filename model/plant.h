//------------------------------------------------------------------------------
// plant.h  analog side of the loop, advanced one reference period
//------------------------------------------------------------------------------
#pragma once

#include "measure.h"
#include "params.h"
#include "plan.h"

#include <vector>

namespace letdiv {

//------------------------------------------------------------------------------
// constants of the stimulus and the supplies
//------------------------------------------------------------------------------

// Preset ladder taps and the vtune_dac ladder, from the shared control meanings
constexpr double tap_base_v     = plan::tap_base_v;
constexpr double tap_step_v     = plan::tap_step_v;
constexpr int    dac_tap_select = plan::tap_dac;  // tap_select code of the standby DAC
constexpr double dac_base_v  = 0.3;
constexpr double dac_span_v  = 0.6;
constexpr int    dac_levels  = 256;

// Pump compliance: vtune can't leave the 1.2 V supply at its low end (1.14 V).
constexpr double vtune_floor_v   = 0.0;
constexpr double vtune_ceiling_v = 1.14;

//------------------------------------------------------------------------------
// VCO tuning table
//------------------------------------------------------------------------------

class VcoTable {
public:
    explicit VcoTable(const Params& params);

    double shape(double vtune) const;
    double frequency(int band, double vtune) const;
    double slope(int band, double vtune) const;
    double lock_voltage(int band, double frequency) const;

    std::array<double, band_count> f_lo{};
    std::array<double, band_count> f_hi{};

private:
    std::array<double, shape_tap_count> taps_{};
};

//------------------------------------------------------------------------------
// second-order filter: C2 shunt at vtune, R in series with C1
//------------------------------------------------------------------------------

struct Filter {
    double r = 0, c1 = 0, c2 = 0;
    double v1 = 0;  // C1
    double v2 = 0;  // C2, vtune

    void advance(double dt, double current);
    void force(double dt, double vtune);
    void vtune_after(double dt, double current, double& vtune) const;
};

//------------------------------------------------------------------------------
// controls from the logic and the plant
//------------------------------------------------------------------------------

struct Controls {
    int  band = 0;
    int  gm_code = 0;
    int  tap_select = 3;
    int  dac_code = 0;
    bool enable = false;
    bool rf_enable = false;
    bool div_reset = false;
    bool gm_enable = false;
    bool fll_enable = false;
    bool pfd_reset = true;
    bool hold = false;
    bool preset = false;
    bool dac_enable = false;
    bool dac_zero = false;
};

double pump_current(const Params& params, const Controls& controls, double held_v);

// VCO frequency less its settled curve a time after the wake, straight between
// the measured points and held at the end ones
double wake_error_hz(const Params& params, double since_wake_s);

// Pump current one sample at a time: the hold's carry, the delay in whole
// reference cycles, then the pole closing a fraction of the gap each cycle.
class PumpDynamics {
public:
    explicit PumpDynamics(const Params& params);

    void   settle(double held_v, double current);
    double held_after(double sampled_v);
    double current_after(double target_a);
    double current() const { return current_; }

private:
    double carry_;
    double pole_;
    std::vector<double> delayed_;  // targets of the last delay samples, oldest first
    double held_v_ = 0;
    double current_ = 0;
};

class Plant {
public:
    explicit Plant(const Params& params);

    // one reference period from time(), with the controls of its opening edge
    void run_interval(const Controls& controls);

    // logic inputs for the next reference edge
    bool inner() const { return inner_; }
    bool outer() const { return outer_; }
    bool compare() const { return compare_; }
    const std::vector<double>& divided_edges() const { return edges_; }

    // observation
    double time() const { return time_; }
    double period() const { return period_; }
    double vtune() const { return filter.v2; }
    double frequency() const { return frequency_; }
    bool   phase_valid() const { return phase_valid_; }
    double phase_error_s() const { return phase_error_s_; }

    // disturbances and start states
    void shift_vco_phase(double cycles) { phase_ += cycles; }

    // phase_error_s from the lock point, which the pump's offset moves
    void start_locked(int band, int code, double vtune, double phase_error_s);
    double lock_offset_s(int code) const;

    double dac_level(int code) const;

    const Params& params;
    VcoTable      vco;
    Filter        filter;
    double        vco_start_phase = 0;  // VCO phase at each start, cycles
    double        dac_error_v = 0;      // held error added to the DAC ladder
    bool          vco_held_off = false; // VCO kept from starting whatever the controls
    bool          dividers_held = false;  // dividers kept in reset, no divided edge

private:
    void integrate(double dt, double current, const Controls& controls, bool forced, double forced_v,
                   bool dividing);
    void rebase();

    double period_;
    double vco_period_;
    double time_ = 0;
    double now_ = 0;
    double phase_ = 0;        // VCO phase, cycles
    double edge_next_ = 0;    // VCO phase of the next divided edge
    double target_ = 0;       // VCO phase the divided edge holds at this sample
    bool   referenced_ = false;
    bool   was_reset_ = true;
    bool   vco_on_ = false;
    PumpDynamics pump_;
    double frequency_ = 0;
    bool   started_ = false;  // the first start follows the bias's own start, not a wake
    bool   waking_ = false;
    double woken_at_ = 0;
    bool   phase_valid_ = false;
    double phase_error_s_ = 0;
    bool   inner_ = true, outer_ = true, compare_ = false;
    std::vector<double> edges_;
};


// The plant alone from start_locked: gm pump on, FLL off, no calibration.
Trajectory run_without_logic(const Params& params, int band, int code, double vtune,
                             double start_error_s, long cycles);

}  // namespace letdiv

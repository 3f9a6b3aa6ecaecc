//------------------------------------------------------------------------------
// plant.cpp  VCO, sampler, pumps, filter, dividers and PFD
//------------------------------------------------------------------------------
#include "plant.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace letdiv {

namespace {

constexpr double two_pi = 6.283185307179586;

// Simpson substeps a reference period; the VCO frequency moves smoothly
// between them, so eight keep the phase exact to well under 1 fs.
constexpr int substeps_per_period = 8;

// Phase is rebased in whole divided periods to keep double precision.
constexpr double rebase_cycles = 1e6;

}  // namespace

//------------------------------------------------------------------------------
// VCO tuning table
//------------------------------------------------------------------------------

VcoTable::VcoTable(const Params& params)
    : f_lo(params.vco_f_lo_hz), f_hi(params.vco_f_hi_hz), taps_(params.vco_shape)
{
}

// Cubic between the taps, with each tap's slope the mean of the segments
// beside it, and straight beyond the end taps. Straight segments put a kink
// at every tap, so a band locked just past a tap took the next segment's
// slope (473 MHz/V at fast band 1 against 596 MHz/V in the transistor VCO).
double VcoTable::shape(double vtune) const
{
    constexpr int last = shape_tap_count - 1;
    auto tangent = [&](int tap) {
        if (tap == 0)
            return taps_[1] - taps_[0];
        if (tap == last)
            return taps_[last] - taps_[last - 1];
        return 0.5 * (taps_[tap + 1] - taps_[tap - 1]);
    };

    double x = (vtune - tap_base_v) / tap_step_v;
    double s;
    if (x <= 0) {
        s = taps_[0] + tangent(0) * x;
    } else if (x >= last) {
        s = taps_[last] + tangent(last) * (x - last);
    } else {
        int i = std::min(static_cast<int>(std::floor(x)), last - 1);
        double u = x - i;
        double u2 = u * u;
        double u3 = u2 * u;
        s = (2 * u3 - 3 * u2 + 1) * taps_[i] + (u3 - 2 * u2 + u) * tangent(i)
          + (3 * u2 - 2 * u3) * taps_[i + 1] + (u3 - u2) * tangent(i + 1);
    }
    return (s - taps_[0]) / (taps_[last] - taps_[0]);
}

double VcoTable::frequency(int band, double vtune) const
{
    return f_lo[band] + (f_hi[band] - f_lo[band]) * shape(vtune);
}

double VcoTable::slope(int band, double vtune) const
{
    constexpr double dv = 1e-4;
    return (frequency(band, vtune + dv) - frequency(band, vtune - dv)) / (2 * dv);
}

double VcoTable::lock_voltage(int band, double target) const
{
    double low = tap_base_v;
    double high = tap_base_v + (shape_tap_count - 1) * tap_step_v;
    double f_low = frequency(band, low) - target;
    double f_high = frequency(band, high) - target;
    if (f_low * f_high > 0)
        return std::numeric_limits<double>::quiet_NaN();
    for (int i = 0; i < 60; ++i) {
        double mid = 0.5 * (low + high);
        double f_mid = frequency(band, mid) - target;
        if ((f_mid > 0) == (f_high > 0))
            high = mid;
        else
            low = mid;
    }
    return 0.5 * (low + high);
}

//------------------------------------------------------------------------------
// filter, exact for a constant current
//------------------------------------------------------------------------------
// Total charge grows with the current, and the voltage across R relaxes with
// tau_p = R C1 C2 / (C1 + C2) toward the current's share through C2.

void Filter::vtune_after(double dt, double current, double& vtune) const
{
    double tau = r * c1 * c2 / (c1 + c2);
    double charge = c1 * v1 + c2 * v2 + current * dt;
    double across_final = current * tau / c2;
    double across = across_final + (v2 - v1 - across_final) * std::exp(-dt / tau);
    vtune = (charge + c1 * across) / (c1 + c2);
}

void Filter::advance(double dt, double current)
{
    double tau = r * c1 * c2 / (c1 + c2);
    double charge = c1 * v1 + c2 * v2 + current * dt;
    double across_final = current * tau / c2;
    double across = across_final + (v2 - v1 - across_final) * std::exp(-dt / tau);
    v2 = (charge + c1 * across) / (c1 + c2);
    v1 = v2 - across;
}

void Filter::force(double dt, double vtune)
{
    v2 = vtune;
    v1 = vtune + (v1 - vtune) * std::exp(-dt / (r * c1));
}

//------------------------------------------------------------------------------
// plant
//------------------------------------------------------------------------------

double pump_current(const Params& params, const Controls& controls, double held_v)
{
    if (!(controls.gm_enable && controls.enable))
        return 0;
    return -params.pump_gm_s[controls.gm_code] * held_v + params.pump_offset_a;
}

double wake_error_hz(const Params& params, double since_wake_s)
{
    const auto& t = params.vco_wake_time_s;
    const auto& e = params.vco_wake_error_hz;
    if (since_wake_s <= t.front())
        return e.front();
    for (int w = 1; w < wake_point_count; ++w)
        if (since_wake_s <= t[w])
            return e[w - 1] + (e[w] - e[w - 1]) * (since_wake_s - t[w - 1]) / (t[w] - t[w - 1]);
    return e.back();
}

PumpDynamics::PumpDynamics(const Params& params)
    : carry_(params.hold_carry_fraction), pole_(params.pump_pole_fraction),
      delayed_(static_cast<std::size_t>(params.pump_delay_cycles), 0.0)
{
}

void PumpDynamics::settle(double held_v, double current)
{
    held_v_ = held_v;
    current_ = current;
    std::fill(delayed_.begin(), delayed_.end(), current);
}

double PumpDynamics::held_after(double sampled_v)
{
    held_v_ = (1 - carry_) * sampled_v + carry_ * held_v_;
    return held_v_;
}

double PumpDynamics::current_after(double target_a)
{
    double reached = target_a;
    if (!delayed_.empty()) {
        reached = delayed_.front();
        delayed_.erase(delayed_.begin());
        delayed_.push_back(target_a);
    }
    current_ += pole_ * (reached - current_);
    return current_;
}

Plant::Plant(const Params& p)
    : params(p), vco(p), period_(1 / p.f_ref_hz), vco_period_(1 / (p.f_ref_hz * p.n_div)), pump_(p)
{
    filter.r = p.filter_r_ohm;
    filter.c1 = p.filter_c1_f;
    filter.c2 = p.filter_c2_f;
}

double Plant::dac_level(int code) const
{
    return dac_base_v + code * dac_span_v / (dac_levels - 1) + dac_error_v;
}

double Plant::lock_offset_s(int code) const
{
    double ratio = params.pump_offset_a / (params.pump_gm_s[code] * params.sampler_amplitude_v);
    return std::asin(std::clamp(ratio, -1.0, 1.0)) / two_pi * vco_period_;
}

void Plant::start_locked(int band, int code, double vtune, double phase_error_s)
{
    filter.v1 = filter.v2 = vtune;
    double f = vco.frequency(band, vtune);
    double error_cycles = (phase_error_s + lock_offset_s(code)) / vco_period_;
    phase_ = error_cycles - f * params.sampler_delay_s;
    target_ = -params.n_div;
    edge_next_ = phase_ < 0 ? 0 : params.n_div;
    // The pump holds the lock point's current, zero, until the first sample
    // after the start, as after a step of the reference.
    double lock_cycles = lock_offset_s(code) / vco_period_;
    pump_.settle(params.sampler_amplitude_v * std::sin(two_pi * lock_cycles), 0);
    referenced_ = true;
    was_reset_ = false;
    vco_on_ = true;
    started_ = true;
    frequency_ = f;
}

void Plant::integrate(double dt, double current, const Controls& controls, bool forced,
                      double forced_v, bool dividing)
{
    if (dt <= 0)
        return;
    int steps = std::max(1, static_cast<int>(std::ceil(dt * substeps_per_period / period_)));
    double h = dt / steps;

    for (int s = 0; s < steps; ++s) {
        double f0, f_mid, f1;
        if (forced) {
            f0 = vco.frequency(controls.band, filter.v2);
            filter.force(h, forced_v);
            f_mid = 0.5 * (f0 + vco.frequency(controls.band, filter.v2));
            f1 = vco.frequency(controls.band, filter.v2);
        } else {
            double v_mid;
            f0 = vco.frequency(controls.band, filter.v2);
            filter.vtune_after(0.5 * h, current, v_mid);
            filter.advance(h, current);
            filter.v2 = std::clamp(filter.v2, vtune_floor_v, vtune_ceiling_v);
            f_mid = vco.frequency(controls.band, v_mid);
            f1 = vco.frequency(controls.band, filter.v2);
        }
        if (vco_on_ && waking_) {
            f0 += wake_error_hz(params, now_ - woken_at_);
            f_mid += wake_error_hz(params, now_ + 0.5 * h - woken_at_);
            f1 += wake_error_hz(params, now_ + h - woken_at_);
        }
        frequency_ = f1;
        if (!vco_on_)
            continue;

        double advance = h * (f0 + 4 * f_mid + f1) / 6;
        if (dividing && phase_ + advance >= edge_next_) {
            double fraction = (edge_next_ - phase_) / advance;
            edges_.push_back(now_ + fraction * h);
            edge_next_ += params.n_div;
        }
        phase_ += advance;
        now_ += h;
    }
}

void Plant::rebase()
{
    if (phase_ < rebase_cycles)
        return;
    double shift = params.n_div * std::floor(phase_ / params.n_div);
    phase_ -= shift;
    edge_next_ -= shift;
    target_ -= shift;
}

void Plant::run_interval(const Controls& c)
{
    edges_.clear();
    now_ = time_;

    // VCO start keeps the dividers' own count state
    bool on = c.enable && c.rf_enable && !vco_held_off;
    if (on && !vco_on_) {
        waking_ = started_;
        started_ = true;
        woken_at_ = time_;
        double shift = std::floor(phase_) + vco_start_phase - phase_;
        phase_ += shift;
        edge_next_ += shift;
        target_ += shift;
    }
    vco_on_ = on;

    // A released divider gives its first edge a whole divided period after
    // the restart, never from the count that the reset held.
    bool held = c.div_reset || dividers_held;
    bool dividing = on && !held;
    bool restarting = dividing && (was_reset_ || !referenced_);
    if (restarting)
        edge_next_ = std::numeric_limits<double>::infinity();
    bool connected = c.enable && !c.hold && !c.preset;
    bool forced = c.preset;
    double forced_v = c.tap_select == dac_tap_select ? dac_level(c.dac_code) : tap_base_v + tap_step_v * c.tap_select;
    double delay = params.sampler_delay_s;

    // up to the sampling instant, the pump's current from the previous sample
    double held_current = connected ? pump_.current() : 0;
    integrate(delay, held_current, c, forced, forced_v, dividing);

    // sample
    double held_v = pump_.held_after(on ? params.sampler_amplitude_v * std::sin(two_pi * phase_) : 0);
    pump_.current_after(pump_current(params, c, held_v));
    phase_valid_ = false;
    if (dividing) {
        if (restarting) {
            target_ = std::ceil(phase_);
            edge_next_ = target_ + params.n_div;
            referenced_ = true;
        } else {
            target_ += params.n_div;
            phase_error_s_ = (phase_ - target_) * vco_period_;
            phase_valid_ = true;
        }
    }

    // PFD windows and the FLL pump's pulse. The dead zone is the outer
    // window, through the logic, which engages the FLL only once outer is set;
    // the pulse itself is the whole phase error, clipped at the period. The
    // flags read as set while the PFD is in reset, and keep the last
    // comparison while no divided edge arrives.
    if (c.pfd_reset)
        inner_ = outer_ = true;
    double fll_current = 0;
    double width = 0;
    if (phase_valid_ && !c.pfd_reset) {
        double pfd_error = -phase_error_s_ + params.pfd_offset_s;
        inner_ = std::fabs(pfd_error) > params.pfd_inner_s;
        outer_ = std::fabs(pfd_error) > params.pfd_outer_s;
        if (c.fll_enable && connected) {
            width = std::min(std::fabs(pfd_error), period_ - delay);
            fll_current = pfd_error > 0 ? params.fll_pump_up_a : -params.fll_pump_dn_a;
        }
    }

    // rest of the period, the pump's current after this sample
    held_current = connected ? pump_.current() : 0;
    integrate(width, held_current + fll_current, c, forced, forced_v, dividing);
    integrate(period_ - delay - width, held_current, c, forced, forced_v, dividing);

    compare_ = c.dac_enable && !c.dac_zero && filter.v2 > dac_level(c.dac_code);
    was_reset_ = held;
    time_ += period_;
    rebase();
}

Trajectory run_without_logic(const Params& params, int band, int code, double vtune,
                             double start_error_s, long cycles)
{
    Plant plant(params);
    Controls controls;
    controls.enable = controls.rf_enable = controls.gm_enable = true;
    controls.pfd_reset = true;
    controls.band = band;
    controls.gm_code = code;
    plant.start_locked(band, code, vtune, start_error_s);

    Trajectory trajectory;
    for (long k = 0; k < cycles; ++k) {
        double start = plant.time();
        plant.run_interval(controls);
        trajectory.time.push_back(start + params.sampler_delay_s);
        trajectory.error.push_back(plant.phase_error_s());
        trajectory.valid.push_back(plant.phase_valid());
    }
    return trajectory;
}

}  // namespace letdiv

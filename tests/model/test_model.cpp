//------------------------------------------------------------------------------
// test_model.cpp  loop model equations against known answers
//------------------------------------------------------------------------------
#include "../../model/linear.h"
#include "../../model/measure.h"
#include "../../model/params.h"
#include "../../model/plant.h"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

using namespace letdiv;

namespace {

constexpr double pi = 3.141592653589793;

int passed = 0;
int failed = 0;

void check(bool ok, const std::string& name, const std::string& detail)
{
    std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.c_str());
    (ok ? passed : failed)++;
}

std::string format(const char* pattern, double a, double b)
{
    char text[200];
    std::snprintf(text, sizeof text, pattern, a, b);
    return text;
}

//------------------------------------------------------------------------------
// a complete parameter set in memory
//------------------------------------------------------------------------------

std::string parameter_text()
{
    std::ostringstream text;
    text << "# test parameters\nf_ref_hz = 320e6\nn_div = 25\n";
    for (int b = 0; b < band_count; ++b)
        text << "vco_f_lo_hz_b" << b << " = " << 7.3e9 + b * 80e6 << "\n"
             << "vco_f_hi_hz_b" << b << " = " << 7.6e9 + b * 80e6 << "\n";
    for (int t = 3; t <= 9; ++t)
        text << "vco_shape_t" << t << " = " << (t - 3) / 6.0 << "\n";
    text << "vco_band_lock = 7\nvco_drift_hz_hot_to_cold = 23e6\n"
         << "sampler_amplitude_v = 0.28\nsampler_delay_s = 15e-12\n";
    for (int c = 0; c < code_count; ++c)
        text << "pump_gm_s_c" << c << " = " << 1.6e-6 << "\n";
    text << "pump_offset_a = 0\nfilter_r_ohm = 10e3\nfilter_c1_f = 24e-12\nfilter_c2_f = 1.5e-12\n"
         << "fll_pump_up_a = 49e-6\nfll_pump_dn_a = 47e-6\n"
         << "pfd_inner_s = 30e-12\npfd_outer_s = 62.5e-12\npfd_offset_s = 0\n"
         << "dac_step_v = 2.35e-3\ndac_offset_v = 15e-3\ndac_drift_v = 2e-3\n"
         << "noise_vco_dbc_hz_1mhz = -112\nnoise_vco_flicker_corner_hz = 100e3\n"
         << "noise_sampler_v2_hz = 5e-16\nnoise_pump_a2_hz = 7e-25\nnoise_divider_s_rms = 0.3e-12\n"
         << "noise_pump_flicker_corner_hz = 0\nnoise_sampler_flicker_corner_hz = 0\n"
         << "temp_c = 27\n";
    for (int w = 0; w < wake_point_count; ++w)
        text << "vco_wake_time_s_w" << w << " = " << (w + 1) * 10e-9 << "\n"
             << "vco_wake_error_hz_w" << w << " = 0\n";
    return text.str();
}

Params parse(const std::string& text, unsigned groups)
{
    std::istringstream input(text);
    return parse_params(input, "test", groups);
}

bool rejects(const std::string& text, unsigned groups, std::string& message)
{
    try {
        parse(text, groups);
    } catch (const ParamError& error) {
        message = error.what();
        return true;
    }
    message = "accepted";
    return false;
}

// VCO on, vtune preset from a ladder tap
Controls preset_controls(int band, int tap)
{
    Controls controls;
    controls.enable = controls.rf_enable = true;
    controls.preset = true;
    controls.tap_select = tap;
    controls.band = band;
    return controls;
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& line)
{
    std::istringstream input(text);
    std::ostringstream output;
    std::string current;
    while (std::getline(input, current)) {
        if (current.rfind(key + " ", 0) == 0)
            output << line;
        else
            output << current << "\n";
    }
    return output.str();
}

//------------------------------------------------------------------------------
// parameter reader
//------------------------------------------------------------------------------

void test_reader()
{
    const std::string good = parameter_text();
    std::string message;

    bool ok = !rejects(good, keys_loop | keys_relock | keys_jitter, message);
    check(ok, "reader accepts a complete file", message);

    Params p = parse(good, keys_loop);
    check(p.n_div == 25 && p.vco_f_hi_hz[15] == 7.6e9 + 15 * 80e6 && p.filter_c1_f == 24e-12,
          "reader values", format("n_div %g, c1 %g", p.n_div, p.filter_c1_f));

    std::string missing = replace_line(good, "filter_r_ohm", "");
    check(rejects(missing, keys_loop, message) && message.find("filter_r_ohm") != std::string::npos,
          "reader fails on a missing key", message);

    std::string missing_noise = replace_line(good, "noise_pump_a2_hz", "");
    check(!rejects(missing_noise, keys_loop, message), "noise key not needed outside jitter", message);
    check(rejects(missing_noise, keys_loop | keys_jitter, message), "jitter needs its noise keys", message);

    check(rejects(good + "filter_r3_ohm = 5\n", keys_loop, message) &&
              message.find("unknown") != std::string::npos,
          "reader fails on an unknown key", message);
    check(rejects(good + "filter_r_ohm = 5\n", keys_loop, message) &&
              message.find("duplicated") != std::string::npos,
          "reader fails on a duplicated key", message);
    check(rejects(replace_line(good, "filter_c2_f", "filter_c2_f = 1.5p\n"), keys_loop, message),
          "reader fails on a garbled value", message);
    check(rejects(replace_line(good, "filter_c2_f", "filter_c2_f 1.5e-12\n"), keys_loop, message),
          "reader fails on a line with no equals sign", message);
    check(rejects(replace_line(good, "n_div", "n_div = 25.5\n"), keys_loop, message),
          "reader fails on a fractional integer", message);
    check(rejects(replace_line(good, "filter_r_ohm", "filter_r_ohm = nan\n"), keys_loop, message),
          "reader fails on a non-finite value", message);

    // the step runs without the FLL pump and PFD keys, every other mode needs them
    std::string no_acquire = good;
    for (const char* key : {"fll_pump_up_a", "fll_pump_dn_a", "pfd_inner_s", "pfd_outer_s", "pfd_offset_s"})
        no_acquire = replace_line(no_acquire, key, "");
    check(!rejects(no_acquire, keys_loop, message), "FLL pump and PFD keys not needed by the step", message);
    check(rejects(no_acquire, keys_loop | keys_acquire, message) && message.find("pfd_outer_s") != std::string::npos,
          "acquisition needs the FLL pump and PFD keys", message);
    check(rejects(replace_line(good, "pfd_inner_s", "pfd_inner_s = 90e-12\n"), keys_loop | keys_acquire, message),
          "reader fails on an inner window wider than the outer", message);

    // pump dynamics keys
    const std::string dynamics = "pump_delay_cycles = 2\npump_pole_fraction = 0.3\nhold_carry_fraction = 0.14\n";
    Params d = parse(good + dynamics, keys_loop | keys_pump);
    check(d.pump_delay_cycles == 2 && d.pump_pole_fraction == 0.3 && d.hold_carry_fraction == 0.14,
          "reader takes the pump dynamics", format("delay %g, pole %g", d.pump_delay_cycles, d.pump_pole_fraction));
    check(rejects(good, keys_loop | keys_pump, message) && message.find("pump_pole_fraction") != std::string::npos,
          "reader fails on missing pump dynamics", message);
    check(rejects(replace_line(good + dynamics, "pump_pole_fraction", "pump_pole_fraction = 1.5\n"),
                  keys_loop | keys_pump, message),
          "reader fails on a pump pole fraction above 1", message);
    check(rejects(replace_line(good + dynamics, "hold_carry_fraction", "hold_carry_fraction = 1\n"),
                  keys_loop | keys_pump, message),
          "reader fails on a hold carry of 1", message);
    check(rejects(replace_line(good + dynamics, "pump_delay_cycles", "pump_delay_cycles = 0.5\n"),
                  keys_loop | keys_pump, message),
          "reader fails on a fractional pump delay", message);
}

//------------------------------------------------------------------------------
// pump dynamics
//------------------------------------------------------------------------------
// A unit step of the held voltage at sample 0, through a carry of 0.5, a
// delay of one sample and a pole of 0.25: the held value is 0.5, 0.75,
// 0.875; the current after each sample is 0, 0.125, 0.28125.

void test_pump_dynamics()
{
    Params params = parse(parameter_text(), keys_loop);
    params.hold_carry_fraction = 0.5;
    params.pump_delay_cycles = 1;
    params.pump_pole_fraction = 0.25;
    PumpDynamics pump(params);
    pump.settle(0, 0);
    double held[3], current[3];
    for (int k = 0; k < 3; ++k) {
        held[k] = pump.held_after(1);
        current[k] = pump.current_after(held[k]);
    }
    check(std::fabs(held[2] - 0.875) < 1e-12 && std::fabs(current[0]) < 1e-12 &&
              std::fabs(current[1] - 0.125) < 1e-12 && std::fabs(current[2] - 0.28125) < 1e-12,
          "pump dynamics step against the hand count",
          format("held %.5f, current after the third sample %.5f", held[2], current[2]));

    // the same in the frequency domain: unity at DC, and at half the
    // reference rate (z = -1): (1 - c)/(1 + c) x p (-1)^-d / (2 - p)
    LinearLoop loop(params, 500e6, 1.6e-6);
    Complex dc = loop.pump_dynamics(0);
    Complex nyquist = loop.pump_dynamics(params.f_ref_hz / 2);
    double expected = (0.5 / 1.5) * 0.25 * -1 / 1.75;
    check(std::abs(dc - 1.0) < 1e-12 && std::abs(nyquist - expected) < 1e-9,
          "pump dynamics transfer at DC and half the reference rate",
          format("DC %.6f, half rate %.6f", dc.real(), nyquist.real()));

    // event model against the linearised loop with the dynamics
    params.hold_carry_fraction = 0.14;
    params.pump_pole_fraction = 0.3;
    VcoTable vco(params);
    double vlock = vco.lock_voltage(7, 8e9);
    LockPoint lock = lock_point(params, vco, 7, vlock, 7);
    LinearLoop matched(params, lock.kvco_hz_per_v, params.pump_gm_s[7]);
    Trajectory event = run_without_logic(params, 7, 7, vlock, 1e-12, 400);
    std::vector<double> linear = matched.step_response(1e-12, 400);
    double worst = 0;
    for (std::size_t k = 0; k < linear.size(); ++k)
        worst = std::max(worst, std::fabs(event.error[k] - linear[k]));
    check(worst < 0.01e-12, "event model with pump dynamics against the linearised loop",
          format("worst difference %.4f ps of a 1 ps step (limit %g ps)", worst * 1e12, 0.01));

    // the lag takes phase margin, so the closed loop peaks higher
    Params ideal_params = params;
    ideal_params.pump_delay_cycles = 0;
    ideal_params.pump_pole_fraction = 1;
    ideal_params.hold_carry_fraction = 0;
    LinearLoop ideal(ideal_params, lock.kvco_hz_per_v, params.pump_gm_s[7]);
    check(matched.peaking_db() > ideal.peaking_db() + 0.1, "pump dynamics raise the closed-loop peaking",
          format("%.3f dB against %.3f dB ideal", matched.peaking_db(), ideal.peaking_db()));
}

//------------------------------------------------------------------------------
// filter step response
//------------------------------------------------------------------------------
// From rest with a constant current I:
// vtune(t) = I t / (C1 + C2) + I R (C1 / (C1 + C2))^2 (1 - exp(-t / tau_p))

void test_filter()
{
    Filter filter;
    filter.r = 10e3;
    filter.c1 = 24e-12;
    filter.c2 = 1.5e-12;
    const double current = 1e-6;
    const double tau = filter.r * filter.c1 * filter.c2 / (filter.c1 + filter.c2);
    const double step = 0.1e-9;
    double worst = 0;
    for (int k = 1; k <= 200; ++k) {
        filter.advance(step, current);
        double t = k * step;
        double share = filter.c1 / (filter.c1 + filter.c2);
        double expected = current * t / (filter.c1 + filter.c2) +
                          current * filter.r * share * share * (1 - std::exp(-t / tau));
        worst = std::max(worst, std::fabs(filter.v2 - expected) / expected);
    }
    check(worst < 1e-9, "filter step response against its closed form",
          format("worst relative error %.3g (limit %g)", worst, 1e-9));

    // charge is shared at rest: C1 at 1 V, C2 at 0 V settles to C1 / (C1 + C2)
    filter.v1 = 1;
    filter.v2 = 0;
    filter.advance(1e-6, 0);
    double shared = filter.c1 / (filter.c1 + filter.c2);
    check(std::fabs(filter.v2 - shared) < 1e-9 && std::fabs(filter.v1 - shared) < 1e-9,
          "filter charge sharing", format("vtune %.9f, expected %.9f", filter.v2, shared));
}

//------------------------------------------------------------------------------
// VCO phase at a constant frequency
//------------------------------------------------------------------------------

void test_vco_phase()
{
    Params params = parse(parameter_text(), keys_loop);
    Plant plant(params);
    Controls controls = preset_controls(9, 4);
    const double f = plant.vco.frequency(9, 0.7);
    const double expected_f = 7.3e9 + 9 * 80e6 + 300e6 * (0.4 / 0.6);

    std::vector<double> edges;
    std::vector<double> errors;
    for (int k = 0; k < 2000; ++k) {
        plant.run_interval(controls);
        for (double t : plant.divided_edges())
            edges.push_back(t);
        if (plant.phase_valid())
            errors.push_back(plant.phase_error_s());
    }
    double spacing = (edges.back() - edges[10]) / (edges.size() - 11);
    check(std::fabs(f - expected_f) < 1e3 && std::fabs(spacing / (25 / f) - 1) < 1e-12,
          "VCO divided edges at a constant frequency",
          format("period %.12g ns, expected %.12g ns", spacing * 1e9, 25 / f * 1e9));

    // phase error grows by (f T_ref - 25) VCO periods each reference cycle
    double slope = (errors.back() - errors.front()) / (errors.size() - 1);
    double expected = (f / params.f_ref_hz - 25) / (params.f_ref_hz * 25);
    check(std::fabs(slope - expected) < 1e-6 * std::fabs(expected), "VCO phase error slope",
          format("%.6g ps a cycle, expected %.6g ps", slope * 1e12, expected * 1e12));
}

//------------------------------------------------------------------------------
// VCO frequency after a wake
//------------------------------------------------------------------------------

// Errors of -40, -20, +10 MHz and then 0 at 10, 20, 30 and 40 to 80 ns: the
// table is straight between points and held at both ends, and only a start
// after the first one takes it.
void test_wake_error()
{
    std::string text = parameter_text();
    text = replace_line(text, "vco_wake_error_hz_w0", "vco_wake_error_hz_w0 = -40e6\n");
    text = replace_line(text, "vco_wake_error_hz_w1", "vco_wake_error_hz_w1 = -20e6\n");
    text = replace_line(text, "vco_wake_error_hz_w2", "vco_wake_error_hz_w2 = 10e6\n");
    Params params = parse(text, keys_loop | keys_relock);

    const double times[] = {0, 10e-9, 15e-9, 25e-9, 30e-9, 35e-9, 1e-6};
    const double expected[] = {-40e6, -40e6, -30e6, -5e6, 10e6, 5e6, 0};
    for (int k = 0; k < 7; ++k)
        check(std::fabs(wake_error_hz(params, times[k]) - expected[k]) < 1,
              "wake error at " + std::to_string(times[k] * 1e9) + " ns",
              format("%.6g MHz, expected %.6g MHz", wake_error_hz(params, times[k]) / 1e6, expected[k] / 1e6));

    std::string message;
    check(rejects(replace_line(text, "vco_wake_time_s_w3", "vco_wake_time_s_w3 = 25e-9\n"), keys_loop | keys_relock,
                  message) && message.find("rise") != std::string::npos,
          "wake times must rise", message);
    check(rejects(replace_line(text, "vco_wake_error_hz_w7", ""), keys_loop | keys_relock, message) &&
              message.find("vco_wake_error_hz_w7") != std::string::npos,
          "relock needs every wake point", message);
    check(!rejects(replace_line(text, "vco_wake_error_hz_w7", ""), keys_loop, message),
          "wake points not needed outside relock", message);

    // first start, standby, wake: the frequency 15 ns into each start
    Plant plant(params);
    Controls controls = preset_controls(9, 4);
    const double f = plant.vco.frequency(9, 0.7);
    const double period = 1 / params.f_ref_hz;
    auto frequency_after = [&](double since) {
        while (plant.time() < since - 1e-15)
            plant.run_interval(controls);
        return plant.frequency();
    };
    double first = frequency_after(5 * period);
    controls.rf_enable = false;
    frequency_after(20 * period);
    double woken_at = plant.time();
    controls.rf_enable = true;
    double early = frequency_after(woken_at + 5 * period);
    double late = frequency_after(woken_at + 400 * period);
    check(std::fabs(first - f) < 1, "no wake error on the first start", format("%.9g, expected %.9g", first, f));
    check(std::fabs(early - f - wake_error_hz(params, 5 * period)) < 1 && early < f,
          "wake error 15.6 ns after the wake", format("%.9g GHz against %.9g GHz", early / 1e9, f / 1e9));
    check(std::fabs(late - f) < 1, "wake error gone after the last point", format("%.9g, expected %.9g", late, f));
}

//------------------------------------------------------------------------------
// dividers, PFD windows, FLL pump and comparator
//------------------------------------------------------------------------------

void test_dividers_and_pfd()
{
    Params params = parse(parameter_text(), keys_loop);
    VcoTable vco(params);
    double vlock = vco.lock_voltage(7, 8e9);

    // no divided edges in reset; the release restarts within one VCO cycle
    Plant plant(params);
    Controls controls = preset_controls(7, 3);
    controls.div_reset = true;
    std::size_t edges_in_reset = 0;
    for (int k = 0; k < 50; ++k) {
        plant.run_interval(controls);
        edges_in_reset += plant.divided_edges().size();
    }
    controls.div_reset = false;
    plant.run_interval(controls);
    edges_in_reset += plant.divided_edges().size();
    plant.run_interval(controls);
    double first = plant.phase_error_s();
    check(edges_in_reset == 0 && plant.phase_valid() && first <= 0 && first > -125e-12,
          "divider holds in reset and restarts within a VCO cycle",
          format("%g edges in reset or before the first divided period, first error %.2f ps",
                 edges_in_reset, first * 1e12));

    // windows: 40 ps from lock sets inner, not outer; 70 ps sets both
    for (double start : {40e-12, -70e-12}) {
        Plant windows(params);
        Controls fixed;
        fixed.enable = fixed.rf_enable = true;
        fixed.pfd_reset = false;
        fixed.band = 7;
        windows.start_locked(7, 7, vlock, start);
        windows.run_interval(fixed);
        bool expected_outer = std::fabs(start) > params.pfd_outer_s;
        check(windows.inner() && windows.outer() == expected_outer, "PFD window flags",
              format("at %.0f ps: inner + 2 outer = %g", start * 1e12, windows.inner() + 2 * windows.outer()));
    }

    // the FLL alone pulls either sign of error back toward the lock point
    for (double start : {50e-12, -50e-12}) {
        Plant fll(params);
        Controls pulling;
        pulling.enable = pulling.rf_enable = pulling.fll_enable = true;
        pulling.pfd_reset = false;
        pulling.band = 7;
        fll.start_locked(7, 7, vlock, start);
        double smallest = INFINITY;
        for (int k = 0; k < 200; ++k) {
            fll.run_interval(pulling);
            smallest = std::min(smallest, std::fabs(fll.phase_error_s()));
        }
        check(smallest < 5e-12, "FLL pulls the phase toward lock",
              format("start %.0f ps, closest %.2f ps", start * 1e12, smallest * 1e12));
    }

    // comparator: 1 only when vtune is above the DAC level
    for (int code : {100, 160}) {
        Plant dac(params);
        Controls store;
        store.enable = true;
        store.dac_enable = true;
        store.dac_code = code;
        dac.filter.v1 = dac.filter.v2 = 0.6;
        dac.run_interval(store);
        bool above = 0.6 > 0.3 + code * 0.6 / 255;
        check(dac.compare() == above, "comparator against the DAC level",
              format("code %g gives %g", code, dac.compare()));
    }
}

//------------------------------------------------------------------------------
// bandwidth of a case with a closed-form answer
//------------------------------------------------------------------------------
// With C2 far below C1 the loop is the classic second-order type 2 loop:
// wn^2 = Kd 2 pi K / C1, 2 zeta wn = Kd 2 pi K R, and
// w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).
// The pump's hold over each reference period adds about 2% here.

void test_bandwidth()
{
    Params params = parse(parameter_text(), keys_loop);
    params.filter_c2_f = params.filter_c1_f / 2000;
    const double kvco = 500e6;
    const double gm = 1.6e-6;
    LinearLoop loop(params, kvco, gm);

    double gain = gm * params.sampler_amplitude_v * 2 * pi * kvco;
    double wn = std::sqrt(gain / params.filter_c1_f);
    double zeta = gain * params.filter_r_ohm / (2 * wn);
    double a = 1 + 2 * zeta * zeta;
    double expected = wn * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * pi);
    double got = loop.bandwidth_hz();
    check(std::fabs(got / expected - 1) < 0.03, "bandwidth against the second-order closed form",
          format("%.4f MHz, expected %.4f MHz within 3%%", got / 1e6, expected / 1e6));

    // the event model follows the same loop on a small phase step
    VcoTable vco(params);
    double vlock = vco.lock_voltage(7, 8e9);
    LockPoint lock = lock_point(params, vco, 7, vlock, 7);
    LinearLoop matched(params, lock.kvco_hz_per_v, params.pump_gm_s[7]);
    Trajectory event = run_without_logic(params, 7, 7, vlock, 1e-12, 400);
    std::vector<double> linear = matched.step_response(1e-12, 400);
    double worst = 0;
    for (std::size_t k = 0; k < linear.size(); ++k)
        worst = std::max(worst, std::fabs(event.error[k] - linear[k]));
    check(worst < 0.01e-12, "event model step response against the linearised loop",
          format("worst difference %.4f ps of a 1 ps step (limit %g ps)", worst * 1e12, 0.01));

    // the correction has the right sign: the error shrinks and does not flip
    check(std::fabs(event.error[100]) < 0.5e-12 && std::fabs(event.error.back()) < 0.01e-12,
          "event model step settles toward zero",
          format("%.4f ps after 100 cycles, %.5f ps at the end", event.error[100] * 1e12,
                 event.error.back() * 1e12));
}

//------------------------------------------------------------------------------
// counted K_VCO on an S-shaped tuning curve
//------------------------------------------------------------------------------
// Band 7 of the test bands reaches 7.89, 8.04 and 8.151 GHz at 0.4, 0.6 and
// 0.8 V, so 8 GHz lies in the lower half, 0.733 of the way up, and the nearest
// tap is 0.5 V. A line through the two outer counts would give 0.6 V. Band 6
// reaches 7.96 GHz at 0.6 V, so its half is the upper one and its tap 0.7 V.

void test_counted_kvco()
{
    Params params = parse(parameter_text(), keys_loop);
    const double shape[] = {0, 0.1, 0.3, 0.6, 0.85, 0.97, 1.0};
    for (int t = 0; t < shape_tap_count; ++t)
        params.vco_shape[t] = shape[t];
    VcoTable vco(params);
    double count_hz = params.f_ref_hz * params.n_div / 4096;
    auto across = [&](int band, double low_v, double high_v) {
        return (std::floor(vco.frequency(band, high_v) / count_hz) -
                std::floor(vco.frequency(band, low_v) / count_hz)) * count_hz / (high_v - low_v);
    };

    double lower = counted_kvco(params, vco, 7);
    double lower_expected = across(7, 0.4, 0.6);
    check(std::fabs(lower - lower_expected) < 1e3 && std::fabs(lower_expected / 1e6 - 750) < 15,
          "counted K_VCO, lock in the lower half",
          format("%.2f MHz/V, expected %.2f MHz/V from the taps at 0.4 and 0.6 V", lower / 1e6,
                 lower_expected / 1e6));

    double upper = counted_kvco(params, vco, 6);
    double upper_expected = across(6, 0.6, 0.8);
    check(std::fabs(upper - upper_expected) < 1e3 && std::fabs(upper_expected / 1e6 - 555) < 15,
          "counted K_VCO, lock in the upper half",
          format("%.2f MHz/V, expected %.2f MHz/V from the taps at 0.6 and 0.8 V", upper / 1e6,
                 upper_expected / 1e6));
}

//------------------------------------------------------------------------------
// tuning table between and across the taps
//------------------------------------------------------------------------------
// On the S-shaped taps {0, 0.1, 0.3, 0.6, 0.85, 0.97, 1.0} the slope at the
// 0.7 V tap is the mean of the segments beside it, (0.97 - 0.6) / 0.2 V of the
// shape, on both sides; straight segments would give 2.5 and 1.2 there. Midway
// between 0.6 and 0.7 V the cubic reads 0.725 + (0.275 - 0.185) / 8.

void test_vco_table()
{
    Params params = parse(parameter_text(), keys_loop);
    const double shape[] = {0, 0.1, 0.3, 0.6, 0.85, 0.97, 1.0};
    for (int t = 0; t < shape_tap_count; ++t)
        params.vco_shape[t] = shape[t];
    VcoTable vco(params);

    double worst = 0;
    for (int t = 0; t < shape_tap_count; ++t)
        worst = std::max(worst, std::fabs(vco.shape(0.3 + 0.1 * t) - shape[t]));
    check(worst < 1e-12, "tuning table through every tap", format("worst %.3g over %.0f taps", worst, shape_tap_count));

    double dv = 1e-4;
    double below = (vco.shape(0.7) - vco.shape(0.7 - dv)) / dv;
    double above = (vco.shape(0.7 + dv) - vco.shape(0.7)) / dv;
    check(std::fabs(below - 1.85) < 0.01 && std::fabs(above - 1.85) < 0.01,
          "tuning slope continuous at a tap", format("%.4f below and %.4f above, expected 1.85", below, above));

    double middle = vco.shape(0.65);
    check(std::fabs(middle - 0.73625) < 1e-9, "tuning table midway between taps",
          format("%.6f, expected %.5f", middle, 0.73625));

    double beyond = (vco.shape(0.95) - vco.shape(0.9)) / 0.05;
    check(std::fabs(beyond - 0.3) < 1e-9, "tuning table straight beyond the last tap",
          format("%.6f, expected %.1f", beyond, 0.3));
}

//------------------------------------------------------------------------------
// pump table and keep rule of the frequency plan
//------------------------------------------------------------------------------
// K_VCO of 2^(2.5/s) and 2^(-3.5/s) times the plan's centre, with s the
// plan's steps an octave, are codes 5 and 11 of round(7.5 - s log2(K / centre)),
// midway between thresholds; half and twice the centre fall outside the table.

void test_pump_table()
{
    double centre = plan::pump_centre_hz_per_v;
    double steps = plan::pump_steps_per_octave;
    int high = pump_code_for(centre * std::pow(2.0, 2.5 / steps));
    int low = pump_code_for(centre * std::pow(2.0, -3.5 / steps));
    check(high == 5 && low == 11, "pump code from the plan's table",
          "codes " + std::to_string(high) + " and " + std::to_string(low) + ", expected 5 and 11");
    check(pump_table_holds(centre) && !pump_table_holds(2 * centre) && !pump_table_holds(centre / 2),
          "pump table ends", "");
}

// The test bands span 300 MHz over 0.3 to 0.9 V on a straight line, 80 MHz
// apart. Band 7 reaches 7.91 and 8.11 GHz at 0.4 and 0.8 V, band 6 7.83 and
// 8.03 GHz (25.4 MHz of margin needs 8.0254 GHz), band 8 starts at 7.99 GHz.
void test_keep_rule()
{
    Params params = parse(parameter_text(), keys_loop);
    VcoTable vco(params);
    std::string kept;
    for (int b = 0; b < band_count; ++b)
        if (keep_rule_accepts(params, vco, b))
            kept += std::to_string(b) + " ";
    check(kept == "6 7 ", "keep rule on the plan's margin", "kept " + kept + ", expected 6 7");

    params.vco_f_hi_hz[6] -= 15e6;
    VcoTable short_band(params);
    check(!keep_rule_accepts(params, short_band, 6) && keep_rule_accepts(params, short_band, 7),
          "keep rule refuses a band 10 MHz short of its margin", "");
}

//------------------------------------------------------------------------------
// settling time and worst-case pick
//------------------------------------------------------------------------------

void test_relock_measure()
{
    // 20 ps decaying by 0.9 a cycle leaves the 2 ps band after sample 21
    Trajectory decay;
    for (int k = 0; k < 400; ++k) {
        decay.time.push_back(k * 1e-9);
        decay.error.push_back(20e-12 * std::pow(0.9, k));
        decay.valid.push_back(true);
    }
    double t = settle_time(decay, 0, 2e-12, 64);
    check(std::fabs(t - 22e-9) < 1e-15, "settle time of a known decay", format("%.3g ns, expected %.3g ns", t * 1e9, 22));

    // a late excursion and samples with no phase error count as outside
    Trajectory late = decay;
    late.error[200] = -3e-12;
    late.valid[10] = false;
    t = settle_time(late, 0, 2e-12, 64);
    check(std::fabs(t - 201e-9) < 1e-15, "settle time after a late excursion", format("%.4g ns, expected %.4g ns", t * 1e9, 201));

    Trajectory unsettled = decay;
    unsettled.error[390] = 5e-12;
    check(std::isnan(settle_time(unsettled, 0, 2e-12, 64)), "unsettled run gives no time", "");

    std::vector<double> first_worst = {7, 3, 5};
    std::vector<double> last_worst = {3, 5, 7};
    std::vector<double> middle_worst = {3, 7, 5};
    std::vector<double> with_nan = {3, NAN, 9};
    check(worst_index(first_worst) == 0 && worst_index(last_worst) == 2 && worst_index(middle_worst) == 1,
          "worst relock case picked in either order",
          format("indices %g and %g", worst_index(first_worst), worst_index(last_worst)));
    check(worst_index(with_nan) == 1, "a case that never settles is the worst", "");

    // bandwidths against 2.8 and 5.2 MHz: 3.0 has 7% margin, 4.9 has 6%
    std::vector<double> low_first = {3.0e6, 4.0e6, 4.9e6}, high_first = {4.9e6, 4.0e6, 3.0e6};
    std::vector<double> low_worst = {4.0e6, 2.9e6, 5.0e6}, undefined = {4.0e6, NAN, 3.0e6};
    check(least_margin_index(low_first, 2.8e6, 5.2e6) == 2 && least_margin_index(high_first, 2.8e6, 5.2e6) == 0 &&
              least_margin_index(low_worst, 2.8e6, 5.2e6) == 1 && least_margin_index(undefined, 2.8e6, 5.2e6) == 1,
          "least margin to two limits, both orders", "");
}

//------------------------------------------------------------------------------
// jitter integration
//------------------------------------------------------------------------------

void test_jitter_integration()
{
    // flat 1e-14 rad^2/Hz from 10 kHz to 40 MHz on a log grid
    std::vector<double> f, s;
    for (int i = 0; i < 500; ++i) {
        f.push_back(10e3 * std::pow(4000.0, i / 499.0));
        s.push_back(1e-14);
    }
    double got = integrate_spectrum(f, s);
    double expected = 1e-14 * (40e6 - 10e3);
    check(std::fabs(got / expected - 1) < 1e-9, "flat spectrum integral",
          format("%.6g rad^2, expected %.6g rad^2", got, expected));

    // and through the jitter estimate: reference alone, loop wide open
    Params params = parse(parameter_text(), keys_loop | keys_jitter);
    params.noise_vco_dbc_hz_1mhz = -400;
    params.noise_sampler_v2_hz = 0;
    params.noise_pump_a2_hz = 0;
    params.noise_divider_s_rms = 0.5e-12;
    params.temp_c = -273.15;
    LinearLoop loop(params, 500e6, 1.6e-6);
    JitterResult result = jitter(params, loop);
    double reference = 0;
    for (const auto& source : result.sources)
        if (source.name == "reference")
            reference = source.jitter_s;

    // -122 dBc/Hz at 8 GHz over the band, shaped by |H|^2 near 1 up to a few MHz,
    // so the result must lie below the unshaped figure and above its first 2 MHz
    double flat = std::sqrt(2 * std::pow(10.0, -122.0412 / 10) * (40e6 - 10e3)) / (2 * pi * 8e9);
    double in_band = std::sqrt(2 * std::pow(10.0, -122.0412 / 10) * 2e6) / (2 * pi * 8e9);
    check(reference < flat && reference > in_band, "reference jitter between its bounds",
          format("%.4f ps, bounds %.4f ps", reference * 1e12, flat * 1e12));
    double total = std::sqrt(reference * reference + 0.25e-24);
    check(std::fabs(result.total_s / total - 1) < 1e-9, "divider jitter added in quadrature",
          format("%.5f ps, expected %.5f ps", result.total_s * 1e12, total * 1e12));
}

}  // namespace

int main()
{
    test_reader();
    test_pump_dynamics();
    test_filter();
    test_vco_phase();
    test_wake_error();
    test_dividers_and_pfd();
    test_bandwidth();
    test_counted_kvco();
    test_vco_table();
    test_pump_table();
    test_keep_rule();
    test_relock_measure();
    test_jitter_integration();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

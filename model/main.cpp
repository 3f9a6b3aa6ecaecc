//------------------------------------------------------------------------------
// main.cpp  letdiv-model: loop figures from the event model
//------------------------------------------------------------------------------
#include "linear.h"
#include "loop.h"
#include "measure.h"
#include "params.h"
#include "plant.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <map>
#include <string>
#include <vector>

using namespace letdiv;

namespace {

//------------------------------------------------------------------------------
// run lengths, in reference cycles
//------------------------------------------------------------------------------

constexpr long        coldstart_limit     = 200000;  // 625 us
constexpr long        coldstart_after     = 400;     // kept after lock for the trajectory
constexpr long        standby_settle      = 2400;    // 1568-cycle store search and entry
constexpr long        standby_stay        = 64;
constexpr long        relock_window       = 3200;    // 10 us after wake
constexpr int         relock_phases       = 32;      // T_vco/32 steps over one VCO cycle
constexpr std::size_t final_samples       = 64;
constexpr double      relock_band_s       = 2e-12;
constexpr long        step_default_cycles = 640;

struct Options {
    std::string params;
    std::string mode;
    std::string csv;
    std::map<std::string, double> values;

    bool has(const std::string& name) const { return values.count(name) > 0; }
    double get(const std::string& name, double fallback) const
    {
        auto it = values.find(name);
        return it == values.end() ? fallback : it->second;
    }
};

[[noreturn]] void usage(const std::string& message)
{
    std::fprintf(stderr, "letdiv-model: %s\n", message.c_str());
    std::fprintf(stderr, "usage: letdiv-model PARAMS bandwidth|relock|jitter|coldstart|step "
                         "[--csv FILE] [--step-ps X] [--start-phase-ps X] [--vtune V] "
                         "[--band B] [--code C] [--cycles N]\n");
    std::exit(2);
}

[[noreturn]] void failure(const std::string& message)
{
    std::fprintf(stderr, "letdiv-model: %s\n", message.c_str());
    std::exit(1);
}

Options parse_options(int argc, char** argv)
{
    if (argc < 3)
        usage("needs a parameter file and a mode");
    Options options;
    options.params = argv[1];
    options.mode = argv[2];
    const std::vector<std::string> numeric = {"--step-ps", "--start-phase-ps", "--vtune",
                                              "--band", "--code", "--cycles"};
    for (int i = 3; i < argc; ++i) {
        std::string name = argv[i];
        if (i + 1 >= argc)
            usage("option " + name + " needs a value");
        std::string text = argv[++i];
        if (name == "--csv") {
            options.csv = text;
            continue;
        }
        bool known = false;
        for (const auto& n : numeric)
            known = known || n == name;
        if (!known)
            usage("unknown option " + name);
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || !std::isfinite(value))
            usage("garbled value '" + text + "' of " + name);
        options.values[name.substr(2)] = value;
    }
    return options;
}

void figure(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

std::ofstream open_csv(const std::string& path)
{
    std::ofstream stream(path);
    if (!stream)
        failure("cannot write " + path);
    return stream;
}

//------------------------------------------------------------------------------
// lock point from the parameters or the options
//------------------------------------------------------------------------------

LockPoint chosen_lock(const Params& params, const Options& options)
{
    VcoTable vco(params);
    int band = static_cast<int>(options.get("band", params.vco_band_lock));
    if (band < 0 || band >= band_count)
        usage("band out of range");
    double target = params.f_ref_hz * params.n_div;
    double vtune = options.has("vtune") ? options.get("vtune", 0) : vco.lock_voltage(band, target);
    if (std::isnan(vtune))
        failure("band " + std::to_string(band) + " does not reach the locked frequency within 0.3 to 0.9 V");
    int code = static_cast<int>(options.get("code", -1));
    if (code >= code_count)
        usage("code out of range");
    return lock_point(params, vco, band, vtune, code);
}

void print_lock(const LockPoint& lock)
{
    figure("band", lock.band);
    figure("gm_code", lock.gm_code);
    figure("vtune_lock_v", lock.vtune);
    figure("kvco_mhz_per_v", lock.kvco_hz_per_v / 1e6);
    figure("kvco_counted_mhz_per_v", lock.kvco_count_hz_per_v / 1e6);
}

Trajectory free_run(const Params& params, const LockPoint& lock, double start_error_s, long cycles)
{
    return run_without_logic(params, lock.band, lock.gm_code, lock.vtune, start_error_s, cycles);
}

//------------------------------------------------------------------------------
// bandwidth
//------------------------------------------------------------------------------
// The figure comes from the linearised sampled transfer (z-domain, sample to
// sample over one reference period) of the same equations as the event model.
// A 1 ps step of the event model is run beside it as a check of that
// linearisation, and its largest difference is printed.

int bandwidth(const Params& params, const Options& options)
{
    LockPoint lock = chosen_lock(params, options);
    LinearLoop loop(params, lock.kvco_hz_per_v, params.pump_gm_s[lock.gm_code]);

    constexpr double check_step_s = 1e-12;
    constexpr long check_cycles = 400;
    Trajectory event = free_run(params, lock, check_step_s, check_cycles);
    std::vector<double> linear = loop.step_response(check_step_s, check_cycles);
    double offset = Plant(params).lock_offset_s(lock.gm_code);
    double worst = 0;
    for (long k = 0; k < check_cycles; ++k)
        worst = std::max(worst, std::fabs(event.error[k] - offset - linear[k]));

    double bandwidth_hz = loop.bandwidth_hz();
    if (std::isnan(bandwidth_hz))
        failure("closed-loop response never falls 3 dB below its peak");
    print_lock(lock);
    figure("crossover_mhz", loop.crossover_hz() / 1e6);
    figure("peaking_db", loop.peaking_db());
    figure("step_check_mismatch_pct", 100 * worst / check_step_s);
    figure("bandwidth_mhz", bandwidth_hz / 1e6);
    figure("bandwidth_cpu_s", cpu_seconds());
    return 0;
}

//------------------------------------------------------------------------------
// step
//------------------------------------------------------------------------------
// The phase error is the VCO's lead at the sampling instant over the point
// that the divided clock holds, in seconds; positive means the VCO is early.
// A reference delayed by X ps is therefore a step of +X ps.

int step(const Params& params, const Options& options)
{
    LockPoint lock = chosen_lock(params, options);
    if (options.has("step-ps") == options.has("start-phase-ps"))
        usage("step needs exactly one of --step-ps and --start-phase-ps");
    double start_error_s = 1e-12 * (options.has("step-ps") ? options.get("step-ps", 0)
                                                           : options.get("start-phase-ps", 0));
    long cycles = static_cast<long>(options.get("cycles", step_default_cycles));
    if (cycles < static_cast<long>(2 * final_samples))
        usage("--cycles must be at least " + std::to_string(2 * final_samples));

    Trajectory trajectory = free_run(params, lock, start_error_s, cycles);
    if (!options.csv.empty()) {
        auto csv = open_csv(options.csv);
        csv << "time_s,phase_error_ps\n";
        for (std::size_t k = 0; k < trajectory.time.size(); ++k)
            csv << trajectory.time[k] << "," << trajectory.error[k] * 1e12 << "\n";
    }
    // A run too short to settle still gives its trajectory for a comparison,
    // so it prints step_settled = 0 and no settling time.
    double settle = settle_time(trajectory, trajectory.time.front(), relock_band_s, final_samples);
    print_lock(lock);
    figure("step_start_ps", start_error_s * 1e12);
    figure("step_final_ps", final_value(trajectory, final_samples) * 1e12);
    figure("step_settled", std::isnan(settle) ? 0 : 1);
    if (!std::isnan(settle))
        figure("step_settle_ns", settle * 1e9);
    figure("step_cpu_s", cpu_seconds());
    return 0;
}

//------------------------------------------------------------------------------
// jitter
//------------------------------------------------------------------------------

int jitter_mode(const Params& params, const Options& options)
{
    LockPoint lock = chosen_lock(params, options);
    LinearLoop loop(params, lock.kvco_hz_per_v, params.pump_gm_s[lock.gm_code]);
    JitterResult result = jitter(params, loop);

    if (!options.csv.empty()) {
        // dBc/Hz at the 1.6 GHz output, the VCO's divided by 5
        constexpr double output_ratio = 5;
        auto csv = open_csv(options.csv);
        csv << "f_hz";
        for (const auto& source : result.sources)
            csv << "," << source.name << "_dbc_hz";
        csv << ",total_dbc_hz\n";
        for (std::size_t i = 0; i < result.f.size(); ++i) {
            auto dbc = [&](double psd) {
                return 10 * std::log10(psd / 2) - 20 * std::log10(output_ratio);
            };
            double total = 0;
            csv << result.f[i];
            for (const auto& source : result.sources) {
                csv << "," << dbc(source.psd[i]);
                total += source.psd[i];
            }
            csv << "," << dbc(total) << "\n";
        }
    }

    print_lock(lock);
    figure("temp_c", params.temp_c);
    double total2 = result.total_s * result.total_s;
    for (const auto& source : result.sources)
        figure("jitter_share_" + source.name + "_pct", 100 * source.jitter_s * source.jitter_s / total2);
    figure("jitter_share_divider_pct", 100 * result.divider_s * result.divider_s / total2);
    figure("jitter_ps", result.total_s * 1e12);
    figure("jitter_is_estimate", 1);
    figure("jitter_cpu_s", cpu_seconds());
    return 0;
}

//------------------------------------------------------------------------------
// cold start
//------------------------------------------------------------------------------

struct ColdStart {
    long lock_cycle = -1;
    bool cal_fail = false;
};

// Reset, then the logic's own calibration until lock or cal_fail.
ColdStart cold_start(LogicLoop& loop, std::ofstream* csv)
{
    ColdStart result;
    loop.reset(4);
    long after = 0;
    while (loop.cycle < coldstart_limit) {
        loop.step();
        if (csv) {
            const Controls& c = loop.controls();
            *csv << loop.plant.time() * 1e6 << "," << loop.plant.vtune() << ","
                 << loop.plant.frequency() / 1e9 << ",";
            if (loop.plant.phase_valid())
                *csv << loop.plant.phase_error_s() * 1e12;
            *csv << "," << c.band << "," << c.gm_code << "," << c.fll_enable << ","
                 << c.gm_enable << "," << c.preset << "," << loop.lock() << "\n";
        }
        if (loop.cal_fail()) {
            result.cal_fail = true;
            return result;
        }
        if (result.lock_cycle < 0 && loop.lock())
            result.lock_cycle = loop.cycle;
        if (result.lock_cycle >= 0 && ++after >= (csv ? coldstart_after : 1))
            return result;
    }
    return result;
}

int coldstart(const Params& params, const Options& options)
{
    LogicLoop loop(params);
    std::ofstream csv;
    if (!options.csv.empty()) {
        csv = open_csv(options.csv);
        csv << "time_us,vtune_v,frequency_ghz,phase_error_ps,band,gm_code,fll_enable,gm_enable,preset,lock\n";
    }
    ColdStart result = cold_start(loop, options.csv.empty() ? nullptr : &csv);
    if (result.cal_fail)
        failure("calibration failed (cal_fail) at these parameters");
    if (result.lock_cycle < 0)
        failure("no lock within " + std::to_string(coldstart_limit) + " reference cycles");

    figure("coldstart_band", loop.controls().band);
    figure("coldstart_gm_code", loop.controls().gm_code);
    figure("coldstart_vtune_v", loop.plant.vtune());
    figure("coldstart_lock_us", result.lock_cycle * loop.plant.period() * 1e6);
    figure("coldstart_cpu_s", cpu_seconds());
    return 0;
}

//------------------------------------------------------------------------------
// relock from standby
//------------------------------------------------------------------------------

struct RelockCase {
    double held_error_v;
    double start_phase;
    double relock_s;
};

double relock_case(const Params& params, double held_error_v, double start_fraction)
{
    LogicLoop loop(params);
    ColdStart start = cold_start(loop, nullptr);
    if (start.lock_cycle < 0)
        failure("relock: the cold start before standby did not lock");
    for (int k = 0; k < 200; ++k)
        loop.step();

    // standby entered from lock; the held error applies once the VCO is off
    loop.standby = true;
    long entered = -1;
    for (long k = 0; k < standby_settle + standby_stay; ++k) {
        loop.step();
        if (entered < 0 && !loop.controls().rf_enable) {
            entered = k;
            loop.plant.dac_error_v = held_error_v;
        }
        if (entered >= 0 && k - entered >= standby_stay)
            break;
    }
    if (entered < 0)
        failure("relock: standby request did not switch the VCO off");

    // The VCO restarts at the given fraction of a cycle from the sampler's
    // lock point, at the nominal frequency.
    double f0 = params.f_ref_hz * params.n_div;
    double fraction = start_fraction - f0 * params.sampler_delay_s;
    loop.plant.vco_start_phase = fraction - std::floor(fraction);

    loop.standby = false;
    double wake = loop.plant.time();
    Trajectory trajectory;
    for (long k = 0; k < relock_window; ++k) {
        double start = loop.plant.time();
        loop.step();
        trajectory.time.push_back(start + params.sampler_delay_s);
        trajectory.error.push_back(loop.plant.phase_error_s());
        trajectory.valid.push_back(loop.plant.phase_valid());
    }
    if (!loop.lock())
        return NAN;
    return settle_time(trajectory, wake, relock_band_s, final_samples);
}

int relock(const Params& params, const Options& options)
{
    // Held error: vtune_dac step, comparator offset, ladder drift, and the
    // VCO's drift over the standby temperature change at the local K_VCO of
    // the band and vtune that the logic's own cold start locks at.
    LogicLoop first(params);
    if (cold_start(first, nullptr).lock_cycle < 0)
        failure("relock: the cold start did not lock");
    VcoTable vco(params);
    double k_local = vco.slope(first.controls().band, first.plant.vtune());
    double held_error_v = params.dac_step_v + params.dac_offset_v + params.dac_drift_v +
                          std::fabs(params.vco_drift_hz_hot_to_cold) / k_local;

    std::vector<RelockCase> cases;
    std::vector<double> times;
    for (int sign : {1, -1}) {
        for (int j = 0; j < relock_phases; ++j) {
            double start = static_cast<double>(j) / relock_phases;
            double t = relock_case(params, sign * held_error_v, start);
            cases.push_back({sign * held_error_v, start, t});
            times.push_back(t);
        }
    }
    if (!options.csv.empty()) {
        auto csv = open_csv(options.csv);
        csv << "held_error_mv,start_phase_cycles,relock_ns\n";
        for (const auto& c : cases)
            csv << c.held_error_v * 1e3 << "," << c.start_phase << "," << c.relock_s * 1e9 << "\n";
    }
    std::size_t worst = worst_index(times);
    int unsettled = 0;
    for (double t : times)
        unsettled += std::isnan(t) ? 1 : 0;
    figure("relock_band", first.controls().band);
    figure("relock_kvco_mhz_per_v", k_local / 1e6);
    figure("held_error_mv", held_error_v * 1e3);
    figure("relock_cases", static_cast<double>(cases.size()));
    figure("relock_unsettled_cases", unsettled);
    figure("relock_worst_held_error_mv", cases[worst].held_error_v * 1e3);
    figure("relock_worst_start_phase_cycles", cases[worst].start_phase);

    // A case that never settles, or ends out of lock, is given the whole
    // window, which is only a lower bound and fails the row.
    double window_s = relock_window / params.f_ref_hz;
    if (unsettled > 0)
        std::fprintf(stderr, "letdiv-model: %d relock case(s) did not settle within %.0f ns\n", unsettled,
                     window_s * 1e9);
    figure("relock_ns", (unsettled > 0 ? window_s : times[worst]) * 1e9);
    figure("relock_cpu_s", cpu_seconds());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    Options options = parse_options(argc, argv);
    unsigned groups = keys_loop | keys_pump;
    if (options.mode == "relock")
        groups |= keys_relock;
    else if (options.mode == "jitter")
        groups |= keys_jitter;
    else if (options.mode != "bandwidth" && options.mode != "coldstart" && options.mode != "step")
        usage("unknown mode " + options.mode);

    Params params;
    try {
        params = read_params(options.params, groups);
    } catch (const ParamError& error) {
        std::fprintf(stderr, "letdiv-model: %s\n", error.what());
        return 2;
    }

    if (options.mode == "bandwidth")
        return bandwidth(params, options);
    if (options.mode == "step")
        return step(params, options);
    if (options.mode == "jitter")
        return jitter_mode(params, options);
    if (options.mode == "coldstart")
        return coldstart(params, options);
    return relock(params, options);
}

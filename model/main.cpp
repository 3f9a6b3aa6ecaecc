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

// The lock point's offset from the PFD's zero is held within this budget, and
// relock is judged at both of its ends as well as at the measured offset.
constexpr double      pfd_offset_budget_s = 10e-12;

// A kept band other than the calibration's own is reached by a cold start
// with every other band moved this far away, so the search keeps that band.
constexpr double      band_move_hz        = 400e6;

// the specification's bandwidth limits, which pick the worst kept band
constexpr double      bandwidth_low_hz    = 2.8e6;
constexpr double      bandwidth_high_hz   = 5.2e6;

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
    std::fprintf(stderr, "usage: letdiv-model PARAMS bandwidth|relock|jitter|coldstart|calibrate|step "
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

// The band and pump code that the logic's own cold start reaches, at the
// voltage where that band holds the locked frequency.
LockPoint calibrated_lock(const Params& params)
{
    LogicLoop loop(params);
    ColdStart start = cold_start(loop, nullptr);
    if (start.cal_fail)
        failure("calibration failed (cal_fail) at these parameters");
    if (start.lock_cycle < 0)
        failure("no lock within " + std::to_string(coldstart_limit) + " reference cycles");
    VcoTable vco(params);
    int band = loop.controls().band;
    double vtune = vco.lock_voltage(band, params.f_ref_hz * params.n_div);
    if (std::isnan(vtune))
        failure("the calibrated band does not reach the locked frequency within 0.3 to 0.9 V");
    return lock_point(params, vco, band, vtune, loop.controls().gm_code);
}

// The calibrated lock point first, then every other band that the keep rule
// accepts, each at its own lock voltage and the code the logic would count
// there. Options that name a band, vtune or code judge that point alone.
std::vector<LockPoint> judged_locks(const Params& params, const Options& options)
{
    if (options.has("band") || options.has("vtune") || options.has("code"))
        return {chosen_lock(params, options)};
    std::vector<LockPoint> locks = {calibrated_lock(params)};
    VcoTable vco(params);
    double target = params.f_ref_hz * params.n_div;
    for (int band = 0; band < band_count; ++band) {
        if (band == locks.front().band || !keep_rule_accepts(params, vco, band))
            continue;
        double vtune = vco.lock_voltage(band, target);
        if (!std::isnan(vtune))
            locks.push_back(lock_point(params, vco, band, vtune, -1));
    }
    return locks;
}

// parameters whose every band but one is moved out of the calibration's reach
Params isolated_band(const Params& params, int band)
{
    Params moved = params;
    for (int b = 0; b < band_count; ++b) {
        double shift = b < band ? -band_move_hz : b > band ? band_move_hz : 0;
        moved.vco_f_lo_hz[b] += shift;
        moved.vco_f_hi_hz[b] += shift;
    }
    return moved;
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

struct BandwidthResult {
    LockPoint lock;
    double    bandwidth_hz = 0;
    double    crossover_hz = 0;
    double    peaking_db = 0;
    double    mismatch = 0;
};

BandwidthResult bandwidth_at(const Params& params, const LockPoint& lock)
{
    LinearLoop loop(params, lock.kvco_hz_per_v, params.pump_gm_s[lock.gm_code]);

    constexpr double check_step_s = 1e-12;
    constexpr long check_cycles = 400;
    Trajectory event = free_run(params, lock, check_step_s, check_cycles);
    std::vector<double> linear = loop.step_response(check_step_s, check_cycles);
    double offset = Plant(params).lock_offset_s(lock.gm_code);
    double worst = 0;
    for (long k = 0; k < check_cycles; ++k)
        worst = std::max(worst, std::fabs(event.error[k] - offset - linear[k]));

    BandwidthResult result;
    result.lock = lock;
    result.bandwidth_hz = loop.bandwidth_hz();
    if (std::isnan(result.bandwidth_hz))
        failure("closed-loop response at band " + std::to_string(lock.band) + " never falls 3 dB below its peak");
    result.crossover_hz = loop.crossover_hz();
    result.peaking_db = loop.peaking_db();
    result.mismatch = worst / check_step_s;
    return result;
}

int bandwidth(const Params& params, const Options& options)
{
    std::vector<LockPoint> locks = judged_locks(params, options);
    std::vector<BandwidthResult> results;
    std::vector<double> bandwidths;
    for (const auto& lock : locks) {
        results.push_back(bandwidth_at(params, lock));
        bandwidths.push_back(results.back().bandwidth_hz);
    }
    std::size_t worst = least_margin_index(bandwidths, bandwidth_low_hz, bandwidth_high_hz);

    const BandwidthResult& judged = results[worst];
    print_lock(judged.lock);
    figure("calibrated_band", results.front().lock.band);
    figure("calibrated_gm_code", results.front().lock.gm_code);
    figure("calibrated_vtune_v", results.front().lock.vtune);
    figure("kept_bands", static_cast<double>(results.size()));
    for (const auto& r : results)
        figure("bandwidth_mhz_b" + std::to_string(r.lock.band), r.bandwidth_hz / 1e6);
    figure("bandwidth_calibrated_mhz", results.front().bandwidth_hz / 1e6);
    figure("crossover_mhz", judged.crossover_hz / 1e6);
    figure("peaking_db", judged.peaking_db);
    figure("step_check_mismatch_pct", 100 * judged.mismatch);
    figure("bandwidth_mhz", judged.bandwidth_hz / 1e6);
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
    std::vector<LockPoint> locks = judged_locks(params, options);
    std::vector<JitterResult> results;
    std::vector<double> totals;
    for (const auto& lock : locks) {
        LinearLoop loop(params, lock.kvco_hz_per_v, params.pump_gm_s[lock.gm_code]);
        results.push_back(jitter(params, loop));
        totals.push_back(results.back().total_s);
    }
    std::size_t worst = worst_index(totals);
    const JitterResult& result = results[worst];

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

    print_lock(locks[worst]);
    figure("temp_c", params.temp_c);
    double total2 = result.total_s * result.total_s;
    for (const auto& source : result.sources) {
        figure("jitter_" + source.name + "_ps", source.jitter_s * 1e12);
        figure("jitter_share_" + source.name + "_pct", 100 * source.jitter_s * source.jitter_s / total2);
    }
    figure("jitter_divider_ps", result.divider_s * 1e12);
    figure("jitter_share_divider_pct", 100 * result.divider_s * result.divider_s / total2);
    for (std::size_t i = 0; i < locks.size(); ++i)
        figure("jitter_ps_b" + std::to_string(locks[i].band), results[i].total_s * 1e12);
    figure("jitter_calibrated_ps", results.front().total_s * 1e12);
    figure("jitter_ps", result.total_s * 1e12);
    figure("jitter_is_estimate", 1);
    figure("jitter_cpu_s", cpu_seconds());
    return 0;
}

//------------------------------------------------------------------------------
// cold start and calibration
//------------------------------------------------------------------------------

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

// The logic's calibration alone, up to the cycle that engages a pump. Only
// the VCO keys act until then: no pump drives the filter, which the preset
// holds or which keeps its charge, so any finite filter serves.
int calibrate(const Params& vco_params, const Options&)
{
    Params params = vco_params;
    params.filter_r_ohm = 1e4;
    params.filter_c1_f = 1e-11;
    params.filter_c2_f = 1e-12;
    LogicLoop loop(params);
    loop.reset(4);
    while (loop.cycle < coldstart_limit && !loop.cal_fail() &&
           !(loop.controls().fll_enable || loop.controls().gm_enable))
        loop.step();
    if (loop.cal_fail())
        failure("calibration failed (cal_fail) at these parameters");
    if (loop.cycle >= coldstart_limit)
        failure("calibration did not finish within " + std::to_string(coldstart_limit) + " reference cycles");

    VcoTable vco(params);
    int band = loop.controls().band;
    double vtune = vco.lock_voltage(band, params.f_ref_hz * params.n_div);
    if (std::isnan(vtune))
        failure("the calibrated band does not reach the locked frequency within 0.3 to 0.9 V");
    LockPoint lock = lock_point(params, vco, band, vtune, -1);
    figure("calibrate_band", band);
    figure("calibrate_gm_code", loop.controls().gm_code);
    figure("calibrate_rule_gm_code", lock.gm_code);
    figure("calibrate_vtune_v", vtune);
    figure("calibrate_kvco_mhz_per_v", lock.kvco_hz_per_v / 1e6);
    figure("calibrate_kvco_counted_mhz_per_v", lock.kvco_count_hz_per_v / 1e6);
    int kept = 0;
    for (int b = 0; b < band_count; ++b) {
        if (keep_rule_accepts(params, vco, b)) {
            figure("calibrate_keeps_b" + std::to_string(b), 1);
            ++kept;
        }
    }
    figure("calibrate_kept_bands", kept);
    figure("calibrate_cycles", static_cast<double>(loop.cycle));
    figure("calibrate_cpu_s", cpu_seconds());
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

struct RelockSweep {
    int    band = 0;
    double offset_s = 0;
    double held_error_v = 0;
    double kvco_hz_per_v = 0;
    std::vector<RelockCase> cases;
    std::size_t worst = 0;
    int unsettled = 0;
};

// Held error: vtune_dac step, comparator offset and ladder error at 3 sigma,
// ladder drift, and the VCO's drift over the standby temperature change at
// the local K_VCO of the band and vtune that the cold start locks at. Both
// signs are swept at every starting phase.
RelockSweep relock_sweep(const Params& params, int band, double offset_s)
{
    Params swept = params;
    swept.pfd_offset_s = offset_s;
    LogicLoop first(swept);
    if (cold_start(first, nullptr).lock_cycle < 0)
        failure("relock: the cold start did not lock");
    if (first.controls().band != band)
        failure("relock: the cold start kept band " + std::to_string(first.controls().band) + ", not band " +
                std::to_string(band));
    VcoTable vco(swept);

    RelockSweep sweep;
    sweep.band = band;
    sweep.offset_s = offset_s;
    sweep.kvco_hz_per_v = vco.slope(band, first.plant.vtune());
    sweep.held_error_v = swept.dac_step_v + swept.dac_offset_v + swept.dac_drift_v +
                         std::fabs(swept.vco_drift_hz_hot_to_cold) / sweep.kvco_hz_per_v;
    std::vector<double> times;
    for (int sign : {1, -1}) {
        for (int j = 0; j < relock_phases; ++j) {
            double start = static_cast<double>(j) / relock_phases;
            double t = relock_case(swept, sign * sweep.held_error_v, start);
            sweep.cases.push_back({sign * sweep.held_error_v, start, t});
            times.push_back(t);
            sweep.unsettled += std::isnan(t) ? 1 : 0;
        }
    }
    sweep.worst = worst_index(times);
    return sweep;
}

// A case that never settles, or ends out of lock, is given the whole window,
// which is only a lower bound and fails the row.
double sweep_time(const Params& params, const RelockSweep& sweep)
{
    double window_s = relock_window / params.f_ref_hz;
    return sweep.unsettled > 0 ? window_s : sweep.cases[sweep.worst].relock_s;
}

int relock(const Params& params, const Options& options)
{
    std::vector<LockPoint> locks = judged_locks(params, options);
    const double offsets[] = {params.pfd_offset_s, -pfd_offset_budget_s, pfd_offset_budget_s};
    const char* offset_names[] = {"measured", "low", "high"};

    std::vector<RelockSweep> sweeps;
    for (const auto& lock : locks) {
        Params base = lock.band == locks.front().band ? params : isolated_band(params, lock.band);
        for (double offset : offsets)
            sweeps.push_back(relock_sweep(base, lock.band, offset));
    }
    if (!options.csv.empty()) {
        auto csv = open_csv(options.csv);
        csv << "band,pfd_offset_ps,held_error_mv,start_phase_cycles,relock_ns\n";
        for (const auto& sweep : sweeps)
            for (const auto& c : sweep.cases)
                csv << sweep.band << "," << sweep.offset_s * 1e12 << "," << c.held_error_v * 1e3 << ","
                    << c.start_phase << "," << c.relock_s * 1e9 << "\n";
    }

    int unsettled = 0;
    std::size_t cases = 0;
    std::vector<double> times;
    for (const auto& sweep : sweeps) {
        unsettled += sweep.unsettled;
        cases += sweep.cases.size();
        times.push_back(sweep_time(params, sweep));
    }
    std::size_t worst = worst_index(times);
    const RelockSweep& judged = sweeps[worst];
    figure("relock_band", judged.band);
    figure("relock_kvco_mhz_per_v", judged.kvco_hz_per_v / 1e6);
    figure("held_error_mv", judged.held_error_v * 1e3);
    figure("relock_cases", static_cast<double>(cases));
    figure("relock_unsettled_cases", unsettled);
    figure("relock_worst_offset_ps", judged.offset_s * 1e12);
    figure("relock_worst_held_error_mv", judged.cases[judged.worst].held_error_v * 1e3);
    figure("relock_worst_start_phase_cycles", judged.cases[judged.worst].start_phase);
    for (const auto& sweep : sweeps) {
        int k = static_cast<int>(&sweep - &sweeps.front()) % 3;
        figure(std::string("relock_offset_") + offset_names[k] + "_ns_b" + std::to_string(sweep.band),
               sweep_time(params, sweep) * 1e9);
    }
    if (unsettled > 0)
        std::fprintf(stderr, "letdiv-model: %d relock case(s) did not settle within %.0f ns\n", unsettled,
                     relock_window / params.f_ref_hz * 1e9);
    figure("relock_ns", sweep_time(params, judged) * 1e9);
    figure("relock_cpu_s", cpu_seconds());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    Options options = parse_options(argc, argv);
    unsigned groups = keys_loop | keys_pump | keys_acquire;
    if (options.mode == "step")
        groups = keys_loop | keys_pump;
    else if (options.mode == "relock")
        groups |= keys_relock;
    else if (options.mode == "jitter")
        groups |= keys_jitter;
    else if (options.mode == "calibrate")
        groups = keys_vco;
    else if (options.mode != "bandwidth" && options.mode != "coldstart")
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
    if (options.mode == "calibrate")
        return calibrate(params, options);
    return relock(params, options);
}

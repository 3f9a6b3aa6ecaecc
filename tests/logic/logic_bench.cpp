//------------------------------------------------------------------------------
// logic_bench.cpp  self-checking bench of the control logic around the model
//------------------------------------------------------------------------------
#include "../../model/linear.h"
#include "../../model/loop.h"
#include "../../model/params.h"
#include "../../model/plant.h"

#include "Vletdiv_control.h"

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

using namespace letdiv;

namespace {

//------------------------------------------------------------------------------
// register map of the control logic
//------------------------------------------------------------------------------

constexpr int address_strobe  = 1;
constexpr int address_status  = 3;
constexpr int address_control = 4;
constexpr int status_lock     = 1 << 0;
constexpr int status_loss     = 1 << 1;
constexpr int status_error    = 1 << 4;

//------------------------------------------------------------------------------
// run lengths, in reference cycles
//------------------------------------------------------------------------------

constexpr long   cold_limit     = 200000;  // 625 us
constexpr long   hold_cycles    = 2000;    // lock held after it is declared
constexpr long   relock_limit   = 3200;    // 10 us, the logic's own relock timeout
constexpr long   standby_cycles = 2400;    // eight store bits of 196 cycles and the entry
constexpr long   fail_watch     = 20000;   // after cal_fail, lock must stay low

constexpr double count_hz       = 320e6 * 25 / 4096;  // one count of the 4096-cycle window
constexpr int    keep_margin    = 11;
constexpr double settled_band_s = 2e-12;

int failures = 0;
int cal_fail_cases = 0;

void report(bool pass, const std::string& name, const std::string& detail)
{
    std::printf("%s %s: %s\n", pass ? "PASS" : "FAIL", name.c_str(), detail.c_str());
    std::fflush(stdout);
    if (!pass)
        ++failures;
}

std::string text(const char* pattern, double a = 0, double b = 0, double c = 0)
{
    char buffer[300];
    std::snprintf(buffer, sizeof buffer, pattern, a, b, c);
    return buffer;
}

//------------------------------------------------------------------------------
// watch over every step: lock at a false point, edges counted in reset
//------------------------------------------------------------------------------

struct Watch {
    long   false_locks = 0;
    double worst_lock_error_s = 0;
    long   edges_in_reset = 0;
    long   edges = 0;
    bool   lock_seen = false;
    bool   cal_fail_seen = false;
    long   fll_clear_run = 0;         // FLL cycles since the inner flag was last set
    long   shortest_handover_run = -1;  // fewest of them at a handover to the gm pump
};

class Bench {
public:
    explicit Bench(const Params& p) : params(p), loop(p) {}

    void step()
    {
        bool was_locked = loop.lock();
        bool was_tracking = loop.controls().gm_enable;
        long edges_before = loop.fll_edges;
        loop.step();

        // the inner flag of the last period, as the logic samples it
        if (loop.controls().gm_enable && !was_tracking) {
            long run = watch.fll_clear_run;
            if (watch.shortest_handover_run < 0 || run < watch.shortest_handover_run)
                watch.shortest_handover_run = run;
        }
        if (!loop.controls().fll_enable || loop.plant.inner())
            watch.fll_clear_run = 0;
        else
            ++watch.fll_clear_run;
        long edges = loop.fll_edges - edges_before;
        watch.edges += edges;
        if (loop.controls().div_reset)
            watch.edges_in_reset += edges;

        // A false point sits beyond the outer window of the sampler's own lock
        // point, so lock declared there is counted; holds() then checks that
        // the phase goes on to the true point.
        if (loop.lock() && !was_locked) {
            double error = loop.plant.phase_valid() ? std::fabs(loop.plant.phase_error_s()) : INFINITY;
            watch.worst_lock_error_s = std::max(watch.worst_lock_error_s, error);
            if (error > params.pfd_outer_s)
                ++watch.false_locks;
        }
        watch.lock_seen = watch.lock_seen || loop.lock();
        watch.cal_fail_seen = watch.cal_fail_seen || loop.cal_fail();
    }

    // steps until done() or limit; true if done
    bool run(long limit, const std::function<bool()>& done)
    {
        for (long k = 0; k < limit; ++k) {
            step();
            if (done())
                return true;
        }
        return false;
    }

    bool cold_start()
    {
        loop.reset(4);
        return run(cold_limit, [&] { return loop.lock() || loop.cal_fail(); }) && loop.lock();
    }

    // lock kept and the phase settled within 2 ps at the end
    bool holds(long cycles, std::string& detail)
    {
        double low = INFINITY, high = -INFINITY;
        for (long k = 0; k < cycles; ++k) {
            step();
            if (!loop.lock() || loop.cal_fail()) {
                detail += text(" lock dropped %g cycles after it was declared;", k);
                return false;
            }
            if (k >= cycles - 64) {
                double e = loop.plant.phase_error_s();
                low = std::min(low, e);
                high = std::max(high, e);
            }
        }
        detail += text(" final phase %.2f to %.2f ps;", low * 1e12, high * 1e12);
        return high - low < settled_band_s && std::max(std::fabs(low), std::fabs(high)) < params.pfd_inner_s;
    }

    const Params& params;
    LogicLoop     loop;
    Watch         watch;
};

std::string lock_summary(const Bench& bench)
{
    return text(" lock at %.2f us, band %g, ", bench.loop.cycle * bench.loop.plant.period() * 1e6,
                bench.loop.controls().band) +
           text("code %g, phase at lock %.2f ps;", bench.loop.controls().gm_code,
                bench.watch.worst_lock_error_s * 1e12);
}

bool no_false_lock(const Bench& bench, std::string& detail)
{
    if (bench.watch.false_locks == 0)
        return true;
    detail += text(" %g lock(s) declared outside the outer window (worst %.1f ps);",
                   bench.watch.false_locks, bench.watch.worst_lock_error_s * 1e12);
    return false;
}

// keep rule on the table: 4096-cycle counts at 0.4 and 0.8 V bracket 8 GHz by
// the keep margin, less one count for the gate's own error
bool band_kept_rightly(const Params& params, int band, std::string& detail)
{
    VcoTable vco(params);
    double target = params.f_ref_hz * params.n_div;
    double low = vco.frequency(band, 0.4), high = vco.frequency(band, 0.8);
    bool ok = low <= target - (keep_margin - 1) * count_hz && high >= target + (keep_margin - 1) * count_hz;
    detail += text(" band %g spans %.1f to %.1f MHz from 8 GHz at 0.4 and 0.8 V;", band,
                   (low - target) / 1e6, (high - target) / 1e6);
    return ok;
}

//------------------------------------------------------------------------------
// cases
//------------------------------------------------------------------------------

void cold_start_case(const std::string& corner, const Params& params)
{
    Bench bench(params);
    std::string detail;
    bool locked = bench.cold_start();
    bool pass = locked && !bench.watch.cal_fail_seen;
    if (!locked)
        detail = text(" no lock within %g cycles, cal_fail %g;", cold_limit, bench.loop.cal_fail());
    else {
        detail = lock_summary(bench);
        pass = band_kept_rightly(params, bench.loop.controls().band, detail) && pass;

        // pump code from the band's counted K_VCO, one code either way for the count
        VcoTable vco(params);
        double vlock = vco.lock_voltage(bench.loop.controls().band, params.f_ref_hz * params.n_div);
        int expected = lock_point(params, vco, bench.loop.controls().band, vlock, -1).gm_code;
        int code = bench.loop.controls().gm_code;
        detail += text(" pump code %g against %g from the table;", code, expected);
        pass = std::abs(code - expected) <= 1 && pass;
        pass = bench.holds(hold_cycles, detail) && pass;
        pass = bench.loop.ready() && pass;
        if (!bench.loop.ready())
            detail += " ready low in lock;";
    }
    pass = no_false_lock(bench, detail) && pass;
    report(pass, "cold_start_" + corner, detail);
}

void counting_stops_in_reset_case(const Params& params)
{
    Bench bench(params);
    std::string detail;
    bool locked = bench.cold_start();
    bool pass = locked && bench.watch.edges_in_reset == 0 && bench.watch.edges > 0;
    detail = text(" lock %g, FLL edges %g, of them while the divider was in reset %g;", locked,
                  bench.watch.edges, bench.watch.edges_in_reset);
    report(pass, "cold_start_counting_stops_in_reset", detail);
}

// The gm pump takes over only after the inner window has held 8 cycles and
// the FLL has run 96 more with it clear, so every handover follows at least
// 104 clear FLL cycles.
void handover_waits_case(const Params& params)
{
    constexpr long inner_hold_cycles = 8;
    constexpr long fll_settle_cycles = 96;
    Bench bench(params);
    bool locked = bench.cold_start();
    long run = bench.watch.shortest_handover_run;
    bool pass = locked && run >= inner_hold_cycles + fll_settle_cycles;
    report(pass, "handover_after_fll_settle",
           text(" lock %g, fewest clear FLL cycles before a handover %g, at least %g;", locked, run,
                inner_hold_cycles + fll_settle_cycles));
}

// window and offset extremes, eight VCO start phases
void handover_case(const Params& typical)
{
    struct Variant {
        const char* name;
        double offset_s, inner_scale, outer_scale;
    };
    const Variant variants[] = {
        {"offset -10 ps, inner +25%, outer -25%", -10e-12, 1.25, 0.75},
        {"offset +10 ps, inner +25%, outer -25%", 10e-12, 1.25, 0.75},
        {"offset -10 ps, inner -25%, outer +25%", -10e-12, 0.75, 1.25},
        {"offset +10 ps, inner -25%, outer +25%", 10e-12, 0.75, 1.25},
    };
    for (const auto& v : variants) {
        Params params = typical;
        params.pfd_offset_s = v.offset_s;
        params.pfd_inner_s = 30e-12 * v.inner_scale;
        params.pfd_outer_s = 62.5e-12 * v.outer_scale;
        bool pass = true;
        std::string detail;
        for (int j = 0; j < 8; ++j) {
            Bench bench(params);
            bench.loop.plant.vco_start_phase = 0.125 * j;
            bool locked = bench.cold_start();
            detail += text(" start %.3f:", 0.125 * j);
            if (!locked) {
                detail += " no lock;";
                pass = false;
                continue;
            }
            detail += text(" %.2f ps at lock;", bench.watch.worst_lock_error_s * 1e12);
            pass = bench.holds(hold_cycles / 2, detail) && pass;
            pass = no_false_lock(bench, detail) && pass;
        }
        report(pass, std::string("handover_no_false_lock (") + v.name + ")", detail);
    }
}

// Standby from lock and wake; the held error is applied once the VCO is off,
// and the VCO restarts the given fraction of a cycle from the sampler's point.
void standby_case(const std::string& name, const Params& params, bool by_register,
                  double held_error_v = 0, double start_fraction = 0)
{
    Bench bench(params);
    std::string detail;
    if (!bench.cold_start()) {
        report(false, name, " no lock before standby;");
        return;
    }
    bench.run(200, [] { return false; });
    int band = bench.loop.controls().band;
    double vtune = bench.loop.plant.vtune();

    if (by_register)
        bench.loop.write_register(address_control, 1);
    else
        bench.loop.standby = true;
    bool asleep = bench.run(standby_cycles, [&] {
        const Controls& c = bench.loop.controls();
        return !c.rf_enable && c.hold && c.preset && c.tap_select == dac_tap_select;
    });
    bench.run(64, [] { return false; });
    const Controls& c = bench.loop.controls();
    double held = bench.loop.plant.dac_level(c.dac_code);
    bench.loop.plant.dac_error_v = held_error_v;
    double fraction = start_fraction - params.f_ref_hz * params.n_div * params.sampler_delay_s;
    bench.loop.plant.vco_start_phase = fraction - std::floor(fraction);
    bool pass = asleep && c.band == band && !bench.loop.lock() &&
                std::fabs(held - vtune) < 3 * params.dac_step_v;
    detail = text(" standby %g, band kept %g, held %.1f mV from the locked vtune;", asleep, c.band == band,
                  (held - vtune) * 1e3);

    if (by_register)
        bench.loop.write_register(address_control, 0);
    else
        bench.loop.standby = false;
    long wake = bench.loop.cycle;
    bool relocked = bench.run(relock_limit, [&] { return bench.loop.lock(); });
    detail += text(" relock declared after %.0f ns;", (bench.loop.cycle - wake) * bench.loop.plant.period() * 1e9);
    pass = relocked && bench.loop.controls().band == band && pass;
    pass = bench.holds(hold_cycles / 2, detail) && pass;
    pass = no_false_lock(bench, detail) && pass;
    report(pass, name, detail);
}

// the VCO phase jumps 0.7 of a cycle, so the sampler slips to its next point
void loss_of_lock_phase_case(const Params& params)
{
    Bench bench(params);
    std::string detail;
    if (!bench.cold_start()) {
        report(false, "loss_of_lock_phase_slip", " no lock before the disturbance;");
        return;
    }
    bench.run(200, [] { return false; });
    bench.loop.plant.shift_vco_phase(0.7);
    long start = bench.loop.cycle;
    bool cleared = bench.run(64, [&] { return !bench.loop.lock(); });
    long cleared_after = bench.loop.cycle - start;
    int status = bench.loop.read_register(address_status);
    bool relocked = bench.run(relock_limit, [&] { return bench.loop.lock(); });
    detail = text(" lock cleared %g cycles after the jump, loss bit %g, relock after %.0f ns;",
                  cleared ? cleared_after : -1, (status & status_loss) != 0,
                  (bench.loop.cycle - start) * bench.loop.plant.period() * 1e9);
    bool pass = cleared && (status & status_loss) && bench.loop.loss_of_lock() && relocked;
    pass = relocked && bench.holds(hold_cycles / 2, detail) && pass;
    pass = no_false_lock(bench, detail) && !bench.watch.cal_fail_seen && pass;
    report(pass, "loss_of_lock_phase_slip", detail);
}

// outer forced on given cycles of a 16-cycle window, phase otherwise locked
void loss_rule_case(const Params& params, const std::vector<int>& outer_cycles, bool must_clear)
{
    std::string name = text("loss_of_lock_outer_%g_of_16", outer_cycles.size());
    Bench bench(params);
    if (!bench.cold_start()) {
        report(false, name, " no lock before the disturbance;");
        return;
    }
    bench.run(200, [] { return false; });
    bool cleared = false;
    for (int k = 0; k < 16; ++k) {
        bench.loop.force_outer = false;
        for (int c : outer_cycles)
            bench.loop.force_outer = bench.loop.force_outer || c == k;
        bench.step();
        cleared = cleared || !bench.loop.lock();
    }
    bench.loop.force_outer = false;
    for (int k = 0; k < 8; ++k) {
        bench.step();
        cleared = cleared || !bench.loop.lock();
    }
    std::string detail = text(" lock cleared %g, loss_of_lock %g;", cleared, bench.loop.loss_of_lock());
    bool pass = cleared == must_clear && bench.loop.loss_of_lock() == must_clear;
    if (must_clear) {
        long start = bench.loop.cycle;
        bool relocked = bench.run(relock_limit, [&] { return bench.loop.lock(); });
        detail += text(" relock after %.0f ns;", (bench.loop.cycle - start) * bench.loop.plant.period() * 1e9);
        pass = relocked && pass;
    }
    pass = bench.holds(hold_cycles / 4, detail) && pass;
    pass = no_false_lock(bench, detail) && pass;
    report(pass, name, detail);
}

void strobe_refusal_case(const Params& params)
{
    Bench bench(params);
    std::string detail;
    bool pass = bench.cold_start();
    if (!pass)
        detail += " no lock;";
    bench.loop.write_register(address_strobe, 5);
    bench.run(400, [&] { return bench.loop.strobe_code() == 5; });
    pass = bench.loop.strobe_code() == 5 && bench.loop.read_register(address_strobe) == 5 && pass;
    detail += text(" code 5 in use %g;", bench.loop.strobe_code() == 5);

    for (int code = 10; code <= 15; ++code) {
        bench.loop.write_register(address_strobe, code);
        bench.run(100, [] { return false; });
        int status = bench.loop.read_register(address_status);
        bool refused = (status & status_error) && bench.loop.strobe_code() == 5 &&
                       bench.loop.read_register(address_strobe) == 5;
        if (!refused)
            detail += text(" code %g: error bit %g, code in use %g;", code, (status & status_error) != 0,
                           bench.loop.strobe_code());
        pass = refused && pass;
        bench.loop.write_register(address_status, status_error);
        bench.step();
        if (bench.loop.read_register(address_status) & status_error) {
            detail += " error bit does not clear;";
            pass = false;
        }
    }
    bench.loop.write_register(address_strobe, 9);
    bench.run(400, [&] { return bench.loop.strobe_code() == 9; });
    pass = bench.loop.strobe_code() == 9 && pass;
    detail += text(" code 9 taken after the refusals %g;", bench.loop.strobe_code() == 9);
    report(pass, "strobe_codes_10_to_15_refused", detail);
}

// Bands of the typical shape whose K_VCO, counted as the logic counts it, is
// the pump table's K_mid. The band nearest 8 GHz is off by the given amount
// at 0.6 V. The spacing is three quarters of the keep rule's window, so that
// the next band locks well inside it: a band kept near the window's edge
// locks high on the curve, where its counted K_VCO falls below the table.
struct BandOffGeometry {
    double span_hz = 0;      // 0.3 to 0.9 V
    double spacing_hz = 0;
    double keep_low_hz = 0;  // offsets at 0.6 V that keep the band, from 8 GHz
    double keep_high_hz = 0;
};

BandOffGeometry band_off_geometry(const Params& typical)
{
    VcoTable vco(typical);
    double count_hz = typical.f_ref_hz * typical.n_div / 4096;
    double margin_hz = keep_margin * count_hz;
    BandOffGeometry g;
    g.span_hz = kvco_mid_hz_per_v * 2 * tap_step_v / (vco.shape(0.7) - vco.shape(0.5));
    g.keep_low_hz = margin_hz - g.span_hz * (vco.shape(0.8) - vco.shape(0.6));
    g.keep_high_hz = g.span_hz * (vco.shape(0.6) - vco.shape(0.4)) - margin_hz;
    g.spacing_hz = 0.75 * (g.keep_high_hz - g.keep_low_hz);
    return g;
}

void band_off_case(const Params& typical, double off_hz)
{
    Params params = typical;
    BandOffGeometry g = band_off_geometry(typical);
    const int middle = 8;
    VcoTable shape_only(params);
    double at_06 = shape_only.shape(0.6);
    double lo_middle = params.f_ref_hz * params.n_div + off_hz - g.span_hz * at_06;
    for (int b = 0; b < band_count; ++b) {
        params.vco_f_lo_hz[b] = lo_middle + (b - middle) * g.spacing_hz;
        params.vco_f_hi_hz[b] = params.vco_f_lo_hz[b] + g.span_hz;
    }
    params.vco_band_lock = middle;

    Bench bench(params);
    std::string detail;
    bool locked = bench.cold_start();
    bool pass = locked && !bench.watch.cal_fail_seen;
    detail = locked ? lock_summary(bench) : text(" no lock, cal_fail %g;", bench.loop.cal_fail());
    if (locked) {
        pass = bench.loop.controls().band != middle && pass;
        pass = band_kept_rightly(params, bench.loop.controls().band, detail) && pass;
        pass = bench.holds(hold_cycles / 2, detail) && pass;
    }
    pass = no_false_lock(bench, detail) && pass;
    report(pass, text("band_%+.0f_mhz_off", off_hz / 1e6), detail);
}

// no band brackets 8 GHz: cal_fail and never lock
void calibration_failure_case(const Params& typical, double shift_hz)
{
    Params params = typical;
    for (int b = 0; b < band_count; ++b) {
        params.vco_f_lo_hz[b] += shift_hz;
        params.vco_f_hi_hz[b] += shift_hz;
    }
    Bench bench(params);
    bench.loop.reset(4);
    bool failed = bench.run(cold_limit, [&] { return bench.loop.cal_fail() || bench.loop.lock(); }) &&
                  bench.loop.cal_fail();
    bench.run(fail_watch, [] { return false; });
    bool pass = failed && !bench.watch.lock_seen && bench.loop.cal_fail() && !bench.loop.ready();
    if (pass)
        ++cal_fail_cases;
    report(pass, text("calibration_fails_bands_shifted_%+.0f_mhz", shift_hz / 1e6),
           text(" cal_fail after %.1f us %g, lock ever %g;", bench.loop.cycle * bench.loop.plant.period() * 1e6,
                failed, bench.watch.lock_seen));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: letdiv-logic-bench PARAMETER_FOLDER\n");
        return 2;
    }
    std::string folder = argv[1];
    Params corners[3];
    const char* names[3] = {"typical", "slow", "fast"};
    try {
        for (int i = 0; i < 3; ++i)
            corners[i] = read_params(folder + "/" + names[i] + ".txt", keys_loop | keys_relock);
    } catch (const ParamError& error) {
        std::fprintf(stderr, "letdiv-logic-bench: %s\n", error.what());
        return 2;
    }
    const Params& typical = corners[0];
    for (int i = 0; i < 3; ++i)
        std::printf("pump dynamics at %s: delay %d cycles, pole fraction %g, hold carry %g%s\n", names[i],
                    corners[i].pump_delay_cycles, corners[i].pump_pole_fraction,
                    corners[i].hold_carry_fraction,
                    corners[i].pump_delay_cycles == 0 && corners[i].pump_pole_fraction == 1 &&
                            corners[i].hold_carry_fraction == 0
                        ? " (ideal)"
                        : "");

    for (int i = 0; i < 3; ++i)
        cold_start_case(names[i], corners[i]);
    counting_stops_in_reset_case(typical);
    handover_waits_case(typical);
    handover_case(typical);
    for (int i = 0; i < 3; ++i)
        standby_case(std::string("relock_from_standby_") + names[i], corners[i], false);
    standby_case("relock_from_standby_by_register", typical, true);
    {
        VcoTable vco(typical);
        int band = typical.vco_band_lock;
        double k_local = vco.slope(band, vco.lock_voltage(band, typical.f_ref_hz * typical.n_div));
        double held = typical.dac_step_v + typical.dac_offset_v + typical.dac_drift_v +
                      std::fabs(typical.vco_drift_hz_hot_to_cold) / k_local;
        for (double sign : {1.0, -1.0})
            standby_case(text("relock_from_standby_held_error_%+.0f_mv_at_detector_null", sign * held * 1e3),
                         typical, false, sign * held, 0.5);
    }
    loss_of_lock_phase_case(typical);
    loss_rule_case(typical, {0, 4, 8, 12}, true);
    loss_rule_case(typical, {0, 5, 10}, false);
    strobe_refusal_case(typical);
    {
        BandOffGeometry g = band_off_geometry(typical);
        for (double beyond : {2e6, 6e6, 10e6}) {
            band_off_case(typical, g.keep_high_hz + beyond);
            band_off_case(typical, g.keep_low_hz - beyond);
        }
    }
    calibration_failure_case(typical, 1e9);
    calibration_failure_case(typical, -1e9);

    std::printf("failures = %d\n", failures);
    std::printf("cal_fail_cases = %d\n", cal_fail_cases);

    // The figures carry the verdict; a non-zero exit is kept for a bench that
    // could not run (a missing or garbled parameter file exits 2 earlier).
    return 0;
}

//------------------------------------------------------------------------------
// linear.cpp  sampled small-signal loop, bandwidth and phase noise
//------------------------------------------------------------------------------
#include "linear.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace letdiv {

namespace {

constexpr double pi = 3.141592653589793;
constexpr double two_pi = 2 * pi;
constexpr double boltzmann = 1.380649e-23;
constexpr double kelvin_offset = 273.15;

constexpr int scan_points = 4000;
constexpr double scan_low_hz = 1e3;
constexpr int jitter_points = 2000;

using Matrix4 = std::array<std::array<double, 4>, 4>;

Matrix4 multiply(const Matrix4& x, const Matrix4& y)
{
    Matrix4 r{};
    for (int i = 0; i < 4; ++i)
        for (int k = 0; k < 4; ++k)
            for (int j = 0; j < 4; ++j)
                r[i][j] += x[i][k] * y[k][j];
    return r;
}

// Scaling and squaring with a Taylor series; the augmented matrix carries the
// input column, so its exponential gives both A and b of the held current.
Matrix4 exponential(Matrix4 m)
{
    double norm = 0;
    for (const auto& row : m) {
        double sum = 0;
        for (double x : row)
            sum += std::fabs(x);
        norm = std::max(norm, sum);
    }
    int squarings = std::max(0, static_cast<int>(std::ceil(std::log2(norm / 0.25))));
    double scale = std::ldexp(1.0, -squarings);
    for (auto& row : m)
        for (double& x : row)
            x *= scale;

    Matrix4 result{}, term{};
    for (int i = 0; i < 4; ++i)
        result[i][i] = term[i][i] = 1;
    for (int n = 1; n <= 16; ++n) {
        term = multiply(term, m);
        for (auto& row : term)
            for (double& x : row)
                x /= n;
        for (int i = 0; i < 4; ++i)
            for (int j = 0; j < 4; ++j)
                result[i][j] += term[i][j];
    }
    for (int s = 0; s < squarings; ++s)
        result = multiply(result, result);
    return result;
}

double log_point(double low, double high, int i, int count)
{
    return low * std::pow(high / low, static_cast<double>(i) / (count - 1));
}

}  // namespace

//------------------------------------------------------------------------------
// lock point and pump code
//------------------------------------------------------------------------------

// code = round(7.5 - log_r(K_VCO / K_mid)), r the plan's code step, limited to 0..15
int pump_code_for(double kvco_hz_per_v)
{
    double code = plan::pump_centre_code - code_steps_per_octave * std::log2(kvco_hz_per_v / kvco_mid_hz_per_v);
    return std::clamp(static_cast<int>(std::lround(code)), 0, code_count - 1);
}

// The logic's rule: counts of 4096 reference cycles at 0.4, 0.6 and 0.8 V,
// the lock voltage interpolated linearly on the half of 0.4 to 0.8 V that
// holds the target, the nearest tap t rounded half up, and K_VCO the count
// difference between taps t+1 and t-1, 0.2 V apart. The tap follows the
// interpolation, not the true lock voltage, because the logic only knows the
// counts; one count is f_ref N / 4096 at the VCO.
double counted_kvco(const Params& params, const VcoTable& vco, int band)
{
    constexpr int window = 4096;
    constexpr int tap_low = 1;
    constexpr int tap_middle = 3;
    double count_hz = params.f_ref_hz * params.n_div / window;
    auto count = [&](int t) {
        return std::floor(vco.frequency(band, tap_base_v + t * tap_step_v) / count_hz);
    };
    int base = count(tap_middle) >= window ? tap_low : tap_middle;
    double below = window - count(base);
    double span = count(base + 2) - count(base);
    int eighths = std::clamp(static_cast<int>(std::floor(8 * below / span)), 0, 7);
    int tap = base + (eighths / 2 + 1) / 2;
    return (count(tap + 1) - count(tap - 1)) * count_hz / (2 * tap_step_v);
}

LockPoint lock_point(const Params& params, const VcoTable& vco, int band, double vtune, int code)
{
    LockPoint lock;
    lock.band = band;
    lock.vtune = vtune;
    lock.kvco_hz_per_v = vco.slope(band, vtune);
    lock.kvco_count_hz_per_v = counted_kvco(params, vco, band);
    lock.gm_code = code >= 0 ? code : pump_code_for(lock.kvco_count_hz_per_v);
    return lock;
}

//------------------------------------------------------------------------------
// sampled loop
//------------------------------------------------------------------------------
// State: C1 voltage, vtune, VCO phase in rad. The pump holds
// -Kd x (sampled phase error) from one sampling instant to the next, so the
// map from sample to sample is exact for the linearised event model.

LinearLoop::LinearLoop(const Params& params, double kvco, double gm_s) : params_(params)
{
    kvco_hz_per_v = kvco;
    f_vco = params.f_ref_hz * params.n_div;

    // the pump's offset moves the lock point off the detector's zero
    double ratio = std::clamp(params.pump_offset_a / (gm_s * params.sampler_amplitude_v), -1.0, 1.0);
    detector_a_per_rad = gm_s * params.sampler_amplitude_v * std::sqrt(1 - ratio * ratio);

    double r = params.filter_r_ohm, c1 = params.filter_c1_f, c2 = params.filter_c2_f;
    double period = 1 / params.f_ref_hz;
    Matrix4 m{};
    m[0][0] = -1 / (r * c1);
    m[0][1] = 1 / (r * c1);
    m[1][0] = 1 / (r * c2);
    m[1][1] = -1 / (r * c2);
    m[1][3] = 1 / c2;
    m[2][1] = two_pi * kvco;
    for (auto& row : m)
        for (double& x : row)
            x *= period;
    Matrix4 e = exponential(m);
    for (int i = 0; i < 3; ++i) {
        for (int j = 0; j < 3; ++j)
            a_[i][j] = e[i][j];
        b_[i] = e[i][3];
    }
}

Complex LinearLoop::transfer(double f) const
{
    Complex z = std::polar(1.0, two_pi * f / params_.f_ref_hz);
    std::array<std::array<Complex, 4>, 3> m{};
    for (int i = 0; i < 3; ++i) {
        for (int j = 0; j < 3; ++j)
            m[i][j] = (i == j ? z : Complex(0)) - a_[i][j];
        m[i][3] = b_[i];
    }
    for (int col = 0; col < 3; ++col) {
        int pivot = col;
        for (int i = col + 1; i < 3; ++i)
            if (std::abs(m[i][col]) > std::abs(m[pivot][col]))
                pivot = i;
        std::swap(m[col], m[pivot]);
        for (int i = 0; i < 3; ++i) {
            if (i == col)
                continue;
            Complex factor = m[i][col] / m[col][col];
            for (int j = col; j < 4; ++j)
                m[i][j] -= factor * m[col][j];
        }
    }
    return m[2][3] / m[2][2];
}

// (1 - c) / (1 - c/z) for the hold's carry, p z^-d / (1 - (1 - p)/z) for the
// pump's delay and pole, from one sample to the next.
Complex LinearLoop::pump_dynamics(double f) const
{
    Complex z = std::polar(1.0, two_pi * f / params_.f_ref_hz);
    double carry = params_.hold_carry_fraction;
    double pole = params_.pump_pole_fraction;
    Complex hold = (1 - carry) / (1.0 - carry / z);
    Complex pump = pole * std::pow(z, -params_.pump_delay_cycles) / (1.0 - (1 - pole) / z);
    return hold * pump;
}

Complex LinearLoop::open(double f) const
{
    return detector_a_per_rad * pump_dynamics(f) * transfer(f);
}

Complex LinearLoop::closed(double f) const
{
    Complex l = open(f);
    return l / (1.0 + l);
}

double LinearLoop::peaking_db() const
{
    double peak = 0;
    for (int i = 0; i < scan_points; ++i)
        peak = std::max(peak, std::abs(closed(log_point(scan_low_hz, params_.f_ref_hz / 2, i, scan_points))));
    return 20 * std::log10(peak);
}

// first fall through 1/sqrt(2) above the closed-loop peak
double LinearLoop::bandwidth_hz() const
{
    const double level = 1 / std::sqrt(2.0);
    double high_end = params_.f_ref_hz / 2;
    int peak_index = 0;
    double peak = 0;
    for (int i = 0; i < scan_points; ++i) {
        double gain = std::abs(closed(log_point(scan_low_hz, high_end, i, scan_points)));
        if (gain > peak) {
            peak = gain;
            peak_index = i;
        }
    }
    for (int i = peak_index + 1; i < scan_points; ++i) {
        double f = log_point(scan_low_hz, high_end, i, scan_points);
        if (std::abs(closed(f)) < level) {
            double low = log_point(scan_low_hz, high_end, i - 1, scan_points), high = f;
            for (int n = 0; n < 60; ++n) {
                double mid = std::sqrt(low * high);
                (std::abs(closed(mid)) < level ? high : low) = mid;
            }
            return std::sqrt(low * high);
        }
    }
    return std::numeric_limits<double>::quiet_NaN();
}

double LinearLoop::crossover_hz() const
{
    double high_end = params_.f_ref_hz / 2;
    for (int i = 1; i < scan_points; ++i) {
        double f = log_point(scan_low_hz, high_end, i, scan_points);
        if (std::abs(open(f)) < 1) {
            double low = log_point(scan_low_hz, high_end, i - 1, scan_points), high = f;
            for (int n = 0; n < 60; ++n) {
                double mid = std::sqrt(low * high);
                (std::abs(open(mid)) < 1 ? high : low) = mid;
            }
            return std::sqrt(low * high);
        }
    }
    return std::numeric_limits<double>::quiet_NaN();
}

// VCO phase error at each sample after starting start_error_s off lock
std::vector<double> LinearLoop::step_response(double start_error_s, int cycles) const
{
    std::array<double, 3> x{0, 0, two_pi * f_vco * start_error_s};
    std::vector<double> errors;
    PumpDynamics pump(params_);
    pump.settle(0, 0);
    for (int k = 0; k < cycles; ++k) {
        errors.push_back(x[2] / (two_pi * f_vco));
        double current = pump.current_after(-detector_a_per_rad * pump.held_after(x[2]));
        std::array<double, 3> next{};
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j)
                next[i] += a_[i][j] * x[j];
            next[i] += b_[i] * current;
        }
        x = next;
    }
    return errors;
}

//------------------------------------------------------------------------------
// jitter
//------------------------------------------------------------------------------

double integrate_spectrum(const std::vector<double>& f, const std::vector<double>& s)
{
    if (f.size() != s.size() || f.size() < 2)
        return std::numeric_limits<double>::quiet_NaN();
    double sum = 0;
    for (size_t i = 1; i < f.size(); ++i)
        sum += 0.5 * (s[i] + s[i - 1]) * (f[i] - f[i - 1]);
    return sum;
}

JitterResult jitter(const Params& params, const LinearLoop& loop)
{
    JitterResult result;
    const double f_vco = loop.f_vco;
    const double r = params.filter_r_ohm, c1 = params.filter_c1_f, c2 = params.filter_c2_f;
    const double kd = loop.detector_a_per_rad;
    const double gm_times_as = kd;  // pump current noise referred through the detector gain
    const double temperature = params.temp_c + kelvin_offset;

    // free-running VCO: 1/f^2 through the 1 MHz point, 1/f^3 below the corner
    const double vco_1mhz = 2 * std::pow(10.0, params.noise_vco_dbc_hz_1mhz / 10);
    const double corner = params.noise_vco_flicker_corner_hz;
    const double reference = 2 * std::pow(10.0, (reference_noise_dbc_hz +
        20 * std::log10(f_vco / reference_noise_f_hz)) / 10);

    result.sources = {{"vco", {}, 0}, {"reference", {}, 0}, {"sampler", {}, 0},
                      {"pump", {}, 0}, {"resistor", {}, 0}};
    for (int i = 0; i < jitter_points; ++i) {
        double f = log_point(jitter_f_low_hz, jitter_f_high_hz, i, jitter_points);
        result.f.push_back(f);
        Complex h = loop.closed(f);
        Complex sensitivity = 1.0 - h;
        double low_pass = std::norm(h);
        double high_pass = std::norm(sensitivity);

        double vco_free = vco_1mhz * std::pow(1e6 / f, 2) * (1 + corner / f) / (1 + corner / 1e6);

        // 4kTR in series with C1, to vtune through the C2 divider, then the VCO
        Complex s(0, two_pi * f);
        Complex divider = (1.0 / (s * c2)) / (r + 1.0 / (s * c1) + 1.0 / (s * c2));
        double resistor_open = 4 * boltzmann * temperature * r *
                               std::norm(two_pi * loop.kvco_hz_per_v * divider / s);

        result.sources[0].psd.push_back(vco_free * high_pass);
        result.sources[1].psd.push_back(reference * low_pass);
        result.sources[2].psd.push_back(params.noise_sampler_v2_hz /
                                        std::pow(params.sampler_amplitude_v, 2) * low_pass);
        // pump noise enters after the pump's own dynamics
        double pump_path = std::norm(loop.pump_dynamics(f));
        result.sources[3].psd.push_back(params.noise_pump_a2_hz / (gm_times_as * gm_times_as) *
                                        low_pass / pump_path);
        result.sources[4].psd.push_back(resistor_open * high_pass);
    }

    double variance = 0;
    for (auto& source : result.sources) {
        double phase_variance = integrate_spectrum(result.f, source.psd);
        source.jitter_s = std::sqrt(phase_variance) / (two_pi * f_vco);
        variance += source.jitter_s * source.jitter_s;
    }
    result.divider_s = params.noise_divider_s_rms;
    result.total_s = std::sqrt(variance + result.divider_s * result.divider_s);
    return result;
}

}  // namespace letdiv

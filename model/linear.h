//------------------------------------------------------------------------------
// linear.h  sampled small-signal loop, bandwidth and phase noise
//------------------------------------------------------------------------------
#pragma once

#include "params.h"
#include "plant.h"

#include <array>
#include <complex>
#include <string>
#include <vector>

namespace letdiv {

using Complex = std::complex<double>;

//------------------------------------------------------------------------------
// lock point and the logic's pump code rule
//------------------------------------------------------------------------------

struct LockPoint {
    int    band = 0;
    double vtune = 0;
    int    gm_code = 0;
    double kvco_hz_per_v = 0;        // local slope at the lock voltage
    double kvco_count_hz_per_v = 0;  // as the logic counts it, taps either side of its tap
};

// K_mid and the code ratio of the shared pump code rule
constexpr double kvco_mid_hz_per_v     = plan::pump_centre_hz_per_v;
constexpr double code_steps_per_octave = plan::pump_steps_per_octave;

int pump_code_for(double kvco_hz_per_v);
double counted_kvco(const Params& params, const VcoTable& vco, int band);
LockPoint lock_point(const Params& params, const VcoTable& vco, int band, double vtune, int code);

//------------------------------------------------------------------------------
// sampled loop: sample to sample over one reference period
//------------------------------------------------------------------------------

class LinearLoop {
public:
    LinearLoop(const Params& params, double kvco_hz_per_v, double gm_s);

    Complex open(double f) const;
    Complex pump_dynamics(double f) const;  // held sample to pump current, unity at DC
    Complex closed(double f) const;
    double  bandwidth_hz() const;
    double  crossover_hz() const;
    double  peaking_db() const;
    std::vector<double> step_response(double start_error_s, int cycles) const;

    double detector_a_per_rad;
    double kvco_hz_per_v;
    double f_vco;

private:
    using Matrix = std::array<std::array<double, 3>, 3>;
    Complex transfer(double f) const;  // c (zI - A)^-1 b

    const Params& params_;
    Matrix a_{};
    std::array<double, 3> b_{};
};

//------------------------------------------------------------------------------
// integrated jitter
//------------------------------------------------------------------------------

// One-sided phase noise in rad^2/Hz, integrated by trapezoids in frequency.
double integrate_spectrum(const std::vector<double>& f, const std::vector<double>& s);

struct JitterSource {
    std::string name;
    std::vector<double> psd;  // rad^2/Hz at the VCO, shaped by the loop
    double jitter_s = 0;
};

struct JitterResult {
    std::vector<double> f;
    std::vector<JitterSource> sources;  // loop-shaped sources
    double divider_s = 0;
    double total_s = 0;
};

// reference taken as -150 dBc/Hz white at 320 MHz
constexpr double reference_noise_dbc_hz = -150;
constexpr double reference_noise_f_hz = 320e6;
constexpr double jitter_f_low_hz = 10e3;
constexpr double jitter_f_high_hz = 40e6;

JitterResult jitter(const Params& params, const LinearLoop& loop);

}  // namespace letdiv

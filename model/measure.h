//------------------------------------------------------------------------------
// measure.h  settling time and worst-case pick of trajectories
//------------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <vector>

namespace letdiv {

struct Trajectory {
    std::vector<double> time;   // s
    std::vector<double> error;  // s
    std::vector<bool>   valid;  // phase error defined (divider released, VCO on)
};

// Mean of the last count valid samples; NaN if there are fewer.
inline double final_value(const Trajectory& trajectory, std::size_t count)
{
    double sum = 0;
    std::size_t found = 0;
    for (std::size_t i = trajectory.error.size(); i-- > 0 && found < count;) {
        if (!trajectory.valid[i])
            return NAN;
        sum += trajectory.error[i];
        ++found;
    }
    return found == count ? sum / count : NAN;
}

// Time from start until the sample after the last one outside final +- band.
// A sample with no phase error counts as outside. NaN if the last sample is
// still outside, so a run that never settles can't pass.
inline double settle_time(const Trajectory& trajectory, double start, double band, std::size_t final_count)
{
    double final = final_value(trajectory, final_count);
    if (std::isnan(final))
        return NAN;
    std::size_t n = trajectory.error.size();
    for (std::size_t i = n; i-- > 0;) {
        bool outside = !trajectory.valid[i] || std::fabs(trajectory.error[i] - final) > band;
        if (outside) {
            if (i + 1 >= n - final_count)
                return NAN;
            return trajectory.time[i + 1] - start;
        }
    }
    return trajectory.time.empty() ? NAN : trajectory.time.front() - start;
}

// Index of the largest value; a NaN counts as the worst.
inline std::size_t worst_index(const std::vector<double>& values)
{
    std::size_t worst = 0;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (std::isnan(values[i]))
            return i;
        if (values[i] > values[worst])
            worst = i;
    }
    return worst;
}

// Index of the value with the least margin to the nearer of two limits, as
// the smaller of value / low and high / value; a NaN counts as the worst.
inline std::size_t least_margin_index(const std::vector<double>& values, double low, double high)
{
    std::size_t worst = 0;
    double least = INFINITY;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (std::isnan(values[i]))
            return i;
        double margin = std::min(values[i] / low, high / values[i]);
        if (margin < least) {
            least = margin;
            worst = i;
        }
    }
    return worst;
}

}  // namespace letdiv

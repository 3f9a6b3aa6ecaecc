//------------------------------------------------------------------------------
// edges.cpp  threshold crossings, time windows and phase wrapping
//------------------------------------------------------------------------------
#include "edges.h"

#include "parse.h"
#include "wrdata.h"

#include <algorithm>
#include <cmath>

Edge parse_edge(const std::string& text)
{
    if (text == "rise")
        return Edge::rise;
    if (text == "fall")
        return Edge::fall;
    throw MeasureError("edge must be rise or fall, not " + text);
}

// a sample exactly at the threshold counts as above it
std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& value,
                              double threshold, Edge edge)
{
    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i) {
        bool was_above = value[i - 1] >= threshold;
        bool is_above = value[i] >= threshold;
        if (was_above == is_above)
            continue;
        if (is_above != (edge == Edge::rise))
            continue;

        double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
        result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return result;
}

Window resolve_window(const WrData& data, std::optional<double> from,
                      std::optional<double> to)
{
    Window window{from.value_or(data.first_time()), to.value_or(data.last_time())};

    // wrdata keeps nine digits, so allow a window end given as the stop time
    double slack = 1e-7 * std::max(std::fabs(data.first_time()), std::fabs(data.last_time()));
    if (window.from < data.first_time() - slack)
        throw MeasureError("window starts at " + format_number(window.from) +
                           " s, before the record at " + format_number(data.first_time()) + " s");
    if (window.to > data.last_time() + slack)
        throw MeasureError("window ends at " + format_number(window.to) +
                           " s, after the record at " + format_number(data.last_time()) + " s");
    window.from = std::max(window.from, data.first_time());
    window.to = std::min(window.to, data.last_time());
    if (window.from >= window.to)
        throw MeasureError("empty window");

    return window;
}

std::vector<double> inside(const std::vector<double>& times, const Window& window)
{
    std::vector<double> result;
    std::copy_if(times.begin(), times.end(), std::back_inserter(result),
                 [&](double t) { return window.contains(t); });
    return result;
}

double wrap(double value, double centre, double period)
{
    return value - period * std::floor((value - centre + period / 2) / period);
}

//------------------------------------------------------------------------------
// commands.cpp  the five measurements of letdiv-measure
//------------------------------------------------------------------------------
#include "commands.h"

#include "edges.h"
#include "options.h"
#include "parse.h"
#include "wrdata.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>

namespace {

constexpr double picoseconds = 1e12;
constexpr double microseconds = 1e6;
constexpr double strobe_step = 62.5e-12;
constexpr long strobe_codes = 10;

//------------------------------------------------------------------------------
// figure formatting
//------------------------------------------------------------------------------

std::string fixed(double value, int decimals)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    std::string result = text;

    // avoid printing -0.000 for a value that rounds to zero
    if (result.find_first_not_of("-0.") == std::string::npos && result[0] == '-')
        result.erase(0, 1);
    return result;
}

std::string count(std::size_t value)
{
    return std::to_string(value);
}

double mean(const std::vector<double>& values)
{
    double sum = 0;
    for (double value : values)
        sum += value;
    return sum / values.size();
}

//------------------------------------------------------------------------------
// strobe code windows
//------------------------------------------------------------------------------

struct CodeWindow {
    long code;
    Window window;
};

std::vector<CodeWindow> read_codes(const std::string& path, const WrData& data)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open code file " + path);

    std::vector<CodeWindow> codes;
    std::set<long> seen;
    std::string line;
    long line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty() || fields[0][0] == '#')
            continue;

        std::string where = path + " line " + std::to_string(line_number);
        long code = 0;
        double from = 0;
        double to = 0;
        if (fields.size() != 3 || !parse_integer(fields[0], code) ||
            !parse_number(fields[1], from) || !parse_number(fields[2], to))
            throw MeasureError(where + ": expected k t_from t_to");
        if (code < 0 || code >= strobe_codes)
            throw MeasureError(where + ": code " + fields[0] + " is outside 0 to 9");

        // one window a code, because the figure names carry only the code
        if (!seen.insert(code).second)
            throw MeasureError(where + ": code " + fields[0] + " listed twice");

        codes.push_back({code, resolve_window(data, from, to)});
    }

    if (codes.empty())
        throw MeasureError("code file " + path + " lists no codes");
    return codes;
}

}  // namespace

//------------------------------------------------------------------------------
// duty
//------------------------------------------------------------------------------

Figures measure_duty(const std::vector<std::string>& arguments)
{
    Options options(arguments, {"signal", "threshold", "from", "to"});
    std::string signal = options.text("signal");
    double threshold = options.number("threshold");

    WrData data(options.file(), {signal});
    Window window = resolve_window(data, options.optional_number("from"),
                                   options.optional_number("to"));

    const std::vector<double>& value = data.column(signal);
    std::vector<double> rises = inside(crossings(data.time(), value, threshold, Edge::rise), window);
    std::vector<double> falls = crossings(data.time(), value, threshold, Edge::fall);
    if (rises.size() < 2)
        throw MeasureError(signal + " has " + count(rises.size()) +
                           " rising edges in the window, a whole period needs 2");

    // one duty a period
    std::vector<double> duties;
    for (std::size_t i = 0; i + 1 < rises.size(); ++i) {
        auto fall = std::lower_bound(falls.begin(), falls.end(), rises[i]);
        if (fall == falls.end() || *fall > rises[i + 1])
            throw MeasureError("crossings of " + signal + " do not alternate");
        duties.push_back((*fall - rises[i]) / (rises[i + 1] - rises[i]));
    }

    std::size_t cycles = duties.size();
    double period = (rises.back() - rises.front()) / cycles;
    auto [lowest, highest] = std::minmax_element(duties.begin(), duties.end());

    return {
        {"duty_pct",     fixed(100 * mean(duties), 4)},
        {"duty_min_pct", fixed(100 * *lowest, 4)},
        {"duty_max_pct", fixed(100 * *highest, 4)},
        {"period_ps",    fixed(period * picoseconds, 3)},
        {"cycles",       count(cycles)},
    };
}

//------------------------------------------------------------------------------
// strobe
//------------------------------------------------------------------------------

Figures measure_strobe(const std::vector<std::string>& arguments)
{
    Options options(arguments, {"clock", "strobe", "threshold", "period", "codes"});
    std::string clock = options.text("clock");
    std::string strobe = options.text("strobe");
    double threshold = options.number("threshold");
    double period = options.number("period");
    if (period <= 0)
        throw MeasureError("--period must be positive");

    WrData data(options.file(), {clock, strobe});
    std::vector<CodeWindow> codes = read_codes(options.text("codes"), data);

    std::vector<double> clock_rises = crossings(data.time(), data.column(clock), threshold, Edge::rise);
    std::vector<double> strobe_rises = crossings(data.time(), data.column(strobe), threshold, Edge::rise);

    Figures figures;
    double worst_error = -1;
    long worst_code = 0;
    for (const CodeWindow& entry : codes) {
        double nominal = entry.code * strobe_step;
        std::string suffix = "_k" + std::to_string(entry.code);

        std::vector<double> edges = inside(strobe_rises, entry.window);
        if (edges.size() < 2)
            throw MeasureError(strobe + " has " + count(edges.size()) +
                               " rising edges in the window of code " + std::to_string(entry.code) +
                               ", need 2");

        std::vector<double> delays;
        for (double edge : edges) {
            auto next_clock = std::upper_bound(clock_rises.begin(), clock_rises.end(), edge);
            if (next_clock == clock_rises.begin())
                throw MeasureError("no rising edge of " + clock + " before the strobe edge at " +
                                   format_number(edge) + " s");

            // a stopped clock would otherwise wrap into a plausible delay
            double latest_clock = *(next_clock - 1);
            if (edge - latest_clock > 1.5 * period)
                throw MeasureError(clock + " has no rising edge within 1.5 periods before the strobe edge at " +
                                   format_number(edge) + " s");

            delays.push_back(wrap(edge - latest_clock, nominal, period));
        }

        double delay = mean(delays);
        double error = delay - nominal;
        figures.push_back({"delay_ps" + suffix, fixed(delay * picoseconds, 3)});
        figures.push_back({"error_ps" + suffix, fixed(error * picoseconds, 3)});

        if (std::fabs(error) > worst_error) {
            worst_error = std::fabs(error);
            worst_code = entry.code;
        }
    }

    figures.push_back({"strobe_error_ps",   fixed(worst_error * picoseconds, 3)});
    figures.push_back({"strobe_worst_code", std::to_string(worst_code)});
    return figures;
}

//------------------------------------------------------------------------------
// phase
//------------------------------------------------------------------------------

Figures measure_phase(const std::vector<std::string>& arguments)
{
    Options options(arguments, {"ref", "ref-threshold", "edge", "vco-p", "vco-n",
                                "vco-period", "from", "window", "settle", "csv"});
    std::string ref = options.text("ref");
    double ref_threshold = options.number("ref-threshold");
    Edge edge = parse_edge(options.text("edge"));
    std::string vco_p = options.text("vco-p");
    std::string vco_n = options.text("vco-n");
    double vco_period = options.number("vco-period");
    std::size_t window = options.positive_integer("window", 40);
    std::size_t settle = options.positive_integer("settle", 8);
    std::optional<std::string> csv = options.optional_text("csv");
    std::optional<double> from = options.optional_number("from");
    if (vco_period <= 0)
        throw MeasureError("--vco-period must be positive");
    if (window < 2)
        throw MeasureError("--window needs at least 2 samples for the drift fit");

    WrData data(options.file(), {ref, vco_p, vco_n});

    // rising zero crossings of the differential VCO
    const std::vector<double>& positive = data.column(vco_p);
    const std::vector<double>& negative = data.column(vco_n);
    std::vector<double> difference(positive.size());
    for (std::size_t i = 0; i < positive.size(); ++i)
        difference[i] = positive[i] - negative[i];
    std::vector<double> zeros = crossings(data.time(), difference, 0.0, Edge::rise);

    // one sample a reference edge
    std::vector<double> ref_edges = crossings(data.time(), data.column(ref), ref_threshold, edge);
    std::vector<double> times;
    std::vector<double> phases;
    for (double instant : ref_edges) {
        // The loop is open before --from, so those edges are no samples.
        if (from && instant < *from)
            continue;

        // Edges without a VCO crossing on both sides are skipped, because the
        // nearest crossing there is unknown (record start, VCO not yet running).
        auto after = std::lower_bound(zeros.begin(), zeros.end(), instant);
        if (after == zeros.begin() || after == zeros.end())
            continue;

        double later = *after - instant;
        double earlier = *(after - 1) - instant;
        double nearest = later < -earlier ? later : earlier;
        times.push_back(instant);
        phases.push_back(wrap(nearest, 0.0, vco_period) * picoseconds);
    }

    std::size_t samples = phases.size();
    if (samples < window || samples < settle)
        throw MeasureError(count(samples) + " phase samples, --window " + count(window) +
                           " and --settle " + count(settle) + " need more");

    // settled phase and the lock window
    std::vector<double> last(phases.end() - settle, phases.end());
    double final_phase = mean(last);
    double start_error = std::fabs(phases.front() - final_phase);

    std::size_t first = samples - window;
    double lock_error = 0;
    for (std::size_t i = first; i < samples; ++i)
        lock_error = std::max(lock_error, std::fabs(phases[i] - final_phase));

    // least-squares drift over the lock window
    std::vector<double> x;
    std::vector<double> y(phases.begin() + first, phases.end());
    for (std::size_t i = first; i < samples; ++i)
        x.push_back((times[i] - times[first]) * microseconds);
    double x_mean = mean(x);
    double y_mean = mean(y);
    double sxy = 0;
    double sxx = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        sxy += (x[i] - x_mean) * (y[i] - y_mean);
        sxx += (x[i] - x_mean) * (x[i] - x_mean);
    }
    if (sxx <= 0)
        throw MeasureError("reference edges in the lock window share one time");
    double drift = sxy / sxx;

    if (csv) {
        std::ofstream out(*csv);
        out << "time_s,phase_ps\n";
        for (std::size_t i = 0; i < samples; ++i)
            out << format_number(times[i]) << ',' << fixed(phases[i], 4) << '\n';
        out.close();
        if (!out)
            throw MeasureError("cannot write " + *csv);
    }

    return {
        {"samples",         count(samples)},
        {"start_error_ps",  fixed(start_error, 3)},
        {"final_phase_ps",  fixed(final_phase, 3)},
        {"lock_error_ps",   fixed(lock_error, 3)},
        {"drift_ps_per_us", fixed(drift, 4)},
    };
}

//------------------------------------------------------------------------------
// delay
//------------------------------------------------------------------------------

Figures measure_delay(const std::vector<std::string>& arguments)
{
    Options options(arguments, {"from-signal", "from-edge", "to-signal", "to-edge",
                                "threshold", "to-threshold", "from", "to"});
    std::string from_signal = options.text("from-signal");
    std::string to_signal = options.text("to-signal");
    Edge from_edge = parse_edge(options.text("from-edge"));
    Edge to_edge = parse_edge(options.text("to-edge"));
    double threshold = options.number("threshold");
    double to_threshold = options.optional_number("to-threshold").value_or(threshold);

    WrData data(options.file(), {from_signal, to_signal});
    Window window = resolve_window(data, options.optional_number("from"),
                                   options.optional_number("to"));

    std::vector<double> starts = inside(crossings(data.time(), data.column(from_signal),
                                                  threshold, from_edge), window);
    std::vector<double> ends = crossings(data.time(), data.column(to_signal), to_threshold, to_edge);

    // a start after the last end of the record has nothing to pair with
    std::vector<double> delays;
    for (double start : starts) {
        auto end = std::upper_bound(ends.begin(), ends.end(), start);
        if (end != ends.end())
            delays.push_back(*end - start);
    }
    if (delays.empty())
        throw MeasureError("no " + from_signal + " edge in the window is followed by a " +
                           to_signal + " edge");

    auto [shortest, longest] = std::minmax_element(delays.begin(), delays.end());
    return {
        {"delay_min_ps",  fixed(*shortest * picoseconds, 3)},
        {"delay_max_ps",  fixed(*longest * picoseconds, 3)},
        {"delay_mean_ps", fixed(mean(delays) * picoseconds, 3)},
        {"count",         count(delays.size())},
    };
}

//------------------------------------------------------------------------------
// average
//------------------------------------------------------------------------------

Figures measure_average(const std::vector<std::string>& arguments)
{
    Options options(arguments, {"signal", "from", "to"});
    std::string signal = options.text("signal");

    WrData data(options.file(), {signal});
    Window window = resolve_window(data, options.optional_number("from"),
                                   options.optional_number("to"));

    // trapezoids, cut at the window ends
    const std::vector<double>& time = data.time();
    const std::vector<double>& value = data.column(signal);
    double area = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double begin = std::max(time[i - 1], window.from);
        double end = std::min(time[i], window.to);
        if (end <= begin)
            continue;

        double slope = (value[i] - value[i - 1]) / (time[i] - time[i - 1]);
        double at_begin = value[i - 1] + slope * (begin - time[i - 1]);
        double at_end = value[i - 1] + slope * (end - time[i - 1]);
        area += 0.5 * (at_begin + at_end) * (end - begin);
    }

    return {
        {"average", format_number(area / (window.to - window.from))},
    };
}

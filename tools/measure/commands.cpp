//------------------------------------------------------------------------------
// commands.cpp  the measurements of letdiv-measure
//------------------------------------------------------------------------------
#include "commands.h"

#include "edges.h"
#include "options.h"
#include "parse.h"
#include "wrdata.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <array>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace {

constexpr double pi = 3.14159265358979323846;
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

// trapezoids, cut at the window ends
double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    double from, double to)
{
    double area = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double begin = std::max(time[i - 1], from);
        double end = std::min(time[i], to);
        if (end <= begin)
            continue;

        double slope = (value[i] - value[i - 1]) / (time[i] - time[i - 1]);
        double at_begin = value[i - 1] + slope * (begin - time[i - 1]);
        double at_end = value[i - 1] + slope * (end - time[i - 1]);
        area += 0.5 * (at_begin + at_end) * (end - begin);
    }
    return area / (to - from);
}

//------------------------------------------------------------------------------
// VCO phase at reference edges
//------------------------------------------------------------------------------

struct PhaseSamples {
    std::vector<double> times;
    std::vector<double> phases;
};

// Phase of the nearest rising zero crossing of the differential VCO at each
// reference edge, wrapped into one VCO period around centre.
PhaseSamples phase_samples(const WrData& data, const std::vector<double>& ref_edges,
                           const std::string& vco_p, const std::string& vco_n,
                           double vco_period, double centre, std::optional<double> from)
{
    const std::vector<double>& positive = data.column(vco_p);
    const std::vector<double>& negative = data.column(vco_n);
    std::vector<double> difference(positive.size());
    for (std::size_t i = 0; i < positive.size(); ++i)
        difference[i] = positive[i] - negative[i];
    std::vector<double> zeros = crossings(data.time(), difference, 0.0, Edge::rise);

    PhaseSamples samples;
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
        samples.times.push_back(instant);
        samples.phases.push_back(wrap(nearest, centre, vco_period));
    }
    return samples;
}

//------------------------------------------------------------------------------
// small dense least squares
//------------------------------------------------------------------------------

// Solves the normal equations of rows x coefficients = targets by Gaussian
// elimination with partial pivoting. A pivot below 1e-12 of the largest
// diagonal term means the columns are not independent.
template <std::size_t N>
std::array<double, N> least_squares(const std::vector<std::array<double, N>>& rows,
                                    const std::vector<double>& targets)
{
    std::array<std::array<double, N + 1>, N> system{};
    for (std::size_t r = 0; r < rows.size(); ++r) {
        for (std::size_t i = 0; i < N; ++i) {
            for (std::size_t j = 0; j < N; ++j)
                system[i][j] += rows[r][i] * rows[r][j];
            system[i][N] += rows[r][i] * targets[r];
        }
    }

    double scale = 0;
    for (std::size_t i = 0; i < N; ++i)
        scale = std::max(scale, std::fabs(system[i][i]));

    for (std::size_t column = 0; column < N; ++column) {
        std::size_t pivot = column;
        for (std::size_t i = column + 1; i < N; ++i) {
            if (std::fabs(system[i][column]) > std::fabs(system[pivot][column]))
                pivot = i;
        }
        if (!(std::fabs(system[pivot][column]) > 1e-12 * scale))
            throw MeasureError("the fit's columns are not independent");
        std::swap(system[column], system[pivot]);
        for (std::size_t i = 0; i < N; ++i) {
            if (i == column)
                continue;
            double factor = system[i][column] / system[column][column];
            for (std::size_t j = column; j <= N; ++j)
                system[i][j] -= factor * system[column][j];
        }
    }

    std::array<double, N> solution{};
    for (std::size_t i = 0; i < N; ++i)
        solution[i] = system[i][N] / system[i][i];
    return solution;
}

//------------------------------------------------------------------------------
// comma-separated tables
//------------------------------------------------------------------------------

std::vector<std::string> split_commas(const std::string& line)
{
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

// One named column of a CSV file with a header row. Every field of every row
// must be a number, so a garbled row anywhere fails.
std::vector<double> read_csv_column(const std::string& path, const std::string& name)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    std::string line;
    if (!std::getline(file, line))
        throw MeasureError(path + " is empty");
    if (!line.empty() && line.back() == '\r')
        line.pop_back();
    std::vector<std::string> header = split_commas(line);
    auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end())
        throw MeasureError(path + ": no column " + name);
    if (std::count(header.begin(), header.end(), name) > 1)
        throw MeasureError(path + ": column " + name + " appears twice");
    std::size_t index = found - header.begin();

    std::vector<double> values;
    long line_number = 1;
    while (std::getline(file, line)) {
        ++line_number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty())
            continue;

        std::string where = path + " line " + std::to_string(line_number);
        std::vector<std::string> fields = split_commas(line);
        if (fields.size() != header.size())
            throw MeasureError(where + ": " + std::to_string(fields.size()) +
                               " fields, header has " + std::to_string(header.size()));
        double value = 0;
        for (const std::string& field : fields) {
            if (!parse_number(field, value))
                throw MeasureError(where + ": field " + field + " is not a number");
        }
        parse_number(fields[index], value);
        values.push_back(value);
    }
    return values;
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
        {"first_rise_s", format_number(rises.front())},
        {"last_rise_s",  format_number(rises.back())},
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

// Least-squares slope of phases[first, last) against their sample times, in
// ps/us.
static double least_squares_drift(const std::vector<double>& times, const std::vector<double>& phases,
                           std::size_t first, std::size_t last)
{
    std::vector<double> x;
    std::vector<double> y(phases.begin() + first, phases.begin() + last);
    for (std::size_t i = first; i < last; ++i)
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
    return sxy / sxx;
}

Figures measure_phase(const std::vector<std::string>& arguments)
{
    Options options(arguments, {"ref", "ref-threshold", "edge", "vco-p", "vco-n",
                                "vco-period", "centre", "from", "window", "settle", "csv"});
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
    double centre = options.optional_number("centre").value_or(0);
    if (vco_period <= 0)
        throw MeasureError("--vco-period must be positive");
    if (window < 2)
        throw MeasureError("--window needs at least 2 samples for the drift fit");

    WrData data(options.file(), {ref, vco_p, vco_n});
    std::vector<double> ref_edges = crossings(data.time(), data.column(ref), ref_threshold, edge);
    PhaseSamples found = phase_samples(data, ref_edges, vco_p, vco_n, vco_period, centre, from);
    const std::vector<double>& times = found.times;
    std::vector<double> phases;
    for (double phase : found.phases)
        phases.push_back(phase * picoseconds);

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

    // least-squares drift over the lock window, and over the window before it
    // where the run is long enough, so that a ringing tail can be told from a
    // settled one
    double drift = least_squares_drift(times, phases, first, samples);
    std::optional<double> prior_drift;
    if (samples >= 2 * window)
        prior_drift = least_squares_drift(times, phases, first - window, first);

    if (csv) {
        std::ofstream out(*csv);
        out << "time_s,phase_ps\n";
        for (std::size_t i = 0; i < samples; ++i)
            out << format_number(times[i]) << ',' << fixed(phases[i], 4) << '\n';
        out.close();
        if (!out)
            throw MeasureError("cannot write " + *csv);
    }

    Figures figures = {
        {"samples",         count(samples)},
        {"first_phase_ps",  fixed(phases.front(), 3)},
        {"start_error_ps",  fixed(start_error, 3)},
        {"final_phase_ps",  fixed(final_phase, 3)},
        {"lock_error_ps",   fixed(lock_error, 3)},
        {"drift_ps_per_us", fixed(drift, 4)},
        {"end_drift_ps_per_us", fixed(std::fabs(drift), 4)},
    };
    if (prior_drift)
        figures.push_back({"prior_drift_ps_per_us", fixed(*prior_drift, 4)});
    return figures;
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

    double average = time_average(data.time(), data.column(signal), window.from, window.to);
    return {
        {"average", format_number(average)},
    };
}

//------------------------------------------------------------------------------
// lockpoint
//------------------------------------------------------------------------------

// The record is a run whose VCO slides against the reference, so each sampling
// edge sees another phase. The pump's inputs share charge with the hold
// capacitors, so the value held through cycle k is
//   g[k] = carry g[k-1] + a sin(x[k]) + b cos(x[k]) + c,   x = 2 pi phase / T,
// which is linear in carry, a, b and c. The lock point is the zero of the
// steady held value on the slope that the loop's sign makes stable.
Figures measure_lockpoint(const std::vector<std::string>& arguments)
{
    Options options(arguments, {"ref", "ref-threshold", "edge", "vco-p", "vco-n", "vco-period",
                                "held-p", "held-n", "slope", "from"});
    std::string ref = options.text("ref");
    double ref_threshold = options.number("ref-threshold");
    Edge edge = parse_edge(options.text("edge"));
    std::string vco_p = options.text("vco-p");
    std::string vco_n = options.text("vco-n");
    double vco_period = options.number("vco-period");
    std::string held_p = options.text("held-p");
    std::string held_n = options.text("held-n");
    Edge slope = parse_edge(options.text("slope"));
    std::optional<double> from = options.optional_number("from");
    if (vco_period <= 0)
        throw MeasureError("--vco-period must be positive");

    WrData data(options.file(), {ref, vco_p, vco_n, held_p, held_n});
    Edge other = edge == Edge::rise ? Edge::fall : Edge::rise;
    std::vector<double> sampling = crossings(data.time(), data.column(ref), ref_threshold, edge);
    std::vector<double> releases = crossings(data.time(), data.column(ref), ref_threshold, other);
    PhaseSamples found = phase_samples(data, sampling, vco_p, vco_n, vco_period, 0.0, from);

    std::vector<double> difference(data.time().size());
    for (std::size_t i = 0; i < difference.size(); ++i)
        difference[i] = data.column(held_p)[i] - data.column(held_n)[i];

    // held value: middle half of the time from the sampling edge to the next
    // opposite edge, after the charge sharing and before the next track
    std::vector<double> phases;
    std::vector<double> held;
    for (std::size_t k = 0; k < found.times.size(); ++k) {
        double edge_time = found.times[k];
        auto release = std::upper_bound(releases.begin(), releases.end(), edge_time);
        if (release == releases.end())
            break;
        double span = *release - edge_time;
        phases.push_back(found.phases[k]);
        held.push_back(time_average(data.time(), difference, edge_time + 0.25 * span,
                                    edge_time + 0.75 * span));
    }

    constexpr std::size_t least_samples = 6;
    if (held.size() < least_samples)
        throw MeasureError(count(held.size()) + " held samples, the fit needs " +
                           count(least_samples));

    std::vector<std::array<double, 4>> rows;
    std::vector<double> targets;
    for (std::size_t k = 1; k < held.size(); ++k) {
        double x = 2 * pi * phases[k] / vco_period;
        rows.push_back({held[k - 1], std::sin(x), std::cos(x), 1.0});
        targets.push_back(held[k]);
    }
    auto [carry, a, b, c] = least_squares<4>(rows, targets);

    double residual = 0;
    for (std::size_t r = 0; r < rows.size(); ++r) {
        double fitted = carry * rows[r][0] + a * rows[r][1] + b * rows[r][2] + c;
        residual += (fitted - targets[r]) * (fitted - targets[r]);
    }
    residual = std::sqrt(residual / rows.size());

    if (!(carry >= 0 && carry < 1))
        throw MeasureError("held values carry " + format_number(carry) +
                           " of the previous cycle, outside 0 to 1");
    double swing = std::hypot(a, b);
    double amplitude = swing / (1 - carry);
    double offset = c / (1 - carry);
    if (residual > 0.25 * swing)
        throw MeasureError("held values do not follow a sine of the phase (residual " +
                           format_number(residual) + " V against " + format_number(swing) + " V)");
    if (std::fabs(c) >= swing)
        throw MeasureError("held offset " + format_number(offset) + " V exceeds the amplitude " +
                           format_number(amplitude) + " V, so the held value has no zero");

    // a sin x + b cos x = swing sin(x + angle); the zero on the rising slope
    // has cos(x + angle) > 0, the one on the falling slope cos < 0
    double angle = std::atan2(b, a);
    double root = std::asin(-c / swing);
    double x = slope == Edge::rise ? root - angle : pi - root - angle;
    double lock_phase = wrap(x * vco_period / (2 * pi), 0.0, vco_period);

    return {
        {"lock_phase_ps",    fixed(lock_phase * picoseconds, 3)},
        {"held_amplitude_v", format_number(amplitude)},
        {"held_offset_v",    format_number(offset)},
        {"held_carry",       fixed(carry, 4)},
        {"fit_residual_v",   format_number(residual)},
        {"samples",          count(held.size())},
    };
}

//------------------------------------------------------------------------------
// compare
//------------------------------------------------------------------------------

// Two phase trajectories, one row a reference cycle from the same start, each
// taken as its error from its own settled value (the mean of its last --settle
// rows over the compared length). The model may count phase error with the
// opposite sign, which --model-sign -1 undoes.
Figures measure_compare(const std::vector<std::string>& arguments)
{
    Options options(arguments, {"column", "model", "model-column", "model-sign", "settle"});
    std::string column = options.text("column");
    std::string model_path = options.text("model");
    std::string model_column = options.text("model-column");
    std::size_t settle = options.positive_integer("settle", 8);
    double sign = options.optional_number("model-sign").value_or(1);
    if (sign != 1 && sign != -1)
        throw MeasureError("--model-sign must be 1 or -1");

    std::vector<double> run = read_csv_column(options.file(), column);
    std::vector<double> model = read_csv_column(model_path, model_column);
    std::size_t rows = run.size();
    if (rows < 2 * settle)
        throw MeasureError(options.file() + " has " + count(rows) + " rows, --settle " +
                           count(settle) + " needs " + count(2 * settle));
    if (model.size() < rows)
        throw MeasureError(model_path + " has " + count(model.size()) + " rows, fewer than the " +
                           count(rows) + " of " + options.file());

    double run_final = mean(std::vector<double>(run.begin() + rows - settle, run.begin() + rows));
    double model_final = mean(std::vector<double>(model.begin() + rows - settle, model.begin() + rows));
    double start = run.front() - run_final;
    double model_start = sign * (model.front() - model_final);
    if (std::fabs(start) < 0.1)
        throw MeasureError("the run starts " + fixed(start, 3) +
                           " from its settled value, too little to scale by");

    double worst = -1;
    std::size_t worst_row = 0;
    for (std::size_t k = 0; k < rows; ++k) {
        double difference = std::fabs((run[k] - run_final) - sign * (model[k] - model_final));
        if (difference > worst) {
            worst = difference;
            worst_row = k;
        }
    }

    return {
        {"model_error_pct",   fixed(100 * worst / std::fabs(start), 3)},
        {"worst_difference",  fixed(worst, 4)},
        {"worst_row",         count(worst_row)},
        {"run_start_error",   fixed(start, 4)},
        {"model_start_error", fixed(model_start, 4)},
        {"compared_rows",     count(rows)},
    };
}

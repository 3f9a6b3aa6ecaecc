//------------------------------------------------------------------------------
// test_measure.cpp  known-answer and bad-input tests of letdiv-measure
//------------------------------------------------------------------------------
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double pi = 3.14159265358979323846;

std::string measure_binary;
std::string scratch;

//------------------------------------------------------------------------------
// waveforms
//------------------------------------------------------------------------------

// Square wave from alternating edge centres, the first one rising, with
// linear transitions that cross the mid level exactly at each centre.
struct EdgeTrain {
    std::vector<double> edges;
    double low;
    double high;
    double transition;

    double operator()(double t) const
    {
        auto next = std::upper_bound(edges.begin(), edges.end(), t + transition / 2);
        if (next == edges.begin())
            return low;

        std::size_t index = next - edges.begin() - 1;
        bool rising = index % 2 == 0;
        double offset = t - edges[index];
        if (offset >= transition / 2)
            return rising ? high : low;

        double fraction = 0.5 + offset / transition;
        return rising ? low + (high - low) * fraction : high - (high - low) * fraction;
    }
};

// one rise and fall a cycle, high for duty x period
std::vector<double> clock_edges(double first_rise, double period, const std::vector<double>& duties)
{
    std::vector<double> edges;
    for (std::size_t i = 0; i < duties.size(); ++i) {
        double rise = first_rise + i * period;
        edges.push_back(rise);
        edges.push_back(rise + duties[i] * period);
    }
    return edges;
}

EdgeTrain cmos(const std::vector<double>& edges)
{
    return {edges, 0.0, 1.2, 20 * ps};
}

struct Column {
    std::string name;
    std::function<double(double)> value;
};

std::vector<double> uniform_times(double end, double step)
{
    std::vector<double> times;
    long points = std::lround(end / step);
    for (long i = 0; i <= points; ++i)
        times.push_back(i * step);
    return times;
}

// same layout as ngspice wrdata with wr_singlescale and wr_vecnames
std::string write_wrdata(const std::string& name, const std::vector<double>& times,
                         const std::vector<Column>& columns)
{
    std::string path = scratch + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, " %-15s", "time");
    for (const Column& column : columns)
        std::fprintf(file, " %-15s", column.name.c_str());
    std::fprintf(file, " \n");
    for (double t : times) {
        std::fprintf(file, " %.8e ", t);
        for (const Column& column : columns)
            std::fprintf(file, " %.8e ", column.value(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path;
}

std::string seconds(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9e", value);
    return text;
}

std::string write_text(const std::string& name, const std::string& text)
{
    std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

std::vector<std::string> read_lines(const std::string& path)
{
    std::vector<std::string> lines;
    std::ifstream file(path);
    std::string line;
    while (std::getline(file, line))
        lines.push_back(line);
    return lines;
}

// copy of a file with one line replaced
std::string with_line(const std::string& source, const std::string& name,
                      std::size_t index, const std::string& replacement)
{
    std::vector<std::string> lines = read_lines(source);
    lines.at(index) = replacement;
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return write_text(name, text);
}

//------------------------------------------------------------------------------
// running the tool
//------------------------------------------------------------------------------

struct Result {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
    bool well_formed = true;
};

std::string quoted(const std::string& text)
{
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

Result run(const std::vector<std::string>& arguments)
{
    std::string err_path = scratch + "/stderr.txt";
    std::string command = quoted(measure_binary);
    for (const std::string& argument : arguments)
        command += " " + quoted(argument);
    command += " 2>" + quoted(err_path);

    Result result;
    std::FILE* pipe = popen(command.c_str(), "r");
    char buffer[4096];
    std::size_t read;
    while ((read = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        result.out.append(buffer, read);
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::ifstream err(err_path);
    std::stringstream text;
    text << err.rdbuf();
    result.err = text.str();
    while (!result.err.empty() && result.err.back() == '\n')
        result.err.pop_back();

    // every stdout line must be name = number
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name;
        std::string equals;
        double value = 0;
        std::string rest;
        if (fields >> name >> equals >> value && equals == "=" && !(fields >> rest))
            result.figures[name] = value;
        else
            result.well_formed = false;
    }
    return result;
}

//------------------------------------------------------------------------------
// checking
//------------------------------------------------------------------------------

int passed = 0;
int failed = 0;

class Case {
public:
    explicit Case(const std::string& name) : name_(name) {}

    void succeeds(const Result& result)
    {
        if ((result.status != 0 || !result.well_formed) && !run_failed_) {
            run_failed_ = true;
            problem("exit " + std::to_string(result.status) + ", stderr: " + result.err);
        }
    }

    void near(const Result& result, const std::string& figure, double expected, double tolerance)
    {
        succeeds(result);
        auto found = result.figures.find(figure);
        if (found == result.figures.end()) {
            if (!run_failed_)
                problem(figure + " not printed");
            return;
        }
        if (!(std::fabs(found->second - expected) <= tolerance)) {
            char text[160];
            std::snprintf(text, sizeof text, "%s = %.6g, expected %.6g +- %.3g", figure.c_str(),
                          found->second, expected, tolerance);
            problem(text);
        }
    }

    void fails(const Result& result)
    {
        if (result.status != 2)
            problem("exit " + std::to_string(result.status) + ", expected 2");
        if (!result.out.empty())
            problem("printed: " + result.out);
        if (result.err.empty())
            problem("no message on stderr");
    }

    void check(bool condition, const std::string& what)
    {
        if (!condition)
            problem(what);
    }

    void finish()
    {
        if (problems_.empty()) {
            std::printf("PASS measure: %s\n", name_.c_str());
            ++passed;
        } else {
            std::printf("FAIL measure: %s: %s\n", name_.c_str(), problems_.c_str());
            ++failed;
        }
    }

private:
    void problem(const std::string& text)
    {
        if (!problems_.empty())
            problems_ += "; ";
        problems_ += text;
    }

    std::string name_;
    std::string problems_;
    bool run_failed_ = false;
};

void expect_failure(const std::string& name, const std::vector<std::string>& arguments)
{
    Case test(name);
    test.fails(run(arguments));
    test.finish();
}

//------------------------------------------------------------------------------
// duty
//------------------------------------------------------------------------------

constexpr double clock_period = 625 * ps;
constexpr double duty_first_rise = 50 * ps;
constexpr int duty_cycles = 40;

double duty_rise(int cycle)
{
    return duty_first_rise + cycle * clock_period;
}

std::string duty_file(const std::string& name, std::vector<double> duties)
{
    EdgeTrain clock = cmos(clock_edges(duty_first_rise, clock_period, duties));
    return write_wrdata(name, uniform_times(duty_cycles * clock_period, 1 * ps),
                        {{"v(clk_out)", clock}});
}

std::string test_duty()
{
    std::string steady = duty_file("duty_47.txt", std::vector<double>(duty_cycles, 0.47));
    std::vector<std::string> whole = {"duty", steady, "--signal", "v(clk_out)", "--threshold", "0.6"};

    {
        Case test("duty of a 1.6 GHz clock with 47% duty reads 47.0");
        Result result = run(whole);
        test.near(result, "duty_pct", 47.0, 0.01);
        test.near(result, "duty_min_pct", 47.0, 0.01);
        test.near(result, "duty_max_pct", 47.0, 0.01);
        test.near(result, "period_ps", 625.0, 0.01);
        test.near(result, "cycles", 39, 0);
        test.finish();
    }

    std::string from = seconds(duty_rise(5) - 100 * ps);
    std::string to = seconds(duty_rise(15) + 100 * ps);
    {
        Case test("duty counts only whole periods inside --from and --to");
        Result result = run({"duty", steady, "--signal", "v(clk_out)", "--threshold", "0.6",
                             "--from", from, "--to", to});
        test.near(result, "cycles", 10, 0);
        test.near(result, "duty_pct", 47.0, 0.01);
        test.near(result, "first_rise_s", duty_rise(5), 1e-15);
        test.near(result, "last_rise_s", duty_rise(15), 1e-15);
        test.finish();
    }

    // one short and one long cycle, in both orders
    for (bool short_first : {true, false}) {
        std::vector<double> duties(duty_cycles, 0.47);
        duties[3] = short_first ? 0.44 : 0.51;
        duties[30] = short_first ? 0.51 : 0.44;
        std::string path = duty_file(short_first ? "duty_short_first.txt" : "duty_long_first.txt", duties);

        Case test(std::string("duty min and max with the ") + (short_first ? "short" : "long") +
                  " cycle early");
        Result result = run({"duty", path, "--signal", "v(clk_out)", "--threshold", "0.6"});
        test.near(result, "duty_min_pct", 44.0, 0.01);
        test.near(result, "duty_max_pct", 51.0, 0.01);
        test.near(result, "duty_pct", (37 * 47.0 + 44.0 + 51.0) / 39, 0.01);
        test.finish();

        Case window(std::string("duty window leaves out the ") + (short_first ? "short" : "long") +
                    " cycle before it and the other after it");
        result = run({"duty", path, "--signal", "v(clk_out)", "--threshold", "0.6",
                      "--from", from, "--to", to});
        window.near(result, "duty_min_pct", 47.0, 0.01);
        window.near(result, "duty_max_pct", 47.0, 0.01);
        window.finish();
    }

    return steady;
}

//------------------------------------------------------------------------------
// bad input, shown on the duty command
//------------------------------------------------------------------------------

void test_bad_input(const std::string& good)
{
    auto duty = [](const std::string& path) {
        return std::vector<std::string>{"duty", path, "--signal", "v(clk_out)", "--threshold", "0.6"};
    };

    expect_failure("missing file fails", duty(scratch + "/no_such_file.txt"));
    expect_failure("missing column fails",
                   {"duty", good, "--signal", "v(clk_in)", "--threshold", "0.6"});

    // line 500 holds the 499 ps point
    std::string time_field = " 4.99000000e-10";
    expect_failure("non-numeric field fails",
                   duty(with_line(good, "bad_field.txt", 500, time_field + "  0.6x")));
    expect_failure("row with a missing field fails",
                   duty(with_line(good, "short_row.txt", 500, time_field)));
    expect_failure("nan field fails",
                   duty(with_line(good, "nan_field.txt", 500, time_field + "  nan")));
    expect_failure("time going backwards fails",
                   duty(with_line(good, "backwards.txt", 500, " 1.00000000e-12  0.0")));
    expect_failure("header without data fails",
                   duty(write_text("header_only.txt", " time  v(clk_out)\n")));
    expect_failure("first column other than time fails",
                   duty(with_line(good, "no_time.txt", 0, " frequency  v(clk_out)")));
    expect_failure("empty window fails",
                   {"duty", good, "--signal", "v(clk_out)", "--threshold", "0.6",
                    "--from", "10e-9", "--to", "5e-9"});
    expect_failure("window past the end of the record fails",
                   {"duty", good, "--signal", "v(clk_out)", "--threshold", "0.6",
                    "--from", "10e-9", "--to", "40e-9"});
    expect_failure("single rising edge in the window fails",
                   {"duty", good, "--signal", "v(clk_out)", "--threshold", "0.6",
                    "--from", "0", "--to", "0.6e-9"});
    expect_failure("threshold above the swing fails (no edges)",
                   {"duty", good, "--signal", "v(clk_out)", "--threshold", "1.5"});
    expect_failure("missing --threshold fails", {"duty", good, "--signal", "v(clk_out)"});
    expect_failure("non-numeric --threshold fails",
                   {"duty", good, "--signal", "v(clk_out)", "--threshold", "0.6V"});
    expect_failure("unknown option fails",
                   {"duty", good, "--signal", "v(clk_out)", "--threshold", "0.6", "--edge", "rise"});
    expect_failure("unknown command fails", {"skew", good});
}

//------------------------------------------------------------------------------
// strobe
//------------------------------------------------------------------------------

constexpr double strobe_first_rise = 100 * ps;
constexpr int cycles_per_code = 8;
constexpr double code_step = 62.5 * ps;

double strobe_clock_rise(int cycle)
{
    return strobe_first_rise + cycle * clock_period;
}

// Each code owns 8 clock cycles and pulses the strobe in cycles 1 to 6 of
// them, so code changes never overlap pulses. The clock stops after
// clock_cycles when that is short of the whole record.
std::string strobe_file(const std::string& name, const std::vector<int>& codes,
                        const std::vector<double>& offsets, int clock_cycles)
{
    int cycles = cycles_per_code * (codes.size() + 1);
    std::vector<double> clock = clock_edges(strobe_first_rise, clock_period,
                                            std::vector<double>(clock_cycles, 0.5));
    std::vector<double> strobe;
    for (std::size_t j = 0; j < codes.size(); ++j) {
        for (int m = 1; m <= 6; ++m) {
            double rise = strobe_clock_rise(cycles_per_code * j + m) + codes[j] * code_step + offsets[j];
            strobe.push_back(rise);
            strobe.push_back(rise + clock_period / 2);
        }
    }
    return write_wrdata(name, uniform_times(cycles * clock_period, 1 * ps),
                        {{"v(clk_out)", cmos(clock)}, {"v(strobe_out)", cmos(strobe)}});
}

std::string code_line(int code, int slot)
{
    char text[96];
    std::snprintf(text, sizeof text, "%d %.6e %.6e\n", code,
                  strobe_clock_rise(cycles_per_code * slot + 1) - 200 * ps,
                  strobe_clock_rise(cycles_per_code * slot + 7) + 300 * ps);
    return text;
}

std::string code_file(const std::string& name, const std::vector<int>& codes)
{
    std::string text = "# k t_from t_to\n";
    for (std::size_t j = 0; j < codes.size(); ++j)
        text += code_line(codes[j], j);
    return write_text(name, text);
}

std::vector<std::string> strobe_arguments(const std::string& data, const std::string& codes)
{
    return {"strobe", data, "--clock", "v(clk_out)", "--strobe", "v(strobe_out)",
            "--threshold", "0.6", "--period", "625e-12", "--codes", codes};
}

void test_strobe()
{
    std::vector<int> codes = {0, 1, 2, 3, 4, 5, 6, 7, 8, 9};
    std::string codes_path = code_file("codes.txt", codes);

    // Code 0 runs 7 ps early, so its delay wraps across the clock edge.
    std::vector<double> worst_first = {-7.0, 1.5, -2.25, 3.0, -1.0, 2.5, -3.5, 0.75, -4.0, 5.0};
    std::vector<double> worst_last = {-1.0, 1.5, -2.25, 3.0, -1.0, 2.5, -3.5, 0.75, -4.0, 7.5};
    int all_cycles = cycles_per_code * (codes.size() + 1);

    for (bool first : {true, false}) {
        const std::vector<double>& offsets = first ? worst_first : worst_last;
        std::vector<double> offset_seconds;
        for (double offset : offsets)
            offset_seconds.push_back(offset * ps);
        std::string data = strobe_file(first ? "strobe_worst_first.txt" : "strobe_worst_last.txt",
                                       codes, offset_seconds, all_cycles);

        Result result = run(strobe_arguments(data, codes_path));
        Case test(std::string("strobe delay and signed error of every code, worst code ") +
                  (first ? "first" : "last"));
        for (int k : codes) {
            std::string suffix = "_k" + std::to_string(k);
            test.near(result, "delay_ps" + suffix, k * 62.5 + offsets[k], 0.01);
            test.near(result, "error_ps" + suffix, offsets[k], 0.01);
        }
        test.near(result, "strobe_error_ps", first ? 7.0 : 7.5, 0.01);
        test.near(result, "strobe_worst_code", first ? 0 : 9, 0);
        test.finish();
    }

    std::vector<double> exact(codes.size(), 0.0);
    std::string data = strobe_file("strobe_exact.txt", codes, exact, all_cycles);

    expect_failure("strobe with a missing code file fails",
                   strobe_arguments(data, scratch + "/no_such_codes.txt"));
    expect_failure("strobe with a garbled code line fails",
                   strobe_arguments(data, write_text("codes_garbled.txt", "3 1.0e-9\n")));
    expect_failure("strobe with code 10 fails",
                   strobe_arguments(data, write_text("codes_ten.txt", "10 1e-9 4e-9\n")));
    expect_failure("strobe with a code listed twice fails",
                   strobe_arguments(data, write_text("codes_twice.txt",
                                                     code_line(2, 2) + code_line(2, 2))));
    expect_failure("strobe window without strobe edges fails",
                   strobe_arguments(data, write_text("codes_empty.txt", code_line(0, 10))));
    expect_failure("strobe with a missing clock column fails",
                   {"strobe", data, "--clock", "v(clk)", "--strobe", "v(strobe_out)",
                    "--threshold", "0.6", "--period", "625e-12", "--codes", codes_path});

    std::string stopped = strobe_file("strobe_clock_stops.txt", codes, exact, 30);
    expect_failure("strobe with the clock stopped fails",
                   strobe_arguments(stopped, write_text("codes_late.txt", code_line(6, 6))));
}

//------------------------------------------------------------------------------
// phase
//------------------------------------------------------------------------------

constexpr double ref_period = 3.125 * ns;
constexpr double ref_rise = 70 * ps;
constexpr double ref_fall = 1625 * ps;
constexpr int ref_cycles = 50;
constexpr double vco_frequency = 8e9;

double sample_time(int cycle)
{
    return cycle * ref_period + ref_fall;
}

// The VCO phase moves to the next cycle's value between 300 ps and 1300 ps
// of each reference cycle, away from both reference edges.
std::function<double(double)> stepped_phase(const std::vector<double>& phases)
{
    return [phases](double t) {
        int cycle = std::min(static_cast<int>(t / ref_period), ref_cycles - 1);
        double within = t - cycle * ref_period;
        double previous = phases[std::max(cycle - 1, 0)];
        double fraction = std::clamp((within - 300 * ps) / (1000 * ps), 0.0, 1.0);
        return previous + fraction * (phases[cycle] - previous);
    };
}

std::string phase_file(const std::string& name, std::function<double(double)> phase, double amplitude)
{
    std::vector<double> ref_edges;
    for (int n = 0; n < ref_cycles; ++n) {
        ref_edges.push_back(n * ref_period + ref_rise);
        ref_edges.push_back(n * ref_period + ref_fall);
    }
    EdgeTrain ref{ref_edges, 0.0, 1.2, 30 * ps};

    auto swing = [phase, amplitude](double t) {
        return amplitude * std::sin(2 * pi * vco_frequency * (t - phase(t)));
    };
    return write_wrdata(name, uniform_times(ref_cycles * ref_period, 2.5 * ps),
                        {{"v(ref)", ref},
                         {"v(clk_p)", [swing](double t) { return 3.15 + swing(t); }},
                         {"v(clk_n)", [swing](double t) { return 3.15 - swing(t); }}});
}

std::vector<std::string> phase_arguments(const std::string& data, const std::string& edge)
{
    return {"phase", data, "--ref", "v(ref)", "--ref-threshold", "0.6", "--edge", edge,
            "--vco-p", "v(clk_p)", "--vco-n", "v(clk_n)", "--vco-period", "125e-12"};
}

void test_phase()
{
    std::string late = phase_file("phase_plus20.txt", [](double) { return 20 * ps; }, 0.15);
    std::string csv = scratch + "/phase_plus20.csv";
    {
        Case test("phase error of +20 ps at falling reference edges reads +20");
        std::vector<std::string> arguments = phase_arguments(late, "fall");
        arguments.insert(arguments.end(), {"--csv", csv});
        Result result = run(arguments);
        test.near(result, "samples", ref_cycles, 0);
        test.near(result, "final_phase_ps", 20.0, 0.02);
        test.near(result, "start_error_ps", 0.0, 0.02);
        test.near(result, "lock_error_ps", 0.0, 0.02);
        test.near(result, "drift_ps_per_us", 0.0, 0.05);
        test.finish();

        Case file("phase --csv writes one row a sample");
        std::vector<std::string> lines = read_lines(csv);
        file.check(lines.size() == ref_cycles + 1, std::to_string(lines.size()) + " lines");
        file.check(!lines.empty() && lines[0] == "time_s,phase_ps", "header");
        double time = 0;
        double phase = 0;
        bool parsed = lines.size() > 1 && std::sscanf(lines[1].c_str(), "%lf,%lf", &time, &phase) == 2;
        file.check(parsed && std::fabs(time - sample_time(0)) < 0.01 * ps &&
                       std::fabs(phase - 20.0) < 0.02,
                   "first row " + (lines.size() > 1 ? lines[1] : std::string()));
        file.finish();
    }
    {
        // crossings sit 20 ps after the falls, so 50 ps before the rises
        Case test("phase at rising reference edges reads -50, not the falling edge's +20");
        Result result = run(phase_arguments(late, "rise"));
        test.near(result, "final_phase_ps", -50.0, 0.02);
        test.finish();
    }
    {
        std::string early = phase_file("phase_minus20.txt", [](double) { return -20 * ps; }, 0.15);
        Case test("phase error of -20 ps reads -20");
        Result result = run(phase_arguments(early, "fall"));
        test.near(result, "final_phase_ps", -20.0, 0.02);
        test.finish();
    }
    {
        std::string far = phase_file("phase_minus60.txt", [](double) { return -60 * ps; }, 0.15);
        Case plain("phase of -60 ps reads -60 around zero");
        plain.near(run(phase_arguments(far, "fall")), "final_phase_ps", -60.0, 0.02);
        plain.finish();

        // [-22.5, 102.5) ps around a centre of 40 ps
        std::vector<std::string> arguments = phase_arguments(far, "fall");
        arguments.insert(arguments.end(), {"--centre", "40e-12"});
        Case centred("phase of -60 ps reads +65 around a centre of 40 ps");
        centred.near(run(arguments), "final_phase_ps", 65.0, 0.02);
        centred.finish();
    }

    // Settling from 60 ps to 10 ps. Cycle 9 lies just outside the lock window
    // and carries the largest deviation, which must not count.
    for (bool large_early : {true, false}) {
        std::vector<double> phases = {60, 45, 35, 28, 22, 18, 15, 13, 12, 30};
        phases.resize(ref_cycles, 10.0);
        phases[12] = large_early ? 16.0 : 13.0;
        phases[40] = large_early ? 7.0 : 4.0;
        for (double& phase : phases)
            phase *= ps;

        std::string data = phase_file(large_early ? "phase_settle_early.txt" : "phase_settle_late.txt",
                                      stepped_phase(phases), 0.15);
        Case test(std::string("phase lock error with the largest deviation ") +
                  (large_early ? "early (+6 ps)" : "late (-6 ps)") + " in the window");
        Result result = run(phase_arguments(data, "fall"));
        test.near(result, "samples", ref_cycles, 0);
        test.near(result, "first_phase_ps", 60.0, 0.02);
        test.near(result, "start_error_ps", 50.0, 0.02);
        test.near(result, "final_phase_ps", 10.0, 0.02);
        test.near(result, "lock_error_ps", 6.0, 0.02);
        test.finish();
    }

    // The loop closes after the first three samples (60, 45, 35 ps), so the
    // start error counts from 28 ps.
    {
        std::vector<double> phases = {60, 45, 35, 28, 22, 18, 15, 13, 12};
        phases.resize(ref_cycles, 10.0);
        for (double& phase : phases)
            phase *= ps;
        std::string data = phase_file("phase_from.txt", stepped_phase(phases), 0.15);
        std::vector<std::string> arguments = phase_arguments(data, "fall");
        arguments.insert(arguments.end(), {"--from", seconds(sample_time(3) - 10 * ps)});
        Case test("phase --from skips the open-loop samples before it");
        Result result = run(arguments);
        test.near(result, "samples", ref_cycles - 3, 0);
        test.near(result, "start_error_ps", 18.0, 0.02);
        test.near(result, "final_phase_ps", 10.0, 0.02);
        test.finish();
    }

    {
        double drift = -40.0 * ps / 1e-6;
        std::string data = phase_file("phase_drift.txt", [drift](double t) { return 5 * ps + drift * t; }, 0.15);

        double settle_time = 0;
        for (int n = ref_cycles - 8; n < ref_cycles; ++n)
            settle_time += sample_time(n) / 8;
        double final_phase = 5.0 + drift * settle_time / ps;
        double first_in_window = 5.0 + drift * sample_time(ref_cycles - 40) / ps;

        Case test("phase drift of -40 ps/us reads -40, and 40 at the end as a magnitude");
        Result result = run(phase_arguments(data, "fall"));
        test.near(result, "drift_ps_per_us", -40.0, 0.1);
        test.near(result, "end_drift_ps_per_us", 40.0, 0.1);
        test.near(result, "final_phase_ps", final_phase, 0.02);
        test.near(result, "lock_error_ps", std::fabs(first_in_window - final_phase), 0.02);
        test.finish();
    }

    // A ramp of -40 ps/us in one of the last two 20-cycle windows and a
    // flat phase in the other, both orders
    for (bool ramp_last : {true, false}) {
        // -40 ps/us is -0.125 ps a reference cycle
        int ramp_from = ramp_last ? ref_cycles - 20 : ref_cycles - 40;
        int ramp_to = ramp_from + 20;
        std::vector<double> phases(ref_cycles);
        for (int n = 0; n < ref_cycles; ++n)
            phases[n] = (10.0 - 0.125 * std::clamp(n - ramp_from, 0, ramp_to - 1 - ramp_from)) * ps;
        std::string data = phase_file(ramp_last ? "phase_ramp_last.txt" : "phase_ramp_prior.txt",
                                      stepped_phase(phases), 0.15);
        std::vector<std::string> arguments = phase_arguments(data, "fall");
        arguments.insert(arguments.end(), {"--window", "20"});
        Case test(std::string("phase drift of -40 ps/us in the ") + (ramp_last ? "last" : "prior") +
                  " window only");
        Result result = run(arguments);
        test.near(result, "drift_ps_per_us", ramp_last ? -40.0 : 0.0, 0.1);
        test.near(result, "prior_drift_ps_per_us", ramp_last ? 0.0 : -40.0, 0.1);
        test.finish();
    }

    {
        std::vector<std::string> arguments = phase_arguments(late, "fall");
        arguments.insert(arguments.end(), {"--window", "30"});
        Case test("phase gives no prior drift with fewer than two windows of samples");
        Result result = run(arguments);
        test.check(result.figures.count("prior_drift_ps_per_us") == 0, "no prior_drift_ps_per_us");
        test.near(result, "drift_ps_per_us", 0.0, 0.05);
        test.finish();
    }

    std::vector<std::string> too_long = phase_arguments(late, "fall");
    too_long.insert(too_long.end(), {"--window", "60"});
    expect_failure("phase with fewer samples than --window fails", too_long);

    std::vector<std::string> no_settle = phase_arguments(late, "fall");
    no_settle.insert(no_settle.end(), {"--settle", "0"});
    expect_failure("phase with --settle 0 fails", no_settle);

    expect_failure("phase with --edge other than rise or fall fails", phase_arguments(late, "both"));

    std::vector<std::string> missing = phase_arguments(late, "fall");
    *std::find(missing.begin(), missing.end(), "v(clk_n)") = "v(vco_n)";
    expect_failure("phase with a missing VCO column fails", missing);

    std::string flat = phase_file("phase_flat.txt", [](double) { return 0.0; }, 0.0);
    expect_failure("phase with a stopped VCO fails", phase_arguments(flat, "fall"));
}

//------------------------------------------------------------------------------
// delay
//------------------------------------------------------------------------------

constexpr int delay_cycles = 30;
constexpr double delay_first_rise = 100 * ps;

std::string delay_file(const std::string& name, const std::vector<double>& rise_delays)
{
    std::vector<double> clock = clock_edges(delay_first_rise, clock_period,
                                            std::vector<double>(delay_cycles, 0.5));
    std::vector<double> output;
    for (int i = 0; i < delay_cycles; ++i) {
        output.push_back(clock[2 * i] + rise_delays[i]);
        output.push_back(clock[2 * i + 1] + 52 * ps);
    }
    return write_wrdata(name, uniform_times(19 * ns, 1 * ps),
                        {{"v(clk)", cmos(clock)},
                         {"v(out_p)", EdgeTrain{output, 3.0, 3.3, 25 * ps}}});
}

std::vector<std::string> delay_arguments(const std::string& data, const std::string& from_edge,
                                         const std::string& to_edge)
{
    return {"delay", data, "--from-signal", "v(clk)", "--from-edge", from_edge,
            "--to-signal", "v(out_p)", "--to-edge", to_edge,
            "--threshold", "0.6", "--to-threshold", "3.15"};
}

void test_delay()
{
    for (bool short_first : {true, false}) {
        std::vector<double> delays(delay_cycles, 37 * ps);
        delays[4] = short_first ? 30 * ps : 45 * ps;
        delays[20] = short_first ? 45 * ps : 30 * ps;
        std::string data = delay_file(short_first ? "delay_short_first.txt" : "delay_long_first.txt",
                                      delays);

        Case test(std::string("delay rise to rise, shortest ") + (short_first ? "early" : "late"));
        Result result = run(delay_arguments(data, "rise", "rise"));
        test.near(result, "delay_min_ps", 30.0, 0.01);
        test.near(result, "delay_max_ps", 45.0, 0.01);
        test.near(result, "delay_mean_ps", (28 * 37.0 + 75.0) / 30, 0.01);
        test.near(result, "count", delay_cycles, 0);
        test.finish();

        if (!short_first)
            continue;

        Case fall("delay rise to fall reads 364.5, not a rise-to-rise delay");
        result = run(delay_arguments(data, "rise", "fall"));
        fall.near(result, "delay_min_ps", 364.5, 0.01);
        fall.near(result, "delay_max_ps", 364.5, 0.01);
        fall.finish();

        Case from_fall("delay fall to rise pairs each fall with the next rise");
        result = run(delay_arguments(data, "fall", "rise"));
        from_fall.near(result, "delay_min_ps", 342.5, 0.01);
        from_fall.near(result, "delay_max_ps", 357.5, 0.01);
        from_fall.near(result, "count", delay_cycles - 1, 0);
        from_fall.finish();

        Case window("delay counts only from-edges inside --from and --to");
        std::vector<std::string> arguments = delay_arguments(data, "rise", "rise");
        arguments.insert(arguments.end(),
                         {"--from", seconds(delay_first_rise + 9.5 * clock_period),
                          "--to", seconds(delay_first_rise + 19.5 * clock_period)});
        result = run(arguments);
        window.near(result, "count", 10, 0);
        window.near(result, "delay_min_ps", 37.0, 0.01);
        window.near(result, "delay_max_ps", 37.0, 0.01);
        window.finish();

        std::vector<std::string> cmos_threshold = delay_arguments(data, "rise", "rise");
        cmos_threshold.resize(cmos_threshold.size() - 2);
        expect_failure("delay with no to-edges at the CMOS threshold fails", cmos_threshold);

        std::vector<std::string> bad_edge = delay_arguments(data, "rise", "rising");
        expect_failure("delay with --to-edge other than rise or fall fails", bad_edge);
    }
}

//------------------------------------------------------------------------------
// average
//------------------------------------------------------------------------------

void test_average()
{
    // ramp to 1 V over 1 ns on a 10 ps grid, then one 1 ns step at 1 V
    std::vector<double> times = uniform_times(1 * ns, 10 * ps);
    times.push_back(2 * ns);
    std::string data = write_wrdata("average.txt", times,
                                    {{"v(vtune)", [](double t) { return std::min(t / ns, 1.0); }},
                                     {"i(vdd)", [](double) { return -2.5e-3; }}});

    {
        Case test("average of an uneven time grid is the time average, 0.75 V");
        test.near(run({"average", data, "--signal", "v(vtune)"}), "average", 0.75, 1e-6);
        test.finish();
    }
    {
        double from = 0.505;
        double expected = ((1 - from * from) / 2 + 0.5) / (1.5 - from);
        Case test("average cuts the trapezoids at --from and --to");
        test.near(run({"average", data, "--signal", "v(vtune)", "--from", "0.505e-9", "--to", "1.5e-9"}),
                  "average", expected, 1e-6);
        test.finish();
    }
    {
        Case test("average of a negative supply current keeps its sign");
        test.near(run({"average", data, "--signal", "i(vdd)"}), "average", -2.5e-3, 1e-9);
        test.finish();
    }

    expect_failure("average with a window past the record fails",
                   {"average", data, "--signal", "v(vtune)", "--from", "1e-9", "--to", "3e-9"});
    expect_failure("average with --from after --to fails",
                   {"average", data, "--signal", "v(vtune)", "--from", "1.5e-9", "--to", "0.5e-9"});
}

//------------------------------------------------------------------------------
// lockpoint
//------------------------------------------------------------------------------

constexpr double sweep_vco_frequency = 8e9 * (1 + 1.0 / 125);
constexpr double nominal_vco_period = 125 * ps;
constexpr int sweep_cycles = 12;

// A VCO gaining a fifth of its period a reference cycle, and the held value
// that a sampler with charge sharing would give: through each low phase of
// the reference it holds g[k] = carry g[k-1] + (1 - carry) s(phase[k]) with
// s = amplitude sin(2 pi (lock - phase) / T) + offset, and it tracks a sine of
// the VCO while the reference is high.
struct Sweep {
    double lock = 23 * ps;
    double amplitude = 0.3;
    double offset = 0.004;
    double carry = 0.3;
    double frequency = sweep_vco_frequency;
    int cycles = sweep_cycles;
    int reverse = sweep_cycles;
};

// The VCO runs at frequency until the reference rise of cycle reverse and
// as far below 8 GHz after it; its phase in cycles is continuous.
struct SweepVco {
    double up;
    double down;
    double turn;

    double cycles(double t) const { return t < turn ? up * t : up * turn + down * (t - turn); }

    // time at which the phase reaches n cycles
    double crossing(double n) const
    {
        return n < up * turn ? n / up : turn + (n - up * turn) / down;
    }
};

std::string sweep_file(const std::string& name, const Sweep& sweep)
{
    SweepVco vco{sweep.frequency, 2 * 8e9 - sweep.frequency, sweep.reverse * ref_period + ref_rise};
    std::vector<double> ref_edges;
    std::vector<double> held;
    double previous = 0;
    for (int n = 0; n < sweep.cycles; ++n) {
        double fall = n * ref_period + ref_fall;
        ref_edges.push_back(n * ref_period + ref_rise);
        ref_edges.push_back(fall);

        // nearest rising crossing, at whole cycles of the VCO's phase
        double whole = std::floor(vco.cycles(fall));
        double before = vco.crossing(whole) - fall;
        double after = vco.crossing(whole + 1) - fall;
        double phase = after < -before ? after : before;
        double sample = sweep.amplitude * std::sin(2 * pi * (sweep.lock - phase) / nominal_vco_period) +
                        sweep.offset;
        previous = sweep.carry * previous + (1 - sweep.carry) * sample;
        held.push_back(previous);
    }
    EdgeTrain ref{ref_edges, 0.0, 1.2, 30 * ps};

    auto swing = [vco](double t) { return 0.25 * std::sin(2 * pi * vco.cycles(t)); };
    auto held_at = [held, swing, sweep](double t) {
        int cycle = static_cast<int>(t / ref_period);
        double within = t - cycle * ref_period;
        if (within < ref_rise + 15 * ps) {
            cycle -= 1;
            within += ref_period;
        }
        bool holding = within > ref_fall + 15 * ps;
        if (cycle < 0 || (!holding && within > ref_rise + 15 * ps))
            return 0.2 * swing(t);
        return held[std::min(cycle, sweep.cycles - 1)];
    };
    return write_wrdata(name, uniform_times(sweep.cycles * ref_period, 2.5 * ps),
                        {{"v(ref)", ref},
                         {"v(coil_p)", [swing](double t) { return 3.3 + swing(t); }},
                         {"v(coil_n)", [swing](double t) { return 3.3 - swing(t); }},
                         {"v(hold_p)", [held_at](double t) { return 0.3 + held_at(t) / 2; }},
                         {"v(hold_n)", [held_at](double t) { return 0.3 - held_at(t) / 2; }}});
}

std::vector<std::string> lockpoint_arguments(const std::string& data, const std::string& slope)
{
    return {"lockpoint", data, "--ref", "v(ref)", "--ref-threshold", "0.6", "--edge", "fall",
            "--vco-p", "v(coil_p)", "--vco-n", "v(coil_n)", "--vco-period", "125e-12",
            "--held-p", "v(hold_p)", "--held-n", "v(hold_n)", "--slope", slope};
}

// zero of amplitude sin(2 pi (lock - phase) / T) + offset on the given slope
double expected_lock(const Sweep& sweep, bool falling)
{
    double shift = nominal_vco_period / (2 * pi) * std::asin(sweep.offset / sweep.amplitude);
    double phase = falling ? sweep.lock + shift : sweep.lock - nominal_vco_period / 2 - shift;
    return phase / ps;
}

void test_lockpoint()
{
    Sweep nominal;
    std::string data = sweep_file("sweep_23.txt", nominal);
    {
        Case test("lockpoint of a detector zero at +23 ps with 4 mV offset reads +23.27");
        Result result = run(lockpoint_arguments(data, "fall"));
        test.near(result, "lock_phase_ps", expected_lock(nominal, true), 0.05);
        test.near(result, "held_amplitude_v", 0.3, 0.002);
        test.near(result, "held_offset_v", 0.004, 0.0005);
        test.near(result, "held_carry", 0.3, 0.002);
        // the last sampling edge has no release after it in the record
        test.near(result, "samples", sweep_cycles - 1, 0);
        test.finish();
    }
    {
        Case test("lockpoint on the rising slope reads -39.77, half a period away");
        test.near(run(lockpoint_arguments(data, "rise")), "lock_phase_ps",
                  expected_lock(nominal, false), 0.05);
        test.finish();
    }
    {
        Sweep doubled = nominal;
        doubled.lock = 46 * ps;
        doubled.carry = 0;
        Case test("lockpoint of a zero at +46 ps without charge sharing reads +46.27");
        Result result = run(lockpoint_arguments(sweep_file("sweep_46.txt", doubled), "fall"));
        test.near(result, "lock_phase_ps", expected_lock(doubled, true), 0.05);
        test.near(result, "held_carry", 0.0, 0.002);
        test.finish();
    }
    {
        Sweep negative = nominal;
        negative.lock = -40 * ps;
        negative.offset = -0.01;
        Case test("lockpoint of a zero at -40 ps with -10 mV offset reads -40.66");
        test.near(run(lockpoint_arguments(sweep_file("sweep_minus40.txt", negative), "fall")),
                  "lock_phase_ps", expected_lock(negative, true), 0.05);
        test.finish();
    }

    {
        Sweep reversed = nominal;
        reversed.carry = 0.45;
        reversed.reverse = 6;
        Case test("lockpoint of a sweep that turns back at cycle 6 reads +23.27 with 0.45 carried");
        Result result = run(lockpoint_arguments(sweep_file("sweep_reversed.txt", reversed), "fall"));
        test.near(result, "lock_phase_ps", expected_lock(reversed, true), 0.05);
        test.near(result, "held_carry", 0.45, 0.002);
        test.finish();
    }

    Sweep still = nominal;
    still.frequency = 8e9;
    expect_failure("lockpoint with a VCO that does not slide fails",
                   lockpoint_arguments(sweep_file("sweep_still.txt", still), "fall"));

    Sweep short_run = nominal;
    short_run.cycles = 5;
    expect_failure("lockpoint with five held samples fails",
                   lockpoint_arguments(sweep_file("sweep_short.txt", short_run), "fall"));

    Sweep offset = nominal;
    offset.offset = 0.35;
    expect_failure("lockpoint with an offset beyond the amplitude fails",
                   lockpoint_arguments(sweep_file("sweep_offset.txt", offset), "fall"));

    std::vector<std::string> missing = lockpoint_arguments(data, "fall");
    *std::find(missing.begin(), missing.end(), "v(hold_n)") = "v(held_n)";
    expect_failure("lockpoint with a missing held column fails", missing);

    expect_failure("lockpoint with --slope other than rise or fall fails",
                   lockpoint_arguments(data, "down"));

    // the reference and one VCO side in place of the held pair
    std::vector<std::string> unrelated = lockpoint_arguments(data, "fall");
    *std::find(unrelated.begin(), unrelated.end(), "v(hold_p)") = "v(ref)";
    *std::find(unrelated.begin(), unrelated.end(), "v(hold_n)") = "v(coil_n)";
    expect_failure("lockpoint with columns that are no held voltage fails", unrelated);
}

//------------------------------------------------------------------------------
// compare
//------------------------------------------------------------------------------

constexpr int compare_rows = 120;

std::string trajectory_file(const std::string& name, const std::string& column,
                            const std::vector<double>& values)
{
    std::string text = "time_s," + column + "\n";
    char row[96];
    for (std::size_t k = 0; k < values.size(); ++k) {
        std::snprintf(row, sizeof row, "%.9e,%.6f\n", k * ref_period, values[k]);
        text += row;
    }
    return write_text(name, text);
}

// phase error of a 30 ps start decaying with the given time constant in cycles
std::vector<double> decay(double start, double cycles, double final_value, int rows = compare_rows)
{
    std::vector<double> values;
    for (int k = 0; k < rows; ++k)
        values.push_back(final_value + start * std::exp(-k / cycles));
    return values;
}

std::vector<std::string> compare_arguments(const std::string& run_path, const std::string& model_path)
{
    return {"compare", run_path, "--column", "phase_ps", "--model", model_path,
            "--model-column", "phase_error_ps"};
}

void test_compare()
{
    std::vector<double> run_phase = decay(-30, 20, 10);
    std::string run_path = trajectory_file("run.csv", "phase_ps", run_phase);

    // the decay is still 0.09 ps above its end over the last 8 rows
    double settled = 0;
    for (int k = compare_rows - 8; k < compare_rows; ++k)
        settled += run_phase[k] / 8;
    double start = run_phase[0] - settled;

    {
        std::vector<double> model = decay(-30, 25, 0);
        double run_final = 0;
        double model_final = 0;
        for (int k = compare_rows - 8; k < compare_rows; ++k) {
            run_final += run_phase[k] / 8;
            model_final += model[k] / 8;
        }
        double worst = 0;
        for (int k = 0; k < compare_rows; ++k)
            worst = std::max(worst, std::fabs(run_phase[k] - run_final - model[k] + model_final));

        Case test("compare of decays over 20 and 25 cycles reads their largest gap over 30 ps");
        Result result = run(compare_arguments(run_path, trajectory_file("model_slow.csv", "phase_error_ps", model)));
        test.near(result, "model_error_pct", 100 * worst / std::fabs(run_phase[0] - run_final), 0.01);
        test.near(result, "compared_rows", compare_rows, 0);
        test.finish();
    }
    {
        Case test("compare of the same error, offset by its own lock point, reads 0");
        Result result = run(compare_arguments(run_path, trajectory_file("model_same.csv", "phase_error_ps",
                                                                        decay(-30, 20, -4))));
        test.near(result, "model_error_pct", 0.0, 0.01);
        test.near(result, "run_start_error", start, 0.001);
        test.finish();
    }
    {
        Case test("compare of twice the error reads 100");
        test.near(run(compare_arguments(run_path, trajectory_file("model_double.csv", "phase_error_ps",
                                                                  decay(-60, 20, 0)))),
                  "model_error_pct", 100.0, 0.01);
        test.finish();
    }

    std::string swapped = trajectory_file("model_swapped.csv", "phase_error_ps", decay(30, 20, 0));
    {
        Case test("compare of the error with its sign swapped reads 200");
        test.near(run(compare_arguments(run_path, swapped)), "model_error_pct", 200.0, 0.01);
        test.finish();
    }
    {
        std::vector<std::string> arguments = compare_arguments(run_path, swapped);
        arguments.insert(arguments.end(), {"--model-sign", "-1"});
        Case test("compare with --model-sign -1 turns the swapped sign back to 0");
        Result result = run(arguments);
        test.near(result, "model_error_pct", 0.0, 0.01);
        test.near(result, "model_start_error", start, 0.001);
        test.finish();
    }

    // a 3 ps bump in one and a 5 ps dip in the other, in both orders
    for (bool run_first : {true, false}) {
        std::vector<double> bumped = run_phase;
        std::vector<double> model = decay(-30, 20, 0);
        bumped[run_first ? 10 : 30] += 3;
        model[run_first ? 30 : 10] -= 5;
        Case test(std::string("compare picks the 5 ps gap at row ") + (run_first ? "30" : "10") +
                  " over the 3 ps one");
        Result result = run(compare_arguments(trajectory_file("run_bumped.csv", "phase_ps", bumped),
                                              trajectory_file("model_dipped.csv", "phase_error_ps", model)));
        test.near(result, "model_error_pct", 100 * 5.0 / std::fabs(start), 0.01);
        test.near(result, "worst_row", run_first ? 30 : 10, 0);
        test.finish();
    }
    {
        Case test("compare of the hand-written trajectories in tests/cases/loop_compare reads 2.778");
        std::vector<std::string> arguments =
            compare_arguments("tests/cases/loop_compare/run.csv", "tests/cases/loop_compare/model.csv");
        arguments.insert(arguments.end(), {"--model-sign", "-1"});
        Result result = run(arguments);
        test.near(result, "model_error_pct", 100 * 1.0 / 36, 0.01);
        test.near(result, "worst_row", 1, 0);
        test.near(result, "run_start_error", -36.0, 0.001);
        test.near(result, "model_start_error", -36.0, 0.001);
        test.near(result, "compared_rows", 20, 0);
        test.finish();
    }

    std::string model_path = trajectory_file("model.csv", "phase_error_ps", decay(-30, 20, 0));
    expect_failure("compare with a missing run file fails",
                   compare_arguments(scratch + "/no_such_run.csv", model_path));
    expect_failure("compare with a missing model file fails",
                   compare_arguments(run_path, scratch + "/no_such_model.csv"));
    expect_failure("compare with a missing model column fails",
                   compare_arguments(run_path, trajectory_file("model_named.csv", "error_ps", decay(-30, 20, 0))));
    expect_failure("compare with a shorter model fails",
                   compare_arguments(run_path, trajectory_file("model_short.csv", "phase_error_ps",
                                                               decay(-30, 20, 0, compare_rows - 1))));
    expect_failure("compare with a garbled model row fails",
                   compare_arguments(run_path, with_line(model_path, "model_garbled.csv", 40,
                                                         "1.21e-07,0.3x")));
    expect_failure("compare with a model row missing a field fails",
                   compare_arguments(run_path, with_line(model_path, "model_field.csv", 40, "1.21e-07")));
    expect_failure("compare with an empty model fails",
                   compare_arguments(run_path, write_text("model_empty.csv", "")));
    expect_failure("compare of a run that starts at its settled value fails",
                   compare_arguments(trajectory_file("run_flat.csv", "phase_ps",
                                                     std::vector<double>(compare_rows, 10.0)),
                                     model_path));

    std::vector<std::string> bad_sign = compare_arguments(run_path, model_path);
    bad_sign.insert(bad_sign.end(), {"--model-sign", "2"});
    expect_failure("compare with --model-sign 2 fails", bad_sign);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_measure LETDIV_MEASURE SCRATCH_DIR\n");
        return 2;
    }
    measure_binary = argv[1];
    scratch = argv[2];

    std::string duty_data = test_duty();
    test_bad_input(duty_data);
    test_strobe();
    test_phase();
    test_delay();
    test_average();
    test_lockpoint();
    test_compare();

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

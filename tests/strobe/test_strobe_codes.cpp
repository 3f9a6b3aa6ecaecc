//------------------------------------------------------------------------------
// test_strobe_codes.cpp  strobe code table against the divider model
//------------------------------------------------------------------------------
#include "../../tools/strobe/odd_divider_model.h"
#include "../../tools/strobe/strobe_code_table.h"

#include <cstdio>
#include <string>
#include <vector>

using letdiv::OddDividerModel;
using letdiv::strobe_code_count;
using letdiv::strobe_code_table;
using letdiv::strobe_release;
using letdiv::strobe_tap_release;
using letdiv::strobe_tap_count;

namespace {

constexpr int steps = 400;
constexpr int settle_steps = 40;

struct Trace {
    std::vector<bool> main;
    std::vector<bool> copy;
    int main_fall = -1;
};

// Rising VCO edges fall on even steps. The main divider leaves reset after
// the edge at main_start and the copy after main_fall + release. The copy
// runs on the inverted clock when invert is set.
Trace simulate(int main_start, int release, bool invert)
{
    OddDividerModel main_divider;
    OddDividerModel copy;
    main_divider.hold();
    copy.hold();

    Trace trace;
    for (int n = 0; n < steps; ++n) {
        bool clock = n % 2 == 0;
        main_divider.clock_edge(clock);
        copy.clock_edge(clock != invert);
        if (n == main_start)
            main_divider.release();

        bool main_output = main_divider.output();
        if (trace.main_fall < 0 && n >= settle_steps && trace.main.back() && !main_output)
            trace.main_fall = n;
        if (trace.main_fall >= 0 && n == trace.main_fall + release)
            copy.release();

        trace.main.push_back(main_output);
        trace.copy.push_back(copy.output());
    }
    return trace;
}

// copy equals main delayed by exactly delay half-cycles, once both run
bool copy_delayed_by(const Trace& trace, int delay)
{
    if (trace.main_fall < 0)
        return false;
    for (int n = trace.main_fall + 20; n < steps; ++n) {
        if (trace.copy[n] != trace.main[n - delay])
            return false;
    }
    return true;
}

std::vector<int> edge_steps(const std::vector<bool>& signal, bool rising)
{
    std::vector<int> result;
    for (int n = 1; n < static_cast<int>(signal.size()); ++n) {
        if (signal[n] != signal[n - 1] && signal[n] == rising)
            result.push_back(n);
    }
    return result;
}

//------------------------------------------------------------------------------
// reporting
//------------------------------------------------------------------------------

int passed = 0;
int failed = 0;

void report(bool ok, const std::string& name)
{
    std::printf("%s strobe model: %s\n", ok ? "PASS" : "FAIL", name.c_str());
    (ok ? passed : failed)++;
}

}  // namespace

int main()
{
    // main divider alone
    for (int main_start : {0, 1}) {
        Trace trace = simulate(main_start, 0, false);
        std::vector<int> rises = edge_steps(trace.main, true);
        std::vector<int> falls = edge_steps(trace.main, false);

        bool ok = rises.size() >= 30 && falls.size() >= 30;
        std::vector<int> edges;
        for (std::size_t i = 0; i < rises.size() && i < falls.size(); ++i) {
            edges.push_back(rises[i]);
            edges.push_back(falls[i]);
        }
        for (std::size_t i = 1; i < edges.size(); ++i)
            ok = ok && edges[i] - edges[i - 1] == 5;
        report(ok, "main output has period 10 and 5 half-cycles high, released at step " +
                       std::to_string(main_start));

        bool parity = true;
        for (int n : rises)
            parity = parity && n % 2 == 1;
        for (int n : falls)
            parity = parity && n % 2 == 0;
        report(parity && !rises.empty(),
               "main output rises after falling VCO edges and falls after rising ones, released at step " +
                   std::to_string(main_start));
    }

    // every code from the table
    for (int k = 0; k < strobe_code_count; ++k) {
        bool ok = true;
        for (int main_start : {0, 1}) {
            Trace trace = simulate(main_start, strobe_release(k), strobe_code_table[k].invert);
            ok = ok && copy_delayed_by(trace, k);
        }
        report(ok, "code " + std::to_string(k) + " gives main output delayed by " +
                       std::to_string(k) + " half-cycles");
    }

    // Each tap gives one even delay on the straight clock and one odd delay on
    // the inverted one, so the five taps cover the ten codes once each.
    {
        std::vector<int> seen(strobe_code_count, 0);
        for (int tap = 1; tap <= strobe_tap_count; ++tap) {
            for (bool invert : {false, true}) {
                for (int delay = 0; delay < strobe_code_count; ++delay) {
                    if (copy_delayed_by(simulate(0, strobe_tap_release(tap, invert), invert), delay))
                        ++seen[delay];
                }
            }
        }
        bool once = true;
        for (int count : seen)
            once = once && count == 1;
        report(once, "five taps on two clock polarities give each of the ten delays once");
    }

    // Each table release sits on the first half-cycle of its code's window:
    // one half-cycle later still gives the code, one earlier the code two
    // below, on either clock.
    {
        bool ok = true;
        for (int k = 0; k < strobe_code_count; ++k) {
            bool invert = strobe_code_table[k].invert;
            int release = strobe_release(k);
            int below = (k + strobe_code_count - 2) % strobe_code_count;
            ok = ok && copy_delayed_by(simulate(0, release + 1, invert), k);
            ok = ok && copy_delayed_by(simulate(0, release - 1, invert), below);
        }
        report(ok, "a release one half-cycle late keeps its code and one early gives the code two below");
    }

    // The same tap gives the straight code one above the inverted one, because
    // the first chain latch runs on the main's clock.
    {
        bool ok = true;
        for (int k = 1; k < strobe_code_count; k += 2)
            ok = ok && strobe_code_table[k].tap == strobe_code_table[(k + 1) % strobe_code_count].tap;
        report(ok, "each tap carries an odd code and the even code above it");
    }

    // A release one half-cycle off its tap repeats its even neighbour on the
    // straight clock, because the copy changes state only once a VCO period.
    report(copy_delayed_by(simulate(0, 3, false), 2) && copy_delayed_by(simulate(0, 5, false), 4),
           "releases 3 and 5 half-cycles after the fall repeat 2 and 4");

    // Without the inverted clock an odd delay cannot be reached, whatever the
    // release offset, so each odd code must fail here.
    for (int k = 1; k < strobe_code_count; k += 2) {
        bool reached = false;
        for (int release = 0; release < 10; ++release) {
            for (int main_start : {0, 1})
                reached = reached || copy_delayed_by(simulate(main_start, release, false), k);
        }
        report(!reached, "code " + std::to_string(k) +
                             " cannot be reached with the polarity stage forced straight");
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

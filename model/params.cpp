//------------------------------------------------------------------------------
// params.cpp  strict reader of the model parameter file
//------------------------------------------------------------------------------
#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <vector>

namespace letdiv {

namespace {

enum class Range { any, positive, non_negative };

struct Key {
    double*  real = nullptr;
    int*     integer = nullptr;
    unsigned group = keys_loop;
    Range    range = Range::any;
    int      low = 0;
    int      high = 0;
};

std::map<std::string, Key> key_table(Params& p)
{
    std::map<std::string, Key> keys;
    auto real = [&](const std::string& name, double* field, unsigned group, Range range) {
        keys[name] = Key{field, nullptr, group, range, 0, 0};
    };
    auto integer = [&](const std::string& name, int* field, unsigned group, int low, int high) {
        keys[name] = Key{nullptr, field, group, Range::any, low, high};
    };

    real("f_ref_hz", &p.f_ref_hz, keys_vco, Range::positive);
    integer("n_div", &p.n_div, keys_vco, 1, 1000);

    for (int b = 0; b < band_count; ++b) {
        real("vco_f_lo_hz_b" + std::to_string(b), &p.vco_f_lo_hz[b], keys_vco, Range::positive);
        real("vco_f_hi_hz_b" + std::to_string(b), &p.vco_f_hi_hz[b], keys_vco, Range::positive);
    }
    for (int t = 0; t < shape_tap_count; ++t)
        real("vco_shape_t" + std::to_string(t + shape_first_tap), &p.vco_shape[t], keys_vco, Range::any);
    integer("vco_band_lock", &p.vco_band_lock, keys_vco, 0, band_count - 1);
    real("vco_drift_hz_hot_to_cold", &p.vco_drift_hz_hot_to_cold, keys_relock, Range::any);
    for (int w = 0; w < wake_point_count; ++w) {
        real("vco_wake_time_s_w" + std::to_string(w), &p.vco_wake_time_s[w], keys_relock, Range::non_negative);
        real("vco_wake_error_hz_w" + std::to_string(w), &p.vco_wake_error_hz[w], keys_relock, Range::any);
    }

    real("sampler_amplitude_v", &p.sampler_amplitude_v, keys_loop, Range::positive);
    real("sampler_delay_s", &p.sampler_delay_s, keys_loop, Range::non_negative);

    for (int c = 0; c < code_count; ++c)
        real("pump_gm_s_c" + std::to_string(c), &p.pump_gm_s[c], keys_loop, Range::positive);
    real("pump_offset_a", &p.pump_offset_a, keys_loop, Range::any);
    integer("pump_delay_cycles", &p.pump_delay_cycles, keys_pump, 0, max_pump_delay_cycles);
    real("pump_pole_fraction", &p.pump_pole_fraction, keys_pump, Range::positive);
    real("hold_carry_fraction", &p.hold_carry_fraction, keys_pump, Range::non_negative);

    real("filter_r_ohm", &p.filter_r_ohm, keys_loop, Range::positive);
    real("filter_c1_f", &p.filter_c1_f, keys_loop, Range::positive);
    real("filter_c2_f", &p.filter_c2_f, keys_loop, Range::positive);

    real("fll_pump_up_a", &p.fll_pump_up_a, keys_acquire, Range::positive);
    real("fll_pump_dn_a", &p.fll_pump_dn_a, keys_acquire, Range::positive);

    real("pfd_inner_s", &p.pfd_inner_s, keys_acquire, Range::positive);
    real("pfd_outer_s", &p.pfd_outer_s, keys_acquire, Range::positive);
    real("pfd_offset_s", &p.pfd_offset_s, keys_acquire, Range::any);

    real("dac_step_v", &p.dac_step_v, keys_relock, Range::non_negative);
    real("dac_offset_v", &p.dac_offset_v, keys_relock, Range::non_negative);
    real("dac_drift_v", &p.dac_drift_v, keys_relock, Range::non_negative);

    real("noise_vco_dbc_hz_1mhz", &p.noise_vco_dbc_hz_1mhz, keys_jitter, Range::any);
    real("noise_vco_flicker_corner_hz", &p.noise_vco_flicker_corner_hz, keys_jitter, Range::non_negative);
    real("noise_sampler_v2_hz", &p.noise_sampler_v2_hz, keys_jitter, Range::non_negative);
    real("noise_sampler_flicker_corner_hz", &p.noise_sampler_flicker_corner_hz, keys_jitter, Range::non_negative);
    real("noise_pump_a2_hz", &p.noise_pump_a2_hz, keys_jitter, Range::non_negative);
    real("noise_pump_flicker_corner_hz", &p.noise_pump_flicker_corner_hz, keys_jitter, Range::non_negative);
    real("noise_divider_s_rms", &p.noise_divider_s_rms, keys_jitter, Range::non_negative);
    real("temp_c", &p.temp_c, keys_jitter, Range::any);
    return keys;
}

std::string trim(const std::string& text)
{
    const char* space = " \t\r";
    auto first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

bool valid_name(const std::string& name)
{
    if (name.empty())
        return false;
    for (char c : name)
        if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_'))
            return false;
    return true;
}

}  // namespace

Params parse_params(std::istream& input, const std::string& source, unsigned groups)
{
    if (groups & keys_loop)
        groups |= keys_vco;
    Params params;
    auto keys = key_table(params);
    std::set<std::string> seen;
    std::string line;
    int number = 0;

    auto fail = [&](const std::string& message) {
        throw ParamError(source + ":" + std::to_string(number) + ": " + message);
    };

    while (std::getline(input, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        line = trim(line);
        if (line.empty())
            continue;

        auto equals = line.find('=');
        if (equals == std::string::npos || line.find('=', equals + 1) != std::string::npos)
            fail("garbled line, expected 'name = value': " + line);
        std::string name = trim(line.substr(0, equals));
        std::string text = trim(line.substr(equals + 1));
        if (!valid_name(name))
            fail("garbled key name '" + name + "'");

        auto key = keys.find(name);
        if (key == keys.end())
            fail("unknown key '" + name + "'");
        if (!seen.insert(name).second)
            fail("duplicated key '" + name + "'");

        errno = 0;
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (text.empty() || end != text.c_str() + text.size() || errno != 0 || !std::isfinite(value))
            fail("garbled value '" + text + "' of key '" + name + "'");

        const Key& k = key->second;
        if (k.integer) {
            if (value != std::floor(value) || value < k.low || value > k.high)
                fail("key '" + name + "' must be an integer from " + std::to_string(k.low) +
                     " to " + std::to_string(k.high));
            *k.integer = static_cast<int>(value);
        } else {
            if (k.range == Range::positive && !(value > 0))
                fail("key '" + name + "' must be positive");
            if (k.range == Range::non_negative && value < 0)
                fail("key '" + name + "' must not be negative");
            *k.real = value;
        }
    }

    std::vector<std::string> missing;
    for (const auto& [name, key] : keys)
        if ((key.group & groups) && !seen.count(name))
            missing.push_back(name);
    if (!missing.empty()) {
        std::string list;
        for (const auto& name : missing)
            list += (list.empty() ? "" : ", ") + name;
        throw ParamError(source + ": missing key" + (missing.size() > 1 ? "s " : " ") + list);
    }

    if (params.pfd_inner_s >= params.pfd_outer_s && (groups & keys_acquire))
        throw ParamError(source + ": pfd_inner_s must be below pfd_outer_s");
    if (groups & keys_relock)
        for (int w = 1; w < wake_point_count; ++w)
            if (!(params.vco_wake_time_s[w] > params.vco_wake_time_s[w - 1]))
                throw ParamError(source + ": vco_wake_time_s_w* must rise");
    if (params.pump_pole_fraction > 1)
        throw ParamError(source + ": pump_pole_fraction must be at most 1");
    if (params.hold_carry_fraction >= 1)
        throw ParamError(source + ": hold_carry_fraction must be below 1");
    if (params.sampler_delay_s * params.f_ref_hz >= 1 && (groups & keys_loop))
        throw ParamError(source + ": sampler_delay_s must be below one reference period");
    return params;
}

Params read_params(const std::string& path, unsigned groups)
{
    std::ifstream input(path);
    if (!input)
        throw ParamError(path + ": cannot be read");
    return parse_params(input, path, groups);
}

}  // namespace letdiv

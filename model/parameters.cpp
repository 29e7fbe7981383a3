#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include "key_file.hpp"
#include "tonra/errors.hpp"

namespace tonra::model {

namespace {

constexpr int least_band_points = 3;

// keys that appear once, with their count of values
const std::map<std::string, std::size_t> single_keys = {
    {"corner", 1},    {"vdd", 1},         {"temp", 1},        {"fref", 1},
    {"filter", 3},    {"vs_pole", 1},     {"vco_start", 1},   {"window", 2},
    {"pd_current", 1}, {"pd_offset", 1},  {"pd_parked", 1},   {"preset_r", 1},
    {"vpre", 1},      {"fcnt_divide", 1}, {"div_frequency", 1}, {"fitted_bands", 2},
    {"coarse_code", 1}, {"gate_filter", 2}};

const std::map<std::string, std::size_t> table_keys = {
    {"band", 3}, {"pd_gain_ratio", 2}, {"pd_inl", 2}, {"cal_step", 3}, {"div_delay", 4}, {"coarse", 4}};

const std::set<std::string> optional_keys = {"div_frequency", "fitted_bands", "coarse_code", "coarse",
                                             "gate_filter"};

}  // namespace

const CoarsePoint* find_coarse_point(const std::vector<CoarsePoint>& points, int code, int band)
{
    for (const CoarsePoint& point : points)
        if (point.code == code && point.band == band)
            return &point;
    return nullptr;
}

void add_coarse_point(const KeyFile& reader, const std::vector<std::string>& values,
                      std::vector<CoarsePoint>& points)
{
    const CoarsePoint point{reader.integer(values[0], 0, coarse_codes - 1),
                            reader.integer(values[1], 0, bands - 1), reader.number(values[2]),
                            reader.positive(values[3])};
    if (find_coarse_point(points, point.code, point.band) != nullptr)
        reader.fail("coarse point for code " + values[0] + " at band " + values[1] + " is given twice");

    // a ratio between codes holds only at one vctrl
    for (const CoarsePoint& other : points)
        if (other.band == point.band && std::fabs(other.vctrl - point.vctrl) > 1e-3)
            reader.fail("coarse points at band " + values[1] + " differ in vctrl");
    points.push_back(point);
}

Parameters read_parameters(const std::string& path)
{
    KeyFile reader(path, "parameter file");

    Parameters parameters;
    std::set<std::string> seen;
    std::set<int> ratio_codes;
    std::set<int> inl_codes;
    std::set<int> step_codes;
    std::set<int> delay_moduli;

    std::vector<std::string> fields;
    while (reader.next(fields)) {
        const std::string key = fields.front();
        const std::vector<std::string> values(fields.begin() + 1, fields.end());
        std::size_t expected = 0;
        if (auto single = single_keys.find(key); single != single_keys.end()) {
            if (!seen.insert(key).second)
                reader.fail("'" + key + "' is given twice");
            expected = single->second;
        } else if (auto table = table_keys.find(key); table != table_keys.end()) {
            seen.insert(key);
            expected = table->second;
        } else {
            reader.fail("unknown key '" + key + "'");
        }
        if (values.size() != expected)
            reader.fail("'" + key + "' takes " + std::to_string(expected) + " values, got " +
                        std::to_string(values.size()));

        if (key == "corner") {
            if (values[0] != "tt" && values[0] != "ss" && values[0] != "ff")
                reader.fail("corner '" + values[0] + "' is not tt, ss or ff");
            parameters.corner = values[0];
        } else if (key == "vdd") {
            parameters.vdd = reader.positive(values[0]);
        } else if (key == "temp") {
            parameters.temperature = reader.number(values[0]);
        } else if (key == "fref") {
            parameters.fref = reader.positive(values[0]);
        } else if (key == "filter") {
            parameters.resistance = reader.positive(values[0]);
            parameters.c1 = reader.positive(values[1]);
            parameters.c2 = reader.positive(values[2]);
        } else if (key == "band") {
            const int band = reader.integer(values[0], 0, bands - 1);
            parameters.band_table[static_cast<std::size_t>(band)].push_back(
                {reader.number(values[1]), reader.positive(values[2])});
        } else if (key == "vs_pole") {
            parameters.vs_pole = reader.positive(values[0]);
        } else if (key == "vco_start") {
            parameters.vco_start = reader.number(values[0]);
            if (parameters.vco_start < 0)
                reader.fail("vco_start must not be negative");
        } else if (key == "window") {
            parameters.window_low = reader.number(values[0]);
            parameters.window_high = reader.number(values[1]);
            if (!(parameters.window_high > parameters.window_low))
                reader.fail("window must run from low to high");
        } else if (key == "pd_current") {
            parameters.pd_current = reader.positive(values[0]);
        } else if (key == "pd_gain_ratio") {
            const int code = reader.integer(values[0], 0, gain_codes - 1);
            if (!ratio_codes.insert(code).second)
                reader.fail("pd_gain_ratio for code " + values[0] + " is given twice");
            parameters.gain_ratio[static_cast<std::size_t>(code)] = reader.positive(values[1]);
        } else if (key == "pd_offset") {
            parameters.pd_offset = reader.number(values[0]);
        } else if (key == "pd_inl") {
            const int code = reader.integer(values[0], 0, units);
            if (!inl_codes.insert(code).second)
                reader.fail("pd_inl for code " + values[0] + " is given twice");
            parameters.inl[static_cast<std::size_t>(code)] = reader.number(values[1]);
        } else if (key == "pd_parked") {
            parameters.pd_parked = reader.number(values[0]);
        } else if (key == "preset_r") {
            parameters.preset_resistance = reader.positive(values[0]);
        } else if (key == "vpre") {
            parameters.vpre = reader.positive(values[0]);
        } else if (key == "cal_step") {
            const int code = reader.integer(values[0], 0, gain_codes - 1);
            if (!step_codes.insert(code).second)
                reader.fail("cal_step for code " + values[0] + " is given twice");
            parameters.calibration[static_cast<std::size_t>(code)] = {reader.positive(values[1]),
                                                                      reader.positive(values[2])};
        } else if (key == "div_delay") {
            const int modulus = reader.integer(values[0], 8, 10);
            if (!delay_moduli.insert(modulus).second)
                reader.fail("div_delay for modulus " + values[0] + " is given twice");
            parameters.divider_delay[static_cast<std::size_t>(modulus - 8)] = {
                reader.positive(values[1]), reader.positive(values[2]), reader.positive(values[3])};
        } else if (key == "fcnt_divide") {
            parameters.counter_divide = reader.integer(values[0], 1, 1024);
            if (parameters.counter_divide != 2)
                reader.fail("the counter divides ck by 2, not " + values[0]);
        } else if (key == "div_frequency") {
            parameters.divider_frequency = reader.positive(values[0]);
        } else if (key == "coarse_code") {
            parameters.coarse_code = reader.integer(values[0], 0, coarse_codes - 1);
        } else if (key == "coarse") {
            add_coarse_point(reader, values, parameters.coarse_points);
        } else if (key == "gate_filter") {
            parameters.gate_step = reader.number(values[0]);
            if (std::fabs(parameters.gate_step) > 0.05)
                reader.fail("a gate filter step beyond 5 % of frequency");
            parameters.gate_tau = reader.positive(values[1]);
        } else if (key == "fitted_bands") {
            parameters.fitted_low = reader.integer(values[0], 0, bands - 1);
            parameters.fitted_high = reader.integer(values[1], parameters.fitted_low, bands - 1);
        }
    }

    for (const auto& [key, count] : single_keys)
        if (seen.count(key) == 0 && optional_keys.count(key) == 0)
            reader.fail("missing key '" + key + "'");
    for (const auto& [key, count] : table_keys)
        if (seen.count(key) == 0 && optional_keys.count(key) == 0)
            reader.fail("missing key '" + key + "'");

    // whole tables
    if (ratio_codes.size() != gain_codes)
        reader.fail("pd_gain_ratio needs all 8 codes, got " + std::to_string(ratio_codes.size()));
    if (inl_codes.size() != units + 1)
        reader.fail("pd_inl needs all 17 codes, got " + std::to_string(inl_codes.size()));
    if (step_codes.size() != gain_codes)
        reader.fail("cal_step needs all 8 codes, got " + std::to_string(step_codes.size()));
    if (delay_moduli.size() != moduli)
        reader.fail("div_delay needs moduli 8, 9 and 10");
    if (std::fabs(parameters.gain_ratio[3] - 1.0) > 1e-3)
        reader.fail("pd_gain_ratio at code 3 must be 1");

    for (int band = 0; band < bands; ++band) {
        auto& table = parameters.band_table[static_cast<std::size_t>(band)];
        if (band < parameters.fitted_low || band > parameters.fitted_high) {
            if (!table.empty())
                reader.fail("band " + std::to_string(band) + " lies outside fitted_bands");
            continue;
        }
        if (static_cast<int>(table.size()) < least_band_points)
            reader.fail("band " + std::to_string(band) + " has " + std::to_string(table.size()) +
                        " points, at least 3 are needed");
        std::sort(table.begin(), table.end(),
                  [](const BandPoint& a, const BandPoint& b) { return a.vctrl < b.vctrl; });
        for (std::size_t i = 1; i < table.size(); ++i)
            if (!(table[i].vctrl > table[i - 1].vctrl))
                reader.fail("band " + std::to_string(band) + " repeats vctrl " +
                            std::to_string(table[i].vctrl));
        if (table.front().vctrl > parameters.window_low + 1e-3 ||
            table.back().vctrl < parameters.window_high - 1e-3)
            reader.fail("band " + std::to_string(band) + " does not span the usable window");
    }

    for (const DividerDelay& delay : parameters.divider_delay)
        if (!(delay.fbb > delay.fba) || !(delay.fbc > delay.fba))
            reader.fail("div_delay must place FBB and FBC after FBA");

    return parameters;
}

}  // namespace tonra::model

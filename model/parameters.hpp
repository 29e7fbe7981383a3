#pragma once

#include <array>
#include <string>
#include <vector>

namespace tonra::model {

constexpr int bands = 16;
constexpr int gain_codes = 8;
constexpr int units = 16;
constexpr int moduli = 3;

struct BandPoint {
    double vctrl;
    double frequency;
};

struct DividerDelay {
    double fba;
    double fbb;
    double fbc;
};

struct CalibrationStep {
    double up;
    double down;
};

struct Parameters {
    std::string corner;
    double vdd = 0;
    double temperature = 0;
    double fref = 0;

    double resistance = 0;
    double c1 = 0;
    double c2 = 0;

    std::array<std::vector<BandPoint>, bands> band_table;
    // a loop bench's file holds the bands around its lock point alone
    int fitted_low = 0;
    int fitted_high = bands - 1;
    double vs_pole = 0;
    double vco_start = 0;
    double window_low = 0;
    double window_high = 0;

    double pd_current = 0;
    std::array<double, gain_codes> gain_ratio{};
    double pd_offset = 0;
    std::array<double, units + 1> inl{};
    double pd_parked = 0;

    double preset_resistance = 0;
    double vpre = 0;
    std::array<CalibrationStep, gain_codes> calibration{};

    std::array<DividerDelay, moduli> divider_delay{};
    double divider_frequency = 0;
    int counter_divide = 0;

    double detector_current(int gain) const { return pd_current * gain_ratio.at(gain); }
    const DividerDelay& delay(int modulus) const { return divider_delay.at(modulus - 8); }
};

// throws tonra::InputError naming the file and line
Parameters read_parameters(const std::string& path);

}  // namespace tonra::model

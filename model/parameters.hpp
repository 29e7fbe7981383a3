#pragma once

#include <array>
#include <string>
#include <vector>

namespace tonra::model {

constexpr int bands = 16;
constexpr int gain_codes = 8;
constexpr int units = 16;
constexpr int moduli = 3;
constexpr int coarse_codes = 4;

class KeyFile;

struct BandPoint {
    double vctrl;
    double frequency;
};

// the ring at one coarse code, band and vctrl
struct CoarsePoint {
    int code;
    int band;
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
    // the band table was measured at this code; other codes scale it by the coarse points
    int coarse_code = 1;
    std::vector<CoarsePoint> coarse_points;
    // the band table has the gate filter bypassed, as while pre is high; once pre falls the
    // ring's frequency moves by -gate_step of itself with time constant gate_tau
    double gate_step = 0;
    double gate_tau = 0;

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

// one line "coarse C B V F"; a code and band given twice, or at another vctrl than the
// band's other points, fails the reader
void add_coarse_point(const KeyFile& reader, const std::vector<std::string>& values,
                      std::vector<CoarsePoint>& points);

const CoarsePoint* find_coarse_point(const std::vector<CoarsePoint>& points, int code, int band);

}  // namespace tonra::model

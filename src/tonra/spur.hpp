#pragma once

#include <string>
#include <vector>

#include "tonra/measure.hpp"

namespace tonra {

// component a sin(w t) + b cos(w t) of a deviation, t from the window's start
struct Tone {
    double sine;
    double cosine;
    double amplitude;
};

// phase of the clock in radians at the reference frequency and at twice it
struct EdgeSpurs {
    int edges;
    double period;
    double residual_rms;
    Tone first;
    Tone second;
};

// vctrl ripple in volts at the reference frequency and at twice it
struct Ripple {
    Tone first;
    Tone second;
};

// the window [from, to] must hold a whole number of reference periods
EdgeSpurs edge_spurs(const Samples& rising, double fref, double from, double to);

Ripple ripple_tones(const Samples& t, const Samples& v, double fref, double from, double to);

// sideband of a narrow-band phase modulation of amplitude phi
double sideband_dbc(double phi);

// sideband of a frequency modulation kvco x volts at the offset
double ripple_sideband_dbc(double kvco, double volts, double offset);

// operating point of a word from ring frequencies at three or more vctrl points a band
struct BandPoint {
    int band;
    double vctrl;
    double hz;
};

struct Calibration {
    double design;
    double ratio;
    double window;
};

struct LockPoint {
    int band;
    double vctrl;
    double kvco;
    double difference;
    double wanted;
    int code;
    bool out_of_range;
    double current_ratio;
    double gain;
};

struct WorstGain {
    double gain;
    int band;
    double hz;
    double vctrl;
    double kvco;
    int code;
};

struct LockInputs {
    std::vector<BandPoint> points;
    std::vector<double> code_currents;
    double vpre;
    double up;
    double down;
    double fref;
    double window_low;
    double window_high;
    Calibration calibration;
};

std::vector<BandPoint> read_band_points(const std::string& path);
std::vector<double> read_gain_currents(const std::string& path);

LockPoint lock_point(const LockInputs& inputs, double target);

// largest kvco x I(code) / I(3) over the lock points with targets from low to high
WorstGain worst_gain(const LockInputs& inputs, double low, double high);

// word in [low, high] whose divider high time of round(NFRAC) half periods lies furthest from
// half a reference period, on the grid of a 20-bit fraction
struct HighTime {
    double nfrac;
    double offset_s;
};

HighTime worst_high_time(double low, double high, double fref);

}  // namespace tonra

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

// a line of a pattern that repeats every `period` reference cycles, at k fref / period
struct Line {
    double hz;
    Tone tone;
};

// phase of the clock in radians at the reference frequency and at twice it; with a period,
// every line up to twice the reference is fitted, and other is the largest of the rest from
// half the reference up
struct EdgeSpurs {
    int edges;
    double period;
    double residual_rms;
    Tone first;
    Tone second;
    Line other;
};

// vctrl ripple in volts at the reference frequency and at twice it, fitted as above
struct Ripple {
    Tone first;
    Tone second;
    Line other;
    double residual_rms;
};

// The window [from, to] must hold a whole number of patterns of `period` reference cycles, so
// that the lines fref / period apart are resolved; a shorter window is refused.
EdgeSpurs edge_spurs(const Samples& rising, double fref, double from, double to, int period = 1);

Ripple ripple_tones(const Samples& t, const Samples& v, double fref, double from, double to,
                    int period = 1);

// sideband of a narrow-band phase modulation of amplitude phi
double sideband_dbc(double phi);

// sideband of a frequency modulation kvco x volts at the offset
double ripple_sideband_dbc(double kvco, double volts, double offset);

// the same with the control voltage through a single pole before the oscillator
double pole_sideband_dbc(double kvco, double volts, double offset, double pole);

// the modulator's outputs after one FBC edge: the weight of an edge and the modulus and high
// time of the cycle that the edge starts
struct SequenceStep {
    int modulus;
    int half;
    int weight;
};

std::vector<SequenceStep> read_sequence(const std::string& path);

// feedback and reference edges of one reference cycle in lock at the word's exact period; the
// interpolated edge fba + weight / 16 Tvco lies residue after a quarter period past ref
struct FeedbackCycle {
    double ref;
    double fba_rise;
    double fba_fall;
    double fbb_rise;
    double fbb_fall;
    int weight;
    double residue;
};

// the word on the modulator's 20-bit grid
double grid_word(double nfrac);

// cycles edges from step skip on; ref rises at start + j Tref, and the feedback is placed so that
// the residue averages zero over the cycles from align_from on
std::vector<FeedbackCycle> feedback_cycles(const std::vector<SequenceStep>& steps, double nfrac,
                                           double fref, double start, int skip, int cycles,
                                           int align_from);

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

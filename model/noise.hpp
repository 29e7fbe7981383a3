#pragma once

#include <array>
#include <complex>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "linear.hpp"
#include "parameters.hpp"
#include "scenario.hpp"

namespace tonra::model {

struct Kick {
    std::string node;
    double time;    // s, middle of the pulse
    double charge;  // C
};

// noise densities across a sense resistor at the noise file's analysis frequency, V/sqrt(Hz):
// all generators of the device, and its flicker generator alone
struct DeviceNoise {
    double phase;  // cycles after the rising edge of the ring's reference node
    std::string node;
    std::string device;
    double total;
    double flicker;
};

struct StateNoise {
    double weight;  // share of the reference cycle spent in the state
    std::string device;
    double total;
    double flicker;
};

struct ProfilePoint {
    double offset;  // Hz
    double dbc;     // dBc/Hz
};

struct NoiseData {
    double sense_resistance = 0;
    double analysis_frequency = 0;
    std::vector<Kick> kicks;
    std::vector<double> edges;
    std::map<std::string, std::pair<std::string, double>> mirrors;  // node: source, shift
    std::map<std::string, std::pair<std::string, std::string>> terminals;
    std::string source_node;  // the ring's supply node, whose devices are counted apart
    std::vector<DeviceNoise> ring;
    std::vector<StateNoise> detector;
    double buffer_noise = 0;  // integrated output noise of one clock stage, V rms
    double buffer_slew = 0;   // V/s at the crossing
    int divider_stages = 0;
    std::vector<ProfilePoint> reference;
    std::map<int, std::array<double, units>> seeds;  // unit tail currents, A
    double skew_bound = 0;
};

// throws tonra::InputError naming the file and line
NoiseData read_noise(const std::string& path);

// impulse sensitivity: edge delay per unit charge, s/C, against phase in cycles
struct SensitivityPoint {
    double phase;
    double value;
};
using Sensitivity = std::vector<SensitivityPoint>;

struct RingSensitivity {
    double period;
    std::map<std::string, Sensitivity> nodes;
};

RingSensitivity impulse_sensitivity(const std::vector<Kick>& kicks, std::vector<double> edges);
double sensitivity_at(const Sensitivity& sensitivity, double phase);

// free-running timing noise S(f) = (white + flicker / f) / (2 pi f)^2 in s^2/Hz
struct RingNoise {
    double white;
    double flicker;
    double period;
    double source_white;  // the part through the source node alone
    double source_flicker;
    double sensitivity_rms;  // s/C over every kicked node and phase
    double sensitivity_dc;
};

RingNoise ring_noise(const NoiseData& data);

// current noise into the filter, A^2/Hz white and A^2 for the flicker term S = flicker / f
struct CurrentNoise {
    double white;
    double flicker;
};

CurrentNoise detector_noise(const NoiseData& data);

// rms timing jitter added to each feedback edge, s
double divider_jitter(const NoiseData& data);

// reference phase noise in dBc/Hz, log-linear between points, held beyond them
double reference_dbc(const std::vector<ProfilePoint>& profile, double offset);

std::complex<double> open_loop_gain(const LinearLoop& loop, double frequency);

struct RandomSources {
    RingNoise ring;
    CurrentNoise detector;
    double divider;  // s rms per edge
    std::vector<ProfilePoint> reference;
    double temperature;  // C, for the filter resistor
    double fref;
};

// output timing density of each source, s^2/Hz
struct Densities {
    double oscillator = 0;
    double detector = 0;
    double filter = 0;
    double divider = 0;
    double reference = 0;
    double total() const { return oscillator + detector + filter + divider + reference; }
};

Densities output_densities(const RandomSources& sources, const LinearLoop& loop,
                           double output_frequency, double frequency);

// integrated variance of each source from low to high, s^2
Densities integrated(const RandomSources& sources, const LinearLoop& loop, double output_frequency,
                     double low, double high);

// Hann-windowed spectrum of a sequence less its mean and slope
std::vector<std::complex<double>> windowed_spectrum(const std::vector<double>& sequence);

// variance of a sequence sampled at rate between low and high, from its windowed spectrum
double band_variance(const std::vector<std::complex<double>>& spectrum, std::size_t length,
                     double rate, double low, double high);
double band_variance(const std::vector<double>& sequence, double rate, double low, double high);

// largest line of a phase sequence (rad) within low to high, its main lobe summed, dBc
struct Line {
    double frequency;
    double dbc;
};
Line largest_line(const std::vector<double>& phase, double rate, double low, double high);

// interpolator INL of a seed: the matched table plus the end-point error of its unit currents,
// units 0 to w - 1 taking FBB
std::array<double, units + 1> seed_inl(const std::array<double, units + 1>& matched,
                                       const std::array<double, units>& currents);

// index of the largest value; the first of equal ones
std::size_t worst_index(const std::vector<double>& values);

// a noiseless run of the event model: cold start at the word, then length seconds in lock
struct LockedRun {
    int band;
    int gain;
    int coarse;
    double vctrl;
    double output_frequency;
    std::vector<double> timing;  // delay of the ring's edges at each reference cycle, s
    std::vector<int> weights;    // interpolator weight of each cycle's feedback edge
};

LockedRun locked_run(const Parameters& parameters, double nfrac, double length);

// the same from a session whose cold start has settled
LockedRun locked_run(Session& session, double length);

// rms timing error of the ring's edges against NFRAC x fref over a session's run from the ring's
// start, less its mean, s
double attempt_timing_rms(const Session& session);

LinearLoop loop_at(const Parameters& parameters, const LockedRun& run, double nfrac);

// the parameters with another INL table and an FBB skew in place of the fitted one
Parameters with_mismatch(const Parameters& parameters, const std::array<double, units + 1>& inl,
                         double skew);

// extra delay of each cycle's interpolated edge between two INL tables and skews
std::vector<double> interpolation_error(const std::vector<int>& weights,
                                        const std::array<double, units + 1>& inl,
                                        const std::array<double, units + 1>& base, double skew,
                                        double base_skew, double period);

// output spectrum of a run whose interpolated edges are moved by extra, which the loop
// follows through its closed-loop gain
std::vector<std::complex<double>> perturbed_spectrum(const LockedRun& run, const LinearLoop& loop,
                                                     const std::vector<double>& extra, double rate);

}  // namespace tonra::model

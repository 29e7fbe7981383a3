#pragma once

#include <array>

#include "parameters.hpp"

namespace tonra::model {

// the ring's frequency follows vs, which follows vctrl through the VS pole
class Oscillator {
public:
    struct State {
        double phase;  // cycles since the last rising edge
        double vs;
        double gate = 0;        // share of the gate filter's step reached since the bypass opened
        bool filtered = false;  // bypass open, so gfix settles through the filter
    };

    explicit Oscillator(const Parameters& parameters);

    // throws MeasureError for a band outside the fitted ones, or a coarse code other than
    // the table's own without its coarse points
    double frequency(int band, int code, double vs) const;
    double gain(int band, int code, double vctrl) const;  // Hz/V, negative

    // at the code the band table was measured at
    double frequency(int band, double vs) const { return frequency(band, table_code_, vs); }
    double gain(int band, double vctrl) const { return gain(band, table_code_, vctrl); }

    // frequency at code over frequency at the table's code, for the same band and vctrl
    double coarse_ratio(int band, int code) const;

    // vctrl taken as a ramp from vctrl0 to vctrl1 over dt
    State advance(const State& state, int band, int code, double vctrl0, double vctrl1, double dt) const;

    // time within dt at which the phase reaches 1, or a negative number
    double edge_within(const State& state, int band, int code, double vctrl0, double vctrl1,
                       double dt) const;

    double start_delay() const { return start_delay_; }

    // frequency over the band table's, for a gate filter state
    double gate_scale(double gate) const { return 1.0 - parameters_.gate_step * gate; }

private:
    const std::vector<BandPoint>& fitted_table(int band) const;

    const Parameters& parameters_;
    double tau_;
    double start_delay_;
    int table_code_;
    std::array<bool, coarse_codes> coarse_measured_{};
    std::array<std::array<double, bands>, coarse_codes> coarse_ratio_{};
};

// lowest frequency of the ring beyond its table
constexpr double frequency_floor = 1e8;

}  // namespace tonra::model

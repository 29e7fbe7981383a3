#pragma once

#include <optional>

#include "parameters.hpp"

namespace tonra::model {

// counts oscillator periods; the modulus and high time in force are those the logic
// presented at the end of the previous cycle
class Divider {
public:
    struct Edges {
        int modulus;
        double fba_rise;
        double fba_fall;
        double fbb_rise;
        double fbb_fall;
        double fbc_rise;
        double fbc_fall;
    };

    explicit Divider(const Parameters& parameters);

    // each rising oscillator edge; period is the ring's present period
    std::optional<Edges> clock(double time, double period, int mod, int half);

    // periods still to count before the cycle ends
    void preload(int remaining, int mod);

private:
    const Parameters& parameters_;
    int count_ = 0;
    int modulus_ = 8;
};

}  // namespace tonra::model

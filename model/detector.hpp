#pragma once

#include "parameters.hpp"

namespace tonra::model {

// XOR detector with the interpolator merged into its 16 unit tails
class Detector {
public:
    explicit Detector(const Parameters& parameters);

    // net current into out, positive into the filter; unit j takes FBB when j < weight
    double current(bool ref, bool fba, bool fbb, int weight, int gain) const;
    double parked() const { return parameters_.pd_parked; }

    // the INL moves the interpolated edge, so both feedback edges move with it
    double edge_shift(int weight, double period) const;

private:
    const Parameters& parameters_;
};

}  // namespace tonra::model

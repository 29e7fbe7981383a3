#pragma once

#include <vector>

#include "tonra/measure.hpp"

namespace tonra {

struct PhaseSample {
    int cycle;
    double time;
    double error;
};

// interpolated feedback edge less the reference edge less Tref/4, one sample a reference edge
std::vector<PhaseSample> phase_trace(const Samples& t, const Samples& ref, const Samples& fba,
                                     const Samples& fbb,
                                     const std::vector<const Samples*>& thermometer, double fref,
                                     double level, double from = data_start, double to = data_end);

struct StepResponse {
    double tau;
    double before_hz;
    double after_hz;
};

// single-pole fit of the per-period frequency after a control step at time `at`
StepResponse step_response(const Samples& rising, double at, int final_periods);

}  // namespace tonra

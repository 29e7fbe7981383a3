#include <cmath>

#include "check.hpp"
#include "detector.hpp"
#include "model_parameters.hpp"

using tonra::model::Detector;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double tref = 2e-9;
constexpr double tvco = tref / 8.825;

bool square(double t, double delay)
{
    const double phase = std::fmod(t - delay + 10 * tref, tref);
    return phase < tref / 2;
}

// mean over one reference period, fba delayed by phase and fbb one ring period after it
double mean_current(const Detector& detector, double phase, int weight, int gain)
{
    constexpr int steps = 20000;
    double sum = 0;
    for (int i = 0; i < steps; ++i) {
        const double t = (i + 0.5) * tref / steps;
        sum += detector.current(square(t, 0), square(t, phase), square(t, phase + tvco), weight, gain);
    }
    return sum / steps;
}

}  // namespace

int main()
{
    auto parameters = tonra_test::model_parameters();
    parameters.pd_offset = 0;
    const Detector ideal(parameters);
    const double current = parameters.pd_current;

    // triangle: +I/2 in phase, zero at quadrature, -I/2 in anti-phase
    CHECK_NEAR(mean_current(ideal, 0, 0, 3), current / 2, 1e-3 * current);
    CHECK_NEAR(mean_current(ideal, tref / 4, 0, 3), 0, 1e-3 * current);
    CHECK_NEAR(mean_current(ideal, tref / 2, 0, 3), -current / 2, 1e-3 * current);
    CHECK_NEAR(mean_current(ideal, -tref / 4, 0, 3), 0, 1e-3 * current);

    // a late feedback sinks current at I / pi per radian
    const double radian = tref / (2 * pi);
    const double slope = (mean_current(ideal, tref / 4 + 0.05 * radian, 0, 3) -
                          mean_current(ideal, tref / 4 - 0.05 * radian, 0, 3)) / 0.1;
    CHECK_NEAR(slope, -current / pi, 1e-3 * current);

    // weight w moves the edge by w/16 of a ring period toward FBB
    CHECK_NEAR(mean_current(ideal, tref / 4 - tvco / 2, 8, 3), 0, 1e-3 * current);
    CHECK_NEAR(mean_current(ideal, tref / 4 - tvco, 16, 3), 0, 1e-3 * current);
    CHECK(mean_current(ideal, tref / 4, 4, 3) < 0);

    // gain code scales current and offset alike
    parameters.pd_offset = 2e-6;
    const Detector offset(parameters);
    CHECK_NEAR(mean_current(offset, tref / 4, 0, 3), 2e-6, 1e-3 * current);
    CHECK_NEAR(mean_current(offset, 0, 0, 7),
               parameters.gain_ratio[7] * (current / 2 + 2e-6), 1e-3 * current);

    // positive INL delays the edge
    parameters.inl[5] = 0.5;
    const Detector shifted(parameters);
    CHECK_NEAR(shifted.edge_shift(5, tvco), 0.5 * tvco / 16, 1e-18);
    CHECK_NEAR(shifted.edge_shift(6, tvco), 0, 1e-18);

    return tonra_test::finish("detector");
}

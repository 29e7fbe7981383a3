#include <cmath>
#include <initializer_list>
#include <vector>

#include "check.hpp"
#include "model_parameters.hpp"
#include "scenario.hpp"
#include "tonra/errors.hpp"

using tonra::model::locked_step;
using tonra::model::phase_step;

int main()
{
    const auto parameters = tonra_test::model_parameters();

    // the preset point of band 9 for 4.4125 GHz; the detector acts from time zero, so the
    // response to a step is the difference from the run without one
    constexpr double vctrl = 0.3487;
    constexpr int cycles = 200;
    const auto still = phase_step(parameters, 8.825, 9, 3, 1, vctrl, 0, cycles);
    CHECK(still.size() == cycles);

    for (const double step : {20e-12, -20e-12}) {
        const auto trace = phase_step(parameters, 8.825, 9, 3, 1, vctrl, step, cycles);
        CHECK(trace.size() == cycles);
        CHECK(trace.front().cycle == 0);
        CHECK_NEAR(trace.front().error - still.front().error, step, 0.5e-12);

        // the response decays with little overshoot; a wrong sign would grow
        double overshoot = 0;
        for (std::size_t k = 0; k < trace.size(); ++k)
            overshoot = std::fmax(overshoot, -(trace[k].error - still[k].error) / step);
        CHECK(overshoot < 0.3);
        CHECK(std::fabs(trace[40].error - still[40].error) < 0.3 * std::fabs(step));
        CHECK(std::fabs(trace.back().error - still.back().error) < 0.05 * std::fabs(step));
    }

    // the same step from lock: the trace starts 10 cycles before the reference moves
    const auto locked_still = locked_step(parameters, 8.825, 9, 3, 1, vctrl, 0, 100, 10, cycles);
    CHECK(locked_still.size() == cycles + 10);
    for (const double step : {20e-12, -20e-12}) {
        const auto trace = locked_step(parameters, 8.825, 9, 3, 1, vctrl, step, 100, 10, cycles);
        CHECK(trace.size() == cycles + 10);
        CHECK(trace.front().cycle == 0);
        CHECK_NEAR(trace[9].error, locked_still[9].error, 1e-15);
        // the loop has acted for a quarter period when the first moved edge is measured
        CHECK_NEAR(trace[10].error - locked_still[10].error, step, 1.5e-12);
        CHECK(std::fabs(trace[50].error - locked_still[50].error) < 0.3 * std::fabs(step));
        CHECK(std::fabs(trace.back().error - locked_still.back().error) < 0.05 * std::fabs(step));
    }
    CHECK_THROWS(locked_step(parameters, 8.825, 9, 3, 1, vctrl, 20e-12, 10, 10, cycles), tonra::MeasureError);

    // in lock the mean error is the offset current's shift less that of the long high time
    double sum = 0;
    for (std::size_t k = cycles / 2; k < still.size(); ++k)
        sum += still[k].error;
    const double mean = sum / (cycles / 2);
    const double tvco = 1 / (8.825 * parameters.fref);
    const double expected = parameters.pd_offset / parameters.pd_current / (2 * parameters.fref) -
                            (9 - 8.825) * tvco / 2 / 2;
    CHECK_NEAR(mean, expected, 1e-12);

    return tonra_test::finish("step");
}

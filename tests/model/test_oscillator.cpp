#include <cmath>
#include <vector>

#include "check.hpp"
#include "model_parameters.hpp"
#include "oscillator.hpp"

using tonra::model::Oscillator;

namespace {

constexpr double pi = 3.14159265358979323846;

// rising edges over span, stepping as the loop does
std::vector<double> edges(const Oscillator& oscillator, int band, double vctrl, double span)
{
    std::vector<double> times;
    Oscillator::State state{0, vctrl};
    double t = 0;
    constexpr double step = 20e-12;
    while (t < span) {
        const double within = oscillator.edge_within(state, band, vctrl, vctrl, step);
        const double dt = within >= 0 ? within : step;
        state = oscillator.advance(state, band, vctrl, vctrl, dt);
        t += dt;
        if (within >= 0) {
            times.push_back(t);
            state.phase = 0;
        }
    }
    return times;
}

}  // namespace

int main()
{
    const auto parameters = tonra_test::model_parameters();
    const Oscillator oscillator(parameters);

    // table points, linear between them, negative gain
    CHECK_NEAR(oscillator.frequency(9, 0.35), 4.410e9, 1.0);
    const double between = (oscillator.frequency(9, 0.35) + oscillator.frequency(9, 0.41475)) / 2;
    CHECK_NEAR(oscillator.frequency(9, (0.35 + 0.41475) / 2), between, 1.0);
    CHECK(oscillator.gain(9, 0.35) < -1.5e9 && oscillator.gain(9, 0.35) > -1.8e9);
    CHECK(oscillator.frequency(10, 0.35) > oscillator.frequency(9, 0.35));

    // beyond the table: linear, then the floor
    const double slope = oscillator.gain(9, 0.47);
    CHECK_NEAR(oscillator.frequency(9, 0.6), oscillator.frequency(9, 0.4795) + slope * (0.6 - 0.4795), 1.0);
    CHECK_NEAR(oscillator.frequency(9, 5.0), tonra::model::frequency_floor, 1.0);

    // edges at constant frequency, one period apart from the first
    const double frequency = oscillator.frequency(9, 0.35);
    const std::vector<double> times = edges(oscillator, 9, 0.35, 20e-9);
    CHECK(times.size() == static_cast<std::size_t>(std::floor(20e-9 * frequency)));
    CHECK_NEAR(times.front(), 1 / frequency, 1e-16);
    CHECK_NEAR((times.back() - times.front()) / static_cast<double>(times.size() - 1), 1 / frequency, 1e-17);

    // vs follows a vctrl step through the VS pole
    const double tau = 1 / (2 * pi * parameters.vs_pole);
    const Oscillator::State state = oscillator.advance({0, 0.30}, 9, 0.40, 0.40, tau);
    CHECK_NEAR(state.vs, 0.40 - 0.10 * std::exp(-1.0), 1e-9);

    // a vanishing step leaves vs where it was, a long one brings it to vctrl
    const Oscillator::State still = oscillator.advance({0, 0.30}, 9, 0.30, 0.45, 1e-21);
    CHECK_NEAR(still.vs, 0.30, 1e-9);
    const Oscillator::State settled = oscillator.advance({0, 0.30}, 9, 0.40, 0.40, 40 * tau);
    CHECK_NEAR(settled.vs, 0.40, 1e-9);

    return tonra_test::finish("oscillator");
}

#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "model_parameters.hpp"
#include "oscillator.hpp"
#include "tonra/errors.hpp"

using tonra::model::Oscillator;
using tonra::model::read_parameters;
using tonra_test::variant;

namespace {

constexpr double pi = 3.14159265358979323846;

// rising edges over span, stepping as the loop does
std::vector<double> edges(const Oscillator& oscillator, int band, int code, double vctrl, double span)
{
    std::vector<double> times;
    Oscillator::State state{0, vctrl};
    double t = 0;
    constexpr double step = 20e-12;
    while (t < span) {
        const double within = oscillator.edge_within(state, band, code, vctrl, vctrl, step);
        const double dt = within >= 0 ? within : step;
        state = oscillator.advance(state, band, code, vctrl, vctrl, dt);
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
    const std::vector<double> times = edges(oscillator, 9, 1, 0.35, 20e-9);
    CHECK(times.size() == static_cast<std::size_t>(std::floor(20e-9 * frequency)));
    CHECK_NEAR(times.front(), 1 / frequency, 1e-16);
    CHECK_NEAR((times.back() - times.front()) / static_cast<double>(times.size() - 1), 1 / frequency, 1e-17);

    // vs follows a vctrl step through the VS pole
    const double tau = 1 / (2 * pi * parameters.vs_pole);
    const Oscillator::State state = oscillator.advance({0, 0.30}, 9, 1, 0.40, 0.40, tau);
    CHECK_NEAR(state.vs, 0.40 - 0.10 * std::exp(-1.0), 1e-9);

    // a vanishing step leaves vs where it was, a long one brings it to vctrl
    const Oscillator::State still = oscillator.advance({0, 0.30}, 9, 1, 0.30, 0.45, 1e-21);
    CHECK_NEAR(still.vs, 0.30, 1e-9);
    const Oscillator::State settled = oscillator.advance({0, 0.30}, 9, 1, 0.40, 0.40, 40 * tau);
    CHECK_NEAR(settled.vs, 0.40, 1e-9);

    // coarse code 3 at 1.2, 1.3 and 1.5 times code 1 at bands 0, 8 and 15, log-linear between
    const std::string points = "corner tt\n"
                               "coarse 1 0 0.35 3.0e9\ncoarse 1 8 0.35 4.0e9\ncoarse 1 15 0.35 5.0e9\n"
                               "coarse 3 0 0.35 3.6e9\ncoarse 3 8 0.35 5.2e9\ncoarse 3 15 0.35 7.5e9";
    const auto coarse = read_parameters(variant("coarse_points", "", "corner", points));
    const Oscillator scaled(coarse);
    CHECK_NEAR(scaled.coarse_ratio(8, 1), 1.0, 1e-12);
    CHECK_NEAR(scaled.coarse_ratio(0, 3), 1.2, 1e-9);
    CHECK_NEAR(scaled.coarse_ratio(4, 3), std::sqrt(1.2 * 1.3), 1e-9);
    CHECK_NEAR(scaled.coarse_ratio(12, 3), 1.3 * std::pow(1.5 / 1.3, 4.0 / 7.0), 1e-9);
    CHECK_NEAR(scaled.coarse_ratio(15, 3), 1.5, 1e-9);
    CHECK_NEAR(scaled.frequency(8, 3, 0.40), 1.3 * oscillator.frequency(8, 0.40), 1.0);
    CHECK_NEAR(scaled.frequency(8, 1, 0.40), oscillator.frequency(8, 0.40), 1e-3);
    CHECK_NEAR(scaled.gain(8, 3, 0.40), 1.3 * oscillator.gain(8, 0.40), 1.0);
    CHECK_THROWS(scaled.frequency(8, 2, 0.40), tonra::MeasureError);
    CHECK_THROWS(oscillator.frequency(8, 3, 0.40), tonra::MeasureError);
    CHECK_THROWS(scaled.frequency(8, 4, 0.40), tonra::MeasureError);

    // a table measured at code 3 runs slower at code 1
    const auto at_three = read_parameters(variant("coarse_table_three", "", "corner", points + "\ncoarse_code 3"));
    CHECK_NEAR(Oscillator(at_three).frequency(8, 1, 0.40), oscillator.frequency(8, 0.40) / 1.3, 1.0);

    // edges at code 3 come 1.3 times as often
    const std::vector<double> fast = edges(scaled, 8, 3, 0.35, 20e-9);
    CHECK(fast.size() > 1);
    if (fast.size() > 1)
        CHECK_NEAR((fast.back() - fast.front()) / static_cast<double>(fast.size() - 1),
                   1 / (1.3 * oscillator.frequency(8, 0.35)), 1e-17);
    // the gate filter: nothing while bypassed, then 1 % slower with a 200 ns time constant
    const auto gated = read_parameters(variant("gate_filter", "", "corner", "corner tt\ngate_filter 0.01 200e-9"));
    const Oscillator filter(gated);
    const double base = filter.frequency(9, 0.35);
    Oscillator::State open{0, 0.35, 0, true};
    const Oscillator::State one = filter.advance(open, 9, 1, 0.35, 0.35, 200e-9);
    CHECK_NEAR(one.gate, 1 - std::exp(-1.0), 1e-12);
    CHECK_NEAR(filter.gate_scale(one.gate), 1 - 0.01 * (1 - std::exp(-1.0)), 1e-12);
    double cycles = 0;
    double gate = 0;
    for (int i = 0; i < 10000; ++i) {
        open.phase = 0;
        open.gate = gate;
        const Oscillator::State next = filter.advance(open, 9, 1, 0.35, 0.35, 20e-12);
        cycles += next.phase;
        gate = next.gate;
    }
    const double expected = base * (200e-9 - 0.01 * (200e-9 - 200e-9 * (1 - std::exp(-1.0))));
    CHECK_NEAR(cycles, expected, 1e-3);
    const Oscillator::State bypassed = filter.advance({0, 0.35, 0.8, false}, 9, 1, 0.35, 0.35, 20e-12);
    CHECK_NEAR(bypassed.gate, 0.0, 1e-15);
    const Oscillator::State settled_gate = filter.advance({0, 0.35, 1.0, true}, 9, 1, 0.35, 0.35, 1e-9);
    CHECK_NEAR(settled_gate.phase, 0.99 * base * 1e-9, 1e-6);
    CHECK_NEAR(Oscillator(parameters).advance({0, 0.35, 0, true}, 9, 1, 0.35, 0.35, 1e-9).phase, base * 1e-9, 1e-6);
    CHECK_THROWS(read_parameters(variant("gate_filter_large", "", "corner", "corner tt\ngate_filter 0.2 200e-9")),
                 tonra::InputError);
    CHECK_THROWS(read_parameters(variant("gate_filter_short", "", "corner", "corner tt\ngate_filter 0.01")),
                 tonra::InputError);
    CHECK_THROWS(read_parameters(variant("gate_filter_tau", "", "corner", "corner tt\ngate_filter 0.01 0")),
                 tonra::InputError);

    return tonra_test::finish("oscillator");
}

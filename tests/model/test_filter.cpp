#include <cmath>
#include <initializer_list>

#include "check.hpp"
#include "filter.hpp"

using tonra::model::Filter;

int main()
{
    constexpr double r = 1.6e3;
    constexpr double c1 = 35e-12;
    constexpr double c2 = 1.2e-12;
    const Filter filter(r, c1, c2, 320);

    // current step from rest: the charge ramps, and the drop across R settles to I R C1 / (C1 + C2)
    constexpr double current = 100e-6;
    const double tau = r * c1 * c2 / (c1 + c2);
    for (const double t : {0.2e-9, 1e-9, 3e-9, 20e-9}) {
        const Filter::State state = filter.advance({0.3, 0.3}, current, false, 0, t);
        const double drop = current * r * c1 / (c1 + c2) * (1 - std::exp(-t / tau));
        const double charge = 0.3 + current * t / (c1 + c2);
        CHECK_NEAR(state.vctrl, charge + c1 / (c1 + c2) * drop, 1e-9);
        CHECK_NEAR(state.zero, charge - c2 / (c1 + c2) * drop, 1e-9);
    }

    // one long step equals many short ones
    Filter::State stepped{0.25, 0.2};
    for (int i = 0; i < 1000; ++i)
        stepped = filter.advance(stepped, -current, false, 0, 10e-12);
    const Filter::State whole = filter.advance({0.25, 0.2}, -current, false, 0, 10e-9);
    CHECK_NEAR(stepped.vctrl, whole.vctrl, 1e-9);
    CHECK_NEAR(stepped.zero, whole.zero, 1e-9);
    CHECK(whole.vctrl < 0.25);

    // the preset pulls both nodes to its voltage, C1 with time constant near preset_r (C1 + C2)
    const Filter::State preset = filter.advance({0.2, 0.2}, 0, true, 0.35, 320 * (c1 + c2));
    CHECK_NEAR(preset.zero, 0.35 - 0.15 * std::exp(-1.0), 2e-3);
    const Filter::State held = filter.advance({0.2, 0.2}, 0, true, 0.35, 200e-9);
    CHECK_NEAR(held.vctrl, 0.35, 1e-6);
    CHECK_NEAR(held.zero, 0.35, 1e-6);

    return tonra_test::finish("filter");
}

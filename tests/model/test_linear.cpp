#include "check.hpp"
#include "linear.hpp"
#include "tonra/errors.hpp"

using tonra::model::analyse;
using tonra::model::LinearLoop;

namespace {

// the first loop of the design review
LinearLoop first_loop()
{
    LinearLoop loop;
    loop.current = 320e-6;
    loop.resistance = 2.2e3;
    loop.c1 = 16e-12;
    loop.c2 = 0.5e-12;
    loop.kvco = 1e9;
    loop.n = 8.825;
    return loop;
}

}  // namespace

int main()
{
    // plain type-II loop
    const auto plain = analyse(first_loop());
    CHECK_NEAR(plain.bandwidth / 1e6, 34.1, 0.05);
    CHECK_NEAR(plain.phase_margin, 70.2, 0.05);
    CHECK_NEAR(plain.crossover / 1e6, 24.7, 0.05);

    // with the detector's averaging delay and the VS pole
    LinearLoop delayed = first_loop();
    delayed.delay = 0.5e-9;
    delayed.vs_pole = 250e6;
    const auto full = analyse(delayed);
    CHECK_NEAR(full.bandwidth / 1e6, 42.7, 0.05);
    CHECK_NEAR(full.phase_margin, 60.2, 0.05);
    CHECK(full.peaking_db > plain.peaking_db);

    // the planned loop (192 uA, 1.6 kOhm, 35 pF, 1.2 pF, 1.5 GHz/V, Tref/4, 250 MHz), whose
    // bandwidth falls as N rises
    const double planned[][2] = {{8.0, 29.4}, {8.8, 26.3}, {9.6, 23.7}};
    for (const auto& [n, bandwidth] : planned) {
        const auto response = analyse({192e-6, 1.6e3, 35e-12, 1.2e-12, 1.5e9, n, 0.5e-9, 250e6});
        CHECK_NEAR(response.bandwidth / 1e6, bandwidth, 0.05);
    }
    const auto nominal = analyse({192e-6, 1.6e3, 35e-12, 1.2e-12, 1.5e9, 8.8, 0.5e-9, 250e6});
    CHECK_NEAR(nominal.crossover / 1e6, 16.1, 0.05);
    CHECK_NEAR(nominal.phase_margin, 62.8, 0.05);
    CHECK_NEAR(nominal.peaking_db, 1.2, 0.05);

    // half the current lowers the bandwidth well below the first loop's
    LinearLoop half = first_loop();
    half.current /= 2;
    CHECK(analyse(half).bandwidth / 1e6 < 25.0);

    LinearLoop broken = first_loop();
    broken.kvco = 0;
    CHECK_THROWS(analyse(broken), tonra::MeasureError);

    return tonra_test::finish("linear");
}

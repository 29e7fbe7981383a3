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

    // half the current lowers the bandwidth well below the first loop's
    LinearLoop half = first_loop();
    half.current /= 2;
    CHECK(analyse(half).bandwidth / 1e6 < 25.0);

    LinearLoop broken = first_loop();
    broken.kvco = 0;
    CHECK_THROWS(analyse(broken), tonra::MeasureError);

    return tonra_test::finish("linear");
}

#include <cmath>
#include <initializer_list>
#include <vector>

#include "check.hpp"
#include "counter.hpp"
#include "divider.hpp"
#include "model_parameters.hpp"
#include "reference.hpp"

using tonra::model::Counter;
using tonra::model::Divider;
using tonra::model::Reference;

namespace {

constexpr double tref = 2e-9;

std::vector<double> rising_edges(const Reference& reference, double from, double to)
{
    std::vector<double> rises;
    for (double t = from;;) {
        const Reference::Edge edge = reference.next_edge(t);
        if (edge.time > to)
            return rises;
        if (edge.level)
            rises.push_back(edge.time);
        t = edge.time;
    }
}

}  // namespace

int main()
{
    // reference: 50 % duty, and 20 missing rising edges either way
    const Reference plain(500e6, 0.0);
    CHECK(plain.level(0.1e-9) && !plain.level(1.1e-9));
    CHECK(rising_edges(plain, 0.5e-9, 100.5e-9).size() == 50);
    for (const bool stuck_high : {true, false}) {
        Reference lost(500e6, 0.0);
        lost.outage(10.5e-9, 20, stuck_high);
        CHECK(rising_edges(lost, 0.5e-9, 100.5e-9).size() == 30);
        CHECK(lost.level(30e-9 + 0.3 * tref) == stuck_high);
        CHECK(lost.level(30e-9 + 0.7 * tref) == stuck_high);
        CHECK_NEAR(lost.return_time(), stuck_high ? 52e-9 + tref / 2 : 52e-9, 1e-15);
        CHECK(rising_edges(lost, 50e-9, 56e-9).front() == (stuck_high ? 54e-9 : 52e-9));
    }
    Reference moved(500e6, 0.0);
    moved.move(10.5e-9, -20e-12);
    CHECK_NEAR(moved.next_edge(11.5e-9).time, 12e-9 - 20e-12, 1e-18);

    // counter: ck/2 while enabled, held after, cleared on the next enable. Opened at phase
    // 0.7, 567 ck edges and a close at 0.2 leave 566 ckb edges (q 284, qp 1, rb 10), and a
    // close at 0.6 567 (rb 01).
    Counter counter;
    counter.enable(true, 0.7);
    for (int i = 0; i < 567; ++i)
        counter.clock();
    CHECK(counter.outputs(0.2).q == 284 && counter.outputs(0.2).qp == 1);
    CHECK(counter.ckb_edges(0.2) == 566 && counter.outputs(0.2).rb == 2);
    CHECK(counter.ckb_edges(0.6) == 567 && counter.outputs(0.6).rb == 1);
    counter.enable(false, 0.2);
    counter.clock();
    const tonra::model::Count held = counter.outputs(0.9);
    CHECK(held.q == 284 && held.qp == 1 && held.rb == 2);
    counter.enable(true, 0.1);
    CHECK(counter.outputs(0.1).q == 0 && counter.outputs(0.1).qp == 0 && counter.outputs(0.1).rb == 0);

    // opened at 0.1 and closed at 0.6 after 564 ck edges: 565 ckb edges, q 282, qp 0, rb 11
    for (int i = 0; i < 564; ++i)
        counter.clock();
    counter.enable(false, 0.6);
    CHECK(counter.outputs(0.0).q == 282 && counter.outputs(0.0).qp == 0 && counter.outputs(0.0).rb == 3);

    // divider: modulus from the code of the cycle before, delays and the one-period spacing
    const auto parameters = tonra_test::model_parameters();
    Divider divider(parameters);
    divider.preload(8, 1);
    const double period = 1 / 4.4e9;
    std::vector<double> ends;
    std::vector<int> moduli;
    double last_fba = 0;
    double last_fbb = 0;
    double last_fbc = 0;
    int mod = 0;
    for (int k = 1; k <= 60; ++k) {
        const auto edges = divider.clock(k * period, period, mod, 9);
        if (!edges)
            continue;
        ends.push_back(k * period);
        moduli.push_back(edges->modulus);
        last_fba = edges->fba_rise - k * period;
        last_fbb = edges->fbb_rise - edges->fba_rise;
        last_fbc = edges->fbc_fall - edges->fbc_rise;
        mod = mod == 0 ? 2 : 0;
    }
    CHECK(moduli.size() >= 5);
    CHECK(moduli[0] == 9 && moduli[1] == 8 && moduli[2] == 10 && moduli[3] == 8);
    CHECK_NEAR(ends[1] - ends[0], 8 * period, 1e-15);
    CHECK_NEAR(last_fba, 60e-12, 1e-18);
    CHECK_NEAR(last_fbb, period + 267.79e-12 - 60e-12 - 1 / 4.8e9, 1e-17);
    CHECK_NEAR(last_fbc, 9 * period / 2, 1e-17);

    return tonra_test::finish("blocks");
}

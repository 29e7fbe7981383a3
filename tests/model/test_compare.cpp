#include <cmath>
#include <vector>

#include "check.hpp"
#include "compare.hpp"
#include "model_parameters.hpp"
#include "tonra/errors.hpp"

using tonra::model::compare;
using tonra::model::read_trace;
using tonra::model::TracePoint;

namespace {

constexpr double step = 20e-12;

std::vector<TracePoint> settling(double scale, long worst_cycle, double extra)
{
    std::vector<TracePoint> trace;
    for (long k = 0; k < 40; ++k) {
        double error = scale * step * std::exp(-static_cast<double>(k) / 6) * std::cos(0.3 * static_cast<double>(k));
        if (k == worst_cycle)
            error += extra;
        trace.push_back({k, 2e-9 * static_cast<double>(k), error});
    }
    return trace;
}

}  // namespace

int main()
{
    const auto model = settling(1.0, -1, 0);

    // a 3 ps gap at cycle 12 of a 20 ps step is 15 %, whichever trace comes first
    const auto transistors = settling(1.0, 12, 3e-12);
    const auto forward = compare(model, transistors, step);
    const auto backward = compare(transistors, model, step);
    CHECK_NEAR(forward.percent, 15.0, 1e-9);
    CHECK_NEAR(backward.percent, 15.0, 1e-9);
    CHECK(forward.worst_cycle == 12 && backward.worst_cycle == 12);
    CHECK(forward.cycles == 40);

    // a response of the wrong sign is 200 % off at the step
    const auto inverted = settling(-1.0, -1, 0);
    CHECK_NEAR(compare(model, inverted, step).percent, 200.0, 1e-9);
    CHECK_NEAR(compare(model, inverted, -step).percent, 200.0, 1e-9);

    // identical traces agree exactly
    CHECK_NEAR(compare(model, model, step).percent, 0.0, 1e-12);

    // too few shared cycles, a zero step
    const std::vector<TracePoint> short_trace(model.begin(), model.begin() + 3);
    CHECK_THROWS(compare(model, short_trace, step), tonra::MeasureError);
    CHECK_THROWS(compare(model, transistors, 0.0), tonra::MeasureError);

    // against a baseline: each trace less its own mean over the first cycles, so a constant
    // offset between them is no gap, and a 3 ps gap after the step is 15 % in either order
    const auto shifted = [](const std::vector<TracePoint>& trace, double offset, int baseline) {
        std::vector<TracePoint> out;
        for (long k = 0; k < baseline; ++k)
            out.push_back({k, 2e-9 * static_cast<double>(k), offset + (k % 2 ? 1e-12 : -1e-12)});
        for (const TracePoint& point : trace)
            out.push_back({point.cycle + baseline, point.time, point.error + offset});
        return out;
    };
    const auto early = shifted(model, -60e-12, 10);
    const auto late = shifted(model, -90e-12, 10);
    const auto late_gap = shifted(transistors, -90e-12, 10);
    CHECK_NEAR(compare(early, late, step, 8, 10).percent, 0.0, 1e-9);
    CHECK_NEAR(compare(early, late, step).percent, 150.0, 1e-6);
    const auto forward_base = compare(early, late_gap, step, 8, 10);
    const auto backward_base = compare(late_gap, early, step, 8, 10);
    CHECK_NEAR(forward_base.percent, 15.0, 1e-9);
    CHECK_NEAR(backward_base.percent, 15.0, 1e-9);
    CHECK(forward_base.worst_cycle == 22 && forward_base.cycles == 40);

    // a baseline cycle missing from a trace, or a negative baseline
    auto gapped = late;
    gapped.erase(gapped.begin() + 3);
    CHECK_THROWS(compare(early, gapped, step, 8, 10), tonra::MeasureError);
    CHECK_THROWS(compare(early, late, step, 8, -1), tonra::MeasureError);

    // trace files: round trip, then garbled and missing input
    tonra::model::write_trace("trace_round_trip.txt", model);
    const auto reread = read_trace("trace_round_trip.txt");
    CHECK(reread.size() == model.size());
    CHECK_NEAR(reread[5].error, model[5].error, 1e-17);
    CHECK_THROWS(read_trace(tonra_test::case_path("trace_garbled.txt")), tonra::InputError);
    CHECK_THROWS(read_trace(tonra_test::case_path("trace_unordered.txt")), tonra::InputError);
    CHECK_THROWS(read_trace(tonra_test::case_path("empty.txt")), tonra::InputError);
    CHECK_THROWS(read_trace("no_such_trace.txt"), tonra::InputError);

    return tonra_test::finish("compare");
}

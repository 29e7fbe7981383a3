#include <cmath>
#include <vector>

#include "check.hpp"
#include "signals.hpp"
#include "tonra/errors.hpp"
#include "tonra/trace.hpp"

namespace {

using tonra_test::Pwl;

constexpr double ps = 1e-12;
constexpr double fref = 500e6;
constexpr double tref = 1 / fref;
constexpr double tvco = 226.6 * ps;
constexpr double ramp = 10 * ps;
constexpr int units = 16;
constexpr int cycles = 6;
constexpr double ref_delay = 300 * ps;

struct Record {
    std::vector<double> t;
    std::vector<double> ref;
    std::vector<double> fba;
    std::vector<double> fbb;
    std::vector<std::vector<double>> weights;

    std::vector<const std::vector<double>*> thermometer() const
    {
        std::vector<const std::vector<double>*> lines;
        for (const std::vector<double>& line : weights)
            lines.push_back(&line);
        return lines;
    }
};

// cycle k: the interpolated edge is errors[k] after quadrature with weight weights[k], so fba
// itself comes weights[k]/16 of an oscillator period earlier
Record record_of(const std::vector<double>& errors, const std::vector<int>& weights)
{
    Record record;
    record.t = tonra_test::grid(cycles * tref + 1e-9, 1 * ps);
    Pwl ref(0.0);
    Pwl fba(0.0);
    Pwl fbb(0.0);
    std::vector<Pwl> lines(units, Pwl(0.0));
    std::vector<int> levels(units, 0);
    for (int k = 0; k < cycles; ++k) {
        const double r = ref_delay + k * tref;
        ref.step(r, ramp, 0.7);
        ref.step(r + tref / 2, ramp, 0.0);
        const double a = r + tref / 4 + errors[k] - weights[k] * tvco / units;
        fba.step(a, ramp, 0.7);
        fba.step(a + tref / 2, ramp, 0.0);
        fbb.step(a + tvco, ramp, 0.7);
        fbb.step(a + tvco + tref / 2, ramp, 0.0);
        for (int j = 0; j < units; ++j) {
            const int high = j < weights[k] ? 1 : 0;
            if (high != levels[j])
                lines[j].step(a - 200 * ps, ramp, 0.7 * high);
            levels[j] = high;
        }
    }
    record.ref = tonra_test::sample(record.t, ref);
    record.fba = tonra_test::sample(record.t, fba);
    record.fbb = tonra_test::sample(record.t, fbb);
    for (const Pwl& line : lines)
        record.weights.push_back(tonra_test::sample(record.t, line));
    return record;
}

std::vector<tonra::PhaseSample> trace_of(const Record& record)
{
    return tonra::phase_trace(record.t, record.ref, record.fba, record.fbb, record.thermometer(), fref,
                              0.35);
}

// late and early feedback, one with fba ahead of the reference edge itself
void known_errors_in_both_orders()
{
    const std::vector<double> errors{100 * ps, -40 * ps, 7 * ps, -620 * ps, 450 * ps, 0.0};
    const std::vector<int> weights{3, 16, 0, 8, 11, 5};
    const std::vector<tonra::PhaseSample> trace = trace_of(record_of(errors, weights));
    CHECK(trace.size() == static_cast<std::size_t>(cycles));
    for (std::size_t k = 0; k < trace.size() && k < errors.size(); ++k) {
        CHECK(trace[k].cycle == static_cast<int>(k));
        CHECK_NEAR(trace[k].time, ref_delay + static_cast<double>(k) * tref, 0.01 * ps);
        CHECK_NEAR(trace[k].error, errors[k], 0.01 * ps);
    }
}

// the weights count: the same fba edges read with every weight at zero move by w/16 of a period
void weights_move_the_edge()
{
    const std::vector<double> errors(cycles, 0.0);
    const std::vector<int> weights{16, 8, 4, 2, 1, 0};
    Record record = record_of(errors, weights);
    for (std::vector<double>& line : record.weights)
        line.assign(line.size(), 0.0);
    const std::vector<tonra::PhaseSample> trace = trace_of(record);
    for (std::size_t k = 0; k < trace.size(); ++k)
        CHECK_NEAR(trace[k].error, -weights[k] * tvco / units, 0.01 * ps);
}

void window_and_missing_edges()
{
    const std::vector<double> errors(cycles, 20 * ps);
    const std::vector<int> weights(cycles, 4);
    const Record record = record_of(errors, weights);

    const std::vector<tonra::PhaseSample> later = tonra::phase_trace(
        record.t, record.ref, record.fba, record.fbb, record.thermometer(), fref, 0.35, 2e-9, 8e-9);
    CHECK(later.size() == 3);
    CHECK(!later.empty() && later.front().cycle == 0);
    CHECK(!later.empty() && std::fabs(later.front().time - (ref_delay + tref)) < 0.01 * ps);

    Record no_fba = record;
    no_fba.fba.assign(no_fba.fba.size(), 0.0);
    CHECK_THROWS(trace_of(no_fba), tonra::MeasureError);
    Record no_fbb = record;
    no_fbb.fbb.assign(no_fbb.fbb.size(), 0.0);
    CHECK_THROWS(trace_of(no_fbb), tonra::MeasureError);
    CHECK_THROWS(tonra::phase_trace(record.t, record.ref, record.fba, record.fbb, {}, fref, 0.35),
                 tonra::MeasureError);
    CHECK_THROWS(tonra::phase_trace(record.t, record.ref, record.fba, record.fbb, record.thermometer(),
                                    fref, 0.35, 20e-9),
                 tonra::MeasureError);
}

// rising edges of a clock whose frequency moves from f0 to f1 with time constant tau
std::vector<double> stepped_clock(double f0, double f1, double at, double tau, double stop)
{
    std::vector<double> rising;
    double phase = 0.0;
    const double step = 0.05 * ps;
    for (double t = 0.0; t < stop; t += step) {
        const double f = t < at ? f0 : f1 + (f0 - f1) * std::exp(-(t - at) / tau);
        const double next = phase + f * step;
        if (std::floor(next) > std::floor(phase))
            rising.push_back(t + step * (std::floor(next) - phase) / (next - phase));
        phase = next;
    }
    return rising;
}

void step_up_and_down()
{
    const tonra::StepResponse down = tonra::step_response(stepped_clock(4.5e9, 4.2e9, 3e-9, 640 * ps, 10e-9), 3e-9, 5);
    CHECK_NEAR(down.tau, 640 * ps, 25 * ps);
    CHECK_NEAR(down.before_hz, 4.5e9, 1e6);
    CHECK_NEAR(down.after_hz, 4.2e9, 2e6);

    const tonra::StepResponse up = tonra::step_response(stepped_clock(4.2e9, 4.5e9, 3e-9, 320 * ps, 10e-9), 3e-9, 5);
    CHECK_NEAR(up.tau, 320 * ps, 25 * ps);
    CHECK_NEAR(up.after_hz, 4.5e9, 2e6);

    CHECK_THROWS(tonra::step_response(stepped_clock(4.2e9, 4.2e9, 3e-9, 320 * ps, 10e-9), 3e-9, 5),
                 tonra::MeasureError);
    CHECK_THROWS(tonra::step_response(stepped_clock(4.2e9, 4.5e9, 3e-9, 320 * ps, 4e-9), 3e-9, 5),
                 tonra::MeasureError);
    CHECK_THROWS(tonra::step_response(stepped_clock(4.2e9, 4.5e9, 3e-9, 320 * ps, 10e-9), 0.1e-9, 5),
                 tonra::MeasureError);
}

}  // namespace

int main()
{
    known_errors_in_both_orders();
    weights_move_the_edge();
    window_and_missing_edges();
    step_up_and_down();
    return tonra_test::finish("trace");
}

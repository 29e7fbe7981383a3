#include <cmath>
#include <vector>

#include "check.hpp"
#include "signals.hpp"
#include "tonra/errors.hpp"
#include "tonra/lock.hpp"

namespace {

using tonra_test::Pwl;

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double fref = 500e6;
constexpr double tref = 1 / fref;
constexpr double nfrac = 8.25;
constexpr double tvco = tref / nfrac;
constexpr double ramp = 10 * ps;
constexpr double offset = 3 * ps;
constexpr int units = 16;
constexpr int periods = 24;
constexpr double ref_delay = 100 * ps;

struct Record {
    std::vector<double> t;
    std::vector<double> out;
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

struct Options {
    double output_offset_hz = 0.0;
    std::vector<int> weight_error;
    double fba_stops = 1.0;
    int length = periods;
    bool late_weights = false;
};

// fba edge k is early by acc[k] oscillator periods, and weight w[k] = 16 acc[k] plus an error in units
Record locked_record(const Options& options)
{
    const std::vector<int>& weight_error = options.weight_error;
    Record record;
    record.t = tonra_test::grid(options.length * tref + 0.5e-9, 1 * ps);
    Pwl ref(0.0);
    Pwl fba(0.0);
    Pwl fbb(0.0);
    std::vector<Pwl> weights(units, Pwl(0.0));
    double acc = 0.0;
    std::vector<int> levels(units, 0);
    for (int k = 0; k <= options.length; ++k) {
        const double r = k * tref + ref_delay;
        ref.step(r, ramp, 0.7);
        ref.step(r + tref / 2, ramp, 0.0);

        const double a = r + tref / 4 + offset - acc * tvco;
        if (a < options.fba_stops) {
            fba.step(a, ramp, 0.7);
            fba.step(a + tref / 2, ramp, 0.0);
        }
        fbb.step(a + tvco, ramp, 0.7);
        fbb.step(a + tvco + tref / 2, ramp, 0.0);

        // weights settle at the reference edge, well before fba, or late between fba and fbb
        const double change = options.late_weights ? a + tvco / 2 : r;
        const int error = static_cast<std::size_t>(k) < weight_error.size() ? weight_error[k] : 0;
        const int weight = static_cast<int>(std::lround(acc * units)) + error;
        for (int j = 0; j < units; ++j) {
            const int high = j < weight ? 1 : 0;
            if (high != levels[j])
                weights[j].step(change, ramp, 0.7 * high);
            levels[j] = high;
        }

        acc += nfrac - std::floor(nfrac);
        acc -= std::floor(acc);
    }

    const double f = nfrac * fref + options.output_offset_hz;
    record.out = tonra_test::sample(record.t, [&](double at) { return 0.35 + 0.3 * std::sin(2 * pi * f * at); });
    record.ref = tonra_test::sample(record.t, ref);
    record.fba = tonra_test::sample(record.t, fba);
    record.fbb = tonra_test::sample(record.t, fbb);
    for (const Pwl& line : weights)
        record.weights.push_back(tonra_test::sample(record.t, line));
    return record;
}

tonra::LockFigures figures_of(const Record& record, int cycles)
{
    return tonra::lock_figures(record.t, record.out, record.ref, record.fba, record.fbb,
                               record.thermometer(), nfrac, fref, cycles, 0.35);
}

void exact_cancellation()
{
    Options options;
    options.output_offset_hz = 50e3;
    const tonra::LockFigures figures = figures_of(locked_record(options), 20);
    CHECK(figures.cycles == 20);
    CHECK_NEAR(figures.freq_error_hz, 50e3, 500.0);
    CHECK_NEAR(figures.phase_error_s, 0.0, 1e-3 * ps);
    CHECK_NEAR(figures.phase_offset_s, offset, 1e-3 * ps);
    CHECK_NEAR(figures.residue_pp_s, 0.75 * tvco, 1e-3 * ps);

    options.output_offset_hz = -50e3;
    CHECK_NEAR(figures_of(locked_record(options), 20).freq_error_hz, 50e3, 500.0);
}

// the largest residue last, where the record above has the smallest last
void residue_extremes_in_both_orders()
{
    Options options;
    options.length = 21;
    const tonra::LockFigures figures = figures_of(locked_record(options), 20);
    CHECK_NEAR(figures.residue_pp_s, 0.75 * tvco, 1e-3 * ps);
    CHECK_NEAR(figures.phase_error_s, 0.0, 1e-3 * ps);
}

// weights that change after fba are taken from the previous cycle
void weights_sampled_at_fba()
{
    Options options;
    options.late_weights = true;
    const tonra::LockFigures figures = figures_of(locked_record(options), 20);
    CHECK_NEAR(figures.phase_error_s, 0.75 * tvco, 1e-3 * ps);
    CHECK_NEAR(figures.phase_offset_s, offset, 1e-3 * ps);
}

// two units late on one cycle and one unit early on another, in both orders. The window starts
// on a cycle of weight 4, so an error of -1 still gives a real code.
void worst_cycle_first_and_last()
{
    const double unit = tvco / units;
    const int cycles = 19;
    const int first = periods - cycles;
    const int last = periods - 1;
    const double mean = unit / cycles;
    const double expected = 2 * unit - mean;

    Options late_first;
    late_first.weight_error.assign(periods + 1, 0);
    late_first.weight_error[first] = 2;
    late_first.weight_error[last] = -1;
    const tonra::LockFigures one = figures_of(locked_record(late_first), cycles);
    CHECK_NEAR(one.phase_error_s, expected, 1e-3 * ps);
    CHECK_NEAR(one.phase_offset_s, offset + mean, 1e-3 * ps);
    CHECK_NEAR(one.freq_error_hz, 0.0, 500.0);

    Options late_last;
    late_last.weight_error.assign(periods + 1, 0);
    late_last.weight_error[first] = -1;
    late_last.weight_error[last] = 2;
    const tonra::LockFigures other = figures_of(locked_record(late_last), cycles);
    CHECK_NEAR(other.phase_error_s, expected, 1e-3 * ps);

    // an error just before the window is not counted
    Options outside;
    outside.weight_error.assign(periods + 1, 0);
    outside.weight_error[first - 1] = 3;
    CHECK_NEAR(figures_of(locked_record(outside), cycles).phase_error_s, 0.0, 1e-3 * ps);
}

void missing_edges_fail()
{
    const Record record = locked_record(Options{});
    CHECK_THROWS(figures_of(record, periods + 1), tonra::MeasureError);
    CHECK(figures_of(record, periods).cycles == periods);

    Options stopped;
    stopped.fba_stops = 40e-9;
    CHECK_THROWS(figures_of(locked_record(stopped), 20), tonra::MeasureError);
    CHECK_THROWS(tonra::lock_figures(record.t, record.out, record.ref, record.fba, record.fbb, {}, nfrac,
                                     fref, 20, 0.35),
                 tonra::MeasureError);
}

}  // namespace

int main()
{
    exact_cancellation();
    residue_extremes_in_both_orders();
    weights_sampled_at_fba();
    worst_cycle_first_and_last();
    missing_edges_fail();
    return tonra_test::finish("lock");
}

#include "scenario.hpp"

#include <cmath>

#include "oscillator.hpp"
#include "tonra/errors.hpp"

namespace tonra::model {

namespace {

// lock is reached well inside this from reset release
constexpr double lock_time = 3e-6;
constexpr double recovery_time = 1.5e-6;

Outcome judge(const Session& session, double target, double from, double hold)
{
    Outcome outcome{-1, "", session.status(), session.loop.filter_state().vctrl,
                    session.loop.time() - from};
    try {
        outcome.settle = settle_time(session.loop.samples(), judging_window(session.parameters),
                                     target, frequency_tolerance, from, hold) -
                         from;
    } catch (const MeasureError& error) {
        outcome.failure = error.what();
    }
    return outcome;
}

}  // namespace

Session::Session(const Parameters& parameters_, double nfrac_, std::uint32_t control)
    : parameters(parameters_), nfrac(nfrac_), loop(parameters_, logic)
{
    // the reset synchronizer holds the registers for the first refclk edges
    logic.reset(false);
    logic.wait(4);
    logic.write(nfrac_register, nfrac_word(nfrac));
    logic.write(control_register, control);
}

double Session::settle(double from, double hold) const
{
    return settle_time(loop.samples(), judging_window(parameters), nfrac * parameters.fref,
                       frequency_tolerance, from, hold);
}

double Session::mean_zero(double span) const
{
    // in lock the mean of vctrl is the voltage on C1
    const auto& samples = loop.samples();
    double sum = 0;
    int count = 0;
    for (auto sample = samples.rbegin();
         sample != samples.rend() && sample->time >= loop.time() - span; ++sample) {
        sum += sample->zero;
        ++count;
    }
    if (count == 0)
        throw MeasureError("no samples in the last " + std::to_string(span * 1e9) + " ns");
    return sum / count;
}

Outcome cold_start(Session& session, double horizon, double hold)
{
    session.loop.run_until(horizon);
    return judge(session, session.nfrac * session.parameters.fref, 0.0, hold);
}

Outcome reference_loss(Session& session, int cycles, bool stuck_high, double hold)
{
    const Outcome locked = cold_start(session, lock_time, hold);
    if (locked.settle < 0)
        return {-1, "no lock before the outage: " + locked.failure, locked.status, locked.vctrl,
                locked.given_up};

    Reference& reference = session.loop.reference();
    reference.outage(session.loop.time(), cycles, stuck_high);
    const double back = reference.return_time();
    session.loop.run_until(back + recovery_time);
    return judge(session, session.nfrac * session.parameters.fref, back, hold);
}

Outcome reference_loss(const Parameters& parameters, double nfrac, int cycles,
                       bool stuck_high, double hold)
{
    Session session(parameters, nfrac);
    return reference_loss(session, cycles, stuck_high, hold);
}

Outcome word_change(Session& session, double next, double hold)
{
    const Outcome locked = cold_start(session, lock_time, hold);
    if (locked.settle < 0)
        return {-1, "no lock before the write: " + locked.failure, locked.status, locked.vctrl,
                locked.given_up};

    const double write = session.loop.time();
    session.logic.write(nfrac_register, nfrac_word(next));
    session.loop.run_until(write + lock_time);
    return judge(session, next * session.parameters.fref, write, hold);
}

namespace {

// filter and vs at vctrl, and the ring phased so that the first FBA edge, whose weight is zero,
// lands at fba_time
void start_ring(Loop& loop, const Parameters& parameters, const FixedCodes& codes, double vctrl,
                double fba_time)
{
    loop.set_filter(vctrl, vctrl);
    loop.set_vs(vctrl);
    const Controls controls = codes.outputs();
    const double frequency = Oscillator(parameters).frequency(controls.band, controls.coarse, vctrl);
    const double count_end = fba_time - parameters.delay(8 + controls.mod).fba;
    if (count_end <= 0)
        throw MeasureError("the step is too large to place the first feedback edge");
    const double before = std::floor(count_end * frequency);
    const double first_edge = count_end - before / frequency;
    loop.set_running(1.0 - first_edge * frequency, static_cast<int>(before) + 1);
}

}  // namespace

std::vector<TracePoint> phase_step(const Parameters& parameters, double nfrac, int band, int gain,
                                   int coarse, double vctrl, double step, int cycles)
{
    const double period = 1.0 / parameters.fref;
    const double first_rise = period / 2;
    FixedCodes codes(nfrac, band, gain, coarse);
    Loop loop(parameters, codes, first_rise);
    start_ring(loop, parameters, codes, vctrl, first_rise + period / 4 + step);

    loop.run_until(first_rise + (cycles + 1) * period);
    std::vector<TracePoint> trace;
    for (const PhaseError& error :
         phase_errors(loop.reference_rises(), loop.feedback_edges(), period, first_rise / 2))
        if (error.cycle < cycles)
            trace.push_back({error.cycle, error.time, error.error});
    return trace;
}

std::vector<TracePoint> locked_step(const Parameters& parameters, double nfrac, int band, int gain,
                                    int coarse, double vctrl, double step, int lock_cycles,
                                    int baseline, int cycles)
{
    if (baseline < 1 || lock_cycles <= baseline)
        throw MeasureError("the lock must run longer than its baseline of at least one cycle");
    const double period = 1.0 / parameters.fref;
    const double first_rise = period / 2;
    FixedCodes codes(nfrac, band, gain, coarse);
    Loop loop(parameters, codes, first_rise);
    start_ring(loop, parameters, codes, vctrl, first_rise + period / 4);

    // the move falls in the middle of the reference's high half, clear of both of its edges
    const double at = first_rise + (lock_cycles - 0.75) * period;
    loop.run_until(at);
    loop.reference().move(at, -step);
    loop.run_until(at + (cycles + 1) * period);

    const long first = lock_cycles - baseline;
    std::vector<TracePoint> trace;
    for (const PhaseError& error :
         phase_errors(loop.reference_rises(), loop.feedback_edges(), period, first_rise / 2))
        if (error.cycle >= first && error.cycle < lock_cycles + cycles)
            trace.push_back({error.cycle - first, error.time, error.error});
    return trace;
}

LoopResponse response_at(const Parameters& parameters, double nfrac, int band, int gain, int coarse,
                         double vctrl)
{
    const Oscillator oscillator(parameters);
    LinearLoop loop;
    loop.current = parameters.detector_current(gain);
    loop.resistance = parameters.resistance;
    loop.c1 = parameters.c1;
    loop.c2 = parameters.c2;
    loop.kvco = std::fabs(oscillator.gain(band, coarse, vctrl));
    loop.n = nfrac;
    loop.delay = 1.0 / (4 * parameters.fref);
    loop.vs_pole = parameters.vs_pole;
    return analyse(loop);
}

}  // namespace tonra::model

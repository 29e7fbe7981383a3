#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "tonra/errors.hpp"

namespace tonra::model {

Loop::Loop(const Parameters& parameters, Control& control, double reference_origin)
    : parameters_(parameters),
      control_(control),
      filter_(parameters.resistance, parameters.c1, parameters.c2, parameters.preset_resistance),
      oscillator_(parameters),
      detector_(parameters),
      divider_(parameters),
      reference_(parameters.fref, reference_origin)
{
    // the logic sees its first reference edge at the first edge after the start
    ref_level_ = reference_.level(0.0);
    controls_ = control_.outputs();
    counter_.enable(controls_.cnt_en, ring_.phase);
    wreg_ = controls_.weight;
    divider_.preload(8 + controls_.mod, controls_.mod);
    if (controls_.en)
        pending_.push({oscillator_.start_delay(), Kind::start, true});
}

void Loop::set_filter(double vctrl, double zero)
{
    filter_state_ = {vctrl, zero};
}

void Loop::set_vs(double vs)
{
    ring_.vs = vs;
}

void Loop::set_running(double phase, int remaining)
{
    // drop a pending start, the ring already runs
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> kept;
    for (; !pending_.empty(); pending_.pop())
        if (pending_.top().kind != Kind::start)
            kept.push(pending_.top());
    pending_ = std::move(kept);

    // a ring already running in lock has its gate filter settled
    running_ = true;
    ring_.phase = phase;
    ring_.gate = 1;
    period_ = 1.0 / oscillator_.frequency(controls_.band, controls_.coarse, ring_.vs);
    divider_.preload(remaining, controls_.mod);
}

double Loop::preset_voltage() const
{
    if (!controls_.en)
        return 0.0;
    const CalibrationStep& step = parameters_.calibration.at(static_cast<std::size_t>(controls_.gain));
    switch (controls_.psel) {
    case 1:
        return step.up;
    case 2:
        return step.down;
    default:
        return parameters_.vpre;
    }
}

double Loop::detector_current() const
{
    if (!controls_.en)
        return 0.0;
    const double current = controls_.pre
                               ? detector_.parked()
                               : detector_.current(ref_level_, fba_, fbb_, wreg_, controls_.gain);

    // the detector's sources run out of headroom at the rails
    if ((current > 0 && filter_state_.vctrl >= parameters_.vdd) ||
        (current < 0 && filter_state_.vctrl <= 0))
        return 0.0;
    return current;
}

void Loop::apply_outputs()
{
    const Controls before = controls_;
    controls_ = control_.outputs();
    counter_.enable(controls_.cnt_en, ring_.phase);
    if (controls_.en && !before.en) {
        pending_.push({time_ + oscillator_.start_delay(), Kind::start, true});
    } else if (!controls_.en && before.en) {
        running_ = false;
        ring_.phase = 0;
    }
}

void Loop::oscillator_edge()
{
    cycles_ += 1;
    ring_.phase = 0;
    if (last_edge_ >= 0)
        period_ = time_ - last_edge_;
    last_edge_ = time_;

    counter_.clock();
    const auto edges = divider_.clock(time_, period_, controls_.mod, controls_.half);
    if (!edges)
        return;

    // the detector sees both feedback edges moved by the INL of the weight they meet
    const double shift = detector_.edge_shift(wreg_, period_);
    pending_.push({edges->fba_rise + shift, Kind::detector_fba, true});
    pending_.push({edges->fba_fall + shift, Kind::detector_fba, false});
    pending_.push({edges->fbb_rise + shift, Kind::detector_fbb, true});
    pending_.push({edges->fbb_fall + shift, Kind::detector_fbb, false});
    pending_.push({edges->fbc_rise, Kind::fbc, true});
    pending_.push({edges->fbc_fall, Kind::fbc, false});
    feedback_edges_.push_back({edges->fba_rise, edges->fbb_rise, wreg_});
}

void Loop::handle(const Event& event)
{
    switch (event.kind) {
    case Kind::detector_fba:
        fba_ = event.level;
        break;
    case Kind::detector_fbb:
        fbb_ = event.level;
        break;
    case Kind::fbc:
        control_.feedback(event.level);
        apply_outputs();
        if (!event.level)
            wreg_ = controls_.weight;
        break;
    case Kind::start:
        if (controls_.en && !running_) {
            running_ = true;
            ring_.phase = 0;
            period_ = 1.0 / oscillator_.frequency(controls_.band, controls_.coarse, ring_.vs);
            last_edge_ = -1;
        }
        break;
    }
}

void Loop::run_until(double stop)
{
    while (time_ < stop) {
        if (++events_ > event_limit_)
            throw MeasureError("event limit of " + std::to_string(event_limit_) +
                               " reached at " + std::to_string(time_ * 1e9) + " ns");

        const Reference::Edge edge = reference_.next_edge(time_);
        double next = std::min({stop, edge.time, next_sample_});
        if (!pending_.empty())
            next = std::min(next, pending_.top().time);
        double dt = std::min(next - time_, max_step_);
        bool at_next = dt == next - time_;

        const double current = detector_current();
        const bool preset = controls_.en && controls_.pre;
        const double voltage = preset_voltage();
        Filter::State end = filter_.advance(filter_state_, current, preset, voltage, dt);

        ring_.filtered = controls_.en && !controls_.pre;
        bool ring_edge = false;
        if (running_ && dt > 0) {
            const double within = oscillator_.edge_within(ring_, controls_.band, controls_.coarse,
                                                          filter_state_.vctrl, end.vctrl, dt);
            if (within >= 0) {
                ring_edge = true;
                at_next = at_next && within == dt;
                dt = within;
                end = filter_.advance(filter_state_, current, preset, voltage, dt);
            }
        }
        if (dt > 0) {
            const Oscillator::State advanced =
                oscillator_.advance(ring_, controls_.band, controls_.coarse, filter_state_.vctrl,
                                    end.vctrl, dt);
            ring_.vs = advanced.vs;
            ring_.gate = advanced.gate;
            if (running_)
                ring_.phase = advanced.phase;
        }
        filter_state_ = end;
        time_ = at_next ? next : time_ + dt;

        if (ring_edge)
            oscillator_edge();

        if (time_ >= next_sample_) {
            samples_.push_back({time_, cycles_ + (running_ ? ring_.phase : 0.0),
                                filter_state_.vctrl, filter_state_.zero, ring_.vs});
            next_sample_ += 1.0 / parameters_.fref;
        }
        while (!pending_.empty() && pending_.top().time <= time_) {
            const Event event = pending_.top();
            pending_.pop();
            handle(event);
        }
        if (edge.time <= time_) {
            ref_level_ = edge.level;
            control_.count(counter_.outputs(ring_.phase));
            control_.reference(edge.level);
            apply_outputs();
            if (edge.level) {
                reference_rises_.push_back(edge.time);
                if (on_reference_rise)
                    on_reference_rise(edge.time);
                apply_outputs();
            }
        }
    }
}

std::vector<PhaseError> phase_errors(const std::vector<double>& reference_rises,
                                     const std::vector<FeedbackEdge>& feedback, double period,
                                     double from)
{
    std::vector<PhaseError> errors;
    std::size_t first = 0;
    while (first < reference_rises.size() && reference_rises[first] < from)
        ++first;
    for (const FeedbackEdge& edge : feedback) {
        const double interpolated = edge.fba + edge.weight / 16.0 * (edge.fbb - edge.fba);
        const double aim = interpolated - period / 4;
        const auto nearest = std::lower_bound(reference_rises.begin(), reference_rises.end(),
                                              aim - period / 2);
        if (nearest == reference_rises.end() || *nearest > aim + period / 2)
            continue;
        const auto index = nearest - reference_rises.begin();
        if (static_cast<std::size_t>(index) < first)
            continue;
        errors.push_back({static_cast<long>(static_cast<std::size_t>(index) - first), *nearest,
                          interpolated - *nearest - period / 4});
    }
    return errors;
}

std::vector<FrequencyPoint> windowed_frequency(const std::vector<Sample>& samples,
                                               double window)
{
    std::vector<FrequencyPoint> points;
    std::size_t back = 0;
    for (std::size_t i = 0; i < samples.size(); ++i) {
        while (back < i && samples[i].time - samples[back + 1].time >= window - 1e-15)
            ++back;
        const double span = samples[i].time - samples[back].time;
        if (span < window - 1e-15)
            continue;
        points.push_back({samples[i].time, (samples[i].cycles - samples[back].cycles) / span});
    }
    return points;
}

double settle_time(const std::vector<Sample>& samples, double window, double target,
                   double tolerance, double from, double hold)
{
    const std::vector<FrequencyPoint> points = windowed_frequency(samples, window);
    if (points.empty() || points.back().time < from)
        throw MeasureError("the run ends before the frequency can be judged");
    if (std::fabs(points.back().frequency - target) > tolerance)
        throw MeasureError("the output ends " + std::to_string((points.back().frequency - target) / 1e3) +
                           " kHz from its target");
    double settled = points.back().time;
    for (auto point = points.rbegin(); point != points.rend() && point->time >= from; ++point) {
        if (std::fabs(point->frequency - target) > tolerance)
            break;
        settled = point->time;
    }
    if (points.back().time - settled < hold)
        throw MeasureError("the output holds its target for only " +
                           std::to_string((points.back().time - settled) * 1e9) + " ns");
    return settled;
}

}  // namespace tonra::model

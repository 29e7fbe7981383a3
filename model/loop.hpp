#pragma once

#include <functional>
#include <queue>
#include <vector>

#include "control.hpp"
#include "counter.hpp"
#include "detector.hpp"
#include "divider.hpp"
#include "filter.hpp"
#include "oscillator.hpp"
#include "parameters.hpp"
#include "reference.hpp"

namespace tonra::model {

struct Sample {
    double time;
    double cycles;  // oscillator cycles since the start, with the fraction
    double vctrl;
    double zero;
    double vs;
};

struct FeedbackEdge {
    double fba;
    double fbb;
    int weight;
};

struct PhaseError {
    long cycle;  // index of the reference rising edge
    double time;
    double error;
};

class Loop {
public:
    Loop(const Parameters& parameters, Control& control, double reference_origin = 0.0);

    // analog state at the present time
    void set_filter(double vctrl, double zero);
    void set_vs(double vs);
    // a running ring at this phase, with remaining periods left in the divider's cycle
    void set_running(double phase, int remaining);

    void run_until(double stop);

    double time() const { return time_; }

    Reference& reference() { return reference_; }
    const Controls& controls() const { return controls_; }
    const Filter::State& filter_state() const { return filter_state_; }

    const std::vector<Sample>& samples() const { return samples_; }
    const std::vector<double>& reference_rises() const { return reference_rises_; }
    const std::vector<FeedbackEdge>& feedback_edges() const { return feedback_edges_; }

    // called after the logic has taken each rising reference edge
    std::function<void(double)> on_reference_rise;

private:
    enum class Kind { detector_fba, detector_fbb, fbc, start };

    struct Event {
        double time;
        Kind kind;
        bool level;
        bool operator>(const Event& other) const { return time > other.time; }
    };

    double detector_current() const;
    double preset_voltage() const;
    void apply_outputs();
    void oscillator_edge();
    void handle(const Event& event);

    const Parameters& parameters_;
    Control& control_;
    Filter filter_;
    Oscillator oscillator_;
    Detector detector_;
    Divider divider_;
    Counter counter_;
    Reference reference_;

    double time_ = 0;
    long events_ = 0;
    static constexpr long event_limit_ = 50'000'000;
    double max_step_ = 20e-12;

    Controls controls_;
    Filter::State filter_state_{0, 0};
    Oscillator::State ring_{0, 0};
    bool running_ = false;
    double cycles_ = 0;
    double last_edge_ = -1;
    double period_ = 0;

    bool ref_level_ = false;
    bool fba_ = false;
    bool fbb_ = false;
    int wreg_ = 0;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> pending_;
    double next_sample_ = 0;

    std::vector<Sample> samples_;
    std::vector<double> reference_rises_;
    std::vector<FeedbackEdge> feedback_edges_;
};

// per reference cycle error of the interpolated feedback edge against quadrature
std::vector<PhaseError> phase_errors(const std::vector<double>& reference_rises,
                                     const std::vector<FeedbackEdge>& feedback, double period,
                                     double from = 0.0);

// mean frequency over window seconds ending at each sample
struct FrequencyPoint {
    double time;
    double frequency;
};
std::vector<FrequencyPoint> windowed_frequency(const std::vector<Sample>& samples,
                                               double window);

// first time from which every windowed frequency stays within tolerance of target;
// throws MeasureError if the run ends outside it or holds it for less than hold seconds
double settle_time(const std::vector<Sample>& samples, double window, double target,
                   double tolerance, double from, double hold);

}  // namespace tonra::model

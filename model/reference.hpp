#pragma once

#include <vector>

namespace tonra::model {

// 50 % square wave; cycle k rises at origin + k T; an outage stops it high or low
class Reference {
public:
    struct Edge {
        double time;
        bool level;
    };

    Reference(double frequency, double origin);

    // the first edge strictly after time
    Edge next_edge(double time) const;
    bool level(double time) const;

    // moves every edge after time by shift (positive is later)
    void move(double time, double shift);

    // cycles missing from the first rising edge after time; stuck high keeps that edge and
    // loses the next count rising edges, stuck low loses count rising edges from it
    void outage(double time, int count, bool stuck_high);

    // the first edge after the last outage
    double return_time() const;

    double period() const { return period_; }

private:
    struct Outage {
        long first;
        long count;
        bool stuck_high;
    };

    bool present(long cycle, bool rising) const;
    double origin(double time) const;
    double edge_time(long cycle, bool rising, double shift_origin) const;

    double period_;
    std::vector<std::pair<double, double>> origins_;  // from this time, this origin
    std::vector<Outage> outages_;
};

}  // namespace tonra::model

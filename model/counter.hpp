#pragma once

namespace tonra::model {

// fcnt's outputs: q = ceil(N_ck / 2) mod 1024, qp = N_ck mod 2, and rb = (rb1, rb0) with
// rb1 = ceil(N_ckb / 2) mod 2 and rb0 = N_ckb mod 2
struct Count {
    int q = 0;
    int qp = 0;
    int rb = 0;
};

// ck through its prescaler into the ripple counter, ckb through a prescaler and one bit of
// its own. ck rises where the ring's phase wraps and ckb where it passes one half. Counts
// while enabled, holds when disabled, clears on enable.
class Counter {
public:
    // phase: the ring's phase in its period at the moment of the call
    void enable(bool level, double phase);
    void clock();
    Count outputs(double phase) const;

    int ck_edges() const { return ck_edges_; }
    int ckb_edges(double phase) const;

private:
    bool enabled_ = false;
    int ck_edges_ = 0;
    double start_phase_ = 0;
    double stop_phase_ = 0;
};

}  // namespace tonra::model

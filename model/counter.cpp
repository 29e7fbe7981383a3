#include "counter.hpp"

namespace tonra::model {

namespace {

int past_half(double phase)
{
    return phase >= 0.5 ? 1 : 0;
}

}  // namespace

void Counter::enable(bool level, double phase)
{
    if (level && !enabled_) {
        ck_edges_ = 0;
        start_phase_ = phase;
    } else if (!level && enabled_) {
        stop_phase_ = phase;
    }
    enabled_ = level;
}

void Counter::clock()
{
    if (enabled_)
        ++ck_edges_;
}

// N_ckb = N_ck + [phase at the end past one half] - [phase at the start past one half]
int Counter::ckb_edges(double phase) const
{
    return ck_edges_ + past_half(enabled_ ? phase : stop_phase_) - past_half(start_phase_);
}

Count Counter::outputs(double phase) const
{
    const int ck = ck_edges_;
    const int ckb = ckb_edges(phase);
    return {(ck + 1) / 2 % 1024, ck % 2, ((ckb + 1) / 2 % 2) << 1 | ckb % 2};
}

}  // namespace tonra::model

#include "divider.hpp"

namespace tonra::model {

Divider::Divider(const Parameters& parameters) : parameters_(parameters) {}

void Divider::preload(int remaining, int mod)
{
    modulus_ = 8 + mod;
    count_ = modulus_ - remaining;
}

std::optional<Divider::Edges> Divider::clock(double time, double period, int mod, int half)
{
    if (++count_ < modulus_)
        return std::nullopt;

    const DividerDelay& delay = parameters_.delay(modulus_);
    const double skew = parameters_.divider_frequency > 0
                            ? delay.fbb - delay.fba - 1.0 / parameters_.divider_frequency
                            : 0.0;
    const double high = half * period / 2;

    // FBB is retimed one ring period after FBA, at the period of the moment
    Edges edges{};
    edges.modulus = modulus_;
    edges.fba_rise = time + delay.fba;
    edges.fba_fall = edges.fba_rise + high;
    edges.fbb_rise = edges.fba_rise + period + skew;
    edges.fbb_fall = edges.fbb_rise + high;
    edges.fbc_rise = edges.fbb_rise + (delay.fbc - delay.fbb);
    edges.fbc_fall = edges.fbc_rise + high;

    count_ = 0;
    modulus_ = 8 + mod;
    return edges;
}

}  // namespace tonra::model

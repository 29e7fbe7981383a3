#include "reference.hpp"

#include <cmath>
#include <stdexcept>

namespace tonra::model {

Reference::Reference(double frequency, double origin) : period_(1.0 / frequency)
{
    origins_.push_back({-INFINITY, origin});
}

double Reference::origin(double time) const
{
    double value = origins_.front().second;
    for (const auto& [from, shifted] : origins_)
        if (time >= from)
            value = shifted;
    return value;
}

double Reference::edge_time(long cycle, bool rising, double shift_origin) const
{
    return shift_origin + static_cast<double>(cycle) * period_ + (rising ? 0.0 : period_ / 2);
}

bool Reference::present(long cycle, bool rising) const
{
    for (const Outage& gap : outages_) {
        if (gap.stuck_high) {
            if (rising && cycle > gap.first && cycle <= gap.first + gap.count)
                return false;
            if (!rising && cycle >= gap.first && cycle < gap.first + gap.count)
                return false;
        } else if (cycle >= gap.first && cycle < gap.first + gap.count) {
            return false;
        }
    }
    return true;
}

Reference::Edge Reference::next_edge(double time) const
{
    const double base = origin(time);
    long cycle = static_cast<long>(std::floor((time - base) / period_)) - 1;
    for (int tries = 0; tries < 1000000; ++tries, ++cycle) {
        for (const bool rising : {true, false}) {
            const double at = edge_time(cycle, rising, base);
            if (at > time && present(cycle, rising)) {
                // a move between time and at puts the edge under the new origin
                const double moved = edge_time(cycle, rising, origin(at));
                if (moved > time)
                    return {moved, rising};
            }
        }
    }
    throw std::logic_error("reference has no edge after an outage of a million cycles");
}

bool Reference::level(double time) const
{
    const double base = origin(time);
    long cycle = static_cast<long>(std::floor((time - base) / period_));
    for (int tries = 0; tries < 1000000; ++tries, --cycle) {
        for (const bool rising : {false, true}) {
            const double at = edge_time(cycle, rising, base);
            if (at <= time && present(cycle, rising))
                return rising;
        }
    }
    throw std::logic_error("reference has no edge before an outage of a million cycles");
}

void Reference::move(double time, double shift)
{
    origins_.push_back({time, origin(time) + shift});
}

void Reference::outage(double time, int count, bool stuck_high)
{
    const double base = origin(time);
    const long first = static_cast<long>(std::ceil((time - base) / period_ + 1e-9));
    outages_.push_back({first, count, stuck_high});
}

double Reference::return_time() const
{
    if (outages_.empty())
        throw std::logic_error("reference has had no outage");
    const Outage& gap = outages_.back();
    const long cycle = gap.first + gap.count;
    const double base = origins_.back().second;
    return gap.stuck_high ? edge_time(cycle, false, base) : edge_time(cycle, true, base);
}

}  // namespace tonra::model

#pragma once

#include <cmath>
#include <utility>
#include <vector>

namespace tonra_test {

// piecewise-linear waveform from (time, value) corners in time order
class Pwl {
public:
    explicit Pwl(double initial) : corners_{{-1.0, initial}} {}

    void step(double center, double ramp, double to)
    {
        const double from = corners_.back().second;
        corners_.push_back({center - ramp / 2, from});
        corners_.push_back({center + ramp / 2, to});
    }

    double operator()(double t) const
    {
        if (t >= corners_.back().first)
            return corners_.back().second;
        std::size_t i = 0;
        while (corners_[i + 1].first <= t)
            ++i;
        const auto& [t0, v0] = corners_[i];
        const auto& [t1, v1] = corners_[i + 1];
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
    }

private:
    std::vector<std::pair<double, double>> corners_;
};

inline std::vector<double> grid(double stop, double step)
{
    std::vector<double> t;
    const auto count = static_cast<std::size_t>(std::llround(stop / step));
    for (std::size_t i = 0; i <= count; ++i)
        t.push_back(static_cast<double>(i) * step);
    return t;
}

template <typename Function>
std::vector<double> sample(const std::vector<double>& t, Function function)
{
    std::vector<double> v;
    v.reserve(t.size());
    for (const double at : t)
        v.push_back(function(at));
    return v;
}

}  // namespace tonra_test

#include "detector.hpp"

namespace tonra::model {

Detector::Detector(const Parameters& parameters) : parameters_(parameters) {}

double Detector::current(bool ref, bool fba, bool fbb, int weight, int gain) const
{
    const double scale = parameters_.gain_ratio.at(static_cast<std::size_t>(gain));
    const int differ_b = ref != fbb ? weight : 0;
    const int differ_a = ref != fba ? units - weight : 0;
    const double differ = static_cast<double>(differ_a + differ_b) / units;
    return parameters_.pd_current * scale * (0.5 - differ) + parameters_.pd_offset * scale;
}

double Detector::edge_shift(int weight, double period) const
{
    return parameters_.inl.at(static_cast<std::size_t>(weight)) * period / units;
}

}  // namespace tonra::model

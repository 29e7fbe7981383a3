#include "tonra/lock.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "tonra/errors.hpp"

namespace tonra {

LockFigures lock_figures(const Samples& t, const Samples& out, const Samples& ref,
                         const Samples& fba, const Samples& fbb,
                         const std::vector<const Samples*>& thermometer,
                         double nfrac, double fref, int cycles, double level)
{
    if (cycles < 1)
        throw MeasureError("the window needs at least one reference period");
    if (thermometer.empty())
        throw MeasureError("no interpolator weight lines");

    // last N whole reference periods
    const Samples ref_edges = crossings(t, ref, level, Edge::rise);
    const std::size_t needed = static_cast<std::size_t>(cycles) + 1;
    if (ref_edges.size() < needed)
        throw MeasureError(std::to_string(ref_edges.size() < 1 ? 0 : ref_edges.size() - 1) +
                           " reference periods in the data, " + std::to_string(cycles) + " needed");
    const std::size_t first = ref_edges.size() - needed;
    const double start = ref_edges[first];
    const double stop = ref_edges.back();

    LockFigures figures{};
    figures.output_hz = mean_frequency(crossings(t, out, level, Edge::rise, start, stop)).hz;
    figures.freq_error_hz = std::fabs(figures.output_hz - nfrac * fref);

    const Samples a_edges = crossings(t, fba, level, Edge::rise);
    const Samples b_edges = crossings(t, fbb, level, Edge::rise);
    const double units = static_cast<double>(thermometer.size());
    Samples theta;
    double residue_min = 0.0;
    double residue_max = 0.0;
    for (std::size_t k = first; k + 1 < ref_edges.size(); ++k) {
        const double r = ref_edges[k];
        const auto a = std::upper_bound(a_edges.begin(), a_edges.end(), r);
        if (a == a_edges.end())
            throw MeasureError("no rising fba after the reference edge at " + std::to_string(r * 1e9) + " ns");
        const auto b = std::upper_bound(b_edges.begin(), b_edges.end(), *a);
        if (b == b_edges.end())
            throw MeasureError("no rising fbb after the fba edge at " + std::to_string(*a * 1e9) + " ns");

        int weight = 0;
        for (const Samples* line : thermometer) {
            if (interpolate(t, *line, *a) > level)
                ++weight;
        }
        const double effective = *a + (weight / units) * (*b - *a);
        theta.push_back(effective - r);

        const double residue = *a - r;
        residue_min = k == first ? residue : std::min(residue_min, residue);
        residue_max = k == first ? residue : std::max(residue_max, residue);
    }

    double mean = 0.0;
    for (const double value : theta)
        mean += value;
    mean /= static_cast<double>(theta.size());
    for (const double value : theta)
        figures.phase_error_s = std::max(figures.phase_error_s, std::fabs(value - mean));

    // XOR detector locks in quadrature
    figures.phase_offset_s = mean - 1.0 / (4.0 * fref);
    figures.residue_pp_s = residue_max - residue_min;
    figures.cycles = static_cast<int>(theta.size());
    return figures;
}

}  // namespace tonra

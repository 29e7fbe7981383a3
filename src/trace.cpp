#include "tonra/trace.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "tonra/errors.hpp"

namespace tonra {

std::vector<PhaseSample> phase_trace(const Samples& t, const Samples& ref, const Samples& fba,
                                     const Samples& fbb,
                                     const std::vector<const Samples*>& thermometer, double fref,
                                     double level, double from, double to)
{
    if (!(fref > 0))
        throw MeasureError("the reference frequency must be positive");
    if (thermometer.empty())
        throw MeasureError("no interpolator weight lines");
    if (t.empty())
        throw MeasureError("no samples");

    const double tref = 1.0 / fref;
    const double quarter = tref / 4;
    const double end = std::min(to, t.back());
    const Samples ref_edges = crossings(t, ref, level, Edge::rise, from, end);
    const Samples a_edges = crossings(t, fba, level, Edge::rise);
    const Samples b_edges = crossings(t, fbb, level, Edge::rise);
    const double units = static_cast<double>(thermometer.size());

    // the feedback edge paired with a reference edge is the one nearest quadrature, so it may
    // come before or after the reference edge
    std::vector<PhaseSample> trace;
    for (const double r : ref_edges) {
        const double quadrature = r + quarter;
        if (quadrature + tref / 2 > end)
            break;
        const auto after = std::lower_bound(a_edges.begin(), a_edges.end(), quadrature - tref / 2);
        if (after == a_edges.end() || *after >= quadrature + tref / 2)
            throw MeasureError("no rising fba within half a reference period of quadrature after the "
                               "reference edge at " + std::to_string(r * 1e9) + " ns");
        auto a = after;
        if (a + 1 != a_edges.end() && std::fabs(*(a + 1) - quadrature) < std::fabs(*a - quadrature))
            ++a;
        const auto b = std::upper_bound(b_edges.begin(), b_edges.end(), *a);
        if (b == b_edges.end() || *b - *a >= tref / 2)
            throw MeasureError("no rising fbb within half a reference period after the fba edge at " +
                               std::to_string(*a * 1e9) + " ns");

        int weight = 0;
        for (const Samples* line : thermometer) {
            if (interpolate(t, *line, *a) > level)
                ++weight;
        }
        const double effective = *a + (weight / units) * (*b - *a);
        trace.push_back({static_cast<int>(trace.size()), r, effective - quadrature});
    }
    if (trace.empty())
        throw MeasureError("no whole reference cycle in the window");
    return trace;
}

StepResponse step_response(const Samples& rising, double at, int final_periods)
{
    if (final_periods < 1)
        throw MeasureError("the final frequency needs at least one period");
    if (rising.size() < 2)
        throw MeasureError("fewer than two rising edges");

    Samples frequency;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k)
        frequency.push_back(1.0 / (rising[k + 1] - rising[k]));

    std::size_t first_after = 0;
    while (first_after < frequency.size() && rising[first_after + 1] <= at)
        ++first_after;
    if (first_after == 0)
        throw MeasureError("no whole period before the step");
    if (frequency.size() - first_after < static_cast<std::size_t>(final_periods) + 2)
        throw MeasureError("too few periods after the step");

    StepResponse response{};
    response.before_hz = frequency[first_after - 1];
    double sum = 0.0;
    for (std::size_t k = frequency.size() - static_cast<std::size_t>(final_periods); k < frequency.size(); ++k)
        sum += frequency[k];
    response.after_hz = sum / final_periods;
    const double change = response.after_hz - response.before_hz;
    if (std::fabs(change) < 1e-4 * response.before_hz)
        throw MeasureError("the frequency did not move after the step");
    const double target = response.before_hz + (1.0 - std::exp(-1.0)) * change;

    // A period's mean frequency belongs to the middle of the period only for a straight line.
    // The second pass places it where the exponential of the first estimate takes that mean.
    double tau = 0.0;
    for (int pass = 0; pass < 3; ++pass) {
        double previous_t = at;
        double previous_f = response.before_hz;
        bool found = false;
        for (std::size_t k = first_after; k < frequency.size() && !found; ++k) {
            const double start = std::max(rising[k], at);
            const double length = rising[k + 1] - start;
            double place = start + length / 2;
            if (pass > 0 && tau > 0)
                place = start - tau * std::log(tau * (1.0 - std::exp(-length / tau)) / length);
            if ((frequency[k] - target) * (change > 0 ? 1 : -1) >= 0) {
                const double share = (target - previous_f) / (frequency[k] - previous_f);
                tau = previous_t + share * (place - previous_t) - at;
                found = true;
            }
            previous_t = place;
            previous_f = frequency[k];
        }
        if (!found)
            throw MeasureError("the frequency never reached 63 % of its change");
    }
    response.tau = tau;
    return response;
}

}  // namespace tonra

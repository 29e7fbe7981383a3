#include "oscillator.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <vector>
#include <string>

#include "tonra/errors.hpp"

namespace tonra::model {

namespace {

constexpr double pi = 3.14159265358979323846;

// segment of the table that holds v, the end segments beyond it
std::size_t segment(const std::vector<BandPoint>& table, double v)
{
    std::size_t i = 0;
    while (i + 2 < table.size() && v > table[i + 1].vctrl)
        ++i;
    return i;
}

// bands at which the coarse points are measured, the ratio between them linear in its log
constexpr std::array<int, 3> coarse_bands = {0, 8, 15};

}  // namespace

Oscillator::Oscillator(const Parameters& parameters)
    : parameters_(parameters),
      tau_(1.0 / (2 * pi * parameters.vs_pole)),
      start_delay_(parameters.vco_start),
      table_code_(parameters.coarse_code)
{
    for (int code = 0; code < coarse_codes; ++code) {
        auto& ratio = coarse_ratio_[static_cast<std::size_t>(code)];
        if (code == table_code_) {
            ratio.fill(1.0);
            coarse_measured_[static_cast<std::size_t>(code)] = true;
            continue;
        }

        // the bands of 0, 8 and 15 with points at both codes; band 8 must be one, and a ratio
        // given at band 8 alone holds at every band
        std::vector<int> at;
        std::vector<double> log_ratio;
        for (const int band : coarse_bands) {
            const CoarsePoint* point = find_coarse_point(parameters.coarse_points, code, band);
            const CoarsePoint* base = find_coarse_point(parameters.coarse_points, table_code_, band);
            if (point == nullptr || base == nullptr)
                continue;
            at.push_back(band);
            log_ratio.push_back(std::log(point->frequency / base->frequency));
        }
        const bool measured = std::find(at.begin(), at.end(), coarse_bands[1]) != at.end();
        coarse_measured_[static_cast<std::size_t>(code)] = measured;
        if (!measured)
            continue;

        for (int band = 0; band < bands; ++band) {
            std::size_t i = 0;
            while (i + 1 < at.size() && band > at[i + 1])
                ++i;
            double value = log_ratio[i];
            if (i + 1 < at.size() && band > at[i]) {
                const double share = static_cast<double>(band - at[i]) / static_cast<double>(at[i + 1] - at[i]);
                value += share * (log_ratio[i + 1] - log_ratio[i]);
            }
            ratio[static_cast<std::size_t>(band)] = std::exp(value);
        }
    }
}

double Oscillator::coarse_ratio(int band, int code) const
{
    if (code < 0 || code >= coarse_codes)
        throw MeasureError("coarse code " + std::to_string(code) + " does not exist");
    if (!coarse_measured_[static_cast<std::size_t>(code)])
        throw MeasureError("coarse code " + std::to_string(code) + " has no coarse point at band 8"
                           " beside those of code " + std::to_string(table_code_) + ", the band table's own");
    return coarse_ratio_[static_cast<std::size_t>(code)].at(static_cast<std::size_t>(band));
}

const std::vector<BandPoint>& Oscillator::fitted_table(int band) const
{
    if (band < parameters_.fitted_low || band > parameters_.fitted_high)
        throw MeasureError("band " + std::to_string(band) + " was not fitted (bands " +
                           std::to_string(parameters_.fitted_low) + " to " +
                           std::to_string(parameters_.fitted_high) + " were)");
    return parameters_.band_table.at(static_cast<std::size_t>(band));
}

double Oscillator::frequency(int band, int code, double vs) const
{
    const auto& table = fitted_table(band);
    const std::size_t i = segment(table, vs);
    const BandPoint& a = table[i];
    const BandPoint& b = table[i + 1];
    const double f = a.frequency + (b.frequency - a.frequency) * (vs - a.vctrl) / (b.vctrl - a.vctrl);
    return std::fmax(f * coarse_ratio(band, code), frequency_floor);
}

double Oscillator::gain(int band, int code, double vctrl) const
{
    const auto& table = fitted_table(band);
    const std::size_t i = segment(table, vctrl);
    return (table[i + 1].frequency - table[i].frequency) / (table[i + 1].vctrl - table[i].vctrl) *
           coarse_ratio(band, code);
}

Oscillator::State Oscillator::advance(const State& state, int band, int code, double vctrl0,
                                      double vctrl1, double dt) const
{
    // first-order response to a ramp, written so that a very short step stays exact
    const double decay = std::exp(-dt / tau_);
    const double lag = dt > 0 ? -std::expm1(-dt / tau_) * tau_ / dt : 1.0;
    const double vs = vctrl1 - (vctrl1 - vctrl0) * lag + (state.vs - vctrl0) * decay;

    // the bypass ties gfix to vbpv within nanoseconds, so it clears the step at once
    double gate = 0;
    if (state.filtered && parameters_.gate_tau > 0)
        gate = 1.0 + (state.gate - 1.0) * std::exp(-dt / parameters_.gate_tau);

    const double f0 = frequency(band, code, state.vs) * gate_scale(state.gate);
    const double f1 = frequency(band, code, vs) * gate_scale(gate);
    return {state.phase + (f0 + f1) / 2 * dt, vs, gate, state.filtered};
}

double Oscillator::edge_within(const State& state, int band, int code, double vctrl0, double vctrl1,
                               double dt) const
{
    const State end = advance(state, band, code, vctrl0, vctrl1, dt);
    if (end.phase < 1.0)
        return -1.0;

    // phase(t) = phase0 + f0 t + (f1 - f0) t^2 / (2 dt)
    const double f0 = frequency(band, code, state.vs) * gate_scale(state.gate);
    const double f1 = frequency(band, code, end.vs) * gate_scale(end.gate);
    const double a = (f1 - f0) / (2 * dt);
    const double b = f0;
    const double c = state.phase - 1.0;
    const double root = -2 * c / (b + std::sqrt(std::fmax(b * b - 4 * a * c, 0.0)));
    return std::fmin(std::fmax(root, 0.0), dt);
}

}  // namespace tonra::model

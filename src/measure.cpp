#include "tonra/measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "tonra/errors.hpp"

namespace tonra {

namespace {

struct Window {
    double from;
    double to;
};

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

double slack(double at)
{
    return std::max(1e-15, 1e-9 * std::fabs(at));
}

void check_sizes(const Samples& t, const Samples& v)
{
    if (t.size() != v.size())
        throw std::invalid_argument("time and value columns differ in length");
    if (t.size() < 2)
        throw MeasureError("fewer than two samples");
}

// an open bound is the end of the data, and a bound beyond the data is an error
Window resolve(const Samples& t, double from, double to)
{
    if (std::isinf(from) && from < 0)
        from = t.front();
    if (std::isinf(to) && to > 0)
        to = t.back();
    if (from < t.front() - slack(t.front()))
        throw MeasureError("window starts at " + format(from) + " s, before the data (" +
                           format(t.front()) + " s)");
    if (to > t.back() + slack(t.back()))
        throw MeasureError("window ends at " + format(to) + " s, after the data (" +
                           format(t.back()) + " s)");
    from = std::max(from, t.front());
    to = std::min(to, t.back());
    if (!(to > from))
        throw MeasureError("empty window from " + format(from) + " s to " + format(to) + " s");
    return {from, to};
}

double lerp(const Samples& t, const Samples& v, std::size_t i, double at)
{
    return v[i] + (v[i + 1] - v[i]) * (at - t[i]) / (t[i + 1] - t[i]);
}

// first segment [t[i], t[i+1]] that ends after at
std::size_t segment(const Samples& t, double at)
{
    const auto after = std::upper_bound(t.begin(), t.end(), at);
    std::size_t i = after == t.begin() ? 0 : static_cast<std::size_t>(after - t.begin()) - 1;
    return std::min(i, t.size() - 2);
}

double integral(const Samples& t, const Samples& v, Window window)
{
    double sum = 0.0;
    for (std::size_t i = segment(t, window.from); i + 1 < t.size() && t[i] < window.to; ++i) {
        const double a = std::max(t[i], window.from);
        const double b = std::min(t[i + 1], window.to);
        if (b > a)
            sum += 0.5 * (lerp(t, v, i, a) + lerp(t, v, i, b)) * (b - a);
    }
    return sum;
}

}  // namespace

Edge parse_edge(const std::string& word)
{
    if (word == "rise")
        return Edge::rise;
    if (word == "fall")
        return Edge::fall;
    throw InputError("edge must be rise or fall, not '" + word + "'");
}

double interpolate(const Samples& t, const Samples& v, double at)
{
    check_sizes(t, v);
    if (at < t.front() || at > t.back())
        throw MeasureError("time " + format(at) + " s is outside the data");
    return lerp(t, v, segment(t, at), at);
}

// a sample exactly at the level counts as above it, so rises and falls alternate
Samples crossings(const Samples& t, const Samples& v, double level, Edge edge, double from, double to)
{
    check_sizes(t, v);
    const Window window = resolve(t, from, to);
    Samples result;
    for (std::size_t i = segment(t, window.from); i + 1 < t.size() && t[i] <= window.to; ++i) {
        const bool crossed = edge == Edge::rise ? (v[i] < level && v[i + 1] >= level)
                                                : (v[i] >= level && v[i + 1] < level);
        if (!crossed)
            continue;
        const double at = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]);
        if (at >= window.from && at <= window.to)
            result.push_back(at);
    }
    return result;
}

Frequency mean_frequency(const Samples& rising)
{
    if (rising.size() < 2)
        throw MeasureError(std::to_string(rising.size()) +
                           " rising crossings in the window, at least 2 needed");
    const int periods = static_cast<int>(rising.size()) - 1;
    return {periods / (rising.back() - rising.front()), periods};
}

double time_weighted_mean(const Samples& t, const Samples& v, double from, double to)
{
    check_sizes(t, v);
    const Window window = resolve(t, from, to);
    return integral(t, v, window) / (window.to - window.from);
}

Extremes extremes(const Samples& t, const Samples& v, double from, double to)
{
    check_sizes(t, v);
    const Window window = resolve(t, from, to);
    const double first = interpolate(t, v, window.from);
    const double last = interpolate(t, v, window.to);
    Extremes result{std::min(first, last), std::max(first, last)};
    for (std::size_t i = segment(t, window.from); i < t.size() && t[i] < window.to; ++i) {
        if (t[i] > window.from) {
            result.min = std::min(result.min, v[i]);
            result.max = std::max(result.max, v[i]);
        }
    }
    return result;
}

double drawn_power(const Samples& t, const Samples& v, const Samples& i, double from, double to)
{
    check_sizes(t, v);
    check_sizes(t, i);
    Samples product(t.size());
    for (std::size_t k = 0; k < t.size(); ++k)
        product[k] = v[k] * i[k];
    return time_weighted_mean(t, product, from, to);
}

// ngspice's branch current runs into the source's positive node, so a delivering supply reads negative
double supply_power(const Samples& t, const Samples& v, const Samples& i, double from, double to)
{
    return -drawn_power(t, v, i, from, to);
}

Samples edge_delays(const Samples& edges_a, const Samples& edges_b)
{
    Samples delays;
    for (const double a : edges_a) {
        const auto next = std::lower_bound(edges_b.begin(), edges_b.end(), a);
        if (next == edges_b.end())
            break;
        delays.push_back(*next - a);
    }
    return delays;
}

DelayStatistics delay_statistics(const Samples& delays)
{
    if (delays.empty())
        throw MeasureError("no A edge is followed by a B edge in the window");
    DelayStatistics result{0.0, delays.front(), delays.front(), static_cast<int>(delays.size())};
    for (const double delay : delays) {
        result.mean += delay;
        result.min = std::min(result.min, delay);
        result.max = std::max(result.max, delay);
    }
    result.mean /= static_cast<double>(delays.size());
    return result;
}

double duty_cycle(const Samples& t, const Samples& v, double level, double from, double to)
{
    const Samples rises = crossings(t, v, level, Edge::rise, from, to);
    const Samples falls = crossings(t, v, level, Edge::fall, from, to);
    if (rises.size() < 2)
        throw MeasureError(std::to_string(rises.size()) +
                           " rising crossings in the window, a whole period needs 2");
    double high = 0.0;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
        const auto fall = std::upper_bound(falls.begin(), falls.end(), rises[k]);
        if (fall == falls.end() || *fall > rises[k + 1])
            throw MeasureError("no falling crossing after the rise at " + format(rises[k]) + " s");
        high += *fall - rises[k];
    }
    return high / (rises.back() - rises.front());
}

bool reaches(const Samples& t, double stop)
{
    return !t.empty() && t.back() >= stop - slack(stop);
}

namespace {

// whole rises up to `at` plus the elapsed share of the period that holds it
double clock_phase(const Samples& rises, double at)
{
    const auto after = std::upper_bound(rises.begin(), rises.end(), at);
    if (after == rises.begin())
        throw MeasureError("no clock rise at or before " + format(at) + " s");
    if (after == rises.end())
        throw MeasureError("no clock rise after " + format(at) + " s");
    const auto index = static_cast<std::size_t>(after - rises.begin()) - 1;
    return static_cast<double>(index) + (at - rises[index]) / (rises[index + 1] - rises[index]);
}

}  // namespace

double periods_between(const Samples& clock_rises, double from, double to)
{
    if (!(to > from))
        throw MeasureError("the count ends at " + format(to) + " s, not after its start at " +
                           format(from) + " s");
    if (!std::is_sorted(clock_rises.begin(), clock_rises.end()))
        throw std::invalid_argument("clock rises out of order");
    return clock_phase(clock_rises, to) - clock_phase(clock_rises, from);
}

PeriodCount count_periods(const Samples& clock_rises, const Samples& reference_rises, double from,
                          int cycles)
{
    if (cycles < 1)
        throw std::invalid_argument("a count needs at least one reference cycle");
    const auto first = std::lower_bound(reference_rises.begin(), reference_rises.end(), from);
    if (reference_rises.end() - first <= cycles)
        throw MeasureError(std::to_string(reference_rises.end() - first) + " reference rises from " +
                           format(from) + " s, " + std::to_string(cycles + 1) + " needed");
    const double start = *first;
    const double stop = *(first + cycles);
    return {start, stop, periods_between(clock_rises, start, stop)};
}

double count_drift(const PeriodCount& count, int cycles, double nfrac)
{
    if (cycles < 1 || !(nfrac > 0))
        throw std::invalid_argument("a drift needs at least one cycle and a positive word");
    if (!(count.periods > 0) || !(count.last > count.first))
        throw MeasureError("the count holds no clock period");
    return (count.last - count.first) / cycles * (cycles * nfrac / count.periods - 1.0);
}

}  // namespace tonra

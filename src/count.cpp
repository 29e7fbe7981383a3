#include "tonra/count.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "tonra/errors.hpp"

namespace tonra {

namespace {

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

int wrap(int value, int modulus)
{
    return ((value % modulus) + modulus) % modulus;
}

bool high_at(const Samples& t, const Samples& v, double at, double level)
{
    return interpolate(t, v, at) > level;
}

}  // namespace

bool CountRange::holds(int count, int modulus) const
{
    return wrap(count - low, modulus) <= high - low;
}

std::vector<Pulse> clock_pulses(const Samples& t, const Samples& v, double level)
{
    const Samples rises = crossings(t, v, level, Edge::rise);
    const Samples falls = crossings(t, v, level, Edge::fall);
    if (rises.empty() && falls.empty())
        throw MeasureError("the clock never crosses " + format(level) + " V");

    std::vector<Pulse> pulses;
    std::size_t next_fall = 0;
    if (!falls.empty() && (rises.empty() || falls.front() < rises.front()))
        pulses.push_back({t.front(), falls[next_fall++]});
    for (const double rise : rises) {
        while (next_fall < falls.size() && falls[next_fall] <= rise)
            ++next_fall;
        pulses.push_back({rise, next_fall < falls.size() ? falls[next_fall++] : t.back()});
    }
    return pulses;
}

CountRange gated_count(const std::vector<Pulse>& pulses, double open, double close, RuntLimits runts)
{
    if (!(close > open))
        throw MeasureError("a window closes at " + format(close) + " s, not after it opens");
    if (!(runts.never >= 0 && runts.always > runts.never))
        throw InputError("runt limits need 0 <= never < always");
    CountRange range{0, 0};
    for (const Pulse& pulse : pulses) {
        const double overlap = std::min(pulse.fall, close) - std::max(pulse.rise, open);
        if (overlap >= runts.always) {
            ++range.low;
            ++range.high;
        } else if (overlap > runts.never) {
            ++range.high;
        }
    }
    return range;
}

int ck_count(int q, bool qp, int modulus)
{
    return wrap(2 * q - (qp ? 1 : 0), modulus);
}

std::optional<int> ckb_count(int n_ck, bool rb1, bool rb0, int modulus)
{
    const int residue = wrap(2 * (rb1 ? 1 : 0) - (rb0 ? 1 : 0), 4);
    for (int step = -1; step <= 1; ++step)
        if (wrap(n_ck + step, 4) == residue)
            return wrap(n_ck + step, modulus);
    return std::nullopt;
}

CountCheck check_counts(const Samples& t, const CounterColumns& columns, double level, double read_delay,
                        RuntLimits runts, double from)
{
    if (columns.q.empty() || columns.q.size() > 20)
        throw InputError("the count needs 1 to 20 q columns");
    std::vector<const Samples*> all{columns.ck, columns.ckb, columns.gate, columns.enable,
                                    columns.qp, columns.rb1, columns.rb0};
    all.insert(all.end(), columns.q.begin(), columns.q.end());
    for (const Samples* column : all)
        if (column == nullptr || column->size() != t.size())
            throw InputError("a counter column is missing or differs in length from the time scale");
    if (!(read_delay > 0))
        throw InputError("the read delay must be positive");
    const int modulus = 1 << static_cast<int>(columns.q.size() + 1);

    const std::vector<Pulse> ck = clock_pulses(t, *columns.ck, level);
    const std::vector<Pulse> ckb = clock_pulses(t, *columns.ckb, level);
    const Samples opens = crossings(t, *columns.gate, level, Edge::rise, from);
    const Samples closes = crossings(t, *columns.gate, level, Edge::fall, from);
    const Samples enable_rises = crossings(t, *columns.enable, level, Edge::rise, from);
    const Samples enable_falls = crossings(t, *columns.enable, level, Edge::fall, from);

    CountCheck check{{}, 0, 0, 0};
    for (const double open : opens) {
        const auto close = std::upper_bound(closes.begin(), closes.end(), open);
        if (close == closes.end())
            throw MeasureError("the window opened at " + format(open) + " s never closes");
        const auto after_close = std::upper_bound(enable_falls.begin(), enable_falls.end(), *close);
        if (after_close == enable_falls.begin() || *(after_close - 1) <= open)
            throw MeasureError("enable does not fall inside the window at " + format(open) + " s");
        const double fall = *(after_close - 1);
        const double read = fall + read_delay;
        if (read > t.back())
            throw MeasureError("the data ends before the read at " + format(read) + " s");
        const auto next = std::upper_bound(enable_rises.begin(), enable_rises.end(), fall);
        if (next != enable_rises.end() && *next <= read)
            throw MeasureError("the next window clears the counter before the read at " + format(read) + " s");

        int q = 0;
        for (const Samples* bit : columns.q)
            q = 2 * q + (high_at(t, *bit, read, level) ? 1 : 0);
        CountWindow window{open, *close, read, high_at(t, *columns.ck, open, level),
                           gated_count(ck, open, *close, runts), gated_count(ckb, open, *close, runts),
                           ck_count(q, high_at(t, *columns.qp, read, level), modulus), std::nullopt, 0};
        window.n_ckb = ckb_count(window.n_ck, high_at(t, *columns.rb1, read, level),
                                 high_at(t, *columns.rb0, read, level), modulus);
        window.misses = (window.ck.holds(window.n_ck, modulus) ? 0 : 1) +
                        (window.n_ckb && window.ckb.holds(*window.n_ckb, modulus) ? 0 : 1);
        if (window.ck.exact() && window.ckb.exact())
            ++(window.ck_high ? check.exact_high : check.exact_low);
        check.misses += window.misses;
        check.windows.push_back(window);
    }

    if (check.windows.empty())
        throw MeasureError("no gated window opens after " + format(from) + " s");
    if (check.exact_high == 0 || check.exact_low == 0)
        throw MeasureError(std::string("no window that starts with ck ") + (check.exact_high == 0 ? "high" : "low") +
                           " is clear of runts on ck and ckb");
    return check;
}

}  // namespace tonra

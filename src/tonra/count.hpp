#pragma once

#include <optional>
#include <vector>

#include "tonra/measure.hpp"

namespace tonra {

// a high interval of a clock; one still high at either end of the data runs to that end
struct Pulse {
    double rise;
    double fall;
};

// a pulse that overlaps the gated window by `never` or less is not counted, by `always` or more it
// is, and in between the counter may go either way
struct RuntLimits {
    double never;
    double always;
};

struct CountRange {
    int low;
    int high;

    bool exact() const { return low == high; }
    bool holds(int count, int modulus) const;
};

std::vector<Pulse> clock_pulses(const Samples& t, const Samples& v, double level);

// rising edges of the gated clock: one for every pulse that overlaps (open, close)
CountRange gated_count(const std::vector<Pulse>& pulses, double open, double close, RuntLimits runts);

// N_ck = 2 q - qp, modulo the modulus (2048 for a 10-bit q)
int ck_count(int q, bool qp, int modulus);

// N_ckb from its residue (2 rb1 - rb0) mod 4 and |N_ckb - N_ck| <= 1; none when no neighbour of
// N_ck has that residue
std::optional<int> ckb_count(int n_ck, bool rb1, bool rb0, int modulus);

struct CounterColumns {
    const Samples* ck;
    const Samples* ckb;
    const Samples* gate;
    const Samples* enable;
    std::vector<const Samples*> q;  // most significant bit first
    const Samples* qp;
    const Samples* rb1;
    const Samples* rb0;
};

struct CountWindow {
    double open;
    double close;
    double read;
    bool ck_high;
    CountRange ck;
    CountRange ckb;
    int n_ck;
    std::optional<int> n_ckb;
    int misses;
};

struct CountCheck {
    std::vector<CountWindow> windows;
    int exact_high;
    int exact_low;
    int misses;
};

// every gated window after `from`, its outputs read `read_delay` after enable falls. Fails unless
// one window that starts with ck high and one that starts with ck low are clear of runts on both
// clocks.
CountCheck check_counts(const Samples& t, const CounterColumns& columns, double level, double read_delay,
                        RuntLimits runts, double from = data_start);

}  // namespace tonra

#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "compare.hpp"
#include "control.hpp"
#include "linear.hpp"
#include "loop.hpp"
#include "parameters.hpp"

namespace tonra::model {

constexpr double frequency_tolerance = 500e3;
constexpr std::uint32_t control_run = 1u << 0;
constexpr std::uint32_t control_interpolator = 1u << 1;

// frequency is judged over the logic's own 64-cycle lock window; a 16-cycle window reads
// ±370 kHz at NFRAC 8.0135 from the slow phase wander of the interpolator's INL, which
// is a fractional spur rather than a frequency error
inline double judging_window(const Parameters& parameters)
{
    return 64.0 / parameters.fref;
}

// the logic out of reset at time zero, NFRAC and CONTROL written in the first cycles
struct Session {
    Session(const Parameters& parameters, double nfrac,
            std::uint32_t control = control_run | control_interpolator);

    Status status() const { return decode_status(logic.read()); }
    double settle(double from, double hold) const;
    double mean_zero(double span) const;

    const Parameters& parameters;
    double nfrac;
    Logic logic;
    Loop loop;
};

struct Outcome {
    double settle;  // s from the reference point, negative when not reached
    std::string failure;
    Status status;
    double vctrl;
    double given_up = 0;  // s from the reference point to the end of the run, when not reached
};

Outcome cold_start(Session& session, double horizon, double hold);

// missing reference cycles after lock; settle counts from the reference's return, and without a
// lock before the outage given_up counts from reset
Outcome reference_loss(Session& session, int cycles, bool stuck_high, double hold);
Outcome reference_loss(const Parameters& parameters, double nfrac, int cycles,
                       bool stuck_high, double hold);

// a write of NFRAC in lock; settle counts from the write
Outcome word_change(Session& session, double next, double hold);

// the loop closed at fixed codes and vctrl, the feedback late by step seconds against
// quadrature at the first reference edge (cycle 0)
std::vector<TracePoint> phase_step(const Parameters& parameters, double nfrac, int band, int gain,
                                   int coarse, double vctrl, double step, int cycles);

// the loop closed at fixed codes from vctrl with the first feedback edge at quadrature, run for
// lock_cycles reference cycles, then the reference moved step seconds early; the trace holds the
// baseline cycles before the move and then cycles from it, numbered from 0
std::vector<TracePoint> locked_step(const Parameters& parameters, double nfrac, int band, int gain,
                                    int coarse, double vctrl, double step, int lock_cycles,
                                    int baseline, int cycles);

LoopResponse response_at(const Parameters& parameters, double nfrac, int band, int gain, int coarse,
                         double vctrl);

}  // namespace tonra::model

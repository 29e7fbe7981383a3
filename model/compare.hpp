#pragma once

#include <string>
#include <vector>

namespace tonra::model {

struct TracePoint {
    long cycle;
    double time;
    double error;
};

// lines of "cycle time_s phase_error_s"; throws InputError on anything else
std::vector<TracePoint> read_trace(const std::string& path);
void write_trace(const std::string& path, const std::vector<TracePoint>& trace);

struct Agreement {
    double percent;  // largest gap over the shared cycles, as a share of the step
    long worst_cycle;
    int cycles;
    double first_level = 0;  // each trace's mean over its baseline, zero without one
    double second_level = 0;
};

// symmetric in its two traces; throws MeasureError with fewer than min_cycles shared cycles.
// With a baseline, each trace is taken less its own mean over cycles 0 to baseline - 1, and
// only the cycles from baseline on are compared.
Agreement compare(const std::vector<TracePoint>& first, const std::vector<TracePoint>& second,
                  double step, int min_cycles = 8, int baseline = 0);

}  // namespace tonra::model

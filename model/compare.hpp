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
};

// symmetric in its two traces; throws MeasureError with fewer than min_cycles shared cycles
Agreement compare(const std::vector<TracePoint>& first, const std::vector<TracePoint>& second,
                  double step, int min_cycles = 8);

}  // namespace tonra::model

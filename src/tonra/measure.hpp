#pragma once

#include <limits>
#include <string>
#include <vector>

namespace tonra {

using Samples = std::vector<double>;

enum class Edge { rise, fall };

constexpr double data_start = -std::numeric_limits<double>::infinity();
constexpr double data_end = std::numeric_limits<double>::infinity();

struct Frequency {
    double hz;
    int periods;
};

struct Extremes {
    double min;
    double max;
};

struct PeriodCount {
    double first;    // reference rise that opens the count
    double last;     // reference rise `cycles` later
    double periods;  // clock periods between them
};

struct DelayStatistics {
    double mean;
    double min;
    double max;
    int pairs;
};

Edge parse_edge(const std::string& word);

double interpolate(const Samples& t, const Samples& v, double at);

Samples crossings(const Samples& t, const Samples& v, double level, Edge edge,
                  double from = data_start, double to = data_end);

Frequency mean_frequency(const Samples& rising);

double time_weighted_mean(const Samples& t, const Samples& v,
                          double from = data_start, double to = data_end);

Extremes extremes(const Samples& t, const Samples& v,
                  double from = data_start, double to = data_end);

double supply_power(const Samples& t, const Samples& v, const Samples& i,
                    double from = data_start, double to = data_end);

// mean v x i of a current that flows into a block's supply terminal
double drawn_power(const Samples& t, const Samples& v, const Samples& i,
                   double from = data_start, double to = data_end);

Samples edge_delays(const Samples& edges_a, const Samples& edges_b);
DelayStatistics delay_statistics(const Samples& delays);

double duty_cycle(const Samples& t, const Samples& v, double level,
                  double from = data_start, double to = data_end);

bool reaches(const Samples& t, double stop);

// clock periods from `from` to `to`, each end placed between the two clock rises around it
double periods_between(const Samples& clock_rises, double from, double to);

// clock periods between the first reference rise at or after `from` and the one `cycles` later
PeriodCount count_periods(const Samples& clock_rises, const Samples& reference_rises, double from,
                          int cycles);

// time by which a feedback edge every nfrac clock periods falls later each reference cycle over
// the count, negative for a clock that runs fast
double count_drift(const PeriodCount& count, int cycles, double nfrac);

}  // namespace tonra

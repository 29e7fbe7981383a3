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

}  // namespace tonra

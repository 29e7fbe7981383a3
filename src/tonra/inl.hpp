#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace tonra {

// figures in LSB except lsb and offset, which keep the unit of the currents
struct Linearity {
    double lsb;
    double offset;
    std::vector<double> inl;
    std::vector<double> dnl;
    double inl_max;
    double inl_rms;
    double dnl_max;
};

struct WorstFigure {
    double value;
    std::string run;
};

struct WorstLinearity {
    WorstFigure inl_max;
    WorstFigure inl_rms;
    WorstFigure dnl_max;
};

struct Run {
    std::string name;
    Linearity linearity;
};

std::vector<double> read_code_currents(const std::string& path, std::size_t steps);

Linearity endpoint_linearity(const std::vector<double>& currents);

WorstLinearity worst_linearity(const std::vector<Run>& runs);

std::string run_name(const std::string& path);

}  // namespace tonra

#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace tonra {

// columns[0] is the time scale, and a column left out of a selective read stays empty
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
};

Table read_wrdata(const std::string& path);
Table read_wrdata(const std::string& path, const std::vector<std::string>& wanted);

std::size_t find_column(const std::vector<std::string>& names, const std::string& name);
const std::vector<double>& column(const Table& table, const std::string& name);
const std::vector<double>& time_scale(const Table& table);

}  // namespace tonra

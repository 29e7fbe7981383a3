#include "tonra/inl.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "tonra/errors.hpp"

namespace tonra {

namespace {

bool parse_number(const std::string& word, double& value)
{
    char* end = nullptr;
    errno = 0;
    value = std::strtod(word.c_str(), &end);
    return end != word.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

}  // namespace

std::vector<double> read_code_currents(const std::string& path, std::size_t steps)
{
    std::ifstream file(path);
    if (!file)
        throw InputError("cannot read " + path);

    std::vector<double> currents;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::vector<std::string> words;
        std::string word;
        while (stream >> word)
            words.push_back(word);
        if (words.empty() || words[0][0] == '#')
            continue;

        const std::string where = path + ":" + std::to_string(line_number);
        if (words.size() != 2)
            throw InputError(where + ": expected 'code current', got " + std::to_string(words.size()) +
                             " fields");
        double code = 0;
        double current = 0;
        if (!parse_number(words[0], code) || !parse_number(words[1], current))
            throw InputError(where + ": not a number");
        if (code != static_cast<double>(currents.size()))
            throw InputError(where + ": code " + words[0] + " out of order, expected " +
                             std::to_string(currents.size()));
        currents.push_back(current);
    }

    if (file.bad())
        throw InputError("cannot read " + path);
    if (currents.size() != steps + 1)
        throw InputError(path + " holds " + std::to_string(currents.size()) + " codes, expected " +
                         std::to_string(steps + 1));
    return currents;
}

// Line through the two end codes. The current may fall with code, so lsb keeps its sign and
// every error is divided by it: a positive INL is always a code that has gone too far.
Linearity endpoint_linearity(const std::vector<double>& currents)
{
    if (currents.size() < 2)
        throw MeasureError("linearity needs at least two codes");
    const std::size_t steps = currents.size() - 1;

    Linearity result{};
    result.offset = currents.front();
    result.lsb = (currents.back() - currents.front()) / static_cast<double>(steps);
    if (result.lsb == 0)
        throw MeasureError("the end codes give the same current");

    double sum = 0;
    for (std::size_t code = 0; code <= steps; ++code) {
        const double error =
            (currents[code] - result.offset - result.lsb * static_cast<double>(code)) / result.lsb;
        result.inl.push_back(error);
        result.inl_max = std::fmax(result.inl_max, std::fabs(error));
        sum += error * error;
        if (code > 0) {
            const double step = (currents[code] - currents[code - 1]) / result.lsb - 1;
            result.dnl.push_back(step);
            result.dnl_max = std::fmax(result.dnl_max, std::fabs(step));
        }
    }
    result.inl_rms = std::sqrt(sum / static_cast<double>(steps + 1));
    return result;
}

// the first run keeps a tie
WorstLinearity worst_linearity(const std::vector<Run>& runs)
{
    if (runs.empty())
        throw MeasureError("no runs to compare");

    WorstLinearity worst{{runs[0].linearity.inl_max, runs[0].name},
                         {runs[0].linearity.inl_rms, runs[0].name},
                         {runs[0].linearity.dnl_max, runs[0].name}};
    for (const Run& run : runs) {
        if (run.linearity.inl_max > worst.inl_max.value)
            worst.inl_max = {run.linearity.inl_max, run.name};
        if (run.linearity.inl_rms > worst.inl_rms.value)
            worst.inl_rms = {run.linearity.inl_rms, run.name};
        if (run.linearity.dnl_max > worst.dnl_max.value)
            worst.dnl_max = {run.linearity.dnl_max, run.name};
    }
    return worst;
}

std::string run_name(const std::string& path)
{
    const std::size_t slash = path.find_last_of('/');
    std::string name = slash == std::string::npos ? path : path.substr(slash + 1);
    const std::size_t dot = name.find_last_of('.');
    if (dot != std::string::npos && dot > 0)
        name.erase(dot);
    return name;
}

}  // namespace tonra

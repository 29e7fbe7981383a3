#include "compare.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "tonra/errors.hpp"

namespace tonra::model {

namespace {

double number(const std::string& word, const std::string& where)
{
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw InputError(where + ": '" + word + "' is not a number");
    return value;
}

// mean error over cycles 0 to baseline - 1, all of which must be present
double baseline_mean(const std::vector<TracePoint>& trace, int baseline)
{
    if (baseline == 0)
        return 0.0;
    double sum = 0.0;
    int count = 0;
    for (const TracePoint& point : trace)
        if (point.cycle < baseline) {
            sum += point.error;
            ++count;
        }
    if (count != baseline)
        throw MeasureError("the trace holds " + std::to_string(count) + " of its " +
                           std::to_string(baseline) + " baseline cycles");
    return sum / count;
}

}  // namespace

std::vector<TracePoint> read_trace(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open the trace");
    std::vector<TracePoint> trace;
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        ++line;
        const auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        const std::string where = path + ":" + std::to_string(line);
        if (fields.size() != 3)
            throw InputError(where + ": expected cycle, time and phase error");
        const double cycle = number(fields[0], where);
        if (cycle != std::floor(cycle) || cycle < 0)
            throw InputError(where + ": cycle must be a whole number");
        const TracePoint point{static_cast<long>(cycle), number(fields[1], where),
                               number(fields[2], where)};
        if (!trace.empty() && point.cycle <= trace.back().cycle)
            throw InputError(where + ": cycles must increase");
        trace.push_back(point);
    }
    if (trace.empty())
        throw InputError(path + ": the trace holds no cycles");
    return trace;
}

void write_trace(const std::string& path, const std::vector<TracePoint>& trace)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw InputError(path + ": cannot write the trace");
    std::fprintf(file, "# cycle time_s phase_error_s\n");
    for (const TracePoint& point : trace)
        std::fprintf(file, "%ld %.12e %.6e\n", point.cycle, point.time, point.error);
    if (std::fclose(file) != 0)
        throw InputError(path + ": cannot write the trace");
}

Agreement compare(const std::vector<TracePoint>& first, const std::vector<TracePoint>& second,
                  double step, int min_cycles, int baseline)
{
    if (!(std::fabs(step) > 0))
        throw MeasureError("the step must not be zero");
    if (baseline < 0)
        throw MeasureError("the baseline must not be negative");
    const double first_level = baseline_mean(first, baseline);
    const double second_level = baseline_mean(second, baseline);
    std::map<long, double> by_cycle;
    for (const TracePoint& point : second)
        by_cycle[point.cycle] = point.error - second_level;

    Agreement agreement{0.0, -1, 0, first_level, second_level};
    for (const TracePoint& point : first) {
        if (point.cycle < baseline)
            continue;
        const auto match = by_cycle.find(point.cycle);
        if (match == by_cycle.end())
            continue;
        ++agreement.cycles;
        const double gap = std::fabs(point.error - first_level - match->second) / std::fabs(step) * 100;
        if (gap > agreement.percent || agreement.worst_cycle < 0) {
            agreement.percent = gap;
            agreement.worst_cycle = point.cycle;
        }
    }
    if (agreement.cycles < min_cycles)
        throw MeasureError("the traces share " + std::to_string(agreement.cycles) +
                           " cycles, at least " + std::to_string(min_cycles) + " are needed");
    return agreement;
}

}  // namespace tonra::model

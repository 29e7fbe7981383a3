#include "tonra/wrdata.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "tonra/errors.hpp"

namespace tonra {

namespace {

bool is_blank(char c)
{
    return std::isspace(static_cast<unsigned char>(c)) != 0;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool is_number(const std::string& word)
{
    char* end = nullptr;
    std::strtod(word.c_str(), &end);
    return end != word.c_str() && *end == '\0';
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string unwrap(const std::string& name, const std::string& prefix)
{
    if (name.size() > prefix.size() + 1 && name.compare(0, prefix.size(), prefix) == 0 &&
        name.back() == ')')
        return name.substr(prefix.size(), name.size() - prefix.size() - 1);
    return {};
}

// ngspice writes a node as v(n) or n, and a source current as i(v1) or v1#branch
std::vector<std::string> spellings(const std::string& name)
{
    std::vector<std::string> result{name};
    const std::string node = unwrap(name, "v(");
    const std::string source = unwrap(name, "i(");
    const std::string branch_suffix = "#branch";
    if (!node.empty()) {
        result.push_back(node);
    } else if (!source.empty()) {
        result.push_back(source + branch_suffix);
    } else if (name.size() > branch_suffix.size() &&
               name.compare(name.size() - branch_suffix.size(), branch_suffix.size(), branch_suffix) == 0) {
        result.push_back("i(" + name.substr(0, name.size() - branch_suffix.size()) + ")");
    } else {
        result.push_back("v(" + name + ")");
    }
    return result;
}

}  // namespace

std::size_t find_column(const std::vector<std::string>& names, const std::string& name)
{
    for (const bool fold : {false, true}) {
        for (const std::string& spelling : spellings(fold ? lower(name) : name)) {
            for (std::size_t index = 0; index < names.size(); ++index) {
                if ((fold ? lower(names[index]) : names[index]) == spelling)
                    return index;
            }
        }
    }
    std::string known;
    for (const std::string& each : names)
        known += " " + each;
    throw InputError("no column '" + name + "' (columns:" + known + ")");
}

namespace {

Table read_columns(const std::string& path, const std::vector<std::string>* wanted)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open");

    std::string line;
    if (!std::getline(file, line))
        throw InputError(path + ": empty file");

    Table table;
    table.names = split(line);
    if (table.names.empty())
        throw InputError(path + ":1: empty header line");
    if (is_number(table.names.front()))
        throw InputError(path + ":1: no line of vector names (write with wr_vecnames set)");
    for (std::size_t i = 0; i < table.names.size(); ++i) {
        for (std::size_t j = 0; j < i; ++j) {
            if (table.names[i] == table.names[j])
                throw InputError(path + ":1: column '" + table.names[i] +
                                 "' appears twice (write with wr_singlescale set)");
        }
    }

    const std::size_t width = table.names.size();
    std::vector<bool> keep(width, wanted == nullptr);
    keep[0] = true;
    if (wanted != nullptr) {
        for (const std::string& name : *wanted)
            keep[find_column(table.names, name)] = true;
    }
    table.columns.resize(width);

    // every field is checked, kept or not
    std::size_t line_number = 1;
    double last_time = 0.0;
    while (std::getline(file, line)) {
        ++line_number;
        const std::string where = path + ":" + std::to_string(line_number) + ": ";
        const char* cursor = line.c_str();
        for (std::size_t index = 0; index < width; ++index) {
            while (is_blank(*cursor))
                ++cursor;
            if (*cursor == '\0')
                throw InputError(where + "short row, " + std::to_string(index) + " of " +
                                 std::to_string(width) + " fields");
            char* end = nullptr;
            const double value = std::strtod(cursor, &end);
            if (end == cursor || (*end != '\0' && !is_blank(*end)) || !std::isfinite(value)) {
                const char* stop = cursor;
                while (*stop != '\0' && !is_blank(*stop))
                    ++stop;
                throw InputError(where + "not a number: '" + std::string(cursor, stop) + "'");
            }
            // wrdata prints 9 digits, and ngspice steps at a breakpoint can be shorter than that.
            // A row that repeats the time replaces the row before it.
            if (index == 0 && line_number > 2) {
                if (value < last_time)
                    throw InputError(where + "time decreases");
                if (value == last_time) {
                    for (std::size_t kept = 0; kept < width; ++kept) {
                        if (keep[kept])
                            table.columns[kept].pop_back();
                    }
                }
            }
            if (index == 0)
                last_time = value;
            if (keep[index])
                table.columns[index].push_back(value);
            cursor = end;
        }
        while (is_blank(*cursor))
            ++cursor;
        if (*cursor != '\0')
            throw InputError(where + "more fields than the " + std::to_string(width) + " names");
    }
    if (file.bad())
        throw InputError(path + ": read error");
    if (line_number == 1)
        throw InputError(path + ": no data rows");
    return table;
}

}  // namespace

Table read_wrdata(const std::string& path)
{
    return read_columns(path, nullptr);
}

Table read_wrdata(const std::string& path, const std::vector<std::string>& wanted)
{
    return read_columns(path, &wanted);
}

const std::vector<double>& column(const Table& table, const std::string& name)
{
    const std::vector<double>& values = table.columns.at(find_column(table.names, name));
    if (values.empty())
        throw std::logic_error("column '" + name + "' was not read");
    return values;
}

const std::vector<double>& time_scale(const Table& table)
{
    return table.columns.at(0);
}

}  // namespace tonra

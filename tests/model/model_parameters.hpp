#pragma once

#include <fstream>
#include <sstream>
#include <string>

#include "parameters.hpp"

namespace tonra_test {

inline std::string case_path(const std::string& name)
{
    return std::string(TONRA_CASES) + "/" + name;
}

inline tonra::model::Parameters model_parameters()
{
    return tonra::model::read_parameters(case_path("model_known.txt"));
}

// the typical set with every line starting with drop left out and the line starting with
// from replaced by to, written beside the test
inline std::string variant(const std::string& name, const std::string& drop,
                           const std::string& from = "", const std::string& to = "")
{
    std::ifstream source(case_path("model_known.txt"));
    std::ostringstream text;
    for (std::string line; std::getline(source, line);) {
        if (!drop.empty() && line.compare(0, drop.size(), drop) == 0)
            continue;
        if (!from.empty() && line.compare(0, from.size(), from) == 0)
            line = to;
        text << line << '\n';
    }
    const std::string path = name + ".txt";
    std::ofstream(path) << text.str();
    return path;
}

}  // namespace tonra_test

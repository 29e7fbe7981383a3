#pragma once

#include <string>
#include <vector>

#include "parameters.hpp"

namespace tonra::model {

// the ring's coarse points alone, as the vco bench writes them
struct CoarseFile {
    double fref = 0;
    int coarse_code = 1;
    std::vector<CoarsePoint> points;
};

// keys fref, coarse_code (optional) and coarse, with the point of code 1 at band 8;
// throws tonra::InputError naming the file and line
CoarseFile read_coarse_file(const std::string& path);

struct CoarseChoice {
    int code;
    int count;
};

// the Verilated logic from reset until its sequencer leaves the coarse window, the ring
// running at the file's point for the band and code the logic drives; throws MeasureError
// when it drives one the file does not give or the window does not end
CoarseChoice coarse_choice(const CoarseFile& file);

}  // namespace tonra::model

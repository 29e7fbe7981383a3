#pragma once

#include <vector>

#include "tonra/measure.hpp"

namespace tonra {

struct LockFigures {
    double output_hz;
    double freq_error_hz;
    double phase_error_s;
    double phase_offset_s;
    double residue_pp_s;
    int cycles;
};

// thermometer holds the interpolator weight lines, one unit each
LockFigures lock_figures(const Samples& t, const Samples& out, const Samples& ref,
                         const Samples& fba, const Samples& fbb,
                         const std::vector<const Samples*>& thermometer,
                         double nfrac, double fref, int cycles, double level);

}  // namespace tonra

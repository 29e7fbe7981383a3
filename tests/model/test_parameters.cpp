#include <string>

#include "check.hpp"
#include "model_parameters.hpp"
#include "tonra/errors.hpp"

using tonra::InputError;
using tonra::model::read_parameters;
using tonra_test::case_path;
using tonra_test::variant;

int main()
{
    const auto parameters = tonra_test::model_parameters();
    CHECK(parameters.corner == "tt");
    CHECK_NEAR(parameters.fref, 500e6, 1e-3);
    CHECK_NEAR(parameters.c1, 35e-12, 1e-18);
    CHECK_NEAR(parameters.detector_current(3), 164.5e-6, 1e-12);
    CHECK_NEAR(parameters.delay(9).fbc, 272.86e-12, 1e-18);
    CHECK(parameters.band_table[15].size() == 5);
    CHECK(parameters.band_table[0].front().vctrl < parameters.band_table[0].back().vctrl);

    // missing file, key, whole table
    CHECK_THROWS(read_parameters(case_path("no_such_model.txt")), InputError);
    CHECK_THROWS(read_parameters(variant("missing_pole", "vs_pole")), InputError);
    CHECK_THROWS(read_parameters(variant("missing_code", "pd_gain_ratio 7")), InputError);
    CHECK_THROWS(read_parameters(variant("missing_inl", "pd_inl 16")), InputError);

    // bad numbers: an ngspice suffix, a word, a negative capacitor
    CHECK_THROWS(read_parameters(variant("suffix", "", "filter", "filter 1.6k 35p 1.2p")), InputError);
    CHECK_THROWS(read_parameters(variant("word", "", "vpre", "vpre half")), InputError);
    CHECK_THROWS(read_parameters(variant("negative", "", "filter", "filter 1600 -35e-12 1.2e-12")),
                 InputError);
    CHECK_THROWS(read_parameters(variant("counter", "", "fcnt_divide", "fcnt_divide 4")), InputError);
    CHECK_THROWS(read_parameters(variant("corner", "", "corner", "corner nokit")), InputError);

    // too few band points, and a band short of the window
    CHECK_THROWS(read_parameters(variant("few_points", "band 4 0.")), InputError);
    CHECK_THROWS(read_parameters(variant("narrow", "", "band 7 0.47950", "band 7 0.40000 4.0e9")), InputError);

    // coarse points: none by default, the table at code 1
    CHECK(parameters.coarse_code == 1 && parameters.coarse_points.empty());
    const auto coarse = read_parameters(
        variant("coarse", "", "corner", "corner tt\ncoarse_code 2\ncoarse 2 8 0.35 4.2e9\ncoarse 0 8 0.35 3.1e9"));
    CHECK(coarse.coarse_code == 2 && coarse.coarse_points.size() == 2);
    CHECK(coarse.coarse_points.back().code == 0 && coarse.coarse_points.back().band == 8);
    CHECK_NEAR(coarse.coarse_points.back().frequency, 3.1e9, 1.0);
    CHECK_THROWS(read_parameters(variant("coarse_twice", "", "corner",
                                         "corner tt\ncoarse 2 8 0.35 4.2e9\ncoarse 2 8 0.35 4.3e9")),
                 InputError);
    CHECK_THROWS(read_parameters(variant("coarse_vctrl", "", "corner",
                                         "corner tt\ncoarse 2 8 0.35 4.2e9\ncoarse 0 8 0.30 3.1e9")),
                 InputError);
    CHECK_THROWS(read_parameters(variant("coarse_code_4", "", "corner", "corner tt\ncoarse 4 8 0.35 4.2e9")),
                 InputError);
    CHECK_THROWS(read_parameters(variant("coarse_short", "", "corner", "corner tt\ncoarse 2 8 4.2e9")), InputError);
    CHECK_THROWS(read_parameters(variant("coarse_code_twice", "", "corner", "corner tt\ncoarse_code 1\ncoarse_code 2")),
                 InputError);
    CHECK_THROWS(read_parameters(variant("coarse_code_range", "", "corner", "corner tt\ncoarse_code 4")), InputError);

    // garbled and empty files
    CHECK_THROWS(read_parameters(case_path("model_garbled.txt")), InputError);
    CHECK_THROWS(read_parameters(case_path("empty.txt")), InputError);

    return tonra_test::finish("parameters");
}

#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "tonra/errors.hpp"
#include "tonra/inl.hpp"

namespace {

const std::string cases = TONRA_CASES;

// ramp of 2 uA a code with a bow of 0.6 c (16 - c) / 64 uA, zero at both ends, so the
// end-point line is the ramp and INL(c) = 0.3 c (16 - c) / 64 LSB
std::vector<double> bowed(double sign)
{
    std::vector<double> currents;
    for (int code = 0; code <= 16; ++code)
        currents.push_back(5 + 2.0 * code + sign * 0.6 * code * (16 - code) / 64);
    return currents;
}

// sum of (c (16 - c))^2 over the codes is 34952
const double bow_rms = std::sqrt(0.09 * 34952 / 4096 / 17);

void bow_on_a_ramp()
{
    const tonra::Linearity line = tonra::endpoint_linearity(bowed(1));
    CHECK_NEAR(line.lsb, 2, 1e-12);
    CHECK_NEAR(line.offset, 5, 1e-12);
    CHECK(line.inl.size() == 17);
    CHECK(line.dnl.size() == 16);
    CHECK_NEAR(line.inl[0], 0, 1e-12);
    CHECK_NEAR(line.inl[8], 0.3, 1e-12);
    CHECK_NEAR(line.inl[4], 0.3 * 48 / 64, 1e-12);
    CHECK_NEAR(line.inl[16], 0, 1e-12);
    CHECK_NEAR(line.inl_max, 0.3, 1e-12);
    CHECK_NEAR(line.inl_rms, bow_rms, 1e-12);
    CHECK_NEAR(bow_rms, 0.212546, 1e-6);

    // DNL into code c is 0.6 (17 - 2c) / 128
    CHECK_NEAR(line.dnl[0], 0.0703125, 1e-12);
    CHECK_NEAR(line.dnl[15], -0.0703125, 1e-12);
    CHECK_NEAR(line.dnl[7], 0.6 / 128, 1e-12);
    CHECK_NEAR(line.dnl[8], -0.6 / 128, 1e-12);
    CHECK_NEAR(line.dnl_max, 0.0703125, 1e-12);
}

void bow_of_the_other_sign()
{
    const tonra::Linearity line = tonra::endpoint_linearity(bowed(-1));
    CHECK_NEAR(line.inl[8], -0.3, 1e-12);
    CHECK_NEAR(line.dnl[0], -0.0703125, 1e-12);
    CHECK_NEAR(line.inl_max, 0.3, 1e-12);
    CHECK_NEAR(line.inl_rms, bow_rms, 1e-12);
    CHECK_NEAR(line.dnl_max, 0.0703125, 1e-12);
}

// the detector's current may fall with code: same INL, with a negative LSB
void falling_transfer()
{
    std::vector<double> currents = bowed(1);
    for (double& current : currents)
        current = 45 - current;
    const tonra::Linearity line = tonra::endpoint_linearity(currents);
    CHECK_NEAR(line.lsb, -2, 1e-12);
    CHECK_NEAR(line.offset, 40, 1e-12);
    CHECK_NEAR(line.inl[8], 0.3, 1e-12);
    CHECK_NEAR(line.dnl[0], 0.0703125, 1e-12);
    CHECK_NEAR(line.inl_max, 0.3, 1e-12);
    CHECK_NEAR(line.inl_rms, bow_rms, 1e-12);
    CHECK_NEAR(line.dnl_max, 0.0703125, 1e-12);
}

void one_code_high()
{
    const tonra::Linearity line =
        tonra::endpoint_linearity(tonra::read_code_currents(cases + "/inl_bump.txt", 16));
    CHECK_NEAR(line.lsb, 1.5, 1e-12);
    CHECK_NEAR(line.inl[5], 0.5, 1e-12);
    CHECK_NEAR(line.inl[4], 0, 1e-12);
    CHECK_NEAR(line.inl[6], 0, 1e-12);
    CHECK_NEAR(line.dnl[4], 0.5, 1e-12);
    CHECK_NEAR(line.dnl[5], -0.5, 1e-12);
    CHECK_NEAR(line.inl_max, 0.5, 1e-12);
    CHECK_NEAR(line.inl_rms, std::sqrt(0.25 / 17), 1e-12);
    CHECK_NEAR(line.dnl_max, 0.5, 1e-12);
}

void files_match_the_formulas()
{
    const tonra::Linearity rising =
        tonra::endpoint_linearity(tonra::read_code_currents(cases + "/inl_bow.txt", 16));
    const tonra::Linearity falling =
        tonra::endpoint_linearity(tonra::read_code_currents(cases + "/inl_falling.txt", 16));
    for (int code = 0; code <= 16; ++code) {
        CHECK_NEAR(rising.inl[code], 0.3 * code * (16 - code) / 64, 1e-9);
        CHECK_NEAR(falling.inl[code], 0.3 * code * (16 - code) / 64, 1e-9);
    }
    CHECK_NEAR(falling.lsb, -2, 1e-12);

    const std::vector<double> four = {1, 2, 3, 4.5, 5};
    CHECK_NEAR(tonra::endpoint_linearity(four).inl[3], 0.5, 1e-12);
}

// bump has the larger INL and DNL, bow the larger INL rms
void worst_in_both_orders()
{
    const tonra::Run bow{"bow", tonra::endpoint_linearity(bowed(1))};
    const tonra::Run bump{"bump", tonra::endpoint_linearity(
                                      tonra::read_code_currents(cases + "/inl_bump.txt", 16))};
    for (const std::vector<tonra::Run>& runs : {std::vector<tonra::Run>{bow, bump},
                                                std::vector<tonra::Run>{bump, bow}}) {
        const tonra::WorstLinearity worst = tonra::worst_linearity(runs);
        CHECK_NEAR(worst.inl_max.value, 0.5, 1e-12);
        CHECK(worst.inl_max.run == "bump");
        CHECK_NEAR(worst.inl_rms.value, bow_rms, 1e-12);
        CHECK(worst.inl_rms.run == "bow");
        CHECK_NEAR(worst.dnl_max.value, 0.5, 1e-12);
        CHECK(worst.dnl_max.run == "bump");
    }

    const tonra::Run again{"again", bow.linearity};
    CHECK(tonra::worst_linearity({bow, again}).inl_max.run == "bow");
    CHECK(tonra::worst_linearity({again, bow}).inl_max.run == "again");
    CHECK_THROWS(tonra::worst_linearity({}), tonra::MeasureError);
}

void run_names()
{
    CHECK(tonra::run_name("build/signoff/x/seed3_lo.codes") == "seed3_lo");
    CHECK(tonra::run_name("transfer_hi") == "transfer_hi");
    CHECK(tonra::run_name("./a.b/c") == "c");
}

void bad_input()
{
    CHECK_THROWS(tonra::read_code_currents(cases + "/inl_missing.txt", 16), tonra::InputError);
    CHECK_THROWS(tonra::read_code_currents(cases + "/inl_empty.txt", 16), tonra::InputError);
    CHECK_THROWS(tonra::read_code_currents(cases + "/inl_short_row.txt", 16), tonra::InputError);
    CHECK_THROWS(tonra::read_code_currents(cases + "/inl_garbled.txt", 16), tonra::InputError);
    CHECK_THROWS(tonra::read_code_currents(cases + "/inl_few_codes.txt", 16), tonra::InputError);
    CHECK_THROWS(tonra::read_code_currents(cases + "/inl_order.txt", 16), tonra::InputError);
    CHECK_THROWS(tonra::read_code_currents(cases + "/inl_bump.txt", 15), tonra::InputError);
    CHECK_THROWS(tonra::endpoint_linearity(tonra::read_code_currents(cases + "/inl_flat.txt", 16)),
                 tonra::MeasureError);
    CHECK_THROWS(tonra::endpoint_linearity({1.0}), tonra::MeasureError);
}

}  // namespace

int main()
{
    bow_on_a_ramp();
    bow_of_the_other_sign();
    falling_transfer();
    one_code_high();
    files_match_the_formulas();
    worst_in_both_orders();
    run_names();
    bad_input();
    return tonra_test::finish("inl");
}

#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "check.hpp"
#include "tonra/errors.hpp"
#include "tonra/spur.hpp"

namespace {

const std::string cases = TONRA_CASES;
constexpr double pi = 3.14159265358979323846;
constexpr double fref = 500e6;
constexpr double f0 = 4.4125e9;
constexpr double start = 10e-9;
constexpr double stop = start + 4 / fref;

// rising edges where f0 t + ramp t^2 / 2 + phi(t) / 2 pi reaches a whole number, by Newton steps
std::vector<double> clock(const std::function<double(double)>& phi, double ramp = 0, double hz = f0,
                          double length = 30e-9)
{
    std::vector<double> edges;
    for (int k = 1; k < static_cast<int>(length * hz); ++k) {
        double t = k / hz;
        for (int step = 0; step < 30; ++step) {
            const double h = 1e-15;
            const double cycles = hz * t + 0.5 * ramp * t * t + phi(t) / (2 * pi) - k;
            const double slope = hz + ramp * t + (phi(t + h) - phi(t - h)) / (2 * h) / (2 * pi);
            t -= cycles / slope;
        }
        edges.push_back(t);
    }
    return edges;
}

std::function<double(double)> sine(double amplitude, double hz)
{
    return [=](double t) { return amplitude * std::sin(2 * pi * hz * (t - start)); };
}

std::function<double(double)> cosine(double amplitude, double hz)
{
    return [=](double t) { return amplitude * std::cos(2 * pi * hz * (t - start)); };
}

void tone_at_the_reference()
{
    const tonra::EdgeSpurs spurs = tonra::edge_spurs(clock(sine(0.02, fref)), fref, start, stop);
    CHECK(spurs.edges >= 35);
    CHECK_NEAR(spurs.period, 1 / f0, 1e-16);
    CHECK_NEAR(spurs.first.sine, 0.02, 2e-5);
    CHECK_NEAR(spurs.first.cosine, 0, 2e-5);
    CHECK_NEAR(spurs.second.amplitude, 0, 2e-5);
    CHECK_NEAR(tonra::sideband_dbc(spurs.first.amplitude), -40.0, 0.01);
    CHECK_NEAR(spurs.residual_rms, 0, 1e-15);
}

// the opposite sign reads back with its sign and the same level
void tone_of_the_other_sign()
{
    const tonra::EdgeSpurs spurs = tonra::edge_spurs(clock(sine(-0.02, fref)), fref, start, stop);
    CHECK_NEAR(spurs.first.sine, -0.02, 2e-5);
    CHECK_NEAR(tonra::sideband_dbc(spurs.first.amplitude), -40.0, 0.01);
}

void tone_at_twice_the_reference()
{
    const tonra::EdgeSpurs spurs = tonra::edge_spurs(clock(cosine(0.01, 2 * fref)), fref, start, stop);
    CHECK_NEAR(spurs.second.cosine, 0.01, 2e-5);
    CHECK_NEAR(spurs.second.sine, 0, 2e-5);
    CHECK_NEAR(spurs.first.amplitude, 0, 2e-5);
    CHECK_NEAR(tonra::sideband_dbc(spurs.second.amplitude), -46.0206, 0.01);
}

// both tones at unequal levels, in both orders
void two_tones()
{
    for (const double larger : {0.03, 0.005}) {
        const double smaller = 0.035 - larger;
        const auto phi = [=](double t) { return sine(larger, fref)(t) + sine(smaller, 2 * fref)(t); };
        const tonra::EdgeSpurs spurs = tonra::edge_spurs(clock(phi), fref, start, stop);
        CHECK_NEAR(spurs.first.sine, larger, 3e-5);
        CHECK_NEAR(spurs.second.sine, smaller, 3e-5);
    }
}

// a frequency ramp of 1 MHz a ns with an offset of 2 MHz: the fit takes both out
void ramp_is_removed()
{
    const std::vector<double> plain = clock([](double) { return 0.0; }, 1e15, f0 + 2e6);
    const tonra::EdgeSpurs quiet = tonra::edge_spurs(plain, fref, start, stop);
    CHECK(quiet.first.amplitude < 1e-5);
    CHECK(quiet.second.amplitude < 1e-5);
    CHECK(quiet.residual_rms < 1e-15);

    const tonra::EdgeSpurs spurs = tonra::edge_spurs(clock(sine(0.02, fref), 1e15, f0 + 2e6), fref, start, stop);
    CHECK_NEAR(tonra::sideband_dbc(spurs.first.amplitude), -40.0, 0.01);
    CHECK_NEAR(spurs.second.amplitude, 0, 2e-5);
}

// a settling loop rings at 20 MHz with 0.3 rad while the 500 MHz tone is 0.02 rad; over the
// four-cycle window the cubic takes the ringing out
void ringing_is_removed()
{
    const auto phi = [](double t) {
        return 0.3 * std::sin(2 * pi * 20e6 * (t - start) + 1.0) + sine(0.02, fref)(t);
    };
    const tonra::EdgeSpurs spurs = tonra::edge_spurs(clock(phi), fref, start, stop);
    CHECK_NEAR(tonra::sideband_dbc(spurs.first.amplitude), -40.0, 0.05);
    CHECK_NEAR(spurs.second.amplitude, 0, 1e-4);
}

// vctrl with 2 mV at 500 MHz and 0.5 mV at 1 GHz on a drift of 1 mV a ns, on an uneven time step
void ripple()
{
    std::vector<double> t;
    std::vector<double> v;
    double at = 0;
    for (int k = 0; at < 30e-9; ++k) {
        t.push_back(at);
        v.push_back(0.35 + 1e6 * at + 0.002 * std::sin(2 * pi * fref * (at - start)) +
                    0.0005 * std::cos(2 * pi * 2 * fref * (at - start)));
        at += (k % 3 == 0) ? 1e-12 : 4e-12;
    }
    const tonra::Ripple tones = tonra::ripple_tones(t, v, fref, start, stop);
    CHECK_NEAR(tones.first.sine, 0.002, 2e-6);
    CHECK_NEAR(tones.first.cosine, 0, 2e-6);
    CHECK_NEAR(tones.second.cosine, 0.0005, 2e-6);
    CHECK_NEAR(tones.second.sine, 0, 2e-6);
    // 1.5 GHz/V x 2 mV is 3 MHz, 0.006 rad at 500 MHz: 20 log10(0.003) dBc
    CHECK_NEAR(tonra::ripple_sideband_dbc(1.5e9, tones.first.amplitude, fref), -50.4576, 0.01);
    CHECK_NEAR(tonra::ripple_sideband_dbc(-1.5e9, 0.0005, 2 * fref), -68.5194, 0.001);
}

void bad_windows()
{
    const std::vector<double> edges = clock(sine(0.02, fref));
    CHECK_THROWS(tonra::edge_spurs(edges, fref, start, stop - 0.5e-9), tonra::MeasureError);
    CHECK_THROWS(tonra::edge_spurs(edges, fref, start, start), tonra::MeasureError);
    CHECK_THROWS(tonra::edge_spurs(edges, 0, start, stop), tonra::MeasureError);
    // a 1.5 GHz clock has too few edges for the tone at 1 GHz
    CHECK_THROWS(tonra::edge_spurs(clock(sine(0.02, fref), 0, 1.5e9), fref, start, stop), tonra::MeasureError);
    CHECK_THROWS(tonra::edge_spurs({}, fref, start, stop), tonra::MeasureError);
    CHECK_THROWS(tonra::sideband_dbc(0), tonra::MeasureError);
}

// 8.825 repeats every 40 reference cycles, so its lines lie 12.5 MHz apart. Over 40 cycles
// the fit reads 500 MHz and 512.5 MHz each at its own level, in both orders; over four cycles
// it is refused, where an unresolved fit returns the two lines' vector sum.
constexpr int pattern = 40;
constexpr double spacing = fref / pattern;
constexpr double long_stop = start + pattern / fref;

void resolved_edge_lines()
{
    for (const double larger : {0.02, 0.005}) {
        const double smaller = 0.025 - larger;
        const auto phi = [=](double t) { return sine(larger, fref)(t) + sine(smaller, fref + spacing)(t); };
        const std::vector<double> edges = clock(phi, 0, f0, 100e-9);
        const tonra::EdgeSpurs spurs = tonra::edge_spurs(edges, fref, start, long_stop, pattern);
        CHECK_NEAR(spurs.first.sine, larger, 3e-5);
        CHECK_NEAR(spurs.first.cosine, 0, 3e-5);
        CHECK_NEAR(spurs.other.hz, fref + spacing, 1);
        CHECK_NEAR(spurs.other.tone.sine, smaller, 3e-5);
        CHECK_NEAR(spurs.second.amplitude, 0, 3e-5);

        const tonra::EdgeSpurs short_window = tonra::edge_spurs(edges, fref, start, stop);
        CHECK(std::fabs(short_window.first.amplitude - larger) > 0.002);
        CHECK_THROWS(tonra::edge_spurs(edges, fref, start, stop, pattern), tonra::MeasureError);
    }
}

// vctrl with 2 mV at 500 MHz and 0.8 mV at 487.5 MHz on a drift, then the levels swapped
std::vector<double> long_ripple(double at_fref, double below, std::vector<double>& t)
{
    std::vector<double> v;
    t.clear();
    double at = 0;
    for (int k = 0; at < 95e-9; ++k) {
        t.push_back(at);
        v.push_back(0.35 + 2e5 * at + at_fref * std::sin(2 * pi * fref * (at - start)) +
                    below * std::cos(2 * pi * (fref - spacing) * (at - start)) +
                    0.0005 * std::cos(2 * pi * 2 * fref * (at - start)));
        at += (k % 3 == 0) ? 2e-12 : 5e-12;
    }
    return v;
}

void resolved_ripple_lines()
{
    for (const double larger : {0.002, 0.0008}) {
        const double smaller = 0.0028 - larger;
        std::vector<double> t;
        const std::vector<double> v = long_ripple(larger, smaller, t);
        const tonra::Ripple tones = tonra::ripple_tones(t, v, fref, start, long_stop, pattern);
        CHECK_NEAR(tones.first.sine, larger, 2e-6);
        CHECK_NEAR(tones.first.cosine, 0, 2e-6);
        CHECK_NEAR(tones.second.cosine, 0.0005, 2e-6);
        CHECK_NEAR(tones.other.hz, fref - spacing, 1);
        CHECK_NEAR(tones.other.tone.cosine, smaller, 2e-6);
        CHECK(tones.residual_rms < 1e-5);

        // four cycles, and one and a half patterns, do not resolve the lines
        CHECK_THROWS(tonra::ripple_tones(t, v, fref, start, stop, pattern), tonra::MeasureError);
        CHECK_THROWS(tonra::ripple_tones(t, v, fref, start, start + 60 / fref, pattern), tonra::MeasureError);
    }
}

// 2 mV at 1 GHz through a 250 MHz pole keeps 1 / sqrt(17) of 1.5 GHz/V x 2 mV
void pole_sideband()
{
    CHECK_NEAR(tonra::pole_sideband_dbc(1.5e9, 0.002, 2 * fref, 250e6), -68.7811, 0.01);
    CHECK_NEAR(tonra::pole_sideband_dbc(1.5e9, 0.002, fref, 250e6), -57.4473, 0.01);
    CHECK_THROWS(tonra::pole_sideband_dbc(1.5e9, 0.002, fref, 0), tonra::MeasureError);
}

// 8.5 alternates modulus 8 at weight 0 with modulus 9 at weight 8; every interpolated edge lies
// on its line, a quarter reference period after ref
void feedback_at_the_half()
{
    const std::vector<tonra::SequenceStep> steps{{8, 9, 0}, {9, 9, 8}, {8, 9, 0}, {9, 9, 8}, {8, 9, 0}, {9, 9, 8}};
    const double tvco = 1 / (8.5 * fref);
    const std::vector<tonra::FeedbackCycle> run = tonra::feedback_cycles(steps, 8.5, fref, 1e-9, 1, 4, 0);
    CHECK(run.size() == 4);
    CHECK_NEAR(run[0].ref, 1e-9, 1e-18);
    CHECK_NEAR(run[1].ref, 3e-9, 1e-18);
    CHECK(run[0].weight == 8 && run[1].weight == 0);
    CHECK_NEAR(run[0].fba_rise, 1.5e-9 - 0.5 * tvco, 1e-16);
    CHECK_NEAR(run[1].fba_rise, run[0].fba_rise + 9 * tvco, 1e-16);
    CHECK_NEAR(run[2].fba_rise, run[1].fba_rise + 8 * tvco, 1e-16);
    CHECK_NEAR(run[0].fba_fall, run[0].fba_rise + 4.5 * tvco, 1e-16);
    CHECK_NEAR(run[0].fbb_rise, run[0].fba_rise + tvco, 1e-16);
    CHECK_NEAR(run[0].fbb_fall, run[0].fbb_rise + 4.5 * tvco, 1e-16);
    for (const tonra::FeedbackCycle& cycle : run)
        CHECK_NEAR(cycle.residue, 0, 1e-16);

    // moduli that do not follow the weights leave the line by half a period
    const std::vector<tonra::SequenceStep> swapped{{9, 9, 0}, {8, 9, 8}, {9, 9, 0}, {8, 9, 8}, {9, 9, 0}};
    CHECK_THROWS(tonra::feedback_cycles(swapped, 8.5, fref, 1e-9, 0, 4, 0), tonra::MeasureError);
    CHECK_THROWS(tonra::feedback_cycles(steps, 8.5, fref, 1e-9, 3, 4, 0), tonra::MeasureError);
    CHECK_THROWS(tonra::feedback_cycles(steps, 7.5, fref, 1e-9, 0, 4, 0), tonra::MeasureError);

    CHECK_NEAR(tonra::grid_word(8.825), 8 + 865075.0 / 1048576, 1e-15);
    CHECK(tonra::read_sequence(cases + "/spur_sequence.txt").size() == 6);
    CHECK(tonra::read_sequence(cases + "/spur_sequence.txt")[1].weight == 8);
    CHECK_THROWS(tonra::read_sequence(cases + "/spur_sequence_garbled.txt"), tonra::InputError);
    CHECK_THROWS(tonra::read_sequence(cases + "/spur_missing.txt"), tonra::InputError);
}

// bands 7 to 12 at 4.0 GHz x 1.04^(b - 8) at vpre, linear with -1.6 GHz/V x 1.04^(b - 8)
tonra::LockInputs ladder(const std::string& bands, const std::string& gains)
{
    tonra::LockInputs inputs{};
    inputs.points = tonra::read_band_points(cases + "/" + bands);
    inputs.code_currents = tonra::read_gain_currents(cases + "/" + gains);
    inputs.vpre = 0.35;
    inputs.up = 0.43;
    inputs.down = 0.27;
    inputs.fref = fref;
    inputs.window_low = 0.223;
    inputs.window_high = 0.477;
    inputs.calibration = {14.45, 1.16, 136};
    return inputs;
}

// 4.2 GHz: band 9 (4.16 GHz at vpre) against band 10 (4.3264 GHz); vctrl 0.35 - 0.04 / 1.664;
// D = 2 x 1.664 GHz/V x 0.16 V x 272 ns = 144.83 half periods,
// wanted 3 + ln(14.45 x 8.4 / 144.83) / ln(1.16) = 1.8097
void lock_point_in_band_nine()
{
    const tonra::LockPoint point = tonra::lock_point(ladder("spur_bands.txt", "spur_gains.txt"), 4.2e9);
    CHECK(point.band == 9);
    CHECK_NEAR(point.vctrl, 0.35 - 0.04 / 1.664, 1e-6);
    CHECK_NEAR(point.kvco, 1.664e9, 1e3);
    CHECK_NEAR(point.difference, 144.83456, 1e-3);
    CHECK_NEAR(point.wanted, 1.80969, 1e-4);
    CHECK(point.code == 2);
    CHECK(!point.out_of_range);
    CHECK_NEAR(point.current_ratio, 0.8, 1e-9);
    CHECK_NEAR(point.gain, 1.664e9 * 0.8, 1e3);

    // just above the midpoint of bands 9 and 10 the upper band is kept
    CHECK(tonra::lock_point(ladder("spur_bands.txt", "spur_gains.txt"), 4.2433e9).band == 10);
    CHECK_THROWS(tonra::lock_point(ladder("spur_bands.txt", "spur_gains.txt"), 5.5e9), tonra::MeasureError);
}

// with equal currents the worst is the steepest band that serves the range; band 9 or band 10
// made steeper, in turn
void worst_gain_either_order()
{
    const tonra::WorstGain plain = tonra::worst_gain(ladder("spur_bands.txt", "spur_gains_equal.txt"), 4.0e9, 4.4e9);
    CHECK(plain.band == 10);
    CHECK_NEAR(plain.gain, 1.73056e9, 1e3);

    const tonra::WorstGain nine = tonra::worst_gain(ladder("spur_bands_steep9.txt", "spur_gains_equal.txt"), 4.0e9, 4.4e9);
    CHECK(nine.band == 9);
    CHECK_NEAR(nine.gain, 2.5e9, 1e3);

    const tonra::WorstGain ten = tonra::worst_gain(ladder("spur_bands_steep10.txt", "spur_gains_equal.txt"), 4.0e9, 4.4e9);
    CHECK(ten.band == 10);
    CHECK_NEAR(ten.gain, 2.5e9, 1e3);

    // the table must reach past both ends of the range
    CHECK_THROWS(tonra::worst_gain(ladder("spur_bands.txt", "spur_gains.txt"), 3.5e9, 4.4e9), tonra::MeasureError);
    CHECK_THROWS(tonra::worst_gain(ladder("spur_bands.txt", "spur_gains.txt"), 4.0e9, 4.9e9), tonra::MeasureError);
}

void bad_tables()
{
    CHECK_THROWS(tonra::read_band_points(cases + "/spur_bands_garbled.txt"), tonra::InputError);
    CHECK_THROWS(tonra::read_band_points(cases + "/spur_missing.txt"), tonra::InputError);
    CHECK_THROWS(tonra::read_gain_currents(cases + "/spur_gains_short.txt"), tonra::InputError);
    CHECK_THROWS(tonra::lock_point(ladder("spur_bands_gap.txt", "spur_gains.txt"), 4.2e9), tonra::MeasureError);
}

// 8.5 rounds up to 9 half periods, a quarter period late: 1 / (4 x 4.25 GHz) = 58.82 ps
void worst_high_time()
{
    const tonra::HighTime low = tonra::worst_high_time(8.0, 9.6, fref);
    CHECK_NEAR(low.nfrac, 8.5, 1e-12);
    CHECK_NEAR(low.offset_s, 1 / (4 * 8.5 * fref), 1e-16);
    const tonra::HighTime high = tonra::worst_high_time(8.6, 9.6, fref);
    CHECK_NEAR(high.nfrac, 9.5, 1e-12);
    CHECK_NEAR(high.offset_s, 1 / (4 * 9.5 * fref), 1e-16);
    // below the half the word rounds down and the high time is short
    const tonra::HighTime short_time = tonra::worst_high_time(8.3, 8.49, fref);
    CHECK(short_time.offset_s < 0);
    CHECK_NEAR(short_time.nfrac, 8.49, 1e-5);
    CHECK_THROWS(tonra::worst_high_time(7.0, 9.6, fref), tonra::MeasureError);
}

}  // namespace

int main()
{
    tone_at_the_reference();
    tone_of_the_other_sign();
    tone_at_twice_the_reference();
    two_tones();
    ramp_is_removed();
    ringing_is_removed();
    ripple();
    bad_windows();
    resolved_edge_lines();
    resolved_ripple_lines();
    pole_sideband();
    feedback_at_the_half();
    lock_point_in_band_nine();
    worst_gain_either_order();
    bad_tables();
    worst_high_time();
    return tonra_test::finish("spur");
}

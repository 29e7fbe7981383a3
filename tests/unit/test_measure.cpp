#include <cmath>
#include <stdexcept>
#include <vector>

#include "check.hpp"
#include "signals.hpp"
#include "tonra/errors.hpp"
#include "tonra/measure.hpp"

namespace {

using tonra::Edge;
using tonra_test::Pwl;

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;

// 200 ps clock, 20 ps edges, high from 10 ps to 70 ps of every period
Pwl clock(int periods)
{
    Pwl wave(0.0);
    for (int k = 0; k < periods; ++k) {
        wave.step(k * 200 * ps + 10 * ps, 20 * ps, 0.7);
        wave.step(k * 200 * ps + 70 * ps, 20 * ps, 0.0);
    }
    return wave;
}

// copy of the clock with its own delay for every rising edge and 40 ps on every fall
Pwl delayed_clock(const std::vector<double>& rise_delays)
{
    Pwl wave(0.0);
    for (std::size_t k = 0; k < rise_delays.size(); ++k) {
        const double start = static_cast<double>(k) * 200 * ps;
        wave.step(start + 10 * ps + rise_delays[k], 20 * ps, 0.7);
        wave.step(start + 110 * ps, 20 * ps, 0.0);
    }
    return wave;
}

void frequency_of_sine()
{
    const double f = 4.4125e9;
    const std::vector<double> t = tonra_test::grid(10e-9, 1 * ps);
    const std::vector<double> v = tonra_test::sample(t, [&](double at) {
        return 0.35 + 0.3 * std::sin(2 * pi * f * at + 0.4);
    });
    const tonra::Frequency whole = tonra::mean_frequency(tonra::crossings(t, v, 0.35, Edge::rise));
    CHECK_NEAR(whole.hz, f, 1e-6 * f);
    CHECK(whole.periods == 43);

    const tonra::Frequency part = tonra::mean_frequency(tonra::crossings(t, v, 0.35, Edge::rise, 2e-9, 4e-9));
    CHECK_NEAR(part.hz, f, 1e-6 * f);
    CHECK(part.periods == 8);

    CHECK_THROWS(tonra::mean_frequency(tonra::crossings(t, v, 0.35, Edge::rise, 2e-9, 2.2e-9)),
                 tonra::MeasureError);
    CHECK_THROWS(tonra::mean_frequency(tonra::crossings(t, v, 0.7, Edge::rise)), tonra::MeasureError);
}

void rising_and_falling_crossings()
{
    const std::vector<double> t = tonra_test::grid(800 * ps, 1 * ps);
    const std::vector<double> v = tonra_test::sample(t, clock(4));
    const std::vector<double> rises = tonra::crossings(t, v, 0.35, Edge::rise);
    const std::vector<double> falls = tonra::crossings(t, v, 0.35, Edge::fall);
    CHECK(rises.size() == 4);
    CHECK(falls.size() == 4);
    CHECK_NEAR(rises[1], 210 * ps, 1e-6 * ps);
    CHECK_NEAR(falls[1], 270 * ps, 1e-6 * ps);

    // window bounds are inclusive
    CHECK(tonra::crossings(t, v, 0.35, Edge::rise, 209.5 * ps, 610.5 * ps).size() == 3);
    CHECK(tonra::crossings(t, v, 0.35, Edge::rise, 211 * ps, 609 * ps).size() == 1);

    // a sample that touches the level makes one rise and one fall
    const std::vector<double> touch_t{0.0, 1.0, 2.0, 3.0};
    const std::vector<double> touch_v{0.0, 0.5, 0.0, 0.0};
    CHECK(tonra::crossings(touch_t, touch_v, 0.5, Edge::rise).size() == 1);
    CHECK(tonra::crossings(touch_t, touch_v, 0.5, Edge::fall).size() == 1);
}

void duty_of_square_wave()
{
    const std::vector<double> t = tonra_test::grid(800 * ps, 1 * ps);
    const Pwl wave = clock(4);
    const std::vector<double> v = tonra_test::sample(t, wave);
    const std::vector<double> inverted = tonra_test::sample(t, [&](double at) { return 0.7 - wave(at); });
    CHECK_NEAR(tonra::duty_cycle(t, v, 0.35), 0.30, 1e-9);
    CHECK_NEAR(tonra::duty_cycle(t, inverted, 0.35), 0.70, 1e-9);
    CHECK_NEAR(tonra::duty_cycle(t, v, 0.35, 150 * ps, 800 * ps), 0.30, 1e-9);
    CHECK_THROWS(tonra::duty_cycle(t, v, 0.35, 150 * ps, 400 * ps), tonra::MeasureError);
}

void delays_between_edges()
{
    const std::vector<double> t = tonra_test::grid(800 * ps, 1 * ps);
    const std::vector<double> a = tonra_test::sample(t, clock(4));

    // worst delay first, then last
    for (const std::vector<double>& rise_delays : {std::vector<double>{35 * ps, 25 * ps, 20 * ps, 20 * ps},
                                                   std::vector<double>{20 * ps, 20 * ps, 25 * ps, 35 * ps}}) {
        const std::vector<double> b = tonra_test::sample(t, delayed_clock(rise_delays));
        const tonra::DelayStatistics rise = tonra::delay_statistics(tonra::edge_delays(
            tonra::crossings(t, a, 0.35, Edge::rise), tonra::crossings(t, b, 0.35, Edge::rise)));
        CHECK_NEAR(rise.mean, 25 * ps, 1e-6 * ps);
        CHECK_NEAR(rise.min, 20 * ps, 1e-6 * ps);
        CHECK_NEAR(rise.max, 35 * ps, 1e-6 * ps);
        CHECK(rise.pairs == 4);

        const tonra::DelayStatistics fall = tonra::delay_statistics(tonra::edge_delays(
            tonra::crossings(t, a, 0.35, Edge::fall), tonra::crossings(t, b, 0.35, Edge::fall)));
        CHECK_NEAR(fall.mean, 40 * ps, 1e-6 * ps);

        const tonra::DelayStatistics rise_to_fall = tonra::delay_statistics(tonra::edge_delays(
            tonra::crossings(t, a, 0.35, Edge::rise), tonra::crossings(t, b, 0.35, Edge::fall)));
        CHECK_NEAR(rise_to_fall.mean, 100 * ps, 1e-6 * ps);
    }

    // the last edge of a has no later edge of b
    const std::vector<double> late = tonra::edge_delays({1.0, 3.0, 5.0}, {2.5, 3.5});
    CHECK(late.size() == 2);
    CHECK_NEAR(late[0], 1.5, 1e-12);
    CHECK_NEAR(late[1], 0.5, 1e-12);
    CHECK_THROWS(tonra::delay_statistics(tonra::edge_delays({4.0}, {2.5, 3.5})), tonra::MeasureError);
}

void extremes_in_window()
{
    const std::vector<double> t{0.0, 1.0, 2.0, 3.0, 4.0};
    for (const std::vector<double>& v : {std::vector<double>{0.0, -2.0, 1.0, 3.0, 0.0},
                                         std::vector<double>{0.0, 3.0, 1.0, -2.0, 0.0}}) {
        const tonra::Extremes whole = tonra::extremes(t, v);
        CHECK_NEAR(whole.min, -2.0, 0.0);
        CHECK_NEAR(whole.max, 3.0, 0.0);
    }

    // ends of the window are interpolated
    const std::vector<double> ramp{0.0, 1.0, 2.0, 3.0, 4.0};
    const tonra::Extremes part = tonra::extremes(t, ramp, 0.5, 2.25);
    CHECK_NEAR(part.min, 0.5, 1e-12);
    CHECK_NEAR(part.max, 2.25, 1e-12);
}

void time_weighted_average()
{
    // dense samples early must not weigh more
    const std::vector<double> t{0.0, 0.1, 0.2, 0.3, 1.0, 10.0};
    const std::vector<double> v{1.0, 1.0, 1.0, 1.0, 3.0, 3.0};
    CHECK_NEAR(tonra::time_weighted_mean(t, v), (0.3 * 1.0 + 0.7 * 2.0 + 9.0 * 3.0) / 10.0, 1e-12);
    CHECK_NEAR(tonra::time_weighted_mean(t, v, 1.0, 10.0), 3.0, 1e-12);
    CHECK_NEAR(tonra::time_weighted_mean(t, v, 0.3, 1.0), 2.0, 1e-12);
    CHECK_NEAR(tonra::time_weighted_mean(t, v, 0.65, 1.0), 2.5, 1e-12);
}

void power_of_supply()
{
    const std::vector<double> t = tonra_test::grid(1e-9, 10 * ps);
    const std::vector<double> v(t.size(), 0.7);
    const std::vector<double> delivering(t.size(), -1e-3);
    const std::vector<double> sinking(t.size(), 1e-3);
    CHECK_NEAR(tonra::supply_power(t, v, delivering), 0.7e-3, 1e-12);
    CHECK_NEAR(tonra::supply_power(t, v, sinking), -0.7e-3, 1e-12);

    // 1 mA then 3 mA, stepping over 10 ps at 0.5 ns
    Pwl step(-1e-3);
    step.step(0.5e-9, 10 * ps, -3e-3);
    const std::vector<double> current = tonra_test::sample(t, step);
    CHECK_NEAR(tonra::supply_power(t, v, current), 0.7 * 2e-3, 1e-12);
    CHECK_NEAR(tonra::supply_power(t, v, current, 0.6e-9, 1e-9), 0.7 * 3e-3, 1e-12);

    // a block's probe current runs into its terminal, the opposite way to the supply's branch
    CHECK_NEAR(tonra::drawn_power(t, v, sinking), 0.7e-3, 1e-12);
    CHECK_NEAR(tonra::drawn_power(t, v, current, 0.6e-9, 1e-9), -0.7 * 3e-3, 1e-12);
}

void windows_outside_data()
{
    const std::vector<double> t{1.0, 2.0, 3.0};
    const std::vector<double> v{0.0, 1.0, 0.0};
    CHECK_THROWS(tonra::time_weighted_mean(t, v, 0.5, 2.0), tonra::MeasureError);
    CHECK_THROWS(tonra::time_weighted_mean(t, v, 1.5, 3.5), tonra::MeasureError);
    CHECK_THROWS(tonra::time_weighted_mean(t, v, 2.5, 2.0), tonra::MeasureError);
    CHECK_THROWS(tonra::extremes(t, v, 4.0, 5.0), tonra::MeasureError);
    CHECK_THROWS(tonra::crossings(t, v, 0.5, Edge::rise, 0.0, 2.0), tonra::MeasureError);
    CHECK_THROWS(tonra::time_weighted_mean({1.0}, {0.0}), tonra::MeasureError);
    CHECK_THROWS(tonra::interpolate(t, v, 3.5), tonra::MeasureError);
    CHECK_NEAR(tonra::interpolate(t, v, 2.25), 0.75, 1e-12);
}

void data_reaches_stop()
{
    const std::vector<double> t{0.0, 100e-9, 300e-9};
    CHECK(tonra::reaches(t, 300e-9));
    CHECK(tonra::reaches(t, 300e-9 + 1e-17));
    CHECK(!tonra::reaches(t, 300e-9 + 1e-12));
    CHECK(!tonra::reaches({}, 1e-9));
}

// reference rises every 2 ns from 1.3 ns, 20 ps ramps, high for 980 ps
Pwl reference(int cycles)
{
    Pwl wave(0.0);
    for (int k = 0; k < cycles; ++k) {
        wave.step(1.3e-9 + k * 2e-9, 20 * ps, 0.7);
        wave.step(2.3e-9 + k * 2e-9, 20 * ps, 0.0);
    }
    return wave;
}

void periods_between_reference_edges()
{
    // 8.825 reference periods of a sine at 4.4125 GHz, so whole edges would read 88 or 89
    const std::vector<double> t = tonra_test::grid(26e-9, 1 * ps);
    auto sine = [&](double f) {
        return tonra::crossings(t, tonra_test::sample(t, [&](double at) {
                                    return 0.35 + 0.3 * std::sin(2 * pi * f * at + 0.4);
                                }),
                                0.35, Edge::rise);
    };
    const tonra::Samples clock_rises = sine(4.4125e9);
    const tonra::Samples reference_rises =
        tonra::crossings(t, tonra_test::sample(t, reference(12)), 0.35, Edge::rise);

    const tonra::PeriodCount ten = tonra::count_periods(clock_rises, reference_rises, 1e-9, 10);
    CHECK_NEAR(ten.first, 1.3e-9, 1e-15);
    CHECK_NEAR(ten.last, 21.3e-9, 1e-15);
    CHECK_NEAR(ten.periods, 88.25, 1e-4);
    CHECK_NEAR(tonra::count_periods(clock_rises, reference_rises, 4e-9, 3).periods, 26.475, 1e-4);
    CHECK_NEAR(tonra::count_periods(sine(2.20625e9), reference_rises, 1e-9, 10).periods, 44.125, 1e-4);

    // drift of the feedback: none on the word, 2 ps a cycle later for a clock 0.1 % slow, and
    // earlier for one 0.1 % fast
    CHECK_NEAR(tonra::count_drift(ten, 10, 8.825) * 1e12, 0.0, 1e-3);
    const auto slow = tonra::count_periods(sine(4.4125e9 * 0.999), reference_rises, 1e-9, 4);
    CHECK_NEAR(tonra::count_drift(slow, 4, 8.825) * 1e12, 2000.0 / 0.999 - 2000.0, 1e-3);
    const auto fast = tonra::count_periods(sine(4.4125e9 * 1.001), reference_rises, 1e-9, 4);
    CHECK_NEAR(tonra::count_drift(fast, 4, 8.825) * 1e12, 2000.0 / 1.001 - 2000.0, 1e-3);
    CHECK_THROWS(tonra::count_drift(ten, 0, 8.825), std::invalid_argument);
    CHECK_THROWS(tonra::count_drift({1e-9, 1e-9, 8.8}, 1, 8.825), tonra::MeasureError);

    // ends inside a period, in both orders
    CHECK_NEAR(tonra::periods_between(clock_rises, 2e-9, 2.1e-9), 0.44125, 1e-4);
    CHECK_THROWS(tonra::periods_between(clock_rises, 2.1e-9, 2e-9), tonra::MeasureError);
    CHECK_THROWS(tonra::periods_between(clock_rises, 3e-9, 3e-9), tonra::MeasureError);

    // an end with no clock rise on one side, and too few reference rises
    CHECK_THROWS(tonra::periods_between(clock_rises, 1e-12, 2e-9), tonra::MeasureError);
    CHECK_THROWS(tonra::periods_between(clock_rises, 2e-9, 25.99e-9), tonra::MeasureError);
    CHECK_THROWS(tonra::count_periods(clock_rises, reference_rises, 1e-9, 12), tonra::MeasureError);
    CHECK_THROWS(tonra::count_periods(clock_rises, {}, 1e-9, 1), tonra::MeasureError);
    CHECK_THROWS(tonra::count_periods({}, reference_rises, 1e-9, 1), tonra::MeasureError);
}

void edge_names()
{
    CHECK(tonra::parse_edge("rise") == Edge::rise);
    CHECK(tonra::parse_edge("fall") == Edge::fall);
    CHECK_THROWS(tonra::parse_edge("rising"), tonra::InputError);
}

}  // namespace

int main()
{
    frequency_of_sine();
    rising_and_falling_crossings();
    duty_of_square_wave();
    delays_between_edges();
    extremes_in_window();
    time_weighted_average();
    power_of_supply();
    windows_outside_data();
    data_reaches_stop();
    periods_between_reference_edges();
    edge_names();
    return tonra_test::finish("measure");
}

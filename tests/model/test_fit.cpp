#include <cmath>
#include <stdexcept>
#include <string>

#include "check.hpp"
#include "fit.hpp"
#include "model_parameters.hpp"
#include "tonra/errors.hpp"

using namespace tonra::model::fit;
using tonra::InputError;
using tonra::MeasureError;
using tonra_test::case_path;

namespace {

void check_preset(const Preset& point, int band, double vctrl, double vs)
{
    CHECK(point.band == band);
    CHECK_NEAR(point.vctrl, vctrl, 1e-9);
    CHECK_NEAR(point.vs, vs, 1e-9);
}

double filter(const std::string& subckt, const std::string& name, double scale = 1)
{
    return netlist_value(case_path("fit_netlist.sp"), subckt, name, scale);
}

}  // namespace

int main()
{
    // preset in a band, on falling and rising segments
    const auto rows = read_bands(case_path("fit_bands.txt"));
    check_preset(preset_in_band(rows, 0, 3.6e9), 0, 0.35, 0.29);
    check_preset(preset_in_band(rows, 0, 3.9e9), 0, 0.25, 0.26);
    check_preset(preset_in_band(rows, 1, 4.7e9), 1, 0.375, 0.35);
    check_preset(preset_in_band(rows, 1, 4.3e9), 1, 0.25, 0.31);
    check_preset(preset_in_band(rows, 1, 4.8e9), 1, 0.4, 0.36);
    CHECK_THROWS(preset_in_band(rows, 0, 4.5e9), MeasureError);
    CHECK_THROWS(preset_in_band(rows, 0, 3.3e9), MeasureError);
    CHECK_THROWS(preset_in_band(rows, 3, 4.0e9), InputError);

    // the ring's own lock: 50 MHz above band 0's table at 0.25 V, so 3.8 GHz is reached where the
    // table gives 3.75 GHz, on the next segment
    const RingLock lock = ring_lock(rows, 0, 0.25, 3.95e9, 3.8e9);
    CHECK_NEAR(lock.offset, 50e6, 1e-3);
    CHECK_NEAR(lock.kvco, -2e9, 1e-3);
    CHECK_NEAR(lock.vctrl, 0.3125, 1e-9);
    CHECK_NEAR(ring_lock(rows, 0, 0.35, 3.5e9, 3.8e9).vctrl, 0.25, 1e-9);
    CHECK_THROWS(ring_lock(rows, 1, 0.25, 4.3e9, 4.4e9), MeasureError);
    CHECK_THROWS(ring_lock(rows, 0, 0.45, 3.3e9, 3.4e9), MeasureError);
    CHECK_THROWS(ring_lock(rows, 0, 0.25, 3.95e9, 4.5e9), MeasureError);
    CHECK_THROWS(ring_lock(rows, 3, 0.25, 3.95e9, 3.8e9), InputError);
    CHECK_THROWS(ring_lock(rows, 0, 0.25, 0.0, 3.8e9), InputError);

    // nearest band at vpre, below and above the middle band, and the file in either order
    const auto reversed = read_bands(case_path("fit_bands_reversed.txt"));
    for (const auto* table : {&rows, &reversed}) {
        check_preset(nearest_band(*table, 0.3, 4.3e9), 1, 0.25, 0.31);
        check_preset(nearest_band(*table, 0.3, 3.9e9), 0, 0.25, 0.26);
        check_preset(nearest_band(*table, 0.3, 4.85e9), 2, 0.35, 0.43);
        check_preset(nearest_band(*table, 0.35, 4.25e9), 1, 0.225, 0.305);
    }
    CHECK_THROWS(nearest_band(rows, 0.5, 4.3e9), MeasureError);
    CHECK_THROWS(nearest_band(rows, 0.3, 5.5e9), MeasureError);

    // band files that must fail
    CHECK_THROWS(read_bands(case_path("no_such_bands.txt")), InputError);
    CHECK_THROWS(read_bands(case_path("fit_bands_short.txt")), InputError);
    CHECK_THROWS(read_bands(case_path("fit_bands_garbled.txt")), InputError);
    CHECK_THROWS(read_bands(case_path("fit_bands_order.txt")), InputError);
    CHECK_THROWS(read_bands(case_path("empty.txt")), InputError);

    // detector: lsb -2 uA, a bow of 1 uA at mid-code, gain tails of (code + 1) * 10 uA
    const auto currents = read_transfer(case_path("fit_transfer.txt"));
    for (const char* name : {"fit_dc.txt", "fit_dc_reversed.txt"}) {
        const DetectorFit detector = fit_detector(currents, read_dc(case_path(name)), 500e6, 4.4e9);
        CHECK_NEAR(detector.current, 140.8e-6, 1e-12);
        CHECK_NEAR(detector.offset, -6e-6, 1e-15);
        CHECK(detector.inl.size() == 17);
        CHECK_NEAR(detector.inl[0], 0, 1e-9);
        CHECK_NEAR(detector.inl[4], -0.375, 1e-9);
        CHECK_NEAR(detector.inl[8], -0.5, 1e-9);
        CHECK_NEAR(detector.inl[16], 0, 1e-9);
        CHECK_NEAR(detector.gain_ratio[0], 0.25, 1e-12);
        CHECK_NEAR(detector.gain_ratio[3], 1, 1e-12);
        CHECK_NEAR(detector.gain_ratio[7], 2, 1e-12);
        CHECK_NEAR(detector.parked, 0.5e-9, 1e-18);
        CHECK_NEAR(detector.preset_resistance, 200, 1e-6);
    }
    const DcCodes dc = read_dc(case_path("fit_dc.txt"));
    CHECK_NEAR(dc.vpre, 0.35, 1e-12);
    CHECK_NEAR(dc.gain[6].up, 0.46, 1e-12);
    CHECK_NEAR(dc.gain[6].down, 0.24, 1e-12);
    CHECK_THROWS(fit_detector(read_transfer(case_path("fit_transfer_rising.txt")), dc, 500e6, 4.4e9),
                 MeasureError);
    CHECK_THROWS(fit_detector(currents, read_dc(case_path("fit_dc_swapped.txt")), 500e6, 4.4e9),
                 MeasureError);
    CHECK_THROWS(read_transfer(case_path("fit_transfer_short.txt")), InputError);
    CHECK_THROWS(read_transfer(case_path("fit_bands.txt")), InputError);
    CHECK_THROWS(read_transfer(case_path("no_such_transfer.txt")), InputError);
    CHECK_THROWS(read_dc(case_path("fit_dc_missing.txt")), InputError);
    CHECK_THROWS(read_dc(case_path("fit_dc_short.txt")), InputError);
    CHECK_THROWS(read_dc(case_path("fit_transfer.txt")), InputError);

    // divider and the behavioural oscillator's table
    const auto divider = read_divider(case_path("fit_divider.txt"));
    CHECK_NEAR(fba_cycles(divider, 4.4e9), 0.308, 1e-12);
    CHECK(pwl_table(rows, 1, 4.4e9) == ", 0.2, -2.000000e+08, 0.3, 0.000000e+00, 0.4, 4.000000e+08");
    CHECK_THROWS(pwl_table(rows, 5, 4.4e9), InputError);
    CHECK_THROWS(read_divider(case_path("fit_bands.txt")), InputError);

    // ten-cycle correction share, for errors of either sign
    CHECK_NEAR(correction_percent(case_path("fit_correction.txt"), 3), 75, 1e-9);
    CHECK_NEAR(correction_percent(case_path("fit_correction.txt"), 4), 112.5, 1e-9);
    CHECK_NEAR(correction_percent(case_path("fit_correction_negative.txt"), 3), 75, 1e-9);
    CHECK_THROWS(correction_percent(case_path("fit_correction.txt"), 5), InputError);
    CHECK_THROWS(correction_percent(case_path("fit_correction_late.txt"), 3), InputError);
    CHECK_THROWS(correction_percent(case_path("fit_correction_garbled.txt"), 2), InputError);
    CHECK_THROWS(correction_percent(case_path("no_such_trace.txt"), 3), InputError);

    // gate filter: two known exponentials give their time constant, level and gain within 1 %,
    // so a sign or a factor of 2 shows
    const GateFilter gate = fit_gate_filter(read_gate_runs(case_path("gate_filter_known.txt")));
    CHECK_NEAR(gate.tau, 213e-9, 2e-9);
    CHECK_NEAR(gate.offset, 0.58e-3, 0.006e-3);
    CHECK_NEAR(gate.gain, -5.5, 0.05);
    CHECK_NEAR(gate.step, 3.19e-3, 0.03e-3);
    const GateFilter three = fit_gate_filter(read_gate_runs(case_path("gate_filter_three.txt")));
    CHECK_NEAR(three.tau, 150e-9, 1.5e-9);
    CHECK_NEAR(three.offset, -0.3e-3, 0.003e-3);
    CHECK_NEAR(three.step, -2.25e-3, 0.02e-3);

    // the same runs with the frequency falling twice as fast, and mirrored about vbpv
    auto runs = read_gate_runs(case_path("gate_filter_known.txt"));
    for (auto& run : runs)
        run.frequency = 4.4125e9 * (1 + 2 * (run.frequency / 4.4125e9 - 1));
    CHECK_NEAR(fit_gate_filter(runs).step, 6.38e-3, 0.06e-3);
    runs = read_gate_runs(case_path("gate_filter_known.txt"));
    for (auto& run : runs) {
        run.early_level = -run.early_level;
        run.late_level = -run.late_level;
        run.start = -run.start;
    }
    const GateFilter mirrored = fit_gate_filter(runs);
    CHECK_NEAR(mirrored.tau, 213e-9, 2e-9);
    CHECK_NEAR(mirrored.offset, -0.58e-3, 0.006e-3);
    CHECK_NEAR(mirrored.gain, 5.5, 0.05);

    CHECK_THROWS(fit_gate_filter(read_gate_runs(case_path("gate_filter_runaway.txt"))), MeasureError);

    // gate start: a node kicked to -0.10 mV at time zero and settling at 0.74 mV with 212.8 ns,
    // read at 3 and 8 ns, gives its offset within 2 % of the 0.84 mV it still has to go
    const double tau = gate_time_constant(160e3, 1e-12);
    CHECK_NEAR(tau, 212.8e-9, 0.1e-9);
    auto settling = [tau](double time) { return 0.74e-3 - 0.84e-3 * std::exp(-time / tau); };
    CHECK_NEAR(gate_settled_offset(3e-9, settling(3e-9), 8e-9, settling(8e-9), tau), 0.74e-3, 0.017e-3);
    CHECK(std::fabs(gate_settled_offset(3e-9, settling(3e-9), 8e-9, settling(8e-9), 2 * tau) - 0.74e-3) >
          0.5e-3);
    auto falling = [tau](double time) { return -0.74e-3 + 0.84e-3 * std::exp(-time / tau); };
    CHECK_NEAR(gate_settled_offset(3e-9, falling(3e-9), 8e-9, falling(8e-9), tau), -0.74e-3, 0.017e-3);
    CHECK_THROWS(gate_settled_offset(8e-9, 0, 3e-9, 1e-4, tau), std::invalid_argument);
    CHECK_THROWS(gate_settled_offset(3e-9, 0, 8e-9, 1e-4, 0), std::invalid_argument);
    CHECK_THROWS(gate_settled_offset(3e-9, 0, 8e-9, 1e-3, tau), MeasureError);
    CHECK_THROWS(gate_time_constant(160e3, -1e-12), std::invalid_argument);
    CHECK_THROWS(fit_gate_filter(read_gate_runs(case_path("gate_filter_one_side.txt"))), InputError);
    CHECK_THROWS(read_gate_runs(case_path("gate_filter_one_run.txt")), InputError);
    CHECK_THROWS(read_gate_runs(case_path("gate_filter_garbled.txt")), InputError);
    CHECK_THROWS(read_gate_runs(case_path("gate_filter_wrong_side.txt")), InputError);
    CHECK_THROWS(read_gate_runs(case_path("fit_divider.txt")), InputError);
    CHECK_THROWS(read_gate_runs(case_path("empty.txt")), InputError);
    CHECK_THROWS(read_gate_runs(case_path("no_such_gate.txt")), InputError);

    // SPICE values and the filter's scales
    CHECK_NEAR(filter("lpf", "Rzero", 1.2), 1920, 1e-9);
    CHECK_NEAR(filter("lpf", "C1", 0.8), 28e-12, 1e-24);
    CHECK_NEAR(filter("lpf", "c2"), 1.2e-12, 1e-24);
    CHECK_NEAR(filter("other", "Rzero"), 1e6, 1e-6);
    CHECK_NEAR(filter("suffixes", "R1"), 2e6, 1e-6);
    CHECK_NEAR(filter("suffixes", "R2"), 7, 1e-12);
    CHECK_NEAR(filter("suffixes", "R3"), 1500, 1e-9);
    CHECK_NEAR(filter("suffixes", "R4"), 2200, 1e-9);
    CHECK_NEAR(filter("suffixes", "R5"), 10e-3, 1e-15);
    CHECK_NEAR(filter("suffixes", "C1"), 3e-15, 1e-27);
    CHECK_NEAR(filter("suffixes", "C2"), 4e-9, 1e-21);
    CHECK_NEAR(filter("suffixes", "C3"), 5e-6, 1e-18);
    CHECK_NEAR(filter("suffixes", "C4"), 2.5e-12, 1e-24);
    CHECK_NEAR(filter("suffixes", "C5"), 0.5e-12, 1e-24);
    CHECK_NEAR(spice_number("-2.5e-3"), -2.5e-3, 1e-15);
    CHECK_NEAR(spice_number("1.6k"), 1600, 1e-9);
    for (const char* name : {"Rplain", "Rwrong", "Rword", "Rdots", "Rshort", "Rtwice", "Rnone"})
        CHECK_THROWS(filter("bad", name), InputError);
    CHECK_THROWS(filter("lpf", "C9"), InputError);
    CHECK_THROWS(filter("lpf", "Lzero"), std::invalid_argument);
    CHECK_THROWS(netlist_value(case_path("no_such_netlist.sp"), "lpf", "C1", 1), InputError);
    for (const char* word : {"", "k", "abc", "1.6k2", "1..6", "--1", "1.6-k"})
        CHECK_THROWS(spice_number(word), InputError);

    return tonra_test::finish("fit");
}

#pragma once

#include <array>
#include <string>
#include <vector>

namespace tonra::model::fit {

// one row of bands.txt, with the text of vctrl and frequency kept for the parameter file
struct BandRow {
    int band = 0;
    double vctrl = 0;
    double frequency = 0;
    double vs = 0;
    std::string vctrl_text;
    std::string frequency_text;
};

struct Preset {
    int band = 0;
    double vctrl = 0;
    double vs = 0;
};

struct RingLock {
    double offset = 0;  // measured frequency less the table's, Hz
    double kvco = 0;    // the table's slope at the measured vctrl, Hz/V
    double vctrl = 0;
};

struct DividerRow {
    int modulus = 0;
    double fba = 0;
    std::array<std::string, 3> text;
};

struct GainCode {
    double sink = 0;
    double source = 0;
    double up = 0;
    double down = 0;
};

struct DcCodes {
    std::array<GainCode, 8> gain{};
    double vpre = 0;
    std::array<double, 2> parked{};
    std::array<double, 2> preset{};
};

struct DetectorFit {
    double current = 0;
    std::array<double, 8> gain_ratio{};
    double offset = 0;
    std::vector<double> inl;
    double parked = 0;
    double preset_resistance = 0;
};

// values with SPICE scale suffixes (f p n u m k meg g t), unit letters after them ignored
double spice_number(const std::string& word);

// the value of an R or C in a subcircuit, written as {VALUE*res_scale} or {VALUE*cap_scale},
// times scale
double netlist_value(const std::string& path, const std::string& subckt, const std::string& name,
                     double scale);

std::vector<BandRow> read_bands(const std::string& path);
std::vector<double> read_transfer(const std::string& path);
DcCodes read_dc(const std::string& path);
std::vector<DividerRow> read_divider(const std::string& path);

// vctrl and vs for the target in the band, linear between the fitted points
Preset preset_in_band(const std::vector<BandRow>& rows, int band, double target);

// vctrl at which a ring measured at FREQUENCY with vctrl at VCTRL reaches the target, taking its
// offset from the band's table as constant over the table's slope
RingLock ring_lock(const std::vector<BandRow>& rows, int band, double vctrl, double frequency, double target);

// the band whose frequency at vpre is nearest the target, and the target's vctrl in it
Preset nearest_band(const std::vector<BandRow>& rows, double vpre, double target);

// currents of weights 0 to 16, which fall with the weight
DetectorFit fit_detector(const std::vector<double>& currents, const DcCodes& dc, double fref,
                         double target);

// ", vctrl, offset" pairs of a band for a pwl() of the frequency offset from the target
std::string pwl_table(const std::vector<BandRow>& rows, int band, double target);

double fba_cycles(const std::vector<DividerRow>& rows, double target);

// share of the phase error at cycle baseline that is gone by cycle baseline + cycles - 1, in
// percent, each error taken less the mean of cycles 0 to baseline - 1
double correction_percent(const std::string& trace_path, long cycles, long baseline = 0);

// one run of the gate filter deck: gfix less vbpv as set at the operating point, its means over
// an early and a late window with their middle times, and the ring's frequency over the late one
struct GateRun {
    double start = 0;
    double early_time = 0;
    double early_level = 0;
    double late_time = 0;
    double late_level = 0;
    double frequency = 0;
};

struct GateFilter {
    double step = 0;    // share of frequency by which the ring slows once gfix settles
    double tau = 0;     // s
    double offset = 0;  // settled gfix less vbpv, V
    double gain = 0;    // frequency per volt of gfix, as a share of the frequency at vbpv
};

std::vector<GateRun> read_gate_runs(const std::string& path);

// gfix settles as a first-order node, so its slope falls on a line in its level, which gives
// the time constant and the settled level; the frequency over the late levels gives the gain
GateFilter fit_gate_filter(const std::vector<GateRun>& runs);

// where gfix less vbpv settles, from one run's early and late levels and the filter's time
// constant: the early level plus the slope between the two times tau; throws MeasureError past
// 10 mV, where the node is not settling toward a leakage offset
double gate_settled_offset(double early_time, double early_level, double late_time,
                           double late_level, double tau);

// the gate filter's time constant from its resistor and capacitor at the corner's scales; the
// pass gate and the fixed source's gate load take it to about 1.33 R C
double gate_time_constant(double resistance, double capacitance);

// tonra-model fit-params, preset, ring-lock, netlist-value, pwl-table, fba-cycles, correction,
// gate-filter and gate-start
bool is_fit_command(const std::string& command);
int fit_command(int argc, char** argv);

}  // namespace tonra::model::fit

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "tonra/count.hpp"
#include "tonra/errors.hpp"
#include "tonra/inl.hpp"
#include "tonra/lock.hpp"
#include "tonra/measure.hpp"
#include "tonra/spur.hpp"
#include "tonra/trace.hpp"
#include "tonra/wrdata.hpp"

namespace {

const char* const usage = R"(usage: tonra-meas COMMAND FILE ... [options]

FILE is an ngspice wrdata file written with wr_singlescale and wr_vecnames set.
A column may be named as written (v(xdut.outp), vdd#branch) or bare (xdut.outp).
--from and --to bound the window in seconds and default to the whole record.

  span FILE --to T                      end_s; fails unless the data reaches T
  freq FILE COL --level V               freq_ghz, periods from rising crossings
  extremes FILE COL                     min, max
  mean FILE COL                         mean, trapezoidal and time-weighted
  power FILE --v COL --i COL            power_mw, positive for a supply delivering power
  block-power FILE --v COL --supply COL --blocks NAME=COL,...
                                        NAME_mw for every block, from a current into its
                                        supply terminal (an ngspice .probe), sum_mw, their sum,
                                        supply_mw, the supply's power as by power, and
                                        difference_mw and difference_pct, supply_mw less sum_mw
  edges FILE COL --level V --edge rise|fall
                                        edge = t for every crossing, in seconds
  count FILE --clock COL --ref COL --level V --from T --cycles N --nfrac X
                                        ref_first_s, ref_last_s, periods, count_error: clock
                                        periods from the first rising crossing of the reference
                                        at or after T to the one N cycles later, each end
                                        interpolated between the clock's rising crossings
                                        around it, periods less N x X, drift_ps, the time by
                                        which an edge every X clock periods falls later each
                                        reference cycle, and clock_ghz, the clock's mean
                                        frequency between the two
  delay FILE COLA COLB --level V --edge-a rise|fall --edge-b rise|fall
                                        delay_mean_ps, delay_min_ps, delay_max_ps, pairs
                                        (each A edge to the next B edge; A edges after
                                        the last B edge are not paired)
  duty FILE COL --level V               duty_pct from the first to the last rising crossing
  lock FILE --out COL --ref COL --fba COL --fbb COL --w-cols C1,...,C16
       --nfrac X --fref HZ --cycles N --level V
                                        freq_error_khz, phase_error_ps, phase_offset_ps,
                                        residue_pp_ps, cycles over the last N reference periods
  trace FILE --ref COL --fba COL --fbb COL --w-cols C1,...,C16 --fref HZ --level V
                                        one line 'cycle time_s phase_error_s' a reference edge:
                                        the interpolated feedback edge nearest quadrature, less
                                        the reference edge, less Tref/4
  step FILE COL --level V --at T [--final N]
                                        tau_s, pole_hz, freq_before_ghz, freq_after_ghz of the
                                        per-period frequency after a control step at T (the
                                        last N periods, default 5, give the final frequency)
  inl FILE [--codes N]                  lsb, offset, inl_wC_lsb for every code C, dnl_wC_lsb for
                                        C = 1 to N, inl_max_lsb, inl_rms_lsb, dnl_max_lsb against
                                        the line through codes 0 and N (default 16)
  inl-worst FILE ... [--codes N]        inl_max_lsb, inl_rms_lsb, dnl_max_lsb, each the largest
                                        over the files, with inl_max_run, inl_rms_run and
                                        dnl_max_run naming the file that gave it (its name
                                        without folder or extension, the first on a tie), and
                                        runs

  spur FILE --clock COL --level V --fref HZ --from T --to T [--period N]
       [--vctrl COL --kvco HZ_PER_V] [--scale R]
                                        edges, period_s, residual_ps, and for the offsets fref
                                        and 2 fref (named 1 and 2): phi1_rad, phi1_sin_rad,
                                        phi1_cos_rad, spur1_dbc and the same for 2, from a fit
                                        of the rising clock edges in the window to a cubic in
                                        the edge count plus the lines; without --period the
                                        lines are fref and 2 fref alone, with it every line
                                        k fref / N up to 2 fref, which resolves a pattern of N
                                        reference cycles, and other_mhz, other_rad, other_dbc
                                        give the largest of the rest from fref / 2 up. The
                                        window must hold a whole number of N-cycle patterns
                                        (N = 1 without --period). With --vctrl, ripple1_mv,
                                        ripple2_mv, ripple_spur1_dbc, ripple_spur2_dbc; with
                                        --scale, every level again as NAME_scaled_dbc, raised
                                        by 20 log10(R)
  ripple FILE --vctrl COL --fref HZ --period N --from T --to T --kvco HZ_PER_V --pole HZ
       [--scale R]
                                        cycles, ripple1_mv, ripple2_mv, other_mhz, other_mv
                                        (the largest other line from fref / 2 up),
                                        residual_mv, and spur1_dbc, spur2_dbc: the control
                                        voltage's lines at fref and 2 fref, fitted as by spur
                                        with --period N, each through the oscillator's gain
                                        and a single pole as 20 log10(kvco V / (f |1 + j f /
                                        pole|) / 2); with --scale, spur1_scaled_dbc and
                                        spur2_scaled_dbc
  feedback SEQUENCE --nfrac X --fref HZ --start T --skip K --cycles N --align-from J
                                        one line 'cycle ref_s fba_rise_s fba_fall_s fbb_rise_s
                                        fbb_fall_s weight residue_s' for N reference cycles in
                                        lock, from edge K of the sequence on: FBA edges one
                                        modulus of oscillator periods apart at the word's
                                        exact period (on the 20-bit grid), FBB one period
                                        after FBA, each high half periods long, and ref at
                                        T + j / fref, placed so that the interpolated edge
                                        fba + weight / 16 Tvco averages a quarter reference
                                        period after ref over the cycles from J on
  lock-point BANDS GAINS --target HZ --vpre V --up V --down V --fref HZ --window-low V
       --window-high V --cal-design D --cal-ratio R --cal-window N [--range-low HZ
       --range-high HZ]
                                        band (nearest the target at vpre), vctrl, kvco_hz_per_v,
                                        cal_difference, gain_wanted, gain_code, gain_flag,
                                        current_ratio, gain_hz_per_v (kvco x I(code) / I(3)); with
                                        the range, worst_gain_hz_per_v, worst_band, worst_hz,
                                        worst_vctrl, worst_kvco_hz_per_v, worst_code, and
                                        gain_scale = the larger of 1 and worst over this point
  counter FILE --ck COL --ckb COL --gate COL --enable COL --q C9,...,C0 --qp COL --rb1 COL
       --rb0 COL --level V --read S --runt-never S --runt-always S [--from T]
                                        one line 'window K open_s close_s read_s start ck_low
                                        ck_high n_ck ckb_low ckb_high n_ckb misses' for every
                                        gated window (gate high) from T on, then windows,
                                        exact_high, exact_low and misses. The outputs are read
                                        S after enable falls: n_ck = 2 q - qp, and n_ckb the
                                        neighbour of n_ck whose residue mod 4 is 2 rb1 - rb0
                                        (none when there is none). ck_low to ck_high is the
                                        count of ck pulses that overlap the window, a pulse
                                        that overlaps it by more than --runt-never and less
                                        than --runt-always counting either way, and the same
                                        for ckb. A miss is a count outside its range. start is
                                        high or low, ck at the window's opening; the figure
                                        fails unless a window of each start has exact ranges
  high-time --low X --high X --fref HZ  nfrac and high_offset_ps of the word whose divider high
                                        time, round(NFRAC) half periods, lies furthest from half
                                        a reference period

A SEQUENCE file holds the modulator's outputs after each FBC edge, one line 'edge modulus
half weight' an edge from edge 0 in order: the weight of an edge, and the modulus and high
time of the cycle that it starts.
An inl FILE holds one line 'code current' for every code from 0 to N in order, with the
code's mean current in any unit. A BANDS file holds 'band vctrl hz' lines, at least three
vctrl points for every band from the lowest to the highest, and a GAINS file one line 'code
current' for each gain code from 0 to 7. Blank lines and lines that start with # are skipped.

Exit status: 0 on success, 1 when a figure cannot be made, 2 on bad input or usage.
)";

constexpr std::size_t thermometer_units = 16;

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
};

Arguments parse(int argc, char** argv, const std::set<std::string>& allowed)
{
    Arguments arguments;
    for (int index = 2; index < argc; ++index) {
        const std::string word = argv[index];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            const std::string name = word.substr(2);
            if (allowed.count(name) == 0)
                throw UsageError("unknown option " + word);
            if (index + 1 >= argc)
                throw UsageError("option " + word + " needs a value");
            arguments.options[name] = argv[++index];
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

void expect_positional(const Arguments& arguments, std::size_t count)
{
    if (arguments.positional.size() != count)
        throw UsageError("expected " + std::to_string(count) + " arguments, got " +
                         std::to_string(arguments.positional.size()));
}

const std::string& option(const Arguments& arguments, const std::string& name)
{
    const auto found = arguments.options.find(name);
    if (found == arguments.options.end())
        throw UsageError("missing option --" + name);
    return found->second;
}

double number(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE)
        throw UsageError(what + " is not a number: '" + text + "'");
    return value;
}

double number_option(const Arguments& arguments, const std::string& name)
{
    return number(option(arguments, name), "--" + name);
}

// a whole number of at least `least`
int whole_option(const Arguments& arguments, const std::string& name, int least = 1)
{
    const double value = number_option(arguments, name);
    if (value < least || value != std::floor(value) || value > 1e6)
        throw UsageError("--" + name + " must be a whole number of at least " + std::to_string(least));
    return static_cast<int>(value);
}

double bound(const Arguments& arguments, const std::string& name, double open)
{
    return arguments.options.count(name) != 0 ? number_option(arguments, name) : open;
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        items.push_back(item);
    return items;
}

void print(const char* name, double value)
{
    std::printf("%s = %.10g\n", name, value);
}

int run(int argc, char** argv)
{
    const std::string command = argv[1];
    const std::set<std::string> window{"from", "to"};
    const std::set<std::string> level_window{"from", "to", "level"};

    if (command == "span") {
        const Arguments arguments = parse(argc, argv, {"to"});
        expect_positional(arguments, 1);
        const double stop = number_option(arguments, "to");
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], {});
        const tonra::Samples& t = tonra::time_scale(table);
        if (!tonra::reaches(t, stop))
            throw tonra::MeasureError("data ends at " + std::to_string(t.back() * 1e9) +
                                      " ns, before " + std::to_string(stop * 1e9) + " ns");
        print("end_s", t.back());
        return 0;
    }

    if (command == "freq") {
        const Arguments arguments = parse(argc, argv, level_window);
        expect_positional(arguments, 2);
        const std::string& name = arguments.positional[1];
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], {name});
        const tonra::Frequency frequency = tonra::mean_frequency(tonra::crossings(
            tonra::time_scale(table), tonra::column(table, name), number_option(arguments, "level"),
            tonra::Edge::rise, bound(arguments, "from", tonra::data_start),
            bound(arguments, "to", tonra::data_end)));
        print("freq_ghz", frequency.hz * 1e-9);
        print("periods", frequency.periods);
        return 0;
    }

    if (command == "extremes" || command == "mean") {
        const Arguments arguments = parse(argc, argv, window);
        expect_positional(arguments, 2);
        const std::string& name = arguments.positional[1];
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], {name});
        const tonra::Samples& t = tonra::time_scale(table);
        const tonra::Samples& v = tonra::column(table, name);
        const double from = bound(arguments, "from", tonra::data_start);
        const double to = bound(arguments, "to", tonra::data_end);
        if (command == "mean") {
            print("mean", tonra::time_weighted_mean(t, v, from, to));
        } else {
            const tonra::Extremes range = tonra::extremes(t, v, from, to);
            print("min", range.min);
            print("max", range.max);
        }
        return 0;
    }

    if (command == "power") {
        const Arguments arguments = parse(argc, argv, {"from", "to", "v", "i"});
        expect_positional(arguments, 1);
        const std::string& voltage = option(arguments, "v");
        const std::string& current = option(arguments, "i");
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], {voltage, current});
        const double watts = tonra::supply_power(
            tonra::time_scale(table), tonra::column(table, voltage), tonra::column(table, current),
            bound(arguments, "from", tonra::data_start), bound(arguments, "to", tonra::data_end));
        print("power_mw", watts * 1e3);
        return 0;
    }

    if (command == "block-power") {
        const Arguments arguments = parse(argc, argv, {"from", "to", "v", "supply", "blocks"});
        expect_positional(arguments, 1);
        const std::string& voltage = option(arguments, "v");
        const std::string& supply = option(arguments, "supply");
        std::vector<std::pair<std::string, std::string>> blocks;
        std::vector<std::string> names{voltage, supply};
        for (const std::string& item : split_list(option(arguments, "blocks"))) {
            const std::size_t equals = item.find('=');
            if (equals == 0 || equals == std::string::npos || equals + 1 == item.size())
                throw UsageError("--blocks takes NAME=COLUMN items, not '" + item + "'");
            const std::string name = item.substr(0, equals);
            if (name == "sum" || name == "supply" || name == "difference")
                throw UsageError("a block may not be named " + name);
            for (const auto& block : blocks)
                if (block.first == name)
                    throw UsageError("block " + name + " is given twice");
            blocks.emplace_back(name, item.substr(equals + 1));
            names.push_back(blocks.back().second);
        }
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], names);
        const tonra::Samples& t = tonra::time_scale(table);
        const tonra::Samples& v = tonra::column(table, voltage);
        const double from = bound(arguments, "from", tonra::data_start);
        const double to = bound(arguments, "to", tonra::data_end);

        const double total = tonra::supply_power(t, v, tonra::column(table, supply), from, to);
        if (total <= 0.0)
            throw tonra::MeasureError("the supply " + supply + " delivers no power in the window");
        double sum = 0.0;
        for (const auto& block : blocks) {
            const double watts = tonra::drawn_power(t, v, tonra::column(table, block.second), from, to);
            print((block.first + "_mw").c_str(), watts * 1e3);
            sum += watts;
        }
        print("sum_mw", sum * 1e3);
        print("supply_mw", total * 1e3);
        print("difference_mw", (total - sum) * 1e3);
        print("difference_pct", (total - sum) / total * 100.0);
        return 0;
    }

    if (command == "edges") {
        const Arguments arguments = parse(argc, argv, {"from", "to", "level", "edge"});
        expect_positional(arguments, 2);
        const std::string& name = arguments.positional[1];
        const tonra::Edge edge = tonra::parse_edge(option(arguments, "edge"));
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], {name});
        const tonra::Samples edges = tonra::crossings(
            tonra::time_scale(table), tonra::column(table, name), number_option(arguments, "level"),
            edge, bound(arguments, "from", tonra::data_start), bound(arguments, "to", tonra::data_end));
        if (edges.empty())
            throw tonra::MeasureError("no crossing of " + name + " in the window");
        for (const double at : edges)
            print("edge", at);
        return 0;
    }

    if (command == "count") {
        const Arguments arguments = parse(argc, argv, {"clock", "ref", "level", "from", "cycles", "nfrac"});
        expect_positional(arguments, 1);
        const std::string& clock = option(arguments, "clock");
        const std::string& reference = option(arguments, "ref");
        const double level = number_option(arguments, "level");
        const int cycles = whole_option(arguments, "cycles");
        const double nfrac = number_option(arguments, "nfrac");
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], {clock, reference});
        const tonra::Samples& t = tonra::time_scale(table);
        const tonra::PeriodCount count = tonra::count_periods(
            tonra::crossings(t, tonra::column(table, clock), level, tonra::Edge::rise),
            tonra::crossings(t, tonra::column(table, reference), level, tonra::Edge::rise),
            number_option(arguments, "from"), cycles);
        print("ref_first_s", count.first);
        print("ref_last_s", count.last);
        print("periods", count.periods);
        print("count_error", count.periods - cycles * nfrac);
        print("drift_ps", tonra::count_drift(count, cycles, nfrac) * 1e12);
        print("clock_ghz", count.periods / (count.last - count.first) * 1e-9);
        return 0;
    }

    if (command == "delay") {
        const Arguments arguments = parse(argc, argv, {"from", "to", "level", "edge-a", "edge-b"});
        expect_positional(arguments, 3);
        const std::string& name_a = arguments.positional[1];
        const std::string& name_b = arguments.positional[2];
        const tonra::Edge edge_a = tonra::parse_edge(option(arguments, "edge-a"));
        const tonra::Edge edge_b = tonra::parse_edge(option(arguments, "edge-b"));
        const double level = number_option(arguments, "level");
        const double from = bound(arguments, "from", tonra::data_start);
        const double to = bound(arguments, "to", tonra::data_end);
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], {name_a, name_b});
        const tonra::Samples& t = tonra::time_scale(table);
        const tonra::DelayStatistics delays = tonra::delay_statistics(tonra::edge_delays(
            tonra::crossings(t, tonra::column(table, name_a), level, edge_a, from, to),
            tonra::crossings(t, tonra::column(table, name_b), level, edge_b, from, to)));
        print("delay_mean_ps", delays.mean * 1e12);
        print("delay_min_ps", delays.min * 1e12);
        print("delay_max_ps", delays.max * 1e12);
        print("pairs", delays.pairs);
        return 0;
    }

    if (command == "duty") {
        const Arguments arguments = parse(argc, argv, level_window);
        expect_positional(arguments, 2);
        const std::string& name = arguments.positional[1];
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], {name});
        const double duty = tonra::duty_cycle(
            tonra::time_scale(table), tonra::column(table, name), number_option(arguments, "level"),
            bound(arguments, "from", tonra::data_start), bound(arguments, "to", tonra::data_end));
        print("duty_pct", duty * 100.0);
        return 0;
    }

    if (command == "lock") {
        const Arguments arguments = parse(
            argc, argv, {"out", "ref", "fba", "fbb", "w-cols", "nfrac", "fref", "cycles", "level"});
        expect_positional(arguments, 1);
        const std::vector<std::string> weights = split_list(option(arguments, "w-cols"));
        if (weights.size() != thermometer_units)
            throw UsageError("--w-cols needs " + std::to_string(thermometer_units) + " columns, got " +
                             std::to_string(weights.size()));
        const double cycles = number_option(arguments, "cycles");
        if (cycles < 1 || cycles != static_cast<int>(cycles))
            throw UsageError("--cycles must be a positive whole number");
        const double fref = number_option(arguments, "fref");
        if (!(fref > 0))
            throw UsageError("--fref must be positive");

        std::vector<std::string> wanted{option(arguments, "out"), option(arguments, "ref"),
                                        option(arguments, "fba"), option(arguments, "fbb")};
        wanted.insert(wanted.end(), weights.begin(), weights.end());
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], wanted);
        std::vector<const tonra::Samples*> thermometer;
        for (const std::string& name : weights)
            thermometer.push_back(&tonra::column(table, name));

        const tonra::LockFigures figures = tonra::lock_figures(
            tonra::time_scale(table), tonra::column(table, wanted[0]), tonra::column(table, wanted[1]),
            tonra::column(table, wanted[2]), tonra::column(table, wanted[3]), thermometer,
            number_option(arguments, "nfrac"), fref, static_cast<int>(cycles),
            number_option(arguments, "level"));
        print("freq_error_khz", figures.freq_error_hz * 1e-3);
        print("phase_error_ps", figures.phase_error_s * 1e12);
        print("phase_offset_ps", figures.phase_offset_s * 1e12);
        print("residue_pp_ps", figures.residue_pp_s * 1e12);
        print("cycles", figures.cycles);
        return 0;
    }

    if (command == "trace") {
        const Arguments arguments =
            parse(argc, argv, {"ref", "fba", "fbb", "w-cols", "fref", "level", "from", "to"});
        expect_positional(arguments, 1);
        const std::vector<std::string> weights = split_list(option(arguments, "w-cols"));
        if (weights.size() != thermometer_units)
            throw UsageError("--w-cols needs " + std::to_string(thermometer_units) + " columns, got " +
                             std::to_string(weights.size()));
        std::vector<std::string> wanted{option(arguments, "ref"), option(arguments, "fba"),
                                        option(arguments, "fbb")};
        wanted.insert(wanted.end(), weights.begin(), weights.end());
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], wanted);
        std::vector<const tonra::Samples*> thermometer;
        for (const std::string& name : weights)
            thermometer.push_back(&tonra::column(table, name));
        const std::vector<tonra::PhaseSample> trace = tonra::phase_trace(
            tonra::time_scale(table), tonra::column(table, wanted[0]), tonra::column(table, wanted[1]),
            tonra::column(table, wanted[2]), thermometer, number_option(arguments, "fref"),
            number_option(arguments, "level"), bound(arguments, "from", tonra::data_start),
            bound(arguments, "to", tonra::data_end));
        for (const tonra::PhaseSample& sample : trace)
            std::printf("%d %.12e %.12e\n", sample.cycle, sample.time, sample.error);
        return 0;
    }

    if (command == "step") {
        const Arguments arguments = parse(argc, argv, {"level", "at", "final", "from", "to"});
        expect_positional(arguments, 2);
        const std::string& name = arguments.positional[1];
        const double final_periods = arguments.options.count("final") != 0 ? number_option(arguments, "final") : 5;
        if (final_periods < 1 || final_periods != static_cast<int>(final_periods))
            throw UsageError("--final must be a positive whole number");
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], {name});
        const tonra::StepResponse response = tonra::step_response(
            tonra::crossings(tonra::time_scale(table), tonra::column(table, name),
                             number_option(arguments, "level"), tonra::Edge::rise,
                             bound(arguments, "from", tonra::data_start),
                             bound(arguments, "to", tonra::data_end)),
            number_option(arguments, "at"), static_cast<int>(final_periods));
        print("tau_s", response.tau);
        print("pole_hz", 1.0 / (2.0 * 3.14159265358979323846 * response.tau));
        print("freq_before_ghz", response.before_hz * 1e-9);
        print("freq_after_ghz", response.after_hz * 1e-9);
        return 0;
    }

    if (command == "inl" || command == "inl-worst") {
        const Arguments arguments = parse(argc, argv, {"codes"});
        if (command == "inl")
            expect_positional(arguments, 1);
        else if (arguments.positional.empty())
            throw UsageError("expected at least one file");
        const double codes = arguments.options.count("codes") != 0 ? number_option(arguments, "codes") : 16;
        if (codes < 1 || codes != static_cast<int>(codes))
            throw UsageError("--codes must be a positive whole number");
        const auto steps = static_cast<std::size_t>(codes);

        std::vector<tonra::Run> runs;
        for (const std::string& path : arguments.positional)
            runs.push_back({tonra::run_name(path),
                            tonra::endpoint_linearity(tonra::read_code_currents(path, steps))});

        if (command == "inl") {
            const tonra::Linearity& linearity = runs[0].linearity;
            print("lsb", linearity.lsb);
            print("offset", linearity.offset);
            for (std::size_t code = 0; code < linearity.inl.size(); ++code)
                print(("inl_w" + std::to_string(code) + "_lsb").c_str(), linearity.inl[code]);
            for (std::size_t code = 1; code <= linearity.dnl.size(); ++code)
                print(("dnl_w" + std::to_string(code) + "_lsb").c_str(), linearity.dnl[code - 1]);
            print("inl_max_lsb", linearity.inl_max);
            print("inl_rms_lsb", linearity.inl_rms);
            print("dnl_max_lsb", linearity.dnl_max);
        } else {
            const tonra::WorstLinearity worst = tonra::worst_linearity(runs);
            print("inl_max_lsb", worst.inl_max.value);
            std::printf("inl_max_run = %s\n", worst.inl_max.run.c_str());
            print("inl_rms_lsb", worst.inl_rms.value);
            std::printf("inl_rms_run = %s\n", worst.inl_rms.run.c_str());
            print("dnl_max_lsb", worst.dnl_max.value);
            std::printf("dnl_max_run = %s\n", worst.dnl_max.run.c_str());
            print("runs", static_cast<double>(runs.size()));
        }
        return 0;
    }

    if (command == "spur") {
        const Arguments arguments =
            parse(argc, argv, {"clock", "level", "fref", "from", "to", "period", "vctrl", "kvco", "scale"});
        expect_positional(arguments, 1);
        const std::string& clock = option(arguments, "clock");
        const bool ripple = arguments.options.count("vctrl") != 0;
        if (ripple != (arguments.options.count("kvco") != 0))
            throw UsageError("--vctrl and --kvco go together");
        const double fref = number_option(arguments, "fref");
        const double from = number_option(arguments, "from");
        const double to = number_option(arguments, "to");
        const bool patterned = arguments.options.count("period") != 0;
        const int period = patterned ? whole_option(arguments, "period") : 1;
        const double scale = arguments.options.count("scale") != 0 ? number_option(arguments, "scale") : 1;
        if (!(scale >= 1))
            throw UsageError("--scale must be at least 1");
        std::vector<std::string> wanted{clock};
        if (ripple)
            wanted.push_back(option(arguments, "vctrl"));
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], wanted);
        const tonra::Samples& t = tonra::time_scale(table);
        const tonra::EdgeSpurs spurs = tonra::edge_spurs(
            tonra::crossings(t, tonra::column(table, clock), number_option(arguments, "level"),
                             tonra::Edge::rise, from, to),
            fref, from, to, period);

        struct Level {
            std::string name;
            double dbc;
        };
        std::vector<Level> levels{{"spur1", tonra::sideband_dbc(spurs.first.amplitude)},
                                  {"spur2", tonra::sideband_dbc(spurs.second.amplitude)}};
        tonra::Ripple tones{};
        if (ripple) {
            const double kvco = number_option(arguments, "kvco");
            tones = tonra::ripple_tones(t, tonra::column(table, wanted[1]), fref, from, to, period);
            levels.push_back({"ripple_spur1", tonra::ripple_sideband_dbc(kvco, tones.first.amplitude, fref)});
            levels.push_back(
                {"ripple_spur2", tonra::ripple_sideband_dbc(kvco, tones.second.amplitude, 2 * fref)});
        }

        print("edges", spurs.edges);
        print("period_s", spurs.period);
        print("residual_ps", spurs.residual_rms * 1e12);
        print("phi1_rad", spurs.first.amplitude);
        print("phi1_sin_rad", spurs.first.sine);
        print("phi1_cos_rad", spurs.first.cosine);
        print("phi2_rad", spurs.second.amplitude);
        print("phi2_sin_rad", spurs.second.sine);
        print("phi2_cos_rad", spurs.second.cosine);
        if (patterned) {
            print("other_mhz", spurs.other.hz * 1e-6);
            print("other_rad", spurs.other.tone.amplitude);
            print("other_dbc", tonra::sideband_dbc(spurs.other.tone.amplitude));
        }
        if (ripple) {
            print("ripple1_mv", tones.first.amplitude * 1e3);
            print("ripple2_mv", tones.second.amplitude * 1e3);
        }
        for (const Level& level : levels)
            print((level.name + "_dbc").c_str(), level.dbc);
        if (arguments.options.count("scale") != 0)
            for (const Level& level : levels)
                print((level.name + "_scaled_dbc").c_str(), level.dbc + 20 * std::log10(scale));
        return 0;
    }

    if (command == "ripple") {
        const Arguments arguments =
            parse(argc, argv, {"vctrl", "fref", "period", "from", "to", "kvco", "pole", "scale"});
        expect_positional(arguments, 1);
        const std::string& vctrl = option(arguments, "vctrl");
        const double fref = number_option(arguments, "fref");
        const double from = number_option(arguments, "from");
        const double to = number_option(arguments, "to");
        const int period = whole_option(arguments, "period");
        const double kvco = number_option(arguments, "kvco");
        const double pole = number_option(arguments, "pole");
        const bool scaled = arguments.options.count("scale") != 0;
        const double scale = scaled ? number_option(arguments, "scale") : 1;
        if (!(scale >= 1))
            throw UsageError("--scale must be at least 1");
        if (!(kvco > 0) || !(pole > 0))
            throw UsageError("--kvco and --pole must be positive");
        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], {vctrl});
        const tonra::Ripple tones =
            tonra::ripple_tones(tonra::time_scale(table), tonra::column(table, vctrl), fref, from, to, period);
        const double spur1 = tonra::pole_sideband_dbc(kvco, tones.first.amplitude, fref, pole);
        const double spur2 = tonra::pole_sideband_dbc(kvco, tones.second.amplitude, 2 * fref, pole);

        print("cycles", std::round((to - from) * fref));
        print("ripple1_mv", tones.first.amplitude * 1e3);
        print("ripple2_mv", tones.second.amplitude * 1e3);
        print("other_mhz", tones.other.hz * 1e-6);
        print("other_mv", tones.other.tone.amplitude * 1e3);
        print("residual_mv", tones.residual_rms * 1e3);
        print("spur1_dbc", spur1);
        print("spur2_dbc", spur2);
        if (scaled) {
            print("spur1_scaled_dbc", spur1 + 20 * std::log10(scale));
            print("spur2_scaled_dbc", spur2 + 20 * std::log10(scale));
        }
        return 0;
    }

    if (command == "feedback") {
        const Arguments arguments =
            parse(argc, argv, {"nfrac", "fref", "start", "skip", "cycles", "align-from"});
        expect_positional(arguments, 1);
        const std::vector<tonra::SequenceStep> steps = tonra::read_sequence(arguments.positional[0]);
        const int skip = whole_option(arguments, "skip", 0);
        const std::vector<tonra::FeedbackCycle> run = tonra::feedback_cycles(
            steps, number_option(arguments, "nfrac"), number_option(arguments, "fref"),
            number_option(arguments, "start"), skip, whole_option(arguments, "cycles"),
            whole_option(arguments, "align-from", 0));
        for (std::size_t j = 0; j < run.size(); ++j) {
            const tonra::FeedbackCycle& cycle = run[j];
            std::printf("%zu %.12e %.12e %.12e %.12e %.12e %d %.6e\n", j, cycle.ref, cycle.fba_rise, cycle.fba_fall,
                        cycle.fbb_rise, cycle.fbb_fall, cycle.weight, cycle.residue);
        }
        return 0;
    }

    if (command == "lock-point") {
        const Arguments arguments = parse(
            argc, argv, {"target", "vpre", "up", "down", "fref", "window-low", "window-high", "cal-design",
                         "cal-ratio", "cal-window", "range-low", "range-high"});
        expect_positional(arguments, 2);
        const bool range = arguments.options.count("range-low") != 0;
        if (range != (arguments.options.count("range-high") != 0))
            throw UsageError("--range-low and --range-high go together");
        tonra::LockInputs inputs{};
        inputs.vpre = number_option(arguments, "vpre");
        inputs.up = number_option(arguments, "up");
        inputs.down = number_option(arguments, "down");
        inputs.fref = number_option(arguments, "fref");
        inputs.window_low = number_option(arguments, "window-low");
        inputs.window_high = number_option(arguments, "window-high");
        inputs.calibration = {number_option(arguments, "cal-design"), number_option(arguments, "cal-ratio"),
                              number_option(arguments, "cal-window")};
        if (!(inputs.fref > 0) || !(inputs.calibration.design > 0) || !(inputs.calibration.ratio > 1) ||
            !(inputs.calibration.window > 0))
            throw UsageError("--fref, --cal-design and --cal-window must be positive and --cal-ratio above 1");
        if (!(inputs.up > inputs.vpre && inputs.vpre > inputs.down))
            throw UsageError("the calibration steps must lie above and below vpre (--up > --vpre > --down)");
        inputs.points = tonra::read_band_points(arguments.positional[0]);
        inputs.code_currents = tonra::read_gain_currents(arguments.positional[1]);

        const tonra::LockPoint point = tonra::lock_point(inputs, number_option(arguments, "target"));
        tonra::WorstGain worst{};
        if (range)
            worst = tonra::worst_gain(inputs, number_option(arguments, "range-low"),
                                      number_option(arguments, "range-high"));
        print("band", point.band);
        print("vctrl", point.vctrl);
        print("kvco_hz_per_v", point.kvco);
        print("cal_difference", point.difference);
        print("gain_wanted", point.wanted);
        print("gain_code", point.code);
        print("gain_flag", point.out_of_range ? 1 : 0);
        print("current_ratio", point.current_ratio);
        print("gain_hz_per_v", point.gain);
        if (range) {
            print("worst_gain_hz_per_v", worst.gain);
            print("worst_band", worst.band);
            print("worst_hz", worst.hz);
            print("worst_vctrl", worst.vctrl);
            print("worst_kvco_hz_per_v", worst.kvco);
            print("worst_code", worst.code);
            print("gain_scale", std::max(1.0, worst.gain / point.gain));
        }
        return 0;
    }

    if (command == "counter") {
        const Arguments arguments =
            parse(argc, argv, {"ck", "ckb", "gate", "enable", "q", "qp", "rb1", "rb0", "level", "read",
                               "runt-never", "runt-always", "from"});
        expect_positional(arguments, 1);
        const std::vector<std::string> bits = split_list(option(arguments, "q"));
        if (bits.empty() || bits.size() > 10)
            throw UsageError("--q needs 1 to 10 columns, most significant first");
        std::vector<std::string> wanted{option(arguments, "ck"),  option(arguments, "ckb"),
                                        option(arguments, "gate"), option(arguments, "enable"),
                                        option(arguments, "qp"),  option(arguments, "rb1"),
                                        option(arguments, "rb0")};
        wanted.insert(wanted.end(), bits.begin(), bits.end());
        const tonra::RuntLimits runts{number_option(arguments, "runt-never"),
                                      number_option(arguments, "runt-always")};
        if (!(runts.never >= 0 && runts.always > runts.never))
            throw UsageError("--runt-never and --runt-always need 0 <= never < always");
        const double read = number_option(arguments, "read");
        if (!(read > 0))
            throw UsageError("--read must be positive");

        const tonra::Table table = tonra::read_wrdata(arguments.positional[0], wanted);
        tonra::CounterColumns columns{&tonra::column(table, wanted[0]), &tonra::column(table, wanted[1]),
                                      &tonra::column(table, wanted[2]), &tonra::column(table, wanted[3]),
                                      {},
                                      &tonra::column(table, wanted[4]), &tonra::column(table, wanted[5]),
                                      &tonra::column(table, wanted[6])};
        for (const std::string& name : bits)
            columns.q.push_back(&tonra::column(table, name));
        const tonra::CountCheck check =
            tonra::check_counts(tonra::time_scale(table), columns, number_option(arguments, "level"), read, runts,
                                bound(arguments, "from", tonra::data_start));
        for (std::size_t k = 0; k < check.windows.size(); ++k) {
            const tonra::CountWindow& entry = check.windows[k];
            const std::string ckb = entry.n_ckb ? std::to_string(*entry.n_ckb) : "none";
            std::printf("window %zu %.12e %.12e %.12e %s %d %d %d %d %d %s %d\n", k + 1, entry.open, entry.close,
                        entry.read, entry.ck_high ? "high" : "low", entry.ck.low, entry.ck.high, entry.n_ck,
                        entry.ckb.low, entry.ckb.high, ckb.c_str(), entry.misses);
        }
        print("windows", static_cast<double>(check.windows.size()));
        print("exact_high", check.exact_high);
        print("exact_low", check.exact_low);
        print("misses", check.misses);
        return 0;
    }

    if (command == "high-time") {
        const Arguments arguments = parse(argc, argv, {"low", "high", "fref"});
        expect_positional(arguments, 0);
        const tonra::HighTime worst = tonra::worst_high_time(
            number_option(arguments, "low"), number_option(arguments, "high"), number_option(arguments, "fref"));
        print("nfrac", worst.nfrac);
        print("high_offset_ps", worst.offset_s * 1e12);
        return 0;
    }

    throw UsageError("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }
    const std::string first = argv[1];
    if (first == "--help" || first == "-h" || first == "help") {
        std::fputs(usage, stdout);
        return 0;
    }

    // nothing is printed to stdout before every figure is made
    try {
        return run(argc, argv);
    } catch (const tonra::MeasureError& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "error: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 2;
    }
}

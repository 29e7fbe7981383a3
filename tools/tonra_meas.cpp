#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "tonra/errors.hpp"
#include "tonra/inl.hpp"
#include "tonra/lock.hpp"
#include "tonra/measure.hpp"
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
  edges FILE COL --level V --edge rise|fall
                                        edge = t for every crossing, in seconds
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

An inl FILE holds one line 'code current' for every code from 0 to N in order, with the
code's mean current in any unit. Blank lines and lines that start with # are skipped.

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

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <numeric>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "coarse.hpp"
#include "compare.hpp"
#include "fit.hpp"
#include "noise.hpp"
#include "oscillator.hpp"
#include "parameters.hpp"
#include "scenario.hpp"
#include "tonra/errors.hpp"

using namespace tonra::model;

namespace {

const char* const usage = R"(usage: tonra-model COMMAND ...

  figures PARAMS
        bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg, cold_start_us, relock_ns; a cold
        start or relock that never settles is printed at the time it was given up, with a line
        that says why, and the command exits 3 once every figure is printed
  run PARAMS --nfrac X --event E [--trace FILE]
        E is coldstart, refloss:N, step:PS or nfrac:VALUE
  step PARAMS --nfrac X --band B --gain G [--coarse C] --vctrl V --step-ps P --cycles N
       --trace FILE [--lock-cycles L --baseline K]
        per reference cycle phase error after a step, the loop at fixed codes (the coarse code
        by default the file's coarse_code); with --lock-cycles the loop locks first and the
        trace starts K cycles before the step
  response PARAMS --nfrac X --band B --gain G [--coarse C] --vctrl V
        bandwidth_mhz, phase_margin_deg and kvco_ghz_per_v of the linearised loop at that point,
        for codes chosen elsewhere (the coarse code by default the file's coarse_code)
  coarse FILE
        coarse_code and coarse_count, the logic's choice from its coarse window at band 8, with
        the ring at the file's coarse points (fref, coarse_code and coarse C B V F lines)
  compare MODEL_TRACE TRANSISTOR_TRACE --step-ps P [--baseline K]
        agreement_pct, the largest gap of the phase error as a share of the step; with
        --baseline each trace is taken less its mean over its first K cycles, printed as
        first_baseline_ps and second_baseline_ps
  fit-params --bands FILE --transfer FILE --dc FILE --divider FILE --resistance OHM
       --c1 F --c2 F --target HZ --corner C --vdd V --temp T --fref HZ
       --vs-pole HZ --vco-start S --window-low V --window-high V --div-ghz F
       --comment TEXT --out PARAMS [--fitted-bands LOW:HIGH]
        the parameter file from the model bench's raw tables; with --fitted-bands the table
        holds those bands alone
  preset --bands FILE --target HZ (--band B | --nearest VPRE)
        band, vctrl and vs of the target in band B, or in the band nearest it at VPRE
  ring-lock --bands FILE --band B --vctrl V --hz F --target HZ
        offset_hz, kvco_hz_per_v and vctrl: a ring measured at F Hz with vctrl at V reaches the
        target at vctrl, with its offset from band B's table held over the table's slope
  rest-cycles --nfrac X --at-least N
        pattern_cycles, the reference cycles after which the word's modulator pattern repeats
        (the denominator of its fraction written as a decimal), and rest_cycles, the smallest
        whole number of patterns of at least N cycles
  netlist-value NETLIST SUBCKT NAME --scale S
        value of an R or C written as {VALUE*res_scale} or {VALUE*cap_scale}, times S
  pwl-table --bands FILE --band B --target HZ
        the band's vctrl and frequency offset pairs for a pwl() source
  fba-cycles --divider FILE --target HZ
        the FBA delay at modulus 8 in periods of the target
  correction TRACE --cycles N [--baseline K]
        correction_pct, the share of cycle 0's phase error gone by cycle N - 1; with
        --baseline the cycles count from K and each error is taken less the mean of the first K
  gate-filter FILE
        gate_step, gate_tau_s, gate_offset_v and gate_gain_per_v: the gate filter's settling
        after pre falls, from runs with gfix started above and below vbpv ('run START EARLY_S
        EARLY_V LATE_S LATE_V FREQUENCY_HZ' lines, gfix less vbpv over two windows)
  gate-start --early-s T --early-v V --late-s T --late-v V --resistance OHM --capacitance F
        gate_tau_s, gate_offset_v and gate_shift_v: where gfix less vbpv settles once the
        bypass is open, from its levels at two times of one run, and the shift from the early
        level to it
  jitter PARAMS NOISE [--length S] [--words LIST] [--spectrum FILE]
        integrated jitter 10 kHz to 100 MHz, an estimate from simulated sensitivities and
        device noise plus the fractional spurs of noiseless runs, worst word and seed; a word
        whose cold start never settles is printed at the rms timing error of its attempt, with
        a line that says why, the breakdown is that of the worst word that locked, and the
        command exits 3 once every figure is printed

Exit status: 0 on success, 1 when a figure cannot be made, 2 on bad input or usage, 3 when
figures or jitter gave up on a cold start or relock.
)";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;

    const std::string& option(const std::string& name) const
    {
        const auto found = options.find(name);
        if (found == options.end())
            throw UsageError("option --" + name + " is needed");
        return found->second;
    }

    double number(const std::string& name) const
    {
        const std::string& word = option(name);
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw UsageError("--" + name + " '" + word + "' is not a number");
        return value;
    }

    int integer(const std::string& name, int low, int high) const
    {
        const double value = number(name);
        if (value != std::floor(value) || value < low || value > high)
            throw UsageError("--" + name + " must be a whole number from " + std::to_string(low) +
                             " to " + std::to_string(high));
        return static_cast<int>(value);
    }
};

Arguments parse(int argc, char** argv, const std::set<std::string>& allowed, std::size_t count)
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
    if (arguments.positional.size() != count)
        throw UsageError("expected " + std::to_string(count) + " arguments, got " +
                         std::to_string(arguments.positional.size()));
    return arguments;
}

double checked_nfrac(double nfrac)
{
    if (nfrac < 8.0 || nfrac > 9.6)
        throw UsageError("NFRAC must lie from 8.0 to 9.6");
    return nfrac;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

// 8.825 as 8p825, for figure names
std::string word_name(double nfrac)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f", nfrac);
    std::string name = text;
    while (name.back() == '0' && name[name.size() - 2] != '.')
        name.pop_back();
    name[name.find('.')] = 'p';
    return name;
}

void report(const std::string& what, const Outcome& outcome, int& failures)
{
    if (outcome.settle < 0) {
        std::fprintf(stderr, "error: %s: %s\n", what.c_str(), outcome.failure.c_str());
        ++failures;
    }
}

// an attempt that never settled counts at the time it was given up, beyond its row's limit, so
// the row fails on its figure and the other figures are still made
double unsettled(const std::string& what, const Outcome& outcome, const std::string& figure,
                 double scale, const char* unit, int& failures)
{
    std::printf("%s did not settle: %s; %s is the %.6g %s at which it was given up\n", what.c_str(),
                outcome.failure.c_str(), figure.c_str(), outcome.given_up * scale, unit);
    ++failures;
    return outcome.given_up;
}

int figures(int argc, char** argv)
{
    const Arguments arguments = parse(argc, argv, {}, 1);
    const Parameters parameters = read_parameters(arguments.positional[0]);
    const Oscillator oscillator(parameters);
    int failures = 0;

    double bandwidth_min = INFINITY;
    double bandwidth_max = 0;
    double margin_min = INFINITY;
    double cold_start_worst = 0;
    // the specification's words, the review's sweep, and the vpre word of every band in range
    std::vector<double> words = {8.0, 8.5, 8.825, 9.0, 9.6};
    for (int band = 0; band < bands; ++band) {
        const double word = std::round(oscillator.frequency(band, parameters.vpre) / parameters.fref * 1e4) / 1e4;
        if (word >= 8.0 && word <= 9.6)
            words.push_back(word);
    }

    for (const double nfrac : words) {
        const std::string name = word_name(nfrac);
        Session session(parameters, nfrac);
        const Outcome outcome = cold_start(session, 4e-6, 0.5e-6);
        if (outcome.settle < 0) {
            // no band, gain or lock point, so the word has no response figures
            const std::string figure = "cold_start_us_" + name;
            char word[32];
            std::snprintf(word, sizeof word, "%.4g", nfrac);
            const double given_up =
                unsettled(std::string("cold start at NFRAC ") + word, outcome, figure, 1e6, "us", failures);
            print(figure, given_up * 1e6);
            cold_start_worst = std::max(cold_start_worst, given_up);
            continue;
        }
        cold_start_worst = std::max(cold_start_worst, outcome.settle);
        const int band = outcome.status.band;
        const int gain = outcome.status.gain;
        const int coarse = outcome.status.coarse;
        const double vctrl = session.mean_zero(100e-9);
        print("band_" + name, band);
        print("coarse_" + name, coarse);
        print("gain_" + name, gain);
        print("vctrl_" + name, vctrl);
        print("cold_start_us_" + name, outcome.settle * 1e6);

        // the lock point, and both window ends where a word can lock in the same band
        struct Point {
            double vctrl;
            double nfrac;
            std::string label;
        };
        std::vector<Point> points = {{vctrl, nfrac, "lock"}};
        for (const auto& [end, label] : {std::pair{parameters.window_low, "low"},
                                         std::pair{parameters.window_high, "high"}}) {
            const double word = oscillator.frequency(band, coarse, end) / parameters.fref;
            if (word >= 8.0 && word <= 9.6)
                points.push_back({end, word, label});
        }
        for (const Point& point : points) {
            const LoopResponse response =
                response_at(parameters, point.nfrac, band, gain, coarse, point.vctrl);
            print("bandwidth_" + name + "_" + point.label + "_mhz", response.bandwidth / 1e6);
            print("phase_margin_" + name + "_" + point.label + "_deg", response.phase_margin);
            bandwidth_min = std::min(bandwidth_min, response.bandwidth / 1e6);
            bandwidth_max = std::max(bandwidth_max, response.bandwidth / 1e6);
            margin_min = std::min(margin_min, response.phase_margin);
        }
    }

    double relock_worst = 0;
    for (const bool stuck_high : {true, false}) {
        const Outcome outcome = reference_loss(parameters, 8.825, 20, stuck_high, 0.3e-6);
        const std::string label = stuck_high ? "high" : "low";
        const std::string figure = "relock_" + label + "_ns";
        const double relock = outcome.settle >= 0
                                  ? outcome.settle
                                  : unsettled("relock with the reference stuck " + label, outcome, figure,
                                              1e9, "ns", failures);
        print(figure, relock * 1e9);
        relock_worst = std::max(relock_worst, relock);
    }

    // with no word locked there is no response to give
    if (std::isfinite(margin_min)) {
        print("bandwidth_min_mhz", bandwidth_min);
        print("bandwidth_max_mhz", bandwidth_max);
        print("phase_margin_deg", margin_min);
    }
    print("cold_start_us", cold_start_worst * 1e6);
    print("relock_ns", relock_worst * 1e9);
    return failures == 0 ? 0 : 3;
}

void short_trace(const Session& session)
{
    std::printf("trace: time_ns frequency_ghz vctrl_v zero_v\n");
    const auto& samples = session.loop.samples();
    const std::vector<FrequencyPoint> frequency =
        windowed_frequency(samples, judging_window(session.parameters));
    std::size_t next = 0;
    for (const FrequencyPoint& point : frequency) {
        while (next < samples.size() && samples[next].time < point.time)
            ++next;
        if (next >= samples.size())
            break;
        if (static_cast<long>(std::lround(point.time * 1e9)) % 100 != 0)
            continue;
        std::printf("trace: %.1f %.6f %.4f %.4f\n", point.time * 1e9, point.frequency / 1e9,
                    samples[next].vctrl, samples[next].zero);
    }
}

void write_samples(const std::string& path, const Session& session)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw tonra::InputError(path + ": cannot write the trace");
    std::fprintf(file, "# time_s frequency_hz vctrl_v zero_v vs_v\n");
    const auto& samples = session.loop.samples();
    const std::vector<FrequencyPoint> frequency =
        windowed_frequency(samples, 1.0 / session.parameters.fref);
    std::size_t next = 0;
    for (const FrequencyPoint& point : frequency) {
        while (next + 1 < samples.size() && samples[next].time < point.time)
            ++next;
        std::fprintf(file, "%.12e %.9e %.6f %.6f %.6f\n", point.time, point.frequency,
                     samples[next].vctrl, samples[next].zero, samples[next].vs);
    }
    if (std::fclose(file) != 0)
        throw tonra::InputError(path + ": cannot write the trace");
}

int run(int argc, char** argv)
{
    const Arguments arguments = parse(argc, argv, {"nfrac", "event", "trace"}, 1);
    const Parameters parameters = read_parameters(arguments.positional[0]);
    const double nfrac = checked_nfrac(arguments.number("nfrac"));
    const std::string event = arguments.option("event");
    const auto colon = event.find(':');
    const std::string kind = event.substr(0, colon);
    const std::string value = colon == std::string::npos ? "" : event.substr(colon + 1);
    auto event_number = [&]() {
        char* end = nullptr;
        const double number = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(number))
            throw UsageError("event '" + event + "' needs a number after the colon");
        return number;
    };

    int failures = 0;
    Session session(parameters, nfrac);
    std::optional<Session> stuck_low;
    const Session* shown = &session;
    if (kind == "coldstart" && value.empty()) {
        const Outcome outcome = cold_start(session, 4e-6, 0.5e-6);
        report("cold start", outcome, failures);
        if (outcome.settle >= 0)
            print("cold_start_us", outcome.settle * 1e6);
    } else if (kind == "refloss") {
        const double cycles = event_number();
        if (cycles < 1 || cycles > 10000 || cycles != std::floor(cycles))
            throw UsageError("refloss needs a whole number of cycles from 1 to 10000");
        const Outcome high = reference_loss(session, static_cast<int>(cycles), true, 0.3e-6);
        const Outcome low =
            reference_loss(stuck_low.emplace(parameters, nfrac), static_cast<int>(cycles), false, 0.3e-6);
        // state and trace of the later relock, the one relock_ns gives
        if (low.settle < 0 || (high.settle >= 0 && low.settle > high.settle))
            shown = &*stuck_low;
        report("relock with the reference stuck high", high, failures);
        report("relock with the reference stuck low", low, failures);
        if (high.settle >= 0)
            print("relock_high_ns", high.settle * 1e9);
        if (low.settle >= 0)
            print("relock_low_ns", low.settle * 1e9);
        if (failures == 0)
            print("relock_ns", std::max(high.settle, low.settle) * 1e9);
    } else if (kind == "step") {
        const double step = event_number() * 1e-12;
        if (std::fabs(step) >= 0.25 / parameters.fref)
            throw UsageError("the step must be shorter than a quarter reference period");
        Outcome outcome = cold_start(session, 3e-6, 0.3e-6);
        report("lock before the step", outcome, failures);
        if (failures == 0) {
            // the reference moves early, so the feedback is late by the step
            const double at = session.loop.time();
            session.loop.reference().move(at, -step);
            session.loop.run_until(at + 1.5e-6);
            const auto errors = phase_errors(session.loop.reference_rises(),
                                             session.loop.feedback_edges(), 1.0 / parameters.fref, at);
            double settled = 0;
            for (const PhaseError& error : errors)
                if (std::fabs(error.error - errors.back().error) > 0.1 * std::fabs(step))
                    settled = error.time - at;
            print("step_settle_ns", settled * 1e9);
            if (!errors.empty())
                print("step_first_error_ps", errors.front().error * 1e12);
        }
    } else if (kind == "nfrac") {
        const double next = checked_nfrac(event_number());
        const Outcome outcome = word_change(session, next, 0.5e-6);
        report("lock after the write of NFRAC", outcome, failures);
        if (outcome.settle >= 0)
            print("nfrac_relock_us", outcome.settle * 1e6);
    } else {
        throw UsageError("unknown event '" + event + "'");
    }

    const Status status = shown->status();
    print("locked", status.locked);
    print("band", status.band);
    print("coarse", status.coarse);
    print("gain", status.gain);
    if (kind == "coldstart" || kind == "step")
        short_trace(session);
    if (arguments.options.count("trace") != 0)
        write_samples(arguments.option("trace"), *shown);
    return failures == 0 ? 0 : 1;
}

// a fixed-code loop point, the coarse code by default the file's
struct LoopPoint {
    int band;
    int gain;
    int coarse;
    double vctrl;
};

LoopPoint loop_point(const Arguments& arguments, const Parameters& parameters)
{
    const int band = arguments.integer("band", 0, 15);
    const int gain = arguments.integer("gain", 0, 7);
    const int coarse = arguments.options.count("coarse") != 0 ? arguments.integer("coarse", 0, 3)
                                                              : parameters.coarse_code;
    return {band, gain, coarse, arguments.number("vctrl")};
}

int step(int argc, char** argv)
{
    const Arguments arguments = parse(
        argc, argv,
        {"nfrac", "band", "gain", "coarse", "vctrl", "step-ps", "cycles", "trace", "lock-cycles", "baseline"},
        1);
    const Parameters parameters = read_parameters(arguments.positional[0]);
    const double nfrac = checked_nfrac(arguments.number("nfrac"));
    const auto [band, gain, coarse, vctrl] = loop_point(arguments, parameters);
    const double step_size = arguments.number("step-ps") * 1e-12;
    const int cycles = arguments.integer("cycles", 1, 100000);
    const std::string path = arguments.option("trace");

    const bool locked = arguments.options.count("lock-cycles") != 0;
    if (locked != (arguments.options.count("baseline") != 0))
        throw UsageError("--lock-cycles and --baseline go together");
    const std::vector<TracePoint> trace =
        locked ? locked_step(parameters, nfrac, band, gain, coarse, vctrl, step_size,
                             arguments.integer("lock-cycles", 2, 100000),
                             arguments.integer("baseline", 1, 10000), cycles)
               : phase_step(parameters, nfrac, band, gain, coarse, vctrl, step_size, cycles);
    write_trace(path, trace);
    if (trace.empty())
        throw tonra::MeasureError("no feedback edge met a reference edge");
    print("cycles", static_cast<double>(trace.size()));
    print("first_error_ps", trace.front().error * 1e12);
    print("last_error_ps", trace.back().error * 1e12);
    return 0;
}

// the word as written, so that 8.825 gives 40 and not the pattern of its nearest double
int pattern_cycles(const std::string& word)
{
    const auto point = word.find('.');
    const std::string whole = word.substr(0, point);
    const std::string fraction = point == std::string::npos ? "" : word.substr(point + 1);
    auto digits = [](const std::string& text) {
        return text.find_first_not_of("0123456789") == std::string::npos;
    };
    if (whole.empty() || !digits(whole) || !digits(fraction) || fraction.size() > 6 ||
        (point != std::string::npos && fraction.empty()))
        throw UsageError("--nfrac '" + word + "' is not a decimal number with at most six places");
    const long numerator = fraction.empty() ? 0 : std::stol(fraction);
    long denominator = 1;
    for (std::size_t place = 0; place < fraction.size(); ++place)
        denominator *= 10;
    denominator /= std::gcd(numerator, denominator);
    return static_cast<int>(denominator);
}

int rest_cycles(int argc, char** argv)
{
    const Arguments arguments = parse(argc, argv, {"nfrac", "at-least"}, 0);
    checked_nfrac(arguments.number("nfrac"));
    const int pattern = pattern_cycles(arguments.option("nfrac"));
    const int least = arguments.integer("at-least", 1, 100000);
    print("pattern_cycles", pattern);
    print("rest_cycles", static_cast<double>((least + pattern - 1) / pattern * pattern));
    return 0;
}

int coarse(int argc, char** argv)
{
    const Arguments arguments = parse(argc, argv, {}, 1);
    const CoarseChoice choice = coarse_choice(read_coarse_file(arguments.positional[0]));
    print("coarse_code", choice.code);
    print("coarse_count", choice.count);
    return 0;
}

int compare_traces(int argc, char** argv)
{
    const Arguments arguments = parse(argc, argv, {"step-ps", "baseline"}, 2);
    const double step_size = arguments.number("step-ps") * 1e-12;
    const int baseline =
        arguments.options.count("baseline") != 0 ? arguments.integer("baseline", 1, 10000) : 0;
    const Agreement agreement = compare(read_trace(arguments.positional[0]),
                                        read_trace(arguments.positional[1]), step_size, 8, baseline);
    print("agreement_pct", agreement.percent);
    print("worst_cycle", static_cast<double>(agreement.worst_cycle));
    print("cycles", agreement.cycles);
    if (baseline > 0) {
        print("first_baseline_ps", agreement.first_level * 1e12);
        print("second_baseline_ps", agreement.second_level * 1e12);
    }
    return 0;
}

// the specification's words, and words near the integers where the interpolator's spurs
// fall inside the loop's band. 8.0005, 8.02, 8.98 and 9.002 were dropped: each came within
// 0.06 ps of a neighbour and none was the worst word at any corner.
const std::vector<double> jitter_words = {8.0, 8.002, 8.005, 8.01, 8.5, 8.825, 8.99, 9.01, 9.6};
constexpr double band_low = 10e3;
constexpr double band_high = 100e6;

std::vector<double> word_list(const std::string& text)
{
    std::vector<double> words;
    std::stringstream stream(text);
    for (std::string item; std::getline(stream, item, ',');) {
        char* end = nullptr;
        const double word = std::strtod(item.c_str(), &end);
        if (item.empty() || *end != '\0')
            throw UsageError("--words '" + text + "' is not a comma-separated list of numbers");
        words.push_back(checked_nfrac(word));
    }
    return words;
}

double to_ps(double variance)
{
    return std::sqrt(variance) * 1e12;
}

void write_spectrum(const std::string& path, const RandomSources& sources, const LinearLoop& loop,
                    const LockedRun& run, const std::vector<std::complex<double>>& spur, double rate,
                    const std::string& title)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw tonra::InputError(path + ": cannot write the spectrum");
    const double scale = std::pow(2 * 3.14159265358979323846 * run.output_frequency, 2) / 2;
    auto dbc = [&](double density) { return 10 * std::log10(std::max(density * scale, 1e-300)); };
    std::fprintf(file, "# %s\n", title.c_str());
    std::fprintf(file, "# output phase noise, dBc/Hz (estimate), offset_hz oscillator detector filter"
                       " divider reference total\n");
    for (int i = 0; i <= 40; ++i) {
        const double f = band_low * std::pow(10.0, i / 10.0);
        const Densities density = output_densities(sources, loop, run.output_frequency, f);
        std::fprintf(file, "noise %.4e %.2f %.2f %.2f %.2f %.2f %.2f\n", f, dbc(density.oscillator),
                     dbc(density.detector), dbc(density.filter), dbc(density.divider),
                     dbc(density.reference), dbc(density.total()));
    }
    // the spur run's density, the largest bin of each tenth of a decade
    std::fprintf(file, "# fractional spurs of the noiseless run, largest bin a tenth of a decade, dBc/Hz\n");
    const auto n = static_cast<double>(run.timing.size());
    const double bin = rate / n;
    const double normal = 2.0 / (rate * 3.0 * n / 8.0);
    for (int i = 0; i < 40; ++i) {
        const double from = band_low * std::pow(10.0, i / 10.0);
        const double to = band_low * std::pow(10.0, (i + 1) / 10.0);
        double largest = 0;
        for (std::size_t j = 1; j < spur.size(); ++j) {
            const double f = static_cast<double>(j) * bin;
            if (f >= from && f < to)
                largest = std::max(largest, normal * std::norm(spur[j]));
        }
        if (largest > 0)
            std::fprintf(file, "spur %.4e %.2f\n", std::sqrt(from * to), dbc(largest));
    }
    if (std::fclose(file) != 0)
        throw tonra::InputError(path + ": cannot write the spectrum");
}

int jitter(int argc, char** argv)
{
    const Arguments arguments = parse(argc, argv, {"length", "words", "spectrum"}, 2);
    const Parameters parameters = read_parameters(arguments.positional[0]);
    const NoiseData data = read_noise(arguments.positional[1]);
    const double length = arguments.options.count("length") != 0 ? arguments.number("length") : 100e-6;
    if (length < 1e-6 || length > 1e-3)
        throw UsageError("--length must lie from 1 us to 1 ms");
    const std::vector<double> words =
        arguments.options.count("words") != 0 ? word_list(arguments.option("words")) : jitter_words;
    const double rate = parameters.fref;

    RandomSources sources{ring_noise(data), detector_noise(data), divider_jitter(data), data.reference,
                          parameters.temperature, parameters.fref};

    // mismatch cases: the matched table at the fitted skew, then every seed at both signs of
    // the skew bound
    struct Case {
        int seed;
        double skew;
        std::array<double, units + 1> inl;
    };
    const auto& fitted = parameters.delay(8);
    const double fitted_skew = fitted.fbb - fitted.fba - 1.0 / parameters.divider_frequency;
    std::vector<Case> cases = {{0, fitted_skew, parameters.inl}};
    for (const auto& [seed, currents] : data.seeds)
        for (const double sign : {1.0, -1.0})
            cases.push_back({seed, sign * data.skew_bound, seed_inl(parameters.inl, currents)});

    struct WordResult {
        double nfrac;
        LockedRun run;
        LinearLoop loop;
        Densities random;
        std::vector<double> spur;  // variance of each case
        std::size_t worst_case;
        double total;
    };
    std::vector<WordResult> results;
    double unlocked_variance = 0;  // of the worst word with no lock
    int unlocked = 0;
    for (const double nfrac : words) {
        const std::string name = word_name(nfrac);
        Session session(parameters, nfrac);
        const Outcome outcome = cold_start(session, 4e-6, 0.5e-6);
        if (outcome.settle < 0) {
            // a word with no lock has no jitter; its figure is the attempt's own timing error,
            // printed so that the row fails on it while the other words still run
            const double timing = attempt_timing_rms(session);
            char word[32];
            std::snprintf(word, sizeof word, "%.4g", nfrac);
            std::printf("cold start at NFRAC %s did not settle: %s; jitter_%s_ps is the %.6g ps rms timing"
                        " error of its edges against the target over the %.6g us attempt\n",
                        word, outcome.failure.c_str(), name.c_str(), timing * 1e12, outcome.given_up * 1e6);
            print("jitter_" + name + "_ps", timing * 1e12);
            unlocked_variance = std::max(unlocked_variance, timing * timing);
            ++unlocked;
            continue;
        }
        WordResult result{nfrac, locked_run(session, length), {}, {}, {}, 0, 0};
        result.loop = loop_at(parameters, result.run, nfrac);
        result.random = integrated(sources, result.loop, result.run.output_frequency, band_low, band_high);
        const double period = 1.0 / result.run.output_frequency;
        for (const Case& item : cases) {
            const auto extra = interpolation_error(result.run.weights, item.inl, parameters.inl, item.skew,
                                                   fitted_skew, period);
            result.spur.push_back(band_variance(perturbed_spectrum(result.run, result.loop, extra, rate),
                                                result.run.timing.size(), rate, band_low, band_high));
        }
        result.worst_case = worst_index(result.spur);
        result.total = result.random.total() + result.spur[result.worst_case];
        print("jitter_" + name + "_ps", to_ps(result.total));
        print("jitter_spur_" + name + "_ps", to_ps(result.spur[result.worst_case]));
        print("jitter_random_estimate_" + name + "_ps", to_ps(result.random.total()));
        results.push_back(std::move(result));
    }

    print("jitter_unlocked_words", unlocked);
    if (results.empty()) {
        print("jitter_ps", to_ps(unlocked_variance));
        return 3;
    }

    std::vector<double> totals;
    for (const WordResult& result : results)
        totals.push_back(result.total);
    const WordResult& worst = results[worst_index(totals)];
    const Case& mismatch = cases[worst.worst_case];

    // the worst word and case again in the event model itself, not through the linear loop
    const Parameters mismatched = with_mismatch(parameters, mismatch.inl, mismatch.skew);
    const LockedRun check = locked_run(mismatched, worst.nfrac, length);
    const std::vector<std::complex<double>> check_spectrum = windowed_spectrum(check.timing);
    const double check_spur = band_variance(check_spectrum, check.timing.size(), rate, band_low, band_high);
    const double spur = std::max(check_spur, worst.spur[worst.worst_case]);
    const double total = worst.random.total() + spur;

    std::vector<double> phase;
    for (const double delay : check.timing)
        phase.push_back(2 * 3.14159265358979323846 * check.output_frequency * delay);
    const Line line = largest_line(phase, rate, band_low, band_high);

    // the free-running ring at 1 MHz from its own frequency, L = (2 pi f0)^2 S / 2
    const double offset = 2 * 3.14159265358979323846 * 1e6;
    const double free_timing = (sources.ring.white + sources.ring.flicker / 1e6) / (offset * offset);
    const double free_dbc = 10 * std::log10(
        std::pow(2 * 3.14159265358979323846 / sources.ring.period, 2) * free_timing / 2);

    if (arguments.options.count("spectrum") != 0)
        write_spectrum(arguments.option("spectrum"), sources, worst.loop, check, check_spectrum, rate,
                       "tonra-model jitter, corner " + parameters.corner + ", NFRAC " +
                           std::to_string(worst.nfrac) + ", seed " + std::to_string(mismatch.seed));

    RandomSources source_path = sources;
    source_path.ring.white = sources.ring.source_white;
    source_path.ring.flicker = sources.ring.source_flicker;
    const Densities through_source =
        integrated(source_path, worst.loop, worst.run.output_frequency, band_low, band_high);

    print("jitter_random_estimate_ps", to_ps(worst.random.total()));
    print("jitter_estimate_oscillator_ps", to_ps(worst.random.oscillator));
    print("jitter_estimate_oscillator_source_ps", to_ps(through_source.oscillator));
    print("jitter_estimate_detector_ps", to_ps(worst.random.detector));
    print("jitter_estimate_filter_ps", to_ps(worst.random.filter));
    print("jitter_estimate_divider_ps", to_ps(worst.random.divider));
    print("jitter_estimate_reference_ps", to_ps(worst.random.reference));
    print("jitter_spur_ps", to_ps(spur));
    print("jitter_spur_event_ps", to_ps(check_spur));
    print("jitter_spur_linear_ps", to_ps(worst.spur[worst.worst_case]));
    print("jitter_spur_matched_ps", to_ps(worst.spur[0]));
    print("jitter_worst_word", worst.nfrac);
    print("jitter_worst_seed", mismatch.seed);
    print("jitter_worst_skew_ps", mismatch.skew * 1e12);
    print("spur_largest_dbc", line.dbc);
    print("spur_largest_mhz", line.frequency / 1e6);
    print("vco_free_1mhz_estimate_dbc", free_dbc);
    print("vco_flicker_corner_mhz", sources.ring.flicker / sources.ring.white / 1e6);
    print("isf_rms_s_per_c", sources.ring.sensitivity_rms);
    print("isf_dc_ratio", std::fabs(sources.ring.sensitivity_dc) / sources.ring.sensitivity_rms);
    print("jitter_ps", to_ps(std::max(total, unlocked_variance)));
    return unlocked == 0 ? 0 : 3;
}

}  // namespace

int response(int argc, char** argv)
{
    const Arguments arguments = parse(argc, argv, {"nfrac", "band", "gain", "coarse", "vctrl"}, 1);
    const Parameters parameters = read_parameters(arguments.positional[0]);
    const double nfrac = checked_nfrac(arguments.number("nfrac"));
    const auto [band, gain, coarse, vctrl] = loop_point(arguments, parameters);

    const Oscillator oscillator(parameters);
    const LoopResponse loop = response_at(parameters, nfrac, band, gain, coarse, vctrl);
    print("bandwidth_mhz", loop.bandwidth / 1e6);
    print("phase_margin_deg", loop.phase_margin);
    print("kvco_ghz_per_v", std::fabs(oscillator.gain(band, coarse, vctrl)) / 1e9);
    return 0;
}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }
    const std::string command = argv[1];
    try {
        if (command == "figures")
            return figures(argc, argv);
        if (command == "run")
            return run(argc, argv);
        if (command == "step")
            return step(argc, argv);
        if (command == "response")
            return response(argc, argv);
        if (command == "compare")
            return compare_traces(argc, argv);
        if (command == "coarse")
            return coarse(argc, argv);
        if (command == "rest-cycles")
            return rest_cycles(argc, argv);
        if (command == "jitter")
            return jitter(argc, argv);
        if (fit::is_fit_command(command))
            return fit::fit_command(argc, argv);
        if (command == "help" || command == "--help") {
            std::fputs(usage, stdout);
            return 0;
        }
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "error: %s\n%s", error.what(), usage);
        return 2;
    } catch (const tonra::InputError& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 2;
    } catch (const std::invalid_argument& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
}

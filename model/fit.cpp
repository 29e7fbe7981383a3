#include "fit.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "compare.hpp"
#include "tonra/errors.hpp"
#include "tonra/inl.hpp"

namespace tonra::model::fit {

namespace {

std::string lower(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

double number(const std::string& word, const std::string& where)
{
    const char* start = word.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(start, &end);
    if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value) ||
        word.find_first_of("xX") != std::string::npos)
        throw InputError(where + ": '" + word + "' is not a number");
    return value;
}

int whole(const std::string& word, const std::string& where, int low, int high)
{
    const double value = number(word, where);
    if (value != std::floor(value) || value < low || value > high)
        throw InputError(where + ": '" + word + "' is not a whole number from " +
                         std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
}

// non-blank lines of a file, split into words, with their places for messages
struct Line {
    std::string where;
    std::vector<std::string> words;
};

std::vector<Line> read_lines(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError("cannot read " + path);
    std::vector<Line> lines;
    std::string text;
    int count = 0;
    while (std::getline(file, text)) {
        ++count;
        auto words = split(text);
        if (!words.empty())
            lines.push_back({path + ":" + std::to_string(count), std::move(words)});
    }
    if (file.bad())
        throw InputError("cannot read " + path);
    if (lines.empty())
        throw InputError(path + " is empty");
    return lines;
}

void expect_words(const Line& line, std::size_t count, const std::string& form)
{
    if (line.words.size() != count)
        throw InputError(line.where + ": expected '" + form + "', got " +
                         std::to_string(line.words.size()) + " words");
}

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::vector<const BandRow*> band_points(const std::vector<BandRow>& rows, int band)
{
    std::vector<const BandRow*> points;
    for (const auto& row : rows)
        if (row.band == band)
            points.push_back(&row);
    return points;
}

double between(double low, double high, double share)
{
    return low + share * (high - low);
}

// share of the way from a to b at which x lies, or a negative value when it lies outside
double share_of(double a, double b, double x)
{
    if ((x - a) * (x - b) > 0)
        return -1;
    return a == b ? 0 : (x - a) / (b - a);
}

}  // namespace

double spice_number(const std::string& word)
{
    std::size_t index = 0;
    if (index < word.size() && (word[index] == '+' || word[index] == '-'))
        ++index;
    int digits = 0;
    int points = 0;
    while (index < word.size() && (std::isdigit(static_cast<unsigned char>(word[index])) || word[index] == '.')) {
        if (word[index] == '.')
            ++points;
        else
            ++digits;
        ++index;
    }
    if (digits == 0 || points > 1)
        throw InputError("'" + word + "' is not a SPICE number");

    // an e with digits after it is an exponent, otherwise a unit letter
    if (index + 1 < word.size() && (word[index] == 'e' || word[index] == 'E')) {
        std::size_t after = index + 1;
        if (word[after] == '+' || word[after] == '-')
            ++after;
        if (after < word.size() && std::isdigit(static_cast<unsigned char>(word[after]))) {
            while (after < word.size() && std::isdigit(static_cast<unsigned char>(word[after])))
                ++after;
            index = after;
        }
    }
    const double value = number(word.substr(0, index), "'" + word + "'");

    const std::string suffix = lower(word.substr(index));
    for (const char letter : suffix)
        if (!std::isalpha(static_cast<unsigned char>(letter)))
            throw InputError("'" + word + "' is not a SPICE number");
    if (suffix.compare(0, 3, "meg") == 0)
        return value * 1e6;
    static const std::map<char, double> scales = {{'t', 1e12}, {'g', 1e9}, {'k', 1e3}, {'m', 1e-3},
                                                  {'u', 1e-6}, {'n', 1e-9}, {'p', 1e-12}, {'f', 1e-15}};
    if (suffix.empty())
        return value;
    const auto found = scales.find(suffix[0]);
    return found == scales.end() ? value : value * found->second;
}

double netlist_value(const std::string& path, const std::string& subckt, const std::string& name,
                     double scale)
{
    const std::string element = lower(name);
    if (element.empty() || (element[0] != 'r' && element[0] != 'c'))
        throw std::invalid_argument("'" + name + "' is not a resistor or capacitor");
    const std::string scale_name = element[0] == 'r' ? "res_scale" : "cap_scale";

    std::ifstream file(path);
    if (!file)
        throw InputError("cannot read " + path);
    std::string text;
    int count = 0;
    bool inside = false;
    bool found = false;
    double value = 0;
    while (std::getline(file, text)) {
        ++count;
        const auto words = split(text);
        if (words.empty())
            continue;
        const std::string first = lower(words[0]);
        if (first == ".subckt" && words.size() > 1 && lower(words[1]) == lower(subckt)) {
            inside = true;
            continue;
        }
        if (first == ".ends")
            inside = false;
        if (!inside || first != element)
            continue;

        const std::string where = path + ":" + std::to_string(count);
        if (found)
            throw InputError(where + ": " + name + " is given twice in " + subckt);
        if (words.size() < 4)
            throw InputError(where + ": " + name + " has no value");
        std::string expression = words[3];
        if (expression.size() < 2 || expression.front() != '{' || expression.back() != '}')
            throw InputError(where + ": " + name + " is not written as {value*" + scale_name + "}");
        expression = expression.substr(1, expression.size() - 2);
        const auto star = expression.find('*');
        if (star == std::string::npos || lower(expression.substr(star + 1)) != scale_name)
            throw InputError(where + ": " + name + " is not written as {value*" + scale_name + "}");
        try {
            value = spice_number(expression.substr(0, star)) * scale;
        } catch (const InputError& error) {
            throw InputError(where + ": " + error.what());
        }
        found = true;
    }
    if (!found)
        throw InputError("no " + name + " in subcircuit " + subckt + " of " + path);
    return value;
}

std::vector<BandRow> read_bands(const std::string& path)
{
    std::vector<BandRow> rows;
    for (const auto& line : read_lines(path)) {
        expect_words(line, 4, "band vctrl freq vs");
        BandRow row;
        row.band = whole(line.words[0], line.where, 0, 15);
        row.vctrl = number(line.words[1], line.where);
        row.frequency = number(line.words[2], line.where);
        row.vs = number(line.words[3], line.where);
        row.vctrl_text = line.words[1];
        row.frequency_text = line.words[2];
        if (!(row.frequency > 0))
            throw InputError(line.where + ": the frequency must be positive");
        const auto before = band_points(rows, row.band);
        if (!before.empty() && !(row.vctrl > before.back()->vctrl))
            throw InputError(line.where + ": vctrl must rise within band " + line.words[0]);
        rows.push_back(row);
    }
    return rows;
}

std::vector<double> read_transfer(const std::string& path)
{
    std::vector<double> currents;
    for (const auto& line : read_lines(path)) {
        expect_words(line, 1, "current");
        currents.push_back(number(line.words[0], line.where));
    }
    if (currents.size() != 17)
        throw InputError(path + " holds " + std::to_string(currents.size()) +
                         " codes, expected 17 (weights 0 to 16)");
    return currents;
}

DcCodes read_dc(const std::string& path)
{
    DcCodes dc;
    std::set<std::string> seen;
    for (const auto& line : read_lines(path)) {
        const std::string& key = line.words[0];
        std::string label = key;
        if (key == "gain") {
            expect_words(line, 6, "gain code sink source up down");
            const int code = whole(line.words[1], line.where, 0, 7);
            auto& gain = dc.gain[static_cast<std::size_t>(code)];
            gain.sink = number(line.words[2], line.where);
            gain.source = number(line.words[3], line.where);
            gain.up = number(line.words[4], line.where);
            gain.down = number(line.words[5], line.where);
            label += " " + std::to_string(code);
        } else if (key == "vpre") {
            expect_words(line, 2, "vpre volts");
            dc.vpre = number(line.words[1], line.where);
        } else if (key == "parked" || key == "preset") {
            expect_words(line, 3, key + " a b");
            auto& pair = key == "parked" ? dc.parked : dc.preset;
            pair[0] = number(line.words[1], line.where);
            pair[1] = number(line.words[2], line.where);
        } else {
            throw InputError(line.where + ": unknown line '" + key + "'");
        }
        if (!seen.insert(label).second)
            throw InputError(line.where + ": '" + label + "' is given twice");
    }
    for (int code = 0; code < 8; ++code)
        if (seen.count("gain " + std::to_string(code)) == 0)
            throw InputError(path + ": no line for gain code " + std::to_string(code));
    for (const char* key : {"vpre", "parked", "preset"})
        if (seen.count(key) == 0)
            throw InputError(path + ": no " + key + " line");
    return dc;
}

std::vector<DividerRow> read_divider(const std::string& path)
{
    std::vector<DividerRow> rows;
    std::set<int> seen;
    for (const auto& line : read_lines(path)) {
        expect_words(line, 4, "modulus fba fba+fbb fba+fbc");
        DividerRow row;
        row.modulus = whole(line.words[0], line.where, 8, 10);
        row.fba = number(line.words[1], line.where);
        for (std::size_t k = 0; k < 3; ++k) {
            number(line.words[k + 1], line.where);
            row.text[k] = line.words[k + 1];
        }
        if (!seen.insert(row.modulus).second)
            throw InputError(line.where + ": modulus " + line.words[0] + " is given twice");
        rows.push_back(row);
    }
    if (seen.size() != 3)
        throw InputError(path + ": expected moduli 8, 9 and 10");
    return rows;
}

Preset preset_in_band(const std::vector<BandRow>& rows, int band, double target)
{
    const auto points = band_points(rows, band);
    if (points.size() < 2)
        throw InputError("band " + std::to_string(band) + " has fewer than two points");
    for (std::size_t i = 0; i + 1 < points.size(); ++i) {
        const BandRow& a = *points[i];
        const BandRow& b = *points[i + 1];
        const double share = share_of(a.frequency, b.frequency, target);
        if (share >= 0)
            return {band, between(a.vctrl, b.vctrl, share), between(a.vs, b.vs, share)};
    }
    throw MeasureError("band " + std::to_string(band) + " does not reach " + format("%.6e", target) +
                       " Hz inside the usable window");
}

RingLock ring_lock(const std::vector<BandRow>& rows, int band, double vctrl, double frequency, double target)
{
    if (!(frequency > 0) || !(target > 0))
        throw InputError("the ring's frequency and the target must be positive");
    const auto points = band_points(rows, band);
    if (points.size() < 2)
        throw InputError("band " + std::to_string(band) + " has fewer than two points");
    for (std::size_t i = 0; i + 1 < points.size(); ++i) {
        const BandRow& a = *points[i];
        const BandRow& b = *points[i + 1];
        const double share = share_of(a.vctrl, b.vctrl, vctrl);
        if (share < 0)
            continue;
        RingLock lock;
        lock.kvco = (b.frequency - a.frequency) / (b.vctrl - a.vctrl);
        if (!(lock.kvco < 0))
            throw MeasureError("band " + std::to_string(band) + " does not fall with vctrl at " +
                               format("%.4f", vctrl) + " V");
        lock.offset = frequency - between(a.frequency, b.frequency, share);
        lock.vctrl = preset_in_band(rows, band, target - lock.offset).vctrl;
        return lock;
    }
    throw MeasureError("band " + std::to_string(band) + " has no points around " + format("%.4f", vctrl) + " V");
}

Preset nearest_band(const std::vector<BandRow>& rows, double vpre, double target)
{
    int best = -1;
    double best_frequency = 0;
    for (int band = 0; band < 16; ++band) {
        const auto points = band_points(rows, band);
        for (std::size_t i = 0; i + 1 < points.size(); ++i) {
            const BandRow& a = *points[i];
            const BandRow& b = *points[i + 1];
            const double share = share_of(a.vctrl, b.vctrl, vpre);
            if (share < 0)
                continue;
            const double frequency = between(a.frequency, b.frequency, share);
            if (best < 0 || std::fabs(frequency - target) < std::fabs(best_frequency - target)) {
                best = band;
                best_frequency = frequency;
            }
            break;
        }
    }
    if (best < 0)
        throw MeasureError("no band holds vpre " + format("%.4f", vpre) + " V inside its points");
    return preset_in_band(rows, best, target);
}

DetectorFit fit_detector(const std::vector<double>& currents, const DcCodes& dc, double fref,
                         double target)
{
    if (currents.size() != 17)
        throw InputError("the transfer needs 17 codes");
    const Linearity linearity = endpoint_linearity(currents);
    if (linearity.lsb >= 0)
        throw MeasureError("the detector's current rises with the weight, so its sign is wrong");
    const double reference_tail = dc.gain[3].source - dc.gain[3].sink;
    if (!(reference_tail > 0))
        throw MeasureError("the detector gives no current at gain code 3");

    DetectorFit fit;
    fit.current = -linearity.lsb * 8 * (1 / fref) / (1 / target);
    for (std::size_t code = 0; code < 8; ++code)
        fit.gain_ratio[code] = (dc.gain[code].source - dc.gain[code].sink) / reference_tail;
    fit.offset = (currents.front() + currents.back()) / 2;
    fit.inl = linearity.inl;
    fit.parked = (dc.parked[0] + dc.parked[1]) / 2;
    fit.preset_resistance = (dc.preset[1] - dc.preset[0]) / 10e-6;
    return fit;
}

std::string pwl_table(const std::vector<BandRow>& rows, int band, double target)
{
    const auto points = band_points(rows, band);
    if (points.size() < 2)
        throw InputError("band " + std::to_string(band) + " has fewer than two points");
    std::string table;
    for (const BandRow* point : points)
        table += ", " + point->vctrl_text + ", " + format("%.6e", point->frequency - target);
    return table;
}

double fba_cycles(const std::vector<DividerRow>& rows, double target)
{
    for (const auto& row : rows)
        if (row.modulus == 8)
            return row.fba * target;
    throw InputError("no divider delay for modulus 8");
}

double correction_percent(const std::string& trace_path, long cycles, long baseline)
{
    if (cycles < 2)
        throw std::invalid_argument("the correction needs at least two cycles");
    if (baseline < 0)
        throw std::invalid_argument("the baseline must not be negative");
    const TracePoint* first = nullptr;
    const TracePoint* last = nullptr;
    const auto trace = read_trace(trace_path);
    double level = 0;
    long before = 0;
    for (const auto& point : trace) {
        if (point.cycle < baseline) {
            level += point.error;
            ++before;
        }
        if (point.cycle == baseline)
            first = &point;
        if (point.cycle == baseline + cycles - 1)
            last = &point;
    }
    if (before != baseline)
        throw InputError(trace_path + ": the baseline needs cycles 0 to " + std::to_string(baseline - 1));
    if (first == nullptr || last == nullptr)
        throw InputError(trace_path + ": no cycle " + std::to_string(baseline) + " or " +
                         std::to_string(baseline + cycles - 1));
    if (baseline > 0)
        level /= static_cast<double>(baseline);
    const double step = first->error - level;
    if (step == 0)
        throw MeasureError(trace_path + ": no phase error at cycle " + std::to_string(baseline));
    return 100 * (first->error - last->error) / step;
}

std::vector<GateRun> read_gate_runs(const std::string& path)
{
    std::vector<GateRun> runs;
    for (const auto& line : read_lines(path)) {
        if (line.words.front().front() == '#')
            continue;
        expect_words(line, 7, "run start early_s early_v late_s late_v frequency_hz");
        if (line.words[0] != "run")
            throw InputError(line.where + ": expected a 'run' line, got '" + line.words[0] + "'");
        GateRun run;
        run.start = number(line.words[1], line.where);
        run.early_time = number(line.words[2], line.where);
        run.early_level = number(line.words[3], line.where);
        run.late_time = number(line.words[4], line.where);
        run.late_level = number(line.words[5], line.where);
        run.frequency = number(line.words[6], line.where);
        if (!(run.late_time > run.early_time) || !(run.early_time > 0))
            throw InputError(line.where + ": the late window must come after the early one, both after 0");
        if (!(run.frequency > 0))
            throw InputError(line.where + ": the frequency must be positive");
        // a start that did not take leaves gfix on the other side of vbpv
        if (run.start == 0 || run.early_level * run.start <= 0 || run.late_level * run.start <= 0)
            throw InputError(line.where + ": gfix is not on the side of vbpv at which the run started");
        runs.push_back(run);
    }
    if (runs.size() < 2)
        throw InputError(path + ": the gate filter needs two runs or more");
    return runs;
}

namespace {

// slope and value at zero of the least-squares line through (x, y)
std::pair<double, double> line_through(const std::vector<double>& x, const std::vector<double>& y)
{
    const auto n = static_cast<double>(x.size());
    double mean_x = 0;
    double mean_y = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        mean_x += x[i] / n;
        mean_y += y[i] / n;
    }
    double sxx = 0;
    double sxy = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        sxx += (x[i] - mean_x) * (x[i] - mean_x);
        sxy += (x[i] - mean_x) * (y[i] - mean_y);
    }
    const double slope = sxy / sxx;
    return {slope, mean_y - slope * mean_x};
}

}  // namespace

GateFilter fit_gate_filter(const std::vector<GateRun>& runs)
{
    if (runs.size() < 2)
        throw InputError("the gate filter needs two runs or more");
    std::vector<double> level;
    std::vector<double> slope;
    std::vector<double> late;
    std::vector<double> frequency;
    bool above = false;
    bool below = false;
    for (const GateRun& run : runs) {
        level.push_back((run.early_level + run.late_level) / 2);
        slope.push_back((run.late_level - run.early_level) / (run.late_time - run.early_time));
        late.push_back(run.late_level);
        frequency.push_back(run.frequency);
        above = above || run.start > 0;
        below = below || run.start < 0;
    }
    if (!above || !below)
        throw InputError("the gate filter needs runs started above and below vbpv");

    // dv/dt = (offset - v) / tau
    const auto [rate, rate_at_zero] = line_through(level, slope);
    if (!(rate < 0) || !std::isfinite(rate))
        throw MeasureError("gfix does not settle toward a level: its slope rises with its level");
    GateFilter fit;
    fit.tau = -1 / rate;
    fit.offset = rate_at_zero * fit.tau;

    const auto [per_volt, at_vbpv] = line_through(late, frequency);
    if (!(at_vbpv > 0))
        throw MeasureError("no ring frequency at gfix = vbpv");
    fit.gain = per_volt / at_vbpv;
    fit.step = -fit.gain * fit.offset;
    if (std::fabs(fit.step) > 0.05)
        throw MeasureError("a gate filter step of " + format("%.4g", fit.step * 100) +
                           " % of frequency, beyond the 5 % that the model takes");
    return fit;
}

double gate_time_constant(double resistance, double capacitance)
{
    if (!(resistance > 0) || !(capacitance > 0) || !std::isfinite(resistance * capacitance))
        throw std::invalid_argument("the gate filter needs a positive resistance and capacitance");
    return 1.33 * resistance * capacitance;
}

double gate_settled_offset(double early_time, double early_level, double late_time,
                           double late_level, double tau)
{
    if (!std::isfinite(early_time + early_level + late_time + late_level + tau))
        throw std::invalid_argument("the gate filter's levels and times must be numbers");
    if (!(late_time > early_time))
        throw std::invalid_argument("the late level must come after the early one");
    if (!(tau > 0))
        throw std::invalid_argument("the gate filter's time constant must be positive");
    const double offset =
        early_level + (late_level - early_level) / (late_time - early_time) * tau;
    if (std::fabs(offset) > 10e-3)
        throw MeasureError("gfix heads for " + format("%.4g", offset * 1e3) +
                           " mV from vbpv, not a leakage offset");
    return offset;
}

namespace {

struct Options {
    std::vector<std::string> positional;
    std::map<std::string, std::string> named;

    const std::string& text(const std::string& name) const
    {
        const auto found = named.find(name);
        if (found == named.end())
            throw std::invalid_argument("option --" + name + " is needed");
        return found->second;
    }

    double value(const std::string& name) const { return number(text(name), "--" + name); }

    // a number passed on to the parameter file as written
    const std::string& verbatim(const std::string& name) const
    {
        value(name);
        return text(name);
    }
};

Options parse(int argc, char** argv, const std::set<std::string>& allowed, std::size_t count)
{
    Options options;
    for (int index = 2; index < argc; ++index) {
        const std::string word = argv[index];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            const std::string name = word.substr(2);
            if (allowed.count(name) == 0)
                throw std::invalid_argument("unknown option " + word);
            if (index + 1 >= argc)
                throw std::invalid_argument("option " + word + " needs a value");
            if (!options.named.emplace(name, argv[++index]).second)
                throw std::invalid_argument("option " + word + " is given twice");
        } else {
            options.positional.push_back(word);
        }
    }
    if (options.positional.size() != count)
        throw std::invalid_argument("expected " + std::to_string(count) + " arguments, got " +
                                    std::to_string(options.positional.size()));
    return options;
}

void line(std::string& text, const std::string& words)
{
    text += words + "\n";
}

int fit_params(int argc, char** argv)
{
    const Options options = parse(argc, argv,
                                  {"bands", "transfer", "dc", "divider", "resistance", "c1", "c2",
                                   "target", "out", "comment", "corner", "vdd", "temp", "fref",
                                   "vs-pole", "vco-start", "window-low", "window-high", "div-ghz",
                                   "fitted-bands"},
                                  0);
    const std::string& corner = options.text("corner");
    if (corner.empty() || corner.find_first_of(" \t\n") != std::string::npos)
        throw std::invalid_argument("--corner must be one word");
    const double fref = options.value("fref");
    const double target = options.value("target");
    if (!(fref > 0) || !(target > 0))
        throw std::invalid_argument("--fref and --target must be positive");

    const double resistance = options.value("resistance");
    const double c1 = options.value("c1");
    const double c2 = options.value("c2");
    if (!(resistance > 0) || !(c1 > 0) || !(c2 > 0))
        throw std::invalid_argument("--resistance, --c1 and --c2 must be positive");

    // --fitted-bands LOW:HIGH takes a table of those bands alone
    int fitted_low = 0;
    int fitted_high = 15;
    const bool partial = options.named.count("fitted-bands") != 0;
    if (partial) {
        const std::string& range = options.text("fitted-bands");
        const auto colon = range.find(':');
        if (colon == std::string::npos)
            throw std::invalid_argument("--fitted-bands takes LOW:HIGH");
        fitted_low = whole(range.substr(0, colon), "--fitted-bands", 0, 15);
        fitted_high = whole(range.substr(colon + 1), "--fitted-bands", fitted_low, 15);
    }
    const auto bands = read_bands(options.text("bands"));
    for (int band = 0; band < 16; ++band) {
        const std::size_t points = band_points(bands, band).size();
        const bool fitted = band >= fitted_low && band <= fitted_high;
        if (fitted && points < 2)
            throw InputError(options.text("bands") + ": band " + std::to_string(band) +
                             " has fewer than two points");
        if (!fitted && points != 0)
            throw InputError(options.text("bands") + ": band " + std::to_string(band) +
                             " lies outside --fitted-bands");
    }
    const DcCodes dc = read_dc(options.text("dc"));
    const DetectorFit detector = fit_detector(read_transfer(options.text("transfer")), dc, fref, target);
    const auto divider = read_divider(options.text("divider"));

    std::string text;
    line(text, "# " + options.text("comment"));
    line(text, "corner " + corner);
    line(text, "vdd " + options.verbatim("vdd"));
    line(text, "temp " + options.verbatim("temp"));
    line(text, "fref " + options.verbatim("fref"));
    line(text, "filter " + format("%.6e", resistance) + " " + format("%.6e", c1) + " " +
                   format("%.6e", c2));
    for (const auto& row : bands)
        line(text, "band " + std::to_string(row.band) + " " + row.vctrl_text + " " + row.frequency_text);
    if (partial)
        line(text, "fitted_bands " + std::to_string(fitted_low) + " " + std::to_string(fitted_high));
    line(text, "vs_pole " + options.verbatim("vs-pole"));
    line(text, "vco_start " + options.verbatim("vco-start"));
    line(text, "window " + options.verbatim("window-low") + " " + options.verbatim("window-high"));

    line(text, "pd_current " + format("%.6e", detector.current));
    for (std::size_t code = 0; code < 8; ++code)
        line(text, "pd_gain_ratio " + std::to_string(code) + " " + format("%.5f", detector.gain_ratio[code]));
    line(text, "pd_offset " + format("%.6e", detector.offset));
    for (std::size_t code = 0; code < detector.inl.size(); ++code)
        line(text, "pd_inl " + std::to_string(code) + " " + format("%.4f", detector.inl[code]));
    line(text, "pd_parked " + format("%.6e", detector.parked));
    line(text, "preset_r " + format("%.2f", detector.preset_resistance));
    line(text, "vpre " + format("%.5f", dc.vpre));
    for (std::size_t code = 0; code < 8; ++code)
        line(text, "cal_step " + std::to_string(code) + " " + format("%.5f", dc.gain[code].up) + " " +
                       format("%.5f", dc.gain[code].down));

    for (const auto& row : divider)
        line(text, "div_delay " + std::to_string(row.modulus) + " " + row.text[0] + " " + row.text[1] +
                       " " + row.text[2]);
    line(text, "fcnt_divide 2");
    line(text, "div_frequency " + format("%.6e", options.value("div-ghz") * 1e9));

    // written whole, so a failed fit leaves no partial file behind
    const std::string& path = options.text("out");
    std::ofstream out(path);
    out << text;
    out.close();
    if (!out)
        throw InputError("cannot write " + path);
    return 0;
}

int preset(int argc, char** argv)
{
    const Options options = parse(argc, argv, {"bands", "target", "band", "nearest"}, 0);
    const auto rows = read_bands(options.text("bands"));
    const double target = options.value("target");
    const bool nearest = options.named.count("nearest") != 0;
    if (nearest == (options.named.count("band") != 0))
        throw std::invalid_argument("give exactly one of --band and --nearest");
    const Preset point = nearest ? nearest_band(rows, options.value("nearest"), target)
                                 : preset_in_band(rows, whole(options.text("band"), "--band", 0, 15),
                                                  target);
    std::printf("band = %d\nvctrl = %.4f\nvs = %.4f\n", point.band, point.vctrl, point.vs);
    return 0;
}

int ring_lock_command(int argc, char** argv)
{
    const Options options = parse(argc, argv, {"bands", "band", "vctrl", "hz", "target"}, 0);
    const RingLock lock = ring_lock(read_bands(options.text("bands")),
                                    whole(options.text("band"), "--band", 0, 15), options.value("vctrl"),
                                    options.value("hz"), options.value("target"));
    std::printf("offset_hz = %.6e\nkvco_hz_per_v = %.6e\nvctrl = %.6f\n", lock.offset, lock.kvco, lock.vctrl);
    return 0;
}

int netlist_command(int argc, char** argv)
{
    const Options options = parse(argc, argv, {"scale"}, 3);
    std::printf("value = %.6e\n", netlist_value(options.positional[0], options.positional[1],
                                                options.positional[2], options.value("scale")));
    return 0;
}

int pwl_command(int argc, char** argv)
{
    const Options options = parse(argc, argv, {"bands", "band", "target"}, 0);
    std::printf("%s\n", pwl_table(read_bands(options.text("bands")),
                                  whole(options.text("band"), "--band", 0, 15), options.value("target"))
                            .c_str());
    return 0;
}

int fba_command(int argc, char** argv)
{
    const Options options = parse(argc, argv, {"divider", "target"}, 0);
    std::printf("fba_cycles = %.6f\n", fba_cycles(read_divider(options.text("divider")), options.value("target")));
    return 0;
}

int correction_command(int argc, char** argv)
{
    const Options options = parse(argc, argv, {"cycles", "baseline"}, 1);
    const double cycles = options.value("cycles");
    if (cycles != std::floor(cycles) || cycles < 2 || cycles > 1e6)
        throw std::invalid_argument("--cycles must be a whole number from 2 on");
    const long baseline =
        options.named.count("baseline") != 0 ? whole(options.text("baseline"), "--baseline", 1, 1000000) : 0;
    std::printf("correction_pct = %.2f\n",
                correction_percent(options.positional[0], static_cast<long>(cycles), baseline));
    return 0;
}

int gate_start_command(int argc, char** argv)
{
    const Options options =
        parse(argc, argv, {"early-s", "early-v", "late-s", "late-v", "resistance", "capacitance"}, 0);
    const double tau = gate_time_constant(options.value("resistance"), options.value("capacitance"));
    const double offset = gate_settled_offset(options.value("early-s"), options.value("early-v"),
                                              options.value("late-s"), options.value("late-v"), tau);
    std::printf("gate_tau_s = %.6e\ngate_offset_v = %.6e\ngate_shift_v = %.6e\n", tau, offset,
                offset - options.value("early-v"));
    return 0;
}

int gate_command(int argc, char** argv)
{
    const Options options = parse(argc, argv, {}, 1);
    const GateFilter fit = fit_gate_filter(read_gate_runs(options.positional[0]));
    std::printf("gate_step = %.6e\ngate_tau_s = %.6e\ngate_offset_v = %.6e\ngate_gain_per_v = %.6e\n",
                fit.step, fit.tau, fit.offset, fit.gain);
    return 0;
}

}  // namespace

bool is_fit_command(const std::string& command)
{
    return command == "fit-params" || command == "preset" || command == "netlist-value" ||
           command == "pwl-table" || command == "fba-cycles" || command == "correction" ||
           command == "ring-lock" || command == "gate-filter" || command == "gate-start";
}

int fit_command(int argc, char** argv)
{
    const std::string command = argc > 1 ? argv[1] : "";
    if (command == "fit-params")
        return fit_params(argc, argv);
    if (command == "preset")
        return preset(argc, argv);
    if (command == "ring-lock")
        return ring_lock_command(argc, argv);
    if (command == "netlist-value")
        return netlist_command(argc, argv);
    if (command == "pwl-table")
        return pwl_command(argc, argv);
    if (command == "fba-cycles")
        return fba_command(argc, argv);
    if (command == "correction")
        return correction_command(argc, argv);
    if (command == "gate-filter")
        return gate_command(argc, argv);
    if (command == "gate-start")
        return gate_start_command(argc, argv);
    throw std::invalid_argument("unknown command '" + command + "'");
}

}  // namespace tonra::model::fit

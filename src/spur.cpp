#include "tonra/spur.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

#include "tonra/errors.hpp"

namespace tonra {

namespace {

constexpr double pi = 3.14159265358979323846;

using Row = std::vector<double>;

// least squares by the normal equations; the callers keep their regressors near unity
Row least_squares(const std::vector<Row>& rows, const Row& y)
{
    const std::size_t n = rows.front().size();
    std::vector<Row> a(n, Row(n + 1, 0.0));
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const Row& row = rows[k];
        for (std::size_t i = 0; i < n; ++i) {
            for (std::size_t j = i; j < n; ++j)
                a[i][j] += row[i] * row[j];
            a[i][n] += row[i] * y[k];
        }
    }
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t j = 0; j < i; ++j)
            a[i][j] = a[j][i];

    for (std::size_t column = 0; column < n; ++column) {
        std::size_t pivot = column;
        for (std::size_t i = column + 1; i < n; ++i)
            if (std::fabs(a[i][column]) > std::fabs(a[pivot][column]))
                pivot = i;
        if (!(std::fabs(a[pivot][column]) > 1e-12 * std::fabs(a[0][0])))
            throw MeasureError("the fit is singular: too few or badly spread samples");
        std::swap(a[column], a[pivot]);
        for (std::size_t i = 0; i < n; ++i) {
            if (i == column)
                continue;
            const double factor = a[i][column] / a[column][column];
            for (std::size_t j = column; j <= n; ++j)
                a[i][j] -= factor * a[column][j];
        }
    }
    Row solution(n);
    for (std::size_t i = 0; i < n; ++i)
        solution[i] = a[i][n] / a[i][i];
    return solution;
}

int whole_periods(double fref, double from, double to)
{
    if (!(fref > 0))
        throw MeasureError("the reference frequency must be positive");
    const double periods = (to - from) * fref;
    const double rounded = std::round(periods);
    if (!(rounded >= 1) || std::fabs(periods - rounded) > 1e-3)
        throw MeasureError("the window holds " + std::to_string(periods) +
                           " reference periods, not a whole number");
    return static_cast<int>(rounded);
}

// Lines fref / period apart are resolved, and orthogonal to each other, only over a whole
// number of patterns; a least-squares fit of lines that the window does not resolve returns
// their vector sum.
int whole_patterns(double fref, double from, double to, int period)
{
    const int cycles = whole_periods(fref, from, to);
    if (period < 1)
        throw MeasureError("the pattern must last at least one reference period");
    if (cycles % period != 0)
        throw MeasureError("the window holds " + std::to_string(cycles) + " reference periods, not a whole number of " +
                           std::to_string(period) + "-cycle patterns, so lines " +
                           std::to_string(fref / period * 1e-6) + " MHz apart are not resolved");
    return cycles;
}

Tone tone(double sine, double cosine)
{
    return {sine, cosine, std::hypot(sine, cosine)};
}

// a cubic in x, which takes out the loop's settling and any drift, then sine and cosine of tau
// at every line k fref / period for k = 1 to 2 period
constexpr std::size_t first_line = 4;

Row regressors(double x, double tau, double fref, int period)
{
    Row row{1.0, x, x * x, x * x * x};
    for (int k = 1; k <= 2 * period; ++k) {
        const double w = 2 * pi * fref * k / period;
        row.push_back(std::sin(w * tau));
        row.push_back(std::cos(w * tau));
    }
    return row;
}

Tone line_tone(const Row& c, int k, double scale)
{
    const std::size_t at = first_line + 2 * static_cast<std::size_t>(k - 1);
    return tone(scale * c[at], scale * c[at + 1]);
}

// the largest line other than those at fref and 2 fref, from fref / 2 up: the lines below lie
// within the loop's reach, and the cubic shares the window with them
Line other_line(const Row& c, double fref, int period, double scale)
{
    Line other{0.0, {0.0, 0.0, 0.0}};
    for (int k = (period + 1) / 2; k <= 2 * period; ++k) {
        if (k == period || k == 2 * period)
            continue;
        const Tone candidate = line_tone(c, k, scale);
        if (candidate.amplitude > other.tone.amplitude)
            other = {fref * k / period, candidate};
    }
    return other;
}

double residual_rms(const std::vector<Row>& rows, const Row& y, const Row& c)
{
    double squares = 0;
    for (std::size_t k = 0; k < rows.size(); ++k) {
        double fitted = 0;
        for (std::size_t i = 0; i < c.size(); ++i)
            fitted += c[i] * rows[k][i];
        squares += (y[k] - fitted) * (y[k] - fitted);
    }
    return std::sqrt(squares / static_cast<double>(rows.size()));
}

bool parse_number(const std::string& word, double& value)
{
    char* end = nullptr;
    errno = 0;
    value = std::strtod(word.c_str(), &end);
    return end != word.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

// data lines of a text table, each split into words; # starts a comment line
std::vector<std::vector<std::string>> read_lines(const std::string& path, std::size_t fields,
                                                 std::vector<int>& numbers)
{
    std::ifstream file(path);
    if (!file)
        throw InputError("cannot read " + path);
    std::vector<std::vector<std::string>> lines;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::vector<std::string> words;
        std::string word;
        while (stream >> word)
            words.push_back(word);
        if (words.empty() || words[0][0] == '#')
            continue;
        if (words.size() != fields)
            throw InputError(path + ":" + std::to_string(line_number) + ": expected " +
                             std::to_string(fields) + " fields, got " + std::to_string(words.size()));
        lines.push_back(words);
        numbers.push_back(line_number);
    }
    if (file.bad())
        throw InputError("cannot read " + path);
    if (lines.empty())
        throw InputError(path + " holds no data");
    return lines;
}

// frequency against vctrl of one band: hz = c0 + c1 d + c2 d^2 with d = vctrl - vpre
struct Curve {
    int band;
    double c0;
    double c1;
    double c2;
    double hz(double vctrl, double vpre) const
    {
        const double d = vctrl - vpre;
        return c0 + c1 * d + c2 * d * d;
    }
};

std::vector<Curve> band_curves(const LockInputs& inputs)
{
    std::map<int, std::vector<BandPoint>> bands;
    for (const BandPoint& point : inputs.points)
        bands[point.band].push_back(point);
    std::vector<Curve> curves;
    for (const auto& [band, points] : bands) {
        if (points.size() < 3)
            throw MeasureError("band " + std::to_string(band) + " has fewer than three points");
        std::vector<Row> rows;
        Row y;
        for (const BandPoint& point : points) {
            const double d = (point.vctrl - inputs.vpre) / 0.1;
            rows.push_back({1.0, d, d * d});
            y.push_back(point.hz * 1e-9);
        }
        const Row c = least_squares(rows, y);
        curves.push_back({band, c[0] * 1e9, c[1] * 1e10, c[2] * 1e11});
    }
    for (std::size_t i = 1; i < curves.size(); ++i)
        if (curves[i].band != curves[i - 1].band + 1)
            throw MeasureError("bands " + std::to_string(curves[i - 1].band) + " and " +
                               std::to_string(curves[i].band) + " are not adjacent");
    return curves;
}

// vctrl of the target in one band, the root nearest vpre
double solve_vctrl(const Curve& curve, double vpre, double target)
{
    const double a = curve.c2;
    const double b = curve.c1;
    const double c = curve.c0 - target;
    double d = 0;
    if (std::fabs(a) * std::fabs(c) < 1e-12 * b * b) {
        d = -c / b;
    } else {
        const double discriminant = b * b - 4 * a * c;
        if (discriminant < 0)
            return std::numeric_limits<double>::quiet_NaN();
        const double q = -0.5 * (b + std::copysign(std::sqrt(discriminant), b));
        const double first = q / a;
        const double second = c / q;
        d = std::fabs(first) < std::fabs(second) ? first : second;
    }
    return vpre + d;
}

struct CodeChoice {
    double difference;
    double wanted;
    int code;
    bool out_of_range;
};

// D counts half periods of the ring over each window, as the logic does
CodeChoice choose_code(const LockInputs& inputs, const Curve& curve, double nfrac)
{
    const double difference = 2 * (curve.hz(inputs.down, inputs.vpre) - curve.hz(inputs.up, inputs.vpre)) *
                              inputs.calibration.window / inputs.fref;
    if (!(difference > 0))
        throw MeasureError("band " + std::to_string(curve.band) +
                           " counts no faster at the lower calibration step");
    const double wanted = 3 + std::log(inputs.calibration.design * nfrac / difference) /
                                  std::log(inputs.calibration.ratio);
    const long code = std::lround(wanted);
    return {difference, wanted, static_cast<int>(std::clamp(code, 0L, 7L)), code < 0 || code > 7};
}

double current_ratio(const LockInputs& inputs, int code)
{
    if (inputs.code_currents.size() != 8)
        throw MeasureError("the detector current is needed at all 8 gain codes");
    return std::fabs(inputs.code_currents[static_cast<std::size_t>(code)]) / std::fabs(inputs.code_currents[3]);
}

}  // namespace

EdgeSpurs edge_spurs(const Samples& rising, double fref, double from, double to, int period)
{
    const int periods = whole_patterns(fref, from, to, period);
    Samples edges;
    for (const double at : rising)
        if (at >= from && at <= to)
            edges.push_back(at);
    const std::size_t unknowns = first_line + 4 * static_cast<std::size_t>(period);
    if (edges.size() < 16 || edges.size() < 4 * static_cast<std::size_t>(periods) || edges.size() < 2 * unknowns)
        throw MeasureError(std::to_string(edges.size()) + " clock edges in " + std::to_string(periods) +
                           " reference periods, too few for the tone at twice the reference");
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (!(edges[k] > edges[k - 1]))
            throw MeasureError("clock edges out of order");

    const double count = static_cast<double>(edges.size());
    const double estimate = (edges.back() - edges.front()) / (count - 1);
    std::vector<Row> rows;
    Row y;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const double u = static_cast<double>(k) - (count - 1) / 2;
        rows.push_back(regressors(u / count, edges[k] - from, fref, period));
        y.push_back((edges[k] - from) / estimate);
    }
    const Row c = least_squares(rows, y);

    // a late edge is a lagging phase: phi = -2 pi (delay / period)
    const double slope = c[1] / count;
    const double scale = -2 * pi / slope;
    EdgeSpurs spurs{};
    spurs.edges = static_cast<int>(edges.size());
    spurs.period = slope * estimate;
    spurs.residual_rms = residual_rms(rows, y, c) * estimate;
    spurs.first = line_tone(c, period, scale);
    spurs.second = line_tone(c, 2 * period, scale);
    spurs.other = other_line(c, fref, period, scale);
    return spurs;
}

Ripple ripple_tones(const Samples& t, const Samples& v, double fref, double from, double to, int period)
{
    const int periods = whole_patterns(fref, from, to, period);
    if (t.size() != v.size() || t.size() < 2)
        throw MeasureError("fewer than two samples");
    if (from < t.front() || to > t.back())
        throw MeasureError("the window reaches beyond the data");
    for (std::size_t i = 1; i < t.size(); ++i)
        if (t[i] < t[i - 1])
            throw MeasureError("time runs backwards in the data");

    // a uniform grid of 1000 points a reference period, linear between the samples
    const std::size_t points = 1000 * static_cast<std::size_t>(periods);
    const double width = to - from;
    std::vector<Row> rows;
    Row y;
    std::size_t i = 0;
    for (std::size_t k = 0; k < points; ++k) {
        const double at = from + width * (static_cast<double>(k) + 0.5) / static_cast<double>(points);
        while (i + 2 < t.size() && t[i + 1] < at)
            ++i;
        const double span = t[i + 1] - t[i];
        const double value = span > 0 ? v[i] + (v[i + 1] - v[i]) * (at - t[i]) / span : v[i + 1];
        rows.push_back(regressors((at - from) / width - 0.5, at - from, fref, period));
        y.push_back(value);
    }
    const Row c = least_squares(rows, y);
    return {line_tone(c, period, 1.0), line_tone(c, 2 * period, 1.0), other_line(c, fref, period, 1.0),
            residual_rms(rows, y, c)};
}

double sideband_dbc(double phi)
{
    if (!(phi > 0))
        throw MeasureError("no phase modulation at the offset");
    return 20 * std::log10(phi / 2);
}

double ripple_sideband_dbc(double kvco, double volts, double offset)
{
    if (!(offset > 0))
        throw MeasureError("the offset must be positive");
    return sideband_dbc(std::fabs(kvco) * volts / offset);
}

double pole_sideband_dbc(double kvco, double volts, double offset, double pole)
{
    if (!(pole > 0))
        throw MeasureError("the pole must be positive");
    return ripple_sideband_dbc(kvco, volts / std::hypot(1.0, offset / pole), offset);
}

std::vector<SequenceStep> read_sequence(const std::string& path)
{
    std::vector<int> numbers;
    const auto lines = read_lines(path, 4, numbers);
    std::vector<SequenceStep> steps;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        double field[4] = {};
        for (std::size_t j = 0; j < 4; ++j)
            if (!parse_number(lines[i][j], field[j]) || field[j] != std::floor(field[j]))
                throw InputError(path + ":" + std::to_string(numbers[i]) + ": not a whole number");
        if (field[0] != static_cast<double>(i))
            throw InputError(path + ":" + std::to_string(numbers[i]) + ": edge " + lines[i][0] + " out of order");
        if (field[1] < 8 || field[1] > 11 || field[2] < 1 || field[2] > 15 || field[3] < 0 || field[3] > 16)
            throw InputError(path + ":" + std::to_string(numbers[i]) +
                             ": modulus 8 to 11, half 1 to 15 and weight 0 to 16 expected");
        steps.push_back({static_cast<int>(field[1]), static_cast<int>(field[2]), static_cast<int>(field[3])});
    }
    return steps;
}

double grid_word(double nfrac)
{
    if (!(nfrac >= 8.0 && nfrac <= 9.6))
        throw MeasureError("the word must lie in 8.0 to 9.6");
    const double whole = std::floor(nfrac);
    return whole + std::floor((nfrac - whole) * 1048576.0 + 0.5) / 1048576.0;
}

std::vector<FeedbackCycle> feedback_cycles(const std::vector<SequenceStep>& steps, double nfrac, double fref,
                                           double start, int skip, int cycles, int align_from)
{
    if (!(fref > 0))
        throw MeasureError("the reference frequency must be positive");
    if (skip < 0 || cycles < 1 || align_from < 0 || align_from >= cycles)
        throw MeasureError("skip, cycles and the aligned cycles must fall inside the run");
    if (static_cast<std::size_t>(skip) + static_cast<std::size_t>(cycles) > steps.size())
        throw MeasureError("the sequence holds " + std::to_string(steps.size()) + " edges, fewer than " +
                           std::to_string(skip + cycles));
    const double tvco = 1 / (grid_word(nfrac) * fref);
    const double tref = 1 / fref;

    // FBA edges on the oscillator's grid, each cycle lasting its modulus
    std::vector<FeedbackCycle> run(static_cast<std::size_t>(cycles));
    std::vector<double> high(static_cast<std::size_t>(cycles));
    double fba = 0;
    double sum = 0;
    for (int j = 0; j < cycles; ++j) {
        const SequenceStep& step = steps[static_cast<std::size_t>(skip + j)];
        FeedbackCycle& cycle = run[static_cast<std::size_t>(j)];
        cycle.fba_rise = fba;
        high[static_cast<std::size_t>(j)] = step.half * tvco / 2;
        cycle.weight = step.weight;
        cycle.residue = fba + step.weight * tvco / 16 - j * tref;
        if (j >= align_from)
            sum += cycle.residue;
        fba += step.modulus * tvco;
    }
    const double shift = start + tref / 4 - sum / (cycles - align_from);

    for (int j = 0; j < cycles; ++j) {
        FeedbackCycle& cycle = run[static_cast<std::size_t>(j)];
        cycle.ref = start + j * tref;
        cycle.fba_rise += shift;
        cycle.fba_fall = cycle.fba_rise + high[static_cast<std::size_t>(j)];
        cycle.fbb_rise = cycle.fba_rise + tvco;
        cycle.fbb_fall = cycle.fbb_rise + high[static_cast<std::size_t>(j)];
        cycle.residue = cycle.fba_rise + cycle.weight * tvco / 16 - (cycle.ref + tref / 4);
        // the requantizer keeps the interpolated edge within one weight step of the line
        if (std::fabs(cycle.residue) > tvco / 16 * 1.001)
            throw MeasureError("the sequence does not follow the word: the interpolated edge of cycle " +
                               std::to_string(j) + " lies " + std::to_string(cycle.residue * 1e12) +
                               " ps off its line, more than a weight step");
    }
    return run;
}

std::vector<BandPoint> read_band_points(const std::string& path)
{
    std::vector<int> numbers;
    const auto lines = read_lines(path, 3, numbers);
    std::vector<BandPoint> points;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        double band = 0;
        BandPoint point{};
        if (!parse_number(lines[i][0], band) || !parse_number(lines[i][1], point.vctrl) ||
            !parse_number(lines[i][2], point.hz))
            throw InputError(path + ":" + std::to_string(numbers[i]) + ": not a number");
        if (band != std::floor(band) || band < 0 || band > 15)
            throw InputError(path + ":" + std::to_string(numbers[i]) + ": band " + lines[i][0] +
                             " is not 0 to 15");
        if (!(point.hz > 0))
            throw InputError(path + ":" + std::to_string(numbers[i]) + ": frequency must be positive");
        point.band = static_cast<int>(band);
        points.push_back(point);
    }
    return points;
}

std::vector<double> read_gain_currents(const std::string& path)
{
    std::vector<int> numbers;
    const auto lines = read_lines(path, 2, numbers);
    if (lines.size() != 8)
        throw InputError(path + ": expected 8 gain codes, got " + std::to_string(lines.size()));
    std::vector<double> currents;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        double code = 0;
        double current = 0;
        if (!parse_number(lines[i][0], code) || !parse_number(lines[i][1], current))
            throw InputError(path + ":" + std::to_string(numbers[i]) + ": not a number");
        if (code != static_cast<double>(i))
            throw InputError(path + ":" + std::to_string(numbers[i]) + ": code " + lines[i][0] +
                             " out of order");
        if (current == 0)
            throw InputError(path + ":" + std::to_string(numbers[i]) + ": zero current");
        currents.push_back(current);
    }
    return currents;
}

LockPoint lock_point(const LockInputs& inputs, double target)
{
    const std::vector<Curve> curves = band_curves(inputs);

    // the band nearest the target at vpre, the lower one on a tie as band search keeps it
    const Curve* nearest = &curves.front();
    for (const Curve& curve : curves)
        if (std::fabs(curve.c0 - target) < std::fabs(nearest->c0 - target))
            nearest = &curve;
    if ((nearest == &curves.front() && nearest->band != 0 && target < nearest->c0) ||
        (nearest == &curves.back() && nearest->band != 15 && target > nearest->c0))
        throw MeasureError("the bands in the table do not bracket the target");

    LockPoint point{};
    point.band = nearest->band;
    point.vctrl = solve_vctrl(*nearest, inputs.vpre, target);
    if (!(point.vctrl >= inputs.window_low && point.vctrl <= inputs.window_high))
        throw MeasureError("band " + std::to_string(point.band) +
                           " does not reach the target inside the usable window");
    point.kvco = std::fabs(nearest->c1 + 2 * nearest->c2 * (point.vctrl - inputs.vpre));
    const CodeChoice choice = choose_code(inputs, *nearest, target / inputs.fref);
    point.difference = choice.difference;
    point.wanted = choice.wanted;
    point.code = choice.code;
    point.out_of_range = choice.out_of_range;
    point.current_ratio = current_ratio(inputs, point.code);
    point.gain = point.kvco * point.current_ratio;
    return point;
}

WorstGain worst_gain(const LockInputs& inputs, double low, double high)
{
    if (!(high > low))
        throw MeasureError("the frequency range is empty");
    const std::vector<Curve> curves = band_curves(inputs);
    if (curves.front().band != 0 && curves.front().c0 > low)
        throw MeasureError("the lowest band in the table lies above the range");
    if (curves.back().band != 15 && curves.back().c0 < high)
        throw MeasureError("the highest band in the table lies below the range");

    const double infinity = std::numeric_limits<double>::infinity();
    WorstGain worst{};
    worst.gain = -1;
    for (std::size_t i = 0; i < curves.size(); ++i) {
        const Curve& curve = curves[i];
        // targets for which band search keeps this band
        const double below = i == 0 ? -infinity : (curves[i - 1].c0 + curve.c0) / 2;
        const double above = i + 1 == curves.size() ? infinity : (curve.c0 + curves[i + 1].c0) / 2;
        const double first = std::max(low, below);
        const double last = std::min(high, above);
        if (!(last >= first))
            continue;
        constexpr int steps = 200;
        for (int k = 0; k <= steps; ++k) {
            const double hz = first + (last - first) * k / steps;
            const double vctrl = solve_vctrl(curve, inputs.vpre, hz);
            if (!(vctrl >= inputs.window_low && vctrl <= inputs.window_high))
                continue;
            const double kvco = std::fabs(curve.c1 + 2 * curve.c2 * (vctrl - inputs.vpre));
            const CodeChoice choice = choose_code(inputs, curve, hz / inputs.fref);
            const double gain = kvco * current_ratio(inputs, choice.code);
            if (gain > worst.gain)
                worst = {gain, curve.band, hz, vctrl, kvco, choice.code};
        }
    }
    if (worst.gain < 0)
        throw MeasureError("no lock point of the range lies inside the usable window");
    return worst;
}

HighTime worst_high_time(double low, double high, double fref)
{
    if (!(high >= low) || low < 8 || high >= 10)
        throw MeasureError("the word range must lie in 8 to 10");
    constexpr long steps = 1L << 20;
    HighTime worst{0, -1};
    double largest = -1;
    for (long whole = 8; whole <= 9; ++whole)
        for (long alpha = 0; alpha < steps; ++alpha) {
            const double nfrac = static_cast<double>(whole) + static_cast<double>(alpha) / steps;
            if (nfrac < low || nfrac > high)
                continue;
            // round(NFRAC) from the top fraction bit, as the modulator forms it
            const double half = static_cast<double>(whole + (alpha >> 19));
            const double offset = (half - nfrac) / (2 * nfrac * fref);
            if (std::fabs(offset) > largest) {
                largest = std::fabs(offset);
                worst = {nfrac, offset};
            }
        }
    if (largest < 0)
        throw MeasureError("no word of the 20-bit grid lies in the range");
    return worst;
}

}  // namespace tonra

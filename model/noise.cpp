#include "noise.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <set>

#include "key_file.hpp"
#include "oscillator.hpp"
#include "scenario.hpp"
#include "tonra/errors.hpp"

namespace tonra::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
using Complex = std::complex<double>;

// fields each key takes after itself
const std::map<std::string, std::size_t> fields = {
    {"sense_ohm", 1},  {"noise_frequency", 1}, {"kick", 3},     {"edge", 1},
    {"mirror", 3},     {"terminals", 3},       {"ring", 5},     {"detector", 4},
    {"buffer", 2},     {"divider_stages", 1},  {"reference", 2}, {"seed", units + 1},
    {"skew_bound", 1}, {"source_node", 1},
};

const std::set<std::string> single = {"sense_ohm", "noise_frequency", "buffer", "divider_stages",
                                      "skew_bound", "source_node"};
const std::set<std::string> optional = {"mirror", "terminals", "source_node"};

double wrap(double phase)
{
    return phase - std::floor(phase);
}

}  // namespace

NoiseData read_noise(const std::string& path)
{
    KeyFile reader(path, "noise file");
    NoiseData data;
    std::set<std::string> seen;
    std::vector<std::string> word;
    while (reader.next(word)) {
        const std::string& key = word[0];
        const auto known = fields.find(key);
        if (known == fields.end())
            reader.fail("unknown key '" + key + "'");
        if (word.size() != known->second + 1)
            reader.fail("'" + key + "' takes " + std::to_string(known->second) + " fields");
        if (single.count(key) != 0 && !seen.insert(key).second)
            reader.fail("'" + key + "' is given twice");
        seen.insert(key);

        if (key == "sense_ohm") {
            data.sense_resistance = reader.positive(word[1]);
        } else if (key == "noise_frequency") {
            data.analysis_frequency = reader.positive(word[1]);
        } else if (key == "kick") {
            data.kicks.push_back({word[1], reader.number(word[2]), reader.number(word[3])});
            if (data.kicks.back().charge == 0)
                reader.fail("a kick of no charge");
        } else if (key == "edge") {
            data.edges.push_back(reader.number(word[1]));
        } else if (key == "mirror") {
            data.mirrors[word[1]] = {word[2], reader.number(word[3])};
        } else if (key == "terminals") {
            data.terminals[word[1]] = {word[2], word[3]};
        } else if (key == "ring") {
            const double phase = reader.number(word[1]);
            if (phase < 0 || phase >= 1)
                reader.fail("a ring phase lies from 0 to 1");
            data.ring.push_back({phase, word[2], word[3], reader.non_negative(word[4]),
                                 reader.non_negative(word[5])});
        } else if (key == "detector") {
            data.detector.push_back({reader.positive(word[1]), word[2],
                                     reader.non_negative(word[3]), reader.non_negative(word[4])});
        } else if (key == "buffer") {
            data.buffer_noise = reader.positive(word[1]);
            data.buffer_slew = reader.positive(word[2]);
        } else if (key == "divider_stages") {
            data.divider_stages = reader.integer(word[1], 1, 100);
        } else if (key == "reference") {
            const double offset = reader.positive(word[1]);
            const double dbc = reader.number(word[2]);
            if (!data.reference.empty() && offset <= data.reference.back().offset)
                reader.fail("reference offsets must rise");
            data.reference.push_back({offset, dbc});
        } else if (key == "seed") {
            const int seed = reader.integer(word[1], 1, 10000);
            std::array<double, units> currents{};
            for (int unit = 0; unit < units; ++unit)
                currents[static_cast<std::size_t>(unit)] =
                    reader.positive(word[static_cast<std::size_t>(unit) + 2]);
            if (!data.seeds.emplace(seed, currents).second)
                reader.fail("seed " + word[1] + " is given twice");
        } else if (key == "source_node") {
            data.source_node = word[1];
        } else if (key == "skew_bound") {
            data.skew_bound = reader.non_negative(word[1]);
        }
    }

    for (const auto& [key, count] : fields)
        if (seen.count(key) == 0 && optional.count(key) == 0)
            reader.fail("no '" + key + "' line");
    if (data.reference.size() < 2)
        reader.fail("the reference profile needs at least two points");
    std::map<std::string, double> share;
    for (const StateNoise& state : data.detector)
        share[state.device] += state.weight;
    for (const auto& [device, total] : share)
        if (std::fabs(total - 1.0) > 1e-6)
            reader.fail("the detector states of " + device + " cover " + std::to_string(total) +
                        " of the cycle, not all of it");
    for (const auto& [node, mirror] : data.mirrors)
        if (data.mirrors.count(mirror.first) != 0)
            reader.fail("mirror " + node + " names a mirrored node");
    return data;
}

RingSensitivity impulse_sensitivity(const std::vector<Kick>& kicks, std::vector<double> edges)
{
    std::sort(edges.begin(), edges.end());
    std::vector<Kick> sorted = kicks;
    std::sort(sorted.begin(), sorted.end(),
              [](const Kick& a, const Kick& b) { return a.time < b.time; });
    if (sorted.empty())
        throw MeasureError("no kicks");

    // the free-running period from the edges before the first kick
    std::vector<std::size_t> lead;
    for (std::size_t i = 0; i < edges.size() && edges[i] < sorted.front().time; ++i)
        lead.push_back(i);
    if (lead.size() < 3)
        throw MeasureError("fewer than 3 edges before the first kick");
    const double rough = (edges[lead.back()] - edges[lead.front()]) /
                         static_cast<double>(lead.size() - 1);

    // a ring still settling from its start would read as a sensitivity, so the two halves of
    // the lead must agree on the period within 3e-4
    const std::size_t half = lead.size() / 2;
    const double early = (edges[lead[half]] - edges[lead.front()]) / static_cast<double>(half);
    const double late = (edges[lead.back()] - edges[lead[lead.size() - 1 - half]]) / static_cast<double>(half);
    if (std::fabs(late - early) > 3e-4 * rough)
        throw MeasureError("the ring's period moves from " + std::to_string(early * 1e12) + " to " +
                           std::to_string(late * 1e12) + " ps before the first kick");

    // segment k holds the settled edges after kick k - 1: the last period or third of the time
    // to the next kick, whichever is longer, and at least 1.5 periods after the kick, so that
    // a slow node's kick has done its work; segment 0 is the lead
    std::vector<std::vector<std::size_t>> segments(sorted.size() + 1);
    segments[0] = lead;
    for (std::size_t k = 0; k < sorted.size(); ++k) {
        const double to = k + 1 < sorted.size() ? sorted[k + 1].time : INFINITY;
        const double interval = to - sorted[k].time;
        const double from = sorted[k].time +
                            (std::isfinite(to) ? std::max(1.5 * rough, interval - std::max(rough, interval / 3))
                                               : 1.5 * rough);
        for (std::size_t i = 0; i < edges.size(); ++i)
            if (edges[i] >= from && edges[i] < to)
                segments[k + 1].push_back(i);
        if (segments[k + 1].empty())
            throw MeasureError("no settled edge after the kick at " +
                               std::to_string(sorted[k].time * 1e9) + " ns");
    }

    // one period for every segment, each with its own offset
    double numerator = 0;
    double denominator = 0;
    std::vector<double> mean_index(segments.size());
    std::vector<double> mean_edge(segments.size());
    for (std::size_t k = 0; k < segments.size(); ++k) {
        double index_sum = 0;
        double edge_sum = 0;
        for (const std::size_t i : segments[k]) {
            index_sum += static_cast<double>(i);
            edge_sum += edges[i];
        }
        const auto count = static_cast<double>(segments[k].size());
        mean_index[k] = index_sum / count;
        mean_edge[k] = edge_sum / count;
        for (const std::size_t i : segments[k]) {
            const double di = static_cast<double>(i) - mean_index[k];
            numerator += di * (edges[i] - mean_edge[k]);
            denominator += di * di;
        }
    }
    const double period = numerator / denominator;

    RingSensitivity result{period, {}};
    double offset = mean_edge[0] - period * mean_index[0];
    for (std::size_t k = 0; k < sorted.size(); ++k) {
        const double next = mean_edge[k + 1] - period * mean_index[k + 1];
        const double phase = wrap((sorted[k].time - offset) / period);
        result.nodes[sorted[k].node].push_back({phase, (next - offset) / sorted[k].charge});
        offset = next;
    }
    for (auto& [node, points] : result.nodes)
        std::sort(points.begin(), points.end(),
                  [](const SensitivityPoint& a, const SensitivityPoint& b) { return a.phase < b.phase; });
    return result;
}

double sensitivity_at(const Sensitivity& sensitivity, double phase)
{
    if (sensitivity.empty())
        throw MeasureError("an empty sensitivity");
    phase = wrap(phase);
    const SensitivityPoint& first = sensitivity.front();
    const SensitivityPoint& last = sensitivity.back();
    auto between = [](const SensitivityPoint& a, const SensitivityPoint& b, double at, double span) {
        return span > 0 ? a.value + (b.value - a.value) * at / span : a.value;
    };
    if (phase < first.phase || phase >= last.phase) {
        const double span = first.phase + 1 - last.phase;
        const double at = phase >= last.phase ? phase - last.phase : phase + 1 - last.phase;
        return between(last, first, at, span);
    }
    const auto upper = std::upper_bound(
        sensitivity.begin(), sensitivity.end(), phase,
        [](double value, const SensitivityPoint& point) { return value < point.phase; });
    const auto lower = upper - 1;
    return between(*lower, *upper, phase - lower->phase, upper->phase - lower->phase);
}

RingNoise ring_noise(const NoiseData& data)
{
    const RingSensitivity measured = impulse_sensitivity(data.kicks, data.edges);
    auto node_sensitivity = [&](const std::string& node, double phase) {
        const auto direct = measured.nodes.find(node);
        if (direct != measured.nodes.end())
            return sensitivity_at(direct->second, phase);
        const auto mirror = data.mirrors.find(node);
        if (mirror != data.mirrors.end()) {
            const auto source = measured.nodes.find(mirror->second.first);
            if (source == measured.nodes.end())
                throw MeasureError("mirror " + node + " has no kicked source node");
            return sensitivity_at(source->second, phase + mirror->second.second);
        }
        return 0.0;  // a supply or a node that no kick reaches
    };

    // densities across the sense resistor as current, white and flicker
    const double r = data.sense_resistance;
    struct Point {
        double white;
        double flicker;
    };
    std::map<std::string, std::map<double, std::map<std::string, Point>>> devices;
    std::set<double> phases;
    for (const DeviceNoise& line : data.ring) {
        const double total = line.total * line.total / (r * r);
        const double flicker = line.flicker * line.flicker / (r * r);
        devices[line.device][line.phase][line.node] = {std::max(total - flicker, 0.0),
                                                       flicker * data.analysis_frequency};
        phases.insert(line.phase);
    }
    if (phases.empty())
        throw MeasureError("no ring noise lines");
    const auto count = static_cast<double>(phases.size());

    // a device between two nodes moves the edge by the difference of their sensitivities;
    // one with no terminals line counts at each node it reaches, as separate sources
    auto sensed = [&](const std::string& node) {
        return measured.nodes.count(node) != 0 || data.mirrors.count(node) != 0;
    };
    auto ring_node = [&](const std::string& node) { return sensed(node) && node != data.source_node; };
    RingNoise noise{0, 0, measured.period, 0, 0, 0, 0};
    for (const auto& [device, by_phase] : devices) {
        // a device with neither end kicked, such as a pass gate on the source's gate, counts
        // where it is seen
        auto terminals = data.terminals.find(device);
        if (terminals != data.terminals.end() && !sensed(terminals->second.first) &&
            !sensed(terminals->second.second))
            terminals = data.terminals.end();
        // each term is counted apart when it reaches the ring only through the source node
        double white = 0;
        double source_white = 0;
        std::map<std::string, double> coherent;  // sum over phases of h sqrt(K), by node, * across a stage
        const bool across_stage = terminals != data.terminals.end() &&
                                  (ring_node(terminals->second.first) || ring_node(terminals->second.second));
        for (const double phase : phases) {
            const auto at = by_phase.find(phase);
            if (at == by_phase.end())
                throw MeasureError("device " + device + " is missing at phase " + std::to_string(phase));
            if (terminals != data.terminals.end()) {
                Point strongest{0, 0};
                for (const auto& [node, point] : at->second)
                    if (point.white + point.flicker > strongest.white + strongest.flicker)
                        strongest = point;
                const double h = node_sensitivity(terminals->second.first, phase) -
                                 node_sensitivity(terminals->second.second, phase);
                const double term = h * h * strongest.white / count;
                white += term;
                if (!across_stage)
                    source_white += term;
                coherent[across_stage ? "*" : data.source_node] += h * std::sqrt(strongest.flicker) / count;
            } else {
                for (const auto& [node, point] : at->second) {
                    const double h = node_sensitivity(node, phase);
                    const double term = h * h * point.white / count;
                    white += term;
                    if (!ring_node(node))
                        source_white += term;
                    coherent[node] += h * std::sqrt(point.flicker) / count;
                }
            }
        }
        noise.white += white;
        noise.source_white += source_white;
        for (const auto& [node, sum] : coherent) {
            noise.flicker += sum * sum;
            if (node != "*" && !ring_node(node))
                noise.source_flicker += sum * sum;
        }
    }

    double square = 0;
    double sum = 0;
    int points = 0;
    for (const auto& [node, sensitivity] : measured.nodes)
        for (const SensitivityPoint& point : sensitivity) {
            square += point.value * point.value;
            sum += point.value;
            ++points;
        }
    noise.sensitivity_rms = std::sqrt(square / points);
    noise.sensitivity_dc = sum / points;
    return noise;
}

CurrentNoise detector_noise(const NoiseData& data)
{
    // white noise of each state adds by its share; flicker, slow against the cycle, adds
    // as the mean amplitude of each device over the states
    const double r = data.sense_resistance;
    CurrentNoise noise{0, 0};
    std::map<std::string, double> amplitude;
    for (const StateNoise& state : data.detector) {
        const double total = state.total * state.total / (r * r);
        const double flicker = state.flicker * state.flicker / (r * r);
        noise.white += state.weight * std::max(total - flicker, 0.0);
        amplitude[state.device] += state.weight * std::sqrt(flicker * data.analysis_frequency);
    }
    for (const auto& [device, value] : amplitude)
        noise.flicker += value * value;
    return noise;
}

double divider_jitter(const NoiseData& data)
{
    return std::sqrt(static_cast<double>(data.divider_stages)) * data.buffer_noise / data.buffer_slew;
}

double reference_dbc(const std::vector<ProfilePoint>& profile, double offset)
{
    if (offset <= profile.front().offset)
        return profile.front().dbc;
    if (offset >= profile.back().offset)
        return profile.back().dbc;
    for (std::size_t i = 1; i < profile.size(); ++i)
        if (offset <= profile[i].offset) {
            const double at = std::log(offset / profile[i - 1].offset) /
                              std::log(profile[i].offset / profile[i - 1].offset);
            return profile[i - 1].dbc + at * (profile[i].dbc - profile[i - 1].dbc);
        }
    return profile.back().dbc;
}

std::complex<double> open_loop_gain(const LinearLoop& loop, double frequency)
{
    const Complex s(0, 2 * pi * frequency);
    const Complex series = loop.resistance + 1.0 / (s * loop.c1);
    const Complex filter = series / (1.0 + s * loop.c2 * series);
    Complex gain = (loop.current / pi) * filter * (2 * pi * loop.kvco / s) / loop.n *
                   std::exp(-s * loop.delay);
    if (loop.vs_pole > 0)
        gain /= 1.0 + Complex(0, frequency / loop.vs_pole);
    return gain;
}

Densities output_densities(const RandomSources& sources, const LinearLoop& loop,
                           double output_frequency, double frequency)
{
    const double w = 2 * pi * frequency;
    const Complex s(0, w);
    const Complex open = open_loop_gain(loop, frequency);
    const double closed = std::norm(open / (1.0 + open));
    const double error = std::norm(1.0 / (1.0 + open));

    // vctrl to output timing in open loop, s/V, through the VS pole
    double control = loop.kvco / output_frequency / w;
    if (loop.vs_pole > 0)
        control /= std::hypot(1.0, frequency / loop.vs_pole);
    const Complex c1 = 1.0 / (s * loop.c1);
    const Complex c2 = 1.0 / (s * loop.c2);
    const Complex series = loop.resistance + c1;
    const Complex filter = series * c2 / (series + c2);
    const Complex divider = c2 / (loop.resistance + c1 + c2);

    Densities density;
    density.oscillator = (sources.ring.white + sources.ring.flicker / frequency) / (w * w) * error;
    density.detector = (sources.detector.white + sources.detector.flicker / frequency) *
                       std::norm(filter) * control * control * error;
    const double resistor = 4 * boltzmann * (sources.temperature + 273.15) * loop.resistance;
    density.filter = resistor * std::norm(divider) * control * control * error;
    density.divider = 2 * sources.divider * sources.divider / sources.fref * closed;
    const double reference = 2 * std::pow(10.0, reference_dbc(sources.reference, frequency) / 10);
    density.reference = reference / std::pow(2 * pi * sources.fref, 2) * closed;
    return density;
}

Densities integrated(const RandomSources& sources, const LinearLoop& loop, double output_frequency,
                     double low, double high)
{
    // trapezoids on a log grid of 100 points a decade
    const int steps = std::max(1, static_cast<int>(std::ceil(100 * std::log10(high / low))));
    Densities sum;
    Densities previous = output_densities(sources, loop, output_frequency, low);
    double f0 = low;
    for (int i = 1; i <= steps; ++i) {
        const double f1 = low * std::pow(high / low, static_cast<double>(i) / steps);
        const Densities next = output_densities(sources, loop, output_frequency, f1);
        const double width = (f1 - f0) / 2;
        sum.oscillator += (previous.oscillator + next.oscillator) * width;
        sum.detector += (previous.detector + next.detector) * width;
        sum.filter += (previous.filter + next.filter) * width;
        sum.divider += (previous.divider + next.divider) * width;
        sum.reference += (previous.reference + next.reference) * width;
        previous = next;
        f0 = f1;
    }
    return sum;
}

std::vector<std::complex<double>> windowed_spectrum(const std::vector<double>& sequence)
{
    const std::size_t n = sequence.size();
    if (n < 16)
        throw MeasureError("a sequence of fewer than 16 samples has no spectrum");

    // less the straight line through the samples, so that a small frequency offset of a run
    // does not leak into the band
    double mean_index = 0;
    double mean_value = 0;
    for (std::size_t i = 0; i < n; ++i) {
        mean_index += static_cast<double>(i);
        mean_value += sequence[i];
    }
    mean_index /= static_cast<double>(n);
    mean_value /= static_cast<double>(n);
    double numerator = 0;
    double denominator = 0;
    for (std::size_t i = 0; i < n; ++i) {
        const double di = static_cast<double>(i) - mean_index;
        numerator += di * (sequence[i] - mean_value);
        denominator += di * di;
    }
    const double slope = numerator / denominator;

    double* input = fftw_alloc_real(n);
    fftw_complex* output = fftw_alloc_complex(n / 2 + 1);
    const fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(n), input, output, FFTW_ESTIMATE);
    for (std::size_t i = 0; i < n; ++i) {
        const double window = 0.5 - 0.5 * std::cos(2 * pi * static_cast<double>(i) / static_cast<double>(n));
        input[i] = window * (sequence[i] - mean_value - slope * (static_cast<double>(i) - mean_index));
    }
    fftw_execute(plan);
    std::vector<Complex> spectrum(n / 2 + 1);
    for (std::size_t j = 0; j < spectrum.size(); ++j)
        spectrum[j] = Complex(output[j][0], output[j][1]);
    fftw_destroy_plan(plan);
    fftw_free(input);
    fftw_free(output);
    return spectrum;
}

double band_variance(const std::vector<std::complex<double>>& spectrum, std::size_t length,
                     double rate, double low, double high)
{
    // one-sided density 2 |X|^2 / (rate sum w^2), with sum w^2 = 3 n / 8 for the Hann window
    const auto n = static_cast<double>(length);
    const double bin = rate / n;
    const double scale = 2.0 / (rate * 3.0 * n / 8.0);
    double variance = 0;
    for (std::size_t j = 1; j < spectrum.size(); ++j) {
        const double f = static_cast<double>(j) * bin;
        if (f < low || f > high)
            continue;
        const double half = (2 * j == length) ? 0.5 : 1.0;
        variance += half * scale * std::norm(spectrum[j]) * bin;
    }
    return variance;
}

double band_variance(const std::vector<double>& sequence, double rate, double low, double high)
{
    return band_variance(windowed_spectrum(sequence), sequence.size(), rate, low, high);
}

Line largest_line(const std::vector<double>& phase, double rate, double low, double high)
{
    const std::vector<Complex> spectrum = windowed_spectrum(phase);
    const auto n = static_cast<double>(phase.size());
    const double bin = rate / n;
    const double scale = 2.0 / (rate * 3.0 * n / 8.0);
    Line line{0, -INFINITY};
    for (std::size_t j = 2; j + 2 < spectrum.size(); ++j) {
        const double f = static_cast<double>(j) * bin;
        if (f < low || f > high)
            continue;
        if (std::norm(spectrum[j]) < std::norm(spectrum[j - 1]) ||
            std::norm(spectrum[j]) < std::norm(spectrum[j + 1]))
            continue;
        // the main lobe of the Hann window spans two bins either side
        double power = 0;
        for (std::size_t k = j - 2; k <= j + 2; ++k)
            power += scale * std::norm(spectrum[k]) * bin;
        // one sideband holds half the variance of the phase
        const double dbc = 10 * std::log10(power / 2);
        if (dbc > line.dbc)
            line = {f, dbc};
    }
    return line;
}

std::array<double, units + 1> seed_inl(const std::array<double, units + 1>& matched,
                                       const std::array<double, units>& currents)
{
    double total = 0;
    for (const double current : currents)
        total += current;
    std::array<double, units + 1> inl{};
    double taken = 0;
    for (std::size_t w = 0; w <= units; ++w) {
        inl[w] = matched[w] + units * taken / total - static_cast<double>(w);
        if (w < units)
            taken += currents[w];
    }
    return inl;
}

std::size_t worst_index(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("nothing to pick the worst of");
    return static_cast<std::size_t>(std::max_element(values.begin(), values.end()) - values.begin());
}

LockedRun locked_run(const Parameters& parameters, double nfrac, double length)
{
    Session session(parameters, nfrac);
    const Outcome outcome = cold_start(session, 4e-6, 0.5e-6);
    if (outcome.settle < 0)
        throw MeasureError("no lock at NFRAC " + std::to_string(nfrac) + ": " + outcome.failure);
    return locked_run(session, length);
}

LockedRun locked_run(Session& session, double length)
{
    const Parameters& parameters = session.parameters;
    const double nfrac = session.nfrac;
    const Status status = session.status();
    const double start = session.loop.time();
    session.loop.run_until(start + length);
    const double target = nfrac * parameters.fref;

    LockedRun run{status.band, status.gain, status.coarse, session.mean_zero(100e-9), target, {}, {}};
    for (const Sample& sample : session.loop.samples())
        if (sample.time >= start)
            run.timing.push_back(-(sample.cycles - target * sample.time) / target);
    for (const FeedbackEdge& edge : session.loop.feedback_edges())
        if (edge.fba >= start)
            run.weights.push_back(edge.weight);
    const std::size_t cycles = std::min(run.timing.size(), run.weights.size());
    if (cycles < 16)
        throw MeasureError("the run at NFRAC " + std::to_string(nfrac) + " holds too few cycles");
    run.timing.resize(cycles);
    run.weights.resize(cycles);
    return run;
}

double attempt_timing_rms(const Session& session)
{
    const double target = session.nfrac * session.parameters.fref;
    std::vector<double> timing;
    for (const Sample& sample : session.loop.samples())
        if (sample.cycles > 0)
            timing.push_back((sample.cycles - target * sample.time) / target);
    if (timing.size() < 2)
        throw MeasureError("the ring gave fewer than 2 samples in the attempt");
    double mean = 0;
    for (const double value : timing)
        mean += value;
    mean /= static_cast<double>(timing.size());
    double square = 0;
    for (const double value : timing)
        square += (value - mean) * (value - mean);
    return std::sqrt(square / static_cast<double>(timing.size()));
}

LinearLoop loop_at(const Parameters& parameters, const LockedRun& run, double nfrac)
{
    const Oscillator oscillator(parameters);
    LinearLoop loop;
    loop.current = parameters.detector_current(run.gain);
    loop.resistance = parameters.resistance;
    loop.c1 = parameters.c1;
    loop.c2 = parameters.c2;
    loop.kvco = std::fabs(oscillator.gain(run.band, run.coarse, run.vctrl));
    loop.n = nfrac;
    loop.delay = 1.0 / (4 * parameters.fref);
    loop.vs_pole = parameters.vs_pole;
    return loop;
}

Parameters with_mismatch(const Parameters& parameters, const std::array<double, units + 1>& inl,
                         double skew)
{
    if (!(parameters.divider_frequency > 0))
        throw MeasureError("the parameters have no div_frequency, so the FBB skew cannot be set");
    Parameters result = parameters;
    result.inl = inl;
    for (DividerDelay& delay : result.divider_delay)
        delay.fbb = delay.fba + 1.0 / parameters.divider_frequency + skew;
    return result;
}

std::vector<double> interpolation_error(const std::vector<int>& weights,
                                        const std::array<double, units + 1>& inl,
                                        const std::array<double, units + 1>& base, double skew,
                                        double base_skew, double period)
{
    std::vector<double> error;
    error.reserve(weights.size());
    for (const int weight : weights) {
        const auto w = static_cast<std::size_t>(weight);
        error.push_back((inl.at(w) - base.at(w)) * period / units +
                        (skew - base_skew) * weight / units);
    }
    return error;
}

std::vector<std::complex<double>> perturbed_spectrum(const LockedRun& run, const LinearLoop& loop,
                                                     const std::vector<double>& extra, double rate)
{
    if (extra.size() != run.timing.size())
        throw MeasureError("the interpolation error and the run differ in length");
    std::vector<Complex> spectrum = windowed_spectrum(run.timing);
    const std::vector<Complex> moved = windowed_spectrum(extra);
    const double bin = rate / static_cast<double>(run.timing.size());

    // a late feedback edge makes the loop advance the ring
    for (std::size_t j = 1; j < spectrum.size(); ++j) {
        const Complex open = open_loop_gain(loop, static_cast<double>(j) * bin);
        spectrum[j] -= open / (1.0 + open) * moved[j];
    }
    return spectrum;
}

}  // namespace tonra::model

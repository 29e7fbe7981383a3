#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "noise.hpp"
#include "tonra/errors.hpp"

using namespace tonra::model;

namespace {

constexpr double pi = 3.14159265358979323846;

// synthetic ring: period T, 20 free edges, then a kick every 3 periods on node at phase x,
// each moving every later edge by h(x) q
struct Synthetic {
    std::vector<Kick> kicks;
    std::vector<double> edges;
};

template <typename Sensitivity>
Synthetic synthetic_ring(double period, int kicks, double charge, Sensitivity h)
{
    Synthetic ring;
    std::vector<double> shifts;
    double shift = 0;
    for (int k = 0; k < kicks; ++k) {
        const double phase = (k + 0.3) / kicks;
        const double time = (20 + 3 * k + phase) * period + shift;
        ring.kicks.push_back({"a", time, charge});
        shift += h(phase) * charge;
        shifts.push_back(shift);
    }
    const int count = 20 + 3 * kicks + 3;
    for (int m = 0; m < count; ++m) {
        double edge = m * period;
        for (int k = 0; k < kicks; ++k)
            if (ring.kicks[static_cast<std::size_t>(k)].time < edge)
                edge = m * period + shifts[static_cast<std::size_t>(k)];
        ring.edges.push_back(edge);
    }
    return ring;
}

// a plain type-II loop: L = K (R + 1/(s C1)) / s with K = 2 I Kvco / N
LinearLoop second_order()
{
    LinearLoop loop;
    loop.current = 200e-6;
    loop.resistance = 1.6e3;
    loop.c1 = 35e-12;
    loop.c2 = 1e-21;
    loop.kvco = 1.5e9;
    loop.n = 8.8;
    return loop;
}

RandomSources silent(double fref)
{
    RandomSources sources{};
    sources.reference = {{1e3, -400}, {1e9, -400}};
    sources.temperature = -273.15;
    sources.fref = fref;
    return sources;
}

std::vector<double> sine(std::size_t count, double rate, double frequency, double amplitude)
{
    std::vector<double> sequence;
    for (std::size_t i = 0; i < count; ++i)
        sequence.push_back(amplitude * std::sin(2 * pi * frequency * static_cast<double>(i) / rate + 0.4));
    return sequence;
}

}  // namespace

int main()
{
    // impulse sensitivity from kicks: a sine on an offset, both recovered at the kick phases
    {
        auto h = [](double x) { return 0.3 + 0.5 * std::sin(2 * pi * x); };
        const Synthetic ring = synthetic_ring(220e-12, 24, 1e-15, h);
        const RingSensitivity measured = impulse_sensitivity(ring.kicks, ring.edges);
        CHECK_NEAR(measured.period, 220e-12, 1e-18);
        CHECK(measured.nodes.count("a") == 1);
        const Sensitivity& a = measured.nodes.at("a");
        CHECK(a.size() == 24);
        for (const SensitivityPoint& point : a)
            CHECK_NEAR(point.value, h(point.phase), 2e-3);
        CHECK_NEAR(sensitivity_at(a, 0.3 / 24 + 1.0), h(0.3 / 24), 2e-3);
        CHECK_NEAR(sensitivity_at(a, 0.0), h(23.3 / 24) + 0.7 * (h(0.3 / 24) - h(23.3 / 24)), 2e-3);
        // a ring still speeding up before the first kick
        Synthetic drifting = ring;
        for (std::size_t i = 0; i < 20; ++i)
            drifting.edges[i] -= 1e-14 * static_cast<double>((20 - i) * (20 - i));
        CHECK_THROWS(impulse_sensitivity(drifting.kicks, drifting.edges), tonra::MeasureError);
        // no lead before the first kick
        CHECK_THROWS(impulse_sensitivity(ring.kicks, {ring.edges.begin() + 19, ring.edges.end()}),
                     tonra::MeasureError);
    }

    // ring noise: one device from node a to ground, white and flicker, h = h1 sin (no dc)
    {
        auto h = [](double x) { return 0.4 * std::sin(2 * pi * x); };
        const Synthetic ring = synthetic_ring(220e-12, 48, 1e-15, h);
        NoiseData data;
        data.sense_resistance = 2;
        data.analysis_frequency = 1e6;
        data.kicks = ring.kicks;
        data.edges = ring.edges;
        data.terminals["m1"] = {"a", "vss"};
        const double white = 1e-22;   // A^2/Hz
        const double flicker = 1e-16; // A^2, 1e-22 A^2/Hz at 1 MHz
        const double total = std::sqrt((white + flicker / 1e6) * 4);
        const double flicker_density = std::sqrt(flicker / 1e6 * 4);
        for (int i = 0; i < 16; ++i)
            data.ring.push_back({i / 16.0, "a", "m1", total, flicker_density});
        const RingNoise noise = ring_noise(data);
        // mean of h^2 is h1^2 / 2
        CHECK_NEAR(noise.white / (0.08 * white), 1.0, 0.01);
        CHECK(noise.flicker < 1e-3 * 0.08 * flicker);
        CHECK(noise.source_white == 0);
        data.source_node = "a";
        CHECK_NEAR(ring_noise(data).source_white / noise.white, 1.0, 1e-9);
        data.source_node.clear();

        // the oscillator tutorial's relation: L = Gamma_rms^2 S / (2 qmax^2 dw^2), Gamma = w0 qmax h
        const double w0 = 2 * pi / noise.period;
        const double qmax = 50e-15;
        const double gamma_rms = w0 * qmax * 0.4 / std::sqrt(2.0);
        const double dw = 2 * pi * 1e6;
        const double expected = gamma_rms * gamma_rms * white / (2 * qmax * qmax * dw * dw);
        const double computed = w0 * w0 * noise.white / (dw * dw) / 2;
        CHECK_NEAR(computed / expected, 1.0, 0.01);

        // with a dc part the flicker term is (mean h)^2 K
        auto offset = [](double x) { return 0.1 + 0.4 * std::sin(2 * pi * x); };
        const Synthetic shifted = synthetic_ring(220e-12, 48, 1e-15, offset);
        data.kicks = shifted.kicks;
        data.edges = shifted.edges;
        CHECK_NEAR(ring_noise(data).flicker / (0.01 * flicker), 1.0, 0.01);

        // a device between two nodes that move alike adds nothing
        data.terminals["m1"] = {"a", "b"};
        data.mirrors["b"] = {"a", 0.0};
        CHECK(ring_noise(data).white < 1e-9 * noise.white);
        // the mirror half a period on doubles a sine's difference
        data.mirrors["b"] = {"a", 0.5};
        data.kicks = ring.kicks;
        data.edges = ring.edges;
        CHECK_NEAR(ring_noise(data).white / (4 * 0.08 * white), 1.0, 0.01);
    }

    // detector: white by share, flicker by the mean amplitude
    {
        NoiseData data;
        data.sense_resistance = 1;
        data.analysis_frequency = 1e6;
        data.detector = {{0.5, "tail", std::sqrt(4e-22), 0.0}, {0.5, "tail", 0.0, 0.0},
                         {0.25, "load", std::sqrt(2e-22), std::sqrt(1e-22)},
                         {0.75, "load", std::sqrt(2e-22), std::sqrt(1e-22)}};
        const CurrentNoise noise = detector_noise(data);
        CHECK_NEAR(noise.white / 3e-22, 1.0, 1e-9);
        CHECK_NEAR(noise.flicker / 1e-16, 1.0, 1e-9);
    }

    // white detector current through a plain type-II loop: the noise bandwidth
    // B = (wn / 2)(zeta + 1 / (4 zeta)), so the jitter is S B / (2 I fref)^2
    {
        const LinearLoop loop = second_order();
        const double gain = 2 * loop.current * loop.kvco / loop.n;
        const double wn = std::sqrt(gain / loop.c1);
        const double zeta = gain * loop.resistance / (2 * wn);
        const double noise_bandwidth = wn / 2 * (zeta + 1 / (4 * zeta));
        const double fout = 4.4e9;
        const double fref = fout / loop.n;
        RandomSources sources = silent(fref);
        sources.detector = {1e-22, 0};
        const Densities sum = integrated(sources, loop, fout, 1, 1e12);
        const double expected = 1e-22 * noise_bandwidth / std::pow(2 * loop.current * fref, 2);
        CHECK_NEAR(sum.detector / expected, 1.0, 0.01);
        CHECK(sum.oscillator == 0 && sum.reference < 1e-40);

        // white ring noise W / w^2 through 1 / (1 + L): W / (8 zeta wn)
        sources.detector = {0, 0};
        sources.ring = RingNoise{};
        sources.ring.white = 1e-6;
        sources.ring.period = 1 / fout;
        const Densities ring = integrated(sources, loop, fout, 1, 1e12);
        CHECK_NEAR(ring.oscillator / (1e-6 / (8 * zeta * wn)), 1.0, 0.01);

        // divider jitter: white timing of variance s^2 at fref, low-passed by the loop
        sources.ring.white = 0;
        sources.divider = 1e-13;
        const Densities divider = integrated(sources, loop, fout, 1, 1e12);
        CHECK_NEAR(divider.divider / (2e-26 / fref * noise_bandwidth), 1.0, 0.01);

        // the band limits cut a source: nothing of the detector below 10 kHz counts
        sources.divider = 0;
        sources.detector = {1e-22, 0};
        const Densities low = integrated(sources, loop, fout, 1, 1e4);
        CHECK_NEAR(low.detector / (1e-22 * 1e4 / std::pow(2 * loop.current * fref, 2)), 1.0, 0.01);
    }

    // reference profile: log-linear between points, held beyond them
    {
        const std::vector<ProfilePoint> profile = {{1e4, -120}, {1e6, -150}};
        CHECK_NEAR(reference_dbc(profile, 1e5), -135, 1e-9);
        CHECK_NEAR(reference_dbc(profile, 1e3), -120, 1e-9);
        CHECK_NEAR(reference_dbc(profile, 1e8), -150, 1e-9);
    }

    // phase modulation of 0.01 rad at 1.2345 MHz: a line of 20 log10(0.01 / 2) dBc and
    // 0.01 / sqrt(2) rad rms
    {
        const double rate = 500e6;
        const std::vector<double> phase = sine(50000, rate, 1.2345e6, 0.01);
        const Line line = largest_line(phase, rate, 10e3, 100e6);
        CHECK_NEAR(line.dbc, 20 * std::log10(0.005), 0.1);
        CHECK_NEAR(line.frequency / 1.2345e6, 1.0, 0.005);
        CHECK_NEAR(std::sqrt(band_variance(phase, rate, 10e3, 100e6)) / (0.01 / std::sqrt(2.0)), 1.0, 0.01);

        // outside the band: 150 MHz, and 1 kHz over a long record
        const std::vector<double> high = sine(50000, rate, 150e6, 1.0);
        CHECK(band_variance(high, rate, 10e3, 100e6) < 1e-3 * 0.5);
        const std::vector<double> low = sine(1u << 20, rate, 1e3, 1.0);
        CHECK(band_variance(low, rate, 10e3, 100e6) < 1e-3 * 0.5);
        CHECK_THROWS(band_variance(std::vector<double>(8, 1.0), rate, 10e3, 100e6), tonra::MeasureError);
    }

    // the loop answers a slow move of the interpolated edge with the opposite move of the ring,
    // which cancels a ring timing equal to the move and doubles one of the other sign
    {
        const double rate = 500e6;
        LockedRun run{};
        run.timing = sine(50000, rate, 100e3, 1e-12);
        const std::vector<double> extra = run.timing;
        const double alone = band_variance(run.timing, rate, 10e3, 100e6);
        const double left = band_variance(perturbed_spectrum(run, second_order(), extra, rate), 50000, rate, 10e3, 100e6);
        CHECK(left < 1e-4 * alone);
        std::vector<double> opposite;
        for (const double value : extra)
            opposite.push_back(-value);
        const double doubled = band_variance(perturbed_spectrum(run, second_order(), opposite, rate), 50000, rate, 10e3, 100e6);
        CHECK_NEAR(doubled / alone, 4.0, 0.01);
        CHECK_THROWS(perturbed_spectrum(run, second_order(), std::vector<double>(10, 0.0), rate), tonra::MeasureError);
    }

    // a seed's INL: unit 0 16 % strong
    {
        std::array<double, units> currents{};
        currents.fill(1.0);
        currents[0] = 1.16;
        std::array<double, units + 1> matched{};
        matched[8] = 0.1;
        const auto inl = seed_inl(matched, currents);
        CHECK_NEAR(inl[0], 0, 1e-12);
        CHECK_NEAR(inl[1], 16 * 1.16 / 16.16 - 1, 1e-12);
        CHECK_NEAR(inl[8], 0.1 + 16 * 8.16 / 16.16 - 8, 1e-12);
        CHECK_NEAR(inl[16], 0, 1e-12);
        CHECK(inl[15] > 0);

        const std::vector<double> error = interpolation_error({0, 1, 8, 16}, inl, matched, 2e-12, 0, 200e-12);
        CHECK_NEAR(error[0], 0, 1e-20);
        CHECK_NEAR(error[1], inl[1] * 200e-12 / 16 + 2e-12 / 16, 1e-20);
        CHECK_NEAR(error[3], 2e-12, 1e-20);
    }

    // the worst, in both orders
    {
        CHECK(worst_index({1.0, 3.0, 2.0}) == 1);
        CHECK(worst_index({3.0, 1.0, 2.0}) == 0);
        CHECK(worst_index({1.0, 2.0, 3.0}) == 2);
        CHECK_THROWS(worst_index({}), tonra::MeasureError);
    }

    // noise files: the known one reads, a missing, garbled or short one fails
    {
        const std::string cases = TONRA_CASES;
        const NoiseData data = read_noise(cases + "/noise_known.txt");
        CHECK(data.kicks.size() == 2);
        CHECK(data.seeds.size() == 2);
        CHECK_NEAR(data.skew_bound, 2e-12, 1e-24);
        CHECK_NEAR(divider_jitter(data), 2 * 1e-6 / 1e10, 1e-20);
        CHECK_THROWS(read_noise(cases + "/noise_missing.txt"), tonra::InputError);
        CHECK_THROWS(read_noise(cases + "/noise_garbled.txt"), tonra::InputError);
        CHECK_THROWS(read_noise(cases + "/noise_short.txt"), tonra::InputError);
        CHECK_THROWS(read_noise(cases + "/noise_share.txt"), tonra::InputError);
    }

    return tonra_test::finish("model_noise");
}

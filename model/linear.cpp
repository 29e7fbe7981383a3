#include "linear.hpp"

#include <cmath>
#include <complex>

#include "tonra/errors.hpp"

namespace tonra::model {

namespace {

constexpr double pi = 3.14159265358979323846;
using Complex = std::complex<double>;

struct OpenLoop {
    double magnitude;
    double phase;  // radians, unwrapped
    Complex value;
};

OpenLoop open_loop(const LinearLoop& loop, double f)
{
    const double w = 2 * pi * f;
    const Complex s(0, w);
    const Complex series = loop.resistance + 1.0 / (s * loop.c1);
    const Complex filter = series / (1.0 + s * loop.c2 * series);
    const double kpd = loop.current / pi;
    const double kvco = 2 * pi * loop.kvco;

    double magnitude = kpd * std::abs(filter) * kvco / w / loop.n;
    double phase = std::arg(filter) - pi / 2 - w * loop.delay;
    if (loop.vs_pole > 0) {
        magnitude /= std::hypot(1.0, f / loop.vs_pole);
        phase -= std::atan(f / loop.vs_pole);
    }
    return {magnitude, phase, std::polar(magnitude, phase)};
}

double closed_loop(const LinearLoop& loop, double f)
{
    const Complex l = open_loop(loop, f).value;
    return std::abs(l / (1.0 + l));
}

// first f on a log grid where below(f) turns true, refined by bisection
template <typename Test>
double first_crossing(Test below, const char* what)
{
    constexpr int per_decade = 400;
    double low = 1e3;
    for (int i = 1; i <= 8 * per_decade; ++i) {
        double high = 1e3 * std::pow(10.0, static_cast<double>(i) / per_decade);
        if (below(high)) {
            for (int k = 0; k < 60; ++k) {
                const double middle = std::sqrt(low * high);
                (below(middle) ? high : low) = middle;
            }
            return std::sqrt(low * high);
        }
        low = high;
    }
    throw MeasureError(std::string("no ") + what + " from 1 kHz to 100 GHz");
}

}  // namespace

LoopResponse analyse(const LinearLoop& loop)
{
    if (!(loop.current > 0 && loop.resistance > 0 && loop.c1 > 0 && loop.c2 > 0 &&
          loop.kvco > 0 && loop.n > 0))
        throw MeasureError("the linear loop needs positive current, filter, gain and ratio");

    LoopResponse response{};
    response.crossover =
        first_crossing([&](double f) { return open_loop(loop, f).magnitude < 1.0; }, "crossover");
    response.phase_margin = 180.0 + open_loop(loop, response.crossover).phase * 180.0 / pi;
    response.bandwidth = first_crossing(
        [&](double f) { return closed_loop(loop, f) < 1.0 / std::sqrt(2.0); }, "-3 dB point");

    double peak = 1.0;
    for (double f = 1e3; f < response.bandwidth; f *= 1.01)
        peak = std::fmax(peak, closed_loop(loop, f));
    response.peaking_db = 20 * std::log10(peak);
    return response;
}

}  // namespace tonra::model

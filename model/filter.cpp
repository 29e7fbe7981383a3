#include "filter.hpp"

#include <cmath>

namespace tonra::model {

namespace {

// (exp(lambda t) - 1) / lambda, t at lambda = 0
double integral(double lambda, double t)
{
    if (std::fabs(lambda * t) < 1e-12)
        return t;
    return std::expm1(lambda * t) / lambda;
}

}  // namespace

Filter::Filter(double resistance, double c1, double c2, double preset_resistance)
    : resistance_(resistance), c1_(c1), c2_(c2), preset_conductance_(1.0 / preset_resistance)
{
}

Filter::State Filter::advance(const State& state, double current, bool preset,
                              double preset_voltage, double dt) const
{
    const double g = preset ? preset_conductance_ : 0.0;

    // dx/dt = A x + b with x = (vctrl, zero)
    const double a11 = -1.0 / (resistance_ * c2_);
    const double a12 = 1.0 / (resistance_ * c2_);
    const double a21 = 1.0 / (resistance_ * c1_);
    const double a22 = -1.0 / (resistance_ * c1_) - g / c1_;
    const double b1 = current / c2_;
    const double b2 = g * preset_voltage / c1_;

    // real eigenvalues of an RC network; the determinant is written out so that it is
    // exactly zero without the preset
    const double trace = a11 + a22;
    const double determinant = g / (resistance_ * c1_ * c2_);
    const double root = std::sqrt(std::fmax(trace * trace / 4 - determinant, 0.0));
    const double lambda1 = trace / 2 - root;
    const double lambda2 = determinant / lambda1;
    const double spread = lambda1 - lambda2;

    // exp(A t) and its integral by Sylvester's formula
    const double e1 = std::exp(lambda1 * dt);
    const double e2 = std::exp(lambda2 * dt);
    const double i1 = integral(lambda1, dt);
    const double i2 = integral(lambda2, dt);
    auto diagonal = [&](double w1, double w2, double entry) {
        return (w1 * (entry - lambda2) - w2 * (entry - lambda1)) / spread;
    };
    auto across = [&](double w1, double w2, double entry) { return (w1 - w2) * entry / spread; };
    const double m11 = diagonal(e1, e2, a11);
    const double m12 = across(e1, e2, a12);
    const double m21 = across(e1, e2, a21);
    const double m22 = diagonal(e1, e2, a22);
    const double n11 = diagonal(i1, i2, a11);
    const double n12 = across(i1, i2, a12);
    const double n21 = across(i1, i2, a21);
    const double n22 = diagonal(i1, i2, a22);

    return {m11 * state.vctrl + m12 * state.zero + n11 * b1 + n12 * b2,
            m21 * state.vctrl + m22 * state.zero + n21 * b1 + n22 * b2};
}

}  // namespace tonra::model

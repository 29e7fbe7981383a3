#pragma once

namespace tonra::model {

// series R and C1 from vctrl to ground, shunt C2 on vctrl; the preset pulls the C1 node
// (zero) to a voltage through preset_r
class Filter {
public:
    struct State {
        double vctrl;
        double zero;
    };

    Filter(double resistance, double c1, double c2, double preset_resistance);

    // exact for a constant current into vctrl over dt
    State advance(const State& state, double current, bool preset, double preset_voltage,
                  double dt) const;

private:
    double resistance_;
    double c1_;
    double c2_;
    double preset_conductance_;
};

}  // namespace tonra::model

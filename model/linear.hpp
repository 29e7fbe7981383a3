#pragma once

namespace tonra::model {

struct LinearLoop {
    double current;      // total detector current, A; Kpd = I / pi per radian
    double resistance;
    double c1;
    double c2;
    double kvco;         // Hz/V, magnitude
    double n;
    double delay = 0;    // detector averaging delay, s
    double vs_pole = 0;  // Hz, none at zero
};

struct LoopResponse {
    double bandwidth;     // closed-loop -3 dB, Hz
    double crossover;     // open-loop unity gain, Hz
    double phase_margin;  // degrees
    double peaking_db;
};

// throws MeasureError when a point is not found from 1 kHz to 100 GHz
LoopResponse analyse(const LinearLoop& loop);

}  // namespace tonra::model

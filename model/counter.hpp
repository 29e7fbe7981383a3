#pragma once

namespace tonra::model {

// ripple counter of ck/2: counts while enabled, holds when disabled, clears on enable
class Counter {
public:
    void enable(bool level);
    void clock();
    int q() const { return (edges_ / 2) & 0x3ff; }

private:
    bool enabled_ = false;
    int edges_ = 0;
};

}  // namespace tonra::model

#pragma once

#include <cstdint>
#include <deque>
#include <memory>

#include "counter.hpp"

class Vtonra_logic;
class Vtonra_modulator;
class VerilatedContext;

namespace tonra::model {

// the digital outputs that the analog blocks see
struct Controls {
    bool en = false;
    int band = 0;
    int coarse = 1;
    int gain = 3;
    int psel = 0;
    bool pre = true;
    // the tracking cell's hold, which the model leaves out with the cell
    bool track_hold = true;
    bool cnt_en = false;
    int mod = 0;
    int half = 8;
    int weight = 0;
};

class Control {
public:
    virtual ~Control() = default;
    virtual void reference(bool level) = 0;
    virtual void feedback(bool level) = 0;
    virtual void count(const Count& count) = 0;
    virtual Controls outputs() const = 0;
};

// register addresses
enum Register : int { nfrac_register = 0, control_register = 1, status_register = 2, count_register = 3 };

struct Status {
    bool locked;
    int band;
    int gain;
    bool band_low;
    bool band_high;
    bool timeout;
    bool gain_range;
    int state;
    bool lock_loss;
    int coarse;
};

Status decode_status(std::uint32_t word);
std::uint32_t nfrac_word(double nfrac);

// the Verilated tonra_logic; register writes wait for the next rising refclk edge
class Logic : public Control {
public:
    Logic();
    ~Logic() override;

    void reset(bool asserted);
    void write(int address, std::uint32_t data);
    // rising refclk edges with no write, ahead of the writes queued after
    void wait(int cycles);

    // reg_rdata for the register selected; the selection holds until changed
    void select(int address);
    std::uint32_t read() const;

    void reference(bool level) override;
    void feedback(bool level) override;
    void count(const Count& count) override;
    Controls outputs() const override;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtonra_logic> top_;
    std::deque<std::pair<int, std::uint32_t>> writes_;
    bool writing_ = false;
};

// fixed codes around the modulator alone, for a loop started at its preset codes
class FixedCodes : public Control {
public:
    FixedCodes(double nfrac, int band, int gain, int coarse, bool interpolator = true);
    ~FixedCodes() override;

    void reference(bool) override {}
    void feedback(bool level) override;
    void count(const Count&) override {}
    Controls outputs() const override;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtonra_modulator> top_;
    int band_;
    int gain_;
    int coarse_;
};

}  // namespace tonra::model

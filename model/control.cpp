#include "control.hpp"

#include <bitset>
#include <cmath>
#include <stdexcept>

#include "Vtonra_logic.h"
#include "Vtonra_modulator.h"
#include "verilated.h"

namespace tonra::model {

namespace {

int ones(std::uint32_t word)
{
    return static_cast<int>(std::bitset<32>(word).count());
}

// bt[k] = 1 for k >= band
int band_of(std::uint32_t thermometer)
{
    return 15 - ones(thermometer & 0x7fff);
}

}  // namespace

Status decode_status(std::uint32_t word)
{
    Status status{};
    status.locked = word & 1;
    status.band = static_cast<int>((word >> 1) & 0xf);
    status.gain = static_cast<int>((word >> 5) & 0x7);
    status.band_low = (word >> 8) & 1;
    status.band_high = (word >> 9) & 1;
    status.timeout = (word >> 10) & 1;
    status.gain_range = (word >> 11) & 1;
    status.state = static_cast<int>((word >> 12) & 0xf);
    status.lock_loss = (word >> 16) & 1;
    status.coarse = static_cast<int>((word >> 17) & 0x3);
    return status;
}

std::uint32_t nfrac_word(double nfrac)
{
    const double integer = std::floor(nfrac);
    if (integer < 8 || integer > 9)
        throw std::invalid_argument("NFRAC must lie from 8.0 to 9.99");
    const auto fraction = static_cast<std::uint32_t>(std::lround((nfrac - integer) * (1 << 20)));
    if (fraction >= (1u << 20))
        throw std::invalid_argument("NFRAC fraction rounds up to the next integer");
    return (static_cast<std::uint32_t>(integer) << 20) | fraction;
}

Logic::Logic() : context_(std::make_unique<VerilatedContext>())
{
    top_ = std::make_unique<Vtonra_logic>(context_.get());
    top_->refclk = 0;
    top_->fbc = 0;
    top_->count = 0;
    top_->qp = 0;
    top_->rb = 0;
    top_->reg_write = 0;
    top_->reg_addr = status_register;
    top_->reg_wdata = 0;

    // Verilator starts every flop at zero, the reset synchronizers' outputs among them, so a
    // falling rst_n alone would reach no flop behind them. Both clocks run with rst_n high
    // until the synchronizers release, and the falling rst_n then resets every flop.
    top_->rst_n = 1;
    top_->eval();
    for (int cycle = 0; cycle < 3; ++cycle) {
        top_->refclk = 1;
        top_->fbc = 1;
        top_->eval();
        top_->refclk = 0;
        top_->fbc = 0;
        top_->eval();
    }
    top_->rst_n = 0;
    top_->eval();
}

Logic::~Logic()
{
    top_->final();
}

void Logic::reset(bool asserted)
{
    top_->rst_n = asserted ? 0 : 1;
    top_->eval();
}

void Logic::write(int address, std::uint32_t data)
{
    writes_.push_back({address, data});
}

void Logic::wait(int cycles)
{
    for (int i = 0; i < cycles; ++i)
        writes_.push_back({-1, 0});
}

void Logic::select(int address)
{
    top_->reg_addr = static_cast<std::uint8_t>(address);
    top_->eval();
}

std::uint32_t Logic::read() const
{
    return top_->reg_rdata;
}

void Logic::reference(bool level)
{
    // a write is presented before the rising edge and taken down after it
    if (level && !writes_.empty()) {
        const auto [address, data] = writes_.front();
        writes_.pop_front();
        if (address >= 0) {
            top_->reg_write = 1;
            top_->reg_addr = static_cast<std::uint8_t>(address);
            top_->reg_wdata = data & 0xffffff;
            top_->eval();
            writing_ = true;
        }
    }
    top_->refclk = level;
    top_->eval();
    if (level && writing_) {
        top_->reg_write = 0;
        top_->reg_addr = status_register;
        top_->eval();
        writing_ = false;
    }
}

void Logic::feedback(bool level)
{
    top_->fbc = level;
    top_->eval();
}

void Logic::count(const Count& count)
{
    top_->count = static_cast<std::uint16_t>(count.q & 0x3ff);
    top_->qp = static_cast<std::uint8_t>(count.qp & 1);
    top_->rb = static_cast<std::uint8_t>(count.rb & 3);
    top_->eval();
}

Controls Logic::outputs() const
{
    Controls controls;
    controls.en = top_->en;
    controls.band = band_of(top_->bt);
    controls.coarse = top_->coarse;
    controls.gain = top_->gain;
    controls.psel = top_->psel;
    controls.pre = top_->pre;
    controls.track_hold = top_->track_hold;
    controls.cnt_en = top_->cnt_en;
    controls.mod = top_->mod;
    controls.half = top_->half;
    controls.weight = ones(top_->weight);
    return controls;
}

FixedCodes::FixedCodes(double nfrac, int band, int gain, int coarse, bool interpolator)
    : context_(std::make_unique<VerilatedContext>()), band_(band), gain_(gain), coarse_(coarse)
{
    const std::uint32_t word = nfrac_word(nfrac);
    top_ = std::make_unique<Vtonra_modulator>(context_.get());
    top_->clk = 0;
    top_->hold = 0;
    top_->pi_en = interpolator;
    top_->nint = static_cast<std::uint8_t>(word >> 20);
    top_->alpha = word & 0xfffff;
    top_->rst_n = 1;
    top_->eval();
    top_->rst_n = 0;
    top_->eval();
    top_->rst_n = 1;
    top_->eval();
}

FixedCodes::~FixedCodes()
{
    top_->final();
}

void FixedCodes::feedback(bool level)
{
    top_->clk = level;
    top_->eval();
}

Controls FixedCodes::outputs() const
{
    Controls controls;
    controls.en = true;
    controls.band = band_;
    controls.coarse = coarse_;
    controls.gain = gain_;
    controls.psel = 0;
    controls.pre = false;
    controls.track_hold = false;
    controls.cnt_en = false;
    controls.mod = top_->mod;
    controls.half = top_->half;
    controls.weight = ones(top_->therm);
    return controls;
}

}  // namespace tonra::model

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <set>
#include <string>
#include <vector>

#include "oscillator.hpp"
#include "parameters.hpp"
#include "scenario.hpp"
#include "tonra/errors.hpp"

using namespace tonra::model;

namespace {

// sequencer states as STATUS[15:12] shows them
enum State : int {
    idle = 0,
    bias = 1,
    oscillator = 2,
    band_search = 3,
    calibrate = 4,
    release = 5,
    acquire = 6,
    locked_state = 7,
    relock = 8,
    fault = 9,
    coarse_window = 10
};

// design values of the logic's gain calibration
constexpr double gain_ratio = 1.16;
constexpr double calibration_design = 14.45;
constexpr double calibration_window = 136;
constexpr double count_window = 64;
constexpr double cold_start_limit = 2e-6;
constexpr double relock_limit = 400e-9;

struct Result {
    std::string name;
    std::vector<std::string> misses;
    std::string note;
    // loop gain at the calibrated code against the design, where the wanted code is in range
    double gain_error = NAN;
};

class Case {
public:
    explicit Case(std::string name) { result_.name = std::move(name); }

    void check(bool passed, const std::string& what)
    {
        if (!passed)
            result_.misses.push_back(what);
    }

    void gain_error(double error) { result_.gain_error = error; }

    void note(const std::string& text)
    {
        if (!result_.note.empty())
            result_.note += ", ";
        result_.note += text;
    }

    Result result() const { return result_; }

private:
    Result result_;
};

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// STATUS at every rising reference edge
struct History {
    std::vector<double> time;
    std::vector<Status> status;

    void attach(Session& session)
    {
        session.loop.on_reference_rise = [this, &session](double at) {
            time.push_back(at);
            status.push_back(session.status());
        };
    }

    bool visits(int state, double from, double to = INFINITY) const
    {
        for (std::size_t i = 0; i < time.size(); ++i)
            if (time[i] >= from && time[i] <= to && status[i].state == state)
                return true;
        return false;
    }

    double first(int state, double from) const
    {
        for (std::size_t i = 0; i < time.size(); ++i)
            if (time[i] >= from && status[i].state == state)
                return time[i];
        return -1;
    }

    bool ever_locked(double from = 0, double to = INFINITY) const
    {
        for (std::size_t i = 0; i < time.size(); ++i)
            if (time[i] >= from && time[i] <= to && status[i].locked)
                return true;
        return false;
    }

    // first time lock is asserted after from, and whether it then holds to the end
    double lock_time(double from = 0) const
    {
        for (std::size_t i = 0; i < time.size(); ++i)
            if (time[i] >= from && status[i].locked)
                return time[i];
        return -1;
    }

    bool holds_lock(double from) const
    {
        bool seen = false;
        for (std::size_t i = 0; i < time.size(); ++i) {
            if (time[i] < from)
                continue;
            seen = true;
            if (!status[i].locked)
                return false;
        }
        return seen;
    }

    const Status& last() const { return status.back(); }
};

std::uint32_t coarse_override(int code)
{
    return (1u << 11) | (static_cast<std::uint32_t>(code) << 12);
}

// band the search must keep: the nearest at vpre at the coarse code in use, either of two
// within two counts
bool right_band(const Parameters& parameters, double nfrac, int band, int code)
{
    const Oscillator ring(parameters);
    const double target = nfrac * parameters.fref;
    const double resolution = 2.0 / (count_window / (2 * parameters.fref));
    double best = INFINITY;
    for (int b = 0; b < bands; ++b)
        best = std::min(best, std::fabs(ring.frequency(b, code, parameters.vpre) - target));
    return std::fabs(ring.frequency(band, code, parameters.vpre) - target) <= best + resolution;
}

// gain code from the calibration difference D of the model's own steps at code 3, in half
// periods of the ring over the window
struct GainExpectation {
    double difference;
    double wanted;  // unrounded code
    int code;
    bool out_of_range;
};

GainExpectation expected_gain(const Parameters& parameters, double nfrac, int band, int coarse)
{
    const Oscillator ring(parameters);
    const CalibrationStep& step = parameters.calibration[3];
    const double difference =
        2 * (ring.frequency(band, coarse, step.down) - ring.frequency(band, coarse, step.up)) *
        calibration_window / parameters.fref;
    const double wanted =
        3 + std::log(calibration_design * nfrac / difference) / std::log(gain_ratio);
    const long code = std::lround(wanted);
    return {difference, wanted, static_cast<int>(std::clamp(code, 0L, 7L)), code < 0 || code > 7};
}

// COUNT[21:10], the logic's last calibration difference
int logic_difference(Session& session)
{
    session.logic.select(count_register);
    const std::uint32_t word = session.logic.read();
    session.logic.select(status_register);
    return static_cast<int>((word >> 10) & 0xfff);
}

void check_gain(Case& c, Session& session, double nfrac, const Status& status)
{
    const Parameters& parameters = session.parameters;
    const GainExpectation expected = expected_gain(parameters, nfrac, status.band, status.coarse);
    c.note("gain " + std::to_string(status.gain) + format(" (wanted %.2f", expected.wanted) +
           format(", D %.1f,", expected.difference) + " logic " + std::to_string(logic_difference(session)) + ")");

    // the detector current sets the loop gain, D x I(code) / I(3) against CAL_DESIGN x NFRAC
    if (!expected.out_of_range) {
        const double error = expected.difference * parameters.gain_ratio.at(static_cast<std::size_t>(status.gain)) /
                                 (calibration_design * nfrac) - 1;
        c.gain_error(error);
        c.note(format("loop gain %+.1f %%", error * 100));
    }
    // a wanted code within a tenth of a boundary may round either way on the count
    const double edge = std::fabs(expected.wanted - std::floor(expected.wanted) - 0.5);
    if (edge < 0.1 && expected.wanted > -0.5 && expected.wanted < 7.5)
        c.check(std::abs(status.gain - static_cast<int>(std::floor(expected.wanted + 0.5))) <= 1 &&
                    std::abs(status.gain - static_cast<int>(std::floor(expected.wanted))) <= 1,
                "gain code " + std::to_string(status.gain) + " is neither code next to the boundary");
    else
        c.check(status.gain == expected.code, "gain code " + std::to_string(status.gain) +
                                                  " instead of " + std::to_string(expected.code));
    // likewise the range flag, within a tenth of either end of the range
    const bool range_end = std::fabs(expected.wanted - 7.5) < 0.1 || std::fabs(expected.wanted + 0.5) < 0.1;
    if (!range_end)
        c.check(status.gain_range == expected.out_of_range,
                expected.out_of_range ? "no calibration range flag" : "false calibration range flag");
}

void check_clean_lock(Case& c, const Session& session, const History& history, double from)
{
    const Status& last = history.last();
    const double locked_at = history.lock_time(from);
    c.check(locked_at >= 0, "lock never asserted");
    c.check(locked_at >= 0 && history.holds_lock(locked_at), "lock not held once asserted");
    c.check(!last.band_low && !last.band_high, "band error flag");
    c.check(!last.timeout, "time-out flag");
    c.check(last.state == locked_state, "final state " + std::to_string(last.state));

    const double vctrl = session.mean_zero(100e-9);
    c.note(format("vctrl %.3f V", vctrl));
    c.check(vctrl > session.parameters.window_low && vctrl < session.parameters.window_high,
            "lock point outside the usable window");
}

// cold start to lock within 2 us, the coarse code the band table was measured at, right band
// and gain, no flags
Result cold_start_case(const Parameters& parameters, double nfrac)
{
    Case c("cold start at NFRAC " + format("%.4g", nfrac));
    Session session(parameters, nfrac);
    History history;
    history.attach(session);
    const Outcome outcome = cold_start(session, 4e-6, 0.5e-6);

    c.check(outcome.settle >= 0, "frequency never settled: " + outcome.failure);
    if (outcome.settle >= 0) {
        c.note(format("settled %.3f us", outcome.settle * 1e6));
        c.check(outcome.settle <= cold_start_limit, "settled after 2 us");
    }
    const Status& last = history.last();
    c.note("coarse " + std::to_string(last.coarse) + ", band " + std::to_string(last.band));
    c.check(history.visits(coarse_window, 0), "no coarse window");
    c.check(last.coarse == parameters.coarse_code, "coarse code " + std::to_string(last.coarse) + " instead of " +
                                                       std::to_string(parameters.coarse_code));
    c.check(right_band(parameters, nfrac, last.band, last.coarse),
            "band " + std::to_string(last.band) + " is not the nearest");
    check_gain(c, session, nfrac, last);
    check_clean_lock(c, session, history, 0);
    return c.result();
}

// a crossing's own set: cold starts over 4.0 to 4.8 GHz, each at the coarse code the model
// bench's calibration chose, in the nearest band at that code, at the gain code that the set's
// own calibration steps ask for, within 2 us and unflagged
Result crossing_case(const Parameters& parameters, const std::string& name)
{
    Case c("crossing " + name + ", cold starts over 4.0 to 4.8 GHz");
    constexpr int words = 9;
    double worst = 0;
    std::set<int> chosen;
    std::set<int> gains;
    double wanted_low = INFINITY;
    double wanted_high = -INFINITY;
    for (int i = 0; i < words; ++i) {
        const double nfrac = 8.0 + 1.6 * i / (words - 1);
        const std::string word = format("NFRAC %.2f", nfrac);
        Session session(parameters, nfrac);
        History history;
        history.attach(session);
        const Outcome outcome = cold_start(session, 4e-6, 0.5e-6);
        c.check(outcome.settle >= 0, word + ": frequency never settled: " + outcome.failure);
        if (outcome.settle >= 0) {
            worst = std::max(worst, outcome.settle);
            c.check(outcome.settle <= cold_start_limit, word + format(": settled after %.3f us", outcome.settle * 1e6));
        }
        const Status& last = history.last();
        chosen.insert(last.coarse);
        gains.insert(last.gain);
        c.check(last.coarse == parameters.coarse_code, word + ": coarse code " + std::to_string(last.coarse) +
                                                           ", the model bench chose " +
                                                           std::to_string(parameters.coarse_code));
        c.check(right_band(parameters, nfrac, last.band, last.coarse),
                word + ": band " + std::to_string(last.band) + " is not the nearest");
        const double wanted = expected_gain(parameters, nfrac, last.band, last.coarse).wanted;
        wanted_low = std::min(wanted_low, wanted);
        wanted_high = std::max(wanted_high, wanted);
        Case gain(word);
        check_gain(gain, session, nfrac, last);
        for (const std::string& miss : gain.result().misses)
            c.check(false, word + ": " + miss);
        c.check(!last.band_low && !last.band_high && !last.timeout && !last.gain_range && !last.lock_loss,
                word + ": a flag is raised");
        c.check(last.locked && history.holds_lock(history.lock_time()), word + ": lock not held");
    }
    const auto listed = [](const std::set<int>& values) {
        std::string text;
        for (const int value : values)
            text += (text.empty() ? "" : " and ") + std::to_string(value);
        return text;
    };
    c.note(std::to_string(words) + " words, coarse " + listed(chosen) + ", gain " + listed(gains) +
           format(" (wanted %.2f", wanted_low) + format(" to %.2f)", wanted_high) +
           format(", slowest %.3f us", worst * 1e6));
    return c.result();
}

// the coarse override holds the code from the write on, and no coarse window runs
Result coarse_override_case(const Parameters& parameters, int code)
{
    Case c("coarse override at code " + std::to_string(code));
    constexpr double nfrac = 8.825;
    Session session(parameters, nfrac, control_run | control_interpolator | coarse_override(code));
    History history;
    history.attach(session);
    const Outcome outcome = cold_start(session, 4e-6, 0.5e-6);

    c.check(outcome.settle >= 0, "frequency never settled: " + outcome.failure);
    if (outcome.settle >= 0)
        c.note(format("settled %.3f us", outcome.settle * 1e6));
    bool held = true;
    for (std::size_t i = 0; i < history.time.size(); ++i)
        if (history.status[i].state != idle)
            held = held && history.status[i].coarse == code;
    c.check(held, "STATUS left the override's code");
    c.check(session.loop.controls().coarse == code, "the ring does not run at the override's code");
    c.check(!history.visits(coarse_window, 0), "a coarse window ran under the override");
    const Status& last = history.last();
    c.note("band " + std::to_string(last.band));
    c.check(right_band(parameters, nfrac, last.band, code), "band " + std::to_string(last.band) + " is not the nearest");
    check_clean_lock(c, session, history, 0);
    return c.result();
}

// words on both sides of and at the midpoint between the vpre frequencies of adjacent bands
Result boundary_case(const Parameters& parameters)
{
    Case c("band search across every band boundary in range");
    const Oscillator ring(parameters);
    int words = 0;
    for (int band = 0; band + 1 < bands; ++band) {
        const double low = ring.frequency(band, parameters.vpre) / parameters.fref;
        const double high = ring.frequency(band + 1, parameters.vpre) / parameters.fref;
        for (const double share : {0.25, 0.5, 0.75}) {
            const double nfrac = std::round((low + share * (high - low)) * 1e5) / 1e5;
            if (nfrac < 8.0 || nfrac > 9.6)
                continue;
            ++words;
            Session session(parameters, nfrac);
            History history;
            history.attach(session);
            session.loop.run_until(3e-6);
            const Status& last = history.last();
            const std::string word = format("NFRAC %.5f", nfrac);
            c.check(right_band(parameters, nfrac, last.band, last.coarse),
                    word + ": band " + std::to_string(last.band) + " is not the nearest");
            c.check(last.locked && !last.band_low && !last.band_high && !last.timeout,
                    word + ": no clean lock");
        }
    }
    c.note(std::to_string(words) + " words");
    c.check(words >= 6, "fewer than 6 words in range");
    return c.result();
}

// slowest and fastest frequency of a band over the usable window
std::pair<double, double> reach(const Parameters& parameters, int band)
{
    const Oscillator ring(parameters);
    const double a = ring.frequency(band, parameters.window_low);
    const double b = ring.frequency(band, parameters.window_high);
    return {std::min(a, b), std::max(a, b)};
}

void scale_bands(Parameters& parameters, double scale)
{
    for (auto& table : parameters.band_table)
        for (BandPoint& point : table)
            point.frequency *= scale;
}

// the bands moved so that the end band misses the target by 10 %, the coarse code held at
// the table's own by its override
Result band_error_case(const Parameters& nominal, double nfrac, bool low)
{
    Case c(std::string("target beyond band ") + (low ? "0" : "15"));
    Parameters parameters = nominal;
    const double target = nfrac * parameters.fref;
    const double scale = low ? 1.10 * target / reach(parameters, 0).first
                             : 0.90 * target / reach(parameters, 15).second;
    scale_bands(parameters, scale);
    c.note(format("bands x %.3f", scale));

    Session session(parameters, nfrac,
                    control_run | control_interpolator | coarse_override(parameters.coarse_code));
    History history;
    history.attach(session);
    session.loop.run_until(4e-6);

    const Status& last = history.last();
    c.check(low ? last.band_low : last.band_high, "band error flag not raised");
    c.check(low ? !last.band_high : !last.band_low, "the other band flag raised");
    c.check(last.band == (low ? 0 : 15), "band " + std::to_string(last.band));
    c.check(last.state == fault, "final state " + std::to_string(last.state) + ", not fault");
    c.check(!history.ever_locked(), "false lock");
    c.check(session.loop.controls().pre, "detector not parked in fault");
    return c.result();
}

// the ring slowed so that the coarse window moves the code from 1 to 2, and the target at the
// midpoint of two adjacent bands at vpre at code 2
Result coarse_midpoint_case(const Parameters& nominal)
{
    constexpr int code = 2;
    Case c("band midpoint at coarse code 2, chosen at cold start");
    Parameters parameters = nominal;

    // band 8 at code 1 to 3.5 GHz, a count of 112 in the middle of code 2's bin
    scale_bands(parameters, 3.5e9 / Oscillator(parameters).frequency(8, 1, parameters.vpre));
    const Oscillator ring(parameters);
    int lower = -1;
    double nfrac = 0;
    for (int band = 0; band + 1 < bands; ++band) {
        const double middle = (ring.frequency(band, code, parameters.vpre) +
                               ring.frequency(band + 1, code, parameters.vpre)) / 2 / parameters.fref;
        if (middle >= 8.0 && middle <= 9.6 && (lower < 0 || std::fabs(middle - 8.8) < std::fabs(nfrac - 8.8))) {
            lower = band;
            nfrac = middle;
        }
    }
    c.check(lower >= 0, "no band midpoint at code 2 lies from 8.0 to 9.6");
    if (lower < 0)
        return c.result();
    c.note(format("NFRAC %.5f", nfrac) + ", bands " + std::to_string(lower) + " and " + std::to_string(lower + 1));

    Session session(parameters, nfrac);
    History history;
    history.attach(session);
    const Outcome outcome = cold_start(session, 4e-6, 0.5e-6);

    bool from_one = false;
    for (std::size_t i = 0; i < history.time.size(); ++i)
        from_one = from_one || (history.status[i].state == coarse_window && history.status[i].coarse == 1);
    c.check(from_one, "no coarse window at code 1");
    const Status& last = history.last();
    c.check(last.coarse == code && session.loop.controls().coarse == code,
            "coarse code " + std::to_string(last.coarse) + " instead of 2");
    c.note("band " + std::to_string(last.band));
    c.check(last.band == lower || last.band == lower + 1,
            "band " + std::to_string(last.band) + " brackets nothing");
    c.check(outcome.settle >= 0, "frequency never settled: " + outcome.failure);
    if (outcome.settle >= 0) {
        c.note(format("settled %.3f us", outcome.settle * 1e6));
        c.check(outcome.settle <= cold_start_limit, "settled after 2 us");
    }
    check_clean_lock(c, session, history, 0);
    return c.result();
}

// lock, then cycles of missing reference; relock keeps band and gain
Result reference_loss_case(const Parameters& parameters, bool stuck_high)
{
    Case c(std::string("20 missing reference cycles, stuck ") + (stuck_high ? "high" : "low"));
    constexpr double nfrac = 8.825;
    Session session(parameters, nfrac);
    History history;
    history.attach(session);
    session.loop.run_until(3e-6);
    const Status before = session.status();
    c.check(before.locked, "not locked before the outage");

    Reference& reference = session.loop.reference();
    const double start = session.loop.time();
    reference.outage(start, 20, stuck_high);
    const double back = reference.return_time();
    session.loop.run_until(back + 1.5e-6);

    // the reference domain shows the old lock until its clock returns
    const double relocking = history.first(relock, start);
    c.check(relocking >= 0, "relock state never entered");
    c.check(!history.visits(band_search, start), "band search restarted");
    const Status& last = history.last();
    c.check(last.band == before.band && last.gain == before.gain, "band or gain changed");
    const double relocked = relocking >= 0 ? history.lock_time(relocking) : -1;
    c.check(relocked >= 0 && history.holds_lock(relocked), "lock not regained and held");
    try {
        const double settle = session.settle(back, 0.3e-6) - back;
        c.note(format("relocked %.0f ns", settle * 1e9));
        c.check(settle <= relock_limit, "frequency settled after 400 ns");
    } catch (const tonra::MeasureError& error) {
        c.check(false, std::string("frequency never settled: ") + error.what());
    }
    return c.result();
}

// an outage presets C1 and parks the detector, and the tracking cell keeps running
Result tracking_hold_case(const Parameters& parameters)
{
    Case c("tracking hold low through an outage");
    constexpr double nfrac = 8.825;
    Session session(parameters, nfrac);
    History history;
    bool held_in_search = false;
    session.loop.on_reference_rise = [&](double at) {
        history.time.push_back(at);
        history.status.push_back(session.status());
        held_in_search = held_in_search ||
                         (history.status.back().state == band_search && session.loop.controls().track_hold);
    };
    session.loop.run_until(3e-6);
    c.check(held_in_search, "tracking hold low in band search");
    c.check(session.status().locked, "not locked before the outage");
    c.check(!session.loop.controls().track_hold, "tracking hold high in lock");

    // refclk stops with the reference, so the outputs are read on a fine grid of time
    const double start = session.loop.time();
    session.loop.reference().outage(start, 20, false);
    const double back = session.loop.reference().return_time();
    bool preset = false;
    bool held = false;
    for (double at = start; at < back + 1e-6; at += 0.25e-9) {
        session.loop.run_until(at);
        preset = preset || session.loop.controls().pre;
        held = held || session.loop.controls().track_hold;
    }
    c.check(preset, "no preset during the outage");
    c.check(!held, "tracking hold raised by the outage");
    c.check(history.visits(relock, start) && history.last().locked, "no relock after the outage");
    return c.result();
}

// a write of NFRAC in lock goes back to band search and locks at the new word
Result word_write_case(const Parameters& parameters)
{
    Case c("write of NFRAC 9.6 while locked at 8.0");
    Session session(parameters, 8.0);
    History history;
    history.attach(session);
    session.loop.run_until(3e-6);
    const Status before = session.status();
    c.check(before.locked, "not locked before the write");

    const double write = session.loop.time();
    session.logic.write(nfrac_register, nfrac_word(9.6));
    session.loop.run_until(write + 3.5e-6);
    const double search = history.first(band_search, write);
    c.check(search >= 0, "band search not restarted");
    const Status& last = history.last();
    c.check(last.band != before.band, "band unchanged");
    c.check(last.coarse == before.coarse, "coarse code changed");
    c.check(right_band(parameters, 9.6, last.band, last.coarse),
            "band " + std::to_string(last.band) + " is not the nearest");
    try {
        const double settle = settle_time(session.loop.samples(), judging_window(parameters),
                                          9.6 * parameters.fref, frequency_tolerance, write, 0.5e-6);
        c.note(format("settled %.3f us after the write", (settle - write) * 1e6));
    } catch (const tonra::MeasureError& error) {
        c.check(false, std::string("frequency never settled: ") + error.what());
    }
    check_clean_lock(c, session, history, search >= 0 ? search : write);
    return c.result();
}

// the ring warms during an outage so that the kept band can't reach the target
Result relock_timeout_case(const Parameters& nominal)
{
    Case c("relock that times out and returns to band search");
    Parameters parameters = nominal;
    constexpr double nfrac = 8.825;
    Session session(parameters, nfrac);
    History history;
    history.attach(session);
    session.loop.run_until(3e-6);
    const Status before = session.status();
    c.check(before.locked, "not locked before the outage");

    // the kept band ends 3 % above the target even with vctrl at the supply, and a slower
    // band still reaches it inside the window
    const double start = session.loop.time();
    const double target = nfrac * parameters.fref;
    const double drift = 1.03 * target / Oscillator(parameters).frequency(before.band, parameters.vdd);
    c.check(drift * reach(parameters, 0).first < target, "no band would reach the target after the drift");
    scale_bands(parameters, drift);
    c.note(format("bands x %.3f", drift));
    session.loop.reference().outage(start, 20, false);
    session.loop.run_until(start + 5e-6);

    c.check(history.visits(relock, start), "relock state never entered");
    c.check(history.visits(band_search, start), "band search not restarted");
    bool flagged = false;
    for (std::size_t i = 0; i < history.time.size(); ++i)
        flagged = flagged || (history.time[i] > start && history.status[i].timeout);
    c.check(flagged, "time-out flag never raised");
    const Status& last = history.last();
    c.note("band " + std::to_string(before.band) + " to " + std::to_string(last.band));
    c.check(last.band < before.band, "no slower band chosen");
    c.check(last.locked, "not locked at the end");
    c.check(last.coarse == before.coarse, "coarse code changed");
    c.check(right_band(parameters, nfrac, last.band, last.coarse), "band is not the nearest after the drift");
    return c.result();
}

// I x R scaled in both the detector and the calibration steps
Result gain_case(const Parameters& nominal, double scale)
{
    Case c("gain calibration with I x R at " + format("%.2f", scale) + " of nominal");
    Parameters parameters = nominal;
    parameters.pd_current *= scale;
    parameters.pd_offset *= scale;
    for (CalibrationStep& step : parameters.calibration) {
        step.up = parameters.vpre + (step.up - parameters.vpre) * scale;
        step.down = parameters.vpre - (parameters.vpre - step.down) * scale;
    }
    constexpr double nfrac = 8.825;
    Session session(parameters, nfrac);
    History history;
    history.attach(session);
    session.loop.run_until(3e-6);
    const Status& last = history.last();
    check_gain(c, session, nfrac, last);
    c.check(history.ever_locked(), "never locked");
    return c.result();
}

std::uint32_t band_override(int band)
{
    return control_run | control_interpolator | (1u << 2) | (static_cast<std::uint32_t>(band) << 3);
}

// at the code the band table was measured at
int nearest_band(const Parameters& parameters, double nfrac)
{
    const Oscillator ring(parameters);
    int nearest = 0;
    for (int b = 1; b < bands; ++b)
        if (std::fabs(ring.frequency(b, parameters.vpre) - nfrac * parameters.fref) <
            std::fabs(ring.frequency(nearest, parameters.vpre) - nfrac * parameters.fref))
            nearest = b;
    return nearest;
}

// the nearest band under override locks and holds, with no lock-loss flag
Result override_hold_case(const Parameters& parameters)
{
    constexpr double nfrac = 8.825;
    const int band = nearest_band(parameters, nfrac);
    Case c("band override at band " + std::to_string(band) + ", lock held");
    Session session(parameters, nfrac, band_override(band));
    History history;
    history.attach(session);
    session.loop.run_until(12e-6);
    check_clean_lock(c, session, history, 0);
    c.check(history.last().band == band, "band override not kept");
    c.check(!history.last().lock_loss, "lock-loss flag raised");
    return c.result();
}

// under band override, and the coarse override at the table's code, the ring's fastest
// frequency, at vctrl = 0, lies 0.1 % below the target.
// The beat lifts vctrl off the rail for part of each cycle, and the mean error of about 0.3 % lies
// inside the lock detector's two counts, so lock comes and goes.
Result railed_override_case(const Parameters& nominal)
{
    Case c("loop railed 0.1 % short under band override");
    Parameters parameters = nominal;
    constexpr double nfrac = 8.825;
    const int band = nearest_band(parameters, nfrac);
    const double scale = 0.999 * nfrac * parameters.fref / Oscillator(parameters).frequency(band, 0.0);
    scale_bands(parameters, scale);
    c.note("band " + std::to_string(band) + format(", bands x %.3f", scale));

    Session session(parameters, nfrac, band_override(band) | coarse_override(parameters.coarse_code));
    History history;
    history.attach(session);
    session.loop.run_until(20e-6);

    int losses = 0;
    for (std::size_t i = 1; i < history.time.size(); ++i)
        losses += history.status[i - 1].locked && !history.status[i].locked;
    const double flagged = [&] {
        for (std::size_t i = 0; i < history.time.size(); ++i)
            if (history.status[i].lock_loss)
                return history.time[i];
        return -1.0;
    }();
    c.note(std::to_string(losses) + " lock losses");
    if (flagged >= 0)
        c.note(format("flagged at %.2f us", flagged * 1e6));
    c.check(losses >= 4, "lock did not come and go");
    c.check(flagged >= 0, "lock-loss flag never raised");
    const Status& last = history.last();
    c.check(last.state == fault, "final state " + std::to_string(last.state) + ", not fault");
    c.check(session.loop.controls().pre && session.loop.controls().track_hold, "loop not parked in fault");
    return c.result();
}

Result register_case(const Parameters& parameters)
{
    Case c("register read-back");
    Session session(parameters, 8.825, 0);
    auto read = [&](int address) {
        session.logic.select(address);
        const std::uint32_t word = session.logic.read();
        session.logic.select(status_register);
        return word;
    };

    // reset values before anything is written
    session.loop.run_until(2e-9);
    c.check(read(nfrac_register) == 0x8D3333, "NFRAC reset value");
    c.check(read(control_register) == 0x000002, "CONTROL reset value");
    const Status reset = decode_status(read(status_register));
    c.check(reset.state == idle, "not idle after reset");
    c.check(reset.coarse == 1 && session.loop.controls().coarse == 1, "coarse code not 1 after reset");

    session.loop.run_until(20e-9);
    c.check(read(nfrac_register) == nfrac_word(8.825), "NFRAC read-back");
    c.check(read(control_register) == 0, "CONTROL read-back of zero");

    const std::uint32_t word = nfrac_word(9.0625);
    const std::uint32_t control =
        control_interpolator | (1u << 2) | (5u << 3) | (1u << 7) | (6u << 8) | coarse_override(3);
    session.logic.write(nfrac_register, word);
    session.logic.write(control_register, control);
    session.logic.write(status_register, 0xffffff);
    session.logic.write(count_register, 0xffffff);
    session.loop.run_until(40e-9);
    c.check(read(nfrac_register) == word, "NFRAC read-back");
    c.check(read(control_register) == control, "CONTROL read-back");
    const Status status = decode_status(read(status_register));
    c.check(status.state == idle && !status.locked, "STATUS took a write");
    c.check(read(count_register) == 0, "COUNT took a write");
    c.check(read(7) == 0 && read(15) == 0, "unused address reads non-zero");

    // overrides act at once, then run counts windows into COUNT
    c.check(session.loop.controls().band == 5, "band override not on bt");
    c.check(session.loop.controls().gain == 6, "gain override not on gain");
    c.check(session.loop.controls().coarse == 3 && status.coarse == 3, "coarse override not on coarse and STATUS");
    session.logic.write(control_register, (control & ~coarse_override(3)) | control_run);
    session.loop.run_until(1e-6);
    const std::uint32_t count = read(count_register);
    c.check((count & 0x3ff) > 0, "COUNT holds no window");
    c.note("COUNT " + std::to_string(count & 0x3ff));
    return c.result();
}

// phase error of each cycle over the last span of the run
std::vector<double> late_errors(const Session& session, double span)
{
    std::vector<double> errors;
    for (const PhaseError& error : phase_errors(session.loop.reference_rises(),
                                                session.loop.feedback_edges(),
                                                1.0 / session.parameters.fref,
                                                session.loop.time() - span))
        errors.push_back(error.error);
    return errors;
}

Result interpolator_off_case(const Parameters& parameters, double nfrac)
{
    const bool integer = nfrac == std::floor(nfrac);
    Case c(std::string("interpolator off, ") + (integer ? "integer" : "fractional") + " word " +
           format("%.4g", nfrac));
    Session session(parameters, nfrac, control_run);
    History history;
    history.attach(session);
    bool weighted = false;
    session.loop.on_reference_rise = [&](double at) {
        history.time.push_back(at);
        history.status.push_back(session.status());
        weighted = weighted || session.loop.controls().weight != 0;
    };
    session.loop.run_until(4e-6);
    c.check(!weighted, "a weight went high");

    const std::vector<double> errors = late_errors(session, 1e-6);
    const auto [low, high] = std::minmax_element(errors.begin(), errors.end());
    const double spread = errors.empty() ? 0.0 : *high - *low;
    const double tvco = 1.0 / (nfrac * parameters.fref);
    c.note(format("phase error spread %.1f ps", spread * 1e12));
    if (integer) {
        check_clean_lock(c, session, history, 0);
        c.check(spread < 0.05 * tvco, "phase error moves at an integer word");
    } else {
        // the divider's whole-period steps stay on the feedback edge, so only the mean
        // frequency over a long span is held
        c.check(spread > 0.5 * tvco, "the residue is cancelled with the interpolator off");
        const auto& samples = session.loop.samples();
        const std::size_t span = std::min<std::size_t>(500, samples.size() - 1);
        const Sample& end = samples.back();
        const Sample& begin = samples[samples.size() - 1 - span];
        const double frequency = (end.cycles - begin.cycles) / (end.time - begin.time);
        c.note(format("mean frequency error %.1f kHz", (frequency - nfrac * parameters.fref) / 1e3));
        c.check(std::fabs(frequency - nfrac * parameters.fref) < frequency_tolerance,
                "mean frequency off its target");
    }
    return c.result();
}

Result lock_hold_case(const Parameters& parameters, double nfrac)
{
    Case c("lock held at NFRAC " + format("%.5g", nfrac));
    Session session(parameters, nfrac);
    History history;
    history.attach(session);
    session.loop.run_until(5e-6);
    const double locked_at = history.lock_time();
    c.check(locked_at >= 0 && locked_at < 2.5e-6, "lock not asserted within 2.5 us");
    if (locked_at >= 0)
        c.note(format("held %.2f us", (session.loop.time() - locked_at) * 1e6));
    check_clean_lock(c, session, history, 0);

    // the requantizer's residue spans less than two LSB, plus a margin for the loop's own motion
    const std::vector<double> errors = late_errors(session, 1e-6);
    const auto [low, high] = std::minmax_element(errors.begin(), errors.end());
    const double tvco = 1.0 / (nfrac * parameters.fref);
    c.check(!errors.empty() && *high - *low < 2.5 * tvco / 16, "phase residue beyond the interpolator's reach");
    return c.result();
}

// the reference jumps past the detector's range, the loop slips and lock must drop
Result slip_case(const Parameters& parameters)
{
    Case c("lock dropped on a slip");
    constexpr double nfrac = 8.825;
    Session session(parameters, nfrac);
    History history;
    history.attach(session);
    session.loop.run_until(3e-6);
    c.check(session.status().locked, "not locked before the slip");
    const double at = session.loop.time();
    session.loop.reference().move(at, 0.45 / parameters.fref);
    session.loop.run_until(at + 1.5e-6);
    c.check(!history.holds_lock(at), "lock held through the slip");
    c.check(!history.visits(relock, at), "slip taken for a missing reference");
    c.check(history.last().locked, "lock not regained after the slip");
    return c.result();
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: tonra-logic-bench PARAMS [CROSSING_PARAMS...]\n");
        return 2;
    }
    Parameters parameters;
    std::vector<std::pair<std::string, Parameters>> crossings;
    try {
        parameters = read_parameters(argv[1]);
        for (int i = 2; i < argc; ++i) {
            // tonra_slow_cold.params is the crossing slow_cold
            std::string name = argv[i];
            name = name.substr(name.find_last_of('/') + 1);
            if (name.compare(0, 6, "tonra_") == 0)
                name = name.substr(6);
            name = name.substr(0, name.rfind(".params"));
            crossings.emplace_back(name, read_parameters(argv[i]));
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 2;
    }

    std::vector<std::function<Result()>> cases = {
        [&] { return cold_start_case(parameters, 8.0); },
        [&] { return cold_start_case(parameters, 8.825); },
        [&] { return cold_start_case(parameters, 9.6); },
        [&] { return boundary_case(parameters); },
        [&] { return band_error_case(parameters, 8.0, true); },
        [&] { return band_error_case(parameters, 9.6, false); },
        [&] { return reference_loss_case(parameters, true); },
        [&] { return reference_loss_case(parameters, false); },
        [&] { return tracking_hold_case(parameters); },
        [&] { return word_write_case(parameters); },
        [&] { return relock_timeout_case(parameters); },
        [&] { return gain_case(parameters, 0.7); },
        [&] { return gain_case(parameters, 1.45); },
        [&] { return gain_case(parameters, 0.4); },
        [&] { return register_case(parameters); },
        [&] { return override_hold_case(parameters); },
        [&] { return railed_override_case(parameters); },
        [&] { return interpolator_off_case(parameters, 9.0); },
        [&] { return interpolator_off_case(parameters, 8.825); },
        [&] { return lock_hold_case(parameters, 8.825); },
        [&] { return lock_hold_case(parameters, 8.0005); },
        [&] { return lock_hold_case(parameters, 9.5999); },
        [&] { return slip_case(parameters); },
        [&] { return coarse_override_case(parameters, 2); },
        [&] { return coarse_midpoint_case(parameters); },
    };
    for (const auto& [name, crossing] : crossings)
        cases.push_back([&name = name, &crossing = crossing] { return crossing_case(crossing, name); });

    int failures = 0;
    int count = 0;
    double worst_gain_error = NAN;
    for (const auto& run : cases) {
        Result result;
        try {
            result = run();
        } catch (const std::exception& error) {
            result.name = "case " + std::to_string(count + 1);
            result.misses.push_back(std::string("could not run: ") + error.what());
        }
        ++count;
        failures += static_cast<int>(result.misses.size());
        if (!std::isnan(result.gain_error) &&
            (std::isnan(worst_gain_error) || std::fabs(result.gain_error) > std::fabs(worst_gain_error)))
            worst_gain_error = result.gain_error;
        std::fprintf(stderr, "%-58s %s%s%s\n", result.name.c_str(),
                     result.misses.empty() ? "pass" : "MISS", result.note.empty() ? "" : "  ",
                     result.note.c_str());
        for (const std::string& miss : result.misses)
            std::fprintf(stderr, "    miss: %s\n", miss.c_str());
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", count);
    if (!std::isnan(worst_gain_error))
        std::printf("gain_error_worst_pct = %.2f\n", worst_gain_error * 100);
    return 0;
}

#include <optional>
#include <vector>

#include "check.hpp"
#include "signals.hpp"
#include "tonra/count.hpp"
#include "tonra/errors.hpp"

namespace {

using tonra_test::Pwl;

constexpr double ps = 1e-12;
constexpr double period = 200 * ps;
constexpr double ramp = 10 * ps;
constexpr double high = 0.7;
constexpr double level = 0.35;
constexpr double first_rise = 50 * ps;
constexpr double stop = 12e-9;
constexpr double read_delay = 2e-9;
constexpr int bits = 10;
constexpr int modulus = 2048;
constexpr tonra::RuntLimits runts{10 * ps, 60 * ps};

// ck rises at first_rise + k period, and ckb at the half periods between
double ck_rise(int k)
{
    return first_rise + k * period;
}

double ckb_rise(int k)
{
    return ck_rise(k) + period / 2;
}

struct Window {
    double open;
    double close;
    int n_ck;
    int n_ckb;
};

struct Record {
    std::vector<double> t;
    std::vector<double> ck;
    std::vector<double> ckb;
    std::vector<double> gate;
    std::vector<double> enable;
    std::vector<std::vector<double>> q;
    std::vector<double> qp;
    std::vector<double> rb1;
    std::vector<double> rb0;

    tonra::CounterColumns columns() const
    {
        tonra::CounterColumns columns{&ck, &ckb, &gate, &enable, {}, &qp, &rb1, &rb0};
        for (const std::vector<double>& bit : q)
            columns.q.push_back(&bit);
        return columns;
    }
};

// outputs as the interface gives them: q = ceil(N_ck / 2), qp = N_ck mod 2, rb1 = ceil(N_ckb / 2)
// mod 2, rb0 = N_ckb mod 2, each set 300 ps after the window closes
Record record_of(const std::vector<Window>& windows)
{
    Record record;
    record.t = tonra_test::grid(stop, 1 * ps);
    Pwl ck(0.0);
    Pwl ckb(high);
    for (int k = 0; ck_rise(k) < stop; ++k) {
        ck.step(ck_rise(k), ramp, high);
        ckb.step(ck_rise(k), ramp, 0.0);
        ck.step(ckb_rise(k), ramp, 0.0);
        ckb.step(ckb_rise(k), ramp, high);
    }
    Pwl gate(0.0);
    Pwl enable(0.0);
    std::vector<Pwl> q(bits, Pwl(0.0));
    Pwl qp(0.0);
    Pwl rb1(0.0);
    Pwl rb0(0.0);
    auto set = [](Pwl& line, double at, bool value) { line.step(at, ramp, value ? high : 0.0); };
    for (const Window& window : windows) {
        gate.step(window.open, 20 * ps, high);
        gate.step(window.close, 20 * ps, 0.0);
        enable.step(window.open - 100 * ps, 20 * ps, high);
        enable.step(window.close - 100 * ps, 20 * ps, 0.0);
        const double at = window.close + 300 * ps;
        const int count = (window.n_ck + 1) / 2;
        for (int j = 0; j < bits; ++j)
            set(q[static_cast<std::size_t>(j)], at, (count >> (bits - 1 - j)) & 1);
        set(qp, at, window.n_ck % 2);
        set(rb1, at, ((window.n_ckb + 1) / 2) % 2);
        set(rb0, at, window.n_ckb % 2);
    }
    record.ck = tonra_test::sample(record.t, ck);
    record.ckb = tonra_test::sample(record.t, ckb);
    record.gate = tonra_test::sample(record.t, gate);
    record.enable = tonra_test::sample(record.t, enable);
    for (const Pwl& bit : q)
        record.q.push_back(tonra_test::sample(record.t, bit));
    record.qp = tonra_test::sample(record.t, qp);
    record.rb1 = tonra_test::sample(record.t, rb1);
    record.rb0 = tonra_test::sample(record.t, rb0);
    return record;
}

// opens 20 ps after ck rises and closes 90 ps after its sixth rise on: a 80 ps start runt and
// a 90 ps end runt on ck, none on ckb, so N_ck = 7 and N_ckb = 6
const Window ck_first{ck_rise(5) + 20 * ps, ck_rise(11) + 90 * ps, 7, 6};
// the same on ckb over eight periods: N_ckb = 9 and N_ck = 8
const Window ckb_first{ckb_rise(22) + 20 * ps, ckb_rise(30) + 90 * ps, 8, 9};

tonra::CountCheck check_of(const Record& record)
{
    return tonra::check_counts(record.t, record.columns(), level, read_delay, runts);
}

void pulses_of_a_clock()
{
    const Record record = record_of({ck_first, ckb_first});
    const std::vector<tonra::Pulse> ck = tonra::clock_pulses(record.t, record.ck, level);
    CHECK(!ck.empty() && std::fabs(ck.front().rise - ck_rise(0)) < 0.01 * ps);
    CHECK(!ck.empty() && std::fabs(ck.front().fall - ckb_rise(0)) < 0.01 * ps);

    // ckb is high from the start, so its first pulse runs from the start of the data
    const std::vector<tonra::Pulse> ckb = tonra::clock_pulses(record.t, record.ckb, level);
    CHECK(ckb.size() == ck.size() + 1);
    CHECK(!ckb.empty() && ckb.front().rise == 0.0);
    CHECK(!ckb.empty() && std::fabs(ckb.front().fall - ck_rise(0)) < 0.01 * ps);

    const std::vector<double> flat(record.t.size(), 0.1);
    CHECK_THROWS(tonra::clock_pulses(record.t, flat, level), tonra::MeasureError);
}

void runts_at_the_window_ends()
{
    const Record record = record_of({});
    const std::vector<tonra::Pulse> ck = tonra::clock_pulses(record.t, record.ck, level);
    const std::vector<tonra::Pulse> ckb = tonra::clock_pulses(record.t, record.ckb, level);

    // ten whole periods count ten edges on each clock, not five or twenty
    const tonra::CountRange whole = tonra::gated_count(ck, ck_rise(3) - 5 * ps, ck_rise(13) - 5 * ps, runts);
    CHECK(whole.low == 10 && whole.high == 10);
    const tonra::CountRange whole_b = tonra::gated_count(ckb, ck_rise(3) - 5 * ps, ck_rise(13) - 5 * ps, runts);
    CHECK(whole_b.low == 10 && whole_b.high == 10);

    const tonra::CountRange ck_range = tonra::gated_count(ck, ck_first.open, ck_first.close, runts);
    CHECK(ck_range.low == 7 && ck_range.high == 7);
    const tonra::CountRange ckb_range = tonra::gated_count(ckb, ck_first.open, ck_first.close, runts);
    CHECK(ckb_range.low == 6 && ckb_range.high == 6);

    // a 40 ps start runt may or may not count, a 5 ps one never does
    const tonra::CountRange either = tonra::gated_count(ck, ck_rise(5) + 60 * ps, ck_first.close, runts);
    CHECK(either.low == 6 && either.high == 7 && !either.exact());
    const tonra::CountRange short_runt = tonra::gated_count(ck, ck_rise(5) + 95 * ps, ck_first.close, runts);
    CHECK(short_runt.low == 6 && short_runt.high == 6);
    const tonra::CountRange late_end = tonra::gated_count(ck, ck_first.open, ck_rise(11) + 5 * ps, runts);
    CHECK(late_end.low == 6 && late_end.high == 6);

    CHECK_THROWS(tonra::gated_count(ck, ck_first.close, ck_first.open, runts), tonra::MeasureError);
    CHECK_THROWS(tonra::gated_count(ck, ck_first.open, ck_first.close, {60 * ps, 10 * ps}), tonra::InputError);
}

void counts_from_the_outputs()
{
    CHECK(tonra::ck_count(4, true, modulus) == 7);
    CHECK(tonra::ck_count(4, false, modulus) == 8);
    CHECK(tonra::ck_count(0, true, modulus) == 2047);
    CHECK(tonra::ck_count(1023, false, modulus) == 2046);

    // N_ckb one below, equal to and one above N_ck = 7, and a residue that fits none
    CHECK(tonra::ckb_count(7, true, false, modulus) == std::optional<int>(6));
    CHECK(tonra::ckb_count(7, false, true, modulus) == std::optional<int>(7));
    CHECK(tonra::ckb_count(7, false, false, modulus) == std::optional<int>(8));
    CHECK(!tonra::ckb_count(7, true, true, modulus));
    CHECK(tonra::ckb_count(8, true, true, modulus) == std::optional<int>(9));
    CHECK(tonra::ckb_count(0, false, true, modulus) == std::optional<int>(2047));

    const tonra::CountRange either{6, 7};
    CHECK(either.holds(7, modulus));
    CHECK(!either.holds(8, modulus));
    CHECK(!either.holds(5, modulus));
}

// a window that starts with ck high and one that starts with ck low, in both orders
void known_windows_in_both_orders()
{
    for (const std::vector<Window>& order : {std::vector<Window>{ck_first, ckb_first},
                                             std::vector<Window>{
                                                 {ckb_rise(5) + 20 * ps, ckb_rise(13) + 90 * ps, 8, 9},
                                                 {ck_rise(25) + 20 * ps, ck_rise(31) + 90 * ps, 7, 6}}}) {
        const tonra::CountCheck check = check_of(record_of(order));
        CHECK(check.windows.size() == 2);
        CHECK(check.exact_high == 1 && check.exact_low == 1);
        CHECK(check.misses == 0);
        for (std::size_t k = 0; k < check.windows.size() && k < order.size(); ++k) {
            const tonra::CountWindow& window = check.windows[k];
            CHECK_NEAR(window.open, order[k].open, 0.01 * ps);
            CHECK_NEAR(window.read, order[k].close - 100 * ps + read_delay, 0.01 * ps);
            CHECK(window.ck_high == (order[k].n_ck > order[k].n_ckb));
            CHECK(window.n_ck == order[k].n_ck);
            CHECK(window.n_ckb == std::optional<int>(order[k].n_ckb));
            CHECK(window.ck.low == order[k].n_ck && window.ck.exact());
            CHECK(window.ckb.low == order[k].n_ckb && window.ckb.exact());
        }
    }
}

// a wrong bit on either side is a miss, and a runt window takes either count
void misses_and_runts()
{
    Window wrong_q = ck_first;
    wrong_q.n_ck = 5;
    CHECK(check_of(record_of({wrong_q, ckb_first})).misses == 1);
    Window wrong_rb = ckb_first;
    wrong_rb.n_ckb = 7;
    CHECK(check_of(record_of({ck_first, wrong_rb})).misses == 1);
    Window swapped = ck_first;
    swapped.n_ck = 6;
    swapped.n_ckb = 7;
    CHECK(check_of(record_of({swapped, ckb_first})).misses == 2);

    for (const int n_ck : {6, 7}) {
        const Window runt{ck_rise(42) + 60 * ps, ck_rise(48) + 90 * ps, n_ck, 6};
        const tonra::CountCheck check = check_of(record_of({ck_first, ckb_first, runt}));
        CHECK(check.misses == 0);
        CHECK(check.exact_high == 1 && check.exact_low == 1);
        CHECK(check.windows.size() == 3 && check.windows[2].ck.low == 6 && check.windows[2].ck.high == 7);
    }
    const Window far_off{ck_rise(42) + 60 * ps, ck_rise(48) + 90 * ps, 5, 6};
    CHECK(check_of(record_of({ck_first, ckb_first, far_off})).misses == 1);
}

void checks_that_cannot_be_made()
{
    // one start phase only, or its only window in a runt
    CHECK_THROWS(check_of(record_of({ck_first})), tonra::MeasureError);
    const Window runt{ck_rise(42) + 60 * ps, ck_rise(48) + 90 * ps, 7, 6};
    CHECK_THROWS(check_of(record_of({ckb_first, runt})), tonra::MeasureError);
    CHECK_THROWS(check_of(record_of({})), tonra::MeasureError);

    // a read after the end of the data, and a window that never closes
    const Window late{ck_rise(45) + 20 * ps, ck_rise(52) + 90 * ps, 8, 7};
    CHECK_THROWS(check_of(record_of({ckb_first, late})), tonra::MeasureError);
    Record open = record_of({ck_first, ckb_first});
    for (std::size_t i = 0; i < open.t.size(); ++i)
        if (open.t[i] > 7e-9)
            open.gate[i] = high;
    CHECK_THROWS(check_of(open), tonra::MeasureError);

    // the next window clears the count before it is read
    const Window soon{ck_rise(18) + 20 * ps, ck_rise(20) + 90 * ps, 3, 2};
    CHECK_THROWS(check_of(record_of({ck_first, soon, ckb_first})), tonra::MeasureError);

    // garbled columns
    Record short_column = record_of({ck_first, ckb_first});
    short_column.rb0.pop_back();
    CHECK_THROWS(check_of(short_column), tonra::InputError);
    Record no_bits = record_of({ck_first, ckb_first});
    no_bits.q.clear();
    CHECK_THROWS(check_of(no_bits), tonra::InputError);
    const Record record = record_of({ck_first, ckb_first});
    CHECK_THROWS(tonra::check_counts(record.t, record.columns(), level, 0.0, runts), tonra::InputError);
}

}  // namespace

int main()
{
    pulses_of_a_clock();
    runts_at_the_window_ends();
    counts_from_the_outputs();
    known_windows_in_both_orders();
    misses_and_runts();
    checks_that_cannot_be_made();
    return tonra_test::finish("count");
}

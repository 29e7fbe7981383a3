#include "coarse.hpp"

#include <cmath>
#include <string>

#include "control.hpp"
#include "counter.hpp"
#include "key_file.hpp"
#include "scenario.hpp"
#include "tonra/errors.hpp"

namespace tonra::model {

namespace {

// sequencer states as STATUS[15:12] shows them
constexpr int fault_state = 9;
constexpr int coarse_state = 10;

// the window ends about 80 reference cycles after reset
constexpr int cycle_limit = 1000;

}  // namespace

CoarseFile read_coarse_file(const std::string& path)
{
    KeyFile reader(path, "coarse file");
    CoarseFile file;
    bool fref_seen = false;
    bool code_seen = false;

    std::vector<std::string> fields;
    while (reader.next(fields)) {
        const std::string& key = fields.front();
        const std::vector<std::string> values(fields.begin() + 1, fields.end());
        const std::size_t expected = key == "coarse" ? 4 : 1;
        if (key != "fref" && key != "coarse_code" && key != "coarse")
            reader.fail("unknown key '" + key + "'");
        if (values.size() != expected)
            reader.fail("'" + key + "' takes " + std::to_string(expected) + " values, got " +
                        std::to_string(values.size()));

        if (key == "fref") {
            if (fref_seen)
                reader.fail("'fref' is given twice");
            fref_seen = true;
            file.fref = reader.positive(values[0]);
        } else if (key == "coarse_code") {
            if (code_seen)
                reader.fail("'coarse_code' is given twice");
            code_seen = true;
            file.coarse_code = reader.integer(values[0], 0, coarse_codes - 1);
        } else {
            add_coarse_point(reader, values, file.points);
        }
    }

    if (!fref_seen)
        reader.fail("missing key 'fref'");
    if (find_coarse_point(file.points, 1, 8) == nullptr)
        reader.fail("no coarse point for code 1 at band 8, the one the logic counts");
    return file;
}

CoarseChoice coarse_choice(const CoarseFile& file)
{
    Logic logic;
    logic.reset(false);
    logic.wait(4);
    logic.write(control_register, control_run | control_interpolator);

    Counter counter;
    const double half_period = 0.5 / file.fref;
    Controls controls = logic.outputs();
    double phase = 0;
    bool seen = false;

    for (long edge = 1; edge <= 2L * cycle_limit; ++edge) {
        // the controls are refclk flops, so the ring holds its frequency between edges
        if (controls.en) {
            const CoarsePoint* point = find_coarse_point(file.points, controls.coarse, controls.band);
            if (point == nullptr)
                throw MeasureError("the logic runs the ring at coarse code " + std::to_string(controls.coarse) +
                                   " in band " + std::to_string(controls.band) + ", which the file does not give");
            phase += point->frequency * half_period;
            const double edges = std::floor(phase);
            phase -= edges;
            for (long k = 0; k < static_cast<long>(edges); ++k)
                counter.clock();
        }

        const bool rising = edge % 2 == 1;
        logic.count(counter.outputs(phase));
        logic.reference(rising);
        controls = logic.outputs();
        counter.enable(controls.cnt_en, phase);
        if (!rising)
            continue;

        const Status status = decode_status(logic.read());
        if (status.state == fault_state)
            throw MeasureError("the sequencer stopped in its fault state before the coarse window ended");
        if (status.state == coarse_state) {
            seen = true;
        } else if (seen) {
            logic.select(count_register);
            const int count = static_cast<int>(logic.read() & 0x3ff);
            logic.select(status_register);
            return {status.coarse, count};
        }
    }
    throw MeasureError("the coarse window did not end within " + std::to_string(cycle_limit) +
                       " reference cycles");
}

}  // namespace tonra::model

#include <string>

#include "check.hpp"
#include "tonra/errors.hpp"
#include "tonra/measure.hpp"
#include "tonra/wrdata.hpp"

namespace {

const std::string cases = TONRA_CASES;

void reads_ngspice_output()
{
    const tonra::Table table = tonra::read_wrdata(cases + "/rc_pulse.txt");
    CHECK(table.names.size() == 4);
    CHECK(table.names[0] == "time");
    CHECK(table.names[1] == "v(a)");
    CHECK(table.names[3] == "vdd#branch");
    CHECK(tonra::time_scale(table).size() == 138);
    CHECK_NEAR(tonra::time_scale(table).back(), 1e-9, 1e-21);

    // names as written, bare, upper case, and i() for a branch
    CHECK(tonra::find_column(table.names, "v(b)") == 2);
    CHECK(tonra::find_column(table.names, "b") == 2);
    CHECK(tonra::find_column(table.names, "V(B)") == 2);
    CHECK(tonra::find_column(table.names, "vdd#branch") == 3);
    CHECK(tonra::find_column(table.names, "i(vdd)") == 3);
    CHECK_NEAR(tonra::column(table, "a").back(), tonra::column(table, "v(a)").back(), 0.0);

    const tonra::Extremes range = tonra::extremes(tonra::time_scale(table), tonra::column(table, "a"));
    CHECK_NEAR(range.min, 0.0, 1e-12);
    CHECK_NEAR(range.max, 0.7, 1e-12);
}

void reads_bare_node_names()
{
    const tonra::Table table = tonra::read_wrdata(cases + "/clock.txt");
    CHECK(table.names.size() == 5);
    CHECK(tonra::find_column(table.names, "xdut.ck") == 1);
    CHECK(tonra::find_column(table.names, "v(xdut.ckd)") == 2);
    CHECK(tonra::column(table, "xdut.ckd").size() == 32);
    CHECK_THROWS(tonra::find_column(table.names, "xdut.ckb"), tonra::InputError);
    CHECK_THROWS(tonra::find_column(table.names, "ck"), tonra::InputError);
    CHECK_THROWS(tonra::column(table, "i(vss)"), tonra::InputError);
}

void selective_read_keeps_time_and_wanted()
{
    const tonra::Table table = tonra::read_wrdata(cases + "/clock.txt", {"xdut.ckd"});
    CHECK(table.columns[0].size() == 32);
    CHECK(table.columns[1].empty());
    CHECK(table.columns[2].size() == 32);
    CHECK(table.columns[4].empty());
    CHECK_THROWS(tonra::read_wrdata(cases + "/clock.txt", {"xdut.ckb"}), tonra::InputError);
}

// wrdata can print two rows with the same time, and the later one is kept
void repeated_time_keeps_last_row()
{
    const tonra::Table table = tonra::read_wrdata(cases + "/repeated_time.txt");
    const tonra::Table reference = tonra::read_wrdata(cases + "/clock.txt");
    CHECK(tonra::time_scale(table) == tonra::time_scale(reference));
    CHECK(tonra::column(table, "xdut.ckd") == tonra::column(reference, "xdut.ckd"));

    const tonra::Table selected = tonra::read_wrdata(cases + "/repeated_time.txt", {"xdut.ckd"});
    CHECK(tonra::column(selected, "xdut.ckd") == tonra::column(reference, "xdut.ckd"));
    CHECK(selected.columns[1].empty());
}

void rejects_bad_files()
{
    for (const char* name : {"missing.txt", "empty.txt", "header_only.txt", "no_header.txt",
                             "bad_field.txt", "short_row.txt", "decreasing_time.txt"}) {
        bool thrown = false;
        try {
            tonra::read_wrdata(cases + "/" + name);
        } catch (const tonra::InputError&) {
            thrown = true;
        }
        if (!thrown)
            std::fprintf(stderr, "accepted %s\n", name);
        CHECK(thrown);
    }

    // a bad field in a column that is not kept still fails
    CHECK_THROWS(tonra::read_wrdata(cases + "/bad_field.txt", {"xdut.ck"}), tonra::InputError);
}

}  // namespace

int main()
{
    reads_ngspice_output();
    reads_bare_node_names();
    selective_read_keeps_time_and_wanted();
    repeated_time_keeps_last_row();
    rejects_bad_files();
    return tonra_test::finish("wrdata");
}

#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "key_file.hpp"
#include "tonra/errors.hpp"

using tonra::InputError;
using tonra::model::KeyFile;

namespace {

std::string written(const std::string& name, const std::string& text)
{
    const std::string path = name + ".txt";
    std::ofstream(path) << text;
    return path;
}

// the message of the InputError that action throws, or "" when it throws none
template <typename Action>
std::string message(Action action)
{
    try {
        action();
    } catch (const InputError& error) {
        return error.what();
    }
    return "";
}

}  // namespace

int main()
{
    // words of each line, comments and blank lines skipped, line numbers kept
    const std::string path = written("key_file_known", "# title\n\nvdd 0.7\n  band 3  0.35 4.4e9 # low\n#\n");
    KeyFile file(path, "test file");
    std::vector<std::string> words;
    CHECK(file.next(words));
    CHECK(words.size() == 2 && words[0] == "vdd" && words[1] == "0.7");
    CHECK(file.line() == 3);
    CHECK(file.next(words));
    CHECK(words.size() == 4 && words[0] == "band" && words[3] == "4.4e9");
    CHECK(file.line() == 4);
    CHECK(message([&] { file.fail("bad band"); }) == path + ":4: bad band");
    CHECK(!file.next(words));
    CHECK(words.empty());
    CHECK(message([&] { file.fail("no vpre"); }) == path + ": no vpre");

    // plain numbers only
    CHECK_NEAR(file.number("-1.5e-3"), -1.5e-3, 1e-18);
    CHECK_NEAR(file.number("4.4e9"), 4.4e9, 1e-3);
    for (const char* word : {"1.6k", "35p", "half", "", "nan", "inf", "1e999", "0.7 "})
        CHECK_THROWS(file.number(word), InputError);

    // signs and ranges, both ends
    CHECK_NEAR(file.positive("2e-12"), 2e-12, 1e-27);
    CHECK_THROWS(file.positive("0"), InputError);
    CHECK_THROWS(file.positive("-2e-12"), InputError);
    CHECK_NEAR(file.non_negative("0"), 0, 0);
    CHECK_THROWS(file.non_negative("-1e-30"), InputError);
    CHECK(file.integer("8", 8, 10) == 8);
    CHECK(file.integer("10", 8, 10) == 10);
    CHECK_THROWS(file.integer("7", 8, 10), InputError);
    CHECK_THROWS(file.integer("11", 8, 10), InputError);
    CHECK_THROWS(file.integer("8.5", 8, 10), InputError);

    // a missing file names itself and what it is
    CHECK(message([] { KeyFile("no_such_file.txt", "noise file"); }) ==
          "no_such_file.txt: cannot read the noise file");

    // an empty file has no lines
    KeyFile empty(written("key_file_empty", "# nothing\n\n"), "test file");
    CHECK(!empty.next(words));

    return tonra_test::finish("model_key_file");
}

#pragma once

#include <fstream>
#include <string>
#include <vector>

namespace tonra::model {

// a text file of lines "key value ...", where '#' starts a comment; every error is a
// tonra::InputError that names the file and, while a line is read, its number
class KeyFile {
public:
    // what names the file in the error when it cannot be read, e.g. "noise file"
    KeyFile(std::string path, const std::string& what);

    // the words of the next line that holds any; false at the end, after which errors name
    // the file alone
    bool next(std::vector<std::string>& words);

    int line() const { return line_; }

    [[noreturn]] void fail(const std::string& message) const;

    // plain numbers in SI units, finite, with no ngspice suffix
    double number(const std::string& word) const;
    double positive(const std::string& word) const;
    double non_negative(const std::string& word) const;
    int integer(const std::string& word, int low, int high) const;

private:
    std::string path_;
    std::ifstream file_;
    int line_ = 0;
    int read_ = 0;
};

}  // namespace tonra::model

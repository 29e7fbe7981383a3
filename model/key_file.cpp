#include "key_file.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <utility>

#include "tonra/errors.hpp"

namespace tonra::model {

KeyFile::KeyFile(std::string path, const std::string& what) : path_(std::move(path)), file_(path_)
{
    if (!file_)
        fail("cannot read the " + what);
}

bool KeyFile::next(std::vector<std::string>& words)
{
    words.clear();
    std::string text;
    while (std::getline(file_, text)) {
        line_ = ++read_;
        const auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream stream(text);
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (!words.empty())
            return true;
    }
    line_ = 0;
    return false;
}

void KeyFile::fail(const std::string& message) const
{
    if (line_ > 0)
        throw InputError(path_ + ":" + std::to_string(line_) + ": " + message);
    throw InputError(path_ + ": " + message);
}

double KeyFile::number(const std::string& word) const
{
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        fail("'" + word + "' is not a plain number in SI units");
    return value;
}

double KeyFile::positive(const std::string& word) const
{
    const double value = number(word);
    if (!(value > 0))
        fail("'" + word + "' must be positive");
    return value;
}

double KeyFile::non_negative(const std::string& word) const
{
    const double value = number(word);
    if (value < 0)
        fail("'" + word + "' must not be negative");
    return value;
}

int KeyFile::integer(const std::string& word, int low, int high) const
{
    const double value = number(word);
    if (value != std::floor(value) || value < low || value > high)
        fail("'" + word + "' is not a whole number from " + std::to_string(low) + " to " +
             std::to_string(high));
    return static_cast<int>(value);
}

}  // namespace tonra::model

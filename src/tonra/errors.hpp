#pragma once

#include <stdexcept>

namespace tonra {

// unreadable or malformed data, or an unknown column
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// valid data from which the figure cannot be made
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace tonra

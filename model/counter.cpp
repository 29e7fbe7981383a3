#include "counter.hpp"

namespace tonra::model {

void Counter::enable(bool level)
{
    if (level && !enabled_)
        edges_ = 0;
    enabled_ = level;
}

void Counter::clock()
{
    if (enabled_)
        ++edges_;
}

}  // namespace tonra::model

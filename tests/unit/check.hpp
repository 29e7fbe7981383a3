#pragma once

#include <cmath>
#include <cstdio>

namespace tonra_test {

inline int failures = 0;

inline void check(bool passed, const char* text, const char* file, int line)
{
    if (!passed) {
        std::fprintf(stderr, "%s:%d: check failed: %s\n", file, line, text);
        ++failures;
    }
}

inline void check_near(double actual, double expected, double tolerance, const char* text,
                       const char* file, int line)
{
    if (!(std::fabs(actual - expected) <= tolerance)) {
        std::fprintf(stderr, "%s:%d: %s is %.12g, expected %.12g within %.3g\n", file, line, text,
                     actual, expected, tolerance);
        ++failures;
    }
}

inline int finish(const char* suite)
{
    if (failures != 0)
        std::fprintf(stderr, "%s: %d checks failed\n", suite, failures);
    else
        std::printf("%s: all checks passed\n", suite);
    return failures == 0 ? 0 : 1;
}

}  // namespace tonra_test

#define CHECK(condition) tonra_test::check((condition), #condition, __FILE__, __LINE__)
#define CHECK_NEAR(actual, expected, tolerance) \
    tonra_test::check_near((actual), (expected), (tolerance), #actual, __FILE__, __LINE__)
#define CHECK_THROWS(expression, type)                                              \
    do {                                                                            \
        bool thrown = false;                                                        \
        try {                                                                       \
            (void)(expression);                                                     \
        } catch (const type&) {                                                     \
            thrown = true;                                                          \
        }                                                                           \
        tonra_test::check(thrown, #expression " throws " #type, __FILE__, __LINE__); \
    } while (false)

#pragma once

#include <cmath>
#include <exception>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <type_traits>

namespace unit {

inline int passed = 0, failed = 0;

inline void check(const std::string& name, bool condition, const std::string& detail = "")
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

inline void near(const std::string& name, double value, double expected, double tolerance)
{
    std::ostringstream detail;
    detail << "got " << value << ", expected " << expected;
    check(name, std::fabs(value - expected) <= tolerance, detail.str());
}

// passes only on an exception of the expected type
template <class Expected>
void throws_as(const std::string& name, const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        if constexpr (std::is_same_v<Expected, std::exception>) {
            ++passed;
            return;
        } else if (dynamic_cast<const Expected*>(&error)) {
            ++passed;
            return;
        }
        check(name, false, std::string("threw another exception: ") + error.what());
        return;
    }
    check(name, false, "did not throw");
}

inline void guarded(const std::string& name, const std::function<void()>& test)
{
    try {
        test();
    } catch (const std::exception& error) {
        check(name, false, std::string("threw: ") + error.what());
    }
}

}

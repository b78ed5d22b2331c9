#include "hold.hpp"
#include "check.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using unit::check;
using unit::failed;
using unit::guarded;
using unit::near;
using unit::passed;

void equal(const std::string& name, int value, int expected)
{
    check(name, value == expected, "got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

void throws(const std::string& name, const std::function<void()>& action)
{
    unit::throws_as<std::exception>(name, action);
}

// vmid frequencies 1.2 GHz in band 0 down to 0.5 GHz in band 7, 100 MHz apart
double ladder(int band)
{
    if (band < 0 || band > 7)
        throw std::out_of_range("band");
    return 1.2e9 - 0.1e9 * band;
}

void test_search()
{
    guarded("search", [] {
        equal("search 985 MHz keeps the faster band", hold::search_band(ladder, 985e6), 2);
        equal("search 940 MHz takes the slower neighbour", hold::search_band(ladder, 940e6), 3);
        equal("search just above a midpoint", hold::search_band(ladder, 951e6), 2);
        equal("search just below a midpoint", hold::search_band(ladder, 949e6), 3);
        equal("search at a band's own frequency", hold::search_band(ladder, 900e6), 3);
        equal("search above band 0", hold::search_band(ladder, 1.3e9), 0);
        equal("search below band 7", hold::search_band(ladder, 0.45e9), 7);
        equal("search just over band 7's neighbour midpoint", hold::search_band(ladder, 0.56e9), 6);

        // uneven spacing: the binary steps alone would keep band 1
        hold::BandFrequency uneven = [](int band) { return band == 0 ? 1.3e9 : band == 1 ? 1.0e9 : 0.99e9 - 0.05e9 * (band - 2); };
        equal("search on uneven bands", hold::search_band(uneven, 0.994e9), 2);
    });

    throws("search with no frequency", [] { hold::search_band([](int) { return std::numeric_limits<double>::quiet_NaN(); }, 985e6); });
    throws("search with a zero frequency", [] { hold::search_band([](int) { return 0.0; }, 985e6); });
    throws("search for a zero target", [] { hold::search_band(ladder, 0); });
}

void test_reach()
{
    guarded("reach", [] {
        hold::Reach middle = hold::reach(ladder, 2, 0.02);
        check("reach has both ends", middle.has_low && middle.has_high);
        near("reach high end", middle.high, 1.048e9, 1);
        near("reach low end", middle.low, 0.952e9, 1);
        equal("reach high end keeps the band", hold::search_band(ladder, middle.high), 2);
        equal("reach low end keeps the band", hold::search_band(ladder, middle.low), 2);

        hold::Reach fastest = hold::reach(ladder, 0, 0.02);
        check("band 0 has no high end", !fastest.has_high && fastest.has_low);
        hold::Reach slowest = hold::reach(ladder, 7, 0.02);
        check("band 7 has no low end", slowest.has_high && !slowest.has_low);
    });

    throws("reach of band 8", [] { hold::reach(ladder, 8, 0.02); });
    throws("reach with an inward share of a half", [] { hold::reach(ladder, 2, 0.5); });
    throws("reach over bands out of order", [] { hold::reach([](int band) { return 0.5e9 + 0.1e9 * band; }, 2, 0.02); });
}

void test_solve()
{
    guarded("solve", [] {
        hold::Tuning line = [](double v) { return 1e9 * (0.5 + v); };
        hold::Curve straight(line, 0.2, 1.0, 0.5e9);
        straight.frequency(0.5);
        hold::Solution on_line = straight.solve(1.1e9, 1e-4, 8);
        check("solve on a line finds it", on_line.found);
        near("solve on a line", on_line.vctrl, 0.6, 1e-4);
        near("solve on a line, frequency", on_line.frequency, 1.1e9, 1e5);

        hold::Curve bent([](double v) { return 0.3e9 + 1e9 * v * v; }, 0.2, 1.0, 0.5e9);
        bent.frequency(0.9);
        hold::Solution on_curve = bent.solve(0.7e9, 1e-5, 12);
        check("solve on a curve finds it", on_curve.found);
        near("solve on a curve", on_curve.vctrl, std::sqrt(0.4), 1e-4);
        hold::Solution nearby = bent.solve(0.72e9, 1e-5, 12);
        near("solve near a kept point", nearby.vctrl, std::sqrt(0.42), 1e-4);
        check("solve near a kept point takes fewer runs", nearby.runs < on_curve.runs,
              std::to_string(nearby.runs) + " runs against " + std::to_string(on_curve.runs));

        hold::Curve steep(line, 0.2, 1.0, 5e9);
        steep.frequency(0.25);
        near("solve on a poor slope guess", steep.solve(1.2e9, 1e-4, 8).vctrl, 0.7, 1e-4);

        hold::Curve over(line, 0.2, 1.0, 0.5e9);
        over.frequency(0.6);
        hold::Solution above = over.solve(1.8e9, 1e-4, 8);
        check("solve above the bracket", !above.found);
        near("solve above the bracket gives its top", above.vctrl, 1.0, 1e-12);
        hold::Solution below = over.solve(0.6e9, 1e-4, 8);
        check("solve below the bracket", !below.found);
        near("solve below the bracket gives its bottom", below.vctrl, 0.2, 1e-12);
    });

    throws("solve on a falling line", [] {
        hold::Curve falling([](double v) { return 1e9 * (1.5 - v); }, 0.2, 1.0, 0.5e9);
        falling.frequency(0.5);
        falling.solve(0.9e9, 1e-4, 8);
    });
    throws("solve with no frequency", [] { hold::Curve([](double) { return std::numeric_limits<double>::quiet_NaN(); }, 0.2, 1.0, 0.5e9).frequency(0.5); });
    throws("solve within too few iterations", [] {
        hold::Curve quartic([](double v) { return 0.3e9 + 1e9 * v * v * v * v; }, 0.2, 1.0, 0.5e9);
        quartic.frequency(0.2);
        quartic.solve(0.7e9, 1e-6, 1);
    });
    throws("solve with no point run first", [] { hold::Curve([](double v) { return 1e9 * v; }, 0.2, 1.0, 0.5e9).solve(0.5e9, 1e-4, 8); });
    throws("solve over an empty bracket", [] { hold::Curve([](double v) { return 1e9 * v; }, 1.0, 0.2, 0.5e9); });
}

void test_margin()
{
    guarded("margin", [] {
        near("margin near the bottom", hold::margin(0.40, 0.35, 0.85), 0.05, 1e-12);
        near("margin near the top", hold::margin(0.80, 0.35, 0.85), 0.05, 1e-12);
        near("margin takes the nearer edge, low side", hold::margin(0.45, 0.35, 0.85), 0.10, 1e-12);
        near("margin takes the nearer edge, high side", hold::margin(0.70, 0.35, 0.85), 0.15, 1e-12);
        near("margin under the window", hold::margin(0.30, 0.35, 0.85), -0.05, 1e-12);
        near("margin over the window", hold::margin(0.90, 0.35, 0.85), -0.05, 1e-12);
    });
    guarded("worst", [] {
        equal("worst of a rising list", int(hold::worst({0.09, 0.05})), 1);
        equal("worst of a falling list", int(hold::worst({0.05, 0.09})), 0);
        equal("worst of a negative margin", int(hold::worst({0.04, -0.02, 0.01})), 1);
    });
    throws("worst of none", [] { hold::worst({}); });
    throws("worst with a margin that is not a number", [] { hold::worst({0.05, std::numeric_limits<double>::quiet_NaN()}); });
    throws("margin of a reversed window", [] { hold::margin(0.5, 0.85, 0.35); });
}

void test_level()
{
    guarded("level", [] {
        near("level from a log", hold::read_level("Circuit: x\nvmid_level 0.5677\nNote: done\n", "vmid_level"), 0.5677, 1e-12);
        near("level, the last line counts", hold::read_level("vmid_level 0.1\nvmid_level 6.0e-01\n", "vmid_level"), 0.6, 1e-12);
        near("level ignores a longer key", hold::read_level("vmid_levels 0.9\nvmid_level 0.6\n", "vmid_level"), 0.6, 1e-12);
    });
    throws("level missing", [] { hold::read_level("Circuit: x\nNote: done\n", "vmid_level"); });
    throws("level garbled", [] { hold::read_level("vmid_level 0.5x7\n", "vmid_level"); });
    throws("level not a number", [] { hold::read_level("vmid_level nan\n", "vmid_level"); });
    throws("level with two values", [] { hold::read_level("vmid_level 0.5 0.6\n", "vmid_level"); });
}

}

int main()
{
    test_search();
    test_reach();
    test_solve();
    test_margin();
    test_level();
    std::cout << "test_temperature: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

#include "checks.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace logic_checks;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool condition)
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << "\n";
}

void throws(const std::string& name, const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error&) {
        ++passed;
        return;
    } catch (const std::exception& other) {
        std::cout << "FAIL " << name << ": threw another exception: " << other.what() << "\n";
        ++failed;
        return;
    }
    std::cout << "FAIL " << name << ": did not throw\n";
    ++failed;
}

// a whole table with every code 20 but the ones given
std::string table(const std::vector<TableEntry>& changed)
{
    std::ostringstream text;
    text << "// generated\nalways_comb begin\n  case ({band, int_code, frac_top})\n";
    for (int band = 0; band < 8; ++band)
        for (int int_code = 13; int_code <= 25; ++int_code)
            for (int frac_top = 0; frac_top < 4; ++frac_top) {
                int code = 20;
                for (const auto& entry : changed)
                    if (entry.band == band && entry.int_code == int_code && entry.frac_top == frac_top)
                        code = entry.code;
                text << "    {3'd" << band << ", 5'd" << int_code << ", 2'd" << frac_top << "}: code = 7'd" << code << ";\n";
            }
    text << "    default: code = 7'd20;\n  endcase\nend\n";
    return text.str();
}

TableEntry highest(const std::string& text)
{
    std::istringstream stream(text);
    return highest_table_code(stream, "table");
}

}

int main()
{
    // reset test printout
    check("reset count read", reset_unknown_outputs("reset_unknown_outputs 3\nreset_checks 2800\n", 2800) == 3);
    check("reset count zero", reset_unknown_outputs("x\nreset_checks 3000\nreset_unknown_outputs 0\n", 2800) == 0);
    throws("reset count missing", [] { reset_unknown_outputs("reset_checks 2800\n", 2800); });
    throws("reset checks missing", [] { reset_unknown_outputs("reset_unknown_outputs 0\n", 2800); });
    throws("reset count garbled", [] { reset_unknown_outputs("reset_unknown_outputs x1\nreset_checks 2800\n", 2800); });
    throws("reset count twice", [] {
        reset_unknown_outputs("reset_unknown_outputs 0\nreset_unknown_outputs 1\nreset_checks 2800\n", 2800);
    });
    throws("reset checks too few", [] { reset_unknown_outputs("reset_unknown_outputs 0\nreset_checks 1400\n", 2800); });
    throws("empty printout", [] { reset_unknown_outputs("", 2800); });

    // highest legal table code, in either order
    TableEntry a = highest(table({{7, 24, 2, 59}, {3, 20, 1, 41}}));
    check("highest code found", a.band == 7 && a.int_code == 24 && a.frac_top == 2 && a.code == 59);
    TableEntry b = highest(table({{3, 20, 1, 59}, {7, 24, 2, 41}}));
    check("highest code found, swapped", b.band == 3 && b.int_code == 20 && b.frac_top == 1 && b.code == 59);
    TableEntry c = highest(table({{5, 25, 1, 90}, {6, 13, 0, 80}, {2, 18, 3, 44}}));
    check("codes above 25 and below 13.75 ignored", c.band == 2 && c.int_code == 18 && c.frac_top == 3 && c.code == 44);
    TableEntry d = highest(table({{1, 13, 3, 70}, {4, 25, 0, 69}}));
    check("13.875 and 25.125 by the quarter's middle", d.band == 1 && d.int_code == 13 && d.code == 70);
    std::string full = table({});
    throws("short table", [&] { highest(full.substr(0, full.size() / 2)); });
    throws("empty table", [] { highest(""); });
    throws("garbled line", [&] {
        std::string text = full;
        text.replace(text.find("5'd17"), 5, "5'dx7");
        highest(text);
    });
    throws("entry twice", [&] {
        std::string text = full;
        std::string line = "    {3'd0, 5'd13, 2'd0}: code = 7'd20;\n";
        text.insert(text.find(line), line);
        highest(text);
    });
    throws("code over 127", [&] { highest(table({{0, 14, 0, 200}})); });

    // one entry by band, INT and FRAC[15:14], with neighbours that differ in each index
    {
        std::istringstream text(table({{2, 24, 2, 31}, {2, 24, 1, 33}, {2, 16, 2, 35}, {1, 24, 2, 37}}));
        PumpTable entries = read_pump_table(text, "table");
        check("entry by its three indices", entries.code(2, 24, 2) == 31);
        check("entry with FRAC[15:14] one lower", entries.code(2, 24, 1) == 33);
        check("entry with INT 16", entries.code(2, 16, 2) == 35);
        check("entry in band 1", entries.code(1, 24, 2) == 37);
        throws("entry outside the table", [&] { entries.code(2, 26, 0); });
    }

    // force distance, counted once force_mid has been high for the wait
    std::vector<ForceSample> samples;
    for (int i = 0; i < 10; ++i)
        samples.push_back({true, 0.6 + 0.1 / (i + 1), 0.6});
    samples.push_back({false, 1.2, 1.2});
    for (int i = 0; i < 6; ++i)
        samples.push_back({true, 0.6, 0.6 - (i >= 4 ? 0.004 : 0.2)});
    check("force distance after the wait", std::fabs(forced_distance(samples, 0.6, 4) - 0.1 / 5) < 1e-12);
    check("force distance, longer wait", std::fabs(forced_distance(samples, 0.6, 5) - 0.1 / 6) < 1e-12);
    std::vector<ForceSample> swapped;
    for (int i = 0; i < 6; ++i)
        swapped.push_back({true, 0.6 + (i == 5 ? 0.003 : 0.0), 0.6 - (i == 4 ? 0.002 : 0.0)});
    check("force distance picks vctrl", std::fabs(forced_distance(swapped, 0.6, 3) - 0.003) < 1e-12);
    for (auto& sample : swapped)
        std::swap(sample.vctrl, sample.c1);
    check("force distance picks c1", std::fabs(forced_distance(swapped, 0.6, 3) - 0.003) < 1e-12);
    check("force distance with no forcing", forced_distance({{false, 1.2, 0.0}}, 0.6, 0) == 0);

    // settled frequency: the mean of the last cycles, whatever came before
    std::vector<double> wander{5e8, 5e8};
    for (int i = 0; i < 32; ++i)
        wander.push_back(1e9 + (i % 2 ? 1e5 : -1e5) + (i == 31 ? 3.2e3 : 0));
    check("mean frequency of the last 32", std::fabs(mean_frequency(wander, 32) - (1e9 + 100)) < 1e-3);
    check("mean frequency of the last 2", std::fabs(mean_frequency(wander, 2) - (1e9 + 1.6e3)) < 1e-3);
    check("mean frequency reaches back", std::fabs(mean_frequency(wander, 34) - (32 * (1e9 + 100) + 1e9) / 34) < 1e-3);
    throws("mean frequency, too few values", [&] { mean_frequency(wander, 35); });
    throws("mean frequency, no cycles", [&] { mean_frequency(wander, 0); });
    throws("mean frequency, no values", [] { mean_frequency({}, 1); });
    throws("mean frequency, value not finite", [] { mean_frequency({1e9, std::nan("")}, 2); });

    std::cout << "test_logic_bench: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

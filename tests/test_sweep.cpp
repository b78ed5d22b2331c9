#include "sweep.hpp"

#include <cmath>
#include <functional>
#include <iostream>

using namespace sweep;

int passed = 0;
int failed = 0;

void check(const std::string& name, bool condition)
{
    if (condition) {
        passed++;
    } else {
        failed++;
        std::cout << "FAIL " << name << "\n";
    }
}

bool throws(const std::function<void()>& action)
{
    try {
        action();
    } catch (const SweepError&) {
        return true;
    }
    return false;
}

const std::string title = "gmid nmos typ";

const std::string good_log =
    "\n"
    "Note: No compatibility mode selected!\n"
    "Circuit: gmid nmos typ\n"
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    "Using SPARSE 1.3 as Direct Linear Solver\n"
    " Reference value :  2.23228e-09\r Reference value :  3.1e-09\n"
    "No. of Data Rows : 3008\n"
    "tper                =  1.202527e-09 targ=  1.703893e-09 trig=  5.013665e-10\n"
    "tfall               =  2.5e-11\n"
    "Note: Simulation executed from .control section \n";

int main()
{
    // derivative of x^3 at x = 1 is 3, and 6 if the step were not doubled
    double h = 1e-3;
    auto cube = [](double x) { return x * x * x; };
    double slope = central_difference(cube(1.0 - h), cube(1.0 + h), h);
    check("derivative of x^3", std::fabs(slope - 3.0) < 1e-5);
    check("derivative is not twice", std::fabs(slope - 6.0) > 1.0);
    check("derivative of a line", std::fabs(central_difference(1.0, 5.0, 0.5) - 4.0) < 1e-12);

    // numbers
    check("number", parse_number("-1.20282539e-05") == -1.20282539e-05);
    check("number with junk", throws([] { parse_number("1.2e-0x"); }));
    check("number not finite", throws([] { parse_number("nan"); }));
    check("empty number", throws([] { parse_number(""); }));

    // wrdata
    std::string data =
        " v-sweep         i(va0)          i(va1)\n"
        "-5.00000000e-03  1.22395915e-11  2.0e-11\n"
        " 0.00000000e+00  1.38829438e-11  2.1e-11\n";
    auto rows = parse_wrdata(data, 3);
    check("wrdata rows", rows.size() == 2 && rows[1][1] == 1.38829438e-11);
    check("wrdata garbled value", throws([&] { parse_wrdata(data + " 5.0e-03  1.5e-11  2.2e-1l\n", 3); }));
    check("wrdata short row", throws([&] { parse_wrdata(data + " 5.0e-03  1.5e-11\n", 3); }));
    check("wrdata wrong header", throws([&] { parse_wrdata(data, 4); }));
    check("wrdata no rows", throws([] { parse_wrdata(" v-sweep i(va0)\n", 2); }));

    // ngspice log
    auto values = parse_log(good_log, "", title, {"tper", "tfall"});
    check("measure value", values.size() == 2 && values["tper"] == 1.202527e-09);
    check("garbled measure line",
          throws([] { parse_log(good_log + "tphl = 3.1e-1l\n", "", title, {"tper", "tfall", "tphl"}); }));
    check("truncated measure tail",
          throws([] { parse_log(good_log + "tphl = 3.1e-11 targ= 2e-9\n", "", title, {"tper", "tfall", "tphl"}); }));
    check("garbled chatter line",
          throws([] { parse_log(good_log + "No. of Dat@ Rows 3008\n", "", title, {"tper", "tfall"}); }));
    check("failed measure",
          throws([] {
              parse_log(good_log + " meas tran tphl trig v(b) val=0.6 rise=2 targ v(y) val=0.6 fall=2 failed!\n",
                        "Error: measure  tphl  trig(TARG) : out of interval\n", title, {"tper", "tfall", "tphl"});
          }));
    check("missing measure", throws([] { parse_log(good_log, "", title, {"tper", "tfall", "tphl"}); }));
    check("unwanted measure", throws([] { parse_log(good_log, "", title, {"tper"}); }));
    check("measure twice", throws([] { parse_log(good_log + "tfall = 2.6e-11\n", "", title, {"tper", "tfall"}); }));
    check("stderr note", throws([] { parse_log(good_log, "Note: Starting dynamic gmin stepping\n", title, {"tper", "tfall"}); }));
    check("other circuit", throws([] { parse_log(good_log, "", "gmid pmos typ", {"tper", "tfall"}); }));

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

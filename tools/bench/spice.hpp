#pragma once

#include "measure.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace bench {

using measure::Error;

// what signoff hands a command bench, with every path made absolute
struct Setting {
    std::string corner;
    double vdd = 0;
    double temp = 0;
    std::string dir;
    std::string header;
    std::string netlist;
    std::string root;
    std::string kit_cells;
};

Setting read_setting();

void note(const std::string& program, const std::string& text);
std::string fixed(double value, int digits);
std::string read_text(const std::string& path);

// text read as one finite number with nothing after it
bool whole_number(const std::string& text, double& number);
void write_text(const std::string& path, const std::string& text);

// runs ngspice -b NAME.sp in the run folder, fails on a bad exit or, where asked, a fault in its log,
// and returns the CPU seconds it took; where asked, a run whose log shows no operating point is
// repeated once with dynamic gmin stepping
double run_ngspice(const Setting& setting, const std::string& name, bool read_faults = true);

// whether an ngspice log shows an analysis that found no operating point
bool operating_point_failed(const std::string& log);

// the deck with an options line placed before its .control section, or before .end where it has none
std::string with_options(const std::string& deck, const std::string& options);

// node voltages at the last point of an ascii raw file, for the nodes whose names begin with one of the
// prefixes (or equal it); devices' internal nodes, named with #, are left out
std::vector<std::pair<std::string, double>> final_nodes(const std::string& path, const std::vector<std::string>& prefixes);

// node voltages of the initial transient solution that ngspice prints in the log at path, devices'
// internal nodes left out; fails where the log holds none
std::vector<std::pair<std::string, double>> initial_solution(const std::string& path);

// those voltages as one .ic card, or as another card of the same form such as .nodeset
std::string initial_conditions(const std::vector<std::pair<std::string, double>>& nodes, const std::string& card = ".ic");

// the control window, between the window comparator's ladder taps at 7/24 and 17/24 of the supply
double window_low(double vdd);
double window_high(double vdd);

// header, netlist, the top subcircuit where asked, and the kit cells
std::string includes(const Setting& setting, bool top);

// 40 MHz reference through 100 ohm and a kit buffer, first rising edge at delay
std::string reference_source(double delay, double fref);

// a static control level driven through 1 kohm
std::string held(const std::string& node, bool high);
std::string code(const std::string& prefix, int value, int bits);

// the top's estimated wire loads on the nets that the ring chain shares with the loop
std::string chain_wire_loads(const Setting& setting);

// bias, vtoi, ring and buffer with their next stages, the clock load and the top's wire loads;
// the pump's input diode is left out where the deck holds the pump itself
std::string chain_blocks(const Setting& setting, bool pump_input);

// bias, vtoi, ring and buffer on transistors with vctrl held, loaded by their next stages, at the
// setting's temperature
class Chain {
public:
    // the frequency is read from 40 ns to the end of the run
    explicit Chain(const Setting& setting, double run_time = 100e-9) : setting_(setting), run_time_(run_time) {}

    // ring frequency in Hz, from one short transient; cached by band and vctrl
    double frequency(int band, double vctrl);

    // mean ring rail over the same run
    double rail(int band, double vctrl);

    static std::string name(int band, double vctrl);
    void write_deck(int band, double vctrl) const;

    double cpu_seconds() const { return cpu_seconds_; }

private:
    const Setting& setting_;
    double run_time_;
    std::map<std::pair<int, int>, double> cache_;
    std::map<std::pair<int, int>, double> rails_;
    double cpu_seconds_ = 0;
};

}

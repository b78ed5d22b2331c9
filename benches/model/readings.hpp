#pragma once

#include "measure.hpp"

#include <string>
#include <utility>
#include <vector>

namespace readings {

using measure::Error;
using measure::Trace;

struct TunePoint {
    double vctrl;
    double frequency;
    double rail;
};

// frequency over [from, to] and the mean rail; fails on fewer than four cycles, or if the mean
// periods of the first and second half of the cycles differ by more than settle_tolerance,
// because the chain was still moving
TunePoint tune_point(double vctrl, const Trace& clock, const Trace& rail, double threshold, double from, double to,
                     double settle_tolerance);

struct Band {
    int band;
    std::vector<TunePoint> points;
};

// mean over the bands of the rail at vctrl, by linear interpolation; fails outside a curve
double rail_at(const std::vector<Band>& bands, double vctrl);

// R in series with C1, C2 in shunt, fitted to the admittance G + jB of an AC run (traces over
// frequency in Hz); 1/G is linear in 1/w^2 with intercept R and slope 1/(R C1^2), fitted over
// [low, high], and C2 is what is left of B/w at the points above split
struct Filter {
    double r;
    double c1;
    double c2;
    double worst_residual;
};
Filter fit_filter(const Trace& conductance, const Trace& susceptance, double low, double high, double split);

// Whether the log of an operating-point probe (an op, then the line "probe_done") shows that source
// stepping failed. A log that shows neither the failure nor the probe's end fails.
bool source_stepping_failed(const std::string& log, const std::string& name);

// time constant of a settling node towards final, from the crossings of 1/e and 1/e^2 of its
// starting deviation
double settling_time_constant(const Trace& node, double final);

// Lag of the ring's frequency behind a step of vctrl at step_time. The phase that the ring loses
// after the step against the final frequency, over the frequency step, is the area of the feed's
// step response, which for a single pole is its time constant. vctrl's own lag behind the bench's
// step, its area likewise, is taken off. The frequencies before and after are read over window
// before step_time and before the clock's end; fails unless the window before the last agrees
// with the last within a hundredth of the step, since the ring was still moving.
struct FeedLag {
    double tau;
    double frequency_before;
    double frequency_after;
    double vctrl_lag;
};
FeedLag feed_lag(const Trace& clock, const Trace& vctrl, double threshold, double step_time, double window);

// mean overlap of two pulse trains, each overlap the time both are above threshold, over the
// pulses that start inside [from, to]
struct Overlap {
    double overlap;
    double first_width;
    double second_width;
    int pulses;
};
Overlap pulse_overlap(const Trace& first, const Trace& second, double threshold, double from, double to);

// delay through a chain of stages, each edge of the last stage traced back through the latest
// edge of each earlier stage before it, over the last stage's edges after from; fails if the
// delays spread by more than spread
struct Stage {
    const Trace& trace;
    double threshold;
    measure::Edge edge;
};
double chain_delay(const std::vector<Stage>& stages, double from, double spread);

struct PumpLine {
    int code;
    double up;
    double down;
};

// operating points of the pump, one line each: state (up, down or leak), code and the current
// into vctrl
struct PumpPoint {
    std::string state;
    int code;
    double current;
};
std::vector<PumpPoint> read_pump_points(const std::string& text, const std::string& name);

// the lock bench's bias start: its output into the pump, then one node and its voltage a line
struct BiasStart {
    double icpref;
    std::vector<std::pair<std::string, double>> nodes;
};
BiasStart read_bias_start(const std::string& text, const std::string& name, std::size_t least_nodes);

// up and down magnitudes at each code and the leakage, checked for sign
struct PumpTable {
    std::vector<PumpLine> lines;
    double leak;
};
PumpTable pump_table(const std::vector<PumpPoint>& points, const std::vector<int>& codes);

// The pump's charge into vctrl in one reference period against the divider edge's lag behind the
// reference, from one transient with the bias, PFD and pump at one band's vctrl and one code. The
// model takes the charge of each PFD cycle from it (tools/model, cycle_charge).
struct SweepPoint {
    double lag;
    double charge;
};

struct PumpCharge {
    int band = 0;
    int code = 0;
    double vctrl = 0;
    std::vector<SweepPoint> points;  // lags ascending
};

// Sorts the points by lag. Three lags or more on each side of zero and one at zero, every value a
// number, a charge that falls by no more than the sweep's tolerance from one lag to the next (a pump
// whose UP and DN are swapped gives one that falls) and rises by more than that on each side of zero
// (a dead side stays flat), or it fails. A pump's dead zone is flat within 10 ps steps of lag.
constexpr double sweep_tolerance = 0.1e-15;
PumpCharge pump_charge(int band, int code, double vctrl, std::vector<SweepPoint> points);

struct Parameters {
    std::vector<std::string> header;
    std::string corner;
    double vdd = 0;
    double temp = 0;
    double fref = 0;
    double window_low = 0;
    double window_high = 0;
    double vmid = 0;
    std::vector<Band> tune;
    std::vector<PumpLine> pump;
    double pump_rail = 0;
    double pump_leak = 0;
    Filter filter{};
    double force_tau = 0;
    double pfd_reset = 0;
    double divider_delay = 0;
    double feed_tau = 0;
    PumpCharge charge{};
};

// the model parameter file; header lines are written as comments
std::string format(const Parameters& parameters);

// the file without its pump_charge line, as the bench reads it before the sweep
std::string format_before_sweep(const Parameters& parameters);

// reads it back; a missing key (pump_charge included), a repeated key or a line that does not parse fails
Parameters parse(const std::string& text, const std::string& name);

}

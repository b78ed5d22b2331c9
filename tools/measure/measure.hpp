#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// ngspice wrdata ascii, one time and value column pair a vector
std::vector<Trace> read_wrdata(const std::string& path);

// one plot of an ngspice ascii raw file, its variables named as written there (v(node), i(source))
struct Raw {
    std::vector<std::string> names;
    std::vector<std::vector<double>> points;

    std::size_t index(const std::string& name) const;
};

Raw read_raw(const std::string& path);

enum class Edge { rising, falling };

std::vector<double> crossings(const Trace& trace, double threshold, Edge edge);
std::vector<double> crossings(const Trace& trace, double threshold, Edge edge, double from, double to);

double value_at(const Trace& trace, double time);
double mean(const Trace& trace, double from, double to);

struct Clock {
    double period;
    double period_min;
    double period_max;
    double duty;
    int cycles;
};

std::vector<double> periods(const std::vector<double>& edges);
Clock clock(const Trace& trace, double threshold, double from, double to);

// one entry a reference rising edge. A slip is a reference cycle, centred on
// its edge, that holds no divider edge or more than one.
struct PhaseError {
    std::vector<double> reference;
    std::vector<double> error;
    std::vector<int> divider_index;
    std::vector<int> divider_edges;

    std::size_t size() const { return reference.size(); }
    bool slip(std::size_t i) const { return divider_edges[i] != 1; }
};

PhaseError phase_error(const std::vector<double>& reference, const std::vector<double>& divider, double end);

// ratio in force over divider period k, from edge k to edge k + 1
std::vector<double> divider_ratios(const Trace& ratio, const std::vector<double>& divider, int latency);
int ratio_latency(const Trace& ratio, const std::vector<double>& divider, std::size_t first, std::size_t last, int most);

// accumulated quantization phase at divider edge k, k = 0 .. ratios.size()
std::vector<double> quantization_phase(const std::vector<double>& ratios, double nmean, double tvco);

std::vector<double> block_means(const std::vector<double>& values, std::size_t start, std::size_t block);

// In lock with dither off the modulator's sequence repeats, so every mean over a whole number of
// its periods is the same. block is a multiple of the period at both ratios.
struct LockRule {
    std::size_t block = 16;
    std::size_t blocks = 4;
    double span = 20e-12;
    double error_periods = 2.5;
};

struct Window {
    std::size_t first;
    std::size_t last;
    int slips;
    double worst_error;
    double span;
    double tvco;
    bool pass;
};

struct Lock {
    Window before_step;
    Window at_end;
    bool locked;
};

// the last blocks x block reference cycles before the step, and the last ones of the record
Window judge_window(const PhaseError& phase, std::size_t first, std::size_t last, double nmean, const LockRule& rule);
Lock lock_decision(const PhaseError& phase, double step, double nmean_before, double nmean_after, const LockRule& rule = {});

// Static phase offset over entries [first, last): the mean phase error less the modulator's own
// phase at each entry. own is the modulator's phase at each entry, and its part is taken about its
// mean over the whole periods of the sequence from first, so a window that holds no whole number of
// periods still reads the loop's own offset.
double static_offset(const std::vector<double>& error, const std::vector<double>& own, std::size_t first, std::size_t last,
                     std::size_t period);

// largest less smallest, of at least two numbers
double spread(const std::vector<double>& values);

// Each record's response is its deviation from its own final value, the mean of its last
// final_blocks entries. The result is the root mean square of the model's response less the
// measured one over the settling, as a share of the root mean square of the measured response.
double agreement_error(const std::vector<double>& measured, const std::vector<double>& model, std::size_t final_blocks);

struct LoopFitRule {
    // modulator's sequence after the step, in reference cycles
    std::size_t period = 8;

    // divider periods from the edge that takes the new code to the first period counted with it
    std::size_t latency = 1;

    // cycles after the ramp's start left out of the fit
    std::size_t skipped = 0;

    // enough cycles after the ramp's start for the settling and the tail
    std::size_t least_cycles = 128;

    // each phase of the sequence is a mean over at least this many periods
    std::size_t tail_periods = 4;

    // rms residual against the response's peak, above which the record is not this loop
    double residual_share = 0.05;

    // response left in the tail against its peak, above which the pattern estimate holds some of it
    double settled_share = 0.02;
};

struct LoopFit {
    double unity_gain;
    double phase_margin;
    double offset;
    double start;
    std::size_t points;
    double residual;
};

// Fits a type-II loop of third order, G = K (1 + s/wz) / (s^2 (1 + s/wp)) with wz and wp placed
// symmetrically about the unity-gain frequency, to the phase error after a step of the divider ratio at
// the time step. rate is dN/N, the rate at which the divider's edge would fall behind the reference if
// the loop did nothing, so the error first rises for a positive rate. The ramp starts at the reference
// edge of the first divider period counted with the new code (start). The modulator's pattern is taken
// from the last quarter of the record and removed, and the errors after start are fitted as the offset
// (the static phase offset) plus the loop's error response to the ramp. unity_gain is in Hz,
// phase_margin in degrees, offset, start and the rms residual in seconds.
LoopFit fit_loop(const std::vector<double>& reference, const std::vector<double>& error, double step, double rate,
                 const LoopFitRule& rule = {});

// power delivered by a supply source, with ngspice's current sign (positive into the plus node)
double supply_power(const Trace& voltage, const Trace& current, double from, double to);

}

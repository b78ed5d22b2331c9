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

// pump current, R in series with C1, C2 in shunt, vco gain in Hz/V
struct LoopModel {
    double icp;
    double r;
    double c1;
    double c2;
    double kv;
};

// phase error at divider edge k, k = 0 .. ratios.size(), of the linear loop driven by the
// ratio sequence alone from lock with zero error
std::vector<double> closed_loop_phase(const std::vector<double>& ratios, double nmean, double tref, const LoopModel& loop);

struct Residual {
    std::vector<double> time;
    std::vector<double> error;
    std::vector<double> residual;
    std::vector<double> open_loop;
    std::vector<bool> slip;
    double nmean;
    double tvco;
};

// The residual is the error less the closed-loop quantization phase of the model started at
// reference cycle start, and open_loop is the error less the open-loop one. nmean is the
// programmed ratio (INT + FRAC / 65536). The mean of a short stretch of the sequence misses it
// by up to a few vco periods over the stretch, which tilts the residual.
Residual residual_phase(const PhaseError& phase, const std::vector<double>& ratios, double nmean, const LoopModel& loop,
                        std::size_t start, std::size_t first, std::size_t last);

std::vector<double> block_means(const std::vector<double>& values, std::size_t start, std::size_t block);

struct LockRule {
    std::size_t cycles = 40;
    std::size_t block = 8;
    double block_step = 20e-12;
    double error_periods = 2.5;
};

struct Window {
    std::size_t first;
    std::size_t last;
    int slips;
    double worst_error;
    double worst_step;
    double open_loop_step;
    double tvco;
    bool pass;
};

struct Lock {
    Window before_step;
    Window at_end;
    bool locked;
};

Window judge_window(const PhaseError& phase, const std::vector<double>& ratios, double nmean, const LoopModel& loop,
                    std::size_t start, std::size_t first, std::size_t last, const LockRule& rule);
Lock lock_decision(const PhaseError& phase, const std::vector<double>& ratios, double step, double nmean_before,
                   double nmean_after, const LoopModel& loop, const LockRule& rule = {});
std::optional<double> settle_time(const PhaseError& phase, const std::vector<double>& ratios, double step, double nmean,
                                  const LoopModel& loop, const LockRule& rule = {});

// power delivered by a supply source, with ngspice's current sign (positive into the plus node)
double supply_power(const Trace& voltage, const Trace& current, double from, double to);

}

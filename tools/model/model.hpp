#pragma once

#include "measure.hpp"

#include <array>
#include <complex>
#include <cstdint>
#include <functional>
#include <istream>
#include <limits>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace model {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// parameter file

struct TunePoint {
    double vctrl;
    double frequency;
};

struct RailPoint {
    double vctrl;
    double rail;
};

struct PumpPoint {
    int code;
    double up;
    double down;
};

// charge into vctrl in one PFD cycle at a lag of the divider's edge behind the reference's
struct ChargePoint {
    double lag;
    double charge;
};

struct Parameters {
    std::string source;
    std::string corner;
    double vdd = 0;
    double temp = 0;
    double fref = 0;
    double window_low = 0;
    double window_high = 0;
    double vmid = 0;
    std::array<std::vector<TunePoint>, 8> tune;
    // A file of the lock bench names the one band it measured; every other band's curve is then empty.
    std::array<bool, 8> measured{true, true, true, true, true, true, true, true};
    std::vector<PumpPoint> pump;
    double pump_leak = 0;
    double filter_r = 0;
    double filter_c1 = 0;
    double filter_c2 = 0;
    double force_tau = 0;
    double pfd_reset = 0;
    double divider_delay = 0;

    // ring rail over vctrl per band, and the rail of the pump lines; both or neither
    std::array<std::vector<RailPoint>, 8> rail;
    double pump_rail = 0;

    // The pump's charge in one PFD cycle against the divider's lag, swept at one band, code and vctrl
    // with the bias, PFD and pump in the deck, lags ascending; empty where a file holds no
    // pump_charge line, and the pump then gives its DC currents for the lead and the reset width.
    int charge_band = 0;
    int charge_code = 0;
    double charge_vctrl = 0;
    std::vector<ChargePoint> pump_charge;

    // noise_ keys in file order, each line's values as written
    std::multimap<std::string, std::vector<std::string>> noise;
};

Parameters read_parameters(const std::string& path);
Parameters parse_parameters(std::istream& text, const std::string& name);

// Largest relative difference between two files of the same corner, and where it lies. Every tuning
// and rail point, pump current, filter value, delay and the pump's swept charge are compared, each
// against its own size; the swept charge against the sweep's largest charge, because it passes
// through zero, and the leakage against the smallest pump current. The noise point's band and code
// must be the same. The noise lines are left out, since their entries pass through zero.
struct Drift {
    double largest = 0;
    std::string where;
};

Drift parameter_drift(const Parameters& fresh, const Parameters& committed);

// fitted blocks

// linear between the measured points, held at the window ends as the vtoi clamps
double ring_frequency(const Parameters& parameters, int band, double vctrl);
double ring_gain(const Parameters& parameters, int band, double vctrl);

// lowest and highest frequency of a band inside the window
std::pair<double, double> band_reach(const Parameters& parameters, int band);

// vctrl at which a band runs at the frequency, clamped to the window
double vctrl_for(const Parameters& parameters, int band, double frequency);

// The logic counts each band at the two calibration levels at ratio 12 over 128 reference cycles,
// one count per 12 fref / 128, and keeps a code in band when it lies inside those counts rounded
// inwards. The codes of a band are the frequencies that its reach holds for certain and whose vctrl
// lies at least the temperature-hold margin inside the window, within the specified range.
constexpr double reach_cycles = 128;
constexpr double reach_ratio = 12;
constexpr double hold_margin = 0.03;
constexpr double first_code_ratio = 13.75;
constexpr double last_code_ratio = 25;

std::pair<double, double> band_codes(const Parameters& parameters, int band);

struct PumpCurrent {
    double up;
    double down;
};

// linear between measured codes, extended from the nearest two outside them
PumpCurrent pump_current(const Parameters& parameters, int code);

// the pump's unit current follows the ring rail: rail at the band and vctrl over the rail of the
// pump lines, 1 where the file gives no rails
double pump_scale(const Parameters& parameters, int band, double vctrl);

// Charge of one PFD cycle at a code, band and vctrl against the divider's lag behind the reference.
// With a sweep: the swept charge, linear between its lags and extended along its end segments, times
// the mean of the DC UP and DN currents at the code and rail over that mean at the sweep's. Without:
// the DC currents for the lead and the reset width, Iup (lag+ + reset) - Idn (lag- + reset).
double cycle_charge(const Parameters& parameters, int code, int band, double vctrl, double lag);

// filter: R from vctrl to the C1 node, C1 and C2 to ground, constant current into vctrl.
// With force_mid both nodes relax towards vmid with force_tau.
struct FilterState {
    double c1;
    double vctrl;
};

// Level and time constant of the force network. force_mid alone holds vmid = vdd m. force_low adds
// a copy of the bottom leg and force_high a copy of the top leg, which give vdd m / (2 - m) and
// 2 vdd m / (1 + m), with time constants force_tau / (2 - m) and force_tau / (1 + m).
enum class ForceSetting { mid, low, high };

struct Force {
    double level;
    double tau;
};

Force force_of(const Parameters& parameters, ForceSetting setting);

class FilterSegment {
public:
    FilterSegment(const Parameters& parameters, FilterState start, double current, bool forced);
    FilterSegment(const Parameters& parameters, FilterState start, double current, const Force* force);

    FilterState at(double t) const;
    double vctrl(double t) const;
    double vctrl_slope(double t) const;
    double vctrl_integral(double t) const;

    // time inside (0, horizon) where vctrl turns, or a negative number
    double turning_point(double horizon) const;

private:
    // total charge relative to the origin (the forced level, or vmid) and the voltage across R,
    // each a constant, a ramp and one exponential
    double origin, c1, c2;
    double charge_final, slope, charge_amplitude, charge_tau;
    double difference_final, difference_amplitude, difference_tau;
};

// ring cycles over (0, t) in one band along a filter segment
double ring_phase(const Parameters& parameters, int band, const FilterSegment& segment, double t);

// first time in (0, horizon] at which ring_phase reaches cycles, or a negative number
double ring_phase_crossing(const Parameters& parameters, int band, const FilterSegment& segment, double cycles, double horizon);

// event-driven loop

struct Controls {
    bool pll_en = false;
    bool div_en = true;
    bool cp_en = false;
    bool force_mid = false;
    bool force_low = false;
    bool force_high = false;
    bool clk_en = false;
    int band = 0;
    int icp = 0;
    int ratio = 24;
};

// the digital side: sees ref_clk and clk_div levels, drives the analog blocks
class Digital {
public:
    virtual ~Digital() = default;
    virtual void reference(bool level) = 0;
    virtual void divider(bool level) = 0;
    virtual Controls controls() const = 0;

    // the window comparator's outputs, taken before each reference rising edge
    virtual void window(bool, bool) {}
};

struct Probe {
    double time;
    double vctrl;
    double c1;
    double frequency;
    double frequency_c1;
    Controls controls;
};

class Loop {
public:
    Loop(const Parameters& parameters, Digital& digital);

    const Parameters& parameters() const { return parameters_; }
    double time() const { return now; }
    double reference_period() const { return period; }

    void preset(double c1, double vctrl);
    void shift_reference(double seconds);

    // ring cycles left before the divider's next end of count
    void preset_divider(double cycles_left);

    void stop_reference(double duration);
    void drop_divider_edges(int count);
    void limit_divider(double frequency);

    // every band's frequency times scale from now on, as after a temperature drift
    void drift_ring(double scale);

    // the pump's switches stay open from now on, leaving its leakage
    void stop_pump();

    void run_for(double duration);
    void run_cycles(long cycles);
    bool run_until(const std::function<bool(const Loop&)>& condition, long most_cycles);

    // called at every reference rising edge, after the logic has taken it
    void on_reference_edge(std::function<void(const Loop&)> observer);

    Probe probe() const;
    FilterState filter() const { return state; }
    double ring_frequency_now() const;
    double frequency_c1() const;

    const std::vector<double>& reference_edges() const { return reference_times; }
    const std::vector<double>& divider_edges() const { return divider_times; }
    void keep_edges(bool keep);
    void clear_edges();

    long reference_cycles() const { return reference_count; }

    // ring cycles since the start, the divider's preset included
    double ring_cycles() const { return counted_cycles + phase; }

private:
    enum class Event { reference, reset, count_end, divider_rise, divider_fall, limit };

    const Parameters& parameters_;
    Digital& digital;
    Controls controls_;
    double now = 0;

    // reference: rising edges at origin + k period
    double period;
    double reference_origin = period;
    long next_half = 0;
    double stop_from = -1, stop_until = -1;
    bool skip_fall = false;

    FilterState state;

    // pfd
    bool up = false, down = false;
    double reset_time = never;
    // from the first PFD edge of a cycle: its time and the pump's charge until the second edge; from
    // the second edge to the reset the pump gives the rest of the cycle's swept charge
    double first_edge = 0;
    double lead_charge = 0;
    double overlap_current = 0;

    // divider: ring cycles counted since the last end of count, and in the counts before it
    double phase = 0;
    double counted_cycles = 0;
    int count_ratio = 24;
    bool divider_running = false;
    double divider_rise = never, divider_fall = never;
    int drop_count = 0;
    double divider_limit = 0;
    double ring_scale = 1;
    bool pump_stopped = false;

    bool keep = true;
    std::vector<double> reference_times, divider_times;
    long reference_count = 0;
    std::vector<std::function<void(const Loop&)>> observers;

    static constexpr double never = std::numeric_limits<double>::infinity();

    double current() const;
    double pump_part() const;
    double reference_edge_time() const;
    void take_controls();
    void pfd_edge(bool reference_side);
    Event step(double limit);
};

// phase error at each reference rising edge, measured as in the transistor runs
using PhaseErrors = measure::PhaseError;

// the logic, Verilated

struct Status {
    bool locked;
    bool busy;
    bool cal_fail;
    bool lol;
};

class Logic : public Digital {
public:
    Logic();
    ~Logic() override;

    void reference(bool level) override;
    void divider(bool level) override;
    Controls controls() const override;

    void window(bool high, bool low) override;

    void reset(bool asserted);
    void set_write(int address, std::uint16_t value);
    void clear_write();
    std::uint16_t read(int address);
    Status status() const;

private:
    struct Model;
    std::unique_ptr<Model> verilated;
};

namespace reg {
constexpr int int_code = 0;
constexpr int frac = 1;
constexpr int band = 2;
constexpr int icp = 3;
constexpr int ctrl = 4;
constexpr int status = 5;
constexpr int reach_select = 6;
constexpr int reach = 7;

constexpr std::uint16_t enable = 1 << 0;
constexpr std::uint16_t hop = 1 << 1;
constexpr std::uint16_t band_override = 1 << 2;
constexpr std::uint16_t icp_override = 1 << 3;
constexpr std::uint16_t dither = 1 << 4;
constexpr std::uint16_t auto_relock = 1 << 5;
}

// the loop around the logic, with its register port on ref_clk
class Simulator {
public:
    explicit Simulator(const Parameters& parameters);
    ~Simulator();

    Loop& loop() { return loop_; }
    const Loop& loop() const { return loop_; }
    Logic& logic() { return logic_; }

    // taken on the next ref_clk rising edge
    void write(int address, std::uint16_t value);
    std::uint16_t read(int address);
    Status status() const { return logic_.status(); }

    // INT, FRAC and CTRL.enable from a cold start
    void start(int int_code, std::uint16_t frac, std::uint16_t ctrl_bits = 0);
    void hop(int int_code, std::uint16_t frac);

private:
    Logic logic_;
    Loop loop_;
    std::uint16_t ctrl = 0;
};

// preset codes around the modulator alone, as in the transistor lock run

class Modulator : public Digital {
public:
    Modulator(int band, int icp, int int_code, std::uint16_t frac, bool dither);
    ~Modulator() override;

    void reference(bool) override {}
    void divider(bool level) override;
    Controls controls() const override;

    void set_code(int int_code, std::uint16_t frac);

private:
    struct Model;
    std::unique_ptr<Model> verilated;
    int band, icp;
};

struct FracStep {
    int band = 0;
    int icp = 0;
    double c1 = 0;
    double vctrl = 0;
    double phase_error = 0;
    int int_before = 24;
    std::uint16_t frac_before = 40960;
    int int_after = 24;
    std::uint16_t frac_after = 40960;
    double step_time = 0;
    double end_time = 0;
};

// dither off; the first divider edge comes phase_error after the first reference edge
PhaseErrors frac_step(const Parameters& parameters, const FracStep& step);

// sampled loop, linearised at an operating point

struct OperatingPoint {
    int band;
    double ratio;
    double vctrl;
    double kv;
    double icp;
};

// at the vctrl where the band runs at ratio x fref, clamped to the window, or at a given vctrl,
// with the pump gain there as icp
OperatingPoint operating_point(const Parameters& parameters, int band, int code, double ratio);
OperatingPoint operating_point(const Parameters& parameters, int band, int code, double ratio, double vctrl);

// open-loop gain of the sampled loop at a frequency: charge impulses at the reference
// edges through the filter and ring, read by the divider after its delay
std::complex<double> open_loop(const Parameters& parameters, const OperatingPoint& point, double frequency);

struct Margins {
    double unity;
    double phase_margin;
};

Margins margins(const Parameters& parameters, const OperatingPoint& point);

// The pump's gain in lock in A, the charge per cycle per second of the divider's lag, that every
// linear loop takes: the slope at the static offset of cycle_charge averaged over the spread of
// lags in lock. The spread is a triangle, the dithered MASH 1-1's timing error of one VCO period
// either side, widened in proportion to the rms of the lag that the loop's response to that error
// leaves. The offset is the lag at which the averaged charge balances the leakage.
struct PumpGain {
    double gain;
    double offset;
    double spread;
};

PumpGain pump_gain(const Parameters& parameters, int code, int band, double vctrl, double ratio);

// product of pump current, filter resistance and ring gain
double loop_gain_product(const Parameters& parameters, const OperatingPoint& point);

// pump table

// the geometric mean of the corners' unity-gain frequencies at every entry of the pump table
constexpr double design_bandwidth = 0.9e6;

struct PumpTable {
    std::array<std::array<std::array<int, 4>, 13>, 8> code;
    double design_product;
    int design_band;
};

// Code whose geometric mean of the corners' unity-gain frequencies lies nearest design_bandwidth.
// Each corner's loop is taken at the vctrl where the band runs at the ratio if that corner's search
// keeps the band there, and at its vmid otherwise. Every file must hold all eight bands.
int design_code(const std::vector<Parameters>& corners, int band, double ratio);

// The design product is the geometric mean over the corners of the loop-gain product at 985 MHz,
// each in the band of its file's noise point (the one its search keeps there), with the table's code.
PumpTable design_pump_table(const std::vector<Parameters>& corners);
void write_pump_table(const PumpTable& table, const std::vector<std::string>& parameter_paths, const std::string& commit,
                      const std::string& path);
double read_design_product(const std::string& table_path);

// analyses

struct Settle {
    double time;
    double peak;
    bool settled;
};

Settle settling(const std::vector<double>& times, const std::vector<double>& frequencies, double target, double start);

struct Range {
    double low = std::numeric_limits<double>::infinity();
    double high = -std::numeric_limits<double>::infinity();
    void add(double value);
};

struct Figure {
    std::string name;
    double value;
};

struct Evaluation {
    int search_misses = 0;
    int search_targets = 0;
    double bw_min_mhz = 0;
    double bw_max_mhz = 0;
    double pm_min_deg = 0;
    double hop_settle_us = 0;
    double hop_peak_pct = 0;
    double crossband_hop_us = 0;

    // narrowest span of in-band hops over the bands, as a share of its lowest code
    double hop_span_min_pct = 0;
    double loop_gain_error_pct = 0;
    double cycles_per_second = 0;

    std::vector<std::string> log;
    std::vector<Figure> figures() const;
};

struct EvaluationOptions {
    std::string pump_table = "rtl/pump_table.svh";
};

Evaluation evaluate(const Parameters& parameters, const EvaluationOptions& options = {});

}

#include "checks.hpp"
#include "model.hpp"

#include <sys/stat.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

namespace {

using model::Controls;
using model::Loop;
using model::Parameters;
using model::Simulator;
using model::Status;
namespace reg = model::reg;

// sequencer times of the logic, in reference cycles
constexpr long hop_min_busy = 240;
constexpr long force_wait = 48;
constexpr long level_wait = 32;
constexpr int reset_checks = 2800;

// the model's own limits of the checks
constexpr double settled_ppm = 100;
// cycles over which a settled frequency is read, as the model's hop analysis reads it
constexpr std::size_t settle_cycles = 32;
constexpr double release_to_lock = 10e-6;

// 10.5 us of bias wait and about 61 us of reach calibration come before the search
constexpr double start_time = 120e-6;
constexpr double quiet_run = 200e-6;
constexpr double overshoot_limit = 0.005;
constexpr double force_tolerance = 5e-3;
constexpr double lol_after_stop = 1e-6;
constexpr double relock_time = 60e-6;
constexpr double hop_timeout = 12e-6;

const std::vector<std::string> rtl_files = {
    "rtl/poptile_logic.sv", "rtl/div_domain.sv", "rtl/lock_detect.sv", "rtl/sync_bit.sv",
    "rtl/reset_sync.sv", "rtl/pump_table.sv", "rtl/mash.sv",
};

class Tally {
public:
    void begin(const std::string& name)
    {
        current = name;
        ++cases;
        std::cout << "case " << name << "\n";
    }

    bool check(bool ok, const std::string& what)
    {
        ++checks;
        if (!ok) {
            ++failures;
            if (missed.empty() || missed.back() != current)
                missed.push_back(current);
        }
        std::cout << (ok ? "  ok    " : "  MISS  ") << what << "\n";
        return ok;
    }

    void note(const std::string& what) { std::cout << "        " << what << "\n"; }

    int cases = 0;
    int checks = 0;
    int failures = 0;
    std::vector<std::string> missed;

private:
    std::string current;
};

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}


// one line a reference edge, kept while a case runs
struct Sample {
    double time;
    Status status;
    Controls controls;
    model::Probe probe;
};

class Run {
public:
    explicit Run(const Parameters& parameters) : simulator(parameters)
    {
        simulator.loop().keep_edges(false);
        simulator.loop().on_reference_edge([this](const Loop& loop) {
            samples.push_back({loop.time(), simulator.status(), loop.probe().controls, loop.probe()});
        });
    }

    Simulator simulator;
    std::vector<Sample> samples;

    Loop& loop() { return simulator.loop(); }
    double fref() const { return simulator.loop().parameters().fref; }
    double now() const { return simulator.loop().time(); }
    Status status() const { return simulator.status(); }

    void write(int address, std::uint16_t value)
    {
        simulator.write(address, value);
        loop().run_cycles(2);
    }

    std::uint16_t read(int address) { return simulator.read(address); }

    void start(int int_code, int frac, std::uint16_t bits)
    {
        simulator.start(int_code, std::uint16_t(frac), bits);
    }

    bool run_until(const std::function<bool()>& condition, double most)
    {
        return loop().run_until([&](const Loop&) { return condition(); }, long(most * fref()) + 1);
    }

    bool run_until_locked(double most)
    {
        return run_until([&] { return status().locked && !status().busy; }, most);
    }

    void run_for(double duration) { loop().run_for(duration); }

    // first sample from index on where the condition holds, or -1
    long find(std::size_t from, const std::function<bool(const Sample&)>& condition) const
    {
        for (std::size_t i = from; i < samples.size(); ++i)
            if (condition(samples[i]))
                return long(i);
        return -1;
    }

    bool all(std::size_t from, std::size_t to, const std::function<bool(const Sample&)>& condition) const
    {
        for (std::size_t i = from; i < std::min(to, samples.size()); ++i)
            if (!condition(samples[i]))
                return false;
        return true;
    }

    double frequency_c1() const { return simulator.loop().frequency_c1(); }
    // the C1 frequency over the last 32 reference cycles (logic_checks::mean_frequency)
    double settled_frequency() const
    {
        std::vector<double> frequencies;
        for (std::size_t i = samples.size() - std::min<std::size_t>(samples.size(), settle_cycles); i < samples.size(); ++i)
            frequencies.push_back(samples[i].probe.frequency_c1);
        return logic_checks::mean_frequency(frequencies, settle_cycles);
    }
};



// the generated pump table, read once, which the checks take as the expected pump code
const logic_checks::PumpTable& pump_table()
{
    static const logic_checks::PumpTable table = [] {
        std::ifstream file("rtl/pump_table.svh");
        if (!file)
            throw std::runtime_error("cannot read rtl/pump_table.svh");
        return logic_checks::read_pump_table(file, "rtl/pump_table.svh");
    }();
    return table;
}

int table_code(int band, long code)
{
    return pump_table().code(band, int(code >> 16), int((code >> 14) & 3));
}

long code_of(double ratio) { return std::lround(ratio * 65536); }

long code_at(const Parameters& parameters, double frequency) { return code_of(frequency / parameters.fref); }

double frequency_of(const Parameters& parameters, long code) { return code / 65536.0 * parameters.fref; }

double ppm(double frequency, double target) { return (frequency / target - 1) * 1e6; }

bool band_reaches(const Parameters& parameters, int band, double frequency)
{
    auto [low, high] = model::band_reach(parameters, band);
    return frequency >= low && frequency <= high;
}

// every register, for the cases that must leave them alone
std::vector<std::uint16_t> registers(Run& run)
{
    std::vector<std::uint16_t> values;
    for (int address = 0; address <= reg::status; ++address)
        values.push_back(run.read(address));
    return values;
}

bool locked_idle(Run& run) { return run.status().locked && !run.status().busy; }

void start_code(Run& run, long code, std::uint16_t bits) { run.start(int(code >> 16), int(code & 0xffff), bits); }

void hop_code(Run& run, long code) { run.simulator.hop(int(code >> 16), std::uint16_t(code & 0xffff)); }

// cold start, lock within 10 us of the loop's release and none lost over 200 us
int cold_start(Tally& tally, const Parameters& parameters, const std::string& name, int int_code, int frac,
               std::uint16_t bits)
{
    tally.begin(name);
    Run run(parameters);
    long code = (long(int_code) << 16) + frac;
    double target = frequency_of(parameters, code);

    run.start(int_code, frac, bits);
    tally.check(run.run_until_locked(start_time), "locked within 120 us of the start");
    long release = run.find(0, [](const Sample& s) { return s.controls.cp_en && !s.controls.force_mid; });
    long lock = run.find(0, [](const Sample& s) { return s.status.locked; });
    if (release >= 0 && lock >= 0) {
        double after = run.samples[lock].time - run.samples[release].time;
        tally.check(after <= release_to_lock, "locked " + fixed(after * 1e6, 2) + " us after release, at most 10");
    } else {
        tally.check(false, "release and lock both seen");
    }
    tally.check(run.all(0, std::size_t(std::max(lock, 0L)), [](const Sample& s) { return !s.controls.clk_en; }),
                "clk_en low until lock");

    std::size_t from = run.samples.size();
    run.run_for(quiet_run);
    tally.check(run.all(from, run.samples.size(), [](const Sample& s) { return s.status.locked && !s.status.lol; }),
                "locked and no lol over 200 us");
    tally.check(run.samples.back().controls.clk_en, "clk_en high");
    double error = ppm(run.settled_frequency(), target);
    tally.check(std::fabs(error) <= settled_ppm, "frequency " + fixed(error, 1) + " ppm from target");
    int band = run.samples.back().controls.band;
    tally.check(band_reaches(parameters, band, target), "band " + std::to_string(band) + " reaches the target");
    tally.check(run.read(reg::band) == band, "BAND reads the band in use");
    int expected = table_code(band, code);
    tally.check(run.samples.back().controls.icp == expected && run.read(reg::icp) == expected,
                "pump code and ICP are the table's " + std::to_string(expected) + " for band " + std::to_string(band));
    return band;
}

// stored reaches read back against the tuning curves at the two calibration levels
void startup_reaches(Tally& tally, const Parameters& parameters, const std::string& name)
{
    tally.begin(name);
    Run run(parameters);
    run.start(24, 40960, 0);
    tally.check(run.run_until_locked(start_time), "locked within 120 us of the start");

    int worst = 0;
    for (int band = 0; band < 8; ++band)
        for (int end = 0; end < 2; ++end) {
            run.write(reg::reach_select, std::uint16_t(2 * band + end));
            int count = run.read(reg::reach);
            auto level = model::force_of(parameters, end ? model::ForceSetting::high : model::ForceSetting::low).level;
            double frequency = model::ring_frequency(parameters, band, level);
            int expected = int(std::floor(model::reach_cycles * frequency / (model::reach_ratio * parameters.fref)));
            worst = std::max(worst, std::abs(count - expected));
            if (std::abs(count - expected) > 1)
                tally.note("band " + std::to_string(band) + (end ? " high" : " low") + ": count " + std::to_string(count) +
                           " against " + std::to_string(expected));
        }
    tally.check(worst <= 1, "every stored count within one of floor(128 f / (12 fref)) at its level, worst " + std::to_string(worst));

    // C1 and vctrl at each calibration level once the level wait has passed
    std::vector<logic_checks::ForceSample> low, high;
    for (const auto& s : run.samples) {
        low.push_back({s.controls.force_mid && s.controls.force_low, s.probe.vctrl, s.probe.c1});
        high.push_back({s.controls.force_mid && s.controls.force_high, s.probe.vctrl, s.probe.c1});
    }
    double off_low = logic_checks::forced_distance(low, model::force_of(parameters, model::ForceSetting::low).level, level_wait);
    double off_high = logic_checks::forced_distance(high, model::force_of(parameters, model::ForceSetting::high).level, level_wait);
    tally.check(std::max(off_low, off_high) <= force_tolerance,
                "C1 and vctrl within " + fixed(std::max(off_low, off_high) * 1e3, 2) + " mV of each level while counting, at most 5");
}

// from lock at band 2's frequency at vmid, a hop of a few percent that stays in the band
void in_band_hop(Tally& tally, const Parameters& parameters, const std::string& name, double step)
{
    tally.begin(name);
    int band = 2;
    long start = code_at(parameters, model::ring_frequency(parameters, band, parameters.vmid));
    long hop = code_at(parameters, frequency_of(parameters, start) * (1 + step));
    double before = frequency_of(parameters, start), target = frequency_of(parameters, hop);

    Run run(parameters);
    start_code(run, start, 0);
    tally.check(run.run_until_locked(start_time), "locked at band 2's vmid frequency before the hop");
    tally.check(run.samples.back().controls.band == band, "search picked band 2");
    run.run_for(10e-6);
    tally.note("hop from " + fixed(before / 1e6, 2) + " to " + fixed(target / 1e6, 2) + " MHz");

    std::size_t from = run.samples.size();
    hop_code(run, hop);
    tally.check(run.run_until([&] { return !run.status().busy; }, 40e-6), "busy falls within 40 us");
    long accepted = run.find(from, [](const Sample& s) { return s.status.busy; });
    tally.check(accepted >= 0 && !run.samples[std::size_t(std::max(accepted, 0L))].status.locked, "locked cleared as the hop is taken");
    long done = long(run.samples.size()) - 1;
    if (accepted >= 0) {
        long busy_cycles = done - accepted;
        tally.check(busy_cycles >= hop_min_busy, "busy for " + std::to_string(busy_cycles) + " cycles, at least 240");
    }
    tally.check(run.status().locked, "locked as busy falls");
    double error = ppm(run.settled_frequency(), target);
    tally.check(std::fabs(error) <= settled_ppm, "settled " + fixed(error, 1) + " ppm from target as busy falls");
    tally.check(run.all(from, run.samples.size(), [&](const Sample& s) {
                    return s.controls.clk_en && s.controls.cp_en && !s.controls.force_mid && s.controls.band == band;
                }),
                "output running and band kept through the hop");
    int expected = table_code(band, hop);
    tally.check(run.samples.back().controls.icp == expected && run.read(reg::icp) == expected,
                "pump code and ICP are the table's " + std::to_string(expected) + " for the new ratio");

    if (target > before) {
        double peak = 0;
        for (std::size_t i = from; i < run.samples.size(); ++i)
            peak = std::max(peak, run.samples[i].probe.frequency_c1);
        double over = peak / target - 1;
        tally.check(over <= overshoot_limit, "peak " + fixed(over * 100, 3) + "% above target, at most 0.5%");
    }
}

// the band with the widest span of codes, and a start code that the search keeps in it
struct WideBand {
    int band = -1;
    long lowest = 0, highest = 0, start = 0;
};

WideBand widest_band(const Parameters& parameters)
{
    WideBand wide;
    double best = 0;
    for (int band = 0; band < 8; ++band) {
        auto [low, high] = model::band_codes(parameters, band);
        double vmid = model::ring_frequency(parameters, band, parameters.vmid);
        if (high > low && high / low > best && vmid >= low && vmid <= high) {
            best = high / low;
            wide.band = band;
            wide.lowest = long(std::ceil(low / parameters.fref * 65536));
            wide.highest = long(std::floor(high / parameters.fref * 65536));
            wide.start = code_at(parameters, vmid);
        }
    }
    return wide;
}

// from one end of the widest band's codes to the other, in band
void longest_in_band_hop(Tally& tally, const Parameters& parameters, const std::string& name, bool upward)
{
    tally.begin(name);
    WideBand wide = widest_band(parameters);
    if (!tally.check(wide.band >= 0, "a band whose codes hold its vmid frequency"))
        return;
    long from_code = upward ? wide.lowest : wide.highest, to_code = upward ? wide.highest : wide.lowest;
    double target = frequency_of(parameters, to_code);
    tally.note("band " + std::to_string(wide.band) + ", hop from " + fixed(frequency_of(parameters, from_code) / 1e6, 2) + " to " +
               fixed(target / 1e6, 2) + " MHz");

    Run run(parameters);
    start_code(run, wide.start, 0);
    tally.check(run.run_until_locked(start_time), "locked at the band's vmid frequency");
    tally.check(run.samples.back().controls.band == wide.band, "search picked band " + std::to_string(wide.band));
    hop_code(run, from_code);
    tally.check(run.run_until([&] { return locked_idle(run); }, 40e-6), "locked at the band's other end");
    run.run_for(5e-6);

    std::size_t from = run.samples.size();
    double hop_time = run.now();
    hop_code(run, to_code);
    tally.check(run.run_until([&] { return !run.status().busy; }, 40e-6), "busy falls within 40 us");
    tally.check(run.all(from, run.samples.size(), [&](const Sample& s) {
                    return s.controls.clk_en && !s.controls.force_mid && s.controls.band == wide.band;
                }),
                "no search: output running and band kept");
    tally.check(!run.status().cal_fail, "no cal_fail");
    double taken = run.now() - hop_time;
    tally.check(taken <= hop_timeout, "busy for " + fixed(taken * 1e6, 2) + " us, inside the 12 us time-out");
    double error = ppm(run.settled_frequency(), target);
    tally.check(run.status().locked && std::fabs(error) <= settled_ppm, "settled " + fixed(error, 1) + " ppm from target as busy falls");
    if (upward) {
        double peak = 0;
        for (std::size_t i = from; i < run.samples.size(); ++i)
            peak = std::max(peak, run.samples[i].probe.frequency_c1);
        double over = peak / target - 1;
        tally.check(over <= overshoot_limit, "peak " + fixed(over * 100, 3) + "% above target, at most 0.5%");
    }
}

// largest distance of C1 or vctrl from vmid from the end of each force wait to vmid until release
double forced_distance(const Parameters& parameters, const Run& run, std::size_t from)
{
    std::vector<logic_checks::ForceSample> samples;
    for (std::size_t i = from; i < run.samples.size(); ++i) {
        const Sample& s = run.samples[i];
        bool to_vmid = s.controls.force_mid && !s.controls.force_low && !s.controls.force_high;
        samples.push_back({to_vmid, s.probe.vctrl, s.probe.c1});
    }
    return logic_checks::forced_distance(samples, parameters.vmid, force_wait);
}

// the reference edge that takes a hop, the first with busy after the writes began
long hop_taken(const Run& run, std::size_t from)
{
    return run.find(from, [](const Sample& s) { return s.status.busy; });
}

void cross_band_hop(Tally& tally, const Parameters& parameters, int cold_band)
{
    tally.begin("cross_band_hop");
    Run run(parameters);
    run.start(24, 40960, 0);
    tally.check(run.run_until_locked(start_time), "locked at 985 MHz before the hop");
    int band_before = run.samples.back().controls.band;
    double target = frequency_of(parameters, 16L << 16);

    std::size_t from = run.samples.size();
    run.simulator.hop(16, 0);
    tally.check(run.run_until([&] { return !run.status().busy; }, 60e-6), "busy falls within 60 us");
    long taken = hop_taken(run, from);
    if (!tally.check(taken >= 0, "hop taken"))
        return;
    long gated = run.find(std::size_t(taken), [](const Sample& s) { return !s.controls.clk_en; });
    long search = run.find(std::size_t(taken), [](const Sample& s) { return s.controls.force_mid; });
    long lock = run.find(std::size_t(taken), [](const Sample& s) { return s.status.locked; });
    tally.check(gated >= 0 && gated <= taken + 1, "clk_en falls as the hop is taken");
    tally.check(search >= 0 && run.all(std::size_t(std::max(search, 0L)), run.samples.size(), [](const Sample& s) {
                    return !(s.controls.force_mid && s.controls.cp_en);
                }),
                "cp_en low while forced");
    tally.check(lock >= 0 && run.all(std::size_t(std::max(gated, 0L)), std::size_t(std::max(lock, 0L)),
                                     [](const Sample& s) { return !s.controls.clk_en; }),
                "clk_en low until lock");
    double forced = forced_distance(parameters, run, from);
    tally.check(forced <= force_tolerance, "C1 and vctrl within " + fixed(forced * 1e3, 2) + " mV of vmid while counting, at most 5");
    int band = run.samples.back().controls.band;
    tally.check(band != band_before, "band moved from " + std::to_string(band_before) + " to " + std::to_string(band));
    tally.check(band == cold_band, "same band as a cold search at 640 MHz (" + std::to_string(cold_band) + ")");
    tally.check(run.status().locked, "locked as busy falls");
    double error = ppm(run.settled_frequency(), target);
    tally.check(std::fabs(error) <= settled_ppm, "settled " + fixed(error, 1) + " ppm from target as busy falls");
    int expected = table_code(band, 16L << 16);
    tally.check(run.samples.back().controls.icp == expected, "pump code is the table's " + std::to_string(expected));
    if (lock >= 0)
        tally.note("locked " + fixed((run.samples[lock].time - run.samples[taken].time) * 1e6, 2) + " us after the hop");
}

void refused_while_busy(Tally& tally, const Parameters& parameters)
{
    tally.begin("hop_refused_while_busy");
    Run run(parameters);
    run.start(24, 40960, 0);
    tally.check(run.run_until_locked(start_time), "locked at 985 MHz");
    run.simulator.hop(24, 0);
    run.loop().run_cycles(10);
    tally.check(run.status().busy, "busy after the first hop");
    std::uint16_t ctrl = run.read(reg::ctrl);
    run.write(reg::int_code, 23);
    run.write(reg::frac, 0);

    // the refused write also carries dither, which CTRL must not take
    run.write(reg::ctrl, reg::enable | reg::hop | reg::dither | ctrl);
    tally.check((run.read(reg::status) & (1 << 4)) != 0, "bad_code set by the refused hop");
    tally.check(run.read(reg::ctrl) == ctrl, "CTRL unchanged, dither still clear");
    run.run_until([&] { return !run.status().busy; }, 40e-6);
    run.run_for(5e-6);
    double target = frequency_of(parameters, 24L << 16);
    double error = ppm(run.settled_frequency(), target);
    tally.check(run.status().locked && std::fabs(error) <= settled_ppm,
                "locked at the first hop's 960 MHz, " + fixed(error, 1) + " ppm");
}

// a refused write sets bad_code and leaves every other register as it read before
void expect_refused(Tally& tally, Run& run, const std::string& what, const std::function<void()>& write)
{
    std::vector<std::uint16_t> before = registers(run);
    write();
    std::vector<std::uint16_t> after = registers(run);
    tally.check((after[reg::status] & (1 << 4)) != 0, what + ": bad_code set");
    after[reg::status] &= std::uint16_t(~(1 << 4));
    before[reg::status] &= std::uint16_t(~(1 << 4));
    tally.check(after == before, what + ": every register reads as before");
}

void bad_codes(Tally& tally, const Parameters& parameters)
{
    tally.begin("bad_code");
    Run run(parameters);
    run.start(24, 40960, 0);
    tally.check(run.run_until_locked(start_time), "locked at 985 MHz");
    double target = frequency_of(parameters, (24L << 16) + 40960);

    expect_refused(tally, run, "INT 26", [&] { run.write(reg::int_code, 26); });
    expect_refused(tally, run, "INT 12", [&] { run.write(reg::int_code, 12); });
    expect_refused(tally, run, "INT 0x8018", [&] { run.write(reg::int_code, 0x8018); });

    // a hop to 13.5 is refused although INT 13 is legal alone
    run.write(reg::int_code, 13);
    run.write(reg::frac, 32768);
    std::uint16_t ctrl = run.read(reg::ctrl);
    expect_refused(tally, run, "hop to N 13.5", [&] { run.write(reg::ctrl, ctrl | reg::hop); });
    run.write(reg::int_code, 25);
    run.write(reg::frac, 1);
    expect_refused(tally, run, "hop to N 25 + 1/65536", [&] { run.write(reg::ctrl, ctrl | reg::hop); });

    run.run_for(5e-6);
    double error = ppm(run.settled_frequency(), target);
    tally.check(run.status().locked && !run.status().busy && std::fabs(error) <= settled_ppm,
                "still locked at 985 MHz, " + fixed(error, 1) + " ppm");

    // a start with a bad code leaves the loop off
    run.write(reg::ctrl, 0);
    run.write(reg::int_code, 13);
    run.write(reg::frac, 0);
    expect_refused(tally, run, "start at N 13", [&] { run.write(reg::ctrl, reg::enable); });
    run.loop().run_cycles(100);
    tally.check(!run.samples.back().controls.pll_en, "pll_en stays low");
}

// band and override writes while locked change neither the registers nor the output
void writes_while_locked(Tally& tally, const Parameters& parameters)
{
    tally.begin("band_writes_while_locked");
    double target = frequency_of(parameters, (24L << 16) + 40960);
    for (bool overridden : {false, true}) {
        Run run(parameters);
        std::uint16_t bits = 0;
        if (overridden) {
            Run probe(parameters);
            probe.start(24, 40960, 0);
            probe.run_until_locked(start_time);
            run.write(reg::band, std::uint16_t(probe.samples.back().controls.band));
            bits = reg::band_override;
        }
        run.start(24, 40960, bits);
        std::string how = overridden ? "with band_override" : "searched";
        tally.check(run.run_until_locked(start_time), how + ": locked at 985 MHz");
        const Sample locked = run.samples.back();
        std::uint16_t ctrl = run.read(reg::ctrl);
        int other = (locked.controls.band + 3) % 8;

        std::size_t from = run.samples.size();
        if (overridden) {
            expect_refused(tally, run, how + ", BAND " + std::to_string(other), [&] { run.write(reg::band, std::uint16_t(other)); });
            expect_refused(tally, run, how + ", CTRL clearing band_override",
                           [&] { run.write(reg::ctrl, std::uint16_t(ctrl & ~reg::band_override)); });
        } else {
            run.write(reg::band, std::uint16_t(other));
            expect_refused(tally, run, how + ", CTRL setting band_override",
                           [&] { run.write(reg::ctrl, std::uint16_t(ctrl | reg::band_override)); });
        }
        run.write(reg::icp, 5);
        expect_refused(tally, run, how + ", CTRL setting icp_override", [&] { run.write(reg::ctrl, std::uint16_t(ctrl | reg::icp_override)); });
        run.run_for(5e-6);

        tally.check(run.all(from, run.samples.size(), [&](const Sample& s) {
                        return s.controls.band == locked.controls.band && s.controls.icp == locked.controls.icp && s.controls.clk_en &&
                               s.status.locked;
                    }),
                    how + ": band, pump code and lock kept after every write");
        double error = ppm(run.settled_frequency(), target);
        tally.check(std::fabs(error) <= settled_ppm, how + ": still at 985 MHz, " + fixed(error, 1) + " ppm");
    }
}

// INT and FRAC written for the next hop leave the running pump code alone
void staged_write(Tally& tally, const Parameters& parameters)
{
    tally.begin("staged_write_keeps_pump");
    Run run(parameters);
    long code = (24L << 16) + 40960;
    run.start(24, 40960, 0);
    tally.check(run.run_until_locked(start_time), "locked at 985 MHz");
    int band = run.samples.back().controls.band;
    std::size_t from = run.samples.size();
    run.write(reg::int_code, 16);
    run.write(reg::frac, 0);
    run.run_for(5e-6);
    int expected = table_code(band, code);
    tally.check(run.all(from, run.samples.size(), [&](const Sample& s) { return s.controls.icp == expected; }),
                "pump code stays the table's " + std::to_string(expected) + " for the running 24.625");
    tally.check(run.read(reg::icp) == expected, "ICP reads " + std::to_string(run.read(reg::icp)) + ", the table's " + std::to_string(expected));
    double error = ppm(run.settled_frequency(), frequency_of(parameters, code));
    tally.check(run.status().locked && std::fabs(error) <= settled_ppm, "still locked at 985 MHz, " + fixed(error, 1) + " ppm");
}

// a ring scaled so that band 0 tops out at a frequency
Parameters topped_ring(const Parameters& parameters, double top)
{
    Parameters slowed = parameters;
    double scale = top / model::band_reach(parameters, 0).second;
    for (auto& band : slowed.tune)
        for (auto& point : band)
            point.frequency *= scale;
    return slowed;
}

// a hop to a target just above every band's reach: cal_fail, the old ratio restored and locked
void unreachable_hop(Tally& tally, const Parameters& base, const std::string& name, double top, double before, double after)
{
    tally.begin(name);
    Parameters parameters = topped_ring(base, top);
    tally.note("band 0 reaches " + fixed(model::band_reach(parameters, 0).first / 1e6, 1) + " to " +
               fixed(model::band_reach(parameters, 0).second / 1e6, 1) + " MHz, hop from " + fixed(before / 1e6, 1) + " to " +
               fixed(after / 1e6, 1) + " MHz");
    long old_code = code_at(parameters, before);

    Run run(parameters);
    start_code(run, old_code, 0);
    tally.check(run.run_until_locked(start_time), "locked at " + fixed(before / 1e6, 1) + " MHz");
    int band_before = run.samples.back().controls.band;
    int icp_before = run.samples.back().controls.icp;

    std::size_t from = run.samples.size();
    hop_code(run, code_at(parameters, after));
    tally.check(run.run_until([&] { return !run.status().busy; }, 80e-6), "busy falls within 80 us");
    run.run_for(10e-6);
    tally.check(run.status().cal_fail, "cal_fail set");
    tally.check(run.read(reg::int_code) == (old_code >> 16) && run.read(reg::frac) == (old_code & 0xffff), "INT and FRAC read the old ratio");
    tally.check(run.samples.back().controls.band == band_before && run.samples.back().controls.icp == icp_before,
                "old band and pump code in use");
    double error = ppm(run.settled_frequency(), before);
    tally.check(run.status().locked && std::fabs(error) <= settled_ppm,
                "locked at " + fixed(before / 1e6, 1) + " MHz again, " + fixed(error, 1) + " ppm");
    tally.check(run.all(from, run.samples.size(), [](const Sample& s) { return s.controls.clk_en; }),
                "output kept running, since no band's stored reach holds the target");
}

// a start whose target no band reaches stops the loop with cal_fail
void unreachable_start(Tally& tally, const Parameters& base)
{
    tally.begin("cold_start_unreachable");
    Parameters parameters = topped_ring(base, 860e6);
    Run run(parameters);
    run.start(25, 0, 0);
    run.run_for(start_time);
    tally.check(run.status().cal_fail, "cal_fail set");
    tally.check(!run.status().busy && !run.status().locked, "busy and locked low");
    tally.check(!run.samples.back().controls.pll_en && !run.samples.back().controls.clk_en, "pll_en and clk_en low");
    tally.check((run.read(reg::ctrl) & reg::enable) == 0, "CTRL.enable cleared");
}

// the written band tops out just under the target: the loop is pinned and never reads locked
void pinned(Tally& tally, const Parameters& parameters, const std::string& name, double short_by)
{
    tally.begin(name);

    // the fastest band whose top lies inside the range with room for the offset
    int band = -1;
    for (int b = 7; b >= 0; --b) {
        double top = model::band_reach(parameters, b).second * (1 + short_by);
        if (top >= 13.75 * parameters.fref && top <= 25 * parameters.fref)
            band = b;
    }
    if (!tally.check(band >= 0, "a band whose top lies inside the range"))
        return;
    double top = model::band_reach(parameters, band).second;
    long code = code_at(parameters, top * (1 + short_by));
    tally.note("band " + std::to_string(band) + " tops out at " + fixed(top / 1e6, 3) + " MHz, target " +
               fixed(frequency_of(parameters, code) / 1e6, 3) + " MHz");

    Run run(parameters);
    run.write(reg::band, std::uint16_t(band));
    start_code(run, code, reg::band_override);
    run.run_for(start_time + quiet_run);
    tally.check(run.all(0, run.samples.size(), [](const Sample& s) { return !s.status.locked && !s.controls.clk_en; }),
                "never locked, output gated, over " + fixed((start_time + quiet_run) * 1e6, 0) + " us");
    double highest = 0, fastest = 0;
    for (const auto& s : run.samples)
        if (s.controls.cp_en) {
            highest = std::max(highest, s.probe.c1);
            fastest = std::max(fastest, s.probe.frequency);
        }
    tally.check(highest > parameters.window_high, "C1 reached " + fixed(highest, 3) + " V while pumping, above the window");
    tally.note("ring at most " + fixed(ppm(fastest, frequency_of(parameters, code)), 0) + " ppm from the target; cal_fail " +
               std::to_string(run.status().cal_fail) + " after the start's searches");
}

// an in-band hop that cannot lock, with auto_relock off: the time-out restores the old ratio
void hop_without_lock(Tally& tally, const Parameters& parameters)
{
    tally.begin("hop_time_out_falls_back");
    WideBand wide = widest_band(parameters);
    long old_code = wide.start;
    double before = frequency_of(parameters, old_code);

    Run run(parameters);
    start_code(run, old_code, 0);
    tally.check(run.run_until_locked(start_time), "locked at band " + std::to_string(wide.band) + "'s vmid frequency");

    // the ring slows 3% after calibration, so the band's top code is out of its reach
    run.loop().drift_ring(0.97);
    tally.check(run.run_until([&] { return locked_idle(run) && std::fabs(ppm(run.settled_frequency(), before)) < settled_ppm; }, 40e-6),
                "relocked after the ring slowed");
    run.run_for(5e-6);
    std::size_t from = run.samples.size();
    hop_code(run, wide.highest);
    tally.check(run.run_until([&] { return !run.status().busy; }, 60e-6), "busy falls within 60 us");
    long taken = hop_taken(run, from);
    long gated = taken >= 0 ? run.find(std::size_t(taken), [](const Sample& s) { return !s.controls.clk_en; }) : -1;
    tally.check(gated >= 0, "output gated for the fallback");
    if (taken >= 0 && gated >= 0)
        tally.note("gated " + fixed((run.samples[gated].time - run.samples[taken].time) * 1e6, 2) + " us after the hop");
    run.run_for(5e-6);
    tally.check(run.status().cal_fail && run.status().lol, "cal_fail and lol set");
    tally.check(run.read(reg::int_code) == (old_code >> 16) && run.read(reg::frac) == (old_code & 0xffff), "INT and FRAC read the old ratio");
    double error = ppm(run.settled_frequency(), before);
    tally.check(run.status().locked && run.samples.back().controls.clk_en && std::fabs(error) <= settled_ppm,
                "locked at the old frequency, " + fixed(error, 1) + " ppm, output running");
}

void reference_stop(Tally& tally, const Parameters& parameters)
{
    tally.begin("reference_stopped");
    Run run(parameters);
    run.start(24, 40960, reg::auto_relock);
    tally.check(run.run_until_locked(start_time), "locked at 985 MHz");
    double target = frequency_of(parameters, (24L << 16) + 40960);

    // the status is polled between reference edges, since none come while stopped
    double stop = run.now();
    run.loop().stop_reference(20e-6);
    double lol_at = -1, unlocked_at = -1;
    while (run.now() < stop + 20e-6) {
        run.run_for(25e-9);
        Status status = run.status();
        if (lol_at < 0 && status.lol)
            lol_at = run.now();
        if (unlocked_at < 0 && !status.locked)
            unlocked_at = run.now();
    }
    tally.check(lol_at >= 0 && lol_at - stop <= lol_after_stop,
                "lol " + (lol_at < 0 ? std::string("never") : fixed((lol_at - stop) * 1e6, 3) + " us") + " after the stop");
    tally.check(unlocked_at >= 0 && unlocked_at - stop <= lol_after_stop, "locked cleared within 1 us");

    double restart = run.now();
    bool relocked = run.run_until_locked(relock_time);
    tally.check(relocked, "locked again within 60 us of the restart");
    if (relocked)
        tally.note("relocked " + fixed((run.now() - restart) * 1e6, 2) + " us after the restart");
    run.run_for(5e-6);
    double error = ppm(run.settled_frequency(), target);
    tally.check(std::fabs(error) <= settled_ppm, "back at 985 MHz, " + fixed(error, 1) + " ppm");
}

void divider_drops(Tally& tally, const Parameters& parameters)
{
    tally.begin("divider_drops_edges");
    Run run(parameters);
    run.start(24, 40960, reg::auto_relock);
    tally.check(run.run_until_locked(start_time), "locked at 985 MHz");
    double target = frequency_of(parameters, (24L << 16) + 40960);
    std::size_t from = run.samples.size();

    // a divider that fails 8% above the target reads slow once a disturbance takes the ring
    // past that, and drives vctrl to the rail
    run.loop().limit_divider(1.08 * target);
    run.loop().drop_divider_edges(60);
    tally.check(run.run_until([&] { return run.status().lol; }, 20e-6), "lol set");
    double peak = 0;
    for (std::size_t i = from; i < run.samples.size(); ++i)
        peak = std::max(peak, run.samples[i].probe.frequency);
    tally.note("ring reached " + fixed(peak / 1e6, 1) + " MHz before lol");
    tally.check(run.run_until([&] { return run.samples.back().controls.force_mid; }, 20e-6), "band searched again");
    long search = run.find(from, [](const Sample& s) { return s.controls.force_mid; });
    tally.check(search >= 0 && !run.samples[std::size_t(std::max(search, 0L))].controls.clk_en, "output gated for the search");
    tally.check(run.run_until_locked(relock_time), "locked again");
    run.run_for(5e-6);
    double error = ppm(run.settled_frequency(), target);
    tally.check(std::fabs(error) <= settled_ppm, "back at 985 MHz, " + fixed(error, 1) + " ppm");
}

// with the pump stopped and vctrl moved 0.5% off the target, the count moves by two within 400
// cycles, which the lock detector must report
void off_frequency(Tally& tally, const Parameters& parameters)
{
    tally.begin("off_frequency_sets_lol");
    Run run(parameters);
    run.start(24, 40960, 0);
    tally.check(run.run_until_locked(start_time), "locked at 985 MHz");
    double target = frequency_of(parameters, (24L << 16) + 40960);
    int band = run.samples.back().controls.band;
    run.loop().stop_pump();
    double vctrl = model::vctrl_for(parameters, band, 1.005 * target);
    run.loop().preset(vctrl, vctrl);
    double moved = run.now();
    bool lost = run.run_until([&] { return run.status().lol; }, 30e-6);
    tally.check(lost && !run.status().locked, "lol set and locked cleared, " +
                (lost ? fixed((run.now() - moved) * 1e6, 2) + " us" : std::string("never")) + " after the move");
    tally.note("ring at " + fixed((run.loop().ring_frequency_now() / target - 1) * 100, 3) + "% from the target");
}

// bands 15% apart with band centred on the frequency, each reaching only 4% either side of vmid
Parameters narrow_bands(const Parameters& parameters, int band, double frequency)
{
    Parameters narrow = parameters;
    double half = (parameters.window_high - parameters.window_low) / 2;
    for (int k = 0; k < 8; ++k) {
        double vmid = frequency * std::pow(1.15, band - k);
        for (auto& point : narrow.tune[std::size_t(k)])
            point.frequency = vmid * (1 + 0.04 * (point.vctrl - parameters.vmid) / half);
    }
    return narrow;
}

// an in-band hop at the table's highest code: the pump is tripled and held at the top code
void boost_saturates(Tally& tally, const Parameters& typical)
{
    tally.begin("boost_saturates");
    logic_checks::TableEntry high = highest_table_code(pump_table());
    double ratio = high.int_code + high.frac_top / 4.0 + 0.125;
    long start_code_value = code_of(ratio);
    long hop = code_of(0.975 * ratio);
    Parameters parameters = narrow_bands(typical, high.band, ratio * typical.fref);
    tally.note("highest table code " + std::to_string(high.code) + " in band " + std::to_string(high.band) + " at N " +
               fixed(ratio, 3) + ", hop 2.5% down inside a band that reaches about 3% either side at the calibration levels");

    Run run(parameters);
    start_code(run, start_code_value, 0);
    tally.check(run.run_until_locked(start_time), "locked before the hop");
    tally.check(run.samples.back().controls.band == high.band, "search picked band " + std::to_string(high.band));
    tally.check(run.read(reg::icp) == high.code, "ICP reads the table's " + std::to_string(high.code));

    std::size_t from = run.samples.size();
    hop_code(run, hop);
    run.run_for(10e-6);
    int highest = 0, boosted = 0;
    bool saturated_only = true;
    long taken = hop_taken(run, from);
    tally.check(taken >= 0, "hop taken");
    for (std::size_t i = from; i < run.samples.size(); ++i) {
        int code = run.samples[i].controls.icp;
        int table = table_code(run.samples[i].controls.band, taken >= 0 && long(i) >= taken ? hop : start_code_value);
        highest = std::max(highest, code);
        if (code != table) {
            ++boosted;
            if (code != std::min(3 * table, 127))
                saturated_only = false;
        }
    }
    tally.check(run.all(from, run.samples.size(), [](const Sample& s) { return s.controls.clk_en && !s.controls.force_mid; }),
                "taken as an in-band hop");
    tally.check(3 * run.read(reg::icp) > 127, "table code " + std::to_string(run.read(reg::icp)) + " after the hop, over 42");
    tally.check(boosted > 0, "pump boosted on " + std::to_string(boosted) + " cycles");
    tally.check(highest == 127, "boosted code reaches " + std::to_string(highest) + ", the top code 127");
    tally.check(saturated_only, "every boosted code is three times the table code, held at 127");
}

// a 25% downward hop inside one band at slow, with auto_relock on, must stay in the band
void large_down_hop(Tally& tally, const Parameters& parameters)
{
    tally.begin("down_hop_25pct_slow");

    // the band whose reach holds the widest ratio, with both ends inside 0.55 to 1.0 GHz
    int band = -1;
    double best = 0;
    for (int b = 0; b < 8; ++b) {
        auto [low, high] = model::band_reach(parameters, b);
        double top = std::min(high, 25.0 * parameters.fref);
        double bottom = std::max(low, 13.75 * parameters.fref);
        if (top / bottom > best) {
            best = top / bottom;
            band = b;
        }
    }
    auto [low, high] = model::band_reach(parameters, band);
    double vmid = model::ring_frequency(parameters, band, parameters.vmid);
    double start = std::sqrt(low * high / 0.75);
    double end = 0.75 * start;
    tally.note("band " + std::to_string(band) + " reaches " + fixed(low / 1e6, 1) + " to " + fixed(high / 1e6, 1) +
               " MHz, hop from " + fixed(start / 1e6, 1) + " to " + fixed(end / 1e6, 1) + " MHz");
    tally.check(start <= high && end >= low, "the band holds both ends of the hop");

    Run run(parameters);
    start_code(run, code_at(parameters, vmid), reg::auto_relock);
    tally.check(run.run_until_locked(start_time), "locked at the band's vmid frequency");
    tally.check(run.samples.back().controls.band == band, "search picked band " + std::to_string(band));
    hop_code(run, code_at(parameters, start));
    run.run_until([&] { return !run.status().busy; }, 40e-6);
    tally.check(run.status().locked && run.samples.back().controls.band == band, "locked near the band's top");
    run.run_for(5e-6);

    std::size_t from = run.samples.size();
    double hop_time = run.now();
    hop_code(run, code_at(parameters, end));
    tally.check(run.run_until([&] { return !run.status().busy; }, 40e-6), "busy falls within 40 us");
    tally.check(run.all(from, run.samples.size(), [&](const Sample& s) {
                    return s.controls.clk_en && !s.controls.force_mid && s.controls.band == band;
                }),
                "no search: output running and band kept");
    tally.check(!run.status().cal_fail, "no cal_fail");
    double taken = run.now() - hop_time;
    tally.check(taken <= hop_timeout, "busy for " + fixed(taken * 1e6, 2) + " us, inside the 12 us time-out");
    double error = ppm(run.settled_frequency(), end);
    tally.check(run.status().locked && std::fabs(error) <= settled_ppm,
                "settled " + fixed(error, 1) + " ppm from target as busy falls");
}

// a search that starts with C1 and vctrl at a rail must count with both at vmid, and end in
// the band that the same search from vmid ends in
int searched_band(const Parameters& parameters, double level, double& forced, bool& locked)
{
    // the target is band 2's frequency at vmid, so that no near tie between two bands decides
    long code = code_at(parameters, model::ring_frequency(parameters, 2, parameters.vmid));
    Run run(parameters);
    run.loop().preset(level, level);
    start_code(run, code, 0);
    locked = run.run_until_locked(start_time);
    forced = forced_distance(parameters, run, 0);
    return run.samples.back().controls.band;
}

void search_from_rail(Tally& tally, const Parameters& parameters, double level, const std::string& name)
{
    tally.begin(name);
    double forced_mid = 0, forced = 0;
    bool locked_mid = false, locked = false;
    int reference = searched_band(parameters, parameters.vmid, forced_mid, locked_mid);
    int band = searched_band(parameters, level, forced, locked);
    tally.check(locked_mid && locked, "locked at band 2's vmid frequency from vmid and from " + fixed(level, 2) + " V");
    tally.check(forced <= force_tolerance, "C1 and vctrl within " + fixed(forced * 1e3, 2) + " mV of vmid while counting, at most 5");
    tally.check(band == reference, "band " + std::to_string(band) + ", as from vmid (" + std::to_string(reference) + ")");
}

// the reset test in Icarus, counting output bits that are ever unknown
int reset_test(const std::string& dir)
{
    std::string compiled = dir + "/logic_reset_tb.vvp";
    std::string command = "iverilog -g2012 -Irtl -o " + compiled + " tests/logic_reset_tb.sv";
    for (const auto& file : rtl_files)
        command += " " + file;
    int status = std::system(command.c_str());
    if (status != 0)
        throw std::runtime_error("the reset test does not compile in Icarus");

    std::string output;
    std::string run = "vvp -n " + compiled;
    FILE* pipe = popen(run.c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot run vvp");
    char buffer[512];
    while (fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    if (pclose(pipe) != 0)
        throw std::runtime_error("the reset test ended with an error:\n" + output);

    int unknown = logic_checks::reset_unknown_outputs(output, reset_checks);
    std::cout << "reset test: " << unknown << " output bits ever unknown\n";
    return unknown;
}

int main_bench(int argc, char** argv)
{
    const char* signoff_dir = std::getenv("SIGNOFF_DIR");
    std::string dir = signoff_dir ? signoff_dir : "build/logic";
    mkdir(dir.c_str(), 0755);

    int unknown = reset_test(dir);

    // the committed parameter files, or two others named on the command line
    std::string typical_path = argc >= 3 ? argv[1] : "tests/cases/model_typ.params";
    std::string slow_path = argc >= 3 ? argv[2] : "tests/cases/model_slow.params";
    Parameters typical = model::read_parameters(typical_path);
    Parameters slow = model::read_parameters(slow_path);

    // a third argument runs only the cases whose names hold it
    std::string only = argc == 4 ? argv[3] : "";
    auto wanted = [&](const std::string& name) { return only.empty() || name.find(only) != std::string::npos; };

    Tally tally;
    int band_640 = -1;
    if (wanted("cold_start_985_dither"))
        cold_start(tally, typical, "cold_start_985_dither", 24, 40960, reg::dither);
    if (wanted("cold_start_985"))
        cold_start(tally, typical, "cold_start_985", 24, 40960, 0);
    if (wanted("cold_start_n25"))
        cold_start(tally, typical, "cold_start_n25", 25, 0, 0);
    if (wanted("cold_start_640") || wanted("cross_band"))
        band_640 = cold_start(tally, typical, "cold_start_640", 16, 0, 0);
    if (wanted("startup_reaches_typ"))
        startup_reaches(tally, typical, "startup_reaches_typ");
    if (wanted("startup_reaches_slow"))
        startup_reaches(tally, slow, "startup_reaches_slow");
    if (wanted("in_band_hop_up"))
        in_band_hop(tally, typical, "in_band_hop_up", 0.04);
    if (wanted("in_band_hop_down"))
        in_band_hop(tally, typical, "in_band_hop_down", -0.04);
    if (wanted("longest_in_band_hop_slow_up"))
        longest_in_band_hop(tally, slow, "longest_in_band_hop_slow_up", true);
    if (wanted("longest_in_band_hop_slow_down"))
        longest_in_band_hop(tally, slow, "longest_in_band_hop_slow_down", false);
    if (wanted("cross_band_hop"))
        cross_band_hop(tally, typical, band_640);
    if (wanted("hop_refused_while_busy"))
        refused_while_busy(tally, typical);
    if (wanted("bad_code"))
        bad_codes(tally, typical);
    if (wanted("band_writes_while_locked"))
        writes_while_locked(tally, typical);
    if (wanted("staged_write_keeps_pump"))
        staged_write(tally, typical);
    if (wanted("cal_fail_880_narrowed"))
        unreachable_hop(tally, typical, "cal_fail_880_narrowed", 873.9e6, 750e6, 880e6);
    if (wanted("cal_fail_1ghz_slow"))
        unreachable_hop(tally, slow, "cal_fail_1ghz_slow", 860e6, 600e6, 1000e6);
    if (wanted("cold_start_unreachable"))
        unreachable_start(tally, typical);
    if (wanted("pinned_0p2pct"))
        pinned(tally, typical, "pinned_0p2pct", 0.002);
    if (wanted("pinned_0p05pct"))
        pinned(tally, typical, "pinned_0p05pct", 0.0005);
    if (wanted("hop_time_out_falls_back"))
        hop_without_lock(tally, typical);
    if (wanted("off_frequency_sets_lol"))
        off_frequency(tally, typical);
    if (wanted("reference_stopped"))
        reference_stop(tally, typical);
    if (wanted("divider_drops_edges"))
        divider_drops(tally, typical);
    if (wanted("boost_saturates"))
        boost_saturates(tally, typical);
    if (wanted("down_hop_25pct_slow"))
        large_down_hop(tally, slow);
    if (wanted("search_from_c1_at_vdd"))
        search_from_rail(tally, typical, typical.vdd, "search_from_c1_at_vdd");
    if (wanted("search_from_c1_at_0v"))
        search_from_rail(tally, typical, 0.0, "search_from_c1_at_0v");

    std::cout << "checks: " << tally.checks << ", missed: " << tally.failures << "\n";
    for (const auto& name : tally.missed)
        std::cout << "missed case " << name << "\n";
    std::cout << "failures = " << tally.failures << "\n";
    std::cout << "cases = " << tally.cases << "\n";
    std::cout << "reset_unknown_outputs = " << unknown << "\n";

    // with cases named the bench is a test, and its status says whether they held
    if (!only.empty() && (tally.cases == 0 || tally.failures > 0))
        return 1;
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return main_bench(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 1;
    }
}

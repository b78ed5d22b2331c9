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
constexpr int reset_checks = 2800;

// the model's own limits of the checks
constexpr double settled_ppm = 100;
constexpr double release_to_lock = 10e-6;
constexpr double quiet_run = 200e-6;
constexpr double overshoot_limit = 0.005;
constexpr double force_tolerance = 5e-3;
constexpr double lol_after_stop = 1e-6;
constexpr double restore_time = 30e-6;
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

double ratio_of(int int_code, int frac) { return int_code + frac / 65536.0; }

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
};

long code_of(double ratio) { return std::lround(ratio * 65536); }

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

// cold start, lock within 10 us of the loop's release and none lost over 200 us
int cold_start(Tally& tally, const Parameters& parameters, const std::string& name, int int_code, int frac,
               std::uint16_t bits)
{
    tally.begin(name);
    Run run(parameters);
    double target = ratio_of(int_code, frac) * parameters.fref;

    run.start(int_code, frac, bits);
    bool locked = run.run_until_locked(60e-6);
    tally.check(locked, "locked within 60 us of the start");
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
    double error = ppm(run.frequency_c1(), target);
    tally.check(std::fabs(error) <= settled_ppm, "frequency " + fixed(error, 1) + " ppm from target");
    int band = run.samples.back().controls.band;
    tally.check(band_reaches(parameters, band, target), "band " + std::to_string(band) + " reaches the target");
    tally.check(run.read(reg::band) == band, "BAND reads the band in use");
    tally.check(run.read(reg::icp) == run.samples.back().controls.icp, "ICP reads the pump code in use");
    return band;
}

// from lock at band 2's frequency at vmid, a hop of a few percent that stays in the band
void in_band_hop(Tally& tally, const Parameters& parameters, const std::string& name, double step)
{
    tally.begin(name);
    int band = 2;
    double before = model::ring_frequency(parameters, band, parameters.vmid);
    long start_code = code_of(before / parameters.fref);
    long hop_code = code_of(before * (1 + step) / parameters.fref);
    int int_code = int(hop_code >> 16), frac = int(hop_code & 0xffff);
    before = start_code / 65536.0 * parameters.fref;
    double target = hop_code / 65536.0 * parameters.fref;

    Run run(parameters);
    run.start(int(start_code >> 16), int(start_code & 0xffff), 0);
    if (!tally.check(run.run_until_locked(60e-6), "locked at band 2's vmid frequency before the hop"))
        return;
    tally.check(run.samples.back().controls.band == band, "search picked band 2");
    run.run_for(10e-6);
    tally.note("hop from " + fixed(before / 1e6, 2) + " to " + fixed(target / 1e6, 2) + " MHz");

    std::size_t from = run.samples.size();
    run.simulator.hop(int_code, std::uint16_t(frac));
    long hop = long(from);
    bool settled = run.run_until([&] { return !run.status().busy; }, 40e-6);
    tally.check(settled, "busy falls within 40 us");
    long accepted = run.find(from, [](const Sample& s) { return s.status.busy; });
    tally.check(accepted >= 0 && !run.samples[accepted].status.locked, "locked cleared as the hop is taken");
    long done = long(run.samples.size()) - 1;
    if (accepted >= 0) {
        long busy_cycles = done - accepted;
        tally.check(busy_cycles >= hop_min_busy, "busy for " + std::to_string(busy_cycles) + " cycles, at least 240");
    }
    tally.check(run.status().locked, "locked as busy falls");
    double error = ppm(run.frequency_c1(), target);
    tally.check(std::fabs(error) <= settled_ppm, "settled " + fixed(error, 1) + " ppm from target as busy falls");
    tally.check(run.all(std::size_t(hop), run.samples.size(), [&](const Sample& s) {
                    return s.controls.clk_en && s.controls.cp_en && !s.controls.force_mid && s.controls.band == band;
                }),
                "output running and band kept through the hop");

    if (target > before) {
        double peak = 0;
        for (std::size_t i = from; i < run.samples.size(); ++i)
            peak = std::max(peak, run.samples[i].probe.frequency_c1);
        double over = peak / target - 1;
        tally.check(over <= overshoot_limit, "peak " + fixed(over * 100, 3) + "% above target, at most 0.5%");
    }
}

// largest distance of C1 or vctrl from vmid from the end of each force wait until release
double forced_distance(const Parameters& parameters, const Run& run, std::size_t from)
{
    std::vector<logic_checks::ForceSample> samples;
    for (std::size_t i = from; i < run.samples.size(); ++i) {
        const Sample& s = run.samples[i];
        samples.push_back({s.controls.force_mid, s.probe.vctrl, s.probe.c1});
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
    if (!tally.check(run.run_until_locked(60e-6), "locked at 985 MHz before the hop"))
        return;
    int band_before = run.samples.back().controls.band;
    double target = ratio_of(16, 0) * parameters.fref;

    std::size_t from = run.samples.size();
    run.simulator.hop(16, 0);
    bool done = run.run_until([&] { return !run.status().busy; }, 60e-6);
    tally.check(done, "busy falls within 60 us");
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
    double error = ppm(run.frequency_c1(), target);
    tally.check(std::fabs(error) <= settled_ppm, "settled " + fixed(error, 1) + " ppm from target as busy falls");
    if (lock >= 0)
        tally.note("locked " + fixed((run.samples[lock].time - run.samples[taken].time) * 1e6, 2) + " us after the hop");
}

void refused_while_busy(Tally& tally, const Parameters& parameters)
{
    tally.begin("hop_refused_while_busy");
    Run run(parameters);
    run.start(24, 40960, 0);
    if (!tally.check(run.run_until_locked(60e-6), "locked at 985 MHz"))
        return;
    run.simulator.hop(24, 0);
    run.loop().run_cycles(10);
    tally.check(run.status().busy, "busy after the first hop");
    std::uint16_t ctrl = run.read(reg::ctrl);
    run.write(reg::int_code, 23);
    run.write(reg::frac, 0);
    run.write(reg::ctrl, reg::enable | reg::hop | ctrl);
    tally.check((run.read(reg::status) & (1 << 4)) != 0, "bad_code set by the refused hop");
    tally.check(run.read(reg::ctrl) == ctrl, "CTRL unchanged");
    run.run_until([&] { return !run.status().busy; }, 40e-6);
    run.run_for(5e-6);
    double target = ratio_of(24, 0) * parameters.fref;
    double error = ppm(run.frequency_c1(), target);
    tally.check(run.status().locked && std::fabs(error) <= settled_ppm,
                "locked at the first hop's 960 MHz, " + fixed(error, 1) + " ppm");
}

void bad_codes(Tally& tally, const Parameters& parameters)
{
    tally.begin("bad_code");
    Run run(parameters);
    run.start(24, 40960, 0);
    if (!tally.check(run.run_until_locked(60e-6), "locked at 985 MHz"))
        return;
    double target = ratio_of(24, 40960) * parameters.fref;

    auto expect_refused = [&](const std::string& what, const std::function<void()>& write) {
        std::vector<std::uint16_t> before = registers(run);
        write();
        std::vector<std::uint16_t> after = registers(run);
        tally.check((after[reg::status] & (1 << 4)) != 0, what + ": bad_code set");
        after[reg::status] &= std::uint16_t(~(1 << 4));
        before[reg::status] &= std::uint16_t(~(1 << 4));
        tally.check(after == before, what + ": every register reads as before");
    };
    expect_refused("INT 26", [&] { run.write(reg::int_code, 26); });
    expect_refused("INT 12", [&] { run.write(reg::int_code, 12); });
    expect_refused("INT 0x8018", [&] { run.write(reg::int_code, 0x8018); });

    // a hop to 13.5 is refused although INT 13 is legal alone
    run.write(reg::int_code, 13);
    run.write(reg::frac, 32768);
    std::uint16_t ctrl = run.read(reg::ctrl);
    expect_refused("hop to N 13.5", [&] { run.write(reg::ctrl, ctrl | reg::hop); });
    run.write(reg::int_code, 25);
    run.write(reg::frac, 1);
    expect_refused("hop to N 25 + 1/65536", [&] { run.write(reg::ctrl, ctrl | reg::hop); });

    run.run_for(5e-6);
    double error = ppm(run.frequency_c1(), target);
    tally.check(run.status().locked && !run.status().busy && std::fabs(error) <= settled_ppm,
                "still locked at 985 MHz, " + fixed(error, 1) + " ppm");

    // a start with a bad code leaves the loop off
    run.write(reg::ctrl, 0);
    run.write(reg::int_code, 13);
    run.write(reg::frac, 0);
    expect_refused("start at N 13", [&] { run.write(reg::ctrl, reg::enable); });
    run.loop().run_cycles(100);
    tally.check(!run.samples.back().controls.pll_en, "pll_en stays low");
}

// a ring too slow for 1 GHz in every band, so a hop there cannot calibrate
Parameters slowed_ring(const Parameters& parameters, double scale)
{
    Parameters slowed = parameters;
    for (auto& band : slowed.tune)
        for (auto& point : band)
            point.frequency *= scale;
    return slowed;
}

void unreachable(Tally& tally, const Parameters& typical)
{
    tally.begin("cal_fail");
    double vmid0 = model::ring_frequency(typical, 0, typical.vmid);
    Parameters parameters = slowed_ring(typical, 0.75e9 / vmid0);
    auto [low0, high0] = model::band_reach(parameters, 0);
    tally.note("band 0 reaches " + fixed(low0 / 1e6, 1) + " to " + fixed(high0 / 1e6, 1) + " MHz");

    Run run(parameters);
    run.start(15, 0, 0);
    if (!tally.check(run.run_until_locked(60e-6), "locked at 600 MHz"))
        return;
    int band_before = run.samples.back().controls.band;
    double before = ratio_of(15, 0) * parameters.fref;

    std::size_t from = run.samples.size();
    run.simulator.hop(25, 0);
    bool done = run.run_until([&] { return !run.status().busy; }, 80e-6);
    tally.check(done, "busy falls within 80 us");
    tally.check(run.status().cal_fail, "cal_fail set");
    tally.check(run.read(reg::int_code) == 15 && run.read(reg::frac) == 0, "INT and FRAC read the old 15.0");
    tally.check(run.samples.back().controls.band == band_before, "old band restored");
    long taken = hop_taken(run, from);
    if (!tally.check(taken >= 0, "hop taken"))
        return;
    long gated = run.find(std::size_t(taken), [](const Sample& s) { return !s.controls.clk_en; });
    long lock = run.find(std::size_t(taken), [](const Sample& s) { return s.status.locked; });
    tally.check(gated >= 0 && lock > gated &&
                    run.all(std::size_t(gated), std::size_t(lock), [](const Sample& s) { return !s.controls.clk_en; }),
                "output gated until relock");
    if (lock >= 0) {
        double back = run.samples[lock].time - run.samples[taken].time;
        tally.check(back <= restore_time, "old frequency locked " + fixed(back * 1e6, 2) + " us after the hop, at most 30");
    }
    double error = ppm(run.frequency_c1(), before);
    tally.check(run.status().locked && std::fabs(error) <= settled_ppm,
                "locked at 600 MHz again, " + fixed(error, 1) + " ppm");
}

void reference_stop(Tally& tally, const Parameters& parameters)
{
    tally.begin("reference_stopped");
    Run run(parameters);
    run.start(24, 40960, reg::auto_relock);
    if (!tally.check(run.run_until_locked(60e-6), "locked at 985 MHz"))
        return;
    double target = ratio_of(24, 40960) * parameters.fref;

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
    double error = ppm(run.frequency_c1(), target);
    tally.check(std::fabs(error) <= settled_ppm, "back at 985 MHz, " + fixed(error, 1) + " ppm");
}

void divider_drops(Tally& tally, const Parameters& parameters)
{
    tally.begin("divider_drops_edges");
    Run run(parameters);
    run.start(24, 40960, reg::auto_relock);
    if (!tally.check(run.run_until_locked(60e-6), "locked at 985 MHz"))
        return;
    double target = ratio_of(24, 40960) * parameters.fref;
    std::size_t from = run.samples.size();

    // a divider that fails 8% above the target reads slow once a disturbance takes the ring
    // past that, and drives vctrl to the rail
    run.loop().limit_divider(1.08 * target);
    run.loop().drop_divider_edges(60);
    bool lost = run.run_until([&] { return run.status().lol; }, 20e-6);
    tally.check(lost, "lol set");
    double peak = 0;
    for (std::size_t i = from; i < run.samples.size(); ++i)
        peak = std::max(peak, run.samples[i].probe.frequency);
    tally.note("ring reached " + fixed(peak / 1e6, 1) + " MHz before lol");
    bool searched = run.run_until([&] { return run.samples.back().controls.force_mid; }, 20e-6);
    tally.check(searched, "band searched again");
    long search = run.find(from, [](const Sample& s) { return s.controls.force_mid; });
    tally.check(search >= 0 && !run.samples[std::size_t(search)].controls.clk_en, "output gated for the search");
    bool relocked = run.run_until_locked(relock_time);
    tally.check(relocked, "locked again");
    run.run_for(5e-6);
    double error = ppm(run.frequency_c1(), target);
    tally.check(std::fabs(error) <= settled_ppm, "back at 985 MHz, " + fixed(error, 1) + " ppm");
}

// with the pump off and vctrl moved 0.5% off the target, the count moves by two within 400
// cycles, which the lock detector must report
void off_frequency(Tally& tally, const Parameters& parameters)
{
    tally.begin("off_frequency_sets_lol");
    Run run(parameters);
    run.start(24, 40960, 0);
    if (!tally.check(run.run_until_locked(60e-6), "locked at 985 MHz"))
        return;
    double target = ratio_of(24, 40960) * parameters.fref;
    int band = run.samples.back().controls.band;
    std::uint16_t ctrl = run.read(reg::ctrl);
    run.write(reg::icp, 0);
    run.write(reg::ctrl, ctrl | reg::icp_override);
    double vctrl = model::vctrl_for(parameters, band, 1.005 * target);
    run.loop().preset(vctrl, vctrl);
    double moved = run.now();
    tally.check(run.samples.back().controls.icp == 0, "pump code 0");
    bool lost = run.run_until([&] { return run.status().lol; }, 30e-6);
    tally.check(lost && !run.status().locked, "lol set and locked cleared, " +
                (lost ? fixed((run.now() - moved) * 1e6, 2) + " us" : std::string("never")) + " after the move");
    tally.note("ring at " + fixed((run.loop().ring_frequency_now() / target - 1) * 100, 3) + "% from the target");
}

logic_checks::TableEntry highest_table_code(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    return logic_checks::highest_table_code(file, path);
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

// a hop that the logic takes as in-band but the band cannot reach slips on every few cycles
void boost_saturates(Tally& tally, const Parameters& typical)
{
    tally.begin("boost_saturates");
    logic_checks::TableEntry high = highest_table_code("rtl/pump_table.svh");
    double ratio = high.int_code + high.frac_top / 4.0 + 0.125;
    long start_code = std::lround(ratio * 65536);
    long hop_code = std::lround(0.93 * ratio * 65536);
    Parameters parameters = narrow_bands(typical, high.band, ratio * typical.fref);
    tally.note("highest table code " + std::to_string(high.code) + " in band " + std::to_string(high.band) + " at N " +
               fixed(ratio, 3) + ", hop 7% down into a band that reaches 4%");

    Run run(parameters);
    std::vector<int> register_codes;
    run.loop().on_reference_edge([&](const Loop&) { register_codes.push_back(run.read(reg::icp)); });
    run.start(int(start_code >> 16), int(start_code & 0xffff), 0);
    if (!tally.check(run.run_until_locked(60e-6), "locked before the hop"))
        return;
    tally.check(run.samples.back().controls.band == high.band, "search picked band " + std::to_string(high.band));
    tally.check(run.read(reg::icp) == high.code, "ICP reads the table's " + std::to_string(high.code));

    std::size_t from = run.samples.size();
    run.simulator.hop(int(hop_code >> 16), std::uint16_t(hop_code & 0xffff));
    run.run_for(10e-6);
    int highest = 0, boosted = 0;
    bool saturated_only = true;
    for (std::size_t i = from; i < run.samples.size(); ++i) {
        int code = run.samples[i].controls.icp;
        int table = register_codes[i];
        highest = std::max(highest, code);
        if (code != table) {
            ++boosted;
            if (code != std::min(3 * table, 127))
                saturated_only = false;
        }
    }
    tally.check(run.samples.back().controls.clk_en && !run.samples.back().controls.force_mid,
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

    auto code = [&](double frequency) { return long(std::lround(frequency / parameters.fref * 65536)); };
    long mid_code = code(vmid), start_code = code(start), end_code = code(end);

    Run run(parameters);
    run.start(int(mid_code >> 16), int(mid_code & 0xffff), reg::auto_relock);
    if (!tally.check(run.run_until_locked(60e-6), "locked at the band's vmid frequency"))
        return;
    tally.check(run.samples.back().controls.band == band, "search picked band " + std::to_string(band));
    run.simulator.hop(int(start_code >> 16), std::uint16_t(start_code & 0xffff));
    run.run_until([&] { return !run.status().busy; }, 40e-6);
    if (!tally.check(run.status().locked && run.samples.back().controls.band == band, "locked near the band's top"))
        return;
    run.run_for(5e-6);

    std::size_t from = run.samples.size();
    double hop_time = run.now();
    run.simulator.hop(int(end_code >> 16), std::uint16_t(end_code & 0xffff));
    bool done = run.run_until([&] { return !run.status().busy; }, 40e-6);
    tally.check(done, "busy falls within 40 us");
    tally.check(run.all(from, run.samples.size(), [&](const Sample& s) {
                    return s.controls.clk_en && !s.controls.force_mid && s.controls.band == band;
                }),
                "no search: output running and band kept");
    tally.check(!run.status().cal_fail, "no cal_fail");
    double taken = run.now() - hop_time;
    tally.check(taken <= hop_timeout, "busy for " + fixed(taken * 1e6, 2) + " us, inside the 12 us time-out");
    double error = ppm(run.frequency_c1(), end);
    tally.check(run.status().locked && std::fabs(error) <= settled_ppm,
                "settled " + fixed(error, 1) + " ppm from target as busy falls");
}

// a search that starts with C1 and vctrl at a rail must count with both at vmid, and end in
// the band that the same search from vmid ends in
int searched_band(const Parameters& parameters, double level, double& forced, bool& locked)
{
    // the target is band 2's frequency at vmid, so that no near tie between two bands decides
    long code = code_of(model::ring_frequency(parameters, 2, parameters.vmid) / parameters.fref);
    Run run(parameters);
    run.loop().preset(level, level);
    run.start(int(code >> 16), int(code & 0xffff), 0);
    locked = run.run_until_locked(60e-6);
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
    if (wanted("in_band_hop_up"))
        in_band_hop(tally, typical, "in_band_hop_up", 0.04);
    if (wanted("in_band_hop_down"))
        in_band_hop(tally, typical, "in_band_hop_down", -0.04);
    if (wanted("cross_band_hop"))
        cross_band_hop(tally, typical, band_640);
    if (wanted("hop_refused_while_busy"))
        refused_while_busy(tally, typical);
    if (wanted("bad_code"))
        bad_codes(tally, typical);
    if (wanted("cal_fail"))
        unreachable(tally, typical);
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

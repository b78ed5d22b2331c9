#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <iomanip>
#include <sstream>

namespace model {

namespace {

const double pi = std::acos(-1.0);
constexpr double first_ratio = first_code_ratio;
constexpr double last_ratio = last_code_ratio;

// start-up holds 420 cycles of bias wait and about 2430 of reach calibration
constexpr long search_cycles = 4000;
constexpr long lock_cycles = 4000;
constexpr long hop_cycles = 1000;
constexpr long speed_cycles = 200000;

struct Code {
    int integer;
    std::uint16_t frac;

    double ratio() const { return integer + frac / 65536.0; }
};

Code code_for(double ratio)
{
    ratio = std::clamp(ratio, first_ratio, last_ratio);
    int integer = int(std::floor(ratio));
    long frac = std::lround((ratio - integer) * 65536);
    if (frac == 65536) {
        ++integer;
        frac = 0;
    }
    return {integer, std::uint16_t(frac)};
}

std::string format(double value, int digits = 3)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

struct Search {
    bool done;
    bool cal_fail;
    int band;
    int icp;
};

// cold start with C1 and vctrl at a level, up to the end of the band search
Search cold_search(Simulator& simulator, const Code& code, double level = 0)
{
    simulator.loop().preset(level, level);
    simulator.start(code.integer, code.frac);
    bool done = simulator.loop().run_until(
        [&](const Loop& loop) { return loop.probe().controls.cp_en || simulator.status().cal_fail; }, search_cycles);
    Controls controls = simulator.loop().probe().controls;
    return {done, simulator.status().cal_fail, controls.band, controls.icp};
}

bool reaches(const Parameters& parameters, int band, double frequency)
{
    auto reach = band_reach(parameters, band);
    double slack = 1e-9 * frequency;
    return frequency >= reach.first - slack && frequency <= reach.second + slack;
}

struct Settling {
    double time;
    double peak_pct;
    bool settled;
    int band;
    bool output_gated;
    bool refused;
    bool unlocked;
};

Settling hop_settling(Simulator& simulator, const Code& to, long cycles)
{
    const Parameters& parameters = simulator.loop().parameters();
    double target = to.ratio() * parameters.fref;
    double start = simulator.loop().time();
    bool gated = false;

    simulator.hop(to.integer, to.frac);
    bool refused = simulator.read(reg::status) & (1 << 4);
    std::vector<double> times, frequencies;
    for (long cycle = 0; cycle < cycles; ++cycle) {
        simulator.loop().run_cycles(1);
        Probe probe = simulator.loop().probe();
        times.push_back(probe.time);
        frequencies.push_back(probe.frequency_c1);
        gated = gated || !probe.controls.clk_en;
    }
    Settle settle = settling(times, frequencies, target, start);
    return {settle.time, settle.peak * 100, settle.settled && !refused, simulator.loop().probe().controls.band, gated, refused, false};
}

// cold start and wait for lock with busy low, so that a hop is taken
bool lock_before_hop(Simulator& simulator, const Code& code)
{
    simulator.loop().preset(0, 0);
    simulator.start(code.integer, code.frac);
    return simulator.loop().run_until([&](const Loop&) { return simulator.status().locked && !simulator.status().busy; }, lock_cycles);
}

std::string describe(const Settling& settling)
{
    if (settling.refused)
        return "refused by the logic";
    if (settling.unlocked)
        return "no lock before the hop";
    return std::string(settling.settled ? "" : "not ") + "settled " + format(settling.time * 1e6) + " us, peak " + format(settling.peak_pct)
           + "%, ended in band " + std::to_string(settling.band) + (settling.output_gated ? ", output gated" : "");
}

}

// from the start until the frequency that C1 sets, averaged over the last 32 samples to take
// out the modulator's pattern, stays within 100 ppm of the target for the last 2 us or more.
// The peak is read on the samples alone, so it includes that pattern.
Settle settling(const std::vector<double>& times, const std::vector<double>& frequencies, double target, double start)
{
    constexpr std::size_t window = 32;
    constexpr double tolerance = 100e-6;
    constexpr double hold = 2e-6;
    if (times.size() != frequencies.size() || times.size() < window)
        throw Error("settling: fewer than 32 samples, or times and frequencies of unequal length");
    if (!(target > 0))
        throw Error("settling: target frequency not positive");

    double last_outside = start, peak = -1e9, sum = 0;
    for (std::size_t i = 0; i < times.size(); ++i) {
        if (!std::isfinite(frequencies[i]) || (i > 0 && !(times[i] > times[i - 1])))
            throw Error("settling: samples not finite or not in time order");
        sum += frequencies[i];
        if (i >= window)
            sum -= frequencies[i - window];
        double error = sum / std::min(i + 1, window) / target - 1;
        if (i + 1 < window || std::fabs(error) > tolerance)
            last_outside = times[i];
        peak = std::max(peak, frequencies[i] / target - 1);
    }
    return {last_outside - start, peak, times.back() - last_outside >= hold};
}

void Range::add(double value)
{
    low = std::min(low, value);
    high = std::max(high, value);
}

std::vector<Figure> Evaluation::figures() const
{
    return {
        {"search_misses", double(search_misses)},
        {"search_targets", double(search_targets)},
        {"bw_min_mhz", bw_min_mhz},
        {"bw_max_mhz", bw_max_mhz},
        {"pm_min_deg", pm_min_deg},
        {"feed_phase_max_deg", feed_phase_max_deg},
        {"hop_settle_us", hop_settle_us},
        {"hop_peak_pct", hop_peak_pct},
        {"crossband_hop_us", crossband_hop_us},
        {"hop_span_min_pct", hop_span_min_pct},
        {"loop_gain_error_pct", loop_gain_error_pct},
        {"cycles_per_second", cycles_per_second},
    };
}

Evaluation evaluate(const Parameters& parameters, const EvaluationOptions& options)
{
    Evaluation result;
    auto& log = result.log;
    double design = read_design_product(options.pump_table);
    if (parameters.pump_rail <= 0)
        log.push_back("pump current held at its measured value: the file gives no ring rail");

    // search coverage
    std::vector<double> targets;
    for (int step = 0; step <= 90; ++step)
        targets.push_back(550e6 + 5e6 * step);
    for (int band = 0; band < 8; ++band) {
        auto reach = band_reach(parameters, band);
        auto codes = band_codes(parameters, band);
        for (double extra : {ring_frequency(parameters, band, parameters.vmid) - 5e6, reach.first, reach.second, codes.first, codes.second})
            if (extra >= first_ratio * parameters.fref && extra <= last_ratio * parameters.fref)
                targets.push_back(extra);
    }

    // from discharged capacitors, and from both at vdd as after a runaway
    for (std::size_t i = 0; i < targets.size(); ++i)
        for (double level : {0.0, parameters.vdd}) {
            Simulator simulator(parameters);
            Code code = code_for(targets[i] / parameters.fref);
            Search search = cold_search(simulator, code, level);
            double frequency = code.ratio() * parameters.fref;
            bool miss = !search.done || search.cal_fail || !reaches(parameters, search.band, frequency);
            ++result.search_targets;
            if (miss) {
                ++result.search_misses;
                log.push_back("search miss: " + format(frequency / 1e6) + " MHz from C1 at " + format(level, 2) + " V ended in band "
                              + std::to_string(search.band) + (search.cal_fail ? " with cal_fail" : "") + (search.done ? "" : " without finishing"));
            }
        }

    // bandwidth and phase margin over every ratio, band and code from the logic
    Range bandwidth, margin, feed_phase;
    for (double ratio = first_ratio; ratio <= last_ratio + 1e-9; ratio += 0.125) {
        Simulator simulator(parameters);
        Code code = code_for(ratio);
        Search search = cold_search(simulator, code);
        if (!search.done)
            throw Error("evaluate: the search at N = " + format(ratio) + " did not finish");
        Margins loop = margins(parameters, operating_point(parameters, search.band, search.icp, code.ratio()));
        bandwidth.add(loop.unity / 1e6);
        margin.add(loop.phase_margin);
        feed_phase.add(std::atan(2 * pi * loop.unity * parameters.feed_tau) * 180 / pi);
        log.push_back("loop: N " + format(ratio) + " band " + std::to_string(search.band) + " code " + std::to_string(search.icp)
                      + " unity " + format(loop.unity / 1e6) + " MHz, margin " + format(loop.phase_margin, 1) + " deg");
    }

    result.bw_min_mhz = bandwidth.low;
    result.bw_max_mhz = bandwidth.high;
    result.pm_min_deg = margin.low;
    result.feed_phase_max_deg = feed_phase.high;

    // Hops between the lowest, middle and highest codes of every band, both ways. The loop is
    // locked in the band first, at a code that the search keeps there, then hops to the first
    // code in band. A hop that the logic does not take in band counts as unsettled.
    Range in_band, peaks, cross_band, span;
    // locked at from, reached through the codes of via, then the hop to to
    auto hop = [&](const Code& from, const std::vector<Code>& via, const Code& to, const std::string& name) {
        Simulator simulator(parameters);
        bool locked = lock_before_hop(simulator, from);
        for (const auto& code : via) {
            if (!locked)
                break;
            simulator.hop(code.integer, code.frac);
            locked = simulator.loop().run_until([&](const Loop&) { return simulator.status().locked && !simulator.status().busy; }, lock_cycles);
        }
        if (!locked) {
            log.push_back(name + "no lock before the hop, counted as not settled");
            return Settling{hop_cycles / parameters.fref, 0, false, -1, false, false, true};
        }
        Settling settling = hop_settling(simulator, to, hop_cycles);
        log.push_back(name + describe(settling));
        return settling;
    };
    auto settle_us = [&](const Settling& settling) {
        return settling.settled ? settling.time * 1e6 : hop_cycles / parameters.fref * 1e6;
    };
    auto megahertz = [&](const Code& code) { return format(code.ratio() * parameters.fref / 1e6); };
    auto searched_into = [&](const Code& code) {
        Simulator simulator(parameters);
        Search search = cold_search(simulator, code, parameters.vmid);
        return search.done && !search.cal_fail ? search.band : -1;
    };

    std::vector<Code> middles;
    std::vector<int> middle_bands;
    for (int band = 0; band < 8; ++band) {
        auto [low, high] = band_codes(parameters, band);
        if (!(high > low)) {
            log.push_back("band " + std::to_string(band) + ": no code inside the range and the margins");
            continue;
        }
        // Codes on a grid of 1/16 in ratio (2.5 MHz), whose modulator pattern repeats within 16 cycles
        // and so leaves the settling test's 32-cycle average. A FRAC within a few thousandths of an
        // integer repeats only every few hundred cycles, which moves the C1 frequency by up to
        // 150 ppm in lock, and the test cannot tell that from settling.
        auto on_grid = [&](double frequency, double (*round_to)(double)) {
            return code_for(round_to(frequency / parameters.fref * 16) / 16);
        };
        Code lowest = on_grid(low, std::ceil);
        Code highest = on_grid(high, std::floor);
        Code middle = on_grid((low + high) / 2, std::round);

        // a start that the search keeps in this band
        std::vector<Code> starts{middle, code_for(ring_frequency(parameters, band, parameters.vmid) / parameters.fref), lowest, highest};
        const Code* start = nullptr;
        for (const auto& code : starts)
            if (code.ratio() >= first_ratio && code.ratio() <= last_ratio && searched_into(code) == band) {
                start = &code;
                break;
            }
        if (!start) {
            log.push_back("band " + std::to_string(band) + ": codes " + megahertz(lowest) + " to " + megahertz(highest)
                          + " MHz, never kept by the search, so no hop runs in it");
            continue;
        }
        middles.push_back(middle);
        middle_bands.push_back(band);
        span.add((highest.ratio() / lowest.ratio() - 1) * 100);
        auto reach = band_reach(parameters, band);
        log.push_back("band " + std::to_string(band) + ": reaches " + format(reach.first / 1e6) + " to " + format(reach.second / 1e6)
                      + " MHz, codes " + megahertz(lowest) + " to " + megahertz(highest) + " MHz");

        std::vector<std::pair<Code, Code>> pairs{{lowest, middle}, {middle, lowest}, {middle, highest},
                                                 {highest, middle}, {lowest, highest}, {highest, lowest}};
        for (const auto& [from, to] : pairs) {
            std::vector<Code> via;
            if (from.ratio() != start->ratio())
                via.push_back(from);
            Settling settling = hop(*start, via, to, "hop in band " + std::to_string(band) + ": " + megahertz(from) + " to " + megahertz(to) + " MHz, ");
            bool taken_in_band = !settling.unlocked && !settling.output_gated && !settling.refused && settling.band == band;
            in_band.add(taken_in_band ? settle_us(settling) : hop_cycles / parameters.fref * 1e6);
            if (!taken_in_band)
                log.push_back("  not taken in band, counted as unsettled");
            if (taken_in_band && to.ratio() > from.ratio())
                peaks.add(settling.peak_pct);
        }
    }

    // hops between the middle codes of bands
    for (std::size_t i = 0; i < middles.size(); ++i)
        for (std::size_t j = 0; j < middles.size(); ++j)
            if (i != j)
                cross_band.add(settle_us(hop(middles[i], {}, middles[j], "hop from band " + std::to_string(middle_bands[i]) + " to band "
                                                                          + std::to_string(middle_bands[j]) + ": ")));

    if (in_band.high < 0 || peaks.high < -1e9 || cross_band.high < 0)
        throw Error("evaluate: no in-band, upward or cross-band hop could be run");
    result.hop_settle_us = in_band.high;
    result.hop_peak_pct = peaks.high;
    result.crossband_hop_us = cross_band.high;
    result.hop_span_min_pct = span.low;

    // loop-gain product at 985 MHz against the pump table's design
    {
        Simulator simulator(parameters);
        Code code = code_for(985e6 / parameters.fref);
        Search search = cold_search(simulator, code);
        if (!search.done || search.cal_fail)
            throw Error("evaluate: the search at 985 MHz did not finish");
        double product = loop_gain_product(parameters, operating_point(parameters, search.band, search.icp, code.ratio()));
        result.loop_gain_error_pct = std::fabs(product / design - 1) * 100;
        log.push_back("loop-gain product at 985 MHz: band " + std::to_string(search.band) + " code " + std::to_string(search.icp) + ", "
                      + format(product / 1e6) + " MHz against " + format(design / 1e6) + " MHz designed");
    }

    // speed, a locked run with dither
    {
        Simulator simulator(parameters);
        Code code = code_for(985e6 / parameters.fref);
        simulator.start(code.integer, code.frac, reg::dither);
        simulator.loop().keep_edges(false);
        std::clock_t begin = std::clock();
        simulator.loop().run_cycles(speed_cycles);
        double seconds = double(std::clock() - begin) / CLOCKS_PER_SEC;
        result.cycles_per_second = seconds > 0 ? speed_cycles / seconds : 0;
        if (!simulator.status().locked)
            log.push_back("speed run at 985 MHz did not end locked");
    }
    return result;
}

}

#include "measure.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdint>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace measure;

namespace {

using unit::check;
using unit::failed;
using unit::guarded;
using unit::near;
using unit::passed;

void throws(const std::string& name, const std::function<void()>& action)
{
    unit::throws_as<Error>(name, action);
}

Trace pwl(std::vector<double> time, std::vector<double> value)
{
    return Trace{std::move(time), std::move(value)};
}

// trapezoidal clock, 1 V swing
Trace square(double period, double high, double edge, int cycles, double step)
{
    Trace trace;
    for (double t = 0; t <= period * cycles; t += step) {
        double phase = std::fmod(t, period), v;
        if (phase < edge)
            v = phase / edge;
        else if (phase < high)
            v = 1;
        else if (phase < high + edge)
            v = 1 - (phase - high) / edge;
        else
            v = 0;
        trace.time.push_back(t);
        trace.value.push_back(v);
    }
    return trace;
}

std::vector<int> mash(int integer, std::uint32_t frac, int count)
{
    std::uint32_t acc1 = 0, acc2 = 0;
    int carry2_last = 0;
    std::vector<int> ratios;
    for (int k = 0; k < count; ++k) {
        std::uint32_t sum1 = acc1 + frac, sum2 = acc2 + (sum1 & 0xffff);
        int c1 = int(sum1 >> 16), c2 = int(sum2 >> 16);
        ratios.push_back(integer + c1 + c2 - carry2_last);
        acc1 = sum1 & 0xffff;
        acc2 = sum2 & 0xffff;
        carry2_last = c2;
    }
    return ratios;
}

struct Loop {
    std::vector<double> reference;
    std::vector<double> divider;
    Trace ratio;
};

constexpr double tref = 25e-9, step_time = 5e-6, end_time = 10e-6, first_edge = 27e-9;
const double nmean_before = 24.625, nmean_after = 24.75;

// divider edges in lock from a mash 1-1 stepped from 0.625 to 0.75, each at its reference edge plus
// the open-loop quantization phase, a static offset and an added phase, with the ratio shown one
// divider period ahead of the period that uses it
Loop locked_loop(const std::function<double(double)>& added, int latency = 1)
{
    std::vector<int> before = mash(24, 40960, 400), after = mash(24, 49152, 400);

    Loop loop;
    for (double t = first_edge; t < end_time; t += tref)
        loop.reference.push_back(t);

    std::size_t change = std::size_t(std::ceil((step_time - first_edge) / tref)), count = loop.reference.size() + 2;
    std::vector<double> used;
    for (std::size_t k = 0; k < count; ++k)
        used.push_back(k < change ? before[k] : after[k - change]);

    // quantization phase about its own mean on either side of the change
    double tvco_before = tref / nmean_before, tvco_after = tref / nmean_after, phase = 0;
    for (std::size_t k = 0; k < count; ++k) {
        double ideal = first_edge + double(k) * tref + phase - (k < change ? 0.45 * tvco_before : 0.4 * tvco_after) + 200e-12;
        loop.divider.push_back(ideal + added(ideal));
        phase += (used[k] - (k < change ? nmean_before : nmean_after)) * (k < change ? tvco_before : tvco_after);
        if (k + 1 == change)
            phase = 0;
    }

    for (std::size_t m = 0; m + 1 < loop.divider.size(); ++m) {
        std::size_t k = m + std::size_t(latency);
        double value = k < used.size() ? used[k] : used.back();
        loop.ratio.time.push_back(loop.divider[m] + 1e-12);
        loop.ratio.value.push_back(value);
        loop.ratio.time.push_back(loop.divider[m + 1]);
        loop.ratio.value.push_back(value);
    }
    loop.ratio.time.insert(loop.ratio.time.begin(), 0.0);
    loop.ratio.value.insert(loop.ratio.value.begin(), loop.ratio.value.front());
    return loop;
}

Lock judge(const Loop& loop)
{
    return lock_decision(phase_error(loop.reference, loop.divider, end_time), step_time, nmean_before, nmean_after);
}

// Phase error of the third-order loop with wz and wp symmetric about the unity-gain frequency, integrated
// from its open loop. The ramp starts at edge ramp_start, one after the edge that takes the code at
// step_time. The pattern after it can be given another sign over the settling than in the tail.
struct StepRecord {
    std::vector<double> reference;
    std::vector<double> error;
};

constexpr double pi = 3.14159265358979323846;
constexpr std::size_t ramp_start = 200, settling_cycles = 100;
const double ramp_rate = 0.125 / 24.625, loop_offset = 35e-12;
const std::vector<double> pattern_before{-530e-12, -120e-12, 290e-12, 670e-12, -10e-12, -670e-12, -260e-12, 150e-12,
                                         540e-12,  -120e-12, 250e-12, 620e-12, 50e-12,  -560e-12, -210e-12, 190e-12};
const std::vector<double> pattern_after{390e-12, -120e-12, -400e-12, 140e-12, 260e-12, -380e-12, -20e-12, 130e-12};

StepRecord loop_step(double unity_gain, double margin, double rate = ramp_rate, double settling_sign = 1, double tail_sign = 1)
{
    double crossover = 2 * pi * unity_gain, root = std::tan(pi / 4 + margin * pi / 360);
    double gain = crossover * crossover / root, pole = crossover * root;

    // e -> K/s -> (1 + s/wz) / (1 + s/wp) -> 1/s, with wp / wz = root^2
    auto slope = [&](double t, const std::vector<double>& x) {
        double error = rate * t - x[2];
        return std::vector<double>{gain * error, pole * (x[0] - x[1]), x[1] + root * root * (x[0] - x[1])};
    };

    StepRecord record;
    std::vector<double> state{0, 0, 0};
    const int substeps = 50;
    const double h = tref / substeps;
    for (std::size_t i = 0; i < 400; ++i) {
        record.reference.push_back(first_edge + double(i) * tref);
        if (i <= ramp_start) {
            record.error.push_back(loop_offset + pattern_before[i % 16]);
            continue;
        }
        for (int k = 0; k < substeps; ++k) {
            double t = double(i - ramp_start - 1) * tref + k * h;
            std::vector<double> k1 = slope(t, state), middle = state, k2, k3, k4;
            for (int j = 0; j < 3; ++j)
                middle[j] = state[j] + h / 2 * k1[j];
            k2 = slope(t + h / 2, middle);
            for (int j = 0; j < 3; ++j)
                middle[j] = state[j] + h / 2 * k2[j];
            k3 = slope(t + h / 2, middle);
            for (int j = 0; j < 3; ++j)
                middle[j] = state[j] + h * k3[j];
            k4 = slope(t + h, middle);
            for (int j = 0; j < 3; ++j)
                state[j] += h / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
        }
        double sign = i <= ramp_start + settling_cycles ? settling_sign : tail_sign;
        record.error.push_back(loop_offset + sign * pattern_after[i % 8] + rate * double(i - ramp_start) * tref - state[2]);
    }
    return record;
}

LoopFit fit(const StepRecord& record, double rate = ramp_rate, const LoopFitRule& rule = {})
{
    return fit_loop(record.reference, record.error, step_time, rate, rule);
}

std::string picoseconds(double seconds)
{
    std::ostringstream text;
    text << seconds * 1e12 << " ps";
    return text.str();
}
}

int main(int argc, char** argv)
{
    std::string cases = argc > 1 ? argv[1] : "tests/cases";

    // wrdata files
    guarded("wrdata two vectors", [&] {
        std::vector<Trace> traces = read_wrdata(cases + "/wrdata_two.txt");
        check("wrdata vector count", traces.size() == 2);
        check("wrdata row count", traces[0].time.size() == 4 && traces[1].time.size() == 4);
        near("wrdata first vector", traces[0].value[1], 0.6, 1e-12);
        near("wrdata second vector", traces[1].value[3], -5e-3, 1e-15);
        near("wrdata time", traces[1].time[2], 2e-10, 1e-22);
    });
    throws("wrdata missing file", [&] { read_wrdata(cases + "/absent.txt"); });
    throws("wrdata empty file", [&] { read_wrdata(cases + "/wrdata_empty.txt"); });
    throws("wrdata garbled field", [&] { read_wrdata(cases + "/wrdata_garbled.txt"); });
    throws("wrdata ragged row", [&] { read_wrdata(cases + "/wrdata_ragged.txt"); });
    throws("wrdata time backwards", [&] { read_wrdata(cases + "/wrdata_backwards.txt"); });

    // ascii raw files
    guarded("raw two points", [&] {
        Raw raw = read_raw(cases + "/raw_two.txt");
        check("raw names", raw.names.size() == 3 && raw.names[1] == "v(xbias.gp)" && raw.names[2] == "i(vicpref)");
        check("raw point count", raw.points.size() == 2);
        near("raw time", raw.points[1][raw.index("time")], 4.5e-7, 1e-20);
        near("raw first point", raw.points[0][raw.index("v(xbias.gp)")], 0.843649, 1e-12);
        near("raw signed current", raw.points[1][raw.index("i(vicpref)")], -5.02468e-6, 1e-18);
    });
    throws("raw missing variable", [&] { read_raw(cases + "/raw_two.txt").index("v(gp)"); });
    throws("raw missing file", [&] { read_raw(cases + "/absent.raw"); });
    throws("raw fewer points than its header", [&] { read_raw(cases + "/raw_short.txt"); });
    throws("raw garbled value", [&] { read_raw(cases + "/raw_garbled.txt"); });
    throws("raw points out of order", [&] { read_raw(cases + "/raw_order.txt"); });
    throws("raw wrdata file", [&] { read_raw(cases + "/wrdata_two.txt"); });

    // crossings, slow rise and fast fall
    guarded("crossings", [] {
        Trace ramp = pwl({0, 4e-9, 5e-9, 10e-9}, {0, 1, 0, 0});
        std::vector<double> rising = crossings(ramp, 0.25, Edge::rising), falling = crossings(ramp, 0.25, Edge::falling);
        check("crossings rising count", rising.size() == 1);
        check("crossings falling count", falling.size() == 1);
        if (rising.size() == 1)
            near("crossings rising time", rising[0], 1e-9, 1e-15);
        if (falling.size() == 1)
            near("crossings falling time", falling[0], 4.75e-9, 1e-15);
        check("crossings window", crossings(ramp, 0.25, Edge::rising, 2e-9, 10e-9).empty());
    });

    // clock period and duty cycle
    guarded("clock", [] {
        Clock clk = clock(square(2e-9, 0.6e-9, 0.05e-9, 20, 1e-12), 0.5, 1e-9, 39e-9);
        near("clock period", clk.period, 2e-9, 1e-14);
        near("clock duty", clk.duty, 0.30, 0.002);
        check("clock cycles", clk.cycles == 18, std::to_string(clk.cycles));
    });
    guarded("clock worst periods", [] {
        for (std::vector<double> edges : {std::vector<double>{0, 1, 3, 4.5, 5.5}, std::vector<double>{0, 2, 3, 4.5, 5.5}}) {
            Trace pulses;
            for (double edge : edges) {
                pulses.time.insert(pulses.time.end(), {edge * 1e-9, (edge + 0.01) * 1e-9, (edge + 0.4) * 1e-9, (edge + 0.41) * 1e-9});
                pulses.value.insert(pulses.value.end(), {0, 1, 1, 0});
            }
            Clock clk = clock(pulses, 0.5, 0, 5.9e-9);
            near("clock shortest period", clk.period_min, 1e-9, 1e-15);
            near("clock longest period", clk.period_max, 2e-9, 1e-15);
        }
    });
    throws("clock with no cycles", [] { clock(pwl({0, 1e-9}, {0, 0}), 0.5, 0, 1e-9); });

    // phase error sign, nearest edge and slips
    guarded("phase error", [] {
        std::vector<double> reference{25e-9, 50e-9, 75e-9, 100e-9, 125e-9};
        PhaseError lag = phase_error(reference, {25.3e-9, 50.3e-9, 75.3e-9, 100.3e-9, 125.3e-9}, 200e-9);
        near("phase error lagging divider", lag.error[2], 0.3e-9, 1e-15);
        PhaseError lead = phase_error(reference, {24.8e-9, 49.8e-9, 74.8e-9, 99.8e-9, 124.8e-9}, 200e-9);
        near("phase error leading divider", lead.error[2], -0.2e-9, 1e-15);
        check("phase error no slips", lead.slip(0) + lead.slip(2) + lead.slip(4) == 0);

        PhaseError nearest = phase_error(reference, {24e-9, 48e-9, 52e-9, 77e-9, 99e-9, 126e-9}, 200e-9);
        near("phase error nearest before", nearest.error[3], -1e-9, 1e-15);
        near("phase error nearest after", nearest.error[4], 1e-9, 1e-15);
        check("phase error two edges is a slip", nearest.slip(1) && nearest.divider_edges[1] == 2);

        PhaseError missing = phase_error(reference, {25.1e-9, 50.1e-9, 100.1e-9, 125.1e-9}, 200e-9);
        check("phase error no edge is a slip", missing.slip(2) && missing.divider_edges[2] == 0);
        check("phase error clean cycle", !missing.slip(1) && !missing.slip(3));

        PhaseError cut = phase_error(reference, {25.1e-9}, 110e-9);
        check("phase error stops at the end", cut.size() == 3, std::to_string(cut.size()));
    });
    throws("phase error without divider", [] { phase_error({25e-9, 50e-9}, {}, 100e-9); });

    // quantization phase
    guarded("quantization phase", [] {
        std::vector<double> phase = quantization_phase({24, 25, 26, 24}, 24.75, 1e-9);
        check("quantization length", phase.size() == 5);
        std::vector<double> expected{0, -0.75e-9, -0.5e-9, 0.75e-9, 0};
        for (std::size_t k = 0; k < 5 && k < phase.size(); ++k)
            near("quantization at edge " + std::to_string(k), phase[k], expected[k], 1e-18);
    });

    // ratio alignment picks the latency that was built in
    guarded("ratio latency", [] {
        for (int latency : {1, 2}) {
            Loop loop = locked_loop([](double) { return 0.0; }, latency);
            check("ratio latency " + std::to_string(latency), ratio_latency(loop.ratio, loop.divider, 10, 100, 3) == latency);
        }
    });
    throws("ratio not whole", [] { divider_ratios(pwl({0, 1e-6}, {24.5, 24.5}), {1e-9, 26e-9, 51e-9}, 0); });

    // lock decision on the period means of a locked loop
    guarded("lock clean", [] {
        Lock lock = judge(locked_loop([](double) { return 0.0; }));
        check("lock periodic loop holds", lock.locked);
        check("lock periodic means are flat", lock.before_step.span < 1e-15 && lock.at_end.span < 1e-15,
              picoseconds(lock.before_step.span) + " and " + picoseconds(lock.at_end.span));
        near("lock vco period before the step", lock.before_step.tvco, tref / nmean_before, 1e-15);
        near("lock vco period at the end", lock.at_end.tvco, tref / nmean_after, 1e-15);
        check("lock windows", lock.before_step.last == 199 && lock.before_step.first == 135 && lock.at_end.last == 399,
              std::to_string(lock.before_step.first) + " to " + std::to_string(lock.before_step.last) + ", end "
                  + std::to_string(lock.at_end.last));
    });
    guarded("lock drift", [] {
        for (double rate : {1e-12, -1e-12}) {
            Lock lock = judge(locked_loop([&](double t) { return rate * t / tref; }));
            check("lock drift of 1 ps a cycle fails", !lock.locked);
            near("lock drift span before the step", lock.before_step.span, 48e-12, 0.5e-12);
            near("lock drift span at the end", lock.at_end.span, 48e-12, 0.5e-12);
        }
        Lock slow = judge(locked_loop([](double t) { return 0.4e-12 * t / tref; }));
        check("lock drift of 0.4 ps a cycle holds", slow.locked, picoseconds(slow.at_end.span));
    });
    guarded("lock drift in one window", [] {
        Lock early = judge(locked_loop([](double t) { return t < step_time ? 1e-12 * t / tref : 0.0; }));
        check("lock drift before the step fails", !early.locked && !early.before_step.pass && early.at_end.pass);
        Lock late = judge(locked_loop([](double t) { return t > step_time ? 1e-12 * (t - step_time) / tref : 0.0; }));
        check("lock drift after the step fails", !late.locked && late.before_step.pass && !late.at_end.pass);
    });
    guarded("lock offsets", [] {
        const double tvco = tref / nmean_before;
        // the quantization phase reaches about a period, so 1.3 periods more stays inside 2.5
        check("lock offset of 1.3 periods holds", judge(locked_loop([&](double) { return 1.3 * tvco; })).locked);
        check("lock offset of -1.3 periods holds", judge(locked_loop([&](double) { return -1.3 * tvco; })).locked);
        check("lock offset of 2.6 periods fails", !judge(locked_loop([&](double) { return 2.6 * tvco; })).locked);
        check("lock offset of -2.6 periods fails", !judge(locked_loop([&](double) { return -2.6 * tvco; })).locked);
    });
    guarded("lock slip", [] {
        for (double at : {4.5e-6, 9.5e-6}) {
            Loop loop = locked_loop([](double) { return 0.0; });
            for (std::size_t k = 0; k < loop.divider.size(); ++k)
                if (loop.divider[k] > at) {
                    loop.divider.erase(loop.divider.begin() + long(k));
                    break;
                }
            Lock lock = judge(loop);
            check("lock slip fails", !lock.locked);
            check("lock slip counted", lock.before_step.slips + lock.at_end.slips >= 1);
        }
    });
    throws("lock short record", [] {
        Loop loop = locked_loop([](double) { return 0.0; });
        loop.reference.resize(240);
        lock_decision(phase_error(loop.reference, loop.divider, end_time), step_time, nmean_before, nmean_after);
    });
    throws("lock step too early", [] {
        Loop loop = locked_loop([](double) { return 0.0; });
        lock_decision(phase_error(loop.reference, loop.divider, end_time), 1e-6, nmean_before, nmean_after);
    });
    throws("lock garbled error", [] {
        Loop loop = locked_loop([](double) { return 0.0; });
        PhaseError phase = phase_error(loop.reference, loop.divider, end_time);
        phase.error[150] = std::nan("");
        lock_decision(phase, step_time, nmean_before, nmean_after);
    });
    throws("lock garbled order", [] {
        Loop loop = locked_loop([](double) { return 0.0; });
        PhaseError phase = phase_error(loop.reference, loop.divider, end_time);
        std::swap(phase.reference[300], phase.reference[301]);
        lock_decision(phase, step_time, nmean_before, nmean_after);
    });

    // model agreement on a step response with a known answer
    guarded("agreement", [] {
        std::vector<double> measured, half, shifted;
        for (int i = 0; i < 60; ++i) {
            double settling = 200e-12 * std::exp(-i / 8.0);
            measured.push_back(50e-12 + settling);
            half.push_back(50e-12 + 0.8 * settling);
            shifted.push_back(60e-12 + settling);
        }
        near("agreement with itself", agreement_error(measured, measured, 4), 0, 1e-12);
        near("agreement with a response 0.8 times as large", agreement_error(measured, half, 4), 0.2, 1e-3);
        near("agreement with a response 1.5 times as large", agreement_error(half, measured, 4), 0.25, 1e-3);

        // a static offset is no part of the response
        near("agreement with an offset", agreement_error(measured, shifted, 4), 0, 1e-9);
        std::vector<double> slower;
        for (int i = 0; i < 60; ++i)
            slower.push_back(50e-12 + 200e-12 * std::exp(-i / 8.0) + (i < 10 ? 20e-12 : 0.0));
        double final_value = (measured[56] + measured[57] + measured[58] + measured[59]) / 4, rms = 0;
        for (int i = 0; i < 56; ++i)
            rms += std::pow(measured[i] - final_value, 2);
        near("agreement with a bump on the first ten means", agreement_error(measured, slower, 4), std::sqrt(10 * 400e-24 / rms), 1e-9);
    });
    throws("agreement lengths differ", [] { agreement_error({1, 2, 3, 4, 5}, {1, 2, 3, 4}, 2); });
    throws("agreement too short", [] { agreement_error({1, 2}, {1, 2}, 1); });
    throws("agreement flat record", [] { agreement_error({1, 1, 1, 1, 1}, {1, 2, 1, 1, 1}, 2); });
    throws("agreement garbled", [] { agreement_error({1, std::nan(""), 3, 4, 5}, {1, 2, 3, 4, 5}, 2); });

    // loop fit to a step of the divider ratio
    guarded("loop fit", [] {
        LoopFit loop = fit(loop_step(0.9e6, 60));
        near("loop fit unity gain", loop.unity_gain, 0.9e6, 0.018e6);
        near("loop fit phase margin", loop.phase_margin, 60, 0.5);
        near("loop fit offset", loop.offset, loop_offset, 1e-12);
        near("loop fit start", loop.start, first_edge + double(ramp_start) * tref, 1e-15);
        check("loop fit points", loop.points == 199, std::to_string(loop.points));
        check("loop fit residual", loop.residual < 0.5e-12, picoseconds(loop.residual));
    });
    guarded("loop fit with the pair's damping halved", [] {
        // at 60 deg the pair's damping (sqrt(b) - 1) / 2 is 1.366; 0.683 puts sqrt(b) at 2.366
        double margin = (2 * std::atan(2.366) - pi / 2) * 180 / pi;
        LoopFit loop = fit(loop_step(0.9e6, margin));
        near("loop fit halved damping unity gain", loop.unity_gain, 0.9e6, 0.018e6);
        near("loop fit halved damping phase margin", loop.phase_margin, margin, 0.5);
        check("loop fit halved damping reads apart", loop.phase_margin < 50, std::to_string(loop.phase_margin));
    });
    guarded("loop fit pattern of either sign", [] {
        LoopFit loop = fit(loop_step(0.9e6, 60, ramp_rate, -1, -1));
        near("loop fit negated pattern unity gain", loop.unity_gain, 0.9e6, 0.018e6);
        near("loop fit negated pattern phase margin", loop.phase_margin, 60, 0.5);
    });
    guarded("loop fit skipped cycles", [] {
        LoopFitRule rule;
        rule.skipped = 8;
        LoopFit loop = fit(loop_step(0.9e6, 60), ramp_rate, rule);
        near("loop fit skipped unity gain", loop.unity_gain, 0.9e6, 0.018e6);
        check("loop fit skipped points", loop.points == 191, std::to_string(loop.points));
    });
    throws("loop fit pattern reversed while settling", [] { fit(loop_step(0.9e6, 60, ramp_rate, -1, 1)); });
    throws("loop fit ramp reversed", [] { fit(loop_step(0.9e6, 60, -ramp_rate)); });
    throws("loop fit rate of the other sign", [] { fit(loop_step(0.9e6, 60), -ramp_rate); });
    throws("loop fit flat record", [] { fit(loop_step(0.9e6, 60, 0)); });
    throws("loop fit faster than the search", [] { fit(loop_step(8e6, 60)); });
    throws("loop fit unsettled", [] { fit(loop_step(0.5e6, 78)); });
    throws("loop fit short record", [] {
        StepRecord record = loop_step(0.9e6, 60);
        record.reference.resize(ramp_start + 120);
        record.error.resize(ramp_start + 120);
        fit(record);
    });
    throws("loop fit tail of too few periods", [] {
        LoopFitRule rule;
        rule.period = 16;
        rule.tail_periods = 4;
        fit(loop_step(0.9e6, 60), ramp_rate, rule);
    });
    throws("loop fit garbled error", [] {
        StepRecord record = loop_step(0.9e6, 60);
        record.error[250] = std::nan("");
        fit(record);
    });
    throws("loop fit garbled time", [] {
        StepRecord record = loop_step(0.9e6, 60);
        record.reference[300] = std::nan("");
        fit(record);
    });
    throws("loop fit unsorted time", [] {
        StepRecord record = loop_step(0.9e6, 60);
        std::swap(record.reference[300], record.reference[301]);
        fit(record);
    });
    throws("loop fit columns differ", [] {
        StepRecord record = loop_step(0.9e6, 60);
        record.error.pop_back();
        fit(record);
    });

    // supply power and window mean
    guarded("power", [] {
        Trace volts = pwl({0, 1e-6, 1e-6, 2e-6}, {1.2, 1.2, 1.2, 1.2});
        Trace amps = pwl({0, 1e-6, 1e-6, 2e-6}, {-1e-3, -1e-3, -3e-3, -3e-3});
        near("power whole window", supply_power(volts, amps, 0, 2e-6), 2.4e-3, 1e-9);
        near("power second half", supply_power(volts, amps, 1e-6, 2e-6), 3.6e-3, 1e-9);
        near("power first half", supply_power(volts, amps, 0, 1e-6), 1.2e-3, 1e-9);
        Trace sinking = pwl({0, 2e-6}, {1e-3, 1e-3});
        near("power of a sinking source", supply_power(pwl({0, 2e-6}, {1.2, 1.2}), sinking, 0, 2e-6), -1.2e-3, 1e-9);
        near("mean of uneven samples", mean(pwl({0, 1e-9, 4e-9}, {0, 2, 2}), 0, 4e-9), 1.75, 1e-12);
    });
    throws("power window outside", [] { supply_power(pwl({0, 1e-6}, {1, 1}), pwl({0, 1e-6}, {-1, -1}), 0, 2e-6); });
    throws("power time points differ", [] { supply_power(pwl({0, 1e-6}, {1, 1}), pwl({0, 2e-6}, {-1, -1}), 0, 1e-6); });

    // static offset: a MASH pattern of 16 cycles about 40 ps of offset, read over 70 entries
    guarded("static offset", [] {
        std::vector<double> ratios;
        std::uint32_t acc1 = 0, acc2 = 0;
        int last_carry = 0;
        for (int k = 0; k < 100; ++k) {
            std::uint32_t sum1 = acc1 + 40960, sum2 = acc2 + (sum1 & 0xffff);
            int c1 = int(sum1 >> 16), c2 = int(sum2 >> 16);
            ratios.push_back(24 + c1 + c2 - last_carry);
            acc1 = sum1 & 0xffff;
            acc2 = sum2 & 0xffff;
            last_carry = c2;
        }
        std::vector<double> own = quantization_phase(ratios, 24.625, 1 / 985e6);
        double whole = 0;
        for (std::size_t i = 20; i < 84; ++i)
            whole += own[i] / 64;
        std::vector<double> error;
        for (double phase : own)
            error.push_back(40e-12 + phase - whole);
        near("static offset over a partial period", static_offset(error, own, 20, 90, 16), 40e-12, 1e-15);
        double plain = 0;
        for (std::size_t i = 20; i < 90; ++i)
            plain += error[i] / 70;
        check("the pattern moves the plain mean", std::fabs(plain - 40e-12) > 5e-12);
        near("static offset over whole periods", static_offset(error, own, 20, 84, 16), 40e-12, 1e-15);

        std::vector<double> flipped;
        for (double phase : own)
            flipped.push_back(40e-12 - (phase - whole));
        check("a pattern of the other sign is not taken out", std::fabs(static_offset(flipped, own, 20, 90, 16) - 40e-12) > 5e-12);
    });
    throws("static offset columns differ", [] { static_offset({0, 0, 0}, {0, 0}, 0, 2, 1); });
    throws("static offset short window", [] { static_offset(std::vector<double>(20, 0), std::vector<double>(20, 0), 0, 10, 16); });
    throws("static offset not a number", [] { static_offset({0, NAN, 0, 0}, {0, 0, 0, 0}, 0, 4, 2); });

    near("spread", spread({0.95, 0.91, 1.02, 0.97}), 0.11, 1e-12);
    throws("spread of one value", [] { spread({1}); });
    throws("spread not a number", [] { spread({1, NAN}); });

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

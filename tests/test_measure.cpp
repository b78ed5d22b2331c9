#include "measure.hpp"

#include <cmath>
#include <cstdint>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace measure;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool condition, const std::string& detail = "")
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

void near(const std::string& name, double value, double expected, double tolerance)
{
    std::ostringstream detail;
    detail << "got " << value << ", expected " << expected;
    check(name, std::fabs(value - expected) <= tolerance, detail.str());
}

void throws(const std::string& name, const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error&) {
        ++passed;
        return;
    } catch (const std::exception& other) {
        check(name, false, std::string("threw another exception: ") + other.what());
        return;
    }
    check(name, false, "did not throw");
}

void guarded(const std::string& name, const std::function<void()>& test)
{
    try {
        test();
    } catch (const std::exception& error) {
        check(name, false, std::string("threw: ") + error.what());
    }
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

const LoopModel designed{34 * 0.75e-6, 9.4e3, 80e-12, 5.3e-12, 547e6};
const LoopModel open_loop{34 * 0.75e-6, 9.4e3, 80e-12, 5.3e-12, 0};

// divider edges from a mash 1-1 with the phase error of the modelled loop plus an added phase,
// with the ratio shown one divider period ahead of the period that uses it
Loop synthetic_loop(const std::function<double(double)>& added, int latency = 1, const LoopModel& model = open_loop)
{
    const double tref = 25e-9, step = 3e-6, end = 6e-6, start = 27e-9;
    const double nmean_before = 24.625, nmean_after = 24.0 + 42598.0 / 65536.0;
    std::vector<int> before = mash(24, 40960, 400), after = mash(24, 42598, 400);

    Loop loop;
    for (double t = start; t < end; t += tref)
        loop.reference.push_back(t);

    // divider edge k pairs with reference edge k, and the code changes at the first edge past the step
    std::size_t change = std::size_t(std::ceil((step - start) / tref)), count = std::size_t((end - start) / tref) + 2;
    std::vector<double> used;
    for (std::size_t k = 0; k < count; ++k)
        used.push_back(k < change ? before[k] : after[k]);

    // the model starts at edge 1, where the decision first knows the ratio, and again at the change
    std::vector<double> ideal{start, start + used[0] * tref / nmean_before};
    std::vector<double> early = closed_loop_phase({used.begin() + 1, used.begin() + long(change)}, nmean_before, tref, model);
    for (std::size_t k = 2; k <= change; ++k)
        ideal.push_back(ideal[1] + double(k - 1) * tref + early[k - 1]);
    std::vector<double> late = closed_loop_phase({used.begin() + long(change), used.end()}, nmean_after, tref, model);
    for (std::size_t k = change + 1; k <= count; ++k)
        ideal.push_back(ideal[change] + double(k - change) * tref + late[k - change]);
    for (double edge : ideal)
        loop.divider.push_back(edge + added(edge));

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

Lock judge(const Loop& loop, int latency = 1, const LoopModel& model = open_loop)
{
    PhaseError phase = phase_error(loop.reference, loop.divider, 6e-6);
    return lock_decision(phase, divider_ratios(loop.ratio, loop.divider, latency), 3e-6, 24.625, 24.0 + 42598.0 / 65536.0, model);
}

// the same loop stepped by 1 ps, as a reference for the closed form
std::vector<double> stepped_loop(const std::vector<double>& ratios, double nmean, double tref, const LoopModel& loop)
{
    const double dt = 1e-12;
    double v1 = 0, v2 = 0, divider_time = 0;
    std::vector<double> error{0.0};
    for (std::size_t k = 0; k < ratios.size(); ++k) {
        v2 += loop.icp * error.back() / loop.c2;
        double cycles = 0, t = 0;
        for (;;) {
            double f = nmean / tref + loop.kv * v2, h = std::min(dt, (ratios[k] - cycles) / f);
            double i = (v2 - v1) / loop.r;
            cycles += f * h;
            t += h;
            v2 -= i * h / loop.c2;
            v1 += i * h / loop.c1;
            if (h < dt)
                break;
        }
        divider_time += t;
        error.push_back(divider_time - double(k + 1) * tref);
    }
    return error;
}

std::vector<double> as_doubles(const std::vector<int>& values)
{
    return {values.begin(), values.end()};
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

    // closed-loop quantization phase
    guarded("closed loop known answers", [] {
        std::vector<double> ratios = as_doubles(mash(24, 40960, 400));
        std::vector<double> open = quantization_phase(ratios, 24.625, 25e-9 / 24.625);
        std::vector<double> closed = closed_loop_phase(ratios, 24.625, 25e-9, open_loop);
        check("closed loop length", closed.size() == ratios.size() + 1);
        double worst = 0;
        for (std::size_t k = 0; k < open.size() && k < closed.size(); ++k)
            worst = std::max(worst, std::fabs(closed[k] - open[k]));
        near("closed loop without vco gain is the open-loop phase", worst, 0, 1e-18);

        std::vector<double> still = closed_loop_phase(std::vector<double>(200, 25), 25, 25e-9, designed);
        double largest = 0;
        for (double e : still)
            largest = std::max(largest, std::fabs(e));
        near("closed loop on the mean ratio", largest, 0, 1e-18);
    });
    guarded("closed loop tracks a frequency offset", [] {
        // a ratio held above the mean is a phase ramp of 10 ps a cycle, which a type-II loop takes up
        std::vector<double> ratios(400, 25.01);
        std::vector<double> open = quantization_phase(ratios, 25, 1e-9), weak = closed_loop_phase(ratios, 25, 25e-9, open_loop),
                            closed = closed_loop_phase(ratios, 25, 25e-9, designed);
        LoopModel strong = designed;
        strong.kv *= 4;
        std::vector<double> stronger = closed_loop_phase(ratios, 25, 25e-9, strong);
        near("closed loop without gain follows the ramp", weak.back(), open.back(), 1e-15);
        near("closed loop error after the ramp", closed.back(), 0, 0.1e-12);
        check("closed loop higher gain holds less error", std::fabs(stronger[40]) < std::fabs(closed[40]),
              picoseconds(stronger[40]) + " against " + picoseconds(closed[40]));
    });
    guarded("closed loop impulse", [] {
        // one extra vco period makes the divider 1 ns late, and the pump then pulls it back
        std::vector<double> ratios(60, 25);
        ratios[0] = 26;
        std::vector<double> closed = closed_loop_phase(ratios, 25, 25e-9, designed), stepped = stepped_loop(ratios, 25, 25e-9, designed);
        near("closed loop impulse first edge", closed[1], 1e-9, 1e-18);
        check("closed loop impulse pulled back", closed[2] < closed[1] && closed[2] > 0.9e-9, picoseconds(closed[2]));
        double worst = 0;
        for (std::size_t k = 0; k < closed.size(); ++k)
            worst = std::max(worst, std::fabs(closed[k] - stepped[k]));
        near("closed loop against a stepped loop", worst, 0, 0.05e-12);

        LoopModel doubled = designed;
        doubled.icp *= 2;
        std::vector<double> twice = closed_loop_phase(ratios, 25, 25e-9, doubled);
        near("closed loop correction with twice the pump", (twice[1] - twice[2]) / (closed[1] - closed[2]), 2, 0.02);
    });
    for (auto [name, sign] : {std::make_pair("reversed pump", -1.0), std::make_pair("reversed vco gain", 1.0)})
        throws(std::string("closed loop with a ") + name + " loses lock", [sign = sign] {
            LoopModel reversed = designed;
            (sign < 0 ? reversed.icp : reversed.kv) *= -1;
            closed_loop_phase(as_doubles(mash(24, 40960, 400)), 24.625, 25e-9, reversed);
        });
    throws("closed loop without a filter", [] {
        LoopModel empty = designed;
        empty.c2 = 0;
        closed_loop_phase({25, 25}, 25, 25e-9, empty);
    });

    // ratio alignment picks the latency that was built in
    guarded("ratio latency", [] {
        for (int latency : {1, 2}) {
            Loop loop = synthetic_loop([](double) { return 0.0; }, latency);
            check("ratio latency " + std::to_string(latency), ratio_latency(loop.ratio, loop.divider, 10, 100, 3) == latency);
        }
    });
    throws("ratio not whole", [] { divider_ratios(pwl({0, 1e-6}, {24.5, 24.5}), {1e-9, 26e-9, 51e-9}, 0); });

    // lock decision on a synthetic loop
    guarded("lock clean", [] {
        Loop loop = synthetic_loop([](double) { return 0.0; });
        Lock lock = judge(loop);
        check("lock clean loop", lock.locked);
        check("lock quantization within bounds", lock.before_step.worst_step < 1e-12, std::to_string(lock.before_step.worst_step));
        near("lock vco period", lock.before_step.tvco, 25e-9 / 24.625, 2e-12);
    });
    guarded("lock wrong latency", [] { check("lock wrong latency fails", !judge(synthetic_loop([](double) { return 0.0; }), 0).locked); });
    guarded("lock offsets", [] {
        const double tvco = 25e-9 / 24.625;
        // the quantization alone reaches about 0.9 of a period
        check("lock offset of 1.4 periods holds", judge(synthetic_loop([&](double) { return 1.4 * tvco; })).locked);
        check("lock offset of -1.4 periods holds", judge(synthetic_loop([&](double) { return -1.4 * tvco; })).locked);
        check("lock offset of 2.6 periods fails", !judge(synthetic_loop([&](double) { return 2.6 * tvco; })).locked);
        check("lock offset of -2.6 periods fails", !judge(synthetic_loop([&](double) { return -2.6 * tvco; })).locked);
    });
    guarded("lock drift", [] {
        Lock slow = judge(synthetic_loop([](double t) { return 1.5e-12 * t / 25e-9; }));
        check("lock drift of 12 ps a block holds", slow.locked);
        Lock fast = judge(synthetic_loop([](double t) { return 3e-12 * t / 25e-9; }));
        check("lock drift of 24 ps a block fails", !fast.locked);
        near("lock drift block step", fast.at_end.worst_step, 24e-12, 1.5e-12);
        Lock falling = judge(synthetic_loop([](double t) { return -3e-12 * t / 25e-9; }));
        check("lock falling drift fails", !falling.locked);
    });
    guarded("lock closed loop", [] {
        Lock lock = judge(synthetic_loop([](double) { return 0.0; }, 1, designed), 1, designed);
        check("lock closed loop holds", lock.locked);
        check("lock closed loop residual", std::max(lock.before_step.worst_step, lock.at_end.worst_step) < 0.1e-12,
              picoseconds(lock.before_step.worst_step) + " and " + picoseconds(lock.at_end.worst_step));
        check("lock closed loop open-loop residual moves", std::max(lock.before_step.open_loop_step, lock.at_end.open_loop_step) > 5e-12,
              picoseconds(lock.before_step.open_loop_step) + " and " + picoseconds(lock.at_end.open_loop_step));
    });
    guarded("lock closed loop off frequency", [] {
        // 100 ppm is 20 ps a block, the limit itself. It fails because the drift also scales the
        // edges' quantization phase, which adds about 0.01 ps to the worst step.
        Lock lock = judge(synthetic_loop([](double t) { return 1e-4 * t; }, 1, designed), 1, designed);
        check("lock 100 ppm off frequency fails", !lock.locked);
        near("lock 100 ppm block step before the step", lock.before_step.worst_step, 20e-12, 0.5e-12);
        near("lock 100 ppm block step at the end", lock.at_end.worst_step, 20e-12, 0.5e-12);
        for (double offset : {150e-6, -150e-6})
            check("lock 150 ppm off frequency fails", !judge(synthetic_loop([&](double t) { return offset * t; }, 1, designed), 1, designed).locked);
    });
    guarded("lock slip", [] {
        for (double at : {2.1e-6, 5.1e-6}) {
            Loop loop = synthetic_loop([](double) { return 0.0; });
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

    // settling of a phase error that drops by 200 ps at a known time
    guarded("settle", [] {
        for (const LoopModel& model : {open_loop, designed})
            for (double at : {1.0e-6, 2.0e-6}) {
                Loop loop = synthetic_loop([&](double t) { return t < at ? 200e-12 : 0.0; }, 1, model);
                PhaseError phase = phase_error(loop.reference, loop.divider, 6e-6);
                std::optional<double> settled = settle_time(phase, divider_ratios(loop.ratio, loop.divider, 1), 3e-6, 24.625, model);
                check("settle found", settled.has_value());
                double first_clean = 27e-9 + 25e-9 * std::ceil((at - 27e-9) / 25e-9);
                if (settled)
                    near("settle time", *settled, first_clean, 1e-12);
            }
        Loop late = synthetic_loop([](double) { return 0.0; });
        for (std::size_t k = 0; k < late.divider.size(); ++k)
            if (late.divider[k] > 2.97e-6) {
                late.divider.erase(late.divider.begin() + long(k));
                break;
            }
        PhaseError late_phase = phase_error(late.reference, late.divider, 6e-6);
        check("settle with a slip just before the step", !settle_time(late_phase, divider_ratios(late.ratio, late.divider, 1), 3e-6, 24.625, open_loop));

        Loop never = synthetic_loop([](double t) { return 2e-9 * std::exp(-t / 3e-6); });
        PhaseError phase = phase_error(never.reference, never.divider, 6e-6);
        check("settle not found", !settle_time(phase, divider_ratios(never.ratio, never.divider, 1), 3e-6, 24.625, open_loop).has_value());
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

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

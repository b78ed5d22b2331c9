#include "readings.hpp"
#include "check.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace readings;

namespace {

using unit::check;
using unit::failed;
using unit::guarded;
using unit::near;
using unit::passed;

constexpr double pi = 3.14159265358979323846;

void throws(const std::string& name, const std::function<void()>& action)
{
    unit::throws_as<Error>(name, action);
}

// square wave with linear edges, period given per cycle
Trace square(const std::vector<double>& periods, double start, double high, double edge)
{
    Trace trace{{0, start}, {0, 0}};
    double t = start;
    for (double period : periods) {
        trace.time.insert(trace.time.end(), {t + edge, t + period / 2, t + period / 2 + edge, t + period});
        trace.value.insert(trace.value.end(), {high, high, 0, 0});
        t += period;
    }
    return trace;
}

Trace flat(double value, double end)
{
    return Trace{{0, end}, {value, value}};
}

// one pulse a cycle, rising at the given times
Trace pulses(const std::vector<std::pair<double, double>>& spans, double end, double high, double edge)
{
    Trace trace{{0}, {0}};
    for (const auto& [rise, fall] : spans) {
        trace.time.insert(trace.time.end(), {rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2});
        trace.value.insert(trace.value.end(), {0, high, high, 0});
    }
    trace.time.push_back(end);
    trace.value.push_back(0);
    return trace;
}

void test_tune_point()
{
    guarded("tune point", [] {
        Trace clock = square(std::vector<double>(60, 1e-9), 1e-9, 1.2, 20e-12);
        TunePoint point = tune_point(0.6, clock, flat(0.8, 62e-9), 0.6, 20e-9, 60e-9, 2e-3);
        near("tune point frequency", point.frequency, 1e9, 1e3);
        near("tune point rail", point.rail, 0.8, 1e-12);
        near("tune point vctrl", point.vctrl, 0.6, 0);

        Trace slow = square(std::vector<double>(30, 2e-9), 1e-9, 1.2, 20e-12);
        near("tune point half rate", tune_point(0.6, slow, flat(0.8, 62e-9), 0.6, 20e-9, 60e-9, 2e-3).frequency, 0.5e9, 1e3);
    });

    std::vector<double> drifting;
    for (int i = 0; i < 60; ++i)
        drifting.push_back(1e-9 * (1 + 0.001 * i));
    Trace moving = square(drifting, 1e-9, 1.2, 20e-12);
    throws("tune point still moving", [&] { tune_point(0.6, moving, flat(0.8, 70e-9), 0.6, 20e-9, 60e-9, 2e-3); });
    throws("tune point three cycles", [] {
        tune_point(0.6, square(std::vector<double>(60, 3.5e-9), 1e-9, 1.2, 20e-12), flat(0.8, 220e-9), 0.6, 20e-9, 34e-9, 2e-3);
    });
    guarded("tune point four cycles", [] {
        Trace clock = square(std::vector<double>(60, 2.9e-9), 1e-9, 1.2, 20e-12);
        near("tune point slow band", tune_point(0.6, clock, flat(0.8, 180e-9), 0.6, 14e-9, 30e-9, 2e-3).frequency, 1 / 2.9e-9, 1e3);
    });
    throws("tune point no clock", [] { tune_point(0.6, flat(0, 60e-9), flat(0.8, 60e-9), 0.6, 20e-9, 60e-9, 2e-3); });
    throws("tune point no rail", [] {
        tune_point(0.6, square(std::vector<double>(60, 1e-9), 1e-9, 1.2, 20e-12), flat(0, 62e-9), 0.6, 20e-9, 60e-9, 2e-3);
    });
}

Band band_of(int number, std::vector<std::pair<double, double>> curve)
{
    Band band{number, {}};
    double rail = 0.7;
    for (const auto& [vctrl, frequency] : curve) {
        band.points.push_back(TunePoint{vctrl, frequency, rail});
        rail += 0.02;
    }
    return band;
}

void test_rail()
{
    guarded("rail", [] {
        // rails 0.70, 0.72, 0.74 at 0.35, 0.60, 0.85 V in the first band, 0.02 V higher in the second
        Band first = band_of(0, {{0.35, 900e6}, {0.6, 1000e6}, {0.85, 1100e6}});
        Band second = band_of(1, {{0.35, 700e6}, {0.6, 850e6}, {0.85, 1000e6}});
        for (TunePoint& point : second.points)
            point.rail += 0.02;
        near("rail at a point", rail_at({first}, 0.6), 0.72, 1e-12);
        near("rail between points", rail_at({first}, 0.725), 0.73, 1e-12);
        near("rail over two bands", rail_at({first, second}, 0.475), 0.72, 1e-12);
        near("rail over two bands, other order", rail_at({second, first}, 0.475), 0.72, 1e-12);
    });
    throws("rail outside the window", [] { rail_at({band_of(0, {{0.35, 500e6}, {0.85, 800e6}})}, 0.9); });
    throws("rail no bands", [] { rail_at({}, 0.6); });
    throws("rail vctrl out of order", [] { rail_at({band_of(0, {{0.6, 500e6}, {0.35, 800e6}})}, 0.5); });
}

void admittance(double r, double c1, double c2, Trace& conductance, Trace& susceptance)
{
    for (double decade = 3; decade <= 8.001; decade += 0.05) {
        double f = std::pow(10, decade), w = 2 * pi * f, tau = r * c1;
        conductance.time.push_back(f);
        susceptance.time.push_back(f);
        conductance.value.push_back(w * w * r * c1 * c1 / (1 + w * w * tau * tau));
        susceptance.value.push_back(w * c2 + w * c1 / (1 + w * w * tau * tau));
    }
}

void test_filter_fit()
{
    guarded("filter fit", [] {
        Trace g, b;
        admittance(9.4e3, 80e-12, 5.3e-12, g, b);
        Filter filter = fit_filter(g, b, 10e3, 10e6, 3e6);
        near("filter R", filter.r, 9.4e3, 1);
        near("filter C1", filter.c1, 80e-12, 0.01e-12);
        near("filter C2", filter.c2, 5.3e-12, 0.001e-12);
        check("filter residual", filter.worst_residual < 1e-6);

        Trace g2, b2;
        admittance(4.7e3, 40e-12, 10.6e-12, g2, b2);
        Filter other = fit_filter(g2, b2, 10e3, 10e6, 3e6);
        near("filter half R", other.r, 4.7e3, 1);
        near("filter half C1", other.c1, 40e-12, 0.01e-12);
        near("filter double C2", other.c2, 10.6e-12, 0.002e-12);

        // a parallel leak shows as a departure from the series branch
        for (double& value : g.value)
            value += 1e-6;
        check("filter leak departs", fit_filter(g, b, 10e3, 10e6, 3e6).worst_residual > 0.02);
    });
    throws("filter negative conductance", [] {
        Trace g, b;
        admittance(9.4e3, 80e-12, 5.3e-12, g, b);
        for (double& value : g.value)
            value = -value;
        fit_filter(g, b, 10e3, 10e6, 3e6);
    });
    throws("filter too few points", [] {
        Trace g, b;
        admittance(9.4e3, 80e-12, 5.3e-12, g, b);
        fit_filter(g, b, 1.1e4, 1.15e4, 3e6);
    });
    throws("filter lengths differ", [] {
        Trace g, b;
        admittance(9.4e3, 80e-12, 5.3e-12, g, b);
        b.time.pop_back();
        b.value.pop_back();
        fit_filter(g, b, 10e3, 10e6, 3e6);
    });
    throws("filter empty", [] { fit_filter(Trace{}, Trace{}, 10e3, 10e6, 3e6); });
}

void test_stepping_probe()
{
    guarded("stepping probe", [] {
        std::string converged = "Note: Starting source stepping\nNote: Source stepping completed\nprobe_done\n";
        check("probe converged", !source_stepping_failed(converged, "converged"));
        std::string failed_then_done = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
                                       "Note: Transient op finished successfully\nprobe_done\n";
        check("probe source stepping failed", source_stepping_failed(failed_then_done, "failed"));
        std::string failed_outright = "Warning: source stepping failed\nError: Transient op failed, timestep too small\n";
        check("probe failed without finishing", source_stepping_failed(failed_outright, "outright"));
    });
    throws("probe empty log", [] { source_stepping_failed("", "empty"); });
    throws("probe cut off", [] { source_stepping_failed("Note: Starting source stepping\nprobe_do", "cut"); });
}

Trace exponential(double start, double final, double tau, double end)
{
    Trace trace;
    for (double t = 0; t <= end; t += tau / 200) {
        trace.time.push_back(t);
        trace.value.push_back(final + (start - final) * std::exp(-t / tau));
    }
    return trace;
}

void test_settling()
{
    guarded("settling", [] {
        near("settling from above", settling_time_constant(exponential(1.2, 0.6, 1e-6, 8e-6), 0.6), 1e-6, 1e-9);
        near("settling from below", settling_time_constant(exponential(0, 0.6, 0.2e-6, 2e-6), 0.6), 0.2e-6, 0.2e-9);
    });
    throws("settling never gets there", [] { settling_time_constant(exponential(1.2, 0.6, 1e-6, 1.5e-6), 0.6); });
    throws("settling starts at its end", [] { settling_time_constant(flat(0.6, 1e-6), 0.6); });
    throws("settling empty", [] { settling_time_constant(Trace{}, 0.6); });
}

// vctrl reaching its step at step_time through a pole of vctrl_tau, and a clock whose frequency
// follows vctrl through a further pole tau
struct FeedRun {
    Trace clock;
    Trace vctrl;
};

FeedRun feed_run(double before, double after, double tau, double vctrl_tau, double step_time, double end)
{
    auto phase = [&](double t) {
        if (t < step_time)
            return before * t;
        double since = t - step_time;
        double lost = (tau * tau * (1 - std::exp(-since / tau)) - vctrl_tau * vctrl_tau * (1 - std::exp(-since / vctrl_tau))) / (tau - vctrl_tau);
        return before * step_time + after * since - (after - before) * lost;
    };
    FeedRun run;
    for (double t = 0; t <= end; t += 2e-12) {
        run.clock.time.push_back(t);
        run.clock.value.push_back(std::sin(2 * pi * phase(t)));
    }
    for (double t = 0; t <= end; t += 10e-12) {
        run.vctrl.time.push_back(t);
        run.vctrl.value.push_back(t < step_time ? 0.55 : 0.65 - 0.1 * std::exp(-(t - step_time) / vctrl_tau));
    }
    return run;
}

void test_feed_lag()
{
    guarded("feed lag", [] {
        FeedRun rising = feed_run(1.0e9, 1.04e9, 15e-9, 1e-9, 50e-9, 200e-9);
        FeedLag lag = feed_lag(rising.clock, rising.vctrl, 0, 50e-9, 25e-9);
        near("feed lag time constant", lag.tau, 15e-9, 0.15e-9);
        near("feed lag vctrl's own lag", lag.vctrl_lag, 1e-9, 0.02e-9);
        near("feed lag frequency before", lag.frequency_before, 1.0e9, 1e5);
        near("feed lag frequency after", lag.frequency_after, 1.04e9, 1e5);

        FeedRun falling = feed_run(1.04e9, 1.0e9, 6e-9, 1e-9, 50e-9, 200e-9);
        near("feed lag on a falling step", feed_lag(falling.clock, falling.vctrl, 0, 50e-9, 25e-9).tau, 6e-9, 0.06e-9);
    });
    throws("feed lag still moving", [] {
        FeedRun slow = feed_run(1.0e9, 1.04e9, 60e-9, 1e-9, 50e-9, 200e-9);
        feed_lag(slow.clock, slow.vctrl, 0, 50e-9, 25e-9);
    });
    throws("feed lag without a step", [] {
        FeedRun none = feed_run(1.0e9, 1.0e9, 15e-9, 1e-9, 50e-9, 200e-9);
        feed_lag(none.clock, none.vctrl, 0, 50e-9, 25e-9);
    });
    throws("feed lag on a short run", [] {
        FeedRun run = feed_run(1.0e9, 1.04e9, 15e-9, 1e-9, 50e-9, 100e-9);
        feed_lag(run.clock, run.vctrl, 0, 50e-9, 25e-9);
    });
    throws("feed lag with no clock", [] { feed_lag(flat(0.6, 200e-9), flat(0.6, 200e-9), 0.3, 50e-9, 25e-9); });
    throws("feed lag empty", [] { feed_lag(Trace{}, Trace{}, 0.6, 50e-9, 25e-9); });
}

void test_overlap()
{
    guarded("overlap", [] {
        std::vector<std::pair<double, double>> up, dn;
        for (int k = 0; k < 4; ++k) {
            double edge = 5e-9 + k * 25e-9;
            up.push_back({edge, edge + 200e-12});
            dn.push_back({edge + 50e-12, edge + 300e-12});
        }
        Trace first = pulses(up, 110e-9, 1.2, 20e-12), second = pulses(dn, 110e-9, 1.2, 20e-12);
        Overlap forward = pulse_overlap(first, second, 0.6, 20e-9, 110e-9);
        near("overlap", forward.overlap, 150e-12, 0.1e-12);
        near("overlap first width", forward.first_width, 200e-12, 0.1e-12);
        near("overlap second width", forward.second_width, 250e-12, 0.1e-12);
        check("overlap pulses counted", forward.pulses == 3, "got " + std::to_string(forward.pulses));
        Overlap backward = pulse_overlap(second, first, 0.6, 20e-9, 110e-9);
        near("overlap swapped", backward.overlap, 150e-12, 0.1e-12);
        near("overlap swapped first width", backward.first_width, 250e-12, 0.1e-12);
    });
    throws("overlap disjoint", [] {
        pulse_overlap(pulses({{30e-9, 30.2e-9}}, 60e-9, 1.2, 20e-12), pulses({{30.4e-9, 30.6e-9}}, 60e-9, 1.2, 20e-12), 0.6, 20e-9, 60e-9);
    });
    throws("overlap no pulse", [] { pulse_overlap(flat(0, 60e-9), flat(0, 60e-9), 0.6, 20e-9, 60e-9); });
}

void test_chain_delay()
{
    guarded("chain delay", [] {
        // tap falls every ns, the divider rises 450 ps after every 24th falling tap edge
        std::vector<double> period(100, 1e-9);
        Trace tap = square(period, 0, 0.7, 20e-12);
        std::vector<std::pair<double, double>> clock_spans, retime_spans, divider_spans;
        for (int k = 0; k < 100; ++k) {
            double fall = k * 1e-9 + 0.5e-9 + 10e-12;
            clock_spans.push_back({fall + 100e-12, fall + 600e-12});
            retime_spans.push_back({fall + 300e-12, fall + 800e-12});
        }
        for (int k = 1; k < 4; ++k)
            divider_spans.push_back({(24 * k) * 1e-9 + 0.51e-9 + 450e-12, (24 * k + 12) * 1e-9});
        Trace clock = pulses(clock_spans, 101e-9, 1.2, 20e-12), retime = pulses(retime_spans, 101e-9, 1.2, 20e-12);
        Trace divider = pulses(divider_spans, 101e-9, 1.2, 20e-12);
        std::vector<Stage> stages{{tap, 0.35, measure::Edge::falling},
                                  {clock, 0.6, measure::Edge::rising},
                                  {retime, 0.6, measure::Edge::rising},
                                  {divider, 0.6, measure::Edge::rising}};
        near("chain delay", chain_delay(stages, 10e-9, 5e-12), 450e-12, 0.5e-12);

        // the rising tap edge is half a period off
        std::vector<Stage> rising{{tap, 0.35, measure::Edge::rising}, {divider, 0.6, measure::Edge::rising}};
        near("chain delay on the other edge", chain_delay(rising, 10e-9, 5e-12), 950e-12, 0.5e-12);
    });
    throws("chain delay spread", [] {
        Trace tap = square(std::vector<double>(100, 1e-9), 0, 0.7, 20e-12);
        Trace divider = pulses({{24.51e-9 + 450e-12, 30e-9}, {48.51e-9 + 480e-12, 60e-9}}, 101e-9, 1.2, 20e-12);
        chain_delay({{tap, 0.35, measure::Edge::falling}, {divider, 0.6, measure::Edge::rising}}, 10e-9, 5e-12);
    });
    throws("chain delay no edge", [] {
        Trace tap = square(std::vector<double>(100, 1e-9), 0, 0.7, 20e-12);
        chain_delay({{tap, 0.35, measure::Edge::falling}, {flat(0, 101e-9), 0.6, measure::Edge::rising}}, 10e-9, 5e-12);
    });
}

void test_pump_points()
{
    const std::string text = "# state code current\nup 8 6.3e-06\ndown 8 -6.4E-06\nup 32 2.5e-05\ndown 32 -2.55e-05\nleak 32 -7.6e-12\n";
    guarded("pump points", [&] {
        std::vector<PumpPoint> points = read_pump_points(text, "pump.txt");
        check("pump point count", points.size() == 5, "got " + std::to_string(points.size()));
        PumpTable table = pump_table(points, {8, 32});
        check("pump lines", table.lines.size() == 2 && table.lines[1].code == 32);
        near("pump up magnitude", table.lines[0].up, 6.3e-6, 1e-12);
        near("pump down magnitude", table.lines[0].down, 6.4e-6, 1e-12);
        near("pump leak keeps its sign", table.leak, -7.6e-12, 1e-16);
    });
    throws("pump garbled current", [] { read_pump_points("up 8 6.3u\n", "x"); });
    throws("pump unknown state", [] { read_pump_points("sideways 8 6.3e-6\n", "x"); });
    throws("pump fractional code", [] { read_pump_points("up 8.5 6.3e-6\n", "x"); });
    throws("pump short line", [] { read_pump_points("up 8\n", "x"); });
    throws("pump empty", [] { read_pump_points("# state code current\n", "x"); });
    throws("pump missing down", [&] { pump_table(read_pump_points("up 8 6.3e-6\nleak 8 0\n", "x"), {8}); });
    throws("pump missing leak", [&] { pump_table(read_pump_points("up 8 6.3e-6\ndown 8 -6.4e-6\n", "x"), {8}); });
    throws("pump up and down swapped", [&] { pump_table(read_pump_points("up 8 -6.3e-6\ndown 8 6.4e-6\nleak 8 0\n", "x"), {8}); });
    throws("pump falling with code", [&] {
        pump_table(read_pump_points("up 8 6.3e-6\ndown 8 -6.4e-6\nup 16 5e-6\ndown 16 -12e-6\nleak 16 0\n", "x"), {8, 16});
    });
    throws("pump point twice", [&] { pump_table(read_pump_points("up 8 6.3e-6\nup 8 6.3e-6\ndown 8 -6.4e-6\nleak 8 0\n", "x"), {8}); });
}

void test_bias_start()
{
    const std::string text = "icpref 6.3605e-06\nxbias.cd 0.42\nxbias.cg 0.17\nicpref 0.49\n";
    guarded("bias start", [&] {
        BiasStart start = read_bias_start(text, "bias_state.txt", 3);
        near("bias start current", start.icpref, 6.3605e-6, 1e-12);
        check("bias start nodes in order", start.nodes.size() == 3 && start.nodes[0].first == "xbias.cd" && start.nodes[2].first == "icpref");
        near("bias start node voltage", start.nodes[1].second, 0.17, 1e-12);
    });
    throws("bias start too few nodes", [&] { read_bias_start(text, "x", 4); });
    throws("bias start without its current", [] { read_bias_start("xbias.cd 0.42\nxbias.cg 0.17\n", "x", 1); });
    throws("bias start negative current", [] { read_bias_start("icpref -6e-6\nxbias.cd 0.42\n", "x", 1); });
    throws("bias start garbled voltage", [] { read_bias_start("icpref 6e-6\nxbias.cd 0.42V\nxbias.cg 0.17\n", "x", 1); });
    throws("bias start node without voltage", [] { read_bias_start("icpref 6e-6\nxbias.cd 0.42\nxbias.cg\n", "x", 1); });
    throws("bias start empty", [] { read_bias_start("", "x", 1); });
}

Parameters sample()
{
    Parameters p;
    p.header = {"generated for a test"};
    p.corner = "typ";
    p.vdd = 1.2;
    p.temp = 25;
    p.fref = 40e6;
    p.window_low = 0.35;
    p.window_high = 0.85;
    p.vmid = 0.586;
    for (int band = 0; band < 8; ++band) {
        Band curve{band, {}};
        for (int k = 0; k < 5; ++k)
            curve.points.push_back(TunePoint{0.35 + 0.125 * k, 1e9 / (1 + 0.2 * band) + 1e8 * k, 0.7 + 0.01 * k});
        p.tune.push_back(curve);
    }
    p.pump = {{8, 6.1e-6, 6.0e-6}, {127, 96e-6, 95e-6}};
    p.pump_rail = 0.75;
    p.pump_leak = -1.7e-11;
    p.filter = Filter{9.4e3, 80e-12, 5.3e-12, 0};
    p.force_tau = 1.09e-6;
    p.pfd_reset = 2.07e-10;
    p.divider_delay = 5.5e-10;
    p.feed_tau = 1.5e-8;
    p.charge = pump_charge(1, 28, 0.49, {{0, -5e-15}, {1e-9, 15e-15}, {-1e-9, -25e-15}, {2e-9, 35e-15}, {-2e-9, -45e-15}, {3e-9, 55e-15},
                                         {-3e-9, -65e-15}});
    return p;
}

std::string without(const std::string& text, const std::string& key)
{
    std::istringstream lines(text);
    std::string line, kept;
    while (std::getline(lines, line))
        if (line.rfind(key + " ", 0) != 0)
            kept += line + "\n";
    return kept;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::logic_error("test text lacks " + from);
    return text.replace(at, from.size(), to);
}

void test_parameter_file()
{
    std::string text = format(sample());
    guarded("parameter file", [&] {
        Parameters back = parse(text, "sample");
        check("round trip corner", back.corner == "typ");
        check("round trip header", back.header.size() == 1 && back.header[0] == "generated for a test");
        near("round trip vmid", back.vmid, 0.586, 1e-9);
        check("round trip bands", back.tune.size() == 8 && back.tune[3].points.size() == 5);
        near("round trip tune", back.tune[3].points[2].frequency, 1e9 / 1.6 + 2e8, 1e3);
        near("round trip rail", back.tune[3].points[4].rail, 0.74, 1e-9);
        near("round trip pump rail", back.pump_rail, 0.75, 1e-9);
        check("round trip pump", back.pump.size() == 2 && back.pump[1].code == 127);
        near("round trip pump down", back.pump[1].down, 95e-6, 1e-12);
        near("round trip leak sign", back.pump_leak, -1.7e-11, 1e-15);
        near("round trip R", back.filter.r, 9.4e3, 1e-6);
        near("round trip divider delay", back.divider_delay, 5.5e-10, 1e-16);
        near("round trip feed pole", back.feed_tau, 1.5e-8, 1e-15);
        check("round trip swept band and code", back.charge.band == 1 && back.charge.code == 28);
        check("round trip swept points in lag order", back.charge.points.size() == 7 && back.charge.points.front().lag == -3e-9);
        near("round trip swept charge", back.charge.points[3].charge, -5e-15, 1e-21);
        check("window line", text.find("window 0.35 0.85\n") != std::string::npos);
    });
    guarded("file with noise lines", [&] { near("noise lines skipped", parse(text + "noise_carrier 9.85e8\nnoise_point 1 0.48 31\n", "x").vmid, 0.586, 1e-9); });
    throws("file without vmid", [&] { parse(without(text, "vmid"), "x"); });
    throws("file without pump lines", [&] { parse(without(text, "pump"), "x"); });
    throws("file with a band missing", [&] { parse(replaced(text, "tune 7", "# tune 7"), "x"); });
    throws("file with a garbled number", [&] { parse(replaced(text, "filter_r 9400", "filter_r 9.4k"), "x"); });
    throws("file with a key twice", [&] { parse(text + "vmid 0.6\n", "x"); });
    throws("file with an unknown key", [&] { parse(text + "icp_unit 7.5e-7\n", "x"); });
    throws("file with a short curve", [&] {
        Parameters short_curve = sample();
        short_curve.tune[0].points.pop_back();
        parse(format(short_curve), "x");
    });
    throws("file with a band inside the window", [&] {
        Parameters inside = sample();
        inside.tune[1].points.front().vctrl = 0.36;
        parse(format(inside), "x");
    });
    throws("file with vctrl out of order", [&] {
        Parameters swapped = sample();
        std::swap(swapped.tune[2].points[1], swapped.tune[2].points[2]);
        parse(format(swapped), "x");
    });
    throws("file with an odd tune line", [&] { parse(replaced(text, "tune 0 0.35", "tune 0"), "x"); });
    throws("file without pump_rail", [&] { parse(without(text, "pump_rail"), "x"); });
    throws("file without feed_tau", [&] { parse(without(text, "feed_tau"), "x"); });
    guarded("file of one band", [&] {
        Parameters one = sample();
        one.tune.resize(1);
        std::string single = format(one);
        check("one band's file holds no feed_tau", single.find("feed_tau") == std::string::npos);
        near("one band's file parses", parse(single, "x").feed_tau, 0, 0);
    });
    throws("file of one band with feed_tau", [&] {
        Parameters one = sample();
        one.tune.resize(1);
        parse(format(one) + "feed_tau 1.5e-08\n", "x");
    });
    throws("file without rail lines", [&] { parse(without(text, "rail"), "x"); });
    throws("file with a rail line off the tune points", [&] { parse(replaced(text, "rail 4 0.35", "rail 4 0.36"), "x"); });
    throws("empty file", [] { parse("", "x"); });
    throws("file without pump_charge", [&] { parse(without(text, "pump_charge"), "x"); });
    throws("file as before the sweep", [&] { parse(format_before_sweep(sample()), "x"); });
    throws("file with a pump_charge line cut short", [&] { parse(replaced(text, "pump_charge 1 28 0.49 -3e-09 -6.5e-14", "pump_charge 1 28 0.49"), "x"); });
    throws("file with a garbled swept charge", [&] { parse(replaced(text, "5.5e-14", "5.5f"), "x"); });
}

void test_pump_sweep()
{
    // 20 uA a ns of lag, 6 fC below zero in phase, given out of order
    const std::vector<SweepPoint> points = {{0, -6e-15},     {0.5e-9, 4e-15},  {-0.5e-9, -16e-15}, {1e-9, 14e-15}, {-1e-9, -26e-15},
                                            {3e-9, 54e-15}, {-3e-9, -66e-15}};
    guarded("pump sweep", [&] {
        PumpCharge charge = pump_charge(0, 24, 0.44, points);
        check("sweep sorted by lag", charge.points.front().lag == -3e-9 && charge.points.back().lag == 3e-9);
        near("sweep charge kept", charge.points[3].charge, -6e-15, 1e-21);
        check("sweep band and code", charge.band == 0 && charge.code == 24);
    });
    throws("sweep UP and DN swapped", [&] {
        std::vector<SweepPoint> swapped = points;
        for (SweepPoint& point : swapped)
            point.charge = -point.charge;
        pump_charge(0, 24, 0.44, swapped);
    });
    throws("sweep with a dead side", [&] {
        std::vector<SweepPoint> dead = points;
        for (SweepPoint& point : dead)
            if (point.lag > 0)
                point.charge = -6e-15;
        pump_charge(0, 24, 0.44, dead);
    });
    guarded("sweep with a flat dead zone", [&] {
        std::vector<SweepPoint> flat = points;
        flat.push_back({10e-12, -6.05e-15});
        flat.push_back({20e-12, -6e-15});
        pump_charge(0, 24, 0.44, flat);
        ++unit::passed;
    });
    throws("sweep falling by more than its tolerance", [&] {
        std::vector<SweepPoint> falling = points;
        falling.push_back({10e-12, -6.2e-15});
        pump_charge(0, 24, 0.44, falling);
    });
    throws("sweep without a zero lag", [&] { pump_charge(0, 24, 0.44, {points.begin() + 1, points.end()}); });
    throws("sweep with two early lags", [&] {
        std::vector<SweepPoint> short_side = points;
        short_side.pop_back();
        pump_charge(0, 24, 0.44, short_side);
    });
    throws("sweep with a value that is not a number", [&] {
        std::vector<SweepPoint> garbled = points;
        garbled[3].charge = std::nan("");
        pump_charge(0, 24, 0.44, garbled);
    });
    throws("sweep with a lag twice", [&] {
        std::vector<SweepPoint> twice = points;
        twice.push_back({1e-9, 15e-15});
        pump_charge(0, 24, 0.44, twice);
    });
    throws("sweep at code 0", [&] { pump_charge(0, 0, 0.44, points); });
}

}

int main()
{
    test_tune_point();
    test_rail();
    test_filter_fit();
    test_stepping_probe();
    test_settling();
    test_feed_lag();
    test_overlap();
    test_chain_delay();
    test_pump_points();
    test_bias_start();
    test_parameter_file();
    test_pump_sweep();
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

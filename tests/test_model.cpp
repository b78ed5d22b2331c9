#include "model.hpp"
#include "check.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

using unit::check;
using unit::failed;
using unit::guarded;
using unit::near;
using unit::passed;

const double pi = std::acos(-1.0);

void throws(const std::string& name, const std::function<void()>& action)
{
    unit::throws_as<Error>(name, action);
}

std::string replace_first(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::logic_error("test text lacks " + from);
    return text.replace(at, from.size(), to);
}

Parameters parse(const std::string& text)
{
    std::istringstream stream(text);
    return parse_parameters(stream, "text");
}

// every band the same straight line through (0.6 V, f0) with slope kv
Parameters linear_loop(double f0, double kv)
{
    Parameters p = read_parameters("tests/cases/model_unit.params");
    for (auto& curve : p.tune) {
        curve.clear();
        for (double v : {0.35, 0.475, 0.6, 0.725, 0.85})
            curve.push_back({v, f0 + kv * (v - 0.6)});
    }
    return p;
}

// fixed controls, records what the loop shows it
class Fixed : public Digital {
public:
    Controls set;
    std::vector<int> ratio_after_edge;
    std::function<int(int)> next_ratio;

    std::vector<std::pair<bool, bool>> windows;

    void reference(bool) override {}
    void window(bool high, bool low) override { windows.push_back({high, low}); }
    void divider(bool level) override
    {
        if (level && next_ratio) {
            set.ratio = next_ratio(int(ratio_after_edge.size()));
            ratio_after_edge.push_back(set.ratio);
        }
    }
    Controls controls() const override { return set; }
};

void parameter_file()
{
    guarded("unit file parses", [] {
        Parameters p = read_parameters("tests/cases/model_unit.params");
        near("unit fref", p.fref, 40e6, 0);
        near("unit c2", p.filter_c2, 5.3e-12, 1e-24);
        check("unit eight bands", p.tune[7].size() == 5);
        check("unit pump codes sorted", p.pump.front().code == 8 && p.pump.back().code == 127);
    });
    throws("missing file", [] { read_parameters("tests/cases/no_such.params"); });
    throws("missing key", [] { read_parameters("tests/cases/model_missing.params"); });
    throws("garbled line", [] { read_parameters("tests/cases/model_garbled.params"); });

    std::ifstream file("tests/cases/model_unit.params");
    std::stringstream whole;
    whole << file.rdbuf();
    std::string text = whole.str();
    throws("unknown key", [&] { parse(text + "ring_gain 5\n"); });
    throws("no feed pole", [&] {
        std::string cut = text;
        cut.erase(cut.find("feed_tau"), cut.find('\n', cut.find("feed_tau")) - cut.find("feed_tau") + 1);
        parse(cut);
    });
    throws("key twice", [&] { parse(text + "vdd 1.2\n"); });
    throws("number with a tail", [&] { parse(text + "noise_x 1\nfilter_r 9k4\n"); });
    throws("tune with four points", [&] { parse(text + "tune 3 0.35 1e9 0.5 1.1e9 0.7 1.2e9 0.85 1.3e9\n"); });
    std::string rails = "pump_rail 0.75\n";
    for (int band = 0; band < 8; ++band)
        rails += "rail " + std::to_string(band) + " 0.35 0.72 0.475 0.75 0.6 0.78 0.725 0.80 0.85 0.82\n";
    guarded("rails scale the pump", [&] {
        Parameters p = parse(text + rails);
        near("pump scale at 0.475 V", pump_scale(p, 3, 0.475), 1.0, 1e-12);
        near("pump scale between points", pump_scale(p, 3, 0.6625), 0.79 / 0.75, 1e-12);
        near("pump scale held above the window", pump_scale(p, 3, 1.0), 0.82 / 0.75, 1e-12);
        near("no rails, no scale", pump_scale(parse(text), 3, 0.6), 1.0, 0);
        near("operating point carries the scale", operating_point(p, 2, 40, 24, 0.6).icp, 30e-6 * 0.78 / 0.75, 1e-12);
    });
    // a swept charge at band 2, code 40, 0.6 V: 30 uA a ns of lag with 6 fC more at zero lag
    std::string swept = "pump_charge 2 40 0.6 -3e-9 -8.4e-14 -2e-9 -5.4e-14 -1e-9 -2.4e-14 0 6e-15 1e-9 3.6e-14 2e-9 6.6e-14 3e-9 9.6e-14\n";
    guarded("swept charge", [&] {
        Parameters p = parse(text + swept);
        check("swept charge code and points", p.charge_code == 40 && p.pump_charge.size() == 7);
        near("swept charge at a swept lag", cycle_charge(p, 40, 2, 0.6, 1e-9), 36e-15, 1e-22);
        near("swept charge between lags", cycle_charge(p, 40, 2, 0.6, -0.5e-9), -9e-15, 1e-22);
        near("swept charge beyond the last lag", cycle_charge(p, 40, 2, 0.6, 5e-9), 156e-15, 1e-21);
        near("swept charge at half the code's current", cycle_charge(p, 8, 2, 0.6, 1e-9), 36e-15 * 6e-6 / 30e-6, 1e-22);
        Parameters railed = parse(text + rails + swept);
        near("swept charge at another rail", cycle_charge(railed, 40, 2, 0.725, 1e-9), 36e-15 * 0.80 / 0.78, 1e-22);
        Parameters dc = parse(text);
        near("charge without a sweep", cycle_charge(dc, 40, 2, 0.6, 1e-9), 30e-6 * (1e-9 + dc.pfd_reset) - 30e-6 * dc.pfd_reset, 1e-22);
    });
    throws("swept charge twice", [&] { parse(text + swept + swept); });
    throws("swept charge falling", [&] {
        parse(text + "pump_charge 2 40 0.6 -3e-9 8.4e-14 -2e-9 5.4e-14 -1e-9 2.4e-14 0 -6e-15 1e-9 -3.6e-14 2e-9 -6.6e-14 3e-9 -9.6e-14\n");
    });
    throws("swept charge without zero lag", [&] {
        parse(text + "pump_charge 2 40 0.6 -3e-9 -8.4e-14 -2e-9 -5.4e-14 -1e-9 -2.4e-14 0.5e-9 6e-15 1e-9 3.6e-14 2e-9 6.6e-14 3e-9 9.6e-14\n");
    });
    throws("swept charge with two early lags", [&] {
        parse(text + "pump_charge 2 40 0.6 -2e-9 -5.4e-14 -1e-9 -2.4e-14 0 6e-15 1e-9 3.6e-14 2e-9 6.6e-14 3e-9 9.6e-14 4e-9 1.26e-13\n");
    });
    throws("swept charge with a garbled number", [&] { parse(text + replace_first(swept, "6.6e-14", "6.6f")); });
    throws("rails without pump_rail", [&] { parse(text + rails.substr(rails.find('\n') + 1)); });
    throws("pump_rail without rails", [&] { parse(text + "pump_rail 0.75\n"); });
    throws("rails for seven bands", [&] { parse(text + rails.substr(0, rails.rfind("rail 7"))); });
    guarded("one band measured", [&] {
        std::string one = "bands 3\n";
        std::istringstream lines(text);
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("tune ", 0) != 0 || line.rfind("tune 3 ", 0) == 0)
                one += line + "\n";
        Parameters p = parse(one);
        check("one band kept", p.measured[3] && !p.measured[2] && p.tune[3].size() == 5);
        near("one band's curve", ring_frequency(p, 3, 0.6), ring_frequency(parse(text), 3, 0.6), 0);
        throws("a band not measured", [&] { ring_frequency(p, 2, 0.6); });
        throws("a curve the bands line leaves out", [&] { parse(one + "tune 5 0.35 1e9 0.475 1.1e9 0.6 1.2e9 0.725 1.3e9 0.85 1.4e9\n"); });
        throws("a band missing from the bands line's list", [&] { parse(replace_first(one, "bands 3", "bands 3 4")); });
        throws("bands twice", [&] { parse(one + "bands 3\n"); });
        throws("band 8", [&] { parse(replace_first(one, "bands 3", "bands 8")); });
    });
    guarded("parameter drift", [&] {
        std::string point = "noise_point 2 0.6 40\n";
        Parameters a = parse(text + rails + swept + point);
        Drift none = parameter_drift(a, a);
        near("no drift", none.largest, 0, 0);

        // 2% on one tuning point, 0.5% on C2: the tuning point is the worst, in both orders
        Parameters b = a;
        b.tune[4][2].frequency *= 1.02;
        b.filter_c2 *= 1.005;
        Drift forward = parameter_drift(b, a), backward = parameter_drift(a, b);
        near("drift of one tuning point", forward.largest, 0.02 / 1.02, 1e-12);
        near("drift either way", backward.largest, forward.largest, 1e-15);
        check("drift names the point", forward.where.find("tune band 4") == 0, forward.where);
        b.filter_c2 = a.filter_c2 * 1.03;
        check("drift names C2 when it is the worst", parameter_drift(b, a).where == "filter_c2", parameter_drift(b, a).where);

        // the swept charge against its largest, so the point near zero lag does not blow up
        Parameters c = a;
        c.pump_charge[3].charge += 0.96e-15;
        near("swept charge against the sweep's span", parameter_drift(c, a).largest, 0.96e-15 / 9.6e-14, 1e-12);
        Parameters leak = a;
        leak.pump_leak = a.pump_leak + 6e-9;
        near("leakage against the smallest pump current", parameter_drift(leak, a).largest, 6e-9 / a.pump.front().up, 1e-9);

        throws("drift at another noise point", [&] { parameter_drift(parse(text + rails + swept + "noise_point 2 0.6 41\n"), a); });
        throws("drift without a noise point", [&] { parameter_drift(parse(text + rails + swept), a); });
        throws("drift at another sweep code", [&] { parameter_drift(parse(text + rails + replace_first(swept, "2 40 0.6", "2 41 0.6") + point), a); });
        Parameters missing = a;
        missing.pump.pop_back();
        throws("drift with a pump line missing", [&] { parameter_drift(missing, a); });
        Parameters broken = a;
        broken.filter_r = std::nan("");
        throws("drift on a value that is not a number", [&] { parameter_drift(broken, a); });
    });
    guarded("noise keys kept", [&] {
        Parameters p = parse(text + "noise_ring_isf 0.1 0.2 0.3\nnoise_ring_isf 0.4\n");
        check("noise lines kept", p.noise.count("noise_ring_isf") == 2);
        check("noise values kept", p.noise.find("noise_ring_isf")->second.size() == 3);
    });
}

void filter()
{
    Parameters p = read_parameters("tests/cases/model_unit.params");
    double r = p.filter_r, c1 = p.filter_c1, c2 = p.filter_c2, total = c1 + c2;
    double tau = r * c1 * c2 / total;
    double current = 30e-6;

    // constant current from rest at vmid
    FilterSegment step(p, {p.vmid, p.vmid}, current, false);
    for (double t : {10e-12, 20e-9, 100e-9, 1e-6}) {
        double rise = current * r * (c1 / total) * (c1 / total) * (1 - std::exp(-t / tau));
        double vctrl = p.vmid + current * t / total + rise;
        double c1_node = p.vmid + current * t / total - current * r * c1 * c2 / (total * total) * (1 - std::exp(-t / tau));
        near("step vctrl at " + std::to_string(t), step.vctrl(t), vctrl, 1e-12);
        near("step C1 at " + std::to_string(t), step.at(t).c1, c1_node, 1e-12);
        double integral = p.vmid * t + current * t * t / (2 * total)
                          + current * r * (c1 / total) * (c1 / total) * (t - tau * (1 - std::exp(-t / tau)));
        near("step integral at " + std::to_string(t), step.vctrl_integral(t), integral, 1e-15 + 1e-9 * integral);
    }

    // a charge step of 60 fC on C2 shares out to Q / (C1 + C2) on both nodes
    double charge = 60e-15;
    FilterSegment shared(p, {p.vmid, p.vmid + charge / c2}, 0, false);
    near("charge step vctrl", shared.vctrl(50 * tau) - p.vmid, charge / total, 1e-9);
    near("charge step C1", shared.at(50 * tau).c1 - p.vmid, charge / total, 1e-9);
    near("charge step first", shared.vctrl(0) - p.vmid, charge / c2, 1e-12);

    // force towards vmid against a plain numerical integration
    FilterState start{1.1, 0.1};
    FilterSegment forced(p, start, 2e-6, true);
    double v1 = start.c1, v2 = start.vctrl, dt = 1e-12;
    auto derivative = [&](double a, double b, double& da, double& db) {
        double through = (b - a) / r;
        da = (through - c1 / p.force_tau * (a - p.vmid)) / c1;
        db = (2e-6 - through - c2 / p.force_tau * (b - p.vmid)) / c2;
    };
    for (int i = 0; i < 300000; ++i) {
        double a1, b1, a2, b2, a3, b3, a4, b4;
        derivative(v1, v2, a1, b1);
        derivative(v1 + dt / 2 * a1, v2 + dt / 2 * b1, a2, b2);
        derivative(v1 + dt / 2 * a2, v2 + dt / 2 * b2, a3, b3);
        derivative(v1 + dt * a3, v2 + dt * b3, a4, b4);
        v1 += dt / 6 * (a1 + 2 * a2 + 2 * a3 + a4);
        v2 += dt / 6 * (b1 + 2 * b2 + 2 * b3 + b4);
    }
    near("forced C1", forced.at(300e-9).c1, v1, 1e-7);
    near("forced vctrl", forced.at(300e-9).vctrl, v2, 1e-7);

    // turning point: a charge on C2 leaves vctrl falling, a ramp then turns it
    FilterSegment turning(p, {p.vmid, p.vmid + 0.05}, 5e-6, false);
    double turn = turning.turning_point(1e-6);
    check("turning point found", turn > 0);
    near("turning point slope", turning.vctrl_slope(turn), 0, 1e-3);
    check("no turning point in a ramp", step.turning_point(1e-6) < 0);
}

void phase()
{
    // constant frequency: any curve that is flat
    Parameters flat = linear_loop(1e9, 0);
    for (auto& curve : flat.tune)
        for (auto& point : curve)
            point.frequency = 1e9;
    FilterSegment ramp(flat, {0.5, 0.5}, 30e-6, false);
    near("flat curve phase", ring_phase(flat, 3, ramp, 20e-9), 20, 1e-9);

    // linear curve: f0 + kv (v - 0.6) integrates to f0 t + kv (integral of v - 0.6 t)
    double f0 = 900e6, kv = 500e6;
    Parameters linear = linear_loop(f0, kv);
    double c1 = linear.filter_c1, c2 = linear.filter_c2, r = linear.filter_r, total = c1 + c2;
    double tau = r * c1 * c2 / total, current = 10e-6;
    FilterSegment rising(linear, {0.6, 0.6}, current, false);
    for (double t : {5e-9, 25e-9, 400e-9}) {
        double integral = current * t * t / (2 * total) + current * r * (c1 / total) * (c1 / total) * (t - tau * (1 - std::exp(-t / tau)));
        double expected = f0 * t + kv * integral;
        near("linear curve phase at " + std::to_string(t), ring_phase(linear, 2, rising, t), expected, 1e-9 * expected);
    }

    // the same line drawn with a kink: numerical quadrature across the breakpoints
    Parameters kinked = linear;
    kinked.tune[4] = {{0.35, 700e6}, {0.5, 800e6}, {0.6, 820e6}, {0.75, 900e6}, {0.85, 1000e6}};
    FilterSegment sweep(kinked, {0.4, 0.4}, 60e-6, false);
    double t_end = 500e-9, sum = 0;
    int steps = 200000;
    for (int i = 0; i < steps; ++i) {
        double t = (i + 0.5) * t_end / steps;
        sum += ring_frequency(kinked, 4, sweep.vctrl(t)) * t_end / steps;
    }
    check("kinked sweep crosses the window top", sweep.vctrl(t_end) > 0.85);
    near("kinked curve phase", ring_phase(kinked, 4, sweep, t_end), sum, 1e-6 * sum);

    // clamped beyond the window: held at the top frequency
    near("clamp above window", ring_frequency(kinked, 4, 1.0), 1000e6, 0);
    near("clamp below window", ring_frequency(kinked, 4, 0.1), 700e6, 0);
    near("gain inside", ring_gain(kinked, 4, 0.55), 200e6, 1);

    // crossing time inverts the phase
    double when = ring_phase_crossing(linear, 2, rising, 24.625, 100e-9);
    near("crossing time", ring_phase(linear, 2, rising, when), 24.625, 1e-9);
    check("no crossing within horizon", ring_phase_crossing(linear, 2, rising, 24.625, 10e-9) < 0);

    // vctrl for a frequency
    near("vctrl for", vctrl_for(linear, 0, 950e6), 0.7, 1e-12);
    near("vctrl for clamps low", vctrl_for(linear, 0, 10e6), 0.35, 0);
}

void divider()
{
    // no pump: a constant ring of 960 MHz, N = 24 then a ratio that changes on every edge
    Parameters p = linear_loop(960e6, 0);
    p.pump_leak = 0;
    Fixed digital;
    digital.set.pll_en = true;
    digital.set.ratio = 24;
    digital.next_ratio = [](int edge) { return 20 + edge; };
    Loop loop(p, digital);
    loop.run_cycles(8);
    const auto& edges = loop.divider_edges();
    check("divider edges counted", edges.size() >= 6);
    if (edges.size() < 6)
        return;
    double ring_period = 1 / 960e6;
    near("first edge", edges[0], 24 * ring_period + p.divider_delay, 1e-15);
    near("ring cycles since the start", loop.ring_cycles(), loop.time() * 960e6, 1e-6);
    near("second edge", edges[1], 48 * ring_period + p.divider_delay, 1e-15);

    // the ratio presented after edge k sets the period from edge k + 1 to edge k + 2
    for (int k = 0; k + 2 < int(edges.size()) && k < 4; ++k)
        near("latency, period after edge " + std::to_string(k + 1), (edges[k + 2] - edges[k + 1]) / ring_period,
             digital.ratio_after_edge[k], 1e-6);

    // preset count and a reference shift: first edge where asked
    Fixed plain;
    plain.set.pll_en = true;
    plain.set.ratio = 24;
    Loop preset(p, plain);
    preset.preset_divider(10);
    preset.run_cycles(2);
    near("preset divider", preset.divider_edges().at(0), 10 * ring_period + p.divider_delay, 1e-15);

    // dropped edges
    Fixed dropping;
    dropping.set.pll_en = true;
    dropping.set.ratio = 24;
    Loop drops(p, dropping);
    drops.drop_divider_edges(2);
    drops.run_cycles(4);
    near("dropped edges", drops.divider_edges().at(0), 72 * ring_period + p.divider_delay, 1e-15);

    // a divider limit below the ring drops every edge, one above it none
    Loop limited(p, plain);
    limited.limit_divider(900e6);
    limited.run_cycles(10);
    check("divider limit drops edges above it", limited.divider_edges().empty());
    Loop unlimited(p, plain);
    unlimited.limit_divider(1000e6);
    unlimited.run_cycles(10);
    check("divider limit keeps edges below it", unlimited.divider_edges().size() >= 9);

    // a stopped reference resumes on its own grid, and observers see every edge taken
    Loop stopped(p, plain);
    int observed = 0;
    stopped.on_reference_edge([&](const Loop&) { ++observed; });
    stopped.run_cycles(2);
    stopped.stop_reference(5 * stopped.reference_period());
    stopped.run_cycles(8);
    const auto& reference = stopped.reference_edges();
    // edges at 1 T and 2 T, four inside the stop, then 7 T to 10 T
    check("stopped reference skips four edges", reference.size() == 6);
    if (reference.size() == 6)
        near("reference resumes on its grid", reference[2], 7 * stopped.reference_period(), 1e-15);
    check("observer at every reference edge", observed == int(reference.size()));
}

// the divider held by div_en, released on a reference edge, and the ring drifted
void divider_hold()
{
    Parameters p = linear_loop(960e6, 0);
    p.pump_leak = 0;
    double ring_period = 1 / 960e6;
    Fixed held;
    held.set.pll_en = true;
    held.set.div_en = false;
    held.set.ratio = 12;
    Loop loop(p, held);
    loop.run_cycles(2);
    check("no divider edge while held", loop.divider_edges().empty());

    // these controls are taken at the next reference edge of either sense, here the falling one
    // half a period after the run stopped on a rising edge
    double release = loop.time() + loop.reference_period() / 2;
    held.set.div_en = true;
    loop.run_cycles(2);
    check("released and counted", !loop.divider_edges().empty());
    if (!loop.divider_edges().empty())
        near("first edge 12 ring cycles after the release", loop.divider_edges().front(), release + 12 * ring_period + p.divider_delay, 1e-15);
    std::size_t before = loop.divider_edges().size();
    held.set.div_en = false;
    loop.run_cycles(3);
    check("no edge after the hold", loop.divider_edges().size() <= before + 2);
    std::size_t after_hold = loop.divider_edges().size();
    loop.run_cycles(3);
    check("none while held again", loop.divider_edges().size() == after_hold);

    // 64 reference cycles at 960 MHz hold 1536 ring cycles, 118.2 counts of 13
    Fixed counted;
    counted.set.pll_en = true;
    counted.set.ratio = 13;
    Loop counting(p, counted);
    counting.run_cycles(64);
    check("a released divider counts floor(64 f / 13 fref)", counting.divider_edges().size() == 118);
    Fixed drifted_digital;
    drifted_digital.set.pll_en = true;
    drifted_digital.set.ratio = 13;
    Loop drifted(p, drifted_digital);
    drifted.drift_ring(0.5);
    drifted.run_cycles(64);
    check("a ring drifted by half counts half", drifted.divider_edges().size() == 59);
    near("drifted frequency", drifted.ring_frequency_now(), 480e6, 1);

    // the window comparator sees vctrl at each reference edge, both sides apart
    for (double level : {0.9, 0.3, 0.6}) {
        Fixed watched;
        watched.set.pll_en = true;
        Loop window_loop(p, watched);
        window_loop.preset(level, level);
        window_loop.run_cycles(2);
        bool high = level > p.window_high, low = level < p.window_low;
        check("window at " + std::to_string(level) + " V", !watched.windows.empty() && watched.windows.back() == std::make_pair(high, low));
    }
}

// force levels, and the codes that a band keeps in band
void force_levels()
{
    Parameters p = read_parameters("tests/cases/model_unit.params");
    Force low = force_of(p, ForceSetting::low), high = force_of(p, ForceSetting::high), mid = force_of(p, ForceSetting::mid);
    near("low level at m = 0.5", low.level, 0.4, 1e-12);
    near("high level at m = 0.5", high.level, 0.8, 1e-12);
    near("mid level", mid.level, 0.6, 1e-12);
    near("low time constant", low.tau, 0.2e-6 / 1.5, 1e-18);
    Parameters off = p;
    off.vmid = 0.54;
    near("low level at m = 0.45", force_of(off, ForceSetting::low).level, 1.2 * 0.45 / 1.55, 1e-12);
    near("high level at m = 0.45", force_of(off, ForceSetting::high).level, 2.4 * 0.45 / 1.45, 1e-12);
    near("high time constant at m = 0.45", force_of(off, ForceSetting::high).tau, 0.2e-6 / 1.45, 1e-18);

    FilterSegment to_low(p, {1.2, 1.2}, 0, &low);
    near("C1 settles at the low level", to_low.at(20e-6).c1, 0.4, 1e-9);
    FilterSegment to_high(p, {0.0, 0.0}, 0, &high);
    near("vctrl settles at the high level", to_high.at(20e-6).vctrl, 0.8, 1e-9);

    // band 2 of the unit file runs 816 to 1104 MHz across the window, 576 MHz/V
    auto [low2, high2] = band_codes(p, 2);
    near("band 2 codes from the low level plus a count", low2, 816e6 + 576e6 * 0.05 + 3.75e6, 1e3);
    near("band 2 codes up to the range's end", high2, 1000e6, 1e3);
    auto [low4, high4] = band_codes(p, 4);
    near("band 4 codes from the low level plus a count", low4, 663e6 + 468e6 * 0.05 + 3.75e6, 1e3);
    near("band 4 codes to the high level less a count", high4, 663e6 + 468e6 * 0.45 - 3.75e6, 1e3);
}

void pfd_and_pump()
{
    // divider late by 1 ns: UP for 1 ns and the reset overlap, DN for the overlap
    Parameters p = linear_loop(960e6, 0);
    p.pump = {{0, 0, 0.0}, {40, 30e-6, 27e-6}};
    p.pump[0].up = 1e-12;
    p.pump[0].down = 1e-12;
    p.pump_leak = 0;
    Fixed digital;
    digital.set.pll_en = true;
    digital.set.cp_en = true;
    digital.set.icp = 40;
    digital.set.ratio = 24;
    Loop loop(p, digital);
    double late = 1e-9;
    loop.preset_divider((loop.reference_period() + late - p.divider_delay) * 960e6);
    loop.run_for(loop.reference_period() * 1.5);
    double charge = 30e-6 * (late + p.pfd_reset) - 27e-6 * p.pfd_reset;
    double total = p.filter_c1 + p.filter_c2;
    double shared = (loop.filter().c1 * p.filter_c1 + loop.filter().vctrl * p.filter_c2) - p.vmid * total;
    near("pump charge from a late divider", shared, charge, 1e-18);

    // cp_en low: the pump idles, only leakage flows
    Fixed idle = digital;
    idle.set.cp_en = false;
    p.pump_leak = 2e-9;
    Loop quiet(p, idle);
    quiet.preset_divider(5);
    quiet.run_for(1e-6);
    double moved = (quiet.filter().c1 * p.filter_c1 + quiet.filter().vctrl * p.filter_c2) - p.vmid * total;
    near("leakage alone with cp_en low", moved, 2e-9 * 1e-6, 1e-19);

    near("pump interpolated", pump_current(p, 20).up, 15e-6, 1e-12);

    // with a swept charge the cycle gives the sweep's charge at its lag, a late and an early divider
    p.pump_leak = 0;
    p.charge_band = 0;
    p.charge_code = 40;
    p.charge_vctrl = 0.6;
    p.pump_charge = {{-3e-9, -90e-15}, {-2e-9, -60e-15}, {-1e-9, -30e-15}, {0, -5e-15}, {1e-9, 40e-15}, {2e-9, 70e-15}, {3e-9, 100e-15}};
    for (double lag : {1e-9, -1e-9, 0.5e-9}) {
        Loop swept(p, digital);
        swept.preset_divider((swept.reference_period() + lag - p.divider_delay) * 960e6);
        swept.run_for(swept.reference_period() * 1.5);
        near("swept charge of one cycle at " + std::to_string(lag * 1e9) + " ns",
             (swept.filter().c1 * p.filter_c1 + swept.filter().vctrl * p.filter_c2) - p.vmid * total, cycle_charge(p, 40, 0, 0.6, lag), 1e-19);
    }
}

// figures known in closed form: a continuous third-order loop, approached with a fast reference
void sampled()
{
    Parameters p = read_parameters("tests/cases/model_unit.params");
    p.filter_c1 = 80e-12;
    p.filter_c2 = 80e-12 / 15;
    double b = 16;
    double fc = 1e6, wc = 2 * pi * fc;
    double series = p.filter_c1 * p.filter_c2 / (p.filter_c1 + p.filter_c2);
    p.filter_r = 1 / (std::sqrt(b) * series * wc);
    double ratio = 24.625, kv = 500e6;
    double icp = ratio * (p.filter_c1 + p.filter_c2) * wc * wc / (kv * std::sqrt(b));
    OperatingPoint point{0, ratio, 0.6, kv, icp, 0};
    double pm = (std::atan(std::sqrt(b)) - std::atan(1 / std::sqrt(b))) * 180 / pi;

    p.fref = 40e9;
    p.divider_delay = 1e-15;
    Margins fast = margins(p, point);
    near("continuous unity-gain frequency", fast.unity, fc, 2e-3 * fc);
    near("continuous phase margin", fast.phase_margin, pm, 0.1);

    // the feed's pole takes atan(w tau_f) from the phase and its cosine from the gain
    OperatingPoint fed = point;
    fed.feed_tau = 15e-9;
    std::complex<double> ratio_fed = open_loop(p, fed, fc) / open_loop(p, point, fc);
    near("feed pole's phase at the crossover", std::arg(ratio_fed) * 180 / pi, -std::atan(wc * 15e-9) * 180 / pi, 0.02);
    near("feed pole's gain at the crossover", std::abs(ratio_fed), 1 / std::hypot(1, wc * 15e-9), 1e-4);
    fed.feed_tau = p.filter_r * series;
    check("feed pole on the filter's own pole stays finite", std::isfinite(std::abs(open_loop(p, fed, fc))));

    // the 40 MHz reference and 1 ns of divider delay cost phase
    p.fref = 40e6;
    p.divider_delay = 1e-9;
    Margins slow = margins(p, point);
    check("sampled margin below continuous", slow.phase_margin < fast.phase_margin - 0.3);
    fed.feed_tau = 15e-9;
    std::complex<double> sampled_fed = open_loop(p, fed, fc) / open_loop(p, point, fc);
    // sampling at 40 MHz moves the pole's phase at 1 MHz by about 0.3 deg
    near("feed pole's phase in the sampled loop", std::arg(sampled_fed) * 180 / pi, -std::atan(wc * 15e-9) * 180 / pi, 0.5);

    // closed form against the model's own filter and ring, summed outside the unit circle
    Parameters ring = linear_loop(ratio * p.fref, kv);
    ring.filter_r = p.filter_r;
    ring.filter_c1 = p.filter_c1;
    ring.filter_c2 = p.filter_c2;
    double charge = 1e-15;
    FilterSegment kicked(ring, {ring.vmid, ring.vmid + charge / ring.filter_c2}, 0, false);
    FilterSegment still(ring, {ring.vmid, ring.vmid}, 0, false);
    double period = 1 / p.fref, radius = 1.002, frequency = 0.8e6;
    std::complex<double> sum = 0;
    for (int k = 1; k < 20000; ++k) {
        double t = k * period - p.divider_delay;
        double cycles = ring_phase(ring, 0, kicked, t) - ring_phase(ring, 0, still, t);
        double shift = cycles / (ratio * p.fref) / (charge / icp);
        sum += shift * std::pow(std::polar(radius, 2 * pi * frequency * period), -k);
    }
    // the closed form at z = radius e^{jwT}, rebuilt from the same terms
    double total = ring.filter_c1 + ring.filter_c2, tau_z = ring.filter_r * ring.filter_c1;
    double tau_p = ring.filter_r * series, a = tau_z - tau_p;
    double gain = icp * kv / (ratio * p.fref * total);
    std::complex<double> zi = 1.0 / std::polar(radius, 2 * pi * frequency * period);
    std::complex<double> closed = gain
        * (period * zi / ((1.0 - zi) * (1.0 - zi)) - p.divider_delay * zi / (1.0 - zi) + a * zi / (1.0 - zi)
           - a * std::exp(p.divider_delay / tau_p) * std::exp(-period / tau_p) * zi / (1.0 - std::exp(-period / tau_p) * zi));
    near("impulse response magnitude", std::abs(sum), std::abs(closed), 2e-3 * std::abs(closed));
    near("impulse response phase", std::arg(sum), std::arg(closed), 2e-3);
    std::complex<double> model = open_loop(p, point, frequency);
    check("open loop on the unit circle near the sum", std::abs(std::abs(model) / std::abs(closed) - 1) < 0.05);
}

// the event-driven loop against its own linearisation: a 5 ps reference step at N = 24
void linearisation()
{
    double ratio = 24, kv = 500e6;
    Parameters p = linear_loop(ratio * 40e6, kv);
    p.pump = {{0, 1e-12, 1e-12}, {127, 95.25e-6, 95.25e-6}};
    p.pump_leak = 0;
    int code = 40;
    double icp = pump_current(p, code).up;
    Fixed digital;
    digital.set.pll_en = true;
    digital.set.cp_en = true;
    digital.set.icp = code;
    digital.set.ratio = int(ratio);
    Loop loop(p, digital);
    double period = loop.reference_period(), delta = 5e-12;
    loop.preset_divider((period - p.divider_delay) * ratio * p.fref);
    loop.shift_reference(delta);
    loop.run_cycles(200);
    PhaseErrors errors = measure::phase_error(loop.reference_edges(), loop.divider_edges(), loop.time());

    double total = p.filter_c1 + p.filter_c2, tau_z = p.filter_r * p.filter_c1;
    double tau_p = p.filter_r * p.filter_c1 * p.filter_c2 / total, a = tau_z - tau_p;
    double gain = icp * kv / (ratio * p.fref * total);
    auto g = [&](double t) { return t <= 0 ? 0 : gain * (t + a - a * std::exp(-t / tau_p)); };
    std::vector<double> predicted;
    double worst = 0;
    for (std::size_t k = 0; k < errors.error.size(); ++k) {
        double e = -delta;
        for (std::size_t j = 0; j < k; ++j)
            e -= g((k - j) * period - p.divider_delay) * predicted[j];
        predicted.push_back(e);
        worst = std::max(worst, std::fabs(e - errors.error[k]));
    }
    check("step response recorded", errors.error.size() > 150);
    near("first error", errors.error.at(0), -delta, 1e-15);
    near("event loop against its linearisation", worst, 0, 0.002 * delta);
    check("step response rings below zero and back", *std::max_element(errors.error.begin(), errors.error.end()) > 0.05 * delta);
    near("step response settles", errors.error.back(), 0, 0.01 * delta);
}

void pump_linearised()
{
    // a straight swept charge of 30 uA a ns crossing zero 150 ps late, and 3 nA of leakage
    Parameters p = read_parameters("tests/cases/model_unit.params");
    double ratio = 24.625, vco_period = 1 / (ratio * p.fref);
    p.pump_leak = 3e-9;
    p.charge_band = 2;
    p.charge_code = 40;
    p.charge_vctrl = 0.6;
    for (double lag : {-3e-9, -2e-9, -1e-9, 0.0, 1e-9, 2e-9, 3e-9})
        p.pump_charge.push_back({lag, 30e-6 * (lag - 150e-12)});
    PumpGain line = pump_gain(p, 40, 2, 0.6, ratio);
    near("gain of a straight charge", line.gain, 30e-6, 1e-12);
    near("offset of a straight charge against the leakage", line.offset, 150e-12 - 3e-9 / p.fref / 30e-6, 1e-15);
    check("spread widened a little by the loop", line.spread > vco_period && line.spread < 1.1 * vco_period);
    near("operating point takes the pump gain", operating_point(p, 2, 40, ratio, 0.6).icp, 30e-6, 1e-12);

    // a ring that does not tune leaves the modulator's triangle as it is
    Parameters flat = p;
    for (auto& point : flat.tune[2])
        point.frequency = ratio * p.fref;
    near("spread of an open loop", pump_gain(flat, 40, 2, 0.6, ratio).spread, vco_period, 1e-18);

    // 20 uA a ns before zero lag and 40 after: offset and slope against a plain sum over the triangle
    Parameters kink = flat;
    kink.pump_leak = 0;
    for (auto& point : kink.pump_charge)
        point.charge = (point.lag < 0 ? 20e-6 : 40e-6) * point.lag;
    PumpGain bent = pump_gain(kink, 40, 2, 0.6, ratio);
    auto mean = [&](double offset) {
        double sum = 0, weights = 0;
        for (int i = -20000; i <= 20000; ++i) {
            double x = i / 20000.0 * vco_period, weight = vco_period - std::fabs(x);
            sum += weight * cycle_charge(kink, 40, 2, 0.6, offset + x);
            weights += weight;
        }
        return sum / weights;
    };
    near("bent charge balances at its offset", mean(bent.offset), 0, 1e-19);
    double step = 1e-12;
    near("bent charge's slope at its offset", bent.gain, (mean(bent.offset + step) - mean(bent.offset - step)) / (2 * step), 0.002 * bent.gain);
    check("bent charge's gain between its slopes", bent.gain > 20e-6 && bent.gain < 40e-6 && bent.offset < 0);
}

void pump_table()
{
    Parameters p = read_parameters("tests/cases/model_unit.params");
    double v = vctrl_for(p, 2, 985e6);
    int code = design_code({p}, 2, 24.625);
    double below = margins(p, operating_point(p, 2, code - 1, 24.625, v)).unity;
    double above = margins(p, operating_point(p, 2, code + 1, 24.625, v)).unity;
    check("design code brackets 0.9 MHz", below < design_bandwidth && above > design_bandwidth);

    PumpTable table = design_pump_table({p});
    write_pump_table(table, {"tests/cases/model_unit.params"}, "test", "build/test_pump_table.svh");
    near("design product round trip", read_design_product("build/test_pump_table.svh"), table.design_product, 1e3);
    {
        std::ofstream garbled("build/test_pump_table_garbled.svh");
        garbled << "// generated, design loop-gain product many MHz\n";
    }
    throws("garbled table", [] { read_design_product("build/test_pump_table_garbled.svh"); });
    throws("missing table", [] { read_design_product("build/no_such_table.svh"); });

    // three corners: the same file thrice gives the one-file table
    PumpTable same = design_pump_table({p, p, p});
    check("three equal corners give the one-file table", same.code == table.code);
    near("three equal corners give the one-file product", same.design_product, table.design_product, 1e-6 * table.design_product);

    // One corner's pump eight times as strong doubles the geometric mean of the loop gains, so the
    // code halves; an arithmetic mean would cut it by 3.3 and a typical-only design not at all.
    Parameters strong = p;
    for (PumpPoint& point : strong.pump) {
        point.up *= 8;
        point.down *= 8;
    }
    PumpTable spread = design_pump_table({p, p, strong});
    int single = table.code[2][24 - 13][2], mixed = spread.code[2][24 - 13][2];
    check("an eightfold pump at one corner halves the code", std::abs(2 * mixed - single) <= 2);
    double strong_product = loop_gain_product(strong, operating_point(strong, 2, mixed, 985e6 / p.fref));
    double plain_product = loop_gain_product(p, operating_point(p, 2, mixed, 985e6 / p.fref));
    near("design product is the corners' geometric mean", spread.design_product, std::cbrt(plain_product * plain_product * strong_product),
         1e-6 * spread.design_product);

    Parameters searched = p;
    searched.noise.insert({"noise_point", {"3", "0.6", "20"}});
    PumpTable at_search = design_pump_table({searched});
    check("design band from the file's noise point", at_search.design_band == 3);
    near("design product in the noise point's band", at_search.design_product,
         loop_gain_product(p, operating_point(p, 3, at_search.code[3][24 - 13][2], 985e6 / p.fref)), 1e-6 * at_search.design_product);

    Parameters one_band = p;
    one_band.measured = {false, false, true, false, false, false, false, false};
    throws("a file of one band", [&] { design_pump_table({p, one_band}); });
    throws("no file", [] { design_pump_table({}); });
}

void step_response()
{
    Parameters p = read_parameters("tests/cases/model_unit.params");
    double ratio = 24.625;
    int band = 2;
    double v = vctrl_for(p, band, ratio * p.fref);
    int code = design_code({p}, band, ratio);
    FracStep step;
    step.band = band;
    step.icp = code;
    step.c1 = v;
    step.vctrl = v;
    step.phase_error = 2e-9;
    step.frac_before = 40960;
    step.frac_after = 49152;
    step.step_time = 5e-6;
    step.end_time = 10e-6;
    PhaseErrors errors = frac_step(p, step);
    near("first phase error", errors.error.at(0), 2e-9, 1e-13);
    bool slips = false;
    for (std::size_t i = 0; i < errors.error.size(); ++i)
        slips = slips || errors.slip(i);
    check("no slip in a FRAC step", !slips);
    double late = 0;
    for (std::size_t i = errors.error.size() - 32; i < errors.error.size(); ++i)
        late += errors.error[i] / 32;
    check("phase error settles near zero", std::fabs(late) < 100e-12);

    // a swept charge that crosses zero 150 ps late: the loop settles with the divider 150 ps late
    double icp = pump_current(p, code).up;
    p.charge_band = band;
    p.charge_code = code;
    p.charge_vctrl = v;
    p.pump_charge.clear();
    for (double lag : {-3e-9, -2e-9, -1e-9, 0.0, 1e-9, 2e-9, 3e-9})
        p.pump_charge.push_back({lag, icp * (lag - 150e-12)});
    PhaseErrors offset = frac_step(p, step);
    double shifted = 0;
    for (std::size_t i = offset.error.size() - 32; i < offset.error.size(); ++i)
        shifted += offset.error[i] / 32;
    near("static offset from the swept charge", shifted - late, 150e-12, 10e-12);
}

void measurements()
{
    // an exponential from 1% below the target with a 1 us time constant crosses 100 ppm at
    // ln(100) us; the 32-sample mean at 25 ns lags it by about 0.4 us
    std::vector<double> times, frequencies;
    double target = 900e6;
    for (int i = 0; i < 800; ++i) {
        double t = 10e-6 + i * 25e-9;
        times.push_back(t);
        frequencies.push_back(target * (1 - 0.01 * std::exp(-(t - 10e-6) / 1e-6)));
    }
    Settle settle = settling(times, frequencies, target, 10e-6);
    check("exponential settles", settle.settled);
    near("exponential settling time", settle.time, std::log(100.0) * 1e-6 + 0.39e-6, 0.05e-6);
    check("no peak above target", settle.peak < 0);

    // an overshoot of 0.3% then the target: peak read, settled after the overshoot ends
    std::vector<double> overshoot(200, target);
    std::vector<double> overshoot_times;
    for (int i = 0; i < 200; ++i)
        overshoot_times.push_back(i * 25e-9);
    for (int i = 10; i < 40; ++i)
        overshoot[i] = target * 1.003;
    Settle over = settling(overshoot_times, overshoot, target, 0);
    near("overshoot peak", over.peak, 0.003, 1e-9);
    near("overshoot settles once one sample of it is left in the mean", over.time, 69 * 25e-9, 1e-12);

    // a run that ends outside is not settled
    std::vector<double> late = overshoot;
    late.back() = target * 1.05;
    check("late excursion not settled", !settling(overshoot_times, late, target, 0).settled);

    throws("settling with too few samples", [&] { settling({0, 1}, {target, target}, target, 0); });
    throws("settling with unequal lengths", [&] { settling(overshoot_times, frequencies, target, 0); });
    std::vector<double> garbled = overshoot;
    garbled[50] = std::nan("");
    throws("settling with a missing sample", [&] { settling(overshoot_times, garbled, target, 0); });

    // worst values picked in either order
    Range rising, falling;
    for (double value : {0.72, 0.95, 0.81})
        rising.add(value);
    for (double value : {0.81, 0.95, 0.72})
        falling.add(value);
    check("range low in both orders", rising.low == 0.72 && falling.low == 0.72);
    check("range high in both orders", rising.high == 0.95 && falling.high == 0.95);
}

void cold_start()
{
    Parameters p = read_parameters("tests/cases/model_unit.params");
    Simulator simulator(p);
    simulator.loop().preset(0, 0);
    simulator.start(24, 40960);
    // 420 cycles of bias wait and about 2430 of reach calibration come first
    bool locked = simulator.loop().run_until([&](const Loop&) { return simulator.status().locked; }, 4000);
    check("cold start locks at 985 MHz", locked);
    Probe probe = simulator.loop().probe();
    check("searched band reaches 985 MHz", band_reach(p, probe.controls.band).first < 985e6 && band_reach(p, probe.controls.band).second > 985e6);
    check("clk_en with lock", probe.controls.clk_en && probe.controls.cp_en && !probe.controls.force_mid);
    simulator.loop().run_cycles(400);
    near("C1 sets 985 MHz in lock", simulator.loop().frequency_c1(), 985e6, 985e6 * 150e-6);
    check("register reads back INT", simulator.read(reg::int_code) == 24);
    check("locked in STATUS", simulator.read(reg::status) & 1);
}

// The calibration runs at ratio 12, one below the modulator's reach of INT - 1 to INT + 2 from the
// divider's lowest ratio, so a residue left by a dithered or fractional code must not reach it: a
// ratio outside 12 to 31 stops the loop with an error.
void dithered_restart()
{
    Parameters p = read_parameters("tests/cases/model_unit.params");
    Simulator simulator(p);
    simulator.loop().preset(0, 0);
    simulator.start(24, 40960, reg::dither);
    bool locked = simulator.loop().run_until([&](const Loop&) { return simulator.status().locked; }, 4000);
    check("dithered cold start locks", locked);
    simulator.write(reg::ctrl, 0);
    simulator.loop().run_cycles(20);
    check("stopped", !simulator.status().locked && !simulator.loop().probe().controls.pll_en);
    simulator.start(17, 13107, reg::dither);
    locked = simulator.loop().run_until([&](const Loop&) { return simulator.status().locked; }, 4000);
    check("dithered restart from 24.625 to 17.2 locks", locked);
    simulator.loop().run_cycles(400);
    near("C1 at 688 MHz after the restart", simulator.loop().frequency_c1(), 17.2 * p.fref, 17.2 * p.fref * 300e-6);
}

void evaluation()
{
    // the unit loop runs through the typical table, so only the counts and the shape are known
    Parameters p = read_parameters("tests/cases/model_unit.params");
    Evaluation result = evaluate(p);
    // the 5 MHz grid, and each band's vmid frequency less 5 MHz, reach ends and code ends inside the range
    int extras = 0;
    for (int band = 0; band < 8; ++band) {
        auto reach = band_reach(p, band);
        auto codes = band_codes(p, band);
        for (double extra : {ring_frequency(p, band, p.vmid) - 5e6, reach.first, reach.second, codes.first, codes.second})
            extras += extra >= 13.75 * p.fref && extra <= 25 * p.fref;
    }
    check("every search target run from both starts", result.search_targets == 2 * (91 + extras));
    check("no search miss in the unit loop", result.search_misses == 0);
    for (const auto& figure : result.figures())
        check("figure " + figure.name + " finite", std::isfinite(figure.value));
    check("bandwidth ordered", result.bw_min_mhz > 0.3 && result.bw_min_mhz <= result.bw_max_mhz && result.bw_max_mhz < 2);
    check("hops measured", result.hop_settle_us > 1 && result.crossband_hop_us > result.hop_settle_us);
    check("speed measured", result.cycles_per_second > 1000);
    throws("evaluation without its pump table", [&] { evaluate(p, EvaluationOptions{"build/no_such_table.svh"}); });
}

}

int main()
{
    guarded("parameter file", parameter_file);
    guarded("filter", filter);
    guarded("phase", phase);
    guarded("divider", divider);
    guarded("divider hold", divider_hold);
    guarded("force levels", force_levels);
    guarded("pfd and pump", pfd_and_pump);
    guarded("sampled loop", sampled);
    guarded("linearisation", linearisation);
    guarded("pump linearised", pump_linearised);
    guarded("pump table", pump_table);
    guarded("frac step", step_response);
    guarded("measurements", measurements);
    guarded("cold start", cold_start);
    guarded("dithered restart", dithered_restart);
    guarded("evaluation", evaluation);
    std::cout << "test_model: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

#include "noise.hpp"

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <regex>
#include <sstream>

namespace noise {

namespace {

using bench::fixed;
using bench::held;
using bench::includes;
using bench::read_text;
using bench::run_ngspice;
using bench::write_text;

constexpr double pi = 3.14159265358979323846;

// kick transient
constexpr int kicks = 20;
constexpr int rail_kicks = 4;
constexpr int kick_spacing = 6;
constexpr double settle = 25e-9;
constexpr double kick_charge = 2e-15;
constexpr double kick_rise = 2e-12;
constexpr double kick_flat = 6e-12;
constexpr int steps_a_cycle = 100;
constexpr double guess_period = 1 / 985e6;

// noise analyses
constexpr const char* sweep = "dec 3 1e3 1e9";
constexpr const char* sweep_devices = "dec 3 1e3 1e9 1";
constexpr double kicked_node_stages = 3;
constexpr double resistor_offset = 1e-3;

void note(const std::string& text)
{
    bench::note("noise", text);
}

double run(const Setting& setting, const std::string& deck)
{
    double seconds = run_ngspice(setting, deck);
    note(deck + " took " + fixed(seconds, 1) + " CPU seconds");
    return seconds;
}

std::string number(double value)
{
    std::ostringstream text;
    text << std::setprecision(9) << value;
    return text.str();
}

// bias, vtoi, ring and buffer with vctrl held through a noiseless 10 kohm, loaded as the chain is
std::string chain(const Setting& setting, const Point& point, bool ac_input, bool pump = false)
{
    std::ostringstream deck;
    deck << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << bench::reference_source(5e-9, 40e6) << "\n"
         << held("pll_en", true) << held("clk_en", true) << bench::code("band", point.band, 3) << "\n"
         << "vvctrl vctrl_level 0 dc " << fixed(point.vctrl, 5) << (ac_input ? " ac 1" : "") << "\n"
         << "rvctrl vctrl_level vctrl 10k noisy=0\n\n"
         << bench::chain_blocks(setting, !pump);
    return deck.str();
}

// a node held at a level through a noiseless 1 ohm, so that its voltage reads the node's
// short-circuit current
std::string hold(const std::string& name, const std::string& node, double level)
{
    return "vhold_" + name + " hold_" + name + " 0 dc " + number(level) + "\nrsense_" + name + " " + node + " hold_" + name +
           " 1 noisy=0\n";
}

std::vector<std::string> devices(const Setting& setting, const std::string& cell, const std::string& instance)
{
    static const std::regex device(R"(^(x\w+)\s.*\b(sg13_lv_[np]mos)\b)", std::regex::icase);
    std::istringstream lines(read_text(setting.root + "/circuits/" + cell + ".sp"));
    std::string line;
    std::smatch match;
    std::vector<std::string> names;
    while (std::getline(lines, line))
        if (std::regex_search(line, match, device))
            names.push_back("onoise_n." + instance + "." + match[1].str() + ".n" + match[2].str());
    if (names.empty())
        throw Error("no transistor found in circuits/" + cell + ".sp");
    return names;
}

std::string join(const std::vector<std::string>& names)
{
    std::string text;
    for (const auto& name : names)
        text += " " + name;
    return text;
}

// n2 edges are read rather than clk_out's, because its slower edges interpolate well at the time step
double midswing(const measure::Trace& trace, double from)
{
    auto first = std::lower_bound(trace.time.begin(), trace.time.end(), from) - trace.time.begin();
    if (trace.time.size() - std::size_t(first) < 2)
        throw Error("the ring's run ends before it settles");
    auto [low, high] = std::minmax_element(trace.value.begin() + first, trace.value.end());
    if (*high - *low < 0.2)
        throw Error("the ring does not run: n2 swings " + fixed(*high - *low, 3) + " V");
    return 0.5 * (*low + *high);
}

std::vector<double> rising_edges(const measure::Trace& trace, double threshold, double from, const std::string& file)
{
    auto edges = measure::crossings(trace, threshold, measure::Edge::rising, from, trace.time.back());
    if (edges.size() < 3)
        throw Error(file + ": the ring does not run");
    return edges;
}

std::string transient(const Setting& setting, const Point& point, double stop, double step, const std::string& kick,
                      const std::string& name, bool nodes)
{
    std::ostringstream deck;
    deck << "poptile ring " << (kick.empty() ? "unkicked" : "kicked") << " at the " << setting.corner << " corner, band "
         << point.band << " at vctrl " << fixed(point.vctrl, 4) << " V\n"
         << chain(setting, point, false) << kick << "\n"
         << "* a ring at its dc point may never start, so its tap is held low for the operating point\n"
         << ".ic v(ring_out)=0\n\n"
         << ".control\n"
         << "save v(xring.n2)" << (nodes ? " v(ring_out) v(xring.n3) v(vrail)" : "") << "\n"
         << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
         << "wrdata " << name << ".txt v(xring.n2)" << (nodes ? " v(ring_out) v(xring.n3) v(vrail)" : "") << "\n"
         << ".endc\n.end\n";
    return deck.str();
}

Spectrum column(const measure::Trace& trace)
{
    return {trace.time, trace.value};
}

// one onoise column of V/rtHz as a density, scaled
Spectrum density(const Setting& setting, const std::string& file, double scale)
{
    Spectrum spectrum = read_noise_columns(setting.dir + "/" + file, 1).front();
    for (double& value : spectrum.density)
        value *= value * scale;
    return spectrum;
}

}

std::vector<Spectrum> read_noise_columns(const std::string& path, std::size_t columns)
{
    auto traces = measure::read_wrdata(path);
    if (traces.size() != columns)
        throw Error(path + ": " + std::to_string(traces.size()) + " columns where " + std::to_string(columns) + " were written");
    std::vector<Spectrum> spectra;
    for (const auto& trace : traces) {
        if (trace.time.size() < 2 || !std::is_sorted(trace.time.begin(), trace.time.end()) || trace.time.front() <= 0)
            throw Error(path + ": no ascending frequency column");
        for (double value : trace.value)
            if (!(value >= 0))
                throw Error(path + ": a negative noise density");
        spectra.push_back(column(trace));
    }
    for (const auto& spectrum : spectra)
        if (spectrum.frequency != spectra.front().frequency)
            throw Error(path + ": the columns have different frequencies");
    return spectra;
}

std::vector<double> kick_shifts(const std::vector<double>& free_edges, const std::vector<double>& kicked_edges,
                                const std::vector<double>& kick_times)
{
    if (free_edges.size() < 3 || kicked_edges.size() != free_edges.size())
        throw Error("kick_shifts: the kicked run has " + std::to_string(kicked_edges.size()) + " edges against " +
                    std::to_string(free_edges.size()));
    if (kick_times.empty() || !std::is_sorted(kick_times.begin(), kick_times.end()))
        throw Error("kick_shifts: no kicks, or kicks out of order");
    double period = (free_edges.back() - free_edges.front()) / double(free_edges.size() - 1);
    for (std::size_t i = 0; i < free_edges.size(); ++i)
        if (std::fabs(kicked_edges[i] - free_edges[i]) > period / 4)
            throw Error("kick_shifts: edge " + std::to_string(i) + " moved by more than a quarter period");

    // displacement on the last edge before a time
    auto before = [&](double time) {
        auto found = std::lower_bound(free_edges.begin(), free_edges.end(), time);
        if (found == free_edges.begin())
            throw Error("kick_shifts: a kick before the first edge");
        std::size_t i = std::size_t(found - free_edges.begin()) - 1;
        return kicked_edges[i] - free_edges[i];
    };

    if (kick_times.back() >= free_edges.back() - 2 * period)
        throw Error("kick_shifts: the run ends too soon after the last kick");
    std::vector<double> shifts;
    for (std::size_t k = 0; k < kick_times.size(); ++k) {
        double next = k + 1 < kick_times.size() ? kick_times[k + 1] : free_edges.back() + period / 2;
        shifts.push_back(before(next) - before(kick_times[k]));
    }
    return shifts;
}

std::vector<double> waveform_shifts(const measure::Trace& free, const measure::Trace& kicked,
                                    const std::vector<double>& kick_times, double settle)
{
    double threshold = midswing(free, settle);
    std::vector<double> free_edges = rising_edges(free, threshold, settle, "unkicked run");
    std::vector<double> kicked_edges = rising_edges(kicked, threshold, settle, "kicked run");
    if (kicked_edges.size() > free_edges.size())
        throw Error("waveform_shifts: the kicked run has more edges than the unkicked run");
    free_edges.resize(kicked_edges.size());
    return kick_shifts(free_edges, kicked_edges, kick_times);
}

double cycle_phase(const std::vector<double>& free_edges, double time)
{
    auto found = std::upper_bound(free_edges.begin(), free_edges.end(), time);
    if (found == free_edges.begin() || found == free_edges.end())
        throw Error("cycle_phase: time outside the run's edges");
    double start = *(found - 1), end = *found;
    return (time - start) / (end - start);
}

Spectrum ring_phase_noise(const std::vector<Isf>& isf, const std::vector<NodeNoise>& cycle, double carrier,
                          const std::vector<double>& offsets)
{
    if (isf.empty() || cycle.empty() || offsets.empty() || !(carrier > 0))
        throw Error("ring_phase_noise: no isf, no cycle noise, no offsets or no carrier");

    // isf at a phase, periodic and linear between the kicks
    auto sensitivity = [](const Isf& node, double phase) {
        std::size_t n = node.phase.size();
        for (std::size_t i = 0; i < n; ++i) {
            double a = node.phase[i], b = node.phase[(i + 1) % n] + (i + 1 == n ? 1.0 : 0.0);
            double p = phase < a ? phase + 1 : phase;
            if (p >= a && p <= b)
                return node.shift[i] + (node.shift[(i + 1) % n] - node.shift[i]) * (p - a) / (b - a);
        }
        throw Error("ring_phase_noise: isf phases not ascending within one cycle");
    };

    auto find = [&](const std::string& name) -> const Isf& {
        for (const Isf& node : isf)
            if (node.node == name) {
                if (node.phase.size() < 4 || node.phase.size() != node.shift.size() ||
                    !std::is_sorted(node.phase.begin(), node.phase.end()) || node.phase.front() < 0 || node.phase.back() >= 1)
                    throw Error("ring_phase_noise: isf of " + name + " is not a cycle of at least four points");
                return node;
            }
        throw Error("ring_phase_noise: no isf for node " + name);
    };

    std::vector<std::string> nodes;
    for (const NodeNoise& point : cycle)
        if (std::find(nodes.begin(), nodes.end(), point.node) == nodes.end())
            nodes.push_back(point.node);

    Spectrum result;
    for (double f : offsets) {
        double timing = 0;
        for (const std::string& name : nodes) {
            const Isf& node = find(name);
            std::vector<const NodeNoise*> points;
            for (const NodeNoise& point : cycle)
                if (point.node == name)
                    points.push_back(&point);
            std::size_t count = points.front()->device.size();

            // device by device, white through mean(h^2 S), flicker through mean(h sqrt(S))^2
            for (std::size_t d = 0; d < count; ++d) {
                double white = 0, flicker = 0;
                for (const NodeNoise* point : points) {
                    if (point->device.size() != count || point->current.size() != count || point->source.size() != count)
                        throw Error("ring_phase_noise: the cycle points list different devices");
                    const Spectrum& s = point->current[d];
                    double h = sensitivity(node, point->phase);
                    if (!point->source[d].empty())
                        h -= sensitivity(find(point->source[d]), point->phase);
                    double floor = s.density.back();
                    double at = measure::value_at(measure::Trace{s.frequency, s.density}, f);
                    white += h * h * floor;
                    flicker += h * std::sqrt(std::max(0.0, at - floor));
                }
                white /= double(points.size());
                flicker /= double(points.size());
                timing += white + flicker * flicker;
            }
        }
        timing /= std::pow(2 * pi * f, 2);
        result.frequency.push_back(f);
        result.density.push_back(std::pow(2 * pi * carrier, 2) * timing);
    }
    return result;
}

Measurement measure(const Setting& setting, const Point& point)
{
    Measurement result;
    result.point = point;

    // unkicked run, with the ring's nodes for the bias points
    double step = guess_period / steps_a_cycle;
    double stop = settle + ((kicks + rail_kicks) * kick_spacing + 12) * guess_period * 1.02;
    write_text(setting.dir + "/noise_free.sp", transient(setting, point, stop, step, "", "noise_free", true));
    result.cpu_seconds += run(setting, "noise_free");
    auto free_traces = measure::read_wrdata(setting.dir + "/noise_free.txt");
    if (free_traces.size() != 4)
        throw Error("noise_free.txt: four columns expected");
    double threshold = midswing(free_traces[0], settle);
    std::vector<double> free_edges = rising_edges(free_traces[0], threshold, settle, "noise_free.txt");
    result.period = (free_edges.back() - free_edges.front()) / double(free_edges.size() - 1);
    result.carrier = 1 / result.period;
    if (free_edges.size() < std::size_t((kicks + rail_kicks) * kick_spacing + 4))
        throw Error("noise_free: " + std::to_string(free_edges.size()) + " cycles are too few for the kicks");
    note("ring at " + fixed(result.carrier / 1e6, 2) + " MHz, band " + std::to_string(point.band) + ", vctrl " +
         fixed(point.vctrl, 4) + " V");

    // kicks into n2 at spread phases, then into the rail, one every kick_spacing cycles
    std::vector<double> kick_times, phases;
    std::ostringstream node_pwl, rail_pwl;
    double current = kick_charge / (kick_flat + kick_rise);
    node_pwl << "ikick_n2 0 xring.n2 pwl(0 0";
    rail_pwl << "ikick_rail 0 vrail pwl(0 0";
    for (int k = 0; k < kicks + rail_kicks; ++k) {
        std::size_t e = std::size_t(1 + k * kick_spacing);
        double phase = k < kicks ? double(k) / kicks : (k - kicks + 0.5) / rail_kicks;
        double t = free_edges[e] + phase * (free_edges[e + 1] - free_edges[e]);
        kick_times.push_back(t);
        phases.push_back(phase);
        (k < kicks ? node_pwl : rail_pwl) << "\n+ " << number(t) << " 0 " << number(t + kick_rise) << " " << number(current) << " "
                                          << number(t + kick_rise + kick_flat) << " " << number(current) << " "
                                          << number(t + 2 * kick_rise + kick_flat) << " 0";
    }
    node_pwl << ")\n";
    rail_pwl << ")\n";
    double kicked_stop = kick_times.back() + (kick_spacing + 2) * result.period;
    if (kicked_stop > free_edges.back())
        throw Error("noise: the unkicked run is shorter than the kicks need");
    write_text(setting.dir + "/noise_kicked.sp",
               transient(setting, point, kicked_stop, step, node_pwl.str() + rail_pwl.str(), "noise_kicked", false));
    result.cpu_seconds += run(setting, "noise_kicked");
    std::vector<double> shifts =
        waveform_shifts(free_traces[0], measure::read_wrdata(setting.dir + "/noise_kicked.txt").at(0), kick_times, settle);

    Isf node_isf{"n2", {}, {}}, rail_isf{"rail", {}, {}};
    for (int k = 0; k < kicks + rail_kicks; ++k) {
        Isf& isf = k < kicks ? node_isf : rail_isf;
        isf.phase.push_back(phases[std::size_t(k)]);
        isf.shift.push_back(shifts[std::size_t(k)] / kick_charge);
    }
    result.isf = {node_isf, rail_isf};
    phases.resize(kicks);

    // bias points at the kicks' phases, in the cycle after the last kick's run
    std::size_t reference = free_edges.size() - 3;
    std::vector<std::vector<double>> levels;
    for (double phase : phases) {
        double t = free_edges[reference] + phase * (free_edges[reference + 1] - free_edges[reference]);
        levels.push_back({measure::value_at(free_traces[1], t), measure::value_at(free_traces[0], t),
                          measure::value_at(free_traces[2], t), measure::value_at(free_traces[3], t)});
    }

    // noise at n2 at each bias point, every node and the rail held
    std::vector<std::string> ring_devices = devices(setting, "ring", "xring");
    std::ostringstream deck;
    deck << "poptile ring noise across its cycle at the " << setting.corner << " corner\n"
         << chain(setting, point, true) << hold("out", "ring_out", levels[0][0]) << hold("n2", "xring.n2", levels[0][1])
         << hold("n3", "xring.n3", levels[0][2]) << hold("rail", "vrail", levels[0][3]) << "\n.control\n";
    for (std::size_t m = 0; m < levels.size(); ++m) {
        deck << "alter vhold_out dc=" << number(levels[m][0]) << "\nalter vhold_n2 dc=" << number(levels[m][1])
             << "\nalter vhold_n3 dc=" << number(levels[m][2]) << "\nalter vhold_rail dc=" << number(levels[m][3]) << "\n"
             << "noise v(xring.n2,hold_n2) vvctrl " << sweep_devices << "\n"
             << "setplot noise1\n"
             << "wrdata noise_cycle_" << m << ".txt" << join(ring_devices) << "\n"
             << "destroy all\n";
    }
    deck << ".endc\n.end\n";
    write_text(setting.dir + "/noise_cycle.sp", deck.str());
    result.cpu_seconds += run(setting, "noise_cycle");
    for (std::size_t m = 0; m < levels.size(); ++m) {
        auto spectra = read_noise_columns(setting.dir + "/noise_cycle_" + std::to_string(m) + ".txt", ring_devices.size());
        NodeNoise point_noise{"n2", phases[m], ring_devices, {}, {}};
        for (const auto& name : ring_devices)
            point_noise.source.push_back(std::regex_search(name, std::regex(R"(\.xp\d\.)")) ? "rail" : "");
        for (auto& spectrum : spectra) {
            for (double& value : spectrum.density)
                value *= value;
            point_noise.current.push_back(spectrum);
        }
        result.cycle.push_back(point_noise);
    }

    // the three stages are alike, so each node adds what n2 adds
    std::vector<double> offsets(result.cycle.front().current.front().frequency);
    offsets.pop_back();
    result.ring = ring_phase_noise(result.isf, result.cycle, result.carrier, offsets);
    for (double& value : result.ring.density)
        value *= kicked_node_stages;

    // feed: bias, vtoi and the ring's current source, with the ring's nodes at their cycle means
    double means[4] = {0, 0, 0, 0};
    for (const auto& level : levels)
        for (int i = 0; i < 4; ++i)
            means[i] += level[i] / double(levels.size());
    std::vector<std::string> stage_devices;
    for (const auto& name : ring_devices)
        if (std::regex_search(name, std::regex(R"(\.x(p|n|s)\d)")))
            stage_devices.push_back(name);
    deck.str("");
    deck << "poptile ring feed noise at the " << setting.corner << " corner\n"
         << chain(setting, point, true) << hold("out", "ring_out", means[0]) << hold("n2", "xring.n2", means[1])
         << hold("n3", "xring.n3", means[2]) << hold("rail", "vrail", means[3]) << "\n.control\n"
         << "noise v(vrail,hold_rail) vvctrl " << sweep_devices << "\nsetplot noise1\n"
         << "wrdata noise_feed.txt onoise_spectrum inoise_spectrum" << join(stage_devices) << "\n.endc\n.end\n";
    write_text(setting.dir + "/noise_feed.sp", deck.str());
    result.cpu_seconds += run(setting, "noise_feed");
    {
        auto spectra = read_noise_columns(setting.dir + "/noise_feed.txt", stage_devices.size() + 2);
        result.vctrl_referred.frequency = spectra[0].frequency;
        for (std::size_t i = 0; i < spectra[0].frequency.size(); ++i) {
            double total = std::pow(spectra[0].density[i], 2), stages = 0;
            for (std::size_t d = 2; d < spectra.size(); ++d)
                stages += std::pow(spectra[d].density[i], 2);
            double gain = spectra[0].density[i] / spectra[1].density[i];
            result.vctrl_referred.density.push_back(std::max(0.0, total - stages) / (gain * gain));
        }
    }

    // pump at the code with the bias in the deck, output held at vctrl: both branches on, then
    // each alone, and the up current it ran at
    std::string vdd = number(setting.vdd);
    deck.str("");
    deck << "poptile pump noise at the " << setting.corner << " corner, code " << point.pump_code << "\n"
         << chain(setting, point, true, true) << hold("out", "ring_out", means[0]) << hold("n2", "xring.n2", means[1])
         << hold("n3", "xring.n3", means[2])
         << held("cp_en", true) << held("up", true) << held("upb", false) << held("dn", true) << held("dnb", false)
         << bench::code("icp", point.pump_code, 7)
         << "xcp vdd 0 up upb dn dnb cp_en icpref icp0 icp1 icp2 icp3 icp4 icp5 icp6 pump_out pll_en cp\n"
         << hold("pump", "pump_out", point.vctrl) << "\n.control\n"
         << "noise v(pump_out,hold_pump) vvctrl " << sweep << "\nsetplot noise1\nwrdata noise_pump_both.txt onoise_spectrum\ndestroy all\n"
         << "alter vdn dc=0\nalter vdnb dc=" << vdd << "\n"
         << "noise v(pump_out,hold_pump) vvctrl " << sweep << "\nsetplot noise1\nwrdata noise_pump_up.txt onoise_spectrum\ndestroy all\n"
         << "alter vdn dc=" << vdd << "\nalter vdnb dc=0\nalter vup dc=0\nalter vupb dc=" << vdd << "\n"
         << "noise v(pump_out,hold_pump) vvctrl " << sweep << "\nsetplot noise1\nwrdata noise_pump_down.txt onoise_spectrum\ndestroy all\n"
         << "alter vdn dc=0\nalter vdnb dc=" << vdd << "\nalter vup dc=" << vdd << "\nalter vupb dc=0\nop\n"
         << "let up_current = i(vhold_pump)\necho \"up_current $&up_current\" > noise_pump_current.txt\n.endc\n.end\n";
    write_text(setting.dir + "/noise_pump.sp", deck.str());
    result.cpu_seconds += run(setting, "noise_pump");
    result.pump = density(setting, "noise_pump_both.txt", 1);
    {
        Spectrum up = density(setting, "noise_pump_up.txt", 1);
        Spectrum down = density(setting, "noise_pump_down.txt", 1);
        if (up.frequency != down.frequency || up.density == down.density || up.density == result.pump.density)
            throw Error("noise_pump: the single-branch runs did not run apart");
        result.pump_single = up;
        for (std::size_t i = 0; i < up.density.size(); ++i)
            result.pump_single.density[i] = 0.5 * (up.density[i] + down.density[i]);
    }
    {
        std::istringstream text(read_text(setting.dir + "/noise_pump_current.txt"));
        std::string key;
        double value = 0;
        if (!(text >> key >> value) || key != "up_current" || value == 0)
            throw Error("noise_pump_current.txt: no up current");
        result.pump_current = std::fabs(value);
    }

    // filter resistor: c1 and vctrl held, 1 mV apart, so the sense reads the resistor's current
    deck.str("");
    deck << "poptile filter resistor noise at the " << setting.corner << " corner\n"
         << includes(setting, false) << "\nvsupply vdd 0 {vdd}\n" << held("force_mid", false) << held("force_low", false)
         << held("force_high", false) << "xfilter vdd 0 filter_v force_mid force_low force_high filter\n"
         << hold("v", "filter_v", point.vctrl + resistor_offset)
         << "vhold_c1 hold_c1 0 dc " << number(point.vctrl) << " ac 1\nrsense_c1 xfilter.c1 hold_c1 1 noisy=0\n\n.control\n"
         << "noise v(filter_v,hold_v) vhold_c1 " << sweep << "\nsetplot noise1\n"
         << "wrdata noise_filter.txt onoise_spectrum\nop\n"
         << "let resistor_current = i(vhold_v)\necho \"resistor_current $&resistor_current\" > noise_filter_current.txt\n.endc\n.end\n";
    write_text(setting.dir + "/noise_filter.sp", deck.str());
    result.cpu_seconds += run(setting, "noise_filter");
    {
        std::istringstream text(read_text(setting.dir + "/noise_filter_current.txt"));
        std::string key;
        double value = 0;
        if (!(text >> key >> value) || key != "resistor_current" || value == 0)
            throw Error("noise_filter_current.txt: no resistor current");
        double resistance = resistor_offset / std::fabs(value);
        result.filter_r = density(setting, "noise_filter.txt", resistance * resistance);
    }

    note("ran in " + fixed(result.cpu_seconds / 60, 2) + " CPU minutes");
    return result;
}

std::string parameter_lines(const Measurement& m)
{
    auto pairs = [](const std::string& key, const Spectrum& spectrum) {
        std::ostringstream line;
        line << key;
        for (std::size_t i = 0; i < spectrum.frequency.size(); ++i)
            line << " " << number(spectrum.frequency[i]) << " " << number(spectrum.density[i]);
        return line.str() + "\n";
    };
    std::ostringstream text;
    text << "# noise estimates from simulated sensitivities and device noise (ngspice has no periodic noise analysis)\n"
         << "noise_carrier " << number(m.carrier) << "\n"
         << "noise_point " << m.point.band << " " << number(m.point.vctrl) << " " << m.point.pump_code << "\n"
         << pairs("noise_ring", m.ring) << pairs("noise_pump", m.pump) << pairs("noise_pump_single", m.pump_single)
         << "noise_pump_current " << number(m.pump_current) << "\n" << pairs("noise_filter_r", m.filter_r)
         << pairs("noise_vctrl", m.vctrl_referred);
    for (const Isf& isf : m.isf) {
        text << "noise_isf " << isf.node;
        for (std::size_t i = 0; i < isf.phase.size(); ++i)
            text << " " << number(isf.phase[i]) << " " << number(isf.shift[i]);
        text << "\n";
    }
    return text.str();
}

}

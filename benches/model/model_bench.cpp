#include "jitter.hpp"
#include "measure.hpp"
#include "model.hpp"
#include "noise.hpp"
#include "readings.hpp"
#include "spice.hpp"

#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iomanip>
#include <iostream>
#include <iterator>
#include <limits>
#include <optional>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace {

using measure::Error;
using measure::Trace;
using bench::Setting;
using bench::fixed;
using bench::held;
using bench::includes;
using bench::read_text;
using bench::run_ngspice;
using bench::write_text;

constexpr double fref = 40e6;
constexpr double operating_frequency = 985e6;

// the jitter row's corner, and its noise point as the logic searches it
constexpr const char* jitter_corner = "slow";
constexpr int noise_integer = 24;
constexpr int noise_frac = 40960;
constexpr long search_cycles = 4000;

// tuning runs
constexpr int tune_points = 5;
constexpr double tune_time = 32e-9;
constexpr double tune_settle = 14e-9;
constexpr double tune_first_step = 20e-12;
// The vtoi's filtered bias line holds a slow tail, but from 14 ns every band's frequency at typ lies
// within 0.1% of its value from 20 to 38 ns; the check catches a chain that has not started.
constexpr double tune_settle_tolerance = 5e-3;

// pump run
constexpr double clock_delay = 5e-9;
constexpr double clock_edge = 100e-12;
constexpr int settle_cycles = 280;
// from the first run's end state the bias moves to the sweep's vctrl, rail and code within 0.02% in 100 cycles
constexpr int resettle_cycles = 120;
// runs of resettle_cycles more where a run ends unsettled
constexpr int settle_extensions = 3;
constexpr int measured_cycles = 4;
constexpr int pump_codes[] = {8, 16, 32, 64, 127};
constexpr int check_code = 32;
constexpr double icpref_settle_tolerance = 5e-3;
// Pump sweeps, each started from the bias's settled state and held at zero lag while the pump
// settles. The fine sweep climbs through zero lag, where the loop sits, one reference period a lag
// after its first, because a 10 ps step moved the next period's charge by at most 0.03 fC. The
// coarse sweep takes the lags beyond, each held for three periods. The first period after a jump
// is dropped.
constexpr int sweep_settle = 4;
constexpr double fine_step = 10e-12;
constexpr int fine_steps = 10;
constexpr double coarse_lags[] = {0.25e-9, -0.25e-9, 0.5e-9, -0.5e-9, 0.75e-9, -0.75e-9, 1e-9, -1e-9, 2e-9, -2e-9, 3e-9, -3e-9};
constexpr int coarse_hold = 3;
// Halving the fine sweep's reltol moved no charge by 0.1 fC at slow. The coarse sweep's holds within
// 0.7 fC, where ngspice's default of 1e-3 had read the charge at 1 ns of lag 36% high.
constexpr double fine_reltol = 2.5e-5;
constexpr double coarse_reltol = 1e-4;
constexpr double rail_resistance = 2e3;
constexpr double pfd_time = 60e-9;
constexpr double pfd_from = 20e-9;

// filter runs
// A third of a decade under the zero. Lower down the force switches' off leakage bends 1/G, which
// departed 12.7% from the series branch at 30 kHz with fast devices at 125 C.
constexpr double ac_low = 100e3;
constexpr double ac_high = 10e6;
constexpr double ac_split = 3e6;
constexpr double fit_tolerance = 0.02;
constexpr double force_time = 8e-6;

// feed run
// The ring follows a vctrl step through the pole of the filtered current into its master, about
// 15 ns. The step comes after the ring has started, and the run lasts eight poles beyond it, so the
// last two windows agree within a hundredth of the step.
constexpr double feed_step = 50e-3;
constexpr double feed_step_time = 40e-9;
constexpr double feed_window = 20e-9;
constexpr double feed_time = 160e-9;
// a 50 ps step read the pole 5% short of the 25 ps step's, and 10 ps moved it 0.2%
constexpr double feed_max_step = 25e-12;

// divider run
constexpr int divider_p = 6;
constexpr int divider_s = 0;
constexpr double divider_release = 10e-9;
constexpr int divider_periods = 2;
constexpr double divider_spread = 5e-12;

void note(const std::string& text)
{
    bench::note("model_bench", text);
}

double tune_vctrl(const Setting& setting, int point)
{
    double low = bench::window_low(setting.vdd), high = bench::window_high(setting.vdd);
    return low + (high - low) * point / (tune_points - 1);
}

std::string tune_name(int band, int point)
{
    return "tune_b" + std::to_string(band) + "_p" + std::to_string(point) + ".txt";
}

std::string wire_load(const Setting& setting, const std::string& net)
{
    static const std::regex load(R"(^cw_\w+\s+(\w+)\s+vss\s+(\S+))", std::regex::icase);
    std::istringstream lines(read_text(setting.root + "/circuits/poptile.sp"));
    std::string line;
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_search(line, match, load) && match[1].str() == net)
            return match[2].str();
    throw Error("circuits/poptile.sp has no wire load on " + net);
}

// a level or clock driven through a real source impedance
std::string driven(const std::string& node, const std::string& source)
{
    return "v" + node + " " + node + "_level 0 " + source + "\nr" + node + " " + node + "_level " + node + " 1k\n";
}

// filter: admittance, forced level and force settling

struct FilterReading {
    readings::Filter filter;
    double vmid;
    double force_tau;
};

FilterReading measure_filter(const Setting& setting, double& cpu, bool run)
{
    std::string vctrl_load = wire_load(setting, "vctrl"), vdd = fixed(setting.vdd, 4);
    std::ostringstream deck;
    deck << "poptile filter at the " << setting.corner << " corner: admittance, forced level and force settling\n"
         << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\n\n"
         << "* admittance with the force off\n"
         << "vac vctrl_ac 0 dc {vdd/2} ac 1\n"
         << "xac vdd 0 vctrl_ac force_off force_off force_off filter\n"
         << held("force_off", false) << "cw_vctrl_ac vctrl_ac 0 " << vctrl_load << "\n\n"
         << "* forced level\n"
         << "xmid vdd 0 vctrl_mid force_on force_off force_off filter\n"
         << held("force_on", true) << "cw_vctrl_mid vctrl_mid 0 " << vctrl_load << "\n\n"
         << "* settling from either rail\n"
         << "xdown vdd 0 vctrl_down force_on force_off force_off filter\ncw_vctrl_down vctrl_down 0 " << vctrl_load << "\n"
         << "xup vdd 0 vctrl_up force_on force_off force_off filter\ncw_vctrl_up vctrl_up 0 " << vctrl_load << "\n"
         << ".ic v(vctrl_down)=" << vdd << " v(xdown.c1)=" << vdd << " v(vctrl_up)=0 v(xup.c1)=0\n\n"
         << ".control\n"
         << "op\n"
         << "let vmid = v(vctrl_mid)\n"
         << "let c1mid = v(xmid.c1)\n"
         << "echo $&vmid $&c1mid > filter_op.txt\n"
         << "alter vac dc = $&vmid\n"
         << "ac dec 20 1k 100meg\n"
         << "let admittance = -i(vac)\n"
         << "let conductance = real(admittance)\n"
         << "let susceptance = imag(admittance)\n"
         << "wrdata filter_ac.txt conductance susceptance\n"
         << "tran 2n " << force_time << " 0 5n\n"
         << "wrdata filter_force.txt v(xdown.c1) v(xup.c1)\n"
         << ".endc\n.end\n";
    write_text(setting.dir + "/filter.sp", deck.str());
    if (!run)
        return FilterReading{};
    cpu += run_ngspice(setting, "filter");

    std::istringstream op(read_text(setting.dir + "/filter_op.txt"));
    double vmid = 0, c1mid = 0;
    if (!(op >> vmid >> c1mid) || !(vmid > 0 && vmid < setting.vdd))
        throw Error(setting.dir + "/filter_op.txt: no forced level");
    if (std::fabs(vmid - c1mid) > 1e-3)
        throw Error("the forced vctrl (" + fixed(vmid, 4) + " V) and C1 node (" + fixed(c1mid, 4) + " V) differ");

    std::vector<Trace> ac = measure::read_wrdata(setting.dir + "/filter_ac.txt");
    if (ac.size() != 2)
        throw Error(setting.dir + "/filter_ac.txt: " + std::to_string(ac.size()) + " vectors, expected 2");
    readings::Filter filter = readings::fit_filter(ac[0], ac[1], ac_low, ac_high, ac_split);
    if (filter.worst_residual > fit_tolerance)
        throw Error("the filter's admittance departs " + fixed(100 * filter.worst_residual, 1) + "% from R in series with C1");

    std::vector<Trace> force = measure::read_wrdata(setting.dir + "/filter_force.txt");
    if (force.size() != 2)
        throw Error(setting.dir + "/filter_force.txt: " + std::to_string(force.size()) + " vectors, expected 2");
    double tau = std::max(readings::settling_time_constant(force[0], c1mid), readings::settling_time_constant(force[1], c1mid));
    note("filter R " + fixed(filter.r, 0) + " ohm, C1 " + fixed(filter.c1 * 1e12, 2) + " pF, C2 " + fixed(filter.c2 * 1e12, 3)
         + " pF, vmid " + fixed(vmid, 4) + " V, force time constant " + fixed(tau * 1e9, 1) + " ns");
    return FilterReading{filter, vmid, tau};
}

// With source stepping the typical tuning deck took 4.7 CPU minutes, with dynamic gmin stepping 6.0,
// but with slow or typical devices at -40 C source stepping finds no point at some bands and levels,
// and ngspice then falls to a transient that ran for minutes. Ops of the same circuit at the points
// given, with that transient cut to 10 ns, tell which to take.
std::string stepping(const Setting& setting, const std::string& name, const std::string& circuit, const std::vector<std::string>& points,
                     double& cpu, bool run)
{
    const std::string source = ".options noopiter gminsteps=0\n";
    if (!run)
        return source;
    std::string control = ".control\noptran 0 0 1 1n 10n 0\n";
    for (const std::string& point : points)
        control += point + "op\n";
    write_text(setting.dir + "/" + name + ".sp", circuit + source + "\n" + control + "echo probe_done\n.endc\n.end\n");
    cpu += run_ngspice(setting, name, false);
    if (!readings::source_stepping_failed(read_text(setting.dir + "/" + name + ".log"), name + ".log"))
        return source;
    note(name + ": source stepping finds no operating point, so the run takes dynamic gmin stepping");
    return ".options noopiter gminsteps=1\n";
}

// tuning curves through the whole oscillator chain, in one ngspice run

std::vector<readings::Band> measure_tuning(const Setting& setting, const std::vector<int>& bands_measured, double& cpu, bool run)
{
    // After source stepping the ring starts from another point than after gmin stepping: at typ its
    // edges came 1.6 ns earlier and the frequency read from 14 ns moved 9 ppm, and at slow single edges
    // of the slowest bands had moved by up to 10 ps, up to 0.08% on five or six periods.
    std::ostringstream circuit;
    circuit << "poptile tuning curves at the " << setting.corner << " corner\n"
         << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << bench::reference_source(clock_delay, fref) << "\n"
         << held("pll_en", true) << held("clk_en", true)
         << driven("band0", "dc 0") << driven("band1", "dc 0") << driven("band2", "dc 0") << "\n"
         << "vvctrl vctrl_level 0 dc {vdd/2}\nrvctrl vctrl_level vctrl 10k\n\n"
         << bench::chain_blocks(setting, true)
         << "* a ring at its dc point may never start, so its tap is held low for the operating point\n"
         << ".ic v(ring_out)=0\n";
    // the first and last bands measured at every tuning point
    if (bands_measured.empty())
        throw Error("tuning: no band to measure");
    std::vector<std::string> probe_points;
    std::vector<int> probe_bands{bands_measured.front()};
    if (bands_measured.back() != bands_measured.front())
        probe_bands.push_back(bands_measured.back());
    for (int band : probe_bands)
        for (int point = 0; point < tune_points; ++point) {
            std::string alter;
            for (int bit = 0; bit < 3; ++bit)
                alter += "alter vband" + std::to_string(bit) + " dc = " + ((band >> bit) & 1 ? fixed(setting.vdd, 4) : "0") + "\n";
            probe_points.push_back(alter + "alter vvctrl dc = " + fixed(tune_vctrl(setting, point), 5) + "\n");
        }
    std::ostringstream deck;
    deck << circuit.str() << stepping(setting, "tune_probe", circuit.str(), probe_points, cpu, run) << "\n"
         << ".control\nsave v(clk_out) v(vrail)\n"
         << "* Each run's step is a fortieth of the period of the run before it, the band's point below\n"
         << "* or, at the window bottom, the faster band's. Its own measures only set the step.\n"
         << "setplot const\nlet step = " << tune_first_step << "\nlet band_step = step\nlet ta = 0\nlet tb = 0\n";
    for (int band : bands_measured)
        for (int point = 0; point < tune_points; ++point) {
            if (point == 0) {
                deck << "let step = band_step\n";
                for (int bit = 0; bit < 3; ++bit)
                    deck << "alter vband" << bit << " dc = " << ((band >> bit) & 1 ? fixed(setting.vdd, 4) : "0") << "\n";
            }
            deck << "alter vvctrl dc = " << fixed(tune_vctrl(setting, point), 5) << "\n"
                 << "tran 10p " << tune_time << " 0 $&step\n"
                 << "wrdata " << tune_name(band, point) << " v(clk_out) v(vrail)\n"
                 << "meas tran ta when v(clk_out)=" << fixed(setting.vdd / 2, 4) << " rise=1 td=" << tune_settle << " > /dev/null\n"
                 << "meas tran tb when v(clk_out)=" << fixed(setting.vdd / 2, 4) << " rise=3 td=" << tune_settle << " > /dev/null\n"
                 << "let step = (tb - ta) / 80\n";
            if (point == 0)
                deck << "let band_step = step\n";
            deck << "destroy all\n";
        }
    deck << ".endc\n.end\n";
    write_text(setting.dir + "/tune.sp", deck.str());
    if (!run)
        return {};
    for (int band : bands_measured)
        for (int point = 0; point < tune_points; ++point)
            std::remove((setting.dir + "/" + tune_name(band, point)).c_str());
    cpu += run_ngspice(setting, "tune");

    std::vector<readings::Band> bands;
    for (int band : bands_measured) {
        readings::Band curve{band, {}};
        for (int point = 0; point < tune_points; ++point) {
            std::vector<Trace> traces = measure::read_wrdata(setting.dir + "/" + tune_name(band, point));
            if (traces.size() != 2)
                throw Error(tune_name(band, point) + ": " + std::to_string(traces.size()) + " vectors, expected 2");
            curve.points.push_back(readings::tune_point(tune_vctrl(setting, point), traces[0], traces[1], setting.vdd / 2, tune_settle,
                                                        traces[0].time.back(), tune_settle_tolerance));
        }
        std::string text;
        for (const readings::TunePoint& point : curve.points)
            text += " " + fixed(point.frequency / 1e6, 1);
        note("band " + std::to_string(band) + " MHz:" + text);
        bands.push_back(curve);
    }
    return bands;
}

// the ring's frequency against a vctrl step through the whole chain, at the band and vctrl given
double measure_feed(const Setting& setting, int band, double vctrl, double& cpu, bool run)
{
    double from = vctrl - feed_step / 2, to = vctrl + feed_step / 2;
    std::ostringstream circuit;
    circuit << "poptile feed step at the " << setting.corner << " corner, band " << band << " at vctrl " << fixed(vctrl, 4) << " V\n"
         << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << bench::reference_source(clock_delay, fref) << "\n"
         << held("pll_en", true) << held("clk_en", true);
    for (int bit = 0; bit < 3; ++bit)
        circuit << driven("band" + std::to_string(bit), std::string("dc ") + ((band >> bit) & 1 ? fixed(setting.vdd, 4) : "0"));
    circuit << "\nvvctrl vctrl_level 0 pwl(0 " << fixed(from, 5) << " " << feed_step_time << " " << fixed(from, 5) << " "
         << feed_step_time + clock_edge << " " << fixed(to, 5) << ")\nrvctrl vctrl_level vctrl 10k\n\n"
         << bench::chain_blocks(setting, true)
         << "* a ring at its dc point may never start, so its tap is held low for the operating point\n"
         << ".ic v(ring_out)=0\n";
    std::ostringstream deck;
    deck << circuit.str() << stepping(setting, "feed_probe", circuit.str(), {""}, cpu, run) << "\n"
         << ".control\nsave v(clk_out) v(vctrl)\n"
         << "tran " << feed_max_step << " " << feed_time << " 0 " << feed_max_step << "\n"
         << "wrdata feed.txt v(clk_out) v(vctrl)\n"
         << ".endc\n.end\n";
    write_text(setting.dir + "/feed.sp", deck.str());
    if (!run)
        return 0;
    std::remove((setting.dir + "/feed.txt").c_str());
    cpu += run_ngspice(setting, "feed");

    std::vector<Trace> traces = measure::read_wrdata(setting.dir + "/feed.txt");
    if (traces.size() != 2)
        throw Error("feed.txt: " + std::to_string(traces.size()) + " vectors, expected 2");
    readings::FeedLag lag = readings::feed_lag(traces[0], traces[1], setting.vdd / 2, feed_step_time, feed_window);
    note("feed: band " + std::to_string(band) + " from " + fixed(lag.frequency_before / 1e6, 2) + " to " + fixed(lag.frequency_after / 1e6, 2)
         + " MHz for " + fixed(feed_step * 1e3, 0) + " mV, vctrl's own lag " + fixed(lag.vctrl_lag * 1e9, 2) + " ns, pole "
         + fixed(lag.tau * 1e9, 2) + " ns");
    return lag.tau;
}

// bias, pump and filter as in the loop, vctrl held at vmid and the rail from the tuning runs
std::string pump_circuit(const Setting& setting, double vmid, double rail)
{
    std::ostringstream text;
    text << "* the ring's rail at vmid from the tuning runs, through about the inverse gm of its stages\n"
         << "vrail_level rail_level 0 dc " << fixed(rail, 5) << "\nrrail rail_level vrail " << fixed(rail_resistance, 0) << "\n"
         << "vhold vctrl 0 dc " << fixed(vmid, 5) << "\n\n"
         << held("pll_en", true) << held("force_mid", false) << held("force_low", false) << held("force_high", false)
         << "xbias vdd 0 ref_clk pll_en vrail ivtoi icpref bias\n"
         << "vsense icpref icpref_pump 0\n"
         << "xvtoi vdd 0 vctrl ivtoi ictl pll_en pll_en vtoi\n"
         << "xmaster ictl ictl vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 ad=3.8p as=5.44p pd=20.76u ps=27.44u\n"
         << "xcp vdd 0 up upb dn dnb cp_en icpref_pump icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl pll_en cp\n"
         << "xfilter vdd 0 vctrl force_mid force_low force_high filter\n";
    for (const char* net : {"icpref", "ivtoi", "ictl", "up", "upb", "dn", "dnb", "ref_clk"})
        text << "cw_" << net << " " << net << " 0 " << wire_load(setting, net) << "\n";
    text << ".ic v(xfilter.c1)=" << fixed(vmid, 5) << "\n";
    return text.str();
}

// pump commands held, with the phase detector's output drive
std::string pump_commands(const Setting& setting, bool up, bool down)
{
    std::string vdd = fixed(setting.vdd, 4);
    return "vup up_level 0 dc " + (up ? vdd : "0") + "\nrup up_level up_gate 100\nxup up up_gate vbench 0 sg13g2_buf_1\nxupb upb up vbench 0 sg13g2_inv_1\n"
           + "vdn dn_level 0 dc " + (down ? vdd : "0") + "\nrdn dn_level dn_gate 100\nxdn dn dn_gate vbench 0 sg13g2_buf_1\nxdnb dnb dn vbench 0 sg13g2_inv_1\n";
}

// reset overlap of the phase detector with reference and divider in phase, driving the pump

readings::Overlap measure_pfd(const Setting& setting, double vmid, double rail, double& cpu, bool run)
{
    std::ostringstream deck;
    deck << "poptile phase detector reset overlap at the " << setting.corner << " corner, reference and divider in phase\n"
         << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << bench::reference_source(clock_delay, fref)
         << "vdivider divider_source 0 pulse(0 {vdd} " << clock_delay << " 100p 100p " << 0.5 / fref - 100e-12 << " " << 1 / fref << ")\n"
         << "rdivider divider_source divider_gate 100\nxdivider clk_div divider_gate vbench 0 sg13g2_buf_1\n"
         << "cw_clk_div clk_div 0 " << wire_load(setting, "clk_div") << "\n\n"
         << held("cp_en", true) << bench::code("icp", check_code, 7)
         << "xpfd vdd 0 ref_clk clk_div cp_en up upb dn dnb pfd\n"
         << pump_circuit(setting, vmid, rail) << "\n"
         << ".control\nsave v(up) v(dn)\n"
         << "tran 5p " << pfd_time << " 0 10p\n"
         << "wrdata pfd.txt v(up) v(dn)\n"
         << ".endc\n.end\n";
    write_text(setting.dir + "/pfd.sp", deck.str());
    if (!run)
        return readings::Overlap{};
    cpu += run_ngspice(setting, "pfd");

    std::vector<Trace> pfd = measure::read_wrdata(setting.dir + "/pfd.txt");
    if (pfd.size() != 2)
        throw Error(setting.dir + "/pfd.txt: " + std::to_string(pfd.size()) + " vectors, expected 2");
    readings::Overlap overlap = readings::pulse_overlap(pfd[0], pfd[1], setting.vdd / 2, pfd_from, pfd_time);
    note("pfd pulses: up " + fixed(overlap.first_width * 1e12, 1) + " ps, dn " + fixed(overlap.second_width * 1e12, 1) + " ps, overlap "
         + fixed(overlap.overlap * 1e12, 1) + " ps over " + std::to_string(overlap.pulses) + " pulses");
    return overlap;
}

// pump current at several codes and its leakage
// The bias's switched-capacitor output settles over several microseconds, so one transient
// settles it and reads its mean output into the pump. The pump's currents and leakage are then
// operating points with that mean current into its input, because a held command in a transient
// wanders by several percent from cycle to cycle and the leakage is far below the ripple.

struct BiasState {
    double icpref = 0;
    std::string nodes;
};

struct PumpReading {
    BiasState bias;
    std::vector<readings::PumpLine> lines;
    double leak;
};

// The run's end state of the bias is kept for the pump sweep, which starts from it: the switched
// capacitors' voltages and the bias's output nets, the rest of the circuit from its operating point.
// A run given such a state starts from it and needs fewer cycles.
BiasState measure_icpref(const Setting& setting, const std::string& name, double vctrl, double rail, int pump_code, const BiasState* start,
                         double& cpu, bool run, int extensions = settle_extensions)
{
    int cycles = start ? resettle_cycles : settle_cycles;
    double period = 1 / fref, stop = clock_delay + cycles * period - period / 4;
    std::ostringstream deck;
    deck << "poptile bias output into the pump at the " << setting.corner << " corner, settled at pump code " << pump_code << " with UP held, vctrl "
         << fixed(vctrl, 4) << " V\n"
         << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << bench::reference_source(clock_delay, fref) << "\n"
         << held("cp_en", true) << bench::code("icp", pump_code, 7) << pump_commands(setting, true, false) << "\n"
         << pump_circuit(setting, vctrl, rail) << (start ? start->nodes : "") << "\n"
         << ".control\n"
         << "tran " << stop / cycles << " " << stop << " 0 1n\n"
         << "wrdata " << name << ".txt i(vsense)\n"
         << "linearize\nset filetype=ascii\nwrite " << name << ".raw\n"
         << ".endc\n.end\n";
    write_text(setting.dir + "/" + name + ".sp", deck.str());
    if (!run)
        return BiasState{};
    cpu += run_ngspice(setting, name);

    std::vector<Trace> traces = measure::read_wrdata(setting.dir + "/" + name + ".txt");
    if (traces.size() != 1)
        throw Error(setting.dir + "/" + name + ".txt: " + std::to_string(traces.size()) + " vectors, expected 1");
    double late = measure::mean(traces[0], stop - measured_cycles * period, stop);
    double early = measure::mean(traces[0], stop - 2 * measured_cycles * period, stop - measured_cycles * period);
    bool settled = late > 0 && std::fabs(early / late - 1) <= icpref_settle_tolerance;
    if (!settled && (!(late > 0) || extensions == 0))
        throw Error("the bias output into the pump moved from " + fixed(early * 1e6, 4) + " to " + fixed(late * 1e6, 4) + " uA at the end of the settling run");

    std::string raw = setting.dir + "/" + name + ".raw";
    std::vector<std::pair<std::string, double>> nodes = bench::final_nodes(raw, {"xbias.", "icpref", "ivtoi"});
    if (nodes.size() < 20)
        throw Error(raw + ": only " + std::to_string(nodes.size()) + " nodes of the bias");
    std::remove(raw.c_str());
    BiasState state{late, "* the bias in its running state, from the end of the " + name + " run\n" + bench::initial_conditions(nodes)};

    // the bias starts more slowly with slow devices at -40 C, so the run goes on from its end state
    if (!settled) {
        note("bias output into the pump moved from " + fixed(early * 1e6, 4) + " to " + fixed(late * 1e6, 4) + " uA after " + std::to_string(cycles)
             + " reference cycles, so the run goes on from its end state");
        return measure_icpref(setting, name + "_on", vctrl, rail, pump_code, &state, cpu, run, extensions - 1);
    }
    note("bias output into the pump " + fixed(late * 1e6, 4) + " uA after " + std::to_string(cycles) + " reference cycles");
    return state;
}

// the lock bench's bias start, as the pump's input current and the bias's initial conditions
BiasState read_bias_state(const std::string& path)
{
    readings::BiasStart start = readings::read_bias_start(read_text(path), path, 20);
    note("bias output into the pump " + fixed(start.icpref * 1e6, 4) + " uA from the lock bench's bias start");
    return BiasState{start.icpref, "* the bias in its running state, from the lock bench's bias start\n" + bench::initial_conditions(start.nodes)};
}

PumpReading measure_pump(const Setting& setting, double vmid, double rail, int settle_code, const BiasState* given, double& cpu, bool run)
{
    PumpReading result{};
    result.bias = given ? *given : measure_icpref(setting, "icpref", vmid, rail, settle_code, nullptr, cpu, run);
    if (!run)
        result.bias.icpref = 6e-6;

    std::string vdd = fixed(setting.vdd, 4);
    std::ostringstream deck;
    deck << "poptile pump currents at the " << setting.corner << " corner, with the bias's settled output into its input\n"
         << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << "iref vdd icpref_pump " << result.bias.icpref << "\n"
         << "vhold vctrl 0 dc " << fixed(vmid, 5) << "\n"
         << held("pll_en", true) << held("force_mid", false) << held("force_low", false) << held("force_high", false) << held("cp_en", true)
         << bench::code("icp", 0, 7) << pump_commands(setting, false, false)
         << "xcp vdd 0 up upb dn dnb cp_en icpref_pump icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl pll_en cp\n"
         << "xfilter vdd 0 vctrl force_mid force_low force_high filter\n"
         << "cw_icpref icpref_pump 0 " << wire_load(setting, "icpref") << "\n\n"
         << ".control\n"
         << "echo \"# state code current\" > pump.txt\n";
    // ngspice counts a source's current positive into its plus node, which is the current that charges vctrl
    auto point = [&](const std::string& state, int code) {
        deck << "op\nlet current = vhold#branch\necho " << state << " " << code << " $&current >> pump.txt\n";
    };
    int previous = 0;
    for (int code : pump_codes) {
        for (int bit = 0; bit < 7; ++bit)
            if (((code ^ previous) >> bit) & 1)
                deck << "alter vicp" << bit << " dc = " << ((code >> bit) & 1 ? vdd : "0") << "\n";
        previous = code;
        deck << "alter vup dc = " << vdd << "\nalter vdn dc = 0\n";
        point("up", code);
        deck << "alter vup dc = 0\nalter vdn dc = " << vdd << "\n";
        point("down", code);
    }
    deck << "alter vdn dc = 0\nalter vcp_en dc = 0\n";
    point("leak", previous);
    deck << ".endc\n.end\n";
    write_text(setting.dir + "/pump.sp", deck.str());
    if (!run)
        return result;
    cpu += run_ngspice(setting, "pump");

    std::vector<readings::PumpPoint> points = readings::read_pump_points(read_text(setting.dir + "/pump.txt"), setting.dir + "/pump.txt");
    std::vector<int> codes(std::begin(pump_codes), std::end(pump_codes));
    readings::PumpTable table = readings::pump_table(points, codes);
    result.lines = table.lines;
    result.leak = table.leak;

    std::string text;
    for (const readings::PumpLine& line : result.lines)
        text += " " + std::to_string(line.code) + ": " + fixed(line.up * 1e6, 3) + "/" + fixed(line.down * 1e6, 3);
    note("pump uA up/down at rail " + fixed(rail, 3) + " V," + text + "; leak " + fixed(result.leak * 1e9, 4) + " nA");
    return result;
}

// pump charge against the divider's lag, with the bias, PFD and pump at the code and vctrl of the
// noise point

struct HeldLag {
    double lag;
    int periods;
    int dropped;
};

std::vector<readings::SweepPoint> run_pump_sweep(const Setting& setting, const std::string& name, const noise::Point& point, double rail,
                                                 const BiasState& bias, const std::vector<HeldLag>& held_lags, double reltol, double& cpu,
                                                 bool run)
{
    double period = 1 / fref;
    std::vector<double> lags(std::size_t(sweep_settle), 0.0);
    for (const HeldLag& held : held_lags)
        lags.insert(lags.end(), std::size_t(held.periods), held.lag);
    double stop = clock_delay + (double(lags.size()) - 0.5) * period;

    // the divider's clock: a rising edge lag after each reference edge, high for half a period
    std::ostringstream divider;
    divider << "vdivider divider_source 0 pwl(0 0";
    for (std::size_t k = 0; k < lags.size(); ++k) {
        double rise = clock_delay + double(k) * period + lags[k], fall = rise + period / 2;
        divider << "\n+ " << rise << " 0 " << rise + clock_edge << " {vdd} " << fall << " {vdd} " << fall + clock_edge << " 0";
    }
    divider << ")\n";

    std::ostringstream deck;
    deck << "poptile pump charge against the divider's lag at the " << setting.corner << " corner, pump code " << point.pump_code
         << ", vctrl " << fixed(point.vctrl, 4) << " V\n"
         << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << bench::reference_source(clock_delay, fref) << divider.str()
         << "rdivider divider_source divider_gate 100\nxdivider clk_div divider_gate vbench 0 sg13g2_buf_1\n"
         << "cw_clk_div clk_div 0 " << wire_load(setting, "clk_div") << "\n\n"
         << held("cp_en", true) << bench::code("icp", point.pump_code, 7)
         << "xpfd vdd 0 ref_clk clk_div cp_en up upb dn dnb pfd\n"
         << pump_circuit(setting, point.vctrl, rail) << bias.nodes << "\n"
         << "* trap integration stopped with a time step too small on the reference buffer's input at fast\n"
         << ".options method=gear reltol=" << reltol << "\n"
         << ".control\nsave i(vhold)\n"
         << "tran 1n " << stop << " 0 1n\n"
         << "wrdata " << name << ".txt i(vhold)\n"
         << ".endc\n.end\n";
    write_text(setting.dir + "/" + name + ".sp", deck.str());
    if (!run)
        return {};
    cpu += run_ngspice(setting, name);

    std::vector<Trace> traces = measure::read_wrdata(setting.dir + "/" + name + ".txt");
    if (traces.size() != 1)
        throw Error(setting.dir + "/" + name + ".txt: " + std::to_string(traces.size()) + " vectors, expected 1");
    // ngspice's current into vhold's plus node is the current that charges vctrl; each period is read
    // from half a period before its reference edge to half a period after
    auto charge = [&](std::size_t k) {
        double centre = clock_delay + double(k) * period;
        return measure::mean(traces[0], centre - period / 2, centre + period / 2) * period;
    };
    std::vector<readings::SweepPoint> points;
    std::size_t first = std::size_t(sweep_settle);
    for (const HeldLag& held : held_lags) {
        double sum = 0;
        for (int k = held.dropped; k < held.periods; ++k)
            sum += charge(first + std::size_t(k));
        points.push_back({held.lag, sum / (held.periods - held.dropped)});
        first += std::size_t(held.periods);
    }
    return points;
}

std::vector<readings::SweepPoint> measure_pump_sweep(const Setting& setting, const noise::Point& point, double rail, const BiasState& bias,
                                                     double& cpu, bool run)
{
    std::vector<HeldLag> fine{{-fine_steps * fine_step, 2, 1}}, coarse;
    for (int k = 1 - fine_steps; k <= fine_steps; ++k)
        fine.push_back({k * fine_step, 1, 0});
    for (double lag : coarse_lags)
        coarse.push_back({lag, coarse_hold, 1});

    std::vector<readings::SweepPoint> points = run_pump_sweep(setting, "pump_sweep_fine", point, rail, bias, fine, fine_reltol, cpu, run);
    std::vector<readings::SweepPoint> beyond = run_pump_sweep(setting, "pump_sweep", point, rail, bias, coarse, coarse_reltol, cpu, run);
    if (!run)
        return {};
    points.insert(points.end(), beyond.begin(), beyond.end());
    std::sort(points.begin(), points.end(), [](const readings::SweepPoint& a, const readings::SweepPoint& b) { return a.lag < b.lag; });

    std::string text;
    for (const readings::SweepPoint& p : points)
        text += " " + fixed(p.lag * 1e9, 2) + ": " + fixed(p.charge * 1e15, 2);
    note("pump charge in fC against the divider's lag in ns at code " + std::to_string(point.pump_code) + ":" + text);
    return points;
}

// divider delay from the ring edge that ends a count to clk_div

double measure_divider(const Setting& setting, double rail, double& cpu, bool run)
{
    double period = 1 / operating_frequency, ratio = 4 * divider_p - divider_s;
    double stop = divider_release + (divider_periods + 0.6) * ratio * period;

    std::ostringstream deck;
    deck << "poptile divider delay at the " << setting.corner << " corner, N = " << ratio << " at " << fixed(operating_frequency / 1e6, 0) << " MHz\n"
         << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << "* ring-like tap swinging to the rail of the tuning runs, through about a starved stage's impedance\n"
         << "vring ring_source 0 sin(" << fixed(rail / 2, 5) << " " << fixed(rail / 2, 5) << " " << operating_frequency << ")\n"
         << "rring ring_source ring_out 1k\n\n"
         << "vrelease release_source 0 pwl(0 0 " << divider_release << " 0 " << divider_release + clock_edge << " {vdd})\n"
         << "xrelease rstb release_source vbench 0 sg13g2_buf_1\n"
         << held("pll_en", true) << held("clk_en", true) << bench::code("p", divider_p, 4) << bench::code("s", divider_s, 2) << held("cp_en", false)
         << held("pfd_ref", false) << "\n"
         << "xbuffer vdd 0 ring_out pll_en clk_en clk_out clk_pre clk_ret buffer\n"
         << "xprescaler vdd 0 clk_pre mc rstb pout prescaler\n"
         << "xcounters vdd 0 pout p0 p1 p2 p3 s0 s1 rstb mc dout counters\n"
         << "xretime vdd 0 clk_ret dout clk_div retime\n"
         << "xpfd vdd 0 pfd_ref clk_div cp_en up upb dn dnb pfd\n"
         << "cload clk_out 0 100f\n";
    for (const char* net : {"ring_out", "clk_pre", "clk_ret", "mc", "pout", "dout", "clk_div", "up", "upb", "dn", "dnb"})
        deck << "cw_" << net << " " << net << " 0 " << wire_load(setting, net) << "\n";
    deck << "\n.control\n"
         << "save v(ring_out) v(clk_ret) v(xretime.ck) v(clk_div)\n"
         << "tran " << period / 50 << " " << stop << " 0 " << period / 50 << "\n"
         << "wrdata divider.txt v(ring_out) v(clk_ret) v(xretime.ck) v(clk_div)\n"
         << ".endc\n.end\n";
    write_text(setting.dir + "/divider.sp", deck.str());
    if (!run)
        return 0;
    cpu += run_ngspice(setting, "divider");

    std::vector<Trace> traces = measure::read_wrdata(setting.dir + "/divider.txt");
    if (traces.size() != 4)
        throw Error(setting.dir + "/divider.txt: " + std::to_string(traces.size()) + " vectors, expected 4");
    double from = divider_release + ratio * period;
    auto [low, high] = std::minmax_element(traces[0].value.begin(), traces[0].value.end());
    double ring_mid = 0.5 * (*low + *high);

    std::vector<double> edges = measure::crossings(traces[3], setting.vdd / 2, measure::Edge::rising, from, stop);
    if (edges.size() < 2)
        throw Error("the divider gave " + std::to_string(edges.size()) + " clk_div edges after release");
    for (double length : measure::periods(edges))
        if (std::fabs(length / period - ratio) > 0.25)
            throw Error("a clk_div period of " + fixed(length / period, 2) + " ring cycles, not " + fixed(ratio, 0));

    // clk_ret and the retime flop's own clock are inverted from the tap
    std::vector<readings::Stage> stages{{traces[0], ring_mid, measure::Edge::falling},
                                        {traces[1], setting.vdd / 2, measure::Edge::rising},
                                        {traces[2], setting.vdd / 2, measure::Edge::rising},
                                        {traces[3], setting.vdd / 2, measure::Edge::rising}};
    double delay = readings::chain_delay(stages, from, divider_spread);
    note("divider delay " + fixed(delay * 1e12, 1) + " ps from the falling tap edge to clk_div");
    return delay;
}

std::string commit(const Setting& setting)
{
    std::string text;
    FILE* pipe = popen(("git -C '" + setting.root + "' rev-parse --short=12 HEAD 2>/dev/null").c_str(), "r");
    if (pipe) {
        char buffer[64];
        while (fgets(buffer, sizeof buffer, pipe))
            text += buffer;
        if (pclose(pipe) != 0)
            text.clear();
    }
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back())))
        text.pop_back();
    // a copy of the project without its history, as a planted fault runs in, still gets its file
    if (text.empty())
        return "unknown (no git history in " + setting.root + ")";
    pipe = popen(("git -C '" + setting.root + "' status --porcelain --untracked-files=no 2>/dev/null").c_str(), "r");
    std::string changes;
    if (pipe) {
        char buffer[256];
        while (fgets(buffer, sizeof buffer, pipe))
            changes += buffer;
        pclose(pipe);
    }
    return changes.empty() ? text : text + " with uncommitted changes";
}

struct Blocks {
    readings::Parameters parameters;
    BiasState bias;
};

// every band, or only the lock bench's band with the bias and pump at its vctrl and code
Blocks measure_blocks(const Setting& setting, const std::vector<int>& bands_measured, const noise::Point* lock, const BiasState* given,
                      double& cpu)
{
    std::string source = commit(setting);
    FilterReading filter = measure_filter(setting, cpu, true);
    std::vector<readings::Band> bands = measure_tuning(setting, bands_measured, cpu, true);

    // The pump's unit current follows the rail, which follows vctrl, so the pump is measured at the
    // rail of the window's middle, which is nearly the same in every band, or at the lock bench's point.
    double held_vctrl = lock ? lock->vctrl : filter.vmid;
    int settle_code = lock ? lock->pump_code : check_code;
    double rail = readings::rail_at(bands, held_vctrl);
    note("ring rail " + fixed(rail, 4) + " V at " + (lock ? "the lock point" : "vmid"));

    readings::Overlap overlap = measure_pfd(setting, held_vctrl, rail, cpu, true);
    PumpReading pump = measure_pump(setting, held_vctrl, rail, settle_code, given, cpu, true);
    double delay = measure_divider(setting, rail, cpu, true);

    // the feed at vmid in the band nearest the operating frequency there; the lock bench's files
    // measure none, since its comparisons are with the event-driven loop, which holds no feed pole
    int feed_band = bands.front().band;
    double nearest = std::numeric_limits<double>::infinity();
    for (const readings::Band& band : bands)
        for (const readings::TunePoint& point : band.points)
            if (std::fabs(point.frequency - operating_frequency) < nearest && std::fabs(point.vctrl - held_vctrl) < 0.1) {
                nearest = std::fabs(point.frequency - operating_frequency);
                feed_band = band.band;
            }
    double feed_tau = lock ? 0 : measure_feed(setting, feed_band, held_vctrl, cpu, true);

    readings::Parameters p;
    p.header = {"generated by benches/model/model_bench.cpp (signoff bench model) at the " + setting.corner + " corner from commit "
                    + source,
                "schematic blocks in ngspice; do not edit, regenerate with make model-params"};
    p.corner = setting.corner;
    p.vdd = setting.vdd;
    p.temp = setting.temp;
    p.fref = fref;
    p.window_low = bench::window_low(setting.vdd);
    p.window_high = bench::window_high(setting.vdd);
    p.vmid = filter.vmid;
    p.tune = bands;
    p.pump = pump.lines;
    p.pump_rail = rail;
    p.pump_leak = pump.leak;
    p.filter = filter.filter;
    p.force_tau = filter.force_tau;
    p.pfd_reset = overlap.overlap;
    p.divider_delay = delay;
    p.feed_tau = feed_tau;
    return Blocks{p, pump.bias};
}

// every deck with a rail and vmid that only stand in, for running by hand
void write_decks(const Setting& setting)
{
    double cpu = 0, vmid = setting.vdd / 2, rail = 0.65 * setting.vdd;
    measure_filter(setting, cpu, false);
    measure_tuning(setting, {0, 1, 2, 3, 4, 5, 6, 7}, cpu, false);
    measure_pfd(setting, vmid, rail, cpu, false);
    measure_pump(setting, vmid, rail, check_code, nullptr, cpu, false);
    measure_divider(setting, rail, cpu, false);
    measure_feed(setting, 0, vmid, cpu, false);
    measure_pump_sweep(setting, noise::Point{0, vmid, check_code}, rail, BiasState{}, cpu, false);
    note("wrote filter.sp, tune.sp, pfd.sp, icpref.sp, pump.sp, divider.sp, feed.sp and pump_sweep.sp in " + setting.dir
         + "; pump_sweep.sp holds no bias state, so its bias starts from the operating point and takes about 200 reference cycles to run");
}

// band and pump code that the logic picks for the jitter row's code, from a cold start
noise::Point noise_point(const model::Parameters& parameters)
{
    model::Simulator simulator(parameters);
    simulator.loop().preset(parameters.vmid, parameters.vmid);
    simulator.start(noise_integer, noise_frac);
    bool done = simulator.loop().run_until(
        [&](const model::Loop& loop) { return loop.probe().controls.cp_en || simulator.status().cal_fail; }, search_cycles);
    if (!done || simulator.status().cal_fail)
        throw Error("the logic found no band for INT " + std::to_string(noise_integer) + ", FRAC " + std::to_string(noise_frac));
    model::Controls controls = simulator.loop().probe().controls;
    double target = (noise_integer + noise_frac / 65536.0) * parameters.fref;
    noise::Point point{controls.band, model::vctrl_for(parameters, controls.band, target), controls.icp};
    note("noise point: band " + std::to_string(point.band) + ", vctrl " + fixed(point.vctrl, 4) + " V, pump code "
         + std::to_string(point.pump_code) + " from the logic's search at " + fixed(target / 1e6, 1) + " MHz");
    return point;
}

double own_cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return double(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

int usage()
{
    std::cerr << "usage: model_bench [--deck-only | --measure-only [--lock BAND CODE VCTRL [--bias STATE]]]\n";
    return 2;
}

}

int main(int argc, char** argv)
{
    std::vector<std::string> arguments(argv + 1, argv + argc);
    bool measure_only = !arguments.empty() && arguments[0] == "--measure-only";
    bool deck_only = arguments.size() == 1 && arguments[0] == "--deck-only";
    bool lock = measure_only && (arguments.size() == 5 || arguments.size() == 7) && arguments[1] == "--lock";
    bool given_bias = lock && arguments.size() == 7;
    if (given_bias && arguments[5] != "--bias")
        return usage();
    if (!arguments.empty() && !deck_only && !(measure_only && (arguments.size() == 1 || lock)))
        return usage();

    // the lock bench's band, pump code and vctrl, where only they are measured
    noise::Point lock_point{};
    if (lock) {
        try {
            std::size_t used = 0;
            lock_point.band = std::stoi(arguments[2], &used);
            bool whole = used == arguments[2].size();
            lock_point.pump_code = std::stoi(arguments[3], &used);
            whole = whole && used == arguments[3].size();
            lock_point.vctrl = std::stod(arguments[4], &used);
            whole = whole && used == arguments[4].size();
            if (!whole || lock_point.band < 0 || lock_point.band > 7 || lock_point.pump_code < 1 || lock_point.pump_code > 127
                || !(lock_point.vctrl > 0))
                return usage();
        } catch (const std::exception&) {
            return usage();
        }
    }

    try {
        Setting setting = bench::read_setting();
        if (deck_only) {
            write_decks(setting);
            return 0;
        }
        double cpu = 0;
        std::vector<int> bands{0, 1, 2, 3, 4, 5, 6, 7};
        if (lock)
            bands = {lock_point.band};
        std::optional<BiasState> bias_given;
        if (given_bias)
            bias_given = read_bias_state(arguments[6]);
        Blocks measured = measure_blocks(setting, bands, lock ? &lock_point : nullptr, bias_given ? &*bias_given : nullptr, cpu);
        readings::Parameters& blocks = measured.parameters;

        // The logic's search at 985 MHz reads only the tuning curves, so it runs on the DC figures;
        // the pump is then swept at the band's vctrl and the code that the logic picks.
        std::string path = setting.dir + "/model.params";
        write_text(path, readings::format_before_sweep(blocks));
        model::Parameters before = model::read_parameters(path);
        noise::Point point = lock ? lock_point : noise_point(before);
        if (lock)
            note("lock point: band " + std::to_string(point.band) + ", vctrl " + fixed(point.vctrl, 4) + " V, pump code "
                 + std::to_string(point.pump_code) + " from the lock bench's search");
        // the sweep starts from the bias settled at its own vctrl, rail and code
        double sweep_rail = readings::rail_at(blocks.tune, point.vctrl);
        BiasState sweep_bias = lock ? measured.bias
                                    : measure_icpref(setting, "sweep_bias", point.vctrl, sweep_rail, point.pump_code, &measured.bias, cpu, true);
        std::vector<readings::SweepPoint> sweep = measure_pump_sweep(setting, point, sweep_rail, sweep_bias, cpu, true);
        blocks.charge = readings::pump_charge(point.band, point.pump_code, point.vctrl, sweep);
        model::PumpCurrent dc = model::pump_current(before, point.pump_code);
        double scale = model::pump_scale(before, point.band, point.vctrl), charge_at_zero = 0;
        for (const readings::SweepPoint& swept : sweep)
            if (swept.lag == 0)
                charge_at_zero = swept.charge;
        note("pump charge at zero lag " + fixed(charge_at_zero * 1e15, 2) + " fC, the DC currents there " + fixed(dc.up * scale * 1e6, 3) + " uA up and "
             + fixed(dc.down * scale * 1e6, 3) + " uA down");

        std::string text = readings::format(blocks);
        readings::parse(text, "model.params");
        write_text(path, text);
        note("wrote " + path + " after " + fixed(cpu / 60, 2) + " CPU minutes of ngspice");
        if (measure_only)
            return 0;

        // noise at the point that the logic picks where the jitter row is judged, then the whole file
        // back through the model's reader
        bool noise_corner = setting.corner == jitter_corner;
        if (noise_corner) {
            noise::Measurement noise = noise::measure(setting, point);
            cpu += noise.cpu_seconds;
            text += noise::parameter_lines(noise);
        } else {
            std::ostringstream line;
            line << std::setprecision(9) << "# the noise is measured at the " << jitter_corner << " corner only, where the jitter row is judged\n"
                 << "noise_point " << point.band << " " << point.vctrl << " " << point.pump_code << "\n";
            text += line.str();
        }
        readings::parse(text, "model.params");
        write_text(path, text);
        model::Parameters parameters = model::read_parameters(path);

        // the committed typical file, from which the logic's pump table is designed, must follow the circuits
        if (setting.corner == "typ") {
            std::string committed = setting.root + "/tests/cases/model_typ.params";
            try {
                model::Drift drift = model::parameter_drift(parameters, model::read_parameters(committed));
                note("largest difference from " + committed + ": " + fixed(drift.largest * 100, 3) + "% in " + drift.where);
                std::cout << "params_drift_pct = " << fixed(drift.largest * 100, 3) << "\n";
            } catch (const std::exception& error) {
                note("no comparison with the committed file: " + std::string(error.what()));
            }
        }

        model::Evaluation evaluation = model::evaluate(parameters);
        for (const std::string& line : evaluation.log)
            note(line);
        for (const model::Figure& figure : evaluation.figures())
            std::cout << figure.name << " = " << figure.value << "\n";
        if (noise_corner)
            jitter::report(parameters, setting.dir, std::cout);
        std::cout << "ngspice_minutes = " << fixed(cpu / 60, 2) << "\n"
                  << "cpu_minutes = " << fixed((cpu + own_cpu_seconds()) / 60, 2) << "\n";
        return 0;
    } catch (const std::exception& error) {
        note(error.what());
        return 1;
    }
}

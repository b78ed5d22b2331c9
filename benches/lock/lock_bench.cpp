#include "measure.hpp"
#include "model.hpp"
#include "spice.hpp"

#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
#include <numeric>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

using measure::Error;
using bench::Chain;
using bench::Setting;
using bench::code;
using bench::fixed;
using bench::held;
using bench::includes;
using bench::read_text;
using bench::run_ngspice;
using bench::write_text;

// frequency plan
constexpr double target = 985e6;
constexpr double fref = 40e6;
constexpr double tref = 1 / fref;
constexpr int integer = 24;
constexpr int frac = 40960;
constexpr int frac_step = 49152;
constexpr int reset_ratio = 24;
// the 64 judged cycles before the step start 2.4 us after the run's start, where the 16-cycle means
// of the phase error have settled to within 5 ps at slow
constexpr double step_time = 4e-6;
constexpr double run_time = 9e-6;
constexpr double phase_offset = 2e-9;
constexpr double nmean_before = integer + frac / 65536.0;
constexpr double nmean_after = integer + frac_step / 65536.0;

// pump
constexpr double bandwidth = 0.85e6;
constexpr double filter_r = 9.4e3;
constexpr double icp_unit = 0.75e-6;
constexpr int icp_top = 127;
constexpr double pi = 3.14159265358979323846;

// ring chain runs
constexpr double chain_tolerance = 3e-5;
constexpr int refinements = 4;
constexpr double chain_time = 70e-9;

// probe and ten-cycle runs
constexpr double probe_time = 60e-9;
constexpr double probe_earliest = 12e-9;
constexpr double reference_move = 0.3e-9;
constexpr int dropped_cycles = 2;
constexpr int moved_cycles = 4;
constexpr double charge_low = 0.5;
constexpr double charge_high = 1.5;

// ngspice's default reltol of 1e-3 over ten
constexpr double tight_reltol = 1e-4;

// settling run
constexpr double divider_source = 100;
constexpr double clock_delay = 300e-12;
const std::vector<double> hold_times{5e-9, 5.37e-9};
constexpr double edge_spread_limit = 2e-12;
constexpr double comb_wide_time = 1.5e-6;
constexpr double comb_core = 70e-12;
constexpr double comb_flank = 200e-12;
constexpr double comb_hold = 400e-12;
constexpr double comb_core_before = 0.8e-9;
constexpr double comb_core_after = 1.3e-9;
// the latest divider edge in lock, in the step's response
constexpr double comb_latest = 1.7e-9;

// bias start: the reference runs 360 periods, and the run ends 2 ns after a falling edge, with
// its state sampled every 18 periods
constexpr double bias_start_time = 9e-6;
constexpr double bias_start_delay = 10.5e-9;
constexpr int bias_start_samples = 20;
constexpr double bias_start_drift_limit = 1e-3;
// then UP held on for 0.45 us and DN for 0.45 us against the held vctrl, each read over its last ten
// reference periods: the pump's current at its code with the bias in its running state
constexpr double bias_pump_hold = 0.45e-6;
constexpr double bias_pump_window = 10 / fref;
constexpr double bias_pump_end = bias_start_time + 2 * bias_pump_hold;

// model agreement, in sequence periods at FRAC 0.75
constexpr std::size_t agreement_block = 8;
constexpr std::size_t agreement_final_blocks = 4;

// the modulator's sequence at FRAC 0.625, over whose periods the static offset and the step's
// placements are taken
constexpr std::size_t sequence_period = 16;

void note(const std::string& text)
{
    bench::note("lock_bench", text);
}

std::string sci(double value)
{
    std::ostringstream text;
    text << std::setprecision(10) << value;
    return text.str();
}

// a logic level held at rest, on from one time to another (or off, for an inverted line), through
// the same 1 kohm as a held level, with 100 ps edges
std::string hold_pulse(const std::string& node, double on, double off, double vdd, bool inverted)
{
    double rest = inverted ? vdd : 0, active = inverted ? 0 : vdd;
    std::ostringstream text;
    text << "v" << node << " " << node << "_level 0 pwl(0 " << rest << " " << sci(on) << " " << rest << " " << sci(on + 100e-12) << " "
         << active << " " << sci(off) << " " << active << " " << sci(off + 100e-12) << " " << rest << ")\n"
         << "r" << node << " " << node << "_level " << node << " 1k\n";
    return text.str();
}

// lines of a name and one number each, every wanted name once
std::map<std::string, double> read_named(const std::string& path, const std::vector<std::string>& wanted)
{
    std::istringstream text(read_text(path));
    std::map<std::string, double> values;
    std::string line;
    int number = 0;
    while (std::getline(text, line)) {
        ++number;
        std::istringstream words(line);
        std::string name, value, rest;
        if (!(words >> name >> value) || (words >> rest))
            throw Error(path + ":" + std::to_string(number) + ": not a name and a number: " + line);
        double parsed = 0;
        if (!bench::whole_number(value, parsed) || values.count(name))
            throw Error(path + ":" + std::to_string(number) + ": a garbled or repeated value: " + line);
        values[name] = parsed;
    }
    for (const std::string& name : wanted)
        if (!values.count(name))
            throw Error(path + ": no " + name);
    return values;
}

// mash 1-1 with dither off, as rtl/mash.sv, from reset
std::vector<int> mash_ratios(int int_code, int fraction, int count)
{
    std::uint32_t acc1 = 0, acc2 = 0;
    int carry2_last = 0;
    std::vector<int> ratios;
    for (int k = 0; k < count; ++k) {
        std::uint32_t sum1 = acc1 + std::uint32_t(fraction), sum2 = acc2 + (sum1 & 0xffff);
        int c1 = int(sum1 >> 16), c2 = int(sum2 >> 16);
        ratios.push_back(int_code + c1 + c2 - carry2_last);
        acc1 = sum1 & 0xffff;
        acc2 = sum2 & 0xffff;
        carry2_last = c2;
    }
    return ratios;
}

// natural cubic spline through the ring chain's points
struct Spline {
    std::vector<double> x, a, b, c, d;

    Spline(std::vector<double> xs, std::vector<double> ys)
    {
        std::size_t n = xs.size();
        if (n < 3)
            throw Error("spline: fewer than three points");
        x = xs;
        a = ys;
        std::vector<double> h(n - 1), alpha(n, 0), l(n, 1), mu(n, 0), z(n, 0);
        for (std::size_t i = 0; i + 1 < n; ++i) {
            h[i] = xs[i + 1] - xs[i];
            if (!(h[i] > 0))
                throw Error("spline: points out of order");
        }
        for (std::size_t i = 1; i + 1 < n; ++i)
            alpha[i] = 3 / h[i] * (a[i + 1] - a[i]) - 3 / h[i - 1] * (a[i] - a[i - 1]);
        for (std::size_t i = 1; i + 1 < n; ++i) {
            l[i] = 2 * (xs[i + 1] - xs[i - 1]) - h[i - 1] * mu[i - 1];
            mu[i] = h[i] / l[i];
            z[i] = (alpha[i] - h[i - 1] * z[i - 1]) / l[i];
        }
        c.assign(n, 0);
        b.assign(n - 1, 0);
        d.assign(n - 1, 0);
        for (std::size_t j = n - 1; j-- > 0;) {
            c[j] = z[j] - mu[j] * c[j + 1];
            b[j] = (a[j + 1] - a[j]) / h[j] - h[j] * (c[j + 1] + 2 * c[j]) / 3;
            d[j] = (c[j + 1] - c[j]) / (3 * h[j]);
        }
    }

    std::size_t segment(double v) const
    {
        std::size_t i = 0;
        while (i + 2 < x.size() && v >= x[i + 1])
            ++i;
        return i;
    }

    double operator()(double v) const
    {
        std::size_t i = segment(v);
        double u = v - x[i];
        return a[i] + u * (b[i] + u * (c[i] + u * d[i]));
    }

    double slope(double v) const
    {
        std::size_t i = segment(v);
        double u = v - x[i];
        return b[i] + u * (2 * c[i] + 3 * u * d[i]);
    }

    // solves spline(v) = y on [low, high], where the spline is monotonic
    double solve(double y, double low, double high) const
    {
        double f_low = (*this)(low) - y, f_high = (*this)(high) - y;
        if (f_low * f_high > 0)
            throw Error("spline: " + sci(y) + " is outside the curve");
        for (int i = 0; i < 100; ++i) {
            double middle = 0.5 * (low + high), f = (*this)(middle) - y;
            ((f < 0) == (f_low < 0) ? low : high) = middle;
        }
        return 0.5 * (low + high);
    }

    // the same curve as an ngspice expression of the node voltage named by input
    std::string expression(const std::string& input, double scale) const
    {
        std::string text;
        for (std::size_t i = 0; i + 1 < x.size(); ++i) {
            std::string u = "(" + input + " - " + sci(x[i]) + ")";
            std::string piece = "(" + sci(a[i] * scale) + " + " + u + " * (" + sci(b[i] * scale) + " + " + u + " * (" + sci(c[i] * scale)
                                + " + " + u + " * " + sci(d[i] * scale) + ")))";
            text += i + 2 < x.size() ? "(" + input + " < " + sci(x[i + 1]) + " ? " + piece + " : " : piece;
        }
        for (std::size_t i = 0; i + 2 < x.size(); ++i)
            text += ")";
        return text;
    }
};

struct Search {
    int band = -1;
    double vctrl = 0;
    double frequency = 0;
    double kv = 0;
    int icp_code = 0;
    std::string icp_source;
    std::vector<double> points, frequencies, rails;
};

int kv_pump_code(double kv)
{
    // unity-gain frequency Icp R Kv / (2 pi N) with the typical filter and unit current
    double icp = 2 * pi * bandwidth * nmean_before / (filter_r * kv);
    return int(std::clamp(std::lround(icp / icp_unit), 1L, long(icp_top)));
}

// the logic's pump table, indexed as the chip indexes it, when the table exists
std::optional<int> table_pump_code(const Setting& setting, int band)
{
    std::string path = setting.root + "/rtl/pump_table.svh";
    std::ifstream file(path);
    if (!file)
        return std::nullopt;
    std::ostringstream text;
    text << file.rdbuf();
    std::string body = text.str();

    // case items {band, INT, FRAC[15:14]}: code = value
    std::regex entry(R"(\{\s*3'd(\d+)\s*,\s*5'd(\d+)\s*,\s*2'd(\d+)\s*\}\s*:\s*code\s*=\s*7'd(\d+)\s*;)");
    int quarter = frac >> 14;
    for (auto it = std::sregex_iterator(body.begin(), body.end(), entry); it != std::sregex_iterator(); ++it)
        if (std::stoi((*it)[1]) == band && std::stoi((*it)[2]) == integer && std::stoi((*it)[3]) == quarter)
            return std::stoi((*it)[4]);
    throw Error(path + ": no entry for band " + std::to_string(band) + ", INT " + std::to_string(integer) + " and FRAC[15:14] "
                + std::to_string(quarter));
}

Search search_band(const Setting& setting, Chain& chain)
{
    double low = bench::window_low(setting.vdd), high = bench::window_high(setting.vdd), middle = setting.vdd / 2;

    // binary steps from the fastest band, as the logic searches
    int band = 0;
    for (int bit = 2; bit >= 0; --bit) {
        int trial = band | (1 << bit);
        if (chain.frequency(trial, middle) >= target)
            band = trial;
    }

    std::vector<int> candidates{band};
    if (band < 7)
        candidates.push_back(band + 1);
    std::sort(candidates.begin(), candidates.end(), [&](int a, int b) {
        return std::fabs(chain.frequency(a, middle) - target) < std::fabs(chain.frequency(b, middle) - target);
    });

    for (int candidate : candidates) {
        double f_middle = chain.frequency(candidate, middle);
        double edge = f_middle >= target ? low : high;
        if ((chain.frequency(candidate, edge) - target) * (f_middle - target) > 0)
            continue;

        // tuning curve over the window, refined where it crosses the target
        std::map<double, double> curve;
        for (double v : {low, middle, high})
            curve[v] = chain.frequency(candidate, v);
        double vctrl = middle, f = curve[middle];
        for (int i = 0; i < refinements && std::fabs(f - target) > chain_tolerance * target; ++i) {
            std::vector<double> xs, ys;
            for (auto [v, fv] : curve) {
                xs.push_back(v);
                ys.push_back(fv);
            }
            vctrl = std::round(Spline(xs, ys).solve(target, low, high) * 1e5) / 1e5;
            f = chain.frequency(candidate, vctrl);
            curve[vctrl] = f;
        }
        if (std::fabs(f - target) > chain_tolerance * target)
            throw Error("the ring chain in band " + std::to_string(candidate) + " reaches " + fixed(f / 1e6, 3) + " MHz at best, not "
                        + fixed(target / 1e6, 0) + " MHz within " + fixed(chain_tolerance * 1e6, 0) + " ppm");

        // the window's points and the last refinement, since points a few mV apart make the spline wiggle
        Search result;
        result.band = candidate;
        result.vctrl = vctrl;
        result.frequency = f;
        for (auto [v, fv] : curve)
            if (v == low || v == middle || v == high || v == vctrl) {
                result.points.push_back(v);
                result.frequencies.push_back(fv);
                result.rails.push_back(chain.rail(candidate, v));
            }
        result.kv = Spline(result.points, result.frequencies).slope(vctrl);
        if (result.kv <= 0)
            throw Error("the ring's frequency falls with vctrl in band " + std::to_string(candidate));

        if (std::optional<int> table = table_pump_code(setting, candidate)) {
            result.icp_code = *table;
            result.icp_source = "the logic's pump table";
        } else {
            result.icp_code = kv_pump_code(result.kv);
            result.icp_source = "the measured Kv, because rtl/pump_table.svh does not exist yet";
        }
        return result;
    }
    throw Error("no band holds " + fixed(target / 1e6, 0) + " MHz inside the control window");
}

void link_compiled(const Setting& setting, const std::string& name)
{
    // ngspice lowers the case of a path in sim_args, so the compiled wrapper is linked into the run folder
    std::string compiled = setting.root + "/build/cosim/" + name, link = setting.dir + "/" + name;
    struct stat info{};
    if (stat(compiled.c_str(), &info) != 0)
        throw Error(compiled + " is missing; build the co-simulation wrappers first");
    unlink(link.c_str());
    if (symlink(compiled.c_str(), link.c_str()) != 0)
        throw Error("cannot link " + link);
}

std::string sim_args(const std::string& compiled, bool step)
{
    std::ostringstream text;
    text << "+ sim_args=[\"" << compiled << "\" \"+int=" << integer << "\" \"+frac=" << frac << "\"";
    if (step)
        text << " \"+frac_step=" << frac_step << "\" \"+step_ns=" << std::lround(step_time * 1e9) << "\"";
    text << "]\n";
    return text.str();
}

// modulator of the whole deck, held in reset until release (never when release is negative)
// the code drivers sit on the bench supply so that the power holds the analog blocks alone
std::string modulator(bool step, double release)
{
    std::ostringstream text;
    text << ".model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p\n"
         << ".model code_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p\n"
         << ".model modulator d_cosim simulation=\"ivlng\" delay=20p\n"
         << sim_args("mash_cosim.vvp", step) << "\n"
         << "aclock [clk_div rst_n] [clk_d rst_d] clock_in\n"
         << "amash [clk_d rst_d] [p0_d p1_d p2_d p3_d s0_d s1_d n0_d n1_d n2_d n3_d n4_d] modulator\n"
         << "acodes [p0_d p1_d p2_d p3_d s0_d s1_d n0_d n1_d n2_d n3_d n4_d]\n"
         << "+ [p0_b p1_b p2_b p3_b s0_b s1_b n0 n1 n2 n3 n4] code_out\n\n";
    for (const char* bit : {"p0", "p1", "p2", "p3", "s0", "s1"})
        text << "xdrive_" << bit << " " << bit << " " << bit << "_b vbench 0 sg13g2_buf_1\n";
    if (release < 0)
        text << "vreset rst_n 0 dc 0\n";
    else
        text << "vreset rst_n 0 pwl(0 0 " << sci(release) << " 0 " << sci(release + 80e-12) << " {vdd})\n";
    return text.str();
}

// a reference with rising edges where ref_clk should cross vdd/2, through 100 ohm and a kit buffer
std::string moved_reference(const std::vector<double>& crossings, double path_delay, double end)
{
    const double edge = 100e-12;
    std::vector<std::pair<double, int>> corners;
    for (double crossing : crossings) {
        double rise = crossing - path_delay - edge / 2, fall = rise + tref / 2;
        corners.push_back({rise, 0});
        corners.push_back({rise + edge, 1});
        corners.push_back({fall, 1});
        corners.push_back({fall + edge, 0});
    }
    std::ostringstream text;
    text << "vref ref_source 0 pwl(0 0";
    for (auto [time, level] : corners)
        if (time > 0 && time < end)
            text << " " << sci(time) << " " << (level ? "{vdd}" : "0");
    text << ")\nrref ref_source ref_gate 100\nxref ref_clk ref_gate vbench 0 sg13g2_buf_1\n";
    return text.str();
}

// cp_en low, holding the PFD in reset and the pump idle, until the given time
std::string enable_before(double time)
{
    return "vcp_en cp_en_level 0 pwl(0 0 " + sci(time) + " 0 " + sci(time + 0.1e-9) + " {vdd})\nrcp_en cp_en_level cp_en 1k\n";
}

// the ring rail against vctrl, a straight line through the chain's points; the rail is sensed on a gate only
std::pair<double, double> rail_line(const Search& search)
{
    double n = double(search.points.size()), sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t i = 0; i < search.points.size(); ++i) {
        sx += search.points[i];
        sy += search.rails[i];
        sxx += search.points[i] * search.points[i];
        sxy += search.points[i] * search.rails[i];
    }
    double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    return {(sy - slope * sx) / n, slope};
}

// The bias and the pump as the sequencer leaves them when cp_en rises: 9 us with the reference
// running, the pump idle at its code and vctrl held. From its operating point with the clock at
// rest the switched-capacitor bias takes about 5 us to reach its running state, so every loop run
// starts from the state this run ends in.
struct BiasStart {
    std::vector<std::pair<std::string, double>> nodes;
    double icpref;
    double icp_up;
    double icp_dn;
    double drift;
    double cpu;
};

BiasStart read_bias_start(const std::string& dir, int icp_code);

BiasStart run_bias_start(const Setting& setting, const Search& search)
{
    auto [rail_offset, rail_slope] = rail_line(search);
    std::ostringstream deck;
    deck << "poptile bias and pump before the loop closes, at the " << setting.corner << " corner, pump code " << search.icp_code << "\n"
         << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << bench::reference_source(bias_start_delay, fref) << "\n"
         << held("pll_en", true) << held("cp_en", true) << code("icp", search.icp_code, 7) << "\n"
         << "* the pfd in reset to the end of the bias start, then UP held on, then DN\n"
         << hold_pulse("up", bias_start_time, bias_start_time + bias_pump_hold, setting.vdd, false)
         << hold_pulse("upb", bias_start_time, bias_start_time + bias_pump_hold, setting.vdd, true)
         << hold_pulse("dn", bias_start_time + bias_pump_hold, bias_pump_end, setting.vdd, false)
         << hold_pulse("dnb", bias_start_time + bias_pump_hold, bias_pump_end, setting.vdd, true) << "\n"
         << "xbias vdd 0 ref_clk pll_en vrail ivtoi icpref_bias bias\n"
         << "vicpref icpref_bias icpref 0\n"
         << "xcp vdd 0 up upb dn dnb cp_en icpref icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl pll_en cp\n"
         << "vvctrl vctrl 0 " << fixed(search.vctrl, 5) << "\n"
         << "vrail rail_source 0 " << sci(rail_offset + rail_slope * search.vctrl) << "\nrrail rail_source vrail 1k\n"
         << "* the vtoi's input diode and the gates that share it\n"
         << "xvtoi_input ivtoi ivtoi 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u\n"
         << "xvtoi_gates 0 ivtoi 0 0 sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u\n\n"
         << "* wire loads of the top level\n"
         << "cw_icpref icpref 0 40f\ncw_ivtoi ivtoi 0 10f\ncw_vrail_sense vrail 0 5f\ncw_ref_clk ref_clk 0 20f\n\n"
         << ".options method=trap\n"
         << ".control\n"
         << "tran " << sci(bias_start_time / bias_start_samples) << " " << sci(bias_pump_end) << " 0 1n\n"
         << "meas tran i_idle avg i(vvctrl) from=" << sci(bias_start_time - bias_pump_window) << " to=" << sci(bias_start_time) << "\n"
         << "meas tran i_up avg i(vvctrl) from=" << sci(bias_start_time + bias_pump_hold - bias_pump_window) << " to="
         << sci(bias_start_time + bias_pump_hold) << "\n"
         << "meas tran i_dn avg i(vvctrl) from=" << sci(bias_pump_end - bias_pump_window) << " to=" << sci(bias_pump_end) << "\n"
         << "echo \"idle $&i_idle\" > bias_pump.txt\necho \"up $&i_up\" >> bias_pump.txt\necho \"dn $&i_dn\" >> bias_pump.txt\n"
         << "linearize\n"
         << "set filetype=ascii\n"
         << "write bias_start.raw\n"
         << ".endc\n.end\n";
    write_text(setting.dir + "/bias_start.sp", deck.str());
    double cpu = run_ngspice(setting, "bias_start");
    BiasStart start = read_bias_start(setting.dir, search.icp_code);
    start.cpu = cpu;
    return start;
}

BiasStart read_bias_start(const std::string& dir, int icp_code)
{
    BiasStart start{};
    measure::Raw raw = measure::read_raw(dir + "/bias_start.raw");
    std::size_t samples = std::size_t(bias_start_samples) * 11 / 10 + 1;
    if (raw.points.size() != samples)
        throw Error("the bias start run holds " + std::to_string(raw.points.size()) + " points, not " + std::to_string(samples));
    const std::vector<double>&last = raw.points[std::size_t(bias_start_samples)], &before = raw.points[std::size_t(bias_start_samples) - 1];
    if (std::fabs(last[raw.index("time")] - bias_start_time) > 1e-12)
        throw Error("the bias start run ends at " + fixed(last[raw.index("time")] * 1e6, 4) + " us");

    // ngspice's sign: into the meter's plus node, which the bias drives
    std::size_t meter = raw.index("i(vicpref)");
    start.icpref = last[meter];
    start.drift = (before[meter] - last[meter]) / last[meter];
    if (!(start.icpref > 0))
        throw Error("the bias gives the pump no current");
    if (std::fabs(start.drift) > bias_start_drift_limit)
        throw Error("icpref still moves " + fixed(start.drift * 1e6, 0) + " ppm in the last 18 reference periods of the bias start run");

    // circuit nodes of the bias and the pump, and the nets they drive; devices' internal nodes are named with #
    for (std::size_t k = 0; k < raw.names.size(); ++k) {
        const std::string& name = raw.names[k];
        if (name.size() < 4 || name.rfind("v(", 0) != 0 || name.find('#') != std::string::npos)
            continue;
        std::string node = name.substr(2, name.size() - 3);
        if (node.rfind("xbias.", 0) == 0 || node.rfind("xcp.", 0) == 0 || node == "icpref" || node == "ivtoi")
            start.nodes.push_back({node, last[k]});
    }
    if (start.nodes.size() < 50)
        throw Error("the bias start run names only " + std::to_string(start.nodes.size()) + " nodes of the bias and the pump");

    // into vctrl's source with UP on, out of it with DN on, each less the idle leakage
    std::map<std::string, double> currents = read_named(dir + "/bias_pump.txt", {"idle", "up", "dn"});
    start.icp_up = currents["up"] - currents["idle"];
    start.icp_dn = currents["idle"] - currents["dn"];
    if (!(start.icp_up > 0) || !(start.icp_dn > 0))
        throw Error("the pump at code " + std::to_string(icp_code) + " gives " + fixed(start.icp_up * 1e6, 3) + " uA up and "
                    + fixed(start.icp_dn * 1e6, 3) + " uA down");
    return start;
}

// the bias start's final state as initial conditions, with the nets' names prefixed for the top subcircuit
std::string bias_state(const BiasStart& start, const std::string& prefix)
{
    std::vector<std::pair<std::string, double>> nodes;
    for (const auto& [node, value] : start.nodes)
        nodes.push_back({prefix + node, value});
    return "* bias and pump in their running state, from the bias start run\n" + bench::initial_conditions(nodes);
}

struct WholeDeck {
    std::string name;
    std::string title;
    std::string reference;
    std::string cp_en;
    bool step = false;
    double release = -1;
    double end = 0;
    std::string saves;
    std::string written;
    std::string bias;
    std::string start;
    std::string options;
};

void write_whole_deck(const Setting& setting, const Search& search, const WholeDeck& run)
{
    std::ostringstream deck;
    deck << "poptile " << run.title << " at the " << setting.corner << " corner, band " << search.band << ", pump code " << search.icp_code
         << "\n"
         << includes(setting, true) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << "xpll vdd 0 ref_clk pll_en cp_en force_mid band0 band1 band2 icp0 icp1 icp2 icp3 icp4 icp5 icp6 clk_en\n"
         << "+ p0 p1 p2 p3 s0 s1 clk_out clk_div div_en force_mid force_mid vctrl_high vctrl_low poptile\n"
         << "cload clk_out 0 100f\n"
         << "xclk_div_load clk_div_load clk_div vbench 0 sg13g2_buf_1\n"
         << "xvctrl_high_load vctrl_high_load vctrl_high vbench 0 sg13g2_buf_1\n"
         << "xvctrl_low_load vctrl_low_load vctrl_low vbench 0 sg13g2_buf_1\n\n"
         << run.reference << "\n"
         << held("pll_en", true) << held("div_en", true) << run.cp_en << held("force_mid", false) << held("clk_en", true)
         << code("band", search.band, 3)
         << code("icp", search.icp_code, 7) << "\n"
         << modulator(run.step, run.release) << "\n"
         << "* xspice devices otherwise cut the truncation tolerance to 1 and add time points\n"
         << "* KLU takes 7 to 12% off the whole deck's run and moves none of its edges by a femtosecond\n"
         << ".options method=trap xtrtol=7 klu" << run.options << "\n"
         << "* The ring starts from its tap held low. The prescaler output is held high in the operating point,\n"
         << "* because the counters' TSPC flops leave their outputs floating while their clock is low and at\n"
         << "* the fast corner the deck then has no operating point. The probe and the ten-cycle run start alike.\n"
         << ".ic v(xpll.xfilter.c1)=" << fixed(search.vctrl, 5) << " v(xpll.vctrl)=" << fixed(search.vctrl, 5)
         << " v(xpll.ring_out)=0 v(xpll.pout)={vdd}\n"
         << run.bias << run.start << "\n"
         << ".control\n"
         << "save " << run.saves << "\n"
         << "tran 20p " << sci(run.end) << " 0 " << sci(1 / target / 50) << "\n"
         << run.written << ".endc\n.end\n";
    write_text(setting.dir + "/" + run.name + ".sp", deck.str());
}

std::vector<measure::Trace> read_run(const std::string& dir, const std::string& name, std::size_t vectors, double end)
{
    std::vector<measure::Trace> traces = measure::read_wrdata(dir + "/" + name + ".txt");
    if (traces.size() != vectors)
        throw Error(name + ".txt: " + std::to_string(traces.size()) + " vectors, expected " + std::to_string(vectors));
    if (traces[0].time.back() < end * (1 - 1e-6))
        throw Error("the " + name + " run stopped at " + fixed(traces[0].time.back() * 1e9, 3) + " ns");
    return traces;
}

// first divider edges of the whole deck from its start state, with the pump idle
struct Probe {
    double first_edge;
    double divider_delay;
    double rise;
    double reference_delay;
    std::vector<std::pair<std::string, double>> solution;
    double cpu;
};

Probe run_probe(const Setting& setting, const Search& search, const BiasStart& bias)
{
    const double reference_start = 5e-9;
    WholeDeck run;
    run.name = "probe";
    run.title = "start of the whole deck with the pump idle";
    run.reference = bench::reference_source(reference_start, fref);
    run.cp_en = held("cp_en", false);
    run.end = probe_time;
    run.saves = "v(ref_clk) v(clk_div) v(xpll.clk_pre)";
    run.written = "wrdata probe.txt v(ref_clk) v(clk_div) v(xpll.clk_pre)\n";
    run.bias = bias_state(bias, "xpll.");
    write_whole_deck(setting, search, run);

    Probe probe{};
    probe.cpu = run_ngspice(setting, "probe");
    std::vector<measure::Trace> traces = read_run(setting.dir, "probe", 3, probe_time);
    double half = setting.vdd / 2;
    std::vector<double> reference = measure::crossings(traces[0], half, measure::Edge::rising);
    std::vector<double> divider = measure::crossings(traces[1], half, measure::Edge::rising);
    std::vector<double> ring = measure::crossings(traces[2], half, measure::Edge::rising);
    if (reference.empty() || divider.size() < 2)
        throw Error("the probe run shows " + std::to_string(divider.size()) + " divider edges and " + std::to_string(reference.size())
                    + " reference edges");

    // The ten-cycle run needs time before its first edge to release the pump and the modulator, so
    // an earlier edge from the counters' start state is passed over. Two divider edges a reset ratio
    // apart show a divider that counts from its start state.
    auto first = std::lower_bound(divider.begin(), divider.end(), probe_earliest);
    if (first == divider.end() || first + 1 == divider.end())
        throw Error("the probe run shows no two divider edges after " + fixed(probe_earliest * 1e9, 0) + " ns");
    probe.first_edge = *first;
    double period = *(first + 1) - *first, expected = reset_ratio / target;
    if (std::fabs(period / expected - 1) > 0.01)
        throw Error("the probe's first divider period is " + fixed(period * 1e9, 3) + " ns, not " + fixed(expected * 1e9, 3) + " ns");

    auto before = std::lower_bound(ring.begin(), ring.end(), probe.first_edge);
    if (before == ring.begin())
        throw Error("no ring edge before the first divider edge");
    probe.divider_delay = probe.first_edge - *(before - 1);

    std::vector<double> low = measure::crossings(traces[1], 0.1 * setting.vdd, measure::Edge::rising, probe.first_edge - 1e-9, probe.first_edge);
    std::vector<double> high = measure::crossings(traces[1], 0.9 * setting.vdd, measure::Edge::rising, probe.first_edge, probe.first_edge + 1e-9);
    if (low.size() != 1 || high.size() != 1)
        throw Error("the probe's divider edge has no clean rise");
    probe.rise = high[0] - low[0];

    probe.reference_delay = reference[0] - (reference_start + 50e-12);
    probe.solution = bench::initial_solution(setting.dir + "/probe.log");
    return probe;
}

// where the modulator's own phase puts divider edge k, from reset, relative to a uniform reference
std::vector<double> modulator_phase(int count)
{
    std::vector<int> ratios = mash_ratios(integer, frac, count);
    std::vector<double> phase{0};
    // the period from edge 1 runs the reset ratio, and every later one the ratio before it
    int length = reset_ratio;
    for (int k = 1; k < count; ++k) {
        phase.push_back(phase.back() + (length - nmean_before) / target);
        length = ratios[std::size_t(k - 1)];
    }
    return phase;
}

struct Settle {
    measure::Lock lock;
    measure::PhaseError phase;
    double start_vctrl;
    double offset;
    double static_offset;
    double edge_spread;
    double cpu;
};

// Breakpoints about each reference edge: in lock every 70 ps where divider edges and pump pulses
// fall, every 200 ps on the flanks where late divider edges, the hold's start and the count's change
// fall, and every 400 ps where the hold ends. While the initial error is pulled in, which no figure
// reads, the window is wider and every 400 ps throughout. The divider's hold ends
// 5.3 ns after its edge, and an end of the hold reached by a long time step has stopped ngspice with
// a time step too small. ngspice restarts at a tenth of the gap after each corner and at most doubles
// its step, so no step between two corners 400 ps apart exceeds 160 ps.
std::string comb(double first, double until, double hold_time)
{
    std::ostringstream text;
    text << "vcomb comb 0 pwl(0 0";
    int level = 0;
    double last = 0;
    auto corner = [&](double t) {
        if (t > last + 1e-13 && t < until) {
            level = 1 - level;
            text << " " << sci(t) << " " << level;
            last = t;
        }
    };
    for (double reference = first; reference < until; reference += tref) {
        bool wide = reference < first + comb_wide_time;
        double earliest = wide ? -3.4e-9 : -comb_core_before, latest = wide ? 3.0e-9 : comb_latest, reach = wide ? 3.4e-9 : 1.4e-9;
        double core_start = reference - comb_core_before, core_end = reference + comb_core_after;
        double flank_end = reference + latest + clock_delay + 0.5e-9;
        double hold_start = reference + earliest + clock_delay + hold_time - 0.4e-9;
        double hold_end = reference + latest + clock_delay + hold_time + 0.1e-9;

        // early flank on a grid that meets the core's start
        int early = int(std::ceil((reach - comb_core_before) / comb_hold - 1e-6));
        for (int k = early; k > 0; --k)
            corner(core_start - k * comb_hold);
        double t = core_start;
        for (; t < core_end - 1e-13; t += wide ? comb_hold : comb_core)
            corner(t);

        // late flank, then the ends of the hold up to the first corner past the latest
        for (; t < flank_end - 1e-13; t += wide ? comb_hold : comb_flank)
            corner(t);
        for (t = std::max(t, hold_start);; t += comb_hold) {
            corner(t);
            if (t >= hold_end)
                break;
        }
    }
    text << ")\nrcomb comb 0 1meg\n";
    return text.str();
}

Settle measure_settle(const std::string& dir, double vdd);

void write_settle(const Setting& setting, const Search& search, const Probe& probe, const BiasStart& bias, double hold_time,
                  const std::string& options, double& start_vctrl)
{
    Spline tuning(search.points, search.frequencies);
    auto [rail_offset, rail_slope] = rail_line(search);
    double low = bench::window_low(setting.vdd), high = bench::window_high(setting.vdd);
    start_vctrl = tuning.solve(nmean_before * fref, low, high);
    double f0 = nmean_before * fref, f1 = nmean_after * fref;
    double first_divider = reset_ratio / f0 + probe.divider_delay;
    double first_reference = first_divider + phase_offset;
    double width = probe.rise * target / 2.197;

    std::ostringstream deck;
    deck << "poptile settling run at the " << setting.corner << " corner, band " << search.band << ", pump code " << search.icp_code << "\n"
         << includes(setting, false) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << "* the first reference edge comes 2 ns after the first divider edge\n"
         << bench::reference_source(first_reference - probe.reference_delay - 50e-12, fref) << "\n"
         << held("pll_en", true) << held("cp_en", true) << held("force_mid", false) << code("icp", search.icp_code, 7) << "\n"
         << "xbias vdd 0 ref_clk pll_en vrail ivtoi icpref bias\n"
         << "xpfd vdd 0 ref_clk clk_div cp_en up upb dn dnb pfd\n"
         << "xcp vdd 0 up upb dn dnb cp_en icpref icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl pll_en cp\n"
         << "* the two window-end legs are off with the force, so their switches share its held level\n"
         << "xfilter vdd 0 vctrl force_mid force_mid force_mid filter\n"
         << "xclk_div_load clk_div_load clk_div vbench 0 sg13g2_buf_1\n"
         << "* the vtoi's input diode and the gates that share it\n"
         << "xvtoi_input ivtoi ivtoi 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u\n"
         << "xvtoi_gates 0 ivtoi 0 0 sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u\n\n"
         << "* wire loads of the top level\n"
         << "cw_vctrl vctrl 0 40f\ncw_icpref icpref 0 40f\ncw_ivtoi ivtoi 0 10f\ncw_vrail_sense vrail 0 5f\ncw_clk_div clk_div 0 20f\n"
         << "cw_up up 0 5f\ncw_upb upb 0 5f\ncw_dn dn 0 5f\ncw_dnb dnb 0 5f\ncw_ref_clk ref_clk 0 20f\n\n"
         << "* behavioural oscillator: the chain's tuning curve in GHz and its ring rail, both against vctrl\n"
         << "bfrequency frequency 0 v = " << tuning.expression("v(vctrl)", 1e-9) << "\n"
         << "brail rail_source 0 v = " << sci(rail_offset) << " + " << sci(rail_slope) << " * v(vctrl)\n"
         << "rrail rail_source vrail 1k\n\n"
         << "* Ring phase less its nominal, in cycles. The nominal phase is exact in the expressions below,\n"
         << "* so the integrated quantity stays within a few cycles and keeps its precision.\n"
         << "bdeviation 0 deviation i = 1e-12 * (1e9 * v(frequency) - (time < " << sci(step_time) << " ? " << sci(f0) << " : " << sci(f1)
         << "))\n"
         << "cdeviation deviation 0 1p\n"
         << "rdeviation deviation 0 1e14\n\n"
         << "* behavioural divider: phase past the count end, delayed by the measured divider and retime delay\n"
         << "bcount count 0 v = v(c0)";
    for (int bit = 1; bit < 15; ++bit)
        deck << " + " << (1 << bit) << " * v(c" << bit << ")";
    deck << "\n"
         << "bpast past 0 v = (time < " << sci(step_time) << " ? " << sci(f0) << " * time : " << sci(f0 * step_time) << " + " << sci(f1)
         << " * (time - " << sci(step_time) << ")) + v(deviation) - 1e9 * v(frequency) * " << sci(probe.divider_delay) << " - v(count)\n"
         << "* The edge rises as the retime flop's did in the probe run, and is held high while the count end\n"
         << "* moves. It is held low for the first nanosecond, before the modulator's count end reaches the deck.\n"
         << "bdivider divider_source 0 v = {vdd} * (1 - (1 - (time < 1n ? 0 : 0.5 + 0.5 * tanh(v(past) / " << sci(width)
         << "))) * (1 - v(hold)))\n"
         << "rdivider divider_source clk_div " << divider_source << "\n\n"
         << "* modulator and count end\n"
         << ".model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=" << sci(clock_delay) << " fall_delay=20p\n"
         << ".model count_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p\n"
         << ".model hold_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=40p\n"
         << ".model hold_delay d_buffer rise_delay=" << sci(hold_time) << " fall_delay=" << sci(hold_time) << "\n"
         << ".model fast_inverter d_inverter rise_delay=1p fall_delay=1p\n"
         << ".model fast_and d_and rise_delay=1p fall_delay=1p\n"
         << ".model modulator d_cosim simulation=\"ivlng\" delay=20p\n"
         << sim_args("mash_phase.vvp", true)
         << "aclock [clk_div rst_n] [clk_d rst_d] clock_in\n"
         << "amash [clk_d rst_d] [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d c11_d c12_d c13_d c14_d n0_d n1_d n2_d n3_d n4_d]"
            " modulator\n"
         << "acount [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d c11_d c12_d c13_d c14_d n0_d n1_d n2_d n3_d n4_d]\n"
         << "+ [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 n0 n1 n2 n3 n4] count_out\n"
         << "adelay clk_d clk_late hold_delay\n"
         << "ainvert clk_late clk_late_n fast_inverter\n"
         << "aand [clk_d clk_late_n] hold_d fast_and\n"
         << "ahold [hold_d] [hold] hold_out\n"
         << "vreset rst_n 0 pwl(0 0 10n 0 10.08n {vdd})\n\n"
         << "* Time-step comb. Its corners are breakpoints, so every divider edge and pump pulse near a\n"
         << "* reference edge is resolved by the time step. It drives nothing but its own load.\n"
         << comb(first_reference, run_time, hold_time) << "\n"
         << ".options method=trap xtrtol=7" << options << "\n"
         << ".ic v(xfilter.c1)=" << fixed(start_vctrl, 6) << " v(vctrl)=" << fixed(start_vctrl, 6) << " v(deviation)=0\n"
         << bias_state(bias, "") << "\n"
         << ".control\n"
         << "save v(ref_clk) v(clk_div) v(past) v(n0) v(n1) v(n2) v(n3) v(n4) v(vctrl)\n"
         << "tran 20p " << sci(run_time) << " 0 2n\n"
         << "let ratio = v(n0) + 2 * v(n1) + 4 * v(n2) + 8 * v(n3) + 16 * v(n4)\n"
         << "wrdata settle.txt v(ref_clk) v(clk_div) v(past) ratio v(vctrl)\n"
         << ".endc\n.end\n";
    write_text(setting.dir + "/settle.sp", deck.str());
}

Settle run_settle(const Setting& setting, const Search& search, const Probe& probe, const BiasStart& bias, const std::string& options = "")
{
    double start_vctrl = 0, cpu = 0;
    link_compiled(setting, "mash_phase.vvp");

    // An analog time point a rounding error before an XSPICE event stops ngspice with a time step
    // too small, which has been seen once in a whole run. The run is then repeated once with
    // another hold time, which moves every event that the hold makes.
    for (std::size_t attempt = 0;; ++attempt) {
        write_settle(setting, search, probe, bias, hold_times[attempt], options, start_vctrl);
        try {
            cpu += run_ngspice(setting, "settle");
            break;
        } catch (const Error& error) {
            bool step = read_text(setting.dir + "/settle.log").find("Timestep too small") != std::string::npos;
            if (attempt + 1 == hold_times.size() || !step)
                throw;
            note("settling run stopped (" + std::string(error.what()) + "); repeated with a hold of " + fixed(hold_times[attempt + 1] * 1e9, 2)
                 + " ns");
        }
    }
    Settle settle = measure_settle(setting.dir, setting.vdd);
    settle.cpu = cpu;
    settle.start_vctrl = start_vctrl;
    return settle;
}

Settle measure_settle(const std::string& dir, double vdd)
{
    Settle settle{};
    std::vector<measure::Trace> traces = read_run(dir, "settle", 5, run_time);
    double half = vdd / 2, end = traces[0].time.back();
    std::vector<double> reference = measure::crossings(traces[0], half, measure::Edge::rising);
    std::vector<double> divider = measure::crossings(traces[1], half, measure::Edge::rising);
    measure::PhaseError phase = measure::phase_error(reference, divider, end);

    // the ratio sequence must average the programmed ratio on either side of the step
    std::vector<double> ratios = measure::divider_ratios(traces[3], divider, 1);
    auto average = [&](double from, double to) {
        double sum = 0;
        int count = 0;
        for (std::size_t k = 0; k < ratios.size(); ++k)
            if (divider[k] > from && divider[k] < to && std::isfinite(ratios[k])) {
                sum += ratios[k];
                ++count;
            }
        if (count < 64)
            throw Error("the settling run has too few divider periods between " + fixed(from * 1e6, 2) + " and " + fixed(to * 1e6, 2) + " us");
        return std::make_pair(sum, count);
    };
    for (auto [from, to, nmean] : {std::make_tuple(step_time - 66 * tref, step_time, nmean_before),
                                   std::make_tuple(end - 66 * tref, end, nmean_after)}) {
        auto [sum, count] = average(from, to);
        if (std::fabs(sum / count - nmean) > 2.0 / count)
            throw Error("the settling run's ratios average " + fixed(sum / count, 4) + ", not " + fixed(nmean, 4));
    }

    settle.lock = measure::lock_decision(phase, step_time, nmean_before, nmean_after);
    settle.phase = phase;

    // mean phase error over the window before the step, and the static offset less the modulator's own phase
    const measure::Window& before = settle.lock.before_step;
    double sum = 0;
    for (std::size_t i = before.first; i < before.last; ++i)
        sum += phase.error[i];
    settle.offset = sum / double(before.last - before.first);
    std::vector<double> own(phase.size(), 0.0);
    for (std::size_t i = before.first; i + 1 < before.last; ++i) {
        int edge = phase.divider_index[i];
        if (phase.divider_index[i + 1] != edge + 1 || edge < 0 || std::size_t(edge) >= ratios.size())
            throw Error("the settling run's divider edges before the step are not one a reference cycle");
        own[i + 1] = own[i] + (ratios[std::size_t(edge)] - nmean_before) * before.tvco;
    }
    settle.static_offset = measure::static_offset(phase.error, own, before.first, before.last, sequence_period);

    // every judged divider edge must follow the behavioural phase by the same small delay
    std::vector<double> zero = measure::crossings(traces[2], 0, measure::Edge::rising);
    double shortest = std::numeric_limits<double>::infinity(), longest = -shortest;
    for (const measure::Window* window : {&settle.lock.before_step, &settle.lock.at_end})
        for (std::size_t i = window->first; i < window->last; ++i) {
            double edge = divider[std::size_t(phase.divider_index[i])];
            auto crossing = std::lower_bound(zero.begin(), zero.end(), edge);
            if (crossing == zero.end() || (crossing != zero.begin() && edge - *(crossing - 1) < *crossing - edge))
                --crossing;
            if (crossing == zero.end())
                throw Error("a divider edge of the settling run has no phase crossing near it");
            double delay = edge - *crossing;
            shortest = std::min(shortest, delay);
            longest = std::max(longest, delay);
        }
    settle.edge_spread = longest - shortest;
    return settle;
}

struct TenCycles {
    int wrong_counts;
    int slips;
    double charge;
    double expected;
    double gain;
    double power;
    double cpu;
};

std::string filter_current()
{
    std::string text;
    for (const char* plate : {"xc2", "xc1a", "xc1b", "xc1c", "xc1d"})
        text += std::string(text.empty() ? "" : " + ") + "@c.xpll.xfilter." + plate + ".c1[i]";
    return text + " + @c.xpll.cw_vctrl[i]";
}

struct TenPlan {
    std::vector<double> quantization;
    double mean;
    std::vector<double> planned, crossings;
    double end;
};

TenPlan plan_ten_cycles(double first_edge, double offset)
{
    // the reference sits where the loop in lock would put it: the modulator's phase about its
    // mean over one sequence period, plus the settling run's static offset
    TenPlan plan;
    plan.quantization = modulator_phase(17);
    plan.mean = std::accumulate(plan.quantization.begin() + 1, plan.quantization.begin() + 17, 0.0) / 16;
    int cycles = dropped_cycles + 2 * moved_cycles;
    for (int k = -2; k <= cycles + 2; ++k) {
        double edge = first_edge + (k - 1) * tref + plan.mean - offset;
        if (k >= 1 && k <= cycles)
            plan.planned.push_back(edge);
        if (k > dropped_cycles && k <= dropped_cycles + moved_cycles)
            edge -= reference_move;
        else if (k > dropped_cycles + moved_cycles && k <= cycles)
            edge += reference_move;
        plan.crossings.push_back(edge);
    }
    plan.end = plan.planned.back() + 3e-9;
    return plan;
}

TenCycles measure_ten_cycles(const std::string& dir, double vdd, double icp, const TenPlan& plan);

// At its start the ten-cycle deck is the probe's, with the same initial conditions, so the probe's
// operating point is given to Newton as .nodeset, so that the run's operating point starts from a
// converged solution. Only the top subcircuit's nodes are set, because a nodeset on the bench's own
// nets stopped ngspice with out of memory.
std::string probe_start(const Probe& probe, const BiasStart& bias)
{
    std::set<std::string> held{"xpll.xfilter.c1", "xpll.vctrl", "xpll.ring_out", "xpll.pout"};
    for (const auto& [node, value] : bias.nodes)
        held.insert("xpll." + node);
    std::vector<std::pair<std::string, double>> nodes;
    for (const auto& [node, value] : probe.solution)
        if (node.rfind("xpll.", 0) == 0 && !held.count(node))
            nodes.push_back({node, value});
    return "* the probe's operating point\n" + bench::initial_conditions(nodes, ".nodeset");
}

TenCycles run_ten_cycles(const Setting& setting, const Search& search, const Probe& probe, const BiasStart& bias, double offset,
                         const std::string& options = "")
{
    TenPlan plan = plan_ten_cycles(probe.first_edge, offset);
    double end = plan.end;

    std::vector<std::string> saves{"v(ref_clk)", "v(clk_div)", "v(xpll.clk_pre)", "v(vdd)", "i(vsupply)"};
    WholeDeck run;
    run.name = "tran10";
    run.title = "whole deck for ten reference cycles in lock";
    run.reference = moved_reference(plan.crossings, probe.reference_delay, end);
    run.cp_en = enable_before(probe.first_edge - 8e-9);
    run.release = probe.first_edge - 5e-9;
    run.end = end;
    run.saves = "v(ref_clk) v(clk_div) v(xpll.clk_pre) v(n0) v(n1) v(n2) v(n3) v(n4) v(vdd) i(vsupply) " + filter_current();
    run.written = "let ratio = (v(n0) + 2 * v(n1) + 4 * v(n2) + 8 * v(n3) + 16 * v(n4)) / v(vdd)\n"
                  "let ifilter = " + filter_current() + "\n"
                  "wrdata tran10.txt v(ref_clk) v(clk_div) v(xpll.clk_pre) ratio ifilter v(vdd) i(vsupply)\n";
    run.bias = bias_state(bias, "xpll.");
    run.start = probe_start(probe, bias);
    run.options = options;
    write_whole_deck(setting, search, run);

    double cpu = run_ngspice(setting, "tran10");
    TenCycles result = measure_ten_cycles(setting.dir, setting.vdd, 0.5 * (bias.icp_up + bias.icp_dn), plan);
    result.cpu = cpu;
    return result;
}

TenCycles measure_ten_cycles(const std::string& dir, double vdd, double icp, const TenPlan& plan)
{
    const std::vector<double>&quantization = plan.quantization, &planned = plan.planned, &crossings = plan.crossings;
    double mean = plan.mean, end = plan.end;
    int cycles = dropped_cycles + 2 * moved_cycles;
    TenCycles result{};
    std::vector<measure::Trace> traces = read_run(dir, "tran10", 7, end);
    double half = vdd / 2;
    std::vector<double> reference = measure::crossings(traces[0], half, measure::Edge::rising);
    std::vector<double> divider = measure::crossings(traces[1], half, measure::Edge::rising);
    std::vector<double> ring = measure::crossings(traces[2], half, measure::Edge::rising);
    const measure::Trace &ratio = traces[3], &current = traces[4];

    // each planned reference edge, its divider edge and its pump charge
    std::vector<double> error, charge;
    for (std::size_t k = 0; k < planned.size(); ++k) {
        double expected = crossings[k + 3];
        auto nearest = [&](const std::vector<double>& edges, double at) {
            auto next = std::lower_bound(edges.begin(), edges.end(), at);
            if (next == edges.end() || (next != edges.begin() && at - *(next - 1) < *next - at))
                --next;
            if (next == edges.end() || std::fabs(*next - at) > tref / 2)
                throw Error("no edge near " + fixed(at * 1e9, 3) + " ns in the ten-cycle run");
            return *next;
        };
        double r = nearest(reference, expected);
        if (std::fabs(r - expected) > 20e-12)
            throw Error("reference edge " + std::to_string(k + 1) + " crosses at " + fixed(r * 1e9, 4) + " ns, planned "
                        + fixed(expected * 1e9, 4) + " ns");
        double d = nearest(divider, r);
        int inside = int(std::count_if(divider.begin(), divider.end(), [&](double t) { return std::fabs(t - r) < tref / 2; }));
        result.slips += inside != 1;
        error.push_back(d - r);
        double from = r - tref / 2, to = std::min(r + tref / 2, current.time.back());
        charge.push_back(measure::mean(current, from, to) * (to - from));
    }

    // ring cycles in every whole divider period against the ratio the modulator presented one period before
    // from the divider edge planned as the first, since the counters' start state can give one earlier
    std::vector<double> periods;
    for (double t : divider)
        if (t >= planned.front() - tref / 2 && t <= end)
            periods.push_back(t);
    for (std::size_t k = 0; k + 1 < periods.size(); ++k) {
        double shown = k == 0 ? measure::value_at(ratio, periods[0] - 1e-9) : measure::value_at(ratio, 0.5 * (periods[k - 1] + periods[k]));
        int count = int(std::count_if(ring.begin(), ring.end(), [&](double t) { return t > periods[k] && t <= periods[k + 1]; }));
        int presented = int(std::lround(shown));
        std::vector<int> sequence = mash_ratios(integer, frac, int(k) + 1);
        int planned_ratio = k == 0 ? reset_ratio : sequence[k - 1];
        if (count != presented || presented != planned_ratio) {
            ++result.wrong_counts;
            note("divider period " + std::to_string(k + 1) + " counts " + std::to_string(count) + " ring cycles, the modulator showed "
                 + std::to_string(presented) + " and the sequence from reset is " + std::to_string(planned_ratio));
        }
    }
    if (periods.size() < std::size_t(cycles))
        throw Error("the ten-cycle run shows " + std::to_string(periods.size()) + " divider edges");

    // late less early, with the modulator's own phase error taken out; icp is the mean of the pump's UP
    // and DN currents at its code with the bias in its running state
    double early = 0, late = 0;
    for (int k = dropped_cycles; k < cycles; ++k) {
        double own = icp * (quantization[std::size_t(k)] - mean);
        (k < dropped_cycles + moved_cycles ? early : late) += charge[std::size_t(k)] - own;
        note("cycle " + std::to_string(k + 1) + ": phase error " + fixed(error[std::size_t(k)] * 1e12, 1) + " ps, charge "
             + fixed(charge[std::size_t(k)] * 1e15, 2) + " fC, modulator's part " + fixed(own * 1e15, 2) + " fC");
    }
    result.charge = late - early;
    result.expected = -icp * 2 * moved_cycles * reference_move;

    // charge against phase error over the judged cycles, the pump's effective current
    double n = 0, se = 0, sq = 0, see = 0, seq = 0;
    for (int k = dropped_cycles; k < cycles; ++k) {
        double e = error[std::size_t(k)], q = charge[std::size_t(k)];
        n += 1;
        se += e;
        sq += q;
        see += e * e;
        seq += e * q;
    }
    result.gain = (n * seq - se * sq) / (n * see - se * se);

    double from = planned[std::size_t(dropped_cycles)] - tref / 2;
    result.power = measure::supply_power(traces[5], traces[6], from, traces[5].time.back());
    if (!(result.power > 0))
        throw Error("the supply delivers no power");
    return result;
}

// the model bench's block measurements at this corner, in a folder of their own, with only the searched
// band's tuning curve and the pump swept at its code and vctrl
double run_model_bench(const Setting& setting, const Search& search, const BiasStart& bias, const std::string& dir)
{
    mkdir(dir.c_str(), 0755);

    // the bias start's state and output, so that the model bench need not settle the bias again
    std::ostringstream state;
    state << std::setprecision(10) << "icpref " << bias.icpref << "\n";
    for (const auto& [node, value] : bias.nodes)
        if (node.rfind("xbias.", 0) == 0 || node == "icpref" || node == "ivtoi")
            state << node << " " << value << "\n";
    std::string state_path = dir + "/bias_state.txt";
    write_text(state_path, state.str());

    std::string log = dir + "/model_bench.log", program = setting.root + "/build/bin/model_bench";
    pid_t child = fork();
    if (child < 0)
        throw Error("fork failed");
    if (child == 0) {
        FILE* out = std::freopen(log.c_str(), "w", stdout);
        if (!out || !std::freopen(log.c_str(), "a", stderr) || chdir(setting.root.c_str()) != 0)
            _exit(127);
        setenv("SIGNOFF_DIR", dir.c_str(), 1);
        setenv("SIGNOFF_HEADER", setting.header.c_str(), 1);
        setenv("SIGNOFF_NETLIST", setting.netlist.c_str(), 1);
        std::string band = std::to_string(search.band), code = std::to_string(search.icp_code), vctrl = sci(search.vctrl);
        execl(program.c_str(), program.c_str(), "--measure-only", "--lock", band.c_str(), code.c_str(), vctrl.c_str(), "--bias",
              state_path.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    rusage usage{};
    if (wait4(child, &status, 0, &usage) < 0)
        throw Error("wait for the model bench failed");
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error("the model bench failed, see " + log);
    return double(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// sequence-period means of the phase error from the first reference edge after the step
std::vector<double> step_means(const std::vector<double>& reference, const std::vector<double>& error, double step, std::size_t blocks)
{
    std::size_t first = std::size_t(std::lower_bound(reference.begin(), reference.end(), step) - reference.begin());
    if (first + blocks * agreement_block > error.size())
        throw Error("a step record holds fewer than " + std::to_string(blocks) + " sequence periods after the step");
    std::vector<double> after(error.begin() + long(first), error.begin() + long(first + blocks * agreement_block));
    return measure::block_means(after, 0, agreement_block);
}

// the model's step fitted at every placement in the modulator's sequence
struct Placements {
    std::vector<double> unity_gain, phase_margin, offset;
};

struct Agreement {
    double error;
    double offset;
    double cpu;
    std::optional<measure::LoopFit> run_fit;
    std::optional<measure::LoopFit> model_fit;
    std::string fit_failure;
    double small_signal_unity;
    std::optional<Placements> placements;
    std::string placement_failure;
};

Agreement model_agreement(const Setting& setting, const Search& search, const BiasStart& bias, const Settle& settle)
{
    Agreement agreement{};
    std::string dir = setting.dir + "/model";
    agreement.cpu = run_model_bench(setting, search, bias, dir);
    model::Parameters parameters = model::read_parameters(dir + "/model.params");

    // the settling run's start: C1 and vctrl preset, the first divider edge 2 ns ahead of the reference
    model::FracStep step;
    step.band = search.band;
    step.icp = search.icp_code;
    step.c1 = settle.start_vctrl;
    step.vctrl = settle.start_vctrl;
    step.phase_error = -phase_offset;
    step.int_before = integer;
    step.frac_before = std::uint16_t(frac);
    step.int_after = integer;
    step.frac_after = std::uint16_t(frac_step);

    // The model's first reference edge comes one period after its start, and the run's comes later.
    // The model runs on the run's time less that difference, so that its step falls at the same place
    // in the reference period and in the modulator's sequence, and both records are read from there.
    if (settle.phase.reference.empty())
        throw Error("the run has no reference edge");
    double shift = settle.phase.reference.front() - tref;
    if (shift < 0 || shift >= tref)
        throw Error("the run's first reference edge at " + fixed(settle.phase.reference.front() * 1e9, 3) + " ns is not in its second period");
    step.step_time = step_time - shift;
    step.end_time = run_time - shift;
    model::PhaseErrors modelled = model::frac_step(parameters, step);

    std::size_t blocks = std::size_t((run_time - step_time) / tref) / agreement_block - 1;
    std::vector<double> measured = step_means(settle.phase.reference, settle.phase.error, step_time, blocks);
    std::vector<double> predicted = step_means(modelled.reference, modelled.error, step_time - shift, blocks);
    std::ostringstream record;
    for (std::size_t b = 0; b < blocks; ++b)
        record << b << " " << sci(measured[b]) << " " << sci(predicted[b]) << "\n";
    write_text(setting.dir + "/agreement.txt", record.str());
    agreement.error = measure::agreement_error(measured, predicted, agreement_final_blocks);

    // the static phase offset is no part of the response, so it is printed on its own
    auto final_value = [&](const std::vector<double>& means) {
        return std::accumulate(means.end() - long(agreement_final_blocks), means.end(), 0.0) / double(agreement_final_blocks);
    };
    agreement.offset = final_value(predicted) - final_value(measured);

    // unity-gain frequency, phase margin and static offset fitted to each record by one method
    double rate = (nmean_after - nmean_before) / nmean_before;
    try {
        agreement.run_fit = measure::fit_loop(settle.phase.reference, settle.phase.error, step_time, rate);
        agreement.model_fit = measure::fit_loop(modelled.reference, modelled.error, step_time - shift, rate);
    } catch (const measure::Error& error) {
        agreement.fit_failure = error.what();
    }

    // The model's own small-signal loop after the step, at the run's band and code, without the feed's
    // pole, which the event-driven loop does not hold. The model's tuning curve is linear between its
    // measured points, so its slope jumps at each of them, and where the step's vctrl passes one the
    // slope at the end is not the one the step ran over. The ring's gain is therefore the curve's
    // secant from the lock point before the step to the one after it.
    model::OperatingPoint small_signal = model::operating_point(parameters, search.band, search.icp_code, nmean_after);
    double vctrl_before = model::vctrl_for(parameters, search.band, nmean_before * fref);
    if (!(small_signal.vctrl > vctrl_before))
        throw Error("the model's lock point after the step lies at or below the one before it");
    small_signal.kv = (nmean_after - nmean_before) * fref / (small_signal.vctrl - vctrl_before);
    small_signal.feed_tau = 0;
    agreement.small_signal_unity = model::margins(parameters, small_signal).unity;

    // the step at every placement in the modulator's sequence, each followed by the same time
    try {
        Placements placements;
        for (std::size_t k = 0; k < sequence_period; ++k) {
            model::FracStep placed = step;
            placed.step_time = step.step_time + double(k) * tref;
            placed.end_time = placed.step_time + (run_time - step_time);
            model::PhaseErrors record = model::frac_step(parameters, placed);
            measure::LoopFit fit = measure::fit_loop(record.reference, record.error, placed.step_time, rate);
            note("model fit with the step " + std::to_string(k) + " reference periods later: unity gain " + fixed(fit.unity_gain / 1e6, 4)
                 + " MHz, phase margin " + fixed(fit.phase_margin, 2) + " deg, static offset " + fixed(fit.offset * 1e12, 1) + " ps");
            placements.unity_gain.push_back(fit.unity_gain);
            placements.phase_margin.push_back(fit.phase_margin);
            placements.offset.push_back(fit.offset);
        }
        agreement.placements = placements;
    } catch (const measure::Error& error) {
        agreement.placement_failure = error.what();
    }
    return agreement;
}

struct Full {
    measure::Lock lock;
    measure::PhaseError phase;
    double power;
    double cpu;
};

Full measure_full(const std::string& dir, double vdd)
{
    Full full{};
    std::vector<measure::Trace> traces = read_run(dir, "full", 4, run_time);
    double half = vdd / 2, end = traces[0].time.back();
    full.phase = measure::phase_error(measure::crossings(traces[0], half, measure::Edge::rising),
                                      measure::crossings(traces[1], half, measure::Edge::rising), end);
    full.lock = measure::lock_decision(full.phase, step_time, nmean_before, nmean_after);
    full.power = measure::supply_power(traces[2], traces[3], end - 1e-6, end);
    return full;
}

Full run_full(const Setting& setting, const Search& search, const Probe& probe, const BiasStart& bias)
{
    // as the settling run: the pump and modulator released before the probe's divider edge, and
    // the reference 2 ns behind it
    WholeDeck run;
    run.name = "full";
    run.title = "closed loop at 985 MHz";
    run.reference = "* the first reference edge comes 2 ns after the first divider edge that the pump sees\n"
                    + bench::reference_source(probe.first_edge + phase_offset - probe.reference_delay - 50e-12, fref);
    run.cp_en = enable_before(probe.first_edge - 8e-9);
    run.step = true;
    run.release = probe.first_edge - 5e-9;
    run.end = run_time;
    run.saves = "v(ref_clk) v(clk_div) v(vdd) i(vsupply)";
    run.written = "wrdata full.txt v(ref_clk) v(clk_div) v(vdd) i(vsupply)\n";
    run.bias = bias_state(bias, "xpll.");
    write_whole_deck(setting, search, run);

    double cpu = run_ngspice(setting, "full");
    Full full = measure_full(setting.dir, setting.vdd);
    full.cpu = cpu;
    return full;
}

void print(const std::string& name, double value, int digits)
{
    std::cout << name << " = " << fixed(value, digits) << "\n";
}

void print_window(const std::string& run, const measure::Lock& lock)
{
    for (auto [name, window] : {std::make_pair("before", lock.before_step), std::make_pair("end", lock.at_end)}) {
        note(run + " window " + name + ": " + std::to_string(window.slips) + " slips, worst error " + fixed(window.worst_error * 1e12, 1)
             + " ps, 16-cycle means span " + fixed(window.span * 1e12, 2) + " ps");
        print(run + "_span_" + name + "_ps", window.span * 1e12, 2);
        print(run + "_worst_error_" + name + "_ps", window.worst_error * 1e12, 1);
        print(run + "_slips_" + name, window.slips, 0);
    }
}

// values the measurements need, kept in the run folder so that a recorded run can be measured again
void record(const std::string& dir, const std::map<std::string, double>& values)
{
    std::ostringstream text;
    for (const auto& [key, value] : values)
        text << key << " " << sci(value) << "\n";
    write_text(dir + "/record.txt", text.str());
}

std::map<std::string, double> read_record(const std::string& dir)
{
    std::istringstream text(read_text(dir + "/record.txt"));
    std::map<std::string, double> values;
    std::string key, value;
    while (text >> key >> value)
        values[key] = std::stod(value);
    for (const char* needed : {"vdd", "band", "icp_code", "start_vctrl"})
        if (!values.count(needed))
            throw Error(dir + "/record.txt: no " + needed);
    return values;
}

bool print_settle(const Settle& settle, const std::string& prefix = "")
{
    print_window(prefix + "settle", settle.lock);
    print(prefix + "settle_offset_ps", settle.offset * 1e12, 1);
    print(prefix + "static_offset_ps", settle.static_offset * 1e12, 1);
    print(prefix + "settle_edge_spread_ps", settle.edge_spread * 1e12, 3);
    bool holds = settle.lock.locked && settle.edge_spread < edge_spread_limit;
    if (settle.edge_spread >= edge_spread_limit)
        note("the settling run's divider edges spread " + fixed(settle.edge_spread * 1e12, 3) + " ps about the behavioural phase, so the "
             "time step did not resolve them");
    print(prefix + "settle_locked", holds ? 1 : 0, 0);
    return holds;
}

bool print_ten_cycles(const TenCycles& ten, const std::string& prefix = "")
{
    double share = ten.charge / ten.expected;
    bool holds = ten.wrong_counts == 0 && ten.slips == 0 && share > charge_low && share < charge_high;
    print(prefix + "tran10_wrong_counts", ten.wrong_counts, 0);
    print(prefix + "tran10_slips", ten.slips, 0);
    print(prefix + "tran10_charge_fc", ten.charge * 1e15, 2);
    print(prefix + "tran10_charge_share", share, 3);
    print(prefix + "tran10_pump_gain_ua", ten.gain * 1e6, 2);
    print(prefix + "tran10_ok", holds ? 1 : 0, 0);
    return holds;
}

// A model that cannot run leaves model_error_pct unprinted, so its row fails on its own.
double print_agreement(const Setting& setting, const Search& search, const BiasStart& bias, const Settle& settle)
{
    try {
        Agreement agreement = model_agreement(setting, search, bias, settle);
        print("model_error_pct", agreement.error * 100, 1);
        print("model_offset_ps", agreement.offset * 1e12, 1);
        if (agreement.run_fit && agreement.model_fit) {
            const measure::LoopFit &run = *agreement.run_fit, &model = *agreement.model_fit;
            for (auto [name, fit] : {std::make_pair("run", run), std::make_pair("model", model)}) {
                note(std::string(name) + " fit: unity gain " + fixed(fit.unity_gain / 1e6, 4) + " MHz, phase margin " + fixed(fit.phase_margin, 2)
                     + " deg, static offset " + fixed(fit.offset * 1e12, 1) + " ps, " + std::to_string(fit.points) + " cycles, residual "
                     + fixed(fit.residual * 1e12, 2) + " ps rms");
                print(std::string("fit_") + name + "_unity_mhz", fit.unity_gain / 1e6, 4);
                print(std::string("fit_") + name + "_pm_deg", fit.phase_margin, 2);
                print(std::string("fit_") + name + "_offset_ps", fit.offset * 1e12, 1);
            }
            print("model_bw_error_pct", std::fabs(model.unity_gain / run.unity_gain - 1) * 100, 2);
            print("model_pm_error_deg", std::fabs(model.phase_margin - run.phase_margin), 2);
            print("model_offset_error_ps", std::fabs(model.offset - run.offset) * 1e12, 1);
            print("model_small_signal_unity_mhz", agreement.small_signal_unity / 1e6, 4);
            print("model_small_signal_error_pct", std::fabs(model.unity_gain / agreement.small_signal_unity - 1) * 100, 2);
        } else {
            note("no loop fit: " + agreement.fit_failure);
        }
        if (agreement.placements) {
            const Placements& placements = *agreement.placements;
            double mean = std::accumulate(placements.unity_gain.begin(), placements.unity_gain.end(), 0.0) / double(placements.unity_gain.size());
            print("model_spread_unity_pct", measure::spread(placements.unity_gain) / mean * 100, 2);
            print("model_spread_pm_deg", measure::spread(placements.phase_margin), 2);
            print("model_spread_offset_ps", measure::spread(placements.offset) * 1e12, 1);
        } else {
            note("no fit over the step's placements: " + agreement.placement_failure);
        }
        print("model_cpu_minutes", agreement.cpu / 60, 2);
        return agreement.cpu;
    } catch (const std::exception& error) {
        note("no model agreement: " + std::string(error.what()));
        return 0;
    }
}

int usage()
{
    std::cerr << "usage: lock_bench [--full | --tolerance | --measure DIR]\n";
    return 2;
}

}

int main(int argc, char** argv)
{
    std::vector<std::string> arguments(argv + 1, argv + argc);
    bool full = arguments.size() == 1 && arguments[0] == "--full";
    bool tolerance = arguments.size() == 1 && arguments[0] == "--tolerance";
    bool again = arguments.size() == 2 && arguments[0] == "--measure";
    if (!arguments.empty() && !full && !tolerance && !again)
        return usage();

    try {
        if (again) {
            const std::string& dir = arguments[1];
            std::map<std::string, double> values = read_record(dir);
            Settle settle{};
            if (values.count("full")) {
                Full result = measure_full(dir, values["vdd"]);
                print_window("full", result.lock);
                print("locked", result.lock.locked ? 1 : 0, 0);
                print("power_mw", result.power * 1e3, 3);
                settle.phase = result.phase;
            } else {
                if (!values.count("first_edge") || !values.count("offset"))
                    throw Error(dir + "/record.txt: no first_edge or offset of a settling run");
                settle = measure_settle(dir, values["vdd"]);
                bool settle_holds = print_settle(settle);
                TenPlan plan = plan_ten_cycles(values["first_edge"], values["offset"]);
                if (!values.count("icp"))
                    throw Error(dir + "/record.txt: no pump current of the bias start run");
                bool ten_holds = print_ten_cycles(measure_ten_cycles(dir, values["vdd"], values["icp"], plan));
                print("locked", settle_holds && ten_holds ? 1 : 0, 0);
            }

            // the model's step again, where the bench's settings are given
            if (std::getenv("SIGNOFF_CORNER")) {
                Setting setting = bench::read_setting();
                Search search;
                search.band = int(values["band"]);
                search.icp_code = int(values["icp_code"]);
                search.vctrl = values["start_vctrl"];
                settle.start_vctrl = values["start_vctrl"];
                print_agreement(setting, search, read_bias_start(dir, search.icp_code), settle);
            }
            return 0;
        }

        Setting setting = bench::read_setting();
        Chain chain(setting, chain_time);
        Search search = search_band(setting, chain);
        note("band " + std::to_string(search.band) + " at " + fixed(search.vctrl, 5) + " V, Kv " + fixed(search.kv / 1e6, 1)
             + " MHz/V, pump code " + std::to_string(search.icp_code) + " from " + search.icp_source);
        print("chain_band", search.band, 0);
        print("chain_icp_code", search.icp_code, 0);
        print("chain_vctrl_v", search.vctrl, 5);
        print("chain_kv_mhz_per_v", search.kv / 1e6, 1);
        print("chain_cpu_minutes", chain.cpu_seconds() / 60, 2);
        double cpu = chain.cpu_seconds();

        BiasStart bias = run_bias_start(setting, search);
        note("bias start: icpref " + fixed(bias.icpref * 1e6, 4) + " uA, moving " + fixed(bias.drift * 1e6, 1)
             + " ppm in its last 18 reference periods; " + std::to_string(bias.nodes.size()) + " nodes carried into the loop runs");
        print("bias_start_icpref_ua", bias.icpref * 1e6, 4);
        print("bias_start_drift_ppm", bias.drift * 1e6, 1);
        print("bias_start_icp_up_ua", bias.icp_up * 1e6, 3);
        print("bias_start_icp_dn_ua", bias.icp_dn * 1e6, 3);
        print("bias_start_cpu_minutes", bias.cpu / 60, 2);
        cpu += bias.cpu;

        link_compiled(setting, "mash_cosim.vvp");
        Probe probe = run_probe(setting, search, bias);
        note("first divider edge at " + fixed(probe.first_edge * 1e9, 4) + " ns, " + fixed(probe.divider_delay * 1e12, 1)
             + " ps after its ring edge, rising in " + fixed(probe.rise * 1e12, 1) + " ps; reference path " + fixed(probe.reference_delay * 1e12, 1)
             + " ps");
        print("probe_divider_delay_ps", probe.divider_delay * 1e12, 1);
        print("probe_cpu_minutes", probe.cpu / 60, 2);
        cpu += probe.cpu;

        if (full) {
            Full result = run_full(setting, search, probe, bias);
            print_window("full", result.lock);
            print("full_cpu_minutes", result.cpu / 60, 2);
            print("locked", result.lock.locked ? 1 : 0, 0);
            print("power_mw", result.power * 1e3, 3);
            record(setting.dir, {{"vdd", setting.vdd}, {"band", search.band}, {"icp_code", search.icp_code}, {"start_vctrl", search.vctrl}, {"full", 1}});

            // the model on the same step from the run's own preset
            Settle start{};
            start.phase = result.phase;
            start.start_vctrl = search.vctrl;
            cpu += result.cpu + print_agreement(setting, search, bias, start);
            print("cpu_minutes", cpu / 60, 2);
            return 0;
        }

        Settle settle = run_settle(setting, search, probe, bias);
        record(setting.dir, {{"vdd", setting.vdd},
                             {"band", search.band},
                             {"icp_code", search.icp_code},
                             {"first_edge", probe.first_edge},
                             {"offset", settle.offset},
                             {"icp", 0.5 * (bias.icp_up + bias.icp_dn)},
                             {"start_vctrl", settle.start_vctrl}});
        bool settle_holds = print_settle(settle);
        print("settle_cpu_minutes", settle.cpu / 60, 2);
        cpu += settle.cpu;

        TenCycles ten = run_ten_cycles(setting, search, probe, bias, settle.offset);
        bool ten_holds = print_ten_cycles(ten);
        print("tran10_cpu_minutes", ten.cpu / 60, 2);
        cpu += ten.cpu;

        print("locked", settle_holds && ten_holds ? 1 : 0, 0);
        print("power_mw", ten.power * 1e3, 3);

        // both runs again in a folder of their own, at a tenth of ngspice's default reltol
        if (tolerance) {
            Setting tight = setting;
            tight.dir = setting.dir + "/tight";
            mkdir(tight.dir.c_str(), 0755);
            link_compiled(tight, "mash_cosim.vvp");
            Settle tight_settle = run_settle(tight, search, probe, bias, " reltol=" + sci(tight_reltol));
            bool tight_settle_holds = print_settle(tight_settle, "tight_");
            print("tight_settle_cpu_minutes", tight_settle.cpu / 60, 2);
            TenCycles tight_ten = run_ten_cycles(tight, search, probe, bias, tight_settle.offset, " reltol=" + sci(tight_reltol));
            bool tight_ten_holds = print_ten_cycles(tight_ten, "tight_");
            print("tight_tran10_cpu_minutes", tight_ten.cpu / 60, 2);
            print("tight_locked", tight_settle_holds && tight_ten_holds ? 1 : 0, 0);
            print("cpu_minutes", (cpu + tight_settle.cpu + tight_ten.cpu) / 60, 2);
            return 0;
        }

        cpu += print_agreement(setting, search, bias, settle);
        print("cpu_minutes", cpu / 60, 2);
        return 0;
    } catch (const std::exception& error) {
        note(error.what());
        return 1;
    }
}

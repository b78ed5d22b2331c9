#include "measure.hpp"
#include "spice.hpp"

#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
#include <regex>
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

// frequency plan of the lock run
constexpr double target = 985e6;
constexpr double fref = 40e6;
constexpr int integer = 24;
constexpr int frac = 40960;
constexpr int frac_step = 42598;
constexpr double step_time = 3e-6;
constexpr double run_time = 6e-6;
constexpr double phase_offset = 2e-9;

// loop setting
constexpr double bandwidth = 0.85e6;
constexpr double filter_r = 9.4e3;
constexpr double filter_c1 = 80e-12;
constexpr double filter_c2 = 5.3e-12;
constexpr double icp_unit = 0.75e-6;
constexpr int icp_top = 127;

// ring chain runs
constexpr double window_edge = 0.35;
constexpr double chain_tolerance = 1e-3;
constexpr double kv_step = 0.02;
constexpr int bisections = 10;

// the ratio codes are read from here on, once the modulator is out of reset
constexpr double codes_from = 1e-6;
constexpr double power_window = 1e-6;
constexpr double pi = 3.14159265358979323846;

struct Search {
    int band = -1;
    double vctrl = 0;
    double frequency = 0;
    double kv = 0;
    int icp_code = 0;
};

void note(const std::string& text)
{
    bench::note("lock_bench", text);
}

int pump_code(double kv)
{
    double n = integer + frac / 65536.0;
    // unity-gain frequency Icp R Kv / (2 pi N)
    double icp = 2 * pi * bandwidth * n / (filter_r * kv);
    return int(std::clamp(std::lround(icp / icp_unit), 1L, long(icp_top)));
}

Search search_band(const Setting& setting)
{
    Chain chain(setting);
    double low = window_edge, high = setting.vdd - window_edge, middle = setting.vdd / 2;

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

    Search result;
    for (int candidate : candidates) {
        double f_middle = chain.frequency(candidate, middle);
        double edge = f_middle >= target ? low : high;
        double f_edge = chain.frequency(candidate, edge);
        if ((f_edge - target) * (f_middle - target) > 0)
            continue;

        // bisection between vmid and the window edge
        double below = f_middle >= target ? edge : middle, above = f_middle >= target ? middle : edge;
        double best = middle, f_best = f_middle;
        for (int i = 0; i < bisections && std::fabs(f_best - target) > chain_tolerance * target && above - below > 5e-4; ++i) {
            double trial = 0.5 * (below + above), f = chain.frequency(candidate, trial);
            (f >= target ? above : below) = trial;
            if (std::fabs(f - target) < std::fabs(f_best - target)) {
                best = trial;
                f_best = f;
            }
        }

        result.band = candidate;
        result.vctrl = best;
        result.frequency = f_best;
        result.kv = (chain.frequency(candidate, best + kv_step) - chain.frequency(candidate, best - kv_step)) / (2 * kv_step);
        if (result.kv <= 0)
            throw Error("the ring's frequency falls with vctrl in band " + std::to_string(candidate));
        result.icp_code = pump_code(result.kv);
        return result;
    }
    throw Error("no band holds " + fixed(target / 1e6, 0) + " MHz inside the control window");
}

void write_search(const Setting& setting, const Search& search)
{
    std::ostringstream text;
    text << "band " << search.band << "\nvctrl " << std::setprecision(8) << search.vctrl << "\nfrequency " << search.frequency
         << "\nkv " << search.kv << "\nicp_code " << search.icp_code << "\n";
    write_text(setting.dir + "/search.txt", text.str());
}

Search read_search(const std::string& dir)
{
    std::istringstream text(read_text(dir + "/search.txt"));
    std::map<std::string, double> values;
    std::string key;
    double value;
    while (text >> key >> value)
        values[key] = value;
    for (const char* needed : {"band", "vctrl", "frequency", "kv", "icp_code"})
        if (!values.count(needed))
            throw Error(dir + "/search.txt: no " + needed);
    return Search{int(values["band"]), values["vctrl"], values["frequency"], values["kv"], int(values["icp_code"])};
}

// modulator in d_cosim
// the code drivers sit on the bench supply so that the lock power holds the analog blocks alone
std::string modulator()
{
    std::ostringstream text;
    text << ".model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p\n"
         << ".model code_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p\n"
         << ".model modulator d_cosim simulation=\"ivlng\" delay=20p\n"
         << "+ sim_args=[\"mash_cosim.vvp\" \"+int=" << integer << "\" \"+frac=" << frac << "\" \"+frac_step=" << frac_step
         << "\" \"+step_ns=" << std::lround(step_time * 1e9) << "\"]\n\n"
         << "aclock [clk_div rst_n] [clk_d rst_d] clock_in\n"
         << "amash [clk_d rst_d] [p0_d p1_d p2_d p3_d s0_d s1_d n0_d n1_d n2_d n3_d n4_d] modulator\n"
         << "acodes [p0_d p1_d p2_d p3_d s0_d s1_d n0_d n1_d n2_d n3_d n4_d]\n"
         << "+ [p0_b p1_b p2_b p3_b s0_b s1_b n0 n1 n2 n3 n4] code_out\n\n";
    for (const char* bit : {"p0", "p1", "p2", "p3", "s0", "s1"})
        text << "xdrive_" << bit << " " << bit << " " << bit << "_b vbench 0 sg13g2_buf_1\n";
    text << "vreset rst_n 0 pwl(0 0 10n 0 10.08n {vdd})\n";
    return text.str();
}

void link_modulator(const Setting& setting)
{
    // ngspice lowers the case of a path in sim_args, so the compiled modulator is linked into the run folder
    std::string compiled = setting.root + "/build/cosim/mash_cosim.vvp", link = setting.dir + "/mash_cosim.vvp";
    struct stat info{};
    if (stat(compiled.c_str(), &info) != 0)
        throw Error(compiled + " is missing; build the modulator first");
    unlink(link.c_str());
    if (symlink(compiled.c_str(), link.c_str()) != 0)
        throw Error("cannot link " + link);
}

void write_lock_deck(const Setting& setting, const Search& search)
{
    double tvco = 1 / target;
    double first_edge = (integer + frac / 65536.0) * tvco + phase_offset;

    std::ostringstream deck;
    deck << "poptile closed loop at 985 MHz at the " << setting.corner << " corner, band " << search.band << ", pump code " << search.icp_code << "\n"
         << includes(setting, true) << "\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << "xpll vdd 0 ref_clk pll_en cp_en force_mid band0 band1 band2 icp0 icp1 icp2 icp3 icp4 icp5 icp6 clk_en\n"
         << "+ p0 p1 p2 p3 s0 s1 clk_out clk_div poptile\n"
         << "cload clk_out 0 100f\n"
         << "xclk_div_load clk_div_load clk_div vbench 0 sg13g2_buf_1\n\n"
         << "* the first reference edge comes 2 ns after one divider period at 985 MHz\n"
         << bench::reference_source(first_edge - 50e-12, fref) << "\n"
         << held("pll_en", true) << held("cp_en", true) << held("force_mid", false) << held("clk_en", true)
         << code("band", search.band, 3) << code("icp", search.icp_code, 7) << "\n"
         << modulator() << "\n"
         << "* xspice devices otherwise cut the truncation tolerance to 1 and add time points\n"
         << ".options method=trap xtrtol=7\n"
         << ".ic v(xpll.xfilter.c1)=" << fixed(search.vctrl, 5) << " v(xpll.vctrl)=" << fixed(search.vctrl, 5) << " v(xpll.ring_out)=0\n\n"
         << ".control\n"
         << "save v(ref_clk) v(clk_div) v(n0) v(n1) v(n2) v(n3) v(n4) v(vdd) i(vsupply)\n"
         << "tran 20p " << run_time << " 0 " << std::setprecision(4) << tvco / 50 << "\n"
         << "let ratio = (v(n0) + 2 * v(n1) + 4 * v(n2) + 8 * v(n3) + 16 * v(n4)) / v(vdd)\n"
         << "wrdata lock.txt v(ref_clk) v(clk_div) ratio v(vdd) i(vsupply)\n"
         << ".endc\n.end\n";
    write_text(setting.dir + "/lock.sp", deck.str());
}

struct Result {
    bool locked;
    double open_loop_step;
    std::optional<double> settle;
    double power;
};

Result measure_lock(const std::string& dir, double vdd, const Search& search)
{
    if (!(search.kv > 0))
        throw Error(dir + "/search.txt: kv is " + fixed(search.kv, 0) + " but the loop model needs the ring's measured gain in Hz/V");

    std::vector<measure::Trace> traces = measure::read_wrdata(dir + "/lock.txt");
    if (traces.size() != 5)
        throw Error(dir + "/lock.txt: " + std::to_string(traces.size()) + " vectors, expected 5");
    const measure::Trace &reference = traces[0], &divider = traces[1], &ratio = traces[2], &supply = traces[3], &current = traces[4];
    double end = reference.time.back();
    if (end < 0.99 * run_time)
        throw Error("the lock run stopped at " + fixed(end * 1e6, 3) + " us");

    std::vector<double> reference_edges = measure::crossings(reference, vdd / 2, measure::Edge::rising);
    std::vector<double> divider_edges = measure::crossings(divider, vdd / 2, measure::Edge::rising);
    measure::PhaseError phase = measure::phase_error(reference_edges, divider_edges, end);

    // which divider period each code is taken up in
    std::size_t first = std::size_t(std::lower_bound(divider_edges.begin(), divider_edges.end(), codes_from) - divider_edges.begin());
    int latency = measure::ratio_latency(ratio, divider_edges, first, divider_edges.size() - 1, 3);
    std::vector<double> ratios = measure::divider_ratios(ratio, divider_edges, latency);
    note("ratio code latency of " + std::to_string(latency) + (latency == 1 ? " divider period" : " divider periods"));

    // the sequence must average the programmed ratio, or the codes were not read right
    double nmean_before = integer + frac / 65536.0, nmean_after = integer + frac_step / 65536.0, sum = 0;
    std::size_t last = std::size_t(std::lower_bound(divider_edges.begin(), divider_edges.end(), step_time) - divider_edges.begin()) - 2;
    if (last <= first + 32)
        throw Error("too few divider periods before the step");
    for (std::size_t k = first; k < last; ++k)
        sum += ratios[k];
    double sequence_mean = sum / double(last - first);
    if (std::fabs(sequence_mean - nmean_before) > 3.0 / double(last - first))
        throw Error("the ratio sequence averages " + fixed(sequence_mean, 4) + ", not " + fixed(nmean_before, 4));

    // the designed loop, for its own quantization phase error
    measure::LoopModel loop{search.icp_code * icp_unit, filter_r, filter_c1, filter_c2, search.kv};
    std::ostringstream parameters;
    parameters << std::setprecision(8) << "icp " << loop.icp << "\nr " << loop.r << "\nc1 " << loop.c1 << "\nc2 " << loop.c2 << "\nkv "
               << loop.kv << "\nnmean_before " << nmean_before << "\nnmean_after " << nmean_after << "\nratio_latency " << latency << "\n";
    write_text(dir + "/loop.txt", parameters.str());

    measure::Lock lock = measure::lock_decision(phase, ratios, step_time, nmean_before, nmean_after, loop);
    for (const auto& [name, window] : {std::make_pair("before the step", lock.before_step), std::make_pair("at the end", lock.at_end)})
        note("window " + std::string(name) + ": " + std::to_string(window.slips) + " slips, worst error " + fixed(window.worst_error * 1e12, 1)
             + " ps, worst 8-cycle step " + fixed(window.worst_step * 1e12, 1) + " ps, open-loop " + fixed(window.open_loop_step * 1e12, 1) + " ps");

    Result result;
    result.locked = lock.locked;
    result.open_loop_step = std::max(lock.before_step.open_loop_step, lock.at_end.open_loop_step);
    if (std::isnan(lock.before_step.open_loop_step) || std::isnan(lock.at_end.open_loop_step))
        result.open_loop_step = std::numeric_limits<double>::quiet_NaN();
    result.settle = measure::settle_time(phase, ratios, step_time, nmean_before, loop);
    result.power = measure::supply_power(supply, current, end - power_window, end);
    if (!(result.power > 0))
        throw Error("the supply delivers no power");

    // phase record for the comparison with the model
    std::ostringstream record;
    record << std::setprecision(9);
    for (std::size_t i = 0; i < phase.size(); ++i)
        record << phase.reference[i] << " " << phase.error[i] << " " << phase.divider_edges[i] << "\n";
    write_text(dir + "/phase.txt", record.str());
    return result;
}

void print(const Search& search, const Result& result, double cpu_seconds)
{
    std::cout << "band = " << search.band << "\n"
              << "icp_code = " << search.icp_code << "\n"
              << "vctrl_v = " << fixed(search.vctrl, 4) << "\n"
              << "locked = " << (result.locked ? 1 : 0) << "\n"
              << "power_mw = " << fixed(result.power * 1e3, 3) << "\n";
    if (std::isfinite(result.open_loop_step))
        std::cout << "open_loop_step_ps = " << fixed(result.open_loop_step * 1e12, 1) << "\n";
    else
        note("no open-loop step, because a window slipped");
    if (result.settle)
        std::cout << "settle_us = " << fixed(*result.settle * 1e6, 3) << "\n";
    else
        note("the loop did not settle before the FRAC step");
    std::cout << "cpu_minutes = " << fixed(cpu_seconds / 60, 2) << "\n";
}

int usage()
{
    std::cerr << "usage: lock_bench [--deck-only | --measure-only DIR]\n";
    return 2;
}

}

int main(int argc, char** argv)
{
    std::vector<std::string> arguments(argv + 1, argv + argc);
    bool deck_only = arguments.size() == 1 && arguments[0] == "--deck-only";
    bool measure_only = arguments.size() == 2 && arguments[0] == "--measure-only";
    if (!arguments.empty() && !deck_only && !measure_only)
        return usage();

    try {
        if (measure_only) {
            std::string dir = arguments[1];
            Search search = read_search(dir);
            double vdd = std::stod(read_text(dir + "/vdd.txt"));
            double cpu = std::stod(read_text(dir + "/cpu.txt"));
            print(search, measure_lock(dir, vdd, search), cpu);
            return 0;
        }

        Setting setting = bench::read_setting();
        write_text(setting.dir + "/vdd.txt", fixed(setting.vdd, 4) + "\n");

        if (deck_only) {
            // the search is not run, so the lock deck takes a band and pump code that only stand in
            Chain(setting).write_deck(0, setting.vdd / 2);
            write_lock_deck(setting, Search{4, setting.vdd / 2, target, 500e6, pump_code(500e6)});
            note("wrote " + Chain::name(0, setting.vdd / 2) + ".sp and lock.sp in " + setting.dir);
            return 0;
        }
        Search search = search_band(setting);
        write_search(setting, search);
        note("band " + std::to_string(search.band) + " at " + fixed(search.vctrl, 4) + " V, Kv " + fixed(search.kv / 1e6, 1) + " MHz/V");

        link_modulator(setting);
        write_lock_deck(setting, search);
        double cpu = run_ngspice(setting, "lock");
        write_text(setting.dir + "/cpu.txt", fixed(cpu, 1) + "\n");

        print(search, measure_lock(setting.dir, setting.vdd, search), cpu);
        return 0;
    } catch (const std::exception& error) {
        note(error.what());
        return 1;
    }
}

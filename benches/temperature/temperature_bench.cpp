#include "hold.hpp"
#include "measure.hpp"
#include "spice.hpp"

#include <sys/stat.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

using bench::Setting;
using bench::fixed;
using measure::Error;

constexpr double cold = -40;
constexpr double hot = 125;

// frequency plan
constexpr double lock_target = 985e6;
constexpr double range_low = 0.55e9;
constexpr double range_high = 1.0e9;

// the solve around the control window
constexpr double beyond = 0.15;
constexpr double tolerance_v = 1e-3;
constexpr int iterations = 8;
// near the chain's slope at 985 MHz, 590 to 830 MHz/V at slow and fast and either extreme
constexpr double kv_guess = 700e6;

// reach targets sit this share of the band spacing inside the midpoint to the neighbour
constexpr double inward = 0.02;

// The ring still speeds up through this window at slow and 125 C, where it reads up to 0.05% under
// 40 to 100 ns. That moves vctrl by about 0.5 mV, under the solve's tolerance. The window is shorter
// than a reference period, which moved the reading by no more than 0.002% elsewhere.
constexpr double chain_settle = 14e-9;
constexpr double chain_end = 32e-9;

void note(const std::string& text)
{
    bench::note("temperature_bench", text);
}

std::string celsius(double temp)
{
    return fixed(temp, 0) + " C";
}

// Each run after the first at a temperature gives Newton the operating point of the run before as
// .nodeset, which saves 0.7 to 2 s of gmin stepping a run. Source stepping alone fails at slow and
// -40 C. The buffer's synchroniser may start in its other state, as it already did between runs.
std::string nodeset(const std::string& log)
{
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line) && line.rfind("Initial Transient Solution", 0) != 0) {
    }
    while (std::getline(lines, line) && line.rfind("Node", 0) != 0) {
    }
    std::getline(lines, line);

    std::vector<std::pair<std::string, double>> nodes;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string node, rest;
        double value = 0;
        if (!(words >> node >> value) || words >> rest)
            break;
        if (node.find('#') == std::string::npos && node != "ring_out")
            nodes.push_back({node, value});
    }
    if (nodes.empty())
        return "";
    return "* the operating point of the run before\n" + bench::initial_conditions(nodes, ".nodeset");
}

// the ring chain at one temperature, run in its own folder, with the points run kept by band
struct Temperature {
    Setting setting;
    double low;
    double high;
    double cpu_seconds = 0;
    std::map<int, hold::Curve> curves;
    std::string start;

    Temperature(const Setting& base, double temp, const std::string& folder, double low, double high) : setting(base), low(low), high(high)
    {
        setting.temp = temp;
        setting.dir = base.dir + "/" + folder;
        if (mkdir(setting.dir.c_str(), 0755) != 0 && errno != EEXIST)
            throw Error("cannot make " + setting.dir);
    }
    Temperature(const Temperature&) = delete;
    Temperature& operator=(const Temperature&) = delete;

    hold::Curve& curve(int band)
    {
        auto kept = curves.find(band);
        if (kept == curves.end())
            kept = curves.emplace(band, hold::Curve([this, band](double vctrl) { return run(band, vctrl); }, low, high, kv_guess)).first;
        return kept->second;
    }

    // bias, vtoi, ring and buffer with vctrl held, loaded by their next stages
    double run(int band, double vctrl)
    {
        std::string name = bench::Chain::name(band, vctrl);
        std::ostringstream deck;
        deck << "poptile ring chain at the " << setting.corner << " corner and " << fixed(setting.temp, 0) << " C, band " << band << " at vctrl "
             << fixed(vctrl, 4) << " V\n"
             << bench::includes(setting, false) << ".temp " << fixed(setting.temp, 1) << "\n\n"
             << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
             << bench::reference_source(5e-9, 40e6) << "\n"
             << bench::held("pll_en", true) << bench::held("clk_en", true) << bench::code("band", band, 3) << "\n"
             << "vvctrl vctrl_level 0 dc " << fixed(vctrl, 5) << "\nrvctrl vctrl_level vctrl 10k\n\n"
             << bench::chain_blocks(setting, true)
             << "* a ring at its dc point may never start, so its tap is held low for the operating point\n"
             << ".ic v(ring_out)=0\n"
             << start << "\n"
             << ".control\nsave v(clk_out)\n"
             << "tran 10p " << chain_end << " 0 20p\n"
             << "wrdata " << name << ".txt v(clk_out)\n.endc\n.end\n";
        bench::write_text(setting.dir + "/" + name + ".sp", deck.str());
        cpu_seconds += bench::run_ngspice(setting, name);
        start = nodeset(bench::read_text(setting.dir + "/" + name + ".log"));

        measure::Trace clk_out = measure::read_wrdata(setting.dir + "/" + name + ".txt").at(0);
        double f = 1 / measure::clock(clk_out, setting.vdd / 2, chain_settle, clk_out.time.back()).period;
        bench::note("chain", "band " + std::to_string(band) + " at " + fixed(vctrl, 4) + " V runs at " + fixed(f / 1e6, 2) + " MHz");
        return f;
    }
};

// the level that the force network holds at the setting's temperature
double measure_vmid(const Setting& setting)
{
    std::ostringstream deck;
    deck << "poptile force level at the " << setting.corner << " corner and " << fixed(setting.temp, 0) << " C\n"
         << bench::includes(setting, false) << ".temp " << fixed(setting.temp, 1) << "\n\n"
         << "vsupply vdd 0 {vdd}\n"
         << bench::held("force_mid", true) << bench::held("force_low", false) << bench::held("force_high", false)
         << "xfilter vdd 0 vctrl force_mid force_low force_high filter\n\n"
         << ".control\nop\nlet vmid = v(vctrl)\necho vmid_level $&vmid\n.endc\n.end\n";
    bench::write_text(setting.dir + "/vmid.sp", deck.str());
    bench::run_ngspice(setting, "vmid");

    double vmid = hold::read_level(bench::read_text(setting.dir + "/vmid.log"), "vmid_level");
    if (!(vmid > 0 && vmid < setting.vdd))
        throw Error("vmid " + fixed(vmid, 4) + " V lies outside the supply");
    return vmid;
}

struct Search {
    Temperature* temperature;
    double vmid;
    int band;
    std::vector<double> targets;
};

struct Case {
    double search_temp;
    double run_temp;
    double target;
    int band;
    double vctrl;
    double margin;
};

}

int main()
{
    try {
        Setting base = bench::read_setting();
        double window_low = bench::window_low(base.vdd), window_high = bench::window_high(base.vdd);
        Temperature cold_run(base, cold, "cold", window_low - beyond, window_high + beyond);
        Temperature hot_run(base, hot, "hot", window_low - beyond, window_high + beyond);

        // band search at both extremes
        std::vector<Search> searches;
        for (Temperature* temperature : {&cold_run, &hot_run}) {
            Search search{temperature, measure_vmid(temperature->setting), 0, {}};
            note("vmid " + fixed(search.vmid, 4) + " V at " + celsius(temperature->setting.temp));
            hold::BandFrequency at_vmid = [&](int band) { return temperature->curve(band).frequency(search.vmid); };
            search.band = hold::search_band(at_vmid, lock_target);

            // 985 MHz and the two ends of its band's reach, held to the specified range
            hold::Reach ends = hold::reach(at_vmid, search.band, inward);
            search.targets = {lock_target, ends.has_low ? std::max(ends.low, range_low) : range_low,
                              ends.has_high ? std::min(ends.high, range_high) : range_high};
            for (double target : search.targets)
                if (hold::search_band(at_vmid, target) != search.band)
                    throw Error("the search at " + celsius(temperature->setting.temp) + " leaves band " + std::to_string(search.band) + " for " +
                                fixed(target / 1e6, 1) + " MHz");
            searches.push_back(search);
        }

        // The band that a search for the bottom of the range keeps, where no slower band lies beside
        // it. Searched cold and run hot, since the ring at a fixed vctrl runs faster hot.
        const Search& cold_search = searches[0];
        hold::BandFrequency cold_at_vmid = [&](int band) { return cold_run.curve(band).frequency(cold_search.vmid); };
        Search bottom{&cold_run, cold_search.vmid, hold::search_band(cold_at_vmid, range_low), {range_low}};
        std::vector<Search> bottoms{bottom, searches[1]};

        // each band run at the other extreme, solved from that extreme's vmid
        std::vector<Case> cases;
        auto run_at_other = [&](const std::vector<Search>& kept, std::size_t i) {
            const Search& search = kept[i];
            const Search& other = kept[1 - i];
            Temperature& run = *other.temperature;
            hold::Curve& curve = run.curve(search.band);
            curve.frequency(other.vmid);
            for (double target : search.targets) {
                hold::Solution solution = curve.solve(target, tolerance_v, iterations);
                if (!solution.found)
                    note(fixed(target / 1e6, 1) + " MHz lies outside band " + std::to_string(search.band) + " even " + fixed(beyond * 1e3, 0) +
                         " mV past the window, so its margin is a bound");
                double margin = hold::margin(solution.vctrl, window_low, window_high);
                cases.push_back(Case{search.temperature->setting.temp, run.setting.temp, target, search.band, solution.vctrl, margin});
                note("searched at " + celsius(search.temperature->setting.temp) + ", run at " + celsius(run.setting.temp) + ": " +
                     fixed(target / 1e6, 1) + " MHz in band " + std::to_string(search.band) + " at " + fixed(solution.vctrl, 4) + " V, margin " +
                     fixed(margin * 1e3, 1) + " mV");
            }
        };
        for (std::size_t i = 0; i < searches.size(); ++i)
            run_at_other(searches, i);
        run_at_other(bottoms, 0);

        // vctrl for 985 MHz in the band searched hot, at both temperatures
        const Search& hot_search = searches[1];
        hold::Curve& hot_curve = hot_run.curve(hot_search.band);
        hot_curve.frequency(hot_search.vmid);
        hold::Solution hot_solution = hot_curve.solve(lock_target, tolerance_v, iterations);
        if (!hot_solution.found)
            throw Error("985 MHz lies outside band " + std::to_string(hot_search.band) + " at " + celsius(hot));
        double cold_vctrl = cases[searches[0].targets.size()].vctrl;
        double drift = cold_vctrl - hot_solution.vctrl;
        note("985 MHz in band " + std::to_string(hot_search.band) + ": " + fixed(cold_vctrl, 4) + " V at " + celsius(cold) + ", " +
             fixed(hot_solution.vctrl, 4) + " V at " + celsius(hot));

        std::vector<double> margins;
        for (const Case& one : cases)
            margins.push_back(one.margin);
        auto worst = cases.begin() + std::ptrdiff_t(hold::worst(margins));
        std::cout << "margin_mv = " << fixed(worst->margin * 1e3, 1) << "\n"
                  << "worst_target_mhz = " << fixed(worst->target / 1e6, 1) << "\n"
                  << "worst_search_temp = " << fixed(worst->search_temp, 0) << "\n"
                  << "drift_mv = " << fixed(drift * 1e3, 1) << "\n"
                  << "cpu_minutes = " << fixed((cold_run.cpu_seconds + hot_run.cpu_seconds) / 60, 2) << "\n";
        return 0;
    } catch (const std::exception& error) {
        note(error.what());
        return 1;
    }
}

#include "hold.hpp"
#include "measure.hpp"
#include "spice.hpp"

#include <sys/stat.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <iostream>
#include <limits>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

namespace {

using bench::Chain;
using bench::Setting;
using bench::fixed;
using measure::Error;

constexpr double cold = -40;
constexpr double hot = 125;

// frequency plan
constexpr double lock_target = 985e6;
constexpr double range_low = 0.55e9;
constexpr double range_high = 1.0e9;

// control window and the solve around it
constexpr double window_edge = 0.35;
constexpr double beyond = 0.15;
constexpr double tolerance_v = 1e-3;
constexpr int iterations = 8;

// reach targets sit this share of the band spacing inside the midpoint to the neighbour
constexpr double inward = 0.02;

void note(const std::string& text)
{
    bench::note("temperature_bench", text);
}

std::string celsius(double temp)
{
    return fixed(temp, 0) + " C";
}

// a ring chain at one temperature, run in its own folder
struct Temperature {
    Setting setting;
    Chain chain;

    Temperature(const Setting& base, double temp, const std::string& folder) : setting(base), chain(setting)
    {
        setting.temp = temp;
        setting.dir = base.dir + "/" + folder;
        if (mkdir(setting.dir.c_str(), 0755) != 0 && errno != EEXIST)
            throw Error("cannot make " + setting.dir);
    }
};

// the level that the force network holds at the setting's temperature
double measure_vmid(const Setting& setting)
{
    std::ostringstream deck;
    deck << "poptile force level at the " << setting.corner << " corner and " << fixed(setting.temp, 0) << " C\n"
         << bench::includes(setting, false) << ".temp " << fixed(setting.temp, 1) << "\n\n"
         << "vsupply vdd 0 {vdd}\n"
         << bench::held("force_mid", true)
         << "xfilter vdd 0 vctrl force_mid filter\n\n"
         << ".control\nop\nlet vmid = v(vctrl)\necho vmid_level $&vmid\n.endc\n.end\n";
    bench::write_text(setting.dir + "/vmid.sp", deck.str());
    bench::run_ngspice(setting, "vmid");

    double vmid = hold::read_level(bench::read_text(setting.dir + "/vmid.log"), "vmid_level");
    if (!(vmid > 0 && vmid < setting.vdd))
        throw Error("vmid " + fixed(vmid, 4) + " V lies outside the supply");
    return vmid;
}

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
        Temperature cold_run(base, cold, "cold"), hot_run(base, hot, "hot");
        double window_low = window_edge, window_high = base.vdd - window_edge;

        std::vector<Case> cases;
        double drift = std::numeric_limits<double>::quiet_NaN();
        for (Temperature* search : {&cold_run, &hot_run}) {
            Temperature* run = search == &cold_run ? &hot_run : &cold_run;
            double vmid = measure_vmid(search->setting);
            note("vmid " + fixed(vmid, 4) + " V at " + celsius(search->setting.temp));
            hold::BandFrequency at_vmid = [&](int band) { return search->chain.frequency(band, vmid); };
            int band = hold::search_band(at_vmid, lock_target);

            // 985 MHz and the two ends of its band's reach, held to the specified range
            hold::Reach ends = hold::reach(at_vmid, band, inward);
            std::vector<double> targets{lock_target, ends.has_low ? std::max(ends.low, range_low) : range_low,
                                        ends.has_high ? std::min(ends.high, range_high) : range_high};

            for (double target : targets) {
                if (hold::search_band(at_vmid, target) != band)
                    throw Error("the search at " + celsius(search->setting.temp) + " leaves band " + std::to_string(band) + " for " + fixed(target / 1e6, 1) + " MHz");
                hold::Tuning tuning = [&](double vctrl) { return run->chain.frequency(band, vctrl); };
                hold::Solution solution = hold::solve_vctrl(tuning, target, window_low - beyond, window_high + beyond, tolerance_v, iterations);
                if (!solution.found)
                    note(fixed(target / 1e6, 1) + " MHz lies outside band " + std::to_string(band) + " even " + fixed(beyond * 1e3, 0) +
                         " mV past the window, so its margin is a bound");
                double margin = hold::margin(solution.vctrl, window_low, window_high);
                cases.push_back(Case{search->setting.temp, run->setting.temp, target, band, solution.vctrl, margin});
                note("searched at " + celsius(search->setting.temp) + ", run at " + celsius(run->setting.temp) + ": " + fixed(target / 1e6, 1) +
                     " MHz in band " + std::to_string(band) + " at " + fixed(solution.vctrl, 4) + " V, margin " + fixed(margin * 1e3, 1) + " mV");
            }

            // vctrl for 985 MHz in the band searched hot, at both temperatures
            if (search == &hot_run) {
                hold::Tuning tuning = [&](double vctrl) { return hot_run.chain.frequency(band, vctrl); };
                hold::Solution solution = hold::solve_vctrl(tuning, lock_target, window_low - beyond, window_high + beyond, tolerance_v, iterations);
                if (!solution.found)
                    throw Error("985 MHz lies outside band " + std::to_string(band) + " at " + celsius(hot));
                double cold_vctrl = cases[cases.size() - targets.size()].vctrl;
                drift = cold_vctrl - solution.vctrl;
                note("985 MHz in band " + std::to_string(band) + ": " + fixed(cold_vctrl, 4) + " V at " + celsius(cold) + ", " + fixed(solution.vctrl, 4) +
                     " V at " + celsius(hot));
            }
        }

        std::vector<double> margins;
        for (const Case& one : cases)
            margins.push_back(one.margin);
        auto worst = cases.begin() + std::ptrdiff_t(hold::worst(margins));
        std::cout << "margin_mv = " << fixed(worst->margin * 1e3, 1) << "\n"
                  << "worst_target_mhz = " << fixed(worst->target / 1e6, 1) << "\n"
                  << "worst_search_temp = " << fixed(worst->search_temp, 0) << "\n"
                  << "drift_mv = " << fixed(drift * 1e3, 1) << "\n"
                  << "cpu_minutes = " << fixed((cold_run.chain.cpu_seconds() + hot_run.chain.cpu_seconds()) / 60, 2) << "\n";
        return 0;
    } catch (const std::exception& error) {
        note(error.what());
        return 1;
    }
}

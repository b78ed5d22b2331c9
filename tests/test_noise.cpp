#include "noise.hpp"
#include "spice.hpp"
#include "check.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace noise;

namespace {

constexpr double pi = 3.14159265358979323846;

using unit::check;
using unit::failed;
using unit::guarded;
using unit::near;
using unit::passed;

void throws(const std::string& name, const std::function<void()>& action)
{
    unit::throws_as<Error>(name, action);
}

// edges every period, each kick moving every later edge by its shift
std::vector<double> edges(double period, int count, const std::vector<double>& kicks, const std::vector<double>& shifts)
{
    std::vector<double> result;
    for (int n = 0; n < count; ++n) {
        double t = n * period;
        for (std::size_t k = 0; k < kicks.size(); ++k)
            if (kicks[k] < t)
                t += shifts[k];
        result.push_back(t);
    }
    return result;
}

// flat white floor plus flicker, ending at 1 GHz where the floor is read
Spectrum device_noise(double white, double flicker)
{
    Spectrum spectrum;
    for (double f = 1e3; f <= 1.0001e9; f *= 10) {
        spectrum.frequency.push_back(f);
        spectrum.density.push_back(white + flicker / f);
    }
    return spectrum;
}

std::vector<NodeNoise> cycle(const Spectrum& spectrum, int points, const std::string& source = "")
{
    std::vector<NodeNoise> result;
    for (int m = 0; m < points; ++m)
        result.push_back(NodeNoise{"n2", double(m) / points, {"device"}, {spectrum}, {source}});
    return result;
}

}

int main(int argc, char** argv)
{
    std::string cases = argc > 1 ? argv[1] : "tests/cases";

    // kicks with known shifts, late and early
    guarded("kick shifts", [] {
        double period = 1e-9;
        std::vector<double> kicks{10.3e-9, 30.7e-9, 50.1e-9}, shifts{2e-12, -3e-12, 1e-12};
        std::vector<double> free = edges(period, 100, {}, {}), kicked = edges(period, 100, kicks, shifts);
        std::vector<double> measured = kick_shifts(free, kicked, kicks);
        check("one shift a kick", measured.size() == 3);
        for (std::size_t k = 0; k < 3; ++k)
            near("shift of kick " + std::to_string(k), measured[k], shifts[k], 1e-16);

        // runs swapped, every sign turns
        std::vector<double> swapped = kick_shifts(kicked, free, kicks);
        near("swapped runs turn the sign", swapped[1], 3e-12, 1e-16);
    });
    throws("kicked run with an edge missing", [] {
        std::vector<double> free = edges(1e-9, 100, {}, {}), kicked = edges(1e-9, 99, {}, {});
        kick_shifts(free, kicked, {10.3e-9});
    });
    throws("kick too near the end", [] {
        std::vector<double> free = edges(1e-9, 100, {}, {});
        kick_shifts(free, free, {98.5e-9});
    });
    throws("kicked edge off by half a period", [] {
        std::vector<double> free = edges(1e-9, 100, {}, {}), kicked = edges(1e-9, 100, {20.5e-9}, {0.5e-9});
        kick_shifts(free, kicked, {20.5e-9});
    });

    // waveforms: a 1 GHz ring node whose phase moves by a known step after each kick, sampled on
    // different time grids in the two runs as two transients would be
    guarded("shifts from waveforms", [] {
        std::vector<double> kicks{10.3e-9, 30.7e-9, 50.1e-9}, shifts{2e-12, -3e-12, 1e-12};
        auto node = [&](double step, double offset, bool kicked) {
            measure::Trace trace;
            for (double t = offset; t < 80e-9; t += step) {
                double late = 0;
                for (std::size_t k = 0; k < kicks.size(); ++k)
                    if (kicked && t > kicks[k] + 0.2e-9)
                        late += shifts[k];
                trace.time.push_back(t);
                trace.value.push_back(0.4 - 0.4 * std::cos(2 * pi * 1e9 * (t - late)));
            }
            return trace;
        };
        std::vector<double> measured = waveform_shifts(node(10e-12, 0, false), node(10e-12, 3e-12, true), kicks, 5e-9);
        for (std::size_t k = 0; k < 3; ++k)
            near("waveform shift of kick " + std::to_string(k), measured[k] * 1e12, shifts[k] * 1e12, 0.05);
        std::vector<double> swapped = waveform_shifts(node(10e-12, 3e-12, true), node(10e-12, 0, false), kicks, 5e-9);
        near("swapped waveforms turn the sign", swapped[0] * 1e12, -2, 0.05);
    });
    throws("waveform of a stopped ring", [] {
        measure::Trace flat{{0, 1e-9, 100e-9}, {0.4, 0.4, 0.4}};
        waveform_shifts(flat, flat, {10e-9}, 5e-9);
    });

    guarded("cycle phase", [] {
        std::vector<double> free{0, 1e-9, 2e-9, 3e-9};
        near("phase a quarter in", cycle_phase(free, 1.25e-9), 0.25, 1e-12);
        near("phase at an edge", cycle_phase(free, 2e-9), 0, 1e-12);
    });
    throws("phase before the first edge", [] { cycle_phase({1e-9, 2e-9}, 0.5e-9); });

    // ring phase noise of a known isf and device noise
    guarded("ring phase noise", [] {
        double h = 1e3, white = 1e-23, flicker = 1e-17, carrier = 1e9, f = 1e5;
        Isf constant{"n2", {0, 0.25, 0.5, 0.75}, {h, h, h, h}};
        Isf alternating{"n2", {0, 0.25, 0.5, 0.75}, {h, -h, h, -h}};
        double scale = std::pow(carrier / f, 2);

        Spectrum white_only = ring_phase_noise({constant}, cycle(device_noise(white, 0), 4), carrier, {f});
        near("white through mean isf^2", white_only.density[0], scale * h * h * white, 1e-6 * scale * h * h * white);

        // the flicker of 1e-17 / f is read against the 1 GHz floor, which holds 1e-26 of it
        double floor = white + flicker / 1e9;
        Spectrum both = ring_phase_noise({constant}, cycle(device_noise(white, flicker), 4), carrier, {f});
        double expected = scale * h * h * (floor + (white + flicker / f - floor));
        near("flicker through mean isf squared", both.density[0], expected, 1e-6 * expected);

        // an isf that averages to nothing upconverts no flicker
        Spectrum cancelled = ring_phase_noise({alternating}, cycle(device_noise(white, flicker), 4), carrier, {f});
        near("no flicker from a zero-mean isf", cancelled.density[0], scale * h * h * floor, 1e-6 * scale * h * h * floor);

        // a device fed from the rail acts through the difference of the two isfs
        Isf rail{"rail", {0, 0.25, 0.5, 0.75}, {0.25 * h, 0.25 * h, 0.25 * h, 0.25 * h}};
        Spectrum fed = ring_phase_noise({constant, rail}, cycle(device_noise(white, 0), 4, "rail"), carrier, {f});
        near("rail-fed device", fed.density[0], scale * 0.5625 * h * h * white, 1e-6 * scale * h * h * white);
        throws("rail-fed device with no rail isf", [&] { ring_phase_noise({constant}, cycle(device_noise(white, 0), 4, "rail"), carrier, {f}); });

        // twice the offset, a quarter of the white part
        Spectrum further = ring_phase_noise({constant}, cycle(device_noise(white, 0), 4), carrier, {2 * f});
        near("white falls as 1/f^2", further.density[0], white_only.density[0] / 4, 1e-6 * white_only.density[0]);
    });
    throws("ring noise with no node noise", [] {
        Isf isf{"n2", {0, 0.25, 0.5, 0.75}, {1, 1, 1, 1}};
        ring_phase_noise({isf}, {}, 1e9, {1e5});
    });
    throws("ring noise of another node", [] {
        Isf isf{"n3", {0, 0.25, 0.5, 0.75}, {1, 1, 1, 1}};
        ring_phase_noise({isf}, cycle(device_noise(1, 0), 4), 1e9, {1e5});
    });

    // ngspice noise columns
    guarded("noise columns", [&] {
        auto spectra = read_noise_columns(cases + "/noise_columns.txt", 2);
        near("first column", spectra[0].density[1], 1.3e-10, 1e-22);
        near("frequency", spectra[1].frequency[2], 1e5, 1e-6);
    });
    throws("noise columns missing", [&] { read_noise_columns(cases + "/absent.txt", 2); });
    throws("noise columns garbled", [&] { read_noise_columns(cases + "/noise_columns_garbled.txt", 2); });
    throws("noise columns fewer than written", [&] { read_noise_columns(cases + "/noise_columns.txt", 3); });

    // the probe's operating point, as ngspice prints it in its log
    guarded("initial solution", [&] {
        auto nodes = bench::initial_solution(cases + "/initial_solution.log");
        check("three nodes, the internal one left out", nodes.size() == 3);
        check("first node", nodes.size() == 3 && nodes[0].first == "vdd" && nodes[0].second == 1.2);
        check("vctrl", nodes.size() == 3 && nodes[1].first == "xpll.vctrl" && nodes[1].second == 0.51723);
        check("negative value", nodes.size() == 3 && nodes[2].first == "xpll.pout" && nodes[2].second == -1.5e-3);
    });
    throws("initial solution missing", [&] { bench::initial_solution(cases + "/absent.log"); });
    throws("initial solution garbled", [&] { bench::initial_solution(cases + "/initial_solution_garbled.log"); });
    throws("no initial solution in the log", [&] { bench::initial_solution(cases + "/initial_solution_none.log"); });
    guarded("whole numbers", [] {
        double number = 0;
        check("a number", bench::whole_number("-2.5e-3", number) && number == -2.5e-3);
        check("trailing text refused", !bench::whole_number("2.5V", number));
        check("empty refused", !bench::whole_number("", number));
        check("not finite refused", !bench::whole_number("inf", number) && !bench::whole_number("nan", number));
    });

    // a run with no operating point, and the options line placed for its second run
    guarded("operating point retry", [] {
        check("failure seen", bench::operating_point_failed("Note: Starting source stepping\nError: The operating point could not be simulated successfully.\n"));
        check("success not taken for failure", !bench::operating_point_failed("Note: Starting source stepping\nNote: Source stepping completed\n"));
        std::string deck = "title\nr1 a 0 1k\n.ends\n.control\nop\n.endc\n.end\n";
        check("options before .control", bench::with_options(deck, ".options x") == "title\nr1 a 0 1k\n.ends\n.options x\n.control\nop\n.endc\n.end\n");
        check("options before .end", bench::with_options("title\nr1 a 0 1k\n.op\n.end\n", ".options x") == "title\nr1 a 0 1k\n.op\n.options x\n.end\n");
    });
    throws("deck with no place for options", [] { bench::with_options("title\nr1 a 0 1k\n", ".options x"); });

    std::cout << "test_noise: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

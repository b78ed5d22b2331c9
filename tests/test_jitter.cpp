#include "jitter.hpp"
#include "model.hpp"
#include "check.hpp"

#include <cmath>
#include <complex>
#include <cstdint>
#include <filesystem>
#include <iomanip>
#include <unistd.h>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace jitter;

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

Loop design_loop()
{
    Loop loop;
    loop.icp = 30e-6;
    loop.r = 9.4e3;
    loop.c1 = 80e-12;
    loop.c2 = 5.3e-12;
    loop.kv = 500e6;
    loop.n = 24.625;
    loop.fref = 40e6;
    loop.pfd_reset = 200e-12;
    return loop;
}

Spectrum flat(double density)
{
    return Spectrum{{1e3, 1e9}, {density, density}};
}

const char* good_noise = "corner slow\n"
                         "noise_carrier 985e6\n"
                         "noise_point 1 0.749 38  # lock point\n"
                         "noise_ring 1e3 1e-4 1e6 1e-10 1e8 1e-14\n"
                         "noise_pump 1e3 1e-22 1e9 1e-24\n"
                         "noise_pump_single 1e3 2e-22 1e9 2e-24\n"
                         "noise_pump_current 23e-6\n"
                         "noise_filter_r 1e3 1.6e-16 1e9 1.6e-16\n"
                         "noise_vctrl 1e3 1e-14 1e9 1e-16\n"
                         "noise_isf n2 0 1e3 0.5 -1e3\n";

std::string replaced(const std::string& text, const std::string& from, const std::string& to)
{
    std::string result = text;
    result.replace(result.find(from), from.size(), to);
    return result;
}

}

int main(int argc, char** argv)
{
    std::string cases = argc > 1 ? argv[1] : "tests/cases";

    // spectra with known rms jitter
    guarded("flat phase noise", [] {
        double s0 = 1e-12, f0 = 1e9;
        double expected = std::sqrt(s0 * (20e6 - 10e3)) / (2 * pi * f0);
        near("flat phase noise rms", rms_jitter(flat(s0), f0, 10e3, 20e6), expected, 1e-3 * expected);
    });
    guarded("1/f^2 phase noise", [] {
        // S = a / f^2 integrates to a (1/f1 - 1/f2)
        double a = 1e2, f0 = 985e6;
        Spectrum falling{{1e3, 1e8}, {a / 1e6, a / 1e16}};
        double expected = std::sqrt(a * (1 / 10e3 - 1 / 20e6)) / (2 * pi * f0);
        near("1/f^2 phase noise rms", rms_jitter(falling, f0, 10e3, 20e6), expected, 1e-3 * expected);
        near("1/f^2 interpolation", falling.at(1e5), a / 1e10, 1e-6 * a / 1e10);
    });
    throws("rms over an empty band", [] { rms_jitter(flat(1), 1e9, 20e6, 10e3); });

    // transfers at their limits
    guarded("transfer limits", [] {
        Loop loop = design_loop();
        double n = loop.n;
        near("pump low-pass dc gain N", pump_transfer(loop, 100) * std::pow(loop.icp / (2 * pi), 2), n * n, 1e-3 * n * n);
        near("divider low-pass dc gain N", divider_transfer(loop, 100), n * n, 1e-3 * n * n);
        check("pump falls above the loop", pump_transfer(loop, 100e6) < 1e-3 * pump_transfer(loop, 100));
        near("ring high-pass at high offset", ring_transfer(loop, 500e6), 1, 1e-3);
        check("ring suppressed in band", ring_transfer(loop, 1e3) < 1e-6);
        near("vctrl noise at high offset", vctrl_transfer(loop, 200e6), std::pow(loop.kv / 200e6, 2), 1e-2 * std::pow(loop.kv / 200e6, 2));
        check("resistor noise band-pass", resistor_transfer(loop, 1e3) < 1e-3 * resistor_transfer(loop, 1e6) &&
                                              resistor_transfer(loop, 200e6) < 1e-3 * resistor_transfer(loop, 1e6));

        // unity gain near Icp R Kv / (2 pi N), about 0.9 MHz for these values
        double crossing = loop.icp * loop.r * loop.kv / (2 * pi * n);
        double magnitude = std::abs(open_loop(loop, crossing));
        check("open loop near one at its crossing", magnitude > 0.8 && magnitude < 1.4);
    });
    throws("loop with no pump", [] {
        Loop loop = design_loop();
        loop.icp = 0;
        open_loop(loop, 1e6);
    });

    // modulator replica against the RTL's own sequence
    guarded("mash replica", [&] {
        std::ifstream file(cases + "/mash_sequence_24_40960_dither.txt");
        check("mash sequence file", bool(file));
        std::vector<int> rtl;
        std::string line;
        while (std::getline(file, line))
            if (!line.empty() && line[0] != '#')
                rtl.push_back(std::stoi(line));
        check("mash sequence length", rtl.size() == 4096);
        std::vector<int> replica = mash_ratios(24, 40960, true, int(rtl.size()));
        std::size_t first = 0;
        while (first < rtl.size() && rtl[first] == replica[first])
            ++first;
        check("mash replica matches the rtl", first == rtl.size(), "first difference at ratio " + std::to_string(first));
        std::vector<int> plain = mash_ratios(24, 40960, false, 4096);
        check("dither changes the sequence", plain != replica);
        double sum = 0;
        for (int r : plain)
            sum += r;
        near("mean ratio without dither", sum / 4096, 24.625, 1e-9);
        check("period 16 without dither", std::equal(plain.begin() + 16, plain.begin() + 32, plain.begin() + 32));
    });
    throws("mash with a bad integer", [] { mash_ratios(30, 0, false, 10); });

    // welch of white noise with a known variance
    guarded("welch", [] {
        std::uint64_t state = 88172645463325252ull;
        auto uniform = [&] {
            state ^= state << 13;
            state ^= state >> 7;
            state ^= state << 17;
            return double(state >> 11) / 9007199254740992.0;
        };
        std::vector<double> samples(1 << 17);
        for (double& s : samples)
            s = std::sqrt(12.0) * (uniform() - 0.5);
        double rate = 40e6;
        Spectrum spectrum = welch(samples, rate, 1024);
        double mean = 0;
        for (double s : spectrum.density)
            mean += s / double(spectrum.density.size());
        near("white density 2 var / rate", mean, 2 / rate, 0.03 * 2 / rate);
        near("welch resolution", spectrum.frequency[0], rate / 1024, 1e-6);

        // a tone of amplitude 1 carries 1/2 in the bins around it
        std::vector<double> tone(1 << 14);
        for (std::size_t i = 0; i < tone.size(); ++i)
            tone[i] = std::cos(2 * pi * 5e6 * double(i) / rate);
        Spectrum line = welch(tone, rate, 1024);
        double power = 0;
        for (double s : line.density)
            power += s * rate / 1024;
        near("tone power", power, 0.5, 0.01);
    });
    throws("welch segment not a power of two", [] { welch(std::vector<double>(100, 0), 1, 48); });

    // quantization timing of a short known sequence
    guarded("quantization timing", [] {
        std::vector<double> timing = quantization_timing({24, 25, 24, 25}, 1e-9);
        near("timing starts at zero", timing[0], 0, 1e-21);
        near("timing after a short period", timing[1], -0.5e-9, 1e-21);
        near("timing back at zero", timing[2], 0, 1e-21);
    });

    // parameter file
    guarded("noise keys", [] {
        Noise noise = parse_noise(good_noise, "good");
        near("carrier", noise.carrier, 985e6, 1);
        check("point", noise.band == 1 && noise.pump_code == 38);
        near("ring density", noise.ring.at(1e6), 1e-10, 1e-22);
    });
    throws("missing noise file", [&] { read_noise(cases + "/absent.txt"); });
    throws("missing noise key", [] { parse_noise(replaced(good_noise, "noise_vctrl 1e3 1e-14 1e9 1e-16\n", ""), "missing"); });
    throws("garbled noise value", [] { parse_noise(replaced(good_noise, "1e-10", "1e-1O"), "garbled"); });
    throws("odd noise pairs", [] { parse_noise(replaced(good_noise, "1e3 1e-22 1e9 1e-24", "1e3 1e-22 1e9"), "odd"); });
    throws("descending noise frequencies", [] { parse_noise(replaced(good_noise, "1e3 1e-22 1e9", "1e9 1e-22 1e3"), "descending"); });
    throws("noise key twice", [] { parse_noise(std::string(good_noise) + "noise_carrier 1e9\n", "twice"); });

    // whole integration: ring alone, white far above the loop, gives its flat share
    guarded("integration", [] {
        Noise noise = parse_noise(good_noise, "good");
        noise.ring = flat(1e-14);
        noise.pump = flat(0);
        noise.pump_single = flat(0);
        noise.filter_r = flat(0);
        noise.vctrl_referred = flat(0);
        Loop loop = design_loop();
        std::vector<int> steady(1 << 14, 24);
        Result result = integrate(noise, loop, steady);
        check("five sources", result.sources.size() == 5);
        double f0 = vco_frequency(loop);
        double flat_rms = std::sqrt(1e-14 * (20e6 - 10e3)) / (2 * pi * f0);
        check("ring share near its flat value, with the loop's peaking", result.sources[0].rms > 0.95 * flat_rms && result.sources[0].rms < 1.1 * flat_rms);
        near("no quantization with a constant ratio", result.sources[1].rms, 0, 1e-18);
        near("total is the ring alone", result.total_rms, result.sources[0].rms, 1e-18);
        auto list = figures(result);
        check("figures name the total first", list.size() == 6 && list[0].first == "jitter_rms_ps" && list[1].first == "jitter_ring_ps");
        near("figures in ps", list[0].second, result.total_rms * 1e12, 1e-9);
    });

    // pump gated by the pfd reset alone: white floor w at share d gives d w in band, scaled to icp
    guarded("gated pump", [] {
        Noise noise = parse_noise(good_noise, "good");
        double w = 1e-22;
        noise.ring = flat(0);
        noise.pump = flat(w);
        noise.pump_single = flat(0);
        noise.filter_r = flat(0);
        noise.vctrl_referred = flat(0);
        noise.pump_current = 15e-6;
        Loop loop = design_loop();
        Result result = integrate(noise, loop, std::vector<int>(1 << 14, 24), Band{10e3, 20e6, 400});
        double d = loop.pfd_reset * loop.fref, f = 20e3;
        double expected = d * w * (loop.icp / 15e-6) * pump_transfer(loop, f);
        near("gated pump density", result.sources[2].phase.at(f), expected, 1e-3 * expected);
    });

    // modulator spurs: without dither the sequence repeats every 16 ratios, so its timing error is
    // a set of lines at multiples of 2.5 MHz whose power follows from one period's Fourier series
    guarded("quantization lines", [] {
        Loop loop = design_loop();
        Noise noise = parse_noise(good_noise, "good");
        noise.ring = flat(0);
        noise.pump = flat(0);
        noise.pump_single = flat(0);
        noise.filter_r = flat(0);
        noise.vctrl_referred = flat(0);
        std::vector<int> ratios = mash_ratios(24, 40960, false, 1 << 16);
        double tvco = 1 / vco_frequency(loop);
        std::vector<double> timing = quantization_timing(ratios, tvco);
        double expected = 0;
        for (int k = 1; k < 8; ++k) {
            std::complex<double> c = 0;
            for (int n = 0; n < 16; ++n)
                c += timing[std::size_t(n)] * std::polar(1.0, -2 * pi * k * n / 16) / 16.0;
            double f = k * loop.fref / 16;
            expected += 2 * std::norm(c) * divider_transfer(loop, f) / (loop.n * loop.n);
        }
        expected = std::sqrt(expected);
        Result result = integrate(noise, loop, ratios, Band{10e3, 19e6, 400});
        near("quantization lines in ps", result.sources[1].rms * 1e12, expected * 1e12, 0.02 * expected * 1e12);
    });

    // phase-noise table for the plot
    guarded("phase noise table", [] {
        Result result;
        result.sources.push_back(Source{"ring", Spectrum{{1e4, 1e5}, {2e-10, 2e-12}}, 0});
        result.sources.push_back(Source{"pump", Spectrum{{1e4, 1e5}, {2e-10, 0}}, 0});
        std::istringstream table(phase_noise_table(result, "slow", "model"));
        std::string header, corner, origin, note, row;
        std::getline(table, header);
        std::getline(table, corner);
        std::getline(table, origin);
        std::getline(table, note);
        std::getline(table, row);
        check("table header", header == "# offset_hz total ring pump", header);
        check("table corner", corner == "# corner slow", corner);
        check("table origin", origin == "# origin model", origin);
        std::istringstream fields(row);
        double offset = 0, total = 0, ring = 0, pump = 0;
        fields >> offset >> total >> ring >> pump;
        near("table offset", offset, 1e4, 1e-6);
        near("ring at -100 dBc/Hz", ring, -100, 0.01);
        near("total of two equal sources", total, -100 + 10 * std::log10(2.0), 0.01);
    });
    throws("empty phase noise table", [] { phase_noise_table(Result{}, "slow", "model"); });

    // the row from a parameter file through the model's fitted blocks
    guarded("row from the model's parameters", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_noise.params");
        Noise noise = noise_from(parameters);
        check("noise point from the file", noise.band == 2 && noise.pump_code == 40);
        Loop loop = loop_at(parameters, noise);
        near("ring gain of band 2 at 0.6 V", loop.kv, (1.032e9 - 8.88e8) / 0.25, 1e6);
        near("pump current at code 40", loop.icp, 30e-6, 1e-9);
        near("ratio of the row", loop.n, 24.625, 1e-12);
        near("pfd reset", loop.pfd_reset, 200e-12, 1e-15);
        Result result = estimate(parameters, 1 << 14);
        double sum = 0;
        for (const auto& source : result.sources)
            sum += source.rms * source.rms;
        near("total is the root sum of the sources", result.total_rms, std::sqrt(sum), 1e-18);
        check("quantization in the row", result.sources[1].rms > 1e-12);
    });
    guarded("row report", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_noise.params");
        std::string folder = std::filesystem::temp_directory_path() / ("test_jitter_" + std::to_string(::getpid()));
        std::filesystem::create_directories(folder);
        std::ostringstream printed;
        Result result = report(parameters, folder, printed);
        std::ostringstream expected;
        expected << std::fixed << std::setprecision(2) << "jitter_rms_ps = " << result.total_rms * 1e12 << "\n";
        check("report prints the total", printed.str().find(expected.str()) != std::string::npos, printed.str());
        std::ifstream table(folder + "/phase_noise.txt");
        std::string header;
        std::getline(table, header);
        check("report writes the table", header == "# offset_hz total ring quantization pump filter_r vctrl", header);
        std::filesystem::remove_all(folder);
    });
    throws("report into a missing folder", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_noise.params");
        std::ostringstream printed;
        report(parameters, "/nonexistent/folder", printed);
    });
    throws("row with a noise key missing", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_unit.params");
        estimate(parameters, 1 << 14);
    });

    std::cout << "test_jitter: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

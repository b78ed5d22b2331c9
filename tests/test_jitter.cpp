#include "jitter.hpp"
#include "model.hpp"
#include "check.hpp"

#include <cmath>
#include <complex>
#include <cstdint>
#include <ctime>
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
    loop.current = 30e-6;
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

// an event-driven quantization spectrum with nothing in it
Spectrum silent()
{
    return Spectrum{{1e4, 2e4}, {0, 0}};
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

std::string failure(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// The unit loop with rails and a swept charge shaped as the slow corner's, scaled to 30 uA: its slope
// runs from 22 to 44 uA over a VCO period about zero lag. The noise point moves to 985 MHz.
model::Parameters swept_parameters(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream whole;
    whole << file.rdbuf();
    std::string text = whole.str();
    double vctrl = model::vctrl_for(model::read_parameters(path), 2, 985e6);
    std::ostringstream point, added;
    point << "noise_point 2 " << vctrl << " 40";
    added << "pump_rail 0.75\n";
    for (int band = 0; band < 8; ++band)
        added << "rail " << band << " 0.35 0.72 0.475 0.75 0.6 0.78 0.725 0.80 0.85 0.82\n";
    added << "pump_charge 2 40 " << vctrl
          << " -3e-9 -9.7e-14 -2e-9 -6.85e-14 -1e-9 -4e-14 -5e-10 -2.6e-14 0 -8.7e-15 5e-10 1.32e-14 1e-9 2.4e-14 2e-9 5e-14 3e-9 7.6e-14\n";
    std::istringstream stream(replaced(text, "noise_point 2 0.6 40", point.str()) + added.str());
    return model::parse_parameters(stream, "swept");
}

// Open-loop gain of the event-driven loop at fref / cycles: the reference's phase swung by 5 ps and
// the divider's response read against a run with the same modulator and no swing, so that the
// modulator's own error cancels.
std::complex<double> event_open_loop(const model::Parameters& parameters, const Noise& noise, int cycles, int periods)
{
    double frequency = 24.625 * parameters.fref, period = 1 / parameters.fref, swing = 5e-12;
    double vctrl = model::vctrl_for(parameters, noise.band, frequency);
    long settle = 2000, count = long(cycles) * periods;
    auto shift = [&](long edge) { return swing * std::sin(2 * pi * double(edge) / cycles); };

    std::vector<double> edges[2];
    for (int swung = 0; swung < 2; ++swung) {
        model::Modulator modulator(noise.band, noise.pump_code, 24, 40960, true);
        model::Loop loop(parameters, modulator);
        loop.preset(vctrl, vctrl);
        loop.preset_divider((period - parameters.divider_delay) * frequency);
        // The reference moves a quarter period after each rising edge, clear of its falling edge,
        // since an edge moved behind the loop's time would run the loop backwards.
        double applied = 0;
        for (long k = 1; k <= settle + count; ++k) {
            loop.run_for((double(k) - 0.75) * period - loop.time());
            double next = swung ? shift(k) : 0;
            loop.shift_reference(next - applied);
            applied = next;
        }
        loop.run_for((double(settle + count) + 0.5) * period - loop.time());
        if (loop.divider_edges().size() != std::size_t(settle + count) || loop.reference_edges().size() != std::size_t(settle + count))
            throw Error("event_open_loop: a divider edge slipped");
        edges[swung] = loop.divider_edges();
    }

    std::complex<double> divider = 0, reference = 0;
    for (long k = settle + 1; k <= settle + count; ++k) {
        std::complex<double> turn = std::polar(1.0, -2 * pi * double(k) / cycles);
        divider += (edges[1][std::size_t(k - 1)] - edges[0][std::size_t(k - 1)]) * turn;
        reference += shift(k) * turn;
    }
    std::complex<double> closed = divider / reference;
    return closed / (1.0 - closed);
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

        // the feed's pole on the open loop and on the noise that enters at vctrl
        Loop fed = loop;
        fed.feed_tau = 15e-9;
        double w = 2 * pi * 1e6;
        std::complex<double> lag = open_loop(fed, 1e6) / open_loop(loop, 1e6);
        near("feed pole's phase", std::arg(lag) * 180 / pi, -std::atan(w * 15e-9) * 180 / pi, 1e-6);
        near("feed pole's gain", std::abs(lag), 1 / std::hypot(1, w * 15e-9), 1e-9);
        near("vctrl noise through the feed far out", vctrl_transfer(fed, 200e6) / vctrl_transfer(loop, 200e6),
             1 / (1 + std::pow(2 * pi * 200e6 * 15e-9, 2)), 1e-2 / (1 + std::pow(2 * pi * 200e6 * 15e-9, 2)));
    });
    throws("loop with a negative feed pole", [] {
        Loop loop = design_loop();
        loop.feed_tau = -1e-9;
        open_loop(loop, 1e6);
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
        Result result = integrate(noise, loop, steady, silent());
        check("five sources", result.sources.size() == 5);
        double f0 = vco_frequency(loop);
        double flat_rms = std::sqrt(1e-14 * (20e6 - 10e3)) / (2 * pi * f0);
        check("ring share near its flat value, with the loop's peaking", result.sources[0].rms > 0.95 * flat_rms && result.sources[0].rms < 1.1 * flat_rms);
        near("no linear quantization with a constant ratio", result.linear_quantization.rms, 0, 1e-18);
        near("no event-driven quantization from a silent spectrum", result.sources[1].rms, 0, 1e-18);
        near("total is the ring alone", result.total_rms, result.sources[0].rms, 1e-18);
        auto list = figures(result);
        check("figures name the total first", list.size() == 7 && list[0].first == "jitter_rms_ps" && list[1].first == "jitter_ring_ps");
        check("linear quantization beside the event-driven one",
              list[2].first == "jitter_quantization_event_ps" && list[3].first == "jitter_quantization_linear_ps", list[3].first);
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
        loop.current = 25e-6;
        Result result = integrate(noise, loop, std::vector<int>(1 << 14, 24), silent(), Band{10e3, 20e6, 400});
        double d = loop.pfd_reset * loop.fref, f = 20e3;
        double expected = d * w * (25e-6 / 15e-6) * pump_transfer(loop, f);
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
        Result result = integrate(noise, loop, ratios, silent(), Band{10e3, 19e6, 400});
        near("quantization lines in ps", result.linear_quantization.rms * 1e12, expected * 1e12, 0.02 * expected * 1e12);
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
    Record short_record{1000, 8192};
    Band short_band{100e3, 20e6, 200};
    guarded("row from the model's parameters", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_noise.params");
        Noise noise = noise_from(parameters);
        check("noise point from the file", noise.band == 2 && noise.pump_code == 40);
        Loop loop = loop_at(parameters, noise);
        near("ring gain of band 2 at 0.6 V", loop.kv, (1.032e9 - 8.88e8) / 0.25, 1e6);
        near("pump gain at code 40", loop.icp, 30e-6, 1e-9);
        near("pump current at code 40", loop.current, 30e-6, 1e-12);
        near("ratio of the row", loop.n, 24.625, 1e-12);
        near("pfd reset", loop.pfd_reset, 200e-12, 1e-15);
        Result result = estimate(parameters, short_record, short_band, 1 << 14);
        double sum = 0;
        for (const auto& source : result.sources)
            sum += source.rms * source.rms;
        near("total is the root sum of the sources", result.total_rms, std::sqrt(sum), 1e-18);
        check("event-driven quantization in the row", result.sources[1].name == "quantization_event" && result.sources[1].rms > 1e-12);
        check("linear quantization beside the row", result.linear_quantization.rms > 1e-12);
    });
    guarded("row report", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_noise.params");
        std::string folder = std::filesystem::temp_directory_path() / ("test_jitter_" + std::to_string(::getpid()));
        std::filesystem::create_directories(folder);
        std::ostringstream printed;
        Result result = report(parameters, folder, printed, short_record, short_band);
        std::ostringstream expected;
        expected << std::fixed << std::setprecision(2) << "jitter_rms_ps = " << result.total_rms * 1e12 << "\n";
        check("report prints the total", printed.str().find(expected.str()) != std::string::npos, printed.str());
        check("report prints both quantization terms", printed.str().find("jitter_quantization_event_ps = ") != std::string::npos
                                                           && printed.str().find("jitter_quantization_linear_ps = ") != std::string::npos);
        std::ifstream table(folder + "/phase_noise.txt");
        std::string header;
        std::getline(table, header);
        check("report writes the table", header == "# offset_hz total ring quantization_event pump filter_r vctrl", header);
        std::filesystem::remove_all(folder);
    });
    throws("report into a missing folder", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_noise.params");
        std::ostringstream printed;
        report(parameters, "/nonexistent/folder", printed, short_record, short_band);
    });
    throws("row with a noise key missing", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_unit.params");
        estimate(parameters, short_record, short_band, 1 << 14);
    });

    // phase records with a known rms: a tone on a ramp, and white phase
    guarded("phase record", [] {
        double rate = 40e6, f0 = 985e6, amplitude = 1e-2;
        std::vector<double> tone(1 << 15);
        for (std::size_t i = 0; i < tone.size(); ++i)
            tone[i] = 3 + 2 * pi * 300 * double(i) / rate + amplitude * std::sin(2 * pi * 1e6 * double(i) / rate);
        Spectrum spectrum = phase_spectrum(tone, rate, 10e3);
        near("record resolution", spectrum.frequency[0], rate / 4096, 1e-6);
        double expected = amplitude / std::sqrt(2.0) / (2 * pi * f0);
        near("tone rms jitter", std::sqrt(band_power(spectrum, 10e3, 20e6)) / (2 * pi * f0), expected, 0.01 * expected);

        std::uint64_t state = 88172645463325252ull;
        double sigma = 1e-3;
        std::vector<double> white(1 << 15);
        for (double& sample : white) {
            state ^= state << 13;
            state ^= state >> 7;
            state ^= state << 17;
            sample = sigma * std::sqrt(12.0) * (double(state >> 11) / 9007199254740992.0 - 0.5);
        }
        double white_expected = std::sqrt(2 * sigma * sigma / rate * (20e6 - 10e3)) / (2 * pi * f0);
        near("white rms jitter", std::sqrt(band_power(phase_spectrum(white, rate, 10e3), 10e3, 20e6)) / (2 * pi * f0), white_expected,
             0.02 * white_expected);
    });
    check("shortest record for 10 kHz", shortest_record(40e6, 10e3) == 16384);
    throws("phase record too short for 10 kHz", [] { phase_spectrum(std::vector<double>(16383, 0), 40e6, 10e3); });
    throws("band power of uneven bins", [] { band_power(Spectrum{{1, 2, 4}, {1, 1, 1}}, 0, 10); });

    // event-driven quantization on the unit loop, whose pump is linear, against the linear loop's
    guarded("event-driven quantization", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_noise.params");
        Noise noise = noise_from(parameters);
        std::clock_t begin = std::clock();
        std::vector<double> phase = event_phase(parameters, noise, Record{2000, 16384});
        double cpu = double(std::clock() - begin) / CLOCKS_PER_SEC;
        check("event-driven record length", phase.size() == 16384);
        check("event-driven run in well under a second", cpu < 0.5, std::to_string(cpu) + " s");
        Loop loop = loop_at(parameters, noise);
        Result linear = integrate(noise, loop, mash_ratios(24, 40960, true, 1 << 16), silent(), short_band);
        double event = std::sqrt(band_power(phase_spectrum(phase, parameters.fref, short_band.from), short_band.from, short_band.to))
                       / (2 * pi * vco_frequency(loop));
        near("event-driven against linear quantization, linear pump", event / linear.linear_quantization.rms, 1, 0.05);
    });
    throws("event-driven record too short for 10 kHz", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_noise.params");
        event_quantization(parameters, noise_from(parameters), Record{100, 10000}, Band{});
    });
    guarded("event-driven loop out of lock", [&] {
        model::Parameters parameters = model::read_parameters(cases + "/model_noise.params");
        Noise noise = noise_from(parameters);
        Noise far = noise;
        far.band = 7;
        std::string message = failure([&] { event_phase(parameters, far, Record{200, 4096}); });
        check("a band short of 985 MHz is not in lock", message.find("not in lock") != std::string::npos, message);

        model::Parameters stuck = parameters;
        for (auto& point : stuck.tune[noise.band])
            point.frequency = 985e6 * (1 + 50e-6);
        message = failure([&] { event_phase(stuck, noise, Record{0, 4096}); });
        check("a ring that stops tuning loses lock in the record", message.find("loses lock") != std::string::npos, message);
    });

    // One pump gain for every loop. The event-driven loop's own gain comes from its response to a
    // reference phase swing at 1 MHz, and its unity-gain frequency from that gain through the sampled
    // loop's filter and ring.
    guarded("one pump gain", [&] {
        model::Parameters parameters = swept_parameters(cases + "/model_noise.params");
        Noise noise = noise_from(parameters);
        int cycles = 40;
        double frequency = parameters.fref / cycles;
        std::complex<double> measured = event_open_loop(parameters, noise, cycles, 400);

        // the event-driven loop holds no feed pole, so neither do the loops compared with it
        model::OperatingPoint point = model::operating_point(parameters, noise.band, noise.pump_code, 24.625, noise.vctrl);
        point.feed_tau = 0;
        Loop linear_loop = loop_at(parameters, noise);
        linear_loop.feed_tau = 0;
        model::OperatingPoint per_ampere = point;
        per_ampere.icp = 1;
        model::OperatingPoint event = point;
        event.icp = std::abs(measured) / std::abs(model::open_loop(parameters, per_ampere, frequency));
        double unity = model::margins(parameters, event).unity;

        double sampled = model::margins(parameters, point).unity;
        double linear = crossing(linear_loop).unity;
        near("sampled loop's unity-gain frequency against the event-driven loop's", sampled / unity, 1, 0.01);
        near("jitter loop's unity-gain frequency against the event-driven loop's", linear / unity, 1, 0.01);
        near("event-driven loop's phase at 1 MHz against the sampled loop's", std::arg(measured) * 180 / pi,
             std::arg(model::open_loop(parameters, point, frequency)) * 180 / pi, 1);

        model::OperatingPoint dc = point;
        model::PumpCurrent pump = model::pump_current(parameters, noise.pump_code);
        dc.icp = 0.5 * (pump.up + pump.down);
        check("the DC current alone misses it", std::fabs(model::margins(parameters, dc).unity / unity - 1) > 0.05);
    });

    std::cout << "test_jitter: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

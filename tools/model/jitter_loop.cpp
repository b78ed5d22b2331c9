#include "jitter.hpp"
#include "model.hpp"

#include <cmath>
#include <ctime>
#include <fstream>
#include <iomanip>
#include <sstream>

namespace jitter {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int row_integer = 24;
constexpr int row_frac = 40960;
constexpr double row_ratio = row_integer + row_frac / 65536.0;

std::vector<int> row_ratios(int count)
{
    return mash_ratios(row_integer, row_frac, true, count);
}

}

Noise noise_from(const model::Parameters& parameters)
{
    std::ostringstream text;
    for (const auto& [key, values] : parameters.noise) {
        text << key;
        for (const auto& value : values)
            text << " " << value;
        text << "\n";
    }
    return parse_noise(text.str(), parameters.source);
}

Loop loop_at(const model::Parameters& parameters, const Noise& noise)
{
    model::OperatingPoint point = model::operating_point(parameters, noise.band, noise.pump_code, row_ratio, noise.vctrl);
    model::PumpCurrent pump = model::pump_current(parameters, noise.pump_code);
    Loop loop;
    loop.icp = point.icp;
    loop.current = model::pump_scale(parameters, noise.band, point.vctrl) * 0.5 * (pump.up + pump.down);
    loop.r = parameters.filter_r;
    loop.c1 = parameters.filter_c1;
    loop.c2 = parameters.filter_c2;
    loop.kv = point.kv;
    loop.feed_tau = parameters.feed_tau;
    loop.n = row_ratio;
    loop.fref = parameters.fref;
    loop.pfd_reset = parameters.pfd_reset;
    return loop;
}

std::vector<double> event_phase(const model::Parameters& parameters, const Noise& noise, const Record& record)
{
    if (record.settle < 0 || record.cycles < 2)
        throw Error("event_phase: a settling time and at least two recorded cycles expected");
    double frequency = row_ratio * parameters.fref, period = 1 / parameters.fref;
    double vctrl = model::vctrl_for(parameters, noise.band, frequency);
    model::PumpGain pump = model::pump_gain(parameters, noise.pump_code, noise.band, vctrl, row_ratio);

    model::Modulator modulator(noise.band, noise.pump_code, row_integer, row_frac, true);
    model::Loop loop(parameters, modulator);
    loop.preset(vctrl, vctrl);
    loop.preset_divider((period + pump.offset - parameters.divider_delay) * frequency);
    loop.run_for((double(record.settle) + 0.5) * period);
    loop.clear_edges();

    // record
    double start = loop.time();
    std::vector<double> phase;
    phase.reserve(std::size_t(record.cycles));
    for (long k = 1; k <= record.cycles; ++k) {
        double t = start + double(k) * period;
        loop.run_for(t - loop.time());
        phase.push_back(2 * pi * (loop.ring_cycles() - frequency * t));
    }

    // lock over the record
    if (loop.reference_edges().size() < 2 || loop.divider_edges().empty())
        throw Error("event_phase: the event-driven loop gave no divider edge in its record");
    measure::PhaseError errors = measure::phase_error(loop.reference_edges(), loop.divider_edges(), loop.time() + period / 4);
    double bound = measure::LockRule{}.error_periods / frequency;
    for (std::size_t i = 0; i < errors.size(); ++i)
        if (errors.slip(i) || std::fabs(errors.error[i]) > bound) {
            std::ostringstream text;
            text << "event_phase: the event-driven loop at band " << noise.band << ", pump code " << noise.pump_code;
            if (i == 0)
                text << " is not in lock when its record starts";
            else
                text << " loses lock at cycle " << i << " of its record";
            text << ", the divider " << errors.error[i] * 1e9 << " ns from the reference";
            throw Error(text.str());
        }
    if (long(errors.size()) != record.cycles)
        throw Error("event_phase: the record holds " + std::to_string(errors.size()) + " reference cycles, not " + std::to_string(record.cycles));
    return phase;
}

Spectrum event_quantization(const model::Parameters& parameters, const Noise& noise, const Record& record, const Band& band)
{
    long needed = shortest_record(parameters.fref, band.from);
    if (record.cycles < needed)
        throw Error("event_quantization: a record of " + std::to_string(record.cycles) + " reference cycles cannot resolve the band, "
                    + std::to_string(needed) + " needed");
    return phase_spectrum(event_phase(parameters, noise, record), parameters.fref, band.from);
}

Result estimate(const model::Parameters& parameters, const Record& record, const Band& band, int sequence_length)
{
    Noise noise = noise_from(parameters);
    Loop loop = loop_at(parameters, noise);
    return integrate(noise, loop, row_ratios(sequence_length), event_quantization(parameters, noise, record, band), band);
}

Result report(const model::Parameters& parameters, const std::string& folder, std::ostream& out, const Record& record, const Band& band)
{
    Noise noise = noise_from(parameters);
    Loop loop = loop_at(parameters, noise);
    std::clock_t begin = std::clock();
    Spectrum event = event_quantization(parameters, noise, record, band);
    double cpu = double(std::clock() - begin) / CLOCKS_PER_SEC;
    Result result = integrate(noise, loop, row_ratios(1 << 18), event, band);

    out << "# jitter " << band.from / 1e3 << " kHz to " << band.to / 1e6 << " MHz at 985 MHz, estimated from simulated sensitivities and device noise\n"
        << "# the total takes the event-driven loop's quantization (" << record.settle << " reference cycles settled, " << record.cycles
        << " recorded, " << std::fixed << std::setprecision(2) << cpu << " CPU seconds), and the linear loop's is given beside it\n"
        << std::defaultfloat;
    for (const auto& [name, value] : figures(result))
        out << name << " = " << std::fixed << std::setprecision(2) << value << std::defaultfloat << "\n";

    std::string path = folder + "/phase_noise.txt";
    std::ofstream file(path);
    file << phase_noise_table(result, parameters.corner, "model");
    if (!file)
        throw Error(path + ": cannot write");
    return result;
}

}

#include "jitter.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <numeric>
#include <sstream>

namespace jitter {

namespace {

constexpr double pi = 3.14159265358979323846;
using complex = std::complex<double>;

double parse_number(const std::string& field, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    double number = std::strtod(field.c_str(), &end);
    if (end == field.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(number))
        throw Error(where + ": '" + field + "' is not a number");
    return number;
}

Spectrum parse_pairs(const std::vector<std::string>& fields, std::size_t first, const std::string& where)
{
    if (fields.size() <= first || (fields.size() - first) % 2 != 0 || fields.size() - first < 4)
        throw Error(where + ": at least two frequency and density pairs expected");
    Spectrum spectrum;
    for (std::size_t i = first; i < fields.size(); i += 2) {
        double f = parse_number(fields[i], where), s = parse_number(fields[i + 1], where);
        if (f <= 0 || s < 0 || (!spectrum.frequency.empty() && f <= spectrum.frequency.back()))
            throw Error(where + ": frequencies must be positive and ascending, densities not negative");
        spectrum.frequency.push_back(f);
        spectrum.density.push_back(s);
    }
    return spectrum;
}

complex laplace(double f)
{
    return complex(0, 2 * pi * f);
}

// Welch bins drawn at the offsets, each the mean of the bins around it, or interpolated where none falls
std::vector<double> drawn(const Spectrum& bins, const std::vector<double>& offsets)
{
    std::vector<double> density;
    for (std::size_t i = 0; i < offsets.size(); ++i) {
        double f = offsets[i];
        double low = i > 0 ? std::sqrt(f * offsets[i - 1]) : f, high = i + 1 < offsets.size() ? std::sqrt(f * offsets[i + 1]) : f;
        double sum = 0;
        int count = 0;
        for (std::size_t k = 0; k < bins.frequency.size(); ++k)
            if (bins.frequency[k] >= low && bins.frequency[k] < high) {
                sum += bins.density[k];
                ++count;
            }
        density.push_back(count > 0 ? sum / count : bins.at(f));
    }
    return density;
}

void fft(std::vector<complex>& data)
{
    std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        complex step = std::polar(1.0, -2 * pi / double(length));
        for (std::size_t i = 0; i < n; i += length) {
            complex w = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                complex a = data[i + k], b = data[i + k + length / 2] * w;
                data[i + k] = a + b;
                data[i + k + length / 2] = a - b;
                w *= step;
            }
        }
    }
}

}

double Spectrum::at(double f) const
{
    if (frequency.empty() || frequency.size() != density.size())
        throw Error("spectrum: empty or unequal columns");
    if (f <= frequency.front())
        return density.front();
    if (f >= frequency.back())
        return density.back();
    std::size_t i = std::size_t(std::upper_bound(frequency.begin(), frequency.end(), f) - frequency.begin());
    double f0 = frequency[i - 1], f1 = frequency[i], s0 = density[i - 1], s1 = density[i];
    double x = std::log(f / f0) / std::log(f1 / f0);
    if (s0 <= 0 || s1 <= 0)
        return s0 + (s1 - s0) * x;
    return std::exp(std::log(s0) + (std::log(s1) - std::log(s0)) * x);
}

Noise parse_noise(const std::string& text, const std::string& source)
{
    Noise noise;
    std::map<std::string, int> seen;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty() || fields[0].rfind("noise_", 0) != 0)
            continue;
        std::string where = source + ":" + std::to_string(number) + ": " + fields[0];
        const std::string& key = fields[0];
        if (key == "noise_isf")
            continue;
        if (++seen[key] > 1)
            throw Error(where + " given twice");

        if (key == "noise_carrier") {
            if (fields.size() != 2)
                throw Error(where + ": one value expected");
            noise.carrier = parse_number(fields[1], where);
            if (noise.carrier <= 0)
                throw Error(where + ": not positive");
        } else if (key == "noise_point") {
            if (fields.size() != 4)
                throw Error(where + ": band, vctrl and code expected");
            double band = parse_number(fields[1], where), code = parse_number(fields[3], where);
            if (band != std::floor(band) || band < 0 || band > 7 || code != std::floor(code) || code < 1 || code > 127)
                throw Error(where + ": band 0 to 7 and code 1 to 127 expected");
            noise.band = int(band);
            noise.vctrl = parse_number(fields[2], where);
            noise.pump_code = int(code);
        } else if (key == "noise_ring") {
            noise.ring = parse_pairs(fields, 1, where);
        } else if (key == "noise_pump") {
            noise.pump = parse_pairs(fields, 1, where);
        } else if (key == "noise_pump_single") {
            noise.pump_single = parse_pairs(fields, 1, where);
        } else if (key == "noise_pump_current") {
            if (fields.size() != 2)
                throw Error(where + ": one value expected");
            noise.pump_current = parse_number(fields[1], where);
            if (noise.pump_current <= 0)
                throw Error(where + ": not positive");
        } else if (key == "noise_filter_r") {
            noise.filter_r = parse_pairs(fields, 1, where);
        } else if (key == "noise_vctrl") {
            noise.vctrl_referred = parse_pairs(fields, 1, where);
        } else {
            throw Error(where + ": unknown noise key");
        }
    }
    for (const char* key : {"noise_carrier", "noise_point", "noise_ring", "noise_pump", "noise_pump_single", "noise_pump_current",
                            "noise_filter_r", "noise_vctrl"})
        if (!seen.count(key))
            throw Error(source + ": " + key + " is missing");
    return noise;
}

Noise read_noise(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_noise(text.str(), path);
}

double vco_frequency(const Loop& loop)
{
    return loop.n * loop.fref;
}

complex filter_impedance(const Loop& loop, double f)
{
    complex s = laplace(f);
    double c = loop.c1 + loop.c2;
    return (1.0 + s * loop.r * loop.c1) / (s * c * (1.0 + s * loop.r * loop.c1 * loop.c2 / c));
}

complex feed(const Loop& loop, double f)
{
    if (loop.feed_tau < 0)
        throw Error("loop: the feed's pole must not be negative");
    return 1.0 / (1.0 + laplace(f) * loop.feed_tau);
}

complex open_loop(const Loop& loop, double f)
{
    if (!(loop.icp > 0 && loop.r > 0 && loop.c1 > 0 && loop.c2 > 0 && loop.kv > 0 && loop.n > 0 && loop.fref > 0))
        throw Error("loop: every value must be positive");
    // pump gain icp / 2 pi, ring gain 2 pi kv / s through the feed, divider 1 / n
    return loop.icp * filter_impedance(loop, f) * loop.kv * feed(loop, f) / (laplace(f) * loop.n);
}

Crossing crossing(const Loop& loop)
{
    double low = 1, high = 1e10;
    if (std::abs(open_loop(loop, low)) < 1 || std::abs(open_loop(loop, high)) > 1)
        throw Error("crossing: no unity gain between 1 Hz and 10 GHz");
    for (int i = 0; i < 200 && high / low > 1 + 1e-12; ++i) {
        double middle = std::sqrt(low * high);
        (std::abs(open_loop(loop, middle)) > 1 ? low : high) = middle;
    }
    double unity = std::sqrt(low * high);
    return {unity, 180 + std::arg(open_loop(loop, unity)) * 180 / pi};
}

double ring_transfer(const Loop& loop, double f)
{
    return std::norm(1.0 / (1.0 + open_loop(loop, f)));
}

double divider_transfer(const Loop& loop, double f)
{
    complex g = open_loop(loop, f);
    return std::norm(loop.n * g / (1.0 + g));
}

double vctrl_transfer(const Loop& loop, double f)
{
    return std::norm(2 * pi * loop.kv * feed(loop, f) / (laplace(f) * (1.0 + open_loop(loop, f))));
}

double pump_transfer(const Loop& loop, double f)
{
    return std::norm(filter_impedance(loop, f)) * vctrl_transfer(loop, f);
}

double resistor_transfer(const Loop& loop, double f)
{
    complex s = laplace(f);
    complex divider = (1.0 / (s * loop.c2)) / (loop.r + 1.0 / (s * loop.c1) + 1.0 / (s * loop.c2));
    return std::norm(divider) * vctrl_transfer(loop, f);
}

std::vector<int> mash_ratios(int integer, int frac, bool dither, int count)
{
    if (integer < 13 || integer > 25 || frac < 0 || frac > 65535 || count < 1)
        throw Error("mash_ratios: INT 13 to 25 and FRAC 0 to 65535 expected");
    std::uint32_t acc1 = 0, acc2 = 0, carry2_last = 0, lfsr = 0x5A5A5A;
    std::vector<int> ratios;
    for (int k = 0; k < count; ++k) {
        std::uint32_t bit = dither ? (lfsr >> 22) & 1 : 0;
        std::uint32_t sum1 = acc1 + std::uint32_t(frac) + bit;
        std::uint32_t sum2 = acc2 + (sum1 & 0xffff);
        std::uint32_t carry1 = sum1 >> 16, carry2 = sum2 >> 16;
        ratios.push_back(int((std::uint32_t(integer) + carry1 + carry2 - carry2_last) & 0x1f));
        acc1 = sum1 & 0xffff;
        acc2 = sum2 & 0xffff;
        carry2_last = carry2;
        lfsr = ((lfsr << 1) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)) & 0x7fffff;
    }
    return ratios;
}

std::vector<double> quantization_timing(const std::vector<int>& ratios, double tvco)
{
    if (ratios.size() < 2 || !(tvco > 0))
        throw Error("quantization_timing: too few ratios or no vco period");
    double mean = std::accumulate(ratios.begin(), ratios.end(), 0.0) / double(ratios.size());
    std::vector<double> timing{0};
    for (std::size_t k = 0; k + 1 < ratios.size(); ++k)
        timing.push_back(timing.back() + (ratios[k] - mean) * tvco);
    return timing;
}

Spectrum welch(const std::vector<double>& samples, double rate, int segment)
{
    if (segment < 16 || (segment & (segment - 1)) != 0 || samples.size() < std::size_t(segment) || !(rate > 0))
        throw Error("welch: a power-of-two segment of at least 16 within the samples expected");
    std::size_t n = std::size_t(segment), hop = n / 2;
    std::vector<double> window(n);
    double power = 0;
    for (std::size_t i = 0; i < n; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * pi * double(i) / double(n));
        power += window[i] * window[i];
    }

    std::vector<double> sum(n / 2 + 1, 0);
    int segments = 0;
    std::vector<complex> data(n);
    for (std::size_t start = 0; start + n <= samples.size(); start += hop, ++segments) {
        double mean = std::accumulate(samples.begin() + long(start), samples.begin() + long(start + n), 0.0) / double(n);
        for (std::size_t i = 0; i < n; ++i)
            data[i] = (samples[start + i] - mean) * window[i];
        fft(data);
        for (std::size_t k = 0; k <= n / 2; ++k)
            sum[k] += std::norm(data[k]);
    }

    // single-sided, dc and the top bin left out
    Spectrum spectrum;
    for (std::size_t k = 1; k < n / 2; ++k) {
        spectrum.frequency.push_back(double(k) * rate / double(n));
        spectrum.density.push_back(2 * sum[k] / (double(segments) * rate * power));
    }
    return spectrum;
}

double band_power(const Spectrum& bins, double from, double to)
{
    const auto& f = bins.frequency;
    if (f.size() < 2 || f.size() != bins.density.size())
        throw Error("band_power: fewer than two bins or unequal columns");
    double bin = f[1] - f[0];
    if (!(bin > 0) || std::fabs(f.back() - f.front() - bin * double(f.size() - 1)) > 1e-6 * bin)
        throw Error("band_power: bins not evenly spaced");
    double power = 0;
    for (std::size_t k = 0; k < f.size(); ++k)
        if (f[k] >= from && f[k] <= to)
            power += bins.density[k] * bin;
    return power;
}

long shortest_record(double rate, double from)
{
    if (!(rate > 0 && from > 0))
        throw Error("shortest_record: a rate and a resolution expected");
    long segment = 16;
    while (double(rate) / double(segment) > from)
        segment *= 2;
    return 4 * segment;
}

Spectrum phase_spectrum(const std::vector<double>& phase, double rate, double from)
{
    long needed = shortest_record(rate, from);
    if (long(phase.size()) < needed) {
        std::ostringstream text;
        text << "phase_spectrum: " << phase.size() << " samples cannot resolve " << from << " Hz, " << needed << " needed";
        throw Error(text.str());
    }

    // carrier offset and start phase
    double n = double(phase.size()), sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
    for (std::size_t i = 0; i < phase.size(); ++i) {
        double x = double(i);
        sum_x += x;
        sum_y += phase[i];
        sum_xx += x * x;
        sum_xy += x * phase[i];
    }
    double slope = (n * sum_xy - sum_x * sum_y) / (n * sum_xx - sum_x * sum_x), start = (sum_y - slope * sum_x) / n;
    std::vector<double> residual;
    for (std::size_t i = 0; i < phase.size(); ++i)
        residual.push_back(phase[i] - start - slope * double(i));
    return welch(residual, rate, int(needed / 4));
}

double rms_jitter(const Spectrum& phase, double carrier, double from, double to)
{
    if (!(from > 0 && to > from && carrier > 0))
        throw Error("rms_jitter: a band and a carrier expected");
    const int points = 2000;
    double area = 0, ratio = std::pow(to / from, 1.0 / points);
    double f = from, s = phase.at(f);
    for (int i = 0; i < points; ++i) {
        double next = f * ratio, t = phase.at(next);
        // exact for a power law between the two points
        double slope = (s > 0 && t > 0) ? std::log(t / s) / std::log(next / f) : 0;
        if (s > 0 && t > 0 && std::fabs(slope + 1) > 1e-9)
            area += s * f / (slope + 1) * (std::pow(next / f, slope + 1) - 1);
        else if (s > 0 && t > 0)
            area += s * f * std::log(next / f);
        else
            area += 0.5 * (s + t) * (next - f);
        f = next;
        s = t;
    }
    return std::sqrt(area) / (2 * pi * carrier);
}

Result integrate(const Noise& noise, const Loop& loop, const std::vector<int>& ratios, const Spectrum& event_quantization, const Band& band)
{
    if (band.points < 2 || !(band.from > 0 && band.to > band.from))
        throw Error("integrate: no band");
    double f0 = vco_frequency(loop);
    std::vector<double> offsets;
    for (int i = 0; i < band.points; ++i)
        offsets.push_back(band.from * std::pow(band.to / band.from, double(i) / (band.points - 1)));

    // modulator timing error at the divider edges, and the pump's on-time that it sets
    std::vector<double> timing = quantization_timing(ratios, 1 / f0);
    int segment = 1;
    while (segment * 2 <= int(timing.size()) / 8 && segment < 16384)
        segment *= 2;
    Spectrum quantization = welch(timing, loop.fref, segment);
    double mean_error = 0;
    for (double t : timing)
        mean_error += std::fabs(t) / double(timing.size());
    double both = std::min(1.0, loop.pfd_reset * loop.fref), single = std::min(1.0 - both, mean_error * loop.fref);

    // A pump branch gated for a share d of each cycle passes its flicker with d^2 and its white
    // floor with d, the rest of the floor folding down from the reference harmonics.
    if (!(noise.pump_current > 0 && loop.current > 0))
        throw Error("integrate: no pump current for the pump's noise");
    double scale = loop.current / noise.pump_current;
    auto gated = [&](const Spectrum& on, double d, double f) {
        return scale * (d * d * on.at(f) + (d - d * d) * on.density.back());
    };
    auto pump = [&](double f) { return gated(noise.pump, both, f) + gated(noise.pump_single, single, f); };

    // The modulator's spectra hold spurs one Welch bin wide, so they are summed bin by bin and
    // drawn as the mean density of the bins around each plotted offset.
    Spectrum shaped_quantization;
    for (std::size_t k = 0; k < quantization.frequency.size(); ++k) {
        double f = quantization.frequency[k];
        shaped_quantization.frequency.push_back(f);
        shaped_quantization.density.push_back(std::pow(2 * pi * loop.fref, 2) * quantization.density[k] * divider_transfer(loop, f));
    }
    auto quantization_rms = [&](const Spectrum& bins) { return std::sqrt(band_power(bins, band.from, band.to)) / (2 * pi * f0); };

    std::vector<double> ring, device_pump, resistor, vctrl;
    for (double f : offsets) {
        ring.push_back(noise.ring.at(f) * ring_transfer(loop, f));
        device_pump.push_back(pump(f) * pump_transfer(loop, f));
        resistor.push_back(noise.filter_r.at(f) * resistor_transfer(loop, f));
        vctrl.push_back(noise.vctrl_referred.at(f) * vctrl_transfer(loop, f));
    }
    auto source = [&](const std::string& name, const std::vector<double>& density) {
        Source result{name, Spectrum{offsets, density}, 0};
        result.rms = rms_jitter(result.phase, f0, band.from, band.to);
        return result;
    };

    Result result;
    result.sources = {source("ring", ring),
                      Source{"quantization_event", Spectrum{offsets, drawn(event_quantization, offsets)}, quantization_rms(event_quantization)},
                      source("pump", device_pump), source("filter_r", resistor), source("vctrl", vctrl)};
    result.linear_quantization = Source{"quantization_linear", Spectrum{offsets, drawn(shaped_quantization, offsets)},
                                        quantization_rms(shaped_quantization)};
    double total = 0;
    for (const auto& term : result.sources)
        total += term.rms * term.rms;
    result.total_rms = std::sqrt(total);
    return result;
}

std::string phase_noise_table(const Result& result, const std::string& corner, const std::string& origin)
{
    if (result.sources.empty())
        throw Error("phase_noise_table: no sources");
    std::ostringstream text;
    text << "# offset_hz total";
    for (const auto& source : result.sources)
        text << " " << source.name;
    text << "\n# corner " << corner << "\n# origin " << origin << "\n# phase noise in dBc/Hz, estimated from simulated sensitivities and device noise\n";
    const auto& offsets = result.sources.front().phase.frequency;
    auto dbc = [](double s) { return 10 * std::log10(std::max(s, 1e-300) / 2); };
    for (std::size_t i = 0; i < offsets.size(); ++i) {
        double total = 0;
        for (const auto& source : result.sources)
            total += source.phase.density[i];
        text << std::setprecision(6) << offsets[i] << " " << std::fixed << std::setprecision(2) << dbc(total);
        for (const auto& source : result.sources)
            text << " " << dbc(source.phase.density[i]);
        text << std::defaultfloat << "\n";
    }
    return text.str();
}

std::vector<std::pair<std::string, double>> figures(const Result& result)
{
    std::vector<std::pair<std::string, double>> list{{"jitter_rms_ps", result.total_rms * 1e12}};
    for (const auto& source : result.sources) {
        list.emplace_back("jitter_" + source.name + "_ps", source.rms * 1e12);
        if (source.name == "quantization_event" && !result.linear_quantization.name.empty())
            list.emplace_back("jitter_" + result.linear_quantization.name + "_ps", result.linear_quantization.rms * 1e12);
    }
    return list;
}

}

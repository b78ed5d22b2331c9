#pragma once

#include <complex>
#include <ostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace model {
struct Parameters;
}

namespace jitter {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// single-sided density at ascending offsets, interpolated on log-log axes and
// extended flat beyond its ends
struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> density;

    double at(double f) const;
};

// the noise_ keys of the model parameter file
struct Noise {
    double carrier = 0;
    int band = 0;
    double vctrl = 0;
    int pump_code = 0;
    Spectrum ring;
    Spectrum pump;
    Spectrum pump_single;
    double pump_current = 0;
    Spectrum filter_r;
    Spectrum vctrl_referred;
};

Noise read_noise(const std::string& path);
Noise parse_noise(const std::string& text, const std::string& source);

// linear loop at lock: pump gain, R in series with C1, C2 in shunt, ring gain in Hz/V,
// mean ratio and reference frequency. Both pump branches conduct for pfd_reset each cycle,
// and one of them for the phase error besides. The pump's noise densities are scaled from the
// current they were measured at to its DC current in proportion.
struct Loop {
    double icp = 0;
    double current = 0;
    double r = 0;
    double c1 = 0;
    double c2 = 0;
    double kv = 0;
    // the feed's pole between vctrl and the ring's frequency
    double feed_tau = 0;
    double n = 0;
    double fref = 0;
    double pfd_reset = 0;
};

double vco_frequency(const Loop& loop);
std::complex<double> filter_impedance(const Loop& loop, double f);
std::complex<double> open_loop(const Loop& loop, double f);

// unity-gain frequency and phase margin
struct Crossing {
    double unity;
    double phase_margin;
};

Crossing crossing(const Loop& loop);

// |output phase / source|^2 for each source
double ring_transfer(const Loop& loop, double f);
double divider_transfer(const Loop& loop, double f);
double pump_transfer(const Loop& loop, double f);
double resistor_transfer(const Loop& loop, double f);
double vctrl_transfer(const Loop& loop, double f);

// ratio sequence of the MASH 1-1 (bit-exact with its RTL) from reset, and the divider's
// timing error against the mean ratio, in seconds at each divider edge
std::vector<int> mash_ratios(int integer, int frac, bool dither, int count);
std::vector<double> quantization_timing(const std::vector<int>& ratios, double tvco);

// Welch estimate, Hann windows with half overlap, of a sequence sampled at rate
Spectrum welch(const std::vector<double>& samples, double rate, int segment);

// power of a Welch estimate over (from, to), summed bin by bin
double band_power(const Spectrum& bins, double from, double to);

// Welch estimate of a phase record, its linear trend removed, in the shortest power-of-two
// segments whose bins are no wider than from. The record must hold four segments.
long shortest_record(double rate, double from);
Spectrum phase_spectrum(const std::vector<double>& phase, double rate, double from);

// rms timing jitter in s of a phase-noise density S_phi (rad^2/Hz, single-sided) at carrier
double rms_jitter(const Spectrum& phase, double carrier, double from, double to);

struct Source {
    std::string name;
    Spectrum phase;
    double rms = 0;
};

// the total's terms, which are the table's columns, and beside them the quantization of the
// linear loop, which the total leaves out
struct Result {
    double total_rms = 0;
    std::vector<Source> sources;
    Source linear_quantization;
};

struct Band {
    double from = 10e3;
    double to = 20e6;
    int points = 400;
};

// Output phase noise of each device source through its transfer and of the modulator's
// quantization, and its rms jitter over the band. The quantization term is the event-driven
// loop's output phase spectrum (Welch bins), and the linear loop's term from the ratios goes beside it.
Result integrate(const Noise& noise, const Loop& loop, const std::vector<int>& ratios, const Spectrum& event_quantization,
                 const Band& band = {});

// offset, total and one column a source, in dBc/Hz (10 log10 of S_phi / 2), with the corner and
// where the loop's values came from in comment lines
std::string phase_noise_table(const Result& result, const std::string& corner, const std::string& origin);

// the jitter row at 985 MHz (INT 24, FRAC 40960, dither on), at the band, vctrl and pump code of
// noise_point, with the ring's gain, pump gain and filter fitted at the same corner
Noise noise_from(const model::Parameters& parameters);
Loop loop_at(const model::Parameters& parameters, const Noise& noise);

// reference cycles of the event-driven run: settling from the preset, then recorded
struct Record {
    long settle = 4000;
    long cycles = 40000;
};

// Output excess phase in rad of the event-driven loop with the dithered modulator at the row's code,
// noise_point's band and pump code and no device noise, preset at the vctrl for 985 MHz with the
// divider at the static offset. It is sampled half a reference period after each rising edge, where
// the pump is idle, so every sample holds its cycle's whole pump pulse. Fails unless every recorded
// cycle holds one divider edge within the lock bench's 2.5 VCO periods of its reference edge.
std::vector<double> event_phase(const model::Parameters& parameters, const Noise& noise, const Record& record);

// spectrum of that phase, once the record is known to resolve band.from
Spectrum event_quantization(const model::Parameters& parameters, const Noise& noise, const Record& record, const Band& band);

Result estimate(const model::Parameters& parameters, const Record& record = {}, const Band& band = {}, int sequence_length = 1 << 18);

// the row's estimate printed as NAME = VALUE lines, and FOLDER/phase_noise.txt for the plot
Result report(const model::Parameters& parameters, const std::string& folder, std::ostream& out, const Record& record = {},
              const Band& band = {});

// figure names and values in ps: jitter_rms_ps, then jitter_NAME_ps for each source, with
// jitter_quantization_linear_ps after jitter_quantization_event_ps
std::vector<std::pair<std::string, double>> figures(const Result& result);

}

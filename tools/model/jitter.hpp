#pragma once

#include <complex>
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

// linear loop at lock: pump current, R in series with C1, C2 in shunt, ring gain in Hz/V,
// mean ratio and reference frequency. Both pump branches conduct for pfd_reset each cycle,
// and one of them for the phase error besides. The pump's noise densities are scaled from the
// current they were measured at to icp in proportion.
struct Loop {
    double icp = 0;
    double r = 0;
    double c1 = 0;
    double c2 = 0;
    double kv = 0;
    double n = 0;
    double fref = 0;
    double pfd_reset = 0;
};

double vco_frequency(const Loop& loop);
std::complex<double> filter_impedance(const Loop& loop, double f);
std::complex<double> open_loop(const Loop& loop, double f);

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

// rms timing jitter in s of a phase-noise density S_phi (rad^2/Hz, single-sided) at carrier
double rms_jitter(const Spectrum& phase, double carrier, double from, double to);

struct Source {
    std::string name;
    Spectrum phase;
    double rms = 0;
};

struct Result {
    double total_rms = 0;
    std::vector<Source> sources;
};

struct Band {
    double from = 10e3;
    double to = 20e6;
    int points = 400;
};

// output phase noise of each source through its transfer, and its rms jitter over the band
Result integrate(const Noise& noise, const Loop& loop, const std::vector<int>& ratios, const Band& band = {});

// offset, total and one column a source, in dBc/Hz (10 log10 of S_phi / 2), with the corner and
// where the loop's values came from in comment lines
std::string phase_noise_table(const Result& result, const std::string& corner, const std::string& origin);

// the jitter row at 985 MHz (INT 24, FRAC 40960, dither on), at the band, vctrl and pump code of
// noise_point, with the ring's gain, pump current and filter fitted at the same corner
Noise noise_from(const model::Parameters& parameters);
Loop loop_at(const model::Parameters& parameters, const Noise& noise);
Result estimate(const model::Parameters& parameters, int sequence_length = 1 << 18);

// figure names and values in ps: jitter_rms_ps, then jitter_NAME_ps for each source
std::vector<std::pair<std::string, double>> figures(const Result& result);

}

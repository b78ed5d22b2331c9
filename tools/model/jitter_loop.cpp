#include "jitter.hpp"
#include "model.hpp"

#include <sstream>

namespace jitter {

namespace {

constexpr int row_integer = 24;
constexpr int row_frac = 40960;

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
    model::PumpCurrent pump = model::pump_current(parameters, noise.pump_code);
    Loop loop;
    loop.icp = 0.5 * (pump.up + pump.down);
    loop.r = parameters.filter_r;
    loop.c1 = parameters.filter_c1;
    loop.c2 = parameters.filter_c2;
    loop.kv = model::ring_gain(parameters, noise.band, noise.vctrl);
    loop.n = row_integer + row_frac / 65536.0;
    loop.fref = parameters.fref;
    loop.pfd_reset = parameters.pfd_reset;
    return loop;
}

Result estimate(const model::Parameters& parameters, int sequence_length)
{
    Noise noise = noise_from(parameters);
    Loop loop = loop_at(parameters, noise);
    return integrate(noise, loop, mash_ratios(row_integer, row_frac, true, sequence_length));
}

}

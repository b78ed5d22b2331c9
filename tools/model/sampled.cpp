#include "model.hpp"

#include <algorithm>
#include <cmath>

namespace model {

OperatingPoint operating_point(const Parameters& parameters, int band, int code, double ratio)
{
    return operating_point(parameters, band, code, ratio, vctrl_for(parameters, band, ratio * parameters.fref));
}

OperatingPoint operating_point(const Parameters& parameters, int band, int code, double ratio, double vctrl)
{
    // at the window ends, the end piece's gain
    double margin = 1e-9;
    vctrl = std::clamp(vctrl, parameters.window_low + margin, parameters.window_high - margin);
    PumpCurrent pump = pump_current(parameters, code);
    double scale = pump_scale(parameters, band, vctrl);
    return {band, ratio, vctrl, ring_gain(parameters, band, vctrl), scale * 0.5 * (pump.up + pump.down)};
}

// A charge icp x e at reference edge 0 moves the divider edge k by g(kT - divider_delay),
// g(t) = K (t + a - a exp(-t / tau_p)) for the R, C1, C2 filter and a ring gain of kv:
// K = icp kv / (N fref (C1 + C2)), a = tau_z - tau_p.
std::complex<double> open_loop(const Parameters& parameters, const OperatingPoint& point, double frequency)
{
    using complex = std::complex<double>;
    double r = parameters.filter_r, c1 = parameters.filter_c1, c2 = parameters.filter_c2;
    double total = c1 + c2;
    double tau_z = r * c1, tau_p = r * c1 * c2 / total;
    double a = tau_z - tau_p;
    double period = 1 / parameters.fref;
    double delay = parameters.divider_delay;
    double gain = point.icp * point.kv / (point.ratio * parameters.fref * total);

    const double pi = std::acos(-1.0);
    complex zi = std::exp(complex(0, -2 * pi * frequency * period));
    complex geometric = zi / (1.0 - zi);
    complex ramp = period * zi / ((1.0 - zi) * (1.0 - zi)) - delay * geometric;
    double decay = std::exp(-period / tau_p);
    complex exponential = std::exp(delay / tau_p) * decay * zi / (1.0 - decay * zi);
    return gain * (ramp + a * geometric - a * exponential);
}

Margins margins(const Parameters& parameters, const OperatingPoint& point)
{
    const double pi = std::acos(-1.0);
    double low = 1e3, high = parameters.fref / 2;
    if (std::abs(open_loop(parameters, point, low)) < 1)
        return {low, 0};
    if (std::abs(open_loop(parameters, point, high * (1 - 1e-9))) > 1)
        return {high, 0};
    for (int i = 0; i < 200 && high / low > 1 + 1e-12; ++i) {
        double middle = std::sqrt(low * high);
        if (std::abs(open_loop(parameters, point, middle)) > 1)
            low = middle;
        else
            high = middle;
    }
    double unity = std::sqrt(low * high);
    double phase = std::arg(open_loop(parameters, point, unity)) * 180 / pi;
    if (phase > 0)
        phase -= 360;
    return {unity, 180 + phase};
}

double loop_gain_product(const Parameters& parameters, const OperatingPoint& point)
{
    return point.icp * parameters.filter_r * point.kv;
}

}

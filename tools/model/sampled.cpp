#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

namespace model {

namespace {

const double pi = std::acos(-1.0);

// cycle_charge times a weight linear in the lag over (from, to), by Simpson's rule, which is exact
// on every piece between the charge's breakpoints
template <class Weight>
double weighted_charge(const Parameters& parameters, int code, int band, double vctrl, double from, double to, Weight weight)
{
    std::vector<double> cuts{from};
    if (parameters.pump_charge.empty() && from < 0 && to > 0)
        cuts.push_back(0);
    for (const auto& point : parameters.pump_charge)
        if (point.lag > from && point.lag < to)
            cuts.push_back(point.lag);
    cuts.push_back(to);

    auto term = [&](double lag) { return cycle_charge(parameters, code, band, vctrl, lag) * weight(lag); };
    double sum = 0;
    for (std::size_t i = 1; i < cuts.size(); ++i) {
        double a = cuts[i - 1], b = cuts[i];
        sum += (b - a) / 6 * (term(a) + 4 * term(0.5 * (a + b)) + term(b));
    }
    return sum;
}

// offset and slope of the charge averaged over a triangle of lags, spread either side
PumpGain averaged_slope(const Parameters& parameters, int code, int band, double vctrl, double spread)
{
    auto integral = [&](double from, double to, auto weight) { return weighted_charge(parameters, code, band, vctrl, from, to, weight); };
    auto mean = [&](double offset) {
        double rising = integral(offset - spread, offset, [&](double lag) { return lag - offset + spread; });
        double falling = integral(offset, offset + spread, [&](double lag) { return offset + spread - lag; });
        return (rising + falling) / (spread * spread);
    };

    double target = -parameters.pump_leak / parameters.fref;
    double low = -0.25 / parameters.fref, high = 0.25 / parameters.fref;
    while (high - low > 1e-16) {
        double middle = 0.5 * (low + high);
        (mean(middle) < target ? low : high) = middle;
    }
    double offset = 0.5 * (low + high);

    auto one = [](double) { return 1.0; };
    double gain = (integral(offset, offset + spread, one) - integral(offset - spread, offset, one)) / (spread * spread);
    return {gain, offset, spread};
}

// rms lag in lock over the rms of the modulator's timing error, whose first-difference spectrum
// the loop's sensitivity 1 / (1 + G) shapes
double spread_factor(const Parameters& parameters, const OperatingPoint& point)
{
    const int points = 256;
    double shaped = 0, plain = 0;
    for (int i = 0; i < points; ++i) {
        double f = (i + 0.5) / points * parameters.fref / 2;
        double difference = std::pow(std::sin(pi * f / parameters.fref), 2);
        shaped += difference * std::norm(1.0 / (1.0 + open_loop(parameters, point, f)));
        plain += difference;
    }
    return std::sqrt(shaped / plain);
}

}

// A slow phase error moves every cycle's lag together, so the loop answers with the mean slope over
// the spread. The least-squares slope over the same spread weighs the outer lags more, and on the
// slow corner's sweep it read 2.5% above the gain measured on the event-driven loop, this 0.7%.
PumpGain pump_gain(const Parameters& parameters, int code, int band, double vctrl, double ratio)
{
    double period = 1 / (ratio * parameters.fref);
    PumpGain pump = averaged_slope(parameters, code, band, vctrl, period);
    OperatingPoint point{band, ratio, vctrl, ring_gain(parameters, band, vctrl), pump.gain, parameters.feed_tau};
    for (int pass = 0; pass < 2; ++pass) {
        point.icp = pump.gain;
        pump = averaged_slope(parameters, code, band, vctrl, period * spread_factor(parameters, point));
    }
    return pump;
}

OperatingPoint operating_point(const Parameters& parameters, int band, int code, double ratio)
{
    return operating_point(parameters, band, code, ratio, vctrl_for(parameters, band, ratio * parameters.fref));
}

OperatingPoint operating_point(const Parameters& parameters, int band, int code, double ratio, double vctrl)
{
    // at the window ends, the end piece's gain
    double margin = 1e-9;
    vctrl = std::clamp(vctrl, parameters.window_low + margin, parameters.window_high - margin);
    return {band, ratio, vctrl, ring_gain(parameters, band, vctrl), pump_gain(parameters, code, band, vctrl, ratio).gain, parameters.feed_tau};
}

// A charge icp x e at reference edge 0 moves the divider edge k by g(kT - divider_delay). For the
// R, C1, C2 filter, a ring gain of kv and the feed's pole tau_f,
// g(t) = K (t + b + c_p exp(-t / tau_p) + c_f exp(-t / tau_f)), K = icp kv / (N fref (C1 + C2)),
// b = tau_z - tau_p - tau_f, c_p = tau_p (tau_p - tau_z) / (tau_p - tau_f) and
// c_f = tau_f (tau_f - tau_z) / (tau_f - tau_p), so g(0) = 0.
std::complex<double> open_loop(const Parameters& parameters, const OperatingPoint& point, double frequency)
{
    using complex = std::complex<double>;
    double r = parameters.filter_r, c1 = parameters.filter_c1, c2 = parameters.filter_c2;
    double total = c1 + c2;
    double tau_z = r * c1, tau_p = r * c1 * c2 / total;
    // a feed pole on the filter's own pole would divide by zero, and one part in a million moves nothing
    double tau_f = std::fabs(point.feed_tau - tau_p) < 1e-6 * tau_p ? tau_p * (1 + 1e-6) : point.feed_tau;
    double b = tau_z - tau_p - tau_f;
    double c_p = tau_p * (tau_p - tau_z) / (tau_p - tau_f);
    double c_f = tau_f > 0 ? tau_f * (tau_f - tau_z) / (tau_f - tau_p) : 0;
    double period = 1 / parameters.fref;
    double delay = parameters.divider_delay;
    double gain = point.icp * point.kv / (point.ratio * parameters.fref * total);

    complex zi = std::exp(complex(0, -2 * pi * frequency * period));
    complex geometric = zi / (1.0 - zi);
    complex ramp = period * zi / ((1.0 - zi) * (1.0 - zi)) - delay * geometric;
    auto exponential = [&](double tau) {
        if (!(tau > 0))
            return complex(0);
        double decay = std::exp(-period / tau);
        return std::exp(delay / tau) * decay * zi / (1.0 - decay * zi);
    };
    return gain * (ramp + b * geometric + c_p * exponential(tau_p) + c_f * exponential(tau_f));
}

Margins margins(const Parameters& parameters, const OperatingPoint& point)
{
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

#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {

const std::vector<TunePoint>& curve_of(const Parameters& parameters, int band)
{
    if (band < 0 || band > 7)
        throw Error("band " + std::to_string(band) + " outside 0 to 7");
    if (!parameters.measured[band])
        throw Error("band " + std::to_string(band) + " is not measured in " + parameters.source);
    return parameters.tune[band];
}

double interpolate(const std::vector<TunePoint>& curve, double vctrl)
{
    auto above = std::upper_bound(curve.begin(), curve.end(), vctrl, [](double v, const TunePoint& p) { return v < p.vctrl; });
    if (above == curve.begin())
        above = curve.begin() + 1;
    if (above == curve.end())
        above = curve.end() - 1;
    auto below = above - 1;
    return below->frequency + (above->frequency - below->frequency) * (vctrl - below->vctrl) / (above->vctrl - below->vctrl);
}

// the tuning curve inside the window as linear pieces, flat outside it
struct Piece {
    double low, high;
    double frequency;
    double gain;
};

std::vector<double> breakpoints(const Parameters& parameters, int band)
{
    std::vector<double> points{parameters.window_low};
    for (const auto& point : curve_of(parameters, band))
        if (point.vctrl > parameters.window_low && point.vctrl < parameters.window_high)
            points.push_back(point.vctrl);
    points.push_back(parameters.window_high);
    return points;
}

Piece piece_at(const Parameters& parameters, int band, const std::vector<double>& points, double vctrl)
{
    constexpr double infinity = std::numeric_limits<double>::infinity();
    const auto& curve = curve_of(parameters, band);
    if (vctrl <= points.front())
        return {-infinity, points.front(), interpolate(curve, points.front()), 0};
    if (vctrl >= points.back())
        return {points.back(), infinity, interpolate(curve, points.back()), 0};
    auto above = std::upper_bound(points.begin(), points.end(), vctrl);
    double low = *(above - 1), high = *above;
    double f_low = interpolate(curve, low), f_high = interpolate(curve, high);
    return {low, high, f_low, (f_high - f_low) / (high - low)};
}

// time in [a, b] where a monotone vctrl reaches level
double crossing_time(const FilterSegment& segment, double a, double b, double level)
{
    double va = segment.vctrl(a) - level;
    for (int i = 0; i < 200 && b - a > 1e-18; ++i) {
        double t = 0.5 * (a + b);
        double slope = segment.vctrl_slope(t);
        double v = segment.vctrl(t) - level;
        if ((v > 0) == (va > 0)) {
            a = t;
            va = v;
        } else {
            b = t;
        }
        if (slope != 0) {
            double newton = t - v / slope;
            if (newton > a && newton < b) {
                double vn = segment.vctrl(newton) - level;
                if (std::fabs(vn) < 1e-15)
                    return newton;
                if ((vn > 0) == (va > 0)) {
                    a = newton;
                    va = vn;
                } else {
                    b = newton;
                }
            }
        }
    }
    return 0.5 * (a + b);
}

}

double ring_frequency(const Parameters& parameters, int band, double vctrl)
{
    double v = std::clamp(vctrl, parameters.window_low, parameters.window_high);
    return interpolate(curve_of(parameters, band), v);
}

double ring_gain(const Parameters& parameters, int band, double vctrl)
{
    return piece_at(parameters, band, breakpoints(parameters, band), vctrl).gain;
}

std::pair<double, double> band_reach(const Parameters& parameters, int band)
{
    return {ring_frequency(parameters, band, parameters.window_low), ring_frequency(parameters, band, parameters.window_high)};
}

double vctrl_for(const Parameters& parameters, int band, double frequency)
{
    auto points = breakpoints(parameters, band);
    const auto& curve = curve_of(parameters, band);
    if (frequency <= interpolate(curve, points.front()))
        return points.front();
    for (std::size_t i = 1; i < points.size(); ++i) {
        double f_low = interpolate(curve, points[i - 1]), f_high = interpolate(curve, points[i]);
        if (frequency <= f_high && f_high > f_low)
            return points[i - 1] + (frequency - f_low) / (f_high - f_low) * (points[i] - points[i - 1]);
    }
    return points.back();
}

PumpCurrent pump_current(const Parameters& parameters, int code)
{
    const auto& pump = parameters.pump;
    if (pump.size() < 2)
        throw Error("pump: fewer than two measured codes");
    if (code < 0 || code > 127)
        throw Error("pump code " + std::to_string(code) + " outside 0 to 127");
    std::size_t above = 1;
    while (above + 1 < pump.size() && pump[above].code < code)
        ++above;
    const auto& a = pump[above - 1];
    const auto& b = pump[above];
    double x = double(code - a.code) / (b.code - a.code);
    return {std::max(0.0, a.up + (b.up - a.up) * x), std::max(0.0, a.down + (b.down - a.down) * x)};
}

double pump_scale(const Parameters& parameters, int band, double vctrl)
{
    if (parameters.pump_rail <= 0)
        return 1;
    const auto& curve = parameters.rail.at(band);
    if (!parameters.measured[band])
        throw Error("band " + std::to_string(band) + " is not measured in " + parameters.source);
    double v = std::clamp(vctrl, parameters.window_low, parameters.window_high);
    std::size_t above = 1;
    while (above + 1 < curve.size() && curve[above].vctrl < v)
        ++above;
    const auto& a = curve[above - 1];
    const auto& b = curve[above];
    double rail = a.rail + (b.rail - a.rail) * (v - a.vctrl) / (b.vctrl - a.vctrl);
    return rail / parameters.pump_rail;
}

double cycle_charge(const Parameters& parameters, int code, int band, double vctrl, double lag)
{
    PumpCurrent pump = pump_current(parameters, code);
    double scale = pump_scale(parameters, band, vctrl);
    const auto& swept = parameters.pump_charge;
    if (swept.empty())
        return scale * (pump.up * (std::max(lag, 0.0) + parameters.pfd_reset) - pump.down * (std::max(-lag, 0.0) + parameters.pfd_reset));

    PumpCurrent at_sweep = pump_current(parameters, parameters.charge_code);
    double ratio = scale * (pump.up + pump.down)
                   / (pump_scale(parameters, parameters.charge_band, parameters.charge_vctrl) * (at_sweep.up + at_sweep.down));
    std::size_t above = 1;
    while (above + 1 < swept.size() && swept[above].lag < lag)
        ++above;
    const ChargePoint& a = swept[above - 1];
    const ChargePoint& b = swept[above];
    return ratio * (a.charge + (b.charge - a.charge) * (lag - a.lag) / (b.lag - a.lag));
}

std::pair<double, double> band_codes(const Parameters& parameters, int band)
{
    double unit = reach_ratio * parameters.fref / reach_cycles;
    double low = std::max({ring_frequency(parameters, band, parameters.window_low + hold_margin),
                           ring_frequency(parameters, band, force_of(parameters, ForceSetting::low).level) + unit,
                           first_code_ratio * parameters.fref});
    double high = std::min({ring_frequency(parameters, band, parameters.window_high - hold_margin),
                            ring_frequency(parameters, band, force_of(parameters, ForceSetting::high).level) - unit,
                            last_code_ratio * parameters.fref});
    return {low, high};
}

Force force_of(const Parameters& parameters, ForceSetting setting)
{
    double m = parameters.vmid / parameters.vdd;
    switch (setting) {
    case ForceSetting::low:
        return {parameters.vdd * m / (2 - m), parameters.force_tau / (2 - m)};
    case ForceSetting::high:
        return {2 * parameters.vdd * m / (1 + m), parameters.force_tau / (1 + m)};
    default:
        return {parameters.vmid, parameters.force_tau};
    }
}

FilterSegment::FilterSegment(const Parameters& parameters, FilterState start, double current, bool forced)
{
    Force mid = force_of(parameters, ForceSetting::mid);
    *this = FilterSegment(parameters, start, current, forced ? &mid : nullptr);
}

// the charge is counted from the forced level, or from vmid with no force
FilterSegment::FilterSegment(const Parameters& parameters, FilterState start, double current, const Force* force)
    : origin(force ? force->level : parameters.vmid), c1(parameters.filter_c1), c2(parameters.filter_c2)
{
    bool forced = force != nullptr;
    double series = c1 * c2 / (c1 + c2);
    double charge0 = c1 * (start.c1 - origin) + c2 * (start.vctrl - origin);
    double difference0 = start.vctrl - start.c1;

    if (forced) {
        double tau = force->tau;
        charge_final = current * tau;
        slope = 0;
        charge_tau = tau;
        charge_amplitude = charge0 - charge_final;
        difference_tau = 1 / (1 / (parameters.filter_r * series) + 1 / tau);
    } else {
        charge_final = charge0;
        slope = current;
        charge_tau = std::numeric_limits<double>::infinity();
        charge_amplitude = 0;
        difference_tau = parameters.filter_r * series;
    }
    difference_final = current * difference_tau / c2;
    difference_amplitude = difference0 - difference_final;
}

FilterState FilterSegment::at(double t) const
{
    double charge = charge_final + slope * t + (charge_amplitude != 0 ? charge_amplitude * std::exp(-t / charge_tau) : 0);
    double difference = difference_final + difference_amplitude * std::exp(-t / difference_tau);
    double c1_node = origin + (charge - c2 * difference) / (c1 + c2);
    return {c1_node, c1_node + difference};
}

double FilterSegment::vctrl(double t) const
{
    double charge = charge_final + slope * t + (charge_amplitude != 0 ? charge_amplitude * std::exp(-t / charge_tau) : 0);
    double difference = difference_final + difference_amplitude * std::exp(-t / difference_tau);
    return origin + (charge + c1 * difference) / (c1 + c2);
}

double FilterSegment::vctrl_slope(double t) const
{
    double charge = slope - (charge_amplitude != 0 ? charge_amplitude / charge_tau * std::exp(-t / charge_tau) : 0);
    double difference = -difference_amplitude / difference_tau * std::exp(-t / difference_tau);
    return (charge + c1 * difference) / (c1 + c2);
}

double FilterSegment::vctrl_integral(double t) const
{
    double charge = charge_final * t + 0.5 * slope * t * t;
    if (charge_amplitude != 0)
        charge += charge_amplitude * charge_tau * -std::expm1(-t / charge_tau);
    double difference = difference_final * t + difference_amplitude * difference_tau * -std::expm1(-t / difference_tau);
    return origin * t + (charge + c1 * difference) / (c1 + c2);
}

double FilterSegment::turning_point(double horizon) const
{
    double t = -1;
    double a = c1 * difference_amplitude / difference_tau;
    if (charge_amplitude == 0) {
        // slope = a exp(-t / tau_d)
        if (slope != 0 && a != 0 && slope / a > 0 && slope / a < 1)
            t = -difference_tau * std::log(slope / a);
    } else {
        // charge_amplitude / tau_q exp(-t / tau_q) = -a exp(-t / tau_d)
        double b = charge_amplitude / charge_tau;
        if (a != 0 && -a / b > 0 && charge_tau != difference_tau)
            t = std::log(-a / b) / (1 / difference_tau - 1 / charge_tau);
    }
    return t > 0 && t < horizon ? t : -1;
}

double ring_phase(const Parameters& parameters, int band, const FilterSegment& segment, double t)
{
    if (t <= 0)
        return 0;

    // buffers kept between calls, since this runs several times an event
    thread_local std::vector<double> points, times, crossings;
    points.clear();
    points.push_back(parameters.window_low);
    for (const auto& point : curve_of(parameters, band))
        if (point.vctrl > parameters.window_low && point.vctrl < parameters.window_high)
            points.push_back(point.vctrl);
    points.push_back(parameters.window_high);

    double cuts[3] = {0, segment.turning_point(t), t};
    int cut_count = cuts[1] > 0 ? 3 : 2;
    if (cut_count == 2)
        cuts[1] = t;

    times.clear();
    times.push_back(0);
    for (int i = 1; i < cut_count; ++i) {
        double a = cuts[i - 1], b = cuts[i];
        double va = segment.vctrl(a), vb = segment.vctrl(b);
        double low = std::min(va, vb), high = std::max(va, vb);
        crossings.clear();
        for (double level : points)
            if (level > low && level < high)
                crossings.push_back(crossing_time(segment, a, b, level));
        std::sort(crossings.begin(), crossings.end());
        times.insert(times.end(), crossings.begin(), crossings.end());
        times.push_back(b);
    }

    double cycles = 0;
    for (std::size_t i = 1; i < times.size(); ++i) {
        double a = times[i - 1], b = times[i];
        if (b <= a)
            continue;
        Piece piece = piece_at(parameters, band, points, segment.vctrl(0.5 * (a + b)));
        double base = std::isfinite(piece.low) ? piece.low : piece.high;
        cycles += (piece.frequency - piece.gain * base) * (b - a) + piece.gain * (segment.vctrl_integral(b) - segment.vctrl_integral(a));
    }
    return cycles;
}

double ring_phase_crossing(const Parameters& parameters, int band, const FilterSegment& segment, double cycles, double horizon)
{
    if (cycles <= 0)
        return 0;
    if (ring_phase(parameters, band, segment, horizon) < cycles)
        return -1;

    double a = 0, b = horizon;
    double t = std::min(horizon, cycles / ring_frequency(parameters, band, segment.vctrl(0)));
    for (int i = 0; i < 100; ++i) {
        double error = ring_phase(parameters, band, segment, t) - cycles;
        if (error < 0)
            a = t;
        else
            b = t;
        double next = t - error / ring_frequency(parameters, band, segment.vctrl(t));
        if (!(next > a && next < b))
            next = 0.5 * (a + b);
        if (std::fabs(next - t) < 1e-16 || b - a < 1e-16)
            return next;
        t = next;
    }
    return t;
}

}

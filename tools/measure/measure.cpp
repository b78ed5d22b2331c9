#include "measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

namespace measure {

namespace {

double parse_field(const std::string& field, const std::string& path, int line)
{
    errno = 0;
    char* end = nullptr;
    double number = std::strtod(field.c_str(), &end);
    if (end == field.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(number))
        throw Error(path + ":" + std::to_string(line) + ": '" + field + "' is not a number");
    return number;
}

void require_window(const Trace& trace, double from, double to, const char* what)
{
    if (trace.time.size() < 2)
        throw Error(std::string(what) + ": trace has fewer than two samples");
    if (!(to > from))
        throw Error(std::string(what) + ": empty window");
    if (from < trace.time.front() || to > trace.time.back())
        throw Error(std::string(what) + ": window outside the trace");
}

// the left limit at a step, where value_at gives the right one
double value_before(const Trace& trace, double time)
{
    auto lower = std::lower_bound(trace.time.begin(), trace.time.end(), time);
    std::size_t i = std::size_t(lower - trace.time.begin());
    if (i == 0 || trace.time[i] == time)
        return trace.value[i];
    double t0 = trace.time[i - 1], t1 = trace.time[i];
    return trace.value[i - 1] + (trace.value[i] - trace.value[i - 1]) * (time - t0) / (t1 - t0);
}

double mean_of(const std::vector<double>& values, std::size_t first, std::size_t last)
{
    double sum = 0;
    for (std::size_t i = first; i < last; ++i)
        sum += values[i];
    return sum / double(last - first);
}

constexpr double pi = 3.14159265358979323846;

// With wz and wp symmetric about wc the error splits into a real pole at -wc and a pair,
// rate (s + wp) / ((s + wc)(s^2 + 2 d wc s + wc^2)) with d = (sqrt(b) - 1) / 2 and b = wp / wz.
// The result is wc times the response to a unit ramp, at tau = wc t.
double symmetric_ramp(double tau, double margin)
{
    if (tau <= 0)
        return 0;
    double damping = (std::tan(pi / 4 + margin / 2) - 1) / 2, decay = std::exp(-damping * tau), q = damping * damping - 1;

    // e^(-d tau) sin(w tau) / w and e^(-d tau) (1 - cos(w tau)) / w^2, hyperbolic above d = 1
    double sine, versine;
    if (q < 0) {
        double w = std::sqrt(-q), half = std::sin(w * tau / 2) / w;
        sine = decay * std::sin(w * tau) / w;
        versine = decay * 2 * half * half;
    } else {
        double w = std::sqrt(q);
        if (w * tau < 1) {
            double half = w > 0 ? std::sinh(w * tau / 2) / w : tau / 2;
            sine = decay * (w > 0 ? std::sinh(w * tau) / w : tau);
            versine = decay * 2 * half * half;
        } else {
            // exponents combined, since sinh alone overflows for a well damped pair late in the record
            double rising = std::exp((w - damping) * tau), falling = std::exp(-(w + damping) * tau);
            sine = (rising - falling) / (2 * w);
            versine = ((rising + falling) / 2 - decay) / (w * w);
        }
    }

    // (e^-tau - e^(-d tau) cos(w tau)) / (1 - d), written so that it holds through d = 1
    double gap = 1 - damping;
    double lag = gap != 0 ? std::expm1(-gap * tau) / gap : -tau;
    return (1 + damping) * sine + damping * (decay * lag + versine * (1 + damping));
}

// residual with the offset solved for, at one unity-gain frequency and phase margin
struct Projection {
    double offset;
    std::vector<double> residual;
    double cost;
};

Projection project(const std::vector<double>& time, const std::vector<double>& error, double rate, double crossover, double margin)
{
    std::size_t n = time.size();
    Projection fit{0, std::vector<double>(n), 0};
    for (std::size_t i = 0; i < n; ++i) {
        fit.residual[i] = error[i] - rate * symmetric_ramp(crossover * time[i], margin) / crossover;
        fit.offset += fit.residual[i] / double(n);
    }
    for (double& value : fit.residual) {
        value -= fit.offset;
        fit.cost += value * value;
    }
    return fit;
}

}

std::vector<Trace> read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    std::vector<std::vector<double>> rows;
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        ++line;
        std::istringstream words(text);
        std::vector<double> row;
        std::string field;
        while (words >> field)
            row.push_back(parse_field(field, path, line));
        if (row.empty())
            continue;
        if (row.size() % 2 != 0)
            throw Error(path + ":" + std::to_string(line) + ": odd number of columns");
        if (!rows.empty() && row.size() != rows.front().size())
            throw Error(path + ":" + std::to_string(line) + ": ragged row of " + std::to_string(row.size()) + " columns, expected "
                        + std::to_string(rows.front().size()));
        rows.push_back(std::move(row));
    }
    if (rows.empty())
        throw Error(path + ": no data");

    std::vector<Trace> traces(rows.front().size() / 2);
    for (auto& trace : traces) {
        trace.time.reserve(rows.size());
        trace.value.reserve(rows.size());
    }
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (std::size_t c = 0; c < traces.size(); ++c) {
            if (r > 0 && rows[r][2 * c] < rows[r - 1][2 * c])
                throw Error(path + ": time runs backwards in row " + std::to_string(r + 1));
            traces[c].time.push_back(rows[r][2 * c]);
            traces[c].value.push_back(rows[r][2 * c + 1]);
        }
    return traces;
}

std::size_t Raw::index(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end())
        throw Error("raw file: no variable " + name);
    return std::size_t(found - names.begin());
}

Raw read_raw(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    // header lines up to the variable list
    Raw raw;
    std::string text;
    int line = 0;
    long variables = -1, points = -1;
    auto count = [&](const std::string& field) {
        std::string value = text.substr(text.find(':') + 1);
        long number = long(parse_field(value.substr(value.find_first_not_of(" \t")), path, line));
        if (number < 1)
            throw Error(path + ":" + std::to_string(line) + ": " + field + " is " + std::to_string(number));
        return number;
    };
    while (std::getline(file, text)) {
        ++line;
        if (text.rfind("Flags:", 0) == 0 && text.find("real") == std::string::npos)
            throw Error(path + ":" + std::to_string(line) + ": only real ascii data is read");
        if (text.rfind("No. Variables:", 0) == 0)
            variables = count("the variable count");
        else if (text.rfind("No. Points:", 0) == 0)
            points = count("the point count");
        else if (text == "Variables:")
            break;
        else if (text.rfind("Binary:", 0) == 0)
            throw Error(path + ": a binary raw file");
    }
    if (variables < 0 || points < 0)
        throw Error(path + ": no variable list or point count");

    for (long k = 0; k < variables; ++k) {
        if (!std::getline(file, text))
            throw Error(path + ": the variable list ends early");
        ++line;
        std::istringstream words(text);
        long number = -1;
        std::string name, type;
        if (!(words >> number >> name >> type) || number != k)
            throw Error(path + ":" + std::to_string(line) + ": not variable " + std::to_string(k));
        raw.names.push_back(name);
    }
    if (!std::getline(file, text) || text != "Values:")
        throw Error(path + ": no Values: line after the variables");
    ++line;

    // each point is its index and the first value, then one value a line
    std::vector<double> values;
    while (std::getline(file, text)) {
        ++line;
        std::istringstream words(text);
        std::vector<std::string> fields;
        std::string field;
        while (words >> field)
            fields.push_back(field);
        if (fields.empty())
            continue;
        bool first = values.size() % std::size_t(variables) == 0;
        if (fields.size() != (first ? 2u : 1u))
            throw Error(path + ":" + std::to_string(line) + ": " + std::to_string(fields.size()) + " fields");
        if (first && parse_field(fields[0], path, line) != double(values.size() / std::size_t(variables)))
            throw Error(path + ":" + std::to_string(line) + ": point " + fields[0] + " out of order");
        values.push_back(parse_field(fields.back(), path, line));
    }
    if (values.size() != std::size_t(variables * points))
        throw Error(path + ": " + std::to_string(values.size()) + " values, expected " + std::to_string(variables * points));
    for (long p = 0; p < points; ++p)
        raw.points.emplace_back(values.begin() + p * variables, values.begin() + (p + 1) * variables);
    return raw;
}

std::vector<double> crossings(const Trace& trace, double threshold, Edge edge)
{
    std::vector<double> times;
    for (std::size_t i = 1; i < trace.value.size(); ++i) {
        double v0 = trace.value[i - 1], v1 = trace.value[i];
        bool crossed = edge == Edge::rising ? (v0 < threshold && v1 >= threshold) : (v0 > threshold && v1 <= threshold);
        if (!crossed)
            continue;
        double t0 = trace.time[i - 1], t1 = trace.time[i];
        times.push_back(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0));
    }
    return times;
}

std::vector<double> crossings(const Trace& trace, double threshold, Edge edge, double from, double to)
{
    std::vector<double> all = crossings(trace, threshold, edge), kept;
    std::copy_if(all.begin(), all.end(), std::back_inserter(kept), [&](double t) { return t >= from && t <= to; });
    return kept;
}

double value_at(const Trace& trace, double time)
{
    if (trace.time.empty() || time < trace.time.front() || time > trace.time.back())
        throw Error("value_at: time outside the trace");
    auto upper = std::upper_bound(trace.time.begin(), trace.time.end(), time);
    if (upper == trace.time.end())
        return trace.value.back();
    std::size_t i = std::size_t(upper - trace.time.begin());
    double t0 = trace.time[i - 1], t1 = trace.time[i];
    if (t1 == t0)
        return trace.value[i];
    return trace.value[i - 1] + (trace.value[i] - trace.value[i - 1]) * (time - t0) / (t1 - t0);
}

double mean(const Trace& trace, double from, double to)
{
    require_window(trace, from, to, "mean");

    // trapezoids over the samples inside, with interpolated ends
    std::vector<double> times{from}, values{value_at(trace, from)};
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        if (trace.time[i] > from && trace.time[i] < to) {
            times.push_back(trace.time[i]);
            values.push_back(trace.value[i]);
        }
    times.push_back(to);
    values.push_back(value_before(trace, to));

    double area = 0;
    for (std::size_t i = 1; i < times.size(); ++i)
        area += 0.5 * (values[i] + values[i - 1]) * (times[i] - times[i - 1]);
    return area / (to - from);
}

std::vector<double> periods(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw Error("periods: fewer than two edges");
    std::vector<double> result;
    for (std::size_t i = 1; i < edges.size(); ++i)
        result.push_back(edges[i] - edges[i - 1]);
    return result;
}

Clock clock(const Trace& trace, double threshold, double from, double to)
{
    require_window(trace, from, to, "clock");
    std::vector<double> rising = crossings(trace, threshold, Edge::rising, from, to);
    std::vector<double> falling = crossings(trace, threshold, Edge::falling, from, to);
    if (rising.size() < 3)
        throw Error("clock: fewer than two whole cycles in the window");

    std::vector<double> cycle = periods(rising);
    Clock result{};
    result.cycles = int(cycle.size());
    result.period = (rising.back() - rising.front()) / double(cycle.size());
    result.period_min = *std::min_element(cycle.begin(), cycle.end());
    result.period_max = *std::max_element(cycle.begin(), cycle.end());

    double duty = 0;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[i]);
        if (fall == falling.end() || *fall >= rising[i + 1])
            throw Error("clock: a cycle without a falling edge");
        duty += (*fall - rising[i]) / cycle[i];
    }
    result.duty = duty / double(cycle.size());
    return result;
}

PhaseError phase_error(const std::vector<double>& reference, const std::vector<double>& divider, double end)
{
    if (reference.size() < 2)
        throw Error("phase_error: fewer than two reference edges");
    if (divider.empty())
        throw Error("phase_error: no divider edge");

    PhaseError result;
    for (std::size_t i = 0; i < reference.size(); ++i) {
        double before = i > 0 ? reference[i] - reference[i - 1] : reference[1] - reference[0];
        double after = i + 1 < reference.size() ? reference[i + 1] - reference[i] : before;
        double open = reference[i] - before / 2, close = reference[i] + after / 2;
        if (close > end)
            break;

        auto low = std::lower_bound(divider.begin(), divider.end(), open);
        auto high = std::lower_bound(divider.begin(), divider.end(), close);

        auto next = std::lower_bound(divider.begin(), divider.end(), reference[i]);
        auto nearest = next;
        if (next == divider.end() || (next != divider.begin() && reference[i] - *(next - 1) < *next - reference[i]))
            nearest = next - 1;

        result.reference.push_back(reference[i]);
        result.error.push_back(*nearest - reference[i]);
        result.divider_index.push_back(int(nearest - divider.begin()));
        result.divider_edges.push_back(int(high - low));
    }
    if (result.reference.empty())
        throw Error("phase_error: no whole reference cycle before the end");
    return result;
}

std::vector<double> divider_ratios(const Trace& ratio, const std::vector<double>& divider, int latency)
{
    std::vector<double> result;
    for (std::size_t k = 0; k + 1 < divider.size(); ++k) {
        long source = long(k) - latency;
        if (source < 0) {
            result.push_back(std::numeric_limits<double>::quiet_NaN());
            continue;
        }
        double middle = 0.5 * (divider[std::size_t(source)] + divider[std::size_t(source) + 1]);
        double value = value_at(ratio, middle);
        double whole = std::round(value);
        if (std::fabs(value - whole) > 0.25)
            throw Error("divider_ratios: ratio " + std::to_string(value) + " is not a whole number at " + std::to_string(middle * 1e9)
                        + " ns");
        result.push_back(whole);
    }
    return result;
}

int ratio_latency(const Trace& ratio, const std::vector<double>& divider, std::size_t first, std::size_t last, int most)
{
    if (last > divider.size() - 1 || last <= first + 1 || long(first) < most)
        throw Error("ratio_latency: divider periods out of range");

    // the right alignment makes every divider period the same number of vco periods
    int best = -1;
    double best_spread = 0;
    for (int latency = 0; latency <= most; ++latency) {
        std::vector<double> ratios = divider_ratios(ratio, divider, latency), vco;
        for (std::size_t k = first; k < last; ++k)
            vco.push_back((divider[k + 1] - divider[k]) / ratios[k]);
        double average = mean_of(vco, 0, vco.size()), spread = 0;
        for (double period : vco)
            spread += (period - average) * (period - average);
        if (best < 0 || spread < best_spread) {
            best = latency;
            best_spread = spread;
        }
    }
    return best;
}

std::vector<double> quantization_phase(const std::vector<double>& ratios, double nmean, double tvco)
{
    std::vector<double> phase{0.0};
    for (double ratio : ratios)
        phase.push_back(phase.back() + (ratio - nmean) * tvco);
    return phase;
}

std::vector<double> block_means(const std::vector<double>& values, std::size_t start, std::size_t block)
{
    std::vector<double> means;
    for (std::size_t i = start; i + block <= values.size(); i += block)
        means.push_back(mean_of(values, i, i + block));
    return means;
}

Window judge_window(const PhaseError& phase, std::size_t first, std::size_t last, double nmean, const LockRule& rule)
{
    if (last > phase.size() || last < first + rule.block * rule.blocks || rule.block == 0 || rule.blocks < 2)
        throw Error("judge_window: the window holds fewer than " + std::to_string(rule.blocks) + " blocks");
    if (!(nmean > 0))
        throw Error("judge_window: the mean ratio must be positive");

    Window window{first, last, 0, 0, 0, 0, false};
    window.tvco = (phase.reference[last - 1] - phase.reference[first]) / double(last - 1 - first) / nmean;
    for (std::size_t i = first; i < last; ++i) {
        window.slips += phase.slip(i);
        window.worst_error = std::max(window.worst_error, std::fabs(phase.error[i]));
    }

    // the last blocks of the window, so that the record's end is always judged
    std::vector<double> errors(phase.error.begin() + long(last - rule.block * rule.blocks), phase.error.begin() + long(last));
    std::vector<double> means = block_means(errors, 0, rule.block);
    auto [low, high] = std::minmax_element(means.begin(), means.end());
    window.span = *high - *low;
    window.pass = window.slips == 0 && window.worst_error <= rule.error_periods * window.tvco && window.span < rule.span;
    return window;
}

Lock lock_decision(const PhaseError& phase, double step, double nmean_before, double nmean_after, const LockRule& rule)
{
    std::size_t n = phase.size();
    if (phase.error.size() != n || phase.divider_edges.size() != n || phase.divider_index.size() != n)
        throw Error("lock_decision: the phase record's columns differ in length");
    for (std::size_t i = 0; i < n; ++i) {
        if (!std::isfinite(phase.reference[i]) || !std::isfinite(phase.error[i]))
            throw Error("lock_decision: a reference edge or phase error is not a number");
        if (i > 0 && !(phase.reference[i] > phase.reference[i - 1]))
            throw Error("lock_decision: reference edges out of order");
    }

    std::size_t length = rule.block * rule.blocks;
    std::size_t before = std::size_t(std::lower_bound(phase.reference.begin(), phase.reference.end(), step) - phase.reference.begin());
    if (before < length)
        throw Error("lock_decision: fewer than " + std::to_string(length) + " reference cycles before the step");
    if (n < before + length)
        throw Error("lock_decision: fewer than " + std::to_string(length) + " reference cycles after the step");

    Lock lock;
    lock.before_step = judge_window(phase, before - length, before, nmean_before, rule);
    lock.at_end = judge_window(phase, n - length, n, nmean_after, rule);
    lock.locked = lock.before_step.pass && lock.at_end.pass;
    return lock;
}

double static_offset(const std::vector<double>& error, const std::vector<double>& own, std::size_t first, std::size_t last,
                     std::size_t period)
{
    if (error.size() != own.size())
        throw Error("static_offset: " + std::to_string(error.size()) + " errors and " + std::to_string(own.size()) + " modulator phases");
    if (period == 0 || last > error.size() || last < first + period)
        throw Error("static_offset: the window holds less than one period of the sequence");
    for (std::size_t i = first; i < last; ++i)
        if (!std::isfinite(error[i]) || !std::isfinite(own[i]))
            throw Error("static_offset: a phase error or modulator phase is not a number");

    std::size_t whole = (last - first) / period * period;
    double own_mean = mean_of(own, first, first + whole), sum = 0;
    for (std::size_t i = first; i < last; ++i)
        sum += error[i] - (own[i] - own_mean);
    return sum / double(last - first);
}

double spread(const std::vector<double>& values)
{
    if (values.size() < 2)
        throw Error("spread: fewer than two values");
    for (double value : values)
        if (!std::isfinite(value))
            throw Error("spread: a value is not a number");
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

double agreement_error(const std::vector<double>& measured, const std::vector<double>& model, std::size_t final_blocks)
{
    if (measured.size() != model.size())
        throw Error("agreement_error: the records hold " + std::to_string(measured.size()) + " and " + std::to_string(model.size())
                    + " means");
    if (final_blocks == 0 || measured.size() < final_blocks + 2)
        throw Error("agreement_error: too few means for a settling and a final value");
    for (std::size_t i = 0; i < measured.size(); ++i)
        if (!std::isfinite(measured[i]) || !std::isfinite(model[i]))
            throw Error("agreement_error: a mean is not a number");

    std::size_t settling = measured.size() - final_blocks;
    double measured_final = mean_of(measured, settling, measured.size()), model_final = mean_of(model, settling, model.size());
    double difference = 0, deviation = 0;
    for (std::size_t i = 0; i < settling; ++i) {
        double response = measured[i] - measured_final, predicted = model[i] - model_final;
        difference += (predicted - response) * (predicted - response);
        deviation += response * response;
    }
    if (!(deviation > 0))
        throw Error("agreement_error: the measured record does not move, so the share is undefined");
    return std::sqrt(difference / deviation);
}

LoopFit fit_loop(const std::vector<double>& reference, const std::vector<double>& error, double step, double rate, const LoopFitRule& rule)
{
    std::size_t n = reference.size();
    if (error.size() != n)
        throw Error("fit_loop: " + std::to_string(n) + " reference edges and " + std::to_string(error.size()) + " errors");
    if (!std::isfinite(step) || !std::isfinite(rate) || rate == 0)
        throw Error("fit_loop: the step time and a nonzero rate must be numbers");
    if (rule.period == 0 || rule.tail_periods == 0)
        throw Error("fit_loop: the pattern's period and the tail's periods must be positive");
    for (std::size_t i = 0; i < n; ++i) {
        if (!std::isfinite(reference[i]) || !std::isfinite(error[i]))
            throw Error("fit_loop: a reference edge or phase error is not a number");
        if (i > 0 && !(reference[i] > reference[i - 1]))
            throw Error("fit_loop: reference edges out of order");
    }

    // the ramp starts latency divider edges after the one that takes the new code
    std::size_t taken = 0;
    while (taken < n && !(reference[taken] + error[taken] > step))
        ++taken;
    std::size_t origin = taken + rule.latency, after = origin < n ? n - origin : 0;
    if (after < rule.least_cycles + rule.skipped)
        throw Error("fit_loop: " + std::to_string(after) + " reference cycles after the step, fewer than "
                    + std::to_string(rule.least_cycles + rule.skipped));
    std::size_t tail = after / 4 / rule.period * rule.period;
    if (tail < rule.tail_periods * rule.period)
        throw Error("fit_loop: the last quarter of the record holds fewer than " + std::to_string(rule.tail_periods) + " periods of "
                    + std::to_string(rule.period) + " cycles");

    // the pattern's phases as deviations from the tail's mean
    std::vector<double> pattern(rule.period, 0.0);
    double tail_mean = mean_of(error, n - tail, n);
    for (std::size_t i = n - tail; i < n; ++i)
        pattern[(i - origin) % rule.period] += (error[i] - tail_mean) / double(tail / rule.period);

    // the origin's own divider edge still comes from the old sequence
    std::vector<double> time, settling;
    for (std::size_t i = origin + 1 + rule.skipped; i < n; ++i) {
        time.push_back(reference[i] - reference[origin]);
        settling.push_back(error[i] - pattern[(i - origin) % rule.period]);
    }

    // The record must hold two periods of the unity-gain frequency, and the loop is taken as continuous,
    // which holds only well below the reference frequency.
    double span = reference[n - 1] - reference[origin], cycle = span / double(after - 1);
    const double low[2] = {std::log(2 * pi * 2 / span), 10 * pi / 180};
    const double high[2] = {std::log(2 * pi / (10 * cycle)), 80 * pi / 180};
    if (!(high[0] > low[0]))
        throw Error("fit_loop: the record is too short for its reference period");
    auto cost = [&](const double* point) { return project(time, settling, rate, std::exp(point[0]), point[1]).cost; };

    // grid over the search range
    const int grid[2] = {40, 35};
    double best[2] = {low[0], low[1]}, best_cost = cost(best);
    for (int i = 0; i <= grid[0]; ++i)
        for (int j = 0; j <= grid[1]; ++j) {
            double point[2] = {low[0] + (high[0] - low[0]) * i / grid[0], low[1] + (high[1] - low[1]) * j / grid[1]};
            double value = cost(point);
            if (value < best_cost) {
                best_cost = value;
                best[0] = point[0];
                best[1] = point[1];
            }
        }

    // Levenberg-Marquardt on the log of the unity-gain frequency and the margin
    const double delta = 1e-6;
    double lambda = 1e-3;
    bool converged = false, clamped = false;
    for (int iteration = 0; iteration < 100 && !converged && !clamped; ++iteration) {
        std::vector<double> residual = project(time, settling, rate, std::exp(best[0]), best[1]).residual;
        std::vector<double> column[2];
        for (int k = 0; k < 2; ++k) {
            double up[2] = {best[0], best[1]}, down[2] = {best[0], best[1]};
            up[k] += delta;
            down[k] -= delta;
            std::vector<double> above = project(time, settling, rate, std::exp(up[0]), up[1]).residual;
            std::vector<double> below = project(time, settling, rate, std::exp(down[0]), down[1]).residual;
            for (std::size_t i = 0; i < time.size(); ++i)
                column[k].push_back((above[i] - below[i]) / (2 * delta));
        }
        double normal[2][2] = {{0, 0}, {0, 0}}, gradient[2] = {0, 0};
        for (std::size_t i = 0; i < time.size(); ++i)
            for (int k = 0; k < 2; ++k) {
                gradient[k] += column[k][i] * residual[i];
                for (int l = 0; l < 2; ++l)
                    normal[k][l] += column[k][i] * column[l][i];
            }

        // Raise lambda until a step lowers the cost, and none at any lambda is a minimum. A step cut at
        // the range's edge ends the search, since it creeps along the edge otherwise; it fails below.
        converged = true;
        while (lambda < 1e12) {
            double a = normal[0][0] * (1 + lambda), d = normal[1][1] * (1 + lambda), determinant = a * d - normal[0][1] * normal[1][0];
            double wanted[2] = {best[0] - (d * gradient[0] - normal[0][1] * gradient[1]) / determinant,
                                best[1] - (a * gradient[1] - normal[1][0] * gradient[0]) / determinant};
            double trial[2] = {std::clamp(wanted[0], low[0], high[0]), std::clamp(wanted[1], low[1], high[1])};
            double value = cost(trial);
            if (std::isfinite(value) && value < best_cost) {
                bool still = std::fabs(trial[0] - best[0]) < 1e-9 && std::fabs(trial[1] - best[1]) < 1e-9;
                converged = still || best_cost - value < 1e-12 * best_cost;
                clamped = trial[0] != wanted[0] || trial[1] != wanted[1];
                best[0] = trial[0];
                best[1] = trial[1];
                best_cost = value;
                lambda = std::max(lambda / 10, 1e-9);
                break;
            }
            lambda *= 10;
        }
    }
    // a fit within 1% of the range's edge would have gone on past it
    for (int k = 0; k < 2; ++k)
        if (best[k] - low[k] < 0.01 * (high[k] - low[k]) || high[k] - best[k] < 0.01 * (high[k] - low[k]))
            throw Error("fit_loop: the fit lands at the bound of its " + std::string(k == 0 ? "unity-gain frequency" : "phase margin"));
    if (!converged)
        throw Error("fit_loop: the fit did not converge in 100 steps");

    double crossover = std::exp(best[0]), margin = best[1];
    Projection fit = project(time, settling, rate, crossover, margin);
    LoopFit result{crossover / (2 * pi), margin * 180 / pi, fit.offset, reference[origin], time.size(),
                   std::sqrt(fit.cost / double(time.size()))};

    double peak = 0, left = 0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        double response = std::fabs(rate * symmetric_ramp(crossover * time[i], margin) / crossover);
        peak = std::max(peak, response);
        if (i + tail >= time.size())
            left = std::max(left, response);
    }
    if (result.residual > rule.residual_share * peak)
        throw Error("fit_loop: the rms residual of " + std::to_string(result.residual * 1e12) + " ps is over "
                    + std::to_string(rule.residual_share * 100) + "% of the response's peak of " + std::to_string(peak * 1e12) + " ps");
    if (left > rule.settled_share * peak)
        throw Error("fit_loop: the response has not settled by the last quarter of the record");
    return result;
}

double supply_power(const Trace& voltage, const Trace& current, double from, double to)
{
    if (voltage.time != current.time)
        throw Error("supply_power: voltage and current have different time points");
    Trace product{voltage.time, {}};
    for (std::size_t i = 0; i < voltage.value.size(); ++i)
        product.value.push_back(voltage.value[i] * current.value[i]);
    return -mean(product, from, to);
}

}

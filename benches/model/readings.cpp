#include "readings.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace readings {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string number(double value)
{
    std::ostringstream text;
    text << std::setprecision(7) << value;
    return text.str();
}

double parse_number(const std::string& field, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(field.c_str(), &end);
    if (field.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": '" + field + "' is not a number");
    return value;
}

bool finite_positive(double value)
{
    return std::isfinite(value) && value > 0;
}

}

TunePoint tune_point(double vctrl, const Trace& clock, const Trace& rail, double threshold, double from, double to,
                     double settle_tolerance)
{
    std::vector<double> edges = measure::crossings(clock, threshold, measure::Edge::rising, from, to);
    if (edges.size() < 5)
        throw Error("tuning run at " + number(vctrl) + " V: " + std::to_string(edges.size()) + " rising edges in the window, fewer than five");

    // mean period of the first half of the cycles against the second
    std::size_t cycles = edges.size() - 1, half = cycles / 2;
    double early = (edges[half] - edges[0]) / double(half), late = (edges[cycles] - edges[cycles - half]) / double(half);
    if (std::fabs(early / late - 1) > settle_tolerance)
        throw Error("tuning run at " + number(vctrl) + " V: the period moves from " + number(early) + " s to " + number(late)
                    + " s inside the window");
    double level = measure::mean(rail, from, to);
    if (!finite_positive(level))
        throw Error("tuning run at " + number(vctrl) + " V: no rail");
    return TunePoint{vctrl, double(cycles) / (edges.back() - edges.front()), level};
}

double rail_at(const std::vector<Band>& bands, double vctrl)
{
    if (bands.empty())
        throw Error("rail: no bands");
    double sum = 0;
    for (const Band& band : bands) {
        const std::vector<TunePoint>& points = band.points;
        bool found = false;
        for (std::size_t i = 1; i < points.size() && !found; ++i) {
            const TunePoint &a = points[i - 1], &b = points[i];
            if (!(b.vctrl > a.vctrl))
                throw Error("band " + std::to_string(band.band) + ": vctrl does not ascend");
            if (vctrl >= a.vctrl && vctrl <= b.vctrl) {
                sum += a.rail + (b.rail - a.rail) * (vctrl - a.vctrl) / (b.vctrl - a.vctrl);
                found = true;
            }
        }
        if (!found)
            throw Error("band " + std::to_string(band.band) + " has no rail at " + number(vctrl) + " V");
    }
    return sum / double(bands.size());
}

Filter fit_filter(const Trace& conductance, const Trace& susceptance, double low, double high, double split)
{
    if (conductance.time.size() != susceptance.time.size() || conductance.time.empty())
        throw Error("filter fit: conductance and susceptance differ in length or are empty");

    // 1/G against 1/w^2
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    std::vector<std::pair<double, double>> used;
    for (std::size_t i = 0; i < conductance.time.size(); ++i) {
        double f = conductance.time[i];
        if (f != susceptance.time[i])
            throw Error("filter fit: frequencies of G and B differ");
        if (f < low || f > high)
            continue;
        if (!finite_positive(conductance.value[i]))
            throw Error("filter fit: conductance " + number(conductance.value[i]) + " S at " + number(f) + " Hz");
        double w = 2 * pi * f, x = 1 / (w * w), y = 1 / conductance.value[i];
        used.emplace_back(x, y);
        n += 1;
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
    }
    if (n < 3)
        throw Error("filter fit: fewer than three points between " + number(low) + " and " + number(high) + " Hz");
    double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    double r = (sy - slope * sx) / n;
    if (!finite_positive(r) || !finite_positive(slope))
        throw Error("filter fit: the conductance does not follow a series R and C (R " + number(r) + ", slope " + number(slope) + ")");
    double c1 = 1 / std::sqrt(r * slope);

    Filter result{r, c1, 0, 0};
    for (const auto& [x, y] : used)
        result.worst_residual = std::max(result.worst_residual, std::fabs((r + slope * x) / y - 1));

    // C2 from the susceptance less the series branch
    double sum = 0;
    int count = 0;
    for (std::size_t i = 0; i < susceptance.time.size(); ++i) {
        double f = susceptance.time[i];
        if (f < split || f > high)
            continue;
        double w = 2 * pi * f, tau = r * c1;
        sum += (susceptance.value[i] - w * c1 / (1 + w * w * tau * tau)) / w;
        ++count;
    }
    if (count == 0)
        throw Error("filter fit: no points between " + number(split) + " and " + number(high) + " Hz for C2");
    result.c2 = sum / count;
    if (!finite_positive(result.c2))
        throw Error("filter fit: C2 comes out at " + number(result.c2) + " F");
    return result;
}

bool source_stepping_failed(const std::string& log, const std::string& name)
{
    std::istringstream lines(log);
    std::string line;
    bool done = false;
    while (std::getline(lines, line)) {
        if (line.find("source stepping failed") != std::string::npos)
            return true;
        if (line == "probe_done")
            done = true;
    }
    if (!done)
        throw Error(name + ": the operating-point probe neither finished nor reports source stepping failed");
    return false;
}

double settling_time_constant(const Trace& node, double final)
{
    if (node.time.size() < 2)
        throw Error("settling: trace has fewer than two samples");
    double start = node.value.front() - final;
    if (!(std::fabs(start) > 0))
        throw Error("settling: the node starts at its final value");

    // first time the deviation falls to share of the start
    auto reach = [&](double share) {
        for (std::size_t i = 1; i < node.time.size(); ++i) {
            double d0 = (node.value[i - 1] - final) / start, d1 = (node.value[i] - final) / start;
            if (d0 > share && d1 <= share)
                return node.time[i - 1] + (d0 - share) * (node.time[i] - node.time[i - 1]) / (d0 - d1);
        }
        throw Error("settling: the node never comes within " + number(share) + " of its start deviation");
    };
    double first = reach(std::exp(-1.0)), second = reach(std::exp(-2.0));
    return second - first;
}

FeedLag feed_lag(const Trace& clock, const Trace& vctrl, double threshold, double step_time, double window)
{
    if (clock.time.size() < 2 || vctrl.time.size() < 2)
        throw Error("feed lag: a trace has fewer than two samples");
    double end = std::min(clock.time.back(), vctrl.time.back());
    if (!(step_time - window >= clock.time.front() && step_time + 3 * window <= end))
        throw Error("feed lag: the run does not hold a window before the step and three after it");

    std::vector<double> edges = measure::crossings(clock, threshold, measure::Edge::rising, clock.time.front(), end);
    auto frequency = [&](double from, double to) {
        auto first = std::lower_bound(edges.begin(), edges.end(), from);
        auto last = std::upper_bound(edges.begin(), edges.end(), to);
        if (last - first < 5)
            throw Error("feed lag: fewer than five clock edges between " + number(from) + " and " + number(to) + " s");
        return double(last - first - 1) / (*(last - 1) - *first);
    };
    double before = frequency(step_time - window, step_time);
    double after = frequency(end - window, end), earlier = frequency(end - 2 * window, end - window);
    double step = after - before;
    if (!(std::fabs(step) > 1e-3 * std::fabs(before)))
        throw Error("feed lag: the frequency does not step");
    if (std::fabs(earlier - after) > 0.01 * std::fabs(step))
        throw Error("feed lag: the frequency still moves " + number((after - earlier) / step * 100) + "% of its step in the last window");

    // cycles at a time, linear between edges
    auto cycles = [&](double t) {
        auto next = std::lower_bound(edges.begin(), edges.end(), t);
        if (next == edges.begin() || next == edges.end())
            throw Error("feed lag: no clock edge on both sides of " + number(t) + " s");
        std::size_t k = std::size_t(next - edges.begin());
        return double(k - 1) + (t - edges[k - 1]) / (edges[k] - edges[k - 1]);
    };
    double last_edge = edges.back();
    double lost = cycles(step_time) + after * (last_edge - step_time) - double(edges.size() - 1);

    double v_before = measure::mean(vctrl, step_time - window, step_time), v_after = measure::mean(vctrl, end - window, end);
    if (!(std::fabs(v_after - v_before) > 0))
        throw Error("feed lag: vctrl does not step");
    double area = 0;
    for (std::size_t i = 1; i < vctrl.time.size(); ++i) {
        double a = std::max(vctrl.time[i - 1], step_time), b = std::min(vctrl.time[i], end);
        if (b <= a)
            continue;
        auto at = [&](double t) {
            double share = (t - vctrl.time[i - 1]) / (vctrl.time[i] - vctrl.time[i - 1]);
            return vctrl.value[i - 1] + share * (vctrl.value[i] - vctrl.value[i - 1]);
        };
        area += 0.5 * (b - a) * ((v_after - at(a)) + (v_after - at(b)));
    }
    double vctrl_lag = area / (v_after - v_before);
    double tau = lost / step - vctrl_lag;
    if (!(tau > 0))
        throw Error("feed lag: the ring leads vctrl by " + number(-tau) + " s");
    return {tau, before, after, vctrl_lag};
}

Overlap pulse_overlap(const Trace& first, const Trace& second, double threshold, double from, double to)
{
    using measure::Edge;
    std::vector<double> rise_a = measure::crossings(first, threshold, Edge::rising);
    std::vector<double> fall_a = measure::crossings(first, threshold, Edge::falling);
    std::vector<double> rise_b = measure::crossings(second, threshold, Edge::rising);
    std::vector<double> fall_b = measure::crossings(second, threshold, Edge::falling);

    auto next = [](const std::vector<double>& edges, double after) {
        auto found = std::upper_bound(edges.begin(), edges.end(), after);
        return found == edges.end() ? std::numeric_limits<double>::quiet_NaN() : *found;
    };

    Overlap result{0, 0, 0, 0};
    for (double start_a : rise_a) {
        if (start_a < from || start_a > to)
            continue;
        double end_a = next(fall_a, start_a);

        // the second pulse is the one that starts nearest the first
        auto nearest = std::min_element(rise_b.begin(), rise_b.end(),
                                        [&](double x, double y) { return std::fabs(x - start_a) < std::fabs(y - start_a); });
        if (nearest == rise_b.end())
            throw Error("overlap: the second trace has no pulse");
        double start_b = *nearest, end_b = next(fall_b, start_b);
        if (std::isnan(end_a) || std::isnan(end_b))
            throw Error("overlap: a pulse does not end inside the trace");
        double both = std::min(end_a, end_b) - std::max(start_a, start_b);
        if (!(both > 0))
            throw Error("overlap: the pulses at " + number(start_a) + " s do not overlap");
        result.overlap += both;
        result.first_width += end_a - start_a;
        result.second_width += end_b - start_b;
        ++result.pulses;
    }
    if (result.pulses == 0)
        throw Error("overlap: no pulse starts inside the window");
    result.overlap /= result.pulses;
    result.first_width /= result.pulses;
    result.second_width /= result.pulses;
    return result;
}

double chain_delay(const std::vector<Stage>& stages, double from, double spread)
{
    if (stages.size() < 2)
        throw Error("chain delay: fewer than two stages");
    std::vector<std::vector<double>> edges;
    for (const Stage& stage : stages)
        edges.push_back(measure::crossings(stage.trace, stage.threshold, stage.edge));

    std::vector<double> delays;
    for (double last : edges.back()) {
        if (last < from)
            continue;
        double edge = last;
        for (std::size_t k = stages.size() - 1; k-- > 0;) {
            auto after = std::lower_bound(edges[k].begin(), edges[k].end(), edge);
            if (after == edges[k].begin())
                throw Error("chain delay: stage " + std::to_string(k) + " has no edge before " + number(edge) + " s");
            edge = *(after - 1);
        }
        delays.push_back(last - edge);
    }
    if (delays.empty())
        throw Error("chain delay: no edge of the last stage after " + number(from) + " s");
    auto [low, high] = std::minmax_element(delays.begin(), delays.end());
    if (*high - *low > spread)
        throw Error("chain delay: the delays spread from " + number(*low) + " to " + number(*high) + " s");
    double sum = 0;
    for (double delay : delays)
        sum += delay;
    return sum / double(delays.size());
}

std::vector<PumpPoint> read_pump_points(const std::string& text, const std::string& name)
{
    std::vector<PumpPoint> points;
    std::istringstream lines(text);
    std::string line;
    int count = 0;
    while (std::getline(lines, line)) {
        ++count;
        if (auto hash = line.find('#'); hash != std::string::npos)
            line = line.substr(0, hash);
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string field; words >> field;)
            fields.push_back(field);
        if (fields.empty())
            continue;
        std::string where = name + ":" + std::to_string(count);
        if (fields.size() != 3 || (fields[0] != "up" && fields[0] != "down" && fields[0] != "leak"))
            throw Error(where + ": expected a state, a code and a current");
        double code = parse_number(fields[1], where);
        if (code != std::floor(code) || code < 0 || code > 127)
            throw Error(where + ": code " + fields[1]);
        points.push_back(PumpPoint{fields[0], int(code), parse_number(fields[2], where)});
    }
    if (points.empty())
        throw Error(name + ": no pump points");
    return points;
}

PumpCharge pump_charge(int band, int code, double vctrl, std::vector<SweepPoint> points)
{
    if (band < 0 || band > 7 || code < 1 || code > 127)
        throw Error("pump sweep: band " + std::to_string(band) + ", code " + std::to_string(code));
    int early = 0, late = 0, zero = 0;
    for (const SweepPoint& point : points) {
        if (!std::isfinite(point.lag) || !std::isfinite(point.charge))
            throw Error("pump sweep: a point that is not a number");
        (point.lag < 0 ? early : point.lag > 0 ? late : zero)++;
    }
    if (early < 3 || late < 3 || zero != 1)
        throw Error("pump sweep: " + std::to_string(early) + " early lags, " + std::to_string(late) + " late and " + std::to_string(zero)
                    + " at zero, where three on each side and one at zero are needed");
    std::sort(points.begin(), points.end(), [](const SweepPoint& a, const SweepPoint& b) { return a.lag < b.lag; });
    for (std::size_t i = 1; i < points.size(); ++i) {
        if (!(points[i].lag > points[i - 1].lag))
            throw Error("pump sweep: lag " + number(points[i].lag) + " twice");
        if (!(points[i].charge > points[i - 1].charge - sweep_tolerance))
            throw Error("pump sweep: the charge falls from " + number(points[i - 1].charge) + " C at " + number(points[i - 1].lag) + " s to "
                        + number(points[i].charge) + " C at " + number(points[i].lag) + " s, so UP and DN are swapped");
    }
    auto at_zero = std::find_if(points.begin(), points.end(), [](const SweepPoint& point) { return point.lag == 0; });
    if (!(at_zero->charge - points.front().charge > sweep_tolerance) || !(points.back().charge - at_zero->charge > sweep_tolerance))
        throw Error("pump sweep: the charge does not rise on both sides of zero lag, so a side is dead");
    return PumpCharge{band, code, vctrl, points};
}

BiasStart read_bias_start(const std::string& text, const std::string& name, std::size_t least_nodes)
{
    std::istringstream lines(text);
    std::string line;
    BiasStart start{};
    bool first = true;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string key, rest;
        double value = 0;
        if (!(fields >> key >> value) || (fields >> rest) || !std::isfinite(value))
            throw Error(name + ": '" + line + "' is not a name and a voltage");
        if (first) {
            if (key != "icpref" || !finite_positive(value))
                throw Error(name + ": no bias output current on its first line");
            start.icpref = value;
            first = false;
        } else {
            start.nodes.push_back({key, value});
        }
    }
    if (first)
        throw Error(name + ": no bias output current on its first line");
    if (start.nodes.size() < least_nodes)
        throw Error(name + ": " + std::to_string(start.nodes.size()) + " nodes read, not a whole bias state");
    return start;
}

PumpTable pump_table(const std::vector<PumpPoint>& points, const std::vector<int>& codes)
{
    auto find = [&](const std::string& state, int code) {
        const PumpPoint* found = nullptr;
        for (const PumpPoint& point : points)
            if (point.state == state && (state == "leak" || point.code == code)) {
                if (found)
                    throw Error("pump: two " + state + " points at code " + std::to_string(code));
                found = &point;
            }
        if (!found)
            throw Error("pump: no " + state + " point at code " + std::to_string(code));
        return found->current;
    };

    PumpTable table{};
    for (int code : codes) {
        double up = find("up", code), down = find("down", code);
        if (!(up > 0))
            throw Error("pump: UP held at code " + std::to_string(code) + " gives " + number(up) + " A into vctrl");
        if (!(down < 0))
            throw Error("pump: DN held at code " + std::to_string(code) + " gives " + number(down) + " A into vctrl");
        table.lines.push_back(PumpLine{code, up, -down});
    }
    for (std::size_t i = 1; i < table.lines.size(); ++i)
        if (!(table.lines[i].up > table.lines[i - 1].up && table.lines[i].down > table.lines[i - 1].down))
            throw Error("pump: the current does not rise from code " + std::to_string(table.lines[i - 1].code) + " to "
                        + std::to_string(table.lines[i].code));
    table.leak = find("leak", 0);
    return table;
}

std::string format_before_sweep(const Parameters& p)
{
    std::ostringstream text;
    text << std::setprecision(7);
    for (const std::string& line : p.header)
        text << "# " << line << "\n";
    text << "corner " << p.corner << "\n"
         << "vdd " << p.vdd << "\n"
         << "temp " << p.temp << "\n"
         << "fref " << p.fref << "\n"
         << "window " << p.window_low << " " << p.window_high << "\n"
         << "vmid " << p.vmid << "\n";
    if (p.tune.size() < 8) {
        text << "bands";
        for (const Band& band : p.tune)
            text << " " << band.band;
        text << "\n";
    }
    for (const Band& band : p.tune) {
        text << "tune " << band.band;
        for (const TunePoint& point : band.points)
            text << " " << point.vctrl << " " << point.frequency;
        text << "\n";
    }
    for (const Band& band : p.tune) {
        text << "rail " << band.band;
        for (const TunePoint& point : band.points)
            text << " " << point.vctrl << " " << point.rail;
        text << "\n";
    }
    for (const PumpLine& line : p.pump)
        text << "pump " << line.code << " " << line.up << " " << line.down << "\n";
    text << "pump_rail " << p.pump_rail << "\n"
         << "pump_leak " << p.pump_leak << "\n"
         << "filter_r " << p.filter.r << "\n"
         << "filter_c1 " << p.filter.c1 << "\n"
         << "filter_c2 " << p.filter.c2 << "\n"
         << "force_tau " << p.force_tau << "\n"
         << "pfd_reset " << p.pfd_reset << "\n"
         << "divider_delay " << p.divider_delay << "\n";
    if (p.tune.size() == 8)
        text << "feed_tau " << p.feed_tau << "\n";
    return text.str();
}

std::string format(const Parameters& p)
{
    std::ostringstream text;
    text << std::setprecision(7) << format_before_sweep(p) << "pump_charge " << p.charge.band << " " << p.charge.code << " " << p.charge.vctrl;
    for (const SweepPoint& point : p.charge.points)
        text << " " << point.lag << " " << point.charge;
    text << "\n";
    return text.str();
}


Parameters parse(const std::string& text, const std::string& name)
{
    Parameters p;
    std::map<std::string, int> seen;
    std::map<int, Band> tune, rail;
    std::set<int> pump_codes, bands{0, 1, 2, 3, 4, 5, 6, 7};
    std::istringstream lines(text);
    std::string line;
    int number_of_line = 0;

    while (std::getline(lines, line)) {
        ++number_of_line;
        std::string where = name + ":" + std::to_string(number_of_line);
        if (auto hash = line.find('#'); hash != std::string::npos) {
            if (hash == 0 && tune.empty() && seen.empty())
                p.header.push_back(line.size() > 2 ? line.substr(2) : "");
            line = line.substr(0, hash);
        }
        std::istringstream words(line);
        std::string key;
        if (!(words >> key))
            continue;
        std::vector<std::string> fields;
        for (std::string field; words >> field;)
            fields.push_back(field);

        // the noise measurement's lines are read by the model
        if (key.rfind("noise_", 0) == 0)
            continue;

        auto values = [&](std::size_t count) {
            if (fields.size() != count)
                throw Error(where + ": " + key + " takes " + std::to_string(count) + " values, not " + std::to_string(fields.size()));
            std::vector<double> result;
            for (const std::string& field : fields)
                result.push_back(parse_number(field, where));
            return result;
        };
        auto single = [&](double& target) {
            if (seen[key]++)
                throw Error(where + ": " + key + " is given twice");
            target = values(1)[0];
        };

        if (key == "corner") {
            if (seen[key]++ || fields.size() != 1)
                throw Error(where + ": corner takes one name, once");
            p.corner = fields[0];
        } else if (key == "vdd") {
            single(p.vdd);
        } else if (key == "temp") {
            single(p.temp);
        } else if (key == "fref") {
            single(p.fref);
        } else if (key == "window") {
            if (seen[key]++)
                throw Error(where + ": window is given twice");
            std::vector<double> pair = values(2);
            p.window_low = pair[0];
            p.window_high = pair[1];
        } else if (key == "vmid") {
            single(p.vmid);
        } else if (key == "bands") {
            if (seen[key]++ || fields.empty())
                throw Error(where + ": bands takes the bands measured, once");
            bands.clear();
            for (double value : values(fields.size()))
                if (value != int(value) || value < 0 || value > 7 || !bands.insert(int(value)).second)
                    throw Error(where + ": band " + number(value));
        } else if (key == "tune" || key == "rail") {
            if (fields.size() < 3 || fields.size() % 2 != 1)
                throw Error(where + ": " + key + " takes a band and vctrl value pairs");
            std::vector<double> all = values(fields.size());
            int band = int(all[0]);
            if (all[0] != band || band < 0 || band > 7)
                throw Error(where + ": band " + fields[0]);
            std::map<int, Band>& table = key == "tune" ? tune : rail;
            if (table.count(band))
                throw Error(where + ": band " + fields[0] + " is given twice");
            Band& entry = table[band];
            entry.band = band;
            for (std::size_t i = 1; i + 1 < all.size(); i += 2)
                entry.points.push_back(key == "tune" ? TunePoint{all[i], all[i + 1], 0} : TunePoint{all[i], 0, all[i + 1]});
        } else if (key == "pump") {
            std::vector<double> triple = values(3);
            int code = int(triple[0]);
            if (triple[0] != code || code < 1 || code > 127 || pump_codes.count(code))
                throw Error(where + ": pump code " + fields[0]);
            pump_codes.insert(code);
            p.pump.push_back(PumpLine{code, triple[1], triple[2]});
        } else if (key == "pump_rail") {
            single(p.pump_rail);
        } else if (key == "pump_leak") {
            single(p.pump_leak);
        } else if (key == "filter_r") {
            single(p.filter.r);
        } else if (key == "filter_c1") {
            single(p.filter.c1);
        } else if (key == "filter_c2") {
            single(p.filter.c2);
        } else if (key == "force_tau") {
            single(p.force_tau);
        } else if (key == "pfd_reset") {
            single(p.pfd_reset);
        } else if (key == "divider_delay") {
            single(p.divider_delay);
        } else if (key == "feed_tau") {
            single(p.feed_tau);
        } else if (key == "pump_charge") {
            if (seen[key]++)
                throw Error(where + ": pump_charge is given twice");
            if (fields.size() < 3 || fields.size() % 2 != 1)
                throw Error(where + ": pump_charge takes a band, a code, vctrl and lag and charge pairs");
            std::vector<double> all = values(fields.size());
            std::vector<SweepPoint> points;
            for (std::size_t i = 3; i + 1 < all.size(); i += 2)
                points.push_back({all[i], all[i + 1]});
            if (all[0] != int(all[0]) || all[1] != int(all[1]))
                throw Error(where + ": pump_charge band or code " + fields[0] + " " + fields[1]);
            try {
                p.charge = pump_charge(int(all[0]), int(all[1]), all[2], points);
            } catch (const Error& error) {
                throw Error(where + ": " + error.what());
            }
        } else {
            throw Error(where + ": unknown key " + key);
        }
    }

    for (const char* needed : {"corner", "vdd", "temp", "fref", "window", "vmid", "pump_rail", "pump_leak", "filter_r", "filter_c1",
                               "filter_c2", "force_tau", "pfd_reset", "divider_delay", "pump_charge"})
        if (!seen.count(needed))
            throw Error(name + ": no " + needed);
    // a lock bench file, one band of eight, measures no feed
    if (bands.size() == 8 && !seen.count("feed_tau"))
        throw Error(name + ": no feed_tau");
    if (bands.size() < 8 && seen.count("feed_tau"))
        throw Error(name + ": feed_tau in a file of one band");
    for (const std::map<int, Band>* table : {&tune, &rail})
        for (const auto& entry : *table)
            if (!bands.count(entry.first))
                throw Error(name + ": a curve for band " + std::to_string(entry.first) + ", which the bands line leaves out");
    if (tune.size() != bands.size() || rail.size() != bands.size())
        throw Error(name + ": " + std::to_string(tune.size()) + " tune and " + std::to_string(rail.size()) + " rail lines, expected "
                    + std::to_string(bands.size()) + " each");
    if (p.pump.empty())
        throw Error(name + ": no pump line");

    for (auto& [band, entry] : tune) {
        const Band& rails = rail.at(band);
        if (entry.points.size() < 5 || rails.points.size() != entry.points.size())
            throw Error(name + ": band " + std::to_string(band) + " needs at least five points, the same in tune and rail");
        for (std::size_t i = 0; i < entry.points.size(); ++i) {
            if (rails.points[i].vctrl != entry.points[i].vctrl || !(rails.points[i].rail > 0))
                throw Error(name + ": band " + std::to_string(band) + ": rail line does not match the tune line");
            entry.points[i].rail = rails.points[i].rail;
        }
        for (std::size_t i = 1; i < entry.points.size(); ++i)
            if (!(entry.points[i].vctrl > entry.points[i - 1].vctrl))
                throw Error(name + ": band " + std::to_string(band) + ": vctrl does not ascend");
        if (entry.points.front().vctrl > p.window_low + 1e-9 || entry.points.back().vctrl < p.window_high - 1e-9)
            throw Error(name + ": band " + std::to_string(band) + " does not span the window");
        p.tune.push_back(entry);
    }
    return p;
}

}

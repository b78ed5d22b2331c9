#include "model.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>

namespace model {

namespace {

struct Line {
    std::string name;
    int number;
    std::string key;
    std::vector<std::string> values;

    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error(name + ":" + std::to_string(number) + ": " + key + ": " + message);
    }

    double number_at(std::size_t i) const
    {
        const std::string& text = values.at(i);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail("'" + text + "' is not a number");
        return value;
    }

    void expect(std::size_t count) const
    {
        if (values.size() != count)
            fail("expected " + std::to_string(count) + " value" + (count == 1 ? "" : "s") + ", found " + std::to_string(values.size()));
    }

    double single() const
    {
        expect(1);
        return number_at(0);
    }

    double positive() const
    {
        double value = single();
        if (value <= 0)
            fail("must be positive");
        return value;
    }

    int integer_at(std::size_t i) const
    {
        double value = number_at(i);
        if (value != std::floor(value) || std::fabs(value) > 1e6)
            fail("'" + values.at(i) + "' is not an integer");
        return int(value);
    }
};

const std::set<std::string> single_keys = {
    "corner", "vdd", "temp", "fref", "window", "vmid", "pump_leak", "filter_r", "filter_c1", "filter_c2",
    "force_tau", "pfd_reset", "divider_delay", "feed_tau",
};

}

Parameters parse_parameters(std::istream& text, const std::string& name)
{
    Parameters parameters;
    parameters.source = name;
    std::set<std::string> seen;
    std::array<bool, 8> tuned{}, railed{};
    std::set<int> pump_codes;

    std::string raw;
    int number = 0;
    while (std::getline(text, raw)) {
        ++number;
        auto hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        std::istringstream words(raw);
        Line line{name, number, "", {}};
        if (!(words >> line.key))
            continue;
        for (std::string word; words >> word;)
            line.values.push_back(word);

        if (line.key.rfind("noise_", 0) == 0) {
            parameters.noise.emplace(line.key, line.values);
            continue;
        }

        if (single_keys.count(line.key)) {
            if (!seen.insert(line.key).second)
                line.fail("given twice");
        }

        if (line.key == "corner") {
            line.expect(1);
            parameters.corner = line.values[0];
        } else if (line.key == "vdd") {
            parameters.vdd = line.positive();
        } else if (line.key == "temp") {
            parameters.temp = line.single();
        } else if (line.key == "fref") {
            parameters.fref = line.positive();
        } else if (line.key == "window") {
            line.expect(2);
            parameters.window_low = line.number_at(0);
            parameters.window_high = line.number_at(1);
            if (!(parameters.window_low < parameters.window_high))
                line.fail("low end not below high end");
        } else if (line.key == "vmid") {
            parameters.vmid = line.positive();
        } else if (line.key == "bands") {
            if (!seen.insert(line.key).second)
                line.fail("given twice");
            if (line.values.empty())
                line.fail("expected the bands measured");
            parameters.measured.fill(false);
            for (std::size_t i = 0; i < line.values.size(); ++i) {
                int band = line.integer_at(i);
                if (band < 0 || band > 7)
                    line.fail("band outside 0 to 7");
                if (parameters.measured[band])
                    line.fail("band " + std::to_string(band) + " given twice");
                parameters.measured[band] = true;
            }
        } else if (line.key == "tune") {
            if (line.values.size() < 11 || line.values.size() % 2 != 1)
                line.fail("expected a band and at least five vctrl and frequency pairs");
            int band = line.integer_at(0);
            if (band < 0 || band > 7)
                line.fail("band outside 0 to 7");
            if (tuned[band])
                line.fail("band " + std::to_string(band) + " given twice");
            tuned[band] = true;
            auto& curve = parameters.tune[band];
            for (std::size_t i = 1; i < line.values.size(); i += 2) {
                TunePoint point{line.number_at(i), line.number_at(i + 1)};
                if (point.frequency <= 0)
                    line.fail("frequency must be positive");
                if (!curve.empty() && point.vctrl <= curve.back().vctrl)
                    line.fail("vctrl not ascending");
                if (!curve.empty() && point.frequency < curve.back().frequency)
                    line.fail("frequency falls as vctrl rises");
                curve.push_back(point);
            }
        } else if (line.key == "rail") {
            if (line.values.size() < 11 || line.values.size() % 2 != 1)
                line.fail("expected a band and at least five vctrl and rail pairs");
            int band = line.integer_at(0);
            if (band < 0 || band > 7)
                line.fail("band outside 0 to 7");
            if (railed[band])
                line.fail("band " + std::to_string(band) + " given twice");
            railed[band] = true;
            auto& curve = parameters.rail[band];
            for (std::size_t i = 1; i < line.values.size(); i += 2) {
                RailPoint point{line.number_at(i), line.number_at(i + 1)};
                if (point.rail <= 0)
                    line.fail("rail must be positive");
                if (!curve.empty() && point.vctrl <= curve.back().vctrl)
                    line.fail("vctrl not ascending");
                curve.push_back(point);
            }
        } else if (line.key == "pump_rail") {
            if (!seen.insert(line.key).second)
                line.fail("given twice");
            parameters.pump_rail = line.positive();
        } else if (line.key == "pump") {
            line.expect(3);
            PumpPoint point{line.integer_at(0), line.number_at(1), line.number_at(2)};
            if (point.code < 0 || point.code > 127)
                line.fail("code outside 0 to 127");
            if (!pump_codes.insert(point.code).second)
                line.fail("code " + std::to_string(point.code) + " given twice");
            if (point.up <= 0 || point.down <= 0)
                line.fail("currents must be positive magnitudes");
            parameters.pump.push_back(point);
        } else if (line.key == "pump_charge") {
            if (!seen.insert(line.key).second)
                line.fail("given twice");
            if (line.values.size() < 17 || line.values.size() % 2 != 1)
                line.fail("expected a band, a code, vctrl and at least seven lag and charge pairs");
            parameters.charge_band = line.integer_at(0);
            parameters.charge_code = line.integer_at(1);
            parameters.charge_vctrl = line.number_at(2);
            if (parameters.charge_band < 0 || parameters.charge_band > 7 || parameters.charge_code < 1 || parameters.charge_code > 127)
                line.fail("band or code out of range");
            for (std::size_t i = 3; i < line.values.size(); i += 2)
                parameters.pump_charge.push_back({line.number_at(i), line.number_at(i + 1)});
            const auto& swept = parameters.pump_charge;
            int early = 0, late = 0, zero = 0;
            for (std::size_t i = 0; i < swept.size(); ++i) {
                (swept[i].lag < 0 ? early : swept[i].lag > 0 ? late : zero)++;
                if (i > 0 && !(swept[i].lag > swept[i - 1].lag))
                    line.fail("lags not ascending");
                if (i > 0 && !(swept[i].charge > swept[i - 1].charge))
                    line.fail("charge does not rise with the divider's lag");
            }
            if (early < 3 || late < 3 || zero != 1)
                line.fail("expected three lags or more on each side and one at zero");
        } else if (line.key == "pump_leak") {
            parameters.pump_leak = line.single();
        } else if (line.key == "filter_r") {
            parameters.filter_r = line.positive();
        } else if (line.key == "filter_c1") {
            parameters.filter_c1 = line.positive();
        } else if (line.key == "filter_c2") {
            parameters.filter_c2 = line.positive();
        } else if (line.key == "force_tau") {
            parameters.force_tau = line.positive();
        } else if (line.key == "pfd_reset") {
            parameters.pfd_reset = line.positive();
        } else if (line.key == "divider_delay") {
            parameters.divider_delay = line.positive();
        } else if (line.key == "feed_tau") {
            parameters.feed_tau = line.positive();
        } else {
            line.fail("unknown key");
        }
    }
    if (text.bad())
        throw Error(name + ": read error");

    // a lock bench file measures no feed, and its loops compare with the event-driven loop, which holds none
    for (const auto& key : single_keys)
        if (!seen.count(key) && !(key == "feed_tau" && seen.count("bands")))
            throw Error(name + ": missing key " + key);
    for (int band = 0; band < 8; ++band) {
        if (!parameters.measured[band]) {
            if (tuned[band] || railed[band])
                throw Error(name + ": a curve for band " + std::to_string(band) + ", which the bands line leaves out");
            continue;
        }
        if (!tuned[band])
            throw Error(name + ": missing tune line for band " + std::to_string(band));
        const auto& curve = parameters.tune[band];
        double slack = 1e-6;
        if (curve.front().vctrl > parameters.window_low + slack || curve.back().vctrl < parameters.window_high - slack)
            throw Error(name + ": tune band " + std::to_string(band) + " does not span the window");
        if (!(ring_frequency(parameters, band, parameters.window_high) > ring_frequency(parameters, band, parameters.window_low)))
            throw Error(name + ": tune band " + std::to_string(band) + " does not rise over the window");
    }
    int rails = int(std::count(railed.begin(), railed.end(), true));
    int bands = int(std::count(parameters.measured.begin(), parameters.measured.end(), true));
    if (rails != 0 && rails != bands)
        throw Error(name + ": rail lines for " + std::to_string(rails) + " of the " + std::to_string(bands) + " bands");
    if ((rails == bands) != seen.count("pump_rail"))
        throw Error(name + ": rail lines and pump_rail must come together");
    for (int band = 0; band < 8 && rails == bands; ++band) {
        if (!parameters.measured[band])
            continue;
        const auto& curve = parameters.rail[band];
        double slack = 1e-6;
        if (curve.front().vctrl > parameters.window_low + slack || curve.back().vctrl < parameters.window_high - slack)
            throw Error(name + ": rail band " + std::to_string(band) + " does not span the window");
    }
    if (parameters.pump.size() < 2)
        throw Error(name + ": fewer than two pump lines");
    std::sort(parameters.pump.begin(), parameters.pump.end(), [](const PumpPoint& a, const PumpPoint& b) { return a.code < b.code; });
    if (parameters.vmid <= parameters.window_low || parameters.vmid >= parameters.window_high)
        throw Error(name + ": vmid outside the window");
    if (parameters.divider_delay >= 1 / parameters.fref / 2)
        throw Error(name + ": divider_delay not below half a reference period");
    return parameters;
}

Drift parameter_drift(const Parameters& fresh, const Parameters& committed)
{
    Drift drift;
    auto compare = [&](const std::string& where, double a, double b, double scale) {
        if (!std::isfinite(a) || !std::isfinite(b) || !(scale > 0))
            throw Error("parameter drift: " + where + " is not a finite value");
        double difference = std::fabs(a - b) / scale;
        if (drift.where.empty() || difference > drift.largest)
            drift = {difference, where};
    };
    auto relative = [&](const std::string& where, double a, double b) { compare(where, a, b, std::max(std::fabs(a), std::fabs(b))); };
    auto same = [&](const std::string& what, bool equal) {
        if (!equal)
            throw Error("parameter drift: " + committed.source + " and " + fresh.source + " differ in " + what);
    };

    same("corner", fresh.corner == committed.corner);
    relative("vdd", fresh.vdd, committed.vdd);
    same("window", fresh.window_low == committed.window_low && fresh.window_high == committed.window_high);
    same("bands measured", fresh.measured == committed.measured);
    relative("vmid", fresh.vmid, committed.vmid);
    for (int band = 0; band < 8; ++band) {
        const auto &a = fresh.tune[band], &b = committed.tune[band];
        same("tune points of band " + std::to_string(band), a.size() == b.size());
        for (std::size_t i = 0; i < a.size(); ++i) {
            same("tune vctrl of band " + std::to_string(band), a[i].vctrl == b[i].vctrl);
            relative("tune band " + std::to_string(band) + " at " + std::to_string(a[i].vctrl) + " V", a[i].frequency, b[i].frequency);
        }
        const auto &ra = fresh.rail[band], &rb = committed.rail[band];
        same("rail points of band " + std::to_string(band), ra.size() == rb.size());
        for (std::size_t i = 0; i < ra.size(); ++i)
            relative("rail band " + std::to_string(band) + " at " + std::to_string(ra[i].vctrl) + " V", ra[i].rail, rb[i].rail);
    }
    same("pump codes", fresh.pump.size() == committed.pump.size());
    double smallest = std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < fresh.pump.size(); ++i) {
        same("pump codes", fresh.pump[i].code == committed.pump[i].code);
        relative("pump up at code " + std::to_string(fresh.pump[i].code), fresh.pump[i].up, committed.pump[i].up);
        relative("pump down at code " + std::to_string(fresh.pump[i].code), fresh.pump[i].down, committed.pump[i].down);
        smallest = std::min({smallest, fresh.pump[i].up, fresh.pump[i].down});
    }
    relative("pump_rail", fresh.pump_rail, committed.pump_rail);
    compare("pump_leak", fresh.pump_leak, committed.pump_leak, smallest);
    relative("filter_r", fresh.filter_r, committed.filter_r);
    relative("filter_c1", fresh.filter_c1, committed.filter_c1);
    relative("filter_c2", fresh.filter_c2, committed.filter_c2);
    relative("force_tau", fresh.force_tau, committed.force_tau);
    relative("pfd_reset", fresh.pfd_reset, committed.pfd_reset);
    relative("divider_delay", fresh.divider_delay, committed.divider_delay);
    relative("feed_tau", fresh.feed_tau, committed.feed_tau);

    same("pump_charge band and code", fresh.charge_band == committed.charge_band && fresh.charge_code == committed.charge_code);
    same("pump_charge lags", fresh.pump_charge.size() == committed.pump_charge.size());
    relative("pump_charge vctrl", fresh.charge_vctrl, committed.charge_vctrl);
    double span = 0;
    for (const ChargePoint& point : committed.pump_charge)
        span = std::max(span, std::fabs(point.charge));
    for (std::size_t i = 0; i < fresh.pump_charge.size(); ++i) {
        same("pump_charge lags", fresh.pump_charge[i].lag == committed.pump_charge[i].lag);
        compare("pump_charge at " + std::to_string(fresh.pump_charge[i].lag * 1e9) + " ns", fresh.pump_charge[i].charge,
                committed.pump_charge[i].charge, span);
    }

    auto point = [](const Parameters& parameters) {
        auto line = parameters.noise.find("noise_point");
        if (line == parameters.noise.end() || line->second.size() != 3)
            throw Error("parameter drift: " + parameters.source + " has no noise_point line of three values");
        return line->second;
    };
    std::vector<std::string> a = point(fresh), b = point(committed);
    same("noise point band and code", a[0] == b[0] && a[2] == b[2]);
    relative("noise point vctrl", std::stod(a[1]), std::stod(b[1]));
    return drift;
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");
    return parse_parameters(file, path);
}

}

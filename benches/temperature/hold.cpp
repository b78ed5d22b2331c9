#include "hold.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace hold {

namespace {

void check_band(int band)
{
    if (band < 0 || band >= bands)
        throw std::invalid_argument("band " + std::to_string(band) + " is outside 0 to 7");
}

double checked(const BandFrequency& frequency, int band)
{
    double f = frequency(band);
    if (!std::isfinite(f) || f <= 0)
        throw std::runtime_error("band " + std::to_string(band) + " has no frequency at vmid");
    return f;
}

}

int search_band(const BandFrequency& frequency, double target)
{
    if (!std::isfinite(target) || target <= 0)
        throw std::invalid_argument("the search target must be a positive frequency");

    int band = 0;
    for (int bit = 2; bit >= 0; --bit) {
        int trial = band | (1 << bit);
        if (checked(frequency, trial) >= target)
            band = trial;
    }

    if (band == bands - 1)
        return band;
    double kept = std::fabs(checked(frequency, band) - target);
    double slower = std::fabs(checked(frequency, band + 1) - target);
    return slower < kept ? band + 1 : band;
}

Reach reach(const BandFrequency& frequency, int band, double inward)
{
    check_band(band);
    if (!(inward >= 0 && inward < 0.5))
        throw std::invalid_argument("the inward share must lie in [0, 0.5)");

    Reach result;
    double own = checked(frequency, band);
    if (band > 0) {
        double faster = checked(frequency, band - 1);
        if (faster <= own)
            throw std::runtime_error("band " + std::to_string(band - 1) + " is not faster than band " + std::to_string(band) + " at vmid");
        result.has_high = true;
        result.high = 0.5 * (own + faster) - inward * (faster - own);
    }
    if (band < bands - 1) {
        double slower = checked(frequency, band + 1);
        if (slower >= own)
            throw std::runtime_error("band " + std::to_string(band + 1) + " is not slower than band " + std::to_string(band) + " at vmid");
        result.has_low = true;
        result.low = 0.5 * (own + slower) + inward * (own - slower);
    }
    return result;
}

Curve::Curve(Tuning tuning, double low, double high, double slope_guess)
    : tuning_(std::move(tuning)), low_(low), high_(high), slope_guess_(slope_guess)
{
    if (!(low < high) || !(slope_guess > 0))
        throw std::invalid_argument("a curve needs low < high and a positive slope guess");
}

double Curve::frequency(double vctrl)
{
    if (auto kept = points_.find(vctrl); kept != points_.end())
        return kept->second;
    double f = tuning_(vctrl);
    if (!std::isfinite(f) || f <= 0)
        throw std::runtime_error("no ring frequency at vctrl " + std::to_string(vctrl));
    points_[vctrl] = f;
    return f;
}

Solution Curve::solve(double target, double tolerance_v, int iterations)
{
    if (!std::isfinite(target) || target <= 0 || !(tolerance_v > 0) || iterations < 1)
        throw std::invalid_argument("solve needs a positive target and tolerance and at least one iteration");
    if (points_.empty())
        throw std::logic_error("solve needs one point run first");

    using Point = std::pair<const double, double>;
    Solution result;
    for (int step = 0;; ++step) {
        const Point* below = nullptr;
        const Point* above = nullptr;
        const Point* previous = nullptr;
        std::vector<const Point*> nearest;
        for (const Point& point : points_) {
            if (previous && point.second <= previous->second)
                throw std::runtime_error("the ring's frequency does not rise with vctrl from " + std::to_string(previous->first) + " V to " +
                                         std::to_string(point.first) + " V");
            if (point.second < target)
                below = &point;
            else if (!above)
                above = &point;
            previous = &point;
            nearest.push_back(&point);
        }

        // target beyond an end already run
        if ((!above && points_.count(high_)) || (!below && points_.count(low_) && points_.at(low_) > target)) {
            result.vctrl = above ? low_ : high_;
            result.frequency = points_.at(result.vctrl);
            return result;
        }

        // secant through the two points nearest the target
        std::sort(nearest.begin(), nearest.end(),
                  [&](const Point* x, const Point* y) { return std::fabs(x->second - target) < std::fabs(y->second - target); });
        const Point& first = *nearest[0];
        double slope = nearest.size() > 1 ? (nearest[1]->second - first.second) / (nearest[1]->first - first.first) : slope_guess_;
        double next = first.first + (target - first.second) / slope;
        bool bracketed = below && above;
        if (std::fabs(next - first.first) <= tolerance_v || (bracketed && above->first - below->first <= tolerance_v)) {
            result.found = true;
            result.vctrl = first.first;
            result.frequency = first.second;
            return result;
        }

        double lower = below ? below->first : low_, upper = above ? above->first : high_;
        if (bracketed && !(next > lower && next < upper))
            next = 0.5 * (lower + upper);
        next = std::clamp(next, lower, upper);

        if (step == iterations)
            throw std::runtime_error("vctrl not found to " + std::to_string(tolerance_v) + " V within the iteration count");
        frequency(next);
        ++result.runs;
    }
}

std::size_t worst(const std::vector<double>& margins)
{
    if (margins.empty())
        throw std::runtime_error("no margin to judge");
    std::size_t least = 0;
    for (std::size_t i = 0; i < margins.size(); ++i) {
        if (!std::isfinite(margins[i]))
            throw std::runtime_error("margin " + std::to_string(i) + " is not a number");
        if (margins[i] < margins[least])
            least = i;
    }
    return least;
}

double read_level(const std::string& log, const std::string& key)
{
    std::istringstream lines(log);
    std::string line, text;
    bool found = false;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string first, value, rest;
        if (words >> first >> value && first == key) {
            if (words >> rest)
                throw std::runtime_error("the line of " + key + " holds more than one value: " + line);
            text = value;
            found = true;
        }
    }
    if (!found)
        throw std::runtime_error("no " + key + " in the log");

    std::size_t used = 0;
    double number = 0;
    try {
        number = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(key + " is not a number: " + text);
    }
    if (used != text.size() || !std::isfinite(number))
        throw std::runtime_error(key + " is not a number: " + text);
    return number;
}

double margin(double vctrl, double window_low, double window_high)
{
    if (!(window_low < window_high))
        throw std::invalid_argument("the window's low edge must lie under its high edge");
    return std::min(vctrl - window_low, window_high - vctrl);
}

}

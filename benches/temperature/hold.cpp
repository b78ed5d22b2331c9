#include "hold.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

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

Solution solve_vctrl(const Tuning& tuning, double target, double low, double high, double tolerance_v, int iterations)
{
    if (!(low < high) || !(tolerance_v > 0) || iterations < 1)
        throw std::invalid_argument("solve_vctrl needs low < high, a positive tolerance and at least one iteration");

    Solution result;
    auto run = [&](double vctrl) {
        ++result.runs;
        double f = tuning(vctrl);
        if (!std::isfinite(f) || f <= 0)
            throw std::runtime_error("no ring frequency at vctrl " + std::to_string(vctrl));
        return f;
    };

    double f_low = run(low), f_high = run(high);
    if (f_high <= f_low)
        throw std::runtime_error("the ring's frequency does not rise with vctrl over the bracket");
    if (target < f_low || target > f_high) {
        bool below = target < f_low;
        result.vctrl = below ? low : high;
        result.frequency = below ? f_low : f_high;
        return result;
    }

    // Illinois steps keep the bracket shrinking from both sides on a curved tuning line
    double g_low = f_low - target, g_high = f_high - target;
    int kept_side = 0;
    for (int i = 0; i < iterations; ++i) {
        double vctrl = std::clamp((low * g_high - high * g_low) / (g_high - g_low), low, high);
        double f = run(vctrl);
        double slope = (f_high - f_low) / (high - low);
        if (f < target) {
            low = vctrl;
            f_low = f;
            g_low = f - target;
            if (kept_side == -1)
                g_high *= 0.5;
            kept_side = -1;
        } else {
            high = vctrl;
            f_high = f;
            g_high = f - target;
            if (kept_side == 1)
                g_low *= 0.5;
            kept_side = 1;
        }
        if (std::fabs(f - target) <= slope * tolerance_v || high - low <= tolerance_v) {
            result.found = true;
            result.vctrl = vctrl;
            result.frequency = f;
            return result;
        }
    }
    throw std::runtime_error("vctrl not found to " + std::to_string(tolerance_v) + " V within the iteration count");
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

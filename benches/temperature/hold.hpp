#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace hold {

// ring frequency of a band at vmid, band 0 the fastest
using BandFrequency = std::function<double(int band)>;

// ring frequency of one band against vctrl
using Tuning = std::function<double(double vctrl)>;

constexpr int bands = 8;

// The logic's search: binary steps over the three band bits from band 0, keeping a bit while the
// band still runs at or above the target at vmid, then the kept band and its slower neighbour
// compared and the one nearer the target at vmid kept.
int search_band(const BandFrequency& frequency, double target);

// Targets just inside the two ends of the range over which the search keeps the band, from the
// midpoints to its neighbours' vmid frequencies, moved inward by the given share of each spacing.
// A band with no neighbour on a side has no end there, and that entry is left out.
struct Reach {
    bool has_low = false;
    bool has_high = false;
    double low = 0;
    double high = 0;
};
Reach reach(const BandFrequency& frequency, int band, double inward);

struct Solution {
    bool found = false;
    double vctrl = 0;
    double frequency = 0;
    int runs = 0;
};

// One band's tuning at one temperature over [low, high], each vctrl run once and kept.
class Curve {
public:
    Curve(Tuning tuning, double low, double high, double slope_guess);

    double frequency(double vctrl);

    // vctrl where the band runs at the target, by secant steps through the two kept points nearest the
    // target (the first on slope_guess), held inside the bracket the kept points make and bisected where
    // a step leaves it. At least one point must be kept first. found is false when the target lies beyond
    // an end of [low, high], and vctrl is then that end.
    Solution solve(double target, double tolerance_v, int iterations);

private:
    Tuning tuning_;
    double low_;
    double high_;
    double slope_guess_;
    std::map<double, double> points_;
};

// index of the least margin; an empty list or a margin that is not a number fails
std::size_t worst(const std::vector<double>& margins);

// the number after the last line "KEY value" of an ngspice log; a missing key or a value that is
// not a whole number fails
double read_level(const std::string& log, const std::string& key);

// distance in V to the nearer window edge, negative outside the window
double margin(double vctrl, double window_low, double window_high);

}

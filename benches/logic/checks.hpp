#pragma once

#include <cstddef>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace logic_checks {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// count of output bits ever unknown, from the reset test's printout
int reset_unknown_outputs(const std::string& output, int least_checks);

struct TableEntry {
    int band = -1;
    int int_code = 0;
    int frac_top = 0;
    int code = 0;
};

// every entry of the generated pump table body, 8 bands x INT 13 to 25 x FRAC[15:14]
class PumpTable {
public:
    int code(int band, int int_code, int frac_top) const;
    const std::vector<TableEntry>& entries() const { return all; }

private:
    friend PumpTable read_pump_table(std::istream& table, const std::string& name);
    std::vector<TableEntry> all;
};

PumpTable read_pump_table(std::istream& table, const std::string& name);

// the highest code of the pump table at a ratio from 13.75 to 25
TableEntry highest_table_code(const PumpTable& table);
TableEntry highest_table_code(std::istream& table, const std::string& name);

struct ForceSample {
    bool forced;
    double vctrl;
    double c1;
};

// largest distance of C1 or vctrl from vmid once force_mid has been high for wait samples
double forced_distance(const std::vector<ForceSample>& samples, double vmid, long wait);

// Mean of the last `cycles` per-cycle frequencies. In lock the modulator's quantization moves the
// C1 frequency by up to about 100 ppm from one reference cycle to the next at slow, so a settled
// frequency is read as this mean; fewer values than cycles, or one not finite, is an error.
double mean_frequency(const std::vector<double>& frequencies, std::size_t cycles);

}

#include "checks.hpp"

#include <algorithm>
#include <cmath>
#include <regex>

namespace logic_checks {

namespace {

// the value of the one line "name N", or an error
int counted(const std::string& output, const std::string& name)
{
    std::regex line("(^|\n)" + name + " ([^\n]*)");
    auto begin = std::sregex_iterator(output.begin(), output.end(), line);
    auto end = std::sregex_iterator();
    if (std::distance(begin, end) != 1)
        throw Error("the reset test printed " + std::to_string(std::distance(begin, end)) + " lines of " + name + ", not one");
    std::string value = (*begin)[2];
    if (!std::regex_match(value, std::regex("[0-9]+")))
        throw Error("the reset test printed " + name + " as '" + value + "'");
    return std::stoi(value);
}

}

int reset_unknown_outputs(const std::string& output, int least_checks)
{
    int checks = counted(output, "reset_checks");
    if (checks < least_checks)
        throw Error("the reset test ran " + std::to_string(checks) + " checks, fewer than " + std::to_string(least_checks));
    return counted(output, "reset_unknown_outputs");
}

PumpTable read_pump_table(std::istream& table, const std::string& name)
{
    std::regex entry(R"(^\s*\{3'd(\d+), 5'd(\d+), 2'd(\d+)\}: code = 7'd(\d+);\s*$)");
    PumpTable result;
    std::vector<bool> seen(8 * 32 * 4, false);
    std::string line;
    while (std::getline(table, line)) {
        if (line.find("}: code") == std::string::npos)
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, entry))
            throw Error(name + ": unreadable table line '" + line + "'");
        TableEntry candidate{std::stoi(match[1]), std::stoi(match[2]), std::stoi(match[3]), std::stoi(match[4])};
        if (candidate.band > 7 || candidate.int_code < 13 || candidate.int_code > 25 || candidate.frac_top > 3 ||
            candidate.code > 127)
            throw Error(name + ": table entry out of range '" + line + "'");
        std::size_t index = std::size_t((candidate.band * 32 + candidate.int_code) * 4 + candidate.frac_top);
        if (seen[index])
            throw Error(name + ": table entry given twice '" + line + "'");
        seen[index] = true;
        result.all.push_back(candidate);
    }
    if (result.all.size() != 8 * 13 * 4)
        throw Error(name + ": " + std::to_string(result.all.size()) + " table entries, not 416");
    return result;
}

int PumpTable::code(int band, int int_code, int frac_top) const
{
    for (const auto& entry : all)
        if (entry.band == band && entry.int_code == int_code && entry.frac_top == frac_top)
            return entry.code;
    throw Error("no pump table entry for band " + std::to_string(band) + ", INT " + std::to_string(int_code) + ", FRAC[15:14] "
                + std::to_string(frac_top));
}

TableEntry highest_table_code(const PumpTable& table)
{
    TableEntry best;
    for (const auto& candidate : table.entries()) {
        double ratio = candidate.int_code + candidate.frac_top / 4.0 + 0.125;
        if (ratio >= 13.75 && ratio <= 25 && candidate.code > best.code)
            best = candidate;
    }
    return best;
}

TableEntry highest_table_code(std::istream& table, const std::string& name)
{
    return highest_table_code(read_pump_table(table, name));
}

double forced_distance(const std::vector<ForceSample>& samples, double vmid, long wait)
{
    double largest = 0;
    long forced_for = 0;
    for (const auto& sample : samples) {
        forced_for = sample.forced ? forced_for + 1 : 0;
        if (forced_for <= wait)
            continue;
        largest = std::max({largest, std::fabs(sample.vctrl - vmid), std::fabs(sample.c1 - vmid)});
    }
    return largest;
}

double mean_frequency(const std::vector<double>& frequencies, std::size_t cycles)
{
    if (cycles == 0 || frequencies.size() < cycles)
        throw Error("mean frequency over " + std::to_string(cycles) + " cycles from " + std::to_string(frequencies.size()) + " values");
    double sum = 0;
    for (auto value = frequencies.end() - long(cycles); value != frequencies.end(); ++value) {
        if (!std::isfinite(*value))
            throw Error("mean frequency: a value is not finite");
        sum += *value;
    }
    return sum / double(cycles);
}

}

#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>

namespace model {

namespace {

constexpr double first_ratio = 13.75;
constexpr double last_ratio = 25;
constexpr double lock_frequency = 985e6;
const char product_label[] = "design loop-gain product ";

double unity_at(const Parameters& parameters, int band, int code, double ratio, double vctrl)
{
    return margins(parameters, operating_point(parameters, band, code, ratio, vctrl)).unity;
}

// the band the search keeps: the one whose vmid frequency lies nearest the target
int searched_band(const Parameters& parameters, double frequency)
{
    int best = 0;
    for (int band = 1; band < 8; ++band)
        if (std::fabs(ring_frequency(parameters, band, parameters.vmid) - frequency)
            < std::fabs(ring_frequency(parameters, best, parameters.vmid) - frequency))
            best = band;
    return best;
}

// Where a corner's search keeps the band for this ratio, its loop is taken at the vctrl where the
// band runs there. Otherwise the entry serves only corners that keep the band for targets near its
// vmid frequency, so the loop is taken at vmid.
double entry_vctrl(const Parameters& parameters, int band, double ratio)
{
    double frequency = ratio * parameters.fref;
    return searched_band(parameters, frequency) == band ? vctrl_for(parameters, band, frequency) : parameters.vmid;
}

double geometric_unity(const std::vector<Parameters>& corners, int band, int code, double ratio)
{
    double sum = 0;
    for (const Parameters& parameters : corners)
        sum += std::log(unity_at(parameters, band, code, ratio, entry_vctrl(parameters, band, ratio)));
    return std::exp(sum / double(corners.size()));
}

// The file's noise point is the band that the logic's own search keeps at 985 MHz, which the
// nearest vmid frequency can miss by one band; a file without one falls back to that.
int lock_band(const Parameters& parameters)
{
    auto line = parameters.noise.find("noise_point");
    if (line == parameters.noise.end())
        return searched_band(parameters, lock_frequency);
    if (line->second.size() != 3)
        throw Error("pump table: " + parameters.source + " has a noise_point line without three values");
    std::size_t used = 0;
    int band = std::stoi(line->second[0], &used);
    if (used != line->second[0].size() || band < 0 || band > 7)
        throw Error("pump table: " + parameters.source + " has a noise_point line without a band");
    return band;
}

void check_corners(const std::vector<Parameters>& corners)
{
    if (corners.empty())
        throw Error("pump table: no parameter file");
    for (const Parameters& parameters : corners) {
        if (parameters.fref != corners.front().fref)
            throw Error("pump table: " + parameters.source + " has another reference frequency");
        for (bool measured : parameters.measured)
            if (!measured)
                throw Error("pump table: " + parameters.source + " holds the tuning curve of one band only");
    }
}

}

int design_code(const std::vector<Parameters>& corners, int band, double ratio)
{
    check_corners(corners);
    int low = 1, high = 127;
    if (geometric_unity(corners, band, high, ratio) < design_bandwidth)
        return high;
    while (high - low > 1) {
        int middle = (low + high) / 2;
        if (geometric_unity(corners, band, middle, ratio) < design_bandwidth)
            low = middle;
        else
            high = middle;
    }
    double below = std::fabs(std::log(geometric_unity(corners, band, low, ratio) / design_bandwidth));
    double above = std::fabs(std::log(geometric_unity(corners, band, high, ratio) / design_bandwidth));
    return below < above ? low : high;
}

PumpTable design_pump_table(const std::vector<Parameters>& corners)
{
    check_corners(corners);
    PumpTable table{};
    for (int band = 0; band < 8; ++band)
        for (int integer = 13; integer <= 25; ++integer)
            for (int quarter = 0; quarter < 4; ++quarter) {
                double ratio = std::clamp(integer + quarter / 4.0 + 1.0 / 8, first_ratio, last_ratio);
                table.code[band][integer - 13][quarter] = design_code(corners, band, ratio);
            }

    // each corner's product at 985 MHz, in the band its search keeps and with that entry's code
    double ratio = lock_frequency / corners.front().fref;
    int integer = int(ratio);
    int quarter = int((ratio - integer) * 4);
    double sum = 0;
    for (const Parameters& parameters : corners) {
        int band = lock_band(parameters);
        int code = table.code[band][integer - 13][quarter];
        sum += std::log(loop_gain_product(parameters, operating_point(parameters, band, code, ratio)));
    }
    table.design_band = lock_band(corners.front());
    table.design_product = std::exp(sum / double(corners.size()));
    return table;
}

void write_pump_table(const PumpTable& table, const std::vector<std::string>& parameter_paths, const std::string& commit,
                      const std::string& path)
{
    std::string files;
    for (std::size_t i = 0; i < parameter_paths.size(); ++i)
        files += (i == 0 ? "" : i + 1 == parameter_paths.size() ? " and " : ", ") + parameter_paths[i];
    std::ostringstream text;
    text << "// generated by tools/model/pump_table from " << files << " at commit " << commit << ", "
         << product_label << std::fixed << std::setprecision(3) << table.design_product / 1e6 << " MHz\n";
    text << "// pump code that puts the geometric mean of the corners' unity-gain frequencies at 0.9 MHz, indexed by\n"
         << "// band, INT and FRAC[15:14]; the product is the geometric mean over the corners of pump current x filter R\n"
         << "// x ring gain at 985 MHz, in band " << table.design_band << " at the first corner\n";
    text << "always_comb begin\n"
         << "  case ({band, int_code, frac_top})\n";
    for (int band = 0; band < 8; ++band)
        for (int integer = 13; integer <= 25; ++integer)
            for (int quarter = 0; quarter < 4; ++quarter)
                text << "    {3'd" << band << ", 5'd" << integer << ", 2'd" << quarter << "}: code = 7'd"
                     << table.code[band][integer - 13][quarter] << ";\n";
    text << "    default: code = 7'd" << table.code[table.design_band][24 - 13][2] << ";\n"
         << "  endcase\n"
         << "end\n";

    std::ofstream file(path);
    if (!(file << text.str()))
        throw Error(path + ": cannot write");
}

double read_design_product(const std::string& table_path)
{
    std::ifstream file(table_path);
    if (!file)
        throw Error(table_path + ": cannot open");
    std::string first;
    std::getline(file, first);
    auto at = first.find(product_label);
    if (at == std::string::npos)
        throw Error(table_path + ": first line holds no design loop-gain product");
    std::istringstream words(first.substr(at + sizeof product_label - 1));
    double megahertz;
    std::string unit;
    if (!(words >> megahertz >> unit) || unit != "MHz" || !(megahertz > 0))
        throw Error(table_path + ": design loop-gain product does not parse");
    return megahertz * 1e6;
}

}

#include "model.hpp"

#include <iostream>
#include <string>
#include <vector>

int main(int argc, char** argv)
{
    if (argc < 4) {
        std::cerr << "usage: pump_table COMMIT OUTPUT PARAMETERS...\n";
        return 2;
    }
    try {
        std::vector<std::string> paths(argv + 3, argv + argc);
        std::vector<model::Parameters> corners;
        for (const std::string& path : paths)
            corners.push_back(model::read_parameters(path));
        model::PumpTable table = model::design_pump_table(corners);
        model::write_pump_table(table, paths, argv[1], argv[2]);
        std::cout << argv[2] << ": design loop-gain product " << table.design_product / 1e6 << " MHz, band " << table.design_band
                  << " at 985 MHz in " << paths.front() << "\n";
    } catch (const std::exception& error) {
        std::cerr << "pump_table: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

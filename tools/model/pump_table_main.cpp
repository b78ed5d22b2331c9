#include "model.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: pump_table PARAMETERS COMMIT OUTPUT\n";
        return 2;
    }
    try {
        model::Parameters parameters = model::read_parameters(argv[1]);
        model::PumpTable table = model::design_pump_table(parameters);
        model::write_pump_table(table, argv[1], argv[2], argv[3]);
        std::cout << argv[3] << ": design loop-gain product " << table.design_product / 1e6 << " MHz in band " << table.design_band << "\n";
    } catch (const std::exception& error) {
        std::cerr << "pump_table: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

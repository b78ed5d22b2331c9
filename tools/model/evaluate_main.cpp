#include "model.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    if (argc < 2 || argc > 3) {
        std::cerr << "usage: model_evaluate PARAMETERS [PUMP_TABLE]\n";
        return 2;
    }
    try {
        model::Parameters parameters = model::read_parameters(argv[1]);
        model::EvaluationOptions options;
        if (argc == 3)
            options.pump_table = argv[2];
        model::Evaluation evaluation = model::evaluate(parameters, options);
        for (const auto& line : evaluation.log)
            std::cout << line << "\n";
        for (const auto& figure : evaluation.figures())
            std::cout << figure.name << " " << figure.value << "\n";
    } catch (const std::exception& error) {
        std::cerr << "model_evaluate: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

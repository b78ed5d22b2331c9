#include "model.hpp"

#include "Vmash.h"
#include "verilated.h"

namespace model {

struct Modulator::Model {
    VerilatedContext context;
    Vmash top{&context};
};

Modulator::Modulator(int band, int icp, int int_code, std::uint16_t frac, bool dither)
    : verilated(std::make_unique<Model>()), band(band), icp(icp)
{
    auto& top = verilated->top;
    top.clk_div = 0;
    top.int_code = int_code;
    top.frac = frac;
    top.dither = dither;
    top.rst_n = 1;
    top.eval();
    top.rst_n = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();
}

Modulator::~Modulator()
{
    verilated->top.final();
}

void Modulator::divider(bool level)
{
    verilated->top.clk_div = level;
    verilated->top.eval();
}

Controls Modulator::controls() const
{
    const auto& top = verilated->top;
    Controls controls;
    controls.pll_en = true;
    controls.cp_en = true;
    controls.force_mid = false;
    controls.clk_en = true;
    controls.band = band;
    controls.icp = icp;
    controls.ratio = 4 * top.ratio_p - top.ratio_s;
    return controls;
}

void Modulator::set_code(int int_code, std::uint16_t frac)
{
    verilated->top.int_code = int_code;
    verilated->top.frac = frac;
    verilated->top.eval();
}

}

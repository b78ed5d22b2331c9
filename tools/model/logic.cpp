#include "model.hpp"

#include "Vpoptile_logic.h"
#include "verilated.h"

namespace model {

struct Logic::Model {
    VerilatedContext context;
    Vpoptile_logic top{&context};
};

Logic::Logic() : verilated(std::make_unique<Model>())
{
    auto& top = verilated->top;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_we = 0;
    top.vctrl_high = 0;
    top.vctrl_low = 0;
    top.rst_n = 1;
    top.eval();

    // Verilator starts every flop at zero, so a reset held from time zero makes no edge on the
    // synchronised resets. Both clocks run with reset released first, then reset is asserted.
    for (int i = 0; i < 3; ++i) {
        top.ref_clk = 1;
        top.clk_div = 1;
        top.eval();
        top.ref_clk = 0;
        top.clk_div = 0;
        top.eval();
    }
    top.rst_n = 0;
    top.eval();
}

Logic::~Logic()
{
    verilated->top.final();
}

void Logic::reference(bool level)
{
    verilated->top.ref_clk = level;
    verilated->top.eval();
}

void Logic::divider(bool level)
{
    verilated->top.clk_div = level;
    verilated->top.eval();
}

Controls Logic::controls() const
{
    const auto& top = verilated->top;
    Controls controls;
    controls.pll_en = top.pll_en;
    controls.div_en = top.div_en;
    controls.cp_en = top.cp_en;
    controls.force_mid = top.force_mid;
    controls.force_low = top.force_low;
    controls.force_high = top.force_high;
    controls.clk_en = top.clk_en;
    controls.band = top.band;
    controls.icp = top.icp;
    controls.ratio = 4 * top.ratio_p - top.ratio_s;
    return controls;
}

void Logic::window(bool high, bool low)
{
    verilated->top.vctrl_high = high;
    verilated->top.vctrl_low = low;
}

void Logic::reset(bool asserted)
{
    verilated->top.rst_n = !asserted;
    verilated->top.eval();
}

void Logic::set_write(int address, std::uint16_t value)
{
    auto& top = verilated->top;
    top.reg_addr = address;
    top.reg_wdata = value;
    top.reg_we = 1;
    top.eval();
}

void Logic::clear_write()
{
    verilated->top.reg_we = 0;
    verilated->top.eval();
}

std::uint16_t Logic::read(int address)
{
    auto& top = verilated->top;
    top.reg_addr = address;
    top.eval();
    return top.reg_rdata;
}

Status Logic::status() const
{
    const auto& top = verilated->top;
    return {bool(top.locked), bool(top.busy), bool(top.cal_fail), bool(top.lol)};
}

}

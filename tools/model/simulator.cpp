#include "model.hpp"

#include <cmath>

namespace model {

namespace {

constexpr long reset_cycles = 4;

}

Simulator::Simulator(const Parameters& parameters) : loop_(parameters, logic_)
{
    loop_.run_cycles(reset_cycles);
    logic_.reset(false);
    loop_.run_cycles(reset_cycles);
}

Simulator::~Simulator() = default;

void Simulator::write(int address, std::uint16_t value)
{
    logic_.set_write(address, value);
    bool taken = loop_.run_until([](const Loop&) { return true; }, 2);
    logic_.clear_write();
    if (!taken)
        throw Error("register write not taken: no reference edge");
}

std::uint16_t Simulator::read(int address)
{
    return logic_.read(address);
}

void Simulator::start(int int_code, std::uint16_t frac, std::uint16_t ctrl_bits)
{
    write(reg::int_code, std::uint16_t(int_code));
    write(reg::frac, frac);
    ctrl = reg::enable | ctrl_bits;
    write(reg::ctrl, ctrl);
}

void Simulator::hop(int int_code, std::uint16_t frac)
{
    write(reg::int_code, std::uint16_t(int_code));
    write(reg::frac, frac);
    write(reg::ctrl, ctrl | reg::hop);
}

}

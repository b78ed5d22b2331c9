#include "model.hpp"

#include <cmath>

namespace model {

PhaseErrors frac_step(const Parameters& parameters, const FracStep& step)
{
    if (step.end_time <= step.step_time || step.step_time < 0)
        throw Error("frac_step: the step must lie inside the run");

    double period = 1 / parameters.fref;
    double first_count_end = period + step.phase_error - parameters.divider_delay;
    if (first_count_end <= 0)
        throw Error("frac_step: the first divider edge would come before the run starts");

    // place the first divider edge, then trim the reference for the pump's effect before it
    FilterSegment idle(parameters, {step.c1, step.vctrl}, parameters.pump_leak, false);
    double cycles_left = ring_phase(parameters, step.band, idle, first_count_end);
    double shift = 0;
    for (int attempt = 0; attempt < 4; ++attempt) {
        Modulator modulator(step.band, step.icp, step.int_before, step.frac_before, false);
        Loop loop(parameters, modulator);
        loop.preset(step.c1, step.vctrl);
        loop.preset_divider(cycles_left);
        loop.shift_reference(shift);
        loop.run_until([](const Loop& running) { return !running.divider_edges().empty(); }, 4);
        if (loop.divider_edges().empty() || loop.reference_edges().empty())
            throw Error("frac_step: no first divider edge");
        double error = loop.divider_edges().front() - loop.reference_edges().front() - step.phase_error;
        if (std::fabs(error) < 1e-15)
            break;
        shift += error;
    }

    Modulator modulator(step.band, step.icp, step.int_before, step.frac_before, false);
    Loop loop(parameters, modulator);
    loop.preset(step.c1, step.vctrl);
    loop.preset_divider(cycles_left);
    loop.shift_reference(shift);
    loop.run_for(step.step_time);
    modulator.set_code(step.int_after, step.frac_after);
    loop.run_for(step.end_time - step.step_time);
    return measure::phase_error(loop.reference_edges(), loop.divider_edges(), step.end_time);
}

}

#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {

// clk_div stays high for about one prescaler output cycle
constexpr double divider_pulse_cycles = 4;

}

Loop::Loop(const Parameters& parameters, Digital& digital)
    : parameters_(parameters), digital(digital), period(1 / parameters.fref), state{parameters.vmid, parameters.vmid}
{
    controls_ = digital.controls();
    count_ratio = controls_.ratio;
    divider_running = controls_.pll_en && controls_.div_en;
}

void Loop::preset(double c1, double vctrl)
{
    state = {c1, vctrl};
}

void Loop::shift_reference(double seconds)
{
    reference_origin += seconds;
}

void Loop::preset_divider(double cycles_left)
{
    phase = count_ratio - cycles_left;
}

void Loop::stop_reference(double duration)
{
    stop_from = now;
    stop_until = now + duration;
}

void Loop::drop_divider_edges(int count)
{
    drop_count = count;
}

void Loop::limit_divider(double frequency)
{
    divider_limit = frequency;
}

void Loop::drift_ring(double scale)
{
    ring_scale = scale;
}

void Loop::stop_pump()
{
    pump_stopped = true;
}

void Loop::keep_edges(bool keep_them)
{
    keep = keep_them;
}

void Loop::clear_edges()
{
    reference_times.clear();
    divider_times.clear();
}

void Loop::on_reference_edge(std::function<void(const Loop&)> observer)
{
    observers.push_back(std::move(observer));
}

double Loop::ring_frequency_now() const
{
    return controls_.pll_en ? ring_scale * ring_frequency(parameters_, controls_.band, state.vctrl) : 0;
}

double Loop::frequency_c1() const
{
    return ring_scale * ring_frequency(parameters_, controls_.band, state.c1);
}

Probe Loop::probe() const
{
    return {now, state.vctrl, state.c1, ring_frequency_now(), frequency_c1(), controls_};
}

// the pump's current without its leakage: the DC current of the side that leads, then from the
// second edge to the reset the rest of the cycle's charge spread over the reset width
double Loop::pump_part() const
{
    if (!controls_.cp_en || !(up || down) || pump_stopped)
        return 0;
    if (up && down && !parameters_.pump_charge.empty())
        return overlap_current;
    PumpCurrent pump = pump_current(parameters_, controls_.icp);
    double scale = pump_scale(parameters_, controls_.band, state.vctrl);
    return scale * ((up ? pump.up : 0) - (down ? pump.down : 0));
}

double Loop::current() const
{
    double current = parameters_.pump_leak + pump_part();

    // the pump has no headroom beyond the rails
    if ((state.vctrl >= parameters_.vdd && current > 0) || (state.vctrl <= 0 && current < 0))
        current = 0;
    return current;
}

double Loop::reference_edge_time() const
{
    return reference_origin + next_half * period / 2;
}

void Loop::take_controls()
{
    Controls next = digital.controls();
    if (next.pll_en && (next.ratio < 12 || next.ratio > 31))
        throw Error("divider ratio " + std::to_string(next.ratio) + " outside 12 to 31 at " + std::to_string(now * 1e6) + " us");
    if (!next.cp_en) {
        up = down = false;
        reset_time = never;
    }
    // the divider starts its count afresh when released and drops an edge still in the retime
    // flop when held
    bool running = next.pll_en && next.div_en;
    if (running && !divider_running) {
        divider_running = true;
        counted_cycles += phase;
        phase = 0;
        count_ratio = next.ratio;
    }
    if (!running && divider_running) {
        divider_running = false;
        divider_rise = never;
    }
    controls_ = next;
}

void Loop::pfd_edge(bool reference_side)
{
    if (!controls_.cp_en)
        return;
    if (!up && !down) {
        first_edge = now;
        lead_charge = 0;
    }
    if (reference_side)
        up = true;
    else
        down = true;
    if (up && down && reset_time == never) {
        reset_time = now + parameters_.pfd_reset;
        double lag = reference_side ? first_edge - now : now - first_edge;
        overlap_current = (cycle_charge(parameters_, controls_.icp, controls_.band, state.vctrl, lag) - lead_charge) / parameters_.pfd_reset;
    }
}

Loop::Event Loop::step(double limit)
{
    double edge = reference_edge_time();
    double next = std::min({edge, reset_time, divider_rise, divider_fall, limit, now + period});
    double span = next - now;

    Force force{};
    if (controls_.force_mid)
        force = force_of(parameters_, controls_.force_low ? ForceSetting::low : controls_.force_high ? ForceSetting::high : ForceSetting::mid);
    FilterSegment segment(parameters_, state, current(), controls_.force_mid ? &force : nullptr);
    double pump_now = pump_part();
    Event event = Event::limit;
    if (next == edge)
        event = Event::reference;
    else if (next == reset_time)
        event = Event::reset;
    else if (next == divider_rise)
        event = Event::divider_rise;
    else if (next == divider_fall)
        event = Event::divider_fall;

    double cycles = 0;
    if (controls_.pll_en) {
        double left = count_ratio - phase;
        if (divider_running) {
            double crossing = ring_phase_crossing(parameters_, controls_.band, segment, left / ring_scale, span);
            if (crossing >= 0) {
                span = crossing;
                event = Event::count_end;
            }
        }
        cycles = event == Event::count_end ? left : ring_scale * ring_phase(parameters_, controls_.band, segment, span);
    }

    if (up != down)
        lead_charge += pump_now * span;
    state = segment.at(span);
    state.vctrl = std::clamp(state.vctrl, 0.0, parameters_.vdd);
    state.c1 = std::clamp(state.c1, 0.0, parameters_.vdd);
    now += span;
    phase += cycles;

    switch (event) {
    case Event::reference: {
        bool rising = next_half % 2 == 0;
        ++next_half;
        bool stopped = now >= stop_from && now < stop_until;
        if (rising) {
            skip_fall = stopped;
            if (stopped)
                break;
            pfd_edge(true);
            digital.window(controls_.pll_en && state.vctrl > parameters_.window_high,
                           controls_.pll_en && state.vctrl < parameters_.window_low);
            digital.reference(true);
            take_controls();
            ++reference_count;
            if (keep)
                reference_times.push_back(now);
            for (const auto& observer : observers)
                observer(*this);
        } else {
            if (skip_fall)
                break;
            digital.reference(false);
            take_controls();
        }
        break;
    }
    case Event::reset:
        up = down = false;
        reset_time = never;
        break;
    case Event::count_end: {
        counted_cycles += phase;
        phase = 0;
        bool dropped = false;
        if (drop_count > 0) {
            --drop_count;
            dropped = true;
        }
        if (divider_limit > 0 && ring_frequency_now() > divider_limit)
            dropped = true;
        if (!dropped)
            divider_rise = now + parameters_.divider_delay;
        count_ratio = controls_.ratio;
        break;
    }
    case Event::divider_rise:
        divider_rise = never;
        divider_fall = now + divider_pulse_cycles / std::max(ring_frequency_now(), 1e6);
        pfd_edge(false);
        if (keep)
            divider_times.push_back(now);
        digital.divider(true);
        take_controls();
        break;
    case Event::divider_fall:
        divider_fall = never;
        digital.divider(false);
        take_controls();
        break;
    case Event::limit:
        break;
    }
    return event;
}

void Loop::run_for(double duration)
{
    double limit = now + duration;
    while (now < limit)
        step(limit);
}

void Loop::run_cycles(long cycles)
{
    run_for(cycles * period);
}

bool Loop::run_until(const std::function<bool(const Loop&)>& condition, long most_cycles)
{
    double limit = now + most_cycles * period;
    while (now < limit) {
        long before = reference_count;
        step(limit);
        if (reference_count != before && condition(*this))
            return true;
    }
    return false;
}

}

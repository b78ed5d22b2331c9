#pragma once

#include "measure.hpp"
#include "spice.hpp"

#include <string>
#include <vector>

namespace noise {

using bench::Error;
using bench::Setting;

// single-sided density at ascending offsets
struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> density;
};

// lasting timing shift of the ring's edges per unit charge kicked into one node (s/C, positive
// late), against the kick's phase in the cycle (0 to 1 from a rising mid-swing crossing of n2)
struct Isf {
    std::string node;
    std::vector<double> phase;
    std::vector<double> shift;
};

// short-circuit noise current of one ring node at one phase of the cycle (A^2/Hz), split into
// the devices that conduct it. A device's current leaves its source node, the rail for the
// stages' pmos, and leaves nothing for a source on vss ("").
struct NodeNoise {
    std::string node;
    double phase = 0;
    std::vector<std::string> device;
    std::vector<Spectrum> current;
    std::vector<std::string> source;
};

struct Point {
    int band = 0;
    double vctrl = 0;
    int pump_code = 0;
};

struct Measurement {
    Point point;
    double carrier = 0;
    double period = 0;
    std::vector<Isf> isf;
    std::vector<NodeNoise> cycle;
    Spectrum ring;
    Spectrum pump;
    Spectrum pump_single;
    double pump_current = 0;
    Spectrum filter_r;
    Spectrum vctrl_referred;
    double cpu_seconds = 0;
};

// every ngspice run at the corner, one at a time
Measurement measure(const Setting& setting, const Point& point);

// noise_ lines for the model parameter file
std::string parameter_lines(const Measurement& measurement);

// kick k lands at kick_times[k]. Its shift is the change, across the kick, of the kicked run's
// rising edges against the unkicked run's, each read on the last edge before the next kick.
std::vector<double> kick_shifts(const std::vector<double>& free_edges, const std::vector<double>& kicked_edges,
                                const std::vector<double>& kick_times);

// the same from the n2 waveforms of the two runs, edges read at the unkicked run's mid-swing
// after settle
std::vector<double> waveform_shifts(const measure::Trace& free, const measure::Trace& kicked,
                                    const std::vector<double>& kick_times, double settle);

// phase of a time in the cycle of the unkicked run's rising edges, 0 to 1
double cycle_phase(const std::vector<double>& free_edges, double time);

// free-running phase noise S_phi (rad^2/Hz) at the offsets, from the isf of each node and the
// node's device noise at the same phases. A device acts through the isf of its node less that
// of its source node. White noise enters through the mean of isf^2 S, flicker noise through the
// squared mean of isf sqrt(S), device by device.
Spectrum ring_phase_noise(const std::vector<Isf>& isf, const std::vector<NodeNoise>& cycle, double carrier,
                          const std::vector<double>& offsets);

// ngspice noise1 vectors written by wrdata: frequency, then one density column a vector
std::vector<Spectrum> read_noise_columns(const std::string& path, std::size_t columns);

}

// Waveform measurements
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "spice/waveforms.h"

namespace spare {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Edge { Rise, Fall };

Edge opposite(Edge edge);
const char* edgeName(Edge edge);

// Thresholds as fractions of the supply, as the Liberty header gives them in percent
struct Thresholds {
    double input_rise = 0.5;
    double input_fall = 0.5;
    double output_rise = 0.5;
    double output_fall = 0.5;
    double slew_lower_rise = 0.2;
    double slew_upper_rise = 0.8;
    double slew_lower_fall = 0.2;
    double slew_upper_fall = 0.8;
    double slew_derate = 1.0;
};

struct EdgeTiming {
    double delay = 0;       // input threshold to output threshold
    double transition = 0;  // between slew thresholds, divided by the derate
};

// First time in [from, to] at which the trace passes level in the edge's direction,
// linearly interpolated between samples. Throws MeasureError when there is none.
double crossing(const Trace& trace, double level, Edge edge, double from, double to);

// Delay and transition of one output edge caused by one input edge inside [from, to].
// The output crossing is the first one in the window, which gives a negative delay when a slow
// input lets a fast cell switch early. Every crossing must lie in the window.
EdgeTiming measureEdge(const Trace& input, const Trace& output, Edge inputEdge, Edge outputEdge,
                       double vdd, const Thresholds& thresholds, double from, double to);

// Trapezoidal integral over [from, to], with the ends interpolated
double integrate(const Trace& trace, double from, double to);

// Value at a time, interpolated; throws outside the trace
double valueAt(const Trace& trace, double time);

// True when the trace lies within tolerance (volts) of rail over the last tenth of [from, to]
bool settled(const Trace& trace, double rail, double tolerance, double from, double to);

}  // namespace spare

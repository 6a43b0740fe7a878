// Waveform measurements

#include "measure/waveform.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace spare {

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// Traces run against simulator time in seconds; messages give nanoseconds
std::string window(double from, double to) { return "[" + number(from * 1e9) + ", " + number(to * 1e9) + "] ns"; }

void check(const Trace& trace) {
    if (trace.time.empty()) throw MeasureError("empty trace");
    if (trace.time.size() != trace.value.size())
        throw MeasureError("trace has " + std::to_string(trace.value.size()) + " values against " +
                           std::to_string(trace.time.size()) + " time points");
    for (size_t i = 0; i < trace.time.size(); ++i) {
        if (!std::isfinite(trace.time[i]) || !std::isfinite(trace.value[i]))
            throw MeasureError("trace sample " + std::to_string(i) + " is not a finite number");
        if (i > 0 && !(trace.time[i] > trace.time[i - 1]))
            throw MeasureError("trace time does not increase at sample " + std::to_string(i) + " (" +
                               number(trace.time[i] * 1e9) + " ns)");
    }
}

void checkWindow(double from, double to) {
    if (!std::isfinite(from) || !std::isfinite(to)) throw MeasureError("window bounds must be finite");
    if (from > to) throw MeasureError("window " + window(from, to) + " ends before it starts");
}

void checkInside(const Trace& trace, double from, double to) {
    if (from < trace.time.front() || to > trace.time.back())
        throw MeasureError("window " + window(from, to) + " is outside the trace " +
                           window(trace.time.front(), trace.time.back()));
}

// Interpolate within a validated trace; time lies inside it
double interpolate(const Trace& trace, double time) {
    auto found = std::lower_bound(trace.time.begin(), trace.time.end(), time);
    size_t upper = static_cast<size_t>(found - trace.time.begin());
    if (trace.time[upper] == time) return trace.value[upper];
    size_t lower = upper - 1;
    double fraction = (time - trace.time[lower]) / (trace.time[upper] - trace.time[lower]);
    return trace.value[lower] + fraction * (trace.value[upper] - trace.value[lower]);
}

double checkedFraction(double fraction, const char* name) {
    if (!std::isfinite(fraction) || fraction < 0 || fraction > 1)
        throw MeasureError(std::string("threshold ") + name + " is " + number(fraction) + ", not a fraction of the supply");
    return fraction;
}

}  // namespace

Edge opposite(Edge edge) { return edge == Edge::Rise ? Edge::Fall : Edge::Rise; }

const char* edgeName(Edge edge) { return edge == Edge::Rise ? "rise" : "fall"; }

double crossing(const Trace& trace, double level, Edge edge, double from, double to) {
    check(trace);
    checkWindow(from, to);
    if (!std::isfinite(level)) throw MeasureError("crossing level is not a finite number");

    // Scan the samples that bracket or straddle the window
    const auto& time = trace.time;
    const auto& value = trace.value;
    for (size_t i = 0; i + 1 < time.size() && time[i] <= to; ++i) {
        if (time[i + 1] < from) continue;
        bool crosses = edge == Edge::Rise ? value[i] < level && value[i + 1] >= level
                                          : value[i] > level && value[i + 1] <= level;
        if (!crosses) continue;
        double fraction = (level - value[i]) / (value[i + 1] - value[i]);
        double at = fraction >= 1 ? time[i + 1] : time[i] + fraction * (time[i + 1] - time[i]);
        if (at >= from && at <= to) return at;
    }
    throw MeasureError("no " + std::string(edgeName(edge)) + " crossing of " + number(level) + " V in " +
                       window(from, to));
}

EdgeTiming measureEdge(const Trace& input, const Trace& output, Edge inputEdge, Edge outputEdge, double vdd,
                       const Thresholds& thresholds, double from, double to) {
    if (!std::isfinite(vdd) || vdd <= 0) throw MeasureError("supply " + number(vdd) + " V must be positive");
    if (!std::isfinite(thresholds.slew_derate) || thresholds.slew_derate <= 0 || thresholds.slew_derate > 1)
        throw MeasureError("slew derate " + number(thresholds.slew_derate) + " is outside (0, 1]");
    bool rising = outputEdge == Edge::Rise;
    double inputLevel = inputEdge == Edge::Rise ? checkedFraction(thresholds.input_rise, "input_rise")
                                                : checkedFraction(thresholds.input_fall, "input_fall");
    double outputLevel = rising ? checkedFraction(thresholds.output_rise, "output_rise")
                                : checkedFraction(thresholds.output_fall, "output_fall");
    double lower = rising ? checkedFraction(thresholds.slew_lower_rise, "slew_lower_rise")
                          : checkedFraction(thresholds.slew_lower_fall, "slew_lower_fall");
    double upper = rising ? checkedFraction(thresholds.slew_upper_rise, "slew_upper_rise")
                          : checkedFraction(thresholds.slew_upper_fall, "slew_upper_fall");
    if (!(lower < upper))
        throw MeasureError("slew thresholds of the " + std::string(edgeName(outputEdge)) + " edge are not ordered");

    // Measure the delay between threshold crossings
    double inputAt = crossing(input, inputLevel * vdd, inputEdge, from, to);
    // Take the first output crossing in the window even when it precedes the input crossing.
    // A fast cell driven by a slow input switches early, and its delay is then negative.
    double outputAt = crossing(output, outputLevel * vdd, outputEdge, from, to);

    // Measure the transition in the order the edge passes the slew thresholds
    double first = crossing(output, (rising ? lower : upper) * vdd, outputEdge, from, to);
    double second = crossing(output, (rising ? upper : lower) * vdd, outputEdge, first, to);

    // Liberty transitions are the threshold time divided by the derate, as OpenSTA reads them
    EdgeTiming timing;
    timing.delay = outputAt - inputAt;
    timing.transition = std::fabs(second - first) / thresholds.slew_derate;
    return timing;
}

double integrate(const Trace& trace, double from, double to) {
    check(trace);
    checkWindow(from, to);
    checkInside(trace, from, to);
    if (from == to) return 0;

    // Sum trapezoids over the inner samples and the interpolated ends
    double previousTime = from;
    double previousValue = interpolate(trace, from);
    double sum = 0;
    for (size_t i = 0; i < trace.time.size(); ++i) {
        if (trace.time[i] <= from) continue;
        if (trace.time[i] >= to) break;
        sum += 0.5 * (previousValue + trace.value[i]) * (trace.time[i] - previousTime);
        previousTime = trace.time[i];
        previousValue = trace.value[i];
    }
    sum += 0.5 * (previousValue + interpolate(trace, to)) * (to - previousTime);
    return sum;
}

double valueAt(const Trace& trace, double time) {
    check(trace);
    if (!std::isfinite(time)) throw MeasureError("time is not a finite number");
    checkInside(trace, time, time);
    return interpolate(trace, time);
}

bool settled(const Trace& trace, double rail, double tolerance, double from, double to) {
    check(trace);
    checkWindow(from, to);
    if (!(from < to)) throw MeasureError("window " + window(from, to) + " is empty");
    if (!std::isfinite(rail) || !std::isfinite(tolerance) || tolerance < 0)
        throw MeasureError("rail and tolerance must be finite, the tolerance not negative");
    checkInside(trace, from, to);

    // Check the last tenth of the window, ends interpolated
    double start = to - (to - from) / 10;
    auto near = [&](double value) { return std::fabs(value - rail) <= tolerance; };
    if (!near(interpolate(trace, start)) || !near(interpolate(trace, to))) return false;
    for (size_t i = 0; i < trace.time.size(); ++i) {
        if (trace.time[i] > start && trace.time[i] < to && !near(trace.value[i])) return false;
    }
    return true;
}

}  // namespace spare

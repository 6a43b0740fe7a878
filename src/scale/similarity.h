// Similarity scaling between anchor supplies
#pragma once

#include <stdexcept>
#include <vector>

#include "measure/stimulus.h"
#include "measure/table.h"

namespace spare {

class ScaleError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One anchor's estimate of a delay or transition entry at the scaled supply. ratio is g_arc(V_anchor) over
// g_arc(V_scaled): the anchor's own table is read at slew·ratio and the same load, and the value divided by
// ratio. Throws ScaleError naming the point and the axis's end when slew·ratio lies outside the slew axis.
double similarityEntry(const std::vector<double>& slews, const std::vector<double>& loads, const Matrix& table,
                       double slew, double load, double ratio);

// The same for a setup or hold table, both transitions rescaled
double similarityConstraint(const std::vector<double>& related, const std::vector<double>& constrained,
                            const Matrix& table, double relatedSlew, double constrainedSlew, double ratio);

// The same for a table over one slew axis, such as a pulse width
double similarityWidth(const std::vector<double>& slews, const std::vector<double>& widths, double slew, double ratio);

// One anchor's estimate of a recorded input edge at the scaled supply: its own edge at slew·ratio, the
// times divided by ratio, so that the slew thresholds stay slew apart. ratio is g of the driver's arc at
// the anchor over g at the scaled supply. Throws ScaleError when slew·ratio lies outside the record's slews.
std::vector<double> similarityEdge(const DriverWaveform& waveform, double slew, double ratio);

// Two anchors' estimates joined linearly in ln g (delays and transitions, which are positive) or in g
// (constraints, which can be negative). The anchors may come in either order. Throws ScaleError when the
// target lies outside the anchors' g, or when g does not change between them (relative change under 1e-9).
double joinInLogG(double estimateA, double estimateB, double gA, double gB, double gTarget);
double joinInG(double estimateA, double estimateB, double gA, double gB, double gTarget);

// A pulse width is never narrower than its own ramps: the larger of the full ramp's duration and the
// scaled intrinsic width, both in ns
double pulseWidthFloor(double rampDuration, double intrinsicWidth);

}  // namespace spare

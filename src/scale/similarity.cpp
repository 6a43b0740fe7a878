// Similarity scaling between anchor supplies

#include "scale/similarity.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <utility>

namespace spare {

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void checkRatio(double ratio) {
    if (!std::isfinite(ratio) || !(ratio > 0))
        throw ScaleError("similarity ratio " + number(ratio) + " is not a finite positive number");
}

// Rescale a transition inside its axis
double rescaled(const std::vector<double>& axis, const std::string& name, double slew, double ratio) {
    if (axis.empty()) throw ScaleError("the " + name + " axis is empty");
    if (!std::isfinite(slew)) throw ScaleError(name + " " + number(slew) + " is not finite");
    double scaled = slew * ratio;
    std::string point = "lookup at " + number(scaled) + " ns (" + number(slew) + " ns × " + number(ratio) + ")";
    if (scaled > axis.back())
        throw ScaleError(point + " lies past the last " + name + ", " + number(axis.back()) + " ns");
    if (scaled < axis.front())
        throw ScaleError(point + " lies before the first " + name + ", " + number(axis.front()) + " ns");
    return scaled;
}

// Read a grid point's entry as it stands rather than through the bilinear sum, which can miss it by a
// rounding; a scaled supply equal to its anchor then copies the anchor's table.
double lookup(const std::vector<double>& index_1, const std::vector<double>& index_2, const Matrix& table,
              double x1, double x2) {
    double value = bilinear(index_1, index_2, table, x1, x2);
    auto row = std::find(index_1.begin(), index_1.end(), x1);
    auto column = std::find(index_2.begin(), index_2.end(), x2);
    if (row != index_1.end() && column != index_2.end())
        return table[row - index_1.begin()][column - index_2.begin()];
    return value;
}

// Join two anchors' estimates in g or ln g
double joined(double estimateA, double estimateB, double gA, double gB, double gTarget, bool logarithmic) {
    for (double value : {estimateA, estimateB, gA, gB, gTarget}) {
        if (!std::isfinite(value)) throw ScaleError("an anchor's estimate or g is not finite");
    }
    if (logarithmic && !(gA > 0 && gB > 0 && gTarget > 0))
        throw ScaleError("g of " + number(gA) + ", " + number(gB) + " and " + number(gTarget) +
                         " cannot be joined in ln g");
    if (std::fabs(gB - gA) <= 1e-9 * std::max(std::fabs(gA), std::fabs(gB)))
        throw ScaleError("g does not change between the anchors, " + number(gA) + " and " + number(gB));

    // Order the anchors by g
    if (gB < gA) {
        std::swap(estimateA, estimateB);
        std::swap(gA, gB);
    }
    if (gTarget < gA || gTarget > gB)
        throw ScaleError("g of " + number(gTarget) + " lies outside the anchors, " + number(gA) + " to " +
                         number(gB));

    // Weigh in the chosen axis
    double share = logarithmic ? (std::log(gTarget) - std::log(gA)) / (std::log(gB) - std::log(gA))
                               : (gTarget - gA) / (gB - gA);
    return (1 - share) * estimateA + share * estimateB;
}

}  // namespace

double similarityEntry(const std::vector<double>& slews, const std::vector<double>& loads, const Matrix& table,
                       double slew, double load, double ratio) {
    checkRatio(ratio);
    double scaled = rescaled(slews, "slew", slew, ratio);
    if (loads.empty()) throw ScaleError("the load axis is empty");
    if (!(load >= loads.front() && load <= loads.back()))
        throw ScaleError("load " + number(load) + " pF lies outside the loads, " + number(loads.front()) + " to " +
                         number(loads.back()) + " pF");
    return lookup(slews, loads, table, scaled, load) / ratio;
}

double similarityConstraint(const std::vector<double>& related, const std::vector<double>& constrained,
                            const Matrix& table, double relatedSlew, double constrainedSlew, double ratio) {
    checkRatio(ratio);
    double relatedScaled = rescaled(related, "related slew", relatedSlew, ratio);
    double constrainedScaled = rescaled(constrained, "constrained slew", constrainedSlew, ratio);
    return lookup(related, constrained, table, relatedScaled, constrainedScaled) / ratio;
}

double similarityWidth(const std::vector<double>& slews, const std::vector<double>& widths, double slew, double ratio) {
    checkRatio(ratio);
    double scaled = rescaled(slews, "slew", slew, ratio);

    // Look up as a table of one column
    Matrix column;
    for (double width : widths) column.push_back({width});
    return lookup(slews, {0.0}, column, scaled, 0.0) / ratio;
}

std::vector<double> similarityEdge(const DriverWaveform& waveform, double slew, double ratio) {
    checkRatio(ratio);
    double scaled = rescaled(waveform.slews, "slew", slew, ratio);
    std::vector<double> times;
    try {
        for (const auto& [time, share] : waveform.shape(scaled)) times.push_back(time / ratio);
    } catch (const MeasureError& error) {
        throw ScaleError(std::string("recorded edge: ") + error.what());
    }
    return times;
}

double joinInLogG(double estimateA, double estimateB, double gA, double gB, double gTarget) {
    return joined(estimateA, estimateB, gA, gB, gTarget, true);
}

double joinInG(double estimateA, double estimateB, double gA, double gB, double gTarget) {
    return joined(estimateA, estimateB, gA, gB, gTarget, false);
}

double pulseWidthFloor(double rampDuration, double intrinsicWidth) {
    if (!std::isfinite(rampDuration) || !std::isfinite(intrinsicWidth))
        throw ScaleError("ramp duration " + number(rampDuration) + " ns or intrinsic width " +
                         number(intrinsicWidth) + " ns is not finite");
    return std::max(rampDuration, intrinsicWidth);
}

}  // namespace spare

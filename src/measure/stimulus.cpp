// Input stimulus from the driver waveform

#include "measure/stimulus.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "spice/deck.h"

namespace spare {

namespace {

bool increasing(const std::vector<double>& values) {
    for (size_t i = 0; i < values.size(); ++i) {
        if (!std::isfinite(values[i])) return false;
        if (i > 0 && !(values[i] > values[i - 1])) return false;
    }
    return true;
}

void checkTable(const DriverWaveform& waveform) {
    if (waveform.slews.size() < 2)
        throw MeasureError("driver waveform has " + std::to_string(waveform.slews.size()) +
                           " slew rows; interpolation needs at least 2");
    if (!increasing(waveform.slews) || waveform.slews.front() <= 0)
        throw MeasureError("driver waveform slews must be positive and increasing");
    if (waveform.voltages.size() < 2 || !increasing(waveform.voltages) || waveform.voltages.front() != 0 ||
        waveform.voltages.back() != 1)
        throw MeasureError("driver waveform voltages must increase from 0 to 1");
    if (waveform.times.size() != waveform.slews.size())
        throw MeasureError("driver waveform has " + std::to_string(waveform.times.size()) + " rows for " +
                           std::to_string(waveform.slews.size()) + " slews");
    for (size_t row = 0; row < waveform.times.size(); ++row) {
        if (waveform.times[row].size() != waveform.voltages.size())
            throw MeasureError("driver waveform row " + std::to_string(row + 1) + " has " +
                               std::to_string(waveform.times[row].size()) + " times for " +
                               std::to_string(waveform.voltages.size()) + " voltages");
        if (!increasing(waveform.times[row]))
            throw MeasureError("driver waveform row " + std::to_string(row + 1) + " times do not increase");
    }
}

}  // namespace

std::vector<std::pair<double, double>> DriverWaveform::shape(double slew) const {
    checkTable(*this);
    if (!std::isfinite(slew) || slew <= 0) throw MeasureError("input slew " + deckNumber(slew) + " must be positive");

    // Pick the bracketing rows, or the end pair outside the table
    size_t last = slews.size() - 1;
    size_t row = 0;
    while (row + 1 < last && slews[row + 1] <= slew) ++row;
    std::vector<double> offsets;
    if (slew == slews[row + 1]) {
        offsets = times[row + 1];
    } else {
        double fraction = (slew - slews[row]) / (slews[row + 1] - slews[row]);
        for (size_t i = 0; i < voltages.size(); ++i)
            offsets.push_back(times[row][i] + fraction * (times[row + 1][i] - times[row][i]));
    }

    // Shift the ramp to start at offset 0
    std::vector<std::pair<double, double>> points;
    for (size_t i = 0; i < voltages.size(); ++i) {
        double offset = offsets[i] - offsets.front();
        if (i > 0 && !(offset > points.back().first))
            throw MeasureError("driver waveform at slew " + deckNumber(slew) + " does not advance at voltage " +
                               deckNumber(voltages[i]));
        points.emplace_back(offset, voltages[i]);
    }
    return points;
}

double DriverWaveform::duration(double slew) const { return shape(slew).back().first; }

DriverWaveform straightRamp(double lower, double upper) {
    if (!std::isfinite(lower) || !std::isfinite(upper) || lower < 0 || upper > 1 || !(lower < upper))
        throw MeasureError("slew thresholds " + deckNumber(lower) + " and " + deckNumber(upper) +
                           " must satisfy 0 <= lower < upper <= 1");
    DriverWaveform waveform;
    waveform.slews = {1, 2};
    waveform.voltages = {0, 1};
    waveform.times = {{0, 1 / (upper - lower)}, {0, 2 / (upper - lower)}};
    return waveform;
}

std::vector<std::pair<double, double>> edge(const DriverWaveform& waveform, double slew, double vdd, bool rising,
                                            double at) {
    if (!std::isfinite(vdd) || vdd <= 0) throw MeasureError("supply " + deckNumber(vdd) + " V must be positive");
    if (!std::isfinite(at) || at <= 0) throw MeasureError("edge at " + deckNumber(at) + " must be finite and after 0");

    // Hold the starting level, then follow the ramp
    auto level = [&](double share) { return rising ? vdd * share : vdd * (1 - share); };
    std::vector<std::pair<double, double>> points = {{0, level(0)}};
    for (const auto& [offset, share] : waveform.shape(slew)) points.emplace_back(at + offset, level(share));

    // Offsets far below the edge time can vanish in the sum
    for (size_t i = 1; i < points.size(); ++i) {
        if (!(points[i].first > points[i - 1].first))
            throw MeasureError("edge times do not increase at " + deckNumber(points[i].first));
    }
    return points;
}

std::string pwlVector(const std::vector<std::pair<double, double>>& points) {
    if (points.empty()) throw MeasureError("a piecewise-linear source needs points");
    std::string text = "[";
    double previous = 0;
    for (size_t i = 0; i < points.size(); ++i) {
        const auto& [time, volts] = points[i];
        if (!std::isfinite(time) || !std::isfinite(volts))
            throw MeasureError("piecewise-linear point " + std::to_string(i) + " is not a finite number");

        // Check the times as written: close points can round to the same text
        std::string written = deckNumber(time);
        double parsed = std::strtod(written.c_str(), nullptr);
        if (i > 0 && !(parsed > previous))
            throw MeasureError("piecewise-linear times do not increase at point " + std::to_string(i) + " (" +
                               written + ")");
        previous = parsed;
        text += " " + written + " " + deckNumber(volts);
    }
    return text + " ]";
}

}  // namespace spare

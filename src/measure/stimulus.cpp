// Input stimulus from the driver waveform

#include "measure/stimulus.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <optional>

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
    if (bounded && (slew < slews.front() * (1 - 1e-9) || slew > slews.back() * (1 + 1e-9)))
        throw MeasureError("input slew " + deckNumber(slew) + " ns lies outside the recorded edges, " +
                           deckNumber(slews.front()) + " to " + deckNumber(slews.back()) + " ns");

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

Stimulus sameEdges(const DriverWaveform& waveform) { return {waveform, waveform}; }

double timeTo(const DriverWaveform& waveform, double slew, double share) {
    if (!(share > 0 && share <= 1)) throw MeasureError("share " + deckNumber(share) + " of the swing lies outside (0, 1]");
    auto points = waveform.shape(slew);
    for (size_t i = 1; i < points.size(); ++i) {
        if (points[i].second >= share) {
            double fraction = (share - points[i - 1].second) / (points[i].second - points[i - 1].second);
            return points[i - 1].first + fraction * (points[i].first - points[i - 1].first);
        }
    }
    throw MeasureError("driver waveform never reaches " + deckNumber(100 * share) + "% of the swing");
}

double halfTime(const DriverWaveform& waveform, double slew) { return timeTo(waveform, slew, 0.5); }

double narrowestPulse(const Stimulus& stimulus, double slew) {
    return stimulus.rise.duration(slew) - halfTime(stimulus.rise, slew) + halfTime(stimulus.fall, slew);
}

std::vector<double> recordLevels() {
    return {0,    0.01, 0.02, 0.05, 0.1,  0.15, 0.2,  0.25, 0.3,  0.35, 0.4,  0.45, 0.5,
            0.55, 0.6,  0.65, 0.7,  0.75, 0.8,  0.85, 0.9,  0.95, 0.98, 0.99, 1};
}

std::pair<double, double> slewShares(const Thresholds& thresholds, bool rising) {
    if (rising) return {thresholds.slew_lower_rise, thresholds.slew_upper_rise};
    return {1 - thresholds.slew_upper_fall, 1 - thresholds.slew_lower_fall};
}

std::vector<double> recordedTimes(const Trace& trace, double vdd, bool rising, const std::vector<double>& levels,
                                  double from, double to) {
    if (trace.time.size() != trace.value.size() || trace.time.size() < 2)
        throw MeasureError("a recorded edge needs a trace of two samples or more");
    if (!(vdd > 0)) throw MeasureError("supply " + deckNumber(vdd) + " V must be positive");
    if (levels.size() < 2 || levels.front() != 0 || levels.back() != 1 || !increasing(levels))
        throw MeasureError("recorded levels must increase from 0 to 1");
    double start = valueAt(trace, from), end = valueAt(trace, to);
    if (!(rising ? end - start > 0.5 * vdd : start - end > 0.5 * vdd))
        throw MeasureError("recorded " + std::string(rising ? "rising" : "falling") + " edge swings from " +
                           deckNumber(start) + " V to " + deckNumber(end) + " V, less than half the supply");
    auto share = [&](size_t i) { return (trace.value[i] - start) / (end - start); };

    // Take each level where the edge last passes it upward, so that it stays past it from then on
    std::vector<double> times;
    for (double level : levels) {
        double at = std::clamp(level, 0.001, 0.999);
        std::optional<double> last;
        bool past = false;
        for (size_t i = 0; i + 1 < trace.time.size(); ++i) {
            if (trace.time[i + 1] < from || trace.time[i] > to) continue;
            double a = share(i), b = share(i + 1);
            if (a < at && b >= at) last = trace.time[i] + (trace.time[i + 1] - trace.time[i]) * (at - a) / (b - a);
            past = b >= at;
        }
        if (!last || !past)
            throw MeasureError("recorded " + std::string(rising ? "rising" : "falling") + " edge does not pass " +
                               deckNumber(100 * at) + "% of its swing for good within the window");
        times.push_back(*last);
    }
    if (!increasing(times)) throw MeasureError("recorded edge times do not increase");
    return times;
}

size_t levelIndex(const std::vector<double>& levels, double share) {
    for (size_t i = 0; i < levels.size(); ++i)
        if (std::fabs(levels[i] - share) < 1e-12) return i;
    throw MeasureError("slew share " + deckNumber(share) + " is not a recorded level");
}

std::vector<double> normalizedTimes(const std::vector<double>& times, const std::vector<double>& levels,
                                    std::pair<double, double> shares, double slew) {
    if (times.size() != levels.size() || !increasing(times))
        throw MeasureError("recorded edge needs one increasing time a level");
    if (!(slew > 0)) throw MeasureError("slew " + deckNumber(slew) + " must be positive");
    double span = times[levelIndex(levels, shares.second)] - times[levelIndex(levels, shares.first)];
    std::vector<double> scaled;
    for (double time : times) scaled.push_back((time - times.front()) * slew / span);
    return scaled;
}

double swingCapacitance(const Trace& current, double vdd, double from, double to) {
    if (!(vdd > 0)) throw MeasureError("supply " + deckNumber(vdd) + " V must be positive");
    return std::fabs(integrate(current, from, to)) / vdd;
}

double thresholdCapacitance(const Trace& input, const Trace& current, double vdd, bool rising,
                            std::pair<double, double> shares, double from, double to) {
    if (!(vdd > 0)) throw MeasureError("supply " + deckNumber(vdd) + " V must be positive");
    if (!(shares.first < shares.second)) throw MeasureError("slew shares must increase");
    Edge edge = rising ? Edge::Rise : Edge::Fall;
    auto level = [&](double share) { return rising ? vdd * share : vdd * (1 - share); };
    double first = crossing(input, level(shares.first), edge, from, to);
    double second = crossing(input, level(shares.second), edge, first, to);
    return std::fabs(integrate(current, first, second)) / ((shares.second - shares.first) * vdd);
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

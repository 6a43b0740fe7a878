// Input stimulus from the driver waveform
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "measure/waveform.h"

namespace spare {

// normalized_driver_waveform: times[slew][voltage] for normalized voltages from 0 to 1
struct DriverWaveform {
    std::vector<double> slews;
    std::vector<double> voltages;
    std::vector<std::vector<double>> times;
    bool bounded = false;  // a recorded edge, which holds no slew outside its rows

    // A ramp of the given slew as (time offset, normalized voltage) pairs, starting at 0.
    // Times are linear in slew between rows and extrapolated linearly past either end, but for a bounded
    // table, which throws there.
    // Times share the table's unit. Throws MeasureError on a malformed table or a ramp that does not advance.
    std::vector<std::pair<double, double>> shape(double slew) const;

    // Time the full swing takes at this slew
    double duration(double slew) const;
};

// A straight ramp whose full swing takes slew / (upper - lower)
DriverWaveform straightRamp(double lower, double upper);

// The input edges of one pin: each waveform's voltages are shares of the swing, so a falling edge
// lies at vdd · (1 - share)
struct Stimulus {
    DriverWaveform rise, fall;
    const DriverWaveform& of(bool rising) const { return rising ? rise : fall; }
};

// Both edges as one waveform, such as the header's ramp
Stimulus sameEdges(const DriverWaveform& waveform);

// Time (ns) from an edge's start to the given share of its swing, and to its 50% point
double timeTo(const DriverWaveform& waveform, double slew, double share);
double halfTime(const DriverWaveform& waveform, double slew);

// The narrowest high pulse of a pin (ns between its 50% points): the falling edge starts where the rising one ends
double narrowestPulse(const Stimulus& stimulus, double slew);

// Shares of the swing at which an edge is recorded, the slew thresholds among them
std::vector<double> recordLevels();

// Shares of the swing between which an edge's slew is taken: rising from the lower to the upper
// threshold, falling from the upper to the lower one
std::pair<double, double> slewShares(const Thresholds& thresholds, bool rising);

// Times (s) from which a recorded edge stays past each share of its swing, for the shares of levels. The
// swing runs from the trace's value at from to its value at to, so that a rail held a little off by
// leakage does not leave the last level unreached. The first level is taken as the edge leaving its
// start by 0.1% of the swing and the last as it coming within 0.1% of its end, so a kick past the starting
// rail before the edge, and ringing, leave the times increasing. Throws MeasureError when the trace does
// not swing in the edge's direction or does not pass every level.
std::vector<double> recordedTimes(const Trace& trace, double vdd, bool rising, const std::vector<double>& levels,
                                  double from, double to);

// Index of a share among the recorded levels; throws when it is not one of them
size_t levelIndex(const std::vector<double>& levels, double share);

// Recorded times shifted to start at 0 and scaled so that the slew shares lie slew apart; throws when
// the shares are not among levels or the times do not increase
std::vector<double> normalizedTimes(const std::vector<double>& times, const std::vector<double>& levels,
                                    std::pair<double, double> shares, double slew);

// Charge (C) into a pin while its input edge passes between the slew shares, over the swing between
// them (F): the capacitance the driver's tables see between the same thresholds. The current is the
// source's branch current, which flows out of the pin, so its sign is turned.
double thresholdCapacitance(const Trace& input, const Trace& current, double vdd, bool rising,
                            std::pair<double, double> shares, double from, double to);

// Charge (C) into a pin over its whole edge, [from, to], over the supply (F)
double swingCapacitance(const Trace& current, double vdd, double from, double to);

// Piecewise-linear points (time, volts) of an input held at one rail from time 0 until one edge,
// shaped by shape(slew), starts at at; the last point holds the other rail
std::vector<std::pair<double, double>> edge(const DriverWaveform& waveform, double slew, double vdd, bool rising,
                                            double at);

// The pairs as an ngspice vector "[ t0 v0 t1 v1 ... ]" with %.9g values
std::string pwlVector(const std::vector<std::pair<double, double>>& points);

}  // namespace spare

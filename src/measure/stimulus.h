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

    // A ramp of the given slew as (time offset, normalized voltage) pairs, starting at 0.
    // Times are linear in slew between rows and extrapolated linearly past either end.
    // Times share the table's unit. Throws MeasureError on a malformed table or a ramp that does not advance.
    std::vector<std::pair<double, double>> shape(double slew) const;

    // Time the full swing takes at this slew
    double duration(double slew) const;
};

// A straight ramp whose full swing takes slew / (upper - lower)
DriverWaveform straightRamp(double lower, double upper);

// Piecewise-linear points (time, volts) of an input held at one rail from time 0 until one edge,
// shaped by shape(slew), starts at at; the last point holds the other rail
std::vector<std::pair<double, double>> edge(const DriverWaveform& waveform, double slew, double vdd, bool rising,
                                            double at);

// The pairs as an ngspice vector "[ t0 v0 t1 v1 ... ]" with %.9g values
std::string pwlVector(const std::vector<std::pair<double, double>>& points);

}  // namespace spare

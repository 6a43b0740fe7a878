// Accuracy bounds
#pragma once

#include <string>

namespace spare {

// A figure meets its bound within relative or absolute, whichever is larger
struct Bound {
    double relative = 0;  // fraction
    double absolute = 0;  // in the figure's unit

    double allowed(double reference) const;
    bool holds(double value, double reference) const;
};

struct AccuracyBounds {
    Bound unseenPoints;  // ns
    Bound leakage;       // A
    Bound deviceFit;     // relative only
    Bound timedPaths;    // relative only
};

// spec/accuracy.toml; errors name the file and line
AccuracyBounds readAccuracy(const std::string& path);

}  // namespace spare

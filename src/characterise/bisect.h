// Bisection of a pass/fail boundary
#pragma once

#include <functional>
#include <string>

namespace spare {

struct BisectSettings {
    double resolution = 1e-3;  // ns, the step under which the search ends
    int steps = 16;            // at most
};

struct BisectResult {
    double value = 0;  // ns, the last passing offset
    double failing = 0;  // ns, the first failing offset next to it
    int steps = 0;      // trials after the two bracket ends
};

// Finds where passes() turns from true to false between safe, where it must hold, and unsafe, where it
// must not. Both ends are tried first, and a bracket that does not hold fails with what was seen. A
// bracket wider than the steps allowed can narrow to the resolution fails before any trial. Returns the
// passing side of the last interval, so the value errs toward the safe end by less than the resolution.
BisectResult bisect(const std::function<bool(double)>& passes, double safe, double unsafe,
                    const BisectSettings& settings, const std::string& what);

}  // namespace spare

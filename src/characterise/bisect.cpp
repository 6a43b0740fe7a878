// Bisection of a pass/fail boundary

#include "characterise/bisect.h"

#include <cmath>
#include <cstdio>

#include "measure/waveform.h"

namespace spare {

BisectResult bisect(const std::function<bool(double)>& passes, double safe, double unsafe,
                    const BisectSettings& settings, const std::string& what) {
    char text[240];
    if (!std::isfinite(safe) || !std::isfinite(unsafe) || safe == unsafe) {
        std::snprintf(text, sizeof text, "%s: bracket %.6g to %.6g ns is empty", what.c_str(), safe, unsafe);
        throw MeasureError(text);
    }
    if (!(settings.resolution > 0) || settings.steps < 1) throw MeasureError(what + ": bisection needs a resolution and steps");

    // Check the width first: each step halves the interval
    double width = std::fabs(unsafe - safe);
    if (width / std::ldexp(1.0, settings.steps) >= settings.resolution) {
        std::snprintf(text, sizeof text, "%s: bracket %.6g to %.6g ns needs more than %d steps to reach %.3g ns",
                      what.c_str(), safe, unsafe, settings.steps, settings.resolution);
        throw MeasureError(text);
    }

    // Check both ends
    bool safePasses = passes(safe);
    bool unsafePasses = passes(unsafe);
    if (!safePasses || unsafePasses) {
        std::snprintf(text, sizeof text, "%s: bracket does not hold, %s at %.6g ns and %s at %.6g ns", what.c_str(),
                      safePasses ? "passes" : "fails", safe, unsafePasses ? "passes" : "fails", unsafe);
        throw MeasureError(text);
    }

    // Halve until the step is under the resolution
    BisectResult result{safe, unsafe, 0};
    while (std::fabs(result.failing - result.value) >= settings.resolution) {
        double middle = 0.5 * (result.value + result.failing);
        ++result.steps;
        if (passes(middle)) result.value = middle;
        else result.failing = middle;
    }
    return result;
}

}  // namespace spare

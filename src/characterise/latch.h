// Latch constraint bench
#pragma once

#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/bench.h"
#include "characterise/job.h"

namespace spare {

// Time steps of a latch run over [0, stop] ns. The race up to fineUntil keeps the step limit of the window
// over twice settings.points, held there by breakpoints a few such steps apart, while the settling tail
// past it runs at the window over settings.latchTailPoints. A race that reaches the end of the window, or
// needs more breakpoints than the sources hold, keeps the fine limit over the whole run.
struct LatchSteps {
    double limit = 0;  // ns
    std::vector<double> breakpoints;
};
LatchSteps latchSteps(const BenchSettings& settings, double stop, double fineUntil);

// The setup or hold of the job's data edge against the enable's falling edge, by bisection of the data
// edge's offset (ns, positive toward the safe side). Setup passes when Q settles at the new data within
// 110% of its delay with early data; hold passes when Q never crosses its threshold toward the new data
// and ends at the stored value.
nlohmann::json runConstraintJob(const nlohmann::json& job, JobContext& context);

// The least width of a high pulse on the latch's enable after which Q holds the job's data level, with the
// latch storing the other level before it through the deck's .nodeset, by bisection between a pulse long
// enough and one whose two ramps touch. A latch that already stores after the touching pulse gives that
// width, the narrowest the ramps allow.
nlohmann::json runPulseJob(const nlohmann::json& job, JobContext& context);

// The width a library writes from the pulse jobs of data low and data high: the wider. Throws when the
// outputs are not of those levels, in that order, or a width is not a positive number.
double widerPulse(const nlohmann::json& low, const nlohmann::json& high);

}  // namespace spare

// Leakage bench
#pragma once

#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/job.h"

namespace spare {

// The leakage states of the cell at two gmin values, the outputs checked at their levels. A latch state
// with the enable low is run on a deck whose .nodeset steers the latch into its stored value, one job for
// each value ("stored" in the job), because the latch is bistable there; the other states run on the
// plain deck.
nlohmann::json runLeakageJob(const nlohmann::json& job, JobContext& context);

// Supply power (W) of one state's operating point on the context's deck, after checking that each output
// sits at its level; throws MeasureError naming the state when a latch holds the other value
double statePower(JobContext& context, const std::map<std::string, bool>& levels, double gmin, const std::string& when);

// The leakage jobs a cell needs: the plain deck (no value), and a deck for each stored value in use
std::vector<std::optional<bool>> leakageVariants(const CellDescription& cell);

}  // namespace spare

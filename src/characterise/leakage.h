// Leakage bench
#pragma once

#include <nlohmann/json.hpp>

#include "characterise/job.h"

namespace spare {

// Every leakage state of the cell at two gmin values, the outputs checked at their levels
nlohmann::json runLeakageJob(const nlohmann::json& job, JobContext& context);

}  // namespace spare

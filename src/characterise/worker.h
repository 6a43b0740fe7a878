// Worker
#pragma once

#include <ostream>
#include <string>

#include <nlohmann/json.hpp>

#include "spice/worker_session.h"

namespace spare {

// A job file and the worker that runs it: one job file, or (serve) one a line on stdin with its status a
// line on descriptor 3, every job in one session
nlohmann::json runJob(const nlohmann::json& job, std::ostream& progress, WorkerSession& session);
int workerMain(const std::string& jobFile, const std::string& folder, bool serve);

}  // namespace spare

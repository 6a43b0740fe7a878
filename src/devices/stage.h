// Device stage
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/worker_session.h"

#include "devices/fit.h"
#include "plan/plan.h"
#include "spice/kit.h"

namespace spare {

// Fixed settings of the DC runs
struct DeviceBenchSettings {
    double step = 0.005;          // V of V_GS between sweep points
    double sweepMargin = 0.1;     // V the sweep runs past the EKV window
    double gmin = 1e-15;          // junction floor well under the channel current
    double gminCheck = 1e-18;     // second run of every sweep and leakage point
    double gminTolerance = 0.01;  // relative
    double gminFloor = 1e-14;     // A
};

// The distinct flavours and sizes of the cells' netlists, by flavour, then width and length
std::vector<KitDevice> distinctDevices(const Kit& kit, const std::vector<std::string>& cells);

// Worker side: every DC run of one process in one session, each from the cache where it is there;
// writes NAME.sweeps.csv and NAME.leakage.csv into the job's output folder
nlohmann::json runDeviceJob(const nlohmann::json& job, std::ostream& progress, WorkerSession& session);

struct DeviceStageOptions {
    std::string root;     // project root
    std::string build;    // build folder
    std::string program;  // this executable, for the workers
    std::string pending;  // list of unmet figures
    int jobs = 1;
};

// Runs the DC jobs, fits every device, writes build/devices/PROCESS/NAME.json and
// build/reports/devices.md, and checks the fits and the leakage law. False when a check fails.
bool runDeviceStage(const Plan& plan, const Kit& kit, const DeviceStageOptions& options, std::ostream& progress);

}  // namespace spare

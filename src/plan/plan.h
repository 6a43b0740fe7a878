// Run plans and corners
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace spare {

class PlanError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;  // ss_n40C_1v28
    std::string process;
    double temperature = 0;  // C
    double voltage = 0;      // V
    std::string role;        // direct, anchor or scaled
    bool verify = false;     // scaled: direct runs at a fixed list of points after its library is written
    std::vector<std::string> anchors;  // scaled: the anchor corners below and above it

    // Extraction range of the device models
    bool extrapolated() const { return temperature < -40 || temperature > 125; }
};

// Parse a corner name of the kit's form PROCESS_TEMPC_VvMV, such as tt_025C_0v80 or ss_n40C_1v28
Corner parseCorner(const std::string& name);

// The device stage: which devices, where, and the voltages of its DC runs
struct DeviceSettings {
    bool present = false;
    std::vector<std::string> cells;       // devices of these cells' netlists
    std::vector<std::string> processes;
    std::vector<double> temperatures;     // C, ascending
    double drainLow = 0, drainHigh = 0;   // V_DS of the two sweeps, V
    std::vector<double> leakageDrain;     // V_DS of the leakage law's direct runs, never swept
    double windowLow = 0, windowHigh = 0; // V_GS window of the EKV fit, V
    int line = 0;                         // of the [devices] table
};

struct Plan {
    std::string path;
    std::string kit;
    std::string library;
    std::vector<std::string> cells;
    std::string driver;  // the cell whose output drives every characterised input; empty: the header's ramp
    std::string pinCapacitance = "thresholds";  // charge between the slew thresholds, or over the whole swing
    std::vector<Corner> corners;
    DeviceSettings devices;

    const Corner& corner(const std::string& name) const;  // throws PlanError when absent
};

// Errors name the file and line
Plan readPlan(const std::string& path);

}  // namespace spare

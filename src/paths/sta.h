// OpenSTA path timing
#pragma once

#include <map>
#include <string>
#include <vector>

namespace spare {

// One chain to time in OpenSTA with one library
struct StaRequest {
    std::string liberty, verilog, top, input, output;
    std::map<std::string, int> caseValues;   // port -> 0 or 1
    double transition = 0;                   // ns at the input port
    double load = 0;                         // pF on every net a cell output drives
    std::map<std::string, double> netLoads;  // pF on the named nets, in place of load
    std::string sdf;                         // SDF file to write, or none when empty
};

// Arrival at the output port of the worst path from one input edge, ns
struct StaArrival {
    bool inputRising;
    bool outputRising;
    double arrival;
};

// One cell on a path: its input slew (ns), output load (pF) and arc delay (ns)
struct StaStage {
    std::string instance, from, to;
    bool inputRising;
    double slew, load, delay;
};

// Stages follow the order of the output, each arrival's stages after it
struct StaPath {
    std::vector<StaArrival> arrivals;
    std::vector<StaStage> stages;
};

// Read what sta/path.tcl printed. Both input edges must arrive once each, each with its stages,
// and any other line, a warning or error, or a number that is not finite throws std::runtime_error
// naming what and the line.
StaPath parseStaOutput(const std::string& text, const std::string& what);

// Time the chain with sta/path.tcl under root, and write its SDF when request.sdf is set; throws
// naming the library and chain when OpenSTA is missing or fails, or its output does not parse
StaPath runStaPath(const StaRequest& request, const std::string& root);

// Read request.sdf back onto the chain with sta/sdf_readback.tcl; throws with the offending lines
// on any warning or error, and when the closing "read sdf" line is missing
void readBackSdf(const StaRequest& request, const std::string& root);

}  // namespace spare

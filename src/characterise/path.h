// Chains of cells timed in ngspice
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/worker_session.h"

namespace spare {

// One cell instance of a chain, its pins by name; a tied pin's net is 1'b0 or 1'b1
struct ChainInstance {
    std::string cell;
    std::string name;
    std::map<std::string, std::string> pins;
    int line = 0;  // of the Verilog file
};

// A flat structural Verilog module of kit cells
struct Chain {
    std::string path;  // the Verilog file
    std::string top;
    std::vector<std::string> inputs, outputs, wires;
    std::vector<ChainInstance> instances;
};

// Reads the subset the path cases use: one module with its port list, input, output and wire
// declarations, and cell instances with named connections to nets or to 1'b0 and 1'b1. Anything else,
// an undeclared net or a pin named twice throws, naming the file and line.
Chain readChain(const std::string& path);

// The nets that cell outputs drive, in instance order, each cell's output pin taken from its description
// file under cells. An output left open or tied to a constant, or a net with two drivers, throws naming
// the file and line.
std::vector<std::string> drivenNets(const Chain& chain, const std::string& cells);

// The ngspice arrival of a chain's output after each edge of its input: one transient per input edge
// from the kit's netlists, the input driven by the library's waveform at the job's transition, the job's
// load on every net a cell drives unless its net_loads names the net, the case inputs held, the rest tied
// as the Verilog ties them
nlohmann::json runPathJob(const nlohmann::json& job, std::ostream& progress, WorkerSession& session);

}  // namespace spare

// Vectors of an analysis
#pragma once

#include <map>
#include <string>
#include <vector>

namespace spare {

// One saved vector against the simulator's time points
struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// The vectors of one analysis, as the data callback streamed them
struct Waveforms {
    std::map<std::string, std::vector<double>> vectors;  // lower-case names, "time" for transients
    double temperature = 0;                              // as ngspice reported it
    std::vector<std::string> log;                        // output lines of this run

    const std::vector<double>& vector(const std::string& name) const;  // v(x), i(x) or x
    Trace trace(const std::string& name) const;                        // against time
};

}  // namespace spare

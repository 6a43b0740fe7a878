// Cell bench
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "liberty/cell.h"
#include "measure/stimulus.h"
#include "measure/waveform.h"
#include "plan/plan.h"
#include "spice/kit.h"
#include "spice/session.h"

namespace spare {

inline std::string sourceOf(const std::string& node) { return "v" + node; }

// The dummy sources whose pwl vertices force time points: vbreak1, vbreak2, ...
std::string breakpointSource(int source);

void to_json(nlohmann::json& out, const Thresholds& value);
void from_json(const nlohmann::json& in, Thresholds& value);
void to_json(nlohmann::json& out, const DriverWaveform& value);
void from_json(const nlohmann::json& in, DriverWaveform& value);

// Fixed settings of the benches
struct BenchSettings {
    double gmin = 1e-15;             // leakage floor well under the channel current
    double gminCheck = 1e-18;        // second leakage run
    int points = 1000;               // time points over a window
    int edgeBreakpoints = 50;        // breakpoints over the output transition of a table point, at least
    int breakpointSources = 4;       // sources that hold a run's breakpoints
    int sourceBreakpoints = 400;     // breakpoints one source holds, at most
    int pilotPoints = 200;           // time points over a pilot's window
    int latchBreakpointSteps = 4;    // fine steps between a latch race's breakpoints
    int latchTailPoints = 200;       // steps over a latch run's window past its race
    int pilotDoublings = 20;         // window doublings a pilot may take
    double settleBand = 0.02;        // of the supply, for the pilot's settling time
    double settledBand = 0.01;       // of the supply, at the end of a measured half window
    double windowMargin = 1.5;       // measured window over the interpolated settling time
    double leakageTolerance = 0.01;  // gmin check, relative
    double leakageFloor = 1e-13;     // gmin check, absolute, A drawn from the supply
    int appendedSlews = 16;          // slews appended past the shipped axis at most
    int anchorRows = 8;              // rows past an anchor set's grid at either end, at most, counted apart
};

// One cell at one corner, the common part of every bench
struct CellBench {
    Kit kit;
    CellDescription cell;
    Corner corner;
    std::vector<std::string> ports;  // netlist order
    BenchSettings settings;

    double level(bool high) const { return high ? corner.voltage : 0.0; }
    double pgVoltage(const std::string& pgPin) const;

    std::string supplyLines() const;

    // Temperature, gmin, every supply and the breakpoint source, its times in ns. alter persists within a
    // session while the cache key holds only a run's own lines, so a run without breakpoints resets them.
    std::vector<std::string> stateCommands(double gmin, const std::vector<double>& breakpoints = {}) const;
    std::vector<std::string> inputCommands(const std::string& input, bool high) const;  // held at a level

    // The cell's deck, every source at 0 V until altered, so that one deck serves every arc and corner
    // of its process
    std::string deck(const std::string& pin, const std::string& deckTemplate) const;

    // The same deck with .nodeset lines that steer the operating point into a latch's stored value
    std::string storedDeck(const std::string& pin, const std::string& deckTemplate, bool stored) const;

    // A deck in which another cell drives one input: that input gets no source, and the template's own
    // fields (the driver's instance) are filled from extra
    std::string drivenDeck(const std::string& pin, const std::string& driven, const std::string& deckTemplate,
                           const std::map<std::string, std::string>& extra, std::optional<bool> stored) const;
    std::vector<std::string> supplySaves() const;               // pg node voltages and currents
    std::vector<Expect> supplyExpects() const;
    Trace supplyPower(const Waveforms& waves) const;  // W drawn from every pg pin

    std::map<std::string, std::string> deckFields() const;

private:
    std::string render(const std::string& pin, const std::string& deckTemplate, const std::string& nodeset,
                       const std::string& driven = "", const std::map<std::string, std::string>& extra = {}) const;
    std::string nodesetLines(bool stored) const;
};

}  // namespace spare

// Direct characterisation
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "app/plan.h"
#include "liberty/cell.h"
#include "liberty/tables.h"
#include "measure/stimulus.h"
#include "measure/waveform.h"
#include "spice/cache.h"
#include "spice/kit.h"
#include "spice/session.h"
#include "spice/worker_session.h"

namespace spare {

void to_json(nlohmann::json& out, const Thresholds& value);
void from_json(const nlohmann::json& in, Thresholds& value);
void to_json(nlohmann::json& out, const DriverWaveform& value);
void from_json(const nlohmann::json& in, DriverWaveform& value);

// Fixed settings of the benches
struct BenchSettings {
    double gmin = 1e-15;             // leakage floor well under the channel current
    double gminCheck = 1e-18;        // second leakage run
    int points = 1000;               // time points over a window
    int pilotPoints = 200;           // time points over a pilot's window
    int pilotDoublings = 20;         // window doublings a pilot may take
    double settleBand = 0.02;        // of the supply, for the pilot's settling time
    double settledBand = 0.01;       // of the supply, at the end of a measured half window
    double windowMargin = 1.5;       // measured window over the interpolated settling time
    double leakageTolerance = 0.01;  // gmin check, relative
    double leakageFloor = 1e-13;     // gmin check, absolute, A drawn from the supply
    int appendedSlews = 16;          // slews appended past the shipped axis at most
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
    std::vector<std::string> stateCommands(double gmin) const;  // temperature, gmin and every supply
    std::vector<std::string> inputCommands(const std::string& input, bool high) const;  // held at a level

    // The cell's deck, every source at 0 V until altered, so that one deck serves every arc and corner
    // of its process
    std::string deck(const std::string& pin, const std::string& deckTemplate) const;
    std::vector<std::string> supplySaves() const;               // pg node voltages and currents
    std::vector<Expect> supplyExpects() const;
    Trace supplyPower(const Waveforms& waves) const;  // W drawn from every pg pin

    std::map<std::string, std::string> deckFields() const;
};

// One transient of an arc: one input edge from the operating point, the output settling after it
struct ArcPoint {
    std::map<std::string, bool> side;  // levels of the other inputs
    bool positive = true;              // output follows the input under this side state
    bool rising = true;                // input edge
    double slew = 0;                   // ns
    double load = 0;                   // pF
    double window = 0;                 // ns from the edge's start
    int points = 0;                    // time points over the window
};

struct ArcBench {
    CellBench bench;
    Arc arc;
    DriverWaveform waveform;
    Thresholds thresholds;
    std::string deck;  // rendered decks/cell.sp

    // The whole state of a run: its commands, analysis and cache key
    RunState state(const ArcPoint& point, const std::string& ngspice) const;
    std::vector<std::string> commands(const ArcPoint& point) const;
    std::string analysis(const ArcPoint& point) const;
    std::vector<std::string> saves() const;
    std::vector<Expect> expects(const ArcPoint& point) const;
    double edgeAt(const ArcPoint& point) const;  // ns

    // Figures of one run, in SI units, as cached
    nlohmann::json measure(const ArcPoint& point, const Waveforms& waves) const;
    nlohmann::json settling(const ArcPoint& point, const Waveforms& waves) const;
};

ArcBench makeArcBench(const CellBench& bench, const Arc& arc, const DriverWaveform& waveform,
                      const Thresholds& thresholds, const std::string& deckTemplate);

// One run's cached figures turned into the table entries of its output edge
struct EdgeEntry {
    double delay = 0;       // ns
    double transition = 0;  // ns
    double energy = 0;      // pJ, internal
    double capacitance = 0; // pF, input charge over the swing
};
EdgeEntry edgeEntry(const nlohmann::json& figures, double load, double voltage);

// Smallest slew * 2^k not under the time given, in ns
double powerOfTwoWindow(double slew, double atLeast);

// Window of a point from the settling times of the two pilots of its slew row
double pointWindow(double slew, double load, double lightLoad, double lightSettle, double heavyLoad,
                   double heavySettle, double margin);

// A job file and the worker that runs it: one job file, or (serve) one a line on stdin with its status a
// line on descriptor 3, every job in one session
nlohmann::json runJob(const nlohmann::json& job, std::ostream& progress, WorkerSession& session);
int workerMain(const std::string& jobFile, const std::string& folder, bool serve);

struct CharacteriseOptions {
    std::string root;     // project root
    std::string build;    // build folder
    std::string program;  // this executable, for the workers
    int jobs = 1;
    bool wholeArcs = false;  // one job an arc and step, rather than a row or an inserted load a job
};

// Run every (cell, arc) and leakage job of a corner and write build/tables/CORNER/CELL.json
std::vector<CellTables> characteriseCorner(const Plan& plan, const Kit& kit, const Corner& corner,
                                           const std::vector<CellDescription>& cells,
                                           const CharacteriseOptions& options, std::ostream& progress);

// Every anchor of one process and temperature on one grid: slews appended for the lowest anchor, and
// refinement points taken as the union over the anchors; writes build/tables/CORNER/CELL.json of each
std::vector<std::vector<CellTables>> characteriseAnchors(const Plan& plan, const Kit& kit,
                                                         const std::vector<Corner>& anchors,
                                                         const std::vector<CellDescription>& cells,
                                                         const CharacteriseOptions& options, std::ostream& progress);

// Direct runs at a fixed list of points of each arc at a corner, after its tables exist elsewhere
struct PointRequest {
    const CellDescription* cell = nullptr;
    const Arc* arc = nullptr;
    std::vector<double> loads;                     // the table's load axis, for the pilots
    std::vector<std::pair<double, double>> points;  // slew ns, load pF
};
struct DirectPoints {
    std::vector<nlohmann::json> arcs;              // per request: points with cell_rise ... fall_transition, ns
    std::map<std::string, nlohmann::json> leakage; // per cell: its leakage job's output
    int runs = 0;                                  // simulated or cached
};
DirectPoints runDirectPoints(const Plan& plan, const Kit& kit, const Corner& corner,
                             const std::vector<CellDescription>& cells, const std::vector<PointRequest>& requests,
                             const CharacteriseOptions& options, std::ostream& progress);

// An anchor set's axis after a refinement round: the axis and every anchor's proposed points, ascending,
// each once, so that every anchor and the scaled corner keep one grid
std::vector<double> joinProposals(const std::vector<double>& axis, const std::vector<std::vector<double>>& proposals);

// Slews appended to an axis so that its last one reaches the greatest output transition,
// at the axis's own last ratio, at most limit of them
std::vector<double> appendedSlews(const std::vector<double>& axis, double greatestTransition, int limit);

// The shipped library of the same process nearest in supply, then in temperature
std::string nearestShippedLiberty(const Kit& kit, const Corner& corner);

}  // namespace spare

// Corner characterisation
#pragma once

#include <map>
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/arc.h"
#include "characterise/bench.h"
#include "characterise/worker.h"
#include "liberty/cell.h"
#include "liberty/tables.h"
#include "plan/plan.h"
#include "spice/kit.h"

namespace spare {

struct CharacteriseOptions {
    std::string root;     // project root
    std::string build;    // build folder
    std::string program;  // this executable, for the workers
    int jobs = 1;
    bool wholeArcs = false;  // one job an arc and step, rather than a row or an inserted load a job
    std::string pending;     // list of unmet figures; a cell it leaves out of a corner may miss there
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

// How far the scaled corners of an anchor set look up past its grid: the set's greatest ratio
// g_arc(V_anchor)/g_arc(V_scaled) at the lower anchors of its scaled corners and its least at the upper
// ones, over every arc and output edge of every cell, from the device models in build
struct AnchorReach {
    double above = 1, below = 1;
    std::set<std::string> lower, upper;  // anchors below or above a scaled corner
};
AnchorReach anchorReach(const Plan& plan, const std::vector<Corner>& anchors, const std::vector<CellDescription>& cells,
                        const std::string& build);

// Direct runs at a fixed list of points of each arc at a corner, after its tables exist elsewhere
struct PointRequest {
    const CellDescription* cell = nullptr;
    const Arc* arc = nullptr;
    std::vector<double> loads;                     // the table's load axis, for the pilots
    std::vector<std::pair<double, double>> points;  // slew ns, load pF
};
struct ConstraintRequest {
    const CellDescription* cell = nullptr;
    const Constraint* constraint = nullptr;
    bool rising = true;                             // the data edge
    double load = 0;                                // pF on the output
    std::vector<std::pair<double, double>> points;  // related and constrained pin transitions, ns
};
struct PulseRequest {
    const CellDescription* cell = nullptr;
    std::string pin;
    double load = 0;            // pF on the output
    std::vector<double> slews;  // ns
};
struct DirectPoints {
    std::vector<nlohmann::json> arcs;              // per request: points with cell_rise ... fall_transition, ns
    std::vector<std::vector<double>> constraints;  // per constraint request: the value at each point, ns
    std::vector<std::vector<double>> pulses;       // per pulse request: the width at each slew, ns
    std::map<std::string, nlohmann::json> leakage; // per cell: its leakage job's output
    int runs = 0;                                  // simulated or cached
};
DirectPoints runDirectPoints(const Plan& plan, const Kit& kit, const Corner& corner,
                             const std::vector<CellDescription>& cells, const std::vector<PointRequest>& requests,
                             const CharacteriseOptions& options, std::ostream& progress,
                             const std::vector<ConstraintRequest>& constraints = {},
                             const std::vector<PulseRequest>& pulses = {});

// An anchor set's axis after a refinement round: the axis and every anchor's proposed points, ascending,
// each once, so that every anchor and the scaled corner keep one grid
std::vector<double> joinProposals(const std::vector<double>& axis, const std::vector<std::vector<double>>& proposals);

// Slews appended to an axis so that its last one reaches the greatest output transition,
// at the axis's own last ratio, at most limit of them
std::vector<double> appendedSlews(const std::vector<double>& axis, double greatestTransition, int limit);

// The shipped library of the same process nearest in supply, then in temperature
std::string nearestShippedLiberty(const Kit& kit, const Corner& corner);

// build/drivers/CORNER.json: the edges that drive the corner's inputs, per cell pin, when the plan names a driver
std::string driverRecordPath(const std::string& build, const std::string& corner);

}  // namespace spare

// Fit, scale, explain and verify of the model-scaled corners
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/corner.h"
#include "liberty/cell.h"
#include "plan/plan.h"
#include "spice/kit.h"

namespace spare {

// The anchor set's model file, build/model/PROCESS_TEMP.json (tt_125C.json)
std::string modelPath(const std::string& build, const Corner& scaled);

struct ScalingOptions {
    std::string root;
    std::string build;
    std::string pending;
};

// fit: the compact form per arc and table from five points of each anchor's tables
void fitScaledCorner(const Plan& plan, const Corner& scaled, const std::vector<CellDescription>& cells,
                     const ScalingOptions& options, std::ostream& progress);

// scale: every entry of the anchor set's grid from both anchors' own tables by similarity in g_arc, joined
// between them; writes build/tables/CORNER/CELL.json. waveform is the driver waveform of the shipped
// library, whose full ramp floors a pulse width. False when an arc drives a device outside its fit's IC range
// and the cell is not listed as left out; throws when a lookup falls outside an anchor's table.
bool scaleCorner(const Plan& plan, const Corner& scaled, const std::vector<CellDescription>& cells,
                 const DriverWaveform& waveform, const ScalingOptions& options, std::ostream& progress);

// explain: IC of each stage's device, the shares of ramp, cell and load and the limiting device, per arc
// and supply; writes build/reports/explain_PROCESS_TEMP.md
void explainCorner(const Plan& plan, const Corner& scaled, const std::vector<CellDescription>& cells,
                   const ScalingOptions& options, std::ostream& progress);

// verify: direct runs at the scaled corner at a fixed list of points of every scaled table, and its
// leakage states; writes build/verify/CORNER.csv and build/reports/verify_CORNER.md. False when the
// unseen-points check misses for a cell the pending list does not leave out, or the leakage check misses.
bool verifyCorner(const Plan& plan, const Kit& kit, const Corner& scaled, const std::vector<CellDescription>& cells,
                  const CharacteriseOptions& characterise, const ScalingOptions& options, std::ostream& progress);

// The fixed list of points of one table: three on the grid, the centres of its first and middle cells,
// and the centres of the cells in the last interval of either axis and of both, each point once (a centre
// that is also in the last interval is named last_interval)
struct VerifyPlace {
    double slew = 0, load = 0;
    std::string place;  // grid, off_grid, last_interval
};
std::vector<VerifyPlace> verifyPlaces(const std::vector<double>& slews, const std::vector<double>& loads);

// The same along one axis, for a pulse width: three on the grid, the centres of the first and middle
// intervals and of the last one
std::vector<VerifyPlace> verifyPlaces(const std::vector<double>& slews);

}  // namespace spare

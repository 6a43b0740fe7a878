// Anchor tables of a scaled corner
#pragma once

#include <string>
#include <vector>

#include "liberty/cell.h"
#include "liberty/tables.h"
#include "measure/table.h"
#include "plan/plan.h"

namespace spare {

// Timing tables of an arc
inline const std::vector<std::string> timingTables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
bool risingTable(const std::string& table);
Matrix& tableOf(ArcTables& arc, const std::string& table);
const Matrix& tableOf(const ArcTables& arc, const std::string& table);
const Arc& arcOf(const CellDescription& cell, const ArcTables& tables);

// Report text
std::string format(const char* pattern, double value);
std::string percent(double value);
double median(std::vector<double> values);

// The anchors below and above a scaled corner
struct AnchorPair {
    Corner low, high;
};
AnchorPair anchorsOf(const Plan& plan, const Corner& scaled);
CellTables anchorTables(const std::string& build, const Corner& anchor, const CellDescription& cell);

// The grid an anchor set's scaled corners keep: an anchor's set grid, or its own where it has none
std::vector<double> setSlews(const ArcTables& arc);
std::vector<double> setLoads(const ArcTables& arc);

// The same arcs on the same set grid at both anchors
void checkSameGrid(const CellTables& low, const CellTables& high);

// An anchor's entry at a point of the set's grid, which lies on its own
double entryAt(const ArcTables& arc, const Matrix& table, double slew, double load);

// PROCESS_TEMP of an anchor set (tt_125C)
std::string tagOf(const Corner& corner);

}  // namespace spare

// Characterised figures of one cell at one corner
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "measure/table.h"

namespace spare {

class TablesError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct ArcTables {
    std::string related_pin;
    std::string pin;
    std::string timing_sense;
    std::string timing_type;
    std::vector<double> index_1;  // input transition, ns
    std::vector<double> index_2;  // output load, pF
    Matrix cell_rise, cell_fall, rise_transition, fall_transition;  // ns
    Matrix rise_power, fall_power;  // internal energy per output edge, pJ

    // At an anchor, the anchor set's grid, which its scaled corners keep; the anchor's own axes hold it and
    // the rows its scaled corners look up beyond it. Empty elsewhere.
    std::vector<double> set_index_1, set_index_2;
};

// Setup or hold of a constrained pin against the edge of its related pin
struct ConstraintTables {
    std::string related_pin;      // the latch's enable
    std::string pin;              // the constrained data pin
    std::string timing_type;      // setup_falling or hold_falling
    std::vector<double> index_1;  // related pin transition, ns
    std::vector<double> index_2;  // constrained pin transition, ns
    Matrix rise_constraint, fall_constraint;  // ns, for the constrained pin rising and falling
    std::vector<double> set_index_1, set_index_2;  // at an anchor, as for ArcTables
};

// Minimum width of a high pulse on a pin
struct PulseTables {
    std::string pin;
    std::vector<double> index_1;  // the pin's transition, ns
    std::vector<double> high;     // ns, written as rise_constraint
    std::vector<double> set_index_1;  // at an anchor, as for ArcTables
};

struct PinFigures {
    std::string name;
    double rise_capacitance = 0;  // pF
    double fall_capacitance = 0;
};

struct LeakageState {
    std::string when;
    double power = 0;  // nW
};

struct CellTables {
    std::string cell;
    std::string corner;
    std::string process;
    double voltage = 0;
    double temperature = 0;
    std::vector<PinFigures> pins;
    std::vector<ArcTables> arcs;
    std::vector<ConstraintTables> constraints;
    std::vector<PulseTables> pulses;
    std::vector<LeakageState> leakage;
};

void to_json(nlohmann::json& out, const ArcTables& arc);
void from_json(const nlohmann::json& in, ArcTables& arc);
void to_json(nlohmann::json& out, const ConstraintTables& constraint);
void from_json(const nlohmann::json& in, ConstraintTables& constraint);
void to_json(nlohmann::json& out, const PulseTables& pulse);
void from_json(const nlohmann::json& in, PulseTables& pulse);
void to_json(nlohmann::json& out, const PinFigures& pin);
void from_json(const nlohmann::json& in, PinFigures& pin);
void to_json(nlohmann::json& out, const LeakageState& state);
void from_json(const nlohmann::json& in, LeakageState& state);
void to_json(nlohmann::json& out, const CellTables& cell);
void from_json(const nlohmann::json& in, CellTables& cell);

// Read and write build/tables/CORNER/CELL.json; reading names the file on any error,
// and checks every table's shape against its indices
CellTables readCellTables(const std::string& path);
void writeCellTables(const std::string& path, const CellTables& cell);

// Throws TablesError naming what (a file or a cell) when a figure is not finite, an index is empty
// or not increasing, or a table does not have index_1 rows of index_2 entries
void checkCellTables(const CellTables& cell, const std::string& what);

}  // namespace spare

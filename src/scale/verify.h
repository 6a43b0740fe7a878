// Checks of scaled tables against direct runs
#pragma once

#include <string>
#include <vector>

#include "plan/accuracy.h"

namespace spare {

// One point of a scaled table against a direct run at the scaled corner
struct VerifyRow {
    std::string cell;
    std::string arc;         // RELATED-PIN, such as A-X
    std::string table;       // cell_rise, cell_fall, rise_transition, fall_transition, or a constraint table
                             // (setup_falling/rise_constraint, min_pulse_width/rise_constraint, ...)
    std::string arcClass;    // one of arcClasses()
    std::string place;       // grid, off_grid, last_interval
    double slew = 0;         // index_1, ns: the input transition, or the related pin's transition of a constraint
    double load = 0;         // index_2: the output load (pF), the constrained pin's transition (ns) of a
                             // setup or hold constraint, or 0 for min_pulse_width
    double scaled = 0;       // ns, from the scaled table (bilinear between points)
    double direct = 0;       // ns, ngspice at the scaled corner
};

// The classes in report order: the four tables of combinational arcs (class and table agree), the latch's
// D to Q and SLEEP_B to Q arcs (any of the four timing tables), and the constraints
const std::vector<std::string>& arcClasses();

// build/verify/CORNER.csv, with a header line; '#' comment lines before it. The reader throws naming the
// file and line on a missing column, a garbled or non-finite number, an unknown table, class or place, a
// table outside its class, or a direct value of a timing class that is not positive. The writer refuses the
// same, naming the row.
void writeVerifyCsv(const std::string& path, const std::string& comment, const std::vector<VerifyRow>& rows);
std::vector<VerifyRow> readVerifyCsv(const std::string& path);

// Error of one row: relative to the magnitude of the direct value (0 when scaled and direct agree, infinite
// when only the direct value is 0), and as a share of the bound (|scaled − direct| over the larger of the
// relative and the absolute term)
double relativeError(const VerifyRow& row);
double boundShare(const VerifyRow& row, const Bound& bound);

// Worst and median per arc class, the worst by share of the bound; the first of equal ones
struct ClassResult {
    std::string arcClass;
    size_t points = 0;
    double worstShare = 0;
    double worstError = 0;     // relative error of the worst row, infinite for a constraint whose direct value is 0
    double worstAbsolute = 0;  // ns, |scaled − direct| of the worst row
    double medianError = 0;    // median relative error; for constraints over the rows with a nonzero direct
                               // value only, and NaN when there is none
    double medianAbsolute = 0; // ns, median |scaled − direct|
    size_t worstRow = 0;       // index into the rows
    bool holds = true;
};
std::vector<ClassResult> judgeClasses(const std::vector<VerifyRow>& rows, const Bound& bound);

// Worst share of the bound of each cell, and its row; a cell misses when the share is over 1
struct CellResult {
    std::string cell;
    double worstShare = 0;
    double worstError = 0;
    double worstAbsolute = 0;  // ns
    size_t worstRow = 0;
    bool holds = true;
};
std::vector<CellResult> judgeCells(const std::vector<VerifyRow>& rows, const Bound& bound);

}  // namespace spare

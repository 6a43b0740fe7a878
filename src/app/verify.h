// Checks of scaled tables against direct runs
#pragma once

#include <string>
#include <vector>

#include "app/accuracy.h"

namespace spare {

// One point of a scaled table against a direct run at the scaled corner
struct VerifyRow {
    std::string cell;
    std::string arc;         // RELATED-PIN, such as A-X
    std::string table;       // cell_rise, cell_fall, rise_transition, fall_transition
    std::string place;       // grid, off_grid, last_interval
    double slew = 0;         // ns
    double load = 0;         // pF
    double scaled = 0;       // ns, from the scaled table (bilinear between points)
    double direct = 0;       // ns, ngspice at the scaled corner
};

// build/verify/CORNER.csv, with a header line; '#' comment lines before it. The reader throws naming the
// file and line on a missing column, a garbled or non-finite number, or an unknown table or place.
void writeVerifyCsv(const std::string& path, const std::string& comment, const std::vector<VerifyRow>& rows);
std::vector<VerifyRow> readVerifyCsv(const std::string& path);

// Error of one row: relative to the direct value, and as a share of the bound (|scaled − direct| over
// the larger of the relative and the absolute term)
double relativeError(const VerifyRow& row);
double boundShare(const VerifyRow& row, const Bound& bound);

// Worst and median per arc class, the worst by share of the bound; the first of equal ones
struct ClassResult {
    std::string table;
    size_t points = 0;
    double worstShare = 0;
    double worstError = 0;   // relative error of the worst row
    double medianError = 0;  // median relative error
    size_t worstRow = 0;     // index into the rows
    bool holds = true;
};
std::vector<ClassResult> judgeClasses(const std::vector<VerifyRow>& rows, const Bound& bound);

// Worst share of the bound of each cell, and its row; a cell misses when the share is over 1
struct CellResult {
    std::string cell;
    double worstShare = 0;
    double worstError = 0;
    size_t worstRow = 0;
    bool holds = true;
};
std::vector<CellResult> judgeCells(const std::vector<VerifyRow>& rows, const Bound& bound);

}  // namespace spare

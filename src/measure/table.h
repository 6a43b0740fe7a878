// Characterised tables
#pragma once

#include <string>
#include <vector>

#include "measure/waveform.h"

namespace spare {

using Matrix = std::vector<std::vector<double>>;  // [index_1][index_2]

// Significant digits of an index value as a library prints it; every added index is rounded so
// before it is simulated, so that each entry is the value at its printed index
constexpr int indexDigits = 7;
double indexValue(double value);

// Indices added beyond an axis so that a lookup at its end times ratio stays inside the axis: above its last
// index at the axis's last ratio when ratio is over 1, below its first at its first ratio when ratio is under 1,
// ascending, each rounded as a library prints it (indexValue). At most limit of them; past that throws
// MeasureError naming the ratio and the axis's end.
std::vector<double> indicesAbove(const std::vector<double>& axis, double ratio, int limit);
std::vector<double> indicesBelow(const std::vector<double>& axis, double ratio, int limit);

// Entry by entry, the greatest of the side states' tables; throws MeasureError on no table,
// unequal shapes or a value that is not finite
Matrix slowest(const std::vector<Matrix>& states);

// The greatest entry of a table; throws on an empty one
double greatest(const Matrix& table);

// Bilinear lookup at (x1, x2) inside the grid, as a table_lookup reader does; throws MeasureError
// outside the grid, on an index that does not increase, or on a table that does not fit its indices
double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2, const Matrix& table,
                double x1, double x2);

}  // namespace spare

// Characterised tables
#pragma once

#include <string>
#include <vector>

#include "measure/waveform.h"

namespace spare {

using Matrix = std::vector<std::vector<double>>;  // [index_1][index_2]

// Entry by entry, the greatest of the side states' tables; throws MeasureError on no table,
// unequal shapes or a value that is not finite
Matrix slowest(const std::vector<Matrix>& states);

// The greatest entry of a table; throws on an empty one
double greatest(const Matrix& table);

}  // namespace spare

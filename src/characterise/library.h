// Liberty stage
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "liberty/cell.h"
#include "plan/pending.h"
#include "plan/plan.h"
#include "spice/kit.h"

namespace spare {

// Write build/lib/CORNER/spare_corner_CORNER.lib from the corner's tables, leaving out every cell
// that the pending list leaves out; returns the path, or an empty string when no cell remains or the
// list leaves the whole corner out. A staging folder takes the library of a corner left out, so that
// its checks can still measure it, and it is never published. A driver record gives every input its edges
// (normalized_driver_waveform); without one the header's ramp stands.
std::string writeCornerLibrary(const Kit& kit, const Corner& corner, const std::vector<CellDescription>& cells,
                               const std::vector<PendingRow>& pending, const std::string& build,
                               const std::string& driverRecord, std::ostream& progress,
                               const std::string& staging = "");

}  // namespace spare

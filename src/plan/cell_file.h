// Cell description files
#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/cell.h"
#include "liberty/function.h"

namespace spare {

class CellFileError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Read cells/CELL.toml. Errors name the file and line. The arcs' senses must agree with the
// output functions, and every leakage state must fix every input.
CellDescription readCellFile(const std::string& path);

// The side states that an arc is measured under, and the input edges: the sensitising states of a
// combinational function; for a latch's data arc the enable high; for its enable arc (rising_edge) the
// data at either level with the latch holding the other, rising edges only
struct ArcStates {
    std::vector<SideState> sides;
    std::vector<bool> edges;                  // rising, falling
    std::vector<std::optional<bool>> stored;  // per side, the latch variable held before the edge, if any
};
ArcStates arcStates(const CellDescription& cell, const Arc& arc);

// The cell's pins and pg pins must be exactly the ports of its netlist
void checkPorts(const CellDescription& cell, const std::vector<std::string>& ports);

}  // namespace spare

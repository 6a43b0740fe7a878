// Cell description files
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/cell.h"

namespace spare {

class CellFileError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Read cells/CELL.toml. Errors name the file and line. The arcs' senses must agree with the
// output functions, and every leakage state must fix every input.
CellDescription readCellFile(const std::string& path);

// The cell's pins and pg pins must be exactly the ports of its netlist
void checkPorts(const CellDescription& cell, const std::vector<std::string>& ports);

}  // namespace spare

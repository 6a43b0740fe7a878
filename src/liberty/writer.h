// Liberty writer
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "liberty/cell.h"
#include "liberty/reader.h"
#include "liberty/tables.h"
#include "measure/stimulus.h"

namespace spare {

struct LibraryCorner {
    std::string name;        // ss_n40C_1v28
    std::string process;     // ss
    double voltage = 0;      // V
    double temperature = 0;  // C
    bool extrapolated = false;  // temperature outside the extraction range of the device models
};

struct LibraryCell {
    CellDescription description;
    CellTables tables;
    double area = 0;  // um2, from the kit's LEF
    std::map<std::string, Stimulus> stimuli;  // per input, the edges it was characterised with; none: the header's
};

// Name of the normalized_driver_waveform group of one input edge
std::string driverWaveformName(const std::string& cell, const std::string& pin, bool rising);

struct LibraryContents {
    std::string name;  // spare_corner_ss_n40C_1v28
    LibraryCorner corner;
    std::vector<LibraryCell> cells;
    std::vector<std::string> notes;  // lines for the header comment
};

// The header's units, thresholds, derate, templates, driver waveform and voltage names come from
// the shipped library, with a normalized_driver_waveform for each input edge a cell carries; operating conditions, nominal values and voltages from the corner; every
// figure of the cells from their tables
void writeLiberty(std::ostream& out, const ShippedLibrary& shipped, const LibraryContents& contents);

}  // namespace spare

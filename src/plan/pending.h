// The list of unmet figures
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace spare {

struct PendingRow {
    std::string key;  // NAME:CHECK:ITEM
    std::string reason;
    int line = 0;
};

// signoff/pending: one row a line, the key then its reason; # starts a comment.
// A row without a reason is an error naming the file and line.
std::vector<PendingRow> readPending(const std::string& path);

// Rows that list an accuracy gate, which must never stand on the list: signoff's arcs and reference
// checks, and the project's own gates (unseen points, timed paths, leakage, EOP, device fit). A part
// of the specification not built yet stands under build:PART instead, and a signoff item that could
// not run (ITEM run or ending in /run) for a corner not built yet is no measured miss. A device left
// out of use (device:ekv:... or device:weak:...) is listed like a cell left out of a library.
std::vector<const PendingRow*> accuracyGates(const std::vector<PendingRow>& rows);

// The row that leaves a cell out of a corner's library (key NAME:liberty:CELL/CORNER/present), or null
const PendingRow* leftOut(const std::vector<PendingRow>& rows, const std::string& cell, const std::string& corner);

// The row that leaves a whole corner's library out (key NAME:liberty:CORNER/present), or null
const PendingRow* cornerLeftOut(const std::vector<PendingRow>& rows, const std::string& corner);

}  // namespace spare

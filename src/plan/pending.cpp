// The list of unmet figures

#include "plan/pending.h"

#include <algorithm>
#include <fstream>
#include <sstream>

namespace spare {

std::vector<PendingRow> readPending(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::vector<PendingRow> rows;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '#') continue;
        std::istringstream fields(line.substr(start));
        PendingRow row;
        fields >> row.key;
        std::getline(fields, row.reason);
        size_t text = row.reason.find_first_not_of(" \t");
        row.reason = text == std::string::npos ? "" : row.reason.substr(text);
        if (row.reason.empty()) throw std::runtime_error(path + ":" + std::to_string(number) + ": row " + row.key + " has no reason");
        if (row.key.find(':') == std::string::npos)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": key " + row.key + " is not NAME:CHECK[:ITEM]");
        row.line = number;
        rows.push_back(row);
    }
    return rows;
}

std::vector<const PendingRow*> accuracyGates(const std::vector<PendingRow>& rows) {
    static const std::vector<std::string> signoffGates = {"arcs", "reference"};
    static const std::vector<std::string> ownGates = {"unseen_points", "timed_paths", "leakage", "eop", "device_fit"};
    std::vector<const PendingRow*> gates;
    for (const auto& row : rows) {
        std::vector<std::string> fields;
        size_t start = 0;
        for (size_t colon; (colon = row.key.find(':', start)) != std::string::npos; start = colon + 1)
            fields.push_back(row.key.substr(start, colon - start));
        fields.push_back(row.key.substr(start));
        // A check that could not run for a corner not built yet is no measured miss
        std::string item = fields.size() >= 3 ? fields.back() : "";
        bool runError = item == "run" || (item.size() > 4 && item.compare(item.size() - 4, 4, "/run") == 0);
        bool signoffGate = fields.size() >= 2 && !runError &&
                           std::find(signoffGates.begin(), signoffGates.end(), fields[1]) != signoffGates.end();
        bool ownGate = std::find(ownGates.begin(), ownGates.end(), fields[0]) != ownGates.end();
        if (signoffGate || ownGate) gates.push_back(&row);
    }
    return gates;
}

const PendingRow* leftOut(const std::vector<PendingRow>& rows, const std::string& cell, const std::string& corner) {
    std::string item = ":liberty:" + cell + "/" + corner + "/present";
    for (const auto& row : rows) {
        size_t colon = row.key.find(':');
        if (colon != std::string::npos && row.key.compare(colon, std::string::npos, item) == 0) return &row;
    }
    return nullptr;
}

const PendingRow* cornerLeftOut(const std::vector<PendingRow>& rows, const std::string& corner) {
    std::string item = ":liberty:" + corner + "/present";
    for (const auto& row : rows) {
        size_t colon = row.key.find(':');
        if (colon != std::string::npos && row.key.compare(colon, std::string::npos, item) == 0) return &row;
    }
    return nullptr;
}

}  // namespace spare

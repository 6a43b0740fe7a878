// Cell description
#include "liberty/cell.h"

#include <stdexcept>

#include "liberty/reader.h"

namespace spare {

const Pin& CellDescription::pin(const std::string& name) const {
    for (const auto& candidate : pins)
        if (candidate.name == name) return candidate;
    throw LibertyError("cell " + this->name + " has no pin " + name);
}

std::vector<std::string> CellDescription::inputs() const {
    std::vector<std::string> names;
    for (const auto& candidate : pins)
        if (candidate.direction == "input") names.push_back(candidate.name);
    return names;
}

const Pin& CellDescription::output() const {
    for (const auto& candidate : pins)
        if (candidate.direction == "output") return candidate;
    throw std::runtime_error(source + ": cell " + name + " has no output pin");
}

bool CellDescription::isPower(const std::string& pgPin) const {
    for (const auto& candidate : pg_pins) {
        if (candidate.name != pgPin) continue;
        if (candidate.type == "primary_power" || candidate.type == "backup_power" || candidate.type == "nwell")
            return true;
        if (candidate.type == "primary_ground" || candidate.type == "pwell") return false;
        throw LibertyError("cell " + name + " pg pin " + pgPin + " has unknown pg_type '" + candidate.type + "'");
    }
    throw LibertyError("cell " + name + " has no pg pin " + pgPin);
}

}  // namespace spare

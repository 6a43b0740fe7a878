// Liberty stage

#include "characterise/library.h"

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <optional>

#include "characterise/corner.h"
#include "characterise/driver.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;

namespace spare {

std::string writeCornerLibrary(const Kit& kit, const Corner& corner, const std::vector<CellDescription>& cells,
                               const std::vector<PendingRow>& pending, const std::string& build,
                               const std::string& driverRecord, std::ostream& progress, const std::string& staging) {
    std::string name = "spare_corner_" + corner.name;
    std::string path = (staging.empty() ? build + "/lib/" + corner.name : staging) + "/" + name + ".lib";
    if (staging.empty()) {
        if (const PendingRow* row = cornerLeftOut(pending, corner.name)) {
            fs::remove(path);
            progress << corner.name << ": the corner is left out, no library written (" << row->reason << ")" << std::endl;
            return {};
        }
    }
    std::string shippedPath = nearestShippedLiberty(kit, corner);
    std::vector<std::string> names;
    for (const auto& cell : cells) names.push_back(cell.name);
    ShippedLibrary shipped = ShippedLibrary::read(shippedPath, names);

    std::optional<DriverRecord> record;
    if (!driverRecord.empty()) record = readDriverRecord(driverRecord);

    LibraryContents contents;
    contents.name = name;
    contents.corner = {corner.name, corner.process, corner.voltage, corner.temperature, corner.extrapolated()};
    for (const auto& cell : cells) {
        // Leave out what the pending list names
        if (const PendingRow* row = leftOut(pending, cell.name, corner.name)) {
            progress << corner.name << ": " << cell.name << " left out (" << row->reason << ")" << std::endl;
            contents.notes.push_back(cell.name + " is left out: " + row->reason);
            continue;
        }
        LibraryCell entry;
        entry.description = cell;
        entry.tables = readCellTables(build + "/tables/" + corner.name + "/" + cell.name + ".json");
        entry.area = kit.area(cell.name);
        if (!driverRecord.empty()) {
            for (const auto& input : cell.inputs()) entry.stimuli[input] = record->at(cell.name, input).stimulus();
        }
        contents.cells.push_back(entry);
    }
    if (contents.cells.empty()) {
        fs::remove(path);
        progress << corner.name << ": every cell is left out, no library written" << std::endl;
        return {};
    }

    fs::create_directories(fs::path(path).parent_path());
    std::string temporary = path + ".tmp." + std::to_string(getpid());
    try {
        std::ofstream out(temporary);
        writeLiberty(out, shipped, contents);
        out.close();
        if (!out) throw std::runtime_error("cannot write " + temporary);
    } catch (...) {
        fs::remove(temporary);
        throw;
    }
    fs::rename(temporary, path);
    progress << corner.name << ": wrote " << path << " with " << contents.cells.size() << " cells" << std::endl;
    return path;
}

}  // namespace spare

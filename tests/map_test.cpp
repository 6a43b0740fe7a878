// Yosys mapping check tests

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "liberty/writer.h"
#include "plan/cell_file.h"
#include "spice/kit.h"
#include "support.h"

namespace spare {
namespace {

namespace fs = std::filesystem;

const std::string root = SPARE_SOURCE_DIR;
const std::string sample = root + "/samples/ss_n40C_1v28/spare_corner_ss_n40C_1v28.lib";
const std::string designs = root + "/tests/cases/map";

const std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
const std::string buffer = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2";
const std::string isolatingBuffer = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
const std::string isolationCell = "sky130_fd_sc_hd__lpflow_inputiso0n_1";
const std::string isolateHigh = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const std::string isolateLow = "sky130_fd_sc_hd__lpflow_inputiso0n_1";
const std::string latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

struct ScriptRun {
    int status = -1;
    std::string output;
    std::string error;
};

// Run the script with its output going to FOLDER
ScriptRun mapCheck(const std::string& arguments, const TempFolder& folder) {
    std::printf("running map_check.sh %s\n", arguments.c_str());
    fs::path output = folder.path / "stdout", error = folder.path / "stderr";
    std::string command =
        root + "/scripts/map_check.sh " + arguments + " > " + output.string() + " 2> " + error.string();
    int status = std::system(command.c_str());
    ScriptRun run;
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.output = readAll(output.string());
    run.error = readAll(error.string());
    std::printf("%s%s", run.output.c_str(), run.error.c_str());
    return run;
}

// The result line of one library and design
std::string resultLine(const std::string& output, const std::string& library, const std::string& design) {
    std::regex pattern("^map_check: " + std::regex_replace(library, std::regex(R"([.^$|()\[\]{}*+?\\])"), R"(\$&)") +
                       " (maps|cannot map) " + design + "[ :].*$");
    std::string found;
    std::istringstream text(output);
    for (std::string line; std::getline(text, line);) {
        if (!std::regex_match(line, pattern)) continue;
        EXPECT_TRUE(found.empty()) << "two result lines for " << design << ": " << line;
        found = line;
    }
    EXPECT_FALSE(found.empty()) << "no result line for " << design;
    return found;
}

// Cell counts of a result line that maps, which must name only the given cells
int cellCount(const std::string& line, const std::vector<std::string>& allowed) {
    std::smatch match;
    if (!std::regex_search(line, match, std::regex(R"( with (\d+) cells \(([^)]*)\), equivalent by )"))) {
        ADD_FAILURE() << "no cell count in " << line;
        return 0;
    }
    int total = 0;
    std::string listed = match[2];
    std::regex entry(R"((\w+) x(\d+))");
    for (auto it = std::sregex_iterator(listed.begin(), listed.end(), entry); it != std::sregex_iterator(); ++it) {
        EXPECT_NE(std::find(allowed.begin(), allowed.end(), (*it)[1].str()), allowed.end()) << (*it)[1];
        total += std::stoi((*it)[2]);
    }
    EXPECT_EQ(total, std::stoi(match[1]));
    return total;
}

// The kit's header at the sample's corner
const ShippedLibrary& kitHeader() {
    static const ShippedLibrary shipped = [] {
        std::string path = Kit::open("sky130A").shippedLiberty("ss_n40C_1v28");
        std::printf("reading the kit header from %s\n", path.c_str());
        return ShippedLibrary::read(path, {});
    }();
    return shipped;
}

// Distinct, finite and positive entries; mapping reads none of them
Matrix table(double base) {
    Matrix values(3, std::vector<double>(3));
    for (std::size_t row = 0; row < 3; ++row)
        for (std::size_t column = 0; column < 3; ++column) values[row][column] = base * (1 + 0.5 * row + 0.25 * column);
    return values;
}

// A cell of the project's own description with hand tables
LibraryCell handCell(const std::string& name) {
    LibraryCell entry;
    entry.description = readCellFile(root + "/cells/" + name + ".toml");
    const CellDescription& cell = entry.description;
    CellTables& tables = entry.tables;
    tables.cell = name;
    tables.corner = "ss_n40C_1v28";
    tables.process = "ss";
    tables.voltage = 1.28;
    tables.temperature = -40;
    for (const std::string& input : cell.inputs()) tables.pins.push_back({input, 0.0021, 0.0023});

    for (const Arc& arc : cell.arcs) {
        ArcTables figures;
        figures.related_pin = arc.related_pin;
        figures.pin = arc.pin;
        figures.timing_sense = arc.timing_sense;
        figures.timing_type = arc.timing_type;
        figures.index_1 = {0.01, 0.5, 1.5};
        figures.index_2 = {0.0005, 0.01, 0.05};
        figures.cell_rise = table(0.1);
        figures.cell_fall = table(0.12);
        figures.rise_transition = table(0.05);
        figures.fall_transition = table(0.04);
        figures.rise_power = table(0.001);
        figures.fall_power = table(0.0012);
        tables.arcs.push_back(figures);
    }
    for (const Constraint& constraint : cell.constraints) {
        ConstraintTables figures;
        figures.related_pin = constraint.related_pin;
        figures.pin = constraint.pin;
        figures.timing_type = constraint.timing_type;
        figures.index_1 = {0.01, 0.5, 1.5};
        figures.index_2 = {0.01, 0.5, 1.5};
        figures.rise_constraint = table(0.08);
        figures.fall_constraint = table(0.09);
        tables.constraints.push_back(figures);
    }
    for (const std::string& pin : cell.pulse_pins) tables.pulses.push_back({pin, {0.01, 0.5, 1.5}, {0.2, 0.3, 0.4}, {}});
    double power = 1e-4;
    for (const std::string& when : cell.leakage_when) tables.leakage.push_back({when, power *= 1.1});
    entry.area = 10;
    return entry;
}

// Write a library of the named cells with the project's Liberty writer
std::string handLibrary(const TempFolder& folder, const std::string& name, const std::vector<std::string>& cells) {
    LibraryContents contents;
    contents.name = "spare_corner_ss_n40C_1v28";
    contents.corner = {"ss_n40C_1v28", "ss", 1.28, -40, false};
    for (const std::string& cell : cells) contents.cells.push_back(handCell(cell));
    std::string path = (folder.path / name).string();
    std::ofstream out(path);
    writeLiberty(out, kitHeader(), contents);
    return path;
}

// The copy of the designs that plantFault patches
std::string plantedDesigns(const TempFolder& folder) { return (folder.path / "tests/cases/map").string(); }

// Copy the designs and apply one patch of tests/faults to the copy
testing::AssertionResult plantFault(const TempFolder& folder, const std::string& fault) {
    std::string patch = root + "/tests/faults/" + fault + ".patch";
    if (!fs::is_regular_file(patch)) return testing::AssertionFailure() << patch << " is missing";
    fs::path copy = plantedDesigns(folder);
    fs::create_directories(copy.parent_path());
    fs::copy(designs, copy, fs::copy_options::recursive);

    // Apply without fuzz to catch a patch that no longer fits the designs
    std::printf("applying %s to a copy of %s\n", patch.c_str(), designs.c_str());
    fs::path log = folder.path / "patch.log";
    std::string command = "patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -d " +
                          folder.path.string() + " -i " + patch + " > " + log.string() + " 2>&1";
    int status = std::system(command.c_str());
    std::string said = readAll(log.string());
    std::printf("%s", said.c_str());
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        return testing::AssertionFailure() << patch << " does not apply to a copy of " << designs << ":\n" << said;
    return testing::AssertionSuccess();
}

// A pending list in FOLDER with a map row for each design named
std::string pendingList(const TempFolder& folder, const std::vector<std::string>& lacking) {
    std::string path = (folder.path / "pending").string();
    std::ofstream out(path);
    out << "# Designs that the test's libraries cannot map\n";
    for (const std::string& design : lacking) out << "map:" << design << "  the test's library lacks a cell it needs\n";
    return path;
}

// The result line of a lack that the pending list holds
std::string listedLack(const std::string& library, const std::string& design, const std::string& lacking,
                       const std::string& pending) {
    return "map_check: " + library + " cannot map " + design + ": it lacks " + lacking + ", and row map:" + design +
           " of " + pending + " lists it";
}

const std::string lacksLatch = "a latch (for $_DLATCH_P_)";

}  // namespace

TEST(MapCheck, SampleMapsIsoWrapper) {
    TempFolder folder("spare-map", true);
    std::string pending = pendingList(folder, {"iso_latch"});
    ScriptRun run = mapCheck("--pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 0) << run.error;
    std::string line = resultLine(run.output, sample, "iso_wrapper");
    EXPECT_NE(line.find(" maps iso_wrapper with "), std::string::npos) << line;
    EXPECT_NE(line.find(", equivalent by equiv_simple"), std::string::npos) << line;
    EXPECT_GT(cellCount(line, {inverter, isolatingBuffer, buffer, isolationCell}), 0);
}

// The scaled sample leaves out lpflow_clkinvkapwr_8, its one inverter, and ABC's mapper stops without one
TEST(MapCheck, ScaledSampleLacksAnInverter) {
    TempFolder folder("spare-map", true);
    std::string scaled = std::string(SPARE_SOURCE_DIR) + "/samples/tt_125C_0v80/spare_corner_tt_125C_0v80.lib";
    std::string pending = pendingList(folder, {"iso_latch", "iso_wrapper"});
    ScriptRun run = mapCheck("--pending " + pending + " " + scaled, folder);
    EXPECT_EQ(run.status, 0) << run.error;
    EXPECT_EQ(resultLine(run.output, scaled, "iso_wrapper"),
              listedLack(scaled, "iso_wrapper", "an inverter, without which ABC's mapper stops", pending));

    // Without the design's row the lack fails the run
    std::string unlisted = pendingList(folder, {"iso_latch"});
    ScriptRun failed = mapCheck("--pending " + unlisted + " " + scaled, folder);
    EXPECT_NE(failed.status, 0);
    EXPECT_NE(failed.error.find("lists no map:iso_wrapper row"), std::string::npos) << failed.error;
}

TEST(MapCheck, SampleLacksTheLatch) {
    TempFolder folder("spare-map", true);
    std::string pending = pendingList(folder, {"iso_latch"});
    ScriptRun run = mapCheck("--pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 0) << run.error;
    EXPECT_EQ(resultLine(run.output, sample, "iso_latch"), listedLack(sample, "iso_latch", lacksLatch, pending));
    EXPECT_NE(run.output.find("map_check: " + pending + " lists map:iso_latch\n"), std::string::npos) << run.output;
    EXPECT_NE(run.output.find("map_check: the lacks and the map rows of " + pending + " agree"), std::string::npos)
        << run.output;
}

TEST(MapCheck, LatchLibraryMapsBothDesigns) {
    TempFolder folder("spare-map", true);
    std::vector<std::string> cells = {isolateHigh, isolateLow, isolatingBuffer, buffer, inverter, latch};
    std::string library = handLibrary(folder, "every_cell.lib", cells);
    std::string pending = pendingList(folder, {});
    ScriptRun run = mapCheck("--pending " + pending + " " + library, folder);
    EXPECT_EQ(run.status, 0) << run.error;
    EXPECT_NE(run.output.find("map_check: " + pending + " lists no map row"), std::string::npos) << run.output;

    // The latch is mapped to the isolation latch and proven by induction
    std::string line = resultLine(run.output, library, "iso_latch");
    EXPECT_NE(line.find(" maps iso_latch with "), std::string::npos) << line;
    EXPECT_NE(line.find(latch + " x1"), std::string::npos) << line;
    EXPECT_NE(line.find("equivalent by equiv_simple and equiv_induct over async2sync latch models"), std::string::npos)
        << line;
    cellCount(line, cells);

    line = resultLine(run.output, library, "iso_wrapper");
    EXPECT_NE(line.find(" maps iso_wrapper with "), std::string::npos) << line;
    EXPECT_EQ(line.find(latch), std::string::npos) << line;
    cellCount(line, cells);
}

TEST(MapCheck, InverterAloneCannotMapIsoWrapper) {
    TempFolder folder("spare-map", true);
    std::string library = handLibrary(folder, "inverter.lib", {inverter});
    std::string pending = pendingList(folder, {"iso_latch", "iso_wrapper"});
    ScriptRun run = mapCheck("--pending " + pending + " " + library, folder);
    EXPECT_EQ(run.status, 0) << run.error;
    EXPECT_EQ(resultLine(run.output, library, "iso_wrapper"),
              listedLack(library, "iso_wrapper",
                         "a gate that is not affine, such as an AND or an OR, as every gate it holds is a buffer, an "
                         "inverter or an XOR",
                         pending));
    EXPECT_EQ(resultLine(run.output, library, "iso_latch"), listedLack(library, "iso_latch", lacksLatch, pending));
}

TEST(MapCheck, MonotoneGatesCannotMapIsoWrapper) {
    TempFolder folder("spare-map", true);
    std::string library = handLibrary(folder, "monotone.lib", {buffer, isolateHigh, isolateLow});
    std::string pending = pendingList(folder, {"iso_latch", "iso_wrapper"});
    ScriptRun run = mapCheck("--pending " + pending + " " + library, folder);
    EXPECT_EQ(run.status, 0) << run.error;
    EXPECT_EQ(resultLine(run.output, library, "iso_wrapper"),
              listedLack(library, "iso_wrapper", "an inverting gate, as every gate it holds is monotone", pending));
}

TEST(MapCheck, TwoGateFunctionsAreTooFewForAbc) {
    // The inverter and the isolating buffer build any function, but ABC maps with no fewer than three
    // gate functions; the sample holds three and maps
    TempFolder folder("spare-map", true);
    std::string library = handLibrary(folder, "two.lib", {inverter, isolatingBuffer});
    std::string pending = pendingList(folder, {"iso_latch", "iso_wrapper"});
    ScriptRun run = mapCheck("--pending " + pending + " " + library, folder);
    EXPECT_EQ(run.status, 0) << run.error;
    EXPECT_EQ(resultLine(run.output, library, "iso_wrapper"),
              listedLack(library, "iso_wrapper",
                         "a third gate function, as it holds 2 and ABC maps with no fewer than three", pending));
}

TEST(MapCheck, ForeignCellFails) {
    // The copy instantiates an isolation cell that the sample leaves out
    TempFolder folder("spare-map", true);
    ASSERT_TRUE(plantFault(folder, "map_foreign_cell"));
    std::string planted = plantedDesigns(folder);
    std::string pending = pendingList(folder, {"iso_latch"});
    ScriptRun run = mapCheck("--designs " + planted + " --pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("holds " + isolateHigh + " (instance "), std::string::npos) << run.error;
    EXPECT_NE(run.error.find("which is not a cell of the library"), std::string::npos) << run.error;
    EXPECT_EQ(run.output.find(" maps iso_wrapper"), std::string::npos) << run.output;
}

TEST(MapCheck, NonEquivalentNetlistFails) {
    // Synthesis reads the SYNTHESIS branch, the proof the design as a simulator reads it
    TempFolder folder("spare-map", true);
    ASSERT_TRUE(plantFault(folder, "map_inverted_clamp"));
    std::string planted = plantedDesigns(folder);
    std::string pending = pendingList(folder, {"iso_latch"});
    ScriptRun run = mapCheck("--designs " + planted + " --pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("iso_wrapper mapped with " + sample + " is not proven equal to the design"),
              std::string::npos)
        << run.error;
    EXPECT_NE(run.output.find("Unproven $equiv"), std::string::npos) << run.output;
    EXPECT_EQ(run.output.find(" maps iso_wrapper"), std::string::npos) << run.output;
}

TEST(MapCheck, NonEquivalentLatchFails) {
    // Synthesis latches while enable is low, the design while it is high
    TempFolder folder("spare-map", true);
    std::string library =
        handLibrary(folder, "every_cell.lib", {isolateHigh, isolateLow, isolatingBuffer, buffer, inverter, latch});
    ASSERT_TRUE(plantFault(folder, "map_inverted_latch_enable"));
    std::string planted = plantedDesigns(folder);
    std::string pending = pendingList(folder, {});
    ScriptRun run = mapCheck("--designs " + planted + " --pending " + pending + " " + library, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("iso_latch mapped with " + library + " is not proven equal to the design"),
              std::string::npos)
        << run.error;
}

TEST(MapCheck, UnexpectedWarningFails) {
    TempFolder folder("spare-map", true);
    ASSERT_TRUE(plantFault(folder, "map_stray_net"));
    std::string planted = plantedDesigns(folder);
    std::string pending = pendingList(folder, {"iso_latch"});
    ScriptRun run = mapCheck("--designs " + planted + " --pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("Identifier `\\stray' is implicitly declared"), std::string::npos) << run.error;
    EXPECT_NE(run.error.find("map_check: Yosys warned in synthesising iso_wrapper"), std::string::npos) << run.error;
}

TEST(MapCheck, MissingLibraryFails) {
    TempFolder folder("spare-map", true);
    std::string pending = pendingList(folder, {"iso_latch"});
    std::string absent = (folder.path / "absent.lib").string();
    ScriptRun run = mapCheck("--pending " + pending + " " + absent, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find(absent + " is missing or empty"), std::string::npos) << run.error;

    // A missing second library fails after the first
    run = mapCheck("--pending " + pending + " " + sample + " " + absent, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find(absent + " is missing or empty"), std::string::npos) << run.error;

    std::string empty = (folder.path / "empty.lib").string();
    std::ofstream(empty).close();
    run = mapCheck("--pending " + pending + " " + empty, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find(empty + " is missing or empty"), std::string::npos) << run.error;

    run = mapCheck("--pending " + pending, folder);
    EXPECT_EQ(run.status, 2);
    EXPECT_NE(run.error.find("usage: map_check.sh [--designs FOLDER] [--pending FILE] LIB..."), std::string::npos)
        << run.error;
    EXPECT_EQ(mapCheck("", folder).status, 2);
}

TEST(MapCheck, GarbledLibraryFails) {
    // The sample cut off inside its first cell
    TempFolder folder("spare-map", true);
    std::string text = readAll(sample);
    std::size_t cut = text.find("pin (\"Y\")");
    ASSERT_NE(cut, std::string::npos);
    std::string garbled = (folder.path / "garbled.lib").string();
    std::ofstream(garbled) << text.substr(0, cut);
    std::string pending = pendingList(folder, {});
    ScriptRun run = mapCheck("--pending " + pending + " " + garbled, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("Yosys cannot read " + garbled + ": "), std::string::npos) << run.error;
    EXPECT_NE(run.error.find(" line "), std::string::npos) << run.error;
}

TEST(MapCheck, MissingOrGarbledDesignFails) {
    TempFolder folder("spare-map", true);
    fs::create_directories(folder.path / "none");
    std::string pending = pendingList(folder, {"iso_latch"});
    ScriptRun run =
        mapCheck("--designs " + (folder.path / "none").string() + " --pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("no design"), std::string::npos) << run.error;

    ASSERT_TRUE(plantFault(folder, "map_truncated_expression"));
    std::string planted = plantedDesigns(folder);
    run = mapCheck("--designs " + planted + " --pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("Yosys cannot synthesise " + planted + "/iso_wrapper.v: "), std::string::npos)
        << run.error;
}

TEST(MapCheck, UnlistedLackFails) {
    // Rows of other checks and a key in a comment do not list the lack
    TempFolder folder("spare-map", true);
    std::string pending = (folder.path / "pending").string();
    std::ofstream(pending) << "# map:iso_latch  a key in a comment\n"
                              "spare_corner:map:iso_latch  a row of another check\n"
                              "paths:iso_latch  a row of another check\n";
    ScriptRun run = mapCheck("--pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("map_check: " + sample + " cannot map iso_latch: it lacks " + lacksLatch + ", and " +
                             pending + " lists no map:iso_latch row"),
              std::string::npos)
        << run.error;
    EXPECT_NE(run.output.find("map_check: " + pending + " lists no map row"), std::string::npos) << run.output;
    EXPECT_EQ(run.output.find("mapping iso_wrapper"), std::string::npos) << run.output;

    // A library that lacks both designs fails on whichever the list leaves out
    std::string library = handLibrary(folder, "inverter.lib", {inverter});
    pending = pendingList(folder, {"iso_latch"});
    run = mapCheck("--pending " + pending + " " + library, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_EQ(resultLine(run.output, library, "iso_latch"), listedLack(library, "iso_latch", lacksLatch, pending));
    EXPECT_NE(run.error.find(library + " cannot map iso_wrapper: it lacks "), std::string::npos) << run.error;
    EXPECT_NE(run.error.find(", and " + pending + " lists no map:iso_wrapper row"), std::string::npos) << run.error;

    pending = pendingList(folder, {"iso_wrapper"});
    run = mapCheck("--pending " + pending + " " + library, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find(library + " cannot map iso_latch: it lacks " + lacksLatch + ", and " + pending +
                             " lists no map:iso_latch row"),
              std::string::npos)
        << run.error;
    EXPECT_EQ(run.output.find("mapping iso_wrapper"), std::string::npos) << run.output;
}

TEST(MapCheck, StaleRowFails) {
    TempFolder folder("spare-map", true);
    std::string library =
        handLibrary(folder, "every_cell.lib", {isolateHigh, isolateLow, isolatingBuffer, buffer, inverter, latch});
    std::string pending = pendingList(folder, {"iso_latch"});
    ScriptRun run = mapCheck("--pending " + pending + " " + library, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(
        run.error.find("map_check: row map:iso_latch of " + pending + " stands, but every library maps iso_latch"),
        std::string::npos)
        << run.error;
    EXPECT_NE(resultLine(run.output, library, "iso_latch").find(" maps iso_latch with "), std::string::npos);
    EXPECT_EQ(run.output.find(" agree"), std::string::npos) << run.output;

    // The row stands while one library lacks the latch, whichever comes first
    run = mapCheck("--pending " + pending + " " + sample + " " + library, folder);
    EXPECT_EQ(run.status, 0) << run.error;
    EXPECT_EQ(resultLine(run.output, sample, "iso_latch"), listedLack(sample, "iso_latch", lacksLatch, pending));
    run = mapCheck("--pending " + pending + " " + library + " " + sample, folder);
    EXPECT_EQ(run.status, 0) << run.error;
    EXPECT_EQ(resultLine(run.output, sample, "iso_latch"), listedLack(sample, "iso_latch", lacksLatch, pending));

    // A stale row fails beside one that stands
    pending = pendingList(folder, {"iso_latch", "iso_wrapper"});
    run = mapCheck("--pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(
        run.error.find("map_check: row map:iso_wrapper of " + pending + " stands, but every library maps iso_wrapper"),
        std::string::npos)
        << run.error;
    EXPECT_EQ(run.error.find("row map:iso_latch"), std::string::npos) << run.error;
}

TEST(MapCheck, RowForUnknownDesignFails) {
    // Each key just past a design's stem, and a design that the designs folder does not hold
    TempFolder folder("spare-map", true);
    std::string pending = (folder.path / "pending").string();
    for (std::string key :
         {"map:iso_flop", "map:iso_latch.v", "map:iso_latch/ss_n40C_1v28", "map:Iso_latch", "map:iso_latc", "map:"}) {
        std::ofstream(pending) << "map:iso_latch  the sample leaves out the latch\n" << key << "  no such design\n";
        ScriptRun run = mapCheck("--pending " + pending + " " + sample, folder);
        EXPECT_EQ(run.status, 1) << key;
        EXPECT_NE(run.error.find("map_check: " + pending + ":2: row " + key + " names no design in " + designs),
                  std::string::npos)
            << run.error;
        EXPECT_EQ(run.output.find("in Yosys"), std::string::npos) << run.output;
    }

    fs::create_directories(folder.path / "wrapper");
    fs::copy_file(designs + "/iso_wrapper.v", folder.path / "wrapper/iso_wrapper.v");
    std::string wrapper = (folder.path / "wrapper").string();
    pending = pendingList(folder, {"iso_latch"});
    ScriptRun run = mapCheck("--designs " + wrapper + " --pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("map_check: " + pending + ":2: row map:iso_latch names no design in " + wrapper),
              std::string::npos)
        << run.error;
}

TEST(MapCheck, MissingPendingListFails) {
    TempFolder folder("spare-map", true);
    std::string absent = (folder.path / "absent").string();
    ScriptRun run = mapCheck("--pending " + absent + " " + sample, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("map_check: the pending list " + absent + " is missing or not a file"),
              std::string::npos)
        << run.error;
    EXPECT_EQ(run.output.find("in Yosys"), std::string::npos) << run.output;

    std::string folderPath = folder.path.string();
    run = mapCheck("--pending " + folderPath + " " + sample, folder);
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("map_check: the pending list " + folderPath + " is missing or not a file"),
              std::string::npos)
        << run.error;
}

TEST(MapCheck, RowWithoutReasonFails) {
    // A row of any check needs a reason; blanks after the key are none
    TempFolder folder("spare-map", true);
    std::string pending = (folder.path / "pending").string();
    const std::vector<std::pair<std::string, std::string>> rows = {
        {"map:iso_latch", "map:iso_latch"}, {"map:iso_latch \t ", "map:iso_latch"}, {"  build:eop", "build:eop"}};
    for (const auto& [row, key] : rows) {
        std::ofstream(pending) << "# Designs that the sample cannot map\n"
                                  "paths:latch_chain  a row of another check\n"
                                  "\n"
                               << row << "\n";
        ScriptRun run = mapCheck("--pending " + pending + " " + sample, folder);
        EXPECT_EQ(run.status, 1) << row;
        EXPECT_NE(run.error.find("map_check: " + pending + ":4: row " + key + " has no reason"), std::string::npos)
            << run.error;
        EXPECT_EQ(run.output.find("in Yosys"), std::string::npos) << run.output;
    }

    // A one-word reason, an indented comment and a last line without a newline pass
    std::ofstream(pending) << "  # Designs that the sample cannot map\n"
                              "map:iso_latch\tlatch";
    ScriptRun run = mapCheck("--pending " + pending + " " + sample, folder);
    EXPECT_EQ(run.status, 0) << run.error;
    EXPECT_EQ(resultLine(run.output, sample, "iso_latch"), listedLack(sample, "iso_latch", lacksLatch, pending));
}

}  // namespace spare

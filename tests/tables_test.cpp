// Tables file tests
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <string>

#include <gtest/gtest.h>

#include "liberty/tables.h"

namespace spare {
namespace {

namespace fs = std::filesystem;

class TablesFile : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = fs::temp_directory_path() / ("tables_test_" + std::to_string(::getpid()));
        fs::remove_all(folder_);
    }
    void TearDown() override { fs::remove_all(folder_); }

    std::string path(const std::string& name) const { return (folder_ / name).string(); }

    std::string write(const std::string& name, const std::string& text) const {
        fs::create_directories(folder_);
        std::ofstream(path(name)) << text;
        return path(name);
    }

    // Message of the TablesError the call throws, or a failure when it throws none
    template <typename Call>
    static std::string errorOf(Call call) {
        try {
            call();
        } catch (const TablesError& error) {
            return error.what();
        }
        ADD_FAILURE() << "no TablesError was thrown";
        return {};
    }

    fs::path folder_;
};

Matrix grid(double base) {
    return {{base + 0.001, base + 0.002}, {base + 0.011, base + 0.012}, {base + 0.021, base + 0.022}};
}

CellTables sample() {
    CellTables cell;
    cell.cell = "made_up_nand2_1";
    cell.corner = "ss_n40C_1v28";
    cell.process = "ss";
    cell.voltage = 1.28;
    cell.temperature = -40;
    cell.pins = {{"A", 0.0012150000000000001, 0.001145}, {"B", 0.0021, 0.0022}};
    cell.leakage = {{"!A&!B", 7.9e-5}, {"A&B", 1.0e-5}};
    ArcTables arc;
    arc.related_pin = "A";
    arc.pin = "Y";
    arc.timing_sense = "negative_unate";
    arc.timing_type = "combinational";
    arc.index_1 = {0.01, 0.1 / 3, 5.0};
    arc.index_2 = {0.0005, 0.0961404};
    arc.cell_rise = grid(1);
    arc.cell_fall = grid(2);
    arc.rise_transition = grid(3);
    arc.fall_transition = grid(4);
    arc.rise_power = grid(-5);
    arc.fall_power = grid(6);
    cell.arcs.push_back(arc);
    arc.related_pin = "B";
    arc.cell_rise = grid(7);
    cell.arcs.push_back(arc);
    return cell;
}

// A latch's tables: constraints unequal at every corner, rise against fall, setup against hold
CellTables latchSample() {
    CellTables cell = sample();
    cell.cell = "made_up_latch_1";
    ConstraintTables setup;
    setup.related_pin = "SLEEP_B";
    setup.pin = "D";
    setup.timing_type = "setup_falling";
    setup.index_1 = {0.01, 2.5, 5.0};
    setup.index_2 = {0.02, 1.5};
    setup.rise_constraint = grid(0.3);
    setup.fall_constraint = grid(0.6);
    ConstraintTables hold = setup;
    hold.timing_type = "hold_falling";
    hold.rise_constraint = grid(-0.4);
    hold.fall_constraint = grid(-0.7);
    cell.constraints = {setup, hold};
    cell.pulses = {{"SLEEP_B", {0.01, 2.5, 5.0}, {0.25, 0.375, 0.8125}, {}}};
    return cell;
}

void expectEqual(const CellTables& read, const CellTables& written) {
    EXPECT_EQ(nlohmann::json(read), nlohmann::json(written));
    EXPECT_EQ(read.cell, written.cell);
    EXPECT_EQ(read.voltage, written.voltage);
    EXPECT_EQ(read.pins[0].rise_capacitance, written.pins[0].rise_capacitance);
    ASSERT_EQ(read.arcs.size(), written.arcs.size());
    EXPECT_EQ(read.arcs[1].index_1, written.arcs[1].index_1);
    EXPECT_EQ(read.arcs[1].cell_rise, written.arcs[1].cell_rise);
    EXPECT_EQ(read.arcs[0].rise_power, written.arcs[0].rise_power);
    EXPECT_EQ(read.leakage[1].when, written.leakage[1].when);
}

TEST_F(TablesFile, RoundTrip) {
    const std::string target = path("tables/ss_n40C_1v28/made_up_nand2_1.json");
    CellTables written = sample();
    writeCellTables(target, written);
    expectEqual(readCellTables(target), written);

    // Only the file itself is left in its folder
    int entries = 0;
    for (const auto& entry : fs::directory_iterator(fs::path(target).parent_path())) {
        EXPECT_EQ(entry.path().filename(), "made_up_nand2_1.json");
        ++entries;
    }
    EXPECT_EQ(entries, 1);

    // Field names follow the structs
    std::ifstream in(target);
    nlohmann::json document = nlohmann::json::parse(in);
    EXPECT_TRUE(document.at("arcs").at(0).contains("rise_transition"));
    EXPECT_TRUE(document.at("pins").at(0).contains("fall_capacitance"));
    EXPECT_TRUE(document.at("leakage").at(0).contains("when"));
}

TEST_F(TablesFile, OverwriteReplacesFile) {
    const std::string target = path("cell.json");
    CellTables first = sample();
    writeCellTables(target, first);
    CellTables second = sample();
    second.arcs[0].cell_fall[2][1] = 9.5;
    writeCellTables(target, second);
    EXPECT_EQ(readCellTables(target).arcs[0].cell_fall[2][1], 9.5);
}

TEST_F(TablesFile, WrongShapeNamesFile) {
    nlohmann::json document = sample();
    document["arcs"][1]["fall_transition"][2].erase(1);
    const std::string shortRow = write("short_row.json", document.dump(1));
    std::string message = errorOf([&] { readCellTables(shortRow); });
    EXPECT_NE(message.find(shortRow), std::string::npos) << message;
    EXPECT_NE(message.find("fall_transition"), std::string::npos) << message;

    document = sample();
    document["arcs"][0]["cell_rise"][0].push_back(1.0);
    const std::string longRow = write("long_row.json", document.dump(1));
    message = errorOf([&] { readCellTables(longRow); });
    EXPECT_NE(message.find(longRow), std::string::npos) << message;

    document = sample();
    document["arcs"][0]["rise_power"].push_back({1.0, 2.0});
    const std::string extraRow = write("extra_row.json", document.dump(1));
    message = errorOf([&] { readCellTables(extraRow); });
    EXPECT_NE(message.find(extraRow), std::string::npos) << message;
    EXPECT_NE(message.find("rise_power"), std::string::npos) << message;

    CellTables cell = sample();
    cell.arcs[0].index_2.push_back(0.2);
    EXPECT_THROW(writeCellTables(path("bad_write.json"), cell), TablesError);
    EXPECT_FALSE(fs::exists(path("bad_write.json")));
}

TEST_F(TablesFile, IndexNotIncreasingFails) {
    nlohmann::json document = sample();
    document["arcs"][0]["index_1"][2] = 0.1 / 3;
    const std::string file = write("flat_index.json", document.dump(1));
    std::string message = errorOf([&] { readCellTables(file); });
    EXPECT_NE(message.find("index_1"), std::string::npos) << message;
}

TEST_F(TablesFile, GarbledJsonNamesFileAndLine) {
    std::string text = nlohmann::json(sample()).dump(1);
    auto at = text.find("\"corner\"");
    text.insert(at, "@");
    const std::string file = write("garbled.json", text);
    std::string message = errorOf([&] { readCellTables(file); });
    const auto line = std::count(text.begin(), text.begin() + static_cast<long>(at), '\n') + 1;
    EXPECT_NE(message.find(file + ":" + std::to_string(line) + ":"), std::string::npos) << message;

    const std::string truncated = write("truncated.json", "{\n \"cell\": \"x\",\n");
    message = errorOf([&] { readCellTables(truncated); });
    EXPECT_NE(message.find(truncated + ":3:"), std::string::npos) << message;
}

TEST_F(TablesFile, MissingFieldNamesFile) {
    nlohmann::json document = sample();
    document["arcs"][0].erase("cell_fall");
    const std::string file = write("missing_field.json", document.dump(1));
    std::string message = errorOf([&] { readCellTables(file); });
    EXPECT_NE(message.find(file), std::string::npos) << message;
    EXPECT_NE(message.find("cell_fall"), std::string::npos) << message;

    document = sample();
    document["voltage"] = "1.28";
    const std::string typed = write("string_voltage.json", document.dump(1));
    message = errorOf([&] { readCellTables(typed); });
    EXPECT_NE(message.find(typed), std::string::npos) << message;
}

TEST_F(TablesFile, MissingFileNamesIt) {
    const std::string file = path("absent.json");
    std::string message = errorOf([&] { readCellTables(file); });
    EXPECT_NE(message.find(file), std::string::npos) << message;
}

TEST_F(TablesFile, NanRejected) {
    CellTables cell = sample();
    cell.arcs[1].cell_fall[1][0] = std::numeric_limits<double>::quiet_NaN();
    std::string message = errorOf([&] { writeCellTables(path("nan.json"), cell); });
    EXPECT_NE(message.find("cell_fall"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(path("nan.json")));

    cell = sample();
    cell.pins[1].fall_capacitance = std::numeric_limits<double>::infinity();
    EXPECT_THROW(writeCellTables(path("inf.json"), cell), TablesError);

    // NaN as JSON writes it (null), and as a bare word
    nlohmann::json document = sample();
    document["arcs"][0]["cell_rise"][1][1] = nullptr;
    const std::string null = write("null.json", document.dump(1));
    message = errorOf([&] { readCellTables(null); });
    EXPECT_NE(message.find(null), std::string::npos) << message;

    std::string text = nlohmann::json(sample()).dump(1);
    text.replace(text.find("1.28"), 4, "NaN");
    const std::string bare = write("bare_nan.json", text);
    message = errorOf([&] { readCellTables(bare); });
    EXPECT_NE(message.find(bare + ":"), std::string::npos) << message;
}

TEST_F(TablesFile, LatchRoundTrip) {
    const std::string target = path("made_up_latch_1.json");
    CellTables written = latchSample();
    writeCellTables(target, written);
    CellTables read = readCellTables(target);
    EXPECT_EQ(nlohmann::json(read), nlohmann::json(written));
    ASSERT_EQ(read.constraints.size(), 2u);
    EXPECT_EQ(read.constraints[0].timing_type, "setup_falling");
    EXPECT_EQ(read.constraints[1].timing_type, "hold_falling");
    EXPECT_EQ(read.constraints[0].related_pin, "SLEEP_B");
    EXPECT_EQ(read.constraints[0].pin, "D");
    EXPECT_EQ(read.constraints[1].index_1, written.constraints[1].index_1);
    EXPECT_EQ(read.constraints[1].index_2, written.constraints[1].index_2);
    EXPECT_EQ(read.constraints[0].rise_constraint, written.constraints[0].rise_constraint);
    EXPECT_EQ(read.constraints[0].fall_constraint, written.constraints[0].fall_constraint);
    EXPECT_EQ(read.constraints[1].rise_constraint, written.constraints[1].rise_constraint);
    EXPECT_EQ(read.constraints[1].fall_constraint, written.constraints[1].fall_constraint);
    ASSERT_EQ(read.pulses.size(), 1u);
    EXPECT_EQ(read.pulses[0].pin, "SLEEP_B");
    EXPECT_EQ(read.pulses[0].index_1, written.pulses[0].index_1);
    EXPECT_EQ(read.pulses[0].high, written.pulses[0].high);

    std::ifstream in(target);
    nlohmann::json document = nlohmann::json::parse(in);
    EXPECT_TRUE(document.at("constraints").at(0).contains("fall_constraint"));
    EXPECT_TRUE(document.at("pulses").at(0).contains("high"));
}

TEST_F(TablesFile, FileWithoutLatchTablesReads) {
    nlohmann::json document = latchSample();
    document.erase("constraints");
    document.erase("pulses");
    const std::string older = write("older.json", document.dump(1));
    CellTables read = readCellTables(older);
    EXPECT_TRUE(read.constraints.empty());
    EXPECT_TRUE(read.pulses.empty());
    EXPECT_EQ(read.arcs.size(), 2u);

    // A present but garbled list still fails
    document["constraints"] = "setup_falling";
    const std::string garbled = write("garbled_constraints.json", document.dump(1));
    std::string message = errorOf([&] { readCellTables(garbled); });
    EXPECT_NE(message.find(garbled), std::string::npos) << message;

    document = latchSample();
    document["pulses"][0].erase("high");
    const std::string missing = write("missing_high.json", document.dump(1));
    message = errorOf([&] { readCellTables(missing); });
    EXPECT_NE(message.find(missing), std::string::npos) << message;
    EXPECT_NE(message.find("high"), std::string::npos) << message;
}

TEST_F(TablesFile, ConstraintShapeNamesTable) {
    // A row too many, in the fall table of the hold check
    nlohmann::json document = latchSample();
    document["constraints"][1]["fall_constraint"].push_back({1.0, 2.0});
    const std::string extraRow = write("extra_row.json", document.dump(1));
    std::string message = errorOf([&] { readCellTables(extraRow); });
    EXPECT_NE(message.find(extraRow), std::string::npos) << message;
    EXPECT_NE(message.find("hold_falling fall_constraint"), std::string::npos) << message;
    EXPECT_NE(message.find("4 rows for 3"), std::string::npos) << message;

    // A row too short, in the rise table of the setup check
    document = latchSample();
    document["constraints"][0]["rise_constraint"][2].erase(1);
    const std::string shortRow = write("short_row.json", document.dump(1));
    message = errorOf([&] { readCellTables(shortRow); });
    EXPECT_NE(message.find("setup_falling rise_constraint row 2"), std::string::npos) << message;

    // A row missing
    CellTables cell = latchSample();
    cell.constraints[0].fall_constraint.pop_back();
    message = errorOf([&] { checkCellTables(cell, "cell made_up_latch_1"); });
    EXPECT_NE(message.find("cell made_up_latch_1"), std::string::npos) << message;
    EXPECT_NE(message.find("setup_falling fall_constraint"), std::string::npos) << message;
}

TEST_F(TablesFile, ConstraintNanNamesTable) {
    CellTables cell = latchSample();
    cell.constraints[1].rise_constraint[2][1] = std::numeric_limits<double>::quiet_NaN();
    std::string message = errorOf([&] { writeCellTables(path("nan.json"), cell); });
    EXPECT_NE(message.find("hold_falling rise_constraint[2][1]"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(path("nan.json")));

    nlohmann::json document = latchSample();
    document["constraints"][0]["fall_constraint"][0][0] = nullptr;
    const std::string null = write("null.json", document.dump(1));
    message = errorOf([&] { readCellTables(null); });
    EXPECT_NE(message.find(null), std::string::npos) << message;
}

TEST_F(TablesFile, ConstraintIndexNotIncreasingFails) {
    // Equal neighbours are one step past the limit
    for (const char* index : {"index_1", "index_2"}) {
        SCOPED_TRACE(index);
        nlohmann::json document = latchSample();
        document["constraints"][1][index][1] = document["constraints"][1][index][0];
        const std::string file = write(std::string("flat_") + index + ".json", document.dump(1));
        std::string message = errorOf([&] { readCellTables(file); });
        EXPECT_NE(message.find(file), std::string::npos) << message;
        EXPECT_NE(message.find(std::string("hold_falling ") + index + " is not increasing"), std::string::npos)
            << message;
    }

    CellTables cell = latchSample();
    cell.constraints[0].index_2.clear();
    cell.constraints[0].rise_constraint = {{}, {}, {}};
    cell.constraints[0].fall_constraint = {{}, {}, {}};
    std::string message = errorOf([&] { checkCellTables(cell, "cell made_up_latch_1"); });
    EXPECT_NE(message.find("setup_falling index_2 is empty"), std::string::npos) << message;
}

TEST_F(TablesFile, NegativeConstraintsPass) {
    CellTables cell = latchSample();
    cell.constraints[0].rise_constraint[0][0] = -3.5;
    EXPECT_NO_THROW(checkCellTables(cell, "cell made_up_latch_1"));
}

TEST_F(TablesFile, PulseChecksNameTable) {
    // One width short of the index
    CellTables cell = latchSample();
    cell.pulses[0].high.pop_back();
    std::string message = errorOf([&] { checkCellTables(cell, "cell made_up_latch_1"); });
    EXPECT_NE(message.find("pulse SLEEP_B high has 2 entries for 3"), std::string::npos) << message;

    // One too many
    cell = latchSample();
    cell.pulses[0].high.push_back(1.0);
    message = errorOf([&] { checkCellTables(cell, "cell made_up_latch_1"); });
    EXPECT_NE(message.find("pulse SLEEP_B high has 4 entries for 3"), std::string::npos) << message;

    // A width of zero is past the limit, the least positive width is not
    cell = latchSample();
    cell.pulses[0].high[1] = 0;
    message = errorOf([&] { checkCellTables(cell, "cell made_up_latch_1"); });
    EXPECT_NE(message.find("pulse SLEEP_B high[1] is not a positive width"), std::string::npos) << message;
    cell.pulses[0].high[1] = std::numeric_limits<double>::denorm_min();
    EXPECT_NO_THROW(checkCellTables(cell, "cell made_up_latch_1"));
    cell.pulses[0].high[1] = -0.25;
    EXPECT_THROW(checkCellTables(cell, "cell made_up_latch_1"), TablesError);

    cell = latchSample();
    cell.pulses[0].high[2] = std::numeric_limits<double>::infinity();
    message = errorOf([&] { checkCellTables(cell, "cell made_up_latch_1"); });
    EXPECT_NE(message.find("pulse SLEEP_B high[2]"), std::string::npos) << message;

    nlohmann::json document = latchSample();
    document["pulses"][0]["index_1"][2] = 2.5;
    const std::string file = write("flat_pulse.json", document.dump(1));
    message = errorOf([&] { readCellTables(file); });
    EXPECT_NE(message.find(file), std::string::npos) << message;
    EXPECT_NE(message.find("pulse SLEEP_B index_1 is not increasing"), std::string::npos) << message;
}

}  // namespace
}  // namespace spare

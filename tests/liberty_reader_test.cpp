// Liberty reader tests
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

#include <gtest/gtest.h>

#include "liberty/reader.h"

namespace spare {
namespace {

namespace fs = std::filesystem;

const std::string kSmall = std::string(SPARE_SOURCE_DIR) + "/tests/cases/liberty/small.lib";
const std::string kKit = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib";
const std::string kInverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
const std::string kIsolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const std::string kLatchCell = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::string kLatch = std::string(SPARE_SOURCE_DIR) + "/tests/cases/liberty/latch.lib";

std::string readText(const std::string& path) {
    std::ifstream in(path);
    return std::string(std::istreambuf_iterator<char>(in), {});
}

// Copy of a test library (the small one unless named) with one edit, in a folder of its own
class EditedLibrary {
public:
    EditedLibrary(const std::string& from, const std::string& to, const std::string& source = kSmall) {
        static int count = 0;
        folder_ = fs::temp_directory_path() /
                  ("liberty_reader_" + std::to_string(::getpid()) + "_" + std::to_string(++count));
        fs::create_directories(folder_);
        path_ = (folder_ / "edited.lib").string();
        std::string text = readText(source);
        auto at = text.find(from);
        if (at == std::string::npos) throw std::runtime_error("edit '" + from + "' not found in " + source);
        text.replace(at, from.size(), to);
        std::ofstream(path_) << text;
    }
    ~EditedLibrary() { fs::remove_all(folder_); }
    const std::string& path() const { return path_; }

private:
    fs::path folder_;
    std::string path_;
};

// Message of the LibertyError the call throws, or a failure when it throws none
template <typename Call>
std::string errorOf(Call call) {
    try {
        call();
    } catch (const LibertyError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no LibertyError was thrown";
    return {};
}

TEST(LibertyReader, ParsesGroupsAndAttributes) {
    LibertyGroup library = parseLiberty(kSmall);
    EXPECT_EQ(library.type, "library");
    ASSERT_EQ(library.args.size(), 1u);
    EXPECT_EQ(library.args[0], "small_tt_025C_1v80");
    EXPECT_EQ(library.line, 2);

    ASSERT_NE(library.attribute("time_unit"), nullptr);
    EXPECT_EQ(*library.attribute("time_unit"), "1ns");
    EXPECT_EQ(*library.attribute("default_wire_load_mode"), "top");
    EXPECT_EQ(*library.attribute("default_wire_load"), "Small");
    EXPECT_EQ(library.attribute("no_such_attribute"), nullptr);

    const auto* load = library.complexAttribute("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_EQ(*load, (std::vector<std::string>{"1.0000000000", "pf"}));
    const auto* define = library.complexAttribute("define");
    ASSERT_NE(define, nullptr);
    EXPECT_EQ(*define, (std::vector<std::string>{"driver_model", "library", "string"}));

    EXPECT_EQ(library.children("cell").size(), 2u);
    EXPECT_EQ(library.children("lu_table_template").size(), 3u);
    const LibertyGroup* pattern = library.child("lu_table_template", "del_1_3_2");
    ASSERT_NE(pattern, nullptr);
    EXPECT_EQ(pattern->line, 49);
    EXPECT_EQ(*pattern->attribute("variable_2"), "total_output_net_capacitance");
    EXPECT_EQ(library.child("lu_table_template", "del_9_9_9"), nullptr);

    const LibertyGroup* cell = library.child("cell", "small_nand2_1");
    ASSERT_NE(cell, nullptr);
    const LibertyGroup* leakage = cell->children("leakage_power").front();
    EXPECT_TRUE(leakage->args.empty());
    EXPECT_EQ(*leakage->attribute("when"), "!A&!B");
}

TEST(LibertyReader, KeepsOnlyListedCells) {
    LibertyGroup library = parseLiberty(kSmall, {"small_inv_1"});
    ASSERT_EQ(library.children("cell").size(), 1u);
    EXPECT_NE(library.child("cell", "small_inv_1"), nullptr);
    EXPECT_NE(library.child("lu_table_template", "del_1_2_2"), nullptr);
}

TEST(LibertyReader, BackslashContinuationsAndOddSpacing) {
    LibertyGroup group = parseLibertyText("library (x) {\n"
                                          "  values(\"1, 2\", \\\n"
                                          "    \"3,  4\" \\  \n"
                                          "  );\n"
                                          "  name : \"a \\\nb\" ;\n"
                                          "  empty () { }\n"
                                          "}\n",
                                          "odd.lib");
    ASSERT_NE(group.complexAttribute("values"), nullptr);
    EXPECT_EQ(*group.complexAttribute("values"), (std::vector<std::string>{"1, 2", "3,  4"}));
    EXPECT_EQ(numberList(group.complexAttribute("values")->back()), (std::vector<double>{3, 4}));
    EXPECT_EQ(*group.attribute("name"), "a b");
    ASSERT_EQ(group.groups.size(), 1u);
    EXPECT_EQ(group.groups[0].line, 7);
}

TEST(LibertyReader, NumberListRejectsGarbage) {
    EXPECT_EQ(numberList(" 0.0000000000,  8.333333300"), (std::vector<double>{0.0, 8.3333333}));
    EXPECT_EQ(numberList("-1e-3"), (std::vector<double>{-1e-3}));
    EXPECT_THROW(numberList("1, x"), LibertyError);
    EXPECT_THROW(numberList("1,,2"), LibertyError);
    EXPECT_THROW(numberList("1, 2,"), LibertyError);
    EXPECT_THROW(numberList(""), LibertyError);
    EXPECT_THROW(numberList("1.5.2"), LibertyError);
}

TEST(LibertyReader, ThresholdsAsFractions) {
    ShippedLibrary shipped = ShippedLibrary::read(kSmall, {"small_nand2_1"});
    EXPECT_EQ(shipped.name(), "small_tt_025C_1v80");
    EXPECT_EQ(shipped.path(), kSmall);
    Thresholds thresholds = shipped.thresholds();
    EXPECT_DOUBLE_EQ(thresholds.input_rise, 0.50);
    EXPECT_DOUBLE_EQ(thresholds.input_fall, 0.45);
    EXPECT_DOUBLE_EQ(thresholds.output_rise, 0.55);
    EXPECT_DOUBLE_EQ(thresholds.output_fall, 0.48);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_rise, 0.20);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_fall, 0.10);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_rise, 0.80);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_fall, 0.90);
    EXPECT_DOUBLE_EQ(thresholds.slew_derate, 0.6);
    EXPECT_DOUBLE_EQ(shipped.defaultMaxTransition(), 1.5);
}

TEST(LibertyReader, DriverWaveform) {
    DriverWaveform waveform = ShippedLibrary::read(kSmall, {}).driverWaveform();
    EXPECT_EQ(waveform.slews, (std::vector<double>{0.01, 0.1, 1.5}));
    EXPECT_EQ(waveform.voltages, (std::vector<double>{0.0, 0.5, 1.0}));
    ASSERT_EQ(waveform.times.size(), 3u);
    EXPECT_EQ(waveform.times[0], (std::vector<double>{0.0, 0.0083333333, 0.016666667}));
    EXPECT_EQ(waveform.times[2], (std::vector<double>{0.0, 1.25, 2.5}));
}

TEST(LibertyReader, GridFromOwnIndices) {
    Grid grid = ShippedLibrary::read(kSmall, {"small_nand2_1"}).timingGrid("small_nand2_1", "Y", "A");
    EXPECT_EQ(grid.index_1, (std::vector<double>{0.02, 0.2, 1.2}));
    EXPECT_EQ(grid.index_2, (std::vector<double>{0.0005, 0.03}));
}

TEST(LibertyReader, GridFallsBackToTemplate) {
    Grid grid = ShippedLibrary::read(kSmall, {"small_nand2_1"}).timingGrid("small_nand2_1", "Y", "B");
    EXPECT_EQ(grid.index_1, (std::vector<double>{0.01, 0.1, 1.5}));
    EXPECT_EQ(grid.index_2, (std::vector<double>{0.001, 0.02}));
}

TEST(LibertyReader, MissingArcNamesCellAndPins) {
    ShippedLibrary shipped = ShippedLibrary::read(kSmall, {"small_nand2_1"});
    std::string message = errorOf([&] { shipped.timingGrid("small_nand2_1", "Y", "C"); });
    EXPECT_NE(message.find("small_nand2_1"), std::string::npos) << message;
    EXPECT_NE(message.find("C -> Y"), std::string::npos) << message;
    message = errorOf([&] { shipped.timingGrid("small_nand2_1", "Z", "A"); });
    EXPECT_NE(message.find("no pin Z"), std::string::npos) << message;
    message = errorOf([&] { shipped.timingGrid("small_inv_1", "Y", "A"); });
    EXPECT_NE(message.find("small_inv_1"), std::string::npos) << message;
}

TEST(LibertyReader, MissingCellNamesCellAndFile) {
    std::string message = errorOf([] { ShippedLibrary::read(kSmall, {"small_nand2_1", "small_nor2_1"}); });
    EXPECT_NE(message.find("small_nor2_1"), std::string::npos) << message;
    EXPECT_NE(message.find(kSmall), std::string::npos) << message;
}

TEST(LibertyReader, MissingFileNamesIt) {
    const std::string path = "/nonexistent/spare/missing.lib";
    std::string message = errorOf([&] { ShippedLibrary::read(path, {}); });
    EXPECT_NE(message.find(path), std::string::npos) << message;
    message = errorOf([&] { parseLiberty(path); });
    EXPECT_NE(message.find(path), std::string::npos) << message;
}

TEST(LibertyReader, UnbalancedBraceNamesLine) {
    // Group left open: the error points at the opening line of the outer group
    std::string message = errorOf([] { parseLibertyText("library (x) {\n  a : 1;\n  cell (c) {\n  b : 2;\n}\n", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:1:", 0), 0u) << message;
    EXPECT_NE(message.find("group library is not closed"), std::string::npos) << message;

    // One brace too many
    message = errorOf([] { parseLibertyText("library (x) {\n  a : 1;\n}\n}\n", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:4:", 0), 0u) << message;

    // A skipped cell is still checked
    message = errorOf([] { parseLibertyText("library (x) {\n cell (a) {\n  pin (b) {\n }\n", "garbled.lib", {"c"}); });
    EXPECT_EQ(message.rfind("garbled.lib:2:", 0), 0u) << message;
}

TEST(LibertyReader, UnterminatedStringNamesLine) {
    std::string message = errorOf([] { parseLibertyText("library (x) {\n  a : \"1ns;\n  b : 2;\n}\n", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:2:", 0), 0u) << message;
    EXPECT_NE(message.find("unterminated string"), std::string::npos) << message;

    message = errorOf([] { parseLibertyText("library (x) {\n\n  a : \"1ns", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:3:", 0), 0u) << message;

    message = errorOf([] {
        parseLibertyText("library (x) {\n cell (a) {\n  b : \"c;\n }\n}\n", "garbled.lib", {"other"});
    });
    EXPECT_EQ(message.rfind("garbled.lib:3:", 0), 0u) << message;
}

TEST(LibertyReader, UnterminatedCommentNamesLine) {
    std::string message = errorOf([] { parseLibertyText("library (x) {\n  a : 1;\n  /* open\n\n}\n", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:3:", 0), 0u) << message;
    EXPECT_NE(message.find("unterminated comment"), std::string::npos) << message;
}

TEST(LibertyReader, MissingSemicolonNamesLine) {
    std::string message = errorOf([] { parseLibertyText("library (x) {\n  a : 1\n  b : 2;\n}\n", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:2:", 0), 0u) << message;
    EXPECT_NE(message.find("missing ';'"), std::string::npos) << message;

    message = errorOf([] { parseLibertyText("library (x) {\n  a : 1;\n  index_1(\"1, 2\")\n}\n", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:3:", 0), 0u) << message;
}

TEST(LibertyReader, OtherGarbleNamesLine) {
    std::string message = errorOf([] { parseLibertyText("library (x) {\n  a = 1;\n}\n", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:2:", 0), 0u) << message;
    message = errorOf([] { parseLibertyText("library (x) {\n  a (1, 2;\n}\n", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:2:", 0), 0u) << message;
    message = errorOf([] { parseLibertyText("library (x) {\n  a : 1; \\ b\n}\n", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:2:", 0), 0u) << message;
    message = errorOf([] { parseLibertyText("/* nothing */\n", "garbled.lib"); });
    EXPECT_EQ(message.rfind("garbled.lib:2:", 0), 0u) << message;
}

TEST(LibertyReader, MissingThresholdNamesAttribute) {
    EditedLibrary edited("    output_threshold_pct_fall : 48.000000000;\n", "");
    ShippedLibrary shipped = ShippedLibrary::read(edited.path(), {});
    std::string message = errorOf([&] { shipped.thresholds(); });
    EXPECT_NE(message.find("output_threshold_pct_fall"), std::string::npos) << message;
    EXPECT_NE(message.find(edited.path()), std::string::npos) << message;
}

TEST(LibertyReader, GarbledThresholdFails) {
    EditedLibrary edited("slew_derate_from_library : 0.6000000000;", "slew_derate_from_library : fast;");
    std::string message = errorOf([&] { ShippedLibrary::read(edited.path(), {}).thresholds(); });
    EXPECT_NE(message.find("slew_derate_from_library"), std::string::npos) << message;
}

TEST(LibertyReader, ThresholdPastLimitsFails) {
    EditedLibrary over("slew_upper_threshold_pct_rise :  80.00000000;", "slew_upper_threshold_pct_rise : 100.5;");
    std::string message = errorOf([&] { ShippedLibrary::read(over.path(), {}).thresholds(); });
    EXPECT_NE(message.find("slew_upper_threshold_pct_rise"), std::string::npos) << message;

    EditedLibrary full("slew_upper_threshold_pct_rise :  80.00000000;", "slew_upper_threshold_pct_rise : 100;");
    EXPECT_DOUBLE_EQ(ShippedLibrary::read(full.path(), {}).thresholds().slew_upper_rise, 1.0);

    EditedLibrary crossed("slew_lower_threshold_pct_fall : 10.000000000;", "slew_lower_threshold_pct_fall : 90;");
    message = errorOf([&] { ShippedLibrary::read(crossed.path(), {}).thresholds(); });
    EXPECT_NE(message.find("lower threshold"), std::string::npos) << message;
}

TEST(LibertyReader, DriverWaveformRowOfWrongLength) {
    EditedLibrary edited("\"0.0000000000, 0.0833333333, 0.1666666670\"", "\"0.0000000000, 0.0833333333\"");
    std::string message = errorOf([&] { ShippedLibrary::read(edited.path(), {}).driverWaveform(); });
    EXPECT_NE(message.find(edited.path() + ":61:"), std::string::npos) << message;
    EXPECT_NE(message.find("row 2"), std::string::npos) << message;
}

TEST(LibertyReader, DriverWaveformRowCountMismatch) {
    EditedLibrary edited("\"0.0000000000, 0.0083333333, 0.0166666670\", \\", "");
    std::string message = errorOf([&] { ShippedLibrary::read(edited.path(), {}).driverWaveform(); });
    EXPECT_NE(message.find("2 values rows for 3"), std::string::npos) << message;
}

TEST(LibertyReader, DriverWaveformAbsentFails) {
    EditedLibrary edited("normalized_driver_waveform (", "some_waveform (");
    std::string message = errorOf([&] { ShippedLibrary::read(edited.path(), {}).driverWaveform(); });
    EXPECT_NE(message.find("normalized_driver_waveform"), std::string::npos) << message;
}

TEST(LibertyReader, TemplateWithoutIndexFails) {
    EditedLibrary edited("        index_1(\"0.0100000000, 0.1000000000, 1.5000000000\");\n        index_2(\"0.0010000000",
                         "        index_2(\"0.0010000000");
    ShippedLibrary shipped = ShippedLibrary::read(edited.path(), {"small_nand2_1"});
    std::string message = errorOf([&] { shipped.timingGrid("small_nand2_1", "Y", "B"); });
    EXPECT_NE(message.find("index_1"), std::string::npos) << message;
}

TEST(LibertyReader, KitLibrary) {
    ShippedLibrary shipped = ShippedLibrary::read(kKit, {kInverter, kIsolation});
    EXPECT_EQ(shipped.name(), "sky130_fd_sc_hd__ss_n40C_1v28");
    EXPECT_EQ(shipped.library().children("cell").size(), 2u);

    Grid inverter = shipped.timingGrid(kInverter, "Y", "A");
    ASSERT_EQ(inverter.index_1.size(), 7u);
    ASSERT_EQ(inverter.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(inverter.index_1.front(), 0.01);
    EXPECT_DOUBLE_EQ(inverter.index_1.back(), 5.0);
    EXPECT_DOUBLE_EQ(inverter.index_2.front(), 0.0005);
    EXPECT_DOUBLE_EQ(inverter.index_2.back(), 0.704203);

    Grid isolation = shipped.timingGrid(kIsolation, "X", "SLEEP");
    ASSERT_EQ(isolation.index_1.size(), 7u);
    ASSERT_EQ(isolation.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(isolation.index_1.front(), 0.01);
    EXPECT_DOUBLE_EQ(isolation.index_1.back(), 5.0);
    EXPECT_DOUBLE_EQ(isolation.index_2.front(), 0.0005);
    EXPECT_DOUBLE_EQ(isolation.index_2.back(), 0.0961404);

    Thresholds thresholds = shipped.thresholds();
    EXPECT_DOUBLE_EQ(thresholds.input_rise, 0.5);
    EXPECT_DOUBLE_EQ(thresholds.input_fall, 0.5);
    EXPECT_DOUBLE_EQ(thresholds.output_rise, 0.5);
    EXPECT_DOUBLE_EQ(thresholds.output_fall, 0.5);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_fall, 0.2);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_rise, 0.8);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_fall, 0.8);
    EXPECT_DOUBLE_EQ(thresholds.slew_derate, 1.0);

    DriverWaveform waveform = shipped.driverWaveform();
    ASSERT_EQ(waveform.slews.size(), 8u);
    EXPECT_DOUBLE_EQ(waveform.times.back().back(), 8.3333333);

    // The whole file parses, and a kept cell reads the same as in the full tree
    LibertyGroup full = parseLiberty(kKit);
    EXPECT_GT(full.children("cell").size(), 400u);
    const LibertyGroup* whole = full.child("cell", kIsolation);
    const LibertyGroup* kept = shipped.library().child("cell", kIsolation);
    ASSERT_NE(whole, nullptr);
    ASSERT_NE(kept, nullptr);
    EXPECT_EQ(whole->line, kept->line);
    EXPECT_EQ(whole->simple, kept->simple);
    EXPECT_EQ(whole->groups.size(), kept->groups.size());
    EXPECT_EQ(whole->groups.back().groups.back().complex, kept->groups.back().groups.back().complex);
}

TEST(LibertyReader, KitLatchGrids) {
    ShippedLibrary shipped = ShippedLibrary::read(kKit, {kLatchCell});
    const std::vector<double> expected = {0.01, 2.5, 5.0};
    for (const char* type : {"setup_falling", "hold_falling"}) {
        SCOPED_TRACE(type);
        Grid grid = shipped.constraintGrid(kLatchCell, "D", "SLEEP_B", type);
        EXPECT_EQ(grid.index_1, expected);
        EXPECT_EQ(grid.index_2, expected);
    }
    EXPECT_EQ(shipped.pulseGrid(kLatchCell, "SLEEP_B"), expected);

    // The arcs to Q keep their delay grids
    Grid enable = shipped.timingGrid(kLatchCell, "Q", "SLEEP_B");
    EXPECT_EQ(enable.index_1.size(), 7u);
    EXPECT_DOUBLE_EQ(enable.index_2.back(), 0.0930886);
}

TEST(LibertyReader, ConstraintGridFromTableOrTemplate) {
    ShippedLibrary shipped = ShippedLibrary::read(kLatch, {"made_up_latch_1"});

    // Setup carries its own indices, of unequal lengths, so an axis swap shows
    Grid setup = shipped.constraintGrid("made_up_latch_1", "D", "SLEEP_B", "setup_falling");
    EXPECT_EQ(setup.index_1, (std::vector<double>{0.01, 0.5}));
    EXPECT_EQ(setup.index_2, (std::vector<double>{0.02, 0.2, 1.5}));

    // Hold takes the template's
    Grid hold = shipped.constraintGrid("made_up_latch_1", "D", "SLEEP_B", "hold_falling");
    EXPECT_EQ(hold.index_1, (std::vector<double>{0.03, 0.6}));
    EXPECT_EQ(hold.index_2, (std::vector<double>{0.04, 0.3, 1.2}));

    EXPECT_EQ(shipped.pulseGrid("made_up_latch_1", "SLEEP_B"), (std::vector<double>{0.05, 0.7}));
}

TEST(LibertyReader, MissingConstraintGroupFails) {
    ShippedLibrary shipped = ShippedLibrary::read(kKit, {kLatchCell});

    // A timing type the pin lacks, and a related pin it lacks
    std::string message = errorOf([&] { shipped.constraintGrid(kLatchCell, "D", "SLEEP_B", "setup_rising"); });
    EXPECT_NE(message.find(kKit), std::string::npos) << message;
    EXPECT_NE(message.find(kLatchCell), std::string::npos) << message;
    EXPECT_NE(message.find("pin D setup_rising related to SLEEP_B"), std::string::npos) << message;
    message = errorOf([&] { shipped.constraintGrid(kLatchCell, "D", "Q", "hold_falling"); });
    EXPECT_NE(message.find("pin D hold_falling related to Q"), std::string::npos) << message;

    // No constraint group on the enable, no pulse group on the data pin, no such pin
    message = errorOf([&] { shipped.constraintGrid(kLatchCell, "SLEEP_B", "SLEEP_B", "setup_falling"); });
    EXPECT_NE(message.find("pin SLEEP_B"), std::string::npos) << message;
    message = errorOf([&] { shipped.pulseGrid(kLatchCell, "D"); });
    EXPECT_NE(message.find(kKit), std::string::npos) << message;
    EXPECT_NE(message.find("cell " + kLatchCell + " pin D min_pulse_width"), std::string::npos) << message;
    message = errorOf([&] { shipped.pulseGrid(kLatchCell, "E"); });
    EXPECT_NE(message.find("no pin E"), std::string::npos) << message;

    // A cell without a latch
    ShippedLibrary other = ShippedLibrary::read(kKit, {kIsolation});
    message = errorOf([&] { other.constraintGrid(kIsolation, "A", "SLEEP", "setup_falling"); });
    EXPECT_NE(message.find(kIsolation), std::string::npos) << message;
    message = errorOf([&] { other.pulseGrid(kIsolation, "SLEEP"); });
    EXPECT_NE(message.find(kIsolation), std::string::npos) << message;
}

TEST(LibertyReader, SwappedConstraintTemplateFails) {
    EditedLibrary swapped("variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";",
                          "variable_1 : \"constrained_pin_transition\";\n        variable_2 : \"related_pin_transition\";",
                          kLatch);
    ShippedLibrary shipped = ShippedLibrary::read(swapped.path(), {"made_up_latch_1"});

    // Refused whether the table carries its indices or takes the template's
    for (const char* type : {"setup_falling", "hold_falling"}) {
        SCOPED_TRACE(type);
        std::string message = errorOf([&] { shipped.constraintGrid("made_up_latch_1", "D", "SLEEP_B", type); });
        EXPECT_NE(message.find(swapped.path() + ":6:"), std::string::npos) << message;
        EXPECT_NE(message.find("template vio_2_3 has variable_1 constrained_pin_transition"), std::string::npos)
            << message;
    }
}

TEST(LibertyReader, PulseTemplateOfOtherVariablesFails) {
    // The width template made two-dimensional, and its variable renamed
    EditedLibrary twoAxes("variable_1 : \"related_pin_transition\";\n        index_1(\"0.05",
                          "variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";\n"
                          "        index_2(\"1, 2\");\n        index_1(\"0.05",
                          kLatch);
    std::string message =
        errorOf([&] { ShippedLibrary::read(twoAxes.path(), {"made_up_latch_1"}).pulseGrid("made_up_latch_1", "SLEEP_B"); });
    EXPECT_NE(message.find("template width_2 has variable_2 constrained_pin_transition where none"), std::string::npos)
        << message;

    EditedLibrary renamed("variable_1 : \"related_pin_transition\";\n        index_1(\"0.05",
                          "variable_1 : \"constrained_pin_transition\";\n        index_1(\"0.05", kLatch);
    message =
        errorOf([&] { ShippedLibrary::read(renamed.path(), {"made_up_latch_1"}).pulseGrid("made_up_latch_1", "SLEEP_B"); });
    EXPECT_NE(message.find("template width_2 has variable_1 constrained_pin_transition"), std::string::npos) << message;
    EXPECT_NE(message.find(renamed.path()), std::string::npos) << message;
}

TEST(LibertyReader, ConstraintTemplateAbsentFails) {
    EditedLibrary edited("lu_table_template (\"vio_2_3\")", "lu_table_template (\"vio_9_9\")", kLatch);
    ShippedLibrary shipped = ShippedLibrary::read(edited.path(), {"made_up_latch_1"});
    std::string message = errorOf([&] { shipped.constraintGrid("made_up_latch_1", "D", "SLEEP_B", "setup_falling"); });
    EXPECT_NE(message.find("template vio_2_3 is not in the library"), std::string::npos) << message;
    EXPECT_NE(message.find("made_up_latch_1"), std::string::npos) << message;
}

}  // namespace
}  // namespace spare

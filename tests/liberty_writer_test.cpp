// Liberty writer and cell description tests
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <cstdlib>
#include <map>
#include <sstream>
#include <string>
#include <utility>

#include <gtest/gtest.h>

#include "liberty/writer.h"
#include "spice/kit.h"
#include "support.h"

namespace spare {
namespace {

namespace fs = std::filesystem;

const std::string kSmall = std::string(SPARE_SOURCE_DIR) + "/tests/cases/liberty/small.lib";

// Distinct entries, none of them short in decimal
Matrix table(double base, std::size_t rows, std::size_t columns) {
    Matrix values(rows, std::vector<double>(columns));
    for (std::size_t row = 0; row < rows; ++row)
        for (std::size_t column = 0; column < columns; ++column)
            values[row][column] = base + 0.1234567 * static_cast<double>(row) + 0.00987654321 * static_cast<double>(column) + 1.0 / 3e4;
    return values;
}

ArcTables arcTables(const std::string& related, std::vector<double> index1, std::vector<double> index2,
                    double base) {
    ArcTables arc;
    arc.related_pin = related;
    arc.pin = "X";
    arc.timing_sense = "positive_unate";
    arc.timing_type = "combinational";
    arc.index_1 = std::move(index1);
    arc.index_2 = std::move(index2);
    std::size_t rows = arc.index_1.size(), columns = arc.index_2.size();
    arc.cell_rise = table(base + 1, rows, columns);
    arc.cell_fall = table(base + 20, rows, columns);
    arc.rise_transition = table(base + 0.01, rows, columns);
    arc.fall_transition = table(base + 0.02, rows, columns);
    arc.rise_power = table(base + 0.003, rows, columns);
    arc.fall_power = table(base - 0.004, rows, columns);
    return arc;
}

LibraryCell sampleCell() {
    LibraryCell entry;
    CellDescription& cell = entry.description;
    cell.name = "made_up_isoand_1";
    cell.source = "made_up_isoand_1.toml";
    cell.always_on = true;
    cell.is_isolation_cell = true;
    cell.pg_pins = {{"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}};
    cell.pins = {{"A", "input", "", "VPWR", "VGND", true, false, ""},
                 {"SLEEP_B", "input", "", "VPWR", "VGND", false, true, ""},
                 {"X", "output", "(A&SLEEP_B)", "VPWR", "VGND", false, false, "!SLEEP_B"}};
    cell.arcs = {{"A", "X", "positive_unate", "combinational", {}, {}, {}}, {"SLEEP_B", "X", "positive_unate", "combinational", {}, {}, {}}};
    cell.leakage_when = {"!A&!SLEEP_B", "!A&SLEEP_B", "A&!SLEEP_B", "A&SLEEP_B"};

    CellTables& tables = entry.tables;
    tables.cell = cell.name;
    tables.corner = "tt_025C_0v90";
    tables.process = "tt";
    tables.voltage = 0.9;
    tables.temperature = 25;
    tables.pins = {{"A", 0.0012150000000000001, 0.0011450000000000002}, {"SLEEP_B", 0.0021, 0.0023}};
    tables.leakage = {{"!A&!SLEEP_B", 7.93924e-5}, {"!A&SLEEP_B", 1.13063e-5}, {"A&!SLEEP_B", 1.00745e-5},
                      {"A&SLEEP_B", 8.2383e-6}};
    tables.arcs = {arcTables("A", {0.02, 0.2, 1.2}, {0.0005, 0.03}, 0.1),
                   arcTables("SLEEP_B", {0.01, 0.1, 1.5}, {0.001, 0.025}, 0.2)};
    entry.area = 6.256;
    return entry;
}

LibraryContents sampleContents() {
    LibraryContents contents;
    contents.name = "spare_corner_tt_025C_0v90";
    contents.corner = {"tt_025C_0v90", "tt", 0.9, 25, false};
    contents.cells = {sampleCell()};
    contents.notes = {"made_up_nor2_1 is left out: no arc converged"};
    return contents;
}

std::string written(const LibraryContents& contents) {
    ShippedLibrary shipped = ShippedLibrary::read(kSmall, {});
    std::ostringstream out;
    writeLiberty(out, shipped, contents);
    return out.str();
}

const LibertyGroup& only(const LibertyGroup& parent, const std::string& type, const std::string& arg) {
    const LibertyGroup* found = parent.child(type, arg);
    if (!found) throw std::runtime_error("no " + type + " " + arg + " under " + parent.type);
    return *found;
}

const LibertyGroup& withRelatedPin(const LibertyGroup& pin, const std::string& type, const std::string& related) {
    for (const LibertyGroup* group : pin.children(type))
        if (group->attribute("related_pin") && *group->attribute("related_pin") == related) return *group;
    throw std::runtime_error("no " + type + " related to " + related);
}

double numberOf(const LibertyGroup& group, const std::string& attribute) {
    const std::string* text = group.attribute(attribute);
    if (!text) throw std::runtime_error("no attribute " + attribute + " in " + group.type);
    std::vector<double> values = numberList(*text);
    if (values.size() != 1) throw std::runtime_error(attribute + " is not one number");
    return values.front();
}

// A figure printed to six significant digits reads back within half a unit of its sixth digit
void expectPrinted(double printed, double value) {
    EXPECT_LE(std::fabs(printed - value), 5e-6 * std::fabs(value)) << printed << " printed for " << value;
    EXPECT_NE(printed, 0.0);
}

void expectTable(const LibertyGroup& parent, const std::string& name, const std::string& pattern,
                 const ArcTables& arc, const Matrix& values) {
    SCOPED_TRACE(arc.related_pin + " " + name);
    auto tables = parent.children(name);
    ASSERT_EQ(tables.size(), 1u);
    const LibertyGroup& written = *tables.front();
    EXPECT_EQ(written.args, std::vector<std::string>{pattern});
    EXPECT_EQ(numberList(written.complexAttribute("index_1")->at(0)), arc.index_1);
    EXPECT_EQ(numberList(written.complexAttribute("index_2")->at(0)), arc.index_2);
    const auto* rows = written.complexAttribute("values");
    ASSERT_NE(rows, nullptr);
    ASSERT_EQ(rows->size(), values.size());
    for (std::size_t row = 0; row < values.size(); ++row) {
        auto printed = numberList(rows->at(row));
        ASSERT_EQ(printed.size(), values[row].size());
        for (std::size_t column = 0; column < printed.size(); ++column) expectPrinted(printed[column], values[row][column]);
    }
}

// Output pin as written for the contents
LibertyGroup writtenOutput(const LibraryContents& contents) {
    LibertyGroup library = parseLibertyText(written(contents), "written.lib");
    return only(only(library, "cell", "made_up_isoand_1"), "pin", "X");
}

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

TEST(LibertyWriter, TablesRoundTripToSixDigitsOnExactIndices) {
    LibraryContents contents = sampleContents();
    LibertyGroup library = parseLibertyText(written(contents), "written.lib");
    const LibertyGroup& output = only(only(library, "cell", "made_up_isoand_1"), "pin", "X");
    for (const ArcTables& arc : contents.cells[0].tables.arcs) {
        const LibertyGroup& timing = withRelatedPin(output, "timing", arc.related_pin);
        EXPECT_EQ(*timing.attribute("timing_sense"), "positive_unate");
        EXPECT_EQ(*timing.attribute("timing_type"), "combinational");
        expectTable(timing, "cell_rise", "del_1_3_2", arc, arc.cell_rise);
        expectTable(timing, "cell_fall", "del_1_3_2", arc, arc.cell_fall);
        expectTable(timing, "rise_transition", "del_1_3_2", arc, arc.rise_transition);
        expectTable(timing, "fall_transition", "del_1_3_2", arc, arc.fall_transition);
        const LibertyGroup& power = withRelatedPin(output, "internal_power", arc.related_pin);
        expectTable(power, "rise_power", "power_outputs_1", arc, arc.rise_power);
        expectTable(power, "fall_power", "power_outputs_1", arc, arc.fall_power);
    }
    EXPECT_EQ(output.children("timing").size(), 2u);
    EXPECT_EQ(output.children("internal_power").size(), 2u);
}

TEST(LibertyWriter, CellFigures) {
    LibraryContents contents = sampleContents();
    const CellTables& tables = contents.cells[0].tables;
    LibertyGroup library = parseLibertyText(written(contents), "written.lib");
    const LibertyGroup& cell = only(library, "cell", "made_up_isoand_1");

    EXPECT_EQ(numberOf(cell, "area"), 6.256);
    double sum = 0;
    for (const auto& state : tables.leakage) sum += state.power;
    expectPrinted(numberOf(cell, "cell_leakage_power"), sum / 4);
    auto leakage = cell.children("leakage_power");
    ASSERT_EQ(leakage.size(), 4u);
    for (std::size_t i = 0; i < leakage.size(); ++i) {
        EXPECT_EQ(*leakage[i]->attribute("when"), tables.leakage[i].when);
        expectPrinted(numberOf(*leakage[i], "value"), tables.leakage[i].power);
    }
    EXPECT_EQ(*cell.attribute("always_on"), "true");
    EXPECT_EQ(*cell.attribute("is_isolation_cell"), "true");

    // Supply pins in description order
    auto pg = cell.children("pg_pin");
    ASSERT_EQ(pg.size(), 4u);
    EXPECT_EQ(pg[0]->args[0], "VGND");
    EXPECT_EQ(*pg[0]->attribute("pg_type"), "primary_ground");
    EXPECT_EQ(*pg[0]->attribute("related_bias_pin"), "VNB");
    EXPECT_EQ(*pg[1]->attribute("physical_connection"), "device_layer");
    EXPECT_EQ(*pg[3]->attribute("voltage_name"), "VPWR");
    EXPECT_EQ(*pg[3]->attribute("related_bias_pin"), "VPB");

    // Inputs: capacitance is the mean, max_transition the end of the pin's slew axis
    const LibertyGroup& a = only(cell, "pin", "A");
    EXPECT_EQ(*a.attribute("direction"), "input");
    expectPrinted(numberOf(a, "capacitance"), (0.0012150000000000001 + 0.0011450000000000002) / 2);
    expectPrinted(numberOf(a, "rise_capacitance"), 0.0012150000000000001);
    expectPrinted(numberOf(a, "fall_capacitance"), 0.0011450000000000002);
    EXPECT_EQ(numberOf(a, "max_transition"), 1.2);
    EXPECT_EQ(*a.attribute("isolation_cell_data_pin"), "true");
    EXPECT_EQ(a.attribute("isolation_cell_enable_pin"), nullptr);
    EXPECT_EQ(*a.attribute("related_power_pin"), "VPWR");
    EXPECT_EQ(*a.attribute("related_ground_pin"), "VGND");
    const LibertyGroup& sleep = only(cell, "pin", "SLEEP_B");
    expectPrinted(numberOf(sleep, "capacitance"), (0.0021 + 0.0023) / 2);
    EXPECT_EQ(numberOf(sleep, "max_transition"), 1.5);
    EXPECT_EQ(*sleep.attribute("isolation_cell_enable_pin"), "true");

    const LibertyGroup& output = only(cell, "pin", "X");
    EXPECT_EQ(*output.attribute("direction"), "output");
    EXPECT_EQ(*output.attribute("function"), "(A&SLEEP_B)");
    EXPECT_EQ(*output.attribute("power_down_function"), "(!VPWR+VGND)");
    EXPECT_EQ(*output.attribute("isolation_enable_condition"), "!SLEEP_B");
    EXPECT_EQ(output.attribute("capacitance"), nullptr);
}

TEST(LibertyWriter, MaxCapacitanceIsLeastLastLoad) {
    // The arc with the shorter load axis sets the limit, in either order
    for (bool swapped : {false, true}) {
        SCOPED_TRACE(swapped ? "swapped" : "as listed");
        LibraryContents contents = sampleContents();
        auto& arcs = contents.cells[0].tables.arcs;
        if (swapped) std::swap(arcs[0], arcs[1]);
        EXPECT_EQ(numberOf(writtenOutput(contents), "max_capacitance"), 0.025);

        arcs[0].index_2.back() = 0.04;
        arcs[1].index_2.back() = 0.035;
        EXPECT_EQ(numberOf(writtenOutput(contents), "max_capacitance"), 0.035);
    }
}

TEST(LibertyWriter, MaxTransitionIsGreatestTransition) {
    // Greatest entry in a rise table of one arc or a fall table of the other, arcs in either order
    for (bool riseHolds : {true, false}) {
        for (bool swapped : {false, true}) {
            SCOPED_TRACE(std::string(riseHolds ? "rise" : "fall") + (swapped ? " swapped" : ""));
            LibraryContents contents = sampleContents();
            auto& arcs = contents.cells[0].tables.arcs;
            arcs[0].rise_transition[2][1] = riseHolds ? 7.5 : 6.5;
            arcs[1].fall_transition[1][0] = riseHolds ? 6.5 : 7.5;
            if (swapped) std::swap(arcs[0], arcs[1]);
            EXPECT_EQ(numberOf(writtenOutput(contents), "max_transition"), 7.5);
        }
    }
}

TEST(LibertyWriter, InputMaxTransitionIsLeastLastSlew) {
    // A second output whose arc from A has a shorter slew axis
    for (bool swapped : {false, true}) {
        SCOPED_TRACE(swapped ? "swapped" : "as listed");
        LibraryContents contents = sampleContents();
        LibraryCell& entry = contents.cells[0];
        entry.description.pins.push_back({"Y", "output", "(A)", "VPWR", "VGND", false, false, ""});
        entry.description.arcs.push_back({"A", "Y", "positive_unate", "combinational", {}, {}, {}});
        ArcTables second = arcTables("A", {0.02, 0.2, 0.9}, {0.0005, 0.03}, 0.3);
        second.pin = "Y";
        entry.tables.arcs.push_back(second);
        if (swapped) std::swap(entry.tables.arcs[0], entry.tables.arcs[2]);
        LibertyGroup library = parseLibertyText(written(contents), "written.lib");
        EXPECT_EQ(numberOf(only(only(library, "cell", "made_up_isoand_1"), "pin", "A"), "max_transition"), 0.9);
    }
}

TEST(LibertyWriter, HeaderFollowsCornerAndShippedLibrary) {
    LibraryContents contents = sampleContents();
    const std::string text = written(contents);
    LibertyGroup library = parseLibertyText(text, "written.lib");
    EXPECT_EQ(library.args, std::vector<std::string>{"spare_corner_tt_025C_0v90"});
    EXPECT_EQ(*library.complexAttribute("technology"), std::vector<std::string>{"cmos"});
    EXPECT_EQ(*library.attribute("delay_model"), "table_lookup");
    EXPECT_EQ(*library.attribute("time_unit"), "1ns");
    EXPECT_EQ(*library.attribute("pulling_resistance_unit"), "1kohm");
    EXPECT_EQ(*library.complexAttribute("capacitive_load_unit"), (std::vector<std::string>{"1.0000000000", "pf"}));
    EXPECT_EQ(numberOf(library, "input_threshold_pct_fall"), 45);
    EXPECT_EQ(numberOf(library, "output_threshold_pct_rise"), 55);
    EXPECT_EQ(numberOf(library, "slew_upper_threshold_pct_fall"), 90);
    EXPECT_EQ(numberOf(library, "slew_derate_from_library"), 0.6);
    // The least last slew of any table, here A's 1.2 ns, not the shipped 1.5 ns
    EXPECT_EQ(numberOf(library, "default_max_transition"), 1.2);
    EXPECT_EQ(library.attribute("default_output_pin_cap"), nullptr);
    EXPECT_EQ(numberOf(library, "nom_voltage"), 0.9);
    EXPECT_EQ(numberOf(library, "nom_temperature"), 25);
    EXPECT_EQ(numberOf(library, "nom_process"), 1);

    const LibertyGroup& conditions = only(library, "operating_conditions", "tt_025C_0v90");
    EXPECT_EQ(numberOf(conditions, "voltage"), 0.9);
    EXPECT_EQ(numberOf(conditions, "temperature"), 25);
    EXPECT_EQ(*conditions.attribute("tree_type"), "balanced_tree");
    EXPECT_EQ(*library.attribute("default_operating_conditions"), "tt_025C_0v90");

    // Supplies at the corner voltage, grounds at zero
    std::map<std::string, std::string> voltages;
    for (const auto& [name, values] : library.complex)
        if (name == "voltage_map") voltages[values.at(0)] = values.at(1);
    EXPECT_EQ(voltages, (std::map<std::string, std::string>{{"VGND", "0"}, {"VNB", "0"}, {"VPB", "0.9"}, {"VPWR", "0.9"}}));

    // Templates and driver waveform as shipped, and nothing of the wire load
    EXPECT_EQ(library.children("lu_table_template").size(), 3u);
    EXPECT_EQ(library.children("power_lut_template").size(), 2u);
    EXPECT_EQ(*only(library, "lu_table_template", "del_1_3_2").complexAttribute("index_2"),
              std::vector<std::string>{"0.0010000000, 0.0200000000"});
    const LibertyGroup& waveform = only(library, "normalized_driver_waveform", "driver_waveform_template");
    EXPECT_EQ(waveform.complexAttribute("values")->back(), "0.0000000000, 1.2500000000,  2.500000000");
    EXPECT_EQ(*waveform.attribute("driver_waveform_name"), "ramp");
    EXPECT_EQ(*library.attribute("driver_model"), "ramp");
    EXPECT_TRUE(library.children("wire_load").empty());
    EXPECT_EQ(library.attribute("default_wire_load"), nullptr);
    EXPECT_EQ(library.complexAttribute("library_features"), nullptr);
    int defines = 0;
    for (const auto& [name, values] : library.complex)
        if (name == "define") {
            ++defines;
            EXPECT_EQ(values, (std::vector<std::string>{"driver_model", "library", "string"}));
        }
    EXPECT_EQ(defines, 1);

    // Provenance comment
    EXPECT_EQ(text.rfind("/*\n * Generated by spare-corner", 0), 0u);
    EXPECT_NE(text.find(kSmall), std::string::npos);
    EXPECT_NE(text.find(" * made_up_nor2_1 is left out: no arc converged\n"), std::string::npos);
    EXPECT_EQ(text.find("extrapolation"), std::string::npos);
}

TEST(LibertyWriter, ExtrapolatedCornerSaysSo) {
    LibraryContents contents = sampleContents();
    contents.corner = {"tt_150C_0v90", "tt", 0.9, 150, true};
    for (auto& cell : contents.cells) cell.tables.corner = "tt_150C_0v90";
    const std::string text = written(contents);
    auto comment = text.substr(0, text.find("*/"));
    EXPECT_NE(comment.find("150 C) is outside -40 to 125 C"), std::string::npos) << comment;
    EXPECT_NE(comment.find("extrapolation of the device models"), std::string::npos) << comment;
    LibertyGroup library = parseLibertyText(text, "written.lib");
    EXPECT_EQ(numberOf(library, "nom_temperature"), 150);
}

TEST(LibertyWriter, MissingFiguresThrow) {
    LibraryContents contents = sampleContents();
    contents.cells[0].tables.pins.pop_back();
    std::string message = errorOf([&] { written(contents); });
    EXPECT_NE(message.find("SLEEP_B"), std::string::npos) << message;

    contents = sampleContents();
    contents.cells[0].tables.leakage.clear();
    EXPECT_NE(errorOf([&] { written(contents); }).find("leakage"), std::string::npos);

    contents = sampleContents();
    contents.cells[0].tables.leakage.pop_back();
    message = errorOf([&] { written(contents); });
    EXPECT_NE(message.find("A&SLEEP_B"), std::string::npos) << message;

    contents = sampleContents();
    contents.cells[0].area = 0;
    EXPECT_NE(errorOf([&] { written(contents); }).find("area"), std::string::npos);

    contents = sampleContents();
    contents.cells[0].tables.pins[0].rise_capacitance = 0;
    EXPECT_NE(errorOf([&] { written(contents); }).find("capacitance"), std::string::npos);
}

TEST(LibertyWriter, ArcChecksThrow) {
    // An output with no arc
    LibraryContents contents = sampleContents();
    contents.cells[0].description.arcs.clear();
    contents.cells[0].tables.arcs.clear();
    std::string message = errorOf([&] { written(contents); });
    EXPECT_NE(message.find("made_up_isoand_1"), std::string::npos) << message;

    // An arc the description has and the tables lack
    contents = sampleContents();
    contents.cells[0].tables.arcs.pop_back();
    message = errorOf([&] { written(contents); });
    EXPECT_NE(message.find("SLEEP_B->X"), std::string::npos) << message;

    // A table one entry short, and one row long
    contents = sampleContents();
    contents.cells[0].tables.arcs[1].fall_power[2].pop_back();
    message = errorOf([&] { written(contents); });
    EXPECT_NE(message.find("fall_power"), std::string::npos) << message;
    contents = sampleContents();
    contents.cells[0].tables.arcs[0].cell_rise.push_back({1, 2});
    EXPECT_NE(errorOf([&] { written(contents); }).find("cell_rise"), std::string::npos);

    // Senses Liberty lacks
    contents = sampleContents();
    contents.cells[0].tables.arcs[0].timing_sense = "unate";
    contents.cells[0].description.arcs[0].timing_sense = "unate";
    message = errorOf([&] { written(contents); });
    EXPECT_NE(message.find("timing_sense"), std::string::npos) << message;

    // Tables for another cell and for another corner
    contents = sampleContents();
    contents.cells[0].tables.cell = "made_up_nor2_1";
    EXPECT_NE(errorOf([&] { written(contents); }).find("made_up_nor2_1"), std::string::npos);
    contents = sampleContents();
    contents.cells[0].tables.corner = "ss_n40C_1v28";
    EXPECT_NE(errorOf([&] { written(contents); }).find("ss_n40C_1v28"), std::string::npos);
}

TEST(LibertyWriter, TemplateChosenByShape) {
    // Two slews fit del_1_2_2, four fit no delay template
    LibraryContents contents = sampleContents();
    contents.cells[0].tables.arcs[1] = arcTables("SLEEP_B", {0.01, 0.1}, {0.001, 0.025}, 0.2);
    LibertyGroup output = writtenOutput(contents);
    const LibertyGroup& timing = withRelatedPin(output, "timing", "SLEEP_B");
    EXPECT_EQ(timing.children("cell_fall").front()->args, std::vector<std::string>{"del_1_2_2"});
    EXPECT_EQ(withRelatedPin(output, "timing", "A").children("cell_fall").front()->args,
              std::vector<std::string>{"del_1_3_2"});
    EXPECT_EQ(withRelatedPin(output, "internal_power", "SLEEP_B").children("rise_power").front()->args,
              std::vector<std::string>{"power_outputs_2"});

    // A shape the kit lacks gets the library's own template, defined once in the header
    contents.cells[0].tables.arcs[1] = arcTables("SLEEP_B", {0.01, 0.1, 0.5, 1.5}, {0.001, 0.025}, 0.2);
    output = writtenOutput(contents);
    EXPECT_EQ(withRelatedPin(output, "timing", "SLEEP_B").children("cell_fall").front()->args,
              std::vector<std::string>{"spare_delay_4x2"});
    EXPECT_EQ(withRelatedPin(output, "internal_power", "SLEEP_B").children("rise_power").front()->args,
              std::vector<std::string>{"spare_power_4x2"});
    LibertyGroup library = parseLibertyText(written(contents), "written.lib");
    const LibertyGroup* own = library.child("lu_table_template", "spare_delay_4x2");
    ASSERT_NE(own, nullptr);
    EXPECT_EQ(*own->attribute("variable_1"), "input_net_transition");
    EXPECT_EQ(*own->attribute("variable_2"), "total_output_net_capacitance");
    EXPECT_EQ(numberList(own->complexAttribute("index_1")->front()).size(), 4u);
    EXPECT_EQ(numberList(own->complexAttribute("index_2")->front()).size(), 2u);
    ASSERT_NE(library.child("power_lut_template", "spare_power_4x2"), nullptr);
    LibertyGroup plain = parseLibertyText(written(sampleContents()), "plain.lib");
    EXPECT_EQ(library.children("lu_table_template").size(), plain.children("lu_table_template").size() + 1);
    EXPECT_EQ(library.children("power_lut_template").size(), plain.children("power_lut_template").size() + 1);
}

TEST(LibertyWriter, GarbledHeaderInputsThrow) {
    LibraryContents contents = sampleContents();
    contents.notes.push_back("closes */ the comment");
    EXPECT_THROW(written(contents), LibertyError);

    contents = sampleContents();
    contents.cells[0].description.pins[2].function = "\"A";
    EXPECT_THROW(written(contents), LibertyError);

    // Shipped header without a unit
    fs::path folder = fs::temp_directory_path() / ("liberty_writer_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    std::ifstream in(kSmall);
    std::string text((std::istreambuf_iterator<char>(in)), {});
    text.erase(text.find("    current_unit : \"1mA\";\n"), 26);
    const std::string path = (folder / "no_current_unit.lib").string();
    std::ofstream(path) << text;
    ShippedLibrary shipped = ShippedLibrary::read(path, {});
    std::ostringstream out;
    std::string message = errorOf([&] { writeLiberty(out, shipped, sampleContents()); });
    EXPECT_NE(message.find("current_unit"), std::string::npos) << message;
    EXPECT_NE(message.find(path), std::string::npos) << message;
    EXPECT_TRUE(out.str().empty());
    fs::remove_all(folder);
}

TEST(CellDescription, PinsAndSupplies) {
    CellDescription cell = sampleCell().description;
    cell.pg_pins.push_back({"KAPWR", "backup_power"});
    EXPECT_EQ(cell.pin("SLEEP_B").direction, "input");
    EXPECT_EQ(cell.inputs(), (std::vector<std::string>{"A", "SLEEP_B"}));
    std::swap(cell.pins[0], cell.pins[1]);
    EXPECT_EQ(cell.inputs(), (std::vector<std::string>{"SLEEP_B", "A"}));

    EXPECT_TRUE(cell.isPower("VPWR"));
    EXPECT_TRUE(cell.isPower("KAPWR"));
    EXPECT_TRUE(cell.isPower("VPB"));
    EXPECT_FALSE(cell.isPower("VGND"));
    EXPECT_FALSE(cell.isPower("VNB"));
}

TEST(CellDescription, UnknownNamesThrow) {
    CellDescription cell = sampleCell().description;
    std::string message = errorOf([&] { cell.pin("Q"); });
    EXPECT_NE(message.find("made_up_isoand_1"), std::string::npos) << message;
    EXPECT_NE(message.find("Q"), std::string::npos) << message;
    message = errorOf([&] { cell.isPower("VDDX"); });
    EXPECT_NE(message.find("VDDX"), std::string::npos) << message;
    cell.pg_pins.push_back({"VDDX", "internal_power"});
    message = errorOf([&] { cell.isPower("VDDX"); });
    EXPECT_NE(message.find("internal_power"), std::string::npos) << message;
}

TEST(LibertyWriter, PrintedIndexIsTheSimulatedOne) {
    // An index made by halving an interval carries float noise until it is rounded as the writer prints it
    double raw = 0.5 * (0.2823108 + 0.368130099999999);
    double simulated = indexValue(raw);
    EXPECT_NE(raw, simulated);

    LibraryContents contents = sampleContents();
    ArcTables& arc = contents.cells[0].tables.arcs[0];
    arc.index_1[1] = simulated;
    LibertyGroup library = parseLibertyText(written(contents), "written.lib");
    const LibertyGroup& output = only(only(library, "cell", "made_up_isoand_1"), "pin", "X");
    const LibertyGroup& timing = withRelatedPin(output, "timing", "A");
    auto printed = numberList(timing.child("cell_rise", "del_1_3_2")->complexAttribute("index_1")->at(0));
    ASSERT_EQ(printed.size(), arc.index_1.size());
    EXPECT_EQ(printed[1], simulated);
    std::printf("index %.17g printed and read back as %.17g\n", simulated, printed[1]);
}

// The kit's header at ss_n40C_1v28, which carries the constraint templates vio_3_3_1 and constraint_3_0_1
const ShippedLibrary& kitHeader() {
    static const ShippedLibrary shipped = [] {
        std::string path = Kit::open("sky130A").shippedLiberty("ss_n40C_1v28");
        std::printf("reading the kit header from %s\n", path.c_str());
        return ShippedLibrary::read(path, {"sky130_fd_sc_hd__lpflow_inputisolatch_1"});
    }();
    return shipped;
}

ConstraintTables constraintTables(const std::string& type, double base) {
    ConstraintTables constraint;
    constraint.related_pin = "SLEEP_B";
    constraint.pin = "D";
    constraint.timing_type = type;
    constraint.index_1 = {0.01, 2.5, 5.0};
    constraint.index_2 = {0.02, 1.5, 4.5};
    constraint.rise_constraint = table(base, 3, 3);
    constraint.fall_constraint = table(base + 0.5, 3, 3);
    return constraint;
}

LibraryCell latchCell() {
    LibraryCell entry;
    CellDescription& cell = entry.description;
    cell.name = "made_up_latch_1";
    cell.source = "made_up_latch_1.toml";
    cell.is_isolation_cell = true;
    cell.pg_pins = {{"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}};
    cell.pins = {{"D", "input", "", "VPWR", "VGND", true, false, "", false},
                 {"SLEEP_B", "input", "", "VPWR", "VGND", false, true, "", true},
                 {"Q", "output", "IQ", "VPWR", "VGND", false, false, "", false}};
    cell.arcs = {{"D", "Q", "positive_unate", "combinational", {}, {}, {}}, {"SLEEP_B", "Q", "non_unate", "rising_edge", {}, {}, {}}};
    cell.leakage_when = {"D&SLEEP_B&Q", "!D&!SLEEP_B&!Q", "D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q"};
    cell.latch = Latch{"IQ", "IQ_N", "D", "SLEEP_B", "a_629_21#", "a_476_47#"};
    cell.constraints = {{"SLEEP_B", "D", "setup_falling"}, {"SLEEP_B", "D", "hold_falling"}};
    cell.pulse_pins = {"SLEEP_B"};

    CellTables& tables = entry.tables;
    tables.cell = cell.name;
    tables.corner = "ss_n40C_1v28";
    tables.process = "ss";
    tables.voltage = 1.28;
    tables.temperature = -40;
    tables.pins = {{"D", 0.0013720001, 0.0012390002}, {"SLEEP_B", 0.0012730003, 0.0012560004}};
    tables.leakage = {{"D&SLEEP_B&Q", 6.28686e-5}, {"!D&!SLEEP_B&!Q", 1.127e-4}, {"D&!SLEEP_B&!Q", 1.436e-4},
                      {"!D&!SLEEP_B&Q", 6.35322e-5}};
    ArcTables data = arcTables("D", {0.01, 0.5, 5.0}, {0.0005, 0.03}, 0.4);
    ArcTables enable = arcTables("SLEEP_B", {0.01, 0.5, 5.0}, {0.0005, 0.03}, 0.6);
    data.pin = enable.pin = "Q";
    enable.timing_sense = "non_unate";
    enable.timing_type = "rising_edge";
    tables.arcs = {data, enable};
    tables.constraints = {constraintTables("setup_falling", 0.7), constraintTables("hold_falling", -1.9)};
    tables.pulses = {{"SLEEP_B", {0.01, 2.5, 5.0}, {0.2571918, 0.4166667, 0.8333333}, {}}};
    entry.area = 13.7632;
    return entry;
}

LibraryContents latchContents() {
    LibraryContents contents;
    contents.name = "spare_corner_ss_n40C_1v28";
    contents.corner = {"ss_n40C_1v28", "ss", 1.28, -40, false};
    contents.cells = {latchCell()};
    return contents;
}

std::string writtenLatch(const LibraryContents& contents) {
    std::ostringstream out;
    writeLiberty(out, kitHeader(), contents);
    return out.str();
}

const LibertyGroup& latchCellOf(const LibertyGroup& library) { return only(library, "cell", "made_up_latch_1"); }

const LibertyGroup& timingOfType(const LibertyGroup& pin, const std::string& type) {
    const LibertyGroup* found = nullptr;
    for (const LibertyGroup* group : pin.children("timing"))
        if (group->attribute("timing_type") && *group->attribute("timing_type") == type) {
            if (found) throw std::runtime_error("two timing groups of type " + type);
            found = group;
        }
    if (!found) throw std::runtime_error("no timing group of type " + type + " on pin " + pin.args.at(0));
    return *found;
}

// A written table against the figures it came from: template, indices in order, every value in place
void expectConstraintTable(const LibertyGroup& timing, const std::string& name, const std::string& pattern,
                           const std::vector<std::vector<double>>& indices, const Matrix& values) {
    SCOPED_TRACE(name);
    auto tables = timing.children(name);
    ASSERT_EQ(tables.size(), 1u);
    const LibertyGroup& written = *tables.front();
    EXPECT_EQ(written.args, std::vector<std::string>{pattern});
    for (std::size_t i = 0; i < 3; ++i) {
        const auto* index = written.complexAttribute("index_" + std::to_string(i + 1));
        if (i >= indices.size()) {
            EXPECT_EQ(index, nullptr);
            continue;
        }
        ASSERT_NE(index, nullptr);
        EXPECT_EQ(numberList(index->at(0)), indices[i]);
    }
    const auto* rows = written.complexAttribute("values");
    ASSERT_NE(rows, nullptr);
    ASSERT_EQ(rows->size(), values.size());
    for (std::size_t row = 0; row < values.size(); ++row) {
        auto printed = numberList(rows->at(row));
        ASSERT_EQ(printed.size(), values[row].size());
        for (std::size_t column = 0; column < printed.size(); ++column) expectPrinted(printed[column], values[row][column]);
    }
}

TEST(LibertyWriter, LatchGroupAndClocks) {
    LibraryContents contents = latchContents();
    const std::string text = writtenLatch(contents);
    LibertyGroup library = parseLibertyText(text, "written.lib");
    const LibertyGroup& cell = latchCellOf(library);

    const LibertyGroup& latch = only(cell, "latch", "IQ");
    EXPECT_EQ(latch.args, (std::vector<std::string>{"IQ", "IQ_N"}));
    EXPECT_EQ(*latch.attribute("data_in"), "D");
    EXPECT_EQ(*latch.attribute("enable"), "SLEEP_B");
    EXPECT_NE(text.find("latch (\"IQ\",\"IQ_N\") {\n            data_in : \"D\";\n            enable : \"SLEEP_B\";\n"),
              std::string::npos);

    // The enable is the clock, the data pin is not, the output has no such attribute
    EXPECT_EQ(*only(cell, "pin", "SLEEP_B").attribute("clock"), "true");
    EXPECT_EQ(*only(cell, "pin", "D").attribute("clock"), "false");
    EXPECT_EQ(only(cell, "pin", "Q").attribute("clock"), nullptr);
    EXPECT_EQ(*only(cell, "pin", "Q").attribute("function"), "IQ");

    // Leakage states read the stored value and are written as given
    auto leakage = cell.children("leakage_power");
    ASSERT_EQ(leakage.size(), 4u);
    for (std::size_t i = 0; i < leakage.size(); ++i)
        EXPECT_EQ(*leakage[i]->attribute("when"), contents.cells[0].tables.leakage[i].when);

    // Arcs to Q keep their types and senses
    const LibertyGroup& output = only(cell, "pin", "Q");
    const LibertyGroup& data = withRelatedPin(output, "timing", "D");
    EXPECT_EQ(*data.attribute("timing_type"), "combinational");
    EXPECT_EQ(*data.attribute("timing_sense"), "positive_unate");
    const LibertyGroup& enable = withRelatedPin(output, "timing", "SLEEP_B");
    EXPECT_EQ(*enable.attribute("timing_type"), "rising_edge");
    EXPECT_EQ(*enable.attribute("timing_sense"), "non_unate");

    // A cell without a latch has no clock attributes
    LibertyGroup plain = parseLibertyText(written(sampleContents()), "plain.lib");
    const LibertyGroup& isolation = only(plain, "cell", "made_up_isoand_1");
    EXPECT_TRUE(isolation.children("latch").empty());
    EXPECT_EQ(only(isolation, "pin", "A").attribute("clock"), nullptr);
    EXPECT_EQ(only(isolation, "pin", "SLEEP_B").attribute("clock"), nullptr);
}

TEST(LibertyWriter, ConstraintTablesInPlace) {
    LibraryContents contents = latchContents();
    const CellTables& tables = contents.cells[0].tables;

    // Every corner of every table differs, from its transpose too, so a swap of rise and fall,
    // setup and hold, or the two indices shows
    std::vector<double> corners;
    for (const auto& constraint : tables.constraints)
        for (const Matrix* values : {&constraint.rise_constraint, &constraint.fall_constraint}) {
            for (std::size_t row : {0u, 2u})
                for (std::size_t column : {0u, 2u}) corners.push_back((*values)[row][column]);
            ASSERT_NE((*values)[0][2], (*values)[2][0]);
        }
    std::sort(corners.begin(), corners.end());
    ASSERT_EQ(std::adjacent_find(corners.begin(), corners.end()), corners.end());

    LibertyGroup library = parseLibertyText(writtenLatch(contents), "written.lib");
    const LibertyGroup& data = only(latchCellOf(library), "pin", "D");
    EXPECT_EQ(data.children("timing").size(), 2u);
    for (const auto& constraint : tables.constraints) {
        SCOPED_TRACE(constraint.timing_type);
        const LibertyGroup& timing = timingOfType(data, constraint.timing_type);
        EXPECT_EQ(*timing.attribute("related_pin"), "SLEEP_B");
        EXPECT_EQ(timing.attribute("timing_sense"), nullptr);
        expectConstraintTable(timing, "rise_constraint", "vio_3_3_1", {constraint.index_1, constraint.index_2},
                              constraint.rise_constraint);
        expectConstraintTable(timing, "fall_constraint", "vio_3_3_1", {constraint.index_1, constraint.index_2},
                              constraint.fall_constraint);
    }

    // Negative holds print as they are
    EXPECT_LT(numberList(timingOfType(data, "hold_falling").children("rise_constraint").front()->complexAttribute("values")->at(0)).front(), 0);

    // Nothing of the latch's checks lands on the enable but its pulse width
    const LibertyGroup& enable = only(latchCellOf(library), "pin", "SLEEP_B");
    ASSERT_EQ(enable.children("timing").size(), 1u);
    EXPECT_EQ(*enable.children("timing").front()->attribute("timing_type"), "min_pulse_width");
}

TEST(LibertyWriter, PulseTableInPlace) {
    LibraryContents contents = latchContents();
    const PulseTables& pulse = contents.cells[0].tables.pulses[0];
    LibertyGroup library = parseLibertyText(writtenLatch(contents), "written.lib");
    const LibertyGroup& timing = timingOfType(only(latchCellOf(library), "pin", "SLEEP_B"), "min_pulse_width");
    EXPECT_EQ(*timing.attribute("related_pin"), "SLEEP_B");
    expectConstraintTable(timing, "rise_constraint", "constraint_3_0_1", {pulse.index_1}, Matrix{pulse.high});
    EXPECT_TRUE(timing.children("fall_constraint").empty());
}

TEST(LibertyWriter, ConstraintTemplatesOfOwnShape) {
    // Four slews of the enable fit neither kit template
    LibraryContents contents = latchContents();
    CellTables& tables = contents.cells[0].tables;
    for (auto& constraint : tables.constraints) {
        constraint.index_1 = {0.01, 1.0, 2.5, 5.0};
        constraint.rise_constraint = table(0.7, 4, 3);
        constraint.fall_constraint = table(1.2, 4, 3);
    }
    tables.pulses[0].index_1 = {0.01, 1.0, 2.5, 5.0};
    tables.pulses[0].high = {0.25, 0.3, 0.4, 0.8};
    LibertyGroup library = parseLibertyText(writtenLatch(contents), "written.lib");
    const LibertyGroup& cell = latchCellOf(library);

    EXPECT_EQ(timingOfType(only(cell, "pin", "D"), "setup_falling").children("fall_constraint").front()->args,
              std::vector<std::string>{"spare_constraint_4x3"});
    EXPECT_EQ(timingOfType(only(cell, "pin", "SLEEP_B"), "min_pulse_width").children("rise_constraint").front()->args,
              std::vector<std::string>{"spare_pulse_4"});

    // Each defined once, with the kit's variable names
    const LibertyGroup& constraint = only(library, "lu_table_template", "spare_constraint_4x3");
    EXPECT_EQ(*constraint.attribute("variable_1"), "related_pin_transition");
    EXPECT_EQ(*constraint.attribute("variable_2"), "constrained_pin_transition");
    EXPECT_EQ(numberList(constraint.complexAttribute("index_1")->front()).size(), 4u);
    EXPECT_EQ(numberList(constraint.complexAttribute("index_2")->front()).size(), 3u);
    const LibertyGroup& pulse = only(library, "lu_table_template", "spare_pulse_4");
    EXPECT_EQ(*pulse.attribute("variable_1"), "related_pin_transition");
    EXPECT_EQ(pulse.attribute("variable_2"), nullptr);
    EXPECT_EQ(pulse.complexAttribute("index_2"), nullptr);
    EXPECT_EQ(numberList(pulse.complexAttribute("index_1")->front()).size(), 4u);
    LibertyGroup plain = parseLibertyText(writtenLatch(latchContents()), "plain.lib");
    EXPECT_EQ(library.children("lu_table_template").size(), plain.children("lu_table_template").size() + 2);
}

TEST(LibertyWriter, LatchInputMaxTransitionIsLeastLastSlew) {
    // The data pin's limit from its arc or from the constrained axis, whichever ends first
    for (bool arcEndsFirst : {true, false}) {
        SCOPED_TRACE(arcEndsFirst ? "arc ends first" : "constraint ends first");
        LibraryContents contents = latchContents();
        CellTables& tables = contents.cells[0].tables;
        tables.arcs[0].index_1.back() = arcEndsFirst ? 4.0 : 4.75;
        tables.constraints[1].index_2.back() = arcEndsFirst ? 4.75 : 4.0;
        LibertyGroup library = parseLibertyText(writtenLatch(contents), "written.lib");
        EXPECT_EQ(numberOf(only(latchCellOf(library), "pin", "D"), "max_transition"), 4.0);
        EXPECT_EQ(numberOf(library, "default_max_transition"), 4.0);
    }

    // The enable's limit from its arc, its constraint axis or its pulse axis
    for (int least : {0, 1, 2}) {
        SCOPED_TRACE(least);
        LibraryContents contents = latchContents();
        CellTables& tables = contents.cells[0].tables;
        tables.arcs[1].index_1.back() = least == 0 ? 3.0 : 3.5;
        tables.constraints[0].index_1.back() = least == 1 ? 3.0 : 3.25;
        tables.pulses[0].index_1.back() = least == 2 ? 3.0 : 3.75;
        LibertyGroup library = parseLibertyText(writtenLatch(contents), "written.lib");
        EXPECT_EQ(numberOf(only(latchCellOf(library), "pin", "SLEEP_B"), "max_transition"), 3.0);
        EXPECT_EQ(numberOf(library, "default_max_transition"), 3.0);
    }
}

TEST(LibertyWriter, LatchChecksThrow) {
    // A constraint on a pin the cell lacks, on the enable, and against a pin other than the enable
    LibraryContents contents = latchContents();
    contents.cells[0].tables.constraints[0].pin = "E";
    std::string message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("made_up_latch_1 constraint SLEEP_B->E setup_falling: E is not an input"), std::string::npos)
        << message;

    contents = latchContents();
    contents.cells[0].tables.constraints[1].pin = "SLEEP_B";
    contents.cells[0].description.constraints[1].pin = "SLEEP_B";
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("SLEEP_B is the enable of the latch"), std::string::npos) << message;

    contents = latchContents();
    contents.cells[0].tables.constraints[0].related_pin = "D";
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("related pin D is not the enable SLEEP_B"), std::string::npos) << message;

    contents = latchContents();
    contents.cells[0].tables.constraints[0].related_pin = "Q";
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("Q is not an input"), std::string::npos) << message;

    // A check at the opening edge
    contents = latchContents();
    contents.cells[0].tables.constraints[0].timing_type = "setup_rising";
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("timing_type 'setup_rising'"), std::string::npos) << message;

    // A pulse on a pin the cell lacks
    contents = latchContents();
    contents.cells[0].tables.pulses[0].pin = "E";
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("pulse width of E: E is not an input"), std::string::npos) << message;

    // Tables and description that disagree
    contents = latchContents();
    contents.cells[0].tables.constraints.pop_back();
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("constraint SLEEP_B->D hold_falling: no tables"), std::string::npos) << message;
    contents = latchContents();
    contents.cells[0].description.constraints.pop_back();
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("hold_falling: tables for a constraint the cell description does not list"),
              std::string::npos)
        << message;
    contents = latchContents();
    contents.cells[0].tables.constraints.push_back(contents.cells[0].tables.constraints[0]);
    EXPECT_NE(errorOf([&] { writtenLatch(contents); }).find("two sets of tables"), std::string::npos);
    contents = latchContents();
    contents.cells[0].tables.pulses.clear();
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("pulse width of SLEEP_B: no tables"), std::string::npos) << message;
    contents = latchContents();
    contents.cells[0].description.pulse_pins.clear();
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("pulse width of SLEEP_B: tables for a pulse check"), std::string::npos) << message;

    // Constraints in a cell without a latch
    contents = latchContents();
    contents.cells[0].description.latch.reset();
    contents.cells[0].description.pins[1].clock = false;
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("the cell has no latch"), std::string::npos) << message;

    // A latch of pins the cell lacks, or of one pin twice
    contents = latchContents();
    contents.cells[0].description.latch->data_in = "E";
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("data_in E is not an input"), std::string::npos) << message;
    contents = latchContents();
    contents.cells[0].description.latch->enable = "Q";
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("enable Q is not an input"), std::string::npos) << message;
    contents = latchContents();
    contents.cells[0].description.latch->inverted = "IQ";
    EXPECT_NE(errorOf([&] { writtenLatch(contents); }).find("two different state names"), std::string::npos);

    // A clock that is not the enable
    contents = latchContents();
    contents.cells[0].description.pins[0].clock = true;
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("pin D is marked clock"), std::string::npos) << message;

    // A garbled table names itself
    contents = latchContents();
    contents.cells[0].tables.constraints[1].fall_constraint[0][2] = std::nan("");
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("hold_falling fall_constraint[0][2]"), std::string::npos) << message;
    contents = latchContents();
    contents.cells[0].tables.pulses[0].high.pop_back();
    message = errorOf([&] { writtenLatch(contents); });
    EXPECT_NE(message.find("pulse SLEEP_B high"), std::string::npos) << message;
}

TEST(LibertyWriter, LatchLibraryReadsWithoutWarning) {
    TempFolder folder("liberty_writer_latch", true);
    const std::string path = (folder.path / "spare_corner_ss_n40C_1v28.lib").string();
    std::ofstream(path) << writtenLatch(latchContents());

    std::string command = std::string(SPARE_SOURCE_DIR) + "/scripts/read_liberty.sh " + path + " 2>&1";
    std::printf("running read_liberty.sh on the written latch library\n");
    FILE* pipe = popen(command.c_str(), "r");
    ASSERT_NE(pipe, nullptr);
    std::string output;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
    int status = pclose(pipe);
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0) << output;
    EXPECT_NE(output.find("read " + path + " with no warning"), std::string::npos) << output;
}

}  // namespace
}  // namespace spare

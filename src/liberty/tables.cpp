// Characterised tables file
#include "liberty/tables.h"

#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace spare {

namespace fs = std::filesystem;

void to_json(nlohmann::json& out, const ArcTables& arc) {
    out = nlohmann::json{{"related_pin", arc.related_pin},
                         {"pin", arc.pin},
                         {"timing_sense", arc.timing_sense},
                         {"timing_type", arc.timing_type},
                         {"index_1", arc.index_1},
                         {"index_2", arc.index_2},
                         {"cell_rise", arc.cell_rise},
                         {"cell_fall", arc.cell_fall},
                         {"rise_transition", arc.rise_transition},
                         {"fall_transition", arc.fall_transition},
                         {"rise_power", arc.rise_power},
                         {"fall_power", arc.fall_power}};
    if (!arc.set_index_1.empty()) {
        out["set_index_1"] = arc.set_index_1;
        out["set_index_2"] = arc.set_index_2;
    }
}

void from_json(const nlohmann::json& in, ArcTables& arc) {
    in.at("related_pin").get_to(arc.related_pin);
    in.at("pin").get_to(arc.pin);
    in.at("timing_sense").get_to(arc.timing_sense);
    in.at("timing_type").get_to(arc.timing_type);
    in.at("index_1").get_to(arc.index_1);
    in.at("index_2").get_to(arc.index_2);
    in.at("cell_rise").get_to(arc.cell_rise);
    in.at("cell_fall").get_to(arc.cell_fall);
    in.at("rise_transition").get_to(arc.rise_transition);
    in.at("fall_transition").get_to(arc.fall_transition);
    in.at("rise_power").get_to(arc.rise_power);
    in.at("fall_power").get_to(arc.fall_power);
    arc.set_index_1.clear();
    arc.set_index_2.clear();
    if (in.contains("set_index_1") || in.contains("set_index_2")) {
        in.at("set_index_1").get_to(arc.set_index_1);
        in.at("set_index_2").get_to(arc.set_index_2);
    }
}

void to_json(nlohmann::json& out, const ConstraintTables& constraint) {
    out = nlohmann::json{{"related_pin", constraint.related_pin},
                         {"pin", constraint.pin},
                         {"timing_type", constraint.timing_type},
                         {"index_1", constraint.index_1},
                         {"index_2", constraint.index_2},
                         {"rise_constraint", constraint.rise_constraint},
                         {"fall_constraint", constraint.fall_constraint}};
    if (!constraint.set_index_1.empty()) {
        out["set_index_1"] = constraint.set_index_1;
        out["set_index_2"] = constraint.set_index_2;
    }
}

void from_json(const nlohmann::json& in, ConstraintTables& constraint) {
    in.at("related_pin").get_to(constraint.related_pin);
    in.at("pin").get_to(constraint.pin);
    in.at("timing_type").get_to(constraint.timing_type);
    in.at("index_1").get_to(constraint.index_1);
    in.at("index_2").get_to(constraint.index_2);
    in.at("rise_constraint").get_to(constraint.rise_constraint);
    in.at("fall_constraint").get_to(constraint.fall_constraint);
    constraint.set_index_1.clear();
    constraint.set_index_2.clear();
    if (in.contains("set_index_1") || in.contains("set_index_2")) {
        in.at("set_index_1").get_to(constraint.set_index_1);
        in.at("set_index_2").get_to(constraint.set_index_2);
    }
}

void to_json(nlohmann::json& out, const PulseTables& pulse) {
    out = nlohmann::json{{"pin", pulse.pin}, {"index_1", pulse.index_1}, {"high", pulse.high}};
    if (!pulse.set_index_1.empty()) out["set_index_1"] = pulse.set_index_1;
}

void from_json(const nlohmann::json& in, PulseTables& pulse) {
    in.at("pin").get_to(pulse.pin);
    in.at("index_1").get_to(pulse.index_1);
    in.at("high").get_to(pulse.high);
    pulse.set_index_1.clear();
    if (in.contains("set_index_1")) in.at("set_index_1").get_to(pulse.set_index_1);
}

void to_json(nlohmann::json& out, const PinFigures& pin) {
    out = nlohmann::json{{"name", pin.name},
                         {"rise_capacitance", pin.rise_capacitance},
                         {"fall_capacitance", pin.fall_capacitance}};
}

void from_json(const nlohmann::json& in, PinFigures& pin) {
    in.at("name").get_to(pin.name);
    in.at("rise_capacitance").get_to(pin.rise_capacitance);
    in.at("fall_capacitance").get_to(pin.fall_capacitance);
}

void to_json(nlohmann::json& out, const LeakageState& state) {
    out = nlohmann::json{{"when", state.when}, {"power", state.power}};
}

void from_json(const nlohmann::json& in, LeakageState& state) {
    in.at("when").get_to(state.when);
    in.at("power").get_to(state.power);
}

void to_json(nlohmann::json& out, const CellTables& cell) {
    out = nlohmann::json{{"cell", cell.cell},
                         {"corner", cell.corner},
                         {"process", cell.process},
                         {"voltage", cell.voltage},
                         {"temperature", cell.temperature},
                         {"pins", cell.pins},
                         {"arcs", cell.arcs},
                         {"constraints", cell.constraints},
                         {"pulses", cell.pulses},
                         {"leakage", cell.leakage}};
}

void from_json(const nlohmann::json& in, CellTables& cell) {
    in.at("cell").get_to(cell.cell);
    in.at("corner").get_to(cell.corner);
    in.at("process").get_to(cell.process);
    in.at("voltage").get_to(cell.voltage);
    in.at("temperature").get_to(cell.temperature);
    in.at("pins").get_to(cell.pins);
    in.at("arcs").get_to(cell.arcs);

    // Read files written before the latch as having no constraints
    cell.constraints.clear();
    cell.pulses.clear();
    if (in.contains("constraints")) in.at("constraints").get_to(cell.constraints);
    if (in.contains("pulses")) in.at("pulses").get_to(cell.pulses);
    in.at("leakage").get_to(cell.leakage);
}

namespace {

void finite(double value, const std::string& what, const std::string& figure) {
    if (!std::isfinite(value)) throw TablesError(what + ": " + figure + " is not a finite number");
}

void checkIndex(const std::vector<double>& index, const std::string& what, const std::string& name) {
    if (index.empty()) throw TablesError(what + ": " + name + " is empty");
    for (std::size_t i = 0; i < index.size(); ++i) {
        finite(index[i], what, name + "[" + std::to_string(i) + "]");
        if (i > 0 && index[i] <= index[i - 1])
            throw TablesError(what + ": " + name + " is not increasing at entry " + std::to_string(i));
    }
}

// An anchor set's grid: empty, or an increasing part of the anchor's own axis
void checkSetIndex(const std::vector<double>& set, const std::vector<double>& own, const std::string& what,
                   const std::string& name) {
    if (set.empty()) return;
    checkIndex(set, what, name);
    for (std::size_t i = 0; i < set.size(); ++i) {
        if (!std::binary_search(own.begin(), own.end(), set[i]))
            throw TablesError(what + ": " + name + "[" + std::to_string(i) + "] is not on the table's own axis");
    }
}

void checkMatrix(const Matrix& table, std::size_t rows, std::size_t columns, const std::string& what,
                 const std::string& label) {
    if (table.size() != rows)
        throw TablesError(what + ": " + label + " has " + std::to_string(table.size()) + " rows for " +
                          std::to_string(rows) + " index_1 values");
    for (std::size_t row = 0; row < table.size(); ++row) {
        if (table[row].size() != columns)
            throw TablesError(what + ": " + label + " row " + std::to_string(row) + " has " +
                              std::to_string(table[row].size()) + " entries for " + std::to_string(columns) +
                              " index_2 values");
        for (std::size_t column = 0; column < table[row].size(); ++column)
            finite(table[row][column], what,
                   label + "[" + std::to_string(row) + "][" + std::to_string(column) + "]");
    }
}

void checkMatrix(const Matrix& table, const ArcTables& arc, const std::string& what, const std::string& name) {
    checkMatrix(table, arc.index_1.size(), arc.index_2.size(), what,
                "arc " + arc.related_pin + "->" + arc.pin + " " + name);
}

std::size_t lineOf(const std::string& text, std::size_t byte) {
    std::size_t end = std::min(byte > 0 ? byte - 1 : 0, text.size());
    return 1 + static_cast<std::size_t>(std::count(text.begin(), text.begin() + end, '\n'));
}

}  // namespace

void checkCellTables(const CellTables& cell, const std::string& what) {
    finite(cell.voltage, what, "voltage");
    finite(cell.temperature, what, "temperature");
    for (const auto& pin : cell.pins) {
        finite(pin.rise_capacitance, what, "pin " + pin.name + " rise_capacitance");
        finite(pin.fall_capacitance, what, "pin " + pin.name + " fall_capacitance");
    }
    for (const auto& state : cell.leakage) finite(state.power, what, "leakage power when " + state.when);
    for (const auto& arc : cell.arcs) {
        const std::string label = "arc " + arc.related_pin + "->" + arc.pin + " ";
        checkIndex(arc.index_1, what, label + "index_1");
        checkIndex(arc.index_2, what, label + "index_2");
        checkMatrix(arc.cell_rise, arc, what, "cell_rise");
        checkMatrix(arc.cell_fall, arc, what, "cell_fall");
        checkMatrix(arc.rise_transition, arc, what, "rise_transition");
        checkMatrix(arc.fall_transition, arc, what, "fall_transition");
        checkMatrix(arc.rise_power, arc, what, "rise_power");
        checkMatrix(arc.fall_power, arc, what, "fall_power");
        if (arc.set_index_1.empty() != arc.set_index_2.empty())
            throw TablesError(what + ": " + label + "holds one set index without the other");
        checkSetIndex(arc.set_index_1, arc.index_1, what, label + "set_index_1");
        checkSetIndex(arc.set_index_2, arc.index_2, what, label + "set_index_2");
    }

    // Check the latch's constraints, which can be negative
    for (const auto& constraint : cell.constraints) {
        const std::string label =
            "constraint " + constraint.related_pin + "->" + constraint.pin + " " + constraint.timing_type + " ";
        checkIndex(constraint.index_1, what, label + "index_1");
        checkIndex(constraint.index_2, what, label + "index_2");
        const std::size_t rows = constraint.index_1.size(), columns = constraint.index_2.size();
        checkMatrix(constraint.rise_constraint, rows, columns, what, label + "rise_constraint");
        checkMatrix(constraint.fall_constraint, rows, columns, what, label + "fall_constraint");
        if (constraint.set_index_1.empty() != constraint.set_index_2.empty())
            throw TablesError(what + ": " + label + "holds one set index without the other");
        checkSetIndex(constraint.set_index_1, constraint.index_1, what, label + "set_index_1");
        checkSetIndex(constraint.set_index_2, constraint.index_2, what, label + "set_index_2");
    }

    // Check the pulse widths
    for (const auto& pulse : cell.pulses) {
        const std::string label = "pulse " + pulse.pin + " ";
        checkIndex(pulse.index_1, what, label + "index_1");
        if (pulse.high.size() != pulse.index_1.size())
            throw TablesError(what + ": " + label + "high has " + std::to_string(pulse.high.size()) + " entries for " +
                              std::to_string(pulse.index_1.size()) + " index_1 values");
        for (std::size_t i = 0; i < pulse.high.size(); ++i) {
            const std::string entry = label + "high[" + std::to_string(i) + "]";
            finite(pulse.high[i], what, entry);
            if (pulse.high[i] <= 0) throw TablesError(what + ": " + entry + " is not a positive width");
        }
        checkSetIndex(pulse.set_index_1, pulse.index_1, what, label + "set_index_1");
    }
}

CellTables readCellTables(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw TablesError(path + ": cannot open tables file: " + std::strerror(errno));
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (in.bad()) throw TablesError(path + ": read error");
    const std::string text = buffer.str();

    nlohmann::json document;
    try {
        document = nlohmann::json::parse(text);
    } catch (const nlohmann::json::parse_error& error) {
        throw TablesError(path + ":" + std::to_string(lineOf(text, error.byte)) + ": " + error.what());
    }

    CellTables cell;
    try {
        document.get_to(cell);
    } catch (const nlohmann::json::exception& error) {
        throw TablesError(path + ": " + error.what());
    }
    checkCellTables(cell, path);
    return cell;
}

void writeCellTables(const std::string& path, const CellTables& cell) {
    checkCellTables(cell, path);
    const std::string text = nlohmann::json(cell).dump(1) + "\n";

    const fs::path target(path);
    if (target.has_parent_path()) {
        std::error_code error;
        fs::create_directories(target.parent_path(), error);
        if (error) throw TablesError(path + ": cannot create folder: " + error.message());
    }

    // Write beside the target and rename, so a reader never sees half a file
    const std::string temporary = path + ".tmp." + std::to_string(::getpid());
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) throw TablesError(temporary + ": cannot create: " + std::strerror(errno));
        out << text;
        out.close();
        if (!out) {
            std::remove(temporary.c_str());
            throw TablesError(temporary + ": write failed");
        }
    }
    std::error_code error;
    fs::rename(temporary, target, error);
    if (error) {
        std::remove(temporary.c_str());
        throw TablesError(path + ": cannot rename " + temporary + " into place: " + error.message());
    }
}

}  // namespace spare

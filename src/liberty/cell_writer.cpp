// Liberty cell groups

#include "liberty/writer_parts.h"

#include <algorithm>
#include <cmath>
#include <tuple>

namespace spare {

namespace {

const std::set<std::string> kSenses = {"positive_unate", "negative_unate", "non_unate"};

double greatestOf(const Matrix& table) {
    double most = table.front().front();
    for (const auto& row : table)
        for (double value : row) most = std::max(most, value);
    return most;
}

}  // namespace

void CellWriter::check() {
    try {
        checkCellTables(tables, what);
    } catch (const TablesError& error) {
        throw LibertyError(error.what());
    }
    if (tables.cell != cell.name)
        throw LibertyError(what + ": tables are for cell '" + tables.cell + "'");
    if (!std::isfinite(entry.area) || entry.area <= 0)
        throw LibertyError(what + ": area " + std::to_string(entry.area) + " is not a positive number");
    if (tables.leakage.empty()) throw LibertyError(what + ": no leakage states");

    // Match the leakage states to the description
    std::set<std::string> states;
    for (const auto& state : tables.leakage)
        if (!states.insert(state.when).second) throw LibertyError(what + ": leakage state '" + state.when + "' twice");
    if (!cell.leakage_when.empty()) {
        std::set<std::string> wanted(cell.leakage_when.begin(), cell.leakage_when.end());
        for (const auto& when : wanted)
            if (!states.count(when)) throw LibertyError(what + ": no leakage figure for state '" + when + "'");
        for (const auto& when : states)
            if (!wanted.count(when))
                throw LibertyError(what + ": leakage state '" + when + "' is not in the cell description");
    }

    // Check the supply pins
    std::set<std::string> pgNames;
    for (const auto& pg : cell.pg_pins) {
        cell.isPower(pg.name);
        if (!pgNames.insert(pg.name).second) throw LibertyError(what + ": pg pin " + pg.name + " twice");
        if (!voltageNames.count(pg.name))
            throw LibertyError(what + ": pg pin " + pg.name + " has no voltage_map in " + shipped.path());
    }

    // Check the signal pins
    std::set<std::string> pinNames;
    for (const auto& pin : cell.pins) {
        const std::string label = what + " pin " + pin.name;
        if (pin.name.empty()) throw LibertyError(what + ": a pin has no name");
        if (!pinNames.insert(pin.name).second || pgNames.count(pin.name))
            throw LibertyError(label + " is declared twice");
        if (pin.direction != "input" && pin.direction != "output")
            throw LibertyError(label + " has direction '" + pin.direction + "', not input or output");
        if (pin.direction == "output" && pin.function.empty()) throw LibertyError(label + " has no function");
        if (pin.related_power_pin.empty() || !pgNames.count(pin.related_power_pin) ||
            !cell.isPower(pin.related_power_pin))
            throw LibertyError(label + ": related_power_pin '" + pin.related_power_pin +
                               "' is not a power pin of the cell");
        if (pin.related_ground_pin.empty() || !pgNames.count(pin.related_ground_pin) ||
            cell.isPower(pin.related_ground_pin))
            throw LibertyError(label + ": related_ground_pin '" + pin.related_ground_pin +
                               "' is not a ground pin of the cell");
    }

    std::set<std::string> figured;
    for (const auto& figures : tables.pins) {
        if (!pinNames.count(figures.name))
            throw LibertyError(what + ": capacitance figures for pin " + figures.name + ", which the cell lacks");
        if (!figured.insert(figures.name).second)
            throw LibertyError(what + ": capacitance figures for pin " + figures.name + " twice");
        if (figures.rise_capacitance <= 0 || figures.fall_capacitance <= 0)
            throw LibertyError(what + ": pin " + figures.name + " capacitance is not positive");
    }

    // Match the arcs to the pins and the description
    std::set<std::pair<std::string, std::string>> arcs;
    for (const auto& arc : tables.arcs) {
        const std::string label = what + " arc " + arc.related_pin + "->" + arc.pin;
        if (!pinNames.count(arc.related_pin) || cell.pin(arc.related_pin).direction != "input")
            throw LibertyError(label + ": " + arc.related_pin + " is not an input of the cell");
        if (!pinNames.count(arc.pin) || cell.pin(arc.pin).direction != "output")
            throw LibertyError(label + ": " + arc.pin + " is not an output of the cell");
        if (!kSenses.count(arc.timing_sense))
            throw LibertyError(label + ": timing_sense '" + arc.timing_sense +
                               "' is not positive_unate, negative_unate or non_unate");
        if (arc.timing_type.empty() ||
            arc.timing_type.find_first_not_of("abcdefghijklmnopqrstuvwxyz_") != std::string::npos)
            throw LibertyError(label + ": timing_type '" + arc.timing_type + "' is not a Liberty timing type");
        if (!arcs.insert({arc.related_pin, arc.pin}).second) throw LibertyError(label + " has two sets of tables");
    }
    for (const auto& arc : cell.arcs) {
        const ArcTables* found = arcTables(arc.related_pin, arc.pin);
        if (!found)
            throw LibertyError(what + " arc " + arc.related_pin + "->" + arc.pin + ": no tables");
        if (!arc.timing_sense.empty() && arc.timing_sense != found->timing_sense)
            throw LibertyError(what + " arc " + arc.related_pin + "->" + arc.pin + ": tables give timing_sense " +
                               found->timing_sense + " but the description gives " + arc.timing_sense);
    }

    checkLatch(pinNames);
    checkConstraints(pinNames);
    checkPulses(pinNames);
}

bool CellWriter::isInput(const std::set<std::string>& pinNames, const std::string& name) const {
    return pinNames.count(name) && cell.pin(name).direction == "input";
}

void CellWriter::checkLatch(const std::set<std::string>& pinNames) const {
    if (cell.latch) {
        const Latch& latch = *cell.latch;
        const std::string label = what + " latch (" + latch.variable + ", " + latch.inverted + ")";
        if (latch.variable.empty() || latch.inverted.empty() || latch.variable == latch.inverted)
            throw LibertyError(label + ": needs two different state names");
        if (pinNames.count(latch.variable) || pinNames.count(latch.inverted))
            throw LibertyError(label + ": a state name is also a pin name");
        if (!isInput(pinNames, latch.data_in))
            throw LibertyError(label + ": data_in " + latch.data_in + " is not an input of the cell");
        if (!isInput(pinNames, latch.enable))
            throw LibertyError(label + ": enable " + latch.enable + " is not an input of the cell");
        if (latch.data_in == latch.enable) throw LibertyError(label + ": data_in and enable are both " + latch.enable);
    }
    for (const auto& pin : cell.pins)
        if (pin.clock && (!cell.latch || pin.name != cell.latch->enable))
            throw LibertyError(what + " pin " + pin.name + " is marked clock but is not the enable of a latch");
}

void CellWriter::checkConstraints(const std::set<std::string>& pinNames) const {
    std::set<std::tuple<std::string, std::string, std::string>> written, described;
    for (const auto& constraint : tables.constraints) {
        const std::string label = what + " constraint " + constraint.related_pin + "->" + constraint.pin + " " +
                                  constraint.timing_type;
        if (!cell.latch) throw LibertyError(label + ": the cell has no latch");
        if (!isInput(pinNames, constraint.pin))
            throw LibertyError(label + ": " + constraint.pin + " is not an input of the cell");
        if (!isInput(pinNames, constraint.related_pin))
            throw LibertyError(label + ": " + constraint.related_pin + " is not an input of the cell");
        if (constraint.pin == cell.latch->enable)
            throw LibertyError(label + ": " + constraint.pin + " is the enable of the latch, not a data pin");
        if (constraint.related_pin != cell.latch->enable)
            throw LibertyError(label + ": related pin " + constraint.related_pin + " is not the enable " +
                               cell.latch->enable + " of the latch");
        if (constraint.timing_type != "setup_falling" && constraint.timing_type != "hold_falling")
            throw LibertyError(label + ": timing_type '" + constraint.timing_type +
                               "' is not setup_falling or hold_falling, the checks at a high latch's closing edge");
        if (!written.insert({constraint.related_pin, constraint.pin, constraint.timing_type}).second)
            throw LibertyError(label + " has two sets of tables");
    }
    for (const auto& constraint : cell.constraints) {
        const std::string label = what + " constraint " + constraint.related_pin + "->" + constraint.pin + " " +
                                  constraint.timing_type;
        described.insert({constraint.related_pin, constraint.pin, constraint.timing_type});
        if (!written.count({constraint.related_pin, constraint.pin, constraint.timing_type}))
            throw LibertyError(label + ": no tables");
    }
    for (const auto& [related, pin, type] : written)
        if (!described.count({related, pin, type}))
            throw LibertyError(what + " constraint " + related + "->" + pin + " " + type +
                               ": tables for a constraint the cell description does not list");
}

void CellWriter::checkPulses(const std::set<std::string>& pinNames) const {
    std::set<std::string> written;
    for (const auto& pulse : tables.pulses) {
        const std::string label = what + " pulse width of " + pulse.pin;
        if (!isInput(pinNames, pulse.pin)) throw LibertyError(label + ": " + pulse.pin + " is not an input of the cell");
        if (!written.insert(pulse.pin).second) throw LibertyError(label + " has two sets of tables");
    }
    std::set<std::string> described(cell.pulse_pins.begin(), cell.pulse_pins.end());
    for (const auto& pin : described)
        if (!written.count(pin)) throw LibertyError(what + " pulse width of " + pin + ": no tables");
    for (const auto& pin : written)
        if (!described.count(pin))
            throw LibertyError(what + " pulse width of " + pin +
                               ": tables for a pulse check the cell description does not list");
}

const ArcTables* CellWriter::arcTables(const std::string& related, const std::string& pin) const {
    for (const auto& arc : tables.arcs)
        if (arc.related_pin == related && arc.pin == pin) return &arc;
    return nullptr;
}

const PinFigures* CellWriter::figures(const std::string& pin) const {
    for (const auto& candidate : tables.pins)
        if (candidate.name == pin) return &candidate;
    return nullptr;
}

void CellWriter::write(std::ostream& out) {
    check();
    out << "\n" << indent(1) << "cell (" << quote(cell.name, "cell name") << ") {\n";
    out << indent(2) << "area : " << number(entry.area, what + " area") << ";\n";

    // Write the leakage states
    double total = 0;
    for (const auto& state : tables.leakage) total += state.power;
    out << indent(2) << "cell_leakage_power : "
        << number(total / static_cast<double>(tables.leakage.size()), what + " leakage") << ";\n";
    for (const auto& state : tables.leakage) {
        out << indent(2) << "leakage_power () {\n";
        out << indent(3) << "value : " << number(state.power, what + " leakage") << ";\n";
        if (!state.when.empty()) out << indent(3) << "when : " << quote(state.when, what + " when") << ";\n";
        out << indent(2) << "}\n";
    }
    if (cell.always_on) out << indent(2) << "always_on : true;\n";
    if (cell.is_isolation_cell) out << indent(2) << "is_isolation_cell : true;\n";
    if (cell.latch) {
        const Latch& latch = *cell.latch;
        out << indent(2) << "latch (" << quote(latch.variable, what + " latch") << ","
            << quote(latch.inverted, what + " latch") << ") {\n";
        out << indent(3) << "data_in : " << quote(latch.data_in, what + " latch data_in") << ";\n";
        out << indent(3) << "enable : " << quote(latch.enable, what + " latch enable") << ";\n";
        out << indent(2) << "}\n";
    }

    // Write the supply pins
    auto bias = [&](const std::string& type) -> const PgPin* {
        const PgPin* found = nullptr;
        for (const auto& pg : cell.pg_pins)
            if (pg.type == type) {
                if (found) return nullptr;
                found = &pg;
            }
        return found;
    };
    for (const auto& pg : cell.pg_pins) {
        out << indent(2) << "pg_pin (" << quote(pg.name, what + " pg pin") << ") {\n";
        out << indent(3) << "pg_type : " << pg.type << ";\n";
        out << indent(3) << "voltage_name : " << quote(pg.name, what + " pg pin") << ";\n";
        const PgPin* well = nullptr;
        if (pg.type == "primary_power" || pg.type == "backup_power") well = bias("nwell");
        if (pg.type == "primary_ground") well = bias("pwell");
        if (well) out << indent(3) << "related_bias_pin : " << quote(well->name, what + " pg pin") << ";\n";
        if (pg.type == "nwell" || pg.type == "pwell") out << indent(3) << "physical_connection : device_layer;\n";
        out << indent(2) << "}\n";
    }

    for (const auto& pin : cell.pins) {
        if (pin.direction == "input")
            writeInput(out, pin);
        else
            writeOutput(out, pin);
    }
    out << indent(1) << "}\n";
}

void CellWriter::writeCapacitance(std::ostream& out, const PinFigures& pin, const std::string& label) {
    out << indent(3) << "capacitance : "
        << number((pin.rise_capacitance + pin.fall_capacitance) / 2, label + " capacitance") << ";\n";
    out << indent(3) << "rise_capacitance : " << number(pin.rise_capacitance, label + " rise_capacitance")
        << ";\n";
    out << indent(3) << "fall_capacitance : " << number(pin.fall_capacitance, label + " fall_capacitance")
        << ";\n";
}

void CellWriter::writeSupplies(std::ostream& out, const Pin& pin) {
    out << indent(3) << "related_power_pin : " << quote(pin.related_power_pin, "pin") << ";\n";
    out << indent(3) << "related_ground_pin : " << quote(pin.related_ground_pin, "pin") << ";\n";
}

void CellWriter::writeInput(std::ostream& out, const Pin& pin) {
    const std::string label = what + " pin " + pin.name;
    const PinFigures* found = figures(pin.name);
    if (!found) throw LibertyError(label + ": no capacitance figures in the tables");

    // Limit the slew to what every table from this pin covers
    bool any = false;
    double limit = 0;
    auto cover = [&](double last) {
        limit = any ? std::min(limit, last) : last;
        any = true;
    };
    for (const auto& arc : tables.arcs)
        if (arc.related_pin == pin.name) cover(arc.index_1.back());
    if (!any) throw LibertyError(label + ": no arc from this input, so it has no max_transition");
    for (const auto& constraint : tables.constraints) {
        if (constraint.related_pin == pin.name) cover(constraint.index_1.back());
        if (constraint.pin == pin.name) cover(constraint.index_2.back());
    }
    for (const auto& pulse : tables.pulses)
        if (pulse.pin == pin.name) cover(pulse.index_1.back());

    out << indent(2) << "pin (" << quote(pin.name, label) << ") {\n";
    out << indent(3) << "direction : input;\n";
    if (entry.stimuli.count(pin.name)) {
        out << indent(3) << "driver_waveform_rise : " << quote(driverWaveformName(cell.name, pin.name, true), label)
            << ";\n";
        out << indent(3) << "driver_waveform_fall : " << quote(driverWaveformName(cell.name, pin.name, false), label)
            << ";\n";
    }
    if (cell.latch) out << indent(3) << "clock : " << (pin.name == cell.latch->enable ? "true" : "false") << ";\n";
    writeCapacitance(out, *found, label);
    out << indent(3) << "max_transition : " << indexNumber(limit, label + " max_transition") << ";\n";
    writeSupplies(out, pin);
    if (pin.isolation_cell_data_pin) out << indent(3) << "isolation_cell_data_pin : true;\n";
    if (pin.isolation_cell_enable_pin) out << indent(3) << "isolation_cell_enable_pin : true;\n";

    // Write the setup and hold of a data pin
    for (const auto& constraint : tables.constraints) {
        if (constraint.pin != pin.name) continue;
        const std::string constraintLabel =
            what + " constraint " + constraint.related_pin + "->" + constraint.pin + " " + constraint.timing_type;
        std::string pattern =
            chooseTemplate(shipped, kConstraint, {constraint.index_1.size(), constraint.index_2.size()});
        out << indent(3) << "timing () {\n";
        out << indent(4) << "related_pin : " << quote(constraint.related_pin, constraintLabel) << ";\n";
        out << indent(4) << "timing_type : " << constraint.timing_type << ";\n";
        writeTable(out, 4, "rise_constraint", pattern, {&constraint.index_1, &constraint.index_2},
                   constraint.rise_constraint, constraintLabel);
        writeTable(out, 4, "fall_constraint", pattern, {&constraint.index_1, &constraint.index_2},
                   constraint.fall_constraint, constraintLabel);
        out << indent(3) << "}\n";
    }

    // Write the width of a high pulse
    for (const auto& pulse : tables.pulses) {
        if (pulse.pin != pin.name) continue;
        const std::string pulseLabel = what + " pulse width of " + pulse.pin;
        std::string pattern = chooseTemplate(shipped, kPulse, {pulse.index_1.size()});
        out << indent(3) << "timing () {\n";
        out << indent(4) << "related_pin : " << quote(pulse.pin, pulseLabel) << ";\n";
        out << indent(4) << "timing_type : min_pulse_width;\n";
        writeTable(out, 4, "rise_constraint", pattern, {&pulse.index_1}, Matrix{pulse.high}, pulseLabel);
        out << indent(3) << "}\n";
    }
    out << indent(2) << "}\n";
}

void CellWriter::writeOutput(std::ostream& out, const Pin& pin) {
    const std::string label = what + " pin " + pin.name;
    std::vector<const ArcTables*> arcs;
    for (const auto& arc : tables.arcs)
        if (arc.pin == pin.name) arcs.push_back(&arc);
    if (arcs.empty()) throw LibertyError(label + ": output has no timing arc");

    // Limit the load to what every table covers, and take the slowest edge seen
    double load = arcs.front()->index_2.back();
    double transition = greatestOf(arcs.front()->rise_transition);
    for (const ArcTables* arc : arcs) {
        load = std::min(load, arc->index_2.back());
        transition = std::max({transition, greatestOf(arc->rise_transition), greatestOf(arc->fall_transition)});
    }

    out << indent(2) << "pin (" << quote(pin.name, label) << ") {\n";
    out << indent(3) << "direction : output;\n";
    out << indent(3) << "function : " << quote(pin.function, label + " function") << ";\n";
    if (!pin.isolation_enable_condition.empty())
        out << indent(3) << "isolation_enable_condition : "
            << quote(pin.isolation_enable_condition, label + " isolation_enable_condition") << ";\n";
    if (const PinFigures* found = figures(pin.name)) writeCapacitance(out, *found, label);
    writeSupplies(out, pin);
    out << indent(3) << "power_down_function : "
        << quote("(!" + pin.related_power_pin + "+" + pin.related_ground_pin + ")", label) << ";\n";
    out << indent(3) << "max_capacitance : " << indexNumber(load, label + " max_capacitance") << ";\n";
    out << indent(3) << "max_transition : " << number(transition, label + " max_transition") << ";\n";

    for (const ArcTables* arc : arcs) {
        const std::string arcLabel = what + " arc " + arc->related_pin + "->" + arc->pin;
        std::string delay = chooseTemplate(shipped, kDelay, {arc->index_1.size(), arc->index_2.size()});
        out << indent(3) << "timing () {\n";
        out << indent(4) << "related_pin : " << quote(arc->related_pin, arcLabel) << ";\n";
        out << indent(4) << "timing_sense : " << arc->timing_sense << ";\n";
        out << indent(4) << "timing_type : " << arc->timing_type << ";\n";
        writeTable(out, "cell_rise", delay, *arc, arc->cell_rise, arcLabel);
        writeTable(out, "rise_transition", delay, *arc, arc->rise_transition, arcLabel);
        writeTable(out, "cell_fall", delay, *arc, arc->cell_fall, arcLabel);
        writeTable(out, "fall_transition", delay, *arc, arc->fall_transition, arcLabel);
        out << indent(3) << "}\n";
    }
    for (const ArcTables* arc : arcs) {
        const std::string arcLabel = what + " arc " + arc->related_pin + "->" + arc->pin;
        std::string power = chooseTemplate(shipped, kPower, {arc->index_1.size(), arc->index_2.size()});
        out << indent(3) << "internal_power () {\n";
        out << indent(4) << "related_pin : " << quote(arc->related_pin, arcLabel) << ";\n";
        writeTable(out, "rise_power", power, *arc, arc->rise_power, arcLabel);
        writeTable(out, "fall_power", power, *arc, arc->fall_power, arcLabel);
        out << indent(3) << "}\n";
    }
    out << indent(2) << "}\n";
}

}  // namespace spare

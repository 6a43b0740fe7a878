// Liberty writer
#include "liberty/writer.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>
#include <tuple>

#include "spice/kit.h"

namespace spare {

namespace {

const char* const kUnits[] = {"time_unit",          "voltage_unit",           "current_unit",
                              "pulling_resistance_unit", "leakage_power_unit"};

const char* const kThresholds[] = {"input_threshold_pct_rise",      "input_threshold_pct_fall",
                                   "output_threshold_pct_rise",     "output_threshold_pct_fall",
                                   "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                                   "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                                   "slew_derate_from_library"};

const char* const kDefaults[] = {"default_max_transition",        "default_fanout_load",
                                 "default_input_pin_cap",         "default_output_pin_cap",
                                 "default_inout_pin_cap",         "default_leakage_power_density",
                                 "default_cell_leakage_power"};

const std::set<std::string> kSenses = {"positive_unate", "negative_unate", "non_unate"};

std::string indent(int depth) {
    return std::string(static_cast<std::size_t>(depth) * 4, ' ');
}

// A figure to a fixed count of significant digits, far below the bounds' resolution
constexpr int figureDigits = 6;

std::string number(double value, const std::string& what, int digits = figureDigits) {
    if (!std::isfinite(value)) throw LibertyError(what + " is not a finite number");
    char text[40];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

// An index value, printed as it was simulated
std::string indexNumber(double value, const std::string& what) { return number(value, what, indexDigits); }

bool isNumber(const std::string& text) {
    if (text.empty()) return false;
    char* stop = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &stop);
    return stop != text.c_str() && *stop == '\0' && errno != ERANGE && std::isfinite(value);
}

// A kit file named by its path under $PDK_ROOT, so that no build machine's folder is written
std::string kitPath(const std::string& path) {
    std::string root = Kit::pdkRoot();
    if (!root.empty() && path.rfind(root + "/", 0) == 0) return "$PDK_ROOT" + path.substr(root.size());
    return path;
}

double parsed(const std::string& text, const std::string& what) {
    if (!isNumber(text)) throw LibertyError(what + ": '" + text + "' is not a number");
    return std::strtod(text.c_str(), nullptr);
}

std::string quote(const std::string& text, const std::string& what) {
    if (text.find_first_of("\"\\\n\r") != std::string::npos)
        throw LibertyError(what + " '" + text + "' holds a quote, backslash or line break");
    return "\"" + text + "\"";
}

std::string list(const std::vector<double>& values, const std::string& what, int digits = figureDigits) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i) text += ", ";
        text += number(values[i], what, digits);
    }
    return text;
}

std::string simpleValue(const std::string& text, const std::string& what) {
    return isNumber(text) ? text : quote(text, what);
}

// Copy a shipped group, checking its number lists
void copyGroup(std::ostream& out, const LibertyGroup& group, int depth, const std::string& where) {
    const std::string at = where + ":" + std::to_string(group.line) + ": group " + group.type;
    out << indent(depth) << group.type << " (";
    for (std::size_t i = 0; i < group.args.size(); ++i) out << (i ? ", " : "") << quote(group.args[i], at + " name");
    out << ") {\n";

    for (const auto& [name, value] : group.simple)
        out << indent(depth + 1) << name << " : " << simpleValue(value, at + " " + name) << ";\n";

    for (const auto& [name, values] : group.complex) {
        bool lists = name == "values" || name.rfind("index_", 0) == 0;
        out << indent(depth + 1) << name << " (";
        for (std::size_t i = 0; i < values.size(); ++i) {
            if (lists) {
                try {
                    numberList(values[i]);
                } catch (const LibertyError& error) {
                    throw LibertyError(at + " " + name + ": " + error.what());
                }
            }
            if (i) out << ", \\\n" << indent(depth + 2);
            out << (lists ? quote(values[i], at + " " + name) : simpleValue(values[i], at + " " + name));
        }
        out << ");\n";
    }

    for (const auto& inner : group.groups) copyGroup(out, inner, depth + 1, where);
    out << indent(depth) << "}\n";
}

// A table template: its group type, the prefix of the library's own templates, and its variables
struct TemplateKind {
    const char* type;
    const char* prefix;
    std::vector<std::string> variables;
};

const TemplateKind kDelay = {"lu_table_template", "spare_delay_", {"input_net_transition", "total_output_net_capacitance"}};
const TemplateKind kPower = {"power_lut_template", "spare_power_", {"input_transition_time", "total_output_net_capacitance"}};
const TemplateKind kConstraint = {"lu_table_template", "spare_constraint_",
                                  {"related_pin_transition", "constrained_pin_transition"}};
const TemplateKind kPulse = {"lu_table_template", "spare_pulse_", {"related_pin_transition"}};

std::string ownTemplateName(const TemplateKind& kind, const std::vector<std::size_t>& sizes) {
    std::string name = kind.prefix;
    for (std::size_t i = 0; i < sizes.size(); ++i) name += (i ? "x" : "") + std::to_string(sizes[i]);
    return name;
}

// Name of the shipped template of the kind's variables whose index sizes match, or of the
// library's own template of that shape when the kit has none (an axis with appended slews)
std::string chooseTemplate(const ShippedLibrary& shipped, const TemplateKind& kind, const std::vector<std::size_t>& sizes) {
    for (const LibertyGroup* candidate : shipped.library().children(kind.type)) {
        if (candidate->args.size() != 1) continue;

        // Match the variables, with none beyond the kind's
        bool matches = true;
        for (std::size_t i = 0; i < 3 && matches; ++i) {
            const std::string* variable = candidate->attribute("variable_" + std::to_string(i + 1));
            matches = i < kind.variables.size() ? variable && *variable == kind.variables[i] : !variable;
        }
        if (!matches) continue;

        // Match the index sizes
        for (std::size_t i = 0; i < 3 && matches; ++i) {
            const auto* index = candidate->complexAttribute("index_" + std::to_string(i + 1));
            if (i >= sizes.size()) {
                matches = !index;
                continue;
            }
            if (!index || index->size() != 1) {
                matches = false;
                continue;
            }
            try {
                matches = numberList(index->front()).size() == sizes[i];
            } catch (const LibertyError& error) {
                throw LibertyError(shipped.path() + ":" + std::to_string(candidate->line) + ": " + kind.type + " " +
                                   candidate->args.front() + ": " + error.what());
            }
        }
        if (matches) return candidate->args.front();
    }
    return ownTemplateName(kind, sizes);
}

struct OwnTemplate {
    const TemplateKind* kind = nullptr;
    std::string name;
    std::vector<std::size_t> sizes;
};

// Templates the shipped header lacks for the shapes of the cells' tables
std::vector<OwnTemplate> ownTemplates(const ShippedLibrary& shipped, const LibraryContents& contents) {
    std::vector<OwnTemplate> own;
    std::set<std::string> seen;
    auto need = [&](const TemplateKind& kind, const std::vector<std::size_t>& sizes) {
        std::string name = chooseTemplate(shipped, kind, sizes);
        if (name != ownTemplateName(kind, sizes) || !seen.insert(name).second) return;
        own.push_back({&kind, name, sizes});
    };
    for (const auto& cell : contents.cells) {
        for (const auto& arc : cell.tables.arcs) {
            need(kDelay, {arc.index_1.size(), arc.index_2.size()});
            need(kPower, {arc.index_1.size(), arc.index_2.size()});
        }
        for (const auto& constraint : cell.tables.constraints)
            need(kConstraint, {constraint.index_1.size(), constraint.index_2.size()});
        for (const auto& pulse : cell.tables.pulses) need(kPulse, {pulse.index_1.size()});
    }
    return own;
}

// One table group: its indices at the simulated digits, its values at the figure digits
void writeTable(std::ostream& out, int depth, const std::string& name, const std::string& pattern,
                const std::vector<const std::vector<double>*>& indices, const Matrix& table, const std::string& what) {
    const std::string label = what + " " + name;
    out << indent(depth) << name << " (" << quote(pattern, "template name") << ") {\n";
    for (std::size_t i = 0; i < indices.size(); ++i) {
        const std::string index = "index_" + std::to_string(i + 1);
        out << indent(depth + 1) << index << " (\"" << list(*indices[i], label + " " + index, indexDigits) << "\");\n";
    }
    out << indent(depth + 1) << "values (";
    for (std::size_t row = 0; row < table.size(); ++row) {
        if (row) out << ", \\\n" << indent(depth + 2);
        out << "\"" << list(table[row], label) << "\"";
    }
    out << ");\n";
    out << indent(depth) << "}\n";
}

void writeTable(std::ostream& out, const std::string& name, const std::string& pattern, const ArcTables& arc,
                const Matrix& table, const std::string& what) {
    writeTable(out, 4, name, pattern, {&arc.index_1, &arc.index_2}, table, what);
}

double greatestOf(const Matrix& table) {
    double most = table.front().front();
    for (const auto& row : table)
        for (double value : row) most = std::max(most, value);
    return most;
}

struct CellWriter {
    const ShippedLibrary& shipped;
    const LibraryCell& entry;
    const std::set<std::string>& voltageNames;
    const CellDescription& cell = entry.description;
    const CellTables& tables = entry.tables;
    std::string what = "cell " + entry.description.name;

    void check() {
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

    bool isInput(const std::set<std::string>& pinNames, const std::string& name) const {
        return pinNames.count(name) && cell.pin(name).direction == "input";
    }

    void checkLatch(const std::set<std::string>& pinNames) const {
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

    // Constraints of a data pin against the latch's closing edge, matched to the description both ways
    void checkConstraints(const std::set<std::string>& pinNames) const {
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

    void checkPulses(const std::set<std::string>& pinNames) const {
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

    const ArcTables* arcTables(const std::string& related, const std::string& pin) const {
        for (const auto& arc : tables.arcs)
            if (arc.related_pin == related && arc.pin == pin) return &arc;
        return nullptr;
    }

    const PinFigures* figures(const std::string& pin) const {
        for (const auto& candidate : tables.pins)
            if (candidate.name == pin) return &candidate;
        return nullptr;
    }

    void write(std::ostream& out) {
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

    void writeCapacitance(std::ostream& out, const PinFigures& pin, const std::string& label) {
        out << indent(3) << "capacitance : "
            << number((pin.rise_capacitance + pin.fall_capacitance) / 2, label + " capacitance") << ";\n";
        out << indent(3) << "rise_capacitance : " << number(pin.rise_capacitance, label + " rise_capacitance")
            << ";\n";
        out << indent(3) << "fall_capacitance : " << number(pin.fall_capacitance, label + " fall_capacitance")
            << ";\n";
    }

    void writeSupplies(std::ostream& out, const Pin& pin) {
        out << indent(3) << "related_power_pin : " << quote(pin.related_power_pin, "pin") << ";\n";
        out << indent(3) << "related_ground_pin : " << quote(pin.related_ground_pin, "pin") << ";\n";
    }

    void writeInput(std::ostream& out, const Pin& pin) {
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

    void writeOutput(std::ostream& out, const Pin& pin) {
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
};

void writeHeader(std::ostream& out, const ShippedLibrary& shipped, const LibraryContents& contents,
                 std::set<std::string>& voltageNames) {
    const LibertyGroup& library = shipped.library();
    const std::string& path = shipped.path();
    const LibraryCorner& corner = contents.corner;
    auto require = [&](const std::string& name) -> const std::string& {
        const std::string* value = library.attribute(name);
        if (!value) throw LibertyError(path + ": library " + shipped.name() + " has no attribute " + name);
        return *value;
    };

    // Say where the figures came from
    std::vector<std::string> lines = {
        "Generated by spare-corner from the project's own ngspice runs.",
        "Header attributes, templates and index grids were read from " + kitPath(path) + "."};
    for (const auto& note : contents.notes) {
        std::istringstream split(note);
        std::string line;
        while (std::getline(split, line)) lines.push_back(line);
    }
    if (corner.extrapolated)
        lines.push_back("The temperature of corner " + corner.name + " (" + number(corner.temperature, "temperature") +
                        " C) is outside -40 to 125 C, so its figures are an extrapolation of the device models.");
    out << "/*\n";
    for (const auto& line : lines) {
        if (line.find("*/") != std::string::npos)
            throw LibertyError("header comment line '" + line + "' would close the comment");
        out << " *" << (line.empty() ? "" : " ") << line << "\n";
    }
    out << " */\n";

    if (contents.name.empty()) throw LibertyError("library has no name");
    if (corner.name.empty()) throw LibertyError("library " + contents.name + " has no corner name");
    if (!std::isfinite(corner.voltage) || corner.voltage <= 0)
        throw LibertyError("corner " + corner.name + " voltage is not a positive number");
    const std::string voltage = number(corner.voltage, "corner voltage");
    const std::string temperature = number(corner.temperature, "corner temperature");

    out << "library (" << quote(contents.name, "library name") << ") {\n";
    const std::string* driverModel = library.attribute("driver_model");
    if (driverModel) out << indent(1) << "define (driver_model, library, string);\n";
    out << indent(1) << "technology (\"cmos\");\n";
    out << indent(1) << "delay_model : table_lookup;\n";

    // Copy units, thresholds and defaults
    for (const char* unit : kUnits) out << indent(1) << unit << " : " << quote(require(unit), unit) << ";\n";
    const auto* load = library.complexAttribute("capacitive_load_unit");
    if (!load) throw LibertyError(path + ": library " + shipped.name() + " has no attribute capacitive_load_unit");
    if (load->size() != 2 || !isNumber(load->front()))
        throw LibertyError(path + ": capacitive_load_unit is not (number, unit)");
    out << indent(1) << "capacitive_load_unit (" << load->front() << ", " << quote(load->back(), "capacitive_load_unit")
        << ");\n";
    shipped.thresholds();
    for (const char* name : kThresholds)
        out << indent(1) << name << " : " << number(parsed(require(name), path + ": " + name), name) << ";\n";
    for (const char* name : kDefaults) {
        const std::string* value = library.attribute(name);
        if (!value) continue;

        // The slew limit follows the appended axes: the least last slew of any table
        if (std::string(name) == "default_max_transition") {
            double limit = 0;
            bool any = false;
            auto cover = [&](double last) {
                limit = any ? std::min(limit, last) : last;
                any = true;
            };
            for (const auto& cell : contents.cells) {
                for (const auto& arc : cell.tables.arcs) cover(arc.index_1.back());
                for (const auto& constraint : cell.tables.constraints) {
                    cover(constraint.index_1.back());
                    cover(constraint.index_2.back());
                }
                for (const auto& pulse : cell.tables.pulses) cover(pulse.index_1.back());
            }
            if (any) {
                out << indent(1) << name << " : " << indexNumber(limit, name) << ";\n";
                continue;
            }
        }
        out << indent(1) << name << " : " << number(parsed(*value, path + ": " + name), name) << ";\n";
    }

    // Set the corner
    out << indent(1) << "nom_process : 1;\n";
    out << indent(1) << "nom_temperature : " << temperature << ";\n";
    out << indent(1) << "nom_voltage : " << voltage << ";\n";
    out << indent(1) << "operating_conditions (" << quote(corner.name, "corner name") << ") {\n";
    out << indent(2) << "voltage : " << voltage << ";\n";
    out << indent(2) << "process : 1;\n";
    out << indent(2) << "temperature : " << temperature << ";\n";
    out << indent(2) << "tree_type : \"balanced_tree\";\n";
    out << indent(1) << "}\n";
    out << indent(1) << "default_operating_conditions : " << quote(corner.name, "corner name") << ";\n";

    // Put supplies at the corner voltage and grounds at zero
    for (const auto& [name, values] : library.complex) {
        if (name != "voltage_map") continue;
        if (values.size() != 2) throw LibertyError(path + ": voltage_map needs a name and a value");
        bool ground = parsed(values[1], path + ": voltage_map " + values[0]) == 0;
        if (!voltageNames.insert(values[0]).second) throw LibertyError(path + ": voltage_map " + values[0] + " twice");
        out << indent(1) << "voltage_map (" << quote(values[0], "voltage_map") << ", " << (ground ? "0" : voltage)
            << ");\n";
    }
    if (voltageNames.empty()) throw LibertyError(path + ": library " + shipped.name() + " has no voltage_map");

    // Copy templates and the driver waveform as shipped
    for (const auto& group : library.groups)
        if (group.type == "lu_table_template" || group.type == "power_lut_template") copyGroup(out, group, 1, path);

    // Add templates for shapes the kit does not ship
    for (const auto& own : ownTemplates(shipped, contents)) {
        auto positions = [](std::size_t count) {
            std::string text;
            for (std::size_t i = 1; i <= count; ++i) text += (i > 1 ? ", " : "") + std::to_string(i);
            return text;
        };
        out << indent(1) << own.kind->type << " (" << quote(own.name, "template name") << ") {\n";
        for (std::size_t i = 0; i < own.sizes.size(); ++i)
            out << indent(2) << "variable_" << i + 1 << " : " << own.kind->variables[i] << ";\n";
        for (std::size_t i = 0; i < own.sizes.size(); ++i)
            out << indent(2) << "index_" << i + 1 << " (\"" << positions(own.sizes[i]) << "\");\n";
        out << indent(1) << "}\n";
    }
    if (!library.children("normalized_driver_waveform").empty()) {
        shipped.driverWaveform();
        for (const LibertyGroup* group : library.children("normalized_driver_waveform")) copyGroup(out, *group, 1, path);
    }

    // Each input edge the cells were characterised with, on the shipped waveform template
    bool edges = std::any_of(contents.cells.begin(), contents.cells.end(),
                             [](const LibraryCell& cell) { return !cell.stimuli.empty(); });
    bool waveformTemplate = std::any_of(library.groups.begin(), library.groups.end(), [](const LibertyGroup& group) {
        return group.type == "lu_table_template" && group.args.size() == 1 && group.args[0] == "driver_waveform_template";
    });
    if (edges && !waveformTemplate)
        throw LibertyError(path + ": library " + shipped.name() + " has no driver_waveform_template for the input edges");
    for (const auto& cell : contents.cells) {
        for (const auto& [pin, stimulus] : cell.stimuli) {
            for (bool rising : {true, false}) {
                const DriverWaveform& waveform = stimulus.of(rising);
                std::string name = driverWaveformName(cell.description.name, pin, rising);
                for (double slew : waveform.slews) waveform.shape(slew);
                auto list = [&](const std::vector<double>& values, const std::string& what) {
                    std::string text;
                    for (double value : values) text += (text.empty() ? "" : ", ") + indexNumber(value, name + " " + what);
                    return text;
                };
                out << indent(1) << "normalized_driver_waveform (\"driver_waveform_template\") {\n";
                out << indent(2) << "driver_waveform_name : " << quote(name, "driver waveform") << ";\n";
                out << indent(2) << "index_1 (\"" << list(waveform.slews, "index_1") << "\");\n";
                out << indent(2) << "index_2 (\"" << list(waveform.voltages, "index_2") << "\");\n";
                out << indent(2) << "values (";
                for (size_t row = 0; row < waveform.times.size(); ++row)
                    out << (row ? ", \\\n" + indent(3) : "") << "\"" << list(waveform.times[row], "values") << "\"";
                out << ");\n";
                out << indent(1) << "}\n";
            }
        }
    }
    if (driverModel) out << indent(1) << "driver_model : " << quote(*driverModel, "driver_model") << ";\n";
}

}  // namespace

std::string driverWaveformName(const std::string& cell, const std::string& pin, bool rising) {
    return cell + "_" + pin + (rising ? "_rise" : "_fall");
}

void writeLiberty(std::ostream& out, const ShippedLibrary& shipped, const LibraryContents& contents) {
    std::ostringstream text;
    std::set<std::string> voltageNames;
    writeHeader(text, shipped, contents, voltageNames);

    std::set<std::string> names;
    for (const auto& cell : contents.cells) {
        if (!names.insert(cell.description.name).second)
            throw LibertyError("cell " + cell.description.name + " is listed twice");
        if (cell.tables.corner != contents.corner.name)
            throw LibertyError("cell " + cell.description.name + ": tables are for corner '" + cell.tables.corner +
                               "', the library for " + contents.corner.name);
        CellWriter{shipped, cell, voltageNames}.write(text);
    }
    text << "}\n";

    out << text.str();
    if (!out) throw LibertyError("library " + contents.name + ": write failed");
}

}  // namespace spare

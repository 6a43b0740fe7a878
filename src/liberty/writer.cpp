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

#include "liberty/writer_parts.h"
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

std::string indent(int depth) {
    return std::string(static_cast<std::size_t>(depth) * 4, ' ');
}

std::string number(double value, const std::string& what, int digits) {
    if (!std::isfinite(value)) throw LibertyError(what + " is not a finite number");
    char text[40];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

std::string indexNumber(double value, const std::string& what) { return number(value, what, indexDigits); }

std::string quote(const std::string& text, const std::string& what) {
    if (text.find_first_of("\"\\\n\r") != std::string::npos)
        throw LibertyError(what + " '" + text + "' holds a quote, backslash or line break");
    return "\"" + text + "\"";
}

std::string list(const std::vector<double>& values, const std::string& what, int digits) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i) text += ", ";
        text += number(values[i], what, digits);
    }
    return text;
}

std::string ownTemplateName(const TemplateKind& kind, const std::vector<std::size_t>& sizes) {
    std::string name = kind.prefix;
    for (std::size_t i = 0; i < sizes.size(); ++i) name += (i ? "x" : "") + std::to_string(sizes[i]);
    return name;
}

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

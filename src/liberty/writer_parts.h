// Parts of the Liberty writer
#pragma once

#include <cstddef>
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "liberty/tables.h"
#include "liberty/writer.h"

namespace spare {

// Numbers, names and lists as Liberty text
std::string indent(int depth);

// A figure to a fixed count of significant digits, far below the bounds' resolution
constexpr int figureDigits = 6;

std::string number(double value, const std::string& what, int digits = figureDigits);

// An index value, printed as it was simulated
std::string indexNumber(double value, const std::string& what);

std::string quote(const std::string& text, const std::string& what);

std::string list(const std::vector<double>& values, const std::string& what, int digits = figureDigits);

// A table template: its group type, the prefix of the library's own templates, and its variables
struct TemplateKind {
    const char* type;
    const char* prefix;
    std::vector<std::string> variables;
};

// Templates of the library's own tables
inline const TemplateKind kDelay = {"lu_table_template", "spare_delay_", {"input_net_transition", "total_output_net_capacitance"}};
inline const TemplateKind kPower = {"power_lut_template", "spare_power_", {"input_transition_time", "total_output_net_capacitance"}};
inline const TemplateKind kConstraint = {"lu_table_template", "spare_constraint_",
                                         {"related_pin_transition", "constrained_pin_transition"}};
inline const TemplateKind kPulse = {"lu_table_template", "spare_pulse_", {"related_pin_transition"}};

std::string ownTemplateName(const TemplateKind& kind, const std::vector<std::size_t>& sizes);

// Name of the shipped template of the kind's variables whose index sizes match, or of the
// library's own template of that shape when the kit has none (an axis with appended slews)
std::string chooseTemplate(const ShippedLibrary& shipped, const TemplateKind& kind, const std::vector<std::size_t>& sizes);

// One table group: its indices at the simulated digits, its values at the figure digits
void writeTable(std::ostream& out, int depth, const std::string& name, const std::string& pattern,
                const std::vector<const std::vector<double>*>& indices, const Matrix& table, const std::string& what);
void writeTable(std::ostream& out, const std::string& name, const std::string& pattern, const ArcTables& arc,
                const Matrix& table, const std::string& what);

// One cell group, checked against its description before it is written
struct CellWriter {
    const ShippedLibrary& shipped;
    const LibraryCell& entry;
    const std::set<std::string>& voltageNames;
    const CellDescription& cell = entry.description;
    const CellTables& tables = entry.tables;
    std::string what = "cell " + entry.description.name;

    void check();

    bool isInput(const std::set<std::string>& pinNames, const std::string& name) const;

    void checkLatch(const std::set<std::string>& pinNames) const;

    // Constraints of a data pin against the latch's closing edge, matched to the description both ways
    void checkConstraints(const std::set<std::string>& pinNames) const;

    void checkPulses(const std::set<std::string>& pinNames) const;

    const ArcTables* arcTables(const std::string& related, const std::string& pin) const;

    const PinFigures* figures(const std::string& pin) const;

    void write(std::ostream& out);

    void writeCapacitance(std::ostream& out, const PinFigures& pin, const std::string& label);

    void writeSupplies(std::ostream& out, const Pin& pin);

    void writeInput(std::ostream& out, const Pin& pin);

    void writeOutput(std::ostream& out, const Pin& pin);
};

}  // namespace spare

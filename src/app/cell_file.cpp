// Cell description files

#include "app/cell_file.h"

#include <algorithm>
#include <set>

#include <toml++/toml.hpp>

#include "liberty/function.h"

namespace spare {

namespace {

const std::set<std::string> pgTypes = {"primary_power", "backup_power", "primary_ground", "nwell", "pwell"};
const std::set<std::string> senses = {"positive_unate", "negative_unate", "non_unate"};

struct Reader {
    std::string path;

    [[noreturn]] void fail(const toml::node& node, const std::string& what) const {
        throw CellFileError(path + ":" + std::to_string(node.source().begin.line) + ": " + what);
    }

    void onlyKeys(const toml::table& table, const std::set<std::string>& keys) const {
        for (const auto& [key, node] : table) {
            if (!keys.count(std::string(key.str()))) fail(node, "unknown key '" + std::string(key.str()) + "'");
        }
    }

    std::string text(const toml::table& table, const std::string& key, bool required = true) const {
        const toml::node* node = table.get(key);
        if (!node) {
            if (required) fail(table, "missing key '" + key + "'");
            return {};
        }
        auto value = node->value<std::string>();
        if (!value || value->empty()) fail(*node, "'" + key + "' must be a non-empty string");
        return *value;
    }

    bool flag(const toml::table& table, const std::string& key) const {
        const toml::node* node = table.get(key);
        if (!node) return false;
        auto value = node->value<bool>();
        if (!value) fail(*node, "'" + key + "' must be true or false");
        return *value;
    }

    double number(const toml::table& table, const std::string& key) const {
        const toml::node* node = table.get(key);
        if (!node) fail(table, "missing key '" + key + "'");
        auto value = node->value<double>();
        if (!value || !(*value > 0)) fail(*node, "'" + key + "' must be a positive number");
        return *value;
    }

    const toml::array& tables(const toml::table& root, const std::string& key) const {
        const toml::array* array = root.get_as<toml::array>(key);
        if (!array || array->empty()) fail(root, "missing [[" + key + "]] entries");
        for (const auto& node : *array) {
            if (!node.is_table()) fail(node, "each " + key + " entry must be a table");
        }
        return *array;
    }
};

}  // namespace

CellDescription readCellFile(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        const auto& begin = error.source().begin;
        throw CellFileError(path + ":" + std::to_string(begin.line) + ":" + std::to_string(begin.column) + ": " +
                            std::string(error.description()));
    }
    Reader read{path};
    read.onlyKeys(root, {"name", "always_on", "is_isolation_cell", "pg_pin", "pin", "arc", "leakage_when"});

    CellDescription cell;
    cell.source = path;
    cell.name = read.text(root, "name");
    cell.always_on = read.flag(root, "always_on");
    cell.is_isolation_cell = read.flag(root, "is_isolation_cell");
    std::set<std::string> names;

    // Power and ground pins
    for (const auto& node : read.tables(root, "pg_pin")) {
        const auto& table = *node.as_table();
        read.onlyKeys(table, {"name", "type"});
        PgPin pg{read.text(table, "name"), read.text(table, "type")};
        if (!pgTypes.count(pg.type)) read.fail(node, "pg pin type '" + pg.type + "' is not a Liberty pg_type");
        if (!names.insert(pg.name).second) read.fail(node, "pin " + pg.name + " is listed twice");
        cell.pg_pins.push_back(pg);
    }

    // Signal pins
    for (const auto& node : read.tables(root, "pin")) {
        const auto& table = *node.as_table();
        read.onlyKeys(table, {"name", "direction", "function", "related_power_pin", "related_ground_pin",
                              "isolation_cell_data_pin", "isolation_cell_enable_pin", "isolation_enable_condition"});
        Pin pin;
        pin.name = read.text(table, "name");
        pin.direction = read.text(table, "direction");
        pin.related_power_pin = read.text(table, "related_power_pin");
        pin.related_ground_pin = read.text(table, "related_ground_pin");
        pin.isolation_cell_data_pin = read.flag(table, "isolation_cell_data_pin");
        pin.isolation_cell_enable_pin = read.flag(table, "isolation_cell_enable_pin");
        if (pin.direction != "input" && pin.direction != "output")
            read.fail(node, "direction must be input or output");
        if (pin.direction == "output") pin.function = read.text(table, "function");
        else if (table.get("function")) read.fail(node, "an input has no function");
        if (pin.direction == "output") pin.isolation_enable_condition = read.text(table, "isolation_enable_condition", false);
        else if (table.get("isolation_enable_condition")) read.fail(node, "an input has no isolation_enable_condition");
        if (pin.direction == "output" && (pin.isolation_cell_data_pin || pin.isolation_cell_enable_pin))
            read.fail(node, "an output is neither the data nor the enable pin of an isolation cell");
        if (!names.insert(pin.name).second) read.fail(node, "pin " + pin.name + " is listed twice");
        cell.pins.push_back(pin);
    }
    for (const auto& node : *root.get_as<toml::array>("pin")) {
        const auto& table = *node.as_table();
        std::string name = read.text(table, "name");
        const Pin& pin = cell.pin(name);
        auto related = [&](const std::string& pg, std::initializer_list<const char*> types) {
            auto found = std::find_if(cell.pg_pins.begin(), cell.pg_pins.end(),
                                      [&](const PgPin& candidate) { return candidate.name == pg; });
            if (found == cell.pg_pins.end()) read.fail(node, "related pin " + pg + " is not a pg pin of the cell");
            if (std::none_of(types.begin(), types.end(), [&](const char* type) { return found->type == type; }))
                read.fail(node, "related pin " + pg + " has pg type " + found->type);
        };
        related(pin.related_power_pin, {"primary_power", "backup_power"});
        related(pin.related_ground_pin, {"primary_ground"});
    }
    std::vector<std::string> inputs = cell.inputs();

    // Output functions
    std::map<std::string, Function> functions;
    for (const auto& node : *root.get_as<toml::array>("pin")) {
        const auto& table = *node.as_table();
        const Pin& pin = cell.pin(read.text(table, "name"));
        if (pin.direction != "output") continue;
        try {
            Function function = Function::parse(pin.function);
            for (const auto& name : function.variables()) {
                if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
                    read.fail(node, "function of " + pin.name + " reads " + name + ", which is not an input");
            }
            functions.emplace(pin.name, function);
        } catch (const FunctionError& error) {
            read.fail(node, error.what());
        }
    }

    // Isolation: the output follows the data pin unless the enable condition holds, and is then clamped
    std::vector<std::string> dataPins, enablePins;
    for (const auto& pin : cell.pins) {
        if (pin.isolation_cell_data_pin) dataPins.push_back(pin.name);
        if (pin.isolation_cell_enable_pin) enablePins.push_back(pin.name);
    }
    for (const auto& node : *root.get_as<toml::array>("pin")) {
        const auto& table = *node.as_table();
        const Pin& pin = cell.pin(read.text(table, "name"));
        if (pin.direction != "output") continue;
        if (!cell.is_isolation_cell) {
            if (!pin.isolation_enable_condition.empty())
                read.fail(node, "isolation_enable_condition on a cell that is not an isolation cell");
            continue;
        }
        if (dataPins.size() != 1 || enablePins.empty())
            read.fail(node, "an isolation cell needs one isolation_cell_data_pin and an isolation_cell_enable_pin");
        if (pin.isolation_enable_condition.empty())
            read.fail(node, "the output of an isolation cell needs its isolation_enable_condition");
        try {
            Function condition = Function::parse(pin.isolation_enable_condition);
            for (const auto& name : condition.variables()) {
                if (std::find(enablePins.begin(), enablePins.end(), name) == enablePins.end())
                    read.fail(node, "isolation_enable_condition reads " + name + ", which is not an enable pin");
            }
            const Function& function = functions.at(pin.name);
            for (const auto& levels : allStates(inputs)) {
                auto flipped = levels;
                flipped[dataPins.front()] = !levels.at(dataPins.front());
                bool isolated = condition.eval(levels);
                bool clamped = function.eval(levels) == function.eval(flipped);
                bool follows = function.eval(levels) == levels.at(dataPins.front());
                if (isolated ? clamped : follows) continue;
                read.fail(node, "isolation_enable_condition '" + pin.isolation_enable_condition +
                                    "' contradicts the function '" + pin.function + "': at " + whenString(levels) +
                                    " the output " + (isolated ? "follows " + dataPins.front() + " while isolated"
                                                               : "does not follow " + dataPins.front() + " while enabled"));
            }
        } catch (const FunctionError& error) {
            read.fail(node, error.what());
        }
    }
    if (!cell.is_isolation_cell && (!dataPins.empty() || !enablePins.empty()))
        read.fail(root, "isolation pins on a cell that is not an isolation cell");

    // Arcs
    for (const auto& node : read.tables(root, "arc")) {
        const auto& table = *node.as_table();
        read.onlyKeys(table, {"related_pin", "pin", "timing_sense", "timing_type", "stages"});
        Arc arc;
        arc.related_pin = read.text(table, "related_pin");
        arc.pin = read.text(table, "pin");
        arc.timing_sense = read.text(table, "timing_sense");
        arc.timing_type = read.text(table, "timing_type");
        if (!senses.count(arc.timing_sense)) read.fail(node, "timing_sense '" + arc.timing_sense + "' is not Liberty's");
        if (arc.timing_type != "combinational") read.fail(node, "timing_type '" + arc.timing_type + "' is not built yet");
        if (!functions.count(arc.pin)) read.fail(node, "arc to " + arc.pin + ", which is not an output");
        if (std::find(inputs.begin(), inputs.end(), arc.related_pin) == inputs.end())
            read.fail(node, "arc from " + arc.related_pin + ", which is not an input");
        auto states = sensitisingStates(functions.at(arc.pin), arc.related_pin, inputs);
        if (states.empty()) read.fail(node, "the function of " + arc.pin + " does not depend on " + arc.related_pin);
        std::string sense = timingSense(states);
        if (sense != arc.timing_sense)
            read.fail(node, "timing_sense " + arc.timing_sense + " disagrees with the function, which is " + sense);

        const toml::array* stages = table.get_as<toml::array>("stages");
        if (!stages || stages->empty()) read.fail(node, "an arc needs its stages");
        for (const auto& stageNode : *stages) {
            const toml::table* stageTable = stageNode.as_table();
            if (!stageTable) read.fail(stageNode, "a stage must be a table");
            read.onlyKeys(*stageTable, {"name", "nfet", "nfet_w", "pfet", "pfet_w"});
            Stage stage;
            stage.name = read.text(*stageTable, "name");
            stage.nfet = read.text(*stageTable, "nfet");
            stage.nfet_w = read.number(*stageTable, "nfet_w");
            stage.pfet = read.text(*stageTable, "pfet");
            stage.pfet_w = read.number(*stageTable, "pfet_w");
            arc.stages.push_back(stage);
        }
        for (const auto& other : cell.arcs) {
            if (other.related_pin == arc.related_pin && other.pin == arc.pin)
                read.fail(node, "arc " + arc.related_pin + " to " + arc.pin + " is listed twice");
        }
        cell.arcs.push_back(arc);
    }
    for (const auto& [name, function] : functions) {
        if (std::none_of(cell.arcs.begin(), cell.arcs.end(), [&](const Arc& arc) { return arc.pin == name; }))
            read.fail(root, "output " + name + " has no arc");
    }

    // Leakage states: each must fix every input
    const toml::array* when = root.get_as<toml::array>("leakage_when");
    if (!when || when->empty()) read.fail(root, "missing leakage_when");
    std::set<std::string> seenStates;
    for (const auto& node : *when) {
        auto text = node.value<std::string>();
        if (!text) read.fail(node, "a leakage state must be a string");
        int matches = 0;
        std::string match;
        try {
            Function function = Function::parse(*text);
            for (const auto& name : function.variables()) {
                if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
                    read.fail(node, "leakage state '" + *text + "' reads " + name + ", which is not an input");
            }
            for (const auto& levels : allStates(inputs)) {
                if (function.eval(levels)) {
                    ++matches;
                    match = whenString(levels);
                }
            }
        } catch (const FunctionError& error) {
            read.fail(node, error.what());
        }
        if (matches != 1) read.fail(node, "leakage state '" + *text + "' must fix every input");
        if (!seenStates.insert(match).second) read.fail(node, "leakage state '" + *text + "' is listed twice");
        cell.leakage_when.push_back(*text);
    }
    return cell;
}

void checkPorts(const CellDescription& cell, const std::vector<std::string>& ports) {
    std::set<std::string> described, netlist(ports.begin(), ports.end());
    for (const auto& pin : cell.pins) described.insert(pin.name);
    for (const auto& pg : cell.pg_pins) described.insert(pg.name);
    if (described != netlist) {
        std::string text;
        for (const auto& port : ports) text += " " + port;
        throw CellFileError(cell.source + ": pins do not match the netlist's ports:" + text);
    }
}

}  // namespace spare

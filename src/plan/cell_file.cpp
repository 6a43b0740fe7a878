// Cell description files

#include "plan/cell_file.h"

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
    read.onlyKeys(root, {"name", "always_on", "is_isolation_cell", "pg_pin", "pin", "arc", "leakage_when", "latch",
                         "constraint", "min_pulse_width"});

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
    auto isInput = [&](const std::string& name) { return std::find(inputs.begin(), inputs.end(), name) != inputs.end(); };

    // Latch, transparent while its enable is high
    std::set<std::string> stored;
    if (const toml::node* node = root.get("latch")) {
        const toml::table* table = node->as_table();
        if (!table) read.fail(*node, "latch must be a table");
        read.onlyKeys(*table, {"variable", "inverted", "data_in", "enable", "node", "inverted_node"});
        Latch latch{read.text(*table, "variable"), read.text(*table, "inverted"), read.text(*table, "data_in"),
                    read.text(*table, "enable"),   read.text(*table, "node"),     read.text(*table, "inverted_node")};
        if (latch.node == latch.inverted_node) read.fail(*node, "latch node and inverted_node are the same");
        if (!isInput(latch.data_in)) read.fail(*node, "latch data_in " + latch.data_in + " is not an input");
        if (!isInput(latch.enable)) read.fail(*node, "latch enable " + latch.enable + " is not an input");
        if (latch.data_in == latch.enable) read.fail(*node, "latch data_in and enable are the same pin");
        for (const auto& variable : {latch.variable, latch.inverted}) {
            if (names.count(variable)) read.fail(*node, "latch variable " + variable + " is also a pin");
        }
        if (latch.variable == latch.inverted) read.fail(*node, "latch variable and its inverse have one name");
        stored = {latch.variable, latch.inverted};
        for (auto& pin : cell.pins) pin.clock = pin.name == latch.enable;
        cell.latch = latch;
    }

    // Output functions
    std::map<std::string, Function> functions;
    for (const auto& node : *root.get_as<toml::array>("pin")) {
        const auto& table = *node.as_table();
        const Pin& pin = cell.pin(read.text(table, "name"));
        if (pin.direction != "output") continue;
        try {
            Function function = Function::parse(pin.function);
            for (const auto& name : function.variables()) {
                if (!isInput(name) && !stored.count(name))
                    read.fail(node, "function of " + pin.name + " reads " + name + ", which is not an input");
            }
            if (cell.latch && !stored.count(pin.function))
                read.fail(node, "an output of a latch must be " + cell.latch->variable + " or " + cell.latch->inverted);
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

            // A latch isolates by holding: the condition must hold exactly while its enable is low
            if (cell.latch) {
                if (dataPins.front() != cell.latch->data_in || enablePins.size() != 1 ||
                    enablePins.front() != cell.latch->enable)
                    read.fail(node, "an isolation latch's data and enable pins must be the latch's");
                for (bool high : {false, true}) {
                    if (condition.eval({{cell.latch->enable, high}}) == high)
                        read.fail(node, "isolation_enable_condition '" + pin.isolation_enable_condition +
                                            "' contradicts the latch, which holds while " + cell.latch->enable +
                                            " is low");
                }
                continue;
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
        read.onlyKeys(table, {"related_pin", "pin", "timing_sense", "timing_type", "stages", "rise_stages", "fall_stages"});
        Arc arc;
        arc.related_pin = read.text(table, "related_pin");
        arc.pin = read.text(table, "pin");
        arc.timing_sense = read.text(table, "timing_sense");
        arc.timing_type = read.text(table, "timing_type");
        if (!senses.count(arc.timing_sense)) read.fail(node, "timing_sense '" + arc.timing_sense + "' is not Liberty's");
        if (!functions.count(arc.pin)) read.fail(node, "arc to " + arc.pin + ", which is not an output");
        if (!isInput(arc.related_pin)) read.fail(node, "arc from " + arc.related_pin + ", which is not an input");
        if (cell.latch) {
            // A latch's data arc follows the data while open; its enable arc opens it
            const Latch& latch = *cell.latch;
            std::string type, sense;
            if (arc.related_pin == latch.data_in) {
                type = "combinational";
                sense = functions.at(arc.pin).variables().count(latch.inverted) ? "negative_unate" : "positive_unate";
            } else if (arc.related_pin == latch.enable) {
                type = "rising_edge";
                sense = "non_unate";
            } else {
                read.fail(node, "arc from " + arc.related_pin + ", which is neither the latch's data_in nor its enable");
            }
            if (arc.timing_type != type)
                read.fail(node, "timing_type " + arc.timing_type + " of a latch arc from " + arc.related_pin + " must be " + type);
            if (arc.timing_sense != sense)
                read.fail(node, "timing_sense " + arc.timing_sense + " of a latch arc from " + arc.related_pin + " must be " + sense);
        } else {
            if (arc.timing_type != "combinational")
                read.fail(node, "timing_type '" + arc.timing_type + "' needs a latch, and this cell has none");
            auto states = sensitisingStates(functions.at(arc.pin), arc.related_pin, inputs);
            if (states.empty()) read.fail(node, "the function of " + arc.pin + " does not depend on " + arc.related_pin);
            std::string sense = timingSense(states);
            if (sense != arc.timing_sense)
                read.fail(node, "timing_sense " + arc.timing_sense + " disagrees with the function, which is " + sense);
        }

        // A unate arc's stages serve both output edges; a non_unate arc names a chain per edge
        auto readStages = [&](const char* key) {
            std::vector<Stage> list;
            const toml::array* stages = table.get_as<toml::array>(key);
            if (!stages || stages->empty()) read.fail(node, std::string("an arc needs its ") + key);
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
                list.push_back(stage);
            }
            return list;
        };
        if (arc.timing_sense == "non_unate") {
            if (table.contains("stages")) read.fail(node, "a non_unate arc names rise_stages and fall_stages, not stages");
            arc.rise_stages = readStages("rise_stages");
            arc.fall_stages = readStages("fall_stages");
        } else {
            if (table.contains("rise_stages") || table.contains("fall_stages"))
                read.fail(node, "a unate arc names one list of stages");
            arc.stages = readStages("stages");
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

    // Leakage states: each must fix every input, and a latch's outputs too, in a state the latch can hold
    std::vector<std::string> fixed = inputs;
    if (cell.latch) {
        for (const auto& [name, function] : functions) fixed.push_back(name);
    }
    auto legal = [&](const std::map<std::string, bool>& levels) {
        if (!cell.latch || !levels.at(cell.latch->enable)) return true;
        for (const auto& [name, function] : functions) {
            bool inverted = function.variables().count(cell.latch->inverted) > 0;
            if (levels.at(name) != (levels.at(cell.latch->data_in) != inverted)) return false;
        }
        return true;
    };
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
                if (std::find(fixed.begin(), fixed.end(), name) == fixed.end())
                    read.fail(node, "leakage state '" + *text + "' reads " + name + ", which is not an input" +
                                        (cell.latch ? " or an output" : ""));
            }
            for (const auto& levels : allStates(fixed)) {
                if (function.eval(levels)) {
                    ++matches;
                    match = whenString(levels);
                    if (!legal(levels)) read.fail(node, "leakage state '" + *text + "' is one the open latch cannot hold");
                }
            }
        } catch (const FunctionError& error) {
            read.fail(node, error.what());
        }
        if (matches != 1)
            read.fail(node, "leakage state '" + *text + "' must fix every input" + (cell.latch ? " and output" : ""));
        if (!seenStates.insert(match).second) read.fail(node, "leakage state '" + *text + "' is listed twice");
        cell.leakage_when.push_back(*text);
    }

    // Setup and hold against the latch's closing edge, and the width of its open pulse
    if (const toml::node* node = root.get("constraint")) {
        if (!cell.latch) read.fail(*node, "constraints need a latch, and this cell has none");
        for (const auto& entry : read.tables(root, "constraint")) {
            const auto& table = *entry.as_table();
            read.onlyKeys(table, {"related_pin", "pin", "timing_type"});
            Constraint constraint{read.text(table, "related_pin"), read.text(table, "pin"), read.text(table, "timing_type")};
            if (constraint.related_pin != cell.latch->enable || constraint.pin != cell.latch->data_in)
                read.fail(entry, "a constraint is of the latch's data_in against its enable");
            if (constraint.timing_type != "setup_falling" && constraint.timing_type != "hold_falling")
                read.fail(entry, "timing_type " + constraint.timing_type + " is neither setup_falling nor hold_falling");
            for (const auto& other : cell.constraints) {
                if (other.timing_type == constraint.timing_type) read.fail(entry, constraint.timing_type + " is listed twice");
            }
            cell.constraints.push_back(constraint);
        }
    }
    if (const toml::node* node = root.get("min_pulse_width")) {
        if (!cell.latch) read.fail(*node, "min_pulse_width needs a latch, and this cell has none");
        const toml::array* pins = node->as_array();
        if (!pins) read.fail(*node, "min_pulse_width must be a list of pins");
        for (const auto& entry : *pins) {
            auto name = entry.value<std::string>();
            if (!name || *name != cell.latch->enable) read.fail(entry, "min_pulse_width is of the latch's enable");
            cell.pulse_pins.push_back(*name);
        }
    }
    return cell;
}

ArcStates arcStates(const CellDescription& cell, const Arc& arc) {
    if (!cell.latch) {
        auto sides = sensitisingStates(Function::parse(cell.pin(arc.pin).function), arc.related_pin, cell.inputs());
        return {sides, {true, false}, std::vector<std::optional<bool>>(sides.size())};
    }
    const Latch& latch = *cell.latch;
    bool inverted = cell.pin(arc.pin).function == latch.inverted;
    if (arc.related_pin == latch.data_in) {
        SideState open;
        open.levels = {{latch.enable, true}};
        open.positive = !inverted;
        return {{open}, {true, false}, {std::nullopt}};
    }
    if (arc.related_pin == latch.enable) {
        ArcStates states;
        states.edges = {true};
        for (bool data : {false, true}) {
            SideState side;
            side.levels = {{latch.data_in, data}};
            side.positive = data != inverted;
            states.sides.push_back(side);
            states.stored.push_back(!data);
        }
        return states;
    }
    throw CellFileError(cell.source + ": arc from " + arc.related_pin + " is neither the latch's data_in nor its enable");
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

// Run plans and corners

#include "plan/plan.h"

#include <algorithm>
#include <cmath>
#include <regex>
#include <set>

#include <toml++/toml.hpp>

namespace spare {

namespace {

std::string where(const std::string& path, const toml::source_region& region) {
    return path + ":" + std::to_string(region.begin.line) + ": ";
}

void onlyKeys(const std::string& path, const toml::table& table, const std::set<std::string>& keys) {
    for (const auto& [key, node] : table) {
        if (!keys.count(std::string(key.str())))
            throw PlanError(where(path, node.source()) + "unknown key '" + std::string(key.str()) + "'");
    }
}

std::string text(const std::string& path, const toml::table& table, const std::string& key) {
    const toml::node* node = table.get(key);
    if (!node) throw PlanError(where(path, table.source()) + "missing key '" + key + "'");
    auto value = node->value<std::string>();
    if (!value || value->empty()) throw PlanError(where(path, node->source()) + "'" + key + "' must be a string");
    return *value;
}

std::vector<double> numbers(const std::string& path, const toml::table& table, const std::string& key) {
    const toml::node* node = table.get(key);
    if (!node) throw PlanError(where(path, table.source()) + "missing key '" + key + "'");
    const toml::array* array = node->as_array();
    if (!array || array->empty()) throw PlanError(where(path, node->source()) + "'" + key + "' must list numbers");
    std::vector<double> result;
    for (const auto& item : *array) {
        auto value = item.value<double>();
        if (!value || !std::isfinite(*value)) throw PlanError(where(path, item.source()) + "'" + key + "' must list numbers");
        result.push_back(*value);
    }
    return result;
}

std::vector<std::string> strings(const std::string& path, const toml::table& table, const std::string& key) {
    const toml::node* node = table.get(key);
    if (!node) throw PlanError(where(path, table.source()) + "missing key '" + key + "'");
    const toml::array* array = node->as_array();
    if (!array || array->empty()) throw PlanError(where(path, node->source()) + "'" + key + "' must list names");
    std::vector<std::string> result;
    for (const auto& item : *array) {
        auto value = item.value<std::string>();
        if (!value || value->empty()) throw PlanError(where(path, item.source()) + "'" + key + "' must list names");
        result.push_back(*value);
    }
    return result;
}

DeviceSettings readDevices(const std::string& path, const toml::table& table) {
    onlyKeys(path, table, {"cells", "processes", "temperatures", "drain", "leakage_drain", "window"});
    DeviceSettings devices;
    devices.present = true;
    devices.line = table.source().begin.line;
    devices.cells = strings(path, table, "cells");
    devices.processes = strings(path, table, "processes");
    devices.temperatures = numbers(path, table, "temperatures");
    auto at = [&](const std::string& key) { return where(path, table.get(key)->source()); };

    // Temperatures ascend; the interpolation needs two at least
    if (devices.temperatures.size() < 2) throw PlanError(at("temperatures") + "'temperatures' needs two at least");
    for (size_t i = 1; i < devices.temperatures.size(); ++i) {
        if (!(devices.temperatures[i] > devices.temperatures[i - 1]))
            throw PlanError(at("temperatures") + "'temperatures' must ascend");
    }

    // Two sweeps, low then high
    auto drain = numbers(path, table, "drain");
    if (drain.size() != 2 || !(drain[0] > 0) || !(drain[1] > drain[0]))
        throw PlanError(at("drain") + "'drain' must give the low and the high V_DS, both positive");
    devices.drainLow = drain[0];
    devices.drainHigh = drain[1];

    // Leakage runs at V_DS values no sweep used
    devices.leakageDrain = numbers(path, table, "leakage_drain");
    for (double vds : devices.leakageDrain) {
        if (!(vds > 0)) throw PlanError(at("leakage_drain") + "'leakage_drain' values must be positive");
        if (std::fabs(vds - devices.drainLow) < 1e-9 || std::fabs(vds - devices.drainHigh) < 1e-9)
            throw PlanError(at("leakage_drain") + "'leakage_drain' holds a V_DS that a sweep uses");
    }

    auto window = numbers(path, table, "window");
    if (window.size() != 2 || !(window[0] > 0) || !(window[1] > window[0]))
        throw PlanError(at("window") + "'window' must give the low and the high V_GS of the EKV fit");
    devices.windowLow = window[0];
    devices.windowHigh = window[1];
    return devices;
}

}  // namespace

Corner parseCorner(const std::string& name) {
    static const std::regex form(R"(^([a-z]{2})_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2})$)");
    std::smatch match;
    if (!std::regex_match(name, match, form))
        throw PlanError("corner '" + name + "' is not of the form PROCESS_TEMPC_VvMV (such as tt_025C_0v80)");
    Corner corner;
    corner.name = name;
    corner.process = match[1];
    corner.temperature = std::stoi(match[3]) * (match[2].length() ? -1 : 1);
    corner.voltage = std::stoi(match[4]) + std::stoi(match[5]) / 100.0;
    return corner;
}

Plan readPlan(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        const auto& begin = error.source().begin;
        throw PlanError(path + ":" + std::to_string(begin.line) + ":" + std::to_string(begin.column) + ": " +
                        std::string(error.description()));
    }

    Plan plan;
    plan.path = path;
    onlyKeys(path, root, {"kit", "library", "cells", "driver", "pin_capacitance", "corner", "devices"});
    plan.kit = text(path, root, "kit");
    plan.library = text(path, root, "library");

    // Cells
    const toml::array* cells = root.get_as<toml::array>("cells");
    if (!cells || cells->empty()) throw PlanError(where(path, root.source()) + "'cells' must list at least one cell");
    for (const auto& node : *cells) {
        auto name = node.value<std::string>();
        if (!name) throw PlanError(where(path, node.source()) + "a cell must be a string");
        plan.cells.push_back(*name);
    }

    // Driver of the inputs, one of the plan's cells
    if (const toml::node* driver = root.get("driver")) {
        auto name = driver->value<std::string>();
        if (!name || name->empty()) throw PlanError(where(path, driver->source()) + "'driver' must name a cell");
        if (std::find(plan.cells.begin(), plan.cells.end(), *name) == plan.cells.end())
            throw PlanError(where(path, driver->source()) + "driver " + *name + " is not one of the plan's cells");
        plan.driver = *name;
    }
    if (const toml::node* capacitance = root.get("pin_capacitance")) {
        auto value = capacitance->value<std::string>();
        if (!value || (*value != "thresholds" && *value != "swing"))
            throw PlanError(where(path, capacitance->source()) + "'pin_capacitance' must be \"thresholds\" or \"swing\"");
        plan.pinCapacitance = *value;
    }

    // Corners
    const toml::array* corners = root.get_as<toml::array>("corner");
    if (!corners || corners->empty()) throw PlanError(where(path, root.source()) + "the plan has no [[corner]]");
    std::set<std::string> seen;
    for (const auto& node : *corners) {
        const toml::table* table = node.as_table();
        if (!table) throw PlanError(where(path, node.source()) + "[[corner]] must be a table");
        onlyKeys(path, *table, {"name", "role", "verify"});
        Corner corner;
        try {
            corner = parseCorner(text(path, *table, "name"));
        } catch (const PlanError& error) {
            if (std::string(error.what()).rfind(path, 0) == 0) throw;
            throw PlanError(where(path, table->source()) + error.what());
        }
        corner.role = text(path, *table, "role");
        if (corner.role != "direct" && corner.role != "anchor" && corner.role != "scaled")
            throw PlanError(where(path, table->source()) + "role '" + corner.role +
                            "' is not one of direct, anchor and scaled");
        if (const toml::node* verify = table->get("verify")) {
            auto value = verify->value<bool>();
            if (!value) throw PlanError(where(path, verify->source()) + "'verify' must be true or false");
            if (corner.role != "scaled") throw PlanError(where(path, verify->source()) + "only a scaled corner takes verify");
            corner.verify = *value;
        }
        if (!seen.insert(corner.name).second)
            throw PlanError(where(path, table->source()) + "corner " + corner.name + " is listed twice");
        plan.corners.push_back(corner);
    }

    if (const toml::table* devices = root.get_as<toml::table>("devices")) plan.devices = readDevices(path, *devices);
    else if (root.contains("devices")) throw PlanError(where(path, root.get("devices")->source()) + "[devices] must be a table");

    // A scaled corner lies between two anchors of its process and temperature, inside the device window
    for (size_t i = 0; i < plan.corners.size(); ++i) {
        Corner& corner = plan.corners[i];
        if (corner.role != "scaled") continue;
        std::string at = where(path, corners->get(i)->source());
        const Corner* below = nullptr;
        const Corner* above = nullptr;
        for (const auto& anchor : plan.corners) {
            if (anchor.role != "anchor" || anchor.process != corner.process ||
                std::fabs(anchor.temperature - corner.temperature) > 1e-9)
                continue;
            if (anchor.voltage < corner.voltage - 1e-9 && (!below || anchor.voltage > below->voltage)) below = &anchor;
            if (anchor.voltage > corner.voltage + 1e-9 && (!above || anchor.voltage < above->voltage)) above = &anchor;
        }
        if (!below || !above)
            throw PlanError(at + "scaled corner " + corner.name + " needs an anchor of its process and temperature " +
                            "below and above its supply; outside the anchors the model is not written");
        if (!plan.devices.present) throw PlanError(at + "scaled corner " + corner.name + " needs the [devices] table");
        if (below->voltage < plan.devices.windowLow - 1e-9 || above->voltage > plan.devices.windowHigh + 1e-9)
            throw PlanError(at + "the anchors of " + corner.name + " lie outside the device window");
        corner.anchors = {below->name, above->name};
    }
    return plan;
}

const Corner& Plan::corner(const std::string& name) const {
    for (const auto& corner : corners) {
        if (corner.name == name) return corner;
    }
    throw PlanError(path + ": no corner " + name);
}

}  // namespace spare

// Accuracy bounds

#include "plan/accuracy.h"

#include <cmath>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace spare {

double Bound::allowed(double reference) const { return std::max(relative * std::fabs(reference), absolute); }

bool Bound::holds(double value, double reference) const {
    return std::isfinite(value) && std::fabs(value - reference) <= allowed(reference);
}

AccuracyBounds readAccuracy(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path + ":" + std::to_string(error.source().begin.line) + ": " +
                                 std::string(error.description()));
    }
    auto number = [&](const std::string& section, const std::string& key) {
        const toml::table* table = root.get_as<toml::table>(section);
        if (!table) throw std::runtime_error(path + ": no [" + section + "] section");
        const toml::node* node = table->get(key);
        if (!node) throw std::runtime_error(path + ":" + std::to_string(table->source().begin.line) + ": [" + section +
                                            "] has no " + key);
        auto value = node->value<double>();
        if (!value || !(*value > 0))
            throw std::runtime_error(path + ":" + std::to_string(node->source().begin.line) + ": " + key +
                                     " must be a positive number");
        return *value;
    };
    AccuracyBounds bounds;
    bounds.unseenPoints = {number("unseen_points", "relative_pct") / 100, number("unseen_points", "absolute_ps") * 1e-3};
    bounds.leakage = {number("leakage", "relative_pct") / 100, number("leakage", "absolute_pa") * 1e-12};
    bounds.deviceFit = {number("device_fit", "relative_pct") / 100, 0};
    bounds.timedPaths = {number("timed_paths", "relative_pct") / 100, 0};
    return bounds;
}

}  // namespace spare

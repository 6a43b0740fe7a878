// Anchor tables of a scaled corner

#include "scale/anchor_tables.h"

#include <algorithm>
#include <cstdio>
#include <stdexcept>

#include "devices/checks.h"

namespace spare {

bool risingTable(const std::string& table) { return table == "cell_rise" || table == "rise_transition"; }

Matrix& tableOf(ArcTables& arc, const std::string& table) {
    if (table == "cell_rise") return arc.cell_rise;
    if (table == "cell_fall") return arc.cell_fall;
    if (table == "rise_transition") return arc.rise_transition;
    if (table == "fall_transition") return arc.fall_transition;
    throw std::runtime_error("no table " + table);
}

const Matrix& tableOf(const ArcTables& arc, const std::string& table) {
    return tableOf(const_cast<ArcTables&>(arc), table);
}

const Arc& arcOf(const CellDescription& cell, const ArcTables& tables) {
    for (const auto& arc : cell.arcs) {
        if (arc.related_pin == tables.related_pin && arc.pin == tables.pin) return arc;
    }
    throw std::runtime_error(cell.source + " has no arc " + tables.related_pin + " to " + tables.pin);
}

std::string format(const char* pattern, double value) {
    char text[48];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string percent(double value) { return format("%.2f%%", 100 * value); }

double median(std::vector<double> values) {
    if (values.empty()) throw std::runtime_error("median of nothing");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

AnchorPair anchorsOf(const Plan& plan, const Corner& scaled) {
    if (scaled.role != "scaled" || scaled.anchors.size() != 2)
        throw std::runtime_error(scaled.name + " is no scaled corner with two anchors");
    return {plan.corner(scaled.anchors[0]), plan.corner(scaled.anchors[1])};
}

CellTables anchorTables(const std::string& build, const Corner& anchor, const CellDescription& cell) {
    return readCellTables(build + "/tables/" + anchor.name + "/" + cell.name + ".json");
}

std::vector<double> setSlews(const ArcTables& arc) { return arc.set_index_1.empty() ? arc.index_1 : arc.set_index_1; }
std::vector<double> setLoads(const ArcTables& arc) { return arc.set_index_2.empty() ? arc.index_2 : arc.set_index_2; }

void checkSameGrid(const CellTables& low, const CellTables& high) {
    if (low.arcs.size() != high.arcs.size())
        throw std::runtime_error(low.cell + ": the anchors " + low.corner + " and " + high.corner + " hold different arcs");
    for (size_t i = 0; i < low.arcs.size(); ++i) {
        const ArcTables& a = low.arcs[i];
        const ArcTables& b = high.arcs[i];
        if (a.related_pin != b.related_pin || a.pin != b.pin || setSlews(a) != setSlews(b) || setLoads(a) != setLoads(b))
            throw std::runtime_error(low.cell + " " + a.related_pin + "-" + a.pin + ": the anchors " + low.corner +
                                     " and " + high.corner + " do not share one grid");
    }
}

double entryAt(const ArcTables& arc, const Matrix& table, double slew, double load) {
    return bilinear(arc.index_1, arc.index_2, table, slew, load);
}

std::string tagOf(const Corner& corner) { return corner.process + "_" + temperatureTag(corner.temperature); }

}  // namespace spare

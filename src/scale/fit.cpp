// Compact fits of the scaled corners

#include "scale/scaling.h"

#include <algorithm>
#include <cmath>

#include "jobs/files.h"
#include "model/arc_factor.h"
#include "model/compact.h"
#include "scale/anchor_tables.h"

namespace spare {

namespace {

// The compact fit of one table, as the model file holds it
struct TableFit {
    std::string cell, related, pin, table;
    CompactFit fit;
    double tableWorst = 0, tableMedian = 0;
};

nlohmann::json toJson(const TableFit& entry, const std::vector<StageDevice>& devices) {
    nlohmann::json names = nlohmann::json::array();
    for (const auto& device : devices) names.push_back(deviceName(device.flavour, device.width));
    return {{"cell", entry.cell},
            {"related_pin", entry.related},
            {"pin", entry.pin},
            {"table", entry.table},
            {"devices", names},
            {"b", entry.fit.b},
            {"internal_pf", entry.fit.internal},
            {"internal_shared", entry.fit.sharedInternal},
            {"output_fixed_pf", entry.fit.outputFixed},
            {"output_load", entry.fit.outputLoad},
            {"fit_points_worst", entry.fit.worstError},
            {"table_worst", entry.tableWorst},
            {"table_median", entry.tableMedian}};
}

// Compact form over a whole table at one supply
Matrix compactTable(DeviceModels& models, const Arc& arc, const ArcTables& tables, const std::string& table,
                    const CompactFit& fit, double temperature, double v) {
    auto g = stageFactors(models, arc, risingTable(table), temperature, v);
    Matrix result(tables.index_1.size(), std::vector<double>(tables.index_2.size()));
    for (size_t i = 0; i < tables.index_1.size(); ++i)
        for (size_t j = 0; j < tables.index_2.size(); ++j)
            result[i][j] = evaluateCompact(fit, tables.index_1[i], tables.index_2[j], g);
    return result;
}

}  // namespace

std::string modelPath(const std::string& build, const Corner& scaled) {
    return build + "/model/" + tagOf(scaled) + ".json";
}

void fitScaledCorner(const Plan& plan, const Corner& scaled, const std::vector<CellDescription>& cells,
                     const ScalingOptions& options, std::ostream& progress) {
    AnchorPair anchors = anchorsOf(plan, scaled);
    DeviceModels models(options.build, scaled.process);
    nlohmann::json out = {{"process", scaled.process},
                          {"temperature_c", scaled.temperature},
                          {"anchors", {{{"name", anchors.low.name}, {"voltage", anchors.low.voltage}},
                                       {{"name", anchors.high.name}, {"voltage", anchors.high.voltage}}}},
                          {"tables", nlohmann::json::array()}};
    for (const auto& cell : cells) {
        CellTables low = anchorTables(options.build, anchors.low, cell);
        CellTables high = anchorTables(options.build, anchors.high, cell);
        checkSameGrid(low, high);
        for (size_t i = 0; i < low.arcs.size(); ++i) {
            const Arc& arc = arcOf(cell, low.arcs[i]);
            const auto slews = setSlews(low.arcs[i]);
            const auto loads = setLoads(low.arcs[i]);
            size_t lastSlew = slews.size() - 1, lastLoad = loads.size() - 1;
            std::vector<std::pair<size_t, size_t>> five = {
                {0, 0}, {0, lastLoad}, {lastSlew, 0}, {lastSlew, lastLoad}, {lastSlew / 2, lastLoad / 2}};
            for (const auto& table : timingTables) {
                bool rising = risingTable(table);

                // Five points of each anchor's table
                std::vector<CompactPoint> points;
                std::vector<std::pair<const CellTables*, const Corner*>> sides = {{&low, &anchors.low},
                                                                                 {&high, &anchors.high}};
                for (const auto& [tables, anchor] : sides) {
                    auto g = stageFactors(models, arc, rising, scaled.temperature, anchor->voltage);
                    const ArcTables& own = tables->arcs[i];
                    for (const auto& [row, column] : five)
                        points.push_back({slews[row], loads[column], g,
                                          entryAt(own, tableOf(own, table), slews[row], loads[column])});
                }
                TableFit entry{cell.name, arc.related_pin, arc.pin, table, fitCompact(points), 0, 0};

                // Its error over both anchors' whole tables, reported and not gated
                std::vector<double> errors;
                for (const auto& [tables, anchor] : sides) {
                    Matrix fitted = compactTable(models, arc, tables->arcs[i], table, entry.fit, scaled.temperature,
                                                 anchor->voltage);
                    const Matrix& values = tableOf(tables->arcs[i], table);
                    for (size_t r = 0; r < values.size(); ++r)
                        for (size_t c = 0; c < values[r].size(); ++c)
                            errors.push_back(std::fabs(fitted[r][c] / values[r][c] - 1));
                }
                entry.tableWorst = *std::max_element(errors.begin(), errors.end());
                entry.tableMedian = median(errors);
                out["tables"].push_back(toJson(entry, stageDevices(arc, rising)));
                progress << scaled.name << " fit: " << cell.name << " " << arc.related_pin << "-" << arc.pin << " "
                         << table << ": worst " << percent(entry.tableWorst) << ", median "
                         << percent(entry.tableMedian) << " over both anchor tables" << std::endl;
            }
        }
    }
    std::string path = modelPath(options.build, scaled);
    writeText(path, out.dump(1));
    progress << scaled.name << ": compact fits in " << path << std::endl;
}

}  // namespace spare

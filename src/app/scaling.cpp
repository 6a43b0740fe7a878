// Fit, scale, explain and verify of the model-scaled corners

#include "app/scaling.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "app/accuracy.h"
#include "app/characterise.h"
#include "app/pending.h"
#include "app/verify.h"
#include "characterise/driver.h"
#include "devices/checks.h"
#include "jobs/files.h"
#include "liberty/function.h"
#include "liberty/tables.h"
#include "measure/table.h"
#include "scale/similarity.h"

namespace fs = std::filesystem;

namespace spare {

namespace {

const std::vector<std::string> timingTables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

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

struct AnchorPair {
    Corner low, high;
};

AnchorPair anchorsOf(const Plan& plan, const Corner& scaled) {
    if (scaled.role != "scaled" || scaled.anchors.size() != 2)
        throw std::runtime_error(scaled.name + " is no scaled corner with two anchors");
    return {plan.corner(scaled.anchors[0]), plan.corner(scaled.anchors[1])};
}

CellTables anchorTables(const std::string& build, const Corner& anchor, const CellDescription& cell) {
    return readCellTables(build + "/tables/" + anchor.name + "/" + cell.name + ".json");
}

// The grid an anchor set's scaled corners keep: an anchor's set grid, or its own where it has none
std::vector<double> setSlews(const ArcTables& arc) { return arc.set_index_1.empty() ? arc.index_1 : arc.set_index_1; }
std::vector<double> setLoads(const ArcTables& arc) { return arc.set_index_2.empty() ? arc.index_2 : arc.set_index_2; }

// The same arcs on the same set grid at both anchors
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

// An anchor's entry at a point of the set's grid, which lies on its own
double entryAt(const ArcTables& arc, const Matrix& table, double slew, double load) {
    return bilinear(arc.index_1, arc.index_2, table, slew, load);
}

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

// The fit of one cell's arc table from the model file
CompactFit fitFrom(const nlohmann::json& model, const std::string& path, const std::string& cell, const Arc& arc,
                   const std::string& table) {
    for (const auto& entry : model.at("tables")) {
        if (entry.at("cell") != cell || entry.at("related_pin") != arc.related_pin || entry.at("pin") != arc.pin ||
            entry.at("table") != table)
            continue;
        CompactFit fit;
        fit.b = entry.at("b").get<double>();
        fit.internal = entry.at("internal_pf").get<std::vector<double>>();
        fit.sharedInternal = entry.at("internal_shared").get<bool>();
        fit.outputFixed = entry.at("output_fixed_pf").get<double>();
        fit.outputLoad = entry.at("output_load").get<double>();
        fit.worstError = entry.at("fit_points_worst").get<double>();
        return fit;
    }
    throw std::runtime_error(path + ": no fit of " + cell + " " + arc.related_pin + "-" + arc.pin + " " + table +
                             "; run spare-corner fit first");
}

nlohmann::json readModel(const std::string& path) {
    nlohmann::json model = readJson(path);
    if (!model.is_object() || !model.contains("tables") || !model.at("tables").is_array())
        throw std::runtime_error(path + ": no tables");
    return model;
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

// Linear in V between the anchors, for the figures the compact form does not cover
double linearInSupply(double low, double high, double vLow, double vHigh, double v) {
    return low + (high - low) * (v - vLow) / (vHigh - vLow);
}

// Output level of a cell in a when state; a latch's state names its output's level itself
bool outputHigh(const CellDescription& cell, const std::string& when) {
    Function condition = Function::parse(when);
    const Pin& output = cell.output();
    std::vector<std::string> variables = cell.inputs();
    if (cell.latch) variables.push_back(output.name);
    std::optional<bool> level;
    for (const auto& candidate : allStates(variables)) {
        if (!condition.eval(candidate)) continue;
        bool high = cell.latch ? candidate.at(output.name) : Function::parse(output.function).eval(candidate);
        if (level && *level != high)
            throw std::runtime_error(cell.source + ": leakage state " + when + " does not fix the output's level");
        level = high;
    }
    if (!level) throw std::runtime_error(cell.source + ": leakage state " + when + " sets no output");
    return *level;
}

// V·I_leak of the output stage's off device, the leakage law a state's leakage follows
double leakageLaw(DeviceModels& models, const CellDescription& cell, const std::string& when, double temperature,
                  double v) {
    const Stage* output = nullptr;
    for (const auto& arc : cell.arcs)
        if (!output && !arc.stages.empty()) output = &arc.stages.back();
    if (!output) throw std::runtime_error(cell.source + ": no unate arc names the output stage's devices");
    StageDevice device = outputHigh(cell, when) ? StageDevice{output->nfet, output->nfet_w}
                                                : StageDevice{output->pfet, output->pfet_w};
    return v * leakageCurrent(models.get(device).at(temperature), v);
}

const Arc& latchArc(const CellDescription& cell, const std::string& from) {
    for (const auto& arc : cell.arcs)
        if (arc.related_pin == from) return arc;
    throw std::runtime_error(cell.source + ": the latch has no arc from " + from);
}

}  // namespace

double arcFactor(DeviceModels& models, const Arc& arc, bool risingOutput, double temperature, double v) {
    double sum = 0;
    for (double g : stageFactors(models, arc, risingOutput, temperature, v)) sum += g;
    return sum;
}

double constraintFactor(DeviceModels& models, const CellDescription& cell, bool dataRising, double temperature,
                        double v) {
    if (!cell.latch) throw std::runtime_error(cell.source + ": constraints need a latch");
    const Arc& data = latchArc(cell, cell.latch->data_in);
    bool risingOutput = dataRising != (data.timing_sense == "negative_unate");
    return arcFactor(models, data, risingOutput, temperature, v);
}

// Both output edges, because the written width is the wider of the two stored levels' and either may set it
double pulseFactor(DeviceModels& models, const CellDescription& cell, double temperature, double v) {
    if (!cell.latch) throw std::runtime_error(cell.source + ": a pulse width needs a latch");
    const Arc& enable = latchArc(cell, cell.latch->enable);
    return arcFactor(models, enable, true, temperature, v) + arcFactor(models, enable, false, temperature, v);
}

namespace {

std::string tagOf(const Corner& corner) { return corner.process + "_" + temperatureTag(corner.temperature); }

// The limiting stage of the explanation. Where the stages before the last share one coefficient, g alone
// ranks them, so only the output stage or the early stages as a group are named.
std::string limitingText(const CompactFit& fit, const CompactShares& shares, const std::vector<StageDevice>& devices) {
    const StageDevice& limiting = devices.at(shares.limitingStage);
    bool early = shares.limitingStage + 1 < devices.size();
    if (fit.sharedInternal && early)
        return "stages 1 to " + std::to_string(devices.size() - 1) + " (one shared coefficient)";
    return "stage " + std::to_string(shares.limitingStage + 1) + ", " + deviceName(limiting.flavour, limiting.width);
}

// The verify class of a timing table: a latch's arcs are classes of their own
std::string classOf(const CellDescription& cell, const ArcTables& arc, const std::string& table) {
    if (!cell.latch) return table;
    if (arc.related_pin == cell.latch->data_in) return "latch_data_arc";
    if (arc.related_pin == cell.latch->enable) return "latch_enable_arc";
    throw std::runtime_error(cell.source + ": the latch has an arc from " + arc.related_pin +
                             ", which is neither its data_in nor its enable");
}

// Where a verify row lies, in the units of its table
std::string placeText(const VerifyRow& row) {
    if (row.arcClass != "constraint") return format("%.4g ns, ", row.slew) + format("%.4g pF", row.load);
    if (row.table.rfind("min_pulse_width", 0) == 0) return format("%.4g ns", row.slew);
    return format("%.4g ns, ", row.slew) + format("%.4g ns", row.load);
}

// An error as a percentage, or in ps for a constraint, which can lie near zero
std::string errorText(const std::string& arcClass, double relative, double absolute) {
    if (arcClass == "constraint") return format("%.2f ps", absolute * 1e3);
    return percent(relative);
}

}  // namespace

std::vector<StageDevice> stageDevices(const Arc& arc, bool risingOutput) {
    std::string name = "arc " + arc.related_pin + " to " + arc.pin;
    const std::vector<Stage>* chain = &arc.stages;
    if (arc.timing_sense == "non_unate") {
        // An edge arc's input edge is fixed, so each output edge takes its own chain of inverting stages
        chain = risingOutput ? &arc.rise_stages : &arc.fall_stages;
        const char* edge = risingOutput ? "rising" : "falling";
        if (chain->empty()) throw std::runtime_error(name + " names no stage to a " + std::string(edge) + " output");
        if (arc.timing_type != "rising_edge" && arc.timing_type != "falling_edge")
            throw std::runtime_error(name + " is non_unate and " + arc.timing_type +
                                     ", so no input edge fixes its chains of inverting stages");
        bool inputRising = arc.timing_type == "rising_edge";
        bool inverting = chain->size() % 2 == 1;
        if ((inputRising != risingOutput) != inverting)
            throw std::runtime_error(name + " is " + arc.timing_type + " with " + std::to_string(chain->size()) +
                                     " inverting stages to a " + edge + " output");
    } else if (arc.timing_sense == "positive_unate" || arc.timing_sense == "negative_unate") {
        if (arc.stages.empty()) throw std::runtime_error(name + " names no stage");
        bool inverting = arc.stages.size() % 2 == 1;
        if ((arc.timing_sense == "negative_unate") != inverting)
            throw std::runtime_error(name + " is " + arc.timing_sense + " with " + std::to_string(arc.stages.size()) +
                                     " inverting stages");
    } else {
        throw std::runtime_error(name + " has timing_sense '" + arc.timing_sense + "'");
    }
    std::vector<StageDevice> devices(chain->size());
    bool rising = risingOutput;
    for (size_t k = chain->size(); k-- > 0;) {
        const Stage& stage = (*chain)[k];
        devices[k] = rising ? StageDevice{stage.pfet, stage.pfet_w} : StageDevice{stage.nfet, stage.nfet_w};
        if (devices[k].flavour.empty() || !(devices[k].width > 0))
            throw std::runtime_error(name + ": stage " + stage.name +
                                     " names no " + (rising ? "pfet" : "nfet"));
        rising = !rising;
    }
    return devices;
}

const DeviceModel& DeviceModels::get(const StageDevice& device) {
    std::string name = deviceName(device.flavour, device.width);
    auto found = models_.find(name);
    if (found != models_.end()) return found->second;
    std::string path = build_ + "/devices/" + process_ + "/" + name + ".json";
    if (!fs::exists(path))
        throw std::runtime_error(path + " is missing: run spare-corner devices first, or the device's fit is not used");
    return models_[name] = readDeviceModel(path);
}

std::vector<double> stageFactors(DeviceModels& models, const Arc& arc, bool risingOutput, double temperature,
                                 double v) {
    std::vector<double> g;
    for (const auto& device : stageDevices(arc, risingOutput))
        g.push_back(delayFactorNsPerPf(models.get(device).at(temperature), v));
    return g;
}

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

// The scaled corner's driver record by the same similarity, in g of the driver's arc to the recorded edge:
// each anchor's edge at slew·g(anchor)/g(scaled), its times divided by that ratio, joined linearly in ln g.
// Only the rows that both anchors' records hold are kept. Writes build/drivers/CORNER.json.
DriverRecord scaleDriverRecord(const Plan& plan, const AnchorPair& anchors, const Corner& scaled,
                               const std::vector<CellDescription>& cells, DeviceModels& models,
                               const ScalingOptions& options, std::ostream& progress) {
    auto found = std::find_if(cells.begin(), cells.end(), [&](const CellDescription& cell) { return cell.name == plan.driver; });
    if (found == cells.end()) throw std::runtime_error(plan.path + ": driver " + plan.driver + " is not among the cells");
    const Arc& driverArc = found->arcs.front();
    DriverRecord low = readDriverRecord(driverRecordPath(options.build, anchors.low.name));
    DriverRecord high = readDriverRecord(driverRecordPath(options.build, anchors.high.name));
    double temperature = scaled.temperature;

    DriverRecord record;
    record.corner = scaled.name;
    record.driver = plan.driver;
    for (const auto& cell : cells) {
        for (const auto& pinName : cell.inputs()) {
            const RecordedPin& lowPin = low.at(cell.name, pinName);
            const RecordedPin& highPin = high.at(cell.name, pinName);
            RecordedPin pin;
            pin.cell = cell.name;
            pin.pin = pinName;
            pin.load = lowPin.load;
            pin.when = lowPin.when;
            for (bool rising : {true, false}) {
                const RecordedEdge& a = rising ? lowPin.rise : lowPin.fall;
                const RecordedEdge& b = rising ? highPin.rise : highPin.fall;
                double gLow = arcFactor(models, driverArc, rising, temperature, anchors.low.voltage);
                double gHigh = arcFactor(models, driverArc, rising, temperature, anchors.high.voltage);
                double gTarget = arcFactor(models, driverArc, rising, temperature, scaled.voltage);
                RecordedEdge& edge = rising ? pin.rise : pin.fall;
                edge.waveform.voltages = recordLevels();
                for (double slew : a.waveform.slews) {
                    auto inside = [&](const RecordedEdge& own, double ratio) {
                        double at = slew * ratio;
                        return at >= own.waveform.slews.front() && at <= own.waveform.slews.back();
                    };
                    double lowRatio = gLow / gTarget, highRatio = gHigh / gTarget;
                    if (!inside(a, lowRatio) || !inside(b, highRatio)) continue;
                    std::vector<double> fromLow = similarityEdge(a.waveform, slew, lowRatio);
                    std::vector<double> fromHigh = similarityEdge(b.waveform, slew, highRatio);
                    std::vector<double> times;
                    for (size_t level = 0; level < fromLow.size(); ++level)
                        times.push_back(joinInLogG(fromLow[level], fromHigh[level], gLow, gHigh, gTarget));

                    // A row stands for the driver where both anchors' rows around it do
                    auto reachedAt = [](const RecordedEdge& own, double at) {
                        const auto& slews = own.waveform.slews;
                        size_t row = 0;
                        while (row + 2 < slews.size() && slews[row + 1] <= at) ++row;
                        return own.reached[row] && (at <= slews[row] || own.reached[row + 1]);
                    };
                    edge.waveform.slews.push_back(slew);
                    edge.waveform.times.push_back(times);
                    edge.reached.push_back(reachedAt(a, slew * lowRatio) && reachedAt(b, slew * highRatio));
                    edge.capacitance.push_back(0);
                }
                if (edge.waveform.slews.size() < 2)
                    throw ScaleError(scaled.name + " " + cell.name + " " + pinName + ": the anchors' driver records "
                                     "share fewer than two slews after rescaling");
            }
            record.pins.push_back(pin);
        }
    }
    std::string path = driverRecordPath(options.build, scaled.name);
    writeDriverRecord(path, record);
    DriverRecord written = readDriverRecord(path);
    progress << scaled.name << ": driver record scaled from " << anchors.low.name << " and " << anchors.high.name
             << " in g of " << plan.driver << ", " << path << std::endl;

    // Hand back the record as read, whose edges hold no slew outside their rows, as every run's do
    return written;
}

bool scaleCorner(const Plan& plan, const Corner& scaled, const std::vector<CellDescription>& cells,
                 const DriverWaveform& waveform, const ScalingOptions& options, std::ostream& progress) {
    AnchorPair anchors = anchorsOf(plan, scaled);
    DeviceModels models(options.build, scaled.process);
    auto pending = readPending(options.pending);
    double vLow = anchors.low.voltage, vHigh = anchors.high.voltage, v = scaled.voltage;
    bool passed = true;
    std::string folder = options.build + "/tables/" + scaled.name;
    fs::remove_all(folder);
    std::optional<DriverRecord> drivers;
    if (!plan.driver.empty()) drivers = scaleDriverRecord(plan, anchors, scaled, cells, models, options, progress);

    // A corner that fails part way keeps no table
    struct Removal {
        std::string folder;
        bool keep = false;
        ~Removal() {
            std::error_code ignored;
            if (!keep) fs::remove_all(folder, ignored);
        }
    } removal{folder};

    for (const auto& cell : cells) {
        CellTables low = anchorTables(options.build, anchors.low, cell);
        CellTables high = anchorTables(options.build, anchors.high, cell);
        checkSameGrid(low, high);

        // Every stage device must sit inside its fit's IC range at the scaled supply
        std::string outside;
        for (const auto& arc : cell.arcs) {
            for (bool rising : {true, false}) {
                for (const auto& device : stageDevices(arc, rising)) {
                    IcCheck check = checkIcRange(models.get(device), scaled.temperature, v);
                    if (check.inside) continue;
                    char text[240];
                    std::snprintf(text, sizeof text, "%s-%s: %s has IC %.4g at %.2f V, outside its fit's %.4g to %.4g",
                                  arc.related_pin.c_str(), arc.pin.c_str(),
                                  deviceName(device.flavour, device.width).c_str(), check.ic, v, check.low, check.high);
                    outside += std::string(outside.empty() ? "" : "; ") + text;
                }
            }
        }
        if (!outside.empty()) {
            bool listed = leftOut(pending, cell.name, scaled.name) != nullptr;
            progress << scaled.name << ": " << cell.name << " not written, " << outside
                     << (listed ? " (listed)" : " (not listed: FAIL)") << std::endl;
            passed &= listed;
            continue;
        }

        CellTables result;
        result.cell = cell.name;
        result.corner = scaled.name;
        result.process = scaled.process;
        result.voltage = v;
        result.temperature = scaled.temperature;

        // Timing entry by entry from each anchor's own table by similarity in g_arc, joined in ln g_arc;
        // internal energy linear in V on the set's grid
        double temperature = scaled.temperature;
        for (size_t i = 0; i < low.arcs.size(); ++i) {
            const Arc& arc = arcOf(cell, low.arcs[i]);
            const ArcTables& lowArc = low.arcs[i];
            const ArcTables& highArc = high.arcs[i];
            ArcTables arcTables = lowArc;
            arcTables.index_1 = setSlews(lowArc);
            arcTables.index_2 = setLoads(lowArc);
            arcTables.set_index_1.clear();
            arcTables.set_index_2.clear();
            size_t rows = arcTables.index_1.size(), columns = arcTables.index_2.size();
            for (const auto& table : timingTables) {
                bool rising = risingTable(table);
                double gLow = arcFactor(models, arc, rising, temperature, vLow);
                double gHigh = arcFactor(models, arc, rising, temperature, vHigh);
                double gTarget = arcFactor(models, arc, rising, temperature, v);
                Matrix& out = tableOf(arcTables, table);
                out.assign(rows, std::vector<double>(columns));
                for (size_t r = 0; r < rows; ++r) {
                    for (size_t c = 0; c < columns; ++c) {
                        double slew = arcTables.index_1[r], load = arcTables.index_2[c];
                        auto estimate = [&](const ArcTables& own, const Corner& anchor, double g) {
                            try {
                                return similarityEntry(own.index_1, own.index_2, tableOf(own, table), slew, load,
                                                       g / gTarget);
                            } catch (const ScaleError& error) {
                                throw ScaleError(scaled.name + " " + cell.name + " " + arc.related_pin + "-" + arc.pin +
                                                 " " + table + " from " + anchor.name + ": " + error.what());
                            }
                        };
                        double fromLow = estimate(lowArc, anchors.low, gLow);
                        double fromHigh = estimate(highArc, anchors.high, gHigh);
                        out[r][c] = joinInLogG(fromLow, fromHigh, gLow, gHigh, gTarget);
                    }
                }
            }
            for (auto power : {&ArcTables::rise_power, &ArcTables::fall_power}) {
                Matrix& out = arcTables.*power;
                out.assign(rows, std::vector<double>(columns));
                for (size_t r = 0; r < rows; ++r) {
                    for (size_t c = 0; c < columns; ++c) {
                        double slew = arcTables.index_1[r], load = arcTables.index_2[c];
                        out[r][c] = linearInSupply(entryAt(lowArc, lowArc.*power, slew, load),
                                                   entryAt(highArc, highArc.*power, slew, load), vLow, vHigh, v);
                    }
                }
            }
            result.arcs.push_back(arcTables);
        }

        // Input capacitance linear in V
        for (size_t p = 0; p < low.pins.size(); ++p) {
            PinFigures pin = low.pins[p];
            if (high.pins.size() != low.pins.size() || high.pins[p].name != pin.name)
                throw std::runtime_error(cell.name + ": the anchors hold different pins");
            pin.rise_capacitance = linearInSupply(low.pins[p].rise_capacitance, high.pins[p].rise_capacitance, vLow, vHigh, v);
            pin.fall_capacitance = linearInSupply(low.pins[p].fall_capacitance, high.pins[p].fall_capacitance, vLow, vHigh, v);
            result.pins.push_back(pin);
        }

        // Leakage per state, ln P against ln of the output stage's off device's V·I_leak
        for (size_t k = 0; k < low.leakage.size(); ++k) {
            if (high.leakage.size() != low.leakage.size() || high.leakage[k].when != low.leakage[k].when)
                throw std::runtime_error(cell.name + ": the anchors hold different leakage states");
            const std::string& when = low.leakage[k].when;
            double power = scaleLogLog(low.leakage[k].power, high.leakage[k].power,
                                       leakageLaw(models, cell, when, scaled.temperature, vLow),
                                       leakageLaw(models, cell, when, scaled.temperature, vHigh),
                                       leakageLaw(models, cell, when, scaled.temperature, v));
            result.leakage.push_back({when, power});
        }
        // Setup and hold by similarity in g_arc of the data arc, both transitions rescaled, joined in g because
        // they can be negative
        if (high.constraints.size() != low.constraints.size() || high.pulses.size() != low.pulses.size())
            throw std::runtime_error(cell.name + ": the anchors hold different constraints");
        auto setGrid = [](const std::vector<double>& set, const std::vector<double>& own) { return set.empty() ? own : set; };
        for (size_t k = 0; k < low.constraints.size(); ++k) {
            const ConstraintTables& a = low.constraints[k];
            const ConstraintTables& b = high.constraints[k];
            std::vector<double> related = setGrid(a.set_index_1, a.index_1), constrained = setGrid(a.set_index_2, a.index_2);
            if (a.related_pin != b.related_pin || a.pin != b.pin || a.timing_type != b.timing_type ||
                related != setGrid(b.set_index_1, b.index_1) || constrained != setGrid(b.set_index_2, b.index_2))
                throw std::runtime_error(cell.name + " " + a.timing_type + " of " + a.pin + ": the anchors " +
                                         low.corner + " and " + high.corner + " do not share one grid");
            ConstraintTables scaledConstraint{a.related_pin, a.pin, a.timing_type, related, constrained, {}, {}, {}, {}};
            for (bool rising : {true, false}) {
                double gLow = constraintFactor(models, cell, rising, temperature, vLow);
                double gHigh = constraintFactor(models, cell, rising, temperature, vHigh);
                double gTarget = constraintFactor(models, cell, rising, temperature, v);
                Matrix& out = rising ? scaledConstraint.rise_constraint : scaledConstraint.fall_constraint;
                out.assign(related.size(), std::vector<double>(constrained.size()));
                for (size_t r = 0; r < related.size(); ++r) {
                    for (size_t c = 0; c < constrained.size(); ++c) {
                        auto estimate = [&](const ConstraintTables& own, const Corner& anchor, double g) {
                            try {
                                return similarityConstraint(own.index_1, own.index_2,
                                                            rising ? own.rise_constraint : own.fall_constraint,
                                                            related[r], constrained[c], g / gTarget);
                            } catch (const ScaleError& error) {
                                throw ScaleError(scaled.name + " " + cell.name + " " + own.timing_type + " of " +
                                                 own.pin + " against " + own.related_pin + ", " +
                                                 (rising ? "rise_constraint" : "fall_constraint") + " from " +
                                                 anchor.name + ": " + error.what());
                            }
                        };
                        double fromLow = estimate(a, anchors.low, gLow);
                        double fromHigh = estimate(b, anchors.high, gHigh);
                        out[r][c] = joinInG(fromLow, fromHigh, gLow, gHigh, gTarget);
                    }
                }
            }
            result.constraints.push_back(scaledConstraint);
        }

        // Pulse widths the same way in g_arc of the enable arc, never narrower than their own edges allow
        for (size_t k = 0; k < low.pulses.size(); ++k) {
            const PulseTables& a = low.pulses[k];
            const PulseTables& b = high.pulses[k];
            std::vector<double> slews = setGrid(a.set_index_1, a.index_1);
            if (a.pin != b.pin || slews != setGrid(b.set_index_1, b.index_1))
                throw std::runtime_error(cell.name + " min_pulse_width of " + a.pin + ": the anchors " + low.corner +
                                         " and " + high.corner + " do not share one grid");
            double gLow = pulseFactor(models, cell, temperature, vLow);
            double gHigh = pulseFactor(models, cell, temperature, vHigh);
            double gTarget = pulseFactor(models, cell, temperature, v);
            PulseTables scaledPulse{a.pin, slews, {}, {}};
            for (double slew : slews) {
                auto estimate = [&](const PulseTables& own, const Corner& anchor, double g) {
                    try {
                        return similarityWidth(own.index_1, own.high, slew, g / gTarget);
                    } catch (const ScaleError& error) {
                        throw ScaleError(scaled.name + " " + cell.name + " min_pulse_width of " + own.pin + " from " +
                                         anchor.name + ": " + error.what());
                    }
                };
                double fromLow = estimate(a, anchors.low, gLow);
                double fromHigh = estimate(b, anchors.high, gHigh);
                double intrinsic = joinInG(fromLow, fromHigh, gLow, gHigh, gTarget);
                Stimulus stimulus = drivers ? drivers->at(cell.name, a.pin).stimulus() : sameEdges(waveform);
                scaledPulse.high.push_back(pulseWidthFloor(narrowestPulse(stimulus, slew), intrinsic));
            }
            result.pulses.push_back(scaledPulse);
        }

        writeCellTables(options.build + "/tables/" + scaled.name + "/" + cell.name + ".json", result);
        progress << scaled.name << ": " << cell.name << " scaled from " << anchors.low.name << " and "
                 << anchors.high.name << ", no simulator run" << std::endl;
    }
    removal.keep = true;
    return passed;
}

void explainCorner(const Plan& plan, const Corner& scaled, const std::vector<CellDescription>& cells,
                   const ScalingOptions& options, std::ostream& progress) {
    AnchorPair anchors = anchorsOf(plan, scaled);
    std::string path = modelPath(options.build, scaled);
    nlohmann::json model = readModel(path);
    DeviceModels models(options.build, scaled.process);
    std::vector<double> supplies = {anchors.low.voltage, scaled.voltage, anchors.high.voltage};

    std::ostringstream out;
    out << "# Why the cells slow down at " << scaled.process << ", " << format("%.0f", scaled.temperature) << " °C\n\n";
    out << "This file is generated by `spare-corner explain " << plan.path << "` (src/app/scaling.cpp) from the compact "
        << "fits in build/model/" << fs::path(path).filename().string() << " and the device models; regenerate it with "
        << "that command and copy build/reports/explain_" << tagOf(scaled) << ".md here. Each delay table is fitted with the compact form of \"Design Considerations for Logic Operating in "
        << "the IC=1 Regime\", section II, equation (1), T = b·slew + Σ k_fit·(C_stage + C_load share)·g_stage(V), "
        << "from five points of each anchor's table (" << anchors.low.name << " and " << anchors.high.name
        << "). The shares and the limiting device are taken at the table's centre point. " << scaled.name
        << " is the scaled supply.\n\n";
    out << "| cell | arc | table | supply (V) | IC of the stage devices | ramp | cell | load | limiting device | "
           "fit error over the anchor tables (worst, median) |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& cell : cells) {
        CellTables low = anchorTables(options.build, anchors.low, cell);
        for (const auto& tables : low.arcs) {
            const Arc& arc = arcOf(cell, tables);
            std::vector<double> slews = setSlews(tables), loads = setLoads(tables);
            double slew = slews[(slews.size() - 1) / 2];
            double load = loads[(loads.size() - 1) / 2];
            for (const char* table : {"cell_rise", "cell_fall"}) {
                CompactFit fit = fitFrom(model, path, cell.name, arc, table);
                auto devices = stageDevices(arc, risingTable(table));
                double worst = 0, middle = 0;
                for (const auto& entry : model.at("tables")) {
                    if (entry.at("cell") == cell.name && entry.at("related_pin") == arc.related_pin &&
                        entry.at("pin") == arc.pin && entry.at("table") == table) {
                        worst = entry.at("table_worst").get<double>();
                        middle = entry.at("table_median").get<double>();
                    }
                }
                for (double v : supplies) {
                    auto g = stageFactors(models, arc, risingTable(table), scaled.temperature, v);
                    CompactShares shares = compactShares(fit, slew, load, g);
                    std::string ics;
                    for (const auto& device : devices) {
                        double ic = inversionCoefficient(models.get(device).at(scaled.temperature), v);
                        ics += std::string(ics.empty() ? "" : ", ") + deviceName(device.flavour, device.width) + " " +
                               format("%.3g", ic);
                    }
                    out << "| " << cell.name << " | " << arc.related_pin << " to " << arc.pin << " | " << table << " | "
                        << format("%.2f", v) << " | " << ics << " | " << percent(shares.ramp) << " | "
                        << percent(shares.cell) << " | " << percent(shares.load) << " | "
                        << limitingText(fit, shares, devices) << " | "
                        << percent(worst) << ", " << percent(middle) << " |\n";
                }
            }
        }
    }
    std::string report = options.build + "/reports/explain_" + tagOf(scaled) + ".md";
    writeText(report, out.str());
    progress << scaled.name << ": explanation in " << report << std::endl;
}

// Each place once: small axes give the same centre more than once, and a centre in the last interval is
// named so
static std::vector<VerifyPlace> uniquePlaces(const std::vector<VerifyPlace>& places) {
    std::vector<VerifyPlace> unique;
    for (const auto& place : places) {
        auto same = std::find_if(unique.begin(), unique.end(), [&](const VerifyPlace& other) {
            return other.slew == place.slew && other.load == place.load;
        });
        if (same == unique.end()) unique.push_back(place);
        else if (place.place == "last_interval") same->place = place.place;
    }
    return unique;
}

std::vector<VerifyPlace> verifyPlaces(const std::vector<double>& slews) {
    if (slews.size() < 2) throw std::runtime_error("a table to verify needs two points");
    auto centre = [&](size_t cell) {
        char text[32];
        std::snprintf(text, sizeof text, "%.6g", 0.5 * (slews[cell] + slews[cell + 1]));
        return std::strtod(text, nullptr);
    };
    size_t last = slews.size() - 1;
    return uniquePlaces({{slews[0], 0, "grid"},
                         {slews[last / 2], 0, "grid"},
                         {slews[last], 0, "grid"},
                         {centre(0), 0, "off_grid"},
                         {centre((slews.size() - 2) / 2), 0, "off_grid"},
                         {centre(last - 1), 0, "last_interval"}});
}

std::vector<VerifyPlace> verifyPlaces(const std::vector<double>& slews, const std::vector<double>& loads) {
    if (slews.size() < 2 || loads.size() < 2) throw std::runtime_error("a table to verify needs two points per axis");
    auto centre = [](const std::vector<double>& axis, size_t cell) {
        char text[32];
        std::snprintf(text, sizeof text, "%.6g", 0.5 * (axis[cell] + axis[cell + 1]));
        return std::strtod(text, nullptr);
    };
    size_t lastSlew = slews.size() - 1, lastLoad = loads.size() - 1;
    size_t midSlew = lastSlew / 2, midLoad = lastLoad / 2;
    size_t midSlewCell = (slews.size() - 2) / 2, midLoadCell = (loads.size() - 2) / 2;
    return uniquePlaces({{slews[0], loads[0], "grid"},
                         {slews[midSlew], loads[midLoad], "grid"},
                         {slews[lastSlew], loads[lastLoad], "grid"},
                         {centre(slews, 0), centre(loads, 0), "off_grid"},
                         {centre(slews, midSlewCell), centre(loads, midLoadCell), "off_grid"},
                         {centre(slews, lastSlew - 1), centre(loads, 0), "last_interval"},
                         {centre(slews, 0), centre(loads, lastLoad - 1), "last_interval"},
                         {centre(slews, lastSlew - 1), centre(loads, lastLoad - 1), "last_interval"}});
}

bool verifyCorner(const Plan& plan, const Kit& kit, const Corner& scaled, const std::vector<CellDescription>& cells,
                  const CharacteriseOptions& characterise, const ScalingOptions& options, std::ostream& progress) {
    AnchorPair anchors = anchorsOf(plan, scaled);
    AccuracyBounds bounds = readAccuracy(options.root + "/spec/accuracy.toml");
    auto pending = readPending(options.pending);

    // The scaled tables and the fixed points of each
    std::vector<CellTables> tables;
    std::vector<PointRequest> requests;
    std::vector<std::vector<VerifyPlace>> places;
    std::vector<const ArcTables*> requestTables;
    for (const auto& cell : cells) {
        std::string path = options.build + "/tables/" + scaled.name + "/" + cell.name + ".json";
        if (!fs::exists(path)) throw std::runtime_error(path + " is missing: run spare-corner scale first");
        tables.push_back(readCellTables(path));
    }
    for (size_t k = 0; k < cells.size(); ++k) {
        for (const auto& arcTables : tables[k].arcs) {
            PointRequest request;
            request.cell = &cells[k];
            request.arc = &arcOf(cells[k], arcTables);
            request.loads = arcTables.index_2;
            places.push_back(verifyPlaces(arcTables.index_1, arcTables.index_2));
            for (const auto& place : places.back()) request.points.push_back({place.slew, place.load});
            requests.push_back(request);
            requestTables.push_back(&arcTables);
        }
    }

    // Setup, hold and pulse width of each latch at the same kind of places, at its data arc's lightest load
    std::vector<ConstraintRequest> constraintRequests;
    std::vector<std::vector<VerifyPlace>> constraintPlaces;
    std::vector<const ConstraintTables*> constraintTables;
    std::vector<PulseRequest> pulseRequests;
    std::vector<std::vector<VerifyPlace>> pulsePlaces;
    std::vector<const PulseTables*> pulseTables;
    for (size_t k = 0; k < cells.size(); ++k) {
        const CellDescription& cell = cells[k];
        if (!cell.latch) continue;
        double load = 0;
        for (const auto& arcTables : tables[k].arcs)
            if (arcTables.related_pin == cell.latch->data_in) load = arcTables.index_2.front();
        if (!(load > 0)) throw std::runtime_error(cell.name + ": the scaled tables hold no arc from " + cell.latch->data_in);
        for (const auto& constraint : tables[k].constraints) {
            const Constraint* described = nullptr;
            for (const auto& entry : cell.constraints)
                if (entry.timing_type == constraint.timing_type && entry.pin == constraint.pin) described = &entry;
            if (!described) throw std::runtime_error(cell.name + ": no " + constraint.timing_type + " of " + constraint.pin);
            for (bool rising : {true, false}) {
                ConstraintRequest request{&cell, described, rising, load, {}};
                constraintPlaces.push_back(verifyPlaces(constraint.index_1, constraint.index_2));
                for (const auto& place : constraintPlaces.back()) request.points.push_back({place.slew, place.load});
                constraintRequests.push_back(request);
                constraintTables.push_back(&constraint);
            }
        }
        for (const auto& pulse : tables[k].pulses) {
            PulseRequest request{&cell, pulse.pin, load, {}};
            pulsePlaces.push_back(verifyPlaces(pulse.index_1));
            for (const auto& place : pulsePlaces.back()) request.slews.push_back(place.slew);
            pulseRequests.push_back(request);
            pulseTables.push_back(&pulse);
        }
    }
    DirectPoints direct = runDirectPoints(plan, kit, scaled, cells, requests, characterise, progress,
                                          constraintRequests, pulseRequests);

    // Rows of the verify file
    std::vector<VerifyRow> rows;
    for (size_t r = 0; r < requests.size(); ++r) {
        const ArcTables& arcTables = *requestTables[r];
        const auto& points = direct.arcs[r].at("points");
        for (size_t p = 0; p < places[r].size(); ++p) {
            for (const auto& table : timingTables) {
                VerifyRow row;
                row.cell = requests[r].cell->name;
                row.arc = arcTables.related_pin + "-" + arcTables.pin;
                row.table = table;
                row.arcClass = classOf(*requests[r].cell, arcTables, table);
                row.place = places[r][p].place;
                row.slew = places[r][p].slew;
                row.load = places[r][p].load;
                row.scaled = bilinear(arcTables.index_1, arcTables.index_2, tableOf(arcTables, table), row.slew, row.load);
                row.direct = points.at(p).at(table).get<double>();
                rows.push_back(row);
            }
        }
    }
    for (size_t r = 0; r < constraintRequests.size(); ++r) {
        const ConstraintTables& constraint = *constraintTables[r];
        bool rising = constraintRequests[r].rising;
        for (size_t p = 0; p < constraintPlaces[r].size(); ++p) {
            VerifyRow row;
            row.cell = constraintRequests[r].cell->name;
            row.arc = constraint.related_pin + "-" + constraint.pin;
            row.table = constraint.timing_type + (rising ? "/rise_constraint" : "/fall_constraint");
            row.arcClass = "constraint";
            row.place = constraintPlaces[r][p].place;
            row.slew = constraintPlaces[r][p].slew;
            row.load = constraintPlaces[r][p].load;
            row.scaled = bilinear(constraint.index_1, constraint.index_2,
                                  rising ? constraint.rise_constraint : constraint.fall_constraint, row.slew, row.load);
            row.direct = direct.constraints[r].at(p);
            rows.push_back(row);
        }
    }
    for (size_t r = 0; r < pulseRequests.size(); ++r) {
        const PulseTables& pulse = *pulseTables[r];
        for (size_t p = 0; p < pulsePlaces[r].size(); ++p) {
            VerifyRow row;
            row.cell = pulseRequests[r].cell->name;
            row.arc = pulse.pin;
            row.table = "min_pulse_width/rise_constraint";
            row.arcClass = "constraint";
            row.place = pulsePlaces[r][p].place;
            row.slew = pulsePlaces[r][p].slew;
            row.load = 0;
            Matrix column;
            for (double width : pulse.high) column.push_back({width});
            row.scaled = bilinear(pulse.index_1, {0.0}, column, row.slew, 0.0);
            row.direct = direct.pulses[r].at(p);
            rows.push_back(row);
        }
    }
    std::string csv = options.build + "/verify/" + scaled.name + ".csv";
    fs::create_directories(fs::path(csv).parent_path());
    writeVerifyCsv(csv, "spare-corner verify " + plan.path + ": " + scaled.name + " scaled from " + anchors.low.name +
                            " and " + anchors.high.name + " against direct ngspice runs at " + scaled.name, rows);

    // Unseen points: worst per class, and each cell against the list
    bool passed = true;
    auto classes = judgeClasses(rows, bounds.unseenPoints);
    auto cellResults = judgeCells(rows, bounds.unseenPoints);
    std::vector<std::string> lines;
    for (const auto& result : cellResults) {
        const VerifyRow& worst = rows[result.worstRow];
        char text[320];
        std::snprintf(text, sizeof text, "%s: worst %s %s at %s: scaled %.5g ns against %.5g ns direct, %s (%.2f of the bound)",
                      result.cell.c_str(), worst.arc.c_str(), worst.table.c_str(), placeText(worst).c_str(),
                      worst.scaled, worst.direct,
                      errorText(worst.arcClass, result.worstError, result.worstAbsolute).c_str(), result.worstShare);
        bool listed = leftOut(pending, result.cell, scaled.name) != nullptr;
        std::string verdict = result.holds ? "holds" : listed ? "misses, listed and left out" : "MISSES, not listed";
        if (!result.holds && !listed) passed = false;
        lines.push_back(std::string(text) + ": " + verdict);
        progress << scaled.name << " unseen points: " << lines.back() << std::endl;
    }

    // Scaled leakage against the direct operating points, as currents
    struct LeakageLine {
        std::string cell, when;
        double scaled = 0, direct = 0;
        bool holds = true;
    };
    std::vector<LeakageLine> leakage;
    for (size_t k = 0; k < cells.size(); ++k) {
        const auto& states = direct.leakage.at(cells[k].name).at("leakage");
        if (tables[k].leakage.empty())
            throw std::runtime_error(cells[k].name + ": the scaled tables hold no leakage state to check");
        for (const auto& state : tables[k].leakage) {
            LeakageLine line{cells[k].name, state.when, state.power * 1e-9 / scaled.voltage, 0, true};
            bool found = false;
            for (const auto& measured : states) {
                if (measured.at("when") != state.when) continue;
                line.direct = measured.at("power").get<double>() * 1e-9 / scaled.voltage;
                found = true;
            }
            if (!found) throw std::runtime_error(cells[k].name + ": no direct leakage run of state " + state.when);
            line.holds = bounds.leakage.holds(line.scaled, line.direct);
            passed &= line.holds;
            progress << scaled.name << " leakage " << cells[k].name << " " << state.when << ": scaled "
                     << line.scaled * 1e12 << " pA against " << line.direct * 1e12 << " pA direct"
                     << (line.holds ? "" : ": MISSES") << std::endl;
            leakage.push_back(line);
        }
    }

    // Report
    int lowRuns = readJson(options.build + "/tables/" + anchors.low.name + "/runs.json").at("distinct_runs");
    int highRuns = readJson(options.build + "/tables/" + anchors.high.name + "/runs.json").at("distinct_runs");
    std::ostringstream out;
    out << "# Scaled corner " << scaled.name << " against direct runs\n\n";
    out << "This file is generated by `spare-corner verify " << plan.path << "` (src/app/scaling.cpp); regenerate it "
        << "with that command and copy build/reports/verify_" << scaled.name << ".md here. The histograms come from "
        << "`scripts/error_histograms.py build/verify/" << scaled.name << ".csv`.\n\n";
    out << scaled.name << " was scaled entry by entry from the anchors " << anchors.low.name << " and "
        << anchors.high.name << " by similarity in g_arc, the sum of g(V) over each arc's stage devices: each anchor's "
        << "own table is read at the slew times g_arc(anchor)/g_arc(" << scaled.name << ") and the value divided by that "
        << "ratio, and the two estimates are joined linearly in ln g_arc, with no simulator run. Its tables rest on "
        << lowRuns << " distinct ngspice runs at " << anchors.low.name << " and " << highRuns << " at "
        << anchors.high.name << " (transients and leakage operating points). After its library was written, "
        << direct.runs << " distinct direct runs at " << scaled.name << " gave the reference: on every arc, three grid points, "
        << "the centres of the first and the middle grid cell, and three centres in the last interval of the slew "
        << "axis, the load axis and both, each at both input edges. A latch's setup and hold, scaled by the same "
        << "similarity in g_arc of its data arc with both transitions rescaled and joined linearly in g_arc, were bisected "
        << "at the same kind of places of their tables, and its pulse width, the larger of its ramps' own width and the "
        << "scaled width, at three slews of its axis and the centres of the first, middle and last intervals. The bound is "
        << format("%g", 100 * bounds.unseenPoints.relative) << "% or " << format("%g", bounds.unseenPoints.absolute * 1e3)
        << " ps, whichever is larger, at the worst point of each class.\n\n";
    out << "Errors of the constraint class are given in ps, because a setup or hold can lie near zero.\n\n";
    out << "| class | points | worst error | median error | worst point | verdict |\n|---|---|---|---|---|---|\n";
    for (const auto& result : classes) {
        const VerifyRow& worst = rows[result.worstRow];
        out << "| " << result.arcClass << " | " << result.points << " | "
            << errorText(result.arcClass, result.worstError, result.worstAbsolute) << " | "
            << errorText(result.arcClass, result.medianError, result.medianAbsolute) << " | " << worst.cell << " "
            << worst.arc << " " << worst.table << " at " << placeText(worst) << ", " << worst.place << " | "
            << (result.holds ? "holds" : "misses") << " |\n";
    }
    out << "\n| cell | worst point |\n|---|---|\n";
    for (const auto& line : lines) {
        size_t colon = line.find(": ");
        out << "| " << line.substr(0, colon) << " | " << line.substr(colon + 2) << " |\n";
    }
    out << "\nLeakage of each state, scaled in ln P against ln of V·I_leak(V) of the output stage's off device, "
        << "against a direct operating point at " << scaled.name << ", to " << format("%g", 100 * bounds.leakage.relative)
        << "% or " << format("%g", bounds.leakage.absolute * 1e12) << " pA:\n\n";
    out << "| cell | state | scaled (pA) | direct (pA) | error | verdict |\n|---|---|---|---|---|---|\n";
    for (const auto& line : leakage) {
        out << "| " << line.cell << " | " << line.when << " | " << format("%.4g", line.scaled * 1e12) << " | "
            << format("%.4g", line.direct * 1e12) << " | " << percent(std::fabs(line.scaled / line.direct - 1)) << " | "
            << (line.holds ? "holds" : "misses") << " |\n";
    }
    std::string report = options.build + "/reports/verify_" + scaled.name + ".md";
    writeText(report, out.str());
    progress << scaled.name << ": verify file " << csv << ", report " << report << std::endl;

    // A library that holds an unlisted miss is not published
    if (!passed) {
        fs::remove_all(options.build + "/lib/" + scaled.name);
        progress << scaled.name << ": library removed, it holds a miss that the pending list does not name" << std::endl;
    }
    return passed;
}

}  // namespace spare

// Similarity scaling of the scaled corners

#include "scale/scaling.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <optional>

#include "characterise/driver.h"
#include "liberty/function.h"
#include "model/arc_factor.h"
#include "model/compact.h"
#include "plan/pending.h"
#include "scale/anchor_tables.h"
#include "scale/similarity.h"

namespace fs = std::filesystem;

namespace spare {

namespace {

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

}  // namespace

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

}  // namespace spare

// Steps of a corner

#include "characterise/corner.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <memory>
#include <set>

#include "characterise/corner_work.h"
#include "characterise/driver.h"
#include "jobs/files.h"
#include "measure/table.h"
#include "plan/cell_file.h"

namespace fs = std::filesystem;

namespace spare {

std::vector<double> joinProposals(const std::vector<double>& axis, const std::vector<std::vector<double>>& proposals) {
    std::set<double> joined(axis.begin(), axis.end());
    for (const auto& proposal : proposals) joined.insert(proposal.begin(), proposal.end());
    return {joined.begin(), joined.end()};
}

std::vector<double> appendedSlews(const std::vector<double>& axis, double greatestTransition, int limit) {
    if (axis.size() < 2) throw MeasureError("a slew axis needs two points to be extended");
    double ratio = axis.back() / axis[axis.size() - 2];
    if (!(ratio > 1)) throw MeasureError("slew axis does not increase");
    std::vector<double> added;
    double slew = axis.back();
    while (slew < greatestTransition) {
        if (static_cast<int>(added.size()) == limit) {
            char text[160];
            std::snprintf(text, sizeof text, "output transitions reach %.4g ns, past %d slews appended to %.4g ns",
                          greatestTransition, limit, axis.back());
            throw MeasureError(text);
        }
        slew = indexValue(slew * ratio);
        added.push_back(slew);
    }
    return added;
}

std::string driverRecordPath(const std::string& build, const std::string& corner) {
    return build + "/drivers/" + corner + ".json";
}

std::string nearestShippedLiberty(const Kit& kit, const Corner& corner) {
    std::string best;
    double bestVoltage = 0, bestTemperature = 0;
    for (const auto& name : kit.shippedCorners()) {
        Corner shipped;
        try {
            shipped = parseCorner(name);
        } catch (const PlanError&) {
            continue;
        }
        if (shipped.process != corner.process) continue;
        double voltage = std::fabs(shipped.voltage - corner.voltage);
        double temperature = std::fabs(shipped.temperature - corner.temperature);
        if (best.empty() || voltage < bestVoltage - 1e-9 ||
            (std::fabs(voltage - bestVoltage) <= 1e-9 && temperature < bestTemperature)) {
            best = name;
            bestVoltage = voltage;
            bestTemperature = temperature;
        }
    }
    if (best.empty()) throw KitError("the kit ships no Liberty file of process " + corner.process);
    return kit.shippedLiberty(best);
}

namespace {

// A driver's edge is held within half a percent of its slew, in at most sixteen runs, before it is
// normalized to the slew exactly
constexpr double driverTolerance = 0.005;
constexpr int driverSearchRuns = 16;

// What a latch table's refinement judges
const std::vector<std::string> valueFigure = {"value"};

// Greatest output transition over the grid points of the works, ns
double greatestTransition(const std::vector<ArcWork*>& works) {
    double greatest = 0;
    for (const ArcWork* work : works) {
        for (double slew : work->refinement->slews())
            for (double load : work->refinement->loads())
                for (std::size_t state = 0; state < work->store.states(); ++state)
                    for (bool rising : work->store.edges())
                        greatest = std::max(greatest,
                                            work->store.at(state, rising, slew, load).at("transition").get<double>() * 1e9);
    }
    return greatest;
}

// One pin and input edge of a cell recorded from the driver, its cell loaded by the lightest load of the
// shipped axis of the pin's first arc and its other inputs at that arc's first side state. The cell's
// Miller charge bends its driver's edge most at a light load, where the delay follows the input edge most.
nlohmann::json driverSpec(Jobs& jobs, const ShippedLibrary& shipped, const Corner& corner,
                          const CellDescription& cell, const CellDescription& driver, const std::string& pin,
                          bool rising, const nlohmann::json& driverInput) {
    auto arc = std::find_if(cell.arcs.begin(), cell.arcs.end(), [&](const Arc& arc) { return arc.related_pin == pin; });
    if (arc == cell.arcs.end()) throw std::runtime_error(cell.source + ": " + pin + " has no arc to record its edge under");
    ArcStates states = arcStates(cell, *arc);
    std::vector<double> loads = shipped.timingGrid(cell.name, arc->pin, pin).index_2;
    auto spec = jobs.base(corner, cell, "driver", pin + (rising ? " rise" : " fall") + " from " + driver.name, arc->pin);
    spec["deck"] = jobs.root() + "/decks/driver.sp";
    spec["session"] = corner.process + " " + cell.name + " driven " + pin;
    spec["driven"] = pin;
    spec["rising"] = rising;
    spec["output_pin"] = arc->pin;
    spec["load"] = loads.front();
    spec["side"] = states.sides.front().levels;
    spec["when"] = states.sides.front().when();
    if (states.stored.front()) {
        spec["stored"] = *states.stored.front();
        spec["session"] = spec["session"].get<std::string>() + " storing " + (*states.stored.front() ? "1" : "0") +
                          " " + corner.name;
    }
    spec["thresholds"] = jobs.thresholds();
    spec["driver_input"] = driverInput;
    spec["driver_cell_file"] = fs::absolute(driver.source).string();
    spec["slews"] = recordSlews();
    spec["tolerance"] = driverTolerance;
    spec["search_runs"] = driverSearchRuns;
    spec["cell"] = cell.name;
    return spec;
}

RecordedEdge recordedEdge(const nlohmann::json& output) {
    RecordedEdge edge;
    edge.waveform.voltages = recordLevels();
    for (const auto& row : output.at("rows")) {
        edge.waveform.slews.push_back(row.at("slew").get<double>());
        edge.waveform.times.push_back(row.at("times").get<std::vector<double>>());
        edge.reached.push_back(row.at("reached").get<bool>());
        edge.capacitance.push_back(row.at("capacitance").get<double>());
    }
    return edge;
}

}  // namespace

ShippedLibrary shippedFor(const Kit& kit, const Corner& corner, const std::vector<CellDescription>& cells,
                          std::ostream& progress) {
    std::string shippedPath = nearestShippedLiberty(kit, corner);
    std::vector<std::string> names;
    for (const auto& cell : cells) names.push_back(cell.name);
    progress << corner.name << ": grids, thresholds and driver waveform from " << shippedPath << std::endl;
    return ShippedLibrary::read(shippedPath, names);
}

std::vector<std::unique_ptr<ArcWork>> shippedWorks(const ShippedLibrary& shipped, const std::vector<CellDescription>& cells,
                                                   const Corner& corner, const Jobs& jobs) {
    std::vector<std::unique_ptr<ArcWork>> works;
    for (const auto& cell : cells) {
        for (const auto& arc : cell.arcs) {
            auto work = std::make_unique<ArcWork>();
            work->cell = &cell;
            work->arc = &arc;
            work->corner = &corner;
            work->shipped = shipped.timingGrid(cell.name, arc.pin, arc.related_pin);
            ArcStates states = arcStates(cell, arc);
            work->sides = states.sides;
            work->stored = states.stored;
            work->store = PointStore(states.sides.size(), states.edges);
            work->refinement = std::make_unique<Refinement>(work->shipped.index_1, work->shipped.index_2, jobs.target(),
                                                            jobs.rounds(), Refinement::Mode::Fill);
            works.push_back(std::move(work));
        }
    }
    return works;
}

std::vector<ArcWork*> pointers(const std::vector<std::unique_ptr<ArcWork>>& works) {
    std::vector<ArcWork*> result;
    for (const auto& work : works) result.push_back(work.get());
    return result;
}

const std::vector<std::string>& figuresOf(const ArcWork& work) {
    return work.kind == ArcWork::Kind::Timing ? timingFigures : valueFigure;
}

std::vector<std::unique_ptr<ArcWork>> latchWorks(const ShippedLibrary& shipped, const std::vector<CellDescription>& cells,
                                                 const Corner& corner, const Jobs& jobs, Refinement::Mode mode) {
    std::vector<std::unique_ptr<ArcWork>> works;
    for (const auto& cell : cells) {
        if (!cell.latch) continue;
        const Arc* data = nullptr;
        for (const auto& arc : cell.arcs)
            if (arc.related_pin == cell.latch->data_in) data = &arc;
        if (!data) throw std::runtime_error(cell.name + ": the latch has no arc from " + cell.latch->data_in);
        double load = shipped.timingGrid(cell.name, data->pin, data->related_pin).index_2.front();

        auto add = [&](ArcWork::Kind kind, Grid grid, std::vector<bool> edges) {
            auto work = std::make_unique<ArcWork>();
            work->kind = kind;
            work->cell = &cell;
            work->corner = &corner;
            work->outputLoad = load;
            work->shipped = grid;
            work->store = PointStore(1, std::move(edges));
            work->refinement = std::make_unique<Refinement>(grid.index_1, grid.index_2, jobs.target(),
                                                            jobs.rounds(*work), mode, std::set<double>{},
                                                            std::set<double>{}, valueFigure);
            works.push_back(std::move(work));
            return works.back().get();
        };

        // Setup and hold per data edge, and the wider pulse width of the two stored levels
        for (const auto& constraint : cell.constraints) {
            Grid grid = shipped.constraintGrid(cell.name, constraint.pin, constraint.related_pin, constraint.timing_type);
            add(ArcWork::Kind::Constraint, grid, {true, false})->constraint = &constraint;
        }
        for (const auto& pin : cell.pulse_pins)
            add(ArcWork::Kind::Pulse, Grid{shipped.pulseGrid(cell.name, pin), {0.0}}, {true})->pulsePin = pin;
    }
    return works;
}

void appendSlews(Jobs& jobs, const std::vector<ArcWork*>& works, const std::string& label, std::ostream& progress) {
    for (int round = 1;; ++round) {
        double greatest = greatestTransition(works);
        std::vector<ArcWork*> more;
        for (ArcWork* work : works) {
            std::vector<double> slews = work->refinement->slews();
            auto added = appendedSlews(slews, greatest, BenchSettings().appendedSlews);
            if (added.empty()) continue;
            slews.insert(slews.end(), added.begin(), added.end());
            work->refinement = std::make_unique<Refinement>(slews, work->refinement->loads(), jobs.target(),
                                                            jobs.rounds(), Refinement::Mode::Fill);
            more.push_back(work);
        }
        if (more.empty()) return;
        if (round > 3) throw std::runtime_error(label + ": slew axis still short after 3 rounds");
        progress << label << ": output transitions at " << works.front()->corner->name << " reach " << greatest
                 << " ns, past the slew axis; appending slews" << std::endl;
        jobs.run(more, {});
    }
}

ExtraRuns extraRuns(Jobs& jobs, const Corner& corner, const std::vector<CellDescription>& cells,
                    const std::vector<ArcWork*>& works) {
    ExtraRuns extra;
    std::vector<nlohmann::json> specs;
    std::vector<std::function<void(const nlohmann::json&, ExtraRuns&)>> takers;
    for (const auto& cell : cells) {
        // Edges of each input that its arcs do not run, under each of their side states
        for (const auto& input : cell.inputs()) {
            std::set<bool> run;
            const ArcWork* from = nullptr;
            for (const ArcWork* work : works) {
                if (work->kind != ArcWork::Kind::Timing || work->cell != &cell || work->arc->related_pin != input)
                    continue;
                run.insert(work->store.edges().begin(), work->store.edges().end());
                if (!from) from = work;
            }
            if (!from) continue;
            for (bool rising : {true, false}) {
                if (run.count(rising)) continue;
                for (const auto& side : from->sides) {
                    auto spec = jobs.extra(corner, cell, "capacitance",
                                           input + (rising ? " rise" : " fall") + " capacitance " + side.when(),
                                           from->arc->pin);
                    spec["related_pin"] = input;
                    spec["pin"] = from->arc->pin;
                    spec["side"] = side.levels;
                    spec["rising"] = rising;
                    spec["slew"] = from->shipped.index_1[(from->shipped.index_1.size() - 1) / 2];
                    spec["load"] = from->shipped.index_2.front();
                    specs.push_back(spec);
                    std::string name = cell.name;
                    takers.push_back([name, input, rising](const nlohmann::json& output, ExtraRuns& extra) {
                        for (const char* figure : {"capacitance", "swing_capacitance"}) {
                            double& capacitance = extra.capacitance[{name, input, rising}][figure];
                            capacitance = std::max(capacitance, output.at(figure).get<double>());
                        }
                    });
                }
            }
        }
    }

    // Run them and fill the tables
    auto outputs = jobs.run({}, specs);
    for (size_t k = 0; k < specs.size(); ++k) takers[k](outputs[k], extra);
    return extra;
}

std::string recordDrivers(Jobs& jobs, const Plan& plan, const ShippedLibrary& shipped, const Corner& corner,
                          const std::vector<CellDescription>& cells, std::ostream& progress) {
    if (plan.driver.empty()) return "";
    auto found = std::find_if(cells.begin(), cells.end(), [&](const CellDescription& cell) { return cell.name == plan.driver; });
    if (found == cells.end()) throw std::runtime_error(plan.path + ": driver " + plan.driver + " is not among the cells");
    const CellDescription& driver = *found;
    if (driver.inputs().size() != 1 || driver.arcs.size() != 1)
        throw std::runtime_error(driver.source + ": a driver has one input and one arc");

    std::vector<nlohmann::json> specs;
    for (const auto& cell : cells) {
        for (const auto& pin : cell.inputs()) {
            for (bool rising : {true, false})
                specs.push_back(driverSpec(jobs, shipped, corner, cell, driver, pin, rising, jobs.ramp()));
        }
    }
    auto outputs = jobs.run({}, specs);

    DriverRecord record;
    record.corner = corner.name;
    record.driver = driver.name;
    int unreached = 0, rows = 0;
    for (size_t k = 0; k < specs.size(); k += 2) {
        RecordedPin pin;
        pin.cell = specs[k].at("cell").get<std::string>();
        pin.pin = specs[k].at("driven").get<std::string>();
        pin.load = specs[k].at("load").get<double>();
        pin.when = specs[k].at("when").get<std::string>();
        pin.rise = recordedEdge(outputs[k]);
        pin.fall = recordedEdge(outputs[k + 1]);
        for (const RecordedEdge* edge : {&pin.rise, &pin.fall}) {
            rows += static_cast<int>(edge->reached.size());
            unreached += static_cast<int>(std::count(edge->reached.begin(), edge->reached.end(), false));
        }
        record.pins.push_back(pin);
    }
    std::string path = driverRecordPath(jobs.build(), corner.name);
    writeDriverRecord(path, record);
    readDriverRecord(path);
    jobs.useDrivers(corner.name, path);
    progress << corner.name << ": driver record of " << record.pins.size() << " pins from " << driver.name << ", "
             << unreached << " of " << rows << " edges faster than the driver gives and scaled from its fastest; "
             << path << std::endl;
    return path;
}

void reportGrid(const ArcWork& work, std::ostream& progress) {
    const Refinement& refinement = *work.refinement;
    progress << work.label() << ": " << refinement.slews().size() << "x" << refinement.loads().size()
             << " grid, worst centre at " << refinement.worst().ratio << " of the target ("
             << refinement.worst().text << ")" << std::endl;
}

}  // namespace spare

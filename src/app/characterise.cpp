// Corner characterisation

#include "app/characterise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <memory>
#include <set>

#include "app/accuracy.h"
#include "app/refine.h"
#include "jobs/files.h"
#include "jobs/pool.h"
#include "liberty/function.h"
#include "liberty/reader.h"
#include "measure/table.h"
#include "spice/deck.h"

namespace fs = std::filesystem;

namespace spare {

namespace {

Matrix sized(size_t rows, size_t columns) { return Matrix(rows, std::vector<double>(columns, 0.0)); }

}  // namespace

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

}  // namespace spare

// Corner orchestration

namespace spare {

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

// One arc at one corner: its runs so far and the refinement that asks for more
struct ArcWork {
    const CellDescription* cell = nullptr;
    const Arc* arc = nullptr;
    const Corner* corner = nullptr;
    Grid shipped;
    std::vector<SideState> sides;  // side states that sensitise the arc, as the worker numbers them
    PointStore store;
    std::unique_ptr<Refinement> refinement;
    int outstanding = 0;  // jobs of the current step not yet in
    int jointRound = 0;   // refinement rounds of an anchor set

    std::string label() const { return corner->name + " " + cell->name + " " + arc->related_pin + "-" + arc->pin; }
};

// Job files of one process and temperature, and the pool that runs them
class Jobs {
public:
    Jobs(const Plan& plan, const ShippedLibrary& shipped, const CharacteriseOptions& options, std::string label,
         std::ostream& progress)
        : plan_(plan), options_(options), progress_(progress), label_(std::move(label)) {
        build_ = fs::absolute(options.build).string();
        root_ = fs::absolute(options.root).string();
        thresholds_ = shipped.thresholds();
        waveform_ = shipped.driverWaveform();
        pool_ = std::make_unique<Pool>(workerCommand(options.program), options.jobs, build_ + "/runs", progress);

        // Lookups between points are held to half the unseen-points bound, to leave room for another simulator setup
        AccuracyBounds bounds = readAccuracy(root_ + "/spec/accuracy.toml");
        target_ = {0.5 * bounds.unseenPoints.relative, 0.5 * bounds.unseenPoints.absolute};
    }

    const std::string& build() const { return build_; }
    const Bound& target() const { return target_; }
    int rounds() const { return 3; }

    nlohmann::json base(const Corner& corner, const CellDescription& cell, const std::string& kind,
                        const std::string& name, const std::string& pin) {
        std::string stem = build_ + "/jobs/" + corner.name + "/" + cell.name + "/" + safe(name) + "-" +
                           std::to_string(++count_);
        return {{"kind", kind},
                {"name", corner.name + " " + cell.name + " " + name},
                {"session", corner.process + " " + cell.name + " " + pin},
                {"kit", plan_.kit},
                {"library", plan_.library},
                {"cell_file", fs::absolute(cell.source).string()},
                {"corner", corner.name},
                {"cache", build_ + "/cache"},
                {"deck", root_ + "/decks/cell.sp"},
                {"output", stem + ".json"},
                {"job_file", stem + ".job.json"}};
    }

    nlohmann::json leakage(const Corner& corner, const CellDescription& cell) {
        std::string pin;
        for (const auto& candidate : cell.pins)
            if (candidate.direction == "output" && pin.empty()) pin = candidate.name;
        if (pin.empty()) throw std::runtime_error(cell.source + ": the cell has no output pin");
        auto spec = base(corner, cell, "leakage", "leakage", pin);
        spec["pin"] = pin;
        return spec;
    }

    nlohmann::json arc(const Corner& corner, const CellDescription& cell, const Arc& arc,
                       const std::vector<Place>& places, const std::vector<double>& loads) {
        char what[80];
        bool row = std::all_of(places.begin(), places.end(), [&](const Place& p) { return p.slew == places[0].slew; });
        bool column = std::all_of(places.begin(), places.end(), [&](const Place& p) { return p.load == places[0].load; });
        if (row) std::snprintf(what, sizeof what, " at %.4g ns", places[0].slew);
        else if (column) std::snprintf(what, sizeof what, " at %.4g pF", places[0].load);
        else what[0] = '\0';
        auto spec = base(corner, cell, "arc", arc.related_pin + "-" + arc.pin + what, arc.pin);
        spec["related_pin"] = arc.related_pin;
        spec["pin"] = arc.pin;
        for (const auto& place : places) spec["places"].push_back({{"slew", place.slew}, {"load", place.load}});
        spec["pilot_loads"] = {loads.front(), loads.back()};
        spec["thresholds"] = thresholds_;
        spec["waveform"] = waveform_;
        return spec;
    }

    // Specs of an arc's next step; a refinement that cannot go on is written down against the arc
    std::vector<nlohmann::json> step(ArcWork& work) {
        std::vector<nlohmann::json> specs;
        try {
            auto requests = work.refinement->advance(work.store);
            if (options_.wholeArcs && requests.size() > 1) {
                std::vector<Place> all;
                for (const auto& places : requests) all.insert(all.end(), places.begin(), places.end());
                requests = {all};
            }
            for (const auto& places : requests) {
                specs.push_back(arc(*work.corner, *work.cell, *work.arc, places, work.refinement->loads()));
                owners_[specs.back().at("job_file").get<std::string>()] = &work;
            }
        } catch (const std::exception& error) {
            failures_ += "\n  " + work.label() + ": " + error.what();
        }
        work.outstanding = static_cast<int>(specs.size());
        return specs;
    }

    // Runs the works' steps until each refinement is finished, with the other specs beside them, and
    // returns those specs' outputs. finished is told of each finished work and returns works to step
    // again. A failed job or refinement fails the whole once every other job is done; finished runs stay
    // cached.
    std::vector<nlohmann::json> run(const std::vector<ArcWork*>& works, const std::vector<nlohmann::json>& others,
                                    const std::function<std::vector<ArcWork*>(ArcWork&)>& finished = {}) {
        // Step each work, and the works its end starts again, until one asks for runs
        auto after = [&](ArcWork& work) {
            std::vector<nlohmann::json> more;
            std::vector<ArcWork*> next = {&work};
            while (!next.empty()) {
                ArcWork* current = next.back();
                next.pop_back();
                auto specsOf = step(*current);
                if (!specsOf.empty()) {
                    more.insert(more.end(), specsOf.begin(), specsOf.end());
                    continue;
                }
                if (!current->refinement->finished() || !finished) continue;
                try {
                    for (ArcWork* again : finished(*current)) next.push_back(again);
                } catch (const std::exception& error) {
                    failures_ += "\n  " + current->label() + ": " + error.what();
                }
            }
            return more;
        };
        std::vector<nlohmann::json> specs = others;
        std::vector<nlohmann::json> outputs(others.size());
        for (ArcWork* work : works) {
            auto more = after(*work);
            specs.insert(specs.end(), more.begin(), more.end());
        }

        std::vector<Job> pending;
        for (const auto& spec : specs) pending.push_back(writeJob(spec));
        std::string failed;
        auto follow = [&](std::size_t index, const JobResult& result) -> std::vector<Job> {
            if (result.status != 0) {
                failed += "\n  " + result.name + " (log " + result.log + ")";
                return {};
            }
            const nlohmann::json& spec = specs[index];
            nlohmann::json output;
            try {
                output = readJson(spec.at("output").get<std::string>());
                count(spec, output);
            } catch (const std::exception& error) {
                failed += "\n  " + result.name + ": " + error.what();
                return {};
            }
            if (index < others.size()) {
                outputs[index] = output;
                return {};
            }
            ArcWork& work = *owners_.at(spec.at("job_file").get<std::string>());
            try {
                std::vector<Place> asked;
                for (const auto& place : spec.at("places"))
                    asked.push_back({place.at("slew").get<double>(), place.at("load").get<double>()});
                storePoints(work.store, asked, output.at("points"));
            } catch (const std::exception& error) {
                failed += "\n  " + result.name + ": " + error.what();
                return {};
            }
            if (--work.outstanding > 0) return {};
            std::vector<Job> jobs;
            for (auto& more : after(work)) {
                jobs.push_back(writeJob(more));
                specs.push_back(std::move(more));
            }
            return jobs;
        };
        pool_->run(pending, follow);
        if (!failed.empty() || !failures_.empty()) {
            std::string text = label_ + ": jobs failed; finished runs stay cached:" + failed + failures_;
            failures_.clear();
            throw std::runtime_error(text);
        }
        return outputs;
    }

    // Distinct runs each corner's figures rest on, simulated now or earlier
    int runs(const std::string& corner) const {
        return runs_.count(corner) ? static_cast<int>(runs_.at(corner).size()) : 0;
    }

    // The pool's figures so far, one line in build/runs/stats.jsonl
    void record() {
        progress_ << label_ << ": " << pool_->stats().jobs << " jobs, " << simulated_ << " ngspice runs, " << cached_
                  << " taken from the cache, " << loads_ << " model loads" << std::endl;
        appendStats(build_ + "/runs/stats.jsonl", label_, pool_->stats(), loads_, simulated_, cached_);
    }

private:
    const Plan& plan_;
    const CharacteriseOptions& options_;
    std::ostream& progress_;
    std::string label_, build_, root_;
    nlohmann::json thresholds_, waveform_;
    Bound target_;
    std::unique_ptr<Pool> pool_;
    int count_ = 0, simulated_ = 0, cached_ = 0, loads_ = 0;
    std::map<std::string, ArcWork*> owners_;
    std::string failures_;
    std::map<std::string, std::set<std::string>> runs_;

    void count(const nlohmann::json& spec, const nlohmann::json& output) {
        simulated_ += output.at("runs").get<int>();
        cached_ += output.at("cached").get<int>();
        loads_ += output.at("loads").get<int>();
        for (const auto& key : output.at("keys")) runs_[spec.at("corner").get<std::string>()].insert(key.get<std::string>());
    }
};

// Table entries of one side state from the runs of a grid
struct StateTables {
    Matrix cellRise, cellFall, riseTransition, fallTransition, risePower, fallPower;
};

// DC leakage (W) of the input state after an edge of the arc
double settledPower(const ArcWork& work, std::size_t state, bool rising, const nlohmann::json& leakage) {
    std::map<std::string, bool> levels = work.sides.at(state).levels;
    levels[work.arc->related_pin] = rising;
    try {
        return leakageAt(leakage, levels);
    } catch (const MeasureError& error) {
        throw MeasureError(work.label() + ": " + error.what());
    }
}

StateTables stateTables(const ArcWork& work, std::size_t state, double voltage, const nlohmann::json& leakage) {
    const auto& slews = work.refinement->slews();
    const auto& loads = work.refinement->loads();
    Matrix empty = sized(slews.size(), loads.size());
    StateTables tables{empty, empty, empty, empty, empty, empty};
    for (bool rising : {true, false}) {
        double settled = settledPower(work, state, rising, leakage);
        for (std::size_t row = 0; row < slews.size(); ++row) {
            for (std::size_t column = 0; column < loads.size(); ++column) {
                const auto& figures = work.store.at(state, rising, slews[row], loads[column]);
                EdgeEntry entry = edgeEntry(figures, loads[column], voltage, settled);
                bool rise = figures.at("output_edge").get<std::string>() == "rise";
                (rise ? tables.cellRise : tables.cellFall)[row][column] = entry.delay;
                (rise ? tables.riseTransition : tables.fallTransition)[row][column] = entry.transition;
                (rise ? tables.risePower : tables.fallPower)[row][column] = entry.energy;
            }
        }
    }
    return tables;
}

// Tables of every cell at a corner, the slowest side state entry by entry, written to build/tables
std::vector<CellTables> writeTables(const Corner& corner, const std::vector<CellDescription>& cells,
                                    const std::vector<ArcWork*>& works,
                                    const std::map<std::string, nlohmann::json>& leakage, const std::string& build,
                                    int runs) {
    std::vector<CellTables> tables;
    for (const auto& cell : cells) {
        CellTables result;
        result.cell = cell.name;
        result.corner = corner.name;
        result.process = corner.process;
        result.voltage = corner.voltage;
        result.temperature = corner.temperature;
        std::map<std::string, PinFigures> pins;
        for (const ArcWork* work : works) {
            if (work->cell != &cell) continue;
            ArcTables arc;
            arc.related_pin = work->arc->related_pin;
            arc.pin = work->arc->pin;
            arc.timing_sense = work->arc->timing_sense;
            arc.timing_type = work->arc->timing_type;
            arc.index_1 = work->refinement->slews();
            arc.index_2 = work->refinement->loads();
            std::vector<StateTables> perState;
            for (std::size_t state = 0; state < work->store.states(); ++state)
                perState.push_back(stateTables(*work, state, corner.voltage, leakage.at(cell.name)));
            auto slowestOf = [&](Matrix StateTables::*table) {
                std::vector<Matrix> matrices;
                for (const auto& state : perState) matrices.push_back(state.*table);
                return slowest(matrices);
            };
            arc.cell_rise = slowestOf(&StateTables::cellRise);
            arc.cell_fall = slowestOf(&StateTables::cellFall);
            arc.rise_transition = slowestOf(&StateTables::riseTransition);
            arc.fall_transition = slowestOf(&StateTables::fallTransition);
            arc.rise_power = slowestOf(&StateTables::risePower);
            arc.fall_power = slowestOf(&StateTables::fallPower);
            result.arcs.push_back(arc);

            // Input capacitance at the shipped axis's middle slew and the lightest load: the greatest over
            // the pin's arcs, side states and edges
            PinFigures& pin = pins[arc.related_pin];
            pin.name = arc.related_pin;
            double slew = work->shipped.index_1[(work->shipped.index_1.size() - 1) / 2];
            for (std::size_t state = 0; state < work->store.states(); ++state) {
                for (bool rising : {true, false}) {
                    double capacitance =
                        inputCapacitance(work->store.at(state, rising, slew, arc.index_2.front()), corner.voltage);
                    double& value = rising ? pin.rise_capacitance : pin.fall_capacitance;
                    value = std::max(value, capacitance);
                }
            }
        }
        for (const auto& input : cell.inputs()) {
            if (!pins.count(input)) throw std::runtime_error(cell.name + " " + input + ": no arc measures its capacitance");
            result.pins.push_back(pins.at(input));
        }
        for (const auto& state : leakage.at(cell.name).at("leakage"))
            result.leakage.push_back({state.at("when").get<std::string>(), state.at("power").get<double>()});
        writeCellTables(build + "/tables/" + corner.name + "/" + cell.name + ".json", result);
        tables.push_back(result);
    }
    writeText(build + "/tables/" + corner.name + "/runs.json", nlohmann::json{{"distinct_runs", runs}}.dump(1));
    return tables;
}

ShippedLibrary shippedFor(const Kit& kit, const Corner& corner, const std::vector<CellDescription>& cells,
                          std::ostream& progress) {
    std::string shippedPath = nearestShippedLiberty(kit, corner);
    std::vector<std::string> names;
    for (const auto& cell : cells) names.push_back(cell.name);
    progress << corner.name << ": grids, thresholds and driver waveform from " << shippedPath << std::endl;
    return ShippedLibrary::read(shippedPath, names);
}

std::vector<SideState> sidesOf(const CellDescription& cell, const Arc& arc) {
    return sensitisingStates(Function::parse(cell.pin(arc.pin).function), arc.related_pin, cell.inputs());
}

// Every arc of the cells at a corner, filling its shipped grid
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
            work->sides = sidesOf(cell, arc);
            work->store = PointStore(work->sides.size());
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

// Greatest output transition over the grid points of the works, ns
double greatestTransition(const std::vector<ArcWork*>& works) {
    double greatest = 0;
    for (const ArcWork* work : works) {
        for (double slew : work->refinement->slews())
            for (double load : work->refinement->loads())
                for (std::size_t state = 0; state < work->store.states(); ++state)
                    for (bool rising : {true, false})
                        greatest = std::max(greatest,
                                            work->store.at(state, rising, slew, load).at("transition").get<double>() * 1e9);
    }
    return greatest;
}

// Fill slews past the shipped axis until every output transition at the works' corner lies inside it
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

void reportGrid(const ArcWork& work, std::ostream& progress) {
    const Refinement& refinement = *work.refinement;
    progress << work.label() << ": " << refinement.slews().size() << "x" << refinement.loads().size()
             << " grid, worst centre at " << refinement.worst().ratio << " of the target ("
             << refinement.worst().text << ")" << std::endl;
}

}  // namespace

std::vector<CellTables> characteriseCorner(const Plan& plan, const Kit& kit, const Corner& corner,
                                           const std::vector<CellDescription>& cells,
                                           const CharacteriseOptions& options, std::ostream& progress) {
    ShippedLibrary shipped = shippedFor(kit, corner, cells, progress);
    Jobs jobs(plan, shipped, options, corner.name, progress);

    // The shipped grids and the leakage states
    auto owned = shippedWorks(shipped, cells, corner, jobs);
    auto works = pointers(owned);
    std::vector<nlohmann::json> others;
    for (const auto& cell : cells) others.push_back(jobs.leakage(corner, cell));
    auto outputs = jobs.run(works, others);
    std::map<std::string, nlohmann::json> leakage;
    for (size_t k = 0; k < cells.size(); ++k) leakage[cells[k].name] = outputs[k];

    // Slews past the shipped axis, then each arc's refinement on the whole grid
    appendSlews(jobs, works, corner.name, progress);
    for (ArcWork* work : works)
        work->refinement = std::make_unique<Refinement>(work->refinement->slews(), work->shipped.index_2, jobs.target(),
                                                        jobs.rounds(), Refinement::Mode::Refine);
    jobs.run(works, {});
    for (const ArcWork* work : works) reportGrid(*work, progress);
    jobs.record();
    return writeTables(corner, cells, works, leakage, jobs.build(), jobs.runs(corner.name));
}

DirectPoints runDirectPoints(const Plan& plan, const Kit& kit, const Corner& corner,
                             const std::vector<CellDescription>& cells, const std::vector<PointRequest>& requests,
                             const CharacteriseOptions& options, std::ostream& progress) {
    ShippedLibrary shipped = shippedFor(kit, corner, cells, progress);
    Jobs jobs(plan, shipped, options, corner.name + " points", progress);

    // One fill of each request's places, pilots at its table's lightest and heaviest loads
    std::vector<std::unique_ptr<ArcWork>> owned;
    std::vector<std::vector<Place>> placesOf;
    for (const auto& request : requests) {
        auto work = std::make_unique<ArcWork>();
        work->cell = request.cell;
        work->arc = request.arc;
        work->corner = &corner;
        work->sides = sidesOf(*request.cell, *request.arc);
        work->store = PointStore(work->sides.size());
        if (request.loads.size() < 2) throw std::runtime_error(work->label() + ": the table needs two loads");
        std::vector<Place> places;
        for (const auto& [slew, load] : request.points) places.push_back({slew, load});
        placesOf.push_back(places);
        owned.push_back(std::move(work));
    }
    std::vector<nlohmann::json> others;
    for (size_t i = 0; i < requests.size(); ++i)
        others.push_back(jobs.arc(corner, *requests[i].cell, *requests[i].arc, placesOf[i], requests[i].loads));
    for (const auto& cell : cells) others.push_back(jobs.leakage(corner, cell));
    auto outputs = jobs.run({}, others);
    jobs.record();

    // The slowest side state of each table at each point
    DirectPoints result;
    for (size_t i = 0; i < requests.size(); ++i) {
        ArcWork& work = *owned[i];
        storePoints(work.store, placesOf[i], outputs[i].at("points"));
        nlohmann::json points = nlohmann::json::array();
        for (const auto& place : placesOf[i]) {
            std::map<std::string, double> tables = {
                {"cell_rise", 0}, {"cell_fall", 0}, {"rise_transition", 0}, {"fall_transition", 0}};
            for (size_t state = 0; state < work.store.states(); ++state) {
                for (bool rising : {true, false}) {
                    const auto& figures = work.store.at(state, rising, place.slew, place.load);
                    bool rise = figures.at("output_edge").get<std::string>() == "rise";
                    double& delay = tables[rise ? "cell_rise" : "cell_fall"];
                    double& transition = tables[rise ? "rise_transition" : "fall_transition"];
                    delay = std::max(delay, figures.at("delay").get<double>() * 1e9);
                    transition = std::max(transition, figures.at("transition").get<double>() * 1e9);
                }
            }
            nlohmann::json entry = {{"slew", place.slew}, {"load", place.load}};
            for (const auto& [table, value] : tables) {
                if (!(value > 0)) throw MeasureError(work.label() + ": no " + table + " was measured");
                entry[table] = value;
            }
            points.push_back(entry);
        }
        result.arcs.push_back({{"related_pin", requests[i].arc->related_pin},
                               {"pin", requests[i].arc->pin},
                               {"points", points}});
    }
    for (size_t k = 0; k < cells.size(); ++k) result.leakage[cells[k].name] = outputs[requests.size() + k];
    result.runs = jobs.runs(corner.name);
    return result;
}

std::vector<std::vector<CellTables>> characteriseAnchors(const Plan& plan, const Kit& kit,
                                                         const std::vector<Corner>& anchors,
                                                         const std::vector<CellDescription>& cells,
                                                         const CharacteriseOptions& options, std::ostream& progress) {
    if (anchors.empty()) throw std::runtime_error("an anchor set needs one corner at least");
    size_t lowestIndex = 0;
    for (size_t a = 1; a < anchors.size(); ++a)
        if (anchors[a].voltage < anchors[lowestIndex].voltage) lowestIndex = a;
    const Corner& lowest = anchors[lowestIndex];
    std::string label = lowest.process + " " + deckNumber(lowest.temperature) + " C anchors";
    for (const auto& anchor : anchors) {
        if (anchor.process != lowest.process || std::fabs(anchor.temperature - lowest.temperature) > 1e-9)
            throw std::runtime_error(label + ": " + anchor.name + " is of another process or temperature");
        if (nearestShippedLiberty(kit, anchor) != nearestShippedLiberty(kit, lowest))
            throw std::runtime_error(label + ": " + anchor.name + " and " + lowest.name + " take their grids from "
                                     "different shipped libraries");
    }
    ShippedLibrary shipped = shippedFor(kit, lowest, cells, progress);
    Jobs jobs(plan, shipped, options, label, progress);

    // Shipped grids at the lowest anchor, and the leakage states of every anchor
    std::vector<std::vector<std::unique_ptr<ArcWork>>> owned(anchors.size());
    owned[lowestIndex] = shippedWorks(shipped, cells, lowest, jobs);
    std::vector<nlohmann::json> others;
    for (const auto& anchor : anchors) {
        for (const auto& cell : cells) others.push_back(jobs.leakage(anchor, cell));
    }
    auto outputs = jobs.run(pointers(owned[lowestIndex]), others);
    std::map<std::string, std::map<std::string, nlohmann::json>> leakage;
    size_t next = 0;
    for (const auto& anchor : anchors) {
        for (const auto& cell : cells) leakage[anchor.name][cell.name] = outputs[next++];
    }

    // Append slews for the lowest anchor, which is the slowest
    appendSlews(jobs, pointers(owned[lowestIndex]), label, progress);

    // Every anchor of an arc on one grid: each proposes points, and the union joins every anchor's grid
    size_t arcs = owned[lowestIndex].size();
    for (size_t a = 0; a < anchors.size(); ++a) {
        if (a == lowestIndex) continue;
        for (const auto& work : owned[lowestIndex]) {
            auto copy = std::make_unique<ArcWork>();
            copy->cell = work->cell;
            copy->arc = work->arc;
            copy->corner = &anchors[a];
            copy->shipped = work->shipped;
            copy->sides = work->sides;
            copy->store = PointStore(work->sides.size());
            owned[a].push_back(std::move(copy));
        }
    }
    std::map<const Arc*, std::vector<ArcWork*>> byArc;
    std::vector<ArcWork*> works;
    for (size_t i = 0; i < arcs; ++i) {
        const ArcWork& lowestWork = *owned[lowestIndex][i];
        std::vector<double> slews = lowestWork.refinement->slews(), loads = lowestWork.shipped.index_2;
        for (size_t a = 0; a < anchors.size(); ++a) {
            ArcWork* work = owned[a][i].get();
            work->refinement = std::make_unique<Refinement>(slews, loads, jobs.target(), jobs.rounds(),
                                                            Refinement::Mode::Propose);
            byArc[work->arc].push_back(work);
            works.push_back(work);
        }
    }
    auto joined = [&](ArcWork& finished) -> std::vector<ArcWork*> {
        auto& set = byArc.at(finished.arc);
        for (ArcWork* work : set)
            if (!work->refinement->finished() || work->outstanding > 0) return {};
        std::vector<std::vector<double>> slews, loads;
        for (ArcWork* work : set) {
            slews.push_back(work->refinement->proposedSlews());
            loads.push_back(work->refinement->proposedLoads());
        }
        const Refinement& current = *set.front()->refinement;
        std::vector<double> newSlews = joinProposals(current.slews(), slews);
        std::vector<double> newLoads = joinProposals(current.loads(), loads);
        bool added = newSlews.size() > current.slews().size() || newLoads.size() > current.loads().size();
        progress << label << " " << finished.cell->name << " " << finished.arc->related_pin << "-" << finished.arc->pin
                 << ": refinement round " << set.front()->jointRound
                 << (added ? ", points added" : ", every lookup holds") << std::endl;
        if (!added) return {};
        if (set.front()->jointRound == jobs.rounds()) {
            std::string worst;
            for (ArcWork* work : set) worst += "\n  " + work->label() + ": " + work->refinement->worst().text;
            throw MeasureError("lookup between points still misses after " + std::to_string(jobs.rounds()) +
                               " rounds of added points:" + worst);
        }
        std::set<double> insertedSlews, insertedLoads;
        for (double slew : newSlews)
            if (!std::binary_search(current.slews().begin(), current.slews().end(), slew)) insertedSlews.insert(slew);
        for (double load : newLoads)
            if (!std::binary_search(current.loads().begin(), current.loads().end(), load)) insertedLoads.insert(load);
        for (ArcWork* work : set) {
            work->refinement = std::make_unique<Refinement>(newSlews, newLoads, jobs.target(), jobs.rounds(),
                                                            Refinement::Mode::Propose, insertedSlews, insertedLoads);
            ++work->jointRound;
        }
        return set;
    };
    jobs.run(works, {}, joined);
    for (const ArcWork* work : works) reportGrid(*work, progress);
    jobs.record();

    std::vector<std::vector<CellTables>> tables;
    for (size_t a = 0; a < anchors.size(); ++a)
        tables.push_back(writeTables(anchors[a], cells, pointers(owned[a]), leakage.at(anchors[a].name), jobs.build(),
                                     jobs.runs(anchors[a].name)));
    return tables;
}

}  // namespace spare

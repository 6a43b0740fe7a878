// Direct corners and direct points

#include "characterise/corner.h"

#include <optional>

#include "characterise/corner_work.h"
#include "characterise/driver.h"
#include "characterise/latch.h"
#include "plan/cell_file.h"

namespace spare {

std::vector<CellTables> characteriseCorner(const Plan& plan, const Kit& kit, const Corner& corner,
                                           const std::vector<CellDescription>& cells,
                                           const CharacteriseOptions& options, std::ostream& progress) {
    ShippedLibrary shipped = shippedFor(kit, corner, cells, progress);
    Jobs jobs(plan, shipped, options, corner.name, progress);
    recordDrivers(jobs, plan, shipped, corner, cells, progress);

    // The shipped grids, the latch's tables on theirs, and the leakage states
    auto owned = shippedWorks(shipped, cells, corner, jobs);
    auto works = pointers(owned);
    auto latchOwned = latchWorks(shipped, cells, corner, jobs, Refinement::Mode::Fill);
    auto latch = pointers(latchOwned);
    std::vector<nlohmann::json> others;
    for (const auto& cell : cells) {
        auto specs = jobs.leakage(corner, cell);
        others.insert(others.end(), specs.begin(), specs.end());
    }
    std::vector<ArcWork*> first = works;
    first.insert(first.end(), latch.begin(), latch.end());
    auto outputs = jobs.run(first, others);
    std::map<std::string, nlohmann::json> leakage = mergeLeakage(corner, cells, others, outputs);

    // Slews past the shipped axis, then each arc's refinement on the whole grid
    appendSlews(jobs, works, corner.name, progress);
    for (ArcWork* work : works)
        work->refinement = std::make_unique<Refinement>(work->refinement->slews(), work->shipped.index_2, jobs.target(),
                                                        jobs.rounds(), Refinement::Mode::Refine);
    jobs.run(works, {});
    for (const ArcWork* work : first) reportGrid(*work, progress);
    ExtraRuns extra = extraRuns(jobs, corner, cells, works);
    jobs.record();
    return writeTables(corner, cells, first, leakage, extra, jobs, jobs.runs(corner.name), progress);
}

DirectPoints runDirectPoints(const Plan& plan, const Kit& kit, const Corner& corner,
                             const std::vector<CellDescription>& cells, const std::vector<PointRequest>& requests,
                             const CharacteriseOptions& options, std::ostream& progress,
                             const std::vector<ConstraintRequest>& constraints,
                             const std::vector<PulseRequest>& pulses) {
    ShippedLibrary shipped = shippedFor(kit, corner, cells, progress);
    Jobs jobs(plan, shipped, options, corner.name + " points", progress);

    // A scaled corner's edges are its own record, scaled from the anchors' like its tables
    if (!plan.driver.empty()) {
        std::string path = driverRecordPath(jobs.build(), corner.name);
        readDriverRecord(path);
        jobs.useDrivers(corner.name, path);
    }

    // One fill of each request's places, pilots at its table's lightest and heaviest loads
    std::vector<std::unique_ptr<ArcWork>> owned;
    std::vector<std::vector<Place>> placesOf;
    std::vector<nlohmann::json> specs;
    std::vector<size_t> ownerOf;
    for (const auto& request : requests) {
        auto work = std::make_unique<ArcWork>();
        work->cell = request.cell;
        work->arc = request.arc;
        work->corner = &corner;
        ArcStates states = arcStates(*request.cell, *request.arc);
        work->sides = states.sides;
        work->stored = states.stored;
        work->store = PointStore(states.sides.size(), states.edges);
        if (request.loads.size() < 2) throw std::runtime_error(work->label() + ": the table needs two loads");
        std::vector<Place> places;
        for (const auto& [slew, load] : request.points) places.push_back({slew, load});
        for (auto& spec : jobs.arcSpecs(*work, places, request.loads)) {
            specs.push_back(std::move(spec));
            ownerOf.push_back(owned.size());
        }
        placesOf.push_back(places);
        owned.push_back(std::move(work));
    }
    size_t arcJobs = specs.size();

    // Constraint and pulse bisections, one job a point
    for (const auto& request : constraints) {
        for (const auto& [related, constrained] : request.points)
            specs.push_back(jobs.constraint(corner, *request.cell, *request.constraint, request.rising, related,
                                            constrained, request.load));
    }
    for (const auto& request : pulses) {
        if (!request.cell->latch) throw std::runtime_error(request.cell->name + ": a pulse width needs a latch");
        for (double slew : request.slews)
            for (bool data : {false, true})
                specs.push_back(jobs.pulse(corner, *request.cell, request.pin, slew, request.load, data));
    }
    size_t checkJobs = specs.size();
    for (const auto& cell : cells) {
        auto leakageSpecs = jobs.leakage(corner, cell);
        specs.insert(specs.end(), leakageSpecs.begin(), leakageSpecs.end());
    }
    auto outputs = jobs.run({}, specs);
    jobs.record();

    // Each job's points into its arc's store
    for (size_t k = 0; k < arcJobs; ++k) {
        std::optional<std::size_t> onlyState;
        if (specs[k].contains("state")) onlyState = specs[k].at("state").get<std::size_t>();
        storePoints(owned[ownerOf[k]]->store, placesOf[ownerOf[k]], outputs[k].at("points"), onlyState);
    }

    // The slowest side state of each table at each point
    DirectPoints result;
    for (size_t i = 0; i < requests.size(); ++i) {
        ArcWork& work = *owned[i];
        nlohmann::json points = nlohmann::json::array();
        for (const auto& place : placesOf[i]) {
            std::map<std::string, double> tables = {
                {"cell_rise", 0}, {"cell_fall", 0}, {"rise_transition", 0}, {"fall_transition", 0}};
            for (size_t state = 0; state < work.store.states(); ++state) {
                for (bool rising : work.store.edges()) {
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

    // Bisected values in the order they were asked for
    size_t next = arcJobs;
    for (const auto& request : constraints) {
        result.constraints.emplace_back();
        for (size_t p = 0; p < request.points.size(); ++p)
            result.constraints.back().push_back(outputs[next++].at("value").get<double>());
    }
    for (const auto& request : pulses) {
        result.pulses.emplace_back();
        for (size_t p = 0; p < request.slews.size(); ++p) {
            const nlohmann::json& low = outputs[next++];
            const nlohmann::json& high = outputs[next++];
            result.pulses.back().push_back(widerPulse(low, high));
        }
    }
    std::vector<nlohmann::json> leakageSpecs(specs.begin() + checkJobs, specs.end());
    std::vector<nlohmann::json> leakageOutputs(outputs.begin() + checkJobs, outputs.end());
    result.leakage = mergeLeakage(corner, cells, leakageSpecs, leakageOutputs);
    result.runs = jobs.runs(corner.name);
    return result;
}

}  // namespace spare

// Anchor sets

#include "characterise/corner.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "characterise/bench.h"
#include "characterise/corner_work.h"
#include "measure/table.h"
#include "model/arc_factor.h"
#include "spice/deck.h"

namespace spare {

AnchorReach anchorReach(const Plan& plan, const std::vector<Corner>& anchors, const std::vector<CellDescription>& cells,
                        const std::string& build) {
    AnchorReach reach;
    DeviceModels models(build, anchors.front().process);
    auto inSet = [&](const std::string& name) {
        return std::any_of(anchors.begin(), anchors.end(), [&](const Corner& anchor) { return anchor.name == name; });
    };
    for (const auto& scaled : plan.corners) {
        if (scaled.role != "scaled" || scaled.anchors.size() != 2) continue;
        if (!inSet(scaled.anchors[0]) || !inSet(scaled.anchors[1])) continue;
        const Corner& low = plan.corner(scaled.anchors[0]);
        const Corner& high = plan.corner(scaled.anchors[1]);
        reach.lower.insert(low.name);
        reach.upper.insert(high.name);
        for (const auto& cell : cells) {
            for (const auto& arc : cell.arcs) {
                for (bool rising : {true, false}) {
                    double target = arcFactor(models, arc, rising, scaled.temperature, scaled.voltage);
                    reach.above = std::max(reach.above, arcFactor(models, arc, rising, low.temperature, low.voltage) / target);
                    reach.below = std::min(reach.below, arcFactor(models, arc, rising, high.temperature, high.voltage) / target);
                }
            }
        }
    }
    return reach;
}

namespace {

// A table at an anchor keeps the set's grid and gains the rows its scaled corners look up: above the grid
// at a lower anchor, below it at an upper one, along both transitions of a constraint and along the slews of
// the others, because loads are not rescaled. Those rows are refined at this anchor alone.
void extendForScaling(ArcWork& work, const AnchorReach& reach, const Jobs& jobs) {
    work.setSlews = work.refinement->slews();
    work.setLoads = work.refinement->loads();
    int limit = BenchSettings().anchorRows;
    double above = reach.lower.count(work.corner->name) ? reach.above : 1;
    double below = reach.upper.count(work.corner->name) ? reach.below : 1;
    auto extend = [&](const std::vector<double>& axis) {
        std::vector<double> result = indicesBelow(axis, below, limit);
        result.insert(result.end(), axis.begin(), axis.end());
        std::vector<double> more = indicesAbove(axis, above, limit);
        result.insert(result.end(), more.begin(), more.end());
        return result;
    };
    std::vector<double> slews = extend(work.setSlews);
    std::vector<double> loads = work.kind == ArcWork::Kind::Constraint ? extend(work.setLoads) : work.setLoads;
    work.refinement = std::make_unique<Refinement>(slews, loads, jobs.target(), jobs.rounds(work), Refinement::Mode::Refine,
                                                   std::set<double>{}, std::set<double>{}, figuresOf(work));
}

}  // namespace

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
    for (const auto& anchor : anchors) recordDrivers(jobs, plan, shipped, anchor, cells, progress);

    // Shipped grids at the lowest anchor, and the leakage states of every anchor
    std::vector<std::vector<std::unique_ptr<ArcWork>>> owned(anchors.size());
    owned[lowestIndex] = shippedWorks(shipped, cells, lowest, jobs);
    std::vector<nlohmann::json> others;
    for (const auto& anchor : anchors) {
        for (const auto& cell : cells) {
            auto specs = jobs.leakage(anchor, cell);
            others.insert(others.end(), specs.begin(), specs.end());
        }
    }
    auto outputs = jobs.run(pointers(owned[lowestIndex]), others);
    std::map<std::string, std::map<std::string, nlohmann::json>> leakage;
    for (const auto& anchor : anchors) leakage[anchor.name] = mergeLeakage(anchor, cells, others, outputs);

    // Append slews for the lowest anchor, which is the slowest
    appendSlews(jobs, pointers(owned[lowestIndex]), label, progress);

    // Every anchor of an arc on one grid, and of each latch table on one grid: each proposes points, and
    // the union joins every anchor's grid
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
            copy->stored = work->stored;
            copy->store = PointStore(work->sides.size(), work->store.edges());
            owned[a].push_back(std::move(copy));
        }
    }
    std::map<std::string, std::vector<ArcWork*>> byTable;
    std::vector<ArcWork*> works;
    for (size_t i = 0; i < arcs; ++i) {
        const ArcWork& lowestWork = *owned[lowestIndex][i];
        std::vector<double> slews = lowestWork.refinement->slews(), loads = lowestWork.shipped.index_2;
        for (size_t a = 0; a < anchors.size(); ++a) {
            ArcWork* work = owned[a][i].get();
            work->refinement = std::make_unique<Refinement>(slews, loads, jobs.target(), jobs.rounds(),
                                                            Refinement::Mode::Propose);
            byTable[work->key()].push_back(work);
            works.push_back(work);
        }
    }
    for (size_t a = 0; a < anchors.size(); ++a) {
        for (auto& work : latchWorks(shipped, cells, anchors[a], jobs, Refinement::Mode::Propose)) {
            byTable[work->key()].push_back(work.get());
            works.push_back(work.get());
            owned[a].push_back(std::move(work));
        }
    }
    auto joined = [&](ArcWork& finished) -> std::vector<ArcWork*> {
        auto& set = byTable.at(finished.key());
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
        progress << label << " " << finished.key() << ": refinement round " << set.front()->jointRound
                 << (added ? ", points added" : ", every lookup holds") << std::endl;
        if (!added) return {};
        int rounds = jobs.rounds(*set.front());
        if (set.front()->jointRound == rounds) {
            std::string worst;
            for (ArcWork* work : set) worst += "\n  " + work->label() + ": " + work->refinement->worst().text;
            throw JointMiss("lookup between points still misses after " + std::to_string(rounds) +
                                " rounds of added points:" + worst,
                            set);
        }
        std::set<double> insertedSlews, insertedLoads;
        for (double slew : newSlews)
            if (!std::binary_search(current.slews().begin(), current.slews().end(), slew)) insertedSlews.insert(slew);
        for (double load : newLoads)
            if (!std::binary_search(current.loads().begin(), current.loads().end(), load)) insertedLoads.insert(load);
        for (ArcWork* work : set) {
            work->refinement = std::make_unique<Refinement>(newSlews, newLoads, jobs.target(), rounds,
                                                            Refinement::Mode::Propose, insertedSlews, insertedLoads,
                                                            figuresOf(*work));
            ++work->jointRound;
        }
        return set;
    };
    jobs.run(works, {}, joined);

    // Rows past the set's grid for the scaled corners' lookups, once, from the device models
    AnchorReach reach = anchorReach(plan, anchors, cells, options.build);
    for (ArcWork* work : works) extendForScaling(*work, reach, jobs);
    char text[160];
    std::snprintf(text, sizeof text, "g_arc(anchor)/g_arc(scaled) reaches %.4g above and %.4g below", reach.above,
                  reach.below);
    progress << label << ": " << text << "; rows added past the set's grid" << std::endl;
    jobs.run(works, {});
    for (const ArcWork* work : works) reportGrid(*work, progress);

    std::vector<ExtraRuns> extras;
    for (size_t a = 0; a < anchors.size(); ++a) extras.push_back(extraRuns(jobs, anchors[a], cells, pointers(owned[a])));
    jobs.record();
    std::vector<std::vector<CellTables>> tables;
    for (size_t a = 0; a < anchors.size(); ++a)
        tables.push_back(writeTables(anchors[a], cells, pointers(owned[a]), leakage.at(anchors[a].name), extras[a], jobs,
                                     jobs.runs(anchors[a].name), progress));
    return tables;
}

}  // namespace spare

// Grid refinement of one arc
#pragma once

#include <cstddef>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include <nlohmann/json.hpp>

#include "plan/accuracy.h"

namespace spare {

// Figures of the runs of one arc at one corner, by side state, input edge, slew (ns) and load (pF)
class PointStore {
public:
    explicit PointStore(std::size_t states = 0, std::vector<bool> edges = {true, false})
        : states_(states), edges_(std::move(edges)) {}

    std::size_t states() const { return states_; }
    const std::vector<bool>& edges() const { return edges_; }  // input edges run: rising, falling
    void put(std::size_t state, bool rising, double slew, double load, const nlohmann::json& figures);

    // Every state and edge run of the point is in
    bool has(double slew, double load) const;
    bool has(std::size_t state, double slew, double load) const;  // every edge of one state
    bool has(std::size_t state, bool rising, double slew, double load) const;

    // Throws MeasureError naming the point when it is not in
    const nlohmann::json& at(std::size_t state, bool rising, double slew, double load) const;

private:
    std::size_t states_;
    std::vector<bool> edges_;
    std::map<std::tuple<std::size_t, bool, double, double>, nlohmann::json> figures_;
};

struct Place {
    double slew = 0;  // ns
    double load = 0;  // pF
};

// The bilinear lookup of a figure (s) of one state and edge at (slew, load) from the nearest points of the axes
// around it that the store holds, or nothing where no such cell is in
std::optional<double> storedLookup(const PointStore& store, std::size_t state, bool rising,
                                   const std::vector<double>& slews, const std::vector<double>& loads, double slew,
                                   double load, const std::string& figure);

// Puts a job's points (each with slew, load, state, rising and figures) into the store; throws
// MeasureError when an entry is garbled or an asked place lacks a state or edge, so that a step
// never asks for the same points again
void storePoints(PointStore& store, const std::vector<Place>& asked, const nlohmann::json& points,
                 std::optional<std::size_t> onlyState = std::nullopt);

// Miss of a lookup against the simulated value, as a multiple of the bound; the first of equal misses stays
struct Miss {
    double ratio = 0;
    std::string text;

    void take(double lookup, double simulated, const Bound& bound, const std::string& what);
};

// A cell's midpoint along one axis, rounded as every added index is (indexValue)
double midpoint(double low, double high);

// The figures a timing table's refinement judges, in s
inline const std::vector<std::string> timingFigures = {"delay", "transition"};

// Worst miss over side states, edges and the named figures of the bilinear lookup at (slew, load) inside
// the grid cell of the given corners; figures are in s. A cell whose two loads are equal is a one-axis
// table's interval, looked up linearly in slew.
Miss lookupMiss(const PointStore& store, double slew, double load, double lowSlew, double highSlew, double lowLoad,
                double highLoad, const Bound& bound, const std::vector<std::string>& figures = timingFigures);

// The refinement of one arc's grid, as steps of point requests. Each step asks only for points that
// are not in the store, and the next step is decided only once every point of the one before is in:
// the grid's points, then each cell's centre, then the edge midpoints of the cells whose centre misses,
// then the decision. A cell whose centre misses is split along the axis whose edge midpoints miss by
// more than half the target, and along both when neither does. An inserted slew is one row request
// over every load, and an inserted load one request over every other slew. In propose mode the first
// decision ends the refinement and its points are returned as proposals; in fill mode the grid's
// points end it. A grid of one load is a one-axis table, such as a pulse width: its cells are the slew
// intervals, and only slews are inserted. figures names what each run's lookup is judged on.
class Refinement {
public:
    enum class Mode { Fill, Propose, Refine };

    Refinement(std::vector<double> slews, std::vector<double> loads, const Bound& target, int rounds, Mode mode,
               std::set<double> insertedSlews = {}, std::set<double> insertedLoads = {},
               std::vector<std::string> figures = timingFigures);

    // The requests of the next step, each one job's points; empty once the refinement is finished.
    // Throws MeasureError when the lookup still misses after the last round.
    std::vector<std::vector<Place>> advance(const PointStore& store);

    bool finished() const { return phase_ == Phase::Finished; }
    int round() const { return round_; }
    const std::vector<double>& slews() const { return slews_; }
    const std::vector<double>& loads() const { return loads_; }
    const std::vector<double>& addedSlews() const { return addedSlews_; }
    const std::vector<double>& addedLoads() const { return addedLoads_; }
    const std::vector<double>& proposedSlews() const { return proposedSlews_; }
    const std::vector<double>& proposedLoads() const { return proposedLoads_; }
    const Miss& worst() const { return worst_; }  // of the centres at the last decision

private:
    enum class Phase { Fill, Centres, Edges, Finished };

    std::vector<double> slews_, loads_;
    Bound target_;
    std::vector<std::string> figures_;
    int rounds_;
    Mode mode_;
    std::set<double> insertedSlews_, insertedLoads_;
    Phase phase_ = Phase::Fill;
    int round_ = 0;
    std::vector<double> addedSlews_, addedLoads_, proposedSlews_, proposedLoads_;
    Miss worst_;
    std::vector<std::pair<std::size_t, std::size_t>> missed_;  // cells whose centre misses

    std::size_t loadCells() const { return loads_.size() == 1 ? 1 : loads_.size() - 1; }
    double highLoad(std::size_t column) const { return loads_[std::min(column + 1, loads_.size() - 1)]; }

    std::vector<std::vector<Place>> fill(const PointStore& store) const;
    std::vector<std::vector<Place>> centres(const PointStore& store) const;
    std::vector<std::vector<Place>> edges(const PointStore& store) const;
    void judgeCentres(const PointStore& store);
    void decide(const PointStore& store);
};

}  // namespace spare

// Grid refinement of one arc
#include "characterise/refine.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "measure/table.h"
#include "measure/waveform.h"

namespace spare {

void PointStore::put(std::size_t state, bool rising, double slew, double load, const nlohmann::json& figures) {
    if (state >= states_) throw MeasureError("side state " + std::to_string(state) + " of an arc with " +
                                             std::to_string(states_) + " states");
    if (std::find(edges_.begin(), edges_.end(), rising) == edges_.end())
        throw MeasureError(std::string("input ") + (rising ? "rise" : "fall") + " of an arc that runs the other edge only");
    figures_[{state, rising, slew, load}] = figures;
}

bool PointStore::has(double slew, double load) const {
    for (std::size_t state = 0; state < states_; ++state)
        for (bool rising : edges_)
            if (!figures_.count({state, rising, slew, load})) return false;
    return states_ > 0 && !edges_.empty();
}

bool PointStore::has(std::size_t state, double slew, double load) const {
    for (bool rising : edges_)
        if (!figures_.count({state, rising, slew, load})) return false;
    return state < states_ && !edges_.empty();
}

bool PointStore::has(std::size_t state, bool rising, double slew, double load) const {
    return figures_.count({state, rising, slew, load}) > 0;
}

const nlohmann::json& PointStore::at(std::size_t state, bool rising, double slew, double load) const {
    auto found = figures_.find({state, rising, slew, load});
    if (found == figures_.end()) {
        char text[200];
        std::snprintf(text, sizeof text, "no run of side state %zu, input %s, at %.7g ns and %.7g pF", state,
                      rising ? "rise" : "fall", slew, load);
        throw MeasureError(text);
    }
    return found->second;
}

std::optional<double> storedLookup(const PointStore& store, std::size_t state, bool rising,
                                   const std::vector<double>& slews, const std::vector<double>& loads, double slew,
                                   double load, const std::string& figure) {
    // The nearest few axis values on either side, nearest first
    auto sides = [](const std::vector<double>& axis, double x) {
        std::vector<double> below, above;
        for (auto value = axis.rbegin(); value != axis.rend() && below.size() < 3; ++value)
            if (*value <= x) below.push_back(*value);
        for (auto value = axis.begin(); value != axis.end() && above.size() < 3; ++value)
            if (*value >= x) above.push_back(*value);
        return std::make_pair(below, above);
    };
    auto [slewsBelow, slewsAbove] = sides(slews, slew);
    auto [loadsBelow, loadsAbove] = sides(loads, load);
    auto value = [&](double s, double l) { return store.at(state, rising, s, l).at(figure).get<double>(); };
    for (double lowSlew : slewsBelow) {
        for (double highSlew : slewsAbove) {
            for (double lowLoad : loadsBelow) {
                for (double highLoad : loadsAbove) {
                    bool whole = store.has(state, rising, lowSlew, lowLoad) && store.has(state, rising, lowSlew, highLoad) &&
                                 store.has(state, rising, highSlew, lowLoad) && store.has(state, rising, highSlew, highLoad);
                    if (!whole) continue;
                    double alongSlew = highSlew > lowSlew ? (slew - lowSlew) / (highSlew - lowSlew) : 0;
                    double alongLoad = highLoad > lowLoad ? (load - lowLoad) / (highLoad - lowLoad) : 0;
                    double low = value(lowSlew, lowLoad) + alongLoad * (value(lowSlew, highLoad) - value(lowSlew, lowLoad));
                    double high = value(highSlew, lowLoad) + alongLoad * (value(highSlew, highLoad) - value(highSlew, lowLoad));
                    return low + alongSlew * (high - low);
                }
            }
        }
    }
    return std::nullopt;
}

void storePoints(PointStore& store, const std::vector<Place>& asked, const nlohmann::json& points,
                 std::optional<std::size_t> onlyState) {
    if (!points.is_array()) throw MeasureError("the job's points are not a list");
    for (std::size_t i = 0; i < points.size(); ++i) {
        const auto& point = points[i];
        try {
            store.put(point.at("state").get<std::size_t>(), point.at("rising").get<bool>(),
                      point.at("slew").get<double>(), point.at("load").get<double>(), point.at("figures"));
        } catch (const nlohmann::json::exception& error) {
            throw MeasureError("point " + std::to_string(i) + " of the job is garbled: " + error.what());
        }
    }
    for (const auto& place : asked) {
        if (onlyState ? !store.has(*onlyState, place.slew, place.load) : !store.has(place.slew, place.load)) {
            char text[160];
            std::snprintf(text, sizeof text, "the job gave no run of some state or edge at %.7g ns and %.7g pF",
                          place.slew, place.load);
            throw MeasureError(text);
        }
    }
}

// A cell's midpoint rounded as a library prints an index, so that a centre or edge run is the very point that
// an inserted index asks for, and no point is run twice
double midpoint(double low, double high) { return indexValue(0.5 * (low + high)); }

void Miss::take(double lookup, double simulated, const Bound& bound, const std::string& what) {
    double value = std::fabs(lookup - simulated) * 1e9 / bound.allowed(simulated * 1e9);
    if (value <= ratio) return;
    ratio = value;
    char line[240];
    std::snprintf(line, sizeof line, "%s: lookup %.5g ns, ngspice %.5g ns", what.c_str(), lookup * 1e9,
                  simulated * 1e9);
    text = line;
}

Miss lookupMiss(const PointStore& store, double slew, double load, double lowSlew, double highSlew, double lowLoad,
                double highLoad, const Bound& bound, const std::vector<std::string>& figures) {
    Miss miss;
    bool oneAxis = lowLoad == highLoad;
    for (std::size_t state = 0; state < store.states(); ++state) {
        for (bool rising : store.edges()) {
            const auto& simulated = store.at(state, rising, slew, load);
            for (const auto& figure : figures) {
                Matrix corners(2, std::vector<double>(2));
                for (int i = 0; i < 2; ++i)
                    for (int j = 0; j < 2; ++j)
                        corners[i][j] = store.at(state, rising, i ? highSlew : lowSlew, j ? highLoad : lowLoad)
                                            .at(figure)
                                            .get<double>();
                double lookup = oneAxis ? bilinear({lowSlew, highSlew}, {lowLoad}, {{corners[0][0]}, {corners[1][0]}},
                                                   slew, load)
                                        : bilinear({lowSlew, highSlew}, {lowLoad, highLoad}, corners, slew, load);
                // A constraint's axes are both transitions, and its edge is the data pin's
                char what[160];
                if (figures == timingFigures)
                    std::snprintf(what, sizeof what, "%s of input %s at %.4g ns, %.4g pF", figure.c_str(),
                                  rising ? "rise" : "fall", slew, load);
                else
                    std::snprintf(what, sizeof what, "%s of data %s at %.4g ns, %.4g ns", figure.c_str(),
                                  rising ? "rise" : "fall", slew, load);
                miss.take(lookup, simulated.at(figure).get<double>(), bound, what);
            }
        }
    }
    return miss;
}

Refinement::Refinement(std::vector<double> slews, std::vector<double> loads, const Bound& target, int rounds,
                       Mode mode, std::set<double> insertedSlews, std::set<double> insertedLoads,
                       std::vector<std::string> figures)
    : slews_(std::move(slews)), loads_(std::move(loads)), target_(target), figures_(std::move(figures)),
      rounds_(rounds), mode_(mode), insertedSlews_(std::move(insertedSlews)),
      insertedLoads_(std::move(insertedLoads)) {
    if (slews_.size() < 2 || loads_.empty()) throw MeasureError("a grid needs two slews and a load");
    if (loads_.size() == 1 && !insertedLoads_.empty()) throw MeasureError("a one-axis table takes no inserted load");
    if (figures_.empty()) throw MeasureError("a refinement needs a figure to judge");
    if (!std::is_sorted(slews_.begin(), slews_.end()) || !std::is_sorted(loads_.begin(), loads_.end()))
        throw MeasureError("grid axes must ascend");
}

std::vector<std::vector<Place>> Refinement::fill(const PointStore& store) const {
    std::vector<std::vector<Place>> requests;

    // An inserted load over every slew that was there before it
    for (double load : insertedLoads_) {
        std::vector<Place> column;
        for (double slew : slews_)
            if (!insertedSlews_.count(slew) && !store.has(slew, load)) column.push_back({slew, load});
        if (!column.empty()) requests.push_back(column);
    }

    // Rows, each over every load it does not share with an inserted load's request
    for (double slew : slews_) {
        std::vector<Place> row;
        for (double load : loads_) {
            if (insertedLoads_.count(load) && !insertedSlews_.count(slew)) continue;
            if (!store.has(slew, load)) row.push_back({slew, load});
        }
        if (!row.empty()) requests.push_back(row);
    }
    return requests;
}

std::vector<std::vector<Place>> Refinement::centres(const PointStore& store) const {
    std::vector<std::vector<Place>> requests;
    for (std::size_t row = 0; row + 1 < slews_.size(); ++row) {
        double slew = midpoint(slews_[row], slews_[row + 1]);
        std::vector<Place> places;
        for (std::size_t column = 0; column < loadCells(); ++column) {
            double load = midpoint(loads_[column], highLoad(column));
            if (!store.has(slew, load)) places.push_back({slew, load});
        }
        if (!places.empty()) requests.push_back(places);
    }
    return requests;
}

std::vector<std::vector<Place>> Refinement::edges(const PointStore& store) const {
    std::map<double, std::set<double>> bySlew;
    for (const auto& [row, column] : missed_) {
        double lowSlew = slews_[row], highSlew = slews_[row + 1], lowLoad = loads_[column], highLoad = this->highLoad(column);
        double slew = midpoint(lowSlew, highSlew), load = midpoint(lowLoad, highLoad);
        for (const Place& place : {Place{slew, lowLoad}, Place{slew, highLoad}, Place{lowSlew, load}, Place{highSlew, load}})
            if (!store.has(place.slew, place.load)) bySlew[place.slew].insert(place.load);
    }
    std::vector<std::vector<Place>> requests;
    for (const auto& [slew, loads] : bySlew) {
        std::vector<Place> places;
        for (double load : loads) places.push_back({slew, load});
        requests.push_back(places);
    }
    return requests;
}

void Refinement::judgeCentres(const PointStore& store) {
    worst_ = Miss();
    missed_.clear();
    for (std::size_t row = 0; row + 1 < slews_.size(); ++row) {
        for (std::size_t column = 0; column < loadCells(); ++column) {
            double slew = midpoint(slews_[row], slews_[row + 1]), load = midpoint(loads_[column], highLoad(column));
            Miss centre = lookupMiss(store, slew, load, slews_[row], slews_[row + 1], loads_[column], highLoad(column),
                                     target_, figures_);
            if (centre.ratio > worst_.ratio) worst_ = centre;
            if (centre.ratio > 1) missed_.push_back({row, column});
        }
    }
}

void Refinement::decide(const PointStore& store) {
    std::set<std::size_t> rows, columns;
    for (const auto& [row, column] : missed_) {
        double lowSlew = slews_[row], highSlew = slews_[row + 1], lowLoad = loads_[column], highLoad = this->highLoad(column);
        double slew = midpoint(lowSlew, highSlew), load = midpoint(lowLoad, highLoad);
        auto miss = [&](double atSlew, double atLoad) {
            return lookupMiss(store, atSlew, atLoad, lowSlew, highSlew, lowLoad, highLoad, target_, figures_).ratio;
        };

        // A one-axis table splits its interval
        if (lowLoad == highLoad) {
            rows.insert(row);
            continue;
        }
        double alongSlew = std::max(miss(slew, lowLoad), miss(slew, highLoad));
        double alongLoad = std::max(miss(lowSlew, load), miss(highSlew, load));
        bool neither = alongSlew <= 0.5 && alongLoad <= 0.5;
        if (alongSlew > 0.5 || neither) rows.insert(row);
        if (alongLoad > 0.5 || neither) columns.insert(column);
    }
    std::vector<double> newSlews, newLoads;
    for (std::size_t row : rows) newSlews.push_back(midpoint(slews_[row], slews_[row + 1]));
    for (std::size_t column : columns) newLoads.push_back(midpoint(loads_[column], loads_[column + 1]));

    if (mode_ == Mode::Propose) {
        proposedSlews_ = newSlews;
        proposedLoads_ = newLoads;
        phase_ = Phase::Finished;
        return;
    }
    if (newSlews.empty() && newLoads.empty()) {
        phase_ = Phase::Finished;
        return;
    }
    if (round_ == rounds_)
        throw MeasureError("lookup between points still misses after " + std::to_string(rounds_) +
                           " rounds of added points: " + worst_.text);

    // Insert the points; the next round fills them in first
    insertedSlews_ = std::set<double>(newSlews.begin(), newSlews.end());
    insertedLoads_ = std::set<double>(newLoads.begin(), newLoads.end());
    addedSlews_.insert(addedSlews_.end(), newSlews.begin(), newSlews.end());
    addedLoads_.insert(addedLoads_.end(), newLoads.begin(), newLoads.end());
    slews_.insert(slews_.end(), newSlews.begin(), newSlews.end());
    loads_.insert(loads_.end(), newLoads.begin(), newLoads.end());
    std::sort(slews_.begin(), slews_.end());
    std::sort(loads_.begin(), loads_.end());
    ++round_;
    phase_ = Phase::Fill;
}

std::vector<std::vector<Place>> Refinement::advance(const PointStore& store) {
    for (;;) {
        std::vector<std::vector<Place>> requests;
        switch (phase_) {
        case Phase::Fill:
            requests = fill(store);
            if (!requests.empty()) return requests;
            phase_ = mode_ == Mode::Fill ? Phase::Finished : Phase::Centres;
            break;
        case Phase::Centres:
            requests = centres(store);
            if (!requests.empty()) return requests;
            judgeCentres(store);
            phase_ = Phase::Edges;
            break;
        case Phase::Edges:
            requests = edges(store);
            if (!requests.empty()) return requests;
            decide(store);
            break;
        case Phase::Finished:
            return {};
        }
    }
}

}  // namespace spare

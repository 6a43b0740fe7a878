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
#include "app/cell_file.h"
#include "app/pending.h"
#include "app/refine.h"
#include "app/scaling.h"
#include "characterise/driver.h"
#include "characterise/latch.h"
#include "characterise/leakage.h"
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

// One table of a cell at one corner: its runs so far and the refinement that asks for more. A timing
// table is an arc's, its store keyed by side state and input edge; a latch's setup or hold table keeps
// the bisected value (s) per data edge over the related and constrained transitions; a pulse-width table
// keeps the wider of the two stored levels' widths (s) over one slew axis, as the library writes it.
struct ArcWork {
    enum class Kind { Timing, Constraint, Pulse };
    Kind kind = Kind::Timing;
    const CellDescription* cell = nullptr;
    const Arc* arc = nullptr;                // timing
    const Constraint* constraint = nullptr;  // constraint
    std::string pulsePin;                    // pulse
    double outputLoad = 0;                   // constraint and pulse: pF on the latch's output
    const Corner* corner = nullptr;
    Grid shipped;
    std::vector<SideState> sides;  // side states that sensitise the arc, as the worker numbers them
    std::vector<std::optional<bool>> stored;  // per side, the latch variable held before the edge, if any
    PointStore store;
    std::unique_ptr<Refinement> refinement;
    std::vector<double> setSlews, setLoads;  // at an anchor, the set's grid before its extra rows
    std::map<double, double> halfPulses;     // pulse: a slew's first stored level's width (s), until the other's is in
    std::map<std::tuple<std::size_t, bool, double>, nlohmann::json> pilots;  // timing: pilot runs by state, edge, slew
    int outstanding = 0;  // jobs of the current step not yet in
    int jointRound = 0;   // refinement rounds of an anchor set

    // The same table at every anchor of a set
    std::string table() const {
        if (kind == Kind::Timing) return arc->related_pin + "-" + arc->pin;
        if (kind == Kind::Constraint) return constraint->timing_type + " of " + constraint->pin;
        return "min_pulse_width of " + pulsePin;
    }
    std::string key() const { return cell->name + " " + table(); }
    std::string label() const { return corner->name + " " + cell->name + " " + table(); }
};

// A driver's edge is held within half a percent of its slew, in at most sixteen runs, before it is
// normalized to the slew exactly
constexpr double driverTolerance = 0.005;
constexpr int driverSearchRuns = 16;

// What a latch table's refinement judges
const std::vector<std::string> valueFigure = {"value"};

// A refinement miss of an anchor set, which holds for each anchor's work of the arc
struct JointMiss : std::runtime_error {
    JointMiss(const std::string& what, std::vector<ArcWork*> works) : std::runtime_error(what), works(std::move(works)) {}
    std::vector<ArcWork*> works;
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
        if (!options.pending.empty()) pending_ = readPending(options.pending);

        // Lookups between points are held to half the unseen-points bound, to leave room for another simulator setup
        AccuracyBounds bounds = readAccuracy(root_ + "/spec/accuracy.toml");
        target_ = {0.5 * bounds.unseenPoints.relative, 0.5 * bounds.unseenPoints.absolute};
    }

    const std::string& build() const { return build_; }
    const Bound& target() const { return target_; }
    // Rounds of added points: a latch table takes more, because its shipped grid's first interval runs from 0.01
    // to 0.5 ns while a setup or hold bends within 0.1 ns of its lowest transition, and each round halves a cell
    int rounds(const ArcWork& work) const { return work.kind == ArcWork::Kind::Timing ? 3 : 6; }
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

    // One job for the states a plain operating point reaches, and one for each value a latch must store
    std::vector<nlohmann::json> leakage(const Corner& corner, const CellDescription& cell) {
        std::string pin = cell.output().name;
        std::vector<nlohmann::json> specs;
        for (const auto& stored : leakageVariants(cell)) {
            std::string name = stored ? std::string("leakage storing ") + (*stored ? "1" : "0") : "leakage";
            auto spec = base(corner, cell, "leakage", name, pin);
            spec["pin"] = pin;
            // A stored value's deck is the one its arcs' stored states run on, so a worker of theirs takes it
            if (stored) {
                spec["stored"] = *stored;
                spec["session"] = spec["session"].get<std::string>() + " storing " + (*stored ? "1" : "0") + " " +
                                  corner.name;
            }
            spec["leakage_of"] = corner.name + " " + cell.name;
            specs.push_back(spec);
        }
        return specs;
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
        stimulus(spec, corner);
        return spec;
    }

    // Jobs of an arc at some places: one, or one for each side state where a latch holds a value, since
    // such a state runs on a deck of its own
    std::vector<nlohmann::json> arcSpecs(const ArcWork& work, const std::vector<Place>& places,
                                         const std::vector<double>& loads) {
        std::vector<nlohmann::json> specs;
        bool apart = std::any_of(work.stored.begin(), work.stored.end(), [](const auto& value) { return value.has_value(); });
        for (size_t state = 0; state < (apart ? work.sides.size() : 1); ++state) {
            specs.push_back(arc(*work.corner, *work.cell, *work.arc, places, loads));
            if (!apart) continue;
            auto& spec = specs.back();
            spec["state"] = state;
            spec["name"] = spec["name"].get<std::string>() + " " + work.sides[state].when();
            if (work.stored[state])
                spec["session"] = spec["session"].get<std::string>() + " storing " + (*work.stored[state] ? "1" : "0") +
                                  " " + work.corner->name;
        }
        for (auto& spec : specs) handPilots(work, spec);
        return specs;
    }

    // Hand a job the pilot runs that earlier jobs of its arc made at its slews and pilot loads, so that
    // it takes them from its memory and does not ask the cache again
    static void handPilots(const ArcWork& work, nlohmann::json& spec) {
        std::set<double> slews;
        for (const auto& place : spec.at("places")) slews.insert(place.at("slew").get<double>());
        nlohmann::json memory = nlohmann::json::array();
        for (const auto& [at, pilot] : work.pilots) {
            auto [state, rising, slew] = at;
            if (!slews.count(slew) || pilot.at("pilot_loads") != spec.at("pilot_loads")) continue;
            if (spec.contains("state") && spec.at("state").get<std::size_t>() != state) continue;
            for (const auto& run : pilot.at("runs")) memory.push_back(run);
        }
        if (!memory.empty()) spec["memory"] = memory;
    }

    // A job of the cell's deck that is not an arc's, such as a constraint or a pulse
    nlohmann::json extra(const Corner& corner, const CellDescription& cell, const std::string& kind,
                         const std::string& name, const std::string& pin) {
        auto spec = base(corner, cell, kind, name, pin);
        spec["thresholds"] = thresholds_;
        stimulus(spec, corner);
        return spec;
    }

    // A setup or hold bisection of the latch's data edge at one point of the constraint grid
    nlohmann::json constraint(const Corner& corner, const CellDescription& cell, const Constraint& constraint,
                              bool rising, double relatedSlew, double constrainedSlew, double load) {
        const Pin& output = cell.output();
        std::string check = constraint.timing_type == "setup_falling" ? "setup" : "hold";
        char what[120];
        std::snprintf(what, sizeof what, "%s %s %s at %.4g ns, %.4g ns", check.c_str(), constraint.pin.c_str(),
                      rising ? "rise" : "fall", relatedSlew, constrainedSlew);
        auto spec = extra(corner, cell, "constraint", what, output.name);
        spec["related_pin"] = constraint.related_pin;
        spec["pin"] = constraint.pin;
        spec["output_pin"] = output.name;
        spec["check"] = check;
        spec["data_rising"] = rising;
        spec["related_slew"] = relatedSlew;
        spec["constrained_slew"] = constrainedSlew;
        spec["load"] = load;
        return spec;
    }

    // A bisection of the high pulse on the latch's enable at one slew, for one data level; the latch stores
    // the other before it, on a deck of its own
    nlohmann::json pulse(const Corner& corner, const CellDescription& cell, const std::string& pin, double slew,
                         double load, bool data) {
        const Pin& output = cell.output();
        char what[80];
        std::snprintf(what, sizeof what, "min_pulse_width of %s at %.4g ns, %s %d", pin.c_str(), slew,
                      cell.latch->data_in.c_str(), data ? 1 : 0);
        auto spec = extra(corner, cell, "pulse", what, output.name);
        spec["session"] = spec["session"].get<std::string>() + " storing " + (data ? "0" : "1") + " " + corner.name;
        spec["data"] = data;
        spec["pin"] = pin;
        spec["data_pin"] = cell.latch->data_in;
        spec["output_pin"] = output.name;
        spec["slew"] = slew;
        spec["load"] = load;
        return spec;
    }

    // Jobs of a table at some places: an arc's rows, or one bisection a place and data edge or level
    std::vector<nlohmann::json> tableSpecs(const ArcWork& work, const std::vector<Place>& places) {
        if (work.kind == ArcWork::Kind::Timing) return arcSpecs(work, places, work.refinement->loads());
        std::vector<nlohmann::json> specs;
        for (const auto& place : places) {
            for (bool edge : {true, false}) {
                if (work.kind == ArcWork::Kind::Constraint) {
                    specs.push_back(constraint(*work.corner, *work.cell, *work.constraint, edge, place.slew, place.load,
                                               work.outputLoad));

                    // Hand the bisection the lookup from the points around it, to start from a narrow bracket
                    if (auto hint = storedLookup(work.store, 0, edge, work.refinement->slews(), work.refinement->loads(),
                                                 place.slew, place.load, "value"))
                        specs.back()["hint"] = *hint * 1e9;
                } else
                    specs.push_back(pulse(*work.corner, *work.cell, work.pulsePin, place.slew, work.outputLoad, edge));
            }
        }
        return specs;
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
                for (auto& spec : tableSpecs(work, places)) {
                    owners_[spec.at("job_file").get<std::string>()] = &work;
                    specs.push_back(std::move(spec));
                }
            }
        } catch (const std::exception& error) {
            miss(work, error.what());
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
                } catch (const JointMiss& error) {
                    for (ArcWork* work : error.works) miss(*work, error.what());
                } catch (const std::exception& error) {
                    miss(*current, error.what());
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
                count(spec, output, result);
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
                storeOutput(work, spec, output);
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

    // A job's figures into its table's store
    static void storeOutput(ArcWork& work, const nlohmann::json& spec, const nlohmann::json& output) {
        if (work.kind == ArcWork::Kind::Timing) {
            std::vector<Place> asked;
            for (const auto& place : spec.at("places"))
                asked.push_back({place.at("slew").get<double>(), place.at("load").get<double>()});
            std::optional<std::size_t> onlyState;
            if (spec.contains("state")) onlyState = spec.at("state").get<std::size_t>();
            storePoints(work.store, asked, output.at("points"), onlyState);
            for (const auto& pilot : output.at("pilots"))
                work.pilots[{pilot.at("state").get<std::size_t>(), pilot.at("rising").get<bool>(),
                             pilot.at("slew").get<double>()}] = {{"pilot_loads", spec.at("pilot_loads")},
                                                                 {"runs", pilot.at("runs")}};
            return;
        }
        double value = output.at("value").get<double>();
        if (!std::isfinite(value)) throw MeasureError("the bisection gave a value that is not finite");
        if (work.kind == ArcWork::Kind::Constraint) {
            work.store.put(0, spec.at("data_rising").get<bool>(), spec.at("related_slew").get<double>(),
                           spec.at("constrained_slew").get<double>(), {{"value", value * 1e-9}});
        } else {
            if (!(value > 0)) throw MeasureError("the pulse width is not positive");
            if (output.at("data") != spec.at("data")) throw MeasureError("the pulse width is of the other data level");
            double slew = spec.at("slew").get<double>();
            auto other = work.halfPulses.find(slew);
            if (other == work.halfPulses.end()) {
                work.halfPulses[slew] = value * 1e-9;
            } else {
                work.store.put(0, true, slew, 0.0, {{"value", std::max(other->second, value * 1e-9)}});
                work.halfPulses.erase(other);
            }
        }
    }

    // Cells that missed at a corner and that the list leaves out of it
    bool leftOutOf(const Corner& corner, const CellDescription& cell) const {
        return leftOut_.count({corner.name, cell.name}) > 0;
    }

    // Distinct runs each corner's figures rest on, simulated now or earlier
    int runs(const std::string& corner) const {
        return runs_.count(corner) ? static_cast<int>(runs_.at(corner).size()) : 0;
    }

    // The inputs' edges: the corner's driver record, or the header's ramp where the plan names no driver
    void stimulus(nlohmann::json& spec, const Corner& corner) const {
        if (plan_.driver.empty()) {
            spec["waveform"] = waveform_;
            return;
        }
        auto found = drivers_.find(corner.name);
        if (found == drivers_.end()) throw std::runtime_error(corner.name + ": no driver record for its jobs");
        spec["drivers"] = found->second;
    }
    void useDrivers(const std::string& corner, const std::string& path) { drivers_[corner] = path; }
    const nlohmann::json& thresholds() const { return thresholds_; }
    const nlohmann::json& ramp() const { return waveform_; }
    // The run figure that the library's pin capacitance takes
    std::string capacitanceFigure() const {
        return plan_.pinCapacitance == "swing" ? "swing_capacitance" : "capacitance";
    }
    const std::string& root() const { return root_; }

    // The pool's figures so far, one line in build/runs/stats.jsonl
    void record() {
        progress_ << label_ << ": " << pool_->stats().jobs << " jobs, " << tally_.simulated << " ngspice runs, "
                  << tally_.cached << " taken from the cache, " << tally_.fromMemory << " from the jobs' memory, "
                  << tally_.loads << " model loads" << std::endl;
        appendStats(build_ + "/runs/stats.jsonl", label_, pool_->stats(), tally_);
    }

private:
    const Plan& plan_;
    const CharacteriseOptions& options_;
    std::ostream& progress_;
    std::string label_, build_, root_;
    nlohmann::json thresholds_, waveform_;
    Bound target_;
    std::unique_ptr<Pool> pool_;
    int count_ = 0;
    JobTally tally_;
    std::map<std::string, ArcWork*> owners_;
    std::string failures_;
    std::vector<PendingRow> pending_;
    std::set<std::pair<std::string, std::string>> leftOut_;  // corner, cell
    std::map<std::string, std::string> drivers_;               // corner, its driver record

    // A refinement that cannot go on fails the run, unless the list leaves its cell out of the corner
    void miss(const ArcWork& work, const std::string& what) {
        if (const PendingRow* row = leftOut(pending_, work.cell->name, work.corner->name)) {
            if (leftOut_.insert({work.corner->name, work.cell->name}).second)
                progress_ << work.label() << ": " << what << "; left out of " << work.corner->name << " (" << row->reason
                          << ")" << std::endl;
            return;
        }
        failures_ += "\n  " + work.label() + ": " + what;
    }
    std::map<std::string, std::set<std::string>> runs_;

    // A job that asked the cache twice for one key fails
    void count(const nlohmann::json& spec, const nlohmann::json& output, const JobResult& result) {
        std::string where = spec.at("output").get<std::string>();
        checkJobKeys(output, where);
        tally_.add(output, result, where);
        for (const auto& key : output.at("keys")) runs_[spec.at("corner").get<std::string>()].insert(key.get<std::string>());
    }
};

// Table entries of one side state from the runs of a grid
struct StateTables {
    Matrix cellRise, cellFall, riseTransition, fallTransition, risePower, fallPower;
    bool rise = false, fall = false;  // output edges this state gave
};

// DC leakage (W) of the input state after an edge of the arc
double settledPower(const ArcWork& work, std::size_t state, bool rising, const nlohmann::json& leakage) {
    const SideState& side = work.sides.at(state);
    std::map<std::string, bool> levels = side.levels;
    levels[work.arc->related_pin] = rising;
    levels[work.arc->pin] = side.positive == rising;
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
    for (bool rising : work.store.edges()) {
        double settled = settledPower(work, state, rising, leakage);
        for (std::size_t row = 0; row < slews.size(); ++row) {
            for (std::size_t column = 0; column < loads.size(); ++column) {
                const auto& figures = work.store.at(state, rising, slews[row], loads[column]);
                EdgeEntry entry = edgeEntry(figures, loads[column], voltage, settled);
                bool rise = figures.at("output_edge").get<std::string>() == "rise";
                (rise ? tables.rise : tables.fall) = true;
                (rise ? tables.cellRise : tables.cellFall)[row][column] = entry.delay;
                (rise ? tables.riseTransition : tables.fallTransition)[row][column] = entry.transition;
                (rise ? tables.risePower : tables.fallPower)[row][column] = entry.energy;
            }
        }
    }
    return tables;
}

// Extra runs of a corner beside its arcs: input capacitance per (cell, pin, rising)
struct ExtraRuns {
    std::map<std::tuple<std::string, std::string, bool>, std::map<std::string, double>> capacitance;  // F by figure
};

// A latch table's value in ns at a place, for a data edge or stored level
double latchValue(const ArcWork& work, bool edge, double slew, double load) {
    return work.store.at(0, edge, slew, load).at("value").get<double>() * 1e9;
}

ConstraintTables constraintTables(const ArcWork& work) {
    const auto& slews = work.refinement->slews();
    const auto& loads = work.refinement->loads();
    ConstraintTables table{work.constraint->related_pin, work.constraint->pin, work.constraint->timing_type, slews,
                           loads, sized(slews.size(), loads.size()), sized(slews.size(), loads.size()),
                           work.setSlews, work.setLoads};
    for (size_t i = 0; i < slews.size(); ++i) {
        for (size_t j = 0; j < loads.size(); ++j) {
            table.rise_constraint[i][j] = latchValue(work, true, slews[i], loads[j]);
            table.fall_constraint[i][j] = latchValue(work, false, slews[i], loads[j]);
        }
    }
    return table;
}

PulseTables pulseTables(const ArcWork& work) {
    const auto& slews = work.refinement->slews();
    PulseTables table{work.pulsePin, slews, {}, work.setSlews};
    for (double slew : slews) table.high.push_back(latchValue(work, true, slew, 0.0));
    return table;
}

// Tables of one cell, the slowest side state entry by entry
CellTables cellTables(const Corner& corner, const CellDescription& cell, const std::vector<ArcWork*>& works,
                      const std::map<std::string, nlohmann::json>& leakage, const ExtraRuns& extra,
                      const std::string& capacitanceFigure) {
    const auto& extraCapacitance = extra.capacitance;
    CellTables result;
    result.cell = cell.name;
    result.corner = corner.name;
    result.process = corner.process;
    result.voltage = corner.voltage;
    result.temperature = corner.temperature;
    std::map<std::string, PinFigures> pins;
    std::set<std::pair<std::string, bool>> measured;
    for (const ArcWork* work : works) {
        if (work->cell != &cell) continue;
        if (work->kind == ArcWork::Kind::Constraint) result.constraints.push_back(constraintTables(*work));
        if (work->kind == ArcWork::Kind::Pulse) result.pulses.push_back(pulseTables(*work));
        if (work->kind != ArcWork::Kind::Timing) continue;
        ArcTables arc;
        arc.related_pin = work->arc->related_pin;
        arc.pin = work->arc->pin;
        arc.timing_sense = work->arc->timing_sense;
        arc.timing_type = work->arc->timing_type;
        arc.index_1 = work->refinement->slews();
        arc.index_2 = work->refinement->loads();
        arc.set_index_1 = work->setSlews;
        arc.set_index_2 = work->setLoads;
        std::vector<StateTables> perState;
        for (std::size_t state = 0; state < work->store.states(); ++state)
            perState.push_back(stateTables(*work, state, corner.voltage, leakage.at(cell.name)));
        // Each output edge from the states that gave it
        auto slowestOf = [&](Matrix StateTables::*table, bool StateTables::*gave) {
            std::vector<Matrix> matrices;
            for (const auto& state : perState)
                if (state.*gave) matrices.push_back(state.*table);
            if (matrices.empty()) throw MeasureError(work->label() + ": no side state gives this output edge");
            return slowest(matrices);
        };
        arc.cell_rise = slowestOf(&StateTables::cellRise, &StateTables::rise);
        arc.cell_fall = slowestOf(&StateTables::cellFall, &StateTables::fall);
        arc.rise_transition = slowestOf(&StateTables::riseTransition, &StateTables::rise);
        arc.fall_transition = slowestOf(&StateTables::fallTransition, &StateTables::fall);
        arc.rise_power = slowestOf(&StateTables::risePower, &StateTables::rise);
        arc.fall_power = slowestOf(&StateTables::fallPower, &StateTables::fall);
        result.arcs.push_back(arc);

        // Input capacitance at the shipped axis's middle slew and the lightest load: the greatest over
        // the pin's arcs, side states and edges
        PinFigures& pin = pins[arc.related_pin];
        pin.name = arc.related_pin;
        double slew = work->shipped.index_1[(work->shipped.index_1.size() - 1) / 2];
        for (std::size_t state = 0; state < work->store.states(); ++state) {
            for (bool rising : work->store.edges()) {
                double capacitance =
                    inputCapacitance(work->store.at(state, rising, slew, arc.index_2.front()), capacitanceFigure);
                double& value = rising ? pin.rise_capacitance : pin.fall_capacitance;
                value = std::max(value, capacitance);
                measured.insert({arc.related_pin, rising});
            }
        }
    }

    // An edge that no arc runs, such as a latch enable's closing edge, from its own runs
    for (const auto& [key, figures] : extraCapacitance) {
        double capacitance = figures.at(capacitanceFigure);
        if (std::get<0>(key) != cell.name) continue;
        PinFigures& pin = pins[std::get<1>(key)];
        double& value = std::get<2>(key) ? pin.rise_capacitance : pin.fall_capacitance;
        value = std::max(value, capacitance * 1e12);
        measured.insert({std::get<1>(key), std::get<2>(key)});
    }
    for (const auto& input : cell.inputs()) {
        for (bool rising : {true, false}) {
            if (!measured.count({input, rising}))
                throw std::runtime_error(cell.name + " " + input + ": no run measures its " +
                                         (rising ? "rise" : "fall") + " capacitance");
        }
        result.pins.push_back(pins.at(input));
    }
    for (const auto& state : leakage.at(cell.name).at("leakage"))
        result.leakage.push_back({state.at("when").get<std::string>(), state.at("power").get<double>()});
    return result;
}

// Tables of every cell at a corner, written to build/tables
std::vector<CellTables> writeTables(const Corner& corner, const std::vector<CellDescription>& cells,
                                    const std::vector<ArcWork*>& works,
                                    const std::map<std::string, nlohmann::json>& leakage, const ExtraRuns& extra,
                                    const Jobs& jobs, int runs, std::ostream& progress) {
    const std::string& build = jobs.build();
    std::vector<CellTables> tables;
    for (const auto& cell : cells) {
        // A cell left out of the library keeps its tables when its grids are whole, for the scaled corner's
        // check; an earlier run's file goes first, so that no stale table stands beside this run's
        std::string path = build + "/tables/" + corner.name + "/" + cell.name + ".json";
        fs::remove(path);
        try {
            CellTables result = cellTables(corner, cell, works, leakage, extra, jobs.capacitanceFigure());
            writeCellTables(path, result);
            tables.push_back(result);
        } catch (const std::exception& error) {
            if (!jobs.leftOutOf(corner, cell)) throw;
            progress << corner.name << " " << cell.name << ": left out, and no tables written: " << error.what()
                     << std::endl;
        }
    }
    writeText(build + "/tables/" + corner.name + "/runs.json", nlohmann::json{{"distinct_runs", runs}}.dump(1));
    return tables;
}

// Leakage outputs of one corner merged per cell, in the order of its leakage states
std::map<std::string, nlohmann::json> mergeLeakage(const Corner& corner, const std::vector<CellDescription>& cells,
                                                   const std::vector<nlohmann::json>& specs,
                                                   const std::vector<nlohmann::json>& outputs) {
    std::map<std::string, nlohmann::json> merged;
    for (const auto& cell : cells) {
        std::map<std::string, nlohmann::json> byWhen;
        for (size_t i = 0; i < specs.size(); ++i) {
            if (specs[i].at("leakage_of") != corner.name + " " + cell.name) continue;
            for (const auto& state : outputs.at(i).at("leakage")) byWhen[state.at("when").get<std::string>()] = state;
        }
        nlohmann::json states = nlohmann::json::array();
        for (const auto& when : cell.leakage_when) {
            if (!byWhen.count(when)) throw std::runtime_error(corner.name + " " + cell.name + ": no leakage run of " + when);
            states.push_back(byWhen.at(when));
        }
        merged[cell.name] = {{"leakage", states}};
    }
    return merged;
}

ShippedLibrary shippedFor(const Kit& kit, const Corner& corner, const std::vector<CellDescription>& cells,
                          std::ostream& progress) {
    std::string shippedPath = nearestShippedLiberty(kit, corner);
    std::vector<std::string> names;
    for (const auto& cell : cells) names.push_back(cell.name);
    progress << corner.name << ": grids, thresholds and driver waveform from " << shippedPath << std::endl;
    return ShippedLibrary::read(shippedPath, names);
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

// A latch's setup, hold and pulse-width tables on the shipped grids, each bisected at the lightest load of
// its data arc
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

}  // namespace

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

// Runs beside the arcs of a corner: input edges that no arc runs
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

// The corner's driver record: every input of the cells recorded from the driver, itself driven by the
// header's ramp of the row's slew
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

}  // namespace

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

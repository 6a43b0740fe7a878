// Work of a corner's tables
#pragma once

#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <ostream>
#include <set>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/corner.h"
#include "characterise/refine.h"
#include "jobs/files.h"
#include "jobs/pool.h"
#include "liberty/function.h"
#include "liberty/reader.h"
#include "plan/accuracy.h"
#include "plan/pending.h"

namespace spare {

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

// A refinement miss of an anchor set, which holds for each anchor's work of the arc
struct JointMiss : std::runtime_error {
    JointMiss(const std::string& what, std::vector<ArcWork*> works) : std::runtime_error(what), works(std::move(works)) {}
    std::vector<ArcWork*> works;
};

// Job files of one process and temperature, and the pool that runs them
class Jobs {
public:
    Jobs(const Plan& plan, const ShippedLibrary& shipped, const CharacteriseOptions& options, std::string label,
         std::ostream& progress);

    const std::string& build() const { return build_; }
    const Bound& target() const { return target_; }
    // Rounds of added points: a latch table takes more, because its shipped grid's first interval runs from 0.01
    // to 0.5 ns while a setup or hold bends within 0.1 ns of its lowest transition, and each round halves a cell
    int rounds(const ArcWork& work) const { return work.kind == ArcWork::Kind::Timing ? 3 : 6; }
    int rounds() const { return 3; }

    nlohmann::json base(const Corner& corner, const CellDescription& cell, const std::string& kind,
                        const std::string& name, const std::string& pin);

    // One job for the states a plain operating point reaches, and one for each value a latch must store
    std::vector<nlohmann::json> leakage(const Corner& corner, const CellDescription& cell);

    nlohmann::json arc(const Corner& corner, const CellDescription& cell, const Arc& arc,
                       const std::vector<Place>& places, const std::vector<double>& loads);

    // Jobs of an arc at some places: one, or one for each side state where a latch holds a value, since
    // such a state runs on a deck of its own
    std::vector<nlohmann::json> arcSpecs(const ArcWork& work, const std::vector<Place>& places,
                                         const std::vector<double>& loads);
    static void handPilots(const ArcWork& work, nlohmann::json& spec);

    // A job of the cell's deck that is not an arc's, such as a constraint or a pulse
    nlohmann::json extra(const Corner& corner, const CellDescription& cell, const std::string& kind,
                         const std::string& name, const std::string& pin);

    // A setup or hold bisection of the latch's data edge at one point of the constraint grid
    nlohmann::json constraint(const Corner& corner, const CellDescription& cell, const Constraint& constraint,
                              bool rising, double relatedSlew, double constrainedSlew, double load);

    // A bisection of the high pulse on the latch's enable at one slew, for one data level; the latch stores
    // the other before it, on a deck of its own
    nlohmann::json pulse(const Corner& corner, const CellDescription& cell, const std::string& pin, double slew,
                         double load, bool data);

    // Jobs of a table at some places: an arc's rows, or one bisection a place and data edge or level
    std::vector<nlohmann::json> tableSpecs(const ArcWork& work, const std::vector<Place>& places);

    // Specs of an arc's next step; a refinement that cannot go on is written down against the arc
    std::vector<nlohmann::json> step(ArcWork& work);

    // Runs the works' steps until each refinement is finished, with the other specs beside them, and
    // returns those specs' outputs. finished is told of each finished work and returns works to step
    // again. A failed job or refinement fails the whole once every other job is done; finished runs stay
    // cached.
    std::vector<nlohmann::json> run(const std::vector<ArcWork*>& works, const std::vector<nlohmann::json>& others,
                                    const std::function<std::vector<ArcWork*>(ArcWork&)>& finished = {});

    // A job's figures into its table's store
    static void storeOutput(ArcWork& work, const nlohmann::json& spec, const nlohmann::json& output);

    // Cells that missed at a corner and that the list leaves out of it
    bool leftOutOf(const Corner& corner, const CellDescription& cell) const;

    // Distinct runs each corner's figures rest on, simulated now or earlier
    int runs(const std::string& corner) const;

    // The inputs' edges: the corner's driver record, or the header's ramp where the plan names no driver
    void stimulus(nlohmann::json& spec, const Corner& corner) const;
    void useDrivers(const std::string& corner, const std::string& path) { drivers_[corner] = path; }
    const nlohmann::json& thresholds() const { return thresholds_; }
    const nlohmann::json& ramp() const { return waveform_; }
    // The run figure that the library's pin capacitance takes
    std::string capacitanceFigure() const;
    const std::string& root() const { return root_; }

    // The pool's figures so far, one line in build/runs/stats.jsonl
    void record();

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
    void miss(const ArcWork& work, const std::string& what);
    std::map<std::string, std::set<std::string>> runs_;

    // A job that asked the cache twice for one key fails
    void count(const nlohmann::json& spec, const nlohmann::json& output, const JobResult& result);
};

// Extra runs of a corner beside its arcs: input capacitance per (cell, pin, rising)
struct ExtraRuns {
    std::map<std::tuple<std::string, std::string, bool>, std::map<std::string, double>> capacitance;  // F by figure
};

// Tables of every cell at a corner, written to build/tables
std::vector<CellTables> writeTables(const Corner& corner, const std::vector<CellDescription>& cells,
                                    const std::vector<ArcWork*>& works,
                                    const std::map<std::string, nlohmann::json>& leakage, const ExtraRuns& extra,
                                    const Jobs& jobs, int runs, std::ostream& progress);

// Leakage outputs of one corner merged per cell, in the order of its leakage states
std::map<std::string, nlohmann::json> mergeLeakage(const Corner& corner, const std::vector<CellDescription>& cells,
                                                   const std::vector<nlohmann::json>& specs,
                                                   const std::vector<nlohmann::json>& outputs);

// The shipped library whose grids, thresholds and driver waveform a corner takes
ShippedLibrary shippedFor(const Kit& kit, const Corner& corner, const std::vector<CellDescription>& cells,
                          std::ostream& progress);

// Every arc of the cells at a corner, filling its shipped grid
std::vector<std::unique_ptr<ArcWork>> shippedWorks(const ShippedLibrary& shipped, const std::vector<CellDescription>& cells,
                                                   const Corner& corner, const Jobs& jobs);

// Works as the pool steps them
std::vector<ArcWork*> pointers(const std::vector<std::unique_ptr<ArcWork>>& works);

// What a table's refinement judges
const std::vector<std::string>& figuresOf(const ArcWork& work);

// A latch's setup, hold and pulse-width tables on the shipped grids, each bisected at the lightest load of
// its data arc
std::vector<std::unique_ptr<ArcWork>> latchWorks(const ShippedLibrary& shipped, const std::vector<CellDescription>& cells,
                                                 const Corner& corner, const Jobs& jobs, Refinement::Mode mode);

// Fill slews past the shipped axis until every output transition at the works' corner lies inside it
void appendSlews(Jobs& jobs, const std::vector<ArcWork*>& works, const std::string& label, std::ostream& progress);

// Runs beside the arcs of a corner: input edges that no arc runs
ExtraRuns extraRuns(Jobs& jobs, const Corner& corner, const std::vector<CellDescription>& cells,
                    const std::vector<ArcWork*>& works);

// The corner's driver record: every input of the cells recorded from the driver, itself driven by the
// header's ramp of the row's slew
std::string recordDrivers(Jobs& jobs, const Plan& plan, const ShippedLibrary& shipped, const Corner& corner,
                          const std::vector<CellDescription>& cells, std::ostream& progress);

// The final grid and its worst centre, one progress line
void reportGrid(const ArcWork& work, std::ostream& progress);

}  // namespace spare

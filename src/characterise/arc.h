// Arc bench
#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/bench.h"
#include "characterise/job.h"

namespace spare {

// One transient of an arc: one input edge from the operating point, the output settling after it
struct ArcPoint {
    std::map<std::string, bool> side;  // levels of the other inputs
    bool positive = true;              // output follows the input under this side state
    bool rising = true;                // input edge
    double slew = 0;                   // ns
    double load = 0;                   // pF
    double window = 0;                 // ns from the edge's start
    int points = 0;                    // time points over the window
    std::vector<double> breakpoints;   // ns from the edge's start, none for a pilot
    double step = 0;                   // ns, the step limit where it is finer than the window over points
};

struct ArcBench {
    CellBench bench;
    Arc arc;
    Stimulus stimulus;  // the related pin's edges
    Thresholds thresholds;
    std::string deck;  // rendered decks/cell.sp

    // The whole state of a run: its commands, analysis and cache key
    RunState state(const ArcPoint& point, const std::string& ngspice) const;
    std::vector<std::string> commands(const ArcPoint& point) const;
    std::string analysis(const ArcPoint& point) const;
    std::vector<std::string> saves() const;
    std::vector<Expect> expects(const ArcPoint& point) const;
    double edgeAt(const ArcPoint& point) const;  // ns

    // Figures of one run, in SI units, as cached
    nlohmann::json measure(const ArcPoint& point, const Waveforms& waves) const;
    nlohmann::json settling(const ArcPoint& point, const Waveforms& waves) const;
};

ArcBench makeArcBench(const CellBench& bench, const Arc& arc, const Stimulus& stimulus,
                      const Thresholds& thresholds, const std::string& deckTemplate);

// One run's cached figures turned into the table entries of its output edge
struct EdgeEntry {
    double delay = 0;       // ns
    double transition = 0;  // ns
    double energy = 0;      // pJ, internal
    double capacitance = 0; // pF, input charge between the slew thresholds
};
// DC leakage (W) of the input levels given, from a leakage job's output (power in nW per when state);
// throws MeasureError when no state holds them
double leakageAt(const nlohmann::json& leakage, const std::map<std::string, bool>& levels);

// Input capacitance of a run in pF: capacitance is its charge between the slew thresholds over their
// swing, swing_capacitance its charge over the whole recorded edge over the supply
double inputCapacitance(const nlohmann::json& figures, const std::string& figure = "capacitance");

// settledPower is the DC leakage (W) of the input state after the edge, from the cell's leakage runs, because
// the supply current at the end of a transient rings by about a microwatt from step to step
EdgeEntry edgeEntry(const nlohmann::json& figures, double load, double voltage, double settledPower);

// Smallest slew * 2^k not under the time given, in ns
double powerOfTwoWindow(double slew, double atLeast);

// Window of a point from the settling times of the two pilots of its slew row
double pointWindow(double slew, double load, double lightLoad, double lightSettle, double heavyLoad,
                   double heavySettle, double margin);

// An output edge as a pilot saw it, in ns from the input edge's start
struct PilotEdge {
    double leave = 0;       // last sample before the output leaves the band of its starting rail
    double settle = 0;      // last sample outside the band of its final rail
    double transition = 0;  // between the slew thresholds, not derated
    double sample = 0;      // the pilot's step limit, by which its last sample may fall short of the edge's end
};

// A settled pilot's cached figures (s); throws MeasureError naming a figure that is missing, not a finite
// number, negative, or out of order (leave after settle, transition not positive). sample is left at 0.
PilotEdge pilotEdge(const nlohmann::json& figures);

// How a point's run follows its output edge: breakpoints in ns from the edge's start, and the run's step
// limit in ns
struct EdgeSteps {
    std::vector<double> breakpoints;
    double step = 0;
};

// Leave, settle plus the pilot's sample step, and transition are interpolated linearly in load between the
// pilots, and breakpoints run from leave to that end no farther apart than the transition over perTransition,
// both ends included. Outside the pilots' loads the figures are extrapolated, as pointWindow does: the stretch
// is then clipped to the pilots' union, and the transition goes no lower than the smaller pilot's. Pilots at
// one load give their union and the smaller transition. step is the run's own step limit: breakpoints no
// closer together than it are left out, since each costs four or five time points, and a stretch that needs
// more than limit breakpoints gets none and a step limit of their spacing over the whole run instead.
EdgeSteps edgeBreakpoints(const PilotEdge& light, double lightLoad, const PilotEdge& heavy, double heavyLoad,
                          double load, int perTransition, int limit, double step);

// Every side state and input edge of an arc at the job's places
nlohmann::json runArcJob(const nlohmann::json& job, JobContext& context);

// Capacitance of an input over one edge of its, the other inputs held at the job's levels, for an edge that
// no arc runs
nlohmann::json runCapacitanceJob(const nlohmann::json& job, JobContext& context);

}  // namespace spare

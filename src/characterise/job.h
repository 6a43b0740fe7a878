// Worker job context
#pragma once

#include <ostream>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/bench.h"
#include "spice/cache.h"
#include "spice/worker_session.h"

namespace spare {

struct JobContext {
    CellBench bench;
    std::string name;
    Cache cache;
    WorkerSession* session = nullptr;
    std::string deck;
    RunCount count;
    RunMemory memory;
    std::set<std::string> keys;  // every run the job's figures rest on
    std::ostream* progress = nullptr;
};

// The bench a job names: kit, cell file and corner, checked against the netlist
CellBench openBench(const nlohmann::json& job);

// A job's counts for its output: runs, cached, from_memory, handed and keys, each key once
nlohmann::json jobCounts(const JobContext& context);

inline const std::vector<std::string> pointFigures = {"window",     "input_edge", "output_edge", "delay",
                                                      "transition", "energy",     "capacitance", "swing_capacitance"};
// A pilot that did not settle holds null for leave and transition
inline const std::vector<std::string> pilotFigures = {"settled", "time", "leave", "transition"};
inline const std::vector<std::string> leakageFigures = {"power", "outputs"};

// Figures of a run from the job's memory, the cache, or ngspice and then into the cache; the deck is
// loaded at the first run that needs ngspice
template <typename Measure>
nlohmann::json simulate(JobContext& context, const RunState& state, const std::vector<std::string>& saves,
                        double temperature, const std::vector<Expect>& expects, const std::vector<std::string>& figures,
                        Measure measure) {
    context.keys.insert(state.key());
    return rememberedFigures(context.cache, context.memory, state, figures, [&] {
        Waveforms waves =
            context.session->with(context.deck).run(state.commands, saves, state.analysis, temperature, expects);
        nlohmann::json measured = measure(waves);

        // Keep the transient's time points beside its figures, for the benchmark
        if (waves.vectors.count("time") && measured.is_object())
            measured["time_points"] = waves.vector("time").size();
        return measured;
    }, context.count);
}

}  // namespace spare

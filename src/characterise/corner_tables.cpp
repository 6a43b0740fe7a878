// Tables of a corner from its runs

#include "characterise/corner_work.h"

#include <algorithm>
#include <filesystem>
#include <tuple>

#include "characterise/arc.h"
#include "jobs/files.h"
#include "measure/table.h"

namespace fs = std::filesystem;

namespace spare {

namespace {

Matrix sized(size_t rows, size_t columns) { return Matrix(rows, std::vector<double>(columns, 0.0)); }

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

}  // namespace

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

}  // namespace spare

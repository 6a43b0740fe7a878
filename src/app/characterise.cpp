// Direct characterisation

#include "app/characterise.h"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <tuple>

#include "app/accuracy.h"
#include "app/cell_file.h"
#include "devices/stage.h"
#include "jobs/files.h"
#include "jobs/pool.h"
#include "liberty/function.h"
#include "liberty/reader.h"
#include "measure/table.h"
#include "spice/deck.h"

namespace fs = std::filesystem;

namespace spare {

namespace {

std::string sourceOf(const std::string& node) { return "v" + node; }



std::string describe(const std::map<std::string, bool>& levels) {
    std::string text = whenString(levels);
    return text.empty() ? "no side input" : text;
}

// Settling of one half window: time from its start until the output last left the band around rail
struct Settling {
    bool settled = false;
    double time = 0;
};

Settling settleTime(const Trace& output, double rail, double band, double from, double to) {
    Settling result;
    double last = from;
    bool any = false;
    for (size_t i = 0; i < output.time.size(); ++i) {
        double time = output.time[i];
        if (time < from || time > to) continue;
        any = true;
        if (std::fabs(output.value[i] - rail) > band) last = time;
    }
    if (!any) throw MeasureError("no sample in the half window");
    double end = valueAt(output, to);
    result.settled = std::fabs(end - rail) <= band;
    result.time = last - from;
    return result;
}

void checkStart(const Trace& output, double expected, double band, double at, const std::string& what) {
    double value = valueAt(output, at);
    if (std::fabs(value - expected) > band) {
        char text[200];
        std::snprintf(text, sizeof text, "%s: output is %.4g V before the edge, not near %.4g V", what.c_str(), value,
                      expected);
        throw MeasureError(text);
    }
}

Matrix sized(size_t rows, size_t columns) { return Matrix(rows, std::vector<double>(columns, 0.0)); }

}  // namespace

// Job files carry the header's thresholds and driver waveform

void to_json(nlohmann::json& out, const Thresholds& value) {
    out = {{"input_rise", value.input_rise},         {"input_fall", value.input_fall},
           {"output_rise", value.output_rise},       {"output_fall", value.output_fall},
           {"slew_lower_rise", value.slew_lower_rise}, {"slew_upper_rise", value.slew_upper_rise},
           {"slew_lower_fall", value.slew_lower_fall}, {"slew_upper_fall", value.slew_upper_fall},
           {"slew_derate", value.slew_derate}};
}

void from_json(const nlohmann::json& in, Thresholds& value) {
    in.at("input_rise").get_to(value.input_rise);
    in.at("input_fall").get_to(value.input_fall);
    in.at("output_rise").get_to(value.output_rise);
    in.at("output_fall").get_to(value.output_fall);
    in.at("slew_lower_rise").get_to(value.slew_lower_rise);
    in.at("slew_upper_rise").get_to(value.slew_upper_rise);
    in.at("slew_lower_fall").get_to(value.slew_lower_fall);
    in.at("slew_upper_fall").get_to(value.slew_upper_fall);
    in.at("slew_derate").get_to(value.slew_derate);
}

void to_json(nlohmann::json& out, const DriverWaveform& value) {
    out = {{"slews", value.slews}, {"voltages", value.voltages}, {"times", value.times}};
}

void from_json(const nlohmann::json& in, DriverWaveform& value) {
    in.at("slews").get_to(value.slews);
    in.at("voltages").get_to(value.voltages);
    in.at("times").get_to(value.times);
}

// Bench common to every run of a cell

double CellBench::pgVoltage(const std::string& pgPin) const { return cell.isPower(pgPin) ? corner.voltage : 0.0; }

std::string CellBench::supplyLines() const {
    std::string lines;
    for (const auto& pg : cell.pg_pins)
        lines += sourceOf(pg.name) + " " + pg.name + " 0 dc " + deckNumber(pgVoltage(pg.name)) + "\n";
    if (!lines.empty()) lines.pop_back();
    return lines;
}

std::vector<std::string> CellBench::stateCommands(double gmin) const {
    std::vector<std::string> commands = {"option temp=" + deckNumber(corner.temperature), "option gmin=" + deckNumber(gmin)};
    for (const auto& pg : cell.pg_pins)
        commands.push_back("alter @" + sourceOf(pg.name) + "[dc] = " + deckNumber(pgVoltage(pg.name)));
    return commands;
}

std::vector<std::string> CellBench::supplySaves() const {
    std::vector<std::string> saves;
    for (const auto& pg : cell.pg_pins) {
        saves.push_back("v(" + pg.name + ")");
        saves.push_back("i(" + sourceOf(pg.name) + ")");
    }
    return saves;
}

std::vector<Expect> CellBench::supplyExpects() const {
    std::vector<Expect> expects;
    for (const auto& pg : cell.pg_pins) expects.push_back({"v(" + pg.name + ")", pgVoltage(pg.name)});
    return expects;
}

Trace CellBench::supplyPower(const Waveforms& waves) const {
    Trace power;
    power.time = waves.vectors.count("time") ? waves.vector("time") : std::vector<double>{0.0};
    power.value.assign(power.time.size(), 0.0);
    for (const auto& pg : cell.pg_pins) {
        double volts = pgVoltage(pg.name);
        const auto& current = waves.vector("i(" + sourceOf(pg.name) + ")");
        if (current.size() != power.time.size()) throw MeasureError("supply current of " + pg.name + " is cut short");
        // A source's branch current flows into its positive node, out of the cell
        for (size_t i = 0; i < current.size(); ++i) power.value[i] -= volts * current[i];
    }
    return power;
}

std::map<std::string, std::string> CellBench::deckFields() const {
    std::string connections;
    for (const auto& port : ports) connections += (connections.empty() ? "" : " ") + port;
    return {{"cell", cell.name},           {"models", kit.models},       {"process", corner.process},
            {"netlist", kit.netlist},      {"supplies", supplyLines()}, {"ports", connections}};
}

// Arc bench

ArcBench makeArcBench(const CellBench& bench, const Arc& arc, const DriverWaveform& waveform,
                      const Thresholds& thresholds, const std::string& deckTemplate) {
    ArcBench result{bench, arc, waveform, thresholds, {}};
    auto fields = bench.deckFields();
    fields["related_pin"] = arc.related_pin;
    fields["pin"] = arc.pin;
    fields["load"] = "0";
    std::string inputs;
    for (const auto& input : bench.cell.inputs()) {
        if (input == arc.related_pin) inputs += sourceOf(input) + " " + input + " 0 pwl(0 0 1 0)\n";
        else inputs += sourceOf(input) + " " + input + " 0 dc 0\n";
    }
    inputs.pop_back();
    fields["inputs"] = inputs;
    result.deck = DeckTemplate::load(deckTemplate).render(fields);
    return result;
}

double ArcBench::edgeAt(const ArcPoint& point) const { return point.window / 32; }

std::vector<std::string> ArcBench::commands(const ArcPoint& point) const {
    std::vector<std::string> lines = bench.stateCommands(bench.settings.gmin);
    for (const auto& [input, high] : point.side)
        lines.push_back("alter @" + sourceOf(input) + "[dc] = " + deckNumber(bench.level(high)));
    auto points = edge(waveform, point.slew, bench.corner.voltage, point.rising, edgeAt(point));
    for (auto& [time, volts] : points) time *= 1e-9;
    lines.push_back("alter @" + sourceOf(arc.related_pin) + "[pwl] = " + pwlVector(points));
    lines.push_back("alter @cload[capacitance] = " + deckNumber(point.load * 1e-12));
    return lines;
}

std::string ArcBench::analysis(const ArcPoint& point) const {
    double step = point.window / point.points * 1e-9;

    // Run a little past the window so that its end lies inside the trace
    double stop = (2 * edgeAt(point) + point.window) * 1e-9;
    return "tran " + deckNumber(step) + " " + deckNumber(stop) + " 0 " + deckNumber(step);
}

std::vector<std::string> ArcBench::saves() const {
    std::vector<std::string> saves = {"v(" + arc.related_pin + ")", "v(" + arc.pin + ")",
                                      "i(" + sourceOf(arc.related_pin) + ")"};
    for (const auto& input : bench.cell.inputs()) {
        if (input != arc.related_pin) saves.push_back("v(" + input + ")");
    }
    for (const auto& save : bench.supplySaves()) saves.push_back(save);
    return saves;
}

std::vector<Expect> ArcBench::expects(const ArcPoint& point) const {
    std::vector<Expect> expects = bench.supplyExpects();
    expects.push_back({"v(" + arc.related_pin + ")", bench.level(!point.rising)});
    for (const auto& [input, high] : point.side) expects.push_back({"v(" + input + ")", bench.level(high)});
    expects.push_back({"@cload[capacitance]", point.load * 1e-12});
    return expects;
}

RunState ArcBench::state(const ArcPoint& point, const std::string& ngspice) const {
    RunState state;
    state.deck = deck;
    state.process = bench.corner.process;
    state.commands = commands(point);
    state.analysis = analysis(point);
    state.ngspice = ngspice;
    state.kit = bench.kit.version;
    return state;
}

namespace {

// The output's rails before and after the edge
bool outputRises(const ArcPoint& point) { return point.positive == point.rising; }

}  // namespace

nlohmann::json ArcBench::settling(const ArcPoint& point, const Waveforms& waves) const {
    double vdd = bench.corner.voltage;
    double band = bench.settings.settleBand * vdd;
    Trace output = waves.trace("v(" + arc.pin + ")");
    double from = edgeAt(point) * 1e-9;
    double to = from + point.window * 1e-9;
    checkStart(output, bench.level(!outputRises(point)), band, from, "pilot");
    Settling settle = settleTime(output, bench.level(outputRises(point)), band, from, to);
    return {{"settled", settle.settled}, {"time", settle.time}};
}

nlohmann::json ArcBench::measure(const ArcPoint& point, const Waveforms& waves) const {
    double vdd = bench.corner.voltage;
    Trace input = waves.trace("v(" + arc.related_pin + ")");
    Trace output = waves.trace("v(" + arc.pin + ")");
    Trace inputCurrent = waves.trace("i(" + sourceOf(arc.related_pin) + ")");
    Trace power = bench.supplyPower(waves);
    double window = point.window * 1e-9;
    double from = edgeAt(point) * 1e-9;
    double to = from + window;
    double ramp = waveform.duration(point.slew) * 1e-9;

    Edge inputEdge = point.rising ? Edge::Rise : Edge::Fall;
    Edge outputEdge = outputRises(point) ? Edge::Rise : Edge::Fall;
    double band = bench.settings.settledBand * vdd;
    checkStart(output, bench.level(!outputRises(point)), band, from, "edge");
    EdgeTiming timing = measureEdge(input, output, inputEdge, outputEdge, vdd, thresholds, from, to);
    if (!settled(output, bench.level(outputRises(point)), band, from, to)) {
        char text[200];
        std::snprintf(text, sizeof text, "output %s did not settle within the %.4g ns window", arc.pin.c_str(),
                      point.window);
        throw MeasureError(text);
    }

    // Input charge over the swing, supply energy over the window
    return {{"window", window},
            {"input_edge", edgeName(inputEdge)},
            {"output_edge", edgeName(outputEdge)},
            {"delay", timing.delay},
            {"transition", timing.transition},
            {"energy", integrate(power, from, to)},
            {"leakage", valueAt(power, to)},
            {"charge", -integrate(inputCurrent, from, from + ramp)}};
}

EdgeEntry edgeEntry(const nlohmann::json& figures, double load, double voltage) {
    double window = figures.at("window").get<double>();
    EdgeEntry entry;
    entry.delay = figures.at("delay").get<double>() * 1e9;
    entry.transition = figures.at("transition").get<double>() * 1e9;

    // Split the load's C V^2 between the two edges, as switching_power_split_model does
    double loadShare = 0.5 * load * 1e-12 * voltage * voltage;
    double leakage = figures.at("leakage").get<double>() * window;
    entry.energy = (figures.at("energy").get<double>() - loadShare - leakage) * 1e12;
    entry.capacitance = std::fabs(figures.at("charge").get<double>()) / voltage * 1e12;
    return entry;
}

double powerOfTwoWindow(double slew, double atLeast) {
    if (!(slew > 0) || !std::isfinite(atLeast)) throw MeasureError("window of a non-positive slew");
    double window = slew;
    for (int doubling = 0; doubling < 64; ++doubling) {
        if (window >= atLeast) return window;
        window *= 2;
    }
    throw MeasureError("window past 2^64 slews");
}

double pointWindow(double slew, double load, double lightLoad, double lightSettle, double heavyLoad,
                   double heavySettle, double margin) {
    double settle = heavyLoad > lightLoad
                        ? lightSettle + (heavySettle - lightSettle) * (load - lightLoad) / (heavyLoad - lightLoad)
                        : std::max(lightSettle, heavySettle);
    settle = std::max(settle, std::min(lightSettle, heavySettle));
    return powerOfTwoWindow(slew, margin * settle);
}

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

// Worker side

namespace {

struct JobContext {
    CellBench bench;
    std::string name;
    Cache cache;
    Session* session = nullptr;
    std::string deck;
    bool loaded = false;
    int runs = 0;
    int cached = 0;
    std::set<std::string> keys;  // every run the job's figures rest on
    std::ostream* progress = nullptr;
};

CellBench openBench(const nlohmann::json& job) {
    CellBench bench;
    bench.kit = Kit::open(job.at("kit").get<std::string>(), job.at("library").get<std::string>());
    bench.cell = readCellFile(job.at("cell_file").get<std::string>());
    bench.corner = parseCorner(job.at("corner").get<std::string>());
    bench.kit.requireProcess(bench.corner.process);
    bench.ports = bench.kit.ports(bench.cell.name);
    checkPorts(bench.cell, bench.ports);
    return bench;
}

const std::vector<std::string> pointFigures = {"window", "input_edge", "output_edge", "delay", "transition",
                                               "energy", "leakage", "charge"};
const std::vector<std::string> pilotFigures = {"settled", "time"};
const std::vector<std::string> leakageFigures = {"power", "outputs"};

// Figures of a run from the cache, or from ngspice and then into the cache; the deck is loaded at
// the first run that needs ngspice
template <typename Measure>
nlohmann::json simulate(JobContext& context, const RunState& state, const std::vector<std::string>& saves,
                        double temperature, const std::vector<Expect>& expects, const std::vector<std::string>& figures,
                        Measure measure) {
    context.keys.insert(state.key());
    RunCount count{context.runs, context.cached};
    nlohmann::json result = cachedFigures(context.cache, state, figures, [&] {
        if (!context.loaded) {
            context.session->load(context.deck);
            context.loaded = true;
        }
        return measure(context.session->run(state.commands, saves, state.analysis, temperature, expects));
    }, count);
    context.runs = count.runs;
    context.cached = count.cached;
    return result;
}

// Every run of one arc: pilots per slew and edge, then points, each from the cache when it is there
class ArcRunner {
public:
    ArcRunner(JobContext& context, const ArcBench& arc, std::vector<SideState> states, std::string ngspice,
              double lightLoad, double heavyLoad)
        : context_(context), arc_(arc), states_(std::move(states)), ngspice_(std::move(ngspice)),
          lightLoad_(lightLoad), heavyLoad_(heavyLoad) {}

    size_t states() const { return states_.size(); }
    const SideState& state(size_t index) const { return states_[index]; }

    // Figures of one point; the window comes from the pilots of its slew
    const nlohmann::json& point(size_t state, bool rising, double slew, double load) {
        auto key = std::make_tuple(state, rising, slew, load);
        auto found = points_.find(key);
        if (found != points_.end()) return found->second;

        ArcPoint point = base(state, rising, slew, load);
        auto settle = pilots(state, rising, slew);
        point.window = pointWindow(slew, load, lightLoad_, settle.first, heavyLoad_, settle.second,
                                   arc_.bench.settings.windowMargin);
        point.points = arc_.bench.settings.points;
        try {
            auto figures = simulate(context_, arc_.state(point, ngspice_), arc_.saves(), arc_.bench.corner.temperature,
                                    arc_.expects(point), pointFigures,
                                    [&](const Waveforms& waves) { return arc_.measure(point, waves); });
            return points_.emplace(key, figures).first->second;
        } catch (const MeasureError& error) {
            char text[200];
            std::snprintf(text, sizeof text, " (%s, input %s, slew %.4g ns, load %.4g pF, window %.4g ns)",
                          describe(states_[state].levels).c_str(), rising ? "rise" : "fall", slew, load, point.window);
            throw MeasureError(error.what() + std::string(text));
        }
    }

private:
    JobContext& context_;
    const ArcBench& arc_;
    std::vector<SideState> states_;
    std::string ngspice_;
    double lightLoad_, heavyLoad_;
    std::map<std::tuple<size_t, bool, double, double>, nlohmann::json> points_;
    std::map<std::tuple<size_t, bool, double>, std::pair<double, double>> pilots_;

    ArcPoint base(size_t state, bool rising, double slew, double load) const {
        ArcPoint point;
        point.side = states_[state].levels;
        point.positive = states_[state].positive;
        point.rising = rising;
        point.slew = slew;
        point.load = load;
        return point;
    }

    // Settling times at the lightest and heaviest load, each window doubled until the output settles
    std::pair<double, double> pilots(size_t state, bool rising, double slew) {
        auto key = std::make_tuple(state, rising, slew);
        auto found = pilots_.find(key);
        if (found != pilots_.end()) return found->second;
        const BenchSettings& settings = arc_.bench.settings;
        double settle[2] = {0, 0};
        for (int end = 0; end < 2; ++end) {
            ArcPoint pilot = base(state, rising, slew, end ? heavyLoad_ : lightLoad_);
            pilot.points = settings.pilotPoints;

            // Start from the settling time of the nearest quicker slew piloted so far, to save doublings
            double hint = 0;
            for (const auto& [other, times] : pilots_) {
                if (std::get<0>(other) == state && std::get<1>(other) == rising && std::get<2>(other) < slew)
                    hint = end ? times.second : times.first;
            }
            pilot.window = powerOfTwoWindow(slew, std::max(4 * arc_.waveform.duration(slew), hint));
            bool done = false;
            for (int attempt = 0; attempt <= settings.pilotDoublings && !done; ++attempt) {
                auto figures = simulate(context_, arc_.state(pilot, ngspice_), arc_.saves(),
                                        arc_.bench.corner.temperature, arc_.expects(pilot), pilotFigures,
                                        [&](const Waveforms& waves) { return arc_.settling(pilot, waves); });
                done = figures.at("settled").get<bool>();
                if (done) settle[end] = figures.at("time").get<double>() * 1e9;
                else pilot.window *= 2;
            }
            if (!done) {
                char text[200];
                std::snprintf(text, sizeof text, "pilot at %.4g ns and %.4g pF did not settle within %d doublings",
                              slew, pilot.load, settings.pilotDoublings);
                throw MeasureError(text);
            }
        }
        return pilots_[key] = {settle[0], settle[1]};
    }
};

// Miss of a lookup against the simulated value, as a multiple of the bound
struct Miss {
    double ratio = 0;
    std::string text;

    void take(double lookup, double simulated, const Bound& bound, const std::string& what) {
        double value = std::fabs(lookup - simulated) * 1e9 / bound.allowed(simulated * 1e9);
        if (value <= ratio) return;
        ratio = value;
        char line[240];
        std::snprintf(line, sizeof line, "%s: lookup %.5g ns, ngspice %.5g ns", what.c_str(), lookup * 1e9,
                      simulated * 1e9);
        text = line;
    }
};

// Worst miss over side states, edges, delay and transition of the bilinear lookup at (slew, load)
// inside the grid cell of the given corners
Miss lookupMiss(ArcRunner& runner, double slew, double load, double lowSlew, double highSlew, double lowLoad,
                double highLoad, const Bound& bound) {
    Miss miss;
    for (size_t state = 0; state < runner.states(); ++state) {
        for (bool rising : {true, false}) {
            const auto& simulated = runner.point(state, rising, slew, load);
            for (const char* figure : {"delay", "transition"}) {
                Matrix corners(2, std::vector<double>(2));
                for (int i = 0; i < 2; ++i)
                    for (int j = 0; j < 2; ++j)
                        corners[i][j] = runner.point(state, rising, i ? highSlew : lowSlew, j ? highLoad : lowLoad)
                                            .at(figure)
                                            .get<double>();
                double lookup = bilinear({lowSlew, highSlew}, {lowLoad, highLoad}, corners, slew, load);
                char what[160];
                std::snprintf(what, sizeof what, "%s of input %s at %.4g ns, %.4g pF", figure, rising ? "rise" : "fall",
                              slew, load);
                miss.take(lookup, simulated.at(figure).get<double>(), bound, what);
            }
        }
    }
    return miss;
}

nlohmann::json runArcJob(const nlohmann::json& job, JobContext& context) {
    const CellBench& bench = context.bench;
    std::string related = job.at("related_pin"), pin = job.at("pin");
    auto found = std::find_if(bench.cell.arcs.begin(), bench.cell.arcs.end(),
                              [&](const Arc& arc) { return arc.related_pin == related && arc.pin == pin; });
    if (found == bench.cell.arcs.end())
        throw std::runtime_error(bench.cell.source + " has no arc " + related + " to " + pin);

    Thresholds thresholds = job.at("thresholds").get<Thresholds>();
    DriverWaveform waveform = job.at("waveform").get<DriverWaveform>();
    ArcBench arc = makeArcBench(bench, *found, waveform, thresholds, job.at("deck").get<std::string>());
    context.deck = arc.deck;

    std::vector<double> slews = job.at("index_1"), loads = job.at("index_2");
    double capacitanceSlew = job.value("capacitance_slew", 0.0);
    Bound target{job.at("interpolation").at("relative").get<double>(), job.at("interpolation").at("absolute").get<double>()};
    int rounds = job.at("interpolation").at("rounds").get<int>();
    Function function = Function::parse(bench.cell.pin(pin).function);
    ArcRunner runner(context, arc, sensitisingStates(function, related, bench.cell.inputs()), context.session->version(),
                     loads.front(), loads.back());

    // Add index points where the lookup between points misses the target. A cell whose centre misses
    // is split along the axis whose edge midpoints miss; a miss on neither splits both. A job of an
    // anchor set only proposes the points, because the set's grids are refined together.
    bool propose = job.value("propose", false);
    std::vector<double> addedSlews, addedLoads, proposedSlews, proposedLoads;
    Miss worst;
    for (int round = 0;; ++round) {
        std::set<size_t> rows, columns;
        worst = Miss();
        for (size_t row = 0; row + 1 < slews.size(); ++row) {
            for (size_t column = 0; column + 1 < loads.size(); ++column) {
                double slew = 0.5 * (slews[row] + slews[row + 1]), load = 0.5 * (loads[column] + loads[column + 1]);
                double lowSlew = slews[row], highSlew = slews[row + 1], lowLoad = loads[column], highLoad = loads[column + 1];
                Miss centre = lookupMiss(runner, slew, load, lowSlew, highSlew, lowLoad, highLoad, target);
                if (centre.ratio > worst.ratio) worst = centre;
                if (centre.ratio <= 1) continue;
                double alongSlew =
                    std::max(lookupMiss(runner, slew, lowLoad, lowSlew, highSlew, lowLoad, highLoad, target).ratio,
                             lookupMiss(runner, slew, highLoad, lowSlew, highSlew, lowLoad, highLoad, target).ratio);
                double alongLoad =
                    std::max(lookupMiss(runner, lowSlew, load, lowSlew, highSlew, lowLoad, highLoad, target).ratio,
                             lookupMiss(runner, highSlew, load, lowSlew, highSlew, lowLoad, highLoad, target).ratio);
                bool neither = alongSlew <= 0.5 && alongLoad <= 0.5;
                if (alongSlew > 0.5 || neither) rows.insert(row);
                if (alongLoad > 0.5 || neither) columns.insert(column);
            }
        }
        *context.progress << context.name << ": round " << round << ", " << slews.size() << "x" << loads.size()
                          << " grid, worst centre at " << worst.ratio << " of the target (" << worst.text << "), "
                          << context.runs << " simulated, " << context.cached << " cached" << std::endl;
        if (propose) {
            for (size_t row : rows) proposedSlews.push_back(indexValue(0.5 * (slews[row] + slews[row + 1])));
            for (size_t column : columns) proposedLoads.push_back(indexValue(0.5 * (loads[column] + loads[column + 1])));
            break;
        }
        if (rows.empty() && columns.empty()) break;
        if (round == rounds)
            throw MeasureError("lookup between points still misses after " + std::to_string(rounds) +
                               " rounds of added points: " + worst.text);
        std::vector<double> newSlews, newLoads;
        for (size_t row : rows) newSlews.push_back(indexValue(0.5 * (slews[row] + slews[row + 1])));
        for (size_t column : columns) newLoads.push_back(indexValue(0.5 * (loads[column] + loads[column + 1])));
        addedSlews.insert(addedSlews.end(), newSlews.begin(), newSlews.end());
        addedLoads.insert(addedLoads.end(), newLoads.begin(), newLoads.end());
        slews.insert(slews.end(), newSlews.begin(), newSlews.end());
        loads.insert(loads.end(), newLoads.begin(), newLoads.end());
        std::sort(slews.begin(), slews.end());
        std::sort(loads.begin(), loads.end());
    }

    // Tables of each side state, the output edge deciding rise or fall
    nlohmann::json states = nlohmann::json::array();
    for (size_t state = 0; state < runner.states(); ++state) {
        Matrix cellRise = sized(slews.size(), loads.size()), cellFall = cellRise, riseTransition = cellRise,
               fallTransition = cellRise, risePower = cellRise, fallPower = cellRise;
        nlohmann::json result = {{"when", runner.state(state).when()}};
        for (size_t row = 0; row < slews.size(); ++row) {
            for (size_t column = 0; column < loads.size(); ++column) {
                for (bool rising : {true, false}) {
                    const auto& figures = runner.point(state, rising, slews[row], loads[column]);
                    EdgeEntry entry = edgeEntry(figures, loads[column], bench.corner.voltage);
                    bool rise = figures.at("output_edge").get<std::string>() == "rise";
                    (rise ? cellRise : cellFall)[row][column] = entry.delay;
                    (rise ? riseTransition : fallTransition)[row][column] = entry.transition;
                    (rise ? risePower : fallPower)[row][column] = entry.energy;
                    if (column == 0 && capacitanceSlew > 0 && std::fabs(slews[row] - capacitanceSlew) < 1e-12)
                        result[rising ? "rise_capacitance" : "fall_capacitance"] = entry.capacitance;
                }
            }
        }
        result["cell_rise"] = cellRise;
        result["cell_fall"] = cellFall;
        result["rise_transition"] = riseTransition;
        result["fall_transition"] = fallTransition;
        result["rise_power"] = risePower;
        result["fall_power"] = fallPower;
        states.push_back(result);
    }
    return {{"related_pin", related},
            {"pin", pin},
            {"index_1", slews},
            {"index_2", loads},
            {"states", states},
            {"interpolation", {{"added_slews", addedSlews}, {"added_loads", addedLoads}, {"worst", worst.text},
                               {"worst_of_target", worst.ratio}, {"proposed_slews", proposedSlews},
                               {"proposed_loads", proposedLoads}}}};
}

// Direct runs at a list of points of one arc: the slowest side state of each table at each point
nlohmann::json runPointsJob(const nlohmann::json& job, JobContext& context) {
    const CellBench& bench = context.bench;
    std::string related = job.at("related_pin"), pin = job.at("pin");
    auto found = std::find_if(bench.cell.arcs.begin(), bench.cell.arcs.end(),
                              [&](const Arc& arc) { return arc.related_pin == related && arc.pin == pin; });
    if (found == bench.cell.arcs.end())
        throw std::runtime_error(bench.cell.source + " has no arc " + related + " to " + pin);
    ArcBench arc = makeArcBench(bench, *found, job.at("waveform").get<DriverWaveform>(),
                                job.at("thresholds").get<Thresholds>(), job.at("deck").get<std::string>());
    context.deck = arc.deck;

    // Pilots at the grid's lightest and heaviest loads, as for the tables
    std::vector<double> loads = job.at("index_2");
    Function function = Function::parse(bench.cell.pin(pin).function);
    ArcRunner runner(context, arc, sensitisingStates(function, related, bench.cell.inputs()), context.session->version(),
                     loads.front(), loads.back());

    nlohmann::json points = nlohmann::json::array();
    for (const auto& place : job.at("points")) {
        double slew = place.at("slew").get<double>(), load = place.at("load").get<double>();
        std::map<std::string, double> tables = {
            {"cell_rise", 0}, {"cell_fall", 0}, {"rise_transition", 0}, {"fall_transition", 0}};
        for (size_t state = 0; state < runner.states(); ++state) {
            for (bool rising : {true, false}) {
                const auto& figures = runner.point(state, rising, slew, load);
                EdgeEntry entry = edgeEntry(figures, load, bench.corner.voltage);
                bool rise = figures.at("output_edge").get<std::string>() == "rise";
                double& delay = tables[rise ? "cell_rise" : "cell_fall"];
                double& transition = tables[rise ? "rise_transition" : "fall_transition"];
                delay = std::max(delay, entry.delay);
                transition = std::max(transition, entry.transition);
            }
        }
        nlohmann::json point = place;
        for (const auto& [table, value] : tables) {
            if (!(value > 0)) throw MeasureError(related + "-" + pin + ": no " + table + " was measured");
            point[table] = value;
        }
        points.push_back(point);
    }
    return {{"related_pin", related}, {"pin", pin}, {"points", points}};
}

nlohmann::json runLeakageJob(const nlohmann::json& job, JobContext& context) {
    const CellBench& bench = context.bench;
    const CellDescription& cell = bench.cell;
    auto fields = bench.deckFields();
    std::string inputs;
    for (const auto& input : cell.inputs()) inputs += sourceOf(input) + " " + input + " 0 dc 0\n";
    inputs.pop_back();
    fields["inputs"] = inputs;
    context.deck = DeckTemplate::load(job.at("deck").get<std::string>()).render(fields);
    std::string ngspice = context.session->version();
    const BenchSettings& settings = bench.settings;

    nlohmann::json states = nlohmann::json::array();
    for (const auto& when : cell.leakage_when) {
        Function condition = Function::parse(when);
        std::map<std::string, bool> levels;
        for (const auto& candidate : allStates(cell.inputs())) {
            if (condition.eval(candidate)) levels = candidate;
        }

        // One operating point at each gmin
        double power[2] = {0, 0};
        for (int pass = 0; pass < 2; ++pass) {
            double gmin = pass == 0 ? settings.gmin : settings.gminCheck;
            RunState state;
            state.deck = context.deck;
            state.process = bench.corner.process;
            state.commands = bench.stateCommands(gmin);
            for (const auto& [input, high] : levels)
                state.commands.push_back("alter @" + sourceOf(input) + "[dc] = " + deckNumber(bench.level(high)));
            state.analysis = "op";
            state.ngspice = ngspice;
            state.kit = bench.kit.version;

            std::vector<std::string> saves = bench.supplySaves();
            std::vector<Expect> expects = bench.supplyExpects();
            for (const auto& [input, high] : levels) {
                saves.push_back("v(" + input + ")");
                expects.push_back({"v(" + input + ")", bench.level(high)});
            }
            for (const auto& pin : cell.pins) {
                if (pin.direction == "output") saves.push_back("v(" + pin.name + ")");
            }
            auto figures = simulate(context, state, saves, bench.corner.temperature, expects, leakageFigures,
                                    [&](const Waveforms& waves) {
                nlohmann::json figures;
                Trace supply = bench.supplyPower(waves);
                figures["power"] = supply.value.front();
                for (const auto& pin : cell.pins) {
                    if (pin.direction == "output") figures["outputs"][pin.name] = waves.vector("v(" + pin.name + ")").front();
                }
                return figures;
            });

            // The outputs must sit at the function's level
            for (const auto& pin : cell.pins) {
                if (pin.direction != "output") continue;
                double expected = bench.level(Function::parse(pin.function).eval(levels));
                double value = figures.at("outputs").at(pin.name).get<double>();
                if (std::fabs(value - expected) > 0.1 * bench.corner.voltage) {
                    char text[200];
                    std::snprintf(text, sizeof text, "leakage state %s: output %s is %.4g V, not %.4g V", when.c_str(),
                                  pin.name.c_str(), value, expected);
                    throw MeasureError(text);
                }
            }
            power[pass] = figures.at("power").get<double>();
        }
        if (!(power[0] > 0) || !(power[1] > 0)) {
            char text[200];
            std::snprintf(text, sizeof text, "leakage state %s draws %.4g W at gmin %g and %.4g W at %g", when.c_str(),
                          power[0], settings.gmin, power[1], settings.gminCheck);
            throw MeasureError(text);
        }
        double difference = std::fabs(power[0] - power[1]);
        if (difference > std::max(settings.leakageTolerance * power[1], settings.leakageFloor * bench.corner.voltage)) {
            char text[240];
            std::snprintf(text, sizeof text,
                          "leakage state %s depends on gmin: %.6g nW at %g against %.6g nW at %g", when.c_str(),
                          power[0] * 1e9, settings.gmin, power[1] * 1e9, settings.gminCheck);
            throw MeasureError(text);
        }
        states.push_back({{"when", when}, {"power", power[0] * 1e9}, {"power_check", power[1] * 1e9}});
        *context.progress << context.name << " leakage " << when << ": " << power[0] * 1e9 << " nW" << std::endl;
    }
    return {{"leakage", states}};
}

}  // namespace

nlohmann::json runJob(const nlohmann::json& job, std::ostream& progress) {
    if (job.at("kind") == "devices") return runDeviceJob(job, progress);
    std::string folder = job.value("folder", "");
    std::string name = job.at("name").get<std::string>();
    Session session(folder.empty() ? "" : folder + "/" + safe(name) + ".ngspice.log");
    JobContext context{openBench(job), name, Cache(job.at("cache").get<std::string>()), nullptr, {}, false, 0, 0, {}, nullptr};
    context.session = &session;
    context.progress = &progress;
    nlohmann::json result;
    std::string kind = job.at("kind");
    try {
        if (kind == "arc") result = runArcJob(job, context);
        else if (kind == "leakage") result = runLeakageJob(job, context);
        else if (kind == "points") result = runPointsJob(job, context);
        else throw std::runtime_error("unknown job kind " + kind);
    } catch (...) {
        // Keep the deck beside the failed job's ngspice log
        if (!folder.empty() && !context.deck.empty()) writeText(folder + "/" + safe(name) + ".sp", context.deck);
        throw;
    }
    result["runs"] = context.runs;
    result["keys"] = context.keys;
    result["cached"] = context.cached;
    return result;
}

int workerMain(const std::string& jobFile, const std::string& folder) {
    nlohmann::json job;
    try {
        job = readJson(jobFile);
        job["folder"] = fs::absolute(folder).string();
        fs::create_directories(folder);

        // Work in the run folder: ngspice writes model reports into the current folder
        fs::current_path(folder);
        nlohmann::json result = runJob(job, std::cout);
        writeText(job.at("output").get<std::string>(), result.dump(1));
        std::cout << "done: " << job.at("output").get<std::string>() << std::endl;
        return 0;
    } catch (const std::exception& error) {
        std::string name = job.is_object() && job.contains("name") ? job["name"].get<std::string>() : jobFile;
        std::string where = job.is_object() && job.contains("folder") ? job["folder"].get<std::string>() : folder;
        std::cerr << "job " << name << " failed: " << error.what() << "\n  job file: " << jobFile
                  << "\n  run folder: " << where << "\n  deck: " << where << "/" << safe(name) << ".sp"
                  << "\n  ngspice output: " << where << "/" << safe(name) << ".ngspice.log" << std::endl;
        return 1;
    }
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

struct ArcJob {
    const CellDescription* cell = nullptr;
    const Arc* arc = nullptr;
    std::vector<double> slews;  // shipped axis and any appended slews
    std::vector<double> loads;  // shipped axis, and any loads an anchor set added
    nlohmann::json output;
};

double greatestTransition(const std::vector<ArcJob>& arcs) {
    double greatest = 0;
    for (const auto& job : arcs) {
        for (const auto& state : job.output.at("states")) {
            for (const char* table : {"rise_transition", "fall_transition"})
                greatest = std::max(greatest, spare::greatest(state.at(table).get<Matrix>()));
        }
    }
    return greatest;
}

// Job files of one process and temperature, and the pool that runs them
class Jobs {
public:
    Jobs(const Plan& plan, const ShippedLibrary& shipped, const CharacteriseOptions& options, std::ostream& progress)
        : plan_(plan), options_(options), progress_(progress) {
        build_ = fs::absolute(options.build).string();
        root_ = fs::absolute(options.root).string();
        thresholds_ = shipped.thresholds();
        waveform_ = shipped.driverWaveform();

        // Lookups between points are held to half the unseen-points bound, to leave room for another simulator setup
        AccuracyBounds bounds = readAccuracy(root_ + "/spec/accuracy.toml");
        interpolation_ = {{"relative", 0.5 * bounds.unseenPoints.relative},
                          {"absolute", 0.5 * bounds.unseenPoints.absolute},
                          {"rounds", 3}};
    }

    const std::string& build() const { return build_; }

    nlohmann::json base(const Corner& corner, const CellDescription& cell, const std::string& kind,
                        const std::string& name) const {
        std::string stem = build_ + "/jobs/" + corner.name + "/" + cell.name + "/" + safe(name);
        return {{"kind", kind},
                {"name", corner.name + " " + cell.name + " " + name},
                {"kit", plan_.kit},
                {"library", plan_.library},
                {"cell_file", fs::absolute(cell.source).string()},
                {"corner", corner.name},
                {"cache", build_ + "/cache"},
                {"output", stem + ".json"},
                {"job_file", stem + ".job.json"}};
    }

    nlohmann::json leakage(const Corner& corner, const CellDescription& cell) const {
        auto spec = base(corner, cell, "leakage", "leakage");
        spec["deck"] = root_ + "/decks/leakage.sp";
        return spec;
    }

    nlohmann::json arc(const Corner& corner, const ArcJob& arc, const Grid& grid, bool propose) const {
        auto spec = base(corner, *arc.cell, "arc", arc.arc->related_pin + "-" + arc.arc->pin);
        spec["related_pin"] = arc.arc->related_pin;
        spec["pin"] = arc.arc->pin;
        spec["index_1"] = arc.slews;
        spec["index_2"] = arc.loads.empty() ? grid.index_2 : arc.loads;
        spec["capacitance_slew"] = grid.index_1[(grid.index_1.size() - 1) / 2];
        spec["thresholds"] = thresholds_;
        spec["waveform"] = waveform_;
        spec["interpolation"] = interpolation_;
        spec["deck"] = root_ + "/decks/arc.sp";
        if (propose) spec["propose"] = true;
        return spec;
    }

    // Runs the jobs; a failed one fails the whole, and every finished run stays cached
    std::vector<nlohmann::json> submit(const std::string& label, const std::vector<nlohmann::json>& specs) {
        auto outputs = runJobFiles(specs, options_.program, options_.jobs, build_ + "/runs", label, progress_);
        int simulated = 0, cached = 0;
        for (size_t i = 0; i < specs.size(); ++i) {
            simulated += outputs[i].at("runs").get<int>();
            cached += outputs[i].at("cached").get<int>();
            for (const auto& key : outputs[i].at("keys"))
                runs_[specs[i].at("corner").get<std::string>()].insert(key.get<std::string>());
        }
        progress_ << label << ": " << specs.size() << " jobs, " << simulated << " ngspice runs, " << cached
                  << " taken from the cache" << std::endl;
        return outputs;
    }

    // Distinct runs each corner's figures rest on, simulated now or earlier
    int runs(const std::string& corner) const {
        return runs_.count(corner) ? static_cast<int>(runs_.at(corner).size()) : 0;
    }

private:
    const Plan& plan_;
    const CharacteriseOptions& options_;
    std::ostream& progress_;
    std::string build_, root_;
    nlohmann::json thresholds_, waveform_, interpolation_;
    std::map<std::string, std::set<std::string>> runs_;
};

std::string arcKey(const ArcJob& arc) { return arc.cell->name + " " + arc.arc->related_pin + " " + arc.arc->pin; }

// Tables of every cell at a corner, the slowest side state entry by entry, written to build/tables
std::vector<CellTables> writeTables(const Corner& corner, const std::vector<CellDescription>& cells,
                                    const std::vector<ArcJob>& arcs, const std::map<std::string, nlohmann::json>& leakage,
                                    const std::string& build, int runs) {
    std::vector<CellTables> tables;
    for (const auto& cell : cells) {
        CellTables result;
        result.cell = cell.name;
        result.corner = corner.name;
        result.process = corner.process;
        result.voltage = corner.voltage;
        result.temperature = corner.temperature;
        std::map<std::string, PinFigures> pins;
        for (const auto& job : arcs) {
            if (job.cell != &cell) continue;
            const nlohmann::json& output = job.output;
            ArcTables arc;
            arc.related_pin = job.arc->related_pin;
            arc.pin = job.arc->pin;
            arc.timing_sense = job.arc->timing_sense;
            arc.timing_type = job.arc->timing_type;
            arc.index_1 = output.at("index_1").get<std::vector<double>>();
            arc.index_2 = output.at("index_2").get<std::vector<double>>();
            auto slowestOf = [&](const std::string& table) {
                std::vector<Matrix> perState;
                for (const auto& state : output.at("states")) perState.push_back(state.at(table).get<Matrix>());
                return slowest(perState);
            };
            arc.cell_rise = slowestOf("cell_rise");
            arc.cell_fall = slowestOf("cell_fall");
            arc.rise_transition = slowestOf("rise_transition");
            arc.fall_transition = slowestOf("fall_transition");
            arc.rise_power = slowestOf("rise_power");
            arc.fall_power = slowestOf("fall_power");
            result.arcs.push_back(arc);

            // Input capacitance: the greatest over the pin's arcs and side states
            PinFigures& pin = pins[arc.related_pin];
            pin.name = arc.related_pin;
            for (const auto& state : output.at("states")) {
                if (!state.contains("rise_capacitance") || !state.contains("fall_capacitance"))
                    throw std::runtime_error(cell.name + " " + arc.related_pin + ": no capacitance was measured");
                pin.rise_capacitance = std::max(pin.rise_capacitance, state.at("rise_capacitance").get<double>());
                pin.fall_capacitance = std::max(pin.fall_capacitance, state.at("fall_capacitance").get<double>());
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

// Every arc of the cells on its shipped grid; the loads are carried only where an anchor set adds to them
std::vector<ArcJob> shippedArcs(const ShippedLibrary& shipped, const std::vector<CellDescription>& cells,
                                bool carryLoads, std::map<std::string, Grid>& grids) {
    std::vector<ArcJob> arcs;
    for (const auto& cell : cells) {
        for (const auto& arc : cell.arcs) {
            Grid grid = shipped.timingGrid(cell.name, arc.pin, arc.related_pin);
            arcs.push_back({&cell, &arc, grid.index_1, carryLoads ? grid.index_2 : std::vector<double>{}, {}});
            grids[arcKey(arcs.back())] = grid;
        }
    }
    return arcs;
}

// Rerun the arcs at a corner with slews past the shipped axis until every output transition lies inside it
void appendSlews(Jobs& jobs, const Corner& corner, std::vector<ArcJob>& arcs, const std::map<std::string, Grid>& grids,
                 bool propose, const std::string& label, std::ostream& progress) {
    for (int round = 1;; ++round) {
        double greatest = greatestTransition(arcs);
        std::vector<nlohmann::json> more;
        std::vector<size_t> owners;
        for (size_t i = 0; i < arcs.size(); ++i) {
            auto added = appendedSlews(arcs[i].slews, greatest, BenchSettings().appendedSlews);
            if (added.empty()) continue;
            arcs[i].slews.insert(arcs[i].slews.end(), added.begin(), added.end());
            more.push_back(jobs.arc(corner, arcs[i], grids.at(arcKey(arcs[i])), propose));
            owners.push_back(i);
        }
        if (more.empty()) return;
        if (round > 3) throw std::runtime_error(label + ": slew axis still short after 3 rounds");
        progress << label << ": output transitions at " << corner.name << " reach " << greatest
                 << " ns, past the slew axis; appending slews" << std::endl;
        auto rerun = jobs.submit(label, more);
        for (size_t k = 0; k < more.size(); ++k) arcs[owners[k]].output = rerun[k];
    }
}

}  // namespace

std::vector<CellTables> characteriseCorner(const Plan& plan, const Kit& kit, const Corner& corner,
                                           const std::vector<CellDescription>& cells,
                                           const CharacteriseOptions& options, std::ostream& progress) {
    ShippedLibrary shipped = shippedFor(kit, corner, cells, progress);
    Jobs jobs(plan, shipped, options, progress);

    // The shipped grids and the leakage states
    std::map<std::string, Grid> grids;
    std::vector<ArcJob> arcs = shippedArcs(shipped, cells, false, grids);
    std::vector<nlohmann::json> specs;
    for (const auto& arc : arcs) specs.push_back(jobs.arc(corner, arc, grids.at(arcKey(arc)), false));
    for (const auto& cell : cells) specs.push_back(jobs.leakage(corner, cell));
    auto outputs = jobs.submit(corner.name, specs);
    for (size_t i = 0; i < arcs.size(); ++i) arcs[i].output = outputs[i];
    std::map<std::string, nlohmann::json> leakage;
    for (size_t k = 0; k < cells.size(); ++k) leakage[cells[k].name] = outputs[arcs.size() + k];

    appendSlews(jobs, corner, arcs, grids, false, corner.name, progress);
    return writeTables(corner, cells, arcs, leakage, jobs.build(), jobs.runs(corner.name));
}

DirectPoints runDirectPoints(const Plan& plan, const Kit& kit, const Corner& corner,
                             const std::vector<CellDescription>& cells, const std::vector<PointRequest>& requests,
                             const CharacteriseOptions& options, std::ostream& progress) {
    ShippedLibrary shipped = shippedFor(kit, corner, cells, progress);
    Jobs jobs(plan, shipped, options, progress);
    std::vector<nlohmann::json> specs;
    for (const auto& request : requests) {
        ArcJob arc{request.cell, request.arc, {}, request.loads, {}};
        Grid grid = shipped.timingGrid(request.cell->name, request.arc->pin, request.arc->related_pin);
        auto spec = jobs.arc(corner, arc, grid, false);
        spec["kind"] = "points";
        spec["name"] = corner.name + " " + request.cell->name + " " + request.arc->related_pin + "-" + request.arc->pin +
                       " points";
        std::string stem = spec.at("output").get<std::string>();
        stem = stem.substr(0, stem.size() - 5) + "-points";
        spec["output"] = stem + ".json";
        spec["job_file"] = stem + ".job.json";
        spec.erase("index_1");
        for (const auto& [slew, load] : request.points) spec["points"].push_back({{"slew", slew}, {"load", load}});
        specs.push_back(spec);
    }
    for (const auto& cell : cells) specs.push_back(jobs.leakage(corner, cell));
    auto outputs = jobs.submit(corner.name, specs);

    DirectPoints result;
    for (size_t i = 0; i < requests.size(); ++i) result.arcs.push_back(outputs[i]);
    for (size_t k = 0; k < cells.size(); ++k) result.leakage[cells[k].name] = outputs[requests.size() + k];
    result.runs = jobs.runs(corner.name);
    return result;
}

std::vector<std::vector<CellTables>> characteriseAnchors(const Plan& plan, const Kit& kit,
                                                         const std::vector<Corner>& anchors,
                                                         const std::vector<CellDescription>& cells,
                                                         const CharacteriseOptions& options, std::ostream& progress) {
    if (anchors.empty()) throw std::runtime_error("an anchor set needs one corner at least");
    const Corner& lowest = *std::min_element(anchors.begin(), anchors.end(),
                                             [](const Corner& a, const Corner& b) { return a.voltage < b.voltage; });
    std::string label = lowest.process + " " + deckNumber(lowest.temperature) + " C anchors";
    for (const auto& anchor : anchors) {
        if (anchor.process != lowest.process || std::fabs(anchor.temperature - lowest.temperature) > 1e-9)
            throw std::runtime_error(label + ": " + anchor.name + " is of another process or temperature");
        if (nearestShippedLiberty(kit, anchor) != nearestShippedLiberty(kit, lowest))
            throw std::runtime_error(label + ": " + anchor.name + " and " + lowest.name + " take their grids from "
                                     "different shipped libraries");
    }
    ShippedLibrary shipped = shippedFor(kit, lowest, cells, progress);
    Jobs jobs(plan, shipped, options, progress);

    // Shipped grids at the lowest anchor, and the leakage states of every anchor
    std::map<std::string, Grid> grids;
    std::vector<ArcJob> arcs = shippedArcs(shipped, cells, true, grids);
    std::vector<nlohmann::json> specs;
    for (const auto& arc : arcs) specs.push_back(jobs.arc(lowest, arc, grids.at(arcKey(arc)), true));
    for (const auto& anchor : anchors) {
        for (const auto& cell : cells) specs.push_back(jobs.leakage(anchor, cell));
    }
    auto outputs = jobs.submit(label, specs);
    for (size_t i = 0; i < arcs.size(); ++i) arcs[i].output = outputs[i];
    std::map<std::string, std::map<std::string, nlohmann::json>> leakage;
    size_t next = arcs.size();
    for (const auto& anchor : anchors) {
        for (const auto& cell : cells) leakage[anchor.name][cell.name] = outputs[next++];
    }

    // Append slews for the lowest anchor, which is the slowest
    appendSlews(jobs, lowest, arcs, grids, true, label, progress);

    // Refine every anchor's grid together: the points any anchor proposes join every anchor's grid
    std::vector<std::vector<ArcJob>> perAnchor(anchors.size(), arcs);
    int rounds = 3;
    for (int round = 0;; ++round) {
        specs.clear();
        for (size_t a = 0; a < anchors.size(); ++a) {
            for (size_t i = 0; i < arcs.size(); ++i) {
                perAnchor[a][i].slews = arcs[i].slews;
                perAnchor[a][i].loads = arcs[i].loads;
                specs.push_back(jobs.arc(anchors[a], perAnchor[a][i], grids.at(arcKey(arcs[i])), true));
            }
        }
        outputs = jobs.submit(label, specs);
        bool added = false;
        for (size_t i = 0; i < arcs.size(); ++i) {
            std::vector<std::vector<double>> slews, loads;
            for (size_t a = 0; a < anchors.size(); ++a) {
                const nlohmann::json& output = outputs[a * arcs.size() + i];
                perAnchor[a][i].output = output;
                slews.push_back(output.at("interpolation").at("proposed_slews").get<std::vector<double>>());
                loads.push_back(output.at("interpolation").at("proposed_loads").get<std::vector<double>>());
            }
            size_t before = arcs[i].slews.size() + arcs[i].loads.size();
            arcs[i].slews = joinProposals(arcs[i].slews, slews);
            arcs[i].loads = joinProposals(arcs[i].loads, loads);
            added |= arcs[i].slews.size() + arcs[i].loads.size() > before;
        }
        progress << label << ": refinement round " << round << (added ? ", points added" : ", every lookup holds")
                 << std::endl;
        if (!added) break;
        if (round == rounds) {
            std::string worst;
            for (const auto& output : outputs) {
                const auto& interpolation = output.at("interpolation");
                if (!interpolation.at("proposed_slews").empty() || !interpolation.at("proposed_loads").empty())
                    worst += "\n  " + output.at("related_pin").get<std::string>() + "-" +
                             output.at("pin").get<std::string>() + ": " + interpolation.at("worst").get<std::string>();
            }
            throw std::runtime_error(label + ": lookup between points still misses after " + std::to_string(rounds) +
                                     " rounds of added points:" + worst);
        }
    }

    std::vector<std::vector<CellTables>> tables;
    for (size_t a = 0; a < anchors.size(); ++a)
        tables.push_back(writeTables(anchors[a], cells, perAnchor[a], leakage.at(anchors[a].name), jobs.build(),
                                     jobs.runs(anchors[a].name)));
    return tables;
}

}  // namespace spare

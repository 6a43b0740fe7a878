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
#include "app/refine.h"
#include "devices/stage.h"
#include "jobs/files.h"
#include "jobs/pool.h"
#include "liberty/function.h"
#include "liberty/reader.h"
#include "measure/table.h"
#include "spice/deck.h"
#include "spice/worker_session.h"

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
    for (const auto& pg : cell.pg_pins) lines += sourceOf(pg.name) + " " + pg.name + " 0 dc 0\n";
    if (!lines.empty()) lines.pop_back();
    return lines;
}

std::vector<std::string> CellBench::stateCommands(double gmin) const {
    std::vector<std::string> commands = {"option temp=" + deckNumber(corner.temperature), "option gmin=" + deckNumber(gmin)};
    for (const auto& pg : cell.pg_pins)
        commands.push_back("alter @" + sourceOf(pg.name) + "[dc] = " + deckNumber(pgVoltage(pg.name)));
    return commands;
}

std::vector<std::string> CellBench::inputCommands(const std::string& input, bool high) const {
    std::string volts = deckNumber(level(high));
    return {"alter @" + sourceOf(input) + "[dc] = " + volts,
            "alter @" + sourceOf(input) + "[pwl] = [ 0 " + volts + " 1 " + volts + " ]"};
}

std::string CellBench::deck(const std::string& pin, const std::string& deckTemplate) const {
    auto fields = deckFields();
    fields["pin"] = pin;
    std::string inputs;
    for (const auto& input : cell.inputs()) inputs += sourceOf(input) + " " + input + " 0 dc 0 pwl(0 0 1 0)\n";
    if (!inputs.empty()) inputs.pop_back();
    fields["inputs"] = inputs;
    return DeckTemplate::load(deckTemplate).render(fields);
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
    return ArcBench{bench, arc, waveform, thresholds, bench.deck(arc.pin, deckTemplate)};
}

double ArcBench::edgeAt(const ArcPoint& point) const { return point.window / 32; }

std::vector<std::string> ArcBench::commands(const ArcPoint& point) const {
    std::vector<std::string> lines = bench.stateCommands(bench.settings.gmin);
    for (const auto& [input, high] : point.side) {
        auto held = bench.inputCommands(input, high);
        lines.insert(lines.end(), held.begin(), held.end());
    }
    auto points = edge(waveform, point.slew, bench.corner.voltage, point.rising, edgeAt(point));
    for (auto& [time, volts] : points) time *= 1e-9;
    lines.push_back("alter @" + sourceOf(arc.related_pin) + "[dc] = " + deckNumber(bench.level(!point.rising)));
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
    WorkerSession* session = nullptr;
    std::string deck;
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
        return measure(context.session->with(context.deck).run(state.commands, saves, state.analysis, temperature,
                                                               expects));
    }, count);
    context.runs = count.runs;
    context.cached = count.cached;
    return result;
}

// Runs of one arc: pilots per slew and edge, then points, each from the cache when it is there. A
// pilot depends only on its own slew, so that a point's window is the same in whichever job it runs.
class ArcRunner {
public:
    ArcRunner(JobContext& context, const ArcBench& arc, std::vector<SideState> states, std::string ngspice,
              double lightLoad, double heavyLoad)
        : context_(context), arc_(arc), states_(std::move(states)), ngspice_(std::move(ngspice)),
          lightLoad_(lightLoad), heavyLoad_(heavyLoad) {}

    size_t states() const { return states_.size(); }
    std::string when(size_t state) const { return states_[state].when(); }

    // Figures of one point; the window comes from the pilots of its slew
    nlohmann::json point(size_t state, bool rising, double slew, double load) {
        ArcPoint point = base(state, rising, slew, load);
        auto settle = pilots(state, rising, slew);
        point.window = pointWindow(slew, load, lightLoad_, settle.first, heavyLoad_, settle.second,
                                   arc_.bench.settings.windowMargin);
        point.points = arc_.bench.settings.points;
        try {
            return simulate(context_, arc_.state(point, ngspice_), arc_.saves(), arc_.bench.corner.temperature,
                            arc_.expects(point), pointFigures,
                            [&](const Waveforms& waves) { return arc_.measure(point, waves); });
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

    // Settling times at the lightest and heaviest load, each window doubled from four ramps until the
    // output settles
    std::pair<double, double> pilots(size_t state, bool rising, double slew) {
        auto key = std::make_tuple(state, rising, slew);
        auto found = pilots_.find(key);
        if (found != pilots_.end()) return found->second;
        const BenchSettings& settings = arc_.bench.settings;
        double settle[2] = {0, 0};
        for (int end = 0; end < 2; ++end) {
            ArcPoint pilot = base(state, rising, slew, end ? heavyLoad_ : lightLoad_);
            pilot.points = settings.pilotPoints;
            pilot.window = powerOfTwoWindow(slew, 4 * arc_.waveform.duration(slew));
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

const Arc& findArc(const CellBench& bench, const std::string& related, const std::string& pin) {
    auto found = std::find_if(bench.cell.arcs.begin(), bench.cell.arcs.end(),
                              [&](const Arc& arc) { return arc.related_pin == related && arc.pin == pin; });
    if (found == bench.cell.arcs.end())
        throw std::runtime_error(bench.cell.source + " has no arc " + related + " to " + pin);
    return *found;
}

// Every side state and input edge of an arc at the job's places, pilots at the grid's lightest and
// heaviest loads
nlohmann::json runArcJob(const nlohmann::json& job, JobContext& context) {
    const CellBench& bench = context.bench;
    std::string related = job.at("related_pin"), pin = job.at("pin");
    const Arc& arc = findArc(bench, related, pin);
    ArcBench arcBench = makeArcBench(bench, arc, job.at("waveform").get<DriverWaveform>(),
                                     job.at("thresholds").get<Thresholds>(), job.at("deck").get<std::string>());
    context.deck = arcBench.deck;

    std::vector<double> pilotLoads = job.at("pilot_loads");
    if (pilotLoads.size() != 2) throw std::runtime_error("pilot_loads needs the lightest and heaviest load");
    Function function = Function::parse(bench.cell.pin(pin).function);
    ArcRunner runner(context, arcBench, sensitisingStates(function, related, bench.cell.inputs()),
                     context.session->version(), pilotLoads[0], pilotLoads[1]);

    nlohmann::json points = nlohmann::json::array();
    for (const auto& place : job.at("places")) {
        double slew = place.at("slew").get<double>(), load = place.at("load").get<double>();
        for (size_t state = 0; state < runner.states(); ++state) {
            for (bool rising : {true, false})
                points.push_back({{"slew", slew},
                                  {"load", load},
                                  {"state", state},
                                  {"when", runner.when(state)},
                                  {"rising", rising},
                                  {"figures", runner.point(state, rising, slew, load)}});
        }
    }
    *context.progress << context.name << ": " << job.at("places").size() << " points, " << context.runs
                      << " simulated, " << context.cached << " cached" << std::endl;
    return {{"related_pin", related}, {"pin", pin}, {"points", points}};
}

nlohmann::json runLeakageJob(const nlohmann::json& job, JobContext& context) {
    const CellBench& bench = context.bench;
    const CellDescription& cell = bench.cell;
    context.deck = bench.deck(job.at("pin").get<std::string>(), job.at("deck").get<std::string>());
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
            for (const auto& [input, high] : levels) {
                auto held = bench.inputCommands(input, high);
                state.commands.insert(state.commands.end(), held.begin(), held.end());
            }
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

nlohmann::json runJob(const nlohmann::json& job, std::ostream& progress, WorkerSession& session) {
    if (job.at("kind") == "devices") return runDeviceJob(job, progress, session);
    std::string folder = job.value("folder", "");
    std::string name = job.at("name").get<std::string>();
    int loadsBefore = session.loads();
    JobContext context{openBench(job), name, Cache(job.at("cache").get<std::string>()), &session, {}, 0, 0, {}, &progress};
    nlohmann::json result;
    std::string kind = job.at("kind");
    try {
        if (kind == "arc") result = runArcJob(job, context);
        else if (kind == "leakage") result = runLeakageJob(job, context);
        else throw std::runtime_error("unknown job kind " + kind);
    } catch (...) {
        // Keep the deck beside the worker's ngspice log
        if (!folder.empty() && !context.deck.empty()) writeText(folder + "/" + safe(name) + ".sp", context.deck);
        throw;
    }
    result["runs"] = context.runs;
    result["keys"] = context.keys;
    result["cached"] = context.cached;
    result["loads"] = session.loads() - loadsBefore;
    return result;
}

namespace {

// One job file in the run folder; false when it failed, with the reason on stderr
bool runJobFile(const std::string& jobFile, const std::string& folder, WorkerSession& session) {
    nlohmann::json job;
    try {
        job = readJson(jobFile);
        job["folder"] = folder;
        nlohmann::json result = runJob(job, std::cout, session);
        writeText(job.at("output").get<std::string>(), result.dump(1));
        std::cout << "done: " << job.at("output").get<std::string>() << std::endl;
        return true;
    } catch (const std::exception& error) {
        std::string name = job.is_object() && job.contains("name") ? job["name"].get<std::string>() : jobFile;
        std::cerr << "job " << name << " failed: " << error.what() << "\n  job file: " << jobFile
                  << "\n  run folder: " << folder << "\n  deck: " << folder << "/" << safe(name) << ".sp"
                  << "\n  ngspice output: " << session.log() << std::endl;
        return false;
    }
}

}  // namespace

int workerMain(const std::string& jobFile, const std::string& folder, bool serve) {
    std::string where;
    try {
        fs::create_directories(folder);
        where = fs::absolute(folder).string();

        // Work in the run folder: ngspice writes model reports into the current folder
        fs::current_path(where);
    } catch (const std::exception& error) {
        std::cerr << "worker: cannot use run folder " << folder << ": " << error.what() << std::endl;
        return 1;
    }
    WorkerSession session(where + "/ngspice-" + std::to_string(::getpid()) + ".log");
    if (!serve) return runJobFile(jobFile, where, session) ? 0 : 1;

    // One job file a line on stdin, its status a line on descriptor 3; a failed job ends the worker,
    // because its session may be left in any state
    for (std::string line; std::getline(std::cin, line);) {
        bool ok = runJobFile(line, where, session);
        std::string status = ok ? "0\n" : "1\n";
        if (::write(3, status.data(), status.size()) != static_cast<ssize_t>(status.size())) return 1;
        if (!ok) return 1;
    }
    return 0;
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

// One arc at one corner: its runs so far and the refinement that asks for more
struct ArcWork {
    const CellDescription* cell = nullptr;
    const Arc* arc = nullptr;
    const Corner* corner = nullptr;
    Grid shipped;
    PointStore store;
    std::unique_ptr<Refinement> refinement;
    int outstanding = 0;  // jobs of the current step not yet in
    int jointRound = 0;   // refinement rounds of an anchor set

    std::string label() const { return corner->name + " " + cell->name + " " + arc->related_pin + "-" + arc->pin; }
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

        // Lookups between points are held to half the unseen-points bound, to leave room for another simulator setup
        AccuracyBounds bounds = readAccuracy(root_ + "/spec/accuracy.toml");
        target_ = {0.5 * bounds.unseenPoints.relative, 0.5 * bounds.unseenPoints.absolute};
    }

    const std::string& build() const { return build_; }
    const Bound& target() const { return target_; }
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

    nlohmann::json leakage(const Corner& corner, const CellDescription& cell) {
        std::string pin;
        for (const auto& candidate : cell.pins)
            if (candidate.direction == "output" && pin.empty()) pin = candidate.name;
        if (pin.empty()) throw std::runtime_error(cell.source + ": the cell has no output pin");
        auto spec = base(corner, cell, "leakage", "leakage", pin);
        spec["pin"] = pin;
        return spec;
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
        spec["waveform"] = waveform_;
        return spec;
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
                specs.push_back(arc(*work.corner, *work.cell, *work.arc, places, work.refinement->loads()));
                owners_[specs.back().at("job_file").get<std::string>()] = &work;
            }
        } catch (const std::exception& error) {
            failures_ += "\n  " + work.label() + ": " + error.what();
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
                } catch (const std::exception& error) {
                    failures_ += "\n  " + current->label() + ": " + error.what();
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
                count(spec, output);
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
                std::vector<Place> asked;
                for (const auto& place : spec.at("places"))
                    asked.push_back({place.at("slew").get<double>(), place.at("load").get<double>()});
                storePoints(work.store, asked, output.at("points"));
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

    // Distinct runs each corner's figures rest on, simulated now or earlier
    int runs(const std::string& corner) const {
        return runs_.count(corner) ? static_cast<int>(runs_.at(corner).size()) : 0;
    }

    // The pool's figures so far, one line in build/runs/stats.jsonl
    void record() {
        progress_ << label_ << ": " << pool_->stats().jobs << " jobs, " << simulated_ << " ngspice runs, " << cached_
                  << " taken from the cache, " << loads_ << " model loads" << std::endl;
        appendStats(build_ + "/runs/stats.jsonl", label_, pool_->stats(), loads_, simulated_, cached_);
    }

private:
    const Plan& plan_;
    const CharacteriseOptions& options_;
    std::ostream& progress_;
    std::string label_, build_, root_;
    nlohmann::json thresholds_, waveform_;
    Bound target_;
    std::unique_ptr<Pool> pool_;
    int count_ = 0, simulated_ = 0, cached_ = 0, loads_ = 0;
    std::map<std::string, ArcWork*> owners_;
    std::string failures_;
    std::map<std::string, std::set<std::string>> runs_;

    void count(const nlohmann::json& spec, const nlohmann::json& output) {
        simulated_ += output.at("runs").get<int>();
        cached_ += output.at("cached").get<int>();
        loads_ += output.at("loads").get<int>();
        for (const auto& key : output.at("keys")) runs_[spec.at("corner").get<std::string>()].insert(key.get<std::string>());
    }
};

// Table entries of one side state from the runs of a grid
struct StateTables {
    Matrix cellRise, cellFall, riseTransition, fallTransition, risePower, fallPower;
};

StateTables stateTables(const ArcWork& work, std::size_t state, double voltage) {
    const auto& slews = work.refinement->slews();
    const auto& loads = work.refinement->loads();
    Matrix empty = sized(slews.size(), loads.size());
    StateTables tables{empty, empty, empty, empty, empty, empty};
    for (std::size_t row = 0; row < slews.size(); ++row) {
        for (std::size_t column = 0; column < loads.size(); ++column) {
            for (bool rising : {true, false}) {
                const auto& figures = work.store.at(state, rising, slews[row], loads[column]);
                EdgeEntry entry = edgeEntry(figures, loads[column], voltage);
                bool rise = figures.at("output_edge").get<std::string>() == "rise";
                (rise ? tables.cellRise : tables.cellFall)[row][column] = entry.delay;
                (rise ? tables.riseTransition : tables.fallTransition)[row][column] = entry.transition;
                (rise ? tables.risePower : tables.fallPower)[row][column] = entry.energy;
            }
        }
    }
    return tables;
}

// Tables of every cell at a corner, the slowest side state entry by entry, written to build/tables
std::vector<CellTables> writeTables(const Corner& corner, const std::vector<CellDescription>& cells,
                                    const std::vector<ArcWork*>& works,
                                    const std::map<std::string, nlohmann::json>& leakage, const std::string& build,
                                    int runs) {
    std::vector<CellTables> tables;
    for (const auto& cell : cells) {
        CellTables result;
        result.cell = cell.name;
        result.corner = corner.name;
        result.process = corner.process;
        result.voltage = corner.voltage;
        result.temperature = corner.temperature;
        std::map<std::string, PinFigures> pins;
        for (const ArcWork* work : works) {
            if (work->cell != &cell) continue;
            ArcTables arc;
            arc.related_pin = work->arc->related_pin;
            arc.pin = work->arc->pin;
            arc.timing_sense = work->arc->timing_sense;
            arc.timing_type = work->arc->timing_type;
            arc.index_1 = work->refinement->slews();
            arc.index_2 = work->refinement->loads();
            std::vector<StateTables> perState;
            for (std::size_t state = 0; state < work->store.states(); ++state)
                perState.push_back(stateTables(*work, state, corner.voltage));
            auto slowestOf = [&](Matrix StateTables::*table) {
                std::vector<Matrix> matrices;
                for (const auto& state : perState) matrices.push_back(state.*table);
                return slowest(matrices);
            };
            arc.cell_rise = slowestOf(&StateTables::cellRise);
            arc.cell_fall = slowestOf(&StateTables::cellFall);
            arc.rise_transition = slowestOf(&StateTables::riseTransition);
            arc.fall_transition = slowestOf(&StateTables::fallTransition);
            arc.rise_power = slowestOf(&StateTables::risePower);
            arc.fall_power = slowestOf(&StateTables::fallPower);
            result.arcs.push_back(arc);

            // Input capacitance at the shipped axis's middle slew and the lightest load: the greatest over
            // the pin's arcs, side states and edges
            PinFigures& pin = pins[arc.related_pin];
            pin.name = arc.related_pin;
            double slew = work->shipped.index_1[(work->shipped.index_1.size() - 1) / 2];
            for (std::size_t state = 0; state < work->store.states(); ++state) {
                for (bool rising : {true, false}) {
                    double capacitance =
                        edgeEntry(work->store.at(state, rising, slew, arc.index_2.front()), arc.index_2.front(),
                                  corner.voltage)
                            .capacitance;
                    double& value = rising ? pin.rise_capacitance : pin.fall_capacitance;
                    value = std::max(value, capacitance);
                }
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

std::size_t statesOf(const CellDescription& cell, const Arc& arc) {
    return sensitisingStates(Function::parse(cell.pin(arc.pin).function), arc.related_pin, cell.inputs()).size();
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
            work->store = PointStore(statesOf(cell, arc));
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

// Greatest output transition over the grid points of the works, ns
double greatestTransition(const std::vector<ArcWork*>& works) {
    double greatest = 0;
    for (const ArcWork* work : works) {
        for (double slew : work->refinement->slews())
            for (double load : work->refinement->loads())
                for (std::size_t state = 0; state < work->store.states(); ++state)
                    for (bool rising : {true, false})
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

    // The shipped grids and the leakage states
    auto owned = shippedWorks(shipped, cells, corner, jobs);
    auto works = pointers(owned);
    std::vector<nlohmann::json> others;
    for (const auto& cell : cells) others.push_back(jobs.leakage(corner, cell));
    auto outputs = jobs.run(works, others);
    std::map<std::string, nlohmann::json> leakage;
    for (size_t k = 0; k < cells.size(); ++k) leakage[cells[k].name] = outputs[k];

    // Slews past the shipped axis, then each arc's refinement on the whole grid
    appendSlews(jobs, works, corner.name, progress);
    for (ArcWork* work : works)
        work->refinement = std::make_unique<Refinement>(work->refinement->slews(), work->shipped.index_2, jobs.target(),
                                                        jobs.rounds(), Refinement::Mode::Refine);
    jobs.run(works, {});
    for (const ArcWork* work : works) reportGrid(*work, progress);
    jobs.record();
    return writeTables(corner, cells, works, leakage, jobs.build(), jobs.runs(corner.name));
}

DirectPoints runDirectPoints(const Plan& plan, const Kit& kit, const Corner& corner,
                             const std::vector<CellDescription>& cells, const std::vector<PointRequest>& requests,
                             const CharacteriseOptions& options, std::ostream& progress) {
    ShippedLibrary shipped = shippedFor(kit, corner, cells, progress);
    Jobs jobs(plan, shipped, options, corner.name + " points", progress);

    // One fill of each request's places, pilots at its table's lightest and heaviest loads
    std::vector<std::unique_ptr<ArcWork>> owned;
    std::vector<std::vector<Place>> placesOf;
    for (const auto& request : requests) {
        auto work = std::make_unique<ArcWork>();
        work->cell = request.cell;
        work->arc = request.arc;
        work->corner = &corner;
        work->store = PointStore(statesOf(*request.cell, *request.arc));
        if (request.loads.size() < 2) throw std::runtime_error(work->label() + ": the table needs two loads");
        std::vector<Place> places;
        for (const auto& [slew, load] : request.points) places.push_back({slew, load});
        placesOf.push_back(places);
        owned.push_back(std::move(work));
    }
    std::vector<nlohmann::json> others;
    for (size_t i = 0; i < requests.size(); ++i)
        others.push_back(jobs.arc(corner, *requests[i].cell, *requests[i].arc, placesOf[i], requests[i].loads));
    for (const auto& cell : cells) others.push_back(jobs.leakage(corner, cell));
    auto outputs = jobs.run({}, others);
    jobs.record();

    // The slowest side state of each table at each point
    DirectPoints result;
    for (size_t i = 0; i < requests.size(); ++i) {
        ArcWork& work = *owned[i];
        storePoints(work.store, placesOf[i], outputs[i].at("points"));
        nlohmann::json points = nlohmann::json::array();
        for (const auto& place : placesOf[i]) {
            std::map<std::string, double> tables = {
                {"cell_rise", 0}, {"cell_fall", 0}, {"rise_transition", 0}, {"fall_transition", 0}};
            for (size_t state = 0; state < work.store.states(); ++state) {
                for (bool rising : {true, false}) {
                    const auto& figures = work.store.at(state, rising, place.slew, place.load);
                    EdgeEntry entry = edgeEntry(figures, place.load, corner.voltage);
                    bool rise = figures.at("output_edge").get<std::string>() == "rise";
                    double& delay = tables[rise ? "cell_rise" : "cell_fall"];
                    double& transition = tables[rise ? "rise_transition" : "fall_transition"];
                    delay = std::max(delay, entry.delay);
                    transition = std::max(transition, entry.transition);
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
    for (size_t k = 0; k < cells.size(); ++k) result.leakage[cells[k].name] = outputs[requests.size() + k];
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

    // Shipped grids at the lowest anchor, and the leakage states of every anchor
    std::vector<std::vector<std::unique_ptr<ArcWork>>> owned(anchors.size());
    owned[lowestIndex] = shippedWorks(shipped, cells, lowest, jobs);
    std::vector<nlohmann::json> others;
    for (const auto& anchor : anchors) {
        for (const auto& cell : cells) others.push_back(jobs.leakage(anchor, cell));
    }
    auto outputs = jobs.run(pointers(owned[lowestIndex]), others);
    std::map<std::string, std::map<std::string, nlohmann::json>> leakage;
    size_t next = 0;
    for (const auto& anchor : anchors) {
        for (const auto& cell : cells) leakage[anchor.name][cell.name] = outputs[next++];
    }

    // Append slews for the lowest anchor, which is the slowest
    appendSlews(jobs, pointers(owned[lowestIndex]), label, progress);

    // Every anchor of an arc on one grid: each proposes points, and the union joins every anchor's grid
    size_t arcs = owned[lowestIndex].size();
    for (size_t a = 0; a < anchors.size(); ++a) {
        if (a == lowestIndex) continue;
        for (const auto& work : owned[lowestIndex]) {
            auto copy = std::make_unique<ArcWork>();
            copy->cell = work->cell;
            copy->arc = work->arc;
            copy->corner = &anchors[a];
            copy->shipped = work->shipped;
            copy->store = PointStore(work->store.states());
            owned[a].push_back(std::move(copy));
        }
    }
    std::map<const Arc*, std::vector<ArcWork*>> byArc;
    std::vector<ArcWork*> works;
    for (size_t i = 0; i < arcs; ++i) {
        const ArcWork& lowestWork = *owned[lowestIndex][i];
        std::vector<double> slews = lowestWork.refinement->slews(), loads = lowestWork.shipped.index_2;
        for (size_t a = 0; a < anchors.size(); ++a) {
            ArcWork* work = owned[a][i].get();
            work->refinement = std::make_unique<Refinement>(slews, loads, jobs.target(), jobs.rounds(),
                                                            Refinement::Mode::Propose);
            byArc[work->arc].push_back(work);
            works.push_back(work);
        }
    }
    auto joined = [&](ArcWork& finished) -> std::vector<ArcWork*> {
        auto& set = byArc.at(finished.arc);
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
        progress << label << " " << finished.cell->name << " " << finished.arc->related_pin << "-" << finished.arc->pin
                 << ": refinement round " << set.front()->jointRound
                 << (added ? ", points added" : ", every lookup holds") << std::endl;
        if (!added) return {};
        if (set.front()->jointRound == jobs.rounds()) {
            std::string worst;
            for (ArcWork* work : set) worst += "\n  " + work->label() + ": " + work->refinement->worst().text;
            throw MeasureError("lookup between points still misses after " + std::to_string(jobs.rounds()) +
                               " rounds of added points:" + worst);
        }
        std::set<double> insertedSlews, insertedLoads;
        for (double slew : newSlews)
            if (!std::binary_search(current.slews().begin(), current.slews().end(), slew)) insertedSlews.insert(slew);
        for (double load : newLoads)
            if (!std::binary_search(current.loads().begin(), current.loads().end(), load)) insertedLoads.insert(load);
        for (ArcWork* work : set) {
            work->refinement = std::make_unique<Refinement>(newSlews, newLoads, jobs.target(), jobs.rounds(),
                                                            Refinement::Mode::Propose, insertedSlews, insertedLoads);
            ++work->jointRound;
        }
        return set;
    };
    jobs.run(works, {}, joined);
    for (const ArcWork* work : works) reportGrid(*work, progress);
    jobs.record();

    std::vector<std::vector<CellTables>> tables;
    for (size_t a = 0; a < anchors.size(); ++a)
        tables.push_back(writeTables(anchors[a], cells, pointers(owned[a]), leakage.at(anchors[a].name), jobs.build(),
                                     jobs.runs(anchors[a].name)));
    return tables;
}

}  // namespace spare

// Arc bench

#include "characterise/arc.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <tuple>

#include "characterise/driver.h"
#include "liberty/function.h"
#include "plan/cell_file.h"
#include "spice/deck.h"

namespace spare {

namespace {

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

// Leaving of one half window: time from its start to the last sample inside the band around rail before
// the output first passes it in the edge's direction, so that it lies at or before the settling time
double leaveTime(const Trace& output, double rail, double band, bool rises, double from, double to) {
    double last = from;
    for (size_t i = 0; i < output.time.size(); ++i) {
        double time = output.time[i];
        if (time < from || time > to) continue;
        double away = rises ? output.value[i] - rail : rail - output.value[i];
        if (away > band) return last - from;
        last = time;
    }
    throw MeasureError("output never leaves its starting rail");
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


}  // namespace

// Arc bench

ArcBench makeArcBench(const CellBench& bench, const Arc& arc, const Stimulus& stimulus,
                      const Thresholds& thresholds, const std::string& deckTemplate) {
    return ArcBench{bench, arc, stimulus, thresholds, bench.deck(arc.pin, deckTemplate)};
}

double ArcBench::edgeAt(const ArcPoint& point) const { return point.window / 32; }

std::vector<std::string> ArcBench::commands(const ArcPoint& point) const {
    std::vector<double> breakpoints = point.breakpoints;
    for (double& time : breakpoints) time += edgeAt(point);
    std::vector<std::string> lines = bench.stateCommands(bench.settings.gmin, breakpoints);
    for (const auto& [input, high] : point.side) {
        auto held = bench.inputCommands(input, high);
        lines.insert(lines.end(), held.begin(), held.end());
    }
    auto points = edge(stimulus.of(point.rising), point.slew, bench.corner.voltage, point.rising, edgeAt(point));
    for (auto& [time, volts] : points) time *= 1e-9;
    lines.push_back("alter @" + sourceOf(arc.related_pin) + "[dc] = " + deckNumber(bench.level(!point.rising)));
    lines.push_back("alter @" + sourceOf(arc.related_pin) + "[pwl] = " + pwlVector(points));
    lines.push_back("alter @cload[capacitance] = " + deckNumber(point.load * 1e-12));
    return lines;
}

std::string ArcBench::analysis(const ArcPoint& point) const {
    double step = (point.step > 0 ? point.step : point.window / point.points) * 1e-9;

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
    bool rises = outputRises(point);
    checkStart(output, bench.level(!rises), band, from, "pilot");
    Settling settle = settleTime(output, bench.level(rises), band, from, to);

    // An unsettled pilot only doubles its window, so its edge is not timed
    nlohmann::json figures = {{"settled", settle.settled}, {"time", settle.time}, {"leave", nullptr},
                              {"transition", nullptr}};
    if (!settle.settled) return figures;

    // Time the edge: the last sample before it leaves its starting rail's band, and its raw slew
    Edge edge = rises ? Edge::Rise : Edge::Fall;
    double lower = rises ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
    double upper = rises ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
    try {
        figures["leave"] = leaveTime(output, bench.level(!rises), band, rises, from, to);
        double first = crossing(output, (rises ? lower : upper) * vdd, edge, from, to);
        double second = crossing(output, (rises ? upper : lower) * vdd, edge, first, to);
        figures["transition"] = second - first;
    } catch (const MeasureError& error) {
        throw MeasureError("pilot transition of " + arc.pin + " cannot be measured: " + error.what());
    }
    return figures;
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

    // A recorded edge's last share of a percent can outlast the output's window
    double edgeTime = stimulus.of(point.rising).duration(point.slew) * 1e-9;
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

    // Input charge between the slew thresholds, supply energy over the window
    return {{"window", window},
            {"input_edge", edgeName(inputEdge)},
            {"output_edge", edgeName(outputEdge)},
            {"delay", timing.delay},
            {"transition", timing.transition},
            {"energy", integrate(power, from, to)},
            {"capacitance", thresholdCapacitance(input, inputCurrent, vdd, point.rising,
                                                 slewShares(thresholds, point.rising), from, to)},
            {"swing_capacitance", swingCapacitance(inputCurrent, vdd, from, std::min(from + edgeTime, to))}};
}

EdgeEntry edgeEntry(const nlohmann::json& figures, double load, double voltage, double settledPower) {
    double window = figures.at("window").get<double>();
    EdgeEntry entry;
    entry.delay = figures.at("delay").get<double>() * 1e9;
    entry.transition = figures.at("transition").get<double>() * 1e9;

    // Split the load's C V^2 between the two edges, as switching_power_split_model does, and take out
    // the leakage of the state after the edge
    double loadShare = 0.5 * load * 1e-12 * voltage * voltage;
    entry.energy = (figures.at("energy").get<double>() - loadShare - settledPower * window) * 1e12;
    entry.capacitance = inputCapacitance(figures);
    return entry;
}

double leakageAt(const nlohmann::json& leakage, const std::map<std::string, bool>& levels) {
    for (const auto& entry : leakage.at("leakage")) {
        if (Function::parse(entry.at("when").get<std::string>()).eval(levels))
            return entry.at("power").get<double>() * 1e-9;
    }
    throw MeasureError("no leakage state holds " + whenString(levels));
}

double inputCapacitance(const nlohmann::json& figures, const std::string& figure) {
    if (figure != "capacitance" && figure != "swing_capacitance")
        throw MeasureError("no input capacitance figure " + figure);
    const nlohmann::json& value = figures.at(figure);
    if (!value.is_number() || !std::isfinite(value.get<double>()) || value.get<double>() < 0)
        throw MeasureError("input capacitance " + value.dump() + " is not a number of zero or more");
    return value.get<double>() * 1e12;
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

PilotEdge pilotEdge(const nlohmann::json& figures) {
    char text[200];
    auto figure = [&](const std::string& name) {
        if (!figures.is_object() || !figures.contains(name)) throw MeasureError("pilot figure " + name + " is missing");
        const nlohmann::json& value = figures.at(name);
        if (!value.is_number()) throw MeasureError("pilot figure " + name + " is " + value.dump() + ", not a number");
        double seconds = value.get<double>();
        if (!std::isfinite(seconds) || seconds < 0) {
            std::snprintf(text, sizeof text, "pilot figure %s is %g s, not a finite time of at least 0", name.c_str(),
                          seconds);
            throw MeasureError(text);
        }
        return seconds * 1e9;
    };
    PilotEdge edge;
    edge.leave = figure("leave");
    edge.settle = figure("time");
    edge.transition = figure("transition");
    if (edge.leave > edge.settle) {
        std::snprintf(text, sizeof text, "pilot figure leave is %.6g ns, after its settling time of %.6g ns",
                      edge.leave, edge.settle);
        throw MeasureError(text);
    }
    if (!(edge.transition > 0)) throw MeasureError("pilot figure transition is 0, not positive");
    return edge;
}

EdgeSteps edgeBreakpoints(const PilotEdge& light, double lightLoad, const PilotEdge& heavy, double heavyLoad,
                          double load, int perTransition, int limit, double step) {
    bool finite = std::isfinite(lightLoad) && std::isfinite(heavyLoad) && std::isfinite(load);
    if (!finite || perTransition < 1 || limit < 2 || !(step > 0))
        throw MeasureError("breakpoints need finite loads, at least one a transition, a limit of two or more and a "
                           "positive step limit");

    // Interpolate each figure in load, or take the union of pilots at one load
    double lightEnd = light.settle + light.sample, heavyEnd = heavy.settle + heavy.sample;
    double least = std::min(light.leave, heavy.leave);
    double greatest = std::max(lightEnd, heavyEnd);
    double smaller = std::min(light.transition, heavy.transition);
    double start = least, end = greatest, transition = smaller;
    if (heavyLoad != lightLoad) {
        double fraction = (load - lightLoad) / (heavyLoad - lightLoad);
        auto between = [&](double lightValue, double heavyValue) {
            return lightValue + (heavyValue - lightValue) * fraction;
        };
        start = std::clamp(between(light.leave, heavy.leave), least, greatest);
        end = std::clamp(between(lightEnd, heavyEnd), start, greatest);
        transition = std::max(between(light.transition, heavy.transition), smaller);
    }

    // Space the breakpoints evenly, both ends included; past the limit the step limit does their work
    double spacing = transition / perTransition;
    auto intervals = static_cast<size_t>(std::ceil((end - start) / spacing));
    if (intervals > 0 && (end - start) / intervals >= step) return {{}, step};
    if (intervals + 1 > static_cast<size_t>(limit)) return {{}, std::min(spacing, step)};
    EdgeSteps steps{{start}, step};
    for (size_t i = 1; i < intervals; ++i) steps.breakpoints.push_back(start + (end - start) * i / intervals);
    if (intervals > 0) steps.breakpoints.push_back(end);
    return steps;
}

namespace {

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

    // The pilot runs this job asked, by side state, input edge and slew, each with its key and figures, so
    // that later jobs of the arc can be handed them
    const nlohmann::json& pilotRuns() const { return pilotRuns_; }

    // Figures of one point; the window and breakpoints come from the pilots of its slew
    nlohmann::json point(size_t state, bool rising, double slew, double load) {
        ArcPoint point = base(state, rising, slew, load);
        const BenchSettings& settings = arc_.bench.settings;
        auto [light, heavy] = pilots(state, rising, slew);
        point.window = pointWindow(slew, load, lightLoad_, light.settle, heavyLoad_, heavy.settle,
                                   settings.windowMargin);
        point.points = settings.points;
        EdgeSteps steps = edgeBreakpoints(light, lightLoad_, heavy, heavyLoad_, load, settings.edgeBreakpoints,
                                          settings.breakpointSources * settings.sourceBreakpoints,
                                          point.window / point.points);
        point.breakpoints = steps.breakpoints;
        if (steps.step < point.window / point.points) point.step = steps.step;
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
    std::map<std::tuple<size_t, bool, double>, std::pair<PilotEdge, PilotEdge>> pilots_;
    nlohmann::json pilotRuns_ = nlohmann::json::array();

    ArcPoint base(size_t state, bool rising, double slew, double load) const {
        ArcPoint point;
        point.side = states_[state].levels;
        point.positive = states_[state].positive;
        point.rising = rising;
        point.slew = slew;
        point.load = load;
        return point;
    }

    // Output edges at the lightest and heaviest load, each window doubled from four ramps until the
    // output settles
    std::pair<PilotEdge, PilotEdge> pilots(size_t state, bool rising, double slew) {
        auto key = std::make_tuple(state, rising, slew);
        auto found = pilots_.find(key);
        if (found != pilots_.end()) return found->second;
        const BenchSettings& settings = arc_.bench.settings;
        PilotEdge edges[2];
        nlohmann::json runs = nlohmann::json::array();
        for (int end = 0; end < 2; ++end) {
            ArcPoint pilot = base(state, rising, slew, end ? heavyLoad_ : lightLoad_);
            pilot.points = settings.pilotPoints;
            pilot.window = powerOfTwoWindow(slew, 4 * arc_.stimulus.of(rising).duration(slew));
            bool done = false;
            for (int attempt = 0; attempt <= settings.pilotDoublings && !done; ++attempt) {
                try {
                    RunState state = arc_.state(pilot, ngspice_);
                    auto figures = simulate(context_, state, arc_.saves(), arc_.bench.corner.temperature,
                                            arc_.expects(pilot), pilotFigures,
                                            [&](const Waveforms& waves) { return arc_.settling(pilot, waves); });
                    runs.push_back({{"key", state.key()}, {"figures", figures}});
                    done = figures.at("settled").get<bool>();
                    if (done) {
                        edges[end] = pilotEdge(figures);
                        edges[end].sample = pilot.window / pilot.points;
                    } else {
                        pilot.window *= 2;
                    }
                } catch (const MeasureError& error) {
                    char text[200];
                    std::snprintf(text, sizeof text, " (%s, input %s, pilot at %.4g ns and %.4g pF, window %.4g ns)",
                                  describe(states_[state].levels).c_str(), rising ? "rise" : "fall", slew, pilot.load,
                                  pilot.window);
                    throw MeasureError(error.what() + std::string(text));
                }
            }
            if (!done) {
                char text[200];
                std::snprintf(text, sizeof text, "pilot at %.4g ns and %.4g pF did not settle within %d doublings",
                              slew, pilot.load, settings.pilotDoublings);
                throw MeasureError(text);
            }
        }
        pilotRuns_.push_back({{"state", state}, {"rising", rising}, {"slew", slew}, {"runs", runs}});
        return pilots_[key] = {edges[0], edges[1]};
    }
};

const Arc& findArc(const CellBench& bench, const std::string& related, const std::string& pin) {
    auto found = std::find_if(bench.cell.arcs.begin(), bench.cell.arcs.end(),
                              [&](const Arc& arc) { return arc.related_pin == related && arc.pin == pin; });
    if (found == bench.cell.arcs.end())
        throw std::runtime_error(bench.cell.source + " has no arc " + related + " to " + pin);
    return *found;
}

}  // namespace

// Every side state and input edge of an arc at the job's places, pilots at the grid's lightest and
// heaviest loads
nlohmann::json runArcJob(const nlohmann::json& job, JobContext& context) {
    const CellBench& bench = context.bench;
    std::string related = job.at("related_pin"), pin = job.at("pin");
    const Arc& arc = findArc(bench, related, pin);
    ArcBench arcBench = makeArcBench(bench, arc, jobStimulus(job, bench.cell.name, related),
                                     job.at("thresholds").get<Thresholds>(), job.at("deck").get<std::string>());
    ArcStates states = arcStates(bench.cell, arc);

    // A state whose latch must hold a value runs alone, on the deck that sets it
    std::vector<size_t> run;
    if (job.contains("state")) {
        size_t state = job.at("state").get<size_t>();
        if (state >= states.sides.size()) throw std::runtime_error("arc has no side state " + std::to_string(state));
        run = {state};
        if (states.stored[state])
            arcBench.deck = bench.storedDeck(pin, job.at("deck").get<std::string>(), *states.stored[state]);
    } else {
        for (size_t state = 0; state < states.sides.size(); ++state) {
            if (states.stored[state]) throw std::runtime_error("side state " + std::to_string(state) + " needs a job of its own");
            run.push_back(state);
        }
    }
    context.deck = arcBench.deck;

    std::vector<double> pilotLoads = job.at("pilot_loads");
    if (pilotLoads.size() != 2) throw std::runtime_error("pilot_loads needs the lightest and heaviest load");
    ArcRunner runner(context, arcBench, states.sides, context.session->version(), pilotLoads[0], pilotLoads[1]);

    nlohmann::json points = nlohmann::json::array();
    for (const auto& place : job.at("places")) {
        double slew = place.at("slew").get<double>(), load = place.at("load").get<double>();
        for (size_t state : run) {
            for (bool rising : states.edges)
                points.push_back({{"slew", slew},
                                  {"load", load},
                                  {"state", state},
                                  {"when", runner.when(state)},
                                  {"rising", rising},
                                  {"figures", runner.point(state, rising, slew, load)}});
        }
    }
    *context.progress << context.name << ": " << job.at("places").size() << " points, " << context.count.runs
                      << " simulated, " << context.count.cached << " cached, " << context.count.memory << " from memory"
                      << std::endl;
    return {{"related_pin", related}, {"pin", pin}, {"points", points}, {"pilots", runner.pilotRuns()}};
}

nlohmann::json runCapacitanceJob(const nlohmann::json& job, JobContext& context) {
    const CellBench& bench = context.bench;
    Arc arc;
    arc.related_pin = job.at("related_pin").get<std::string>();
    arc.pin = job.at("pin").get<std::string>();
    if (bench.cell.pin(arc.related_pin).direction != "input" || bench.cell.pin(arc.pin).direction != "output")
        throw std::runtime_error(bench.cell.source + ": capacitance of " + arc.related_pin + " needs an input and an output");
    ArcBench arcBench = makeArcBench(bench, arc, jobStimulus(job, bench.cell.name, arc.related_pin),
                                     job.at("thresholds").get<Thresholds>(), job.at("deck").get<std::string>());
    context.deck = arcBench.deck;

    // A window of eight edges holds the swing; no output edge is asked for
    ArcPoint point;
    point.side = job.at("side").get<std::map<std::string, bool>>();
    point.rising = job.at("rising").get<bool>();
    point.slew = job.at("slew").get<double>();
    point.load = job.at("load").get<double>();
    double ramp = arcBench.stimulus.of(point.rising).duration(point.slew);
    point.window = powerOfTwoWindow(point.slew, 8 * ramp);
    point.points = bench.settings.points;
    auto figures = simulate(context, arcBench.state(point, context.session->version()), arcBench.saves(),
                            bench.corner.temperature, arcBench.expects(point), {"capacitance", "swing_capacitance"},
                            [&](const Waveforms& waves) {
        Trace input = waves.trace("v(" + arc.related_pin + ")");
        Trace current = waves.trace("i(" + sourceOf(arc.related_pin) + ")");
        double from = arcBench.edgeAt(point) * 1e-9;
        double to = from + point.window * 1e-9;
        return nlohmann::json{{"capacitance", thresholdCapacitance(input, current, bench.corner.voltage, point.rising,
                                                                   slewShares(arcBench.thresholds, point.rising), from,
                                                                   to)},
                              {"swing_capacitance",
                               swingCapacitance(current, bench.corner.voltage, from, from + ramp * 1e-9)}};
    });
    return {{"capacitance", figures.at("capacitance")}, {"swing_capacitance", figures.at("swing_capacitance")}};
}

}  // namespace spare

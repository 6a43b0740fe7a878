// Leakage bench

#include "characterise/leakage.h"

#include <cmath>
#include <cstdio>

#include "liberty/function.h"

namespace spare {

namespace {

// Inputs and, for a latch, its outputs at the levels of one when state
std::map<std::string, bool> stateLevels(const CellDescription& cell, const std::string& when) {
    std::vector<std::string> names = cell.inputs();
    if (cell.latch) {
        for (const auto& pin : cell.pins)
            if (pin.direction == "output") names.push_back(pin.name);
    }
    Function condition = Function::parse(when);
    for (const auto& candidate : allStates(names)) {
        if (condition.eval(candidate)) return candidate;
    }
    throw MeasureError("leakage state " + when + " holds for no input levels");
}

// Output level of a state: the function's, or a latch's stored value
double expectedOutput(const CellBench& bench, const Pin& pin, const std::map<std::string, bool>& levels) {
    if (bench.cell.latch) return bench.level(levels.at(pin.name));
    return bench.level(Function::parse(pin.function).eval(levels));
}

// The latch variable a holding state stores: with the enable low the latch is bistable, and which state a
// plain operating point finds depends on the corner
std::optional<bool> nodesetFor(const CellDescription& cell, const std::map<std::string, bool>& levels) {
    if (!cell.latch || levels.at(cell.latch->enable)) return std::nullopt;
    for (const auto& pin : cell.pins) {
        if (pin.direction != "output") continue;
        return levels.at(pin.name) != (pin.function == cell.latch->inverted);
    }
    return std::nullopt;
}

}  // namespace

double statePower(JobContext& context, const std::map<std::string, bool>& levels, double gmin, const std::string& when) {
    const CellBench& bench = context.bench;
    RunState state;
    state.deck = context.deck;
    state.process = bench.corner.process;
    state.commands = bench.stateCommands(gmin);
    for (const auto& input : bench.cell.inputs()) {
        auto held = bench.inputCommands(input, levels.at(input));
        state.commands.insert(state.commands.end(), held.begin(), held.end());
    }
    state.analysis = "op";
    state.ngspice = context.session->version();
    state.kit = bench.kit.version;

    std::vector<std::string> saves = bench.supplySaves();
    std::vector<Expect> expects = bench.supplyExpects();
    for (const auto& input : bench.cell.inputs()) {
        saves.push_back("v(" + input + ")");
        expects.push_back({"v(" + input + ")", bench.level(levels.at(input))});
    }
    for (const auto& pin : bench.cell.pins) {
        if (pin.direction == "output") saves.push_back("v(" + pin.name + ")");
    }
    auto figures = simulate(context, state, saves, bench.corner.temperature, expects, leakageFigures,
                            [&](const Waveforms& waves) {
        nlohmann::json figures;
        Trace supply = bench.supplyPower(waves);
        figures["power"] = supply.value.front();
        for (const auto& pin : bench.cell.pins) {
            if (pin.direction == "output") figures["outputs"][pin.name] = waves.vector("v(" + pin.name + ")").front();
        }
        return figures;
    });

    // The outputs must sit at the function's level, or at the latch's stored value
    for (const auto& pin : bench.cell.pins) {
        if (pin.direction != "output") continue;
        double expected = expectedOutput(bench, pin, levels);
        double value = figures.at("outputs").at(pin.name).get<double>();
        if (std::fabs(value - expected) > 0.1 * bench.corner.voltage) {
            char text[200];
            std::snprintf(text, sizeof text, "leakage state %s: output %s is %.4g V, not %.4g V", when.c_str(),
                          pin.name.c_str(), value, expected);
            throw MeasureError(text);
        }
    }
    return figures.at("power").get<double>();
}

nlohmann::json runLeakageJob(const nlohmann::json& job, JobContext& context) {
    const CellBench& bench = context.bench;
    const CellDescription& cell = bench.cell;
    std::string pin = job.at("pin").get<std::string>(), deck = job.at("deck").get<std::string>();
    std::optional<bool> stored;
    if (job.contains("stored")) stored = job.at("stored").get<bool>();
    context.deck = stored ? bench.storedDeck(pin, deck, *stored) : bench.deck(pin, deck);
    const BenchSettings& settings = bench.settings;

    // This job's states: those a plain operating point reaches, or those of its stored value
    nlohmann::json states = nlohmann::json::array();
    for (const auto& when : cell.leakage_when) {
        std::map<std::string, bool> levels = stateLevels(cell, when);
        if (nodesetFor(cell, levels) != stored) continue;

        // One operating point at each gmin
        double power[2] = {0, 0};
        for (int pass = 0; pass < 2; ++pass)
            power[pass] = statePower(context, levels, pass == 0 ? settings.gmin : settings.gminCheck, when);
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

std::vector<std::optional<bool>> leakageVariants(const CellDescription& cell) {
    std::set<std::optional<bool>> variants;
    for (const auto& when : cell.leakage_when) variants.insert(nodesetFor(cell, stateLevels(cell, when)));
    return {variants.begin(), variants.end()};
}

}  // namespace spare

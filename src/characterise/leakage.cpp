// Leakage bench

#include "characterise/leakage.h"

#include <cmath>
#include <cstdio>

#include "liberty/function.h"

namespace spare {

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

}  // namespace spare

// Cell bench

#include "characterise/bench.h"

#include "spice/deck.h"

namespace spare {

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

std::string breakpointSource(int source) { return "vbreak" + std::to_string(source + 1); }

double CellBench::pgVoltage(const std::string& pgPin) const { return cell.isPower(pgPin) ? corner.voltage : 0.0; }

std::string CellBench::supplyLines() const {
    std::string lines;
    for (const auto& pg : cell.pg_pins) lines += sourceOf(pg.name) + " " + pg.name + " 0 dc 0\n";
    if (!lines.empty()) lines.pop_back();
    return lines;
}

std::vector<std::string> CellBench::stateCommands(double gmin, const std::vector<double>& breakpoints) const {
    // Name the integration method, because a stored-state run switches to gear in the same session
    std::vector<std::string> commands = {"option temp=" + deckNumber(corner.temperature), "option gmin=" + deckNumber(gmin),
                                         "option method=trap"};
    for (const auto& pg : cell.pg_pins)
        commands.push_back("alter @" + sourceOf(pg.name) + "[dc] = " + deckNumber(pgVoltage(pg.name)));

    // Spread the breakpoints over the sources; ngspice drops a pwl alter of more than 498 vertices without a
    // word, and the source then keeps the previous run's breakpoints
    size_t perSource = static_cast<size_t>(settings.sourceBreakpoints);
    if (perSource + 1 > 498 || breakpoints.size() > perSource * settings.breakpointSources)
        throw MeasureError(std::to_string(breakpoints.size()) + " breakpoints, more than " +
                           std::to_string(settings.breakpointSources) + " sources of " + std::to_string(perSource) +
                           " hold");
    for (int source = 0; source < settings.breakpointSources; ++source) {
        // Put a vertex at each breakpoint; without any, the only vertex after 0 lies at 1 s, past every run
        std::vector<std::pair<double, double>> vertices = {{0, 0}};
        for (size_t i = source * perSource; i < std::min(breakpoints.size(), (source + 1) * perSource); ++i)
            vertices.emplace_back(breakpoints[i] * 1e-9, 0);
        if (vertices.size() == 1) vertices.emplace_back(1, 0);
        commands.push_back("alter @" + breakpointSource(source) + "[pwl] = " + pwlVector(vertices));
    }
    return commands;
}

std::vector<std::string> CellBench::inputCommands(const std::string& input, bool high) const {
    std::string volts = deckNumber(level(high));
    return {"alter @" + sourceOf(input) + "[dc] = " + volts,
            "alter @" + sourceOf(input) + "[pwl] = [ 0 " + volts + " 1 " + volts + " ]"};
}

std::string CellBench::deck(const std::string& pin, const std::string& deckTemplate) const {
    return render(pin, deckTemplate, "");
}

std::string CellBench::nodesetLines(bool stored) const {
    if (!cell.latch) throw MeasureError(cell.name + " has no latch to set");
    return ".nodeset v(xcell." + cell.latch->node + ")=" + deckNumber(level(stored)) + " v(xcell." +
           cell.latch->inverted_node + ")=" + deckNumber(level(!stored));
}

std::string CellBench::storedDeck(const std::string& pin, const std::string& deckTemplate, bool stored) const {
    return render(pin, deckTemplate, nodesetLines(stored));
}

std::string CellBench::drivenDeck(const std::string& pin, const std::string& driven, const std::string& deckTemplate,
                                  const std::map<std::string, std::string>& extra, std::optional<bool> stored) const {
    if (cell.pin(driven).direction != "input") throw MeasureError(cell.name + ": " + driven + " is not an input");
    return render(pin, deckTemplate, stored ? nodesetLines(*stored) : "", driven, extra);
}

std::string CellBench::render(const std::string& pin, const std::string& deckTemplate, const std::string& nodeset,
                              const std::string& driven, const std::map<std::string, std::string>& extra) const {
    auto fields = deckFields();
    fields["pin"] = pin;
    std::string sources;
    for (int source = 0; source < settings.breakpointSources; ++source)
        sources += (source ? "\n" : "") + breakpointSource(source) + " breakpoints" + std::to_string(source + 1) +
                   " 0 dc 0 pwl(0 0 1 0)";
    fields["breakpoints"] = sources;
    std::string inputs;
    for (const auto& input : cell.inputs())
        if (input != driven) inputs += sourceOf(input) + " " + input + " 0 dc 0 pwl(0 0 1 0)\n";
    if (!inputs.empty()) inputs.pop_back();
    fields["inputs"] = inputs;
    fields["nodeset"] = nodeset;
    for (const auto& [name, value] : extra) fields[name] = value;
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

}  // namespace spare

// Chains of cells timed in ngspice

#include "characterise/path.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterise/bench.h"
#include "characterise/driver.h"
#include "characterise/job.h"
#include "jobs/files.h"
#include "measure/stimulus.h"
#include "measure/waveform.h"
#include "plan/cell_file.h"
#include "plan/plan.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/session.h"

namespace spare {

namespace {

struct Token {
    std::string text;
    int line = 0;
};

bool identifierStart(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool identifierPart(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }

// Identifiers, the two constants and punctuation, with comments dropped
std::vector<Token> tokens(const std::string& text, const std::string& path) {
    std::vector<Token> out;
    int line = 1;
    for (size_t i = 0; i < text.size();) {
        char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (text.compare(i, 2, "//") == 0) {
            while (i < text.size() && text[i] != '\n') ++i;
        } else if (text.compare(i, 2, "/*") == 0) {
            size_t end = text.find("*/", i + 2);
            if (end == std::string::npos) throw std::runtime_error(path + ":" + std::to_string(line) + ": comment never ends");
            line += static_cast<int>(std::count(text.begin() + i, text.begin() + end, '\n'));
            i = end + 2;
        } else if (identifierStart(c)) {
            size_t start = i;
            while (i < text.size() && identifierPart(text[i])) ++i;
            out.push_back({text.substr(start, i - start), line});
        } else if (text.compare(i, 4, "1'b0") == 0 || text.compare(i, 4, "1'b1") == 0) {
            out.push_back({text.substr(i, 4), line});
            i += 4;
        } else if (std::string("(),;.").find(c) != std::string::npos) {
            out.push_back({std::string(1, c), line});
            ++i;
        } else {
            throw std::runtime_error(path + ":" + std::to_string(line) + ": '" + std::string(1, c) +
                                     "' is not part of the structural Verilog a chain is written in");
        }
    }
    return out;
}

class ChainReader {
public:
    ChainReader(std::vector<Token> tokens, std::string path) : tokens_(std::move(tokens)), path_(std::move(path)) {}

    Chain read() {
        Chain chain;
        chain.path = path_;
        expect("module");
        chain.top = identifier("a module name");
        std::vector<std::string> ports = list("(", ")");
        expect(";");
        std::set<std::string> declared;
        while (peek().text != "endmodule") {
            const Token& first = next("a declaration, an instance or endmodule");
            if (first.text == "input" || first.text == "output" || first.text == "wire") {
                auto& target = first.text == "input" ? chain.inputs : first.text == "output" ? chain.outputs : chain.wires;
                for (const auto& name : names(";")) {
                    if (!declared.insert(name).second) fail(first, name + " is declared twice");
                    target.push_back(name);
                }
                continue;
            }
            if (!identifierStart(first.text[0])) fail(first, "'" + first.text + "' does not start an instance");
            chain.instances.push_back(instance(first, declared));
        }
        next("endmodule");
        if (position_ != tokens_.size()) fail(tokens_[position_], "text after endmodule");

        // Every port declared as an input or an output, and every instance name once
        for (const auto& port : ports) {
            bool input = std::count(chain.inputs.begin(), chain.inputs.end(), port) > 0;
            bool output = std::count(chain.outputs.begin(), chain.outputs.end(), port) > 0;
            if (!input && !output) throw std::runtime_error(path_ + ": port " + port + " is declared neither input nor output");
        }
        for (const auto& name : chain.inputs)
            if (std::count(ports.begin(), ports.end(), name) == 0)
                throw std::runtime_error(path_ + ": input " + name + " is not in the port list");
        for (const auto& name : chain.outputs)
            if (std::count(ports.begin(), ports.end(), name) == 0)
                throw std::runtime_error(path_ + ": output " + name + " is not in the port list");
        std::set<std::string> instanceNames;
        for (const auto& entry : chain.instances)
            if (!instanceNames.insert(entry.name).second)
                throw std::runtime_error(path_ + ": instance " + entry.name + " appears twice");
        if (chain.instances.empty()) throw std::runtime_error(path_ + ": module " + chain.top + " holds no instance");
        return chain;
    }

private:
    std::vector<Token> tokens_;
    std::string path_;
    size_t position_ = 0;

    [[noreturn]] void fail(const Token& token, const std::string& what) const {
        throw std::runtime_error(path_ + ":" + std::to_string(token.line) + ": " + what);
    }

    const Token& peek() const {
        if (position_ >= tokens_.size()) {
            int line = tokens_.empty() ? 1 : tokens_.back().line;
            throw std::runtime_error(path_ + ":" + std::to_string(line) + ": the file ends before endmodule");
        }
        return tokens_[position_];
    }

    const Token& next(const std::string& what) {
        const Token& token = peek();
        (void)what;
        ++position_;
        return token;
    }

    void expect(const std::string& text) {
        const Token& token = peek();
        if (token.text != text) fail(token, "expected '" + text + "', found '" + token.text + "'");
        ++position_;
    }

    std::string identifier(const std::string& what) {
        const Token& token = peek();
        if (!identifierStart(token.text[0])) fail(token, "expected " + what + ", found '" + token.text + "'");
        ++position_;
        return token.text;
    }

    // Names separated by commas up to end
    std::vector<std::string> names(const std::string& end) {
        std::vector<std::string> out;
        while (true) {
            out.push_back(identifier("a name"));
            const Token& token = next("',' or '" + end + "'");
            if (token.text == end) return out;
            if (token.text != ",") fail(token, "expected ',' or '" + end + "', found '" + token.text + "'");
        }
    }

    std::vector<std::string> list(const std::string& open, const std::string& close) {
        expect(open);
        return names(close);
    }

    // CELL NAME ( .PIN(NET), ... ) ;
    ChainInstance instance(const Token& cell, const std::set<std::string>& declared) {
        ChainInstance entry;
        entry.cell = cell.text;
        entry.line = cell.line;
        entry.name = identifier("an instance name");
        expect("(");
        while (true) {
            const Token& dot = peek();
            if (dot.text != ".") fail(dot, "instance " + entry.name + ": connect pins by name, as .PIN(NET)");
            ++position_;
            std::string pin = identifier("a pin name");
            expect("(");
            const Token& net = next("a net");
            if (net.text != "1'b0" && net.text != "1'b1") {
                if (!identifierStart(net.text[0])) fail(net, "instance " + entry.name + " pin " + pin + ": expected a net");
                if (!declared.count(net.text)) fail(net, "instance " + entry.name + ": net " + net.text + " is not declared");
            }
            expect(")");
            if (!entry.pins.emplace(pin, net.text).second) fail(dot, "instance " + entry.name + ": pin " + pin + " is named twice");
            const Token& after = next("',' or ')'");
            if (after.text == ")") break;
            if (after.text != ",") fail(after, "expected ',' or ')', found '" + after.text + "'");
        }
        expect(";");
        return entry;
    }
};

// SPICE node of a Verilog net; the supply and ground take the tied constants
std::string nodeOf(const std::string& net) {
    if (net == "1'b0") return "0";
    if (net == "1'b1") return "supply";
    return "w_" + net;
}

bool powerPin(const std::string& pin) { return pin == "VPWR" || pin == "KAPWR" || pin == "VPB"; }
bool groundPin(const std::string& pin) { return pin == "VGND" || pin == "VNB"; }

// The chain as ngspice lines: cells from the kit's netlist, a load on every driven net, a source on every input
struct PathNetlist {
    std::string instances, loads, inputs;
    std::vector<std::string> driven;  // nets with a load
};

PathNetlist netlistOf(const Chain& chain, const Kit& kit, const std::string& cells) {
    PathNetlist out;
    for (const auto& entry : chain.instances) {
        std::vector<std::string> ports = kit.ports(entry.cell);
        CellDescription cell = readCellFile(cells + "/" + entry.cell + ".toml");
        checkPorts(cell, ports);
        std::string where = chain.path + ":" + std::to_string(entry.line) + ": instance " + entry.name;
        std::string line = "x" + entry.name;
        std::set<std::string> used;
        for (const auto& port : ports) {
            if (powerPin(port)) {
                line += " supply";
            } else if (groundPin(port)) {
                line += " 0";
            } else {
                auto found = entry.pins.find(port);
                if (found == entry.pins.end())
                    throw std::runtime_error(where + " leaves " + entry.cell + " pin " + port + " unconnected");
                line += " " + nodeOf(found->second);
                used.insert(port);
            }
        }
        for (const auto& [pin, net] : entry.pins) {
            if (!used.count(pin))
                throw std::runtime_error(where + " names pin " + pin + ", which " + entry.cell + " does not have");
        }
        out.instances += line + " " + entry.cell + "\n";
    }
    out.driven = drivenNets(chain, cells);
    for (const auto& net : out.driven) out.loads += "c_" + net + " " + nodeOf(net) + " 0 0\n";
    for (const auto& input : chain.inputs) out.inputs += "v_" + input + " " + nodeOf(input) + " 0 dc 0 pwl(0 0 1 0)\n";
    return out;
}

}  // namespace

Chain readChain(const std::string& path) {
    return ChainReader(tokens(readText(path), path), path).read();
}

std::vector<std::string> drivenNets(const Chain& chain, const std::string& cells) {
    std::vector<std::string> driven;
    for (const auto& entry : chain.instances) {
        std::string where = chain.path + ":" + std::to_string(entry.line) + ": instance " + entry.name;
        std::string pin = readCellFile(cells + "/" + entry.cell + ".toml").output().name;
        auto found = entry.pins.find(pin);
        if (found == entry.pins.end()) throw std::runtime_error(where + " leaves " + entry.cell + " pin " + pin + " unconnected");
        const std::string& net = found->second;
        if (net == "1'b0" || net == "1'b1") throw std::runtime_error(where + " drives a constant");
        if (std::count(driven.begin(), driven.end(), net) > 0)
            throw std::runtime_error(where + ": net " + net + " has a second driver");
        driven.push_back(net);
    }
    return driven;
}


namespace {

// The header's ramp, or the driver record of the one cell pin that the timed input drives
Stimulus inputStimulus(const nlohmann::json& job, const Chain& chain, const std::string& input) {
    if (job.contains("waveform")) return sameEdges(job.at("waveform").get<DriverWaveform>());
    const ChainInstance* driven = nullptr;
    std::string pin;
    for (const auto& instance : chain.instances) {
        for (const auto& [name, net] : instance.pins) {
            if (net != input) continue;
            if (driven)
                throw std::runtime_error(chain.path + ": input " + input + " drives more than one cell pin, so no one "
                                         "recorded edge stands for it");
            driven = &instance;
            pin = name;
        }
    }
    if (!driven) throw std::runtime_error(chain.path + ": input " + input + " drives no cell");
    return jobStimulus(job, driven->cell, pin);
}

}  // namespace

nlohmann::json runPathJob(const nlohmann::json& job, std::ostream& progress, WorkerSession& session) {
    Kit kit = Kit::open(job.at("kit").get<std::string>(), job.at("library").get<std::string>());
    Corner corner = parseCorner(job.at("corner").get<std::string>());
    kit.requireProcess(corner.process);
    std::string name = job.at("name").get<std::string>();
    Chain chain = readChain(job.at("verilog").get<std::string>());
    std::string input = job.at("input").get<std::string>();
    std::string output = job.at("output_port").get<std::string>();
    std::map<std::string, int> held = job.value("case", std::map<std::string, int>{});
    double transition = job.at("transition").get<double>();
    double load = job.at("load").get<double>();
    std::map<std::string, double> netLoads = job.value("net_loads", std::map<std::string, double>{});
    Thresholds thresholds = job.at("thresholds").get<Thresholds>();
    Stimulus stimulus = inputStimulus(job, chain, input);
    double gmin = job.at("gmin").get<double>();
    int doublings = job.at("doublings").get<int>();
    double vdd = corner.voltage;

    // Every input is the timed one or held by the case
    if (std::count(chain.inputs.begin(), chain.inputs.end(), input) == 0)
        throw std::runtime_error(name + ": " + input + " is not an input of " + chain.top);
    if (std::count(chain.outputs.begin(), chain.outputs.end(), output) == 0)
        throw std::runtime_error(name + ": " + output + " is not an output of " + chain.top);
    for (const auto& other : chain.inputs) {
        if (other == input) continue;
        if (!held.count(other)) throw std::runtime_error(name + ": input " + other + " is neither timed nor held by the case");
        if (held.at(other) != 0 && held.at(other) != 1) throw std::runtime_error(name + ": case of " + other + " is not 0 or 1");
    }

    PathNetlist netlist = netlistOf(chain, kit, job.at("cells").get<std::string>());
    if (std::count(netlist.driven.begin(), netlist.driven.end(), output) == 0)
        throw std::runtime_error(name + ": no cell drives " + output);
    for (const auto& [net, value] : netLoads) {
        if (std::count(netlist.driven.begin(), netlist.driven.end(), net) == 0)
            throw std::runtime_error(name + ": net_loads names " + net + ", which no cell of " + chain.top + " drives");
        if (!(std::isfinite(value) && value > 0))
            throw std::runtime_error(name + ": net_loads of " + net + " is " + deckNumber(value) + " pF, not a positive load");
    }
    std::string deck = DeckTemplate::load(job.at("deck").get<std::string>())
                           .render({{"top", chain.top},
                                    {"models", kit.models},
                                    {"process", corner.process},
                                    {"netlist", kit.netlist},
                                    {"inputs", netlist.inputs},
                                    {"instances", netlist.instances},
                                    {"loads", netlist.loads}});
    Cache cache(job.at("cache").get<std::string>());
    std::string ngspice = session.version();
    int loadsBefore = session.loads();
    RunCount count;
    std::set<std::string> keys;

    // One input edge after the chain has settled at the other level, in a window doubled until the output settles
    auto edgeRun = [&](bool rising) {
        const DriverWaveform& waveform = stimulus.of(rising);
        double duration = waveform.duration(transition);
        double lead = 0.05;
        double window = job.at("window").get<double>();
        for (int attempt = 0; attempt <= doublings; ++attempt, window *= 2) {
            double stop = lead + duration + window;
            auto points = edge(waveform, transition, vdd, rising, lead);
            for (auto& [time, volts] : points) time *= 1e-9;
            points.push_back({stop * 1e-9, points.back().second});

            RunState state;
            state.deck = deck;
            state.process = corner.process;
            state.commands = {"option temp=" + deckNumber(corner.temperature), "option gmin=" + deckNumber(gmin),
                              "option method=trap", "alter @vsupply[dc] = " + deckNumber(vdd)};
            std::vector<Expect> expects = {{"@vsupply[dc]", vdd}};
            double start = rising ? 0.0 : vdd;
            state.commands.push_back("alter @v_" + input + "[dc] = " + deckNumber(start));
            state.commands.push_back("alter @v_" + input + "[pwl] = " + pwlVector(points));
            for (const auto& [port, value] : held) {
                double volts = value ? vdd : 0.0;
                state.commands.push_back("alter @v_" + port + "[dc] = " + deckNumber(volts));
                state.commands.push_back("alter @v_" + port + "[pwl] = [ 0 " + deckNumber(volts) + " 1 " + deckNumber(volts) + " ]");
            }
            for (const auto& net : netlist.driven) {
                auto own = netLoads.find(net);
                double farads = (own == netLoads.end() ? load : own->second) * 1e-12;
                state.commands.push_back("alter @c_" + net + "[capacitance] = " + deckNumber(farads));
                expects.push_back({"@c_" + net + "[capacitance]", farads});
            }
            double step = stop / 4000;
            state.analysis = "tran " + deckNumber(step * 1e-9) + " " + deckNumber(stop * 1e-9) + " 0 " + deckNumber(step * 1e-9);
            state.ngspice = ngspice;
            state.kit = kit.version;
            keys.insert(state.key());

            std::string in = "v(" + nodeOf(input) + ")";
            std::string out = "v(" + nodeOf(output) + ")";
            nlohmann::json figures = cachedFigures(cache, state, {"start", "end", "settled", "arrival"}, [&] {
                Waveforms waves = session.with(deck).run(state.commands, {in, out}, state.analysis, corner.temperature, expects);
                Trace inTrace = waves.trace(in);
                Trace outTrace = waves.trace(out);
                double first = outTrace.value.front(), last = outTrace.value.back();
                double end = std::min(inTrace.time.back(), outTrace.time.back());
                bool outputRising = first < 0.5 * vdd;
                double tolerance = 0.01 * vdd;
                bool settledThere = settled(outTrace, outputRising ? vdd : 0.0, tolerance, 0, end) &&
                                    std::fabs(first - (outputRising ? 0.0 : vdd)) <= tolerance;
                double arrival = 0;
                if (settledThere) {
                    Edge inEdge = rising ? Edge::Rise : Edge::Fall;
                    Edge outEdge = outputRising ? Edge::Rise : Edge::Fall;
                    double inLevel = (rising ? thresholds.input_rise : thresholds.input_fall) * vdd;
                    double outLevel = (outputRising ? thresholds.output_rise : thresholds.output_fall) * vdd;
                    arrival = (crossing(outTrace, outLevel, outEdge, 0, end) - crossing(inTrace, inLevel, inEdge, 0, end)) * 1e9;
                }
                return nlohmann::json{{"start", first}, {"end", last}, {"settled", settledThere}, {"arrival", arrival}};
            }, count);
            if (figures.at("settled").get<bool>()) {
                bool outputRising = figures.at("start").get<double>() < 0.5 * vdd;
                progress << name << ": input " << (rising ? "rise" : "fall") << ", output "
                         << (outputRising ? "rise" : "fall") << " at " << figures.at("arrival").get<double>() << " ns"
                         << std::endl;
                return nlohmann::json{{"input_edge", rising ? "rise" : "fall"},
                                      {"output_edge", outputRising ? "rise" : "fall"},
                                      {"arrival", figures.at("arrival")}};
            }
            progress << name << ": input " << (rising ? "rise" : "fall") << ": output from "
                     << figures.at("start").get<double>() << " V to " << figures.at("end").get<double>()
                     << " V has not settled at a rail in " << window << " ns" << std::endl;
        }
        throw MeasureError(name + ": after the input " + (rising ? "rise" : "fall") + " the output " + output +
                           " does not reach the other rail and settle within " + deckNumber(window / 2) + " ns");
    };

    nlohmann::json result;
    try {
        result["edges"] = nlohmann::json::array({edgeRun(true), edgeRun(false)});
    } catch (...) {
        // Keep the deck beside the worker's ngspice log
        std::string folder = job.value("folder", "");
        if (!folder.empty()) writeText(folder + "/" + safe(name) + ".sp", deck);
        throw;
    }
    result["runs"] = count.runs;
    result["cached"] = count.cached;
    result["keys"] = keys;
    result["loads"] = session.loads() - loadsBefore;
    return result;
}

}  // namespace spare

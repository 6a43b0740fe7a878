// Driver record

#include "characterise/driver.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <optional>

#include "characterise/arc.h"
#include "jobs/files.h"
#include "plan/cell_file.h"
#include "spice/deck.h"

namespace fs = std::filesystem;

namespace spare {

CapacitorSearch searchCapacitor(const std::function<double(double)>& transitionAt, double slew, double tolerance,
                                int limit) {
    if (!(slew > 0) || !(tolerance > 0) || limit < 2)
        throw MeasureError("a capacitor search needs a positive slew and tolerance and two runs or more");
    CapacitorSearch result;
    auto run = [&](double capacitance) {
        double transition = transitionAt(capacitance);
        ++result.runs;
        if (!std::isfinite(transition) || !(transition > 0)) {
            char text[160];
            std::snprintf(text, sizeof text, "the driver's edge with %.4g pF gives a transition of %g ns", capacitance,
                          transition);
            throw MeasureError(text);
        }
        result.capacitance = capacitance;
        result.transition = transition;
        return transition;
    };
    auto near = [&](double transition) { return std::fabs(transition - slew) <= tolerance * slew; };

    // No capacitor: a driver too slow for the slew gives its own fastest edge
    double bare = run(0);
    if (near(bare)) return result;
    if (bare > slew) {
        result.reached = false;
        return result;
    }

    // Extrapolate from the slower side until bracketed, then false position with the Illinois step
    double lowC = 0, lowT = bare;
    std::optional<std::pair<double, double>> high;
    double previousC = 0, previousT = bare;
    double capacitance = 1e-3 * slew / bare;
    int kept = 0;
    while (result.runs < limit) {
        double transition = run(capacitance);
        if (near(transition)) return result;
        if (transition < slew) {
            previousC = lowC;
            previousT = lowT;
            lowC = capacitance;
            lowT = transition;
            kept = high ? kept + 1 : 0;
        } else {
            high = {capacitance, transition};
            kept = 0;
        }
        if (high) {
            double highT = high->second - slew;
            if (kept >= 1) highT /= 2;
            capacitance = lowC + (high->first - lowC) * (slew - lowT) / (highT + slew - lowT);
        } else {
            double slope = (lowT - previousT) / (lowC - previousC);
            double reach = lowC * 16;
            capacitance = slope > 0 ? lowC + (slew - lowT) / slope : reach;
            capacitance = std::min(std::max(capacitance, lowC * 1.01), reach);
        }
    }
    char text[200];
    std::snprintf(text, sizeof text,
                  "no driver capacitor gives a transition within %.3g%% of %.4g ns in %d runs (last %.4g pF, %.4g ns)",
                  100 * tolerance, slew, limit, result.capacitance, result.transition);
    throw MeasureError(text);
}

std::vector<double> recordSlews() {
    std::vector<double> slews;
    for (int row = 0; row < 21; ++row) slews.push_back(0.00015625 * std::ldexp(1.0, row));
    return slews;
}

// Record file

const RecordedPin& DriverRecord::at(const std::string& cell, const std::string& pin) const {
    for (const auto& entry : pins)
        if (entry.cell == cell && entry.pin == pin) return entry;
    throw MeasureError("the driver record of " + corner + " holds no pin " + pin + " of " + cell);
}

namespace {

nlohmann::json edgeJson(const RecordedEdge& edge) {
    std::vector<int> reached(edge.reached.begin(), edge.reached.end());
    return {{"slews", edge.waveform.slews},
            {"times", edge.waveform.times},
            {"reached", reached},
            {"capacitance", edge.capacitance}};
}

RecordedEdge edgeOf(const nlohmann::json& in, const std::vector<double>& levels) {
    RecordedEdge edge;
    edge.waveform.voltages = levels;
    edge.waveform.bounded = true;
    in.at("slews").get_to(edge.waveform.slews);
    in.at("times").get_to(edge.waveform.times);
    for (int reached : in.at("reached").get<std::vector<int>>()) edge.reached.push_back(reached != 0);
    in.at("capacitance").get_to(edge.capacitance);
    size_t rows = edge.waveform.slews.size();
    if (edge.reached.size() != rows || edge.capacitance.size() != rows)
        throw MeasureError("reached and capacitance need one value a slew");

    // Read each row as a lookup will, and hold each to its own slew between the thresholds' levels
    for (double slew : edge.waveform.slews) edge.waveform.shape(slew);
    return edge;
}

int lineAt(const std::string& text, size_t byte) {
    int line = 1;
    for (size_t i = 0; i < text.size() && i < byte; ++i)
        if (text[i] == '\n') ++line;
    return line;
}

}  // namespace

void writeDriverRecord(const std::string& path, const DriverRecord& record) {
    nlohmann::json out = {{"corner", record.corner}, {"driver", record.driver}, {"levels", recordLevels()}};
    out["pins"] = nlohmann::json::array();
    for (const auto& pin : record.pins)
        out["pins"].push_back({{"cell", pin.cell},
                               {"pin", pin.pin},
                               {"load", pin.load},
                               {"when", pin.when},
                               {"rise", edgeJson(pin.rise)},
                               {"fall", edgeJson(pin.fall)}});
    fs::create_directories(fs::path(path).parent_path());
    writeText(path, out.dump(1));
}

DriverRecord readDriverRecord(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": no driver record; characterise the corner first");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    nlohmann::json root;
    try {
        root = nlohmann::json::parse(text);
    } catch (const nlohmann::json::parse_error& error) {
        throw MeasureError(path + ":" + std::to_string(lineAt(text, error.byte)) + ": not a driver record: " +
                           error.what());
    }
    DriverRecord record;
    std::string where = path;
    try {
        record.corner = root.at("corner").get<std::string>();
        record.driver = root.at("driver").get<std::string>();
        auto levels = root.at("levels").get<std::vector<double>>();
        if (levels != recordLevels()) throw MeasureError("its levels are not the recorded shares of the swing");
        for (const auto& entry : root.at("pins")) {
            RecordedPin pin;
            pin.cell = entry.at("cell").get<std::string>();
            pin.pin = entry.at("pin").get<std::string>();
            where = path + ": " + pin.cell + " " + pin.pin;
            pin.load = entry.at("load").get<double>();
            pin.when = entry.at("when").get<std::string>();
            where += " rise";
            pin.rise = edgeOf(entry.at("rise"), levels);
            where.replace(where.size() - 4, 4, "fall");
            pin.fall = edgeOf(entry.at("fall"), levels);
            record.pins.push_back(pin);
        }
    } catch (const nlohmann::json::exception& error) {
        throw MeasureError(where + ": garbled driver record: " + error.what());
    } catch (const MeasureError& error) {
        throw MeasureError(where + ": " + error.what());
    }
    if (record.pins.empty()) throw MeasureError(path + ": the driver record holds no pin");
    return record;
}

Stimulus jobStimulus(const nlohmann::json& job, const std::string& cell, const std::string& pin) {
    if (job.contains("waveform")) return sameEdges(job.at("waveform").get<DriverWaveform>());

    // A worker reads each record once
    static std::mutex guard;
    static std::map<std::string, DriverRecord> records;
    std::string path = job.at("drivers").get<std::string>();
    std::lock_guard<std::mutex> lock(guard);
    auto found = records.find(path);
    if (found == records.end()) found = records.emplace(path, readDriverRecord(path)).first;
    return found->second.at(cell, pin).stimulus();
}

// Driver bench

namespace {

struct DriverRun {
    double capacitance = 0;  // pF
    double slew = 0;         // ns
    double window = 0;       // ns
};

class DriverBench {
public:
    DriverBench(const nlohmann::json& job, JobContext& context) : context_(context), bench_(context.bench) {
        driven_ = job.at("driven").get<std::string>();
        rising_ = job.at("rising").get<bool>();
        output_ = job.at("output_pin").get<std::string>();
        load_ = job.at("load").get<double>();
        side_ = job.at("side").get<std::map<std::string, bool>>();
        thresholds_ = job.at("thresholds").get<Thresholds>();
        input_ = job.at("driver_input").get<DriverWaveform>();
        std::optional<bool> stored;
        if (job.contains("stored")) stored = job.at("stored").get<bool>();

        // The driver: one input, one output, its pg pins on the cell's of the same name or kind
        CellDescription driver = readCellFile(job.at("driver_cell_file").get<std::string>());
        std::vector<std::string> ports = bench_.kit.ports(driver.name);
        checkPorts(driver, ports);
        if (driver.inputs().size() != 1 || driver.arcs.size() != 1)
            throw MeasureError(driver.name + " cannot drive: a driver has one input and one arc");
        inverting_ = driver.arcs.front().timing_sense == "negative_unate";
        if (!inverting_ && driver.arcs.front().timing_sense != "positive_unate")
            throw MeasureError(driver.name + " cannot drive: its arc is not unate");
        std::string connections;
        for (const auto& port : ports) {
            std::string node;
            if (port == driver.inputs().front()) node = "drive";
            else if (port == driver.output().name) node = driven_;
            else node = supplyNode(driver, port);
            connections += (connections.empty() ? "" : " ") + node;
        }
        context_.deck = bench_.drivenDeck(output_, driven_, job.at("deck").get<std::string>(),
                                          {{"driver", driver.name}, {"driver_ports", connections}, {"driven", driven_}},
                                          stored);
    }

    bool inputRises() const { return inverting_ ? !rising_ : rising_; }

    // The pin's edge for one capacitor, its window doubled until the pin settles
    nlohmann::json run(double slew, double capacitance) {
        const BenchSettings& settings = bench_.settings;
        double window = std::max(window_, powerOfTwoWindow(slew, 8 * input_.duration(slew)));
        for (int attempt = 0; attempt <= settings.pilotDoublings; ++attempt) {
            DriverRun point{capacitance, slew, window};
            auto figures = simulate(context_, state(point), saves(), bench_.corner.temperature, expects(),
                                    {"settled", "transition", "times"},
                                    [&](const Waveforms& waves) { return measure(point, waves); });
            if (figures.at("settled").get<bool>()) {
                window_ = window;
                return figures;
            }
            window *= 2;
        }
        char text[160];
        std::snprintf(text, sizeof text, "the driven pin did not settle with %.4g pF at %.4g ns in %d doublings",
                      capacitance, slew, settings.pilotDoublings);
        throw MeasureError(text);
    }

    void resetWindow() { window_ = 0; }

private:
    JobContext& context_;
    const CellBench& bench_;
    std::string driven_, output_;
    bool rising_ = true, inverting_ = true;
    double load_ = 0;
    std::map<std::string, bool> side_;
    Thresholds thresholds_;
    DriverWaveform input_;
    double window_ = 0;

    std::string supplyNode(const CellDescription& driver, const std::string& port) const {
        for (const auto& pg : bench_.cell.pg_pins)
            if (pg.name == port) return port;
        bool power = driver.isPower(port);
        for (const auto& pg : bench_.cell.pg_pins)
            if (bench_.cell.isPower(pg.name) == power && (pg.type == "primary_power" || pg.type == "primary_ground"))
                return pg.name;
        throw MeasureError(bench_.cell.name + " has no pg pin for the driver's " + port);
    }

    static double edgeAt(const DriverRun& point) { return point.window / 32; }

    RunState state(const DriverRun& point) const {
        RunState state;
        state.deck = context_.deck;
        state.process = bench_.corner.process;
        state.commands = bench_.stateCommands(bench_.settings.gmin);
        for (const auto& [input, high] : side_) {
            auto held = bench_.inputCommands(input, high);
            state.commands.insert(state.commands.end(), held.begin(), held.end());
        }
        auto points = edge(input_, point.slew, bench_.corner.voltage, inputRises(), edgeAt(point));
        for (auto& [time, volts] : points) time *= 1e-9;
        state.commands.push_back("alter @vdrive[dc] = " + deckNumber(bench_.level(!inputRises())));
        state.commands.push_back("alter @vdrive[pwl] = " + pwlVector(points));
        state.commands.push_back("alter @cdrive[capacitance] = " + deckNumber(point.capacitance * 1e-12));
        state.commands.push_back("alter @cload[capacitance] = " + deckNumber(load_ * 1e-12));
        double step = point.window / bench_.settings.points * 1e-9;
        double stop = (2 * edgeAt(point) + point.window) * 1e-9;
        state.analysis = "tran " + deckNumber(step) + " " + deckNumber(stop) + " 0 " + deckNumber(step);
        state.ngspice = context_.session->version();
        state.kit = bench_.kit.version;
        return state;
    }

    std::vector<std::string> saves() const {
        std::vector<std::string> saves = {"v(" + driven_ + ")", "v(drive)"};
        for (const auto& [input, high] : side_) saves.push_back("v(" + input + ")");
        for (const auto& save : bench_.supplySaves()) saves.push_back(save);
        return saves;
    }

    std::vector<Expect> expects() const {
        std::vector<Expect> expects = bench_.supplyExpects();
        expects.push_back({"v(drive)", bench_.level(!inputRises())});
        for (const auto& [input, high] : side_) expects.push_back({"v(" + input + ")", bench_.level(high)});
        return expects;
    }

    nlohmann::json measure(const DriverRun& point, const Waveforms& waves) const {
        double vdd = bench_.corner.voltage;
        Trace pin = waves.trace("v(" + driven_ + ")");
        double from = edgeAt(point) * 1e-9, to = from + point.window * 1e-9;
        double band = bench_.settings.settledBand * vdd;
        double start = valueAt(pin, from);
        if (std::fabs(start - bench_.level(!rising_)) > band) {
            char text[160];
            std::snprintf(text, sizeof text, "driven pin %s is %.4g V before the edge, not near %.4g V",
                          driven_.c_str(), start, bench_.level(!rising_));
            throw MeasureError(text);
        }
        if (!settled(pin, bench_.level(rising_), band, from, to))
            return {{"settled", false}, {"transition", nullptr}, {"times", nullptr}};

        // Times past each level for good, from the edge's start, and the slew between the thresholds' levels
        std::vector<double> levels = recordLevels();
        std::vector<double> times = recordedTimes(pin, vdd, rising_, levels, from, to);
        for (double& time : times) time -= from;
        auto shares = slewShares(thresholds_, rising_);
        double transition = times[levelIndex(levels, shares.second)] - times[levelIndex(levels, shares.first)];
        return {{"settled", true}, {"transition", transition}, {"times", times}};
    }
};

}  // namespace

nlohmann::json runDriverJob(const nlohmann::json& job, JobContext& context) {
    DriverBench bench(job, context);
    double tolerance = job.at("tolerance").get<double>();
    int limit = job.at("search_runs").get<int>();
    bool rising = job.at("rising").get<bool>();
    auto shares = slewShares(job.at("thresholds").get<Thresholds>(), rising);
    std::vector<double> levels = recordLevels();

    nlohmann::json rows = nlohmann::json::array();
    for (double slew : job.at("slews").get<std::vector<double>>()) {
        bench.resetWindow();
        nlohmann::json last;
        CapacitorSearch search;
        try {
            search = searchCapacitor(
                [&](double capacitance) {
                    last = bench.run(slew, capacitance);
                    return last.at("transition").get<double>() * 1e9;
                },
                slew, tolerance, limit);
        } catch (const MeasureError& error) {
            char text[120];
            std::snprintf(text, sizeof text, " (%s edge at %.4g ns)", rising ? "rising" : "falling", slew);
            throw MeasureError(error.what() + std::string(text));
        }

        // The last run is the one found; its edge normalized to the row's slew
        std::vector<double> times = last.at("times").get<std::vector<double>>();
        for (double& time : times) time *= 1e9;
        rows.push_back({{"slew", slew},
                        {"reached", search.reached},
                        {"capacitance", search.capacitance},
                        {"transition", search.transition},
                        {"times", normalizedTimes(times, levels, shares, slew)}});
    }
    *context.progress << context.name << ": " << rows.size() << " slews, " << context.count.runs << " simulated, "
                      << context.count.cached << " cached" << std::endl;
    return {{"rows", rows}};
}

}  // namespace spare

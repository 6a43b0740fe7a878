// Leakage and input capacitance against a second simulation

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "app/cell_file.h"
#include "app/characterise.h"
#include "spice/deck.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string program = SPARE_PROGRAM;

// Run one job through the product's own worker, as the pool does
nlohmann::json runWorker(const std::string& folder, nlohmann::json job) {
    job["cache"] = folder + "/cache";
    job["output"] = folder + "/result.json";
    std::string jobFile = folder + "/job.json";
    std::ofstream(jobFile) << job.dump(1);
    std::string command = "OMP_NUM_THREADS=1 '" + program + "' worker '" + jobFile + "' --folder '" + folder +
                          "/w0' > '" + folder + "/worker.log' 2>&1";
    std::printf("running the worker: %s\n", job.at("name").get<std::string>().c_str());
    if (std::system(command.c_str()) != 0) {
        std::ifstream log(folder + "/worker.log");
        std::stringstream text;
        text << log.rdbuf();
        throw std::runtime_error("worker failed:\n" + text.str());
    }
    std::ifstream in(folder + "/result.json");
    return nlohmann::json::parse(in);
}

// Run a deck in ngspice's batch mode and return what it printed
std::string runNgspice(const std::string& folder, const std::string& deck) {
    std::string path = folder + "/second.sp";
    std::ofstream(path) << deck;
    std::printf("running the second simulation in ngspice -b\n");
    std::string command = "cd '" + folder + "' && OMP_NUM_THREADS=1 ngspice -b second.sp 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start ngspice");
    std::string output;
    char buffer[4096];
    while (size_t count = fread(buffer, 1, sizeof buffer, pipe)) output.append(buffer, count);
    if (pclose(pipe) != 0) throw std::runtime_error("ngspice failed:\n" + output);
    return output;
}

double printed(const std::string& output, const std::string& name) {
    std::smatch match;
    std::regex pattern("(^|\\n)\\s*" + name + "\\s*=\\s*([-+0-9.eE]+)");
    if (!std::regex_search(output, match, pattern)) throw std::runtime_error(name + " not printed:\n" + output);
    return std::stod(match[2]);
}

CellBench benchFor(const std::string& cell, const std::string& corner) {
    CellBench bench;
    bench.kit = Kit::open("sky130A");
    bench.cell = readCellFile(root + "/cells/" + cell + ".toml");
    bench.corner = parseCorner(corner);
    bench.ports = bench.kit.ports(bench.cell.name);
    return bench;
}

// The product's decks hold every supply at 0 V until altered, so the second deck writes its own
std::string poweredSupplies(const CellBench& bench) {
    std::string lines;
    for (const auto& pg : bench.cell.pg_pins) {
        char line[160];
        std::snprintf(line, sizeof line, "v%s %s 0 dc %.9g\n", pg.name.c_str(), pg.name.c_str(), bench.pgVoltage(pg.name));
        lines += line;
    }
    return lines;
}

nlohmann::json baseJob(const CellBench& bench, const std::string& kind) {
    return {{"kind", kind},
            {"name", bench.cell.name + " " + bench.corner.name + " " + kind},
            {"kit", "sky130A"},
            {"library", "sky130_fd_sc_hd"},
            {"cell_file", bench.cell.source},
            {"corner", bench.corner.name}};
}

}  // namespace

// The inverter's pfets leak with A high; at 125 C that is hundreds of pA, well above abstol
TEST(SecondSimulation, LeakageAgainstTransientAverage) {
    std::string folder = temporaryFolder("spare-second");
    CellBench bench = benchFor("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "tt_125C_0v80");
    auto job = baseJob(bench, "leakage");
    job["deck"] = root + "/decks/cell.sp";
    job["pin"] = "Y";
    auto result = runWorker(folder, job);
    double measured = 0;
    for (const auto& state : result.at("leakage")) {
        if (state.at("when") == "A") measured = state.at("power").get<double>();
    }

    // Average of every pg pin's V times I over a held transient
    std::string power;
    for (const auto& pg : bench.cell.pg_pins) {
        char term[96];
        std::snprintf(term, sizeof term, "%s - %.9g * i(v%s)", power.empty() ? "0" : "", bench.pgVoltage(pg.name),
                      pg.name.c_str());
        power += term;
    }
    auto fields = bench.deckFields();
    fields["supplies"] = poweredSupplies(bench);
    fields["gmin"] = "1e-15";
    fields["temperature"] = "125";
    fields["inputs"] = "vA A 0 dc 0.8";
    fields["power"] = power;
    std::string deck = DeckTemplate::load(root + "/tests/cases/decks/leakage_transient.sp").render(fields);
    double average = printed(runNgspice(folder, deck), "average") * 1e9;

    std::printf("leakage with A high: %.6g nW measured, %.6g nW transient average\n", measured, average);
    EXPECT_GT(measured, 0.01);
    EXPECT_NEAR(measured, average, 0.05 * average);

    // A cached entry that lost a figure fails the job, naming its file, and no other entry is lost
    std::vector<fs::path> entries;
    for (const auto& entry : fs::directory_iterator(folder + "/cache")) entries.push_back(entry.path());
    ASSERT_EQ(entries.size(), 4u);  // two states at two gmin values
    nlohmann::json stored;
    std::ifstream(entries.front()) >> stored;
    stored["figures"].erase("power");
    std::ofstream(entries.front()) << stored.dump();
    std::string message;
    try {
        runWorker(folder, job);
    } catch (const std::exception& error) {
        message = error.what();
    }
    EXPECT_NE(message.find(entries.front().string()), std::string::npos) << message;
    EXPECT_NE(message.find("power"), std::string::npos) << message;
    size_t left = 0;
    for (const auto& entry : fs::directory_iterator(folder + "/cache")) left += entry.path().extension() == ".json";
    EXPECT_EQ(left, 4u);
    fs::remove_all(folder);
}

// At a 5 ns ramp the inverter follows its input, so the charge between the slew thresholds is the
// integral of the small-signal capacitance along the DC path from 20% to 80% of the supply
TEST(SecondSimulation, InputCapacitanceAgainstAcSweep) {
    std::string folder = temporaryFolder("spare-second");
    CellBench bench = benchFor("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "ss_n40C_1v28");
    auto job = baseJob(bench, "arc");
    job["related_pin"] = "A";
    job["pin"] = "Y";
    job["places"] = {{{"slew", 5.0}, {"load", 0.0005}}};
    job["pilot_loads"] = {0.0005, 0.0005};
    job["thresholds"] = Thresholds{};
    job["waveform"] = straightRamp(0.2, 0.8);
    job["deck"] = root + "/decks/cell.sp";
    auto result = runWorker(folder, job);
    double rise = 0, fall = 0;
    ASSERT_EQ(result.at("points").size(), 2u);
    for (const auto& point : result.at("points")) {
        double capacitance = inputCapacitance(point.at("figures")) * 1e3;
        (point.at("rising").get<bool>() ? rise : fall) = capacitance;
    }

    // One instance of the cell at each of 21 input levels, each with its own load
    const int steps = 20;
    double vdd = bench.corner.voltage;
    std::string instances, prints;
    for (int k = 0; k <= steps; ++k) {
        char lines[512];
        std::string connections;
        for (const auto& port : bench.ports) connections += " " + (port == "A" ? "A" + std::to_string(k) :
                                                                   port == "Y" ? "Y" + std::to_string(k) : port);
        std::snprintf(lines, sizeof lines, "vA%d A%d 0 dc %.9g ac 1\nx%d%s %s\nc%d Y%d 0 0.5f\n", k, k,
                      vdd * k / steps, k, connections.c_str(), bench.cell.name.c_str(), k, k);
        instances += lines;
        std::snprintf(lines, sizeof lines, "let c%d = -imag(i(vA%d)) / (2 * pi * 1e6)\necho c%d = $&c%d\n", k, k, k, k);
        prints += lines;
    }
    auto fields = bench.deckFields();
    fields.erase("ports");
    fields["supplies"] = poweredSupplies(bench);
    fields["gmin"] = "1e-15";
    fields["temperature"] = "-40";
    fields["instances"] = instances;
    fields["prints"] = prints;
    std::string output =
        runNgspice(folder, DeckTemplate::load(root + "/tests/cases/decks/capacitance_ac.sp").render(fields));
    double integral = 0;
    for (int k = steps / 5; k < steps * 4 / 5; ++k) {
        double left = printed(output, "c" + std::to_string(k));
        double right = printed(output, "c" + std::to_string(k + 1));
        integral += 0.5 * (left + right) * vdd / steps;
    }
    double average = integral / (0.6 * vdd) * 1e15;

    std::printf("input capacitance of A: rise %.4g fF, fall %.4g fF, small-signal average %.4g fF\n", rise, fall,
                average);
    EXPECT_NEAR(rise, average, 0.15 * average);
    EXPECT_NEAR(fall, average, 0.15 * average);
    fs::remove_all(folder);
}

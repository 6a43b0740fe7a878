// Leakage and input capacitance against a second simulation

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "characterise/corner.h"
#include "characterise/driver.h"
#include "plan/cell_file.h"
#include "plan/pending.h"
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

// Fields of a second deck in folder: the cell's own, every supply powered, its instances written by the test
std::map<std::string, std::string> secondDeckFields(const CellBench& bench, const std::string& folder,
                                                    const std::string& temperature, const std::string& instances) {
    auto fields = bench.deckFields();
    includeSection(fields, folder);
    fields.erase("ports");
    fields["supplies"] = poweredSupplies(bench);
    fields["gmin"] = "1e-15";
    fields["temperature"] = temperature;
    fields["instances"] = instances;
    return fields;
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
    includeSection(fields, folder);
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

// At a 5 ns ramp the inverter follows its input, so its charge over the whole swing is the integral of the
// small-signal capacitance along the DC path. The charge between the slew thresholds is compared with the
// same integral from 20% to 80% of the supply, and with a plain transient deck that integrates the
// source's current between the input's own threshold crossings.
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
    std::map<bool, double> between, swing;
    ASSERT_EQ(result.at("points").size(), 2u);
    for (const auto& point : result.at("points")) {
        bool rising = point.at("rising").get<bool>();
        between[rising] = inputCapacitance(point.at("figures")) * 1e3;
        swing[rising] = inputCapacitance(point.at("figures"), "swing_capacitance") * 1e3;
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
    auto fields = secondDeckFields(bench, folder, "-40", instances);
    fields["prints"] = prints;
    std::string output =
        runNgspice(folder, DeckTemplate::load(root + "/tests/cases/decks/capacitance_ac.sp").render(fields));
    auto average = [&](int from, int to) {
        double integral = 0;
        for (int k = from; k < to; ++k) {
            double left = printed(output, "c" + std::to_string(k));
            double right = printed(output, "c" + std::to_string(k + 1));
            integral += 0.5 * (left + right) * vdd / steps;
        }
        return integral / (vdd * (to - from) / steps) * 1e15;
    };
    double whole = average(0, steps), inner = average(steps / 5, steps * 4 / 5);
    std::printf("input capacitance of A over the swing: rise %.4g fF, fall %.4g fF, small-signal %.4g fF\n",
                swing[true], swing[false], whole);
    EXPECT_NEAR(swing[true], whole, 0.15 * whole);
    EXPECT_NEAR(swing[false], whole, 0.15 * whole);

    // Between the thresholds the rising input runs 20% over the small-signal integral under this ramp, a
    // figure the pending list holds; a row that stands while the case holds fails
    auto pending = readPending(root + "/signoff/pending");
    for (bool rising : {true, false}) {
        std::string key = std::string("tests:capacitance_between_thresholds/") + (rising ? "rise" : "fall");
        bool listed = std::any_of(pending.begin(), pending.end(), [&](const PendingRow& row) { return row.key == key; });
        bool holds = std::fabs(between[rising] - inner) <= 0.15 * inner;
        std::printf("between the thresholds, %s: %.4g fF against %.4g fF small-signal, %s%s\n", rising ? "rise" : "fall",
                    between[rising], inner, holds ? "holds" : "misses", listed ? ", listed" : "");
        EXPECT_EQ(holds, !listed) << key;
    }

    // A plain transient of the same ramp, its charge between the input's own threshold crossings
    for (bool rising : {true, false}) {
        double full = 5.0 / 0.6;
        std::string connections;
        for (const auto& port : bench.ports) connections += " " + port;
        auto deck =
            secondDeckFields(bench, folder, "-40", "xcell" + connections + " " + bench.cell.name + "\ncload Y 0 0.5f\n");
        deck["start"] = deckNumber(rising ? 0 : vdd);
        deck["end"] = deckNumber(rising ? vdd : 0);
        deck["ramp_start"] = "1e-09";
        deck["ramp_end"] = deckNumber((1 + full) * 1e-9);
        deck["stop"] = deckNumber((2 + full) * 1e-9);
        deck["step"] = "1e-12";
        deck["low"] = deckNumber((rising ? 0.2 : 0.8) * vdd);
        deck["high"] = deckNumber((rising ? 0.8 : 0.2) * vdd);
        deck["direction"] = rising ? "rise" : "fall";
        std::string text = runNgspice(folder, DeckTemplate::load(root + "/tests/cases/decks/input_charge.sp").render(deck));
        double plain = std::fabs(printed(text, "charge")) / (0.6 * vdd) * 1e15;
        std::printf("between the thresholds, %s: %.4g fF measured, %.4g fF from the plain deck\n",
                    rising ? "rise" : "fall", between[rising], plain);
        EXPECT_NEAR(between[rising], plain, 0.01 * plain);
    }
    fs::remove_all(folder);
}

// The driver record's lowest and highest slew on the inverter driving its own kind: a reached row holds
// the pin's transition within the search's half percent, and a plain deck with the capacitor that the
// search found, driven by the same ramp, gives the same transition and 50% point
TEST(SecondSimulation, DriverRecordAtItsEndSlews) {
    std::string folder = temporaryFolder("spare-second");
    CellBench bench = benchFor("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "ss_n40C_1v28");
    auto job = baseJob(bench, "driver");
    job["deck"] = root + "/decks/driver.sp";
    job["driven"] = "A";
    job["rising"] = true;
    job["output_pin"] = "Y";
    job["load"] = 0.0005;
    job["side"] = nlohmann::json::object();
    job["thresholds"] = Thresholds{};
    job["driver_input"] = straightRamp(0.2, 0.8);
    job["driver_cell_file"] = bench.cell.source;
    job["slews"] = {recordSlews().front(), recordSlews().back()};
    job["tolerance"] = 0.005;
    job["search_runs"] = 16;
    auto rows = runWorker(folder, job).at("rows");
    ASSERT_EQ(rows.size(), 2u);

    // The lowest slew is faster than the bare driver gives: its own edge stands in, scaled to the slew
    const auto& lowest = rows[0];
    std::printf("lowest row: %.4g ns asked, reached %d, bare edge %.4g ns\n", lowest.at("slew").get<double>(),
                lowest.at("reached").get<bool>(), lowest.at("transition").get<double>());
    EXPECT_FALSE(lowest.at("reached").get<bool>());
    EXPECT_EQ(lowest.at("capacitance").get<double>(), 0);
    EXPECT_GT(lowest.at("transition").get<double>(), recordSlews().front());

    // The highest is reached within half a percent
    const auto& highest = rows[1];
    double slew = recordSlews().back(), capacitance = highest.at("capacitance").get<double>();
    std::printf("highest row: %.4g ns asked, %.6g ns found with %.6g pF\n", slew,
                highest.at("transition").get<double>(), capacitance);
    ASSERT_TRUE(highest.at("reached").get<bool>());
    EXPECT_NEAR(highest.at("transition").get<double>(), slew, 0.005 * slew);

    // Every row's normalized edge puts the slew thresholds exactly a slew apart
    std::vector<double> levels = recordLevels();
    for (const auto& row : rows) {
        auto times = row.at("times").get<std::vector<double>>();
        EXPECT_NEAR(times[18] - times[6], row.at("slew").get<double>(), 1e-9 * row.at("slew").get<double>());
    }

    // A plain deck of the same circuit
    double vdd = bench.corner.voltage, full = slew / 0.6;
    std::string connections;
    for (const auto& port : bench.ports) connections += " " + (port == "A" ? std::string("drive") : port == "Y" ? "A" : port);
    std::string instances = "xdriver" + connections + " " + bench.cell.name + "\n";
    connections.clear();
    for (const auto& port : bench.ports) connections += " " + (port == "Y" ? std::string("Y") : port);
    instances += "xcell" + connections + " " + bench.cell.name + "\n";
    instances += "cdrive A 0 " + deckNumber(capacitance * 1e-12) + "\ncload Y 0 0.5f\n";
    auto fields = secondDeckFields(bench, folder, "-40", instances);
    fields["driver"] = bench.cell.name;
    fields["start"] = deckNumber(vdd);
    fields["end"] = "0";
    fields["ramp_start"] = deckNumber(1e-9);
    fields["ramp_end"] = deckNumber(1e-9 + full * 1e-9);
    fields["step"] = deckNumber(4 * slew * 1e-9 / 4000);
    fields["stop"] = deckNumber(1e-9 + 5 * slew * 1e-9);
    fields["low"] = deckNumber(0.2 * vdd);
    fields["half"] = deckNumber(0.5 * vdd);
    fields["high"] = deckNumber(0.8 * vdd);
    fields["direction"] = "rise";
    std::string output = runNgspice(folder, DeckTemplate::load(root + "/tests/cases/decks/driver_edge.sp").render(fields));
    double transition = printed(output, "transition") * 1e9, mid = printed(output, "mid") * 1e9;
    auto times = highest.at("times").get<std::vector<double>>();
    double recordedMid = (times[12] - times[6]) * highest.at("transition").get<double>() / slew;
    std::printf("plain deck: transition %.6g ns, 20%% to 50%% %.6g ns; record %.6g ns\n", transition, mid, recordedMid);
    EXPECT_NEAR(transition, highest.at("transition").get<double>(), 0.01 * slew);
    EXPECT_NEAR(mid, recordedMid, 0.01 * mid);
    fs::remove_all(folder);
}

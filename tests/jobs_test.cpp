// Worker sessions and shared jobs against real ngspice runs

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "characterise/corner.h"
#include "jobs/files.h"
#include "jobs/pool.h"
#include "liberty/reader.h"
#include "plan/cell_file.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string program = SPARE_PROGRAM;
const std::string cellName = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

nlohmann::json leakageJob(const std::string& folder, const std::string& corner, int number) {
    std::string stem = folder + "/jobs/leakage-" + std::to_string(number);
    return {{"kind", "leakage"},
            {"name", corner + " leakage"},
            {"session", parseCorner(corner).process + " " + cellName + " X"},
            {"kit", "sky130A"},
            {"library", "sky130_fd_sc_hd"},
            {"cell_file", root + "/cells/" + cellName + ".toml"},
            {"corner", corner},
            {"cache", folder + "/cache"},
            {"deck", root + "/decks/cell.sp"},
            {"pin", "X"},
            {"output", stem + ".json"},
            {"job_file", stem + ".job.json"}};
}

std::vector<nlohmann::json> statsLines(const std::string& path) {
    std::vector<nlohmann::json> lines;
    std::ifstream in(path);
    for (std::string line; std::getline(in, line);) lines.push_back(nlohmann::json::parse(line));
    return lines;
}

}  // namespace

// A worker keeps its session for further jobs of its deck, and one of another process starts a new one
TEST(Sessions, ModelsLoadOncePerWorkerAndProcess) {
    std::string folder = temporaryFolder("spare-sessions");
    std::vector<nlohmann::json> specs = {leakageJob(folder, "tt_125C_0v80", 1), leakageJob(folder, "tt_125C_0v85", 2),
                                         leakageJob(folder, "ss_n40C_1v28", 3)};
    std::vector<Job> jobs;
    for (const auto& spec : specs) jobs.push_back(writeJob(spec));
    std::ostringstream progress;
    Pool pool(workerCommand(program), 1, folder + "/runs", progress);
    auto results = pool.run(jobs);
    std::printf("%s", progress.str().c_str());
    std::vector<int> loads;
    for (size_t i = 0; i < specs.size(); ++i) {
        ASSERT_EQ(results[i].status, 0) << readAll(results[i].log);
        auto output = nlohmann::json::parse(readAll(specs[i].at("output").get<std::string>()));
        EXPECT_GT(output.at("runs").get<int>(), 0) << specs[i].at("name");
        loads.push_back(output.at("loads").get<int>());
    }
    EXPECT_EQ(loads, (std::vector<int>{1, 0, 1}));
    EXPECT_EQ(pool.stats().starts, 2);
    EXPECT_EQ(results[0].log, results[1].log);
    EXPECT_NE(results[1].log, results[2].log);
    fs::remove_all(folder);
}

// Row jobs and one job an arc ask for the same runs and give the same tables
TEST(SharedJobs, TablesEqualThoseOfOneJobPerArc) {
    std::string folder = temporaryFolder("spare-shared");
    Plan plan = readPlan(root + "/plans/ci.toml");
    Kit kit = Kit::open(plan.kit, plan.library);
    std::vector<CellDescription> cells = {readCellFile(root + "/cells/" + cellName + ".toml")};
    Corner corner = parseCorner("ss_n40C_1v28");
    CharacteriseOptions options{root, folder + "/build", program, 2, false, ""};

    // Take the header's ramp: the jobs' split is the point here, and a driver record would need its cell
    plan.driver.clear();

    std::ostringstream rowsProgress;
    auto rows = characteriseCorner(plan, kit, corner, cells, options, rowsProgress);
    std::string rowsTables = readAll(folder + "/build/tables/ss_n40C_1v28/" + cellName + ".json");
    options.wholeArcs = true;
    std::ostringstream wholeProgress;
    auto whole = characteriseCorner(plan, kit, corner, cells, options, wholeProgress);
    std::string wholeTables = readAll(folder + "/build/tables/ss_n40C_1v28/" + cellName + ".json");

    auto stats = statsLines(folder + "/build/runs/stats.jsonl");
    ASSERT_EQ(stats.size(), 2u);
    std::printf("row jobs: %s\none job an arc: %s\n", stats[0].dump().c_str(), stats[1].dump().c_str());
    EXPECT_GT(stats[0].at("simulated").get<int>(), 0);
    EXPECT_EQ(stats[1].at("simulated").get<int>(), 0);
    EXPECT_GT(stats[0].at("jobs").get<int>(), stats[1].at("jobs").get<int>());
    EXPECT_EQ(rowsTables, wholeTables);
    ASSERT_EQ(rows.size(), 1u);
    ASSERT_EQ(rows[0].arcs.size(), 2u);
    for (size_t i = 0; i < 2; ++i) {
        EXPECT_EQ(rows[0].arcs[i].index_1, whole[0].arcs[i].index_1);
        EXPECT_EQ(rows[0].arcs[i].index_2, whole[0].arcs[i].index_2);
        EXPECT_EQ(rows[0].arcs[i].cell_rise, whole[0].arcs[i].cell_rise);
    }
    fs::remove_all(folder);
}

// Only the side state that sensitises the arc is run: SLEEP to X of the isolation buffer needs A high
TEST(SharedJobs, OnlySensitisingSideStatesAreRun) {
    std::string folder = temporaryFolder("spare-states");
    const std::string cell = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
    ShippedLibrary shipped = ShippedLibrary::read(nearestShippedLiberty(Kit::open("sky130A"), parseCorner("ss_n40C_1v28")), {cell});
    nlohmann::json spec = {{"kind", "arc"},
                           {"name", "ss_n40C_1v28 isobufsrc SLEEP-X"},
                           {"session", "ss " + cell + " X"},
                           {"kit", "sky130A"},
                           {"library", "sky130_fd_sc_hd"},
                           {"cell_file", root + "/cells/" + cell + ".toml"},
                           {"corner", "ss_n40C_1v28"},
                           {"cache", folder + "/cache"},
                           {"deck", root + "/decks/cell.sp"},
                           {"related_pin", "SLEEP"},
                           {"pin", "X"},
                           {"places", {{{"slew", 0.1}, {"load", 0.01}}}},
                           {"pilot_loads", {0.0005, 0.05}},
                           {"thresholds", shipped.thresholds()},
                           {"waveform", shipped.driverWaveform()},
                           {"output", folder + "/states.json"},
                           {"job_file", folder + "/states.job.json"}};
    std::ostringstream progress;
    Pool pool(workerCommand(program), 1, folder + "/runs", progress);
    auto results = pool.run({writeJob(spec)});
    ASSERT_EQ(results[0].status, 0) << readAll(results[0].log);
    auto output = nlohmann::json::parse(readAll(folder + "/states.json"));
    ASSERT_EQ(output.at("points").size(), 2u) << output.dump(1);
    for (const auto& point : output.at("points")) {
        EXPECT_EQ(point.at("when"), "A");
        bool rising = point.at("rising").get<bool>();
        EXPECT_EQ(point.at("figures").at("output_edge"), rising ? "fall" : "rise");
    }
    fs::remove_all(folder);
}

namespace {

nlohmann::json arcJob(const std::string& folder, const std::string& tag, double load) {
    const std::string cell = cellName;
    ShippedLibrary shipped = ShippedLibrary::read(nearestShippedLiberty(Kit::open("sky130A"), parseCorner("ss_n40C_1v28")), {cell});
    return {{"kind", "arc"},
            {"name", "ss_n40C_1v28 inputiso1p A-X " + tag},
            {"session", "ss " + cell + " X"},
            {"kit", "sky130A"},
            {"library", "sky130_fd_sc_hd"},
            {"cell_file", root + "/cells/" + cell + ".toml"},
            {"corner", "ss_n40C_1v28"},
            {"cache", folder + "/cache"},
            {"deck", root + "/decks/cell.sp"},
            {"related_pin", "A"},
            {"pin", "X"},
            {"places", {{{"slew", 0.1}, {"load", load}}}},
            {"pilot_loads", {0.0005, 0.05}},
            {"thresholds", shipped.thresholds()},
            {"waveform", shipped.driverWaveform()},
            {"output", folder + "/" + tag + ".json"},
            {"job_file", folder + "/" + tag + ".job.json"}};
}

}  // namespace

// A job handed the pilot runs of its slew asks none of them again and gives the figures that the cache gives
// a job without them; a garbled hand-over fails the job, naming the field
TEST(HandedPilots, SameFiguresWithoutAskingTheCache) {
    std::string folder = temporaryFolder("spare-handed");
    std::ostringstream progress;
    Pool pool(workerCommand(program), 1, folder + "/runs", progress);
    auto runOne = [&](const nlohmann::json& spec) {
        auto result = pool.run({writeJob(spec)}).front();
        EXPECT_EQ(result.status, 0) << readAll(result.log);
        return nlohmann::json::parse(readAll(spec.at("output").get<std::string>()));
    };

    // Pilots and one point, then a point of the same slew handed those pilots
    auto first = runOne(arcJob(folder, "first", 0.01));
    nlohmann::json memory = nlohmann::json::array();
    for (const auto& pilot : first.at("pilots"))
        for (const auto& run : pilot.at("runs")) memory.push_back(run);
    ASSERT_GE(memory.size(), 4u) << first.at("pilots").dump();
    auto spec = arcJob(folder, "handed", 0.02);
    spec["memory"] = memory;
    auto handed = runOne(spec);
    std::printf("first: %d runs; handed: %d runs, %d cached, %d from memory, %d handed\n", first.at("runs").get<int>(),
                handed.at("runs").get<int>(), handed.at("cached").get<int>(), handed.at("from_memory").get<int>(),
                handed.at("handed").get<int>());
    EXPECT_EQ(handed.at("handed").get<size_t>(), memory.size());
    EXPECT_EQ(handed.at("from_memory").get<size_t>(), memory.size());
    EXPECT_EQ(handed.at("cached").get<int>(), 0);
    EXPECT_EQ(handed.at("runs").get<int>(), 2);
    EXPECT_NO_THROW(checkJobKeys(handed, "handed.json"));

    // The same point asked of the cache alone
    auto plain = runOne(arcJob(folder, "plain", 0.02));
    EXPECT_EQ(plain.at("runs").get<int>(), 0);
    EXPECT_EQ(plain.at("cached").get<size_t>(), memory.size() + 2);
    EXPECT_EQ(plain.at("points"), handed.at("points"));
    EXPECT_EQ(plain.at("keys"), handed.at("keys"));

    // A hand-over whose key is not a cache key fails the job
    spec = arcJob(folder, "garbled", 0.02);
    spec["memory"] = memory;
    spec["memory"][1]["key"] = "../" + memory[1].at("key").get<std::string>();
    auto result = pool.run({writeJob(spec)}).front();
    EXPECT_NE(result.status, 0);
    std::string log = readAll(result.log);
    EXPECT_NE(log.find("memory[1].key is missing or not a cache key"), std::string::npos) << log;
    fs::remove_all(folder);
}

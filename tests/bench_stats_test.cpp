// Characterisation benchmark's pool figures

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include <nlohmann/json.hpp>

#include "support.h"

namespace fs = std::filesystem;

namespace {

const std::string root = SPARE_SOURCE_DIR;

struct ScriptRun {
    int status = -1;
    std::string output;
    std::string error;
};

// Write the lines as build/runs/stats.jsonl and print the pool figures of that build
ScriptRun poolFigures(const TempFolder& folder, const std::vector<std::string>& lines) {
    fs::create_directories(folder.path / "runs");
    {
        std::ofstream out(folder.path / "runs" / "stats.jsonl");
        for (const auto& line : lines) out << line << "\n";
    }
    fs::path output = folder.path / "stdout", error = folder.path / "stderr";
    std::string command = "/usr/bin/python3 " + root + "/scripts/bench_characterise.py --build " +
                          folder.path.string() + " --pool-only > " + output.string() + " 2> " + error.string();
    std::printf("running bench_characterise.py --pool-only on %zu lines\n", lines.size());
    int status = std::system(command.c_str());
    ScriptRun run;
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.output = readAll(output.string());
    run.error = readAll(error.string());
    std::printf("%s%s", run.output.c_str(), run.error.c_str());
    return run;
}

nlohmann::json anchors() {
    return {{"label", "tt 125 C anchors"},
            {"workers", 3},
            {"worker_starts", 5},
            {"worker_starts_by_worker", {2, 2, 1}},
            {"jobs", 40},
            {"busy_seconds", 120.5},
            {"wall_seconds", 45.0},
            {"model_loads", 5},
            {"model_loads_by_process", {{"tt", 5}}},
            {"model_loads_by_worker", {2, 2, 1}},
            {"simulated", 900},
            {"cached", 30},
            {"from_memory", 210},
            {"handed", 150}};
}

nlohmann::json direct() {
    return {{"label", "ss_n40C_1v28"},
            {"workers", 3},
            {"worker_starts", 3},
            {"worker_starts_by_worker", {1, 1, 1}},
            {"jobs", 12},
            {"busy_seconds", 30.0},
            {"wall_seconds", 11.0},
            {"model_loads", 4},
            {"model_loads_by_process", {{"ss", 3}, {"tt", 1}}},
            {"model_loads_by_worker", {1, 2, 1}},
            {"simulated", 200},
            {"cached", 0},
            {"from_memory", 4},
            {"handed", 0}};
}

}  // namespace

// The pool table shows the answers from memory, and the loads by process and over the starts by worker
TEST(BenchStats, PrintsLoadsByProcessAndWorkerAndAnswersFromMemory) {
    TempFolder folder("spare-bench-stats");
    auto run = poolFigures(folder, {direct().dump(), anchors().dump()});
    ASSERT_EQ(run.status, 0) << run.error;
    EXPECT_NE(run.output.find("answers from the jobs' memory 214 (150 handed over in job specs)"), std::string::npos);
    EXPECT_NE(run.output.find("model loads 9 in 8 worker starts (ss 3, tt 6), 1.12 a worker start"), std::string::npos);
    EXPECT_NE(run.output.find("ss 3, tt 1"), std::string::npos);
    EXPECT_NE(run.output.find("1/1 2/1 1/1"), std::string::npos);
    EXPECT_NE(run.output.find("2/2 2/2 1/1"), std::string::npos);
}

// A garbled or inconsistent field of a stats line fails, naming the file, line and field
TEST(BenchStats, GarbledLineFailsNamingTheField) {
    struct Case {
        std::string field;
        nlohmann::json value;
        std::string message;
    };
    std::vector<Case> cases = {
        {"from_memory", nullptr, "from_memory is missing or not a count"},
        {"from_memory", -1, "from_memory is missing or not a count"},
        {"handed", "150", "handed is missing or not a count"},
        {"handed", 211, "handed is 211, more than from_memory 210"},
        {"model_loads_by_process", 5, "model_loads_by_process is missing or not counts by process"},
        {"model_loads_by_process", {{"tt", 4.5}}, "model_loads_by_process is missing or not counts by process"},
        {"model_loads_by_process", {{"", 5}}, "model_loads_by_process is missing or not counts by process"},
        {"model_loads_by_process", {{"tt", 6}}, "model_loads_by_process adds up to 6, not model_loads 5"},
        {"model_loads_by_process", {{"tt", 4}}, "model_loads_by_process adds up to 4, not model_loads 5"},
        {"model_loads_by_worker", {{"w0", 5}}, "model_loads_by_worker is missing or not a list of counts"},
        {"model_loads_by_worker", {2, -1, 4}, "model_loads_by_worker is missing or not a list of counts"},
        {"model_loads_by_worker", {2, 2, 1, 0}, "model_loads_by_worker holds 4 workers, not 3"},
        {"model_loads_by_worker", {2, 2, 2}, "model_loads_by_worker adds up to 6, not model_loads 5"},
        {"worker_starts_by_worker", nullptr, "worker_starts_by_worker is missing or not a list of counts"},
        {"worker_starts_by_worker", {2, 2}, "worker_starts_by_worker holds 2 workers, not 3"},
        {"worker_starts_by_worker", {2, 2, 0}, "worker_starts_by_worker adds up to 4, not worker_starts 5"},
        {"cached", 1.5, "cached is missing or not a count"},
    };
    for (const auto& item : cases) {
        TempFolder folder("spare-bench-stats");
        nlohmann::json bad = anchors();
        if (item.value.is_null()) bad.erase(item.field);
        else bad[item.field] = item.value;
        auto run = poolFigures(folder, {direct().dump(), bad.dump()});
        EXPECT_EQ(run.status, 1) << item.field;
        std::string where = (folder.path / "runs" / "stats.jsonl").string() + ":2: ";
        EXPECT_NE(run.error.find(where + item.message), std::string::npos) << run.error;
    }

    // A line that is not JSON at all
    TempFolder folder("spare-bench-stats");
    auto run = poolFigures(folder, {direct().dump(), "{\"label\": \"tt\", "});
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.error.find("stats.jsonl:2: not a JSON object"), std::string::npos) << run.error;
}

// Worker pool tests
#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "jobs/pool.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

Job shellJob(const std::string& name, const std::string& script, const std::vector<std::string>& arguments = {}) {
    Job job{name, {"/bin/sh", "-c", script, "sh"}};
    job.argv.insert(job.argv.end(), arguments.begin(), arguments.end());
    return job;
}

std::string readFile(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::vector<std::string> lines(const std::string& text) {
    std::vector<std::string> result;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) result.push_back(line);
    return result;
}

// Greatest number of intervals open at one instant; an end sorts before a start at equal times
int maxOverlap(std::vector<std::pair<double, double>> intervals) {
    std::vector<std::pair<double, int>> events;
    for (const auto& [start, end] : intervals) {
        events.push_back({start, 1});
        events.push_back({end, -1});
    }
    std::sort(events.begin(), events.end());
    int open = 0, most = 0;
    for (const auto& event : events) most = std::max(most, open += event.second);
    return most;
}

}  // namespace

TEST(Pool, OverlapCounterSeesEitherOrder) {
    EXPECT_EQ(maxOverlap({{0, 2}, {1, 3}, {4, 5}}), 2);
    EXPECT_EQ(maxOverlap({{4, 5}, {1, 3}, {0, 2}}), 2);
    EXPECT_EQ(maxOverlap({{0, 1}, {1, 2}}), 1);
}

TEST(Pool, NeverRunsMoreThanWorkers) {
    TempFolder temp{"spare-pool"};
    fs::create_directories(temp.path / "times");
    std::vector<Job> jobs;
    for (int i = 0; i < 4; ++i) {
        std::string times = (temp.path / "times" / std::to_string(i)).string();
        jobs.push_back(shellJob("job " + std::to_string(i),
                                "s=$(date +%s.%N); sleep 0.15; e=$(date +%s.%N); echo \"$s $e\" > \"$1\"",
                                {times}));
    }

    std::ostringstream progress;
    auto results = runPool(jobs, 2, (temp.path / "runs").string(), progress);
    ASSERT_EQ(results.size(), 4u);

    std::vector<std::pair<double, double>> intervals;
    for (int i = 0; i < 4; ++i) {
        EXPECT_EQ(results[i].name, "job " + std::to_string(i));
        EXPECT_EQ(results[i].status, 0) << readFile(results[i].log);
        EXPECT_GE(results[i].seconds, 0.15);
        std::istringstream in(readFile((temp.path / "times" / std::to_string(i)).string()));
        double start = 0, end = 0;
        ASSERT_TRUE(in >> start >> end) << "job " << i << " wrote no times";
        intervals.push_back({start, end});
    }
    EXPECT_EQ(maxOverlap(intervals), 2);

    // Check the folders and the progress lines
    for (const auto& result : results)
        EXPECT_TRUE(result.folder == (temp.path / "runs/w0").string() ||
                    result.folder == (temp.path / "runs/w1").string())
            << result.folder;
    auto printed = lines(progress.str());
    ASSERT_EQ(printed.size(), 4u) << progress.str();
    for (int i = 0; i < 4; ++i) {
        EXPECT_EQ(printed[i].rfind("[" + std::to_string(i + 1) + "/4] ok ", 0), 0u) << printed[i];
    }
}

TEST(Pool, StartsJobsInListOrder) {
    TempFolder temp{"spare-pool"};
    fs::create_directories(temp.path);
    std::string order = (temp.path / "order").string();
    std::vector<Job> jobs;
    for (const char* name : {"c", "a", "b"}) jobs.push_back(shellJob(name, "echo $0 >> \"$1\"", {order}));
    for (auto& job : jobs) job.argv[3] = job.name;

    std::ostringstream progress;
    auto results = runPool(jobs, 1, (temp.path / "runs").string(), progress);
    EXPECT_EQ(readFile(order), "c\na\nb\n");
    for (const auto& result : results) EXPECT_EQ(result.folder, (temp.path / "runs/w0").string());
}

TEST(Pool, ResultsFollowListOrder) {
    TempFolder temp{"spare-pool"};
    std::vector<Job> jobs = {shellJob("slow", "sleep 0.15"), shellJob("quick", "true")};
    std::ostringstream progress;
    auto results = runPool(jobs, 2, temp.path.string(), progress);
    EXPECT_EQ(results[0].name, "slow");
    EXPECT_EQ(results[1].name, "quick");
    auto printed = lines(progress.str());
    ASSERT_EQ(printed.size(), 2u);
    EXPECT_NE(printed[0].find("quick"), std::string::npos) << printed[0];
    EXPECT_NE(printed[1].find("slow"), std::string::npos) << printed[1];
}

TEST(Pool, FailedJobDoesNotStopOthers) {
    TempFolder temp{"spare-pool"};
    std::vector<Job> jobs = {shellJob("first", "echo one"), shellJob("broken", "echo trouble; exit 3"),
                             shellJob("last", "echo three")};
    std::ostringstream progress;
    auto results = runPool(jobs, 1, temp.path.string(), progress);
    EXPECT_EQ(results[0].status, 0);
    EXPECT_EQ(results[1].status, 3);
    EXPECT_EQ(results[2].status, 0);
    EXPECT_EQ(readFile(results[2].log), "three\n");

    auto printed = lines(progress.str());
    ASSERT_EQ(printed.size(), 3u);
    EXPECT_NE(printed[1].find("FAILED"), std::string::npos) << printed[1];
    EXPECT_NE(printed[1].find("exit 3"), std::string::npos) << printed[1];
    EXPECT_NE(printed[1].find(results[1].log), std::string::npos) << printed[1];
    EXPECT_EQ(printed[2].find("FAILED"), std::string::npos) << printed[2];
}

TEST(Pool, SignalGivesStatusAbove128) {
    TempFolder temp{"spare-pool"};
    std::ostringstream progress;
    auto results = runPool({shellJob("killed", "kill -9 $$")}, 1, temp.path.string(), progress);
    EXPECT_EQ(results[0].status, 137);
    EXPECT_NE(progress.str().find("signal 9"), std::string::npos) << progress.str();
}

TEST(Pool, ExecFailureIs127) {
    TempFolder temp{"spare-pool"};
    std::ostringstream progress;
    std::vector<Job> jobs = {{"missing", {"/nonexistent/spare-no-such-program", "x"}}, shellJob("fine", "true")};
    auto results = runPool(jobs, 2, temp.path.string(), progress);
    EXPECT_EQ(results[0].status, 127);
    EXPECT_EQ(results[1].status, 0);
    std::string log = readFile(results[0].log);
    EXPECT_NE(log.find("cannot run /nonexistent/spare-no-such-program"), std::string::npos) << log;
    EXPECT_NE(progress.str().find("exit 127"), std::string::npos) << progress.str();
}

TEST(Pool, ChildSeesOneOpenMpThread) {
    TempFolder temp{"spare-pool"};
    std::optional<std::string> saved;
    if (const char* old = std::getenv("OMP_NUM_THREADS")) saved = old;
    ::setenv("OMP_NUM_THREADS", "4", 1);

    std::ostringstream progress;
    auto results = runPool({shellJob("omp", "echo \"threads=$OMP_NUM_THREADS\"")}, 1, temp.path.string(), progress);

    if (saved)
        ::setenv("OMP_NUM_THREADS", saved->c_str(), 1);
    else
        ::unsetenv("OMP_NUM_THREADS");
    EXPECT_EQ(readFile(results[0].log), "threads=1\n");
}

TEST(Pool, FolderReplacedAndOutputLogged) {
    TempFolder temp{"spare-pool"};
    const std::string root = (temp.path / "runs").string();
    std::ostringstream progress;
    Job job = shellJob("ss_n40C_1v28 inv_1 A->Y", "echo \"out $1\"; echo err >&2; touch \"$1/marker\"",
                       {"{folder}"});
    job.argv.push_back("--log={folder}/x");
    auto results = runPool({job}, 1, root, progress);

    const std::string folder = root + "/w0";
    EXPECT_EQ(results[0].status, 0);
    EXPECT_EQ(results[0].folder, folder);
    EXPECT_EQ(results[0].log, folder + "/ss_n40C_1v28_inv_1_A-_Y.log");
    EXPECT_TRUE(fs::exists(folder + "/marker"));
    EXPECT_EQ(readFile(results[0].log), "out " + folder + "\nerr\n");
    EXPECT_NE(progress.str().find("ss_n40C_1v28 inv_1 A->Y"), std::string::npos) << progress.str();
}

TEST(Pool, SameLogNameKeepsBothLogs) {
    TempFolder temp{"spare-pool"};
    std::ostringstream progress;
    auto results = runPool({shellJob("a b", "echo first"), shellJob("a/b", "echo second")}, 1,
                           temp.path.string(), progress);
    EXPECT_NE(results[0].log, results[1].log);
    EXPECT_EQ(readFile(results[0].log), "first\n");
    EXPECT_EQ(readFile(results[1].log), "second\n");
}

TEST(Pool, WorkerCountLimits) {
    TempFolder temp{"spare-pool"};
    std::ostringstream progress;
    std::vector<Job> jobs = {shellJob("one", "true")};
    EXPECT_THROW(runPool(jobs, 0, temp.path.string(), progress), PoolError);
    EXPECT_THROW(runPool(jobs, -1, temp.path.string(), progress), PoolError);
    EXPECT_EQ(runPool(jobs, 1, temp.path.string(), progress)[0].status, 0);
    EXPECT_THROW(runPool({{"empty", {}}}, 1, temp.path.string(), progress), PoolError);
    EXPECT_GE(defaultWorkers(), 1);
}

TEST(Pool, LongNameIsShortened) {
    TempFolder temp{"spare-pool"};
    std::ostringstream progress;
    auto results = runPool({shellJob(std::string(300, 'n'), "echo long")}, 1, temp.path.string(), progress);
    EXPECT_EQ(fs::path(results[0].log).filename().string(), std::string(200, 'n') + ".log");
    EXPECT_EQ(readFile(results[0].log), "long\n");
}

TEST(Pool, SetupFailureStopsRunningJobs) {
    TempFolder temp{"spare-pool"};
    fs::create_directories(temp.path);
    std::ofstream(temp.path / "w1") << "a file where the second run folder belongs\n";
    std::vector<Job> jobs = {shellJob("long", "sleep 5"), shellJob("blocked", "true")};
    std::ostringstream progress;

    auto began = std::chrono::steady_clock::now();
    EXPECT_THROW(runPool(jobs, 2, temp.path.string(), progress), PoolError);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count();
    EXPECT_LT(seconds, 2.0);
}

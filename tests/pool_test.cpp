// Worker pool tests
#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <thread>

#include <gtest/gtest.h>
#include <sched.h>
#include <sys/wait.h>
#include <unistd.h>

#include "jobs/pool.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

// A temporary folder with a shell worker in it, which runs each job line in sh with the run folder as $1
struct Bench {
    TempFolder temp{"spare-pool"};
    std::string script;
    std::string root;
    std::ostringstream progress;

    Bench() {
        fs::create_directories(temp.path);
        script = (temp.path / "worker.sh").string();
        std::ofstream(script) << "#!/bin/sh\n"
                                 "while IFS= read -r line; do sh -c \"$line\" job \"$1\"; echo $? >&3; done\n";
        root = (temp.path / "runs").string();
    }

    std::vector<std::string> command() const { return {"/bin/sh", script, "{folder}"}; }
    std::string file(const std::string& name) const { return (temp.path / name).string(); }

    // A job line that sleeps and then writes its worker's PID to the named file
    std::string pausedPid(const std::string& name, const std::string& pause) const {
        return "sleep " + pause + "; echo $PPID > '" + file(name) + "'";
    }
};

std::vector<std::string> lines(const std::string& text) {
    std::vector<std::string> result;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) result.push_back(line);
    return result;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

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
    Bench bench;
    fs::create_directories(bench.file("times"));
    std::vector<Job> jobs;
    for (int i = 0; i < 4; ++i) {
        std::string times = bench.file("times/" + std::to_string(i));
        jobs.push_back({"job " + std::to_string(i),
                        "s=$(date +%s.%N); sleep 0.15; e=$(date +%s.%N); echo \"$s $e\" > '" + times + "'", ""});
    }

    Pool pool(bench.command(), 2, bench.root, bench.progress);
    auto results = pool.run(jobs);
    ASSERT_EQ(results.size(), 4u);

    // Check the order, the times and the folders
    std::vector<std::pair<double, double>> intervals;
    for (int i = 0; i < 4; ++i) {
        EXPECT_EQ(results[i].name, "job " + std::to_string(i));
        EXPECT_EQ(results[i].status, 0) << readAll(results[i].log);
        EXPECT_GE(results[i].seconds, 0.15);
        EXPECT_TRUE(results[i].folder == bench.root + "/w0" || results[i].folder == bench.root + "/w1")
            << results[i].folder;
        std::istringstream in(readAll(bench.file("times/" + std::to_string(i))));
        double start = 0, end = 0;
        ASSERT_TRUE(in >> start >> end) << "job " << i << " wrote no times";
        intervals.push_back({start, end});
    }
    EXPECT_EQ(maxOverlap(intervals), 2);

    // Check the progress lines
    auto printed = lines(bench.progress.str());
    ASSERT_EQ(printed.size(), 4u) << bench.progress.str();
    for (int i = 0; i < 4; ++i)
        EXPECT_EQ(printed[i].rfind("[" + std::to_string(i + 1) + "/4] ok ", 0), 0u) << printed[i];
}

TEST(Pool, StartsJobsInQueueOrder) {
    Bench bench;
    std::string order = bench.file("order");
    std::vector<Job> jobs;
    for (std::string name : {"c", "a", "b"}) jobs.push_back({name, "echo " + name + " >> '" + order + "'", ""});

    Pool pool(bench.command(), 1, bench.root, bench.progress);
    auto results = pool.run(jobs);
    EXPECT_EQ(readAll(order), "c\na\nb\n");
    for (const auto& result : results) EXPECT_EQ(result.folder, bench.root + "/w0");
}

TEST(Pool, ResultsFollowQueueOrder) {
    Bench bench;
    Pool pool(bench.command(), 2, bench.root, bench.progress);
    auto results = pool.run({{"slow", "sleep 0.3", ""}, {"quick", "true", ""}});
    ASSERT_EQ(results.size(), 2u);
    EXPECT_EQ(results[0].name, "slow");
    EXPECT_EQ(results[1].name, "quick");

    auto printed = lines(bench.progress.str());
    ASSERT_EQ(printed.size(), 2u) << bench.progress.str();
    EXPECT_EQ(printed[0].rfind("[1/2] ok ", 0), 0u) << printed[0];
    EXPECT_TRUE(contains(printed[0], "quick")) << printed[0];
    EXPECT_EQ(printed[1].rfind("[2/2] ok ", 0), 0u) << printed[1];
    EXPECT_TRUE(contains(printed[1], "slow")) << printed[1];
}

TEST(Pool, SessionKeepsItsWorker) {
    Bench bench;
    auto record = [&](const std::string& name) { return "echo " + name + "; echo $PPID > '" + bench.file(name) + "'"; };

    Pool pool(bench.command(), 1, bench.root, bench.progress);
    auto results = pool.run({{"a1", record("a1"), "A"}, {"a2", record("a2"), "A"}, {"b", record("b"), "B"}});
    ASSERT_EQ(results.size(), 3u);
    for (const auto& result : results) EXPECT_EQ(result.status, 0) << result.name;

    // Check the processes
    std::string a1 = readAll(bench.file("a1")), a2 = readAll(bench.file("a2")), b = readAll(bench.file("b"));
    EXPECT_FALSE(a1.empty());
    EXPECT_EQ(a1, a2);
    EXPECT_FALSE(b.empty());
    EXPECT_NE(a1, b);
    EXPECT_EQ(pool.stats().starts, 2);

    // Check that each worker kept its own log
    EXPECT_EQ(results[0].log, bench.root + "/w0/worker-1.log");
    EXPECT_EQ(results[1].log, results[0].log);
    EXPECT_EQ(results[2].log, bench.root + "/w0/worker-2.log");
    EXPECT_EQ(readAll(results[0].log), "a1\na2\n");
    EXPECT_EQ(readAll(results[2].log), "b\n");
}

TEST(Pool, SessionJobsGoAheadOfOthers) {
    Bench bench;
    std::string order = bench.file("order");
    auto append = [&](const std::string& name) { return "echo " + name + " >> '" + order + "'"; };

    Pool pool(bench.command(), 1, bench.root, bench.progress);
    auto results = pool.run({{"a1", append("a1"), "A"}, {"b", append("b"), "B"}, {"a2", append("a2"), "A"}});
    ASSERT_EQ(results.size(), 3u);
    EXPECT_EQ(results[1].name, "b");
    EXPECT_EQ(readAll(order), "a1\na2\nb\n");
    EXPECT_EQ(pool.stats().starts, 2);
}

TEST(Pool, TwoWorkersKeepTheirSessions) {
    Bench bench;

    // Give every job the same length, because a worker that runs out of its own key's jobs while the
    // other key's job still waits is ended and takes that job
    std::vector<Job> jobs;
    for (int i = 0; i < 4; ++i)
        jobs.push_back({"job " + std::to_string(i), "sleep 0.2; echo $PPID > '" + bench.file(std::to_string(i)) + "'",
                        i % 2 == 0 ? "A" : "B"});

    Pool pool(bench.command(), 2, bench.root, bench.progress);
    auto results = pool.run(jobs);
    ASSERT_EQ(results.size(), 4u);
    for (const auto& result : results) EXPECT_EQ(result.status, 0) << result.name;

    std::vector<std::string> pids;
    for (int i = 0; i < 4; ++i) pids.push_back(readAll(bench.file(std::to_string(i))));
    EXPECT_FALSE(pids[0].empty());
    EXPECT_FALSE(pids[1].empty());
    EXPECT_EQ(pids[0], pids[2]);
    EXPECT_EQ(pids[1], pids[3]);
    EXPECT_NE(pids[0], pids[1]);
    EXPECT_EQ(pool.stats().starts, 2);
}

TEST(Pool, FollowUpRunsAfterItsParent) {
    Bench bench;
    std::string order = bench.file("order");
    auto append = [&](const std::string& name) { return "echo " + name + " >> '" + order + "'"; };
    auto follow = [&](std::size_t index, const JobResult& result) -> std::vector<Job> {
        if (index == 0 && result.status == 0) return {{"child", append("child"), ""}};
        return {};
    };

    Pool pool(bench.command(), 1, bench.root, bench.progress);
    auto results = pool.run({{"parent", append("parent"), ""}, {"other", append("other"), ""}}, follow);
    ASSERT_EQ(results.size(), 3u);
    EXPECT_EQ(results[0].name, "parent");
    EXPECT_EQ(results[1].name, "other");
    EXPECT_EQ(results[2].name, "child");
    EXPECT_EQ(results[2].status, 0);
    EXPECT_EQ(readAll(order), "parent\nother\nchild\n");

    // Check that the total grew with the follow-up
    auto printed = lines(bench.progress.str());
    ASSERT_EQ(printed.size(), 3u) << bench.progress.str();
    EXPECT_EQ(printed[0].rfind("[1/3] ok ", 0), 0u) << printed[0];
    EXPECT_EQ(printed[2].rfind("[3/3] ok ", 0), 0u) << printed[2];
    EXPECT_TRUE(contains(printed[2], "child")) << printed[2];
}

TEST(Pool, FollowUpsOfSeveralJobsAllRun) {
    Bench bench;
    int calls = 0;
    auto follow = [&](std::size_t index, const JobResult&) -> std::vector<Job> {
        ++calls;
        if (index >= 3) return {};
        std::string name = "child " + std::to_string(index);
        return {{name, "sleep 0.05; touch '" + bench.file(name) + "'", ""}};
    };

    Pool pool(bench.command(), 2, bench.root, bench.progress);
    std::vector<Job> jobs;
    for (int i = 0; i < 3; ++i) jobs.push_back({"parent " + std::to_string(i), "sleep 0.05", ""});
    auto results = pool.run(jobs, follow);

    ASSERT_EQ(results.size(), 6u);
    EXPECT_EQ(calls, 6);
    for (const auto& result : results) EXPECT_EQ(result.status, 0) << result.name;
    for (int i = 0; i < 3; ++i) {
        std::string name = "child " + std::to_string(i);
        EXPECT_EQ(results[3 + i].name.rfind("child ", 0), 0u) << results[3 + i].name;
        EXPECT_TRUE(fs::exists(bench.file(name))) << name;
    }
    EXPECT_EQ(pool.stats().jobs, 6);
}

TEST(Pool, FailedJobDoesNotStopOthers) {
    Bench bench;
    auto record = [&](const std::string& name) { return "echo $PPID > '" + bench.file(name) + "'"; };

    Pool pool(bench.command(), 1, bench.root, bench.progress);
    auto results = pool.run({{"first", "echo one; " + record("first"), ""},
                             {"broken", "echo trouble; " + record("broken") + "; exit 3", ""},
                             {"last", "echo three; " + record("last"), ""}});
    ASSERT_EQ(results.size(), 3u);
    EXPECT_EQ(results[0].status, 0);
    EXPECT_EQ(results[1].status, 3);
    EXPECT_EQ(results[2].status, 0);

    // Check that the failure ended its worker
    std::string first = readAll(bench.file("first")), broken = readAll(bench.file("broken"));
    std::string last = readAll(bench.file("last"));
    EXPECT_FALSE(first.empty());
    EXPECT_EQ(first, broken);
    EXPECT_FALSE(last.empty());
    EXPECT_NE(broken, last);
    EXPECT_EQ(pool.stats().starts, 2);
    EXPECT_EQ(readAll(results[1].log), "one\ntrouble\n");
    EXPECT_EQ(readAll(results[2].log), "three\n");

    // Check the progress lines
    auto printed = lines(bench.progress.str());
    ASSERT_EQ(printed.size(), 3u) << bench.progress.str();
    EXPECT_TRUE(contains(printed[1], "FAILED")) << printed[1];
    EXPECT_TRUE(contains(printed[1], "broken (status 3, log " + results[1].log + ")")) << printed[1];
    EXPECT_FALSE(contains(printed[2], "FAILED")) << printed[2];
}

TEST(Pool, SignalGivesStatusAbove128) {
    Bench bench;
    Pool pool(bench.command(), 1, bench.root, bench.progress);
    auto results = pool.run({{"killed", "kill -9 $PPID", ""}, {"after", "true", ""}});
    ASSERT_EQ(results.size(), 2u);
    EXPECT_EQ(results[0].status, 137);
    EXPECT_EQ(results[1].status, 0);
    EXPECT_TRUE(contains(bench.progress.str(), "killed (signal 9, log ")) << bench.progress.str();
    EXPECT_EQ(pool.stats().starts, 2);
}

TEST(Pool, ExecFailureIs127) {
    Bench bench;
    Pool pool({"/nonexistent/spare-no-such-program", "{folder}"}, 1, bench.root, bench.progress);
    auto results = pool.run({{"missing", "true", ""}, {"again", "true", ""}});
    ASSERT_EQ(results.size(), 2u);
    for (const auto& result : results) {
        EXPECT_EQ(result.status, 127) << result.name;
        std::string log = readAll(result.log);
        EXPECT_TRUE(contains(log, "cannot run /nonexistent/spare-no-such-program")) << log;
    }
    EXPECT_TRUE(contains(bench.progress.str(), "missing (status 127, log ")) << bench.progress.str();
}

TEST(Pool, SilentExitIs255) {
    Bench bench;
    Pool pool({"/bin/sh", "-c", "read -r line; exit 0"}, 1, bench.root, bench.progress);
    auto results = pool.run({{"silent", "true", ""}});
    ASSERT_EQ(results.size(), 1u);
    EXPECT_EQ(results[0].status, 255);
    EXPECT_TRUE(contains(bench.progress.str(), "silent (status 255, log ")) << bench.progress.str();
}

TEST(Pool, GarbledStatusLineFails) {
    Bench bench;

    // Answer each job with its own line
    Pool pool({"/bin/sh", "-c", "while IFS= read -r line; do echo \"$line\" >&3; done"}, 1, bench.root,
              bench.progress);
    auto results = pool.run({{"zero", "0", ""}, {"three", "3", ""}, {"word", "done", ""}, {"tail", "0x", ""}});
    ASSERT_EQ(results.size(), 4u);
    EXPECT_EQ(results[0].status, 0);
    EXPECT_EQ(results[1].status, 3);
    EXPECT_EQ(results[2].status, 255);
    EXPECT_EQ(results[3].status, 255);
}

TEST(Pool, WorkerSeesOneOpenMpThread) {
    Bench bench;
    std::optional<std::string> saved;
    if (const char* old = std::getenv("OMP_NUM_THREADS")) saved = old;
    ::setenv("OMP_NUM_THREADS", "4", 1);

    std::vector<JobResult> results;
    {
        Pool pool(bench.command(), 1, bench.root, bench.progress);
        results = pool.run({{"omp", "echo \"threads=$OMP_NUM_THREADS\"", ""}});
    }

    if (saved)
        ::setenv("OMP_NUM_THREADS", saved->c_str(), 1);
    else
        ::unsetenv("OMP_NUM_THREADS");
    ASSERT_EQ(results.size(), 1u);
    EXPECT_EQ(readAll(results[0].log), "threads=1\n");
}

TEST(Pool, FolderReplacedAndOutputLogged) {
    Bench bench;
    const std::string folder = bench.root + "/w0";
    std::vector<std::string> command = bench.command();
    command.push_back("--log={folder}/x");

    // List the worker's own arguments from inside a job
    Pool pool(command, 1, bench.root, bench.progress);
    auto results = pool.run({{"ss_n40C_1v28 inv_1 A->Y",
                              "echo \"out $1\"; echo err >&2; touch \"$1/marker\"; "
                              "tr '\\000' '\\n' < /proc/$PPID/cmdline > \"$1/arguments\"",
                              ""}});

    ASSERT_EQ(results.size(), 1u);
    EXPECT_EQ(results[0].status, 0);
    EXPECT_EQ(results[0].folder, folder);
    EXPECT_EQ(results[0].log, folder + "/worker-1.log");
    EXPECT_TRUE(fs::exists(folder + "/marker"));
    EXPECT_EQ(readAll(folder + "/arguments"),
              "/bin/sh\n" + bench.script + "\n" + folder + "\n--log=" + folder + "/x\n");
    EXPECT_EQ(readAll(results[0].log), "out " + folder + "\nerr\n");
    EXPECT_TRUE(contains(bench.progress.str(), "ss_n40C_1v28 inv_1 A->Y")) << bench.progress.str();
}

TEST(Pool, LogNamesCountWorkerStarts) {
    Bench bench;
    Pool pool(bench.command(), 2, bench.root, bench.progress);
    auto results = pool.run({{"first", "sleep 0.1; echo first", ""}, {"second", "sleep 0.1; echo second", ""}});
    ASSERT_EQ(results.size(), 2u);
    EXPECT_EQ(results[0].log, bench.root + "/w0/worker-1.log");
    EXPECT_EQ(results[1].log, bench.root + "/w1/worker-2.log");
    EXPECT_EQ(readAll(results[0].log), "first\n");
    EXPECT_EQ(readAll(results[1].log), "second\n");
}

TEST(Pool, BadArgumentsThrow) {
    Bench bench;

    // Check the worker count either side of its limit
    EXPECT_THROW(Pool(bench.command(), 0, bench.root, bench.progress), PoolError);
    EXPECT_THROW(Pool(bench.command(), -1, bench.root, bench.progress), PoolError);
    {
        Pool pool(bench.command(), 1, bench.root, bench.progress);
        auto results = pool.run({{"one", "true", ""}});
        ASSERT_EQ(results.size(), 1u);
        EXPECT_EQ(results[0].status, 0);
    }
    EXPECT_GE(defaultWorkers(), 1);

    // A process pinned to one core counts one
    pid_t child = fork();
    ASSERT_GE(child, 0);
    if (child == 0) {
        cpu_set_t set;
        if (sched_getaffinity(0, sizeof set, &set) != 0) _exit(100);
        int first = 0;
        while (first < CPU_SETSIZE && !CPU_ISSET(first, &set)) ++first;
        CPU_ZERO(&set);
        CPU_SET(first, &set);
        if (sched_setaffinity(0, sizeof set, &set) != 0) _exit(101);
        _exit(defaultWorkers());
    }
    int status = 0;
    ASSERT_EQ(waitpid(child, &status, 0), child);
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 1);

    // Check the command and the root
    EXPECT_THROW(Pool({}, 1, bench.root, bench.progress), PoolError);
    EXPECT_THROW(Pool({""}, 1, bench.root, bench.progress), PoolError);
    EXPECT_THROW(Pool(bench.command(), 1, "", bench.progress), PoolError);

    // Check the job lines, queued and followed up
    Pool pool(bench.command(), 1, bench.root, bench.progress);
    EXPECT_THROW(pool.run({{"empty", "", ""}}), PoolError);
    EXPECT_THROW(pool.run({{"fine", "true", ""}, {"two lines", "true\ntrue", ""}}), PoolError);
    auto garbled = [](std::size_t, const JobResult&) -> std::vector<Job> {
        return {{"two lines", "true\ntrue", ""}};
    };
    EXPECT_THROW(pool.run({{"parent", "true", ""}}, garbled), PoolError);
}

TEST(Pool, SetupFailureStopsRunningJobs) {
    Bench bench;
    fs::create_directories(bench.root);
    std::ofstream(bench.root + "/w1") << "a file where the second run folder belongs\n";
    Pool pool(bench.command(), 2, bench.root, bench.progress);

    auto began = std::chrono::steady_clock::now();
    std::string message;
    try {
        pool.run({{"long", "sleep 5", ""}, {"blocked", "true", ""}});
    } catch (const PoolError& error) {
        message = error.what();
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count();
    EXPECT_TRUE(contains(message, "cannot create run folder " + bench.root + "/w1")) << message;
    EXPECT_LT(seconds, 2.0);

    // Check that no worker is left, running or unreaped
    errno = 0;
    EXPECT_EQ(::waitpid(-1, nullptr, WNOHANG), -1);
    EXPECT_EQ(errno, ECHILD);
}

TEST(Pool, StatsCountJobsAndTime) {
    Bench bench;
    auto record = [&](const std::string& name) { return "sleep 0.1; echo $PPID > '" + bench.file(name) + "'"; };

    // Run twice, so that the worker is kept between calls
    Pool pool(bench.command(), 1, bench.root, bench.progress);
    auto first = pool.run({{"a", record("a"), ""}, {"b", "sleep 0.1", ""}});
    auto second = pool.run({{"c", record("c"), ""}});
    ASSERT_EQ(first.size(), 2u);
    ASSERT_EQ(second.size(), 1u);
    EXPECT_FALSE(readAll(bench.file("a")).empty());
    EXPECT_EQ(readAll(bench.file("a")), readAll(bench.file("c")));

    const PoolStats& stats = pool.stats();
    EXPECT_EQ(stats.workers, 1);
    EXPECT_EQ(stats.starts, 1);
    EXPECT_EQ(stats.jobs, 3);
    EXPECT_GE(stats.busySeconds, 0.3);
    EXPECT_GT(stats.wallSeconds, 0.0);
    EXPECT_GE(stats.wallSeconds, stats.busySeconds);
}

TEST(Pool, WorkerThatEndedWhileIdleIsReplaced) {
    Bench bench;
    Pool pool(bench.command(), 1, bench.root, bench.progress);

    // The first job leaves a killer behind that ends its worker once the job is done
    auto first = pool.run({{"first", "(sleep 0.2; kill -9 $PPID) >/dev/null 2>&1 &", "A"}});
    EXPECT_EQ(first[0].status, 0);
    std::this_thread::sleep_for(std::chrono::milliseconds(600));
    auto second = pool.run({{"second", "echo fine", "A"}});
    EXPECT_EQ(second[0].status, 0) << bench.progress.str();
    EXPECT_EQ(pool.stats().starts, 2);
}

// An idle worker waits for a busy holder of the key rather than load a second session for one job
TEST(Pool, IdleWorkerKeepsItsSessionForOneWaitingJob) {
    Bench bench;
    Pool pool(bench.command(), 2, bench.root, bench.progress);
    auto results = pool.run({{"a1", bench.pausedPid("a1", "0.6"), "A"},
                             {"b1", bench.pausedPid("b1", "0.05"), "B"},
                             {"a2", bench.pausedPid("a2", "0.05"), "A"}});
    for (const auto& result : results) EXPECT_EQ(result.status, 0) << result.name;
    EXPECT_EQ(readAll(bench.file("a1")), readAll(bench.file("a2")));
    EXPECT_EQ(pool.stats().starts, 2);
}

// With more jobs of a key waiting than workers holding it, an idle worker takes the key
TEST(Pool, IdleWorkerChangesSessionForMoreWaitingJobs) {
    Bench bench;
    Pool pool(bench.command(), 2, bench.root, bench.progress);
    auto results = pool.run({{"a1", bench.pausedPid("a1", "0.6"), "A"}, {"b1", bench.pausedPid("b1", "0.05"), "B"},
                             {"a2", bench.pausedPid("a2", "0.05"), "A"}, {"a3", bench.pausedPid("a3", "0.05"), "A"}});
    for (const auto& result : results) EXPECT_EQ(result.status, 0) << result.name;
    EXPECT_NE(readAll(bench.file("a1")), readAll(bench.file("a2")));
    EXPECT_NE(readAll(bench.file("b1")), readAll(bench.file("a2")));
    EXPECT_EQ(pool.stats().starts, 3);
}

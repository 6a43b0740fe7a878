// Termination of a run and its workers

#include <gtest/gtest.h>

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <nlohmann/json.hpp>

#include "support.h"

namespace fs = std::filesystem;

namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string program = SPARE_PROGRAM;
const std::string plan = root + "/tests/cases/plans/devices_small.toml";

// The device stage of the small plan, run from the repository with its output in log
pid_t startRun(const std::string& folder) {
    std::string log = folder + "/run.log";
    std::string pending = folder + "/pending";
    std::ofstream(pending) << "device:ekv:tt/pfet_01v8_hvt_1p00/025C  its window lies in weak inversion at 25 C\n";
    pid_t pid = ::fork();
    if (pid == 0) {
        int out = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        ::dup2(out, 1);
        ::dup2(out, 2);
        if (::chdir(root.c_str()) != 0) ::_exit(126);
        ::execl(program.c_str(), program.c_str(), "devices", plan.c_str(), "--build", (folder + "/build").c_str(),
                "--jobs", "2", "--pending", pending.c_str(), static_cast<char*>(nullptr));
        ::_exit(127);
    }
    return pid;
}

size_t cacheEntries(const std::string& folder) {
    size_t count = 0;
    if (!fs::exists(folder + "/build/cache")) return 0;
    for (const auto& entry : fs::directory_iterator(folder + "/build/cache")) count += entry.path().extension() == ".json";
    return count;
}

// Processes whose command line names the folder, other than pid itself
std::vector<int> processesNaming(const std::string& folder) {
    std::vector<int> found;
    for (const auto& entry : fs::directory_iterator("/proc")) {
        std::string name = entry.path().filename().string();
        if (name.find_first_not_of("0123456789") != std::string::npos) continue;
        std::string command = readAll(entry.path().string() + "/cmdline");
        for (char& c : command)
            if (c == '\0') c = ' ';
        if (command.find(folder) != std::string::npos) found.push_back(std::stoi(name));
    }
    return found;
}

// Wait until some run is cached, so that the stop lands with workers busy
bool waitForCacheEntry(const std::string& folder, pid_t pid) {
    for (int step = 0; step < 1200; ++step) {
        if (cacheEntries(folder) > 0) return true;
        int status = 0;
        if (::waitpid(pid, &status, WNOHANG) == pid) return false;
        std::this_thread::sleep_for(std::chrono::milliseconds(50));
    }
    return false;
}

bool noneLeft(const std::string& folder) {
    for (int step = 0; step < 100; ++step) {
        if (processesNaming(folder).empty()) return true;
        std::this_thread::sleep_for(std::chrono::milliseconds(50));
    }
    return false;
}

int statusOf(pid_t pid) {
    int status = 0;
    while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
    }
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
}

}  // namespace

TEST(Termination, StopSignalEndsEveryWorkerAndKeepsFinishedRuns) {
    std::string folder = temporaryFolder("spare-stop");
    pid_t run = startRun(folder);
    ASSERT_TRUE(waitForCacheEntry(folder, run)) << readAll(folder + "/run.log");
    ASSERT_EQ(::kill(run, SIGTERM), 0);
    int status = statusOf(run);
    std::printf("stopped run: status %d, %zu runs cached\n%s", status, cacheEntries(folder),
                readAll(folder + "/run.log").c_str());
    EXPECT_EQ(status, 128 + SIGTERM);
    EXPECT_TRUE(noneLeft(folder)) << "workers left behind";

    // Every entry left is whole
    for (const auto& entry : fs::directory_iterator(folder + "/build/cache")) {
        if (entry.path().extension() != ".json") continue;
        EXPECT_FALSE(nlohmann::json::parse(readAll(entry.path().string()), nullptr, false).is_discarded())
            << entry.path();
    }

    // The rerun takes every cached run and simulates the rest
    size_t cached = cacheEntries(folder);
    ASSERT_GT(cached, 0u);
    pid_t rerun = startRun(folder);
    EXPECT_EQ(statusOf(rerun), 0) << readAll(folder + "/run.log");
    std::string log = readAll(folder + "/run.log");
    std::smatch match;
    ASSERT_TRUE(std::regex_search(log, match, std::regex("devices: (\\d+) ngspice runs, (\\d+) taken from the cache")))
        << log;
    std::printf("rerun: %s\n", match[0].str().c_str());
    EXPECT_EQ(std::stoul(match[2]), cached);
    EXPECT_EQ(std::stoul(match[1]) + std::stoul(match[2]), 20u);
    fs::remove_all(folder);
}

TEST(Termination, WorkersEndWithAKilledParent) {
    std::string folder = temporaryFolder("spare-stop");
    pid_t run = startRun(folder);
    ASSERT_TRUE(waitForCacheEntry(folder, run)) << readAll(folder + "/run.log");
    ASSERT_EQ(::kill(run, SIGKILL), 0);
    EXPECT_EQ(statusOf(run), 128 + SIGKILL);
    EXPECT_TRUE(noneLeft(folder)) << "workers outlived their parent";
    fs::remove_all(folder);
}

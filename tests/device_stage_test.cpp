// Device stage tests

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <streambuf>

#include <nlohmann/json.hpp>

#include "devices/stage.h"
#include "model/model.h"
#include "plan/plan.h"
#include "spice/kit.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string program = SPARE_PROGRAM;
const std::string planPath = root + "/tests/cases/plans/devices_small.toml";
const std::string undecidedRow = "device:ekv:tt/pfet_01v8_hvt_1p00/025C";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Echo progress to stdout and keep it for the checks
class Echo : public std::streambuf {
public:
    std::string text;

protected:
    int overflow(int c) override {
        if (c == traits_type::eof()) return 0;
        text.push_back(static_cast<char>(c));
        std::fputc(c, stdout);
        if (c == '\n') std::fflush(stdout);
        return c;
    }
};

struct StageRun {
    bool passed = false;
    std::string progress;
    std::string error;
    double seconds = 0;
};

StageRun runStage(const std::string& build, const std::string& pending) {
    Plan plan = readPlan(planPath);
    Kit kit = Kit::open(plan.kit, plan.library);
    DeviceStageOptions options{root, build, program, pending, 2};
    Echo echo;
    std::ostream progress(&echo);
    StageRun run;
    auto start = std::chrono::steady_clock::now();
    try {
        run.passed = runDeviceStage(plan, kit, options, progress);
    } catch (const std::exception& failure) {
        run.error = failure.what();
    }
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    run.progress = echo.text;
    std::printf("stage run took %.1f s%s%s\n", run.seconds, run.error.empty() ? "" : ", threw: ",
                run.error.c_str());
    return run;
}

// Run the small plan once for every case, with an empty list and then with the undecided fit listed
struct Runs {
    std::string folder;
    std::string build;
    StageRun first, second;
    bool nfetWritten = false, pfetWritten = false, reportWritten = false;

    ~Runs() {
        if (!folder.empty()) fs::remove_all(folder);
    }
};

const Runs& runs() {
    static Runs shared;
    static bool done = false;
    if (!done) {
        done = true;
        shared.folder = temporaryFolder("spare-devices");
        shared.build = shared.folder + "/build";
        std::string empty = shared.folder + "/pending_empty";
        std::string listed = shared.folder + "/pending_listed";
        std::ofstream(empty) << "# nothing pending\n";
        std::ofstream(listed) << undecidedRow << "  the window lies in weak inversion at 25 C\n";

        std::printf("first run, empty pending list, build folder %s\n", shared.build.c_str());
        shared.first = runStage(shared.build, empty);
        shared.nfetWritten = fs::is_regular_file(shared.build + "/devices/tt/nfet_01v8_0p42.json");
        shared.pfetWritten = fs::is_regular_file(shared.build + "/devices/tt/pfet_01v8_hvt_1p00.json");
        shared.reportWritten = fs::is_regular_file(shared.build + "/reports/devices.md");

        std::printf("second run, the undecided fit listed\n");
        shared.second = runStage(shared.build, listed);
    }
    return shared;
}

size_t cacheEntries(const std::string& folder) {
    size_t count = 0;
    for (const auto& entry : fs::directory_iterator(folder)) count += entry.path().extension() == ".json";
    return count;
}

}  // namespace

TEST(DeviceStage, WritesModelsAndReport) {
    const Runs& shared = runs();
    ASSERT_EQ(shared.first.error, "");
    EXPECT_TRUE(shared.nfetWritten);
    EXPECT_TRUE(shared.pfetWritten);
    EXPECT_TRUE(shared.reportWritten);
    std::string report = readAll(shared.build + "/reports/devices.md");
    EXPECT_TRUE(contains(report, "| tt | nfet_01v8_0p42 | 25 |")) << report;
    EXPECT_TRUE(contains(report, "| tt | pfet_01v8_hvt_1p00 | 125 |")) << report;
}

TEST(DeviceStage, UndecidedPfetFitFailsUntilListed) {
    const Runs& shared = runs();
    ASSERT_EQ(shared.first.error, "");
    ASSERT_EQ(shared.second.error, "");

    // Expect the undecided fit as the one failure with nothing listed
    EXPECT_FALSE(shared.first.passed);
    EXPECT_TRUE(contains(shared.first.progress, "devices: FAIL tt pfet_01v8_hvt_1p00 at 25 C: EKV fit undecided"))
        << shared.first.progress;
    EXPECT_TRUE(contains(shared.first.progress, "0 listed misses, 1 failures")) << shared.first.progress;
    std::smatch match;
    ASSERT_TRUE(std::regex_search(shared.first.progress, match,
                                  std::regex("pfet_01v8_hvt_1p00 at 25 C: EKV fit undecided, IC at the window's top "
                                             "is ([-+0-9.e]+)")))
        << shared.first.progress;
    double ic = std::stod(match[1]);
    std::printf("pfet IC at 0.90 V, 25 C: %.3g\n", ic);
    EXPECT_LT(ic, 1.0);

    // Check that the model keeps it undecided
    DeviceModel pfet = readDeviceModel(shared.build + "/devices/tt/pfet_01v8_hvt_1p00.json");
    ASSERT_EQ(pfet.temperatures.size(), 2u);
    EXPECT_FALSE(pfet.temperatures[0].decided);
    EXPECT_TRUE(pfet.temperatures[1].decided);

    // Pass once it is listed
    EXPECT_TRUE(shared.second.passed);
    EXPECT_TRUE(contains(shared.second.progress, "1 listed misses, 0 failures")) << shared.second.progress;
}

TEST(DeviceStage, SecondRunTakesEveryRunFromTheCache) {
    const Runs& shared = runs();
    ASSERT_EQ(shared.first.error, "");
    ASSERT_EQ(shared.second.error, "");

    // Count two temperatures of two sweeps and three leakage points, each at two gmin values
    EXPECT_TRUE(contains(shared.first.progress, "devices: 20 ngspice runs, 0 taken from the cache"))
        << shared.first.progress;
    EXPECT_TRUE(contains(shared.second.progress, "devices: 0 ngspice runs, 20 taken from the cache"))
        << shared.second.progress;
    EXPECT_EQ(cacheEntries(shared.build + "/cache"), 20u);
}

TEST(DeviceStage, NfetLeakageAgainstHandCalculation) {
    const Runs& shared = runs();
    ASSERT_EQ(shared.second.error, "");
    std::string stem = shared.build + "/devices/tt/nfet_01v8_0p42";

    // Read the parameters at 125 C
    nlohmann::json model;
    std::ifstream(stem + ".json") >> model;
    const nlohmann::json* hot = nullptr;
    for (const auto& entry : model.at("temperatures"))
        if (entry.at("temperature_c").get<double>() == 125) hot = &entry;
    ASSERT_NE(hot, nullptr);
    double n = model.at("n").get<double>();
    double is = hot->at("is_a").get<double>();
    double sigma = hot->at("sigma").get<double>();
    double vtWeak = hot->at("vt_weak_v").get<double>();
    double gFloor = hot->at("g_floor_s").get<double>();

    // Work out I_s·exp((σ·V_DS − V_T,wi) / (n·U_T)) + G_floor·V_DS at 0.8 V
    double vds = 0.8;
    double ut = 1.380649e-23 * (125 + 273.15) / 1.602176634e-19;
    double hand = is * std::exp((sigma * vds - vtWeak) / (n * ut)) + gFloor * vds;

    double modelled = leakageCurrent(readDeviceModel(stem + ".json").at(125), vds);
    double direct = 0;
    for (const auto& point : readLeakageFile(stem + ".leakage.csv"))
        if (point.temperature == 125 && std::fabs(point.vds - vds) < 1e-9) direct = point.current;
    std::printf("nfet_01v8_0p42 at 125 C, V_DS 0.8 V: hand %.6g pA, model %.6g pA, direct %.6g pA\n", hand * 1e12,
                modelled * 1e12, direct * 1e12);
    ASSERT_GT(direct, 0);
    EXPECT_NEAR(modelled, hand, 1e-9 * hand);
    EXPECT_LE(std::fabs(hand - direct), 0.10 * direct);
    EXPECT_LT(std::max(hand, direct) / std::min(hand, direct), 2.0);
}

TEST(DeviceStage, GarbledCacheEntryFailsTheJob) {
    const Runs& shared = runs();
    ASSERT_EQ(shared.second.error, "");

    // Copy the cache to a fresh build folder and drop one entry's currents
    std::string folder = temporaryFolder("spare-devices");
    std::string build = folder + "/build";
    fs::create_directories(build);
    fs::copy(shared.build + "/cache", build + "/cache", fs::copy_options::recursive);
    std::vector<fs::path> entries;
    for (const auto& entry : fs::directory_iterator(build + "/cache"))
        if (entry.path().extension() == ".json") entries.push_back(entry.path());
    std::sort(entries.begin(), entries.end());
    ASSERT_FALSE(entries.empty());
    size_t before = entries.size();
    nlohmann::json stored;
    std::ifstream(entries.front()) >> stored;
    ASSERT_TRUE(stored.at("figures").contains("currents"));
    stored["figures"].erase("currents");
    std::ofstream(entries.front()) << stored.dump();
    std::printf("garbled %s\n", entries.front().c_str());

    std::string pending = folder + "/pending";
    std::ofstream(pending) << undecidedRow << "  the window lies in weak inversion at 25 C\n";
    StageRun run = runStage(build, pending);
    EXPECT_TRUE(contains(run.error, "jobs failed")) << run.error;

    // Find the entry in the failed worker's log
    std::smatch match;
    ASSERT_TRUE(std::regex_search(run.error, match, std::regex("\\(log ([^)]+)\\)"))) << run.error;
    std::string log = match[1];
    EXPECT_TRUE(contains(log, build + "/runs/")) << log;
    std::string text = readAll(log);
    std::printf("worker log:\n%s\n", text.c_str());
    EXPECT_TRUE(contains(text, entries.front().string())) << text;
    EXPECT_TRUE(contains(text, "currents")) << text;

    // The deck the log names sits beside it
    std::smatch deck;
    ASSERT_TRUE(std::regex_search(text, deck, std::regex("deck: (\\S+)"))) << text;
    EXPECT_TRUE(fs::exists(deck[1].str())) << deck[1];
    EXPECT_EQ(cacheEntries(build + "/cache"), before);
    fs::remove_all(folder);
}

// Latch leakage against a second simulation, and the stored-state check

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <regex>
#include <sstream>

#include "characterise/bench.h"
#include "characterise/corner.h"
#include "characterise/latch.h"
#include "jobs/files.h"
#include "jobs/pool.h"
#include "liberty/reader.h"
#include "plan/cell_file.h"
#include "spice/deck.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string program = SPARE_PROGRAM;
const std::string cell = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

nlohmann::json storedJob(const std::string& folder, const std::string& cellFile, const std::string& corner) {
    return {{"kind", "leakage"},
            {"name", corner + " latch leakage storing 1"},
            {"session", "latch storing 1"},
            {"kit", "sky130A"},
            {"library", "sky130_fd_sc_hd"},
            {"cell_file", cellFile},
            {"corner", corner},
            {"cache", folder + "/cache"},
            {"deck", root + "/decks/cell.sp"},
            {"pin", "Q"},
            {"stored", true},
            {"output", folder + "/stored.json"},
            {"job_file", folder + "/stored.job.json"}};
}

JobResult runOne(const std::string& folder, const nlohmann::json& spec) {
    std::ostringstream progress;
    Pool pool(workerCommand(program), 1, folder + "/runs", progress);
    return pool.run({writeJob(spec)}).front();
}

double printed(const std::string& output, const std::string& name) {
    std::smatch match;
    if (!std::regex_search(output, match, std::regex("(^|\\n)\\s*" + name + "\\s*=\\s*([-+0-9.eE]+)")))
        throw std::runtime_error(name + " not printed:\n" + output);
    return std::stod(match[2]);
}

}  // namespace

// At 125 C a held high Q with D high draws tens of pW, well above the transient's current tolerance
TEST(LatchLeakage, StoredStateAgainstTransientAverage) {
    std::string folder = temporaryFolder("spare-latch-leakage");
    auto spec = storedJob(folder, root + "/cells/" + cell + ".toml", "tt_125C_0v80");
    JobResult result = runOne(folder, spec);
    ASSERT_EQ(result.status, 0) << readAll(result.log);
    // The job storing Q high runs both holding states with Q high
    auto output = nlohmann::json::parse(readAll(folder + "/stored.json"));
    ASSERT_EQ(output.at("leakage").size(), 2u) << output.dump(1);
    EXPECT_EQ(output.at("leakage")[0].at("when"), "D&!SLEEP_B&Q");
    EXPECT_EQ(output.at("leakage")[1].at("when"), "!D&!SLEEP_B&Q");
    double measured = output.at("leakage")[0].at("power").get<double>();

    // The same state reached by a transient in plain ngspice, averaged once every node has settled
    CellBench bench;
    bench.kit = Kit::open("sky130A");
    bench.cell = readCellFile(root + "/cells/" + cell + ".toml");
    bench.corner = parseCorner("tt_125C_0v80");
    auto fields = bench.deckFields();
    fields.erase("ports");
    fields.erase("supplies");
    fields.erase("pin");
    fields["temperature"] = "125";
    fields["vdd"] = "0.8";
    fields["data"] = "0.8";
    fields["stored"] = "Q high";
    includeSection(fields, folder);
    std::string deck = DeckTemplate::load(root + "/tests/cases/decks/latch_stored_transient.sp").render(fields);
    std::string path = folder + "/transient.sp";
    writeText(path, deck);
    std::printf("running the second simulation in ngspice -b\n");
    FILE* pipe = popen(("cd '" + folder + "' && OMP_NUM_THREADS=1 ngspice -b transient.sp 2>&1").c_str(), "r");
    ASSERT_NE(pipe, nullptr);
    std::string text;
    char buffer[4096];
    while (size_t count = fread(buffer, 1, sizeof buffer, pipe)) text.append(buffer, count);
    ASSERT_EQ(pclose(pipe), 0) << text;
    double average = printed(text, "average") * 1e9;
    double qEnd = printed(text, "q_end");

    std::printf("latch holding Q high with D high at tt_125C_0v80: %.6g nW by operating point, %.6g nW by transient\n",
                measured, average);
    EXPECT_NEAR(qEnd, 0.8, 0.01);
    EXPECT_GT(measured, 0.001);
    EXPECT_NEAR(measured, average, 0.1 * average);
    fs::remove_all(folder);
}

// A nodeset on the swapped storage nodes leaves the latch holding the other value, and the state check
// refuses the point
TEST(LatchLeakage, OtherStoredValueFailsTheStateCheck) {
    std::string folder = temporaryFolder("spare-latch-state");
    auto spec = storedJob(folder, root + "/tests/cases/cells/latch_swapped_nodes.toml", "tt_125C_0v80");
    JobResult result = runOne(folder, spec);
    EXPECT_NE(result.status, 0);
    std::string log = readAll(result.log);
    EXPECT_NE(log.find("leakage state D&!SLEEP_B&Q: output Q is"), std::string::npos) << log;
    EXPECT_NE(log.find("not 0.8 V"), std::string::npos) << log;
    EXPECT_FALSE(fs::exists(folder + "/stored.json"));
    fs::remove_all(folder);
}

TEST(LatchPulse, WrittenWidthIsTheWiderOfBothLevels) {
    nlohmann::json low = {{"data", false}, {"value", 1.1024}, {"ramp_limited", false}};
    nlohmann::json high = {{"data", true}, {"value", 0.1902}, {"ramp_limited", false}};
    EXPECT_DOUBLE_EQ(widerPulse(low, high), 1.1024);

    // The other level wider
    low["value"] = 0.1902;
    high["value"] = 1.1024;
    EXPECT_DOUBLE_EQ(widerPulse(low, high), 1.1024);

    // Outputs of the wrong level or order, a missing one, and widths that are no positive number fail
    EXPECT_THROW(widerPulse(high, low), MeasureError);
    EXPECT_THROW(widerPulse(nlohmann::json::object(), high), MeasureError);
    nlohmann::json zero = {{"data", true}, {"value", 0.0}};
    EXPECT_THROW(widerPulse(low, zero), MeasureError);
    nlohmann::json garbled = {{"data", true}, {"value", std::nan("")}};
    EXPECT_THROW(widerPulse(low, garbled), MeasureError);
}

namespace {

nlohmann::json setupJob(const std::string& folder, const std::string& tag, const Corner& corner) {
    ShippedLibrary shipped = ShippedLibrary::read(nearestShippedLiberty(Kit::open("sky130A"), corner), {});
    return {{"kind", "constraint"},
            {"name", corner.name + " latch setup " + tag},
            {"session", "tt " + cell + " Q"},
            {"kit", "sky130A"},
            {"library", "sky130_fd_sc_hd"},
            {"cell_file", root + "/cells/" + cell + ".toml"},
            {"corner", corner.name},
            {"cache", folder + "/cache"},
            {"deck", root + "/decks/cell.sp"},
            {"related_pin", "SLEEP_B"},
            {"pin", "D"},
            {"output_pin", "Q"},
            {"check", "setup"},
            {"data_rising", true},
            {"related_slew", 0.01},
            {"constrained_slew", 0.01},
            {"load", 0.0005},
            {"thresholds", shipped.thresholds()},
            {"waveform", shipped.driverWaveform()},
            {"output", folder + "/" + tag + ".json"},
            {"job_file", folder + "/" + tag + ".job.json"}};
}

}  // namespace

// A hint narrows the bracket and finds the same boundary within the resolution; a hint whose bracket does not
// hold falls back to the wide one, and a garbled hint fails the job
TEST(LatchConstraint, HintNarrowsTheBracketAndFindsTheSameValue) {
    std::string folder = temporaryFolder("spare-latch-hint");
    Corner corner = parseCorner("tt_125C_0v85");

    // Run every job in one worker, so that the models are loaded once
    std::ostringstream progress;
    Pool pool(workerCommand(program), 1, folder + "/runs", progress);
    auto run = [&](const std::string& tag, const nlohmann::json& hint) {
        auto spec = setupJob(folder, tag, corner);
        if (!hint.is_null()) spec["hint"] = hint;
        JobResult result = pool.run({writeJob(spec)}).front();
        if (result.status != 0) return nlohmann::json();
        return nlohmann::json::parse(readAll(folder + "/" + tag + ".json"));
    };
    std::printf("setup of a rising D at %s, wide bracket\n", corner.name.c_str());
    auto cold = run("cold", nullptr);
    ASSERT_FALSE(cold.is_null());
    double value = cold.at("value").get<double>();
    std::printf("  %.5f ns after %d steps, bracket %s\n", value, cold.at("steps").get<int>(), cold.at("bracket").dump().c_str());

    // A hint 10 ps off, inside the narrow bracket's 30 ps
    auto hinted = run("hinted", value + 0.010);
    ASSERT_FALSE(hinted.is_null());
    std::printf("  hinted: %.5f ns after %d steps, bracket %s\n", hinted.at("value").get<double>(),
                hinted.at("steps").get<int>(), hinted.at("bracket").dump().c_str());
    EXPECT_NEAR(hinted.at("value").get<double>(), value, 1e-3);
    EXPECT_LT(hinted.at("steps").get<int>(), cold.at("steps").get<int>() - 4);
    EXPECT_NEAR(hinted.at("bracket")[0].get<double>() - hinted.at("bracket")[1].get<double>(), 0.06, 1e-9);

    // The bisection tries the narrow bracket's ends again and takes them from the job's memory, so that each
    // key is asked of the cache once; a second job from the cache gives the same value
    EXPECT_EQ(cold.at("from_memory").get<int>(), 0);
    EXPECT_EQ(hinted.at("from_memory").get<int>(), 2);
    EXPECT_NO_THROW(checkJobKeys(hinted, "hinted.json"));
    auto again = run("again", value + 0.010);
    ASSERT_FALSE(again.is_null());
    std::printf("  hinted from the cache: %d cached, %d from memory\n", again.at("cached").get<int>(),
                again.at("from_memory").get<int>());
    EXPECT_EQ(again.at("runs").get<int>(), 0);
    EXPECT_EQ(again.at("cached").get<size_t>(), again.at("keys").size());
    EXPECT_EQ(again.at("from_memory").get<int>(), 2);
    EXPECT_EQ(again.at("value"), hinted.at("value"));
    EXPECT_EQ(again.at("steps"), hinted.at("steps"));

    // A hint 1 ns off: its bracket does not hold, and the wide bracket gives the cold value exactly
    auto far = run("far", value + 1.0);
    ASSERT_FALSE(far.is_null());
    std::printf("  far hint: %.5f ns after %d steps\n", far.at("value").get<double>(), far.at("steps").get<int>());
    EXPECT_EQ(far.at("value").get<double>(), value);
    EXPECT_EQ(far.at("bracket"), cold.at("bracket"));

    // A hint that is no number fails the job
    EXPECT_TRUE(run("text", "0.1").is_null());
    fs::remove_all(folder);
}

// The race keeps the fine step limit through breakpoints and the tail runs coarser, unless the race fills
// the window or needs more breakpoints than the sources hold
TEST(LatchSteps, RaceFineTailCoarse) {
    BenchSettings settings;
    LatchSteps steps = latchSteps(settings, 100, 25);
    double gap = settings.latchBreakpointSteps * 100.0 / (2 * settings.points);
    std::printf("window 100 ns, race to 25 ns: %zu breakpoints %.3g ns apart, limit %.3g ns\n", steps.breakpoints.size(),
                gap, steps.limit);
    ASSERT_EQ(steps.breakpoints.size(), 125u);
    EXPECT_DOUBLE_EQ(steps.breakpoints.front(), gap);
    EXPECT_NEAR(steps.breakpoints.back(), 25, 1e-9);
    EXPECT_DOUBLE_EQ(steps.limit, 100.0 / settings.latchTailPoints);

    // A race to the window's end, or just past it, keeps the fine limit everywhere
    for (double until : {100.0, 100.5}) {
        LatchSteps whole = latchSteps(settings, 100, until);
        EXPECT_TRUE(whole.breakpoints.empty());
        EXPECT_DOUBLE_EQ(whole.limit, 100.0 / (2 * settings.points));
    }
}

TEST(LatchSteps, MoreBreakpointsThanTheSourcesHoldKeepTheFineLimit) {
    BenchSettings settings;
    settings.breakpointSources = 1;
    settings.sourceBreakpoints = 10;
    double gap = settings.latchBreakpointSteps * 100.0 / (2 * settings.points);

    // Ten gaps fit, the eleventh does not
    LatchSteps fits = latchSteps(settings, 100, 9.99 * gap);
    EXPECT_EQ(fits.breakpoints.size(), 10u);
    EXPECT_DOUBLE_EQ(fits.limit, 100.0 / settings.latchTailPoints);
    LatchSteps over = latchSteps(settings, 100, 10.01 * gap);
    EXPECT_TRUE(over.breakpoints.empty());
    EXPECT_DOUBLE_EQ(over.limit, 100.0 / (2 * settings.points));
}

TEST(LatchSteps, GarbledWindowFails) {
    BenchSettings settings;
    EXPECT_THROW(latchSteps(settings, 0, 1), MeasureError);
    EXPECT_THROW(latchSteps(settings, -5, 1), MeasureError);
    EXPECT_THROW(latchSteps(settings, std::nan(""), 1), MeasureError);
    EXPECT_THROW(latchSteps(settings, 10, std::nan("")), MeasureError);
}

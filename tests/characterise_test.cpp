// Bench, window and table assembly tests

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "characterise/corner.h"
#include "liberty/function.h"
#include "plan/cell_file.h"

using namespace spare;

namespace {

const std::string root = SPARE_SOURCE_DIR;

CellBench benchAt(const std::string& corner) {
    CellBench bench;
    bench.kit = Kit::open("sky130A");
    bench.cell = readCellFile(root + "/cells/sky130_fd_sc_hd__lpflow_inputiso1p_1.toml");
    bench.corner = parseCorner(corner);
    bench.ports = bench.kit.ports(bench.cell.name);
    return bench;
}

ArcBench arcBenchAt(const std::string& corner) {
    CellBench bench = benchAt(corner);
    return makeArcBench(bench, bench.cell.arcs.front(), sameEdges(straightRamp(0.2, 0.8)), Thresholds{},
                        root + "/decks/cell.sp");
}

ArcPoint basePoint() {
    ArcPoint point;
    point.side = {{"SLEEP", false}};
    point.slew = 0.0793701;
    point.load = 0.0028859;
    point.window = 1.28;
    point.points = 2000;
    return point;
}

}  // namespace

TEST(CacheKey, ChangesWithEachPartOfTheRunState) {
    ArcBench base = arcBenchAt("ss_n40C_1v28");
    std::string key = base.state(basePoint(), "ngspice-45").key();
    EXPECT_EQ(key, arcBenchAt("ss_n40C_1v28").state(basePoint(), "ngspice-45").key());

    // Process, temperature and supply
    EXPECT_NE(key, arcBenchAt("tt_n40C_1v28").state(basePoint(), "ngspice-45").key());
    EXPECT_NE(key, arcBenchAt("ss_125C_1v28").state(basePoint(), "ngspice-45").key());
    EXPECT_NE(key, arcBenchAt("ss_n40C_1v20").state(basePoint(), "ngspice-45").key());

    // Slew, load and window
    ArcPoint slower = basePoint();
    slower.slew = 0.223607;
    EXPECT_NE(key, base.state(slower, "ngspice-45").key());
    ArcPoint heavier = basePoint();
    heavier.load = 0.0069333;
    EXPECT_NE(key, base.state(heavier, "ngspice-45").key());
    ArcPoint longer = basePoint();
    longer.window = 2.56;
    EXPECT_NE(key, base.state(longer, "ngspice-45").key());

    // Input edge
    ArcPoint falling = basePoint();
    falling.rising = false;
    EXPECT_NE(key, base.state(falling, "ngspice-45").key());

    // Options: gmin
    ArcBench coarse = base;
    coarse.bench.settings.gmin = 1e-12;
    EXPECT_NE(key, coarse.state(basePoint(), "ngspice-45").key());

    // Simulator and kit versions
    EXPECT_NE(key, base.state(basePoint(), "ngspice-44").key());
    ArcBench otherKit = base;
    otherKit.bench.kit.version += " changed";
    EXPECT_NE(key, otherKit.state(basePoint(), "ngspice-45").key());
}

TEST(CacheKey, StateHoldsEveryAlteredValue) {
    ArcBench bench = arcBenchAt("ss_n40C_1v28");
    auto commands = bench.commands(basePoint());
    auto has = [&](const std::string& text) {
        for (const auto& line : commands) {
            if (line.find(text) != std::string::npos) return true;
        }
        return false;
    };
    EXPECT_TRUE(has("option temp=-40"));
    EXPECT_TRUE(has("option gmin=1e-15"));
    EXPECT_TRUE(has("alter @vVPWR[dc] = 1.28"));
    EXPECT_TRUE(has("alter @vVPB[dc] = 1.28"));
    EXPECT_TRUE(has("alter @vVGND[dc] = 0"));
    EXPECT_TRUE(has("alter @vSLEEP[dc] = 0"));
    EXPECT_TRUE(has("alter @vSLEEP[pwl] = [ 0 0 1 0 ]"));
    EXPECT_TRUE(has("alter @vA[dc] = 0"));
    EXPECT_TRUE(has("alter @vA[pwl]"));
    EXPECT_TRUE(has("alter @cload[capacitance] = 2.8859e-15"));
    EXPECT_TRUE(has("alter @vbreak1[pwl] = [ 0 0 1 0 ]"));
    EXPECT_TRUE(has("alter @vbreak4[pwl] = [ 0 0 1 0 ]"));
    EXPECT_EQ(bench.analysis(basePoint()), "tran 6.4e-13 1.36e-09 0 6.4e-13");
}

namespace {

// The commands of a run that set the breakpoint sources, one a source in order
std::vector<std::string> breakpointLines(const std::vector<std::string>& commands) {
    std::vector<std::string> found;
    for (const auto& line : commands) {
        if (line.rfind("alter @vbreak", 0) != 0) continue;
        EXPECT_EQ(line.rfind("alter @vbreak" + std::to_string(found.size() + 1) + "[pwl] = ", 0), 0u) << line;
        found.push_back(line);
    }
    EXPECT_EQ(found.size(), 4u);
    return found;
}

const std::string resetTail = "[pwl] = [ 0 0 1 0 ]";

}  // namespace

TEST(Breakpoints, TablePointSetsThemAfterItsEdgeStart) {
    // The window of 1.28 ns puts the edge's start at 0.04 ns
    ArcBench bench = arcBenchAt("ss_n40C_1v28");
    ArcPoint point = basePoint();
    point.breakpoints = {0.1, 0.2, 0.3};
    auto lines = breakpointLines(bench.commands(point));
    std::printf("table point: %s\n", lines[0].c_str());
    EXPECT_EQ(lines[0], "alter @vbreak1[pwl] = [ 0 0 1.4e-10 0 2.4e-10 0 3.4e-10 0 ]");
    for (size_t source = 1; source < lines.size(); ++source)
        EXPECT_EQ(lines[source], "alter @vbreak" + std::to_string(source + 1) + resetTail);

    // The step limit stays the window over its points, unless the point names a finer one
    EXPECT_EQ(bench.analysis(point), "tran 6.4e-13 1.36e-09 0 6.4e-13");
    point.step = 0.0002;
    EXPECT_EQ(bench.analysis(point), "tran 2e-13 1.36e-09 0 2e-13");
}

TEST(Breakpoints, FourHundredASourceAndNoMoreThanTheyHold) {
    // 401 breakpoints fill the first source and put one in the second; 1600 fill all four; 1601 fail
    ArcBench bench = arcBenchAt("ss_n40C_1v28");
    ArcPoint point = basePoint();
    for (int i = 0; i < 401; ++i) point.breakpoints.push_back(0.1 + 0.001 * i);
    auto lines = breakpointLines(bench.commands(point));
    auto vertices = [](const std::string& line) { return std::count(line.begin(), line.end(), ' ') / 2 - 2; };
    EXPECT_EQ(vertices(lines[0]), 401) << lines[0].substr(0, 80);
    EXPECT_EQ(lines[1], "alter @vbreak2[pwl] = [ 0 0 5.4e-10 0 ]");
    EXPECT_EQ(lines[2], "alter @vbreak3" + resetTail);
    for (int i = 401; i < 1600; ++i) point.breakpoints.push_back(0.1 + 0.001 * i);
    lines = breakpointLines(bench.commands(point));
    for (const auto& line : lines) EXPECT_EQ(vertices(line), 401) << line.substr(0, 80);
    point.breakpoints.push_back(1.8);
    EXPECT_THROW(bench.commands(point), MeasureError);
}

// alter persists within a session, so a run that follows a table point must reset the breakpoints itself
TEST(Breakpoints, EveryOtherRunResetsThem) {
    ArcBench bench = arcBenchAt("ss_n40C_1v28");
    auto allReset = [&](const std::vector<std::string>& commands) {
        auto lines = breakpointLines(commands);
        for (size_t source = 0; source < lines.size(); ++source)
            EXPECT_EQ(lines[source], "alter @vbreak" + std::to_string(source + 1) + resetTail);
    };

    // A pilot and a capacitance run carry no breakpoints of their own
    ArcPoint pilot = basePoint();
    pilot.points = bench.bench.settings.pilotPoints;
    std::printf("pilot: %s\n", breakpointLines(bench.commands(pilot))[0].c_str());
    allReset(bench.commands(pilot));
    ArcPoint capacitance = basePoint();
    capacitance.window = 0.64;
    allReset(bench.commands(capacitance));

    // Latch benches and leakage operating points start from the bench's state commands
    allReset(bench.bench.stateCommands(1e-15));
    allReset(bench.bench.stateCommands(1e-18));
}

namespace {

// Output X held at from volts until 1.105 ns, then a straight ramp to to volts over 0.5 ns, sampled every 10 ps
// up to 3.5 ns
Waveforms rampOutput(double from, double to) {
    Waveforms waves;
    for (int i = 0; i <= 350; ++i) {
        double time = i * 0.01;
        double share = std::clamp((time - 1.105) / 0.5, 0.0, 1.0);
        waves.vectors["time"].push_back(time * 1e-9);
        waves.vectors["x"].push_back(from + (to - from) * share);
    }
    return waves;
}

ArcPoint pilotPoint(bool rising, double window) {
    ArcPoint pilot = basePoint();
    pilot.rising = rising;
    pilot.window = window;
    pilot.points = 200;
    return pilot;
}

}  // namespace

TEST(PilotEdge, PilotTimesItsOutputEdge) {
    // The window of 3.2 ns puts the edge's start at 0.1 ns; the output leaves 2% of 1.28 V after the sample
    // at 1.11 ns and comes within it after the one at 1.59 ns
    ArcBench bench = arcBenchAt("ss_n40C_1v28");
    for (bool rising : {true, false}) {
        double start = rising ? 0 : 1.28;
        auto figures = bench.settling(pilotPoint(rising, 3.2), rampOutput(start, 1.28 - start));
        std::printf("output %s: %s\n", rising ? "rise" : "fall", figures.dump().c_str());
        ASSERT_TRUE(figures.at("settled").get<bool>());
        PilotEdge edge = pilotEdge(figures);
        EXPECT_NEAR(edge.leave, 1.01, 1e-9);
        EXPECT_NEAR(edge.transition, 0.3, 1e-9);
        EXPECT_NEAR(edge.settle, 1.49, 1e-9);
    }

    // An edge between two samples still leaves no later than it settles
    Waveforms sudden;
    sudden.vectors["time"] = {0, 1e-9, 2e-9, 3.5e-9};
    sudden.vectors["x"] = {0, 0, 1.28, 1.28};
    PilotEdge jump = pilotEdge(bench.settling(pilotPoint(true, 3.2), sudden));
    std::printf("edge between samples: leave %.4g ns, settle %.4g ns\n", jump.leave, jump.settle);
    EXPECT_NEAR(jump.leave, 0.9, 1e-9);
    EXPECT_NEAR(jump.settle, 0.9, 1e-9);

    // The slew derate stays out of the pilot's transition
    ArcBench derated = bench;
    derated.thresholds.slew_derate = 0.5;
    EXPECT_NEAR(pilotEdge(derated.settling(pilotPoint(true, 3.2), rampOutput(0, 1.28))).transition, 0.3, 1e-9);
}

TEST(PilotEdge, SettledPilotWithoutATransitionFails) {
    // The output settles within 2% of the rail but never reaches an upper threshold at the rail
    ArcBench bench = arcBenchAt("ss_n40C_1v28");
    bench.thresholds.slew_upper_rise = 1.0;
    try {
        bench.settling(pilotPoint(true, 3.2), rampOutput(0, 0.995 * 1.28));
        ADD_FAILURE() << "no MeasureError";
    } catch (const MeasureError& error) {
        std::printf("%s\n", error.what());
        EXPECT_NE(std::string(error.what()).find("pilot transition of X"), std::string::npos) << error.what();
    }
}

TEST(PilotEdge, UnsettledPilotTimesNoEdge) {
    ArcBench bench = arcBenchAt("ss_n40C_1v28");
    auto figures = bench.settling(pilotPoint(true, 0.64), rampOutput(0, 1.28));
    std::printf("unsettled: %s\n", figures.dump().c_str());
    EXPECT_FALSE(figures.at("settled").get<bool>());
    EXPECT_TRUE(figures.at("leave").is_null());
    EXPECT_TRUE(figures.at("transition").is_null());
    EXPECT_THROW(pilotEdge(figures), MeasureError);
}

// ngspice drops a pwl alter of more than 498 vertices without a word
TEST(Breakpoints, MoreThanOneAlterTakesFail) {
    // ngspice takes at most 498 vertices an alter, so a source may hold no more than 497 breakpoints
    CellBench bench = benchAt("ss_n40C_1v28");
    EXPECT_GE(bench.settings.sourceBreakpoints, 2);
    EXPECT_LE(bench.settings.sourceBreakpoints, 497);
    bench.settings.sourceBreakpoints = 497;
    std::vector<double> times;
    for (int i = 1; i <= 497; ++i) times.push_back(i * 0.01);
    EXPECT_NO_THROW(bench.stateCommands(1e-15, times));
    bench.settings.sourceBreakpoints = 498;
    try {
        bench.stateCommands(1e-15, times);
        ADD_FAILURE() << "no MeasureError";
    } catch (const MeasureError& error) {
        std::printf("%s\n", error.what());
    }
}

TEST(Breakpoints, CacheKeyChangesWithThem) {
    ArcBench bench = arcBenchAt("ss_n40C_1v28");
    ArcPoint point = basePoint();
    point.breakpoints = {0.1, 0.2, 0.3};
    std::string key = bench.state(point, "ngspice-45").key();
    EXPECT_EQ(key, bench.state(point, "ngspice-45").key());
    EXPECT_NE(key, bench.state(basePoint(), "ngspice-45").key());
    ArcPoint moved = point;
    moved.breakpoints[1] = 0.25;
    EXPECT_NE(key, bench.state(moved, "ngspice-45").key());
    ArcPoint more = point;
    more.breakpoints.push_back(0.4);
    EXPECT_NE(key, bench.state(more, "ngspice-45").key());
}

// One deck serves every arc, supply and temperature of a cell at one process, so that a worker loads it once
TEST(CacheKey, OneDeckForEveryArcAndCornerOfAProcess) {
    ArcBench base = arcBenchAt("ss_n40C_1v28");
    EXPECT_EQ(base.deck, arcBenchAt("ss_n40C_1v20").deck);
    EXPECT_EQ(base.deck, arcBenchAt("ss_100C_1v60").deck);
    EXPECT_NE(base.deck, arcBenchAt("tt_n40C_1v28").deck);
    CellBench bench = benchAt("ss_n40C_1v28");
    ASSERT_EQ(bench.cell.arcs.size(), 2u);
    ArcBench other = makeArcBench(bench, bench.cell.arcs.back(), sameEdges(straightRamp(0.2, 0.8)), Thresholds{},
                                  root + "/decks/cell.sp");
    EXPECT_NE(other.arc.related_pin, base.arc.related_pin);
    EXPECT_EQ(other.deck, base.deck);
    EXPECT_NE(base.deck.find("vSLEEP SLEEP 0 dc 0 pwl(0 0 1 0)"), std::string::npos) << base.deck;
    EXPECT_NE(base.deck.find("vA A 0 dc 0 pwl(0 0 1 0)"), std::string::npos) << base.deck;
    EXPECT_NE(base.deck.find("vbreak1 breakpoints1 0 dc 0 pwl(0 0 1 0)"), std::string::npos) << base.deck;
    EXPECT_NE(base.deck.find("vbreak4 breakpoints4 0 dc 0 pwl(0 0 1 0)"), std::string::npos) << base.deck;
}

TEST(Windows, PowerOfTwoOfTheSlew) {
    EXPECT_DOUBLE_EQ(powerOfTwoWindow(0.01, 0.01), 0.01);
    EXPECT_DOUBLE_EQ(powerOfTwoWindow(0.01, 0.0100001), 0.02);
    EXPECT_DOUBLE_EQ(powerOfTwoWindow(0.01, 0.64), 0.64);
    EXPECT_DOUBLE_EQ(powerOfTwoWindow(0.01, 0.6400001), 1.28);
    EXPECT_THROW(powerOfTwoWindow(0, 1), MeasureError);
    EXPECT_THROW(powerOfTwoWindow(-0.01, 1), MeasureError);
}

TEST(Windows, InterpolatedBetweenPilots) {
    // Settling 0.1 ns at 0.001 pF and 1.1 ns at 0.101 pF; at 0.051 pF it is 0.6 ns, times 1.5 is 0.9 ns
    EXPECT_DOUBLE_EQ(pointWindow(0.01, 0.051, 0.001, 0.1, 0.101, 1.1, 1.5), 1.28);
    EXPECT_DOUBLE_EQ(pointWindow(0.01, 0.001, 0.001, 0.1, 0.101, 1.1, 1.5), 0.16);
    EXPECT_DOUBLE_EQ(pointWindow(0.01, 0.101, 0.001, 0.1, 0.101, 1.1, 1.5), 2.56);

    // Pilots in either order of settling never give less than the quicker one
    EXPECT_DOUBLE_EQ(pointWindow(0.01, 0.101, 0.001, 1.1, 0.101, 0.1, 1.5), 0.16);
    EXPECT_DOUBLE_EQ(pointWindow(0.01, 0.001, 0.001, 1.1, 0.101, 0.1, 1.5), 2.56);
}

TEST(Windows, AppendedSlewsReachTheGreatestTransition) {
    std::vector<double> axis = {0.01, 0.1, 1.0};
    EXPECT_TRUE(appendedSlews(axis, 1.0, 3).empty());
    EXPECT_TRUE(appendedSlews(axis, 0.5, 3).empty());

    // Just past the last slew, one more at the axis's own ratio
    auto one = appendedSlews(axis, 1.0000001, 3);
    ASSERT_EQ(one.size(), 1u);
    EXPECT_DOUBLE_EQ(one[0], 10.0);
    auto two = appendedSlews(axis, 10.5, 3);
    ASSERT_EQ(two.size(), 2u);
    EXPECT_DOUBLE_EQ(two[1], 100.0);

    // Past the limit, the corner fails rather than stop short
    EXPECT_NO_THROW(appendedSlews(axis, 1000.0, 3));
    EXPECT_THROW(appendedSlews(axis, 1000.1, 3), MeasureError);
    EXPECT_THROW(appendedSlews({1.0}, 2.0, 3), MeasureError);
    EXPECT_THROW(appendedSlews({1.0, 0.5}, 2.0, 3), MeasureError);
}

TEST(Windows, AppendedSlewLimitFitsALowSupplyCornerAndFailsPastIt) {
    // The tt axis ends at 1.5 ns with a ratio of 2.305; 0.31 ms needs 15 slews, within the limit of 16
    std::vector<double> axis = {0.01, 0.02305058, 0.05313293, 0.1224745, 0.2823108, 0.6507428, 1.5};
    int limit = BenchSettings().appendedSlews;
    auto fits = appendedSlews(axis, 3.12e5, limit);
    EXPECT_EQ(fits.size(), 15u);
    EXPECT_GE(fits.back(), 3.12e5);
    for (double slew : fits) EXPECT_EQ(slew, indexValue(slew));

    // A transition one ratio past the last allowed slew fails and names what it reached
    double last = appendedSlews(axis, 1e9, 1000)[limit - 1];
    EXPECT_NO_THROW(appendedSlews(axis, last, limit));
    try {
        appendedSlews(axis, last * 1.01, limit);
        ADD_FAILURE() << "no MeasureError";
    } catch (const MeasureError& error) {
        std::string text = error.what();
        EXPECT_NE(text.find("past 16 slews appended"), std::string::npos) << text;
    }
}

TEST(Windows, AnchorsJoinTheirProposalsIntoOneGrid) {
    // Two anchors propose different points, the higher one none at the top; either order gives one union
    std::vector<double> axis = {0.01, 0.1, 1.0, 10.0};
    std::vector<double> low = {0.55, 5.5}, high = {0.055, 0.55};
    auto one = joinProposals(axis, {low, high});
    auto other = joinProposals(axis, {high, low});
    EXPECT_EQ(one, other);
    EXPECT_EQ(one, (std::vector<double>{0.01, 0.055, 0.1, 0.55, 1.0, 5.5, 10.0}));
    EXPECT_EQ(joinProposals(axis, {{}, {}}), axis);
}

TEST(Figures, InternalEnergyAndCapacitanceAgainstHandValues) {
    // 0.1 pJ from the supplies over a 2 ns window, 10 fF load at 1.2 V, 1 nW of leakage after the edge:
    // internal energy 0.1 - 0.5 * 0.01 * 1.44 - 1e-9 * 2e-9 * 1e12 = 0.092798 pJ; the run's input
    // capacitance of 2.5 fF is written in pF
    nlohmann::json figures = {{"window", 2e-9},         {"delay", 1e-10},       {"transition", 2e-10},
                              {"energy", 1e-13},        {"capacitance", 2.5e-15}, {"input_edge", "rise"},
                              {"output_edge", "fall"}};
    EdgeEntry entry = edgeEntry(figures, 0.01, 1.2, 1e-9);
    EXPECT_NEAR(entry.delay, 0.1, 1e-12);
    EXPECT_NEAR(entry.transition, 0.2, 1e-12);
    EXPECT_NEAR(entry.energy, 0.092798, 1e-12);
    EXPECT_NEAR(entry.capacitance, 0.0025, 1e-12);
    EXPECT_NEAR(inputCapacitance(figures), 0.0025, 1e-12);

    // A negative, missing or garbled capacitance fails
    figures["capacitance"] = -2.5e-15;
    EXPECT_THROW(inputCapacitance(figures), MeasureError);
    figures["capacitance"] = "2.5 fF";
    EXPECT_THROW(inputCapacitance(figures), MeasureError);
    figures.erase("capacitance");
    EXPECT_THROW(inputCapacitance(figures), nlohmann::json::exception);
    figures["capacitance"] = 2.5e-15;
    figures.erase("energy");
    EXPECT_THROW(edgeEntry(figures, 0.01, 1.2, 1e-9), nlohmann::json::exception);
}

// The leakage taken out is that of the state after the edge, so a swapped edge picks the other state
TEST(Figures, LeakageOfTheStateAfterTheEdge) {
    nlohmann::json leakage = {{"leakage", {{{"when", "!A&!SLEEP"}, {"power", 22.0}}, {{"when", "A&!SLEEP"}, {"power", 14.0}},
                                           {{"when", "!A&SLEEP"}, {"power", 9.0}}}}};
    EXPECT_DOUBLE_EQ(leakageAt(leakage, {{"A", true}, {"SLEEP", false}}), 14e-9);
    EXPECT_DOUBLE_EQ(leakageAt(leakage, {{"A", false}, {"SLEEP", false}}), 22e-9);
    EXPECT_DOUBLE_EQ(leakageAt(leakage, {{"SLEEP", true}, {"A", false}}), 9e-9);
    EXPECT_THROW(leakageAt(leakage, {{"A", true}, {"SLEEP", true}}), MeasureError);
    EXPECT_THROW(leakageAt(nlohmann::json::object(), {{"A", true}}), nlohmann::json::exception);
}

TEST(Bench, SuppliesFollowThePgTypes) {
    CellBench bench = benchAt("ss_n40C_1v28");
    EXPECT_DOUBLE_EQ(bench.pgVoltage("VPWR"), 1.28);
    EXPECT_DOUBLE_EQ(bench.pgVoltage("VPB"), 1.28);
    EXPECT_DOUBLE_EQ(bench.pgVoltage("VGND"), 0);
    EXPECT_DOUBLE_EQ(bench.pgVoltage("VNB"), 0);
    EXPECT_EQ(bench.supplyLines(), "vVGND VGND 0 dc 0\nvVNB VNB 0 dc 0\nvVPB VPB 0 dc 0\nvVPWR VPWR 0 dc 0");

    // The power drawn counts every pg pin; a source's current is positive into its + node
    Waveforms waves;
    waves.vectors = {{"time", {0, 1}},         {"vvpwr#branch", {-1e-12, -2e-12}}, {"vvpb#branch", {-1e-12, 0}},
                     {"vvgnd#branch", {2e-12, 2e-12}}, {"vvnb#branch", {0, 0}}};
    Trace power = bench.supplyPower(waves);
    EXPECT_NEAR(power.value[0], 1.28 * 2e-12, 1e-24);
    EXPECT_NEAR(power.value[1], 1.28 * 2e-12, 1e-24);
}

TEST(Bench, KapwrCellDrivesBothPowerPins) {
    CellBench bench = benchAt("ss_n40C_1v28");
    bench.cell = readCellFile(root + "/cells/sky130_fd_sc_hd__lpflow_clkinvkapwr_8.toml");
    bench.corner = parseCorner("tt_125C_0v80");
    EXPECT_DOUBLE_EQ(bench.pgVoltage("KAPWR"), 0.8);
    EXPECT_DOUBLE_EQ(bench.pgVoltage("VPWR"), 0.8);
}

TEST(ShippedLiberty, NearestInSupplyThenTemperature) {
    Kit kit = Kit::open("sky130A");
    auto nearest = [&](const std::string& corner) {
        std::string path = nearestShippedLiberty(kit, parseCorner(corner));
        return path.substr(path.rfind("__") + 2);
    };
    EXPECT_EQ(nearest("ss_n40C_1v28"), "ss_n40C_1v28.lib");
    EXPECT_EQ(nearest("ss_n40C_0v90"), "ss_n40C_1v28.lib");
    EXPECT_EQ(nearest("tt_125C_0v80"), "tt_100C_1v80.lib");
    EXPECT_EQ(nearest("tt_025C_0v80"), "tt_025C_1v80.lib");
    EXPECT_EQ(nearest("ss_100C_1v50"), "ss_n40C_1v44.lib");
    EXPECT_EQ(nearest("ss_090C_1v60"), "ss_100C_1v60.lib");
    EXPECT_EQ(nearest("ss_n20C_1v60"), "ss_n40C_1v60.lib");
    EXPECT_THROW(nearest("sf_025C_1v80"), KitError);
}

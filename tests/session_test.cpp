// libngspice session tests

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "spice/session.h"

using namespace spare;

namespace {

// An inverter on level-1 models loads at once, so the session's behaviour is tested without the kit
const char* deck = R"(* session test inverter
.model nch nmos level=1 vto=0.4 kp=100u
.model pch pmos level=1 vto=-0.4 kp=50u
vdd vdd 0 dc 0.9
vin in 0 pwl(0 0 1n 0 1.1n 0.9)
mp out in vdd vdd pch w=2u l=0.15u
mn out in 0 0 nch w=1u l=0.15u
rtemp vdd sense 1k tc1=0.01
rsense sense 0 1k
cload out 0 10f
vbreak breakpoints 0 dc 0 pwl(0 0 1 0)
.end
)";

Session& session() {
    static Session* shared = [] {
        auto* created = new Session();
        created->load(deck);
        return created;
    }();
    return *shared;
}

std::vector<std::string> corner(double temperature, double supply) {
    char temp[64], dc[64], pwl[128];
    std::snprintf(temp, sizeof temp, "option temp=%g", temperature);
    std::snprintf(dc, sizeof dc, "alter @vdd[dc] = %g", supply);
    std::snprintf(pwl, sizeof pwl, "alter @vin[pwl] = [ 0 0 1e-9 0 1.1e-9 %g ]", supply);
    return {temp, dc, pwl};
}

}  // namespace

TEST(Session, ReportsTemperatureAndSupplySetBetweenRuns) {
    Session& spice = session();
    auto first = spice.run(corner(25, 0.9), {"v(vdd)", "v(sense)"}, "op", 25, {{"v(vdd)", 0.9}});
    EXPECT_DOUBLE_EQ(first.temperature, 25);

    auto hot = spice.run(corner(125, 0.7), {"v(vdd)", "v(out)", "v(sense)"}, "tran 10p 3n", 125,
                         {{"v(vdd)", 0.7}, {"@vdd[dc]", 0.7}});
    EXPECT_DOUBLE_EQ(hot.temperature, 125);
    EXPECT_NEAR(hot.vector("v(vdd)").front(), 0.7, 1e-12);
    EXPECT_NEAR(hot.vector("v(out)").front(), 0.7, 1e-4);

    // The divider's upper resistor grows by 1% a degree from the nominal 27 C
    double upper = 1000 * (1 + 0.01 * (125 - 27));
    EXPECT_NEAR(hot.vector("v(sense)").front(), 0.7 * 1000 / (1000 + upper), 1e-9);
}

TEST(Session, TemperatureMismatchFailsTheRun) {
    EXPECT_THROW(session().run(corner(125, 0.7), {"v(out)"}, "op", 25, {}), SpiceError);
}

TEST(Session, SupplyMismatchFailsTheRun) {
    EXPECT_THROW(session().run(corner(25, 0.8), {"v(vdd)"}, "op", 25, {{"v(vdd)", 0.7}}), SpiceError);
    EXPECT_THROW(session().run(corner(25, 0.8), {"v(vdd)"}, "op", 25, {{"@vdd[dc]", 0.7}}), SpiceError);
}

TEST(Session, ErrorLineFailsTheRun) {
    EXPECT_THROW(session().run({"option temp=25", "alter @vdd[dc] = nothing"}, {"v(vdd)"}, "op", 25, {}),
                 SpiceError);
    EXPECT_THROW(session().run(corner(25, 0.9), {"v(vdd)"}, "tran 10p 3n 0 1p bogus", 25, {}), SpiceError);
    EXPECT_THROW(session().run(corner(25, 0.9), {"v(nowhere)"}, "op", 25, {}), SpiceError);

    // The session still runs after a failure
    auto after = session().run(corner(25, 0.9), {"v(vdd)"}, "op", 25, {{"v(vdd)", 0.9}});
    EXPECT_DOUBLE_EQ(after.temperature, 25);
}

TEST(Session, KeepsOnlyTheSavedVectors) {
    auto waves = session().run(corner(25, 0.9), {"v(out)"}, "tran 10p 3n", 25, {});
    EXPECT_EQ(waves.vectors.size(), 2u);  // time and out
    EXPECT_THROW(waves.vector("v(in)"), SpiceError);
    Trace trace = waves.trace("v(out)");
    EXPECT_EQ(trace.time.size(), trace.value.size());
    EXPECT_NEAR(trace.value.back(), 0, 1e-3);
}

TEST(Session, MemoryStaysFlatOverOneHundredRuns) {
    Session& spice = session();

    // Each run keeps about 10000 points of three vectors, about 0.25 MB, until destroyed
    auto run = [&] { return spice.run(corner(25, 0.9), {"v(in)", "v(out)"}, "tran 0.2p 2n 0 0.2p", 25, {}); };
    size_t points = run().vector("time").size();
    ASSERT_GT(points, 8000u);
    double perRun = points * 3 * sizeof(double) / 1024.0;
    for (int i = 0; i < 10; ++i) run();
    long before = Session::residentKilobytes();
    for (int i = 0; i < 90; ++i) run();
    long growth = Session::residentKilobytes() - before;
    std::printf("resident growth over 90 runs: %ld kB, one run's vectors: %.0f kB\n", growth, perRun);
    EXPECT_LT(growth, 5 * perRun);
}

namespace {

// An alter of the breakpoint source: a vertex at 0 V at each time
std::string breakpoints(const std::vector<double>& times) {
    std::string line = "alter @vbreak[pwl] = [ 0 0";
    char vertex[64];
    for (double time : times) {
        std::snprintf(vertex, sizeof vertex, " %.9g 0", time);
        line += vertex;
    }
    return line + " ]";
}

std::vector<double> evenly(double from, double spacing, int intervals) {
    std::vector<double> times;
    for (int i = 0; i <= intervals; ++i) times.push_back(from + i * spacing);
    return times;
}

// Time points of one run with the given breakpoint line, checked to hold every breakpoint
std::vector<double> timePoints(const std::string& line, const std::vector<double>& times) {
    auto commands = corner(25, 0.9);
    commands.push_back(line);
    auto time = session().run(commands, {"v(out)"}, "tran 10p 3n 0 10p", 25, {}).vector("time");
    for (double at : times) {
        auto nearest = std::lower_bound(time.begin(), time.end(), at - 1e-18);
        EXPECT_TRUE(nearest != time.end() && std::fabs(*nearest - at) < 1e-18) << "no time point at " << at;
    }
    return time;
}

// Time points in each interval between breakpoints, its end included: least, greatest and mean
struct Spread {
    int least = 1 << 30;
    int greatest = 0;
    double mean = 0;
};

Spread pointsBetween(const std::vector<double>& time, const std::vector<double>& times) {
    Spread spread;
    for (size_t i = 0; i + 1 < times.size(); ++i) {
        int count = 0;
        for (double at : time) count += at > times[i] + 1e-18 && at < times[i + 1] + 1e-18;
        spread.least = std::min(spread.least, count);
        spread.greatest = std::max(spread.greatest, count);
        spread.mean += count / double(times.size() - 1);
    }
    return spread;
}

}  // namespace

// The breakpoint source's vertices become time points, its length changes between runs, and a reset
// leaves no trace of the breakpoints before it
TEST(Session, BreakpointSourcePutsATimePointAtEachVertex) {
    auto reset = timePoints("alter @vbreak[pwl] = [ 0 0 1 0 ]", {});
    std::printf("no breakpoints: %zu time points\n", reset.size());

    auto fine = evenly(1e-9, 1e-12, 300);
    auto first = timePoints(breakpoints(fine), fine);
    Spread spread = pointsBetween(first, fine);
    std::printf("301 breakpoints 1 ps apart: %zu time points, %d to %d (mean %.2f) an interval\n", first.size(),
                spread.least, spread.greatest, spread.mean);
    EXPECT_GE(spread.least, 2);
    EXPECT_GT(first.size(), reset.size() + 300);

    auto coarse = evenly(2e-9, 2e-12, 100);
    auto second = timePoints(breakpoints(coarse), coarse);
    spread = pointsBetween(second, coarse);
    std::printf("101 breakpoints 2 ps apart: %zu time points, %d to %d (mean %.2f) an interval\n", second.size(),
                spread.least, spread.greatest, spread.mean);
    EXPECT_GE(spread.least, 2);
    EXPECT_LT(second.size(), first.size());

    // Check that the first run's breakpoints do not carry into the second
    auto within = [](const std::vector<double>& time, double from, double to) {
        return std::count_if(time.begin(), time.end(), [&](double at) { return at >= from && at <= to; });
    };
    std::printf("between 1 and 1.3 ns: %ld time points with no breakpoints, %ld in the second run\n",
                within(reset, 1e-9, 1.3e-9), within(second, 1e-9, 1.3e-9));
    EXPECT_EQ(within(second, 1e-9, 1.3e-9), within(reset, 1e-9, 1.3e-9));

    auto after = timePoints("alter @vbreak[pwl] = [ 0 0 1 0 ]", {});
    std::printf("reset: %zu time points\n", after.size());
    EXPECT_EQ(after, reset);
}

// The cell bench refuses more than 498 vertices, the most an alter of this ngspice takes
TEST(Session, BreakpointSourceTakes498Vertices) {
    auto reset = timePoints("alter @vbreak[pwl] = [ 0 0 1 0 ]", {});
    auto most = evenly(1e-9, 1e-12, 496);
    auto taken = timePoints(breakpoints(most), most);
    std::printf("497 breakpoints and the vertex at 0: %zu time points\n", taken.size());
    EXPECT_GT(taken.size(), reset.size() + 497);

    // Report what one more vertex does: this ngspice drops the whole alter, and the previous breakpoints stay
    auto more = evenly(1e-9, 1e-12, 497);
    auto commands = corner(25, 0.9);
    commands.push_back(breakpoints(more));
    auto dropped = session().run(commands, {"v(out)"}, "tran 10p 3n 0 10p", 25, {}).vector("time");
    std::printf("498 breakpoints next: %zu time points (%zu with none)\n", dropped.size(), reset.size());
}

// libngspice cuts a command at 1024 bytes, so a longer one must still reach ngspice whole
TEST(Session, LongCommandsArriveWhole) {
    std::string line = "alter @vbreak[pwl] = [ 0 0";
    for (int i = 1; i <= 200; ++i) line += " " + std::to_string(i) + "e-12 0";
    line += " 3e-09 0.5 ]";
    std::printf("alter of %zu characters\n", line.size());
    ASSERT_GT(line.size(), 1024u);
    auto commands = corner(25, 0.9);
    commands.push_back(line);
    auto waves = session().run(commands, {"v(breakpoints)"}, "tran 10p 3n 0 10p", 25, {});
    EXPECT_NEAR(waves.vector("v(breakpoints)").back(), 0.5, 1e-9);

    // An error inside a long command still fails the run
    std::string wrong = line;
    wrong.replace(wrong.find("vbreak"), 6, "vnothing");
    commands.back() = wrong;
    try {
        session().run(commands, {"v(out)"}, "tran 10p 3n 0 10p", 25, {});
        ADD_FAILURE() << "no SpiceError";
    } catch (const SpiceError& error) {
        std::string text = error.what();
        std::printf("%s\n", text.substr(text.find("\n")).c_str());
        EXPECT_NE(text.find("vnothing"), std::string::npos);
    }
}

TEST(Session, VectorNames) {
    EXPECT_EQ(vectorName("v(OUT)"), "out");
    EXPECT_EQ(vectorName("i(vVPWR)"), "vvpwr#branch");
    EXPECT_EQ(vectorName("time"), "time");
}

TEST(Session, ErrorLines) {
    EXPECT_TRUE(isErrorLine("stderr Error: no such vector foo"));
    EXPECT_TRUE(isErrorLine("stderr tran simulation(s) aborted"));
    EXPECT_TRUE(isErrorLine("stderr Error: Timestep too small"));
    EXPECT_FALSE(isErrorLine("stderr Warning: Eta0 = -0.0286127 is negative."));
    EXPECT_FALSE(isErrorLine("stdout Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"));
}

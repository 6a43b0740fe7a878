// libngspice session tests

#include <gtest/gtest.h>

#include <cmath>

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

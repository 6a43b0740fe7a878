// Pilot edge and breakpoint tests

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <limits>

#include "characterise/arc.h"

using namespace spare;

namespace {

nlohmann::json settledPilot() {
    return {{"settled", true}, {"time", 2e-9}, {"leave", 1e-9}, {"transition", 2e-10}};
}

// The message of the MeasureError that reading the figures throws, or nothing
std::string failure(const nlohmann::json& figures) {
    try {
        pilotEdge(figures);
    } catch (const MeasureError& error) {
        std::printf("  %s\n", error.what());
        return error.what();
    }
    return "";
}

PilotEdge edgeOf(double leave, double settle, double transition) { return {leave, settle, transition}; }

// Breakpoints run from start to end, no farther apart than spacing, inside [least, greatest]
void expectSpread(const std::vector<double>& times, double start, double end, double spacing, double least,
                  double greatest) {
    ASSERT_GE(times.size(), 2u);
    EXPECT_NEAR(times.front(), start, 1e-12);
    EXPECT_NEAR(times.back(), end, 1e-12);
    double widest = 0;
    for (size_t i = 0; i < times.size(); ++i) {
        EXPECT_GE(times[i], least - 1e-12) << i;
        EXPECT_LE(times[i], greatest + 1e-12) << i;
        if (i > 0) {
            EXPECT_GT(times[i], times[i - 1]) << i;
            widest = std::max(widest, times[i] - times[i - 1]);
        }
    }
    EXPECT_LE(widest, spacing * (1 + 1e-12));

    // Check that no more breakpoints than needed are placed
    EXPECT_LE(times.size(), static_cast<size_t>(std::ceil((end - start) / spacing)) + 2);
    std::printf("  %zu breakpoints from %.4g to %.4g ns, %.4g ns apart at most (limit %.4g ns)\n", times.size(),
                times.front(), times.back(), widest, spacing);
}

// Light load: the edge leaves at 0.5 ns, settles at 1.0 ns, 0.2 ns transition; heavy load: 0.7, 3.0 and 1.0 ns
const PilotEdge light = edgeOf(0.5, 1.0, 0.2);
const PilotEdge heavy = edgeOf(0.7, 3.0, 1.0);
const double lightLoad = 0.001, heavyLoad = 0.101;

}  // namespace

TEST(PilotEdge, ReadsTheFiguresInNanoseconds) {
    PilotEdge edge = pilotEdge(settledPilot());
    EXPECT_NEAR(edge.leave, 1.0, 1e-12);
    EXPECT_NEAR(edge.settle, 2.0, 1e-12);
    EXPECT_NEAR(edge.transition, 0.2, 1e-12);

    // An edge that leaves as it settles is still an edge
    nlohmann::json sudden = settledPilot();
    sudden["leave"] = 2e-9;
    EXPECT_NEAR(pilotEdge(sudden).leave, 2.0, 1e-12);
}

TEST(PilotEdge, MissingOrGarbledFiguresFailNamingThem) {
    struct Case {
        const char* what;
        const char* figure;
        nlohmann::json value;  // null with erase set removes the figure
        bool erase;
    };
    const Case cases[] = {
        {"missing transition", "transition", nullptr, true},
        {"missing leave", "leave", nullptr, true},
        {"missing settling time", "time", nullptr, true},
        {"transition as a string", "transition", "0.2n", false},
        {"transition of an unsettled pilot", "transition", nullptr, false},
        {"transition NaN", "transition", std::numeric_limits<double>::quiet_NaN(), false},
        {"transition infinite", "transition", std::numeric_limits<double>::infinity(), false},
        {"negative transition", "transition", -2e-10, false},
        {"zero transition", "transition", 0.0, false},
        {"negative leave", "leave", -1e-12, false},
        {"leave after settle", "leave", 2.5e-9, false},
        {"settling time NaN", "time", std::numeric_limits<double>::quiet_NaN(), false},
    };
    for (const auto& item : cases) {
        std::printf("%s\n", item.what);
        nlohmann::json figures = settledPilot();
        if (item.erase) figures.erase(item.figure);
        else figures[item.figure] = item.value;
        std::string text = failure(figures);
        ASSERT_FALSE(text.empty()) << item.what;
        EXPECT_NE(text.find(std::string("figure ") + item.figure), std::string::npos) << item.what << ": " << text;
    }
    EXPECT_THROW(pilotEdge(nlohmann::json::array()), MeasureError);
}

TEST(Breakpoints, BetweenUnequalPilots) {
    // Halfway: leave 0.6 ns, settle 2.0 ns, transition 0.6 ns, so at most 12 ps apart
    std::printf("halfway in load\n");
    auto halfway = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.051, 50, 1000, 1.0).breakpoints;
    expectSpread(halfway, 0.6, 2.0, 0.012, 0.5, 3.0);
    EXPECT_EQ(halfway.size(), 118u);

    // A quarter of the way: leave 0.55 ns, settle 1.5 ns, transition 0.4 ns
    std::printf("a quarter of the way\n");
    expectSpread(edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.026, 50, 1000, 1.0).breakpoints, 0.55, 1.5,
                 0.008, 0.5, 3.0);

    // The count per transition comes from the caller
    std::printf("ten a transition\n");
    expectSpread(edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.051, 10, 1000, 1.0).breakpoints, 0.6, 2.0, 0.06,
                 0.5, 3.0);
}

TEST(Breakpoints, AtEachPilotsOwnLoad) {
    std::printf("light pilot\n");
    auto atLight = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, lightLoad, 50, 1000, 1.0).breakpoints;
    expectSpread(atLight, 0.5, 1.0, 0.004, 0.5, 3.0);
    std::printf("heavy pilot\n");
    auto atHeavy = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, heavyLoad, 50, 1000, 1.0).breakpoints;
    expectSpread(atHeavy, 0.7, 3.0, 0.02, 0.5, 3.0);

    // Pilots at one load give their union at the smaller transition
    std::printf("pilots at one load\n");
    expectSpread(edgeBreakpoints(light, 0.01, heavy, 0.01, 0.01, 50, 1000, 1.0).breakpoints, 0.5, 3.0, 0.004, 0.5,
                 3.0);

    // An edge that leaves as it settles gets one breakpoint
    std::printf("an instant edge\n");
    auto instant =
        edgeBreakpoints(edgeOf(1, 1, 0.1), lightLoad, edgeOf(1, 1, 0.1), heavyLoad, 0.05, 50, 1000, 1.0).breakpoints;
    ASSERT_EQ(instant.size(), 1u);
    EXPECT_DOUBLE_EQ(instant[0], 1.0);
}

TEST(Breakpoints, OutsideThePilotsTheStretchIsClipped) {
    // Past the heavy pilot the settling time extrapolates to 5 ns and is clipped to 3 ns; the transition
    // extrapolates to 1.8 ns
    std::printf("twice the heavy pilot's step past it\n");
    auto heavier = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.201, 50, 1000, 1.0).breakpoints;
    expectSpread(heavier, 0.9, 3.0, 0.036, 0.5, 3.0);

    // Below the light pilot the leave extrapolates to 0.48 ns and is clipped to 0.5 ns; the transition
    // extrapolates to 0.12 ns and is held at the light pilot's 0.2 ns
    std::printf("a tenth of the pilots' step under the light pilot\n");
    auto lighter = edgeBreakpoints(light, 0.011, heavy, 0.111, 0.001, 50, 1000, 1.0).breakpoints;
    expectSpread(lighter, 0.5, 0.8, 0.004, 0.5, 3.0);

    // Far past the heavy pilot the leave passes the union's end, and the stretch shrinks to it
    std::printf("far past the heavy pilot\n");
    auto far = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 100.0, 50, 1000, 1.0).breakpoints;
    ASSERT_EQ(far.size(), 1u);
    EXPECT_DOUBLE_EQ(far[0], 3.0);

    EXPECT_THROW(edgeBreakpoints(light, lightLoad, heavy, heavyLoad, std::nan(""), 50, 1000, 1.0), MeasureError);
    EXPECT_THROW(edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.05, 0, 1000, 1.0), MeasureError);
    EXPECT_THROW(edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.05, 50, 1000, 0.0), MeasureError);
}

TEST(Breakpoints, PastTheLimitTheStepLimitTakesOver) {
    // Halfway the stretch needs 118 breakpoints 12 ps apart; under a limit of 100 the run gets none and a step
    // limit of 12 ps instead
    std::printf("limit of 100\n");
    EdgeSteps limited = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.051, 50, 100, 1.0);
    EXPECT_TRUE(limited.breakpoints.empty());
    EXPECT_NEAR(limited.step, 0.012, 1e-15);

    // Just at the limit nothing changes
    EdgeSteps at = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.051, 50, 118, 1.0);
    EXPECT_EQ(at.breakpoints.size(), 118u);
    EXPECT_EQ(at.step, 1.0);
    EXPECT_EQ(at.breakpoints, edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.051, 50, 1000, 1.0).breakpoints);
    EdgeSteps past = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.051, 50, 117, 1.0);
    EXPECT_TRUE(past.breakpoints.empty());
    EXPECT_NEAR(past.step, 0.012, 1e-15);
    EXPECT_THROW(edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.051, 50, 1, 1.0), MeasureError);
}

TEST(Breakpoints, NoneWhereTheStepLimitIsAsFine) {
    // Halfway the breakpoints lie 1.4 / 117 ns apart
    double spacing = 1.4 / 117;
    std::printf("step limit just over the spacing, then just under it\n");
    EdgeSteps over = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.051, 50, 1000, spacing * 1.001);
    EXPECT_EQ(over.breakpoints.size(), 118u);
    EXPECT_EQ(over.step, spacing * 1.001);
    EdgeSteps under = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.051, 50, 1000, spacing * 0.999);
    EXPECT_TRUE(under.breakpoints.empty());
    EXPECT_EQ(under.step, spacing * 0.999);

    // Past the limit a step limit already as fine stays
    EdgeSteps fine = edgeBreakpoints(light, lightLoad, heavy, heavyLoad, 0.051, 50, 100, 0.011);
    EXPECT_TRUE(fine.breakpoints.empty());
    EXPECT_EQ(fine.step, 0.011);
}

TEST(Breakpoints, StretchEndsOneSampleStepPastTheSettlingSample) {
    // The pilots' last samples outside the band lie up to one sample step before the edge's end: the light
    // pilot's 0.1 ns step and the heavy pilot's 0.3 ns carry the ends to 1.1 and 3.3 ns, so halfway the stretch
    // runs from 0.6 to 2.2 ns and the union to 3.3 ns
    PilotEdge lightSampled = light, heavySampled = heavy;
    lightSampled.sample = 0.1;
    heavySampled.sample = 0.3;
    std::printf("halfway, sample steps of 0.1 and 0.3 ns\n");
    auto halfway = edgeBreakpoints(lightSampled, lightLoad, heavySampled, heavyLoad, 0.051, 50, 1000, 1.0).breakpoints;
    expectSpread(halfway, 0.6, 2.2, 0.012, 0.5, 3.3);
    std::printf("past the heavy pilot\n");
    auto heavier = edgeBreakpoints(lightSampled, lightLoad, heavySampled, heavyLoad, 0.201, 50, 1000, 1.0).breakpoints;
    expectSpread(heavier, 0.9, 3.3, 0.036, 0.5, 3.3);
}

// Similarity scaling between anchor supplies

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "scale/similarity.h"

namespace spare {
namespace {

constexpr double close = 1e-12;
constexpr double notNumber = std::numeric_limits<double>::quiet_NaN();
constexpr double infinite = std::numeric_limits<double>::infinity();

// Delays in ns over slews in ns and loads in pF, every entry distinct and no plane
const std::vector<double> slews = {0.1, 0.5, 1.5};
const std::vector<double> loads = {0.002, 0.01, 0.05};
const Matrix delays = {{0.05, 0.18, 0.52}, {0.08, 0.23, 0.61}, {0.30, 0.41, 0.80}};

// The message of the ScaleError a call throws, empty when it throws none
template <typename Call>
std::string scaleMessage(Call call) {
    try {
        call();
    } catch (const ScaleError& error) {
        return error.what();
    }
    return "";
}

TEST(Similarity, EntryOffTheGridInBothAxes) {
    // Slew 0.2 × 1.25 = 0.25, share 0.375 of 0.1..0.5; load 0.004, share 0.25 of 0.002..0.01.
    // Slew 0.1: 0.05 + 0.25 × 0.13 = 0.0825; slew 0.5: 0.08 + 0.25 × 0.15 = 0.1175;
    // 0.0825 + 0.375 × 0.035 = 0.095625, over 1.25 is 0.0765
    EXPECT_NEAR(similarityEntry(slews, loads, delays, 0.2, 0.004, 1.25), 0.0765, close);
}

TEST(Similarity, EntryInTheLastIntervalOfBothAxes) {
    // Slew 1.5 × 0.8 = 1.2, share 0.7 of 0.5..1.5; load 0.04, share 0.75 of 0.01..0.05.
    // Slew 0.5: 0.23 + 0.75 × 0.38 = 0.515; slew 1.5: 0.41 + 0.75 × 0.39 = 0.7025;
    // 0.515 + 0.7 × 0.1875 = 0.64625, over 0.8 is 0.8078125
    EXPECT_NEAR(similarityEntry(slews, loads, delays, 1.5, 0.04, 0.8), 0.8078125, close);
}

TEST(Similarity, EntryAtRatioOneOnTheGridIsTheTableEntry) {
    // The bilinear sum here gives 0.23000000000000004
    EXPECT_EQ(similarityEntry(slews, loads, delays, 0.5, 0.01, 1.0), 0.23);
    EXPECT_EQ(similarityEntry(slews, loads, delays, 1.5, 0.05, 1.0), 0.80);
    EXPECT_EQ(similarityEntry(slews, loads, delays, 0.1, 0.002, 1.0), 0.05);
}

TEST(Similarity, EntryOutsideTheSlewsNamesThePoint) {
    // 1.4 × 1.1 = 1.54 ns, past 1.5 ns
    std::string past = scaleMessage([] { similarityEntry(slews, loads, delays, 1.4, 0.01, 1.1); });
    EXPECT_NE(past.find("lookup at 1.54 ns (1.4 ns × 1.1) lies past the last slew, 1.5 ns"), std::string::npos)
        << past;

    // 0.12 × 0.75 = 0.09 ns, before 0.1 ns
    std::string before = scaleMessage([] { similarityEntry(slews, loads, delays, 0.12, 0.01, 0.75); });
    EXPECT_NE(before.find("lookup at 0.09 ns (0.12 ns × 0.75) lies before the first slew, 0.1 ns"),
              std::string::npos)
        << before;

    // Loads are not rescaled, and none is looked up outside its axis
    EXPECT_NO_THROW(similarityEntry(slews, loads, delays, 0.5, 0.05, 2.0));
    EXPECT_THROW(similarityEntry(slews, loads, delays, 0.5, 0.06, 1.0), ScaleError);
}

TEST(Similarity, EntryNeedsAFinitePositiveRatio) {
    EXPECT_THROW(similarityEntry(slews, loads, delays, 0.5, 0.01, 0.0), ScaleError);
    EXPECT_THROW(similarityEntry(slews, loads, delays, 0.5, 0.01, -1.25), ScaleError);
    EXPECT_THROW(similarityEntry(slews, loads, delays, 0.5, 0.01, notNumber), ScaleError);
    EXPECT_THROW(similarityEntry(slews, loads, delays, 0.5, 0.01, infinite), ScaleError);
}

// Setup in ns over related and constrained slews in ns, every entry distinct and some negative
const std::vector<double> related = {0.1, 0.5, 1.5};
const std::vector<double> constrained = {0.05, 0.3, 0.9};
const Matrix setup = {{0.12, 0.05, -0.08}, {0.20, 0.10, -0.01}, {0.35, 0.22, 0.07}};

TEST(Similarity, ConstraintRescalesBothSlews) {
    // Related 0.15 × 1.2 = 0.18, share 0.2 of 0.1..0.5; constrained 0.55 × 1.2 = 0.66, share 0.6 of 0.3..0.9.
    // Related 0.1: 0.05 + 0.6 × -0.13 = -0.028; related 0.5: 0.10 + 0.6 × -0.11 = 0.034;
    // -0.028 + 0.2 × 0.062 = -0.0156, over 1.2 is -0.013
    EXPECT_NEAR(similarityConstraint(related, constrained, setup, 0.15, 0.55, 1.2), -0.013, close);
}

TEST(Similarity, ConstraintOutsideNamesTheAxis) {
    // Related 1.4 × 1.2 = 1.68 ns, past 1.5 ns
    std::string relatedPast = scaleMessage([] { similarityConstraint(related, constrained, setup, 1.4, 0.3, 1.2); });
    EXPECT_NE(relatedPast.find("lookup at 1.68 ns (1.4 ns × 1.2) lies past the last related slew, 1.5 ns"),
              std::string::npos)
        << relatedPast;

    // Constrained 0.8 × 1.2 = 0.96 ns, past 0.9 ns
    std::string constrainedPast =
        scaleMessage([] { similarityConstraint(related, constrained, setup, 0.15, 0.8, 1.2); });
    EXPECT_NE(constrainedPast.find("lookup at 0.96 ns (0.8 ns × 1.2) lies past the last constrained slew, 0.9 ns"),
              std::string::npos)
        << constrainedPast;

    // Constrained 0.05 × 0.8 = 0.04 ns, before 0.05 ns
    std::string constrainedBefore =
        scaleMessage([] { similarityConstraint(related, constrained, setup, 0.5, 0.05, 0.8); });
    EXPECT_NE(constrainedBefore.find("before the first constrained slew, 0.05 ns"), std::string::npos)
        << constrainedBefore;
    EXPECT_THROW(similarityConstraint(related, constrained, setup, 0.5, 0.3, -1.0), ScaleError);
}

TEST(Similarity, WidthOverOneSlewAxis) {
    std::vector<double> widths = {0.30, 0.36, 0.52};

    // 0.2 × 1.25 = 0.25, share 0.375 of 0.1..0.5: 0.30 + 0.375 × 0.06 = 0.3225, over 1.25 is 0.258
    EXPECT_NEAR(similarityWidth(slews, widths, 0.2, 1.25), 0.258, close);

    // 1.0 × 1.3 = 1.3, share 0.8 of 0.5..1.5: 0.36 + 0.8 × 0.16 = 0.488, over 1.3 is 0.37538462
    EXPECT_NEAR(similarityWidth(slews, widths, 1.0, 1.3), 0.488 / 1.3, close);
    EXPECT_NEAR(similarityWidth(slews, widths, 1.0, 1.3), 0.37538462, 1e-8);
    EXPECT_THROW(similarityWidth(slews, widths, 1.4, 1.1), ScaleError);
}

TEST(Similarity, JoinInLogG) {
    // 0.4 ns at g 2, 1.6 ns at g 8. At g 4 the weight is ln 2 / ln 4 = 0.5: 1.0, where g alone would give 0.8
    EXPECT_NEAR(joinInLogG(0.4, 1.6, 2, 8, 4), 1.0, close);

    // At the anchors, their own estimates; a hair inside, close to them
    EXPECT_EQ(joinInLogG(0.4, 1.6, 2, 8, 2), 0.4);
    EXPECT_EQ(joinInLogG(0.4, 1.6, 2, 8, 8), 1.6);
    EXPECT_NEAR(joinInLogG(0.4, 1.6, 2, 8, 2 * (1 + 1e-9)), 0.4, 1e-8);
    EXPECT_NEAR(joinInLogG(0.4, 1.6, 2, 8, 8 * (1 - 1e-9)), 1.6, 1e-8);

    // Either order: at g 3 the weight is ln 1.5 / ln 4 = 0.29248125, 0.4 + 0.29248125 × 1.2 = 0.7509775
    EXPECT_NEAR(joinInLogG(0.4, 1.6, 2, 8, 3), 0.7509775, 1e-7);
    EXPECT_EQ(joinInLogG(0.4, 1.6, 2, 8, 3), joinInLogG(1.6, 0.4, 8, 2, 3));
    EXPECT_EQ(joinInLogG(1.6, 0.4, 8, 2, 2), 0.4);
}

TEST(Similarity, JoinInLogGOutsideOrUnchangedFails) {
    EXPECT_NE(scaleMessage([] { joinInLogG(0.4, 1.6, 2, 8, 2 * (1 - 1e-9)); }).find("outside the anchors"),
              std::string::npos);
    EXPECT_NE(scaleMessage([] { joinInLogG(0.4, 1.6, 2, 8, 8 * (1 + 1e-9)); }).find("outside the anchors"),
              std::string::npos);
    EXPECT_NE(scaleMessage([] { joinInLogG(0.4, 1.6, 2, 2 * (1 + 1e-10), 2); }).find("does not change"),
              std::string::npos);
    EXPECT_NO_THROW(joinInLogG(0.4, 1.6, 2, 2 * (1 + 1e-8), 2));
    EXPECT_THROW(joinInLogG(notNumber, 1.6, 2, 8, 4), ScaleError);
    EXPECT_THROW(joinInLogG(0.4, 1.6, 2, infinite, 4), ScaleError);
    EXPECT_THROW(joinInLogG(0.4, 1.6, -2, 8, 4), ScaleError);
}

TEST(Similarity, JoinInG) {
    // -0.3 ns at g 2, 0.6 ns at g 8. At g 5 the weight is 3 / 6 = 0.5: 0.15, where ln g would give 0.295
    EXPECT_NEAR(joinInG(-0.3, 0.6, 2, 8, 5), 0.15, close);

    // At g 3.5 the weight is 0.25: -0.3 + 0.25 × 0.9 = -0.075, in either order
    EXPECT_NEAR(joinInG(-0.3, 0.6, 2, 8, 3.5), -0.075, close);
    EXPECT_EQ(joinInG(-0.3, 0.6, 2, 8, 3.5), joinInG(0.6, -0.3, 8, 2, 3.5));

    // Both negative: at g 5, -0.3 + 0.5 × 0.18 = -0.21
    EXPECT_NEAR(joinInG(-0.3, -0.12, 2, 8, 5), -0.21, close);

    // At the anchors, their own estimates; a hair inside, close to them
    EXPECT_EQ(joinInG(-0.3, 0.6, 2, 8, 2), -0.3);
    EXPECT_EQ(joinInG(-0.3, 0.6, 2, 8, 8), 0.6);
    EXPECT_NEAR(joinInG(-0.3, 0.6, 2, 8, 2 * (1 + 1e-9)), -0.3, 1e-8);
    EXPECT_NEAR(joinInG(-0.3, 0.6, 2, 8, 8 * (1 - 1e-9)), 0.6, 1e-8);
}

TEST(Similarity, JoinInGOutsideOrUnchangedFails) {
    EXPECT_NE(scaleMessage([] { joinInG(-0.3, 0.6, 2, 8, 2 * (1 - 1e-9)); }).find("outside the anchors"),
              std::string::npos);
    EXPECT_NE(scaleMessage([] { joinInG(-0.3, 0.6, 8, 2, 8 * (1 + 1e-9)); }).find("outside the anchors"),
              std::string::npos);
    EXPECT_NE(scaleMessage([] { joinInG(-0.3, 0.6, 2, 2 * (1 + 1e-10), 2); }).find("does not change"),
              std::string::npos);
    EXPECT_THROW(joinInG(-0.3, 0.6, 2, 8, notNumber), ScaleError);
    EXPECT_THROW(joinInG(-0.3, -infinite, 2, 8, 4), ScaleError);
}

TEST(Similarity, PulseWidthFloor) {
    // The ramps' 0.5 ns outlasts an intrinsic 0.3 ns; an intrinsic 0.35 ns outlasts ramps of 0.2 ns
    EXPECT_EQ(pulseWidthFloor(0.5, 0.3), 0.5);
    EXPECT_EQ(pulseWidthFloor(0.2, 0.35), 0.35);
    EXPECT_THROW(pulseWidthFloor(notNumber, 0.35), ScaleError);
}

}  // namespace
}  // namespace spare

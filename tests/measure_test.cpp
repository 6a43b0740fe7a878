// Waveform measurements and table reductions

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "measure/table.h"
#include "measure/waveform.h"

namespace spare {
namespace {

constexpr double nanosecond = 1e-9;
constexpr double exact = 1e-12 * nanosecond;

Trace ramp(std::vector<double> nanoseconds, std::vector<double> volts) {
    Trace trace;
    for (double time : nanoseconds) trace.time.push_back(time * nanosecond);
    trace.value = std::move(volts);
    return trace;
}

TEST(MeasureWaveform, FallingOutputMatchesHandValues) {
    // Input rises 0 to 1.2 V over 1.0..1.3 ns, output falls 1.2 to 0 V over 1.1..1.5 ns.
    // Input 50 %: 1.0 + 0.5 * 0.3 = 1.15 ns. Output 50 %: 1.1 + 0.5 * 0.4 = 1.30 ns, delay 0.15 ns.
    // Output 80 %: 1.1 + 0.2 * 0.4 = 1.18 ns, 20 %: 1.1 + 0.8 * 0.4 = 1.42 ns, transition 0.24 ns.
    Trace input = ramp({0, 1.0, 1.3, 3.0}, {0, 0, 1.2, 1.2});
    Trace output = ramp({0, 1.1, 1.5, 3.0}, {1.2, 1.2, 0, 0});
    EdgeTiming timing = measureEdge(input, output, Edge::Rise, Edge::Fall, 1.2, Thresholds(), 0.5 * nanosecond,
                                    2.5 * nanosecond);
    EXPECT_NEAR(timing.delay, 0.15 * nanosecond, exact);
    EXPECT_NEAR(timing.transition, 0.24 * nanosecond, exact);
}

TEST(MeasureWaveform, RisingOutputMatchesHandValues) {
    // Input falls 1.2 to 0 V over 1.0..1.4 ns, output rises 0 to 1.2 V over 1.15..1.65 ns.
    // Input 50 %: 1.0 + 0.5 * 0.4 = 1.2 ns. Output 50 %: 1.15 + 0.5 * 0.5 = 1.4 ns, delay 0.2 ns.
    // Output 20 %: 1.15 + 0.2 * 0.5 = 1.25 ns, 80 %: 1.15 + 0.8 * 0.5 = 1.55 ns, transition 0.3 ns.
    Trace input = ramp({0, 1.0, 1.4, 3.0}, {1.2, 1.2, 0, 0});
    Trace output = ramp({0, 1.15, 1.65, 3.0}, {0, 0, 1.2, 1.2});
    EdgeTiming timing = measureEdge(input, output, Edge::Fall, Edge::Rise, 1.2, Thresholds(), 0.5 * nanosecond,
                                    2.5 * nanosecond);
    EXPECT_NEAR(timing.delay, 0.2 * nanosecond, exact);
    EXPECT_NEAR(timing.transition, 0.3 * nanosecond, exact);
}

TEST(MeasureWaveform, EachEdgeUsesItsOwnThresholds) {
    // Distinct thresholds per edge so a wrong pick moves the result.
    // Rising input 0..1 V over 1..2 ns crosses input_rise 0.4 at 1.4 ns.
    // Falling output 1..0 V over 2..3 ns: output_fall 0.55 at 2.45 ns, delay 1.05 ns;
    // slew_upper_fall 0.7 at 2.3 ns, slew_lower_fall 0.3 at 2.7 ns, 0.4 ns over a derate of 0.8 is 0.5 ns.
    Thresholds thresholds;
    thresholds.input_rise = 0.4;
    thresholds.input_fall = 0.6;
    thresholds.output_rise = 0.45;
    thresholds.output_fall = 0.55;
    thresholds.slew_lower_rise = 0.1;
    thresholds.slew_upper_rise = 0.9;
    thresholds.slew_lower_fall = 0.3;
    thresholds.slew_upper_fall = 0.7;
    thresholds.slew_derate = 0.8;
    Trace rising = ramp({0, 1, 2, 4}, {0, 0, 1, 1});
    Trace falling = ramp({0, 2, 3, 4}, {1, 1, 0, 0});
    EdgeTiming fall = measureEdge(rising, falling, Edge::Rise, Edge::Fall, 1.0, thresholds, 0, 4 * nanosecond);
    EXPECT_NEAR(fall.delay, 1.05 * nanosecond, exact);
    EXPECT_NEAR(fall.transition, 0.5 * nanosecond, exact);

    // Falling input crosses input_fall 0.6 at 2.4 ns. Rising output 0..1 V over 1..2 ns:
    // output_rise 0.45 at 1.45 ns, delay -0.95 ns; 0.1 at 1.1 ns, 0.9 at 1.9 ns, 0.8 ns / 0.8 = 1 ns.
    EdgeTiming rise = measureEdge(falling, rising, Edge::Fall, Edge::Rise, 1.0, thresholds, 0, 4 * nanosecond);
    EXPECT_NEAR(rise.delay, -0.95 * nanosecond, exact);
    EXPECT_NEAR(rise.transition, 1.0 * nanosecond, exact);
}

TEST(MeasureWaveform, OutputAheadOfSlowInputGivesNegativeDelay) {
    // Input 0..1.2 V over 1..3 ns crosses 0.6 V at 2.0 ns; output 1.2..0 V over 1.5..1.7 ns crosses at 1.6 ns.
    Trace input = ramp({0, 1, 3, 4}, {0, 0, 1.2, 1.2});
    Trace output = ramp({0, 1.5, 1.7, 4}, {1.2, 1.2, 0, 0});
    EdgeTiming timing =
        measureEdge(input, output, Edge::Rise, Edge::Fall, 1.2, Thresholds(), 0.5 * nanosecond, 3.5 * nanosecond);
    EXPECT_NEAR(timing.delay, -0.4 * nanosecond, exact);
}

TEST(MeasureWaveform, CrossingPastWindowEndFails) {
    // 0..1 V over 0..1 ns passes 0.25 V at 0.25 ns
    Trace trace = ramp({0, 1}, {0, 1});
    double at = crossing(trace, 0.25, Edge::Rise, 0, nanosecond);
    EXPECT_NEAR(at, 0.25 * nanosecond, exact);
    EXPECT_EQ(crossing(trace, 0.25, Edge::Rise, 0, at), at);
    EXPECT_THROW(crossing(trace, 0.25, Edge::Rise, 0, std::nextafter(at, 0.0)), MeasureError);
    EXPECT_THROW(crossing(trace, 0.25, Edge::Rise, std::nextafter(at, 1.0), nanosecond), MeasureError);
    try {
        crossing(trace, 0.25, Edge::Rise, 0, 0.2 * nanosecond);
        FAIL() << "no error";
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("rise crossing of 0.25 V in [0, 0.2] ns"), std::string::npos)
            << error.what();
    }
}

TEST(MeasureWaveform, MeasureEdgeNeedsEveryCrossingInWindow) {
    // The last crossing is the output 20 % point at 1.42 ns, as in the falling-output case
    Trace input = ramp({0, 1.0, 1.3, 3.0}, {0, 0, 1.2, 1.2});
    Trace output = ramp({0, 1.1, 1.5, 3.0}, {1.2, 1.2, 0, 0});
    double last = crossing(output, 0.2 * 1.2, Edge::Fall, 0, 3 * nanosecond);
    EXPECT_NEAR(last, 1.42 * nanosecond, exact);
    EXPECT_NO_THROW(measureEdge(input, output, Edge::Rise, Edge::Fall, 1.2, Thresholds(), 0, last));
    EXPECT_THROW(measureEdge(input, output, Edge::Rise, Edge::Fall, 1.2, Thresholds(), 0, std::nextafter(last, 0.0)),
                 MeasureError);

    // The first is the input 50 % point at 1.15 ns
    double first = crossing(input, 0.6, Edge::Rise, 0, 3 * nanosecond);
    EXPECT_THROW(measureEdge(input, output, Edge::Rise, Edge::Fall, 1.2, Thresholds(), std::nextafter(first, 1.0),
                             3 * nanosecond),
                 MeasureError);

    // The wrong output direction never crosses
    EXPECT_THROW(measureEdge(input, output, Edge::Rise, Edge::Rise, 1.2, Thresholds(), 0, 3 * nanosecond),
                 MeasureError);
}

TEST(MeasureWaveform, CrossingInterpolatesCoarseSamples) {
    // 0.6 V between 0.3 V at 1 ns and 1.1 V at 2 ns: 1 + (0.6 - 0.3) / 0.8 = 1.375 ns
    Trace rising = ramp({0, 1, 2, 3}, {0, 0.3, 1.1, 1.2});
    EXPECT_NEAR(crossing(rising, 0.6, Edge::Rise, 0, 3 * nanosecond), 1.375 * nanosecond, exact);

    // 0.5 V between 0.9 V at 1 ns and 0.1 V at 3 ns: 1 + 2 * (0.9 - 0.5) / 0.8 = 2.0 ns
    Trace falling = ramp({0, 1, 3}, {1.0, 0.9, 0.1});
    EXPECT_NEAR(crossing(falling, 0.5, Edge::Fall, 0, 3 * nanosecond), 2.0 * nanosecond, exact);
    EXPECT_THROW(crossing(falling, 0.5, Edge::Rise, 0, 3 * nanosecond), MeasureError);
}

TEST(MeasureWaveform, CrossingTakesFirstInWindow) {
    // Up through 0.5 V at 0.5 ns, down at 2.5 ns, up again at 4.5 ns
    Trace trace = ramp({0, 1, 2, 3, 4, 5}, {0, 1, 1, 0, 0, 1});
    EXPECT_NEAR(crossing(trace, 0.5, Edge::Rise, 0, 5 * nanosecond), 0.5 * nanosecond, exact);
    EXPECT_NEAR(crossing(trace, 0.5, Edge::Rise, 0.6 * nanosecond, 5 * nanosecond), 4.5 * nanosecond, exact);
    EXPECT_NEAR(crossing(trace, 0.5, Edge::Fall, 0, 5 * nanosecond), 2.5 * nanosecond, exact);
}

TEST(MeasureWaveform, GarbledTracesFail) {
    Trace empty;
    EXPECT_THROW(crossing(empty, 0.5, Edge::Rise, 0, 1), MeasureError);
    Trace unequal = ramp({0, 1, 2}, {0, 1});
    EXPECT_THROW(crossing(unequal, 0.5, Edge::Rise, 0, 2 * nanosecond), MeasureError);
    Trace repeated = ramp({0, 1, 1, 2}, {0, 0.2, 0.8, 1});
    EXPECT_THROW(crossing(repeated, 0.5, Edge::Rise, 0, 2 * nanosecond), MeasureError);
    Trace backwards = ramp({0, 2, 1}, {0, 1, 1});
    EXPECT_THROW(valueAt(backwards, 0.5 * nanosecond), MeasureError);
    Trace notNumber = ramp({0, 1, 2}, {0, std::numeric_limits<double>::quiet_NaN(), 1});
    EXPECT_THROW(crossing(notNumber, 0.5, Edge::Rise, 0, 2 * nanosecond), MeasureError);
    EXPECT_THROW(integrate(notNumber, 0, 2 * nanosecond), MeasureError);
    Trace good = ramp({0, 1}, {0, 1});
    EXPECT_THROW(crossing(good, 0.5, Edge::Rise, nanosecond, 0), MeasureError);
}

TEST(MeasureWaveform, BadThresholdsFail) {
    Trace input = ramp({0, 1.0, 1.3, 3.0}, {0, 0, 1.2, 1.2});
    Trace output = ramp({0, 1.1, 1.5, 3.0}, {1.2, 1.2, 0, 0});
    Thresholds reversed;
    reversed.slew_lower_fall = 0.8;
    reversed.slew_upper_fall = 0.2;
    EXPECT_THROW(measureEdge(input, output, Edge::Rise, Edge::Fall, 1.2, reversed, 0, 3 * nanosecond), MeasureError);
    Thresholds noDerate;
    noDerate.slew_derate = 0;
    EXPECT_THROW(measureEdge(input, output, Edge::Rise, Edge::Fall, 1.2, noDerate, 0, 3 * nanosecond), MeasureError);
    Thresholds overDerate;
    overDerate.slew_derate = std::nextafter(1.0, 2.0);
    EXPECT_THROW(measureEdge(input, output, Edge::Rise, Edge::Fall, 1.2, overDerate, 0, 3 * nanosecond),
                 MeasureError);
    Thresholds overSupply;
    overSupply.slew_upper_fall = std::nextafter(1.0, 2.0);
    EXPECT_THROW(measureEdge(input, output, Edge::Rise, Edge::Fall, 1.2, overSupply, 0, 3 * nanosecond),
                 MeasureError);
    Thresholds percent;
    percent.input_rise = 50;
    EXPECT_THROW(measureEdge(input, output, Edge::Rise, Edge::Fall, 1.2, percent, 0, 3 * nanosecond), MeasureError);
    EXPECT_THROW(measureEdge(input, output, Edge::Rise, Edge::Fall, 0, Thresholds(), 0, 3 * nanosecond), MeasureError);
}

TEST(MeasureWaveform, IntegrateTriangle) {
    // Triangle 0 -> 2 -> 0 V over 0..2 ns: 0.5 * 2 ns * 2 V = 2 V ns
    Trace triangle = ramp({0, 1, 2}, {0, 2, 0});
    EXPECT_NEAR(integrate(triangle, 0, 2 * nanosecond), 2 * nanosecond, exact);

    // 0.5..1.5 ns has ends at 1 V: two trapezoids 0.5 * (1 + 2) * 0.5 ns = 1.5 V ns
    EXPECT_NEAR(integrate(triangle, 0.5 * nanosecond, 1.5 * nanosecond), 1.5 * nanosecond, exact);

    // 0.25..0.75 ns inside one segment: 0.5 * (0.5 + 1.5) * 0.5 ns = 0.5 V ns
    EXPECT_NEAR(integrate(triangle, 0.25 * nanosecond, 0.75 * nanosecond), 0.5 * nanosecond, exact);
    EXPECT_EQ(integrate(triangle, nanosecond, nanosecond), 0.0);

    EXPECT_THROW(integrate(triangle, -0.1 * nanosecond, nanosecond), MeasureError);
    EXPECT_THROW(integrate(triangle, 0, std::nextafter(2 * nanosecond, 1.0)), MeasureError);
    EXPECT_THROW(integrate(triangle, 1.5 * nanosecond, 0.5 * nanosecond), MeasureError);
}

TEST(MeasureWaveform, ValueAtInterpolates) {
    Trace triangle = ramp({0, 1, 2}, {0, 2, 0});
    EXPECT_NEAR(valueAt(triangle, 0.25 * nanosecond), 0.5, 1e-12);
    EXPECT_EQ(valueAt(triangle, nanosecond), 2.0);
    EXPECT_EQ(valueAt(triangle, 2 * nanosecond), 0.0);
    EXPECT_THROW(valueAt(triangle, std::nextafter(2 * nanosecond, 1.0)), MeasureError);
    EXPECT_THROW(valueAt(triangle, -nanosecond), MeasureError);
}

TEST(MeasureWaveform, SettledLooksAtLastTenth) {
    // Window 0..10 ns, last tenth 9..10 ns; the dip at 5 ns lies before it
    Trace trace = ramp({0, 5, 6, 9, 9.5, 10}, {1.2, 0.2, 1.2, 1.2, 1.195, 1.2});
    EXPECT_TRUE(settled(trace, 1.2, 0.01, 0, 10 * nanosecond));
    EXPECT_FALSE(settled(trace, 1.2, 0.004, 0, 10 * nanosecond));
    EXPECT_FALSE(settled(trace, 0, 0.01, 0, 10 * nanosecond));

    // A window ending at 6 ns has its last tenth at 5.4..6 ns, still on the way back
    EXPECT_FALSE(settled(trace, 1.2, 0.01, 0, 6 * nanosecond));
    EXPECT_THROW(settled(trace, 1.2, 0.01, 0, 11 * nanosecond), MeasureError);
    EXPECT_THROW(settled(trace, 1.2, -0.01, 0, 10 * nanosecond), MeasureError);
    EXPECT_THROW(settled(trace, 1.2, 0.01, 5 * nanosecond, 5 * nanosecond), MeasureError);
}

TEST(MeasureWaveform, EdgeNames) {
    EXPECT_EQ(opposite(Edge::Rise), Edge::Fall);
    EXPECT_EQ(opposite(Edge::Fall), Edge::Rise);
    EXPECT_STREQ(edgeName(Edge::Rise), "rise");
    EXPECT_STREQ(edgeName(Edge::Fall), "fall");
}

TEST(MeasureTable, SlowestTakesEntrywiseMaximumInEitherOrder) {
    // Each state is slowest somewhere, and they tie at one entry
    Matrix first = {{1, 5, 2}, {3, 2, 7}};
    Matrix second = {{4, 2, 2}, {3.5, 1, 6}};
    Matrix expected = {{4, 5, 2}, {3.5, 2, 7}};
    EXPECT_EQ(slowest({first, second}), expected);
    EXPECT_EQ(slowest({second, first}), expected);
    EXPECT_EQ(slowest({first}), first);

    // Negative entries keep their own maximum
    Matrix negative = {{-3, -1}};
    Matrix lower = {{-4, -2}};
    EXPECT_EQ(slowest({negative, lower}), negative);
    EXPECT_EQ(slowest({lower, negative}), negative);
}

TEST(MeasureTable, SlowestRejectsEmptyAndUnequalShapes) {
    Matrix table = {{1, 2}, {3, 4}};
    EXPECT_THROW(slowest({}), MeasureError);
    EXPECT_THROW(slowest({Matrix{}}), MeasureError);
    EXPECT_THROW(slowest({Matrix{{}}}), MeasureError);
    EXPECT_THROW(slowest({table, Matrix{{1, 2}}}), MeasureError);
    EXPECT_THROW(slowest({table, Matrix{{1, 2, 3}, {4, 5, 6}}}), MeasureError);
    EXPECT_THROW(slowest({table, Matrix{{1, 2}, {3}}}), MeasureError);
    EXPECT_THROW(slowest({table, Matrix{{1, 2}, {3, std::numeric_limits<double>::quiet_NaN()}}}), MeasureError);
}

TEST(MeasureTable, GreatestInEitherOrder) {
    EXPECT_EQ(greatest({{1, 7}, {3, 2}}), 7);
    EXPECT_EQ(greatest({{7, 1}, {3, 2}}), 7);
    EXPECT_EQ(greatest({{1, 2}, {3, 7}}), 7);
    EXPECT_EQ(greatest({{-3, -1}, {-2, -5}}), -1);
    EXPECT_THROW(greatest({}), MeasureError);
    EXPECT_THROW(greatest({{}}), MeasureError);
    EXPECT_THROW(greatest({{1, std::numeric_limits<double>::infinity()}}), MeasureError);
}

// A 3x3 table whose entries all differ: t = 1 + 2 x1 + 3 x2 + 5 x1 x2 + x1^2 on the grid points
TEST(MeasureTable, BilinearOffTheGridInBothAxes) {
    std::vector<double> index1 = {0.0, 1.0, 3.0}, index2 = {0.0, 2.0, 4.0};
    Matrix table(3, std::vector<double>(3));
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j) {
            double x1 = index1[i], x2 = index2[j];
            table[i][j] = 1 + 2 * x1 + 3 * x2 + 5 * x1 * x2 + x1 * x1;
        }

    // On the grid: the entries themselves
    EXPECT_DOUBLE_EQ(bilinear(index1, index2, table, 1.0, 2.0), table[1][1]);
    EXPECT_DOUBLE_EQ(bilinear(index1, index2, table, 3.0, 4.0), table[2][2]);

    // First interval, off the grid in both axes: corners 1, 7 (x1 = 0) and 4, 20 (x1 = 1) over x2 0..2;
    // at (0.25, 0.5): low = 1 + 0.25*(7-1) = 2.5, high = 4 + 0.25*(20-4) = 8, value = 2.5 + 0.25*5.5 = 3.875
    EXPECT_NEAR(bilinear(index1, index2, table, 0.25, 0.5), 3.875, 1e-12);

    // Last interval in both axes: corners (1,2) 20, (1,4) 36, (3,2) 52, (3,4) 88; at (2.5, 3.5):
    // low = 20 + 0.75*16 = 32, high = 52 + 0.75*36 = 79, value = 32 + 0.75*47 = 67.25
    EXPECT_NEAR(bilinear(index1, index2, table, 2.5, 3.5), 67.25, 1e-12);

    // Off the grid in one axis only, last interval of the other
    EXPECT_NEAR(bilinear(index1, index2, table, 3.0, 3.0), 0.5 * (52 + 88), 1e-12);

    // Outside the grid and misfit tables fail
    EXPECT_THROW(bilinear(index1, index2, table, 3.0000001, 2.0), MeasureError);
    EXPECT_THROW(bilinear(index1, index2, table, 1.0, -1e-9), MeasureError);
    EXPECT_THROW(bilinear({0.0, 1.0}, index2, table, 0.5, 1.0), MeasureError);
    EXPECT_THROW(bilinear({0.0, 0.0, 3.0}, index2, table, 0.5, 1.0), MeasureError);
}


// An axis of last ratio 7/3 and first ratio 3, so each added index needs rounding
TEST(MeasureTable, IndicesAboveReachTheScaledEnd) {
    std::vector<double> axis = {0.01, 0.03, 0.07};

    // Reach 0.07 × 1.5 = 0.105: 0.07 × 7/3 = 0.16333333 rounds to 0.1633333
    auto one = indicesAbove(axis, 1.5, 3);
    ASSERT_EQ(one.size(), 1u);
    EXPECT_DOUBLE_EQ(one[0], 0.1633333);

    // Reach 0.21: then 0.1633333 × 7/3 = 0.38111103 rounds to 0.381111, not the unrounded 0.3811111
    auto two = indicesAbove(axis, 3.0, 3);
    ASSERT_EQ(two.size(), 2u);
    EXPECT_DOUBLE_EQ(two[0], 0.1633333);
    EXPECT_DOUBLE_EQ(two[1], 0.381111);

    // None at a ratio of 1 or under
    EXPECT_TRUE(indicesAbove(axis, 1.0, 3).empty());
    EXPECT_TRUE(indicesAbove(axis, 0.5, 3).empty());
}

TEST(MeasureTable, IndicesBelowReachTheScaledStart) {
    std::vector<double> axis = {0.01, 0.03, 0.07};

    // Reach 0.01 × 0.5 = 0.005: 0.01 / 3 rounds to 0.003333333
    auto one = indicesBelow(axis, 0.5, 3);
    ASSERT_EQ(one.size(), 1u);
    EXPECT_DOUBLE_EQ(one[0], 0.003333333);

    // Reach 0.002: then 0.003333333 / 3 = 0.001111111, returned ascending
    auto two = indicesBelow(axis, 0.2, 3);
    ASSERT_EQ(two.size(), 2u);
    EXPECT_DOUBLE_EQ(two[0], 0.001111111);
    EXPECT_DOUBLE_EQ(two[1], 0.003333333);

    // None at a ratio of 1 or over
    EXPECT_TRUE(indicesBelow(axis, 1.0, 3).empty());
    EXPECT_TRUE(indicesBelow(axis, 2.0, 3).empty());
}

TEST(MeasureTable, AddedIndicesPastTheLimitOrOnGarbledAxesFail) {
    std::vector<double> axis = {0.01, 0.03, 0.07};

    // Above: reach 0.378 fits under 0.381111 in two; reach 0.385 needs a third
    EXPECT_EQ(indicesAbove(axis, 5.4, 2).size(), 2u);
    try {
        indicesAbove(axis, 5.5, 2);
        FAIL() << "no error";
    } catch (const MeasureError& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("ratio 5.5"), std::string::npos) << message;
        EXPECT_NE(message.find("last index, 0.07"), std::string::npos) << message;
    }

    // Below: reach 0.0012 fits over 0.001111111 in two; reach 0.0011 needs a third
    EXPECT_EQ(indicesBelow(axis, 0.12, 2).size(), 2u);
    try {
        indicesBelow(axis, 0.11, 2);
        FAIL() << "no error";
    } catch (const MeasureError& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("ratio 0.11"), std::string::npos) << message;
        EXPECT_NE(message.find("first index, 0.01"), std::string::npos) << message;
    }

    // Garbled axes and ratios
    EXPECT_THROW(indicesAbove({0.05}, 2.0, 3), MeasureError);
    EXPECT_THROW(indicesBelow({0.05}, 0.5, 3), MeasureError);
    EXPECT_THROW(indicesAbove({0.01, 0.03, 0.03}, 2.0, 3), MeasureError);
    EXPECT_THROW(indicesBelow({0.07, 0.03}, 0.5, 3), MeasureError);
    EXPECT_THROW(indicesAbove(axis, 0.0, 3), MeasureError);
    EXPECT_THROW(indicesBelow(axis, std::numeric_limits<double>::quiet_NaN(), 3), MeasureError);
}

}  // namespace
}  // namespace spare

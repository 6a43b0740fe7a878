// Driver waveform and input pulses

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "measure/stimulus.h"

namespace spare {
namespace {

// normalized_driver_waveform of sky130_fd_sc_hd ss_n40C_1v28, in ns
DriverWaveform kitWaveform() {
    DriverWaveform waveform;
    waveform.slews = {0.01, 0.0281727, 0.0793701, 0.2236068, 0.6299605, 1.7747683, 2.5, 5.0};
    waveform.voltages = {0, 0.5, 1};
    waveform.times = {{0, 0.0083333333, 0.016666667}, {0, 0.023477243, 0.046954485},
                      {0, 0.06614171, 0.13228342},    {0, 0.186339, 0.372678},
                      {0, 0.5249671, 1.0499342},      {0, 1.4789736, 2.9579472},
                      {0, 2.0833333, 4.1666667},      {0, 4.1666667, 8.3333333}};
    return waveform;
}

using Points = std::vector<std::pair<double, double>>;

void expectPoints(const Points& actual, const Points& expected, double tolerance) {
    ASSERT_EQ(actual.size(), expected.size());
    for (size_t i = 0; i < actual.size(); ++i) {
        EXPECT_NEAR(actual[i].first, expected[i].first, tolerance) << "point " << i;
        EXPECT_NEAR(actual[i].second, expected[i].second, tolerance) << "point " << i;
    }
}

TEST(Stimulus, KitRowsHitExactly) {
    DriverWaveform waveform = kitWaveform();
    EXPECT_EQ(waveform.shape(0.01), (Points{{0, 0}, {0.0083333333, 0.5}, {0.016666667, 1}}));
    EXPECT_EQ(waveform.shape(0.2236068), (Points{{0, 0}, {0.186339, 0.5}, {0.372678, 1}}));
    EXPECT_EQ(waveform.shape(5.0), (Points{{0, 0}, {4.1666667, 0.5}, {8.3333333, 1}}));
    EXPECT_EQ(waveform.duration(0.01), 0.016666667);
}

TEST(Stimulus, SlewBetweenRowsInterpolates) {
    // 1.0 lies between rows 0.6299605 and 1.7747683, fraction (1.0 - 0.6299605) / (1.7747683 - 0.6299605);
    // 0.5 point 0.5249671 + fraction * (1.4789736 - 0.5249671), end 1.0499342 + fraction * (2.9579472 - 1.0499342)
    double fraction = (1.0 - 0.6299605) / (1.7747683 - 0.6299605);
    Points expected = {{0, 0},
                       {0.5249671 + fraction * (1.4789736 - 0.5249671), 0.5},
                       {1.0499342 + fraction * (2.9579472 - 1.0499342), 1}};
    expectPoints(kitWaveform().shape(1.0), expected, 1e-12);

    // The kit rows are straight ramps with the 0.5 point at slew / 1.2
    EXPECT_NEAR(kitWaveform().shape(1.0)[1].first, 1.0 / 1.2, 1e-7);
}

TEST(Stimulus, SlewPastEndsExtrapolates) {
    // 6.0 is past the last row: fraction (6.0 - 2.5) / (5.0 - 2.5) = 1.4 from rows 2.5 and 5.0;
    // 0.5 point 2.0833333 + 1.4 * (4.1666667 - 2.0833333) = 5.00000006,
    // end 4.1666667 + 1.4 * (8.3333333 - 4.1666667) = 9.99999994
    DriverWaveform waveform = kitWaveform();
    expectPoints(waveform.shape(6.0), {{0, 0}, {5.00000006, 0.5}, {9.99999994, 1}}, 1e-12);
    EXPECT_NEAR(waveform.duration(6.0), 9.99999994, 1e-12);

    // 0.005 is below the first row: fraction (0.005 - 0.01) / (0.0281727 - 0.01) from rows 0.01 and 0.0281727
    double fraction = (0.005 - 0.01) / (0.0281727 - 0.01);
    expectPoints(waveform.shape(0.005),
                 {{0, 0},
                  {0.0083333333 + fraction * (0.023477243 - 0.0083333333), 0.5},
                  {0.016666667 + fraction * (0.046954485 - 0.016666667), 1}},
                 1e-15);
}

TEST(Stimulus, RampStartsAtZero) {
    // A table whose rows start late is shifted to start at 0
    DriverWaveform waveform;
    waveform.slews = {1, 2};
    waveform.voltages = {0, 1};
    waveform.times = {{0.5, 1.5}, {1.0, 3.0}};
    EXPECT_EQ(waveform.shape(1), (Points{{0, 0}, {1.0, 1}}));
    EXPECT_EQ(waveform.duration(2), 2.0);
}

TEST(Stimulus, MalformedTablesFail) {
    auto broken = [](auto change) {
        DriverWaveform waveform = kitWaveform();
        change(waveform);
        return waveform;
    };
    std::vector<DriverWaveform> cases = {
        broken([](DriverWaveform& w) {
            w.slews.resize(1);
            w.times.resize(1);
        }),
        broken([](DriverWaveform& w) { w.times.pop_back(); }),
        broken([](DriverWaveform& w) { w.times[3].pop_back(); }),
        broken([](DriverWaveform& w) { w.slews[2] = w.slews[1]; }),
        broken([](DriverWaveform& w) { std::swap(w.slews[2], w.slews[3]); }),
        broken([](DriverWaveform& w) { w.voltages = {0.1, 0.5, 1}; }),
        broken([](DriverWaveform& w) { w.voltages = {0, 0.5, 0.9}; }),
        broken([](DriverWaveform& w) { w.voltages = {0, 1, 0.5}; }),
        broken([](DriverWaveform& w) { w.times[4] = {0, 1.1, 1.0}; }),
        broken([](DriverWaveform& w) { w.times[4][1] = std::numeric_limits<double>::quiet_NaN(); }),
    };
    for (size_t i = 0; i < cases.size(); ++i) EXPECT_THROW(cases[i].shape(0.1), MeasureError) << "case " << i;

    EXPECT_THROW(kitWaveform().shape(0), MeasureError);
    EXPECT_THROW(kitWaveform().shape(-0.1), MeasureError);

    // Rows 1 -> 1.0 and 2 -> 3.0 extrapolate to an end at 1 + (0.4 - 1) * 2 = -0.2 for slew 0.4
    DriverWaveform steep;
    steep.slews = {1, 2};
    steep.voltages = {0, 1};
    steep.times = {{0, 1.0}, {0, 3.0}};
    EXPECT_NO_THROW(steep.shape(0.6));
    EXPECT_THROW(steep.shape(0.5), MeasureError);
    EXPECT_THROW(steep.shape(0.4), MeasureError);
}

TEST(Stimulus, StraightRamp) {
    // 20..80 % in 0.3 ns is a full swing in 0.3 / 0.6 = 0.5 ns
    DriverWaveform waveform = straightRamp(0.2, 0.8);
    expectPoints(waveform.shape(0.3), {{0, 0}, {0.5, 1}}, 1e-15);
    expectPoints(waveform.shape(3.0), {{0, 0}, {5.0, 1}}, 1e-12);
    EXPECT_THROW(straightRamp(0.8, 0.2), MeasureError);
    EXPECT_THROW(straightRamp(0.5, 0.5), MeasureError);
    EXPECT_THROW(straightRamp(-0.1, 0.9), MeasureError);
    EXPECT_THROW(straightRamp(0.1, 1.1), MeasureError);
}

TEST(Stimulus, EdgeHoldsThenRamps) {
    DriverWaveform waveform = kitWaveform();
    expectPoints(edge(waveform, 0.01, 1.28, true, 1),
                 {{0, 0}, {1, 0}, {1.0083333333, 0.64}, {1.016666667, 1.28}}, 1e-12);
    expectPoints(edge(waveform, 0.01, 1.28, false, 2),
                 {{0, 1.28}, {2, 1.28}, {2.0083333333, 0.64}, {2.016666667, 0}}, 1e-12);
}

TEST(Stimulus, EdgeLimitsFail) {
    DriverWaveform waveform = kitWaveform();

    // The edge must start after the operating point at time 0
    EXPECT_THROW(edge(waveform, 0.01, 1.28, true, 0), MeasureError);
    EXPECT_NO_THROW(edge(waveform, 0.01, 1.28, true, std::nextafter(0.0, 1.0)));
    EXPECT_THROW(edge(waveform, 0.01, 1.28, true, -0.5), MeasureError);
    EXPECT_THROW(edge(waveform, 0.01, 0, true, 1), MeasureError);
    EXPECT_THROW(edge(waveform, 0, 1.28, true, 1), MeasureError);
}

TEST(Stimulus, PwlVectorFormats) {
    EXPECT_EQ(pwlVector({{0, 0}, {1e-9, 1.28}, {1.0083333333e-9, 0.64}}), "[ 0 0 1e-09 1.28 1.00833333e-09 0.64 ]");
    EXPECT_THROW(pwlVector({}), MeasureError);
    EXPECT_THROW(pwlVector({{0, 0}, {1, std::numeric_limits<double>::quiet_NaN()}}), MeasureError);
    EXPECT_THROW(pwlVector({{1, 0}, {0.5, 1}}), MeasureError);

    // Times that differ only past the ninth digit would repeat in the text
    EXPECT_THROW(pwlVector({{1e-9, 0}, {1.0000000001e-9, 1}}), MeasureError);
}

}  // namespace
}  // namespace spare

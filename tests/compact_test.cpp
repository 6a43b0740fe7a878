// Compact arc model and scaling tests
#include <cmath>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include <Eigen/Dense>
#include <gtest/gtest.h>

#include "measure/table.h"
#include "model/compact.h"

namespace spare {
namespace {

const double notANumber = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

void expectRelative(double actual, double expected, double tolerance) {
    EXPECT_NEAR(actual, expected, std::fabs(expected) * tolerance) << "expected " << expected;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string compactFailure(const std::function<void()>& action) {
    try {
        action();
    } catch (const CompactError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no CompactError thrown";
    return "";
}

DeviceParameters device125(double sigma, double vt, double is, double nOn, bool decided = true) {
    DeviceParameters device;
    device.temperature = 125;
    device.n = 1.40;
    device.sigma = sigma;
    device.vt = vt;
    device.is = is;
    device.nOn = nOn;
    device.vtWeak = 0.60;
    device.gFloor = 1e-13;
    device.decided = decided;
    return device;
}

DeviceParameters nfet() { return device125(0.053, 0.654, 1.27e-6, 1.18); }
DeviceParameters pfet() { return device125(0.061, 0.680, 0.9e-6, 1.25); }

// Corners and centre of the kit's 7x7 grid
struct GridPoint {
    double slew, load;
};
const std::vector<GridPoint> fivePoints = {
    {0.01, 0.0005}, {0.01, 0.175}, {1.5, 0.0005}, {1.5, 0.175}, {0.1233, 0.0094}};

// The five points at 0.75 and 0.85 V, values from the compact form itself
std::vector<CompactPoint> syntheticPoints(const CompactFit& truth, const std::vector<DeviceParameters>& stages,
                                          const std::function<double(double)>& extra = nullptr) {
    std::vector<CompactPoint> points;
    for (double v : {0.75, 0.85}) {
        std::vector<double> g;
        for (const auto& stage : stages) g.push_back(delayFactorNsPerPf(stage, v));
        for (const auto& grid : fivePoints) {
            CompactPoint point;
            point.slew = grid.slew;
            point.load = grid.load;
            point.g = g;
            point.value = evaluateCompact(truth, grid.slew, grid.load, g) + (extra ? extra(grid.slew) : 0);
            points.push_back(point);
        }
    }
    return points;
}

CompactFit twoStage(double b, double a1, double c, double d) {
    CompactFit fit;
    fit.b = b;
    fit.internal = {a1};
    fit.outputFixed = c;
    fit.outputLoad = d;
    return fit;
}

CompactFit oneStage(double b, double c, double d) {
    CompactFit fit;
    fit.b = b;
    fit.outputFixed = c;
    fit.outputLoad = d;
    return fit;
}

DeviceModel handModel() {
    DeviceModel model;
    model.process = "tt";
    model.flavour = "sky130_fd_pr__nfet_01v8";
    model.width = 0.42;
    model.length = 0.15;
    model.n = 1.40;
    model.windowLow = 0.70;
    model.windowHigh = 0.90;
    DeviceParameters cold = device125(0.050, 0.700, 1.0e-6, 1.30, false);
    cold.temperature = 25;
    model.temperatures = {cold, nfet()};
    return model;
}

}  // namespace

TEST(CompactDelayFactor, HandValue) {
    // 0.8 / (ln²(1 + exp((1.053 · 0.8 − 0.654) / (2 · 1.18 · U_T(125 C)))) · 1.27e-6) · 1e-3
    expectRelative(delayFactorNsPerPf(nfet(), 0.8), 107.57137863456225, 1e-9);
}

TEST(CompactFit, RecoversTwoStageCoefficients) {
    CompactFit truth = twoStage(0.11, 0.0009, 0.0007, 0.022);
    CompactFit fit = fitCompact(syntheticPoints(truth, {nfet(), pfet()}));
    expectRelative(fit.b, truth.b, 1e-9);
    ASSERT_EQ(fit.internal.size(), 1u);
    expectRelative(fit.internal[0], truth.internal[0], 1e-9);
    expectRelative(fit.outputFixed, truth.outputFixed, 1e-9);
    expectRelative(fit.outputLoad, truth.outputLoad, 1e-9);
    EXPECT_LT(fit.worstError, 1e-9);
}

TEST(CompactFit, LongChainSharesOneCoefficientOverTwoSupplies) {
    // Four stages from two supplies: one a on the sum of the first three stages' g
    DeviceParameters third = device125(0.048, 0.620, 1.9e-6, 1.21);
    DeviceParameters fourth = device125(0.066, 0.700, 0.7e-6, 1.32);
    CompactFit truth = twoStage(0.12, 0.0006, 0.0011, 0.025);
    truth.internal = {0.0006, 0.0006, 0.0006};
    CompactFit fit = fitCompact(syntheticPoints(truth, {nfet(), pfet(), third, fourth}));
    EXPECT_TRUE(fit.sharedInternal);
    ASSERT_EQ(fit.internal.size(), 3u);
    for (double a : fit.internal) expectRelative(a, 0.0006, 1e-9);
    expectRelative(fit.b, truth.b, 1e-9);
    expectRelative(fit.outputFixed, truth.outputFixed, 1e-9);
    expectRelative(fit.outputLoad, truth.outputLoad, 1e-9);

    // Unequal stage terms are taken up by the shared a and c, since two supplies cannot tell them apart
    truth.internal = {0.0002, 0.0009, 0.0004};
    fit = fitCompact(syntheticPoints(truth, {nfet(), pfet(), third, fourth}));
    EXPECT_TRUE(fit.sharedInternal);
    EXPECT_EQ(fit.internal[0], fit.internal[1]);
    EXPECT_EQ(fit.internal[1], fit.internal[2]);
    std::printf("unequal stage terms: shared a %.6g pF, worst error %.3g\n", fit.internal[0], fit.worstError);
    EXPECT_LT(fit.worstError, 1e-9);

    // Two stages from two supplies keep a coefficient each
    fit = fitCompact(syntheticPoints(twoStage(0.11, 0.0009, 0.0007, 0.022), {nfet(), pfet()}));
    EXPECT_FALSE(fit.sharedInternal);
}

TEST(CompactFit, ThreeSuppliesFixThreeStagesApart) {
    // A third supply separates every stage of a three-stage chain
    DeviceParameters third = device125(0.048, 0.620, 1.9e-6, 1.21);
    CompactFit truth = twoStage(0.10, 0.0004, 0.0009, 0.021);
    truth.internal = {0.0004, 0.0013};
    std::vector<CompactPoint> points = syntheticPoints(truth, {nfet(), pfet(), third});
    std::vector<double> g;
    for (const auto& stage : {nfet(), pfet(), third}) g.push_back(delayFactorNsPerPf(stage, 0.95));
    for (const auto& grid : fivePoints)
        points.push_back({grid.slew, grid.load, g, evaluateCompact(truth, grid.slew, grid.load, g)});
    CompactFit fit = fitCompact(points);
    EXPECT_FALSE(fit.sharedInternal);
    ASSERT_EQ(fit.internal.size(), 2u);
    expectRelative(fit.internal[0], 0.0004, 1e-6);
    expectRelative(fit.internal[1], 0.0013, 1e-6);

    // Two supplies of the same chain share one
    EXPECT_TRUE(fitCompact(syntheticPoints(truth, {nfet(), pfet(), third})).sharedInternal);
}

TEST(CompactFit, RecoversOneStageCoefficients) {
    CompactFit truth = oneStage(0.09, 0.0012, 0.03);
    CompactFit fit = fitCompact(syntheticPoints(truth, {nfet()}));
    expectRelative(fit.b, truth.b, 1e-9);
    EXPECT_TRUE(fit.internal.empty());
    expectRelative(fit.outputFixed, truth.outputFixed, 1e-9);
    expectRelative(fit.outputLoad, truth.outputLoad, 1e-9);
    EXPECT_LT(fit.worstError, 1e-9);
}

TEST(CompactFit, TrulyZeroCoefficientComesBackZero) {
    CompactFit truth = twoStage(0.11, 0.0, 0.0007, 0.022);
    CompactFit fit = fitCompact(syntheticPoints(truth, {nfet(), pfet()}));
    ASSERT_EQ(fit.internal.size(), 1u);
    EXPECT_GE(fit.internal[0], 0.0);
    EXPECT_LE(fit.internal[0], 1e-12 * truth.outputFixed);
    expectRelative(fit.b, truth.b, 1e-9);
    expectRelative(fit.outputFixed, truth.outputFixed, 1e-9);
    expectRelative(fit.outputLoad, truth.outputLoad, 1e-9);
}

TEST(CompactFit, NoCoefficientGoesNegative) {
    // Take 4 ps per ns of slew off every value, so plain least squares wants b = -0.004
    std::vector<CompactPoint> points =
        syntheticPoints(oneStage(0, 0.0012, 0.03), {nfet()}, [](double slew) { return -0.004 * slew; });

    // Show that plain least squares goes negative on these points
    Eigen::MatrixXd a(points.size(), 3);
    for (size_t i = 0; i < points.size(); ++i)
        a.row(i) << points[i].slew / points[i].value, points[i].g[0] / points[i].value,
            points[i].load * points[i].g[0] / points[i].value;
    Eigen::VectorXd plain = a.colPivHouseholderQr().solve(Eigen::VectorXd::Ones(points.size()));
    ASSERT_LT(plain(0), -1e-3);

    CompactFit fit = fitCompact(points);
    EXPECT_EQ(fit.b, 0.0);
    EXPECT_GT(fit.outputFixed, 0.0);
    EXPECT_GT(fit.outputLoad, 0.0);
    EXPECT_GT(fit.worstError, 0.0);
}

TEST(CompactFit, RefusesBadInputs) {
    std::vector<CompactPoint> good = syntheticPoints(twoStage(0.11, 0.0009, 0.0007, 0.022), {nfet(), pfet()});
    ASSERT_NO_THROW(fitCompact(good));
    auto broken = [&](const std::function<void(std::vector<CompactPoint>&)>& change) {
        std::vector<CompactPoint> points = good;
        change(points);
        return compactFailure([&] { fitCompact(points); });
    };

    EXPECT_TRUE(contains(compactFailure([] { fitCompact({}); }), "no point"));
    EXPECT_TRUE(contains(broken([](auto& p) { p[3].g.pop_back(); }), "point 4 has 1 stages"));
    EXPECT_TRUE(contains(broken([](auto& p) { for (auto& point : p) point.g.clear(); }), "no stage"));
    EXPECT_TRUE(contains(broken([](auto& p) { p[2].value = 0; }), "point 3: value"));
    EXPECT_TRUE(contains(broken([](auto& p) { p[2].value = -0.1; }), "point 3: value"));
    EXPECT_TRUE(contains(broken([](auto& p) { p[2].value = notANumber; }), "point 3: value"));
    EXPECT_TRUE(contains(broken([](auto& p) { p[5].slew = 0; }), "point 6: slew"));
    EXPECT_TRUE(contains(broken([](auto& p) { p[5].slew = infinity; }), "point 6: slew"));
    EXPECT_TRUE(contains(broken([](auto& p) { p[7].load = -0.001; }), "point 8: load"));
    EXPECT_TRUE(contains(broken([](auto& p) { p[7].load = notANumber; }), "point 8: load"));
    EXPECT_TRUE(contains(broken([](auto& p) { p[0].g[1] = 0; }), "point 1: g of stage 2"));
    EXPECT_TRUE(contains(broken([](auto& p) { p[0].g[0] = infinity; }), "point 1: g of stage 1"));
    EXPECT_TRUE(contains(broken([](auto& p) { p.resize(3); }), "3 points for 4 coefficients"));

    // One supply cannot tell the two stages apart
    EXPECT_TRUE(contains(broken([](auto& p) { p.resize(5); }), "fix only 3 of 4"));
}

TEST(CompactForm, WrongStageCountThrows) {
    CompactFit fit = twoStage(0.11, 0.0009, 0.0007, 0.022);
    EXPECT_DOUBLE_EQ(evaluateCompact(fit, 0.5, 0.01, {100, 200}), 0.11 * 0.5 + 0.0009 * 100 + (0.0007 + 0.022 * 0.01) * 200);
    EXPECT_TRUE(contains(compactFailure([&] { evaluateCompact(fit, 0.5, 0.01, {100}); }), "1 stages, the fit 2"));
    EXPECT_TRUE(contains(compactFailure([&] { compactShares(fit, 0.5, 0.01, {100, 200, 300}); }), "3 stages"));
}

TEST(CompactShares, SplitsRampCellAndLoad) {
    // ramp 0.055, cell 0.09 + 0.14 = 0.23, load 0.044, over 0.329
    CompactShares shares = compactShares(twoStage(0.11, 0.0009, 0.0007, 0.022), 0.5, 0.01, {100, 200});
    EXPECT_NEAR(shares.ramp, 0.055 / 0.329, 1e-12);
    EXPECT_NEAR(shares.cell, 0.23 / 0.329, 1e-12);
    EXPECT_NEAR(shares.load, 0.044 / 0.329, 1e-12);
    EXPECT_EQ(shares.limitingStage, 1u);
}

TEST(CompactShares, LimitingStageInBothOrders) {
    // The last stage's terms are (0.125 + 0.5 · 0.25) · 4 = 1, the first's a_1 · 4
    auto limiting = [](double a1) { return compactShares(twoStage(0.1, a1, 0.125, 0.5), 0.1, 0.25, {4, 4}).limitingStage; };
    EXPECT_EQ(limiting(0.5), 0u);
    EXPECT_EQ(limiting(0.125), 1u);
    EXPECT_EQ(limiting(0.25), 0u);
}

TEST(ScaleLogLog, HandValue) {
    // 0.40 · (0.25 / 0.40)^(ln(1.5 / 2.0) / ln(1.2 / 2.0))
    expectRelative(scaleLogLog(0.40, 0.25, 2.0, 1.2, 1.5), 0.30697681689887057, 1e-12);
}

TEST(ScaleLogLog, AnchorsReturnTheirOwnValues) {
    expectRelative(scaleLogLog(0.40, 0.25, 2.0, 1.2, 2.0), 0.40, 1e-14);
    expectRelative(scaleLogLog(0.40, 0.25, 2.0, 1.2, 1.2), 0.25, 1e-14);
}

TEST(ScaleLogLog, RefusesEqualG) {
    EXPECT_TRUE(contains(compactFailure([] { scaleLogLog(0.40, 0.25, 2.0, 2.0, 2.0); }), "does not change"));
    EXPECT_TRUE(contains(compactFailure([] { scaleLogLog(0.40, 0.25, 2.0, 2.0 * (1 + 5e-10), 2.0); }), "does not change"));
    EXPECT_NO_THROW(scaleLogLog(0.40, 0.25, 2.0, 2.0 * (1 + 2e-9), 2.0));
}

TEST(ScaleLogLog, RefusesNonPositive) {
    EXPECT_TRUE(contains(compactFailure([] { scaleLogLog(0, 0.25, 2.0, 1.2, 1.5); }), "anchor values"));
    EXPECT_TRUE(contains(compactFailure([] { scaleLogLog(0.40, notANumber, 2.0, 1.2, 1.5); }), "anchor values"));
    EXPECT_TRUE(contains(compactFailure([] { scaleLogLog(0.40, 0.25, 2.0, -1.2, 1.5); }), "must be positive"));
    EXPECT_TRUE(contains(compactFailure([] { scaleLogLog(0.40, 0.25, 2.0, 1.2, 0); }), "must be positive"));
}

TEST(ScaleLinear, HandValue) {
    // −0.06 + (0.09 + 0.06) · (1.3 − 1.0) / (2.0 − 1.0)
    expectRelative(scaleLinear(-0.06, 0.09, 1.0, 2.0, 1.3), -0.015, 1e-12);
}

TEST(ScaleLinear, AnchorsReturnTheirOwnValues) {
    expectRelative(scaleLinear(-0.06, 0.09, 1.0, 2.0, 1.0), -0.06, 1e-14);
    expectRelative(scaleLinear(-0.06, 0.09, 1.0, 2.0, 2.0), 0.09, 1e-14);
    expectRelative(scaleLinear(0.40, 0.25, 2.0, 1.2, 2.0), 0.40, 1e-14);
    expectRelative(scaleLinear(0.40, 0.25, 2.0, 1.2, 1.2), 0.25, 1e-14);
}

TEST(ScaleLinear, NegativeAndZeroValuesScale) {
    // −0.04 + 0.03 · (1.5 − 2.0) / (1.2 − 2.0), both anchors negative and G falling
    expectRelative(scaleLinear(-0.04, -0.01, 2.0, 1.2, 1.5), -0.02125, 1e-12);

    // 0.08 · 0.25 from a zero low anchor, and zero from two zero anchors
    expectRelative(scaleLinear(0, 0.08, 1.0, 2.0, 1.25), 0.02, 1e-12);
    EXPECT_EQ(scaleLinear(0, 0, 1.0, 2.0, 1.25), 0.0);

    // The value crosses zero exactly where G does its share
    EXPECT_NEAR(scaleLinear(-0.03, 0.01, 1.0, 2.0, 1.75), 0.0, 1e-15);
}

TEST(ScaleLinear, RefusesEqualG) {
    EXPECT_TRUE(contains(compactFailure([] { scaleLinear(-0.06, 0.09, 2.0, 2.0, 2.0); }), "does not change"));
    EXPECT_TRUE(contains(compactFailure([] { scaleLinear(-0.06, 0.09, 2.0, 2.0 * (1 + 5e-10), 2.0); }), "does not change"));
    EXPECT_NO_THROW(scaleLinear(-0.06, 0.09, 2.0, 2.0 * (1 + 2e-9), 2.0));
}

TEST(ScaleLinear, RefusesNonPositiveG) {
    for (double bad : {0.0, -1.2, notANumber, infinity}) {
        EXPECT_TRUE(contains(compactFailure([&] { scaleLinear(-0.06, 0.09, bad, 2.0, 1.3); }), "must be positive")) << bad;
        EXPECT_TRUE(contains(compactFailure([&] { scaleLinear(-0.06, 0.09, 1.0, bad, 1.3); }), "must be positive")) << bad;
        EXPECT_TRUE(contains(compactFailure([&] { scaleLinear(-0.06, 0.09, 1.0, 2.0, bad); }), "must be positive")) << bad;
    }
}

TEST(ScaleLinear, RefusesNonFiniteValues) {
    for (double bad : {notANumber, infinity, -infinity}) {
        EXPECT_TRUE(contains(compactFailure([&] { scaleLinear(bad, 0.09, 1.0, 2.0, 1.3); }), "must be finite")) << bad;
        EXPECT_TRUE(contains(compactFailure([&] { scaleLinear(-0.06, bad, 1.0, 2.0, 1.3); }), "must be finite")) << bad;
    }
}

TEST(ScaledDelay, RiseAndFallAgainstHand) {
    // A buffer: the rise's output stage is the pfet, the fall's the nfet
    CompactFit rise = twoStage(0.11, 0.0009, 0.0007, 0.022);
    CompactFit fall = twoStage(0.09, 0.0011, 0.0006, 0.018);
    const double slew = 0.1233, load = 0.0094;
    auto g = [&](const CompactFit& fit, bool rising, double v) {
        std::vector<double> stages = {delayFactorNsPerPf(nfet(), v), delayFactorNsPerPf(pfet(), v)};
        if (!rising) std::swap(stages[0], stages[1]);
        return Matrix{{evaluateCompact(fit, slew, load, stages)}};
    };
    Matrix riseLow = {{0.468}}, riseHigh = {{0.201}};
    Matrix fallLow = {{0.507}}, fallHigh = {{0.216}};

    Matrix riseScaled = scaleTable(riseLow, riseHigh, g(rise, true, 0.75), g(rise, true, 0.85), g(rise, true, 0.80));
    Matrix fallScaled = scaleTable(fallLow, fallHigh, g(fall, false, 0.75), g(fall, false, 0.85), g(fall, false, 0.80));
    // 0.468 · (0.201 / 0.468)^f with f = ln(G(0.80) / G(0.75)) / ln(G(0.85) / G(0.75)) = 0.555112, the rise's own G
    expectRelative(riseScaled[0][0], 0.29274675847958626, 1e-9);
    // 0.507 · (0.216 / 0.507)^f with f = 0.553796, the fall's own G
    expectRelative(fallScaled[0][0], 0.31607973906150072, 1e-9);

    // Rise anchors with the fall's G, and the fall's tables in the rise's place
    Matrix crossed = scaleTable(riseLow, riseHigh, g(fall, false, 0.75), g(fall, false, 0.85), g(fall, false, 0.80));
    EXPECT_GT(std::fabs(crossed[0][0] / 0.29274675847958626 - 1), 1e-4);
    Matrix swapped = scaleTable(fallLow, fallHigh, g(rise, true, 0.75), g(rise, true, 0.85), g(rise, true, 0.80));
    EXPECT_GT(std::fabs(swapped[0][0] / 0.29274675847958626 - 1), 0.05);
}

TEST(ScaleTable, EveryEntryOnItsOwn) {
    Matrix low = {{0.021, 0.034, 0.081}, {0.046, 0.061, 0.112}, {0.093, 0.118, 0.176}};
    Matrix high = {{0.015, 0.025, 0.060}, {0.033, 0.044, 0.083}, {0.070, 0.087, 0.131}};
    Matrix gLow = {{0.030, 0.052, 0.140}, {0.061, 0.083, 0.171}, {0.122, 0.150, 0.240}};
    Matrix gHigh = {{0.020, 0.036, 0.101}, {0.042, 0.058, 0.124}, {0.088, 0.109, 0.176}};
    Matrix gTarget = {{0.0245, 0.0433, 0.1189}, {0.0508, 0.0693, 0.1455}, {0.1036, 0.1280, 0.2057}};
    Matrix scaled = scaleTable(low, high, gLow, gHigh, gTarget);
    ASSERT_EQ(scaled.size(), 3u);
    for (size_t i = 0; i < 3; ++i) {
        ASSERT_EQ(scaled[i].size(), 3u);
        for (size_t j = 0; j < 3; ++j)
            EXPECT_EQ(scaled[i][j], scaleLogLog(low[i][j], high[i][j], gLow[i][j], gHigh[i][j], gTarget[i][j]))
                << "entry " << i << ", " << j;
    }

    // Bilinear lookups off the grid against the hand values
    std::vector<double> slews = {0.01, 0.5, 1.5}, loads = {0.0005, 0.01, 0.05};
    // First interval of both axes, from the four scaled corners 0.0177513, 0.0291736, 0.0390874, 0.0517508
    expectRelative(bilinear(slews, loads, scaled, 0.2, 0.004), 0.030410000104824225, 1e-12);
    // Last interval of both axes, from 0.0517508, 0.0963442, 0.1014218, 0.1519660
    expectRelative(bilinear(slews, loads, scaled, 1.0, 0.03), 0.10037070671634109, 1e-12);
}

TEST(ScaleTable, RefusesUnequalShapes) {
    Matrix two = {{0.02, 0.03}, {0.04, 0.05}};
    Matrix g = {{1.0, 1.1}, {1.2, 1.3}};
    Matrix gHigh = {{0.8, 0.9}, {1.0, 1.1}};
    Matrix three = {{0.8, 0.9, 1.0}, {1.0, 1.1, 1.2}};
    Matrix ragged = {{0.8, 0.9}, {1.0}};
    ASSERT_NO_THROW(scaleTable(two, two, g, gHigh, g));
    EXPECT_TRUE(contains(compactFailure([&] { scaleTable(two, two, g, three, g); }), "is 2x3, the low anchor's 2x2"));
    EXPECT_TRUE(contains(compactFailure([&] { scaleTable(two, two, g, gHigh, {{0.9, 1.0}}); }), "is 1x2"));
    EXPECT_TRUE(contains(compactFailure([&] { scaleTable(two, ragged, g, gHigh, g); }), "unequal rows"));
    EXPECT_TRUE(contains(compactFailure([&] { scaleTable({}, two, g, gHigh, g); }), "empty"));
    EXPECT_TRUE(contains(compactFailure([&] { scaleTable(two, two, g, g, g); }), "entry (1, 1)"));
}

TEST(IcRange, PastTheWindowIsOutside) {
    DeviceModel model = handModel();
    IcCheck above = checkIcRange(model, 125, 0.9001);
    EXPECT_FALSE(above.inside);
    EXPECT_GT(above.ic, above.high);
    IcCheck below = checkIcRange(model, 125, 0.6999);
    EXPECT_FALSE(below.inside);
    EXPECT_LT(below.ic, below.low);
}

TEST(IcRange, InsideTheWindowIsInside) {
    DeviceModel model = handModel();
    for (double v : {0.70, 0.7001, 0.80, 0.8999, 0.90}) EXPECT_TRUE(checkIcRange(model, 125, v).inside) << v << " V";
    // ln²(1 + exp((1.053 · V − 0.654) / (2 · 1.18 · U_T(125 C)))) at 0.70 and 0.90 V
    IcCheck check = checkIcRange(model, 125, 0.80);
    expectRelative(check.low, 1.775683358953717, 1e-9);
    expectRelative(check.high, 13.347696296483441, 1e-9);
}

TEST(IcRange, UndecidedTemperatureThrows) {
    DeviceModel model = handModel();
    EXPECT_THROW(checkIcRange(model, 25, 0.80), ModelError);
    EXPECT_THROW(checkIcRange(model, 100, 0.80), ModelError);
}

}  // namespace spare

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

// Device check tests

#include <cmath>
#include <cstdio>

#include <gtest/gtest.h>

#include "devices/checks.h"

using namespace spare;

namespace {

const Bound fitBound{0.10, 0};
const Bound leakageBound{0.10, 1e-12};

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// One fit at one temperature with the figures the checks read
TemperatureFit fitAt(double temperature, double ekvError, bool decided, double weakError) {
    TemperatureFit fit;
    fit.temperature = temperature;
    fit.ekv.worstError = ekvError;
    fit.ekv.decided = decided;
    fit.ekv.windowLow = 0.70;
    fit.ekv.windowHigh = 0.90;
    fit.ekv.icHigh = decided ? 3.2 : 0.36;
    fit.weak.worstError = weakError;
    fit.weak.windowLow = 0.20;
    fit.weak.windowHigh = 0.35;
    return fit;
}

DeviceExtraction extraction(const std::string& flavour, double width, const std::vector<TemperatureFit>& fits) {
    DeviceExtraction result;
    result.model.process = "tt";
    result.model.flavour = flavour;
    result.model.width = width;
    result.model.length = 0.15;
    result.model.n = 1.3;
    result.fits = fits;
    return result;
}

const Finding& byKey(const std::vector<Finding>& findings, const std::string& key) {
    for (const auto& finding : findings)
        if (finding.key == key) return finding;
    throw std::runtime_error("no finding " + key);
}

// Parameters of a made-up nfet at 25 and 125 C
DeviceModel leakyModel() {
    DeviceModel model;
    model.process = "tt";
    model.flavour = "sky130_fd_pr__nfet_01v8";
    model.width = 0.42;
    model.length = 0.15;
    model.n = 1.3;
    DeviceParameters cold;
    cold.temperature = 25;
    cold.n = 1.3;
    cold.sigma = 0.04;
    cold.vt = 0.45;
    cold.is = 2e-7;
    cold.nOn = 1.4;
    cold.vtWeak = 0.50;
    cold.gFloor = 1e-14;
    DeviceParameters hot = cold;
    hot.temperature = 125;
    hot.sigma = 0.05;
    hot.vt = 0.40;
    hot.is = 3e-7;
    hot.vtWeak = 0.43;
    hot.gFloor = 5e-13;
    model.temperatures = {cold, hot};
    return model;
}

// Work out equation (6) plus the floor from the constants
double handLeakage(const DeviceParameters& p, double vds) {
    double kelvin = p.temperature + 273.15;
    double ut = 1.380649e-23 * kelvin / 1.602176634e-19;
    return p.is * std::exp((p.sigma * vds - p.vtWeak) / (p.n * ut)) + p.gFloor * vds;
}

}  // namespace

TEST(DeviceChecks, TemperatureTags) {
    EXPECT_EQ(temperatureTag(-40), "n40C");
    EXPECT_EQ(temperatureTag(25), "025C");
    EXPECT_EQ(temperatureTag(125), "125C");
}

TEST(DeviceChecks, EkvFitAtTheBound) {
    auto findings = deviceFitFindings(
        extraction("sky130_fd_pr__nfet_01v8", 0.42, {fitAt(25, 0.0999, true, 0.01), fitAt(125, 0.1001, true, 0.01)}),
        fitBound);
    ASSERT_EQ(findings.size(), 4u);
    const Finding& under = byKey(findings, "device:ekv:tt/nfet_01v8_0p42/025C");
    const Finding& over = byKey(findings, "device:ekv:tt/nfet_01v8_0p42/125C");
    std::printf("%s\n%s\n", under.text.c_str(), over.text.c_str());
    EXPECT_TRUE(under.holds) << under.text;
    EXPECT_FALSE(over.holds) << over.text;
    EXPECT_DOUBLE_EQ(over.error, 0.1001);
    EXPECT_TRUE(contains(over.text, "misses")) << over.text;
}

TEST(DeviceChecks, UndecidedEkvFitMisses) {
    auto findings = deviceFitFindings(
        extraction("sky130_fd_pr__pfet_01v8_hvt", 1.0, {fitAt(25, 0.01, false, 0.01)}), fitBound);
    const Finding& ekv = byKey(findings, "device:ekv:tt/pfet_01v8_hvt_1p00/025C");
    std::printf("%s\n", ekv.text.c_str());
    EXPECT_FALSE(ekv.holds) << ekv.text;
    EXPECT_TRUE(contains(ekv.text, "undecided")) << ekv.text;
    EXPECT_TRUE(byKey(findings, "device:weak:tt/pfet_01v8_hvt_1p00/025C").holds);
}

TEST(DeviceChecks, WeakInversionLawAtTheBound) {
    auto findings = deviceFitFindings(
        extraction("sky130_fd_pr__nfet_01v8", 0.42, {fitAt(-40, 0.01, true, 0.0999), fitAt(25, 0.01, true, 0.1001)}),
        fitBound);
    const Finding& under = byKey(findings, "device:weak:tt/nfet_01v8_0p42/n40C");
    const Finding& over = byKey(findings, "device:weak:tt/nfet_01v8_0p42/025C");
    std::printf("%s\n%s\n", under.text.c_str(), over.text.c_str());
    EXPECT_TRUE(under.holds) << under.text;
    EXPECT_FALSE(over.holds) << over.text;
    EXPECT_TRUE(byKey(findings, "device:ekv:tt/nfet_01v8_0p42/n40C").holds);
    EXPECT_TRUE(byKey(findings, "device:ekv:tt/nfet_01v8_0p42/025C").holds);
}

TEST(DeviceChecks, LeakageRelativeTermAtTheBound) {
    DeviceModel model = leakyModel();
    double modelled = handLeakage(model.temperatures[1], 0.8);
    std::printf("hand leakage at 125 C, V_DS 0.8 V: %.6g pA\n", modelled * 1e12);
    ASSERT_GT(0.1 * modelled / 1.1, 1e-12) << "the relative term must decide here";

    // Place the direct run at the model over (1 +- error), because the direct run is the reference
    std::vector<LeakagePoint> points = {{125, 0.8, modelled / 1.0999},
                                        {125, 0.8, modelled / 1.1001},
                                        {125, 0.8, modelled / 0.9001},
                                        {125, 0.8, modelled / 0.8999}};
    auto findings = leakageFindings(model, points, leakageBound);
    ASSERT_EQ(findings.size(), 4u);
    for (const auto& finding : findings) std::printf("%s\n", finding.text.c_str());
    EXPECT_TRUE(findings[0].holds);
    EXPECT_FALSE(findings[1].holds);
    EXPECT_TRUE(findings[2].holds);
    EXPECT_FALSE(findings[3].holds);
    EXPECT_EQ(findings[0].key, "leakage:law:tt/nfet_01v8_0p42/125C/0.80V");
    EXPECT_NEAR(findings[1].error, 0.1001, 1e-9);
    EXPECT_NEAR(findings[1].difference, modelled - modelled / 1.1001, 1e-9 * modelled);
}

TEST(DeviceChecks, LeakageAbsoluteTermAtTheBound) {
    DeviceModel model = leakyModel();
    double modelled = handLeakage(model.temperatures[0], 0.7);
    std::printf("hand leakage at 25 C, V_DS 0.7 V: %.6g pA\n", modelled * 1e12);
    ASSERT_LT(modelled, 1e-12) << "the case must be under 1 pA";

    std::vector<LeakagePoint> points = {{25, 0.7, modelled + 0.99e-12}, {25, 0.7, modelled + 1.01e-12}};
    auto findings = leakageFindings(model, points, leakageBound);
    ASSERT_EQ(findings.size(), 2u);
    for (const auto& finding : findings) std::printf("%s\n", finding.text.c_str());
    EXPECT_TRUE(findings[0].holds);
    EXPECT_FALSE(findings[1].holds);
    EXPECT_EQ(findings[1].key, "leakage:law:tt/nfet_01v8_0p42/025C/0.70V");
    EXPECT_NEAR(findings[1].difference, 1.01e-12, 1e-18);
}

TEST(DeviceChecks, LeakageAtAnUnextractedTemperatureThrows) {
    DeviceModel model = leakyModel();
    std::vector<LeakagePoint> points = {{25, 0.8, 1e-13}, {85, 0.8, 1e-11}};
    try {
        leakageFindings(model, points, leakageBound);
        ADD_FAILURE() << "no FitError thrown";
    } catch (const FitError& error) {
        std::printf("%s\n", error.what());
        EXPECT_TRUE(contains(error.what(), "85")) << error.what();
        EXPECT_TRUE(contains(error.what(), "nfet_01v8_0p42")) << error.what();
    }
}

TEST(DeviceChecks, JudgeListsOnlyDeviceFitMisses) {
    Finding fitMiss{"device:ekv:tt/pfet_01v8_hvt_1p00/025C", "pfet EKV fit undecided", 0.02, 0, false};
    Finding fitHeld{"device:weak:tt/pfet_01v8_hvt_1p00/025C", "pfet weak-inversion law holds", 0.03, 0, true};
    Finding leakMiss{"leakage:law:tt/nfet_01v8_0p42/125C/0.80V", "nfet leakage law misses", 0.2, 5e-12, false};

    // List a device fit miss that a row names
    Verdict listed = judge({fitMiss, fitHeld}, {{fitMiss.key, "window in weak inversion", 3}});
    EXPECT_TRUE(listed.failures.empty());
    ASSERT_EQ(listed.listed.size(), 1u);
    EXPECT_EQ(listed.listed[0], fitMiss.text);

    // Fail it without its row
    Verdict unlisted = judge({fitMiss, fitHeld}, {});
    EXPECT_TRUE(unlisted.listed.empty());
    ASSERT_EQ(unlisted.failures.size(), 1u);
    EXPECT_EQ(unlisted.failures[0], fitMiss.text);

    // Fail a leakage miss whatever the list says
    Verdict leakage = judge({leakMiss}, {{leakMiss.key, "a reason", 4}});
    EXPECT_TRUE(leakage.listed.empty());
    ASSERT_EQ(leakage.failures.size(), 1u);
    EXPECT_EQ(leakage.failures[0], leakMiss.text);

    // Fail a device row over a figure that holds or over none
    Verdict stale = judge({fitHeld}, {{fitHeld.key, "old reason", 7}, {"device:ekv:tt/nfet_01v8_0p42/n40C", "gone", 8}});
    EXPECT_TRUE(stale.listed.empty());
    ASSERT_EQ(stale.failures.size(), 2u);
    for (const auto& text : stale.failures) std::printf("%s\n", text.c_str());
    EXPECT_TRUE(contains(stale.failures[0] + stale.failures[1], fitHeld.key));
    EXPECT_TRUE(contains(stale.failures[0] + stale.failures[1], "(line 7)"));
    EXPECT_TRUE(contains(stale.failures[0] + stale.failures[1], "device:ekv:tt/nfet_01v8_0p42/n40C"));
    EXPECT_TRUE(contains(stale.failures[0] + stale.failures[1], "(line 8)"));
}

TEST(DeviceChecks, WorstByTemperaturePicksTheGreater) {
    DeviceExtraction small = extraction("sky130_fd_pr__nfet_01v8", 0.42, {fitAt(25, 0.03, true, 0.05)});
    DeviceExtraction large = extraction("sky130_fd_pr__pfet_01v8_hvt", 1.0, {fitAt(25, 0.07, true, 0.02)});
    Finding leakA{"leakage:law:tt/nfet_01v8_0p42/025C/0.70V", "", 0.08, 0.5e-12, true};
    Finding leakB{"leakage:law:tt/pfet_01v8_hvt_1p00/025C/0.70V", "", 0.03, 2e-12, true};
    Finding elsewhere{"leakage:law:tt/pfet_01v8_hvt_1p00/125C/0.70V", "", 0.5, 50e-12, true};
    Finding device{"device:ekv:tt/pfet_01v8_hvt_1p00/025C", "", 0.9, 0, true};

    for (int order = 0; order < 2; ++order) {
        std::vector<DeviceExtraction> extractions = order == 0 ? std::vector<DeviceExtraction>{small, large}
                                                               : std::vector<DeviceExtraction>{large, small};
        std::vector<Finding> findings = order == 0 ? std::vector<Finding>{leakA, leakB, elsewhere, device}
                                                   : std::vector<Finding>{device, elsewhere, leakB, leakA};
        auto worst = worstByTemperature(extractions, findings, {25});
        ASSERT_EQ(worst.size(), 1u);
        std::printf("order %d: EKV %.3f, weak %.3f, leakage %.3f, %.3g pA\n", order, worst[0].ekv, worst[0].weak,
                    worst[0].leakage, worst[0].leakagePa);
        EXPECT_DOUBLE_EQ(worst[0].temperature, 25);
        EXPECT_DOUBLE_EQ(worst[0].ekv, 0.07);
        EXPECT_DOUBLE_EQ(worst[0].weak, 0.05);
        EXPECT_DOUBLE_EQ(worst[0].leakage, 0.08);
        EXPECT_NEAR(worst[0].leakagePa, 2.0, 1e-12);
        EXPECT_EQ(worst[0].undecided, 0);
    }
}

TEST(DeviceChecks, WorstByTemperatureCountsUndecidedFits) {
    DeviceExtraction decided =
        extraction("sky130_fd_pr__nfet_01v8", 0.42, {fitAt(25, 0.04, true, 0.02), fitAt(125, 0.06, true, 0.03)});
    DeviceExtraction undecided =
        extraction("sky130_fd_pr__pfet_01v8_hvt", 1.0, {fitAt(25, 0.5, false, 0.01), fitAt(125, 0.02, true, 0.01)});
    for (int order = 0; order < 2; ++order) {
        std::vector<DeviceExtraction> extractions = order == 0 ? std::vector<DeviceExtraction>{decided, undecided}
                                                               : std::vector<DeviceExtraction>{undecided, decided};
        auto worst = worstByTemperature(extractions, {}, {25, 125});
        ASSERT_EQ(worst.size(), 2u);
        EXPECT_DOUBLE_EQ(worst[0].ekv, 0.04);
        EXPECT_EQ(worst[0].undecided, 1);
        EXPECT_DOUBLE_EQ(worst[0].weak, 0.02);
        EXPECT_DOUBLE_EQ(worst[1].ekv, 0.06);
        EXPECT_EQ(worst[1].undecided, 0);
        EXPECT_DOUBLE_EQ(worst[1].weak, 0.03);
    }
}

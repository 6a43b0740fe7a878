// Device fit tests
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>

#include <gtest/gtest.h>
#include <unistd.h>

#include "devices/fit.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

void writeFile(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    ASSERT_TRUE(out.good()) << path;
}

std::string fitErrorOf(const std::function<void()>& action) {
    try {
        action();
    } catch (const FitError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no FitError thrown";
    return "";
}

std::vector<double> grid(double from, double to, double step) {
    std::vector<double> values;
    long count = std::lround((to - from) / step);
    for (long i = 0; i <= count; ++i) values.push_back(from + i * step);
    return values;
}

Sweep sweepOf(double vds, const std::vector<double>& vgs, const std::function<double(double)>& current) {
    Sweep sweep;
    sweep.vds = vds;
    sweep.vgs = vgs;
    for (double v : vgs) sweep.current.push_back(current(v));
    return sweep;
}

DeviceParameters ekvDevice() {
    DeviceParameters p;
    p.temperature = 125;
    p.n = 1.4;
    p.sigma = 0.05;
    p.vt = 0.65;
    p.nOn = 1.3;
    p.is = 1.2e-6;
    return p;
}

// A steep weak-inversion law below 0.40 V and a shallower EKV law above, both shifted by σ·V_DS
DeviceParameters twoRegionDevice(double temperature, double sigma, double vt, double nOn, double is) {
    DeviceParameters p;
    p.temperature = temperature;
    p.n = 1.35;
    p.sigma = sigma;
    p.vt = vt;
    p.nOn = nOn;
    p.is = is;
    double crossing = 0.40, vds = 1.0;
    p.vtWeak = crossing + drainShift(p, vds) -
               p.n * thermalVoltage(temperature) * std::log(ekvCurrent(p, crossing, vds) / p.is);
    return p;
}

double twoRegionCurrent(const DeviceParameters& p, double vgs, double vds) {
    return std::min(weakInversionCurrent(p, vgs, vds), ekvCurrent(p, vgs, vds));
}

TemperatureSweeps twoRegionSweeps(const DeviceParameters& p) {
    TemperatureSweeps entry;
    entry.temperature = p.temperature;
    std::vector<double> vgs = grid(0, 1.0, 0.005);
    entry.low = sweepOf(0.6, vgs, [&](double v) { return twoRegionCurrent(p, v, 0.6); });
    entry.high = sweepOf(1.0, vgs, [&](double v) { return twoRegionCurrent(p, v, 1.0); });
    return entry;
}

std::vector<DeviceParameters> threeTemperatures() {
    return {twoRegionDevice(-40, 0.03, 0.60, 1.9, 1.0e-6), twoRegionDevice(25, 0.04, 0.55, 1.7, 1.2e-6),
            twoRegionDevice(125, 0.05, 0.48, 1.5, 1.5e-6)};
}

// Two periods of a rise and fall in ln I with one steepest point each, scaled apart. V_GS stays
// within one binade (1 to 2 V) and the span holds three points, so equal scales give bit-identical
// slopes at both steepest points.
Sweep twinPeaks(double firstScale, double secondScale) {
    const double step = 1.0 / 64;
    const std::vector<double> rise = {0, 1, 3, 8, 11, 12, 6, 0};
    Sweep sweep;
    sweep.vds = 1.0;
    for (int k = 0; k <= 16; ++k) {
        double scale = k < 8 ? firstScale : secondScale;
        sweep.vgs.push_back(1 + k * step);
        sweep.current.push_back(std::exp(-20 + 0.05 * scale * rise[k % 8]));
    }
    return sweep;
}

FitSettings twinSettings() {
    FitSettings settings;
    settings.slopeSpan = 2.0 / 64;
    return settings;
}

}  // namespace

TEST(DeviceFit, EkvRecoversKnownParameters) {
    DeviceParameters truth = ekvDevice();
    Sweep sweep = sweepOf(1.0, grid(0, 1.0, 0.005), [&](double v) { return ekvCurrent(truth, v, 1.0); });
    EkvFit fit = fitEkv(sweep, truth.sigma, truth.temperature, truth.n, 0.70, 0.90, FitSettings());

    EXPECT_NEAR(fit.vt, truth.vt, 1e-4 * truth.vt);
    EXPECT_NEAR(fit.nOn, truth.nOn, 1e-4 * truth.nOn);
    EXPECT_NEAR(fit.is, truth.is, 1e-4 * truth.is);
    EXPECT_EQ(fit.points, 41);
    EXPECT_LT(fit.worstError, 1e-6);
    EXPECT_NEAR(fit.icLow, inversionCoefficient(truth, 0.70), 1e-4 * fit.icLow);
    EXPECT_NEAR(fit.icHigh, inversionCoefficient(truth, 0.90), 1e-4 * fit.icHigh);
    EXPECT_TRUE(fit.decided);
}

TEST(DeviceFit, EkvIgnoresPointsJustOutsideWindow) {
    // Ripple the curve so that any stray point would move the fit
    DeviceParameters truth = ekvDevice();
    Sweep clean = sweepOf(1.0, grid(0, 1.0, 0.005), [&](double v) {
        return ekvCurrent(truth, v, 1.0) * (1 + 0.01 * std::sin(400 * v));
    });

    // Insert one wild point just before the start and one just past the end
    Sweep wild = clean;
    for (auto [vgs, factor] : {std::pair{0.70 - 1e-6, 0.2}, std::pair{0.90 + 1e-6, 5.0}}) {
        size_t at = std::upper_bound(wild.vgs.begin(), wild.vgs.end(), vgs) - wild.vgs.begin();
        wild.vgs.insert(wild.vgs.begin() + at, vgs);
        wild.current.insert(wild.current.begin() + at, ekvCurrent(truth, vgs, 1.0) * factor);
    }

    EkvFit a = fitEkv(clean, truth.sigma, truth.temperature, truth.n, 0.70, 0.90, FitSettings());
    EkvFit b = fitEkv(wild, truth.sigma, truth.temperature, truth.n, 0.70, 0.90, FitSettings());
    EXPECT_EQ(a.points, 41);
    EXPECT_EQ(b.points, 41);
    EXPECT_EQ(a.vt, b.vt);
    EXPECT_EQ(a.nOn, b.nOn);
    EXPECT_EQ(a.is, b.is);
    EXPECT_EQ(a.worstError, b.worstError);
    EXPECT_EQ(a.worstVgs, b.worstVgs);
    EXPECT_GT(a.worstError, 0.005);
}

TEST(DeviceFit, EkvNeedsMinimumPoints) {
    DeviceParameters truth = ekvDevice();
    Sweep sweep = sweepOf(1.0, grid(0, 1.0, 0.005), [&](double v) { return ekvCurrent(truth, v, 1.0); });

    // Expect seven points to fail and eight to pass
    std::string message = fitErrorOf([&] { fitEkv(sweep, 0.05, 125, 1.4, 0.70, 0.73, FitSettings()); });
    EXPECT_NE(message.find("7 points"), std::string::npos) << message;
    EkvFit fit = fitEkv(sweep, 0.05, 125, 1.4, 0.70, 0.735, FitSettings());
    EXPECT_EQ(fit.points, 8);
}

TEST(DeviceFit, EkvWindowBelowIcOneIsUndecided) {
    DeviceParameters truth = ekvDevice();
    Sweep sweep = sweepOf(1.0, grid(0, 1.0, 0.005), [&](double v) { return ekvCurrent(truth, v, 1.0); });
    FitSettings settings;

    // Set the bound just above and just below the window's top IC
    double top = inversionCoefficient(truth, 0.90);
    settings.decidedIc = top * 1.001;
    EXPECT_FALSE(fitEkv(sweep, 0.05, 125, 1.4, 0.70, 0.90, settings).decided);
    settings.decidedIc = top * 0.999;
    EXPECT_TRUE(fitEkv(sweep, 0.05, 125, 1.4, 0.70, 0.90, settings).decided);
}

TEST(DeviceFit, EkvInWeakInversionStaysUndecidedWhenNoStartSettles) {
    // A pure exponential over the window: V_T and I_s slide together, and two steps settle nothing
    Sweep sweep = sweepOf(1.0, grid(0, 1.0, 0.005), [](double v) { return 1e-9 * std::exp(v / 0.05); });
    FitSettings settings;
    settings.iterations = 2;
    EkvFit fit = fitEkv(sweep, 0.03, 25, 1.35, 0.70, 0.90, settings);
    EXPECT_FALSE(fit.decided);
    EXPECT_LT(fit.icHigh, 1.0);
}

TEST(DeviceFit, EkvThatCannotSettleAboveIcOneFails) {
    // The same limit on a curve well into moderate inversion is no undecided fit but a failure
    DeviceParameters truth = ekvDevice();
    Sweep sweep = sweepOf(1.0, grid(0, 1.0, 0.005), [&](double v) { return ekvCurrent(truth, v, 1.0); });
    FitSettings settings;
    settings.iterations = 1;
    std::string message = fitErrorOf([&] { fitEkv(sweep, 0.05, 125, 1.4, 0.70, 0.90, settings); });
    EXPECT_NE(message.find("undecided"), std::string::npos) << message;
}

TEST(DeviceFit, ExtractRecoversSlopeAndDibl) {
    std::vector<DeviceParameters> truths = threeTemperatures();
    std::vector<TemperatureSweeps> sweeps;
    for (auto it = truths.rbegin(); it != truths.rend(); ++it) sweeps.push_back(twoRegionSweeps(*it));

    DeviceExtraction extraction =
        extractDevice("tt", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, sweeps, 0.70, 0.90, FitSettings());
    const DeviceModel& model = extraction.model;
    EXPECT_EQ(model.name(), "nfet_01v8_0p42");
    EXPECT_NEAR(model.n, 1.35, 1e-6);
    EXPECT_EQ(model.windowLow, 0.70);
    EXPECT_EQ(model.windowHigh, 0.90);
    ASSERT_EQ(model.temperatures.size(), 3u);
    ASSERT_EQ(extraction.fits.size(), 3u);

    for (size_t t = 0; t < 3; ++t) {
        const DeviceParameters& truth = truths[t];
        const DeviceParameters& fitted = model.temperatures[t];
        SCOPED_TRACE(std::to_string(truth.temperature) + " C");
        EXPECT_EQ(fitted.temperature, truth.temperature);
        EXPECT_NEAR(extraction.fits[t].steepestN, 1.35, 1e-6);
        EXPECT_NEAR(fitted.sigma, truth.sigma, 1e-6);
        EXPECT_NEAR(fitted.vt, truth.vt, 1e-4 * truth.vt);
        EXPECT_NEAR(fitted.nOn, truth.nOn, 1e-4 * truth.nOn);
        EXPECT_NEAR(fitted.is, truth.is, 1e-4 * truth.is);
        EXPECT_NEAR(fitted.vtWeak, truth.vtWeak, 1e-5);
        EXPECT_NEAR(fitted.gFloor, 0, 1e-20);
        EXPECT_TRUE(fitted.decided);

        // Check that the weak window stays below the crossing at 0.40 V
        const WeakFit& weak = extraction.fits[t].weak;
        EXPECT_EQ(weak.windowLow, 0);
        EXPECT_GT(weak.windowHigh, 0.30);
        EXPECT_LT(weak.windowHigh, 0.40);
        EXPECT_LT(weak.worstError, 1e-6);
    }
}

TEST(DeviceFit, ExtractNamesFailingTemperature) {
    std::vector<TemperatureSweeps> sweeps;
    for (const auto& truth : threeTemperatures()) sweeps.push_back(twoRegionSweeps(truth));

    // Cut the 25 C high sweep below the EKV window
    Sweep& high = sweeps[1].high;
    high.vgs.resize(145);
    high.current.resize(145);
    std::string message = fitErrorOf(
        [&] { extractDevice("tt", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, sweeps, 0.70, 0.90, FitSettings()); });
    EXPECT_NE(message.find("tt nfet_01v8_0p42 at 25 C"), std::string::npos) << message;
}

TEST(DeviceFit, WeakWindowFollowsSweepOwnSteepest) {
    DeviceParameters truth = threeTemperatures()[1];
    TemperatureSweeps entry = twoRegionSweeps(truth);
    WeakFit fit = fitWeakInversion(entry.low, entry.high, truth, FitSettings());

    // Hold a larger n: the window must not widen with it
    DeviceParameters wider = truth;
    wider.n = 1.6;
    WeakFit other = fitWeakInversion(entry.low, entry.high, wider, FitSettings());
    EXPECT_EQ(other.windowLow, fit.windowLow);
    EXPECT_EQ(other.windowHigh, fit.windowHigh);
    EXPECT_NEAR(fit.vtWeak, truth.vtWeak, 1e-9);
    EXPECT_GT(other.worstError, 0.1);
}

TEST(DeviceFit, DiblRecoversSigma) {
    DeviceParameters p = threeTemperatures()[2];
    std::vector<double> vgs = grid(0, 0.35, 0.005);
    Sweep low = sweepOf(0.6, vgs, [&](double v) { return weakInversionCurrent(p, v, 0.6); });
    Sweep high = sweepOf(1.0, vgs, [&](double v) { return weakInversionCurrent(p, v, 1.0); });

    // Take a current between grid points of both sweeps
    double current = weakInversionCurrent(p, 0.1234, 1.0);
    EXPECT_NEAR(diblFactor(low, high, current), p.sigma, 1e-9);
}

TEST(DeviceFit, DiblFailsOutsideSweep) {
    DeviceParameters p = threeTemperatures()[2];
    std::vector<double> vgs = grid(0, 0.35, 0.005);
    Sweep low = sweepOf(0.6, vgs, [&](double v) { return weakInversionCurrent(p, v, 0.6); });
    Sweep high = sweepOf(1.0, vgs, [&](double v) { return weakInversionCurrent(p, v, 1.0); });

    // Ask for currents above the low sweep's top and below the high sweep's bottom
    std::string message = fitErrorOf([&] { diblFactor(low, high, low.current.back() * 1.001); });
    EXPECT_NE(message.find("V_DS = 0.6 V does not reach"), std::string::npos) << message;
    message = fitErrorOf([&] { diblFactor(low, high, high.current.front() * 0.999); });
    EXPECT_NE(message.find("V_DS = 1 V does not reach"), std::string::npos) << message;

    // Accept currents exactly at the ends
    EXPECT_NO_THROW(diblFactor(low, high, low.current.back()));
    EXPECT_NO_THROW(diblFactor(low, high, high.current.front()));

    // Swap the sweeps
    message = fitErrorOf([&] { diblFactor(high, low, high.current[10]); });
    EXPECT_NE(message.find("not positive"), std::string::npos) << message;
}

TEST(DeviceFit, SteepestSlopePicksLeast) {
    double ut = thermalVoltage(25);
    Steepest first = steepestSlope(twinPeaks(1.001, 1.0), ut, twinSettings());
    EXPECT_EQ(first.index, 3u);
    Steepest second = steepestSlope(twinPeaks(1.0, 1.001), ut, twinSettings());
    EXPECT_EQ(second.index, 11u);
    EXPECT_NEAR(first.n, second.n, 1e-12);

    // Expect 1 / (U_T · slope) with the slope over points 2 to 4
    double slope = 0.05 * 1.001 * (11 - 3) / (2.0 / 64);
    EXPECT_NEAR(first.n, 1 / (ut * slope), 1e-9);
}

TEST(DeviceFit, SteepestSlopePicksFirstOfEqual) {
    Sweep sweep = twinPeaks(1.0, 1.0);
    std::vector<double> factors = localSlopeFactors(sweep, thermalVoltage(25), twinSettings().slopeSpan);
    ASSERT_EQ(factors[3], factors[11]);
    EXPECT_EQ(steepestSlope(sweep, thermalVoltage(25), twinSettings()).index, 3u);
}

TEST(DeviceFit, LocalSlopeNeedsThreePoints) {
    Sweep sweep = twinPeaks(1.0, 1.0);
    std::vector<double> factors = localSlopeFactors(sweep, thermalVoltage(25), twinSettings().slopeSpan);
    EXPECT_TRUE(std::isnan(factors.front()));
    EXPECT_TRUE(std::isnan(factors.back()));

    // Expect no factor where ln I falls
    EXPECT_TRUE(std::isnan(factors[6]));
    EXPECT_GT(factors[1], 0);
}

TEST(DeviceFit, WorstErrorPicksGreatest) {
    std::vector<double> measured = {1, 1};
    EXPECT_EQ(worstRelativeError({1.5, 0.75}, measured).index, 0u);
    EXPECT_EQ(worstRelativeError({0.75, 1.5}, measured).index, 1u);
    EXPECT_EQ(worstRelativeError({1.5, 0.5}, measured).index, 0u);
    EXPECT_EQ(worstRelativeError({0.5, 1.5}, measured).index, 0u);
    EXPECT_DOUBLE_EQ(worstRelativeError({0.75, 1.5}, measured).error, 0.5);
}

TEST(DeviceFit, WorstErrorRejectsBadInput) {
    double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(worstRelativeError({1, nan}, {1, 1}), FitError);
    EXPECT_THROW(worstRelativeError({1, 1}, {1, 0}), FitError);
    EXPECT_THROW(worstRelativeError({1}, {1, 1}), FitError);
    EXPECT_THROW(worstRelativeError({}, {}), FitError);
}

TEST(DeviceFit, FloorConductanceFromResidual) {
    DeviceParameters p = threeTemperatures()[2];
    std::vector<double> vgs = grid(0, 0.3, 0.005);

    // Add a floor of either sign at V_GS = 0
    for (double floor : {2e-13, -3e-14}) {
        auto current = [&](double vds) {
            return [&, vds](double v) { return weakInversionCurrent(p, v, vds) + (v == 0 ? floor * vds : 0); };
        };
        Sweep low = sweepOf(0.6, vgs, current(0.6));
        Sweep high = sweepOf(1.0, vgs, current(1.0));
        EXPECT_NEAR(floorConductance(low, high, p), floor, 1e-6 * std::fabs(floor));
    }

    // Start the sweep off zero
    Sweep low = sweepOf(0.6, grid(0.005, 0.3, 0.005), [&](double v) { return weakInversionCurrent(p, v, 0.6); });
    Sweep high = sweepOf(1.0, vgs, [&](double v) { return weakInversionCurrent(p, v, 1.0); });
    std::string message = fitErrorOf([&] { floorConductance(low, high, p); });
    EXPECT_NE(message.find("not 0"), std::string::npos) << message;
}

TEST(DeviceFit, CheckSweepRejectsBadPoints) {
    Sweep good = sweepOf(1.0, grid(0, 0.1, 0.01), [](double v) { return 1e-9 * std::exp(20 * v); });
    EXPECT_NO_THROW(checkSweep(good, "test"));

    // Break one point per case
    std::vector<std::pair<std::string, std::function<void(Sweep&)>>> cases = {
        {"V_GS does not ascend", [](Sweep& s) { s.vgs[4] = s.vgs[3]; }},
        {"V_GS does not ascend", [](Sweep& s) { std::reverse(s.vgs.begin(), s.vgs.end()); }},
        {"current is not positive", [](Sweep& s) { s.current[5] = 0; }},
        {"current is not positive", [](Sweep& s) { s.current[5] = -1e-9; }},
        {"current is not finite", [](Sweep& s) { s.current[6] = std::numeric_limits<double>::quiet_NaN(); }},
        {"V_GS is not finite", [](Sweep& s) { s.vgs[6] = std::numeric_limits<double>::quiet_NaN(); }},
        {"currents", [](Sweep& s) { s.current.pop_back(); }},
        {"at least 3", [](Sweep& s) {
             s.vgs.resize(2);
             s.current.resize(2);
         }},
    };
    for (const auto& [expected, breakIt] : cases) {
        SCOPED_TRACE(expected);
        Sweep sweep = good;
        breakIt(sweep);
        std::string message = fitErrorOf([&] { checkSweep(sweep, "test"); });
        EXPECT_NE(message.find(expected), std::string::npos) << message;
        EXPECT_EQ(message.rfind("test: ", 0), 0u) << message;
    }
}

TEST(DeviceFit, SweepFileRoundTrip) {
    TempFolder temp{"spare-fit", true};
    std::string path = (temp.path / "sweeps.csv").string();
    std::vector<TemperatureSweeps> sweeps;
    for (const auto& truth : threeTemperatures()) sweeps.push_back(twoRegionSweeps(truth));
    std::reverse(sweeps.begin(), sweeps.end());

    writeSweepFile(path, "tt nfet_01v8_0p42\ngmin 1e-15", sweeps);
    std::vector<TemperatureSweeps> back = readSweepFile(path);
    ASSERT_EQ(back.size(), 3u);
    for (size_t t = 0; t < 3; ++t) {
        const TemperatureSweeps& original = sweeps[2 - t];
        EXPECT_EQ(back[t].temperature, original.temperature);
        for (auto [read, written] : {std::pair{&back[t].low, &original.low}, std::pair{&back[t].high, &original.high}}) {
            EXPECT_EQ(read->vds, written->vds);
            ASSERT_EQ(read->vgs.size(), written->vgs.size());
            for (size_t i = 0; i < read->vgs.size(); ++i) {
                EXPECT_NEAR(read->vgs[i], written->vgs[i], 1e-12);
                EXPECT_NEAR(read->current[i], written->current[i], 1e-9 * written->current[i]);
            }
        }
    }
}

TEST(DeviceFit, LeakageFileRoundTrip) {
    TempFolder temp{"spare-fit", true};
    std::string path = (temp.path / "leakage.csv").string();
    std::vector<LeakagePoint> points = {{125, 0.7, 3.45e-12}, {125, 0.8, 3.86e-12}, {-40, 0.9, 1.15e-14}};
    writeLeakageFile(path, "tt nfet_01v8_0p42", points);
    std::vector<LeakagePoint> back = readLeakageFile(path);
    ASSERT_EQ(back.size(), points.size());
    for (size_t i = 0; i < points.size(); ++i) {
        EXPECT_EQ(back[i].temperature, points[i].temperature);
        EXPECT_EQ(back[i].vds, points[i].vds);
        EXPECT_EQ(back[i].current, points[i].current);
    }
}

TEST(DeviceFit, SweepFileOrdersVdsAndTemperature) {
    TempFolder temp{"spare-fit", true};
    fs::path path = temp.path / "sweeps.csv";
    std::string text = "# tt nfet_01v8_0p42\ntemperature_c,vds_v,vgs_v,id_a\n";
    for (const char* block : {"125,1.0", "125,0.6", "25,0.6", "25,1.0"})
        for (int i = 0; i < 4; ++i) text += std::string(block) + "," + std::to_string(0.1 * i) + ",1e-9\n";
    writeFile(path, text);

    std::vector<TemperatureSweeps> sweeps = readSweepFile(path.string());
    ASSERT_EQ(sweeps.size(), 2u);
    EXPECT_EQ(sweeps[0].temperature, 25);
    EXPECT_EQ(sweeps[1].temperature, 125);
    EXPECT_EQ(sweeps[1].low.vds, 0.6);
    EXPECT_EQ(sweeps[1].high.vds, 1.0);
}

TEST(DeviceFit, SweepFileRejectsBadInput) {
    TempFolder temp{"spare-fit", true};
    fs::path path = temp.path / "sweeps.csv";
    std::string header = "# comment\ntemperature_c,vds_v,vgs_v,id_a\n";
    std::string body;
    for (const char* vds : {"0.6", "1.0"})
        for (int i = 0; i < 4; ++i) body += std::string("25,") + vds + "," + std::to_string(0.1 * i) + ",1e-9\n";

    // Break the file one way per case
    std::vector<std::pair<std::string, std::string>> cases = {
        {"sweeps.csv:2: column id_a is missing", "# comment\ntemperature_c,vds_v,vgs_v,current\n" + body},
        {"sweeps.csv:4: id_a is not finite", header + "25,0.6,0.0,1e-9\n25,0.6,0.1,nan\n" + body},
        {"sweeps.csv:3: 3 fields", header + "25,0.6,0.0\n" + body},
        {"sweeps.csv:3: vgs_v is not a number", header + "25,0.6,0.0x,1e-9\n" + body},
        {"sweeps.csv:3: id_a is not a number", header + "25,0.6,0.0,\n" + body},
        {"sweeps.csv:3: comment after the header", header + "# late\n" + body},
        {"sweeps.csv:4: id_a is not positive", header + "25,0.6,-0.1,1e-9\n25,0.6,-0.05,0\n" + body},
        {"sweeps.csv:4: vgs_v does not ascend", header + "25,0.6,-0.1,1e-9\n25,0.6,-0.2,1e-9\n" + body},
        {"sweeps.csv: 25 C is swept at 1 V_DS", header + body.substr(0, body.size() / 2)},
        {"sweeps.csv: 125 C is swept at 3 V_DS", header + body + "125,0.5,0,1e-9\n125,0.6,0,1e-9\n125,1.0,0,1e-9\n"},
        {"sweeps.csv: no header line", "# only a comment\n"},
        {"sweeps.csv: no data line", header},
    };
    for (const auto& [expected, text] : cases) {
        SCOPED_TRACE(expected);
        writeFile(path, text);
        std::string message = fitErrorOf([&] { readSweepFile(path.string()); });
        EXPECT_NE(message.find(expected), std::string::npos) << message;
    }

    // Fail on a missing file too
    std::string message = fitErrorOf([&] { readSweepFile((temp.path / "absent.csv").string()); });
    EXPECT_NE(message.find("absent.csv"), std::string::npos) << message;
}

TEST(DeviceFit, SweepFileRejectsShortSweep) {
    TempFolder temp{"spare-fit", true};
    fs::path path = temp.path / "sweeps.csv";
    writeFile(path, "temperature_c,vds_v,vgs_v,id_a\n25,0.6,0,1e-9\n25,0.6,0.1,2e-9\n25,1.0,0,1e-9\n"
                    "25,1.0,0.1,2e-9\n25,1.0,0.2,4e-9\n");
    std::string message = fitErrorOf([&] { readSweepFile(path.string()); });
    EXPECT_NE(message.find("sweeps.csv: 25 C, sweep at V_DS = 0.6 V: 2 points"), std::string::npos) << message;
}

TEST(DeviceFit, LeakageFileRejectsBadInput) {
    TempFolder temp{"spare-fit", true};
    fs::path path = temp.path / "leakage.csv";
    std::vector<std::pair<std::string, std::string>> cases = {
        {"leakage.csv:1: column vds_v is missing", "temperature_c,v,id_a\n125,0.7,1e-12\n"},
        {"leakage.csv:3: id_a is not finite", "temperature_c,vds_v,id_a\n125,0.7,1e-12\n125,0.8,inf\n"},
        {"leakage.csv:2: 2 fields", "temperature_c,vds_v,id_a\n125,0.7\n"},
        {"leakage.csv:3: 125 C, V_DS = 0.7 V appears twice", "temperature_c,vds_v,id_a\n125,0.7,1e-12\n125,0.7,2e-12\n"},
        {"leakage.csv:2: id_a is not positive", "temperature_c,vds_v,id_a\n125,0.7,0\n"},
    };
    for (const auto& [expected, text] : cases) {
        SCOPED_TRACE(expected);
        writeFile(path, text);
        std::string message = fitErrorOf([&] { readLeakageFile(path.string()); });
        EXPECT_NE(message.find(expected), std::string::npos) << message;
    }
}

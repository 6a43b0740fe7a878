// All-region device model tests
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <string>
#include <utility>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "model/model.h"

namespace spare {
namespace {

namespace fs = std::filesystem;

// Relative closeness, for values far from 1
void expectRelative(double actual, double expected, double tolerance) {
    EXPECT_NEAR(actual, expected, std::fabs(expected) * tolerance) << "expected " << expected;
}

// The EKV side of a device at 25 C
DeviceParameters ekvDevice() {
    DeviceParameters device;
    device.temperature = 25;
    device.n = 1.40;
    device.sigma = 0.055;
    device.vt = 0.45;
    device.is = 1.0e-6;
    device.nOn = 1.5;
    device.vtWeak = 0.643;
    device.gFloor = 1e-13;
    return device;
}

// The leakage side of a device at 125 C, about 5 pA through the channel at 0.8 V
DeviceParameters hotDevice() {
    DeviceParameters device;
    device.temperature = 125;
    device.n = 1.40;
    device.sigma = 0.055;
    device.vt = 0.45;
    device.is = 1.3e-6;
    device.nOn = 1.5;
    device.vtWeak = 0.643;
    device.gFloor = 1e-13;
    return device;
}

DeviceParameters stored(double celsius, double sigma, double vt, double is, double nOn, double vtWeak, double gFloor,
                        bool decided) {
    DeviceParameters device;
    device.temperature = celsius;
    device.n = 1.40;
    device.sigma = sigma;
    device.vt = vt;
    device.is = is;
    device.nOn = nOn;
    device.vtWeak = vtWeak;
    device.gFloor = gFloor;
    device.decided = decided;
    return device;
}

// Every parameter moves between -40, 25 and 125 C; -40 C is undecided
DeviceModel threeTemperatures() {
    DeviceModel model;
    model.process = "tt";
    model.flavour = "sky130_fd_pr__nfet_01v8";
    model.width = 0.42;
    model.length = 0.15;
    model.n = 1.40;
    model.windowLow = 0.25;
    model.windowHigh = 0.9;
    model.temperatures = {stored(-40, 0.040, 0.52, 0.8e-6, 1.30, 0.70, 2e-15, false),
                          stored(25, 0.050, 0.47, 1.0e-6, 1.45, 0.66, 1e-14, true),
                          stored(125, 0.065, 0.40, 1.0e-5, 1.70, 0.58, 2e-13, true)};
    return model;
}

struct Expected {
    double sigma, vt, is, nOn, vtWeak, gFloor;
};

void expectParameters(const DeviceParameters& actual, double celsius, const Expected& expected) {
    SCOPED_TRACE("at " + std::to_string(celsius) + " C");
    EXPECT_DOUBLE_EQ(actual.temperature, celsius);
    EXPECT_DOUBLE_EQ(actual.n, 1.40);
    expectRelative(actual.sigma, expected.sigma, 1e-12);
    expectRelative(actual.vt, expected.vt, 1e-12);
    expectRelative(actual.is, expected.is, 1e-12);
    expectRelative(actual.nOn, expected.nOn, 1e-12);
    expectRelative(actual.vtWeak, expected.vtWeak, 1e-12);
    expectRelative(actual.gFloor, expected.gFloor, 1e-12);
}

std::string failure(const std::function<void()>& action) {
    try {
        action();
    } catch (const ModelError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no ModelError thrown";
    return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST(ModelThermalVoltage, HandValues) {
    // 1.380649e-23 · 300 / 1.602176634e-19 = 0.0258520 V
    EXPECT_NEAR(thermalVoltage(26.85), 0.02585, 1e-5);

    // 1.380649e-23 · 398.15 / 1.602176634e-19 = 0.0343099124 V
    EXPECT_NEAR(thermalVoltage(125), 0.03430991238323103, 1e-12);
}

TEST(ModelThermalVoltage, FollowsTheKelvins) {
    // 398.15 K / 233.15 K
    EXPECT_NEAR(thermalVoltage(125) / thermalVoltage(-40), 398.15 / 233.15, 1e-12);
    EXPECT_GT(thermalVoltage(125) - thermalVoltage(-40), 0.014);
}

TEST(ModelInversion, InvertsEquationFour) {
    // (0.45 + 2 · 1.5 · 0.0256925791 · ln(e^√2.5 − 1)) / 1.055 = 0.5252285431009864 V
    double v = 0.5252285431009864;
    EXPECT_NEAR(inversionCoefficient(ekvDevice(), v), 2.5, 2.5e-9);
}

TEST(ModelInversion, HandValue) {
    // ln²(1 + exp((1.055 · 0.5 − 0.45) / (2 · 1.5 · 0.0256925791))) = ln²(1 + e^1.0054784) = 1.7351993740
    expectRelative(inversionCoefficient(ekvDevice(), 0.5), 1.735199374048305, 1e-9);
}

TEST(ModelInversion, UndecidedFitThrows) {
    DeviceParameters device = ekvDevice();
    device.decided = false;
    EXPECT_THROW(inversionCoefficient(device, 0.5), ModelError);
    EXPECT_THROW(delayFactor(device, 0.5), ModelError);
}

TEST(ModelSwap, SlopeAndDiblAreNotInterchangeable) {
    // Swap n with σ for the leakage and n_on with σ for IC
    DeviceParameters hot = hotDevice();
    DeviceParameters slopeSwapped = hot;
    std::swap(slopeSwapped.n, slopeSwapped.sigma);
    double leakage = leakageCurrent(hot, 0.8);
    EXPECT_GT(std::fabs(leakageCurrent(slopeSwapped, 0.8) / leakage - 1), 0.1);

    DeviceParameters device = ekvDevice();
    DeviceParameters interpolationSwapped = device;
    std::swap(interpolationSwapped.nOn, interpolationSwapped.sigma);
    double ic = inversionCoefficient(device, 0.5);
    EXPECT_GT(std::fabs(inversionCoefficient(interpolationSwapped, 0.5) / ic - 1), 0.1);
}

TEST(ModelLeakage, HandValueAt125C) {
    // 1.3e-6 · exp((0.055 · 0.8 − 0.643) / (1.40 · 0.0343099124)) = 4.9903670e-12 A, plus 1e-13 · 0.8
    expectRelative(leakageCurrent(hotDevice(), 0.8), 5.07036704587114e-12, 1e-6);
}

TEST(ModelLeakage, FloorIsSeparate) {
    // 1.3e-6 · exp((0.055 · 0.8 − 0.643) / (1.40 · 0.0343099124)) = 4.9903670e-12 A
    DeviceParameters device = hotDevice();
    device.gFloor = 0;
    expectRelative(leakageCurrent(device, 0.8), 4.990367045871141e-12, 1e-6);
}

TEST(ModelDelay, HandValue) {
    // 0.5 / (1.7351993740 · 1.0e-6) = 288151.3257 s/F
    expectRelative(delayFactor(ekvDevice(), 0.5), 288151.3257081667, 1e-9);
}

TEST(ModelEnergy, HandValues) {
    // 0.45 · 4e-9 · 3e-10 · 12 = 6.48e-18 J, plus 1 · 0.45² · 2e-15 = 4.05e-16 J
    expectRelative(energyPerOperation(0.45, 1, 2.0e-15, 3.0e-10, 4.0e-9, 12), 4.1148e-16, 1e-12);

    // 6.48e-18 J, plus 0.1 · 0.45² · 2e-15 = 4.05e-17 J
    expectRelative(energyPerOperation(0.45, 0.1, 2.0e-15, 3.0e-10, 4.0e-9, 12), 4.698e-17, 1e-12);
}

TEST(ModelEnergy, TermRoles) {
    double base = energyPerOperation(0.45, 1, 2.0e-15, 3.0e-10, 4.0e-9, 12);

    // Double the delay or the depth, adding one more leakage term of 6.48e-18 J
    expectRelative(energyPerOperation(0.45, 1, 2.0e-15, 6.0e-10, 4.0e-9, 12) - base, 6.48e-18, 1e-9);
    expectRelative(energyPerOperation(0.45, 1, 2.0e-15, 3.0e-10, 4.0e-9, 24) - base, 6.48e-18, 1e-9);

    // Drop the activity, leaving the leakage term alone
    expectRelative(energyPerOperation(0.45, 0, 2.0e-15, 3.0e-10, 4.0e-9, 12), 6.48e-18, 1e-12);

    // Drop the leakage, leaving α · V² · C alone
    expectRelative(energyPerOperation(0.45, 0.1, 2.0e-15, 3.0e-10, 0, 12), 4.05e-17, 1e-12);
}

TEST(ModelInterpolation, StoredTemperatures) {
    DeviceModel model = threeTemperatures();
    expectParameters(model.at(-40), -40, {0.040, 0.52, 0.8e-6, 1.30, 0.70, 2e-15});
    expectParameters(model.at(25), 25, {0.050, 0.47, 1.0e-6, 1.45, 0.66, 1e-14});
    expectParameters(model.at(125), 125, {0.065, 0.40, 1.0e-5, 1.70, 0.58, 2e-13});
}

TEST(ModelInterpolation, LastInterval) {
    // 85 C is 0.6 of the way from 25 to 125 C; I_s = 1e-6 · 10^0.6. V_T,wi = n·U_T(85 C)·(ln I_s − P), where
    // P = ln I_s − V_T,wi/(n·U_T) is 0.6 of the way from its 25 C value to its 125 C value
    expectParameters(threeTemperatures().at(85), 85,
                     {0.059, 0.428, 3.9810717055349725e-06, 1.60, 0.6301659224727715, 1.24e-13});
}

TEST(ModelInterpolation, FirstInterval) {
    // -15 C is 25/65 of the way from -40 to 25 C; I_s = 0.8e-6 · 1.25^(5/13); V_T,wi through the
    // prefactor P as at 85 C
    expectParameters(threeTemperatures().at(-15), -15,
                     {0.04384615384615385, 0.5007692307692307, 8.716920174120305e-07, 1.3576923076923078,
                      0.6967493561456173, 5.076923076923077e-15});
}

TEST(ModelInterpolation, ExtrapolatesFromLastInterval) {
    // 150 C is 1.25 of the way from 25 to 125 C; I_s = 1e-6 · 10^1.25; V_T,wi through the prefactor P
    DeviceModel model = threeTemperatures();
    expectParameters(model.at(150), 150,
                     {0.06875, 0.3825, 1.7782794100389212e-05, 1.7625, 0.5363464551135788, 2.475e-13});
}

TEST(ModelInterpolation, WeakLawIgnoresAnUndecidedSlide) {
    // Slide I_s and V_T,wi at -40 C along the weak-inversion valley (I_s × 1e10, V_T,wi + n·U_T·ln 1e10),
    // as an undecided EKV fit can; the weak-inversion current between -40 and 25 C must not move
    DeviceModel model = threeTemperatures();
    DeviceModel slid = model;
    slid.temperatures[0].is *= 1e10;
    slid.temperatures[0].vtWeak += 1.40 * 0.0200913125 * std::log(1e10);  // U_T at -40 C = k·233.15 K/q
    double before = weakInversionCurrent(model.at(-7.5), 0, 0.8);
    double after = weakInversionCurrent(slid.at(-7.5), 0, 0.8);
    EXPECT_NEAR(after / before, 1.0, 1e-6);
}

TEST(ModelInterpolation, ExtrapolatedOnlyOutsideTheRange) {
    DeviceModel model = threeTemperatures();
    EXPECT_TRUE(model.extrapolated(150));
    EXPECT_TRUE(model.extrapolated(125.001));
    EXPECT_TRUE(model.extrapolated(-40.001));
    EXPECT_FALSE(model.extrapolated(125));
    EXPECT_FALSE(model.extrapolated(-40));
    EXPECT_FALSE(model.extrapolated(25));
    EXPECT_FALSE(model.extrapolated(85));
    EXPECT_FALSE(model.extrapolated(-15));
}

TEST(ModelInterpolation, DecidedNeedsBothNeighbours) {
    // Undecided at -40 C only
    DeviceModel coldUndecided = threeTemperatures();
    EXPECT_FALSE(coldUndecided.at(-40).decided);
    EXPECT_FALSE(coldUndecided.at(-15).decided);
    EXPECT_TRUE(coldUndecided.at(25).decided);
    EXPECT_TRUE(coldUndecided.at(85).decided);
    EXPECT_TRUE(coldUndecided.at(125).decided);

    // Undecided at 125 C only
    DeviceModel hotUndecided = threeTemperatures();
    hotUndecided.temperatures[0].decided = true;
    hotUndecided.temperatures[2].decided = false;
    EXPECT_TRUE(hotUndecided.at(-15).decided);
    EXPECT_TRUE(hotUndecided.at(25).decided);
    EXPECT_FALSE(hotUndecided.at(85).decided);
    EXPECT_FALSE(hotUndecided.at(125).decided);
    EXPECT_FALSE(hotUndecided.at(150).decided);

    // Undecided at 25 C only, so both ends stand alone
    DeviceModel middleUndecided = threeTemperatures();
    middleUndecided.temperatures[0].decided = true;
    middleUndecided.temperatures[1].decided = false;
    EXPECT_TRUE(middleUndecided.at(-40).decided);
    EXPECT_FALSE(middleUndecided.at(-15).decided);
    EXPECT_FALSE(middleUndecided.at(25).decided);
    EXPECT_FALSE(middleUndecided.at(85).decided);
    EXPECT_TRUE(middleUndecided.at(125).decided);
}

TEST(ModelName, FlavourAndWidth) {
    EXPECT_EQ(deviceName("sky130_fd_pr__nfet_01v8", 0.42), "nfet_01v8_0p42");
    EXPECT_EQ(deviceName("sky130_fd_pr__nfet_01v8", 1.0), "nfet_01v8_1p00");
    EXPECT_EQ(threeTemperatures().name(), "nfet_01v8_0p42");
}

class ModelFile : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = fs::path(::testing::TempDir()) / ("model_test_" + std::to_string(::getpid()));
        fs::remove_all(folder_);
        fs::create_directories(folder_);
    }
    void TearDown() override { fs::remove_all(folder_); }

    std::string path(const std::string& name) const { return (folder_ / name).string(); }

    // Write the three-temperature model, then edit its JSON
    std::string edited(const std::string& name, const std::function<void(nlohmann::json&)>& edit) const {
        std::string file = path(name);
        writeDeviceModel(threeTemperatures(), file);
        nlohmann::json json;
        {
            std::ifstream in(file);
            json = nlohmann::json::parse(in);
        }
        edit(json);
        std::ofstream(file) << json.dump(1);
        return file;
    }

    fs::path folder_;
};

TEST_F(ModelFile, RoundTrip) {
    DeviceModel model = threeTemperatures();
    std::string file = path("nfet_01v8_0p42.json");
    writeDeviceModel(model, file);
    EXPECT_FALSE(fs::exists(file + ".tmp"));

    DeviceModel read = readDeviceModel(file);
    EXPECT_EQ(read.process, "tt");
    EXPECT_EQ(read.flavour, "sky130_fd_pr__nfet_01v8");
    EXPECT_EQ(read.width, model.width);
    EXPECT_EQ(read.length, model.length);
    EXPECT_EQ(read.n, model.n);
    EXPECT_EQ(read.windowLow, model.windowLow);
    EXPECT_EQ(read.windowHigh, model.windowHigh);
    ASSERT_EQ(read.temperatures.size(), 3u);
    for (size_t i = 0; i < 3; ++i) {
        SCOPED_TRACE("temperature " + std::to_string(i));
        const DeviceParameters& expected = model.temperatures[i];
        const DeviceParameters& actual = read.temperatures[i];
        EXPECT_EQ(actual.temperature, expected.temperature);
        EXPECT_EQ(actual.n, expected.n);
        EXPECT_EQ(actual.sigma, expected.sigma);
        EXPECT_EQ(actual.vt, expected.vt);
        EXPECT_EQ(actual.is, expected.is);
        EXPECT_EQ(actual.nOn, expected.nOn);
        EXPECT_EQ(actual.vtWeak, expected.vtWeak);
        EXPECT_EQ(actual.gFloor, expected.gFloor);
        EXPECT_EQ(actual.decided, expected.decided);
    }
}

TEST_F(ModelFile, MissingFileNamesIt) {
    std::string file = path("absent.json");
    EXPECT_TRUE(contains(failure([&] { readDeviceModel(file); }), file));
}

TEST_F(ModelFile, MissingKeyNamesFileAndKey) {
    std::string file = edited("missing.json", [](nlohmann::json& json) { json["temperatures"][1].erase("vt_weak_v"); });
    std::string message = failure([&] { readDeviceModel(file); });
    EXPECT_TRUE(contains(message, file)) << message;
    EXPECT_TRUE(contains(message, "vt_weak_v")) << message;
}

TEST_F(ModelFile, NonNumberNamesFileAndKey) {
    std::string file = edited("text.json", [](nlohmann::json& json) { json["temperatures"][2]["is_a"] = "1e-5"; });
    std::string message = failure([&] { readDeviceModel(file); });
    EXPECT_TRUE(contains(message, file)) << message;
    EXPECT_TRUE(contains(message, "is_a")) << message;
}

TEST_F(ModelFile, EmptyTemperatureListFails) {
    std::string file = edited("empty.json", [](nlohmann::json& json) { json["temperatures"] = nlohmann::json::array(); });
    std::string message = failure([&] { readDeviceModel(file); });
    EXPECT_TRUE(contains(message, file)) << message;
}

TEST_F(ModelFile, DescendingTemperaturesFail) {
    std::string file = edited("descending.json", [](nlohmann::json& json) {
        std::swap(json["temperatures"][0], json["temperatures"][1]);
    });
    std::string message = failure([&] { readDeviceModel(file); });
    EXPECT_TRUE(contains(message, file)) << message;
}

TEST_F(ModelFile, RepeatedTemperatureFails) {
    std::string file = edited("repeated.json", [](nlohmann::json& json) {
        json["temperatures"][2]["temperature_c"] = 25;
    });
    std::string message = failure([&] { readDeviceModel(file); });
    EXPECT_TRUE(contains(message, file)) << message;
}

TEST_F(ModelFile, GarbledJsonNamesFile) {
    std::string file = path("garbled.json");
    writeDeviceModel(threeTemperatures(), file);
    std::string text;
    {
        std::ifstream in(file);
        text.assign(std::istreambuf_iterator<char>(in), {});
    }
    std::ofstream(file) << text.substr(0, text.size() / 2);
    std::string message = failure([&] { readDeviceModel(file); });
    EXPECT_TRUE(contains(message, file)) << message;
}

}  // namespace spare

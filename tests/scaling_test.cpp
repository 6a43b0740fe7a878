// Scaled corner tests

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "app/cell_file.h"
#include "app/plan.h"
#include "app/scaling.h"
#include "jobs/files.h"
#include "liberty/tables.h"
#include "model/model.h"
#include "support.h"

using namespace spare;
namespace fs = std::filesystem;

namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string inverterName = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
const std::string inverterFile = root + "/cells/" + inverterName + ".toml";
const std::string isolationFile = root + "/cells/sky130_fd_sc_hd__lpflow_inputiso1p_1.toml";
const std::string nfet = "sky130_fd_pr__nfet_01v8";
const std::string pfet = "sky130_fd_pr__pfet_01v8_hvt";

std::string runtimeFailure(const std::function<void()>& call) {
    try {
        call();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

void expectDevice(const StageDevice& device, const std::string& flavour, double width) {
    EXPECT_EQ(device.flavour, flavour);
    EXPECT_DOUBLE_EQ(device.width, width);
}

void expectRelative(double actual, double expected, double tolerance) {
    EXPECT_NEAR(actual, expected, std::fabs(expected) * tolerance) << "expected " << expected;
}

}  // namespace

// Stage devices

TEST(StageDevices, InverterDrivesEachEdgeWithOneDevice) {
    CellDescription inverter = readCellFile(inverterFile);
    ASSERT_EQ(inverter.arcs.size(), 1u);
    const Arc& arc = inverter.arcs[0];

    auto rising = stageDevices(arc, true);
    ASSERT_EQ(rising.size(), 1u);
    expectDevice(rising[0], pfet, 1.0);

    auto falling = stageDevices(arc, false);
    ASSERT_EQ(falling.size(), 1u);
    expectDevice(falling[0], nfet, 0.42);
}

TEST(StageDevices, TwoStagesAlternate) {
    CellDescription isolation = readCellFile(isolationFile);
    ASSERT_FALSE(isolation.arcs.empty());
    const Arc& arc = isolation.arcs[0];
    ASSERT_EQ(arc.related_pin, "A");
    ASSERT_EQ(arc.pin, "X");

    // The first stage falls while the output rises
    auto rising = stageDevices(arc, true);
    ASSERT_EQ(rising.size(), 2u);
    expectDevice(rising[0], nfet, 0.42);
    expectDevice(rising[1], pfet, 1.0);

    auto falling = stageDevices(arc, false);
    ASSERT_EQ(falling.size(), 2u);
    expectDevice(falling[0], pfet, 0.42);
    expectDevice(falling[1], nfet, 0.65);
}

TEST(StageDevices, ThreeInvertingStages) {
    Arc arc = readCellFile(isolationFile).arcs[0];
    arc.stages.push_back({"Z", nfet, 0.84, pfet, 2.0});
    arc.timing_sense = "negative_unate";
    auto rising = stageDevices(arc, true);
    ASSERT_EQ(rising.size(), 3u);
    expectDevice(rising[0], pfet, 0.42);
    expectDevice(rising[1], nfet, 0.65);
    expectDevice(rising[2], pfet, 2.0);
}

TEST(StageDevices, SenseMustFitTheStageCount) {
    Arc inverter = readCellFile(inverterFile).arcs[0];
    inverter.timing_sense = "positive_unate";
    for (bool rising : {true, false}) {
        std::string message = runtimeFailure([&] { stageDevices(inverter, rising); });
        std::printf("%s\n", message.c_str());
        EXPECT_NE(message.find("A to Y"), std::string::npos) << message;
        EXPECT_NE(message.find("positive_unate"), std::string::npos) << message;
    }

    Arc isolation = readCellFile(isolationFile).arcs[0];
    isolation.timing_sense = "negative_unate";
    for (bool rising : {true, false}) EXPECT_THROW(stageDevices(isolation, rising), std::runtime_error);

    // Three stages invert, so a positive arc cannot hold them
    Arc three = readCellFile(isolationFile).arcs[0];
    three.stages.push_back({"Z", nfet, 0.84, pfet, 2.0});
    EXPECT_THROW(stageDevices(three, true), std::runtime_error);

    Arc none = readCellFile(inverterFile).arcs[0];
    none.stages.clear();
    EXPECT_THROW(stageDevices(none, true), std::runtime_error);
}

TEST(StageDevices, NonUnateFitsNoStageCount) {
    // Neither edge of a non-unate arc follows from the stage count
    Arc one = readCellFile(inverterFile).arcs[0];
    one.timing_sense = "non_unate";
    EXPECT_THROW(stageDevices(one, true), std::runtime_error);

    Arc two = readCellFile(isolationFile).arcs[0];
    two.timing_sense = "non_unate";
    EXPECT_THROW(stageDevices(two, true), std::runtime_error);
    EXPECT_THROW(stageDevices(two, false), std::runtime_error);
}

TEST(StageDevices, StageWithoutItsDeviceThrows) {
    // The inverter without a pfet still falls
    Arc unnamed = readCellFile(inverterFile).arcs[0];
    unnamed.stages[0].pfet.clear();
    std::string message = runtimeFailure([&] { stageDevices(unnamed, true); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find("names no pfet"), std::string::npos) << message;
    EXPECT_NO_THROW(stageDevices(unnamed, false));

    Arc zeroWidth = readCellFile(inverterFile).arcs[0];
    zeroWidth.stages[0].pfet_w = 0;
    EXPECT_THROW(stageDevices(zeroWidth, true), std::runtime_error);

    Arc noNfet = readCellFile(inverterFile).arcs[0];
    noNfet.stages[0].nfet.clear();
    message = runtimeFailure([&] { stageDevices(noNfet, false); });
    EXPECT_NE(message.find("names no nfet"), std::string::npos) << message;
    EXPECT_NO_THROW(stageDevices(noNfet, true));

    // The first stage's pfet drives a falling output of the two-stage arc
    Arc isolation = readCellFile(isolationFile).arcs[0];
    isolation.stages[0].pfet.clear();
    message = runtimeFailure([&] { stageDevices(isolation, false); });
    EXPECT_NE(message.find("stage a_68_297# names no pfet"), std::string::npos) << message;
    EXPECT_NO_THROW(stageDevices(isolation, true));
}

// Verify places

namespace {

bool onAxis(const std::vector<double>& axis, double value) {
    for (double point : axis)
        if (point == value) return true;
    return false;
}

// The cell of an axis that holds a value strictly inside it, or -1
int cellOf(const std::vector<double>& axis, double value) {
    for (size_t i = 0; i + 1 < axis.size(); ++i)
        if (value > axis[i] && value < axis[i + 1]) return static_cast<int>(i);
    return -1;
}

}  // namespace

TEST(VerifyPlaces, EightPlacesOnUnevenAxes) {
    const std::vector<double> slews = {0.01, 0.023, 0.0531, 0.1233, 0.2849, 0.6589, 1.5};
    const std::vector<double> loads = {0.0005, 0.0017, 0.0094, 0.041, 0.175};
    auto places = verifyPlaces(slews, loads);
    ASSERT_EQ(places.size(), 8u);

    // Grid places: first, middle, last
    std::vector<VerifyPlace> grid, offGrid, lastInterval;
    for (const auto& place : places) {
        std::printf("%s %.6g ns %.6g pF\n", place.place.c_str(), place.slew, place.load);
        if (place.place == "grid") grid.push_back(place);
        else if (place.place == "off_grid") offGrid.push_back(place);
        else if (place.place == "last_interval") lastInterval.push_back(place);
        else ADD_FAILURE() << "unknown place " << place.place;
    }
    ASSERT_EQ(grid.size(), 3u);
    ASSERT_EQ(offGrid.size(), 2u);
    ASSERT_EQ(lastInterval.size(), 3u);
    EXPECT_EQ(grid[0].slew, slews.front());
    EXPECT_EQ(grid[0].load, loads.front());
    EXPECT_EQ(grid[1].slew, slews[3]);
    EXPECT_EQ(grid[1].load, loads[2]);
    EXPECT_EQ(grid[2].slew, slews.back());
    EXPECT_EQ(grid[2].load, loads.back());

    // Off-grid places strictly inside a cell of both axes
    for (const auto& place : offGrid) {
        EXPECT_GE(cellOf(slews, place.slew), 0) << place.slew;
        EXPECT_GE(cellOf(loads, place.load), 0) << place.load;
        EXPECT_FALSE(onAxis(slews, place.slew));
        EXPECT_FALSE(onAxis(loads, place.load));
    }
    EXPECT_EQ(cellOf(slews, offGrid[0].slew), 0);
    EXPECT_EQ(cellOf(loads, offGrid[0].load), 0);

    // One last-interval place for the slew axis, one for the load axis and one for both
    const int lastSlewCell = static_cast<int>(slews.size()) - 2;
    const int lastLoadCell = static_cast<int>(loads.size()) - 2;
    int slewOnly = 0, loadOnly = 0, both = 0;
    for (const auto& place : lastInterval) {
        int slewCell = cellOf(slews, place.slew);
        int loadCell = cellOf(loads, place.load);
        EXPECT_GE(slewCell, 0) << place.slew;
        EXPECT_GE(loadCell, 0) << place.load;
        bool slewLast = slewCell == lastSlewCell;
        bool loadLast = loadCell == lastLoadCell;
        slewOnly += slewLast && !loadLast;
        loadOnly += loadLast && !slewLast;
        both += slewLast && loadLast;
    }
    EXPECT_EQ(slewOnly, 1);
    EXPECT_EQ(loadOnly, 1);
    EXPECT_EQ(both, 1);
}

TEST(VerifyPlaces, TwoPointAxes) {
    const std::vector<double> slews = {0.01, 1.5};
    const std::vector<double> loads = {0.0005, 0.175};
    auto places = verifyPlaces(slews, loads);
    ASSERT_EQ(places.size(), 8u);
    for (const auto& place : places) {
        if (place.place == "grid") {
            EXPECT_TRUE(onAxis(slews, place.slew)) << place.slew;
            EXPECT_TRUE(onAxis(loads, place.load)) << place.load;
        } else {
            EXPECT_EQ(cellOf(slews, place.slew), 0) << place.place << " " << place.slew;
            EXPECT_EQ(cellOf(loads, place.load), 0) << place.place << " " << place.load;
        }
    }
    EXPECT_EQ(places.back().place, "last_interval");
}

TEST(VerifyPlaces, OnePointAxisThrows) {
    const std::vector<double> axis = {0.01, 0.1233, 1.5};
    EXPECT_THROW(verifyPlaces({0.01}, axis), std::runtime_error);
    EXPECT_THROW(verifyPlaces(axis, {0.0005}), std::runtime_error);
    EXPECT_THROW(verifyPlaces({}, axis), std::runtime_error);
}

// Fit and scale on a hand-written build folder

namespace {

// Device parameters at 125 C, as the device stage would write them
struct HandDevice {
    std::string flavour;
    double width;
    double n, sigma, vt, is, nOn, vtWeak, gFloor;
};

const HandDevice handNfet{nfet, 0.42, 1.40, 0.053, 0.654, 1.27e-6, 1.18, 0.654, 8e-14};
const HandDevice handPfet{pfet, 1.0, 1.33, 0.046, 0.647, 1.57e-6, 1.66, 0.567, 3.5e-14};

// U_T at 125 C
const double thermal = 1.380649e-23 * (125 + 273.15) / 1.602176634e-19;

// g(V) = V/(IC·I_s) in ns/pF, IC from the EKV law at V_GS = V_DS = V
double handG(const HandDevice& device, double v) {
    double x = (v - device.vt + device.sigma * v) / (2 * device.nOn * thermal);
    double root = std::log(1 + std::exp(x));
    double ic = root * root;
    return v / (ic * device.is) * 1e-3;
}

// V·I_leak at V_GS = 0, V_DS = V: the weak-inversion law plus the floor
double handLeakage(const HandDevice& device, double v) {
    double current = device.is * std::exp((device.sigma * v - device.vtWeak) / (device.n * thermal)) + device.gFloor * v;
    return v * current;
}

void writeHandDevice(const std::string& build, const HandDevice& device, double windowLow, double windowHigh) {
    DeviceModel model;
    model.process = "tt";
    model.flavour = device.flavour;
    model.width = device.width;
    model.length = 0.15;
    model.n = device.n;
    model.windowLow = windowLow;
    model.windowHigh = windowHigh;
    DeviceParameters at125;
    at125.temperature = 125;
    at125.n = device.n;
    at125.sigma = device.sigma;
    at125.vt = device.vt;
    at125.is = device.is;
    at125.nOn = device.nOn;
    at125.vtWeak = device.vtWeak;
    at125.gFloor = device.gFloor;
    at125.decided = true;
    model.temperatures = {at125};
    fs::create_directories(build + "/devices/tt");
    writeDeviceModel(model, build + "/devices/tt/" + model.name() + ".json");
}

const std::vector<double> slewAxis = {0.01, 0.04, 0.5};
const std::vector<double> loadAxis = {0.0005, 0.004, 0.06};

// Anchor figures; every entry differs from every other
struct AnchorFigures {
    double voltage;
    Matrix cellRise, riseTransition, cellFall, fallTransition, risePower, fallPower;
    double riseCapacitance, fallCapacitance;
    double leakageLow, leakageHigh;  // nW, states !A and A
};

const AnchorFigures low075{
    0.75,
    {{0.1127, 0.1225, 0.272}, {0.1198, 0.1298, 0.2746}, {0.201, 0.2114, 0.362}},
    {{0.09093, 0.1107, 0.4212}, {0.09381, 0.1139, 0.4185}, {0.1158, 0.1357, 0.448}},
    {{0.1051, 0.1123, 0.2194}, {0.1113, 0.1185, 0.2217}, {0.1788, 0.1864, 0.2944}},
    {{0.08788, 0.1016, 0.3151}, {0.09042, 0.1043, 0.3132}, {0.1078, 0.1217, 0.3364}},
    {{0.0021, 0.003853, 0.005606}, {0.002907, 0.004765, 0.006623}, {0.003714, 0.005677, 0.00764}},
    {{0.00173, 0.003176, 0.004622}, {0.0024, 0.003933, 0.005465}, {0.00307, 0.004689, 0.006308}},
    0.01712,
    0.01655,
    0.0318,
    0.1262};

const AnchorFigures high085{
    0.85,
    {{0.05592, 0.0606, 0.1331}, {0.06232, 0.06709, 0.1374}, {0.1445, 0.1495, 0.223}},
    {{0.04463, 0.05416, 0.205}, {0.04691, 0.0566, 0.2049}, {0.06951, 0.0792, 0.2315}},
    {{0.04528, 0.04821, 0.09318}, {0.05059, 0.05358, 0.09688}, {0.1191, 0.1223, 0.1679}},
    {{0.03736, 0.04306, 0.1328}, {0.03921, 0.04501, 0.133}, {0.05728, 0.06309, 0.1537}},
    {{0.002697, 0.004946, 0.007195}, {0.003725, 0.006109, 0.008493}, {0.004753, 0.007272, 0.00979}},
    {{0.002222, 0.004076, 0.005931}, {0.003074, 0.00504, 0.007005}, {0.003926, 0.006003, 0.00808}},
    0.01735,
    0.01671,
    0.0404,
    0.1517};

void writeAnchor(const std::string& build, const std::string& corner, const AnchorFigures& figures) {
    CellTables tables;
    tables.cell = inverterName;
    tables.corner = corner;
    tables.process = "tt";
    tables.voltage = figures.voltage;
    tables.temperature = 125;
    tables.pins = {{"A", figures.riseCapacitance, figures.fallCapacitance}};
    ArcTables arc;
    arc.related_pin = "A";
    arc.pin = "Y";
    arc.timing_sense = "negative_unate";
    arc.timing_type = "combinational";
    arc.index_1 = slewAxis;
    arc.index_2 = loadAxis;
    arc.cell_rise = figures.cellRise;
    arc.rise_transition = figures.riseTransition;
    arc.cell_fall = figures.cellFall;
    arc.fall_transition = figures.fallTransition;
    arc.rise_power = figures.risePower;
    arc.fall_power = figures.fallPower;
    tables.arcs = {arc};
    tables.leakage = {{"!A", figures.leakageLow}, {"A", figures.leakageHigh}};
    writeCellTables(build + "/tables/" + corner + "/" + inverterName + ".json", tables);
}

class ScaledCorner : public ::testing::Test {
protected:
    TempFolder folder{"spare-scaling", true};
    std::string build = (folder.path / "build").string();
    std::string emptyPending = (folder.path / "pending_empty").string();
    std::string listedPending = (folder.path / "pending_listed").string();
    std::string scaledFile = build + "/tables/tt_125C_0v80/" + inverterName + ".json";
    Plan plan;
    std::vector<CellDescription> cells;

    void SetUp() override {
        plan = readPlan(root + "/tests/cases/scaling/plan.toml");
        for (const auto& name : plan.cells) cells.push_back(readCellFile(root + "/cells/" + name + ".toml"));
        writeText(emptyPending, "");
        writeText(listedPending, "spare_corner:liberty:" + inverterName +
                                     "/tt_125C_0v80/present  IC past the device fit at 0.80 V\n");

        // Write the devices and the anchors, then fit
        writeDevices(0.70, 0.90, 0.70, 0.90);
        writeAnchor(build, "tt_125C_0v75", low075);
        writeAnchor(build, "tt_125C_0v85", high085);
        fitScaledCorner(plan, scaled(), cells, options(emptyPending), std::cout);
    }

    const Corner& scaled() const { return plan.corner("tt_125C_0v80"); }
    ScalingOptions options(const std::string& pending) const { return {root, build, pending}; }

    void writeDevices(double nfetLow, double nfetHigh, double pfetLow, double pfetHigh) {
        writeHandDevice(build, handNfet, nfetLow, nfetHigh);
        writeHandDevice(build, handPfet, pfetLow, pfetHigh);
    }
};

}  // namespace

TEST_F(ScaledCorner, PlanAndNames) {
    EXPECT_EQ(scaled().anchors, (std::vector<std::string>{"tt_125C_0v75", "tt_125C_0v85"}));
    EXPECT_EQ(deviceName(nfet, 0.42), "nfet_01v8_0p42");
    EXPECT_EQ(deviceName(pfet, 1.0), "pfet_01v8_hvt_1p00");
    EXPECT_EQ(modelPath(build, scaled()), build + "/model/tt_125C.json");
    EXPECT_TRUE(fs::exists(build + "/devices/tt/nfet_01v8_0p42.json"));
    EXPECT_TRUE(fs::exists(build + "/devices/tt/pfet_01v8_hvt_1p00.json"));
}

TEST_F(ScaledCorner, EntriesFollowTheHandArithmetic) {
    ASSERT_TRUE(scaleCorner(plan, scaled(), cells, options(emptyPending), std::cout));
    ASSERT_TRUE(fs::exists(scaledFile));
    CellTables result = readCellTables(scaledFile);
    EXPECT_EQ(result.corner, "tt_125C_0v80");
    EXPECT_DOUBLE_EQ(result.voltage, 0.80);
    EXPECT_DOUBLE_EQ(result.temperature, 125);
    ASSERT_EQ(result.arcs.size(), 1u);
    const ArcTables& arc = result.arcs[0];
    EXPECT_EQ(arc.index_1, slewAxis);
    EXPECT_EQ(arc.index_2, loadAxis);

    // Every timing entry lies strictly between its anchors
    const std::vector<std::pair<const Matrix*, std::pair<const Matrix*, const Matrix*>>> timing = {
        {&arc.cell_rise, {&low075.cellRise, &high085.cellRise}},
        {&arc.rise_transition, {&low075.riseTransition, &high085.riseTransition}},
        {&arc.cell_fall, {&low075.cellFall, &high085.cellFall}},
        {&arc.fall_transition, {&low075.fallTransition, &high085.fallTransition}}};
    for (const auto& [scaledTable, anchors] : timing) {
        for (size_t r = 0; r < slewAxis.size(); ++r) {
            for (size_t c = 0; c < loadAxis.size(); ++c) {
                EXPECT_LT((*scaledTable)[r][c], (*anchors.first)[r][c]);
                EXPECT_GT((*scaledTable)[r][c], (*anchors.second)[r][c]);
            }
        }
    }

    // Check two delay entries, one per device, against the fit in the model file
    nlohmann::json model = readJson(build + "/model/tt_125C.json");
    struct Entry {
        std::string table;
        const HandDevice* device;
        size_t row, column;
        double low, high, scaled;
    };
    for (const Entry& entry :
         {Entry{"cell_rise", &handPfet, 1, 2, low075.cellRise[1][2], high085.cellRise[1][2], arc.cell_rise[1][2]},
          Entry{"fall_transition", &handNfet, 2, 0, low075.fallTransition[2][0], high085.fallTransition[2][0],
                arc.fall_transition[2][0]}}) {
        const nlohmann::json* fit = nullptr;
        for (const auto& candidate : model.at("tables"))
            if (candidate.at("table") == entry.table) fit = &candidate;
        ASSERT_NE(fit, nullptr) << entry.table;
        EXPECT_EQ(fit->at("devices"), nlohmann::json::array({deviceName(entry.device->flavour, entry.device->width)}));
        EXPECT_TRUE(fit->at("internal_pf").empty());
        double b = fit->at("b").get<double>();
        double c = fit->at("output_fixed_pf").get<double>();
        double d = fit->at("output_load").get<double>();
        std::printf("%s fit: b %.6g, c %.6g pF, d %.6g\n", entry.table.c_str(), b, c, d);

        // G = b·slew + (c + d·load)·g(V) at each supply, then ln T linear in ln G
        double slew = slewAxis[entry.row], load = loadAxis[entry.column];
        double gLow = b * slew + (c + d * load) * handG(*entry.device, 0.75);
        double gHigh = b * slew + (c + d * load) * handG(*entry.device, 0.85);
        double gTarget = b * slew + (c + d * load) * handG(*entry.device, 0.80);
        double f = std::log(gTarget / gLow) / std::log(gHigh / gLow);
        double expected = entry.low * std::pow(entry.high / entry.low, f);
        std::printf("%s (%zu, %zu): f %.6f, hand %.9g ns, scaled %.9g ns\n", entry.table.c_str(), entry.row + 1,
                    entry.column + 1, f, expected, entry.scaled);
        expectRelative(entry.scaled, expected, 1e-9);
    }

    // Leakage: ln P against ln V·I_leak of the output stage's off device
    ASSERT_EQ(result.leakage.size(), 2u);
    struct State {
        std::string when;
        const HandDevice* off;
        double low, high;
    };
    for (const State& state : {State{"A", &handPfet, low075.leakageHigh, high085.leakageHigh},
                               State{"!A", &handNfet, low075.leakageLow, high085.leakageLow}}) {
        const LeakageState* scaledState = nullptr;
        for (const auto& candidate : result.leakage)
            if (candidate.when == state.when) scaledState = &candidate;
        ASSERT_NE(scaledState, nullptr) << state.when;
        double lawLow = handLeakage(*state.off, 0.75);
        double lawHigh = handLeakage(*state.off, 0.85);
        double lawTarget = handLeakage(*state.off, 0.80);
        double f = std::log(lawTarget / lawLow) / std::log(lawHigh / lawLow);
        double expected = state.low * std::pow(state.high / state.low, f);
        std::printf("leakage %s: f %.6f, hand %.9g nW, scaled %.9g nW\n", state.when.c_str(), f, expected,
                    scaledState->power);
        expectRelative(scaledState->power, expected, 1e-9);
    }

    // Capacitance and internal energy linear in V, halfway here
    auto linear = [](double low, double high) { return low + (high - low) * (0.80 - 0.75) / (0.85 - 0.75); };
    ASSERT_EQ(result.pins.size(), 1u);
    EXPECT_EQ(result.pins[0].name, "A");
    expectRelative(result.pins[0].rise_capacitance, linear(low075.riseCapacitance, high085.riseCapacitance), 1e-12);
    expectRelative(result.pins[0].fall_capacitance, linear(low075.fallCapacitance, high085.fallCapacitance), 1e-12);
    expectRelative(result.pins[0].rise_capacitance, 0.017235, 1e-12);
    expectRelative(arc.rise_power[2][1], linear(low075.risePower[2][1], high085.risePower[2][1]), 1e-12);
    expectRelative(arc.fall_power[0][2], linear(low075.fallPower[0][2], high085.fallPower[0][2]), 1e-12);
}

TEST_F(ScaledCorner, SupplyJustPastTheIcRangeIsNotWritten) {
    // Both windows end just below 0.80 V
    writeDevices(0.70, 0.7999, 0.70, 0.7999);
    EXPECT_FALSE(scaleCorner(plan, scaled(), cells, options(emptyPending), std::cout));
    EXPECT_FALSE(fs::exists(scaledFile));

    // Listed as left out, still not written
    EXPECT_TRUE(scaleCorner(plan, scaled(), cells, options(listedPending), std::cout));
    EXPECT_FALSE(fs::exists(scaledFile));

    // Just inside
    writeDevices(0.70, 0.8001, 0.70, 0.8001);
    EXPECT_TRUE(scaleCorner(plan, scaled(), cells, options(emptyPending), std::cout));
    EXPECT_TRUE(fs::exists(scaledFile));
}

TEST_F(ScaledCorner, OneDeviceOutsideItsRangeIsEnough) {
    // The pfet alone ends below the supply
    writeDevices(0.70, 0.90, 0.70, 0.7999);
    EXPECT_FALSE(scaleCorner(plan, scaled(), cells, options(emptyPending), std::cout));
    EXPECT_FALSE(fs::exists(scaledFile));

    // The nfet alone starts above it
    writeDevices(0.8001, 0.90, 0.70, 0.90);
    EXPECT_FALSE(scaleCorner(plan, scaled(), cells, options(emptyPending), std::cout));
    EXPECT_FALSE(fs::exists(scaledFile));

    // Both start just below it
    writeDevices(0.7999, 0.90, 0.7999, 0.90);
    EXPECT_TRUE(scaleCorner(plan, scaled(), cells, options(emptyPending), std::cout));
    EXPECT_TRUE(fs::exists(scaledFile));
}

TEST_F(ScaledCorner, MissingInputsFail) {
    // No device model
    fs::remove(build + "/devices/tt/pfet_01v8_hvt_1p00.json");
    std::string message = runtimeFailure([&] { scaleCorner(plan, scaled(), cells, options(emptyPending), std::cout); });
    EXPECT_NE(message.find("pfet_01v8_hvt_1p00.json is missing"), std::string::npos) << message;
    writeDevices(0.70, 0.90, 0.70, 0.90);

    // No model file
    fs::remove(build + "/model/tt_125C.json");
    EXPECT_THROW(scaleCorner(plan, scaled(), cells, options(emptyPending), std::cout), std::runtime_error);
    fitScaledCorner(plan, scaled(), cells, options(emptyPending), std::cout);

    // No anchor table
    fs::remove(build + "/tables/tt_125C_0v85/" + inverterName + ".json");
    EXPECT_THROW(scaleCorner(plan, scaled(), cells, options(emptyPending), std::cout), std::runtime_error);
    EXPECT_FALSE(fs::exists(scaledFile));
}

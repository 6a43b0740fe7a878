// Scaled corner tests

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <map>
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
const std::string latchName = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::string latchFile = root + "/cells/" + latchName + ".toml";
const std::string nfet = "sky130_fd_pr__nfet_01v8";
const std::string pfet = "sky130_fd_pr__pfet_01v8_hvt";
const std::string specialNfet = "sky130_fd_pr__special_nfet_01v8";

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

// The latch's enable arc, SLEEP_B to Q
Arc latchEnableArc() {
    CellDescription latch = readCellFile(latchFile);
    for (const auto& arc : latch.arcs)
        if (arc.related_pin == "SLEEP_B") return arc;
    throw std::runtime_error(latchFile + " has no arc from SLEEP_B");
}

TEST(StageDevices, LatchEnableTakesAChainPerEdge) {
    Arc arc = latchEnableArc();
    ASSERT_EQ(arc.timing_sense, "non_unate");
    ASSERT_EQ(arc.timing_type, "rising_edge");

    // A rising Q: SLEEP_B falls a_27_47#, a_193_47# rises and opens the pull-down into a_476_47#
    auto rising = stageDevices(arc, true);
    ASSERT_EQ(rising.size(), 4u);
    expectDevice(rising[0], nfet, 0.42);
    expectDevice(rising[1], pfet, 0.55);
    expectDevice(rising[2], specialNfet, 0.36);
    expectDevice(rising[3], pfet, 1.0);

    // A falling Q: the low a_27_47# opens the pull-up into a_476_47# directly
    auto falling = stageDevices(arc, false);
    ASSERT_EQ(falling.size(), 3u);
    expectDevice(falling[0], nfet, 0.42);
    expectDevice(falling[1], pfet, 0.42);
    expectDevice(falling[2], nfet, 0.65);
}

TEST(StageDevices, EdgeChainMustFitItsParity) {
    // Three stages invert, so a rising SLEEP_B cannot make a rising Q through them
    Arc oddRise = latchEnableArc();
    oddRise.rise_stages.erase(oddRise.rise_stages.begin() + 1);
    std::string message = runtimeFailure([&] { stageDevices(oddRise, true); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find("arc SLEEP_B to Q"), std::string::npos) << message;
    EXPECT_NE(message.find("3 inverting stages to a rising output"), std::string::npos) << message;
    EXPECT_NO_THROW(stageDevices(oddRise, false));

    // Four stages do not invert, so they cannot make a falling Q
    Arc evenFall = latchEnableArc();
    evenFall.fall_stages.insert(evenFall.fall_stages.begin() + 1, evenFall.rise_stages[1]);
    message = runtimeFailure([&] { stageDevices(evenFall, false); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find("arc SLEEP_B to Q"), std::string::npos) << message;
    EXPECT_NE(message.find("4 inverting stages to a falling output"), std::string::npos) << message;
    EXPECT_NO_THROW(stageDevices(evenFall, true));

    // An empty chain names its edge
    Arc noFall = latchEnableArc();
    noFall.fall_stages.clear();
    message = runtimeFailure([&] { stageDevices(noFall, false); });
    EXPECT_NE(message.find("arc SLEEP_B to Q names no stage to a falling output"), std::string::npos) << message;
    EXPECT_NO_THROW(stageDevices(noFall, true));
}

TEST(StageDevices, FallingEdgeFlipsTheParity) {
    // The latch's own chains no longer fit a falling input edge
    Arc falling = latchEnableArc();
    falling.timing_type = "falling_edge";
    for (bool rising : {true, false}) {
        std::string message = runtimeFailure([&] { stageDevices(falling, rising); });
        std::printf("%s\n", message.c_str());
        EXPECT_NE(message.find("arc SLEEP_B to Q is falling_edge"), std::string::npos) << message;
    }

    // Swap them: three stages to a rising output, four to a falling one
    std::swap(falling.rise_stages, falling.fall_stages);
    auto rise = stageDevices(falling, true);
    ASSERT_EQ(rise.size(), 3u);
    expectDevice(rise[0], pfet, 0.55);
    expectDevice(rise[1], specialNfet, 0.36);
    expectDevice(rise[2], pfet, 1.0);
    auto fall = stageDevices(falling, false);
    ASSERT_EQ(fall.size(), 4u);
    expectDevice(fall[0], pfet, 0.55);
    expectDevice(fall[1], nfet, 0.42);
    expectDevice(fall[2], pfet, 0.42);
    expectDevice(fall[3], nfet, 0.65);

    // No input edge fixes the chains of a combinational non_unate arc
    Arc combinational = latchEnableArc();
    combinational.timing_type = "combinational";
    for (bool rising : {true, false}) {
        std::string message = runtimeFailure([&] { stageDevices(combinational, rising); });
        EXPECT_NE(message.find("arc SLEEP_B to Q is non_unate and combinational"), std::string::npos) << message;
    }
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
    // The middle grid point is the first, and every centre is the one cell's, so three places remain
    auto places = verifyPlaces(slews, loads);
    ASSERT_EQ(places.size(), 3u);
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

TEST(VerifyPlaces, ThreePointAxesAndOneAxis) {
    // Three points: the first and the middle cell are one, so seven places remain
    const std::vector<double> related = {0.01, 0.5, 1.5};
    const std::vector<double> constrained = {0.02, 0.6, 1.9};
    auto places = verifyPlaces(related, constrained);
    ASSERT_EQ(places.size(), 7u);
    for (size_t i = 0; i < places.size(); ++i) {
        std::printf("%s %.6g ns %.6g ns\n", places[i].place.c_str(), places[i].slew, places[i].load);
        for (size_t j = 0; j < i; ++j)
            EXPECT_FALSE(places[i].slew == places[j].slew && places[i].load == places[j].load) << i << " " << j;
    }
    EXPECT_EQ(places[3].place, "off_grid");
    EXPECT_DOUBLE_EQ(places[3].slew, 0.255);
    EXPECT_DOUBLE_EQ(places[3].load, 0.31);

    // One axis: three grid points and the centres of the first and last intervals
    auto pulse = verifyPlaces(related);
    ASSERT_EQ(pulse.size(), 5u);
    EXPECT_EQ(pulse[0].slew, 0.01);
    EXPECT_EQ(pulse[1].slew, 0.5);
    EXPECT_EQ(pulse[2].slew, 1.5);
    EXPECT_EQ(pulse[3].place, "off_grid");
    EXPECT_DOUBLE_EQ(pulse[3].slew, 0.255);
    EXPECT_EQ(pulse[4].place, "last_interval");
    EXPECT_DOUBLE_EQ(pulse[4].slew, 1.0);
    for (const auto& place : pulse) EXPECT_EQ(place.load, 0);

    // Two points on one axis: both ends and the one centre, named as the last interval
    auto two = verifyPlaces(std::vector<double>{0.01, 1.5});
    ASSERT_EQ(two.size(), 3u);
    EXPECT_EQ(two[2].place, "last_interval");
    EXPECT_THROW(verifyPlaces(std::vector<double>{0.01}), std::runtime_error);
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

// Fit and scale the isolation latch on a hand-written build folder

namespace {

// The latch's other stage devices, each with its own V_T, σ and n_on so that no two g(V) scale alike
const HandDevice latchNfet065{nfet, 0.65, 1.41, 0.055, 0.648, 1.95e-6, 1.21, 0.650, 1.1e-13};
const HandDevice latchPfet064{pfet, 0.64, 1.34, 0.044, 0.662, 1.01e-6, 1.61, 0.575, 2.6e-14};
const HandDevice latchPfet055{pfet, 0.55, 1.35, 0.048, 0.671, 0.86e-6, 1.57, 0.581, 2.3e-14};
const HandDevice latchPfet042{pfet, 0.42, 1.36, 0.050, 0.683, 0.66e-6, 1.53, 0.588, 1.9e-14};
const HandDevice latchSpecial036{specialNfet, 0.36, 1.43, 0.058, 0.671, 1.02e-6, 1.24, 0.662, 6.5e-14};
const std::vector<const HandDevice*> latchDevices = {&handNfet,     &handPfet,     &latchNfet065,   &latchPfet064,
                                                     &latchPfet055, &latchPfet042, &latchSpecial036};

// Driving devices of each chain, first stage first
const std::vector<const HandDevice*> dataRise = {&handNfet, &handPfet};
const std::vector<const HandDevice*> dataFall = {&latchPfet064, &latchNfet065};
const std::vector<const HandDevice*> enableRise = {&handNfet, &latchPfet055, &latchSpecial036, &handPfet};
const std::vector<const HandDevice*> enableFall = {&handNfet, &latchPfet042, &latchNfet065};

// The compact form an anchor table is taken from
struct HandForm {
    double b;
    std::vector<double> internal;  // pF, one per stage before the last
    double c, d;
    const std::vector<const HandDevice*>* devices;
};

double handCompact(const HandForm& form, double slew, double load, double v) {
    double total = form.b * slew;
    for (size_t k = 0; k < form.internal.size(); ++k) total += form.internal[k] * handG(*(*form.devices)[k], v);
    return total + (form.c + form.d * load) * handG(*form.devices->back(), v);
}

struct ArcForms {
    HandForm cellRise, riseTransition, cellFall, fallTransition;
};

const ArcForms dataForms{{0.11, {0.0008}, 0.0006, 0.021, &dataRise},
                         {0.05, {0.0002}, 0.0009, 0.034, &dataRise},
                         {0.09, {0.0010}, 0.0005, 0.018, &dataFall},
                         {0.04, {0.0003}, 0.0007, 0.027, &dataFall}};
const ArcForms enableForms{{0.08, {0.0007, 0.0005, 0.0011}, 0.0006, 0.020, &enableRise},
                           {0.03, {0.0001, 0.0002, 0.0003}, 0.0010, 0.033, &enableRise},
                           {0.07, {0.0008, 0.0012}, 0.0005, 0.017, &enableFall},
                           {0.03, {0.0002, 0.0002}, 0.0008, 0.026, &enableFall}};

// SLEEP_B and D transitions of the constraint tables
const std::vector<double> enableSlews = {0.01, 0.1, 0.5};
const std::vector<double> dataSlews = {0.02, 0.15, 0.6};

// Anchor figures of the latch; every constraint entry differs from every other
struct LatchAnchor {
    double voltage;
    std::vector<PinFigures> pins;
    Matrix setupRise, setupFall, holdRise, holdFall;  // ns, rows of SLEEP_B transition
    std::vector<double> pulse;                        // ns
    std::vector<double> leakage;                      // nW, in the cell file's order of states
};

const std::vector<std::string> latchStates = {"D&SLEEP_B&Q",   "!D&SLEEP_B&!Q",  "D&!SLEEP_B&Q",
                                              "D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&!SLEEP_B&!Q"};

const LatchAnchor latchLow075{
    0.75,
    {{"D", 0.001752, 0.001698}, {"SLEEP_B", 0.001834, 0.001772}},
    {{0.1412, 0.1893, 0.3521}, {0.1174, 0.1650, 0.3287}, {0.0421, 0.0905, 0.2533}},
    {{0.1867, 0.2210, 0.3398}, {0.1611, 0.1962, 0.3150}, {0.0853, 0.1207, 0.2391}},
    {{-0.0523, -0.0989, -0.2611}, {-0.0281, -0.0746, -0.2372}, {0.0466, 0.0017, -0.1618}},
    {{-0.0937, -0.1282, -0.2463}, {-0.0689, -0.1031, -0.2219}, {0.0071, -0.0274, -0.1457}},
    {0.3121, 0.3384, 0.4217},
    {0.0512, 0.0689, 0.0547, 0.0733, 0.0495, 0.0702}};

const LatchAnchor latchHigh085{
    0.85,
    {{"D", 0.001781, 0.001722}, {"SLEEP_B", 0.001869, 0.001801}},
    {{0.0721, 0.1189, 0.2795}, {0.0503, 0.0972, 0.2581}, {-0.0164, 0.0302, 0.1904}},
    {{0.0954, 0.1298, 0.2466}, {0.0719, 0.1063, 0.2235}, {0.0052, 0.0397, 0.1573}},
    {{-0.0218, -0.0679, -0.2284}, {-0.0015, -0.0476, -0.2088}, {0.0612, 0.0154, -0.1431}},
    {{-0.0466, -0.0811, -0.1982}, {-0.0243, -0.0588, -0.1761}, {0.0392, 0.0048, -0.1106}},
    {0.1712, 0.1958, 0.2764},
    {0.0634, 0.0841, 0.0671, 0.0902, 0.0612, 0.0866}};

ArcTables handArc(const std::string& related, const std::string& sense, const std::string& type,
                  const ArcForms& forms, double v, double energyScale) {
    ArcTables arc;
    arc.related_pin = related;
    arc.pin = "Q";
    arc.timing_sense = sense;
    arc.timing_type = type;
    arc.index_1 = slewAxis;
    arc.index_2 = loadAxis;

    // Timing from the compact form at this supply
    auto table = [&](const HandForm& form) {
        Matrix values(slewAxis.size(), std::vector<double>(loadAxis.size()));
        for (size_t r = 0; r < slewAxis.size(); ++r)
            for (size_t c = 0; c < loadAxis.size(); ++c) values[r][c] = handCompact(form, slewAxis[r], loadAxis[c], v);
        return values;
    };
    arc.cell_rise = table(forms.cellRise);
    arc.rise_transition = table(forms.riseTransition);
    arc.cell_fall = table(forms.cellFall);
    arc.fall_transition = table(forms.fallTransition);

    // Internal energy growing with V², slew and load
    arc.rise_power = Matrix(slewAxis.size(), std::vector<double>(loadAxis.size()));
    arc.fall_power = arc.rise_power;
    for (size_t r = 0; r < slewAxis.size(); ++r) {
        for (size_t c = 0; c < loadAxis.size(); ++c) {
            double energy = energyScale * v * v * (0.0031 + 0.0012 * slewAxis[r] + 0.041 * loadAxis[c]);
            arc.rise_power[r][c] = energy;
            arc.fall_power[r][c] = 0.83 * energy;
        }
    }
    return arc;
}

ConstraintTables handConstraint(const std::string& type, const Matrix& rise, const Matrix& fall) {
    ConstraintTables constraint;
    constraint.related_pin = "SLEEP_B";
    constraint.pin = "D";
    constraint.timing_type = type;
    constraint.index_1 = enableSlews;
    constraint.index_2 = dataSlews;
    constraint.rise_constraint = rise;
    constraint.fall_constraint = fall;
    return constraint;
}

CellTables latchTables(const std::string& corner, const LatchAnchor& figures) {
    CellTables tables;
    tables.cell = latchName;
    tables.corner = corner;
    tables.process = "tt";
    tables.voltage = figures.voltage;
    tables.temperature = 125;
    tables.pins = figures.pins;
    tables.arcs = {handArc("D", "positive_unate", "combinational", dataForms, figures.voltage, 1.0),
                   handArc("SLEEP_B", "non_unate", "rising_edge", enableForms, figures.voltage, 1.37)};
    tables.constraints = {handConstraint("setup_falling", figures.setupRise, figures.setupFall),
                          handConstraint("hold_falling", figures.holdRise, figures.holdFall)};
    tables.pulses = {{"SLEEP_B", enableSlews, figures.pulse}};
    for (size_t k = 0; k < latchStates.size(); ++k) tables.leakage.push_back({latchStates[k], figures.leakage[k]});
    return tables;
}

std::string latchAnchorFile(const std::string& build, const std::string& corner) {
    return build + "/tables/" + corner + "/" + latchName + ".json";
}

// The model file's fit of one latch table, evaluated at a slew and load with g from the hand devices
double handFitted(const nlohmann::json& model, const std::string& related, const std::string& table,
                  const std::vector<const HandDevice*>& devices, double slew, double load, double v) {
    const nlohmann::json* fit = nullptr;
    for (const auto& candidate : model.at("tables"))
        if (candidate.at("cell") == latchName && candidate.at("related_pin") == related && candidate.at("table") == table)
            fit = &candidate;
    if (!fit) throw std::runtime_error("the model file holds no fit of " + related + "-Q " + table);
    auto internal = fit->at("internal_pf").get<std::vector<double>>();
    if (internal.size() + 1 != devices.size())
        throw std::runtime_error(related + "-Q " + table + ": the fit has " + std::to_string(internal.size() + 1) +
                                 " stages");
    double total = fit->at("b").get<double>() * slew;
    for (size_t k = 0; k < internal.size(); ++k) total += internal[k] * handG(*devices[k], v);
    return total + (fit->at("output_fixed_pf").get<double>() + fit->at("output_load").get<double>() * load) *
                       handG(*devices.back(), v);
}

// G of a data edge and of the enable's pulse, at no slew and no load
double handDataG(const nlohmann::json& model, bool dataRising, double v) {
    return dataRising ? handFitted(model, "D", "cell_rise", dataRise, 0, 0, v)
                      : handFitted(model, "D", "cell_fall", dataFall, 0, 0, v);
}

double handPulseG(const nlohmann::json& model, double v) {
    return handFitted(model, "SLEEP_B", "cell_rise", enableRise, 0, 0, v) +
           handFitted(model, "SLEEP_B", "cell_fall", enableFall, 0, 0, v);
}

double linearInG(double low, double high, double gLow, double gHigh, double gTarget) {
    return low + (high - low) * (gTarget - gLow) / (gHigh - gLow);
}

class ScaledLatch : public ::testing::Test {
protected:
    TempFolder folder{"spare-scaling-latch", true};
    std::string build = (folder.path / "build").string();
    std::string emptyPending = (folder.path / "pending_empty").string();
    std::string scaledFile = build + "/tables/tt_125C_0v80/" + latchName + ".json";
    Plan plan;
    std::vector<CellDescription> cells;

    void SetUp() override {
        plan = readPlan(root + "/tests/cases/scaling/latch_plan.toml");
        ASSERT_EQ(plan.cells, std::vector<std::string>{latchName});
        cells.push_back(readCellFile(latchFile));
        writeText(emptyPending, "");

        // Write the devices and the anchors, then fit
        for (const HandDevice* device : latchDevices) writeHandDevice(build, *device, 0.70, 0.90);
        writeCellTables(latchAnchorFile(build, "tt_125C_0v75"), latchTables("tt_125C_0v75", latchLow075));
        writeCellTables(latchAnchorFile(build, "tt_125C_0v85"), latchTables("tt_125C_0v85", latchHigh085));
        fitScaledCorner(plan, scaled(), cells, options(), std::cout);
    }

    const Corner& scaled() const { return plan.corner("tt_125C_0v80"); }
    ScalingOptions options() const { return {root, build, emptyPending}; }
    nlohmann::json model() const { return readJson(build + "/model/tt_125C.json"); }

    CellTables scaledTables() {
        if (!scaleCorner(plan, scaled(), cells, options(), std::cout))
            throw std::runtime_error("scaleCorner did not pass");
        return readCellTables(scaledFile);
    }
};

const ConstraintTables* constraintOf(const CellTables& tables, const std::string& type) {
    for (const auto& constraint : tables.constraints)
        if (constraint.timing_type == type) return &constraint;
    return nullptr;
}

}  // namespace

TEST_F(ScaledLatch, FitsTakeTheChainOfEachEdge) {
    nlohmann::json fits = model();
    std::map<std::string, nlohmann::json> devices;
    for (const auto& entry : fits.at("tables")) {
        std::printf("%s-%s %s: %s\n", entry.at("related_pin").get<std::string>().c_str(),
                    entry.at("pin").get<std::string>().c_str(), entry.at("table").get<std::string>().c_str(),
                    entry.at("devices").dump().c_str());
        devices[entry.at("related_pin").get<std::string>() + " " + entry.at("table").get<std::string>()] =
            entry.at("devices");
    }
    EXPECT_EQ(devices.size(), 8u);
    EXPECT_EQ(devices["D cell_rise"], nlohmann::json::array({"nfet_01v8_0p42", "pfet_01v8_hvt_1p00"}));
    EXPECT_EQ(devices["D fall_transition"], nlohmann::json::array({"pfet_01v8_hvt_0p64", "nfet_01v8_0p65"}));
    EXPECT_EQ(devices["SLEEP_B cell_rise"], nlohmann::json::array({"nfet_01v8_0p42", "pfet_01v8_hvt_0p55",
                                                                    "special_nfet_01v8_0p36", "pfet_01v8_hvt_1p00"}));
    EXPECT_EQ(devices["SLEEP_B cell_fall"],
              nlohmann::json::array({"nfet_01v8_0p42", "pfet_01v8_hvt_0p42", "nfet_01v8_0p65"}));

    // The anchor tables are the compact form itself, so every fit meets them
    for (const auto& entry : fits.at("tables")) EXPECT_LT(entry.at("table_worst").get<double>(), 1e-6) << entry.dump();
}

TEST_F(ScaledLatch, ConstraintsAndPulseFollowTheHandArithmetic) {
    CellTables result = scaledTables();
    nlohmann::json fits = model();
    ASSERT_EQ(result.constraints.size(), 2u);
    const ConstraintTables* setup = constraintOf(result, "setup_falling");
    const ConstraintTables* hold = constraintOf(result, "hold_falling");
    ASSERT_NE(setup, nullptr);
    ASSERT_NE(hold, nullptr);
    EXPECT_EQ(setup->related_pin, "SLEEP_B");
    EXPECT_EQ(setup->pin, "D");
    EXPECT_EQ(setup->index_1, enableSlews);
    EXPECT_EQ(setup->index_2, dataSlews);

    // Every entry lies between its anchors
    const std::vector<std::pair<const Matrix*, std::pair<const Matrix*, const Matrix*>>> tables = {
        {&setup->rise_constraint, {&latchLow075.setupRise, &latchHigh085.setupRise}},
        {&setup->fall_constraint, {&latchLow075.setupFall, &latchHigh085.setupFall}},
        {&hold->rise_constraint, {&latchLow075.holdRise, &latchHigh085.holdRise}},
        {&hold->fall_constraint, {&latchLow075.holdFall, &latchHigh085.holdFall}}};
    for (const auto& [scaledTable, anchors] : tables) {
        for (size_t r = 0; r < enableSlews.size(); ++r) {
            for (size_t c = 0; c < dataSlews.size(); ++c) {
                double low = (*anchors.first)[r][c], high = (*anchors.second)[r][c];
                EXPECT_GT((*scaledTable)[r][c], std::min(low, high)) << r << ", " << c;
                EXPECT_LT((*scaledTable)[r][c], std::max(low, high)) << r << ", " << c;
            }
        }
    }

    // Setup and hold linear in G of the data edge: D to Q cell_rise for a rising D, cell_fall for a falling one
    struct Entry {
        std::string name;
        bool dataRising;
        double low, high, scaled;
    };
    for (const Entry& entry :
         {Entry{"setup rise (3, 1)", true, latchLow075.setupRise[2][0], latchHigh085.setupRise[2][0],
                setup->rise_constraint[2][0]},
          Entry{"setup fall (2, 3)", false, latchLow075.setupFall[1][2], latchHigh085.setupFall[1][2],
                setup->fall_constraint[1][2]},
          Entry{"hold fall (1, 2)", false, latchLow075.holdFall[0][1], latchHigh085.holdFall[0][1],
                hold->fall_constraint[0][1]}}) {
        double gLow = handDataG(fits, entry.dataRising, 0.75);
        double gHigh = handDataG(fits, entry.dataRising, 0.85);
        double gTarget = handDataG(fits, entry.dataRising, 0.80);
        double expected = linearInG(entry.low, entry.high, gLow, gHigh, gTarget);
        std::printf("%s: G %.6g, %.6g, %.6g ns, hand %.9g ns, scaled %.9g ns\n", entry.name.c_str(), gLow, gTarget,
                    gHigh, expected, entry.scaled);
        EXPECT_NEAR(entry.scaled, expected, 1e-9) << entry.name;

        // The other data edge's G gives a value this test can tell apart
        double crossed = linearInG(entry.low, entry.high, handDataG(fits, !entry.dataRising, 0.75),
                                   handDataG(fits, !entry.dataRising, 0.85), handDataG(fits, !entry.dataRising, 0.80));
        EXPECT_GT(std::fabs(crossed - expected), 1e-5) << entry.name;
    }

    // The pulse width linear in the enable arc's G, both output edges summed
    ASSERT_EQ(result.pulses.size(), 1u);
    const PulseTables& pulse = result.pulses[0];
    EXPECT_EQ(pulse.pin, "SLEEP_B");
    EXPECT_EQ(pulse.index_1, enableSlews);
    ASSERT_EQ(pulse.high.size(), 3u);
    double gLow = handPulseG(fits, 0.75), gHigh = handPulseG(fits, 0.85), gTarget = handPulseG(fits, 0.80);
    double expected = linearInG(latchLow075.pulse[1], latchHigh085.pulse[1], gLow, gHigh, gTarget);
    std::printf("pulse (2): G %.6g, %.6g, %.6g ns, hand %.9g ns, scaled %.9g ns\n", gLow, gTarget, gHigh, expected,
                pulse.high[1]);
    EXPECT_NEAR(pulse.high[1], expected, 1e-9);
    for (size_t i = 0; i < pulse.high.size(); ++i) {
        EXPECT_LT(pulse.high[i], latchLow075.pulse[i]) << i;
        EXPECT_GT(pulse.high[i], latchHigh085.pulse[i]) << i;
    }
}

TEST_F(ScaledLatch, LeakageFollowsTheStoredLevel) {
    CellTables result = scaledTables();
    ASSERT_EQ(result.leakage.size(), latchStates.size());

    // A low Q leaves the output pfet off, a high Q the output nfet
    struct State {
        std::string when;
        const HandDevice* off;
        size_t index;
    };
    for (const State& state : {State{"D&!SLEEP_B&!Q", &handPfet, 3}, State{"D&SLEEP_B&Q", &latchNfet065, 0}}) {
        ASSERT_EQ(latchStates[state.index], state.when);
        const LeakageState* scaledState = nullptr;
        for (const auto& candidate : result.leakage)
            if (candidate.when == state.when) scaledState = &candidate;
        ASSERT_NE(scaledState, nullptr) << state.when;
        double low = latchLow075.leakage[state.index], high = latchHigh085.leakage[state.index];
        double lawLow = handLeakage(*state.off, 0.75);
        double lawHigh = handLeakage(*state.off, 0.85);
        double lawTarget = handLeakage(*state.off, 0.80);
        double f = std::log(lawTarget / lawLow) / std::log(lawHigh / lawLow);
        double expected = low * std::pow(high / low, f);
        std::printf("leakage %s: f %.6f, hand %.9g nW, scaled %.9g nW\n", state.when.c_str(), f, expected,
                    scaledState->power);
        expectRelative(scaledState->power, expected, 1e-9);
    }
}

TEST_F(ScaledLatch, ConstraintGridThatDiffersThrows) {
    const std::string highFile = latchAnchorFile(build, "tt_125C_0v85");
    CellTables high = latchTables("tt_125C_0v85", latchHigh085);

    // A D transition that moved at the high anchor
    CellTables moved = high;
    moved.constraints[0].index_2[1] = 0.16;
    writeCellTables(highFile, moved);
    std::string message = runtimeFailure([&] { scaleCorner(plan, scaled(), cells, options(), std::cout); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find(latchName + " setup_falling of D"), std::string::npos) << message;
    EXPECT_NE(message.find("do not share one grid"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(scaledFile));

    // A SLEEP_B transition of the pulse width
    CellTables pulse = high;
    pulse.pulses[0].index_1[2] = 0.6;
    writeCellTables(highFile, pulse);
    message = runtimeFailure([&] { scaleCorner(plan, scaled(), cells, options(), std::cout); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find(latchName + " min_pulse_width of SLEEP_B"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(scaledFile));

    // A hold table missing at one anchor
    CellTables missing = high;
    missing.constraints.pop_back();
    writeCellTables(highFile, missing);
    message = runtimeFailure([&] { scaleCorner(plan, scaled(), cells, options(), std::cout); });
    EXPECT_NE(message.find(latchName + ": the anchors hold different constraints"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(scaledFile));

    // The same grid again scales
    writeCellTables(highFile, high);
    EXPECT_TRUE(scaleCorner(plan, scaled(), cells, options(), std::cout));
    EXPECT_TRUE(fs::exists(scaledFile));
}

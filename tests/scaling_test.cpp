// Scaled corner tests

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <map>
#include <iostream>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/bench.h"
#include "characterise/corner.h"
#include "jobs/files.h"
#include "liberty/tables.h"
#include "measure/stimulus.h"
#include "measure/table.h"
#include "model/arc_factor.h"
#include "model/model.h"
#include "plan/cell_file.h"
#include "plan/plan.h"
#include "scale/scaling.h"
#include "scale/similarity.h"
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

// g_arc(V): g summed over the driving devices of one output edge
double handArcG(const std::vector<const HandDevice*>& devices, double v) {
    double sum = 0;
    for (const HandDevice* device : devices) sum += handG(*device, v);
    return sum;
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

// The inverter's driving device per output edge
const std::vector<const HandDevice*> inverterRise = {&handPfet};
const std::vector<const HandDevice*> inverterFall = {&handNfet};

// The anchor set's grid. Its first slew ratio, 1.6, and its last, 1.75, leave the inverter's g ratios
// (0.68 to 1.61) one row at either end.
const std::vector<double> slewAxis = {0.02, 0.032, 0.056};
const std::vector<double> loadAxis = {0.0005, 0.004, 0.06};

// At most this many rows past the set's grid, as the characterise stage allows
const int anchorRows = BenchSettings().anchorRows;

// The set's axis with the rows a reach adds, below it under 1 and above it over 1
std::vector<double> extended(const std::vector<double>& axis, double reach) {
    std::vector<double> result = indicesBelow(axis, std::min(reach, 1.0), anchorRows);
    result.insert(result.end(), axis.begin(), axis.end());
    for (double index : indicesAbove(axis, std::max(reach, 1.0), anchorRows)) result.push_back(index);
    return result;
}

// A 20% to 80% ramp, so that the full swing takes slew / 0.6
const DriverWaveform ramp = straightRamp(0.2, 0.8);

const std::vector<std::pair<std::string, Matrix ArcTables::*>> timingTables = {
    {"cell_rise", &ArcTables::cell_rise},
    {"rise_transition", &ArcTables::rise_transition},
    {"cell_fall", &ArcTables::cell_fall},
    {"fall_transition", &ArcTables::fall_transition}};

// Anchor figures over the anchor's own slews: the set's three and one row past them, above at 0.75 V and
// below at 0.85 V. Every entry differs from every other, and no four of a cell lie on a plane.
struct AnchorFigures {
    double voltage;
    Matrix cellRise, riseTransition, cellFall, fallTransition, risePower, fallPower;
    double riseCapacitance, fallCapacitance;
    double leakageLow, leakageHigh;  // nW, states !A and A
};

const AnchorFigures low075{
    0.75,
    {{0.04667, 0.06044, 0.2079}, {0.05944, 0.07489, 0.2297}, {0.08222, 0.1002, 0.2666}, {0.1175, 0.139, 0.3204}},
    {{0.01872, 0.03785, 0.2953}, {0.02303, 0.04327, 0.3057}, {0.03177, 0.05373, 0.3238}, {0.04744, 0.07168, 0.3518}},
    {{0.04118, 0.05335, 0.1802}, {0.05235, 0.06607, 0.1999}, {0.07224, 0.08836, 0.2328}, {0.1031, 0.1223, 0.2809}},
    {{0.01653, 0.03314, 0.2565}, {0.02021, 0.03779, 0.2654}, {0.02765, 0.04673, 0.281}, {0.04099, 0.06205, 0.3052}},
    {{0.002724, 0.002981, 0.005957},
     {0.00292, 0.003198, 0.006514},
     {0.003239, 0.00356, 0.007556},
     {0.003687, 0.004083, 0.00927}},
    {{0.002206, 0.002415, 0.004825},
     {0.002365, 0.002591, 0.005276},
     {0.002623, 0.002884, 0.006121},
     {0.002987, 0.003307, 0.007509}},
    0.01712,
    0.01655,
    0.0318,
    0.1262};

const AnchorFigures high085{
    0.85,
    {{0.02577, 0.0329, 0.1067}, {0.03333, 0.04138, 0.1192}, {0.04425, 0.05346, 0.1365}, {0.06374, 0.07476, 0.1658}},
    {{0.01012, 0.01972, 0.1466}, {0.01283, 0.02305, 0.1526}, {0.01723, 0.02823, 0.1613}, {0.02626, 0.03846, 0.1768}},
    {{0.0212, 0.02688, 0.08287}, {0.0276, 0.03408, 0.09362}, {0.03684, 0.04432, 0.1084}, {0.05334, 0.06238, 0.1333}},
    {{0.008225, 0.01558, 0.1114}, {0.01054, 0.01839, 0.1165}, {0.01431, 0.02279, 0.1237}, {0.02207, 0.03152, 0.1367}},
    {{0.003309, 0.003623, 0.007172},
     {0.003499, 0.003829, 0.007651},
     {0.00375, 0.004108, 0.008367},
     {0.00416, 0.004573, 0.009706}},
    {{0.002681, 0.002935, 0.005809},
     {0.002834, 0.003102, 0.006198},
     {0.003038, 0.003328, 0.006777},
     {0.00337, 0.003704, 0.007862}},
    0.01735,
    0.01671,
    0.0404,
    0.1517};

// An anchor's tables over its own slews, naming the set's grid
CellTables inverterTables(const std::string& corner, const AnchorFigures& figures, const std::vector<double>& slews) {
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
    arc.index_1 = slews;
    arc.index_2 = loadAxis;
    arc.set_index_1 = slewAxis;
    arc.set_index_2 = loadAxis;
    arc.cell_rise = figures.cellRise;
    arc.rise_transition = figures.riseTransition;
    arc.cell_fall = figures.cellFall;
    arc.fall_transition = figures.fallTransition;
    arc.rise_power = figures.risePower;
    arc.fall_power = figures.fallPower;
    tables.arcs = {arc};
    tables.leakage = {{"!A", figures.leakageLow}, {"A", figures.leakageHigh}};
    return tables;
}

// An arc's tables without one of their slew rows, and without a set grid
void dropRow(ArcTables& arc, size_t row) {
    arc.index_1.erase(arc.index_1.begin() + row);
    for (Matrix* table : {&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition, &arc.rise_power,
                          &arc.fall_power})
        table->erase(table->begin() + row);
    arc.set_index_1.clear();
    arc.set_index_2.clear();
}

size_t indexOf(const std::vector<double>& axis, double value) {
    for (size_t i = 0; i < axis.size(); ++i)
        if (axis[i] == value) return i;
    throw std::runtime_error("the axis does not hold " + std::to_string(value));
}

// Hand lookups

// The interval of an axis that holds a point; the lower one where the point is an inner index
size_t handInterval(const std::vector<double>& axis, double x) {
    for (size_t i = 0; i + 1 < axis.size(); ++i)
        if (x >= axis[i] && x <= axis[i + 1]) return i;
    throw std::runtime_error("hand lookup at " + std::to_string(x) + " lies outside its axis");
}

// A bilinear lookup written out: each corner of the cell that holds the point, weighed by its shares
struct HandLookup {
    double value;
    size_t row, column;  // the cell's first index along each axis
};

HandLookup handBilinear(const std::vector<double>& index_1, const std::vector<double>& index_2, const Matrix& table,
                        double x1, double x2) {
    size_t i = handInterval(index_1, x1), j = handInterval(index_2, x2);
    double t1 = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i]);
    double t2 = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j]);
    double value = (1 - t1) * (1 - t2) * table[i][j] + (1 - t1) * t2 * table[i][j + 1] +
                   t1 * (1 - t2) * table[i + 1][j] + t1 * t2 * table[i + 1][j + 1];
    return {value, i, j};
}

// The same along one axis
HandLookup handLinear(const std::vector<double>& axis, const std::vector<double>& values, double x) {
    size_t i = handInterval(axis, x);
    double t = (x - axis[i]) / (axis[i + 1] - axis[i]);
    return {(1 - t) * values[i] + t * values[i + 1], i, 0};
}

// One entry at 0.80 V from the hand devices: each anchor's table read at the rescaled point and divided by
// its ratio r = g_arc(V_anchor)/g_arc(0.80 V), the two estimates joined in ln g_arc or in g_arc
struct HandEntry {
    double value;
    double ratioLow, ratioHigh;
    HandLookup low, high;
};

HandEntry handJoin(const std::vector<const HandDevice*>& devices, bool logarithmic,
                   const std::function<HandLookup(double)>& lowLookup,
                   const std::function<HandLookup(double)>& highLookup) {
    double gLow = handArcG(devices, 0.75), gHigh = handArcG(devices, 0.85), gTarget = handArcG(devices, 0.80);
    HandEntry entry{0, gLow / gTarget, gHigh / gTarget, lowLookup(gLow / gTarget), highLookup(gHigh / gTarget)};
    double fromLow = entry.low.value / entry.ratioLow;
    double fromHigh = entry.high.value / entry.ratioHigh;
    double share = logarithmic ? std::log(gTarget / gLow) / std::log(gHigh / gLow) : (gTarget - gLow) / (gHigh - gLow);
    entry.value = fromLow + share * (fromHigh - fromLow);
    return entry;
}

// A delay or transition: the slew rescaled, the load kept
HandEntry handTiming(const std::vector<const HandDevice*>& devices, const std::vector<double>& lowSlews,
                     const Matrix& low, const std::vector<double>& highSlews, const Matrix& high, double slew,
                     double load) {
    auto lowLookup = [&](double ratio) { return handBilinear(lowSlews, loadAxis, low, slew * ratio, load); };
    auto highLookup = [&](double ratio) { return handBilinear(highSlews, loadAxis, high, slew * ratio, load); };
    return handJoin(devices, true, lowLookup, highLookup);
}

// The message of the ScaleError a call throws
std::string scaleFailure(const std::function<void()>& call) {
    try {
        call();
    } catch (const ScaleError& error) {
        return error.what();
    }
    return "no ScaleError";
}

// The number a message gives after a label, or NaN
double numberAfter(const std::string& message, const std::string& label) {
    size_t at = message.find(label);
    if (at == std::string::npos) return std::nan("");
    return std::strtod(message.c_str() + at + label.size(), nullptr);
}

class ScaledCorner : public ::testing::Test {
protected:
    TempFolder folder{"spare-scaling", true};
    std::string build = (folder.path / "build").string();
    std::string emptyPending = (folder.path / "pending_empty").string();
    std::string listedPending = (folder.path / "pending_listed").string();
    std::string lowFile = build + "/tables/tt_125C_0v75/" + inverterName + ".json";
    std::string highFile = build + "/tables/tt_125C_0v85/" + inverterName + ".json";
    std::string scaledFile = build + "/tables/tt_125C_0v80/" + inverterName + ".json";
    Plan plan;
    std::vector<CellDescription> cells;
    std::vector<double> lowSlews, highSlews;  // the anchors' own slews

    void SetUp() override {
        plan = readPlan(root + "/tests/cases/scaling/plan.toml");
        for (const auto& name : plan.cells) cells.push_back(readCellFile(root + "/cells/" + name + ".toml"));
        writeText(emptyPending, "");
        writeText(listedPending, "spare_corner:liberty:" + inverterName +
                                     "/tt_125C_0v80/present  IC past the device fit at 0.80 V\n");

        // Write the devices, extend the set's slews as far as they reach, write the anchors and fit
        writeDevices(0.70, 0.90, 0.70, 0.90);
        AnchorReach reach = anchorReach(plan, anchorSet(), cells, build);
        lowSlews = extended(slewAxis, reach.above);
        highSlews = extended(slewAxis, reach.below);
        writeCellTables(lowFile, inverterTables("tt_125C_0v75", low075, lowSlews));
        writeCellTables(highFile, inverterTables("tt_125C_0v85", high085, highSlews));
        fitScaledCorner(plan, scaled(), cells, options(emptyPending), std::cout);
    }

    const Corner& scaled() const { return plan.corner("tt_125C_0v80"); }
    std::vector<Corner> anchorSet() const { return {plan.corner("tt_125C_0v75"), plan.corner("tt_125C_0v85")}; }
    ScalingOptions options(const std::string& pending) const { return {root, build, pending}; }

    bool scale(const std::string& pending) {
        return scaleCorner(plan, scaled(), cells, ramp, options(pending), std::cout);
    }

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

TEST_F(ScaledCorner, AnchorRowsFollowTheHandDevices) {
    // The greatest ratio at the lower anchor and the least at the upper one, over both output edges
    double riseLow = handG(handPfet, 0.75) / handG(handPfet, 0.80);
    double fallLow = handG(handNfet, 0.75) / handG(handNfet, 0.80);
    double riseHigh = handG(handPfet, 0.85) / handG(handPfet, 0.80);
    double fallHigh = handG(handNfet, 0.85) / handG(handNfet, 0.80);
    std::printf("g ratios: rise %.6f and %.6f, fall %.6f and %.6f\n", riseLow, riseHigh, fallLow, fallHigh);
    AnchorReach reach = anchorReach(plan, anchorSet(), cells, build);
    std::printf("reach: %.9g above, %.9g below\n", reach.above, reach.below);
    expectRelative(reach.above, std::max(riseLow, fallLow), 1e-12);
    expectRelative(reach.below, std::min(riseHigh, fallHigh), 1e-12);
    EXPECT_EQ(reach.lower, std::set<std::string>{"tt_125C_0v75"});
    EXPECT_EQ(reach.upper, std::set<std::string>{"tt_125C_0v85"});

    // One row at either end: 0.056 × 1.75 above and 0.02 / 1.6 below
    EXPECT_EQ(indicesAbove(slewAxis, reach.above, anchorRows), std::vector<double>{0.098});
    EXPECT_EQ(indicesBelow(slewAxis, reach.below, anchorRows), std::vector<double>{0.0125});
    EXPECT_EQ(lowSlews, (std::vector<double>{0.02, 0.032, 0.056, 0.098}));
    EXPECT_EQ(highSlews, (std::vector<double>{0.0125, 0.02, 0.032, 0.056}));

    // The plan's scaled corner lies between other anchors than these
    std::vector<Corner> others = {parseCorner("tt_025C_0v75"), parseCorner("tt_025C_0v85")};
    for (auto& anchor : others) anchor.role = "anchor";
    AnchorReach none = anchorReach(plan, others, cells, build);
    EXPECT_EQ(none.above, 1);
    EXPECT_EQ(none.below, 1);
    EXPECT_TRUE(none.lower.empty());
    EXPECT_TRUE(none.upper.empty());
}

TEST_F(ScaledCorner, EntriesFollowTheHandArithmetic) {
    ASSERT_TRUE(scale(emptyPending));
    ASSERT_TRUE(fs::exists(scaledFile));
    CellTables result = readCellTables(scaledFile);
    EXPECT_EQ(result.corner, "tt_125C_0v80");
    EXPECT_DOUBLE_EQ(result.voltage, 0.80);
    EXPECT_DOUBLE_EQ(result.temperature, 125);
    ASSERT_EQ(result.arcs.size(), 1u);
    const ArcTables& arc = result.arcs[0];
    EXPECT_EQ(arc.index_1, slewAxis);
    EXPECT_EQ(arc.index_2, loadAxis);
    EXPECT_TRUE(arc.set_index_1.empty());
    EXPECT_TRUE(arc.set_index_2.empty());

    // One entry per output edge. The first's lookup at 0.75 V falls in the row above the set's grid, the
    // second's at 0.85 V in the row below it.
    struct Entry {
        std::string table;
        const std::vector<const HandDevice*>* devices;
        const std::vector<const HandDevice*>* other;
        size_t row, column;
        const Matrix* low;
        const Matrix* high;
        double scaled;
        size_t lowInterval, highInterval;
    };
    for (const Entry& entry : {Entry{"cell_rise", &inverterRise, &inverterFall, 2, 1, &low075.cellRise,
                                     &high085.cellRise, arc.cell_rise[2][1], 2, 2},
                               Entry{"fall_transition", &inverterFall, &inverterRise, 0, 2, &low075.fallTransition,
                                     &high085.fallTransition, arc.fall_transition[0][2], 1, 0}}) {
        double slew = slewAxis[entry.row], load = loadAxis[entry.column];
        HandEntry hand = handTiming(*entry.devices, lowSlews, *entry.low, highSlews, *entry.high, slew, load);
        std::printf("%s (%zu, %zu): r %.6f and %.6f, lookups %.9g ns at %.6g ns and %.9g ns at %.6g ns, "
                    "hand %.9g ns, scaled %.9g ns\n",
                    entry.table.c_str(), entry.row + 1, entry.column + 1, hand.ratioLow, hand.ratioHigh,
                    hand.low.value, slew * hand.ratioLow, hand.high.value, slew * hand.ratioHigh, hand.value,
                    entry.scaled);
        EXPECT_EQ(hand.low.row, entry.lowInterval) << entry.table;
        EXPECT_EQ(hand.high.row, entry.highInterval) << entry.table;
        expectRelative(entry.scaled, hand.value, 1e-12);

        // The other edge's device gives a value this test tells apart
        HandEntry crossed = handTiming(*entry.other, lowSlews, *entry.low, highSlews, *entry.high, slew, load);
        std::printf("%s with the other edge's g: %.9g ns\n", entry.table.c_str(), crossed.value);
        EXPECT_GT(std::fabs(crossed.value - entry.scaled), 1e-4 * hand.value) << entry.table;
    }
}

TEST_F(ScaledCorner, LeakageCapacitanceAndEnergy) {
    ASSERT_TRUE(scale(emptyPending));
    CellTables result = readCellTables(scaledFile);
    ASSERT_EQ(result.arcs.size(), 1u);
    const ArcTables& arc = result.arcs[0];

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

    // Capacitance linear in V, halfway here
    auto linear = [](double low, double high) { return low + (high - low) * (0.80 - 0.75) / (0.85 - 0.75); };
    ASSERT_EQ(result.pins.size(), 1u);
    EXPECT_EQ(result.pins[0].name, "A");
    expectRelative(result.pins[0].rise_capacitance, linear(low075.riseCapacitance, high085.riseCapacitance), 1e-12);
    expectRelative(result.pins[0].fall_capacitance, linear(low075.fallCapacitance, high085.fallCapacitance), 1e-12);
    expectRelative(result.pins[0].rise_capacitance, 0.017235, 1e-12);

    // Internal energy linear in V at the set's points, which are rows further down at 0.85 V
    ASSERT_EQ(arc.rise_power.size(), slewAxis.size());
    for (size_t r = 0; r < slewAxis.size(); ++r) {
        size_t lowRow = indexOf(lowSlews, slewAxis[r]), highRow = indexOf(highSlews, slewAxis[r]);
        for (size_t c = 0; c < loadAxis.size(); ++c) {
            expectRelative(arc.rise_power[r][c], linear(low075.risePower[lowRow][c], high085.risePower[highRow][c]),
                           1e-12);
            expectRelative(arc.fall_power[r][c], linear(low075.fallPower[lowRow][c], high085.fallPower[highRow][c]),
                           1e-12);
        }
    }
    std::printf("rise_power (3, 2): %.9g pJ from %.9g and %.9g pJ\n", arc.rise_power[2][1], low075.risePower[2][1],
                high085.risePower[3][1]);
}

TEST_F(ScaledCorner, SupplyOnAnAnchorGivesItsEntries) {
    // The plan cannot name a scaled corner on an anchor's supply: the two corners share a name
    std::string onAnchor = (folder.path / "on_anchor.toml").string();
    writeText(onAnchor, "kit = \"sky130A\"\nlibrary = \"sky130_fd_sc_hd\"\ncells = [\"" + inverterName + "\"]\n\n"
                        "[[corner]]\nname = \"tt_125C_0v75\"\nrole = \"anchor\"\n\n"
                        "[[corner]]\nname = \"tt_125C_0v85\"\nrole = \"anchor\"\n\n"
                        "[[corner]]\nname = \"tt_125C_0v75\"\nrole = \"scaled\"\n\n"
                        "[devices]\ncells = [\"" + inverterName + "\"]\nprocesses = [\"tt\"]\n"
                        "temperatures = [25, 125]\ndrain = [0.6, 1.0]\nleakage_drain = [0.7, 0.8, 0.9]\n"
                        "window = [0.70, 0.90]\n");
    std::string message = runtimeFailure([&] { readPlan(onAnchor); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find("corner tt_125C_0v75 is listed twice"), std::string::npos) << message;

    // So check it on the functions: at a ratio of 1 each anchor's lookup is its own entry, and the join gives
    // the other anchor no weight
    DeviceModels models(build, "tt");
    const Arc& description = cells[0].arcs[0];
    const ArcTables low = readCellTables(lowFile).arcs[0];
    const ArcTables high = readCellTables(highFile).arcs[0];
    int checked = 0;
    for (const auto& [name, table] : timingTables) {
        bool rising = name == "cell_rise" || name == "rise_transition";
        double gLow = arcFactor(models, description, rising, 125, 0.75);
        double gHigh = arcFactor(models, description, rising, 125, 0.85);
        for (double slew : slewAxis) {
            for (size_t c = 0; c < loadAxis.size(); ++c) {
                double lowEntry = (low.*table)[indexOf(low.index_1, slew)][c];
                double highEntry = (high.*table)[indexOf(high.index_1, slew)][c];
                double fromLow = similarityEntry(low.index_1, low.index_2, low.*table, slew, loadAxis[c], gLow / gLow);
                double fromHigh =
                    similarityEntry(high.index_1, high.index_2, high.*table, slew, loadAxis[c], gHigh / gHigh);
                EXPECT_EQ(fromLow, lowEntry) << name << " " << slew;
                EXPECT_EQ(fromHigh, highEntry) << name << " " << slew;
                EXPECT_EQ(joinInLogG(fromLow, highEntry, gLow, gHigh, gLow), lowEntry) << name << " " << slew;
                EXPECT_EQ(joinInLogG(lowEntry, fromHigh, gLow, gHigh, gHigh), highEntry) << name << " " << slew;
                ++checked;
            }
        }
    }
    std::printf("%d entries of each anchor returned as they stand\n", checked);
    EXPECT_EQ(checked, 36);
}

TEST_F(ScaledCorner, LookupPastTheAnchorRowsNamesThePoint) {
    // The 0.75 V anchor without its row above the set's grid: cell_rise's last set row reaches past 0.056 ns
    CellTables low = inverterTables("tt_125C_0v75", low075, lowSlews);
    dropRow(low.arcs[0], 3);
    writeCellTables(lowFile, low);
    std::string message = scaleFailure([&] { scale(emptyPending); });
    std::printf("%s\n", message.c_str());
    double reached = slewAxis.back() * handG(handPfet, 0.75) / handG(handPfet, 0.80);
    std::printf("hand: 0.056 ns × %.6f = %.6g ns\n", reached / slewAxis.back(), reached);
    for (const std::string& part : {"tt_125C_0v80 " + inverterName + " A-Y cell_rise from tt_125C_0v75",
                                    std::string("past the last slew, 0.056 ns")})
        EXPECT_NE(message.find(part), std::string::npos) << part << "\n" << message;
    expectRelative(numberAfter(message, "lookup at "), reached, 1e-5);
    EXPECT_FALSE(fs::exists(scaledFile));

    // The 0.85 V anchor without its row below: the first set row reaches before 0.02 ns
    writeCellTables(lowFile, inverterTables("tt_125C_0v75", low075, lowSlews));
    CellTables high = inverterTables("tt_125C_0v85", high085, highSlews);
    dropRow(high.arcs[0], 0);
    writeCellTables(highFile, high);
    message = scaleFailure([&] { scale(emptyPending); });
    std::printf("%s\n", message.c_str());
    reached = slewAxis.front() * handG(handPfet, 0.85) / handG(handPfet, 0.80);
    std::printf("hand: 0.02 ns × %.6f = %.6g ns\n", reached / slewAxis.front(), reached);
    for (const std::string& part : {"tt_125C_0v80 " + inverterName + " A-Y cell_rise from tt_125C_0v85",
                                    std::string("before the first slew, 0.02 ns")})
        EXPECT_NE(message.find(part), std::string::npos) << part << "\n" << message;
    expectRelative(numberAfter(message, "lookup at "), reached, 1e-5);
    EXPECT_FALSE(fs::exists(scaledFile));

    // Both rows back
    writeCellTables(highFile, inverterTables("tt_125C_0v85", high085, highSlews));
    EXPECT_TRUE(scale(emptyPending));
}

TEST_F(ScaledCorner, SupplyJustPastTheIcRangeIsNotWritten) {
    // Both windows end just below 0.80 V
    writeDevices(0.70, 0.7999, 0.70, 0.7999);
    EXPECT_FALSE(scale(emptyPending));
    EXPECT_FALSE(fs::exists(scaledFile));

    // Listed as left out, still not written
    EXPECT_TRUE(scale(listedPending));
    EXPECT_FALSE(fs::exists(scaledFile));

    // Just inside
    writeDevices(0.70, 0.8001, 0.70, 0.8001);
    EXPECT_TRUE(scale(emptyPending));
    EXPECT_TRUE(fs::exists(scaledFile));
}

TEST_F(ScaledCorner, OneDeviceOutsideItsRangeIsEnough) {
    // The pfet alone ends below the supply
    writeDevices(0.70, 0.90, 0.70, 0.7999);
    EXPECT_FALSE(scale(emptyPending));
    EXPECT_FALSE(fs::exists(scaledFile));

    // The nfet alone starts above it
    writeDevices(0.8001, 0.90, 0.70, 0.90);
    EXPECT_FALSE(scale(emptyPending));
    EXPECT_FALSE(fs::exists(scaledFile));

    // Both start just below it
    writeDevices(0.7999, 0.90, 0.7999, 0.90);
    EXPECT_TRUE(scale(emptyPending));
    EXPECT_TRUE(fs::exists(scaledFile));
}

TEST_F(ScaledCorner, MissingInputsFail) {
    // No device model
    fs::remove(build + "/devices/tt/pfet_01v8_hvt_1p00.json");
    std::string message = runtimeFailure([&] { scale(emptyPending); });
    EXPECT_NE(message.find("pfet_01v8_hvt_1p00.json is missing"), std::string::npos) << message;
    writeDevices(0.70, 0.90, 0.70, 0.90);

    // The compact fits are no input of the scale stage
    fs::remove(build + "/model/tt_125C.json");
    EXPECT_TRUE(scale(emptyPending));
    fs::remove(scaledFile);

    // No anchor table
    fs::remove(highFile);
    EXPECT_THROW(scale(emptyPending), std::runtime_error);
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

// The enable's pulse width takes both output edges' chains
const std::vector<const HandDevice*> enableBoth = {&handNfet, &latchPfet055, &latchSpecial036, &handPfet,
                                                   &handNfet, &latchPfet042, &latchNfet065};

// The compact form an anchor's arc table is taken from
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

// SLEEP_B and D transitions of the set's constraint grid
const std::vector<double> enableSlews = {0.01, 0.1, 0.5};
const std::vector<double> dataSlews = {0.02, 0.15, 0.6};

// Anchor figures of the latch over the anchor's own transitions: the set's three and one past them along both
// axes, above at 0.75 V and below at 0.85 V. Every constraint entry differs from every other, none on a plane.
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
    {{0.1666, 0.2125, 0.3489, 0.8238},
     {0.1498, 0.1963, 0.3342, 0.8155},
     {0.09287, 0.1413, 0.2864, 0.7959},
     {-0.1306, -0.07187, 0.1085, 0.7595}},
    {{0.2217, 0.2597, 0.3726, 0.7656},
     {0.2075, 0.246, 0.3601, 0.7584},
     {0.1593, 0.1995, 0.3195, 0.7414},
     {-0.02969, 0.01895, 0.1685, 0.7084}},
    {{-0.03712, -0.0799, -0.2068, -0.6489},
     {-0.01714, -0.06027, -0.1884, -0.6352},
     {0.05093, 0.006268, -0.1271, -0.5952},
     {0.318, 0.2657, 0.1061, -0.4683}},
    {{-0.07704, -0.1119, -0.2153, -0.5754},
     {-0.05899, -0.09412, -0.1984, -0.5623},
     {0.002507, -0.03381, -0.1423, -0.5226},
     {0.2441, 0.2016, 0.07245, -0.3905}},
    {0.2997, 0.3136, 0.365, 0.5841},
    {0.0512, 0.0689, 0.0547, 0.0733, 0.0495, 0.0702}};

const LatchAnchor latchHigh085{
    0.85,
    {{"D", 0.001781, 0.001722}, {"SLEEP_B", 0.001869, 0.001801}},
    {{0.07467, 0.0816, 0.1241, 0.2501},
     {0.07256, 0.0795, 0.1221, 0.2485},
     {0.05763, 0.0647, 0.1083, 0.2381},
     {0.006741, 0.01441, 0.06245, 0.2077}},
    {{0.1, 0.1058, 0.1409, 0.2452},
     {0.09826, 0.104, 0.1392, 0.2438},
     {0.08564, 0.09149, 0.1276, 0.235},
     {0.04261, 0.04896, 0.08875, 0.2091}},
    {{-0.01558, -0.02203, -0.06158, -0.1789},
     {-0.01306, -0.01952, -0.05915, -0.1767},
     {0.004754, -0.001808, -0.04219, -0.1624},
     {0.06546, 0.05846, 0.01474, -0.117}},
    {{-0.03419, -0.03945, -0.07166, -0.1672},
     {-0.03192, -0.03721, -0.06946, -0.1652},
     {-0.01584, -0.02118, -0.05404, -0.1518},
     {0.03897, 0.03328, -0.002183, -0.109}},
    {0.1305, 0.1321, 0.1449, 0.1922},
    {0.0634, 0.0841, 0.0671, 0.0902, 0.0612, 0.0866}};

// An anchor's own axes: the set's with the rows past it
struct LatchAxes {
    std::vector<double> slews, enable, data;
};

LatchAxes latchAxes(double reach) {
    return {extended(slewAxis, reach), extended(enableSlews, reach), extended(dataSlews, reach)};
}

// An arc's tables are the compact form itself over the anchor's own slews, so that its fit meets them
ArcTables handArc(const std::string& related, const std::string& sense, const std::string& type,
                  const ArcForms& forms, double v, double energyScale, const std::vector<double>& slews) {
    ArcTables arc;
    arc.related_pin = related;
    arc.pin = "Q";
    arc.timing_sense = sense;
    arc.timing_type = type;
    arc.index_1 = slews;
    arc.index_2 = loadAxis;
    arc.set_index_1 = slewAxis;
    arc.set_index_2 = loadAxis;

    // Timing from the compact form at this supply
    auto table = [&](const HandForm& form) {
        Matrix values(slews.size(), std::vector<double>(loadAxis.size()));
        for (size_t r = 0; r < slews.size(); ++r)
            for (size_t c = 0; c < loadAxis.size(); ++c) values[r][c] = handCompact(form, slews[r], loadAxis[c], v);
        return values;
    };
    arc.cell_rise = table(forms.cellRise);
    arc.rise_transition = table(forms.riseTransition);
    arc.cell_fall = table(forms.cellFall);
    arc.fall_transition = table(forms.fallTransition);

    // Internal energy growing with V², slew and load
    arc.rise_power = Matrix(slews.size(), std::vector<double>(loadAxis.size()));
    arc.fall_power = arc.rise_power;
    for (size_t r = 0; r < slews.size(); ++r) {
        for (size_t c = 0; c < loadAxis.size(); ++c) {
            double energy = energyScale * v * v * (0.0031 + 0.0012 * slews[r] + 0.041 * loadAxis[c]);
            arc.rise_power[r][c] = energy;
            arc.fall_power[r][c] = 0.83 * energy;
        }
    }
    return arc;
}

ConstraintTables handConstraint(const std::string& type, const LatchAxes& axes, const Matrix& rise,
                                const Matrix& fall) {
    ConstraintTables constraint;
    constraint.related_pin = "SLEEP_B";
    constraint.pin = "D";
    constraint.timing_type = type;
    constraint.index_1 = axes.enable;
    constraint.index_2 = axes.data;
    constraint.rise_constraint = rise;
    constraint.fall_constraint = fall;
    constraint.set_index_1 = enableSlews;
    constraint.set_index_2 = dataSlews;
    return constraint;
}

CellTables latchTables(const std::string& corner, const LatchAnchor& figures, const LatchAxes& axes) {
    CellTables tables;
    tables.cell = latchName;
    tables.corner = corner;
    tables.process = "tt";
    tables.voltage = figures.voltage;
    tables.temperature = 125;
    tables.pins = figures.pins;
    tables.arcs = {handArc("D", "positive_unate", "combinational", dataForms, figures.voltage, 1.0, axes.slews),
                   handArc("SLEEP_B", "non_unate", "rising_edge", enableForms, figures.voltage, 1.37, axes.slews)};
    tables.constraints = {handConstraint("setup_falling", axes, figures.setupRise, figures.setupFall),
                          handConstraint("hold_falling", axes, figures.holdRise, figures.holdFall)};
    tables.pulses = {{"SLEEP_B", axes.enable, figures.pulse, enableSlews}};
    for (size_t k = 0; k < latchStates.size(); ++k) tables.leakage.push_back({latchStates[k], figures.leakage[k]});
    return tables;
}

std::string latchAnchorFile(const std::string& build, const std::string& corner) {
    return build + "/tables/" + corner + "/" + latchName + ".json";
}

class ScaledLatch : public ::testing::Test {
protected:
    TempFolder folder{"spare-scaling-latch", true};
    std::string build = (folder.path / "build").string();
    std::string emptyPending = (folder.path / "pending_empty").string();
    std::string scaledFile = build + "/tables/tt_125C_0v80/" + latchName + ".json";
    Plan plan;
    std::vector<CellDescription> cells;
    LatchAxes lowAxes, highAxes;

    void SetUp() override {
        plan = readPlan(root + "/tests/cases/scaling/latch_plan.toml");
        ASSERT_EQ(plan.cells, std::vector<std::string>{latchName});
        cells.push_back(readCellFile(latchFile));
        writeText(emptyPending, "");

        // Write the devices, extend the set's axes as far as they reach, write the anchors and fit
        for (const HandDevice* device : latchDevices) writeHandDevice(build, *device, 0.70, 0.90);
        AnchorReach reach = anchorReach(plan, {plan.corner("tt_125C_0v75"), plan.corner("tt_125C_0v85")}, cells, build);
        lowAxes = latchAxes(reach.above);
        highAxes = latchAxes(reach.below);
        writeCellTables(latchAnchorFile(build, "tt_125C_0v75"), latchTables("tt_125C_0v75", latchLow075, lowAxes));
        writeCellTables(latchAnchorFile(build, "tt_125C_0v85"), latchTables("tt_125C_0v85", latchHigh085, highAxes));
        fitScaledCorner(plan, scaled(), cells, options(), std::cout);
    }

    const Corner& scaled() const { return plan.corner("tt_125C_0v80"); }
    ScalingOptions options() const { return {root, build, emptyPending}; }
    nlohmann::json model() const { return readJson(build + "/model/tt_125C.json"); }
    bool scale() { return scaleCorner(plan, scaled(), cells, ramp, options(), std::cout); }

    CellTables scaledTables() {
        if (!scale()) throw std::runtime_error("scaleCorner did not pass");
        return readCellTables(scaledFile);
    }

    // A setup or hold entry from the hand devices: both transitions rescaled, joined in g
    HandEntry handEntry(const std::vector<const HandDevice*>& devices, const Matrix& low, const Matrix& high,
                        double enableSlew, double dataSlew) const {
        auto lowLookup = [&](double ratio) {
            return handBilinear(lowAxes.enable, lowAxes.data, low, enableSlew * ratio, dataSlew * ratio);
        };
        auto highLookup = [&](double ratio) {
            return handBilinear(highAxes.enable, highAxes.data, high, enableSlew * ratio, dataSlew * ratio);
        };
        return handJoin(devices, false, lowLookup, highLookup);
    }

    // The enable's intrinsic width from the hand devices, joined in g
    HandEntry handWidth(double slew) const {
        auto lowLookup = [&](double ratio) { return handLinear(lowAxes.enable, latchLow075.pulse, slew * ratio); };
        auto highLookup = [&](double ratio) { return handLinear(highAxes.enable, latchHigh085.pulse, slew * ratio); };
        return handJoin(enableBoth, false, lowLookup, highLookup);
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

TEST_F(ScaledLatch, FactorsSumTheirChains) {
    DeviceModels models(build, "tt");
    const CellDescription& latch = cells[0];
    for (double v : {0.75, 0.80, 0.85}) {
        double rising = constraintFactor(models, latch, true, 125, v);
        double falling = constraintFactor(models, latch, false, 125, v);
        double pulse = pulseFactor(models, latch, 125, v);
        std::printf("%.2f V: g_arc %.6g ns/pF for a rising D, %.6g for a falling D, %.6g for the pulse\n", v, rising,
                    falling, pulse);
        expectRelative(rising, handArcG(dataRise, v), 1e-12);
        expectRelative(falling, handArcG(dataFall, v), 1e-12);
        expectRelative(pulse, handArcG(enableBoth, v), 1e-12);
    }
}

TEST_F(ScaledLatch, ConstraintsAndPulseFollowTheHandArithmetic) {
    CellTables result = scaledTables();
    ASSERT_EQ(result.constraints.size(), 2u);
    const ConstraintTables* setup = constraintOf(result, "setup_falling");
    const ConstraintTables* hold = constraintOf(result, "hold_falling");
    ASSERT_NE(setup, nullptr);
    ASSERT_NE(hold, nullptr);
    EXPECT_EQ(setup->related_pin, "SLEEP_B");
    EXPECT_EQ(setup->pin, "D");
    EXPECT_EQ(setup->index_1, enableSlews);
    EXPECT_EQ(setup->index_2, dataSlews);
    EXPECT_TRUE(setup->set_index_1.empty());
    EXPECT_EQ(hold->index_1, enableSlews);
    EXPECT_EQ(hold->index_2, dataSlews);

    // g_arc of D to Q: a rising D stores a rising Q through the data rise chain, a falling D a falling one.
    // The first entry's lookups fall past the set's enable axis at 0.75 V and before its data axis at
    // 0.85 V, the second's the other way round.
    struct Entry {
        std::string name;
        const std::vector<const HandDevice*>* devices;
        const std::vector<const HandDevice*>* other;
        size_t row, column;
        const Matrix* low;
        const Matrix* high;
        double scaled;
        size_t lowRow, lowColumn, highRow, highColumn;  // the cells the lookups fall in
    };
    for (const Entry& entry :
         {Entry{"setup rise (3, 1)", &dataRise, &dataFall, 2, 0, &latchLow075.setupRise, &latchHigh085.setupRise,
                setup->rise_constraint[2][0], 2, 0, 2, 0},
          Entry{"hold fall (1, 3)", &dataFall, &dataRise, 0, 2, &latchLow075.holdFall, &latchHigh085.holdFall,
                hold->fall_constraint[0][2], 0, 2, 0, 2},
          Entry{"hold rise (2, 2)", &dataRise, &dataFall, 1, 1, &latchLow075.holdRise, &latchHigh085.holdRise,
                hold->rise_constraint[1][1], 1, 1, 1, 1}}) {
        double enableSlew = enableSlews[entry.row], dataSlew = dataSlews[entry.column];
        HandEntry hand = handEntry(*entry.devices, *entry.low, *entry.high, enableSlew, dataSlew);
        std::printf("%s: r %.6f and %.6f, lookups %.9g ns and %.9g ns, hand %.9g ns, scaled %.9g ns\n",
                    entry.name.c_str(), hand.ratioLow, hand.ratioHigh, hand.low.value, hand.high.value, hand.value,
                    entry.scaled);
        EXPECT_EQ(hand.low.row, entry.lowRow) << entry.name;
        EXPECT_EQ(hand.low.column, entry.lowColumn) << entry.name;
        EXPECT_EQ(hand.high.row, entry.highRow) << entry.name;
        EXPECT_EQ(hand.high.column, entry.highColumn) << entry.name;
        EXPECT_NEAR(entry.scaled, hand.value, 1e-12) << entry.name;

        // The other data edge's g gives a value this test tells apart
        HandEntry crossed = handEntry(*entry.other, *entry.low, *entry.high, enableSlew, dataSlew);
        std::printf("%s with the other data edge's g: %.9g ns\n", entry.name.c_str(), crossed.value);
        EXPECT_GT(std::fabs(crossed.value - entry.scaled), 1e-5) << entry.name;
    }
    EXPECT_LT(hold->fall_constraint[0][2], 0);

    // The pulse width in g_arc of the enable, both output edges summed, floored by the full ramp
    ASSERT_EQ(result.pulses.size(), 1u);
    const PulseTables& pulse = result.pulses[0];
    EXPECT_EQ(pulse.pin, "SLEEP_B");
    EXPECT_EQ(pulse.index_1, enableSlews);
    EXPECT_TRUE(pulse.set_index_1.empty());
    ASSERT_EQ(pulse.high.size(), enableSlews.size());
    for (size_t i = 0; i < enableSlews.size(); ++i) {
        double slew = enableSlews[i];
        HandEntry intrinsic = handWidth(slew);
        double full = slew / (0.8 - 0.2);
        double expected = std::max(full, intrinsic.value);
        std::printf("pulse at %.3g ns: r %.6f and %.6f, intrinsic %.9g ns, ramp %.9g ns, hand %.9g ns, "
                    "scaled %.9g ns\n",
                    slew, intrinsic.ratioLow, intrinsic.ratioHigh, intrinsic.value, full, expected, pulse.high[i]);
        EXPECT_NEAR(pulse.high[i], expected, 1e-12) << slew;
    }

    // The intrinsic width holds at the first slew, the ramp at the last
    EXPECT_GT(handWidth(enableSlews.front()).value, enableSlews.front() / 0.6);
    EXPECT_LT(handWidth(enableSlews.back()).value, enableSlews.back() / 0.6);
}

TEST_F(ScaledLatch, ConstraintsAtAnAnchorSupply) {
    // At a ratio of 1 each anchor's lookup is its own entry, and the join gives the other anchor no weight
    DeviceModels models(build, "tt");
    const CellDescription& latch = cells[0];
    CellTables low = readCellTables(latchAnchorFile(build, "tt_125C_0v75"));
    CellTables high = readCellTables(latchAnchorFile(build, "tt_125C_0v85"));
    int checked = 0;
    for (size_t k = 0; k < low.constraints.size(); ++k) {
        const ConstraintTables& a = low.constraints[k];
        const ConstraintTables& b = high.constraints[k];
        for (bool rising : {true, false}) {
            double gLow = constraintFactor(models, latch, rising, 125, 0.75);
            double gHigh = constraintFactor(models, latch, rising, 125, 0.85);
            const Matrix& lowTable = rising ? a.rise_constraint : a.fall_constraint;
            const Matrix& highTable = rising ? b.rise_constraint : b.fall_constraint;
            for (double enableSlew : enableSlews) {
                for (double dataSlew : dataSlews) {
                    double lowEntry = lowTable[indexOf(a.index_1, enableSlew)][indexOf(a.index_2, dataSlew)];
                    double highEntry = highTable[indexOf(b.index_1, enableSlew)][indexOf(b.index_2, dataSlew)];
                    double fromLow =
                        similarityConstraint(a.index_1, a.index_2, lowTable, enableSlew, dataSlew, gLow / gLow);
                    double fromHigh =
                        similarityConstraint(b.index_1, b.index_2, highTable, enableSlew, dataSlew, gHigh / gHigh);
                    EXPECT_EQ(fromLow, lowEntry) << a.timing_type << " " << enableSlew << " " << dataSlew;
                    EXPECT_EQ(fromHigh, highEntry) << a.timing_type << " " << enableSlew << " " << dataSlew;
                    EXPECT_EQ(joinInG(fromLow, highEntry, gLow, gHigh, gLow), lowEntry);
                    EXPECT_EQ(joinInG(lowEntry, fromHigh, gLow, gHigh, gHigh), highEntry);
                    ++checked;
                }
            }
        }
    }

    // The pulse width's intrinsic part the same way
    double gLow = pulseFactor(models, latch, 125, 0.75), gHigh = pulseFactor(models, latch, 125, 0.85);
    const PulseTables& a = low.pulses[0];
    const PulseTables& b = high.pulses[0];
    for (double slew : enableSlews) {
        double lowEntry = a.high[indexOf(a.index_1, slew)], highEntry = b.high[indexOf(b.index_1, slew)];
        double fromLow = similarityWidth(a.index_1, a.high, slew, gLow / gLow);
        double fromHigh = similarityWidth(b.index_1, b.high, slew, gHigh / gHigh);
        EXPECT_EQ(fromLow, lowEntry) << slew;
        EXPECT_EQ(fromHigh, highEntry) << slew;
        EXPECT_EQ(joinInG(fromLow, highEntry, gLow, gHigh, gLow), lowEntry) << slew;
        EXPECT_EQ(joinInG(lowEntry, fromHigh, gLow, gHigh, gHigh), highEntry) << slew;
        ++checked;
    }
    std::printf("%d constraint and pulse entries of each anchor returned as they stand\n", checked);
    EXPECT_EQ(checked, 39);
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
    CellTables high = latchTables("tt_125C_0v85", latchHigh085, highAxes);

    // A D transition of the set's grid that moved at the high anchor
    CellTables moved = high;
    moved.constraints[0].set_index_2[1] = 0.16;
    moved.constraints[0].index_2[2] = 0.16;
    writeCellTables(highFile, moved);
    std::string message = runtimeFailure([&] { scale(); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find(latchName + " setup_falling of D"), std::string::npos) << message;
    EXPECT_NE(message.find("do not share one grid"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(scaledFile));

    // A SLEEP_B transition of the pulse width
    CellTables pulse = high;
    pulse.pulses[0].set_index_1[2] = 0.6;
    pulse.pulses[0].index_1[3] = 0.6;
    writeCellTables(highFile, pulse);
    message = runtimeFailure([&] { scale(); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find(latchName + " min_pulse_width of SLEEP_B"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(scaledFile));

    // A hold table missing at one anchor
    CellTables missing = high;
    missing.constraints.pop_back();
    writeCellTables(highFile, missing);
    message = runtimeFailure([&] { scale(); });
    EXPECT_NE(message.find(latchName + ": the anchors hold different constraints"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(scaledFile));

    // The same grid again scales
    writeCellTables(highFile, high);
    EXPECT_TRUE(scale());
    EXPECT_TRUE(fs::exists(scaledFile));
}

// Plan, cell file, pending list and accuracy bound tests

#include <cstdio>

#include <gtest/gtest.h>

#include "plan/accuracy.h"
#include "plan/cell_file.h"
#include "plan/pending.h"
#include "plan/plan.h"
#include "spice/kit.h"

using namespace spare;

namespace {

const std::string root = SPARE_SOURCE_DIR;

template <typename Error, typename Call>
std::string failure(Call call) {
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(Plan, ReadsTheCiPlan) {
    Plan plan = readPlan(root + "/plans/ci.toml");
    EXPECT_EQ(plan.kit, "sky130A");
    ASSERT_EQ(plan.corners.size(), 5u);
    EXPECT_EQ(plan.corners[0].process, "ss");
    EXPECT_DOUBLE_EQ(plan.corners[0].temperature, -40);
    EXPECT_DOUBLE_EQ(plan.corners[0].voltage, 1.28);
    EXPECT_EQ(plan.corners[0].role, "direct");

    // Two scaled corners between the same two anchors, each checked by direct runs
    for (const char* name : {"tt_125C_0v80", "tt_125C_0v82"}) {
        const Corner& scaled = plan.corner(name);
        EXPECT_EQ(scaled.role, "scaled") << name;
        EXPECT_TRUE(scaled.verify) << name;
        EXPECT_EQ(scaled.anchors, (std::vector<std::string>{"tt_125C_0v75", "tt_125C_0v85"})) << name;
    }
}

TEST(Plan, DriverAndPinCapacitance) {
    Plan plan = readPlan(root + "/plans/ci.toml");
    EXPECT_EQ(plan.driver, "sky130_fd_sc_hd__lpflow_clkinvkapwr_8");
    EXPECT_EQ(plan.pinCapacitance, "thresholds");
    EXPECT_EQ(readPlan(root + "/tests/cases/plans/roles_good.toml").driver, "");

    std::string path = root + "/tests/cases/plans/driver_not_a_cell.toml";
    std::string message = failure<PlanError>([&] { readPlan(path); });
    EXPECT_NE(message.find(path + ":5"), std::string::npos) << message;
    path = root + "/tests/cases/plans/pin_capacitance_unknown.toml";
    message = failure<PlanError>([&] { readPlan(path); });
    EXPECT_NE(message.find(path + ":6"), std::string::npos) << message;
}

TEST(Plan, GarbledPlanNamesFileAndLine) {
    std::string path = root + "/tests/cases/plans/garbled.toml";
    std::string message = failure<PlanError>([&] { readPlan(path); });
    EXPECT_NE(message.find(path + ":6"), std::string::npos) << message;
}

TEST(Plan, BadCornerNameNamesFileAndLine) {
    std::string path = root + "/tests/cases/plans/bad_corner.toml";
    std::string message = failure<PlanError>([&] { readPlan(path); });
    EXPECT_NE(message.find(path + ":6"), std::string::npos) << message;
    EXPECT_NE(message.find("ss_minus40_1v28"), std::string::npos) << message;
}

TEST(Plan, MissingPlanFails) {
    EXPECT_THROW(readPlan(root + "/tests/cases/plans/absent.toml"), PlanError);
}

TEST(Plan, NokitIsRefusedWithTheInstalledKits) {
    Plan plan = readPlan(root + "/tests/cases/plans/nokit.toml");
    std::string message = failure<KitError>([&] { Kit::open(plan.kit, plan.library); });
    EXPECT_NE(message.find("nokit"), std::string::npos) << message;
    EXPECT_NE(message.find("sky130A"), std::string::npos) << message;
}

TEST(Plan, ReadsEveryDeviceField) {
    Plan plan = readPlan(root + "/tests/cases/plans/devices_good.toml");
    const DeviceSettings& devices = plan.devices;
    ASSERT_TRUE(devices.present);
    EXPECT_EQ(devices.line, 10);
    EXPECT_EQ(devices.cells, (std::vector<std::string>{"sky130_fd_sc_hd__lpflow_inputiso1p_1",
                                                       "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"}));
    EXPECT_EQ(devices.processes, (std::vector<std::string>{"tt", "ss"}));
    EXPECT_EQ(devices.temperatures, (std::vector<double>{-40, 25, 125}));
    EXPECT_DOUBLE_EQ(devices.drainLow, 0.6);
    EXPECT_DOUBLE_EQ(devices.drainHigh, 1.0);
    EXPECT_EQ(devices.leakageDrain, (std::vector<double>{0.7, 0.8, 0.9}));
    EXPECT_DOUBLE_EQ(devices.windowLow, 0.70);
    EXPECT_DOUBLE_EQ(devices.windowHigh, 0.90);

    // Check a plan without the table
    EXPECT_FALSE(readPlan(root + "/tests/cases/plans/nokit.toml").devices.present);
}

TEST(Plan, BadDeviceTablesNameFileAndLine) {
    struct Case {
        const char* file;
        int line;
        const char* words;
    };
    for (const Case& bad : {Case{"devices_swept_leakage.toml", 15, "a sweep uses"},
                            Case{"devices_one_drain.toml", 14, "'drain'"},
                            Case{"devices_descending.toml", 13, "ascend"},
                            Case{"devices_unknown_key.toml", 15, "unknown key 'gmin'"}}) {
        std::string path = root + "/tests/cases/plans/" + bad.file;
        std::string message = failure<PlanError>([&] { readPlan(path); });
        std::printf("%s\n", message.c_str());
        EXPECT_NE(message.find(path + ":" + std::to_string(bad.line) + ":"), std::string::npos) << message;
        EXPECT_NE(message.find(bad.words), std::string::npos) << message;
    }
}

TEST(PlanRoles, ScaledCornerTakesTheAnchorsAroundIt) {
    Plan plan = readPlan(root + "/tests/cases/plans/roles_good.toml");
    ASSERT_EQ(plan.corners.size(), 4u);
    EXPECT_EQ(plan.corners[1].role, "anchor");
    EXPECT_FALSE(plan.corners[1].verify);
    EXPECT_TRUE(plan.corners[1].anchors.empty());
    const Corner& scaled = plan.corner("tt_125C_0v80");
    EXPECT_EQ(scaled.role, "scaled");
    EXPECT_TRUE(scaled.verify);
    EXPECT_EQ(scaled.anchors, (std::vector<std::string>{"tt_125C_0v75", "tt_125C_0v85"}));
    EXPECT_FALSE(plan.corner("ss_n40C_1v28").verify);
}

TEST(PlanRoles, NearestAnchorsOfTheSameProcessAndTemperature) {
    Plan plan = readPlan(root + "/tests/cases/plans/roles_nearest.toml");

    // Nearest below listed first and nearest above listed last, then the other way round
    const Corner& lower = plan.corner("tt_125C_0v80");
    EXPECT_EQ(lower.anchors, (std::vector<std::string>{"tt_125C_0v75", "tt_125C_0v85"}));
    EXPECT_FALSE(lower.verify);
    const Corner& upper = plan.corner("tt_125C_0v90");
    EXPECT_EQ(upper.anchors, (std::vector<std::string>{"tt_125C_0v85", "tt_125C_0v95"}));
}

TEST(PlanRoles, BadRolesNameFileAndLine) {
    struct Case {
        const char* file;
        int line;
        const char* words;
    };
    for (const Case& bad : {Case{"roles_no_anchor_above.toml", 14, "below and above"},
                            Case{"roles_verify_anchor.toml", 9, "only a scaled corner"},
                            Case{"roles_verify_text.toml", 17, "'verify' must be true or false"},
                            Case{"roles_window_low.toml", 14, "outside the device window"},
                            Case{"roles_window_high.toml", 14, "outside the device window"},
                            Case{"roles_unknown.toml", 10, "role 'interpolated'"},
                            Case{"roles_no_devices.toml", 14, "needs the [devices] table"}}) {
        std::string path = root + "/tests/cases/plans/" + bad.file;
        std::string message = failure<PlanError>([&] { readPlan(path); });
        std::printf("%s\n", message.c_str());
        EXPECT_NE(message.find(path + ":" + std::to_string(bad.line) + ":"), std::string::npos) << message;
        EXPECT_NE(message.find(bad.words), std::string::npos) << message;
    }
}

TEST(Accuracy, ReadsTheLockedBounds) {
    AccuracyBounds bounds = readAccuracy(root + "/spec/accuracy.toml");
    EXPECT_DOUBLE_EQ(bounds.leakage.relative, 0.10);
    EXPECT_DOUBLE_EQ(bounds.leakage.absolute, 1e-12);
    EXPECT_DOUBLE_EQ(bounds.deviceFit.relative, 0.10);
    EXPECT_DOUBLE_EQ(bounds.deviceFit.absolute, 0);
    EXPECT_DOUBLE_EQ(bounds.timedPaths.relative, 0.10);
    EXPECT_DOUBLE_EQ(bounds.timedPaths.absolute, 0);
}

TEST(Accuracy, MissingSectionNamesTheFile) {
    std::string path = root + "/tests/cases/accuracy/no_leakage.toml";
    std::string message = failure<std::runtime_error>([&] { readAccuracy(path); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find(path), std::string::npos) << message;
    EXPECT_NE(message.find("[leakage]"), std::string::npos) << message;
}

TEST(Accuracy, NegativeBoundNamesTheLine) {
    std::string path = root + "/tests/cases/accuracy/negative.toml";
    std::string message = failure<std::runtime_error>([&] { readAccuracy(path); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find(path + ":30:"), std::string::npos) << message;
}

TEST(Corner, NamesOfTheKitsForm) {
    Corner hot = parseCorner("tt_125C_0v80");
    EXPECT_EQ(hot.process, "tt");
    EXPECT_DOUBLE_EQ(hot.temperature, 125);
    EXPECT_DOUBLE_EQ(hot.voltage, 0.8);
    EXPECT_FALSE(hot.extrapolated());
    EXPECT_DOUBLE_EQ(parseCorner("tt_025C_1v80").temperature, 25);
    EXPECT_FALSE(parseCorner("ss_n40C_1v28").extrapolated());

    // Just past either end of the extraction range
    EXPECT_TRUE(parseCorner("ss_n41C_1v28").extrapolated());
    EXPECT_TRUE(parseCorner("tt_126C_0v80").extrapolated());
    for (const char* bad : {"tt_125_0v80", "tt_125C_080", "TT_125C_0v80", "tt_125C_0v8", "", "tt_125C_0v80_x"})
        EXPECT_THROW(parseCorner(bad), PlanError) << bad;
}

TEST(CellFile, ReadsBothCells) {
    CellDescription inverter = readCellFile(root + "/cells/sky130_fd_sc_hd__lpflow_clkinvkapwr_8.toml");
    EXPECT_TRUE(inverter.always_on);
    EXPECT_EQ(inverter.arcs.size(), 1u);
    EXPECT_EQ(inverter.pin("A").related_power_pin, "KAPWR");
    CellDescription isolation = readCellFile(root + "/cells/sky130_fd_sc_hd__lpflow_inputiso1p_1.toml");
    EXPECT_TRUE(isolation.is_isolation_cell);
    EXPECT_EQ(isolation.arcs.size(), 2u);
    EXPECT_EQ(isolation.leakage_when.size(), 4u);

    // Pins match the kit's netlist
    Kit kit = Kit::open("sky130A");
    EXPECT_NO_THROW(checkPorts(inverter, kit.ports(inverter.name)));
    EXPECT_NO_THROW(checkPorts(isolation, kit.ports(isolation.name)));
    EXPECT_THROW(checkPorts(inverter, kit.ports(isolation.name)), CellFileError);
}

TEST(CellFile, GarbledFileNamesFileAndLine) {
    std::string path = root + "/tests/cases/cells/garbled.toml";
    std::string message = failure<CellFileError>([&] { readCellFile(path); });
    EXPECT_NE(message.find(path + ":2"), std::string::npos) << message;
}

TEST(CellFile, SenseMustFollowTheFunction) {
    std::string path = root + "/tests/cases/cells/wrong_sense.toml";
    std::string message = failure<CellFileError>([&] { readCellFile(path); });
    EXPECT_NE(message.find(path + ":26"), std::string::npos) << message;
    EXPECT_NE(message.find("negative_unate"), std::string::npos) << message;
}

TEST(CellFile, LeakageStateMustFixEveryInput) {
    std::string path = root + "/tests/cases/cells/open_state.toml";
    std::string message = failure<CellFileError>([&] { readCellFile(path); });
    EXPECT_NE(message.find("A|!A"), std::string::npos) << message;
}

TEST(CellFile, ReadsTheOtherCombinationalCells) {
    Kit kit = Kit::open("sky130A");
    for (const char* name : {"sky130_fd_sc_hd__lpflow_inputiso0n_1", "sky130_fd_sc_hd__lpflow_isobufsrc_4",
                             "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"}) {
        CellDescription cell = readCellFile(root + "/cells/" + name + ".toml");
        EXPECT_EQ(cell.name, name);
        EXPECT_NO_THROW(checkPorts(cell, kit.ports(cell.name))) << name;
    }
    CellDescription inverted = readCellFile(root + "/cells/sky130_fd_sc_hd__lpflow_inputiso0n_1.toml");
    EXPECT_EQ(inverted.pin("X").isolation_enable_condition, "!SLEEP_B");
    EXPECT_TRUE(inverted.pin("SLEEP_B").isolation_cell_enable_pin);
    CellDescription buffer = readCellFile(root + "/cells/sky130_fd_sc_hd__lpflow_isobufsrc_4.toml");
    EXPECT_EQ(buffer.arcs[1].related_pin, "SLEEP");
    EXPECT_EQ(buffer.arcs[1].timing_sense, "negative_unate");
    CellDescription keeper = readCellFile(root + "/cells/sky130_fd_sc_hd__lpflow_clkbufkapwr_2.toml");
    EXPECT_TRUE(keeper.always_on);
    EXPECT_FALSE(keeper.is_isolation_cell);
    EXPECT_EQ(keeper.pin("X").related_power_pin, "KAPWR");
}

TEST(CellFile, EnablePolarityMustFollowTheFunction) {
    std::string path = root + "/tests/cases/cells/wrong_enable.toml";
    std::string message = failure<CellFileError>([&] { readCellFile(path); });
    EXPECT_NE(message.find(path + ":28"), std::string::npos) << message;
    EXPECT_NE(message.find("'SLEEP_B' contradicts the function 'A & SLEEP_B'"), std::string::npos) << message;
}

TEST(CellFile, ArcWithNoSensitisingStateFails) {
    std::string path = root + "/tests/cases/cells/no_sensitising_state.toml";
    std::string message = failure<CellFileError>([&] { readCellFile(path); });
    EXPECT_NE(message.find("does not depend on SLEEP_B"), std::string::npos) << message;
}

TEST(CellFile, ReadsTheLatch) {
    CellDescription latch = readCellFile(root + "/cells/sky130_fd_sc_hd__lpflow_inputisolatch_1.toml");
    Kit kit = Kit::open("sky130A");
    EXPECT_NO_THROW(checkPorts(latch, kit.ports(latch.name)));
    ASSERT_TRUE(latch.latch.has_value());
    EXPECT_EQ(latch.latch->variable, "IQ");
    EXPECT_EQ(latch.latch->data_in, "D");
    EXPECT_EQ(latch.latch->enable, "SLEEP_B");
    EXPECT_TRUE(latch.pin("SLEEP_B").clock);
    EXPECT_FALSE(latch.pin("D").clock);
    ASSERT_EQ(latch.constraints.size(), 2u);
    EXPECT_EQ(latch.constraints[0].timing_type, "setup_falling");
    EXPECT_EQ(latch.constraints[1].timing_type, "hold_falling");
    EXPECT_EQ(latch.pulse_pins, (std::vector<std::string>{"SLEEP_B"}));
    EXPECT_EQ(latch.leakage_when.size(), 6u);

    // D to Q with the latch open, both edges; SLEEP_B to Q rising only, from either stored value
    ArcStates data = arcStates(latch, latch.arcs[0]);
    ASSERT_EQ(data.sides.size(), 1u);
    EXPECT_EQ(data.sides[0].when(), "SLEEP_B");
    EXPECT_TRUE(data.sides[0].positive);
    EXPECT_EQ(data.edges, (std::vector<bool>{true, false}));
    ArcStates enable = arcStates(latch, latch.arcs[1]);
    ASSERT_EQ(enable.sides.size(), 2u);
    EXPECT_EQ(enable.sides[0].when(), "!D");
    EXPECT_FALSE(enable.sides[0].positive);
    EXPECT_EQ(enable.sides[1].when(), "D");
    EXPECT_TRUE(enable.sides[1].positive);
    EXPECT_EQ(enable.edges, (std::vector<bool>{true}));
}

TEST(CellFile, LatchChecksRefuseWhatItCannotBe) {
    struct Case {
        const char* file;
        const char* message;
    };
    for (const Case& bad : {Case{"latch_wrong_enable.toml", "contradicts the latch, which holds while SLEEP_B is low"},
                            Case{"latch_open_state.toml", "'D&SLEEP_B&!Q' is one the open latch cannot hold"},
                            Case{"latch_edge_type.toml", "must be rising_edge"}}) {
        std::string path = root + "/tests/cases/cells/" + bad.file;
        std::string message = failure<CellFileError>([&] { readCellFile(path); });
        EXPECT_NE(message.find(bad.message), std::string::npos) << message;
        EXPECT_NE(message.find(path + ":"), std::string::npos) << message;
    }
}

TEST(CellFile, ChainsFollowTheArcSense) {
    struct Case {
        const char* file;
        int line;
        const char* message;
    };
    for (const Case& bad : {Case{"latch_enable_stages.toml", 59, "a non_unate arc names rise_stages and fall_stages, not stages"},
                            Case{"latch_data_rise_stages.toml", 47, "a unate arc names one list of stages"}}) {
        std::string path = root + "/tests/cases/cells/" + bad.file;
        std::string message = failure<CellFileError>([&] { readCellFile(path); });
        std::printf("%s\n", message.c_str());
        EXPECT_NE(message.find(path + ":" + std::to_string(bad.line) + ": "), std::string::npos) << message;
        EXPECT_NE(message.find(bad.message), std::string::npos) << message;
    }
}

TEST(CellFile, MissingFileFails) {
    EXPECT_THROW(readCellFile(root + "/cells/absent.toml"), CellFileError);
}

TEST(Pending, RowsAndLeftOutCells) {
    auto rows = readPending(root + "/tests/cases/pending_rows");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].reason, "kit median 30% over 25%");
    EXPECT_NE(leftOut(rows, "sky130_fd_sc_hd__lpflow_inputiso1p_1", "ss_n40C_1v28"), nullptr);
    EXPECT_EQ(leftOut(rows, "sky130_fd_sc_hd__lpflow_inputiso1p_1", "tt_125C_0v80"), nullptr);
    EXPECT_EQ(leftOut(rows, "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "ss_n40C_1v28"), nullptr);
    EXPECT_NE(leftOut(rows, "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "tt_125C_0v80"), nullptr);
}

TEST(Pending, CornerLeftOutIsNotACellLeftOut) {
    std::vector<PendingRow> rows = {
        {"spare_corner:liberty:tt_125C_0v75/present", "timed paths 11%", 1},
        {"spare_corner:liberty:sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_125C_0v85/present", "unseen points", 2}};
    ASSERT_NE(cornerLeftOut(rows, "tt_125C_0v75"), nullptr);
    EXPECT_EQ(cornerLeftOut(rows, "tt_125C_0v75")->line, 1);
    EXPECT_EQ(cornerLeftOut(rows, "tt_125C_0v85"), nullptr);
    EXPECT_EQ(cornerLeftOut(rows, "tt_125C_0v7"), nullptr);
    EXPECT_EQ(leftOut(rows, "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "tt_125C_0v75"), nullptr);
    EXPECT_NE(leftOut(rows, "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "tt_125C_0v85"), nullptr);
    EXPECT_TRUE(accuracyGates(rows).empty());
}

TEST(Pending, RowWithoutReasonNamesFileAndLine) {
    std::string path = root + "/tests/cases/pending_garbled";
    std::string message = failure<std::runtime_error>([&] { readPending(path); });
    EXPECT_NE(message.find(path + ":3"), std::string::npos) << message;
    EXPECT_THROW(readPending(root + "/tests/cases/absent"), std::runtime_error);
}

TEST(Pending, AccuracyGatesMayNotStand) {
    auto rows = readPending(root + "/tests/cases/pending_rows");
    EXPECT_TRUE(accuracyGates(rows).empty());

    // One gate of each kind, and neighbours that are not gates
    std::vector<PendingRow> listed = {
        {"spare_corner:reference:ss_n40C_1v28/plain", "median over 25%", 1},
        {"spare_corner:arcs:sky130_fd_sc_hd__lpflow_clkinvkapwr_8/ss_n40C_1v28/delay/A-Y/fall", "5.1%", 2},
        {"unseen_points:tt_125C_0v80:cell_rise", "6%", 3},
        {"timed_paths:chain", "11%", 4},
        {"leakage:tt_125C_0v80", "12%", 5},
        {"eop:alpha_0.1", "12%", 6},
        {"device_fit:nfet_01v8_0.42", "11%", 7},
        {"build:timed_paths", "not built yet", 8},
        {"spare_corner:liberty:sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v28/present", "median 28%", 9},
        {"spare_corner:logic:sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_125C_0v80/run", "not built yet", 10},
        {"spare_corner:arcs:*/tt_125C_0v80/run", "not built yet", 11},
        {"spare_corner:reference:run", "not built yet", 12},
        {"spare_corner:arcs:*/tt_125C_0v80/runs", "a measured item named like a run", 13},
    };
    auto gates = accuracyGates(listed);
    ASSERT_EQ(gates.size(), 8u);
    for (size_t i = 0; i < 7; ++i) EXPECT_EQ(gates[i]->line, static_cast<int>(i + 1));
    EXPECT_EQ(gates[7]->line, 13);
}

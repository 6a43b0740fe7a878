// Tests of the checks of scaled tables against direct runs
#include <cmath>
#include <fstream>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "scale/verify.h"
#include "support.h"

namespace spare {
namespace {

const std::string cases = std::string(SPARE_SOURCE_DIR) + "/tests/cases/verify/";
const std::string buffer = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
const std::string latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

// 5% or 2 ps, in ns
const Bound unseen{0.05, 0.002};

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string failure(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error thrown";
    return "";
}

VerifyRow row(const std::string& cell, const std::string& table, double scaled, double direct,
              const std::string& place = "grid") {
    VerifyRow result;
    result.cell = cell;
    result.arc = cell == buffer ? "A-X" : "A-Y";
    result.table = table;
    result.arcClass = table;
    result.place = place;
    result.slew = 0.2;
    result.load = 0.004;
    result.scaled = scaled;
    result.direct = direct;
    return result;
}

// A row of the latch, in class latch_data_arc, latch_enable_arc or constraint
VerifyRow latchRow(const std::string& arcClass, const std::string& table, double scaled, double direct,
                   const std::string& place = "grid") {
    VerifyRow result = row(latch, table, scaled, direct, place);
    result.arcClass = arcClass;
    result.arc = arcClass == "latch_data_arc" ? "D-Q" : arcClass == "latch_enable_arc" ? "SLEEP_B-Q" : "SLEEP_B-D";
    if (arcClass == "constraint") result.load = 0.2;
    if (table == "min_pulse_width/rise_constraint") {
        result.arc = "SLEEP_B-SLEEP_B";
        result.load = 0;
    }
    return result;
}

// A row whose error is this share of the bound around the direct value
VerifyRow atShare(double direct, double share, double sign = 1) {
    return row(buffer, "cell_rise", direct + sign * share * unseen.allowed(direct), direct);
}

}  // namespace

TEST(VerifyCsv, RoundTrip) {
    TempFolder folder("verify-csv", true);
    std::string path = (folder.path / "tt_125C_0v80.csv").string();
    std::vector<VerifyRow> rows = {row(buffer, "cell_rise", 0.04123456789, 0.0409, "grid"),
                                   row(buffer, "fall_transition", 0.0388, 0.03912345678, "off_grid"),
                                   row(inverter, "rise_transition", 1.234567891, 1.2, "last_interval")};
    rows[2].slew = 1.0;
    rows[2].load = 0.03;
    writeVerifyCsv(path, "tt_125C_0v80 scaled\nagainst direct runs", rows);

    std::vector<VerifyRow> back = readVerifyCsv(path);
    ASSERT_EQ(back.size(), rows.size());
    for (size_t i = 0; i < rows.size(); ++i) {
        SCOPED_TRACE("row " + std::to_string(i));
        EXPECT_EQ(back[i].cell, rows[i].cell);
        EXPECT_EQ(back[i].arc, rows[i].arc);
        EXPECT_EQ(back[i].table, rows[i].table);
        EXPECT_EQ(back[i].arcClass, rows[i].arcClass);
        EXPECT_EQ(back[i].place, rows[i].place);
        EXPECT_DOUBLE_EQ(back[i].slew, rows[i].slew);
        EXPECT_DOUBLE_EQ(back[i].load, rows[i].load);
        EXPECT_DOUBLE_EQ(back[i].scaled, rows[i].scaled);
        EXPECT_DOUBLE_EQ(back[i].direct, rows[i].direct);
    }
}

TEST(VerifyCsv, WriterRefusesWhatTheReaderWould) {
    TempFolder folder("verify-csv", true);
    std::string path = (folder.path / "tt_125C_0v80.csv").string();
    VerifyRow unknownTable = row(buffer, "cell_delay", 0.04, 0.04);
    VerifyRow notFinite = row(buffer, "cell_rise", std::numeric_limits<double>::quiet_NaN(), 0.04);
    VerifyRow comma = row("nokit,cell", "cell_rise", 0.04, 0.04);
    EXPECT_TRUE(contains(failure([&] { writeVerifyCsv(path, "", {unknownTable}); }), "unknown table cell_delay"));
    EXPECT_TRUE(contains(failure([&] { writeVerifyCsv(path, "", {notFinite}); }), "not finite"));
    EXPECT_TRUE(contains(failure([&] { writeVerifyCsv(path, "", {comma}); }), "comma"));
}

TEST(VerifyCsv, EveryClassRoundTrips) {
    TempFolder folder("verify-csv", true);
    std::string path = (folder.path / "tt_125C_0v80.csv").string();
    std::vector<VerifyRow> rows = {row(buffer, "cell_rise", 0.0412, 0.0409),
                                   row(buffer, "cell_fall", 0.0388, 0.0391),
                                   row(inverter, "rise_transition", 0.0521, 0.0519),
                                   row(inverter, "fall_transition", 0.0472, 0.0478),
                                   latchRow("latch_data_arc", "cell_rise", 0.2012, 0.2003),
                                   latchRow("latch_data_arc", "cell_fall", 0.1874, 0.1881, "off_grid"),
                                   latchRow("latch_data_arc", "rise_transition", 0.0612, 0.0609),
                                   latchRow("latch_data_arc", "fall_transition", 0.0433, 0.0437),
                                   latchRow("latch_enable_arc", "cell_rise", 0.2231, 0.2219, "last_interval"),
                                   latchRow("latch_enable_arc", "fall_transition", 0.0401, 0.0398),
                                   latchRow("constraint", "setup_falling/rise_constraint", -0.0121, -0.0124),
                                   latchRow("constraint", "setup_falling/fall_constraint", 0.0008, -0.0003),
                                   latchRow("constraint", "hold_falling/rise_constraint", 0, 0.0011, "off_grid"),
                                   latchRow("constraint", "hold_falling/fall_constraint", -0.0004, 0),
                                   latchRow("constraint", "min_pulse_width/rise_constraint", 0.3012, 0.2987)};
    writeVerifyCsv(path, "tt_125C_0v80 scaled", rows);

    // Check the header line
    std::ifstream file(path);
    std::string comment, header;
    std::getline(file, comment);
    std::getline(file, header);
    EXPECT_EQ(header, "cell,arc,table,class,place,index_1,index_2,scaled_ns,direct_ns");

    // Compare each row
    std::vector<VerifyRow> back = readVerifyCsv(path);
    ASSERT_EQ(back.size(), rows.size());
    for (size_t i = 0; i < rows.size(); ++i) {
        SCOPED_TRACE("row " + std::to_string(i) + ", " + rows[i].arcClass + " " + rows[i].table);
        EXPECT_EQ(back[i].arc, rows[i].arc);
        EXPECT_EQ(back[i].table, rows[i].table);
        EXPECT_EQ(back[i].arcClass, rows[i].arcClass);
        EXPECT_EQ(back[i].place, rows[i].place);
        EXPECT_DOUBLE_EQ(back[i].slew, rows[i].slew);
        EXPECT_DOUBLE_EQ(back[i].load, rows[i].load);
        EXPECT_DOUBLE_EQ(back[i].scaled, rows[i].scaled);
        EXPECT_DOUBLE_EQ(back[i].direct, rows[i].direct);
    }
}

TEST(VerifyCsv, WriterRefusesATableOutsideItsClass) {
    TempFolder folder("verify-csv", true);
    std::string path = (folder.path / "tt_125C_0v80.csv").string();
    struct Case {
        VerifyRow row;
        std::string message;
    };
    VerifyRow combinational = row(buffer, "cell_fall", 0.04, 0.04);
    combinational.arcClass = "cell_rise";
    VerifyRow noClass = row(buffer, "cell_rise", 0.04, 0.04);
    noClass.arcClass = "";
    for (const Case& refused :
         {Case{combinational, "table cell_fall does not belong to class cell_rise"},
          Case{latchRow("latch_enable_arc", "hold_falling/rise_constraint", 0.02, 0.02),
               "table hold_falling/rise_constraint does not belong to class latch_enable_arc"},
          Case{latchRow("constraint", "cell_rise", 0.02, 0.02), "table cell_rise does not belong to class constraint"},
          Case{latchRow("latch", "cell_rise", 0.02, 0.02), "unknown class latch"},
          Case{noClass, "unknown class"}}) {
        SCOPED_TRACE(refused.message);
        std::vector<VerifyRow> rows = {row(buffer, "cell_rise", 0.04, 0.04), refused.row};
        std::string message = failure([&] { writeVerifyCsv(path, "", rows); });
        EXPECT_TRUE(contains(message, path + ": row 2: " + refused.message)) << message;
    }
}

TEST(VerifyCsv, NonPositiveDirectOfATimingClassFails) {
    TempFolder folder("verify-csv", true);
    std::string path = (folder.path / "tt_125C_0v80.csv").string();
    std::vector<VerifyRow> negative = {row(buffer, "cell_rise", 0.04, -0.04)};
    std::vector<VerifyRow> zero = {latchRow("latch_enable_arc", "cell_fall", 0.001, 0)};
    std::string message = failure([&] { writeVerifyCsv(path, "", negative); });
    EXPECT_TRUE(contains(message, path + ": row 1: ")) << message;
    EXPECT_TRUE(contains(message, "direct value -0.04 ns of class cell_rise is not positive")) << message;
    message = failure([&] { writeVerifyCsv(path, "", zero); });
    EXPECT_TRUE(contains(message, "direct value 0 ns of class latch_enable_arc is not positive")) << message;

    // The judge refuses it too
    EXPECT_TRUE(contains(failure([&] { judgeClasses(negative, unseen); }), "is not positive"));
    EXPECT_TRUE(contains(failure([&] { judgeCells(negative, unseen); }), "is not positive"));
}

TEST(VerifyCsv, GarbledLineNamesFileAndLine) {
    struct Case {
        std::string file, message;
    };
    for (const Case& garbled : {Case{"wrong_fields.csv", "8 fields, the header has 9"},
                                Case{"word_number.csv", "index_1 'fast' is not a number"},
                                Case{"nan.csv", "direct_ns is not finite"},
                                Case{"unknown_table.csv", "unknown table cell_delay"},
                                Case{"unknown_class.csv", "unknown class latch_arc"},
                                Case{"table_outside_class.csv",
                                     "table setup_falling/fall_constraint does not belong to class latch_data_arc"},
                                Case{"negative_direct.csv", "direct value -0.0391 ns of class cell_fall is not positive"},
                                Case{"unknown_place.csv", "unknown place corner"}}) {
        SCOPED_TRACE(garbled.file);
        std::string message = failure([&] { readVerifyCsv(cases + garbled.file); });
        EXPECT_TRUE(contains(message, cases + garbled.file + ":4: ")) << message;
        EXPECT_TRUE(contains(message, garbled.message)) << message;
    }
}

TEST(VerifyCsv, MissingColumnFails) {
    std::string message = failure([] { readVerifyCsv(cases + "missing_column.csv"); });
    EXPECT_TRUE(contains(message, cases + "missing_column.csv:2: column direct_ns is missing")) << message;
}

TEST(VerifyCsv, NoRowOrNoFileFails) {
    EXPECT_TRUE(contains(failure([] { readVerifyCsv(cases + "header_only.csv"); }), "no row to verify"));
    EXPECT_TRUE(contains(failure([] { readVerifyCsv(cases + "absent.csv"); }), "cannot read"));
}

TEST(VerifyErrors, HandValues) {
    // |0.0412 − 0.0400| = 1.2 ps: 3% of the direct value, 0.6 of the 2 ps term
    VerifyRow small = row(buffer, "cell_rise", 0.0412, 0.0400);
    EXPECT_NEAR(relativeError(small), 0.03, 1e-12);
    EXPECT_NEAR(boundShare(small, unseen), 0.6, 1e-12);
    // |0.094 − 0.1| = 6 ps: 6% of the direct value, 1.2 of the 5% term
    VerifyRow large = row(buffer, "cell_rise", 0.094, 0.1);
    EXPECT_NEAR(relativeError(large), 0.06, 1e-12);
    EXPECT_NEAR(boundShare(large, unseen), 1.2, 1e-12);
}

TEST(VerifyBound, RelativeTermAtTheEdge) {
    // 100 ps direct, where 5% is 5 ps
    for (double sign : {1.0, -1.0}) {
        SCOPED_TRACE(sign > 0 ? "scaled above" : "scaled below");
        std::vector<ClassResult> inside = judgeClasses({atShare(0.1, 0.999, sign)}, unseen);
        ASSERT_EQ(inside.size(), 1u);
        EXPECT_NEAR(inside[0].worstShare, 0.999, 1e-9);
        EXPECT_TRUE(inside[0].holds);
        EXPECT_TRUE(judgeCells({atShare(0.1, 0.999, sign)}, unseen)[0].holds);

        std::vector<ClassResult> past = judgeClasses({atShare(0.1, 1.001, sign)}, unseen);
        EXPECT_NEAR(past[0].worstShare, 1.001, 1e-9);
        EXPECT_FALSE(past[0].holds);
        EXPECT_FALSE(judgeCells({atShare(0.1, 1.001, sign)}, unseen)[0].holds);
    }
}

TEST(VerifyBound, AbsoluteTermAtTheEdge) {
    // 10 ps direct, where 2 ps is more than 5%
    for (double sign : {1.0, -1.0}) {
        SCOPED_TRACE(sign > 0 ? "scaled above" : "scaled below");
        std::vector<ClassResult> inside = judgeClasses({atShare(0.01, 0.999, sign)}, unseen);
        EXPECT_NEAR(inside[0].worstShare, 0.999, 1e-9);
        EXPECT_NEAR(inside[0].worstError, 0.1998, 1e-9);
        EXPECT_TRUE(inside[0].holds);
        EXPECT_TRUE(judgeCells({atShare(0.01, 0.999, sign)}, unseen)[0].holds);

        std::vector<ClassResult> past = judgeClasses({atShare(0.01, 1.001, sign)}, unseen);
        EXPECT_NEAR(past[0].worstShare, 1.001, 1e-9);
        EXPECT_FALSE(past[0].holds);
        EXPECT_FALSE(judgeCells({atShare(0.01, 1.001, sign)}, unseen)[0].holds);
    }
}

TEST(VerifyBound, NegativeConstraintAgainstTheAbsoluteTerm) {
    // -10 ps direct, where 2 ps is more than 5% of the magnitude
    for (double sign : {1.0, -1.0}) {
        SCOPED_TRACE(sign > 0 ? "scaled above" : "scaled below");
        VerifyRow inside = latchRow("constraint", "setup_falling/rise_constraint", -0.01 + sign * 0.999 * 0.002, -0.01);
        std::vector<ClassResult> classes = judgeClasses({inside}, unseen);
        ASSERT_EQ(classes.size(), 1u);
        EXPECT_EQ(classes[0].arcClass, "constraint");
        EXPECT_NEAR(classes[0].worstShare, 0.999, 1e-9);
        EXPECT_NEAR(classes[0].worstError, 0.1998, 1e-9);
        EXPECT_NEAR(classes[0].worstAbsolute, 0.001998, 1e-12);
        EXPECT_TRUE(classes[0].holds);
        std::vector<CellResult> cells = judgeCells({inside}, unseen);
        EXPECT_TRUE(cells[0].holds);
        EXPECT_NEAR(cells[0].worstAbsolute, 0.001998, 1e-12);

        VerifyRow past = latchRow("constraint", "setup_falling/rise_constraint", -0.01 + sign * 1.001 * 0.002, -0.01);
        classes = judgeClasses({past}, unseen);
        EXPECT_NEAR(classes[0].worstShare, 1.001, 1e-9);
        EXPECT_NEAR(classes[0].worstAbsolute, 0.002002, 1e-12);
        EXPECT_FALSE(classes[0].holds);
        EXPECT_FALSE(judgeCells({past}, unseen)[0].holds);
    }
}

TEST(VerifyBound, NegativeConstraintAgainstTheRelativeTerm) {
    // -100 ps direct, where 5% of the magnitude is 5 ps
    VerifyRow inside = latchRow("constraint", "hold_falling/fall_constraint", -0.1 - 0.999 * 0.005, -0.1);
    VerifyRow past = latchRow("constraint", "hold_falling/fall_constraint", -0.1 + 1.001 * 0.005, -0.1);
    EXPECT_NEAR(judgeClasses({inside}, unseen)[0].worstShare, 0.999, 1e-9);
    EXPECT_NEAR(judgeClasses({inside}, unseen)[0].worstError, 0.04995, 1e-9);
    EXPECT_TRUE(judgeClasses({inside}, unseen)[0].holds);
    EXPECT_NEAR(judgeClasses({past}, unseen)[0].worstShare, 1.001, 1e-9);
    EXPECT_FALSE(judgeClasses({past}, unseen)[0].holds);
}

TEST(VerifyBound, ConstraintOfZeroDirectIsJudgedByItsShare) {
    // 1.5 ps and 2.1 ps away from a direct value of exactly 0
    VerifyRow inside = latchRow("constraint", "hold_falling/rise_constraint", 0.0015, 0);
    VerifyRow past = latchRow("constraint", "hold_falling/rise_constraint", -0.0021, 0);
    std::vector<ClassResult> classes = judgeClasses({inside}, unseen);
    EXPECT_NEAR(classes[0].worstShare, 0.75, 1e-9);
    EXPECT_TRUE(std::isinf(classes[0].worstError));
    EXPECT_NEAR(classes[0].worstAbsolute, 0.0015, 1e-12);
    EXPECT_NEAR(classes[0].medianAbsolute, 0.0015, 1e-12);
    EXPECT_TRUE(std::isnan(classes[0].medianError));
    EXPECT_TRUE(classes[0].holds);
    EXPECT_TRUE(judgeCells({inside}, unseen)[0].holds);
    EXPECT_NEAR(judgeClasses({past}, unseen)[0].worstShare, 1.05, 1e-9);
    EXPECT_FALSE(judgeClasses({past}, unseen)[0].holds);
    EXPECT_FALSE(judgeCells({past}, unseen)[0].holds);

    // Exact agreement at 0 is no error
    VerifyRow exact = latchRow("constraint", "hold_falling/rise_constraint", 0, 0);
    EXPECT_EQ(relativeError(exact), 0);
    EXPECT_EQ(judgeClasses({exact}, unseen)[0].worstShare, 0);

    // A share that is not finite still fails
    VerifyRow notFinite = latchRow("constraint", "hold_falling/rise_constraint", 0.001, 0);
    EXPECT_TRUE(contains(failure([&] { judgeClasses({notFinite}, Bound{0.05, 0}); }), "no finite error"));
    EXPECT_TRUE(contains(failure([&] { judgeCells({notFinite}, Bound{0.05, 0}); }), "no finite error"));
}

TEST(VerifyJudge, ClassesInTheirOrderWithTheWorst) {
    // Shares 0.2 and 0.6 of cell_rise in both orders, one fall_transition, one cell_fall
    std::vector<VerifyRow> rows = {row(buffer, "fall_transition", 0.0501, 0.05), row(buffer, "cell_rise", 0.1010, 0.1),
                                   row(buffer, "cell_fall", 0.0800, 0.08), row(buffer, "cell_rise", 0.1030, 0.1)};
    std::vector<ClassResult> classes = judgeClasses(rows, unseen);
    ASSERT_EQ(classes.size(), 3u);
    EXPECT_EQ(classes[0].arcClass, "cell_rise");
    EXPECT_EQ(classes[1].arcClass, "cell_fall");
    EXPECT_EQ(classes[2].arcClass, "fall_transition");
    EXPECT_EQ(classes[0].points, 2u);
    EXPECT_EQ(classes[0].worstRow, 3u);
    EXPECT_NEAR(classes[0].worstShare, 0.6, 1e-9);
    EXPECT_NEAR(classes[0].worstError, 0.03, 1e-9);

    std::swap(rows[1], rows[3]);
    classes = judgeClasses(rows, unseen);
    EXPECT_EQ(classes[0].worstRow, 1u);
    EXPECT_NEAR(classes[0].worstShare, 0.6, 1e-9);

    // Equal shares give the first
    rows[3] = rows[1];
    rows[3].place = "off_grid";
    EXPECT_EQ(judgeClasses(rows, unseen)[0].worstRow, 1u);
}

TEST(VerifyJudge, ClassesInTheFixedOrderWhateverTheRowOrder) {
    // Shares 0.25 and 0.75 of constraint, 0.2 and 0.6 of latch_data_arc, rows in reverse class order
    std::vector<VerifyRow> rows = {latchRow("constraint", "setup_falling/rise_constraint", -0.0115, -0.012),
                                   latchRow("latch_enable_arc", "cell_fall", 0.2020, 0.2),
                                   latchRow("latch_data_arc", "cell_rise", 0.1010, 0.1),
                                   latchRow("constraint", "hold_falling/fall_constraint", 0.0015, 0),
                                   row(buffer, "cell_fall", 0.0800, 0.08),
                                   latchRow("latch_data_arc", "rise_transition", 0.1030, 0.1),
                                   row(buffer, "cell_rise", 0.1010, 0.1)};
    std::vector<ClassResult> classes = judgeClasses(rows, unseen);
    ASSERT_EQ(classes.size(), 5u);
    std::vector<std::string> order = {"cell_rise", "cell_fall", "latch_data_arc", "latch_enable_arc", "constraint"};
    for (size_t c = 0; c < order.size(); ++c) EXPECT_EQ(classes[c].arcClass, order[c]);
    EXPECT_EQ(classes[0].worstRow, 6u);
    EXPECT_EQ(classes[1].worstRow, 4u);
    EXPECT_EQ(classes[3].worstRow, 1u);

    // The latch's D to Q arc
    EXPECT_EQ(classes[2].points, 2u);
    EXPECT_EQ(classes[2].worstRow, 5u);
    EXPECT_NEAR(classes[2].worstShare, 0.6, 1e-9);
    EXPECT_NEAR(classes[2].worstAbsolute, 0.003, 1e-12);
    EXPECT_NEAR(classes[2].medianError, 0.02, 1e-9);
    EXPECT_NEAR(classes[2].medianAbsolute, 0.002, 1e-12);

    // The constraints, the relative median only over the nonzero direct value
    EXPECT_EQ(classes[4].points, 2u);
    EXPECT_EQ(classes[4].worstRow, 3u);
    EXPECT_NEAR(classes[4].worstShare, 0.75, 1e-9);
    EXPECT_NEAR(classes[4].worstAbsolute, 0.0015, 1e-12);
    EXPECT_NEAR(classes[4].medianError, 0.0005 / 0.012, 1e-9);
    EXPECT_NEAR(classes[4].medianAbsolute, 0.001, 1e-12);

    // Swap the worst rows ahead of the others
    std::swap(rows[0], rows[3]);
    std::swap(rows[2], rows[5]);
    classes = judgeClasses(rows, unseen);
    for (size_t c = 0; c < order.size(); ++c) EXPECT_EQ(classes[c].arcClass, order[c]);
    EXPECT_EQ(classes[2].worstRow, 2u);
    EXPECT_NEAR(classes[2].worstShare, 0.6, 1e-9);
    EXPECT_EQ(classes[4].worstRow, 0u);
    EXPECT_NEAR(classes[4].worstShare, 0.75, 1e-9);
}

TEST(VerifyJudge, CellsInOrderOfAppearanceWithTheWorst) {
    std::vector<VerifyRow> rows = {row(inverter, "cell_fall", 0.0801, 0.08), row(buffer, "cell_rise", 0.1010, 0.1),
                                   row(inverter, "cell_rise", 0.0830, 0.08), row(buffer, "cell_fall", 0.1030, 0.1)};
    std::vector<CellResult> cells = judgeCells(rows, unseen);
    ASSERT_EQ(cells.size(), 2u);
    EXPECT_EQ(cells[0].cell, inverter);
    EXPECT_EQ(cells[1].cell, buffer);
    EXPECT_EQ(cells[0].worstRow, 2u);
    EXPECT_EQ(cells[1].worstRow, 3u);
    EXPECT_NEAR(cells[1].worstShare, 0.6, 1e-9);
    EXPECT_NEAR(cells[1].worstError, 0.03, 1e-9);

    std::swap(rows[1], rows[3]);
    cells = judgeCells(rows, unseen);
    EXPECT_EQ(cells[1].worstRow, 1u);
    EXPECT_NEAR(cells[1].worstShare, 0.6, 1e-9);

    // Equal shares give the first
    rows[3] = rows[1];
    rows[3].table = "cell_rise";
    rows[3].arcClass = "cell_rise";
    EXPECT_EQ(judgeCells(rows, unseen)[1].worstRow, 1u);
}

TEST(VerifyJudge, MedianOfOddAndEvenCounts) {
    // Relative errors 1%, 3% and 2%
    std::vector<VerifyRow> rows = {row(buffer, "cell_fall", 1.01, 1), row(buffer, "cell_fall", 1.03, 1),
                                   row(buffer, "cell_fall", 0.98, 1)};
    EXPECT_NEAR(judgeClasses(rows, unseen)[0].medianError, 0.02, 1e-12);
    // With 4% the middle two are 2% and 3%
    rows.push_back(row(buffer, "cell_fall", 1.04, 1));
    EXPECT_NEAR(judgeClasses(rows, unseen)[0].medianError, 0.025, 1e-12);
}

TEST(VerifyJudge, NothingToJudgeOrNoFiniteErrorFails) {
    EXPECT_TRUE(contains(failure([] { judgeClasses({}, unseen); }), "no verification row"));
    EXPECT_TRUE(contains(failure([] { judgeCells({}, unseen); }), "no verification row"));
    std::vector<VerifyRow> zero = {row(buffer, "cell_rise", 0.001, 0)};
    EXPECT_TRUE(contains(failure([&] { judgeClasses(zero, unseen); }), "no finite error"));
    EXPECT_TRUE(contains(failure([&] { judgeCells(zero, unseen); }), "no finite error"));
    std::vector<VerifyRow> unknown = {row(buffer, "cell_delay", 0.1, 0.1)};
    EXPECT_TRUE(contains(failure([&] { judgeClasses(unknown, unseen); }), "unknown table cell_delay"));
}

}  // namespace spare

// Independent check of the isolation latch's constraints

#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <sstream>

#include "characterise/corner.h"
#include "jobs/files.h"
#include "jobs/pool.h"
#include "liberty/reader.h"
#include "plan/cell_file.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string program = SPARE_PROGRAM;
const std::string cellName = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::string cornerName = "ss_n40C_1v28";
const std::string deckTemplate = root + "/tests/cases/decks/latch_constraint.sp";
const std::string pulseTemplate = root + "/tests/cases/decks/latch_pulse.sp";

// Bench conventions
constexpr double lowerSlew = 0.2;     // of the supply
constexpr double upperSlew = 0.8;     // of the supply
constexpr double settledBand = 0.01;  // of the supply, at the end of a run
constexpr double pushOut = 1.1;       // of the early-data delay
constexpr double relativeMargin = 0.05;
constexpr double leastMargin = 0.002;  // ns
constexpr double lead = 1.0;           // ns before the first edge

// Run 10 ns past the last edge, so that Q's end value is the stored one and not a glitch still decaying
constexpr double window = 10.0;  // ns
constexpr double timeStep = 0.001;  // ns

// Leave each event of the pulse deck several open-latch delays apart, so that Q and the latch's own nodes
// have settled before the next one
constexpr double spacing = 5.0;  // ns

// The deck's pulse may differ from the one asked for by the rounding of the printed figures, far below
// the least margin
constexpr double widthTolerance = 1e-5;  // ns

// One written constraint and the bench it was measured on
struct Check {
    bool setup = true;
    bool rising = true;
    double enableSlew = 0;  // ns
    double dataSlew = 0;    // ns
    double load = 0;        // pF
    double vdd = 0;
    double temperature = 0;
    std::string process;
};

// What one run printed, times in ns and levels in V
struct Figures {
    double dataMid = 0;
    double qMax = 0;
    double qMin = 0;
    double qEnd = 0;
    bool crossed = false;        // Q passed half the supply toward the data's new value
    std::optional<double> qMid;  // when it did
};

// One written pulse width and the bench it was measured on
struct Pulse {
    bool data = true;  // D during the pulse; the latch stores the other level before it
    double slew = 0;   // ns
    double load = 0;   // pF
    double vdd = 0;
    double temperature = 0;
    std::string process;
};

// What one pulse run printed, times in ns and levels in V
struct PulseFigures {
    double qHeld = 0;  // just before the pulse
    double qEnd = 0;
    double width = 0;  // between the pulse's 50% points
};

// The written width of two data levels, and which levels gave it
struct WrittenWidth {
    double value = 0;
    bool fromLow = false;
    bool fromHigh = false;
};

struct Verdict {
    bool passed = false;
    std::string text;
};

double margin(double value) { return std::max(relativeMargin * std::fabs(value), leastMargin); }

std::string number(const char* format, double value) {
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

// One printed figure "name = value"; absent when the name was never printed
std::optional<double> printed(const std::string& output, const std::string& name, const std::string& deck) {
    std::smatch match;
    std::regex pattern("(^|\\n)[ \\t]*" + name + "[ \\t]*=[ \\t]*([^\\s]*)");
    if (!std::regex_search(output, match, pattern)) return std::nullopt;
    std::string text = match[2];
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(deck + ": " + name + " is not a number: '" + text + "'");
    return value;
}

double required(const std::string& output, const std::string& name, const std::string& deck) {
    auto value = printed(output, name, deck);
    if (!value) throw std::runtime_error(deck + ": " + name + " was not printed");
    return *value;
}

// Read the figures of one run, scaled to ns
Figures readFigures(const std::string& output, const std::string& deck, double vdd, bool rising) {
    Figures figures;
    figures.dataMid = required(output, "data_mid", deck) * 1e9;
    figures.qMax = required(output, "q_max", deck);
    figures.qMin = required(output, "q_min", deck);
    figures.qEnd = required(output, "q_end", deck);
    figures.crossed = rising ? figures.qMax > vdd / 2 : figures.qMin < vdd / 2;
    if (figures.crossed) figures.qMid = required(output, "q_mid", deck) * 1e9;
    return figures;
}

// Setup, or the open latch when early is absent: Q reaches the data's new value, in time
Verdict judgeArrival(const Figures& figures, double vdd, bool rising, std::optional<double> early) {
    double target = rising ? vdd : 0.0;
    bool settled = std::fabs(figures.qEnd - target) <= settledBand * vdd;
    std::string end = "Q ends at " + number("%.4f V", figures.qEnd) + " against " + number("%.4f V", target);
    if (!figures.qMid) return {false, "Q never crossed half the supply, " + end};
    double delay = *figures.qMid - figures.dataMid;
    std::string text = "delay " + number("%.4f ns", delay);
    bool inTime = true;
    if (early) {
        inTime = delay <= pushOut * *early;
        text += " against at most " + number("%.4f ns", pushOut * *early);
    }
    return {settled && inTime, text + ", " + end};
}

// Hold: Q keeps the value stored before the data changed
Verdict judgeStorage(const Figures& figures, double vdd, bool rising) {
    double stored = rising ? 0.0 : vdd;
    bool settled = std::fabs(figures.qEnd - stored) <= settledBand * vdd;
    std::string text = figures.crossed ? "Q crossed half the supply" : "Q stayed on its side of half the supply";
    text += " (" + number("%.4f", figures.qMin) + " to " + number("%.4f V", figures.qMax) + "), Q ends at " +
            number("%.4f V", figures.qEnd) + " against " + number("%.4f V", stored);
    return {!figures.crossed && settled, text};
}

// The early-data delay, from a run with the latch held open
double earlyDelay(const Figures& figures, const Check& check, const std::string& deck) {
    Verdict open = judgeArrival(figures, check.vdd, check.rising, std::nullopt);
    if (!open.passed) throw std::runtime_error(deck + ": Q did not follow D through the open latch, " + open.text);
    return *figures.qMid - figures.dataMid;
}

const Kit& kit() {
    static const Kit opened = Kit::open("sky130A");
    return opened;
}

double level(bool high, double vdd) { return high ? vdd : 0.0; }

// Fields that every bench deck takes
std::map<std::string, std::string> benchFields(const std::string& title, const std::string& section,
                                               double temperature, double vdd, double load, double stop) {
    return {{"cell", cellName},
            {"case", title},
            {"section", section},
            {"netlist", kit().netlist},
            {"temperature", number("%.9g", temperature)},
            {"vdd", number("%.9g", vdd)},
            {"load", number("%.9gp", load)},
            {"step", number("%.9gn", timeStep)},
            {"stop", number("%.9gn", stop)}};
}

// The process section beside the deck at path
std::string sectionBeside(const std::string& process, const std::string& path) {
    return modelSection(kit().models, process, fs::path(path).parent_path().string());
}

// Render the deck for one run: the data edge offset ns toward the safe side, or the latch held open
std::string renderDeck(const Check& check, double offset, bool open, const std::string& title,
                       const std::string& section) {
    double dataSwing = check.dataSlew / (upperSlew - lowerSlew);
    double enableSwing = check.enableSlew / (upperSlew - lowerSlew);

    // Place both edges by their 50% points: setup puts data before the enable, hold after it
    double enableMid = lead + enableSwing / 2 + dataSwing + std::fabs(offset);
    double dataMid = check.setup ? enableMid - offset : enableMid + offset;
    double stop = std::max(dataMid + dataSwing / 2, enableMid + enableSwing / 2) + window;

    auto fields = benchFields(title, section, check.temperature, check.vdd, check.load, stop);
    fields["data_from"] = number("%.9g", level(!check.rising, check.vdd));
    fields["data_to"] = number("%.9g", level(check.rising, check.vdd));
    fields["data_start"] = number("%.9gn", dataMid - dataSwing / 2);
    fields["data_end"] = number("%.9gn", dataMid + dataSwing / 2);
    fields["enable_start"] = number("%.9gn", enableMid - enableSwing / 2);
    fields["enable_end"] = number("%.9gn", enableMid + enableSwing / 2);
    fields["enable_to"] = number("%.9g", open ? check.vdd : 0.0);
    fields["edge"] = check.rising ? "rise" : "fall";
    return DeckTemplate::load(deckTemplate).render(fields);
}

// Render, run and read one deck
Figures runCheck(const Check& check, double offset, bool open, const std::string& path, const std::string& title) {
    std::ofstream(path) << renderDeck(check, offset, open, title, sectionBeside(check.process, path));
    return readFigures(runNgspiceBatch(path), path, check.vdd, check.rising);
}

std::string describe(const Figures& figures) {
    std::string text = "D at 50% " + number("%.4f ns", figures.dataMid);
    text += figures.qMid ? ", Q at 50% " + number("%.4f ns", *figures.qMid) : ", Q never at 50%";
    return text + ", Q from " + number("%.4f", figures.qMin) + " to " + number("%.4f V", figures.qMax) +
           ", end " + number("%.4f V", figures.qEnd);
}

// The greater of the two levels' widths, as the library writes it
WrittenWidth writtenWidth(double low, double high) {
    if (!std::isfinite(low) || !std::isfinite(high))
        throw std::runtime_error("pulse widths " + number("%g", low) + " and " + number("%g", high) + " ns must be finite");
    double value = std::max(low, high);
    return {value, low == value, high == value};
}

// A pulse needs room for its rising and its falling ramp
double narrowestPulse(double slew) { return slew / (upperSlew - lowerSlew); }

bool rampsFit(double width, double slew) { return width >= narrowestPulse(slew); }

PulseFigures readPulseFigures(const std::string& output, const std::string& deck) {
    PulseFigures figures;
    figures.qHeld = required(output, "q_held", deck);
    figures.qEnd = required(output, "q_end", deck);
    figures.width = required(output, "pulse_width", deck) * 1e9;
    return figures;
}

// The run is only a check of the pulse when Q held the old level before it and the pulse had the width asked for
void checkPulseRun(const PulseFigures& figures, const Pulse& pulse, double width, const std::string& deck) {
    double held = level(!pulse.data, pulse.vdd);
    if (std::fabs(figures.qHeld - held) > settledBand * pulse.vdd)
        throw std::runtime_error(deck + ": Q holds " + number("%.4f V", figures.qHeld) + " before the pulse, not " +
                                 number("%.4f V", held));
    if (std::fabs(figures.width - width) > widthTolerance)
        throw std::runtime_error(deck + ": the pulse is " + number("%.6f ns", figures.width) + " wide, not " +
                                 number("%.6f ns", width));
}

// The pulse passes when Q ends at the new data
Verdict judgePulse(const PulseFigures& figures, double vdd, bool data) {
    double target = level(data, vdd);
    bool stored = std::fabs(figures.qEnd - target) <= settledBand * vdd;
    std::string text = "Q ends at " + number("%.4f V", figures.qEnd) + " against " + number("%.4f V", target) +
                       (stored ? ", stored" : ", not stored");
    return {stored, text};
}

// Render the pulse deck: the latch stores !data, D moves to data, then SLEEP_B is high for width ns between
// its 50% points
std::string renderPulseDeck(const Pulse& pulse, double width, const std::string& title, const std::string& section) {
    double swing = narrowestPulse(pulse.slew);
    double closeMid = lead + swing / 2;
    double dataMid = closeMid + spacing;
    double riseMid = dataMid + spacing;
    double fallMid = riseMid + width;
    double stop = fallMid + swing / 2 + window;

    auto fields = benchFields(title, section, pulse.temperature, pulse.vdd, pulse.load, stop);
    fields["data_from"] = number("%.9g", level(!pulse.data, pulse.vdd));
    fields["data_to"] = number("%.9g", level(pulse.data, pulse.vdd));
    fields["data_start"] = number("%.9gn", dataMid - swing / 2);
    fields["data_end"] = number("%.9gn", dataMid + swing / 2);
    fields["close_start"] = number("%.9gn", closeMid - swing / 2);
    fields["close_end"] = number("%.9gn", closeMid + swing / 2);
    fields["rise_start"] = number("%.9gn", riseMid - swing / 2);
    fields["rise_end"] = number("%.9gn", riseMid + swing / 2);
    fields["fall_start"] = number("%.9gn", fallMid - swing / 2);
    fields["fall_end"] = number("%.9gn", fallMid + swing / 2);
    fields["held_at"] = number("%.9gn", riseMid - swing / 2);
    return DeckTemplate::load(pulseTemplate).render(fields);
}

// Render, run, read and check one pulse deck
PulseFigures runPulse(const Pulse& pulse, double width, const std::string& path, const std::string& title) {
    std::ofstream(path) << renderPulseDeck(pulse, width, title, sectionBeside(pulse.process, path));
    PulseFigures figures = readPulseFigures(runNgspiceBatch(path), path);
    checkPulseRun(figures, pulse, width, path);
    return figures;
}

std::string describe(const PulseFigures& figures) {
    return "pulse " + number("%.4f ns", figures.width) + ", Q held " + number("%.4f V", figures.qHeld);
}

PulseFigures pulseEnd(double qEnd) {
    PulseFigures figures;
    figures.qEnd = qEnd;
    return figures;
}

Figures arrived(double dataMid, double qMid, double qEnd) {
    Figures figures;
    figures.dataMid = dataMid;
    figures.qMid = qMid;
    figures.crossed = true;
    figures.qEnd = qEnd;
    return figures;
}

Figures stayed(double qEnd) {
    Figures figures;
    figures.qEnd = qEnd;
    return figures;
}

const std::string printedRun =
    "data_mid            =  1.008334e-09\n"
    "q_mid               =  1.365758e-09\n"
    "q_max = 1.280000e+00\n"
    "q_min = -2.23717e-01\n"
    "q_end = 1.280000e+00\n";

const std::string printedPulse =
    "q_end = 1.280000e+00\n"
    "q_held              =  2.915436e-07\n"
    "pulse_start         =  1.101667e-08\n"
    "pulse_end           =  1.131667e-08\n"
    "pulse_width = 3.000000e-10\n";

}  // namespace

TEST(LatchCheckRules, MarginIsTheGreaterOfFivePercentAndTwoPicoseconds) {
    EXPECT_NEAR(margin(0.1), 0.005, 1e-12);
    EXPECT_NEAR(margin(-0.1), 0.005, 1e-12);
    EXPECT_NEAR(margin(0.01), 0.002, 1e-12);
    EXPECT_NEAR(margin(-0.03), 0.002, 1e-12);
    EXPECT_NEAR(margin(0.041), 0.00205, 1e-12);
    EXPECT_NEAR(margin(0.0), 0.002, 1e-12);
}

TEST(LatchCheckRules, SetupPassesWithinPushOutAndFailsJustPast) {
    const double vdd = 1.28, early = 0.4;
    EXPECT_TRUE(judgeArrival(arrived(1.0, 1.0 + 0.44 * (1 - 1e-6), vdd), vdd, true, early).passed);
    EXPECT_FALSE(judgeArrival(arrived(1.0, 1.0 + 0.44 * (1 + 1e-6), vdd), vdd, true, early).passed);
    EXPECT_TRUE(judgeArrival(arrived(1.0, 1.0 + 0.44 * (1 - 1e-6), 0.0), vdd, false, early).passed);
    EXPECT_FALSE(judgeArrival(arrived(1.0, 1.0 + 0.44 * (1 + 1e-6), 0.0), vdd, false, early).passed);
}

TEST(LatchCheckRules, SetupFailsWhenQEndsOutsideTheBand) {
    const double vdd = 1.28, early = 0.4;
    EXPECT_TRUE(judgeArrival(arrived(1.0, 1.3, vdd * (1 - 0.0099)), vdd, true, early).passed);
    EXPECT_FALSE(judgeArrival(arrived(1.0, 1.3, vdd * (1 - 0.0101)), vdd, true, early).passed);
    EXPECT_FALSE(judgeArrival(arrived(1.0, 1.3, vdd * (1 + 0.0101)), vdd, true, early).passed);
    EXPECT_TRUE(judgeArrival(arrived(1.0, 1.3, vdd * 0.0099), vdd, false, early).passed);
    EXPECT_FALSE(judgeArrival(arrived(1.0, 1.3, vdd * 0.0101), vdd, false, early).passed);
    EXPECT_FALSE(judgeArrival(arrived(1.0, 1.3, -vdd * 0.0101), vdd, false, early).passed);
}

TEST(LatchCheckRules, SetupFailsWhenQNeverCrosses) {
    const double vdd = 1.28;
    EXPECT_FALSE(judgeArrival(stayed(vdd), vdd, true, 0.4).passed);
    EXPECT_FALSE(judgeArrival(stayed(0.0), vdd, false, 0.4).passed);
}

TEST(LatchCheckRules, HoldFailsWhenQCrossesOrLeavesTheBand) {
    const double vdd = 1.28;
    EXPECT_TRUE(judgeStorage(stayed(vdd * 0.0099), vdd, true).passed);
    EXPECT_FALSE(judgeStorage(stayed(vdd * 0.0101), vdd, true).passed);
    EXPECT_TRUE(judgeStorage(stayed(vdd * (1 - 0.0099)), vdd, false).passed);
    EXPECT_FALSE(judgeStorage(stayed(vdd * (1 - 0.0101)), vdd, false).passed);
    EXPECT_FALSE(judgeStorage(arrived(1.0, 1.3, 0.0), vdd, true).passed);
    EXPECT_FALSE(judgeStorage(arrived(1.0, 1.3, vdd), vdd, false).passed);
}

TEST(LatchCheckRules, OpenLatchThatMissesItsValueFails) {
    Check check;
    check.vdd = 1.28;
    EXPECT_NEAR(earlyDelay(arrived(1.0, 1.36, check.vdd), check, "open.sp"), 0.36, 1e-12);
    EXPECT_THROW(earlyDelay(stayed(0.0), check, "open.sp"), std::runtime_error);
    EXPECT_THROW(earlyDelay(arrived(1.0, 1.36, 0.5), check, "open.sp"), std::runtime_error);
}

TEST(LatchCheckRules, FiguresAreReadInNanoseconds) {
    Figures figures = readFigures(printedRun, "run.sp", 1.28, true);
    EXPECT_NEAR(figures.dataMid, 1.008334, 1e-9);
    ASSERT_TRUE(figures.qMid.has_value());
    EXPECT_NEAR(*figures.qMid, 1.365758, 1e-9);
    EXPECT_TRUE(figures.crossed);
    EXPECT_NEAR(figures.qMin, -0.223717, 1e-9);
}

TEST(LatchCheckRules, MissingOrGarbledFiguresFailNamingTheDeck) {
    auto message = [](const std::string& output, bool rising) {
        try {
            readFigures(output, "tests/run.sp", 1.28, rising);
        } catch (const std::runtime_error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    // Drop one figure at a time
    for (const char* name : {"data_mid", "q_mid", "q_max", "q_min", "q_end"}) {
        std::string output = std::regex_replace(printedRun, std::regex(std::string(name) + "[^\\n]*\\n"), "");
        std::string text = message(output, true);
        EXPECT_NE(text.find("tests/run.sp"), std::string::npos) << text;
        EXPECT_NE(text.find(std::string(name) + " was not printed"), std::string::npos) << text;
    }

    // Garble the end value
    for (const char* value : {"nan", "garbled", "1.28e+00x", ""}) {
        std::string output = std::regex_replace(printedRun, std::regex("q_end = [^\\n]*"), std::string("q_end = ") + value);
        std::string text = message(output, true);
        EXPECT_NE(text.find("tests/run.sp"), std::string::npos) << value << ": " << text;
    }

    // A Q that never crossed needs no crossing time
    std::string output = "data_mid = 1.008334e-09\nq_max = 1.2e-02\nq_min = -2.2e-01\nq_end = 1.0e-03\n";
    Figures figures = readFigures(output, "tests/run.sp", 1.28, true);
    EXPECT_FALSE(figures.crossed);
    EXPECT_FALSE(figures.qMid.has_value());
}

TEST(LatchCheckRules, PulseStoresWithinTheBandAndFailsJustPast) {
    const double vdd = 1.28;
    EXPECT_TRUE(judgePulse(pulseEnd(vdd * (1 - 0.0099)), vdd, true).passed);
    EXPECT_FALSE(judgePulse(pulseEnd(vdd * (1 - 0.0101)), vdd, true).passed);
    EXPECT_FALSE(judgePulse(pulseEnd(vdd * (1 + 0.0101)), vdd, true).passed);
    EXPECT_FALSE(judgePulse(pulseEnd(0.0), vdd, true).passed);
    EXPECT_TRUE(judgePulse(pulseEnd(vdd * 0.0099), vdd, false).passed);
    EXPECT_FALSE(judgePulse(pulseEnd(vdd * 0.0101), vdd, false).passed);
    EXPECT_FALSE(judgePulse(pulseEnd(-vdd * 0.0101), vdd, false).passed);
    EXPECT_FALSE(judgePulse(pulseEnd(vdd), vdd, false).passed);
}

TEST(LatchCheckRules, PulseRunNeedsTheOldValueAndItsWidth) {
    Pulse pulse;
    pulse.vdd = 1.28;
    auto message = [&](double held, double width) {
        PulseFigures figures;
        figures.qHeld = held;
        figures.width = width;
        try {
            checkPulseRun(figures, pulse, 0.3, "tests/pulse.sp");
        } catch (const std::runtime_error& error) {
            return std::string(error.what());
        }
        return std::string();
    };

    // Q before the pulse, for either stored level
    pulse.data = true;
    EXPECT_EQ(message(pulse.vdd * 0.0099, 0.3), "");
    EXPECT_NE(message(pulse.vdd * 0.0101, 0.3).find("tests/pulse.sp"), std::string::npos);
    EXPECT_NE(message(-pulse.vdd * 0.0101, 0.3).find("before the pulse"), std::string::npos);
    pulse.data = false;
    EXPECT_EQ(message(pulse.vdd * (1 - 0.0099), 0.3), "");
    EXPECT_NE(message(pulse.vdd * (1 - 0.0101), 0.3).find("tests/pulse.sp"), std::string::npos);
    EXPECT_NE(message(pulse.vdd * (1 + 0.0101), 0.3).find("before the pulse"), std::string::npos);

    // The deck's pulse against the one asked for
    EXPECT_EQ(message(pulse.vdd, 0.3 + 0.99e-5), "");
    EXPECT_EQ(message(pulse.vdd, 0.3 - 0.99e-5), "");
    EXPECT_NE(message(pulse.vdd, 0.3 + 1.01e-5).find("wide"), std::string::npos);
    EXPECT_NE(message(pulse.vdd, 0.3 - 1.01e-5).find("tests/pulse.sp"), std::string::npos);
}

TEST(LatchCheckRules, WrittenWidthIsTheGreaterOfBothLevels) {
    WrittenWidth low = writtenWidth(0.31, 0.29);
    EXPECT_EQ(low.value, 0.31);
    EXPECT_TRUE(low.fromLow);
    EXPECT_FALSE(low.fromHigh);

    WrittenWidth high = writtenWidth(0.29, 0.31);
    EXPECT_EQ(high.value, 0.31);
    EXPECT_FALSE(high.fromLow);
    EXPECT_TRUE(high.fromHigh);

    WrittenWidth both = writtenWidth(0.3, 0.3);
    EXPECT_TRUE(both.fromLow && both.fromHigh);

    EXPECT_THROW(writtenWidth(std::nan(""), 0.3), std::runtime_error);
    EXPECT_THROW(writtenWidth(0.3, std::nan("")), std::runtime_error);
}

TEST(LatchCheckRules, PulseNeedsRoomForBothRamps) {
    EXPECT_NEAR(narrowestPulse(0.01), 0.01 / 0.6, 1e-12);
    EXPECT_TRUE(rampsFit(narrowestPulse(0.01), 0.01));
    EXPECT_TRUE(rampsFit(narrowestPulse(0.01) * (1 + 1e-6), 0.01));
    EXPECT_FALSE(rampsFit(narrowestPulse(0.01) * (1 - 1e-6), 0.01));
    EXPECT_FALSE(rampsFit(-0.1, 0.01));
}

TEST(LatchCheckRules, PulseFiguresAreReadInNanoseconds) {
    PulseFigures figures = readPulseFigures(printedPulse, "pulse.sp");
    EXPECT_NEAR(figures.qEnd, 1.28, 1e-12);
    EXPECT_NEAR(figures.qHeld, 2.915436e-07, 1e-15);
    EXPECT_NEAR(figures.width, 0.3, 1e-12);
}

TEST(LatchCheckRules, MissingOrGarbledPulseFiguresFailNamingTheDeck) {
    auto message = [](const std::string& output) {
        try {
            readPulseFigures(output, "tests/pulse.sp");
        } catch (const std::runtime_error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    // Drop one figure at a time
    for (const char* name : {"q_end", "q_held", "pulse_width"}) {
        std::string output = std::regex_replace(printedPulse, std::regex(std::string(name) + "[^\\n]*\\n"), "");
        std::string text = message(output);
        EXPECT_NE(text.find("tests/pulse.sp"), std::string::npos) << text;
        EXPECT_NE(text.find(std::string(name) + " was not printed"), std::string::npos) << text;
    }

    // Garble each figure
    for (const char* name : {"q_end", "q_held", "pulse_width"}) {
        for (const char* value : {"nan", "garbled", "1.28e+00x", ""}) {
            std::string output = std::regex_replace(printedPulse, std::regex(std::string(name) + "[ =]*[^\\n]*"),
                                                    std::string(name) + " = " + value);
            std::string text = message(output);
            EXPECT_NE(text.find("tests/pulse.sp"), std::string::npos) << name << " " << value << ": " << text;
            EXPECT_NE(text.find(name), std::string::npos) << name << " " << value << ": " << text;
        }
    }
}

TEST(LatchCheckRules, RejectedDeckFailsNamingIt) {
    TempFolder folder("spare-latch-check", true);
    std::string path = (folder.path / "nokit.sp").string();
    std::ofstream(path) << "* nokit\nthis line is garbled\n.end\n";
    std::string text;
    try {
        runNgspiceBatch(path);
    } catch (const std::runtime_error& error) {
        text = error.what();
    }
    std::printf("rejected deck: %s\n", text.c_str());
    EXPECT_NE(text.find(path), std::string::npos) << text;
    EXPECT_NE(text.find("rejected"), std::string::npos) << text;
}

// The product's written setup and hold, bracketed by a plain ngspice deck
TEST(LatchCheck, WrittenSetupAndHoldBracket) {
    std::string folder = temporaryFolder("spare-latch-check");
    Corner corner = parseCorner(cornerName);
    ShippedLibrary shipped = ShippedLibrary::read(nearestShippedLiberty(Kit::open("sky130A"), corner), {});

    // Measure setup and hold in the product's own worker
    std::vector<nlohmann::json> specs;
    std::vector<Check> checks;
    for (const char* check : {"setup", "hold"}) {
        for (bool rising : {true, false}) {
            std::string tag = std::string(check) + (rising ? "-rise" : "-fall");
            specs.push_back({{"kind", "constraint"},
                             {"name", cornerName + " latch " + tag},
                             {"session", "ss " + cellName + " Q"},
                             {"kit", "sky130A"},
                             {"library", "sky130_fd_sc_hd"},
                             {"cell_file", root + "/cells/sky130_fd_sc_hd__lpflow_inputisolatch_1.toml"},
                             {"corner", cornerName},
                             {"cache", folder + "/cache"},
                             {"deck", root + "/decks/cell.sp"},
                             {"related_pin", "SLEEP_B"},
                             {"pin", "D"},
                             {"output_pin", "Q"},
                             {"check", check},
                             {"data_rising", rising},
                             {"related_slew", 0.01},
                             {"constrained_slew", 0.01},
                             {"load", 0.0005},
                             {"thresholds", shipped.thresholds()},
                             {"waveform", shipped.driverWaveform()},
                             {"output", folder + "/" + tag + ".json"},
                             {"job_file", folder + "/" + tag + ".job.json"}});
            checks.push_back({std::string(check) == "setup", rising, 0.01, 0.01, 0.0005, corner.voltage,
                              corner.temperature, corner.process});
        }
    }
    // Run every job in one worker, so that the models are loaded once
    std::vector<Job> jobs;
    for (const auto& spec : specs) jobs.push_back(writeJob(spec));
    std::ostringstream progress;
    Pool pool(workerCommand(program), 1, folder + "/runs", progress);
    std::printf("measuring setup and hold of %s at %s in the worker\n", cellName.c_str(), cornerName.c_str());
    std::fflush(stdout);
    auto results = pool.run(jobs);

    // Share the open latch's run between setup and hold of one data edge, because its deck leaves the data
    // edge at the enable whatever the check
    std::map<bool, Figures> openRuns;
    for (size_t i = 0; i < specs.size(); ++i) {
        std::string name = specs[i].at("name").get<std::string>();
        ASSERT_EQ(results[i].status, 0) << readAll(results[i].log);
        auto output = nlohmann::json::parse(readAll(specs[i].at("output").get<std::string>()));
        const Check& check = checks[i];
        double value = output.at("value").get<double>();
        double slack = margin(value);
        std::printf("%s: v = %.4f ns, m = %.4f ns (worker: failing at %.4f ns, early delay %.4f ns)\n", name.c_str(),
                    value, slack, output.at("failing").get<double>(), output.at("early_delay").get<double>());
        std::fflush(stdout);

        // Take the open latch, then run the data edge with more and with less slack, one deck at a time
        std::string stem = folder + "/" + (check.setup ? "setup" : "hold") + (check.rising ? "-rise" : "-fall");
        try {
            std::string edge = check.rising ? "rise" : "fall";
            std::string openDeck = folder + "/open-" + edge + ".sp";
            bool shared = openRuns.count(check.rising) > 0;
            if (!shared)
                openRuns[check.rising] = runCheck(check, 0.0, true, openDeck, cornerName + " latch open, D " + edge);
            const Figures& open = openRuns.at(check.rising);
            double early = earlyDelay(open, check, openDeck);
            std::printf("  open latch%s: %s, early delay %.4f ns\n", shared ? " (the run of this data edge above)" : "",
                        describe(open).c_str(), early);
            std::fflush(stdout);

            Figures more = runCheck(check, value + slack, false, stem + "-more.sp", name + " at v + m");
            Verdict safe = check.setup ? judgeArrival(more, check.vdd, check.rising, early)
                                       : judgeStorage(more, check.vdd, check.rising);
            std::printf("  at v + m = %.4f ns: %s, %s, %s\n", value + slack, describe(more).c_str(), safe.text.c_str(),
                        safe.passed ? "passes" : "fails");
            std::fflush(stdout);
            EXPECT_TRUE(safe.passed) << name << " at v + m = " << value + slack << " ns: " << safe.text << " ("
                                     << stem << "-more.sp)";

            Figures less = runCheck(check, value - slack, false, stem + "-less.sp", name + " at v - m");
            Verdict unsafe = check.setup ? judgeArrival(less, check.vdd, check.rising, early)
                                         : judgeStorage(less, check.vdd, check.rising);
            std::printf("  at v - m = %.4f ns: %s, %s, %s\n", value - slack, describe(less).c_str(),
                        unsafe.text.c_str(), unsafe.passed ? "passes" : "fails");
            std::fflush(stdout);
            EXPECT_FALSE(unsafe.passed) << name << " at v - m = " << value - slack << " ns: " << unsafe.text << " ("
                                        << stem << "-less.sp)";
        } catch (const std::exception& error) {
            ADD_FAILURE() << name << ": " << error.what();
        }
    }

    // Keep the decks of a failed check for a look
    if (HasFailure()) std::printf("decks kept in %s\n", folder.c_str());
    else fs::remove_all(folder);
}

// The product's written min_pulse_width of SLEEP_B, bracketed by a plain ngspice deck
TEST(LatchCheck, WrittenPulseWidthBrackets) {
    std::string folder = temporaryFolder("spare-latch-pulse");
    Corner corner = parseCorner(cornerName);
    ShippedLibrary shipped = ShippedLibrary::read(nearestShippedLiberty(Kit::open("sky130A"), corner), {});
    const double slew = 0.01, load = 0.0005;

    // Measure the width for each data level in the product's own worker
    std::vector<nlohmann::json> specs;
    std::vector<Pulse> pulses;
    for (bool data : {false, true}) {
        std::string tag = std::string("pulse-") + (data ? "high" : "low");
        specs.push_back({{"kind", "pulse"},
                         {"name", cornerName + " latch " + tag},
                         {"session", "ss " + cellName + " Q storing " + (data ? "0" : "1") + " " + cornerName},
                         {"kit", "sky130A"},
                         {"library", "sky130_fd_sc_hd"},
                         {"cell_file", root + "/cells/sky130_fd_sc_hd__lpflow_inputisolatch_1.toml"},
                         {"corner", cornerName},
                         {"cache", folder + "/cache"},
                         {"deck", root + "/decks/cell.sp"},
                         {"pin", "SLEEP_B"},
                         {"data_pin", "D"},
                         {"output_pin", "Q"},
                         {"data", data},
                         {"slew", slew},
                         {"load", load},
                         {"thresholds", shipped.thresholds()},
                         {"waveform", shipped.driverWaveform()},
                         {"output", folder + "/" + tag + ".json"},
                         {"job_file", folder + "/" + tag + ".job.json"}});
        pulses.push_back({data, slew, load, corner.voltage, corner.temperature, corner.process});
    }
    std::vector<Job> jobs;
    for (const auto& spec : specs) jobs.push_back(writeJob(spec));
    std::ostringstream progress;
    Pool pool(workerCommand(program), 2, folder + "/runs", progress);
    std::printf("measuring min_pulse_width of SLEEP_B of %s at %s in the worker\n", cellName.c_str(),
                cornerName.c_str());
    std::fflush(stdout);
    auto results = pool.run(jobs);

    double widths[2] = {0, 0};
    bool rampLimited = false;
    for (size_t i = 0; i < specs.size(); ++i) {
        ASSERT_EQ(results[i].status, 0) << readAll(results[i].log);
        auto output = nlohmann::json::parse(readAll(specs[i].at("output").get<std::string>()));
        widths[i] = output.at("value").get<double>();
        bool limited = output.at("ramp_limited").get<bool>();
        rampLimited = rampLimited || limited;
        std::printf("%s: %.4f ns%s\n", specs[i].at("name").get<std::string>().c_str(), widths[i],
                    limited ? ", the narrowest its ramps allow" : "");
    }
    WrittenWidth written = writtenWidth(widths[0], widths[1]);
    double value = written.value;
    double slack = margin(value);
    std::printf("written min_pulse_width v = %.4f ns (from D %s), m = %.4f ns\n", value,
                written.fromLow && written.fromHigh ? "low and high" : written.fromHigh ? "high" : "low", slack);
    std::fflush(stdout);

    // Every level must store with more width
    for (const Pulse& pulse : pulses) {
        std::string level = pulse.data ? "high" : "low";
        std::string deck = folder + "/pulse-" + level + "-more.sp";
        try {
            PulseFigures more = runPulse(pulse, value + slack, deck, cornerName + " D " + level + " at v + m");
            Verdict verdict = judgePulse(more, pulse.vdd, pulse.data);
            std::printf("  D %s at v + m = %.4f ns: %s, %s, %s\n", level.c_str(), value + slack,
                        describe(more).c_str(), verdict.text.c_str(), verdict.passed ? "passes" : "fails");
            std::fflush(stdout);
            EXPECT_TRUE(verdict.passed) << "D " << level << " at v + m = " << value + slack << " ns: " << verdict.text
                                        << " (" << deck << ")";
        } catch (const std::exception& error) {
            ADD_FAILURE() << "D " << level << " at v + m: " << error.what();
        }
    }

    // The level that set the written width must fail to store with less
    if (!rampsFit(value - slack, slew)) {
        std::printf("  v - m = %.4f ns not run: narrower than the %.4f ns that the pulse's two ramps need%s\n",
                    value - slack, narrowestPulse(slew), rampLimited ? " (the worker reports ramp_limited)" : "");
    } else {
        for (const Pulse& pulse : pulses) {
            std::string level = pulse.data ? "high" : "low";
            std::string deck = folder + "/pulse-" + level + "-less.sp";
            bool mustFail = pulse.data ? written.fromHigh : written.fromLow;
            try {
                PulseFigures less = runPulse(pulse, value - slack, deck, cornerName + " D " + level + " at v - m");
                Verdict verdict = judgePulse(less, pulse.vdd, pulse.data);
                std::printf("  D %s at v - m = %.4f ns: %s, %s, %s%s\n", level.c_str(), value - slack,
                            describe(less).c_str(), verdict.text.c_str(), verdict.passed ? "passes" : "fails",
                            mustFail ? "" : " (not required to fail)");
                std::fflush(stdout);
                if (mustFail) {
                    EXPECT_FALSE(verdict.passed) << "D " << level << " at v - m = " << value - slack
                                                 << " ns: " << verdict.text << " (" << deck << ")";
                }
            } catch (const std::exception& error) {
                ADD_FAILURE() << "D " << level << " at v - m: " << error.what();
            }
        }
    }

    // Keep the decks of a failed check for a look
    if (HasFailure()) std::printf("decks kept in %s\n", folder.c_str());
    else fs::remove_all(folder);
}

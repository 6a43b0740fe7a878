// Independent check of the isolation latch's setup and hold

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

#include "app/cell_file.h"
#include "app/characterise.h"
#include "jobs/files.h"
#include "jobs/pool.h"
#include "liberty/reader.h"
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

// Render the deck for one run: the data edge offset ns toward the safe side, or the latch held open
std::string renderDeck(const Check& check, double offset, bool open, const std::string& title) {
    double dataSwing = check.dataSlew / (upperSlew - lowerSlew);
    double enableSwing = check.enableSlew / (upperSlew - lowerSlew);

    // Place both edges by their 50% points: setup puts data before the enable, hold after it
    double enableMid = lead + enableSwing / 2 + dataSwing + std::fabs(offset);
    double dataMid = check.setup ? enableMid - offset : enableMid + offset;
    double stop = std::max(dataMid + dataSwing / 2, enableMid + enableSwing / 2) + window;

    static const Kit kit = Kit::open("sky130A");
    std::map<std::string, std::string> fields = {
        {"cell", cellName},
        {"case", title},
        {"models", kit.models},
        {"process", check.process},
        {"netlist", kit.netlist},
        {"temperature", number("%.9g", check.temperature)},
        {"vdd", number("%.9g", check.vdd)},
        {"data_from", number("%.9g", check.rising ? 0.0 : check.vdd)},
        {"data_to", number("%.9g", check.rising ? check.vdd : 0.0)},
        {"data_start", number("%.9gn", dataMid - dataSwing / 2)},
        {"data_end", number("%.9gn", dataMid + dataSwing / 2)},
        {"enable_start", number("%.9gn", enableMid - enableSwing / 2)},
        {"enable_end", number("%.9gn", enableMid + enableSwing / 2)},
        {"enable_to", number("%.9g", open ? check.vdd : 0.0)},
        {"load", number("%.9gp", check.load)},
        {"step", number("%.9gn", timeStep)},
        {"stop", number("%.9gn", stop)},
        {"edge", check.rising ? "rise" : "fall"}};
    return DeckTemplate::load(deckTemplate).render(fields);
}

// Run a deck in ngspice's batch mode and return what it printed; a rejected deck throws naming it
std::string runDeck(const std::string& path) {
    fs::path deck(path);
    std::string command = "cd '" + deck.parent_path().string() + "' && OMP_NUM_THREADS=1 ngspice -b '" +
                          deck.filename().string() + "' 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error(path + ": cannot start ngspice");
    std::string output;
    char buffer[4096];
    while (size_t count = fread(buffer, 1, sizeof buffer, pipe)) output.append(buffer, count);
    int status = pclose(pipe);
    if (status != 0) {
        std::string errors;
        std::istringstream lines(output);
        for (std::string line; std::getline(lines, line);) {
            if (line.find("rror") != std::string::npos) errors += line + "\n";
        }
        std::string exit = WIFEXITED(status) ? "exit " + std::to_string(WEXITSTATUS(status)) : "killed";
        throw std::runtime_error(path + ": ngspice rejected the deck (" + exit + ")\n" + errors);
    }
    return output;
}

// Render, run and read one deck
Figures runCheck(const Check& check, double offset, bool open, const std::string& path, const std::string& title) {
    std::ofstream(path) << renderDeck(check, offset, open, title);
    return readFigures(runDeck(path), path, check.vdd, check.rising);
}

std::string describe(const Figures& figures) {
    std::string text = "D at 50% " + number("%.4f ns", figures.dataMid);
    text += figures.qMid ? ", Q at 50% " + number("%.4f ns", *figures.qMid) : ", Q never at 50%";
    return text + ", Q from " + number("%.4f", figures.qMin) + " to " + number("%.4f V", figures.qMax) +
           ", end " + number("%.4f V", figures.qEnd);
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

TEST(LatchCheckRules, RejectedDeckFailsNamingIt) {
    TempFolder folder("spare-latch-check", true);
    std::string path = (folder.path / "nokit.sp").string();
    std::ofstream(path) << "* nokit\nthis line is garbled\n.end\n";
    std::string text;
    try {
        runDeck(path);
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
    std::vector<Job> jobs;
    for (const auto& spec : specs) jobs.push_back(writeJob(spec));
    std::ostringstream progress;
    Pool pool(workerCommand(program), 2, folder + "/runs", progress);
    std::printf("measuring setup and hold of %s at %s in the worker\n", cellName.c_str(), cornerName.c_str());
    std::fflush(stdout);
    auto results = pool.run(jobs);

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

        // Run the open latch, then the data edge with more and with less slack, one deck at a time
        std::string stem = folder + "/" + (check.setup ? "setup" : "hold") + (check.rising ? "-rise" : "-fall");
        try {
            std::string openDeck = stem + "-open.sp";
            Figures open = runCheck(check, 0.0, true, openDeck, name + " latch open");
            double early = earlyDelay(open, check, openDeck);
            std::printf("  open latch: %s, early delay %.4f ns\n", describe(open).c_str(), early);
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

// Error histogram script tests

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "support.h"

namespace fs = std::filesystem;

namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string cases = root + "/tests/cases/verify/";

struct ScriptRun {
    int status = -1;
    std::string output;
    std::string error;
};

std::string readAll(const fs::path& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Run the script with its PNG files going to FOLDER/png
ScriptRun drawHistograms(const std::string& csv, const TempFolder& folder) {
    std::printf("running error_histograms.py %s\n", csv.c_str());
    fs::path output = folder.path / "stdout", error = folder.path / "stderr";
    std::string command = "/usr/bin/python3 " + root + "/scripts/error_histograms.py " + csv + " --out " +
                          (folder.path / "png").string() + " > " + output.string() + " 2> " + error.string();
    int status = std::system(command.c_str());
    ScriptRun run;
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.output = readAll(output);
    run.error = readAll(error);
    std::printf("%s%s", run.output.c_str(), run.error.c_str());
    return run;
}

// One summary line of the script
struct Summary {
    std::string name;
    int points = 0;
    double worst = 0;
    double median = 0;
    std::string unit;
    std::string path;
};

// Parse the summary lines in the order printed
std::vector<Summary> summaries(const std::string& output) {
    std::vector<Summary> lines;
    std::regex pattern(R"((\w+): (\d+) points, worst ([0-9.]+)(%| ps), median ([0-9.]+)(%| ps), (\S+))");
    std::istringstream text(output);
    for (std::string line; std::getline(text, line);) {
        std::smatch match;
        EXPECT_TRUE(std::regex_match(line, match, pattern)) << line;
        if (match.empty()) continue;
        EXPECT_EQ(match[4], match[6]) << line;
        lines.push_back({match[1], std::stoi(match[2]), std::stod(match[3]), std::stod(match[5]), match[4], match[7]});
    }
    return lines;
}

int countPngFiles(const fs::path& folder) {
    if (!fs::exists(folder)) return 0;
    int count = 0;
    for (const auto& entry : fs::directory_iterator(folder)) count += entry.path().extension() == ".png";
    return count;
}

void expectFailure(const std::string& name, const std::string& message) {
    TempFolder folder("spare-histograms", true);
    ScriptRun run = drawHistograms(cases + name, folder);
    EXPECT_NE(run.status, 0) << name;
    EXPECT_NE(run.error.find(message), std::string::npos) << name << ": " << run.error;
    EXPECT_EQ(countPngFiles(folder.path / "png"), 0) << name;
}

}  // namespace

TEST(Histograms, TwoClassesGiveTwoPngFiles) {
    TempFolder folder("spare-histograms", true);
    ScriptRun run = drawHistograms(cases + "histograms_valid.csv", folder);
    ASSERT_EQ(run.status, 0) << run.error;

    // Collect the summary lines
    std::map<std::string, Summary> lines;
    for (const Summary& summary : summaries(run.output)) lines[summary.name] = summary;
    ASSERT_EQ(lines.size(), 2u);
    ASSERT_EQ(lines.count("cell_rise"), 1u);
    ASSERT_EQ(lines.count("fall_transition"), 1u);

    // Compare with the hand values, the worst first in cell_rise and last in fall_transition
    EXPECT_EQ(lines["cell_rise"].points, 3);
    EXPECT_NEAR(lines["cell_rise"].worst, 6.0, 1e-3);
    EXPECT_NEAR(lines["cell_rise"].median, 2.0, 1e-3);
    EXPECT_EQ(lines["fall_transition"].points, 4);
    EXPECT_NEAR(lines["fall_transition"].worst, 7.0, 1e-3);
    EXPECT_NEAR(lines["fall_transition"].median, 2.5, 1e-3);
    EXPECT_EQ(lines["cell_rise"].unit, "%");
    EXPECT_EQ(lines["fall_transition"].unit, "%");

    // Check the PNG files
    EXPECT_EQ(countPngFiles(folder.path / "png"), 2);
    for (std::string name : {"cell_rise", "fall_transition"}) {
        fs::path png = folder.path / "png" / ("histograms_valid_" + name + ".png");
        ASSERT_TRUE(fs::exists(png)) << png;
        EXPECT_EQ(lines[name].path, png.string());
        EXPECT_GT(fs::file_size(png), 5000u) << png;
        EXPECT_EQ(readAll(png).substr(0, 8), std::string("\x89PNG\r\n\x1a\n")) << png;
    }
}

TEST(Histograms, ConstraintsInPicoseconds) {
    TempFolder folder("spare-histograms", true);
    ScriptRun run = drawHistograms(cases + "histograms_constraint.csv", folder);
    ASSERT_EQ(run.status, 0) << run.error;

    // Compare with the hand values, in the fixed class order
    std::vector<Summary> lines = summaries(run.output);
    ASSERT_EQ(lines.size(), 3u);
    EXPECT_EQ(lines[0].name, "cell_fall");
    EXPECT_EQ(lines[1].name, "latch_data_arc");
    EXPECT_EQ(lines[2].name, "constraint");
    EXPECT_EQ(lines[0].points, 1);
    EXPECT_NEAR(lines[0].worst, 3.0, 1e-3);
    EXPECT_EQ(lines[0].unit, "%");
    EXPECT_EQ(lines[1].points, 2);
    EXPECT_NEAR(lines[1].worst, 2.0, 1e-3);
    EXPECT_NEAR(lines[1].median, 1.75, 1e-3);
    EXPECT_EQ(lines[1].unit, "%");
    EXPECT_EQ(lines[2].points, 4);
    EXPECT_NEAR(lines[2].worst, 2.5, 1e-3);
    EXPECT_NEAR(lines[2].median, 1.25, 1e-3);
    EXPECT_EQ(lines[2].unit, " ps");

    // Check the PNG files
    EXPECT_EQ(countPngFiles(folder.path / "png"), 3);
    for (const Summary& line : lines) {
        fs::path png = folder.path / "png" / ("histograms_constraint_" + line.name + ".png");
        ASSERT_TRUE(fs::exists(png)) << png;
        EXPECT_EQ(line.path, png.string());
        EXPECT_GT(fs::file_size(png), 5000u) << png;
        EXPECT_EQ(readAll(png).substr(0, 8), std::string("\x89PNG\r\n\x1a\n")) << png;
    }
}

TEST(Histograms, TableOutsideItsClassFails) {
    expectFailure("histograms_class_table.csv",
                  "histograms_class_table.csv:3: table 'hold_falling/rise_constraint' does not belong to class "
                  "'latch_enable_arc'");
}

TEST(Histograms, GarbledNumberFails) { expectFailure("histograms_garbled.csv", "histograms_garbled.csv:5:"); }

TEST(Histograms, MissingColumnFails) { expectFailure("histograms_no_direct.csv", "direct_ns is missing"); }

TEST(Histograms, HeaderOnlyFails) { expectFailure("histograms_header_only.csv", "no data row"); }

TEST(Histograms, BadRowFails) {
    expectFailure("histograms_not_finite.csv", "histograms_not_finite.csv:3:");
    expectFailure("histograms_direct_zero.csv", "histograms_direct_zero.csv:3:");
    expectFailure("histograms_unknown_table.csv", "histograms_unknown_table.csv:3:");
    expectFailure("histograms_unknown_class.csv", "histograms_unknown_class.csv:3: unknown class 'latch'");
    expectFailure("histograms_negative_direct.csv", "histograms_negative_direct.csv:3: direct_ns is not positive");
}

TEST(Histograms, MissingFileFails) { expectFailure("histograms_absent.csv", "histograms_absent.csv"); }

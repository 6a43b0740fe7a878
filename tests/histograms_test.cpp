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
    int points = 0;
    double worst = 0;
    double median = 0;
    std::string path;
};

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
    std::regex pattern(R"((\w+): (\d+) points, worst ([0-9.]+)%, median ([0-9.]+)%, (\S+))");
    std::istringstream text(run.output);
    for (std::string line; std::getline(text, line);) {
        std::smatch match;
        ASSERT_TRUE(std::regex_match(line, match, pattern)) << line;
        lines[match[1]] = {std::stoi(match[2]), std::stod(match[3]), std::stod(match[4]), match[5]};
    }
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

TEST(Histograms, GarbledNumberFails) { expectFailure("histograms_garbled.csv", "histograms_garbled.csv:5:"); }

TEST(Histograms, MissingColumnFails) { expectFailure("histograms_no_direct.csv", "direct_ns is missing"); }

TEST(Histograms, HeaderOnlyFails) { expectFailure("histograms_header_only.csv", "no data row"); }

TEST(Histograms, BadRowFails) {
    expectFailure("histograms_not_finite.csv", "histograms_not_finite.csv:3:");
    expectFailure("histograms_direct_zero.csv", "histograms_direct_zero.csv:3:");
    expectFailure("histograms_unknown_table.csv", "histograms_unknown_table.csv:3:");
}

TEST(Histograms, MissingFileFails) { expectFailure("histograms_absent.csv", "histograms_absent.csv"); }

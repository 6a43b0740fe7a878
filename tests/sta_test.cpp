// Tests of the OpenSTA path timing and its SDF
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "liberty/reader.h"
#include "measure/table.h"
#include "paths/paths.h"
#include "paths/sta.h"
#include "support.h"

namespace spare {
namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string sample = root + "/samples/ss_n40C_1v28/spare_corner_ss_n40C_1v28.lib";
const std::string chain = root + "/tests/cases/path/kapwr_chain.v";

const std::string goodText =
    "arrival rise fall 1.720291687\n"
    "stage u1 A X rise 0.1999999888 0.0345756002 1.10175602\n"
    "stage u2 A Y rise 1.181808429 0.0214370992 0.6185356116\n"
    "arrival fall rise 0.9908610598\n"
    "stage u1 A X fall 0.1999999888 0.0328226984 0.6618983694\n"
    "stage u2 A Y fall 0.2902410257 0.0215905085 0.3289626904\n";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string failure(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        std::printf("threw: %s\n", error.what());
        return error.what();
    }
    ADD_FAILURE() << "no error thrown";
    return "";
}

std::string parseFailure(const std::string& text) {
    return failure([&] { parseStaOutput(text, "test output"); });
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("'" + from + "' not in the text");
    return text.replace(at, from.size(), to);
}

StaRequest kapwrRequest() {
    StaRequest request;
    request.liberty = sample;
    request.verilog = chain;
    request.top = "kapwr_chain";
    request.input = "in";
    request.output = "out";
    request.transition = 0.2;
    request.load = 0.02;
    return request;
}

StaRequest twoInvertersRequest() {
    StaRequest request = kapwrRequest();
    request.verilog = root + "/tests/cases/path/two_inverters.v";
    request.top = "two_inverters";
    return request;
}

// sta/path.tcl run on two_inverters from a shell, with SPARE_NET_LOADS set as given; its output and status
std::string pathScriptWith(const std::string& netLoads, int& status) {
    std::string command = "cd /tmp && env -u SPARE_CASE -u SPARE_SDF SPARE_LIBERTY='" + sample +
                          "' SPARE_VERILOG='" + root + "/tests/cases/path/two_inverters.v' SPARE_TOP=two_inverters "
                          "SPARE_INPUT=in SPARE_OUTPUT=out SPARE_TRANSITION=0.2 SPARE_LOAD=0.02 SPARE_NET_LOADS='" +
                          netLoads + "' sta -no_init -no_splash -exit '" + root + "/sta/path.tcl' < /dev/null 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start sta");
    std::string output;
    char buffer[4096];
    while (size_t count = fread(buffer, 1, sizeof buffer, pipe)) output.append(buffer, count);
    status = pclose(pipe);
    return output;
}

void show(const StaPath& path) {
    for (const auto& arrival : path.arrivals)
        std::printf("arrival %s %s %.10g\n", arrival.inputRising ? "rise" : "fall", arrival.outputRising ? "rise" : "fall",
                    arrival.arrival);
    for (const auto& stage : path.stages)
        std::printf("stage %s %s %s %s %.10g %.10g %.10g\n", stage.instance.c_str(), stage.from.c_str(),
                    stage.to.c_str(), stage.inputRising ? "rise" : "fall", stage.slew, stage.load, stage.delay);
}

// One cell of the chain as the Verilog places it
struct Placed {
    std::string cell, instance, input, output;
};

// Cells in netlist order, each with the pin that carries the path (the one not tied to a constant)
std::vector<Placed> placedCells(const std::string& verilog, const LibertyGroup& library) {
    std::vector<Placed> cells;
    std::ifstream in(verilog);
    std::string line;
    std::regex instancePattern(R"(^\s*(sky130_\w+)\s+(\w+)\s*\((.*)\);)");
    std::regex pinPattern(R"(\.(\w+)\(([^)]*)\))");
    while (std::getline(in, line)) {
        std::smatch match;
        if (!std::regex_search(line, match, instancePattern)) continue;
        Placed placed{match[1], match[2], "", ""};
        const LibertyGroup* cell = library.child("cell", placed.cell);
        if (!cell) throw std::runtime_error(placed.cell + " is not in " + sample);
        std::string pins = match[3];
        for (std::sregex_iterator it(pins.begin(), pins.end(), pinPattern), end; it != end; ++it) {
            std::string pin = (*it)[1], net = (*it)[2];
            const LibertyGroup* group = cell->child("pin", pin);
            if (!group || !group->attribute("direction"))
                throw std::runtime_error(placed.cell + " has no pin " + pin + " with a direction");
            if (*group->attribute("direction") == "output")
                placed.output = pin;
            else if (net.find('\'') == std::string::npos)
                placed.input = pin;
        }
        if (placed.input.empty() || placed.output.empty())
            throw std::runtime_error("no path pins found for " + placed.instance + " in " + verilog);
        cells.push_back(placed);
    }
    return cells;
}

const LibertyGroup& timingGroup(const LibertyGroup& library, const Placed& placed) {
    const LibertyGroup* pin = library.child("cell", placed.cell)->child("pin", placed.output);
    for (const LibertyGroup* timing : pin->children("timing")) {
        const std::string* related = timing->attribute("related_pin");
        if (related && *related == placed.input) return *timing;
    }
    throw std::runtime_error(placed.cell + " has no timing group from " + placed.input + " to " + placed.output);
}

struct Table {
    std::vector<double> index_1, index_2;
    Matrix values;
};

Table readTable(const LibertyGroup& timing, const std::string& name) {
    auto groups = timing.children(name);
    if (groups.size() != 1) throw std::runtime_error("no single " + name + " table");
    const LibertyGroup& group = *groups.front();
    Table table;
    table.index_1 = numberList(group.complexAttribute("index_1")->front());
    table.index_2 = numberList(group.complexAttribute("index_2")->front());
    for (const auto& row : *group.complexAttribute("values")) table.values.push_back(numberList(row));
    return table;
}

// The (rise)(fall) IOPATH of one instance, each as its min:typ:max triple
std::vector<std::vector<double>> sdfIopath(const std::string& sdf, const std::string& instance,
                                           const std::string& from, const std::string& to) {
    std::string text = readAll(sdf);
    auto at = text.find("(INSTANCE " + instance + ")");
    if (at == std::string::npos) throw std::runtime_error("no instance " + instance + " in " + sdf);
    std::string number = R"(([-+0-9.eE]+))";
    std::string triple = R"(\()" + number + ":" + number + ":" + number + R"(\))";
    std::regex pattern(R"(\(IOPATH )" + from + " " + to + R"(\s+)" + triple + R"(\s+)" + triple + R"(\s*\))");
    std::smatch match;
    std::string rest = text.substr(at, text.find("(CELL", at) - at);
    if (!std::regex_search(rest, match, pattern))
        throw std::runtime_error("no rise and fall IOPATH " + from + " " + to + " of " + instance + " in " + sdf);
    std::vector<std::vector<double>> triples(2);
    for (int i = 0; i < 6; ++i) triples[i / 3].push_back(std::stod(match[i + 1]));
    return triples;
}

}  // namespace

TEST(StaOutput, GoodText) {
    StaPath path = parseStaOutput(goodText, "test output");
    show(path);
    ASSERT_EQ(path.arrivals.size(), 2u);
    EXPECT_TRUE(path.arrivals[0].inputRising);
    EXPECT_FALSE(path.arrivals[0].outputRising);
    EXPECT_DOUBLE_EQ(path.arrivals[0].arrival, 1.720291687);
    EXPECT_FALSE(path.arrivals[1].inputRising);
    EXPECT_TRUE(path.arrivals[1].outputRising);
    ASSERT_EQ(path.stages.size(), 4u);
    EXPECT_EQ(path.stages[1].instance, "u2");
    EXPECT_EQ(path.stages[1].from, "A");
    EXPECT_EQ(path.stages[1].to, "Y");
    EXPECT_TRUE(path.stages[1].inputRising);
    EXPECT_DOUBLE_EQ(path.stages[1].slew, 1.181808429);
    EXPECT_DOUBLE_EQ(path.stages[1].load, 0.0214370992);
    EXPECT_DOUBLE_EQ(path.stages[1].delay, 0.6185356116);
    EXPECT_FALSE(path.stages[3].inputRising);
}

TEST(StaOutput, MissingEdgeFails) {
    std::string risingOnly = goodText.substr(0, goodText.find("arrival fall"));
    EXPECT_TRUE(contains(parseFailure(risingOnly), "no arrival for a fall input"));
    std::string fallingOnly = goodText.substr(goodText.find("arrival fall"));
    EXPECT_TRUE(contains(parseFailure(fallingOnly), "no arrival for a rise input"));
    EXPECT_TRUE(contains(parseFailure(""), "no arrival for a rise input"));
}

TEST(StaOutput, GarbledNumberFails) {
    std::string message = parseFailure(replaced(goodText, "1.720291687", "1.72029x"));
    EXPECT_TRUE(contains(message, "line 1"));
    EXPECT_TRUE(contains(message, "'1.72029x'"));
    message = parseFailure(replaced(goodText, "0.0214370992", "nan"));
    EXPECT_TRUE(contains(message, "line 3"));
    EXPECT_TRUE(contains(message, "'nan'"));
    EXPECT_TRUE(contains(parseFailure(replaced(goodText, "0.6618983694", "inf")), "line 5"));
}

TEST(StaOutput, WarningLineFails) {
    std::string warning = "Warning 366: path.tcl line 1, port 'nowhere' not found.";
    std::string message = parseFailure(replaced(goodText, "arrival fall", warning + "\narrival fall"));
    EXPECT_TRUE(contains(message, "line 4"));
    EXPECT_TRUE(contains(message, warning));
    message = parseFailure(goodText + "Error: path.tcl, 141 path.tcl: 0 paths from rise at in to out\n");
    EXPECT_TRUE(contains(message, "line 7"));
}

TEST(StaOutput, RepeatedEdgeFails) {
    std::string message = parseFailure(goodText + "arrival rise fall 1.7\nstage u1 A X rise 0.2 0.03 1.1\n");
    EXPECT_TRUE(contains(message, "line 7"));
    EXPECT_TRUE(contains(message, "second arrival for a rise input"));
}

TEST(StaOutput, StrayLinesFail) {
    EXPECT_TRUE(contains(parseFailure("stage u1 A X rise 0.2 0.03 1.1\n" + goodText), "before any arrival"));
    EXPECT_TRUE(contains(parseFailure(replaced(goodText, "stage u1 A X fall", "arrival fall rise 0.9\nstage u1 A X fall")),
                         "second arrival"));
    EXPECT_TRUE(contains(parseFailure(goodText + "arrival fall"), "needs 3 fields"));
    EXPECT_TRUE(contains(parseFailure(replaced(goodText, "rise 1.181808429", "up 1.181808429")), "neither rise nor fall"));
    EXPECT_TRUE(contains(parseFailure(replaced(goodText, "stage u1 A X rise", "stage u1 A X fall")),
                         "first stage of the rise input path"));
    EXPECT_TRUE(contains(parseFailure(goodText + "OpenSTA 3.1.0\n"), "not an arrival or stage line"));
    EXPECT_TRUE(contains(parseFailure(replaced(goodText, "arrival fall", "\narrival fall")), "empty line"));

    // An arrival with no stages under it
    std::string bare = "arrival rise fall 1.7\n" + goodText.substr(goodText.find("arrival fall"));
    EXPECT_TRUE(contains(parseFailure(bare), "has no stage lines"));
    bare = goodText.substr(0, goodText.find("arrival fall")) + "arrival fall rise 0.99\n";
    EXPECT_TRUE(contains(parseFailure(bare), "has no stage lines"));
}

TEST(StaPathRun, KapwrChainOnSample) {
    std::printf("timing kapwr_chain on the ss sample at 0.2 ns and 0.02 pF\n");
    StaPath path = runStaPath(kapwrRequest(), root);
    show(path);

    // Count the chain's inversions from the netlist and the library's timing senses
    LibertyGroup library = parseLiberty(sample);
    std::vector<Placed> cells = placedCells(chain, library);
    ASSERT_EQ(cells.size(), 7u);
    int inversions = 0;
    for (const auto& placed : cells) {
        if (*timingGroup(library, placed).attribute("timing_sense") == "negative_unate") ++inversions;
    }
    std::printf("%zu cells, %d inverting\n", cells.size(), inversions);

    // Both edges, each with its cells in netlist order, adding up to the arrival
    ASSERT_EQ(path.arrivals.size(), 2u);
    ASSERT_EQ(path.stages.size(), 2 * cells.size());
    EXPECT_NE(path.arrivals[0].inputRising, path.arrivals[1].inputRising);
    for (std::size_t p = 0; p < 2; ++p) {
        const StaArrival& arrival = path.arrivals[p];
        EXPECT_EQ(arrival.outputRising, arrival.inputRising != (inversions % 2 == 1));
        double sum = 0;
        for (std::size_t i = 0; i < cells.size(); ++i) {
            const StaStage& stage = path.stages[p * cells.size() + i];
            EXPECT_EQ(stage.instance, cells[i].instance);
            EXPECT_EQ(stage.from, cells[i].input);
            EXPECT_EQ(stage.to, cells[i].output);
            EXPECT_GT(stage.delay, 0);
            sum += stage.delay;
        }
        std::printf("%s input: arrival %.10g ns, stage sum %.10g ns\n", arrival.inputRising ? "rising" : "falling",
                    arrival.arrival, sum);
        EXPECT_NEAR(arrival.arrival, sum, 1e-6);
    }
    EXPECT_FALSE(path.arrivals[0].inputRising == path.arrivals[0].outputRising) << "kapwr_chain inverts";
}

TEST(StaPathRun, BadRequestsFail) {
    StaRequest request = kapwrRequest();
    request.output = "n3";
    std::string message = failure([&] { runStaPath(request, root); });
    EXPECT_TRUE(contains(message, sample));
    EXPECT_TRUE(contains(message, "kapwr_chain"));
    EXPECT_TRUE(contains(message, "no port n3"));

    request = kapwrRequest();
    request.liberty = root + "/tests/cases/path/nokit.lib";
    EXPECT_TRUE(contains(failure([&] { runStaPath(request, root); }), "cannot find " + request.liberty));

    // Held at a constant, the input launches no edge
    request = kapwrRequest();
    request.caseValues["in"] = 1;
    EXPECT_TRUE(contains(failure([&] { runStaPath(request, root); }), "0 paths from rise at in to out"));

    request = kapwrRequest();
    request.caseValues["in"] = 2;
    EXPECT_TRUE(contains(failure([&] { runStaPath(request, root); }), "neither 0 nor 1"));

    // A truncated netlist
    TempFolder folder("sta-bad", true);
    request = kapwrRequest();
    request.verilog = (folder.path / "truncated.v").string();
    std::string text = readAll(chain);
    std::ofstream(request.verilog) << text.substr(0, text.find("u4"));
    message = failure([&] { runStaPath(request, root); });
    EXPECT_TRUE(contains(message, request.verilog));
}

TEST(StaPathRun, MissingStaFails) {
    const char* saved = std::getenv("PATH");
    std::string path = saved ? saved : "";
    ::setenv("PATH", "/nonexistent", 1);
    std::string message = failure([&] { runStaPath(kapwrRequest(), root); });
    ::setenv("PATH", path.c_str(), 1);
    EXPECT_TRUE(contains(message, "OpenSTA is missing"));
    EXPECT_TRUE(contains(message, sample));
    EXPECT_TRUE(contains(message, "kapwr_chain"));
}

TEST(StaPathRun, CallerVariablesStayOut) {
    TempFolder folder("sta-caller", true);
    std::string stray = (folder.path / "stray.sdf").string();
    ::setenv("SPARE_CASE", "in=1", 1);
    ::setenv("SPARE_SDF", stray.c_str(), 1);
    std::printf("timing kapwr_chain with SPARE_CASE and SPARE_SDF set in the caller\n");
    StaPath path;
    std::string message;
    try {
        path = runStaPath(kapwrRequest(), root);
    } catch (const std::runtime_error& error) {
        message = error.what();
    }
    ::unsetenv("SPARE_CASE");
    ::unsetenv("SPARE_SDF");
    EXPECT_EQ(message, "");
    EXPECT_EQ(path.arrivals.size(), 2u);
    EXPECT_FALSE(std::filesystem::exists(stray));
}

TEST(StaPathRun, NetLoadTakesThePlaceOfTheCommonLoad) {
    std::printf("timing two_inverters on the ss sample with 20 fF on every net, then with 4 fF on n1\n");
    StaRequest request = twoInvertersRequest();
    StaPath common = runStaPath(request, root);
    show(common);
    request.netLoads = {{"n1", 0.004}};
    StaPath own = runStaPath(request, root);
    show(own);

    // The load that report_dcalc gives u1 drops by the 16 fF taken off n1, and u2's on out stays the common load
    ASSERT_EQ(own.stages.size(), 4u);
    ASSERT_EQ(common.stages.size(), 4u);
    for (std::size_t i = 0; i < own.stages.size(); ++i) {
        const StaStage& stage = own.stages[i];
        if (stage.instance == "u1") {
            EXPECT_NEAR(stage.load, common.stages[i].load - 0.016, 1e-8);
            EXPECT_GT(stage.load, 0.004);
        } else {
            EXPECT_EQ(stage.instance, "u2");
            EXPECT_NEAR(stage.load, 0.02, 1e-8);
            EXPECT_NEAR(stage.load, common.stages[i].load, 1e-8);
        }
    }
}

TEST(StaPathRun, NetLoadOnAnUnknownOrUndrivenNetFails) {
    StaRequest request = twoInvertersRequest();
    request.netLoads = {{"n9", 0.004}};
    EXPECT_TRUE(contains(failure([&] { runStaPath(request, root); }), "path.tcl: the chain has no net n9"));
    request.netLoads = {{"in", 0.004}};
    EXPECT_TRUE(contains(failure([&] { runStaPath(request, root); }), "path.tcl: no cell output drives net in"));

    // Refused before OpenSTA runs
    request.netLoads = {{"n1", 0.0}};
    EXPECT_TRUE(contains(failure([&] { runStaPath(request, root); }), "load 0 pF on net n1 is not usable"));
    request.netLoads = {{"n1", -0.004}};
    EXPECT_TRUE(contains(failure([&] { runStaPath(request, root); }), "on net n1 is not usable"));
    request.netLoads = {{"n1=2", 0.004}};
    EXPECT_TRUE(contains(failure([&] { runStaPath(request, root); }), "net 'n1=2' is not a plain net name"));
}

TEST(StaPathRun, GarbledNetLoadItemFails) {
    int status = 0;
    std::printf("running path.tcl with a good SPARE_NET_LOADS\n");
    std::string output = pathScriptWith("n1=0.004 out=1.2e-2", status);
    EXPECT_EQ(status, 0) << output;
    EXPECT_TRUE(contains(output, "stage u1 A Y rise")) << output;

    for (const std::string item : {"n1:0.004", "n1=", "=0.004", "n1=abc", "n1=0", "n1=-0.004", "n1=0.004=1", "n1=inf"}) {
        std::printf("running path.tcl with SPARE_NET_LOADS item '%s'\n", item.c_str());
        output = pathScriptWith("out=0.012 " + item, status);
        EXPECT_NE(status, 0) << item;
        EXPECT_TRUE(contains(output, "path.tcl: net load '" + item + "' is not net=pF with a load above zero")) << output;
        EXPECT_FALSE(contains(output, "arrival")) << output;
    }

    // The same net twice
    output = pathScriptWith("n1=0.004 n1=0.008", status);
    EXPECT_NE(status, 0);
    EXPECT_TRUE(contains(output, "path.tcl: net n1 is given two loads")) << output;
}

TEST(StaPathRun, HeldOutChainLinksWithItsNetLoads) {
    PathsConfig config = readPathsConfig(root + "/tests/cases/path/held_out.toml", root + "/cells");
    const PathChain& entry = config.chains.at(0);
    StaRequest request;
    request.liberty = sample;
    request.verilog = entry.verilog;
    request.top = entry.top;
    request.input = entry.input;
    request.output = entry.output;
    request.transition = config.transition;
    request.load = config.loads.at(0);
    request.netLoads = entry.netLoads;
    std::printf("timing held_out on the ss sample with its own load on every net\n");
    StaPath path = runStaPath(request, root);
    show(path);

    // Each stage's load is its net's own load and the next stage's input pin, at the edge that pin sees
    LibertyGroup library = parseLiberty(sample);
    std::vector<Placed> cells = placedCells(entry.verilog, library);
    ASSERT_EQ(cells.size(), 6u);
    std::vector<std::string> nets = {"n1", "n2", "n3", "n4", "n5", "out"};
    ASSERT_EQ(path.stages.size(), 12u);
    for (std::size_t i = 0; i < path.stages.size(); ++i) {
        const StaStage& stage = path.stages[i];
        std::size_t place = i % cells.size();
        ASSERT_EQ(stage.instance, cells[place].instance);
        double expected = entry.netLoads.at(nets[place]);
        if (place + 1 < cells.size()) {
            const StaStage& next = path.stages[i + 1];
            const LibertyGroup* pin = library.child("cell", cells[place + 1].cell)->child("pin", next.from);
            expected += std::stod(*pin->attribute(next.inputRising ? "rise_capacitance" : "fall_capacitance"));
        }
        std::printf("%s drives %s: load %.10g pF, expected %.10g pF\n", stage.instance.c_str(), nets[place].c_str(),
                    stage.load, expected);
        EXPECT_NEAR(stage.load, expected, 1e-8) << stage.instance;
    }
    for (const auto& arrival : path.arrivals) EXPECT_NE(arrival.inputRising, arrival.outputRising) << "held_out inverts";
}

TEST(StaSdf, IopathMatchesHandLookup) {
    TempFolder folder("sta-sdf", true);
    StaRequest request = kapwrRequest();
    request.sdf = (folder.path / "kapwr_chain.sdf").string();
    std::printf("writing %s\n", request.sdf.c_str());
    StaPath path = runStaPath(request, root);
    std::printf("reading it back\n");
    readBackSdf(request, root);

    // u2's arc in the library and on both paths
    LibertyGroup library = parseLiberty(sample);
    std::vector<Placed> cells = placedCells(chain, library);
    ASSERT_EQ(cells.at(1).instance, "u2");
    const LibertyGroup& timing = timingGroup(library, cells[1]);
    Table cellRise = readTable(timing, "cell_rise");
    Table cellFall = readTable(timing, "cell_fall");
    auto triples = sdfIopath(request.sdf, "u2", cells[1].input, cells[1].output);
    std::printf("SDF IOPATH %s %s of u2: rise (%g:%g:%g) fall (%g:%g:%g)\n", cells[1].input.c_str(),
                cells[1].output.c_str(), triples[0][0], triples[0][1], triples[0][2], triples[1][0], triples[1][1],
                triples[1][2]);

    // The bilinear lookup of u2's table at the slew and load that STA reported is the check: u2 inverts, so a
    // rising output comes from the path whose u2 input falls
    bool inverting = *timing.attribute("timing_sense") == "negative_unate";
    int checked = 0;
    for (const StaStage& stage : path.stages) {
        if (stage.instance != "u2") continue;
        bool outputRising = stage.inputRising != inverting;
        const Table& own = outputRising ? cellRise : cellFall;
        const Table& other = outputRising ? cellFall : cellRise;
        double hand = bilinear(own.index_1, own.index_2, own.values, stage.slew, stage.load);
        double swapped = bilinear(other.index_1, other.index_2, other.values, stage.slew, stage.load);
        double written = triples[outputRising ? 0 : 1][2];
        std::printf("u2 output %s at %.6g ns, %.6g pF: SDF %.6g ns, hand %.6g ns (%+.4f%%), other table %.6g ns\n",
                    outputRising ? "rise" : "fall", stage.slew, stage.load, written, hand,
                    100 * (written - hand) / hand, swapped);
        EXPECT_NEAR(written, hand, 0.005 * hand);
        if (std::fabs(swapped - hand) > 0.005 * hand)
            EXPECT_GT(std::fabs(written - swapped), 0.005 * swapped);
        else
            std::printf("cell_rise and cell_fall agree within 0.5%% here, so the swap is not decided\n");
        ++checked;
    }
    EXPECT_EQ(checked, 2);
}

TEST(StaSdf, GarbledSdfFails) {
    TempFolder folder("sta-garbled", true);
    StaRequest request = kapwrRequest();
    request.sdf = (folder.path / "garbled.sdf").string();
    std::ofstream(request.sdf) << "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"kapwr_chain\")\n (CELL\n"
                                  "  (CELLTYPE \"sky130_fd_sc_hd__lpflow_clkinvkapwr_8\")\n  (INSTANCE u2)\n"
                                  "  (DELAY (ABSOLUTE (IOPATH A Y (0.1:0.2 (0.3)))\n";
    std::string message = failure([&] { readBackSdf(request, root); });
    EXPECT_TRUE(contains(message, request.sdf));
    EXPECT_TRUE(contains(message, "OpenSTA complained"));
    EXPECT_TRUE(contains(message, "syntax error"));

    request.sdf = (folder.path / "absent.sdf").string();
    EXPECT_TRUE(contains(failure([&] { readBackSdf(request, root); }), "cannot find " + request.sdf));
}

}  // namespace spare

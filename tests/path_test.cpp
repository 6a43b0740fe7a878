// Timed paths: the chain reader, the paths file, the judge and the ngspice path bench

#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "characterise/corner.h"
#include "characterise/library.h"
#include "characterise/path.h"
#include "jobs/files.h"
#include "jobs/pool.h"
#include "liberty/reader.h"
#include "paths/paths.h"
#include "plan/plan.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string program = SPARE_PROGRAM;
const std::string cases = root + "/tests/cases/path/";
const std::string cells = root + "/cells";

std::string failureOf(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    ADD_FAILURE() << "no exception";
    return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

PathRow row(double sta, double spice, const std::string& chain = "kapwr_chain") {
    return {"tt_125C_0v75", chain, 0.001, "rise", "fall", sta, spice};
}

// A path job of the product's worker, as spare-corner paths writes it
nlohmann::json pathSpec(const std::string& folder, const std::string& verilog, const std::string& top,
                        const std::string& cornerName, double transition, double load) {
    Corner corner = parseCorner(cornerName);
    ShippedLibrary shipped = ShippedLibrary::read(nearestShippedLiberty(Kit::open("sky130A"), corner), {});
    return {{"kind", "path"},
            {"name", cornerName + " " + top},
            {"session", corner.process + " path " + top},
            {"kit", "sky130A"},
            {"library", "sky130_fd_sc_hd"},
            {"corner", cornerName},
            {"cache", folder + "/cache"},
            {"deck", root + "/decks/path.sp"},
            {"cells", root + "/cells"},
            {"verilog", verilog},
            {"input", "in"},
            {"output_port", "out"},
            {"case", nlohmann::json::object()},
            {"transition", transition},
            {"load", load},
            {"thresholds", shipped.thresholds()},
            {"waveform", shipped.driverWaveform()},
            {"gmin", 1e-15},
            {"window", 10.0},
            {"doublings", 1},
            {"output", folder + "/" + top + ".json"},
            {"job_file", folder + "/" + top + ".job.json"}};
}

// Run one job that must fail, and gather its message and the workers' logs
void failedJob(const nlohmann::json& spec, const std::string& folder, std::string& message, std::string& log) {
    std::ostringstream progress;
    message = failureOf([&] { runJobFiles({spec}, program, 1, folder + "/runs", "path test", progress); });
    for (const auto& entry : fs::recursive_directory_iterator(folder + "/runs"))
        if (entry.path().extension() == ".log" && entry.path().filename().string().rfind("worker", 0) == 0)
            log += readText(entry.path().string());
}

double measured(const std::string& output, const std::string& name, const std::string& deck) {
    std::smatch match;
    if (!std::regex_search(output, match, std::regex(name + "\\s*=\\s*([-+0-9.eE]+)")))
        throw std::runtime_error(deck + ": no " + name + " in the ngspice output");
    return std::stod(match[1]);
}

}  // namespace

// Chain reader

TEST(ChainReader, ReadsTheCaseChains) {
    Chain chain = readChain(cases + "iso_chain.v");
    EXPECT_EQ(chain.top, "iso_chain");
    EXPECT_EQ(chain.inputs, (std::vector<std::string>{"in"}));
    EXPECT_EQ(chain.outputs, (std::vector<std::string>{"out"}));
    ASSERT_EQ(chain.instances.size(), 7u);
    EXPECT_EQ(chain.instances[3].cell, "sky130_fd_sc_hd__lpflow_inputiso1p_1");
    EXPECT_EQ(chain.instances[3].pins.at("A"), "1'b0");
    EXPECT_EQ(chain.instances[3].pins.at("SLEEP"), "n3");
    EXPECT_EQ(chain.instances[5].pins.at("A"), "1'b1");

    Chain latch = readChain(cases + "latch_chain.v");
    EXPECT_EQ(latch.inputs, (std::vector<std::string>{"in", "sleep_b"}));
    EXPECT_EQ(latch.instances[1].pins.at("SLEEP_B"), "sleep_b");
    EXPECT_EQ(readChain(cases + "kapwr_chain.v").instances.size(), 7u);
}

TEST(ChainReader, RefusesWhatItCannotReadNamingFileAndLine) {
    struct Case {
        std::string file, message;
    };
    for (const Case& entry : {Case{"positional.v", "positional.v:6: instance u1: connect pins by name"},
                              Case{"undeclared_net.v", "undeclared_net.v:6: instance u1: net n1 is not declared"},
                              Case{"pin_twice.v", "pin_twice.v:6: instance u1: pin A is named twice"},
                              Case{"no_endmodule.v", "no_endmodule.v:6: the file ends before endmodule"},
                              Case{"absent.v", "absent.v"}}) {
        std::string message = failureOf([&] { readChain(cases + entry.file); });
        std::printf("%s\n", message.c_str());
        EXPECT_TRUE(contains(message, entry.message)) << message;
    }
}

// Paths file

TEST(PathsConfig, ReadsTheCaseFile) {
    PathsConfig config = readPathsConfig(cases + "paths.toml", cells);
    EXPECT_DOUBLE_EQ(config.transition, 0.2);
    EXPECT_EQ(config.loads, (std::vector<double>{0.001, 0.02}));
    ASSERT_EQ(config.chains.size(), 4u);
    EXPECT_EQ(config.chains[0].verilog, cases + "kapwr_chain.v");
    EXPECT_EQ(config.chains[2].caseValues, (std::map<std::string, int>{{"sleep_b", 1}}));
    for (size_t c = 0; c < 3; ++c) {
        EXPECT_TRUE(config.chains[c].netLoads.empty()) << config.chains[c].top;
        EXPECT_TRUE(config.chains[c].loads.empty()) << config.chains[c].top;
    }

    // The held-out chain, with its own row and a load on every net
    EXPECT_EQ(config.chains[3].top, "held_out");
    EXPECT_EQ(config.chains[3].loads, (std::vector<double>{0.002}));
    EXPECT_EQ(config.chains[3].netLoads.size(), 6u);
}

TEST(PathsConfig, ReadsTheHeldOutChainAndItsNetLoads) {
    PathsConfig config = readPathsConfig(cases + "held_out.toml", cells);
    EXPECT_DOUBLE_EQ(config.transition, 0.2);
    EXPECT_EQ(config.loads, (std::vector<double>{0.002}));
    ASSERT_EQ(config.chains.size(), 1u);
    const PathChain& entry = config.chains[0];
    EXPECT_EQ(entry.top, "held_out");

    // Every stage's output net, in stage order, with its own load
    Chain chain = readChain(entry.verilog);
    EXPECT_EQ(chain.top, entry.top);
    std::vector<std::string> driven = drivenNets(chain, cells);
    EXPECT_EQ(driven, (std::vector<std::string>{"n1", "n2", "n3", "n4", "n5", "out"}));
    std::vector<double> loads;
    for (const auto& net : driven) loads.push_back(entry.netLoads.at(net));
    EXPECT_EQ(loads, (std::vector<double>{0.002, 0.010, 0.0005, 0.030, 0.004, 0.008}));
    EXPECT_EQ(entry.netLoads.size(), driven.size());

    // Only the three cells, the isolating buffer once through A and once through SLEEP
    std::vector<std::string> order;
    for (const auto& instance : chain.instances) order.push_back(instance.cell.substr(instance.cell.rfind("__") + 2));
    EXPECT_EQ(order, (std::vector<std::string>{"lpflow_isobufsrc_4", "lpflow_clkinvkapwr_8", "lpflow_clkbufkapwr_2",
                                               "lpflow_isobufsrc_4", "lpflow_clkbufkapwr_2", "lpflow_clkinvkapwr_8"}));
    EXPECT_EQ(chain.instances[0].pins.at("SLEEP"), "1'b0");
    EXPECT_EQ(chain.instances[3].pins.at("A"), "1'b1");
    EXPECT_EQ(chain.instances[3].pins.at("SLEEP"), "n3");

    // The chain's cells are the kit's, pin for pin
    Kit kit = Kit::open("sky130A");
    for (const auto& instance : chain.instances) {
        std::vector<std::string> ports = kit.ports(instance.cell);
        for (const auto& [pin, net] : instance.pins)
            EXPECT_TRUE(std::count(ports.begin(), ports.end(), pin)) << instance.name << " pin " << pin;
    }

    // The file says first why it stands apart
    std::string first = readText(cases + "held_out.toml");
    first = first.substr(0, first.find('\n'));
    std::printf("%s\n", first.c_str());
    EXPECT_TRUE(contains(first, "takes no part in the choice of the characterisation stimulus")) << first;
}

TEST(PathsConfig, RefusesBadNetLoadsNamingFileAndLine) {
    struct Case {
        std::string file, message;
    };
    for (const Case& entry : {Case{"net_load_undeclared.toml", ":10: net_loads names n9, which two_inverters.v does not declare"},
                              Case{"net_load_undriven.toml", ":10: net_loads names in, which no cell output drives in two_inverters.v"},
                              Case{"net_load_zero.toml", ":10: net_loads of n1 must be a positive number"},
                              Case{"net_load_negative.toml", ":10: net_loads of n1 must be a positive number"},
                              Case{"net_load_string.toml", ":10: net_loads of n1 is not a number"}}) {
        std::string message = failureOf([&] { readPathsConfig(cases + entry.file, cells); });
        std::printf("%s\n", message.c_str());
        EXPECT_TRUE(contains(message, cases + entry.file + entry.message)) << message;
    }
}

TEST(PathsConfig, RefusesBadValuesNamingTheLine) {
    std::string message = failureOf([&] { readPathsConfig(cases + "bad_loads.toml", cells); });
    std::printf("%s\n", message.c_str());
    EXPECT_TRUE(contains(message, "bad_loads.toml:3: a load must be a positive number")) << message;
    message = failureOf([&] { readPathsConfig(cases + "bad_chain_loads.toml", cells); });
    EXPECT_TRUE(contains(message, "bad_chain_loads.toml:10: a load must be a positive number")) << message;
    message = failureOf([&] { readPathsConfig(cases + "bad_case.toml", cells); });
    std::printf("%s\n", message.c_str());
    EXPECT_TRUE(contains(message, "bad_case.toml:10: case of sleep_b must be 0 or 1")) << message;
    message = failureOf([&] { readPathsConfig(cases + "absent.toml", cells); });
    EXPECT_TRUE(contains(message, "absent.toml")) << message;
}

// Judge

TEST(PathJudge, JustInsideHoldsAndJustPastMisses) {
    Bound bound{0.10, 0};
    EXPECT_TRUE(judgePaths({row(1.0999, 1.0)}, bound).holds);
    EXPECT_TRUE(judgePaths({row(0.9001, 1.0)}, bound).holds);
    EXPECT_FALSE(judgePaths({row(1.1001, 1.0)}, bound).holds);
    EXPECT_FALSE(judgePaths({row(0.8999, 1.0)}, bound).holds);
    EXPECT_NEAR(pathError(row(1.1001, 1.0)), 0.1001, 1e-12);
}

TEST(PathJudge, WorstInBothOrders) {
    Bound bound{0.10, 0};
    std::vector<PathRow> rows = {row(1.02, 1.0, "a"), row(1.07, 1.0, "b")};
    PathVerdict verdict = judgePaths(rows, bound);
    EXPECT_EQ(rows[verdict.worst].chain, "b");
    EXPECT_NEAR(verdict.worstError, 0.07, 1e-12);
    std::swap(rows[0], rows[1]);
    verdict = judgePaths(rows, bound);
    EXPECT_EQ(rows[verdict.worst].chain, "b");
    EXPECT_TRUE(verdict.holds);

    // A miss anywhere fails the whole, and a faster OpenSTA counts as well as a slower one
    rows.push_back(row(0.85, 1.0, "c"));
    verdict = judgePaths(rows, bound);
    EXPECT_EQ(rows[verdict.worst].chain, "c");
    EXPECT_FALSE(verdict.holds);
}

TEST(PathJudge, MissAtACornerLeftOutIsListed) {
    Bound bound{0.10, 0};
    PathRow listed = row(1.12, 1.0, "listed");
    listed.listed = true;
    PathVerdict verdict = judgePaths({row(1.05, 1.0), listed}, bound);
    EXPECT_TRUE(verdict.holds);
    EXPECT_EQ(verdict.worst, 1u);

    // The same miss at a corner that is not left out fails
    listed.listed = false;
    EXPECT_FALSE(judgePaths({row(1.05, 1.0), listed}, bound).holds);
}

TEST(PathJudge, NothingOrNoFiniteArrivalFails) {
    Bound bound{0.10, 0};
    EXPECT_TRUE(contains(failureOf([&] { judgePaths({}, bound); }), "no timed path"));
    EXPECT_TRUE(contains(failureOf([&] { judgePaths({row(1.0, 0.0)}, bound); }), "gives no error"));
    EXPECT_TRUE(contains(failureOf([&] { judgePaths({row(std::nan(""), 1.0)}, bound); }), "gives no error"));
}

// Rows of untimed chains

TEST(UntimedRows, EachUntimedChainNeedsItsRowAndNoRowStandsWhereItIsTimed) {
    std::vector<PendingRow> pending = {{"paths:latch_chain", "every library leaves out the latch", 4},
                                       {"paths:iso_chain/ss_n40C_1v28", "ss leaves out the isolation cells", 5}};
    std::vector<std::pair<std::string, std::string>> timed = {{"iso_chain", "tt_125C_0v85"}, {"kapwr_chain", "ss_n40C_1v28"}};
    std::vector<std::pair<std::string, std::string>> untimed = {
        {"latch_chain", "ss_n40C_1v28"}, {"latch_chain", "tt_125C_0v85"}, {"iso_chain", "ss_n40C_1v28"}};
    EXPECT_NO_THROW(checkUntimedRows(pending, "pending", timed, untimed));

    // An untimed chain with no row
    auto more = untimed;
    more.push_back({"kapwr_chain", "tt_125C_0v85"});
    std::string message = failureOf([&] { checkUntimedRows(pending, "pending", timed, more); });
    std::printf("%s\n", message.c_str());
    EXPECT_TRUE(contains(message, "tt_125C_0v85: kapwr_chain cannot be timed")) << message;

    // A corner's row where the chain is timed, and a chain's row where it is timed somewhere
    auto timedThere = timed;
    timedThere.push_back({"iso_chain", "ss_n40C_1v28"});
    message = failureOf([&] { checkUntimedRows(pending, "pending", timedThere, {{"latch_chain", "ss_n40C_1v28"}}); });
    std::printf("%s\n", message.c_str());
    EXPECT_TRUE(contains(message, "pending:5: row paths:iso_chain/ss_n40C_1v28 stands, but iso_chain is timed at ss_n40C_1v28"))
        << message;
    timedThere = timed;
    timedThere.push_back({"latch_chain", "tt_125C_0v85"});
    message = failureOf([&] { checkUntimedRows(pending, "pending", timedThere, {{"iso_chain", "ss_n40C_1v28"}}); });
    EXPECT_TRUE(contains(message, "pending:4: row paths:latch_chain stands, but latch_chain is timed at tt_125C_0v85"))
        << message;
}

// A corner left out

TEST(CornerLeftOut, NoLibraryIsPublished) {
    std::string folder = temporaryFolder("spare-corner-left-out");
    Corner corner = parseCorner("tt_125C_0v75");
    std::string published = folder + "/lib/tt_125C_0v75/spare_corner_tt_125C_0v75.lib";
    writeText(published, "library (old) { }\n");
    std::vector<PendingRow> pending = {{"spare_corner:liberty:tt_125C_0v75/present", "timed paths 11%", 1}};
    std::ostringstream progress;
    EXPECT_EQ(writeCornerLibrary(Kit::open("sky130A"), corner, {}, pending, folder, "", progress), "");
    EXPECT_FALSE(fs::exists(published));
    std::printf("%s", progress.str().c_str());
    EXPECT_TRUE(contains(progress.str(), "the corner is left out, no library written (timed paths 11%)"));
    fs::remove_all(folder);
}

// Path bench

TEST(PathBench, OneInverterAgainstAPlainDeck) {
    std::string folder = temporaryFolder("spare-path-bench");
    const double transition = 0.2, load = 0.02;
    auto spec = pathSpec(folder, cases + "one_inverter.v", "one_inverter", "ss_n40C_1v28", transition, load);
    std::ostringstream progress;
    std::printf("running one_inverter at ss_n40C_1v28 in the worker\n");
    std::fflush(stdout);
    auto outputs = runJobFiles({spec}, program, 1, folder + "/runs", "path test", progress);
    const auto& edges = outputs[0].at("edges");
    ASSERT_EQ(edges.size(), 2u);

    // The same inverter in a deck of its own, the ramp's full swing over transition / 0.6
    Corner corner = parseCorner("ss_n40C_1v28");
    Kit kit = Kit::open("sky130A");
    for (const auto& edge : edges) {
        bool rising = edge.at("input_edge") == "rise";
        EXPECT_EQ(edge.at("output_edge"), rising ? "fall" : "rise");
        double full = transition / 0.6;
        std::map<std::string, std::string> fields = {
            {"case", rising ? "input rise" : "input fall"},
            {"section", modelSection(kit.models, corner.process, folder)},
            {"netlist", kit.netlist},
            {"temperature", deckNumber(corner.temperature)},
            {"vdd", deckNumber(corner.voltage)},
            {"from", deckNumber(rising ? 0.0 : corner.voltage)},
            {"to", deckNumber(rising ? corner.voltage : 0.0)},
            {"start", "1n"},
            {"end", deckNumber((1 + full) * 1e-9)},
            {"load", deckNumber(load * 1e-12)},
            {"step", "1p"},
            {"stop", "10n"},
            {"in_edge", rising ? "rise" : "fall"},
            {"out_edge", rising ? "fall" : "rise"}};
        std::string path = folder + (rising ? "/rise.sp" : "/fall.sp");
        std::ofstream(path) << DeckTemplate::load(root + "/tests/cases/decks/path_inverter.sp").render(fields);
        std::string output = runNgspiceBatch(path);
        double plain = (measured(output, "out_mid", path) - measured(output, "in_mid", path)) * 1e9;
        double bench = edge.at("arrival").get<double>();
        std::printf("input %s: path bench %.5f ns, plain deck %.5f ns\n", rising ? "rise" : "fall", bench, plain);
        EXPECT_NEAR(bench, plain, 0.005 * plain);
    }
    if (!HasFailure()) fs::remove_all(folder);
}

TEST(PathBench, NetLoadTakesThePlaceOfTheJobLoad) {
    std::string folder = temporaryFolder("spare-path-net-load");
    auto own = pathSpec(folder, cases + "one_inverter.v", "one_inverter", "ss_n40C_1v28", 0.2, 0.001);
    own["net_loads"] = {{"out", 0.02}};
    auto common = pathSpec(folder, cases + "one_inverter.v", "one_inverter", "ss_n40C_1v28", 0.2, 0.02);
    common["name"] = "ss_n40C_1v28 one_inverter at 20 fF";
    common["output"] = folder + "/common.json";
    common["job_file"] = folder + "/common.job.json";

    // Run 1 fF with 20 fF on out, then 20 fF alone, which must find the first one's runs in the cache
    std::ostringstream progress;
    std::printf("running one_inverter at ss_n40C_1v28 with a net load, then with the same job load\n");
    std::fflush(stdout);
    auto first = runJobFiles({own}, program, 1, folder + "/runs", "path test", progress);
    auto second = runJobFiles({common}, program, 1, folder + "/runs", "path test", progress);
    std::printf("%s", progress.str().c_str());
    EXPECT_GE(first[0].at("runs").get<int>(), 2);
    EXPECT_EQ(second[0].at("runs"), 0);
    EXPECT_EQ(second[0].at("cached"), first[0].at("runs"));
    EXPECT_EQ(first[0].at("keys"), second[0].at("keys"));
    EXPECT_EQ(first[0].at("edges"), second[0].at("edges"));
    if (!HasFailure()) fs::remove_all(folder);
}

TEST(PathBench, NetLoadOnAnUndrivenNetFails) {
    std::string folder = temporaryFolder("spare-path-undriven");
    auto spec = pathSpec(folder, cases + "one_inverter.v", "one_inverter", "ss_n40C_1v28", 0.2, 0.001);
    spec["net_loads"] = {{"in", 0.02}};
    std::string message, log;
    failedJob(spec, folder, message, log);
    std::printf("%s\n", log.c_str());
    EXPECT_TRUE(contains(log, "net_loads names in, which no cell of one_inverter drives")) << log;
    fs::remove_all(folder);
}

TEST(PathBench, OutputThatNeverMovesFailsClearly) {
    std::string folder = temporaryFolder("spare-path-stuck");
    auto spec = pathSpec(folder, cases + "stuck_chain.v", "stuck_chain", "ss_n40C_1v28", 0.2, 0.001);
    std::string message, log;
    failedJob(spec, folder, message, log);
    std::printf("%s\n%s\n", message.c_str(), log.c_str());
    EXPECT_TRUE(contains(message, "stuck_chain")) << message;
    EXPECT_TRUE(contains(log, "the output out does not reach the other rail")) << log;
    fs::remove_all(folder);
}

TEST(PathBench, UnconnectedPinFailsNamingFileAndLine) {
    std::string folder = temporaryFolder("spare-path-unconnected");
    auto spec = pathSpec(folder, cases + "unconnected.v", "unconnected", "ss_n40C_1v28", 0.2, 0.001);
    std::string message, log;
    failedJob(spec, folder, message, log);
    std::printf("%s\n", log.c_str());
    EXPECT_TRUE(contains(log, "unconnected.v:6: instance u1 leaves sky130_fd_sc_hd__lpflow_isobufsrc_4 pin SLEEP unconnected"))
        << log;
    fs::remove_all(folder);
}

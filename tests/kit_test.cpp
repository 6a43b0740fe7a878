// Process kit tests
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>
#include <unistd.h>

#include "devices/stage.h"
#include "spice/kit.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

const char* const libraryCommit = "0123456789abcdef0123456789abcdef01234567";
const char* const deviceCommit = "fedcba9876543210fedcba9876543210fedcba98";

std::string failure(const std::function<void()>& action) {
    try {
        action();
    } catch (const KitError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no KitError thrown";
    return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

void writeFile(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream out(path, std::ios::binary);
    out << text;
    ASSERT_TRUE(out.good()) << path;
}

// Point PDK_ROOT at a scratch folder for one test
struct FakeRoot {
    fs::path path;
    std::optional<std::string> saved;

    FakeRoot() {
        static int count = 0;
        path = fs::temp_directory_path() / ("spare-kit-" + std::to_string(::getpid()) + "-" + std::to_string(count++));
        fs::remove_all(path);
        fs::create_directories(path);
        if (const char* old = std::getenv("PDK_ROOT")) saved = old;
        ::setenv("PDK_ROOT", path.c_str(), 1);
    }
    ~FakeRoot() {
        if (saved)
            ::setenv("PDK_ROOT", saved->c_str(), 1);
        else
            ::unsetenv("PDK_ROOT");
        fs::remove_all(path);
    }

    // Write a small kit of made-up files
    fs::path makeKit(const std::string& name) {
        fs::path kit = path / name;
        fs::path cells = kit / "libs.ref/sky130_fd_sc_hd";
        writeFile(kit / "libs.tech/combined/sky130.lib.spice",
                  "* made-up model library\n"
                  ".lib tt\n.param corner=1\n.endl tt\n"
                  ".LIB SS\n.lib \"shared.spice\" common\n.endl SS\n"
                  ".lib ff $ fast\n.endl\n");
        writeFile(cells / "spice/sky130_fd_sc_hd.spice",
                  "* made-up netlist\n"
                  ".subckt other A Y VGND VNB VPB VPWR\n.ends\n"
                  ".subckt split_1 A B\n* note\n+ VGND VNB\n+VPB VPWR Y\nX0 Y A VGND VNB nfet w=1\n.ends\n");
        writeFile(cells / "lef/sky130_fd_sc_hd.lef",
                  "VERSION 5.7 ;\nMACRO small_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND small_1\n"
                  "MACRO bad_1\n  SIZE 1.380 BY two ;\nEND bad_1\n"
                  "MACRO bare_1\n  CLASS CORE ;\nEND bare_1\n");
        writeFile(cells / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "library (x) { }\n");
        writeFile(cells / "lib/sky130_fd_sc_hd__ff_n40C_1v95.lib", "library (x) { }\n");
        writeFile(cells / "lib/sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib", "library (x) { }\n");
        writeFile(cells / "lib/other__tt_025C_1v80.lib", "library (x) { }\n");
        nlohmann::json info = {{"stdcells", {{"sky130_fd_sc_hd", libraryCommit}}},
                               {"primitive", {{"sky130_fd_pr", deviceCommit}}}};
        writeFile(kit / ".config/nodeinfo.json", info.dump(4));
        return kit;
    }
};

}  // namespace

TEST(Kit, OpensInstalledKit) {
    Kit kit = Kit::open("sky130A");
    EXPECT_EQ(kit.root, Kit::pdkRoot() + "/sky130A");
    EXPECT_TRUE(std::is_sorted(kit.processes.begin(), kit.processes.end()));
    EXPECT_NE(std::find(kit.processes.begin(), kit.processes.end(), "ss"), kit.processes.end());
    EXPECT_NE(std::find(kit.processes.begin(), kit.processes.end(), "tt"), kit.processes.end());

    // Compare the version with the node information read here
    std::ifstream in(kit.root + "/.config/nodeinfo.json");
    auto info = nlohmann::json::parse(in);
    std::string library = info["stdcells"]["sky130_fd_sc_hd"];
    std::string devices = info["primitive"]["sky130_fd_pr"];
    EXPECT_EQ(kit.version, "sky130A sky130_fd_sc_hd " + library + " sky130_fd_pr " + devices);

    auto kits = Kit::installed();
    EXPECT_NE(std::find(kits.begin(), kits.end(), "sky130A"), kits.end());
}

TEST(Kit, UnknownKitListsInstalled) {
    std::string message = failure([] { Kit::open("nokit"); });
    EXPECT_TRUE(contains(message, "'nokit'")) << message;
    EXPECT_TRUE(contains(message, "sky130A")) << message;
    EXPECT_TRUE(contains(message, Kit::pdkRoot())) << message;
}

TEST(Kit, RequireProcessListsSections) {
    Kit kit = Kit::open("sky130A");
    kit.requireProcess("ss");
    kit.requireProcess("TT");
    std::string message = failure([&] { kit.requireProcess("nokit"); });
    EXPECT_TRUE(contains(message, "'nokit'")) << message;
    EXPECT_TRUE(contains(message, kit.models)) << message;
    EXPECT_TRUE(contains(message, "sections: ff, ")) << message;
    EXPECT_TRUE(contains(message, "ss")) << message;
}

TEST(Kit, AreaFromLef) {
    Kit kit = Kit::open("sky130A");
    EXPECT_DOUBLE_EQ(kit.area("sky130_fd_sc_hd__lpflow_clkinvkapwr_8"), 5.98 * 2.72);
    std::string message = failure([&] { kit.area("sky130_fd_sc_hd__nokit_1"); });
    EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__nokit_1")) << message;
    EXPECT_TRUE(contains(message, kit.lef)) << message;
}

TEST(Kit, PortsFromNetlist) {
    Kit kit = Kit::open("sky130A");
    std::vector<std::string> expected = {"A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"};
    EXPECT_EQ(kit.ports("sky130_fd_sc_hd__lpflow_inputiso1p_1"), expected);
    std::string message = failure([&] { kit.ports("sky130_fd_sc_hd__nokit_1"); });
    EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__nokit_1")) << message;
    EXPECT_TRUE(contains(message, kit.netlist)) << message;
}

TEST(Kit, DevicesFromNetlist) {
    Kit kit = Kit::open("sky130A");
    auto devices = kit.devices("sky130_fd_sc_hd__lpflow_clkinvkapwr_8");
    ASSERT_EQ(devices.size(), 20u);
    int pfets = 0, nfets = 0;
    for (const auto& device : devices) {
        EXPECT_DOUBLE_EQ(device.length, 0.15) << device.flavour;
        if (device.flavour == "sky130_fd_pr__pfet_01v8_hvt") {
            ++pfets;
            EXPECT_DOUBLE_EQ(device.width, 1.0);
        } else {
            ++nfets;
            EXPECT_EQ(device.flavour, "sky130_fd_pr__nfet_01v8");
            EXPECT_DOUBLE_EQ(device.width, 0.42);
        }
    }
    std::printf("clkinvkapwr_8: %d pfets, %d nfets\n", pfets, nfets);
    EXPECT_EQ(devices[0].flavour, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_EQ(devices[1].flavour, "sky130_fd_pr__nfet_01v8");

    std::string message = failure([&] { kit.devices("sky130_fd_sc_hd__nokit_1"); });
    EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__nokit_1")) << message;
    EXPECT_TRUE(contains(message, kit.netlist)) << message;
}

TEST(Kit, SpiceNumbers) {
    EXPECT_DOUBLE_EQ(spiceNumber("420000u"), 0.42);
    EXPECT_DOUBLE_EQ(spiceNumber("1e+06u"), 1.0);
    EXPECT_DOUBLE_EQ(spiceNumber("0.15"), 0.15);
    EXPECT_DOUBLE_EQ(spiceNumber("2meg"), 2e6);
    EXPECT_DOUBLE_EQ(spiceNumber("3f"), 3e-15);
    for (const char* bad : {"1x", "abc"}) {
        std::string message = failure([&] { spiceNumber(bad); });
        EXPECT_TRUE(contains(message, std::string("'") + bad + "'")) << message;
    }
}

TEST(Kit, DistinctDevicesOfTwoCells) {
    Kit kit = Kit::open("sky130A");
    auto devices = distinctDevices(kit, {"sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"});
    std::vector<std::pair<std::string, double>> expected = {{"sky130_fd_pr__nfet_01v8", 0.42},
                                                            {"sky130_fd_pr__nfet_01v8", 0.65},
                                                            {"sky130_fd_pr__pfet_01v8_hvt", 0.42},
                                                            {"sky130_fd_pr__pfet_01v8_hvt", 1.0}};
    ASSERT_EQ(devices.size(), expected.size());
    for (size_t i = 0; i < devices.size(); ++i) {
        std::printf("%s w=%g l=%g\n", devices[i].flavour.c_str(), devices[i].width, devices[i].length);
        EXPECT_EQ(devices[i].flavour, expected[i].first) << i;
        EXPECT_DOUBLE_EQ(devices[i].width, expected[i].second) << i;
        EXPECT_DOUBLE_EQ(devices[i].length, 0.15) << i;
    }

    // Swap the cells for the same list
    auto swapped = distinctDevices(kit, {"sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "sky130_fd_sc_hd__lpflow_inputiso1p_1"});
    ASSERT_EQ(swapped.size(), devices.size());
    for (size_t i = 0; i < devices.size(); ++i) {
        EXPECT_EQ(swapped[i].flavour, devices[i].flavour) << i;
        EXPECT_DOUBLE_EQ(swapped[i].width, devices[i].width) << i;
    }
}

TEST(Kit, ShippedLiberty) {
    Kit kit = Kit::open("sky130A");
    std::string path = kit.shippedLiberty("ss_n40C_1v28");
    EXPECT_TRUE(fs::is_regular_file(path)) << path;
    EXPECT_EQ(fs::path(path).filename(), "sky130_fd_sc_hd__ss_n40C_1v28.lib");

    std::string message = failure([&] { kit.shippedLiberty("nokit_n40C_1v28"); });
    EXPECT_TRUE(contains(message, kit.liberty + "/sky130_fd_sc_hd__nokit_n40C_1v28.lib")) << message;

    auto corners = kit.shippedCorners();
    EXPECT_NE(std::find(corners.begin(), corners.end(), "ss_n40C_1v28"), corners.end());
    for (const auto& corner : corners) EXPECT_FALSE(contains(corner, "ccsnoise")) << corner;
}

TEST(Kit, FakeKitOpens) {
    FakeRoot root;
    root.makeKit("bkit");
    root.makeKit("akit");
    fs::create_directories(root.path / "empty");
    EXPECT_EQ(Kit::installed(), (std::vector<std::string>{"akit", "bkit"}));

    Kit kit = Kit::open("bkit");
    EXPECT_EQ(kit.processes, (std::vector<std::string>{"ff", "ss", "tt"}));
    EXPECT_EQ(kit.version, std::string("bkit sky130_fd_sc_hd ") + libraryCommit + " sky130_fd_pr " + deviceCommit);
    EXPECT_EQ(kit.ports("split_1"), (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_DOUBLE_EQ(kit.area("small_1"), 1.38 * 2.72);
    EXPECT_EQ(kit.shippedCorners(), (std::vector<std::string>{"ff_n40C_1v95", "tt_025C_1v80"}));

    std::string message = failure([] { Kit::open("empty"); });
    EXPECT_TRUE(contains(message, "installed: akit, bkit")) << message;
}

TEST(Kit, FakeKitWithoutLefFails) {
    FakeRoot root;
    fs::path kit = root.makeKit("fake");
    fs::path lef = kit / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
    fs::remove(lef);
    std::string message = failure([] { Kit::open("fake"); });
    EXPECT_TRUE(contains(message, lef.string())) << message;
}

TEST(Kit, FakeKitWithoutNodeInfoFails) {
    FakeRoot root;
    fs::path kit = root.makeKit("fake");
    fs::remove(kit / ".config/nodeinfo.json");
    std::string message = failure([] { Kit::open("fake"); });
    EXPECT_TRUE(contains(message, (kit / ".config/nodeinfo.json").string())) << message;

    fs::remove_all(kit / "libs.ref/sky130_fd_sc_hd/lib");
    message = failure([] { Kit::open("fake"); });
    EXPECT_TRUE(contains(message, (kit / "libs.ref/sky130_fd_sc_hd/lib").string())) << message;
}

TEST(Kit, GarbledNodeInfoFails) {
    FakeRoot root;
    fs::path kit = root.makeKit("fake");
    fs::path info = kit / ".config/nodeinfo.json";

    writeFile(info, "{\"stdcells\": {\"sky130_fd_sc_hd\": ");
    EXPECT_TRUE(contains(failure([] { Kit::open("fake"); }), info.string()));

    writeFile(info, "{\"stdcells\": {\"sky130_fd_sc_hd\": \"unknown\"}, \"primitive\": {\"sky130_fd_pr\": \"abcdef0\"}}");
    EXPECT_TRUE(contains(failure([] { Kit::open("fake"); }), "unknown"));

    writeFile(info, "{\"stdcells\": {\"sky130_fd_sc_hd\": \"abcdef0\"}}");
    EXPECT_TRUE(contains(failure([] { Kit::open("fake"); }), "sky130_fd_pr"));

    // Check the commit length limits
    auto withCommit = [&](const std::string& commit) {
        writeFile(info, "{\"stdcells\": {\"sky130_fd_sc_hd\": \"" + commit +
                            "\"}, \"primitive\": {\"sky130_fd_pr\": \"abcdef0\"}}");
    };
    withCommit("abcdef");
    EXPECT_TRUE(contains(failure([] { Kit::open("fake"); }), "'abcdef'"));
    withCommit(std::string(41, 'a'));
    EXPECT_TRUE(contains(failure([] { Kit::open("fake"); }), "not a commit hash"));
    withCommit("abcdef0");
    EXPECT_EQ(Kit::open("fake").version, "fake sky130_fd_sc_hd abcdef0 sky130_fd_pr abcdef0");
    withCommit(std::string(40, 'a'));
    EXPECT_EQ(Kit::open("fake").version, "fake sky130_fd_sc_hd " + std::string(40, 'a') + " sky130_fd_pr abcdef0");
}

TEST(Kit, GarbledModelsFail) {
    FakeRoot root;
    fs::path kit = root.makeKit("fake");
    fs::path models = kit / "libs.tech/combined/sky130.lib.spice";

    writeFile(models, "* title\n.lib tt\n.lib ss\n.endl ss\n");
    EXPECT_TRUE(contains(failure([] { Kit::open("fake"); }), models.string() + ":3:"));

    writeFile(models, "* title\n.lib tt\n.param a=1\n");
    EXPECT_TRUE(contains(failure([] { Kit::open("fake"); }), models.string() + ":2:"));

    writeFile(models, "* title\n.lib tt\n.endl ss\n");
    EXPECT_TRUE(contains(failure([] { Kit::open("fake"); }), models.string() + ":3:"));

    writeFile(models, "* no sections\n.param a=1\n");
    EXPECT_TRUE(contains(failure([] { Kit::open("fake"); }), models.string()));
}

TEST(Kit, GarbledLefSizeFails) {
    FakeRoot root;
    root.makeKit("fake");
    Kit kit = Kit::open("fake");
    EXPECT_TRUE(contains(failure([&] { kit.area("bad_1"); }), kit.lef + ":7:"));
    EXPECT_TRUE(contains(failure([&] { kit.area("bare_1"); }), "bare_1"));
}

TEST(Kit, MissingRootFails) {
    FakeRoot root;
    ::setenv("PDK_ROOT", (root.path / "absent").c_str(), 1);
    EXPECT_TRUE(contains(failure([] { Kit::open("sky130A"); }), (root.path / "absent").string()));
}

// Model section of the plain decks

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <string>

#include "spice/deck.h"
#include "spice/kit.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

const std::string root = SPARE_SOURCE_DIR;
const std::string cases = root + "/tests/cases/models/";
const std::string library = cases + "library.spice";

std::string failureOf(const std::string& file, const std::string& process, const std::string& folder) {
    try {
        modelSection(file, process, folder);
    } catch (const std::exception& error) {
        return error.what();
    }
    ADD_FAILURE() << "section " << process << " of " << file << " was read";
    return "";
}

// Every printed figure of one run, name to text as ngspice printed it
std::map<std::string, std::string> printedFigures(const std::string& output) {
    std::map<std::string, std::string> figures;
    std::regex line(R"((^|\n)\s*([a-z()]+) = (\S+))");
    for (auto it = std::sregex_iterator(output.begin(), output.end(), line); it != std::sregex_iterator(); ++it)
        figures[(*it)[2]] = (*it)[3];
    return figures;
}

}  // namespace

TEST(ModelSection, CopiesTheSectionWithItsIncludesMadeAbsolute) {
    TempFolder folder("spare-section", true);
    std::string path = modelSection(library, "one", folder.path.string());
    EXPECT_EQ(path, (folder.path / "one.models.spice").string());
    std::string text = readAll(path);
    std::printf("%s", text.c_str());
    std::string include = ".include \"" + cases + "one/params.spice\"\n";
    EXPECT_NE(text.find(".param one_scale=1\n" "* a comment inside the section\n" + include + include),
              std::string::npos)
        << text;
    EXPECT_NE(text.find(".param\n+ one_width=2\n"), std::string::npos) << text;
    EXPECT_EQ(text.find(".lib"), std::string::npos) << text;
    EXPECT_EQ(text.find(".endl"), std::string::npos) << text;
    EXPECT_EQ(text.find("four_scale"), std::string::npos) << text;
}

TEST(ModelSection, RefusesWhatAPlainDeckCannotTakeNamingFileAndLine) {
    TempFolder folder("spare-section", true);
    struct Case {
        std::string process, message;
    };
    for (const Case& entry :
         {Case{"two", library + ":14: section two holds '.lib \"library.spice\" one', which a plain deck cannot take"},
          Case{"four", library + ":19: .endl three closes section four"},
          Case{"five", library + ":22: the included file " + cases + "one/absent.spice is missing"},
          Case{"three", library + ":25: section three has no .endl"},
          Case{"six", library + ": no section six (sections: one, two, four, five, three)"}}) {
        std::string message = failureOf(library, entry.process, folder.path.string());
        std::printf("%s\n", message.c_str());
        EXPECT_NE(message.find(entry.message), std::string::npos) << message;
    }
    std::string message = failureOf(cases + "absent.spice", "one", folder.path.string());
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find(cases + "absent.spice: cannot read the model library"), std::string::npos) << message;
}

// The plain decks take the kit's models from the section alone, so one deck run both ways at each process
// that they use must print the same figures to every digit
TEST(ModelSection, SameFiguresAsTheLibraryLine) {
    std::string folder = temporaryFolder("spare-section");
    Kit kit = Kit::open("sky130A");
    const std::string cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
    struct Setting {
        std::string process, temperature, vdd;
    };
    for (const Setting& corner : {Setting{"ss", "-40", "1.28"}, Setting{"tt", "125", "0.8"}}) {
        std::map<std::string, std::string> fields = {{"cell", cell},
                                                     {"process", corner.process},
                                                     {"netlist", kit.netlist},
                                                     {"temperature", corner.temperature},
                                                     {"vdd", corner.vdd}};
        std::map<std::string, std::string> printed[2];
        for (int form = 0; form < 2; ++form) {
            std::string section = modelSection(kit.models, corner.process, folder);
            fields["model_line"] = form == 0 ? ".lib \"" + kit.models + "\" " + corner.process
                                             : ".include \"" + section + "\"";
            std::string path = folder + "/" + corner.process + (form == 0 ? "-library.sp" : "-section.sp");
            std::ofstream(path) << DeckTemplate::load(root + "/tests/cases/decks/model_section.sp").render(fields);
            std::printf("running %s in ngspice -b\n", path.c_str());
            std::fflush(stdout);
            printed[form] = printedFigures(runNgspiceBatch(path));
        }
        for (const char* name : {"i(vvdd)", "supply", "late", "early"}) {
            std::printf("%s %s: %s by the library line, %s by the section\n", corner.process.c_str(), name,
                        printed[0][name].c_str(), printed[1][name].c_str());
            EXPECT_FALSE(printed[0][name].empty()) << corner.process << " " << name;
            EXPECT_EQ(printed[0][name], printed[1][name]) << corner.process << " " << name;
        }
    }
    if (!HasFailure()) fs::remove_all(folder);
}

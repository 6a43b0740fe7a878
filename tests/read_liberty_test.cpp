// Stand-in Liberty reading tests

#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

namespace {

const std::string root = SPARE_SOURCE_DIR;

int readLiberty(const std::string& arguments) {
    std::string command = root + "/scripts/read_liberty.sh " + arguments + " > /dev/null 2>&1";
    std::printf("running read_liberty.sh %s\n", arguments.c_str());
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

TEST(ReadLiberty, CleanLibraryPasses) { EXPECT_EQ(readLiberty(root + "/tests/cases/liberty/clean.lib"), 0); }

TEST(ReadLiberty, WarningFails) {
    // The reader's own test library lacks rise_transition tables, which OpenSTA warns of
    EXPECT_EQ(readLiberty(root + "/tests/cases/liberty/small.lib"), 1);
}

TEST(ReadLiberty, TruncatedLibraryFails) { EXPECT_EQ(readLiberty(root + "/tests/cases/liberty/truncated.lib"), 1); }

TEST(ReadLiberty, MissingFileFails) {
    EXPECT_EQ(readLiberty(root + "/tests/cases/liberty/absent.lib"), 1);
    EXPECT_EQ(readLiberty(root + "/tests/cases/liberty/clean.lib " + root + "/tests/cases/liberty/absent.lib"), 1);
    EXPECT_EQ(readLiberty(""), 2);
}

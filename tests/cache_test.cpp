// Run cache tests
#include <filesystem>
#include <fstream>
#include <functional>
#include <set>
#include <stdexcept>

#include <gtest/gtest.h>
#include <unistd.h>

#include "spice/cache.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

std::vector<std::string> filesIn(const fs::path& folder) {
    std::vector<std::string> names;
    if (!fs::exists(folder)) return names;
    for (const auto& entry : fs::directory_iterator(folder)) names.push_back(entry.path().filename().string());
    return names;
}

void writeFile(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    ASSERT_TRUE(out.good()) << path;
}

RunState baseState() {
    RunState state;
    state.deck = "* inverter\nX1 a y vgnd vnb vpb vpwr cell\n.end\n";
    state.process = "ss";
    state.commands = {"alter vdd dc=1.28", "option temp=-40"};
    state.analysis = "tran 1p 2n";
    state.ngspice = "ngspice-45";
    state.kit = "sky130A sky130_fd_sc_hd 2a8f sky130_fd_pr afc6";
    return state;
}

std::string expectThrowMessage(const std::function<void()>& action) {
    try {
        action();
    } catch (const CacheError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no CacheError thrown";
    return "";
}

}  // namespace

TEST(Cache, Sha256MatchesStandardVectors) {
    EXPECT_EQ(sha256Hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(sha256Hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST(Cache, KeyChangesWithEachField) {
    const std::string base = baseState().key();
    EXPECT_EQ(base.size(), 64u);

    // Change one field per case
    std::vector<std::pair<std::string, std::function<void(RunState&)>>> cases = {
        {"deck", [](RunState& s) { s.deck += "* extra\n"; }},
        {"process", [](RunState& s) { s.process = "tt"; }},
        {"commands", [](RunState& s) { s.commands.push_back("alter cload=2f"); }},
        {"analysis", [](RunState& s) { s.analysis = "tran 1p 3n"; }},
        {"ngspice", [](RunState& s) { s.ngspice = "ngspice-44"; }},
        {"kit", [](RunState& s) { s.kit = "sky130A sky130_fd_sc_hd 0000 sky130_fd_pr afc6"; }},
        {"command text", [](RunState& s) { s.commands[0] = "alter vdd dc=1.35"; }},
        {"fewer commands", [](RunState& s) { s.commands.pop_back(); }},
    };
    std::set<std::string> keys = {base};
    for (const auto& [label, change] : cases) {
        SCOPED_TRACE(label);
        RunState state = baseState();
        change(state);
        EXPECT_NE(state.key(), base);
        EXPECT_TRUE(keys.insert(state.key()).second) << "key repeated";
    }
}

TEST(Cache, KeyKeepsFieldsApart) {
    // Move text across a field boundary
    RunState left = baseState(), right = baseState();
    left.deck = "ab";
    left.process = "";
    right.deck = "a";
    right.process = "b";
    EXPECT_NE(left.key(), right.key());

    // Split one command into two
    left = baseState();
    right = baseState();
    left.commands = {"alter a\nalter b"};
    right.commands = {"alter a", "alter b"};
    EXPECT_NE(left.key(), right.key());
}

TEST(Cache, KeyChangesWhenCommandsSwap) {
    RunState state = baseState();
    RunState swapped = baseState();
    std::swap(swapped.commands[0], swapped.commands[1]);
    EXPECT_NE(state.key(), swapped.key());
}

TEST(Cache, EqualStatesGiveEqualKeys) {
    EXPECT_EQ(baseState().key(), baseState().key());
    EXPECT_EQ(baseState().text(), baseState().text());
    EXPECT_EQ(baseState().key(), sha256Hex(baseState().text()));
}

TEST(Cache, StoreThenLookup) {
    TempFolder temp{"spare-cache"};
    Cache cache((temp.path / "cache").string());
    const std::string key = baseState().key();

    EXPECT_FALSE(cache.lookup(key).has_value());

    nlohmann::json figures = {{"delay", 1.25e-10}, {"slew", {1e-11, 2e-11}}};
    cache.store(key, figures);
    auto found = cache.lookup(key);
    ASSERT_TRUE(found.has_value());
    EXPECT_EQ(*found, figures);
    EXPECT_EQ(cache.pathOf(key), (temp.path / "cache" / (key + ".json")).string());
    EXPECT_EQ(filesIn(temp.path / "cache"), std::vector<std::string>{key + ".json"});

    // Replace the entry
    nlohmann::json second = {{"delay", 2.5e-10}};
    cache.storeWith(key, [&](std::ostream& out) { out << second.dump(); });
    EXPECT_EQ(*cache.lookup(key), second);
}

TEST(Cache, InterruptedWriteLeavesNoEntry) {
    TempFolder temp{"spare-cache"};
    Cache cache(temp.path.string());
    const std::string key = baseState().key();

    EXPECT_THROW(cache.storeWith(key,
                                 [](std::ostream& out) {
                                     out << "{\"delay\": [1e-10, ";
                                     throw std::runtime_error("simulation stopped");
                                 }),
                 std::runtime_error);
    EXPECT_FALSE(cache.lookup(key).has_value());
    EXPECT_TRUE(filesIn(temp.path).empty());
}

TEST(Cache, BrokenBodyIsNotStored) {
    TempFolder temp{"spare-cache"};
    Cache cache(temp.path.string());
    const std::string key = baseState().key();

    // Return after half a body
    EXPECT_THROW(cache.storeWith(key, [](std::ostream& out) { out << "{\"delay\": [1e-10, "; }), CacheError);
    EXPECT_TRUE(filesIn(temp.path).empty());

    // Fail the stream
    EXPECT_THROW(cache.storeWith(key, [](std::ostream& out) { out.setstate(std::ios::badbit); }), CacheError);
    EXPECT_TRUE(filesIn(temp.path).empty());
    EXPECT_FALSE(cache.lookup(key).has_value());
}

TEST(Cache, StaleTemporaryIsNotAnEntry) {
    TempFolder temp{"spare-cache"};
    fs::create_directories(temp.path);
    Cache cache(temp.path.string());
    const std::string key = baseState().key();

    writeFile(temp.path / (key + ".json.tmp.4242"), "{\"key\": \"" + key + "\", \"figures\": {\"delay\": 1}}\n");
    EXPECT_FALSE(cache.lookup(key).has_value());

    cache.store(key, {{"delay", 2}});
    EXPECT_EQ((*cache.lookup(key))["delay"], 2);
}

TEST(Cache, GarbledEntryThrowsNamingFile) {
    TempFolder temp{"spare-cache"};
    fs::create_directories(temp.path);
    Cache cache(temp.path.string());
    const std::string key = baseState().key();

    writeFile(cache.pathOf(key), "{\"key\": \"" + key + "\", \"figures\": {\"delay\": ");
    std::string message = expectThrowMessage([&] { cache.lookup(key); });
    EXPECT_NE(message.find(cache.pathOf(key)), std::string::npos) << message;

    // Drop the figures field
    writeFile(cache.pathOf(key), "{\"key\": \"" + key + "\"}");
    message = expectThrowMessage([&] { cache.lookup(key); });
    EXPECT_NE(message.find(cache.pathOf(key)), std::string::npos) << message;
}

TEST(Cache, EntryUnderAnotherKeyThrows) {
    TempFolder temp{"spare-cache"};
    Cache cache(temp.path.string());
    const std::string key = baseState().key();
    const std::string other = sha256Hex("other");

    cache.store(other, {{"delay", 1}});
    fs::rename(cache.pathOf(other), cache.pathOf(key));
    std::string message = expectThrowMessage([&] { cache.lookup(key); });
    EXPECT_NE(message.find(cache.pathOf(key)), std::string::npos) << message;
    EXPECT_NE(message.find(other), std::string::npos) << message;
}

TEST(Cache, KeyWithPathCharactersFails) {
    TempFolder temp{"spare-cache"};
    Cache cache(temp.path.string());
    EXPECT_THROW(cache.pathOf("../escape"), CacheError);
    EXPECT_THROW(cache.store("", {{"delay", 1}}), CacheError);
    EXPECT_THROW(cache.lookup("a.json.tmp"), CacheError);
}

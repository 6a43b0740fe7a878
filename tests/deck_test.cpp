// Deck template tests
#include <filesystem>
#include <fstream>
#include <functional>

#include <gtest/gtest.h>
#include <unistd.h>

#include "spice/deck.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

const char* const inverterDeck =
    "* {cell} delay\n"
    ".include {models}\n"
    "Vdd vpwr 0 {supply}\n"
    "{instance}\n"
    "Cload y 0 {load}\n"
    ".param width='{{w}} * 2'\n"
    ".end\n";

std::string failure(const std::function<void()>& action) {
    try {
        action();
    } catch (const DeckError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no DeckError thrown";
    return "";
}

std::map<std::string, std::string> allFields() {
    return {{"cell", "inv_1"},
            {"models", "/kit/models.spice"},
            {"supply", "1.28"},
            {"instance", "X1 a y vgnd vnb vpb vpwr inv_1\n+ extra=1"},
            {"load", "5f"}};
}

}  // namespace

TEST(Deck, RendersEveryField) {
    auto deck = DeckTemplate::fromText(inverterDeck, "inverter.sp");
    EXPECT_EQ(deck.name(), "inverter.sp");
    EXPECT_EQ(deck.render(allFields()),
              "* inv_1 delay\n"
              ".include /kit/models.spice\n"
              "Vdd vpwr 0 1.28\n"
              "X1 a y vgnd vnb vpb vpwr inv_1\n+ extra=1\n"
              "Cload y 0 5f\n"
              ".param width='{w} * 2'\n"
              ".end\n");
}

TEST(Deck, ValuesAreNotScannedAgain) {
    auto deck = DeckTemplate::fromText("* title\nR1 a b {value}\n{value}\n", "r.sp");
    EXPECT_EQ(deck.render({{"value", "{other}"}}), "* title\nR1 a b {other}\n{other}\n");
}

TEST(Deck, MissingValueNamesFileAndLine) {
    auto deck = DeckTemplate::fromText(inverterDeck, "inverter.sp");
    auto fields = allFields();
    fields.erase("load");
    EXPECT_EQ(failure([&] { deck.render(fields); }), "inverter.sp:5: field {load} has no value");
}

TEST(Deck, UnusedValueFails) {
    auto deck = DeckTemplate::fromText(inverterDeck, "inverter.sp");
    auto fields = allFields();
    fields["temperature"] = "-40";
    std::string message = failure([&] { deck.render(fields); });
    EXPECT_NE(message.find("inverter.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("{temperature}"), std::string::npos) << message;
}

TEST(Deck, LoneBraceFails) {
    EXPECT_EQ(failure([] { DeckTemplate::fromText("* title\nR1 a b {r*2}\n", "r.sp"); }).substr(0, 7), "r.sp:2:");
    EXPECT_EQ(failure([] { DeckTemplate::fromText("* title\n\nR1 a b r}\n", "r.sp"); }).substr(0, 7), "r.sp:3:");
    EXPECT_EQ(failure([] { DeckTemplate::fromText("* title\nR1 a b {1r}\n", "r.sp"); }).substr(0, 7), "r.sp:2:");
    EXPECT_EQ(failure([] { DeckTemplate::fromText("* title\nR1 a b {r", "r.sp"); }).substr(0, 7), "r.sp:2:");
    EXPECT_EQ(failure([] { DeckTemplate::fromText("* title\nR1 a b {}\n", "r.sp"); }).substr(0, 7), "r.sp:2:");
}

TEST(Deck, TitleLineRequired) {
    std::string message = failure([] { DeckTemplate::fromText(".tran 1p 1n\n.end\n", "bare.sp"); });
    EXPECT_EQ(message.substr(0, 10), "bare.sp:1:") << message;
    message = failure([] { DeckTemplate::fromText("\n* late title\n.end\n", "bare.sp"); });
    EXPECT_EQ(message.substr(0, 10), "bare.sp:1:") << message;
    message = failure([] { DeckTemplate::fromText("", "bare.sp"); });
    EXPECT_EQ(message.substr(0, 10), "bare.sp:1:") << message;
}

TEST(Deck, LoadsFromFile) {
    fs::path path = fs::temp_directory_path() / ("spare-deck-" + std::to_string(::getpid()) + ".sp");
    {
        std::ofstream out(path);
        out << inverterDeck;
    }
    auto deck = DeckTemplate::load(path.string());
    fs::remove(path);
    EXPECT_EQ(deck.name(), path.string());
    EXPECT_EQ(deck.render(allFields()).substr(0, 14), "* inv_1 delay\n");

    auto fields = allFields();
    fields.erase("cell");
    EXPECT_EQ(failure([&] { deck.render(fields); }), path.string() + ":1: field {cell} has no value");
}

TEST(Deck, MissingFileFails) {
    const std::string path = "/nonexistent/spare/decks/delay.sp";
    std::string message = failure([&] { DeckTemplate::load(path); });
    EXPECT_NE(message.find(path), std::string::npos) << message;
}

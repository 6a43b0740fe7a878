// Liberty function strings

#include <gtest/gtest.h>

#include "liberty/function.h"

namespace spare {
namespace {

// Output for every assignment of the names in binary counting order, the first name the most significant
std::string truthTable(const std::string& text, const std::vector<std::string>& names) {
    Function function = Function::parse(text);
    std::string bits;
    for (size_t code = 0; code < (size_t{1} << names.size()); ++code) {
        std::map<std::string, bool> values;
        for (size_t i = 0; i < names.size(); ++i) values[names[i]] = (code >> (names.size() - 1 - i)) & 1u;
        bits += function.eval(values) ? '1' : '0';
    }
    return bits;
}

TEST(LibertyFunction, TruthTables) {
    EXPECT_EQ(truthTable("!A", {"A"}), "10");
    EXPECT_EQ(truthTable("A'", {"A"}), "10");
    EXPECT_EQ(truthTable("A''", {"A"}), "01");
    EXPECT_EQ(truthTable("(A) | (SLEEP)", {"A", "SLEEP"}), "0111");
    EXPECT_EQ(truthTable("(A&!SLEEP)", {"A", "SLEEP"}), "0010");
    EXPECT_EQ(truthTable("A&SLEEP_B", {"A", "SLEEP_B"}), "0001");
    EXPECT_EQ(truthTable("A B", {"A", "B"}), "0001");
    EXPECT_EQ(truthTable("A*B", {"A", "B"}), "0001");
    EXPECT_EQ(truthTable("A^B", {"A", "B"}), "0110");
    EXPECT_EQ(truthTable("(A+B)'", {"A", "B"}), "1000");
    EXPECT_EQ(truthTable("A&1", {"A"}), "01");
    EXPECT_EQ(truthTable("A|0", {"A"}), "01");
    EXPECT_EQ(truthTable("0", {}), "0");
    EXPECT_EQ(truthTable("1", {}), "1");
}

TEST(LibertyFunction, Precedence) {
    // And binds tighter than or: A | (B & C), where (A | B) & C would give 00010101
    EXPECT_EQ(truthTable("A+B*C", {"A", "B", "C"}), "00011111");
    EXPECT_EQ(truthTable("B*C+A", {"A", "B", "C"}), "00011111");
    EXPECT_EQ(truthTable("A B+C", {"A", "B", "C"}), "01010111");

    // Xor binds tighter than and: (A ^ B) & C, where A ^ (B & C) would give 00011110
    EXPECT_EQ(truthTable("A^B&C", {"A", "B", "C"}), "00010100");
    EXPECT_EQ(truthTable("C&A^B", {"A", "B", "C"}), "00010100");

    // Not binds tightest: (!A) & B, where !(A & B) would give 1110
    EXPECT_EQ(truthTable("!A&B", {"A", "B"}), "0100");
    EXPECT_EQ(truthTable("!A+B", {"A", "B"}), "1101");
    EXPECT_EQ(truthTable("!(A&B)", {"A", "B"}), "1110");
}

TEST(LibertyFunction, Variables) {
    Function function = Function::parse("(A&!SLEEP) | (SLEEP B)");
    EXPECT_EQ(function.variables(), (std::set<std::string>{"A", "B", "SLEEP"}));
    EXPECT_EQ(function.text(), "(A&!SLEEP) | (SLEEP B)");
    EXPECT_THROW(function.eval({{"A", true}, {"SLEEP", false}}), FunctionError);
}

TEST(LibertyFunction, GarbledTextFails) {
    for (const std::string text : {"", "   ", "(A", "A)", "(A))", "A&", "&A", "A|", "A^", "!", "()", "A$B", "A & | B",
                                   "2", "1A", "A,B", "A+(B"}) {
        try {
            Function::parse(text);
            ADD_FAILURE() << "parsed \"" << text << "\"";
        } catch (const FunctionError& error) {
            EXPECT_NE(std::string(error.what()).find("\"" + text + "\""), std::string::npos) << error.what();
        }
    }

    // The position points at the fault
    try {
        Function::parse("A&");
        FAIL() << "no error";
    } catch (const FunctionError& error) {
        EXPECT_NE(std::string(error.what()).find("column 3"), std::string::npos) << error.what();
    }
    try {
        Function::parse("A $ B");
        FAIL() << "no error";
    } catch (const FunctionError& error) {
        EXPECT_NE(std::string(error.what()).find("column 3"), std::string::npos) << error.what();
    }
}

TEST(LibertyFunction, SensitisingStatesOfOr) {
    // A moves the output of A | SLEEP only while SLEEP is low, and in the same direction
    auto states = sensitisingStates(Function::parse("(A) | (SLEEP)"), "A", {"A", "SLEEP"});
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0].levels, (std::map<std::string, bool>{{"SLEEP", false}}));
    EXPECT_TRUE(states[0].positive);
    EXPECT_EQ(states[0].when(), "!SLEEP");
    EXPECT_EQ(timingSense(states), "positive_unate");
}

TEST(LibertyFunction, SensitisingStatesOfInvertedPin) {
    auto states = sensitisingStates(Function::parse("A&!SLEEP"), "SLEEP", {"SLEEP", "A"});
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0].levels, (std::map<std::string, bool>{{"A", true}}));
    EXPECT_FALSE(states[0].positive);
    EXPECT_EQ(states[0].when(), "A");
    EXPECT_EQ(timingSense(states), "negative_unate");
}

TEST(LibertyFunction, SensitisingStatesOfXor) {
    auto states = sensitisingStates(Function::parse("A^B"), "A", {"A", "B"});
    ASSERT_EQ(states.size(), 2u);
    EXPECT_EQ(states[0].when(), "!B");
    EXPECT_TRUE(states[0].positive);
    EXPECT_EQ(states[1].when(), "B");
    EXPECT_FALSE(states[1].positive);
    EXPECT_EQ(timingSense(states), "non_unate");

    // B of A ^ B ^ C follows B while A ^ C is low; the others count in binary order, A first
    auto three = sensitisingStates(Function::parse("C^A^B"), "B", {"C", "B", "A"});
    ASSERT_EQ(three.size(), 4u);
    std::vector<std::string> when;
    std::vector<bool> positive;
    for (const auto& state : three) {
        when.push_back(state.when());
        positive.push_back(state.positive);
    }
    EXPECT_EQ(when, (std::vector<std::string>{"!A&!C", "!A&C", "A&!C", "A&C"}));
    EXPECT_EQ(positive, (std::vector<bool>{true, false, false, true}));
}

TEST(LibertyFunction, SensitisingStatesChecksPins) {
    Function function = Function::parse("A");
    EXPECT_TRUE(sensitisingStates(function, "B", {"A", "B"}).empty());
    EXPECT_EQ(sensitisingStates(function, "A", {"A", "B"}).size(), 2u);
    EXPECT_THROW(sensitisingStates(function, "C", {"A", "B"}), FunctionError);
    EXPECT_THROW(sensitisingStates(Function::parse("A&C"), "A", {"A", "B"}), FunctionError);
    EXPECT_THROW(sensitisingStates(function, "A", {"A", "B", "A"}), FunctionError);
}

TEST(LibertyFunction, TimingSenseInEitherOrder) {
    SideState rising;
    rising.positive = true;
    SideState falling;
    falling.positive = false;
    EXPECT_EQ(timingSense({rising, falling}), "non_unate");
    EXPECT_EQ(timingSense({falling, rising}), "non_unate");
    EXPECT_EQ(timingSense({rising, rising}), "positive_unate");
    EXPECT_EQ(timingSense({falling, falling}), "negative_unate");
    EXPECT_THROW(timingSense({}), FunctionError);
}

TEST(LibertyFunction, AllStatesCountInBinaryOrder) {
    auto states = allStates({"SLEEP", "A"});
    std::vector<std::string> when;
    for (const auto& levels : states) when.push_back(whenString(levels));
    EXPECT_EQ(when, (std::vector<std::string>{"!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"}));
    EXPECT_EQ(allStates({}).size(), 1u);
    EXPECT_THROW(allStates({"A", "A"}), FunctionError);
    EXPECT_THROW(allStates({"A", "B[0]"}), FunctionError);
}

TEST(LibertyFunction, AllStatesLimit) {
    std::vector<std::string> inputs;
    for (int i = 0; i < 12; ++i) inputs.push_back("I" + std::to_string(i));
    auto states = allStates(inputs);
    ASSERT_EQ(states.size(), 4096u);
    EXPECT_EQ(whenString(states.back()), "I0&I1&I10&I11&I2&I3&I4&I5&I6&I7&I8&I9");
    EXPECT_EQ(sensitisingStates(Function::parse("I0"), "I0", inputs).size(), 2048u);
    inputs.push_back("I12");
    EXPECT_THROW(allStates(inputs), FunctionError);
    EXPECT_THROW(sensitisingStates(Function::parse("I0"), "I0", inputs), FunctionError);
}

TEST(LibertyFunction, WhenString) {
    EXPECT_EQ(whenString({{"SLEEP", false}, {"A", true}}), "A&!SLEEP");
    EXPECT_EQ(whenString({{"B", false}, {"A", false}}), "!A&!B");
    EXPECT_EQ(whenString({}), "");
    EXPECT_EQ(SideState().when(), "");
    EXPECT_THROW(whenString({{"A B", true}}), FunctionError);
    EXPECT_THROW(whenString({{"", true}}), FunctionError);

    // A when string parses back to exactly its own state
    std::map<std::string, bool> levels = {{"A", true}, {"SLEEP", false}};
    int matches = 0;
    for (const auto& state : allStates({"A", "SLEEP"})) matches += Function::parse(whenString(levels)).eval(state);
    EXPECT_EQ(matches, 1);
}

}  // namespace
}  // namespace spare

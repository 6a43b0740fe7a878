// Bisection tests

#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "characterise/bisect.h"
#include "measure/waveform.h"

using namespace spare;

namespace {

std::string failure(const std::function<void()>& call) {
    try {
        call();
    } catch (const MeasureError& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(Bisect, ConvergesWithinItsLastStepFromEitherSide) {
    // Setup-like: large offsets pass, and the edge lies at 0.3127 ns
    const double edge = 0.3127;
    int trials = 0;
    auto setup = [&](double offset) {
        ++trials;
        return offset >= edge;
    };
    BisectResult result = bisect(setup, 2.0, -2.0, {}, "setup");
    EXPECT_GE(result.value, edge);
    EXPECT_LT(result.value - edge, 1e-3);
    EXPECT_LT(result.failing, edge);
    EXPECT_LT(std::fabs(result.value - result.failing), 1e-3);
    EXPECT_LE(result.steps, 16);
    EXPECT_EQ(trials, result.steps + 2);

    // Hold-like: small offsets pass, with the safe end below the edge
    auto hold = [&](double offset) { return offset <= -0.0415; };
    BisectResult low = bisect(hold, -1.0, 1.0, {}, "hold");
    EXPECT_LE(low.value, -0.0415);
    EXPECT_LT(-0.0415 - low.value, 1e-3);
}

TEST(Bisect, BracketThatFailsAtBothEndsFails) {
    std::string message = failure([] { bisect([](double) { return false; }, 1.0, -1.0, {}, "setup of D rise"); });
    EXPECT_NE(message.find("setup of D rise: bracket does not hold, fails at 1 ns and fails at -1 ns"),
              std::string::npos)
        << message;
    message = failure([] { bisect([](double) { return true; }, 1.0, -1.0, {}, "hold"); });
    EXPECT_NE(message.find("passes at 1 ns and passes at -1 ns"), std::string::npos) << message;
}

TEST(Bisect, TooWideABracketFailsBeforeAnyTrial) {
    int trials = 0;
    auto never = [&](double) {
        ++trials;
        return true;
    };

    // 2^16 steps of 1 ps cover 65.536 ns: just past it fails, just inside runs
    EXPECT_NE(failure([&] { bisect(never, 0, 65.54, {}, "pulse"); }).find("needs more than 16 steps"), std::string::npos);
    EXPECT_EQ(trials, 0);
    auto edge = [](double width) { return width > 30.0; };
    EXPECT_NO_THROW(bisect(edge, 65.53, 0, {}, "pulse"));
}

TEST(Bisect, CriterionJustPastTheLimitFails) {
    // A push-out of 10% is the limit: 10.01% fails, 9.99% passes
    auto within = [](double delay, double early) { return delay <= 1.1 * early; };
    EXPECT_TRUE(within(0.4454 * 1.0999, 0.4454));
    EXPECT_FALSE(within(0.4454 * 1.1001, 0.4454));
    auto setup = [&](double offset) { return within(0.4454 * (1 + 0.1 * std::exp(-offset / 0.05)), 0.4454); };
    BisectResult result = bisect(setup, 1.0, -0.5, {}, "setup");
    EXPECT_TRUE(setup(result.value));
    EXPECT_FALSE(setup(result.failing));
}

TEST(Bisect, EmptyOrGarbledBracketFails) {
    auto any = [](double) { return true; };
    EXPECT_NE(failure([&] { bisect(any, 1.0, 1.0, {}, "setup"); }).find("is empty"), std::string::npos);
    EXPECT_NE(failure([&] { bisect(any, NAN, 1.0, {}, "setup"); }).find("is empty"), std::string::npos);
    EXPECT_THROW(bisect(any, 0, 1, {0, 16}, "setup"), MeasureError);
}

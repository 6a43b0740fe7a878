// Grid refinement tests

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <set>

#include "characterise/refine.h"
#include "measure/waveform.h"

using namespace spare;

namespace {

using Figure = std::function<double(double slew, double load)>;

const Bound target{0.05, 1e-6};

// Delay and transition in s from functions of slew and load in ns and pF
void answer(PointStore& store, const std::vector<Place>& places, const Figure& delay) {
    for (const auto& place : places)
        for (std::size_t state = 0; state < store.states(); ++state)
            for (bool rising : {true, false})
                store.put(state, rising, place.slew, place.load,
                          {{"delay", delay(place.slew, place.load) * 1e-9},
                           {"transition", 2 * delay(place.slew, place.load) * 1e-9}});
}

void answerAll(PointStore& store, const std::vector<std::vector<Place>>& requests, const Figure& delay) {
    for (const auto& request : requests) answer(store, request, delay);
}

std::set<std::pair<double, double>> placesOf(const std::vector<Place>& places) {
    std::set<std::pair<double, double>> result;
    for (const auto& place : places) result.insert({place.slew, place.load});
    return result;
}

// Runs a refinement to its end, answering every request, and returns the requests of each step
std::vector<std::vector<std::vector<Place>>> runToEnd(Refinement& refinement, PointStore& store, const Figure& delay) {
    std::vector<std::vector<std::vector<Place>>> steps;
    for (int step = 0; step < 100; ++step) {
        auto requests = refinement.advance(store);
        if (requests.empty()) return steps;
        steps.push_back(requests);
        answerAll(store, requests, delay);
    }
    ADD_FAILURE() << "refinement did not end in 100 steps";
    return steps;
}

// Linear in slew, curved in load: only loads are inserted
double curvedInLoad(double slew, double load) { return slew + 4 * load * load; }

// Linear in load, curved in slew: only slews are inserted
double curvedInSlew(double slew, double load) { return 4 * slew * slew + load; }

}  // namespace

TEST(PointStore, HoldsAPointOnlyWithEveryStateAndEdge) {
    PointStore store(2);
    EXPECT_FALSE(store.has(1, 2));
    store.put(0, true, 1, 2, {{"delay", 1.0}});
    store.put(0, false, 1, 2, {{"delay", 1.0}});
    store.put(1, true, 1, 2, {{"delay", 1.0}});
    EXPECT_FALSE(store.has(1, 2));
    store.put(1, false, 1, 2, {{"delay", 2.0}});
    EXPECT_TRUE(store.has(1, 2));
    EXPECT_DOUBLE_EQ(store.at(1, false, 1, 2).at("delay").get<double>(), 2.0);
    EXPECT_THROW(store.put(2, true, 1, 2, {}), MeasureError);
    try {
        store.at(0, true, 3, 2);
        FAIL() << "a missing point was given";
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("at 3 ns and 2 pF"), std::string::npos) << error.what();
    }
    EXPECT_FALSE(PointStore(0).has(1, 2));
}

TEST(Refinement, GridRowsFirstThenCentresThenEdges) {
    PointStore store(1);
    Refinement refinement({1, 2, 4}, {1, 2}, target, 3, Refinement::Mode::Refine);

    // A row request a slew, every load in it
    auto rows = refinement.advance(store);
    ASSERT_EQ(rows.size(), 3u);
    for (size_t i = 0; i < rows.size(); ++i) {
        EXPECT_EQ(placesOf(rows[i]), (std::set<std::pair<double, double>>{{rows[i][0].slew, 1}, {rows[i][0].slew, 2}}));
    }

    // Until every row is in, only the missing row is asked for again
    answer(store, rows[0], curvedInLoad);
    answer(store, rows[2], curvedInLoad);
    auto again = refinement.advance(store);
    ASSERT_EQ(again.size(), 1u);
    EXPECT_EQ(placesOf(again[0]), placesOf(rows[1]));
    answer(store, again[0], curvedInLoad);

    // Centres, one request a pair of slews
    auto centres = refinement.advance(store);
    ASSERT_EQ(centres.size(), 2u);
    EXPECT_EQ(placesOf(centres[0]), (std::set<std::pair<double, double>>{{1.5, 1.5}}));
    EXPECT_EQ(placesOf(centres[1]), (std::set<std::pair<double, double>>{{3, 1.5}}));
    answer(store, centres[0], curvedInLoad);
    auto waiting = refinement.advance(store);
    ASSERT_EQ(waiting.size(), 1u);
    EXPECT_EQ(placesOf(waiting[0]), placesOf(centres[1]));
    EXPECT_EQ(refinement.round(), 0);
}

// The requests of the step that starts round 1
std::vector<std::vector<Place>> firstInsertion(Refinement& refinement, PointStore& store, const Figure& delay) {
    for (int step = 0; step < 20; ++step) {
        auto requests = refinement.advance(store);
        if (requests.empty()) break;
        if (refinement.round() == 1) return requests;
        answerAll(store, requests, delay);
    }
    ADD_FAILURE() << "no point was inserted";
    return {};
}

TEST(Refinement, InsertedLoadReusesTheEdgeRunsAtEverySlew) {
    // Edge midpoints are rounded as the inserted load is, so the runs at them are the new column's points
    PointStore store(2);
    Refinement refinement({1, 2, 4}, {1, 2.2222222}, target, 3, Refinement::Mode::Refine);
    auto next = firstInsertion(refinement, store, curvedInLoad);
    EXPECT_EQ(refinement.slews(), (std::vector<double>{1, 2, 4}));
    EXPECT_EQ(refinement.loads(), (std::vector<double>{1, 1.611111, 2.2222222}));
    EXPECT_EQ(refinement.addedLoads(), (std::vector<double>{1.611111}));
    for (double slew : refinement.slews()) EXPECT_TRUE(store.has(slew, 1.611111)) << slew << " ns";

    // So the round starts at the new cells' centres, not with a column
    for (const auto& request : next)
        for (const auto& place : request) EXPECT_NE(place.load, 1.611111) << place.slew << " ns";

    // Every slew holds every load once the refinement ends
    answerAll(store, next, curvedInLoad);
    runToEnd(refinement, store, curvedInLoad);
    for (double slew : refinement.slews())
        for (double load : refinement.loads()) EXPECT_TRUE(store.has(slew, load)) << slew << " ns, " << load << " pF";
}

TEST(Refinement, InsertedLoadSkipsPointsAlreadyRun) {
    // Where the inserted load equals the edge midpoints, only the slews no missing cell touched are asked for
    auto firstCellOnly = [](double slew, double load) { return slew + (slew < 1.5 ? 4 * load * load : load); };
    PointStore store(1);
    Refinement refinement({1, 2, 4}, {1, 2}, target, 3, Refinement::Mode::Refine);
    auto fill = firstInsertion(refinement, store, firstCellOnly);
    EXPECT_EQ(refinement.loads(), (std::vector<double>{1, 1.5, 2}));
    ASSERT_EQ(fill.size(), 1u);
    EXPECT_EQ(placesOf(fill[0]), (std::set<std::pair<double, double>>{{4, 1.5}}));
}

TEST(Refinement, InsertedSlewReusesTheEdgeRunsOverEveryLoad) {
    PointStore store(1);
    Refinement refinement({1, 3.3333333}, {1, 2, 3}, target, 3, Refinement::Mode::Refine);
    auto next = firstInsertion(refinement, store, curvedInSlew);
    EXPECT_EQ(refinement.slews(), (std::vector<double>{1, 2.166667, 3.3333333}));
    EXPECT_EQ(refinement.loads(), (std::vector<double>{1, 2, 3}));
    for (double load : refinement.loads()) EXPECT_TRUE(store.has(2.166667, load)) << load << " pF";
    for (const auto& request : next)
        for (const auto& place : request) EXPECT_NE(place.slew, 2.166667) << place.load << " pF";
}

TEST(Refinement, InsertedSlewIsOneRowOverEveryLoad) {
    // A centre miss of one cell splits the slews: the new row's points at the other loads are asked for
    auto firstColumnOnly = [](double slew, double load) { return load + (load < 1.5 ? 4 * slew * slew : slew); };
    PointStore store(1);
    Refinement refinement({1, 2}, {1, 2, 3}, target, 3, Refinement::Mode::Refine);
    auto fill = firstInsertion(refinement, store, firstColumnOnly);
    EXPECT_EQ(refinement.slews(), (std::vector<double>{1, 1.5, 2}));
    ASSERT_EQ(fill.size(), 1u);
    EXPECT_EQ(placesOf(fill[0]), (std::set<std::pair<double, double>>{{1.5, 3}}));
}

TEST(Refinement, NextRoundWaitsForTheOneBefore) {
    PointStore store(1);
    Refinement refinement({1, 2, 4}, {1, 2.2222222}, target, 3, Refinement::Mode::Refine);

    // Answer one request a call: no request of a later step comes while one of this step is out
    int calls = 0;
    for (; calls < 200 && !refinement.finished(); ++calls) {
        auto requests = refinement.advance(store);
        if (requests.empty()) break;
        int round = refinement.round();
        auto again = refinement.advance(store);
        EXPECT_EQ(placesOf(again.front()), placesOf(requests.front()));
        EXPECT_EQ(again.size(), requests.size());
        EXPECT_EQ(refinement.round(), round);
        answer(store, requests[0], curvedInLoad);
    }
    EXPECT_TRUE(refinement.finished());
    EXPECT_GE(refinement.round(), 1);
    EXPECT_GT(calls, 6);
}

TEST(Refinement, CentreMissWithQuietEdgesSplitsBothAxes) {
    // A bump at the cell's centre only
    auto bump = [](double slew, double load) {
        return slew + load + 10 * std::exp(-((slew - 1.5) * (slew - 1.5) + (load - 1.5) * (load - 1.5)) / 0.01);
    };
    PointStore store(1);
    Refinement refinement({1, 2}, {1, 2}, target, 3, Refinement::Mode::Propose);
    runToEnd(refinement, store, bump);
    EXPECT_TRUE(refinement.finished());
    EXPECT_EQ(refinement.proposedSlews(), (std::vector<double>{1.5}));
    EXPECT_EQ(refinement.proposedLoads(), (std::vector<double>{1.5}));

    // Proposing adds nothing to the grid
    EXPECT_EQ(refinement.slews(), (std::vector<double>{1, 2}));
    EXPECT_TRUE(refinement.addedSlews().empty());
}

TEST(Refinement, EdgesJustOverHalfTheTargetSplitTheirAxis) {
    // Along load the edge midpoint misses by just over half the target, along slew it is exact
    auto figure = [](double slew, double load) {
        double bend = (load - 1) * (2 - load) * 4;  // 1 at the middle load, 0 at the ends
        double centreBend = (slew > 1.2 && slew < 1.8) ? 1.0 : 0.0;
        return 100 + slew + bend * (0.0255 * 102 + 3 * centreBend);
    };
    PointStore store(1);
    Refinement refinement({1, 2}, {1, 2}, target, 3, Refinement::Mode::Propose);
    runToEnd(refinement, store, figure);
    EXPECT_TRUE(refinement.proposedSlews().empty());
    EXPECT_EQ(refinement.proposedLoads(), (std::vector<double>{1.5}));
}

TEST(Refinement, FillModeEndsAtTheGrid) {
    PointStore store(1);
    Refinement refinement({1, 2}, {1, 2}, target, 3, Refinement::Mode::Fill);
    auto steps = runToEnd(refinement, store, curvedInLoad);
    ASSERT_EQ(steps.size(), 1u);
    EXPECT_EQ(steps[0].size(), 2u);
    EXPECT_TRUE(refinement.finished());
    EXPECT_EQ(refinement.loads(), (std::vector<double>{1, 2}));
}

TEST(Refinement, StillMissingAfterTheLastRoundFails) {
    auto steep = [](double slew, double load) { return slew + std::exp(8 * load); };
    PointStore store(1);
    Refinement refinement({1, 2}, {0, 2}, target, 1, Refinement::Mode::Refine);
    try {
        runToEnd(refinement, store, steep);
        FAIL() << "a grid that still misses was accepted";
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("after 1 rounds"), std::string::npos) << error.what();
    }
    EXPECT_EQ(refinement.round(), 1);
}

TEST(Refinement, NoRoundsAllowedFailsAtTheFirstMiss) {
    PointStore store(1);
    Refinement refinement({1, 2}, {1, 3}, target, 0, Refinement::Mode::Refine);
    EXPECT_THROW(runToEnd(refinement, store, curvedInLoad), MeasureError);
}

TEST(Refinement, LinearFiguresNeedNoPoint) {
    PointStore store(3);
    Refinement refinement({1, 2, 4}, {1, 2, 8}, target, 0, Refinement::Mode::Refine);
    runToEnd(refinement, store, [](double slew, double load) { return 1 + 2 * slew + 3 * load; });
    EXPECT_TRUE(refinement.finished());
    EXPECT_TRUE(refinement.addedSlews().empty());
    EXPECT_TRUE(refinement.addedLoads().empty());
    EXPECT_LT(refinement.worst().ratio, 1e-6);
}

TEST(Refinement, BadGridFails) {
    EXPECT_THROW(Refinement({1}, {1, 2}, target, 3, Refinement::Mode::Refine), MeasureError);
    EXPECT_THROW(Refinement({2, 1}, {1, 2}, target, 3, Refinement::Mode::Refine), MeasureError);
    EXPECT_THROW(Refinement({1, 2}, {3, 2}, target, 3, Refinement::Mode::Refine), MeasureError);
}

TEST(Miss, KeepsTheGreaterInEitherOrder) {
    Bound bound{0.1, 0};
    Miss first;
    first.take(1.2e-9, 1e-9, bound, "a");
    first.take(1.1e-9, 1e-9, bound, "b");
    EXPECT_NEAR(first.ratio, 2.0, 1e-9);
    EXPECT_EQ(first.text.substr(0, 2), "a:");
    Miss second;
    second.take(1.1e-9, 1e-9, bound, "b");
    second.take(1.2e-9, 1e-9, bound, "a");
    EXPECT_NEAR(second.ratio, 2.0, 1e-9);
    EXPECT_EQ(second.text.substr(0, 2), "a:");
}

TEST(PointStore, JobPointsMustCoverEveryAskedPlace) {
    auto entry = [](bool rising, double slew) {
        return nlohmann::json{{"state", 0}, {"rising", rising}, {"slew", slew}, {"load", 2.0}, {"figures", {{"delay", 1e-9}}}};
    };
    PointStore store(1);
    storePoints(store, {{1, 2}}, nlohmann::json::array({entry(true, 1), entry(false, 1)}));
    EXPECT_TRUE(store.has(1, 2));

    // One edge missing, a garbled entry, no list
    PointStore other(1);
    try {
        storePoints(other, {{3, 2}}, nlohmann::json::array({entry(true, 3)}));
        FAIL() << "a place with one edge was taken";
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("at 3 ns and 2 pF"), std::string::npos) << error.what();
    }
    nlohmann::json garbled = entry(true, 4);
    garbled.erase("rising");
    EXPECT_THROW(storePoints(other, {}, nlohmann::json::array({garbled})), MeasureError);
    EXPECT_THROW(storePoints(other, {}, nlohmann::json::object()), MeasureError);
}

namespace {

// A latch table's value in s, per edge, from a function of its two transitions in ns
void answerValue(PointStore& store, const std::vector<Place>& places, const Figure& value) {
    for (const auto& place : places)
        for (bool edge : store.edges())
            store.put(0, edge, place.slew, place.load, {{"value", (edge ? 1.0 : 0.7) * value(place.slew, place.load) * 1e-9}});
}

std::vector<Place> runValueToEnd(Refinement& refinement, PointStore& store, const Figure& value) {
    std::vector<Place> asked;
    for (int step = 0; step < 100; ++step) {
        auto requests = refinement.advance(store);
        if (requests.empty()) return asked;
        for (const auto& request : requests) {
            answerValue(store, request, value);
            asked.insert(asked.end(), request.begin(), request.end());
        }
    }
    ADD_FAILURE() << "refinement did not end in 100 steps";
    return asked;
}

// A negative hold that bows along the constrained transition between its grid points
double bowedHold(double related, double constrained) {
    return -0.6 - 0.2 * related + 0.3 * (constrained - 0.3) * (constrained - 0.3);
}

// A pulse width that the ramp sets above a knee and the latch below it
double kneedWidth(double slew, double) { return std::max(slew / 0.6, 1.0); }

}  // namespace

TEST(Refinement, ConstraintValueIsJudgedAndSplitAlongItsBow) {
    // The value is linear in the related transition and bows in the constrained one, so only that axis gains points
    PointStore store(1);
    Refinement refinement({0.01, 0.5, 1.5}, {0.01, 0.5, 1.5}, {0.025, 1e-3}, 3, Refinement::Mode::Refine, {}, {},
                          {"value"});
    runValueToEnd(refinement, store, bowedHold);
    std::printf("constraint grid %zux%zu after %d rounds\n", refinement.slews().size(), refinement.loads().size(),
                refinement.round());
    EXPECT_EQ(refinement.slews(), (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_GT(refinement.loads().size(), 3u);
    EXPECT_TRUE(refinement.finished());
    EXPECT_LE(refinement.worst().ratio, 1.0);
}

TEST(Refinement, TimingFiguresAreNotAsked) {
    // A store of values only: judging it on delay and transition must fail, not pass
    PointStore store(1);
    answerValue(store, {{0.01, 0.01}, {0.5, 0.01}, {0.01, 0.5}, {0.5, 0.5}, {0.255, 0.255}}, bowedHold);
    EXPECT_THROW(lookupMiss(store, 0.255, 0.255, 0.01, 0.5, 0.01, 0.5, {0.025, 1e-12}), std::exception);
    EXPECT_NO_THROW(lookupMiss(store, 0.255, 0.255, 0.01, 0.5, 0.01, 0.5, {0.025, 1e-12}, {"value"}));
    EXPECT_THROW(Refinement({0.01, 0.5}, {0.01, 0.5}, target, 3, Refinement::Mode::Refine, {}, {}, {}), MeasureError);
}

TEST(Refinement, NegativeValueMissesByItsOwnSize) {
    // Corners -0.10 and +0.02 ns along the related axis: the lookup at the centre is -0.04 ns. A centre of -0.05 ns
    // misses by 10 ps, 8 times the larger of 2.5% of 0.05 ns and 1 ps; one of -0.0395 ns misses by 0.5 ps, half of
    // the 1 ps that bounds it there
    PointStore store(1, {true});
    for (double load : {0.01, 0.5}) {
        store.put(0, true, 0.01, load, {{"value", -0.10e-9}});
        store.put(0, true, 0.5, load, {{"value", 0.02e-9}});
    }
    store.put(0, true, 0.255, 0.255, {{"value", -0.05e-9}});
    Bound half{0.025, 1e-3};
    Miss miss = lookupMiss(store, 0.255, 0.255, 0.01, 0.5, 0.01, 0.5, half, {"value"});
    std::printf("negative centre: %s, %.3f of the target\n", miss.text.c_str(), miss.ratio);
    EXPECT_NEAR(miss.ratio, 8.0, 1e-6);
    store.put(0, true, 0.255, 0.255, {{"value", -0.0395e-9}});
    EXPECT_NEAR(lookupMiss(store, 0.255, 0.255, 0.01, 0.5, 0.01, 0.5, half, {"value"}).ratio, 0.5, 1e-6);
}

TEST(Refinement, OneAxisTableSplitsItsIntervals) {
    // A pulse width over one slew axis: the knee at 0.6 ns lies in the first interval, so only that one splits
    PointStore store(1, {false, true});
    Refinement refinement({0.01, 1.5, 6.0}, {0.0}, {0.025, 1e-12}, 3, Refinement::Mode::Refine, {}, {}, {"value"});
    auto asked = runValueToEnd(refinement, store, kneedWidth);
    std::printf("pulse axis after %d rounds:", refinement.round());
    for (double slew : refinement.slews()) std::printf(" %g", slew);
    std::printf("\n");
    EXPECT_TRUE(refinement.finished());
    EXPECT_EQ(refinement.loads(), (std::vector<double>{0.0}));
    for (const auto& place : asked) EXPECT_EQ(place.load, 0.0);
    EXPECT_GT(refinement.slews().size(), 3u);
    EXPECT_EQ(refinement.slews().back(), 6.0);
    for (double slew : refinement.slews()) EXPECT_TRUE(slew <= 1.5 || slew == 6.0) << slew;

    // A one-axis table takes no inserted load
    EXPECT_THROW(Refinement({0.01, 1.5}, {0.0}, target, 3, Refinement::Mode::Refine, {}, {0.5}, {"value"}), MeasureError);
}

TEST(Refinement, OneAxisTableThatNeverHoldsFails) {
    // A width that jumps at the knee misses every round
    PointStore store(1, {false, true});
    Refinement refinement({0.01, 1.5}, {0.0}, {0.025, 1e-12}, 2, Refinement::Mode::Refine, {}, {}, {"value"});
    Figure step = [](double slew, double) { return slew < 0.3333 ? 1.0 : 3.0; };
    EXPECT_THROW(runValueToEnd(refinement, store, step), MeasureError);
}

TEST(StoredLookup, FromTheNearestCellThatIsIn) {
    // A table whose corners all differ: 0.1, 0.3 at slew 1 and 0.2, 0.7 at slew 2, loads 1 and 3; slew 4 has 0.5, 1.6
    PointStore store(1, {true, false});
    auto put = [&](double slew, double load, double value) {
        store.put(0, true, slew, load, {{"value", value}});
        store.put(0, false, slew, load, {{"value", -value}});
    };
    put(1, 1, 0.1);
    put(1, 3, 0.3);
    put(2, 1, 0.2);
    put(2, 3, 0.7);
    put(4, 1, 0.5);
    put(4, 3, 1.6);
    std::vector<double> slews = {1, 1.5, 2, 4}, loads = {1, 2, 3};

    // Off the grid in both axes: rows 0.1 + 0.25·0.2 = 0.15 and 0.2 + 0.25·0.5 = 0.325, then 0.15 + 0.4·0.175 = 0.22
    auto centre = storedLookup(store, 0, true, slews, loads, 1.4, 1.5, "value");
    ASSERT_TRUE(centre.has_value());
    EXPECT_NEAR(*centre, 0.22, 1e-12);
    EXPECT_NEAR(*storedLookup(store, 0, false, slews, loads, 1.4, 1.5, "value"), -0.22, 1e-12);

    // The last interval of both axes: rows 0.2 + 0.75·0.5 = 0.575 and 0.5 + 0.75·1.1 = 1.325, then halfway 0.95
    EXPECT_NEAR(*storedLookup(store, 0, true, slews, loads, 3, 2.5, "value"), 0.95, 1e-12);

    // An inserted slew that is not in yet is passed over for the ones around it; a point on the grid is its value
    EXPECT_NEAR(*storedLookup(store, 0, true, slews, loads, 1.5, 3, "value"), 0.5, 1e-12);
    EXPECT_NEAR(*storedLookup(store, 0, true, slews, loads, 2, 3, "value"), 0.7, 1e-12);

    // Outside the points that are in, or a figure the points lack, gives nothing or fails
    EXPECT_FALSE(storedLookup(store, 0, true, slews, loads, 0.5, 2, "value").has_value());
    EXPECT_FALSE(storedLookup(store, 0, true, {1, 2, 4, 8}, loads, 6, 2, "value").has_value());
    EXPECT_THROW(storedLookup(store, 0, true, slews, loads, 1.4, 1.5, "delay"), std::exception);
}

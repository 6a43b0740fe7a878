// Grid refinement tests

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <set>

#include "app/refine.h"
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

TEST(Refinement, InsertedLoadLandsAtEverySlew) {
    // The inserted load, rounded to seven digits, is not the edge midpoint run before
    PointStore store(2);
    Refinement refinement({1, 2, 4}, {1, 2.2222222}, target, 3, Refinement::Mode::Refine);
    auto fill = firstInsertion(refinement, store, curvedInLoad);

    // One request over every slew of the grid at the inserted load, no slew inserted
    EXPECT_EQ(refinement.slews(), (std::vector<double>{1, 2, 4}));
    EXPECT_EQ(refinement.loads(), (std::vector<double>{1, 1.611111, 2.2222222}));
    EXPECT_EQ(refinement.addedLoads(), (std::vector<double>{1.611111}));
    ASSERT_EQ(fill.size(), 1u);
    EXPECT_EQ(placesOf(fill[0]), (std::set<std::pair<double, double>>{{1, 1.611111}, {2, 1.611111}, {4, 1.611111}}));

    // Every slew holds the load once the refinement ends
    answerAll(store, fill, curvedInLoad);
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

TEST(Refinement, InsertedSlewIsOneRowOverEveryLoad) {
    PointStore store(1);
    Refinement refinement({1, 3.3333333}, {1, 2, 3}, target, 3, Refinement::Mode::Refine);
    auto fill = firstInsertion(refinement, store, curvedInSlew);
    EXPECT_EQ(refinement.slews(), (std::vector<double>{1, 2.166667, 3.3333333}));
    EXPECT_EQ(refinement.loads(), (std::vector<double>{1, 2, 3}));
    ASSERT_EQ(fill.size(), 1u);
    EXPECT_EQ(placesOf(fill[0]), (std::set<std::pair<double, double>>{{2.166667, 1}, {2.166667, 2}, {2.166667, 3}}));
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

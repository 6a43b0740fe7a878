// Job memory and job count tests

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <string>

#include "characterise/job.h"
#include "jobs/files.h"
#include "spice/cache.h"
#include "support.h"

using namespace spare;

namespace {

RunState stateOf(const std::string& analysis) {
    RunState state;
    state.deck = "* inverter\nX1 a y vgnd vnb vpb vpwr cell\n.end\n";
    state.process = "tt";
    state.commands = {"option temp=125", "alter @vvpwr[dc] = 0.8"};
    state.analysis = analysis;
    state.ngspice = "ngspice-45";
    state.kit = "sky130A sky130_fd_sc_hd";
    return state;
}

std::string messageOf(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    ADD_FAILURE() << "no exception thrown";
    return "";
}

// A job context of no cell: every run it asks must come from its memory or the cache
JobContext contextOf(const std::string& cache) {
    JobContext context{{}, "memory test", Cache(cache), nullptr, {}, {}, {}, {}, nullptr};
    return context;
}

nlohmann::json ask(JobContext& context, const RunState& state, const std::vector<std::string>& figures) {
    return simulate(context, state, {}, 125, {}, figures, [](const Waveforms&) -> nlohmann::json {
        throw std::runtime_error("the test asked ngspice for a run");
    });
}

nlohmann::json counts(int runs, int cached, int memory, int handed, const std::vector<std::string>& keys) {
    return {{"runs", runs}, {"cached", cached}, {"from_memory", memory}, {"handed", handed}, {"keys", keys}};
}

}  // namespace

// A run asked twice within a job is taken from the cache once and then from the job's memory, with the
// same figures, and the job's counts pass the check
TEST(Memory, SecondAskWithinAJobComesFromMemory) {
    TempFolder folder("spare-memory", true);
    Cache cache(folder.path.string());
    RunState state = stateOf("tran 1p 2n");
    cache.store(state.key(), {{"delay", 1.25e-10}, {"transition", 3.5e-11}, {"time_points", 2048}}, state.json());

    JobContext context = contextOf(folder.path.string());
    auto first = ask(context, state, {"delay", "transition"});
    auto second = ask(context, state, {"delay", "transition"});
    std::printf("first %s, second %s\n", first.dump().c_str(), second.dump().c_str());
    EXPECT_EQ(first, second);
    EXPECT_EQ(first.dump(), second.dump());
    EXPECT_EQ(context.count.cached, 1);
    EXPECT_EQ(context.count.memory, 1);
    EXPECT_EQ(context.count.runs, 0);
    EXPECT_EQ(context.count.handed, 0);

    nlohmann::json output = jobCounts(context);
    EXPECT_EQ(output.at("keys").size(), 1u);
    EXPECT_NO_THROW(checkJobKeys(output, "job.json"));
}

// A simulated run's second ask gets what its cache entry holds, also where a figure is not finite and the
// entry holds null for it
TEST(Memory, AnswerEqualsTheCacheEntry) {
    TempFolder folder("spare-memory", true);
    Cache cache(folder.path.string());
    RunState state = stateOf("tran 2p 4n");
    RunCount count;
    RunMemory memory;
    double delay = 0.1 + 0.2;
    auto measured = [&] {
        return nlohmann::json{{"delay", delay}, {"ratio", std::nan("")}, {"settled", true}, {"time_points", 4001u}};
    };
    auto first = rememberedFigures(cache, memory, state, {"delay"}, measured, count);
    auto second = rememberedFigures(cache, memory, state, {"delay"}, measured, count);
    auto entry = cache.lookup(state.key());
    ASSERT_TRUE(entry.has_value());
    std::printf("measured %s, memory %s, cache entry %s\n", first.dump().c_str(), second.dump().c_str(),
                entry->dump().c_str());
    EXPECT_EQ(count.runs, 1);
    EXPECT_EQ(count.memory, 1);
    EXPECT_EQ(second, *entry);
    EXPECT_TRUE(second.at("ratio").is_null());
    EXPECT_EQ(second.at("delay").get<double>(), delay);
    EXPECT_EQ(second.at("time_points"), entry->at("time_points"));
}

// A handed-over run is taken from memory each time it is asked, counted as handed once, and never asked of
// the cache
TEST(Memory, HandedRunsAreTakenFromMemoryAndCountedOnce) {
    TempFolder folder("spare-memory", true);
    RunState state = stateOf("tran 1p 8n");
    JobContext context = contextOf(folder.path.string());
    context.memory.hand(nlohmann::json::array({{{"key", state.key()}, {"figures", {{"settled", true}, {"time", 1e-9}}}}}),
                        "memory");
    for (int time = 0; time < 2; ++time) EXPECT_EQ(ask(context, state, {"settled", "time"}).at("time"), 1e-9);
    EXPECT_EQ(context.count.memory, 2);
    EXPECT_EQ(context.count.handed, 1);
    EXPECT_EQ(context.count.cached + context.count.runs, 0);
    EXPECT_NO_THROW(checkJobKeys(jobCounts(context), "job.json"));

    // A handed run that lacks a figure the bench needs fails, naming the run
    RunState other = stateOf("tran 1p 16n");
    context.memory.hand(nlohmann::json::array({{{"key", other.key()}, {"figures", {{"settled", true}}}}}), "memory");
    std::string message = messageOf([&] { ask(context, other, {"settled", "time"}); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find("handed run " + other.key() + ": figure time is missing"), std::string::npos) << message;
}

// A garbled hand-over fails, naming the field
TEST(Memory, GarbledHandOverNamesTheField) {
    std::string key = stateOf("tran 1p 2n").key();
    nlohmann::json good = {{"key", key}, {"figures", {{"delay", 1e-10}}}};
    auto handed = [&](const nlohmann::json& entries) {
        RunMemory memory;
        return messageOf([&] { memory.hand(entries, "memory"); });
    };
    struct Case {
        nlohmann::json entries;
        std::string field;
    };
    std::vector<Case> cases = {
        {{{"key", key}}, "memory is not a list"},
        {nlohmann::json::array({good, 3}), "memory[1] is not an object"},
        {nlohmann::json::array({{{"figures", {{"delay", 1e-10}}}}}), "memory[0].key is missing"},
        {nlohmann::json::array({good, {{"key", 7}, {"figures", {{"delay", 1e-10}}}}}), "memory[1].key is missing or not"},
        {nlohmann::json::array({{{"key", "../" + key}, {"figures", {{"delay", 1e-10}}}}}), "memory[0].key is missing or not"},
        {nlohmann::json::array({{{"key", key}}}), "memory[0].figures is missing"},
        {nlohmann::json::array({{{"key", key}, {"figures", {1, 2}}}}), "memory[0].figures is missing or not an object"},
        {nlohmann::json::array({good, {{"key", key}, {"figures", {{"delay", 2e-10}}}}}), "memory[1].figures differ"},
    };
    for (const auto& item : cases) {
        std::string message = handed(item.entries);
        std::printf("%s\n", message.c_str());
        EXPECT_NE(message.find(item.field), std::string::npos) << message;
    }

    // The same run twice with the same figures is one run
    RunMemory memory;
    EXPECT_NO_THROW(memory.hand(nlohmann::json::array({good, good}), "memory"));
    EXPECT_EQ(memory.size(), 1u);
}

// Each key is asked of the cache once: one ask more, or one fewer, than the keys not handed over fails
TEST(JobKeys, CacheAskedTwiceForOneKeyFails) {
    std::vector<std::string> keys = {"a1", "b2", "c3"};
    EXPECT_NO_THROW(checkJobKeys(counts(2, 1, 4, 0, keys), "job.json"));
    EXPECT_NO_THROW(checkJobKeys(counts(1, 1, 4, 1, keys), "job.json"));

    std::string twice = messageOf([&] { checkJobKeys(counts(2, 2, 4, 0, keys), "build/jobs/x.json"); });
    std::printf("%s\n", twice.c_str());
    EXPECT_NE(twice.find("build/jobs/x.json: the cache was asked 4 times for 3 keys"), std::string::npos) << twice;
    EXPECT_NE(twice.find("asked twice within the job"), std::string::npos) << twice;
    std::string handedTwice = messageOf([&] { checkJobKeys(counts(2, 1, 4, 1, keys), "job.json"); });
    EXPECT_NE(handedTwice.find("asked 3 times for 2 keys"), std::string::npos) << handedTwice;

    std::string fewer = messageOf([&] { checkJobKeys(counts(1, 1, 4, 0, keys), "job.json"); });
    std::printf("%s\n", fewer.c_str());
    EXPECT_NE(fewer.find("3 keys, but only 2 asks of the cache"), std::string::npos) << fewer;
}

// A garbled count or key list fails, naming the file and field
TEST(JobKeys, GarbledCountsFail) {
    std::vector<std::string> keys = {"a1", "b2"};
    struct Case {
        nlohmann::json output;
        std::string message;
    };
    nlohmann::json missing = counts(1, 1, 0, 0, keys);
    missing.erase("from_memory");
    std::vector<Case> cases = {
        {missing, "job.json: from_memory is missing or not a count"},
        {counts(-1, 3, 0, 0, keys), "job.json: runs is missing or not a count"},
        {nlohmann::json{{"runs", 1.5}, {"cached", 1}, {"from_memory", 0}, {"handed", 0}, {"keys", keys}},
         "job.json: runs is missing or not a count"},
        {nlohmann::json{{"runs", 1}, {"cached", 1}, {"from_memory", 0}, {"handed", 0}, {"keys", "a1"}},
         "job.json: keys is missing or not a list"},
        {counts(1, 2, 0, 0, {"a1", "b2", "a1"}), "job.json: keys names a1 twice"},
        {nlohmann::json{{"runs", 1}, {"cached", 1}, {"from_memory", 0}, {"handed", 0}, {"keys", {"a1", 2}}},
         "job.json: keys holds 2, not a cache key"},
        {counts(1, 0, 1, 2, {"a1", "b2", "c3"}), "job.json: 2 handed-over runs taken, but only 1 answers from memory"},
        {nlohmann::json::array(), "job.json: the job output is not an object"},
    };
    for (const auto& item : cases) {
        std::string message = messageOf([&] { checkJobKeys(item.output, "job.json"); });
        std::printf("%s\n", message.c_str());
        EXPECT_NE(message.find(item.message), std::string::npos) << message;
    }
}

// Loads are summed by the process and the worker slot that paid them; the largest count is taken, one past it is not
TEST(JobTally, LoadsByProcessAndWorker) {
    JobTally tally;
    JobResult first, second, third;
    first.worker = 0;
    second.worker = 2;
    third.worker = 2;
    tally.add({{"runs", 5}, {"cached", 1}, {"from_memory", 3}, {"handed", 2}, {"loads", 1}, {"process", "tt"}}, first,
              "one.json");
    tally.add({{"runs", 2}, {"cached", 0}, {"loads", 2}, {"process", "ss"}}, second, "two.json");
    tally.add({{"runs", 0}, {"cached", 4}, {"from_memory", 1}, {"handed", 0}, {"loads", 0}}, third, "three.json");
    EXPECT_EQ(tally.loads, 3);
    EXPECT_EQ(tally.simulated, 7);
    EXPECT_EQ(tally.cached, 5);
    EXPECT_EQ(tally.fromMemory, 4);
    EXPECT_EQ(tally.handed, 2);
    EXPECT_EQ(tally.loadsByProcess, (std::map<std::string, int>{{"ss", 2}, {"tt", 1}}));
    EXPECT_EQ(tally.loadsByWorker, (std::vector<int>{1, 0, 2}));

    // A job that loaded models names its process
    std::string message = messageOf([&] { tally.add({{"runs", 1}, {"cached", 0}, {"loads", 1}}, first, "four.json"); });
    std::printf("%s\n", message.c_str());
    EXPECT_NE(message.find("four.json: process is missing"), std::string::npos) << message;

    long long largest = std::numeric_limits<int>::max();
    EXPECT_NO_THROW(JobTally().add({{"runs", largest}, {"cached", 0}, {"loads", 0}}, first, "five.json"));
    message = messageOf([&] { JobTally().add({{"runs", largest + 1}, {"cached", 0}, {"loads", 0}}, first, "six.json"); });
    EXPECT_NE(message.find("six.json: runs is missing or not a count"), std::string::npos) << message;
    message = messageOf([&] { JobTally().add({{"runs", 1}, {"cached", 0}}, first, "seven.json"); });
    EXPECT_NE(message.find("seven.json: loads is missing or not a count"), std::string::npos) << message;
}

// The stats line carries the loads by process and worker, the worker starts by worker and the answers from memory
TEST(JobTally, StatsLineHoldsTheNewFigures) {
    TempFolder folder("spare-stats", true);
    JobTally tally;
    JobResult result;
    result.worker = 1;
    tally.add({{"runs", 3}, {"cached", 2}, {"from_memory", 4}, {"handed", 1}, {"loads", 1}, {"process", "ss"}}, result,
              "job.json");
    PoolStats stats;
    stats.workers = 3;
    stats.starts = 1;
    stats.startsByWorker = {0, 1, 0};
    stats.jobs = 1;
    std::string file = (folder.path / "stats.jsonl").string();
    appendStats(file, "ss_n40C_1v28", stats, tally);
    auto line = nlohmann::json::parse(readAll(file));
    std::printf("%s\n", line.dump().c_str());
    EXPECT_EQ(line.at("model_loads"), 1);
    EXPECT_EQ(line.at("model_loads_by_process"), (nlohmann::json{{"ss", 1}}));
    EXPECT_EQ(line.at("model_loads_by_worker"), (nlohmann::json{0, 1, 0}));
    EXPECT_EQ(line.at("worker_starts_by_worker"), (nlohmann::json{0, 1, 0}));
    EXPECT_EQ(line.at("from_memory"), 4);
    EXPECT_EQ(line.at("handed"), 1);
    EXPECT_EQ(line.at("simulated"), 3);
    EXPECT_EQ(line.at("cached"), 2);
}

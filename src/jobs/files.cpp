// Job and result files

#include "jobs/files.h"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

#include "jobs/pool.h"

namespace fs = std::filesystem;

namespace spare {

std::string safe(std::string text) {
    for (char& c : text) {
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-' && c != '.') c = '_';
    }
    return text;
}

std::string readText(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void writeText(const std::string& path, const std::string& text) {
    fs::path parent = fs::path(path).parent_path();
    if (!parent.empty()) fs::create_directories(parent);
    std::string temporary = path + ".tmp." + std::to_string(getpid());
    {
        std::ofstream out(temporary);
        out << text;
        out.close();
        if (!out) throw std::runtime_error("cannot write " + temporary);
    }
    fs::rename(temporary, path);
}

nlohmann::json readJson(const std::string& path) {
    try {
        return nlohmann::json::parse(readText(path));
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

std::vector<std::string> csvFields(const std::string& line) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, ',')) {
        size_t first = field.find_first_not_of(" \t");
        size_t last = field.find_last_not_of(" \t");
        fields.push_back(first == std::string::npos ? "" : field.substr(first, last - first + 1));
    }
    if (!line.empty() && line.back() == ',') fields.push_back("");
    return fields;
}

std::vector<std::string> workerCommand(const std::string& program) {
    return {program, "worker", "--serve", "--folder", "{folder}"};
}

Job writeJob(const nlohmann::json& spec) {
    std::string file = spec.at("job_file").get<std::string>();
    writeText(file, spec.dump(1));
    return {spec.at("name").get<std::string>(), file, spec.at("session").get<std::string>()};
}

namespace {

// A count field of a job output; absent is allowed only where given a default
int countOf(const nlohmann::json& output, const std::string& field, const std::string& where, bool optional = false) {
    auto found = output.find(field);
    if (found == output.end() && optional) return 0;
    if (found == output.end() || !found->is_number_integer() || found->get<long long>() < 0 ||
        found->get<long long>() > std::numeric_limits<int>::max())
        throw std::runtime_error(where + ": " + field + " is missing or not a count");
    return found->get<int>();
}

}  // namespace

void JobTally::add(const nlohmann::json& output, const JobResult& result, const std::string& where) {
    if (!output.is_object()) throw std::runtime_error(where + ": the job output is not an object");
    int jobLoads = countOf(output, "loads", where);
    simulated += countOf(output, "runs", where);
    cached += countOf(output, "cached", where);
    fromMemory += countOf(output, "from_memory", where, true);
    handed += countOf(output, "handed", where, true);
    loads += jobLoads;
    if (jobLoads == 0) return;

    // Loads by process and by worker slot
    auto process = output.find("process");
    if (process == output.end() || !process->is_string() || process->get<std::string>().empty())
        throw std::runtime_error(where + ": process is missing, so its model loads cannot be counted");
    loadsByProcess[process->get<std::string>()] += jobLoads;
    if (loadsByWorker.size() <= result.worker) loadsByWorker.resize(result.worker + 1, 0);
    loadsByWorker[result.worker] += jobLoads;
}

void checkJobKeys(const nlohmann::json& output, const std::string& where) {
    if (!output.is_object()) throw std::runtime_error(where + ": the job output is not an object");
    int runs = countOf(output, "runs", where), cached = countOf(output, "cached", where);
    int memory = countOf(output, "from_memory", where), handed = countOf(output, "handed", where);
    auto keys = output.find("keys");
    if (keys == output.end() || !keys->is_array()) throw std::runtime_error(where + ": keys is missing or not a list");
    std::set<std::string> distinct;
    for (const auto& key : *keys) {
        if (!key.is_string()) throw std::runtime_error(where + ": keys holds " + key.dump() + ", not a cache key");
        if (!distinct.insert(key.get<std::string>()).second)
            throw std::runtime_error(where + ": keys names " + key.get<std::string>() + " twice");
    }
    if (handed > memory)
        throw std::runtime_error(where + ": " + std::to_string(handed) + " handed-over runs taken, but only " +
                                 std::to_string(memory) + " answers from memory");

    // Each key not handed over is asked of the cache once
    long long asked = static_cast<long long>(runs) + cached;
    long long named = static_cast<long long>(distinct.size()) - handed;
    if (asked > named)
        throw std::runtime_error(where + ": the cache was asked " + std::to_string(asked) + " times for " +
                                 std::to_string(named) + " keys that were not handed over, so a key was asked twice "
                                 "within the job");
    if (asked < named)
        throw std::runtime_error(where + ": " + std::to_string(distinct.size()) + " keys, but only " +
                                 std::to_string(asked) + " asks of the cache and " + std::to_string(handed) +
                                 " handed-over runs");
}

void appendStats(const std::string& file, const std::string& label, const PoolStats& stats, const JobTally& tally) {
    std::vector<int> loadsByWorker = tally.loadsByWorker;
    loadsByWorker.resize(std::max(loadsByWorker.size(), stats.startsByWorker.size()), 0);
    nlohmann::json line = {{"label", label},
                           {"workers", stats.workers},
                           {"worker_starts", stats.starts},
                           {"worker_starts_by_worker", stats.startsByWorker},
                           {"jobs", stats.jobs},
                           {"busy_seconds", stats.busySeconds},
                           {"wall_seconds", stats.wallSeconds},
                           {"model_loads", tally.loads},
                           {"model_loads_by_process", tally.loadsByProcess},
                           {"model_loads_by_worker", loadsByWorker},
                           {"simulated", tally.simulated},
                           {"cached", tally.cached},
                           {"from_memory", tally.fromMemory},
                           {"handed", tally.handed}};
    fs::path parent = fs::path(file).parent_path();
    if (!parent.empty()) fs::create_directories(parent);
    std::ofstream out(file, std::ios::app);
    out << line.dump() << '\n';
    if (!out) throw std::runtime_error("cannot write " + file);
}

std::vector<nlohmann::json> runJobFiles(const std::vector<nlohmann::json>& specs, const std::string& program,
                                        int workers, const std::string& root, const std::string& label,
                                        std::ostream& progress) {
    std::vector<Job> jobs;
    for (const auto& spec : specs) jobs.push_back(writeJob(spec));
    Pool pool(workerCommand(program), workers, root, progress);
    auto results = pool.run(jobs);
    std::string failed;
    for (const auto& result : results) {
        if (result.status != 0) failed += "\n  " + result.name + " (log " + result.log + ")";
    }
    if (!failed.empty()) throw std::runtime_error(label + ": jobs failed; finished runs stay cached:" + failed);
    std::vector<nlohmann::json> outputs;
    JobTally tally;
    for (std::size_t i = 0; i < specs.size(); ++i) {
        std::string path = specs[i].at("output").get<std::string>();
        outputs.push_back(readJson(path));
        tally.add(outputs.back(), results[i], path);
    }
    appendStats(root + "/stats.jsonl", label, pool.stats(), tally);
    return outputs;
}

}  // namespace spare

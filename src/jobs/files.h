// Job and result files
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "jobs/pool.h"

namespace spare {

// A name fit for a file: every character but letters, digits, '_', '-' and '.' becomes '_'
std::string safe(std::string text);

std::string readText(const std::string& path);

// Written under a temporary name and renamed, creating the folder
void writeText(const std::string& path, const std::string& text);

// Errors name the file
nlohmann::json readJson(const std::string& path);

// The worker command of the pool: `program worker --serve --folder DIR`, taking job files on stdin
std::vector<std::string> workerCommand(const std::string& program);

// Writes the spec to its job_file and returns the pool's job for it, under the spec's session key
Job writeJob(const nlohmann::json& spec);

// The counts a pool run's jobs report in their outputs, summed, with the model loads by process and by
// the worker slot that paid them
struct JobTally {
    int loads = 0;
    int simulated = 0;
    int cached = 0;
    int fromMemory = 0;  // answered from a job's memory, handed-over runs included
    int handed = 0;      // runs handed over in job specs and taken
    std::map<std::string, int> loadsByProcess;
    std::vector<int> loadsByWorker;

    // Throws naming where when a count is missing or not a count, or a job that loaded models names no process
    void add(const nlohmann::json& output, const JobResult& result, const std::string& where);
};

// A job asks the cache once a key: every key its output names was simulated, taken from the cache or handed
// over in its spec exactly once, and every further ask was answered from its memory. Throws naming where when
// the cache was asked more often than that (a key asked twice within the job), less often, or a count or the
// key list is garbled.
void checkJobKeys(const nlohmann::json& output, const std::string& where);

// Figures of a pool run, one JSON line appended to file: the pool's figures and the jobs' own counts
void appendStats(const std::string& file, const std::string& label, const PoolStats& stats, const JobTally& tally);

// Writes each job spec to its job_file, runs them on workers of program, and returns the specs'
// outputs in order. A failed job fails the whole, naming every failed job's log, while every finished
// run stays cached. The pool's figures go to root/stats.jsonl.
std::vector<nlohmann::json> runJobFiles(const std::vector<nlohmann::json>& specs, const std::string& program,
                                        int workers, const std::string& root, const std::string& label,
                                        std::ostream& progress);

// Fields of one CSV line, blanks trimmed; a trailing comma gives an empty last field
std::vector<std::string> csvFields(const std::string& line);

}  // namespace spare

// Job and result files
#pragma once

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

// Figures of a pool run, one JSON line appended to file: the pool's figures and the jobs' own counts
void appendStats(const std::string& file, const std::string& label, const PoolStats& stats, int loads, int simulated,
                 int cached);

// Writes each job spec to its job_file, runs them on workers of program, and returns the specs'
// outputs in order. A failed job fails the whole, naming every failed job's log, while every finished
// run stays cached. The pool's figures go to root/stats.jsonl.
std::vector<nlohmann::json> runJobFiles(const std::vector<nlohmann::json>& specs, const std::string& program,
                                        int workers, const std::string& root, const std::string& label,
                                        std::ostream& progress);

// Fields of one CSV line, blanks trimmed; a trailing comma gives an empty last field
std::vector<std::string> csvFields(const std::string& line);

}  // namespace spare

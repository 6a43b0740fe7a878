// Job and result files
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace spare {

// A name fit for a file: every character but letters, digits, '_', '-' and '.' becomes '_'
std::string safe(std::string text);

std::string readText(const std::string& path);

// Written under a temporary name and renamed, creating the folder
void writeText(const std::string& path, const std::string& text);

// Errors name the file
nlohmann::json readJson(const std::string& path);

// Writes each job spec to its job_file, runs `program worker JOB_FILE --folder DIR` for each in the pool,
// and returns the specs' outputs in order. A failed job fails the whole, naming every failed job's log,
// while every finished run stays cached.
std::vector<nlohmann::json> runJobFiles(const std::vector<nlohmann::json>& specs, const std::string& program,
                                        int workers, const std::string& root, const std::string& label,
                                        std::ostream& progress);

// Fields of one CSV line, blanks trimmed; a trailing comma gives an empty last field
std::vector<std::string> csvFields(const std::string& line);

}  // namespace spare

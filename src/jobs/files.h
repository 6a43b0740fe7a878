// Job and result files
#pragma once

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

// Fields of one CSV line, blanks trimmed; a trailing comma gives an empty last field
std::vector<std::string> csvFields(const std::string& line);

}  // namespace spare

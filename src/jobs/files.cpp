// Job and result files

#include "jobs/files.h"

#include <unistd.h>

#include <cctype>
#include <filesystem>
#include <fstream>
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

void appendStats(const std::string& file, const std::string& label, const PoolStats& stats, int loads, int simulated,
                 int cached) {
    nlohmann::json line = {{"label", label},           {"workers", stats.workers},
                           {"worker_starts", stats.starts}, {"jobs", stats.jobs},
                           {"busy_seconds", stats.busySeconds}, {"wall_seconds", stats.wallSeconds},
                           {"model_loads", loads},      {"simulated", simulated},
                           {"cached", cached}};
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
    int loads = 0, simulated = 0, cached = 0;
    for (const auto& spec : specs) {
        outputs.push_back(readJson(spec.at("output").get<std::string>()));
        loads += outputs.back().value("loads", 0);
        simulated += outputs.back().value("runs", 0);
        cached += outputs.back().value("cached", 0);
    }
    appendStats(root + "/stats.jsonl", label, pool.stats(), loads, simulated, cached);
    return outputs;
}

}  // namespace spare

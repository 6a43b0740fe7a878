// Worker

#include "characterise/worker.h"

#include <unistd.h>

#include <filesystem>
#include <iostream>

#include "characterise/arc.h"
#include "characterise/driver.h"
#include "characterise/job.h"
#include "characterise/latch.h"
#include "characterise/leakage.h"
#include "characterise/path.h"
#include "devices/stage.h"
#include "jobs/files.h"
#include "plan/cell_file.h"

namespace fs = std::filesystem;

namespace spare {

CellBench openBench(const nlohmann::json& job) {
    CellBench bench;
    bench.kit = Kit::open(job.at("kit").get<std::string>(), job.at("library").get<std::string>());
    bench.cell = readCellFile(job.at("cell_file").get<std::string>());
    bench.corner = parseCorner(job.at("corner").get<std::string>());
    bench.kit.requireProcess(bench.corner.process);
    bench.ports = bench.kit.ports(bench.cell.name);
    checkPorts(bench.cell, bench.ports);
    return bench;
}

namespace {

nlohmann::json runCellJob(const nlohmann::json& job, std::ostream& progress, WorkerSession& session) {
    std::string folder = job.value("folder", "");
    std::string name = job.at("name").get<std::string>();
    int loadsBefore = session.loads();
    JobContext context{openBench(job), name, Cache(job.at("cache").get<std::string>()), &session, {}, {}, {}, {},
                       &progress};
    if (job.contains("memory")) context.memory.hand(job.at("memory"), "memory");
    nlohmann::json result;
    std::string kind = job.at("kind");
    try {
        if (kind == "arc") result = runArcJob(job, context);
        else if (kind == "leakage") result = runLeakageJob(job, context);
        else if (kind == "constraint") result = runConstraintJob(job, context);
        else if (kind == "pulse") result = runPulseJob(job, context);
        else if (kind == "capacitance") result = runCapacitanceJob(job, context);
        else if (kind == "driver") result = runDriverJob(job, context);
        else throw std::runtime_error("unknown job kind " + kind);
    } catch (...) {
        // Keep the deck beside the worker's ngspice log
        if (!folder.empty() && !context.deck.empty()) writeText(folder + "/" + safe(name) + ".sp", context.deck);
        throw;
    }
    result.update(jobCounts(context));
    result["loads"] = session.loads() - loadsBefore;
    return result;
}

}  // namespace

nlohmann::json jobCounts(const JobContext& context) {
    return {{"runs", context.count.runs},
            {"cached", context.count.cached},
            {"from_memory", context.count.memory},
            {"handed", context.count.handed},
            {"keys", context.keys}};
}

nlohmann::json runJob(const nlohmann::json& job, std::ostream& progress, WorkerSession& session) {
    nlohmann::json result;
    if (job.at("kind") == "devices") result = runDeviceJob(job, progress, session);
    else if (job.at("kind") == "path") result = runPathJob(job, progress, session);
    else result = runCellJob(job, progress, session);

    // Name the process whose models the job's loads were of
    result["process"] = job.contains("process") ? job.at("process").get<std::string>()
                                                : parseCorner(job.at("corner").get<std::string>()).process;
    return result;
}

namespace {

// One job file in the run folder; false when it failed, with the reason on stderr
bool runJobFile(const std::string& jobFile, const std::string& folder, WorkerSession& session) {
    nlohmann::json job;
    try {
        job = readJson(jobFile);
        job["folder"] = folder;
        nlohmann::json result = runJob(job, std::cout, session);
        writeText(job.at("output").get<std::string>(), result.dump(1));
        std::cout << "done: " << job.at("output").get<std::string>() << std::endl;
        return true;
    } catch (const std::exception& error) {
        std::string name = job.is_object() && job.contains("name") ? job["name"].get<std::string>() : jobFile;
        std::cerr << "job " << name << " failed: " << error.what() << "\n  job file: " << jobFile
                  << "\n  run folder: " << folder << "\n  deck: " << folder << "/" << safe(name) << ".sp"
                  << "\n  ngspice output: " << session.log() << std::endl;
        return false;
    }
}

}  // namespace

int workerMain(const std::string& jobFile, const std::string& folder, bool serve) {
    std::string where;
    try {
        fs::create_directories(folder);
        where = fs::absolute(folder).string();

        // Work in the run folder: ngspice writes model reports into the current folder
        fs::current_path(where);
    } catch (const std::exception& error) {
        std::cerr << "worker: cannot use run folder " << folder << ": " << error.what() << std::endl;
        return 1;
    }
    WorkerSession session(where + "/ngspice-" + std::to_string(::getpid()) + ".log");
    if (!serve) return runJobFile(jobFile, where, session) ? 0 : 1;

    // One job file a line on stdin, its status a line on descriptor 3; a failed job ends the worker,
    // because its session may be left in any state
    for (std::string line; std::getline(std::cin, line);) {
        bool ok = runJobFile(line, where, session);
        std::string status = ok ? "0\n" : "1\n";
        if (::write(3, status.data(), status.size()) != static_cast<ssize_t>(status.size())) return 1;
        if (!ok) return 1;
    }
    return 0;
}

}  // namespace spare

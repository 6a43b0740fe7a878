// spare-corner command line

#include <unistd.h>

#include <chrono>
#include <cstring>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "characterise/corner.h"
#include "characterise/library.h"
#include "devices/stage.h"
#include "jobs/pool.h"
#include "liberty/reader.h"
#include "paths/paths.h"
#include "plan/cell_file.h"
#include "plan/pending.h"
#include "plan/plan.h"
#include "scale/scaling.h"
#include "spice/deck.h"
#include "spice/kit.h"

namespace fs = std::filesystem;
using namespace spare;

namespace {

const char* usage = R"(usage: spare-corner COMMAND [options]

  run PLAN           extract the devices, characterise every corner of the plan and write its libraries
  devices PLAN       run the DC sweeps, fit every device of the plan's [devices] table and check the fits
                     and the leakage law; writes build/devices/PROCESS/NAME.json and build/reports/devices.md
  characterise PLAN  run the ngspice jobs and write build/tables/CORNER/CELL.json
  fit PLAN           fit the compact form per arc and table from five points of each anchor's tables
  scale PLAN         scale every table entry of each scaled corner between its anchors
  explain PLAN       report the IC, the shares of delay and the limiting device per arc and supply
  liberty PLAN       write build/lib/CORNER/spare_corner_CORNER.lib from the tables
  verify PLAN        run ngspice at each scaled corner marked verify at a fixed list of points and check the
                     scaled tables and leakage against it
  paths PLAN         time each chain of the paths file in OpenSTA with every library written and in ngspice,
                     write and read back SDF of each; writes build/paths/ and build/reports/paths.md
  pending            print the list of unmet figures; fails when it holds an accuracy gate
  worker JOB --folder DIR
                     run one job file outside the pool
  worker --serve --folder DIR
                     run the job files named on stdin, one a line, in one ngspice session (the pool
                     starts these)

options:
  --jobs N           worker processes (default: the number of cores)
  --build DIR        build folder (default: build)
  --pending FILE     list of unmet figures (default: signoff/pending)
  --paths FILE       chains to time (default: tests/cases/path/paths.toml)
)";

struct Options {
    std::string command;
    std::string target;
    std::string folder;
    std::string build = "build";
    std::string pending = "signoff/pending";
    std::string paths = "tests/cases/path/paths.toml";
    int jobs = defaultWorkers();
    bool serve = false;
};

Options parse(int argc, char** argv) {
    Options options;
    std::vector<std::string> words(argv + 1, argv + argc);
    for (size_t i = 0; i < words.size(); ++i) {
        auto value = [&]() -> std::string {
            if (i + 1 >= words.size()) throw std::runtime_error(words[i] + " needs a value");
            return words[++i];
        };
        if (words[i] == "--jobs") {
            std::string text = value();
            size_t used = 0;
            int jobs = 0;
            try {
                jobs = std::stoi(text, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != text.size() || jobs < 1) throw std::runtime_error("--jobs needs a positive integer, not " + text);
            options.jobs = jobs;
        } else if (words[i] == "--build") {
            options.build = value();
        } else if (words[i] == "--pending") {
            options.pending = value();
        } else if (words[i] == "--paths") {
            options.paths = value();
        } else if (words[i] == "--folder") {
            options.folder = value();
        } else if (words[i] == "--serve") {
            options.serve = true;
        } else if (words[i].rfind("--", 0) == 0) {
            throw std::runtime_error("unknown option " + words[i]);
        } else if (options.command.empty()) {
            options.command = words[i];
        } else if (options.target.empty()) {
            options.target = words[i];
        } else {
            throw std::runtime_error("unexpected argument " + words[i]);
        }
    }
    return options;
}

std::string self() {
    std::error_code error;
    fs::path path = fs::read_symlink("/proc/self/exe", error);
    if (error) throw std::runtime_error("cannot find this program's path");
    return path.string();
}

double since(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

struct Loaded {
    Plan plan;
    Kit kit;
    std::vector<CellDescription> cells;
};

Loaded load(const std::string& planPath) {
    Loaded loaded;
    loaded.plan = readPlan(planPath);
    loaded.kit = Kit::open(loaded.plan.kit, loaded.plan.library);
    for (const auto& corner : loaded.plan.corners) {
        loaded.kit.requireProcess(corner.process);
        if (corner.extrapolated())
            std::cout << corner.name << ": " << corner.temperature
                      << " C is outside -40 to 125 C, an extrapolation of the device models" << std::endl;
    }
    for (const auto& name : loaded.plan.cells) {
        std::string path = "cells/" + name + ".toml";
        if (!fs::exists(path)) throw std::runtime_error(planPath + ": cell " + name + " has no file " + path);
        CellDescription cell = readCellFile(path);
        if (cell.name != name) throw std::runtime_error(path + ": names cell " + cell.name + ", not " + name);
        checkPorts(cell, loaded.kit.ports(cell.name));
        loaded.cells.push_back(cell);
    }
    return loaded;
}

void characterise(const Loaded& loaded, const Options& options) {
    CharacteriseOptions settings{".", options.build, self(), options.jobs, false, options.pending};
    for (const auto& corner : loaded.plan.corners) {
        if (corner.role != "direct") continue;
        auto start = std::chrono::steady_clock::now();
        characteriseCorner(loaded.plan, loaded.kit, corner, loaded.cells, settings, std::cout);
        std::cout << corner.name << ": characterised in " << since(start) << " s with " << options.jobs << " workers"
                  << std::endl;
    }

    // Anchors of one process and temperature share one grid
    std::map<std::string, std::vector<Corner>> sets;
    for (const auto& corner : loaded.plan.corners) {
        if (corner.role == "anchor") sets[corner.process + " " + deckNumber(corner.temperature)].push_back(corner);
    }
    for (const auto& [key, anchors] : sets) {
        auto start = std::chrono::steady_clock::now();
        characteriseAnchors(loaded.plan, loaded.kit, anchors, loaded.cells, settings, std::cout);
        std::cout << key << " C anchors: characterised in " << since(start) << " s with " << options.jobs << " workers"
                  << std::endl;
    }
}

ScalingOptions scaling(const Options& options) {
    return {fs::absolute(".").string(), options.build, options.pending};
}

// The cells a scaled corner is made of. A cell without tables at an anchor, which happens when its grid was
// not whole there, must stand on the list as left out of the corner, and is dropped from every model stage.
std::vector<CellDescription> scaledCells(const Loaded& loaded, const Corner& corner, const Options& options) {
    auto pending = readPending(options.pending);
    std::vector<CellDescription> cells;
    for (const auto& cell : loaded.cells) {
        std::string missing;
        for (const auto& anchor : corner.anchors) {
            std::string path = options.build + "/tables/" + anchor + "/" + cell.name + ".json";
            if (!std::filesystem::exists(path)) missing = path;
        }
        if (missing.empty()) {
            cells.push_back(cell);
            continue;
        }
        const PendingRow* row = leftOut(pending, cell.name, corner.name);
        if (!row) throw std::runtime_error(corner.name + ": " + missing + " is missing, and " + options.pending +
                                           " does not leave " + cell.name + " out");
        std::cout << corner.name << ": " << cell.name << " not scaled, " << missing << " is missing (listed: "
                  << row->reason << ")" << std::endl;
    }
    return cells;
}

void fit(const Loaded& loaded, const Options& options) {
    for (const auto& corner : loaded.plan.corners) {
        if (corner.role == "scaled")
            fitScaledCorner(loaded.plan, corner, scaledCells(loaded, corner, options), scaling(options), std::cout);
    }
}

bool scale(const Loaded& loaded, const Options& options) {
    bool passed = true;
    for (const auto& corner : loaded.plan.corners) {
        if (corner.role != "scaled") continue;
        auto cells = scaledCells(loaded, corner, options);
        std::vector<std::string> names;
        for (const auto& cell : cells) names.push_back(cell.name);
        DriverWaveform waveform =
            ShippedLibrary::read(nearestShippedLiberty(loaded.kit, corner), names).driverWaveform();
        passed &= scaleCorner(loaded.plan, corner, cells, waveform, scaling(options), std::cout);
    }
    return passed;
}

void explain(const Loaded& loaded, const Options& options) {
    for (const auto& corner : loaded.plan.corners) {
        if (corner.role == "scaled")
            explainCorner(loaded.plan, corner, scaledCells(loaded, corner, options), scaling(options), std::cout);
    }
}

bool verify(const Loaded& loaded, const Options& options) {
    CharacteriseOptions settings{".", options.build, self(), options.jobs, false, options.pending};
    bool passed = true;
    for (const auto& corner : loaded.plan.corners) {
        if (corner.role != "scaled" || !corner.verify) continue;
        auto start = std::chrono::steady_clock::now();
        bool holds = verifyCorner(loaded.plan, loaded.kit, corner, scaledCells(loaded, corner, options), settings,
                                  scaling(options), std::cout);
        std::cout << corner.name << ": checked in " << since(start) << " s, " << (holds ? "checks pass" : "CHECKS FAIL")
                  << std::endl;
        passed &= holds;
    }
    return passed;
}

bool devices(const Loaded& loaded, const Options& options) {
    DeviceStageOptions settings{".", options.build, self(), options.pending, options.jobs};
    auto start = std::chrono::steady_clock::now();
    bool passed = runDeviceStage(loaded.plan, loaded.kit, settings, std::cout);
    std::cout << "devices: " << (passed ? "checks pass" : "CHECKS FAIL") << ", " << since(start) << " s" << std::endl;
    return passed;
}

void liberty(const Loaded& loaded, const Options& options) {
    auto pending = readPending(options.pending);
    for (const auto& corner : loaded.plan.corners)
        writeCornerLibrary(loaded.kit, corner, loaded.cells, pending, options.build,
                           loaded.plan.driver.empty() ? "" : driverRecordPath(options.build, corner.name), std::cout);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse(argc, argv);
        if (options.command == "worker") {
            if (options.folder.empty() || options.target.empty() == !options.serve)
                throw std::runtime_error("worker needs JOB --folder DIR, or --serve --folder DIR");
            return workerMain(options.target, options.folder, options.serve);
        }
        if (options.command == "pending") {
            auto rows = readPending(options.pending);
            for (const auto& row : rows) std::cout << row.key << "  " << row.reason << std::endl;
            auto gates = accuracyGates(rows);
            for (const PendingRow* row : gates)
                std::cerr << options.pending << ":" << row->line << ": accuracy gate " << row->key
                          << " may not stand on the list" << std::endl;
            std::cout << rows.size() << " rows" << std::endl;
            return gates.empty() ? 0 : 1;
        }
        if (options.command.empty() || options.command == "help" || options.command == "--help") {
            std::cout << usage;
            return options.command.empty() ? 2 : 0;
        }
        if (options.target.empty()) throw std::runtime_error(options.command + " needs a plan");
        Loaded loaded = load(options.target);
        auto start = std::chrono::steady_clock::now();
        int status = 0;
        if (options.command == "run") {
            // A failed device check still lets the corners run, so that no finished result is lost
            if (loaded.plan.devices.present && !devices(loaded, options)) status = 1;
            characterise(loaded, options);
            fit(loaded, options);
            if (!scale(loaded, options)) status = 1;
            explain(loaded, options);
            liberty(loaded, options);

            // Direct runs at a scaled corner only once every library is written
            if (!verify(loaded, options)) status = 1;
        } else if (options.command == "devices") {
            if (!devices(loaded, options)) status = 1;
        } else if (options.command == "fit") {
            fit(loaded, options);
        } else if (options.command == "scale") {
            if (!scale(loaded, options)) status = 1;
        } else if (options.command == "explain") {
            explain(loaded, options);
        } else if (options.command == "verify") {
            if (!verify(loaded, options)) status = 1;
        } else if (options.command == "characterise") {
            characterise(loaded, options);
        } else if (options.command == "liberty") {
            liberty(loaded, options);
        } else if (options.command == "paths") {
            PathsOptions settings{".", options.build, self(), options.pending, options.paths, options.jobs};
            if (!runPaths(loaded.plan, loaded.kit, loaded.cells, settings, std::cout)) status = 1;
        } else {
            throw std::runtime_error("unknown command " + options.command + "\n" + usage);
        }
        std::cout << "spare-corner " << options.command << ": " << (status == 0 ? "done" : "FAILED") << " in "
                  << since(start) << " s" << std::endl;
        return status;
    } catch (const PoolInterrupted& stop) {
        std::cerr << "spare-corner: " << stop.what() << std::endl;
        return 128 + stop.signal();
    } catch (const std::exception& error) {
        std::cerr << "spare-corner: " << error.what() << std::endl;
        return 1;
    }
}

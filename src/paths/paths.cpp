// Timed paths: OpenSTA against ngspice on chains of the cells

#include "paths/paths.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "characterise/bench.h"
#include "characterise/corner.h"
#include "characterise/library.h"
#include "characterise/path.h"
#include "jobs/files.h"
#include "liberty/reader.h"
#include "paths/sta.h"
#include "plan/pending.h"

namespace fs = std::filesystem;

namespace spare {

namespace {

std::string format(const char* pattern, double value) {
    char text[48];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string lineOf(const std::string& path, const toml::node& node) {
    return path + ":" + std::to_string(node.source().begin.line);
}

double positiveNumber(const std::string& path, const toml::node& node, const std::string& what) {
    auto value = node.value<double>();
    if (!value || !std::isfinite(*value) || !(*value > 0))
        throw std::runtime_error(lineOf(path, node) + ": " + what + " must be a positive number");
    return *value;
}

std::string text(const std::string& path, const toml::table& table, const std::string& key) {
    const toml::node* node = table.get(key);
    if (!node) throw std::runtime_error(lineOf(path, table) + ": no " + key);
    auto value = node->value<std::string>();
    if (!value || value->empty()) throw std::runtime_error(lineOf(path, *node) + ": " + key + " must be a name");
    return *value;
}

void onlyKeys(const std::string& path, const toml::table& table, const std::set<std::string>& keys) {
    for (const auto& [key, node] : table)
        if (!keys.count(std::string(key.str())))
            throw std::runtime_error(lineOf(path, node) + ": unknown key " + std::string(key.str()));
}

// The load of each net that net_loads names, checked against the chain's Verilog
std::map<std::string, double> netLoadsOf(const std::string& path, const toml::node& node, const std::string& verilog,
                                         const std::string& cells) {
    const toml::table* values = node.as_table();
    if (!values || values->empty())
        throw std::runtime_error(lineOf(path, node) + ": net_loads must be a table of nets and loads in pF");
    Chain chain = readChain(verilog);
    std::vector<std::string> driven = drivenNets(chain, cells);
    std::string file = fs::path(verilog).filename().string();
    auto holds = [](const std::vector<std::string>& names, const std::string& name) {
        return std::find(names.begin(), names.end(), name) != names.end();
    };

    std::map<std::string, double> loads;
    for (const auto& [key, value] : *values) {
        std::string net(key.str());
        std::string where = lineOf(path, value) + ": net_loads";
        if (!holds(chain.inputs, net) && !holds(chain.outputs, net) && !holds(chain.wires, net))
            throw std::runtime_error(where + " names " + net + ", which " + file + " does not declare");
        if (!holds(driven, net))
            throw std::runtime_error(where + " names " + net + ", which no cell output drives in " + file);
        if (!value.is_number()) throw std::runtime_error(where + " of " + net + " is not a number");
        loads[net] = positiveNumber(path, value, "net_loads of " + net);
    }
    return loads;
}

// The cells a chain instantiates
std::set<std::string> cellsOf(const Chain& chain) {
    std::set<std::string> names;
    for (const auto& entry : chain.instances) names.insert(entry.cell);
    return names;
}

std::string libraryPath(const std::string& build, const Corner& corner) {
    return build + "/lib/" + corner.name + "/spare_corner_" + corner.name + ".lib";
}

// Cell names the written library holds
std::set<std::string> libraryCells(const std::string& path) {
    std::set<std::string> names;
    LibertyGroup library = parseLiberty(path);
    for (const LibertyGroup* cell : library.children("cell")) {
        if (cell->args.size() != 1) throw LibertyError(path + ":" + std::to_string(cell->line) + ": a cell group names one cell");
        names.insert(cell->args.front());
    }
    return names;
}

std::string loadText(double load) { return format("%g", load * 1e3) + " fF"; }

// A chain's own net loads, as net=pF for the check file or as net and fF for the report
std::string netLoadList(const std::map<std::string, double>& loads, bool report) {
    std::string out;
    for (const auto& [net, load] : loads) {
        if (!out.empty()) out += report ? ", " : " ";
        out += report ? net + " " + loadText(load) : net + "=" + format("%.6g", load);
    }
    return out;
}

}  // namespace

PathsConfig readPathsConfig(const std::string& path, const std::string& cells) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path + ":" + std::to_string(error.source().begin.line) + ": " +
                                 std::string(error.description()));
    }
    onlyKeys(path, root, {"input_transition", "loads", "chain"});
    PathsConfig config;
    config.path = path;
    const toml::node* transition = root.get("input_transition");
    if (!transition) throw std::runtime_error(path + ": no input_transition");
    config.transition = positiveNumber(path, *transition, "input_transition");
    const toml::array* loads = root.get_as<toml::array>("loads");
    if (!loads || loads->empty()) throw std::runtime_error(path + ": loads must be a list of loads in pF");
    for (const auto& node : *loads) config.loads.push_back(positiveNumber(path, node, "a load"));

    const toml::array* chains = root.get_as<toml::array>("chain");
    if (!chains || chains->empty()) throw std::runtime_error(path + ": no [[chain]]");
    std::string folder = fs::path(path).parent_path().string();
    for (const auto& node : *chains) {
        const toml::table* table = node.as_table();
        if (!table) throw std::runtime_error(lineOf(path, node) + ": a chain must be a table");
        onlyKeys(path, *table, {"verilog", "top", "input", "output", "case", "net_loads", "loads"});
        PathChain chain;
        chain.verilog = (fs::path(folder) / text(path, *table, "verilog")).string();
        chain.top = text(path, *table, "top");
        chain.input = text(path, *table, "input");
        chain.output = text(path, *table, "output");
        if (const toml::node* held = table->get("case")) {
            const toml::table* values = held->as_table();
            if (!values) throw std::runtime_error(lineOf(path, *held) + ": case must be a table of inputs and 0 or 1");
            for (const auto& [port, value] : *values) {
                auto level = value.value<int64_t>();
                if (!level || (*level != 0 && *level != 1))
                    throw std::runtime_error(lineOf(path, value) + ": case of " + std::string(port.str()) + " must be 0 or 1");
                chain.caseValues[std::string(port.str())] = static_cast<int>(*level);
            }
        }
        if (const toml::node* given = table->get("net_loads"))
            chain.netLoads = netLoadsOf(path, *given, chain.verilog, cells);
        if (const toml::node* own = table->get("loads")) {
            const toml::array* list = own->as_array();
            if (!list || list->empty()) throw std::runtime_error(lineOf(path, *own) + ": loads must be a list of loads in pF");
            for (const auto& load : *list) chain.loads.push_back(positiveNumber(path, load, "a load"));
        }
        for (const auto& other : config.chains)
            if (other.top == chain.top) throw std::runtime_error(lineOf(path, node) + ": chain " + chain.top + " is listed twice");
        config.chains.push_back(chain);
    }
    return config;
}

double pathError(const PathRow& row) {
    if (!std::isfinite(row.sta) || !std::isfinite(row.spice) || !(row.spice > 0))
        throw std::runtime_error(row.corner + " " + row.chain + " at " + loadText(row.load) + ", input " + row.inputEdge +
                                 ": OpenSTA " + format("%g", row.sta) + " ns against ngspice " + format("%g", row.spice) +
                                 " ns gives no error");
    return std::fabs(row.sta - row.spice) / row.spice;
}

PathVerdict judgePaths(const std::vector<PathRow>& rows, const Bound& bound) {
    if (rows.empty()) throw std::runtime_error("no timed path to judge");
    PathVerdict verdict;
    for (size_t i = 0; i < rows.size(); ++i) {
        double error = pathError(rows[i]);
        if (error > bound.relative && !rows[i].listed) verdict.holds = false;
        if (i == 0 || error > verdict.worstError) {
            verdict.worst = i;
            verdict.worstError = error;
        }
    }
    return verdict;
}

void checkUntimedRows(const std::vector<PendingRow>& pending, const std::string& pendingPath,
                      const std::vector<std::pair<std::string, std::string>>& timed,
                      const std::vector<std::pair<std::string, std::string>>& untimed) {
    auto where = [&](const PendingRow& row) { return pendingPath + ":" + std::to_string(row.line) + ": row " + row.key; };
    auto find = [&](const std::string& key) -> const PendingRow* {
        for (const auto& row : pending)
            if (row.key == key) return &row;
        return nullptr;
    };
    for (const auto& [chain, corner] : untimed) {
        if (!find("paths:" + chain + "/" + corner) && !find("paths:" + chain))
            throw std::runtime_error(corner + ": " + chain + " cannot be timed, because its library leaves out a cell, and " +
                                     pendingPath + " lists no paths:" + chain + " or paths:" + chain + "/" + corner + " row");
    }
    for (const auto& [chain, corner] : timed) {
        if (const PendingRow* row = find("paths:" + chain + "/" + corner))
            throw std::runtime_error(where(*row) + " stands, but " + chain + " is timed at " + corner);
        if (const PendingRow* row = find("paths:" + chain))
            throw std::runtime_error(where(*row) + " stands, but " + chain + " is timed at " + corner);
    }
}

bool runPaths(const Plan& plan, const Kit& kit, const std::vector<CellDescription>& cells, const PathsOptions& options,
              std::ostream& progress) {
    PathsConfig config = readPathsConfig(options.config, options.root + "/cells");
    Bound bound = readAccuracy(options.root + "/spec/accuracy.toml").timedPaths;
    auto pending = readPending(options.pending);
    std::string build = fs::absolute(options.build).string();
    std::string root = fs::absolute(options.root).string();
    std::vector<Chain> chains;
    for (const auto& entry : config.chains) {
        chains.push_back(readChain(entry.verilog));
        if (chains.back().top != entry.top)
            throw std::runtime_error(entry.verilog + ": module " + chains.back().top + ", not " + entry.top);
    }

    // OpenSTA and its SDF at every corner and load, and the ngspice jobs of the same
    std::vector<std::string> notes;
    std::vector<nlohmann::json> specs;
    std::vector<PathRow> rows;
    std::vector<size_t> rowOfSpec;
    std::vector<std::pair<std::string, std::string>> timed, untimed;  // chain, corner
    int sdfFiles = 0;
    for (const auto& corner : plan.corners) {
        std::string library = libraryPath(build, corner);
        const PendingRow* cornerRow = cornerLeftOut(pending, corner.name);
        if (cornerRow) {
            std::string record = plan.driver.empty() ? "" : driverRecordPath(build, corner.name);
            library = writeCornerLibrary(kit, corner, cells, pending, build, record, progress,
                                         build + "/paths/" + corner.name);
            if (library.empty()) {
                notes.push_back(corner.name + ": no chain is timed, because the corner and every cell are left out");
                progress << "paths: " << notes.back() << std::endl;
                continue;
            }
            notes.push_back(corner.name + ": the corner's library is left out (signoff/pending), so its chains were timed "
                            "on a staged library that is not published");
            progress << "paths: " << notes.back() << std::endl;
        }
        if (!cornerRow && !fs::exists(library)) {
            // Only a corner whose every cell is left out has no library
            for (const auto& cell : cells)
                if (!leftOut(pending, cell.name, corner.name))
                    throw std::runtime_error(library + " is missing, and " + cell.name + " is not left out of " + corner.name +
                                             ": run spare-corner liberty first");
            notes.push_back(corner.name + ": no chain is timed, because every cell is left out and no library is written");
            progress << "paths: " << notes.back() << std::endl;
            continue;
        }
        std::set<std::string> held = libraryCells(library);
        ShippedLibrary shipped = ShippedLibrary::read(nearestShippedLiberty(kit, corner), {});

        // The chain's input edge: the corner's driver record, as the library carries it, or the header's ramp
        std::string stimulusKey = plan.driver.empty() ? "waveform" : "drivers";
        nlohmann::json stimulusValue = plan.driver.empty() ? nlohmann::json(shipped.driverWaveform())
                                                           : nlohmann::json(driverRecordPath(build, corner.name));
        for (size_t c = 0; c < chains.size(); ++c) {
            const PathChain& entry = config.chains[c];
            std::string missing;
            for (const auto& name : cellsOf(chains[c])) {
                if (held.count(name)) continue;
                const PendingRow* row = leftOut(pending, name, corner.name);
                if (!row) throw std::runtime_error(library + " lacks " + name + ", and the pending list does not leave it out");
                missing += std::string(missing.empty() ? "" : ", ") + name;
            }
            if (!missing.empty()) {
                untimed.push_back({entry.top, corner.name});
                notes.push_back(corner.name + ": " + entry.top + " is not timed, because its library leaves out " + missing +
                                " (signoff/pending)");
                progress << "paths: " << notes.back() << std::endl;
                continue;
            }
            timed.push_back({entry.top, corner.name});
            for (double load : entry.loads.empty() ? config.loads : entry.loads) {
                std::string tag = entry.top + "_" + format("%g", load * 1e3) + "fF";
                StaRequest request;
                request.liberty = library;
                request.verilog = entry.verilog;
                request.top = entry.top;
                request.input = entry.input;
                request.output = entry.output;
                request.caseValues = entry.caseValues;
                request.transition = config.transition;
                request.load = load;
                request.netLoads = entry.netLoads;
                request.sdf = build + "/paths/" + corner.name + "/" + tag + ".sdf";
                fs::create_directories(fs::path(request.sdf).parent_path());
                StaPath timed = runStaPath(request, root);
                readBackSdf(request, root);
                ++sdfFiles;
                progress << "paths: " << corner.name << " " << tag << ": OpenSTA timed, SDF written and read back"
                         << std::endl;

                std::string name = corner.name + " " + entry.top + " at " + loadText(load);
                std::string stem = build + "/jobs/" + corner.name + "/paths/" + safe(tag);
                nlohmann::json spec = {{"kind", "path"},
                                       {"name", name},
                                       {"session", corner.process + " path " + entry.top},
                                       {"kit", plan.kit},
                                       {"library", plan.library},
                                       {"corner", corner.name},
                                       {"cache", build + "/cache"},
                                       {"deck", root + "/decks/path.sp"},
                                       {"cells", root + "/cells"},
                                       {"verilog", fs::absolute(entry.verilog).string()},
                                       {"input", entry.input},
                                       {"output_port", entry.output},
                                       {"case", entry.caseValues},
                                       {"transition", config.transition},
                                       {"load", load},
                                       {"net_loads", entry.netLoads},
                                       {"thresholds", shipped.thresholds()},
                                       {stimulusKey, stimulusValue},
                                       {"gmin", BenchSettings{}.gmin},
                                       {"window", 10.0},
                                       {"doublings", 6},
                                       {"output", stem + ".json"},
                                       {"job_file", stem + ".job.json"}};
                specs.push_back(spec);
                for (const auto& arrival : timed.arrivals) {
                    PathRow row;
                    row.corner = corner.name;
                    row.chain = entry.top;
                    row.load = load;
                    row.inputEdge = arrival.inputRising ? "rise" : "fall";
                    row.outputEdge = arrival.outputRising ? "rise" : "fall";
                    row.sta = arrival.arrival;
                    row.spice = std::nan("");
                    row.listed = cornerRow != nullptr;
                    rows.push_back(row);
                    rowOfSpec.push_back(specs.size() - 1);
                }
            }
        }
    }
    if (rows.empty()) throw std::runtime_error("paths: no chain can be timed at any corner of " + plan.path);

    checkUntimedRows(pending, options.pending, timed, untimed);

    // The same chains in ngspice, each arrival against OpenSTA's of the same edges
    auto outputs = runJobFiles(specs, options.program, options.jobs, build + "/runs", "paths", progress);
    for (size_t r = 0; r < rows.size(); ++r) {
        PathRow& row = rows[r];
        bool found = false;
        for (const auto& edge : outputs[rowOfSpec[r]].at("edges")) {
            if (edge.at("input_edge") != row.inputEdge) continue;
            if (edge.at("output_edge") != row.outputEdge)
                throw std::runtime_error(row.corner + " " + row.chain + ": input " + row.inputEdge + " gives an output " +
                                         edge.at("output_edge").get<std::string>() + " in ngspice and " + row.outputEdge +
                                         " in OpenSTA");
            row.spice = edge.at("arrival").get<double>();
            found = true;
        }
        if (!found) throw std::runtime_error(row.corner + " " + row.chain + ": ngspice gave no arrival of input " + row.inputEdge);
    }

    // The check file, the verdict and the report, named after the paths file
    PathVerdict verdict = judgePaths(rows, bound);
    std::string stem = fs::path(config.path).stem().string();
    std::string configText = fs::relative(fs::absolute(config.path), root).string();
    std::string command = "spare-corner paths " + plan.path + " --paths " + configText;
    std::map<std::string, std::map<std::string, double>> netLoads;
    for (const auto& entry : config.chains)
        if (!entry.netLoads.empty()) netLoads[entry.top] = entry.netLoads;
    std::ostringstream csv;
    csv << "# " << command << ": OpenSTA arrival against ngspice on the chains of " << configText << "\n";
    csv << "corner,chain,load_pf,input_edge,output_edge,sta_ns,ngspice_ns,error_pct,net_loads_pf\n";
    for (const auto& row : rows) {
        auto own = netLoads.find(row.chain);
        csv << row.corner << "," << row.chain << "," << format("%.6g", row.load) << "," << row.inputEdge << ","
            << row.outputEdge << "," << format("%.6g", row.sta) << "," << format("%.6g", row.spice) << ","
            << format("%.3f", 100 * pathError(row)) << ","
            << (own == netLoads.end() ? "" : netLoadList(own->second, false)) << "\n";
    }
    writeText(build + "/paths/" + stem + ".csv", csv.str());

    std::ostringstream out;
    out << "# Timed paths against ngspice\n\n";
    out << "This file is generated by `" << command << "` (src/paths/paths.cpp); regenerate it with that command and "
        << "copy build/reports/" << stem << ".md here.\n\n";
    out << "Each chain of " << configText << " was timed in OpenSTA (sta/path.tcl) with the "
        << "corner's written library, and run in ngspice from the kit's transistor netlists at the same corner, with an "
        << "input transition of " << format("%g", config.transition) << " ns, the same load on every net a cell drives"
        << (netLoads.empty() ? "" : " except the nets listed below with loads of their own") << ", "
        << "and the same inputs held. The arrival is taken from the input's to the output's threshold crossing. The bound "
        << "is " << format("%g", 100 * bound.relative) << "% of the ngspice arrival. OpenSTA wrote SDF of each chain, "
        << "corner and load, " << sdfFiles << " files in all, and read each back with no error or warning.\n\n";
    out << "| corner | chain | load | input | output | OpenSTA (ns) | ngspice (ns) | error | verdict |\n";
    out << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : rows) {
        double error = pathError(row);
        out << "| " << row.corner << " | " << row.chain << " | " << loadText(row.load) << " | " << row.inputEdge << " | "
            << row.outputEdge << " | " << format("%.4f", row.sta) << " | " << format("%.4f", row.spice) << " | "
            << format("%.2f%%", 100 * error) << " | "
            << (error <= bound.relative ? "holds" : row.listed ? "misses, corner left out" : "misses") << " |\n";
    }
    if (!netLoads.empty()) {
        out << "\nThese chains carry loads of their own on the nets named, in place of the row's load, which every "
            << "other net they drive takes:\n\n";
        for (const auto& [chain, loads] : netLoads) out << "- " << chain << ": " << netLoadList(loads, true) << "\n";
    }
    out << "\n| corner | worst path | error |\n|---|---|---|\n";
    for (const auto& corner : plan.corners) {
        std::vector<PathRow> ofCorner;
        for (const auto& row : rows)
            if (row.corner == corner.name) ofCorner.push_back(row);
        if (ofCorner.empty()) continue;
        PathVerdict local = judgePaths(ofCorner, bound);
        const PathRow& row = ofCorner[local.worst];
        out << "| " << corner.name << (row.listed ? " (left out)" : "") << " | " << row.chain << " at "
            << loadText(row.load) << ", input " << row.inputEdge << " | " << format("%.2f%%", 100 * local.worstError)
            << " |\n";
    }
    const PathRow& worst = rows[verdict.worst];
    if (!notes.empty()) {
        out << "\nNot timed:\n\n";
        for (const auto& note : notes) out << "- " << note << "\n";
    }
    std::string report = build + "/reports/" + stem + ".md";
    writeText(report, out.str());
    progress << "paths: " << rows.size() << " arrivals, worst " << format("%.2f%%", 100 * verdict.worstError) << " ("
             << worst.corner << " " << worst.chain << " at " << loadText(worst.load) << ", input " << worst.inputEdge
             << "), " << (verdict.holds ? "every path holds" : "A PATH MISSES") << "; report " << report << std::endl;
    return verdict.holds;
}

}  // namespace spare

// Process kit discovery
#include "spice/kit.h"

#include <algorithm>
#include <cmath>
#include <cctype>
#include <charconv>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

namespace fs = std::filesystem;

namespace spare {

namespace {

const char* const defaultRoot = "/opt/pdk";
const char* const modelsPath = "libs.tech/combined/sky130.lib.spice";
const char* const nodeInfoPath = ".config/nodeinfo.json";

std::string netlistPath(const std::string& library) {
    return "libs.ref/" + library + "/spice/" + library + ".spice";
}

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> result;
    std::string word;
    while (in >> word) result.push_back(word);
    return result;
}

std::string joined(const std::vector<std::string>& items) {
    if (items.empty()) return "none";
    std::string result;
    for (const auto& item : items) result += (result.empty() ? "" : ", ") + item;
    return result;
}

std::ifstream openText(const std::string& path, const std::string& what) {
    std::ifstream in(path);
    if (!in) throw KitError("cannot open " + what + " " + path);
    return in;
}

void requireFile(const std::string& path, const std::string& kit, const std::string& what) {
    if (!fs::is_regular_file(path))
        throw KitError("kit '" + kit + "' has no " + what + ": " + path + " is missing");
}

// Drop an ngspice inline comment, which starts with $ or ; after white space
std::string withoutInlineComment(const std::string& line) {
    for (std::size_t i = 1; i < line.size(); ++i)
        if ((line[i] == '$' || line[i] == ';') && std::isspace(static_cast<unsigned char>(line[i - 1])))
            return line.substr(0, i);
    return line;
}

// Top-level section names of a model library file
std::vector<std::string> modelSections(const std::string& path) {
    auto in = openText(path, "model library");
    std::set<std::string> sections;
    std::string open;
    int openedAt = 0;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto tokens = words(withoutInlineComment(line));
        if (tokens.empty() || tokens[0][0] == '*') continue;
        std::string directive = lower(tokens[0]);
        std::string where = path + ":" + std::to_string(number) + ": ";

        // Open a section, or pass a reference to another file's section
        if (directive == ".lib") {
            if (tokens.size() == 3) continue;
            if (tokens.size() != 2) throw KitError(where + "unreadable .lib line '" + line + "'");
            if (!open.empty())
                throw KitError(where + "section " + tokens[1] + " opens inside section " + open +
                               " (opened on line " + std::to_string(openedAt) + ")");
            open = lower(tokens[1]);
            openedAt = number;
            if (!sections.insert(open).second)
                throw KitError(where + "section " + open + " is defined twice");
            continue;
        }

        // Close the open section
        if (directive == ".endl") {
            if (open.empty()) throw KitError(where + ".endl outside any section");
            if (tokens.size() > 2 || (tokens.size() == 2 && lower(tokens[1]) != open))
                throw KitError(where + "'" + line + "' does not close section " + open);
            open.clear();
        }
    }
    if (in.bad()) throw KitError(path + ": read failed");
    if (!open.empty())
        throw KitError(path + ":" + std::to_string(openedAt) + ": section " + open + " is never closed");
    if (sections.empty()) throw KitError(path + ": no .lib sections found");
    return {sections.begin(), sections.end()};
}

std::string commitOf(const nlohmann::json& info, const std::string& group, const std::string& item,
                     const std::string& path) {
    std::string commit;
    auto groupField = info.find(group);
    if (groupField != info.end() && groupField->is_object()) {
        auto itemField = groupField->find(item);
        if (itemField != groupField->end() && itemField->is_string()) commit = itemField->get<std::string>();
    }
    if (commit.empty()) throw KitError(path + ": no commit for " + group + "." + item);
    bool hex = commit.size() >= 7 && commit.size() <= 40 &&
               std::all_of(commit.begin(), commit.end(), [](char c) { return std::isxdigit(static_cast<unsigned char>(c)); });
    if (!hex)
        throw KitError(path + ": " + group + "." + item + " is '" + commit + "', not a commit hash");
    return commit;
}

std::string versionOf(const std::string& kit, const std::string& library, const std::string& path) {
    auto in = openText(path, "node information");
    nlohmann::json info;
    try {
        info = nlohmann::json::parse(in);
    } catch (const nlohmann::json::exception& failure) {
        throw KitError(path + ": garbled node information: " + failure.what());
    }
    if (!info.is_object()) throw KitError(path + ": node information is not a JSON object");
    return kit + " " + library + " " + commitOf(info, "stdcells", library, path) + " sky130_fd_pr " +
           commitOf(info, "primitive", "sky130_fd_pr", path);
}

bool parseNumber(const std::string& text, double& value) {
    auto result = std::from_chars(text.data(), text.data() + text.size(), value);
    return result.ec == std::errc() && result.ptr == text.data() + text.size();
}

}  // namespace

std::string Kit::pdkRoot() {
    const char* root = std::getenv("PDK_ROOT");
    std::string result = (root && *root) ? root : defaultRoot;
    while (result.size() > 1 && result.back() == '/') result.pop_back();
    return result;
}

std::vector<std::string> Kit::installed(const std::string& library) {
    const std::string root = pdkRoot();
    if (!fs::is_directory(root))
        throw KitError("kit root " + root + " is not a folder (set PDK_ROOT to the kit root)");

    std::vector<std::string> kits;
    for (const auto& entry : fs::directory_iterator(root)) {
        if (!entry.is_directory()) continue;
        const fs::path folder = entry.path();
        if (fs::is_regular_file(folder / netlistPath(library)) && fs::is_regular_file(folder / modelsPath))
            kits.push_back(folder.filename().string());
    }
    std::sort(kits.begin(), kits.end());
    return kits;
}

Kit Kit::open(const std::string& name, const std::string& library) {
    const std::string root = pdkRoot();
    auto kits = installed(library);
    if (std::find(kits.begin(), kits.end(), name) == kits.end())
        throw KitError("kit '" + name + "' is not installed under " + root + "; installed: " + joined(kits));

    Kit kit;
    kit.name = name;
    kit.library = library;
    kit.root = root + "/" + name;
    kit.models = kit.root + "/" + modelsPath;
    kit.netlist = kit.root + "/" + netlistPath(library);
    kit.lef = kit.root + "/libs.ref/" + library + "/lef/" + library + ".lef";
    kit.liberty = kit.root + "/libs.ref/" + library + "/lib";
    const std::string nodeInfo = kit.root + "/" + nodeInfoPath;

    // Check every file the run needs
    requireFile(kit.models, name, "model library");
    requireFile(kit.netlist, name, "cell netlist");
    requireFile(kit.lef, name, "LEF");
    if (!fs::is_directory(kit.liberty))
        throw KitError("kit '" + name + "' has no Liberty folder: " + kit.liberty + " is missing");
    requireFile(nodeInfo, name, "node information");

    kit.version = versionOf(name, library, nodeInfo);
    kit.processes = modelSections(kit.models);
    return kit;
}

void Kit::requireProcess(const std::string& process) const {
    if (std::find(processes.begin(), processes.end(), lower(process)) == processes.end())
        throw KitError("process '" + process + "' is not in " + models + "; sections: " + joined(processes));
}

std::string Kit::shippedLiberty(const std::string& corner) const {
    if (corner.empty() || corner.find('/') != std::string::npos)
        throw KitError("corner '" + corner + "' is not a corner name");
    std::string path = liberty + "/" + library + "__" + corner + ".lib";
    if (!fs::is_regular_file(path))
        throw KitError("kit '" + name + "' ships no Liberty for corner " + corner + ": " + path + " is missing");
    return path;
}

std::vector<std::string> Kit::shippedCorners() const {
    if (!fs::is_directory(liberty)) throw KitError("Liberty folder " + liberty + " is missing");
    const std::string prefix = library + "__";
    const std::string suffix = ".lib";
    const std::string noise = "_ccsnoise";

    std::vector<std::string> corners;
    for (const auto& entry : fs::directory_iterator(liberty)) {
        std::string file = entry.path().filename().string();
        if (file.size() <= prefix.size() + suffix.size() || file.compare(0, prefix.size(), prefix) != 0 ||
            file.compare(file.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        std::string corner = file.substr(prefix.size(), file.size() - prefix.size() - suffix.size());
        if (corner.size() >= noise.size() && corner.compare(corner.size() - noise.size(), noise.size(), noise) == 0)
            continue;
        corners.push_back(corner);
    }
    std::sort(corners.begin(), corners.end());
    return corners;
}

double Kit::area(const std::string& cell) const {
    auto in = openText(lef, "LEF");
    bool inside = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!inside && line.find("MACRO") == std::string::npos) continue;
        auto tokens = words(line);
        if (tokens.size() < 2) continue;
        if (!inside) {
            inside = tokens[0] == "MACRO" && tokens[1] == cell;
            continue;
        }
        if (tokens[0] == "END" && tokens[1] == cell) break;

        // Read SIZE W BY H ;
        if (tokens[0] == "SIZE") {
            double width = 0, height = 0;
            if (tokens.size() != 5 || tokens[2] != "BY" || tokens[4] != ";" || !parseNumber(tokens[1], width) ||
                !parseNumber(tokens[3], height) || width <= 0 || height <= 0)
                throw KitError(lef + ":" + std::to_string(number) + ": unreadable SIZE of " + cell + ": '" + line + "'");
            // Round to the LEF grid squared, so that 5.98 by 2.72 reads 16.2656
            return std::round(width * height * 1e6) / 1e6;
        }
    }
    if (in.bad()) throw KitError(lef + ": read failed");
    if (inside) throw KitError("macro " + cell + " in " + lef + " has no SIZE");
    throw KitError("cell " + cell + " is not a MACRO in " + lef);
}

std::vector<std::string> Kit::ports(const std::string& cell) const {
    auto in = openText(netlist, "cell netlist");
    std::vector<std::string> result;
    bool inside = false;
    std::string line;
    int number = 0;
    int header = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!inside && line.find(cell) == std::string::npos) continue;
        auto tokens = words(withoutInlineComment(line));

        // Collect continuation lines of the header, passing comments between them
        if (inside) {
            if (!tokens.empty() && tokens[0][0] == '*') continue;
            if (tokens.empty() || tokens[0][0] != '+') break;
            tokens[0].erase(0, 1);
            if (tokens[0].empty()) tokens.erase(tokens.begin());
        } else {
            if (tokens.size() < 2 || lower(tokens[0]) != ".subckt" || tokens[1] != cell) continue;
            inside = true;
            header = number;
            tokens.erase(tokens.begin(), tokens.begin() + 2);
        }

        // Stop at parameters
        bool parameters = false;
        for (const auto& token : tokens) {
            if (token.find('=') != std::string::npos || lower(token) == "params:") {
                parameters = true;
                break;
            }
            result.push_back(token);
        }
        if (parameters) break;
    }
    if (in.bad()) throw KitError(netlist + ": read failed");
    if (!inside) throw KitError("cell " + cell + " has no .subckt in " + netlist);
    if (result.empty())
        throw KitError(netlist + ":" + std::to_string(header) + ": .subckt " + cell + " has no ports");
    return result;
}

double spiceNumber(const std::string& text) {
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}};
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw KitError("'" + text + "' is not a number");
    }
    std::string suffix = lower(text.substr(used));
    if (suffix.empty()) return value;
    for (const auto& [name, scale] : scales) {
        if (suffix.rfind(name, 0) == 0) return value * scale;
    }
    throw KitError("'" + text + "' has an unknown scale suffix");
}

std::vector<KitDevice> Kit::devices(const std::string& cell) const {
    auto in = openText(netlist, "cell netlist");
    std::vector<KitDevice> result;
    std::vector<std::vector<std::string>> statements;
    std::vector<int> numbers;
    bool inside = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto tokens = words(withoutInlineComment(line));
        if (!inside) {
            if (tokens.size() >= 2 && lower(tokens[0]) == ".subckt" && tokens[1] == cell) inside = true;
            continue;
        }
        if (tokens.empty() || tokens[0][0] == '*') continue;
        if (lower(tokens[0]) == ".ends") break;

        // Join continuation lines to their statement
        if (tokens[0][0] == '+') {
            if (statements.empty()) continue;
            tokens[0].erase(0, 1);
            if (tokens[0].empty()) tokens.erase(tokens.begin());
            statements.back().insert(statements.back().end(), tokens.begin(), tokens.end());
            continue;
        }
        statements.push_back(tokens);
        numbers.push_back(number);
    }
    if (in.bad()) throw KitError(netlist + ": read failed");
    if (!inside) throw KitError("cell " + cell + " has no .subckt in " + netlist);

    // Take each X line whose model is a kit device: name, four nodes, model, parameters
    for (size_t i = 0; i < statements.size(); ++i) {
        const auto& tokens = statements[i];
        if (lower(tokens[0].substr(0, 1)) != "x" || tokens.size() < 6) continue;
        if (tokens[5].rfind("sky130_fd_pr__", 0) != 0) continue;
        KitDevice device;
        device.flavour = tokens[5];
        for (size_t k = 6; k < tokens.size(); ++k) {
            size_t equals = tokens[k].find('=');
            if (equals == std::string::npos) continue;
            std::string key = lower(tokens[k].substr(0, equals));
            try {
                if (key == "w") device.width = spiceNumber(tokens[k].substr(equals + 1));
                if (key == "l") device.length = spiceNumber(tokens[k].substr(equals + 1));
            } catch (const KitError& error) {
                throw KitError(netlist + ":" + std::to_string(numbers[i]) + ": " + error.what());
            }
        }
        if (!(device.width > 0) || !(device.length > 0))
            throw KitError(netlist + ":" + std::to_string(numbers[i]) + ": " + tokens[0] + " has no w and l");
        result.push_back(device);
    }
    if (result.empty()) throw KitError("cell " + cell + " has no kit device in " + netlist);
    return result;
}

}  // namespace spare

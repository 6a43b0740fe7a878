// Test support
#pragma once

#include <sys/wait.h>
#include <unistd.h>

#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

// A folder under the system's temporary folder, removed with the object
struct TempFolder {
    std::filesystem::path path;

    explicit TempFolder(const std::string& prefix, bool create = false) {
        static int count = 0;
        path = std::filesystem::temp_directory_path() /
               (prefix + "-" + std::to_string(::getpid()) + "-" + std::to_string(count++));
        std::filesystem::remove_all(path);
        if (create) std::filesystem::create_directories(path);
    }
    ~TempFolder() { std::filesystem::remove_all(path); }
    TempFolder(const TempFolder&) = delete;
    TempFolder& operator=(const TempFolder&) = delete;
};

// A new folder under the system's temporary folder, named from prefix; the caller removes it
inline std::string temporaryFolder(const std::string& prefix) {
    std::string pattern = (std::filesystem::temp_directory_path() / (prefix + "-XXXXXX")).string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("mkdtemp failed");
    return pattern;
}

// A whole text file, or nothing when it cannot be read
inline std::string readAll(const std::string& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// A deck run alone in ngspice -b from its own folder; throws naming the deck, with ngspice's error lines,
// when ngspice rejects it
inline std::string runNgspiceBatch(const std::string& path) {
    std::filesystem::path deck(path);
    std::string command = "cd '" + deck.parent_path().string() + "' && OMP_NUM_THREADS=1 ngspice -b '" +
                          deck.filename().string() + "' 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error(path + ": cannot start ngspice");
    std::string output;
    char buffer[4096];
    while (size_t count = fread(buffer, 1, sizeof buffer, pipe)) output.append(buffer, count);
    int status = pclose(pipe);
    if (status != 0) {
        std::string errors;
        std::istringstream lines(output);
        for (std::string line; std::getline(lines, line);) {
            if (line.find("rror") != std::string::npos) errors += line + "\n";
        }
        std::string exit = WIFEXITED(status) ? "exit " + std::to_string(WEXITSTATUS(status)) : "killed";
        throw std::runtime_error(path + ": ngspice rejected the deck (" + exit + ")\n" + errors);
    }
    return output;
}

// Write one process section of a model library to FOLDER/PROCESS.models.spice, its includes made absolute,
// for a plain deck to include in place of a .lib line. A .lib line makes ngspice read every file of the
// library once for each of its sections (19 in sky130A, about 5 s a deck), while the section's own lines
// load the same models in a fraction of a second.
inline std::string modelSection(const std::string& library, const std::string& process, const std::string& folder) {
    std::ifstream in(library);
    if (!in) throw std::runtime_error(library + ": cannot read the model library");
    auto lower = [](std::string text) {
        for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        return text;
    };
    std::filesystem::path base = std::filesystem::path(library).parent_path();

    // Copy the section's lines, includes made absolute
    std::string text, sections;
    int number = 0, opened = 0;
    bool closed = false;
    for (std::string line; std::getline(in, line);) {
        ++number;
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        std::string where = library + ":" + std::to_string(number) + ": ";
        if (!opened) {
            if (lower(first) != ".lib" || second.empty() || !(words >> std::ws).eof()) continue;
            sections += (sections.empty() ? "" : ", ") + second;
            if (second != process) continue;
            opened = number;
            text = "* " + library + ", section " + process + "\n";
            continue;
        }
        if (lower(first) == ".endl") {
            if (!second.empty() && second != process)
                throw std::runtime_error(where + ".endl " + second + " closes section " + process);
            closed = true;
            break;
        }
        if (first.empty() || first[0] == '*' || lower(first) == ".param" || first[0] == '+') {
            text += line + "\n";
        } else if (lower(first) == ".include" || lower(first) == ".inc") {
            std::string path = line.substr(line.find(first) + first.size());
            path.erase(0, path.find_first_not_of(" \t"));
            path.erase(path.find_last_not_of(" \t\r") + 1);
            if (path.size() >= 2 && path.front() == '"' && path.back() == '"') path = path.substr(1, path.size() - 2);
            if (path.empty() || path.find_first_of(" \t\"") != std::string::npos)
                throw std::runtime_error(where + "cannot read the include path in '" + line + "'");
            std::filesystem::path file(path);
            if (file.is_relative()) file = base / file;
            if (!std::filesystem::is_regular_file(file))
                throw std::runtime_error(where + "the included file " + file.string() + " is missing");
            text += ".include \"" + file.lexically_normal().string() + "\"\n";
        } else {
            throw std::runtime_error(where + "section " + process + " holds '" + line +
                                     "', which a plain deck cannot take from it");
        }
    }
    if (!opened)
        throw std::runtime_error(library + ": no section " + process + " (sections: " +
                                 (sections.empty() ? std::string("none") : sections) + ")");
    if (!closed)
        throw std::runtime_error(library + ":" + std::to_string(opened) + ": section " + process + " has no .endl");

    // Write it beside the decks that include it
    std::string path = (std::filesystem::path(folder) / (process + ".models.spice")).string();
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error(path + ": cannot write the model section");
    return path;
}

// A plain deck's fields with the process section's own file in place of the library and process
inline void includeSection(std::map<std::string, std::string>& fields, const std::string& folder) {
    fields["section"] = modelSection(fields.at("models"), fields.at("process"), folder);
    fields.erase("models");
    fields.erase("process");
}

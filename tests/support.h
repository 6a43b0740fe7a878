// Test support
#pragma once

#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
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

// Test support
#pragma once

#include <unistd.h>

#include <filesystem>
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

// Run cache
#include "spice/cache.h"

#include <atomic>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <system_error>

#include <openssl/evp.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace spare {

namespace {

// Write one labelled section whose length fences it from the next
void section(std::ostringstream& out, const std::string& label, const std::string& body) {
    out << label << ' ' << body.size() << '\n' << body << '\n';
}

bool validKey(const std::string& key) {
    if (key.empty()) return false;
    for (char c : key) {
        bool ok = (c >= '0' && c <= '9') || (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') ||
                  c == '_' || c == '-';
        if (!ok) return false;
    }
    return true;
}

void requireKey(const std::string& key) {
    if (!validKey(key))
        throw CacheError("cache key '" + key + "' is not a plain name (letters, digits, _ and -)");
}

std::string temporaryPath(const std::string& path) {
    static std::atomic<unsigned long> counter{0};
    return path + ".tmp." + std::to_string(::getpid()) + "." + std::to_string(counter++);
}

void removeQuietly(const std::string& path) {
    std::error_code ignored;
    fs::remove(path, ignored);
}

}  // namespace

std::string sha256Hex(const std::string& text) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (EVP_Digest(text.data(), text.size(), digest, &length, EVP_sha256(), nullptr) != 1)
        throw CacheError("SHA-256 digest failed in OpenSSL");

    static const char hex[] = "0123456789abcdef";
    std::string result;
    result.reserve(2 * length);
    for (unsigned int i = 0; i < length; ++i) {
        result += hex[digest[i] >> 4];
        result += hex[digest[i] & 0x0f];
    }
    return result;
}

std::string RunState::text() const {
    std::ostringstream out;
    section(out, "deck", deck);
    section(out, "process", process);
    out << "commands " << commands.size() << '\n';
    for (const auto& line : commands) section(out, "command", line);
    section(out, "analysis", analysis);
    section(out, "ngspice", ngspice);
    section(out, "kit", kit);
    return out.str();
}

std::string RunState::key() const { return sha256Hex(text()); }

nlohmann::json RunState::json() const {
    return {{"deck", deck},     {"process", process}, {"commands", commands},
            {"analysis", analysis}, {"ngspice", ngspice}, {"kit", kit}};
}

Cache::Cache(std::string folder) : folder_(std::move(folder)) {
    if (folder_.empty()) throw CacheError("cache folder name is empty");
}

std::string Cache::pathOf(const std::string& key) const {
    requireKey(key);
    return (fs::path(folder_) / (key + ".json")).string();
}

std::optional<nlohmann::json> Cache::lookup(const std::string& key) const {
    const std::string path = pathOf(key);

    // Treat an absent entry as a miss
    std::error_code error;
    auto status = fs::status(path, error);
    if (status.type() == fs::file_type::not_found) return std::nullopt;
    if (error) throw CacheError(path + ": cannot read cache entry: " + error.message());
    if (status.type() != fs::file_type::regular)
        throw CacheError(path + ": cache entry is not a regular file");

    std::ifstream in(path, std::ios::binary);
    if (!in) throw CacheError(path + ": cannot open cache entry");

    // Parse and check the entry
    nlohmann::json entry;
    try {
        entry = nlohmann::json::parse(in);
    } catch (const nlohmann::json::exception& failure) {
        throw CacheError(path + ": garbled cache entry: " + failure.what());
    }
    if (!entry.is_object()) throw CacheError(path + ": cache entry is not a JSON object");
    auto keyField = entry.find("key");
    if (keyField == entry.end() || !keyField->is_string())
        throw CacheError(path + ": cache entry has no key field");
    if (keyField->get<std::string>() != key)
        throw CacheError(path + ": cache entry holds key " + keyField->get<std::string>() +
                         ", not the key of its file name");
    auto figures = entry.find("figures");
    if (figures == entry.end()) throw CacheError(path + ": cache entry has no figures field");
    return *figures;
}

void Cache::store(const std::string& key, const nlohmann::json& figures, const nlohmann::json& state) const {
    storeWith(key, [&](std::ostream& out) { out << figures.dump(1); }, state);
}

void Cache::storeWith(const std::string& key, const std::function<void(std::ostream&)>& writer,
                      const nlohmann::json& state) const {
    const std::string path = pathOf(key);

    std::error_code error;
    fs::create_directories(folder_, error);
    if (error) throw CacheError(folder_ + ": cannot create cache folder: " + error.message());

    // Write the entry under a temporary name
    const std::string temporary = temporaryPath(path);
    try {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) throw CacheError(temporary + ": cannot create temporary cache file");
        nlohmann::json keyText = key;
        out << "{\"key\": " << keyText.dump() << ", ";
        if (!state.is_null()) out << "\"state\": " << state.dump() << ", ";
        out << "\"figures\": ";
        writer(out);
        out << "}\n";
        out.flush();
        out.close();
        if (out.fail()) throw CacheError(temporary + ": write to temporary cache file failed");

        // Read the body back so that a writer emitting broken JSON cannot leave a garbled entry
        std::ifstream check(temporary, std::ios::binary);
        if (!nlohmann::json::accept(check))
            throw CacheError(temporary + ": cache writer produced invalid JSON");
    } catch (...) {
        removeQuietly(temporary);
        throw;
    }

    // Publish it
    fs::rename(temporary, path, error);
    if (error) {
        removeQuietly(temporary);
        throw CacheError(path + ": cannot rename " + temporary + ": " + error.message());
    }
}

namespace {

// Empty when every number inside is finite, else the first bad place
std::string firstNonFinite(const nlohmann::json& value, const std::string& where) {
    if (value.is_number()) return std::isfinite(value.get<double>()) ? "" : where;
    if (value.is_array()) {
        for (size_t i = 0; i < value.size(); ++i) {
            std::string bad = firstNonFinite(value[i], where + "[" + std::to_string(i) + "]");
            if (!bad.empty()) return bad;
        }
    }
    if (value.is_object()) {
        for (const auto& [key, item] : value.items()) {
            std::string bad = firstNonFinite(item, where + "." + key);
            if (!bad.empty()) return bad;
        }
    }
    return "";
}

void checkFigures(const nlohmann::json& figures, const std::vector<std::string>& required, const std::string& where) {
    for (const auto& name : required) {
        if (!figures.is_object() || !figures.contains(name))
            throw CacheError(where + ": figure " + name + " is missing");
        std::string bad = firstNonFinite(figures[name], name);
        if (!bad.empty()) throw CacheError(where + ": figure " + bad + " is not finite");
    }
}

}  // namespace

nlohmann::json cachedFigures(const Cache& cache, const RunState& state, const std::vector<std::string>& required,
                             const std::function<nlohmann::json()>& simulate, RunCount& count) {
    std::string key = state.key();
    if (auto hit = cache.lookup(key)) {
        checkFigures(*hit, required, cache.pathOf(key) + ": cached");
        ++count.cached;
        return *hit;
    }
    nlohmann::json measured = simulate();
    checkFigures(measured, required, "measured");
    cache.store(key, measured, state.json());
    ++count.runs;
    return measured;
}

void RunMemory::hand(const nlohmann::json& entries, const std::string& name) {
    if (!entries.is_array()) throw CacheError(name + " is not a list of runs");
    for (std::size_t i = 0; i < entries.size(); ++i) {
        std::string field = name + "[" + std::to_string(i) + "]";
        const nlohmann::json& entry = entries[i];
        if (!entry.is_object()) throw CacheError(field + " is not an object");
        auto key = entry.find("key");
        if (key == entry.end() || !key->is_string() || !validKey(key->get<std::string>()))
            throw CacheError(field + ".key is missing or not a cache key");
        auto figures = entry.find("figures");
        if (figures == entry.end() || !figures->is_object())
            throw CacheError(field + ".figures is missing or not an object");

        // The same run may come twice, but never with other figures
        auto [held, added] = held_.try_emplace(key->get<std::string>(), Held{*figures, true, false});
        if (!added && held->second.figures != *figures)
            throw CacheError(field + ".figures differ from an earlier entry of key " + key->get<std::string>());
    }
}

RunMemory::Held* RunMemory::find(const std::string& key) {
    auto found = held_.find(key);
    return found == held_.end() ? nullptr : &found->second;
}

void RunMemory::keep(const std::string& key, const nlohmann::json& figures) { held_[key] = Held{figures, false, false}; }

nlohmann::json rememberedFigures(const Cache& cache, RunMemory& memory, const RunState& state,
                                 const std::vector<std::string>& required,
                                 const std::function<nlohmann::json()>& simulate, RunCount& count) {
    std::string key = state.key();
    if (RunMemory::Held* held = memory.find(key)) {
        checkFigures(held->figures, required, (held->handed ? "handed run " : "run ") + key);
        ++count.memory;
        if (held->handed && !held->taken) ++count.handed;
        held->taken = true;
        return held->figures;
    }
    nlohmann::json figures = cachedFigures(cache, state, required, simulate, count);

    // Keep what the cache entry now holds: a figure that is not finite reads back as null
    memory.keep(key, nlohmann::json::parse(figures.dump()));
    return figures;
}

}  // namespace spare

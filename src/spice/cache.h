// Run cache
#pragma once

#include <functional>
#include <map>
#include <optional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace spare {

class CacheError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

std::string sha256Hex(const std::string& text);

// The whole state of one run, written out as text; its SHA-256 is the cache key
struct RunState {
    std::string deck;                   // rendered deck
    std::string process;                // model section loaded
    std::vector<std::string> commands;  // every alter and option line, in order
    std::string analysis;               // the analysis line
    std::string ngspice;                // simulator version
    std::string kit;                    // kit version string

    std::string text() const;
    std::string key() const;
    nlohmann::json json() const;  // stored beside the figures, so that a run can be repeated in ngspice -b
};

// build/cache/HASH.json: the measured figures of one run under its key
class Cache {
public:
    explicit Cache(std::string folder);

    const std::string& folder() const { return folder_; }
    std::string pathOf(const std::string& key) const;

    // The stored figures, or nothing; a garbled entry throws CacheError naming the file
    std::optional<nlohmann::json> lookup(const std::string& key) const;

    // Written under a temporary name and renamed, so that an interrupted write leaves no entry; the run's
    // state goes beside the figures when it is given
    void store(const std::string& key, const nlohmann::json& figures, const nlohmann::json& state = nullptr) const;

    // The same with the body written by writer; if writer throws, nothing is stored and the
    // temporary file is removed before the exception goes on
    void storeWith(const std::string& key, const std::function<void(std::ostream&)>& writer,
                   const nlohmann::json& state = nullptr) const;

private:
    std::string folder_;
};

struct RunCount {
    int runs = 0;    // simulated
    int cached = 0;  // taken from the cache
    int memory = 0;  // taken from the job's memory: asked before in the job, or handed over in its spec
    int handed = 0;  // distinct handed-over runs taken
};

// The runs a job holds without asking the cache: each run it asked before, as the cache gives it back, and
// the runs its spec hands over
class RunMemory {
public:
    // entries is a list of {"key": KEY, "figures": {...}}; a garbled entry throws CacheError naming its field
    // under name, such as memory[2].key
    void hand(const nlohmann::json& entries, const std::string& name);

    struct Held {
        nlohmann::json figures;
        bool handed = false;
        bool taken = false;
    };
    Held* find(const std::string& key);
    void keep(const std::string& key, const nlohmann::json& figures);
    std::size_t size() const { return held_.size(); }

private:
    std::map<std::string, Held> held_;
};

// Figures of a run from the cache, or from simulate() and then into the cache. A cached entry that
// lacks a required figure, or holds a number that is not finite anywhere inside one, throws
// CacheError with its file named; simulate()'s figures are checked the same way before they are stored.
nlohmann::json cachedFigures(const Cache& cache, const RunState& state, const std::vector<std::string>& required,
                             const std::function<nlohmann::json()>& simulate, RunCount& count);

// Figures of a run from the job's memory, or else as cachedFigures gives them. The answer is kept in memory as
// the cache entry holds it, so that a second ask within the job gets what the cache would give and the cache
// is asked at most once a key. A held run lacking a required figure throws CacheError naming its key.
nlohmann::json rememberedFigures(const Cache& cache, RunMemory& memory, const RunState& state,
                                 const std::vector<std::string>& required,
                                 const std::function<nlohmann::json()>& simulate, RunCount& count);

}  // namespace spare

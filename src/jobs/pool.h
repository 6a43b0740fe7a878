// Worker pool
#pragma once

#include <cstddef>
#include <functional>
#include <optional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/types.h>

namespace spare {

// Raised when the pool cannot run its jobs at all, such as for a bad worker count or a failed fork
class PoolError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Raised when SIGINT, SIGTERM or SIGHUP stopped the pool; every worker was ended first
class PoolInterrupted : public PoolError {
public:
    PoolInterrupted(int signal, const std::string& what) : PoolError(what), signal_(signal) {}
    int signal() const { return signal_; }

private:
    int signal_;
};

struct Job {
    std::string name;     // for progress lines
    std::string line;     // handed to the worker, one line
    std::string session;  // jobs of one session key may share a worker, and a worker holds one key
};

struct JobResult {
    std::string name;
    int status = -1;  // 0, the worker's reported status, or 128 + signal if it died
    double seconds = 0;
    std::string folder;
    std::string log;  // the worker's output file
    std::size_t worker = 0;  // the worker's slot, as in its folder root/wN
};

struct PoolStats {
    int workers = 0;
    int starts = 0;  // worker processes started
    std::vector<int> startsByWorker;  // by slot
    int jobs = 0;
    double busySeconds = 0;  // summed over jobs
    double wallSeconds = 0;  // summed over run calls
};

// Worker processes that each take one job line at a time on stdin and answer with one status line
// (0 for success) on file descriptor 3, in their own run folder (root/wN) with OMP_NUM_THREADS=1 and
// output to a log there. A worker keeps the session key of its first job and is given further jobs of
// that key. An idle worker is ended, and a new one started, for a key with more jobs waiting than
// workers holding it. A failed job ends its worker. Workers
// end with the pool's process (PR_SET_PDEATHSIG); SIGINT, SIGTERM and SIGHUP end every worker and
// raise PoolInterrupted.
class Pool {
public:
    // command is the worker's argv; "{folder}" in it is replaced by the run folder
    Pool(std::vector<std::string> command, int workers, std::string root, std::ostream& progress);
    ~Pool();
    Pool(const Pool&) = delete;
    Pool& operator=(const Pool&) = delete;

    // Called for each finished job with its index in the results; the jobs it returns are queued behind
    using Follow = std::function<std::vector<Job>(std::size_t index, const JobResult& result)>;

    // Runs the jobs and every follow-up in queue order, and returns their results in the order queued.
    // Workers stay up between calls.
    std::vector<JobResult> run(const std::vector<Job>& jobs, const Follow& follow = {});

    const PoolStats& stats() const { return stats_; }

private:
    struct Worker {
        pid_t pid = -1;
        int input = -1;   // its stdin
        int status = -1;  // its status pipe
        std::string session;
        std::string folder, log;
        std::string pending;  // partial status line
        std::optional<std::size_t> job;
        double started = 0;
    };

    std::vector<std::string> command_;
    std::string root_;
    std::ostream& progress_;
    std::vector<Worker> workers_;
    std::vector<std::string> environment_;
    PoolStats stats_;

    void start(std::size_t slot);
    void end(std::size_t slot, bool kill);
    void endAll();
    void give(std::size_t slot, std::size_t index, const Job& job, double now);
};

int defaultWorkers();  // the number of cores this process may run on

}  // namespace spare

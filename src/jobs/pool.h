// Worker pool
#pragma once

#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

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
    std::string name;               // for progress lines
    std::vector<std::string> argv;  // "{folder}" is replaced by the worker's run folder
};

struct JobResult {
    std::string name;
    int status = -1;  // exit status, or 128 + signal
    double seconds = 0;
    std::string folder;
    std::string log;  // the worker's output file
};

// Runs each job as a child process, at most workers at once, each child in its own run folder
// (root/wN) with OMP_NUM_THREADS=1, output to the folder's log; prints a line per finished job.
// A child ends with the pool's process (PR_SET_PDEATHSIG). SIGINT, SIGTERM and SIGHUP end every
// running child and raise PoolInterrupted; the runs a child finished stay in the cache.
std::vector<JobResult> runPool(const std::vector<Job>& jobs, int workers, const std::string& root,
                               std::ostream& progress);

int defaultWorkers();  // the number of cores

}  // namespace spare

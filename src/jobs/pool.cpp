// Worker pool
#include "jobs/pool.h"

#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <optional>
#include <set>
#include <thread>

#include <fcntl.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace spare {

namespace {

using Clock = std::chrono::steady_clock;

volatile sig_atomic_t stopSignal = 0;

void onStop(int signal) { stopSignal = signal; }

// SIGINT, SIGTERM and SIGHUP only flag the pool while it runs; the previous handlers come back after
class StopSignals {
public:
    StopSignals() {
        stopSignal = 0;
        struct sigaction action {};
        action.sa_handler = onStop;
        sigemptyset(&action.sa_mask);
        for (size_t i = 0; i < std::size(signals_); ++i) ::sigaction(signals_[i], &action, &previous_[i]);
    }
    ~StopSignals() {
        for (size_t i = 0; i < std::size(signals_); ++i) ::sigaction(signals_[i], &previous_[i], nullptr);
    }

private:
    const int signals_[3] = {SIGINT, SIGTERM, SIGHUP};
    struct sigaction previous_[3] {};
};

struct Running {
    std::size_t job;
    pid_t pid;
    Clock::time_point start;
};

std::string fileName(const std::string& name) {
    std::string result;
    for (char c : name) {
        bool keep = (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '.' ||
                    c == '_' || c == '-';
        result += keep ? c : '_';
    }
    if (result.empty()) result = "job";
    if (result.size() > 200) result.resize(200);
    return result;
}

std::string replaced(std::string text, const std::string& field, const std::string& value) {
    for (std::size_t at = text.find(field); at != std::string::npos; at = text.find(field, at + value.size()))
        text.replace(at, field.size(), value);
    return text;
}

// The parent's environment with OMP_NUM_THREADS forced to 1
std::vector<std::string> childEnvironment() {
    std::vector<std::string> result;
    const std::string omp = "OMP_NUM_THREADS=";
    for (char** entry = environ; entry && *entry; ++entry)
        if (std::strncmp(*entry, omp.c_str(), omp.size()) != 0) result.emplace_back(*entry);
    result.push_back(omp + "1");
    return result;
}

std::vector<char*> pointers(std::vector<std::string>& strings) {
    std::vector<char*> result;
    for (auto& text : strings) result.push_back(text.data());
    result.push_back(nullptr);
    return result;
}

void writeAll(int fd, const char* text, std::size_t size) {
    while (size > 0) {
        ssize_t written = ::write(fd, text, size);
        if (written < 0 && errno == EINTR) continue;
        if (written <= 0) return;
        text += written;
        size -= static_cast<std::size_t>(written);
    }
}

std::string progressLine(std::size_t done, std::size_t total, const JobResult& result) {
    char seconds[32];
    std::snprintf(seconds, sizeof seconds, "%6.1f s", result.seconds);
    std::string line = "[" + std::to_string(done) + "/" + std::to_string(total) + "] ";
    if (result.status == 0) return line + "ok     " + seconds + "  " + result.name;

    std::string cause = result.status > 128 && result.status < 128 + NSIG
                            ? "signal " + std::to_string(result.status - 128)
                            : "exit " + std::to_string(result.status);
    return line + "FAILED " + seconds + "  " + result.name + " (" + cause + ", log " + result.log + ")";
}

class Pool {
public:
    Pool(const std::vector<Job>& jobs, int workers, const std::string& root, std::ostream& progress)
        : jobs_(jobs), root_(root), progress_(progress), slots_(static_cast<std::size_t>(workers)),
          results_(jobs.size()), environment_(childEnvironment()) {}

    ~Pool() { stopAll(); }

    std::vector<JobResult> run() {
        StopSignals signals;
        std::size_t next = 0;
        while (finished_ < jobs_.size()) {
            // End every child on a stop signal and give up
            if (int signal = stopSignal) {
                stopAll();
                throw PoolInterrupted(signal, std::string("stopped by ") + ::strsignal(signal) + " with " +
                                                  std::to_string(jobs_.size() - finished_) +
                                                  " jobs unfinished; finished runs stay cached");
            }

            // Fill the free slots in job order
            for (std::size_t slot = 0; slot < slots_.size() && next < jobs_.size(); ++slot)
                if (!slots_[slot]) start(slot, next++);

            // Poll only our own children, so that a child some other part of the program waits
            // for is never reaped here
            if (!reap()) std::this_thread::sleep_for(std::chrono::milliseconds(5));
        }
        return results_;
    }

private:
    const std::vector<Job>& jobs_;
    std::string root_;
    std::ostream& progress_;
    std::vector<std::optional<Running>> slots_;
    std::vector<JobResult> results_;
    std::vector<std::string> environment_;
    std::set<std::string> logs_;
    std::size_t finished_ = 0;

    std::string logPath(const std::string& folder, const std::string& name) {
        std::string stem = folder + "/" + fileName(name);
        std::string path = stem + ".log";
        for (int copy = 2; logs_.count(path); ++copy) path = stem + "-" + std::to_string(copy) + ".log";
        logs_.insert(path);
        return path;
    }

    void start(std::size_t slot, std::size_t index) {
        const Job& job = jobs_[index];
        JobResult& result = results_[index];
        result.name = job.name;
        result.folder = root_ + "/w" + std::to_string(slot);
        result.log = logPath(result.folder, job.name);

        std::error_code error;
        std::filesystem::create_directories(result.folder, error);
        if (error) throw PoolError("cannot create run folder " + result.folder + ": " + error.message());

        // Prepare everything the child needs before forking
        std::vector<std::string> arguments;
        for (const auto& argument : job.argv) arguments.push_back(replaced(argument, "{folder}", result.folder));
        auto argv = pointers(arguments);
        auto envp = pointers(environment_);
        std::string failure = "cannot run " + arguments[0] + ": ";

        int log = ::open(result.log.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
        if (log < 0) throw PoolError("cannot create log " + result.log + ": " + std::strerror(errno));
        int input = ::open("/dev/null", O_RDONLY | O_CLOEXEC);
        if (input < 0) {
            ::close(log);
            throw PoolError(std::string("cannot open /dev/null: ") + std::strerror(errno));
        }

        // Hold the stop signals over the fork, so that one sent before the child drops the pool's
        // handler ends the child rather than being caught there
        sigset_t stops, previous;
        sigemptyset(&stops);
        for (int signal : {SIGINT, SIGTERM, SIGHUP}) sigaddset(&stops, signal);
        ::sigprocmask(SIG_BLOCK, &stops, &previous);

        auto began = Clock::now();
        pid_t parent = ::getpid();
        pid_t pid = ::fork();
        if (pid == 0) {
            // Only async-signal-safe calls from here on. End with the parent, also if it died before
            // the request took hold.
            struct sigaction standard {};
            standard.sa_handler = SIG_DFL;
            for (int signal : {SIGINT, SIGTERM, SIGHUP}) ::sigaction(signal, &standard, nullptr);
            ::sigprocmask(SIG_SETMASK, &previous, nullptr);
            ::prctl(PR_SET_PDEATHSIG, SIGTERM);
            if (::getppid() != parent) ::_exit(128 + SIGTERM);
            ::dup2(input, 0);
            ::dup2(log, 1);
            ::dup2(log, 2);
            environ = envp.data();
            ::execvp(argv[0], argv.data());
            const char* reason = ::strerrordesc_np(errno);
            writeAll(2, failure.data(), failure.size());
            writeAll(2, reason, std::strlen(reason));
            writeAll(2, "\n", 1);
            ::_exit(127);
        }
        int forkError = errno;
        ::sigprocmask(SIG_SETMASK, &previous, nullptr);
        ::close(log);
        ::close(input);
        if (pid < 0) throw PoolError("cannot fork for job " + job.name + ": " + std::strerror(forkError));
        slots_[slot] = Running{index, pid, began};
    }

    bool reap() {
        bool any = false;
        for (auto& slot : slots_) {
            if (!slot) continue;
            int status = 0;
            pid_t pid = ::waitpid(slot->pid, &status, WNOHANG);
            if (pid == 0) continue;
            if (pid < 0) {
                if (errno == EINTR) continue;
                throw PoolError("waitpid failed for job " + jobs_[slot->job].name + ": " + std::strerror(errno));
            }

            // Record the finished job
            JobResult& result = results_[slot->job];
            result.seconds = std::chrono::duration<double>(Clock::now() - slot->start).count();
            if (WIFEXITED(status))
                result.status = WEXITSTATUS(status);
            else if (WIFSIGNALED(status))
                result.status = 128 + WTERMSIG(status);
            else
                continue;
            slot.reset();
            ++finished_;
            progress_ << progressLine(finished_, jobs_.size(), result) << std::endl;
            any = true;
        }
        return any;
    }

    // Stop children still running when the pool gives up, so none is left behind
    void stopAll() {
        for (auto& slot : slots_) {
            if (!slot) continue;
            ::kill(slot->pid, SIGTERM);
            int status = 0;
            while (::waitpid(slot->pid, &status, 0) < 0 && errno == EINTR) {
            }
            slot.reset();
        }
    }
};

}  // namespace

std::vector<JobResult> runPool(const std::vector<Job>& jobs, int workers, const std::string& root,
                               std::ostream& progress) {
    if (workers < 1) throw PoolError("worker count must be at least 1, not " + std::to_string(workers));
    if (root.empty()) throw PoolError("run folder root is empty");
    for (const auto& job : jobs)
        if (job.argv.empty() || job.argv[0].empty()) throw PoolError("job '" + job.name + "' has no command");

    std::string folder = root;
    while (folder.size() > 1 && folder.back() == '/') folder.pop_back();
    Pool pool(jobs, workers, folder, progress);
    return pool.run();
}

int defaultWorkers() {
    unsigned cores = std::thread::hardware_concurrency();
    return cores > 0 ? static_cast<int>(cores) : 1;
}

}  // namespace spare

// Worker pool
#include "jobs/pool.h"

#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstring>
#include <deque>
#include <filesystem>

#include <fcntl.h>
#include <poll.h>
#include <sched.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

extern char** environ;

namespace spare {

namespace {

using Clock = std::chrono::steady_clock;

volatile sig_atomic_t stopSignal = 0;

void onStop(int signal) { stopSignal = signal; }

double now() { return std::chrono::duration<double>(Clock::now().time_since_epoch()).count(); }

// SIGINT, SIGTERM and SIGHUP only flag the pool while it runs, and SIGPIPE is ignored so that a worker
// that died is found by its pipes; the previous handlers come back after
class StopSignals {
public:
    StopSignals() {
        stopSignal = 0;
        struct sigaction action {};
        action.sa_handler = onStop;
        sigemptyset(&action.sa_mask);
        for (size_t i = 0; i < 3; ++i) ::sigaction(signals_[i], &action, &previous_[i]);
        struct sigaction ignore {};
        ignore.sa_handler = SIG_IGN;
        sigemptyset(&ignore.sa_mask);
        ::sigaction(SIGPIPE, &ignore, &previous_[3]);
    }
    ~StopSignals() {
        for (size_t i = 0; i < 4; ++i) ::sigaction(signals_[i], &previous_[i], nullptr);
    }

private:
    const int signals_[4] = {SIGINT, SIGTERM, SIGHUP, SIGPIPE};
    struct sigaction previous_[4] {};
};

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
                            : "status " + std::to_string(result.status);
    return line + "FAILED " + seconds + "  " + result.name + " (" + cause + ", log " + result.log + ")";
}

int waitStatus(pid_t pid) {
    int status = 0;
    while (::waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR) return 255;
    }
    if (WIFSIGNALED(status)) return 128 + WTERMSIG(status);
    return WIFEXITED(status) ? WEXITSTATUS(status) : 255;
}

}  // namespace

Pool::Pool(std::vector<std::string> command, int workers, std::string root, std::ostream& progress)
    : command_(std::move(command)), root_(std::move(root)), progress_(progress), environment_(childEnvironment()) {
    if (workers < 1) throw PoolError("worker count must be at least 1, not " + std::to_string(workers));
    if (root_.empty()) throw PoolError("run folder root is empty");
    if (command_.empty() || command_[0].empty()) throw PoolError("the worker command is empty");
    while (root_.size() > 1 && root_.back() == '/') root_.pop_back();
    workers_.resize(static_cast<std::size_t>(workers));
    stats_.workers = workers;
    stats_.startsByWorker.assign(static_cast<std::size_t>(workers), 0);
}

Pool::~Pool() { endAll(); }

void Pool::start(std::size_t slot) {
    Worker& worker = workers_[slot];
    worker = Worker();
    worker.folder = root_ + "/w" + std::to_string(slot);
    worker.log = worker.folder + "/worker-" + std::to_string(stats_.starts + 1) + ".log";

    std::error_code error;
    std::filesystem::create_directories(worker.folder, error);
    if (error) throw PoolError("cannot create run folder " + worker.folder + ": " + error.message());

    // Prepare everything the child needs before forking
    std::vector<std::string> arguments;
    for (const auto& argument : command_) arguments.push_back(replaced(argument, "{folder}", worker.folder));
    auto argv = pointers(arguments);
    auto envp = pointers(environment_);
    std::string failure = "cannot run " + arguments[0] + ": ";

    int log = ::open(worker.log.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (log < 0) throw PoolError("cannot create log " + worker.log + ": " + std::strerror(errno));
    int input[2], status[2];
    if (::pipe2(input, O_CLOEXEC) != 0) {
        ::close(log);
        throw PoolError(std::string("cannot make a pipe: ") + std::strerror(errno));
    }
    if (::pipe2(status, O_CLOEXEC) != 0) {
        ::close(log);
        ::close(input[0]);
        ::close(input[1]);
        throw PoolError(std::string("cannot make a pipe: ") + std::strerror(errno));
    }

    // Hold the stop signals over the fork, so that one sent before the child drops the pool's
    // handler ends the child rather than being caught there
    sigset_t stops, previous;
    sigemptyset(&stops);
    for (int signal : {SIGINT, SIGTERM, SIGHUP}) sigaddset(&stops, signal);
    ::sigprocmask(SIG_BLOCK, &stops, &previous);

    pid_t parent = ::getpid();
    pid_t pid = ::fork();
    if (pid == 0) {
        // Only async-signal-safe calls from here on. End with the parent, also if it died before
        // the request took hold.
        struct sigaction standard {};
        standard.sa_handler = SIG_DFL;
        for (int signal : {SIGINT, SIGTERM, SIGHUP, SIGPIPE}) ::sigaction(signal, &standard, nullptr);
        ::sigprocmask(SIG_SETMASK, &previous, nullptr);
        ::prctl(PR_SET_PDEATHSIG, SIGTERM);
        if (::getppid() != parent) ::_exit(128 + SIGTERM);
        ::dup2(input[0], 0);
        ::dup2(log, 1);
        ::dup2(log, 2);
        ::dup2(status[1], 3);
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
    ::close(input[0]);
    ::close(status[1]);
    if (pid < 0) {
        ::close(input[1]);
        ::close(status[0]);
        throw PoolError(std::string("cannot fork a worker: ") + std::strerror(forkError));
    }
    worker.pid = pid;
    worker.input = input[1];
    worker.status = status[0];
    ++stats_.starts;
    ++stats_.startsByWorker[slot];
}

// Close its stdin so that it ends after its job, or stop it, and wait for it
void Pool::end(std::size_t slot, bool kill) {
    Worker& worker = workers_[slot];
    if (worker.pid < 0) return;
    if (worker.input >= 0) ::close(worker.input);
    if (kill) ::kill(worker.pid, SIGTERM);
    waitStatus(worker.pid);
    if (worker.status >= 0) ::close(worker.status);
    worker = Worker();
}

void Pool::endAll() {
    for (std::size_t slot = 0; slot < workers_.size(); ++slot) end(slot, workers_[slot].job.has_value());
}

void Pool::give(std::size_t slot, std::size_t index, const Job& job, double time) {
    Worker& worker = workers_[slot];

    // Start a new worker when this one ended while idle
    if (worker.pid >= 0) {
        int status = 0;
        if (::waitpid(worker.pid, &status, WNOHANG) == worker.pid) {
            ::close(worker.input);
            ::close(worker.status);
            worker = Worker();
        }
    }
    if (worker.pid < 0) start(slot);
    worker.session = job.session;
    worker.job = index;
    worker.started = time;
    std::string line = job.line + "\n";
    writeAll(worker.input, line.data(), line.size());
}

std::vector<JobResult> Pool::run(const std::vector<Job>& jobs, const Follow& follow) {
    StopSignals signals;
    std::vector<Job> queued = jobs;
    std::vector<JobResult> results(jobs.size());
    std::deque<std::size_t> waiting;
    for (std::size_t i = 0; i < jobs.size(); ++i) waiting.push_back(i);
    for (const auto& job : jobs)
        if (job.line.empty() || job.line.find('\n') != std::string::npos)
            throw PoolError("job '" + job.name + "' needs one line for its worker");
    std::size_t finished = 0;
    double began = now();

    auto finish = [&](std::size_t slot, int status) {
        Worker& worker = workers_[slot];
        std::size_t index = *worker.job;
        JobResult& result = results[index];
        result.name = queued[index].name;
        result.status = status;
        result.seconds = now() - worker.started;
        result.folder = worker.folder;
        result.log = worker.log;
        result.worker = slot;
        worker.job.reset();
        stats_.busySeconds += result.seconds;
        ++stats_.jobs;
        ++finished;

        // A failed job may leave its session in any state, so its worker goes
        if (status != 0) end(slot, false);
        JobResult copy = result;
        if (follow) {
            for (auto& more : follow(index, copy)) {
                if (more.line.empty() || more.line.find('\n') != std::string::npos)
                    throw PoolError("job '" + more.name + "' needs one line for its worker");
                queued.push_back(more);
                results.emplace_back();
                waiting.push_back(queued.size() - 1);
            }
        }
        progress_ << progressLine(finished, queued.size(), copy) << std::endl;
    };

    try {
        while (finished < queued.size()) {
            // End every worker on a stop signal and give up
            if (int signal = stopSignal) {
                endAll();
                throw PoolInterrupted(signal, std::string("stopped by ") + ::strsignal(signal) + " with " +
                                                  std::to_string(queued.size() - finished) +
                                                  " jobs unfinished; finished runs stay cached");
            }

            // Give idle workers the jobs of their own session, then the rest in queue order, to empty
            // slots first and then to workers whose session no queued job needs
            double time = now();
            for (std::size_t slot = 0; slot < workers_.size(); ++slot) {
                Worker& worker = workers_[slot];
                if (worker.pid < 0 || worker.job) continue;
                for (auto at = waiting.begin(); at != waiting.end(); ++at) {
                    if (queued[*at].session != worker.session) continue;
                    give(slot, *at, queued[*at], time);
                    waiting.erase(at);
                    break;
                }
            }
            for (std::size_t slot = 0; slot < workers_.size() && !waiting.empty(); ++slot) {
                if (workers_[slot].pid >= 0 || workers_[slot].job) continue;
                give(slot, waiting.front(), queued[waiting.front()], time);
                waiting.pop_front();
            }

            // A new session costs a model load of several seconds, longer than most jobs, so a worker
            // changes its session only for a key with more jobs waiting than workers holding it
            for (std::size_t slot = 0; slot < workers_.size() && !waiting.empty(); ++slot) {
                if (workers_[slot].pid < 0 || workers_[slot].job) continue;
                for (auto at = waiting.begin(); at != waiting.end(); ++at) {
                    const std::string& key = queued[*at].session;
                    std::size_t holders = 0, queuedOfKey = 0;
                    for (const auto& other : workers_) holders += other.pid >= 0 && other.session == key;
                    for (std::size_t index : waiting) queuedOfKey += queued[index].session == key;
                    if (queuedOfKey <= holders) continue;
                    end(slot, false);
                    give(slot, *at, queued[*at], time);
                    waiting.erase(at);
                    break;
                }
            }

            // Wait for a status line or a worker's end
            std::vector<pollfd> watched;
            std::vector<std::size_t> slots;
            for (std::size_t slot = 0; slot < workers_.size(); ++slot) {
                if (!workers_[slot].job) continue;
                watched.push_back({workers_[slot].status, POLLIN, 0});
                slots.push_back(slot);
            }
            int ready = ::poll(watched.data(), watched.size(), 50);
            if (ready < 0) {
                if (errno == EINTR) continue;
                throw PoolError(std::string("poll failed: ") + std::strerror(errno));
            }
            for (std::size_t k = 0; k < watched.size(); ++k) {
                if (!(watched[k].revents & (POLLIN | POLLHUP | POLLERR))) continue;
                std::size_t slot = slots[k];
                Worker& worker = workers_[slot];
                char buffer[256];
                ssize_t got = ::read(worker.status, buffer, sizeof buffer);
                if (got < 0 && errno == EINTR) continue;
                if (got > 0) {
                    worker.pending.append(buffer, static_cast<std::size_t>(got));
                    std::size_t newline = worker.pending.find('\n');
                    if (newline == std::string::npos) continue;
                    std::string line = worker.pending.substr(0, newline);
                    worker.pending.erase(0, newline + 1);
                    int status = 255;
                    try {
                        std::size_t used = 0;
                        status = std::stoi(line, &used);
                        if (used != line.size()) status = 255;
                    } catch (const std::exception&) {
                        status = 255;
                    }
                    finish(slot, status);
                    continue;
                }

                // The worker ended without a status line: its exit status or signal stands for the job's
                ::close(worker.input);
                worker.input = -1;
                int status = waitStatus(worker.pid);
                worker.pid = -1;
                ::close(worker.status);
                worker.status = -1;
                finish(slot, status == 0 ? 255 : status);
                worker = Worker();
            }
        }
    } catch (...) {
        endAll();
        stats_.wallSeconds += now() - began;
        throw;
    }
    stats_.wallSeconds += now() - began;
    return results;
}

int defaultWorkers() {
    // The cores this process may run on, as nproc counts them, so that a job pinned to fewer cores than the
    // machine has starts no more workers than it can run
    cpu_set_t set;
    if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0) return CPU_COUNT(&set);
    unsigned cores = std::thread::hardware_concurrency();
    return cores > 0 ? static_cast<int>(cores) : 1;
}

}  // namespace spare

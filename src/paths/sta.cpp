// OpenSTA path timing
#include "paths/sta.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <sstream>
#include <stdexcept>
#include <utility>

#include <fcntl.h>
#include <poll.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace spare {

namespace {

struct Finished {
    int status = 0;  // exit code, or 128 + signal
    std::string output, error;
};

using Variables = std::vector<std::pair<std::string, std::string>>;

std::vector<char*> pointers(std::vector<std::string>& strings) {
    std::vector<char*> result;
    for (auto& text : strings) result.push_back(text.data());
    result.push_back(nullptr);
    return result;
}

std::vector<std::string> splitLines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> words(const std::string& line) {
    std::vector<std::string> result;
    std::istringstream in(line);
    std::string word;
    while (in >> word) result.push_back(word);
    return result;
}

bool mentions(const std::string& line, const std::string& word) {
    std::string lower = line;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
    return lower.find(word) != std::string::npos;
}

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// Both streams of a run, for an error message
std::string shown(const Finished& run) {
    std::string text;
    if (!run.output.empty()) text += "\n" + run.output;
    if (!run.error.empty()) text += "\n" + run.error;
    if (!text.empty() && text.back() == '\n') text.pop_back();
    return text.empty() ? " (no output)" : text;
}

// Run one script in sta with stdin from /dev/null. The SPARE_ variables of this process are dropped
// first, so that a stray SPARE_SDF or SPARE_CASE from the caller's shell cannot reach the script.
Finished runSta(const std::string& script, const Variables& variables, const std::string& what) {
    std::vector<std::string> arguments = {"sta", "-no_init", "-no_splash", "-exit", script};
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
        if (std::strncmp(*entry, "SPARE_", 6) != 0) environment.emplace_back(*entry);
    }
    for (const auto& [name, value] : variables) environment.push_back(name + "=" + value);
    auto argv = pointers(arguments);
    auto envp = pointers(environment);
    const char failure[] = "cannot run sta: ";

    // Open the child's streams
    int input = ::open("/dev/null", O_RDONLY | O_CLOEXEC);
    if (input < 0) throw std::runtime_error(what + ": cannot open /dev/null: " + std::strerror(errno));
    int output[2], error[2];
    if (::pipe2(output, O_CLOEXEC) != 0) {
        ::close(input);
        throw std::runtime_error(what + ": cannot make a pipe: " + std::strerror(errno));
    }
    if (::pipe2(error, O_CLOEXEC) != 0) {
        ::close(input);
        ::close(output[0]);
        ::close(output[1]);
        throw std::runtime_error(what + ": cannot make a pipe: " + std::strerror(errno));
    }

    // Start sta
    pid_t pid = ::fork();
    if (pid == 0) {
        ::prctl(PR_SET_PDEATHSIG, SIGTERM);
        ::dup2(input, 0);
        ::dup2(output[1], 1);
        ::dup2(error[1], 2);
        environ = envp.data();
        ::execvp(argv[0], argv.data());
        const char* reason = ::strerrordesc_np(errno);
        (void)!::write(2, failure, std::strlen(failure));
        (void)!::write(2, reason, std::strlen(reason));
        (void)!::write(2, "\n", 1);
        ::_exit(127);
    }
    int forkError = errno;
    ::close(input);
    ::close(output[1]);
    ::close(error[1]);
    if (pid < 0) {
        ::close(output[0]);
        ::close(error[0]);
        throw std::runtime_error(what + ": cannot fork: " + std::strerror(forkError));
    }

    // Collect both streams until they close
    Finished run;
    pollfd streams[2] = {{output[0], POLLIN, 0}, {error[0], POLLIN, 0}};
    std::string* texts[2] = {&run.output, &run.error};
    while (streams[0].fd >= 0 || streams[1].fd >= 0) {
        int ready = ::poll(streams, 2, -1);
        if (ready < 0 && errno == EINTR) continue;
        if (ready < 0) break;
        for (int i = 0; i < 2; ++i) {
            if (streams[i].fd < 0 || streams[i].revents == 0) continue;
            char buffer[4096];
            ssize_t count = ::read(streams[i].fd, buffer, sizeof buffer);
            if (count > 0) {
                texts[i]->append(buffer, static_cast<std::size_t>(count));
            } else if (count == 0 || errno != EINTR) {
                ::close(streams[i].fd);
                streams[i].fd = -1;
            }
        }
    }
    for (auto& stream : streams) {
        if (stream.fd >= 0) ::close(stream.fd);
    }

    // Wait for it
    int status = 0;
    while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
    }
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
    if (run.status == 127 && run.error.rfind(failure, 0) == 0)
        throw std::runtime_error(what + ": OpenSTA is missing: " + run.error.substr(0, run.error.size() - 1));
    return run;
}

// A whole finite number, or a throw naming the place
double finiteNumber(const std::string& text, const std::string& where) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a finite number");
    return value;
}

bool edgeRising(const std::string& text, const std::string& where) {
    if (text == "rise") return true;
    if (text == "fall") return false;
    throw std::runtime_error(where + ": edge '" + text + "' is neither rise nor fall");
}

std::string edgeName(bool rising) { return rising ? "rise" : "fall"; }

void checkRequest(const StaRequest& request, const std::string& what) {
    for (const auto& [name, value] : {std::pair<const char*, const std::string&>{"Liberty file", request.liberty},
                                      {"Verilog file", request.verilog},
                                      {"top module", request.top},
                                      {"input port", request.input},
                                      {"output port", request.output}}) {
        if (value.empty()) throw std::runtime_error(what + ": no " + name + " given");
    }
    for (const auto& path : {request.liberty, request.verilog}) {
        if (!std::filesystem::is_regular_file(path)) throw std::runtime_error(what + ": cannot find " + path);
    }
}

Variables designVariables(const StaRequest& request) {
    return {{"SPARE_LIBERTY", request.liberty}, {"SPARE_VERILOG", request.verilog}, {"SPARE_TOP", request.top}};
}

}  // namespace

StaPath parseStaOutput(const std::string& text, const std::string& what) {
    StaPath path;
    std::vector<std::size_t> stageCounts;  // per arrival, in order
    std::vector<int> arrivalLines;
    int number = 0;

    for (const auto& line : splitLines(text)) {
        ++number;
        std::string where = what + ", line " + std::to_string(number);

        // Refuse anything OpenSTA flagged, and anything not ours
        if (mentions(line, "warning") || mentions(line, "error"))
            throw std::runtime_error(where + ": OpenSTA reported: " + line);
        auto fields = words(line);
        if (fields.empty()) throw std::runtime_error(where + ": empty line");

        if (fields[0] == "arrival") {
            if (fields.size() != 4)
                throw std::runtime_error(where + ": arrival line needs 3 fields: " + line);
            StaArrival arrival;
            arrival.inputRising = edgeRising(fields[1], where);
            arrival.outputRising = edgeRising(fields[2], where);
            arrival.arrival = finiteNumber(fields[3], where);
            for (std::size_t i = 0; i < path.arrivals.size(); ++i) {
                if (path.arrivals[i].inputRising == arrival.inputRising)
                    throw std::runtime_error(where + ": second arrival for a " + edgeName(arrival.inputRising) +
                                             " input, the first at line " + std::to_string(arrivalLines[i]) + ": " +
                                             line);
            }
            if (!stageCounts.empty() && stageCounts.back() == 0)
                throw std::runtime_error(where + ": the arrival at line " + std::to_string(arrivalLines.back()) +
                                         " has no stage lines");
            path.arrivals.push_back(arrival);
            arrivalLines.push_back(number);
            stageCounts.push_back(0);
        } else if (fields[0] == "stage") {
            if (fields.size() != 8)
                throw std::runtime_error(where + ": stage line needs 7 fields: " + line);
            if (path.arrivals.empty()) throw std::runtime_error(where + ": stage line before any arrival: " + line);
            StaStage stage;
            stage.instance = fields[1];
            stage.from = fields[2];
            stage.to = fields[3];
            stage.inputRising = edgeRising(fields[4], where);
            stage.slew = finiteNumber(fields[5], where);
            stage.load = finiteNumber(fields[6], where);
            stage.delay = finiteNumber(fields[7], where);
            if (stageCounts.back() == 0 && stage.inputRising != path.arrivals.back().inputRising)
                throw std::runtime_error(where + ": first stage of the " + edgeName(path.arrivals.back().inputRising) +
                                         " input path has a " + edgeName(stage.inputRising) + " input: " + line);
            path.stages.push_back(stage);
            ++stageCounts.back();
        } else {
            throw std::runtime_error(where + ": not an arrival or stage line: " + line);
        }
    }

    // Both input edges, each with its stages
    for (bool rising : {true, false}) {
        bool found = std::any_of(path.arrivals.begin(), path.arrivals.end(),
                                 [&](const StaArrival& arrival) { return arrival.inputRising == rising; });
        if (!found) throw std::runtime_error(what + ": no arrival for a " + edgeName(rising) + " input");
    }
    if (stageCounts.back() == 0)
        throw std::runtime_error(what + ": the arrival at line " + std::to_string(arrivalLines.back()) +
                                 " has no stage lines");
    return path;
}

StaPath runStaPath(const StaRequest& request, const std::string& root) {
    const std::string what = "OpenSTA timing of chain " + request.top + " (" + request.verilog + ") with " +
                             request.liberty;
    checkRequest(request, what);
    if (!(std::isfinite(request.transition) && request.transition >= 0))
        throw std::runtime_error(what + ": input transition " + number(request.transition) + " ns is not usable");
    if (!(std::isfinite(request.load) && request.load >= 0))
        throw std::runtime_error(what + ": load " + number(request.load) + " pF is not usable");

    // Name the inputs of path.tcl
    Variables variables = designVariables(request);
    variables.insert(variables.end(), {{"SPARE_INPUT", request.input},
                                       {"SPARE_OUTPUT", request.output},
                                       {"SPARE_TRANSITION", number(request.transition)},
                                       {"SPARE_LOAD", number(request.load)}});
    std::string cases;
    for (const auto& [port, value] : request.caseValues) {
        if (port.empty() || port.find_first_of(" \t=") != std::string::npos)
            throw std::runtime_error(what + ": case port '" + port + "' is not a plain port name");
        if (value != 0 && value != 1)
            throw std::runtime_error(what + ": case value " + std::to_string(value) + " of port " + port +
                                     " is neither 0 nor 1");
        cases += (cases.empty() ? "" : " ") + port + "=" + std::to_string(value);
    }
    if (!cases.empty()) variables.emplace_back("SPARE_CASE", cases);
    std::string netLoads;
    for (const auto& [net, load] : request.netLoads) {
        if (net.empty() || net.find_first_of(" \t=") != std::string::npos)
            throw std::runtime_error(what + ": net '" + net + "' is not a plain net name");
        if (!(std::isfinite(load) && load > 0))
            throw std::runtime_error(what + ": load " + number(load) + " pF on net " + net + " is not usable");
        netLoads += (netLoads.empty() ? "" : " ") + net + "=" + number(load);
    }
    if (!netLoads.empty()) variables.emplace_back("SPARE_NET_LOADS", netLoads);

    // Remove an old SDF file, so that one left from an earlier run is never taken for this one
    if (!request.sdf.empty()) {
        std::error_code error;
        std::filesystem::remove(request.sdf, error);
        if (error) throw std::runtime_error(what + ": cannot remove the old " + request.sdf + ": " + error.message());
        variables.emplace_back("SPARE_SDF", request.sdf);
    }

    // Time the chain
    Finished run = runSta(root + "/sta/path.tcl", variables, what);
    if (run.status != 0)
        throw std::runtime_error(what + ": sta exited with status " + std::to_string(run.status) + shown(run));
    if (!run.error.empty()) throw std::runtime_error(what + ": sta wrote to its error stream" + shown(run));
    StaPath path = parseStaOutput(run.output, what);

    std::error_code error;
    if (!request.sdf.empty() && !(std::filesystem::file_size(request.sdf, error) > 0 && !error))
        throw std::runtime_error(what + ": sta wrote no SDF file " + request.sdf);
    return path;
}

void readBackSdf(const StaRequest& request, const std::string& root) {
    const std::string what = "SDF read-back of " + request.sdf + " onto chain " + request.top + " (" +
                             request.verilog + ") with " + request.liberty;
    checkRequest(request, what);
    if (request.sdf.empty()) throw std::runtime_error(what + ": no SDF file given");
    if (!std::filesystem::is_regular_file(request.sdf)) throw std::runtime_error(what + ": cannot find " + request.sdf);

    // Read it back
    Variables variables = designVariables(request);
    variables.emplace_back("SPARE_SDF", request.sdf);
    Finished run = runSta(root + "/sta/sdf_readback.tcl", variables, what);

    // Sort every line of both streams
    const std::string closing = "read sdf " + request.sdf;
    std::vector<std::string> complaints, strays;
    bool closed = false;
    auto sort = [&](const std::string& line, bool last) {
        if (mentions(line, "warning") || mentions(line, "error"))
            complaints.push_back(line);
        else if (last && line == closing)
            closed = true;
        else
            strays.push_back(line);
    };
    auto output = splitLines(run.output);
    for (std::size_t i = 0; i < output.size(); ++i) sort(output[i], i + 1 == output.size());
    for (const auto& line : splitLines(run.error)) sort(line, false);

    auto listed = [](const std::vector<std::string>& lines) {
        std::string text;
        for (const auto& line : lines) text += "\n" + line;
        return text;
    };
    if (!complaints.empty()) throw std::runtime_error(what + ": OpenSTA complained:" + listed(complaints));
    if (run.status != 0)
        throw std::runtime_error(what + ": sta exited with status " + std::to_string(run.status) + shown(run));
    if (!strays.empty()) throw std::runtime_error(what + ": unexpected output:" + listed(strays));
    if (!closed) throw std::runtime_error(what + ": no closing line '" + closing + "'" + shown(run));
}

}  // namespace spare

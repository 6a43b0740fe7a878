// libngspice session

#include "spice/session.h"

#include <ngspice/sharedspice.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

namespace spare {

namespace {

// Callback state of the one session in this process
struct Stream {
    std::vector<std::string>* all = nullptr;
    std::ofstream* file = nullptr;
    std::vector<std::string> lines;
    std::vector<std::string> names;
    std::map<std::string, std::vector<double>> vectors;
    bool exited = false;
    int exitStatus = 0;
};

Stream* active = nullptr;

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Keep a bounded tail in memory: a session may run thousands of analyses
void remember(std::vector<std::string>& lines, const std::string& line) {
    lines.push_back(line);
    if (lines.size() > 1000) lines.erase(lines.begin(), lines.begin() + 500);
}

int onOutput(char* text, int, void*) {
    if (!active || !text) return 0;
    std::string line(text);
    active->lines.push_back(line);
    if (active->file) *active->file << line << '\n';
    if (active->all) remember(*active->all, line);
    return 0;
}

int onStatus(char*, int, void*) { return 0; }

int onExit(int status, NG_BOOL, NG_BOOL, int, void*) {
    if (active) {
        active->exited = true;
        active->exitStatus = status;
    }
    return 0;
}

int onInitData(pvecinfoall info, int, void*) {
    if (!active || !info) return 0;
    active->names.clear();
    for (int i = 0; i < info->veccount; ++i) active->names.push_back(lower(info->vecs[i]->vecname));
    return 0;
}

int onData(pvecvaluesall values, int, int, void*) {
    if (!active || !values) return 0;
    for (int i = 0; i < values->veccount; ++i) {
        const vecvalues* value = values->vecsa[i];
        active->vectors[lower(value->name)].push_back(value->creal);
    }
    return 0;
}

int onBackground(NG_BOOL, int, void*) { return 0; }

Stream stream;
bool initialised = false;

std::string strip(const std::string& line) {
    for (const char* prefix : {"stdout ", "stderr "}) {
        if (line.rfind(prefix, 0) == 0) return line.substr(std::strlen(prefix));
    }
    return line;
}

std::string tail(const std::vector<std::string>& lines, size_t count) {
    std::ostringstream out;
    size_t from = lines.size() > count ? lines.size() - count : 0;
    for (size_t i = from; i < lines.size(); ++i) out << "\n  " << strip(lines[i]);
    return out.str();
}

}  // namespace

std::string vectorName(const std::string& name) {
    std::string text = lower(name);
    if (text.size() > 3 && text.back() == ')' && text[1] == '(') {
        std::string inner = text.substr(2, text.size() - 3);
        if (text[0] == 'v') return inner;
        if (text[0] == 'i') return inner + "#branch";
    }
    return text;
}

bool isErrorLine(const std::string& raw) {
    static const std::regex pattern(
        R"((^\s*(error|fatal)\b)|error:|\baborted\b|timestep too small|singular matrix|)"
        R"(no convergence|can't find|cannot find|could not find|not found|unknown (subckt|model|parameter|device)|)"
        R"(no such vector|failed)",
        std::regex::icase);
    return std::regex_search(strip(raw), pattern);
}

const std::vector<double>& Waveforms::vector(const std::string& name) const {
    auto found = vectors.find(vectorName(name));
    if (found == vectors.end()) {
        std::string names;
        for (const auto& [key, values] : vectors) names += (names.empty() ? "" : ", ") + key;
        throw SpiceError("vector " + name + " was not saved (saved: " + names + ")");
    }
    return found->second;
}

Trace Waveforms::trace(const std::string& name) const {
    Trace trace;
    trace.time = vector("time");
    trace.value = vector(name);
    if (trace.time.size() != trace.value.size())
        throw SpiceError("vector " + name + " has " + std::to_string(trace.value.size()) + " samples against " +
                         std::to_string(trace.time.size()) + " time points");
    return trace;
}

Session::Session(const std::string& logPath) {
    if (initialised) throw SpiceError("a process holds one ngspice session");
    if (!logPath.empty()) {
        file_ = std::make_unique<std::ofstream>(logPath);
        if (!*file_) throw SpiceError("cannot write " + logPath);
    }
    stream = Stream();
    stream.all = &log_;
    stream.file = file_.get();
    active = &stream;
    if (ngSpice_Init(onOutput, onStatus, onExit, onData, onInitData, onBackground, nullptr) != 0)
        throw SpiceError("ngSpice_Init failed");
    initialised = true;

    // Evaluate devices on one thread: workers share the cores
    command("set num_threads=1");
    version();
}

Session::~Session() {
    if (active == &stream) {
        ngSpice_Command(const_cast<char*>("destroy all"));
        ngSpice_Command(const_cast<char*>("remcirc"));
    }
}

void Session::command(const std::string& line) {
    remember(log_, "> " + line);
    if (file_) *file_ << "> " << line << '\n';
    size_t before = stream.lines.size();

    // Source a long line from a script: libngspice copies a command into 1024 bytes and drops a longer one
    // without a word, such as an alter of a few hundred breakpoints
    std::string sent = line;
    std::string script;
    if (line.size() >= 1024) {
        static int scripts = 0;
        script = (std::filesystem::temp_directory_path() /
                  ("spare-command-" + std::to_string(::getpid()) + "-" + std::to_string(++scripts) + ".sp"))
                     .string();
        if (script.find_first_of(" \t") != std::string::npos)
            throw SpiceError("the script of a long command needs a temporary folder without spaces, not " + script);
        std::ofstream out(script);
        out << "*ng_script\n.control\n" << line << "\n.endc\n";
        out.close();
        if (!out) throw SpiceError("cannot write " + script);
        sent = "source " + script;
    }
    int status = ngSpice_Command(const_cast<char*>(sent.c_str()));
    if (!script.empty()) {
        std::error_code ignored;
        std::filesystem::remove(script, ignored);
    }
    if (stream.exited)
        throw SpiceError("ngspice exited (status " + std::to_string(stream.exitStatus) + ") at: " + line +
                         tail(stream.lines, 10));
    if (status != 0) throw SpiceError("ngspice refused: " + line + tail(stream.lines, 10));
    for (size_t i = before; i < stream.lines.size(); ++i) {
        if (isErrorLine(stream.lines[i]))
            throw SpiceError("ngspice error at: " + line + "\n  " + strip(stream.lines[i]) +
                             tail(stream.lines, 10));
    }
}

void Session::load(const std::string& deck) {
    std::vector<std::string> lines;
    std::istringstream in(deck);
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    if (lines.empty()) throw SpiceError("empty deck");
    std::vector<char*> pointers;
    for (auto& line : lines) pointers.push_back(line.data());
    pointers.push_back(nullptr);

    stream.lines.clear();
    int status = ngSpice_Circ(pointers.data());
    if (stream.exited) throw SpiceError("ngspice exited while loading the deck" + tail(stream.lines, 10));
    if (status != 0) throw SpiceError("ngspice could not load the deck" + tail(stream.lines, 10));
    for (const auto& line : stream.lines) {
        if (isErrorLine(line)) throw SpiceError("ngspice error while loading the deck:\n  " + strip(line));
    }
}

Waveforms Session::run(const std::vector<std::string>& commands, const std::vector<std::string>& saves,
                       const std::string& analysis, double temperature, const std::vector<Expect>& expects) {
    stream.lines.clear();
    stream.names.clear();
    stream.vectors.clear();

    // Apply the run's state, then limit what is kept
    for (const auto& line : commands) command(line);
    command("delete all");
    // Read back altered device parameters before the analysis
    auto mismatch = [&](const Expect& expect, double value) {
        char text[200];
        std::snprintf(text, sizeof text, "%s reads back %.9g, not %.9g, in: ", expect.vector.c_str(), value,
                      expect.value);
        return SpiceError(text + analysis);
    };
    auto differs = [](double value, double expected) {
        return !(std::fabs(value - expected) <= 1e-6 * std::max(std::fabs(expected), 1e-30) + 1e-30);
    };
    for (const auto& expect : expects) {
        if (expect.vector.empty() || expect.vector[0] != '@') continue;
        double value = parameter(expect.vector);
        if (differs(value, expect.value)) throw mismatch(expect, value);
    }

    // libngspice matches saved names in lower case only
    std::string save = "save";
    for (const auto& name : saves) save += " " + lower(name);
    command(save);

    // Run and keep what the callbacks streamed
    Waveforms result;
    try {
        command(analysis);
    } catch (...) {
        ngSpice_Command(const_cast<char*>("destroy all"));
        throw;
    }
    result.vectors = std::move(stream.vectors);
    result.log = stream.lines;
    command("destroy all");

    // Check the temperature ngspice reports
    static const std::regex reported(R"(Doing analysis at TEMP\s*=\s*([-+0-9.eE]+))");
    int reports = 0;
    for (const auto& line : result.log) {
        std::smatch match;
        if (std::regex_search(line, match, reported)) {
            result.temperature = std::stod(match[1]);
            ++reports;
        }
    }
    if (reports == 0) throw SpiceError("ngspice reported no temperature for: " + analysis + tail(result.log, 10));
    if (std::fabs(result.temperature - temperature) > 1e-6) {
        char text[160];
        std::snprintf(text, sizeof text, "ngspice ran at %g C, not the %g C asked for: ", result.temperature,
                      temperature);
        throw SpiceError(text + analysis);
    }

    // Check every saved vector arrived, and the values read back
    if (result.vectors.empty()) throw SpiceError("ngspice streamed no vector for: " + analysis);
    for (const auto& name : saves) {
        const auto& values = result.vector(name);
        if (values.empty()) throw SpiceError("vector " + name + " is empty after: " + analysis);
        for (double value : values) {
            if (!std::isfinite(value)) throw SpiceError("vector " + name + " holds a non-finite value");
        }
    }
    for (const auto& expect : expects) {
        if (!expect.vector.empty() && expect.vector[0] == '@') continue;
        double value = result.vector(expect.vector).front();
        if (std::fabs(value - expect.value) > 1e-6 * std::max(1.0, std::fabs(expect.value))) throw mismatch(expect, value);
    }
    return result;
}

double Session::parameter(const std::string& expression) {
    command("let spare_readback = " + lower(expression));
    pvector_info info = ngGet_Vec_Info(const_cast<char*>("spare_readback"));
    if (!info || info->v_length < 1 || !info->v_realdata)
        throw SpiceError("ngspice gave no value for " + expression);
    double value = info->v_realdata[0];
    command("unlet spare_readback");
    return value;
}

std::string Session::version() {
    if (!version_.empty()) return version_;
    static const std::regex banner(R"(\*\*\s*(ngspice-[0-9A-Za-z.+-]+))");
    for (const auto& line : log_) {
        std::smatch match;
        if (std::regex_search(line, match, banner)) return version_ = match[1];
    }
    throw SpiceError("ngspice printed no version banner");
}

long Session::residentKilobytes() {
    std::ifstream statm("/proc/self/statm");
    long size = 0, resident = 0;
    if (!(statm >> size >> resident)) throw SpiceError("cannot read /proc/self/statm");
    return resident * (sysconf(_SC_PAGESIZE) / 1024);
}

}  // namespace spare

// libngspice session
#pragma once

#include <fstream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "spice/waveforms.h"

namespace spare {

class SpiceError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A vector whose first sample must equal a value, such as a supply node read back, or a device
// parameter (@device[name]) that must hold a value before the analysis
struct Expect {
    std::string vector;  // v(node), i(source) or @device[parameter]
    double value = 0;
};

// One libngspice instance; libngspice keeps global state, so a process holds one session
class Session {
public:
    // Every output line and command goes to logPath when one is given
    explicit Session(const std::string& logPath = "");
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Load a circuit from its lines; every later run alters it. Fails on any error line.
    void load(const std::string& deck);

    // Apply the commands (alter and option lines), save only the listed vectors, run the
    // analysis and stream its vectors. Fails on an error line, on a reported temperature other
    // than temperature, or on an expected value not read back. Destroys the plot afterwards.
    Waveforms run(const std::vector<std::string>& commands, const std::vector<std::string>& saves,
                  const std::string& analysis, double temperature, const std::vector<Expect>& expects);

    // Value of a device parameter such as @cload[capacitance], as the circuit holds it now
    double parameter(const std::string& expression);

    std::string version();  // "ngspice-45"
    const std::vector<std::string>& log() const { return log_; }  // the latest lines, at most 1000

    static long residentKilobytes();

private:
    std::vector<std::string> log_;
    std::string version_;
    std::unique_ptr<std::ofstream> file_;
    void command(const std::string& line);
};

// Names as libngspice streams them: v(a) -> a, i(vdd) -> vdd#branch
std::string vectorName(const std::string& name);

// Lines that fail a run: errors, aborted analyses, time steps too small, singular matrices
bool isErrorLine(const std::string& line);

}  // namespace spare

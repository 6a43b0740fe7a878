// Shipped Liberty reader
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/stimulus.h"
#include "measure/waveform.h"

namespace spare {

class LibertyError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One Liberty statement group, as written: type (args) { attributes; groups }
struct LibertyGroup {
    std::string type;
    std::vector<std::string> args;                                 // unquoted
    std::vector<std::pair<std::string, std::string>> simple;       // name : value, value unquoted
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;  // name (v, ...), unquoted
    std::vector<LibertyGroup> groups;
    int line = 0;

    const std::string* attribute(const std::string& name) const;  // simple attribute or null
    const std::vector<std::string>* complexAttribute(const std::string& name) const;
    std::vector<const LibertyGroup*> children(const std::string& type) const;
    const LibertyGroup* child(const std::string& type, const std::string& arg) const;
};

// Parse a whole file; cells not in keepCells are skipped (all are kept when keepCells is empty).
// Errors name the file and line.
LibertyGroup parseLiberty(const std::string& path, const std::vector<std::string>& keepCells = {});
LibertyGroup parseLibertyText(const std::string& text, const std::string& name,
                              const std::vector<std::string>& keepCells = {});

// Numbers of a comma-separated Liberty list such as index_1("0.01, 0.02")
std::vector<double> numberList(const std::string& text);

struct Grid {
    std::vector<double> index_1;  // input transition, ns (related pin transition of a constraint)
    std::vector<double> index_2;  // output load, pF (constrained pin transition of a constraint)
};

// What the writer and the characteriser take from a kit library: its header and its cells' grids
class ShippedLibrary {
public:
    static ShippedLibrary read(const std::string& path, const std::vector<std::string>& cells);

    const std::string& path() const { return path_; }
    std::string name() const;
    const LibertyGroup& library() const { return library_; }

    Thresholds thresholds() const;          // percentages turned to fractions, slew derate
    DriverWaveform driverWaveform() const;  // the normalized_driver_waveform group
    double defaultMaxTransition() const;

    // Index grid of the cell_rise table of the arc related -> pin; throws naming cell and pin when absent
    Grid timingGrid(const std::string& cell, const std::string& pin, const std::string& related) const;

    // Index grid of the rise_constraint table of pin's timing group of that related pin and timing_type
    // (setup_falling, hold_falling); the template must be related_pin_transition by constrained_pin_transition
    Grid constraintGrid(const std::string& cell, const std::string& pin, const std::string& related,
                        const std::string& timingType) const;

    // index_1 (the pin's transition) of the rise_constraint table of pin's min_pulse_width group
    std::vector<double> pulseGrid(const std::string& cell, const std::string& pin) const;

private:
    std::string path_;
    LibertyGroup library_;
    const LibertyGroup& cell(const std::string& name) const;
    const std::string& require(const std::string& attribute) const;
    const LibertyGroup& pin(const std::string& cell, const std::string& pin, const std::string& what) const;
    const LibertyGroup& constraintTable(const LibertyGroup& timing, const std::vector<std::string>& variables,
                                        const std::string& what) const;
    std::vector<double> index(const LibertyGroup& table, const std::string& attribute, const std::string& what) const;
};

}  // namespace spare

// Driver record
#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/job.h"
#include "measure/stimulus.h"

namespace spare {

// The driver's capacitor (pF) whose run gives the slew at the pin, from transitionAt (ns of a capacitor in
// pF). A driver slower than the slew with no capacitor is not reached, and its own edge stands in, scaled.
// Throws MeasureError on a transition that is not a positive number, or when limit runs do not bring it
// within tolerance (relative) of the slew.
struct CapacitorSearch {
    double capacitance = 0;
    double transition = 0;
    int runs = 0;
    bool reached = true;
};
CapacitorSearch searchCapacitor(const std::function<double(double)>& transitionAt, double slew, double tolerance,
                                int limit);

// One pin's input edge of each direction, recorded from the driver over the record's slews
struct RecordedEdge {
    DriverWaveform waveform;          // times in ns at recordLevels(), normalized to each slew
    std::vector<bool> reached;        // per slew
    std::vector<double> capacitance;  // pF beside the pin, per slew
};
struct RecordedPin {
    std::string cell, pin;
    double load = 0;   // pF on the cell's output while it was recorded
    std::string when;  // the other inputs' levels
    RecordedEdge rise, fall;
    Stimulus stimulus() const { return {rise.waveform, fall.waveform}; }
};
struct DriverRecord {
    std::string corner, driver;
    std::vector<RecordedPin> pins;
    const RecordedPin& at(const std::string& cell, const std::string& pin) const;  // throws naming both
};

// build/drivers/CORNER.json. Reading checks every waveform as a lookup would, and errors name the file
// (and the line of a JSON syntax error) and the pin.
void writeDriverRecord(const std::string& path, const DriverRecord& record);
DriverRecord readDriverRecord(const std::string& path);

// The record's slews: from 0.156 ps up, doubling, 21 in all to 163.84 ns, so that the anchors' extra rows,
// which the pulse-width axis's end ratio of 50 takes down to 0.2 ps, lie inside
std::vector<double> recordSlews();

// The stimulus of one pin as a job names it: the header's ramp ("waveform") or a pin of the corner's
// driver record ("drivers", read once a worker)
Stimulus jobStimulus(const nlohmann::json& job, const std::string& cell, const std::string& pin);

// One pin and input edge over the job's slews: the driver's input is the job's driver_input edge, its
// capacitor searched per slew
nlohmann::json runDriverJob(const nlohmann::json& job, JobContext& context);

}  // namespace spare

// Device fit and leakage law checks
#pragma once

#include <string>
#include <vector>

#include "devices/fit.h"
#include "plan/accuracy.h"
#include "plan/pending.h"

namespace spare {

// One judged figure. Keys: device:ekv:PROCESS/NAME/TEMP and device:weak:PROCESS/NAME/TEMP for the fit,
// leakage:law:PROCESS/NAME/TEMP/VDS for the leakage law
struct Finding {
    std::string key;
    std::string text;  // the figure, its error and its bound
    double error = 0;       // relative
    double difference = 0;  // absolute, A, for the leakage law
    bool holds = true;
};

// n40C, 025C, 125C, as the kit names temperatures
std::string temperatureTag(double celsius);

// Per temperature: the EKV fit's worst error over its window and whether it decided V_T and I_s
// apart, and the weak-inversion law's worst error over its window
std::vector<Finding> deviceFitFindings(const DeviceExtraction& extraction, const Bound& bound);

// The model's leakage at V_GS = 0 against each direct run
std::vector<Finding> leakageFindings(const DeviceModel& model, const std::vector<LeakagePoint>& points,
                                     const Bound& bound);

// The worst figures at one temperature, over every device and process
struct TemperatureWorst {
    double temperature = 0;
    double ekv = 0;         // worst error of the decided EKV fits
    double weak = 0;        // worst error of the weak-inversion law
    double leakage = 0;     // worst relative error of the leakage law
    double leakagePa = 0;   // worst absolute error of the leakage law, pA
    int undecided = 0;      // EKV fits that could not tell V_T and I_s apart
};
std::vector<TemperatureWorst> worstByTemperature(const std::vector<DeviceExtraction>& extractions,
                                                 const std::vector<Finding>& findings,
                                                 const std::vector<double>& temperatures);

struct Verdict {
    std::vector<std::string> failures;  // unlisted misses, any leakage miss, and rows with nothing failing under them
    std::vector<std::string> listed;    // device fit misses that a row lists
};

// A device fit miss passes while a device: row lists its key; a leakage law miss never does. A device:
// row whose key matches no miss must be removed, so it fails too.
Verdict judge(const std::vector<Finding>& findings, const std::vector<PendingRow>& rows);

}  // namespace spare

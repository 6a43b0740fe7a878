// Device parameter extraction
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "model/model.h"

namespace spare {

class FitError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// |I_D| against V_GS at one V_DS, one device at one temperature
struct Sweep {
    double vds = 0;               // V
    std::vector<double> vgs;      // V, ascending
    std::vector<double> current;  // A, positive
};

// The two sweeps of one device at one temperature
struct TemperatureSweeps {
    double temperature = 0;  // C
    Sweep low, high;         // by V_DS
};

// Direct DC runs at V_GS = 0 and V_DS values that no sweep used
struct LeakagePoint {
    double temperature = 0;  // C
    double vds = 0;          // V
    double current = 0;      // A
};

struct FitSettings {
    double slopeSpan = 0.06;  // V of V_GS over which a local slope is regressed
    double weakBand = 0.03;   // weak-inversion window: local slope factor within this share of the steepest
    double decidedIc = 1.0;   // IC the EKV window must reach at its top to tell V_T and I_s apart
    int minimumPoints = 8;    // in any fit window
    int iterations = 200;     // Levenberg-Marquardt limit
};

// Throws FitError naming where and the point when the sweep is short, unordered, not finite or not positive
void checkSweep(const Sweep& sweep, const std::string& where);

// Local slope factor 1 / (U_T · d ln I / dV_GS) at each point, regressed over slopeSpan around it;
// NaN where the span holds fewer than 3 points or the slope is not positive
std::vector<double> localSlopeFactors(const Sweep& sweep, double ut, double span);

struct Steepest {
    double n = 0;      // least local slope factor
    size_t index = 0;  // its point
};
// The steepest point of the sweep; the first of equal ones
Steepest steepestSlope(const Sweep& sweep, double ut, const FitSettings& settings);

// σ: the V_GS shift between the two sweeps at a current, over the V_DS step, interpolated in ln I.
// Throws FitError when either sweep does not reach the current.
double diblFactor(const Sweep& low, const Sweep& high, double current);

// Worst relative error |model / measured − 1| and its index; the first of equal ones
struct Worst {
    double error = 0;
    size_t index = 0;
};
Worst worstRelativeError(const std::vector<double>& model, const std::vector<double>& measured);

struct EkvFit {
    double vt = 0, is = 0, nOn = 0;
    double windowLow = 0, windowHigh = 0;  // V_GS, as declared
    int points = 0;                        // sweep points inside the window
    double icLow = 0, icHigh = 0;          // IC at the window's ends, V_GS = V_DS
    double worstError = 0;                 // over the window's points
    double worstVgs = 0;
    bool decided = false;                  // icHigh reaches settings.decidedIc
};
// Least squares in ln I_D over the points with windowLow <= V_GS <= windowHigh (Levenberg-Marquardt
// on V_T, n_on and ln I_s with Eigen, from several starting thresholds); σ is held. Throws FitError
// when the window holds too few points or no start converges.
EkvFit fitEkv(const Sweep& sweep, double sigma, double temperature, double n, double windowLow, double windowHigh,
              const FitSettings& settings);

struct WeakFit {
    double vtWeak = 0;
    double windowLow = 0, windowHigh = 0;    // V_GS
    double currentLow = 0, currentHigh = 0;  // I_D of the high-V_DS sweep at the window's ends
    double worstError = 0;                   // over both sweeps' points in the window
    double worstVgs = 0, worstVds = 0;
};
// The weak-inversion window: the points around the steepest one of the high-V_DS sweep whose local
// slope factor stays within weakBand of it. V_T,wi by least squares in ln I_D over both sweeps' points
// there, with device.n, device.sigma and device.is held.
WeakFit fitWeakInversion(const Sweep& low, const Sweep& high, const DeviceParameters& device,
                         const FitSettings& settings);

// G_floor: least squares through the origin of the V_GS = 0 current less the weak-inversion law,
// against V_DS, over both sweeps
double floorConductance(const Sweep& low, const Sweep& high, const DeviceParameters& device);

struct TemperatureFit {
    double temperature = 0;
    double steepestN = 0;  // this temperature's own least slope factor
    double sigma = 0;
    EkvFit ekv;
    WeakFit weak;
    double gFloor = 0;
};

struct DeviceExtraction {
    DeviceModel model;
    std::vector<TemperatureFit> fits;  // ascending temperature
};

// Every parameter of one device: n as the mean of each temperature's steepest slope factor, then per
// temperature σ at the steepest point's current, the EKV fit on the high-V_DS sweep over the window,
// the weak-inversion law and the floor
DeviceExtraction extractDevice(const std::string& process, const std::string& flavour, double width, double length,
                               const std::vector<TemperatureSweeps>& sweeps, double windowLow, double windowHigh,
                               const FitSettings& settings);

// Sweep and leakage files: CSV with a header line, '#' comment lines before it. Readers throw FitError
// naming the file and line for a missing column, a garbled or non-finite number, or a sweep that
// fails checkSweep; sweeps come back ascending in temperature, low V_DS before high.
//   sweeps:  temperature_c,vds_v,vgs_v,id_a
//   leakage: temperature_c,vds_v,id_a
void writeSweepFile(const std::string& path, const std::string& comment, const std::vector<TemperatureSweeps>& sweeps);
std::vector<TemperatureSweeps> readSweepFile(const std::string& path);
void writeLeakageFile(const std::string& path, const std::string& comment, const std::vector<LeakagePoint>& points);
std::vector<LeakagePoint> readLeakageFile(const std::string& path);

}  // namespace spare

// All-region device model
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace spare {

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// U_T = k·T/q at a temperature in C, in V
double thermalVoltage(double celsius);

// One device at one temperature, in the terms of "Design Considerations for Logic Operating in the
// IC=1 Regime", section II. Currents are magnitudes, so a pfet's parameters read as an nfet's.
struct DeviceParameters {
    double temperature = 0;  // C
    double n = 0;            // weak-inversion slope factor, one value over every temperature
    double sigma = 0;        // DIBL factor
    double vt = 0;           // V, threshold of the EKV interpolation
    double is = 0;           // A, specific current
    double nOn = 0;          // slope factor of the EKV interpolation
    double vtWeak = 0;       // V, threshold of the weak-inversion law with I_s held
    double gFloor = 0;       // S, current at V_GS = 0 that the channel term does not carry, over V_DS
    bool decided = true;     // the EKV fit decided V_T and I_s apart (its window reaches IC = 1)
};

// The DIBL term σ·V_DS, in V
double drainShift(const DeviceParameters& device, double vds);

// EKV interpolation in saturation: I_s·ln²(1 + exp((V_GS − V_T + σ·V_DS) / (2·n_on·U_T)))
double ekvCurrent(const DeviceParameters& device, double vgs, double vds);

// Weak-inversion law: I_s·exp((V_GS + σ·V_DS − V_T,wi) / (n·U_T))
double weakInversionCurrent(const DeviceParameters& device, double vgs, double vds);

// IC at V_GS = V_DS = V, equation (4) solved for IC
double inversionCoefficient(const DeviceParameters& device, double v);

// g(V) = V / (IC·I_s), so that T_d = k_fit·C·g(V) as in equation (1); s/F
double delayFactor(const DeviceParameters& device, double v);

// Equation (6) with the weak-inversion threshold, plus the floor G_floor·V; A
double leakageCurrent(const DeviceParameters& device, double v);

// Equation (5): V·I_leak·T_d·L_p + α·V²·C, in J for V, A, s and F
double energyPerOperation(double v, double alpha, double capacitance, double delay, double leakage, double depth);

// One device of one process over its extraction temperatures
struct DeviceModel {
    std::string process;  // tt
    std::string flavour;  // sky130_fd_pr__nfet_01v8
    double width = 0;     // um
    double length = 0;    // um
    double n = 0;
    double windowLow = 0, windowHigh = 0;        // V_GS window of the EKV fit, V
    std::vector<DeviceParameters> temperatures;  // ascending

    // nfet_01v8_0p42: the flavour without its library prefix, and the width
    std::string name() const;

    // Linear in temperature between the extraction temperatures (ln I_s too, and the weak-inversion law
    // through ln of its prefactor I_s·exp(−V_T,wi/(n·U_T))), and from the nearest two outside them;
    // the EKV part is decided only where both neighbours are
    DeviceParameters at(double celsius) const;
    bool extrapolated(double celsius) const;
};

// nfet_01v8_0p42 from sky130_fd_pr__nfet_01v8 and 0.42
std::string deviceName(const std::string& flavour, double width);

// build/devices/PROCESS/NAME.json; the reader names the file and the missing or bad key
void writeDeviceModel(const DeviceModel& model, const std::string& path);
DeviceModel readDeviceModel(const std::string& path);

}  // namespace spare

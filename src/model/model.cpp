// All-region device model

#include "model/model.h"

#include <cmath>
#include <cstdio>
#include <fstream>

#include <nlohmann/json.hpp>

namespace spare {

namespace {

constexpr double boltzmann = 1.380649e-23;   // J/K
constexpr double electron = 1.602176634e-19;  // C
constexpr double zeroCelsius = 273.15;        // K

// ln(1 + e^x) without overflow
double softplus(double x) { return x > 30 ? x + std::log1p(std::exp(-x)) : std::log1p(std::exp(x)); }

}  // namespace

double thermalVoltage(double celsius) { return boltzmann * (celsius + zeroCelsius) / electron; }

double drainShift(const DeviceParameters& device, double vds) { return device.sigma * vds; }

double ekvCurrent(const DeviceParameters& device, double vgs, double vds) {
    double ut = thermalVoltage(device.temperature);
    double root = softplus((vgs - device.vt + drainShift(device, vds)) / (2 * device.nOn * ut));
    return device.is * root * root;
}

double weakInversionCurrent(const DeviceParameters& device, double vgs, double vds) {
    double ut = thermalVoltage(device.temperature);
    return device.is * std::exp((vgs + drainShift(device, vds) - device.vtWeak) / (device.n * ut));
}

double inversionCoefficient(const DeviceParameters& device, double v) {
    if (!device.decided)
        throw ModelError("IC is not decided at " + std::to_string(device.temperature) +
                         " C: the EKV fit's window lies in weak inversion");
    return ekvCurrent(device, v, v) / device.is;
}

double delayFactor(const DeviceParameters& device, double v) { return v / (inversionCoefficient(device, v) * device.is); }

double leakageCurrent(const DeviceParameters& device, double v) {
    return weakInversionCurrent(device, 0, v) + device.gFloor * v;
}

double energyPerOperation(double v, double alpha, double capacitance, double delay, double leakage, double depth) {
    return v * leakage * delay * depth + alpha * v * v * capacitance;
}

std::string deviceName(const std::string& flavour, double width) {
    std::string base = flavour;
    size_t prefix = base.find("__");
    if (prefix != std::string::npos) base = base.substr(prefix + 2);
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", width);
    std::string size = text;
    size[size.find('.')] = 'p';
    return base + "_" + size;
}

std::string DeviceModel::name() const { return deviceName(flavour, width); }

bool DeviceModel::extrapolated(double celsius) const {
    if (temperatures.empty()) return true;
    return celsius < temperatures.front().temperature - 1e-9 || celsius > temperatures.back().temperature + 1e-9;
}

DeviceParameters DeviceModel::at(double celsius) const {
    if (temperatures.empty()) throw ModelError(process + " " + name() + " has no extraction temperature");
    if (temperatures.size() == 1) {
        if (std::fabs(temperatures[0].temperature - celsius) > 1e-9)
            throw ModelError(process + " " + name() + " was extracted at one temperature only");
        return temperatures[0];
    }

    // Pick the interval, the nearest one outside the range
    size_t upper = 1;
    while (upper + 1 < temperatures.size() && celsius > temperatures[upper].temperature) ++upper;
    const DeviceParameters& a = temperatures[upper - 1];
    const DeviceParameters& b = temperatures[upper];
    double t = (celsius - a.temperature) / (b.temperature - a.temperature);
    if (std::fabs(t) < 1e-12) return a;
    if (std::fabs(t - 1) < 1e-12) return b;
    auto mix = [t](double x, double y) { return x + t * (y - x); };

    DeviceParameters result;
    result.temperature = celsius;
    result.n = n;
    result.sigma = mix(a.sigma, b.sigma);
    result.vt = mix(a.vt, b.vt);
    result.is = std::exp(mix(std::log(a.is), std::log(b.is)));
    result.nOn = mix(a.nOn, b.nOn);
    // The weak-inversion law through its prefactor I_s·exp(−V_T,wi/(n·U_T)), which the data fix even
    // where an undecided EKV fit leaves I_s and V_T,wi sliding together
    auto prefactor = [this](const DeviceParameters& p) {
        return std::log(p.is) - p.vtWeak / (n * thermalVoltage(p.temperature));
    };
    result.vtWeak = n * thermalVoltage(celsius) * (std::log(result.is) - mix(prefactor(a), prefactor(b)));
    result.gFloor = mix(a.gFloor, b.gFloor);
    result.decided = a.decided && b.decided;
    return result;
}

void writeDeviceModel(const DeviceModel& model, const std::string& path) {
    nlohmann::json out;
    out["process"] = model.process;
    out["flavour"] = model.flavour;
    out["width_um"] = model.width;
    out["length_um"] = model.length;
    out["n"] = model.n;
    out["window_v"] = {model.windowLow, model.windowHigh};
    for (const auto& p : model.temperatures) {
        out["temperatures"].push_back({{"temperature_c", p.temperature},
                                       {"sigma", p.sigma},
                                       {"vt_v", p.vt},
                                       {"is_a", p.is},
                                       {"n_on", p.nOn},
                                       {"vt_weak_v", p.vtWeak},
                                       {"g_floor_s", p.gFloor},
                                       {"decided", p.decided}});
    }
    std::string temporary = path + ".tmp";
    {
        std::ofstream file(temporary);
        if (!file) throw ModelError("cannot write " + temporary);
        file << out.dump(1) << '\n';
        if (!file) throw ModelError("cannot write " + temporary);
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) throw ModelError("cannot rename " + temporary + " to " + path);
}

DeviceModel readDeviceModel(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ModelError("cannot read " + path);
    nlohmann::json in;
    try {
        in = nlohmann::json::parse(file);
    } catch (const nlohmann::json::exception& error) {
        throw ModelError(path + ": " + error.what());
    }
    auto number = [&](const nlohmann::json& object, const std::string& key) {
        if (!object.is_object() || !object.contains(key) || !object[key].is_number())
            throw ModelError(path + ": " + key + " is missing or not a number");
        double value = object[key].get<double>();
        if (!std::isfinite(value)) throw ModelError(path + ": " + key + " is not finite");
        return value;
    };
    auto text = [&](const std::string& key) {
        if (!in.is_object() || !in.contains(key) || !in[key].is_string())
            throw ModelError(path + ": " + key + " is missing or not a string");
        return in[key].get<std::string>();
    };

    DeviceModel model;
    model.process = text("process");
    model.flavour = text("flavour");
    model.width = number(in, "width_um");
    model.length = number(in, "length_um");
    model.n = number(in, "n");
    if (!in.contains("window_v") || !in["window_v"].is_array() || in["window_v"].size() != 2 ||
        !in["window_v"][0].is_number() || !in["window_v"][1].is_number())
        throw ModelError(path + ": window_v must hold two numbers");
    model.windowLow = in["window_v"][0].get<double>();
    model.windowHigh = in["window_v"][1].get<double>();
    if (!in.contains("temperatures") || !in["temperatures"].is_array() || in["temperatures"].empty())
        throw ModelError(path + ": temperatures is missing or empty");
    for (const auto& entry : in["temperatures"]) {
        DeviceParameters p;
        p.temperature = number(entry, "temperature_c");
        p.n = model.n;
        p.sigma = number(entry, "sigma");
        p.vt = number(entry, "vt_v");
        p.is = number(entry, "is_a");
        p.nOn = number(entry, "n_on");
        p.vtWeak = number(entry, "vt_weak_v");
        p.gFloor = number(entry, "g_floor_s");
        if (!entry.contains("decided") || !entry["decided"].is_boolean())
            throw ModelError(path + ": decided is missing or not true or false");
        p.decided = entry["decided"].get<bool>();
        if (!(p.is > 0) || !(p.nOn > 0)) throw ModelError(path + ": is_a and n_on must be positive");
        if (!model.temperatures.empty() && p.temperature <= model.temperatures.back().temperature)
            throw ModelError(path + ": temperatures must ascend");
        model.temperatures.push_back(p);
    }
    if (!(model.n > 0)) throw ModelError(path + ": n must be positive");
    return model;
}

}  // namespace spare

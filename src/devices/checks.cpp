// Device fit and leakage law checks

#include "devices/checks.h"

#include <cmath>
#include <cstdio>
#include <map>

namespace spare {

std::string temperatureTag(double celsius) {
    char text[32];
    long whole = std::lround(celsius);
    if (whole < 0) std::snprintf(text, sizeof text, "n%02ldC", -whole);
    else std::snprintf(text, sizeof text, "%03ldC", whole);
    return text;
}

namespace {

std::string where(const DeviceModel& model, double temperature) {
    char text[160];
    std::snprintf(text, sizeof text, "%s %s at %g C", model.process.c_str(), model.name().c_str(), temperature);
    return text;
}

std::string stem(const DeviceModel& model, double temperature) {
    return model.process + "/" + model.name() + "/" + temperatureTag(temperature);
}

}  // namespace

std::vector<Finding> deviceFitFindings(const DeviceExtraction& extraction, const Bound& bound) {
    std::vector<Finding> findings;
    const DeviceModel& model = extraction.model;
    for (const auto& fit : extraction.fits) {
        char text[320];

        // EKV interpolation over its window
        Finding ekv;
        ekv.key = "device:ekv:" + stem(model, fit.temperature);
        ekv.error = fit.ekv.worstError;
        if (!fit.ekv.decided) {
            std::snprintf(text, sizeof text,
                          "%s: EKV fit undecided, IC at the window's top is %.3g, under 1, so the window %.2f to %.2f V "
                          "lies in weak inversion and V_T and I_s cannot be told apart (worst error %.1f%%)",
                          where(model, fit.temperature).c_str(), fit.ekv.icHigh, fit.ekv.windowLow, fit.ekv.windowHigh,
                          100 * fit.ekv.worstError);
            ekv.holds = false;
        } else {
            ekv.holds = fit.ekv.worstError <= bound.relative;
            std::snprintf(text, sizeof text, "%s: EKV fit %s by %.2f%% at V_GS %.3f V over %.2f to %.2f V (bound %g%%)",
                          where(model, fit.temperature).c_str(), ekv.holds ? "holds, worst error" : "misses",
                          100 * fit.ekv.worstError, fit.ekv.worstVgs, fit.ekv.windowLow, fit.ekv.windowHigh,
                          100 * bound.relative);
        }
        ekv.text = text;
        findings.push_back(ekv);

        // Weak-inversion law with the shared n
        Finding weak;
        weak.key = "device:weak:" + stem(model, fit.temperature);
        weak.error = fit.weak.worstError;
        weak.holds = fit.weak.worstError <= bound.relative;
        std::snprintf(text, sizeof text,
                      "%s: weak-inversion law %s by %.2f%% at V_GS %.3f V, V_DS %.2f V, with n %.4f over %.3f to %.3f V "
                      "(bound %g%%)",
                      where(model, fit.temperature).c_str(), weak.holds ? "holds, worst error" : "misses",
                      100 * fit.weak.worstError, fit.weak.worstVgs, fit.weak.worstVds, model.n, fit.weak.windowLow,
                      fit.weak.windowHigh, 100 * bound.relative);
        weak.text = text;
        findings.push_back(weak);
    }
    return findings;
}

std::vector<Finding> leakageFindings(const DeviceModel& model, const std::vector<LeakagePoint>& points,
                                     const Bound& bound) {
    std::vector<Finding> findings;
    for (const auto& point : points) {
        bool extracted = false;
        for (const auto& parameters : model.temperatures) extracted |= std::fabs(parameters.temperature - point.temperature) < 1e-9;
        if (!extracted)
            throw FitError(where(model, point.temperature) + ": a leakage run at a temperature the model was not extracted at");

        double modelled = leakageCurrent(model.at(point.temperature), point.vds);
        Finding finding;
        char key[64];
        std::snprintf(key, sizeof key, "/%.2fV", point.vds);
        finding.key = "leakage:law:" + stem(model, point.temperature) + key;
        finding.difference = std::fabs(modelled - point.current);
        finding.error = finding.difference / point.current;
        finding.holds = bound.holds(modelled, point.current);
        char text[320];
        std::snprintf(text, sizeof text,
                      "%s: leakage law %s at V_DS %.2f V, model %.4g pA against %.4g pA direct, %.1f%% off "
                      "(bound %g%% or %g pA)",
                      where(model, point.temperature).c_str(), finding.holds ? "holds" : "misses", point.vds,
                      modelled * 1e12, point.current * 1e12, 100 * finding.error, 100 * bound.relative,
                      bound.absolute * 1e12);
        finding.text = text;
        findings.push_back(finding);
    }
    return findings;
}

std::vector<TemperatureWorst> worstByTemperature(const std::vector<DeviceExtraction>& extractions,
                                                 const std::vector<Finding>& findings,
                                                 const std::vector<double>& temperatures) {
    std::vector<TemperatureWorst> result;
    for (double temperature : temperatures) {
        TemperatureWorst worst;
        worst.temperature = temperature;
        for (const auto& extraction : extractions) {
            for (const auto& fit : extraction.fits) {
                if (std::fabs(fit.temperature - temperature) > 1e-9) continue;
                if (fit.ekv.decided) worst.ekv = std::max(worst.ekv, fit.ekv.worstError);
                else ++worst.undecided;
                worst.weak = std::max(worst.weak, fit.weak.worstError);
            }
        }
        std::string tag = "/" + temperatureTag(temperature) + "/";
        for (const auto& finding : findings) {
            if (finding.key.rfind("leakage:", 0) != 0 || finding.key.find(tag) == std::string::npos) continue;
            worst.leakage = std::max(worst.leakage, finding.error);
            worst.leakagePa = std::max(worst.leakagePa, finding.difference * 1e12);
        }
        result.push_back(worst);
    }
    return result;
}

Verdict judge(const std::vector<Finding>& findings, const std::vector<PendingRow>& rows) {
    Verdict verdict;
    std::map<std::string, const PendingRow*> listed;
    for (const auto& row : rows) {
        if (row.key.rfind("device:", 0) == 0) listed[row.key] = &row;
    }
    std::map<std::string, bool> missed;
    for (const auto& finding : findings) {
        if (finding.holds) continue;
        missed[finding.key] = true;
        bool device = finding.key.rfind("device:", 0) == 0;
        if (device && listed.count(finding.key)) verdict.listed.push_back(finding.text);
        else verdict.failures.push_back(finding.text);
    }
    for (const auto& [key, row] : listed) {
        if (!missed.count(key))
            verdict.failures.push_back("pending row " + key + " (line " + std::to_string(row->line) +
                                       ") lists a device fit that holds or does not exist; remove it");
    }
    return verdict;
}

}  // namespace spare

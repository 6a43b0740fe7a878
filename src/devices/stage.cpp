// Device stage

#include "devices/stage.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "devices/checks.h"
#include "jobs/files.h"
#include "jobs/pool.h"
#include "plan/accuracy.h"
#include "plan/pending.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "spice/worker_session.h"

namespace fs = std::filesystem;

namespace spare {

namespace {

bool isPfet(const std::string& flavour) { return flavour.find("pfet") != std::string::npos; }

std::string probeOf(size_t index) { return "vprobe" + std::to_string(index + 1); }

// One drain probe and one device a line pair
std::string deviceLines(const std::vector<KitDevice>& devices) {
    std::string lines;
    for (size_t i = 0; i < devices.size(); ++i) {
        std::string drain = "d" + std::to_string(i + 1);
        bool pfet = isPfet(devices[i].flavour);
        lines += probeOf(i) + (pfet ? " " + drain + " drain_p 0\n" : " drain " + drain + " 0\n");
        lines += "xdevice" + std::to_string(i + 1) + " " + drain + (pfet ? " gate_p" : " gate") + " 0 0 " +
                 devices[i].flavour + " w=" + deckNumber(devices[i].width) + " l=" + deckNumber(devices[i].length) + "\n";
    }
    lines.pop_back();
    return lines;
}

KitDevice deviceFrom(const nlohmann::json& entry) {
    return {entry.at("flavour").get<std::string>(), entry.at("width").get<double>(), entry.at("length").get<double>()};
}

}  // namespace

std::vector<KitDevice> distinctDevices(const Kit& kit, const std::vector<std::string>& cells) {
    std::vector<KitDevice> result;
    std::set<std::string> seen;
    for (const auto& cell : cells) {
        for (const auto& device : kit.devices(cell)) {
            std::string name = deviceName(device.flavour, device.width) + "/" + deckNumber(device.length);
            if (seen.insert(name).second) result.push_back(device);
        }
    }
    std::sort(result.begin(), result.end(), [](const KitDevice& a, const KitDevice& b) {
        return std::tie(a.flavour, a.width, a.length) < std::tie(b.flavour, b.width, b.length);
    });
    return result;
}

namespace {

nlohmann::json deviceRuns(const nlohmann::json& job, const std::string& deck, const Kit& kit,
                          const std::vector<KitDevice>& devices, std::ostream& progress, WorkerSession& session);

}  // namespace

nlohmann::json runDeviceJob(const nlohmann::json& job, std::ostream& progress, WorkerSession& session) {
    Kit kit = Kit::open(job.at("kit").get<std::string>(), job.at("library").get<std::string>());
    std::string process = job.at("process").get<std::string>();
    kit.requireProcess(process);
    std::vector<KitDevice> devices;
    for (const auto& entry : job.at("devices")) devices.push_back(deviceFrom(entry));
    std::string deck = DeckTemplate::load(job.at("deck").get<std::string>())
                           .render({{"process", process}, {"models", kit.models}, {"devices", deviceLines(devices)}});
    // Keep the deck beside a failed job's ngspice log
    std::string folder = job.value("folder", "");
    try {
        return deviceRuns(job, deck, kit, devices, progress, session);
    } catch (...) {
        if (!folder.empty()) writeText(folder + "/" + safe(job.at("name").get<std::string>()) + ".sp", deck);
        throw;
    }
}

namespace {

nlohmann::json deviceRuns(const nlohmann::json& job, const std::string& deck, const Kit& kit,
                          const std::vector<KitDevice>& devices, std::ostream& progress, WorkerSession& session) {
    std::string process = job.at("process").get<std::string>();
    int loadsBefore = session.loads();
    std::string ngspice = session.version();
    Cache cache(job.at("cache").get<std::string>());
    const nlohmann::json& settings = job.at("settings");
    double gmin = settings.at("gmin").get<double>();
    double gminCheck = settings.at("gmin_check").get<double>();
    double tolerance = settings.at("gmin_tolerance").get<double>();
    double floor = settings.at("gmin_floor").get<double>();
    RunCount count;

    // One run's figures: the sweep or operating point, each device's drain current
    auto run = [&](double temperature, double vgs, double vds, double gminValue, const std::string& analysis) {
        RunState state;
        state.deck = deck;
        state.process = process;
        state.commands = {"option temp=" + deckNumber(temperature), "option gmin=" + deckNumber(gminValue),
                          "alter vds dc=" + deckNumber(vds)};
        if (analysis == "op") state.commands.push_back("alter vgs dc=" + deckNumber(vgs));
        state.analysis = analysis;
        state.ngspice = ngspice;
        state.kit = kit.version;
        std::vector<std::string> saves = {"v(drain)", "v(gate)"};
        for (size_t i = 0; i < devices.size(); ++i) saves.push_back("i(" + probeOf(i) + ")");
        return cachedFigures(cache, state, {"vgs", "currents"}, [&] {
            Waveforms waves = session.with(deck).run(state.commands, saves, analysis, temperature, {{"v(drain)", vds}});
            nlohmann::json figures;
            figures["vgs"] = waves.vector("v(gate)");
            for (size_t i = 0; i < devices.size(); ++i)
                figures["currents"][deviceName(devices[i].flavour, devices[i].width)] = waves.vector("i(" + probeOf(i) + ")");
            return figures;
        }, count);
    };

    // Currents of one device, checked positive and against the second gmin
    auto currents = [&](const nlohmann::json& figures, const nlohmann::json& check, const KitDevice& device,
                        const std::string& what) {
        std::string name = deviceName(device.flavour, device.width);
        auto values = figures.at("currents").at(name).get<std::vector<double>>();
        auto second = check.at("currents").at(name).get<std::vector<double>>();
        auto vgs = figures.at("vgs").get<std::vector<double>>();
        if (values.size() != second.size() || values.size() != vgs.size())
            throw FitError(process + " " + name + " " + what + ": the two gmin runs differ in length");
        for (size_t k = 0; k < values.size(); ++k) {
            char text[240];
            if (!(values[k] > 0)) {
                std::snprintf(text, sizeof text, "%s %s %s: drain current %.4g A at V_GS %.4g V is not positive",
                              process.c_str(), name.c_str(), what.c_str(), values[k], vgs[k]);
                throw FitError(text);
            }
            if (std::fabs(values[k] - second[k]) > std::max(tolerance * std::fabs(second[k]), floor)) {
                std::snprintf(text, sizeof text,
                              "%s %s %s: drain current depends on gmin at V_GS %.4g V, %.6g A at %g against %.6g A at %g",
                              process.c_str(), name.c_str(), what.c_str(), vgs[k], values[k], gmin, second[k], gminCheck);
                throw FitError(text);
            }
        }
        return std::make_pair(vgs, values);
    };

    std::vector<std::vector<TemperatureSweeps>> sweeps(devices.size());
    std::vector<std::vector<LeakagePoint>> leakage(devices.size());
    std::string sweepLine = "dc vgs 0 " + deckNumber(job.at("sweep_top").get<double>()) + " " +
                            deckNumber(settings.at("step").get<double>());
    for (const auto& temperatureJson : job.at("temperatures")) {
        double temperature = temperatureJson.get<double>();

        // Sweeps at the low and the high V_DS
        std::vector<TemperatureSweeps> here(devices.size());
        for (int which = 0; which < 2; ++which) {
            double vds = job.at(which == 0 ? "drain_low" : "drain_high").get<double>();
            auto figures = run(temperature, 0, vds, gmin, sweepLine);
            auto check = run(temperature, 0, vds, gminCheck, sweepLine);
            char what[64];
            std::snprintf(what, sizeof what, "sweep at %g C, V_DS %g V", temperature, vds);
            for (size_t i = 0; i < devices.size(); ++i) {
                auto [vgs, values] = currents(figures, check, devices[i], what);
                Sweep sweep{vds, vgs, values};
                here[i].temperature = temperature;
                (which == 0 ? here[i].low : here[i].high) = sweep;
            }
        }
        for (size_t i = 0; i < devices.size(); ++i) sweeps[i].push_back(here[i]);

        // Operating points at V_GS = 0 and V_DS values no sweep used
        for (const auto& vdsJson : job.at("leakage_drain")) {
            double vds = vdsJson.get<double>();
            auto figures = run(temperature, 0, vds, gmin, "op");
            auto check = run(temperature, 0, vds, gminCheck, "op");
            char what[64];
            std::snprintf(what, sizeof what, "leakage run at %g C, V_DS %g V", temperature, vds);
            for (size_t i = 0; i < devices.size(); ++i) {
                auto [vgs, values] = currents(figures, check, devices[i], what);
                if (std::fabs(vgs.front()) > 1e-9) throw FitError(std::string(what) + ": V_GS is not 0");
                leakage[i].push_back({temperature, vds, values.front()});
            }
        }
        progress << job.at("name").get<std::string>() << ": " << temperature << " C done, " << count.runs
                 << " ngspice runs, " << count.cached << " from the cache" << std::endl;
    }

    // Sweep and leakage files, a pair a device
    std::string output = job.at("output_folder").get<std::string>();
    fs::create_directories(output);
    for (size_t i = 0; i < devices.size(); ++i) {
        std::string name = deviceName(devices[i].flavour, devices[i].width);
        std::string comment = "spare-corner device runs: " + process + " " + devices[i].flavour + " w=" +
                              deckNumber(devices[i].width) + " l=" + deckNumber(devices[i].length) + ", gmin " + deckNumber(gmin) +
                              ", " + ngspice + ", " + kit.name + " " + kit.version;
        writeSweepFile(output + "/" + name + ".sweeps.csv", comment, sweeps[i]);
        writeLeakageFile(output + "/" + name + ".leakage.csv", comment, leakage[i]);
    }
    return {{"runs", count.runs}, {"cached", count.cached}, {"ngspice", ngspice}, {"loads", session.loads() - loadsBefore}};
}

std::string percent(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f%%", 100 * value);
    return text;
}

std::string fixed(const char* format, double value) {
    char text[48];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

// build/reports/devices.md, the committed report's source
std::string report(const Plan& plan, const Kit& kit, const std::string& ngspice, int runs,
                   const std::vector<DeviceExtraction>& extractions, const std::vector<Finding>& findings,
                   const Bound& fitBound, const Bound& leakageBound, const DeviceBenchSettings& bench) {
    const DeviceSettings& devices = plan.devices;
    std::map<std::string, const Finding*> byKey;
    for (const auto& finding : findings) byKey[finding.key] = &finding;
    std::ostringstream out;
    out << "# Device parameters\n\n";
    out << "This file is generated by `spare-corner devices " << plan.path << "` (src/devices/stage.cpp); "
        << "regenerate it with that command and copy build/reports/devices.md here. ";
    out << "It comes from " << runs << " DC runs of " << ngspice << " on " << kit.name << " (" << kit.version
        << "), each at gmin " << deckNumber(bench.gmin) << " and checked against a second run at "
        << deckNumber(bench.gminCheck) << ".\n\n";
    out << "Every device was swept in |I_D| against V_GS from 0 to " << fixed("%.2f", devices.windowHigh + bench.sweepMargin)
        << " V in " << fixed("%.0f", bench.step * 1e3) << " mV steps at V_DS " << fixed("%.2f", devices.drainLow)
        << " and " << fixed("%.2f", devices.drainHigh) << " V. n is the mean of each temperature's steepest "
        << "weak-inversion slope factor, σ the shift of V_GS between the sweeps at that point's current. V_T, I_s and "
        << "n_on come from the EKV fit on the " << fixed("%.2f", devices.drainHigh) << " V sweep over V_GS "
        << fixed("%.2f", devices.windowLow) << " to " << fixed("%.2f", devices.windowHigh)
        << " V, and V_T,wi from the weak-inversion law over the window where the local slope factor stays within "
        << "3% of the steepest. The model is that of \"Design Considerations for Logic Operating in the IC=1 "
        << "Regime\", section II, equations (1) to (6).\n\n";
    out << "The fit bound is " << deckNumber(100 * fitBound.relative) << "% in I_D. The leakage law is checked at V_GS = 0 "
        << "against direct runs at V_DS";
    for (double vds : devices.leakageDrain) out << " " << fixed("%.2f", vds);
    out << " V, which no sweep used, to " << deckNumber(100 * leakageBound.relative) << "% or "
        << deckNumber(leakageBound.absolute * 1e12) << " pA, whichever is larger. At 25 °C and below the channel leakage of "
        << "one device is under 1 pA, so the 1 pA term bounds the check there. An EKV fit whose window stays in weak "
        << "inversion (IC under 1 at its top) cannot tell V_T and I_s apart: it is marked undecided, its V_T, I_s, "
        << "n_on and V_T,wi are shown in parentheses, and IC is not available at that temperature.\n\n";

    out << "| process | device | T (°C) | n | σ | V_T (V) | I_s (A) | n_on | V_T,wi (V) | G_floor (S) | IC range | "
           "EKV error | weak window (V) | weak error | leakage error |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& extraction : extractions) {
        const DeviceModel& model = extraction.model;
        for (const auto& fit : extraction.fits) {
            const DeviceParameters* p = nullptr;
            for (const auto& parameters : model.temperatures)
                if (std::fabs(parameters.temperature - fit.temperature) < 1e-9) p = &parameters;
            auto wrap = [&](const std::string& text) { return p->decided ? text : "(" + text + ")"; };

            // Worst leakage error over the direct runs at this temperature
            double leakageWorst = 0, leakagePa = 0;
            std::string prefix = "leakage:law:" + model.process + "/" + model.name() + "/" + temperatureTag(fit.temperature) + "/";
            for (const auto& finding : findings)
                if (finding.key.rfind(prefix, 0) == 0) {
                    leakageWorst = std::max(leakageWorst, finding.error);
                    leakagePa = std::max(leakagePa, finding.difference * 1e12);
                }

            out << "| " << model.process << " | " << model.name() << " | " << fixed("%.0f", fit.temperature) << " | "
                << fixed("%.3f", model.n) << " | " << fixed("%.4f", p->sigma) << " | " << wrap(fixed("%.3f", p->vt))
                << " | " << wrap(fixed("%.3g", p->is)) << " | " << wrap(fixed("%.2f", p->nOn)) << " | "
                << wrap(fixed("%.3f", p->vtWeak)) << " | " << fixed("%.2g", p->gFloor) << " | "
                << fixed("%.3g", fit.ekv.icLow) << " to " << fixed("%.3g", fit.ekv.icHigh) << " | "
                << percent(fit.ekv.worstError) << (fit.ekv.decided ? "" : ", undecided") << " | "
                << fixed("%.3f", fit.weak.windowLow) << " to " << fixed("%.3f", fit.weak.windowHigh) << " | "
                << percent(fit.weak.worstError) << " | " << percent(leakageWorst) << ", " << fixed("%.2g", leakagePa)
                << " pA |\n";
        }
    }

    // Worst figures per temperature
    out << "\n| T (°C) | worst EKV error (decided fits) | worst weak-inversion error | worst leakage error | "
           "undecided EKV fits |\n";
    out << "|---|---|---|---|---|\n";
    for (const auto& worst : worstByTemperature(extractions, findings, devices.temperatures)) {
        out << "| " << fixed("%.0f", worst.temperature) << " | " << percent(worst.ekv) << " | " << percent(worst.weak)
            << " | " << percent(worst.leakage) << ", " << fixed("%.3g", worst.leakagePa) << " pA | " << worst.undecided
            << " |\n";
    }
    return out.str();
}

}  // namespace

bool runDeviceStage(const Plan& plan, const Kit& kit, const DeviceStageOptions& options, std::ostream& progress) {
    const DeviceSettings& settings = plan.devices;
    if (!settings.present) throw std::runtime_error(plan.path + ": the plan has no [devices] table");
    std::string build = fs::absolute(options.build).string();
    std::string root = fs::absolute(options.root).string();
    AccuracyBounds bounds = readAccuracy(root + "/spec/accuracy.toml");
    auto pending = readPending(options.pending);
    DeviceBenchSettings bench;
    std::vector<KitDevice> devices = distinctDevices(kit, settings.cells);
    progress << "devices: " << devices.size() << " flavours and widths in " << settings.cells.size() << " cells" << std::endl;

    // One job a process: one session, every temperature
    nlohmann::json deviceList = nlohmann::json::array();
    for (const auto& device : devices)
        deviceList.push_back({{"flavour", device.flavour}, {"width", device.width}, {"length", device.length}});
    std::vector<nlohmann::json> specs;
    for (const auto& process : settings.processes) {
        kit.requireProcess(process);
        std::string stem = build + "/jobs/devices/" + process;
        nlohmann::json spec = {{"kind", "devices"},
                               {"name", "devices " + process},
                               {"session", "devices " + process},
                               {"kit", plan.kit},
                               {"library", plan.library},
                               {"process", process},
                               {"deck", root + "/decks/device_dc.sp"},
                               {"cache", build + "/cache"},
                               {"devices", deviceList},
                               {"temperatures", settings.temperatures},
                               {"drain_low", settings.drainLow},
                               {"drain_high", settings.drainHigh},
                               {"leakage_drain", settings.leakageDrain},
                               {"sweep_top", std::round((settings.windowHigh + bench.sweepMargin) / bench.step) * bench.step},
                               {"settings", {{"step", bench.step}, {"gmin", bench.gmin}, {"gmin_check", bench.gminCheck},
                                             {"gmin_tolerance", bench.gminTolerance}, {"gmin_floor", bench.gminFloor}}},
                               {"output_folder", build + "/devices/" + process},
                               {"output", stem + ".json"},
                               {"job_file", stem + ".job.json"}};
        specs.push_back(spec);
    }
    auto outputs = runJobFiles(specs, options.program, options.jobs, build + "/runs", "devices", progress);
    int runs = 0, cached = 0;
    std::string ngspice;
    for (const auto& output : outputs) {
        runs += output.at("runs").get<int>();
        cached += output.at("cached").get<int>();
        ngspice = output.at("ngspice").get<std::string>();
    }
    progress << "devices: " << runs << " ngspice runs, " << cached << " taken from the cache" << std::endl;

    // Fit every device, then judge the fits and the leakage law
    FitSettings fitSettings;
    std::vector<DeviceExtraction> extractions;
    std::vector<Finding> findings;
    for (const auto& process : settings.processes) {
        for (const auto& device : devices) {
            std::string stem = build + "/devices/" + process + "/" + deviceName(device.flavour, device.width);
            auto sweeps = readSweepFile(stem + ".sweeps.csv");
            DeviceExtraction extraction = extractDevice(process, device.flavour, device.width, device.length, sweeps,
                                                        settings.windowLow, settings.windowHigh, fitSettings);
            auto fits = deviceFitFindings(extraction, bounds.deviceFit);

            // A missed fit is not used: an EKV miss takes IC away at its temperature, a weak-inversion miss the whole model
            bool usable = true;
            for (const auto& finding : fits) {
                if (finding.holds) continue;
                if (finding.key.rfind("device:weak:", 0) == 0) usable = false;
                for (auto& parameters : extraction.model.temperatures) {
                    if (finding.key == "device:ekv:" + process + "/" + extraction.model.name() + "/" +
                                           temperatureTag(parameters.temperature))
                        parameters.decided = false;
                }
            }
            fs::remove(stem + ".json");
            if (usable) writeDeviceModel(extraction.model, stem + ".json");
            auto leaks = leakageFindings(extraction.model, readLeakageFile(stem + ".leakage.csv"), bounds.leakage);
            findings.insert(findings.end(), fits.begin(), fits.end());
            findings.insert(findings.end(), leaks.begin(), leaks.end());
            extractions.push_back(std::move(extraction));
        }
    }
    writeText(build + "/reports/devices.md",
              report(plan, kit, ngspice, runs + cached, extractions, findings, bounds.deviceFit, bounds.leakage, bench));
    progress << "devices: models in " << build << "/devices, report in " << build << "/reports/devices.md" << std::endl;

    Verdict verdict = judge(findings, pending);
    for (const auto& text : verdict.listed) progress << "devices: listed miss, not used: " << text << std::endl;
    for (const auto& text : verdict.failures) progress << "devices: FAIL " << text << std::endl;
    size_t held = 0;
    for (const auto& finding : findings) held += finding.holds;
    progress << "devices: " << held << " of " << findings.size() << " figures hold, " << verdict.listed.size()
             << " listed misses, " << verdict.failures.size() << " failures" << std::endl;
    return verdict.failures.empty();
}

}  // namespace spare

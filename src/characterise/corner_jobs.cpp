// Job files of a corner

#include "characterise/corner_work.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>

#include "characterise/leakage.h"
#include "jobs/files.h"

namespace fs = std::filesystem;

namespace spare {

Jobs::Jobs(const Plan& plan, const ShippedLibrary& shipped, const CharacteriseOptions& options, std::string label,
       std::ostream& progress)
    : plan_(plan), options_(options), progress_(progress), label_(std::move(label)) {
    build_ = fs::absolute(options.build).string();
    root_ = fs::absolute(options.root).string();
    thresholds_ = shipped.thresholds();
    waveform_ = shipped.driverWaveform();
    pool_ = std::make_unique<Pool>(workerCommand(options.program), options.jobs, build_ + "/runs", progress);
    if (!options.pending.empty()) pending_ = readPending(options.pending);

    // Lookups between points are held to half the unseen-points bound, to leave room for another simulator setup
    AccuracyBounds bounds = readAccuracy(root_ + "/spec/accuracy.toml");
    target_ = {0.5 * bounds.unseenPoints.relative, 0.5 * bounds.unseenPoints.absolute};
}

nlohmann::json Jobs::base(const Corner& corner, const CellDescription& cell, const std::string& kind,
                          const std::string& name, const std::string& pin) {
    std::string stem = build_ + "/jobs/" + corner.name + "/" + cell.name + "/" + safe(name) + "-" +
                       std::to_string(++count_);
    return {{"kind", kind},
            {"name", corner.name + " " + cell.name + " " + name},
            {"session", corner.process + " " + cell.name + " " + pin},
            {"kit", plan_.kit},
            {"library", plan_.library},
            {"cell_file", fs::absolute(cell.source).string()},
            {"corner", corner.name},
            {"cache", build_ + "/cache"},
            {"deck", root_ + "/decks/cell.sp"},
            {"output", stem + ".json"},
            {"job_file", stem + ".job.json"}};
}

std::vector<nlohmann::json> Jobs::leakage(const Corner& corner, const CellDescription& cell) {
    std::string pin = cell.output().name;
    std::vector<nlohmann::json> specs;
    for (const auto& stored : leakageVariants(cell)) {
        std::string name = stored ? std::string("leakage storing ") + (*stored ? "1" : "0") : "leakage";
        auto spec = base(corner, cell, "leakage", name, pin);
        spec["pin"] = pin;
        if (stored) {
            spec["stored"] = *stored;
            spec["session"] = spec["session"].get<std::string>() + " storing " + (*stored ? "1" : "0") + " " +
                              corner.name;
        }
        spec["leakage_of"] = corner.name + " " + cell.name;
        specs.push_back(spec);
    }
    return specs;
}

nlohmann::json Jobs::arc(const Corner& corner, const CellDescription& cell, const Arc& arc,
                         const std::vector<Place>& places, const std::vector<double>& loads) {
    char what[80];
    bool row = std::all_of(places.begin(), places.end(), [&](const Place& p) { return p.slew == places[0].slew; });
    bool column = std::all_of(places.begin(), places.end(), [&](const Place& p) { return p.load == places[0].load; });
    if (row) std::snprintf(what, sizeof what, " at %.4g ns", places[0].slew);
    else if (column) std::snprintf(what, sizeof what, " at %.4g pF", places[0].load);
    else what[0] = '\0';
    auto spec = base(corner, cell, "arc", arc.related_pin + "-" + arc.pin + what, arc.pin);
    spec["related_pin"] = arc.related_pin;
    spec["pin"] = arc.pin;
    for (const auto& place : places) spec["places"].push_back({{"slew", place.slew}, {"load", place.load}});
    spec["pilot_loads"] = {loads.front(), loads.back()};
    spec["thresholds"] = thresholds_;
    stimulus(spec, corner);
    return spec;
}

std::vector<nlohmann::json> Jobs::arcSpecs(const ArcWork& work, const std::vector<Place>& places,
                                           const std::vector<double>& loads) {
    std::vector<nlohmann::json> specs;
    bool apart = std::any_of(work.stored.begin(), work.stored.end(), [](const auto& value) { return value.has_value(); });
    for (size_t state = 0; state < (apart ? work.sides.size() : 1); ++state) {
        specs.push_back(arc(*work.corner, *work.cell, *work.arc, places, loads));
        if (!apart) continue;
        auto& spec = specs.back();
        spec["state"] = state;
        spec["name"] = spec["name"].get<std::string>() + " " + work.sides[state].when();
        if (work.stored[state])
            spec["session"] = spec["session"].get<std::string>() + " storing " + (*work.stored[state] ? "1" : "0") +
                              " " + work.corner->name;
    }
    for (auto& spec : specs) handPilots(work, spec);
    return specs;
}

// Hand a job the pilot runs that earlier jobs of its arc made at its slews and pilot loads, so that it takes
// them from its memory and does not ask the cache again
void Jobs::handPilots(const ArcWork& work, nlohmann::json& spec) {
    std::set<double> slews;
    for (const auto& place : spec.at("places")) slews.insert(place.at("slew").get<double>());
    nlohmann::json memory = nlohmann::json::array();
    for (const auto& [at, pilot] : work.pilots) {
        auto [state, rising, slew] = at;
        if (!slews.count(slew) || pilot.at("pilot_loads") != spec.at("pilot_loads")) continue;
        if (spec.contains("state") && spec.at("state").get<std::size_t>() != state) continue;
        for (const auto& run : pilot.at("runs")) memory.push_back(run);
    }
    if (!memory.empty()) spec["memory"] = memory;
}

nlohmann::json Jobs::extra(const Corner& corner, const CellDescription& cell, const std::string& kind,
                           const std::string& name, const std::string& pin) {
    auto spec = base(corner, cell, kind, name, pin);
    spec["thresholds"] = thresholds_;
    stimulus(spec, corner);
    return spec;
}

nlohmann::json Jobs::constraint(const Corner& corner, const CellDescription& cell, const Constraint& constraint,
                                bool rising, double relatedSlew, double constrainedSlew, double load) {
    const Pin& output = cell.output();
    std::string check = constraint.timing_type == "setup_falling" ? "setup" : "hold";
    char what[120];
    std::snprintf(what, sizeof what, "%s %s %s at %.4g ns, %.4g ns", check.c_str(), constraint.pin.c_str(),
                  rising ? "rise" : "fall", relatedSlew, constrainedSlew);
    auto spec = extra(corner, cell, "constraint", what, output.name);
    spec["related_pin"] = constraint.related_pin;
    spec["pin"] = constraint.pin;
    spec["output_pin"] = output.name;
    spec["check"] = check;
    spec["data_rising"] = rising;
    spec["related_slew"] = relatedSlew;
    spec["constrained_slew"] = constrainedSlew;
    spec["load"] = load;
    return spec;
}

nlohmann::json Jobs::pulse(const Corner& corner, const CellDescription& cell, const std::string& pin, double slew,
                           double load, bool data) {
    const Pin& output = cell.output();
    char what[80];
    std::snprintf(what, sizeof what, "min_pulse_width of %s at %.4g ns, %s %d", pin.c_str(), slew,
                  cell.latch->data_in.c_str(), data ? 1 : 0);
    auto spec = extra(corner, cell, "pulse", what, output.name);
    spec["session"] = spec["session"].get<std::string>() + " storing " + (data ? "0" : "1") + " " + corner.name;
    spec["data"] = data;
    spec["pin"] = pin;
    spec["data_pin"] = cell.latch->data_in;
    spec["output_pin"] = output.name;
    spec["slew"] = slew;
    spec["load"] = load;
    return spec;
}

std::vector<nlohmann::json> Jobs::tableSpecs(const ArcWork& work, const std::vector<Place>& places) {
    if (work.kind == ArcWork::Kind::Timing) return arcSpecs(work, places, work.refinement->loads());
    std::vector<nlohmann::json> specs;
    for (const auto& place : places) {
        for (bool edge : {true, false}) {
            if (work.kind == ArcWork::Kind::Constraint) {
                specs.push_back(constraint(*work.corner, *work.cell, *work.constraint, edge, place.slew, place.load,
                                           work.outputLoad));

                // Hand the bisection the lookup from the points around it, to start from a narrow bracket
                if (auto hint = storedLookup(work.store, 0, edge, work.refinement->slews(), work.refinement->loads(),
                                             place.slew, place.load, "value"))
                    specs.back()["hint"] = *hint * 1e9;
            } else
                specs.push_back(pulse(*work.corner, *work.cell, work.pulsePin, place.slew, work.outputLoad, edge));
        }
    }
    return specs;
}

std::vector<nlohmann::json> Jobs::step(ArcWork& work) {
    std::vector<nlohmann::json> specs;
    try {
        auto requests = work.refinement->advance(work.store);
        if (options_.wholeArcs && requests.size() > 1) {
            std::vector<Place> all;
            for (const auto& places : requests) all.insert(all.end(), places.begin(), places.end());
            requests = {all};
        }
        for (const auto& places : requests) {
            for (auto& spec : tableSpecs(work, places)) {
                owners_[spec.at("job_file").get<std::string>()] = &work;
                specs.push_back(std::move(spec));
            }
        }
    } catch (const std::exception& error) {
        miss(work, error.what());
    }
    work.outstanding = static_cast<int>(specs.size());
    return specs;
}

std::vector<nlohmann::json> Jobs::run(const std::vector<ArcWork*>& works, const std::vector<nlohmann::json>& others,
                                      const std::function<std::vector<ArcWork*>(ArcWork&)>& finished) {
    // Step each work, and the works its end starts again, until one asks for runs
    auto after = [&](ArcWork& work) {
        std::vector<nlohmann::json> more;
        std::vector<ArcWork*> next = {&work};
        while (!next.empty()) {
            ArcWork* current = next.back();
            next.pop_back();
            auto specsOf = step(*current);
            if (!specsOf.empty()) {
                more.insert(more.end(), specsOf.begin(), specsOf.end());
                continue;
            }
            if (!current->refinement->finished() || !finished) continue;
            try {
                for (ArcWork* again : finished(*current)) next.push_back(again);
            } catch (const JointMiss& error) {
                for (ArcWork* work : error.works) miss(*work, error.what());
            } catch (const std::exception& error) {
                miss(*current, error.what());
            }
        }
        return more;
    };
    std::vector<nlohmann::json> specs = others;
    std::vector<nlohmann::json> outputs(others.size());
    for (ArcWork* work : works) {
        auto more = after(*work);
        specs.insert(specs.end(), more.begin(), more.end());
    }

    std::vector<Job> pending;
    for (const auto& spec : specs) pending.push_back(writeJob(spec));
    std::string failed;
    auto follow = [&](std::size_t index, const JobResult& result) -> std::vector<Job> {
        if (result.status != 0) {
            failed += "\n  " + result.name + " (log " + result.log + ")";
            return {};
        }
        const nlohmann::json& spec = specs[index];
        nlohmann::json output;
        try {
            output = readJson(spec.at("output").get<std::string>());
            count(spec, output, result);
        } catch (const std::exception& error) {
            failed += "\n  " + result.name + ": " + error.what();
            return {};
        }
        if (index < others.size()) {
            outputs[index] = output;
            return {};
        }
        ArcWork& work = *owners_.at(spec.at("job_file").get<std::string>());
        try {
            storeOutput(work, spec, output);
        } catch (const std::exception& error) {
            failed += "\n  " + result.name + ": " + error.what();
            return {};
        }
        if (--work.outstanding > 0) return {};
        std::vector<Job> jobs;
        for (auto& more : after(work)) {
            jobs.push_back(writeJob(more));
            specs.push_back(std::move(more));
        }
        return jobs;
    };
    pool_->run(pending, follow);
    if (!failed.empty() || !failures_.empty()) {
        std::string text = label_ + ": jobs failed; finished runs stay cached:" + failed + failures_;
        failures_.clear();
        throw std::runtime_error(text);
    }
    return outputs;
}

void Jobs::storeOutput(ArcWork& work, const nlohmann::json& spec, const nlohmann::json& output) {
    if (work.kind == ArcWork::Kind::Timing) {
        std::vector<Place> asked;
        for (const auto& place : spec.at("places"))
            asked.push_back({place.at("slew").get<double>(), place.at("load").get<double>()});
        std::optional<std::size_t> onlyState;
        if (spec.contains("state")) onlyState = spec.at("state").get<std::size_t>();
        storePoints(work.store, asked, output.at("points"), onlyState);
        for (const auto& pilot : output.at("pilots"))
            work.pilots[{pilot.at("state").get<std::size_t>(), pilot.at("rising").get<bool>(),
                         pilot.at("slew").get<double>()}] = {{"pilot_loads", spec.at("pilot_loads")},
                                                             {"runs", pilot.at("runs")}};
        return;
    }
    double value = output.at("value").get<double>();
    if (!std::isfinite(value)) throw MeasureError("the bisection gave a value that is not finite");
    if (work.kind == ArcWork::Kind::Constraint) {
        work.store.put(0, spec.at("data_rising").get<bool>(), spec.at("related_slew").get<double>(),
                       spec.at("constrained_slew").get<double>(), {{"value", value * 1e-9}});
    } else {
        if (!(value > 0)) throw MeasureError("the pulse width is not positive");
        if (output.at("data") != spec.at("data")) throw MeasureError("the pulse width is of the other data level");
        double slew = spec.at("slew").get<double>();
        auto other = work.halfPulses.find(slew);
        if (other == work.halfPulses.end()) {
            work.halfPulses[slew] = value * 1e-9;
        } else {
            work.store.put(0, true, slew, 0.0, {{"value", std::max(other->second, value * 1e-9)}});
            work.halfPulses.erase(other);
        }
    }
}

bool Jobs::leftOutOf(const Corner& corner, const CellDescription& cell) const {
    return leftOut_.count({corner.name, cell.name}) > 0;
}

int Jobs::runs(const std::string& corner) const {
    return runs_.count(corner) ? static_cast<int>(runs_.at(corner).size()) : 0;
}

void Jobs::stimulus(nlohmann::json& spec, const Corner& corner) const {
    if (plan_.driver.empty()) {
        spec["waveform"] = waveform_;
        return;
    }
    auto found = drivers_.find(corner.name);
    if (found == drivers_.end()) throw std::runtime_error(corner.name + ": no driver record for its jobs");
    spec["drivers"] = found->second;
}

std::string Jobs::capacitanceFigure() const {
    return plan_.pinCapacitance == "swing" ? "swing_capacitance" : "capacitance";
}

void Jobs::record() {
    progress_ << label_ << ": " << pool_->stats().jobs << " jobs, " << tally_.simulated << " ngspice runs, "
              << tally_.cached << " taken from the cache, " << tally_.fromMemory << " from the jobs' memory, "
              << tally_.loads << " model loads" << std::endl;
    appendStats(build_ + "/runs/stats.jsonl", label_, pool_->stats(), tally_);
}

void Jobs::miss(const ArcWork& work, const std::string& what) {
    if (const PendingRow* row = leftOut(pending_, work.cell->name, work.corner->name)) {
        if (leftOut_.insert({work.corner->name, work.cell->name}).second)
            progress_ << work.label() << ": " << what << "; left out of " << work.corner->name << " (" << row->reason
                      << ")" << std::endl;
        return;
    }
    failures_ += "\n  " + work.label() + ": " + what;
}

void Jobs::count(const nlohmann::json& spec, const nlohmann::json& output, const JobResult& result) {
    std::string where = spec.at("output").get<std::string>();
    checkJobKeys(output, where);
    tally_.add(output, result, where);
    for (const auto& key : output.at("keys")) runs_[spec.at("corner").get<std::string>()].insert(key.get<std::string>());
}

}  // namespace spare

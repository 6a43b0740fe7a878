// Latch constraint bench

#include "characterise/latch.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>

#include "characterise/arc.h"
#include "characterise/bisect.h"
#include "characterise/driver.h"
#include "spice/deck.h"

namespace spare {

LatchSteps latchSteps(const BenchSettings& settings, double stop, double fineUntil) {
    if (!(stop > 0) || !std::isfinite(stop) || !std::isfinite(fineUntil))
        throw MeasureError("a latch run needs a positive window and a finite end of its race");
    double fine = stop / (2 * settings.points);
    LatchSteps steps{fine, {}};
    if (fineUntil >= stop) return steps;

    // ngspice restarts at a tenth of the gap after each breakpoint, so a gap of a few fine steps gives
    // about one time point a fine step; past the sources' room the whole run keeps the fine limit
    double gap = settings.latchBreakpointSteps * fine;
    auto count = static_cast<std::size_t>(std::ceil(std::max(fineUntil, gap) / gap));
    if (count > static_cast<std::size_t>(settings.breakpointSources * settings.sourceBreakpoints)) return steps;
    for (std::size_t i = 1; i <= count; ++i) steps.breakpoints.push_back(gap * static_cast<double>(i));
    steps.limit = stop / settings.latchTailPoints;
    return steps;
}

namespace {

// One transient of a latch bench over [0, stop] ns: the data, enable and output saved, each read back at
// its start level before the run. commands start with the bench's state lines.
template <typename Measure>
nlohmann::json latchTransient(JobContext& context, std::vector<std::string> commands, double stop, double step,
                              const std::vector<std::pair<std::string, double>>& starts, double load,
                              const std::vector<std::string>& figures, Measure measure) {
    const CellBench& bench = context.bench;
    commands.push_back("alter @cload[capacitance] = " + deckNumber(load * 1e-12));
    step *= 1e-9;
    RunState state;
    state.deck = context.deck;
    state.process = bench.corner.process;
    state.commands = commands;
    state.analysis = "tran " + deckNumber(step) + " " + deckNumber(stop * 1e-9) + " 0 " + deckNumber(step);
    state.ngspice = context.session->version();
    state.kit = bench.kit.version;
    std::vector<std::string> saves = bench.supplySaves();
    std::vector<Expect> expects = bench.supplyExpects();
    for (const auto& [pin, volts] : starts) {
        saves.push_back("v(" + pin + ")");
        expects.push_back({"v(" + pin + ")", volts});
    }
    expects.push_back({"@cload[capacitance]", load * 1e-12});
    return simulate(context, state, saves, bench.corner.temperature, expects, figures, measure);
}

struct Trial {
    bool passed = false;
    double delay = 0;  // ns, data threshold to Q threshold, when Q crossed
};

class ConstraintBench {
public:
    ConstraintBench(const nlohmann::json& job, JobContext& context)
        : context_(context), bench_(context.bench), data_(job.at("pin").get<std::string>()),
          enable_(job.at("related_pin").get<std::string>()), output_(job.at("output_pin").get<std::string>()),
          setup_(job.at("check").get<std::string>() == "setup"), rising_(job.at("data_rising").get<bool>()),
          dataSlew_(job.at("constrained_slew").get<double>()), enableSlew_(job.at("related_slew").get<double>()),
          load_(job.at("load").get<double>()),
          dataWave_(jobStimulus(job, context.bench.cell.name, data_).of(rising_)),
          enableWave_(jobStimulus(job, context.bench.cell.name, enable_).fall),
          thresholds_(job.at("thresholds").get<Thresholds>()) {
        if (job.contains("hint")) {
            const nlohmann::json& hint = job.at("hint");
            if (!hint.is_number() || !std::isfinite(hint.get<double>()))
                throw MeasureError("the bisection's hint is " + hint.dump() + ", not a finite number of ns");
            hint_ = hint.get<double>();
        }
        std::string check = job.at("check").get<std::string>();
        if (check != "setup" && check != "hold") throw std::runtime_error("constraint check must be setup or hold, not " + check);
        context.deck = bench_.deck(output_, job.at("deck").get<std::string>());
        dataDuration_ = dataWave_.duration(dataSlew_);
        enableDuration_ = enableWave_.duration(enableSlew_);
        dataMid_ = halfTime(dataWave_, dataSlew_);
        enableMid_ = halfTime(enableWave_, enableSlew_);
    }

    nlohmann::json run() {
        // Settling of Q through the open latch, the window doubled until it settles
        double settle = 4 * dataDuration_;
        for (int attempt = 0;; ++attempt) {
            Trial open = trial(0, settle, true);
            if (open.passed) {
                early_ = open.delay;
                break;
            }
            if (attempt == bench_.settings.pilotDoublings)
                throw MeasureError("Q did not follow " + data_ + " through the open latch within " +
                                   std::to_string(bench_.settings.pilotDoublings) + " doublings");
            settle *= 2;
        }
        // Judge each trial long after its last edge, so that a glitch that recovers is not read as a loss
        settle_ = std::max(2 * settle, 20 * early_);

        // Bracket: the data edge well clear of the enable edge on either side. A recorded edge's last few
        // percent can take longer than the rest of it, which would widen the bracket past 16 steps of 1 ps, so
        // each edge counts to 95% of its swing here.
        double reach = 2 * early_ + timeTo(dataWave_, dataSlew_, 0.95) + timeTo(enableWave_, enableSlew_, 0.95);
        double safe = reach, unsafe = -reach;
        auto passes = [&](double offset) {
            Trial result = trial(offset, settle_, false);
            return result.passed;
        };
        std::string what = std::string(setup_ ? "setup" : "hold") + " of " + data_ + (rising_ ? " rise" : " fall") +
                           " against " + enable_ + " fall";

        // Start from a bracket around the hint where it holds, which saves about half the trials; a bracket that
        // does not hold falls back to the wide one
        std::optional<BisectResult> narrow;
        if (hint_) {
            double margin = std::max(hintMargin, hintShare * std::fabs(*hint_));
            double high = std::min(*hint_ + margin, reach), low = std::max(*hint_ - margin, -reach);
            if (high > low && passes(high) && !passes(low)) {
                narrow = bisect(passes, high, low, {}, what);
                safe = high;
                unsafe = low;
            }
        }
        BisectResult result = narrow ? *narrow : bisect(passes, safe, unsafe, {}, what);
        *context_.progress << context_.name << ": " << what << " " << result.value << " ns after " << result.steps
                           << " steps, early delay " << early_ << " ns" << std::endl;
        return {{"value", result.value}, {"failing", result.failing}, {"steps", result.steps}, {"early_delay", early_},
                {"bracket", {safe, unsafe}}};
    }

private:
    JobContext& context_;
    const CellBench& bench_;
    std::string data_, enable_, output_;
    bool setup_, rising_;
    double dataSlew_, enableSlew_, load_;
    DriverWaveform dataWave_, enableWave_;
    Thresholds thresholds_;
    double dataDuration_ = 0, enableDuration_ = 0, dataMid_ = 0, enableMid_ = 0;
    double early_ = 0, settle_ = 0;
    std::optional<double> hint_;  // ns, the lookup from the table's points around this one
    static constexpr double hintMargin = 0.03;  // ns, half the narrow bracket at least
    static constexpr double hintShare = 0.15;   // of the hint, half the narrow bracket at least

    // One transient: the data edge offset ns toward the safe side of the enable's falling edge, or with
    // the latch held open
    Trial trial(double offset, double settle, bool open) {
        double vdd = bench_.corner.voltage;
        double lead = 0.05 + dataDuration_ + enableDuration_;

        // Place both edges by their 50% points: setup puts data before the enable, hold after it
        double dataAt = setup_ ? -offset : offset;
        double enableMid = lead + enableMid_ + std::max(0.0, -dataAt) + dataMid_;
        double dataMid = enableMid + dataAt;
        double last = std::max(enableMid - enableMid_ + enableDuration_, dataMid - dataMid_ + dataDuration_);
        double stop = last + settle;

        // Hold the race fine until Q has had three early delays after the last edge
        LatchSteps steps = latchSteps(bench_.settings, stop, open ? stop : last + 3 * early_);

        // Setup moves data to a new value through the open latch; hold changes data after it closed
        bool before = !rising_;
        auto dataPoints = edge(dataWave_, dataSlew_, vdd, rising_, dataMid - dataMid_);
        std::vector<std::string> commands = bench_.stateCommands(bench_.settings.gmin, steps.breakpoints);
        commands.push_back("alter @" + sourceOf(data_) + "[dc] = " + deckNumber(bench_.level(before)));
        for (auto& [time, volts] : dataPoints) time *= 1e-9;
        commands.push_back("alter @" + sourceOf(data_) + "[pwl] = " + pwlVector(dataPoints));
        if (open) {
            auto held = bench_.inputCommands(enable_, true);
            commands.insert(commands.end(), held.begin(), held.end());
        } else {
            commands.push_back("alter @" + sourceOf(enable_) + "[dc] = " + deckNumber(vdd));
            auto enablePoints = edge(enableWave_, enableSlew_, vdd, false, enableMid - enableMid_);
            for (auto& [time, volts] : enablePoints) time *= 1e-9;
            commands.push_back("alter @" + sourceOf(enable_) + "[pwl] = " + pwlVector(enablePoints));
        }
        bool after = rising_;
        bool holds = !setup_ && !open;
        std::vector<std::pair<std::string, double>> starts = {
            {data_, bench_.level(before)}, {enable_, vdd}, {output_, bench_.level(before)}};
        auto figures = latchTransient(context_, commands, stop, steps.limit, starts, load_, {"crossed", "delay", "end"},
                                      [&](const Waveforms& waves) {
            Trace data = waves.trace("v(" + data_ + ")");
            Trace output = waves.trace("v(" + output_ + ")");
            Edge toward = after ? Edge::Rise : Edge::Fall;
            double level = (after ? thresholds_.output_rise : thresholds_.output_fall) * vdd;
            double dataLevel = (rising_ ? thresholds_.input_rise : thresholds_.input_fall) * vdd;
            double last = output.time.back();
            double dataCross = crossing(data, dataLevel, rising_ ? Edge::Rise : Edge::Fall, 0, last);
            nlohmann::json result = {{"crossed", false}, {"delay", 0.0}, {"end", output.value.back()}};

            // Q that never crosses is an outcome of the trial, not a failed run
            try {
                double outputCross = crossing(output, level, toward, 0, last);
                result["crossed"] = true;
                result["delay"] = outputCross - dataCross;
            } catch (const MeasureError&) {
            }
            return result;
        });

        Trial result;
        double band = bench_.settings.settledBand * vdd;
        double end = figures.at("end").get<double>();
        bool crossed = figures.at("crossed").get<bool>();
        result.delay = figures.at("delay").get<double>() * 1e9;
        if (holds) {
            result.passed = !crossed && std::fabs(end - bench_.level(before)) <= band;
        } else {
            bool arrived = crossed && std::fabs(end - bench_.level(after)) <= band;
            result.passed = open ? arrived : arrived && result.delay <= 1.1 * early_;
        }
        return result;
    }
};

}  // namespace

nlohmann::json runConstraintJob(const nlohmann::json& job, JobContext& context) {
    ConstraintBench bench(job, context);
    nlohmann::json result = bench.run();
    result["check"] = job.at("check");
    result["data_rising"] = job.at("data_rising");
    return result;
}

namespace {

class PulseBench {
public:
    PulseBench(const nlohmann::json& job, JobContext& context)
        : context_(context), bench_(context.bench), enable_(job.at("pin").get<std::string>()),
          data_(job.at("data_pin").get<std::string>()), output_(job.at("output_pin").get<std::string>()),
          slew_(job.at("slew").get<double>()), load_(job.at("load").get<double>()),
          stimulus_(jobStimulus(job, context.bench.cell.name, enable_)) {
        // A plain operating point with the enable low may settle at either value, so the stored one is steered
        bool data = job.at("data").get<bool>();
        context.deck = bench_.storedDeck(output_, job.at("deck").get<std::string>(), !data);
        riseDuration_ = stimulus_.rise.duration(slew_);
        fallDuration_ = stimulus_.fall.duration(slew_);
        riseMid_ = halfTime(stimulus_.rise, slew_);
        fallMid_ = halfTime(stimulus_.fall, slew_);
        duration_ = narrowestPulse(stimulus_, slew_);
    }

    // Width for one stored value, and whether the ramps set it
    std::pair<double, bool> width(bool data) {
        std::string what = "min_pulse_width of " + enable_ + " with " + data_ + (data ? " high" : " low");

        // Find a pulse long enough, its tail long enough for Q to settle
        double safe = 2 * duration_ + 0.1;
        bool found = false;
        for (int attempt = 0; attempt <= bench_.settings.pilotDoublings && !found; ++attempt) {
            settle_ = safe;
            found = stores(data, safe);
            if (!found) safe *= 2;
        }
        if (!found)
            throw MeasureError(what + ": the latch does not store after a pulse of " + std::to_string(safe) + " ns");
        settle_ = 4 * safe;

        // The narrowest pulse the ramps allow may store already
        if (stores(data, duration_)) return {duration_, true};
        BisectResult result = bisect([&](double width) { return stores(data, width); }, safe, duration_, {}, what);
        *context_.progress << context_.name << ": " << what << " " << result.value << " ns after " << result.steps
                           << " steps" << std::endl;
        return {result.value, false};
    }

private:
    JobContext& context_;
    const CellBench& bench_;
    std::string enable_, data_, output_;
    double slew_, load_;
    Stimulus stimulus_;
    double riseDuration_ = 0, fallDuration_ = 0, riseMid_ = 0, fallMid_ = 0, settle_ = 0;
    double duration_ = 0;  // the narrowest width: the falling edge starts where the rising one ends

    // The latch holds !data, then the enable pulses high for width ns between its 50% points
    bool stores(bool data, double width) {
        double vdd = bench_.corner.voltage;
        double rise = 0.05 + riseDuration_;
        double fall = rise + width;
        double stop = fall - fallMid_ + fallDuration_ + settle_;

        auto up = edge(stimulus_.rise, slew_, vdd, true, rise - riseMid_);
        auto down = edge(stimulus_.fall, slew_, vdd, false, fall - fallMid_);
        std::vector<std::pair<double, double>> points = up;
        // At the narrowest width the falling ramp starts where the rising one ends
        for (size_t i = 1; i < down.size(); ++i) {
            double gap = down[i].first - points.back().first;
            if (i == 1 && std::fabs(gap) <= 1e-6 * duration_) continue;
            if (!(gap > 0)) throw MeasureError("pulse of " + std::to_string(width) + " ns is narrower than its ramps");
            points.push_back(down[i]);
        }
        for (auto& [time, volts] : points) time *= 1e-9;

        std::vector<std::string> commands = bench_.stateCommands(bench_.settings.gmin);
        auto held = bench_.inputCommands(data_, data);
        commands.insert(commands.end(), held.begin(), held.end());
        commands.push_back("alter @" + sourceOf(enable_) + "[dc] = 0");
        commands.push_back("alter @" + sourceOf(enable_) + "[pwl] = " + pwlVector(points));
        std::vector<std::pair<std::string, double>> starts = {
            {data_, bench_.level(data)}, {enable_, 0.0}, {output_, bench_.level(!data)}};
        auto figures = latchTransient(context_, commands, stop, latchSteps(bench_.settings, stop, stop).limit, starts,
                                      load_, {"end"}, [&](const Waveforms& waves) {
            return nlohmann::json{{"end", waves.trace("v(" + output_ + ")").value.back()}};
        });
        return std::fabs(figures.at("end").get<double>() - bench_.level(data)) <= bench_.settings.settledBand * vdd;
    }
};

}  // namespace

nlohmann::json runPulseJob(const nlohmann::json& job, JobContext& context) {
    PulseBench bench(job, context);
    bool data = job.at("data").get<bool>();
    auto [width, rampLimited] = bench.width(data);
    return {{"value", width}, {"data", data}, {"ramp_limited", rampLimited}};
}

double widerPulse(const nlohmann::json& low, const nlohmann::json& high) {
    auto width = [](const nlohmann::json& output, bool data) {
        if (!output.is_object() || !output.contains("data") || output.at("data") != data || !output.contains("value"))
            throw MeasureError(std::string("a pulse width of data ") + (data ? "high" : "low") + " is missing");
        double value = output.at("value").get<double>();
        if (!std::isfinite(value) || !(value > 0))
            throw MeasureError(std::string("the pulse width of data ") + (data ? "high" : "low") + " is " +
                               std::to_string(value) + " ns, not a positive number");
        return value;
    };
    return std::max(width(low, false), width(high, true));
}

}  // namespace spare

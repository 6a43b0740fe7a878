// Direct checks of the scaled corners

#include "scale/scaling.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <sstream>

#include "jobs/files.h"
#include "plan/accuracy.h"
#include "plan/pending.h"
#include "scale/anchor_tables.h"
#include "scale/verify.h"

namespace fs = std::filesystem;

namespace spare {

namespace {

// The verify class of a timing table: a latch's arcs are classes of their own
std::string classOf(const CellDescription& cell, const ArcTables& arc, const std::string& table) {
    if (!cell.latch) return table;
    if (arc.related_pin == cell.latch->data_in) return "latch_data_arc";
    if (arc.related_pin == cell.latch->enable) return "latch_enable_arc";
    throw std::runtime_error(cell.source + ": the latch has an arc from " + arc.related_pin +
                             ", which is neither its data_in nor its enable");
}

// Where a verify row lies, in the units of its table
std::string placeText(const VerifyRow& row) {
    if (row.arcClass != "constraint") return format("%.4g ns, ", row.slew) + format("%.4g pF", row.load);
    if (row.table.rfind("min_pulse_width", 0) == 0) return format("%.4g ns", row.slew);
    return format("%.4g ns, ", row.slew) + format("%.4g ns", row.load);
}

// An error as a percentage, or in ps for a constraint, which can lie near zero
std::string errorText(const std::string& arcClass, double relative, double absolute) {
    if (arcClass == "constraint") return format("%.2f ps", absolute * 1e3);
    return percent(relative);
}

}  // namespace

// Each place once: small axes give the same centre more than once, and a centre in the last interval is
// named so
static std::vector<VerifyPlace> uniquePlaces(const std::vector<VerifyPlace>& places) {
    std::vector<VerifyPlace> unique;
    for (const auto& place : places) {
        auto same = std::find_if(unique.begin(), unique.end(), [&](const VerifyPlace& other) {
            return other.slew == place.slew && other.load == place.load;
        });
        if (same == unique.end()) unique.push_back(place);
        else if (place.place == "last_interval") same->place = place.place;
    }
    return unique;
}

std::vector<VerifyPlace> verifyPlaces(const std::vector<double>& slews) {
    if (slews.size() < 2) throw std::runtime_error("a table to verify needs two points");
    auto centre = [&](size_t cell) {
        char text[32];
        std::snprintf(text, sizeof text, "%.6g", 0.5 * (slews[cell] + slews[cell + 1]));
        return std::strtod(text, nullptr);
    };
    size_t last = slews.size() - 1;
    return uniquePlaces({{slews[0], 0, "grid"},
                         {slews[last / 2], 0, "grid"},
                         {slews[last], 0, "grid"},
                         {centre(0), 0, "off_grid"},
                         {centre((slews.size() - 2) / 2), 0, "off_grid"},
                         {centre(last - 1), 0, "last_interval"}});
}

std::vector<VerifyPlace> verifyPlaces(const std::vector<double>& slews, const std::vector<double>& loads) {
    if (slews.size() < 2 || loads.size() < 2) throw std::runtime_error("a table to verify needs two points per axis");
    auto centre = [](const std::vector<double>& axis, size_t cell) {
        char text[32];
        std::snprintf(text, sizeof text, "%.6g", 0.5 * (axis[cell] + axis[cell + 1]));
        return std::strtod(text, nullptr);
    };
    size_t lastSlew = slews.size() - 1, lastLoad = loads.size() - 1;
    size_t midSlew = lastSlew / 2, midLoad = lastLoad / 2;
    size_t midSlewCell = (slews.size() - 2) / 2, midLoadCell = (loads.size() - 2) / 2;
    return uniquePlaces({{slews[0], loads[0], "grid"},
                         {slews[midSlew], loads[midLoad], "grid"},
                         {slews[lastSlew], loads[lastLoad], "grid"},
                         {centre(slews, 0), centre(loads, 0), "off_grid"},
                         {centre(slews, midSlewCell), centre(loads, midLoadCell), "off_grid"},
                         {centre(slews, lastSlew - 1), centre(loads, 0), "last_interval"},
                         {centre(slews, 0), centre(loads, lastLoad - 1), "last_interval"},
                         {centre(slews, lastSlew - 1), centre(loads, lastLoad - 1), "last_interval"}});
}

bool verifyCorner(const Plan& plan, const Kit& kit, const Corner& scaled, const std::vector<CellDescription>& cells,
                  const CharacteriseOptions& characterise, const ScalingOptions& options, std::ostream& progress) {
    AnchorPair anchors = anchorsOf(plan, scaled);
    AccuracyBounds bounds = readAccuracy(options.root + "/spec/accuracy.toml");
    auto pending = readPending(options.pending);

    // The scaled tables and the fixed points of each
    std::vector<CellTables> tables;
    std::vector<PointRequest> requests;
    std::vector<std::vector<VerifyPlace>> places;
    std::vector<const ArcTables*> requestTables;
    for (const auto& cell : cells) {
        std::string path = options.build + "/tables/" + scaled.name + "/" + cell.name + ".json";
        if (!fs::exists(path)) throw std::runtime_error(path + " is missing: run spare-corner scale first");
        tables.push_back(readCellTables(path));
    }
    for (size_t k = 0; k < cells.size(); ++k) {
        for (const auto& arcTables : tables[k].arcs) {
            PointRequest request;
            request.cell = &cells[k];
            request.arc = &arcOf(cells[k], arcTables);
            request.loads = arcTables.index_2;
            places.push_back(verifyPlaces(arcTables.index_1, arcTables.index_2));
            for (const auto& place : places.back()) request.points.push_back({place.slew, place.load});
            requests.push_back(request);
            requestTables.push_back(&arcTables);
        }
    }

    // Setup, hold and pulse width of each latch at the same kind of places, at its data arc's lightest load
    std::vector<ConstraintRequest> constraintRequests;
    std::vector<std::vector<VerifyPlace>> constraintPlaces;
    std::vector<const ConstraintTables*> constraintTables;
    std::vector<PulseRequest> pulseRequests;
    std::vector<std::vector<VerifyPlace>> pulsePlaces;
    std::vector<const PulseTables*> pulseTables;
    for (size_t k = 0; k < cells.size(); ++k) {
        const CellDescription& cell = cells[k];
        if (!cell.latch) continue;
        double load = 0;
        for (const auto& arcTables : tables[k].arcs)
            if (arcTables.related_pin == cell.latch->data_in) load = arcTables.index_2.front();
        if (!(load > 0)) throw std::runtime_error(cell.name + ": the scaled tables hold no arc from " + cell.latch->data_in);
        for (const auto& constraint : tables[k].constraints) {
            const Constraint* described = nullptr;
            for (const auto& entry : cell.constraints)
                if (entry.timing_type == constraint.timing_type && entry.pin == constraint.pin) described = &entry;
            if (!described) throw std::runtime_error(cell.name + ": no " + constraint.timing_type + " of " + constraint.pin);
            for (bool rising : {true, false}) {
                ConstraintRequest request{&cell, described, rising, load, {}};
                constraintPlaces.push_back(verifyPlaces(constraint.index_1, constraint.index_2));
                for (const auto& place : constraintPlaces.back()) request.points.push_back({place.slew, place.load});
                constraintRequests.push_back(request);
                constraintTables.push_back(&constraint);
            }
        }
        for (const auto& pulse : tables[k].pulses) {
            PulseRequest request{&cell, pulse.pin, load, {}};
            pulsePlaces.push_back(verifyPlaces(pulse.index_1));
            for (const auto& place : pulsePlaces.back()) request.slews.push_back(place.slew);
            pulseRequests.push_back(request);
            pulseTables.push_back(&pulse);
        }
    }
    DirectPoints direct = runDirectPoints(plan, kit, scaled, cells, requests, characterise, progress,
                                          constraintRequests, pulseRequests);

    // Rows of the verify file
    std::vector<VerifyRow> rows;
    for (size_t r = 0; r < requests.size(); ++r) {
        const ArcTables& arcTables = *requestTables[r];
        const auto& points = direct.arcs[r].at("points");
        for (size_t p = 0; p < places[r].size(); ++p) {
            for (const auto& table : timingTables) {
                VerifyRow row;
                row.cell = requests[r].cell->name;
                row.arc = arcTables.related_pin + "-" + arcTables.pin;
                row.table = table;
                row.arcClass = classOf(*requests[r].cell, arcTables, table);
                row.place = places[r][p].place;
                row.slew = places[r][p].slew;
                row.load = places[r][p].load;
                row.scaled = bilinear(arcTables.index_1, arcTables.index_2, tableOf(arcTables, table), row.slew, row.load);
                row.direct = points.at(p).at(table).get<double>();
                rows.push_back(row);
            }
        }
    }
    for (size_t r = 0; r < constraintRequests.size(); ++r) {
        const ConstraintTables& constraint = *constraintTables[r];
        bool rising = constraintRequests[r].rising;
        for (size_t p = 0; p < constraintPlaces[r].size(); ++p) {
            VerifyRow row;
            row.cell = constraintRequests[r].cell->name;
            row.arc = constraint.related_pin + "-" + constraint.pin;
            row.table = constraint.timing_type + (rising ? "/rise_constraint" : "/fall_constraint");
            row.arcClass = "constraint";
            row.place = constraintPlaces[r][p].place;
            row.slew = constraintPlaces[r][p].slew;
            row.load = constraintPlaces[r][p].load;
            row.scaled = bilinear(constraint.index_1, constraint.index_2,
                                  rising ? constraint.rise_constraint : constraint.fall_constraint, row.slew, row.load);
            row.direct = direct.constraints[r].at(p);
            rows.push_back(row);
        }
    }
    for (size_t r = 0; r < pulseRequests.size(); ++r) {
        const PulseTables& pulse = *pulseTables[r];
        for (size_t p = 0; p < pulsePlaces[r].size(); ++p) {
            VerifyRow row;
            row.cell = pulseRequests[r].cell->name;
            row.arc = pulse.pin;
            row.table = "min_pulse_width/rise_constraint";
            row.arcClass = "constraint";
            row.place = pulsePlaces[r][p].place;
            row.slew = pulsePlaces[r][p].slew;
            row.load = 0;
            Matrix column;
            for (double width : pulse.high) column.push_back({width});
            row.scaled = bilinear(pulse.index_1, {0.0}, column, row.slew, 0.0);
            row.direct = direct.pulses[r].at(p);
            rows.push_back(row);
        }
    }
    std::string csv = options.build + "/verify/" + scaled.name + ".csv";
    fs::create_directories(fs::path(csv).parent_path());
    writeVerifyCsv(csv, "spare-corner verify " + plan.path + ": " + scaled.name + " scaled from " + anchors.low.name +
                            " and " + anchors.high.name + " against direct ngspice runs at " + scaled.name, rows);

    // Unseen points: worst per class, and each cell against the list
    bool passed = true;
    auto classes = judgeClasses(rows, bounds.unseenPoints);
    auto cellResults = judgeCells(rows, bounds.unseenPoints);
    std::vector<std::string> lines;
    for (const auto& result : cellResults) {
        const VerifyRow& worst = rows[result.worstRow];
        char text[320];
        std::snprintf(text, sizeof text, "%s: worst %s %s at %s: scaled %.5g ns against %.5g ns direct, %s (%.2f of the bound)",
                      result.cell.c_str(), worst.arc.c_str(), worst.table.c_str(), placeText(worst).c_str(),
                      worst.scaled, worst.direct,
                      errorText(worst.arcClass, result.worstError, result.worstAbsolute).c_str(), result.worstShare);
        bool listed = leftOut(pending, result.cell, scaled.name) != nullptr;
        std::string verdict = result.holds ? "holds" : listed ? "misses, listed and left out" : "MISSES, not listed";
        if (!result.holds && !listed) passed = false;
        lines.push_back(std::string(text) + ": " + verdict);
        progress << scaled.name << " unseen points: " << lines.back() << std::endl;
    }

    // Scaled leakage against the direct operating points, as currents
    struct LeakageLine {
        std::string cell, when;
        double scaled = 0, direct = 0;
        bool holds = true;
    };
    std::vector<LeakageLine> leakage;
    for (size_t k = 0; k < cells.size(); ++k) {
        const auto& states = direct.leakage.at(cells[k].name).at("leakage");
        if (tables[k].leakage.empty())
            throw std::runtime_error(cells[k].name + ": the scaled tables hold no leakage state to check");
        for (const auto& state : tables[k].leakage) {
            LeakageLine line{cells[k].name, state.when, state.power * 1e-9 / scaled.voltage, 0, true};
            bool found = false;
            for (const auto& measured : states) {
                if (measured.at("when") != state.when) continue;
                line.direct = measured.at("power").get<double>() * 1e-9 / scaled.voltage;
                found = true;
            }
            if (!found) throw std::runtime_error(cells[k].name + ": no direct leakage run of state " + state.when);
            line.holds = bounds.leakage.holds(line.scaled, line.direct);
            passed &= line.holds;
            progress << scaled.name << " leakage " << cells[k].name << " " << state.when << ": scaled "
                     << line.scaled * 1e12 << " pA against " << line.direct * 1e12 << " pA direct"
                     << (line.holds ? "" : ": MISSES") << std::endl;
            leakage.push_back(line);
        }
    }

    // Report
    int lowRuns = readJson(options.build + "/tables/" + anchors.low.name + "/runs.json").at("distinct_runs");
    int highRuns = readJson(options.build + "/tables/" + anchors.high.name + "/runs.json").at("distinct_runs");
    std::ostringstream out;
    out << "# Scaled corner " << scaled.name << " against direct runs\n\n";
    out << "This file is generated by `spare-corner verify " << plan.path << "` (src/scale/verify_corner.cpp); regenerate it "
        << "with that command and copy build/reports/verify_" << scaled.name << ".md here. The histograms come from "
        << "`scripts/error_histograms.py build/verify/" << scaled.name << ".csv`.\n\n";
    out << scaled.name << " was scaled entry by entry from the anchors " << anchors.low.name << " and "
        << anchors.high.name << " by similarity in g_arc, the sum of g(V) over each arc's stage devices: each anchor's "
        << "own table is read at the slew times g_arc(anchor)/g_arc(" << scaled.name << ") and the value divided by that "
        << "ratio, and the two estimates are joined linearly in ln g_arc, with no simulator run. Its tables rest on "
        << lowRuns << " distinct ngspice runs at " << anchors.low.name << " and " << highRuns << " at "
        << anchors.high.name << " (transients and leakage operating points). After its library was written, "
        << direct.runs << " distinct direct runs at " << scaled.name << " gave the reference: on every arc, three grid points, "
        << "the centres of the first and the middle grid cell, and three centres in the last interval of the slew "
        << "axis, the load axis and both, each at both input edges. A latch's setup and hold, scaled by the same "
        << "similarity in g_arc of its data arc with both transitions rescaled and joined linearly in g_arc, were bisected "
        << "at the same kind of places of their tables, and its pulse width, the larger of its ramps' own width and the "
        << "scaled width, at three slews of its axis and the centres of the first, middle and last intervals. The bound is "
        << format("%g", 100 * bounds.unseenPoints.relative) << "% or " << format("%g", bounds.unseenPoints.absolute * 1e3)
        << " ps, whichever is larger, at the worst point of each class.\n\n";
    out << "Errors of the constraint class are given in ps, because a setup or hold can lie near zero.\n\n";
    out << "| class | points | worst error | median error | worst point | verdict |\n|---|---|---|---|---|---|\n";
    for (const auto& result : classes) {
        const VerifyRow& worst = rows[result.worstRow];
        out << "| " << result.arcClass << " | " << result.points << " | "
            << errorText(result.arcClass, result.worstError, result.worstAbsolute) << " | "
            << errorText(result.arcClass, result.medianError, result.medianAbsolute) << " | " << worst.cell << " "
            << worst.arc << " " << worst.table << " at " << placeText(worst) << ", " << worst.place << " | "
            << (result.holds ? "holds" : "misses") << " |\n";
    }
    out << "\n| cell | worst point |\n|---|---|\n";
    for (const auto& line : lines) {
        size_t colon = line.find(": ");
        out << "| " << line.substr(0, colon) << " | " << line.substr(colon + 2) << " |\n";
    }
    out << "\nLeakage of each state, scaled in ln P against ln of V·I_leak(V) of the output stage's off device, "
        << "against a direct operating point at " << scaled.name << ", to " << format("%g", 100 * bounds.leakage.relative)
        << "% or " << format("%g", bounds.leakage.absolute * 1e12) << " pA:\n\n";
    out << "| cell | state | scaled (pA) | direct (pA) | error | verdict |\n|---|---|---|---|---|---|\n";
    for (const auto& line : leakage) {
        out << "| " << line.cell << " | " << line.when << " | " << format("%.4g", line.scaled * 1e12) << " | "
            << format("%.4g", line.direct * 1e12) << " | " << percent(std::fabs(line.scaled / line.direct - 1)) << " | "
            << (line.holds ? "holds" : "misses") << " |\n";
    }
    std::string report = options.build + "/reports/verify_" + scaled.name + ".md";
    writeText(report, out.str());
    progress << scaled.name << ": verify file " << csv << ", report " << report << std::endl;

    // A library that holds an unlisted miss is not published
    if (!passed) {
        fs::remove_all(options.build + "/lib/" + scaled.name);
        progress << scaled.name << ": library removed, it holds a miss that the pending list does not name" << std::endl;
    }
    return passed;
}

}  // namespace spare

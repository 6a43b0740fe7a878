// Device parameter extraction
#include "devices/fit.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <set>
#include <sstream>

#include <Eigen/Dense>

#include "jobs/files.h"

namespace spare {

namespace {

constexpr double voltageTolerance = 1e-9;  // V
constexpr double notANumber = std::numeric_limits<double>::quiet_NaN();

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string sweepName(const Sweep& sweep) { return "sweep at V_DS = " + number(sweep.vds) + " V"; }

std::string pointName(const Sweep& sweep, size_t index) {
    return "point " + std::to_string(index) + " (V_GS = " + number(sweep.vgs[index]) + " V)";
}

Steepest leastFactor(const std::vector<double>& factors, const std::string& where) {
    Steepest steepest;
    bool found = false;
    for (size_t i = 0; i < factors.size(); ++i) {
        if (!std::isfinite(factors[i]) || !(factors[i] > 0)) continue;
        if (!found || factors[i] < steepest.n) {
            steepest.n = factors[i];
            steepest.index = i;
            found = true;
        }
    }
    if (!found) throw FitError(where + ": no point has a positive local slope");
    return steepest;
}

// V_GS at which the sweep reaches ln I = level, linear in ln I between the bracketing points
double crossing(const Sweep& sweep, double level) {
    for (size_t i = 0; i + 1 < sweep.vgs.size(); ++i) {
        double a = std::log(sweep.current[i]);
        double b = std::log(sweep.current[i + 1]);
        if (level < std::min(a, b) || level > std::max(a, b)) continue;
        if (a == b) return sweep.vgs[i];
        return sweep.vgs[i] + (level - a) / (b - a) * (sweep.vgs[i + 1] - sweep.vgs[i]);
    }
    throw FitError(sweepName(sweep) + " does not reach " + number(std::exp(level)) + " A");
}

struct Minimum {
    Eigen::VectorXd x;
    double cost = 0;
    bool converged = false;
};

using Residuals = std::function<bool(const Eigen::VectorXd&, Eigen::VectorXd&)>;

// Levenberg-Marquardt with Marquardt's diagonal scaling and a central-difference Jacobian. A point
// where no step lowers the cost, even at the largest damping, counts as converged.
Minimum levenbergMarquardt(const Residuals& residuals, Eigen::VectorXd x, size_t count, int iterations) {
    Minimum result;
    result.x = x;
    Eigen::VectorXd r(count);
    if (!residuals(x, r)) return result;
    double cost = 0.5 * r.squaredNorm();
    double lambda = 1e-3;
    Eigen::MatrixXd jacobian(count, x.size());
    Eigen::VectorXd plus(count), minus(count), trial(count);

    for (int iteration = 0; iteration < iterations; ++iteration) {
        // Differentiate numerically
        for (int k = 0; k < x.size(); ++k) {
            double step = 1e-6 * std::max(1.0, std::fabs(x[k]));
            Eigen::VectorXd up = x, down = x;
            up[k] += step;
            down[k] -= step;
            if (!residuals(up, plus) || !residuals(down, minus)) return result;
            jacobian.col(k) = (plus - minus) / (2 * step);
        }
        Eigen::MatrixXd normal = jacobian.transpose() * jacobian;
        Eigen::VectorXd gradient = jacobian.transpose() * r;
        Eigen::VectorXd scale = normal.diagonal().cwiseMax(1e-12 * std::max(1.0, normal.diagonal().maxCoeff()));

        // Raise the damping until a step lowers the cost
        bool stepped = false;
        Eigen::VectorXd delta;
        double previous = cost;
        while (lambda <= 1e12) {
            Eigen::MatrixXd damped = normal;
            damped.diagonal() += lambda * scale;
            delta = damped.ldlt().solve(-gradient);
            if (delta.allFinite()) {
                Eigen::VectorXd candidate = x + delta;
                if (residuals(candidate, trial)) {
                    double trialCost = 0.5 * trial.squaredNorm();
                    if (trialCost < cost) {
                        x = candidate;
                        r = trial;
                        cost = trialCost;
                        lambda = std::max(lambda * 0.3, 1e-12);
                        stepped = true;
                        break;
                    }
                }
            }
            lambda *= 10;
        }
        result.x = x;
        result.cost = cost;
        if (!stepped) {
            result.converged = true;
            return result;
        }

        // Stop when the step or the gain is at rounding level
        bool smallGain = previous - cost <= 1e-14 * previous;
        bool smallStep = delta.cwiseAbs().maxCoeff() <= 1e-12 * (1 + x.cwiseAbs().maxCoeff());
        if (smallGain || smallStep) {
            result.converged = true;
            return result;
        }
    }
    return result;
}

struct CsvRow {
    int line = 0;
    std::vector<double> values;  // in the order of the requested columns
};

std::vector<CsvRow> readCsv(const std::string& path, const std::vector<std::string>& columns) {
    std::ifstream file(path);
    if (!file) throw FitError("cannot read " + path);

    std::vector<CsvRow> rows;
    std::vector<size_t> positions;
    size_t fieldCount = 0;
    bool header = false;
    std::string line;
    int lineNumber = 0;
    while (std::getline(file, line)) {
        ++lineNumber;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::string where = path + ":" + std::to_string(lineNumber);
        if (line.find_first_not_of(" \t") == std::string::npos) continue;

        // Locate the columns in the header
        if (!header) {
            if (line[line.find_first_not_of(" \t")] == '#') continue;
            std::vector<std::string> names = csvFields(line);
            for (const auto& column : columns) {
                auto found = std::find(names.begin(), names.end(), column);
                if (found == names.end()) throw FitError(where + ": column " + column + " is missing");
                if (std::count(names.begin(), names.end(), column) > 1)
                    throw FitError(where + ": column " + column + " appears twice");
                positions.push_back(found - names.begin());
            }
            fieldCount = names.size();
            header = true;
            continue;
        }

        // Parse one data line
        if (line[line.find_first_not_of(" \t")] == '#')
            throw FitError(where + ": comment after the header line");
        std::vector<std::string> fields = csvFields(line);
        if (fields.size() != fieldCount)
            throw FitError(where + ": " + std::to_string(fields.size()) + " fields, the header has " +
                           std::to_string(fieldCount));
        CsvRow row;
        row.line = lineNumber;
        for (size_t c = 0; c < columns.size(); ++c) {
            const std::string& text = fields[positions[c]];
            char* stop = nullptr;
            double value = std::strtod(text.c_str(), &stop);
            if (text.empty() || *stop != '\0') throw FitError(where + ": " + columns[c] + " is not a number");
            if (!std::isfinite(value)) throw FitError(where + ": " + columns[c] + " is not finite");
            row.values.push_back(value);
        }
        rows.push_back(row);
    }
    if (file.bad()) throw FitError("cannot read " + path);
    if (!header) throw FitError(path + ": no header line");
    if (rows.empty()) throw FitError(path + ": no data line");
    return rows;
}

std::string formatted(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

void writeText(const std::string& path, const std::string& comment, const std::string& body) {
    std::ostringstream text;
    if (!comment.empty()) {
        std::istringstream lines(comment);
        std::string line;
        while (std::getline(lines, line)) text << "# " << line << '\n';
    }
    text << body;

    std::string temporary = path + ".tmp";
    {
        std::ofstream file(temporary);
        if (!file) throw FitError("cannot write " + temporary);
        file << text.str();
        if (!file) throw FitError("cannot write " + temporary);
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0)
        throw FitError("cannot rename " + temporary + " to " + path);
}

}  // namespace

void checkSweep(const Sweep& sweep, const std::string& where) {
    if (!std::isfinite(sweep.vds)) throw FitError(where + ": V_DS is not finite");
    if (sweep.vgs.size() != sweep.current.size())
        throw FitError(where + ": " + std::to_string(sweep.vgs.size()) + " V_GS values against " +
                       std::to_string(sweep.current.size()) + " currents");
    if (sweep.vgs.size() < 3)
        throw FitError(where + ": " + std::to_string(sweep.vgs.size()) + " points, at least 3 are needed");
    for (size_t i = 0; i < sweep.vgs.size(); ++i) {
        if (!std::isfinite(sweep.vgs[i])) throw FitError(where + ": point " + std::to_string(i) + ": V_GS is not finite");
        if (!std::isfinite(sweep.current[i])) throw FitError(where + ": " + pointName(sweep, i) + ": current is not finite");
        if (!(sweep.current[i] > 0)) throw FitError(where + ": " + pointName(sweep, i) + ": current is not positive");
        if (i > 0 && !(sweep.vgs[i] > sweep.vgs[i - 1]))
            throw FitError(where + ": " + pointName(sweep, i) + ": V_GS does not ascend");
    }
}

std::vector<double> localSlopeFactors(const Sweep& sweep, double ut, double span) {
    checkSweep(sweep, sweepName(sweep));
    if (!(ut > 0) || !(span > 0)) throw FitError("local slope needs a positive U_T and span");

    size_t count = sweep.vgs.size();
    std::vector<double> factors(count, notANumber);
    double half = span / 2 + voltageTolerance;
    size_t first = 0, last = 0;
    for (size_t i = 0; i < count; ++i) {
        // Slide the span to centre on this point
        while (sweep.vgs[i] - sweep.vgs[first] > half) ++first;
        while (last < count && sweep.vgs[last] - sweep.vgs[i] <= half) ++last;
        size_t points = last - first;
        if (points < 3) continue;

        // Regress ln I on V_GS
        double meanV = 0, meanL = 0;
        for (size_t j = first; j < last; ++j) {
            meanV += sweep.vgs[j];
            meanL += std::log(sweep.current[j]);
        }
        meanV /= points;
        meanL /= points;
        double sxx = 0, sxy = 0;
        for (size_t j = first; j < last; ++j) {
            double dv = sweep.vgs[j] - meanV;
            sxx += dv * dv;
            sxy += dv * (std::log(sweep.current[j]) - meanL);
        }
        double slope = sxy / sxx;
        if (std::isfinite(slope) && slope > 0) factors[i] = 1 / (ut * slope);
    }
    return factors;
}

Steepest steepestSlope(const Sweep& sweep, double ut, const FitSettings& settings) {
    return leastFactor(localSlopeFactors(sweep, ut, settings.slopeSpan), sweepName(sweep));
}

double diblFactor(const Sweep& low, const Sweep& high, double current) {
    checkSweep(low, sweepName(low));
    checkSweep(high, sweepName(high));
    double step = high.vds - low.vds;
    if (!(step > 0))
        throw FitError("the V_DS step from " + number(low.vds) + " V to " + number(high.vds) + " V is not positive");
    if (!std::isfinite(current) || !(current > 0))
        throw FitError("σ needs a positive current, not " + number(current) + " A");
    double level = std::log(current);
    return (crossing(low, level) - crossing(high, level)) / step;
}

Worst worstRelativeError(const std::vector<double>& model, const std::vector<double>& measured) {
    if (model.size() != measured.size())
        throw FitError(std::to_string(model.size()) + " model values against " + std::to_string(measured.size()) +
                       " measured ones");
    if (model.empty()) throw FitError("no point to judge the error on");
    Worst worst;
    for (size_t i = 0; i < model.size(); ++i) {
        double error = std::fabs(model[i] / measured[i] - 1);
        if (!std::isfinite(error))
            throw FitError("the relative error at point " + std::to_string(i) + " is not finite (model " +
                           number(model[i]) + ", measured " + number(measured[i]) + ")");
        if (i == 0 || error > worst.error) {
            worst.error = error;
            worst.index = i;
        }
    }
    return worst;
}

EkvFit fitEkv(const Sweep& sweep, double sigma, double temperature, double n, double windowLow, double windowHigh,
              const FitSettings& settings) {
    std::string where = sweepName(sweep);
    checkSweep(sweep, where);
    if (!std::isfinite(windowLow) || !std::isfinite(windowHigh) || !(windowLow < windowHigh))
        throw FitError("the EKV window " + number(windowLow) + " to " + number(windowHigh) + " V is not a range");
    if (!std::isfinite(sigma) || !std::isfinite(temperature) || !(n > 0) || !std::isfinite(n))
        throw FitError("the EKV fit needs a finite σ and temperature and a positive n");

    // Gather the window
    std::vector<double> vgs, current, logCurrent;
    for (size_t i = 0; i < sweep.vgs.size(); ++i) {
        if (sweep.vgs[i] < windowLow - voltageTolerance || sweep.vgs[i] > windowHigh + voltageTolerance) continue;
        vgs.push_back(sweep.vgs[i]);
        current.push_back(sweep.current[i]);
        logCurrent.push_back(std::log(sweep.current[i]));
    }
    size_t needed = std::max(settings.minimumPoints, 3);
    if (vgs.size() < needed)
        throw FitError(where + ": the EKV window " + number(windowLow) + " to " + number(windowHigh) + " V holds " +
                       std::to_string(vgs.size()) + " points, at least " + std::to_string(needed) + " are needed");

    DeviceParameters base;
    base.temperature = temperature;
    base.n = n;
    base.sigma = sigma;
    base.decided = true;
    auto parameters = [&](const Eigen::VectorXd& x) {
        DeviceParameters p = base;
        p.vt = x[0];
        p.nOn = x[1];
        p.is = std::exp(x[2]);
        return p;
    };
    Residuals residuals = [&](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
        if (!(x[1] > 0) || !x.allFinite()) return false;
        DeviceParameters p = parameters(x);
        for (size_t i = 0; i < vgs.size(); ++i) {
            r[i] = std::log(ekvCurrent(p, vgs[i], sweep.vds)) - logCurrent[i];
            if (!std::isfinite(r[i])) return false;
        }
        return true;
    };

    // Start from thresholds across and below the window
    Minimum best, drifting;
    bool found = false, drifted = false;
    int starts = static_cast<int>(std::lround((windowHigh - windowLow + 0.4) / 0.1));
    for (int k = 0; k <= starts; ++k) {
        Eigen::VectorXd x(3);
        x << windowLow - 0.4 + 0.1 * k, n, 0;
        DeviceParameters unit = parameters(x);
        double offset = 0;
        for (size_t i = 0; i < vgs.size(); ++i) offset += logCurrent[i] - std::log(ekvCurrent(unit, vgs[i], sweep.vds));
        x[2] = offset / vgs.size();
        if (!std::isfinite(x[2])) continue;

        Minimum minimum = levenbergMarquardt(residuals, x, vgs.size(), settings.iterations);
        if (!std::isfinite(minimum.cost)) continue;
        if (!minimum.converged) {
            if (!drifted || minimum.cost < drifting.cost) drifting = minimum;
            drifted = true;
            continue;
        }
        if (!found || minimum.cost < best.cost) {
            best = minimum;
            found = true;
        }
    }
    // In weak inversion V_T and I_s slide against each other and no start settles; such a fit is
    // kept as undecided when its IC stays under the bar, and fails otherwise
    bool settled = found;
    if (!found && drifted) best = drifting;
    if (!found && !drifted) throw FitError(where + ": the EKV fit is undecided, no start converged");
    DeviceParameters p = parameters(best.x);
    if (!std::isfinite(p.vt) || !std::isfinite(p.nOn) || !std::isfinite(p.is) || !(p.nOn > 0) || !(p.is > 0))
        throw FitError(where + ": the EKV fit is undecided (V_T " + number(p.vt) + " V, n_on " + number(p.nOn) +
                       ", I_s " + number(p.is) + " A)");

    // Judge the fit over the window
    EkvFit fit;
    fit.vt = p.vt;
    fit.is = p.is;
    fit.nOn = p.nOn;
    fit.windowLow = windowLow;
    fit.windowHigh = windowHigh;
    fit.points = static_cast<int>(vgs.size());
    std::vector<double> model;
    for (double v : vgs) model.push_back(ekvCurrent(p, v, sweep.vds));
    Worst worst = worstRelativeError(model, current);
    fit.worstError = worst.error;
    fit.worstVgs = vgs[worst.index];
    fit.icLow = inversionCoefficient(p, windowLow);
    fit.icHigh = inversionCoefficient(p, windowHigh);
    fit.decided = fit.icHigh >= settings.decidedIc;
    if (!settled && fit.decided)
        throw FitError(where + ": the EKV fit is undecided, no start converged within " +
                       std::to_string(settings.iterations) + " steps");
    return fit;
}

WeakFit fitWeakInversion(const Sweep& low, const Sweep& high, const DeviceParameters& device,
                         const FitSettings& settings) {
    checkSweep(low, sweepName(low));
    checkSweep(high, sweepName(high));
    if (!(device.n > 0) || !(device.is > 0) || !std::isfinite(device.sigma) || !std::isfinite(device.is))
        throw FitError("the weak-inversion fit needs a positive n and I_s and a finite σ");
    double ut = thermalVoltage(device.temperature);

    // Grow the window from the steepest point of the high sweep
    std::vector<double> factors = localSlopeFactors(high, ut, settings.slopeSpan);
    Steepest steepest = leastFactor(factors, sweepName(high));
    double limit = (1 + settings.weakBand) * steepest.n;
    size_t first = steepest.index, last = steepest.index;
    while (first > 0 && factors[first - 1] <= limit) --first;
    while (last + 1 < factors.size() && factors[last + 1] <= limit) ++last;

    WeakFit fit;
    fit.windowLow = high.vgs[first];
    fit.windowHigh = high.vgs[last];
    fit.currentLow = high.current[first];
    fit.currentHigh = high.current[last];

    // Gather both sweeps' points over that V_GS range
    struct Point {
        double vgs, vds, current;
    };
    std::vector<Point> points;
    for (const Sweep* sweep : {&low, &high}) {
        size_t inside = 0;
        for (size_t i = 0; i < sweep->vgs.size(); ++i) {
            if (sweep->vgs[i] < fit.windowLow - voltageTolerance || sweep->vgs[i] > fit.windowHigh + voltageTolerance)
                continue;
            points.push_back({sweep->vgs[i], sweep->vds, sweep->current[i]});
            ++inside;
        }
        if (inside < static_cast<size_t>(settings.minimumPoints))
            throw FitError(sweepName(*sweep) + ": the weak-inversion window " + number(fit.windowLow) + " to " +
                           number(fit.windowHigh) + " V holds " + std::to_string(inside) + " points, at least " +
                           std::to_string(settings.minimumPoints) + " are needed");
    }

    // Average the threshold that puts the law through each point
    DeviceParameters reference = device;
    reference.vtWeak = 0;
    double sum = 0;
    for (const auto& point : points)
        sum += device.n * ut * std::log(weakInversionCurrent(reference, point.vgs, point.vds) / point.current);
    fit.vtWeak = sum / points.size();
    if (!std::isfinite(fit.vtWeak)) throw FitError("the weak-inversion threshold is not finite");

    // Judge the law over the window
    DeviceParameters fitted = device;
    fitted.vtWeak = fit.vtWeak;
    std::vector<double> model, measured;
    for (const auto& point : points) {
        model.push_back(weakInversionCurrent(fitted, point.vgs, point.vds));
        measured.push_back(point.current);
    }
    Worst worst = worstRelativeError(model, measured);
    fit.worstError = worst.error;
    fit.worstVgs = points[worst.index].vgs;
    fit.worstVds = points[worst.index].vds;
    return fit;
}

double floorConductance(const Sweep& low, const Sweep& high, const DeviceParameters& device) {
    if (!(device.n > 0) || !(device.is > 0)) throw FitError("the floor needs a positive n and I_s");
    double numerator = 0, denominator = 0;
    for (const Sweep* sweep : {&low, &high}) {
        checkSweep(*sweep, sweepName(*sweep));
        if (std::fabs(sweep->vgs.front()) > voltageTolerance)
            throw FitError(sweepName(*sweep) + " starts at V_GS = " + number(sweep->vgs.front()) + " V, not 0");
        double residual = sweep->current.front() - weakInversionCurrent(device, 0, sweep->vds);
        numerator += residual * sweep->vds;
        denominator += sweep->vds * sweep->vds;
    }
    if (!(denominator > 0)) throw FitError("the floor needs a nonzero V_DS");
    double conductance = numerator / denominator;
    if (!std::isfinite(conductance)) throw FitError("the floor conductance is not finite");
    return conductance;
}

DeviceExtraction extractDevice(const std::string& process, const std::string& flavour, double width, double length,
                               const std::vector<TemperatureSweeps>& sweeps, double windowLow, double windowHigh,
                               const FitSettings& settings) {
    std::string label = process + " " + deviceName(flavour, width);
    if (sweeps.empty()) throw FitError(label + ": no sweep");
    std::vector<TemperatureSweeps> ordered = sweeps;
    std::stable_sort(ordered.begin(), ordered.end(),
                     [](const TemperatureSweeps& a, const TemperatureSweeps& b) { return a.temperature < b.temperature; });
    for (size_t i = 1; i < ordered.size(); ++i)
        if (ordered[i].temperature == ordered[i - 1].temperature)
            throw FitError(label + ": " + number(ordered[i].temperature) + " C is swept twice");

    // Prefix each failure with the temperature
    auto at = [&](double temperature, const std::function<void()>& step) {
        try {
            step();
        } catch (const FitError& error) {
            throw FitError(label + " at " + number(temperature) + " C: " + error.what());
        } catch (const ModelError& error) {
            throw FitError(label + " at " + number(temperature) + " C: " + error.what());
        }
    };

    // Share n over the temperatures
    std::vector<Steepest> steepest(ordered.size());
    double n = 0;
    for (size_t t = 0; t < ordered.size(); ++t) {
        const TemperatureSweeps& entry = ordered[t];
        at(entry.temperature, [&] {
            if (!std::isfinite(entry.temperature)) throw FitError("the temperature is not finite");
            checkSweep(entry.low, sweepName(entry.low));
            checkSweep(entry.high, sweepName(entry.high));
            steepest[t] = steepestSlope(entry.high, thermalVoltage(entry.temperature), settings);
        });
        n += steepest[t].n;
    }
    n /= ordered.size();

    DeviceExtraction extraction;
    DeviceModel& model = extraction.model;
    model.process = process;
    model.flavour = flavour;
    model.width = width;
    model.length = length;
    model.n = n;
    model.windowLow = windowLow;
    model.windowHigh = windowHigh;

    // Fit each temperature
    for (size_t t = 0; t < ordered.size(); ++t) {
        const TemperatureSweeps& entry = ordered[t];
        TemperatureFit fit;
        DeviceParameters device;
        at(entry.temperature, [&] {
            fit.temperature = entry.temperature;
            fit.steepestN = steepest[t].n;
            fit.sigma = diblFactor(entry.low, entry.high, entry.high.current[steepest[t].index]);
            fit.ekv = fitEkv(entry.high, fit.sigma, entry.temperature, n, windowLow, windowHigh, settings);

            device.temperature = entry.temperature;
            device.n = n;
            device.sigma = fit.sigma;
            device.vt = fit.ekv.vt;
            device.is = fit.ekv.is;
            device.nOn = fit.ekv.nOn;
            device.decided = fit.ekv.decided;
            fit.weak = fitWeakInversion(entry.low, entry.high, device, settings);
            device.vtWeak = fit.weak.vtWeak;
            fit.gFloor = floorConductance(entry.low, entry.high, device);
            device.gFloor = fit.gFloor;
        });
        extraction.fits.push_back(fit);
        model.temperatures.push_back(device);
    }
    return extraction;
}

void writeSweepFile(const std::string& path, const std::string& comment, const std::vector<TemperatureSweeps>& sweeps) {
    std::ostringstream body;
    body << "temperature_c,vds_v,vgs_v,id_a\n";
    std::set<double> temperatures;
    for (const auto& entry : sweeps) {
        if (!std::isfinite(entry.temperature)) throw FitError(path + ": a temperature is not finite");
        if (!temperatures.insert(entry.temperature).second)
            throw FitError(path + ": " + number(entry.temperature) + " C is given twice");
        if (!(entry.low.vds < entry.high.vds))
            throw FitError(path + ": " + number(entry.temperature) + " C: the low V_DS is not below the high one");
        for (const Sweep* sweep : {&entry.low, &entry.high}) {
            checkSweep(*sweep, path + ": " + number(entry.temperature) + " C, " + sweepName(*sweep));
            for (size_t i = 0; i < sweep->vgs.size(); ++i)
                body << formatted(entry.temperature) << ',' << formatted(sweep->vds) << ',' << formatted(sweep->vgs[i])
                     << ',' << formatted(sweep->current[i]) << '\n';
        }
    }
    writeText(path, comment, body.str());
}

std::vector<TemperatureSweeps> readSweepFile(const std::string& path) {
    std::vector<CsvRow> rows = readCsv(path, {"temperature_c", "vds_v", "vgs_v", "id_a"});

    // Group by temperature and V_DS
    std::map<double, std::map<double, Sweep>> groups;
    for (const auto& row : rows) {
        std::string where = path + ":" + std::to_string(row.line);
        double temperature = row.values[0], vds = row.values[1], vgs = row.values[2], current = row.values[3];
        if (!(current > 0)) throw FitError(where + ": id_a is not positive");
        Sweep& sweep = groups[temperature][vds];
        sweep.vds = vds;
        if (!sweep.vgs.empty() && !(vgs > sweep.vgs.back()))
            throw FitError(where + ": vgs_v does not ascend within " + number(temperature) + " C, V_DS = " +
                           number(vds) + " V");
        sweep.vgs.push_back(vgs);
        sweep.current.push_back(current);
    }

    // Pair the low and high sweeps
    std::vector<TemperatureSweeps> sweeps;
    for (const auto& [temperature, byVds] : groups) {
        if (byVds.size() != 2)
            throw FitError(path + ": " + number(temperature) + " C is swept at " + std::to_string(byVds.size()) +
                           " V_DS, exactly 2 are needed");
        TemperatureSweeps entry;
        entry.temperature = temperature;
        entry.low = byVds.begin()->second;
        entry.high = std::next(byVds.begin())->second;
        for (const Sweep* sweep : {&entry.low, &entry.high})
            checkSweep(*sweep, path + ": " + number(temperature) + " C, " + sweepName(*sweep));
        sweeps.push_back(entry);
    }
    return sweeps;
}

void writeLeakageFile(const std::string& path, const std::string& comment, const std::vector<LeakagePoint>& points) {
    std::ostringstream body;
    body << "temperature_c,vds_v,id_a\n";
    for (const auto& point : points) {
        if (!std::isfinite(point.temperature) || !std::isfinite(point.vds) || !std::isfinite(point.current))
            throw FitError(path + ": a leakage point is not finite");
        body << formatted(point.temperature) << ',' << formatted(point.vds) << ',' << formatted(point.current) << '\n';
    }
    writeText(path, comment, body.str());
}

std::vector<LeakagePoint> readLeakageFile(const std::string& path) {
    std::vector<CsvRow> rows = readCsv(path, {"temperature_c", "vds_v", "id_a"});
    std::vector<LeakagePoint> points;
    std::set<std::pair<double, double>> seen;
    for (const auto& row : rows) {
        std::string where = path + ":" + std::to_string(row.line);
        LeakagePoint point;
        point.temperature = row.values[0];
        point.vds = row.values[1];
        point.current = row.values[2];
        if (!(point.current > 0)) throw FitError(where + ": id_a is not positive");
        if (!seen.insert({point.temperature, point.vds}).second)
            throw FitError(where + ": " + number(point.temperature) + " C, V_DS = " + number(point.vds) +
                           " V appears twice");
        points.push_back(point);
    }
    return points;
}

}  // namespace spare

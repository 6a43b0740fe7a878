// Compact arc model

#include "model/compact.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

#include <Eigen/Dense>

#include "spice/deck.h"

namespace spare {

namespace {

bool positive(double value) { return std::isfinite(value) && value > 0; }

// Least squares on the passive columns only, zero elsewhere
Eigen::VectorXd solvePassive(const Eigen::MatrixXd& a, const Eigen::VectorXd& y, const std::vector<bool>& passive) {
    std::vector<Eigen::Index> columns;
    for (Eigen::Index j = 0; j < a.cols(); ++j)
        if (passive[j]) columns.push_back(j);
    Eigen::MatrixXd part(a.rows(), static_cast<Eigen::Index>(columns.size()));
    for (size_t k = 0; k < columns.size(); ++k) part.col(k) = a.col(columns[k]);
    Eigen::VectorXd solved = part.colPivHouseholderQr().solve(y);
    Eigen::VectorXd full = Eigen::VectorXd::Zero(a.cols());
    for (size_t k = 0; k < columns.size(); ++k) full(columns[k]) = solved(k);
    return full;
}

// Lawson-Hanson active set for min |a·x − y| with x >= 0
Eigen::VectorXd nonNegativeLeastSquares(const Eigen::MatrixXd& a, const Eigen::VectorXd& y, int iterationLimit) {
    const Eigen::Index count = a.cols();
    const double tolerance = 10 * std::numeric_limits<double>::epsilon() * std::max(a.rows(), a.cols()) *
                             a.cwiseAbs().colwise().sum().maxCoeff() * y.cwiseAbs().maxCoeff();
    Eigen::VectorXd x = Eigen::VectorXd::Zero(count);
    std::vector<bool> passive(count, false);
    int iterations = 0;

    while (true) {
        // Free the zero coefficient with the steepest descent
        Eigen::VectorXd gradient = a.transpose() * (y - a * x);
        std::vector<bool> refused(count, false);
        bool moved = false;
        while (!moved) {
            Eigen::Index best = -1;
            for (Eigen::Index j = 0; j < count; ++j) {
                if (passive[j] || refused[j] || !(gradient(j) > tolerance)) continue;
                if (best < 0 || gradient(j) > gradient(best)) best = j;
            }
            if (best < 0) return x;
            passive[best] = true;

            // Step toward the unconstrained solution, dropping coefficients that reach zero
            bool first = true;
            while (true) {
                if (++iterations > iterationLimit)
                    throw CompactError("the non-negative fit did not settle within " + std::to_string(iterationLimit) +
                                       " iterations");
                Eigen::VectorXd z = solvePassive(a, y, passive);

                // Refuse a coefficient that rounding alone pulls to zero on entry, as Lawson and Hanson do
                if (first && !(z(best) > 0)) {
                    passive[best] = false;
                    refused[best] = true;
                    break;
                }
                first = false;

                bool feasible = true;
                for (Eigen::Index j = 0; j < count; ++j)
                    if (passive[j] && !(z(j) > 0)) feasible = false;
                if (feasible) {
                    x = z;
                    moved = true;
                    break;
                }

                double step = 1;
                Eigen::Index blocking = -1;
                for (Eigen::Index j = 0; j < count; ++j) {
                    if (!passive[j] || z(j) > 0) continue;
                    double share = x(j) / (x(j) - z(j));
                    if (blocking < 0 || share < step) {
                        step = share;
                        blocking = j;
                    }
                }
                x += step * (z - x);
                double scale = x.cwiseAbs().maxCoeff();
                for (Eigen::Index j = 0; j < count; ++j) {
                    if (passive[j] && (j == blocking || x(j) <= 1e-14 * scale)) {
                        passive[j] = false;
                        x(j) = 0;
                    }
                }
            }
        }
    }
}

}  // namespace

CompactFit fitCompact(const std::vector<CompactPoint>& points) {
    if (points.empty()) throw CompactError("no point to fit the compact form to");
    const size_t stages = points.front().g.size();
    if (stages == 0) throw CompactError("point 1 has no stage");

    // Check every point
    for (size_t i = 0; i < points.size(); ++i) {
        const CompactPoint& point = points[i];
        std::string where = "point " + std::to_string(i + 1);
        if (point.g.size() != stages)
            throw CompactError(where + " has " + std::to_string(point.g.size()) + " stages, point 1 has " +
                               std::to_string(stages));
        if (!positive(point.value)) throw CompactError(where + ": value " + deckNumber(point.value) + " is not positive");
        if (!positive(point.slew)) throw CompactError(where + ": slew " + deckNumber(point.slew) + " is not positive");
        if (!positive(point.load)) throw CompactError(where + ": load " + deckNumber(point.load) + " is not positive");
        for (size_t k = 0; k < stages; ++k) {
            if (!positive(point.g[k]))
                throw CompactError(where + ": g of stage " + std::to_string(k + 1) + " is " + deckNumber(point.g[k]) +
                                   ", not positive");
        }
    }
    // Each supply fixes one combination of the terms that do not scale with slew or load, so a chain with
    // more stages than the points have supplies takes one coefficient for every stage before the last
    std::vector<std::vector<double>> supplies;
    for (const auto& point : points)
        if (std::find(supplies.begin(), supplies.end(), point.g) == supplies.end()) supplies.push_back(point.g);
    const bool shared = stages > 2 && stages > supplies.size();
    const size_t internal = shared ? 1 : stages - 1;
    const size_t columns = internal + 3;
    if (points.size() < columns)
        throw CompactError(std::to_string(points.size()) + " points for " + std::to_string(columns) + " coefficients");

    // Build the relative equations: columns b, a_1 .. a_(N-1) or the shared a, c, d
    Eigen::MatrixXd a(points.size(), columns);
    for (size_t i = 0; i < points.size(); ++i) {
        const CompactPoint& point = points[i];
        a(i, 0) = point.slew;
        if (shared) {
            a(i, 1) = 0;
            for (size_t k = 0; k + 1 < stages; ++k) a(i, 1) += point.g[k];
        } else {
            for (size_t k = 0; k + 1 < stages; ++k) a(i, 1 + k) = point.g[k];
        }
        a(i, columns - 2) = point.g[stages - 1];
        a(i, columns - 1) = point.load * point.g[stages - 1];
        a.row(i) /= point.value;
    }
    Eigen::VectorXd ones = Eigen::VectorXd::Ones(points.size());

    // Scale the columns to unit length, which leaves the signs alone
    Eigen::VectorXd norms = a.colwise().norm().transpose();
    for (size_t j = 0; j < columns; ++j) a.col(j) /= norms(j);

    // Refuse points that leave a combination of coefficients free
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> rank(a);
    rank.setThreshold(1e-9);
    if (rank.rank() < static_cast<Eigen::Index>(columns))
        throw CompactError("the points fix only " + std::to_string(rank.rank()) + " of " + std::to_string(columns) +
                           " coefficients (a single supply, or stages whose g scale alike)");

    Eigen::VectorXd x = nonNegativeLeastSquares(a, ones, 30 * static_cast<int>(columns));
    for (size_t j = 0; j < columns; ++j) x(j) /= norms(j);
    if ((x.array() == 0).all()) throw CompactError("every coefficient of the compact fit is zero");

    CompactFit fit;
    fit.b = x(0);
    for (size_t k = 0; k + 1 < stages; ++k) fit.internal.push_back(x(shared ? 1 : 1 + k));
    fit.sharedInternal = shared;
    fit.outputFixed = x(columns - 2);
    fit.outputLoad = x(columns - 1);

    // Judge it on its own points
    for (size_t i = 0; i < points.size(); ++i) {
        const CompactPoint& point = points[i];
        double error = std::fabs(evaluateCompact(fit, point.slew, point.load, point.g) / point.value - 1);
        if (!std::isfinite(error)) throw CompactError("point " + std::to_string(i + 1) + ": the fit is not finite");
        fit.worstError = std::max(fit.worstError, error);
    }
    return fit;
}

double evaluateCompact(const CompactFit& fit, double slew, double load, const std::vector<double>& g) {
    if (g.size() != fit.internal.size() + 1)
        throw CompactError("g holds " + std::to_string(g.size()) + " stages, the fit " +
                           std::to_string(fit.internal.size() + 1));
    double total = fit.b * slew;
    for (size_t k = 0; k < fit.internal.size(); ++k) total += fit.internal[k] * g[k];
    return total + (fit.outputFixed + fit.outputLoad * load) * g.back();
}

CompactShares compactShares(const CompactFit& fit, double slew, double load, const std::vector<double>& g) {
    double total = evaluateCompact(fit, slew, load, g);
    if (!positive(total)) throw CompactError("the compact form is " + deckNumber(total) + " here, not positive");

    CompactShares shares;
    double cell = fit.outputFixed * g.back();
    for (size_t k = 0; k < fit.internal.size(); ++k) cell += fit.internal[k] * g[k];
    shares.ramp = fit.b * slew / total;
    shares.cell = cell / total;
    shares.load = fit.outputLoad * load * g.back() / total;

    // Pick the stage with the greatest terms, the first of equal ones
    std::vector<double> terms;
    for (size_t k = 0; k < fit.internal.size(); ++k) terms.push_back(fit.internal[k] * g[k]);
    terms.push_back((fit.outputFixed + fit.outputLoad * load) * g.back());
    for (size_t k = 1; k < terms.size(); ++k)
        if (terms[k] > terms[shares.limitingStage]) shares.limitingStage = k;
    return shares;
}

namespace {

// G positive everywhere and changing between the anchors
void checkG(double gLow, double gHigh, double gTarget) {
    if (!positive(gLow) || !positive(gHigh) || !positive(gTarget))
        throw CompactError("G of " + deckNumber(gLow) + ", " + deckNumber(gHigh) + " and " + deckNumber(gTarget) +
                           " must be positive");
    if (std::fabs(gHigh - gLow) < 1e-9 * std::max(gLow, gHigh))
        throw CompactError("G does not change between the anchors (" + deckNumber(gLow) + " and " + deckNumber(gHigh) + ")");
}

}  // namespace

double scaleLogLog(double valueLow, double valueHigh, double gLow, double gHigh, double gTarget) {
    if (!positive(valueLow) || !positive(valueHigh))
        throw CompactError("anchor values " + deckNumber(valueLow) + " and " + deckNumber(valueHigh) + " must be positive");
    checkG(gLow, gHigh, gTarget);
    double along = std::log(gTarget / gLow) / std::log(gHigh / gLow);
    return valueLow * std::pow(valueHigh / valueLow, along);
}

IcCheck checkIcRange(const DeviceModel& model, double temperature, double v) {
    if (!(model.windowLow < model.windowHigh))
        throw ModelError(model.name() + ": the fit window " + deckNumber(model.windowLow) + " to " +
                         deckNumber(model.windowHigh) + " V does not ascend");
    if (!std::isfinite(v)) throw ModelError(model.name() + ": supply " + deckNumber(v) + " V is not finite");
    DeviceParameters device = model.at(temperature);

    IcCheck check;
    check.ic = inversionCoefficient(device, v);
    check.low = inversionCoefficient(device, model.windowLow);
    check.high = inversionCoefficient(device, model.windowHigh);
    // Allow rounding at the window's own ends
    const double rounding = 1e-12;
    check.inside = check.ic >= check.low * (1 - rounding) && check.ic <= check.high * (1 + rounding);
    return check;
}

double delayFactorNsPerPf(const DeviceParameters& device, double v) { return delayFactor(device, v) * 1e-3; }

}  // namespace spare

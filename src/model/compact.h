// Compact arc model
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "measure/table.h"
#include "model/model.h"

namespace spare {

class CompactError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One table entry at one supply, with g(V) of each stage's driving device there (ns/pF, first stage first)
struct CompactPoint {
    double slew = 0;         // ns
    double load = 0;         // pF
    std::vector<double> g;   // ns/pF, one per stage
    double value = 0;        // ns, the table's entry
};

// The compact form of "Design Considerations for Logic Operating in the IC=1 Regime", section II,
// equation (1), for one table of one arc:
//   T = b·slew + Σ over stages k before the last of a_k·g_k(V) + (c + d·load)·g_last(V)
// where a_k = k_fit·C_stage of stage k, c = k_fit·C_stage of the last stage and d = k_fit of the last stage
struct CompactFit {
    double b = 0;                   // share of the input slew
    std::vector<double> internal;   // a_k, pF, one per stage before the last
    bool sharedInternal = false;    // every a_k is one coefficient, for a chain longer than the supplies fitted
    double outputFixed = 0;         // c, pF
    double outputLoad = 0;          // d
    double worstError = 0;          // relative, over the points it was fitted to
};

// Non-negative least squares in the relative error (each equation divided by its value), with Eigen. The
// points of one supply fix only one combination of the terms that do not scale with slew or load, so a chain
// of more than two stages with more stages than the points hold supplies (distinct g) is fitted with one a
// shared by every stage before the last, on the sum of their g.
// Every point must hold the same number of stages (at least one) and a positive value and g; throws
// CompactError otherwise, or when the points cannot fix every coefficient that is not zero.
CompactFit fitCompact(const std::vector<CompactPoint>& points);

// The compact form at a point; throws CompactError when g has the wrong number of stages
double evaluateCompact(const CompactFit& fit, double slew, double load, const std::vector<double>& g);

// Shares of the compact form at a point: the input ramp (b·slew), the cell (every a_k and c) and the
// load (d·load), each over their sum; the limiting stage is the one whose terms are the greatest
struct CompactShares {
    double ramp = 0, cell = 0, load = 0;
    size_t limitingStage = 0;
};
CompactShares compactShares(const CompactFit& fit, double slew, double load, const std::vector<double>& g);

// A figure scaled between two anchors: ln T linear in ln G, where G is a positive law of the supply (the
// leakage law of a state). Throws CompactError when a value or G is not positive, or when G does not change
// between the anchors (relative change under 1e-9).
double scaleLogLog(double valueLow, double valueHigh, double gLow, double gHigh, double gTarget);


// IC of a device at V_GS = V_DS = V against the range its EKV fit declares at that temperature
// (IC at the window's ends). Throws ModelError where the fit is undecided.
struct IcCheck {
    double ic = 0, low = 0, high = 0;
    bool inside = false;
};
IcCheck checkIcRange(const DeviceModel& model, double temperature, double v);

// g(V) of a device in ns/pF
double delayFactorNsPerPf(const DeviceParameters& device, double v);

}  // namespace spare

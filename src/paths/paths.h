// Timed paths: OpenSTA against ngspice on chains of the cells
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "liberty/cell.h"
#include "plan/accuracy.h"
#include "plan/pending.h"
#include "plan/plan.h"
#include "spice/kit.h"

namespace spare {

// tests/cases/path/paths.toml: the chains, the input transition and the loads on every stage
struct PathChain {
    std::string verilog;  // path
    std::string top, input, output;
    std::map<std::string, int> caseValues;   // inputs held at 0 or 1
    std::map<std::string, double> netLoads;  // pF on the named nets, in place of the file's load
    std::vector<double> loads;               // pF, the chain's own rows in place of the file's loads
};
struct PathsConfig {
    std::string path;
    double transition = 0;     // ns
    std::vector<double> loads; // pF
    std::vector<PathChain> chains;
};

// Errors name the file and line; Verilog paths are taken relative to the file's folder. A chain's
// net_loads may name only nets that a cell output drives, as the description files under cells say.
PathsConfig readPathsConfig(const std::string& path, const std::string& cells);

// One chain, load and input edge at one corner
struct PathRow {
    std::string corner, chain;
    double load = 0;                    // pF
    std::string inputEdge, outputEdge;  // rise or fall
    double sta = 0, spice = 0;          // arrival, ns
    bool listed = false;                // at a corner the pending list leaves out
};

// |sta − spice| / spice; throws on a spice arrival that is not positive or a value that is not finite
double pathError(const PathRow& row);

// The worst row by error, the first of equal ones, and whether every row holds the relative bound, a
// listed row aside; throws on no row
struct PathVerdict {
    size_t worst = 0;
    double worstError = 0;
    bool holds = true;
};
PathVerdict judgePaths(const std::vector<PathRow>& rows, const Bound& bound);

// The rows of chains a library cannot time: each untimed chain and corner needs paths:CHAIN/CORNER, or
// paths:CHAIN for every corner, and such a row may not stand where its chain is timed. Throws naming the
// chain and corner, or the pending file's line.
void checkUntimedRows(const std::vector<PendingRow>& pending, const std::string& pendingPath,
                      const std::vector<std::pair<std::string, std::string>>& timed,
                      const std::vector<std::pair<std::string, std::string>>& untimed);

struct PathsOptions {
    std::string root, build, program, pending, config;
    int jobs = 1;
};

// Times every chain at every corner of the plan whose library holds all its cells, in OpenSTA with the
// corner's library and in ngspice from the kit's netlists, writes SDF of each and reads it back, and
// writes build/paths/NAME.csv and build/reports/NAME.md, NAME the paths file's stem. A corner that the pending list leaves out is
// timed on a staged library under build/paths, so that its error stays measured. False when a path
// misses the bound at a corner that is not left out; a chain that a library cannot time is written down
// with its reason.
bool runPaths(const Plan& plan, const Kit& kit, const std::vector<CellDescription>& cells, const PathsOptions& options,
              std::ostream& progress);

}  // namespace spare

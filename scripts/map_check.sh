#!/usr/bin/env bash
# Yosys maps the small designs with each Liberty file
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)

designs=$here/tests/cases/map
pending=$here/signoff/pending
while [ $# -gt 0 ]; do
    case $1 in
        --designs)
            [ $# -ge 2 ] || { echo "map_check: --designs needs a folder" >&2; exit 2; }
            designs=$2
            shift 2 ;;
        --pending)
            [ $# -ge 2 ] || { echo "map_check: --pending needs a file" >&2; exit 2; }
            pending=$2
            shift 2 ;;
        *) break ;;
    esac
done
[ $# -gt 0 ] || {
    echo "usage: map_check.sh [--designs FOLDER] [--pending FILE] LIB..." >&2
    echo "  A design that a library cannot map fails the run unless FILE (signoff/pending by default)" >&2
    echo "  holds the row map:DESIGN, and a map:DESIGN row fails it while every library maps DESIGN." >&2
    exit 2
}

fail() { echo "map_check: $*" >&2; exit 1; }

# Yosys splits its commands on blanks and semicolons, so such paths cannot be passed through
plainPath() {
    case $1 in
        *[[:space:]\;\"\']*) fail "$1: a path with blanks, quotes or semicolons cannot be passed to Yosys" ;;
    esac
}

# Analysis of Yosys's JSON netlists: the library's cells and gate functions, the sequential cells a
# design needs, and the census of a mapped netlist
inspect() {
    python3 - "$@" <<'PYTHON'
import json
import re
import sys

SEQUENTIAL = {"latch": re.compile(r"^\$_(DLATCH|DLATCHSR|SR)_"),
              "flip-flop": re.compile(r"^\$_(DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE)_")}
GATES = {"$_BUF_": lambda p: p["A"], "$_NOT_": lambda p: 1 - p["A"],
         "$_AND_": lambda p: p["A"] & p["B"], "$_NAND_": lambda p: 1 - (p["A"] & p["B"]),
         "$_OR_": lambda p: p["A"] | p["B"], "$_NOR_": lambda p: 1 - (p["A"] | p["B"]),
         "$_XOR_": lambda p: p["A"] ^ p["B"], "$_XNOR_": lambda p: 1 - (p["A"] ^ p["B"]),
         "$_ANDNOT_": lambda p: p["A"] & (1 - p["B"]), "$_ORNOT_": lambda p: p["A"] | (1 - p["B"]),
         "$_MUX_": lambda p: p["B"] if p["S"] else p["A"]}


def load(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        sys.exit(f"map_check: cannot read Yosys's netlist {path}: {error}")


def kinds(types):
    return sorted({kind for kind, pattern in SEQUENTIAL.items() for name in types if pattern.match(name)})


# Every output of a combinational cell over every input vector, input i on bit i
def truthTable(library, name, module):
    inputs = [port for port, entry in module["ports"].items() if entry["direction"] == "input"]
    outputs = [port for port, entry in module["ports"].items() if entry["direction"] == "output"]
    drivers = {}
    for cell in module["cells"].values():
        if cell["type"] not in GATES:
            sys.exit(f"map_check: {library}: cell {name} holds a {cell['type']}, which the check cannot evaluate")
        drivers[cell["connections"]["Y"][0]] = cell
    tables = {}
    for output in outputs:
        table = []
        for vector in range(1 << len(inputs)):
            values = {module["ports"][port]["bits"][0]: (vector >> i) & 1 for i, port in enumerate(inputs)}

            def value(bit, depth=0):
                if bit in ("0", "1"):
                    return int(bit)
                if bit in values:
                    return values[bit]
                if bit not in drivers or depth > 1000:
                    sys.exit(f"map_check: {library}: cell {name}: output {output} depends on an undriven or looped net")
                cell = drivers[bit]
                pins = {pin: value(bits[0], depth + 1) for pin, bits in cell["connections"].items() if pin != "Y"}
                values[bit] = GATES[cell["type"]](pins)
                return values[bit]

            table.append(value(module["ports"][output]["bits"][0]))
        tables[output] = (len(inputs), tuple(table))
    return tables


def monotone(size, table):
    return all(table[vector] <= table[vector | (1 << i)] for vector in range(1 << size) for i in range(size))


def affine(size, table):
    slopes = [table[1 << i] ^ table[0] for i in range(size)]
    return all(table[vector] == table[0] ^ (sum(slopes[i] for i in range(size) if vector >> i & 1) & 1)
               for vector in range(1 << size))


mode = sys.argv[1]

# Cells, sequential kinds and gate functions of the library as Yosys read it
if mode == "library":
    library = load(sys.argv[2])["modules"]
    if not library:
        sys.exit(f"map_check: {sys.argv[3]} holds no cell")
    facts = {"cells": sorted(library), "sequential": [], "functions": []}
    for name, module in sorted(library.items()):
        found = kinds(cell["type"] for cell in module["cells"].values())
        if found:
            facts["sequential"] += found
            continue
        for output, (size, table) in truthTable(sys.argv[3], name, module).items():
            facts["functions"].append({"cell": name, "output": output, "inputs": size, "table": table,
                                       "monotone": monotone(size, table), "affine": affine(size, table)})
    facts["sequential"] = sorted(set(facts["sequential"]))
    json.dump(facts, sys.stdout)

# The sequential kinds that the design needs and the library lacks
elif mode == "sequential":
    facts = json.load(open(sys.argv[2]))
    design = load(sys.argv[3])["modules"]
    types = sorted({cell["type"] for module in design.values() for cell in module["cells"].values()})
    lacking = [f"a {kind} (for {', '.join(name for name in types if SEQUENTIAL[kind].match(name))})"
               for kind in kinds(types) if kind not in facts["sequential"]]
    print(" and ".join(lacking))

# The gate that the library lacks when ABC stops. With constants at hand, a set of gates builds every
# function unless every gate is monotone or every gate is affine. ABC also refuses a library of fewer
# than three gate functions.
elif mode == "gates":
    facts = json.load(open(sys.argv[2]))
    functions = facts["functions"]
    if all(entry["monotone"] for entry in functions):
        print("an inverting gate, as every gate it holds is monotone")
    elif all(entry["affine"] for entry in functions):
        print("a gate that is not affine, such as an AND or an OR, as every gate it holds is a buffer, "
              "an inverter or an XOR")
    else:
        count = len({(entry["inputs"], tuple(entry["table"])) for entry in functions})
        if count < 3:
            print(f"a third gate function, as it holds {count} and ABC maps with no fewer than three")

        # ABC's mapper stops with status B (a crash) on a library that holds no inverter
        elif not any(entry["inputs"] == 1 and entry["table"] == [1, 0] for entry in functions):
            print("an inverter, without which ABC's mapper stops")

# Cells of the mapped netlist, every one a cell of the library
elif mode == "census":
    facts = json.load(open(sys.argv[2]))
    netlist = load(sys.argv[3])["modules"]
    top = sys.argv[4]
    if top not in netlist:
        sys.exit(f"map_check: the mapped netlist has no module {top}")
    for name, module in netlist.items():
        if name != top and module.get("attributes", {}).get("blackbox") is None:
            sys.exit(f"map_check: the mapped netlist keeps module {name} beside {top}")
    counts = {}
    for instance, cell in netlist[top]["cells"].items():
        if cell["type"] not in facts["cells"]:
            sys.exit(f"map_check: the mapped netlist holds {cell['type']} (instance {instance}), "
                     "which is not a cell of the library")
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    if not counts:
        sys.exit("map_check: the mapped netlist holds no cell")
    listed = ", ".join(f"{name} x{count}" for name, count in sorted(counts.items()))
    print(f"{sum(counts.values())} cells ({listed})")
else:
    sys.exit(f"map_check: unknown analysis {mode}")
PYTHON
}

# Warnings that these flows print and that do no harm:
#   "Latch inferred for signal" from proc, for the latch that iso_latch is written to hold
#   "The network is combinational" from ABC's scorr step, which finds no register in its logic
#   "genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate" from ABC, which then
#     maps through the gates that the library does hold
#   "Warnings: N unique messages", Yosys's count of the warnings above
harmless='^(Warning: Latch inferred for signal '
harmless+='|ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$'
harmless+='|ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate\.$'
harmless+='|Warnings: [0-9]+ unique messages, [0-9]+ total$)'

# Lines of a log that match a pattern and are not known to be harmless; no such line is no error, and a log
# that grep cannot read fails
unexplained() {
    local pattern=$1 log=$2 found left status=0
    found=$(grep -E -i "$pattern" "$log") || status=$?
    [ "$status" -le 1 ] || fail "cannot read Yosys's log $log"
    [ -n "$found" ] || return 0
    status=0
    left=$(grep -E -v "$harmless" <<< "$found") || status=$?
    [ "$status" -le 1 ] || fail "cannot sift the lines of $log"
    printf '%s\n' "$left"
}

# Run one Yosys step and return its status, failing on any warning not known to be harmless
runYosys() {
    local name=$1 log=$2 commands=$3 status=0
    TMPDIR=$work/tmp yosys -p "$commands" > "$log" 2>&1 || status=$?
    if [ "$status" -eq 0 ]; then
        local unexpected
        # runYosys runs under ||, where set -e does not hold, so a failed sift must fail here
        unexpected=$(unexplained '(warning|error)' "$log") || fail "cannot look through $log"
        if [ -n "$unexpected" ]; then
            echo "$unexpected" >&2
            fail "Yosys warned in $name"
        fi
    fi
    return "$status"
}

# Show what Yosys said when a step stopped, and its first error
yosysSaid() {
    local said
    said=$(unexplained '(warning|error|cannot)' "$1") || fail "cannot look through $1"
    [ -z "$said" ] || sed 's/^/map_check:   /' <<< "$said"
}
yosysError() { grep -m 1 'ERROR: ' "$1" | sed 's/^ERROR: //' || echo "Yosys printed no error line"; }

plainPath "$designs"
[ -d "$designs" ] || fail "$designs is not a folder"
mapfile -t sources < <(find "$designs" -maxdepth 1 -name '*.v' | sort)
[ ${#sources[@]} -gt 0 ] || fail "no design (*.v) in $designs"
declare -A known=()
for source in "${sources[@]}"; do
    design=$(basename "$source" .v)
    [[ $design =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || fail "$source: the file name is not a module name"
    known[$design]=1
done

# Read the map rows of the pending list, every row of which needs a reason
echo "map_check: reading the map rows of $pending"
[ -f "$pending" ] || fail "the pending list $pending is missing or not a file"
rows=()
mapfile -t rows 2> /dev/null < "$pending" || fail "cannot read the pending list $pending"
mapRows=()
declare -A listedAt=()
for index in "${!rows[@]}"; do
    key="" reason=""
    read -r key reason <<< "${rows[index]}"
    [ -n "$key" ] && [ "${key:0:1}" != "#" ] || continue
    [ -n "$reason" ] || fail "$pending:$((index + 1)): row $key has no reason"
    [[ $key == map:* ]] || continue
    mapRows+=("$key")
    listedAt[$key]=$((index + 1))
done

# Check that each map row names a design of the folder
for key in "${mapRows[@]}"; do
    design=${key#map:}
    [[ $design =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] && [ -n "${known[$design]:-}" ] ||
        fail "$pending:${listedAt[$key]}: row $key names no design in $designs"
done
if [ ${#mapRows[@]} -gt 0 ]; then
    printf -v listed '%s, ' "${mapRows[@]}"
    echo "map_check: $pending lists ${listed%, }"
else
    echo "map_check: $pending lists no map row"
fi

# Accept a lack only where the pending list holds the design's row
declare -A lacked=()
acceptLack() {
    local library=$1 design=$2 lacking=$3
    [ -n "${listedAt[map:$design]:-}" ] ||
        fail "$library cannot map $design: it lacks $lacking, and $pending lists no map:$design row"
    lacked[$design]=1
    echo "map_check: $library cannot map $design: it lacks $lacking, and row map:$design of $pending lists it"
}

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for library in "$@"; do
    plainPath "$library"
    [ -s "$library" ] || fail "$library is missing or empty"

    # Give each library its own temporary folder, because ABC caches its reading of a Liberty file
    # there by path and modification second and would map a library rewritten within a second from
    # the stale copy
    rm -rf "$work"/*
    mkdir "$work/tmp"

    # Read the library's cells and functions
    echo "map_check: reading $library in Yosys"
    runYosys "reading $library" "$work/library.log" "read_liberty $library; write_json $work/library.json" || {
        fail "Yosys cannot read $library: $(yosysError "$work/library.log")"; }
    inspect library "$work/library.json" "$library" > "$work/facts.json"

    for source in "${sources[@]}"; do
        design=$(basename "$source" .v)

        # Synthesise to Yosys's own gates
        echo "map_check: mapping $design with $library"
        runYosys "synthesising $design" "$work/synth.log" \
            "read_verilog $source; synth -top $design; write_rtlil $work/synth.il; write_json $work/synth.json" || {
            fail "Yosys cannot synthesise $source: $(yosysError "$work/synth.log")"; }

        # Map latches and flip-flops. dfflibmap stops when the library has no cell of a kind the design needs.
        status=0
        runYosys "mapping the sequential cells of $design" "$work/sequential.log" \
            "read_rtlil $work/synth.il; dfflibmap -liberty $library; write_rtlil $work/sequential.il;
             write_json $work/sequential.json" || status=$?
        if [ "$status" -ne 0 ]; then
            lacking=$(inspect sequential "$work/facts.json" "$work/synth.json")
            yosysSaid "$work/sequential.log"
            [ -n "$lacking" ] || fail "dfflibmap failed on $design with $library: $(yosysError "$work/sequential.log")"
            acceptLack "$library" "$design" "$lacking"
            continue
        fi
        lacking=$(inspect sequential "$work/facts.json" "$work/sequential.json")
        if [ -n "$lacking" ]; then
            acceptLack "$library" "$design" "$lacking"
            continue
        fi

        # Map the logic
        status=0
        runYosys "mapping the logic of $design" "$work/logic.log" \
            "read_rtlil $work/sequential.il; abc -liberty $library; opt_clean;
             write_verilog -noattr $work/mapped.v; write_json $work/mapped.json" || status=$?
        if [ "$status" -ne 0 ]; then
            lacking=$(inspect gates "$work/facts.json")
            yosysSaid "$work/logic.log"
            [ -n "$lacking" ] || fail "abc failed on $design with $library: $(yosysError "$work/logic.log")"
            acceptLack "$library" "$design" "$lacking"
            continue
        fi
        census=$(inspect census "$work/facts.json" "$work/mapped.json" "$design")

        # Prove the mapped netlist equal to the design as a simulator reads it, with every library
        # cell given the function that its Liberty states. Yosys's SAT solver has no model of a latch,
        # so async2sync first turns each one on both sides into a mux on a register of the global
        # clock, transparent within a step and holding across steps. The induction takes the latches
        # of both sides to start in the same state.
        echo "map_check: proving $design equal to its netlist mapped with $library"
        status=0
        runYosys "proving $design" "$work/equiv.log" \
            "read_verilog -nosynthesis $source; hierarchy -top $design; proc; rename $design gold; design -stash gold;
             read_liberty $library; read_verilog $work/mapped.v; hierarchy -top $design; flatten;
             rename $design gate; design -stash gate;
             design -copy-from gold -as gold gold; design -copy-from gate -as gate gate;
             async2sync; equiv_make gold gate equiv; hierarchy -top equiv;
             equiv_simple; equiv_induct; equiv_status -assert" || status=$?
        if [ "$status" -ne 0 ]; then
            yosysSaid "$work/equiv.log"
            unproven=$(unexplained '^  Unproven \$equiv' "$work/equiv.log") || fail "cannot look through $work/equiv.log"
            [ -z "$unproven" ] || sed 's/^ */map_check:   /' <<< "$unproven"
            fail "$design mapped with $library is not proven equal to the design"
        fi
        grep -q '^  Equivalence successfully proven!$' "$work/equiv.log" ||
            fail "equiv_status did not report a proof of $design with $library"
        proven=$(sed -n 's/^Found \([0-9]*\) \$equiv cells in equiv:$/\1/p' "$work/equiv.log")
        [ "${proven:-0}" -gt 0 ] || fail "equiv_make paired no signal of $design with its mapped netlist"
        inductive=$(sed -n '/Executing EQUIV_INDUCT/,/Executing EQUIV_STATUS/s/^Proved \([0-9]*\) previously.*/\1/p' \
            "$work/equiv.log")
        method="equiv_simple"
        [ "${inductive:-0}" -eq 0 ] || method="equiv_simple and equiv_induct over async2sync latch models"
        echo "map_check: $library maps $design with $census, equivalent by $method"
    done
done

# Fail on a map row that no library needed
stale=0
for key in "${mapRows[@]}"; do
    design=${key#map:}
    [ -z "${lacked[$design]:-}" ] || continue
    echo "map_check: row $key of $pending stands, but every library maps $design" >&2
    stale=1
done
[ "$stale" -eq 0 ] || exit 1
echo "map_check: the lacks and the map rows of $pending agree"

#!/usr/bin/env bash
# Characterisation job control benchmark
set -euo pipefail
cd "$(dirname "$0")/.."

usage="usage: scripts/bench_characterise.sh [--jobs N] [--build DIR] [--sample N] [--plan PLAN] [--program PATH]
Relative paths are taken from the repository root."

fail() {
    echo "bench: $*" >&2
    exit 1
}

jobs=$(nproc)
build=""
sample=12
plan=plans/ci.toml
program=build/release/spare-corner

# Read the options
while [ $# -gt 0 ]; do
    case "$1" in
        --jobs | --build | --sample | --plan | --program)
            [ $# -ge 2 ] || fail "$1 needs a value"
            case "$1" in
                --jobs) jobs=$2 ;;
                --build) build=$2 ;;
                --sample) sample=$2 ;;
                --plan) plan=$2 ;;
                --program) program=$2 ;;
            esac
            shift 2
            ;;
        -h | --help)
            echo "$usage"
            exit 0
            ;;
        *)
            echo "$usage" >&2
            fail "unknown argument $1"
            ;;
    esac
done

# Check the options and tools
[[ $jobs =~ ^[1-9][0-9]*$ ]] || fail "--jobs needs a positive integer, not '$jobs'"
[[ $sample =~ ^[1-9][0-9]*$ ]] || fail "--sample needs a positive integer, not '$sample'"
[ -f "$plan" ] || fail "plan $plan is missing"
[ -x "$program" ] || fail "$program is missing; run scripts/setup.sh to build it"
command -v ngspice > /dev/null || fail "ngspice is not on PATH"
command -v python3 > /dev/null || fail "python3 is not on PATH"

# Start from an empty build folder, so that the cache is empty
if [ -z "$build" ]; then
    build=$(mktemp -d "${TMPDIR:-/tmp}/bench-characterise.XXXXXX")
elif [ -e "$build" ] && [ ! -d "$build" ]; then
    fail "build folder $build is not a folder"
elif [ -d "$build" ] && [ -n "$(ls -A "$build")" ]; then
    fail "build folder $build is not empty; give a new or empty one so that the cache starts empty"
else
    mkdir -p "$build"
fi

# Run the plan with the kit's own pool
echo "bench: $program run $plan --build $build --jobs $jobs"
echo "bench: log in $build/run.log"
start=$(date +%s.%N)
if ! OMP_NUM_THREADS=1 "$program" run "$plan" --build "$build" --jobs "$jobs" > "$build/run.log" 2>&1; then
    echo "bench: the run failed; the end of $build/run.log:" >&2
    tail -n 30 "$build/run.log" >&2
    exit 1
fi
end=$(date +%s.%N)
seconds=$(python3 -c "import sys; print(f'{float(sys.argv[2]) - float(sys.argv[1]):.3f}')" "$start" "$end")
echo "bench: run finished in $seconds s"

# Sum the pool runs, then repeat a sample of runs with plain ngspice
python3 scripts/bench_characterise.py --build "$build" --sample "$sample" --jobs "$jobs" --plan "$plan" \
    --seconds "$seconds"

#!/usr/bin/env bash
# OpenSTA and Yosys read each Liberty file with no warning
#
# This stands in for signoff's liberty check while it cannot run: that check stops at the first
# corner whose lib is missing, and the locked limits name tt_125C_0v80, which is not built yet.
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)

[ $# -gt 0 ] || { echo "read_liberty: no Liberty file given" >&2; exit 2; }
for library in "$@"; do
    [ -s "$library" ] || { echo "read_liberty: $library is missing or empty" >&2; exit 1; }

    # Read in OpenSTA, which exits 0 even after an error, so every line is looked at
    output=$(SPARE_LIBERTY=$library sta -no_init -exit "$here/sta/read_liberty.tcl" 2>&1) || {
        echo "$output"; echo "read_liberty: OpenSTA failed on $library" >&2; exit 1; }
    if grep -E -i '(warning|error)' <<< "$output"; then
        echo "read_liberty: OpenSTA complained about $library" >&2
        exit 1
    fi
    grep -q '^read 1 libraries$' <<< "$output" || {
        echo "$output"; echo "read_liberty: OpenSTA did not report reading $library" >&2; exit 1; }

    # Read in Yosys
    output=$(yosys -p "read_liberty -lib $library" 2>&1) || {
        echo "$output" | tail -n 5; echo "read_liberty: Yosys failed on $library" >&2; exit 1; }
    if grep -E -i '(warning|error)' <<< "$output"; then
        echo "read_liberty: Yosys complained about $library" >&2
        exit 1
    fi
    grep -q 'Imported [0-9]* cell types from liberty file' <<< "$output" || {
        echo "read_liberty: Yosys did not report reading $library" >&2; exit 1; }
    echo "read_liberty: OpenSTA and Yosys read $library with no warning"
done

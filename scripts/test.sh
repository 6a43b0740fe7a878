#!/usr/bin/env bash
# Build and run the unit tests, one test a process, as many at once as this process has cores
set -euo pipefail
cd "$(dirname "$0")/.."
scripts/setup.sh
ctest --test-dir build/release --parallel "$(nproc)" --output-on-failure

#!/usr/bin/env bash
# Build and run the unit tests
set -euo pipefail
cd "$(dirname "$0")/.."
scripts/setup.sh
build/release/spare_tests

#!/usr/bin/env bash
# Build and run the main job on a plan (default: plans/ci.toml)
set -euo pipefail
cd "$(dirname "$0")/.."
scripts/setup.sh
build/release/spare-corner run "${1:-plans/ci.toml}" "${@:2}"

#!/usr/bin/env bash
# Install the packages the build needs, then build
set -euo pipefail
cd "$(dirname "$0")/.."

# Install missing Debian packages
packages=(cmake g++ make ccache pkg-config libeigen3-dev nlohmann-json3-dev libtomlplusplus-dev libssl-dev libgtest-dev python3-matplotlib)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" > /dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Check the machine's simulator and sign-off tool
for tool in ngspice signoff; do
    command -v "$tool" > /dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -e /usr/local/lib/libngspice.so ] || { echo "setup: /usr/local/lib/libngspice.so is missing" >&2; exit 1; }

# Build through ccache
# The cache is kept in build/ccache, and paths under the repository are hashed as relative ones, so that a copy
# of the project in another folder (as signoff's fault runs make) finds the same entries.
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD"
cmake -S . -B build/release -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null

# Rebuild everything while the cache is missing, because objects built before it never enter it
clean=()
[ -d "$CCACHE_DIR" ] || clean=(--clean-first)
cmake --build build/release -j "$(nproc)" "${clean[@]}"

#!/usr/bin/env bash
# Install the packages the build needs, then build
set -euo pipefail
cd "$(dirname "$0")/.."

# Install missing Debian packages
packages=(cmake g++ make pkg-config libeigen3-dev nlohmann-json3-dev libtomlplusplus-dev libssl-dev libgtest-dev python3-matplotlib)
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

# Build
cmake -S . -B build/release -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build build/release -j "$(nproc)"

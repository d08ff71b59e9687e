#!/usr/bin/env bash
# Remakes the wirco binary alone in a copy of the project that holds a planted fault.
set -euo pipefail
cd "$(dirname "$0")/../.."

# The copied build/cmake names the original tree by absolute path, so building there would compile the
# original sources. A tree of its own is configured here and only its wirco replaces the copied one.
rm -rf build/fault
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release
cmake --build build/fault --target wirco -j "$(nproc)"
mkdir -p build/cmake/bin
install -m 755 build/fault/bin/wirco build/cmake/bin/wirco

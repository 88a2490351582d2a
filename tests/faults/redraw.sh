#!/usr/bin/env bash
# ============================================================================
# redraw.sh : redraw the GDS of named cells in a fault copy
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

# The copy's build/cmake was configured for the original source folder, and
# cmake refuses a cache made elsewhere, so the generator is built afresh.
generator=build/fault-cmake
cmake -S . -B "$generator" -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build "$generator" --target edtree -j "${JOBS:-4}" > /dev/null

for cell in "$@"; do
  "$generator/edtree" gds --out build/gds "$cell"
done

#!/usr/bin/env bash
# ============================================================================
# redraw.sh : redraw the GDS of named cells in a fault copy
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

generator=build/cmake/edtree

# A patch to the generator's sources needs a generator built from them. The
# copy's build/cmake was configured for the original source folder, and
# cmake refuses a cache made elsewhere, so that build goes to its own folder.
if [[ "${1:-}" == "--rebuild" ]]; then
  shift
  cmake -S . -B build/fault-cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
  cmake --build build/fault-cmake --target edtree -j "${JOBS:-4}" > /dev/null
  generator=build/fault-cmake/edtree
fi

[[ -x "$generator" ]] || { echo "redraw: $generator is missing" >&2; exit 1; }
for cell in "$@"; do
  "$generator" gds --out build/gds "$cell"
done

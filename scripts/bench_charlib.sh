#!/usr/bin/env bash
# Benchmark of the characterizer (not a test): every cell of the library (config/library.yaml) at both
# corners, from a fresh build of the cells (python -m generators.build, run by the characterizer), each
# comb cell extracted (klayout-pex 2.5D, RC) and characterised on its extracted netlist, into runs/bench
# (emptied first), with as many parallel jobs as cores (nproc). Prints the characterizer's wall time per
# build, extraction, cell and corner, and the total (runs/bench/charlib_times.txt), and the wall time of
# the whole command. Run it when nothing else heavy runs on the machine. Usage: bash scripts/bench_charlib.sh
set -euo pipefail
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
PY="${PY:-$ROOT/.venv/bin/python}"
JOBS="${JOBS:-$(nproc)}"
OUT="$ROOT/runs/bench"
export PDK=ihp-sg13g2
[ -x "$PY" ] || { echo "bench_charlib: no $PY (run make setup)"; exit 1; }
rm -rf "$OUT"
mkdir -p "$OUT"
echo "bench_charlib: $(git -C "$ROOT" rev-parse --short HEAD 2>/dev/null || echo 'no git') on $(nproc) cores, $JOBS jobs"
start=$(date +%s%N)
(cd "$ROOT" && "$PY" -m signoff.charlib --all --out "$OUT" --work "$OUT/work" --jobs "$JOBS")
end=$(date +%s%N)
echo "--- $OUT/charlib_times.txt"
cat "$OUT/charlib_times.txt"
ms=$(( (end - start) / 1000000 ))
printf 'bench_charlib: whole command %d.%d s\n' $((ms / 1000)) $(((ms % 1000) / 100))

#!/usr/bin/env bash
# Fails with one clear line when a tool the flow needs is missing.
set -u
for t in klayout ngspice openroad sta iverilog vvp; do
  command -v "$t" >/dev/null 2>&1 || { echo "unleak: required tool '$t' is not on PATH"; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "unleak: PDK_ROOT (the folder holding the kit ihp-sg13g2) is not set"; exit 1; }
[ -d "${PDK_ROOT}/ihp-sg13g2" ] || { echo "unleak: kit ihp-sg13g2 not found under ${PDK_ROOT}"; exit 1; }
[ -n "${PYTHON_EXE:-}" ] && [ -x "${PYTHON_EXE}" ] || { echo "unleak: PYTHON_EXE (Python with the klayout module, for the kit's run_drc.py/run_lvs.py) is not set or not executable"; exit 1; }
exit 0

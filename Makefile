# unleak: top-level targets. `make library` builds the cells and runs the deck into runs/main;
# `make test` runs the tests (tests/, lowest level first). `make setup` makes the venv.
SHELL := /bin/bash
ROOT := $(abspath .)
# Python 3.12 from PATH; PYENV_VERSION=3.12 lets a pyenv shim on PATH pick its 3.12 (ignored elsewhere).
PY312 ?= $(shell PYENV_VERSION=$${PYENV_VERSION:-3.12} python3.12 -c 'import sys; print(sys.executable)' 2>/dev/null)
VENV := $(ROOT)/.venv
PY := $(VENV)/bin/python
UV := $(VENV)/bin/uv
UV_VERSION := 0.13.15
export UV_CACHE_DIR ?= /tmp/unleak-uv-cache
# PDK_ROOT (the folder holding ihp-sg13g2) and PYTHON_EXE (a Python with the klayout module, for the
# kit's run_drc.py and run_lvs.py) come from the environment; scripts/check_tools.sh stops with one
# line when either is unset.
export PDK := ihp-sg13g2
export UNLEAK_RUN ?= $(ROOT)/runs/ci
RUN ?= $(ROOT)/runs/main
JOBS ?= $(shell nproc)

.PHONY: setup library test tools clean bench-charlib bench-deck

$(VENV)/.done: requirements.lock pyproject.toml
	@test -n "$(PY312)" || { echo "unleak: no python3.12 on PATH"; exit 1; }
	rm -rf $(VENV)
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv==$(UV_VERSION)
	$(UV) pip sync -q --python $(PY) requirements.lock
	$(UV) pip install -q --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	$(UV) pip install -q --python $(PY) --no-deps -e $(ROOT)
	touch $@

setup: tools $(VENV)/.done

tools:
	@bash scripts/check_tools.sh

library: setup
	$(PY) -m flow.library --run $(RUN) --jobs $(JOBS)

test: setup
	$(PY) -m flow.library --run $(UNLEAK_RUN) --jobs $(JOBS)
	$(PY) -m pytest -n $(JOBS) --dist loadgroup -p no:cacheprovider tests

# the characterizer's benchmark (not a test): every cell at both corners from a fresh build, JOBS jobs
bench-charlib: setup
	JOBS=$(JOBS) PY=$(PY) bash scripts/bench_charlib.sh

# the deck's benchmark (not a test): the deck's built rules and the kit's run_drc.py --no_density on every
# Activ cell of sg13g2_stdcell, one after the other; ratios of wall time and peak memory. WORK=DIR (outside
# the repository; default: a new tmp folder) receives the array GDS, both runs and bench_deck.txt
bench-deck: setup
	$(PY) scripts/bench_deck.py $(if $(WORK),--work $(WORK))

clean:
	rm -rf runs build

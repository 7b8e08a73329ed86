# unleak: top-level targets. `make library` builds the cells and runs the deck into runs/main;
# `make test` runs the tests (tests/, lowest level first). `make setup` makes the venv.
SHELL := /bin/bash
ROOT := $(abspath .)
PY312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
VENV := $(ROOT)/.venv
PY := $(VENV)/bin/python
UV := $(VENV)/bin/uv
UV_VERSION := 0.13.15
export UV_CACHE_DIR ?= /tmp/unleak-uv-cache
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
export UNLEAK_RUN ?= $(ROOT)/runs/ci
RUN ?= $(ROOT)/runs/main
JOBS ?= 8

.PHONY: setup library test tools clean

$(VENV)/.done: requirements.lock pyproject.toml
	@test -n "$(PY312)" || { echo "unleak: no Python 3.12 found (looked in /root/.pyenv/versions and PATH)"; exit 1; }
	rm -rf $(VENV)
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv==$(UV_VERSION)
	$(UV) pip sync -q --python $(PY) requirements.lock
	$(UV) pip install -q --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	$(UV) pip install -q --python $(PY) --no-deps -e $(ROOT)
	touch $@

setup: $(VENV)/.done tools

tools:
	@bash scripts/check_tools.sh

library: setup
	$(PY) -m flow.library --run $(RUN) --jobs $(JOBS)

test: setup
	$(PY) -m flow.library --run $(UNLEAK_RUN) --jobs $(JOBS)
	$(PY) -m pytest -n $(JOBS) --dist loadgroup -p no:cacheprovider tests

clean:
	rm -rf runs build

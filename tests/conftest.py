"""Shared test set-up.

UNLEAK_RUN names the run folder that `python -m flow.library` filled (default runs/ci).
Order: the unleak specification, section "Sign-off": the central cells and the routed block first,
then sequential cells with their Liberty arcs (none in this release), then the rest. Tests marked
`ci_stage(0)` are collected first, so pytest-xdist hands them out first.
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# Listed misses: test cases that fail on this tree because a figure of the specification is not met.
# Each stays in and runs; it is marked as an expected failure (strict: a listed miss that passes fails
# the run, so that its row is taken out), and its key names the row of UNMET.md that lists it
# (tests/test_00_setup.py checks that every key is found in UNMET.md). Node id -> UNMET.md row text.
LISTED_MISSES = {
    "tests/test_06_balance.py::test_run_folder_clock_cell_is_balanced[hv_clkbuf_8-tt_3p30v_25c]":
        "hv_clkbuf_8 balance at tt_3p30v_25c",
    "tests/test_06_balance.py::test_run_folder_clock_cell_is_balanced[hv_clkbuf_8-ss_3p00v_125c]":
        "hv_clkbuf_8 balance at ss_3p00v_125c",
}


def pytest_collection_modifyitems(session, config, items):
    for item in items:
        row = LISTED_MISSES.get(item.nodeid)
        if row:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss, UNMET.md: {row}"))

    def stage(item):
        m = item.get_closest_marker("ci_stage")
        return int(m.args[0]) if m else 2
    items.sort(key=stage)  # stable: file order kept within a stage


@pytest.fixture(scope="session")
def root() -> Path:
    return ROOT


@pytest.fixture(scope="session")
def run_dir() -> Path:
    """The run folder built by flow.library; a test that needs it fails when it is missing."""
    d = Path(os.environ.get("UNLEAK_RUN", ROOT / "runs" / "ci")).resolve()
    if not (d / "library_summary.txt").is_file():
        pytest.fail(f"run folder {d} has no library_summary.txt: run `python -m flow.library --run {d}` first")
    return d


@pytest.fixture(scope="session")
def built(tmp_path_factory) -> Path:
    """The tests' one build of the library (cells_support.built: `python -m generators.build`), with the
    GDS of every cell of config/library.yaml, the library file unleak_hv.gds and the arrays present."""
    from cells_support import built as build_once
    from unleak import library
    out = build_once(tmp_path_factory)
    for c in (*library.names(), "unleak_hv", "arrays"):
        assert (out / f"{c}.gds").is_file(), f"generators.build wrote no {c}.gds"
    return out


@pytest.fixture(scope="session")
def ring_case_dir(tmp_path_factory) -> Path:
    """Every ring case of tests/cases/ring/make_cases.py written as GDS into one folder."""
    from cells_support import ring_cases
    d = tmp_path_factory.mktemp("ring_cases")
    ring_cases().write_all(d)
    return d

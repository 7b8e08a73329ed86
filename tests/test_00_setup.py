"""Level 0, set-up: the README's two commands, .ci/run, and the tool check.

.ci/run must call the README's test command; scripts/check_tools.sh (run by `make setup`) must stop
with one clear line when a tool the flow needs is missing. The tool check is run here with a PATH
that holds every needed tool but one (links in a tmp folder), once per tool.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("klayout", "ngspice", "openroad", "sta", "iverilog", "vvp")


def test_readme_names_both_commands_and_ci_calls_the_test_command():
    readme = (ROOT / "README.md").read_text()
    block = re.search(r"## The two commands.*?```\n(.*?)```", readme, re.S)
    assert block, "README.md has no code block under 'The two commands'"
    cmds = [ln.split("#")[0].strip() for ln in block.group(1).splitlines() if ln.strip()]
    assert cmds == ["make library", "make test"], f"README commands are {cmds}"
    ci = (ROOT / ".ci" / "run").read_text()
    assert re.search(r"^make test$", ci, re.M), ".ci/run does not call the README's test command `make test`"
    assert "UNMET.md" in ci.splitlines()[-2] or "cat UNMET.md" in ci, ".ci/run does not print UNMET.md"


def _path_without(tmp: Path, missing: str) -> str:
    d = tmp / f"bin_without_{missing}"
    d.mkdir()
    for t in TOOLS + ("bash", "env", "dirname"):
        if t == missing:
            continue
        w = shutil.which(t)
        assert w, f"{t} is not on this machine's PATH"
        (d / t).symlink_to(w)
    return str(d)


def test_tool_check_passes_with_all_tools():
    p = subprocess.run(["bash", str(ROOT / "scripts" / "check_tools.sh")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


@pytest.mark.parametrize("missing", TOOLS)
def test_tool_check_fails_with_one_line_when_a_tool_is_missing(missing, tmp_path):
    env = {**os.environ, "PATH": _path_without(tmp_path, missing)}
    p = subprocess.run([shutil.which("bash"), str(ROOT / "scripts" / "check_tools.sh")], env=env,
                       capture_output=True, text=True)
    out = (p.stdout + p.stderr).strip().splitlines()
    assert p.returncode != 0, f"tool check passed without {missing}"
    assert len(out) == 1 and missing in out[0], f"expected one line naming {missing}, got {out}"


def test_tool_check_fails_without_the_kit(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path)}
    p = subprocess.run(["bash", str(ROOT / "scripts" / "check_tools.sh")], env=env, capture_output=True, text=True)
    out = (p.stdout + p.stderr).strip().splitlines()
    assert p.returncode != 0 and len(out) == 1 and "ihp-sg13g2" in out[0], out


@pytest.mark.parametrize("value", [None, "/nonexistent/python3", "not_executable"])
def test_tool_check_fails_without_the_kit_python(tmp_path, value):
    """PYTHON_EXE (the Python the kit's run_drc.py and run_lvs.py run with) unset, absent or not
    executable: one line naming it, non-zero exit."""
    env = {k: v for k, v in os.environ.items() if k != "PYTHON_EXE"}
    if value == "not_executable":
        f = tmp_path / "python3"
        f.write_text("#!/bin/sh\n")
        f.chmod(0o644)
        env["PYTHON_EXE"] = str(f)
    elif value is not None:
        env["PYTHON_EXE"] = value
    p = subprocess.run(["bash", str(ROOT / "scripts" / "check_tools.sh")], env=env, capture_output=True, text=True)
    out = (p.stdout + p.stderr).strip().splitlines()
    assert p.returncode != 0 and len(out) == 1 and "PYTHON_EXE" in out[0], out


def test_tool_check_fails_with_one_line_when_pdk_root_is_unset():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run(["bash", str(ROOT / "scripts" / "check_tools.sh")], env=env, capture_output=True, text=True)
    out = (p.stdout + p.stderr).strip().splitlines()
    assert p.returncode != 0 and len(out) == 1 and "PDK_ROOT" in out[0], out


# A machine path: a folder of this kind of machine written into a build, CI or test file (the tools
# come from PATH, the kit from PDK_ROOT, the kit's Python from PYTHON_EXE).
MACHINE_PATH = re.compile(r"/(?:" + "|".join(("opt", "root", "work", "home")) + r")/")


def test_no_machine_path_in_build_ci_scripts_or_tests():
    files = [ROOT / "Makefile", ROOT / ".ci" / "run", ROOT / "requirements.lock", ROOT / "pyproject.toml",
             *sorted((ROOT / "scripts").rglob("*")), *sorted((ROOT / "tests").rglob("*"))]
    found = []
    for f in files:
        if not f.is_file() or "__pycache__" in f.parts or f.suffix in (".gds", ".pyc"):
            continue
        for i, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
            if MACHINE_PATH.search(line):
                found.append(f"{f.relative_to(ROOT)}:{i}: {line.strip()[:80]}")
    assert not found, "\n".join(found)


def test_machine_path_finder_finds_one():
    assert MACHINE_PATH.search("PY = " + "/" + "opt" + "/eda/bin/python3")
    assert not MACHINE_PATH.search("$PDK_ROOT/ihp-sg13g2/libs.tech")


def test_make_jobs_follow_the_core_count():
    """`make -n test` (commands printed, none run) gives flow.library --jobs and pytest -n the machine's
    core count (nproc), with JOBS unset."""
    env = {k: v for k, v in os.environ.items() if k != "JOBS"}
    p = subprocess.run(["make", "-n", "test"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    nproc = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    assert re.search(rf"-m flow\.library .*--jobs {nproc}$", p.stdout, re.M), p.stdout
    assert re.search(rf"-m pytest -n {nproc} ", p.stdout), p.stdout


def test_listed_misses_name_rows_of_unmet():
    """Every test case marked as a listed miss (tests/conftest.py LISTED_MISSES) names a row of
    UNMET.md, word for word, and names a test file that exists."""
    import conftest
    unmet = (ROOT / "UNMET.md").read_text()
    for node, row in conftest.LISTED_MISSES.items():
        assert f"| {row} |" in unmet, f"{node}: no UNMET.md row '{row}'"
        assert (ROOT / node.split("::")[0]).is_file(), node

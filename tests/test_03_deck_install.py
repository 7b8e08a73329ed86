"""Level 3, deck: the deck as an installed command.

pyproject.toml makes `unleak` a command of the venv (`uv pip install --no-deps -e .`, in the
Makefile's venv recipe). The command runs from any folder, prints its version (unleak.__version__),
reads the project's rule file config/unleak.yaml (unleak.config.DEFAULT_RULES) unless --rules gives
another, and a missing default rule file is one line and exit 2.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

from unleak import __version__, cli, config, report
from cells_support import ring_cases, setup_env

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "config" / "unleak.yaml"
BIN = Path(sys.executable).parent / "unleak"

setup_env()
CASES = ring_cases()


def command(*argv, cwd: Path) -> subprocess.CompletedProcess:
    assert BIN.is_file(), f"{BIN} is not installed: run `make setup` (uv pip install --no-deps -e .)"
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}  # the installed package, not the cwd
    return subprocess.run([str(BIN), *map(str, argv)], cwd=cwd, env=env, capture_output=True, text=True)


def test_pyproject_names_the_command_and_the_version():
    data = tomllib.loads((ROOT / "pyproject.toml").read_text())
    assert data["project"]["name"] == "unleak"
    assert data["project"]["scripts"] == {"unleak": "unleak.cli:main"}
    assert data["project"]["dynamic"] == ["version"]
    assert data["tool"]["setuptools"]["dynamic"]["version"] == {"attr": "unleak.__version__"}


def test_makefile_venv_recipe_installs_the_command():
    text = (ROOT / "Makefile").read_text()
    recipe = text[text.index("$(VENV)/.done:"):text.index("touch $@")]
    assert "pip install -q --python $(PY) --no-deps -e $(ROOT)" in recipe


def test_version(tmp_path):
    p = command("--version", cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    assert p.stdout == f"unleak {__version__}\n"


def test_help(tmp_path):
    p = command("--help", cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    for opt in ("--gds", "--cell", "--rules", "--rules-only", "--mode", "--out"):
        assert opt in p.stdout


def test_judged_run_from_any_folder(ring_case_dir, tmp_path):
    """From a folder outside the repository, with relative paths and no --out: the default rule file
    is the project's, the outputs land in the current folder."""
    shutil.copyfile(CASES.write_case("closed", ring_case_dir)[0], tmp_path / "closed.gds")
    p = command("--gds", "closed.gds", "--rules-only", "ring", cwd=tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    s = report.read_summary(tmp_path / "closed.summary.txt")
    assert s["result"] == "pass" and s["cells"] == ["closed"]
    assert s["header"]["rule file"] == str(RULES.resolve())
    report.read_lyrdb(tmp_path / "closed.lyrdb")


def test_failing_run_from_any_folder(ring_case_dir, tmp_path):
    shutil.copyfile(CASES.write_case("one_guarded", ring_case_dir)[0], tmp_path / "g.gds")
    p = command("--gds", "g.gds", "--rules-only", "ring", "--out", "o", cwd=tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    assert report.read_summary(tmp_path / "o" / "g.summary.txt")["rules"]["ring"]["markers"] == 1


def test_default_run_of_the_command_is_not_a_pass(ring_case_dir, tmp_path):
    shutil.copyfile(CASES.write_case("closed", ring_case_dir)[0], tmp_path / "closed.gds")
    p = command("--gds", "closed.gds", cwd=tmp_path)
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and "not built" in p.stderr, p.stdout + p.stderr
    assert not (tmp_path / "closed.summary.txt").exists()


def test_rules_replaces_the_default(ring_case_dir, tmp_path):
    d = yaml.safe_load(RULES.read_text())
    d["ring"]["mode"] = "partial"
    d["run"] = ["ring"]
    mine = tmp_path / "mine.yaml"
    mine.write_text(yaml.safe_dump(d))
    shutil.copyfile(CASES.write_case("poly_break_at_bound", ring_case_dir)[0], tmp_path / "pb.gds")
    p = command("--gds", "pb.gds", "--rules", "mine.yaml", cwd=tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr  # passes in partial mode only (fails in the default full)
    s = report.read_summary(tmp_path / "pb.summary.txt")
    assert s["header"]["rule file"] == str(mine.resolve())
    assert "value: mode = partial (rule file ring.mode)" in (tmp_path / "pb.summary.txt").read_text()
    p = command("--gds", "pb.gds", "--rules-only", "ring", cwd=tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr  # the default rule file: full mode


def test_missing_default_rule_file_is_one_line(ring_case_dir, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(config, "DEFAULT_RULES", tmp_path / "config" / "unleak.yaml")
    rc = cli.main(["--gds", str(CASES.write_case("closed", ring_case_dir)[0]), "--rules-only", "ring",
                   "--out", str(tmp_path), "--name", "r"])
    err = capsys.readouterr().err
    assert rc == 2 and err.count("\n") == 1, err
    assert f"the default rule file {tmp_path / 'config' / 'unleak.yaml'} is not there" in err and "--rules" in err
    assert not (tmp_path / "r.summary.txt").exists()


def test_default_rule_file_is_the_project_file():
    assert config.DEFAULT_RULES == RULES.resolve() and config.DEFAULT_RULES.is_file()


@pytest.mark.parametrize("argv", [["--version"], ["--help"]])
def test_python_m_unleak_version_and_help(argv, tmp_path):
    p = subprocess.run([sys.executable, "-m", "unleak", *argv], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert p.stdout.startswith(f"unleak {__version__}" if argv == ["--version"] else "usage: unleak")

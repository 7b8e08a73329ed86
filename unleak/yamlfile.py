"""One reader of the project's small YAML files (the library's cell list, the characterizer's set-up and
corners, the Liberty and balance limits, the block's constraints): a file that is missing, is not YAML or
does not hold a mapping raises the caller's own error class with one line naming the file. The rule file
(config/unleak.yaml) has its own stricter loader (unleak/config.py: keys given twice are refused)."""
from __future__ import annotations

from pathlib import Path

import yaml


def read_mapping(path: Path | str, error: type[Exception], what: str) -> dict:
    """The mapping in the YAML file ``path``; ``what`` names the file in messages (e.g. "library cell
    list"). Raises ``error`` with one line when the file is missing, not YAML or not a mapping."""
    path = Path(path)
    if not path.is_file():
        raise error(f"missing {what}: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise error(f"{what} {path} is not valid YAML: {str(e).splitlines()[0]}") from None
    if not isinstance(data, dict):
        raise error(f"{what} {path} is not a YAML mapping")
    return data

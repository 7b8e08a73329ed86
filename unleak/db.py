"""The KLayout database modules, from the ``klayout`` Python package or from inside KLayout.

Run under the standalone Python package (``pip install klayout``) this imports ``klayout.db`` and
``klayout.rdb``; run inside the KLayout binary (``klayout -b -r``) the same modules are built in,
and ``pya`` is the fallback for older KLayout builds that do not expose them.
"""
from __future__ import annotations

try:
    import klayout.db as kdb
    import klayout.rdb as rdb
except ImportError:  # inside an older KLayout binary: everything is in pya
    import pya as kdb  # type: ignore[no-redef]
    rdb = kdb  # type: ignore[assignment]

__all__ = ["kdb", "rdb"]

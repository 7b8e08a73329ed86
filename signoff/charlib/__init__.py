"""The unleak characterizer: ngspice 45 on each cell's CDL, Liberty per cell and corner.

Run it as `python -m signoff.charlib` (see signoff/charlib/__main__.py)."""

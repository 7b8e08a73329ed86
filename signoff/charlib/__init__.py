"""The unleak characterizer: ngspice 45 on the extracted netlist (klayout-pex 2.5D, R and C) of each
built cell, Liberty per cell and corner.

Run it as `python -m signoff.charlib` (see signoff/charlib/__main__.py)."""

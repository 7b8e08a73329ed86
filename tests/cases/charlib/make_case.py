"""hv_tbuf_2: a test buffer written by hand in the form klayout-pex 2.5D (--mode RC) gives an extracted
cell, for the characterizer's buffer path (tests/test_06_views_liberty_extracted.py). The netlist is
written by this script into the test's own folder, never committed as a file.

Device calls on sub-nodes NET.Pk.Layer, wire resistors between sub-nodes NET.$k.Layer, and capacitors
to the rails, the substrate, the NWell node and between signal nets. Two inverter stages with the
inner net n1; the NWell is the inner node \\$9, tied to VDD by an ntap1; the substrate sub! is a port,
tied to VSS by a ptap1. Values are of the size kpex gave on hv_inv_1, not measured on a layout.

    python tests/cases/charlib/make_case.py OUT_DIR     writes OUT_DIR/hv_tbuf_2.pex.spice
"""
from __future__ import annotations

import sys
from pathlib import Path

CELL = "hv_tbuf_2"
HEADER = [
    'written by tests/cases/charlib/make_case.py (do not edit: run it again)',
    'hv_tbuf_2: a test buffer written by hand in the form klayout-pex 2.5D (--mode RC) gives an extracted',
    'cell: device calls on sub-nodes NET.Pk.Layer, wire resistors between sub-nodes NET.$k.Layer, and',
    'capacitors to the rails, the substrate, the NWell node and between signal nets. Two inverter stages',
    'with the inner net n1; the NWell is the inner node \\$9, tied to VDD by an ntap1; the substrate sub! is',
    'a port, tied to VSS by a ptap1. Values are of the size kpex gave on hv_inv_1, not measured on a layout.',
]
SUBCKT = '.SUBCKT hv_tbuf_2 VSS X A VDD sub!'
# transistors and ties, as kpex writes them (one logical line each)
DEVICES = [
    'X$1 n1.P0.nSD A.P0.GatPoly VSS.P0.nSD sub! sg13_hv_nmos w=1e-06 l=4.5e-07 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06',
    'X$2 n1.P0.pSD A.P1.GatPoly VDD.P0.pSD \\$9 sg13_hv_pmos w=2e-06 l=4e-07 as=7.3e-13 ad=7.3e-13 ps=4.73e-06 pd=4.73e-06',
    'X$3 X.P0.nSD n1.P0.GatPoly VSS.P0.nSD sub! sg13_hv_nmos w=2e-06 l=4.5e-07 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06',
    'X$4 X.P0.pSD n1.P1.GatPoly VDD.P0.pSD \\$9 sg13_hv_pmos w=4e-06 l=4e-07 as=1.46e-12 ad=1.46e-12 ps=8.73e-06 pd=8.73e-06',
    'X$5 VDD.P0.nSD \\$9 ntap1',
    'X$6 VSS.P0.pSD sub! ptap1',
]
# wire resistors: (node, node, ohm)
RESISTORS = [
    ('A', 'A.$0.Metal1', '0.15'),
    ('A.$0.Metal1', 'A.P0.GatPoly', '11.2'),
    ('A.$0.Metal1', 'A.P1.GatPoly', '21.35'),
    ('n1.P0.nSD', 'n1.$0.Metal1', '17'),
    ('n1.P0.pSD', 'n1.$0.Metal1', '8.5'),
    ('n1.$0.Metal1', 'n1.$1.Metal1', '0.78'),
    ('n1.$1.Metal1', 'n1.P0.GatPoly', '11.2'),
    ('n1.$1.Metal1', 'n1.P1.GatPoly', '21.35'),
    ('X', 'X.$0.Metal1', '0.15'),
    ('X.$0.Metal1', 'X.P0.nSD', '8.5'),
    ('X.$0.Metal1', 'X.P0.pSD', '4.25'),
    ('VDD', 'VDD.$0.Metal1', '0.024'),
    ('VDD.$0.Metal1', 'VDD.P0.pSD', '4.25'),
    ('VDD.$0.Metal1', 'VDD.P0.nSD', '17'),
    ('VSS', 'VSS.$0.Metal1', '0.027'),
    ('VSS.$0.Metal1', 'VSS.P0.nSD', '4.25'),
    ('VSS.$0.Metal1', 'VSS.P0.pSD', '8.5'),
]
# capacitors: (node, node, value)
CAPACITORS = [
    ('A.$0.Metal1', 'VSS.$0.Metal1', '0.35f'),
    ('A.$0.Metal1', 'VDD.$0.Metal1', '0.30f'),
    ('A.P0.GatPoly', 'sub!', '0.12f'),
    ('A.P1.GatPoly', '\\$9', '0.10f'),
    ('A.$0.Metal1', 'n1.$0.Metal1', '0.08f'),
    ('n1.$0.Metal1', 'VSS.$0.Metal1', '0.40f'),
    ('n1.$0.Metal1', 'VDD.$0.Metal1', '0.40f'),
    ('n1.$1.Metal1', 'X.$0.Metal1', '0.15f'),
    ('n1.P0.GatPoly', 'sub!', '0.20f'),
    ('n1.P1.GatPoly', '\\$9', '0.18f'),
    ('X.$0.Metal1', 'VSS.$0.Metal1', '0.55f'),
    ('X.$0.Metal1', 'VDD.$0.Metal1', '0.55f'),
    ('X.P0.nSD', 'sub!', '0.25f'),
    ('X.P0.pSD', '\\$9', '0.30f'),
    ('\\$9', 'VDD.$0.Metal1', '0.60f'),
    ('sub!', 'VSS.$0.Metal1', '0.50f'),
]


def text() -> str:
    # a transistor line goes on as a continuation line from its area parameters, as kpex writes it
    lines = [f"* {h}" for h in HEADER] + [SUBCKT] + [d.replace(" as=", "\n+ as=", 1) for d in DEVICES]
    lines += [f"Rext_{k} {a} {b} {v}" for k, (a, b, v) in enumerate(RESISTORS, 1)]
    lines += [f"Cext_{k} {a} {b} {v}" for k, (a, b, v) in enumerate(CAPACITORS, 1)]
    lines.append('.ENDS hv_tbuf_2')
    return "\n".join(lines) + "\n"


def write(folder: Path) -> Path:
    """Write the netlist into ``folder``; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.pex.spice"
    path.write_text(text())
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    print(write(Path(sys.argv[1])))

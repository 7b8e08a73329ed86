"""The input stage's switching threshold of a clock buffer at each corner, and the rise/fall delay
difference it alone makes at each input slew of the Liberty tables.

    python scripts/clock_vm_corners.py [--cell hv_clkbuf_8]

A bench of the project, not a gate: it explains a figure of the balance gate (signoff/balance.py). It
reads the cell's CDL (cells/CELL/CELL.cdl), keeps the transistors whose gate is the input pin (the first
stage) with their drains joined as one output node, and sweeps the input from 0 to the supply in ngspice
(DC, 1 mV steps) at each corner of config/corners.yaml. VM is the input voltage where the output equals
the input. For an input ramp whose lower-upper threshold time is s, the full ramp takes
T = s / (upper - lower); the input crosses VM (VM/VDD - delay threshold) x T after its delay-threshold
point when rising and as much before it when falling, so the first stage alone makes cell_rise - cell_fall
= 2 (VM/VDD - delay threshold) T for a buffer (the output follows the input). The printout gives VM/VDD
per corner and that difference per table slew.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from signoff.charlib import bench, config, netlist  # noqa: E402
from unleak import library  # noqa: E402


def first_stage(cell: str) -> tuple[str, netlist.Subckt]:
    lc = library.cells()[cell]
    sub = netlist.read_cdl(config.cdl_path(cell), cell)
    stage = [d for d in sub.devices if d.nets[1] == lc.input]
    if not stage:
        raise SystemExit(f"{cell}: no transistor has its gate on {lc.input}")
    ties = {bulk: tie for tie, bulk, _ in sub.ties}     # the body ports to the rails their ties hold
    supply, ground = config.supply_nets()
    lines = [".subckt stage1 in y vdd vss"]
    for d in stage:
        def net(n):
            n = ties.get(n, n)
            return {lc.input: "in", supply: "vdd", ground: "vss"}.get(n, "y")
        nets = [net(n) for n in d.nets]
        ps = " ".join(f"{k}={v}" for k, v in d.params.items())
        lines.append(f"X{d.name} {' '.join(nets)} {d.model} {ps}")
    lines.append(".ends")
    return "\n".join(lines) + "\n", sub


def first_stage_difference_ps(vm_frac: float, delay_th: float, slew_ns: float, span: float) -> float:
    """cell_rise - cell_fall (ps) that a first stage switching at ``vm_frac`` of the supply adds for a
    buffer, at an input slew ``slew_ns`` measured over ``span`` of the supply: positive when VM lies
    above the delay threshold (a rising input reaches it late, a falling one early)."""
    return 2 * (vm_frac - delay_th) * slew_ns / span * 1000


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="hv_clkbuf_8")
    ap.add_argument("--work", type=Path, default=ROOT / "runs" / "vm_corners")
    a = ap.parse_args(argv)
    text, _ = first_stage(a.cell)
    th = config.thresholds()
    slews = [float(x) for x in config.setup()["slew_index_ns"]]
    vm = {}
    for key, c in config.corners().items():
        deck = (bench.header(c, text) + "XS in y vdd 0 stage1\nVDD vdd 0 {0}\nVIN in 0 0\n".format(c.vdd)
                + ".control\nset num_threads=1\nset numdgt=10\n"
                + f"dc VIN 0 {c.vdd} 0.001\nlet d = v(y) - v(in)\nmeas dc vm when d=0\nprint vm\nquit\n.endc\n.end\n")
        res = bench.run_ngspice(deck, a.work / key, f"{a.cell}_vm_{key}", ["vm"])
        vm[key] = res["vm"] / c.vdd
        print(f"{a.cell} {key} ({c.model_section}, {c.vdd:g} V, {c.temperature:g} C): VM/VDD = {vm[key]:.4f}")
    span = th.upper - th.lower
    for s in slews:
        diffs = ", ".join(f"{k} {first_stage_difference_ps(vm[k], th.delay, s, span):+.1f} ps" for k in vm)
        print(f"input slew {s:g} ns: first stage alone makes cell_rise - cell_fall: {diffs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

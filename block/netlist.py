"""Structural Verilog of the routed block (the unleak specification, section "The block").

This release has four row cells: hv_inv_1, hv_tap and the fill cells hv_fill_1 and hv_fill_2. The block
is a clock fan-out and slow-control block built from hv_inv_1 only: clk_in fans out through a three-level
inverter tree (1, 3, 9 inverters) to nine clock outputs; slow-control inputs pass through inverter pairs,
one through a chain of four, and one through a single inverter (an inverted control output). The hv_tap
columns and the fill cells are added at placement (block/pnr_place.tcl), not here; the fill cells take
any free run of sites, so the inverter count is not tied to the row lengths.
The netlist is written, not read from a file, so that its shape is fixed by this code alone.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

TOP = "unleak_block"
INV = "hv_inv_1"
INV_IN, INV_OUT = "A", "Y"
TAP = "hv_tap"
FILLS = ("hv_fill_2", "hv_fill_1")   # fill cells, widest first (filler_placement takes them in this order)
FILL_PREFIX = "fill_"                # instance name prefix of the fill cells OpenROAD places

CLOCK_BRANCHES = 3      # inverters on level 2 (each driven by the level-1 inverter)
CLOCK_LEAVES = 3        # inverters on level 3 per level-2 inverter; each drives one clock output
CTRL_PAIRS = 5          # slow-control inputs through an inverter pair
CTRL_CHAIN4 = 1         # slow-control inputs through a chain of four inverters
CTRL_SINGLE = 1         # slow-control inputs through one inverter (inverted output)


@dataclass
class Block:
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    wires: list[str] = field(default_factory=list)
    insts: list[tuple[str, str, str]] = field(default_factory=list)  # (name, in net, out net)

    def inv(self, name: str, a: str, y: str) -> None:
        self.insts.append((name, a, y))


def build(clock_port: str = "clk_in") -> Block:
    b = Block()
    b.inputs.append(clock_port)
    b.inv("u_clk0", clock_port, "n_clk0")
    b.wires.append("n_clk0")
    k = 0
    for i in range(CLOCK_BRANCHES):
        w = f"n_clk1_{i}"
        b.wires.append(w)
        b.inv(f"u_clk1_{i}", "n_clk0", w)
        for j in range(CLOCK_LEAVES):
            o = f"clk_out{k}"
            b.outputs.append(o)
            b.inv(f"u_clk2_{i}_{j}", w, o)
            k += 1
    for c in range(CTRL_PAIRS + CTRL_CHAIN4 + CTRL_SINGLE):
        src, dst = f"ctrl_in{c}", f"ctrl_out{c}"
        b.inputs.append(src)
        b.outputs.append(dst)
        stages = 2 if c < CTRL_PAIRS else (4 if c < CTRL_PAIRS + CTRL_CHAIN4 else 1)
        prev = src
        for s in range(stages):
            nxt = dst if s == stages - 1 else f"n_ctrl{c}_{s}"
            if nxt != dst:
                b.wires.append(nxt)
            b.inv(f"u_ctrl{c}_{s}", prev, nxt)
            prev = nxt
    return b


def fanout(b: Block) -> dict[str, int]:
    """Number of cell inputs on each net (output ports not counted)."""
    fo: dict[str, int] = {}
    for _, a, _ in b.insts:
        fo[a] = fo.get(a, 0) + 1
    return fo


def verilog(b: Block) -> str:
    ports = b.inputs + b.outputs
    lines = [f"// {TOP}: written by block/netlist.py (structural; cells {INV}, taps and fill added at placement)",
             f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in b.inputs]
    lines += [f"  output {p};" for p in b.outputs]
    lines += [f"  wire {w};" for w in b.wires]
    for name, a, y in b.insts:
        lines.append(f"  {INV} {name} (.{INV_IN}({a}), .{INV_OUT}({y}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(path: Path, clock_port: str = "clk_in") -> Block:
    b = build(clock_port)
    Path(path).write_text(verilog(b))
    return b


if __name__ == "__main__":
    import sys
    print(verilog(build()), end="") if len(sys.argv) < 2 else write(Path(sys.argv[1]))

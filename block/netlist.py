"""Structural Verilog of the routed block (the unleak specification, section "The block").

The cells come from the library's one cell list (config/library.yaml, read through unleak.library); the
shape of the block is fixed by the constants below and by this code alone (no file is read for it and
nothing is drawn at random):

- **Clock fan-out.** ``clk_in`` drives one root cell, which drives CLOCK_OUTPUTS leaf cells; each leaf
  drives one clock output ``clk_out<k>``. The tree cells are the library's clock buffers (comb cells
  with ``clock: true``): the root is the one of the highest drive, the leaves take the clock buffers in
  drive order, round by round, so that every clock buffer of the library is used. A library without a
  clock buffer builds the same tree from its other inverters and buffers (the first release's
  hv_inv_1, before the buffers were drawn).
- **Slow control.** Every other comb cell (inverters, function ``!A``, and buffers, ``A``; every drive
  the library has) carries CTRL_PAIRS_PER_CELL control channels ``ctrl_in<c> -> ctrl_out<c>`` through a
  pair of that cell; one channel runs through all of them in drive order, CTRL_CHAIN_ROUNDS rounds;
  one channel runs through the weakest of them alone (an inverted control output when it is an
  inverter).

A comb cell of another function has no place in this block: building the netlist then fails
(NetlistError), so that no cell of the library is left out of the block unseen. The tap column cell
and the fill cells (the library's tap and fill cells) are added at placement (block/pnr_place.tcl),
not here; the fill cells take any free run of sites, so the instance count is not tied to the row
lengths. Pin names (input and output of each cell) are the library's.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from unleak import library as libcells

TOP = "unleak_block"
FILL_PREFIX = "fill_"                # instance name prefix of the fill cells OpenROAD places

CLOCK_OUTPUTS = 8         # clock outputs; one leaf cell each, all leaves driven by the root cell
CTRL_PAIRS_PER_CELL = 2   # control channels through a pair of each non-clock comb cell
CTRL_CHAIN_ROUNDS = 2     # the one control channel through every non-clock comb cell in drive order
CTRL_SINGLE = 1           # control channels through the weakest non-clock comb cell alone
FUNCTIONS = ("!A", "A")   # the comb functions this block has a place for (inverter, buffer)


class NetlistError(RuntimeError):
    """The block cannot be built from the library's cell list."""


class Inst(NamedTuple):
    name: str
    cell: str       # master
    a: str          # net on the cell's input pin
    y: str          # net on the cell's output pin


@dataclass
class Block:
    pins: dict[str, tuple[str, str]]   # cell -> (input pin, output pin), from the library
    clock_port: str = "clk_in"
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    clock_outputs: list[str] = field(default_factory=list)
    wires: list[str] = field(default_factory=list)
    insts: list[Inst] = field(default_factory=list)

    def add(self, name: str, cell: str, a: str, y: str) -> None:
        self.insts.append(Inst(name, cell, a, y))

    def masters(self) -> Counter:
        """Instances per cell."""
        return Counter(i.cell for i in self.insts)


def _order(c: libcells.LibCell) -> tuple:
    return (c.drive, c.name)


def cell_roles(cells: dict[str, libcells.LibCell] | None = None) -> dict[str, list[libcells.LibCell]]:
    """The comb cells of the library by their place in the block: ``clock`` (the clock buffers, by drive)
    and ``logic`` (every other comb cell, by drive), and ``tree`` (the cells of the clock fan-out: the
    clock buffers, or the logic cells when the library has no clock buffer)."""
    cells = libcells.cells() if cells is None else cells
    comb = [c for c in cells.values() if c.kind == "comb"]
    odd = [f"{c.name} ({c.function})" for c in comb if c.function not in FUNCTIONS]
    if odd:
        raise NetlistError(f"the block has no place for comb cell(s) {', '.join(odd)}: only the functions "
                           f"{', '.join(FUNCTIONS)}")
    clock = sorted((c for c in comb if c.clock), key=_order)
    logic = sorted((c for c in comb if not c.clock), key=_order)
    if not logic:
        raise NetlistError("the library lists no inverter or buffer (non-clock comb cell) for the control paths")
    return {"clock": clock, "logic": logic, "tree": clock or logic}


def tap_cell(cells: dict[str, libcells.LibCell] | None = None) -> str:
    """The library's one tap cell (the tap columns)."""
    cells = libcells.cells() if cells is None else cells
    taps = [n for n, c in cells.items() if c.kind == "tap"]
    if len(taps) != 1:
        raise NetlistError(f"the library lists {len(taps)} tap cells ({', '.join(taps)}); the tap columns want one")
    return taps[0]


def fill_cells(cells: dict[str, libcells.LibCell] | None = None) -> tuple[str, ...]:
    """The library's fill cells, widest first (filler_placement takes them in this order)."""
    cells = libcells.cells() if cells is None else cells
    fills = sorted((c for c in cells.values() if c.kind == "fill"), key=lambda c: (-c.sites, c.name))
    if not fills or fills[-1].sites != 1:
        raise NetlistError("the library lists no fill cell of one site: a free site could not be filled")
    return tuple(c.name for c in fills)


def build(clock_port: str = "clk_in", cells: dict[str, libcells.LibCell] | None = None) -> Block:
    roles = cell_roles(cells)
    used = roles["tree"] + [c for c in roles["logic"] if c not in roles["tree"]]
    b = Block(pins={c.name: (c.input, c.output) for c in used}, clock_port=clock_port)
    # ---- clock fan-out: root -> CLOCK_OUTPUTS leaves -> one clock output each ----
    tree = roles["tree"]
    b.inputs.append(clock_port)
    b.add("u_clk0", tree[-1].name, clock_port, "n_clk0")
    b.wires.append("n_clk0")
    for k in range(CLOCK_OUTPUTS):
        o = f"clk_out{k}"
        b.outputs.append(o)
        b.clock_outputs.append(o)
        b.add(f"u_clk1_{k}", tree[k % len(tree)].name, "n_clk0", o)
    # ---- slow control ----
    logic = [c.name for c in roles["logic"]]
    chains = [[c, c] for c in logic for _ in range(CTRL_PAIRS_PER_CELL)]
    chains.append(logic * CTRL_CHAIN_ROUNDS)
    chains += [[logic[0]] for _ in range(CTRL_SINGLE)]
    for c, stages in enumerate(chains):
        src, dst = f"ctrl_in{c}", f"ctrl_out{c}"
        b.inputs.append(src)
        b.outputs.append(dst)
        prev = src
        for s, cell in enumerate(stages):
            nxt = dst if s == len(stages) - 1 else f"n_ctrl{c}_{s}"
            if nxt != dst:
                b.wires.append(nxt)
            b.add(f"u_ctrl{c}_{s}", cell, prev, nxt)
            prev = nxt
    return b


def fanout(b: Block) -> dict[str, int]:
    """Number of cell inputs on each net (output ports not counted)."""
    fo: dict[str, int] = {}
    for i in b.insts:
        fo[i.a] = fo.get(i.a, 0) + 1
    return fo


def verilog(b: Block) -> str:
    ports = b.inputs + b.outputs
    lines = [f"// {TOP}: written by block/netlist.py (structural; cells {', '.join(sorted(b.masters()))}; "
             "taps and fill added at placement)",
             f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in b.inputs]
    lines += [f"  output {p};" for p in b.outputs]
    lines += [f"  wire {w};" for w in b.wires]
    for i in b.insts:
        pin_a, pin_y = b.pins[i.cell]
        lines.append(f"  {i.cell} {i.name} (.{pin_a}({i.a}), .{pin_y}({i.y}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(path: Path, clock_port: str = "clk_in") -> Block:
    b = build(clock_port)
    Path(path).write_text(verilog(b))
    return b


if __name__ == "__main__":
    import sys
    print(verilog(build()), end="") if len(sys.argv) < 2 else write(Path(sys.argv[1]))

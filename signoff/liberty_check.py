"""Gates on the unleak Liberty files.

    python -m signoff.liberty_check regen COMMITTED REGENERATED
        every figure of the committed file within 1 % (or 0.5 ps for times) of the regenerated one,
        every other token equal (the unleak specification, section "Sign-off")
    python -m signoff.liberty_check sta LIB [LIB ...] --cells hv_inv_1,hv_tap
        OpenSTA (`sta`) reads the files; any line it prints besides this script's own fails, as do a
        non-zero exit and a cell missing from a library
    python -m signoff.liberty_check sim --liberty LIB --cell hv_inv_1 --corner tt --netlist NET --work DIR
        the Liberty's tables, input capacitances, leakage states, cell leakage, max_capacitance,
        timing sense and function against fresh simulations of the independent re-simulation bench
        (signoff/resim) on the cell's extracted netlist NET (the circuit the Liberty was characterised
        on); a netlist without R and C on every signal net (the extraction gate, signoff/extract.py
        check_parasitics), such as the CDL, is refused before any simulation

Each prints one line per finding and `PASS` or `FAIL` last; exit 0 only on PASS.
Limits: signoff/liberty_limits.yaml; max transition: signoff/charlib/charlib.yaml (a setting, read as
data).
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from unleak.yamlfile import read_mapping
from signoff.resim import bench as rbench
from signoff.resim.libread import CellView, ResimError, lex, read

ROOT = Path(__file__).resolve().parent.parent
LIMITS = Path(__file__).resolve().parent / "liberty_limits.yaml"
CHARLIB_SETUP = Path(__file__).resolve().parent / "charlib" / "charlib.yaml"
TIME_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIME_ATTRS = ("max_transition", "default_max_transition")
NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CheckError(RuntimeError):
    """A check that cannot run."""


def limits(path: Path = LIMITS) -> dict:
    d = read_mapping(path, CheckError, "limits file")
    for k in ("regenerated", "resim_arc", "table_check", "extraction"):
        if k not in d:
            raise CheckError(f"{path}: missing section '{k}'")
    return d


def max_transition(path: Path = CHARLIB_SETUP) -> float:
    d = yaml.safe_load(path.read_text()) if path.is_file() else None
    if not isinstance(d, dict) or "max_transition_ns" not in d:
        raise CheckError(f"{path}: no max_transition_ns")
    return float(d["max_transition_ns"])


# --- committed vs regenerated ---------------------------------------------------------------------

def flatten(text: str) -> list[tuple[str, str, str]]:
    """(context, 'num'|'text', token) in file order; numbers inside quoted lists are split out.
    context: the enclosing groups and the attribute name, e.g. 'library/cell/pin/timing/cell_rise:values'."""
    try:
        toks = lex(text)
    except ResimError as e:
        raise CheckError(str(e)) from None
    out: list[tuple[str, str, str]] = []
    stack: list[str] = []
    attr = ""
    depth_paren = 0
    for i, t in enumerate(toks):
        if t == "{":
            # the group's kind is the word before its '(' ... ')'
            j = i - 1
            while j >= 0 and toks[j] != "(":
                j -= 1
            stack.append(toks[j - 1] if j >= 1 else "?")
            out.append(("/".join(stack), "text", "{"))
            continue
        if t == "}":
            out.append(("/".join(stack), "text", "}"))
            if stack:
                stack.pop()
            continue
        if t == "(":
            depth_paren += 1
        elif t == ")":
            depth_paren -= 1
        if i + 1 < len(toks) and toks[i + 1] in (":", "(") and depth_paren == 0 and not t.startswith('"'):
            attr = t
        ctx = "/".join(stack) + ":" + attr
        parts = [p.strip() for p in t.strip('"').split(",")] if t.startswith('"') else [t]
        if t.startswith('"') and parts and all(NUM.match(p) for p in parts):
            out.extend((ctx, "num", p) for p in parts)
        elif NUM.match(t):
            out.append((ctx, "num", t))
        else:
            out.append((ctx, "text", t))
    return out


def is_time(ctx: str) -> bool:
    groups, _, attr = ctx.partition(":")
    last = groups.split("/")[-1]
    if last in TIME_GROUPS:
        return True
    if attr in TIME_ATTRS:
        return True
    return last == "lu_table_template" and attr == "index_1"


def allowance(ctx: str, ref: float, rel: float, abs_ns: float) -> float:
    a = rel * abs(ref)
    return max(a, abs_ns) if is_time(ctx) else a


def compare_regenerated(committed: str, regenerated: str, rel: float, abs_ns: float) -> list[str]:
    """Problems (empty: the committed text agrees with the regenerated one)."""
    a, b = flatten(committed), flatten(regenerated)
    problems = []
    if len(a) != len(b):
        problems.append(f"token count differs: committed {len(a)}, regenerated {len(b)}")
    for (ca, ka, ta), (cb, kb, tb) in zip(a, b):
        if ca != cb or ka != kb:
            problems.append(f"structure differs at {ca} '{ta}' / {cb} '{tb}'")
            break
        if ka == "text":
            if ta != tb:
                problems.append(f"{ca}: '{ta}' != regenerated '{tb}'")
        else:
            x, y = float(ta), float(tb)
            allow = allowance(ca, y, rel, abs_ns)
            if abs(x - y) > allow:
                problems.append(f"{ca}: {ta} vs regenerated {tb}: differs by {abs(x - y):.4g} > {allow:.4g}")
    return problems


# --- OpenSTA read ---------------------------------------------------------------------------------

MARK = "UNLEAK_STA"


def sta_read(files: list[Path], cells: list[str], work: Path, timeout_s: float | None = None) -> list[str]:
    """Problems found when OpenSTA reads ``files``; the run has its hang guard (``timeout_s``, default
    signoff/proc.py HANG_GUARD_S["sta"]), whose one line is the only problem of a run that meets it."""
    from signoff import proc
    if shutil.which("sta") is None:
        return ["sta (OpenSTA) is not on PATH"]
    problems = []
    for f in files:
        if not Path(f).is_file():
            problems.append(f"missing Liberty file {f}")
    if problems:
        return problems
    work.mkdir(parents=True, exist_ok=True)
    lines = [f"read_liberty {{{Path(f).resolve()}}}" for f in files]
    lines.append(f'foreach lib [get_libs *] {{ puts "{MARK} LIB [get_name $lib]"; '
                 f'foreach c [get_lib_cells [get_name $lib]/*] {{ puts "{MARK} CELL [get_name $lib] [get_name $c]" }} }}')
    lines.append(f'puts "{MARK} DONE"')
    tcl = work / "read_liberty.tcl"
    tcl.write_text("\n".join(lines) + "\n")
    try:
        p = proc.run_tool("sta", ["sta", "-no_init", "-no_splash", "-exit", str(tcl)], timeout_s, capture=True, cwd=work)
    except proc.ToolError as e:
        return [str(e)]
    (work / "read_liberty.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        problems.append(f"sta exit {p.returncode}")
    seen: dict[str, list[str]] = {}
    done = False
    for line in (p.stdout + "\n" + p.stderr).splitlines():
        if not line.strip():
            continue
        w = line.split()
        if w[0] == MARK and len(w) == 3 and w[1] == "LIB":
            seen[w[2]] = []
        elif w[0] == MARK and len(w) == 4 and w[1] == "CELL" and w[2] in seen:
            seen[w[2]].append(w[3])
        elif w == [MARK, "DONE"]:
            done = True
        else:
            problems.append(f"sta printed: {line.strip()}")
    if not done:
        problems.append("sta did not reach the end of its script")
    if len(seen) != len(files):
        problems.append(f"sta read {len(seen)} libraries of {len(files)}")
    for lib, got in seen.items():
        missing = [c for c in cells if c not in got]
        if missing:
            problems.append(f"library {lib}: cells missing {missing}")
    return problems


# --- Liberty vs independent simulation -----------------------------------------------------------

@dataclass
class Finding:
    """A simulated figure `sim` judged against the Liberty figure `lib`: it must lie in [lo, hi]."""
    what: str
    lib: float
    sim: float
    lo: float
    hi: float

    @classmethod
    def near(cls, what: str, lib: float, sim: float, allow: float) -> "Finding":
        return cls(what, lib, sim, lib - allow, lib + allow)

    @property
    def ok(self) -> bool:
        return self.lo <= self.sim <= self.hi

    def line(self) -> str:
        return (f"{'pass' if self.ok else 'FAIL'}  {self.what}: Liberty {self.lib:.6g}, simulation {self.sim:.6g}, "
                f"allowed [{self.lo:.6g}, {self.hi:.6g}]")


@dataclass
class Agrees:
    """A Liberty word (timing sense, function) judged against the one the simulation shows."""
    what: str
    lib: str
    sim: str

    @property
    def ok(self) -> bool:
        return self.lib == self.sim

    def line(self) -> str:
        return f"{'pass' if self.ok else 'FAIL'}  {self.what}: Liberty {self.lib!r}, simulation {self.sim!r}"


def simulated_sense(follows: list[bool]) -> str:
    """The timing sense the waveforms show: the output moved with the input at every point, against it
    at every point, or both."""
    if follows and all(follows):
        return "positive_unate"
    if follows and not any(follows):
        return "negative_unate"
    return "non_unate"


def simulated_function(pin_in: str, out_high: dict[int, bool]) -> str:
    """The function of a one-input cell from its DC output levels at input 0 and 1."""
    table = (out_high[0], out_high[1])
    return {(True, False): f"!{pin_in}", (False, True): pin_in, (True, True): "1", (False, False): "0"}[table]


def within(rel: float, ref: float, floor: float = 0.0) -> float:
    return max(rel * abs(ref), floor)


class Simulations:
    """Independent simulations of one cell at one corner on the table grid of a Liberty file, kept so
    that several Liberty files of that grid can be judged against the same runs."""

    TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")

    def __init__(self, liberty: Path, cell: str, corner_key: str, netlist: Path, work: Path,
                 lim: dict | None = None, cells_dir: Path | None = None):
        """``netlist``: the cell's extracted netlist; ``cells_dir``: the folder of the cells' CDL, read by
        the extraction gate for the signal ports (default cells/)."""
        from signoff.resim.__main__ import require_parasitics
        self.lim = lim or limits()
        self.cell, self.corner_key, self.work = cell, corner_key, Path(work)
        cv = self._view(liberty)
        self.pins = cv.one_arc() + (cv.supply, cv.ground)
        self.th = dict(cv.th)
        self.dut = rbench.load_cell(netlist, cell)
        if self.dut.devices == 0:
            raise CheckError(f"{netlist}: no transistors in {cell}")
        require_parasitics(netlist, cell, cells_dir)
        t0 = cv.table("cell_rise")
        self.index_1, self.index_2 = list(t0.index_1), list(t0.index_2)
        self.max_cap = cv.max_capacitance()   # scales the bench's hold times (signoff/resim/bench.py hold_ns)
        pts = self.lim["table_check"]["points"]
        if pts == "all":
            pts = [(i, j) for i in range(len(self.index_1)) for j in range(len(self.index_2))]
        self.points = [tuple(p) for p in pts]
        a, y, sup, gnd = self.pins
        self.edges: dict[tuple[int, int], rbench.Edges] = {}
        for (i, j) in self.points:
            if not (0 <= i < len(self.index_1) and 0 <= j < len(self.index_2)):
                raise CheckError(f"table point ({i}, {j}) outside the {len(self.index_1)}x{len(self.index_2)} tables")
            self.edges[(i, j)] = rbench.edges(self.dut, self.c, a, y, sup, gnd, self.index_1[i], self.index_2[j],
                                              self.th, self.work, f"chk_{corner_key}_{i}_{j}",
                                              max_capacitance_pf=self.max_cap)
        self.leak = rbench.leakage(self.dut, self.c, a, y, sup, gnd, self.work, f"chk_{corner_key}_leak")
        self._maxcap: dict[float, rbench.Edges] = {}

    def _view(self, liberty: Path) -> CellView:
        cv = CellView(read(liberty), self.cell)
        self.c = rbench.corner(self.corner_key)
        if abs(cv.vdd - self.c.vdd) > 1e-9 or abs(cv.temperature - self.c.temperature) > 1e-9:
            raise CheckError(f"{liberty}: nom_voltage/nom_temperature {cv.vdd}/{cv.temperature} are not corner "
                             f"{self.corner_key}'s {self.c.vdd}/{self.c.temperature}")
        return cv

    def at_load(self, slew: float, load: float) -> rbench.Edges:
        key = (slew, load)
        if key not in self._maxcap:
            a, y, sup, gnd = self.pins
            self._maxcap[key] = rbench.edges(self.dut, self.c, a, y, sup, gnd, slew, load, self.th, self.work,
                                             f"chk_{self.corner_key}_load{len(self._maxcap)}",
                                             max_capacitance_pf=self.max_cap)
        return self._maxcap[key]

    def judge(self, liberty: Path) -> list:
        """Findings (Finding, Agrees) of one Liberty file (same cell, corner, grid, pins and thresholds)
        against these runs."""
        tc = self.lim["table_check"]
        cv = self._view(liberty)
        a, y = cv.one_arc()
        if (a, y, cv.supply, cv.ground) != self.pins or cv.th != self.th:
            raise CheckError(f"{liberty}: pins or thresholds differ from the simulated ones")
        tables = {k: cv.table(k) for k in self.TABLES}
        for k, t in tables.items():
            if t.index_1 != self.index_1 or t.index_2 != self.index_2:
                raise CheckError(f"{liberty}: {k} indices differ from the simulated grid")
        out: list = []
        c = self.c
        # the timing sense and the function: the direction the output moves at every table point, and
        # the DC output level at each input level (the extraction section's logic levels)
        out.append(Agrees(f"timing_sense of {a} -> {y}", cv.timing_sense(),
                          simulated_sense([e.out_follows_input for e in self.edges.values()])))
        ex = self.lim["extraction"]
        high = {}
        for k in (0, 1):
            yv = self.leak[k][1]
            if not (yv > ex["high_level"] * c.vdd or yv < ex["low_level"] * c.vdd):
                raise CheckError(f"{self.cell}: output {yv:.4g} V at input {k} is neither high nor low")
            high[k] = yv > ex["high_level"] * c.vdd
        out.append(Agrees(f"function of {y}", cv.function().replace(" ", ""), simulated_function(a, high)))
        for (i, j), e in self.edges.items():
            slew, load = self.index_1[i], self.index_2[j]
            at = f"slew {slew:g} ns, load {load:g} pF"
            for k, attr in (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall"),
                            ("rise_transition", "trans_rise"), ("fall_transition", "trans_fall")):
                lv, sv = tables[k].values[i][j], getattr(e, attr)
                out.append(Finding.near(f"{k} at {at}", lv, sv, within(tc["time"]["rel"], sv, tc["time"]["abs_ns"])))
            en = tc["energy"]
            floor = en["abs_pj"] + en["rel_cv2"] * load * c.vdd ** 2
            for k, attr in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
                lv, sv = tables[k].values[i][j], getattr(e, attr)
                out.append(Finding.near(f"{k} at {at}", lv, sv, within(en["rel"], sv, floor)))
        n = len(self.edges)
        cr = sum(e.cap_in_rise for e in self.edges.values()) / n
        cf = sum(e.cap_in_fall for e in self.edges.values()) / n
        rc = tc["capacitance"]["rel"]
        out.append(Finding.near(f"pin {a} rise_capacitance", cv.input_cap("rise_capacitance"), cr, within(rc, cr)))
        out.append(Finding.near(f"pin {a} fall_capacitance", cv.input_cap("fall_capacitance"), cf, within(rc, cf)))
        out.append(Finding.near(f"pin {a} capacitance", cv.input_cap("capacitance"), (cr + cf) / 2,
                                within(rc, (cr + cf) / 2)))
        # leakage per state; the cell figure is the state that leaks most
        states = cv.leakage()
        by_level = {0: f"!{a}", 1: a}
        if sorted(states) != sorted(by_level.values()):
            raise CheckError(f"{self.cell}: leakage states {sorted(states)} are not {sorted(by_level.values())}")
        lr = tc["leakage"]
        for level, when in by_level.items():
            sv = self.leak[level][0]
            out.append(Finding.near(f"leakage_power when {when}", states[when], sv, within(lr["rel"], sv, lr["abs_pw"])))
        worst = greatest(self.leak[0][0], self.leak[1][0])
        out.append(Finding.near("cell_leakage_power (greatest state)", cv.cell_leakage(), worst,
                                within(lr["rel"], worst, lr["abs_pw"])))
        # max_capacitance: the slower output edge there, input at max transition, just within the limit
        limit = max_transition()
        mc = cv.max_capacitance()
        e = self.at_load(limit, mc)
        slower = greatest(e.trans_rise, e.trans_fall)
        m = tc["max_capacitance"]
        out.append(Finding(f"max_capacitance {mc:g} pF: slower output transition there (input {limit:g} ns) "
                           f"against max transition {limit:g} ns", limit, slower,
                           limit * (1 - m["below"]), limit * (1 + m["above"])))
        return out


def sim_check(liberty: Path, cell: str, corner_key: str, netlist: Path, work: Path,
              lim: dict | None = None, cells_dir: Path | None = None) -> list:
    return Simulations(liberty, cell, corner_key, netlist, work, lim, cells_dir).judge(liberty)


def greatest(a: float, b: float) -> float:
    """The larger of two values (the worst leakage state; the slower edge)."""
    return a if a >= b else b


# --- CLI --------------------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signoff.liberty_check", description=__doc__.splitlines()[0])
    sp = ap.add_subparsers(dest="cmd", required=True)
    r = sp.add_parser("regen")
    r.add_argument("committed", type=Path)
    r.add_argument("regenerated", type=Path)
    s = sp.add_parser("sta")
    s.add_argument("libs", type=Path, nargs="+")
    s.add_argument("--cells", required=True)
    s.add_argument("--work", type=Path, default=ROOT / "runs" / "lib" / "sta")
    m = sp.add_parser("sim")
    m.add_argument("--liberty", type=Path, required=True)
    m.add_argument("--cell", required=True)
    m.add_argument("--corner", required=True)
    m.add_argument("--netlist", type=Path, required=True)
    m.add_argument("--work", type=Path, default=ROOT / "runs" / "lib" / "liberty_check")
    a = ap.parse_args(argv)
    try:
        lim = limits()
        if a.cmd == "regen":
            for p in (a.committed, a.regenerated):
                if not p.is_file():
                    raise CheckError(f"missing {p}")
            g = lim["regenerated"]
            problems = compare_regenerated(a.committed.read_text(), a.regenerated.read_text(), g["rel"], g["abs_ns"])
        elif a.cmd == "sta":
            problems = sta_read(a.libs, [c for c in a.cells.split(",") if c], a.work)
        else:
            found = sim_check(a.liberty, a.cell, a.corner, a.netlist, a.work, lim)
            for f in found:
                print(f.line())
            problems = [f.line() for f in found if not f.ok]
            if not found:
                problems = ["no findings"]
        for p in problems:
            print(p)
        print("PASS" if not problems else "FAIL")
        return 0 if not problems else 1
    except (CheckError, ResimError, OSError, ValueError, KeyError) as e:
        print(f"signoff.liberty_check: error: {e}")
        print("FAIL")
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""ngspice decks and waveform arithmetic of the re-simulation bench.

Netlists: a cell's CDL (M lines become calls of the kit device subcircuits; each LVS tie
device `R.. <tie net> <bulk net> ptap1|ntap1` becomes a call of the kit's ptap1/ntap1 model, a
262.8 Ohm resistor in `cornerRES.lib` res_typ, as in an extracted netlist) or an extracted SPICE netlist (klayout-pex: X device calls, C and R parasitics), used as
they are.

ngspice runs with its KLU sparse solver (option klu). A transient per point: the input is a PWL ramp up,
a hold (``hold_ns``), a ramp down, a hold; the waveforms are
written with `wrdata` and read here. Every deck carries the count bounds of signoff/proc.py (accepted
timepoints per transient, Newton iterations per point); a run that meets the timepoint bound fails, and
each ngspice run has a hang guard (``timeout_s``, default signoff/proc.py HANG_GUARD_S["ngspice"]). Crossings are found by linear interpolation between the written
samples; charge and energy by the trapezoid rule. Which half makes the output rise is read from the
waveform, not from the Liberty. A transient that ngspice gives up ("Timestep too small", exit 0) is
run again with longer holds (``edges``). Leakage and DC levels come from a DC sweep of the cell's DC
form (``dc_form``: parasitic resistors as shorts, capacitors left out).
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import yaml

from signoff import proc
from unleak.cdl import CdlError, logical_lines

from .libread import ResimError

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ROOT / "config" / "corners.yaml"
TIE_DEVICES = ("ptap1", "ntap1")


class Aborted(ResimError):
    """ngspice gave up an analysis (its time step collapsed) and exited 0 with it cut short."""


# A transient that ngspice gives up is run again with its holds lengthened by HOLD_RETRY_NS, at most
# HOLD_RETRIES times. Seen on hv_inv_1's extracted netlist (slew 1.5 ns, load 0.281 pF): ngspice gave up
# at the corner of the input PWL at 24.625 ns ("Timestep too small ... vin#branch"), with or without
# KLU, and ran through with that corner at 24.6251 ns; corners at 24.125 and 24.375 ns failed as well.
HOLD_RETRY_NS = 0.001
HOLD_RETRIES = 3


@dataclass
class Corner:
    key: str
    section: str
    model_lib: Path
    vdd: float
    temperature: float


def corner(key: str) -> Corner:
    if not CORNERS.is_file():
        raise ResimError(f"missing {CORNERS}")
    data = yaml.safe_load(CORNERS.read_text()) or {}
    c = (data.get("corners") or {}).get(key)
    if not c:
        raise ResimError(f"corner '{key}' not in {CORNERS}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ResimError("PDK_ROOT is not set")
    lib = Path(root) / "ihp-sg13g2" / c["model_lib"]
    if not lib.is_file():
        raise ResimError(f"model library missing: {lib}")
    return Corner(key, c["model_section"], lib, float(c["vdd"]), float(c["temperature"]))


def cell_netlist(path: Path, cell: str) -> tuple[list[str], str, int, list[tuple[str, str, str]]]:
    """(ports, ngspice subcircuit text, transistor count, tie devices as (model, net 1, net 2)) of `cell` in a CDL or extracted SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise ResimError(f"missing netlist: {path}")
    try:
        lines = logical_lines(path.read_text(), str(path))
    except CdlError as e:
        raise ResimError(str(e)) from None
    body, ports, inside, seen = [], [], False, False
    for s in lines:
        w = s.split()
        if w[0].upper() == ".SUBCKT" and len(w) > 1 and w[1] == cell:
            inside, seen = True, True
            ports = [p for p in w[2:] if "=" not in p]
            continue
        if not inside:
            continue
        if w[0].upper() == ".ENDS":
            inside = False
            continue
        body.append(w)
    if not seen:
        raise ResimError(f"{path}: no .SUBCKT {cell}")
    if inside:
        raise ResimError(f"{path}: .SUBCKT {cell} not closed")

    def safe(x: str) -> str:
        return re.sub(r"[^A-Za-z0-9_]", lambda m: f"_{ord(m.group(0)):x}_", x)

    out = [f".subckt rs_{safe(cell)} " + " ".join(safe(p) for p in ports)]
    n_dev = 0
    ties: list[tuple[str, str, str]] = []
    for k, w in enumerate(body):
        head = w[0][0].upper()
        pos = [t for t in w[1:] if "=" not in t]
        par = [t for t in w[1:] if "=" in t]
        if head in ("R", "X") and len(pos) == 3 and pos[2] in TIE_DEVICES:
            # a tie device, as an LVS netlist writes it (R form) or an extracted one (X form):
            # the kit's own ptap1/ntap1 model (a resistor; res_typ of cornerRES.lib)
            out.append(f"X{k}_tie {safe(pos[0])} {safe(pos[1])} {pos[2]}")
            ties.append((pos[2], pos[0], pos[1]))
        elif head in ("M", "X"):
            if len(pos) != 5 or not pos[4].startswith("sg13_"):
                raise ResimError(f"{path}: device line not understood: {' '.join(w)}")
            if not any(p.lower().startswith("l=") for p in par):
                raise ResimError(f"{path}: device without l: {' '.join(w)}")
            out.append(f"X{k}_{safe(w[0])} " + " ".join(safe(n) for n in pos[:4]) + f" {pos[4]} " + " ".join(par))
            n_dev += 1
        elif head in ("R", "C") and len(pos) == 3:
            out.append(f"{head}{k}_{safe(w[0])} {safe(pos[0])} {safe(pos[1])} {pos[2]}")
        else:
            raise ResimError(f"{path}: line not understood: {' '.join(w)}")
    out.append(".ends")
    return [safe(p) for p in ports], "\n".join(out) + "\n", n_dev, ties


def _deck(c: Corner, sub: str, call: str, sources: str, control: str, max_points: int) -> str:
    """The deck; ``max_points``: the most accepted timepoints one analysis of it may take."""
    res = c.model_lib.parent / "cornerRES.lib"
    if not res.is_file():
        raise ResimError(f"missing {res}")
    return (f"* unleak re-simulation bench ({c.section}, {c.vdd} V, {c.temperature} C)\n"
            f".lib {c.model_lib} {c.section}\n.lib {res} res_typ\n.temp {c.temperature}\n{sub}{call}{sources}"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\noption klu\n"
            # `stop after N` halts an analysis at its N-th point: N = max_points + 1 lets max_points through
            f"{proc.ngspice_bounds(max_points + 1)}{control}quit\n.endc\n.end\n")


def _run(deck: str, work: Path, name: str, max_points: int, timeout_s: float | None = None) -> None:
    if shutil.which("ngspice") is None:
        raise ResimError("ngspice is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    root = os.environ.get("PDK_ROOT", "")
    init = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise ResimError(f"missing {init}")
    shutil.copyfile(init, work / ".spiceinit")
    (work / f"{name}.cir").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        p = proc.run_tool("ngspice", ["ngspice", "-b", f"{name}.cir"], timeout_s, capture=True, cwd=work, env=env)
    except proc.ToolError as e:
        raise ResimError(str(e)) from None
    (work / f"{name}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ResimError(f"ngspice exit {p.returncode} ({work / (name + '.log')})")
    if proc.ngspice_stopped(p.stdout + p.stderr):
        raise ResimError(f"ngspice met its count bound: an analysis took more than {max_points} timepoints "
                         f"({work / (name + '.log')})")
    aborted = proc.ngspice_aborted(p.stdout + p.stderr)
    if aborted:
        raise Aborted(f"ngspice gave up an analysis: {aborted} ({work / (name + '.log')})")
    for line in (p.stdout + p.stderr).splitlines():
        if re.match(r"\s*(error|warning)\b", line, re.I):
            raise ResimError(f"ngspice: {line.strip()} ({work / (name + '.log')})")


def _table(path: Path) -> tuple[list[str], list[list[float]]]:
    if not path.is_file():
        raise ResimError(f"ngspice wrote no {path}")
    rows = path.read_text().splitlines()
    if len(rows) < 2:
        raise ResimError(f"{path}: no data")
    head = rows[0].split()
    data = []
    for r in rows[1:]:
        v = [float(x) for x in r.split()]
        if len(v) != len(head):
            raise ResimError(f"{path}: a row with {len(v)} values under {len(head)} names")
        data.append(v)
    cols = [list(c) for c in zip(*data)]
    return head, cols


def crossing(t: list[float], y: list[float], level: float, rising: bool, t_from: float, t_to: float) -> float:
    """First time in [t_from, t_to] where y crosses level in the given direction (linear interpolation)."""
    for k in range(1, len(t)):
        if t[k] < t_from or t[k - 1] > t_to:
            continue
        a, b = y[k - 1], y[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    raise ResimError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} between {t_from:.4g} and {t_to:.4g} s")


def integral(t: list[float], y: list[float], t_from: float, t_to: float) -> float:
    """Trapezoid integral of y over [t_from, t_to] (samples inside; end pieces interpolated)."""
    def at(x: float) -> float:
        for k in range(1, len(t)):
            if t[k] >= x:
                f = (x - t[k - 1]) / (t[k] - t[k - 1]) if t[k] > t[k - 1] else 0.0
                return y[k - 1] + f * (y[k] - y[k - 1])
        raise ResimError(f"time {x} past the end of the waveform")
    pts = [(t_from, at(t_from))] + [(a, b) for a, b in zip(t, y) if t_from < a < t_to] + [(t_to, at(t_to))]
    return sum((pts[k][0] - pts[k - 1][0]) * (pts[k][1] + pts[k - 1][1]) / 2 for k in range(1, len(pts)))


@dataclass
class Edges:
    """One input pulse at one slew and load: times in ns, charge in pC, energy in pJ."""
    delay_rise: float          # input threshold -> output threshold, output rising
    delay_fall: float
    trans_rise: float          # output lower -> upper slew threshold
    trans_fall: float
    energy_rise: float         # supply energy over the half where the output rises, less C*VDD^2
    energy_fall: float
    cap_in_rise: float         # pF: charge into the input over its rising half / VDD
    cap_in_fall: float
    out_follows_input: bool    # the output rose while the input rose (a buffer), else it fell


@dataclass
class Cell:
    ports: list[str]
    text: str
    name: str
    devices: int
    ties: list[tuple[str, str, str]]    # (ptap1|ntap1, net 1, net 2) as the netlist names them
    body_ports: list[str]               # ports that are a tie device's second net (well, substrate)

    @property
    def dc_text(self) -> str:
        """The DC form of text (``dc_form``), for the leakage."""
        return dc_form(self.text)


def dc_form(text: str) -> str:
    """The subcircuit ``text`` (as ``cell_netlist`` writes it) for DC operating points: the parasitic
    resistors taken as shorts (the nets each joins become one node, named by a port when one is among
    them) and the capacitors dropped; device and tie lines kept with their nets renamed. At DC the
    wire resistors carry only the leakage current, and the milliohm rail resistors of an extracted
    netlist would limit ngspice's resolution of the supply current to steps of about 3e-14 A."""
    lines = text.splitlines()
    head = lines[0].split()
    ports = head[2:]
    parent: dict[str, str] = {}

    def root(a: str) -> str:
        while parent.get(a, a) != a:
            a = parent[a]
        return a

    body = lines[1:-1]
    for line in body:
        w = line.split()
        if w[0][0] == "R":            # parasitic resistors (ties are X calls here)
            a, b = root(w[1]), root(w[2])
            if a == b:
                continue
            if a in ports and b in ports:
                raise ResimError(f"ports {a} and {b} are joined by parasitic resistors alone")
            keep, drop = (a, b) if a in ports or (b not in ports and a < b) else (b, a)
            parent[drop] = keep
    out = [lines[0]]
    for line in body:
        w = line.split()
        if w[0][0] in "RC":
            continue
        nets = 2 if len(w) == 4 and w[3] in TIE_DEVICES else 4
        out.append(" ".join([w[0]] + [root(x) for x in w[1:1 + nets]] + w[1 + nets:]))
    out.append(lines[-1])
    return "\n".join(out) + "\n"


def load_cell(path: Path, cell: str) -> Cell:
    ports, text, n, t = cell_netlist(path, cell)
    bulk = {re.sub(r"[^A-Za-z0-9_]", lambda m: f"_{ord(m.group(0)):x}_", b) for _, _, b in t}
    return Cell(ports, text, cell, n, t, [p for p in ports if p in bulk])


def _call(cell: Cell, roles: dict[str, str]) -> str:
    """Instance line. A body port (the well or substrate net of a tie device, e.g. an extracted
    netlist's sub!) gets a bench node of its own, joined to the rest only through the cell's tie."""
    nets = []
    roles = dict(roles)
    for k, bp in enumerate(cell.body_ports):
        roles.setdefault(bp, f"nbody{k}")
    for p in cell.ports:
        if p not in roles:
            raise ResimError(f"{cell.name}: netlist port '{p}' has no role on the bench ({', '.join(roles)})")
        nets.append(roles[p])
    return "XC " + " ".join(nets) + f" rs_{cell.name}\n"


def hold_ns(ramp_ns: float, load_pf: float, max_capacitance_pf: float | None = None) -> float:
    """Time the input is held after each ramp: 2 ns + twice the ramp + a settling time for the load.
    With ``max_capacitance_pf`` (the Liberty's, where the slower output edge takes max transition, about
    1 ns of time constant) the settling time is 15 ns x load / max_capacitance, about 14 time constants;
    without it, 60 ns per pF of load (a drive-1 inverter's output). A window that proves too short fails
    the settled check of ``edges``, never a figure."""
    settle = 15.0 * load_pf / max_capacitance_pf if max_capacitance_pf else 60.0 * load_pf
    return 2.0 + 2 * ramp_ns + settle


def edges(cell: Cell, c: Corner, pin_in: str, pin_out: str, supply: str, ground: str, slew_ns: float,
          load_pf: float, th: dict[str, float], work: Path, name: str, max_points: int | None = None,
          timeout_s: float | None = None, max_capacitance_pf: float | None = None) -> Edges:
    """One pulse. ``max_points``: the transient's timepoint bound (default signoff/proc.py's, from its
    length and largest step); ``timeout_s``: the hang guard of the run (default signoff/proc.py's);
    ``max_capacitance_pf``: the output's max_capacitance, which scales the hold time (``hold_ns``).
    A run that ngspice gives up (``Aborted``) is run again with its holds HOLD_RETRY_NS longer, at most
    HOLD_RETRIES times; the last one given up fails."""
    # input ramp: 0-100 % time such that its lower-upper threshold time is the slew
    ramp_r = slew_ns / (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"])
    ramp_f = slew_ns / (th["slew_upper_threshold_pct_fall"] - th["slew_lower_threshold_pct_fall"])
    for attempt in range(HOLD_RETRIES + 1):
        hold = hold_ns(max(ramp_r, ramp_f), load_pf, max_capacitance_pf) + attempt * HOLD_RETRY_NS   # ns
        try:
            return _edges(cell, c, pin_in, pin_out, supply, ground, load_pf, th, work, name, max_points, timeout_s,
                          ramp_r, ramp_f, hold)
        except Aborted:
            if attempt == HOLD_RETRIES:
                raise
    raise ResimError(f"{name}: no run")


def _edges(cell: Cell, c: Corner, pin_in: str, pin_out: str, supply: str, ground: str, load_pf: float,
           th: dict[str, float], work: Path, name: str, max_points: int | None, timeout_s: float | None,
           ramp_r: float, ramp_f: float, hold: float) -> Edges:
    """One pulse with the given ramps and hold (ns); see ``edges``."""
    v = c.vdd
    t1 = 0.2
    t2 = t1 + ramp_r
    t3 = t2 + hold
    t4 = t3 + ramp_f
    t5 = t4 + hold
    pwl = f"PWL(0 0 {t1:.9g}n 0 {t2:.9g}n {v} {t3:.9g}n {v} {t4:.9g}n 0 {t5 + 0.05:.9g}n 0)"
    roles = {pin_in: "nin", pin_out: "nout", supply: "nvdd", ground: "0"}
    src = f"Vsup nvdd 0 {v}\nVin nin 0 {pwl}\nCload nout 0 {load_pf}p\n"
    tstop_ns, tmax_ns = float(f"{t5 + 0.05:.6g}"), 0.002
    ctl = f"tran 0.5p {tstop_ns:.6g}n 0 {tmax_ns * 1000:g}p\nwrdata {name}.txt v(nin) v(nout) i(vsup) i(vin)\n"
    if max_points is None:
        max_points = proc.ngspice_point_bound(tstop_ns, tmax_ns)
    _run(_deck(c, cell.text, _call(cell, roles), src, ctl, max_points), work, name, max_points, timeout_s)
    head, cols = _table(work / f"{name}.txt")
    if head != ["time", "v(nin)", "v(nout)", "i(vsup)", "i(vin)"]:
        raise ResimError(f"{name}: unexpected columns {head}")
    t, vin, vout, isup, iin = cols
    s = 1e-9
    ends = {}
    for tag, when in (("start", t1 * s), ("mid", t3 * s), ("end", t5 * s)):
        k = min(range(len(t)), key=lambda k: abs(t[k] - when))
        ends[tag] = vout[k]
    for tag, y in ends.items():
        if 0.01 * v < y < 0.99 * v:
            raise ResimError(f"{name}: output not settled at {tag} ({y:.4g} V)")
    first_out_rises = ends["mid"] > ends["start"]
    if (ends["end"] > ends["mid"]) == first_out_rises:
        raise ResimError(f"{name}: the output did not return after the second input edge")
    halves = ((t1 * s, t3 * s, True), (t3 * s, t5 * s, False))   # (from, to, input rising)
    res: dict = {"out_follows_input": first_out_rises}
    for lo, hi, in_rises in halves:
        out_rises = first_out_rises if in_rises else not first_out_rises
        e = "rise" if out_rises else "fall"
        ie = "rise" if in_rises else "fall"
        t_in = crossing(t, vin, th[f"input_threshold_pct_{ie}"] * v, in_rises, lo, hi)
        t_out = crossing(t, vout, th[f"output_threshold_pct_{e}"] * v, out_rises, lo, hi)
        lo_th, up_th = th[f"slew_lower_threshold_pct_{e}"] * v, th[f"slew_upper_threshold_pct_{e}"] * v
        a = crossing(t, vout, lo_th if out_rises else up_th, out_rises, lo, hi)
        b = crossing(t, vout, up_th if out_rises else lo_th, out_rises, lo, hi)
        res[f"delay_{e}"] = (t_out - t_in) / s
        res[f"trans_{e}"] = (b - a) / s
        energy = -v * integral(t, isup, lo, hi) * 1e12
        if out_rises:
            energy -= load_pf * v * v
        res[f"energy_{e}"] = energy
        q = integral(t, iin, lo, hi) * 1e12        # pC into the source's + terminal
        res[f"cap_in_{ie}"] = (-q if in_rises else q) / v
    return Edges(**res)


def leakage(cell: Cell, c: Corner, pin_in: str, pin_out: str, supply: str, ground: str, work: Path,
            name: str, timeout_s: float | None = None) -> dict[int, tuple[float, float]]:
    """{input level 0/1: (power pW drawn from the supply, output voltage)} from a two-point DC sweep of
    the cell's DC form (``dc_form``: parasitic resistors as shorts, capacitors left out)."""
    v = c.vdd
    roles = {pin_in: "nin", pin_out: "nout", supply: "nvdd", ground: "0"}
    src = f"Vsup nvdd 0 {v}\nVin nin 0 0\n"
    ctl = f"dc vin 0 {v} {v}\nwrdata {name}.txt i(vsup) v(nout)\n"
    n = proc.NGSPICE_POINTS_EXTRA
    _run(_deck(c, cell.dc_text, _call(cell, roles), src, ctl, n), work, name, n, timeout_s)
    head, cols = _table(work / f"{name}.txt")
    if len(cols[0]) != 2:
        raise ResimError(f"{name}: wanted 2 DC points, got {len(cols[0])}")
    return {k: (-v * cols[1][k] * 1e12, cols[2][k]) for k in (0, 1)}


def supply_current(cell: Cell, c: Corner, supply: str, ground: str, work: Path, name: str,
                   timeout_s: float | None = None) -> float:
    """DC current (A) the supply source delivers to a cell with only supply pins, at the corner's supply."""
    roles = {supply: "nvdd", ground: "0"}
    src = f"Vsup nvdd 0 {c.vdd}\n"
    ctl = f"dc vsup {c.vdd} {c.vdd} 1\nwrdata {name}.txt i(vsup)\n"
    n = proc.NGSPICE_POINTS_EXTRA
    _run(_deck(c, cell.text, _call(cell, roles), src, ctl, n), work, name, n, timeout_s)
    head, cols = _table(work / f"{name}.txt")
    if len(cols) != 2 or len(cols[1]) != 1:
        raise ResimError(f"{name}: wanted one DC point")
    return -cols[1][0]

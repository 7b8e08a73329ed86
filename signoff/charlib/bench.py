"""ngspice benches of the characterizer (ngspice 45 in batch mode, one thread per run), on the
extracted netlist of the cell (signoff/charlib/netlist.py: devices, tie devices, R and C).

One run per cell and corner holds every table point (the max_capacitance search runs a few points
per run): a `.control` script that re-runs `tran` with `alter` of the load and of the input PULSE per
point (unrolled here in Python); each `.meas` result is printed (`key = value`, 10 digits) and parsed.
A `.meas` that did not trigger prints no value, and the run fails; so does a run in which ngspice gave
up an analysis (``Aborted``; the caller may write the deck again with longer holds). ngspice runs with
its KLU solver (``SOLVER``).

Per point (input slew s, load C): the input ramps over s / (upper - lower) (so its lower-upper
threshold time is s), first towards the opposite rail of its start, then back. Measured:
  delays        input delay threshold -> output delay threshold (config/corners.yaml)
  transitions   output lower -> upper threshold time (rise) / upper -> lower (fall)
  energies      E = -VDD * integral of the VDD source current over each half; the output-rise
                half has C * VDD^2 taken off (the energy that charges the load, which a timer
                counts as switching power), the output-fall half is taken as it is
  input charge  integral of the input source current over each half, over VDD: rise/fall capacitance
Leakage (``leakage_deck``, a run of its own): `op` with the input at each rail on the DC form of the
extracted cell (wire resistors as shorts, capacitors left out: netlist.spice_extracted), P = -VDD *
I(VDD source).

Bounds (signoff/proc.py): the deck carries ngspice's count bounds, Newton iterations per point
(itl1/itl2/itl4) and accepted timepoints per transient (`stop after N`, N from the longest transient of
the deck); a run that meets the timepoint bound fails. Each run has a hang guard (``timeout_s``, default
HANG_GUARD_S["ngspice"]) that kills it and fails with one line.
"""
from __future__ import annotations

import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from signoff import proc
from unleak import kit

from .config import CharError, Corner, Thresholds

NGSPICE = "ngspice"


class Aborted(CharError):
    """ngspice gave up an analysis (its time step collapsed, "Timestep too small") and exited 0 with
    it cut short; the caller may run the deck again with its holds lengthened (``window``)."""


# A deck that ngspice gives up is written again with every hold HOLD_RETRY_NS longer, at most
# HOLD_RETRIES times. The re-simulation bench met such a give-up on hv_inv_1's extracted netlist at an
# input corner at 24.625 ns, and ran through with the corner 0.1 ps later.
HOLD_RETRY_NS = 0.001
HOLD_RETRIES = 3
# ngspice's KLU sparse solver: on hv_clkbuf_8's extracted netlist (about 1300 elements) a deck of five
# table points ran in 21 s with it and 34 s without, the figures 0.13 ps or less apart.
SOLVER = "klu"
RESULT = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def ngspice_env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root())
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_ngspice(deck: str, workdir: Path, name: str, expect: list[str],
                timeout_s: float | None = None) -> dict[str, float]:
    """Run one deck in batch mode; return the printed results (`key = value` lines) named in expect.
    A missing or unreadable result (a .meas that did not trigger) fails, and so does a run that met
    the deck's timepoint bound or its hang guard (``timeout_s``, default signoff/proc.py's)."""
    if shutil.which(NGSPICE) is None:
        raise CharError("ngspice is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.kit_file(kit.SPICEINIT), workdir / ".spiceinit")
    cir = workdir / f"{name}.cir"
    cir.write_text(deck)
    try:
        p = proc.run_tool("ngspice", [NGSPICE, "-b", cir.name], timeout_s, capture=True, cwd=workdir,
                          env=ngspice_env())
    except proc.ToolError as e:
        raise CharError(f"{e} ({cir})") from None
    (workdir / f"{name}.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0:
        raise CharError(f"ngspice exit {p.returncode} on {cir} (log {workdir / (name + '.log')})")
    aborted = proc.ngspice_aborted(p.stdout + p.stderr)
    if aborted:
        raise Aborted(f"ngspice gave up an analysis on {cir}: {aborted} (log {workdir / (name + '.log')})")
    stopped = proc.ngspice_stopped(p.stdout + p.stderr)
    if stopped:
        raise CharError(f"ngspice met its count bound on {cir} ({stopped}): a transient took more timepoints "
                        f"than the deck allows (log {workdir / (name + '.log')})")
    bad = [x.strip() for x in (p.stdout + p.stderr).splitlines() if re.match(r"\s*(error|warning)\b", x, re.I)]
    if bad:
        raise CharError(f"ngspice on {cir}: {bad[0]}{' (and more)' if len(bad) > 1 else ''}")
    want = set(expect)
    out: dict[str, float] = {}
    for line in p.stdout.splitlines():
        m = RESULT.match(line.strip())
        if not m or m.group(1) not in want:
            continue
        key, val = m.group(1), m.group(2)
        if key in out:
            raise CharError(f"{cir}: result '{key}' printed twice")
        try:
            out[key] = float(val)
        except ValueError:
            raise CharError(f"{cir}: result '{key}' unreadable ('{val}')") from None
        if not math.isfinite(out[key]):
            raise CharError(f"{cir}: result '{key}' is not finite")
    missing = [k for k in expect if k not in out]
    if missing:
        raise CharError(f"{cir}: no result for {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''} "
                        f"(a .meas that did not trigger?; log {workdir / (name + '.log')})")
    return out


# The kit's resistor library, for the ptap1/ntap1 subcircuits of the extracted tie devices (each a fixed
# resistor, the same in every section of cornerRES.lib; section res_typ is read).
RES_LIB = "libs.tech/ngspice/models/cornerRES.lib"
RES_SECTION = "res_typ"


def header(corner: Corner, cell_text: str) -> str:
    model = kit.kit_file(corner.model_lib)
    res = kit.kit_file(RES_LIB)
    return (f"* unleak characterisation bench, corner {corner.key} ({corner.model_section}, "
            f"{corner.vdd:g} V, {corner.temperature:g} C)\n"
            f".lib {model} {corner.model_section}\n"
            f".lib {res} {RES_SECTION}\n"
            f".temp {corner.temperature:g}\n"
            f"{cell_text}")


def instance_line(ports: list[str], pin_nets: dict[str, str], cell: str) -> str:
    nets = []
    for p in ports:
        if p not in pin_nets:
            raise CharError(f"{cell}: port '{p}' has no bench net (bench pins: {', '.join(pin_nets)})")
        nets.append(pin_nets[p])
    return f"XDUT {' '.join(nets)} {cell}\n"


@dataclass(frozen=True)
class Point:
    slew: float   # ns, lower-upper threshold time of the input
    load: float   # pF


POINT_KEYS = ("cell_fall", "cell_rise", "fall_transition", "rise_transition", "q1", "q2", "e1", "e2",
              "y0", "y1", "y2")
LEAK_KEYS = ("leak_i0", "leak_y0", "leak_i1", "leak_y1")


def point_keys(n: int, prefix: str = "p") -> list[str]:
    return [f"{prefix}{i}_{q}" for i in range(n) for q in POINT_KEYS]


def settle_ns(load_pf: float, drive: float, sim: dict) -> float:
    return max(float(sim["settle_min_ns"]),
               float(sim["settle_tau"]) * float(sim["r_est_kohm"]) / drive * (load_pf + 0.01))


def output_transition_floor_ns(load_pf: float, drive: float, sim: dict) -> float:
    """A deliberately low estimate of the output's 20-80 % transition at ``load_pf``: ln 4 x r_low_kohm /
    drive x load (an RC with a low estimate of the output resistance)."""
    return math.log(4.0) * float(sim["r_low_kohm"]) / drive * load_pf


def tran_step_ns(ramp_ns: float, sim: dict, out_floor_ns: float = 0.0) -> float:
    """ngspice tran step (also its largest internal step): a fraction of the input ramp or of the output
    transition's low estimate, whichever allows the larger step, within bounds. The output moves no
    faster than its estimate, and the input ramp is a straight line whose corners are breakpoints."""
    lo, hi = float(sim["tstep_min_ps"]) * 1e-3, float(sim["tstep_max_ps"]) * 1e-3
    step = max(ramp_ns / float(sim["steps_per_ramp"]), out_floor_ns / float(sim["steps_per_output"]))
    return min(hi, max(lo, step))


def _n(x: float) -> str:
    return f"{x:.9g}"


@dataclass(frozen=True)
class Window:
    """The transient of one point, ns."""
    ramp: float
    step: float      # tran step; ngspice's largest internal step is min(step, tstop / 50)
    hold: float
    t_mid: float     # start of the second input edge
    t_end: float

    @property
    def tstop(self) -> float:
        return self.t_end + 10 * self.step

    @property
    def tmax(self) -> float:
        return min(self.step, self.tstop / 50)


def window(pt: Point, th: Thresholds, drive: float, sim: dict, extra_hold_ns: float = 0.0) -> Window:
    t0 = float(sim["start_ns"])
    ramp = pt.slew / (th.upper - th.lower)
    step = tran_step_ns(ramp, sim, output_transition_floor_ns(pt.load, drive, sim))
    hold = ramp + settle_ns(pt.load, drive, sim) + extra_hold_ns
    t_mid = t0 + ramp + hold
    return Window(ramp, step, hold, t_mid, t_mid + ramp + hold)


def point_bound(points: list[Point], th: Thresholds, drive: float, sim: dict, extra_hold_ns: float = 0.0) -> int:
    """The timepoint bound of a deck: signoff/proc.py's bound of its longest transient (in steps)."""
    return max(proc.ngspice_point_bound(w.tstop, w.tmax)
               for w in (window(pt, th, drive, sim, extra_hold_ns) for pt in points))


def arc_control(points: list[Point], corner: Corner, th: Thresholds, negative: bool, drive: float,
                sim: dict, prefix: str = "p", extra_hold_ns: float = 0.0) -> str:
    """Control lines measuring every point. Keys: <prefix><i>_<quantity>."""
    v = corner.vdd
    vd, vl, vu = th.delay * v, th.lower * v, th.upper * v
    t0 = float(sim["start_ns"])
    lines = []
    for i, pt in enumerate(points):
        w = window(pt, th, drive, sim, extra_hold_ns)
        ramp, step, hold, t_mid, t_end = w.ramp, w.step, w.hold, w.t_mid, w.t_end
        k = f"{prefix}{i}"
        lines += [
            f"alter @va[pulse] = [ 0 {_n(v)} {_n(t0)}n {_n(ramp)}n {_n(ramp)}n {_n(hold)}n {_n(4 * t_end)}n ]",
            f"alter cl {_n(pt.load)}p",
            f"tran {_n(step)}n {_n(t_end + 10 * step)}n",
        ]
        # first half: input rises; the output falls (negative unate) or rises (positive)
        o1, o2 = ("fall", "rise") if negative else ("rise", "fall")
        q1 = {"fall": "cell_fall", "rise": "cell_rise"}
        lines += [
            f"meas tran {k}_{q1[o1]} trig v(in) val={_n(vd)} rise=1 targ v(out) val={_n(vd)} {o1}=1",
            f"meas tran {k}_{q1[o2]} trig v(in) val={_n(vd)} fall=1 targ v(out) val={_n(vd)} {o2}=1",
            f"meas tran {k}_fall_transition trig v(out) val={_n(vu)} fall=1 targ v(out) val={_n(vl)} fall=1",
            f"meas tran {k}_rise_transition trig v(out) val={_n(vl)} rise=1 targ v(out) val={_n(vu)} rise=1",
            f"meas tran {k}_q1 integ i(va) from={_n(t0)}n to={_n(t_mid)}n",
            f"meas tran {k}_q2 integ i(va) from={_n(t_mid)}n to={_n(t_end)}n",
            f"meas tran {k}_e1 integ i(vdd) from={_n(t0)}n to={_n(t_mid)}n",
            f"meas tran {k}_e2 integ i(vdd) from={_n(t_mid)}n to={_n(t_end)}n",
            f"meas tran {k}_y0 find v(out) at={_n(t0)}n",
            f"meas tran {k}_y1 find v(out) at={_n(t_mid)}n",
            f"meas tran {k}_y2 find v(out) at={_n(t_end)}n",
        ]
        lines += [f"print {k}_{q}" for q in POINT_KEYS]
        lines.append("destroy all")
    return "\n".join(lines) + "\n"


def bench_nets(cell: str, pins: dict[str, str], body: list[str] | None) -> dict[str, str]:
    """Port -> bench node of a one-input cell: input in, output out, supply vdd, ground vss, and each
    body net (the substrate, a well) a node of its own, nbody<k>, joined to the rest only through the
    cell's own ties."""
    pin_nets = {pins["input"]: "in", pins["output"]: "out", pins["supply"]: "vdd", pins["ground"]: "vss"}
    if len(pin_nets) != 4:
        raise CharError(f"{cell}: input, output, supply and ground must be four different ports ({pins})")
    for k, bp in enumerate(body or []):
        if bp in pin_nets:
            raise CharError(f"{cell}: body net '{bp}' is also a pin of the bench")
        pin_nets[bp] = f"nbody{k}"
    return pin_nets


def leakage_deck(cell: str, cell_text: str, ports: list[str], pins: dict[str, str], corner: Corner,
                 body: list[str] | None = None) -> str:
    """Deck of the DC leakage of a one-input cell: an operating point with the input at each rail; keys
    leak_i<state> (the supply source's current) and leak_y<state> (the output voltage). ``cell_text``:
    the DC form of the extracted cell (netlist.spice_extracted with dc=True)."""
    v = corner.vdd
    pin_nets = bench_nets(cell, pins, body)
    ctl = ["set num_threads=1", "set numdgt=10", f"option {SOLVER}", proc.ngspice_bounds(proc.NGSPICE_POINTS_EXTRA).strip()]
    for state, level in enumerate((0.0, v)):
        ctl += [f"alter va dc = {_n(level)}", "op", f"let leak_i{state} = i(vdd)", f"let leak_y{state} = v(out)",
                f"print leak_i{state}", f"print leak_y{state}", "destroy all"]
    return (header(corner, cell_text)
            + instance_line(ports, pin_nets, cell)
            + f"VDD vdd 0 {_n(v)}\nVSS vss 0 0\nVA in 0 0\n"
            + ".control\n" + "\n".join(ctl) + "\nquit\n.endc\n.end\n")


def comb_deck(cell: str, cell_text: str, ports: list[str], pins: dict[str, str], corner: Corner,
              th: Thresholds, negative: bool, drive: float, sim: dict, points: list[Point],
              leakage: bool, body: list[str] | None = None, extra_hold_ns: float = 0.0) -> str:
    """Deck of a one-input cell (any number of stages inside; inverting or not). pins: input, output,
    supply and ground port names as the cell text names them; body: the ports that are body nets of
    the cell's tie devices (the substrate, a well): each gets a bench node of its own, joined to the
    rest only through the cell's own ties."""
    v = corner.vdd
    pin_nets = bench_nets(cell, pins, body)
    # `stop after N` halts an analysis at its N-th point: N = bound + 1 lets the bound through
    ctl = ["set num_threads=1", "set numdgt=10", f"option {SOLVER}",
           proc.ngspice_bounds(point_bound(points, th, drive, sim, extra_hold_ns) + 1).strip()]
    if leakage:
        for state, (v1, v2) in enumerate(((0.0, v), (v, 0.0))):
            ctl += [f"alter @va[pulse] = [ {_n(v1)} {_n(v2)} 1 1n 1n 1n 100 ]", "op",
                    f"let leak_i{state} = i(vdd)", f"let leak_y{state} = v(out)",
                    f"print leak_i{state}", f"print leak_y{state}", "destroy all"]
    return (header(corner, cell_text)
            + instance_line(ports, pin_nets, cell)
            + f"VDD vdd 0 {_n(v)}\nVSS vss 0 0\n"
            + f"VA in 0 PULSE(0 {_n(v)} 1 1n 1n 1n 100)\n"
            + "CL out 0 1f\n"
            + ".control\n" + "\n".join(ctl) + "\n"
            + arc_control(points, corner, th, negative, drive, sim, extra_hold_ns=extra_hold_ns)
            + "quit\n.endc\n.end\n")

"""OpenSTA on the routed block at one corner, and the judge of its report.

The report of block/sta.tcl is read section by section. The gate fails on a missing section, an
unparsed count, a worst slack line that is not the least slack of the reported paths, a negative
worst slack (setup or hold), a violated path, any max transition / max capacitance / max fanout
violation, a limit that differs from block/constraints.yaml, a signal net without parasitics, or an
unconstrained endpoint other than the supply ports; it is undecided (StaError) when the clock arrival
section lacks a line for any clock output and edge, holds a line it cannot parse, or names a port that
is not a clock output. The sta run has a hang guard (``timeout_s``, default
signoff/proc.py HANG_GUARD_S["sta"]) that kills it and fails with one line naming sta.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

STA_TCL = Path(__file__).resolve().parent / "sta.tcl"
SECTIONS = ["units", "annotation", "check_setup", "setup", "hold", "worst", "limits", "violations", "clock_arrival",
            "end"]
_NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class StaError(RuntimeError):
    """STA did not run to a decided result."""


def split_sections(text: str) -> dict[str, str]:
    marks = list(re.finditer(r"^unleak: section (\S+)\s*$", text, re.M))
    names = [m.group(1) for m in marks]
    if names != SECTIONS:
        missing = [s for s in SECTIONS if s not in names]
        raise StaError(f"STA report sections {names}, expected {SECTIONS} (missing {missing})")
    out = {}
    for i, m in enumerate(marks):
        end = marks[i + 1].start() if i + 1 < len(marks) else len(text)
        out[m.group(1)] = text[m.end():end]
    return out


def _one(pattern: str, text: str, what: str) -> str:
    m = re.findall(pattern, text, re.M)
    if len(m) != 1:
        raise StaError(f"STA report: expected one {what} line, found {len(m)}")
    return m[0]


_ARRIVAL = re.compile(r"^clock_arrival (\S+) from (rise|fall) start (\S+) " + _NUM + r" end (\S+) ([\^v]) " + _NUM
                      + r"$")


def clock_arrivals(section: str, clock_port: str, clock_outputs: list[str]) -> dict[str, dict]:
    """The clock arrival section of the report (block/sta.tcl), read strictly: for each clock output, the
    delay from the clock input's rising edge (``rise``) and from its falling edge (``fall``) to the output
    (arrival at the output minus arrival at the clock input, ns, as OpenSTA printed them to 4 digits), the
    output's edge for each, and ``difference`` = rise - fall (the duty-cycle distortion of the fan-out,
    positive when the rising input edge takes longer). Raises StaError on a line it cannot parse, a line
    for a port that is not a clock output or that does not start at the clock input, a missing or repeated
    output and edge, and a delay that is not above zero."""
    if not clock_outputs:
        raise StaError("no clock outputs given to read the clock arrival section for")
    got: dict[str, dict] = {}
    for ln in section.splitlines():
        if not ln.strip():
            continue
        m = _ARRIVAL.match(ln.strip())
        if not m:
            raise StaError(f"STA clock arrival section: unparsed line {ln.strip()!r}")
        out, edge, start, t0, end, oedge, t1 = m.groups()
        if out not in clock_outputs:
            raise StaError(f"STA clock arrival section: {out} is not a clock output of the netlist")
        if start != clock_port or end != out:
            raise StaError(f"STA clock arrival section: path {start} -> {end} for {out}, expected "
                           f"{clock_port} -> {out}")
        d = got.setdefault(out, {})
        if edge in d:
            raise StaError(f"STA clock arrival section: two lines for {out} from {edge}")
        delay = float(t1) - float(t0)
        if not delay > 0:
            raise StaError(f"STA clock arrival section: {out} from {edge}: arrival {t1} not after the clock "
                           f"input's {t0}")
        d[edge] = delay
        d[f"{edge}_edge"] = "rise" if oedge == "^" else "fall"
    res = {}
    for out in clock_outputs:
        d = got.get(out, {})
        lost = [e for e in ("rise", "fall") if e not in d]
        if lost:
            raise StaError(f"STA clock arrival section: no line for {out} from {' or '.join(lost)}")
        if d["rise_edge"] == d["fall_edge"]:
            raise StaError(f"STA clock arrival section: {out} has the output edge {d['rise_edge']} for both "
                           f"clock input edges")
        res[out] = dict(d, difference=difference(d["rise"], d["fall"]))
    return res


def difference(rise: float, fall: float) -> float:
    """The duty-cycle distortion of one clock output: rise minus fall (signed), ns."""
    return rise - fall


def clock_line(out: str, corner: str, a: dict) -> str:
    """One clock output at one corner, as the block summary states it."""
    return (f"clock {out} {corner}: rise {a['rise']:.4f} ns, fall {a['fall']:.4f} ns, difference "
            f"{a['difference']:+.4f} ns (rise - fall; output edges {a['rise_edge']} / {a['fall_edge']})")


def judge(text: str, limits: dict, supply_nets: list[str], clock_port: str, clock_outputs: list[str]) -> dict:
    sec = split_sections(text)
    fails: list[str] = []
    errs = [ln for ln in text.splitlines() if re.match(r"^\s*(Error|\[ERROR)", ln)]
    if errs:
        raise StaError(f"STA reported errors: {errs[:3]}")
    # warnings outside the check_setup section (judged below) are not expected
    outside = text.replace(sec["check_setup"], "\n")
    warns = [ln for ln in outside.splitlines() if ln.startswith("Warning")]
    if warns:
        fails.append(f"STA warnings: {warns[:3]}")
    u = sec["units"]
    if not re.search(r"^\s*time 1ns\s*$", u, re.M) or not re.search(r"^\s*capacitance 1pF\s*$", u, re.M):
        raise StaError("STA command units are not ns and pF")
    a = sec["annotation"]
    n_un = int(_one(r"^Found (\d+) unannotated drivers\.", a, "unannotated drivers"))
    n_part = int(_one(r"^Found (\d+) partially unannotated drivers\.", a, "partially unannotated drivers"))
    listed = [ln.strip() for ln in a.splitlines() if ln.startswith(" ") and ln.strip()]
    if len(listed) != n_un + n_part:
        raise StaError(f"STA annotation report lists {len(listed)} drivers, counts {n_un}+{n_part}")
    bad = [x for x in listed if x not in supply_nets]
    if bad:
        fails.append(f"nets without extracted parasitics: {bad}")
    cs = [ln for ln in sec["check_setup"].splitlines() if ln.strip()]
    i = 0
    while i < len(cs):
        m = re.match(r"^Warning: There (?:are|is) (\d+) unconstrained endpoints?\.", cs[i])
        if not m:
            fails.append(f"check_setup: {cs[i].strip()}")
            i += 1
            continue
        n = int(m.group(1))
        names = [x.strip() for x in cs[i + 1:i + 1 + n]]
        extra = [x for x in names if x not in supply_nets]
        if extra:
            fails.append(f"unconstrained endpoints: {extra}")
        i += 1 + n
    paths = {}
    for kind in ("setup", "hold"):
        s = sec[kind]
        slacks = re.findall(r"^\s*" + _NUM + r"\s+slack \((MET|VIOLATED)\)", s, re.M)
        if not slacks:
            raise StaError(f"STA {kind} report has no path with a slack line")
        paths[kind] = min(float(v) for v, _ in slacks)   # the worst path
        if any(v == "VIOLATED" for _, v in slacks):
            fails.append(f"{kind}: violated path")
    w = sec["worst"]
    wmax = float(_one(r"^worst slack max " + _NUM + r"\s*$", w, "worst slack max"))
    wmin = float(_one(r"^worst slack min " + _NUM + r"\s*$", w, "worst slack min"))
    tns = float(_one(r"^tns max " + _NUM + r"\s*$", w, "tns max"))
    # the worst slack lines must be the least slack of the reported paths (both printed to 4 digits)
    for kind, wv in (("setup", wmax), ("hold", wmin)):
        if abs(paths[kind] - wv) > 1.5e-4:
            raise StaError(f"STA report: worst {kind} slack {wv} differs from the least {kind} path slack "
                           f"{paths[kind]}")
    if wmax < 0:
        fails.append(f"setup worst slack {wmax} ns is negative")
    if wmin < 0:
        fails.append(f"hold worst slack {wmin} ns is negative")
    if tns < 0:
        fails.append(f"setup total negative slack {tns} ns")
    lim = sec["limits"]
    found = {}
    for kind, key in (("max slew", "max_transition"), ("max capacitance", None), ("max fanout", "max_fanout")):
        m = re.search(r"^" + kind + r"\s*\n(.*?)(?=^max (?:slew|capacitance|fanout)\s*$|\Z)", lim, re.M | re.S)
        if not m:
            raise StaError(f"STA limits report has no '{kind}' check (no limit set?)")
        body = m.group(1)
        lval = float(_one(r"^" + kind + r"\s+" + _NUM + r"\s*$", body, f"{kind} limit"))
        slack = float(_one(r"^Slack\s+" + _NUM + r"\s+\((?:MET|VIOLATED)\)\s*$", body, f"{kind} slack"))
        found[kind] = {"limit": lval, "slack": slack}
        if key is not None and abs(lval - float(limits[key])) > 1e-9:
            fails.append(f"{kind} limit {lval} differs from the constraint {limits[key]}")
        if slack < 0:
            fails.append(f"{kind} violated (slack {slack})")
    v = sec["violations"]
    counts = {}
    for k in ("max_slew", "max_capacitance", "max_fanout"):
        counts[k] = int(_one(r"^unleak: " + k + r"_violations (\d+)\s*$", v, f"{k} violation count"))
        if counts[k]:
            fails.append(f"{counts[k]} {k} violations")
    clocks = clock_arrivals(sec["clock_arrival"], clock_port, clock_outputs)
    return {"pass": not fails, "fails": fails, "worst_setup": wmax, "worst_hold": wmin, "tns": tns,
            "limits": found, "violations": counts, "unannotated": listed, "clock": clocks}


def run(corner: str, liberty: list[Path], netlist: Path, top: str, sdc: Path, spef: Path, log: Path, *,
        clock: tuple[str, list[str]], timeout_s: float | None = None) -> str:
    """``clock``: the clock input port and the clock outputs whose arrivals the report states."""
    for p in list(liberty) + [netlist, sdc, spef]:
        if not Path(p).is_file():
            raise StaError(f"STA input missing: {p}")
    port, outs = clock
    if not port or not outs:
        raise StaError("STA: no clock port or no clock outputs given")
    env = dict(os.environ, UNLEAK_LIBERTY=" ".join(str(p) for p in liberty), UNLEAK_NETLIST=str(netlist),
               UNLEAK_TOP=top, UNLEAK_SDC=str(sdc), UNLEAK_SPEF=str(spef), UNLEAK_CORNER=corner,
               UNLEAK_CLOCK_PORT=port, UNLEAK_CLOCK_OUTPUTS=" ".join(outs))
    from signoff import proc
    try:
        with open(log, "w") as fh:
            rc = proc.run_tool("sta", ["sta", "-no_init", "-no_splash", "-exit", str(STA_TCL)], timeout_s, env=env,
                               cwd=Path(log).parent, stdout=fh, stderr=subprocess.STDOUT).returncode
    except proc.ToolError as e:
        raise StaError(f"{e} at corner {corner}; log {log}") from None
    text = Path(log).read_text(errors="replace")
    if rc != 0:
        raise StaError(f"sta exited {rc} at corner {corner}; log {log}")
    return text


def short_report(text: str) -> str:
    """The worst setup and hold paths and the limit checks, as written by sta (for the run folder)."""
    sec = split_sections(text)
    return ("== worst setup path ==\n" + sec["setup"].strip() + "\n\n== worst hold path ==\n" + sec["hold"].strip()
            + "\n\n== worst slack ==\n" + sec["worst"].strip() + "\n\n== limits ==\n" + sec["limits"].strip()
            + "\n\n== clock arrival ==\n" + sec["clock_arrival"].strip() + "\n")

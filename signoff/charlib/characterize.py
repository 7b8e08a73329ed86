"""Characterise one cell at one corner: NLDM tables, input capacitance, leakage, internal power and
max_capacitance, from ngspice runs of the cell's extracted netlist (klayout-pex, RC: the layout's
devices, tie devices, wire resistors and capacitors), so that the pin capacitances and delays are the
layout's (the unleak specification, section "The library").

The extracted netlist must pass the extraction gate (signoff/extract.py ``check_netlist``: the cell's
.SUBCKT, a device, R and C on every signal net) before anything is simulated; a netlist without
parasitics, such as the CDL, is refused. The CDL is read for the ports (each signal and supply port of
the CDL must be a port of the extracted netlist) and the body ports; it is not simulated. Cells without
logic (tap, fill) get area and supply pins only: their CDL is checked for the devices they may hold.

A comb cell is any one-input, one-output cell whose Liberty function is its input or its inversion
(an inverter, a buffer of two or more stages with inner nodes), of any drive and pin names.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from signoff import extract
from unleak.cdl import BODY_PORTS

from . import bench, config, netlist, select
from .config import CharError, Corner


@dataclass
class CellResult:
    cell: str
    corner: Corner
    kind: str                       # comb / tap / fill
    area: float                     # um^2
    supply: str
    ground: str
    input: str = ""
    output: str = ""
    function: str = ""
    negative: bool = True
    slews: list[float] = field(default_factory=list)    # ns
    loads: list[float] = field(default_factory=list)    # pF
    tables: dict[str, list[list[float]]] = field(default_factory=dict)  # [slew][load]
    rise_capacitance: float = 0.0   # pF
    fall_capacitance: float = 0.0
    leakage: dict[str, float] = field(default_factory=dict)  # when -> pW
    max_capacitance: float = 0.0    # pF
    max_transition: float = 0.0     # ns
    notes: list[str] = field(default_factory=list)


def unateness(function: str, pin: str) -> bool:
    """True for negative unate. Only the two one-input forms are handled."""
    f = function.replace(" ", "")
    if f in (f"!{pin}", f"!({pin})"):
        return True
    if f in (pin, f"({pin})"):
        return False
    raise CharError(f"function '{function}' is not a one-input buffer or inverter of '{pin}'")


def _check_settled(res: dict[str, float], key: str, want_high: bool, vdd: float, tol: float) -> None:
    y = res[key]
    bad = (y < (1 - tol) * vdd) if want_high else (y > tol * vdd)
    if bad:
        raise CharError(f"output not settled at {key}: {y:.4g} V (wanted {'high' if want_high else 'low'} "
                        f"within {tol:.0%} of {vdd:g} V); raise the settle time in charlib.yaml")


def extracted_circuit(cell: str, path: Path, cdl: netlist.Subckt, roles: list[str],
                      cells_dir: Path | None = None) -> tuple[str, str, list[str], list[str], str]:
    """(ngspice text, its DC form for the leakage, ports in order, body-net ports, one line on the
    parasitics) of the extracted netlist ``path`` of ``cell``, after the extraction gate. ``roles``: the ports the bench drives (input,
    output, supply, ground), each of which must be a port of the extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{cell}: missing extracted netlist: {path}")
    try:
        line = extract.check_netlist(path.read_text(errors="replace"), cell, True, cells_dir or extract.CELLS)
    except extract.ExtractError as e:
        raise CharError(f"{cell}: not an extracted netlist ({path}): {e}") from None
    ext = netlist.read_extracted(path, cell)
    body = [p for p in ext.ports if p in set(ext.body_nets)]
    signal_cdl = [p for p in cdl.ports if p not in set(netlist.body_ports(cdl)) | set(BODY_PORTS)]
    lost = [p for p in signal_cdl if p not in ext.ports]
    if lost:
        raise CharError(f"{cell}: CDL port(s) {', '.join(lost)} not among the extracted netlist's ports "
                        f"{ext.ports} ({path})")
    extra = [p for p in ext.ports if p not in signal_cdl and p not in body]
    if extra:
        raise CharError(f"{cell}: extracted port(s) {', '.join(extra)} are neither CDL ports nor body nets of "
                        f"a tie device ({path})")
    for p in roles:
        if p not in ext.ports:
            raise CharError(f"{cell}: pin '{p}' is not a port of the extracted netlist {ext.ports} ({path})")
    text = netlist.spice_extracted(ext, cell)
    dc_text = netlist.spice_extracted(ext, cell, dc=True)
    safe_ports = [netlist.safe(p) for p in ext.ports]
    return text, dc_text, safe_ports, [netlist.safe(p) for p in body], line


def characterize(cell: str, corner: Corner, work: Path, netlist_path: Path | None = None,
                 lef: Path | None = None, cdl: Path | None = None, cells_dir: Path | None = None,
                 library_yaml: Path | None = None) -> CellResult:
    """One cell at one corner. ``netlist_path``: the cell's extracted netlist (required for a comb cell);
    ``cells_dir``: the folder of the cells' CDL and LEF (default cells/); ``cdl``, ``lef``: other files
    than those; ``library_yaml``: another cell list than config/library.yaml."""
    s = config.setup(library_yaml=library_yaml)
    cs = config.cell_setup(cell, s)
    th = config.thresholds()
    supply, ground = config.supply_nets()
    area = config.lef_area(cell, lef, cells_dir)
    sub = netlist.read_cdl(cdl or config.cdl_path(cell, cells_dir), cell)
    for p in (supply, ground):
        if p not in sub.ports:
            raise CharError(f"{cell}: supply pin '{p}' not among the CDL ports {sub.ports}")
    r = CellResult(cell, corner, cs["kind"], area, supply, ground)
    r.max_transition = float(s["max_transition_ns"])
    if cs["kind"] == "tap":
        if sub.devices:
            raise CharError(f"{cell}: a tap cell with transistors is not handled")
        others = set(sub.ports) - {supply, ground} - set(netlist.body_ports(sub))
        if others:
            raise CharError(f"{cell}: a tap cell has only supply and body ports, CDL has also {sorted(others)}")
        return r
    if cs["kind"] == "fill":
        # no device at all (no transistor, no tie); ports: the supplies and the row cells' body ports
        if sub.devices or sub.ties:
            raise CharError(f"{cell}: a fill cell holds no device, its CDL has {len(sub.devices)} transistors "
                            f"and {len(sub.ties)} ties")
        others = set(sub.ports) - {supply, ground} - set(BODY_PORTS)
        if others:
            raise CharError(f"{cell}: a fill cell has only supply and body ports, CDL has also {sorted(others)}")
        return r

    r.input, r.output, r.function = str(cs["input"]), str(cs["output"]), str(cs["function"])
    for p in (r.input, r.output):
        if p not in sub.ports:
            raise CharError(f"{cell}: pin '{p}' not among the CDL ports {sub.ports}")
    if netlist_path is None:
        raise CharError(f"{cell}: no extracted netlist given; a comb cell is characterised on its extracted netlist")
    text, dc_text, ports, body, line = extracted_circuit(cell, netlist_path, sub, [r.input, r.output, supply, ground],
                                                cells_dir)
    r.notes.append(f"circuit: extracted netlist {netlist_path}; {line}")
    r.negative = unateness(r.function, r.input)
    drive = float(cs.get("drive", 1))
    sim = s["simulation"]
    r.slews = [float(x) for x in s["slew_index_ns"]]
    r.loads = config.load_index(cell, s)
    pins = {k: netlist.safe(v) for k, v in
            (("input", r.input), ("output", r.output), ("supply", supply), ("ground", ground))}
    points = [bench.Point(sl, ld) for sl in r.slews for ld in r.loads]
    res = run_points(cell, text, ports, pins, corner, th, r.negative, drive, sim, points, body, work,
                     f"{cell}_{corner.key}_tables")
    # leakage: operating points of the DC form of the extracted cell (wire resistors as shorts)
    res.update(bench.run_ngspice(bench.leakage_deck(cell, dc_text, ports, pins, corner, body), work,
                                 f"{cell}_{corner.key}_leakage", list(bench.LEAK_KEYS)))
    v = corner.vdd
    tol = float(sim["settle_check"])
    start_high = r.negative  # output level with the input low
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    r.tables = {n: [[0.0] * len(r.loads) for _ in r.slews] for n in names}
    for i, pt in enumerate(points):
        k = f"p{i}"
        _check_settled(res, f"{k}_y0", start_high, v, tol)
        _check_settled(res, f"{k}_y1", not start_high, v, tol)
        _check_settled(res, f"{k}_y2", start_high, v, tol)
        a, b = divmod(i, len(r.loads))
        for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            val = res[f"{k}_{n}"] * 1e9
            if val <= 0 and n.endswith("transition"):
                raise CharError(f"{cell} {corner.key}: {n} at slew {pt.slew} load {pt.load} is {val} ns")
            r.tables[n][a][b] = val
        e_first = -v * res[f"{k}_e1"] * 1e12     # pJ, input rising half
        e_second = -v * res[f"{k}_e2"] * 1e12    # pJ, input falling half
        e_out_rise, e_out_fall = (e_second, e_first) if r.negative else (e_first, e_second)
        r.tables["rise_power"][a][b] = e_out_rise - pt.load * v * v
        r.tables["fall_power"][a][b] = e_out_fall
    # input capacitance: charge moved by the input source over each half at the table centre, over VDD
    centre = (len(r.slews) // 2) * len(r.loads) + len(r.loads) // 2
    r.rise_capacitance = -res[f"p{centre}_q1"] / v * 1e12
    r.fall_capacitance = res[f"p{centre}_q2"] / v * 1e12
    if r.rise_capacitance <= 0 or r.fall_capacitance <= 0:
        raise CharError(f"{cell} {corner.key}: input capacitance not positive "
                        f"({r.rise_capacitance}, {r.fall_capacitance} pF)")
    r.notes.append(f"input capacitance: charge at input slew {points[centre].slew} ns, load {points[centre].load} pF")
    # leakage per input state
    for state in (0, 1):
        y_high = (state == 0) == r.negative
        _check_settled(res, f"leak_y{state}", y_high, v, tol)
        when = f"!{r.input}" if state == 0 else r.input
        r.leakage[when] = -v * res[f"leak_i{state}"] * 1e12   # pW
    r.max_capacitance = max_capacitance(r, text, ports, pins, th, drive, sim, work, body)
    return r


def run_points(cell: str, text: str, ports: list[str], pins: dict[str, str], corner: Corner, th, negative: bool,
               drive: float, sim: dict, points: list, body: list[str], work: Path, name: str) -> dict[str, float]:
    """One ngspice run of the table points ``points``; a run that ngspice gives up (bench.Aborted) is
    written again with every hold bench.HOLD_RETRY_NS longer, at most bench.HOLD_RETRIES times."""
    for attempt in range(bench.HOLD_RETRIES + 1):
        deck = bench.comb_deck(cell, text, ports, pins, corner, th, negative, drive, sim, points, leakage=False,
                               body=body, extra_hold_ns=attempt * bench.HOLD_RETRY_NS)
        try:
            return bench.run_ngspice(deck, work, name if attempt == 0 else f"{name}_retry{attempt}",
                                     bench.point_keys(len(points)))
        except bench.Aborted:
            if attempt == bench.HOLD_RETRIES:
                raise
    raise CharError(f"{name}: no run")


def max_capacitance(r: CellResult, text: str, ports: list[str], pins: dict[str, str], th, drive: float,
                    sim: dict, work: Path, body: list[str]) -> float:
    """The largest load at which the slower output edge stays within max transition, with the input
    at the largest table slew (the specification's max transition). Found by rounds of simulations over
    a shrinking bracket that starts from the table: three probes around the table's estimate, then two
    probes just either side of the crossing interpolated inside the bracket, with a round of quarter
    steps after any round that did not close it, until the bracket is within max_cap_resolution; at most
    max_cap_search_limit simulations. The lower end of the final bracket, rounded down to 4 digits."""
    limit = r.max_transition
    slew = r.slews[-1]
    a = len(r.slews) - 1
    worst = [select.worst_transition(r.tables["rise_transition"][a][b], r.tables["fall_transition"][a][b])
             for b in range(len(r.loads))]
    lo = select.largest_passing(r.loads, worst, limit)
    hi = select.smallest_failing(r.loads, worst, limit)
    if lo is None:
        raise CharError(f"{r.cell} {r.corner.key}: the smallest table load already exceeds max transition")
    runs = 0
    budget = int(sim["max_cap_search_limit"])

    def probe(loads: list[float]) -> list[float]:
        nonlocal runs
        runs += len(loads)
        if runs > budget:
            raise CharError(f"{r.cell} {r.corner.key}: max_capacitance search took more than {budget} simulations")
        pts = [bench.Point(slew, c) for c in loads]
        res = run_points(r.cell, text, ports, pins, r.corner, th, r.negative, drive, sim, pts, body, work,
                         f"{r.cell}_{r.corner.key}_maxcap{runs}")
        return [select.worst_transition(res[f"p{i}_rise_transition"], res[f"p{i}_fall_transition"]) * 1e9
                for i in range(len(pts))]

    # first probes around the load where the table's last two loads below/around the limit put it
    b = max(1, r.loads.index(lo) if hi is None else r.loads.index(hi))
    c0, c1, w0, w1 = r.loads[b - 1], r.loads[b], worst[b - 1], worst[b]
    est = c1 + (limit - w1) * (c1 - c0) / (w1 - w0) if w1 > w0 else c1 * 2
    spread = 0.02
    cand = [est * (1 - spread), est, est * (1 + spread)]
    res_rel = float(sim["max_cap_resolution"])
    seen = dict(zip(r.loads, worst))     # load -> slower output transition (ns), table and probes
    interpolate = True
    while True:
        cand = sorted(c for c in cand if c > lo and (hi is None or c < hi))
        if cand:
            seen.update(zip(cand, probe(cand)))
            loads = sorted(seen)
            # every load seen must pass below the crossing and fail above it (else undecided: CharError)
            lo = select.largest_passing(loads, [seen[c] for c in loads], limit)
            hi = select.smallest_failing(loads, [seen[c] for c in loads], limit)
        if hi is not None and (hi - lo) / lo <= res_rel:
            break
        if hi is None:
            cand = [lo * f for f in (1.1, 1.3, 1.6)]
        elif interpolate and seen[hi] > seen[lo]:
            # the crossing by linear interpolation inside the bracket, probed just below and just above
            # it; a round that does not close the bracket is followed by one of quarter steps
            x = lo + (limit - seen[lo]) * (hi - lo) / (seen[hi] - seen[lo])
            cand = [x * (1 - 0.45 * res_rel), x * (1 + 0.45 * res_rel)]
            interpolate = False
            continue
        else:
            cand = [lo + (hi - lo) * k / 4 for k in (1, 2, 3)]
        interpolate = True
    return select.floor_sig(lo, 4)

"""hv_buf: two-stage 3.3 V thick-oxide buffer of the unleak row, X = A (schematics:
cells/hv_buf_4/hv_buf_4.cdl, cells/hv_clkbuf_8/hv_clkbuf_8.cdl).

Stage 1 is an inverter from A to the inner node n1, stage 2 an inverter from n1 to X; each stage is
drawn in fingers (one gate per finger, neighbouring fingers sharing a source or drain diffusion,
S G D G S ...). The sizes of both buffers are in ``SIZES`` below: one edit there changes a size.

Plan (x from the left, one NMOS row inside the closed p+ guard ring, one PMOS row in the NWell, the
gates of both rows on the same centre lines, one gate pitch for both rows):
  stage 1 fingers, then stage 2 fingers. An even number of stage-1 fingers ends on a source, which
  stage 2's first source shares (one Activ) when both stages have the same W; otherwise stage 1 ends
  on its drain (n1) and stage 2 gets its own Activ, Act.b away.
  GatPoly never crosses the ring: the NMOS gates of a stage are joined by a poly bar above the NMOS
  Activ, the PMOS gates by a poly bar below the PMOS Activ; each bar has one gate Cont, on the
  stage's first finger. Stage 1's two gate Cont are joined by a vertical Metal1 line (pin A, with a
  pad to a second Metal2 track), as in hv_inv.
  Sources: Metal1 stubs from each source Cont column to its rail. Drains: vertical Metal1 strips from
  the NMOS drain Cont column to the PMOS one, crossing the ring's top segment (which carries no
  Metal1). Stage 1's drain strips (n1) are joined to stage 2's gate Cont by Metal1 stubs at the level
  of the gate Cont (above the NMOS, below the PMOS); stage 2's drain strips (X) are joined by a
  Metal1 bar between the devices (pin X), which also gives X its Metal2 track landings.
L = kit Gat.a3 (NMOS) / Gat.a4 (PMOS); every W at or above the rule file's narrow.min_width.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdsfactory as gf
import klayout.db as kdb

from generators.draw import Pen, cell_width, ptap1, row_frame
from generators.row import Row, RowError, contacts_1d, nm, r, row, rules, up
from unleak.kit import rule
from unleak.layers import layer


@dataclass(frozen=True)
class Stage:
    fingers: int       # gates of the stage, each W per finger (NMOS wn, PMOS wp), in um
    wn: float
    wp: float


# The buffers' sizes: (stage 1, stage 2). A change of size is one edit here; the CDL
# (cells/<cell>/<cell>.cdl) states the same sizes (total W = fingers x W per finger, ng = fingers),
# and tests/test_02_buffers.py compares the two.
# hv_clkbuf_8 is sized for the balance of the unleak specification, section "The library": stage 2 at
# P/N 2.4 (balanced transitions at large loads at the typical corner), stage 1 at P/N 2.7 (its switching
# threshold near half the supply at both corners). Its stage 1 NMOS was chosen among 0.8, 0.85 and 0.9 um
# per finger (stage 2 NMOS 0.85, 0.9, 0.95 um) by characterising each on its extracted netlist and
# running the balance gate (signoff/balance.py); 0.8 / 0.9 um gave the smallest worst point. The
# balance is still not met at every point (UNMET.md; scripts/clock_vm_corners.py shows why).
SIZES: dict[str, tuple[Stage, Stage]] = {
    "hv_buf_4": (Stage(1, 1.0, 2.0), Stage(4, 1.0, 2.0)),
    "hv_clkbuf_8": (Stage(2, 0.8, 2.16), Stage(8, 0.9, 2.16)),
}


def _track_near(rw: Row, x: int) -> int:
    k = round((x - rw.m2_offset) / rw.m2_pitch)
    return rw.m2_offset + k * rw.m2_pitch


@dataclass
class Plan:
    """Every coordinate of one buffer, in nm (see the module text)."""
    width: int
    segments: list[tuple[int, int, int]]            # Activ (x0, x1, stage of its widths)
    gates: list[tuple[int, int, int]]               # (stage, centre x, finger index in its stage)
    columns: list[tuple[str, int, int, int]]        # Cont column (net: S/n1/X, x0, x1, stage)
    ny: dict[int, tuple[int, int]]                  # NMOS Activ y by stage
    py: dict[int, tuple[int, int]]                  # PMOS Activ y by stage
    n_cont: tuple[int, int]                         # gate Cont y above the NMOS
    p_cont: tuple[int, int]                         # gate Cont y below the PMOS
    pad_y: tuple[int, int]                          # A pad and X bar y
    ring: tuple[int, int, int, int]                 # outer box of the guard ring (x0, y0, x1, y1)
    ring_in: tuple[int, int, int, int]              # its hole


def _widths(stages: tuple[Stage, Stage], floor: int) -> None:
    for i, s in enumerate(stages, 1):
        if s.fingers < 1:
            raise RowError(f"hv_buf: stage {i} needs at least one finger, got {s.fingers}")
        for side, w in (("wn", s.wn), ("wp", s.wp)):
            if nm(w) < floor:
                raise RowError(f"hv_buf: stage {i} {side} {nm(w)} nm below the rule file's narrow.min_width {floor} nm")
            if nm(w) % r("grid"):
                raise RowError(f"hv_buf: stage {i} {side} {w} um off the kit grid")


def plan(stages: tuple[Stage, Stage]) -> Plan:
    """The buffer's geometry; raises RowError where a size does not fit the row."""
    rw = row()
    floor = nm(float(rules().get("narrow.min_width")))
    _widths(stages, floor)
    LN, LP = r("Gat_a3"), r("Gat_a4")
    a, cc, cf, e1 = r("Cnt_a"), r("Cnt_c"), r("Cnt_f"), r("M1_c1")
    sd_end = cc + a + cf                     # diffusion at an Activ end: one Cont column
    sd_mid = cf + a + cf                     # diffusion between two gates: one Cont column
    L = max(LN, LP)                          # gates of both rows on one centre line per finger

    # ---- y plan: NMOS at the bottom of its window, PMOS at the top of its window ------------
    ny = {i: (rw.nmos_win[0], rw.nmos_win[0] + nm(s.wn)) for i, s in enumerate(stages)}
    py = {i: (rw.pmos_win[1] - nm(s.wp), rw.pmos_win[1]) for i, s in enumerate(stages)}
    for i in ny:
        if ny[i][1] > rw.nmos_win[1] or py[i][0] < rw.pmos_win[0]:
            raise RowError(f"hv_buf: stage {i + 1} W does not fit the row windows nmos {rw.nmos_win} pmos {rw.pmos_win}")

    # ---- x plan -------------------------------------------------------------------------------
    ring_l = (rw.act_in_x, rw.act_in_x + rw.tie_w)
    x = max(ring_l[1] + r("pSD_c1") + max(r("pSD_d"), r("pSD_j1") - sd_end), ring_l[1] + r("Act_b"))
    share = stages[0].fingers % 2 == 0 and (stages[0].wn, stages[0].wp) == (stages[1].wn, stages[1].wp)
    segments, gates, columns = [], [], []
    seg_start, seg_stage = x, 0

    def column(net: str, x0: int, st: int) -> None:
        columns.append((net, x0, x0 + a, st))

    # stage 1: S G D G S ...; its left end is a source
    column("S", x + cc, 0)
    x += sd_end
    for f in range(stages[0].fingers):
        gates.append((0, x + L // 2, f))
        x += L
        net = "n1" if f % 2 == 0 else "S"
        last = f == stages[0].fingers - 1
        if last and not share:
            column(net, x + sd_end - cc - a, 0)
            x += sd_end
            segments.append((seg_start, x, 0))
            x += r("Act_b")
            seg_start, seg_stage = x, 1
            column("S", x + cc, 1)
            x += sd_end
        else:
            column(net, x + cf, 0)
            x += sd_mid
    # stage 2: its first diffusion is a source (shared with stage 1's last when ``share``)
    for f in range(stages[1].fingers):
        gates.append((1, x + L // 2, f))
        x += L
        net = "X" if f % 2 == 0 else "S"
        if f == stages[1].fingers - 1:
            column(net, x + sd_end - cc - a, 1)
            x += sd_end
        else:
            column(net, x + cf, 1)
            x += sd_mid
    segments.append((seg_start, x, seg_stage))
    ring_r0 = x + r("pSD_c1") + max(r("pSD_d"), r("pSD_j1") - sd_end)
    ring_r = (ring_r0, ring_r0 + rw.tie_w)
    W = cell_width(rw, ring_r[1] + rw.act_in_x)

    # ---- gate Cont levels -----------------------------------------------------------------------
    # NMOS gate Cont: Cnt.e above every NMOS Activ, and the n1 stub through them (Cont + M1.c1) M1.b
    # above the Metal1 of every NMOS Cont column (Cont + M1.c1) that it passes over.
    def col_ys(y0: int, y1: int) -> list[tuple[int, int]]:
        return contacts_1d(y0, y1)

    n_top_m1 = max(col_ys(*ny[st])[-1][1] + e1 for _, _, _, st in columns)
    n_c0 = max(max(v[1] for v in ny.values()) + r("Cnt_e"), n_top_m1 + r("M1_b") + e1)
    n_cont = (n_c0, n_c0 + a)
    p_bot_m1 = min(col_ys(*py[st])[0][0] - e1 for _, _, _, st in columns)
    p_c1 = min(min(v[0] for v in py.values()) - r("Cnt_e"), p_bot_m1 - r("M1_b") - e1)
    p_cont = (p_c1 - a, p_c1)
    if n_cont[1] + r("Cnt_d") + r("Gat_d") > rw.ring_top[0]:
        raise RowError("hv_buf: NMOS gate bar does not fit below the ring's top segment")
    if p_cont[1] + e1 > rw.pmos_win[1]:
        raise RowError("hv_buf: PMOS gate Cont outside the row")
    # A pad and X bar between the two gate Cont levels, M1.b from the stubs on them
    v1 = r("V1_a")
    pad_h = v1 + 2 * r("V1_c1")
    # (above the ring's top segment, which may carry Cont with Metal1 islands: see ``_ring_top_ties``)
    lo = max(n_cont[1] + e1, rw.ring_top[1]) + r("M1_b")
    hi = p_cont[0] - e1 - r("M1_b")
    if hi - lo < pad_h:
        raise RowError("hv_buf: no room for the pin pads between the gate Cont levels")
    p0 = up((lo + hi) // 2 - pad_h // 2)
    if p0 + pad_h > hi:
        p0 = hi - pad_h
    pad_y = (p0, p0 + pad_h)

    return Plan(width=W, segments=segments, gates=gates, columns=columns, ny=ny, py=py,
                n_cont=n_cont, p_cont=p_cont, pad_y=pad_y,
                ring=(ring_l[0], rw.ring_bot[0], ring_r[1], rw.ring_top[1]),
                ring_in=(ring_l[1], rw.ring_bot[1], ring_r[0], rw.ring_top[0]))


def max_finger_widths() -> tuple[float, float]:
    """Largest NMOS and PMOS W per finger (um, on the kit grid) that the plan fits into the row
    windows, for the sizes of ``SIZES``'s first buffer with both stages at that width."""
    rw = row()
    g = r("grid")
    floor = nm(float(rules().get("narrow.min_width")))
    base = next(iter(SIZES.values()))
    best = []
    for side, lo, hi in (("wn", floor, rw.nmos_win[1] - rw.nmos_win[0]), ("wp", floor, rw.pmos_win[1] - rw.pmos_win[0])):
        ok = None
        for w in range(lo, hi + 1, g):
            st = tuple(Stage(s.fingers, w / 1000 if side == "wn" else s.wn, w / 1000 if side == "wp" else s.wp)
                       for s in base)
            try:
                plan(st)  # type: ignore[arg-type]
                ok = w
            except RowError:
                pass
        if ok is None:
            raise RowError(f"hv_buf: no {side} fits")
        best.append(ok / 1000)
    return best[0], best[1]


def _draw(name: str, stages: tuple[Stage, Stage]) -> gf.Component:
    rw = row()
    pl = plan(stages)
    W = pl.width
    LN, LP = r("Gat_a3"), r("Gat_a4")
    a, e1, cd, gc_ = r("Cnt_a"), r("M1_c1"), r("Cnt_d"), r("Gat_c")
    c = gf.Component(name=name)
    p = Pen(c)

    rails = row_frame(p, rw, W)
    ptap1(p, rw, kdb.Box(*pl.ring), kdb.Box(*pl.ring_in), W)

    # ---- Activ --------------------------------------------------------------------------------
    for x0, x1, st in pl.segments:
        p.rect("Activ", x0, pl.ny[st][0], x1, pl.ny[st][1])
        p.rect("Activ", x0, pl.py[st][0], x1, pl.py[st][1])

    # ---- gates and gate bars ------------------------------------------------------------------
    n_bar = (pl.n_cont[0] - cd, pl.n_cont[1] + cd)
    p_bar = (pl.p_cont[0] - cd, pl.p_cont[1] + cd)
    gate_cont_x = {}
    for st in (0, 1):
        cs = [gx for s, gx, _ in pl.gates if s == st]
        for gx in cs:
            p.rect("GatPoly", gx - LN // 2, pl.ny[st][0] - gc_, gx - LN // 2 + LN, n_bar[1])
            p.rect("GatPoly", gx - LP // 2, p_bar[0], gx - LP // 2 + LP, pl.py[st][1] + gc_)
        p.rect("GatPoly", cs[0] - LN // 2, n_bar[0], cs[-1] - LN // 2 + LN, n_bar[1])
        p.rect("GatPoly", cs[0] - LP // 2, p_bar[0], cs[-1] - LP // 2 + LP, p_bar[1])
        gx = cs[0]
        gate_cont_x[st] = (gx - a // 2, gx - a // 2 + a)
        p.rect("Cont", gate_cont_x[st][0], pl.n_cont[0], gate_cont_x[st][1], pl.n_cont[1])
        p.rect("Cont", gate_cont_x[st][0], pl.p_cont[0], gate_cont_x[st][1], pl.p_cont[1])

    # ---- source / drain Cont columns and their Metal1 -----------------------------------------
    vss, vdd = list(rails["VSS"]), list(rails["VDD"])
    n1_cols, x_cols = [], []
    for net, x0, x1, st in pl.columns:
        nc = contacts_1d(*pl.ny[st])
        pc = contacts_1d(*pl.py[st])
        for cy0, cy1 in nc + pc:
            p.rect("Cont", x0, cy0, x1, cy1)
        if net == "S":
            vss.append(p.rect("Metal1", x0, rw.vss_m1_top, x1, nc[-1][1] + e1))
            vdd.append(p.rect("Metal1", x0, pc[0][0] - e1, x1, rw.vdd_m1_bot))
        else:
            strip = p.rect("Metal1", x0, nc[0][0] - e1, x1, pc[-1][1] + e1)
            (n1_cols if net == "n1" else x_cols).append(strip)

    # ---- n1: stage 1's drain strips to stage 2's gate Cont, at both gate Cont levels ------------
    g2 = gate_cont_x[1]
    n1_left = min(s.left for s in n1_cols)
    for cy in (pl.n_cont, pl.p_cont):
        p.rect("Metal1", n1_left, cy[0] - e1, g2[1] + e1, cy[1] + e1)
    if min(s.left for s in x_cols) - (g2[1] + e1) < r("M1_b"):
        raise RowError(f"{name}: n1 stub closer than M1.b to the first X strip")

    # ---- A: stage 1's gate Cont joined by a line (on a Metal2 track where it covers the Cont) -----
    v1 = r("V1_a")
    line_w = v1 + 2 * r("V1_c")
    g1 = gate_cont_x[0]
    g1c = (g1[0] + g1[1]) // 2
    t = _track_near(rw, g1c)
    ax = t if t - line_w // 2 <= g1[0] and t + line_w // 2 >= g1[1] else g1c
    a_line = p.rect("Metal1", ax - line_w // 2, pl.n_cont[0] - e1, ax - line_w // 2 + line_w, pl.p_cont[1] + e1)
    if n1_left - a_line.right < r("M1_b"):
        raise RowError(f"{name}: the A line is closer than M1.b to the n1 strip")
    ext = v1 // 2 + r("V1_c1")
    a_tracks = [tk for tk in rw.tracks(W) if tk + ext <= a_line.right and tk - ext >= 0]
    a_left = min(a_tracks[-2:]) - ext if len(a_tracks) >= 2 else a_line.left
    a_pad = p.rect("Metal1", a_left, pl.pad_y[0], a_line.right, pl.pad_y[1])

    # ---- X: the drain strips joined by a bar, reaching at least two Metal2 tracks ---------------
    x0 = min(s.left for s in x_cols)
    x1 = max(s.right for s in x_cols)
    x_tracks = [tk for tk in rw.tracks(W) if tk - ext >= x0 and tk + ext <= W]
    in_bar = [tk for tk in x_tracks if tk + ext <= x1]
    if len(in_bar) < 2 and len(x_tracks) >= 2:
        x1 = max(x1, x_tracks[1] + ext)
    x_bar = p.rect("Metal1", x0, pl.pad_y[0], x1, pl.pad_y[1])
    half_m1b = (r("M1_b") + 1) // 2
    if a_pad.left < half_m1b or W - x_bar.right < half_m1b:
        raise RowError(f"{name}: a pin pad is closer than M1.b/2 to the cell edge")
    if x_bar.left - a_line.right < r("M1_b") or x_bar.left - max(s.right for s in n1_cols) < r("M1_b"):
        raise RowError(f"{name}: the X bar is closer than M1.b to A or n1")

    _ring_top_ties(p, rw, pl, c)

    mid = (pl.pad_y[0] + pl.pad_y[1]) // 2
    p.pin("A", [a_line, a_pad], ((a_pad.left + a_pad.right) // 2, mid))
    p.pin("X", x_cols + [x_bar], ((x_bar.left + x_bar.right) // 2, mid))
    p.pin("VSS", vss, (W // 2, 0))
    p.pin("VDD", vdd, (W // 2, rw.height))
    c.info["width_um"] = W / 1000
    return c


def _ring_top_ties(p: Pen, rw: Row, pl: Plan, c: gf.Component) -> None:
    """Cont on the ring's top segment above each source column, each under a Metal1 island (kit
    M1.d area), where the island keeps M1.b from every other Metal1 of the cell. Without them a wide
    ring's top segment lies farther than the kit's LU.d1 (substrate tie Activ beyond Cont) from the
    Cont of its bottom segment (seen on hv_clkbuf_8: one LU.d1 error). The islands are tied to VSS
    through the ring only, and are not part of any pin."""
    a, cc, b = r("Cnt_a"), r("Cnt_c"), r("M1_b")
    m1 = kdb.Region(c.begin_shapes_rec(c.kcl.layer(*layer("Metal1")))).merged()
    # the VSS rail band is far below; every other Metal1 must keep M1.b from an island
    top_y = (rw.ring_top[0], rw.ring_top[1])
    for net, x0, x1, _ in pl.columns:
        if net != "S":
            continue
        isl = kdb.Box(x0 - cc, top_y[0], x1 + cc, top_y[1])
        if isl.width() * isl.height() < round(rule("M1_d") * 10 ** 6):      # um2 -> nm2
            raise RowError("hv_buf: ring-top Metal1 island below the kit's M1.d area")
        if not (m1 & kdb.Region(isl.enlarged(b - 1, b - 1))).is_empty():
            continue
        p.rect("Metal1", isl.left, isl.bottom, isl.right, isl.top)
        p.rect("Cont", x0, top_y[0] + cc, x1, top_y[0] + cc + a)


@gf.cell(set_name=False)
def hv_buf(name: str = "hv_buf_4") -> gf.Component:
    """The buffer ``name`` of ``SIZES``."""
    if name not in SIZES:
        raise RowError(f"hv_buf: no sizes for '{name}' (SIZES: {', '.join(SIZES)})")
    return _draw(name, SIZES[name])


def hv_buf_4() -> gf.Component:
    return hv_buf("hv_buf_4")


def hv_clkbuf_8() -> gf.Component:
    return hv_buf("hv_clkbuf_8")

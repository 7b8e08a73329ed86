"""Rule ring: a grounded p+ guard ring between NMOS n+ Activ and NWell.

Rule text (the unleak specification, section "Rules of the deck", rule 1):
  "ring: every n+ Activ and every NWell on a different net is separated by a p+ ring (p+ Activ with
  Cont and Metal1) tied to ground. Mode full: the ring is closed. Mode partial: the ring may break
  only where GatPoly crosses from an N device to a P device (the partial guarding found enough in
  the reference document "Leakage NFET-Nwell (2)"). A break anywhere else fails in both modes."

Values, each read by key:
  mode           rule file ring.mode, or the command line's --mode
  ground nets    rule file nets.ground
  bridge bound   kit Gat_d ("Gat.d: Min. GatPoly space to Activ", layout rules section 5.8): in
                 partial mode a ring gap is closed only where GatPoly from an N to a P device runs
                 through it and the ring ends lie no farther than this from that poly, i.e. at the
                 kit's own minimum spacing of Activ to GatPoly.

Method, on the flat merged view of the cell (layer names as in unleak.kit.LAYERS):
  p_activ       = Activ and pSD                  n_activ = Activ not pSD
  ring          = (p_activ not NWell) not GatPoly          -- p+ ring candidates (substrate ties)
  judged n+     = polygons of n_activ not wholly inside NWell (n+ wholly inside NWell is a well tie);
                  n+ partly inside NWell is judged too
  n_gate        = GatPoly and (n_activ not NWell)  p_gate = GatPoly and (p_activ and NWell)
  crossing poly = GatPoly polygons touching both an n_gate and a p_gate
  bridges       = (partial mode only) each gap between two facing ring edges (a space-check edge pair
                  of the ring, projection metrics) that crossing poly runs through and that lies
                  wholly within the bridge bound of that poly (crossing poly sized by Gat_d)
  closed ring   = ring + bridges, merged
  free space    = (cell box, enlarged) not closed ring; each merged polygon is one connected area
                  (two areas that meet at one corner point are one area: a ring whose sides meet
                  only at a point is open there)
Nets come from KLayout's LayoutToNetlist on the same flat view: Cont joins Activ and GatPoly to
Metal1, Via1 joins Metal1 to Metal2, labels are Metal1 text 8/25 and Metal2 text 10/25; a well tie
(n+ wholly inside NWell) joins its NWell, n+ partly inside NWell keeps nets of its own. Nets with
the same label are one net (joined outside the cell).
A judged n+ region passes when
  (a) it overlaps no NWell whose net differs from the n+ region's source/drain nets (the same net:
      one net on the NWell, and every source/drain net of the n+ region is it); an n+ region partly
      inside an NWell on another net fails, since no ring can lie between the two,
and the free-space area holding it
  (b) does not reach the edge of the enlarged cell box (the ring encloses it),
  (c) overlaps no other NWell whose net differs from the n+ region's source/drain nets, and
  (d) is bounded by a ring polygon whose every p+ piece is on a ground net: a net (Cont -> Metal1,
      and through Via1 Metal2) carrying a label named in nets.ground, and shorted to no other label.
      A short is a ground label and a label not in nets.ground that one cell placement (the judged
      cell itself, or one placed instance of a cell) puts on the ring's net, or on a net joined to it
      by a label of that placement. Labels of different placements are not compared: a parent's
      label on the net of a placed cell's VSS pin is the parent's name for that net (the abutment
      arrays label their rows VSS0 and VSS1 that way). Not judged, as a consequence: a parent that
      names a placed cell's ground net with a signal label passes this rule (left to LVS of the parent
      against its schematic).
One marker per failing n+ region: the n+ polygon, plus the part of it inside NWell on another net,
the ring gap, the NWell inside the ring, or the ring piece that is not tied to ground or whose
ground net is shorted (the marker names the other labels and the cell that placed them).
Ring gaps are located for display only (the verdict never depends on it): by a morphological
closing of the ring (a cut side, a cut at a poly crossing); where no closing closes the area (a
missing corner), by an opening of the free space inside the box of the ring polygon around the n+
region, whose removed pieces that touch the box outline are the gap. When neither finds a gap that
closes the area, the marker says "no closed p+ ring encloses it" (no ring, or a whole side missing).
"""
from __future__ import annotations

from ..db import kdb
from ..kit import LAYERS
from ..result import FAIL, PASS, CellOutcome, Marker, Value

RULE_ID = "ring"
NUMBER = 1
SECTION = 'the unleak specification, section "Rules of the deck", rule 1 (ring)'
TEXT = ("every n+ Activ and every NWell on a different net is separated by a p+ ring (p+ Activ with Cont "
        "and Metal1) tied to ground; full: the ring is closed; partial: the ring may break only where "
        "GatPoly crosses from an N device to a P device; a break anywhere else fails in both modes")
# Layers the rule reads, each with what the rule cannot see when the GDS holds no shape on it. None
# is required: the unleak specification, section "Inputs", has a layer that a GDS lacks stated in the
# summary with what each rule could not see without it, and the rule judges what is there.
BLIND = {
    "Activ": "no n+ region to judge and no p+ ring",
    "pSD": "no p+ Activ, so every Activ is taken as n+ and no ring exists",
    "Cont": "no Activ is connected to Metal1, so no ring is tied to a named net",
    "Metal1": "no Activ is connected to a net of metal, so no ring is tied to a named net",
    "Metal1.text": "no Metal1 net carries a name",
    "NWell": "no NWell to keep apart from n+, and no n+ region is a well tie",
    "GatPoly": "no gate, so no GatPoly crosses from an N to a P device (partial mode bridges no gap)",
    "Via1": "no Metal2 net joins a Metal1 net",
    "Metal2": "no Metal2 net joins a Metal1 net",
    "Metal2.text": "no Metal2 net carries a name",
}
READS = tuple(BLIND)
NO_TEXT = ("the GDS holds no Metal1 text (8/25) and no Metal2 text (10/25), so no net carries a name "
           "and no ring is tied to a named ground net")
MODES = ("full", "partial")
BRIDGE_KEY = "Gat_d"


def blind(absent) -> list[str]:
    """What the rule could not see, one statement per absent layer it reads (in READS order)."""
    out = [f"{name} ({'/'.join(map(str, LAYERS[name]))}) absent: {BLIND[name]}" for name in READS if name in absent]
    if "Metal1.text" in absent and "Metal2.text" in absent:
        out.append(NO_TEXT)
    return out


def values(cfg, mode: str, mode_source: str) -> list[Value]:
    if mode not in MODES:
        raise ValueError(f"ring mode '{mode}' is not one of {', '.join(MODES)}")
    bound = cfg.kit_rule(BRIDGE_KEY)
    return [
        Value("mode", mode, mode_source),
        Value("ground nets", list(cfg.get("nets.ground")), "rule file nets.ground"),
        Value("bridge bound", f"{bound} um", f"kit {BRIDGE_KEY}, Gat.d GatPoly space to Activ; "
              + ("applied" if mode == "partial" else "not applied in full mode")),
    ]


# --- nets ------------------------------------------------------------------------------------------

class _Nets:
    """Flat net extraction of the layers the ring rule needs to name nets."""

    def __init__(self, cv, ring, n_sd, n_tie, p_sd_well, nwell, gat):
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(cv.layout, cv.cell, []))
        l2n = self.l2n
        self.ring, self.n_sd, self.nwell = ring, n_sd, nwell
        for name, reg in (("ring", ring), ("n_sd", n_sd), ("n_tie", n_tie), ("p_sd_well", p_sd_well),
                          ("nwell", nwell), ("gatpoly", gat)):
            l2n.register(reg, name)
        cont = self._layer(cv, "Cont")
        m1 = self._layer(cv, "Metal1")
        via1 = self._layer(cv, "Via1")
        m2 = self._layer(cv, "Metal2")
        t1 = self._text(cv, "Metal1.text")
        t2 = self._text(cv, "Metal2.text")
        for reg in (ring, n_sd, p_sd_well, nwell, gat, cont, m1, via1, m2):
            l2n.connect(reg)
        l2n.connect(ring, p_sd_well)      # one p+ diffusion across an NWell edge
        # n+ wholly inside NWell is the well tie: it joins the NWell. n+ partly inside NWell does not
        # (its nets stay its own, so that the rule can see an NMOS source/drain across the NWell edge)
        l2n.connect(n_tie, n_sd)
        l2n.connect(n_tie, nwell)
        for reg in (ring, n_sd, p_sd_well, gat):
            l2n.connect(reg, cont)
        l2n.connect(cont, m1)
        l2n.connect(m1, via1)
        l2n.connect(via1, m2)
        l2n.connect(m1, t1)
        l2n.connect(m2, t2)
        l2n.extract_netlist()
        self.nets = []
        for circuit in l2n.netlist().each_circuit():
            if circuit.name != cv.name:
                continue
            for net in circuit.each_net():
                names = frozenset(x for x in net.name.split(",") if x) if net.name else frozenset()
                self.nets.append((net.cluster_id, names, {
                    "ring": l2n.shapes_of_net(net, ring, True),
                    "n_sd": l2n.shapes_of_net(net, n_sd, True),
                    "nwell": l2n.shapes_of_net(net, nwell, True),
                }))
        self.labels = self._labels_by_cell(cv, {"Metal1.text": m1, "Metal2.text": m2})

    def _labels_by_cell(self, cv, conductor_of):
        """[(net id, placement, label)]: each Metal1/Metal2 text of the cell's hierarchy with the net it
        lies on and the placement that holds it (the judged cell itself, or one placed instance of a
        cell, told apart by cell and transformation)."""
        design, src = cv.design, cv.source_cell
        out = []
        shapes: dict = {}
        for name, cond in conductor_of.items():
            li = design.layer_index(name)
            if li is None:
                continue
            it = kdb.RecursiveShapeIterator(design.layout, src, li)
            it.shape_flags = kdb.Shapes.STexts
            while not it.at_end():
                t = it.shape().text
                at = it.trans() * kdb.Point(t.x, t.y)
                net = self.l2n.probe_net(cond, at)
                if net is not None and (name, net.cluster_id) not in shapes:
                    shapes[(name, net.cluster_id)] = self.l2n.shapes_of_net(net, cond, True)
                # the label names the net only where it touches the net's shapes, as in the extraction
                if net is not None and not kdb.Texts(kdb.Text(t.string, kdb.Trans(at.x, at.y))).interacting(
                        shapes[(name, net.cluster_id)]).is_empty():
                    where = design.layout.cell(it.cell_index()).name
                    out.append((net.cluster_id, (where, str(it.trans())), t.string))
                it.next()
        return out

    def shorts(self, region, ground) -> list[tuple[str, list[str], list[str]]]:
        """Ground labels shorted to other labels on the nets of the ring shapes in `region`.

        Labels placed by one and the same cell placement name one net there; two such labels on one
        net (or on two nets joined by sharing a label in that placement) are a short. Labels of
        different placements (a parent's name for the net of a placed cell's pin) are not compared.
        Returns [(cell name, ground labels, other labels)] per placement with a short.
        """
        ids = {nid for nid, _, shapes in self.nets if not (shapes["ring"] & region).is_empty()}
        if not ids:
            return []
        read: dict = {}
        for nid, _, text in self.labels:
            read.setdefault(nid, set()).add(text)
        for nid, names, _ in self.nets:
            if read.get(nid, set()) != set(names):
                # the extraction named a net by labels that the per-placement reading did not find
                # (or the reverse): the short cannot be judged, which is never a pass
                raise RuntimeError(f"net {sorted(names)}: labels read per cell placement "
                                   f"{sorted(read.get(nid, set()))} differ from the extraction's; the ground "
                                   "short check cannot judge it")
        # nets joined through a label they share within one placement
        node_nets: dict = {}
        net_nodes: dict = {}
        for nid, where, text in self.labels:
            node_nets.setdefault((where, text), set()).add(nid)
            net_nodes.setdefault(nid, set()).add((where, text))
        group, todo = set(ids), list(ids)
        while todo:
            for node in net_nodes.get(todo.pop(), ()):
                for m in node_nets[node] - group:
                    group.add(m)
                    todo.append(m)
        per_place: dict = {}
        for nid, where, text in self.labels:
            if nid in group:
                per_place.setdefault(where, set()).add(text)
        found = []
        for where, texts in sorted(per_place.items()):
            if texts & ground and texts - ground:
                found.append((where[0], sorted(texts & ground), sorted(texts - ground)))
        return found

    def _layer(self, cv, name):
        it = cv.iterator(name)
        if it is None:
            reg = kdb.Region()
            self.l2n.register(reg, name)
            return reg
        return self.l2n.make_polygon_layer(cv.layer_index(name), name)

    def _text(self, cv, name):
        li = cv.layer_index(name)
        if li is None:
            t = kdb.Texts()
            self.l2n.register(t, name)
            return t
        return self.l2n.make_text_layer(li, name)

    def of(self, layer: str, region):
        """[(net id, names)] of the nets whose shapes on `layer` overlap `region`."""
        return [(nid, names) for nid, names, shapes in self.nets
                if not (shapes[layer] & region).is_empty()]


# --- geometry --------------------------------------------------------------------------------------

def _bridges(ring, crossing, bound: int):
    """Gaps of the ring that crossing poly runs through and that lie within `bound` of that poly."""
    bridges = kdb.Region()
    if crossing.is_empty() or ring.is_empty():
        return bridges, 0
    widest = max(min(p.bbox().width(), p.bbox().height()) for p in crossing.each())
    reach = widest + 2 * bound + 1
    grown = crossing.sized(bound)
    pairs = ring.space_check(reach, False, kdb.Region.Projection, None, None, None, True)
    n = 0
    for ep in pairs.each():
        q = ep.polygon(0)
        if q.area() == 0:
            continue
        qr = kdb.Region(q)
        if (qr - grown).is_empty() and not (qr & crossing).is_empty():
            bridges.insert(q)
            n += 1
    return bridges.merged(), n


def _net_key(nid, names):
    """Nets with the same label are one net (joined outside the cell); unlabelled nets by identity."""
    return names if names else ("unlabelled", nid)


def _hull(poly):
    return kdb.Region(kdb.Polygon(list(poly.each_point_hull())))


def _foreign(w, n_nets, nets) -> bool:
    """True when NWell polygon w is on a net other than the n+ region's (whose net keys are n_nets):
    the same net means one net on the NWell, and every source/drain net of the n+ region is it."""
    w_keys = {_net_key(nid, names) for nid, names in nets.of("nwell", kdb.Region(w))}
    return len(w_keys) != 1 or not n_nets or any(k not in w_keys for k in n_nets)


def _net_text(nets, layer, region) -> str:
    names = set().union(*[nm for _, nm in nets.of(layer, region)]) if nets.of(layer, region) else set()
    return f"net {', '.join(sorted(names))}" if names else "an unlabelled net"


def _open_reasons(comp, border, nwell_in, n_nets, nets, exclude=None):
    """Why a free-space area around an n+ region is not guarded by geometry (empty: it is).

    NWell polygons in `exclude` (those the n+ region itself overlaps, reported on their own) are
    not counted again as NWell inside the area."""
    reasons = []
    if not comp.interacting(border).is_empty():
        reasons.append("open")
    foreign = kdb.Region()
    for w in nwell_in.overlapping(comp).each():
        if exclude is not None and (kdb.Region(w) - exclude).is_empty():
            continue
        if _foreign(w, n_nets, nets):
            foreign.insert(w)
    if not foreign.is_empty():
        reasons.append("nwell")
    return reasons, foreign


def _locate_gaps(closed_ring, frame, border, nr, nwell_foreign_of, limit: int):
    """Ring gaps for display: the pieces a morphological closing adds that close the area around nr.

    The closing distance doubles from a few database units up to `limit`; the first one that closes
    the area gives the gaps. This places markers only: the verdict never depends on it.
    """
    g = 8
    while g <= limit:
        cl = closed_ring.sized(g).sized(-g).merged()
        free = (frame - cl).merged()
        comp = free.overlapping(nr)
        if not comp.is_empty() and comp.interacting(border).is_empty() and nwell_foreign_of(comp).is_empty():
            pieces = (cl - closed_ring).merged().interacting(comp)
            gaps = kdb.Region()
            for p in pieces.each():
                rest = (cl - kdb.Region(p)).merged()
                c2 = (frame - rest).merged().overlapping(nr)
                if not c2.interacting(border).is_empty() or not nwell_foreign_of(c2).is_empty():
                    gaps.insert(p)
            return gaps if not gaps.is_empty() else pieces
        g *= 2
    return _locate_corner_gaps(closed_ring, frame, border, nr, nwell_foreign_of, limit)


def _locate_corner_gaps(closed_ring, frame, border, nr, nwell_foreign_of, limit: int):
    """Ring gaps that a closing cannot fill: a missing corner (the two sides then meet at a point or
    not at all, and the free space passes the corner diagonally).

    Inside the box of each ring polygon whose box holds nr (smallest box first), the free space
    around nr is opened (shrunk and grown back) by a width that doubles from one database unit up to
    `limit`; the pieces the opening removes that touch the box's outline are the candidates, and the
    first width whose candidates, added to the ring, close the area gives the gaps. Display only.
    """
    nb = nr.bbox()
    boxes = sorted({p.bbox() for p in closed_ring.each() if p.bbox().contains(nb.p1) and p.bbox().contains(nb.p2)},
                   key=lambda b: (b.area(), b.left, b.bottom))
    for b in boxes:
        gaps = _open_in_box(closed_ring, frame, border, nr, nwell_foreign_of, limit, b)
        if not gaps.is_empty():
            return gaps
    return kdb.Region()


def _open_in_box(closed_ring, frame, border, nr, nwell_foreign_of, limit: int, b):
    inner = kdb.Region(b)
    outline = kdb.Region(b.enlarged(1, 1)) - inner
    room = (inner - closed_ring).merged()
    comp = room.overlapping(nr)
    g = 1
    while g <= limit:
        removed = (comp - comp.sized(-g).sized(g)).merged()
        cand = removed.interacting(outline)
        if not cand.is_empty():
            cl = (closed_ring + cand).merged()
            free = (frame - cl).merged()
            c = free.overlapping(nr)
            if not c.is_empty() and c.interacting(border).is_empty() and nwell_foreign_of(c).is_empty():
                gaps = kdb.Region()
                for p in cand.each():
                    rest = (cl - kdb.Region(p)).merged()
                    c2 = (frame - rest).merged().overlapping(nr)
                    if not c2.interacting(border).is_empty() or not nwell_foreign_of(c2).is_empty():
                        gaps.insert(p)
                return gaps if not gaps.is_empty() else cand
        g *= 2
    return kdb.Region()


def check(cv, cfg, mode: str) -> CellOutcome:
    if mode not in MODES:
        raise ValueError(f"ring mode '{mode}' is not one of {', '.join(MODES)}")
    ground = set(cfg.get("nets.ground"))
    bound = cv.to_dbu(cfg.kit_rule(BRIDGE_KEY))

    activ = cv.region("Activ")
    psd = cv.region("pSD")
    nwell = cv.region("NWell").merged()
    gat = cv.region("GatPoly").merged()

    p_activ = activ & psd
    n_activ = (activ - psd).merged()
    ring = ((p_activ - nwell) - gat).merged()
    p_sd_well = (p_activ & nwell) - gat
    n_sd = n_activ - gat
    judged = n_activ.not_inside(nwell)
    ties = n_activ.inside(nwell)
    straddling = judged.overlapping(nwell)
    n_gate = gat & (n_activ - nwell)
    p_gate = gat & (p_activ & nwell)
    crossing = gat.interacting(n_gate).interacting(p_gate)

    counts = {"n+ regions judged": judged.count(), "n+ in NWell (well ties, not judged)": ties.count(),
              "n+ regions partly inside NWell (judged)": straddling.count(),
              "p+ ring pieces": ring.count(), "N-to-P crossing poly": crossing.count()}
    if mode == "partial":
        bridges, n_bridges = _bridges(ring, crossing, bound)
    else:
        bridges, n_bridges = kdb.Region(), 0
    counts["ring gaps bridged by crossing poly"] = n_bridges
    closed = (ring + bridges).merged()
    counts["closed ring polygons"] = closed.count()

    if judged.is_empty():
        return CellOutcome(cv.name, PASS, [], counts)

    nets = _Nets(cv, ring, n_sd, ties - gat, p_sd_well, nwell, gat)
    # A frame a few database units outside the cell: free space touching its border is open to the
    # outside (the margins are geometry only, not rule values).
    box = cv.bbox()
    frame = kdb.Region(box.enlarged(4, 4))
    border = frame - kdb.Region(box.enlarged(2, 2))
    free = (frame - closed).merged()
    closed_polys = list(closed.each())

    markers: list[Marker] = []
    guarded = 0
    for n_poly in judged.each():
        nr = kdb.Region(n_poly)
        n_ids = [_net_key(nid, names) for nid, names in nets.of("n_sd", nr)]
        reasons: list[str] = []
        shapes = [n_poly]
        # n+ partly inside an NWell on another net: no ring can lie between the two
        straddled = kdb.Region()
        for w in nwell.overlapping(nr).each():
            if _foreign(w, n_ids, nets):
                straddled.insert(w)
                inside = (nr & kdb.Region(w)).merged()
                reasons.append(f"it lies partly inside NWell on {_net_text(nets, 'nwell', kdb.Region(w))} "
                               f"(overlap at {_box_text(cv, inside.bbox())}), so no p+ ring separates it "
                               "from that NWell")
                shapes.extend(inside.each())

        def foreign_nwell(comp, _n_ids=n_ids, _skip=straddled):
            return _open_reasons(comp, kdb.Region(), nwell, _n_ids, nets, _skip)[1]

        comps = free.overlapping(nr)
        if comps.is_empty():
            reasons.append("the n+ region overlaps the ring itself")
        for comp_poly in comps.each():
            comp = kdb.Region(comp_poly)
            why, foreign = _open_reasons(comp, border, nwell, n_ids, nets, straddled)
            if "open" in why:
                gaps = _locate_gaps(closed, frame, border, nr, foreign_nwell, max(box.width(), box.height()) * 2)
                if gaps.is_empty():
                    reasons.append("no closed p+ ring encloses it")
                else:
                    where = "; ".join(_box_text(cv, p.bbox()) for p in gaps.each())
                    crossed = not (gaps & crossing).is_empty()
                    if crossed and mode == "full":
                        hint = " (GatPoly from an N to a P device runs through it: allowed in partial mode only)"
                    elif crossed:
                        hint = (f" (GatPoly from an N to a P device runs through it, but the ring ends lie farther "
                                f"than the bridge bound {cv.to_um(bound)} um from it)")
                    else:
                        hint = ""
                    reasons.append(f"the p+ ring around it is open at {where}{hint}")
                    shapes.extend(gaps.each())
            if "nwell" in why:
                reasons.append("NWell on another net lies in the same unguarded area" if "open" in why
                               else "its ring also encloses NWell on another net")
                shapes.extend(foreign.each())
            if not why:
                # (c) the ring polygon that bounds this area: adjacent to it, with the area inside its hull
                owner = [p for p in closed_polys
                         if not kdb.Region(p).interacting(comp).is_empty()
                         and not comp.sized(-1).inside(_hull(p)).is_empty()]
                if not owner:
                    reasons.append("no ring polygon bounds the area around it")
                for rp in owner:
                    for piece in ring.interacting(kdb.Region(rp)).each():
                        pr = kdb.Region(piece)
                        names = set().union(*[nm for _, nm in nets.of("ring", pr)]) if nets.of("ring", pr) else set()
                        if not names and not (cv.design.holds("Metal1.text") or cv.design.holds("Metal2.text")):
                            reasons.append(f"ring piece at {_box_text(cv, piece.bbox())} is not tied to a named "
                                           f"net: {NO_TEXT}")
                            shapes.append(piece)
                        elif not names:
                            reasons.append(f"ring piece at {_box_text(cv, piece.bbox())} is not tied to any named net "
                                           "(no Cont and Metal1 to a labelled net)")
                            shapes.append(piece)
                        elif not names & ground:
                            reasons.append(f"ring piece at {_box_text(cv, piece.bbox())} is tied to "
                                           f"{', '.join(sorted(names))}, not to a ground net ({', '.join(sorted(ground))})")
                            shapes.append(piece)
                        else:
                            for where, gnd, other in nets.shorts(pr, ground):
                                reasons.append(f"ring piece at {_box_text(cv, piece.bbox())} is on ground net "
                                               f"{', '.join(gnd)}, which is shorted to {', '.join(other)} "
                                               f"(labels of cell {where} on one net)")
                                shapes.append(piece)
        if reasons:
            markers.append(Marker(f"n+ Activ at {_box_text(cv, n_poly.bbox())}: " + "; ".join(reasons), shapes))
        else:
            guarded += 1
    counts["n+ regions guarded"] = guarded
    return CellOutcome(cv.name, FAIL if markers else PASS, markers, counts)


def _box_text(cv, b) -> str:
    return f"({cv.to_um(b.left)}, {cv.to_um(b.bottom)})-({cv.to_um(b.right)}, {cv.to_um(b.top)}) um"


__all__ = ["RULE_ID", "NUMBER", "SECTION", "TEXT", "BLIND", "READS", "blind", "values", "check"]

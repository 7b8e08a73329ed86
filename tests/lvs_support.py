"""What a kit LVS run reported, read from its .lvsdb cross-reference, for the tests that must see LVS
fail for the planted reason (a damaged copy) and not just fail: the device, net and pin pairs with
their status, and for each net of the layout the device terminals and pins it joins."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

STATUS = {kdb.NetlistCrossReference.Match: "Match",
          kdb.NetlistCrossReference.MatchWithWarning: "MatchWithWarning",
          kdb.NetlistCrossReference.Mismatch: "Mismatch",
          kdb.NetlistCrossReference.NoMatch: "NoMatch",
          kdb.NetlistCrossReference.Skipped: "Skipped",
          kdb.NetlistCrossReference.None_: "None"}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


@dataclass(frozen=True)
class Dev:
    cls: str
    name: str
    params: tuple   # ((name, value), ...)

    def p(self, name: str) -> float:
        return dict(self.params)[name]


@dataclass(frozen=True)
class NetPair:
    status: str
    layout: str | None           # expanded layout net name (None: no layout partner)
    schematic: str | None        # expanded schematic net name (None: no schematic partner)
    terminals: tuple = ()        # ((device class, terminal), ...) of the layout net, sorted
    pins: tuple = ()             # pin names of the layout net


@dataclass
class Detail:
    circuits: list = field(default_factory=list)   # (layout, schematic, status)
    devices: list = field(default_factory=list)    # (status, Dev | None layout, Dev | None schematic)
    nets: list = field(default_factory=list)       # NetPair
    pins: list = field(default_factory=list)       # (status, layout, schematic)

    def unmatched_devices(self, side: int, classes=MOS) -> list:
        """Devices of ``classes`` on one side (0 layout, 1 schematic) whose pair is not Match."""
        return [d[1 + side] for d in self.devices
                if d[0] != "Match" and d[1 + side] is not None and d[1 + side].cls in classes]

    def floating(self, terminals: set) -> list[NetPair]:
        """Layout nets without a matching schematic net that join nothing but device terminals of the
        set ``terminals`` ((class, terminal) pairs) and carry no pin: a node cut off from the rest."""
        return [n for n in self.nets if n.layout is not None and n.status != "Match" and n.terminals
                and not n.pins and set(n.terminals) <= terminals]

    def net(self, schematic: str) -> list[NetPair]:
        """The pairs of the schematic net ``schematic`` (the deck reads the schematic in upper case and
        puts the instance path before the names of a placed cell's nets: ``1.N1`` for ``n1``)."""
        return [n for n in self.nets if n.schematic is not None
                and n.schematic.split(".")[-1].upper() == schematic.upper()]


def _dev(d) -> Dev | None:
    if d is None:
        return None
    dc = d.device_class()
    return Dev(dc.name.lower(), d.expanded_name(),
               tuple((p.name, d.parameter(p.id())) for p in dc.parameter_definitions()))


def detail(lvsdb: Path) -> Detail:
    """The cross-reference of a kit LVS run (its .lvsdb); raises when there is none to read."""
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    x = db.xref()
    if x is None:
        raise RuntimeError(f"{lvsdb}: no cross-reference")
    out = Detail()
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        out.circuits.append((a.name if a else None, b.name if b else None, STATUS[cp.status()]))
        for dp in x.each_device_pair(cp):
            out.devices.append((STATUS[dp.status()], _dev(dp.first()), _dev(dp.second())))
        for np_ in x.each_net_pair(cp):
            ln, sn = np_.first(), np_.second()
            terms, pins = (), ()
            if ln is not None:
                terms = tuple(sorted((t.device().device_class().name.lower(), t.terminal_def().name)
                                     for t in ln.each_terminal()))
                pins = tuple(sorted(p.pin().name() for p in ln.each_pin()))
            out.nets.append(NetPair(STATUS[np_.status()], ln.expanded_name() if ln else None,
                                    sn.expanded_name() if sn else None, terms, pins))
        for pp in x.each_pin_pair(cp):
            pa, pb = pp.first(), pp.second()
            out.pins.append((STATUS[pp.status()], pa.expanded_name() if pa else None,
                             pb.expanded_name() if pb else None))
    return out

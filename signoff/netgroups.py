"""Nets joined into groups by the elements that connect them (a union-find): the extraction gate's
DC path between the rails (signoff/extract.py) and the characterizer's DC form of an extracted netlist
(signoff/charlib/netlist.py) both ask which nets a set of resistors joins."""
from __future__ import annotations


class NetGroups:
    """Groups of nets; ``join(a, b)`` puts two nets in one group, ``find(n)`` names a net's group (the
    least name of the group in string order, so that the result does not depend on the join order)."""

    def __init__(self, nets=()):
        self._parent: dict[str, str] = {}
        for n in nets:
            self.find(n)

    def find(self, a: str) -> str:
        p = self._parent
        p.setdefault(a, a)
        while p[a] != a:
            p[a] = p[p[a]]
            a = p[a]
        return a

    def join(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self._parent[max(ra, rb)] = min(ra, rb)

    def members(self) -> dict[str, list[str]]:
        """group name -> its nets (each net once, in the order the nets were first seen)."""
        out: dict[str, list[str]] = {}
        for n in list(self._parent):
            out.setdefault(self.find(n), []).append(n)
        return out

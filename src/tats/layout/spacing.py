"""The space beside wide lines (M1.e, M1.f, Mn.e and Mn.f) on Metal1 to Metal5, checked on a written GDS.

The kit's KLayout deck, which the sign-off runs, holds these rules but reports no breach of them: it
checks each metal against its own wide part with a two-layer separation, which finds nothing even for two
0.6 um Metal1 lines 0.215 um apart over 5 um. So `tats layout` checks them here and refuses a layout that
breaks one.

A breach is two edges of one metal, after its shapes are merged, closer than the rule's space with a
parallel run longer than the rule's run, where the part of one edge that runs along the other lies on a
part of the metal wider than the rule's width. The part of the metal wider than w is what remains after
the merged metal is shrunk by w / 2 and grown back, as in the deck. The space is measured by projection,
as the deck measures it, and a notch within one polygon counts as a space.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .layers import layer
from .rules import deck


@dataclass(frozen=True)
class Rule:
    name: str
    metal: str
    width: float
    run: float
    space: float

    def describe(self) -> str:
        return (f"Min. space beside a line wider than {self.width:g} um, over a run of more than {self.run:g} um, "
                f"is {self.space:g} um")


def rules() -> tuple[Rule, ...]:
    """M1.e and M1.f on Metal1, Mn.e and Mn.f on Metal2 to Metal5, with the deck's values."""
    value = deck()
    found = []
    for suffix in ("e", "f"):
        found.append(Rule(f"M1.{suffix}", "Metal1", value[f"M1_{suffix}_w"], value[f"M1_{suffix}_cr"],
                          value[f"M1_{suffix}"]))
        for level in (2, 3, 4, 5):
            found.append(Rule(f"M{level}.{suffix}", f"Metal{level}", value[f"Mn_{suffix}_w"],
                              value[f"Mn_{suffix}_cr"], value[f"Mn_{suffix}"]))
    return tuple(found)


@dataclass
class Finding:
    rule: Rule
    places: list[db.DPoint] = field(default_factory=list)

    def __str__(self) -> str:
        shown = ", ".join(f"({point.x:g}, {point.y:g})" for point in self.places[:3])
        more = f" and {len(self.places) - 3} more" if len(self.places) > 3 else ""
        return f"{self.rule.name}: {len(self.places)} of '{self.rule.describe()}' at {shown}{more}"


class SpacingError(ValueError):
    """The GDS could not be read or holds no such cell."""


def run_along(part: db.Edge, other: db.Edge) -> float:
    """Length, in database units, over which part and other face one another, measured along part."""
    length = part.length()
    if length == 0:
        return 0.0
    dx, dy = (part.p2.x - part.p1.x) / length, (part.p2.y - part.p1.y) / length

    def along(point: db.Point) -> float:
        return (point.x - part.p1.x) * dx + (point.y - part.p1.y) * dy

    low, high = sorted((along(other.p1), along(other.p2)))
    return max(0.0, min(length, high) - max(0.0, low))


def breaches(metal: db.Region, rule: Rule, dbu: float) -> list[db.EdgePair]:
    """Edge pairs of the merged metal that break rule."""
    merged = metal.merged()
    half = round(rule.width / 2 / dbu)
    wide = merged.sized(-half).sized(half).edges()
    space, run = round(rule.space / dbu), round(rule.run / dbu)
    # every pair of facing edges closer than the space, with a run of more than the rule's
    close = merged.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in close.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = db.Edges([edge]) & wide
            if any(run_along(part, other) > run for part in parts.each()):
                found.append(pair)
                break
    return found


def check(path: Path, cell: str | None = None) -> list[Finding]:
    """Breaches of the wide-line space rules in cell (the only top cell when None) of the GDS at path,
    flattened, one Finding a rule that is broken, with the centre of each breach in the cell's um."""
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"{path} is not a readable GDS: {error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SpacingError(f"{path} has {len(tops)} top cells; name the one to check")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise SpacingError(f"{path} has no cell {cell!r}")
    return check_cell(top)


def check_cell(top: db.Cell) -> list[Finding]:
    """Breaches of the wide-line space rules in top, flattened, as check gives them."""
    layout = top.layout()
    findings = []
    for rule in rules():
        number, datatype = layer(rule.metal)
        found = layout.find_layer(number, datatype)
        if found is None:
            continue
        pairs = breaches(db.Region(top.begin_shapes_rec(found)), rule, layout.dbu)
        if pairs:
            places = sorted((pair.bbox().to_dtype(layout.dbu).center() for pair in pairs), key=lambda p: (p.y, p.x))
            findings.append(Finding(rule, places))
    return findings

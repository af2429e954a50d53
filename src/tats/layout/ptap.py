"""Substrate ties (ptap1) in rows and rings, for latch-up (LU.b) and the bulk of every device on GND."""

import klayout.db as db

from .pcells import Device, Terminal, ptap1
from .route import rectangle
from .rules import deck, snap

TIE_WIDTH = 0.78
# Separate ptap1 pieces are kept this far apart so that their pSD (0.03 um past Activ) keeps pSD.b.
TIE_GAP = 0.4


def tie_row(cell: db.Cell, start, length: float, along: str = "x", width: float = TIE_WIDTH) -> Device:
    """One ptap1 of length along x or y from start (its lower left corner), filled with contacts."""
    x, y = start
    if along == "x":
        return ptap1(cell, length, width, at=(snap(x), snap(y)))
    if along == "y":
        return ptap1(cell, width, length, at=(snap(x), snap(y)))
    raise ValueError(f"along is x or y, not {along!r}")


def tie_ring(cell: db.Cell, around: db.DBox, clearance: float = 1.0, width: float = TIE_WIDTH, *, net: str = "GND",
             current: float) -> Terminal:
    """Four ptap1 bars around a box, clearance from it, joined by a closed Metal1 frame over them that
    carries current on net."""
    inner = around.enlarged(clearance, clearance)
    outer = inner.enlarged(width, width)
    left, bottom, right, top = (snap(value) for value in (outer.left, outer.bottom, outer.right, outer.top))
    tie_row(cell, (left, bottom), right - left, "x", width)
    tie_row(cell, (left, top - width), right - left, "x", width)
    side = (top - width - TIE_GAP) - (bottom + width + TIE_GAP)
    tie_row(cell, (left, bottom + width + TIE_GAP), side, "y", width)
    tie_row(cell, (right - width, bottom + width + TIE_GAP), side, "y", width)

    margin = deck()["Cnt_c"] + deck()["M1_c"]
    frame = [
        db.DBox(left + margin, bottom + margin, right - margin, bottom + width - margin),
        db.DBox(left + margin, top - width + margin, right - margin, top - margin),
        db.DBox(left + margin, bottom + margin, left + width - margin, top - margin),
        db.DBox(right - width + margin, bottom + margin, right - margin, top - margin),
    ]
    for box in frame:
        rectangle(cell, "Metal1", box, net=net, current=current)
    return Terminal("Metal1", tuple(frame))


def tie_beside(cell: db.Cell, device: Device, side: str = "left", gap: float = 1.0, width: float = TIE_WIDTH) -> Device:
    """A ptap1 along one side of a device's bounding box, as long as that side."""
    box = device.bbox
    if side == "left":
        return tie_row(cell, (box.left - gap - width, box.bottom), box.height(), "y", width)
    if side == "right":
        return tie_row(cell, (box.right + gap, box.bottom), box.height(), "y", width)
    if side == "bottom":
        return tie_row(cell, (box.left, box.bottom - gap - width), box.width(), "x", width)
    if side == "top":
        return tie_row(cell, (box.left, box.top + gap), box.width(), "x", width)
    raise ValueError(f"side is left, right, bottom or top, not {side!r}")

"""The current map of a layout: the net and design current of every wire, bus, pad, strap, via array and
PCell terminal bar that tats.layout draws, kept per cell while the layout is drawn and written as JSON
beside the GDS, where the density check reads it."""

import json
import weakref
from contextlib import contextmanager
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import klayout.db as db

GENERATOR = "tats layout"
KINDS = ("wire", "bus", "pad", "strap", "via", "bar")


@dataclass(frozen=True)
class Entry:
    """One drawn shape. A wire has its centre line (path) and width, a via array the extent and number of
    its cuts, a bar the PCell device and terminal it belongs to; the rest have a box. along is the
    direction of the current in a box ("x" or "y")."""

    cell: str
    kind: str
    layer: str
    net: str
    current: float
    box: tuple[float, float, float, float] | None = None
    path: tuple[tuple[float, float], ...] | None = None
    width: float | None = None
    along: str | None = None
    count: int | None = None
    device: str | None = None
    terminal: str | None = None

    def as_json(self) -> dict:
        return {key: value for key, value in asdict(self).items() if value is not None}


class CurrentMap:
    def __init__(self) -> None:
        self.entries: list[Entry] = []
        self.cells: list[str] = []
        self.paused = 0

    def add(self, cell: db.Cell, **fields) -> None:
        if self.paused:
            return
        if fields["kind"] not in KINDS:
            raise ValueError(f"no kind {fields['kind']!r} in the current map")
        if not fields.get("net"):
            raise ValueError(f"a {fields['kind']} on {fields['layer']} in {cell.name} has no net")
        if fields["kind"] in ("bus", "pad", "strap", "bar") and fields.get("along") not in ("x", "y"):
            raise ValueError(f"a {fields['kind']} of {fields['net']} in {cell.name} has no direction")
        current = float(fields["current"])
        if not current >= 0.0:
            raise ValueError(f"a {fields['kind']} of {fields['net']} in {cell.name} has current {current}")
        if cell.name not in self.cells:
            self.cells.append(cell.name)
        self.entries.append(Entry(cell.name, **(fields | {"current": current})))

    def transform(self, cell: db.Cell, trans: db.DTrans) -> None:
        """Move the entries of cell as cell.transform(trans) moves its shapes."""
        moved = []
        for entry in self.entries:
            if entry.cell != cell.name:
                moved.append(entry)
                continue
            change = {}
            if entry.box is not None:
                box = trans * db.DBox(*entry.box)
                change["box"] = (box.left, box.bottom, box.right, box.top)
            if entry.path is not None:
                change["path"] = tuple((point.x, point.y) for point in (trans * db.DPoint(*xy) for xy in entry.path))
            if entry.along is not None and trans.angle % 180 == 90:
                change["along"] = "y" if entry.along == "x" else "x"
            moved.append(replace(entry, **change))
        self.entries = moved

    def write(self, path: Path, top: str) -> None:
        document = {"generator": GENERATOR, "top": top, "units": {"length": "um", "current": "A"},
                    "cells": self.cells, "entries": [entry.as_json() for entry in self.entries]}
        Path(path).write_text(json.dumps(document, indent=0) + "\n")


_maps: "weakref.WeakKeyDictionary[db.Layout, CurrentMap]" = weakref.WeakKeyDictionary()


def current_map(layout: db.Layout) -> CurrentMap:
    found = _maps.get(layout)
    if found is None:
        found = _maps[layout] = CurrentMap()
    return found


def record(cell: db.Cell, **fields) -> None:
    current_map(cell.layout()).add(cell, **fields)


def box_of(box: db.DBox) -> tuple[float, float, float, float]:
    return (box.left, box.bottom, box.right, box.top)


def axis(box: db.DBox) -> str:
    return "x" if box.width() >= box.height() else "y"


@contextmanager
def paused(layout: db.Layout):
    """Draw without recording, for trial placements that are deleted again."""
    found = current_map(layout)
    found.paused += 1
    try:
        yield
    finally:
        found.paused -= 1

"""Straps that carry a PCell bar's current on the metal above it, with vias spread along the whole bar."""

import math
from dataclasses import dataclass

import klayout.db as db

from .currents import record
from .layers import index
from .route import fit, rectangle
from .rules import ARRAY_LIMIT, cut_between, metal, metal_above, snap, snap_up, via_count, wire_width


@dataclass(frozen=True)
class Strap:
    layer: str
    box: db.DBox
    vias: int


def strap(cell: db.Cell, bar: db.DBox, lower: str, current: float, grow: str = "both", inset: float = 0.0,
          width: float | None = None, *, net: str) -> Strap:
    """Cover bar, a rectangle on lower, along its whole length with a strap of net on the metal above.

    The strap is as wide as the current needs and at least as wide as the bar. It grows about the bar's
    axis ("both"), or from one of its long edges toward higher ("high") or lower ("low") coordinates, that
    edge pulled inward by inset to keep clear of a neighbour. ceil(current / 0.4 mA) vias, in as many
    rows as fit across, are spread evenly along the bar.
    """
    upper = metal_above(lower)
    cut = cut_between(lower, upper)[0]
    horizontal = bar.width() >= bar.height()
    low, high = (bar.bottom, bar.top) if horizontal else (bar.left, bar.right)
    start, end = (bar.left, bar.right) if horizontal else (bar.bottom, bar.top)
    needed = max(width or 0.0, wire_width(upper, current), high - low, metal(upper).width)
    size = snap_up(needed)

    if grow == "both":
        middle = (low + high) / 2
        strap_low = snap(middle - size / 2)
        strap_high = snap(strap_low + size)
    elif grow == "high":
        strap_low = snap(low + inset)
        strap_high = snap(strap_low + size)
    elif grow == "low":
        strap_high = snap(high - inset)
        strap_low = snap(strap_high - size)
    else:
        raise ValueError(f"grow is both, high or low, not {grow!r}")

    band_low = max(low + cut.below_enclosure, strap_low + cut.above_enclosure)
    band_high = min(high - cut.below_enclosure, strap_high - cut.above_enclosure)
    endcap = max(cut.below_endcap, cut.above_endcap)
    run_start, run_end = start + endcap, end - endcap
    rows = fit(band_high - band_low, cut.size, cut.space)
    count = via_count(current)
    columns = math.ceil(count / max(rows, 1))
    if rows > ARRAY_LIMIT and columns > ARRAY_LIMIT:
        rows = max(ARRAY_LIMIT, fit(band_high - band_low, cut.size, cut.array_space))
        columns = math.ceil(count / rows)
    if rows == 0:
        raise ValueError(f"a {cut.name} does not fit across a {high - low:.3f} um bar under a strap from {strap_low} to {strap_high}")
    row_space = cut.array_space if rows > ARRAY_LIMIT and columns > ARRAY_LIMIT else cut.space
    pitch = (run_end - run_start) / columns
    if pitch < cut.size + cut.space - 1e-9:
        raise ValueError(f"{count} {cut.name} in {rows} rows need {columns} columns, more than a {end - start:.3f} um bar holds")

    span = rows * cut.size + (rows - 1) * row_space
    first_row = snap((band_low + band_high) / 2 - span / 2)
    shapes = cell.shapes(index(cell.layout(), cut.name))
    for column in range(columns):
        along = snap(run_start + (column + 0.5) * pitch - cut.size / 2)
        for row in range(rows):
            across = first_row + row * (cut.size + row_space)
            if horizontal:
                shapes.insert(db.DBox(along, across, along + cut.size, across + cut.size))
            else:
                shapes.insert(db.DBox(across, along, across + cut.size, along + cut.size))

    first = snap(run_start + 0.5 * pitch - cut.size / 2)
    last = snap(run_start + (columns - 0.5) * pitch - cut.size / 2) + cut.size
    top_row = first_row + (rows - 1) * (cut.size + row_space) + cut.size
    extent = (first, first_row, last, top_row) if horizontal else (first_row, first, top_row, last)
    record(cell, kind="via", layer=cut.name, net=net, current=current, box=extent, count=rows * columns)

    box = db.DBox(start, strap_low, end, strap_high) if horizontal else db.DBox(strap_low, start, strap_high, end)
    rectangle(cell, upper, box, net=net, current=current, kind="strap", along="x" if horizontal else "y")
    return Strap(upper, box, rows * columns)

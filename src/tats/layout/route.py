"""Wires, via stacks and port labels on Metal1 to TopMetal1, sized from the current that each carries."""

import math
from dataclasses import dataclass

import klayout.db as db

from .currents import axis, box_of, record
from .layers import LABEL_PURPOSE, index
from .rules import ARRAY_LIMIT, STACK, Cut, cut_between, metal, snap, snap_up, via_count, wire_width


def point(value) -> db.DPoint:
    return value if isinstance(value, db.DPoint) else db.DPoint(*value)


def manhattan(start, end, bend: str = "xy") -> list[db.DPoint]:
    """Points of an L from start to end, along x first ("xy") or along y first ("yx")."""
    start, end = point(start), point(end)
    if start.x == end.x or start.y == end.y:
        return [start, end]
    if bend == "xy":
        return [start, db.DPoint(end.x, start.y), end]
    if bend == "yx":
        return [start, db.DPoint(start.x, end.y), end]
    raise ValueError(f"bend is xy or yx, not {bend!r}")


def wire(cell: db.Cell, layer: str, points, width: float | None = None, *, net: str, current: float) -> db.DPolygon:
    """A Manhattan wire of net through points, its ends carried half a width past the last points so that joins
    are square, at least as wide as current needs."""
    rule = metal(layer)
    width = max(width or 0.0, wire_width(layer, current))
    if width < rule.width - 1e-9:
        raise ValueError(f"{layer} wire of {width} um is under the {rule.width} um minimum")
    width = snap_up(width)
    path = [point(value) for value in points]
    for first, second in zip(path, path[1:]):
        if abs(first.x - second.x) > 1e-9 and abs(first.y - second.y) > 1e-9:
            raise ValueError(f"wire segment {first} to {second} is not Manhattan")
    polygon = db.DPath(path, width, width / 2, width / 2).polygon()
    cell.shapes(index(cell.layout(), layer)).insert(polygon)
    record(cell, kind="wire", layer=layer, net=net, current=current, path=tuple((p.x, p.y) for p in path), width=width)
    return polygon


def route(cell: db.Cell, layer: str, start, end, *, net: str, current: float, width: float | None = None,
          bend: str = "xy") -> db.DPolygon:
    return wire(cell, layer, manhattan(start, end, bend), width, net=net, current=current)


def rectangle(cell: db.Cell, layer: str, box: db.DBox, *, net: str, current: float, kind: str = "bus",
              along: str | None = None) -> db.DBox:
    """A bus, pad or strap of net carrying current along x or y (its long side unless along says)."""
    cell.shapes(index(cell.layout(), layer)).insert(box)
    record(cell, kind=kind, layer=layer, net=net, current=current, box=box_of(box), along=along or axis(box))
    return box


def fit(length: float, size: float, space: float) -> int:
    return max(0, math.floor(round((length + space) / (size + space), 6)))


def grid(area: db.DBox, cut: Cut) -> tuple[int, int, float, float]:
    """Columns, rows and their spaces of the largest array of cut that area holds, wider spaced past 3 x 3 (Vn.b1)."""
    columns, rows = fit(area.width(), cut.size, cut.space), fit(area.height(), cut.size, cut.space)
    if columns <= ARRAY_LIMIT or rows <= ARRAY_LIMIT:
        return columns, rows, cut.space, cut.space
    # V1.b1 asks for the wide space in one direction only: take the direction that keeps more vias.
    wide_rows = fit(area.height(), cut.size, cut.array_space)
    wide_columns = fit(area.width(), cut.size, cut.array_space)
    options = [(columns, wide_rows, cut.space, cut.array_space), (wide_columns, rows, cut.array_space, cut.space),
               (columns, ARRAY_LIMIT, cut.space, cut.space), (ARRAY_LIMIT, rows, cut.space, cut.space)]
    return max(options, key=lambda option: option[0] * option[1])


def via_array(cell: db.Cell, cut: Cut, area: db.DBox, count: int | None = None, *, net: str, current: float) -> int:
    """Fill area (where cut squares may lie) with an array centred in it; at least count, or the call fails."""
    columns, rows, space_x, space_y = grid(area, cut)
    if count is not None and count > 0 and rows * columns > count:
        columns, rows = trim(columns, rows, count)
    if rows * columns == 0 or (count is not None and rows * columns < count):
        raise ValueError(f"{cut.name} array in {area.width():.3f} x {area.height():.3f} um holds {rows * columns} of {count} vias")
    span_x = columns * cut.size + (columns - 1) * space_x
    span_y = rows * cut.size + (rows - 1) * space_y
    left = snap(area.center().x - span_x / 2)
    bottom = snap(area.center().y - span_y / 2)
    shapes = cell.shapes(index(cell.layout(), cut.name))
    for column in range(columns):
        for row in range(rows):
            x = left + column * (cut.size + space_x)
            y = bottom + row * (cut.size + space_y)
            shapes.insert(db.DBox(x, y, x + cut.size, y + cut.size))
    extent = (left, bottom, snap(left + span_x), snap(bottom + span_y))
    record(cell, kind="via", layer=cut.name, net=net, current=current, box=extent, count=rows * columns)
    return rows * columns


def trim(columns: int, rows: int, count: int) -> tuple[int, int]:
    """The smallest array within columns x rows that holds count vias, keeping its shape."""
    if columns >= rows:
        rows = min(rows, max(1, math.ceil(count / columns)))
        columns = min(columns, math.ceil(count / rows))
    else:
        columns = min(columns, max(1, math.ceil(count / rows)))
        rows = min(rows, math.ceil(count / columns))
    return columns, rows


@dataclass(frozen=True)
class ViaStack:
    pads: dict[str, db.DBox]
    vias: dict[str, int]

    def pad(self, layer: str) -> db.DBox:
        return self.pads[layer]


def stack_side(cuts: list[Cut], count: int) -> float:
    """Side of the square pad whose via arrays hold count on every cut of the stack."""
    side = 0.0
    for cut in cuts:
        across = math.ceil(math.sqrt(count))
        space = cut.array_space if across > ARRAY_LIMIT else cut.space
        span = across * cut.size + (across - 1) * space
        side = max(side, span + 2 * max(cut.below_endcap, cut.above_endcap))
    return snap_up(side)


def grown(box: db.DBox, layer: str) -> db.DBox:
    """box grown about its centre to the metal's minimum width and area; a box that meets both keeps its
    edges, on the grid."""
    rule = metal(layer)
    width, height = max(box.width(), rule.width), max(box.height(), rule.width)
    if width * height < rule.area:
        if width >= height:
            width = snap_up(rule.area / height)
        else:
            height = snap_up(rule.area / width)
    if width == box.width() and height == box.height():
        return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    centre = box.center()
    half_width, half_height = snap_up(width) / 2, snap_up(height) / 2
    return db.DBox(snap(centre.x - half_width), snap(centre.y - half_height), snap(centre.x + half_width), snap(centre.y + half_height))


def via_stack(cell: db.Cell, lower: str, upper: str, centre=None, box: db.DBox | None = None, *, net: str,
              current: float, count: int | None = None) -> ViaStack:
    """Pads on every metal from lower to upper and via arrays between them, each with at least
    ceil(current / 0.4 mA) vias (or count). Give box to fill a given area, or centre to take the least pad."""
    cuts = cut_between(lower, upper)
    needed = max(count or 0, via_count(current))
    if box is None:
        if centre is None:
            raise ValueError("via_stack needs a centre or a box")
        side = stack_side(cuts, needed)
        centre = point(centre)
        box = db.DBox(centre.x - side / 2, centre.y - side / 2, centre.x + side / 2, centre.y + side / 2)
    low, high = sorted((STACK.index(lower), STACK.index(upper)))
    pads = {layer: grown(box, layer) for layer in STACK[low:high + 1]}
    for layer, pad in pads.items():
        rectangle(cell, layer, pad, net=net, current=current, kind="pad")
    vias = {}
    for cut in cuts:
        margin_below, margin_above = cut.below_endcap, cut.above_endcap
        area = (pads[cut.below].enlarged(-margin_below, -margin_below) & pads[cut.above].enlarged(-margin_above, -margin_above))
        vias[cut.name] = via_array(cell, cut, area, needed if current or count else None, net=net, current=current)
    return ViaStack(pads, vias)


def pad_stack(cell: db.Cell, pads: dict[str, db.DBox], *, net: str, current: float,
              counts: dict[str, int] | None = None) -> ViaStack:
    """A via stack with a pad of its own on each metal of pads, which must follow one another in the stack,
    and on each cut between them an array of at least counts[cut] and ceil(current / 0.4 mA) cuts where
    the two pads overlap."""
    layers = sorted(pads, key=STACK.index)
    low = STACK.index(layers[0])
    if layers != list(STACK[low:low + len(layers)]) or len(layers) < 2:
        raise ValueError(f"pad_stack needs pads on two or more metals in a row, not {', '.join(layers)}")
    drawn = {layer: grown(pads[layer], layer) for layer in layers}
    for layer, pad in drawn.items():
        rectangle(cell, layer, pad, net=net, current=current, kind="pad")
    vias = {}
    for lower, upper in zip(layers, layers[1:]):
        (cut,) = cut_between(lower, upper)
        area = drawn[lower].enlarged(-cut.below_endcap, -cut.below_endcap) & drawn[upper].enlarged(-cut.above_endcap,
                                                                                                    -cut.above_endcap)
        needed = max((counts or {}).get(cut.name, 0), via_count(current))
        vias[cut.name] = via_array(cell, cut, area, needed, net=net, current=current)
    return ViaStack(drawn, vias)


def label(cell: db.Cell, layer: str, at, text: str, size: float = 0.5) -> db.DText:
    """A port label: a text on the metal's text purpose (8/25 for Metal1), which Magic and the kit's LVS deck read."""
    metal(layer)
    where = point(at)
    shape = db.DText(text, db.DTrans(db.DVector(snap(where.x), snap(where.y))))
    shape.size = size
    cell.shapes(index(cell.layout(), f"{layer}.{LABEL_PURPOSE}")).insert(shape)
    return shape


"""Current-density and IR-drop check of a laid-out cell, from its GDS and the current map written beside it.

Every mapped wire, bus, pad, strap and via array is found in the GDS and held to the process
specification's limits for 11 years at 105 °C, every PCell terminal bar to its own width or to its strap
and via columns, and every metal and cut shape of our own cells must belong to the map. The ground
return of the tail mirror and each mirror resistor's own connection are then solved from the drawn metal,
and the drop on the shared return and the connections' departure from the sizing's plan are each turned
into a gain error.
"""

from __future__ import annotations

import hashlib
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from tats import kit

from .currents import GENERATOR, KINDS, Entry
from .layers import layer
from .rules import CUT_ORDER, STACK, VIA_CURRENT, cut_between, metal, via_count

# Cuts and metals meet within this, in um.
TOLERANCE = 0.0005
# cell size of the grid on which a shared ground sheet is solved, in um
GRID = 0.5
# cell sizes for the metal of one resistor's own connection, the largest that puts three cells across it
OWN_GRIDS = (0.5, 0.25, 0.1, 0.05)
SOLVER_STEPS = 200_000
SOLVER_TOLERANCE = 1e-10
# a network of at most this many free nodes is solved directly
DENSE_LIMIT = 1500
# solved networks by the digest of their nodes, links and currents
SOLVED: dict[str, np.ndarray] = {}
TAIL = "tail"
REFERENCE = "ref"
GROUND = "GND"
TEMPERATURE = 27.0
SUMMARY = ("wire", "bus", "strap", "via", "bar", "bar vias")


class CheckError(ValueError):
    """The check cannot run: a missing or garbled map, or a map that names what the GDS does not hold."""


@dataclass(frozen=True)
class Finding:
    kind: str
    cell: str
    layer: str
    net: str
    current: float
    limit: float
    where: str

    @property
    def ratio(self) -> float:
        return self.current / self.limit if self.limit > 0 else math.inf

    def __str__(self) -> str:
        if self.kind == "unrecorded":
            return f"{self.where}, on {self.layer} in {self.cell}"
        return (f"{self.kind} {self.where} on {self.layer} in {self.cell}, net {self.net}: "
                f"{1e3 * self.current:.3f} mA against a limit of {1e3 * self.limit:.3f} mA")


@dataclass(frozen=True)
class Plan:
    """Resistance (ohm) of the own connection of each tail and each reference resistor that the sizing
    takes into the mirror's gain."""

    tail: float
    reference: float


@dataclass(frozen=True)
class Drop:
    """Ground potential of one resistor's ground terminal over the bond pad, split into the part on its
    own connection (the vias and pads that carry only its current) and the part on the shared return,
    and the drop on its emitter side, from its npn13G2's emitter plate to its upper head."""

    device: str
    current: float
    own: float
    shared: float
    emitter: float = 0.0

    @property
    def connection(self) -> float:
        """Resistance of the whole own connection, both sides."""
        return (self.own + self.emitter) / self.current


@dataclass
class IrDrop:
    tails: list[Drop]
    references: list[Drop]
    degeneration: float
    thermal_voltage: float
    budget: float
    sheets: dict[str, float]
    plan: Plan

    @property
    def shared_drop(self) -> float:
        """Mean shared drop of the tail grounds over the mean of the reference grounds."""
        return float(np.mean([d.shared for d in self.tails]) - np.mean([d.shared for d in self.references]))

    @property
    def tail_connection(self) -> float:
        return float(np.mean([d.connection for d in self.tails]))

    @property
    def reference_connection(self) -> float:
        return float(np.mean([d.connection for d in self.references]))

    @property
    def connection_drop(self) -> float:
        """Mean drop of the tails' own connections past the plan over that of the references'."""
        def unplanned(drops: list[Drop], planned: float) -> float:
            return float(np.mean([d.own + d.emitter - d.current * planned for d in drops]))

        return unplanned(self.tails, self.plan.tail) - unplanned(self.references, self.plan.reference)

    @property
    def worst_tail(self) -> Drop:
        return max(self.tails, key=lambda d: d.shared)

    @property
    def gain_error(self) -> float:
        """Relative change of the tail current, negative when the tail's ground sits above the reference's."""
        return -self.shared_drop / (self.degeneration + self.thermal_voltage)

    @property
    def connection_gain_error(self) -> float:
        """Relative change of the tail current from the own connections as drawn against the plan."""
        return -self.connection_drop / (self.degeneration + self.thermal_voltage)

    @property
    def shared_passed(self) -> bool:
        return abs(self.gain_error) <= self.budget

    @property
    def connection_passed(self) -> bool:
        return abs(self.connection_gain_error) <= self.budget

    @property
    def passed(self) -> bool:
        return self.shared_passed and self.connection_passed


@dataclass
class Report:
    failures: list[Finding] = field(default_factory=list)
    worst: dict[str, Finding] = field(default_factory=dict)
    ir: IrDrop | None = None
    ir_error: str = ""
    checked: int = 0
    pads: int = 0
    seconds: float = 0.0

    @property
    def passed(self) -> bool:
        return not self.failures and self.ir is not None and self.ir.passed

    def unrecorded(self, finding: Finding) -> None:
        self.failures.append(finding)

    def judge(self, finding: Finding) -> None:
        self.checked += 1
        kept = self.worst.get(finding.kind)
        if kept is None or finding.ratio > kept.ratio:
            self.worst[finding.kind] = finding
        if finding.current > finding.limit * (1 + 1e-9):
            self.failures.append(finding)

    def summary(self) -> list[str]:
        lines = [f"current density: {self.checked} wires, buses, straps, via arrays and bar sections, "
                 f"{len(self.failures)} failing; {self.pads} via pads, held by their cut arrays"]
        for kind in SUMMARY:
            if kind in self.worst:
                found = self.worst[kind]
                lines.append(f"  worst {kind}: {found.ratio:.2f} of its limit ({found})")
        if self.ir_error:
            lines.append(f"ground return: not solved, {self.ir_error}")
        if self.ir is not None:
            ir = self.ir
            worst = ir.worst_tail
            lines.append(f"ground return: tail grounds over the reference's {1e3 * ir.shared_drop:+.3f} mV on average "
                         f"(highest {worst.device}, {1e3 * worst.shared:.3f} mV over the bond pad), gain error "
                         f"{100 * ir.gain_error:+.3f} % against a budget of {100 * ir.budget:.2f} %")
            lines.append(f"own connections: tail {ir.tail_connection:.3f} ohm against {ir.plan.tail:.3f} ohm planned, "
                         f"reference {ir.reference_connection:.3f} ohm against {ir.plan.reference:.3f} ohm; "
                         f"{1e3 * ir.connection_drop:+.4f} mV past the plan, gain error "
                         f"{100 * ir.connection_gain_error:+.3f} % against a budget of {100 * ir.budget:.2f} %")
        lines.append(f"check took {self.seconds:.1f} s")
        return lines


# map

@dataclass(frozen=True)
class CurrentMapFile:
    top: str
    cells: tuple[str, ...]
    entries: tuple[Entry, ...]


def read_map(path: Path) -> CurrentMapFile:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no current map at {path}")
    try:
        document = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"the current map {path} is garbled: {error}") from None
    if not isinstance(document, dict) or next(iter(document), None) != "generator":
        raise CheckError(f"the current map {path} does not open with its generator")
    if document["generator"] != GENERATOR:
        raise CheckError(f"the current map {path} was written by {document['generator']!r}, not {GENERATOR!r}")
    entries = document.get("entries")
    if not isinstance(entries, list) or not entries:
        raise CheckError(f"the current map {path} holds no entries")
    cells = document.get("cells")
    top = document.get("top")
    if not isinstance(top, str) or not isinstance(cells, list) or not all(isinstance(name, str) for name in cells):
        raise CheckError(f"the current map {path} names no top cell or no cells")
    return CurrentMapFile(top, tuple(cells), tuple(parse_entry(item, index, path) for index, item in enumerate(entries)))


def parse_entry(item, index: int, path: Path) -> Entry:
    def bad(reason: str) -> CheckError:
        return CheckError(f"entry {index} of the current map {path} is garbled: {reason}")

    if not isinstance(item, dict):
        raise bad("not an object")
    try:
        cell, kind, name, net, current = item["cell"], item["kind"], item["layer"], item["net"], item["current"]
    except KeyError as error:
        raise bad(f"no {error.args[0]}") from None
    if kind not in KINDS:
        raise bad(f"kind {kind!r}")
    if not isinstance(net, str) or not net or not isinstance(cell, str):
        raise bad("no net or cell")
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) or current < 0:
        raise bad(f"current {current!r}")
    if name not in STACK and name not in CUT_ORDER:
        raise bad(f"layer {name!r}")
    if (kind == "via") != (name in CUT_ORDER):
        raise bad(f"a {kind} on {name}")

    def numbers(value, count: int | None) -> tuple:
        if not isinstance(value, list) or (count is not None and len(value) != count):
            raise bad(f"geometry {value!r}")
        if not all(isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
                   for number in value):
            raise bad(f"geometry {value!r}")
        return tuple(float(number) for number in value)

    fields = {}
    if kind == "wire":
        path_points = item.get("path")
        if not isinstance(path_points, list) or len(path_points) < 2:
            raise bad("a wire without a path")
        fields["path"] = tuple(numbers(point, 2) for point in path_points)
        width = item.get("width")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0:
            raise bad(f"width {width!r}")
        fields["width"] = float(width)
    else:
        box = numbers(item.get("box"), 4)
        if box[2] <= box[0] or box[3] <= box[1]:
            raise bad(f"an empty box {box}")
        fields["box"] = box
    if kind in ("bus", "pad", "strap", "bar"):
        if item.get("along") not in ("x", "y"):
            raise bad(f"along {item.get('along')!r}")
        fields["along"] = item["along"]
    if kind == "via":
        count = item.get("count")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise bad(f"count {count!r}")
        fields["count"] = count
    if kind == "bar":
        if not isinstance(item.get("device"), str) or not isinstance(item.get("terminal"), str):
            raise bad("a bar without its device")
        fields["device"], fields["terminal"] = item["device"], item["terminal"]
    return Entry(cell, kind, name, net, float(current), **fields)


# kit figures

def sheet_resistances() -> dict[str, float]:
    """Sheet resistance (ohm/sq) of each metal and resistance (ohm) of one cut, at the kit's typical corner."""
    return kit.METAL_SHEET["typ"] | kit.CUT_RESISTANCE["typ"]


def rating(name: str) -> float:
    """Current limit of a metal per um of width, or of one cut."""
    return VIA_CURRENT if name in CUT_ORDER else metal(name).current_per_um


def thermal_voltage(temp: float) -> float:
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


# GDS

class Gds:
    """The GDS as read, with the shapes of our own cells by cell and layer, in dbu."""

    def __init__(self, path: Path, current_map: CurrentMapFile):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"the GDS {path} cannot be read: {error}") from None
        self.dbu = self.layout.dbu
        top = self.layout.cell(current_map.top)
        if top is None:
            raise CheckError(f"the GDS {path} holds no cell {current_map.top}")
        self.top = top
        self.ours = set(current_map.cells) | {current_map.top}
        for name in self.ours:
            if self.layout.cell(name) is None:
                raise CheckError(f"the current map names a cell {name} that the GDS does not hold")
        self.placements = self.walk()
        for name in self.placements:
            if name not in self.ours:
                raise CheckError(f"the GDS holds a cell {name} of its own that the current map does not name")
        self.cache: dict[tuple[str, str], list[db.Polygon]] = {}

    def walk(self) -> dict[str, list[db.ICplxTrans]]:
        """Every cell of our own under the top, with each of its placements in top coordinates."""
        found: dict[str, list[db.ICplxTrans]] = {}

        def visit(cell: db.Cell, trans: db.ICplxTrans) -> None:
            found.setdefault(cell.name, []).append(trans)
            for instance in cell.each_inst():
                child = instance.cell
                if child.is_proxy():
                    continue
                for array in instance.cell_inst.each_cplx_trans():
                    visit(child, trans * array)

        visit(self.top, db.ICplxTrans())
        return found

    def index(self, name: str) -> int | None:
        return self.layout.find_layer(*layer(name))

    def shapes(self, cell: str, name: str) -> list[db.Polygon]:
        """Shapes drawn in cell itself on a layer, not those of its PCells."""
        if (cell, name) not in self.cache:
            found = self.index(name)
            self.cache[cell, name] = [] if found is None else [
                shape.polygon for shape in self.layout.cell(cell).shapes(found).each()
                if shape.is_box() or shape.is_polygon() or shape.is_path()]
        return self.cache[cell, name]

    def region(self, cell: str, name: str) -> db.Region:
        if (cell, "region " + name) not in self.cache:
            region = db.Region()
            region.merged_semantics = False
            for polygon in self.shapes(cell, name):
                region.insert(polygon)
            self.cache[cell, "region " + name] = region
        return self.cache[cell, "region " + name]

    def pcell_boxes(self, cell: str, name: str) -> set[tuple[int, int, int, int]]:
        if (cell, "pcell " + name) in self.cache:
            return self.cache[cell, "pcell " + name]
        found = self.index(name)
        boxes = set()
        if found is not None:
            for instance in self.layout.cell(cell).each_inst():
                if not instance.cell.is_proxy():
                    continue
                region = db.Region(instance.cell.begin_shapes_rec(found))
                region.merged_semantics = False
                for array in instance.cell_inst.each_cplx_trans():
                    for polygon in region.transformed(array).each():
                        box = polygon.bbox()
                        boxes.add((box.left, box.bottom, box.right, box.top))
        self.cache[cell, "pcell " + name] = boxes
        return boxes

    def to_dbu(self, box: tuple[float, float, float, float]) -> db.Box:
        return db.DBox(*box).to_itype(self.dbu)

    def point(self, xy: tuple[float, float]) -> db.Point:
        return db.Point(round(xy[0] / self.dbu), round(xy[1] / self.dbu))


def key(polygon: db.Polygon) -> tuple:
    return tuple(sorted((point.x, point.y) for point in polygon.each_point_hull())), polygon.holes()


def expected_polygon(entry: Entry, dbu: float) -> db.Polygon:
    if entry.kind == "wire":
        path = db.DPath([db.DPoint(*xy) for xy in entry.path], entry.width, entry.width / 2, entry.width / 2)
        return path.polygon().to_itype(dbu)
    return db.Polygon(db.DBox(*entry.box).to_itype(dbu))


def across(region: db.Region, at: db.Point, horizontal: bool) -> int:
    """Width in dbu of region across a current along x (horizontal) or y, through the point at."""
    reach = 10 ** 9
    line = db.Box(at.x - 1, -reach, at.x + 1, reach) if horizontal else db.Box(-reach, at.y - 1, reach, at.y + 1)
    for polygon in (region & db.Region(line)).merged().each():
        box = polygon.bbox()
        if box.contains(at):
            return box.height() if horizontal else box.width()
    return 0


def describe(box: db.DBox) -> str:
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


# density

def check_density(gds: Gds, current_map: CurrentMapFile, report: Report) -> None:
    entries_by_cell: dict[str, list[Entry]] = {}
    for entry in current_map.entries:
        entries_by_cell.setdefault(entry.cell, []).append(entry)
    for cell in sorted(gds.ours):
        entries = entries_by_cell.get(cell, [])
        for name in STACK:
            check_metal(gds, cell, name, [e for e in entries if e.layer == name and e.kind != "bar"], report)
        for name in CUT_ORDER:
            check_cuts(gds, cell, name, [e for e in entries if e.layer == name], report)
        for entry in entries:
            if entry.kind == "bar":
                check_bar(gds, entry, report)


def check_metal(gds: Gds, cell: str, name: str, entries: list[Entry], report: Report) -> None:
    drawn: dict[tuple, list[db.Polygon]] = {}
    for polygon in gds.shapes(cell, name):
        drawn.setdefault(key(polygon), []).append(polygon)
    rate = rating(name)
    for entry in entries:
        expected = expected_polygon(entry, gds.dbu)
        found = drawn.get(key(expected))
        if not found:
            raise CheckError(f"the current map names a {entry.kind} of {entry.net} on {name} in {cell} at "
                             f"{describe(expected.bbox().to_dtype(gds.dbu))} that the GDS does not hold")
        polygon = found.pop()
        if entry.kind == "wire":
            region = db.Region(polygon)
            points = [gds.point(xy) for xy in entry.path]
            for first, second in zip(points, points[1:]):
                middle = db.Point((first.x + second.x) // 2, (first.y + second.y) // 2)
                width = across(region, middle, first.y == second.y) * gds.dbu
                where = (f"from ({first.x * gds.dbu:.3f}, {first.y * gds.dbu:.3f}) to ({second.x * gds.dbu:.3f}, "
                         f"{second.y * gds.dbu:.3f}), {width:.3f} um wide")
                report.judge(Finding("wire", cell, name, entry.net, entry.current, width * rate, where))
        else:
            if entry.kind == "pad":
                # A pad passes its current up or down through its cut arrays, which the via check holds.
                report.pads += 1
                continue
            box = polygon.bbox().to_dtype(gds.dbu)
            width = box.height() if entry.along == "x" else box.width()
            where = f"{describe(box)}, {width:.3f} um across a current along {entry.along}"
            report.judge(Finding(entry.kind, cell, name, entry.net, entry.current, width * rate, where))
    for polygon in (polygon for polygons in drawn.values() for polygon in polygons):
        report.unrecorded(Finding("unrecorded", cell, name, "none", 0.0, 0.0,
                                  f"shape {describe(polygon.bbox().to_dtype(gds.dbu))} that no entry of the current map "
                                  f"names"))


def check_cuts(gds: Gds, cell: str, name: str, entries: list[Entry], report: Report) -> None:
    cuts = gds.shapes(cell, name)
    centres = np.array([(polygon.bbox().center().x, polygon.bbox().center().y) for polygon in cuts],
                       dtype=np.int64).reshape(-1, 2)
    claimed = np.zeros(len(cuts), dtype=bool)
    slack = round(TOLERANCE / gds.dbu) + 1
    for entry in entries:
        area = gds.to_dbu(entry.box).enlarged(slack, slack)
        inside = ((centres[:, 0] >= area.left) & (centres[:, 0] <= area.right)
                  & (centres[:, 1] >= area.bottom) & (centres[:, 1] <= area.top))
        claimed |= inside
        found = int(inside.sum())
        box = db.DBox(*entry.box)
        if found < entry.count:
            raise CheckError(f"the current map names {entry.count} {name} of {entry.net} in {cell} at {describe(box)} "
                             f"where the GDS holds {found}")
        report.judge(Finding("via", cell, name, entry.net, entry.current, found * VIA_CURRENT,
                             f"array {describe(box)} of {found} cuts, {via_count(entry.current)} needed"))
    for index in np.nonzero(~claimed)[0]:
        report.unrecorded(Finding("unrecorded", cell, name, "none", 0.0, 0.0,
                                  f"cut {describe(cuts[index].bbox().to_dtype(gds.dbu))} that no via array of the "
                                  f"current map holds"))


def check_bar(gds: Gds, entry: Entry, report: Report) -> None:
    """A bar takes its current evenly along its length. It carries it alone, or hands it across its length to
    our own metal that covers it, or carries it in sections to the cuts of its strap and to the metal of
    our own that overlaps it. A section between two such taps carries at most half of what enters it, one
    at an end of the bar all of it, and each must be within the bar's rating."""
    dbu = gds.dbu
    bar = gds.to_dbu(entry.box)
    if (bar.left, bar.bottom, bar.right, bar.top) not in gds.pcell_boxes(entry.cell, entry.layer):
        raise CheckError(f"the current map names bar {entry.terminal} of {entry.device} on {entry.layer} in "
                         f"{entry.cell} at {describe(db.DBox(*entry.box))} that no PCell of the GDS draws")
    horizontal = entry.along == "x"
    start, end = (bar.left, bar.right) if horizontal else (bar.bottom, bar.top)
    width = bar.height() if horizontal else bar.width()
    length = end - start
    rate = rating(entry.layer)
    name = f"{entry.terminal} of {entry.device} {describe(db.DBox(*entry.box))}"

    alone = width * dbu * rate
    if entry.current <= alone:
        report.judge(Finding("bar", entry.cell, entry.layer, entry.net, entry.current, alone, name))
        return

    # our own metal on the bar's layer that overlaps it, as spans along the bar
    touching = [polygon.bbox() for polygon in gds.region(entry.cell, entry.layer).interacting(db.Region(bar)).each()]
    spans = [((box.left, box.right) if horizontal else (box.bottom, box.top)) for box in touching]
    covering = [box for box, (low, high) in zip(touching, spans) if low <= start and high >= end]
    if covering:
        reach = max((box.width() if horizontal else box.height()) for box in covering)
        report.judge(Finding("bar", entry.cell, entry.layer, entry.net, entry.current, max(reach, length) * dbu * rate,
                             f"{name}, handed across its length to the metal over it"))
        return

    # strap cuts on the bar or on the metal that overlaps it
    level = STACK.index(entry.layer)
    taps = [(max(low, start), min(high, end)) for low, high in spans if high >= start and low <= end]
    if level + 1 < len(STACK):
        upper = STACK[level + 1]
        cut = cut_between(entry.layer, upper)[0].name
        widened = db.Region(bar)
        for box in touching:
            widened.insert(box)
        found = gds.region(entry.cell, cut).interacting(widened).interacting(gds.region(entry.cell, upper))
        count = found.count()
        for polygon in found.each():
            centre = polygon.bbox().center()
            along = min(max(centre.x if horizontal else centre.y, start), end)
            taps.append((along, along))
        if count:
            report.judge(Finding("bar vias", entry.cell, cut, entry.net, entry.current, count * VIA_CURRENT,
                                 f"{name}: {count} cuts to its strap, {via_count(entry.current)} needed"))
    if not taps:
        report.judge(Finding("bar", entry.cell, entry.layer, entry.net, entry.current, alone,
                             f"{name}, with no strap and no metal of our own on it"))
        return

    # sections between the taps
    taps.sort()
    merged = [list(taps[0])]
    for low, high in taps[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    gaps = [(start, merged[0][0], 1.0)]
    gaps += [(first[1], second[0], 0.5) for first, second in zip(merged, merged[1:])]
    gaps.append((merged[-1][1], end, 1.0))
    for low, high, part in gaps:
        if high <= low:
            continue
        share = entry.current * part * (high - low) / length
        report.judge(Finding("bar", entry.cell, entry.layer, entry.net, share, alone,
                             f"{name}, section {low * dbu:.3f} to {high * dbu:.3f} along {entry.along}"))


# IR drop

class Network:
    """Nodes of a resistive network (grid cells of metal sheets, or one node for a piece of metal),
    conductances between them, and the nodes held at 0 V."""

    def __init__(self) -> None:
        self.count = 0
        self.first: list[int] = []
        self.second: list[int] = []
        self.conductance: list[float] = []
        self.fixed: list[int] = []

    def nodes(self, count: int) -> int:
        start = self.count
        self.count += count
        return start

    def link(self, first, second, conductance) -> None:
        first, second = np.atleast_1d(first), np.atleast_1d(second)
        self.first.extend(first.tolist())
        self.second.extend(second.tolist())
        self.conductance.extend(np.broadcast_to(conductance, first.shape).tolist())

    def solve(self, injected: np.ndarray) -> np.ndarray:
        """Potentials for the currents injected at each node: directly for a small network, else by conjugate
        gradients with a diagonal preconditioner. A node with no path to a fixed node fails the solve."""
        count = self.count
        first, second = np.array(self.first, dtype=np.int64), np.array(self.second, dtype=np.int64)
        conductance = np.array(self.conductance)
        free = np.ones(count, dtype=bool)
        free[self.fixed] = False
        diagonal = np.bincount(first, conductance, count) + np.bincount(second, conductance, count)
        if np.any(diagonal[free] <= 0):
            raise CheckError("a node of the network is joined to nothing")
        # The mirror's resistors repeat one drawing, so their networks repeat too, whatever the order of the links.
        low, high = np.minimum(first, second), np.maximum(first, second)
        order = np.lexsort((conductance, high, low))
        digest = hashlib.sha1(b"".join(np.ascontiguousarray(part).tobytes() for part in
                                       (low[order], high[order], conductance[order], free, injected))).hexdigest()
        if digest not in SOLVED:
            if int(free.sum()) <= DENSE_LIMIT:
                SOLVED[digest] = self.solve_directly(injected, first, second, conductance, free)
            else:
                SOLVED[digest] = self.solve_iteratively(injected, first, second, conductance, free, diagonal)
        return SOLVED[digest].copy()

    def solve_iteratively(self, injected: np.ndarray, first: np.ndarray, second: np.ndarray, conductance: np.ndarray,
                          free: np.ndarray, diagonal: np.ndarray) -> np.ndarray:
        count = self.count
        diagonal[~free] = 1.0

        def apply(values: np.ndarray) -> np.ndarray:
            flow = conductance * (values[first] - values[second])
            out = np.bincount(first, flow, count) - np.bincount(second, flow, count)
            out[~free] = 0.0
            return out

        right = np.where(free, injected, 0.0)
        norm = math.sqrt(float(np.sum(right * right)))
        potentials = np.zeros(count)
        if norm == 0:
            return potentials
        residual = right.copy()
        step = residual / diagonal
        direction = step.copy()
        product = float(np.sum(residual * step))
        for _ in range(SOLVER_STEPS):
            applied = apply(direction)
            curvature = float(np.sum(direction * applied))
            if curvature <= 0:
                break
            alpha = product / curvature
            potentials += alpha * direction
            residual -= alpha * applied
            if math.sqrt(float(np.sum(residual * residual))) < SOLVER_TOLERANCE * norm:
                return potentials
            step = residual / diagonal
            new = float(np.sum(residual * step))
            direction = step + new / product * direction
            product = new
        raise CheckError("the ground return could not be solved: some ground has no path to the bond pad")

    def solve_directly(self, injected: np.ndarray, first: np.ndarray, second: np.ndarray, conductance: np.ndarray,
                       free: np.ndarray) -> np.ndarray:
        reached = ~free
        while True:
            grown = reached.copy()
            grown[second[reached[first]]] = True
            grown[first[reached[second]]] = True
            if np.array_equal(grown, reached):
                break
            reached = grown
        if not reached.all():
            raise CheckError("the network could not be solved: some metal has no path to a node held at 0 V")
        numbers = -np.ones(self.count, dtype=np.int64)
        numbers[free] = np.arange(int(free.sum()))
        matrix = np.zeros((int(free.sum()),) * 2)
        for this, other in ((first, second), (second, first)):
            keep = free[this]
            np.add.at(matrix, (numbers[this[keep]], numbers[this[keep]]), conductance[keep])
            both = keep & free[other]
            np.add.at(matrix, (numbers[this[both]], numbers[other[both]]), -conductance[both])
        potentials = np.zeros(self.count)
        potentials[free] = np.linalg.solve(matrix, injected[free])
        return potentials


@dataclass
class Sheet:
    """A piece of metal on a grid: cells whose centres lie in it, numbered from base."""

    name: str
    region: db.Region
    origin: tuple[int, int]
    step: int
    mask: np.ndarray
    numbers: np.ndarray
    base: int

    def node(self, point: db.Point) -> int:
        """Node of the cell that holds point, or of the nearest cell of the sheet."""
        row = (point.y - self.origin[1]) // self.step
        column = (point.x - self.origin[0]) // self.step
        rows, columns = self.mask.shape
        if 0 <= row < rows and 0 <= column < columns and self.mask[row, column]:
            return self.base + int(self.numbers[row, column])
        found_rows, found_columns = np.nonzero(self.mask)
        nearest = int(np.argmin((found_rows - row) ** 2 + (found_columns - column) ** 2))
        return self.base + int(self.numbers[found_rows[nearest], found_columns[nearest]])

    def nodes_in(self, box: db.Box) -> np.ndarray:
        """Nodes of the cells that overlap box, or the node nearest its centre."""
        rows, columns = np.nonzero(self.mask)
        x = self.origin[0] + (columns + 0.5) * self.step
        y = self.origin[1] + (rows + 0.5) * self.step
        half = self.step / 2
        inside = (x > box.left - half) & (x < box.right + half) & (y > box.bottom - half) & (y < box.top + half)
        if not inside.any():
            return np.array([self.node(box.center())])
        return self.base + self.numbers[rows[inside], columns[inside]]


def grid_sheet(network: Network, name: str, region: db.Region, dbu: float, sheet_resistance: float,
               step: int | None = None) -> Sheet:
    box = region.bbox()
    if step is None:
        # a finer grid on a sheet too small for four cells across
        step = max(round(TOLERANCE / dbu) * 10, min(round(GRID / dbu), min(box.width(), box.height()) // 4))
    columns = max(1, -(-box.width() // step))
    rows = max(1, -(-box.height() // step))
    mask = np.zeros((rows, columns), dtype=bool)
    for polygon in region.decompose_trapezoids_to_region().each():
        part = polygon.bbox()
        first_column = max(0, math.ceil((part.left - box.left) / step - 0.5))
        last_column = min(columns - 1, math.floor((part.right - box.left) / step - 0.5))
        first_row = max(0, math.ceil((part.bottom - box.bottom) / step - 0.5))
        last_row = min(rows - 1, math.floor((part.top - box.bottom) / step - 0.5))
        if last_column >= first_column and last_row >= first_row:
            mask[first_row:last_row + 1, first_column:last_column + 1] = True
    if not mask.any():
        raise CheckError(f"the {name} sheet of the ground return is too small for its grid")
    numbers = -np.ones(mask.shape, dtype=np.int64)
    numbers[mask] = np.arange(int(mask.sum()))
    base = network.nodes(int(mask.sum()))
    # Square cells of one sheet are joined by one square each.
    for left, right in ((numbers[:, :-1], numbers[:, 1:]), (numbers[:-1, :], numbers[1:, :])):
        joined = (left >= 0) & (right >= 0)
        network.link(base + left[joined], base + right[joined], 1.0 / sheet_resistance)
    return Sheet(name, region, (box.left, box.bottom), step, mask, numbers, base)


def own_grid(region: db.Region, dbu: float) -> int:
    """Grid step in dbu for the metal of one resistor's own connection: three cells across its narrowest part."""
    for step in OWN_GRIDS:
        if region.width_check(round(3 * step / dbu)).is_empty():
            return round(step / dbu)
    return round(OWN_GRIDS[-1] / dbu)


@dataclass
class Piece:
    layer: str
    polygon: db.Polygon
    feet: set[str] = field(default_factory=set)

    @property
    def region(self) -> db.Region:
        return db.Region(self.polygon)


class Metal:
    """Merged metal of one layer, its polygons numbered."""

    def __init__(self, region: db.Region):
        self.region = region.merged()
        self.polygons = list(self.region.each())
        self.numbers = {key(polygon): number for number, polygon in enumerate(self.polygons)}

    def touching(self, other: db.Region) -> list[int]:
        return [self.numbers[key(polygon)] for polygon in self.region.interacting(other).each()]


def device_kind(device: str) -> str:
    return device.rstrip("0123456789")


def mapped_metal(gds: Gds, entries, dbu: float) -> tuple[dict[str, db.Region], dict[str, db.Region]]:
    """Metal and cuts of entries, in top coordinates."""
    regions = {name: db.Region() for name in STACK}
    cuts = {name: db.Region() for name in CUT_ORDER}
    for name in CUT_ORDER:
        cuts[name].merged_semantics = False
    for entry in entries:
        for trans in gds.placements.get(entry.cell, []):
            if entry.kind == "via":
                area = db.Region(gds.to_dbu(entry.box).enlarged(2, 2))
                cuts[entry.layer].insert(gds.region(entry.cell, entry.layer).inside(area).transformed(trans))
            elif entry.kind == "bar":
                regions[entry.layer].insert(db.Region(gds.to_dbu(entry.box)).transformed(trans))
            else:
                regions[entry.layer].insert(expected_polygon(entry, dbu).transformed(trans))
    for name in CUT_ORDER:
        cuts[name] = cuts[name].merged()
    return regions, cuts


def bar_box(gds: Gds, entry: Entry) -> db.Box:
    placements = gds.placements.get(entry.cell)
    if not placements:
        raise CheckError(f"the bar {entry.terminal} of {entry.device} lies in {entry.cell}, which is placed nowhere")
    return gds.to_dbu(entry.box).transformed(placements[0])


def check_ir(gds: Gds, current_map: CurrentMapFile, degeneration: float, budget: float, plan: Plan) -> IrDrop:
    """Potential of each tail and reference resistor's ground terminal over the bond pad, split at its own
    connection, and the drop from its npn13G2's emitter plate to its upper head, with the kit's typical
    sheet and cut resistances. Each foot is followed up through its cuts; metal that more than one foot
    reaches is shared."""
    dbu = gds.dbu
    resist = sheet_resistances()

    feet = [entry for entry in current_map.entries if entry.net == GROUND and entry.kind == "bar"
            and device_kind(entry.device) in (TAIL, REFERENCE)]
    tails = [entry for entry in feet if device_kind(entry.device) == TAIL]
    references = [entry for entry in feet if device_kind(entry.device) == REFERENCE]
    if not tails or not references:
        raise CheckError(f"the current map names {len(tails)} tail and {len(references)} reference resistors on {GROUND}")
    regions, cuts = mapped_metal(gds, [entry for entry in current_map.entries if entry.net == GROUND], dbu)
    metals = {name: Metal(regions[name]) for name in STACK}
    pad = bond_pad(gds, current_map)

    # follow every foot up through its cuts
    pieces: dict[tuple[str, int], Piece] = {}
    climbs: dict[str, list[tuple[str, int]]] = {}
    for entry in feet:
        region = db.Region(bar_box(gds, entry))
        reached: list[tuple[str, int]] = []
        frontier = [(entry.layer, number) for number in metals[entry.layer].touching(region)]
        while frontier:
            piece_key = frontier.pop()
            if piece_key in reached:
                continue
            reached.append(piece_key)
            name, number = piece_key
            piece = pieces.setdefault(piece_key, Piece(name, metals[name].polygons[number]))
            piece.feet.add(entry.device)
            level = STACK.index(name)
            if level + 1 < len(STACK):
                above = STACK[level + 1]
                through = cuts[cut_between(name, above)[0].name].interacting(piece.region)
                if not through.is_empty():
                    frontier.extend((above, other) for other in metals[above].touching(through))
        climbs[entry.device] = reached
    pad_region = db.Region(pad)
    pad_pieces = [piece_key for piece_key, piece in pieces.items()
                  if piece.layer == "TopMetal1" and not piece.region.interacting(pad_region).is_empty()]
    if not pad_pieces:
        raise CheckError(f"no ground return of the mirror reaches the bond pad at {describe(pad.to_dtype(dbu))}")

    # Shared pieces are solved on a grid, with each own piece as one node; the own connections are solved
    # apart below, with their landings on the shared metal held at 0 V.
    network = Network()
    sheets: dict[tuple[str, int], Sheet] = {}
    lumps: dict[tuple[str, int], int] = {}
    for piece_key, piece in pieces.items():
        if len(piece.feet) > 1 or piece_key in pad_pieces:
            sheets[piece_key] = grid_sheet(network, f"{piece.layer} piece", piece.region, dbu, resist[piece.layer])
        else:
            lumps[piece_key] = network.nodes(1)
    for piece_key in pad_pieces:
        sheet = sheets[piece_key]
        rows, columns = np.nonzero(sheet.mask)
        x = sheet.origin[0] + (columns + 0.5) * sheet.step
        y = sheet.origin[1] + (rows + 0.5) * sheet.step
        inside = (x > pad.left) & (x < pad.right) & (y > pad.bottom) & (y < pad.top)
        network.fixed.extend((sheet.base + sheet.numbers[rows[inside], columns[inside]]).tolist())

    def node(piece_key: tuple[str, int], point: db.Point) -> int:
        return sheets[piece_key].node(point) if piece_key in sheets else lumps[piece_key]

    # cuts between pieces, and where each foot's own connection meets shared metal
    meets: dict[str, list[int]] = {}
    landings: dict[str, list[tuple[tuple[str, int], db.Point, str]]] = {}
    for lower_key, lower in pieces.items():
        level = STACK.index(lower.layer)
        if level + 1 >= len(STACK):
            continue
        above = STACK[level + 1]
        cut = cut_between(lower.layer, above)[0].name
        for polygon in cuts[cut].interacting(lower.region).each():
            centre = polygon.bbox().center()
            for number in metals[above].touching(db.Region(polygon)):
                upper_key = (above, number)
                if upper_key not in pieces:
                    continue
                network.link(node(lower_key, centre), node(upper_key, centre), 1.0 / resist[cut])
                if lower_key in lumps and upper_key in sheets:
                    (device,) = lower.feet
                    meets.setdefault(device, []).append(node(upper_key, centre))
                    landings.setdefault(device, []).append((lower_key, centre, cut))

    # currents, and the solve
    injected = np.zeros(network.count)
    for entry in feet:
        start = next(piece_key for piece_key in climbs[entry.device] if piece_key[0] == entry.layer)
        injected[node(start, bar_box(gds, entry).center())] += entry.current
    potentials = network.solve(injected)
    emitters = emitter_drops(gds, current_map, feet, dbu, resist)

    def drops(found) -> list[Drop]:
        result = []
        for entry in found:
            own_pieces = [piece_key for piece_key in climbs[entry.device] if piece_key in lumps]
            if entry.device in meets:
                shared_drop = float(np.mean(potentials[meets[entry.device]]))
                own = own_drop(gds, entry, {key: pieces[key] for key in own_pieces}, metals, cuts,
                               landings[entry.device], dbu, resist)
            else:
                start = next(piece_key for piece_key in climbs[entry.device] if piece_key[0] == entry.layer)
                shared_drop, own = float(potentials[node(start, bar_box(gds, entry).center())]), 0.0
            result.append(Drop(entry.device, entry.current, own, shared_drop, emitters[entry.device]))
        return result

    return IrDrop(drops(tails), drops(references), degeneration, thermal_voltage(TEMPERATURE), budget,
                  {name: resist[name] for name in STACK + CUT_ORDER}, plan)


def own_drop(gds: Gds, foot: Entry, pieces: dict[tuple[str, int], Piece], metals: dict[str, Metal],
             cuts: dict[str, db.Region], landings: list, dbu: float, resist: dict[str, float]) -> float:
    """Drop of one resistor's current on its own ground connection, from its foot, where it enters evenly,
    to the cuts that land on shared metal, held at 0 V: every own piece on its own grid."""
    network = Network()
    sheets = {piece_key: grid_sheet(network, f"{piece.layer} piece of {foot.device}", piece.region, dbu,
                                    resist[piece.layer], own_grid(piece.region, dbu))
              for piece_key, piece in pieces.items()}
    for lower_key in pieces:
        level = STACK.index(lower_key[0])
        if level + 1 >= len(STACK):
            continue
        above = STACK[level + 1]
        cut = cut_between(lower_key[0], above)[0].name
        for polygon in cuts[cut].interacting(pieces[lower_key].region).each():
            centre = polygon.bbox().center()
            for number in metals[above].touching(db.Region(polygon)):
                if (above, number) in sheets:
                    network.link(sheets[lower_key].node(centre), sheets[above, number].node(centre), 1.0 / resist[cut])
    ground = network.nodes(1)
    network.fixed.append(ground)
    for piece_key, centre, cut in landings:
        network.link(sheets[piece_key].node(centre), ground, 1.0 / resist[cut])
    box = bar_box(gds, foot)
    (start,) = [piece_key for piece_key in pieces if piece_key[0] == foot.layer
                and not pieces[piece_key].region.interacting(db.Region(box)).is_empty()]
    heads = sheets[start].nodes_in(box)
    injected = np.zeros(network.count)
    injected[heads] = foot.current / len(heads)
    return float(np.mean(network.solve(injected)[heads]))


def emitter_drops(gds: Gds, current_map: CurrentMapFile, feet: list[Entry], dbu: float,
                  resist: dict[str, float]) -> dict[str, float]:
    """Drop of each mirror resistor's current from its npn13G2's emitter plate, where it enters evenly, to
    the rppd's upper head, held at 0 V: every piece of the net on its own grid, joined by the cuts."""
    bars = {(entry.device, entry.terminal): entry for entry in current_map.entries if entry.kind == "bar"}
    by_net: dict[tuple[str, str], list[Entry]] = {}
    for entry in current_map.entries:
        by_net.setdefault((entry.cell, entry.net), []).append(entry)
    found_drops = {}
    for foot in feet:
        network = Network()
        head = bars.get((foot.device, "MINUS"))
        if head is None:
            raise CheckError(f"the current map names no upper head of {foot.device}")
        plate = bars.get((foot.device, "E"))
        if plate is None or plate.net != head.net or plate.cell != head.cell:
            raise CheckError(f"the current map names no emitter plate of {foot.device} on {head.net}")
        regions, cuts = mapped_metal(gds, by_net[head.cell, head.net], dbu)
        metals = {name: Metal(regions[name]) for name in STACK}
        sheets: dict[tuple[str, int], Sheet] = {}
        for name, found in metals.items():
            for number, polygon in enumerate(found.polygons):
                region = db.Region(polygon)
                sheets[name, number] = grid_sheet(network, f"{name} piece of {head.net}", region, dbu, resist[name],
                                                  own_grid(region, dbu))
        for level, name in enumerate(STACK[:-1]):
            above = STACK[level + 1]
            cut = cut_between(name, above)[0].name
            for polygon in cuts[cut].each():
                centre = polygon.bbox().center()
                for first in metals[name].touching(db.Region(polygon)):
                    for second in metals[above].touching(db.Region(polygon)):
                        network.link(sheets[name, first].node(centre), sheets[above, second].node(centre),
                                     1.0 / resist[cut])

        def nodes(entry: Entry) -> np.ndarray:
            box = bar_box(gds, entry)
            (number,) = metals[entry.layer].touching(db.Region(box))
            return sheets[entry.layer, number].nodes_in(box)

        network.fixed.extend(nodes(head).tolist())
        plates = nodes(plate)
        injected = np.zeros(network.count)
        injected[plates] = foot.current / len(plates)
        try:
            found_drops[foot.device] = float(np.mean(network.solve(injected)[plates]))
        except CheckError:
            raise CheckError(f"the emitter plate of {foot.device} has no path to its resistor") from None
    return found_drops


def bond_pad(gds: Gds, current_map: CurrentMapFile) -> db.Box:
    """The ground pad of the top cell: a mapped TopMetal1 pad on the ground net that holds its port label."""
    text_layer = gds.index("TopMetal1.text")
    labels = []
    if text_layer is not None:
        labels = [shape.text.trans.disp.to_p() for shape in gds.top.shapes(text_layer).each()
                  if shape.is_text() and shape.text.string == GROUND]
    for entry in current_map.entries:
        if entry.cell == gds.top.name and entry.kind == "pad" and entry.net == GROUND and entry.layer == "TopMetal1":
            box = gds.to_dbu(entry.box)
            if any(box.contains(point) for point in labels):
                return box
    raise CheckError(f"the top cell has no TopMetal1 pad on {GROUND} with its label")


def load(gds_path: Path, map_path: Path) -> tuple[Gds, CurrentMapFile]:
    current_map = read_map(map_path)
    return Gds(gds_path, current_map), current_map


def density(gds_path: Path, map_path: Path) -> Report:
    """The current-density part alone, for cells without a mirror."""
    started = time.monotonic()
    gds, current_map = load(gds_path, map_path)
    report = Report()
    check_density(gds, current_map, report)
    report.seconds = time.monotonic() - started
    return report


def ir_drop(gds_path: Path, map_path: Path, degeneration: float, budget: float, plan: Plan) -> IrDrop:
    gds, current_map = load(gds_path, map_path)
    return check_ir(gds, current_map, degeneration, budget, plan)


def check(gds_path: Path, map_path: Path, degeneration: float, budget: float, plan: Plan) -> Report:
    started = time.monotonic()
    gds, current_map = load(gds_path, map_path)
    report = Report()
    check_density(gds, current_map, report)
    try:
        report.ir = check_ir(gds, current_map, degeneration, budget, plan)
    except CheckError as error:
        report.ir_error = str(error)
    report.seconds = time.monotonic() - started
    return report


def gain_budget(choices) -> float:
    """A third of the sizing's model margin on the modulation current."""
    return choices.model_margin / 3

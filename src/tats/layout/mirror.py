"""The tail mirror of ldd_out as one block. The tail npn13G2 stand in columns with each emitter resistor
beside its device, and the middle row holds one reference device a column, so that both groups share
one centroid. Collectors rise to a TopMetal1 bus along the top edge and the tail resistors return to a
TopMetal1 bus along the bottom; the reference resistors return through their own Kelvin wire, which
meets that bus only inside the GND pad. Each resistor's own connection, the emitter plate's Metal2 link
and Via1 to its upper head and the stack from its ground head, has the cuts that the sizing planned."""

import math
from dataclasses import dataclass

import klayout.db as db

from tats import kit
from tats.sizing import output_stage

from .currents import current_map
from .pcells import Terminal, base_current, boxes, micron, npn13g2, rppd, variant
from .ptap import TIE_WIDTH, tie_row
from .route import fit, pad_stack, rectangle, route, stack_side, via_array, via_stack
from .rules import GRID, STACK, cut_between, cut_rule, metal, snap, snap_down, snap_up, via_count, wire_width
from .strap import strap

NAME = "tail_mirror"

RESISTOR_GAP = 1.0
COLUMN_GAP = 3.0
TIE_CLEARANCE = 0.6
CLEARANCE = 0.3
TOP_SPACE = 2.0
BUS_HEIGHT = 5.0
# The tail's 33 mA return runs on a wider bus, so that the tail grounds sit close to the Kelvin point.
GROUND_BUS_HEIGHT = 12.0
PAD_SIDE = 12.0
PIN_LENGTH = 2.0
# pSD of a ptap1 past its Activ
PSD_OVERHANG = 0.03
# width of the Metal2 link that rises beside a reference resistor to its upper head
LINK_WIDTH = 3.0


@dataclass(frozen=True)
class Block:
    cell: db.Cell
    pins: dict[str, Terminal]


@dataclass(frozen=True)
class Currents:
    collector: float
    emitters: tuple[float, ...]
    tail_base: float
    references: tuple[float, ...]
    reference_base: float
    base_line: float
    reference_collectors: float
    reference_branch: float

    @property
    def ground(self) -> float:
        return sum(self.emitters)

    @property
    def kelvin(self) -> float:
        return sum(self.references)


@dataclass(frozen=True)
class Shape:
    """Outlines of the PCells about their origins, the offsets of a column from its tail npn's origin, and
    the half height of a substrate tie row's Metal1."""

    npn: db.DBox
    reference: db.DBox
    resistor: db.DBox
    reference_resistor: db.DBox
    base_line_width: float
    tie_metal: float

    @property
    def centre_x(self) -> float:
        return self.npn.center().x

    @property
    def resistor_x(self) -> float:
        return self.npn.right + RESISTOR_GAP - self.resistor.left

    @property
    def resistor_centre_x(self) -> float:
        return self.resistor_x + self.resistor.center().x

    @property
    def base_x(self) -> float:
        return snap(self.npn.left + CLEARANCE + self.base_line_width / 2)

    @property
    def width(self) -> float:
        return self.resistor_x + self.resistor.right - self.npn.left

    @property
    def pitch_x(self) -> float:
        return snap(self.width + COLUMN_GAP)

    @property
    def pitch_y(self) -> float:
        return snap(self.npn.height() + 2 * TIE_CLEARANCE + TIE_WIDTH)

    @property
    def tie_half(self) -> float:
        """Distance of a tie row's centre from the npn outline beside it."""
        return TIE_WIDTH / 2 + TIE_CLEARANCE

    def ties(self, y: float) -> tuple[float, float]:
        """Centres of the tie rows below and above a tail row whose npn origin is at y, on the grid where
        they are drawn."""
        return snap(y + self.npn.bottom - self.tie_half), snap(y + self.npn.top + self.tie_half)


def tie_metal(layout: db.Layout) -> float:
    found = boxes(variant(layout, "ptap1", {"w": micron(2.0), "l": micron(TIE_WIDTH)}), "Metal1")
    return max(box.height() for box in found) / 2


def lowest_gain(current_per_emitter: float) -> float:
    return min(kit.beta(current_per_emitter, hbt, temp) for hbt, temp in kit.BETA_TABLE)


def currents_of(stage) -> Currents:
    net = output_stage.net_currents(stage)
    choices = stage.choices
    emitters = tuple(net[f"TE{index}"] for index in range(stage.tail_devices))
    references = tuple(net[f"RE{index}"] for index in range(choices.reference_devices))
    return Currents(
        collector=net["TAIL"] / stage.tail_devices,
        emitters=emitters,
        tail_base=max(emitters) / lowest_gain(max(emitters) / choices.tail_nx),
        references=references,
        reference_base=max(references) / lowest_gain(max(references) / choices.reference_nx),
        base_line=net["BL"],
        reference_collectors=net["RC"],
        reference_branch=stage.spec.modulation.iset_max / choices.reference_devices,
    )


def outline(layout: db.Layout, pcell: str, params: dict) -> db.DBox:
    return variant(layout, pcell, params).dbbox()


def horizontal(cell: db.Cell, layer: str, left: float, right: float, y: float, net: str, current: float,
               width: float | None = None) -> db.DBox:
    size = max(width or 0.0, wire_width(layer, current))
    return rectangle(cell, layer, db.DBox(snap(left), snap(y - size / 2), snap(right), snap(y - size / 2) + size),
                     net=net, current=current, along="x")


def vertical(cell: db.Cell, layer: str, x: float, bottom: float, top: float, net: str, current: float,
             width: float | None = None) -> db.DBox:
    size = max(width or 0.0, wire_width(layer, current))
    return rectangle(cell, layer, db.DBox(snap(x - size / 2), snap(bottom), snap(x - size / 2) + size, snap(top)),
                     net=net, current=current, along="y")


def grid(point) -> db.DPoint:
    """point on the 5 nm grid, since wire() keeps its points as given and a PCell's centres fall between."""
    x, y = (point.x, point.y) if isinstance(point, db.DPoint) else point
    return db.DPoint(snap(x), snap(y))


def base_tap(cell: db.Cell, bar: db.DBox, x: float, current: float) -> None:
    y = snap(bar.center().y)
    route(cell, "Metal1", grid((bar.left + bar.height() / 2, y)), grid((x, y)), net="BL", current=current, width=bar.height())
    via_stack(cell, "Metal1", "Metal3", centre=grid((x, y)), net="BL", current=current)


@dataclass(frozen=True)
class TailUnit:
    column: int
    riser: db.DPoint
    base_y: float
    current: float


@dataclass(frozen=True)
class ReferenceUnit:
    collector: db.DBox
    head: db.DBox
    kelvin: db.DBox
    base_y: float
    outline: db.DBox


def tail_unit(cell: db.Cell, stage, shape: Shape, currents: Currents, index: int, column: int,
              origin: db.DPoint) -> TailUnit:
    emitter = currents.emitters[index]
    resistor_y = shape.npn.center().y - shape.resistor.center().y
    name, node = f"tail{index}", f"TE{index}"
    device = npn13g2(cell, stage.choices.tail_nx, at=(origin.x, origin.y), name=name,
                     nets={"C": "TAIL", "B": "BL", "E": node},
                     currents={"C": currents.collector, "B": currents.tail_base, "E": emitter})
    resistor = rppd(cell, stage.tail_resistor.width * 1e6, stage.tail_resistor.length * 1e6,
                    at=(snap(origin.x + shape.resistor_x), snap(origin.y + resistor_y)), name=name,
                    nets={"PLUS": "GND", "MINUS": node}, current=emitter)

    # collector strap and riser stack
    collector = strap(cell, device["C"].box, "Metal1", currents.collector, grow="high", net="TAIL").box
    plate = device["E"].box
    side = stack_side(cut_between("Metal2", "TopMetal1"), via_count(currents.collector))
    riser = db.DPoint(snap(plate.center().x), snap(plate.top + CLEARANCE + side / 2))
    via_stack(cell, "Metal2", "TopMetal1", centre=riser, net="TAIL", current=currents.collector)

    # The own connection's pads reach from each head to the tie row beyond it, the ground stack's upper pads
    # to the tie row's centre, so that each level holds the planned cuts.
    connection = stage.tail_connection
    tie_below, tie_above = shape.ties(origin.y)
    first, second = metal("Metal1").wide_space, metal("Metal2").wide_space

    # emitter plate to the upper head, its pad kept the wide space below the tie row's Metal1 (M1.e)
    head = resistor["MINUS"].box
    pad = db.DBox(head.left, head.bottom, head.right, snap_down(tie_above - shape.tie_metal - first))
    pad_stack(cell, {"Metal1": pad, "Metal2": pad}, net=node, current=emitter, counts=connection.emitter)
    link(cell, plate, pad, snap(collector.right + second), connection.squares[0][0], node, emitter)

    # ground head to the TopMetal1 riser
    foot = resistor["PLUS"].box
    lowest = {"Metal1": snap_up(tie_below + shape.tie_metal + first, GRID)}
    pads = {}
    for name in STACK[:STACK.index(top_of(connection.ground_cuts)) + 1]:
        pads[name] = db.DBox(foot.left, lowest.get(name, tie_below), foot.right, foot.top)
    # TopMetal1 encloses TopVia1 by more than Metal5 does, so its pad runs on past the others along the riser.
    reach = cut_rule("TopVia1").above_endcap - cut_rule("TopVia1").below_endcap
    pads["TopMetal1"] = pads["TopMetal1"].enlarged(0.0, reach)
    pad_stack(cell, pads, net="GND", current=emitter, counts=connection.ground)

    bar = device["B"].box
    base_tap(cell, bar, origin.x + shape.base_x, currents.tail_base)
    return TailUnit(column, riser, snap(bar.center().y), emitter)


def top_of(cuts: tuple[tuple[str, int], ...]) -> str:
    """The metal above the last cut of a planned stack."""
    return cut_rule(cuts[-1][0]).above


def link(cell: db.Cell, plate: db.DBox, pad: db.DBox, left: float, layers: tuple[str, ...], net: str,
         current: float) -> None:
    """Metal2 from an npn13G2's emitter plate to the pad over its resistor's upper head: along the plate's
    height to the resistor, and up beside the resistor from left to the pad's edge, clear of its body.
    Each further metal of layers is laid over the plate, the link and the pad, joined to the one below by
    cuts all over them."""
    along = db.DBox(min(plate.right, left) - metal("Metal2").width, plate.bottom, pad.left, plate.top)
    rise = db.DBox(left, plate.bottom, pad.left, pad.top)
    rectangle(cell, "Metal2", along, net=net, current=current, along="x")
    rectangle(cell, "Metal2", rise, net=net, current=current, along="y")
    for lower, upper in zip(layers, layers[1:]):
        (cut,) = cut_between(lower, upper)
        for box, direction in ((plate, "x"), (along, "x"), (rise, "y"), (pad, "x")):
            rectangle(cell, upper, box, net=net, current=current, along=direction)
        # The arrays keep the wide array space from one another.
        inset = max(cut.below_endcap, cut.above_endcap) + cut.array_space / 2
        for box in (plate, rise, pad):
            via_array(cell, cut, box.enlarged(-inset, -inset), net=net, current=current)


def tie_stack(cell: db.Cell, edge: float, y: float, tie_metal: float) -> None:
    """Metal1 to TopMetal1 on a tie row, a resistor's gap left of the resistor whose left edge is edge, each pad
    as small as its cut allows, and the TopMetal1 pad carried on over the ground riser above the resistor."""
    top_cut = cut_rule("TopVia1")
    small = snap_up(math.sqrt(metal("Metal2").area))
    fifth = snap_up(top_cut.size + 2 * top_cut.below_endcap)
    large = snap_up(max(top_cut.size + 2 * top_cut.above_endcap, metal("TopMetal1").width))
    middle = snap(edge - RESISTOR_GAP, 2 * GRID)

    def square(side: float, height: float | None = None) -> db.DBox:
        half = (height or side) / 2
        return db.DBox(middle - side / 2, y - half, middle + side / 2, y + half)

    pads = {name: square(small) for name in STACK[1:4]}
    pads["Metal1"] = square(small, 2 * tie_metal)
    pads["Metal5"] = square(fifth)
    riser = square(large)
    pads["TopMetal1"] = db.DBox(riser.left, riser.bottom, snap(edge + large / 2), riser.top)
    pad_stack(cell, pads, net="GND", current=0.0)


def reference_unit(cell: db.Cell, stage, shape: Shape, currents: Currents, index: int,
                   origin: db.DPoint) -> ReferenceUnit:
    current = currents.references[index]
    branch = currents.reference_branch
    name, node = f"ref{index}", f"RE{index}"
    width, length = stage.reference_resistor.width * 1e6, stage.reference_resistor.length * 1e6
    resistor_y = shape.reference.center().y - shape.reference_resistor.center().y
    device = npn13g2(cell, stage.choices.reference_nx,
                     at=(snap(origin.x + shape.centre_x - shape.reference.center().x), origin.y), name=name,
                     nets={"C": "RC", "B": "BL", "E": node},
                     currents={"C": branch, "B": base_current(branch, stage.choices.reference_nx), "E": branch})
    resistor = rppd(cell, width, length,
                    at=(snap(origin.x + shape.resistor_centre_x - width / 2), snap(origin.y + resistor_y)), name=name,
                    nets={"PLUS": "GND", "MINUS": node}, current=branch)

    # A narrow rppd's head holds too few cuts, so each pad runs on past its head.
    connection = stage.reference_connection
    top, bottom = resistor["MINUS"].box, resistor["PLUS"].box
    cut = cut_between("Metal1", "Metal2")[0]
    across = max(1, fit(top.width() - 2 * cut.below_endcap, cut.size, cut.space))

    def reach(count: int) -> float:
        rows = math.ceil(max(count, via_count(current)) / across)
        return snap_up(rows * cut.size + (rows - 1) * cut.space + 2 * cut.below_endcap)

    minus = db.DBox(top.left, top.bottom, top.right, max(top.top, top.bottom + reach(connection.emitter["Via1"])))
    lowest = min(bottom.bottom, bottom.top - reach(max(connection.ground.values())))
    plus = db.DBox(bottom.left, lowest, bottom.right, bottom.top)

    # emitter plate to the upper head
    plate = device["E"].box
    collector = strap(cell, device["C"].box, "Metal1", current, grow="high", net="RC").box
    head = pad_stack(cell, {"Metal1": minus, "Metal2": minus}, net=node, current=current,
                     counts=connection.emitter).pad("Metal2")
    link(cell, plate, head, snap(head.left - LINK_WIDTH), connection.squares[0][0], node, current)

    # Kelvin foot, its stack climbing to the metal above its last planned cut
    kelvin_layer = top_of(connection.ground_cuts)
    pads = {name: plus for name in STACK[:STACK.index(kelvin_layer) + 1]}
    kelvin = pad_stack(cell, pads, net="GND", current=current, counts=connection.ground).pad(kelvin_layer)

    bar = device["B"].box
    base_tap(cell, bar, origin.x + shape.base_x, currents.reference_base)
    return ReferenceUnit(collector, head, kelvin, snap(bar.center().y), device.bbox + resistor.bbox)


def slots(tail_devices: int, columns: int) -> list[tuple[int, int]]:
    """(row, column) of each tail device; rows count outward from the reference row, negative below it."""
    rows = math.ceil(tail_devices / columns)
    below = rows // 2
    order = [-(k + 1) for k in range(below)] + [k + 1 for k in range(rows - below)]
    found = []
    for row in order:
        left = tail_devices - len(found)
        start = max(0, (columns - left) // 2)
        found += [(row, column) for column in range(start, min(columns, start + left))]
    return found


def mirror(layout: db.Layout, stage) -> Block:
    choices = stage.choices
    currents = currents_of(stage)
    cell = layout.create_cell(NAME)
    columns = choices.reference_devices
    shape = Shape(
        npn=outline(layout, "npn13G2", {"Nx": choices.tail_nx}),
        reference=outline(layout, "npn13G2", {"Nx": choices.reference_nx}),
        resistor=outline(layout, "rppd", {"w": micron(stage.tail_resistor.width * 1e6),
                                          "l": micron(stage.tail_resistor.length * 1e6), "b": 0}),
        reference_resistor=outline(layout, "rppd", {"w": micron(stage.reference_resistor.width * 1e6),
                                                    "l": micron(stage.reference_resistor.length * 1e6), "b": 0}),
        base_line_width=wire_width("Metal3", currents.base_line),
        tie_metal=tie_metal(layout),
    )
    origins = [snap(column * shape.pitch_x) for column in range(columns)]
    left = shape.npn.left
    right = origins[-1] + shape.resistor_x + shape.resistor.right
    centre = snap((left + right) / 2)

    # reference row
    references = [reference_unit(cell, stage, shape, currents, column, db.DPoint(x, 0.0))
                  for column, x in enumerate(origins)]
    base_y = references[0].base_y
    track = (max(unit.head.top for unit in references) + CLEARANCE
             + wire_width("Metal2", currents.reference_collectors) / 2)
    for unit in references:
        vertical(cell, "Metal2", unit.collector.center().x, unit.collector.bottom, track, "RC", max(currents.references))
    collectors = horizontal(cell, "Metal2", left, references[-1].collector.center().x, track, "RC",
                            currents.reference_collectors)
    kelvin_y = snap(references[0].kelvin.center().y)
    band = collectors.dup()
    for unit in references:
        band += unit.outline
    kelvin = top_of(stage.reference_connection.ground_cuts)
    band_bottom = min(band.bottom, kelvin_y - wire_width(kelvin, currents.kelvin) / 2)

    # tail rows, as far from the reference row above as below
    tie_side = stack_side(cut_between("Metal1", "TopMetal1"), via_count(0.0))
    tie_pad = max(tie_side, metal("TopMetal1").width)
    tie_half = TIE_WIDTH / 2 + TIE_CLEARANCE
    above = max(band.top + CLEARANCE + tie_side / 2, shape.reference.top + tie_half) + tie_half - shape.npn.bottom
    below = shape.npn.top + tie_half - min(band_bottom - CLEARANCE - tie_side / 2, shape.reference.bottom - tie_half)
    gap = snap_up(max(above, below))
    rows = set()
    units = []
    for index, (row, column) in enumerate(slots(stage.tail_devices, columns)):
        y = snap(math.copysign(gap + (abs(row) - 1) * shape.pitch_y, row))
        rows.add(y)
        units.append(tail_unit(cell, stage, shape, currents, index, column, db.DPoint(origins[column], y)))

    # Substrate ties, each joined to the ground riser in every column by a stack beside the resistor, clear
    # of the own connections' pads, its TopMetal1 pad running on into the riser.
    ties = sorted({tie for y in rows for tie in shape.ties(y)})
    for y in ties:
        tie_row(cell, (left + PSD_OVERHANG, y - TIE_WIDTH / 2), right - left - 2 * PSD_OVERHANG, "x")
        for x in origins:
            tie_stack(cell, x + shape.resistor_x + shape.resistor.left, y, shape.tie_metal)

    # buses and pad
    top_tie = ties[-1] + tie_pad / 2
    ground_top = snap(ties[0] + tie_pad / 2)
    ground_height = max(GROUND_BUS_HEIGHT, wire_width("TopMetal1", currents.ground))
    ground_bus = rectangle(cell, "TopMetal1", db.DBox(left, ground_top - ground_height, right, ground_top), net="GND",
                           current=currents.ground, along="x")
    pad = rectangle(cell, "TopMetal1", db.DBox(centre - PAD_SIDE / 2, ground_top - PAD_SIDE, centre + PAD_SIDE / 2,
                                               ground_top), net="GND", current=currents.ground, kind="pad")
    tail_bottom = snap_up(top_tie + metal("TopMetal1").space + TOP_SPACE)
    tail_height = max(BUS_HEIGHT, wire_width("TopMetal1", currents.collector * stage.tail_devices))
    tail_bus = rectangle(cell, "TopMetal1", db.DBox(left, tail_bottom, right, tail_bottom + tail_height), net="TAIL",
                         current=currents.collector * stage.tail_devices, along="x")

    # risers
    for column, x in enumerate(origins):
        placed = [unit for unit in units if unit.column == column]
        lowest = min(unit.riser.y for unit in placed)
        vertical(cell, "TopMetal1", x + shape.centre_x, lowest, tail_bus.center().y, "TAIL", currents.collector * len(placed))

        # Ground risers are as wide as the resistors under them, to keep the tail's ground drop small.
        ground_x = x + shape.resistor_centre_x
        half = max(stage.tail_resistor.width * 1e6, wire_width("TopMetal1", sum(unit.current for unit in placed))) / 2
        rectangle(cell, "TopMetal1", db.DBox(snap(ground_x - half), ground_bus.bottom, snap(ground_x + half), snap(top_tie)),
                  net="GND", current=sum(unit.current for unit in placed), along="y")

        bases = [unit.base_y for unit in placed] + [base_y]
        vertical(cell, "Metal3", x + shape.base_x, min(bases), max(bases), "BL", currents.base_line)
    base_line = horizontal(cell, "Metal3", left, origins[-1] + shape.base_x, base_y, "BL", currents.base_line)

    # Kelvin return, joining the ground only in the pad
    channels = [x + shape.width + shape.npn.left + COLUMN_GAP / 2 for x in origins]
    drop = snap(min(channels, key=lambda x: abs(x - centre)))
    reach = [unit.kelvin.center().x for unit in references] + [drop]
    horizontal(cell, kelvin, min(reach), max(reach), kelvin_y, "GND", currents.kelvin)
    joint = snap(pad.center().y)
    vertical(cell, kelvin, drop, joint, kelvin_y, "GND", currents.kelvin)
    if abs(drop - centre) > 1e-6:
        horizontal(cell, kelvin, min(drop, centre), max(drop, centre), joint, "GND", currents.kelvin)
    via_stack(cell, kelvin, "TopMetal1", centre=(centre, joint), net="GND", current=currents.kelvin)

    pins = {
        "TAIL": Terminal("TopMetal1", (tail_bus,)),
        "GND": Terminal("TopMetal1", (pad,)),
        "BL": Terminal("Metal3", (db.DBox(left, base_line.bottom, left + PIN_LENGTH, base_line.top),)),
        "RC": Terminal("Metal2", (db.DBox(left, collectors.bottom, left + PIN_LENGTH, collectors.top),)),
    }
    corner = cell.dbbox().p1
    shift = db.DTrans(db.DVector(-corner.x, -corner.y))
    cell.transform(shift)
    current_map(layout).transform(cell, shift)
    return Block(cell, {name: Terminal(pin.layer, tuple(shift * box for box in pin.boxes))
                        for name, pin in pins.items()})

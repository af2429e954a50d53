"""The tail mirror of ldd_out as one block. The tail npn13G2 stand in columns with each emitter resistor
beside its device, and the middle row holds one reference device a column, so that both groups share
one centroid. Collectors rise to a TopMetal1 bus along the top edge and the tail resistors return to a
TopMetal1 bus along the bottom; the reference resistors return through their own Kelvin wire, which
meets that bus only inside the GND pad."""

import math
from dataclasses import dataclass

import klayout.db as db

from tats import kit
from tats.sizing import output_stage

from .currents import current_map
from .pcells import Terminal, base_current, micron, npn13g2, rppd, variant
from .ptap import TIE_WIDTH, tie_row
from .route import fit, rectangle, route, stack_side, via_stack, wire
from .rules import cut_between, metal, snap, snap_up, via_count, wire_width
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
    """Outlines of the PCells about their origins, and the offsets of a column from its tail npn's origin."""

    npn: db.DBox
    reference: db.DBox
    resistor: db.DBox
    reference_resistor: db.DBox
    base_line_width: float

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
    strap(cell, device["C"].box, "Metal1", currents.collector, grow="high", net="TAIL")
    plate = device["E"].box
    side = stack_side(cut_between("Metal2", "TopMetal1"), via_count(currents.collector))
    riser = db.DPoint(snap(plate.center().x), snap(plate.top + CLEARANCE + side / 2))
    via_stack(cell, "Metal2", "TopMetal1", centre=riser, net="TAIL", current=currents.collector)

    # emitter to its resistor
    head = strap(cell, resistor["MINUS"].box, "Metal1", emitter, net=node).box
    width = wire_width("Metal2", emitter)
    x = snap(head.left + width / 2)
    y = snap(plate.center().y)
    wire(cell, "Metal2", [(plate.right - width / 2, y), (x, y), grid((x, head.center().y))], net=node, current=emitter)

    # resistor foot to ground
    foot = strap(cell, resistor["PLUS"].box, "Metal1", emitter, net="GND").box
    via_stack(cell, "Metal2", "TopMetal1", centre=foot.center(), net="GND", current=emitter)

    bar = device["B"].box
    base_tap(cell, bar, origin.x + shape.base_x, currents.tail_base)
    return TailUnit(column, riser, snap(bar.center().y), emitter)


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

    # A narrow rppd's head holds too few Via1 for the current, so each pad runs on past its head.
    top, bottom = resistor["MINUS"].box, resistor["PLUS"].box
    cut = cut_between("Metal1", "Metal2")[0]
    across = max(1, fit(top.width() - 2 * cut.below_endcap, cut.size, cut.space))
    rows = math.ceil(via_count(current) / across)
    reach = snap_up(rows * cut.size + (rows - 1) * cut.space + 2 * cut.below_endcap)
    minus = db.DBox(top.left, top.bottom, top.right, max(top.top, top.bottom + reach))
    plus = db.DBox(bottom.left, min(bottom.bottom, bottom.top - reach), bottom.right, bottom.top)

    # emitter to its resistor
    plate = device["E"].box
    head = via_stack(cell, "Metal1", "Metal2", box=minus, net=node, current=current).pad("Metal2")
    route(cell, "Metal2", grid(plate.center()), grid(head.center()), net=node, current=current)

    # collector and Kelvin foot
    collector = strap(cell, device["C"].box, "Metal1", current, grow="high", net="RC").box
    kelvin = via_stack(cell, "Metal1", "Metal4", box=plus, net="GND", current=current).pad("Metal4")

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
    band_bottom = min(band.bottom, kelvin_y - wire_width("Metal4", currents.kelvin) / 2)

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

    # substrate ties
    ties = sorted({snap(y + shape.npn.bottom - tie_half) for y in rows}
                  | {snap(y + shape.npn.top + tie_half) for y in rows})
    stack_half = stack_side(cut_between("Metal2", "TopMetal1"), via_count(max(currents.emitters))) / 2
    tie_offset = snap(stack_half + 2 * CLEARANCE + tie_side / 2)
    for y in ties:
        tie_row(cell, (left + PSD_OVERHANG, y - TIE_WIDTH / 2), right - left - 2 * PSD_OVERHANG, "x")
        for x in origins:
            via_stack(cell, "Metal1", "TopMetal1", centre=(x + shape.resistor_centre_x + tie_offset, y),
                      count=via_count(0.0), net="GND", current=0.0)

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
        ground_right = max(ground_x + half, ground_x + tie_offset + tie_pad / 2)
        rectangle(cell, "TopMetal1", db.DBox(snap(ground_x - half), ground_bus.bottom, snap(ground_right), snap(top_tie)),
                  net="GND", current=sum(unit.current for unit in placed), along="y")

        bases = [unit.base_y for unit in placed] + [base_y]
        vertical(cell, "Metal3", x + shape.base_x, min(bases), max(bases), "BL", currents.base_line)
    base_line = horizontal(cell, "Metal3", left, origins[-1] + shape.base_x, base_y, "BL", currents.base_line)

    # Kelvin return, joining the ground only in the pad
    channels = [x + shape.width + shape.npn.left + COLUMN_GAP / 2 for x in origins]
    drop = snap(min(channels, key=lambda x: abs(x - centre)))
    reach = [unit.kelvin.center().x for unit in references] + [drop]
    horizontal(cell, "Metal4", min(reach), max(reach), kelvin_y, "GND", currents.kelvin)
    joint = snap(pad.center().y)
    vertical(cell, "Metal4", drop, joint, kelvin_y, "GND", currents.kelvin)
    if abs(drop - centre) > 1e-6:
        horizontal(cell, "Metal4", min(drop, centre), max(drop, centre), joint, "GND", currents.kelvin)
    via_stack(cell, "Metal4", "TopMetal1", centre=(centre, joint), net="GND", current=currents.kelvin)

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

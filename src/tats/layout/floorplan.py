"""Floorplan of ldd_out: the tail mirror block at the bottom centre, the switching and cascode groups
above it as mirror images about its vertical axis with the collector snubbers over them, and a column of
bias rows on either side.

The 30 mA paths are gathered on TopMetal1 from every Nx = 10 device's strapped bars. Bias rows carry
their nets on Metal3 tracks to Metal4 lanes beside the mirror, and the lanes take them to the mirror's
pins, the groups, the caps and the pads; the lanes that reach above the mirror jog outward first.
"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tats.sizing.output_stage import OutputStage, device_currents, net_currents

from .blocks import STUB_OFFSET, Row
from .currents import current_map, paused
from .mirror import mirror
from .pcells import Device, base_current as device_base, cap_cmim, micron, new_layout, npn13g2, rppd, variant
from .ptap import TIE_GAP, TIE_WIDTH, tie_ring, tie_row
from .route import grid, label, rectangle, route, via_stack, wire
from .rules import GRID, Cut, cut_between, deck, metal, snap, snap_up, via_count, wire_width
from .strap import strap

NAME = "ldd_out"

# space between group devices' outlines, and from the axis to a keep-alive sink and on to the switches
DEVICE_SPACE = 1.15
AXIS_SPACE = 1.5
MIDDLE_SPACE = 1.2
ROW_PITCH = 10.6
# levels over a group device's origin: Metal3-5 collector pads clear the emitter strap, TopMetal1 higher still
COLLECTOR_STACK = 1.6
COLLECTOR_TOP_METAL = 2.6

# levels under the switches: keep-alive base line, inside of the ring, group ground line, the mirror's top edge
KEEP_ALIVE_LINE = 6.8
RING_INSIDE = 6.6
GROUND_LINE = 8.0
MIRROR_CLEARANCE = 10.0

BAND = 16.0
PAD = 12.0
LANE_SPACE = 1.0
COLUMN_GAP = 3.0
ROW_GAP = 2.0
CORNER_GAP = 2.5
# The corner caps' ground wires pass this far under the lanes' Metal5 jogs.
JOG_CLEARANCE = 2.0
CAP_CURRENT = 1e-3


@dataclass
class Lane:
    net: str
    x: float
    width: float
    current: float
    low: float = 1e9
    high: float = -1e9
    jog: tuple[float, float] | None = None

    def at(self, y: float) -> float:
        return self.jog[1] if self.jog and y > self.jog[0] else self.x


@dataclass
class Lanes:
    cell: db.Cell
    lanes: dict[str, Lane] = field(default_factory=dict)

    def add(self, net: str, x: float, current: float) -> Lane:
        lane = Lane(net, snap(x), lane_width(current), current)
        self.lanes[net] = lane
        return lane

    def tap(self, net: str, layer: str, y: float, current: float) -> float:
        lane = self.lanes[net]
        lane.low, lane.high = min(lane.low, y), max(lane.high, y)
        x = lane.at(y)
        if layer != "Metal4":
            via_stack(self.cell, layer, "Metal4", centre=(x, y), net=net, current=current)
        return x

    def draw(self) -> None:
        for lane in self.lanes.values():
            half = lane.width / 2
            if lane.jog is None:
                rectangle(self.cell, "Metal4", db.DBox(lane.x - half, lane.low - half, lane.x + half, lane.high + half),
                          net=lane.net, current=lane.current, along="y")
                continue
            y, outer = lane.jog
            rectangle(self.cell, "Metal4", db.DBox(lane.x - half, lane.low - half, lane.x + half, y + half), net=lane.net,
                      current=lane.current, along="y")
            rectangle(self.cell, "Metal4", db.DBox(outer - half, y - half, outer + half, lane.high + half), net=lane.net,
                      current=lane.current, along="y")
            route(self.cell, "Metal5", (lane.x, y), (outer, y), width=max(0.5, wire_width("Metal5", lane.current)),
                  net=lane.net, current=lane.current)
            for x in (lane.x, outer):
                via_stack(self.cell, "Metal4", "Metal5", centre=(x, y), net=lane.net, current=lane.current)


def lane_width(current: float) -> float:
    return max(1.0, wire_width("Metal4", current))


def lane_pitch(current: float) -> float:
    """Room a lane takes: its width or its widest via pad, and the space to the next."""
    return max(lane_width(current), 1.6) + 2 * LANE_SPACE


def write(stage: OutputStage, path: Path, currents_path: Path | None = None) -> None:
    """The GDS at path and its current map beside it (ldd_out.currents.json), or at currents_path."""
    layout = build(stage)
    layout.write(str(path))
    current_map(layout).write(currents_path or currents_beside(path), NAME)


def currents_beside(path: Path) -> Path:
    return Path(path).with_suffix(".currents.json")


def build(stage: OutputStage) -> db.Layout:
    layout = new_layout()
    top = layout.create_cell(NAME)
    currents = net_currents(stage)
    branch = device_currents(stage)
    columns = column_currents(branch)

    # mirror block at the bottom centre
    block = mirror(layout, stage)
    frame = block.cell.dbbox()
    shift = db.DTrans(db.DVector(snap(-frame.center().x), snap(BAND - frame.bottom)))
    top.insert(db.DCellInstArray(block.cell.cell_index(), shift))
    pins = {name: shift * pin.box for name, pin in block.pins.items()}
    mirror_box = shift * frame

    # switching and cascode groups
    ys = snap(mirror_box.top + MIRROR_CLEARANCE)
    yc = snap(ys + ROW_PITCH)
    sink = variant(layout, "npn13G2", {"Nx": stage.choices.keep_alive_nx}).dbbox()
    sink_x = snap(AXIS_SPACE + sink.right)
    middle = sink_x - sink.left + MIDDLE_SPACE
    sides = {side: draw_side(top, stage, currents, side, ys, yc, middle) for side in ("p", "n")}
    keep_alive = {side: draw_keep_alive(top, stage, currents, side, ys, sink_x) for side in ("p", "n")}
    p, n = sides["p"], sides["n"]
    snubbers = {side: draw_snubber(top, stage, branch[f"snub_{side}"], side, sides[side].collector_bus) for side in ("p", "n")}

    # shared tail, keep-alive collectors and the cascode base line
    tail = rectangle(top, "TopMetal1", p.emitter_bus + n.emitter_bus, net="TAIL", current=currents["TAIL"], along="x")
    rectangle(top, "TopMetal1", db.DBox(max(tail.left, pins["TAIL"].left), pins["TAIL"].bottom,
                                        min(tail.right, pins["TAIL"].right), tail.top), net="TAIL", current=currents["TAIL"],
              along="y")
    for side in ("p", "n"):
        pad, bus = keep_alive[side].collector, sides[side].middle_bus
        rectangle(top, "TopMetal1", db.DBox(min(pad.left, bus.left), pad.bottom, max(pad.right, bus.right), pad.top),
                  net="CEP" if side == "p" else "CEN", current=currents["KEP" if side == "p" else "KEN"], along="x")
    vb_line = rectangle(top, "Metal2", p.base_line + n.base_line, net="VB", current=currents["VB"], along="x")

    # keep-alive base line, dropped to a channel under the switches
    kb_y = snap(ys - KEEP_ALIVE_LINE)
    kb_width = max(0.5, wire_width("Metal2", currents["KB"]))
    rectangle(top, "Metal2", keep_alive["p"].base + keep_alive["n"].base, net="KB", current=currents["KB"], along="x")
    route(top, "Metal2", (0.0, keep_alive["p"].base.center().y), (0.0, kb_y), width=kb_width, net="KB", current=currents["KB"])

    # substrate ring round the groups, with a tie row between switches and cascodes; no branch returns through it
    ring = tie_ring(top, db.DBox(p.bbox.left, ys - RING_INSIDE, n.bbox.right, p.bbox.top), clearance=1.0,
                    current=0.0).box
    middle_y = snap(p.bbox.top - ROW_PITCH + 1.1)
    inner_left, inner_right = ring.left + TIE_WIDTH + TIE_GAP, ring.right - TIE_WIDTH - TIE_GAP
    tie_row(top, (inner_left, middle_y), inner_right - inner_left)
    rectangle(top, "Metal1", db.DBox(ring.left + TIE_WIDTH / 2, middle_y + 0.14, ring.right - TIE_WIDTH / 2, middle_y + 0.64),
              net="GND", current=0.0)
    ring_left, ring_right = ring.left + TIE_WIDTH / 2, ring.right - TIE_WIDTH / 2

    # switch bases out beside the groups, toward their ports on the top edge
    inn_x, inp_x = snap(ring.left - 2.0), snap(ring.right + 2.0)
    port_width = max(0.5, wire_width("Metal3", currents["INN"]))
    for line, x, net in ((p.switch_base, inn_x, "INN"), (n.switch_base, inp_x, "INP")):
        y = snap(line.center().y)
        route(top, "Metal2", (line.center().x, y), (x, y), width=line.height(), net=net, current=currents[net])
        via_stack(top, "Metal2", "Metal3", centre=(x, y), net=net, current=currents[net])

    # Metal4 lanes beside the mirror; VB and ISET jog outward between the mirror and the ring
    jog_y = snap((mirror_box.top + ring.bottom) / 2)
    right_lanes, left_lanes = Lanes(top), Lanes(top)
    x = mirror_box.right + COLUMN_GAP
    for net in ("VB", "KB", "GND", "VCC", "VX"):
        current = columns["right"].get(net, currents[net])
        lane = right_lanes.add(net, x + lane_width(current) / 2, current)
        x = lane.x + lane_pitch(current) / 2
    right_anchor = x + COLUMN_GAP
    x = mirror_box.left - COLUMN_GAP
    for net in ("RC", "BL", "ISET", "VCC", "GND"):
        current = columns["left"].get(net, currents[net])
        lane = left_lanes.add(net, x - lane_width(current) / 2, current)
        x = lane.x - lane_pitch(current) / 2
    left_anchor = x - COLUMN_GAP
    vb_lane, iset_lane = right_lanes.lanes["VB"], left_lanes.lanes["ISET"]
    if inp_x + CORNER_GAP > vb_lane.x:
        vb_lane.jog = (jog_y, snap(inp_x + CORNER_GAP))
    if inn_x - CORNER_GAP < iset_lane.x:
        iset_lane.jog = (jog_y, snap(inn_x - CORNER_GAP))

    # bias columns, and the caps on the top corners beside the groups
    limit = ring.bottom - ROW_GAP
    right = stack_column(top, right_rows(stage, branch), currents, right_lanes, -1, right_anchor, limit, inp_x)
    left = stack_column(top, left_rows(stage, branch), currents, left_lanes, 1, left_anchor, limit, inn_x,
                        [(stage.base_line_cap, "BL")])
    corner_y = snap(max(ring.bottom, right.top, left.top) + 0.6)
    vb_cap = corner_cap(top, stage.cascode_cap, (vb_lane.at(corner_y) + CORNER_GAP + 0.6, corner_y), "left", "vb", "VB")
    iset_cap = corner_cap(top, stage.iset_cap, (iset_lane.at(corner_y) - CORNER_GAP - 0.6, corner_y), "right", "iset", "ISET")
    for capacitor, lanes, net in ((vb_cap, right_lanes, "VB"), (iset_cap, left_lanes, "ISET")):
        cap_to_lane(top, capacitor, lanes, net)
        cap_to_ground(top, capacitor, lanes, snap(jog_y - JOG_CLEARANCE))

    # lanes to the groups and the mirror
    vb_y = snap(vb_line.center().y)
    route(top, "Metal2", (vb_line.right - 1.0, vb_y), (right_lanes.lanes["VB"].at(vb_y), vb_y), width=vb_line.height(),
          net="VB", current=currents["VB"])
    right_lanes.tap("VB", "Metal2", vb_y, currents["VB"])
    route(top, "Metal2", (0.0, kb_y), (right_lanes.lanes["KB"].x, kb_y), width=kb_width, net="KB", current=currents["KB"])
    right_lanes.tap("KB", "Metal2", kb_y, currents["KB"])
    ground_y = snap(ys - GROUND_LINE)
    ground_current = columns["groups"]["GND"]
    route(top, "Metal2", (min(left_lanes.lanes["GND"].x, ring_left), ground_y),
          (max(right_lanes.lanes["GND"].x, ring_right), ground_y), width=max(1.0, wire_width("Metal2", ground_current)),
          net="GND", current=ground_current)
    for edge in (ring_left, ring_right):
        via_stack(top, "Metal1", "Metal2", centre=(edge, ground_y), count=2, net="GND", current=0.0)
    for lanes in (left_lanes, right_lanes):
        lanes.tap("GND", "Metal2", ground_y, ground_current)
    mirror_pins(top, block, pins, left_lanes, currents)

    # supply and ground pads along the bottom
    supply = columns["left"]["VCC"] + columns["right"]["VCC"]
    ground_total = columns["left"]["GND"] + columns["right"]["GND"]
    gnd_pin = pins["GND"]
    gnd_pad = db.DBox(snap(gnd_pin.center().x - PAD / 2), 0.0, snap(gnd_pin.center().x + PAD / 2), PAD)
    rectangle(top, "TopMetal1", gnd_pad, net="GND", current=currents["GND"], kind="pad")
    rectangle(top, "TopMetal1", db.DBox(max(gnd_pad.left, gnd_pin.left), gnd_pad.top - 1.0,
                                        min(gnd_pad.right, gnd_pin.right), gnd_pin.center().y), net="GND",
              current=currents["GND"], along="y")
    rail_height = max(5.0, wire_width("TopMetal1", ground_total))
    for lanes in (left_lanes, right_lanes):
        ground = lanes.lanes["GND"]
        rectangle(top, "TopMetal1", db.DBox(min(ground.x, gnd_pad.left), 0.0, max(ground.x, gnd_pad.right), rail_height),
                  net="GND", current=ground_total, along="x")
        lanes.tap("GND", "TopMetal1", rail_height / 2, ground.current)
    cell_left = min(left.left, left_lanes.lanes["GND"].x - 2.0)
    vcc_pad = rectangle(top, "TopMetal1", db.DBox(cell_left, 0.0, cell_left + PAD, PAD), net="VCC", current=supply,
                        kind="pad")
    vcc_y = snap(rail_height + 3.5)
    vcc_width = max(2.0, wire_width("Metal5", supply))
    route(top, "Metal5", (vcc_pad.center().x, vcc_y), (right_lanes.lanes["VCC"].x, vcc_y), width=vcc_width, net="VCC",
          current=supply)
    via_stack(top, "Metal5", "TopMetal1", box=db.DBox(vcc_pad.left + 1.0, vcc_y - vcc_width / 2, vcc_pad.right - 1.0,
                                                     vcc_y + vcc_width / 2), net="VCC", current=supply)
    for lanes, side in ((left_lanes, "left"), (right_lanes, "right")):
        lanes.tap("VCC", "Metal5", vcc_y, columns[side]["VCC"])
    snubber_supply(top, snubbers, left_lanes, branch["snub_p"])
    left_lanes.draw()
    right_lanes.draw()

    # output pads and port labels
    top_edge = snap(max(yc + 20.0, left.top, right.top, vb_cap.bbox.top + 1.0, iset_cap.bbox.top + 1.0,
                        snubbers["p"].capacitor.bbox.top + 1.0))
    for side, text in (("p", "OUTP"), ("n", "OUTN")):
        bus = sides[side].collector_bus
        middle = snubbers[side].pad_middle
        rectangle(top, "TopMetal1", db.DBox(middle - PAD / 2, bus.top - 1.0, middle + PAD / 2, top_edge), net=text,
                  current=currents[text], kind="pad", along="y")
        label(top, "TopMetal1", (middle, top_edge - PAD / 2), text)
    label(top, "TopMetal1", gnd_pad.center(), "GND")
    label(top, "TopMetal1", vcc_pad.center(), "VCC")
    for x, line, text in ((inn_x, p.switch_base, "INN"), (inp_x, n.switch_base, "INP")):
        route(top, "Metal3", (x, snap(line.center().y)), (x, top_edge - port_width / 2), width=port_width, net=text,
              current=currents[text])
        label(top, "Metal3", (x, top_edge - 0.5), text)
    for name, (x, y) in left.ports.items():
        label(top, "Metal3", (x + 0.25, y), name)
    for name, (x, y) in right.ports.items():
        label(top, "Metal3", (x - 0.25, y), name)
    return layout


def column_currents(branch: dict[str, float]) -> dict[str, dict[str, float]]:
    """Supply and ground currents of each bias column and of the keep-alive sinks under the groups. The ground
    lanes also take the caps beside them: VB's on the right, ISET's and the base line's on the left."""
    right_supply = ("vbtop", "reptop", "kafeed", "vccltop", "vccl")
    right_ground = ("vbbottom", "repbottom", "kadiode", "vcclbottom", "vcclload")
    groups = branch["ka_p"] + branch["ka_n"]
    return {
        "right": {"VCC": sum(branch[name] for name in right_supply),
                  "GND": sum(branch[name] for name in right_ground) + groups + CAP_CURRENT},
        "left": {"VCC": branch["cbfeed"] + branch["drv"], "GND": branch["drvload"] + groups + 2 * CAP_CURRENT},
        "groups": {"GND": groups},
    }


def mirror_pins(cell: db.Cell, block, pins: dict[str, db.DBox], lanes: Lanes, currents: dict[str, float]) -> None:
    """RC and BL from their lanes straight into the block's left edge, at heights at least 3 um apart."""
    rc, bl = pins["RC"], pins["BL"]
    rc_y, bl_y = snap(rc.center().y), snap(bl.center().y)
    if abs(rc_y - bl_y) < 3.0:
        bl_y = snap(bl.bottom + 0.5) if rc_y - bl.bottom > 3.5 else snap(bl.top - 0.5)
    for net, box, y in (("RC", rc, rc_y), ("BL", bl, bl_y)):
        layer = block.pins[net].layer
        width = max(min(box.height(), 2.0), wire_width(layer, currents[net]))
        route(cell, layer, (lanes.lanes[net].x, y), (box.center().x, y), width=width, net=net, current=currents[net])
        lanes.tap(net, layer, y, currents[net])


@dataclass
class Side:
    collector_bus: db.DBox
    middle_bus: db.DBox
    emitter_bus: db.DBox
    base_line: db.DBox
    switch_base: db.DBox
    bbox: db.DBox


def origins(cell: db.Cell, devices: int, emitters: int, side: str, middle: float) -> list[tuple[float, str]]:
    """Device origins of one side's group, innermost first, its inner outline middle from the axis;
    the n side mirrors the p side about x = 0."""
    outline = variant(cell.layout(), "npn13G2", {"Nx": emitters}).dbbox()
    found = []
    for index in range(devices):
        x = -(middle + outline.right + index * (outline.width() + DEVICE_SPACE))
        found.append((snap(x), "R0") if side == "p" else (snap(-x), "MY"))
    return found


def draw_group(cell: db.Cell, count: int, emitter_count: int, side: str, y: float, middle: float, current: float,
               base_current: float, name: str, nets: dict[str, str]):
    devices, collectors, emitters, bases = [], [], [], []
    for index, (x, orientation) in enumerate(origins(cell, count, emitter_count, side, middle)):
        device = npn13g2(cell, emitter_count, at=(x, y), orientation=orientation, name=f"{name}{index}", nets=nets,
                         currents={"C": current, "B": device_base(current, emitter_count), "E": current})
        bar = device["C"].box
        collector = strap(cell, bar, "Metal1", current, grow="high", net=nets["C"]).box
        via_stack(cell, "Metal2", "Metal5", box=db.DBox(collector.left, y + COLLECTOR_STACK, collector.right, collector.top),
                  net=nets["C"], current=current)
        stack = via_stack(cell, "Metal5", "TopMetal1", box=db.DBox(collector.left, y + COLLECTOR_TOP_METAL, collector.right,
                                                                  collector.top), net=nets["C"], current=current)
        emitter = strap(cell, device["E"].box, "Metal2", current, grow="low", net=nets["E"]).box
        via_stack(cell, "Metal3", "TopMetal1", box=emitter, net=nets["E"], current=current)
        base = strap(cell, device["B"].box, "Metal1", base_current, grow="low", inset=0.03,
                     width=wire_width("Metal2", base_current), net=nets["B"]).box
        devices.append(device)
        collectors.append(stack.pad("TopMetal1"))
        emitters.append(emitter)
        bases.append(base)
    return devices, span(collectors), span(emitters), span(bases)


def span(boxes: list[db.DBox]) -> db.DBox:
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def draw_side(cell: db.Cell, stage: OutputStage, currents: dict[str, float], side: str, ys: float, yc: float,
              middle: float) -> Side:
    outer = "OUTP" if side == "p" else "OUTN"
    switch_base = "INN" if side == "p" else "INP"
    inner = "CEP" if side == "p" else "CEN"
    cascodes, collector_bus, upper_emitters, cascode_bases = draw_group(
        cell, stage.cascode_devices, stage.cascode_nx, side, yc, middle, currents[outer] / stage.cascode_devices,
        currents["VB"], f"cas_{side}", {"C": outer, "B": "VB", "E": inner})
    switches, lower_collectors, tail_bus, switch_bases = draw_group(
        cell, stage.group_devices, stage.choices.group_nx, side, ys, middle, currents[outer] / stage.group_devices,
        currents[switch_base], f"sw_{side}", {"C": inner, "B": switch_base, "E": "TAIL"})

    # buses on TopMetal1 and base lines on Metal2
    rectangle(cell, "TopMetal1", collector_bus, net=outer, current=currents[outer], along="x")
    middle_bus = rectangle(cell, "TopMetal1", db.DBox(lower_collectors.left, lower_collectors.bottom,
                                                      lower_collectors.right, upper_emitters.top), net=inner,
                           current=currents[inner], along="y")
    rectangle(cell, "Metal2", cascode_bases, net="VB", current=currents["VB"], along="x")
    rectangle(cell, "Metal2", switch_bases, net=switch_base, current=currents[switch_base], along="x")
    bbox = span([device.bbox for device in cascodes + switches])
    return Side(collector_bus, middle_bus, tail_bus, cascode_bases, switch_bases, bbox)


@dataclass
class KeepAlive:
    base: db.DBox
    collector: db.DBox


def draw_keep_alive(cell: db.Cell, stage: OutputStage, currents: dict[str, float], side: str, ys: float,
                    x: float) -> KeepAlive:
    """One keep-alive sink beside the axis at the switches' level, its resistor under it to the ring."""
    sign = -1 if side == "p" else 1
    orientation = "R0" if side == "p" else "MY"
    emitter_net, collector_net = ("KEP", "CEP") if side == "p" else ("KEN", "CEN")
    current = currents[emitter_net]
    device = npn13g2(cell, stage.choices.keep_alive_nx, at=(sign * x, ys), orientation=orientation, name=f"ka_{side}",
                     nets={"C": collector_net, "B": "KB", "E": emitter_net},
                     currents={"C": current, "B": device_base(current, stage.choices.keep_alive_nx), "E": current})

    # collector up to the switches' collector bus
    bar = device["C"].box
    height = snap_up(ys + COLLECTOR_TOP_METAL + metal("TopMetal1").width + 0.1 - bar.bottom)
    collector = strap(cell, bar, "Metal1", current, grow="high", width=height, net=collector_net).box
    via_stack(cell, "Metal2", "Metal5", box=db.DBox(collector.left, ys + COLLECTOR_STACK, collector.right, collector.top),
              net=collector_net, current=current)
    stack = via_stack(cell, "Metal5", "TopMetal1", box=db.DBox(collector.left, ys + COLLECTOR_TOP_METAL, collector.right,
                                                              collector.top), net=collector_net, current=current)

    # base toward the axis
    base = strap(cell, device["B"].box, "Metal1", currents["KB"], grow="low", inset=0.03,
                 width=max(0.5, wire_width("Metal2", currents["KB"])), net="KB").box
    line = db.DBox(min(base.left, 0.0), base.bottom, max(base.right, 0.0), base.top)

    # emitter out on the far side and down to its resistor
    plate = device["E"].box
    width = max(0.5, wire_width("Metal2", current))
    stub_x = snap(plate.left - STUB_OFFSET - width / 2) if side == "p" else snap(plate.right + STUB_OFFSET + width / 2)
    resistor = stage.keep_alive_sink_resistor
    size = (resistor.width * 1e6, resistor.length * 1e6)
    outline = variant(cell.layout(), "rppd", {"w": micron(size[0]), "l": micron(size[1]), "b": 0}).dbbox()
    origin = (snap(stub_x + sign * outline.center().x), snap(device.bbox.bottom - 1.0 - outline.top))
    sink = rppd(cell, *size, at=origin, orientation=orientation, name=f"ka_{side}", nets={"PLUS": "GND", "MINUS": emitter_net},
                current=current)
    head = sink["MINUS"].box
    plate_y, head_y = snap(plate.center().y), snap(head.center().y)
    route(cell, "Metal2", (plate.center().x, plate_y), (stub_x, plate_y), width=width, net=emitter_net, current=current)
    route(cell, "Metal2", (stub_x, plate_y), (stub_x, head_y), width=width, net=emitter_net, current=current)
    via_stack(cell, "Metal1", "Metal2", box=head, net=emitter_net, current=current)

    # ground through the group ground line
    foot = sink["PLUS"].box
    ground_width = max(foot.width(), wire_width("Metal1", current))
    ground = rectangle(cell, "Metal1", db.DBox(snap(foot.center().x - ground_width / 2), snap(ys - GROUND_LINE - 0.5),
                                               snap(foot.center().x + ground_width / 2), foot.top), net="GND", current=current,
                       along="y")
    via_stack(cell, "Metal1", "Metal2", box=db.DBox(ground.left, ground.bottom, ground.right, ground.bottom + 1.0),
              net="GND", current=current)
    return KeepAlive(line, stack.pad("TopMetal1"))


@dataclass
class Column:
    left: float
    right: float
    top: float
    ports: dict[str, tuple[float, float]] = field(default_factory=dict)


def right_rows(stage: OutputStage, branch: dict[str, float]) -> list:
    c = stage.choices

    def cascode_reference(row: Row) -> None:
        row.resistor("vbtop", stage.cascode_upper, "VB", "VCC", branch["vbtop"])
        row.npn("vbdiode", c.cascode_reference_nx, "VB", "VB", "VD", branch["vbdiode"])
        row.resistor("vbbottom", stage.cascode_lower, "GND", "VD", branch["vbbottom"])

    def replica(row: Row) -> None:
        row.resistor("reptop", stage.replica_upper, "VREP", "VCC", branch["reptop"])
        row.npn("repdiode", 1, "VREP", "VREP", "VRD", branch["repdiode"])
        row.resistor("repbottom", stage.replica_lower, "GND", "VRD", branch["repbottom"])

    def keep_alive(row: Row) -> None:
        row.resistor("kafeed", stage.keep_alive_feed, "KB", "VCC", branch["kafeed"])
        row.npn("kadiode", 1, "KB", "KB", "KE", branch["kadiode"])
        row.resistor("kadiode", stage.keep_alive_diode_resistor, "GND", "KE", branch["kadiode"])

    def vccl_reference(row: Row) -> None:
        row.resistor("vccltop", stage.vccl_upper, "VX", "VCC", branch["vccltop"])
        row.npn("vccldiode", 1, "VX", "VX", "VXE", branch["vccldiode"])
        row.resistor("vcclbottom", stage.vccl_lower, "GND", "VXE", branch["vcclbottom"])

    def vccl_follower(row: Row) -> None:
        row.npn("vccl", 1, "VCC", "VX", "VCCL", branch["vccl"])
        row.resistor("vcclload", stage.vccl_load, "GND", "VCCL", branch["vcclload"])

    return [("cascode_reference", cascode_reference, {"VB": "left", "VCC": "left"}),
            ("replica", replica, {"VCC": "left", "VREP": "right"}),
            ("keep_alive", keep_alive, {"VCC": "left", "KB": "left"}),
            ("vccl_reference", vccl_reference, {"VCC": "left", "VX": "left"}),
            ("vccl_follower", vccl_follower, {"VCC": "left", "VX": "left", "VCCL": "right"})]


def left_rows(stage: OutputStage, branch: dict[str, float]) -> list:
    c = stage.choices

    def driver(row: Row) -> None:
        row.nmos("drv", c.driver_width * 1e6, c.driver_length * 1e6, c.driver_fingers, "VCC", "ISET", "BL", branch["drv"])
        row.resistor("drvload", stage.driver_pulldown, "GND", "BL", branch["drvload"])

    def common_base(row: Row) -> None:
        row.resistor("cbfeed", stage.common_base_feed, "CB", "VCC", branch["cbfeed"])
        row.resistor("cboffset", stage.common_base_offset, "CBD", "CB", branch["cboffset"])
        row.npn("cb", 1, "ISET", "CB", "RC", branch["cb"])
        row.npn("cbdiode", 1, "CBD", "CBD", "BL", branch["cbdiode"])

    return [("driver", driver, {"VCC": "right", "ISET": "right", "BL": "right"}),
            ("common_base", common_base, {"VCC": "right", "ISET": "both", "RC": "right", "BL": "right"})]


def stack_column(cell: db.Cell, rows, currents, lanes: Lanes, toward: int, anchor: float, limit: float, beyond: float,
                 caps=()) -> Column:
    """Rows bottom-up from the band, their right end (toward > 0) or left end at anchor, then the caps.

    Each row is its own cell. Its exports toward the lanes join them, and the others end at the column's
    far side as ports. A column taller than limit stands clear of the groups, past beyond.
    """
    layout = cell.layout()
    inward = "right" if toward > 0 else "left"
    built = []
    for name, fill, exports in rows:
        row = Row(layout.create_cell(f"{NAME}_{name}"), 0.0, 0.0, currents)
        fill(row)
        built.append((row.finish(exports), exports))
    height = sum(row.top - row.low + ROW_GAP for row, _ in built)
    height += sum(value.width * 1e6 + 1.2 + ROW_GAP for value, _ in caps)
    if BAND + height > limit:
        anchor = min(anchor, beyond - COLUMN_GAP) if toward > 0 else max(anchor, beyond + COLUMN_GAP)

    y = BAND
    column = Column(1e9, -1e9, 0.0)
    ports = []
    for row, exports in built:
        x = anchor - row.right if toward > 0 else anchor - row.left
        shift = db.DTrans(db.DVector(snap(x), snap(y - row.low)))
        cell.insert(db.DCellInstArray(row.cell.cell_index(), shift))
        row_to_lanes(cell, row, shift, lanes, [net for net, side in exports.items() if side in (inward, "both")])
        ports.extend((net, shift * row.tracks[net], track_current(row, net)) for net, side in exports.items() if side != inward)
        box = shift * (row.cell.dbbox() + db.DBox(row.left, row.low, row.right, row.top))
        column.left, column.right = min(column.left, box.left), max(column.right, box.right)
        y = box.top + ROW_GAP

    # ports out to the column's far side
    for net, track, current in ports:
        if toward < 0:
            rectangle(cell, "Metal3", db.DBox(track.right - 0.1, track.bottom, column.right, track.top), net=net,
                      current=current, along="x")
            column.ports[net] = (column.right, track.center().y)
        else:
            rectangle(cell, "Metal3", db.DBox(column.left, track.bottom, track.left + 0.1, track.top), net=net,
                      current=current, along="x")
            column.ports[net] = (column.left, track.center().y)
    for value, net in caps:
        side = value.width * 1e6
        x = anchor - 0.6 - side if toward > 0 else anchor + 0.6
        capacitor = cap_cmim(cell, side, value.length * 1e6, at=(snap(x), snap(y + 0.6)), name=net.lower(),
                             nets={"PLUS": net, "MINUS": "GND"}, current=CAP_CURRENT)
        cap_to_lane(cell, capacitor, lanes, net)
        plate = capacitor["MINUS"].box
        ground_y = snap(plate.center().y - 6.0)
        start = plate.right - 1.0 if toward > 0 else plate.left + 1.0
        route(cell, "Metal5", (start, ground_y), (lanes.lanes["GND"].x, ground_y),
              width=max(1.0, wire_width("Metal5", CAP_CURRENT)), net="GND", current=CAP_CURRENT)
        lanes.tap("GND", "Metal5", ground_y, CAP_CURRENT)
        column.left, column.right = min(column.left, capacitor.bbox.left), max(column.right, capacitor.bbox.right)
        y = capacitor.bbox.top + ROW_GAP
    column.top = y
    return column


def row_to_lanes(cell: db.Cell, row: Row, shift: db.DTrans, lanes: Lanes, nets: list[str]) -> None:
    """Carry a row's exported tracks and its ground rail across to their lanes."""
    for net in nets:
        track = shift * row.tracks[net]
        x = lanes.lanes[net].at(track.center().y)
        current = track_current(row, net)
        if x > track.right:
            rectangle(cell, "Metal3", db.DBox(track.right - 0.1, track.bottom, x, track.top), net=net, current=current,
                      along="x")
        else:
            rectangle(cell, "Metal3", db.DBox(x, track.bottom, track.left + 0.1, track.top), net=net, current=current,
                      along="x")
        lanes.tap(net, "Metal3", track.center().y, current)
    ground = lanes.lanes["GND"]
    rail = shift * row.rail
    ground_current = max(row.ground_current, 1e-4)
    if ground.x > rail.right:
        rectangle(cell, "Metal1", db.DBox(rail.right - 0.1, rail.bottom, ground.x + 0.5, rail.top), net="GND",
                  current=ground_current, along="x")
    else:
        rectangle(cell, "Metal1", db.DBox(ground.x - 0.5, rail.bottom, rail.left + 0.1, rail.top), net="GND",
                  current=ground_current, along="x")
    lanes.tap("GND", "Metal1", rail.center().y, ground_current)


def track_current(row: Row, net: str) -> float:
    return min(row.currents[net], sum(tap.current for tap in row.taps if tap.net == net))


def cap_to_lane(cell: db.Cell, capacitor, lanes: Lanes, net: str) -> None:
    """The top plate to its net's lane on TopMetal1."""
    plate = capacitor["PLUS"].box
    y = snap(plate.center().y + 4.0)
    x = lanes.lanes[net].at(y)
    edge = plate.right - 1.0 if x > plate.right else plate.left + 1.0
    route(cell, "TopMetal1", (edge, y), (x, y), width=wire_width("TopMetal1", CAP_CURRENT), net=net, current=CAP_CURRENT)
    lanes.tap(net, "TopMetal1", y, CAP_CURRENT)


def cap_to_ground(cell: db.Cell, capacitor, lanes: Lanes, y: float) -> None:
    """The Metal5 plate down its lane-side edge to y and across to the GND lane, clear of the substrate ring."""
    plate = capacitor["MINUS"].box
    lane = lanes.lanes["GND"].x
    width = max(1.0, wire_width("Metal5", CAP_CURRENT))
    x = snap(plate.left + width / 2) if lane < plate.left else snap(plate.right - width / 2)
    wire(cell, "Metal5", [(x, snap(plate.bottom + width)), (x, y), (lane, y)], width, net="GND", current=CAP_CURRENT)
    lanes.tap("GND", "Metal5", y, CAP_CURRENT)


def corner_cap(cell: db.Cell, value, at: tuple[float, float], toward: str, name: str, net: str):
    """A cap from net to GND with its Metal5 plate's lower corner on the lane side at at."""
    side = value.width * 1e6
    x, y = at
    left = x if toward == "left" else x - side - 1.2
    return cap_cmim(cell, side, value.length * 1e6, at=(snap(left + 0.6), snap(y + 0.6)), name=name,
                    nets={"PLUS": net, "MINUS": "GND"}, current=CAP_CURRENT)


# snubbers: space from a cap's Metal5 plate to the resistor's via stack (Mn.f), and setback of each via stack
# from its resistor head, which keeps the two stacks' TopMetal1 1.64 um apart across the resistor
SNUBBER_CAP_SPACE = 0.7
SNUBBER_SETBACK = 0.1


@dataclass
class Snubber:
    resistor: Device
    capacitor: Device
    pad_middle: float


def draw_snubber(cell: db.Cell, stage: OutputStage, current: float, side: str, bus: db.DBox) -> Snubber:
    """One side's collector snubber over its collector bus. The cap runs from the axis outward, where its
    Metal5 plate meets the other side's, and the rppd lies beyond it with one head toward the cap's top
    plate and the other under the output pad, which moves outward past it. The n side mirrors the p side."""
    sign = -1 if side == "p" else 1
    collector, node = ("OUTP", "SNP") if side == "p" else ("OUTN", "SNN")

    def span(near: float, far: float, bottom: float, top: float) -> db.DBox:
        """A box from near to far (distances from the axis) on this side."""
        return db.DBox(min(sign * near, sign * far), bottom, max(sign * near, sign * far), top)

    def reach(box: db.DBox) -> tuple[float, float]:
        return tuple(sorted((sign * box.left, sign * box.right)))

    # cap beside the axis, its top plate 1.64 um above the bus and from the other side's, its Metal5 plate
    # joined to the other side's on the axis
    space = metal("TopMetal1").space
    bottom = snap_up(bus.top + space + 0.1)
    value = stage.snubber_cap
    width, length = value.width * 1e6, value.length * 1e6
    with paused(cell.layout()):
        trial = cap_cmim(cell, width, length, name="trial", nets={"PLUS": node, "MINUS": "VCC"}, current=current)
        inset = width - trial["PLUS"].box.right
        trial.instance.delete()
    offset = snap_up(max(deck()["Mim_b"] / 2, space / 2 - inset))
    capacitor = cap_cmim(cell, width, length, at=(sign * (offset + width), bottom),
                         orientation="R0" if side == "p" else "MY", name=f"snub_{side}",
                         nets={"PLUS": node, "MINUS": "VCC"}, current=current)
    plate = capacitor["MINUS"].box
    plate_near, plate_edge = reach(plate)
    rectangle(cell, "Metal5", span(0.0, max(plate_near, 0.0) + 1.0, plate.bottom, plate.top), net="VCC",
              current=current, along="x")
    top_plate = reach(capacitor["PLUS"].box)[1]

    # resistor across, a via stack on each head
    value = stage.snubber_resistor
    size = (value.width * 1e6, value.length * 1e6)
    orientation = "R90" if side == "p" else "MXR90"
    with paused(cell.layout()):
        trial = rppd(cell, *size, orientation=orientation, name="trial", nets={"PLUS": collector, "MINUS": node},
                     current=current)
        inner, outer = sorted((reach(trial[name].box) for name in ("PLUS", "MINUS")))
        inward = "PLUS" if reach(trial["PLUS"].box) == inner else "MINUS"
        low, high = trial["PLUS"].box.bottom, trial["PLUS"].box.top
        trial.instance.delete()
    heads = {inward: node, ("MINUS" if inward == "PLUS" else "PLUS"): collector}
    stack = stack_width("Metal1", "TopMetal1", high - low, current)
    start = plate_edge + SNUBBER_CAP_SPACE
    origin = snap(start + stack + SNUBBER_SETBACK - inner[0])
    resistor = rppd(cell, *size, at=(sign * origin, snap(bottom - low)), orientation=orientation, name=f"snub_{side}",
                    nets=heads, current=current)
    low, high = resistor["PLUS"].box.bottom, resistor["PLUS"].box.top
    inner = (origin + inner[0], origin + inner[1])
    outer = (origin + outer[0], origin + outer[1])
    near_stack = span(start, start + stack, low, high)
    far_start = outer[1] + SNUBBER_SETBACK
    if far_start + PAD > reach(bus)[1]:
        raise ValueError(f"the {side} snubber pushes its output pad past the end of the collector bus")
    far_stack = span(far_start, far_start + stack, low, high)
    for head, stack_box, net in ((inner, near_stack, node), (outer, far_stack, collector)):
        reached = reach(stack_box)
        rectangle(cell, "Metal1", span(min(head[0], reached[0]), max(head[1], reached[1]), low, high), net=net,
                  current=current, kind="pad", along="x")
        via_stack(cell, "Metal1", "TopMetal1", box=stack_box, net=net, current=current)

    # SNP across the cap's Metal5 rim into its top plate; the pad covers the OUTP stack
    rectangle(cell, "TopMetal1", span(start + 1.0, top_plate - 1.0, low, high), net=node, current=current, along="x")
    return Snubber(resistor, capacitor, snap(sign * (far_start + PAD / 2)))


def snubber_supply(cell: db.Cell, snubbers: dict[str, Snubber], lanes: Lanes, current: float) -> None:
    """A Metal5 strap along the top of each cap's plate, out under the output pad to the p side's VCC lane.

    The n side's strap has no lane within reach and ends there, so that both output pads have the same
    plate under them; the caps' plates are joined on the axis, so it is on VCC all the same.
    """
    lane = lanes.lanes["VCC"]
    width = wire_width("Metal5", current)
    y = snap(snubbers["p"].capacitor["MINUS"].box.top - width / 2)
    for side, snubber in snubbers.items():
        plate = snubber.capacitor["MINUS"].box
        inside, end = (plate.left + 1.0, -abs(lane.x)) if side == "p" else (plate.right - 1.0, abs(lane.x))
        rectangle(cell, "Metal5", db.DBox(min(end, inside), y - width / 2, max(end, inside), y + width / 2), net="VCC",
                  current=current, along="x")
    lanes.tap("VCC", "Metal5", y, current)


def stack_width(lower: str, upper: str, height: float, current: float) -> float:
    """Least width of a via stack of this height whose arrays hold the vias for current on every cut."""
    needed = via_count(current)

    def holds(width: float) -> bool:
        return all(fits(db.DBox(0.0, 0.0, width, height), cut, needed) for cut in cut_between(lower, upper))

    if not holds(1e3):
        raise ValueError(f"no {lower} to {upper} via stack {height} um high holds {needed} vias a cut")
    width = metal(upper).width
    while not holds(width):
        width = snap(width + 2 * GRID)
    return width


def fits(box: db.DBox, cut: Cut, needed: int) -> bool:
    area = box.enlarged(-cut.below_endcap, -cut.below_endcap) & box.enlarged(-cut.above_endcap, -cut.above_endcap)
    columns, rows, _, _ = grid(area, cut)
    return columns * rows >= needed

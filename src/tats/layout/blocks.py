"""Rows of small bias devices for the floorplan, wired by Metal2 stubs to one Metal3 track a net.

A row places its devices left to right on a Metal1 ground rail over a ptap1 row. Every terminal that
is not on GND is brought to Metal2 at a tap beside or above its device and rises as a vertical stub
to its net's track above the row; ground terminals drop to the rail on Metal1.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from tats.sizing.output_stage import OutputStage

from .currents import paused
from .pcells import Device, base_current, cap_cmim, npn13g2, rppd, sg13_hv_nmos, sg13_hv_pmos
from .ptap import TIE_WIDTH, tie_row
from .route import rectangle, route, stack_side, via_stack
from .rules import GRID, cut_between, cut_rule, metal, snap, snap_up, via_count, wire_width
from .strap import strap

GAP = 2.5
RAIL_CLEARANCE = 1.5
TRACK_CLEARANCE = 1.2
TRACK_SPACE = 0.6
STUB_OFFSET = 0.35
FLAT_LENGTH = 10.0
# height of the Via1 pad at the top of a pmos well tie
WELL_TIE_PAD = 0.6
SHORT_STRIP = 2.0
# pull of the base strap's top edge below its bar's, to keep clear of the emitter plate above
BASE_INSET = 0.03
# space from a cap's Metal5 plate to the via stacks beside it
CAP_TAB_SPACE = 0.6


@dataclass
class Tap:
    net: str
    x: float
    y: float
    current: float


@dataclass
class Row:
    cell: db.Cell
    left: float
    bottom: float
    currents: dict[str, float]
    taps: list[Tap] = field(default_factory=list)
    devices: dict[str, Device] = field(default_factory=dict)
    ground_current: float = 0.0
    cursor: float = 0.0
    top: float = 0.0
    tracks: dict[str, db.DBox] = field(default_factory=dict)
    rail: db.DBox = field(default_factory=db.DBox)
    base: float = 0.0
    low: float = 0.0
    right: float = 0.0

    def __post_init__(self) -> None:
        self.cursor = self.left
        self.base = self.bottom + TIE_WIDTH + RAIL_CLEARANCE
        self.top = self.base

    def stub_width(self, current: float) -> float:
        return max(0.5, wire_width("Metal2", current))

    def current(self, net: str, branch: float) -> float:
        return min(self.currents[net], branch)

    def place(self, make, name: str, probe=None) -> Device:
        with paused(self.cell.layout()):
            trial = (probe or make)((0.0, 0.0))
            box = trial.bbox
            trial.delete()
        device = make((snap(self.cursor - box.left), snap(self.base - box.bottom)))
        self.cursor = device.bbox.right + GAP
        self.top = max(self.top, device.bbox.top)
        self.devices[name] = device
        return device

    # devices

    def npn(self, name: str, emitters: int, collector: str, base: str, emitter: str, branch: float) -> Device:
        nets = {"C": collector, "B": base, "E": emitter}
        currents = {"C": branch, "B": base_current(branch, emitters), "E": branch}
        device = self.place(lambda at: npn13g2(self.cell, emitters, at=at, name=name, nets=nets, currents=currents), name)
        # The emitter's Metal2 line lies between the base and collector straps, and may be wider than its plate,
        # so each strap keeps the wide space from it (Mn.e).
        y, width = self.emitter_line(device, self.current(emitter, branch))
        self.collector_tap(device, collector, self.current(collector, branch), y + width / 2)
        self.base_tap(device, base, self.current(base, branch))
        self.emitter_tap(device, emitter, self.current(emitter, branch), y, width)
        self.cursor += 1.0
        return device

    def collector_tap(self, device: Device, net: str, current: float, below: float) -> None:
        """The collector's Metal2 strap, grown up from its bar and starting the wide space above below."""
        width = self.stub_width(current)
        bar = device["C"].box
        inset = max(0.0, snap_up(below + metal("Metal2").wide_space, GRID) - bar.bottom)
        grown = strap(self.cell, bar, "Metal1", current, grow="high", inset=inset, width=max(width, 0.6), net=net)
        self.taps.append(Tap(net, snap(bar.center().x), snap(grown.box.center().y), current))

    def base_tap(self, device: Device, net: str, current: float) -> None:
        width = self.stub_width(current)
        bar = device["B"].box
        grown = strap(self.cell, bar, "Metal1", current, grow="low", inset=BASE_INSET,
                      width=max(0.4, wire_width("Metal2", current)), net=net)
        x = snap(bar.right + STUB_OFFSET + width / 2)
        y = snap(grown.box.center().y)
        route(self.cell, "Metal2", (grown.box.center().x, y), (x, y), width=grown.box.height(), net=net, current=current)
        self.taps.append(Tap(net, x, y, current))

    def emitter_line(self, device: Device, current: float) -> tuple[float, float]:
        """Centre and width of the emitter's Metal2 line: on the plate's centre, as wide as the plate or as its
        current needs, and raised where needed to keep the wide space above the base strap."""
        plate, bar = device["E"].box, device["B"].box
        width = snap_up(max(min(plate.height(), self.stub_width(current)), wire_width("Metal2", current)))
        base_top = snap(bar.top - BASE_INSET)
        return max(snap(plate.center().y), snap_up(base_top + metal("Metal2").wide_space + width / 2, GRID)), width

    def emitter_tap(self, device: Device, net: str, current: float, y: float, line_width: float) -> None:
        width = self.stub_width(current)
        plate = device["E"].box
        x = snap(plate.left - STUB_OFFSET - width / 2)
        route(self.cell, "Metal2", (plate.center().x, y), (x, y), width=line_width, net=net, current=current)
        self.taps.append(Tap(net, x, y, current))

    def resistor(self, name: str, value, plus: str, minus: str, branch: float) -> Device:
        """An rppd from the stage's Resistor; PLUS is its lower (R0) or right (R90) head. Long ones lie flat."""
        width, length = value.width * 1e6, value.length * 1e6
        flat = length > FLAT_LENGTH
        orientation = "R90" if flat else "R0"
        if not flat and plus != "GND":
            self.cursor += 1.5
        nets = {"PLUS": plus, "MINUS": minus}
        device = self.place(lambda at: rppd(self.cell, width, length, at=at, orientation=orientation, name=name, nets=nets,
                                            current=branch), name)
        for terminal, net in (("PLUS", plus), ("MINUS", minus)):
            head = device[terminal].box
            current = self.current(net, branch)
            if net == "GND":
                self.ground(head, branch, flat and terminal == "PLUS", flat)
            elif flat:
                self.flat_head_tap(head, net, current, outward=1 if terminal == "PLUS" else -1)
            elif terminal == "MINUS":
                self.upper_head_tap(head, net, current)
            else:
                self.lower_head_tap(head, net, current)
        return device

    def ground(self, head: db.DBox, current: float, right: bool, flat: bool) -> None:
        width = max(head.width() if not flat else 0.3, wire_width("Metal1", current))
        if not flat:
            centre = head.center().x
            box = db.DBox(snap(centre - width / 2), self.bottom, snap(centre + width / 2), head.top)
        elif right:
            box = db.DBox(head.left, self.bottom, snap(head.left + width), head.top)
        else:
            box = db.DBox(snap(head.right - width), self.bottom, head.right, head.top)
        rectangle(self.cell, "Metal1", box, net="GND", current=current, along="y")
        self.ground_current += current

    def pad(self, box: db.DBox, count: int, along: str) -> db.DBox:
        """box grown along y ("up"/"down") or x ("left"/"right") until it holds count Via1."""
        cut = cut_rule("Via1")
        margin = 2 * max(cut.below_endcap, cut.above_endcap)
        pitch = cut.size + cut.array_space
        if along in ("up", "down"):
            across = max(1, math.floor((box.width() - margin + cut.space) / (cut.size + cut.space)))
            lines = math.ceil(count / across)
            need = snap_up(lines * pitch - cut.array_space + margin)
            if along == "up":
                return db.DBox(box.left, box.bottom, box.right, max(box.top, box.bottom + need))
            return db.DBox(box.left, min(box.bottom, box.top - need), box.right, box.top)
        across = max(1, math.floor((box.height() - margin + cut.space) / (cut.size + cut.space)))
        lines = math.ceil(count / across)
        need = snap_up(lines * pitch - cut.array_space + margin)
        if along == "right":
            return db.DBox(box.left, box.bottom, max(box.right, box.left + need), box.top)
        return db.DBox(min(box.left, box.right - need), box.bottom, box.right, box.top)

    def upper_head_tap(self, head: db.DBox, net: str, current: float) -> None:
        area = self.pad(db.DBox(head.left, head.top, head.right, head.top + 0.3), via_count(current), "up")
        rectangle(self.cell, "Metal1", area + head, net=net, current=current, along="y")
        via_stack(self.cell, "Metal1", "Metal2", box=area, net=net, current=current)
        self.top = max(self.top, area.top)
        self.taps.append(Tap(net, snap(area.center().x), snap(area.center().y), current))

    def lower_head_tap(self, head: db.DBox, net: str, current: float) -> None:
        # The link takes the head's current out along x, so it covers the whole head and grows up over the body
        # as far as its current needs.
        width = self.stub_width(current)
        link_top = max(head.top, snap_up(head.bottom + wire_width("Metal1", current)))
        right = head.left - STUB_OFFSET
        seed = db.DBox(snap(right - max(width, 0.5)), head.bottom - 0.3, right, link_top)
        area = self.pad(seed, via_count(current), "left")
        rectangle(self.cell, "Metal1", db.DBox(area.left, head.bottom, head.right, link_top), net=net, current=current,
                  along="x")
        rectangle(self.cell, "Metal1", area, net=net, current=current, kind="pad")
        via_stack(self.cell, "Metal1", "Metal2", box=area, net=net, current=current)
        self.taps.append(Tap(net, snap(area.center().x), snap(area.center().y), current))

    def flat_head_tap(self, head: db.DBox, net: str, current: float, outward: int) -> None:
        span = max(1.0, self.stub_width(current), wire_width("Metal1", current))
        if outward > 0:
            seed = db.DBox(snap(head.right - span), head.top, head.right, head.top + 0.3)
        else:
            seed = db.DBox(head.left, head.top, snap(head.left + span), head.top + 0.3)
        area = self.pad(seed, via_count(current), "up")
        rectangle(self.cell, "Metal1", area + head, net=net, current=current, along="y")
        via_stack(self.cell, "Metal1", "Metal2", box=area, net=net, current=current)
        self.top = max(self.top, area.top)
        self.taps.append(Tap(net, snap(area.center().x), snap(area.center().y), current))

    def nmos(self, name: str, width: float, length: float, fingers: int, drain: str, gate: str, source: str,
             branch: float) -> Device:
        """An hv nmos with its gate contacts below; drain strips comb up to a top bar, sources down to a bottom bar."""
        return self.mos(sg13_hv_nmos, name, width, length, fingers, {"D": drain, "G": gate, "S": source}, branch)

    def pmos(self, name: str, width: float, length: float, fingers: int, drain: str, gate: str, source: str, bulk: str,
             branch: float) -> Device:
        """An hv pmos drawn as nmos, with its well tie on the right joined to the bulk's track."""
        return self.mos(sg13_hv_pmos, name, width, length, fingers, {"D": drain, "G": gate, "S": source, "B": bulk},
                        branch)

    def mos(self, draw, name: str, width: float, length: float, fingers: int, nets: dict[str, str],
            branch: float) -> Device:
        drain, gate, source = nets["D"], nets["G"], nets["S"]
        self.cursor += 2.0
        # The gate draws no DC current, and its wire keeps the contact row's height to stay clear of the strips.
        gate_current = 1e-6
        currents = {"D": branch, "G": gate_current, "S": branch}
        device = self.place(lambda at: draw(self.cell, width, length, fingers, at=at, gate_contact="bottom", name=name,
                                            nets=nets, currents=currents), name,
                            lambda at: draw(self.cell, width, length, fingers, at=at, gate_contact=None, name=name,
                                            nets=nets, currents=currents))
        strip_current = branch / len(device["D"].boxes)
        source_strip_current = branch / len(device["S"].boxes)
        count = via_count(strip_current)
        drains, sources = device["D"].boxes, device["S"].boxes
        low = min(box.bottom for box in drains)
        high = max(box.top for box in drains)
        contact = device["G"].box
        top_bar = db.DBox(min(b.left for b in drains) - 0.2, high + 0.6, max(b.right for b in drains) + 0.2,
                          high + 0.6 + max(0.5, wire_width("Metal2", self.current(drain, branch))))
        bottom_bar = db.DBox(min(b.left for b in sources) - 0.2, contact.bottom - 0.8 - max(0.5, wire_width("Metal2", branch)),
                             max(b.right for b in sources) + 0.2, contact.bottom - 0.8)
        # Strips shorter than SHORT_STRIP take their vias in the middle.
        if high - low >= SHORT_STRIP:
            drain_span, source_span = (low + 1.0, high - 0.5), (low + 0.5, high - 1.0)
        else:
            middle = snap((low + high) / 2)
            drain_span = source_span = (middle - 0.2, middle + 0.2)
        for strip in drains:
            finger = db.DBox(strip.center().x - 0.15, drain_span[0], strip.center().x + 0.15, top_bar.top)
            pad = db.DBox(finger.left, drain_span[0], finger.right, drain_span[1])
            rectangle(self.cell, "Metal1", pad, net=drain, current=strip_current)
            rectangle(self.cell, "Metal2", finger, net=drain, current=strip_current)
            via_stack(self.cell, "Metal1", "Metal2", box=pad, count=count, net=drain, current=strip_current)
        for strip in sources:
            finger = db.DBox(strip.center().x - 0.15, bottom_bar.bottom, strip.center().x + 0.15, source_span[1])
            pad = db.DBox(finger.left, source_span[0], finger.right, source_span[1])
            rectangle(self.cell, "Metal1", pad, net=source, current=source_strip_current)
            rectangle(self.cell, "Metal2", finger, net=source, current=source_strip_current)
            via_stack(self.cell, "Metal1", "Metal2", box=pad, count=count, net=source, current=source_strip_current)
        rectangle(self.cell, "Metal2", top_bar, net=drain, current=self.current(drain, branch))
        rectangle(self.cell, "Metal2", bottom_bar, net=source, current=branch)
        self.top = max(self.top, top_bar.top)
        self.taps.append(Tap(drain, snap(top_bar.center().x), snap(top_bar.center().y), self.current(drain, branch)))

        # well tie up to the bulk's track; the source's stub rises clear of the drain's bar
        edge = max(bottom_bar.right, top_bar.right)
        if "B" in device.terminals:
            tie = device["B"].box
            area = db.DBox(tie.left, snap(tie.top - WELL_TIE_PAD), tie.right, tie.top)
            via_stack(self.cell, "Metal1", "Metal2", box=area, net=nets["B"], current=gate_current)
            self.taps.append(Tap(nets["B"], snap(area.center().x), snap(area.center().y), gate_current))
            edge = max(edge, device.bbox.right)

        # source bar out to the right, gate out to the left
        current = self.current(source, branch)
        x = snap(edge + 1.0 + self.stub_width(current) / 2)
        y = snap(bottom_bar.center().y)
        route(self.cell, "Metal2", (bottom_bar.center().x, y), (x, y), width=bottom_bar.height(), net=source, current=current)
        self.taps.append(Tap(source, x, y, current))
        x = snap(device.bbox.left - 1.2)
        route(self.cell, "Metal1", (contact.center().x, contact.center().y), (x, contact.center().y), width=contact.height(),
              net=gate, current=gate_current)
        area = self.pad(db.DBox(x - 0.4, contact.center().y - 0.25, x + 0.4, contact.center().y + 0.25), 2, "down")
        rectangle(self.cell, "Metal1", area, net=gate, current=gate_current, kind="pad")
        via_stack(self.cell, "Metal1", "Metal2", box=area, count=2, net=gate, current=gate_current)
        self.taps.append(Tap(gate, x, snap(area.center().y), gate_current))
        self.cursor = max(self.cursor, edge + 3.0)
        return device

    def capacitor(self, name: str, width: float, length: float, plus: str, minus: str, branch: float) -> Device:
        """A cap_cmim whose Metal5 plate (MINUS) comes out on a tab to the left and whose TopMetal1 plate (PLUS)
        comes out on a tab to the right, each down a via stack to Metal2 beside the cap."""
        self.cursor += 2.0
        nets = {"PLUS": plus, "MINUS": minus}
        device = self.place(lambda at: cap_cmim(self.cell, width, length, at=at, name=name, nets=nets, current=branch),
                            name)
        plate, top_plate = device["MINUS"].box, device["PLUS"].box
        y = snap(plate.center().y)

        # bottom plate to the left
        current = self.current(minus, branch)
        side = stack_side(cut_between("Metal2", "Metal5"), via_count(current))
        x = snap(plate.left - CAP_TAB_SPACE - side / 2)
        rectangle(self.cell, "Metal5", db.DBox(x, snap(y - side / 2), plate.left + 0.5, snap(y + side / 2)), net=minus,
                  current=current, along="x")
        via_stack(self.cell, "Metal2", "Metal5", centre=(x, y), net=minus, current=current)
        self.taps.append(Tap(minus, x, y, current))

        # top plate to the right, its stack clear of the bottom plate
        current = self.current(plus, branch)
        side = max(metal("TopMetal1").width, stack_side(cut_between("Metal2", "TopMetal1"), via_count(current)))
        x = snap(plate.right + CAP_TAB_SPACE + side / 2)
        rectangle(self.cell, "TopMetal1", db.DBox(top_plate.right - 1.0, snap(y - side / 2), snap(x + side / 2),
                                                  snap(y + side / 2)), net=plus, current=current, along="x")
        via_stack(self.cell, "Metal2", "TopMetal1", centre=(x, y), net=plus, current=current)
        self.taps.append(Tap(plus, x, y, current))
        self.cursor = max(self.cursor, x + side / 2 + GAP)
        return device

    # wiring

    def finish(self, exports: dict[str, str] | None = None) -> "Row":
        """Ground rail and ties under the row, then one Metal3 track a net above it. Exports carry a track
        to the row's "left" or "right" end, or to "both"."""
        exports = exports or {}
        self.right = self.cursor - GAP
        # The rail grows downward past its ties, so that the devices keep their clearance.
        tie_row(self.cell, (self.left, self.bottom), self.right - self.left)
        height = max(TIE_WIDTH, wire_width("Metal1", self.ground_current))
        self.rail = rectangle(self.cell, "Metal1", db.DBox(self.left, self.bottom + TIE_WIDTH - height, self.right,
                                                          self.bottom + TIE_WIDTH), net="GND", current=self.ground_current)
        self.low = self.rail.bottom

        y = self.top + TRACK_CLEARANCE
        nets = list(dict.fromkeys(tap.net for tap in self.taps))
        for net in nets:
            taps = [tap for tap in self.taps if tap.net == net]
            total = min(self.currents[net], sum(tap.current for tap in taps))
            width = max(0.5, wire_width("Metal3", total))
            side = max(stack_side(cut_between("Metal2", "Metal3"), via_count(tap.current)) for tap in taps)
            centre = snap(y + max(width, side) / 2)
            low = min(tap.x for tap in taps) - width / 2
            high = max(tap.x for tap in taps) + width / 2
            if exports.get(net) in ("left", "both"):
                low = self.left
            if exports.get(net) in ("right", "both"):
                high = self.right
            track = db.DBox(low, centre - width / 2, high, centre + width / 2)
            rectangle(self.cell, "Metal3", track, net=net, current=total, along="x")
            self.tracks[net] = track
            for tap in taps:
                route(self.cell, "Metal2", (tap.x, tap.y), (tap.x, centre), width=self.stub_width(tap.current), net=net,
                      current=tap.current)
                via_stack(self.cell, "Metal2", "Metal3", centre=(tap.x, centre), net=net, current=tap.current)
            y = centre + max(width, side) / 2 + TRACK_SPACE
        self.top = y
        return self


"""Small cells drawn from their subcircuit and a placement plan.

The plan names the rows of devices, bottom first, and the groups of matched devices. Each row is a
tats.layout.blocks.Row on its own substrate tie row, with one Metal3 track a net. Nets that reach more
than one row, and every port, run on Metal4 lanes to the right of the rows, and each port is labelled
on its lane. Every device and every net is read from the subcircuit; wires are sized from the net currents.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tats import kit
from tats.circuit import Device as Part
from tats.circuit import Subcircuit

from .blocks import Row
from .currents import current_map
from .density import density
from .floorplan import stack_width
from .pcells import new_layout
from .route import label, rectangle, via_stack
from .rules import snap, wire_width

ROW_GAP = 2.0
LANE_GAP = 3.0
LANE_SPACE = 1.0
# Centres of matched devices agree within this, in um.
TOLERANCE = 0.005


class PlanError(ValueError):
    pass


class LayoutRefused(ValueError):
    pass


@dataclass(frozen=True)
class Matched:
    """Devices that must stand symmetric about one centre: the centre devices in the middle of the group,
    every other device mirrored by one of the same model and size."""

    devices: tuple[str, ...]
    centre: tuple[str, ...] = ()


@dataclass(frozen=True)
class Plan:
    cell: str
    rows: tuple[tuple[str, ...], ...]
    matched: tuple[Matched, ...] = ()


@dataclass
class Drawn:
    """Where each device was drawn: its row and the box of its PCell in the top cell."""

    layout: db.Layout
    rows: dict[str, int] = field(default_factory=dict)
    boxes: dict[str, db.DBox] = field(default_factory=dict)
    lanes: dict[str, db.DBox] = field(default_factory=dict)
    labels: dict[str, tuple[str, db.DPoint]] = field(default_factory=dict)

    @property
    def area(self) -> float:
        return self.layout.top_cell().dbbox().area()


# plan checks

def resolve(circuit: Subcircuit, name: str) -> Part:
    """The device that a plan names, by its instance name (XQq1) or by its name where that is unique."""
    found = [device for device in circuit.devices if device.instance == name]
    if not found:
        found = [device for device in circuit.devices if device.name == name]
    if not found:
        raise PlanError(f"{circuit.name} has no device {name}")
    if len(found) > 1:
        raise PlanError(f"{circuit.name} has {len(found)} devices named {name}; name one by its instance "
                        f"({', '.join(device.instance for device in found)})")
    return found[0]


def placed(circuit: Subcircuit, plan: Plan) -> dict[str, tuple[int, Part]]:
    """Every device of the circuit by instance name, with the row that the plan puts it in. A device that the
    plan leaves out, names twice or that the circuit does not hold is refused."""
    found: dict[str, tuple[int, Part]] = {}
    for row, names in enumerate(plan.rows):
        for name in names:
            device = resolve(circuit, name)
            if device.instance in found:
                raise PlanError(f"the plan of {plan.cell} places {device.instance} twice")
            found[device.instance] = (row, device)
    missing = [device.instance for device in circuit.devices if device.instance not in found]
    if missing:
        raise PlanError(f"the plan of {plan.cell} does not place {', '.join(missing)}")
    return found


def size_class(device: Part) -> tuple:
    return (device.model, tuple(sorted(device.params.items())))


def check_order(circuit: Subcircuit, plan: Plan) -> None:
    """Each matched group within one row, its centre devices in the middle of it, and the others in pairs
    of one size about them."""
    for group in plan.matched:
        devices = [resolve(circuit, name) for name in group.devices]
        centre = {resolve(circuit, name).instance for name in group.centre}
        if not centre <= {device.instance for device in devices}:
            raise PlanError(f"the centre of {' '.join(group.devices)} is not in the group")
        rows = [index for index, names in enumerate(plan.rows)
                if {resolve(circuit, name).instance for name in names} & {device.instance for device in devices}]
        if len(rows) != 1:
            raise PlanError(f"the matched group {' '.join(group.devices)} spreads over {len(rows)} rows, not one")
        members = {device.instance for device in devices}
        order = [resolve(circuit, name) for name in plan.rows[rows[0]] if resolve(circuit, name).instance in members]
        if len(order) != len(devices):
            raise PlanError(f"the matched group {' '.join(group.devices)} names a device twice")
        count = len(order)
        middle = {order[index].instance for index in range((count - len(centre)) // 2, (count + len(centre)) // 2)}
        if centre and (middle != centre or (count - len(centre)) % 2):
            raise PlanError(f"{' '.join(group.centre)} is not in the middle of {' '.join(d.name for d in order)}")
        for index in range(count // 2):
            first, second = order[index], order[count - 1 - index]
            if size_class(first) != size_class(second):
                raise PlanError(f"{first.name} and {second.name} stand mirrored in {' '.join(d.name for d in order)} "
                                f"but differ in size")


def check_drawn(circuit: Subcircuit, plan: Plan, drawn: Drawn) -> None:
    """The drawn centres of each matched group mirror about the centre of its centre devices (or of its span),
    each device with one of its size at the same height."""
    for group in plan.matched:
        devices = [resolve(circuit, name) for name in group.devices]
        centres = {device.instance: drawn.boxes[device.instance].center() for device in devices}
        middle = [centres[resolve(circuit, name).instance].x for name in group.centre] or \
            [min(point.x for point in centres.values()), max(point.x for point in centres.values())]
        axis = (min(middle) + max(middle)) / 2
        for device in devices:
            mirror = 2 * axis - centres[device.instance].x
            partners = [other for other in devices if abs(centres[other.instance].x - mirror) <= TOLERANCE
                        and abs(centres[other.instance].y - centres[device.instance].y) <= TOLERANCE
                        and size_class(other) == size_class(device)]
            if not partners:
                raise PlanError(f"{device.name} of {' '.join(group.devices)} is drawn at {centres[device.instance].x:.3f} um "
                                f"with no device of its size at {mirror:.3f} um, mirrored about {axis:.3f} um")


def picture(circuit: Subcircuit, plan: Plan) -> str:
    """The plan as a reStructuredText grid table, the top row first, each device's name over its size."""
    cells = [[describe(resolve(circuit, name)) for name in names] for names in reversed(plan.rows)]
    columns = max(len(row) for row in cells)
    cells = [row + [("", "")] * (columns - len(row)) for row in cells]
    widths = [max(len(text) for row in cells for text in row[column]) + 2 for column in range(columns)]
    rule = "+" + "+".join("-" * width for width in widths) + "+"
    lines = [rule]
    for row in cells:
        for part in (0, 1):
            lines.append("|" + "|".join(f" {texts[part]:<{width - 1}}" for texts, width in zip(row, widths)) + "|")
        lines.append(rule)
    return "\n".join(lines) + "\n"


def describe(device: Part) -> tuple[str, str]:
    p = device.params
    if device.model == kit.NPN:
        return device.name, f"Nx={p['Nx']}"
    if device.model in (kit.RPPD, kit.RSIL):
        return device.name, f"{kit.rppd_resistance(p['w'], p['l']) / 1e3:.3g} kΩ"
    if device.model in (kit.NMOS_HV, kit.PMOS_HV):
        kind = "n" if device.model == kit.NMOS_HV else "p"
        return device.name, f"{kind} {p['w'] * 1e6:g}/{p['l'] * 1e6:g}"
    if device.model == kit.CMIM:
        return device.name, f"{kit.cmim_capacitance(p['w'], p['l']) * 1e15:.3g} fF"
    return device.name, device.model


# drawing

@dataclass(frozen=True)
class Size:
    width: float
    length: float


def branch(device: Part, currents: dict[str, float]) -> float:
    """Largest current of a device: that of the lesser of the two nets that its main current joins."""
    first, second = {kit.NPN: ("c", "e"), kit.RPPD: ("1", "2"), kit.RSIL: ("1", "2"), kit.NMOS_HV: ("d", "s"),
                     kit.PMOS_HV: ("d", "s"), kit.CMIM: ("plus", "minus")}[device.model]
    return min(currents[device.nets[first]], currents[device.nets[second]])


def draw(row: Row, device: Part, current: float) -> None:
    nets, p = device.nets, device.params
    if device.model == kit.NPN:
        row.npn(device.instance, p["Nx"], nets["c"], nets["b"], nets["e"], current)
    elif device.model == kit.RPPD:
        if p.get("b", 0):
            raise PlanError(f"{device.instance} has b={p['b']}; the rows draw straight rppd only")
        plus, minus = (nets["1"], nets["2"]) if nets["2"] != "GND" else (nets["2"], nets["1"])
        row.resistor(device.instance, Size(p["w"], p["l"]), plus, minus, current)
    elif device.model == kit.NMOS_HV:
        if nets["b"] != "GND":
            raise PlanError(f"{device.instance} has its bulk on {nets['b']}; an nmos's bulk is the substrate, GND")
        row.nmos(device.instance, p["w"] * 1e6, p["l"] * 1e6, p["ng"], nets["d"], nets["g"], nets["s"], current)
    elif device.model == kit.PMOS_HV:
        row.pmos(device.instance, p["w"] * 1e6, p["l"] * 1e6, p["ng"], nets["d"], nets["g"], nets["s"], nets["b"],
                 current)
    elif device.model == kit.CMIM:
        row.capacitor(device.instance, p["w"] * 1e6, p["l"] * 1e6, nets["plus"], nets["minus"], current)
    else:
        raise PlanError(f"{device.instance}: the rows draw no {device.model}")
    if device.nets.get("bn", "GND") != "GND":
        raise PlanError(f"{device.instance} has its substrate terminal on {device.nets['bn']}, not GND")


def footprint(device: Part, currents: dict[str, float]) -> tuple[float, float, float]:
    """Room that a row gives a device drawn alone: before its outline, its outline's width, and after it."""
    layout = new_layout()
    row = Row(layout.create_cell("trial"), 0.0, 0.0, currents)
    draw(row, device, branch(device, currents))
    box = row.devices[device.instance].bbox
    return box.left, box.width(), row.cursor - box.right


def slots(circuit: Subcircuit, plan: Plan, devices: list[Part], currents: dict[str, float]) -> dict[str, tuple]:
    """Each device's margin on either side of its outline, the larger of the room it takes before and after
    it, and the same for both devices of a mirrored pair, so that the row stands symmetric wherever its
    plan is; with the room it takes before it and its width."""
    found = {}
    for device in devices:
        before, width, after = footprint(device, currents)
        found[device.instance] = [max(before, after), before, width]
    names = {device.instance for device in devices}
    for group in plan.matched:
        order = [instance for instance in (resolve(circuit, name).instance for name in group.devices) if instance in names]
        order.sort(key=[device.instance for device in devices].index)
        for index in range(len(order) // 2):
            first, second = found[order[index]], found[order[-1 - index]]
            first[0] = second[0] = max(first[0], second[0])
    return {name: tuple(value) for name, value in found.items()}


def build(circuit: Subcircuit, plan: Plan, currents: dict[str, float]) -> Drawn:
    circuit.check()
    missing = sorted(circuit.nets() - set(currents))
    if missing:
        raise PlanError(f"no design current for the nets {', '.join(missing)} of {circuit.name}")
    where = placed(circuit, plan)
    check_order(circuit, plan)

    layout = new_layout()
    top = layout.create_cell(plan.cell)
    drawn = Drawn(layout)
    rows = []
    for index, names in enumerate(plan.rows):
        row = Row(layout.create_cell(f"{plan.cell}_row{index}"), 0.0, 0.0, currents)
        devices = [resolve(circuit, name) for name in names]
        margins = slots(circuit, plan, devices, currents)
        for device in devices:
            start = row.cursor
            margin, before, width = margins[device.instance]
            row.cursor = start + margin - before
            draw(row, device, branch(device, currents))
            row.cursor = snap(start + 2 * margin + width)
        rows.append(row)

    # nets that need a lane: ports, and nets on more than one row
    seen: dict[str, set[int]] = {}
    for index, row in enumerate(rows):
        for tap in row.taps:
            seen.setdefault(tap.net, set()).add(index)
    laned = [net for net in circuit.ports]
    laned += [net for net, found in seen.items() if len(found) > 1 and net not in laned]

    # rows stacked bottom-up, each centred on the axis of its first matched group
    for row in rows:
        row.finish({net: "right" for net in laned if any(tap.net == net for tap in row.taps)})
    axes = [row_axis(circuit, plan, row) for row in rows]
    lefts = [outline(row).left for row in rows]
    centre = max(axis - left for axis, left in zip(axes, lefts))
    y = 0.0
    shifts = []
    for index, (row, axis) in enumerate(zip(rows, axes)):
        shift = db.DTrans(db.DVector(snap(centre - axis), snap(y - row.low)))
        top.insert(db.DCellInstArray(row.cell.cell_index(), shift))
        shifts.append(shift)
        for name, device in row.devices.items():
            drawn.rows[name] = index
            drawn.boxes[name] = shift * device.instance.dbbox()
        y = (shift * outline(row)).top + ROW_GAP

    join_rows(top, rows, shifts, laned, circuit.ports, currents, drawn)
    for name in where:
        if name not in drawn.boxes:
            raise PlanError(f"{name} was not drawn")
    check_drawn(circuit, plan, drawn)
    return drawn


def outline(row: Row) -> db.DBox:
    return row.cell.dbbox() + db.DBox(row.left, row.low, row.right, row.top)


def row_axis(circuit: Subcircuit, plan: Plan, row: Row) -> float:
    """The axis of the row's first matched group: the middle of its centre devices, or of its span."""
    for group in plan.matched:
        names = [resolve(circuit, name).instance for name in group.centre or group.devices]
        found = [row.devices[name].instance.dbbox().center().x for name in names if name in row.devices]
        if found:
            return (min(found) + max(found)) / 2
    return outline(row).center().x


def join_rows(top: db.Cell, rows: list[Row], shifts: list[db.DTrans], laned: list[str], ports: list[str],
              currents: dict[str, float], drawn: Drawn) -> None:
    """One Metal4 lane a net to the right of the rows, reached by each row's Metal3 track and, for GND, its
    Metal1 rail; each port is labelled at the top of its lane."""
    right = max((shift * outline(row)).right for row, shift in zip(rows, shifts))
    landings: dict[str, list[tuple[db.DBox, str, float]]] = {net: [] for net in laned}
    for row, shift in zip(rows, shifts):
        for net, track in row.tracks.items():
            if net in landings:
                carried = min(currents[net], sum(tap.current for tap in row.taps if tap.net == net))
                landings[net].append((shift * track, "Metal3", carried))
        if "GND" in landings:
            landings["GND"].append((shift * row.rail, "Metal1", max(row.ground_current, 1e-4)))

    x = right + LANE_GAP
    for net in laned:
        found = landings[net]
        if not found:
            raise PlanError(f"the net {net} reaches no row")
        width = max(1.0, wire_width("Metal4", currents[net]))
        pads = {id(box): max(width, stack_width(layer, "Metal4", box.height(), current)) for box, layer, current in found}
        reach = max(pads.values())
        centre = snap(x + reach / 2)
        low, high = 1e9, -1e9
        for box, layer, current in found:
            half = pads[id(box)] / 2
            rectangle(top, layer, db.DBox(box.right - 0.1, box.bottom, snap(centre + half), box.top), net=net,
                      current=current, along="x")
            via_stack(top, layer, "Metal4", box=db.DBox(snap(centre - half), box.bottom, snap(centre + half), box.top),
                      net=net, current=current)
            low, high = min(low, box.bottom), max(high, box.top)
        lane = db.DBox(snap(centre - width / 2), low, snap(centre + width / 2), high)
        if len(found) > 1:
            rectangle(top, "Metal4", lane, net=net, current=currents[net], along="y")
        drawn.lanes[net] = lane
        x = centre + max(reach, 1.6) / 2 + 2 * LANE_SPACE

    for net in ports:
        lane = drawn.lanes[net]
        point = db.DPoint(lane.center().x, snap(lane.top - min(0.25, lane.height() / 2)))
        label(top, "Metal4", point, net, 0.3)
        drawn.labels[net] = ("Metal4", point)


def write(circuit: Subcircuit, plan: Plan, currents: dict[str, float], path: Path,
          currents_path: Path | None = None) -> tuple[Drawn, object]:
    """The GDS at path and its current map beside it, or neither when the current-density check fails."""
    path = Path(path)
    currents_path = Path(currents_path or path.with_suffix(".currents.json"))
    drawn = build(circuit, plan, currents)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawn.layout.write(str(path))
    current_map(drawn.layout).write(currents_path, plan.cell)
    report = density(path, currents_path)
    if report.failures:
        path.unlink()
        currents_path.unlink()
        raise LayoutRefused(f"{plan.cell} fails its current-density check: "
                            + "; ".join(str(finding) for finding in report.failures[:5]))
    return drawn, report

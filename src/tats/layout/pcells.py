"""Devices drawn by the kit's SG13_dev PCells, placed in a cell, with their terminal shapes read from the drawing.

The PCell library loads in the klayout module of PyPI: its folders go on sys.path and importing
sg13g2_pycell_lib registers SG13_dev, which carries no technology, so any layout can hold its cells.
"""

import math
import sys
import tempfile
from dataclasses import dataclass, field
from functools import cache

import klayout.db as db

from tats import kit

from .currents import axis, box_of, record
from .layers import KLAYOUT_TECH, index
from .rules import deck, snap, snap_up

LIBRARY = "SG13_dev"

# npn13G2 as drawn: emitters on a 1.85 um pitch, the collector bar above the emitters and the base bar below
NPN_PITCH = 1.85
NPN_COLLECTOR_WIDTH_SINGLE = 0.24
NPN_COLLECTOR_WIDTH_MULTIPLE = 0.44
NPN_BASE_WIDTH = 0.24
NPN_EMITTER_PLATE_WIDTH = 1.555

# sg13_hv_nmos source and drain strips are Cont-wide Metal1 (0.16 um), too narrow for a Via1 without a pad
MOS_STRIP_WIDTH = 0.16
# A pmos well's tie is an ntap1 this wide, since a narrower one's nBuLay breaks NBL.a.
WELL_TIE_WIDTH = 1.0


@dataclass(frozen=True)
class Terminal:
    layer: str
    boxes: tuple[db.DBox, ...]

    @property
    def box(self) -> db.DBox:
        total = db.DBox()
        for box in self.boxes:
            total += box
        return total


@dataclass
class Device:
    model: str
    instance: db.Instance
    trans: db.DTrans
    terminals: dict[str, Terminal] = field(default_factory=dict)
    # what is drawn with the device outside its PCell, such as a pmos well's own tie
    extra: db.DBox = field(default_factory=db.DBox)
    parts: list = field(default_factory=list)

    def __getitem__(self, name: str) -> Terminal:
        return self.terminals[name]

    @property
    def bbox(self) -> db.DBox:
        return self.instance.dbbox() + self.extra

    def delete(self) -> None:
        for part in [self.instance, *self.parts]:
            part.delete()


ORIENTATIONS = {
    "R0": db.DTrans.R0, "R90": db.DTrans.R90, "R180": db.DTrans.R180, "R270": db.DTrans.R270,
    "MX": db.DTrans.M0, "MY": db.DTrans.M90, "MXR90": db.DTrans.M45, "MYR90": db.DTrans.M135,
}


@cache
def library() -> db.Library:
    python = KLAYOUT_TECH / "python"
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    # The kit's library preprocesses some cells through a fixed file name in the temporary folder, so builds
    # side by side (signoff's planted faults) race on it and one fails; each import takes a folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="tats_pycells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared

    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise RuntimeError(f"importing sg13g2_pycell_lib registered no {LIBRARY}")
    return found


def new_layout() -> db.Layout:
    library()
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def micron(value: float) -> str:
    return f"{snap(value, 0.001):g}u"


def variant(layout: db.Layout, pcell: str, params: dict) -> db.Cell:
    library()
    cell = layout.create_cell(pcell, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {pcell}")
    return cell


def transform(at: tuple[float, float], orientation: str) -> db.DTrans:
    try:
        code = ORIENTATIONS[orientation]
    except KeyError:
        raise ValueError(f"orientation {orientation!r} is none of {', '.join(ORIENTATIONS)}") from None
    return db.DTrans(code, db.DVector(*at))


def boxes(cell: db.Cell, layer: str) -> list[db.DBox]:
    found = []
    for shape in cell.shapes(index(cell.layout(), layer)).each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            found.append(shape.dbbox())
    return found


def place(parent: db.Cell, pcell: str, params: dict, at=(0.0, 0.0), orientation="R0") -> tuple[db.Cell, db.Instance, db.DTrans]:
    cell = variant(parent.layout(), pcell, params)
    trans = transform(at, orientation)
    instance = parent.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, instance, trans


def terminal(layer: str, trans: db.DTrans, *local: db.DBox) -> Terminal:
    return Terminal(layer, tuple(trans * box for box in local))


def base_current(collector: float, emitters: int) -> float:
    """Base current of an npn13G2 at the lowest current gain of the kit's corners."""
    per_emitter = collector / emitters
    return collector / min(kit.beta(per_emitter, hbt, temp) for hbt, temp in kit.BETA_TABLE)


def record_bars(parent: db.Cell, device: Device, name: str, nets: dict[str, str], currents: dict[str, float],
         shared: tuple[str, ...] = ()) -> None:
    """Record the metal bars of the terminals in currents with their net and the device current through
    each, split evenly over a terminal's bars for the terminals in shared."""
    for pin, current in currents.items():
        found = device.terminals[pin]
        if len(found.boxes) > 1 and pin in shared:
            current /= len(found.boxes)
        for box in found.boxes:
            record(parent, kind="bar", layer=found.layer, net=nets[pin], current=current, box=box_of(box),
                   device=name, terminal=pin, along=axis(box))


def npn13g2(parent: db.Cell, emitters: int, at=(0.0, 0.0), orientation="R0", *, name: str, nets: dict[str, str],
            currents: dict[str, float]) -> Device:
    """An npn13G2 of emitters 0.07 x 0.9 um: C and B are full-length Metal1 bars, E is the Metal2 plate.

    Nx = 1 draws a 0.24 um collector bar and Nx > 1 a 0.44 um one; the base bar is 0.24 um and the
    emitter plate 1.555 um wide. Bars run 1.85 (Nx - 1) + 1.85 um (C, E) or + 1.95 um (B) along x.
    The PCell's own p+ ring (Activ and pSD, no contacts) is the bulk; it needs a ptap1 nearby.
    """
    kit.check_nx(emitters)
    cell, instance, trans = place(parent, "npn13G2", {"Nx": emitters}, at, orientation)
    bars = [box for box in boxes(cell, "Metal1") if box.width() > 1.0]
    collector = [box for box in bars if box.center().y > 0]
    base = [box for box in bars if box.center().y < 0]
    plate = boxes(cell, "Metal2")
    if len(collector) != 1 or len(base) != 1 or len(plate) != 1:
        raise RuntimeError(f"npn13G2 Nx={emitters} drew {len(collector)} collector, {len(base)} base and {len(plate)} emitter bars")
    device = Device("npn13G2", instance, trans)
    device.terminals = {
        "C": terminal("Metal1", trans, collector[0]),
        "B": terminal("Metal1", trans, base[0]),
        "E": terminal("Metal2", trans, plate[0]),
    }
    record_bars(parent, device, name, nets, currents)
    return device


def rppd(parent: db.Cell, width: float, length: float, bends: int = 0, at=(0.0, 0.0), orientation="R0", *, name: str,
         nets: dict[str, str], current: float) -> Device:
    """An rppd (schematic name rppd, PCell rppd, model res_rppd): two Metal1 contact heads, PLUS below the body."""
    if bends < 0:
        raise ValueError(f"rppd takes b >= 0, not {bends}")
    if width < kit.RPPD_MIN_WIDTH * 1e6 - 1e-9 or length < 0.5 - 1e-9:
        raise ValueError(f"rppd needs w and l of at least 0.5 um, not {width} x {length}")
    cell, instance, trans = place(parent, "rppd", {"w": micron(width), "l": micron(length), "b": bends}, at, orientation)
    heads = sorted(boxes(cell, "Metal1"), key=lambda box: (box.center().y, box.center().x))
    if len(heads) != 2:
        raise RuntimeError(f"rppd drew {len(heads)} Metal1 heads")
    device = Device("rppd", instance, trans)
    device.terminals = {"PLUS": terminal("Metal1", trans, heads[0]), "MINUS": terminal("Metal1", trans, heads[1])}
    record_bars(parent, device, name, nets, {"PLUS": current, "MINUS": current})
    return device


def cap_cmim(parent: db.Cell, width: float, length: float, at=(0.0, 0.0), orientation="R0", *, name: str,
             nets: dict[str, str], current: float) -> Device:
    """A cap_cmim: PLUS is the TopMetal1 plate over the MIM (joined through Vmim), MINUS the Metal5 plate 0.6 um around it."""
    rule = deck()
    if min(width, length) < rule["Mim_a"] - 1e-9 or width * length > rule["Mim_g"]:
        raise ValueError(f"cap_cmim of {width} x {length} um breaks MIM.a or MIM.g")
    cell, instance, trans = place(parent, "cmim", {"w": micron(width), "l": micron(length)}, at, orientation)
    device = Device("cap_cmim", instance, trans)
    device.terminals = {
        "PLUS": terminal("TopMetal1", trans, *boxes(cell, "TopMetal1")),
        "MINUS": terminal("Metal5", trans, *boxes(cell, "Metal5")),
    }
    record_bars(parent, device, name, nets, {"PLUS": current, "MINUS": current})
    return device


def sg13_hv_nmos(parent: db.Cell, width: float, length: float, gates: int = 1, at=(0.0, 0.0), orientation="R0",
                 gate_contact: str | None = "top", *, name: str, nets: dict[str, str],
                 currents: dict[str, float]) -> Device:
    """An sg13_hv_nmos (PCell nmosHV) of total width w: Metal1 strips S, D, S, ... from left to right, one GatPoly a gate.

    The PCell draws no gate contact. With gate_contact "top" or "bottom" each finger's poly is carried
    past the device end to a Cont and a Metal1 pad, and the pads are joined into the G terminal.
    Without it G is the GatPoly.
    """
    return hv_mos(parent, "nmosHV", kit.NMOS_HV, width, length, gates, at, orientation, gate_contact, name=name,
                  nets=nets, currents=currents)


def sg13_hv_pmos(parent: db.Cell, width: float, length: float, gates: int = 1, at=(0.0, 0.0), orientation="R0",
                 gate_contact: str | None = "top", *, name: str, nets: dict[str, str],
                 currents: dict[str, float]) -> Device:
    """An sg13_hv_pmos (PCell pmosHV) drawn as sg13_hv_nmos, with its well's own tie: an ntap1 along the
    right side of the device, outside the ThickGateOx, in an NWell drawn over the PCell's. B is the ntap1's
    Metal1, on the well's net nets["B"]."""
    device = hv_mos(parent, "pmosHV", kit.PMOS_HV, width, length, gates, at, orientation, gate_contact, name=name,
                    nets=nets, currents=currents)
    rule = deck()
    cell = device.instance.cell
    oxide = boxes(cell, "ThickGateOx")[0]
    well = boxes(cell, "NWell")[0]
    active = max(boxes(cell, "Activ"), key=lambda box: box.area())
    left = snap_up(oxide.right + rule["TGO_b"] + 0.03)
    placed = device.trans * db.DBox(left, active.bottom, left + WELL_TIE_WIDTH, active.top)
    tie = ntap1(parent, placed.width(), placed.height(), at=(placed.left, placed.bottom))
    outline = device.trans * well + placed.enlarged(rule["NW_e"], rule["NW_e"])
    shape = parent.shapes(index(parent.layout(), "NWell")).insert(outline)
    device.extra = outline + tie.bbox
    device.parts += [tie.instance, shape]
    device.terminals["B"] = Terminal("Metal1", (tie["TIE"].box,))
    return device


def hv_mos(parent: db.Cell, pcell: str, model: str, width: float, length: float, gates: int, at, orientation: str,
           gate_contact: str | None, *, name: str, nets: dict[str, str], currents: dict[str, float]) -> Device:
    finger = width / gates
    least = 0.45 if model == kit.NMOS_HV else 0.4
    if gates < 1 or length < least - 1e-9 or finger < 0.15 - 1e-9:
        raise ValueError(f"{model} needs l >= {least} um and w/ng >= 0.15 um, not w={width} l={length} ng={gates}")
    if finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
        raise ValueError(f"a finger of {finger} um under 0.3 um must be a multiple of 10 nm, or the PCell draws no contacts")
    cell, instance, trans = place(parent, pcell, {"w": micron(width), "l": micron(length), "ng": gates}, at, orientation)
    strips = sorted(boxes(cell, "Metal1"), key=lambda box: box.left)
    polys = sorted(boxes(cell, "GatPoly"), key=lambda box: box.left)
    if len(strips) != gates + 1 or len(polys) != gates:
        raise RuntimeError(f"{pcell} ng={gates} drew {len(strips)} strips and {len(polys)} gates")
    device = Device(model, instance, trans)
    device.terminals = {
        "S": terminal("Metal1", trans, *strips[0::2]),
        "D": terminal("Metal1", trans, *strips[1::2]),
        "G": terminal("GatPoly", trans, *polys),
    }
    if gate_contact:
        device.terminals["G"] = gate_contacts(parent, trans, polys, strips, gate_contact, nets["G"], currents["G"])
    record_bars(parent, device, name, nets, {"S": currents["S"], "D": currents["D"]}, shared=("S", "D"))
    return device


def gate_contacts(parent: db.Cell, trans: db.DTrans, polys: list[db.DBox], strips: list[db.DBox], side: str, net: str,
                  current: float) -> Terminal:
    rule = deck()
    layout = parent.layout()
    contact = rule["Cnt_a"]
    poly_over = rule["Cnt_d"]
    pad_over = (math.sqrt(rule["M1_d"]) - contact) / 2
    if side == "top":
        edge = max(box.top for box in strips)
        start, sign = edge + rule["M1_b"], 1
    elif side == "bottom":
        edge = min(box.bottom for box in strips)
        start, sign = edge - rule["M1_b"], -1
    else:
        raise ValueError(f"gate_contact is top or bottom, not {side!r}")
    pad_side = snap(contact + 2 * pad_over + 0.01, 0.01)
    pads = []
    for poly in polys:
        middle = snap(poly.center().x)
        near, far = start, start + sign * pad_side
        pad = db.DBox(middle - pad_side / 2, min(near, far), middle + pad_side / 2, max(near, far))
        cut = db.DBox(middle - contact / 2, pad.center().y - contact / 2, middle + contact / 2, pad.center().y + contact / 2)
        stub_half = max(poly.width(), contact + 2 * poly_over) / 2
        if sign > 0:
            stub = db.DBox(middle - stub_half, poly.top, middle + stub_half, cut.top + poly_over)
        else:
            stub = db.DBox(middle - stub_half, cut.bottom - poly_over, middle + stub_half, poly.bottom)
        for layer, box in (("GatPoly", stub), ("Cont", cut), ("Metal1", pad)):
            parent.shapes(index(layout, layer)).insert(trans * box)
        record(parent, kind="pad", layer="Metal1", net=net, current=current, box=box_of(trans * pad), along=axis(trans * pad))
        pads.append(pad)
    joined = pads[0] + pads[-1]
    parent.shapes(index(layout, "Metal1")).insert(trans * joined)
    record(parent, kind="bus", layer="Metal1", net=net, current=current, box=box_of(trans * joined),
           along=axis(trans * joined))
    return Terminal("Metal1", (trans * joined,))


def ptap1(parent: db.Cell, width: float = 0.78, length: float = 0.78, at=(0.0, 0.0), orientation="R0") -> Device:
    """A ptap1 substrate tie: an Activ and pSD patch filled with Cont, its Metal1 the TIE terminal (the schematic's GND)."""
    cell, instance, trans = place(parent, "ptap1", {"w": micron(width), "l": micron(length)}, at, orientation)
    device = Device("ptap1", instance, trans)
    metal = boxes(cell, "Metal1")
    device.terminals = {"TIE": terminal("Metal1", trans, *metal)}
    return device


def ntap1(parent: db.Cell, width: float = 1.0, length: float = 1.0, at=(0.0, 0.0), orientation="R0") -> Device:
    """An ntap1 well tie, at least 1 um wide, since its nBuLay otherwise breaks NBL.a."""
    if width < 1.0 - 1e-9 or length < 1.0 - 1e-9:
        raise ValueError("an ntap1 under 1 um breaks NBL.a")
    cell, instance, trans = place(parent, "ntap1", {"w": micron(width), "l": micron(length)}, at, orientation)
    device = Device("ntap1", instance, trans)
    device.terminals = {"TIE": terminal("Metal1", trans, *boxes(cell, "Metal1"))}
    return device

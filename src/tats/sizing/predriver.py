"""Sizing of the pre-driver: a CML pair of the family on VCC, a level shift whose current follows the output
stage's replica level VREP, and emitter followers that drive the switch bases.

Each load node QP feeds the base of its follower F through a shift resistor Rs, which a sink pulls with
Is. A subtractor sets Is from VCC and VREP: a diode and R from VCC into the mirror node M, with a copy of
VREP's own VBE over a second R taking its share out, leaves Im·(R + Re) = VCC − VREP − VBE in the mirror
diode over Re. With Rs + RL = R + Re and the sinks copying Im, the follower's base sits at VREP + VBE when
its side is high, so the switch bases sit at VREP and VREP − swing over supply and temperature.

The followers' collectors take a rail VRAIL from a follower whose base hangs a fraction k of the same shift
below VCC, so that VRAIL − VREP = (1 − k)·(VCC − VREP − VBE) keeps them out of saturation at 3.135 V and
−40 C and under BVCEO at 3.465 V and 125 C. A follower on VCC would see 2.4 V, and one on VCCL 1.46 V.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

from tats import kit
from tats.circuit import Subcircuit
from tats.sizing import cml
from tats.sizing.output_stage import CURRENT_MARGIN, Capacitor, Condition, OutputStage, Resistor, SizingError, levels

PORTS = ["VCC", "GND", "IREF", "INP", "INN", "VREP", "OUTP", "OUTN"]


@dataclass(frozen=True)
class Choices:
    """Design choices that the equations start from."""

    tail: float = 2e-3
    # Is at 27 C and 3.3 V. RL·Is comes off the pair's VCE, so Is stays well under the tail.
    shift_current: float = 0.6e-3
    # drop over each sink's emitter resistor, and the subtractor diode's
    sink_degeneration: float = 0.4
    # the follower's pull-down current with its side high, and its emitters
    follower_current: float = 2e-3
    follower_nx: int = 2
    # share k of the shift that the rail follower's base hangs below VCC
    rail_fraction: float = 0.25
    rail_nx: int = 4
    rail_decoupling: float = 2e-12
    # the pair's VCE with its side low, at 125 C and 3.465 V, stays this far above the headroom floor
    pair_margin: float = 0.05


@dataclass(frozen=True)
class PreDriver:
    family: cml.CmlFamily
    choices: Choices
    tail: float
    pair_nx: int
    mirror: cml.Mirror
    degeneration: float
    rl: Resistor
    shift: Resistor
    sink: Resistor
    subtractor: Resistor
    subtractor_nx: int
    rail_resistor: Resistor
    follower_resistor: Resistor
    rail_cap: Capacitor
    vrep: float
    shift_voltage: float
    sink_current: float
    subtractor_current: float

    @property
    def swing(self) -> float:
        iref = cml.line_current(self.family, "typ", "typ", 27.0)
        return cml.mirror_current(self.mirror, "typ", "typ", 27.0, iref) * self.rl.at("typ")


# least body length of a resistor; a lower value gets a wider body
LEAST_LENGTH = 2e-6


def _resistor(value: float, current: float, family: cml.CmlFamily) -> Resistor:
    """An rppd wide enough for its current with margin, and wider still where its body would be shorter than
    LEAST_LENGTH."""
    width = max(family.choices.resistor_width, kit.rppd_width_for(current * CURRENT_MARGIN))
    sheet = kit.RPPD_SHEET["typ"]
    width = max(width, math.ceil((sheet * LEAST_LENGTH + 2 * kit.RPPD_HEAD) / value / 0.1e-6) * 0.1e-6)
    return Resistor.of(value, width)


def size(family: cml.CmlFamily, stage: OutputStage, choices: Choices = Choices()) -> PreDriver:
    c = choices
    spec = family.spec
    iref = family.reference.current
    nominal = Condition.at_corner("tt", spec.modulation.iset_max)
    vrep = levels(stage, nominal)["vrep"]
    vcc = spec.supply.vcc_nom

    # pair and tail, a mirror of the IPRE line; RL from the swing by the ratio equation
    pair_nx = math.ceil(c.tail / family.choices.current_per_emitter - 1e-9)
    kit.check_nx(pair_nx)
    degeneration = cml._degeneration(spec, family.choices, 1, c.tail / pair_nx, below=family.choices.swing)
    mirror = cml._mirror(c.tail, iref, degeneration, family.choices)
    # each tail resistor carries its device's share at the highest that the corners and temperatures give
    per_device = cml.highest_current(family, mirror) / mirror.devices
    mirror = replace(mirror, re=_resistor(mirror.re.value, per_device, family))
    k = cml.mirror_current(mirror, "typ", "typ", 27.0, iref) / iref
    tail = k * iref
    rl = _resistor(family.choices.swing / tail, tail, family)

    # the pair's VCE with its side low at 125 C: one VBE less the swing and RL·Is
    hot = min(kit.vbe(c.tail / pair_nx, hbt, spec.supply.temp_max) for hbt in ("typ", "wcs", "bcs"))
    spare = hot - family.choices.swing - rl.value * c.shift_current - spec.headroom_min
    if spare < c.pair_margin:
        raise SizingError(f"the pre-driver's pair keeps {spare * 1e3:.0f} mV over the headroom floor at "
                          f"{spec.supply.temp_max:g} C with {1e3 * c.shift_current:.2f} mA of shift current")

    # shift: Rs + RL = R + Re carries the whole of VCC − VREP − VBE at Is
    follower_vbe = kit.vbe(c.follower_current / c.follower_nx)
    shift_voltage = vcc - vrep - follower_vbe
    total = shift_voltage / c.shift_current
    sink = _resistor(c.sink_degeneration / c.shift_current, c.shift_current, family)
    subtractor_value = total - sink.value
    if subtractor_value <= 0 or total - rl.value <= 0:
        raise SizingError(f"a shift of {shift_voltage:.3f} V at {1e3 * c.shift_current:.2f} mA leaves no room for Rs")
    shift = _resistor(total - rl.value, c.shift_current, family)

    # subtractor: the VREP copy takes (VREP − VBE)/R, the mirror diode the rest of the diode's current
    copy = (vrep - kit.vbe(c.shift_current)) / subtractor_value
    for _ in range(20):
        copy = (vrep - kit.vbe(copy)) / subtractor_value
    subtractor_current = c.shift_current + copy
    subtractor = _resistor(subtractor_value, subtractor_current, family)
    subtractor_nx = max(1, round(subtractor_current / (c.follower_current / c.follower_nx)))

    # rail follower's base k·shift below VCC, from one more sink
    rail_resistor = _resistor(c.rail_fraction * shift_voltage / c.shift_current, c.shift_current, family)
    follower_resistor = _resistor(vrep / c.follower_current, c.follower_current, family)
    return PreDriver(family, c, tail, pair_nx, mirror, degeneration, rl, shift, sink, subtractor, subtractor_nx,
                     rail_resistor, follower_resistor, Capacitor.square(c.rail_decoupling), vrep, shift_voltage,
                     c.shift_current, subtractor_current)


def circuit(pre: PreDriver, name: str = "ldd_pre") -> Subcircuit:
    """INP high takes OUTP high. OUTP and OUTN drive the output stage's INP and INN."""
    c = pre.choices
    cell = Subcircuit(name, list(PORTS))
    npn, rppd = cml._devices(cell)

    # tail mirror on IPRE, pair and loads
    cml._tail_mirror(cell, pre.mirror, pre.family.choices.reference_nx)
    npn("p", "QN", "INP", "TAIL", pre.pair_nx, "pair")
    npn("n", "QP", "INN", "TAIL", pre.pair_nx, "pair")
    rppd("lp", "VCC", "QP", pre.rl, "load")
    rppd("ln", "VCC", "QN", pre.rl, "load")

    # level shift: Rs, then a diode that keeps the sink's VCE under BVCEO, then the sink
    for side in "PN":
        s = side.lower()
        rppd(f"s{s}", f"Q{side}", f"X{side}", pre.shift, "shift")
        npn(f"d{s}", f"X{side}", f"X{side}", f"KC{side}", 1, "shift")
        npn(f"k{s}", f"KC{side}", "M", f"KE{side}", 1, "sink")
        rppd(f"k{s}", f"KE{side}", "GND", pre.sink, "sink")

    # subtractor
    npn("a", "VCC", "VCC", "DA", pre.subtractor_nx, "subtractor")
    rppd("a", "DA", "M", pre.subtractor, "subtractor")
    npn("b", "M", "VREP", "BE", 1, "subtractor")
    rppd("b", "BE", "GND", pre.subtractor, "subtractor")
    npn("m", "M", "M", "ME", 1, "subtractor")
    rppd("m", "ME", "GND", pre.sink, "subtractor")

    # rail of the followers' collectors
    rppd("rt", "VCC", "T", pre.rail_resistor, "rail")
    npn("u1", "T", "T", "U1", 1, "rail")
    npn("u2", "U1", "U1", "U2", 1, "rail")
    npn("kt", "U2", "M", "KTE", 1, "rail")
    rppd("kt", "KTE", "GND", pre.sink, "rail")
    npn("rail", "VCC", "T", "VRAIL", c.rail_nx, "rail")
    cell.add("rail", kit.CMIM, {"plus": "VRAIL", "minus": "GND"}, "rail", w=pre.rail_cap.width, l=pre.rail_cap.length)

    # switch-base followers
    for side in "PN":
        s = side.lower()
        npn(f"f{s}", "VRAIL", f"X{side}", f"OUT{side}", c.follower_nx, "follower")
        rppd(f"f{s}", f"OUT{side}", "GND", pre.follower_resistor, "follower")
    return cell

"""Sizing of the 2:1 selector: a two-level series-gated CML gate whose lower pair takes SEL through a pair of
followers, and whose upper pairs D1 and D2 share the loads. SEL high passes D1.

The tail is a degenerated mirror of the swing reference's ISEL line and the followers' sources of its ISB
line, so that the swing is a product of ratios as in the rest of the family. The tail follows from the
load that the gate drives: the pre-driver's pair, the upper pairs' own collectors and the wire between.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

from tats import kit
from tats.circuit import Subcircuit
from tats.sizing import cml
from tats.sizing.output_stage import CURRENT_MARGIN, Resistor

PORTS = ["VCC", "GND", "IREF", "IFOL", "D1P", "D1N", "D2P", "D2N", "SELP", "SELN", "QP", "QN"]


@dataclass(frozen=True)
class Choices:
    """Design choices that the equations start from."""

    # wire from the selector's loads to the pre-driver's pair, across the floorplan (39 and 49 fF in the first
    # extraction of ldd_out)
    wire_capacitance: float = 50e-15
    # the SEL followers carry this fraction of the tail, enough to swing the lower pair's bases at its edge
    follower_ratio: float = 0.5


@dataclass(frozen=True)
class Selector:
    family: cml.CmlFamily
    choices: Choices
    tail: float
    upper_nx: int
    lower_nx: int
    rl: Resistor
    mirror: cml.Mirror
    degeneration: float
    follower: float
    follower_nx: int
    source: cml.Mirror
    follower_degeneration: float
    load_capacitance: float

    @property
    def swing(self) -> float:
        """Swing at 27 C by the ratio equation, with the tail's own mirror ratio."""
        iref = cml.line_current(self.family, "typ", "typ", 27.0)
        return cml.mirror_current(self.mirror, "typ", "typ", 27.0, iref) * self.rl.at("typ")


def _width(current: float, least: float) -> float:
    """Width of an rppd whose heads carry current with the layout's margin."""
    return max(least, kit.rppd_width_for(CURRENT_MARGIN * current))


def size(family: cml.CmlFamily, next_input_nx: int, choices: Choices = Choices()) -> Selector:
    """The selector for a gate whose pair has next_input_nx emitters a side on each output."""
    c = family.choices
    edge = family.edge
    iref = family.reference.current

    # tail from the load: the next pair's bases, the two upper collectors on each output and the wire
    tail, load = cml.settled_tail(lambda nx: (next_input_nx * cml.INPUT_CAPACITANCE + 2 * nx * cml.COLLECTOR_CAPACITANCE
                                              + choices.wire_capacitance), c, edge, "selector")
    upper_nx = math.ceil(tail / c.current_per_emitter - 1e-9)
    kit.check_nx(upper_nx)
    density = tail / upper_nx

    # the tail sits under two VBE, the lower pair's and the upper pair's
    degeneration = cml._degeneration(family.spec, c, 2, density)
    mirror = cml._mirror(tail, iref, degeneration, c)
    k = cml.mirror_current(mirror, "typ", "typ", 27.0, iref) / iref
    highest = cml.highest_current(family, mirror)
    rl = Resistor.of(c.swing / (k * iref), _width(highest, c.resistor_width))
    mirror = replace(mirror, re=Resistor.of(mirror.re.value, _width(highest / mirror.devices, c.resistor_width)))

    # SEL followers on VCC, since their bases sit at the VCC-side levels; their sources one VBE down
    follower = max(c.current_step, round(choices.follower_ratio * tail / c.current_step) * c.current_step)
    follower_nx = math.ceil(follower / c.current_per_emitter - 1e-9)
    follower_degeneration = cml._degeneration(family.spec, c, 1, follower / follower_nx, below=c.swing)
    source = cml._mirror(follower, iref, follower_degeneration, c, devices=1)
    return Selector(family, choices, tail, upper_nx, upper_nx, rl, mirror, degeneration, follower, follower_nx, source,
                    follower_degeneration, load)


def circuit(selector: Selector, name: str = "ldd_sel") -> Subcircuit:
    """SELP high passes D1: D1P high takes QP high. QP and QN are the load nodes."""
    s = selector
    cell = Subcircuit(name, list(PORTS))
    npn, rppd = cml._devices(cell)

    # tail mirror on ISEL
    cml._tail_mirror(cell, s.mirror, s.family.choices.reference_nx)

    # SEL followers and their sources, mirrored from IFOL
    npn("rf", "IFOL", "IFOL", "RFE", s.family.choices.reference_nx, "follower_source")
    rppd("rf", "RFE", "GND", s.source.rr, "follower_source")
    for side in "PN":
        npn(f"fs{side.lower()}", "VCC", f"SEL{side}", f"S{side}", s.follower_nx, "follower")
        npn(f"ss{side.lower()}", f"S{side}", "IFOL", f"SSE{side}", s.source.nx, "follower_source")
        rppd(f"ss{side.lower()}", f"SSE{side}", "GND", s.source.re, "follower_source")

    cml.series_gate(cell, s.upper_nx, s.lower_nx, s.rl)
    return cell

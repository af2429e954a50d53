"""Sizing of the CML gate family: a buffer with emitter followers and a two-level series-gated gate.

Every tail is a degenerated mirror of one line of the swing reference, so a swing is Itail·RL with
Itail = k·Iref and Iref = VT·ln(n)/R1 + VBE/R2: the swing is k·(RL/R1)·VT·ln(n) + k·(RL/R2)·VBE, a
product of ratios. The levels decide the topology, so `levels` evaluates every node of a chain of
gates from the same equations at the four extremes of supply and temperature.
"""

from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass

from tats import kit
from tats.circuit import Subcircuit
from tats.sizing import swing_ref
from tats.sizing.output_stage import Resistor, SizingError
from tats.spec import DriverSpec

# npn13G2 capacitance per emitter at 1 mA and VCE = 0.6 V, from an AC run of the kit's model: at the base
# with the emitter held (CBE + CBC), and at the collector with the base held (CBC + CCS)
INPUT_CAPACITANCE = 8.0e-15
COLLECTOR_CAPACITANCE = 2.9e-15


@dataclass(frozen=True)
class Choices:
    """Design choices that the equations start from."""

    swing: float = 0.30
    # 20 to 80 % edge of a gate's output as a fraction of the unit interval
    edge_fraction: float = 0.10
    fanout: int = 2
    wire_capacitance: float = 10e-15
    current_per_emitter: float = 1e-3
    current_step: float = 50e-6
    follower_ratio: float = 1.0
    # every tail and follower source stays this far under BVCEO at 3.465 V and 125 C, and this far over the
    # headroom floor at 3.135 V and -40 C
    vce_margin: float = 0.1
    resistor_width: float = 1e-6
    reference_nx: int = 1


@dataclass(frozen=True)
class Mirror:
    """A local mirror of one line: a diode-connected npn over Rr and devices of Nx over Re each."""

    line: float
    rr: Resistor
    devices: int
    nx: int
    re: Resistor

    @property
    def current(self) -> float:
        """Output current at 27 C by the equations: the line's Rr drop copied onto Re, the VBE of
        reference and output at their own densities."""
        return mirror_current(self, "typ", "typ", 27.0)


@dataclass(frozen=True)
class Buffer:
    tail: float
    pair_nx: int
    rl: Resistor
    mirror: Mirror
    follower: float
    follower_nx: int
    source: Mirror
    load_capacitance: float
    degeneration: float


@dataclass(frozen=True)
class SeriesGate:
    tail: float
    upper_nx: int
    lower_nx: int
    rl: Resistor
    mirror: Mirror
    load_capacitance: float
    degeneration: float


@dataclass(frozen=True)
class CmlFamily:
    spec: DriverSpec
    choices: Choices
    reference: swing_ref.SwingRef
    buffer: Buffer
    selector: SeriesGate

    @property
    def edge(self) -> float:
        return self.choices.edge_fraction / self.spec.bitrate


def mirror_current(mirror: Mirror, passive: str, hbt: str, temp: float, line: float | None = None) -> float:
    """Output of a local mirror: VBE(Ir) + Ir·Rr = VBE(Io/devices) + Io·Re/devices, solved by Newton."""
    line = mirror.line if line is None else line
    rr, re = mirror.rr.at(passive, temp), mirror.re.at(passive, temp)
    base = kit.vbe_between(line, hbt, temp) + line * rr
    each = line * rr / re
    for _ in range(50):
        error = kit.vbe_between(each / mirror.nx, hbt, temp) + each * re - base
        each = max(each - error / (kit.thermal_voltage(temp) / each + re), 1e-9)
    return mirror.devices * each


def line_current(family: CmlFamily, passive: str, hbt: str, temp: float) -> float:
    return sum(swing_ref.reference_current(family.reference, passive, hbt, temp))


# the kit's corners of the passives and the npn13G2, and the temperatures at which a mirror is judged
PASSIVES = ("typ", "wcs", "bcs")
HBTS = ("typ", "wcs", "bcs")


def highest_current(family: CmlFamily, mirror: Mirror) -> float:
    """A mirror's output at its highest over the corners of passives and npn13G2 and the ends and middle of the
    temperature range, from the line that the swing reference gives there."""
    temps = (family.spec.supply.temp_min, 27.0, family.spec.supply.temp_max)
    return max(mirror_current(mirror, passive, hbt, temp, line_current(family, passive, hbt, temp))
               for passive in PASSIVES for hbt in HBTS for temp in temps)


def swing(family: CmlFamily, passive: str = "typ", hbt: str = "typ", temp: float = 27.0) -> float:
    """The buffer's swing by the ratio equation: k·(RL/R1)·VT·ln(n) + k·(RL/R2)·VBE, where k is the tail's
    mirror ratio Itail/Iref. Only ratios of rppd enter, so the sheet resistance and its coefficient cancel."""
    ref = family.reference
    buffer = family.buffer
    iref = line_current(family, passive, hbt, temp)
    k = mirror_current(buffer.mirror, passive, hbt, temp, iref) / iref
    rl, r1, r2 = (r.at(passive, temp) for r in (buffer.rl, ref.r1, ref.r2))
    ptat = kit.thermal_voltage(temp) * math.log(ref.choices.emitter_ratio)
    vbe = kit.vbe_between(ptat / r1, hbt, temp)
    return k * (rl / r1) * ptat + k * (rl / r2) * vbe


def _tail_current(load: float, swing_: float, edge: float, step: float) -> float:
    # An RC load moves 20 to 80 % in ln(4)·RL·C, and RL = swing / Itail.
    need = math.log(4) * swing_ * load / edge
    return math.ceil(need / step - 1e-9) * step


def settled_tail(load: Callable[[int], float], choices: Choices, edge: float, gate: str) -> tuple[float, float]:
    """The least tail, on the current step, whose load moves in edge, where load gives the capacitance for a
    pair of nx emitters a side at one emitter per current_per_emitter of tail; and that capacitance."""
    tail = choices.current_step
    for _ in range(20):
        capacitance = load(math.ceil(tail / choices.current_per_emitter - 1e-9))
        needed = _tail_current(capacitance, choices.swing, edge, choices.current_step)
        if needed <= tail:
            return tail, capacitance
        tail = needed
    raise SizingError(f"the {gate}'s tail current does not settle")


def _degeneration(spec: DriverSpec, choices: Choices, stacked_vbe: int, density: float, below: float = 0.0) -> float:
    """Emitter drop of a tail whose collector sits stacked_vbe VBE below VCC, from BVCEO at 3.465 V and 125 C,
    where VBE is smallest, and checked against the headroom floor at 3.135 V and -40 C with the collector a
    further below lower, as a follower's source sees at the low level."""
    hot = min(kit.vbe(density, hbt, spec.supply.temp_max) for hbt in ("typ", "wcs", "bcs"))
    cold = max(kit.vbe(density, hbt, spec.supply.temp_min) for hbt in ("typ", "wcs", "bcs"))
    drop = spec.supply.vcc_max - stacked_vbe * hot - (spec.breakdown.bvceo - choices.vce_margin)
    low = spec.supply.vcc_min - below - stacked_vbe * cold - drop
    if low < spec.headroom_min + choices.vce_margin:
        raise SizingError(f"a tail {stacked_vbe} VBE below VCC keeps {low:.3f} V at {spec.supply.vcc_min:g} V and "
                          f"{spec.supply.temp_min:g} C with {drop:.3f} V of degeneration")
    return drop


def _mirror(output: float, line: float, degeneration: float, choices: Choices, devices: int = 2) -> Mirror:
    """Mirror of output from line, both at the line's current density, with degeneration across each Re."""
    per_device = output / devices
    nx = max(kit.NX_MIN, min(kit.NX_MAX, round(per_device / line * choices.reference_nx)))
    rr = Resistor.of(degeneration / line, choices.resistor_width)
    re = Resistor.of(degeneration / per_device, choices.resistor_width)
    return Mirror(line, rr, devices, nx, re)


def size(spec: DriverSpec, choices: Choices = Choices(), reference: swing_ref.SwingRef | None = None) -> CmlFamily:
    kit.check_kit(spec.kit)
    c = choices
    edge = c.edge_fraction / spec.bitrate
    if reference is None:
        reference = swing_ref.size(spec, {port: (gate, 0.0) for port, gate in LINES.items()})
    iref = reference.current

    # buffer: tail from its load, which holds the next gates' inputs and its own collector and follower
    tail, load = settled_tail(lambda nx: (nx * COLLECTOR_CAPACITANCE + nx * COLLECTOR_CAPACITANCE
                                          + c.fanout * nx * INPUT_CAPACITANCE + c.wire_capacitance), c, edge, "buffer")
    pair_nx = math.ceil(tail / c.current_per_emitter - 1e-9)
    kit.check_nx(pair_nx)

    density = tail / pair_nx
    degeneration = _degeneration(spec, c, 1, density, below=c.swing)
    mirror = _mirror(tail, iref, degeneration, c)
    follower = c.follower_ratio * tail
    follower_nx = math.ceil(follower / c.current_per_emitter - 1e-9)
    source = _mirror(follower, iref, degeneration, c, devices=1)

    # RL from the swing at 27 C: RL/R1 = swing / (k·(VT·ln(n) + VBE·R1/R2)), a ratio of rppd
    k = mirror_current(mirror, "typ", "typ", 27.0, iref) / iref
    rl = Resistor.of(c.swing / (k * iref), c.resistor_width)
    buffer = Buffer(tail, pair_nx, rl, mirror, follower, follower_nx, source, load, degeneration)

    # selector: the lower pair's inputs come from followers, so its tail sits two VBE below VCC
    selector_tail = tail
    lower_nx = pair_nx
    selector_degeneration = _degeneration(spec, c, 2, density)
    selector_mirror = _mirror(selector_tail, iref, selector_degeneration, c)
    k = mirror_current(selector_mirror, "typ", "typ", 27.0, iref) / iref
    selector_rl = Resistor.of(c.swing / (k * iref), c.resistor_width)
    selector = SeriesGate(selector_tail, pair_nx, lower_nx, selector_rl, selector_mirror,
                          load + 2 * pair_nx * COLLECTOR_CAPACITANCE, selector_degeneration)
    return CmlFamily(spec, c, reference, buffer, selector)


# the swing reference's lines and the gates they feed
LINES = {"IPRE": "buffer", "ISB": "buffer", "ISEL": "selector"}

BUFFER_PORTS = ["VCC", "GND", "IREF", "INP", "INN", "QP", "QN", "OUTP", "OUTN"]
CONTROL_PORTS = ["VCC", "GND", "TAIL", "INP", "INN", "QP", "QN", "OUTP", "OUTN"]
SELECTOR_PORTS = ["VCC", "GND", "IREF", "D1P", "D1N", "D2P", "D2N", "SP", "SN", "QP", "QN"]


def _devices(cell: Subcircuit):
    def npn(device: str, collector: str, base: str, emitter: str, nx: int, group: str) -> None:
        cell.add(device, kit.NPN, {"c": collector, "b": base, "e": emitter, "bn": "GND"}, group, Nx=nx)

    def rppd(device: str, a: str, b: str, resistor: Resistor, group: str) -> None:
        cell.add(device, kit.RPPD, {"1": a, "2": b, "bn": "GND"}, group, w=resistor.width, l=resistor.length, b=0)

    return npn, rppd


def _tail_mirror(cell: Subcircuit, mirror: Mirror, reference_nx: int) -> None:
    npn, rppd = _devices(cell)
    npn("r", "IREF", "IREF", "RE", reference_nx, "mirror")
    rppd("r", "RE", "GND", mirror.rr, "mirror")
    for index in range(mirror.devices):
        npn(f"t{index}", "TAIL", "IREF", f"TE{index}", mirror.nx, "tail")
        rppd(f"t{index}", f"TE{index}", "GND", mirror.re, "tail")


def buffer_circuit(family: CmlFamily, name: str = "cml_buf") -> Subcircuit:
    """The buffer: INP high takes QP and OUTP high. QP and QN are the load nodes, OUTP and OUTN the
    followers' outputs, one VBE lower."""
    b = family.buffer
    cell = Subcircuit(name, list(BUFFER_PORTS))
    npn, rppd = _devices(cell)

    # local mirror: reference diode between the tail halves, follower sources outside
    _tail_mirror(cell, b.mirror, family.choices.reference_nx)
    for side in "PN":
        npn(f"s{side.lower()}", f"OUT{side}", "IREF", f"SE{side}", b.source.nx, "follower_source")
        rppd(f"s{side.lower()}", f"SE{side}", "GND", b.source.re, "follower_source")

    _pair_and_followers(cell, b)
    return cell


def _pair_and_followers(cell: Subcircuit, b: Buffer) -> None:
    npn, rppd = _devices(cell)

    # pair and loads
    npn("p", "QN", "INP", "TAIL", b.pair_nx, "pair")
    npn("n", "QP", "INN", "TAIL", b.pair_nx, "pair")
    rppd("lp", "VCC", "QP", b.rl, "load")
    rppd("ln", "VCC", "QN", b.rl, "load")

    # followers: their bases sit at the VCC-side levels, so their collectors are on VCC, not VCCL
    npn("fp", "VCC", "QP", "OUTP", b.follower_nx, "follower")
    npn("fn", "VCC", "QN", "OUTN", b.follower_nx, "follower")


def control_circuit(family: CmlFamily, name: str = "cml_control") -> Subcircuit:
    """The study's control gate: the buffer's pair, loads and followers, whose tail (TAIL) and follower
    outputs take fixed bench currents."""
    cell = Subcircuit(name, list(CONTROL_PORTS))
    _pair_and_followers(cell, family.buffer)
    return cell


def selector_circuit(family: CmlFamily, name: str = "cml_sel") -> Subcircuit:
    """Two-level series-gated gate: SP high passes D1, SP low passes D2. The lower pair's inputs come from
    followers, one VBE below the upper pairs' levels."""
    s = family.selector
    cell = Subcircuit(name, list(SELECTOR_PORTS))
    npn, rppd = _devices(cell)

    _tail_mirror(cell, s.mirror, family.choices.reference_nx)
    series_gate(cell, s.upper_nx, s.lower_nx, s.rl)
    return cell


def series_gate(cell: Subcircuit, upper_nx: int, lower_nx: int, rl: Resistor) -> None:
    """The pairs and loads of a two-level series-gated gate over TAIL: SP high passes D1, SP low passes D2."""
    npn, rppd = _devices(cell)

    # lower pair
    npn("s1", "E1", "SP", "TAIL", lower_nx, "lower_pair")
    npn("s2", "E2", "SN", "TAIL", lower_nx, "lower_pair")

    # upper pairs share the loads
    npn("d1p", "QN", "D1P", "E1", upper_nx, "upper_pair")
    npn("d1n", "QP", "D1N", "E1", upper_nx, "upper_pair")
    npn("d2p", "QN", "D2P", "E2", upper_nx, "upper_pair")
    npn("d2n", "QP", "D2N", "E2", upper_nx, "upper_pair")
    rppd("lp", "VCC", "QP", rl, "load")
    rppd("ln", "VCC", "QN", rl, "load")


@dataclass(frozen=True)
class Chain:
    """A chain of gates with the swing reference, flattened into one cell for the static check. Its inputs
    are ports that a fixture holds at a gate's levels: high at VCC and low a swing below, in every
    combination of the listed data inputs."""

    name: str
    cell: Subcircuit
    data: tuple[tuple[str, str], ...]
    nodes: dict[str, str]


def _place(chain: Subcircuit, part: Subcircuit, prefix: str, connections: dict[str, str]) -> None:
    """Copies part into chain: its ports onto the chain's nets in connections, other nets and devices
    under prefix."""
    for device in part.devices:
        nets = {terminal: connections.get(net, net if net == "GND" else f"{prefix.upper()}_{net}")
                for terminal, net in device.nets.items()}
        chain.add(f"{prefix}_{device.name}", device.model, nets, f"{prefix}_{device.group}", **device.params)


def chains(family: CmlFamily) -> list[Chain]:
    """gate_gate: IPRE's buffer A drives ISB's buffer B, which drives ISEL's buffer C. gate_follower_gate:
    ISB's buffer S drives the selector's lower pair through its followers, while IPRE's buffer A drives the
    upper pair D1 and D2 sits at a gate's levels; it also holds the lower level of the series-gated pair."""
    reference = swing_ref.circuit(family.reference)
    buffer = buffer_circuit(family)
    selector = selector_circuit(family)
    power = {"VCC": "VCC", "GND": "GND"}
    lines = {line.port: line.port for line in family.reference.lines}

    gate_gate = Subcircuit("chain_gate_gate", ["VCC", "GND", "INP", "INN"])
    _place(gate_gate, reference, "ref", {**power, **lines})
    for name, line, inputs in (("a", "IPRE", ("INP", "INN")), ("b", "ISB", ("A_QP", "A_QN")),
                               ("c", "ISEL", ("B_QP", "B_QN"))):
        _place(gate_gate, buffer, name, {**power, "IREF": line, "INP": inputs[0], "INN": inputs[1]})

    follower = Subcircuit("chain_gate_follower_gate", ["VCC", "GND", "INP", "INN", "SELP", "SELN", "D2P", "D2N"])
    _place(follower, reference, "ref", {**power, **lines})
    _place(follower, buffer, "a", {**power, "IREF": "IPRE", "INP": "INP", "INN": "INN"})
    _place(follower, buffer, "s", {**power, "IREF": "ISB", "INP": "SELP", "INN": "SELN"})
    _place(follower, selector, "sel", {**power, "IREF": "ISEL", "D1P": "A_QP", "D1N": "A_QN", "D2P": "D2P",
                                       "D2N": "D2N", "SP": "S_OUTP", "SN": "S_OUTN"})
    return [
        Chain("gate_gate", gate_gate, (("INP", "INN"),),
              {"A QP": "A_QP", "A QN": "A_QN", "A tail": "A_TAIL", "A OUTP": "A_OUTP", "B QP": "B_QP", "B QN": "B_QN",
               "B tail": "B_TAIL", "B degeneration": "B_TE0"}),
        Chain("gate_follower_gate", follower, (("INP", "INN"), ("SELP", "SELN"), ("D2P", "D2N")),
              {"S OUTP": "S_OUTP", "S OUTN": "S_OUTN", "selector E1": "SEL_E1", "selector E2": "SEL_E2",
               "selector tail": "SEL_TAIL", "selector degeneration": "SEL_TE0", "selector QP": "SEL_QP",
               "selector QN": "SEL_QN"}),
    ]

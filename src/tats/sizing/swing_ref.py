"""Sizing of the swing reference: a ΔVBE loop whose current is Iref = VT·ln(n)/R1 + VBE/R2.

The PTAT part comes from the pair Q1 (one emitter) and Q2 (n emitters over R1), held at equal currents by
an hv PMOS mirror. Their collectors are held one VBE above ground by a pair of hv NMOS with joined gates, so
that no npn13G2 sees more than a VBE across it. For the CTAT part a loop holds Q3, a copy of Q1 at the PTAT
current, across R2. Each mirror line carries one PTAT and one CTAT copy.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from tats import kit
from tats.circuit import Subcircuit
from tats.sizing.output_stage import Capacitor, Resistor, SizingError
from tats.spec import DriverSpec


@dataclass(frozen=True)
class Choices:
    """Design choices that the equations start from."""

    emitter_ratio: int = 8
    ptat_current: float = 25e-6
    resistor_width: float = 1e-6
    # hv PMOS and NMOS current per um of width at the mirrors' length, for about 1 V across the PMOS
    pmos_density: float = 2.5
    nmos_density: float = 2.5
    mirror_length: float = 2e-6
    finger_width: float = 10e-6
    # a long PMOS holds the start-up gate up with a few uA, where an rppd of 200 kohm was 389 um long
    pullup_width: float = 1e-6
    pullup_length: float = 10e-6
    startup_width: float = 1e-6
    startup_length: float = 2e-6
    kill_width: float = 2e-6
    kill_ratio: int = 4
    # Z's own pole compensates the CTAT loop: 0.6 pF gives 62 to 71 degrees of phase margin at the three
    # corners (tests/cases/ctat_loop.py). Without it a VCC ramp stopped on a time-step error near 1.4 V, and
    # 150 fF left 20 degrees at fast_cold. The cap goes to VCC, since the PMOS drives Z from VCC.
    ctat_compensation: float = 600e-15


@dataclass(frozen=True)
class Mos:
    width: float
    length: float
    fingers: int

    @classmethod
    def for_current(cls, current: float, density: float, length: float, finger: float) -> "Mos":
        width = current * 1e6 / density * 1e-6
        fingers = max(1, math.ceil(width / finger - 1e-9))
        per_finger = round(width / fingers / 10e-9) * 10e-9
        return cls(per_finger * fingers, length, fingers)


@dataclass(frozen=True)
class Line:
    """A mirror line: the gate it feeds and the current it carries, one PTAT and one CTAT copy."""

    port: str
    gate: str
    current: float


@dataclass(frozen=True)
class SwingRef:
    spec: DriverSpec
    choices: Choices
    r1: Resistor
    r2: Resistor
    ptat_mos: Mos
    ctat_mos: Mos
    ptat_nmos: Mos
    ctat_nmos: Mos
    compensation: Capacitor
    lines: tuple[Line, ...]
    vbe_slope: float

    @property
    def ptat_current(self) -> float:
        return reference_current(self, "typ", "typ", 27.0)[0]

    @property
    def ctat_current(self) -> float:
        return reference_current(self, "typ", "typ", 27.0)[1]

    @property
    def current(self) -> float:
        return sum(reference_current(self, "typ", "typ", 27.0))


def vbe_slope(current: float, hbt: str = "typ", temp: float = 27.0) -> float:
    """dVBE/dT of one emitter whose current is PTAT, from the kit's VBE at -40, 27 and 125 C (a parabola
    through the three) and the PTAT current's own VT/T."""
    def at(t: float) -> float:
        return kit.vbe_between(current * (t + 273.15) / (temp + 273.15), hbt, t)

    return (at(temp + 0.5) - at(temp - 0.5)) / 1.0


def reference_current(ref: SwingRef, passive: str, hbt: str, temp: float) -> tuple[float, float]:
    """PTAT and CTAT parts of Iref by the equations: VT·ln(n)/R1, and Q1's VBE at the PTAT current over R2."""
    n = ref.choices.emitter_ratio
    ptat = kit.thermal_voltage(temp) * math.log(n) / ref.r1.at(passive, temp)
    ctat = kit.vbe_between(ptat, hbt, temp) / ref.r2.at(passive, temp)
    return ptat, ctat


def size(spec: DriverSpec, line_currents: dict[str, tuple[str, float]] | None = None,
         choices: Choices = Choices()) -> SwingRef:
    """line_currents maps each line's port to the gate that it feeds and the current that gate asks for.
    Every line carries Iref, so a gate sets its tail from Iref by its own mirror ratio."""
    kit.check_kit(spec.kit)
    c = choices
    if c.emitter_ratio < 2:
        raise SizingError(f"a ΔVBE pair needs an emitter ratio of at least 2, not {c.emitter_ratio}")

    # R1 from the PTAT current: ΔVBE = VT·ln(n) across it
    vt = kit.thermal_voltage(27.0)
    r1 = Resistor.of(vt * math.log(c.emitter_ratio) / c.ptat_current, c.resistor_width)
    ptat = vt * math.log(c.emitter_ratio) / r1.value

    # R2/R1 for zero temperature coefficient of the swing at 27 C. A swing k·RL·Iref is
    # k·(RL/R1)·VT·ln(n) + k·(RL/R2)·VBE, in which the rppd's own coefficient cancels, so
    # d/dT = 0 gives R2/R1 = -dVBE/dT / ((k/q)·ln(n)).
    slope = vbe_slope(ptat)
    ptat_slope = kit.BOLTZMANN_OVER_Q * math.log(c.emitter_ratio)
    if slope >= 0:
        raise SizingError(f"VBE rises with temperature ({slope * 1e3:.3f} mV/K); no CTAT part can be made")
    r2 = Resistor.of(r1.value * -slope / ptat_slope, c.resistor_width)
    ctat = kit.vbe(ptat) / r2.value

    # mirrors
    ptat_mos = Mos.for_current(ptat, c.pmos_density, c.mirror_length, c.finger_width)
    ctat_mos = Mos.for_current(ctat, c.pmos_density, c.mirror_length, c.finger_width)
    ptat_nmos = Mos.for_current(ptat, c.nmos_density, c.mirror_length, c.finger_width)
    ctat_nmos = Mos.for_current(ctat, c.nmos_density, c.mirror_length, c.finger_width)

    lines = tuple(Line(port, gate, ptat + ctat) for port, (gate, _) in (line_currents or {}).items())
    return SwingRef(spec, c, r1, r2, ptat_mos, ctat_mos, ptat_nmos, ctat_nmos,
                    Capacitor.square(c.ctat_compensation), lines, slope)


def temperature_coefficient(ref: SwingRef, temp: float = 27.0, step: float = 1.0) -> float:
    """Relative change of a swing k·RL·Iref per kelvin by the equations, with RL of the same rppd."""
    def swing(t: float) -> float:
        return sum(reference_current(ref, "typ", "typ", t)) * kit.rppd_resistance(1e-6, 10e-6, "typ", t)

    return (swing(temp + step) - swing(temp - step)) / (2 * step) / swing(temp)


def ports(ref: SwingRef) -> list[str]:
    return ["VCC", "GND", *(line.port for line in ref.lines)]


def circuit(ref: SwingRef, name: str = "swing_ref") -> Subcircuit:
    c = ref.choices
    cell = Subcircuit(name, ports(ref))
    if not ref.lines:
        raise SizingError(f"{name} has no mirror line")

    def npn(device: str, collector: str, base: str, emitter: str, nx: int, group: str) -> None:
        cell.add(device, kit.NPN, {"c": collector, "b": base, "e": emitter, "bn": "GND"}, group, Nx=nx)

    def rppd(device: str, a: str, b: str, resistor: Resistor, group: str) -> None:
        cell.add(device, kit.RPPD, {"1": a, "2": b, "bn": "GND"}, group, w=resistor.width, l=resistor.length, b=0)

    def pmos(device: str, drain: str, gate: str, mos: Mos, group: str) -> None:
        cell.add(device, kit.PMOS_HV, {"d": drain, "g": gate, "s": "VCC", "b": "VCC"}, group,
                 w=mos.width, l=mos.length, ng=mos.fingers)

    def nmos(device: str, drain: str, gate: str, source: str, mos: Mos, group: str) -> None:
        cell.add(device, kit.NMOS_HV, {"d": drain, "g": gate, "s": source, "b": "GND"}, group,
                 w=mos.width, l=mos.length, ng=mos.fingers)

    # ΔVBE pair: Q1 between the halves of Q2
    half = c.emitter_ratio // 2
    if 2 * half != c.emitter_ratio or half > kit.NX_MAX:
        raise SizingError(f"Q2 is drawn as two halves of Nx up to {kit.NX_MAX}, so n={c.emitter_ratio} cannot be")
    npn("q1", "VA", "VA", "GND", 1, "ptat")
    npn("q2a", "VX", "VA", "VE", half, "ptat")
    npn("q2b", "VX", "VA", "VE", half, "ptat")
    rppd("r1", "VE", "GND", ref.r1, "ptat")

    # collectors held at VA by the NMOS pair, currents equal by the PMOS mirror
    nmos("ca", "NA", "NA", "VA", ref.ptat_nmos, "ptat")
    nmos("cb", "PG", "NA", "VX", ref.ptat_nmos, "ptat")
    pmos("pa", "NA", "PG", ref.ptat_mos, "ptat")
    pmos("pb", "PG", "PG", ref.ptat_mos, "ptat")

    # CTAT part: Q3 runs at the PTAT current, so its VBE on R2 equals Q1's, and the follower cc supplies R2
    npn("q3", "Q3C", "VC", "GND", 1, "ctat")
    nmos("c3", "Z", "NA", "Q3C", ref.ptat_nmos, "ctat")
    pmos("z", "Z", "PG", ref.ptat_mos, "ctat")
    nmos("cc", "PC", "Z", "VC", ref.ctat_nmos, "ctat")
    rppd("r2", "VC", "GND", ref.r2, "ctat")
    pmos("pc", "PC", "PC", ref.ctat_mos, "ctat")
    cell.add("z", kit.CMIM, {"plus": "Z", "minus": "VCC"}, "ctat", w=ref.compensation.width, l=ref.compensation.length)

    # start-up: ST, held up by a long PMOS, pulls PG down into Q1 until a PTAT copy in the kill branch pulls
    # ST low. The kill senses
    # the loop's current, not a voltage, because NA alone floats up to about 1 V with the loop off at -40 C.
    cell.add("pu", kit.PMOS_HV, {"d": "ST", "g": "GND", "s": "VCC", "b": "VCC"}, "startup",
             w=c.pullup_width, l=c.pullup_length, ng=1)
    pmos("k", "K", "PG", ref.ptat_mos, "startup")
    nmos("kd", "K", "K", "GND", Mos(c.kill_width, c.startup_length, 1), "startup")
    nmos("kill", "ST", "K", "GND", Mos(c.kill_ratio * c.kill_width, c.startup_length, 1), "startup")
    nmos("st", "PG", "ST", "VA", Mos(c.startup_width, c.startup_length, 1), "startup")

    # mirror lines
    for line in ref.lines:
        pmos(f"{line.port.lower()}_p", line.port, "PG", ref.ptat_mos, f"line_{line.port}")
        pmos(f"{line.port.lower()}_c", line.port, "PC", ref.ctat_mos, f"line_{line.port}")
    return cell

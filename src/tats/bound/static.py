"""Static check of every npn13G2 and hv MOS of a cell against the locked breakdown limits.

A fixture supplies and loads the cell and lists its static states as DC sweeps. The check simulates
the cell's own SPICE at the four extremes of supply and temperature under each model corner set of
the kit, twelve DC runs in at most two worker processes, reads every operating point back from the
runs' raw files and judges each device in each state. A run that fails, a missing or garbled raw file,
a missing vector or a device that the results do not cover fails the check.
"""

from __future__ import annotations

import math
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Sequence

from tats import benches, kit, sim, waves
from tats.stress import QUANTITIES, Quantity
from tats.circuit import Subcircuit
from tats.spec import Breakdown, DriverSpec

GENERATOR = "tats check"
DUT = "xdut"
WORKERS = 2
TIMEOUT = 300

# kit devices with no limit in the breakdown table
UNJUDGED = {kit.RPPD, kit.RSIL, kit.CMIM}

# vector that proves a device was simulated, and its terminals
DEVICE_VECTOR = {
    kit.NPN: ("@q.{dut}.{instance}.qnpn13g2[ic]", ("c", "b", "e")),
    kit.NMOS_HV: ("@n.{dut}.{instance}.nsg13_hv_nmos[ids]", ("d", "g", "s")),
    kit.PMOS_HV: ("@n.{dut}.{instance}.nsg13_hv_pmos[ids]", ("d", "g", "s")),
}


class StaticError(ValueError):
    def __init__(self, message: str, report: "Report | None" = None) -> None:
        super().__init__(message)
        self.report = report


@dataclass(frozen=True)
class Condition:
    """A model corner set of the kit at one supply and temperature."""

    corner: str
    vcc: float
    temp: float

    @property
    def folder(self) -> str:
        return f"{self.corner}_{self.vcc:g}V_{self.temp:g}C"

    def __str__(self) -> str:
        corner = kit.CORNERS[self.corner]
        return f"hbt {corner.hbt}, mos {corner.mos}, VCC {self.vcc:g} V, {self.temp:g} C"


def conditions(driver: DriverSpec) -> list[Condition]:
    return [Condition(name, vcc, temp) for name in kit.CORNERS for vcc, temp in driver.supply.extremes()]


@dataclass(frozen=True)
class State:
    """A static state: its name, and the values that its point of the sweep must show."""

    name: str
    marks: dict[str, float] = field(default_factory=dict)


@dataclass(frozen=True)
class Sweep:
    """Control lines (alter commands and one analysis) whose points are the listed states, in order. A
    ramp is a sweep whose last point alone is its one state, such as a supply ramped up to its value so
    that a self-biased reference starts as it does on the bench."""

    commands: tuple[str, ...]
    states: tuple[State, ...]
    ramp: bool = False


@dataclass(frozen=True)
class Fixture:
    """Deck lines that supply and load the cell through an instance named xdut, their parameters
    besides vdd, the vectors that the states' marks need, and the static states."""

    lines: tuple[str, ...]
    parameters: dict[str, float]
    sweeps: tuple[Sweep, ...]
    saves: tuple[str, ...] = ()

    def states(self) -> list[str]:
        return [state.name for sweep in self.sweeps for state in sweep.states]

    def nodes(self, cell: Subcircuit) -> dict[str, str]:
        """Top-level node of every net of the cell, from the fixture's instance line."""
        instances = [line.split() for line in self.lines if line.split() and line.split()[0].lower() == DUT]
        if len(instances) != 1:
            raise StaticError(f"the fixture needs exactly one instance named {DUT}, not {len(instances)}")
        words = instances[0]
        if words[-1].lower() != cell.name.lower() or len(words) - 2 != len(cell.ports):
            raise StaticError(f"the fixture's {DUT} line does not match the ports of {cell.name}")
        nodes = {net: f"{DUT}.{net.lower()}" for net in cell.nets()}
        nodes.update({port: node.lower() for port, node in zip(cell.ports, words[1:-1])})
        return nodes


@dataclass(frozen=True)
class Point:
    """The saved vectors of one state under one condition."""

    state: str
    condition: Condition
    values: dict[str, float]


@dataclass(frozen=True)
class Figure:
    quantity: Quantity
    device: str
    value: float
    limit: float
    state: str
    condition: Condition

    @property
    def violates(self) -> bool:
        return self.value > self.limit

    def __str__(self) -> str:
        q = self.quantity
        return (f"{self.device} {q.name} = {self.value * q.scale:.4f} {q.unit}, limit {self.limit * q.scale:.4f} {q.unit}, "
                f"in state {self.state!r} at {self.condition}")


@dataclass(frozen=True)
class Report:
    cell: str
    worst: tuple[Figure, ...]
    violations: tuple[Figure, ...]
    devices: int
    points: int
    seconds: float = 0.0

    @property
    def passed(self) -> bool:
        return not self.violations

    def require(self) -> "Report":
        if self.violations:
            raise StaticError(f"{self.cell} breaks its breakdown limits:\n"
                              + "\n".join(str(figure) for figure in self.violations), self)
        return self

    def text(self) -> str:
        found = {figure.quantity.name: figure for figure in self.worst}
        lines = [f"static check of {self.cell}: {self.devices} npn13G2 and hv MOS, {self.points} operating points"
                 + (f", {self.seconds:.1f} s" if self.seconds else "")]
        for quantity in QUANTITIES:
            figure = found.get(quantity.name)
            lines.append(f"worst {quantity.name}: " + (str(figure) if figure else "no device"))
        lines.extend(f"violation: {figure}" for figure in self.violations)
        lines.append("static check " + ("passed" if self.passed else f"failed, violations: {len(self.violations)}"))
        return "\n".join(lines)


def judged_devices(cell: Subcircuit) -> list:
    devices = []
    for device in cell.devices:
        if device.model in DEVICE_VECTOR:
            devices.append(device)
        elif device.model not in UNJUDGED:
            raise StaticError(f"{cell.name}: the static check has no limits for {device.instance} ({device.model})")
    if not devices:
        raise StaticError(f"{cell.name} has no npn13G2 and no hv MOS to check")
    return devices


def _vector(values: dict[str, float], name: str, point: Point, device: str) -> float:
    try:
        value = values[name]
    except KeyError:
        raise StaticError(f"no vector {name} for {device} in state {point.state!r} at {point.condition}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StaticError(f"vector {name} for {device} is {value!r} in state {point.state!r} at {point.condition}")
    return value


def _covered(fixture: Fixture, points: Sequence[Point]) -> None:
    states = fixture.states()
    if len(set(states)) != len(states):
        raise StaticError("the fixture names a state twice")
    if not points:
        raise StaticError("no operating point to judge")
    found: dict[Condition, list[str]] = {}
    for point in points:
        found.setdefault(point.condition, []).append(point.state)
    for condition, names in found.items():
        if sorted(names) != sorted(states):
            raise StaticError(f"the states at {condition} are {sorted(names)}, not the fixture's {sorted(states)}")


def judge(cell: Subcircuit, fixture: Fixture, points: Sequence[Point], limits: Breakdown) -> Report:
    """Worst device of each quantity, and the worst point of every device past a limit."""
    devices = judged_devices(cell)
    _covered(fixture, points)
    nodes = fixture.nodes(cell)

    worst: dict[str, Figure] = {}
    violations: dict[tuple[str, str], Figure] = {}
    for point in points:
        for device in devices:
            template, terminals = DEVICE_VECTOR[device.model]
            voltages = {}
            for terminal in terminals:
                node = nodes[device.nets[terminal]]
                voltages[terminal] = 0.0 if node in ("0", "gnd") else _vector(point.values, f"v({node})", point,
                                                                                device.instance)
            current = template.format(dut=DUT, instance=device.instance.lower())
            voltages["current"] = _vector(point.values, f"i({current})", point, device.instance)
            for quantity in QUANTITIES:
                if not quantity.applies(device.model):
                    continue
                limit = getattr(limits, quantity.limit)
                figure = Figure(quantity, device.instance, quantity.rule(voltages, device.params.get("Nx", 1)),
                                limit, point.state, point.condition)
                if quantity.name not in worst or figure.value > worst[quantity.name].value:
                    worst[quantity.name] = figure
                key = (device.instance, quantity.name)
                if figure.violates and (key not in violations or figure.value > violations[key].value):
                    violations[key] = figure

    order = {q.name: index for index, q in enumerate(QUANTITIES)}
    return Report(
        cell=cell.name,
        worst=tuple(sorted(worst.values(), key=lambda f: order[f.quantity.name])),
        violations=tuple(sorted(violations.values(), key=lambda f: (order[f.quantity.name], -f.value / f.limit))),
        devices=len(devices),
        points=len(points),
    )


def deck(cell: Subcircuit, fixture: Fixture, condition: Condition) -> str:
    corner = kit.CORNERS[condition.corner]
    parameters = {"vdd": condition.vcc, **fixture.parameters}
    lines = [
        f"static check of {cell.name} at {condition}, generated by {GENERATOR}",
        f".lib cornerHBT.lib hbt_{corner.hbt}",
        f".lib cornerMOShv.lib mos_{corner.mos}",
        f".lib cornerRES.lib res_{corner.passive}",
        f".lib cornerCAP.lib cap_{corner.passive}",
        f".temp {condition.temp:g}",
        ".param " + " ".join(f"{name}={value:.10g}" for name, value in parameters.items()),
        # One thread, or ngspice starts two whatever OMP_NUM_THREADS says. KLU ran these decks 2.5 times
        # faster than Sparse, with the same operating points within 0.5 mV.
        ".options num_threads=1 klu",
        ".include dut.spice",
        *fixture.lines,
        ".control",
        "set filetype=ascii",
        "save all",
    ]
    for device in judged_devices(cell):
        lines.append("save " + DEVICE_VECTOR[device.model][0].format(dut=DUT, instance=device.instance.lower()))
    lines.extend(f"save {vector}" for vector in fixture.saves)
    for index, sweep in enumerate(fixture.sweeps):
        lines.extend(sweep.commands)
        lines.append(f"write static{index}.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _marked(values: dict[str, float], state: State) -> bool:
    for name, expected in state.marks.items():
        value = values.get(name)
        if value is None or not math.isclose(value, expected, rel_tol=1e-6, abs_tol=1e-12):
            return False
    return True


def read_points(folder: Path, fixture: Fixture, condition: Condition) -> list[Point]:
    """Operating points of a finished run, one a state; a missing or garbled raw file, a point count
    other than the states' or a point that does not show its state's marks raises."""
    points = []
    for index, sweep in enumerate(fixture.sweeps):
        path = folder / f"static{index}.raw"
        if not path.is_file():
            raise StaticError(f"no {path.name} in {folder}")
        try:
            vectors = waves.read_raw(path.read_text())
        except waves.MeasureError as error:
            raise StaticError(f"{path}: {error}") from None
        counts = {len(vector) for vector in vectors.values()}
        if sweep.ramp:
            if len(sweep.states) != 1:
                raise StaticError(f"a ramp holds one state, not {len(sweep.states)}")
            if len(counts) != 1 or min(counts) < 2:
                raise StaticError(f"{path} holds {sorted(counts)} points, not one ramp")
            vectors = {name: vector[-1:] for name, vector in vectors.items()}
            supply = vectors.get("v(vcc)")
            if supply is None or not math.isclose(supply[0], condition.vcc, abs_tol=1e-6):
                raise StaticError(f"{path}: the ramp ends at VCC = {supply}, not {condition.vcc:g} V")
        elif counts != {len(sweep.states)}:
            raise StaticError(f"{path} holds {sorted(counts)} points, not the {len(sweep.states)} states of its sweep")
        for number, state in enumerate(sweep.states):
            values = {name: vector[number] for name, vector in vectors.items()}
            if not _marked(values, state):
                shown = {name: values.get(name) for name in state.marks}
                raise StaticError(f"{path}: point {number} shows {shown}, not the marks of state {state.name!r}")
            points.append(Point(state.name, condition, values))
    return points


def _run(cell: Subcircuit, fixture: Fixture, condition: Condition, folder: Path, timeout: float) -> list[Point]:
    for old in folder.glob("static*.raw"):
        old.unlink()
    try:
        sim.batch(folder, {"dut.spice": cell.spice(GENERATOR), "run.sp": deck(cell, fixture, condition)}, timeout)
    except sim.SimulationError as error:
        raise StaticError(f"ngspice failed at {condition}: {error}") from None
    return read_points(folder, fixture, condition)


def simulate(cell: Subcircuit, fixture: Fixture, driver: DriverSpec, folder: Path, workers: int = WORKERS,
             timeout: float = TIMEOUT) -> list[Point]:
    """Operating points of every state at every condition, from one run a condition, each in its own folder."""
    kit.check_kit(driver.kit)
    cell.check()
    fixture.nodes(cell)
    runs = conditions(driver)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        jobs = [pool.submit(_run, cell, fixture, condition, folder / condition.folder, timeout) for condition in runs]
    points, failures = [], []
    for job in jobs:
        try:
            points.extend(job.result())
        except StaticError as error:
            failures.append(str(error))
    if failures:
        raise StaticError(f"the static check of {cell.name} could not run:\n" + "\n".join(failures))
    return points


def check(cell: Subcircuit, fixture: Fixture, driver: DriverSpec, folder: Path | None = None,
          workers: int = WORKERS, timeout: float = TIMEOUT) -> Report:
    """The report of a cell that passes; a cell with a violation, or a check that cannot run, raises."""
    kit.check_kit(driver.kit)
    start = time.monotonic()
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="tats_static_") as scratch:
            points = simulate(cell, fixture, driver, Path(scratch), workers, timeout)
    else:
        points = simulate(cell, fixture, driver, Path(folder), workers, timeout)
    return replace(judge(cell, fixture, points, driver.breakdown), seconds=time.monotonic() - start).require()


def ldd_out(cell: Subcircuit, driver: DriverSpec) -> Fixture:
    """The benches' reference load and drive, with ISET at its maximum and at 0, data low and high, and
    the laser bias on and off."""
    iset_max = driver.modulation.iset_max
    load = driver.load
    parameters = {"iset_max": iset_max, "cpad": load.cpad, "lpkg": load.lpkg, "rterm": load.rterm, "z0": load.z0,
                  "tline": load.tline, "rmatch": load.rmatch, "ilaser": load.ilaser}

    sweeps = []
    for bias, ilaser in (("on", load.ilaser), ("off", 0.0)):
        states = []
        for data in (0, 1):
            for iset in (iset_max, 0.0):
                name = f"ISET {iset * 1e6:g} uA, data {'high' if data else 'low'}, laser bias {bias}"
                states.append(State(name, {"i(i-sweep)": iset, "v(data)": float(data),
                                           "i(@ibias_p[current])": ilaser, "i(@ibias_n[current])": ilaser}))
        alters = () if bias == "on" else ("alter Ibias_p dc = 0", "alter Ibias_n dc = 0")
        # Sweep ISET downward: with the snubbers the step from 0 up to the maximum fails to converge.
        sweeps.append(Sweep((*alters, "dc Iset $&imax 0 -$&imax Vdata 0 1 1"), tuple(states)))
    return Fixture(tuple(benches._frame(cell, inline=True)), parameters, tuple(sweeps),
                   ("@ibias_p[current]", "@ibias_n[current]"))


def cml_chain(chain, driver: DriverSpec, swing: float, steps: int = 150) -> Fixture:
    """Every combination of the chain's data inputs at a gate's levels, each reached by ramping VCC from
    0.3 V, so that the swing reference starts as it does on the bench: a plain operating point of the
    reference with its loads did not converge at every corner."""
    lines = ["Vcc vcc 0 {vdd}"]
    for positive, negative in chain.data:
        lines += [f"V{positive} vcc {positive.lower()} 0", f"V{negative} vcc {negative.lower()} {swing:g}"]
    lines += [f"{DUT} {' '.join('0' if port == 'GND' else port.lower() for port in chain.cell.ports)} {chain.cell.name}",
              ".csparam vramp = {vdd}",
              f".csparam vstep = {{(vdd-0.3)/{steps}}}",
              "* 1 Gohm from every node to ground, at most 3.5 nA and under 0.02 % of the least branch current:",
              "* without it the ramp's first points did not converge at -40 C",
              ".options rshunt=1e9"]

    sweeps = []
    for number in range(2 ** len(chain.data)):
        alters, names = [], []
        for bit, (positive, negative) in enumerate(chain.data):
            high = bool(number >> bit & 1)
            alters += [f"alter V{positive} dc = {0 if high else swing:g}", f"alter V{negative} dc = {swing if high else 0:g}"]
            names.append(f"{positive} {'high' if high else 'low'}")
        sweeps.append(Sweep((*alters, "dc Vcc 0.3 $&vramp $&vstep"), (State(", ".join(names)),), ramp=True))
    return Fixture(tuple(lines), {}, tuple(sweeps))


LEVELS_HEADER = "# level table of the CML chains, generated by tats netlist; do not edit"
CONDUCTING = 1e-6


def level_table(chain, fixture: Fixture, points: Sequence[Point]) -> list[str]:
    """CSV rows of a chain's labelled nodes in every state at every condition, with the lowest VCE of a
    conducting npn13G2 (collector current over 1 uA) and its device."""
    nodes = fixture.nodes(chain.cell)
    devices = [d for d in judged_devices(chain.cell) if d.model == kit.NPN]
    rows = []
    for point in points:
        values = [_vector(point.values, f"v({nodes[net]})", point, label) for label, net in chain.nodes.items()]
        lowest = None
        for device in devices:
            current = _vector(point.values, "i(" + DEVICE_VECTOR[kit.NPN][0].format(dut=DUT, instance=device.instance.lower())
                              + ")", point, device.instance)
            if current < CONDUCTING:
                continue
            collector, emitter = (0.0 if nodes[device.nets[t]] in ("0", "gnd")
                                  else _vector(point.values, f"v({nodes[device.nets[t]]})", point, device.instance)
                                  for t in ("c", "e"))
            if lowest is None or collector - emitter < lowest[0]:
                lowest = (collector - emitter, device.instance)
        if lowest is None:
            raise StaticError(f"no npn13G2 of {chain.name} conducts in state {point.state!r} at {point.condition}")
        condition = point.condition
        rows.append(",".join([chain.name, f'"{point.state}"', condition.corner, f"{condition.vcc:g}", f"{condition.temp:g}",
                              *(f"{value:.4f}" for value in values), f"{lowest[0]:.4f}", lowest[1]]))
    return rows


def level_columns(chain) -> str:
    return ",".join(["chain", "state", "corner", "vcc", "temp", *(f'"{label}"' for label in chain.nodes), "vce_min_v",
                     "vce_min_device"])

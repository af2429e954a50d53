"""Figures that the benches' decks cannot compute themselves, from what the decks write.

The headroom and breakdown figures need the terminals of every npn13G2 and hv MOS, and an extracted
netlist names its devices afresh, so they are read from the netlist that the run simulated: every such
instance of the cell is measured, whatever it is called there. The breakdown limits are the corner's
locked parameters, which signoff hands to the post step as SIGNOFF_<PARAMETER>.
"""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tats import eye, stimulus, stress
from tats.waves import MeasureError, logical_lines, positive_parameter, read_binary_raw, read_raw

CELL = "ldd_out"
DUT = "xdut"
CONDUCTING = 10e-6
# scale of a DC sweep of ISET
SWEEP = "i(i-sweep)"

# kit devices that a flat cell may hold; an instance of anything else would hide its npn13G2 from the count
LEAVES = {"npn13g2", "rppd", "rsil", "rhigh", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos", "ptap1", "ntap1"}
NPN = "npn13g2"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")

LIMITS = stress.LIMITS


@dataclass(frozen=True)
class Bipolar:
    name: str
    collector: str
    base: str
    emitter: str


@dataclass(frozen=True)
class Transistor:
    """An npn13G2 (nets collector, base, emitter) or an hv MOS (nets drain, gate, source)."""

    name: str
    model: str
    nets: tuple[str, str, str]
    nx: int = 1


def transistors(text: str, cell: str = CELL) -> tuple[list[str], list[Transistor]]:
    """Ports, npn13G2 and hv MOS instances of a subcircuit in a SPICE text."""
    ports: list[str] | None = None
    found: list[Transistor] = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == cell.lower():
            ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if ports is None:
            continue
        if keyword.startswith(".ends"):
            break
        if not keyword.startswith("x"):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = nodes[-1] if nodes else ""
        if model not in LEAVES:
            raise MeasureError(f"{words[0]} is an instance of {model or 'nothing'}, "
                               f"whose npn13G2 or MOS would go unmeasured")
        if model not in (NPN, *MOS):
            continue
        if len(nodes) != 5:
            raise MeasureError(f"{model} instance {words[0]} has {len(nodes) - 1} terminals, not 4")
        nx = 1
        if model == NPN:
            try:
                nx = float(params["nx"])
            except (KeyError, ValueError):
                nx = 0.0
            if not nx.is_integer() or nx < 1:
                raise MeasureError(f"npn13G2 instance {words[0]} has no integer Nx")
            nx = int(nx)
        found.append(Transistor(words[0].lower(), model, (nodes[0], nodes[1], nodes[2]), nx))
    if ports is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    return ports, found


def subcircuit(text: str, cell: str = CELL) -> tuple[list[str], list[Bipolar]]:
    """Ports and npn13G2 instances of a subcircuit in a SPICE text."""
    ports, found = transistors(text, cell)
    devices = [Bipolar(device.name, *device.nets) for device in found if device.model == NPN]
    if not devices:
        raise MeasureError(f"subcircuit {cell} has no npn13G2")
    return ports, devices


def instance_nodes(deck: str, ports: list[str]) -> dict[str, str]:
    """Top-level node of each port of the cell, from the deck's instance line."""
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower() == DUT:
            nodes = words[1:-1]
            if words[-1].lower() != CELL.lower() or len(nodes) != len(ports):
                raise MeasureError(f"the deck's {DUT} line does not match the ports of {CELL}")
            return {port: node.lower() for port, node in zip(ports, nodes)}
    raise MeasureError(f"the deck has no {DUT} instance")


def _voltage(vectors: dict[str, list[float]], net: str, nodes: dict[str, str]) -> list[float]:
    node = nodes.get(net, f"{DUT}.{net}")
    points = len(next(iter(vectors.values())))
    if node in ("0", "gnd"):
        return [0.0] * points
    try:
        return vectors[f"v({node})"]
    except KeyError:
        raise MeasureError(f"the run saved no voltage of {node}") from None


def headroom(devices: list[Bipolar], vectors: dict[str, list[float]], nodes: dict[str, str],
             conducting: float = CONDUCTING) -> tuple[float, float, dict[str, tuple[float, float]]]:
    """Lowest VCE of a conducting npn13G2 and highest VCE of any, over every saved point."""
    detail = {}
    lowest, highest = None, None
    for device in devices:
        key = f"i(@q.{DUT}.{device.name}.qnpn13g2[ic])"
        if key not in vectors:
            raise MeasureError(f"the run saved no collector current of {device.name}")
        collector = _voltage(vectors, device.collector, nodes)
        emitter = _voltage(vectors, device.emitter, nodes)
        vce = [c - e for c, e in zip(collector, emitter)]
        on = [v for v, current in zip(vce, vectors[key]) if current >= conducting]
        device_low = min(on) if on else None
        device_high = max(vce)
        detail[device.name] = (device_low, device_high)
        if device_low is not None and (lowest is None or device_low < lowest):
            lowest = device_low
        if highest is None or device_high > highest:
            highest = device_high
    if lowest is None:
        raise MeasureError("no npn13G2 conducts in any state")
    return lowest, highest, detail


def _included(deck: str, folder: Path) -> str:
    texts = []
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower() == ".include":
            path = folder / words[1].strip("'\"")
            if path.is_file() and ".subckt" in path.read_text().lower():
                texts.append(path.read_text())
    texts.append(deck)
    return "\n".join(texts)


def headroom_run(folder: Path, deck_name: str = "run.sp", raw_name: str = "headroom.raw") -> str:
    """The headroom figures of a finished run in a folder, as the bench prints them."""
    deck_path, raw_path = folder / deck_name, folder / raw_name
    for path in (deck_path, raw_path):
        if not path.is_file():
            raise MeasureError(f"no {path.name} in {folder}")
    deck = deck_path.read_text()
    ports, devices = subcircuit(_included(deck, folder))
    nodes = instance_nodes(deck, ports)
    lowest, highest, detail = headroom(devices, read_raw(raw_path.read_text()), nodes)
    (folder / "headroom_devices.txt").write_text(
        "".join(f"{name} {'-' if low is None else f'{low:.4f}'} {high:.4f}\n" for name, (low, high) in detail.items()))
    return f"vce_min_v = {lowest:.6g}\nvce_max_v = {highest:.6g}\n"


def corner_limits(environment: dict[str, str]) -> dict[str, float]:
    """The locked breakdown limits and the bitrate of the corner, from the post step's environment."""
    return {name: positive_parameter(environment, f"SIGNOFF_{name.upper()}") for name in (*LIMITS, "bitrate")}


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    quantity: str
    time: float


def _node_voltage(vectors: dict[str, np.ndarray], net: str, nodes: dict[str, str]) -> np.ndarray:
    node = nodes.get(net, f"{DUT}.{net}")
    if node in ("0", "gnd"):
        return np.zeros_like(next(iter(vectors.values())))
    try:
        return vectors[f"v({node})"]
    except KeyError:
        raise MeasureError(f"the run saved no voltage of {node}") from None


def stress_ratios(device: Transistor, vectors: dict[str, np.ndarray], nodes: dict[str, str],
                  limits: dict[str, float]) -> dict[str, np.ndarray]:
    """Every stress ratio of one device over time, keyed by quantity and limit."""
    values = dict(zip(stress.terminals(device.model), (_node_voltage(vectors, net, nodes) for net in device.nets)))
    if device.model == NPN:
        key = f"i(@q.{DUT}.{device.name}.qnpn13g2[ic])"
        if key not in vectors:
            raise MeasureError(f"the run saved no collector current of {device.name}")
        values["current"] = vectors[key]
    return {quantity.key: quantity.rule(values, device.nx) / limits[quantity.limit]
            for quantity in stress.QUANTITIES if quantity.applies(device.model)}


def breakdown(devices: list[Transistor], vectors: dict[str, np.ndarray], nodes: dict[str, str],
              limits: dict[str, float], axis: str = "time") -> tuple[Worst, Worst, dict[str, dict[str, float]]]:
    """Largest VCE of any npn13G2 and largest stress ratio of any device, over every saved point, each with
    the value of `axis` (time, or a state's index) at which it falls."""
    if not any(device.model == NPN for device in devices):
        raise MeasureError("the cell has no npn13G2")
    if axis not in vectors:
        raise MeasureError(f"the run saved no {axis} axis")
    time = vectors[axis]
    vce_max: Worst | None = None
    stress: Worst | None = None
    detail = {}
    for device in devices:
        ratios = stress_ratios(device, vectors, nodes, limits)
        detail[device.name] = {}
        for quantity, ratio in ratios.items():
            index = int(np.argmax(ratio))
            detail[device.name][quantity] = float(ratio[index])
            if stress is None or ratio[index] > stress.value:
                stress = Worst(float(ratio[index]), device.name, quantity, float(time[index]))
        if device.model == NPN:
            vce = ratios["vce/bvceo"] * limits["bvceo"]
            index = int(np.argmax(vce))
            if vce_max is None or vce[index] > vce_max.value:
                vce_max = Worst(float(vce[index]), device.name, "vce", float(time[index]))
    return vce_max, stress, detail


def transient_run(folder: Path, environment: dict[str, str], deck_name: str = "run.sp",
                  raw_name: str = "breakdown.raw") -> tuple[Worst, Worst]:
    """The largest VCE and stress of a finished breakdown transient in a folder, with every device's worst
    ratios in breakdown_devices.txt."""
    deck_path, raw_path = folder / deck_name, folder / raw_name
    for path in (deck_path, raw_path):
        if not path.is_file():
            raise MeasureError(f"no {path.name} in {folder}")
    limits = corner_limits(environment)
    deck = deck_path.read_text()
    ports, devices = transistors(_included(deck, folder))
    nodes = instance_nodes(deck, ports)
    vectors = read_binary_raw(raw_path)
    stop = stimulus.breakdown_stop(limits["bitrate"])
    if abs(vectors["time"][-1] - stop) > 1e-6 * stop:
        raise MeasureError(f"the run ends at {vectors['time'][-1]:.4g} s, not at {stop:.4g} s")
    vce_max, stress, detail = breakdown(devices, vectors, nodes, limits)
    lines = [f"vce_max_v {vce_max.value:.4f} set by {vce_max.device} ({vce_max.quantity}) at "
             f"{1e9 * vce_max.time:.4f} ns",
             f"stress {stress.value:.4f} set by {stress.device} ({stress.quantity}) at {1e9 * stress.time:.4f} ns"]
    for device in devices:
        nx = f" nx {device.nx}" if device.model == NPN else ""
        lines.append(f"{device.name} {device.model} nets {' '.join(device.nets)}{nx} "
                     + " ".join(f"{quantity}={value:.4f}" for quantity, value in detail[device.name].items()))
    (folder / "breakdown_devices.txt").write_text("\n".join(lines) + "\n")
    return vce_max, stress


def breakdown_run(folder: Path, environment: dict[str, str], deck_name: str = "run.sp",
                  raw_name: str = "breakdown.raw") -> str:
    """The breakdown figures of a finished transient in a folder, as the bench prints them."""
    vce_max, stress = transient_run(folder, environment, deck_name, raw_name)
    return f"vce_max_v = {vce_max.value:.6g}\nstress = {stress.value:.6g}\n"


@dataclass(frozen=True)
class Static:
    """The breakdown figures of the static states, each worst with the state that sets it."""

    vce_max: Worst
    stress: Worst
    states: tuple[str, ...]
    detail: dict[str, dict[str, float]]

    def state(self, worst: Worst) -> str:
        return self.states[int(worst.time)]


def static_vectors(folder: Path, iset_max: float) -> tuple[dict[str, np.ndarray], tuple[str, ...]]:
    """The operating points of the static deck's raw files, one after another on an axis `state`, and the name
    of each state. Each file must hold ISET at iset_max and at 0, each with data low and high."""
    merged: dict[str, list[float]] = {}
    states: list[str] = []
    for name, bias in stimulus.STATIC_RAWS:
        path = folder / name
        if not path.is_file():
            raise MeasureError(f"no {name} in {folder}")
        vectors = read_raw(path.read_text())
        for needed in (SWEEP, "v(data)"):
            if needed not in vectors:
                raise MeasureError(f"{name} holds no {needed}")
        if merged and set(vectors) != set(merged):
            raise MeasureError(f"{name} does not hold the vectors of {stimulus.STATIC_RAWS[0][0]}")
        found = sorted((round(iset / iset_max), round(data)) for iset, data in zip(vectors[SWEEP], vectors["v(data)"]))
        wanted = [(0, 0), (0, 1), (1, 0), (1, 1)]
        off = [(iset, data) for iset, data in zip(vectors[SWEEP], vectors["v(data)"])
               if abs(iset / iset_max - round(iset / iset_max)) > 1e-6 or abs(data - round(data)) > 1e-6]
        if found != wanted or off:
            raise MeasureError(f"{name} does not hold the four states (ISET at iset_max and at 0, data low and high)")
        lit = "laser bias on" if bias != "0" else "laser bias off"
        states += [f"{lit}, ISET {1e6 * iset:.4g} uA, data {'high' if data > 0.5 else 'low'}"
                   for iset, data in zip(vectors[SWEEP], vectors["v(data)"])]
        for key, values in vectors.items():
            merged.setdefault(key, []).extend(values)
    arrays = {key: np.array(values) for key, values in merged.items()}
    if not all(np.isfinite(values).all() for values in arrays.values()):
        raise MeasureError("the static states hold values that are not finite")
    arrays["state"] = np.arange(len(states), dtype=float)
    return arrays, tuple(states)


def static_run(folder: Path, environment: dict[str, str], deck_name: str = "static.sp") -> Static:
    """The breakdown figures of the static deck's finished run in a folder."""
    deck_path = folder / deck_name
    if not deck_path.is_file():
        raise MeasureError(f"no {deck_name} in {folder}")
    limits = corner_limits(environment)
    iset_max = positive_parameter(environment, "SIGNOFF_ISET_MAX")
    deck = deck_path.read_text()
    ports, devices = transistors(_included(deck, folder))
    nodes = instance_nodes(deck, ports)
    vectors, states = static_vectors(folder, iset_max)
    vce_max, stress, detail = breakdown(devices, vectors, nodes, limits, axis="state")
    return Static(vce_max, stress, states, detail)


def main(argv: list[str]) -> int:
    steps = {"headroom": lambda folder: headroom_run(folder),
             "eye": lambda folder: eye.run(folder, dict(os.environ))}
    if len(argv) != 2 or argv[1] not in steps:
        print("usage: python3 -m tats.measure headroom|eye", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(steps[argv[1]](folder), end="")
    except MeasureError as error:
        print(f"tats.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

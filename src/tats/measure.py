"""Figures that the benches' decks cannot compute themselves, from what the decks write.

The headroom and breakdown figures need the terminals of every npn13G2 and hv MOS, and an extracted
netlist names its devices afresh, so they are read from the netlist that the run simulated: every such
instance of the cell is measured, whatever it is called there. The breakdown limits are the corner's
locked parameters, which signoff hands to the post step as SIGNOFF_<PARAMETER>.
"""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tats import benches, stress

CELL = "ldd_out"
DUT = "xdut"
CONDUCTING = 10e-6

# kit devices that a flat cell may hold; an instance of anything else would hide its npn13G2 from the count
LEAVES = {"npn13g2", "rppd", "rsil", "rhigh", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos", "ptap1", "ntap1"}
NPN = "npn13g2"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")

LIMITS = stress.LIMITS


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bipolar:
    name: str
    collector: str
    base: str
    emitter: str


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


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
    for line in _logical_lines(text):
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
    for line in _logical_lines(deck):
        words = line.split()
        if words[0].lower() == DUT:
            nodes = words[1:-1]
            if words[-1].lower() != CELL.lower() or len(nodes) != len(ports):
                raise MeasureError(f"the deck's {DUT} line does not match the ports of {CELL}")
            return {port: node.lower() for port, node in zip(ports, nodes)}
    raise MeasureError(f"the deck has no {DUT} instance")


def read_raw(text: str) -> dict[str, list[float]]:
    """Vectors of an ngspice ASCII raw file with one plot."""
    if "\nValues:" not in text or "\nVariables:" not in text:
        raise MeasureError("the raw file has no variables or no values")
    header, values = text.split("\nValues:", 1)
    match = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not match or not points:
        raise MeasureError("the raw file does not say how many variables and points it holds")
    count, point_count = int(match.group(1)), int(points.group(1))
    names = []
    for line in header.split("\nVariables:", 1)[1].splitlines():
        words = line.split()
        if len(words) >= 3:
            names.append(words[1].lower())
    if len(names) != count:
        raise MeasureError(f"the raw file lists {len(names)} variables, not {count}")
    numbers = values.split()
    if len(numbers) != point_count * (count + 1):
        raise MeasureError(f"the raw file holds {len(numbers)} numbers, not {point_count * (count + 1)}")
    vectors: dict[str, list[float]] = {name: [] for name in names}
    try:
        for point in range(point_count):
            row = numbers[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise MeasureError(f"the raw file's point {row[0]} is out of order")
            for name, number in zip(names, row[1:]):
                vectors[name].append(float(number))
    except ValueError as error:
        raise MeasureError(f"the raw file has a value that is not a number: {error}") from None
    return vectors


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
    for line in _logical_lines(deck):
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


def read_binary_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice binary raw file with one real plot."""
    data = path.read_bytes()
    marker = b"\nBinary:\n"
    if marker not in data:
        raise MeasureError(f"{path.name} has no binary values")
    head, values = data.split(marker, 1)
    try:
        header = head.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path.name} has a header that is not text") from None
    flags = re.search(r"^Flags:\s*(.*)$", header, re.MULTILINE)
    if not flags or flags.group(1).split() != ["real"]:
        raise MeasureError(f"{path.name} does not hold one real plot")
    match = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not match or not points or "\nVariables:" not in header:
        raise MeasureError(f"{path.name} does not say how many variables and points it holds")
    count, point_count = int(match.group(1)), int(points.group(1))
    names = []
    for line in header.split("\nVariables:", 1)[1].splitlines():
        words = line.split()
        if len(words) >= 3:
            if words[0] != str(len(names)):
                raise MeasureError(f"{path.name} lists variable {words[0]} out of order")
            names.append(words[1].lower())
    if len(names) != count or not names or names[0] != "time":
        raise MeasureError(f"{path.name} lists {len(names)} variables, not {count} starting with time")
    if point_count < 2 or len(values) != point_count * count * 8:
        raise MeasureError(f"{path.name} holds {len(values)} bytes of values, not {point_count * count * 8}")
    table = np.frombuffer(values, dtype="<f8").reshape(point_count, count)
    if not np.isfinite(table).all():
        raise MeasureError(f"{path.name} holds values that are not finite")
    if (np.diff(table[:, 0]) < 0).any():
        raise MeasureError(f"{path.name} has a time axis that falls")
    return {name: table[:, index] for index, name in enumerate(names)}


def corner_limits(environment: dict[str, str]) -> dict[str, float]:
    """The locked breakdown limits and the bitrate of the corner, from the post step's environment."""
    limits = {}
    for name in (*LIMITS, "bitrate"):
        key = f"SIGNOFF_{name.upper()}"
        try:
            limits[name] = float(environment[key])
        except KeyError:
            raise MeasureError(f"{key} is not set") from None
        except ValueError:
            raise MeasureError(f"{key} = {environment[key]} is not a number") from None
        if not limits[name] > 0:
            raise MeasureError(f"{key} = {environment[key]} is not positive")
    return limits


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    quantity: str
    time: float


def _node_voltage(vectors: dict[str, np.ndarray], net: str, nodes: dict[str, str]) -> np.ndarray:
    node = nodes.get(net, f"{DUT}.{net}")
    if node in ("0", "gnd"):
        return np.zeros_like(vectors["time"])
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
              limits: dict[str, float]) -> tuple[Worst, Worst, dict[str, dict[str, float]]]:
    """Largest VCE of any npn13G2 and largest stress ratio of any device, over every saved point."""
    if not any(device.model == NPN for device in devices):
        raise MeasureError("the cell has no npn13G2")
    if "time" not in vectors:
        raise MeasureError("the run saved no time axis")
    time = vectors["time"]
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


def breakdown_run(folder: Path, environment: dict[str, str], deck_name: str = "run.sp",
                  raw_name: str = "breakdown.raw") -> str:
    """The breakdown figures of a finished run in a folder, as the bench prints them."""
    deck_path, raw_path = folder / deck_name, folder / raw_name
    for path in (deck_path, raw_path):
        if not path.is_file():
            raise MeasureError(f"no {path.name} in {folder}")
    limits = corner_limits(environment)
    deck = deck_path.read_text()
    ports, devices = transistors(_included(deck, folder))
    nodes = instance_nodes(deck, ports)
    vectors = read_binary_raw(raw_path)
    stop = benches.breakdown_stop(limits["bitrate"])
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
    return f"vce_max_v = {vce_max.value:.6g}\nstress = {stress.value:.6g}\n"


def main(argv: list[str]) -> int:
    from tats import eye

    steps = {"headroom": lambda folder: headroom_run(folder),
             "breakdown": lambda folder: breakdown_run(folder, dict(os.environ)),
             "eye": lambda folder: eye.run(folder, dict(os.environ))}
    if len(argv) != 2 or argv[1] not in steps:
        print("usage: python3 -m tats.measure headroom|breakdown|eye", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(steps[argv[1]](folder), end="")
    except MeasureError as error:
        print(f"tats.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # Run the package's own copy of this module, so that tats.eye raises the MeasureError that main catches.
    from tats import measure

    sys.exit(measure.main(sys.argv))

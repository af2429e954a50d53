"""Figures that the benches' decks cannot compute themselves, from what the decks write.

The headroom figures need the collector and emitter of every npn13G2, and an extracted netlist names
its devices afresh, so they are read from the netlist that the run simulated: every npn13G2 instance of
the cell is measured, whatever it is called there.
"""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "ldd_out"
DUT = "xdut"
CONDUCTING = 10e-6

# kit devices that a flat cell may hold; an instance of anything else would hide its npn13G2 from the count
LEAVES = {"npn13g2", "rppd", "rsil", "rhigh", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos", "ptap1", "ntap1"}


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


def subcircuit(text: str, cell: str = CELL) -> tuple[list[str], list[Bipolar]]:
    """Ports and npn13G2 instances of a subcircuit in a SPICE text."""
    ports: list[str] | None = None
    devices: list[Bipolar] = []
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
        if keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes or nodes[-1].lower() not in LEAVES:
                raise MeasureError(f"{words[0]} is an instance of {nodes[-1] if nodes else 'nothing'}, "
                                   f"whose npn13G2 would go unmeasured")
            if nodes[-1].lower() == "npn13g2":
                if len(nodes) != 5:
                    raise MeasureError(f"npn13G2 instance {words[0]} has {len(nodes) - 1} terminals, not 4")
                devices.append(Bipolar(words[0].lower(), *(node.lower() for node in nodes[:3])))
    if ports is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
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


def main(argv: list[str]) -> int:
    if argv[1:] != ["headroom"]:
        print("usage: python3 -m tats.measure headroom", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(headroom_run(folder), end="")
    except MeasureError as error:
        print(f"tats.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The whole driver's schematic (swing reference, selector, pre-driver and output stage) through its data inputs:
operating points at the four extremes of supply and temperature for each process, and the pattern through D1 at
the three corners. Run by hand: python3 tests/cases/predriver_schematic.py [op] [eye]"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from tats import sim, spec, stimulus  # noqa: E402
from tats.sizing import driver  # noqa: E402

LIMITS = ROOT / "signoff" / "ldd.limits.toml"
OUT = ROOT / "build" / "predriver_schematic"
SIZED = driver.size(spec.from_limits(LIMITS))
NETLIST = driver.circuit(SIZED).spice("tats netlist")
NODESET = ".nodeset " + " ".join(f"v(xdut.{net.lower()})={{vdd-{drop:g}}}" for net, drop in driver.GATE_DROPS.items())
PORTS = " ".join("0" if port == "GND" else port.lower() for port in driver.PORTS)


def frame(data: list[str], sel: str) -> list[str]:
    """Supplies, the CML inputs at VCC and VCC - 0.3 V from the control voltages data and selc, the load."""
    return ["Vcc vcc 0 {vdd}", "Vt vt 0 {vdd}", "Vset vset 0 {vdd}", "Iset vset iset {iset_max}", *data, f"Vsel selc 0 {sel}",
            "Bd1p d1p 0 V = v(vcc) - 0.3*(1-v(data))", "Bd1n d1n 0 V = v(vcc) - 0.3*v(data)",
            "Bd2p d2p 0 V = v(vcc) - 0.3*v(data)", "Bd2n d2n 0 V = v(vcc) - 0.3*(1-v(data))",
            "Bsp selp 0 V = v(vcc) - 0.3*(1-v(selc))", "Bsn seln 0 V = v(vcc) - 0.3*v(selc)",
            f"xdut {PORTS} ldd_out", ".include $ROOT/benches/reference_load.inc",
            "Ibias_p 0 anode_p {ilaser}", "Ibias_n 0 anode_n {ilaser}", ".options num_threads=1", NODESET]


NODES = ("vrep", "inp", "inn", "pre_vrail")


def operating_point(args) -> str:
    corner, vcc, temp, data, sel = args
    lines = frame([f"Vdata data 0 {data}"], sel)
    deck = "\n".join(["operating point of ldd_out", *lines, ".control", "op",
                      *(f'echo "{node} = $&v(xdut.{node})"' for node in NODES), ".endc", ".end", ""])
    deck = deck.replace("{vdd}", f"{vcc:g}").replace("{vdd-", f"{{{vcc:g}-")
    folder = OUT / f"op_{corner}_{vcc:g}_{temp:g}_{data}{sel}"
    try:
        figures = sim.run(deck, NETLIST, LIMITS, corner, folder, temp=temp)
    except sim.SimulationError:
        return f"{corner:9s} {vcc:5.3f} V {temp:4.0f} C data {data} SEL {sel}: no operating point"
    high = max(figures["inp"], figures["inn"])
    return (f"{corner:9s} {vcc:5.3f} V {temp:4.0f} C data {data} SEL {sel}: VREP {figures['vrep']:.3f} V, switch base high "
            f"{1e3 * (high - figures['vrep']):+.1f} mV from VREP, swing {abs(figures['inp'] - figures['inn']):.3f} V, "
            f"VRAIL - VREP {figures['pre_vrail'] - figures['vrep']:.3f} V")


def eye(corner: str) -> str:
    start = stimulus.SETTLING
    points, level = ["0 0", "1p 1"], "1"
    for index, bit in enumerate(stimulus.STREAM + "0"):
        if bit != level:
            points += [f"{{{start:g}+{index}/bitrate-50p}} {level}", f"{{{start:g}+{index}/bitrate+50p}} {bit}"]
            level = bit
    lines = frame([f"Vbit data 0 pwl({' '.join(points)})"], "1")
    deck = "\n".join(["pattern through D1 of ldd_out", *lines, ".options method=trap",
                      f".csparam stop = {{{start:g}+{len(stimulus.STREAM)}/bitrate}}",
                      ".save i(vpin_p) i(vpin_n) i(vcc) v(light_p) v(light_n) v(data) v(xdut.inp) v(xdut.inn)",
                      ".control", "tran 1p $&stop 0 5p", "set filetype=binary", "write eye.raw", 'echo "done = 1"', ".endc",
                      ".end", ""])
    folder = OUT / f"eye_{corner}"
    try:
        sim.run(deck, NETLIST, LIMITS, corner, folder, timeout=600)
    except sim.SimulationError as error:
        return f"{corner}: the run stopped ({str(error).splitlines()[-1][:120]})"
    limits = {"SIGNOFF_BITRATE": "2.5e9", "SIGNOFF_ISET_MAX": "300e-6", "SIGNOFF_TLINE": "150e-12", "SIGNOFF_BVCEO": "1.4",
              "SIGNOFF_BVCBO": "3.8", "SIGNOFF_BVEBO": "1", "SIGNOFF_ICMAX_EMITTER": "3.5e-3", "SIGNOFF_BVDSS_HV": "5.3",
              "SIGNOFF_VGATE_HV": "3.63"}
    result = subprocess.run([sys.executable, "-m", "tats.measure", "eye"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src"), **limits))
    return f"{corner}: " + (result.stdout.strip().replace("\n", ", ") or result.stderr.strip()) + \
        f", switch-base edge {1e12 * fastest_edge(folder / 'eye.raw'):.1f} ps"


def fastest_edge(raw: Path) -> float:
    """Fastest 20 to 80 % edge of the switch bases' difference after the settling, rising or falling."""
    import numpy as np
    from tats import waves

    vectors = waves.read_binary_raw(raw)
    time = vectors["time"]
    difference = vectors["v(xdut.inp)"] - vectors["v(xdut.inn)"]
    kept = time > stimulus.SETTLING + 0.5e-9
    time, difference = time[kept], difference[kept]
    low, high = np.percentile(difference, 2), np.percentile(difference, 98)
    edges = []
    for start, end in ((0.2, 0.8), (0.8, 0.2)):
        first, last = low + start * (high - low), low + end * (high - low)
        crossings = [(t, level) for level in (first, last)
                     for t in time[1:][np.diff(np.sign(difference - level)) != 0]]
        for t0, level in crossings:
            if level != first:
                continue
            later = [t for t, other in crossings if other == last and 0 < t - t0 < 200e-12]
            if later:
                edges.append(min(later) - t0)
    if not edges:
        raise ValueError(f"no edge of the switch bases in {raw}")
    return min(edges)


if __name__ == "__main__":
    parts = sys.argv[1:] or ["op", "eye"]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        if "op" in parts:
            conditions = [(corner, vcc, temp, data, sel) for corner in ("tt", "slow_hot", "fast_cold")
                          for vcc in (3.135, 3.465) for temp in (-40.0, 125.0) for data in "01" for sel in "01"]
            results = list(pool.map(operating_point, conditions))
            print("\n".join(results))
            failed = sum("no operating point" in line for line in results)
            print(f"{len(results) - failed} of {len(results)} operating points converged")
        if "eye" in parts:
            for line in pool.map(eye, ("tt", "slow_hot", "fast_cold")):
                print(line)

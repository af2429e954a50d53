"""The edge of the current in the bond wire, from the pair's switching window, the drive and the snubber.

The switching pair steers its tail current by the differential drive, which rises as an RC edge from
-swing to +swing. The fraction x in the side that turns on follows vd = VT·ln(x/(1 - x)) + re·I·(2x - 1),
where re is one side's emitter resistance. That current leaves the collector node, which holds the pad
capacitance, the snubber to VCC and the bond wire into the load's high-frequency resistance. The node is
linear, so it is integrated exactly step by step, and the 20 to 80 % time of the bond-wire current is tI.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

STEP = 0.5e-12
TAYLOR_TERMS = 12
WINDOW_LOW, WINDOW_HIGH = 0.2, 0.8


class EdgeError(ValueError):
    pass


@dataclass(frozen=True)
class Network:
    """The collector node: pad capacitance, bond wire into the load, and the snubber (none if its resistance is 0)."""

    cpad: float
    lpkg: float
    load_resistance: float
    snubber_resistance: float = 0.0
    snubber_capacitance: float = 0.0

    def __post_init__(self) -> None:
        if min(self.cpad, self.lpkg, self.load_resistance) <= 0:
            raise EdgeError("the collector node needs a positive pad capacitance, bond wire and load")
        if (self.snubber_resistance > 0) != (self.snubber_capacitance > 0):
            raise EdgeError("a snubber needs both its resistance and its capacitance")


@dataclass(frozen=True)
class Edge:
    pair: float
    bond_wire: float
    window: float
    snubber_square: float = 0.0

    def snubber_rms(self, edges_per_second: float) -> float:
        """RMS current in the snubber when it switches this often, each edge as this one."""
        return math.sqrt(self.snubber_square * edges_per_second)


def switching_window(current: float, emitter_resistance: float, vt: float) -> float:
    """Differential input over which the pair moves from 20 to 80 % of its current."""
    thermal = vt * math.log(WINDOW_HIGH / WINDOW_LOW)
    ohmic = emitter_resistance * current * (WINDOW_HIGH - WINDOW_LOW)
    return 2 * (thermal + ohmic)


def pair_fraction(vd: float, current: float, emitter_resistance: float, vt: float) -> float:
    """Fraction of the tail in the side that turns on, for a differential input vd.

    Newton's method runs on the log ratio y = ln(x/(1 - x)), where vd = VT·y + re·I·tanh(y/2) rises
    monotonically, so that it cannot stall at either end of x.
    """
    ohmic = emitter_resistance * current
    y = vd / (vt + ohmic / 2)
    for _ in range(100):
        error = vt * y + ohmic * math.tanh(y / 2) - vd
        slope = vt + ohmic / 2 / math.cosh(y / 2) ** 2
        step = error / slope
        y -= step
        if abs(step) < 1e-9:
            return 0.5 * (1 + math.tanh(y / 2))
    raise EdgeError(f"the pair's fraction did not converge at vd = {vd}")


def _matrices(network: Network) -> tuple[list[list[float]], list[float]]:
    cp, l, rl = network.cpad, network.lpkg, network.load_resistance
    if network.snubber_resistance > 0:
        rs, cs = network.snubber_resistance, network.snubber_capacitance
        # states: drop below VCC at the collector, bond-wire current, snubber capacitor voltage
        a = [[-1 / (rs * cp), -1 / cp, 1 / (rs * cp)],
             [1 / l, -rl / l, 0.0],
             [1 / (rs * cs), 0.0, -1 / (rs * cs)]]
        return a, [1 / cp, 0.0, 0.0]
    return [[0.0, -1 / cp], [1 / l, -rl / l]], [1 / cp, 0.0]


def _product(left: list[list[float]], right: list[list[float]]) -> list[list[float]]:
    size = len(left)
    return [[sum(left[i][m] * right[m][j] for m in range(size)) for j in range(size)] for i in range(size)]


def _discrete(a: list[list[float]], b: list[float], step: float) -> tuple[list[list[float]], list[float]]:
    """exp(A·h) and the integral of exp(A·s)·B over one step, from the exponential of [[A, B], [0, 0]]·h.

    The exponential is a Taylor series of the matrix scaled down by 2^k and squared k times again, so that
    a stiff node (a small pad capacitance) does not spoil the series.
    """
    size = len(a)
    augmented = [[*(value * step for value in row), b[i] * step] for i, row in enumerate(a)] + [[0.0] * (size + 1)]
    norm = max(sum(abs(value) for value in row) for row in augmented)
    squarings = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0.5 else 0
    scaled = [[value / 2 ** squarings for value in row] for row in augmented]
    identity = [[float(i == j) for j in range(size + 1)] for i in range(size + 1)]
    term, total = identity, [row[:] for row in identity]
    for k in range(1, TAYLOR_TERMS):
        term = [[value / k for value in row] for row in _product(term, scaled)]
        total = [[total[i][j] + term[i][j] for j in range(size + 1)] for i in range(size + 1)]
    for _ in range(squarings):
        total = _product(total, total)
    return [row[:size] for row in total[:size]], [row[size] for row in total[:size]]


def _crossing(times: list[float], values: list[float], level: float) -> float:
    for k in range(1, len(values)):
        if values[k] >= level > values[k - 1]:
            return times[k - 1] + (level - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1])
    raise EdgeError(f"the waveform never crosses {level:.4g}")


def bond_wire_edge(current: float, emitter_resistance: float, vt: float, drive_time_constant: float,
                   drive_swing: float, network: Network) -> Edge:
    """20 to 80 % times of the pair's current and of the bond-wire current, for one edge of the drive."""
    if current <= 0 or drive_time_constant <= 0 or drive_swing <= 0 or vt <= 0 or emitter_resistance < 0:
        raise EdgeError("the edge needs a positive current, drive time constant, swing and thermal voltage")
    window = switching_window(current, emitter_resistance, vt)
    if window >= 2 * drive_swing:
        raise EdgeError(f"a drive of ±{drive_swing} V cannot cross the pair's {window:.3f} V window")

    a, b = _matrices(network)
    ad, bd = _discrete(a, b, STEP)
    size = len(a)
    slowest = max(drive_time_constant, network.lpkg / network.load_resistance,
                  (network.snubber_resistance + network.load_resistance) * network.snubber_capacitance)
    steps = int(math.ceil(16 * slowest / STEP))
    state = [0.0] * size
    times, pair, wire = [], [], []
    square = 0.0
    for k in range(steps):
        t = k * STEP
        vd = drive_swing * (1 - 2 * math.exp(-t / drive_time_constant))
        collector = current * pair_fraction(vd, current, emitter_resistance, vt)
        times.append(t)
        pair.append(collector)
        wire.append(state[1])
        if network.snubber_resistance > 0:
            square += ((state[0] - state[2]) / network.snubber_resistance) ** 2 * STEP
        state = [sum(ad[i][j] * state[j] for j in range(size)) + bd[i] * collector for i in range(size)]
    if abs(wire[-1] - current) > 0.01 * current:
        raise EdgeError("the bond-wire current did not settle within the simulated time")

    def rise(values: list[float]) -> float:
        return _crossing(times, values, WINDOW_HIGH * current) - _crossing(times, values, WINDOW_LOW * current)

    return Edge(pair=rise(pair), bond_wire=rise(wire), window=window, snubber_square=square)


def breakdown_limit(bvceo: float, vsat: float, load_resistance: float, lpkg: float, edge: float) -> float:
    """The paper's cascode bound in the kit's terms: the largest modulation current whose swing, with the
    bond wire's L·dI/dt at each end, stays between Vsat and BVCEO."""
    if edge <= 0 or load_resistance <= 0:
        raise EdgeError("the bound needs a positive edge and load")
    return (bvceo - vsat) / (load_resistance + 2 * lpkg / edge)

"""The collector's excursion for the pair's current edge, from the whole network that the collector sees.

The pair's current ramps into the collector node, which holds the pad capacitance, the snubber to VCC and
the bond wire into the back termination and the line. The line is a delay in Branin's form: each end sees
Z0 in series with a source made from the other end's voltage and current one delay earlier. At the far
end the laser module (its resistor, inductance and capacitance) ends in the laser's small-signal
resistance. Both ends are stepped exactly, with inputs linear over each step that divides the delay, through a
ramp up, a hold, a ramp down and a hold, and the peak-to-peak excursion of the collector per ampere is
the network's effective resistance.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from tats.bound.edge import WINDOW_HIGH, WINDOW_LOW

STEP = 0.5e-12
TAYLOR_TERMS = 18
# Each hold lasts a number of the line's round trips plus this many of the network's slowest time constant.
# A mismatch at both ends rings along the line for several round trips, so the holds are tried longer in turn.
SETTLING_CONSTANTS = 20
ROUND_TRIPS = (1, 2, 4, 8, 16)
# the collector must lie this close to its DC level, relative to the DC step, at the end of each hold
SETTLED = 0.005


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Network:
    """What one collector sees, in small signal: both VCC and ground are ground here."""

    cpad: float
    lpkg: float
    rterm: float
    z0: float
    tline: float
    rmatch: float
    lmodule: float
    cmodule: float
    rlaser: float
    snubber_resistance: float = 0.0
    snubber_capacitance: float = 0.0

    def __post_init__(self) -> None:
        for name in ("cpad", "lpkg", "rterm", "z0", "tline", "rmatch", "lmodule", "cmodule", "rlaser",
                     "snubber_resistance", "snubber_capacitance"):
            value = getattr(self, name)
            least = "zero or more" if name.startswith("snubber") else "positive"
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise NetworkError(f"the collector network's {name} is {value!r}, not a finite number")
            if value < 0 or (value == 0 and not name.startswith("snubber")):
                raise NetworkError(f"the collector network's {name} is {value!r}, not {least}")
        if (self.snubber_resistance > 0) != (self.snubber_capacitance > 0):
            raise NetworkError("a snubber needs both its resistance and its capacitance")

    @property
    def has_snubber(self) -> bool:
        return self.snubber_resistance > 0

    @property
    def dc_resistance(self) -> float:
        """The back termination in parallel with the module's resistor and the laser."""
        far = self.rmatch + self.rlaser
        return self.rterm * far / (self.rterm + far)

    @property
    def slowest(self) -> float:
        rp = self.rterm * self.z0 / (self.rterm + self.z0)
        constants = [self.lpkg / rp, self.cpad * rp, self.lmodule / (self.z0 + self.rmatch),
                     self.cmodule * min(self.rlaser, self.z0 + self.rmatch)]
        if self.has_snubber:
            constants.append((self.snubber_resistance + rp) * self.snubber_capacitance)
        return max(constants)


@dataclass(frozen=True)
class Excursion:
    """The collector's response to a ramp of 1 A up and down again, each ramp lasting `ramp`."""

    ramp: float
    reff: float
    peak: float
    peak_time: float
    dc: float
    bond_wire_edge: float
    snubber_square: float

    def snubber_rms(self, current: float, edges_per_second: float) -> float:
        """RMS current in the snubber when the current switches this often, each edge as this one."""
        return current * math.sqrt(self.snubber_square * edges_per_second)


def _exponential(matrix: np.ndarray) -> np.ndarray:
    """exp(matrix) by a Taylor series of the matrix scaled down by 2^k and squared k times again, so that the
    stiff poles of a small pad or module capacitance do not spoil the series."""
    norm = float(np.abs(matrix).sum(axis=1).max())
    squarings = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    term = np.eye(len(matrix))
    total = term.copy()
    for k in range(1, TAYLOR_TERMS):
        term = term @ scaled / k
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def _discrete(a: np.ndarray, b: np.ndarray, step: float) -> tuple[list[list[float]], list[list[float]],
                                                                  list[list[float]]]:
    """Exact steps of dx/dt = A x + B u for an input that is linear over each step:
    x[k+1] = P x[k] + Q u[k] + R (u[k+1] - u[k]), from the exponential of the system that carries u and its slope."""
    states, inputs = b.shape
    augmented = np.zeros((states + 2 * inputs, states + 2 * inputs))
    augmented[:states, :states] = a
    augmented[:states, states:states + inputs] = b
    augmented[states:states + inputs, states + inputs:] = np.eye(inputs)
    found = _exponential(augmented * step)
    return (found[:states, :states].tolist(), found[:states, states:states + inputs].tolist(),
            (found[:states, states + inputs:] / step).tolist())


def _near(network: Network) -> tuple[np.ndarray, np.ndarray]:
    """States v (collector), i (bond wire, towards the pin) and with a snubber its capacitor's voltage; inputs
    the pair's current out of the collector and the line's source e1 at the package pin."""
    cp, l, rt, z0 = network.cpad, network.lpkg, network.rterm, network.z0
    rp = rt * z0 / (rt + z0)
    if network.has_snubber:
        rs, cs = network.snubber_resistance, network.snubber_capacitance
        a = np.array([[-1 / (rs * cp), -1 / cp, 1 / (rs * cp)],
                      [1 / l, -rp / l, 0.0],
                      [1 / (rs * cs), 0.0, -1 / (rs * cs)]])
        b = np.array([[-1 / cp, 0.0], [0.0, -rp / (z0 * l)], [0.0, 0.0]])
    else:
        a = np.array([[0.0, -1 / cp], [1 / l, -rp / l]])
        b = np.array([[-1 / cp, 0.0], [0.0, -rp / (z0 * l)]])
    return a, b


def _far(network: Network) -> tuple[np.ndarray, np.ndarray]:
    """States i (module inductance, away from the line) and v (laser anode); input the line's source e2."""
    lm, cm = network.lmodule, network.cmodule
    a = np.array([[-(network.z0 + network.rmatch) / lm, -1 / lm], [1 / cm, -1 / (network.rlaser * cm)]])
    b = np.array([[1 / lm], [0.0]])
    return a, b


def _crossing(values: list[float], level: float, step: float) -> float:
    for k in range(1, len(values)):
        if values[k] >= level > values[k - 1]:
            return (k - 1 + (level - values[k - 1]) / (values[k] - values[k - 1])) * step
    raise NetworkError(f"the bond-wire current never crosses {level:.3g} of its step")


def excursion(network: Network, ramp: float) -> Excursion:
    """The collector's peak-to-peak excursion per ampere for a ramp up, a hold, a ramp down and a hold."""
    if not (math.isfinite(ramp) and ramp >= 0):
        raise NetworkError("the ramp's duration must be zero or positive")
    return _excursion(network, ramp)


@lru_cache(maxsize=256)
def _excursion(network: Network, ramp: float) -> Excursion:
    for round_trips in ROUND_TRIPS:
        found = _response(network, ramp, round_trips * 2 * network.tline + SETTLING_CONSTANTS * network.slowest)
        if found is not None:
            return found
    raise NetworkError(f"the collector did not settle within {ROUND_TRIPS[-1]} round trips of the line")


def _response(network: Network, ramp: float, hold: float) -> Excursion | None:
    """The excursion with this hold after each ramp, or None if the collector has not settled by its end."""
    delay_steps = math.ceil(network.tline / STEP - 1e-9)
    step = network.tline / delay_steps
    ramp_steps = max(1, round(ramp / step))
    hold_steps = math.ceil(hold / step)
    down = ramp_steps + hold_steps
    total = 2 * down

    def pair(k: int) -> float:
        if k <= ramp_steps:
            return k / ramp_steps
        if k <= down:
            return 1.0
        return max(0.0, 1.0 - (k - down) / ramp_steps)

    near_p, near_q, near_r = _discrete(*_near(network), step)
    far_p, far_q, far_r = _discrete(*_far(network), step)
    rp = network.rterm * network.z0 / (network.rterm + network.z0)
    z0 = network.z0
    near = [0.0] * len(near_p)
    far = [0.0, 0.0]
    # the line's sources and end voltages, one entry a step, zero before the edge
    e1 = [0.0] * (total + 1)
    e2 = [0.0] * (total + 1)
    pin = [0.0] * (total + 1)
    end = [0.0] * (total + 1)
    collector = [0.0] * (total + 1)
    wire = [0.0] * (total + 1)
    square = 0.0

    def advance(p: list[list[float]], q: list[list[float]], r: list[list[float]], state: list[float],
                now: tuple[float, ...], then: tuple[float, ...]) -> list[float]:
        return [sum(p_row[i] * state[i] for i in range(len(state)))
                + sum(q_row[i] * now[i] + r_row[i] * (then[i] - now[i]) for i in range(len(now)))
                for p_row, q_row, r_row in zip(p, q, r)]

    for k in range(total):
        j = k + 1
        if j >= delay_steps:
            e1[j] = 2 * end[j - delay_steps] - e2[j - delay_steps]
            e2[j] = 2 * pin[j - delay_steps] - e1[j - delay_steps]
        near = advance(near_p, near_q, near_r, near, (pair(k), e1[k]), (pair(j), e1[j]))
        far = advance(far_p, far_q, far_r, far, (e2[k],), (e2[j],))
        pin[j] = rp * (near[1] + e1[j] / z0)
        end[j] = e2[j] - z0 * far[0]
        collector[j] = near[0]
        wire[j] = -near[1]
        if network.has_snubber and j <= down:
            square += ((near[0] - near[2]) / network.snubber_resistance) ** 2 * step

    # the drop below the collector's rest level, positive while the pair sinks current
    drop = [-value for value in collector]
    dc = network.dc_resistance
    if any(abs(drop[index] - level) > SETTLED * dc for index, level in ((down, dc), (total, 0.0))):
        return None
    peak_index = max(range(down + 1), key=lambda k: drop[k])
    edge = _crossing(wire[:down + 1], WINDOW_HIGH, step) - _crossing(wire[:down + 1], WINDOW_LOW, step)
    return Excursion(ramp=ramp_steps * step, reff=max(drop) - min(drop), peak=drop[peak_index],
                     peak_time=peak_index * step, dc=dc, bond_wire_edge=edge, snubber_square=square)

"""The pair's current edge, from its switching window and the drive.

The switching pair steers its tail current by the differential drive, which rises as an RC edge from
-swing to +swing. The fraction x in the side that turns on follows vd = VT·ln(x/(1 - x)) + re·I·(2x - 1),
where re is one side's emitter resistance. The edge's 20 to 80 % time is tI, and its steepest slope sets
the ramp with which the collector network is driven.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

STEP = 0.5e-12
WINDOW_LOW, WINDOW_HIGH = 0.2, 0.8


class EdgeError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """The pair's current edge: its 20 to 80 % time, its steepest slope (A/s) and its switching window (V)."""

    rise: float
    steepest: float
    window: float
    current: float

    @property
    def ramp(self) -> float:
        """Duration of a linear ramp of the whole current at the edge's steepest slope."""
        return self.current / self.steepest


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


def pair_edge(current: float, emitter_resistance: float, vt: float, drive_time_constant: float,
              drive_swing: float) -> Edge:
    """20 to 80 % time and steepest slope of the pair's current for one edge of the drive."""
    values = (current, emitter_resistance, vt, drive_time_constant, drive_swing)
    if not all(math.isfinite(value) for value in values):
        raise EdgeError("the edge needs finite values")
    if current <= 0 or drive_time_constant <= 0 or drive_swing <= 0 or vt <= 0 or emitter_resistance < 0:
        raise EdgeError("the edge needs a positive current, drive time constant, swing and thermal voltage")
    window = switching_window(current, emitter_resistance, vt)
    if window >= 2 * drive_swing:
        raise EdgeError(f"a drive of ±{drive_swing} V cannot cross the pair's {window:.3f} V window")

    # 16 time constants take the drive to within 1e-7 of its end
    steps = int(math.ceil(16 * drive_time_constant / STEP))
    times, pair = [], []
    for k in range(steps):
        t = k * STEP
        vd = drive_swing * (1 - 2 * math.exp(-t / drive_time_constant))
        times.append(t)
        pair.append(current * pair_fraction(vd, current, emitter_resistance, vt))
    steepest = max((pair[k + 1] - pair[k]) / STEP for k in range(steps - 1))
    rise = _crossing(times, pair, WINDOW_HIGH * current) - _crossing(times, pair, WINDOW_LOW * current)
    return Edge(rise=rise, steepest=steepest, window=window, current=current)


def _crossing(times: list[float], values: list[float], level: float) -> float:
    for k in range(1, len(values)):
        if values[k] >= level > values[k - 1]:
            return times[k - 1] + (level - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1])
    raise EdgeError(f"the waveform never crosses {level:.4g}")

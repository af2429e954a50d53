"""Levels, swing and noise margins of a CML gate from its DC transfer, and the spread of its levels over conditions.

A transfer is one single-ended output against one single-ended input, swept upward with the other input at
the mid level. The levels at full input are the output at the two ends of the sweep, taken from the load rail
as VCC - V. The classic margins come from the two points of slope -1, and the maximum square noise margin is
the side of the largest square that fits between the curve and its mirror about y = x.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from tats import waves

MIN_POINTS = 21


class SwingError(ValueError):
    pass


@dataclass(frozen=True)
class Transfer:
    vin: np.ndarray
    vout: np.ndarray


def transfer(vin: Sequence[float], vout: Sequence[float]) -> Transfer:
    """A transfer of at least MIN_POINTS finite points with the input rising at every step."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vout.shape != vin.shape:
        raise SwingError(f"the transfer has {vin.size} inputs and {vout.size} outputs")
    if vin.size < MIN_POINTS:
        raise SwingError(f"the transfer has {vin.size} points, fewer than {MIN_POINTS}")
    if not (np.isfinite(vin).all() and np.isfinite(vout).all()):
        raise SwingError("the transfer holds values that are not finite")
    if not (np.diff(vin) > 0).all():
        raise SwingError("the transfer's input does not rise at every point")
    return Transfer(vin, vout)


def read_transfer(text: str, vin: str, vout: str) -> Transfer:
    """The transfer of two node voltages of an ngspice ASCII raw file, named as ngspice names them, e.g. v(inp)."""
    try:
        vectors = waves.read_raw(text)
    except waves.MeasureError as error:
        raise SwingError(str(error)) from None
    missing = [name for name in (vin, vout) if name.lower() not in vectors]
    if missing:
        raise SwingError(f"the raw file holds no {', '.join(missing)}")
    return transfer(vectors[vin.lower()], vectors[vout.lower()])


@dataclass(frozen=True)
class Levels:
    """High and low levels as their distance below the load rail, VCC - V."""

    high: float
    low: float

    @property
    def swing(self) -> float:
        return self.low - self.high


def levels_of(outputs: Sequence[float], vcc: float) -> Levels:
    """Levels of the two states of an output, or of the two outputs of a fully switched gate."""
    if len(outputs) != 2 or not all(math.isfinite(value) for value in (*outputs, vcc)):
        raise SwingError(f"levels need two finite outputs and a finite load rail, not {list(outputs)} and {vcc}")
    found = Levels(vcc - max(outputs), vcc - min(outputs))
    if not found.swing > 0:
        raise SwingError(f"the output is at {outputs[0]:.6g} V in both states, with no swing")
    return found


def levels(curve: Transfer, vcc: float) -> Levels:
    """Levels at full input, the output at the two ends of the sweep."""
    return levels_of((float(curve.vout[0]), float(curve.vout[-1])), vcc)


@dataclass(frozen=True)
class Margins:
    voh: float
    vol: float
    vil: float
    vih: float
    square: float

    @property
    def nmh(self) -> float:
        return self.voh - self.vih

    @property
    def nml(self) -> float:
        return self.vil - self.vol


def _slope_points(curve: Transfer) -> tuple[float, float]:
    """VIL and VIH, where the slope of the curve, taken between neighbouring points, passes -1."""
    slope = np.diff(curve.vout) / np.diff(curve.vin)
    middle = (curve.vin[:-1] + curve.vin[1:]) / 2
    above = slope > -1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    falling = [index for index in crossings if above[index]]
    rising = [index for index in crossings if not above[index]]
    if len(falling) != 1 or len(rising) != 1 or rising[0] < falling[0]:
        raise SwingError(f"the curve passes slope -1 downward {len(falling)} times and upward {len(rising)} times, "
                         f"not once each in that order")

    def where(index: int) -> float:
        share = (-1 - slope[index]) / (slope[index + 1] - slope[index])
        return float(middle[index] + share * (middle[index + 1] - middle[index]))

    return where(falling[0]), where(rising[0])


def square_margin(curve: Transfer) -> float:
    """Side of the largest square between the curve and its mirror about y = x.

    Along a line y = x + c the square's lower left corner lies on the mirror and its upper right corner on the
    curve. With h(x) = vout - vin falling and H its inverse, the curve meets the line at x = H(c) and the mirror
    at x = H(-c) - c, so the side is H(c) - H(-c) + c. Between the points the curve is taken as straight, so the
    side is piecewise linear in c and greatest at one of the values of +-h at the points. Both lobes of a curve
    and its own mirror are mirror images of each other, so one lobe gives the margin.
    """
    if curve.vin[0] > curve.vout.min() or curve.vin[-1] < curve.vout.max():
        raise SwingError(f"the sweep from {curve.vin[0]:.6g} V to {curve.vin[-1]:.6g} V does not span the output, "
                         f"{curve.vout.min():.6g} V to {curve.vout.max():.6g} V, so the lobe does not close")
    h = curve.vout - curve.vin
    if not (np.diff(h) < 0).all():
        raise SwingError("the curve rises at a slope of +1 or more, so its mirror meets it more than once a line")
    reach = min(h[0], -h[-1])
    candidates = np.concatenate([h, -h])
    candidates = candidates[(candidates >= 0) & (candidates <= reach)]

    def inverse(c: np.ndarray) -> np.ndarray:
        return np.interp(c, h[::-1], curve.vin[::-1])

    sides = inverse(candidates) - inverse(-candidates) + candidates
    if not sides.size or not sides.max() > 0:
        raise SwingError("the curve and its mirror hold no square between them")
    return float(sides.max())


def margins(curve: Transfer) -> Margins:
    """Classic margins and the maximum square noise margin of a falling transfer."""
    if not curve.vout[0] > curve.vout[-1]:
        raise SwingError("the transfer does not fall, so it is not an inverting output against its input")
    vil, vih = _slope_points(curve)
    voh = float(np.interp(vil, curve.vin, curve.vout))
    vol = float(np.interp(vih, curve.vin, curve.vout))
    return Margins(voh, vol, vil, vih, square_margin(curve))


@dataclass(frozen=True)
class Deviation:
    """Change of each level against the nominal condition, in % of the nominal swing."""

    condition: str
    high: float
    low: float


def deviations(nominal: Levels, conditions: Sequence[tuple[str, Levels]]) -> list[Deviation]:
    if not (math.isfinite(nominal.swing) and nominal.swing > 0):
        raise SwingError(f"the nominal swing is {nominal.swing} V")
    found = []
    for name, level in conditions:
        if not (math.isfinite(level.high) and math.isfinite(level.low)):
            raise SwingError(f"the levels at {name} are not finite")
        found.append(Deviation(name, 100 * (level.high - nominal.high) / nominal.swing,
                               100 * (level.low - nominal.low) / nominal.swing))
    return found


@dataclass(frozen=True)
class Extreme:
    value: float
    condition: str


@dataclass(frozen=True)
class Spread:
    """Most positive and most negative change of each level, with the condition that gives it."""

    high_positive: Extreme
    high_negative: Extreme
    low_positive: Extreme
    low_negative: Extreme


def spread(found: Sequence[Deviation]) -> Spread:
    """Extremes of the changes; of equal values the first listed is kept."""
    if not found:
        raise SwingError("no condition to compare with the nominal one")

    def pick(level: str, sign: float) -> Extreme:
        best = found[0]
        for deviation in found[1:]:
            if sign * getattr(deviation, level) > sign * getattr(best, level):
                best = deviation
        return Extreme(getattr(best, level), best.condition)

    return Spread(pick("high", 1), pick("high", -1), pick("low", 1), pick("low", -1))

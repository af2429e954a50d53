"""The figures of the eye bench, read from its waveform; its stimulus is in `tats.stimulus`.

The transient starts from the operating point with data low, holds data high for SETTLING, then sends the
lead-in, the pattern and the lead-out at the bitrate. The settled levels of the OUTP pin current come from
t = 0 and from the end of the settling. The eye centre is half a UI after the mean phase of the pin current's
mid-level crossings, and the bit alignment comes from matching those crossings to the transmitted transitions,
so neither depends on the data's polarity.
"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tats.stimulus import (LEAD_IN, PATTERN, SETTLING, STREAM, pattern_start, pattern_transitions, stop,
                            stream_transitions, unit_interval)
from tats.waves import MeasureError, positive_parameter, read_binary_raw

# measurement
LEVEL_WINDOW = 100e-12
EYE_WINDOW = 0.1
SEPARATION = 1e-3
EDGE_LOW, EDGE_HIGH = 0.2, 0.8
COMMON_PHASE = 0.5
RAW = "eye.raw"
DETAIL = "eye_bits.txt"
PIN, LIGHT, SUPPLY = "i(vpin_p)", "v(light_p)", "i(vcc)"


@dataclass(frozen=True)
class Levels:
    one: float
    zero: float

    @property
    def mid(self) -> float:
        return (self.one + self.zero) / 2

    def fraction(self, part: float) -> float:
        """The level `part` of the way from the lower settled level to the higher."""
        low, high = sorted((self.one, self.zero))
        return low + part * (high - low)


def _check_waveform(time: np.ndarray, values: dict[str, np.ndarray]) -> None:
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("the time axis has fewer than two points")
    for name, vector in values.items():
        if vector.shape != time.shape:
            raise MeasureError(f"{name} has {vector.size} points against {time.size} of time")
        if not np.isfinite(vector).all():
            raise MeasureError(f"{name} holds values that are not finite")
    if not np.isfinite(time).all() or (np.diff(time) < 0).any():
        raise MeasureError("the time axis is not finite and rising")


def _window_mean(time: np.ndarray, values: np.ndarray, start: float, end: float) -> float:
    """Time-weighted mean of the piecewise-linear waveform from start to end."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


def check_span(time: np.ndarray, bitrate: float) -> None:
    """Refuse a time axis that misses t = 0 or the settled-one window, or does not end with the lead-out."""
    if time[0] > 0:
        raise MeasureError(f"the run starts at {1e9 * time[0]:.4g} ns, not at 0, so the settled zero "
                     f"level is unknown")
    window = (time >= SETTLING - LEVEL_WINDOW) & (time <= SETTLING)
    if time[-1] >= SETTLING and window.sum() < 2:
        raise MeasureError(f"the time axis has {int(window.sum())} points in the last "
                     f"{1e12 * LEVEL_WINDOW:g} ps of the settling")
    end = stop(bitrate)
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"the run is cut short: it ends at {1e9 * time[-1]:.4g} ns, before the lead-out "
                     f"ends at {1e9 * end:.4g} ns")
    if time[-1] > end * (1 + 1e-6):
        raise MeasureError(f"the run ends at {1e9 * time[-1]:.4g} ns, not with the lead-out at "
                     f"{1e9 * end:.4g} ns")


def levels(time: np.ndarray, values: np.ndarray, separation: float = SEPARATION) -> Levels:
    """Settled zero level at t = 0 and settled one level, the mean over the settling's last LEVEL_WINDOW."""
    found = Levels(one=_window_mean(time, values, SETTLING - LEVEL_WINDOW, SETTLING), zero=float(values[0]))
    if not abs(found.one - found.zero) > separation:
        raise MeasureError(f"the settled levels do not separate: {found.one:.6g} with data high and "
                     f"{found.zero:.6g} with data low")
    return found


def crossings(time: np.ndarray, values: np.ndarray, level: float, start: float = -math.inf,
              end: float = math.inf) -> tuple[np.ndarray, np.ndarray]:
    """Times at which the waveform crosses a level, by linear interpolation, and their directions (+1 rising)."""
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    times = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    directions = np.where(above[index + 1], 1, -1)
    keep = (times >= start) & (times <= end)
    return times[keep], directions[keep]


def _mean_phase(offsets: np.ndarray, ui: float) -> tuple[float, float]:
    """Circular mean of offsets modulo the UI, in [0, UI), and the mean resultant length."""
    angles = 2 * np.pi * offsets / ui
    c, s = float(np.mean(np.cos(angles))), float(np.mean(np.sin(angles)))
    return (math.atan2(s, c) / (2 * np.pi) * ui) % ui, math.hypot(c, s)


@dataclass(frozen=True)
class Alignment:
    """Mid-level crossings after the settling and the bit boundary each is matched to."""

    bitrate: float
    latency: float
    shift: int
    times: np.ndarray
    directions: np.ndarray
    boundaries: np.ndarray

    @property
    def in_pattern(self) -> np.ndarray:
        return (self.boundaries >= 0) & (self.boundaries <= len(PATTERN))

    def centres(self) -> np.ndarray:
        """Eye centre of each bit of the pattern."""
        ui = unit_interval(self.bitrate)
        return pattern_start(self.bitrate) + (np.arange(len(PATTERN)) + 0.5) * ui + self.latency

    def deviations(self) -> np.ndarray:
        """Each pattern crossing's offset from the mean phase."""
        ui = unit_interval(self.bitrate)
        mask = self.in_pattern
        return self.times[mask] - pattern_start(self.bitrate) - self.latency - self.boundaries[mask] * ui


def align(times: np.ndarray, directions: np.ndarray, bitrate: float) -> Alignment:
    """Latency of the mid-level crossings behind the data: the phase from the crossings alone, the whole bits
    from the shift that matches them to the most transmitted transitions."""
    ui, origin = unit_interval(bitrate), pattern_start(bitrate)
    transitions = set(stream_transitions())
    if len(times) == 0:
        raise MeasureError("no transition: the waveform does not cross its mid level after the settling")
    needed = len(transitions) // 2 + 1
    if len(times) < needed:
        raise MeasureError(f"too few crossings: {len(times)} after the settling, against {len(transitions)} "
                     f"transmitted transitions")
    phase, resultant = _mean_phase(times - origin, ui)
    if resultant < COMMON_PHASE:
        raise MeasureError(f"the crossings share no phase (mean resultant {resultant:.3f})")
    index = np.rint((times - origin - phase) / ui).astype(int)

    # whole bits of latency, never less than half a UI early
    scores = {}
    for shift in {int(i) - k for i in index for k in transitions}:
        if shift * ui + phase >= -ui / 2:
            scores[shift] = len(transitions & {int(i) - shift for i in index})
    best = max(scores.values(), default=0)
    if best < needed:
        raise MeasureError(f"too few crossings: at best {best} of {len(transitions)} transmitted transitions "
                     f"have one")
    shifts = [shift for shift, score in scores.items() if score == best]
    if len(shifts) > 1:
        raise MeasureError(f"the crossings match the transmitted transitions equally well at "
                     f"{len(shifts)} alignments")
    shift = shifts[0]
    boundaries = index - shift

    # mean phase of the pattern's own crossings, kept next to the first estimate
    mask = (boundaries >= 0) & (boundaries <= len(PATTERN))
    if not mask.any():
        raise MeasureError("no crossing falls within the pattern")
    pattern_phase, _ = _mean_phase(times[mask] - origin, ui)
    step = (pattern_phase - phase + ui / 2) % ui - ui / 2
    return Alignment(bitrate, shift * ui + phase + step, shift, times, directions, boundaries)


def _edge(time: np.ndarray, current: np.ndarray, found: Levels, alignment: Alignment,
          boundary: int) -> tuple[int, float]:
    """Direction and 20 to 80 % time of the pin current's edge at one boundary of the pattern."""
    group = alignment.times[alignment.boundaries == boundary]
    if len(group) == 0:
        raise MeasureError(f"the edge at the start of pattern bit {boundary} does not cross the mid level")
    first, last = group[0], group[-1]
    before = alignment.times[alignment.times < first]
    after = alignment.times[alignment.times > last]
    previous = before[-1] if len(before) else time[0]
    following = after[0] if len(after) else time[-1]
    direction = int(alignment.directions[alignment.boundaries == boundary][-1])
    start_part, end_part = (EDGE_LOW, EDGE_HIGH) if direction > 0 else (EDGE_HIGH, EDGE_LOW)
    starts, _ = crossings(time, current, found.fraction(start_part), previous, first)
    ends, _ = crossings(time, current, found.fraction(end_part), last, following)
    name = "rising" if direction > 0 else "falling"
    if len(starts) == 0 or len(ends) == 0:
        raise MeasureError(f"the {name} edge at the start of pattern bit {boundary} does not run from "
                     f"{100 * start_part:.0f} to {100 * end_part:.0f} % between its neighbouring "
                     f"crossings")
    return direction, float(ends[0] - starts[-1])


@dataclass(frozen=True)
class Bit:
    value: str
    centre: float
    current: float
    least: float
    greatest: float

    def right(self, mid: float) -> bool:
        return self.current > mid if self.value == "1" else self.current < mid


@dataclass(frozen=True)
class Eye:
    levels: Levels
    alignment: Alignment
    bits: list[Bit]
    rise: float
    fall: float
    supply: float
    light: Levels

    @property
    def bit_errors(self) -> int:
        return sum(not bit.right(self.levels.mid) for bit in self.bits)

    @property
    def eye(self) -> float:
        """Least current of any one minus the greatest of any zero, within the window around each eye centre."""
        return (min(bit.least for bit in self.bits if bit.value == "1")
                - max(bit.greatest for bit in self.bits if bit.value == "0"))

    @property
    def jitter(self) -> float:
        return float(np.ptp(self.alignment.deviations()))

    @property
    def extinction_db(self) -> float:
        return 10 * math.log10(self.light.one / self.light.zero)

    def figures(self) -> dict[str, float]:
        return {"bit_errors": self.bit_errors, "eye_ma": 1e3 * self.eye, "rise_ps": 1e12 * self.rise,
                "fall_ps": 1e12 * self.fall, "jitter_ps": 1e12 * self.jitter, "supply_ma": 1e3 * self.supply,
                "light_one": self.light.one, "light_zero": self.light.zero, "extinction_db": self.extinction_db}


def sample_bits(time: np.ndarray, current: np.ndarray, centres: np.ndarray, bitrate: float) -> list[Bit]:
    """The pin current at each eye centre and its extremes within EYE_WINDOW of a UI around it."""
    ui = unit_interval(bitrate)
    if centres[0] - EYE_WINDOW * ui < time[0] or centres[-1] + EYE_WINDOW * ui > time[-1]:
        raise MeasureError(f"the eye windows run from {1e9 * (centres[0] - EYE_WINDOW * ui):.4g} to "
                     f"{1e9 * (centres[-1] + EYE_WINDOW * ui):.4g} ns, past the run")
    bits = []
    for value, centre in zip(PATTERN, centres):
        start, end = centre - EYE_WINDOW * ui, centre + EYE_WINDOW * ui
        inside = current[(time > start) & (time < end)]
        window = np.concatenate(([np.interp(start, time, current), np.interp(end, time, current)], inside))
        bits.append(Bit(value, float(centre), float(np.interp(centre, time, current)), float(window.min()),
                        float(window.max())))
    return bits


def supply_current(time: np.ndarray, vcc: np.ndarray, bitrate: float) -> float:
    """Mean current into the chip's VCC pin over the pattern; the source's own current is negative when the chip
    draws."""
    start = pattern_start(bitrate)
    return -_window_mean(time, vcc, start, start + len(PATTERN) / bitrate)


def longest_runs(value: str) -> list[int]:
    """The final bit of each longest run of `value` in the pattern."""
    runs, start = [], None
    for index, bit in enumerate(PATTERN + " "):
        if bit == value and start is None:
            start = index
        elif bit != value and start is not None:
            runs.append((index - start, index - 1))
            start = None
    longest = max(length for length, _ in runs)
    return [final for length, final in runs if length == longest]


def light_levels(time: np.ndarray, photons: np.ndarray, alignment: Alignment, light_delay: float) -> Levels:
    """Mean photon density over the middle half of the final bit of the pattern's longest run of ones, and of its
    longest runs of zeros, each bit taken the pin current's latency plus `light_delay` (the line) late. Below
    threshold the laser turns on some way into a run, so only the final bits come near the settled levels."""
    ui = unit_interval(alignment.bitrate)
    means = {}
    for value in "10":
        samples = []
        for final in longest_runs(value):
            centre = pattern_start(alignment.bitrate) + (final + 0.5) * ui + alignment.latency + light_delay
            if centre + ui / 4 > time[-1]:
                raise MeasureError(f"the light of bit {final} ends {1e12 * (centre + ui / 4 - time[-1]):.1f} ps past the run")
            samples.append(_window_mean(time, photons, centre - ui / 4, centre + ui / 4))
        means[value] = float(np.mean(samples))
    found = Levels(one=means["1"], zero=means["0"])
    if not (found.one > 0 and found.zero > 0):
        raise MeasureError(f"the light levels are not both positive ({found.one:.6g} with data high, "
                     f"{found.zero:.6g} with data low), so the extinction ratio has no value")
    return found


def measure_eye(time: np.ndarray, current: np.ndarray, photons: np.ndarray, vcc: np.ndarray,
                bitrate: float, light_delay: float) -> Eye:
    """Every figure of the eye bench from its waveforms."""
    if not (math.isfinite(bitrate) and bitrate > 0):
        raise MeasureError(f"the bitrate {bitrate} is not a positive number")
    _check_waveform(time, {PIN: current, LIGHT: photons, SUPPLY: vcc})
    check_span(time, bitrate)
    found = levels(time, current)
    times, directions = crossings(time, current, found.mid, start=SETTLING)
    alignment = align(times, directions, bitrate)
    bits = sample_bits(time, current, alignment.centres(), bitrate)

    # worst edges
    rise, fall = 0.0, 0.0
    for boundary in pattern_transitions():
        direction, duration = _edge(time, current, found, alignment, boundary)
        if direction > 0:
            rise = max(rise, duration)
        else:
            fall = max(fall, duration)
    if rise == 0 or fall == 0:
        raise MeasureError("the pattern's edges are not both rising and falling")

    return Eye(found, alignment, bits, rise, fall, supply_current(time, vcc, bitrate),
               light_levels(time, photons, alignment, light_delay))


def bitrate_from(environment: dict[str, str]) -> float:
    return positive_parameter(environment, "SIGNOFF_BITRATE")


def line_delay_from(environment: dict[str, str]) -> float:
    """The line's delay from the package pin to the laser module, by which the light lags the pin current."""
    return positive_parameter(environment, "SIGNOFF_TLINE")


def read_run(folder: Path) -> dict[str, np.ndarray]:
    """The eye bench's vectors from the run's binary raw file."""
    path = folder / RAW
    if not path.is_file():
        raise MeasureError(f"no {RAW} in {folder}")
    vectors = read_binary_raw(path)
    for name in (PIN, LIGHT, SUPPLY):
        if name not in vectors:
            raise MeasureError(f"{RAW} holds no vector {name}")
    return vectors


def detail(found: Eye) -> str:
    """Levels, alignment, edges and each bit's sample, for the run folder."""
    settled, alignment = found.levels, found.alignment
    lines = [f"levels: one {1e3 * settled.one:.4f} mA, zero {1e3 * settled.zero:.4f} mA, "
             f"mid {1e3 * settled.mid:.4f} mA",
             f"latency {1e12 * alignment.latency:.2f} ps ({alignment.shift} whole bits), "
             f"{int(alignment.in_pattern.sum())} crossings in the pattern",
             f"light: one {found.light.one:.6g}, zero {found.light.zero:.6g}"]
    for value, time_, boundary in zip(alignment.directions, alignment.times, alignment.boundaries):
        lines.append(f"crossing {'rise' if value > 0 else 'fall'} at {1e9 * time_:.5f} ns, boundary {boundary}")
    for index, bit in enumerate(found.bits):
        verdict = "right" if bit.right(settled.mid) else "error"
        lines.append(f"bit {index} {bit.value} at {1e9 * bit.centre:.5f} ns: {1e3 * bit.current:.4f} mA, "
                     f"window {1e3 * bit.least:.4f} to {1e3 * bit.greatest:.4f} mA, {verdict}")
    return "\n".join(lines) + "\n"


def run(folder: Path, environment: dict[str, str] | None = None) -> str:
    """The eye figures of a finished run in a folder, as the bench prints them, with each bit in eye_bits.txt."""
    environment = dict(os.environ) if environment is None else environment
    bitrate, light_delay = bitrate_from(environment), line_delay_from(environment)
    vectors = read_run(folder)
    found = measure_eye(vectors["time"], vectors[PIN], vectors[LIGHT], vectors[SUPPLY], bitrate, light_delay)
    (folder / DETAIL).write_text(detail(found))
    figures = found.figures()
    lines = [f"bit_errors = {figures.pop('bit_errors')}"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"

"""The stimulus of the eye and breakdown benches: the bits, their timing and where each run stops. The deck
writers in `tats.benches` and the figures in `tats.eye` and `tats.measure` both read it, and it imports
nothing of theirs.

The eye bench starts from the operating point with data low, holds data high for SETTLING, then sends the
lead-in, the pattern and the lead-out at the bitrate.
"""

from __future__ import annotations

# eye bench
SETTLING = 1e-9
LEAD_IN = "00"
PATTERN = "01100101110100"
LEAD_OUT = "01"
STREAM = LEAD_IN + PATTERN + LEAD_OUT

# breakdown stimulus: disabled, the pattern, eight ones, eight zeros, disabled
BREAKDOWN_BITS = PATTERN + "1" * 8 + "0" * 8
ENABLE_TIME = 1e-9
END_SETTLING = 2e-9
BIAS_EDGE = 100e-12
# the breakdown bench's static states, as (raw file, laser bias): each file holds ISET at its maximum and at 0,
# each with data low and high
STATIC_RAWS = (("breakdown_lit.raw", "{ilaser}"), ("breakdown_dark.raw", "0"))


def unit_interval(bitrate: float) -> float:
    return 1.0 / bitrate


def pattern_start(bitrate: float) -> float:
    """Start of the pattern's first bit."""
    return SETTLING + len(LEAD_IN) / bitrate


def stop(bitrate: float) -> float:
    """End of the lead-out, where the run stops."""
    return SETTLING + len(STREAM) / bitrate


def data_edges() -> list[tuple[int, str]]:
    """Every change of data after the settling, as (bits after the settling's end, new level)."""
    edges, level = [], "1"
    for index, bit in enumerate(STREAM):
        if bit != level:
            edges.append((index, bit))
            level = bit
    return edges


def stream_transitions() -> list[int]:
    """Bit boundaries, counted from the pattern's start, at which data changes after the settling."""
    return [index - len(LEAD_IN) for index, _ in data_edges()]


def pattern_transitions() -> list[int]:
    """Bit boundaries inside the pattern at which data changes."""
    return [index for index in stream_transitions() if 0 < index < len(PATTERN)]


def breakdown_stop(bitrate: float) -> float:
    """End of the breakdown bench's transient."""
    return ENABLE_TIME + len(BREAKDOWN_BITS) / bitrate + END_SETTLING

"""Facts of IHP SG13G2 that the sizing needs: device names, model constants, and VBE and Vsat tables.

The VBE table was read from the kit's npn13G2 model in ngspice (collector at 1.0 V, one Nx = 10 device).
The Vsat table is the architecture's probe of the same model until its own generator replaces it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

KIT = "ihp-sg13g2"

NPN = "npn13G2"
NMOS_HV = "sg13_hv_nmos"
PMOS_HV = "sg13_hv_pmos"
RPPD = "rppd"
RSIL = "rsil"
CMIM = "cap_cmim"

NX_MIN = 1
NX_MAX = 10

BOLTZMANN_OVER_Q = 8.617333e-5

# rppd and cap_cmim as the kit's models give them
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_WIDTH_BIAS = 0.006e-6
RPPD_HEAD = 35e-6
RPPD_MIN_WIDTH = 0.5e-6
CMIM_AREA = 1.5e-15 / 1e-12
CMIM_EDGE = 40e-18 / 1e-6

EMITTER_AREA = 0.07e-6 * 0.9e-6
EARLY_VOLTAGE = 189.0
MISMATCH_IS_SIGMA = 0.10
MISMATCH_RPPD_SIGMA = 0.015


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    passive: str
    hbt: str
    vcc: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", "typ", "typ", 3.3, 27.0),
    "slow_hot": Corner("slow_hot", "ss", "wcs", "wcs", 3.135, 125.0),
    "fast_cold": Corner("fast_cold", "ff", "bcs", "bcs", 3.465, -40.0),
}

# VBE per emitter current, hbt corner and temperature
VBE_TABLE = {
    ("typ", 27.0): {75e-6: 0.7813, 1e-3: 0.8742, 3e-3: 0.9526},
    ("wcs", 125.0): {75e-6: 0.6893, 1e-3: 0.8125, 3e-3: 0.9146},
    ("bcs", -40.0): {75e-6: 0.8411, 1e-3: 0.9110, 3e-3: 0.9685},
    ("bcs", 125.0): {75e-6: 0.6692, 1e-3: 0.7789, 3e-3: 0.8519},
    ("wcs", -40.0): {75e-6: 0.8532, 1e-3: 0.9394, 3e-3: 1.0299},
    ("typ", -40.0): {75e-6: 0.8465, 1e-3: 0.9245, 3e-3: 0.9982},
    ("typ", 125.0): {75e-6: 0.6780, 1e-3: 0.7943, 3e-3: 0.8815},
    ("wcs", 27.0): {75e-6: 0.7900, 1e-3: 0.8903, 3e-3: 0.9845},
    ("bcs", 27.0): {75e-6: 0.7747, 1e-3: 0.8601, 3e-3: 0.9234},
}

# current gain at 1 mA and 75 uA per emitter
BETA_TABLE = {
    ("typ", 27.0): {75e-6: 799.0, 1e-3: 607.0},
    ("wcs", 125.0): {75e-6: 268.0, 1e-3: 199.0},
    ("bcs", -40.0): {75e-6: 2771.0, 1e-3: 2111.0},
    ("bcs", 125.0): {75e-6: 895.0, 1e-3: 665.0},
    ("wcs", -40.0): {75e-6: 842.0, 1e-3: 641.0},
    ("typ", -40.0): {75e-6: 1491.0, 1e-3: 1136.0},
    ("typ", 125.0): {75e-6: 479.0, 1e-3: 356.0},
    ("wcs", 27.0): {75e-6: 450.0, 1e-3: 342.0},
    ("bcs", 27.0): {75e-6: 1488.0, 1e-3: 1131.0},
}

# Vsat per emitter current: VCE where IC falls 10 % below its value at 1.0 V with IB forced
VSAT_TABLE = {
    "typ": {0.5e-3: 0.13, 1.0e-3: 0.18, 2.0e-3: 0.29, 3.0e-3: 0.40},
    "wcs": {0.5e-3: 0.17, 1.0e-3: 0.22, 2.0e-3: 0.34, 3.0e-3: 0.46},
    "bcs": {0.5e-3: 0.11, 1.0e-3: 0.15, 2.0e-3: 0.24, 3.0e-3: 0.34},
}


class KitError(ValueError):
    pass


def check_kit(name: str) -> str:
    if name != KIT:
        raise KitError(f"kit {name!r} is not on this machine; TATS knows {KIT!r} only")
    return name


def check_nx(nx: int) -> int:
    if not isinstance(nx, int) or not NX_MIN <= nx <= NX_MAX:
        raise KitError(f"npn13G2 takes Nx from {NX_MIN} to {NX_MAX}, not {nx!r}")
    return nx


def thermal_voltage(temp: float) -> float:
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def _table(table: dict, hbt: str, temp: float) -> dict:
    try:
        return table[(hbt, float(temp))]
    except KeyError:
        raise KitError(f"no npn13G2 data for hbt {hbt!r} at {temp} C") from None


def vbe(current_per_emitter: float, hbt: str = "typ", temp: float = 27.0) -> float:
    """VBE at a current per emitter, by the diode law through the two nearest table points."""
    if current_per_emitter <= 0:
        raise KitError(f"VBE needs a positive current, not {current_per_emitter}")
    points = sorted(_table(VBE_TABLE, hbt, temp).items())
    low, high = points[0], points[1]
    if current_per_emitter > points[1][0]:
        low, high = points[1], points[2]
    slope = (high[1] - low[1]) / math.log(high[0] / low[0])
    return low[1] + slope * math.log(current_per_emitter / low[0])


def beta(current_per_emitter: float, hbt: str = "typ", temp: float = 27.0) -> float:
    points = sorted(_table(BETA_TABLE, hbt, temp).items())
    (i1, b1), (i2, b2) = points
    fraction = math.log(max(min(current_per_emitter, i2), i1) / i1) / math.log(i2 / i1)
    return b1 + fraction * (b2 - b1)


def rppd_resistance(width: float, length: float, passive: str = "typ") -> float:
    if width < RPPD_MIN_WIDTH or length <= 0:
        raise KitError(f"rppd of w={width} l={length} cannot be drawn")
    try:
        sheet = RPPD_SHEET[passive]
    except KeyError:
        raise KitError(f"no rppd corner {passive!r}") from None
    return sheet * length / (width + RPPD_WIDTH_BIAS) + 2 * RPPD_HEAD / width


def rppd_length(resistance: float, width: float, passive: str = "typ") -> float:
    """Body length for a resistance, rounded to the 5 nm grid."""
    sheet = RPPD_SHEET[passive]
    body = (resistance - 2 * RPPD_HEAD / width) * (width + RPPD_WIDTH_BIAS) / sheet
    if body <= 0:
        raise KitError(f"rppd of {resistance} ohm is too small for w={width}")
    return round(body / 5e-9) * 5e-9


def cmim_capacitance(width: float, length: float) -> float:
    return CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)


# npn13G2 emitter resistance: the model's re = 7.13 ohm * 4 / Nx, its corner factor vbic_re and its exponent xre
EMITTER_RESISTANCE_NX4 = 7.13
EMITTER_RESISTANCE_CORNER = {"typ": 1.0, "bcs": 0.73, "wcs": 1.27}
EMITTER_RESISTANCE_EXPONENT = -0.42
MODEL_TNOM = 27.0

# cap_cmim area capacitance factor of each corner (cap_carea)
CMIM_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def emitter_resistance(nx: int, hbt: str = "typ", temp: float = 27.0) -> float:
    check_nx(nx)
    try:
        factor = EMITTER_RESISTANCE_CORNER[hbt]
    except KeyError:
        raise KitError(f"no npn13G2 corner {hbt!r}") from None
    ratio = (temp + 273.15) / (MODEL_TNOM + 273.15)
    return EMITTER_RESISTANCE_NX4 * 4 / nx * factor * ratio ** EMITTER_RESISTANCE_EXPONENT


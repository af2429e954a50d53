"""Tucker's large-signal model of the intrinsic laser in the circuit form of "2.5 Gb/s Laser-Driver GaAs IC"
(Section V, equations 8 and 9, Fig. 10), with the Ortel SL-620 values of its Table II.

`library` writes the model as a SPICE subcircuit, and `tats.benches.laser_check` a deck that sweeps and probes it
alone and also holds it in the reference load of the driver. `python3 -m tats.laser check` reads what that deck wrote
and prints the threshold current, the lowest photon density and the natural frequencies, which the signoff
rows compare with the paper.
"""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator

import numpy as np


GENERATOR = "tats benches"
SUBCIRCUIT = "tucker_laser"

# ngspice's own CONSTboltz and CHARGE, so that the B sources' VT equals the diode's at 27 C
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
LASER_TEMP = 27.0
VT = BOLTZMANN * (LASER_TEMP + 273.15) / CHARGE

# Bounds on what the B sources take in, far past any operating point: Isp's exponential runs on as a straight
# line above JUNCTION_LIMIT (5.4 A) up to JUNCTION_LIMIT + JUNCTION_RUN, and S' is held within +-LIGHT_LIMIT
JUNCTION_LIMIT = 1.3
JUNCTION_RUN = 10.0
LIGHT_LIMIT = 1e4

# Smoothing of the clamp on S', which puts the lowest photon density at about -1.13 * CLAMP_SMOOTHING at zero current.
CLAMP_SMOOTHING = 1e-6
# Smoothing of the clamp at zero on the compression factor 1 - eps' S'
COMPRESSION_SMOOTHING = 1e-3


def _value(default: float, description: str) -> float:
    return field(default=default, metadata={"description": description})


@dataclass(frozen=True)
class Laser:
    """Physical values of the intrinsic laser, in SI units."""

    qv: float = _value(1.44e-35, "electron charge times the volume of the active region (m^3 C)")
    tau_p: float = _value(2e-12, "photon lifetime (s)")
    tau_n: float = _value(3.72e-9, "spontaneous recombination lifetime of the carriers (s)")
    n_om: float = _value(4.6e24, "carrier density for transparency (m^-3)")
    g0: float = _value(1.0e-12, "optical gain coefficient (s^-1 m^3)")
    confinement: float = _value(0.646, "optical confinement factor")
    beta: float = _value(0.001, "fraction of the spontaneous emission that enters the lasing mode")
    epsilon: float = _value(3.8e-23, "gain compression parameter (m^3)")
    sn: float = _value(1e20, "normalisation of the photon density, S' = S/(confinement sn) (m^-3)")
    ideality: float = _value(2.0, "ideality factor of the junction")
    saturation_density: float = _value(4.55e24, "Is/qv of the junction (m^-3 s^-1)")


SL620 = Laser()


@dataclass(frozen=True)
class PaperFigures:
    """What "2.5 Gb/s Laser-Driver GaAs IC" gives for the Ortel SL-620 (Table II and equation 11)."""

    threshold_measured: float = 21e-3
    threshold_eq11: float = 20.8e-3
    # small-signal relaxation frequency (Hz) at a multiple of the threshold
    natural_frequencies: tuple[tuple[float, float], ...] = ((1.25, 2.0e9), (1.75, 4.0e9), (2.25, 5.5e9))


PAPER = PaperFigures()


@dataclass(frozen=True)
class CircuitValues:
    """Element values of the circuit form (equations 8 and 9)."""

    cph: float
    rph: float
    gain: float
    iom: float
    compression: float
    isat: float


def circuit(laser: Laser = SL620) -> CircuitValues:
    return CircuitValues(
        cph=laser.qv * laser.sn,
        rph=laser.tau_p / (laser.sn * laser.qv),
        gain=laser.confinement * laser.g0 * laser.sn * laser.tau_n,
        iom=laser.qv * laser.n_om / laser.tau_n,
        compression=laser.epsilon * laser.confinement * laser.sn,
        isat=laser.qv * laser.saturation_density,
    )


def threshold(laser: Laser = SL620) -> float:
    """Equation 11: Ith = Iom + 1/(Rph G)."""
    values = circuit(laser)
    return values.iom + 1 / (values.rph * values.gain)


def static_point(current: float, laser: Laser = SL620) -> tuple[float, float]:
    """Isp and S' of the static solution with S' > 0 at a laser current above zero.

    Subtracting equation 9 from 8 gives Isp = (Ia - S'/Rph)/(1 - beta), which leaves one equation in S'
    with one root between 0 and Ia Rph, found by bisection."""
    values = circuit(laser)

    def balance(light: float) -> float:
        isp = (current - light / values.rph) / (1 - laser.beta)
        stimulated = values.gain * (isp - values.iom) * (1 - values.compression * light) * light
        return laser.beta * isp + stimulated - light / values.rph

    low, high = 0.0, current * values.rph
    if not (current > 0 and balance(low) > 0 > balance(high)):
        raise ValueError(f"no static solution with S' > 0 at {current:g} A")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if balance(middle) > 0:
            low = middle
        else:
            high = middle
    light = 0.5 * (low + high)
    return (current - light / values.rph) / (1 - laser.beta), light


def natural_frequency(current: float, laser: Laser = SL620) -> float:
    """Natural frequency (Hz) of equations 8 and 9 linearised about the static point: sqrt(det J)/(2 pi), with J
    the Jacobian of d(Isp, S')/dt. The stimulated term R = G (Isp - Iom)(1 - eps' S') S' has the partial
    derivatives R_I = G (1 - eps' S') S' and R_S = G (Isp - Iom)(1 - 2 eps' S'), and
    det J = ((1 + R_I)/Rph - (1 - beta) R_S)/(tau_n Cph)."""
    values = circuit(laser)
    isp, light = static_point(current, laser)
    r_i = values.gain * (1 - values.compression * light) * light
    r_s = values.gain * (isp - values.iom) * (1 - 2 * values.compression * light)
    determinant = ((1 + r_i) / values.rph - (1 - laser.beta) * r_s) / (laser.tau_n * values.cph)
    return math.sqrt(determinant) / (2 * math.pi)


def small_signal_resistance(current: float, laser: Laser = SL620) -> float:
    """dV/dIa of the junction at the static point of a laser current: V = n VT ln(Isp/Is + 1), with dIsp/dIa
    taken from the static points a part in a thousand either side."""
    step = 1e-3 * current
    low, _ = static_point(current - step, laser)
    high, _ = static_point(current + step, laser)
    isp, _ = static_point(current, laser)
    values = circuit(laser)
    return laser.ideality * VT / (isp + values.isat) * (high - low) / (2 * step)


def library(laser: Laser = SL620) -> str:
    """The intrinsic laser as `.subckt tucker_laser anode light`, with S' as the voltage of `light`."""
    values = circuit(laser)
    nvt = f"{laser.ideality * VT:.10g}"
    limit = f"{JUNCTION_LIMIT:g}"
    factor = f"(1 - {values.compression:.7g}*clamped(s))"
    lines = [
        f"* Tucker's laser model of the Ortel SL-620 (2.5 Gb/s Laser-Driver GaAs IC, Section V), generated by "
        f"{GENERATOR}",
        f".subckt {SUBCIRCUIT} anode light",
        "* Isp + tau_n dIsp/dt; the laser module is not on the die, so the junction stays at 27 C in every corner",
        f"Djunction anode 0 tucker_junction temp={LASER_TEMP:g}",
        f".model tucker_junction d is={values.isat:.7g} n={laser.ideality:g} tt={laser.tau_n:.7g}",
        "* The B sources take in only node voltages, each bounded far past any operating point (Isp runs on as a",
        f"* straight line above {limit} V, S' is held within +-{LIGHT_LIMIT:g}), because Newton steps of the "
        f"driver's gmin stepping overflowed them otherwise.",
        "* Isp comes from the junction voltage, not from the diode's current, which holds the tau_n dIsp/dt term too.",
        f".func isp(v) = {{{values.isat:.7g}*(exp(min(v, {limit})/{nvt})*(1 + min(max(v - {limit}, 0), "
        f"{JUNCTION_RUN:g})/{nvt}) - 1)}}",
        f".func held(s) = {{max(min(s, {LIGHT_LIMIT:g}), {-LIGHT_LIMIT:g})}}",
        f"* S' clamped smoothly at zero (d = {CLAMP_SMOOTHING:g}, far below S' near threshold), since as written the "
        f"operating point can settle on a negative photon density",
        f".func clamped(s) = {{0.5*(held(s) + sqrt(held(s)*held(s) + {CLAMP_SMOOTHING ** 2:g}))}}",
        f"* 1 - eps' S' clamped smoothly at zero too, or above S' = {1 / values.compression:.0f} the compression turns "
        f"absorption into gain,",
        "* which gave a false solution with S' = 476, Isp = 0 and the anode at -3e11 V held by gmin",
        f".func compression(s) = {{0.5*({factor} + sqrt({factor}*{factor} + {COMPRESSION_SMOOTHING ** 2:g}))}}",
        f".func stimulated(v, s) = {{{values.gain:.7g}*(isp(v) - {values.iom:.7g})*compression(s)*clamped(s)}}",
        "Bstim anode 0 I = stimulated(v(anode), v(light))",
        f"Bphoton 0 light I = {laser.beta:g}*isp(v(anode)) + stimulated(v(anode), v(light))",
        f"Cph light 0 {values.cph:.7g}",
        f"Rph light 0 {values.rph:.7g}",
        f".ends {SUBCIRCUIT}",
    ]
    return "\n".join(lines) + "\n"


# the check's DC sweeps of the laser current
SWEEP_STOP = 50e-3
SWEEP_STEP = 0.5e-3
SWEEP_POINTS = round(SWEEP_STOP / SWEEP_STEP) + 1
SWEEP_FILES = {"up": "laser_up.txt", "down": "laser_down.txt"}
SWEEP_VECTORS = ("v(light)", "v(light_p)", "v(light_n)")

# The threshold is the zero crossing of a least-squares straight line through S' against Ia over FIT_LOW to
# FIT_HIGH. The light counts as lasing there only if the line's rms residual is within STRAIGHTNESS of the rise of
# S' over the range, its slope is positive, it crosses zero above the sweep's start and below FIT_LOW, and S'
# rose from the sweep's start to the crossing at less than KINK times the line's slope.
FIT_LOW = 30e-3
FIT_HIGH = 45e-3
STRAIGHTNESS = 0.01
KINK = 0.1

# The natural frequency comes from a linear least-squares fit of H = K/(1 + a1 s + a2 s^2) to S'(f)/Ia(f) over
# BAND, as fn = 1/(2 pi sqrt(a2)). A fit whose largest error in H exceeds SECOND_ORDER of |H| at any frequency of
# the band is refused as not second order.
BAND = (10e6, 20e9)
POINTS_PER_DECADE = 20
SECOND_ORDER = 0.01


def bias_name(multiple: float) -> str:
    return str(round(100 * multiple))


def ac_file(multiple: float) -> str:
    return f"laser_ac_{bias_name(multiple)}.txt"


class CheckError(RuntimeError):
    pass


def read_columns(path: Path, header: list[str]) -> np.ndarray:
    """Columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames. Lines that open with *
    before the header are comments."""
    if not path.is_file():
        raise CheckError(f"no {path.name} in {path.parent}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    while lines and lines[0].startswith("*"):
        lines.pop(0)
    if not lines or lines[0].split() != header:
        raise CheckError(f"{path.name} does not open with the columns {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"{path.name} line {number} is not a row of numbers: {line.strip()}") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise CheckError(f"{path.name} line {number} does not hold {len(header)} finite numbers")
        rows.append(row)
    if not rows:
        raise CheckError(f"{path.name} holds no values")
    return np.array(rows)


def read_sweep(path: Path, direction: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Laser current, S' of the swept laser and S' of the lasers in the reference load over one DC sweep, which
    must hold every point of the check's sweep in its direction."""
    table = read_columns(path, ["i-sweep", *SWEEP_VECTORS])
    expected = np.linspace(0.0, SWEEP_STOP, SWEEP_POINTS)
    if direction == "down":
        expected = expected[::-1]
    if len(table) != SWEEP_POINTS or np.abs(table[:, 0] - expected).max() > 1e-3 * SWEEP_STEP:
        raise CheckError(f"{path.name} does not hold the {direction} sweep from 0 to {1e3 * SWEEP_STOP:g} mA "
                         f"in steps of {1e3 * SWEEP_STEP:g} mA ({len(table)} points)")
    return table[:, 0], table[:, 1], table[:, 2:]


def sweep_threshold(current: np.ndarray, light: np.ndarray) -> float:
    """Threshold current (A) of a sweep, by the rule stated at FIT_LOW."""
    order = np.argsort(current)
    current, light = current[order], light[order]
    inside = (current >= FIT_LOW - 1e-9) & (current <= FIT_HIGH + 1e-9)
    if inside.sum() < 3:
        raise CheckError(f"the sweep has no points from {1e3 * FIT_LOW:g} to {1e3 * FIT_HIGH:g} mA")
    slope, offset = np.polyfit(current[inside], light[inside], 1)
    residual = light[inside] - (slope * current[inside] + offset)
    rise = light[inside][-1] - light[inside][0]
    if not slope > 0 or not rise > 0:
        raise CheckError(f"S' does not rise from {1e3 * FIT_LOW:g} to {1e3 * FIT_HIGH:g} mA, so the laser never "
                         f"reaches threshold")
    if np.sqrt(np.mean(residual ** 2)) > STRAIGHTNESS * rise:
        raise CheckError(f"S' is not a straight line from {1e3 * FIT_LOW:g} to {1e3 * FIT_HIGH:g} mA (rms residual "
                         f"{np.sqrt(np.mean(residual ** 2)):.3g} against a rise of {rise:.3g}), so the laser is "
                         f"not above threshold there")
    crossing = -offset / slope
    if not current[0] < crossing < FIT_LOW:
        raise CheckError(f"the line through S' crosses zero at {1e3 * crossing:.4g} mA, outside the sweep below "
                         f"{1e3 * FIT_LOW:g} mA")
    below = (float(np.interp(crossing, current, light)) - light[0]) / (crossing - current[0])
    if below > KINK * slope:
        raise CheckError(f"S' rises at {below:.3g} per A below the crossing at {1e3 * crossing:.4g} mA and at "
                         f"{slope:.3g} per A above it, which is no threshold")
    return float(crossing)


def read_response(path: Path, multiple: float) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex S'(f)/Ia(f) of the laser biased at a multiple of the threshold, which must cover
    BAND."""
    vector = f"v(light_{bias_name(multiple)})"
    table = read_columns(path, ["frequency", vector, vector])
    frequency = table[:, 0]
    decades = math.log10(BAND[1] / BAND[0])
    if (len(table) < math.floor(POINTS_PER_DECADE * decades) or np.any(np.diff(frequency) <= 0)
            or frequency[0] > BAND[0] * (1 + 1e-6) or frequency[-1] < BAND[1] * (1 - 1e-6)):
        raise CheckError(f"{path.name} does not cover {BAND[0]:g} to {BAND[1]:g} Hz at {POINTS_PER_DECADE} points "
                         f"a decade ({len(table)} points)")
    return frequency, table[:, 1] + 1j * table[:, 2]


def second_order_fit(frequency: np.ndarray, response: np.ndarray) -> tuple[float, float, float]:
    """Natural frequency (Hz) of the fit stated at BAND, its largest error relative to |H| and the frequency of
    that error."""
    inside = (frequency >= BAND[0] * (1 - 1e-6)) & (frequency <= BAND[1] * (1 + 1e-6))
    frequency, response = frequency[inside], response[inside]
    unit = abs(response[0])
    if not unit > 0:
        raise CheckError("the response is zero at the start of the band")

    # H (1 + a1 s + a2 s^2) = K, linear in K, a1 and a2, with s and H scaled to keep the columns alike
    scale = 2 * math.pi * 1e9
    s = 2j * math.pi * frequency / scale
    h = response / unit
    columns = np.column_stack([np.ones_like(s), -s * h, -s * s * h])
    solution, *_ = np.linalg.lstsq(np.vstack([columns.real, columns.imag]), np.concatenate([h.real, h.imag]),
                                   rcond=None)
    gain, a1, a2 = solution
    if not gain > 0 or not a2 > 0:
        raise CheckError(f"the fitted response has K = {gain * unit:.4g} and a2 = {a2 / scale ** 2:.4g} s^2, "
                         f"which are no pair of poles")
    error = np.abs(gain / (1 + a1 * s + a2 * s * s) - h) / np.abs(h)
    worst = int(error.argmax())
    return scale / (2 * math.pi * math.sqrt(a2)), float(error[worst]), float(frequency[worst])


def response_natural_frequency(frequency: np.ndarray, response: np.ndarray) -> float:
    """Natural frequency (Hz) of the two poles of a response, refused where the response is not second order."""
    natural, error, where = second_order_fit(frequency, response)
    if error > SECOND_ORDER:
        raise CheckError(f"the response is not second order: the fit is {100 * error:.3g} % off at {where:.4g} Hz")
    return natural


def figures(folder: Path) -> Iterator[tuple[str, float]]:
    """The check's figures from a finished run of the check deck in a folder."""
    sweeps = {direction: read_sweep(folder / name, direction) for direction, name in SWEEP_FILES.items()}
    yield "light_min", min(min(float(light.min()), float(load.min())) for _, light, load in sweeps.values())
    for direction, (current, light, _) in sweeps.items():
        try:
            yield f"threshold_{direction}_ma", 1e3 * sweep_threshold(current, light)
        except CheckError as error:
            raise CheckError(f"{SWEEP_FILES[direction]}: {error}") from None
    for multiple, _ in PAPER.natural_frequencies:
        frequency, response = read_response(folder / ac_file(multiple), multiple)
        try:
            yield f"fn_{round(100 * multiple)}_ghz", 1e-9 * response_natural_frequency(frequency, response)
        except CheckError as error:
            raise CheckError(f"{ac_file(multiple)}: {error}") from None


def check_run(folder: Path) -> str:
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures(folder))


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] != "check":
        print("usage: python3 -m tats.laser check", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(check_run(folder), end="")
    except CheckError as error:
        print(f"tats.laser: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

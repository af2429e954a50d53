"""The driver's typed specification, in SI units.

The default values follow the locked limits file, and `from_limits` reads them from it, so that the
sizing sees the same breakdown limits, load and ranges as every bench.
"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tats import kit


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Supply:
    vcc_min: float = 3.135
    vcc_nom: float = 3.3
    vcc_max: float = 3.465
    temp_min: float = -40.0
    temp_max: float = 125.0

    def extremes(self) -> list[tuple[float, float]]:
        return [(v, t) for v in (self.vcc_min, self.vcc_max) for t in (self.temp_min, self.temp_max)]


@dataclass(frozen=True)
class Load:
    """The reference load of each output: pad, bond wire, back termination, line and laser module."""

    cpad: float = 0.15e-12
    lpkg: float = 0.5e-9
    rterm: float = 50.0
    z0: float = 50.0
    tline: float = 150e-12
    rmatch: float = 45.0
    lmodule: float = 0.5e-9
    cmodule: float = 0.3e-12
    vlaser: float = 1.0
    ilaser: float = 10e-3

    @property
    def high_frequency_resistance(self) -> float:
        """What the collector sees through the bond wire once the line is charged: Rterm and Z0 in parallel."""
        return self.rterm * self.z0 / (self.rterm + self.z0)

    @property
    def dc_resistance(self) -> float:
        return self.rterm * self.rmatch / (self.rterm + self.rmatch)

    def pin_voltage(self, vcc: float, sunk: float) -> float:
        """Pin voltage with a current sunk into the chip, the laser held at vlaser."""
        open_circuit = (self.rmatch * vcc + self.rterm * self.vlaser) / (self.rterm + self.rmatch)
        return open_circuit - sunk * self.dc_resistance

    def laser_current(self, vcc: float, sunk: float) -> float:
        """Laser current with the bias on and a current sunk into the chip, the laser held at vlaser."""
        return self.ilaser + (self.pin_voltage(vcc, sunk) - self.vlaser) / self.rmatch


@dataclass(frozen=True)
class Breakdown:
    bvceo: float = 1.4
    bvcbo: float = 3.8
    bvebo: float = 1.0
    icmax_emitter: float = 3.5e-3
    bvdss_hv: float = 5.3
    vgate_hv: float = 3.63


@dataclass(frozen=True)
class Modulation:
    iset_max: float = 300e-6
    imod_min: float = 30e-3
    imod_zero_max: float = 0.3e-3
    keep_alive_fraction: float = 0.02
    mismatch_sigmas: float = 3.0


@dataclass(frozen=True)
class DriverSpec:
    kit: str = kit.KIT
    supply: Supply = field(default_factory=Supply)
    load: Load = field(default_factory=Load)
    breakdown: Breakdown = field(default_factory=Breakdown)
    modulation: Modulation = field(default_factory=Modulation)
    bitrate: float = 2.5e9
    headroom_min: float = 0.3

    def __post_init__(self) -> None:
        kit.check_kit(self.kit)
        if self.modulation.iset_max <= 0 or self.modulation.imod_min <= 0:
            raise SpecError("the modulation range must be positive")
        if not self.supply.vcc_min < self.supply.vcc_nom < self.supply.vcc_max:
            raise SpecError("the supply range is out of order")


_PARAMETERS = {
    "iset_max": ("modulation", "iset_max"),
    "bitrate": (None, "bitrate"),
    "z0": ("load", "z0"),
    "rterm": ("load", "rterm"),
    "tline": ("load", "tline"),
    "lpkg": ("load", "lpkg"),
    "cpad": ("load", "cpad"),
    "rmatch": ("load", "rmatch"),
    "ilaser": ("load", "ilaser"),
    "bvceo": ("breakdown", "bvceo"),
    "bvcbo": ("breakdown", "bvcbo"),
    "bvebo": ("breakdown", "bvebo"),
    "icmax_emitter": ("breakdown", "icmax_emitter"),
    "bvdss_hv": ("breakdown", "bvdss_hv"),
    "vgate_hv": ("breakdown", "vgate_hv"),
}


def from_limits(path: str | Path) -> DriverSpec:
    """A DriverSpec whose load, limits and ranges come from a limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"no limits file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not TOML: {error}") from None

    kit.check_kit(data.get("kit", ""))
    corners = data.get("corner") or []
    if not corners:
        raise SpecError(f"{path} has no corners")
    params = corners[0].get("params", {})
    for corner in corners[1:]:
        if corner.get("params", {}) != params:
            raise SpecError(f"{path}: corner {corner.get('name')} has other parameters than the first")
    missing = sorted(set(_PARAMETERS) - set(params))
    if missing:
        raise SpecError(f"{path} lacks the parameters {', '.join(missing)}")

    parts: dict[str, dict] = {"load": {}, "breakdown": {}, "modulation": {}}
    top: dict = {}
    for name, (part, attribute) in _PARAMETERS.items():
        value = params[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise SpecError(f"{path}: parameter {name} is not a number")
        (parts[part] if part else top)[attribute] = float(value)

    vccs = sorted(float(c["vdd"]) for c in corners)
    temps = sorted(float(c["temp"]) for c in corners)
    supply = Supply(vcc_min=vccs[0], vcc_nom=vccs[len(vccs) // 2], vcc_max=vccs[-1],
                    temp_min=min(temps[0], -40.0), temp_max=max(temps[-1], 125.0))
    imod = next((s.get("min") for s in data.get("spec", []) if s.get("name") == "imod_full"), None)
    if imod is None:
        raise SpecError(f"{path} has no imod_full row")
    modulation = Modulation(iset_max=parts["modulation"]["iset_max"], imod_min=float(imod) * 1e-3)
    return DriverSpec(
        supply=supply,
        load=Load(**parts["load"]),
        breakdown=Breakdown(**parts["breakdown"]),
        modulation=modulation,
        bitrate=top["bitrate"],
    )

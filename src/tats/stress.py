"""The breakdown quantities of each device kind and the locked limit that each is held to, shared by the
static check, which judges DC operating points, and the breakdown bench's measurement, which judges
waveforms. A rule takes the terminal voltages (c, b, e or d, g, s), the collector current and Nx, and
works on numbers and on numpy arrays alike."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from tats import kit

MOS = (kit.NMOS_HV, kit.PMOS_HV)
TERMINALS = {kit.NPN: ("c", "b", "e"), kit.NMOS_HV: ("d", "g", "s"), kit.PMOS_HV: ("d", "g", "s")}


@dataclass(frozen=True)
class Quantity:
    name: str
    key: str
    models: tuple[str, ...]
    limit: str
    unit: str
    scale: float
    rule: Callable[[dict, int], object]

    def applies(self, model: str) -> bool:
        return model.lower() in (name.lower() for name in self.models)


QUANTITIES = (
    Quantity("VCE", "vce/bvceo", (kit.NPN,), "bvceo", "V", 1.0, lambda t, nx: t["c"] - t["e"]),
    Quantity("VCB", "vcb/bvcbo", (kit.NPN,), "bvcbo", "V", 1.0, lambda t, nx: t["c"] - t["b"]),
    Quantity("VEB", "veb/bvebo", (kit.NPN,), "bvebo", "V", 1.0, lambda t, nx: t["e"] - t["b"]),
    Quantity("IC/Nx", "ic/icmax_emitter", (kit.NPN,), "icmax_emitter", "mA", 1e3, lambda t, nx: abs(t["current"]) / nx),
    Quantity("|VDS|", "vds/bvdss_hv", MOS, "bvdss_hv", "V", 1.0, lambda t, nx: abs(t["d"] - t["s"])),
    Quantity("|VGS|", "vgs/vgate_hv", MOS, "vgate_hv", "V", 1.0, lambda t, nx: abs(t["g"] - t["s"])),
    Quantity("|VGD|", "vgd/vgate_hv", MOS, "vgate_hv", "V", 1.0, lambda t, nx: abs(t["g"] - t["d"])),
)

LIMITS = tuple(dict.fromkeys(quantity.limit for quantity in QUANTITIES))


def terminals(model: str) -> tuple[str, str, str]:
    for name, found in TERMINALS.items():
        if name.lower() == model.lower():
            return found
    raise KeyError(f"no breakdown quantities for {model}")

"""Characterises the kit's npn13G2 in ngspice and writes the VBE, beta and Vsat table that tats.kit reads.

Each point is one ngspice run on one Nx = 10 device with the model's self-heating on. A DC sweep of the base
current at VCE = 1.0 V finds the IB that gives IC = J * Nx, and a sweep of VCE downward from 1.0 V with that IB
forced finds Vsat, the first VCE at which IC has fallen 10 % below its value at 1.0 V. Both crossings are
ngspice's own meas, which interpolates linearly between sweep points.
"""

from __future__ import annotations

import argparse
import os
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tats import kit
from tats.sim import SimulationError, run

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "ldd.limits.toml"

REFERENCE_VCE = 1.0
COLLECTOR_DROP = 0.10
LEAST_BETA = 20
COARSE_STEPS = 5000
FINE_WINDOW = 0.05
FINE_STEPS = 200
VCE_STEP = 1e-3
CURRENT_TOLERANCE = 1e-3

DEVICE = f"XQ c b 0 0 {kit.NPN} Nx={kit.TABLE_NX}\nVc c 0 {REFERENCE_VCE}\nIb 0 b 0\n"

# Every figure is echoed right after its meas, because a meas result lives in its own plot and is gone once the
# next sweep makes a new one.
DECK = """npn13G2 VBE, beta and Vsat at {current_per_emitter:g} A per emitter
.control
dc Ib 0 {ib_max:.6e} {ib_step:.6e}
meas dc ib_coarse when i(vc)={ic_sink:.6e}
echo "ib_coarse_a = $&ib_coarse"
let ib_low = {fine_low}*ib_coarse
let ib_high = {fine_high}*ib_coarse
let ib_step = {fine_step}*ib_coarse
dc Ib $&ib_low $&ib_high $&ib_step
meas dc ib_found when i(vc)={ic_sink:.6e}
echo "ib_a = $&ib_found"
alter ib dc = $&ib_found
dc Vc {reference_vce} 0 -{vce_step}
let ic_reference = -i(vc)[0]
let vbe_reference = v(b)[0]
let ic_limit = -{kept}*ic_reference
meas dc vsat when i(vc)=$&ic_limit cross=1
echo "ic_a = $&ic_reference"
echo "vbe_v = $&vbe_reference"
echo "vsat_v = $&vsat"
.endc
.end
"""


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    hbt: str
    temp: float
    current_per_emitter: float
    vbe: float
    beta: float
    vsat: float


def _check_corner(limits: Path, corner: kit.Corner) -> None:
    """The table is labelled by the kit's corner, so the limits file must simulate that same corner."""
    data = tomllib.loads(Path(limits).read_text())
    found = next((c for c in data.get("corner", []) if c.get("name") == corner.name), None)
    if found is None:
        raise CharacteriseError(f"{limits} has no corner {corner.name}")
    if found["hbt"] != corner.hbt or float(found["temp"]) != corner.temp:
        raise CharacteriseError(f"corner {corner.name} of {limits} is hbt {found['hbt']} at {found['temp']} C, "
                                f"not hbt {corner.hbt} at {corner.temp} C as the kit says")


def deck(current_per_emitter: float) -> str:
    collector_current = current_per_emitter * kit.TABLE_NX
    ib_max = collector_current / LEAST_BETA
    return DECK.format(current_per_emitter=current_per_emitter, ib_max=ib_max, ib_step=ib_max / COARSE_STEPS,
                       ic_sink=-collector_current, fine_low=1 - FINE_WINDOW, fine_high=1 + FINE_WINDOW,
                       fine_step=2 * FINE_WINDOW / FINE_STEPS, reference_vce=REFERENCE_VCE, vce_step=VCE_STEP,
                       kept=1 - COLLECTOR_DROP)


def characterise_point(corner: kit.Corner, current_per_emitter: float, folder: Path,
                       limits: Path = LIMITS) -> Point:
    _check_corner(limits, corner)
    figures = run(deck(current_per_emitter), DEVICE, limits, corner.name, folder)
    missing = {"ib_a", "ic_a", "vbe_v", "vsat_v"} - figures.keys()
    if missing:
        raise CharacteriseError(f"ngspice gave no {', '.join(sorted(missing))} in {folder}")

    collector_current = current_per_emitter * kit.TABLE_NX
    if abs(figures["ic_a"] / collector_current - 1) > CURRENT_TOLERANCE:
        raise CharacteriseError(f"IC is {figures['ic_a']:.6e} A at VCE = {REFERENCE_VCE} V, not "
                                f"{collector_current:.6e} A, in {folder}")
    if not 0 < figures["vsat_v"] < REFERENCE_VCE:
        raise CharacteriseError(f"Vsat of {figures['vsat_v']} V is outside 0 to {REFERENCE_VCE} V in {folder}")
    if not figures["ib_a"] > 0:
        raise CharacteriseError(f"base current of {figures['ib_a']} A in {folder}")
    return Point(corner.hbt, corner.temp, current_per_emitter, figures["vbe_v"],
                 figures["ic_a"] / figures["ib_a"], figures["vsat_v"])


def table_text(points: list[Point]) -> str:
    lines = [
        kit.TABLE_HEADER,
        f"# one npn13G2 of Nx = {kit.TABLE_NX} with its DC self-heating (selft=1): hbt corner, temperature in C, "
        f"current per emitter J in mA, VBE in V and beta at IC = J * Nx and VCE = {REFERENCE_VCE} V, "
        f"Vsat in V where IC falls {100 * COLLECTOR_DROP:g} % below its value at {REFERENCE_VCE} V with IB forced",
        ",".join(kit.TABLE_COLUMNS),
    ]
    for point in points:
        lines.append(f"{point.hbt},{point.temp:g},{1e3 * point.current_per_emitter:g},{point.vbe:.4f},"
                     f"{point.beta:.1f},{point.vsat:.4f}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog="python3 -m tats.characterise", description=__doc__.split("\n")[0])
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--folder", type=Path, default=Path("build/characterise"))
    parser.add_argument("--out", type=Path, default=kit.TABLE_FILE)
    args = parser.parse_args(argv)
    os.environ["OMP_NUM_THREADS"] = "1"

    start = time.monotonic()
    points = []
    for corner in kit.CORNERS.values():
        for current in kit.TABLE_CURRENTS:
            folder = args.folder / f"{corner.name}_{1e3 * current:g}ma"
            try:
                point = characterise_point(corner, current, folder, args.limits)
            except SimulationError as error:
                raise CharacteriseError(f"{corner.name} at {current:g} A: {error}") from None
            points.append(point)
            print(f"{corner.hbt} {corner.temp:g} C {1e3 * current:g} mA: VBE {point.vbe:.4f} V, "
                  f"beta {point.beta:.1f}, Vsat {point.vsat:.4f} V")
    args.out.write_text(table_text(points))
    print(f"wrote {args.out} in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()

"""Eye at slow_hot against the drive's time constant and the snubber's cap, with VCE at fast_cold, on the schematic:
the sized constant-resistance snubber beside the earlier 2.19 pF one (38.19 um squares)."""

import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from tats import benches, eye, kit, measure, sim  # noqa: E402
from tats.bound import cascode  # noqa: E402
from tats.sizing import output_stage  # noqa: E402
from tats.spec import DriverSpec  # noqa: E402

LIMITS = ROOT / "signoff" / "ldd.limits.toml"
EARLIER = 38.19

stage = output_stage.size(DriverSpec())
cell = output_stage.circuit(stage)
netlist = cell.spice("tats netlist")
SIZED = round(stage.snubber_cap.width * 1e6, 3)
SNUBBER = f"cap_cmim w={SIZED:g}u l={SIZED:g}u"
assert netlist.count(SNUBBER) == 2, f"the snubber caps are not the sized {SIZED:g} um squares"
corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def environment(corner: str) -> dict[str, str]:
    return {f"SIGNOFF_{name.upper()}": str(value) for name, value in corners[corner]["params"].items()}


def run(case: tuple[str, float, float, str]) -> str:
    bench, time_constant, side, corner = case
    deck = (benches.eye if bench == "eye" else benches.breakdown)(cell)
    deck = deck.replace("Cdrive data 0 1p", f"Cdrive data 0 {1e12 * time_constant / benches.DRIVE_RESISTANCE:.4g}p")
    cap = netlist.replace(SNUBBER, f"cap_cmim w={side:g}u l={side:g}u")
    folder = ROOT / "build" / "eye_slow_hot" / f"{bench}_{corner}_{1e12 * time_constant:.0f}ps_{side:g}um"
    if bench == "eye":
        post = lambda path: eye.run(path, environment(corner))  # noqa: E731
        names = ("eye_ma", "rise_ps", "fall_ps")
    else:
        post = lambda path: measure.breakdown_run(path, environment(corner))  # noqa: E731
        names = ("vce_max_v", "stress")
    figures = sim.run(deck, cap, LIMITS, corner, folder, timeout=900, post=post)
    pf = 1.5016e-3 * side * side
    return (f"{bench} {corner}, drive {1e12 * time_constant:.0f} ps, snubber {pf:.2f} pF: "
            + ", ".join(f"{name} {figures[name]:.4g}" for name in names))


# drive time constants with the sized snubber, then the earlier 2.19 pF snubber with the 130 ps drive
cases = [("eye", tau, SIZED, "slow_hot") for tau in (130e-12, 100e-12, 80e-12, 60e-12)]
cases += [("breakdown", 130e-12, SIZED, "fast_cold")]
cases += [(bench, 130e-12, EARLIER, corner) for bench, corner in (("eye", "slow_hot"), ("breakdown", "fast_cold"))]
with ThreadPoolExecutor(3) as pool:
    for line in pool.map(run, cases):
        print(line, flush=True)

# the tool's cascode bound with each snubber cap
group = cascode.cascodes(stage)[0]
damper = cascode.snubber(cell, group.output)
for side in (EARLIER, SIZED):
    limits = []
    for corner in kit.CORNERS:
        figure = output_stage.bound_figure(stage.spec, stage.choices, stage.group_devices, group.emitters,
                                           damper.resistor, 1.5016e-15 * side * side, stage.amplitude[corner],
                                           stage.mismatch_sigma, corner)
        limits.append(f"{corner} {1e3 * figure.current:.2f} mA against {1e3 * figure.limit:.2f} mA")
    print(f"bound, snubber {1.5016e-3 * side * side:.2f} pF: " + ", ".join(limits))

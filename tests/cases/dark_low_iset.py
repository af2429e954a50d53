"""Laser current with the laser-side switch on and the bias off, at ISET = 0, 30 and 300 uA (second review, case 1)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from tats import benches, sim  # noqa: E402
from tats.sizing import output_stage  # noqa: E402
from tats.spec import DriverSpec  # noqa: E402

cell = output_stage.circuit(output_stage.size(DriverSpec()))
title, body = benches.imod(cell).split("\n", 1)
frame = body.split(".control")[0].replace("Vdata data 0 1", "Vdata data 0 0")
frame = frame.replace("{ilaser}", "0")
for corner in ("tt", "fast_cold"):
    for iset in (0.0, 30e-6, 300e-6):
        deck = "\n".join([title, frame.replace("Iset vset iset 0", f"Iset vset iset {iset}"), ".control", "op",
                          "let laser = i(vlaser_p)*1000", 'echo "laser_ma = $&laser"', ".endc", ".end", ""])
        folder = ROOT / "build" / "dark_low_iset" / f"{corner}_{iset:g}"
        figures = sim.run(deck, cell.spice("tats netlist"), ROOT / "signoff" / "ldd.limits.toml", corner, folder)
        print(f"{corner} ISET = {1e6 * iset:.0f} uA: laser {figures['laser_ma']:.2f} mA")

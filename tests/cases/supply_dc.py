"""Current into the VCC pin at ISET = iset_max from DC operating points with data low and high, on the schematic."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from tats import benches, sim  # noqa: E402
from tats.sizing import output_stage  # noqa: E402
from tats.spec import DriverSpec  # noqa: E402

cell = output_stage.circuit(output_stage.size(DriverSpec()))
title, body = benches.imod(cell).split("\n", 1)
frame = body.split(".control")[0].replace("Iset vset iset 0", "Iset vset iset {iset_max}")
deck = "\n".join([title, frame, ".control", "dc Vdata 0 1 1", "let supply = -i(vcc)*1000", "let low = supply[0]",
                  "let high = supply[1]", 'echo "supply_low_ma = $&low"', 'echo "supply_high_ma = $&high"', ".endc",
                  ".end", ""])
for corner in ("tt", "slow_hot", "fast_cold"):
    figures = sim.run(deck, cell.spice("tats netlist"), ROOT / "signoff" / "ldd.limits.toml", corner,
                      ROOT / "build" / "supply_dc" / corner)
    print(corner, ", ".join(f"{name} {value:.3f}" for name, value in figures.items()))

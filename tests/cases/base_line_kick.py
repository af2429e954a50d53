"""Base line and tail node while the switches toggle at 2.5 Gb/s with 130 ps RC edges, on the schematic."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from tats import benches, sim  # noqa: E402
from tats.sizing import output_stage  # noqa: E402
from tats.spec import DriverSpec  # noqa: E402

cell = output_stage.circuit(output_stage.size(DriverSpec()))
title, body = benches.imod(cell).split("\n", 1)
frame = body.split(".control")[0]
frame = frame.replace("Iset vset iset 0", "Iset vset iset 300u")
frame = frame.replace("Vdata data 0 1", "Vbit bit 0 pulse(0 1 1n 10p 10p 390p 800p)\nRdata bit data 130\nCdata data 0 1p")
deck = "\n".join([
    title, frame, ".control", "tran 2p 6n 0 2p",
    "let base_line = v(xdut.bl)*1000",
    "let tail = v(xdut.tail)*1000",
    "meas tran bl_min min base_line from=2n to=6n",
    "meas tran bl_max max base_line from=2n to=6n",
    "meas tran tail_min min tail from=2n to=6n",
    "meas tran tail_max max tail from=2n to=6n",
    'echo "base_line_min_mv = $&bl_min"', 'echo "base_line_max_mv = $&bl_max"',
    'echo "tail_min_mv = $&tail_min"', 'echo "tail_max_mv = $&tail_max"',
    ".endc", ".end", ""])
for corner in ("tt", "slow_hot", "fast_cold"):
    figures = sim.run(deck, cell.spice("tats netlist"), ROOT / "signoff" / "ldd.limits.toml", corner,
                      ROOT / "build" / "base_line_kick" / corner)
    print(corner, ", ".join(f"{name} {value:.2f}" for name, value in figures.items()))

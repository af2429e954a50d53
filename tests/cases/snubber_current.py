"""Current in each collector snubber and in their sum while the switches toggle at 2.5 Gb/s with 130 ps RC edges,
on the schematic."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from tats import benches, sim  # noqa: E402
from tats.sizing import output_stage  # noqa: E402
from tats.spec import DriverSpec  # noqa: E402

stage = output_stage.size(DriverSpec())
cell = output_stage.circuit(stage)
resistance = stage.snubber_resistor.value
title, body = benches.imod(cell).split("\n", 1)
frame = body.split(".control")[0]
frame = frame.replace("Iset vset iset 0", "Iset vset iset 300u")
frame = frame.replace("Vdata data 0 1", "Vbit bit 0 pulse(0 1 1n 10p 10p 390p 800p)\nRdata bit data 130\nCdata data 0 1p")
figures = ("p_max", "p_min", "n_max", "n_min", "sum_max", "sum_min", "p_rms", "sum_rms")
deck = "\n".join([
    title, frame, ".control", "tran 1p 6n 0 1p",
    f"let p = (v(outp) - v(xdut.snp))/{resistance}*1000",
    f"let n = (v(outn) - v(xdut.snn))/{resistance}*1000",
    "let sum = p + n",
    "meas tran p_max max p from=2n to=6n", "meas tran p_min min p from=2n to=6n",
    "meas tran n_max max n from=2n to=6n", "meas tran n_min min n from=2n to=6n",
    "meas tran sum_max max sum from=2n to=6n", "meas tran sum_min min sum from=2n to=6n",
    "meas tran p_rms rms p from=2n to=6n", "meas tran sum_rms rms sum from=2n to=6n",
    *[f'echo "{name}_ma = $&{name}"' for name in figures],
    ".endc", ".end", ""])
for corner in ("tt", "slow_hot", "fast_cold"):
    found = sim.run(deck, cell.spice("tats netlist"), ROOT / "signoff" / "ldd.limits.toml", corner,
                    ROOT / "build" / "snubber_current" / corner)
    print(corner, ", ".join(f"{name} {value:.2f}" for name, value in found.items()))

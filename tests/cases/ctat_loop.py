"""Loop gain of the swing reference's CTAT loop, broken at the follower's gate, at the three corners.

The loop is opened by 1 GH between Z and the follower's gate and driven through 1 F there, so the DC
operating point stays closed. It prints the crossover and the phase margin of each corner:
    PYTHONPATH=src python3 tests/cases/ctat_loop.py [compensation in fF]
"""

from __future__ import annotations

import dataclasses
import re
import sys
import tempfile
from pathlib import Path

from tats import kit, sim
from tats.sizing import cml, swing_ref
from tats.sizing.output_stage import Capacitor
from tats.spec import DriverSpec

FIGURE = re.compile(r"^(fc|pm)\s*=\s*(\S+)", re.MULTILINE)


def broken(reference: swing_ref.SwingRef) -> str:
    """The reference with its CTAT loop opened at the follower's gate, INJ the injection port."""
    text = swing_ref.circuit(reference).spice("tests/cases/ctat_loop.py")
    if text.count("XMcc PC Z VC GND") != 1:
        raise ValueError("the CTAT follower is not where the loop is broken")
    text = text.replace("XMcc PC Z VC GND", "XMcc PC ZG VC GND")
    text = text.replace(".ends swing_ref", "Lbreak Z ZG 1G\nCinject ZG INJ 1\n.ends swing_ref")
    return text.replace(".subckt swing_ref VCC GND", ".subckt swing_ref VCC GND INJ", 1)


def deck(corner: str, lines: list[str]) -> str:
    c = kit.CORNERS[corner]
    return "\n".join([
        f"CTAT loop gain at {corner}",
        f".lib cornerHBT.lib hbt_{c.hbt}", f".lib cornerMOShv.lib mos_{c.mos}", f".lib cornerRES.lib res_{c.passive}",
        f".lib cornerCAP.lib cap_{c.passive}", f".temp {c.temp:g}", f".param vdd={c.vcc:g}",
        ".options num_threads=1 rshunt=1e9",
        ".include cells.spice",
        "Vcc vcc 0 {vdd}",
        f"xref vcc 0 inj {' '.join(line.lower() for line in lines)} swing_ref",
        "Vinj inj 0 dc 0 ac 1",
        *(f"x{index} vcc 0 {line.lower()} ina inb qp{index} qn{index} op{index} on{index} cml_buf"
          for index, line in enumerate(lines)),
        "Vina vcc ina 0", "Vinb vcc inb 0.3",
        ".csparam vramp = {vdd}",
        ".control",
        "dc Vcc 0.3 $&vramp 0.02",
        "ac dec 40 1k 100g",
        "let t = -v(xref.z)/v(xref.zg)",
        "let mag = db(t)",
        "let ph = 180/pi*cph(t)",
        "meas ac fc when mag=0",
        "meas ac phase find ph when mag=0",
        "let pm = 180 + phase",
        "print pm",
        ".endc", ".end", ""])


def margins(compensation: float | None = None) -> dict[str, tuple[float, float]]:
    """Crossover (Hz) and phase margin (degrees) at each corner."""
    family = cml.size(DriverSpec())
    reference = family.reference
    if compensation is not None:
        reference = dataclasses.replace(reference, compensation=Capacitor.square(compensation))
    cells = broken(reference) + cml.buffer_circuit(family).spice("tests/cases/ctat_loop.py")
    lines = [line.port for line in reference.lines]
    found = {}
    with tempfile.TemporaryDirectory(prefix="ctat_loop_") as scratch:
        for corner in kit.CORNERS:
            output = sim.batch(Path(scratch) / corner, {"cells.spice": cells, "run.sp": deck(corner, lines)}, 120)
            figures = dict(FIGURE.findall(output))
            if set(figures) != {"fc", "pm"}:
                raise ValueError(f"no crossover or phase margin at {corner}")
            found[corner] = (float(figures["fc"]), float(figures["pm"]))
    return found


if __name__ == "__main__":
    value = float(sys.argv[1]) * 1e-15 if len(sys.argv) > 1 else None
    for corner, (crossover, margin) in margins(value).items():
        print(f"{corner}: crossover {crossover / 1e6:.1f} MHz, phase margin {margin:.1f} degrees")

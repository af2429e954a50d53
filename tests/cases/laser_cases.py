"""Writes the inputs of the laser check's tests into tests/cases/laser from runs of the check deck, with the two
lasers of the reference load biased by current sources in place of the driver."""

import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from tats import laser  # noqa: E402

CASES = ROOT / "tests" / "cases" / "laser"
GENERATOR = "* written by tests/cases/laser_cases.py"

# about the 34 and 18 mA that the reference load gives the lit and the dark laser
STAND_IN = [
    "Vdata data 0 1",
    "Rdata data 0 1k",
    "Ia_p 0 anode_p 34m",
    f"xlaser_p anode_p light_p {laser.SUBCIRCUIT}",
    "Ia_n 0 anode_n 18m",
    f"xlaser_n anode_n light_n {laser.SUBCIRCUIT}",
]


def run(model: laser.Laser) -> dict[str, str]:
    """Every file that the check deck writes, for a laser of these values."""
    title, body = laser.sweep_deck(STAND_IN, model).split("\n", 1)
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text("\n".join([title, laser.library(model), body]))
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
        return {path.name: path.read_text() for path in Path(folder).glob("laser_*.txt")}


def write(path: Path, what: str, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{GENERATOR}: {what}\n{text}")
    print(f"wrote {path.relative_to(ROOT)}")


shutil.rmtree(CASES, ignore_errors=True)
files = run(laser.SL620)
for name, text in sorted(files.items()):
    write(CASES / "run" / name, "the Ortel SL-620", text)

# transparency three times the SL-620's puts the threshold near 56 mA, past the end of the sweeps
dark = run(replace(laser.SL620, n_om=3 * laser.SL620.n_om))
for name in laser.SWEEP_FILES.values():
    write(CASES / "dark" / name, "a laser whose threshold lies past the sweep", dark[name])

lines = files["laser_up.txt"].splitlines(keepends=True)
lines[60] = lines[60].replace("e-02", "e-0x", 1)
write(CASES / "garbled" / "laser_up.txt", "the SL-620's upward sweep with one number garbled", "".join(lines))

lines = files["laser_ac_125.txt"].splitlines(keepends=True)
write(CASES / "short" / "laser_ac_125.txt", "the SL-620's response at 1.25 times threshold, cut short",
      "".join(lines[:40]))

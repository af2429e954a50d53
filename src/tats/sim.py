"""Runs a bench deck in ngspice outside signoff, at one corner on the schematic, for the tool's own tests."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path
from typing import Callable

from tats import kit

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = ROOT / "signoff" / "ldd.toml"


class SimulationError(RuntimeError):
    pass


# lines of ngspice's output that void a run
FAILURE = re.compile(r"error|aborted|doanalyses|no simulations run|timestep too small", re.IGNORECASE)


def ngspice(folder: Path, deck: str, environment: dict[str, str], timeout: float | None = None,
            failure: re.Pattern = FAILURE) -> str:
    """Runs a deck in the folder with ngspice in batch mode and returns its output, also kept in DECK.out. A
    missing ngspice, a time-out, a non-zero exit or an output line that failure matches raises."""
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on this machine")
    try:
        result = subprocess.run([program, "-b", deck], cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice took longer than {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.out").write_text(output)
    failures = [line.strip() for line in output.splitlines() if failure.search(line)]
    if result.returncode != 0 or failures:
        reason = "; ".join(failures[:3]) if failures else f"exit status {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}")
    return output


def batch(folder: Path, files: dict[str, str], timeout: float, failure: re.Pattern = FAILURE) -> str:
    """Writes files (run.sp among them) into folder with the kit's ngspice set-up, runs run.sp on one
    thread and returns ngspice's output. A missing ngspice or set-up, a time-out, a non-zero exit or an
    output line that failure matches raises."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / kit.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"no ngspice set-up of {kit.KIT} at {spiceinit}")
    if "run.sp" not in files:
        raise SimulationError("a batch run needs a run.sp")
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice runs two threads without num_threads, whatever OMP_NUM_THREADS says
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")
    for name, text in files.items():
        (folder / name).write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=kit.KIT, OMP_NUM_THREADS="1")
    return ngspice(folder, "run.sp", environment, timeout, failure)


def corner_header(limits: Path, corner: str, temp: float | None = None) -> str:
    data = tomllib.loads(Path(limits).read_text())
    found = next((c for c in data["corner"] if c["name"] == corner), None)
    if found is None:
        raise SimulationError(f"{limits} has no corner {corner}")
    params = " ".join(f"{name}={value}" for name, value in found["params"].items())
    return "\n".join([
        f".lib cornerHBT.lib hbt_{found['hbt']}",
        f".lib cornerMOShv.lib mos_{found['process']}",
        f".lib cornerRES.lib res_{found['res']}",
        f".lib cornerCAP.lib cap_{found['cap']}",
        f".temp {found['temp'] if temp is None else temp}",
        f".param vdd={found['vdd']} {params}",
    ])


def spice_includes(configuration: Path = CONFIGURATION) -> list[Path]:
    """The files that the project's sign-off configuration includes in every simulation, which must exist."""
    paths = [ROOT / name for name in tomllib.loads(configuration.read_text()).get("spice", {}).get("include", [])]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"{configuration.name} includes files that do not exist: {', '.join(missing)}")
    return paths


def run(deck: str, netlist: str, limits: Path, corner: str, folder: Path, temp: float | None = None,
        timeout: int = 300, post: Callable[[Path], str] | None = None) -> dict[str, float]:
    """Figures printed as name = number, by the deck or by a post step that reads the run's folder.
    A failed run, an unparsed figure or no figure raises."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on this machine")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / kit.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice takes its thread count from num_threads and runs two threads without it, whatever OMP_NUM_THREADS says
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")
    (folder / "dut.spice").write_text(netlist)
    # as signoff does: every file of the configuration's [spice] include, and $ROOT as the project's root
    title, body = deck.replace("$ROOT", str(ROOT)).split("\n", 1)
    includes = [f".include {path}" for path in spice_includes()]
    (folder / "run.sp").write_text("\n".join([title, corner_header(limits, corner, temp), *includes, ".include dut.spice",
                                             body]))
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=kit.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=timeout)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0 or re.search(r"^Error|error:", output, re.MULTILINE):
        raise SimulationError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    if post is not None:
        output = post(folder)
    figures = {}
    for name, value in FIGURE.findall(output):
        try:
            figures[name] = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} = {value} is not a number") from None
    if not figures:
        raise SimulationError(f"ngspice printed no figure in {folder}")
    return figures

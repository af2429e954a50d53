"""The breakdown bench, which signoff runs as a command at each corner and sample on the extracted cell.

It runs the static deck first (benches/breakdown_static.sp): the operating points of every state that the
transient holds, ISET at iset_max and at 0 with data low and high, with the laser bias on and off. When a
static state already takes a device past a breakdown limit (a stress ratio above 1), it prints that stress
and `static_only = 1` and runs no transient, since a device driven past its limits can stop the simulator
before the transient reaches any figure. Otherwise it runs the transient (benches/breakdown.sp) to its end,
prints the greater of the static and the transient figures and `static_only = 0`.

Each deck is the committed bench with signoff's corner header and the cell's netlist included after its
title. An ngspice run that exits non-zero or prints an error line fails the bench, as does any figure that
cannot be read: the command then exits non-zero and prints no figure.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from tats import measure, sim
from tats.waves import MeasureError

STATIC_DECK = Path("benches/breakdown_static.sp")
TRANSIENT_DECK = Path("benches/breakdown.sp")
STATIC_RUN = "static.sp"
TRANSIENT_RUN = "run.sp"
DETAIL = "breakdown_static.txt"


def compose(body: str, header: Path, netlist: Path, root: Path) -> str:
    """A bench deck with the corner header and the netlist included after its title line, and $ROOT set."""
    if "\n" not in body:
        raise MeasureError("the bench deck has no line after its title")
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n" + rest.replace("$ROOT", str(root))


def simulate(folder: Path, deck: str, environment: dict[str, str]) -> None:
    """Runs one deck in the folder with signoff's set-up; a non-zero exit or an error line raises."""
    try:
        sim.ngspice(folder, deck, environment)
    except sim.SimulationError as error:
        raise MeasureError(str(error)) from None


def _path(environment: dict[str, str], name: str) -> Path:
    try:
        path = Path(environment[name])
    except KeyError:
        raise MeasureError(f"{name} is not set") from None
    if not path.is_file():
        raise MeasureError(f"{name} = {path} is not a file")
    return path


def static_detail(found: measure.Static) -> str:
    lines = [f"static vce_max_v {found.vce_max.value:.4f} set by {found.vce_max.device} in state "
             f"{found.state(found.vce_max)}",
             f"static stress {found.stress.value:.4f} set by {found.stress.device} ({found.stress.quantity}) in "
             f"state {found.state(found.stress)}"]
    lines += [f"state {index}: {state}" for index, state in enumerate(found.states)]
    for device, ratios in found.detail.items():
        lines.append(f"{device} " + " ".join(f"{quantity}={value:.4f}" for quantity, value in ratios.items()))
    return "\n".join(lines) + "\n"


def figures(static: measure.Static, transient: tuple[measure.Worst, measure.Worst] | None) -> str:
    """The bench's figures: the static ones, and the greater of static and transient where both ran."""
    vce, stress = static.vce_max.value, static.stress.value
    if transient is not None:
        vce, stress = max(vce, transient[0].value), max(stress, transient[1].value)
    return (f"static_vce_max_v = {static.vce_max.value:.6g}\nstatic_stress = {static.stress.value:.6g}\n"
            f"static_only = {0 if transient is not None else 1}\nvce_max_v = {vce:.6g}\nstress = {stress:.6g}\n")


def bench(folder: Path, environment: dict[str, str], root: Path) -> str:
    """Static states first, then the transient unless a static state is already past a limit."""
    header, netlist = _path(environment, "SIGNOFF_HEADER"), _path(environment, "SIGNOFF_NETLIST")
    for deck in (STATIC_DECK, TRANSIENT_DECK):
        if not (root / deck).is_file():
            raise MeasureError(f"no {deck} in {root}")
    (folder / STATIC_RUN).write_text(compose((root / STATIC_DECK).read_text(), header, netlist, root))
    simulate(folder, STATIC_RUN, environment)
    static = measure.static_run(folder, environment, STATIC_RUN)
    (folder / DETAIL).write_text(static_detail(static))
    if static.stress.value > 1.0:
        return figures(static, None)
    (folder / TRANSIENT_RUN).write_text(compose((root / TRANSIENT_DECK).read_text(), header, netlist, root))
    simulate(folder, TRANSIENT_RUN, environment)
    return figures(static, measure.transient_run(folder, environment, TRANSIENT_RUN))


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m tats.breakdown_bench (signoff runs it with SIGNOFF_DIR, SIGNOFF_HEADER and "
              "SIGNOFF_NETLIST set)", file=sys.stderr)
        return 2
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    try:
        print(bench(folder, environment, Path.cwd()), end="")
    except MeasureError as error:
        print(f"tats.breakdown_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

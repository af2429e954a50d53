"""The paper's cascode bound, checked on the cascodes that the netlist of a sized stage holds.

Each output's cascode group is read from the circuit (every npn13G2 whose collector is the output), so
that the check judges what is written, not what the sizing meant. At each corner the current per
emitter is held to ICMAX on its own, Vsat is looked up in the kit's table (never outside it), and the
modulation current is held under (BVCEO - Vsat) / (RL + 2·Lpkg/tI).
"""

from __future__ import annotations

from dataclasses import dataclass

from tats import kit
from tats.bound.edge import EdgeError
from tats.sizing import output_stage
from tats.sizing.output_stage import BoundFigure, OutputStage, SizingError

OUTPUTS = ("OUTP", "OUTN")


class BoundError(ValueError):
    pass


@dataclass(frozen=True)
class Cascode:
    output: str
    sizes: tuple[int, ...]

    @property
    def emitters(self) -> int:
        return sum(self.sizes)

    @property
    def name(self) -> str:
        sizes = "/".join(str(nx) for nx in sorted(set(self.sizes)))
        return f"cascode at {self.output} ({len(self.sizes)} x npn13G2 Nx={sizes})"


def cascodes(stage: OutputStage) -> list[Cascode]:
    cell = output_stage.circuit(stage)
    found = []
    for output in OUTPUTS:
        devices = [d for d in cell.devices if d.model == kit.NPN and d.nets["c"] == output]
        if not devices:
            raise BoundError(f"no npn13G2 has its collector on {output}")
        found.append(Cascode(output, tuple(int(d.params["Nx"]) for d in devices)))
    return found


def check(stage: OutputStage) -> list[BoundFigure]:
    """The bound of every cascode group at every corner; a group that breaks it is refused."""
    figures = []
    for group in cascodes(stage):
        for corner in kit.CORNERS:
            try:
                figure = output_stage.bound_figure(
                    stage.spec, stage.choices, stage.group_devices, group.emitters, stage.snubber_resistor,
                    stage.snubber_cap.value, stage.amplitude[corner], stage.mismatch_sigma, corner)
            except (SizingError, kit.KitError, EdgeError) as error:
                raise BoundError(f"{group.name} at {corner}: {error}") from None
            if figure.current > figure.limit:
                raise BoundError(
                    f"{group.name} at {corner} breaks the cascode bound: {1e3 * figure.current:.2f} mA against "
                    f"{1e3 * figure.limit:.2f} mA (J = {1e3 * figure.current_per_emitter:.3f} mA per emitter, "
                    f"Vsat = {figure.vsat:.3f} V, tI = {1e12 * figure.edge:.1f} ps, RL = {figure.load_resistance:.1f} ohm, "
                    f"margin {1e3 * figure.margin:.2f} mA)")
            figures.append(figure)
    return figures

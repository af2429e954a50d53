"""The paper's cascode bound, checked on the cascodes and snubbers that the netlist of a sized stage holds.

Each output's cascode group (every npn13G2 whose collector is the output) and its snubber (an rppd from
the output in series with a cap_cmim to VCC) are read from the circuit, so that the check judges what is
written, not what the sizing meant. At each corner the current per emitter is held to ICMAX on its own,
Vsat is looked up in the kit's table (never outside it), and the modulation current is held under
(BVCEO - Vsat) / Reff, where Reff is the collector network's peak-to-peak excursion per ampere.
"""

from __future__ import annotations

from dataclasses import dataclass

from tats import kit
from tats.bound.edge import EdgeError
from tats.bound.network import NetworkError
from tats.sizing import output_stage
from tats.circuit import Subcircuit
from tats.sizing.output_stage import BoundFigure, OutputStage, Resistor, SizingError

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


@dataclass(frozen=True)
class Snubber:
    output: str
    resistor: Resistor
    capacitance: float


def snubber(cell: Subcircuit, output: str) -> Snubber:
    """The one rppd from output whose other end meets only a cap_cmim to VCC."""
    found = []
    for resistor in (d for d in cell.devices if d.model == kit.RPPD and output in (d.nets["1"], d.nets["2"])):
        node = resistor.nets["2"] if resistor.nets["1"] == output else resistor.nets["1"]
        others = [d for d in cell.devices if d is not resistor and node in d.nets.values()]
        if len(others) == 1 and others[0].model == kit.CMIM and {others[0].nets["plus"], others[0].nets["minus"]} == {node, "VCC"}:
            width, length = resistor.params["w"], resistor.params["l"]
            cap = others[0].params
            found.append(Snubber(output, Resistor(kit.rppd_resistance(width, length), width, length),
                                 kit.cmim_capacitance(cap["w"], cap["l"])))
    if len(found) != 1:
        raise BoundError(f"{output} has {len(found)} snubbers (an rppd in series with a cap_cmim to VCC), not one")
    return found[0]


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
    cell = output_stage.circuit(stage)
    for group in cascodes(stage):
        damper = snubber(cell, group.output)
        for corner in kit.CORNERS:
            try:
                figure = output_stage.bound_figure(
                    stage.spec, stage.choices, stage.group_devices, group.emitters, damper.resistor,
                    damper.capacitance, stage.amplitude[corner], stage.mismatch_sigma, corner)
            except (SizingError, kit.KitError, EdgeError, NetworkError) as error:
                raise BoundError(f"{group.name} at {corner}: {error}") from None
            if figure.current > figure.limit:
                raise BoundError(
                    f"{group.name} at {corner} breaks the cascode bound: {1e3 * figure.current:.2f} mA against "
                    f"{1e3 * figure.limit:.2f} mA (J = {1e3 * figure.current_per_emitter:.3f} mA per emitter, "
                    f"Vsat = {figure.vsat:.3f} V, tI = {1e12 * figure.edge:.1f} ps, Reff = {figure.reff:.2f} ohm with the "
                    f"laser {figure.laser_state}, margin {1e3 * figure.margin:.2f} mA)")
            figures.append(figure)
    return figures

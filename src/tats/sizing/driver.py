"""The output driver ldd_out: the swing reference, the 2:1 selector, the pre-driver and the output stage, sized
together and joined into one flat cell. Each block keeps its own subcircuit for its layout; the flat cell's
devices and nets carry the block's prefix, and the output stage's keep their own names."""

from __future__ import annotations

from dataclasses import dataclass

from tats.circuit import Subcircuit
from tats.sizing import cml, output_stage, predriver, selector, swing_ref
from tats.spec import DriverSpec

NAME = "ldd_out"
PORTS = ["VCC", "GND", "ISET", "D1P", "D1N", "D2P", "D2N", "SELP", "SELN", "OUTP", "OUTN"]
STAGE = "ldd_stage"


@dataclass(frozen=True)
class Driver:
    spec: DriverSpec
    stage: output_stage.OutputStage
    family: cml.CmlFamily
    selector: selector.Selector
    predriver: predriver.PreDriver


@dataclass(frozen=True)
class Block:
    """One block of ldd_out: its prefix in the flat cell, its subcircuit, and the net of ldd_out on each port."""

    prefix: str
    cell: Subcircuit
    connections: dict[str, str]


# Drop below VCC of the swing reference's PMOS gate lines PG and PC at their operating point (1.26 and 1.25 V in
# the op of ldd_out at tt), given to ngspice as a nodeset. In probes on the schematic that are not kept, the op
# failed in 7 of 18 runs over nine conditions without it and in none of 12 at data low with it; over every
# data and SEL level it still fails in 14 of 48 (tests/cases/predriver_schematic.py op).
GATE_DROPS = {"REF_PG": 1.26, "REF_PC": 1.25}


def size(spec: DriverSpec) -> Driver:
    stage = output_stage.size(spec)
    family = cml.size(spec)
    pre = predriver.size(family, stage)
    return Driver(spec, stage, family, selector.size(family, pre.pair_nx), pre)


def blocks(driver: Driver) -> list[Block]:
    power = {"VCC": "VCC", "GND": "GND"}
    return [
        Block("ref", swing_ref.circuit(driver.family.reference), {**power, "IPRE": "IPRE", "ISB": "ISB", "ISEL": "ISEL"}),
        Block("sel", selector.circuit(driver.selector),
              {**power, "IREF": "ISEL", "IFOL": "ISB", **{pin: pin for pin in ("D1P", "D1N", "D2P", "D2N", "SELP", "SELN")},
               "QP": "SEL_QP", "QN": "SEL_QN"}),
        Block("pre", predriver.circuit(driver.predriver),
              {**power, "IREF": "IPRE", "INP": "SEL_QP", "INN": "SEL_QN", "VREP": "VREP", "OUTP": "INP", "OUTN": "INN"}),
        Block("", output_stage.circuit(driver.stage, STAGE),
              {**power, **{port: port for port in output_stage.PORTS}}),
    ]


def circuit(driver: Driver, name: str = NAME) -> Subcircuit:
    """The flat cell. The output stage's devices and nets keep their names; the other blocks' carry their prefix."""
    cell = Subcircuit(name, list(PORTS))
    for block in blocks(driver):
        if block.prefix:
            cml._place(cell, block.cell, block.prefix, block.connections)
            continue
        for device in block.cell.devices:
            nets = {terminal: block.connections.get(net, net) for terminal, net in device.nets.items()}
            cell.add(device.name, device.model, nets, device.group, **device.params)
    return cell

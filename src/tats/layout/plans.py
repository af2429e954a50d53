"""Placement plans of the small cells: rows of devices, bottom first, and their matched groups."""

from __future__ import annotations

from tats import kit
from tats.circuit import Subcircuit

from .cell import Matched, Plan, PlanError


def lines(circuit: Subcircuit) -> list[tuple[str, str]]:
    """The swing reference's mirror lines as pairs of PTAT and CTAT copies, by their instance names."""
    found = []
    for port in circuit.ports[2:]:
        ptat = [d for d in circuit.devices if d.model == kit.PMOS_HV and d.nets["d"] == port and d.nets["g"] == "PG"]
        ctat = [d for d in circuit.devices if d.model == kit.PMOS_HV and d.nets["d"] == port and d.nets["g"] == "PC"]
        if len(ptat) != 1 or len(ctat) != 1:
            raise PlanError(f"the line {port} of {circuit.name} has {len(ptat)} PTAT and {len(ctat)} CTAT copies, not one each")
        found.append((ptat[0].instance, ctat[0].instance))
    return found


def swing_ref(circuit: Subcircuit) -> Plan:
    """The ΔVBE pair with Q1 between the halves of Q2 and the resistors beside it; the nmos with the
    collector pair about the CTAT follower; the pmos with each gate's reference in the middle and the
    lines dealt out to either side, PTAT copies inside and CTAT copies outside; the start-up resistor alone."""
    left, right = [], []
    for index, line in enumerate(lines(circuit)):
        (left if index % 2 == 0 else right).append(line)
    ptat = [p for p, _ in reversed(left)] + ["XMpa", "XMpb"] + [p for p, _ in right]
    ctat = [c for _, c in reversed(left)] + ["XMpc"] + [c for _, c in right]
    pmos = ([c for _, c in reversed(left)] + [p for p, _ in reversed(left)] + ["XMpa", "XMpc", "XMpb"]
            + [p for p, _ in right] + [c for _, c in right])
    return Plan("swing_ref", (
        ("XRr1", "XQq2a", "XQq1", "XQq2b", "XRr2"),
        ("XMst", "XMca", "XMcc", "XMcb", "XMkill"),
        tuple(pmos),
        ("XRst",),
    ), (
        Matched(("XQq2a", "XQq1", "XQq2b"), ("XQq1",)),
        Matched(("XMca", "XMcc", "XMcb"), ("XMcc",)),
        Matched(tuple(ptat), ("XMpa", "XMpb")),
        Matched(tuple(ctat), ("XMpc",)),
    ))


def cml_buf(circuit: Subcircuit) -> Plan:
    """The reference diode between the tail halves with the follower sources outside, their emitter
    resistors below them in the same order, and the pair between its loads and followers above."""
    mirror = ("XQsp", "XQt0", "XQr", "XQt1", "XQsn")
    resistors = ("XRsp", "XRt0", "XRr", "XRt1", "XRsn")
    pair = ("XQfp", "XRlp", "XQp", "XQn", "XRln", "XQfn")
    return Plan(circuit.name, (resistors, mirror, pair), (
        Matched(mirror, ("XQr",)),
        Matched(resistors, ("XRr",)),
        Matched(pair),
    ))


PLANS = {"swing_ref": swing_ref, "cml_buf": cml_buf}

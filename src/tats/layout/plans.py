"""Placement plans of the small cells (rows of devices, bottom first, and their matched groups) and the
design currents that size their wires."""

from __future__ import annotations

from tats import kit
from tats.circuit import Subcircuit
from tats.sizing import cml, swing_ref as reference
from tats.sizing.output_stage import CURRENT_MARGIN

from .cell import Matched, Plan, PlanError

# the kit's corners of the passives and the npn13G2, at the ends of the temperature range and between
CORNERS = [(passive, hbt) for passive in ("typ", "wcs", "bcs") for hbt in ("typ", "wcs", "bcs")]
TEMPERATURES = (-40.0, 27.0, 125.0)


def copies(circuit: Subcircuit, gate: str, drain: str | None = None) -> list[str]:
    """The pmos on a mirror gate, by instance name, all of them or those with one drain."""
    return [d.instance for d in circuit.devices if d.model == kit.PMOS_HV and d.nets["g"] == gate
            and drain in (None, d.nets["d"])]


def one(circuit: Subcircuit, found: list[str], what: str) -> str:
    if len(found) != 1:
        raise PlanError(f"{circuit.name} has {len(found)} {what}, not one")
    return found[0]


def pairs(names: list[str]) -> list[tuple[str, str]]:
    return [(names[index], names[index + 1]) for index in range(0, len(names) - 1, 2)]


def swing_ref(circuit: Subcircuit) -> Plan:
    """The ΔVBE pair with Q1 between the halves of Q2; the nmos with the PTAT cascodes about c3 and the CTAT
    loop's cap at their end; the pmos with the loop's pair pa, pb in the middle and the other copies of each
    mirror gate in pairs about it.

    The pmos of PG (the loop's own, the CTAT loop's z, one copy a line) and those of PC (pc and one copy a
    line) must each come in pairs. With an even number of lines pc stands between pa and pb, and the start-up
    sense k makes the PG copies even; with an odd number pc pairs with a line and k stands at the end of
    the row, outside the groups. The pairs of PC and PG alternate outward from the middle.
    """
    lines = circuit.ports[2:]
    ptat_lines = [one(circuit, copies(circuit, "PG", line), f"PTAT copies on {line}") for line in lines]
    ctat_lines = [one(circuit, copies(circuit, "PC", line), f"CTAT copies on {line}") for line in lines]
    middle = ["XMpa", "XMpb"]
    ptat, ctat, tail = ["XMz", *ptat_lines], ["XMpc", *ctat_lines], []
    if len(lines) % 2 == 0:
        middle = ["XMpa", "XMpc", "XMpb"]
        ctat = ctat_lines
        ptat.append("XMk")
    else:
        tail = ["XMk"]
    expected = set(middle + ptat + ctat + tail)
    found = set(copies(circuit, "PG") + copies(circuit, "PC"))
    if found != expected:
        raise PlanError(f"the mirror pmos of {circuit.name} are {', '.join(sorted(found))}, where the plan expects "
                        f"{', '.join(sorted(expected))}")

    left, right = [], []
    outward = [pair for pairs_of_both in zip_longest(pairs(ctat), pairs(ptat)) for pair in pairs_of_both]
    for first, second in outward:
        left.insert(0, first)
        right.append(second)
    pmos = (*left, *middle, *right, *tail)
    return Plan(circuit.name, (
        ("XRr1", "XQq2a", "XQq1", "XQq2b", "XQq3", "XRr2"),
        ("XMcc", "XMca", "XMc3", "XMcb", "XMkill", "XMkd", "XMst", "XCz"),
        pmos,
        ("XMpu",),
    ), (
        Matched(("XQq2a", "XQq1", "XQq2b"), ("XQq1",)),
        Matched(("XMca", "XMc3", "XMcb"), ("XMc3",)),
        Matched(("XMpa", "XMpb", *ptat), ("XMpa", "XMpb")),
        Matched(tuple(ctat) + (("XMpc",) if "XMpc" in middle else ()), ("XMpc",) if "XMpc" in middle else ()),
    ))


def zip_longest(first: list, second: list) -> list[list]:
    """Items of both lists in turn, as long as either has any."""
    return [[*first[index:index + 1], *second[index:index + 1]] for index in range(max(len(first), len(second)))]


def cml_buf(circuit: Subcircuit) -> Plan:
    """The reference diode between the tail halves with the follower sources outside, their emitter
    resistors below them in the same order, and the pair between its loads and followers above."""
    tails = sorted(d.instance for d in circuit.devices if d.model == kit.NPN and d.nets["c"] == "TAIL"
                   and d.nets["b"] == "IREF")
    if len(tails) % 2:
        raise PlanError(f"{circuit.name} has {len(tails)} tail devices, which cannot stand in pairs about XQr")
    resistors = ["XR" + name[2:] for name in tails]
    half = len(tails) // 2
    mirror = ("XQsp", *tails[:half], "XQr", *tails[half:], "XQsn")
    below = ("XRsp", *resistors[:half], "XRr", *resistors[half:], "XRsn")
    pair = ("XQfp", "XRlp", "XQp", "XQn", "XRln", "XQfn")
    return Plan(circuit.name, (below, mirror, pair), (
        Matched(mirror, ("XQr",)),
        Matched(below, ("XRr",)),
        Matched(pair),
    ))


# bound of the start-up pull-up's current, a long hv PMOS with its gate on GND, which drew at most 4.2 uA in
# the chains' operating points at the four extremes
STARTUP_PULLUP = 20e-6


def swing_ref_currents(ref: reference.SwingRef, circuit: Subcircuit) -> dict[str, float]:
    """Each net's design current. No branch of the cell carries more than a line (one PTAT and one CTAT copy),
    so every net but the supplies takes the largest line current over the corners, with the sizing's margin;
    VCC and GND take every pmos copy and the start-up pull-up."""
    ptat, ctat = (max(reference.reference_current(ref, passive, hbt, temp)[part] for passive, hbt in CORNERS
                      for temp in TEMPERATURES) for part in (0, 1))
    line = (ptat + ctat) * CURRENT_MARGIN
    startup = STARTUP_PULLUP
    supply = (len(copies(circuit, "PG")) * ptat + len(copies(circuit, "PC")) * ctat) * CURRENT_MARGIN + startup
    return {net: line for net in circuit.nets()} | {"VCC": supply, "GND": supply}


def cml_buf_currents(family: cml.CmlFamily, circuit: Subcircuit) -> dict[str, float]:
    """Each net's design current: the buffer's mirrors at their highest over the corners, with the sizing's
    margin. The whole tail may flow in one load, and each follower carries its source's current."""
    b = family.buffer

    line = max(cml.line_current(family, passive, hbt, temp) for passive, hbt in CORNERS
               for temp in TEMPERATURES) * CURRENT_MARGIN
    tail = max(cml.highest_current(family, b.mirror), b.tail) * CURRENT_MARGIN
    follower = max(cml.highest_current(family, b.source), b.follower) * CURRENT_MARGIN
    beta = min(min(table.values()) for table in kit.BETA_TABLE.values())
    currents = {"IREF": line + (tail + 2 * follower) / beta, "RE": line, "TAIL": tail, "QP": tail, "QN": tail,
                "INP": tail / beta, "INN": tail / beta, "OUTP": follower, "OUTN": follower, "SEP": follower,
                "SEN": follower, "VCC": tail + 2 * follower, "GND": tail + 2 * follower + line}
    for index in range(b.mirror.devices):
        currents[f"TE{index}"] = tail / b.mirror.devices
    return currents


PLANS = {"swing_ref": swing_ref, "cml_buf": cml_buf}

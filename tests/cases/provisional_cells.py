"""Stand-ins for swing_ref and cml_buf from the device lists of the layout task, until their sizing exists."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from tats import kit  # noqa: E402
from tats.circuit import Subcircuit  # noqa: E402

LINES = ("ISEL", "IPRE")
LINE_CURRENT = 100e-6
TAIL_CURRENT = 1e-3
FOLLOWER_CURRENT = 0.5e-3


def swing_ref(lines=LINES) -> Subcircuit:
    cell = Subcircuit("swing_ref", ["VCC", "GND", *lines])

    def npn(name, c, b, e, nx):
        cell.add(name, kit.NPN, {"c": c, "b": b, "e": e, "bn": "GND"}, "ptat", Nx=nx)

    def rppd(name, a, b, ohms, width):
        cell.add(name, kit.RPPD, {"1": a, "2": b, "bn": "GND"}, "ptat", w=width, l=kit.rppd_length(ohms, width), b=0)

    def mos(name, model, d, g, s, b, width, length, fingers):
        cell.add(name, model, {"d": d, "g": g, "s": s, "b": b}, "ptat", w=width, l=length, ng=fingers)

    npn("q1", "VA", "VA", "GND", 1)
    npn("q2a", "VX", "VA", "VE", 4)
    npn("q2b", "VX", "VA", "VE", 4)
    rppd("r1", "VE", "GND", 1.8e3, 1e-6)
    mos("pa", kit.PMOS_HV, "NA", "PG", "VCC", "VCC", 20e-6, 2e-6, 2)
    mos("pb", kit.PMOS_HV, "PG", "PG", "VCC", "VCC", 20e-6, 2e-6, 2)
    mos("ca", kit.NMOS_HV, "NA", "NA", "VA", "GND", 20e-6, 2e-6, 2)
    mos("cb", kit.NMOS_HV, "PG", "NA", "VX", "GND", 20e-6, 2e-6, 2)
    mos("pc", kit.PMOS_HV, "PC", "PC", "VCC", "VCC", 40e-6, 2e-6, 4)
    mos("cc", kit.NMOS_HV, "PC", "NA", "VC", "GND", 40e-6, 2e-6, 4)
    rppd("r2", "VC", "GND", 10e3, 1e-6)
    rppd("st", "VCC", "ST", 200e3, 0.5e-6)
    mos("kill", kit.NMOS_HV, "ST", "NA", "GND", "GND", 1e-6, 1e-6, 1)
    mos("st", kit.NMOS_HV, "PG", "ST", "VA", "GND", 1e-6, 1e-6, 1)
    for line in lines:
        mos(f"{line.lower()}_p", kit.PMOS_HV, line, "PG", "VCC", "VCC", 20e-6, 2e-6, 2)
        mos(f"{line.lower()}_c", kit.PMOS_HV, line, "PC", "VCC", "VCC", 40e-6, 2e-6, 4)
    return cell


def swing_ref_currents(cell: Subcircuit) -> dict[str, float]:
    currents = {net: LINE_CURRENT for net in cell.nets()}
    supply = LINE_CURRENT * sum(1 for device in cell.devices if device.model == kit.PMOS_HV)
    return currents | {"VCC": supply, "GND": supply}


def cml_buf() -> Subcircuit:
    cell = Subcircuit("cml_buf", ["VCC", "GND", "IREF", "INP", "INN", "QP", "QN", "OUTP", "OUTN"])

    def npn(name, c, b, e, nx):
        cell.add(name, kit.NPN, {"c": c, "b": b, "e": e, "bn": "GND"}, "buffer", Nx=nx)

    def rppd(name, a, b, ohms, width):
        cell.add(name, kit.RPPD, {"1": a, "2": b, "bn": "GND"}, "buffer", w=width, l=kit.rppd_length(ohms, width), b=0)

    npn("r", "IREF", "IREF", "RE", 1)
    rppd("r", "RE", "GND", 14e3, 1e-6)
    npn("t0", "TAIL", "IREF", "TE0", 5)
    npn("t1", "TAIL", "IREF", "TE1", 5)
    rppd("t0", "TE0", "GND", 2.8e3, 1e-6)
    rppd("t1", "TE1", "GND", 2.8e3, 1e-6)
    npn("p", "QN", "INP", "TAIL", 1)
    npn("n", "QP", "INN", "TAIL", 1)
    rppd("lp", "VCC", "QP", 300.0, 1.2e-6)
    rppd("ln", "VCC", "QN", 300.0, 1.2e-6)
    npn("fp", "VCC", "QP", "OUTP", 1)
    npn("fn", "VCC", "QN", "OUTN", 1)
    npn("sp", "OUTP", "IREF", "SEP", 5)
    rppd("sp", "SEP", "GND", 2.8e3, 1e-6)
    npn("sn", "OUTN", "IREF", "SEN", 5)
    rppd("sn", "SEN", "GND", 2.8e3, 1e-6)
    return cell


def cml_buf_currents(cell: Subcircuit) -> dict[str, float]:
    tail, follower = TAIL_CURRENT, FOLLOWER_CURRENT
    return {"IREF": LINE_CURRENT, "RE": LINE_CURRENT, "TAIL": tail, "TE0": tail / 2, "TE1": tail / 2,
            "QP": tail, "QN": tail, "INP": 20e-6, "INN": 20e-6, "OUTP": follower, "OUTN": follower,
            "SEP": follower, "SEN": follower, "VCC": tail + 2 * follower, "GND": tail + 2 * follower + LINE_CURRENT}

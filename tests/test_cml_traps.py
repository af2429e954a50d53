"""The static check on the CML chains as sized, and on chains that fall into the known traps."""

import dataclasses

import pytest

from tats.bound import static
from tats.circuit import Subcircuit
from tats.sizing import cml, swing_ref
from tats.sizing.output_stage import Resistor
from tats.spec import DriverSpec


@pytest.fixture(scope="module")
def family():
    return cml.size(DriverSpec())


def check(chain: cml.Chain, family: cml.CmlFamily, tmp_path) -> static.Report:
    fixture = static.cml_chain(chain, family.spec, family.choices.swing)
    points = static.simulate(chain.cell, fixture, family.spec, tmp_path)
    return static.judge(chain.cell, fixture, points, family.spec.breakdown)


def violated(report: static.Report, quantity: str) -> set[str]:
    return {figure.device for figure in report.violations if figure.quantity.name == quantity}


def test_chains_as_sized_pass(family, tmp_path):
    for chain in cml.chains(family):
        report = check(chain, family, tmp_path / chain.name)
        assert report.passed, report.text()


def test_tail_without_its_degeneration_breaks_bvceo(family, tmp_path):
    # 0.1 V across Rr and Re in place of 1.43 V: the tail's collector stays one VBE below VCC, so at
    # 3.465 V and 125 C its VCE comes to about 3.465 - 0.75 - 0.1 = 2.6 V
    mirror = family.buffer.mirror
    shallow = dataclasses.replace(mirror, rr=Resistor.of(0.1 / mirror.line, 1e-6),
                                  re=Resistor.of(0.1 * mirror.devices / family.buffer.tail, 1e-6))
    shallow_family = dataclasses.replace(family, buffer=dataclasses.replace(family.buffer, mirror=shallow))
    gate_gate = cml.chains(shallow_family)[0]
    report = check(gate_gate, shallow_family, tmp_path)
    assert {"XQa_t0", "XQa_t1", "XQb_t0", "XQb_t1"} <= violated(report, "VCE")


def test_pair_driven_from_followers_with_its_loads_on_vcc_breaks_bvceo(family, tmp_path):
    # B's inputs one VBE down put its emitters two VBE below VCC, and its off transistor's collector at VCC
    reference = swing_ref.circuit(family.reference)
    buffer = cml.buffer_circuit(family)
    cell = Subcircuit("chain_follower_pair", ["VCC", "GND", "INP", "INN"])
    power = {"VCC": "VCC", "GND": "GND"}
    cml._place(cell, reference, "ref", {**power, **{line.port: line.port for line in family.reference.lines}})
    for name, line, inputs in (("a", "IPRE", ("INP", "INN")), ("b", "ISB", ("A_OUTP", "A_OUTN")),
                               ("c", "ISEL", ("B_QP", "B_QN"))):
        cml._place(cell, buffer, name, {**power, "IREF": line, "INP": inputs[0], "INN": inputs[1]})
    chain = cml.Chain("follower_pair", cell, (("INP", "INN"),), {"B tail": "B_TAIL"})
    report = check(chain, family, tmp_path)
    assert {"XQb_p", "XQb_n"} <= violated(report, "VCE")

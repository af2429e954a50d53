import csv
import math
from pathlib import Path

import pytest

from tats import kit
from tats.sizing import cml, swing_ref
from tats.sizing.cml import Choices
from tats.sizing.output_stage import SizingError
from tats.spec import DriverSpec, Supply


@pytest.fixture(scope="module")
def family():
    return cml.size(DriverSpec())


def vbe_by_hand(low: float, high: float, current: float) -> float:
    # the kit's VBE at 75 uA and 1 mA per emitter, joined by the diode law
    return low + (high - low) / math.log(1e-3 / 75e-6) * math.log(current / 75e-6)


# tail current

def test_buffer_load_and_tail_by_hand(family):
    # one emitter: its collector and the follower's (2 x 2.9 fF), two gates' inputs (2 x 8 fF) and 10 fF of wire
    load = 2 * 2.9e-15 + 2 * 8.0e-15 + 10e-15
    assert family.buffer.load_capacitance == pytest.approx(load)
    # ln(4) · 0.3 V · 31.8 fF / 40 ps = 330.7 uA, up to 350 uA on the 50 uA step
    assert math.log(4) * 0.3 * load / 40e-12 == pytest.approx(330.7e-6, rel=1e-3)
    assert cml._tail_current(load, 0.3, 40e-12, 50e-6) == pytest.approx(350e-6)
    assert family.buffer.tail == pytest.approx(350e-6)
    assert family.buffer.pair_nx == 1


def test_tail_current_on_a_step_stays_and_just_past_rises():
    # a load that needs exactly 300 uA
    load = 300e-6 * 40e-12 / (math.log(4) * 0.3)
    assert cml._tail_current(load, 0.3, 40e-12, 50e-6) == pytest.approx(300e-6)
    assert cml._tail_current(load * 1.0001, 0.3, 40e-12, 50e-6) == pytest.approx(350e-6)
    assert cml._tail_current(load * 0.9999, 0.3, 40e-12, 50e-6) == pytest.approx(300e-6)


# degeneration

def test_degeneration_by_hand(family):
    # BVCEO less the margin, 1.3 V, at 3.465 V and 125 C, where bcs has the least VBE at 350 uA
    hot = vbe_by_hand(0.6692, 0.7789, 350e-6)
    assert family.buffer.degeneration == pytest.approx(3.465 - hot - 1.3, abs=1e-4)
    assert family.selector.degeneration == pytest.approx(3.465 - 2 * hot - 1.3, abs=1e-4)


def floor_by_hand(stacked: int, below: float) -> float:
    """Least vcc_min of a tail at 350 uA: wcs has the greatest VBE at -40 C, bcs the least at 125 C."""
    cold = vbe_by_hand(0.8532, 0.9394, 350e-6)
    hot = vbe_by_hand(0.6692, 0.7789, 350e-6)
    drop = 3.465 - stacked * hot - 1.3
    # headroom_min and the VCE margin over it
    return 0.3 + 0.1 + below + stacked * cold + drop


@pytest.mark.parametrize("stacked, below", [(1, 0.3), (2, 0.0)])
@pytest.mark.parametrize("offset, passes", [(1e-3, True), (-1e-3, False)])
def test_degeneration_at_its_headroom_floor(stacked, below, offset, passes):
    floor = floor_by_hand(stacked, below)
    assert 2.9 < floor < 3.135
    spec = DriverSpec(supply=Supply(vcc_min=floor + offset))
    if passes:
        drop = cml._degeneration(spec, Choices(), stacked, 350e-6, below)
        assert drop == pytest.approx(floor - 0.4 - below - stacked * vbe_by_hand(0.8532, 0.9394, 350e-6), abs=1e-9)
    else:
        with pytest.raises(SizingError, match=f"{stacked} VBE below VCC"):
            cml._degeneration(spec, Choices(), stacked, 350e-6, below)


def test_degeneration_refusal_names_the_supply_it_used():
    spec = DriverSpec(supply=Supply(vcc_min=3.0))
    with pytest.raises(SizingError, match=r"at 3(\.0*)? V and -40 C"):
        cml._degeneration(spec, Choices(), 1, 350e-6, 0.3)


def test_sizing_refuses_a_supply_under_the_buffer_floor():
    with pytest.raises(SizingError, match="1 VBE below VCC"):
        cml.size(DriverSpec(supply=Supply(vcc_min=floor_by_hand(1, 0.3) - 1e-3)))


@pytest.mark.parametrize("extreme", ["typ", "bcs"])
def test_degeneration_takes_the_least_hot_and_greatest_cold_vbe_in_both_orders(monkeypatch, extreme):
    other = "bcs" if extreme == "typ" else "typ"
    table = {(extreme, 125.0): 0.70, ("wcs", 125.0): 0.75, (other, 125.0): 0.72,
             (extreme, -40.0): 0.95, ("wcs", -40.0): 0.85, (other, -40.0): 0.90}
    monkeypatch.setattr(kit, "vbe", lambda current, hbt, temp: table[(hbt, temp)])
    # drop 3.465 - 0.70 - 1.3 = 1.465 V, floor 0.4 + 0.3 + 0.95 + 1.465 = 3.115 V
    assert cml._degeneration(DriverSpec(supply=Supply(vcc_min=3.116)), Choices(), 1, 1e-3, 0.3) == pytest.approx(1.465)
    with pytest.raises(SizingError):
        cml._degeneration(DriverSpec(supply=Supply(vcc_min=3.114)), Choices(), 1, 1e-3, 0.3)


# swing equation

def test_nominal_swing(family):
    assert cml.swing(family) == pytest.approx(0.300, rel=0.005)


@pytest.mark.parametrize("passive, hbt, temp", [("typ", "typ", 80.0), ("wcs", "typ", 27.0), ("bcs", "typ", 27.0)])
def test_swing_moves_little_with_temperature_and_resistor_corner(family, passive, hbt, temp):
    assert cml.swing(family, passive, hbt, temp) == pytest.approx(cml.swing(family), rel=0.02)


def test_swing_is_the_tail_through_the_load(family):
    # the ratio equation is Itail · RL with Itail = k · Iref
    iref = family.reference.current
    tail = cml.mirror_current(family.buffer.mirror, "typ", "typ", 27.0, iref)
    assert cml.swing(family) == pytest.approx(tail * family.buffer.rl.value, rel=1e-3)


# circuits

def test_buffer_ports_and_sense(family):
    cell = cml.buffer_circuit(family)
    assert cell.ports == ["VCC", "GND", "IREF", "INP", "INN", "QP", "QN", "OUTP", "OUTN"]
    cell.check()
    # INP high steers the tail from QN, so QP and OUTP go high
    by_name = {d.name: d for d in cell.devices}
    assert (by_name["p"].nets["b"], by_name["p"].nets["c"]) == ("INP", "QN")
    assert (by_name["fp"].nets["b"], by_name["fp"].nets["e"]) == ("QP", "OUTP")
    tails = [d for d in cell.group("tail") if d.model == kit.NPN]
    assert [d.nets["c"] for d in tails] == ["TAIL"] * family.buffer.mirror.devices


def test_selector_ports_and_sense(family):
    cell = cml.selector_circuit(family)
    assert cell.ports == ["VCC", "GND", "IREF", "D1P", "D1N", "D2P", "D2N", "SP", "SN", "QP", "QN"]
    cell.check()
    by_name = {d.name: d for d in cell.devices if d.model == kit.NPN}
    # SP high passes D1
    assert (by_name["s1"].nets["b"], by_name["s1"].nets["c"]) == ("SP", "E1")
    assert {by_name[n].nets["e"] for n in ("d1p", "d1n")} == {"E1"}
    assert {by_name[n].nets["e"] for n in ("d2p", "d2n")} == {"E2"}


def test_control_has_no_tail_device(family):
    cell = cml.control_circuit(family)
    assert cell.ports == ["VCC", "GND", "TAIL", "INP", "INN", "QP", "QN", "OUTP", "OUTN"]
    cell.check()
    assert {d.group for d in cell.devices} == {"pair", "load", "follower"}
    assert [d.name for d in cell.devices if "TAIL" in d.nets.values()] == ["p", "n"]
    assert all(d.nets["e"] == "TAIL" for d in cell.devices if d.name in ("p", "n"))


# chains

@pytest.fixture(scope="module")
def chains(family):
    return {chain.name: chain for chain in cml.chains(family)}


def test_chain_cells_pass_their_own_check(chains):
    assert set(chains) == {"gate_gate", "gate_follower_gate"}
    for chain in chains.values():
        chain.cell.check()
        for net in chain.nodes.values():
            assert net in chain.cell.nets()
        for pair in chain.data:
            assert set(pair) <= set(chain.cell.ports)


@pytest.mark.parametrize("name, parts", [
    ("gate_gate", {"ref": "reference", "a": "buffer", "b": "buffer", "c": "buffer"}),
    ("gate_follower_gate", {"ref": "reference", "a": "buffer", "s": "buffer", "sel": "selector"}),
])
def test_every_device_of_each_part_under_its_prefix(family, chains, name, parts):
    cells = {"reference": swing_ref.circuit(family.reference), "buffer": cml.buffer_circuit(family),
             "selector": cml.selector_circuit(family)}
    placed = {(d.name, d.model): d for d in chains[name].cell.devices}
    expected = 0
    for prefix, part in parts.items():
        for device in cells[part].devices:
            copy = placed[(f"{prefix}_{device.name}", device.model)]
            assert copy.params == device.params
            assert copy.group == f"{prefix}_{device.group}"
            expected += 1
    assert len(chains[name].cell.devices) == expected


def test_follower_chain_drives_the_lower_pair_from_the_followers(chains):
    cell = chains["gate_follower_gate"].cell
    npn = {d.name: d for d in cell.devices if d.model == kit.NPN}
    assert npn["sel_s1"].nets["b"] == "S_OUTP" and npn["sel_s2"].nets["b"] == "S_OUTN"
    assert npn["sel_d1p"].nets["b"] == "A_QP" and npn["sel_d2p"].nets["b"] == "D2P"
    assert npn["sel_r"].nets["c"] == "ISEL" and npn["a_r"].nets["c"] == "IPRE" and npn["s_r"].nets["c"] == "ISB"


# level table against the equations, a second calculation of the static check's levels

LEVELS = Path(__file__).resolve().parents[1] / "netlists" / "cml_levels.csv"


def level_rows(chain: str) -> list[dict[str, str]]:
    lines = [line for line in LEVELS.read_text().splitlines() if not line.startswith("#")]
    header = next(csv.reader([lines[0]]))
    return [dict(zip(header, row)) for row in csv.reader(lines[1:]) if row[0] == chain]


def test_level_table_tail_and_swing_by_the_equations(family):
    rows = level_rows("gate_gate")
    assert len(rows) == 24
    for row in rows:
        corner = kit.CORNERS[row["corner"]]
        vcc, temp = float(row["vcc"]), float(row["temp"])
        # the tail node sits one VBE of the pair (Itail over its emitters) below the high input at VCC
        tail = vcc - kit.vbe(family.buffer.tail / family.buffer.pair_nx, corner.hbt, temp)
        assert float(row["A tail"]) == pytest.approx(tail, abs=15e-3), row
        swing = abs(float(row["A QP"]) - float(row["A QN"]))
        assert swing == pytest.approx(cml.swing(family, corner.passive, corner.hbt, temp), rel=0.03), row

from dataclasses import replace
from pathlib import Path

import pytest

from tats import kit, spec
from tats.sizing import cml, driver, predriver, selector
from tats.sizing.output_stage import SizingError

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ldd.limits.toml"


@pytest.fixture(scope="module")
def sized():
    return driver.size(spec.from_limits(LIMITS))


def test_shift_by_hand(sized):
    pre = sized.predriver
    # Rs + RL carries VCC - VREP - VBE at Is, and so does R + Re
    total = pre.shift_voltage / pre.sink_current
    assert pre.shift.value + pre.rl.value == pytest.approx(total, rel=0.01)
    assert pre.subtractor.value + pre.sink.value == pytest.approx(total, rel=0.01)
    assert pre.shift_voltage == pytest.approx(3.3 - pre.vrep - kit.vbe(1e-3), abs=1e-3)


def test_subtractor_current_by_hand(sized):
    pre = sized.predriver
    copy = (pre.vrep - kit.vbe(pre.subtractor_current - pre.sink_current)) / pre.subtractor.value
    assert pre.subtractor_current == pytest.approx(pre.sink_current + copy, rel=0.01)


def test_swings_are_ratio_set(sized):
    assert sized.predriver.swing == pytest.approx(0.30, rel=0.01)
    assert sized.selector.swing == pytest.approx(0.30, rel=0.01)


def test_pair_headroom_refused_just_past_its_margin(sized):
    family, stage = sized.family, sized.stage
    base = predriver.Choices()
    hot = min(kit.vbe(base.tail / 2, hbt, 125.0) for hbt in ("typ", "wcs", "bcs"))
    rl = sized.predriver.rl.value
    # the shift current at which the pair keeps exactly its margin over the headroom floor
    limit = (hot - 0.30 - family.spec.headroom_min - base.pair_margin) / rl
    predriver.size(family, stage, replace(base, shift_current=0.99 * limit))
    with pytest.raises(SizingError, match="headroom floor"):
        predriver.size(family, stage, replace(base, shift_current=1.01 * limit))


def test_selector_tail_follows_its_load(sized):
    light = selector.size(sized.family, 1, selector.Choices(wire_capacitance=10e-15))
    heavy = selector.size(sized.family, 4, selector.Choices(wire_capacitance=100e-15))
    assert heavy.tail > light.tail
    # An RC load moves 20 to 80 % in ln(4)·RL·C. The tail is sized at its nominal value and RL from the mirror's
    # own ratio, which gives up to 1 % less tail, so the edge may be 1 % slower.
    for gate in (light, heavy):
        edge = 1.386 * gate.rl.value * gate.load_capacitance
        assert edge <= sized.family.edge * 1.01


def test_flat_cell_holds_every_block_device_once(sized):
    cell = driver.circuit(sized)
    assert cell.ports == driver.PORTS
    count = sum(len(block.cell.devices) for block in driver.blocks(sized))
    assert len(cell.devices) == count
    assert len({device.instance for device in cell.devices}) == count
    cell.check()


def test_switch_bases_come_from_the_predriver(sized):
    cell = driver.circuit(sized)
    followers = {device.name: device.nets for device in cell.devices if device.name in ("pre_fp", "pre_fn") and device.model == kit.NPN}
    assert followers["pre_fp"]["e"] == "INP" and followers["pre_fn"]["e"] == "INN"
    assert followers["pre_fp"]["c"] == followers["pre_fn"]["c"] == "PRE_VRAIL"
    switches = [device for device in cell.devices if device.group in ("switch_p", "switch_n")]
    assert {device.nets["b"] for device in switches} == {"INP", "INN"}


def test_wrong_kit_refused(sized):
    with pytest.raises(ValueError):
        cml.size(replace(sized.spec, kit="nokit"))

import dataclasses
import math

import pytest

from tats import kit
from tats.sizing import output_stage as stage_module
from tats.sizing.output_stage import Choices, Condition, SizingError, levels, size
from tats.spec import DriverSpec


@pytest.fixture(scope="module")
def stage():
    return size(DriverSpec())


def test_groups_by_hand(stage):
    # 30 mA at 1 mA per emitter in Nx = 10 devices
    assert stage.group_devices == 3


def test_tail_density_matches_the_reference(stage):
    # gain 100 with four Nx = 1 references: 400 emitters, forty Nx = 10 devices
    assert stage.tail_devices == 40
    assert stage.choices.reference_devices >= 4


def test_reference_resistor_by_hand(stage):
    # 0.12 V across each reference resistor at 300 uA / 4 = 75 uA
    assert stage.reference_resistor.value == pytest.approx(0.12 / 75e-6, rel=0.01)
    assert stage.reference_resistor.length == stage.tail_resistor.length


def test_mismatch_sigma_by_hand(stage):
    vt = 8.617333e-5 * 300.15
    spread = math.sqrt(1 / 4 + 1 / 40)
    by_is = 0.10 * vt / (0.12 + vt) * spread
    by_resistor = 0.015 * 0.12 / (0.12 + vt) * spread
    assert stage.mismatch_sigma == pytest.approx(math.hypot(by_is, by_resistor), rel=1e-3)
    assert stage.mismatch_sigma == pytest.approx(0.01133, rel=0.01)


def test_tail_resistor_by_hand(stage):
    # typical needs 30 mA (1 + 3 sigma)(1 + 1 % model margin) = 31.33 mA, alpha^2 = 0.9967, and each emitter
    # resistance is the rppd with its own connection
    reference, tail = stage.connections
    device_current = 30e-3 * (1 + 3 * 0.01133) * 1.01 / 0.9967 / 40
    base_line = 0.7813 + 75e-6 * (stage.reference_resistor.value + reference)
    vbe = 0.7813 + (0.8742 - 0.7813) / math.log(1e-3 / 75e-6) * math.log(device_current / 10 / 75e-6)
    assert stage.tail_resistor.value + tail == pytest.approx((base_line - vbe) / device_current, rel=0.01)


def test_amplitude_meets_both_needs(stage):
    for amplitude in (stage.amplitude, stage.connected_amplitude):
        assert amplitude["slow_hot"] >= 30e-3 * 1.01
        assert amplitude["tt"] >= 30e-3 * (1 + 3 * stage.mismatch_sigma) * 1.01


def test_netlist_without_connections_carries_more(stage):
    # the connections add more to the tail's 149 ohm than to the reference's 1592 ohm
    for corner, amplitude in stage.amplitude.items():
        assert amplitude > stage.connected_amplitude[corner]
    assert stage.connected_amplitude["tt"] == pytest.approx(30e-3 * (1 + 3 * stage.mismatch_sigma) * 1.01, rel=1e-3)


def test_connection_cuts_from_the_resistance_target(stage):
    # 0.6 % of each rppd shared evenly over its levels: the tail's 149.06 ohm over six levels gives 0.149 ohm a
    # level, so ceil(9 / 0.149) = 61 cuts of Via1 to Via4 and ceil(2.2 / 0.149) = 15 of TopVia1; the
    # reference's 1591.7 ohm over four levels gives 2.39 ohm a level, so ceil(9 / 2.39) = 4 cuts
    tail, reference = stage.tail_connection, stage.reference_connection
    assert stage.tail_resistor.value == pytest.approx(149.06, abs=0.01)
    assert tail.emitter == {"Via1": 61}
    assert tail.ground == {"Via1": 61, "Via2": 61, "Via3": 61, "Via4": 61, "TopVia1": 15}
    assert reference.emitter == {"Via1": 4}
    assert reference.ground == {"Via1": 4, "Via2": 4, "Via3": 4}
    # the cuts come to the same fraction of each rppd within a tenth
    fractions = [connection.cut_resistance() / resistor.value for connection, resistor in
                 ((tail, stage.tail_resistor), (reference, stage.reference_resistor))]
    assert fractions[0] == pytest.approx(fractions[1], rel=0.1)


def test_connection_resistance_by_hand(stage):
    # tail: five levels of 61 cuts at 9 ohm, 15 TopVia1 at 2.2 ohm, and the Nx = 10 plate (18.5 / 3 / 1.555
    # squares) with the 4 squares of link and pad on Metal2 and Metal3 at 0.088 ohm each
    tail = 5 * 9 / 61 + 2.2 / 15 + (18.5 / 3 / 1.555 + 4.0) * 0.088 / 2
    # reference: four levels of 4 cuts, and the Nx = 1 plate with its 11 squares of link on Metal2
    reference = 4 * 9 / 4 + (1.85 / 3 / 1.555 + 11.0) * 0.088
    assert stage.connections == pytest.approx((reference, tail), rel=1e-3)
    assert stage.gain == pytest.approx(40 * (stage.reference_resistor.value + reference)
                                       / (4 * (stage.tail_resistor.value + tail)), rel=1e-9)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
@pytest.mark.parametrize("cut_tc", [0.0, 3500e-6])
def test_connection_drift_over_temperature_within_budget(stage, temp, cut_tc):
    # The kit gives no temperature coefficient for cuts; taken from none to the metals' own, the connections
    # move the gain by less than a third of the model margin.
    drift = stage_module.connection_drift(stage, temp, cut_tc)
    assert abs(drift) < stage.choices.model_margin / 3
    assert drift != 0.0


@pytest.mark.parametrize("interconnect", ["high", "low"])
def test_connection_drift_over_the_interconnect_spread_within_budget(stage, interconnect):
    assert abs(stage_module.connection_drift(stage, interconnect=interconnect)) < stage.choices.model_margin / 3



def test_base_line_decoupling_and_driver(stage):
    assert stage.base_line_cap.value == pytest.approx(5e-12, rel=0.01)
    assert stage.driver_pulldown.value == pytest.approx((0.7813 + 0.12) / 1.8e-3, rel=0.02)


def test_three_references_fail():
    with pytest.raises(SizingError, match="four"):
        size(DriverSpec(), Choices(reference_devices=3))


def test_current_density_just_past_icmax_fails():
    with pytest.raises(SizingError, match="ICMAX"):
        size(DriverSpec(), Choices(switch_current_per_emitter=3.51e-3))
    # At ICMAX one Nx = 10 group has a Vsat of about 0.49 V at slow_hot, and the bound of 33.2 mA that the
    # constant-resistance snubber gives there is not 5 % above the 32.3 mA that the stage carries.
    with pytest.raises(SizingError, match="cascode bound at slow_hot"):
        size(DriverSpec(), Choices(switch_current_per_emitter=3.5e-3))


def test_levels_keep_headroom_at_the_extremes(stage):
    for corner in ("tt", "slow_hot", "fast_cold"):
        for temp in (-40.0, 125.0):
            found = levels(stage, Condition.at_corner(corner, 300e-6, temp=temp))
            assert 0.3 < found["vce_switch"] < 1.4
            assert 0.3 < found["vce_tail"] < 1.4
            assert 0.3 < found["vce_cascode_on"] < found["vce_cascode_off"] < 1.4


def test_netlist_has_no_stacked_beta_helper(stage):
    cell = stage_module.circuit(stage)
    references = [d for d in cell.group("reference") if d.model == kit.NPN]
    reference_collectors = {d.nets["c"] for d in references}
    base_line = {d.nets["b"] for d in references}
    assert reference_collectors == {"RC"} and base_line == {"BL"}
    # no npn has its base on the reference collector and its emitter on the base line
    for device in cell.devices:
        if device.model == kit.NPN:
            assert not (device.nets["b"] in reference_collectors and device.nets["e"] in base_line)


def test_laser_output_switch_is_driven_by_inn(stage):
    cell = stage_module.circuit(stage)
    assert {d.nets["b"] for d in cell.group("switch_p") if d.model == kit.NPN} == {"INN"}
    assert {d.nets["c"] for d in cell.group("cascode_p")} == {"OUTP"}


def vbe_typical(current_per_emitter):
    # the kit's VBE at 75 uA and 1 mA per emitter, typical at 27 C, joined by the diode law
    return 0.7813 + (0.8742 - 0.7813) / math.log(1e-3 / 75e-6) * math.log(current_per_emitter / 75e-6)


def test_replica_by_hand(stage):
    # switch emitter 0.92 - 0.38 V; the replica diode runs at 0.5 mA in one emitter, the switches at 1 mA
    node = 0.92 - 0.38 + 0.8742 - vbe_typical(0.5e-3)
    assert stage.replica_lower.value == pytest.approx(node / 0.5e-3, rel=0.01)
    assert stage.replica_upper.value == pytest.approx((3.3 - node - vbe_typical(0.5e-3)) / 0.5e-3, rel=0.01)


def test_vccl_by_hand(stage):
    # 1.0 V below VCC: the follower's VBE at 0.3 mA plus the drop of its 0.2 mA reference
    drop = 1.0 - vbe_typical(0.3e-3)
    assert stage.vccl_upper.value == pytest.approx(drop / 0.2e-3, rel=0.01)
    assert stage.vccl_lower.value == pytest.approx((3.3 - drop - vbe_typical(0.2e-3)) / 0.2e-3, rel=0.01)
    assert stage.vccl_load.value == pytest.approx(2.3 / 0.3e-3, rel=0.01)


def test_common_base_bias_by_hand(stage):
    # base one VBE at 0.15 mA plus 0.25 V above the base line, which sits at VBE(75 uA) + 0.12 V
    base_line = vbe_typical(75e-6) + 75e-6 * stage.reference_resistor.value
    assert stage.common_base_offset.value == pytest.approx(0.25 / 0.15e-3, rel=0.01)
    top = base_line + vbe_typical(0.15e-3) + 0.25
    assert stage.common_base_feed.value == pytest.approx((3.3 - top) / 0.15e-3, rel=0.01)


def test_capacitors_by_hand(stage):
    # cap_cmim at 1.5 fF/um2 plus 0.04 fF/um of edge
    side = stage.iset_cap.width * 1e6
    assert stage.iset_cap.value == pytest.approx((1.5 * side ** 2 + 0.04 * 4 * side) * 1e-15, rel=1e-3)
    assert stage.iset_cap.value == pytest.approx(2e-12, rel=0.01)
    assert stage.cascode_cap.value == pytest.approx(2e-12, rel=0.01)


# resistor widths and design currents

# values of the sizing at commit ce1edf6, where every bias resistor was 1 um wide
ONE_MICRON_VALUES = {
    "cascode_upper": 590.7753,
    "cascode_lower": 371.0934,
    "replica_upper": 3770.9940,
    "replica_lower": 1129.6421,
    "keep_alive_feed": 7563.7376,
    "keep_alive_diode_resistor": 667.0179,
    "keep_alive_sink_resistor": 333.6183,
    "vccl_upper": 845.3479,
    "vccl_lower": 11572.2863,
    "vccl_load": 7667.1173,
    "driver_pulldown": 500.3181,
    "common_base_feed": 8954.1948,
    "common_base_offset": 1667.2167,
}
DEVICES = {
    "cascode_upper": "vbtop", "cascode_lower": "vbbottom", "replica_upper": "reptop", "replica_lower": "repbottom",
    "keep_alive_feed": "kafeed", "keep_alive_diode_resistor": "kadiode", "keep_alive_sink_resistor": "ka_p",
    "vccl_upper": "vccltop", "vccl_lower": "vcclbottom", "vccl_load": "vcclload", "driver_pulldown": "drvload",
    "common_base_feed": "cbfeed", "common_base_offset": "cboffset",
}


def length_rounding(width: float) -> float:
    """Largest change of an rppd's value from rounding its body length to the 5 nm grid."""
    return kit.RPPD_SHEET["typ"] * 2.5e-9 / (width + kit.RPPD_WIDTH_BIAS)


@pytest.mark.parametrize("name", ONE_MICRON_VALUES)
def test_bias_resistor_values_unchanged_by_their_widths(stage, name):
    resistor = getattr(stage, name)
    tolerance = length_rounding(resistor.width) + length_rounding(1e-6)
    assert resistor.value == pytest.approx(ONE_MICRON_VALUES[name], abs=tolerance)


@pytest.mark.parametrize("name", ONE_MICRON_VALUES)
def test_bias_resistor_width_is_the_choice_or_what_its_heads_need(stage, name):
    current = stage_module.device_currents(stage)[DEVICES[name]]
    assert getattr(stage, name).width == pytest.approx(max(1e-6, kit.rppd_width_for(current)), abs=1e-12)


def test_widened_resistors_by_hand(stage):
    # 2.5 mA x 1.3 plus the tail's hundredth (the cascodes' base current at a gain of 100), 2.5 mA x 1.3 and
    # 1.8 mA x 1.3 on 1 mA/um, the heads 0.04 um narrower than the resistor, on a 10 nm step
    def width(current):
        return math.ceil(round((current / 1e-3 + 0.04) / 0.01, 6)) * 0.01e-6

    tail = max(stage.amplitude.values()) * 1.05
    assert 3.58e-3 < 2.5e-3 * 1.3 + tail / 100 < 3.59e-3
    assert stage.cascode_upper.width == pytest.approx(width(2.5e-3 * 1.3 + tail / 100), abs=1e-12)
    assert stage.cascode_lower.width == pytest.approx(3.29e-6, abs=1e-12)
    assert stage.driver_pulldown.width == pytest.approx(2.38e-6, abs=1e-12)
    widened = {"cascode_upper", "cascode_lower", "driver_pulldown"}
    assert all(getattr(stage, name).width == 1e-6 for name in ONE_MICRON_VALUES if name not in widened)


def test_every_rppd_head_carries_its_design_current(stage):
    currents = stage_module.device_currents(stage)
    resistors = [device for device in stage_module.circuit(stage).devices if device.model == kit.RPPD]
    assert len(resistors) == 60
    for device in resistors:
        head = (device.params["w"] - kit.RPPD_HEAD_METAL_INSET) * 1e6
        assert head * kit.METAL_CURRENT_PER_UM["Metal1"] >= currents[device.name] * (1 - 1e-9), device.name


def test_net_currents_by_hand(stage):
    nets = stage_module.net_currents(stage)
    assert nets["VD"] == pytest.approx(2.5e-3 * 1.3)
    assert nets["VRD"] == nets["VREP"] == pytest.approx(0.5e-3 * 1.3)
    assert nets["KB"] == nets["KE"] == pytest.approx(0.6e-3 / 2 * 1.3)
    assert nets["VX"] == nets["VXE"] == pytest.approx(0.2e-3 * 1.3)
    assert nets["CB"] == nets["CBD"] == pytest.approx(0.15e-3 * 1.3)
    assert nets["RC"] == nets["ISET"] == pytest.approx(300e-6 * 1.3)
    assert nets["INN"] == nets["INP"] == stage_module.SWITCH_BASE_CURRENT
    assert all(nets[f"RE{index}"] == stage_module.KELVIN_CURRENT for index in range(4))


def test_net_without_a_design_current_fails(stage, monkeypatch):
    plain = stage_module.circuit

    def with_a_new_net(sized, name="ldd_out"):
        cell = plain(sized, name)
        cell.add("extra", kit.RPPD, {"1": "VCC", "2": "NEW", "bn": "GND"}, "extra", w=1e-6, l=1e-6, b=0)
        return cell

    monkeypatch.setattr(stage_module, "circuit", with_a_new_net)
    with pytest.raises(SizingError, match="NEW"):
        stage_module.net_currents(stage)


def test_snubber_resistor_widened_to_what_its_heads_need(stage):
    # about 3.4 mA RMS x 1.3 on 1 mA/um of head, the head 0.04 um narrower than the resistor, on a 10 nm step; the
    # RMS current moves a little with the width, so the width is the least that covers its own current
    def head(sized):
        return math.ceil(round((sized.snubber_current * 1.3 / 1e-3 + 0.04) / 0.01, 6)) * 0.01e-6

    narrow = size(DriverSpec(), Choices(snubber_resistor_width=3e-6))
    least = narrow.snubber_resistor.width
    assert 4.3e-6 < least < 4.6e-6 and least >= head(narrow) - 1e-12
    assert head(narrow) > least - 0.02e-6
    at_least = size(DriverSpec(), Choices(snubber_resistor_width=least))
    assert at_least.snubber_resistor.width == pytest.approx(least, abs=1e-12)
    short = size(DriverSpec(), Choices(snubber_resistor_width=least - 0.01e-6))
    assert short.snubber_resistor.width > least - 0.01e-6 + 1e-12
    assert short.snubber_resistor.width >= head(short) - 1e-12
    wide = size(DriverSpec(), Choices(snubber_resistor_width=10e-6))
    assert wide.snubber_resistor.width == pytest.approx(10e-6, abs=1e-12)
    assert stage.snubber_resistor.value == pytest.approx(25.06, abs=0.2)

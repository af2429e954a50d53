import dataclasses
import importlib.util
import math
from pathlib import Path

import pytest

from tats import kit
from tats.sizing import swing_ref
from tats.sizing.output_stage import Resistor, SizingError
from tats.sizing.swing_ref import Choices
from tats.spec import DriverSpec

LINES = {"IPRE": ("buffer", 0.0), "ISB": ("buffer", 0.0), "ISEL": ("selector", 0.0)}


@pytest.fixture(scope="module")
def ref():
    return swing_ref.size(DriverSpec(), LINES)


@pytest.fixture(scope="module")
def cell(ref):
    return swing_ref.circuit(ref)


def test_r1_by_hand(ref):
    # ΔVBE = VT·ln(8) = 25.865 mV · 2.0794 = 53.79 mV across R1 at 25 uA: 2151.4 ohm
    vt = 8.617333e-5 * 300.15
    assert ref.r1.value == pytest.approx(vt * math.log(8) / 25e-6, rel=1e-3)
    assert ref.ptat_current == pytest.approx(25e-6, rel=1e-3)


def test_r2_over_r1_by_hand(ref):
    # VBE at 25 uA per emitter from the kit's table at 75 uA and 1 mA, by the diode law at each temperature:
    #   typ 27 C:  0.7813 and 0.8742 V, 35.865 mV per e-fold of current, 0.74190 V at 25 uA
    #   typ -40 C: 0.8465 and 0.9245 V, 30.112 mV per e-fold, 0.81342 V at 25 uA
    #   typ 125 C: 0.6780 and 0.7943 V, 44.898 mV per e-fold, 0.62867 V at 25 uA
    # The parabola through the three falls 1.1032 mV/K at 27 C. The PTAT current rises by 1/300.15 K,
    # which adds 35.865 mV / 300.15 K = 0.1195 mV/K, so dVBE/dT = -0.9837 mV/K and
    # R2/R1 = 0.9837 mV/K / (86.17 uV/K · ln(8)) = 5.490.
    def at_25ua(low: float, high: float) -> tuple[float, float]:
        per_e_fold = (high - low) / math.log(1e-3 / 75e-6)
        return low + per_e_fold * math.log(25e-6 / 75e-6), per_e_fold

    cold, _ = at_25ua(0.8465, 0.9245)
    room, room_per_e_fold = at_25ua(0.7813, 0.8742)
    hot, _ = at_25ua(0.6780, 0.7943)
    # derivative at 27 C of the parabola through -40, 27 and 125 C
    parabola = cold * (27 - 125) / ((-40 - 27) * (-40 - 125)) \
        + room * ((27 + 40) + (27 - 125)) / ((27 + 40) * (27 - 125)) \
        + hot * (27 + 40) / ((125 + 40) * (125 - 27))
    slope = parabola + room_per_e_fold / 300.15
    assert slope == pytest.approx(-0.9837e-3, rel=1e-3)
    assert ref.vbe_slope == pytest.approx(slope, rel=2e-3)

    ratio = -slope / (8.617333e-5 * math.log(8))
    assert ratio == pytest.approx(5.490, rel=1e-3)
    assert ref.r2.value / ref.r1.value == pytest.approx(ratio, rel=2e-3)


def test_swing_temperature_coefficient_near_zero_at_27_c(ref):
    assert abs(swing_ref.temperature_coefficient(ref)) < 100e-6


@pytest.mark.parametrize("factor, sign", [(0.5, -1), (2.0, 1)])
def test_wrong_r2_gives_a_large_temperature_coefficient(ref, factor, sign):
    # half of R2 gives about -570 ppm/K, twice R2 about +720 ppm/K
    wrong = dataclasses.replace(ref, r2=Resistor.of(ref.r2.value * factor, ref.r2.width))
    coefficient = swing_ref.temperature_coefficient(wrong)
    assert sign * coefficient > 500e-6


@pytest.mark.parametrize("ratio", [1, 0, -8])
def test_emitter_ratio_under_two_refused(ratio):
    with pytest.raises(SizingError, match="at least 2"):
        swing_ref.size(DriverSpec(), LINES, Choices(emitter_ratio=ratio))


@pytest.mark.parametrize("ratio", [3, 7, 22])
def test_odd_or_too_large_emitter_ratio_refused(ratio):
    ref = swing_ref.size(DriverSpec(), LINES, Choices(emitter_ratio=ratio))
    with pytest.raises(SizingError, match=f"n={ratio}"):
        swing_ref.circuit(ref)


@pytest.mark.parametrize("ratio", [2, 20])
def test_even_emitter_ratio_up_to_two_full_halves_drawn(ratio):
    cell = swing_ref.circuit(swing_ref.size(DriverSpec(), LINES, Choices(emitter_ratio=ratio)))
    halves = [d for d in cell.devices if d.name in ("q2a", "q2b")]
    assert [d.params["Nx"] for d in halves] == [ratio // 2, ratio // 2]


def test_other_kit_refused():
    spec = dataclasses.replace(DriverSpec())
    object.__setattr__(spec, "kit", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        swing_ref.size(spec, LINES)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
@pytest.mark.parametrize("hbt", ["typ", "wcs", "bcs"])
def test_vbe_between_equals_the_table(hbt, temp):
    for current, vbe in kit.VBE_TABLE[(hbt, temp)].items():
        assert kit.vbe_between(current, hbt, temp) == pytest.approx(vbe, abs=1e-9)


@pytest.mark.parametrize("temp", [130.0, 125.01, -40.01])
def test_vbe_between_refuses_a_temperature_outside_the_table(temp):
    with pytest.raises(kit.KitError, match="no npn13G2 VBE"):
        kit.vbe_between(75e-6, "typ", temp)


def test_vbe_between_refuses_an_unknown_corner():
    with pytest.raises(kit.KitError, match="nocorner"):
        kit.vbe_between(75e-6, "nocorner", 27.0)


def test_circuit_holds_every_device_once(cell):
    instances = [d.instance for d in cell.devices]
    assert len(instances) == len(set(instances))
    assert set(instances) == {
        "XQq1", "XQq2a", "XQq2b", "XRr1", "XMca", "XMcb", "XMpa", "XMpb",
        "XQq3", "XMc3", "XMz", "XMcc", "XRr2", "XMpc", "XCz",
        "XMpu", "XMk", "XMkd", "XMkill", "XMst",
        "XMipre_p", "XMipre_c", "XMisb_p", "XMisb_c", "XMisel_p", "XMisel_c",
    }
    cell.check()


def test_q2_split_in_two_halves(cell):
    q1 = next(d for d in cell.devices if d.name == "q1")
    halves = [d for d in cell.devices if d.name in ("q2a", "q2b")]
    assert q1.params["Nx"] == 1
    assert [d.params["Nx"] for d in halves] == [4, 4]
    assert halves[0].nets == halves[1].nets == {"c": "VX", "b": "VA", "e": "VE", "bn": "GND"}
    r1 = next(d for d in cell.devices if d.instance == "XRr1")
    assert {r1.nets["1"], r1.nets["2"]} == {"VE", "GND"}


def test_every_line_takes_one_ptat_and_one_ctat_pmos(ref, cell):
    assert swing_ref.ports(ref) == ["VCC", "GND", "IPRE", "ISB", "ISEL"] == cell.ports
    for line in ref.lines:
        drivers = [d for d in cell.devices if d.nets.get("d") == line.port]
        assert all(d.model == kit.PMOS_HV and d.nets["s"] == "VCC" for d in drivers)
        assert sorted(d.nets["g"] for d in drivers) == ["PC", "PG"]
        for device in drivers:
            mos = ref.ptat_mos if device.nets["g"] == "PG" else ref.ctat_mos
            assert (device.params["w"], device.params["l"], device.params["ng"]) == (mos.width, mos.length, mos.fingers)
        assert line.current == pytest.approx(ref.ptat_current + ref.ctat_current)


def test_swing_ref_with_no_line_refused():
    with pytest.raises(SizingError, match="no mirror line"):
        swing_ref.circuit(swing_ref.size(DriverSpec()))


# CTAT loop

def loop_probe():
    path = Path(__file__).with_name("cases") / "ctat_loop.py"
    spec_ = importlib.util.spec_from_file_location("ctat_loop", path)
    module = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(module)
    return module


def test_ctat_loop_keeps_45_degrees_of_phase_margin_at_every_corner():
    for corner, (crossover, margin) in loop_probe().margins().items():
        assert margin >= 45, f"{corner}: {margin:.1f} degrees at {crossover / 1e6:.0f} MHz"


def test_ctat_loop_with_a_quarter_of_its_compensation_falls_under_45_degrees():
    # 150 fF, the first value, left about 20 degrees at fast_cold
    margins = loop_probe().margins(150e-15)
    assert min(margin for _, margin in margins.values()) < 45

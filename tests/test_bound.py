import dataclasses
import math

import pytest

from tats import kit, laser
from tats.bound import cascode, edge
from tats.bound.cascode import BoundError
from tats.bound.edge import EdgeError
from tats.sizing import output_stage
from tats.sizing.output_stage import bound_figure, size
from tats.spec import DriverSpec

VT = kit.thermal_voltage(27.0)


@pytest.fixture(scope="module")
def stage():
    return size(DriverSpec())


def figure_at(stage, corner, emitters=None, sigma=None):
    return bound_figure(stage.spec, stage.choices, stage.group_devices,
                        emitters or stage.cascode_devices * stage.cascode_nx, stage.snubber_resistor,
                        stage.snubber_cap.value, stage.amplitude[corner],
                        stage.mismatch_sigma if sigma is None else sigma, corner)


# the pair's edge

def test_switching_window_by_hand():
    # VT ln 4 and 0.6 I re on each side of the crossing
    found = edge.switching_window(30e-3, 1.0, VT)
    assert found == pytest.approx(2 * (VT * math.log(4) + 0.6 * 30e-3 * 1.0), rel=1e-9)


def test_pair_fraction_is_a_logistic_without_emitter_resistance():
    for vd in (-0.1, -0.02, 0.0, 0.03, 0.2):
        assert edge.pair_fraction(vd, 30e-3, 0.0, VT) == pytest.approx(1 / (1 + math.exp(-vd / VT)), rel=1e-6, abs=1e-12)


def test_pair_edge_is_window_over_slope():
    # a slow drive crosses the window at its mid slope, swing / tau
    found = edge.pair_edge(30e-3, 0.5, VT, 500e-12, 0.3)
    assert found.rise == pytest.approx(found.window / (0.3 / 500e-12), rel=0.03)


def test_steepest_slope_by_hand():
    # Without emitter resistance the fraction's slope is 1/(4 VT) at the crossing, where the drive
    # swing*(1 - 2 exp(-t/tau)) rises at swing/tau, so the ramp at the steepest slope lasts 4 VT tau / swing.
    found = edge.pair_edge(30e-3, 0.0, VT, 500e-12, 0.3)
    assert found.ramp == pytest.approx(4 * VT * 500e-12 / 0.3, rel=0.01)
    # the ramp at the steepest slope is shorter than a linear ramp of the same 20 to 80 % time
    assert found.ramp < found.rise / 0.6


@pytest.mark.parametrize("arguments", [
    (0.0, 1.0, VT, 130e-12, 0.3),
    (30e-3, 1.0, VT, 0.0, 0.3),
    (30e-3, 1.0, VT, 130e-12, 0.04),
    (30e-3, -1.0, VT, 130e-12, 0.3),
    (float("nan"), 1.0, VT, 130e-12, 0.3),
])
def test_edge_refuses_what_it_cannot_compute(arguments):
    with pytest.raises(EdgeError):
        edge.pair_edge(*arguments)


# the bound of the sized stage

def test_bound_is_the_window_over_reff(stage):
    for corner in kit.CORNERS:
        figure = figure_at(stage, corner)
        assert figure.limit == pytest.approx((stage.spec.breakdown.bvceo - figure.vsat) / figure.reff, rel=1e-12)
        # the architecture's figure at fast_cold: (1.4 - 0.15) / 29.5 ohm, about 42 mA
        assert 40e-3 < figure.limit < 45e-3


def test_snubber_is_the_constant_resistance_pair(stage):
    # Rs = Rterm || Z0 = 25 ohm and Cs = Lpkg / RL^2 = 0.8 pF
    assert stage.snubber_resistor.value == pytest.approx(25.0, rel=0.01)
    assert stage.snubber_cap.value == pytest.approx(0.5e-9 / 25.0 ** 2, rel=0.01)


def test_reff_takes_the_worse_laser_state_in_either_order(stage, monkeypatch):
    """Below threshold the laser's resistance is about 2.9 ohm, above it about 0.03 ohm, and the lower one
    reflects more at the line's far end. Swapping the two makes the other state the worse."""
    corner = "fast_cold"
    plain = figure_at(stage, corner)
    assert plain.laser_state == "lit" and plain.laser_resistance < 0.1

    dark_current = stage.spec.load.laser_current(kit.CORNERS[corner].vcc, plain.current + 0.6e-3)
    lit_current = stage.spec.load.laser_current(kit.CORNERS[corner].vcc, 0.6e-3)
    assert 15e-3 < dark_current < 20.8e-3 < lit_current < 40e-3
    low, high = laser.small_signal_resistance(lit_current), laser.small_signal_resistance(dark_current)
    swapped = {dark_current: low, lit_current: high}
    monkeypatch.setattr(laser, "small_signal_resistance", lambda current: swapped[current])
    flipped = figure_at(stage, corner)
    assert flipped.laser_state == "dark" and flipped.laser_resistance == low
    assert flipped.reff == pytest.approx(plain.reff, rel=1e-12)


def test_sized_stage_keeps_the_bound(stage):
    figures = cascode.check(stage)
    assert len(figures) == 2 * len(kit.CORNERS)
    for figure in figures:
        assert figure.limit >= figure.current * (1 + stage.choices.bound_margin)
        assert figure.current_per_emitter == pytest.approx((figure.current + 0.6e-3) / 30, rel=1e-6)


def test_cascode_group_is_read_from_the_netlist(stage):
    groups = cascode.cascodes(stage)
    assert [group.output for group in groups] == ["OUTP", "OUTN"]
    assert all(group.sizes == (10, 10, 10) for group in groups)


def test_shrunk_cascode_is_refused_through_icmax(stage):
    shrunk = dataclasses.replace(stage, cascode_devices=1, cascode_nx=1)
    with pytest.raises(BoundError, match=r"cascode at OUTP \(1 x npn13G2 Nx=1\).*exceeds ICMAX"):
        cascode.check(shrunk)


def test_lookup_below_the_table_is_refused(stage):
    # fifteen Nx = 10 cascodes carry about 0.22 mA an emitter, under the table's 0.25 mA
    spread = dataclasses.replace(stage, cascode_devices=15)
    with pytest.raises(BoundError, match="Vsat|table"):
        cascode.check(spread)


def with_bvceo(stage, bvceo):
    breakdown = dataclasses.replace(stage.spec.breakdown, bvceo=bvceo)
    return dataclasses.replace(stage, spec=dataclasses.replace(stage.spec, breakdown=breakdown))


def test_just_past_the_bound_is_refused_and_just_inside_passes(stage):
    # the least BVCEO that holds the current at every corner: I Reff + Vsat, largest at fast_cold
    needed = {corner: figure.current * figure.reff + figure.vsat
              for corner, figure in ((corner, figure_at(stage, corner)) for corner in kit.CORNERS)}
    worst = max(needed, key=needed.get)
    assert all(0.9 < value < 1.2 for value in needed.values())
    cascode.check(with_bvceo(stage, needed[worst] + 1e-3))
    with pytest.raises(BoundError) as refused:
        cascode.check(with_bvceo(stage, needed[worst] - 1e-3))
    message = str(refused.value)
    for word in (worst, "J = ", "Vsat = ", "tI = ", "Reff = ", "laser lit", "margin -"):
        assert word in message


def test_sizing_refuses_a_bound_just_short_of_its_margin(stage):
    # the least BVCEO that keeps the bound 5 % above the current at every corner
    margin = 1 + stage.choices.bound_margin
    needed = max(figure.current * margin * figure.reff + figure.vsat
                 for figure in (figure_at(stage, corner) for corner in kit.CORNERS))
    spec = stage.spec
    size(dataclasses.replace(spec, breakdown=dataclasses.replace(spec.breakdown, bvceo=needed + 1e-3)))
    with pytest.raises(output_stage.SizingError, match="cascode bound at .* is not 5 % above"):
        size(dataclasses.replace(spec, breakdown=dataclasses.replace(spec.breakdown, bvceo=needed - 1e-3)))


def test_snubber_is_read_from_the_netlist(stage):
    cell = output_stage.circuit(stage)
    for output in cascode.OUTPUTS:
        found = cascode.snubber(cell, output)
        assert found.resistor.value == pytest.approx(stage.snubber_resistor.value, rel=1e-9)
        assert found.capacitance == pytest.approx(stage.snubber_cap.value, rel=1e-9)


def test_netlist_without_snubbers_is_refused(stage, monkeypatch):
    cell = output_stage.circuit(stage)
    cell.devices = [d for d in cell.devices if d.group != "snubber"]
    monkeypatch.setattr(output_stage, "circuit", lambda stage, name="ldd_out": cell)
    with pytest.raises(BoundError, match="OUTP has 0 snubbers"):
        cascode.check(stage)

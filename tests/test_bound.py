import dataclasses
import math

import pytest

from tats import kit
from tats.bound import cascode, edge
from tats.bound.cascode import BoundError
from tats.bound.edge import EdgeError, Network
from tats.sizing import output_stage
from tats.sizing.output_stage import Capacitor, bound_figure, size
from tats.spec import DriverSpec

VT = kit.thermal_voltage(27.0)
LOAD = Network(cpad=1e-18, lpkg=0.5e-9, load_resistance=25.0)


@pytest.fixture(scope="module")
def stage():
    return size(DriverSpec())


def figure_at(stage, corner, capacitance=None, emitters=None):
    return bound_figure(stage.spec, stage.choices, stage.group_devices,
                        emitters or stage.cascode_devices * stage.cascode_nx, stage.snubber_resistor,
                        stage.snubber_cap.value if capacitance is None else capacitance, stage.amplitude[corner],
                        stage.mismatch_sigma, corner)


def test_bound_by_hand():
    # the architecture's figure: (1.4 - 0.15) / (25 + 2 x 0.5 nH / 70 ps) = 31.8 mA
    assert edge.breakdown_limit(1.4, 0.15, 25.0, 0.5e-9, 70e-12) == pytest.approx(31.82e-3, rel=1e-3)


def test_switching_window_by_hand():
    # VT ln 4 and 0.6 I re on each side of the crossing
    found = edge.switching_window(30e-3, 1.0, VT)
    assert found == pytest.approx(2 * (VT * math.log(4) + 0.6 * 30e-3 * 1.0), rel=1e-9)


def test_pair_fraction_is_a_logistic_without_emitter_resistance():
    for vd in (-0.1, -0.02, 0.0, 0.03, 0.2):
        assert edge.pair_fraction(vd, 30e-3, 0.0, VT) == pytest.approx(1 / (1 + math.exp(-vd / VT)), rel=1e-6, abs=1e-12)


def test_pair_edge_is_window_over_slope():
    # a slow drive crosses the window at its mid slope, swing / tau
    found = edge.bond_wire_edge(30e-3, 0.5, VT, 500e-12, 0.3, LOAD)
    assert found.pair == pytest.approx(found.window / (0.3 / 500e-12), rel=0.03)


def test_bond_wire_without_snubber_carries_the_collector_current():
    # with no pad capacitance and no snubber the bond wire is in series with the collector
    found = edge.bond_wire_edge(30e-3, 1.0, VT, 130e-12, 0.3, LOAD)
    assert found.bond_wire == pytest.approx(found.pair, rel=0.02)


def test_matched_snubber_keeps_the_load_pole():
    # Rs = RL and Cs = L / RL^2 make the node a flat 25 ohm; the bond wire still sees one pole of L / RL
    zobel = Network(cpad=1e-18, lpkg=0.5e-9, load_resistance=25.0, snubber_resistance=25.0,
                    snubber_capacitance=0.5e-9 / 25.0 ** 2)
    found = edge.bond_wire_edge(30e-3, 0.0, VT, 0.2e-12, 0.3, zobel)
    assert found.bond_wire == pytest.approx(math.log(4) * 0.5e-9 / 25.0, rel=0.03)


def test_larger_snubber_slows_the_bond_wire():
    small = edge.bond_wire_edge(30e-3, 1.0, VT, 130e-12, 0.3, Network(0.15e-12, 0.5e-9, 25.0, 25.0, 1e-12))
    large = edge.bond_wire_edge(30e-3, 1.0, VT, 130e-12, 0.3, Network(0.15e-12, 0.5e-9, 25.0, 25.0, 2e-12))
    assert small.pair == pytest.approx(large.pair)
    assert large.bond_wire > small.bond_wire > small.pair


@pytest.mark.parametrize("arguments", [
    (0.0, 1.0, VT, 130e-12, 0.3),
    (30e-3, 1.0, VT, 0.0, 0.3),
    (30e-3, 1.0, VT, 130e-12, 0.04),
])
def test_edge_refuses_what_it_cannot_compute(arguments):
    with pytest.raises(EdgeError):
        edge.bond_wire_edge(*arguments, LOAD)


def test_network_refuses_half_a_snubber():
    with pytest.raises(EdgeError):
        Network(0.15e-12, 0.5e-9, 25.0, snubber_resistance=25.0)


def test_snubber_resistor_is_the_load(stage):
    # Rterm || Z0 = 25 ohm
    assert stage.snubber_resistor.value == pytest.approx(25.0, rel=0.01)


def test_snubber_capacitor_is_the_least_that_keeps_the_margin(stage):
    margin = 1 + stage.choices.bound_margin

    def holds(capacitance):
        return all(figure_at(stage, corner, capacitance).limit >= figure_at(stage, corner, capacitance).current * margin
                   for corner in kit.CORNERS)

    assert holds(stage.snubber_cap.value)
    assert not holds(stage.snubber_cap.value - 0.03e-12)


def test_sized_stage_keeps_the_bound(stage):
    figures = cascode.check(stage)
    assert len(figures) == 2 * len(kit.CORNERS)
    for figure in figures:
        assert figure.limit >= figure.current * (1 + stage.choices.bound_margin) * 0.999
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


def threshold_capacitance(stage, corner):
    low, high = 0.2e-12, 4e-12
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (low, middle) if figure_at(stage, corner, middle).margin >= 0 else (middle, high)
    return high


def test_just_past_the_bound_is_refused_and_just_inside_passes(stage):
    capacitance = threshold_capacitance(stage, "fast_cold")
    inside = dataclasses.replace(stage, snubber_cap=Capacitor.square(capacitance * 1.01))
    past = dataclasses.replace(stage, snubber_cap=Capacitor.square(capacitance * 0.99))
    assert figure_at(inside, "fast_cold").margin > 0 > figure_at(past, "fast_cold").margin
    with pytest.raises(BoundError) as refused:
        cascode.check(past)
    message = str(refused.value)
    for word in ("fast_cold", "J = ", "Vsat = ", "tI = ", "RL = 25.0 ohm", "margin -"):
        assert word in message


def test_sizing_refuses_when_no_snubber_can_keep_the_bound():
    with pytest.raises(output_stage.SizingError, match="snubber"):
        size(DriverSpec(), output_stage.Choices(snubber_capacitance_max=0.5e-12))


def test_edge_matches_a_simulated_bond_wire_current(stage, tmp_path):
    """The tool's tI against the 20 to 80 % time of the pin current, in a second simulation of the schematic
    at tt, with the benches' load and 130 ps drive. The tool leaves out the devices' own capacitance and
    reads 10 to 20 % short, which is the safe side for the bound."""
    from pathlib import Path

    from tats import benches
    from tats.sim import run

    cell = output_stage.circuit(stage)
    rise, fall = 1.4e-9, 2.2e-9
    lines = [
        "bond-wire edge: pin current of OUTP through one rising and one falling data edge",
        *benches._frame(cell, benches.rc_drive("0110", 1e-9), iset="{iset_max}"),
        ".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6",
        ".control",
        "tran 1p 3n 0 2p",
        "let pin = vpin_p#branch",
        f"meas tran on find pin at={rise - 0.05e-9}",
        f"meas tran off find pin at={fall - 0.05e-9}",
        "let low = on + 0.2*(off - on)",
        "let high = on + 0.8*(off - on)",
        "meas tran t20 when pin=$&low rise=1",
        "meas tran t80 when pin=$&high rise=1",
        "let edge_ps = (t80 - t20)*1e12",
        "let swing_ma = (off - on)*1000",
        'echo "edge_ps = $&edge_ps"',
        'echo "swing_ma = $&swing_ma"',
        ".endc",
        ".end",
    ]
    limits = Path(__file__).resolve().parents[1] / "signoff" / "ldd.limits.toml"
    figures = run("\n".join(lines) + "\n", cell.spice("tats netlist"), limits, "tt", tmp_path)
    simulated = figures["edge_ps"] * 1e-12
    assert 29 < figures["swing_ma"] < 34
    tool = figure_at(stage, "tt").edge
    assert 0.75 < tool / simulated < 1.25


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

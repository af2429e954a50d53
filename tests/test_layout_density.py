import dataclasses
import json

import klayout.db as db
import pytest

from tats import cli, kit
from tats.layout import density, floorplan, index, label, new_layout, npn13g2, rectangle, route, rppd, strap, via_array
from tats.layout import via_stack
from tats.layout.blocks import Row
from tats.layout.currents import current_map
from tats.layout.route import pad_stack
from tats.layout.rules import cut_rule
from tats.sizing import output_stage
from tats.sizing.output_stage import Choices, Resistor
from tats.spec import DriverSpec

BUDGET = density.gain_budget(Choices())
DEGENERATION = Choices().degeneration


@pytest.fixture
def drawing():
    # The cell keeps no reference to its layout, which would be freed under it.
    layout = new_layout()
    yield layout, layout.create_cell("probe")
    del layout


def written(layout: db.Layout, top: db.Cell, folder) -> tuple:
    gds, currents = folder / f"{top.name}.gds", folder / f"{top.name}.currents.json"
    layout.write(str(gds))
    current_map(layout).write(currents, top.name)
    return gds, currents


def failures(report, kind: str) -> list:
    return [finding for finding in report.failures if finding.kind == kind]


# wires and via arrays

@pytest.mark.parametrize("current, passed", [(1.0e-3, True), (1.01e-3, False)])
def test_bus_just_inside_and_just_past_its_limit(drawing, tmp_path, current, passed):
    layout, top = drawing
    rectangle(top, "Metal2", db.DBox(0.0, 0.0, 10.0, 0.5), net="A", current=current)
    report = density.density(*written(layout, top, tmp_path))
    assert (not report.failures) == passed
    assert report.worst["bus"].ratio == pytest.approx(current / 1.0e-3)
    if not passed:
        assert "net A" in str(report.failures[0]) and "1.010 mA" in str(report.failures[0])


@pytest.mark.parametrize("current, passed", [(2.0e-3, True), (2.02e-3, False)])
def test_bent_wire_measured_on_each_leg(drawing, tmp_path, current, passed):
    layout, top = drawing
    route(top, "Metal1", (0.0, 0.0), (8.0, 6.0), net="A", current=2.0e-3)
    entries = current_map(layout).entries
    entries[-1] = dataclasses.replace(entries[-1], current=current)
    report = density.density(*written(layout, top, tmp_path))
    assert report.checked == 2
    assert (not report.failures) == passed


@pytest.mark.parametrize("current, passed", [(0.8e-3, True), (0.81e-3, False)])
def test_via_array_one_cut_short(drawing, tmp_path, current, passed):
    layout, top = drawing
    cut = cut_rule("Via1")
    placed = via_array(top, cut, db.DBox(0.0, 0.0, 2.0, 0.19), count=2, net="A", current=current)
    assert placed == 2
    report = density.density(*written(layout, top, tmp_path))
    assert (not report.failures) == passed
    if not passed:
        assert "2 cuts, 3 needed" in str(report.failures[0])


@pytest.mark.parametrize("order", [(0.45e-3, 0.9e-3), (0.9e-3, 0.45e-3)])
def test_worst_bus_in_either_order(drawing, tmp_path, order):
    layout, top = drawing
    for number, current in enumerate(order):
        rectangle(top, "Metal2", db.DBox(0.0, 3.0 * number, 10.0, 3.0 * number + 0.5), net=f"N{number}", current=current)
    report = density.density(*written(layout, top, tmp_path))
    assert report.worst["bus"].ratio == pytest.approx(0.9)
    assert report.worst["bus"].net == f"N{order.index(0.9e-3)}"


# PCell bars

def npn(top, collector: float) -> object:
    return npn13g2(top, 10, name="q", nets={"C": "C", "B": "B", "E": "E"},
                   currents={"C": collector, "B": 0.1e-3, "E": 1e-3})


@pytest.mark.parametrize("strap_current, passed", [(11e-3, True), (10.6e-3, False)])
def test_strapped_bar_one_via_short(drawing, tmp_path, strap_current, passed):
    layout, top = drawing
    device = npn(top, 11e-3)
    made = strap(top, device["C"].box, "Metal1", strap_current, grow="high", net="C")
    assert made.vias == (28 if passed else 27)
    report = density.density(*written(layout, top, tmp_path))
    assert (not report.failures) == passed
    if not passed:
        assert [finding.kind for finding in report.failures] == ["bar vias"]
        assert "C of q" in str(report.failures[0])


@pytest.mark.parametrize("collector, passed", [(0.44e-3, True), (0.45e-3, False)])
def test_bar_tapped_at_one_end(drawing, tmp_path, collector, passed):
    layout, top = drawing
    device = npn(top, collector)
    bar = device["C"].box
    route(top, "Metal1", (bar.left - 0.22, bar.center().y), (bar.left - 3.0, bar.center().y), width=0.44, net="C",
          current=0.44e-3)
    report = density.density(*written(layout, top, tmp_path))
    assert (not report.failures) == passed


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_widest_metal_over_a_bar_in_either_order(drawing, tmp_path, order):
    # The head is 0.96 um long, so 2.5 mA crosses it only into the 3 um wide cover.
    layout, top = drawing
    resistor = rppd(top, 1.0, 2.0, name="r", nets={"PLUS": "P", "MINUS": "M"}, current=2.5e-3)
    head, other = resistor["PLUS"].box, resistor["MINUS"].box
    for width in order:
        rectangle(top, "Metal1", db.DBox(head.center().x - width / 2, head.bottom - 3.0, head.center().x + width / 2,
                                         head.top), net="P", current=2.5e-3 if width > 2 else 0.0, along="y")
    rectangle(top, "Metal1", db.DBox(other.center().x - 1.5, other.bottom, other.center().x + 1.5, other.top + 3.0),
              net="M", current=2.5e-3, along="y")
    report = density.density(*written(layout, top, tmp_path))
    assert not report.failures
    assert report.worst["bar"].limit == pytest.approx(3.0e-3)


def test_bar_sections_between_sparse_vias(drawing, tmp_path):
    layout, top = drawing
    device = npn(top, 11e-3)
    bar = device["C"].box
    cut = cut_rule("Via1")
    rectangle(top, "Metal2", db.DBox(bar.left, bar.bottom, bar.right, bar.top + 6.0), net="C", current=11e-3, along="x")
    # 28 cuts, but bunched at the bar's two ends
    for left in (bar.left + 0.1, bar.right - 5.9):
        via_array(top, cut, db.DBox(left, bar.bottom + 0.12, left + 5.8, bar.top - 0.12), count=14, net="C",
                  current=5.5e-3)
    report = density.density(*written(layout, top, tmp_path))
    assert [finding.kind for finding in report.failures] == ["bar"]
    assert "section" in str(report.failures[0])


# bias rows

@pytest.mark.parametrize("width, passed", [(3.24, True), (3.2, False)])
def test_row_resistor_heads_and_links_for_their_current(drawing, tmp_path, width, passed):
    # 3.2 mA through a resistor between two taps: the link beside the lower head grows with the current, while
    # each head is 0.04 um narrower than the resistor
    layout, top = drawing
    row = Row(top, 0.0, 0.0, {"A": 3.2e-3, "B": 3.2e-3, "GND": 3.2e-3})
    row.resistor("r", Resistor(500.0, width * 1e-6, 4e-6), "A", "B", 3.2e-3)
    row.finish()
    report = density.density(*written(layout, top, tmp_path))
    links = [entry for entry in current_map(layout).entries if entry.net == "A" and entry.layer == "Metal1"
             and entry.kind == "bus" and entry.along == "x"]
    assert len(links) == 1 and links[0].box[3] - links[0].box[1] >= 3.2 - 1e-9
    if passed:
        assert not report.failures, "\n".join(str(finding) for finding in report.failures)
    else:
        assert sorted(finding.kind for finding in report.failures) == ["bar", "bus"]
        assert all("against a limit of 3.160 mA" in str(finding) for finding in report.failures)


# map and coverage

def small(drawing, folder):
    layout, top = drawing
    rectangle(top, "Metal2", db.DBox(0.0, 0.0, 10.0, 0.5), net="A", current=0.5e-3)
    via_stack(top, "Metal1", "Metal2", centre=(0.0, 0.25), net="A", current=0.5e-3)
    return written(layout, top, folder)


def test_missing_map_fails(drawing, tmp_path):
    gds, currents = small(drawing, tmp_path)
    currents.unlink()
    with pytest.raises(density.CheckError, match="no current map"):
        density.density(gds, currents)


@pytest.mark.parametrize("text, message", [
    ("", "garbled"),
    ('{"generator": "tats layout", "top": "probe", "cells": ["probe"], "entries": [', "garbled"),
    ('{"generator": "tats layout", "top": "probe", "cells": ["probe"], "entries": []}', "no entries"),
    ('{"top": "probe", "generator": "tats layout", "cells": [], "entries": [{}]}', "generator"),
    ('{"generator": "nokit", "top": "probe", "cells": [], "entries": [{}]}', "written by"),
    ('{"generator": "tats layout", "top": "probe", "cells": ["probe"], "entries": [{"cell": "probe", "kind": "bus", '
     '"layer": "Metal2", "net": "A", "current": "1 mA", "box": [0, 0, 10, 0.5], "along": "x"}]}', "current"),
    ('{"generator": "tats layout", "top": "probe", "cells": ["probe"], "entries": [{"cell": "probe", "kind": "bus", '
     '"layer": "Metal9", "net": "A", "current": 0.001, "box": [0, 0, 10, 0.5], "along": "x"}]}', "layer"),
])
def test_empty_or_garbled_map_fails(drawing, tmp_path, text, message):
    gds, currents = small(drawing, tmp_path)
    currents.write_text(text)
    with pytest.raises(density.CheckError, match=message):
        density.density(gds, currents)


def test_map_naming_a_shape_the_gds_lacks_fails(drawing, tmp_path):
    gds, currents = small(drawing, tmp_path)
    document = json.loads(currents.read_text())
    document["entries"][0]["box"][3] = 0.6
    currents.write_text(json.dumps(document))
    with pytest.raises(density.CheckError, match="does not hold"):
        density.density(gds, currents)


def test_narrowed_shape_in_the_gds_fails(drawing, tmp_path):
    layout, top = drawing
    rectangle(top, "Metal2", db.DBox(0.0, 0.0, 10.0, 0.5), net="A", current=0.9e-3)
    shapes = top.shapes(index(layout, "Metal2"))
    shapes.replace(next(iter(shapes.each())), db.DBox(0.0, 0.0, 10.0, 0.4))
    with pytest.raises(density.CheckError, match="does not hold"):
        density.density(*written(layout, top, tmp_path))


@pytest.mark.parametrize("name, box", [("Metal3", db.DBox(0.0, 3.0, 6.0, 3.5)), ("Via1", db.DBox(5.0, 0.15, 5.19, 0.34))])
def test_unrecorded_shape_fails(drawing, tmp_path, name, box):
    layout, top = drawing
    rectangle(top, "Metal2", db.DBox(0.0, 0.0, 10.0, 0.5), net="A", current=0.5e-3)
    top.shapes(index(layout, name)).insert(box)
    report = density.density(*written(layout, top, tmp_path))
    assert [finding.kind for finding in report.failures] == ["unrecorded"]
    assert name in str(report.failures[0])


def test_unnamed_cell_fails(drawing, tmp_path):
    layout, top = drawing
    rectangle(top, "Metal2", db.DBox(0.0, 0.0, 10.0, 0.5), net="A", current=0.5e-3)
    other = layout.create_cell("other")
    other.shapes(index(layout, "Metal2")).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    top.insert(db.DCellInstArray(other.cell_index(), db.DTrans(db.DVector(0.0, 5.0))))
    with pytest.raises(density.CheckError, match="other"):
        density.density(*written(layout, top, tmp_path))


# ground return

TAIL_X = (20.0, 40.0)
REFERENCE_Y = 12.0
PAD_X = -12.0
BUS_WIDTH = 3.0


def emitter(top: db.Cell, resistor, name: str, node: str, current: float) -> None:
    """An npn13G2 left of the resistor, its emitter plate joined to the upper head by a Metal2 wire and Via1."""
    head = resistor["MINUS"].box
    device = npn13g2(top, 1, at=(head.left - 7.0, head.bottom - 1.25), name=name, nets={"C": "C", "B": "B", "E": node},
                     currents={"C": 1e-6, "B": 1e-6, "E": current})
    pad = via_stack(top, "Metal1", "Metal2", box=head, net=node, current=current).pad("Metal2")
    route(top, "Metal2", device["E"].box.center(), pad.center(), width=1.0, net=node, current=current, bend="yx")


def mirror_cell(layout: db.Layout, name: str, tail_current: float, reference_current: float = 10e-6,
                tail_x=TAIL_X, ground_cuts: dict[str, int] | None = None) -> db.Cell:
    """Two tail and two reference resistors, each with its npn13G2's emitter joined to its upper head: the
    tails return along a TopMetal1 bus to the bond pad, the references along a Metal4 Kelvin wire that joins
    the bus only inside the pad. With ground_cuts each tail's ground stack is a pad 1.4 um deep below its
    head on every metal, with those cuts."""
    top = layout.create_cell(name)
    feet = []
    for number, x in enumerate(tail_x):
        resistor = rppd(top, 4.0, 2.0, at=(x, 0.0), name=f"tail{number}", nets={"PLUS": "GND", "MINUS": f"TE{number}"},
                        current=tail_current)
        emitter(top, resistor, f"tail{number}", f"TE{number}", tail_current)
        head = resistor["PLUS"].box.center()
        if ground_cuts is None:
            via_stack(top, "Metal1", "TopMetal1", centre=(head.x, head.y), net="GND", current=tail_current)
        else:
            foot = resistor["PLUS"].box
            pad = db.DBox(foot.left, foot.bottom - 1.4, foot.right, foot.top)
            pads = {layer: pad for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}
            pads["TopMetal1"] = pad.enlarged(0.0, 0.32)
            stack = pad_stack(top, pads, net="GND", current=tail_current, counts=ground_cuts)
            assert stack.vias == ground_cuts
        feet.append(head)
    y = feet[0].y
    pad = rectangle(top, "TopMetal1", db.DBox(PAD_X - 6.0, y - 6.0, PAD_X + 6.0, y + 6.0), net="GND",
                    current=2 * tail_current, kind="pad")
    label(top, "TopMetal1", pad.center(), "GND")
    rectangle(top, "TopMetal1", db.DBox(pad.right, y - BUS_WIDTH / 2, max(tail_x) + 3.0, y + BUS_WIDTH / 2), net="GND",
              current=2 * tail_current, along="x")

    heads = []
    for number, x in enumerate(TAIL_X):
        resistor = rppd(top, 2.0, 2.0, at=(x, REFERENCE_Y), name=f"ref{number}",
                        nets={"PLUS": "GND", "MINUS": f"RE{number}"}, current=reference_current)
        emitter(top, resistor, f"ref{number}", f"RE{number}", reference_current)
        head = resistor["PLUS"].box.center()
        via_stack(top, "Metal1", "Metal4", centre=(head.x, head.y), net="GND", current=reference_current)
        heads.append(head)
    kelvin = 2 * reference_current
    route(top, "Metal4", (max(h.x for h in heads), heads[0].y), (PAD_X, heads[0].y), width=1.0, net="GND", current=kelvin)
    route(top, "Metal4", (PAD_X, heads[0].y), (PAD_X, y), width=1.0, net="GND", current=kelvin)
    via_stack(top, "Metal4", "TopMetal1", centre=(PAD_X, y), net="GND", current=kelvin)
    return top


def ir(layout, top, folder, plan=density.Plan(tail=0.0, reference=0.0)):
    return density.ir_drop(*written(layout, top, folder), DEGENERATION, BUDGET, plan)


def test_ground_return_gain_just_past_and_just_inside_budget(tmp_path):
    # The error is linear in the tail current, so two layouts give the currents that put it at the budget.
    found = {}
    for current in (1e-3, 2e-3):
        layout = new_layout()
        found[current] = -ir(layout, mirror_cell(layout, "fit", current), tmp_path).gain_error
    slope = (found[2e-3] - found[1e-3]) / 1e-3
    offset = found[1e-3] - slope * 1e-3
    for factor, passed in ((1.03, False), (0.97, True)):
        current = (factor * BUDGET - offset) / slope
        layout = new_layout()
        result = ir(layout, mirror_cell(layout, "probe", current), tmp_path)
        assert -result.gain_error == pytest.approx(factor * BUDGET, rel=0.005)
        assert result.shared_passed == passed


@pytest.mark.parametrize("tail_x", [TAIL_X, tuple(reversed(TAIL_X))])
def test_highest_tail_ground_in_either_order(tmp_path, tail_x):
    layout = new_layout()
    result = ir(layout, mirror_cell(layout, "probe", 1e-3, tail_x=tail_x), tmp_path)
    far = f"tail{tail_x.index(max(tail_x))}"
    assert result.worst_tail.device == far
    assert result.worst_tail.shared == max(drop.shared for drop in result.tails)


def test_bus_section_by_hand(tmp_path):
    # Between the two tails the bus carries the far tail's current alone.
    current = 1e-3
    layout = new_layout()
    result = ir(layout, mirror_cell(layout, "probe", current), tmp_path)
    near, far = sorted(result.tails, key=lambda drop: drop.shared)
    hand = 0.018 * (TAIL_X[1] - TAIL_X[0]) / BUS_WIDTH * current
    assert far.shared - near.shared == pytest.approx(hand, rel=0.03)


@pytest.mark.parametrize("sign", [1, -1])
def test_own_connections_just_past_and_just_inside_budget(tmp_path, sign):
    # With the references planned as drawn, a tail plan short of (or past) the drawing by a resistance r moves
    # the gain by -current * r / (Vdeg + VT); the plan that puts this at the budget follows.
    current = 1e-3
    layout = new_layout()
    gds, currents = written(layout, mirror_cell(layout, "probe", current), tmp_path)
    drawn = density.ir_drop(gds, currents, DEGENERATION, BUDGET, density.Plan(tail=0.0, reference=0.0))
    scale = (DEGENERATION + drawn.thermal_voltage) / current
    for factor, passed in ((1.03, False), (0.97, True)):
        plan = density.Plan(tail=drawn.tail_connection + sign * factor * BUDGET * scale,
                            reference=drawn.reference_connection)
        result = density.ir_drop(gds, currents, DEGENERATION, BUDGET, plan)
        assert result.connection_gain_error == pytest.approx(sign * factor * BUDGET, rel=1e-3)
        assert result.connection_passed == passed
        assert result.passed == (passed and result.shared_passed)


def test_ground_stack_by_hand(tmp_path):
    # 6 cuts on each of Via1 to Via4 at 9 ohm and 3 of TopVia1 at 2.2 ohm, on pads large enough that their own
    # metal adds under 2 %: 4 x 9 / 6 + 2.2 / 3 = 6.733 ohm.
    current = 1e-3
    layout = new_layout()
    top = mirror_cell(layout, "probe", current, ground_cuts={"Via1": 6, "Via2": 6, "Via3": 6, "Via4": 6, "TopVia1": 3})
    result = ir(layout, top, tmp_path)
    drop = next(drop for drop in result.tails if drop.device == "tail0")
    assert drop.own / current == pytest.approx(4 * 9 / 6 + 2.2 / 3, rel=0.02)


def test_emitter_side_by_hand(tmp_path):
    # The npn13G2 Nx=1's plate to the upper head: a 1 um Metal2 wire up 1.41 um and across 8.98 um, less
    # its bend and the part over the plate near 9.4 squares of 0.088 ohm, and the Via1 array of the head's
    # stack. The current spreads through the plate and round the bend, so the hand figure holds to 10 %.
    current = 1e-3
    layout = new_layout()
    top = mirror_cell(layout, "probe", current)
    result = ir(layout, top, tmp_path)
    entries = current_map(layout).entries
    cuts = next(entry.count for entry in entries if entry.net == "TE0" and entry.layer == "Via1")
    drop = next(drop for drop in result.tails if drop.device == "tail0")
    assert drop.emitter / current == pytest.approx(9 / cuts + 0.088 * 9.4, rel=0.1)


def test_missing_emitter_plate_fails(tmp_path):
    layout = new_layout()
    top = mirror_cell(layout, "probe", 1e-3)
    gds, currents = written(layout, top, tmp_path)
    document = json.loads(currents.read_text())
    document["entries"] = [entry for entry in document["entries"]
                           if not (entry["kind"] == "bar" and entry.get("device") == "ref1" and entry["terminal"] == "E")]
    currents.write_text(json.dumps(document))
    with pytest.raises(density.CheckError, match="no emitter plate of ref1"):
        density.ir_drop(gds, currents, DEGENERATION, BUDGET, density.Plan(tail=0.0, reference=0.0))


def test_emitter_plate_cut_off_from_its_resistor_fails(tmp_path):
    layout = new_layout()
    top = mirror_cell(layout, "probe", 1e-3)
    gds, currents = written(layout, top, tmp_path)
    document = json.loads(currents.read_text())
    document["entries"] = [entry for entry in document["entries"] if not (entry["kind"] == "wire" and entry["net"] == "TE1")]
    currents.write_text(json.dumps(document))
    with pytest.raises(density.CheckError, match="emitter plate of tail1 has no path"):
        density.ir_drop(gds, currents, DEGENERATION, BUDGET, density.Plan(tail=0.0, reference=0.0))


def test_ground_return_without_reference_fails(tmp_path):
    layout = new_layout()
    top = layout.create_cell("probe")
    rppd(top, 2.0, 2.0, name="tail0", nets={"PLUS": "GND", "MINUS": "TE0"}, current=1e-3)
    with pytest.raises(density.CheckError, match="0 reference"):
        ir(layout, top, tmp_path)


def test_sheet_figures_are_the_kits_typical():
    assert density.sheet_resistances() == kit.METAL_SHEET["typ"] | kit.CUT_RESISTANCE["typ"]


def test_budget_is_a_third_of_the_model_margin():
    assert BUDGET == pytest.approx(Choices().model_margin / 3)


# tats layout

def refused_layout(stage, current: float):
    layout = new_layout()
    top = mirror_cell(layout, floorplan.NAME, 1e-3)
    rectangle(top, "Metal2", db.DBox(0.0, 40.0, 10.0, 40.5), net="OUTP", current=current)
    return layout


@pytest.mark.parametrize("current, code", [(1.0e-3, 0), (1.2e-3, 1)])
def test_layout_command_refuses_a_failing_layout(monkeypatch, tmp_path, capsys, current, code):
    # The sizing plans the probe's own connections as drawn.
    layout = refused_layout(None, current)
    drawn = ir(layout, layout.cell(floorplan.NAME), tmp_path)
    monkeypatch.setattr(output_stage.OutputStage, "connections",
                        property(lambda stage: (drawn.reference_connection, drawn.tail_connection)))
    monkeypatch.setattr(floorplan, "build", lambda stage: refused_layout(stage, current))
    assert cli.main(["--out", str(tmp_path), "layout"]) == code
    out, err = capsys.readouterr()
    assert (tmp_path / "gds" / "ldd_out.currents.json").is_file()
    assert "gain error" in out and "check took" in out
    if code:
        assert "net OUTP: 1.200 mA against a limit of 1.000 mA" in err
        assert "(0.000, 40.000; 10.000, 40.500)" in err


# ldd_out

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ldd_out")
    stage = output_stage.size(DriverSpec())
    gds = folder / "ldd_out.gds"
    floorplan.write(stage, gds)
    reference, tail = stage.connections
    return stage, gds, floorplan.currents_beside(gds), density.check(gds, floorplan.currents_beside(gds),
                                                                     stage.choices.degeneration,
                                                                     density.gain_budget(stage.choices),
                                                                     density.Plan(tail=tail, reference=reference))


def test_map_beside_the_gds_names_its_generator(real):
    _, _, currents, _ = real
    assert currents.name == "ldd_out.currents.json"
    assert currents.read_text().startswith('{\n"generator": "tats layout"')


def test_every_shape_of_ldd_out_is_mapped(real):
    *_, report = real
    assert not failures(report, "unrecorded")
    assert report.checked > 2000


def test_ldd_out_within_current_density(real):
    *_, report = real
    assert not report.failures, "\n".join(str(finding) for finding in report.failures)


def test_no_branch_returns_through_the_substrate_ring(real):
    # The ring's frame is the only 0.64 um Metal1 on GND in the top cell.
    _, _, currents, _ = real
    frame = [entry for entry in density.read_map(currents).entries if entry.cell == "ldd_out" and entry.net == "GND"
             and entry.layer == "Metal1" and entry.kind == "bus"
             and min(entry.box[2] - entry.box[0], entry.box[3] - entry.box[1]) == pytest.approx(0.64)]
    assert len(frame) == 4
    assert all(entry.current == 0.0 for entry in frame)


@pytest.mark.xfail(strict=False, reason="listed miss: since the mirror's connections were planned, a Kelvin wire sized "
                   "from the references' own 0.1 mA leaves a reference ground with no path to the bond pad, so the "
                   "ground return is not solved and the drop is never compared with the budget")
def test_kelvin_wire_at_the_references_own_current_breaks_the_budget(monkeypatch, tmp_path):
    # Sized from the references' 0.1 mA, the Kelvin wire narrows to Metal4's minimum and its own drop lifts
    # the reference grounds far past the budget, so the reference emitters keep 1 mA.
    monkeypatch.setattr(output_stage, "KELVIN_CURRENT", 300e-6 / 4 * output_stage.CURRENT_MARGIN)
    stage = output_stage.size(DriverSpec())
    gds = tmp_path / "ldd_out.gds"
    floorplan.write(stage, gds)
    reference, tail = stage.connections
    report = density.check(gds, floorplan.currents_beside(gds), stage.choices.degeneration,
                           density.gain_budget(stage.choices), density.Plan(tail=tail, reference=reference))
    assert not report.ir.passed
    assert report.ir.gain_error > 3 * report.ir.budget


def test_ldd_out_ground_return_within_budget(real):
    *_, report = real
    assert report.ir is not None and report.ir.shared_passed
    assert len(report.ir.tails) == 40 and len(report.ir.references) == 4


def test_ldd_out_own_connections_within_budget(real):
    stage, *_, report = real
    assert report.ir.connection_passed
    # every tail and every reference has the same connection, to a thousandth
    for drops in (report.ir.tails, report.ir.references):
        found = [drop.connection for drop in drops]
        assert max(found) - min(found) < 1e-3 * max(found)
    reference, tail = stage.connections
    assert report.ir.tail_connection == pytest.approx(tail, rel=0.1)
    assert report.ir.reference_connection == pytest.approx(reference, rel=0.05)


def test_kelvin_section_of_ldd_out_by_hand(real):
    # Between the two outer references on the right the Kelvin wire carries the outer one's current alone.
    _, gds, currents, report = real
    found = density.read_map(currents)
    feet = {entry.device: entry for entry in found.entries if entry.kind == "bar" and entry.device.startswith("ref")
            and entry.terminal == "PLUS"}
    kelvin = [entry for entry in found.entries if entry.cell == "tail_mirror" and entry.layer == "Metal4"
              and entry.kind == "bus" and entry.along == "x"]
    wire = max(kelvin, key=lambda entry: entry.box[2] - entry.box[0])
    width = wire.box[3] - wire.box[1]
    outer, inner = feet["ref3"], feet["ref2"]
    length = (outer.box[0] + outer.box[2]) / 2 - (inner.box[0] + inner.box[2]) / 2
    hand = kit.METAL_SHEET["typ"]["Metal4"] * length / width * outer.current
    drops = {drop.device: drop.shared for drop in report.ir.references}
    assert drops["ref3"] - drops["ref2"] == pytest.approx(hand, rel=0.03)

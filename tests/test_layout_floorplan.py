import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import klayout.db as db  # noqa: E402

from tats import kit  # noqa: E402
from tats.layout import floorplan, layer, new_layout, via_count, via_stack  # noqa: E402
from tats.layout.rules import STACK  # noqa: E402
from tats.sizing import output_stage  # noqa: E402
from tats.spec import DriverSpec  # noqa: E402


PORTS = output_stage.PORTS


@pytest.fixture(scope="module")
def stage():
    return output_stage.size(DriverSpec())


@pytest.fixture(scope="module")
def layout(stage, tmp_path_factory):
    path = tmp_path_factory.mktemp("floorplan") / "ldd_out.gds"
    floorplan.write(stage, path)
    found = db.Layout()
    found.read(str(path))
    return found


def npn_instances(cell: db.Cell) -> list[db.Instance]:
    return [instance for instance in cell.each_inst() if instance.cell.name.startswith("npn13G2")]


def test_top_cell_is_ldd_out(layout):
    assert [cell.name for cell in layout.top_cells()] == ["ldd_out"]


def test_every_port_is_labelled_on_metal(layout):
    top = layout.top_cell()
    found = {}
    for metal in STACK:
        text_layer = layout.find_layer(*layer(f"{metal}.text"))
        drawing = layout.find_layer(*layer(metal))
        if text_layer is None or drawing is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(drawing))
        for shape in top.shapes(text_layer).each():
            if shape.is_text():
                point = db.Box(shape.text.trans.disp.to_p(), shape.text.trans.disp.to_p()).enlarged(1, 1)
                found[shape.text.string] = not (shapes & db.Region(point)).is_empty()
    assert set(PORTS) <= set(found)
    assert all(found[port] for port in PORTS)


def test_npn_count_matches_the_netlist(layout, stage):
    expected = sum(1 for device in output_stage.circuit(stage).devices if device.model == kit.NPN)
    found = 0
    iterator = db.RecursiveInstanceIterator(layout, layout.top_cell())
    while not iterator.at_end():
        found += iterator.inst_cell().name.startswith("npn13G2")
        iterator.next()
    assert found == expected


def test_sides_mirror_about_the_axis(layout, stage):
    devices = npn_instances(layout.top_cell())
    left = {(round(i.dcplx_trans.disp.x, 2), round(i.dcplx_trans.disp.y, 2)) for i in devices if i.dcplx_trans.disp.x < 0}
    right = {(round(-i.dcplx_trans.disp.x, 2), round(i.dcplx_trans.disp.y, 2)) for i in devices if i.dcplx_trans.disp.x > 0}
    assert left == right
    cascode_level = max(y for _, y in left)
    assert sum(1 for _, y in left if y == cascode_level) == stage.group_devices
    assert all(i.dcplx_trans.is_mirror() == (i.dcplx_trans.disp.x > 0) for i in devices)


def test_group_collectors_strapped_for_their_current(layout, stage):
    top = layout.top_cell()
    cuts = db.Region(top.shapes(layout.find_layer(*layer("Via1"))))
    needed = via_count(output_stage.net_currents(stage)["OUTP"] / stage.group_devices)
    groups = [i for i in npn_instances(top) if i.cell.dbbox().width() > 20.0]
    assert len(groups) == 4 * stage.group_devices
    for instance in groups:
        bar = instance.dbbox()
        collector = db.DBox(bar.left, instance.dcplx_trans.disp.y + 1.02, bar.right, instance.dcplx_trans.disp.y + 1.46)
        assert (cuts & db.Region(collector.to_itype(layout.dbu))).count() >= needed


@pytest.fixture(scope="module")
def nets(layout):
    """The top cell's metal nets, joined through the vias and named by the port labels."""
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    cuts = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
    metals = {name: extractor.make_layer(layout.layer(*layer(name)), name) for name in STACK}
    vias = {name: extractor.make_layer(layout.layer(*layer(name)), name) for name in cuts}
    for name in STACK:
        extractor.connect(metals[name])
        text = extractor.make_text_layer(layout.layer(*layer(f"{name}.text")), f"{name}.text")
        extractor.connect(metals[name], text)
    for lower, cut, upper in zip(STACK, cuts, STACK[1:]):
        extractor.connect(vias[cut])
        extractor.connect(metals[lower], vias[cut])
        extractor.connect(vias[cut], metals[upper])
    extractor.extract_netlist()
    return extractor, metals


def test_no_two_ports_share_a_metal_net(nets):
    extractor, _ = nets
    names = [net.name for net in extractor.netlist().circuit_by_name("ldd_out").each_net() if net.name]
    assert sorted(name for name in names if name in PORTS) == sorted(PORTS)


# A snubber's resistor and cap must lie within this distance of the cascodes under their collector bus,
# and the resistor within it of a substrate tie.
SNUBBER_REACH = 5.0


def pcell_instances(cell: db.Cell, pcell: str, width: float) -> list[db.Instance]:
    return [instance for instance in cell.each_inst() if instance.cell.basic_name() == pcell
            and abs(float(instance.cell.pcell_parameters_by_name()["w"].rstrip("u")) - width * 1e6) < 1e-6]


def gap(first: db.DBox, second: db.DBox) -> float:
    dx = max(0.0, first.left - second.right, second.left - first.right)
    dy = max(0.0, first.bottom - second.top, second.bottom - first.top)
    return (dx * dx + dy * dy) ** 0.5


def test_snubbers_sit_on_their_collectors(layout, nets, stage):
    top = layout.top_cell()
    extractor, metals = nets
    resistors = pcell_instances(top, "rppd", stage.snubber_resistor.width)
    caps = pcell_instances(top, "cmim", stage.snubber_cap.width)
    assert len(resistors) == 2 and len(caps) == 2
    groups = [i for i in npn_instances(top) if i.cell.dbbox().width() > 20.0]
    cascode_level = max(i.dcplx_trans.disp.y for i in groups)
    ties = [i.dbbox() for i in top.each_inst() if i.cell.basic_name() == "ptap1"]

    def net(name: str, point: db.DPoint) -> db.Net:
        found = extractor.probe_net(metals[name], point)
        assert found is not None, f"no {name} at {point}"
        return found

    for side, output in (("p", "OUTP"), ("n", "OUTN")):
        def on_side(instance: db.Instance) -> bool:
            return (instance.dbbox().center().x < 0) == (side == "p")

        resistor = next(i for i in resistors if on_side(i))
        cap = next(i for i in caps if on_side(i))
        metal1 = db.Region(resistor.cell.begin_shapes_rec(layout.find_layer(*layer("Metal1")))).merged()
        heads = sorted((polygon.transformed(resistor.cplx_trans).bbox().to_dtype(layout.dbu) for polygon in metal1.each()),
                       key=lambda head: abs(head.center().x))
        assert len(heads) == 2
        inner, outer = (net("Metal1", head.center()) for head in heads)
        assert outer.name == output
        assert inner.cluster_id == net("TopMetal1", cap.dbbox().center()).cluster_id
        assert not inner.name
        assert net("Metal5", cap.dbbox().center()).name == "VCC"

        cascodes = db.DBox()
        for instance in groups:
            if on_side(instance) and instance.dcplx_trans.disp.y == cascode_level:
                cascodes += instance.dbbox()
        assert gap(resistor.dbbox(), cascodes) <= SNUBBER_REACH
        assert gap(cap.dbbox(), cascodes) <= SNUBBER_REACH
        assert min(gap(resistor.dbbox(), tie) for tie in ties) <= SNUBBER_REACH

    for pair in (resistors, caps):
        left, right = sorted(pair, key=lambda i: i.dbbox().center().x)
        assert left.dbbox().transformed(db.DTrans(db.DTrans.M90)) == right.dbbox()


def test_snubber_stack_width_is_the_least_that_holds_its_vias():
    layout = new_layout()
    cell = layout.create_cell("stack")
    width = floorplan.stack_width("Metal1", "TopMetal1", 10.0, 33.6e-3)
    stack = via_stack(cell, "Metal1", "TopMetal1", box=db.DBox(0.0, 0.0, width, 10.0), net="SNP", current=33.6e-3)
    assert min(stack.vias.values()) >= via_count(33.6e-3)
    with pytest.raises(ValueError):
        via_stack(cell, "Metal1", "TopMetal1", box=db.DBox(20.0, 0.0, 20.0 + width - 0.01, 10.0), net="SNP",
                  current=33.6e-3)
    with pytest.raises(ValueError):
        floorplan.stack_width("Metal1", "TopMetal1", 0.5, 1e-3)

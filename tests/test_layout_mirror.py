import klayout.db as db
import pytest

from tats.layout import index, new_layout
from tats.layout.currents import current_map
from tats.layout.mirror import NAME, mirror
from tats.layout.rules import CUT_ORDER, STACK
from tats.sizing import output_stage
from tats.spec import DriverSpec


@pytest.fixture(scope="module")
def built():
    # The cell keeps no reference to its layout, which would be freed under it.
    layout = new_layout()
    stage = output_stage.size(DriverSpec())
    yield stage, mirror(layout, stage)
    del layout


def instances(block, pcell: str) -> list[db.Instance]:
    return [instance for instance in block.cell.each_inst() if instance.cell.basic_name() == pcell]


def flat(cell: db.Cell, layer: str) -> db.Region:
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(index(layout, layer))).merged()


def reached(cell: db.Cell, seeds: db.Region, removed: db.Region) -> db.Region:
    """Metal1 that is joined to seeds through metals and vias, with everything in removed cut away."""
    metals = [flat(cell, layer) - removed for layer in STACK]
    cuts = [flat(cell, layer) - removed for layer in CUT_ORDER]
    found = [db.Region() for _ in STACK]
    found[0] = metals[0].interacting(seeds)
    while True:
        before = sum(region.count() for region in found)
        for level, cut in enumerate(cuts):
            lower, upper = found[level], found[level + 1]
            found[level + 1] = upper + metals[level + 1].interacting(cut.interacting(lower))
            found[level] = lower + metals[level].interacting(cut.interacting(found[level + 1]))
            found[level], found[level + 1] = found[level].merged(), found[level + 1].merged()
        if sum(region.count() for region in found) == before:
            return found[0]


def feet(block, width: float) -> db.Region:
    """The lower Metal1 head (PLUS, on ground) of every rppd of this width."""
    layout = block.cell.layout()
    region = db.Region()
    for instance in instances(block, "rppd"):
        if abs(float(instance.cell.pcell_parameters_by_name()["w"].rstrip("u")) - width) < 1e-6:
            heads = sorted(db.Region(instance.cell.begin_shapes_rec(index(layout, "Metal1"))).each(),
                           key=lambda polygon: polygon.bbox().center().y)
            region.insert(heads[0].transformed(instance.cplx_trans))
    return region


def test_pins(built):
    _, block = built
    box = block.cell.dbbox()
    pins = block.pins
    assert block.cell.name == NAME
    assert set(pins) == {"TAIL", "BL", "RC", "GND"}
    assert box.p1 == db.DPoint(0, 0)
    assert pins["TAIL"].layer == "TopMetal1" and pins["TAIL"].box.top == pytest.approx(box.top)
    assert pins["TAIL"].box.width() == pytest.approx(box.width()) and pins["TAIL"].box.height() >= 5.0
    assert pins["GND"].layer == "TopMetal1" and pins["GND"].box.bottom == pytest.approx(0.0)
    assert pins["GND"].box.center().x == pytest.approx(box.center().x)
    for name in ("BL", "RC"):
        assert pins[name].layer in ("Metal2", "Metal3") and pins[name].box.left == pytest.approx(0.0)
    assert abs(pins["BL"].box.center().y - pins["RC"].box.center().y) < 10.0


def test_device_counts(built):
    stage, block = built
    assert len(instances(block, "npn13G2")) == stage.tail_devices + stage.choices.reference_devices
    assert len(instances(block, "rppd")) == stage.tail_devices + stage.choices.reference_devices


def test_reference_centroid(built):
    stage, block = built
    devices = instances(block, "npn13G2")
    references = [d for d in devices if d.cell.pcell_parameters_by_name()["Nx"] == stage.choices.reference_nx]
    assert len(references) == stage.choices.reference_devices
    array = db.DBox()
    for device in devices:
        array += device.dbbox()
    centres = [device.dbbox().center() for device in references]
    x = sum(point.x for point in centres) / len(centres)
    y = sum(point.y for point in centres) / len(centres)
    pitch = min(abs(a.dbbox().center().y - b.dbbox().center().y) for a in devices for b in devices
                if abs(a.dbbox().center().y - b.dbbox().center().y) > 1.0)
    assert abs(x - array.center().x) < pitch and abs(y - array.center().y) < pitch


def test_kelvin_meets_ground_only_in_pad(built):
    stage, block = built
    dbu = block.cell.layout().dbu
    reference = feet(block, stage.reference_resistor.width * 1e6)
    tail = feet(block, stage.tail_resistor.width * 1e6)
    assert reference.count() == stage.choices.reference_devices and tail.count() == stage.tail_devices
    pad = db.Region(block.pins["GND"].box.to_itype(dbu))
    assert reached(block.cell, reference, db.Region()).interacting(tail).count() == stage.tail_devices
    assert reached(block.cell, reference, pad).interacting(tail).count() == 0


def test_stacks_hold_the_planned_cuts(built):
    stage, block = built
    entries = [entry for entry in current_map(block.cell.layout()).entries if entry.cell == NAME]
    heads = {(entry.device, entry.terminal): db.DBox(*entry.box) for entry in entries if entry.kind == "bar"}
    for name, count, connection in (("tail", stage.tail_devices, stage.tail_connection),
                                    ("ref", stage.choices.reference_devices, stage.reference_connection)):
        for index in range(count):
            node = f"{name[0].upper()}E{index}"
            emitter = sum(entry.count for entry in entries if entry.net == node and entry.layer == "Via1")
            assert emitter >= connection.emitter["Via1"]
            foot = heads[f"{name}{index}", "PLUS"]
            near = foot.enlarged(0.0, 3.0)
            ground = {}
            for entry in entries:
                if entry.kind == "via" and entry.net == "GND" and near.contains(db.DBox(*entry.box).center()):
                    ground[entry.layer] = ground.get(entry.layer, 0) + entry.count
            for level, planned in connection.ground.items():
                assert ground.get(level, 0) >= planned, (name, index, level)

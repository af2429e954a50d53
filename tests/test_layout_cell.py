import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from tats import kit  # noqa: E402
from tats.circuit import Subcircuit  # noqa: E402
from tats.layout import cell, layer, plans, spacing  # noqa: E402
from tats.layout.cell import Matched, Plan, PlanError  # noqa: E402
from tats.layout.rules import STACK  # noqa: E402
from tats.sizing import cml, swing_ref  # noqa: E402
from tats.spec import DriverSpec  # noqa: E402


@pytest.fixture(scope="module")
def family():
    return cml.size(DriverSpec())


def small_cells(family):
    reference = swing_ref.circuit(family.reference)
    buffer = cml.buffer_circuit(family)
    return {"swing_ref": (reference, plans.swing_ref_currents(family.reference, reference)),
            "cml_buf": (buffer, plans.cml_buf_currents(family, buffer))}


def trio() -> Subcircuit:
    """Two halves of a large device about a small one, and a resistor."""
    circuit = Subcircuit("trio", ["VCC", "GND"])
    circuit.add("a", kit.NPN, {"c": "VCC", "b": "VCC", "e": "E", "bn": "GND"}, "g", Nx=4)
    circuit.add("m", kit.NPN, {"c": "VCC", "b": "VCC", "e": "E", "bn": "GND"}, "g", Nx=1)
    circuit.add("b", kit.NPN, {"c": "VCC", "b": "VCC", "e": "E", "bn": "GND"}, "g", Nx=4)
    circuit.add("r", kit.RPPD, {"1": "E", "2": "GND", "bn": "GND"}, "g", w=1e-6, l=4e-6, b=0)
    return circuit


TRIO = Plan("trio", (("XRr",), ("XQa", "XQm", "XQb")), (Matched(("XQa", "XQm", "XQb"), ("XQm",)),))
TRIO_CURRENTS = {"VCC": 1e-4, "GND": 1e-4, "E": 1e-4}


@pytest.fixture(scope="module", params=["swing_ref", "cml_buf"])
def built(request, family, tmp_path_factory):
    circuit, currents = small_cells(family)[request.param]
    plan = plans.PLANS[circuit.name](circuit)
    path = tmp_path_factory.mktemp(circuit.name) / f"{circuit.name}.gds"
    drawn, report = cell.write(circuit, plan, currents, path)
    found = db.Layout()
    found.read(str(path))
    return circuit, plan, drawn, found


def test_plan_order_is_symmetric():
    cell.check_order(trio(), TRIO)


@pytest.mark.parametrize("row", [("XQm", "XQa", "XQb"), ("XQa", "XQb", "XQm")])
def test_plan_off_its_centre_fails(row):
    plan = replace(TRIO, rows=(("XRr",), row))
    with pytest.raises(PlanError, match="middle"):
        cell.check_order(trio(), plan)


def test_mirrored_devices_of_two_sizes_fail():
    plan = Plan("trio", TRIO.rows, (Matched(("XQa", "XQm", "XQb")),))
    circuit = trio()
    circuit.devices[2] = replace(circuit.devices[2], params={"Nx": 5})
    with pytest.raises(PlanError, match="differ in size"):
        cell.check_order(circuit, plan)


def test_group_over_two_rows_fails():
    plan = Plan("trio", (("XRr", "XQa"), ("XQm", "XQb")), (Matched(("XQa", "XQm", "XQb"), ("XQm",)),))
    with pytest.raises(PlanError, match="2 rows"):
        cell.check_order(trio(), plan)


def test_device_left_out_fails():
    with pytest.raises(PlanError, match="does not place XRr"):
        cell.placed(trio(), replace(TRIO, rows=(("XQa", "XQm", "XQb"),)))


def test_device_placed_twice_fails():
    with pytest.raises(PlanError, match="places XQa twice"):
        cell.placed(trio(), replace(TRIO, rows=(("XRr", "XQa"), ("XQa", "XQm", "XQb"))))


def test_device_not_in_the_circuit_fails():
    with pytest.raises(PlanError, match="has no device XQz"):
        cell.placed(trio(), replace(TRIO, rows=(("XRr", "XQz"), ("XQa", "XQm", "XQb"))))


def test_shared_name_needs_the_instance(family):
    circuit = cml.buffer_circuit(family)
    with pytest.raises(PlanError, match="2 devices named t0"):
        cell.resolve(circuit, "t0")
    assert cell.resolve(circuit, "XRt0").model == kit.RPPD


def test_net_without_current_fails():
    currents = dict(TRIO_CURRENTS)
    del currents["E"]
    with pytest.raises(PlanError, match="no design current for the nets E"):
        cell.build(trio(), TRIO, currents)


def test_drawn_trio_is_symmetric_and_a_shifted_device_fails():
    circuit = trio()
    drawn = cell.build(circuit, TRIO, TRIO_CURRENTS)
    cell.check_drawn(circuit, TRIO, drawn)
    drawn.boxes["XQb"] = drawn.boxes["XQb"].moved(0.01, 0.0)
    with pytest.raises(PlanError, match="XQa|XQb"):
        cell.check_drawn(circuit, TRIO, drawn)


def test_every_device_is_drawn_once(built):
    circuit, plan, drawn, found = built
    assert sorted(drawn.boxes) == sorted(device.instance for device in circuit.devices)
    pcells = {"npn13G2": kit.NPN, "rppd": kit.RPPD, "nmosHV": kit.NMOS_HV, "pmosHV": kit.PMOS_HV, "cmim": kit.CMIM}
    counted = {}
    for instance in found.top_cell().each_inst():
        for child in instance.cell.each_inst():
            model = pcells.get(child.cell.basic_name())
            if model:
                counted[model] = counted.get(model, 0) + 1
    expected = {}
    for device in circuit.devices:
        expected[device.model] = expected.get(device.model, 0) + 1
    assert counted == expected


def test_matched_groups_are_symmetric(built):
    circuit, plan, drawn, _ = built
    assert plan.matched
    cell.check_drawn(circuit, plan, drawn)


def test_every_port_is_labelled_on_metal(built):
    circuit, _, _, found = built
    top = found.top_cell()
    labelled = {}
    for metal in STACK:
        text = found.find_layer(*layer(f"{metal}.text"))
        drawing = found.find_layer(*layer(metal))
        if text is None or drawing is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(drawing))
        for shape in top.shapes(text).each():
            point = db.Box(shape.text.trans.disp.to_p(), shape.text.trans.disp.to_p()).enlarged(1, 1)
            labelled[shape.text.string] = not (shapes & db.Region(point)).is_empty()
    assert sorted(labelled) == sorted(circuit.ports)
    assert all(labelled.values())


def test_wide_lines_keep_their_space(built):
    circuit, _, _, found = built
    assert [str(finding) for finding in spacing.check_cell(found.cell(circuit.name))] == []


def test_picture_lists_every_row():
    text = cell.picture(trio(), TRIO)
    lines = [line for line in text.splitlines() if line.startswith("|")]
    assert len(lines) == 4
    assert [text.strip() for text in lines[0].split("|")[1:4]] == ["a", "m", "b"]
    assert "Nx=4" in lines[1] and "Nx=1" in lines[1]
    assert "r" in lines[2] and "1.1 kΩ" in lines[3]


@pytest.mark.parametrize("lines", [["IPRE", "ISEL"], ["IPRE", "ISB", "ISEL"], ["IPRE", "ISB", "ISEL", "IX"]])
def test_swing_ref_plan_is_symmetric_for_any_number_of_lines(lines):
    reference = swing_ref.size(DriverSpec(), {line: ("buffer", 0.0) for line in lines})
    circuit = swing_ref.circuit(reference)
    plan = plans.swing_ref(circuit)
    cell.placed(circuit, plan)
    cell.check_order(circuit, plan)
    pmos = [row for row in plan.rows if "XMpa" in row][0]
    # every pmos of the two mirror gates shares the row; the start-up pull-up has a row of its own
    assert len(pmos) == sum(1 for device in circuit.devices if device.model == kit.PMOS_HV and device.nets["g"] != "GND")
    cell.build(circuit, plan, plans.swing_ref_currents(reference, circuit))


def test_odd_tail_of_the_buffer_fails(family):
    circuit = cml.buffer_circuit(family)
    circuit.devices = [device for device in circuit.devices if device.instance not in ("XQt1", "XRt1")]
    with pytest.raises(PlanError, match="1 tail devices"):
        plans.cml_buf(circuit)


def test_currents_cover_every_net(family):
    for circuit, currents in small_cells(family).values():
        assert circuit.nets() <= set(currents)
        assert currents["VCC"] >= max(value for net, value in currents.items() if net != "GND")

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from tats import kit  # noqa: E402
from tats.layout import (cap_cmim, layer, new_layout, npn13g2, ptap1, rppd, sg13_hv_nmos, sg13_hv_pmos, strap,  # noqa: E402
                         via_count, via_stack, wire_width)
from tats.layout.rules import STACK, VIA_CURRENT, metal  # noqa: E402

NPN = {"nets": {"C": "C", "B": "B", "E": "E"}, "currents": {"C": 1e-3, "B": 1e-5, "E": 1e-3}}
TWO = {"nets": {"PLUS": "P", "MINUS": "M"}, "current": 1e-4}


@pytest.fixture
def top():
    # The cell keeps no reference to its layout, which would be freed under it.
    layout = new_layout()
    yield layout.create_cell("top")
    del layout


def test_via_count_past_a_multiple():
    assert via_count(0.8e-3) == 2
    assert via_count(0.81e-3) == 3


def test_wire_width_past_a_limit():
    assert wire_width("Metal2", 0.4e-3) == pytest.approx(0.2)
    assert wire_width("Metal2", 0.41e-3) == pytest.approx(0.21)
    assert wire_width("Metal1", 0.1e-3) == pytest.approx(0.16)
    assert wire_width("TopMetal1", 30e-3) == pytest.approx(2.0)


def test_unknown_layer_raises():
    assert layer("Metal1.text") == (8, 25)
    with pytest.raises(KeyError):
        layer("Metal9")
    with pytest.raises(KeyError):
        wire_width("GatPoly", 1e-3)


@pytest.mark.parametrize("emitters", [0, 11])
def test_npn_emitter_count_out_of_range(top, emitters):
    with pytest.raises(ValueError):
        npn13g2(top, emitters, name="q", **NPN)


def test_npn_bars(top):
    small, large = npn13g2(top, 1, name="small", **NPN), npn13g2(top, 10, at=(30.0, 0.0), name="large", **NPN)
    assert small["C"].box.height() == pytest.approx(0.24)
    assert large["C"].box.height() == pytest.approx(0.44)
    assert large["B"].box.height() == pytest.approx(0.24)
    assert large["E"].layer == "Metal2"
    assert large["E"].box.height() == pytest.approx(1.555)
    assert large["E"].box.width() == pytest.approx(18.5)


def test_devices_report_every_terminal(top):
    mos = sg13_hv_nmos(top, 4.0, 0.45, 2, at=(60.0, 0.0), name="mos", nets={"D": "D", "G": "G", "S": "S"},
                       currents={"D": 1e-4, "G": 1e-6, "S": 1e-4})
    devices = [
        ("C B E", npn13g2(top, 10, orientation="R90", name="q", **NPN)),
        ("PLUS MINUS", rppd(top, 1.0, 4.0, at=(30.0, 0.0), name="r", **TWO)),
        ("PLUS MINUS", cap_cmim(top, 10.0, 10.0, at=(40.0, 0.0), name="c", **TWO)),
        ("D G S", mos),
        ("TIE", ptap1(top, at=(70.0, 0.0))),
    ]
    for names, device in devices:
        assert set(device.terminals) == set(names.split()), device.model
        assert all(not terminal.box.empty() for terminal in device.terminals.values())
    assert len(mos["S"].boxes) == 2 and len(mos["D"].boxes) == 1
    assert mos["G"].layer == "Metal1"


def test_via_stack_and_strap_counts(top):
    stack = via_stack(top, "Metal1", "Metal3", centre=(0.0, 0.0), net="A", current=1.7e-3)
    assert min(stack.vias.values()) >= 5
    device = npn13g2(top, 10, at=(20.0, 0.0), name="q", **NPN)
    emitter = strap(top, device["E"].box, "Metal2", 10e-3, net="E")
    assert emitter.layer == "Metal3" and emitter.vias >= 25
    assert emitter.box.height() == pytest.approx(5.0)


def test_ratings_are_the_kits():
    assert {name: metal(name).current_per_um for name in STACK} == kit.METAL_CURRENT_PER_UM
    assert VIA_CURRENT == kit.VIA_CURRENT


@pytest.mark.parametrize("width", [1.0, 3.62])
def test_rppd_head_is_as_narrow_as_the_kit_says(top, width):
    device = rppd(top, width, 4.0, name="r", **TWO)
    for terminal in ("PLUS", "MINUS"):
        assert device[terminal].box.width() == pytest.approx(width - kit.RPPD_HEAD_METAL_INSET * 1e6, abs=1e-6)


def test_pmos_has_its_own_well_tie(top):
    mos = sg13_hv_pmos(top, 20.0, 2.0, 2, name="p", nets={"D": "D", "G": "G", "S": "VCC", "B": "VCC"},
                       currents={"D": 1e-4, "G": 1e-6, "S": 1e-4})
    assert set(mos.terminals) == {"D", "G", "S", "B"}
    assert mos["G"].layer == "Metal1" and mos["B"].layer == "Metal1"
    layout = top.layout()
    well = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("NWell")))).merged()
    oxide = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("ThickGateOx"))))
    tie = [instance for instance in top.each_inst() if instance.cell.name.startswith("ntap1")]
    assert len(tie) == 1 and len(well) == 1
    active = db.Region(tie[0].cell.begin_shapes_rec(layout.find_layer(*layer("Activ")))).transformed(tie[0].cell_inst.trans)
    assert active.bbox().width() * layout.dbu >= 1.0
    assert (active - well).is_empty()
    assert oxide.separation_check(active, round(0.27 / layout.dbu)).is_empty()
    assert (oxide & active).is_empty()
    assert mos.bbox.contains(tie[0].dbbox().center())


def test_pmos_shorter_than_its_least_length_fails(top):
    with pytest.raises(ValueError, match="l >= 0.4"):
        sg13_hv_pmos(top, 2.0, 0.39, 1, name="p", nets={"D": "D", "G": "G", "S": "S", "B": "S"},
                     currents={"D": 1e-4, "G": 1e-6, "S": 1e-4})


def test_pcell_library_preprocesses_in_a_folder_of_its_own(tmp_path):
    # A folder where the kit's fixed preprocessing file would go makes a write to that name fail, as a build
    # running beside this one does when it removes the file first.
    import os
    import subprocess

    (tmp_path / "via_stack_code_pre.py").mkdir()
    result = subprocess.run([sys.executable, "-c", "from tats.layout import pcells; pcells.library()"],
                            env=dict(os.environ, TMPDIR=str(tmp_path),
                                     PYTHONPATH=str(Path(__file__).resolve().parents[1] / "src")),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["via_stack_code_pre.py"]

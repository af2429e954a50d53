import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from wide_space import CASES  # noqa: E402

from tats.layout import floorplan, index, new_layout, spacing  # noqa: E402
from tats.sizing import output_stage  # noqa: E402
from tats.spec import DriverSpec  # noqa: E402


def write(path: Path, metal: str, boxes, top: str = "case") -> Path:
    layout = new_layout()
    cell = layout.create_cell(top)
    for box in boxes:
        cell.shapes(index(layout, metal)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name, metal, boxes, broken", CASES, ids=[case[0] for case in CASES])
def test_case(tmp_path, name, metal, boxes, broken):
    found = spacing.check(write(tmp_path / f"{name}.gds", metal, boxes))
    assert sorted(finding.rule.name for finding in found) == sorted(broken)


def test_rules_take_the_deck_values():
    by_name = {rule.name: rule for rule in spacing.rules()}
    assert (by_name["M1.e"].width, by_name["M1.e"].run, by_name["M1.e"].space) == (0.3, 1.0, 0.22)
    assert (by_name["M3.e"].width, by_name["M3.e"].run, by_name["M3.e"].space) == (0.39, 1.0, 0.24)
    assert (by_name["M4.f"].width, by_name["M4.f"].run, by_name["M4.f"].space) == (10.0, 10.0, 0.6)
    assert len(by_name) == 10


def test_finding_names_rule_count_and_places(tmp_path):
    boxes = [(0, 0, 5, 0.6), (0, 0.815, 5, 1.415), (10, 0, 15, 0.6), (10, 0.815, 15, 1.415)]
    (finding,) = spacing.check(write(tmp_path / "two.gds", "Metal1", boxes))
    assert [(point.x, point.y) for point in finding.places] == [(2.5, 0.7075), (12.5, 0.7075)]
    assert str(finding).startswith("M1.e: 2 of 'Min. space beside a line wider than 0.3 um")


def test_breach_in_a_subcell_is_found(tmp_path):
    layout = new_layout()
    top, sub = layout.create_cell("case"), layout.create_cell("sub")
    sub.shapes(index(layout, "Metal2")).insert(db.DBox(0, 0, 5, 0.4))
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(0, 0.635))))
    top.shapes(index(layout, "Metal2")).insert(db.DBox(0, 0, 5, 0.4))
    layout.write(str(tmp_path / "sub.gds"))
    assert [finding.rule.name for finding in spacing.check(tmp_path / "sub.gds", "case")] == ["M2.e"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="no GDS"):
        spacing.check(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(spacing.SpacingError, match="not a readable GDS"):
        spacing.check(path)


def test_unknown_cell_fails(tmp_path):
    path = write(tmp_path / "case.gds", "Metal1", [(0, 0, 5, 0.6)])
    with pytest.raises(spacing.SpacingError, match="no cell 'nocell'"):
        spacing.check(path, "nocell")


def test_two_top_cells_need_a_name(tmp_path):
    layout = new_layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(index(layout, "Metal1")).insert(db.DBox(0, 0, 5, 0.6))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(spacing.SpacingError, match="2 top cells"):
        spacing.check(tmp_path / "two.gds")


def test_ldd_out_keeps_the_space_beside_wide_lines(tmp_path):
    path = tmp_path / "ldd_out.gds"
    floorplan.write(output_stage.size(DriverSpec()), path)
    assert [str(finding) for finding in spacing.check(path, "ldd_out")] == []

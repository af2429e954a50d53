from pathlib import Path

import pytest

from tats import characterise, kit
from tats.sim import SimulationError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ldd.limits.toml"
TABLE = kit.TABLE_FILE.read_text()

# the architecture's probe of the model, section "The breakdown bound"
HAND_VSAT = {
    ("typ", 27.0): {0.5e-3: 0.13, 1.0e-3: 0.18, 2.0e-3: 0.29, 3.0e-3: 0.40},
    ("wcs", 125.0): {0.5e-3: 0.17, 1.0e-3: 0.22, 2.0e-3: 0.34, 3.0e-3: 0.46},
    ("bcs", -40.0): {0.5e-3: 0.11, 1.0e-3: 0.15, 2.0e-3: 0.24, 3.0e-3: 0.34},
}


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "npn13g2.csv"
    path.write_text(text)
    return path


def rows() -> list[str]:
    return TABLE.splitlines()[3:]


def test_committed_table_covers_every_corner_and_current():
    table = kit.read_table()
    assert set(table) == {(corner.hbt, corner.temp) for corner in kit.CORNERS.values()}
    for points in table.values():
        assert [point.current_per_emitter for point in points] == list(kit.TABLE_CURRENTS)


def test_vsat_at_a_table_point_is_the_table_value():
    assert kit.vsat(1e-3, "typ", 27.0) == 0.1805
    assert kit.vsat(3.5e-3, "wcs", 125.0) == 0.5174


def test_vsat_is_linear_in_current_between_table_points():
    middle = kit.vsat(1.25e-3, "bcs", -40.0)
    assert middle == pytest.approx((kit.vsat(1e-3, "bcs", -40.0) + kit.vsat(1.5e-3, "bcs", -40.0)) / 2, abs=1e-12)


@pytest.mark.parametrize("current", [0.25e-3, 3.5e-3])
def test_vsat_at_the_ends_of_the_table_passes(current):
    assert 0 < kit.vsat(current, "typ", 27.0) < 1.0


@pytest.mark.parametrize("current", [0.2499e-3, 3.5001e-3, 0.0, -1e-3, float("nan")])
def test_vsat_outside_the_table_fails(current):
    with pytest.raises(kit.KitError, match="no npn13G2 Vsat"):
        kit.vsat(current, "typ", 27.0)


@pytest.mark.parametrize("hbt, temp", [("nokit", 27.0), ("typ", 125.0), ("wcs", 27.0)])
def test_vsat_of_an_unknown_corner_fails(hbt, temp):
    with pytest.raises(kit.KitError, match="no npn13G2 data"):
        kit.vsat(1e-3, hbt, temp)


def test_row_order_does_not_matter(tmp_path):
    head = TABLE.splitlines()[:3]
    reversed_table = write(tmp_path, "\n".join(head + rows()[::-1]) + "\n")
    for corner in kit.CORNERS.values():
        assert kit.vsat(1.2e-3, corner.hbt, corner.temp, reversed_table) == kit.vsat(1.2e-3, corner.hbt, corner.temp)


def test_missing_table_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no npn13G2 table"):
        kit.vsat(1e-3, "typ", 27.0, tmp_path / "absent.csv")


def test_empty_table_fails(tmp_path):
    with pytest.raises(kit.KitError, match="empty"):
        kit.read_table(write(tmp_path, ""))


def garbled_forms() -> dict[str, tuple[str, str]]:
    lines = TABLE.splitlines()
    first_row = lines[3]
    without_vsat = [line.rsplit(",", 1)[0] if not line.startswith("#") else line for line in lines]
    return {
        "hand-edited first line": (TABLE.replace(kit.TABLE_HEADER, "# vsat table"), "does not start with"),
        "no first line": ("\n".join(lines[1:]), "does not start with"),
        "bad number": (TABLE.replace(first_row, first_row[:-1] + "o"), "not a number"),
        "not a finite number": (TABLE.replace(first_row, first_row.rsplit(",", 1)[0] + ",nan"), "not a finite"),
        "missing column": ("\n".join(without_vsat), "no column line"),
        "missing field": (TABLE.replace(first_row, first_row.rsplit(",", 1)[0]), "fields"),
        "row dropped": (TABLE.replace(first_row + "\n", ""), "26 rows, not 27"),
        "row repeated": (TABLE.replace(lines[4], first_row), "repeats"),
        "unknown corner": (TABLE.replace(first_row, first_row.replace("typ,27,", "typ,26,")), "not a corner"),
        "unknown current": (TABLE.replace(first_row, first_row.replace(",0.25,", ",0.3,")), "not one of"),
        "impossible Vsat": (TABLE.replace(first_row, first_row.rsplit(",", 1)[0] + ",-0.1"), "impossible"),
    }


@pytest.mark.parametrize("form", list(garbled_forms()))
def test_garbled_table_fails(form, tmp_path):
    text, message = garbled_forms()[form]
    assert text != TABLE
    with pytest.raises(kit.KitError, match=message):
        kit.vsat(1e-3, "typ", 27.0, write(tmp_path, text))


def test_table_agrees_with_the_sizing_vbe_and_beta_tables():
    for key, points in kit.read_table().items():
        by_current = {point.current_per_emitter: point for point in points}
        for current, vbe in kit.VBE_TABLE[key].items():
            if current in by_current:
                assert by_current[current].vbe == pytest.approx(vbe, abs=5e-3)
        for current, beta in kit.BETA_TABLE[key].items():
            if current in by_current:
                assert by_current[current].beta == pytest.approx(beta, rel=0.10)


def test_table_agrees_with_the_architecture_probe_within_30_mv():
    for (hbt, temp), figures in HAND_VSAT.items():
        for current, vsat in figures.items():
            assert kit.vsat(current, hbt, temp) == pytest.approx(vsat, abs=0.030)


def test_table_matches_a_fresh_ngspice_run(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    point = characterise.characterise_point(kit.CORNERS["tt"], 1e-3, tmp_path, LIMITS)
    committed = next(p for p in kit.read_table()[("typ", 27.0)] if p.current_per_emitter == 1e-3)
    assert point.vsat == pytest.approx(committed.vsat, abs=5e-3)
    assert point.vbe == pytest.approx(committed.vbe, abs=5e-3)
    assert point.beta == pytest.approx(committed.beta, rel=0.01)


def test_generated_text_reads_back(tmp_path):
    points = [characterise.Point(corner.hbt, corner.temp, current, 0.9, 500.0, 0.2)
              for corner in kit.CORNERS.values() for current in kit.TABLE_CURRENTS]
    path = write(tmp_path, characterise.table_text(points))
    assert path.read_text().splitlines()[0] == kit.TABLE_HEADER
    assert kit.vsat(2.2e-3, "wcs", 125.0, path) == pytest.approx(0.2)


def test_limits_corner_that_differs_from_the_kit_fails(tmp_path):
    limits = tmp_path / "ldd.limits.toml"
    limits.write_text(LIMITS.read_text().replace("temp = -40", "temp = -45"))
    with pytest.raises(characterise.CharacteriseError, match="fast_cold"):
        characterise.characterise_point(kit.CORNERS["fast_cold"], 1e-3, tmp_path / "run", limits)


def test_current_out_of_the_base_sweep_fails(tmp_path, monkeypatch):
    # a sweep that stops at a tenth of the needed base current finds no crossing
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    monkeypatch.setattr(characterise, "LEAST_BETA", 10 * kit.BETA_TABLE[("typ", 27.0)][1e-3])
    with pytest.raises(SimulationError):
        characterise.characterise_point(kit.CORNERS["tt"], 1e-3, tmp_path, LIMITS)

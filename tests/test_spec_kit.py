import math
import os
import re
import shutil
from pathlib import Path

import pytest

from tats import kit, spec

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ldd.limits.toml"


def test_limits_file_gives_the_load_and_breakdown_limits():
    driver = spec.from_limits(LIMITS)
    assert driver.breakdown.bvceo == 1.4
    assert driver.breakdown.icmax_emitter == 3.5e-3
    assert driver.load.rterm == 50 and driver.load.rmatch == 45
    assert driver.modulation.iset_max == 300e-6
    assert driver.modulation.imod_min == pytest.approx(30e-3)
    assert (driver.supply.vcc_min, driver.supply.vcc_max) == (3.135, 3.465)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no limits file"):
        spec.from_limits(tmp_path / "absent.toml")


def test_garbled_limits_file_fails(tmp_path):
    garbled = tmp_path / "ldd.limits.toml"
    garbled.write_text(LIMITS.read_text()[:300] + "\n[[corner\n")
    with pytest.raises(spec.SpecError, match="not TOML"):
        spec.from_limits(garbled)


def test_limits_file_without_a_parameter_fails(tmp_path):
    cut = tmp_path / "ldd.limits.toml"
    cut.write_text(LIMITS.read_text().replace("bvceo = 1.4, ", ""))
    with pytest.raises(spec.SpecError):
        spec.from_limits(cut)


def test_limits_file_of_another_kit_fails(tmp_path):
    other = tmp_path / "ldd.limits.toml"
    other.write_text(LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(kit.KitError, match="nokit"):
        spec.from_limits(other)


def test_driver_spec_refuses_another_kit():
    with pytest.raises(kit.KitError):
        spec.DriverSpec(kit="nokit")


@pytest.mark.parametrize("nx", [0, 11, 2.0, None])
def test_nx_out_of_range_fails(nx):
    with pytest.raises(kit.KitError):
        kit.check_nx(nx)


@pytest.mark.parametrize("nx", [1, 10])
def test_nx_at_the_ends_passes(nx):
    assert kit.check_nx(nx) == nx


def test_vbe_follows_the_diode_law_between_table_points():
    low, high = kit.vbe(75e-6), kit.vbe(1e-3)
    middle = kit.vbe(math.sqrt(75e-6 * 1e-3))
    assert middle == pytest.approx((low + high) / 2, abs=1e-6)
    assert kit.vbe(2e-3) > high


def test_vbe_needs_a_known_corner_and_a_positive_current():
    with pytest.raises(kit.KitError):
        kit.vbe(1e-3, "nokit", 27.0)
    with pytest.raises(kit.KitError):
        kit.vbe(0.0)


def test_rppd_resistance_against_ngspice():
    # the kit's rppd model in ngspice gave 583.93 and 2619.5 ohm at typ, 27 C (w=1u l=2u, w=2u l=20u)
    assert kit.rppd_resistance(1e-6, 2e-6) == pytest.approx(583.93, rel=0.01)
    assert kit.rppd_resistance(2e-6, 20e-6) == pytest.approx(2619.5, rel=0.01)


def test_rppd_below_minimum_width_fails():
    with pytest.raises(kit.KitError):
        kit.rppd_resistance(0.49e-6, 2e-6)
    assert kit.rppd_resistance(0.5e-6, 2e-6) > 0


def test_rppd_length_inverts_resistance():
    length = kit.rppd_length(1000.0, 1e-6)
    assert kit.rppd_resistance(1e-6, length) == pytest.approx(1000.0, rel=0.002)
    with pytest.raises(kit.KitError):
        kit.rppd_length(50.0, 1e-6)


@pytest.mark.parametrize("current, width", [(3.58e-3, 3.62e-6), (3.581e-3, 3.63e-6), (-3.58e-3, 3.62e-6)])
def test_rppd_width_for_a_current_past_a_step(current, width):
    # 1 mA/um of Metal1 head, the head 0.04 um narrower than the resistor, on a 10 nm step
    assert kit.rppd_width_for(current) == pytest.approx(width, abs=1e-12)
def test_rppd_temperature_coefficients_by_hand():
    # body 260 * 5 / (9.195 + 0.006) ohm at tc1 170 ppm/K and tc2 0.4 ppm/K2, heads 2 * 35 / 9.195 ohm at -950 ppm/K
    body, heads = 260 * 5 / 9.201, 70 / 9.195
    assert kit.rppd_resistance(9.195e-6, 5e-6) == pytest.approx(body + heads, rel=1e-6)
    rise = 98.0
    hot = body * (1 + 170e-6 * rise + 0.4e-6 * rise ** 2) + heads * (1 - 950e-6 * rise)
    assert kit.rppd_resistance(9.195e-6, 5e-6, temp=125.0) == pytest.approx(hot, rel=1e-6)


MAGIC_EXTRACTION = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
# Magic's names for the routing layers and cuts of the stack
MAGIC_NAMES = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
               "metal6": "TopMetal1", "via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4", "via5": "TopVia1"}
# Magic's variant of each interconnect corner
MAGIC_VARIANTS = {"typ": "()", "high": "(hrhc)", "low": "(lrhc)"}


def magic_figures(variant: str) -> dict[str, float]:
    """Sheet (ohm/sq) and cut (ohm) resistances of one variant of the kit's Magic extraction rules."""
    found = {}
    chosen = False
    for line in MAGIC_EXTRACTION.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            chosen = len(words) > 1 and variant in words[1].split(",")
            continue
        if not chosen:
            continue
        matched = re.fullmatch(r"resist\s+\(allm\d\)/(metal\d)\s+(\d+)", line.strip())
        if matched is None:
            matched = re.fullmatch(r"contact\s+(via\d)\s+(\d+)", line.strip())
        if matched and matched.group(1) in MAGIC_NAMES:
            found.setdefault(MAGIC_NAMES[matched.group(1)], int(matched.group(2)) / 1000)
    return found


@pytest.mark.parametrize("corner", ["typ", "high", "low"])
def test_interconnect_figures_are_the_kits(corner):
    found = magic_figures(MAGIC_VARIANTS[corner])
    assert found == kit.METAL_SHEET[corner] | kit.CUT_RESISTANCE[corner]


def test_typical_interconnect_figures_match_the_kits_technology_file():
    text = (MAGIC_EXTRACTION.parents[1] / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    for name, sheet in kit.METAL_SHEET["typ"].items():
        assert sheet == pytest.approx(float(re.search(rf"CONDUCTOR {name}\s.*RPSQ=([\d.]+)", text).group(1)))
    for name, cut in kit.CUT_RESISTANCE["typ"].items():
        assert cut == pytest.approx(float(re.search(rf"VIA {name}\s.*RPV=([\d.]+)", text).group(1)))


def test_interconnect_by_temperature():
    # Metal2 at 3500 ppm/K: 0.088 ohm/sq is 0.088 * (1 + 3500e-6 * 98) at 125 C; a cut has no coefficient of its own
    assert kit.sheet_resistance("Metal2", temp=125.0) == pytest.approx(0.088 * 1.343)
    assert kit.cut_resistance("Via1", temp=125.0) == 9.0
    assert kit.cut_resistance("Via1", temp=125.0, tc1=1e-3) == pytest.approx(9.0 * 1.098)


@pytest.mark.parametrize("name, corner", [("Metal9", "typ"), ("Metal2", "nokit")])
def test_unknown_metal_or_corner_fails(name, corner):
    with pytest.raises(kit.KitError):
        kit.sheet_resistance(name, corner)
    with pytest.raises(kit.KitError):
        kit.cut_resistance(name.replace("Metal", "Via"), corner)

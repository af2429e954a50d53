import math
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

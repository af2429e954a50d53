import pytest

from tats.sim import SimulationError, spice_includes


def test_configuration_without_spice_includes_none(tmp_path):
    configuration = tmp_path / "ldd.toml"
    configuration.write_text('name = "ldd"\n')
    assert spice_includes(configuration) == []


def test_a_missing_included_file_fails(tmp_path):
    configuration = tmp_path / "ldd.toml"
    configuration.write_text('[spice]\ninclude = ["benches/no_such_model.lib"]\n')
    with pytest.raises(SimulationError, match="no_such_model.lib"):
        spice_includes(configuration)

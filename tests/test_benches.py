from pathlib import Path

import pytest

from tats import benches, kit, measure, spec, stimulus
from tats.circuit import Subcircuit
from tats.waves import MeasureError
from tats.sim import SimulationError, run
from tats.sizing import cml, output_stage, swing_ref
from tats.spec import DriverSpec

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ldd.limits.toml"
FIXTURE = ROOT / "tests" / "cases" / "headroom_fixture.spice"


@pytest.fixture(scope="module")
def stage():
    return output_stage.size(DriverSpec())


@pytest.fixture(scope="module")
def cell(stage):
    return output_stage.circuit(stage)


def fixture_cell(order: str) -> Subcircuit:
    cell = Subcircuit("ldd_out", list(output_stage.PORTS))
    for name in order:
        upper = name.upper()
        cell.add(name, kit.NPN, {"c": f"C{upper}", "b": f"B{upper}", "e": f"E{upper}", "bn": "GND"}, "fixture", Nx=1)
    return cell


def test_headroom_measures_every_npn_of_the_design(cell, tmp_path):
    figures = run(benches.headroom(cell), cell.spice("tats netlist"), LIMITS, "tt", tmp_path, post=measure.headroom_run)
    measured = {line.split()[0] for line in (tmp_path / "headroom_devices.txt").read_text().splitlines()}
    assert measured == {d.instance.lower() for d in cell.devices if d.model == kit.NPN}
    assert 0.3 < figures["vce_min_v"] < figures["vce_max_v"] < 1.4


def fixture_operating_points(folder: Path) -> dict[str, tuple[float, float]]:
    """VCE and IC of each fixture device from a plain operating point, a second simulation."""
    lines = ["fixture operating points", "xdut vcc 0 iset inp inn outp outn vrep vccl ldd_out", "Vcc vcc 0 3.3",
             ".control", "op"]
    for name in "abcd":
        lines += [f"let vce_{name} = v(xdut.c{name}) - v(xdut.e{name})",
                  f"let ic_{name} = @q.xdut.xq{name}.qnpn13g2[ic]",
                  f'echo "vce_{name} = $&vce_{name}"', f'echo "ic_{name} = $&ic_{name}"']
    lines += [".endc", ".end"]
    figures = run("\n".join(lines) + "\n", FIXTURE.read_text(), LIMITS, "tt", folder)
    return {name: (figures[f"vce_{name}"], figures[f"ic_{name}"]) for name in "abcd"}


@pytest.mark.parametrize("order", ["abcd", "dcba"])
def test_headroom_picks_least_conducting_and_greatest_of_all(order, tmp_path):
    points = fixture_operating_points(tmp_path / "op")
    # b carries 9 uA, just under the 10 uA that counts as conducting, and has the lowest VCE of all
    assert points["b"][1] < measure.CONDUCTING < points["a"][1]
    assert points["b"][0] == min(vce for vce, _ in points.values())
    conducting = [vce for vce, ic in points.values() if ic >= measure.CONDUCTING]
    fixture = FIXTURE.read_text()
    if order == "dcba":
        body, ends = fixture.rsplit(".ends", 1)
        head, *blocks = body.split("\n* ")
        fixture = "\n* ".join([head, *reversed(blocks)]) + "\n.ends" + ends
    figures = run(benches.headroom(fixture_cell(order)), fixture, LIMITS, "tt", tmp_path / "bench",
                  post=measure.headroom_run)
    assert figures["vce_min_v"] == pytest.approx(min(conducting), abs=1e-3)
    assert figures["vce_max_v"] == pytest.approx(max(vce for vce, _ in points.values()), abs=1e-3)


def test_headroom_without_its_raw_file_fails(tmp_path):
    deck = benches.headroom(fixture_cell("abcd")).replace("write headroom.raw", "")
    with pytest.raises(MeasureError, match="no headroom.raw"):
        run(deck, FIXTURE.read_text(), LIMITS, "tt", tmp_path, post=measure.headroom_run)


def test_headroom_with_a_garbled_raw_file_fails(tmp_path):
    run(benches.headroom(fixture_cell("abcd")), FIXTURE.read_text(), LIMITS, "tt", tmp_path, post=measure.headroom_run)
    raw = tmp_path / "headroom.raw"
    raw.write_text(raw.read_text().replace("Values:", "Values:\n garbled", 1))
    with pytest.raises(MeasureError):
        measure.headroom_run(tmp_path)


def test_headroom_without_a_device_current_fails(tmp_path):
    run(benches.headroom(fixture_cell("abcd")), FIXTURE.read_text(), LIMITS, "tt", tmp_path, post=measure.headroom_run)
    fixture = (tmp_path / "dut.spice").read_text().replace("XQd CD BD ED GND npn13G2 Nx=1",
                                                           "XQd CD BD ED GND npn13G2 Nx=1\nXQe CD BD ED GND npn13G2 Nx=1")
    (tmp_path / "dut.spice").write_text(fixture)
    with pytest.raises(MeasureError, match="xqe"):
        measure.headroom_run(tmp_path)


def test_imod_matches_the_sizing_model(cell, stage, tmp_path):
    figures = run(benches.imod(cell), cell.spice("tats netlist"), LIMITS, "tt", tmp_path)
    assert figures["full_ma"] == pytest.approx(1e3 * stage.amplitude["tt"], rel=0.02)
    assert figures["zero_ma"] < 0.01
    assert figures["monotonic"] == 1


def test_imod_sees_swapped_data_as_negative(cell, tmp_path):
    swapped = cell.spice("tats netlist").replace(" INN TAIL ", " SWAP TAIL ").replace(" INP TAIL ", " INN TAIL ")
    swapped = swapped.replace(" SWAP TAIL ", " INP TAIL ")
    figures = run(benches.imod(cell), swapped, LIMITS, "tt", tmp_path)
    assert figures["full_ma"] < -25


def test_headroom_refuses_a_cell_with_hierarchy():
    netlist = FIXTURE.read_text().replace("XQa CA BA EA GND npn13G2 Nx=1", "XQa CA BA EA GND inner")
    with pytest.raises(MeasureError, match="inner"):
        measure.subcircuit(netlist)


def test_headroom_reads_the_extracted_form_of_a_device():
    ports, devices = measure.subcircuit(".subckt ldd_out A GND\nX81 tail bl emitter___ GND npn13g2 nx=10\n"
                                        "X0 emitter___ GND GND rppd l=5u w=9.165u b=0\n.ends\n")
    assert ports == ["a", "gnd"]
    assert devices == [measure.Bipolar("x81", "tail", "bl", "emitter___")]


def test_reference_load_fragment_names_its_generator_and_loads_both_outputs():
    fragment = benches.reference_load()
    assert fragment.splitlines()[0].startswith("*") and "generated by tats benches" in fragment.splitlines()[0]
    for side in "pn":
        assert f"Xlaser_{side} junction_{side} light_{side} tucker_laser" in fragment
        assert f"Rterm_{side} pkg_{side} vt {{rterm}}" in fragment
    assert "Ibias" not in fragment


def test_every_bench_includes_the_one_reference_load(cell):
    include = f".include $ROOT/benches/{benches.LOAD_FRAGMENT}"
    for deck in (benches.imod(cell), benches.headroom(cell), benches.breakdown(cell), benches.eye(cell)):
        lines = deck.splitlines()
        assert lines.count(include) == 1
        assert not any(line.startswith(("Cpad", "Lpkg", "Tline", "Xlaser", "Dlaser")) for line in lines)


def test_static_check_frame_carries_the_laser_and_load_inline(cell):
    frame = "\n".join(benches._frame(cell, inline=True))
    assert "$ROOT" not in frame and ".subckt tucker_laser" in frame and benches.reference_load() in frame


def _data_steps(deck: str) -> list[tuple[str, str]]:
    source = deck.split("Vbit bit 0 pwl(", 1)[1].split(")", 1)[0].replace("\n+", " ")
    words = source.split()
    return list(zip(words[0::2], words[1::2]))


def test_eye_deck_sends_the_lead_in_pattern_and_lead_out_after_the_settling(cell):
    from tats import eye

    deck = benches.eye(cell)
    steps = _data_steps(deck)
    # low at the operating point, high from the first picosecond through the settling
    assert steps[0] == ("0", "0") and steps[1] == ("1e-12", "1")
    bits = stimulus.LEAD_IN + stimulus.PATTERN + stimulus.LEAD_OUT
    bitrate = 2.5e9
    times = [eval(time.strip("{}").replace("bitrate", repr(bitrate))) for time, _ in steps[2:]]
    levels = [level for _, level in steps[2:]]
    for index, bit in enumerate(bits):
        middle = stimulus.SETTLING + (index + 0.5) / bitrate
        previous = [level for time, level in zip(times, levels) if time <= middle]
        assert previous[-1] == bit, f"bit {index}"
    assert f".csparam stop = {{{stimulus.SETTLING:g}+{len(bits)}/bitrate}}" in deck
    assert "write eye.raw" in deck and "iset vset iset {iset_max}" in deck.lower()


def test_only_the_imod_sweep_takes_the_higher_iteration_limit(cell):
    assert ".options itl2=500" in benches.imod(cell).splitlines()
    for deck in (benches.headroom(cell), benches.breakdown(cell), benches.eye(cell),
                 "\n".join(benches._frame(cell, inline=True))):
        assert "itl2" not in deck


# swing reference and CML buffer

@pytest.fixture(scope="module")
def family():
    return cml.size(spec.from_limits(LIMITS))


@pytest.fixture(scope="module")
def swing_cells(family):
    return swing_ref.circuit(family.reference), cml.buffer_circuit(family)


def instances(deck: str) -> dict[str, list[str]]:
    return {words[0]: words[1:] for words in (line.split() for line in deck.splitlines()) if words
            and words[0].startswith("x")}


@pytest.mark.parametrize("bench", ["swing", "startup"])
def test_swing_decks_instantiate_the_cells_by_name_and_sense_the_first_line(swing_cells, bench):
    reference, buffer = swing_cells
    deck = getattr(benches, bench)(reference, buffer, 0.3)
    assert deck.splitlines()[0].startswith(f"{bench} bench:") and "generated by tats benches" in deck.splitlines()[0]
    found = instances(deck)
    assert found["xref"] == ["vcc", "0", "ipre", "isb", "isel", "swing_ref"]
    assert [found[name][-1] for name in ("xa", "xb", "xc")] == ["cml_buf"] * 3
    assert "Vline ipre line 0" in deck.splitlines()
    # IREF of the first buffer is the sensed line, the others take the second and third lines
    assert [found[name][2] for name in ("xa", "xb", "xc")] == ["line", "isb", "isel"]
    assert found["xb"][3:5] == found["xa"][5:7] and found["xc"][3:5] == found["xb"][5:7]
    assert "Vina vcc ina 0" in deck and "Vinb vcc inb 0.3" in deck


def test_swing_deck_prints_its_figures(swing_cells):
    deck = benches.swing(*swing_cells, 0.3)
    for name in ("iref_ua", "swing_mv", "ramp_end_v"):
        assert f'echo "{name} = $&{name}"' in deck.splitlines()
    assert deck.count("dc Vcc 0.3 $&vramp $&vstep") == 2
    assert "alter Vina dc = 0.3" in deck and "alter Vinb dc = 0" in deck


def test_startup_deck_prints_its_figures(swing_cells):
    deck = benches.startup(*swing_cells, 0.3)
    for name in ("settled", "stop_us"):
        assert f'echo "{name} = $&{name}"' in deck.splitlines()
    assert "Vcc vcc 0 PWL(0 0 20u {vdd})" in deck.splitlines() and "tran 10n 25u 0 50n" in deck


@pytest.mark.parametrize("count, refused", [(2, True), (3, False)])
def test_swing_decks_refuse_a_reference_with_fewer_than_three_lines(swing_cells, count, refused):
    lines = dict(list(cml.LINES.items())[:count])
    reference = swing_ref.circuit(swing_ref.size(DriverSpec(), {port: (gate, 0.0) for port, gate in lines.items()}))
    for bench in (benches.swing, benches.startup):
        if refused:
            with pytest.raises(ValueError, match="needs three lines.*not 2"):
                bench(reference, swing_cells[1], 0.3)
        else:
            assert "xref vcc 0 ipre isb isel swing_ref" in bench(reference, swing_cells[1], 0.3)


def test_swing_bench_matches_the_swing_equation(family, swing_cells, tmp_path):
    # On the schematic at tt. The simulated line carries 2.5 % more than the equations give: Q3's VBE is
    # 0.752 V, where the equation extrapolates 0.742 V below the kit's table along its slope from 75 uA to
    # 1 mA, and R1 takes 55.7 mV where VT·ln(8) is 53.8 mV.
    reference, buffer = swing_cells
    netlist = reference.spice("tats netlist") + buffer.spice("tats netlist")
    figures = run(benches.swing(reference, buffer, family.choices.swing), netlist, LIMITS, "tt", tmp_path)
    assert figures["ramp_end_v"] == pytest.approx(3.3, abs=1e-6)
    assert figures["swing_mv"] == pytest.approx(1e3 * cml.swing(family), rel=0.02)
    assert figures["iref_ua"] == pytest.approx(1e6 * family.reference.current, rel=0.05)

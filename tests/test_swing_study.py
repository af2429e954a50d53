import dataclasses

import numpy as np
import pytest

from tats import kit, swing_study, waves
from tats.circuit import Subcircuit
from tats.sizing import cml
from tats.spec import DriverSpec
from tats.swing import SwingError
from tats.swing_study import NOMINAL, Gate, StudyError

TAIL = 0.5e-3
RL = 600.0
WIDTH = 1e-6


def stand_in(name: str = "cml_stand_in", rl: float = RL) -> Subcircuit:
    """An npn pair with rppd loads and followers, whose tail and follower currents come from the bench."""
    cell = Subcircuit(name, ["VCC", "GND", "TAIL", "INP", "INN", "QP", "QN", "OUTP", "OUTN"])
    length = kit.rppd_length(rl, WIDTH)
    for device, collector, base, emitter in (("p", "QN", "INP", "TAIL"), ("n", "QP", "INN", "TAIL"),
                                             ("fp", "VCC", "QP", "OUTP"), ("fn", "VCC", "QN", "OUTN")):
        cell.add(device, kit.NPN, {"c": collector, "b": base, "e": emitter, "bn": "GND"}, "gate", Nx=1)
    for device, node in (("lp", "QP"), ("ln", "QN")):
        cell.add(device, kit.RPPD, {"1": "VCC", "2": node, "bn": "GND"}, "gate", w=WIDTH, l=length, b=0)
    return cell


def stand_in_gate(tag: str, tail: float = TAIL, cell: Subcircuit | None = None) -> Gate:
    cell = stand_in() if cell is None else cell
    lines = []
    for suffix in swing_study.COPIES:
        nodes = {**swing_study.gate_nodes(tag, suffix), "TAIL": f"tail_{tag}{suffix}"}
        lines += [swing_study.instance(f"x_{tag}{suffix}", cell, nodes),
                  f"It_{tag}{suffix} tail_{tag}{suffix} 0 {tail:g}",
                  f"Ip_{tag}{suffix} outp_{tag}{suffix} 0 {tail:g}",
                  f"In_{tag}{suffix} outn_{tag}{suffix} 0 {tail:g}"]
    return Gate(tag, f"stand-in {tag} gate", (cell,), tuple(lines), 0.3)


GATES = (stand_in_gate("ratio"), stand_in_gate("control", tail=0.55e-3))


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing_study")
    conditions = [*swing_study.process_conditions(), *swing_study.supply_conditions()]
    return swing_study.simulate(GATES, conditions, folder), folder


def test_conditions_cover_process_temperature_and_supply_apart():
    process = swing_study.process_conditions()
    supply = swing_study.supply_conditions()
    assert len(process) == 10 and {c.vcc for c in process} == {3.3} and {c.temp for c in process} == {27.0, 80.0}
    assert NOMINAL in process
    assert {(c.passive, c.hbt) for c in process if c.mos == "tt"} == {("typ", "typ"), ("bcs", "wcs"), ("wcs", "bcs")}
    assert {(c.mos, c.passive, c.hbt) for c in process} >= {("ss", "wcs", "wcs"), ("ff", "bcs", "bcs")}
    assert [(c.vcc, c.temp, c.passive) for c in supply] == [(3.135, 27.0, "typ"), (3.465, 27.0, "typ")]
    folders = [c.folder for c in (*process, *supply)]
    assert len(set(folders)) == len(folders)


def test_deck_opens_with_its_title_and_the_kit_corners():
    condition = swing_study.Condition("res, cap bcs, hbt wcs", "tt", "bcs", "wcs", 80.0, 3.3)
    text = swing_study.deck(GATES[0], condition)
    lines = text.splitlines()
    assert lines[0].startswith("swing study of the stand-in ratio gate at res, cap bcs, hbt wcs, 80 °C")
    assert lines[1:6] == [".lib cornerHBT.lib hbt_wcs", ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_bcs",
                          ".lib cornerCAP.lib cap_bcs", ".temp 80"]
    assert ".options num_threads=1" in lines and "Bvcc vcc 0 V = 3.3*min(v(ramp)/450, 1)" in lines
    assert "Binp_ratioa inp_ratioa 0 V = v(vcc)" in lines and "Binn_ratioa inn_ratioa 0 V = v(vcc) - 0.3" in lines
    assert "Binp_ratiob inp_ratiob 0 V = v(qp_ratioa)" in lines
    assert "Binn_ratio inn_ratio 0 V = (v(qp_ratiob) + v(qn_ratiob))/2" in lines
    assert "Binp_ratio inp_ratio 0 V = v(inn_ratio) + 0.225*(2*max(v(ramp)/450 - 1, 0) - 1)" in lines
    assert "dc Vramp 0 900 1" in lines and any(line.startswith("write ratio.raw v(ramp)") for line in lines)
    assert "_control" not in text


def test_instance_with_an_open_port_fails():
    with pytest.raises(StudyError, match="TAIL"):
        swing_study.instance("x1", stand_in(), swing_study.gate_nodes("ratio"))


def test_two_cells_of_one_name_fail():
    doubled = dataclasses.replace(GATES[0], cells=(stand_in(), stand_in(rl=700.0)))
    with pytest.raises(StudyError, match="two subcircuits"):
        swing_study.cells_text(doubled)


def test_two_gates_of_one_tag_fail(tmp_path):
    with pytest.raises(StudyError, match="tag"):
        swing_study.simulate([GATES[0], GATES[0]], [NOMINAL], tmp_path)


def test_stand_in_swing_by_hand(study):
    results, _ = study
    figures = results[NOMINAL]["ratio"]
    rl = kit.rppd_resistance(WIDTH, kit.rppd_length(RL, WIDTH))
    # The high load node carries only its follower's base current, 0.5 mA over beta of about 800 at 27 C.
    assert figures.load.high == pytest.approx(0.0, abs=2e-3)
    assert figures.load.swing == pytest.approx(TAIL * rl, rel=0.01)
    assert figures.follower.swing == pytest.approx(figures.load.swing, rel=0.02)
    assert figures.follower.high == pytest.approx(kit.vbe(TAIL, "typ", 27.0), abs=0.03)
    assert figures.inverting == "qn"
    # the chain's inputs are a gate's levels, so the mid level is half a swing below VCC
    assert figures.mid == pytest.approx(3.3 - figures.load.low / 2, abs=1e-3)
    margins = figures.margins
    assert margins.vil < figures.mid < margins.vih
    assert 0 < margins.square < min(margins.nmh, margins.nml) + 1e-3


def test_stand_in_spread_follows_rppd(study):
    results, _ = study
    spread = swing_study.spreads(results, "control", swing_study.process_conditions())
    # with a fixed tail the swing goes with the sheet resistance, which the wcs and bcs corners move by +-10 %
    passive = {c.label: c.passive for c in swing_study.process_conditions()}
    assert spread.load.low_positive.value > 8 and passive[spread.load.low_positive.condition] == "wcs"
    assert spread.load.low_negative.value < -8 and passive[spread.load.low_negative.condition] == "bcs"


def test_document_of_the_stand_in_study(study):
    results, _ = study
    run = swing_study.Provenance(swing_study.GENERATOR, "abc1234", True)
    text = swing_study.document(results, GATES, run, None)
    lines = text.splitlines()
    assert lines[0] == ".. generated by python3 -m tats.swing_study; do not edit"
    assert "``python3 -m tats.swing_study`` at commit abc1234, with uncommitted changes" in text.replace("\n", " ")
    assert "   * - DCAL SCFL (paper)\n     - +11\n     - −14" in text
    assert "   * - RL SCFL (paper)\n     - +72\n     - −41" in text
    assert "20 °C" in text and "27 °C" in text
    for title in ("Variation against Table I", "Levels at each condition", "Supply", "Noise margins"):
        assert title in lines


def test_document_without_a_condition_fails(study):
    results, _ = study
    partial = {condition: figures for condition, figures in results.items() if condition.vcc != 3.465}
    with pytest.raises(StudyError, match="3.465 V"):
        swing_study.document(partial, GATES, swing_study.Provenance("x", "abc", False), None)


@pytest.mark.parametrize("line, reason", [("Rbroken nowhere", "ignored"), ("xbroken a b nocell", "nocell")])
def test_failed_run_fails_the_study(tmp_path, line, reason):
    broken = dataclasses.replace(GATES[0], lines=GATES[0].lines + (line,))
    with pytest.raises(StudyError, match=f"(?s)could not run.*{reason}"):
        swing_study.simulate([broken, GATES[1]], [NOMINAL, swing_study.supply_conditions()[0]], tmp_path)


def test_run_that_writes_no_raw_file_fails(tmp_path, monkeypatch):
    deck = swing_study.deck
    monkeypatch.setattr(swing_study, "deck", lambda gate, condition: "\n".join(
        line for line in deck(gate, condition).splitlines() if not line.startswith("write")) + "\n")
    with pytest.raises(StudyError, match="no control.raw"):
        swing_study.run(GATES[1], NOMINAL, tmp_path)


def _raw(study, condition=NOMINAL, tag="ratio") -> str:
    _, folder = study
    return (folder / condition.folder / tag / f"{tag}.raw").read_text()


def test_raw_without_a_node_fails(study):
    text = _raw(study).replace("v(outn_ratio)", "v(other)")
    with pytest.raises(SwingError, match="no v\\(outn_ratio\\)"):
        swing_study.gate_figures(text, GATES[0])


def test_garbled_raw_fails(study):
    text = _raw(study)
    with pytest.raises(SwingError):
        swing_study.gate_figures(text[:len(text) // 2], GATES[0])


def rewritten(text: str, change) -> str:
    """The raw file with its vectors changed in place by change(vectors)."""
    vectors = {name: np.array(values) for name, values in waves.read_raw(text).items()}
    change(vectors)
    names = list(vectors)
    count = len(vectors[names[0]])
    lines = text.split("\nVariables:")[0].splitlines()
    lines += ["Variables:", *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)), "Values:"]
    for point in range(count):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def test_load_nodes_swapped_pick_the_other_side(study):
    def swap(vectors):
        vectors["v(qp_ratio)"], vectors["v(qn_ratio)"] = vectors["v(qn_ratio)"], vectors["v(qp_ratio)"]

    assert swing_study.gate_figures(rewritten(_raw(study), swap), GATES[0]).inverting == "qp"


def test_both_load_nodes_falling_fails(study):
    def copy(vectors):
        vectors["v(qp_ratio)"] = vectors["v(qn_ratio)"].copy()

    with pytest.raises(SwingError, match="2 load nodes"):
        swing_study.gate_figures(rewritten(_raw(study), copy), GATES[0])


@pytest.mark.parametrize("node", ["v(inn_ratio)", "v(qn_ratiob)"])
def test_held_node_that_moves_fails(study, node):
    def move(vectors):
        vectors[node][-1] += 1.01e-6

    with pytest.raises(SwingError, match=f"{node[2:-1]}.*moved"):
        swing_study.gate_figures(rewritten(_raw(study), move), GATES[0])


def test_inn_that_moves_just_within_the_limit_passes(study):
    def move(vectors):
        vectors["v(inn_ratio)"][-1] += 0.99e-6

    assert swing_study.gate_figures(rewritten(_raw(study), move), GATES[0]).margins.square > 0


def test_sweep_cut_short_fails(study):
    text = _raw(study)
    points = int(text.split("No. Points:")[1].split()[0])
    values = text.split("Values:\n")[1]
    rows = values.split("\n ")
    cut = text.split("Values:\n")[0].replace(f"No. Points: {points}", f"No. Points: {points - 1}")
    with pytest.raises(SwingError, match="points of the INP sweep"):
        swing_study.gate_figures(cut + "Values:\n" + "\n ".join(rows[:-1]).rstrip() + "\n", GATES[0])


def test_provenance_outside_git_fails(tmp_path):
    with pytest.raises(StudyError, match="git"):
        swing_study.provenance(tmp_path)


@pytest.fixture(scope="module")
def family():
    return cml.size(DriverSpec())


def test_ratio_set_gate_feeds_the_gate_and_its_chain_from_three_lines(family):
    gate = swing_study.ratio_set_gate(family)
    lines = family.reference.lines
    assert [cell.name for cell in gate.cells] == ["swing_ref", "cml_buf"]
    assert gate.lines[0].split()[-1] == "swing_ref"
    assert gate.lines[0].split()[3:3 + len(swing_study.COPIES)] == ["iref_ratio", "iref_ratioa", "iref_ratiob"]
    for copy, line in zip(swing_study.COPIES, gate.lines[1:]):
        assert line.split()[:4] == [f"xbuf_ratio{copy}", "vcc", "0", f"iref_ratio{copy}"]
    assert len(gate.lines) == 1 + len(lines)
    for line, spare in zip(lines[3:], gate.lines[4:]):
        assert spare.startswith(f"Vspare_{line.port.lower()} ")


def test_control_gate_has_fixed_sources_at_the_nominal_currents(family):
    gate = swing_study.control_gate(family)
    currents = {line.split()[0]: float(line.split()[-1]) for line in gate.lines if line.startswith("I")}
    assert currents["Itail_control"] == pytest.approx(family.buffer.mirror.current, rel=1e-5)
    assert currents["Ioutp_control"] == pytest.approx(family.buffer.source.current, rel=1e-5)
    assert currents["Itail_controla"] == currents["Itail_controlb"] == currents["Itail_control"]


def test_hand_swing_is_the_sizing_equation(family):
    assert swing_study.hand(family).swing == pytest.approx(cml.swing(family), rel=1e-9)


def test_nominal_swing_against_the_sizing_equation(family, tmp_path):
    results = swing_study.simulate([swing_study.ratio_set_gate(family), swing_study.control_gate(family)], [NOMINAL],
                                   tmp_path)
    assert results[NOMINAL]["ratio"].load.swing == pytest.approx(cml.swing(family), rel=0.02)
    assert results[NOMINAL]["control"].load.swing == pytest.approx(family.choices.swing, rel=0.02)

import dataclasses
import re
from pathlib import Path

import pytest

from tats import benches, cli, kit, spec
from tats.bound import static
from tats.bound.static import Condition, Fixture, Point, State, StaticError, Sweep
from tats.circuit import Subcircuit
from tats.sizing import cml, output_stage
from rawfiles import ascii_raw

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ldd.limits.toml"
TYPICAL = Condition("tt", 3.3, 27.0)
HOT = Condition("slow_hot", 3.465, 125.0)
LIMIT = spec.from_limits(LIMITS).breakdown


@pytest.fixture(scope="module")
def driver():
    return spec.from_limits(LIMITS)


def pair(names: str = "ab") -> Subcircuit:
    """An npn13G2 (Nx = 2), an sg13_hv_nmos and an sg13_hv_pmos for each letter, for the judging tests."""
    cell = Subcircuit("pair", ["VCC", "GND"])
    for name in names:
        upper = name.upper()
        cell.add(f"n{name}", kit.NPN, {"c": f"C{upper}", "b": f"B{upper}", "e": f"E{upper}", "bn": "GND"}, "npn", Nx=2)
        cell.add(f"m{name}", kit.NMOS_HV, {"d": f"D{upper}", "g": f"G{upper}", "s": f"S{upper}", "b": "GND"}, "mos",
                 w=1e-6, l=0.45e-6, ng=1)
        cell.add(f"p{name}", kit.PMOS_HV, {"d": f"PD{upper}", "g": f"PG{upper}", "s": f"PS{upper}", "b": "VCC"}, "mos",
                 w=1e-6, l=0.45e-6, ng=1)
    return cell


PAIR_FIXTURE = Fixture(("Vcc vcc 0 {vdd}", "xdut vcc 0 pair"), {}, (Sweep(("op",), (State("on"),)),))

# terminal voltages and collector current well inside every limit
INSIDE = {"npn": {"c": 1.0, "b": 0.85, "e": 0.0, "ic": 2e-3},
          "mos": {"d": 2.0, "g": 1.5, "s": 0.5},
          "pmos": {"d": 1.0, "g": 1.5, "s": 3.3}}


def table(devices: dict[str, dict[str, dict[str, float]]]) -> dict[str, float]:
    """Vectors as a run saves them, for the devices of pair() by letter."""
    values = {}
    for name, terminals in devices.items():
        npn, mos, pmos = (terminals.get(kind, INSIDE[kind]) for kind in ("npn", "mos", "pmos"))
        values.update({f"v(xdut.c{name})": npn["c"], f"v(xdut.b{name})": npn["b"], f"v(xdut.e{name})": npn["e"],
                       f"i(@q.xdut.xqn{name}.qnpn13g2[ic])": npn["ic"]})
        values.update({f"v(xdut.d{name})": mos["d"], f"v(xdut.g{name})": mos["g"], f"v(xdut.s{name})": mos["s"],
                       f"i(@n.xdut.xmm{name}.nsg13_hv_nmos[ids])": 1e-4})
        values.update({f"v(xdut.pd{name})": pmos["d"], f"v(xdut.pg{name})": pmos["g"], f"v(xdut.ps{name})": pmos["s"],
                       f"i(@n.xdut.xmp{name}.nsg13_hv_pmos[ids])": -1e-4})
    return values


def judge_one(terminals: dict[str, dict[str, float]]) -> static.Report:
    return static.judge(pair("a"), PAIR_FIXTURE, [Point("on", TYPICAL, table({"a": terminals}))], LIMIT)


def quantities(report: static.Report) -> set[str]:
    return {figure.quantity.name for figure in report.violations}


# terminals that set one quantity to a value; VCB cannot pass 2.4 V without VCE or VEB past theirs
SETTERS = {
    "VCE": lambda v: {"npn": {"c": v, "b": 0.85, "e": 0.0, "ic": 2e-3}},
    "VCB": lambda v: {"npn": {"c": v, "b": 0.0, "e": v - 1.4, "ic": 2e-3}},
    "VEB": lambda v: {"npn": {"c": v + 0.5, "b": 0.0, "e": v, "ic": 0.0}},
    "IC/Nx": lambda v: {"npn": {"c": 1.0, "b": 0.85, "e": 0.0, "ic": 2 * v}},
    "|VDS|": lambda v: {"mos": {"d": v, "g": 2.65, "s": 0.0}},
    "|VGS|": lambda v: {"mos": {"d": v, "g": v, "s": 0.0}, "pmos": {"d": 0.0, "g": 0.0, "s": 0.5}},
    "|VGD|": lambda v: {"mos": {"d": 0.0, "g": v, "s": v}},
}
LIMITS_OF = {"VCE": LIMIT.bvceo, "VCB": LIMIT.bvcbo, "VEB": LIMIT.bvebo, "IC/Nx": LIMIT.icmax_emitter,
             "|VDS|": LIMIT.bvdss_hv, "|VGS|": LIMIT.vgate_hv, "|VGD|": LIMIT.vgate_hv}


def test_values_inside_every_limit_pass():
    report = judge_one({})
    assert report.passed and report.require() is report
    assert [figure.quantity.name for figure in report.worst] == [q.name for q in static.QUANTITIES]


@pytest.mark.parametrize("name", list(SETTERS))
def test_just_past_each_limit_fails(name):
    step = 1e-6 if name == "IC/Nx" else 1e-3
    report = judge_one(SETTERS[name](LIMITS_OF[name] + step))
    assert name in quantities(report)
    with pytest.raises(StaticError, match=name.replace("|", r"\|")) as error:
        report.require()
    assert "on" in str(error.value) and "VCC 3.3 V, 27 C" in str(error.value)
    if name != "VCB":
        assert quantities(report) == {name}


@pytest.mark.parametrize("name", list(SETTERS))
def test_just_inside_each_limit_passes(name):
    step = 1e-6 if name == "IC/Nx" else 1e-3
    report = judge_one(SETTERS[name](LIMITS_OF[name] - step))
    assert name not in quantities(report)
    worst = next(figure for figure in report.worst if figure.quantity.name == name)
    assert worst.value == pytest.approx(LIMITS_OF[name] - step, abs=1e-9)
    if name != "VCB":
        assert report.passed


@pytest.mark.parametrize("name", ["|VDS|", "|VGS|", "|VGD|"])
def test_pmos_just_past_a_limit_fails(name):
    v = LIMITS_OF[name] + 1e-3
    pmos = {"|VDS|": {"d": 0.0, "g": 2.65, "s": v}, "|VGS|": {"d": 0.0, "g": 0.0, "s": v},
            "|VGD|": {"d": v, "g": 0.0, "s": 0.0}}[name]
    report = judge_one({"pmos": pmos})
    assert {(figure.device, figure.quantity.name) for figure in report.violations} == {("XMpa", name)}


def test_reverse_emitter_voltage_message_names_everything():
    report = judge_one(SETTERS["VEB"](1.2))
    with pytest.raises(StaticError) as error:
        report.require()
    message = str(error.value)
    for word in ("XQna", "VEB", "1.2000 V", "limit 1.0000 V", "'on'", "hbt typ, mos tt, VCC 3.3 V, 27 C"):
        assert word in message
    assert error.value.report is report


@pytest.mark.parametrize("name", list(SETTERS))
@pytest.mark.parametrize("order", ["ab", "ba"])
def test_worst_of_two_devices_in_both_orders(name, order):
    low, high = {"VCE": (1.2, 1.3), "VCB": (2.0, 2.1), "VEB": (0.5, 0.6), "IC/Nx": (1e-3, 2e-3),
                 "|VDS|": (4.0, 4.5), "|VGS|": (2.0, 2.5), "|VGD|": (2.0, 2.5)}[name]
    values = {order[0]: SETTERS[name](low), order[1]: SETTERS[name](high)}
    report = static.judge(pair("ab"), PAIR_FIXTURE, [Point("on", TYPICAL, table(values))], LIMIT)
    worst = next(figure for figure in report.worst if figure.quantity.name == name)
    assert worst.value == pytest.approx(high)
    assert worst.device.endswith(order[1])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_state_and_condition_in_both_orders(order):
    fixture = Fixture(PAIR_FIXTURE.lines, {}, (Sweep(("op",), (State("low"),)), Sweep(("op",), (State("high"),))))
    points = []
    for condition in (TYPICAL, HOT):
        low = Point("low", condition, table({"a": SETTERS["VCE"](1.2)}))
        high = Point("high", condition, table({"a": SETTERS["VCE"](1.3 if condition == HOT else 1.25)}))
        points += [low, high] if order == 0 else [high, low]
    if order:
        points.reverse()
    report = static.judge(pair("a"), fixture, points, LIMIT)
    worst = report.worst[0]
    assert (worst.value, worst.state, worst.condition) == (pytest.approx(1.3), "high", HOT)


def test_violations_keep_the_worst_point_of_each_device():
    fixture = Fixture(PAIR_FIXTURE.lines, {}, (Sweep(("op",), (State("low"), State("high"))),))
    points = [Point("low", TYPICAL, table({"a": SETTERS["VCE"](1.5), "b": SETTERS["VCE"](1.45)})),
              Point("high", TYPICAL, table({"a": SETTERS["VCE"](1.6), "b": SETTERS["VCE"](1.0)}))]
    report = static.judge(pair("ab"), fixture, points, LIMIT)
    assert [(f.device, f.state, round(f.value, 3)) for f in report.violations] == [("XQna", "high", 1.6),
                                                                                 ("XQnb", "low", 1.45)]


def test_missing_vector_fails():
    values = table({"a": {}})
    del values["v(xdut.ea)"]
    with pytest.raises(StaticError, match=r"v\(xdut.ea\).*XQna"):
        static.judge(pair("a"), PAIR_FIXTURE, [Point("on", TYPICAL, values)], LIMIT)


def test_missing_device_current_fails():
    values = table({"a": {}})
    del values["i(@n.xdut.xmma.nsg13_hv_nmos[ids])"]
    with pytest.raises(StaticError, match="XMma"):
        static.judge(pair("a"), PAIR_FIXTURE, [Point("on", TYPICAL, values)], LIMIT)


def test_value_that_is_not_a_number_fails():
    values = table({"a": {}})
    values["v(xdut.ca)"] = float("nan")
    with pytest.raises(StaticError, match="nan"):
        static.judge(pair("a"), PAIR_FIXTURE, [Point("on", TYPICAL, values)], LIMIT)


def test_missing_state_fails():
    fixture = Fixture(PAIR_FIXTURE.lines, {}, (Sweep(("op",), (State("low"), State("high"))),))
    with pytest.raises(StaticError, match="states"):
        static.judge(pair("a"), fixture, [Point("low", TYPICAL, table({"a": {}}))], LIMIT)
    with pytest.raises(StaticError, match="no operating point"):
        static.judge(pair("a"), fixture, [], LIMIT)


def test_device_without_limits_fails(monkeypatch):
    cell = pair("a")
    cell.add("x", kit.RSIL, {"1": "CA", "2": "EA", "bn": "GND"}, "resistor", w=1e-6, l=1e-6)
    monkeypatch.setattr(static, "UNJUDGED", {kit.RPPD, kit.CMIM})
    with pytest.raises(StaticError, match="XRx"):
        static.judge(cell, PAIR_FIXTURE, [Point("on", TYPICAL, table({"a": {}}))], LIMIT)


def test_fixture_without_the_cell_instance_fails():
    fixture = Fixture(("Vcc vcc 0 {vdd}", "xdut vcc pair"), {}, PAIR_FIXTURE.sweeps)
    with pytest.raises(StaticError, match="ports of pair"):
        static.judge(pair("a"), fixture, [Point("on", TYPICAL, table({"a": {}}))], LIMIT)


def test_check_refuses_another_kit(driver):
    with pytest.raises(kit.KitError):
        dataclasses.replace(driver, kit="nokit")
    other = dataclasses.replace(driver)
    object.__setattr__(other, "kit", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        static.check(pair("a"), PAIR_FIXTURE, other)


def test_twelve_conditions(driver):
    found = static.conditions(driver)
    assert len(set(found)) == 12
    assert {(c.vcc, c.temp) for c in found} == {(3.135, -40.0), (3.135, 125.0), (3.465, -40.0), (3.465, 125.0)}
    assert {c.corner for c in found} == set(kit.CORNERS)


# small cells, simulated

def rppd(cell: Subcircuit, name: str, a: str, b: str, value: float) -> None:
    cell.add(name, kit.RPPD, {"1": a, "2": b, "bn": "GND"}, "resistor", w=1e-6, l=kit.rppd_length(value, 1e-6), b=0)


def helper_mirror() -> tuple[Subcircuit, Fixture]:
    """A mirror whose reference collector is held two VBE up by a beta helper with its collector on VCC."""
    cell = Subcircuit("helper_mirror", ["VCC", "GND", "IREF", "OUT"])

    def npn(name: str, c: str, b: str, e: str, nx: int) -> None:
        cell.add(name, kit.NPN, {"c": c, "b": b, "e": e, "bn": "GND"}, "mirror", Nx=nx)

    npn("ref", "IREF", "BL", "RE", 1)
    rppd(cell, "ref", "RE", "GND", 1600.0)
    npn("helper", "VCC", "IREF", "BL", 1)
    rppd(cell, "helper", "BL", "GND", 20e3)
    npn("tail", "OUT", "BL", "TE", 10)
    rppd(cell, "tail", "TE", "GND", 160.0)
    lines = ("Vcc vcc 0 {vdd}", "Iref vcc iref {iref}", "Vout out 0 1.0", "xdut vcc 0 iref out helper_mirror")
    states = (State("IREF 75 uA", {"i(i-sweep)": 75e-6}), State("IREF 0", {"i(i-sweep)": 0.0}))
    return cell, Fixture(lines, {"iref": 75e-6}, (Sweep(("dc Iref 75u 0 -75u",), states),))


def follower() -> tuple[Subcircuit, Fixture]:
    """A follower with its collector on VCC whose emitter sits at the switch-base level, 1.4 V at 3.3 V."""
    cell = Subcircuit("follower", ["VCC", "GND", "IN", "OUT"])
    cell.add("follower", kit.NPN, {"c": "VCC", "b": "IN", "e": "OUT", "bn": "GND"}, "follower", Nx=1)
    rppd(cell, "load", "OUT", "GND", 2800.0)
    lines = ("Vcc vcc 0 {vdd}", "Vin in 0 {vdd - 1.1}", "xdut vcc 0 in out follower")
    return cell, Fixture(lines, {}, (Sweep(("op",), (State("static"),)),))


def test_beta_helper_across_the_reference_fails(driver, tmp_path):
    cell, fixture = helper_mirror()
    with pytest.raises(StaticError) as error:
        static.check(cell, fixture, driver, tmp_path)
    violations = {(f.device, f.quantity.name): f for f in error.value.report.violations}
    reference = violations[("XQref", "VCE")]
    assert reference.state == "IREF 75 uA" and reference.condition.temp == -40.0
    assert 1.5 < reference.value < 1.9
    assert violations[("XQhelper", "VCE")].value > 2.0
    assert "XQref VCE" in str(error.value)
    assert len(list(tmp_path.glob("*/static0.raw"))) == 12


def test_follower_on_vcc_fails(driver, tmp_path):
    cell, fixture = follower()
    with pytest.raises(StaticError, match="XQfollower VCE") as error:
        static.check(cell, fixture, driver, tmp_path)
    worst = error.value.report.worst[0]
    assert worst.device == "XQfollower" and 1.7 < worst.value < 2.2
    assert worst.condition.vcc == 3.465


def test_failed_run_fails(driver, tmp_path):
    cell, fixture = follower()
    broken = dataclasses.replace(fixture, sweeps=(Sweep(("dc Vnone 0 1 1",), (State("static"),)),))
    with pytest.raises(StaticError, match="could not run"):
        static.check(cell, broken, driver, tmp_path)


def test_sweep_with_a_point_of_another_state_fails(driver, tmp_path):
    cell, fixture = helper_mirror()
    swapped = Sweep(fixture.sweeps[0].commands, tuple(reversed(fixture.sweeps[0].states)))
    with pytest.raises(StaticError, match="marks"):
        static.check(cell, dataclasses.replace(fixture, sweeps=(swapped,)), driver, tmp_path)


@pytest.fixture(scope="module")
def follower_run(driver, tmp_path_factory):
    folder = tmp_path_factory.mktemp("follower")
    cell, fixture = follower()
    with pytest.raises(StaticError):
        static.check(cell, fixture, driver, folder)
    return folder / Condition("tt", 3.135, -40.0).folder, fixture


def test_raw_file_read_back(follower_run):
    folder, fixture = follower_run
    condition = Condition("tt", 3.135, -40.0)
    points = static.read_points(folder, fixture, condition)
    assert [point.state for point in points] == ["static"]
    assert points[0].values["v(out)"] == pytest.approx(3.135 - 1.1 - 0.8, abs=0.1)


def test_missing_raw_file_fails(follower_run, tmp_path):
    _, fixture = follower_run
    with pytest.raises(StaticError, match="no static0.raw"):
        static.read_points(tmp_path, fixture, TYPICAL)


def test_garbled_raw_file_fails(follower_run, tmp_path):
    folder, fixture = follower_run
    text = (folder / "static0.raw").read_text()
    (tmp_path / "static0.raw").write_text(text.replace("Values:\n", "Values:\n garbled\n", 1))
    with pytest.raises(StaticError, match="static0.raw"):
        static.read_points(tmp_path, fixture, TYPICAL)
    (tmp_path / "static0.raw").write_text(text[: len(text) // 2])
    with pytest.raises(StaticError, match="static0.raw"):
        static.read_points(tmp_path, fixture, TYPICAL)


def test_raw_file_with_an_extra_point_fails(follower_run, tmp_path):
    _, fixture = follower_run
    two = dataclasses.replace(fixture, sweeps=(Sweep(("op",), (State("static"), State("again"))),))
    with pytest.raises(StaticError, match="points"):
        static.read_points(follower_run[0], two, TYPICAL)


# ldd_out

@pytest.fixture(scope="module")
def ldd_out(driver):
    cell = output_stage.circuit(output_stage.size(driver))
    return cell, static.ldd_out(cell, driver)


def test_ldd_out_fixture_reuses_the_bench_frame(ldd_out):
    cell, fixture = ldd_out
    assert list(fixture.lines) == benches._frame(cell, inline=True)
    assert len(fixture.states()) == len(set(fixture.states())) == 8
    assert all("dc Iset $&imax 0 " in sweep.commands[-1] for sweep in fixture.sweeps)


def test_ldd_out_as_sized_passes(ldd_out, driver):
    cell, fixture = ldd_out
    report = static.check(cell, fixture, driver)
    print(report.text())
    judged = [d for d in cell.devices if d.model in static.DEVICE_VECTOR]
    assert report.passed and report.devices == len(judged)
    assert report.points == 12 * 8
    assert {f.quantity.name for f in report.worst} == {q.name for q in static.QUANTITIES}
    vce = report.worst[0]
    assert 0.9 < vce.value < 1.4


# 1.0 V of gate limit is under the driver's 1.09 V of VGS, which only the static check sees, and 1.0 V of BVCEO
# leaves the cascode bound no snubber that can keep it
REFUSALS = {"static check": ("vgate_hv = 3.63}", "vgate_hv = 1.0}", "VGS"),
            "cascode bound": ("bvceo = 1.4,", "bvceo = 1.0,", "bound")}


@pytest.mark.parametrize("command", ["netlist", "build"])
@pytest.mark.parametrize("guard", REFUSALS)
def test_cli_refuses_a_design_that_fails(guard, command, tmp_path, capsys):
    old, new, word = REFUSALS[guard]
    assert old in LIMITS.read_text()
    tight = tmp_path / "ldd.limits.toml"
    tight.write_text(LIMITS.read_text().replace(old, new))
    assert cli.main(["--limits", str(tight), "--out", str(tmp_path / "out"), command]) == 1
    assert word in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ramps of VCC

RAMP = Sweep(("dc Vcc 0.3 $&vramp $&vstep",), (State("INP high"),), ramp=True)
RAMP_FIXTURE = Fixture(("Vcc vcc 0 {vdd}", "xdut vcc 0 pair"), {}, (RAMP,))


def write_ramp(folder: Path, vectors: dict[str, list[float]], index: int = 0) -> None:
    (folder / f"static{index}.raw").write_text(ascii_raw(vectors))


def test_ramp_takes_its_last_point(tmp_path):
    write_ramp(tmp_path, {"v(v-sweep)": [0.3, 1.8, 3.3], "v(vcc)": [0.3, 1.8, 3.3], "v(xdut.ca)": [0.1, 0.9, 2.5]})
    points = static.read_points(tmp_path, RAMP_FIXTURE, TYPICAL)
    assert [(point.state, point.condition) for point in points] == [("INP high", TYPICAL)]
    assert points[0].values == {"v(v-sweep)": 3.3, "v(vcc)": 3.3, "v(xdut.ca)": 2.5}


def test_ramp_marks_are_read_at_its_last_point(tmp_path):
    write_ramp(tmp_path, {"v(vcc)": [0.3, 3.3], "v(xdut.ca)": [0.1, 2.5]})
    last = dataclasses.replace(RAMP_FIXTURE, sweeps=(Sweep(RAMP.commands, (State("on", {"v(xdut.ca)": 2.5}),), True),))
    assert static.read_points(tmp_path, last, TYPICAL)[0].state == "on"
    first = dataclasses.replace(RAMP_FIXTURE, sweeps=(Sweep(RAMP.commands, (State("on", {"v(xdut.ca)": 0.1}),), True),))
    with pytest.raises(StaticError, match="marks"):
        static.read_points(tmp_path, first, TYPICAL)


@pytest.mark.parametrize("end, passes", [(3.3 - 0.5e-6, True), (3.3 + 0.5e-6, True), (3.3 - 2e-6, False),
                                         (3.3 + 2e-6, False), (3.135, False)])
def test_ramp_must_end_at_the_condition_vcc(tmp_path, end, passes):
    write_ramp(tmp_path, {"v(vcc)": [0.3, 1.8, end], "v(xdut.ca)": [0.1, 0.9, 2.5]})
    if passes:
        assert len(static.read_points(tmp_path, RAMP_FIXTURE, TYPICAL)) == 1
    else:
        with pytest.raises(StaticError, match="ramp ends at VCC"):
            static.read_points(tmp_path, RAMP_FIXTURE, TYPICAL)


def test_ramp_ending_at_another_condition_vcc_fails(tmp_path):
    write_ramp(tmp_path, {"v(vcc)": [0.3, 3.3], "v(xdut.ca)": [0.1, 2.5]})
    with pytest.raises(StaticError, match="not 3.465 V"):
        static.read_points(tmp_path, RAMP_FIXTURE, HOT)


def test_ramp_without_the_supply_vector_fails(tmp_path):
    write_ramp(tmp_path, {"v(v-sweep)": [0.3, 3.3], "v(xdut.ca)": [0.1, 2.5]})
    with pytest.raises(StaticError, match="ramp ends at VCC = None"):
        static.read_points(tmp_path, RAMP_FIXTURE, TYPICAL)


def test_ramp_holding_two_states_fails(tmp_path):
    write_ramp(tmp_path, {"v(vcc)": [0.3, 3.3], "v(xdut.ca)": [0.1, 2.5]})
    two = Sweep(RAMP.commands, (State("INP high"), State("INP low")), ramp=True)
    with pytest.raises(StaticError, match="a ramp holds one state, not 2"):
        static.read_points(tmp_path, dataclasses.replace(RAMP_FIXTURE, sweeps=(two,)), TYPICAL)


def test_ramp_with_one_point_fails(tmp_path):
    write_ramp(tmp_path, {"v(vcc)": [3.3], "v(xdut.ca)": [2.5]})
    with pytest.raises(StaticError, match="not one ramp"):
        static.read_points(tmp_path, RAMP_FIXTURE, TYPICAL)
    write_ramp(tmp_path, {"v(vcc)": [0.3, 3.3], "v(xdut.ca)": [0.1, 2.5]})
    assert len(static.read_points(tmp_path, RAMP_FIXTURE, TYPICAL)) == 1


def test_garbled_ramp_fails(tmp_path):
    text = ascii_raw({"v(vcc)": [0.3, 3.3], "v(xdut.ca)": [0.1, 2.5]})
    (tmp_path / "static0.raw").write_text(text.replace("\t3.3", "\tgarbled"))
    with pytest.raises(StaticError, match="static0.raw"):
        static.read_points(tmp_path, RAMP_FIXTURE, TYPICAL)
    (tmp_path / "static0.raw").unlink()
    with pytest.raises(StaticError, match="no static0.raw"):
        static.read_points(tmp_path, RAMP_FIXTURE, TYPICAL)


# level table

def npn_cell(order: str) -> Subcircuit:
    cell = Subcircuit("npns", ["VCC", "GND"])
    for name in order:
        upper = name.upper()
        cell.add(f"n{name}", kit.NPN, {"c": f"C{upper}", "b": f"B{upper}", "e": f"E{upper}", "bn": "GND"}, "npn", Nx=1)
    return cell


LEVEL_FIXTURE = Fixture(("Vcc vcc 0 {vdd}", "xdut vcc 0 npns"), {}, (Sweep(("op",), (State("on"),)),))


def level_chain(order: str) -> cml.Chain:
    return cml.Chain("pairs", npn_cell(order), (), {"A collector": "CA", "B emitter": "EB"})


def npn_values(terminals: dict[str, tuple[float, float]]) -> dict[str, float]:
    """Vectors of npn_cell by letter, from each device's VCE and collector current."""
    values = {}
    for name, (vce, current) in terminals.items():
        values.update({f"v(xdut.c{name})": 0.5 + vce, f"v(xdut.b{name})": 1.3, f"v(xdut.e{name})": 0.5,
                       f"i(@q.xdut.xqn{name}.qnpn13g2[ic])": current})
    return values


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_level_table_picks_the_lowest_conducting_vce_in_both_orders(order):
    values = npn_values({"a": (0.6, 100e-6), "b": (0.45, 100e-6)})
    rows = static.level_table(level_chain(order), LEVEL_FIXTURE, [Point("on", TYPICAL, values)])
    assert rows == ['pairs,"on",tt,3.3,27,1.1000,0.5000,0.4500,XQnb']


@pytest.mark.parametrize("order", ["ab", "ba"])
@pytest.mark.parametrize("current, device", [(0.99e-6, "XQna"), (1.01e-6, "XQnb")])
def test_level_table_skips_a_device_under_1_ua(order, current, device):
    values = npn_values({"a": (0.6, 100e-6), "b": (0.45, current)})
    rows = static.level_table(level_chain(order), LEVEL_FIXTURE, [Point("on", TYPICAL, values)])
    assert rows[0].split(",")[-1] == device


def test_level_table_row_for_each_point():
    points = [Point("on", condition, npn_values({"a": (vce, 100e-6), "b": (0.8, 100e-6)}))
              for condition, vce in ((TYPICAL, 0.6), (HOT, 0.3))]
    rows = static.level_table(level_chain("ab"), LEVEL_FIXTURE, points)
    assert [row.split(",")[2:5] + row.split(",")[-2:] for row in rows] == [["tt", "3.3", "27", "0.6000", "XQna"],
                                                                           ["slow_hot", "3.465", "125", "0.3000", "XQna"]]
    assert static.level_columns(level_chain("ab")) == 'chain,state,corner,vcc,temp,"A collector","B emitter",' \
                                                      'vce_min_v,vce_min_device'


def test_level_table_fails_where_no_npn_conducts():
    values = npn_values({"a": (0.6, 0.5e-6), "b": (0.45, 0.0)})
    with pytest.raises(StaticError, match="no npn13G2 of pairs conducts in state 'on'"):
        static.level_table(level_chain("ab"), LEVEL_FIXTURE, [Point("on", TYPICAL, values)])


@pytest.mark.parametrize("vector", ["v(xdut.ca)", "v(xdut.eb)", "i(@q.xdut.xqnb.qnpn13g2[ic])"])
def test_level_table_fails_on_a_missing_vector(vector):
    values = npn_values({"a": (0.6, 100e-6), "b": (0.45, 100e-6)})
    del values[vector]
    with pytest.raises(StaticError, match=re.escape(vector)):
        static.level_table(level_chain("ab"), LEVEL_FIXTURE, [Point("on", TYPICAL, values)])


def test_level_table_fails_on_a_value_that_is_not_a_number():
    values = npn_values({"a": (0.6, 100e-6), "b": (0.45, 100e-6)})
    values["v(xdut.cb)"] = float("nan")
    with pytest.raises(StaticError, match="nan"):
        static.level_table(level_chain("ab"), LEVEL_FIXTURE, [Point("on", TYPICAL, values)])


# fixture of the CML chains

@pytest.fixture(scope="module")
def chains(driver):
    return cml.chains(cml.size(driver))


def input_levels(fixture: Fixture, sweep: Sweep, vcc: float) -> dict[str, float]:
    """Voltage of each input node at the end of a ramp, from the fixture's sources and the sweep's alters."""
    sources = {}
    for line in fixture.lines:
        words = line.split()
        if words[0].upper().startswith("V") and words[0] != "Vcc":
            assert words[1] == "vcc", line
            sources[words[0]] = (words[2], float(words[3]))
    for command in sweep.commands[:-1]:
        name, value = re.fullmatch(r"alter (\S+) dc = (\S+)", command).groups()
        sources[name] = (sources[name][0], float(value))
    return {node: vcc - value for node, value in sources.values()}


def test_cml_chain_ramps_every_input_combination(chains, driver):
    for chain in chains:
        fixture = static.cml_chain(chain, driver, 0.3)
        assert len(fixture.sweeps) == 2 ** len(chain.data)
        assert all(sweep.ramp and len(sweep.states) == 1 for sweep in fixture.sweeps)
        assert all(sweep.commands[-1] == "dc Vcc 0.3 $&vramp $&vstep" for sweep in fixture.sweeps)
        assert len(set(fixture.states())) == len(fixture.states())
        fixture.nodes(chain.cell)

        seen = set()
        for sweep in fixture.sweeps:
            levels = input_levels(fixture, sweep, 3.3)
            words = dict(part.split() for part in sweep.states[0].name.split(", "))
            assert list(words) == [positive for positive, _ in chain.data]
            combination = []
            for positive, negative in chain.data:
                high = words[positive] == "high"
                combination.append(high)
                # INP high: V(INP) = VCC and V(INN) = VCC - swing
                assert levels[positive.lower()] == pytest.approx(3.3 if high else 3.0)
                assert levels[negative.lower()] == pytest.approx(3.0 if high else 3.3)
            seen.add(tuple(combination))
        assert len(seen) == 2 ** len(chain.data)


def test_cml_chain_deck_ramps_to_the_condition_vcc(chains, driver):
    chain = chains[0]
    deck = static.deck(chain.cell, static.cml_chain(chain, driver, 0.3), HOT)
    assert ".param vdd=3.465" in deck
    assert ".csparam vramp = {vdd}" in deck and ".csparam vstep = {(vdd-0.3)/150}" in deck
    assert deck.count("dc Vcc 0.3 $&vramp $&vstep") == 2 and "write static1.raw" in deck

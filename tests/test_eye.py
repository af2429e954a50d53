import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tats import eye, eyeplot, measure, stimulus, waves
from tats.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BITRATE = 2.5e9
UI = 400e-12
ORIGIN = stimulus.pattern_start(BITRATE)
ONE, ZERO = -1e-3, -31e-3
LIGHT_ONE, LIGHT_ZERO = 2.0, 0.02
STEP = 5e-12


def stream_levels(one: float = ONE, zero: float = ZERO) -> list[float]:
    return [one if bit == "1" else zero for bit in stimulus.STREAM]


def waveform(levels: list[float] | None = None, delay: float = 120e-12, edge: float = 50e-12,
             shifts: dict[int, float] | None = None, edges: dict[int, float] | None = None,
             settled: tuple[float, float] = (ONE, ZERO), end: float | None = None) -> dict[str, np.ndarray]:
    """Pin current, light and VCC source current of the eye stimulus. Each change of level ramps linearly over
    `edge`, centred `delay` after its bit boundary; `shifts` and `edges` change single boundaries, counted in bits
    from the pattern's start."""
    levels = stream_levels() if levels is None else levels
    one, zero = settled
    corners_t, corners_v = [0.0], [zero]

    def ramp(boundary_time: float, boundary: int | None, before: float, after: float) -> None:
        width = (edges or {}).get(boundary, edge)
        centre = boundary_time + delay + (shifts or {}).get(boundary, 0.0)
        corners_t.extend([centre - width / 2, centre + width / 2])
        corners_v.extend([before, after])

    ramp(0.0, None, zero, one)
    previous = one
    for index, level in enumerate(levels):
        if level != previous:
            ramp(stimulus.SETTLING + index * UI, index - len(stimulus.LEAD_IN), previous, level)
        previous = level
    stop = stimulus.stop(BITRATE) if end is None else end
    corners_t.append(max(stop, corners_t[-1]) + 1e-9)
    corners_v.append(previous)
    time = np.union1d(np.arange(0.0, stop, STEP), [t for t in corners_t if t <= stop] + [stop])
    current = np.interp(time, corners_t, corners_v)
    share = (current - zero) / (one - zero)
    return {"time": time, eye.PIN: current, eye.LIGHT: LIGHT_ZERO + (LIGHT_ONE - LIGHT_ZERO) * share,
            eye.SUPPLY: -12e-3 - 2e-3 * share}


def measured(vectors: dict[str, np.ndarray], light_delay: float = 0.0) -> eye.Eye:
    return eye.measure_eye(vectors["time"], vectors[eye.PIN], vectors[eye.LIGHT], vectors[eye.SUPPLY], BITRATE,
                           light_delay)


# stimulus

def test_stimulus_times():
    assert stimulus.STREAM == "00" + "01100101110100" + "01"
    assert stimulus.pattern_start(BITRATE) == pytest.approx(1.8e-9)
    assert stimulus.stop(BITRATE) == pytest.approx(8.2e-9)
    assert stimulus.data_edges() == [(0, "0"), (3, "1"), (5, "0"), (7, "1"), (8, "0"), (9, "1"), (12, "0"), (13, "1"),
                                (14, "0"), (17, "1")]
    assert stimulus.pattern_transitions() == [1, 3, 5, 6, 7, 10, 11, 12]


# synthetic trapezoid, by hand

def test_trapezoid_by_hand():
    vectors = waveform()
    found = measured(vectors)

    # levels, crossings and eye centre
    assert found.levels.one == pytest.approx(ONE) and found.levels.zero == pytest.approx(ZERO)
    assert found.levels.mid == pytest.approx(-16e-3)
    transitions = [-2, 1, 3, 5, 6, 7, 10, 11, 12, 15]
    assert found.alignment.times == pytest.approx([ORIGIN + k * UI + 120e-12 for k in transitions], abs=1e-15)
    assert list(found.alignment.boundaries) == transitions
    assert list(found.alignment.directions) == [-1, 1, -1, 1, -1, 1, -1, 1, -1, 1]
    assert found.alignment.latency == pytest.approx(120e-12, abs=1e-16)
    assert found.bits[0].centre == pytest.approx(1.8e-9 + 200e-12 + 120e-12, abs=1e-16)

    # 30 mA flat over +-40 ps, edges 0.6 of 50 ps, 7 ones of 14 draw 2 mA over 12 mA
    figures = found.figures()
    assert figures["bit_errors"] == 0
    assert figures["eye_ma"] == pytest.approx(30.0, abs=1e-9)
    assert figures["rise_ps"] == pytest.approx(30.0, abs=1e-6)
    assert figures["fall_ps"] == pytest.approx(30.0, abs=1e-6)
    assert figures["jitter_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["supply_ma"] == pytest.approx(13.0, abs=1e-9)
    assert figures["light_one"] == pytest.approx(LIGHT_ONE) and figures["light_zero"] == pytest.approx(LIGHT_ZERO)
    assert figures["extinction_db"] == pytest.approx(20.0)


def test_jitter_of_one_shifted_edge():
    found = measured(waveform(shifts={6: 10e-12}))
    assert found.figures()["jitter_ps"] == pytest.approx(10.0, abs=1e-6)
    # circular mean of seven phases at 120 ps and one at 130 ps, within 0.01 ps of the plain mean
    assert found.alignment.latency == pytest.approx(120e-12 + 10e-12 / 8, abs=0.01e-12)
    assert found.figures()["eye_ma"] == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("one, passes", [(-6.01e-3, False), (-5.99e-3, True)])
def test_opening_just_either_side_of_25_ma(one, passes):
    levels = [one if bit == "1" else ZERO for bit in stimulus.STREAM]
    eye_ma = measured(waveform(levels)).figures()["eye_ma"]
    assert eye_ma == pytest.approx(1e3 * (one - ZERO), abs=1e-9)
    assert (eye_ma >= 25) == passes


@pytest.mark.parametrize("order", ["early", "late"])
def test_least_one_and_greatest_zero_wherever_they_sit(order):
    # pattern bit 1 and 11 are ones, 0 and 13 zeros
    early, late = (-3e-3, -2e-3) if order == "early" else (-2e-3, -3e-3)
    first, last = (-30e-3, -29e-3) if order == "early" else (-29e-3, -30e-3)
    levels = stream_levels()
    offset = len(stimulus.LEAD_IN)
    levels[offset + 1], levels[offset + 11] = early, late
    levels[offset + 0], levels[offset + 13] = first, last
    found = measured(waveform(levels))
    assert found.figures()["eye_ma"] == pytest.approx(26.0, abs=1e-9)
    assert found.figures()["bit_errors"] == 0


@pytest.mark.parametrize("order", ["early", "late"])
def test_slowest_edges_wherever_they_sit(order):
    # rising edges at pattern boundaries 1 and 11, falling at 3 and 12
    slow, slower = 70e-12, 80e-12
    edges = {1: slower, 11: slow, 3: slow, 12: slower} if order == "early" else {1: slow, 11: slower, 3: slower,
                                                                                12: slow}
    figures = measured(waveform(edges=edges)).figures()
    assert figures["rise_ps"] == pytest.approx(0.6 * 80, abs=1e-6)
    assert figures["fall_ps"] == pytest.approx(0.6 * 80, abs=1e-6)


@pytest.mark.parametrize("order", ["early", "late"])
def test_jitter_spread_wherever_the_extremes_sit(order):
    shifts = {1: -6e-12, 12: 4e-12} if order == "early" else {1: 4e-12, 12: -6e-12}
    assert measured(waveform(shifts=shifts)).figures()["jitter_ps"] == pytest.approx(10.0, abs=1e-6)


def test_inverted_pattern_counts_every_bit():
    normal = waveform(shifts={6: 10e-12})
    inverted = dict(normal, **{eye.PIN: ONE + ZERO - normal[eye.PIN]})
    found, reference = measured(inverted), measured(normal)
    assert found.figures()["bit_errors"] == 14
    assert found.figures()["eye_ma"] == pytest.approx(-30.0, abs=1e-9)
    # the centre comes from the crossings alone
    assert found.alignment.latency == pytest.approx(reference.alignment.latency, abs=1e-18)
    assert [bit.centre for bit in found.bits] == pytest.approx([bit.centre for bit in reference.bits], abs=1e-18)


def notch(vectors: dict[str, np.ndarray], at: float, depth: float, width: float = 2e-12) -> dict[str, np.ndarray]:
    """The pin current with a triangular notch down to `depth`, `width` wide each side of `at`."""
    time = np.union1d(vectors["time"], [at - width, at, at + width])
    current = np.interp(time, vectors["time"], vectors[eye.PIN])
    dip = np.clip(1 - abs(time - at) / width, 0, None) * (depth - np.interp(at, time, current))
    found = {name: np.interp(time, vectors["time"], vector) for name, vector in vectors.items()}
    return dict(found, time=time, **{eye.PIN: current + dip})


# eye centre of pattern bit 8, a one between ones
CENTRE_8 = ORIGIN + 8.5 * UI + 120e-12


@pytest.mark.parametrize("offset, eye_ma", [(0.09, 21.0), (0.11, 30.0)])
def test_eye_window_is_a_tenth_of_a_ui_each_side(offset, eye_ma):
    for sign in (-1, 1):
        found = measured(notch(waveform(), CENTRE_8 + sign * offset * UI, -10e-3))
        assert found.figures()["eye_ma"] == pytest.approx(eye_ma, abs=1e-9)
        assert found.figures()["bit_errors"] == 0


def test_one_wrong_bit_is_counted():
    # a notch through the mid level at the centre of bit 8 adds two crossings half a UI from the others
    found = measured(notch(waveform(), CENTRE_8, -20e-3))
    figures = found.figures()
    assert figures["bit_errors"] == 1
    assert [bit.right(found.levels.mid) for bit in found.bits].index(False) == 8
    assert figures["eye_ma"] == pytest.approx(11.0, abs=1e-9)
    assert found.alignment.latency == pytest.approx(120e-12, abs=1e-16)
    assert figures["jitter_ps"] == pytest.approx(400 - 2 * (2 - 2 * 15 / 19), abs=1e-6)


@pytest.mark.parametrize("delay, shift", [(120e-12, 0), (280e-12, 0), (395e-12, 0), (520e-12, 1)])
def test_latency_either_side_of_half_a_ui_gives_the_same_figures(delay, shift):
    reference = measured(waveform(shifts={6: 10e-12})).figures()
    found = measured(waveform(delay=delay, shifts={6: 10e-12}))
    assert found.alignment.shift == shift
    assert found.alignment.latency == pytest.approx(delay + 10e-12 / 8, abs=0.01e-12)
    assert found.figures() == pytest.approx(reference, abs=1e-6)


# rules that cannot be applied

def test_waveform_cut_short_fails():
    with pytest.raises(MeasureError, match="cut short"):
        measured(waveform(end=stimulus.stop(BITRATE) - UI / 2))


def test_run_past_the_lead_out_fails():
    with pytest.raises(MeasureError, match="not with the lead-out"):
        measured(waveform(end=stimulus.stop(BITRATE) + UI))


def test_latency_that_puts_the_last_bit_past_the_run_fails():
    with pytest.raises(MeasureError, match="past the run"):
        measured(waveform(delay=1000e-12))


def test_time_axis_that_misses_the_settling_fails():
    vectors = waveform()
    late = {name: vector[vectors["time"] >= 0.5e-9] for name, vector in vectors.items()}
    with pytest.raises(MeasureError, match="settled zero"):
        measured(late)
    gap = (vectors["time"] > 0.8e-9) & (vectors["time"] < 1.01e-9)
    sparse = {name: vector[~gap] for name, vector in vectors.items()}
    with pytest.raises(MeasureError, match="points in the last 100 ps"):
        measured(sparse)


def test_levels_that_do_not_separate_fail():
    levels = stream_levels(one=-30.5e-3)
    with pytest.raises(MeasureError, match="do not separate"):
        measured(waveform(levels, settled=(-30.5e-3, ZERO)))


def test_no_transition_fails():
    with pytest.raises(MeasureError, match="no transition"):
        measured(waveform([ONE] * len(stimulus.STREAM)))


def test_too_few_crossings_fail():
    with pytest.raises(MeasureError, match="too few crossings"):
        measured(waveform([ZERO] * len(stimulus.STREAM)))


def test_edge_that_does_not_cross_fails():
    # the lone zero of pattern bit 6 only reaches -10 mA
    levels = stream_levels()
    levels[len(stimulus.LEAD_IN) + 6] = -10e-3
    with pytest.raises(MeasureError, match="pattern bit 6 does not cross"):
        measured(waveform(levels))


def test_edge_that_stops_short_of_80_percent_fails():
    # the ones of pattern bits 1 and 2 reach only 70 % of the swing
    levels = stream_levels()
    levels[len(stimulus.LEAD_IN) + 1] = levels[len(stimulus.LEAD_IN) + 2] = ZERO + 0.7 * (ONE - ZERO)
    with pytest.raises(MeasureError, match="rising edge at the start of pattern bit 1"):
        measured(waveform(levels))


@pytest.mark.parametrize("vector", [eye.PIN, eye.LIGHT, eye.SUPPLY, "time"])
def test_values_that_are_not_finite_fail(vector):
    vectors = waveform()
    vectors[vector] = vectors[vector].copy()
    vectors[vector][len(vectors[vector]) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measured(vectors)


def test_light_levels_come_from_the_final_bits_of_the_longest_runs():
    assert eye.longest_runs("1") == [9] and eye.longest_runs("0") == [4, 13]


def delayed_light(vectors: dict[str, np.ndarray], delay: float) -> dict[str, np.ndarray]:
    vectors = dict(vectors)
    vectors[eye.LIGHT] = np.interp(vectors["time"] - delay, vectors["time"], vectors[eye.LIGHT])
    return vectors


@pytest.mark.parametrize("first, second", [(0.05, 0.01), (0.01, 0.05)])
def test_light_lagging_by_the_line_gives_the_runs_levels(first, second):
    # the light lags the pin current by the line's 150 ps, and the two longest zero runs end at unequal levels
    vectors = delayed_light(waveform(), 150e-12)
    light = vectors[eye.LIGHT].copy()
    for final, level in ((4, first), (13, second)):
        centre = ORIGIN + (final + 0.5) * UI + 120e-12 + 150e-12
        light[np.abs(vectors["time"] - centre) <= UI / 4 + STEP] = level
    vectors[eye.LIGHT] = light
    found = measured(vectors, light_delay=150e-12)
    assert found.light.one == pytest.approx(LIGHT_ONE)
    assert found.light.zero == pytest.approx(0.03, rel=0.05)
    assert found.figures()["extinction_db"] == pytest.approx(10 * math.log10(LIGHT_ONE / found.light.zero))


def test_light_of_the_last_zero_past_the_run_fails():
    with pytest.raises(MeasureError, match="past the run"):
        measured(waveform(), light_delay=2 * UI)


def test_post_step_without_the_line_delay_fails(tmp_path):
    folder = run_folder(tmp_path / "tt")
    with pytest.raises(MeasureError, match="SIGNOFF_TLINE is not set"):
        eye.run(folder, {"SIGNOFF_BITRATE": "2.5e9"})


def test_light_that_is_not_positive_fails():
    vectors = waveform()
    vectors[eye.LIGHT] = vectors[eye.LIGHT] - LIGHT_ZERO
    with pytest.raises(MeasureError, match="light levels"):
        measured(vectors)


# raw files and the post step

def write_raw(path: Path, vectors: dict[str, np.ndarray]) -> None:
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    header = ["Title: eye stimulus", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'current'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def run_folder(folder: Path, vectors: dict[str, np.ndarray] | None = None) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "eye.raw", waveform() if vectors is None else vectors)
    (folder / "run.sp").write_text("* run at tt\n.param vdd=3.3\n.param bitrate=2500000000.0\n.param tline=1.5e-10\n")
    return folder


def test_post_step_prints_the_figures_and_each_bit(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path / "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_BITRATE", "2500000000.0")
    monkeypatch.setenv("SIGNOFF_TLINE", "1.5e-10")
    assert measure.main(["tats.measure", "eye"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["bit_errors", "eye_ma", "rise_ps", "fall_ps", "jitter_ps", "supply_ma", "light_one",
                             "light_zero", "extinction_db"]
    assert printed["bit_errors"] == "0"
    assert float(printed["eye_ma"]) == pytest.approx(30.0)
    assert float(printed["supply_ma"]) == pytest.approx(13.0)
    bits = [line for line in (folder / "eye_bits.txt").read_text().splitlines() if line.startswith("bit ")]
    assert len(bits) == 14 and all(line.endswith("right") for line in bits)
    assert bits[0].startswith("bit 0 0 at 2.12000 ns: -31.0000 mA")


def test_post_step_without_its_raw_file_or_bitrate_fails(tmp_path):
    with pytest.raises(MeasureError, match="no eye.raw"):
        eye.run(tmp_path, {"SIGNOFF_BITRATE": "2.5e9", "SIGNOFF_TLINE": "1.5e-10"})
    folder = run_folder(tmp_path / "tt")
    with pytest.raises(MeasureError, match="SIGNOFF_BITRATE is not set"):
        eye.run(folder, {})
    with pytest.raises(MeasureError, match="not positive"):
        eye.run(folder, {"SIGNOFF_BITRATE": "-2.5e9"})


def test_raw_file_without_a_vector_fails(tmp_path):
    vectors = waveform()
    del vectors[eye.SUPPLY]
    folder = run_folder(tmp_path, vectors)
    with pytest.raises(MeasureError, match=r"no vector i\(vcc\)"):
        eye.run(folder, {"SIGNOFF_BITRATE": "2.5e9", "SIGNOFF_TLINE": "1.5e-10"})


def test_garbled_raw_file_fails_from_the_command_line(tmp_path):
    folder = run_folder(tmp_path)
    data = (folder / "eye.raw").read_bytes()
    (folder / "eye.raw").write_bytes(data[:-16])
    result = subprocess.run([sys.executable, "-m", "tats.measure", "eye"], cwd=ROOT, capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT / "src"), "SIGNOFF_DIR": str(folder),
                                 "SIGNOFF_BITRATE": "2.5e9", "SIGNOFF_TLINE": "1.5e-10", "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert result.stderr.startswith("tats.measure: eye.raw holds")
    assert result.stdout == ""


def test_ngspice_names_the_eye_vectors(tmp_path):
    # the eye deck's sources in miniature: the chip draws 10 mA from Vcc and sends 20 mA out through Vpin_p
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on this machine"
    (tmp_path / "names.sp").write_text("\n".join([
        "names of the eye vectors", "Vcc vcc 0 3.3", "Rchip vcc 0 330", "Ipin 0 outp 20m", "Vpin_p outp bond_p 0",
        "Rload bond_p 0 50", "Blight light_p 0 V = 100*i(vpin_p)", ".save i(vpin_p) v(light_p) i(vcc)",
        ".options num_threads=1", ".control", "tran 10p 100p", "set filetype=binary", "write eye.raw", ".endc",
        ".end", ""]))
    result = subprocess.run([ngspice, "-b", "names.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    vectors = waves.read_binary_raw(tmp_path / "eye.raw")
    assert set(vectors) == {"time", eye.PIN, eye.LIGHT, eye.SUPPLY}
    assert vectors[eye.PIN][-1] == pytest.approx(20e-3)
    assert vectors[eye.LIGHT][-1] == pytest.approx(2.0)
    assert vectors[eye.SUPPLY][-1] == pytest.approx(-10e-3)


# plot

def test_eye_plot_draws_every_folder(tmp_path):
    folders = [run_folder(tmp_path / "tt"), run_folder(tmp_path / "slow_hot", waveform(delay=280e-12))]
    out = tmp_path / "eye.png"
    assert eyeplot.main([*map(str, folders), "--out", str(out), "--caption", "synthetic folders"]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert eyeplot.folder_bitrate(folders[0]) == BITRATE
    (folders[1] / "run.sp").write_text("* run with no parameters\n")
    assert eyeplot.main([*map(str, folders), "--out", str(out), "--caption", "synthetic folders"]) == 1

import math

import numpy as np
import pytest
from numpy.lib.stride_tricks import sliding_window_view

from tats import swing
from tats.swing import Deviation, Levels, SwingError
from rawfiles import ascii_raw

# gate centred on the mid level MID, with the output's half swing HALF and the input's scale WIDTH
MID, HALF, WIDTH = 2.8, 0.15, 0.05


def tanh_gate(points: int = 6001, half: float = HALF, offset: float = 0.0, span: float = 0.3) -> swing.Transfer:
    vin = np.linspace(MID - span, MID + span, points)
    return swing.transfer(vin, MID - half * np.tanh((vin - MID - offset) / WIDTH))


def brute_square(curve: swing.Transfer) -> float:
    """Largest square with its corners on the sweep's points inside the upper left lobe, the points above
    y = x that lie under the curve (y <= f(x)) and right of its mirror (x >= f(y)), found without assuming
    that the curve falls."""
    x, f = curve.vin, curve.vout
    step = x[1] - x[0]

    def fits(count: int) -> bool:
        windows = sliding_window_view(f, count + 1)
        least, greatest = windows.min(axis=1), windows.max(axis=1)
        starts = x[:least.size]
        side = count * step
        # left edge at starts[i], bottom edge at starts[k]
        left, bottom = starts[:, None], starts[None, :]
        inside = (left >= greatest[None, :]) & (least[:, None] >= bottom + side) & (bottom >= left + side)
        return bool(inside.any())

    low, high = 0, x.size - 2
    while low < high:
        middle = (low + high + 1) // 2
        low, high = (middle, high) if fits(middle) else (low, middle - 1)
    return low * step


def test_tanh_gate_by_hand():
    # f(x) = MID - A tanh(u), u = (x - MID)/w, A = 0.15, w = 0.05, so f' = -(A/w) sech^2 u = -3 sech^2 u.
    # f' = -1 where cosh^2 u = 3, u = +-acosh(sqrt 3) = +-1.1462158, so VIL, VIH = MID -+ 0.0573108 V.
    # There tanh u = sqrt(2/3) = 0.8164966, so VOH, VOL = MID +- 0.1224745 V and NMH = NML = 0.0651637 V.
    # The curve is odd about (MID, MID), so the square's upper right corner (p, f(p)) and lower left corner
    # (-f(p), -p), relative to MID, give the side p + f(p), greatest where f'(p) = -1: 0.0651637 V again.
    found = swing.margins(tanh_gate())
    assert found.vil == pytest.approx(MID - 0.0573108, abs=1e-6)
    assert found.vih == pytest.approx(MID + 0.0573108, abs=1e-6)
    assert found.voh == pytest.approx(MID + 0.1224745, abs=1e-6)
    assert found.vol == pytest.approx(MID - 0.1224745, abs=1e-6)
    assert found.nmh == pytest.approx(0.0651637, abs=1e-6)
    assert found.nml == pytest.approx(0.0651637, abs=1e-6)
    assert found.square == pytest.approx(0.0651637, abs=1e-6)


def test_square_of_a_straight_line_gate_by_hand():
    # f = 1 below 0.4 and 0 above 0.6, straight between. The mirror is x = 0 above y = 0.6, so the square
    # [0, 0.4] x [0.6, 1] fits, and a corner on the sloped parts gives at most 0.4 - 0.8a with a >= 0.
    vin = np.linspace(-0.5, 1.5, 2001)
    curve = swing.transfer(vin, np.interp(vin, [-0.5, 0.4, 0.6, 1.5], [1, 1, 0, 0]))
    assert swing.square_margin(curve) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("offset", [0.0, 0.02, 0.04, -0.03])
def test_square_against_a_search_of_every_square(offset):
    found = swing.margins(tanh_gate(offset=offset))
    coarse = tanh_gate(points=1201, offset=offset)
    # the search's corners lie on its 0.5 mV grid, so it may fall short by one step and never exceed
    assert 0 <= found.square - brute_square(coarse) <= coarse.vin[1] - coarse.vin[0]
    assert found.nmh == pytest.approx(0.0651637 - offset, abs=1e-6)
    assert found.nml == pytest.approx(0.0651637 + offset, abs=1e-6)


def test_off_centre_gate_has_a_square_between_its_classic_margins():
    found = swing.margins(tanh_gate(offset=0.02))
    assert found.nmh < found.square < found.nml


def test_gain_just_above_one_has_slope_points_and_just_below_none():
    passing = swing.margins(tanh_gate(half=1.01 * WIDTH))
    assert passing.vil < MID < passing.vih and passing.square > 0
    with pytest.raises(SwingError, match="slope -1"):
        swing.margins(tanh_gate(half=0.99 * WIDTH))


def test_curve_that_passes_slope_minus_one_twice_each_way_fails():
    vin = np.linspace(2.4, 3.2, 4001)
    vout = MID - 0.075 * np.tanh((vin - 2.7) / WIDTH) - 0.075 * np.tanh((vin - 2.9) / WIDTH)
    with pytest.raises(SwingError, match="downward 2 times"):
        swing.margins(swing.transfer(vin, vout))


def test_rising_output_is_not_an_inverting_transfer():
    curve = tanh_gate()
    with pytest.raises(SwingError, match="does not fall"):
        swing.margins(swing.transfer(curve.vin, 2 * MID - curve.vout))


def test_too_few_points_fail_and_the_least_count_passes():
    assert swing.margins(tanh_gate(points=swing.MIN_POINTS)).square > 0
    with pytest.raises(SwingError, match="fewer than"):
        tanh_gate(points=swing.MIN_POINTS - 1)


@pytest.mark.parametrize("which", ["vin", "vout"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_values_that_are_not_finite_fail(which, value):
    curve = tanh_gate()
    arrays = {"vin": curve.vin.copy(), "vout": curve.vout.copy()}
    arrays[which][100] = value
    with pytest.raises(SwingError, match="not finite"):
        swing.transfer(arrays["vin"], arrays["vout"])


def test_input_that_stalls_fails():
    curve = tanh_gate()
    vin = curve.vin.copy()
    vin[50] = vin[49]
    with pytest.raises(SwingError, match="does not rise"):
        swing.transfer(vin, curve.vout)


def test_arrays_of_unequal_length_fail():
    with pytest.raises(SwingError, match="inputs"):
        swing.transfer(np.arange(30.0), np.arange(31.0))


def test_sweep_just_short_of_the_output_fails():
    # The output's top, MID + HALF tanh(span/w), reaches the sweep's end MID + span where span = HALF tanh(span/w).
    span = HALF
    for _ in range(50):
        span = HALF * math.tanh(span / WIDTH)
    assert swing.square_margin(tanh_gate(span=span + 1e-6)) > 0
    with pytest.raises(SwingError, match="does not span"):
        swing.square_margin(tanh_gate(span=span - 1e-6))


def test_transfer_from_a_raw_file():
    curve = tanh_gate(points=201)
    text = ascii_raw({"v(v-sweep)": list(curve.vin), "v(inp)": list(curve.vin), "v(outn)": list(curve.vout)})
    read = swing.read_transfer(text, "v(inp)", "V(OUTN)")
    assert np.allclose(read.vin, curve.vin, atol=1e-12) and np.allclose(read.vout, curve.vout, atol=1e-12)


def test_raw_file_without_the_vector_fails():
    curve = tanh_gate(points=201)
    text = ascii_raw({"v(inp)": list(curve.vin), "v(outp)": list(curve.vout)})
    with pytest.raises(SwingError, match="no v\\(outn\\)"):
        swing.read_transfer(text, "v(inp)", "v(outn)")


@pytest.mark.parametrize("damage", ["cut", "word", "header"])
def test_garbled_raw_file_fails(damage):
    curve = tanh_gate(points=201)
    text = ascii_raw({"v(inp)": list(curve.vin), "v(outn)": list(curve.vout)})
    if damage == "cut":
        text = text[:len(text) // 2]
    elif damage == "word":
        text = text.replace(repr(float(curve.vout[7])), "garbage", 1)
        assert "garbage" in text
    else:
        text = text.replace("No. Points", "Points")
    with pytest.raises(SwingError):
        swing.read_transfer(text, "v(inp)", "v(outn)")


def test_levels_from_the_load_rail():
    curve = tanh_gate()
    found = swing.levels(curve, 3.3)
    assert found.high == pytest.approx(3.3 - curve.vout[0], abs=1e-12)
    assert found.low == pytest.approx(3.3 - curve.vout[-1], abs=1e-12)
    assert found.swing == pytest.approx(curve.vout[0] - curve.vout[-1], abs=1e-12)
    # a non-inverting output gives the same levels
    assert swing.levels(swing.transfer(curve.vin, curve.vout[::-1]), 3.3) == found


def test_output_without_swing_fails_and_the_least_swing_passes():
    vin = np.linspace(2.5, 3.1, 41)
    flat = np.full_like(vin, 3.0)
    with pytest.raises(SwingError, match="no swing"):
        swing.levels(swing.transfer(vin, flat), 3.3)
    flat[-1] -= 1e-9
    assert swing.levels(swing.transfer(vin, flat), 3.3).swing > 0


def test_levels_of_a_switched_pair_in_either_order():
    assert swing.levels_of((3.0, 2.7), 3.3) == swing.levels_of((2.7, 3.0), 3.3) == Levels(pytest.approx(0.3),
                                                                                          pytest.approx(0.6))


@pytest.mark.parametrize("outputs", [(3.0,), (3.0, 2.7, 2.8), (3.0, math.nan)])
def test_levels_of_other_than_two_finite_outputs_fail(outputs):
    with pytest.raises(SwingError, match="two finite outputs"):
        swing.levels_of(outputs, 3.3)


def test_load_rail_that_is_not_finite_fails():
    with pytest.raises(SwingError, match="load rail"):
        swing.levels(tanh_gate(), math.nan)


def test_deviations_by_hand():
    nominal = Levels(0.02, 0.32)
    found = swing.deviations(nominal, [("hot", Levels(0.035, 0.29)), ("cold", Levels(0.02, 0.41))])
    # (0.035 - 0.02)/0.3 = +5 %, (0.29 - 0.32)/0.3 = -10 %, (0.41 - 0.32)/0.3 = +30 %
    assert found[0].condition == "hot" and found[0].high == pytest.approx(5.0) and found[0].low == pytest.approx(-10.0)
    assert found[1].high == pytest.approx(0.0) and found[1].low == pytest.approx(30.0)


def test_nominal_without_swing_fails_and_the_least_swing_passes():
    with pytest.raises(SwingError, match="nominal swing"):
        swing.deviations(Levels(0.3, 0.3), [("hot", Levels(0.3, 0.31))])
    assert swing.deviations(Levels(0.3, 0.3 + 1e-9), [("hot", Levels(0.3, 0.3))])[0].low == pytest.approx(-100.0)


def test_condition_with_levels_that_are_not_finite_fails():
    with pytest.raises(SwingError, match="not finite"):
        swing.deviations(Levels(0.0, 0.3), [("hot", Levels(math.nan, 0.3))])


A = Deviation("a", 4.0, -7.0)
B = Deviation("b", -2.0, 11.0)
C = Deviation("c", 1.0, 3.0)


@pytest.mark.parametrize("order", [[A, B, C], [C, B, A], [B, A, C]])
def test_spread_picks_the_extremes_in_any_order(order):
    found = swing.spread(order)
    assert (found.high_positive.value, found.high_positive.condition) == (4.0, "a")
    assert (found.high_negative.value, found.high_negative.condition) == (-2.0, "b")
    assert (found.low_positive.value, found.low_positive.condition) == (11.0, "b")
    assert (found.low_negative.value, found.low_negative.condition) == (-7.0, "a")


def test_spread_of_changes_all_one_way_names_the_least():
    found = swing.spread([Deviation("a", 3.0, 5.0), Deviation("b", 1.0, 2.0)])
    assert found.high_negative == swing.Extreme(1.0, "b") and found.low_negative == swing.Extreme(2.0, "b")


def test_spread_of_equal_changes_keeps_the_first():
    found = swing.spread([Deviation("a", 3.0, 3.0), Deviation("b", 3.0, 3.0)])
    assert found.high_positive.condition == "a" and found.low_negative.condition == "a"


def test_spread_of_nothing_fails():
    with pytest.raises(SwingError, match="no condition"):
        swing.spread([])

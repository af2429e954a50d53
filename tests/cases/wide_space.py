"""Pairs of lines that sit just inside or just past the space beside wide lines (M1.e, M1.f, Mn.e).

Each case is its name, its metal, its rectangles in um (left, bottom, right, top) and the rules that it
must break, none for a case that keeps them. Values are the kit deck's: M1.e 0.22 um beside a line wider
than 0.3 um over a run of more than 1.0 um, Mn.e 0.24 um beside one wider than 0.39 um over more than
1.0 um, and M1.f 0.6 um beside one wider than 10 um over more than 10 um.
"""

CASES = [
    # space
    ("m1_space_short", "Metal1", [(0, 0, 5, 0.6), (0, 0.815, 5, 1.415)], ["M1.e"]),
    ("m1_space_held", "Metal1", [(0, 0, 5, 0.6), (0, 0.82, 5, 1.42)], []),
    # width: a line of exactly 0.3 um is not wider than 0.3 um; the wide line below or above
    ("m1_both_at_width", "Metal1", [(0, 0, 5, 0.3), (0, 0.5, 5, 0.8)], []),
    ("m1_wide_below", "Metal1", [(0, 0, 5, 0.31), (0, 0.51, 5, 0.81)], ["M1.e"]),
    ("m1_wide_above", "Metal1", [(0, 0, 5, 0.3), (0, 0.5, 5, 0.81)], ["M1.e"]),
    # run: exactly 1.0 um is not more than 1.0 um
    ("m1_run_at_limit", "Metal1", [(0, 0, 5, 0.6), (4, 0.8, 9, 1.4)], []),
    ("m1_run_past_limit", "Metal1", [(0, 0, 5, 0.6), (3.99, 0.8, 9, 1.4)], ["M1.e"]),
    # a narrow line widened for 0.8 um or 1.2 um, its top edge flush, beside a narrow line over 5 um
    ("m1_short_wide_part", "Metal1", [(0, 0.4, 5, 0.6), (2, 0, 2.8, 0.6), (0, 0.8, 5, 1.0)], []),
    ("m1_long_wide_part", "Metal1", [(0, 0.4, 5, 0.6), (2, 0, 3.2, 0.6), (0, 0.8, 5, 1.0)], ["M1.e"]),
    # a notch within one polygon counts as a space
    ("m1_notch", "Metal1", [(0, 0, 5, 0.6), (0, 0.815, 5, 1.415), (4.5, 0, 5, 1.415)], ["M1.e"]),
    # Mn.e on the second and fifth metals
    ("m2_space_short", "Metal2", [(0, 0, 5, 0.4), (0, 0.635, 5, 1.035)], ["M2.e"]),
    ("m2_space_held", "Metal2", [(0, 0, 5, 0.4), (0, 0.64, 5, 1.04)], []),
    ("m2_both_at_width", "Metal2", [(0, 0, 5, 0.39), (0, 0.61, 5, 1.0)], []),
    ("m5_space_short", "Metal5", [(0, 0, 5, 0.4), (0, 0.635, 5, 1.035)], ["M5.e"]),
    # M1.f beside a line wider than 10 um, which the M1.e space does not reach
    ("m1f_space_short", "Metal1", [(0, 0, 12, 10.01), (0, 10.605, 12, 11.0)], ["M1.f"]),
    ("m1f_at_width", "Metal1", [(0, 0, 12, 10.0), (0, 10.595, 12, 11.0)], []),
    ("m1f_space_held", "Metal1", [(0, 0, 12, 10.01), (0, 10.61, 12, 11.0)], []),
]

"""Metal and via rules of the kit's DRC deck, and the current ratings that size wires and via arrays."""

import json
import math
from dataclasses import dataclass
from functools import cache

from tats import kit

from .layers import KLAYOUT_TECH

GRID = 0.005
VIA_CURRENT = kit.VIA_CURRENT


@dataclass(frozen=True)
class Metal:
    name: str
    width: float
    space: float
    wide_space: float
    wide_width: float
    area: float
    current_per_um: float


@dataclass(frozen=True)
class Cut:
    name: str
    below: str
    above: str
    size: float
    space: float
    array_space: float
    below_enclosure: float
    below_endcap: float
    above_enclosure: float
    above_endcap: float


@cache
def deck() -> dict[str, float]:
    """The DRC deck's rule values, and for rules that it keeps elsewhere (Mn.c1) the PCells' own."""
    pcells = json.loads((KLAYOUT_TECH / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())["techParams"]
    drc = json.loads((KLAYOUT_TECH / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    return {name: float(value) for name, value in (pcells | drc).items() if isinstance(value, (int, float))}


@cache
def metals() -> dict[str, Metal]:
    rule = deck()
    rating = kit.METAL_CURRENT_PER_UM
    stack = {"Metal1": Metal("Metal1", rule["M1_a"], rule["M1_b"], rule["M1_e"], rule["M1_e_w"], rule["M1_d"],
                             rating["Metal1"])}
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        stack[name] = Metal(name, rule["Mn_a"], rule["Mn_b"], rule["Mn_e"], rule["Mn_e_w"], rule["Mn_d"], rating[name])
    stack["TopMetal1"] = Metal("TopMetal1", rule["TM1_a"], rule["TM1_b"], rule["TM1_b"], rule["TM1_a"], 0.0,
                               rating["TopMetal1"])
    return stack


@cache
def cuts() -> dict[str, Cut]:
    rule = deck()
    found = {"Via1": Cut("Via1", "Metal1", "Metal2", rule["V1_a"], rule["V1_b"], rule["V1_b1"],
                         rule["V1_c"], rule["V1_c1"], rule["Mn_c"], rule["Mn_c1"])}
    for level in (2, 3, 4):
        found[f"Via{level}"] = Cut(f"Via{level}", f"Metal{level}", f"Metal{level + 1}", rule["Vn_a"], rule["Vn_b"],
                                   rule["Vn_b1"], rule["Vn_c"], rule["Vn_c1"], rule["Mn_c"], rule["Mn_c1"])
    # TopVia1 has no endcap rule, so its endcap is its plain enclosure.
    found["TopVia1"] = Cut("TopVia1", "Metal5", "TopMetal1", rule["TV1_a"], rule["TV1_b"], rule["TV1_b"],
                           rule["TV1_c"], rule["TV1_c"], rule["TV1_d"], rule["TV1_d"])
    return found


STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUT_ORDER = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# Via arrays of more than this many rows and columns need the wider array space (V1.b1, Vn.b1).
ARRAY_LIMIT = 3


def metal(name: str) -> Metal:
    try:
        return metals()[name]
    except KeyError:
        raise KeyError(f"no routing metal {name!r}; the stack is {', '.join(STACK)}") from None


def cut_between(lower: str, upper: str) -> list[Cut]:
    low, high = STACK.index(metal(lower).name), STACK.index(metal(upper).name)
    if low > high:
        low, high = high, low
    return [cuts()[CUT_ORDER[level]] for level in range(low, high)]


def metal_above(name: str) -> str:
    level = STACK.index(metal(name).name)
    if level + 1 >= len(STACK):
        raise ValueError(f"no metal above {name}")
    return STACK[level + 1]


def snap_up(value: float, step: float = 2 * GRID) -> float:
    return math.ceil(round(value / step, 6)) * step


def snap_down(value: float, step: float = GRID) -> float:
    return round(math.floor(round(value / step, 6)) * step, 6)


def snap(value: float, step: float = GRID) -> float:
    return round(round(value / step) * step, 6)


def wire_width(name: str, current: float) -> float:
    """Least width in um of a wire on metal name that carries current (A), on a 10 nm step."""
    rating = metal(name)
    return round(max(rating.width, snap_up(abs(current) / rating.current_per_um)), 6)


def via_count(current: float) -> int:
    return max(1, math.ceil(round(abs(current) / VIA_CURRENT, 9)))


def cut_rule(name: str) -> Cut:
    try:
        return cuts()[name]
    except KeyError:
        raise KeyError(f"no via layer {name!r}") from None


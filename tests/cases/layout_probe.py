"""Draws layout_probe, a small cell that proves tats.layout through signoff's drc and lvs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

import klayout.db as db  # noqa: E402

from tats.layout import (cap_cmim, label, new_layout, npn13g2, route, rppd, sg13_hv_nmos, strap, tie_beside,  # noqa: E402
                         tie_ring, via_stack)

NAME = "layout_probe"
PORTS = "C1 C2 B1 B2 E D G GND"
EMITTER_CURRENT = 6e-3
COLLECTOR_CURRENT = 10e-3
GND_Y = -17.0


def build() -> db.Layout:
    layout = new_layout()
    top = layout.create_cell(NAME)

    # differential pair
    left = npn13g2(top, 10, at=(0.0, 0.0), name="left", nets={"C": "C1", "B": "B1", "E": "E"},
                   currents={"C": COLLECTOR_CURRENT, "B": 0.5e-3, "E": EMITTER_CURRENT})
    right = npn13g2(top, 10, at=(25.0, 0.0), name="right", nets={"C": "C2", "B": "B2", "E": "E"},
                    currents={"C": COLLECTOR_CURRENT, "B": 0.5e-3, "E": EMITTER_CURRENT})
    straps = [strap(top, device["E"].box, "Metal2", EMITTER_CURRENT, net="E") for device in (left, right)]
    route(top, "Metal3", (straps[0].box.right, straps[0].box.center().y), (straps[1].box.left, straps[1].box.center().y),
          width=straps[0].box.height(), net="E", current=EMITTER_CURRENT)

    # collectors and bases
    collector = strap(top, left["C"].box, "Metal1", 3e-3, grow="high", net="C1")
    route(top, "Metal2", (8.0, collector.box.center().y), (8.0, 9.0), width=1.0, net="C1", current=2e-3)
    output = via_stack(top, "Metal2", "TopMetal1", centre=(8.0, 9.0), net="C1", current=COLLECTOR_CURRENT)
    strap(top, right["C"].box, "Metal1", COLLECTOR_CURRENT, grow="high", net="C2")
    bases = [strap(top, device["B"].box, "Metal1", 0.5e-3, grow="low", inset=0.03, net=net)
             for device, net in ((left, "B1"), (right, "B2"))]

    # bipolar ties and their return
    ring = tie_ring(top, left.bbox + right.bbox, clearance=1.0, current=0.0).box
    route(top, "Metal1", (ring.left + 0.4, ring.bottom + 0.4), (ring.left + 0.4, GND_Y), width=0.5, net="GND", current=0.0)

    # tail resistor from the shared emitter
    resistor = rppd(top, 1.0, 4.0, at=(21.0, -11.0), name="tail", nets={"PLUS": "GND", "MINUS": "E"}, current=0.4e-3)
    head = resistor["MINUS"].box
    via_stack(top, "Metal1", "Metal3", centre=head.center(), net="E", current=0.4e-3)
    route(top, "Metal3", head.center(), (head.center().x, straps[0].box.center().y), width=0.5, net="E", current=0.4e-3)
    foot = resistor["PLUS"].box
    route(top, "Metal1", foot.center(), (foot.center().x, GND_Y), width=0.5, net="GND", current=0.4e-3)

    # base capacitor
    tap = db.DPoint(41.0, bases[1].box.center().y)
    route(top, "Metal2", tap, (tap.x, -6.5), width=0.3, net="B2", current=0.4e-3)
    via_stack(top, "Metal2", "TopMetal1", centre=(tap.x, -6.5), net="B2", current=0.4e-3)
    capacitor = cap_cmim(top, 10.0, 10.0, at=(47.0, -13.0), name="base", nets={"PLUS": "B2", "MINUS": "GND"},
                         current=0.4e-3)
    route(top, "TopMetal1", (tap.x, -6.5), (capacitor["PLUS"].box.left + 1.0, -6.5), width=1.64, net="B2", current=0.4e-3)
    bottom = capacitor["MINUS"].box
    route(top, "Metal5", (bottom.center().x, bottom.bottom + 0.5), (bottom.center().x, GND_Y), width=1.0, net="GND",
          current=0.4e-3)
    via_stack(top, "Metal1", "Metal5", centre=(bottom.center().x, GND_Y), net="GND", current=0.4e-3)

    # hv nmos and its tie
    mos = sg13_hv_nmos(top, 2.0, 0.45, 1, at=(65.0, -12.0), name="mos", nets={"D": "D", "G": "G", "S": "GND"},
                       currents={"D": 0.1e-3, "G": 1e-6, "S": 0.1e-3})
    source = mos["S"].box
    route(top, "Metal1", source.center(), (source.center().x, GND_Y), width=source.width(), net="GND", current=0.1e-3)
    mos_tie = tie_beside(top, mos, "left")["TIE"].box
    route(top, "Metal1", mos_tie.center(), (mos_tie.center().x, GND_Y), width=0.5, net="GND", current=0.0)

    # ground rail
    route(top, "Metal1", (ring.left, GND_Y), (source.right + 1.0, GND_Y), width=1.0, net="GND", current=0.5e-3)

    # ports
    for text, terminal in (("B1", left["B"]), ("B2", right["B"]), ("D", mos["D"]), ("G", mos["G"])):
        label(top, terminal.layer, terminal.box.center(), text, 0.2)
    label(top, "TopMetal1", output.pad("TopMetal1").center(), "C1")
    label(top, "Metal1", right["C"].box.center(), "C2", 0.2)
    label(top, "Metal3", (21.5, straps[0].box.center().y), "E")
    label(top, "Metal1", (0.0, GND_Y), "GND")
    return layout


def main(argv: list[str]) -> int:
    target = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "probe_layout" / f"{NAME}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write(str(target))
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

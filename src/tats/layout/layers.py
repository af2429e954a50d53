"""Layer names of the SG13G2 kit, read from its KLayout layer properties."""

import os
import xml.etree.ElementTree as ElementTree
from functools import cache
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout"

# Magic and the kit's LVS deck both read port names from texts on the text purpose of a metal.
LABEL_PURPOSE = "text"


@cache
def table() -> dict[str, tuple[int, int]]:
    found = {}
    root = ElementTree.parse(KLAYOUT_TECH / "tech" / "sg13g2.lyp").getroot()
    for properties in root.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].strip().split("/")
        found[name.strip()] = (int(number), int(datatype))
    return found


def layer(name: str) -> tuple[int, int]:
    """(layer, datatype) of a kit name such as "Metal1" (its drawing purpose) or "Metal1.text"."""
    full = name if "." in name else f"{name}.drawing"
    try:
        return table()[full]
    except KeyError:
        raise KeyError(f"the kit has no layer {name!r}") from None


def index(layout: db.Layout, name: str) -> int:
    number, datatype = layer(name)
    found = layout.find_layer(number, datatype)
    if found is not None:
        return found
    return layout.layer(db.LayerInfo(number, datatype, name if "." in name else f"{name}.drawing"))

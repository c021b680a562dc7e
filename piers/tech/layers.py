"""SG13G2 layer table, read from the kit's KLayout layer properties."""

import functools
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"


class TechError(RuntimeError):
    """The kit or a request to the technology layer is not usable."""


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(root) / kit
    if kit != KIT or not path.is_dir():
        raise TechError(f"kit {kit!r} is not supported here; Piers needs {KIT} under PDK_ROOT ({root})")
    return path


def klayout_tech(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


@functools.lru_cache(maxsize=None)
def layer_table(kit=KIT):
    """Map 'Layer.purpose' to (layer, datatype) for every named layer of the kit."""
    path = klayout_tech(kit) / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise TechError(f"layer properties file missing: {path}")
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", path.read_text(), re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source and "." in name.group(1):
            table[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if not table:
        raise TechError(f"no layers read from {path}")
    return table


def layer(name, purpose="drawing", kit=KIT):
    """(layer, datatype) of a named layer, such as layer('Metal5', 'pin')."""
    if isinstance(name, (list, tuple)):
        name, purpose = name
    key = f"{name}.{purpose}"
    table = layer_table(kit)
    if key not in table:
        raise TechError(f"layer {key} is not in the kit's layer table")
    return table[key]

"""Process kit paths"""

import os
from pathlib import Path

KITS = ("sky130A",)

# FET corners of the combined model library, and the sections that carry each resistor view
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES_SECTIONS = {"nom": "tt", "high": "hh", "low": "ll"}


def kit_root(kit="sky130A"):
    """Return the kit folder under PDK_ROOT, refusing unknown kits."""
    if kit not in KITS:
        raise ValueError(f"kit {kit!r} is not supported, use one of {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise RuntimeError(f"kit {kit} not found under {root}")
    return path


def model_lib(kit="sky130A"):
    """Return the combined ngspice model library of the kit."""
    path = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"model library missing: {path}")
    return path


def model_file(name, kit="sky130A"):
    """Return one file of the combined models, for reading card values."""
    path = kit_root(kit) / "libs.tech" / "combined" / "continuous" / name
    if not path.is_file():
        raise RuntimeError(f"model file missing: {path}")
    return path


def lib_line(section, kit="sky130A"):
    """Return the .lib line of one section, refusing sections the library does not define."""
    known = set(PROCESSES) | set(RES_SECTIONS.values()) | {f"{p}_mm" for p in PROCESSES}
    if section not in known:
        raise ValueError(f"model library section {section!r} is not known")
    return f".lib {model_lib(kit)} {section}"

"""Table build settings"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit as kits

MOS_DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
NPN_DEVICE = "npn_05v5_W1p00L1p00"
RES_DEVICE = "res_xhigh_po"


class TableError(ValueError):
    """A table that is missing or garbled, or a point outside it."""


def parse_number(text, what):
    """Return a finite float, refusing text that is not one."""
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise TableError(f"{what} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise TableError(f"{what} is not finite: {text!r}")
    return value


@dataclass
class Config:
    """What one `gravel lut build` makes."""

    devices: tuple = MOS_DEVICES
    corners: tuple = kits.PROCESSES
    temps: tuple = (-40.0, 27.0, 125.0)
    out: Path = Path("build/lut")
    kit: str = "sky130A"
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.out = Path(self.out)
        for device in self.devices:
            if device not in MOS_DEVICES:
                raise ValueError(f"device {device!r} has no table sweep, use {', '.join(MOS_DEVICES)}")
        for corner in self.corners:
            if corner not in kits.PROCESSES:
                raise ValueError(f"corner {corner!r} is not one of {', '.join(kits.PROCESSES)}")
        if not self.devices or not self.corners or not self.temps:
            raise ValueError("devices, corners and temperatures must not be empty")
        self.temps = tuple(float(t) for t in self.temps)

    @property
    def runs(self):
        return self.out / "runs"


def header(title, section, temp, kit="sky130A"):
    """Return the opening lines of a deck: title, models and temperature."""
    return f"{title}\n{kits.lib_line(section, kit)}\n.temp {temp:g}\n"


def temp_tag(temp):
    """Return a file-name tag for a temperature, such as m40 or 125."""
    return f"m{abs(temp):g}" if temp < 0 else f"{temp:g}"

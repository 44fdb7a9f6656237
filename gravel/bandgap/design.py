"""Bandgap design point"""

import math
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import kit as kits
from .. import lut

GRID = 0.005
MIRROR_AREA = 32.0
TRIM_BITS = 4
RON_LIMIT = 200.0

# Table bias of the switch hand calculation: the smallest VDS of the tables
SWITCH_VDS = 0.025


class DesignError(ValueError):
    """A design point that is missing, garbled or names a device the kit lacks."""


@dataclass(frozen=True)
class Mos:
    device: str
    w: float
    l: float

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Design:
    """The sized bandgap cell, as read from designs/bandgap.toml."""

    path: str
    vref_v: float
    power_up_code: int
    npn: str
    n: int
    res: str
    unit_l: float
    long_l: float
    re_units: int
    rb_fixed_units: int
    trim_units: tuple
    r2_units: int
    r3_units: int
    mirror: Mos
    degeneration_segments: int
    cascode: Mos
    bias_segments: int
    tail_legs: int
    output_legs: int
    pair: Mos
    load: Mos
    driver: Mos
    switch: Mos
    switch_count: int
    sense_legs: int
    sense_segments: int
    inverter_n: Mos
    inverter_p: Mos
    pulldown: Mos

    def rb_units(self, code):
        """Return Rb in unit segments at a trim code; a set bit shorts its segment."""
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** TRIM_BITS:
            raise DesignError(f"trim code must be a whole number from 0 to {2 ** TRIM_BITS - 1}, not {code!r}")
        return self.rb_fixed_units + sum(units for bit, units in enumerate(self.trim_units) if not code >> bit & 1)

    @property
    def legs(self):
        """Return {leg: copies of the unit current} of every branch fed from VDD."""
        return {"M1 output": 1, "M2 Q1": 1, "M3 Q2": 1, "M4 opamp tail": self.tail_legs,
                "M5 opamp output": self.output_legs, "M6 start-up sense": self.sense_legs}


# Reading

def _table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{where}: table [{key}] missing")
    return value


def _number(data, key, where, whole=False, grid=False):
    value = data.get(key)
    if value is None:
        raise DesignError(f"{where}: {key} missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} = {value!r} is not a number")
    if whole and not isinstance(value, int):
        raise DesignError(f"{where}: {key} = {value!r} is not a whole number")
    if not (math.isfinite(value) and value > 0):
        raise DesignError(f"{where}: {key} = {value!r} is not positive")
    if grid and abs(value / GRID - round(value / GRID)) > 1e-6:
        raise DesignError(f"{where}: {key} = {value!r} um is off the {GRID} um grid")
    return value


@lru_cache(maxsize=None)
def _kit_subckts(kit):
    """Return the lower-case names of every subcircuit in the kit's combined models."""
    root = kits.kit_root(kit) / "libs.tech" / "combined"
    names = set()
    for path in sorted(root.rglob("*.spice")):
        for match in re.finditer(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"), re.M | re.I):
            names.add(match.group(1).lower())
    if not names:
        raise DesignError(f"no subcircuits found under {root}")
    return frozenset(names)


def _device(data, where, kind, kit):
    name = data.get("device")
    if not isinstance(name, str) or not name:
        raise DesignError(f"{where}: device missing")
    if not name.startswith(kind):
        raise DesignError(f"{where}: device {name!r} is not a {kind} device")
    if f"sky130_fd_pr__{name}".lower() not in _kit_subckts(kit):
        raise DesignError(f"{where}: device {name!r} is not in the kit {kit} (no subcircuit sky130_fd_pr__{name})")
    return name


def _mos(part, where, kind, kit):
    return Mos(_device(part, where, kind, kit), _number(part, "w", where, grid=True),
               _number(part, "l", where, grid=True))


def load_design(path="designs/bandgap.toml", kit="sky130A"):
    """Read and check a design point, refusing a missing file, a garbled value or a device the kit lacks."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design point missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path} is not valid TOML: {error}") from error
    where = "design point"
    if data.get("block") != "bandgap":
        raise DesignError(f"{path}: block must be 'bandgap', not {data.get('block')!r}")

    npn = _table(data, "npn", where)
    resistor = _table(data, "resistor", where)
    mirror = _table(data, "mirror", where)
    cascode = _table(data, "cascode", where)
    opamp = _table(data, "opamp", where)
    switch = _table(data, "switch", where)
    startup = _table(data, "startup", where)

    trim = resistor.get("trim_units")
    if not (isinstance(trim, list) and len(trim) == TRIM_BITS
            and all(isinstance(t, int) and not isinstance(t, bool) and t > 0 for t in trim)):
        raise DesignError(f"[resistor]: trim_units must be {TRIM_BITS} positive whole numbers, not {trim!r}")
    code = data.get("power_up_code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 < code < 2 ** TRIM_BITS - 1:
        raise DesignError(f"power_up_code must lie strictly between 0 and {2 ** TRIM_BITS - 1}, not {code!r}")

    design = Design(
        path=str(path),
        vref_v=_number(data, "vref_v", where),
        power_up_code=code,
        npn=_device(npn, "[npn]", "npn_", kit),
        n=_number(npn, "n", "[npn]", whole=True),
        res=_device(resistor, "[resistor]", "res_", kit),
        unit_l=_number(resistor, "unit_l", "[resistor]", grid=True),
        long_l=_number(resistor, "long_l", "[resistor]", grid=True),
        re_units=_number(resistor, "re_units", "[resistor]", whole=True),
        rb_fixed_units=_number(resistor, "rb_fixed_units", "[resistor]", whole=True),
        trim_units=tuple(trim),
        r2_units=_number(resistor, "r2_units", "[resistor]", whole=True),
        r3_units=_number(resistor, "r3_units", "[resistor]", whole=True),
        mirror=_mos(mirror, "[mirror]", "pfet_", kit),
        degeneration_segments=_number(mirror, "degeneration_segments", "[mirror]", whole=True),
        cascode=_mos(cascode, "[cascode]", "pfet_", kit),
        bias_segments=_number(cascode, "bias_segments", "[cascode]", whole=True),
        tail_legs=_number(opamp, "tail_legs", "[opamp]", whole=True),
        output_legs=_number(opamp, "output_legs", "[opamp]", whole=True),
        pair=_mos(_table(opamp, "pair", "[opamp]"), "[opamp.pair]", "pfet_", kit),
        load=_mos(_table(opamp, "load", "[opamp]"), "[opamp.load]", "nfet_", kit),
        driver=_mos(_table(opamp, "driver", "[opamp]"), "[opamp.driver]", "nfet_", kit),
        switch=_mos(switch, "[switch]", "nfet_", kit),
        switch_count=_number(switch, "count", "[switch]", whole=True),
        sense_legs=_number(startup, "sense_legs", "[startup]", whole=True),
        sense_segments=_number(startup, "sense_segments", "[startup]", whole=True),
        inverter_n=_mos(_table(startup, "inverter_n", "[startup]"), "[startup.inverter_n]", "nfet_", kit),
        inverter_p=_mos(_table(startup, "inverter_p", "[startup]"), "[startup.inverter_p]", "pfet_", kit),
        pulldown=_mos(_table(startup, "pulldown", "[startup]"), "[startup.pulldown]", "nfet_", kit),
    )
    if design.mirror.area < MIRROR_AREA:
        raise DesignError(f"[mirror]: W L = {design.mirror.area:g} um2 is below {MIRROR_AREA:g} um2")
    return design


# Hand figures

def idd_hand(design, ic):
    """Return the supply current of the legs fed from VDD, each leg carrying the collector current ic."""
    return sum(design.legs.values()) * ic


def switch_ron_hand(design, corner, temp, vdd, source_v, root=None):
    """Return the on-resistance in Ohm of one trim switch from the gm/ID table at a small VDS.

    The table's ID/W at VGS = VDD - source_v, VSB = source_v and the smallest VDS gives the
    channel conductance of the whole switch, its width times its device count.
    """
    table = lut.table(design.switch.device, corner, temp, root)
    id_w = table.lookup("id_w", l=design.switch.l, vgs=vdd - source_v, vds=SWITCH_VDS, vsb=source_v)
    return SWITCH_VDS / (id_w * design.switch.w * design.switch_count)

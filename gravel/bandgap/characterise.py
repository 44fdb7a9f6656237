"""Bandgap cell characterisation runs"""

import tomllib
from pathlib import Path

from .. import kit as kits
from ..spice import Job, SimulationError, printed_values, run_jobs
from . import oppoint, supply
from .design import SWITCH_VDS

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"


def sign_off_corners(path=LIMITS):
    """Return {corner: (process, VDD, temperature)} of the locked specification table."""
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
        return {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"])) for c in corners}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"no corner table in {path}: {error}") from error


CORNERS = sign_off_corners()

# Highest source voltage of a trim switch, VB at -40 °C, which leaves the least gate drive
SWITCH_SOURCE_V = 0.85


def switch_deck(design, corner, kit="sky130A"):
    """Return a deck that drives one trim switch at SWITCH_VDS and prints its on-resistance."""
    process, vdd, temp = CORNERS[corner]
    lines = [f"trim switch on-resistance at {corner}",
             kits.lib_line(process, kit),
             f".temp {temp:g}",
             "* switch gate at VDD, source at the Rb tap",
             f"vg g 0 {vdd:g}",
             f"vs s 0 {SWITCH_SOURCE_V:g}",
             f"vd d 0 {SWITCH_SOURCE_V + SWITCH_VDS:g}"]
    for j in range(design.switch_count):
        lines.append(f"xs{j + 1} d g s 0 sky130_fd_pr__{design.switch.device} w={design.switch.w} l={design.switch.l}")
    lines += [".control", "set num_threads=1", "op",
              f"let ron_ohm = {SWITCH_VDS:g} / -i(vd)", "print ron_ohm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_ron(design, corners, folder, kit="sky130A", count=None):
    """Return {corner: simulated on-resistance in Ohm} of one trim switch."""
    jobs = [Job(f"switch_{corner}", switch_deck(design, corner, kit)) for corner in corners]
    folders = run_jobs(jobs, folder, label="trim switch", count=count)
    return {corner: printed_values((folders[f"switch_{corner}"] / "ngspice.out").read_text(),
                                   ["ron_ohm"])["ron_ohm"] for corner in corners}


def bench_deck(views, bench, section, temp, vdd, kit="sky130A"):
    """Return an emitted bench with models, temperature, VDD and the cells put in.

    views holds the emitted texts by relative path; npn_array comes from cells/ of the project.
    """
    lines = views[f"benches/bandgap/{bench}.sp"].splitlines()
    cells = [views["cells/bandgap.spice"], views["cells/res_array.spice"],
             (ROOT / "cells" / "npn_array.spice").read_text()]
    head = [lines[0], kits.lib_line(section, kit), f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(head + "\n".join(cells).splitlines() + lines[1:]) + "\n"


def supply_deck(views, section, temp, vdd, kit="sky130A"):
    """Return the emitted supply bench, ready to run."""
    return bench_deck(views, "supply", section, temp, vdd, kit)


def supply_point(views, folder, section="tt", temp=27.0, vdd=3.3, kit="sky130A"):
    """Return {idd_ua, vref_v} of the supply bench at one process section, temperature and VDD, as
    its post-processor prints them; raise SimulationError where it prints none."""
    job = Job("supply", supply_deck(views, section, temp, vdd, kit))
    found = run_jobs([job], folder, label="supply")["supply"]
    try:
        figures, reason = supply.figures(found / "ngspice.out")
    except oppoint.PointError as error:
        raise SimulationError(f"supply bench log refused: {error}") from error
    if reason:
        raise SimulationError(f"no value of idd_ua: {reason}")
    return figures

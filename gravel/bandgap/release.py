"""Bandgap start-up release and leakage figures

Reads the "release:" lines of the release bench (benches/bandgap/release.sp), one at the working
point and one at the held point, and prints the release current over the working current, and the
opamp tail's VSD above its VDSAT at release, with VDSAT read from the gm/ID tables at the bias that
the bench prints. With leak, reads the "leak:" line of the leakage bench that gravel.bandgap.commands
renders, and prints the pull-down's leakage over the Q1 leg's current. Run by signoff after each run,
as python -m gravel.bandgap.release [leak] [LOG], with the corner's process and temperature from
SIGNOFF_PROCESS and SIGNOFF_TEMP.
"""

import os
import sys
from pathlib import Path

from .. import lut
from ..spice import printed_values
from . import oppoint
from .design import load_design
from .emit import RELEASE, RELEASE_INJECT_A

RELEASE_FIELDS = {
    "work": ("work_ua",),
    "held": ("release_ua", "pulldown_ua", "sense_ua", "tail_vgs_v", "tail_vds_v", "tail_vsb_v", "c1_v"),
}
LEAK_FIELDS = {"work": ("leak_ua", "work_ua")}

# Raw-file vectors of the held point: the replica ammeters of the Q1 leg, the Q2 leg, rx and Rs, and
# the nets around the opamp tail
EXACT = ("i(vri2)", "i(vri3)", "i(vrrx)", "i(vrrs)", "v(vdd)", "v(xdut.s4_1)", "v(xdut.pg)", "v(xdut.tail)",
         "v(xdut.c1)")


def held_values(exact):
    """Return the held point's printed quantities from its raw-file vectors."""
    return {
        "release_ua": exact["i(vri2)"] * 1e6,
        "pulldown_ua": (exact["i(vri3)"] + RELEASE_INJECT_A - exact["i(vrrx)"]) * 1e6,
        "sense_ua": exact["i(vrrs)"] * 1e6,
        "tail_vgs_v": exact["v(xdut.s4_1)"] - exact["v(xdut.pg)"],
        "tail_vds_v": exact["v(xdut.s4_1)"] - exact["v(xdut.tail)"],
        "tail_vsb_v": exact["v(vdd)"] - exact["v(xdut.s4_1)"],
        "c1_v": exact["v(xdut.c1)"],
    }


def corner():
    """Return (process, temperature) of the run from signoff's environment."""
    try:
        return os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise ValueError(f"{error.args[0]} is not set: run under signoff, which sets it") from error


def tail_vdsat(design, process, temp, point):
    """Return the VDSAT of the opamp tail device at the printed bias, from the gm/ID table. The table's
    devices are 5 um wide and the kit bins the pfet's model by width, so it reads about 7 % above
    the 8 um tail's own VDSAT at tt and leaves the margin on the safe side."""
    table = lut.table(design.mirror.device, process, temp)
    return table.lookup("vdsat", l=design.mirror.l, vgs=point["tail_vgs_v"], vds=point["tail_vds_v"],
                        vsb=point["tail_vsb_v"])


def release_figures(log, design, process, temp):
    """Return (figures, reasons) of a release log."""
    plots = {}
    points = oppoint.read_points(log, "release", RELEASE_FIELDS, plots)
    figures, reasons = {}, []
    work, held = points["work"], points["held"]
    exact = oppoint.raw_values(Path(log).parent, work, ("i(vri2)",), "release work", plots)
    work["work_ua"] = oppoint.agrees(work["work_ua"], exact["i(vri2)"] * 1e6, "work_ua", "release work")
    exact = oppoint.raw_values(Path(log).parent, held, EXACT, "release held", plots)
    for name, value in held_values(exact).items():
        held[name] = oppoint.agrees(held[name], value, name, "release held")
    reason = oppoint.off_reason(work)
    if reason:
        reasons.append(f"no working point: {reason}")
    else:
        figures["work_ua"] = work["work_ua"]
    reason = oppoint.off_reason(held)
    share = held["pulldown_ua"] / held["sense_ua"] if held["sense_ua"] > 0 else 0.0
    if reason is None and not share > RELEASE["release_fraction"]:
        reason = (f"the pull-down carries {share:.4f} of the sensed current, not over "
                  f"{RELEASE['release_fraction']:g}: the start-up does not hold the core")
    if reason:
        reasons.append(f"held point: {reason}")
        return figures, reasons
    vdsat = tail_vdsat(design, process, temp, held)
    figures.update({
        "release_ua": held["release_ua"], "held": share,
        "tail_vds_v": held["tail_vds_v"], "tail_vdsat_v": vdsat, "tail_margin_v": held["tail_vds_v"] - vdsat,
        "release_apart_mv": held["apart"] * 1e3, "c1_v": held["c1_v"],
    })
    if "work_ua" in figures:
        figures["release_frac"] = held["release_ua"] / work["work_ua"]
    return figures, reasons


def leak_figures(log):
    """Return (figures, reasons) of a leakage log."""
    plots = {}
    point = oppoint.read_points(log, "leak", LEAK_FIELDS, plots)["work"]
    exact = oppoint.raw_values(Path(log).parent, point, ("i(vri2)",), "leak", plots)
    point["work_ua"] = oppoint.agrees(point["work_ua"], exact["i(vri2)"] * 1e6, "work_ua", "leak")
    printed = printed_values(Path(log).read_text(), ["leak_a"])["leak_a"]
    point["leak_ua"] = oppoint.agrees(point["leak_ua"], printed * 1e6, "leak_ua", "leak")
    reason = oppoint.off_reason(point)
    if reason:
        return {}, [f"no working point: {reason}"]
    return {"work_ua": point["work_ua"], "leak_pa": point["leak_ua"] * 1e6,
            "leak_frac": point["leak_ua"] / point["work_ua"]}, []


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    leak = bool(argv) and argv[0] == "leak"
    if leak:
        argv = argv[1:]

    def judge(log):
        if leak:
            figures, reasons = leak_figures(log)
        else:
            process, temp = corner()
            figures, reasons = release_figures(log, load_design("designs/bandgap.toml"), process, temp)
        for reason in reasons:
            print(f"{'leak' if leak else 'release'}: no figure: {reason}")
        oppoint.print_figures(figures, {})

    return oppoint.main_for("leak" if leak else "release", argv, judge)


def leak_main(argv=None):
    return main(["leak", *(argv or [])])


if __name__ == "__main__":
    raise SystemExit(main())

"""Bandgap supply-current figures

Reads the "supply:" line of the supply bench (benches/bandgap/supply.sp) and prints idd_ua and
vref_v where the point sits on the working point with every node of its raw file inside the rails.
Run by signoff after each run of the bench, as python -m gravel.bandgap.supply.
"""

import sys
from pathlib import Path

from . import oppoint
from .emit import SETTLE

FIELDS = {"work": ("idd_ua", "vref_v")}


def figures(log):
    """Return ({idd_ua, vref_v}, None) of a supply log, or ({}, reason) off the working point."""
    plots = {}
    point = oppoint.read_points(log, "supply", FIELDS, plots)["work"]
    exact = oppoint.raw_values(Path(log).parent, point, ("i(vdd)", "v(vref)"), "supply", plots)
    point["idd_ua"] = oppoint.agrees(point["idd_ua"], -exact["i(vdd)"] * 1e6, "idd_ua", "supply")
    point["vref_v"] = oppoint.agrees(point["vref_v"], exact["v(vref)"], "vref_v", "supply")
    reason = oppoint.off_reason(point)
    if reason is None and not point["vref_v"] > SETTLE["vref"]:
        reason = f"VREF collapsed to {point['vref_v']:.4f} V"
    if reason:
        return {}, reason
    return {"idd_ua": point["idd_ua"], "vref_v": point["vref_v"]}, None


def judge(log):
    found, reason = figures(log)
    if reason:
        print(f"supply: no figure printed: {reason}")
    oppoint.print_figures(found, {})


def main(argv=None):
    return oppoint.main_for("supply", sys.argv[1:] if argv is None else argv, judge)


if __name__ == "__main__":
    raise SystemExit(main())

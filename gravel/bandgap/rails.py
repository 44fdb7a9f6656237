"""Bandgap rails check"""

import re
from pathlib import Path

import numpy as np

from .. import spice
from ..spice import Plot, SimulationError
from .emit import RAIL_MARGIN

RAIL = RAIL_MARGIN

# Bench-side nodes left out of the check: the deck's trim-code source holds 0 to 15 V
BENCH_NODES = frozenset({"code"})

# ngspice writes the swept source of a DC sweep as the node voltage v(v-sweep), so leave it out by
# name. A temperature sweep's temp-sweep is of its own type and no node voltage.
SWEPT = "v-sweep"

NODE = re.compile(r"^v\((.+)\)$")


class RailsError(ValueError):
    """A raw file or point that cannot be judged: missing, cut short, garbled or without its nodes."""


def read_plot(path):
    """Return the last plot of an ngspice binary raw file (gravel.spice.read_plot), refusing a file
    that is missing, cut short or garbled."""
    try:
        return spice.read_plot(path)
    except SimulationError as error:
        raise RailsError(str(error)) from error


def outside(plot, row, rail=RAIL):
    """Return the nodes, without v( ), that lie more than rail above v(vdd) or more than rail below 0 at
    a row of the plot, sorted. A node whose value is not a number counts as outside."""
    if np.iscomplexobj(plot.values):
        raise RailsError("the plot is complex, not a DC solution")
    if not isinstance(row, (int, np.integer)) or isinstance(row, bool) or not 0 <= row < len(plot.values):
        raise RailsError(f"row {row!r} is not one of the plot's {len(plot.values)} points")

    # find the node voltages
    nodes = {}
    for column, (name, kind) in enumerate(zip(plot.names, plot.kinds)):
        match = NODE.match(name)
        if match and kind == "voltage":
            nodes.setdefault(match.group(1), column)
    if "vdd" not in nodes:
        raise RailsError("the plot holds no v(vdd)")
    values = plot.values[row]
    vdd = values[nodes.pop("vdd")]
    if not np.isfinite(vdd):
        raise RailsError(f"v(vdd) is {vdd} at row {row}")
    checked = {node: column for node, column in nodes.items() if node not in BENCH_NODES and node != SWEPT}
    if not checked:
        raise RailsError("the plot holds no node voltage besides v(vdd)")

    return sorted(node for node, column in checked.items() if not -rail <= values[column] <= vdd + rail)


def wild(folder, refs, rail=RAIL, plots=None):
    """Return {label: nodes outside the rails} of a bench's points; refs is {label: (raw number, row)},
    each naming the file p<number>.raw in folder and the row of the point's final solution. plots,
    a dict by path, keeps the files read for the caller."""
    if not refs:
        raise RailsError("no points to check")
    folder = Path(folder)
    plots = {} if plots is None else plots
    found = {}
    for label, (number, row) in refs.items():
        name = f"p{number}.raw"
        path = folder / name
        if path not in plots:
            try:
                plots[path] = read_plot(path)
            except RailsError as error:
                raise RailsError(f"{label}: {error}") from error
        try:
            found[label] = outside(plots[path], row, rail)
        except RailsError as error:
            raise RailsError(f"{label}: {name}: {error}") from error
    return found


def describe(names, most=3):
    """Return node names for a report: the first most of them, and a count of the rest."""
    names = list(names)
    most = max(1, most)
    if not names:
        return "none"
    if len(names) > most:
        return f"{', '.join(names[:most])} and {len(names) - most} more"
    if len(names) == 1:
        return names[0]
    return f"{', '.join(names[:-1])} and {names[-1]}"

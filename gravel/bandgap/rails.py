"""Bandgap rails check"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .emit import RAIL_MARGIN

RAIL = RAIL_MARGIN

# Bench-side nodes left out of the check: the deck's trim-code source holds 0 to 15 V
BENCH_NODES = frozenset({"code"})

# ngspice writes the swept source of a DC sweep as the node voltage v(v-sweep), so leave it out by
# name. A temperature sweep's temp-sweep is of its own type and no node voltage.
SWEPT = "v-sweep"

NODE = re.compile(r"^v\((.+)\)$")
START = b"Title:"
BINARY = b"Binary:\n"


class RailsError(ValueError):
    """A raw file or point that cannot be judged: missing, cut short, garbled or without its nodes."""


@dataclass
class Plot:
    """One plot of a raw file: its variables' names and types in lower case, and its values, one
    row for each point."""

    names: list
    kinds: list
    values: np.ndarray


def header(text, path):
    """Return (fields, names, kinds) of a plot's header, refusing a line that is neither a field nor a
    variable."""
    fields, names, kinds = {}, [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise RailsError(f"raw file {path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            kinds.append(parts[2].lower())
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise RailsError(f"raw file {path}: garbled header line {line!r}")
        fields[key.strip().lower()] = value.strip()
    return fields, names, kinds


def read_plot(path):
    """Return the last plot of an ngspice binary raw file. A file holds one plot for each write to it,
    one after another, and a bench's points name rows of the last."""
    path = Path(path)
    if not path.is_file():
        raise RailsError(f"raw file missing: {path}")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RailsError(f"raw file {path} unreadable: {error.strerror}") from error

    plots = []
    position = 0
    while position < len(data):
        # take the header up to its Binary line
        if not data.startswith(START, position):
            what = "does not begin with a plot" if not plots else f"holds {len(data) - position} bytes past its data"
            raise RailsError(f"raw file {path} {what}")
        marker = data.find(BINARY, position)
        if marker < 0:
            raise RailsError(f"raw file {path}: plot {len(plots) + 1} has no binary data; "
                             "the deck must set filetype=binary")
        fields, names, kinds = header(data[position:marker].decode("utf-8", errors="replace"), path)

        # check the counts
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError) as error:
            raise RailsError(f"raw file {path}: header lacks the variable or point count") from error
        if count < 1 or points < 0:
            raise RailsError(f"raw file {path}: header counts {count} variables and {points} points")
        if len(names) != count:
            raise RailsError(f"raw file {path}: header lists {len(names)} of {count} variables")

        # take the data
        complex_data = "complex" in fields.get("flags", "").lower()
        start = marker + len(BINARY)
        end = start + count * points * (16 if complex_data else 8)
        if end > len(data):
            raise RailsError(f"raw file {path} cut short: {len(data) - start} of {end - start} bytes of data")
        values = np.frombuffer(data[start:end], dtype="<c16" if complex_data else "<f8").reshape(points, count)
        plots.append(Plot(names, kinds, values.copy()))
        position = end

    if not plots:
        raise RailsError(f"raw file {path} holds no plot")
    return plots[-1]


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


def wild(folder, refs, rail=RAIL):
    """Return {label: nodes outside the rails} of a bench's points; refs is {label: (raw number, row)},
    each naming the file p<number>.raw in folder and the row of the point's final solution."""
    if not refs:
        raise RailsError("no points to check")
    folder = Path(folder)
    plots = {}
    found = {}
    for label, (number, row) in refs.items():
        name = f"p{number}.raw"
        if name not in plots:
            try:
                plots[name] = read_plot(folder / name)
            except RailsError as error:
                raise RailsError(f"{label}: {error}") from error
        try:
            found[label] = outside(plots[name], row, rail)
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

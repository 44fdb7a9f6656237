"""Bandgap operating-point lines

Reads the lines that the supply, release and leakage benches print, one for each operating point,
as "TAG: KIND name value name value ... raw N row R", and checks every node of the raw file that
holds the point's solution against the rails.
"""

import sys
from pathlib import Path

from . import rails, workpoint
from .emit import SETTLE

# Collectors within 10 mV of each other on the working point
COLLECTORS = SETTLE["collectors"]

# Fields that every operating-point line ends with
COMMON = ("apart", "wild", "tries", "raw", "row")


class PointError(ValueError):
    """A bench log that cannot be judged: a point missing, twice or garbled, a raw file missing or
    short, or an ngspice error."""


def read_points(path, tag, kinds, plots=None):
    """Return {kind: {field: value}} of a bench log; kinds is {kind: fields before the common ones}.
    Each point's wild count takes the nodes of its raw file outside the rails, and its names go
    under "outside". plots, a dict by path, keeps the raw files read for the caller."""
    path = Path(path)
    text = path.read_text()
    points = {}
    for line in text.splitlines():
        if workpoint.ERROR.match(line):
            raise PointError(f"ngspice reported: {line.strip()}")
        if not line.startswith(f"{tag}:"):
            continue
        words = line[len(tag) + 1:].split()
        if not words or words[0] not in kinds:
            raise PointError(f"unreadable bench line: {line.strip()!r}")
        kind = words[0]
        if kind in points:
            raise PointError(f"{tag} {kind}: printed twice")
        names = tuple(kinds[kind]) + COMMON
        pairs = words[1:]
        if [pairs[k] for k in range(0, len(pairs), 2)] != list(names) or len(pairs) != 2 * len(names):
            raise PointError(f"unreadable bench line: {line.strip()!r}")
        point = {name: workpoint.number(pairs[2 * k + 1], name, f"{tag} {kind}", PointError)
                 for k, name in enumerate(names)}
        points[kind] = workpoint.counted(point, f"{tag} {kind}", PointError)
    missing = [kind for kind in kinds if kind not in points]
    if missing:
        raise PointError(f"no {tag} line for {', '.join(missing)}; the bench did not finish")
    return workpoint.check_rails(points, path.parent, PointError, plots)


def raw_values(folder, point, names, label, plots=None):
    """Return {name: value} of the point's row in its raw file, for the figures: the bench's echo
    lines give six digits, the raw file every digit of the solution. plots, a dict, keeps the files
    read for the next call."""
    plots = {} if plots is None else plots
    path = Path(folder) / f"p{point['raw']}.raw"
    try:
        plot = plots[path] if path in plots else plots.setdefault(path, rails.read_plot(path))
    except rails.RailsError as error:
        raise PointError(f"{label}: {error}") from error
    if not 0 <= point["row"] < len(plot.values):
        raise PointError(f"{label}: row {point['row']} is not one of the {len(plot.values)} points of p{point['raw']}.raw")
    found = {}
    for name in names:
        if name not in plot.names:
            raise PointError(f"{label}: p{point['raw']}.raw holds no {name}")
        found[name] = float(plot.values[point["row"], plot.names.index(name)])
    return found


def agrees(printed, exact, what, label):
    """Refuse a raw value that is not the value the bench printed to its six digits: the raw file or
    row named is not that of the point."""
    if abs(printed - exact) > 1e-5 * abs(exact) + 1e-12:
        raise PointError(f"{label}: {what} printed as {printed:g} but {exact:.9g} in the raw file named")
    return exact


def off_reason(point):
    """Return why an operating point is off the working point (a node outside the rails, or the
    collectors apart), or None."""
    if point["wild"]:
        shown = rails.describe(point["outside"]) if point["outside"] else "labelled nets"
        return f"{point['wild']} nodes outside the rails after {point['tries']} tries ({shown})"
    if not point["apart"] < COLLECTORS:
        return f"collectors {point['apart'] * 1e3:.2f} mV apart after {point['tries']} tries"
    return None


def print_figures(figures, formats):
    """Print each figure as name = value, in the bench's units."""
    for name, value in figures.items():
        print(f"{name} = {value:{formats.get(name, '.9g')}}")


def main_for(tool, argv, judge):
    """Run a post-processor: read the log given, or run.log in $SIGNOFF_DIR, and print what judge
    returns; exit 2 on a log that cannot be judged."""
    log = workpoint.bench_log(argv[0] if argv else None, tool)
    if log is None:
        return 2
    try:
        judge(log)
    except OSError as error:
        print(f"{tool}: file unreadable: {error}", file=sys.stderr)
        return 2
    except (PointError, ValueError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 2
    return 0


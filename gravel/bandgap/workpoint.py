"""Bandgap working-point verdict

Reads the "wp:" lines that the working-point bench (benches/bandgap/wp.sp) prints, one for each
point, checks every node of each point's solution in the run's raw files against the rails, and
prints wp_ok: 1 only when every point of the bench sits on the working point. Run by
signoff after each run of the bench, as python -m gravel.bandgap.workpoint, reading run.log in
$SIGNOFF_DIR.
"""

import math
import os
import re
import sys
from pathlib import Path

from . import rails
from .emit import ALPHA_MAX, DIVIDER_TOL, HALF, MIRROR_TOL, SETTLE, WORKING_DROP, WP_TRIES, wp_points

# Collectors within 10 mV of each other, as the supply bench asks
COLLECTORS = SETTLE["collectors"]

POINTS = {label: value for points in wp_points().values() for label, value in points}
LABELS = list(POINTS)
FIELDS = ("at", "apart", "ratio", "mirror", "divider", "alpha", "wild", "tries", "raw", "row")
LINE = re.compile(r"^wp: ((?:vdd|temp) [01]{4} \S+|code [01]{4}) " + " ".join(rf"{name} (\S+)" for name in FIELDS)
                  + r"\s*$")
# ngspice's own complaints, each of which voids the run. An index past the end of a vector is only a
# warning in ngspice, which then returns the last value, so a sweep shorter than its labels would
# print its last point twice over: that warning voids the run too.
ERROR = re.compile(r"^\s*(error\b|doanalyses:|.*simulation\(s\) aborted|warning: (upper|lower) limit)", re.I)

# Largest difference between a point's swept value as the bench prints it and the value of its label,
# relative to the value and at least 1: the printed figure has six digits
SWEPT_TOL = 1e-3


class WorkpointError(ValueError):
    """A bench log that cannot be judged: a point missing, twice or garbled, or an ngspice error."""


def number(text, what, label, error=WorkpointError):
    """Return a printed figure as a float, refusing text that is not a finite number."""
    try:
        value = float(text)
    except ValueError as reason:
        raise error(f"{label}: {what} {text!r} is not a number") from reason
    if not math.isfinite(value):
        raise error(f"{label}: {what} is {text}")
    return value


def counted(point, label, error=WorkpointError):
    """Turn the wild, tries, raw and row figures of a point into whole counts, refusing any other
    value, and refuse a negative collector difference, which the bench prints as a magnitude."""
    for name in ("wild", "tries", "raw", "row"):
        if name not in point:
            continue
        if point[name] != int(point[name]) or point[name] < 0:
            raise error(f"{label}: {name} {point[name]:g} is not a count")
        point[name] = int(point[name])
    if point["apart"] < 0:
        raise error(f"{label}: collectors apart by {point['apart']:g} V, a magnitude that cannot be negative")
    return point


def swept_at(point, value, label, error=WorkpointError):
    """Refuse a point whose printed swept value is not the value of its label."""
    if abs(point["at"] - value) > SWEPT_TOL * max(1.0, abs(value)):
        raise error(f"{label}: the bench solved it at {point['at']:g}, not at {value:g}")
    return point


def read_points(text):
    """Return {label: point} from a bench log, refusing a missing, repeated or garbled point."""
    points = {}
    for line in text.splitlines():
        if ERROR.match(line):
            raise WorkpointError(f"ngspice reported: {line.strip()}")
        if not line.startswith("wp:"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise WorkpointError(f"unreadable bench line: {line.strip()!r}")
        label = match.group(1)
        if label in points:
            raise WorkpointError(f"{label}: printed twice")
        point = {name: number(match.group(k), name, label) for k, name in enumerate(FIELDS, 2)}
        if label in POINTS:
            swept_at(point, POINTS[label], label)
        points[label] = counted(point, label)
    missing = [label for label in LABELS if label not in points]
    if missing:
        raise WorkpointError(f"no result for {', '.join(missing)}; the bench did not finish")
    extra = [label for label in points if label not in LABELS]
    if extra:
        raise WorkpointError(f"points the bench does not hold: {', '.join(extra)}")
    return points


def check_rails(points, folder, error=WorkpointError, plots=None):
    """Add to each point's wild count the nodes of its raw file in folder that lie outside the rails,
    and keep their names under "outside"; a raw file missing, short or unreadable is an error. plots,
    a dict by path, keeps the files read for the caller."""
    try:
        outside = rails.wild(Path(folder), {label: (point["raw"], point["row"]) for label, point in points.items()},
                             plots=plots)
    except rails.RailsError as reason:
        raise error(str(reason)) from reason
    for label, point in points.items():
        point["outside"] = outside[label]
        point["wild"] = max(point["wild"], len(outside[label]))
    return points


def judge(point, tries=WP_TRIES):
    """Return the reason a point is off its working point, or None when it sits on it; tries is the
    number of tries that the bench gives a point."""
    if point["wild"]:
        shown = f" ({rails.describe(point['outside'])})" if point.get("outside") else ""
        return f"{point['wild']} nodes outside the rails after {point['tries']} of {tries} tries{shown}"
    if not point["apart"] < COLLECTORS:
        return (f"collectors {point['apart'] * 1e3:.2f} mV apart after {point['tries']} tries, "
                f"limit {COLLECTORS * 1e3:g} mV")
    if not point["ratio"] > HALF * WORKING_DROP:
        return (f"Re drop {point['ratio']:.3f} VT ln(N) after {point['tries']} tries, below {HALF:g} x "
                f"{WORKING_DROP:g}: the core current is under half its working value")
    if not point["ratio"] < WORKING_DROP:
        return (f"Re drop {point['ratio']:.3f} VT ln(N) after {point['tries']} tries, above {WORKING_DROP:g}: "
                f"the core sits in a state of higher current")
    if not abs(point["mirror"] - 1) < MIRROR_TOL:
        return (f"M1 leg at {point['mirror']:.4f} times the core current after {point['tries']} tries, "
                f"outside 1 +- {MIRROR_TOL:g}")
    if not abs(point["divider"] - 1) < DIVIDER_TOL:
        return (f"VREF at {point['divider']:.4f} times the divider equation from VB and the M1 leg's current "
                f"after {point['tries']} tries, outside 1 +- {DIVIDER_TOL:g}")
    if not point["alpha"] < ALPHA_MAX:
        return (f"core collector current at {point['alpha']:.4f} times Q2's emitter current after "
                f"{point['tries']} tries, not below {ALPHA_MAX:g}: the NPNs saturate")
    return None


def verdict(points):
    """Return (wp_ok, failures, greatest drop, retried) of the points; failures are (label, reason)."""
    failures = [(label, reason) for label in LABELS if (reason := judge(points[label]))]
    failed = {label for label, _ in failures}
    passed = [points[label]["ratio"] for label in LABELS if label not in failed]
    greatest = max(passed) if passed else None
    retried = sum(points[label]["tries"] > 1 for label in LABELS)
    return (0 if failures else 1), failures, greatest, retried


def bench_log(given, tool):
    """Return the bench log given, or run.log in $SIGNOFF_DIR under signoff, or None with a complaint."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"{tool}: give the bench log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
    return None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = bench_log(argv[0] if argv else None, "workpoint")
    if log is None:
        return 2
    try:
        points = check_rails(read_points(log.read_text()), log.parent)
    except OSError as error:
        print(f"workpoint: bench log unreadable: {error}", file=sys.stderr)
        return 2
    except WorkpointError as error:
        print(f"workpoint: {error}", file=sys.stderr)
        return 2
    ok, failures, greatest, retried = verdict(points)
    for label, reason in failures:
        print(f"workpoint: off the working point at {label}: {reason}")
    print(f"wp_points = {len(LABELS)}")
    print(f"wp_failed = {len(failures)}")
    print(f"wp_retried = {retried}")
    if greatest is not None:
        print(f"wp_drop_max = {greatest:.4f}")
    print(f"wp_ok = {ok}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

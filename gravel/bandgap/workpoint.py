"""Bandgap working-point verdict

Reads the "wp:" lines that the working-point bench (benches/bandgap/wp.sp) prints and prints wp_ok:
1 only when every point of the bench sits on the working point. Run by signoff after each run of the
bench, as python -m gravel.bandgap.workpoint, reading run.log in $SIGNOFF_DIR.
"""

import math
import os
import re
import sys
from pathlib import Path

from .emit import GMIN_TRIES, SETTLE, SWEEP_CODES

# Collectors within 10 mV of each other, as the supply bench asks
COLLECTORS = SETTLE["collectors"]

# Core current above half of its working value. The bench prints the Re drop in units of VT ln(N);
# the working drop is at most WORKING_DROP at every corner, code and temperature (the beta terms of
# the core raise it above 1), so a drop below HALF x WORKING_DROP is below half of the working current.
WORKING_DROP = 1.25
HALF = 0.5

LABELS = ([f"vdd {code:04b}" for code in SWEEP_CODES] + [f"code {code:04b}" for code in range(16)]
          + [f"temp {code:04b}" for code in SWEEP_CODES])
LINE = re.compile(r"^wp: (vdd|code|temp) ([01]{4}) apart (\S+) ratio (\S+) ratiomax (\S+) wild (\S+) tries (\S+)\s*$")


class WorkpointError(ValueError):
    """A bench log that cannot be judged: a point missing, twice or garbled."""


def _number(text, what, label):
    try:
        value = float(text)
    except ValueError as error:
        raise WorkpointError(f"{label}: {what} {text!r} is not a number") from error
    if not math.isfinite(value):
        raise WorkpointError(f"{label}: {what} is {text}")
    return value


def read_points(text):
    """Return {label: point} from a bench log, refusing a missing, repeated or garbled point."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("wp:"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise WorkpointError(f"unreadable bench line: {line.strip()!r}")
        label = f"{match.group(1)} {match.group(2)}"
        if label in points:
            raise WorkpointError(f"{label}: printed twice")
        apart, ratio, ratiomax, wild, tries = (_number(match.group(k), name, label) for k, name in
                                               zip(range(3, 8), ("apart", "ratio", "ratiomax", "wild", "tries")))
        points[label] = {"apart": apart, "ratio": ratio, "ratiomax": ratiomax, "wild": int(wild), "tries": int(tries)}
    missing = [label for label in LABELS if label not in points]
    if missing:
        raise WorkpointError(f"no result for {', '.join(missing)}; the bench did not finish")
    extra = [label for label in points if label not in LABELS]
    if extra:
        raise WorkpointError(f"points the bench does not hold: {', '.join(extra)}")
    return points


def judge(point):
    """Return the reason a point is off its working point, or None when it sits on it."""
    if point["wild"]:
        return f"a node outside the rails after {point['tries']} of {len(GMIN_TRIES)} tries"
    if not point["apart"] < COLLECTORS:
        return f"collectors {point['apart'] * 1e3:.2f} mV apart, limit {COLLECTORS * 1e3:g} mV"
    if not point["ratio"] > HALF * WORKING_DROP:
        return (f"Re drop {point['ratio']:.3f} VT ln(N), below {HALF:g} x {WORKING_DROP:g}: "
                f"the core current is under half its working value")
    return None


def verdict(points):
    """Return (wp_ok, failures, greatest drop) of the points; failures are (label, reason)."""
    failures = [(label, reason) for label in LABELS if (reason := judge(points[label]))]
    passed = [points[label]["ratiomax"] for label in LABELS if label not in dict(failures)]
    greatest = max(passed) if passed else math.nan
    if passed and greatest > WORKING_DROP:
        failures.append(("reference", f"the working Re drop reaches {greatest:.3f} VT ln(N), above the "
                                      f"reference {WORKING_DROP:g}, so the half-current test is too loose"))
    return (0 if failures else 1), failures, greatest


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("workpoint: give the bench log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        points = read_points(log.read_text())
    except OSError as error:
        print(f"workpoint: bench log unreadable: {error}", file=sys.stderr)
        return 2
    except WorkpointError as error:
        print(f"workpoint: {error}", file=sys.stderr)
        return 2
    ok, failures, greatest = verdict(points)
    for label, reason in failures:
        print(f"workpoint: off the working point at {label}: {reason}")
    print(f"wp_points = {len(LABELS)}")
    print(f"wp_failed = {len(failures)}")
    print(f"wp_drop_max = {greatest:.4f}")
    print(f"wp_ok = {ok}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Poly resistor temperature sweep"""

import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit as kits
from ..card import Card
from ..spice import Job, SimulationError, read_raw
from .common import RES_DEVICE, Config, TableError, header, parse_number

SUBCKT = f"sky130_fd_pr__{RES_DEVICE}"
VIEWS = dict(kits.RES_SECTIONS)
WIDTH = 1.41
LENGTH = 3.01
TEMPS = tuple(float(t) for t in range(-40, 126, 5))
COLUMNS = ("view", "temp_c", "r_ohm", "w_um", "l_um")
RAW = "res.raw"

# Drive 1 uA, which keeps the body's voltage coefficient below 1 ppm of R.
CURRENT = 1e-6


def card_summary(kit="sky130A"):
    """Return the card's sheet resistance and temperature coefficients in each view."""
    views = {}
    for view, section in VIEWS.items():
        card = Card("models_resistors.spice", SUBCKT, section, kit)
        views[view] = {
            "section": section,
            "rs_ohm_per_sq": card.value(f"sw_{SUBCKT}_rs"),
            "head_factor": card.value("sw_poly_head_res"),
            "body": {key: card.value(key, model="resbody") for key in ("tc1", "tc2", "tnom")},
            "head": {key: card.value(key, model="reshead") for key in ("tc1", "tc2", "tnom")},
        }
    return views


# Sweep

def job_name(view):
    return f"{RES_DEVICE}_{view}"


def deck(view, kit="sky130A"):
    """Return a deck that drives one unit segment with a fixed current and sweeps temperature."""
    if view not in VIEWS:
        raise ValueError(f"resistor view {view!r} is not one of {', '.join(VIEWS)}")
    lines = [header(f"{RES_DEVICE} unit segment, {view} view", VIEWS[view], 27.0, kit).rstrip("\n")]
    lines.append(f"i0 0 r0 dc {CURRENT:g}")
    lines.append(f"x0 r0 0 0 {SUBCKT} w={WIDTH:g} l={LENGTH:g}")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set filetype=binary")
    lines.append(f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} {TEMPS[1] - TEMPS[0]:g}")
    lines.append(f"write {RAW} v(r0)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def jobs(config):
    return [Job(job_name(view), deck(view, config.kit), [RAW]) for view in VIEWS]


def read_sweep(view, folder):
    """Return (temperature, resistance) rows of one view from its raw file."""
    traces = read_raw(Path(folder) / RAW)
    for name in ("temp-sweep", "v(r0)"):
        if name not in traces:
            raise SimulationError(f"{job_name(view)}: trace {name} missing from the raw file")
    temps, volts = traces["temp-sweep"], traces["v(r0)"]
    if temps.shape != (len(TEMPS),) or not np.allclose(temps, TEMPS):
        raise SimulationError(f"{job_name(view)}: the temperature sweep does not match "
                              f"{TEMPS[0]:g}..{TEMPS[-1]:g} C")
    ohms = volts / CURRENT
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise SimulationError(f"{job_name(view)}: resistance is not finite and positive everywhere")
    return [(view, float(t), float(r)) for t, r in zip(TEMPS, ohms)]


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for view, temp, ohms in rows:
            writer.writerow([view, f"{temp:g}", f"{ohms:.10g}", f"{WIDTH:g}", f"{LENGTH:g}"])


def write_card(path, views, kit="sky130A"):
    record = {"device": SUBCKT, "kit": kit, "w_um": WIDTH, "l_um": LENGTH, "views": views}
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def collect(config, folders):
    rows = []
    for view in VIEWS:
        rows.extend(read_sweep(view, folders[job_name(view)]))
    table = config.out / f"{RES_DEVICE}.csv"
    card = config.out / f"{RES_DEVICE}.json"
    write_table(table, rows)
    write_card(card, card_summary(config.kit), config.kit)
    load_res(config.out)
    return [table, card]


# Reading

@dataclass
class ResData:
    """The swept unit resistance and the card values of every view."""

    temps: np.ndarray
    ohms: dict
    card: dict


def _read_table(path):
    if not path.is_file():
        raise FileNotFoundError(f"resistor table missing: {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        head = next(reader, None)
        if head is None or tuple(head) != COLUMNS:
            raise TableError(f"{path}: header is {head}, expected {','.join(COLUMNS)}")
        series = {}
        for number, row in enumerate(reader, 2):
            if len(row) != len(COLUMNS):
                raise TableError(f"{path} line {number}: {len(row)} fields, expected {len(COLUMNS)}")
            view = row[0]
            if view not in VIEWS:
                raise TableError(f"{path} line {number}: unknown view {view!r}")
            where = f"{path} line {number}"
            temp, ohms, width, length = (parse_number(v, f"{where} {c}") for v, c in zip(row[1:], COLUMNS[1:]))
            if ohms <= 0:
                raise TableError(f"{path} line {number}: resistance is not positive")
            if not (math.isclose(width, WIDTH) and math.isclose(length, LENGTH)):
                raise TableError(f"{path} line {number}: segment is {width:g} x {length:g} um, "
                                 f"expected {WIDTH:g} x {LENGTH:g} um")
            series.setdefault(view, []).append((temp, ohms))
    if not series:
        raise TableError(f"{path} holds no rows")
    temps = None
    ohms = {}
    for view, points in series.items():
        axis = np.array([t for t, _ in points])
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise TableError(f"{path}: temperatures of view {view} are not strictly increasing")
        if temps is None:
            temps = axis
        elif axis.shape != temps.shape or not np.allclose(axis, temps):
            raise TableError(f"{path}: view {view} was swept over other temperatures")
        ohms[view] = np.array([r for _, r in points])
    return temps, ohms


def _read_card(path, views):
    if not path.is_file():
        raise FileNotFoundError(f"resistor card file missing: {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(record, dict) or not isinstance(record.get("views"), dict):
        raise TableError(f"{path} has no views")
    card = {}
    for view in views:
        entry = record["views"].get(view)
        if not isinstance(entry, dict):
            raise TableError(f"{path} has no card values for view {view}")
        try:
            card[view] = {
                "rs_ohm_per_sq": parse_number(entry["rs_ohm_per_sq"], f"{path} {view} rs_ohm_per_sq"),
                "head_factor": parse_number(entry["head_factor"], f"{path} {view} head_factor"),
                **{part: {key: parse_number(entry[part][key], f"{path} {view} {part} {key}")
                          for key in ("tc1", "tc2", "tnom")} for part in ("body", "head")},
            }
        except (KeyError, TypeError) as error:
            raise TableError(f"{path}: view {view} lacks {error}") from error
    return card


def load_res(root=Config.out):
    """Read the resistor table and card values under root, refusing a missing or garbled file."""
    root = Path(root)
    temps, ohms = _read_table(root / f"{RES_DEVICE}.csv")
    return ResData(temps, ohms, _read_card(root / f"{RES_DEVICE}.json", ohms))


def resistance(view, temp, root=Config.out):
    """Return the unit segment's resistance in ohms, interpolated in temperature within the sweep."""
    data = load_res(root)
    if view not in data.ohms:
        raise ValueError(f"view {view!r} was not swept, use one of {', '.join(data.ohms)}")
    temp = float(temp)
    if not (data.temps[0] <= temp <= data.temps[-1]):
        raise ValueError(f"{temp:g} C is outside the sweep, {data.temps[0]:g} to {data.temps[-1]:g} C")
    return float(np.interp(temp, data.temps, data.ohms[view]))

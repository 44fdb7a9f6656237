"""NPN characterisation sweep"""

import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice import Job, SimulationError, read_raw
from .. import kit as kits
from .common import NPN_DEVICE, Config, TableError, header, parse_number

SUBCKT = f"sky130_fd_pr__{NPN_DEVICE}"
NAME = "npn_05v5"
TEMPS = tuple(float(t) for t in range(-40, 126, 5))
CURRENTS = (1e-8, 1e-7, 1e-6, 1e-5)
TREF = 27.0
FIT_LIMIT = 0.005
COLUMNS = ("view", "temp_c", "ic_a", "vbe_v", "beta", "ib_a")
# The card's DC parameters follow the resistor process alone (sw_func_pw_rs, sw_func_rdn), so the
# sweep runs at the three resistor views and not at the FET corners.
VIEWS = tuple(kits.RES_SECTIONS)
RAW = "npn.raw"

# Match of a requested IC
CURRENT_MATCH = 1e-6


class FitError(ValueError):
    pass


def current_key(ic):
    return f"{ic:g}"


# Sweep

def job_name(view):
    return f"{NPN_DEVICE}_{view}"


def deck(view, kit="sky130A"):
    """Return a deck with one NPN per collector current, all at VCB = 0, swept over temperature."""
    lines = [header(f"{NPN_DEVICE} VBE and beta at {view} resistance", kits.RES_SECTIONS[view], TREF,
                    kit).rstrip("\n")]
    # Force IC and let a unity VCVS put the base at the collector voltage, so that
    # VCB = 0 at the pins and IC is exact with no interpolation.
    for k, current in enumerate(CURRENTS):
        lines.append(f"* IC = {current:g} A")
        lines.append(f"i{k} 0 n{k} dc {current:g}")
        lines.append(f"vc{k} n{k} c{k} 0")
        lines.append(f"e{k} d{k} 0 c{k} 0 1")
        lines.append(f"vb{k} d{k} b{k} 0")
        lines.append(f"x{k} c{k} b{k} 0 0 {SUBCKT}")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set filetype=binary")
    lines.append(f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} {TEMPS[1] - TEMPS[0]:g}")
    saves = [f"v(b{k}) i(vc{k}) i(vb{k})" for k in range(len(CURRENTS))]
    lines.append(f"write {RAW} " + " ".join(saves))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def jobs(config):
    return [Job(job_name(view), deck(view, config.kit), [RAW]) for view in VIEWS]


def _trace(traces, name, label):
    if name not in traces:
        raise SimulationError(f"{label}: trace {name} missing from the raw file")
    values = traces[name]
    if values.shape != (len(TEMPS),) or not np.all(np.isfinite(values)):
        raise SimulationError(f"{label}: {name} has {values.size} points or values that are not finite")
    return values


def read_sweep(view, folder):
    """Return (view, temperature, IC, VBE, beta, IB) rows of one view from its raw file."""
    label = job_name(view)
    traces = read_raw(Path(folder) / RAW)
    temps = _trace(traces, "temp-sweep", label)
    if not np.allclose(temps, TEMPS):
        raise SimulationError(f"{label}: the temperature sweep does not match {TEMPS[0]:g}..{TEMPS[-1]:g} C")
    rows = []
    for k, current in enumerate(CURRENTS):
        collector = _trace(traces, f"i(vc{k})", label)
        base = _trace(traces, f"i(vb{k})", label)
        vbe = _trace(traces, f"v(b{k})", label)
        if np.any(np.abs(collector / current - 1) > CURRENT_MATCH):
            raise SimulationError(f"{label}: collector current differs from the forced {current:g} A")
        if np.any(base <= 0) or np.any(vbe <= 0) or np.any(vbe >= 1.5):
            raise SimulationError(f"{label}: IB or VBE out of range at IC = {current:g} A")
        for t, v, ib in zip(TEMPS, vbe, base):
            rows.append((view, t, current, float(v), current / float(ib), float(ib)))
    return rows


# Fit

def fit_residual(temps, betas, coefficients):
    """Return the worst relative residual of a beta fit, refusing values that are not finite."""
    temps = np.asarray(temps, dtype=float)
    betas = np.asarray(betas, dtype=float)
    coefficients = np.asarray(coefficients, dtype=float)
    if temps.shape != betas.shape or temps.size == 0 or coefficients.shape != (3,):
        raise FitError("a beta fit needs matching temperatures and betas and three coefficients")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(betas)) and np.all(np.isfinite(coefficients))):
        raise FitError("beta fit data hold values that are not finite")
    if np.any(betas <= 0):
        raise FitError("beta must be positive")
    fitted = np.polynomial.polynomial.polyval(temps - TREF, coefficients)
    return float(np.max(np.abs(fitted - betas) / betas))


def check_fit(temps, betas, coefficients, limit=FIT_LIMIT):
    """Return the worst relative residual, raising FitError when it is past the limit."""
    worst = fit_residual(temps, betas, coefficients)
    if not worst <= limit:
        raise FitError(f"beta fit residual {worst:.4%} is past the {limit:.2%} limit")
    return worst


def fit_beta(temps, betas):
    """Fit beta = c0 + c1 (T - 27) + c2 (T - 27)^2 for least relative error.

    Return the coefficients and the worst relative residual.
    """
    temps = np.asarray(temps, dtype=float)
    betas = np.asarray(betas, dtype=float)
    if temps.size < 3 or not np.all(np.isfinite(betas)) or np.any(betas <= 0):
        raise FitError("a beta fit needs three or more finite, positive points")
    coefficients = np.polynomial.polynomial.polyfit(temps - TREF, betas, 2, w=1 / betas)
    return [float(c) for c in coefficients], fit_residual(temps, betas, coefficients)


def fit_all(rows):
    """Return {view: {current key: fit record}} for every view and current in the rows."""
    fits = {}
    for view in dict.fromkeys(r[0] for r in rows):
        for current in dict.fromkeys(r[2] for r in rows if r[0] == view):
            points = sorted((r[1], r[4]) for r in rows if r[0] == view and r[2] == current)
            coefficients, worst = fit_beta([p[0] for p in points], [p[1] for p in points])
            fits.setdefault(view, {})[current_key(current)] = {
                "coefficients": coefficients, "tref_c": TREF, "worst_residual": worst}
    return fits


# Output

def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for view, temp, ic, vbe, beta, ib in rows:
            writer.writerow([view, f"{temp:g}", f"{ic:g}", f"{vbe:.10g}", f"{beta:.10g}", f"{ib:.10g}"])


def write_fits(path, fits, kit="sky130A"):
    record = {"device": SUBCKT, "kit": kit, "form": "beta = c0 + c1*(T - tref) + c2*(T - tref)^2",
              "temp_range_c": [TEMPS[0], TEMPS[-1]], "residual_limit": FIT_LIMIT, "fits": fits}
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def collect(config, folders):
    rows = []
    for view in VIEWS:
        rows.extend(read_sweep(view, folders[job_name(view)]))
    table = config.out / f"{NAME}.csv"
    fit = config.out / f"{NAME}_fit.json"
    write_table(table, rows)
    write_fits(fit, fit_all(rows), config.kit)

    # refuse a fit past the limit after writing it, so that it can be inspected
    data = load_npn(config.out)
    for key, record in data.fits.items():
        check_fit(data.temps, data.beta[key], record["coefficients"])
    return [table, fit]


# Reading

@dataclass
class NpnData:
    """The swept VBE, beta and IB of every view and current, with the beta fits."""

    temps: np.ndarray
    views: tuple
    currents: tuple
    vbe: dict
    beta: dict
    ib: dict
    fits: dict


def _read_table(path):
    if not path.is_file():
        raise FileNotFoundError(f"NPN table missing: {path}")
    series = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        head = next(reader, None)
        if head is None or tuple(head) != COLUMNS:
            raise TableError(f"{path}: header is {head}, expected {','.join(COLUMNS)}")
        for number, row in enumerate(reader, 2):
            if len(row) != len(COLUMNS):
                raise TableError(f"{path} line {number}: {len(row)} fields, expected {len(COLUMNS)}")
            view = row[0].strip()
            if not view:
                raise TableError(f"{path} line {number}: no view")
            where = f"{path} line {number}"
            temp, ic, vbe, beta, ib = (parse_number(v, f"{where} {c}") for v, c in zip(row[1:], COLUMNS[1:]))
            if ic <= 0 or ib <= 0 or beta <= 0 or vbe <= 0:
                raise TableError(f"{path} line {number}: IC, VBE, beta and IB must be positive")
            if not math.isclose(beta, ic / ib, rel_tol=1e-6):
                raise TableError(f"{path} line {number}: beta does not equal IC/IB")
            series.setdefault((view, current_key(ic)), []).append((temp, ic, vbe, beta, ib))
    if not series:
        raise TableError(f"{path} holds no rows")
    return series


def _read_fits(path):
    if not path.is_file():
        raise FileNotFoundError(f"NPN fit file missing: {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(record, dict) or not isinstance(record.get("fits"), dict):
        raise TableError(f"{path} has no fits")
    fits = {}
    for view, entries in record["fits"].items():
        if not isinstance(entries, dict):
            raise TableError(f"{path}: fits of view {view} are garbled")
        for key, entry in entries.items():
            what = f"{path} {view} {key}"
            if not isinstance(entry, dict) or not isinstance(entry.get("coefficients"), list):
                raise TableError(f"{what}: no coefficients")
            if len(entry["coefficients"]) != 3:
                raise TableError(f"{what}: {len(entry['coefficients'])} coefficients, expected 3")
            coefficients = [parse_number(c, f"{what} coefficient") for c in entry["coefficients"]]
            tref = parse_number(entry.get("tref_c"), f"{what} tref_c")
            if tref != TREF:
                raise TableError(f"{what}: reference temperature is {tref:g} C, expected {TREF:g} C")
            worst = parse_number(entry.get("worst_residual"), f"{what} worst_residual")
            fits[(view, key)] = {"coefficients": coefficients, "tref_c": tref, "worst_residual": worst}
    return fits


def load_npn(root=Config.out):
    """Read the NPN table and beta fits under root, refusing a missing, garbled or inconsistent file."""
    root = Path(root)
    table = root / f"{NAME}.csv"
    series = _read_table(table)
    fits = _read_fits(root / f"{NAME}_fit.json")
    if set(fits) != set(series):
        raise TableError(f"{root}: the fits and the table cover different views or currents")
    temps = None
    vbe, beta, ib = {}, {}, {}
    for key, points in series.items():
        axis = np.array([p[0] for p in points])
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise TableError(f"{table}: temperatures of {key[0]} at {key[1]} A are not strictly increasing")
        if temps is None:
            temps = axis
        elif axis.shape != temps.shape or not np.allclose(axis, temps):
            raise TableError(f"{table}: {key[0]} at {key[1]} A was swept over other temperatures")
        vbe[key] = np.array([p[2] for p in points])
        beta[key] = np.array([p[3] for p in points])
        ib[key] = np.array([p[4] for p in points])
    for key, record in fits.items():
        worst = fit_residual(temps, beta[key], record["coefficients"])
        if not math.isclose(worst, record["worst_residual"], rel_tol=1e-6, abs_tol=1e-9):
            raise TableError(f"{root}: the fit of {key[0]} at {key[1]} A does not match the table")
    views = tuple(dict.fromkeys(k[0] for k in series))
    currents = tuple(sorted({float(k[1]) for k in series}))
    for view in views:
        for current in currents:
            if (view, current_key(current)) not in series:
                raise TableError(f"{table}: view {view} lacks IC = {current:g} A")
    return NpnData(temps, views, currents, vbe, beta, ib, fits)


def _select(data, view, ic, temp):
    """Return the table key of a view and current, refusing anything outside the sweep."""
    if view not in data.views:
        raise ValueError(f"view {view!r} was not swept, use one of {', '.join(data.views)}")
    ic = float(ic)
    match = [c for c in data.currents if math.isfinite(ic) and abs(ic / c - 1) <= CURRENT_MATCH]
    if not match:
        swept = ", ".join(f"{c:g}" for c in data.currents)
        raise ValueError(f"IC = {ic:g} A was not swept, use one of {swept} A")
    temp = float(temp)
    if not (data.temps[0] <= temp <= data.temps[-1]):
        raise ValueError(f"{temp:g} C is outside the sweep, {data.temps[0]:g} to {data.temps[-1]:g} C")
    return (view, current_key(match[0])), temp


def beta(view, ic, temp, root=Config.out):
    """Return the swept beta, interpolated in temperature."""
    data = load_npn(root)
    key, temp = _select(data, view, ic, temp)
    return float(np.interp(temp, data.temps, data.beta[key]))


def vbe(view, ic, temp, root=Config.out):
    """Return the swept VBE in volts, interpolated in temperature."""
    data = load_npn(root)
    key, temp = _select(data, view, ic, temp)
    return float(np.interp(temp, data.temps, data.vbe[key]))


def fitted_beta(view, ic, temp, root=Config.out):
    """Return beta from the second-order fit."""
    data = load_npn(root)
    key, temp = _select(data, view, ic, temp)
    return float(np.polynomial.polynomial.polyval(temp - TREF, data.fits[key]["coefficients"]))

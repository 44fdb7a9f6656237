"""Bandgap temperature coefficient

Reads the "tc:" lines that the temperature benches (benches/bandgap/tc.sp, and tc_card, which
gravel.bandgap.commands renders) print, checks every node of each point's solution in the run's raw
files against the rails, and prints the box figure tc_ppm at the trimmed code: (greatest VREF - least
VREF) over VREF at 27 °C and the span of the sweep, with the trim search's own point as the 27 °C
point. Run by signoff after each run of a bench, as python -m gravel.bandgap.tc, reading run.log in
$SIGNOFF_DIR. With --codes it reads the every-code study benches (tc_codes.sp, and tc_card_codes,
which gravel.bandgap.commands renders) and prints the box figure of each code, the code nearest the
nominal VREF and the code of least box figure.
"""

import argparse
import json
import re
import sys
from pathlib import Path

from . import oppoint, workpoint
from .design import load_design
from .emit import TC_OP_RETRIES, TC_SWEEP, TC_TRIES, sweep_values

CODES = range(16)
TEMPS = [float(value) for value in sweep_values(TC_SWEEP)]
TRIM_TEMP = 27.0
FIELDS = ("at", "vref", "apart", "ratio", "mirror", "divider", "alpha", "wild", "tries", "raw", "row")
NUMBERS = " ".join(rf"{name} (\S+)" for name in FIELDS)
SEARCH = re.compile(rf"^tc: search (\S+) {NUMBERS}\s*$")
SWEEP = re.compile(rf"^tc: sweep (\S+) (\S+) {NUMBERS}\s*$")
TRIM = re.compile(r"^tc: trim (\S+)\s*$")
PROBE = re.compile(r"^tc: probe (\S+) ohm (\S+)\s*$")
CARD = re.compile(r"^tc: card tc1 (\S+) tc2 (\S+) tnom (\S+)\s*$")
NOTE = re.compile(r"^tc: note (.+)$")

# Overflow of the kit resistor's expression in a Newton step that ngspice throws away; the every-code
# study counts these, while a signed-off bench log holding one is refused, as signoff refuses it
OVERFLOW = re.compile(r"^Error: \S+, \S+ out of range for \S+\s*$")


class TcError(ValueError):
    """A bench log that cannot be judged: a point missing, twice or garbled, or an ngspice error."""


def _number(text, what, label):
    return workpoint.number(text, what, label, TcError)


def _code(text, label):
    value = _number(text, "code", label)
    if value != int(value) or int(value) not in CODES:
        raise TcError(f"{label}: code {text} is not one of 0 to 15")
    return int(value)


def _point(match, first, label, temp):
    point = {name: _number(match.group(k), name, label) for k, name in enumerate(FIELDS, first)}
    workpoint.swept_at(point, temp, label, TcError)
    return workpoint.counted(point, label, TcError)


def read_log(text, overflows=False):
    """Return the search points, sweep points, trimmed code, probe, card and notes of a bench log;
    with overflows, count the kit resistor's overflow messages instead of refusing them."""
    log = {"search": {}, "sweep": {}, "trim": None, "probe": {}, "card": None, "notes": [], "overflows": 0}
    for raw in text.splitlines():
        line = raw.strip()
        if overflows and OVERFLOW.match(line):
            log["overflows"] += 1
            continue
        if workpoint.ERROR.match(raw):
            raise TcError(f"ngspice reported: {line}")
        if not line.startswith("tc:"):
            continue
        if match := SEARCH.match(line):
            code = _code(match.group(1), line)
            if code in log["search"]:
                raise TcError(f"search code {code}: printed twice")
            log["search"][code] = _point(match, 2, f"search code {code}", TRIM_TEMP)
        elif match := SWEEP.match(line):
            code = _code(match.group(1), line)
            temp = _number(match.group(2), "temperature", line)
            if (code, temp) in log["sweep"]:
                raise TcError(f"code {code} at {temp:g} °C: printed twice")
            log["sweep"][code, temp] = _point(match, 3, f"code {code} at {temp:g} °C", temp)
        elif match := TRIM.match(line):
            if log["trim"] is not None:
                raise TcError("the trimmed code is printed twice")
            log["trim"] = _code(match.group(1), line)
        elif match := PROBE.match(line):
            temp = _number(match.group(1), "temperature", line)
            if temp in log["probe"]:
                raise TcError(f"probe at {temp:g} °C: printed twice")
            log["probe"][temp] = _number(match.group(2), "resistance", line)
        elif match := CARD.match(line):
            log["card"] = {name: _number(match.group(k), name, line) for k, name in enumerate(("tc1", "tc2", "tnom"), 1)}
        elif match := NOTE.match(line):
            log["notes"].append(match.group(1))
        else:
            raise TcError(f"unreadable bench line: {line!r}")
    return log


def check_rails(log, folder):
    """Check every node of each point's solution in the run's raw files against the rails, and take
    each point's VREF from its raw file to every digit."""
    points = {f"search code {code:04b}": point for code, point in log["search"].items()}
    points.update({f"code {code:04b} at {temp:g} °C": point for (code, temp), point in log["sweep"].items()})
    if not points:
        return log
    plots = {}
    workpoint.check_rails(points, folder, TcError, plots)
    for label, point in points.items():
        try:
            exact = oppoint.raw_values(folder, point, ("v(vref)",), label, plots)["v(vref)"]
            point["vref"] = oppoint.agrees(point["vref"], exact, "VREF", label)
        except oppoint.PointError as error:
            raise TcError(str(error)) from error
    return log


def judge(point, tries):
    """Return the reason a point is off its working point, or None."""
    return workpoint.judge(point, tries)


def box_ppm(values, reference):
    """Return the box figure in ppm/°C of VREF values over the sweep's span, about the reference VREF."""
    if reference <= 0:
        raise TcError(f"VREF at 27 °C is {reference:g} V")
    return (max(values) - min(values)) / (reference * (TEMPS[-1] - TEMPS[0])) * 1e6


def nearest(levels, nominal):
    """Return the code of levels {code: VREF} nearest the nominal VREF; the lower code on a tie."""
    return min(sorted(levels), key=lambda code: abs(levels[code] - nominal))


def trim_check(search, nominal):
    """Return (code, None, stops) with the code that the search must pick from its points, or
    (None, reason, stops) where it cannot trim: an end code missing or off the working point, VREF
    not monotonic in the code over the visited codes, or the nominal VREF outside the range of the end
    codes. stops is true where the bench itself stops before printing a trimmed code."""
    for end in (CODES[0], CODES[-1]):
        if end not in search:
            return None, f"the search did not visit code {end:04b}", True
    for code in sorted(search):
        reason = judge(search[code], len(TC_OP_RETRIES) + 1)
        if reason:
            return None, f"code {code:04b} at 27 °C: {reason}", True
    codes = sorted(search)
    levels = [search[code]["vref"] for code in codes]
    steps = [b - a for a, b in zip(levels, levels[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        shown = ", ".join(f"{code:04b} {level:.6f} V" for code, level in zip(codes, levels))
        return None, f"VREF is not monotonic in the code over the visited codes ({shown})", False
    low, high = sorted((levels[0], levels[-1]))
    if not low <= nominal <= high:
        return None, (f"the nominal VREF {nominal:g} V lies outside the trim range, {low:.6f} to {high:.6f} V "
                      f"at codes {codes[0]:04b} and {codes[-1]:04b}"), True
    bracket = [(a, b) for a, b in zip(codes, codes[1:])
               if b == a + 1 and min(search[a]["vref"], search[b]["vref"]) <= nominal <= max(search[a]["vref"], search[b]["vref"])]
    if not bracket:
        return None, "the search left no pair of neighbouring codes around the nominal VREF", False
    a, b = bracket[0]
    return nearest({a: search[a]["vref"], b: search[b]["vref"]}, nominal), None, False


def rb_at_nominal(search, nominal, design):
    """Return Rb in unit segments that gives the nominal VREF, interpolated between the two
    neighbouring visited codes around it, or None where the search holds no such pair."""
    codes = sorted(search)
    for a, b in zip(codes, codes[1:]):
        low, high = search[a]["vref"], search[b]["vref"]
        if b == a + 1 and min(low, high) <= nominal <= max(low, high) and low != high:
            share = (nominal - low) / (high - low)
            return design.rb_units(a) + share * (design.rb_units(b) - design.rb_units(a))
    return None


def sweep_figure(log, code):
    """Return (figures, None) of the sweep at one code with its 27 °C search point, or (None, reason)."""
    points = {TRIM_TEMP: log["search"][code]}
    stray = sorted(temp for swept, temp in log["sweep"] if swept == code and temp not in TEMPS)
    if stray:
        raise TcError(f"code {code:04b}: points at {', '.join(f'{t:g}' for t in stray)} °C, which the sweep does not hold")
    missing = [temp for temp in TEMPS if (code, temp) not in log["sweep"]]
    if missing:
        raise TcError(f"code {code:04b}: no result at {', '.join(f'{t:g}' for t in missing)} °C; the bench did not finish")
    for temp in TEMPS:
        points[temp] = log["sweep"][code, temp]
    for temp in TEMPS:
        reason = judge(points[temp], TC_TRIES)
        if reason:
            return None, f"code {code:04b} at {temp:g} °C: {reason}"
    levels = {temp: point["vref"] for temp, point in points.items()}
    least = min(levels, key=levels.get)
    greatest = max(levels, key=levels.get)
    figures = {
        "ppm": box_ppm(list(levels.values()), levels[TRIM_TEMP]),
        "vref_v": levels[TRIM_TEMP],
        "vref_min_v": levels[least], "t_min_c": least,
        "vref_max_v": levels[greatest], "t_max_c": greatest,
        "retried": sum(point["tries"] > 1 for point in points.values()),
    }
    return figures, None


def bench_result(log, nominal, design=None):
    """Return (figures, reasons) of a trim-and-sweep bench log."""
    expected, reason, stops = trim_check(log["search"], nominal)
    if reason:
        if stops and log["trim"] is not None:
            raise TcError(f"the bench trimmed to {log['trim']:04b} where {reason}")
        return {}, [reason]
    if log["trim"] is None:
        raise TcError("the bench printed no trimmed code, and its search points allow one; the bench did not finish")
    if log["trim"] != expected:
        raise TcError(f"the bench trimmed to {log['trim']:04b}, but its search points put code {expected:04b} nearest "
                      f"the nominal VREF")
    extra = sorted({code for code, _ in log["sweep"]} - {expected})
    if extra:
        raise TcError(f"sweeps at codes the bench did not trim to: {', '.join(f'{c:04b}' for c in extra)}")
    trim = {"trim_code": expected}
    if design is not None:
        trim["rb_units"] = rb_at_nominal(log["search"], nominal, design)
    figures, reason = sweep_figure(log, expected)
    if reason:
        return trim, [reason]
    return {**trim, **figures}, []


def least_bound(rows, least):
    """Return why the least box figure at code least bounds the optimum rather than finding it, or
    None: it lies at an end of the code range, or beside a code without a figure, where the true
    least may lie past the codes read."""
    if least in (CODES[0], CODES[-1]):
        return f"code {least:04b} is an end of the code range"
    for side in (least - 1, least + 1):
        if not isinstance(rows[side], dict):
            return f"code {least:04b} lies beside code {side:04b}, which has no figure"
    return None


def codes_result(log, nominal):
    """Return ({code: figures or reason}, nearest code, least code, bound) of an every-code log. The
    nearest code is taken among all codes whose 27 °C point sits on the working point, as the trim
    search takes it; bound says why the least is a bound rather than an optimum, or is None."""
    missing = [code for code in CODES if code not in log["search"]]
    if missing:
        raise TcError(f"no 27 °C point at codes {', '.join(f'{c:04b}' for c in missing)}; the bench did not finish")
    rows = {}
    trimmable = {}
    for code in CODES:
        reason = judge(log["search"][code], len(TC_OP_RETRIES) + 1)
        if reason:
            rows[code] = f"27 °C: {reason}"
            continue
        trimmable[code] = log["search"][code]["vref"]
        figures, reason = sweep_figure(log, code)
        rows[code] = figures if figures else reason
    held = {code: row for code, row in rows.items() if isinstance(row, dict)}
    near = nearest(trimmable, nominal) if trimmable else None
    least = min(held, key=lambda code: held[code]["ppm"]) if held else None
    bound = least_bound(rows, least) if least is not None else None
    return rows, near, least, bound


def _print_probe(log):
    for temp, ohms in sorted(log["probe"].items()):
        print(f"tc_probe_{'m' if temp < 0 else ''}{abs(temp):g}_ohm = {ohms:.9g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gravel.bandgap.tc", description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", help="bench log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--codes", action="store_true", help="read an every-code study log")
    parser.add_argument("--json", help="write the figures of every code to this file (with --codes)")
    parser.add_argument("--design", default="designs/bandgap.toml", help="design point, for the nominal VREF")
    args = parser.parse_args(argv)
    path = workpoint.bench_log(args.log, "tc")
    if path is None:
        return 2
    try:
        design = load_design(args.design)
        nominal = design.vref_v
        log = check_rails(read_log(path.read_text(), overflows=args.codes), path.parent)
        if args.codes:
            rows, near, least, bound = codes_result(log, nominal)
            rb = rb_at_nominal(log["search"], nominal, design)
        else:
            figures, reasons = bench_result(log, nominal, design)
    except OSError as error:
        print(f"tc: file unreadable: {error}", file=sys.stderr)
        return 2
    except (TcError, ValueError) as error:
        print(f"tc: {error}", file=sys.stderr)
        return 2
    _print_probe(log)
    if args.codes:
        if log["overflows"]:
            print(f"tc: note {log['overflows']} overflow messages of the kit resistor's expression in the log")
        for code, row in rows.items():
            if isinstance(row, dict):
                print(f"tc_code_{code:04b}_ppm = {row['ppm']:.3f}")
                print(f"tc_code_{code:04b}_vref_v = {row['vref_v']:.6f}")
            else:
                print(f"tc: code {code:04b} off the working point: {row}")
        if rb is not None:
            print(f"tc_rb_units = {rb:.3f}")
        if near is not None:
            print(f"tc_trim_code = {near}")
            if isinstance(rows[near], dict):
                print(f"tc_trim_ppm = {rows[near]['ppm']:.3f}")
            else:
                print(f"tc: note the code nearest the nominal VREF, {near:04b}, has no figure")
        if least is not None:
            print(f"tc_least_code = {least}")
            print(f"tc_least_ppm = {rows[least]['ppm']:.3f}")
            if bound:
                print(f"tc: note the least box figure is a bound, not an optimum: {bound}")
        if args.json:
            record = {f"{code:04b}": row for code, row in rows.items()}
            record = {"codes": record, "trim_code": near, "least_code": least, "least_bound": bound,
                      "rb_units": rb, "probe": log["probe"]}
            Path(args.json).write_text(json.dumps(record, indent=2) + "\n")
        return 0
    for reason in reasons:
        print(f"tc: no figure: {reason}")
    if "trim_code" in figures:
        print(f"tc_trim_code = {figures['trim_code']}")
    if figures.get("rb_units") is not None:
        print(f"tc_rb_units = {figures['rb_units']:.6f}")
    if "ppm" in figures:
        print(f"tc_vref_v = {figures['vref_v']:.9f}")
        print(f"tc_vref_min_v = {figures['vref_min_v']:.9f}")
        print(f"tc_vref_max_v = {figures['vref_max_v']:.9f}")
        print(f"tc_t_min_c = {figures['t_min_c']:g}")
        print(f"tc_t_max_c = {figures['t_max_c']:g}")
        print(f"tc_retried = {figures['retried']}")
        print(f"tc_ppm = {figures['ppm']:.6f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

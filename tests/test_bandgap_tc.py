"""Bandgap temperature coefficient tests"""

import json
import re
from pathlib import Path

import pytest

from gravel.bandgap import tc
from gravel.bandgap.design import load_design
from gravel.bandgap.emit import TC_OP_RETRIES
from judge_cases import BRANCH_LIMITS
from standin import write_raw

ROOT = Path(__file__).resolve().parents[1]

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "bandgap.toml"
NOMINAL = load_design(DESIGN).vref_v
SPAN = tc.TEMPS[-1] - tc.TEMPS[0]
SEARCH_TRIES = len(TC_OP_RETRIES) + 1

# VREF change from one trim code to the next
STEP = 0.004

GOOD = {"apart": 0.0004, "ratio": 1.05, "mirror": 1.0, "divider": 1.0, "alpha": 0.9, "wild": 0, "tries": 1}
PROBE = {-40: 5240.65, 125: 6012.3}
WALK = "walk"
ECHO = "| "


def ladder(position, direction=-1, slope=0.0):
    """Return VREF(code, temp), straight in the code and in the temperature, at the nominal VREF at position."""
    def vref(code, temp):
        return NOMINAL + direction * STEP * (code - position) + slope * (temp - tc.TRIM_TEMP)
    return vref


def point_line(kind, where, point):
    return (f"tc: {kind} {where} at {point['at']:g} vref {point['vref']:.9g} apart {point['apart']:g} "
            f"ratio {point['ratio']:g} mirror {point['mirror']:g} divider {point['divider']:g} "
            f"alpha {point['alpha']:g} wild {point['wild']} tries {point['tries']}")


def walk(level, good):
    """Return the codes that the bench's trim search visits, its trimmed code and its note, as the bench
    bisects: the trimmed code is None and the note says why where the search stops."""
    visited = [0, 15]
    if not (good(0) and good(15)):
        return visited, None, "an end code lies off the working point"
    if (level(0) - NOMINAL) * (level(15) - NOMINAL) > 0:
        return visited, None, "the nominal VREF lies outside the trim range"
    low, high = 0, 15
    for _ in range(4):
        if high - low > 1:
            middle = (low + high) // 2
            visited.append(middle)
            if not good(middle):
                return visited, None, f"code {middle} lies off the working point"
            if (level(middle) - NOMINAL) * (level(low) - NOMINAL) > 0:
                low = middle
            else:
                high = middle
    return visited, (high if abs(level(high) - NOMINAL) < abs(level(low) - NOMINAL) else low), None


def bench_log(vref, search=None, sweep=None, trim=WALK, every_code=False, probe=PROBE):
    """Return a bench log of VREF(code, temp) with every point on its working point but the changed ones.
    The search follows the bench's bisection, and trim, when given, replaces the code it trims to
    (None for no trim line)."""
    search = search or {}
    sweep = sweep or {}

    def search_point(code):
        return {**GOOD, "at": tc.TRIM_TEMP, "vref": vref(code, tc.TRIM_TEMP), **search.get(code, {})}

    def sweep_lines(code):
        return [point_line("sweep", f"{code} {temp:g}",
                           {**GOOD, "at": temp, "vref": vref(code, temp), **sweep.get((code, temp), {})})
                for temp in tc.TEMPS]

    probe_lines = [f"tc: probe {temp:g} ohm {ohms:g}" for temp, ohms in probe.items()]
    lines = ["Note: No compatibility mode selected!", "tc: card tc1 -0.00247 tc2 2.7E-06 tnom 25",
             "Doing analysis at TEMP = 27.000000"]

    # every code: its 27 °C point, then its sweep
    if every_code:
        for code in tc.CODES:
            lines += [point_line("search", code, search_point(code))] + sweep_lines(code)
            if code == 0:
                lines += probe_lines
        return "\n".join(lines) + "\n"

    # trim search, then the sweep at the trimmed code
    visited, walked, note = walk(lambda code: search_point(code)["vref"],
                                 lambda code: tc.judge(search_point(code), SEARCH_TRIES) is None)
    lines += [point_line("search", code, search_point(code)) for code in visited]
    if note:
        lines.append(f"tc: note {note}")
    trim = walked if trim == WALK else trim
    if trim is not None:
        lines += [f"tc: trim {trim}"] + sweep_lines(trim) + probe_lines
    return "\n".join(lines) + "\n"


# Point line of a log as the tests write it, before its raw file and row
POINT = re.compile(r"^tc: (?:search|sweep) .* vref (\S+) .* tries \S+$")


def with_raw(tmp_path, text, outside=()):
    """Return the log with each point line naming a row of p1.raw, and write that file: each row
    holds the point's VREF, and one unlabelled node that lies 0.35 V above VDD at the rows of the
    point lines numbered in outside and at 1.0 V elsewhere."""
    lines, levels = [], []
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            try:
                levels.append(float(match.group(1)))
            except ValueError:
                levels.append(0.6)
            line += f" raw 1 row {len(levels) - 1}"
        lines.append(line)
    if levels:
        count = len(levels)
        write_raw(tmp_path / "p1.raw", {"v(vdd)": [3.0] * count, "v(vref)": levels, "v(xdut.c1)": [1.3] * count,
                                        "v(xdut.xr.rb_1)": [3.35 if k in outside else 1.0 for k in range(count)]})
    return "\n".join(lines) + "\n"


def run(tmp_path, text, *options, outside=()):
    path = tmp_path / "run.log"
    path.write_text(with_raw(tmp_path, text, outside))
    return tc.main([str(path), "--design", str(DESIGN), *options])


def outcome(tmp_path, capsys, text, *options, outside=()):
    """Run the script on a log; return its exit code, its figures, its output and its complaints."""
    code = run(tmp_path, text, *options, outside=outside)
    captured = capsys.readouterr()

    # Mark the echo of each run: capsys takes the echo in again, and the next run in the same test drops it.
    out = "".join(line for line in captured.out.splitlines(keepends=True) if not line.startswith(ECHO))
    print("".join(ECHO + line for line in [f"exit {code}\n", *(out + captured.err).splitlines(keepends=True)]))
    return code, dict(re.findall(r"^(tc_\w+) = (\S+)$", out, re.M)), out, captured.err


# Box figure

@pytest.mark.parametrize("slope", [20e-6, -20e-6])
def test_straight_vref_reads_its_slope(tmp_path, capsys, slope):
    vref = ladder(6.25, slope=slope)
    code, found, _, _ = outcome(tmp_path, capsys, bench_log(vref))
    assert code == 0 and found["tc_trim_code"] == "6"
    assert float(found["tc_ppm"]) == pytest.approx(abs(slope) / vref(6, tc.TRIM_TEMP) * 1e6, rel=1e-3)


def test_twice_the_slope_reads_twice(tmp_path, capsys):
    single = outcome(tmp_path, capsys, bench_log(ladder(6.25, slope=15e-6)))[1]
    double = outcome(tmp_path, capsys, bench_log(ladder(6.25, slope=30e-6)))[1]
    assert float(double["tc_ppm"]) == pytest.approx(2 * float(single["tc_ppm"]), rel=1e-3)


def test_interior_peak_and_the_search_point_set_the_box(tmp_path, capsys):
    vref = ladder(6.25)
    flat = vref(6, tc.TRIM_TEMP)
    peak = flat + 0.002
    dip = flat - 0.0005
    code, found, _, _ = outcome(tmp_path, capsys, bench_log(vref, search={6: {"vref": dip}},
                                                             sweep={(6, 60.0): {"vref": peak}}))
    assert code == 0 and found["tc_trim_code"] == "6"
    assert found["tc_t_max_c"] == "60" and float(found["tc_vref_max_v"]) == pytest.approx(peak, abs=1e-6)
    assert found["tc_t_min_c"] == "27" and float(found["tc_vref_min_v"]) == pytest.approx(dip, abs=1e-6)
    assert float(found["tc_vref_v"]) == pytest.approx(dip, abs=1e-6)
    assert float(found["tc_ppm"]) == pytest.approx((peak - dip) / (dip * SPAN) * 1e6, rel=1e-3)


def test_retried_points_are_counted(tmp_path, capsys):
    log = bench_log(ladder(6.25), search={6: {"tries": 3}}, sweep={(6, -40.0): {"tries": 2}, (6, 90.0): {"tries": 4}})
    assert outcome(tmp_path, capsys, log)[1]["tc_retried"] == "3"


# Trim choice

@pytest.mark.parametrize("direction", [-1, 1], ids=["falling", "rising"])
@pytest.mark.parametrize("position, expected", [(6.25, 6), (6.75, 7)], ids=["nearer_lower", "nearer_upper"])
def test_trim_is_the_nearer_code_of_the_bracket(tmp_path, capsys, direction, position, expected):
    vref = ladder(position, direction)
    assert walk(lambda code: vref(code, tc.TRIM_TEMP), lambda code: True)[1] == expected
    code, found, _, _ = outcome(tmp_path, capsys, bench_log(vref))
    assert code == 0 and found["tc_trim_code"] == str(expected)

    # make the bench trim to the other code of the bracket
    other = 13 - expected
    code, found, _, err = outcome(tmp_path, capsys, bench_log(vref, trim=other))
    assert code == 2 and "tc_ppm" not in found
    assert f"the bench trimmed to {other:04b}, but its search points put code {expected:04b} nearest" in err


@pytest.mark.parametrize("direction", [-1, 1], ids=["falling", "rising"])
def test_tie_trims_to_the_lower_code(tmp_path, capsys, direction):
    vref = ladder(6.5, direction)
    log = bench_log(vref)
    found = re.findall(r"^tc: search (6|7) at \S+ vref (\S+)", log, re.M)
    levels = {int(code): float(value) for code, value in found}
    assert abs(levels[6] - NOMINAL) == abs(levels[7] - NOMINAL)
    code, found, _, _ = outcome(tmp_path, capsys, log)
    assert code == 0 and found["tc_trim_code"] == "6"
    assert outcome(tmp_path, capsys, bench_log(vref, trim=7))[0] == 2


# Search that cannot trim

def non_monotonic(trim):
    vref = ladder(6.25)
    return bench_log(vref, search={7: {"vref": vref(0, tc.TRIM_TEMP) + 0.001}}, trim=trim)


def test_vref_not_monotonic_in_the_code_gives_no_figure(tmp_path, capsys):
    code, found, out, _ = outcome(tmp_path, capsys, non_monotonic(None))
    assert code == 0
    assert "tc: no figure: VREF is not monotonic in the code over the visited codes" in out
    assert "tc_ppm" not in found and "tc_trim_code" not in found


def test_vref_not_monotonic_as_the_bench_prints_it_gives_no_figure(tmp_path, capsys):
    log = non_monotonic(WALK)
    assert "tc: trim 8" in log
    code, found, out, _ = outcome(tmp_path, capsys, log)
    assert code == 0
    assert "tc: no figure: VREF is not monotonic" in out and "tc_ppm" not in found


@pytest.mark.parametrize("position", [-3.0, 18.0], ids=["above_the_top_end", "below_the_bottom_end"])
def test_nominal_outside_the_trim_range_gives_no_figure(tmp_path, capsys, position):
    vref = ladder(position)
    code, found, out, _ = outcome(tmp_path, capsys, bench_log(vref))
    assert code == 0
    assert re.search(r"^tc: no figure: the nominal VREF 0\.6 V lies outside the trim range", out, re.M)
    assert "tc_ppm" not in found and "tc_trim_code" not in found

    # make the bench trim all the same
    code, _, _, err = outcome(tmp_path, capsys, bench_log(vref, trim=0))
    assert code == 2 and "the bench trimmed to 0000 where the nominal VREF" in err


# Working point limits

LIMITS = {
    "apart_9mv": ({"apart": 0.009}, None),
    "apart_11mv": ({"apart": 0.011, "tries": 3}, "collectors 11.00 mV apart after 3 tries"),
    "ratio_0.66": ({"ratio": 0.66}, None),
    "ratio_0.64": ({"ratio": 0.64}, "under half its working value"),
    "ratio_1.29": ({"ratio": 1.29}, None),
    "ratio_1.31": ({"ratio": 1.31}, "state of higher current"),
    "wild_1": ({"wild": 1, "tries": 3}, "1 nodes outside the rails after 3 of"),
    **BRANCH_LIMITS,
}


@pytest.mark.parametrize("changes, reason", list(LIMITS.values()), ids=list(LIMITS))
def test_search_point_limits(tmp_path, capsys, changes, reason):
    assert tc.workpoint.HALF * tc.workpoint.WORKING_DROP == pytest.approx(0.65)
    code, found, out, _ = outcome(tmp_path, capsys, bench_log(ladder(6.25), search={6: changes}))
    assert code == 0
    if reason:
        assert "tc_ppm" not in found
        assert re.search(rf"^tc: no figure: code 0110 at 27 °C: .*{reason}", out, re.M)
    else:
        assert "tc_ppm" in found and "no figure" not in out


@pytest.mark.parametrize("changes, reason", list(LIMITS.values()), ids=list(LIMITS))
def test_sweep_point_limits(tmp_path, capsys, changes, reason):
    code, found, out, _ = outcome(tmp_path, capsys, bench_log(ladder(6.25), sweep={(6, 125.0): changes}))
    assert code == 0 and found["tc_trim_code"] == "6"
    if reason:
        assert "tc_ppm" not in found
        assert re.search(rf"^tc: no figure: code 0110 at 125 °C: .*{reason}", out, re.M)
    else:
        assert "tc_ppm" in found and "no figure" not in out


# Logs that cannot be judged

def spoil(pattern, replacement, count=1):
    return lambda text: re.sub(pattern, replacement, text, count=count, flags=re.M)


def repeat(pattern):
    return lambda text: text + re.search(pattern, text, re.M).group(0) + "\n"


SPOILT = {
    "unreadable_line": (spoil(r" tries 1$", ""), "unreadable bench line"),
    "misspelt_kind": (spoil(r"^tc: trim", "tc: trimmed"), "unreadable bench line"),
    "vref_not_a_number": (spoil(r"^(tc: search 15 at \S+ vref )\S+", r"\g<1>0.5x8"), "is not a number"),
    "apart_nan": (spoil(r"^(tc: sweep 6 40 at \S+ vref \S+ apart )\S+", r"\g<1>nan"), "apart is nan"),
    "code_16": (spoil(r"^tc: search 15 ", "tc: search 16 "), "code 16 is not one of 0 to 15"),
    "code_not_whole": (spoil(r"^tc: search 15 ", "tc: search 14.5 "), "is not one of 0 to 15"),
    "wild_not_whole": (spoil(r"^(tc: sweep 6 0 .* wild )0", r"\g<1>0.5"), "is not a count"),
    "search_twice": (repeat(r"^tc: search 7 .*$"), "search code 7: printed twice"),
    "sweep_twice": (repeat(r"^tc: sweep 6 85 .*$"), "code 6 at 85 °C: printed twice"),
    "trim_twice": (repeat(r"^tc: trim .*$"), "trimmed code is printed twice"),
    "sweep_short_of_85": (spoil(r"^tc: sweep 6 85 .*\n", ""), "no result at 85 °C"),
    "no_sweep": (spoil(r"^tc: sweep .*\n", "", count=0), "the bench did not finish"),
    "no_trim": (spoil(r"^tc: trim .*\n", "", count=0), "printed no trimmed code"),
    "sweep_at_another_code": (lambda text: text + point_line("sweep", "7 -40", {**GOOD, "at": -40, "vref": 0.597})
                              + "\n", "sweeps at codes the bench did not trim to: 0111"),
    "solved_at_another_temperature": (spoil(r"^(tc: sweep 6 40 at )\S+", r"\g<1>45"),
                                      "code 6 at 40 °C: the bench solved it at 45, not at 40"),
    "search_at_another_temperature": (spoil(r"^(tc: search 15 at )\S+", r"\g<1>26.9"),
                                      "search code 15: the bench solved it at 26.9, not at 27"),
    "apart_negative": (spoil(r"^(tc: sweep 6 40 at \S+ vref \S+ apart )\S+", r"\g<1>-0.0004"),
                       "a magnitude that cannot be negative"),
    "index_past_the_end": (lambda text: "Warning: upper limit 34 should be 33\n" + text, "ngspice reported"),
    "ngspice_error": (lambda text: "Error: no such vector v(xdut.c1)\n" + text, "ngspice reported"),
    "ngspice_aborted": (lambda text: text + "doAnalyses: TRAN:  Timestep too small\n", "ngspice reported"),
}


@pytest.mark.parametrize("case", list(SPOILT))
def test_spoilt_log_fails(tmp_path, capsys, case):
    change, complaint = SPOILT[case]
    good = bench_log(ladder(6.25))
    text = change(good)
    assert text != good
    code, found, _, err = outcome(tmp_path, capsys, text)
    assert code == 2 and not found
    assert complaint in err


def test_sweep_point_off_the_grid_fails(tmp_path, capsys):
    text = bench_log(ladder(6.25)) + point_line("sweep", "6 150", {**GOOD, "at": 150, "vref": 0.7}) + "\n"
    code, found, _, _ = outcome(tmp_path, capsys, text)
    assert code == 2 and "tc_ppm" not in found


@pytest.mark.parametrize("text", ["", "Note: No compatibility mode selected!\nDoing analysis at TEMP = 27.000000\n"],
                         ids=["empty", "no_tc_lines"])
def test_log_without_search_points_gives_a_reason_not_a_figure(tmp_path, capsys, text):
    code, found, out, _ = outcome(tmp_path, capsys, text)
    assert code == 0 and not found
    assert "tc: no figure: the search did not visit code 0000" in out


def test_missing_log_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tc.main([str(tmp_path / "absent.log"), "--design", str(DESIGN)]) == 2
    assert "file unreadable" in capsys.readouterr().err
    assert tc.main(["--design", str(DESIGN)]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_log_read_from_the_signoff_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(with_raw(tmp_path, bench_log(ladder(6.25, slope=20e-6))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tc.main(["--design", str(DESIGN)]) == 0
    assert "tc_ppm = " in capsys.readouterr().out


# Raw files of the points

def test_unlabelled_node_outside_the_rails_gives_no_figure(tmp_path, capsys):
    # row 10 is a point of the sweep at the trimmed code
    code, found, out, _ = outcome(tmp_path, capsys, bench_log(ladder(6.25, slope=20e-6)), outside=(10,))
    assert code == 0 and "tc_ppm" not in found
    assert re.search(r"tc: no figure: code \d{4} at .*: 1 nodes outside the rails after 1 of \d tries \(xdut\.xr\.rb_1\)", out)


def test_missing_raw_file_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(with_raw(tmp_path, bench_log(ladder(6.25))))
    (tmp_path / "p1.raw").unlink()
    assert tc.main([str(path), "--design", str(DESIGN)]) == 2
    assert "p1.raw" in capsys.readouterr().err


def test_raw_file_short_of_a_point_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(with_raw(tmp_path, bench_log(ladder(6.25))))
    raw = tmp_path / "p1.raw"
    raw.write_bytes(raw.read_bytes()[:-8 * 4])
    assert tc.main([str(path), "--design", str(DESIGN)]) == 2
    assert "cut short" in capsys.readouterr().err


@pytest.mark.parametrize("shift", [2e-5, -2e-5])
def test_raw_vref_other_than_the_printed_one_fails(tmp_path, capsys, shift):
    path = tmp_path / "run.log"
    text = with_raw(tmp_path, bench_log(ladder(6.25)))
    first = re.search(r"vref (\S+)", text).group(1)
    path.write_text(text.replace(f"vref {first}", f"vref {float(first) + shift:.9g}", 1))
    assert tc.main([str(path), "--design", str(DESIGN)]) == 2
    assert "in the raw file named" in capsys.readouterr().err


def test_figure_takes_every_digit_from_the_raw_file(tmp_path, capsys):
    # the log rounds VREF to six digits; the raw file holds the ladder to full precision
    vref = ladder(6.25, slope=20e-6)
    text = with_raw(tmp_path, bench_log(vref))
    rounded = re.sub(r"vref (\S+)", lambda m: f"vref {float(m.group(1)):.6g}", text)
    path = tmp_path / "run.log"
    path.write_text(rounded)
    assert tc.main([str(path), "--design", str(DESIGN)]) == 0
    found = dict(re.findall(r"^(tc_\w+) = (\S+)$", capsys.readouterr().out, re.M))
    exact = 20e-6 / vref(found_code := int(found["tc_trim_code"]), 27.0) * 1e6
    assert float(found["tc_ppm"]) == pytest.approx(exact, abs=1e-6), found_code


# Every-code study

def study_vref(least, near):
    """Return VREF(code, temp) of a study whose least slope is at code least, next at least + 1, and whose
    level is nearest the nominal at code near."""
    def vref(code, temp):
        slope = 10e-6 + 2e-6 * abs(code - least) + 1e-6 * (code < least)
        return NOMINAL - STEP * (code - near - 0.25) + slope * (temp - tc.TRIM_TEMP)
    return vref


def box(vref, code):
    return (max(vref(code, temp) for temp in tc.TEMPS) - min(vref(code, temp) for temp in tc.TEMPS)) \
        / (vref(code, tc.TRIM_TEMP) * SPAN) * 1e6


@pytest.mark.parametrize("least, near", [(3, 9), (12, 5)], ids=["least_below_nearest", "least_above_nearest"])
def test_study_prints_least_and_nearest_codes(tmp_path, capsys, least, near):
    vref = study_vref(least, near)
    record = tmp_path / "codes.json"
    code, found, _, _ = outcome(tmp_path, capsys, bench_log(vref, every_code=True), "--codes", "--json", str(record))
    assert code == 0
    assert found["tc_least_code"] == str(least) and found["tc_trim_code"] == str(near)
    assert float(found["tc_least_ppm"]) == pytest.approx(box(vref, least), rel=1e-3)
    assert float(found["tc_trim_ppm"]) == pytest.approx(box(vref, near), rel=1e-3)
    for each in tc.CODES:
        assert float(found[f"tc_code_{each:04b}_ppm"]) == pytest.approx(box(vref, each), rel=1e-3)
        assert float(found[f"tc_code_{each:04b}_vref_v"]) == pytest.approx(vref(each, tc.TRIM_TEMP), abs=1e-6)

    # check the record against the printed figures
    written = json.loads(record.read_text())
    assert written["least_code"] == least and written["trim_code"] == near
    for each in tc.CODES:
        row = written["codes"][f"{each:04b}"]
        assert f"{row['ppm']:.3f}" == found[f"tc_code_{each:04b}_ppm"]
        assert f"{row['vref_v']:.6f}" == found[f"tc_code_{each:04b}_vref_v"]


def test_study_code_off_the_working_point_is_left_out_of_the_least(tmp_path, capsys):
    vref = study_vref(3, 9)
    record = tmp_path / "codes.json"
    log = bench_log(vref, every_code=True, sweep={(3, 80.0): {"apart": 0.011}})
    code, found, out, _ = outcome(tmp_path, capsys, log, "--codes", "--json", str(record))
    assert code == 0
    assert "tc: code 0011 off the working point: code 0011 at 80 °C: collectors 11.00 mV apart" in out
    assert "tc_code_0011_ppm" not in found
    assert found["tc_least_code"] == "4" and found["tc_trim_code"] == "9"
    # the least now lies beside a code without a figure, so it bounds the optimum
    assert "tc: note the least box figure is a bound, not an optimum: code 0100 lies beside code 0011" in out
    written = json.loads(record.read_text())
    assert written["least_code"] == 4 and "collectors 11.00 mV apart" in written["codes"]["0011"]
    assert "beside code 0011" in written["least_bound"]


@pytest.mark.parametrize("least", [0, 15], ids=["bottom_end", "top_end"])
def test_study_least_at_an_end_is_a_bound(tmp_path, capsys, least):
    code, found, out, _ = outcome(tmp_path, capsys, bench_log(study_vref(least, 7), every_code=True), "--codes")
    assert code == 0 and found["tc_least_code"] == str(least)
    assert f"is a bound, not an optimum: code {least:04b} is an end of the code range" in out


@pytest.mark.parametrize("broken", [4, 6], ids=["gap_below", "gap_above"])
def test_study_least_beside_a_code_without_figure_is_a_bound(tmp_path, capsys, broken):
    log = bench_log(study_vref(5, 10), every_code=True, sweep={(broken, 80.0): {"apart": 0.011}})
    code, found, out, _ = outcome(tmp_path, capsys, log, "--codes")
    assert code == 0 and found["tc_least_code"] == "5"
    assert f"code 0101 lies beside code {broken:04b}, which has no figure" in out


def test_study_least_inside_with_figures_beside_is_an_optimum(tmp_path, capsys):
    code, found, out, _ = outcome(tmp_path, capsys, bench_log(study_vref(5, 10), every_code=True), "--codes")
    assert code == 0 and found["tc_least_code"] == "5" and "bound" not in out


@pytest.mark.parametrize("broken, figure", [(9, False), (8, True)], ids=["nearest_without_figure", "other_without"])
def test_study_nearest_code_among_every_good_27_degree_point(tmp_path, capsys, broken, figure):
    log = bench_log(study_vref(3, 9), every_code=True, sweep={(broken, 80.0): {"apart": 0.011}})
    code, found, out, _ = outcome(tmp_path, capsys, log, "--codes")
    assert code == 0 and found["tc_trim_code"] == "9"
    assert ("tc_trim_ppm" in found) == figure
    assert ("the code nearest the nominal VREF, 1001, has no figure" in out) == (not figure)


def test_study_nearest_code_skips_a_bad_27_degree_point(tmp_path, capsys):
    log = bench_log(study_vref(3, 9), every_code=True, search={9: {"apart": 0.011}})
    code, found, out, _ = outcome(tmp_path, capsys, log, "--codes")
    vref = study_vref(3, 9)
    # code 9 sits a quarter step above the nominal VREF, so code 10 is the next nearest
    assert abs(vref(10, tc.TRIM_TEMP) - NOMINAL) < abs(vref(8, tc.TRIM_TEMP) - NOMINAL)
    assert code == 0 and found["tc_trim_code"] == "10"


def test_study_short_of_a_code_fails(tmp_path, capsys):
    log = re.sub(r"^tc: search 12 .*\n", "", bench_log(study_vref(3, 9), every_code=True), flags=re.M)
    code, _, _, err = outcome(tmp_path, capsys, log, "--codes")
    assert code == 2 and "no 27 °C point at codes 1100" in err


# Probe segment

@pytest.mark.parametrize("options", [(), ("--codes",)], ids=["trim", "codes"])
def test_probe_resistance_is_printed(tmp_path, capsys, options):
    log = bench_log(ladder(6.25, slope=20e-6), every_code=bool(options))
    code, found, _, _ = outcome(tmp_path, capsys, log, *options)
    assert code == 0
    assert found["tc_probe_m40_ohm"] == "5240.65" and found["tc_probe_125_ohm"] == "6012.3"


def test_bench_without_probe_prints_none(tmp_path, capsys):
    found = outcome(tmp_path, capsys, bench_log(ladder(6.25), probe={}))[1]
    assert "tc_ppm" in found and not any(name.startswith("tc_probe") for name in found)


def test_card_line_is_read(tmp_path):
    card = tc.read_log(with_raw(tmp_path, bench_log(ladder(6.25))))["card"]
    assert card == {"tc1": pytest.approx(-0.00247), "tc2": pytest.approx(2.7e-6), "tnom": 25.0}


# Rb at the nominal VREF

@pytest.mark.parametrize("levels, expected_code", [
    ({5: 0.6004, 6: 0.5994}, 5.4),
    ({5: 0.5994, 6: 0.6004}, 5.6),
])
def test_rb_at_nominal_against_hand(levels, expected_code):
    design = load_design(ROOT / "designs" / "bandgap.toml")
    search = {code: {"vref": level} for code, level in levels.items()}
    # each code step takes one unit off Rb, so Rb = fixed + 15 - code at the interpolated code
    hand = design.rb_fixed_units + 15 - expected_code
    assert tc.rb_at_nominal(search, 0.6, design) == pytest.approx(hand, abs=1e-9)


def test_rb_at_nominal_without_a_neighbouring_pair_is_none():
    design = load_design(ROOT / "designs" / "bandgap.toml")
    search = {5: {"vref": 0.6004}, 7: {"vref": 0.5994}}
    assert tc.rb_at_nominal(search, 0.6, design) is None


# Overflow messages of the kit resistor

OVERFLOW_LINE = "Error: 4.28232e+159, 2 out of range for ^"


@pytest.mark.parametrize("line", [OVERFLOW_LINE, "Error: 4.15716e+267, -inf out of range for -"])
def test_study_counts_overflow_messages(tmp_path, capsys, line):
    text = bench_log(lambda code, temp: 0.6 + 0.0005 * (7.5 - code), every_code=True)
    code, found, out, _ = outcome(tmp_path, capsys, line + "\n" + text, "--codes")
    assert code == 0
    assert "tc: note 1 overflow messages" in out and "tc_least_code" in found


def test_bench_refuses_an_overflow_message(tmp_path, capsys):
    text = bench_log(lambda code, temp: 0.6 + 0.0005 * (7.5 - code))
    code, _, _, err = outcome(tmp_path, capsys, OVERFLOW_LINE + "\n" + text)
    assert code == 2 and "out of range" in err

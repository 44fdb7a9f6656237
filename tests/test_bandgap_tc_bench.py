"""Bandgap temperature bench runs"""

import contextlib
import io
import re
from pathlib import Path

import pytest

from gravel.bandgap import commands, tc
from gravel.bandgap.characterise import bench_deck
from gravel.bandgap.design import load_design
from gravel.bandgap.emit import (CARD_BODY, CARD_DEVICE, SWEEP_MOST, TC_RETRIES, TC_SWEEP_RETRIES, TC_TRIES, render,
                                 render_bench)
from gravel.card import Card
from gravel.spice import Job, SimulationError, run_jobs
from standin import DESIGN, VDD, judge_constants, rails_case, standin_views

ROOT = Path(__file__).resolve().parents[1]
DESIGN_PATH = ROOT / "designs" / "bandgap.toml"
NOMINAL = DESIGN.vref_v
SECTION = "tt"
TEMP = 27.0

# VREF step per trim code
STEP = 0.004

# Box-figure slope in V/°C
SLOPE = 40e-6

# Probe segment's body
PROBE_BODY = "b.xprobe.x0.brbody"

# Tolerances: box figure, probe
PPM_TOLERANCE = 0.01
PROBE_TOLERANCE = 0.005

# Real cell: code 1000, sweep ends
REAL_CODE = 8
ENDS = (tc.TEMPS[0], tc.TEMPS[-1])
REAL_SWEEP = f"dc temp {ENDS[0]:g} {ENDS[1]:g} {ENDS[1] - ENDS[0]:g}"

# Card view less ngspice's view, in V
CARD_SHIFT = {-40.0: -1.6e-3, 125.0: 4.2e-3}
SHIFT_TOLERANCE = 1 / 3


# Rails margin of the judge, as the bench writes it
RAIL = judge_constants(standin_views("tc")["benches/bandgap/tc.sp"])["rail"]

# Stand-in temperature above which a given number of sweep points lie off the working point
OFF_HOT = {count: tc.TEMPS[-count] - 1 for count in (2, 3, 9)}


def ladder(position, direction=1, **extra):
    """Return stand-in values of VREF straight in the code, at the nominal VREF at position (a code,
    fractional), rising with the code for direction 1 and falling for -1."""
    return {"vref": NOMINAL - direction * STEP * position, "step": direction * STEP, **extra}


def level(values, code):
    """Return the stand-in's VREF at 27 °C and one code."""
    kink = values.get("kink", 0.0) if code == values.get("kink_code", -1) else 0.0
    return values["vref"] + values["step"] * code + kink


def nearest_code(values):
    return min(range(16), key=lambda code: abs(level(values, code) - NOMINAL))


# Case: bench and stand-in values. The kink takes code 0111, the first midpoint of the bisection,
# 2.5 steps down: still above the nominal VREF, and below code 0101, which the search visits later.
STANDIN_CASES = {
    "slope": ("tc", ladder(6.3, slope=SLOPE)),
    "slope_twice": ("tc", ladder(6.3, slope=2 * SLOPE)),
    "rising_lower": ("tc", ladder(4.3)),
    "rising_upper": ("tc", ladder(9.7)),
    "falling_lower": ("tc", ladder(10.3, direction=-1)),
    "falling_upper": ("tc", ladder(5.7, direction=-1)),
    "kink": ("tc", ladder(4.3, kink=-2.5 * STEP, kink_code=7)),
    "above": ("tc", {"vref": NOMINAL + 0.02, "step": 0.001}),
    "below": ("tc", {"vref": NOMINAL - 0.05, "step": 0.002}),
    "probe": ("tc_card", ladder(6.3)),
    "node_inside_above_vdd": ("tc", ladder(6.3, **rails_case(1, RAIL - 0.05))),
    "node_past_above_vdd": ("tc", ladder(6.3, **rails_case(1, RAIL + 0.05))),
    "node_inside_below_vss": ("tc", ladder(6.3, **rails_case(-1, RAIL - 0.05))),
    "node_past_below_vss": ("tc", ladder(6.3, **rails_case(-1, RAIL + 0.05))),
    "off_2_points": ("tc", ladder(6.3, hot=OFF_HOT[2], c1_hot=1.319)),
    "off_3_points": ("tc", ladder(6.3, hot=OFF_HOT[3], c1_hot=1.319)),
    "off_9_points": ("tc", ladder(6.3, hot=OFF_HOT[9], c1_hot=1.319)),
    "mirror_past": ("tc", ladder(6.3, mirror_hot=1.06)),
}
TRIM_CASES = ["rising_lower", "rising_upper", "falling_lower", "falling_upper"]


def probe_only(bench):
    """Return the card-view bench with each alter list cut to the probe body, dropping the lists
    that lack it."""
    def keep(match):
        indent, names, rest = match.groups()
        if PROBE_BODY not in names.split():
            return ""
        return f"{indent}foreach body {PROBE_BODY}\n{rest}"

    text, count = re.subn(r"^( *)foreach body (.*)\n((?:\1  .*\n)*?\1end\n)", keep, bench, flags=re.M)
    if not count or PROBE_BODY not in text:
        raise ValueError("the bench holds no alter list with the probe body")
    return text


def standin_deck(bench, values):
    views = standin_views(bench, **values)
    path = f"benches/bandgap/{bench}.sp"

    # Keep only the probe's body in the alter lists: the stand-in holds no kit resistor, and an
    # alter of a body that the deck lacks is an ngspice error that voids the run.
    if bench == "tc_card":
        views[path] = probe_only(views[path])
    return bench_deck(views, bench, SECTION, TEMP, VDD)


@pytest.fixture(scope="module")
def standin_logs(tmp_path_factory):
    """Run each stand-in case through its emitted bench; return {case: log path}."""
    root = tmp_path_factory.mktemp("tc_standin")
    jobs = [Job(case, standin_deck(bench, values)) for case, (bench, values) in STANDIN_CASES.items()]
    folders = run_jobs(jobs, root, label="tc stand-in", count=2)
    return {case: folder / "ngspice.out" for case, folder in folders.items()}


def read_bench(path):
    """Run gravel.bandgap.tc on a bench log; return its exit code, its tc_ figures and its output."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = tc.main([str(path), "--design", str(DESIGN_PATH)])
    print(f"{path.parent.name}: exit {code}\n{out.getvalue()}{err.getvalue()}", end="", flush=True)
    return code, dict(re.findall(r"^(tc_\w+) = (\S+)$", out.getvalue(), re.M)), out.getvalue()


# Box figure

def test_box_figure_reads_the_standin_slope(standin_logs):
    readings = {}
    for case in ("slope", "slope_twice"):
        _, values = STANDIN_CASES[case]
        code, found, _ = read_bench(standin_logs[case])
        assert code == 0
        trim = nearest_code(values)
        assert int(found["tc_trim_code"]) == trim
        expected = values["slope"] / level(values, trim) * 1e6
        readings[case] = float(found["tc_ppm"])
        print(f"{case}: tc_ppm {readings[case]:.3f}, expected {expected:.3f}", flush=True)
        assert readings[case] == pytest.approx(expected, rel=PPM_TOLERANCE)
    assert readings["slope_twice"] == pytest.approx(2 * readings["slope"], rel=PPM_TOLERANCE)


# Trim search

@pytest.mark.parametrize("case", TRIM_CASES)
def test_search_trims_to_the_code_nearest_the_nominal(standin_logs, case):
    _, values = STANDIN_CASES[case]
    expected = nearest_code(values)
    code, found, _ = read_bench(standin_logs[case])
    assert code == 0
    print(f"{case}: tc_trim_code {found.get('tc_trim_code')}, expected {expected}", flush=True)
    assert int(found["tc_trim_code"]) == expected
    assert "tc_ppm" in found

    # check the unequal distances
    distances = sorted(abs(level(values, near) - NOMINAL) / STEP for near in (expected - 1, expected, expected + 1))
    assert distances[0] == pytest.approx(0.3) and distances[1] == pytest.approx(0.7)


def test_kink_at_a_visited_code_gives_no_figure(standin_logs):
    log = tc.read_log(standin_logs["kink"].read_text())
    assert 7 in log["search"]
    code, found, out = read_bench(standin_logs["kink"])
    assert code == 0
    assert re.search(r"^tc: no figure: .*not monotonic", out, re.M)
    assert "tc_ppm" not in found


@pytest.mark.parametrize("case", ["above", "below"])
def test_nominal_outside_the_trim_range_gives_no_figure(standin_logs, case):
    _, values = STANDIN_CASES[case]
    levels = [level(values, code) for code in range(16)]
    assert all((value > NOMINAL) == (case == "above") for value in levels)
    code, found, out = read_bench(standin_logs[case])
    assert code == 0
    assert re.search(r"^tc: no figure: .*outside the trim range", out, re.M)
    assert "tc_ppm" not in found and "tc_trim_code" not in found
    assert "the nominal VREF lies outside the trim range" in tc.read_log(standin_logs[case].read_text())["notes"]


# Rails and the gate that stops the retries

@pytest.mark.parametrize("case, ok", [("node_inside_above_vdd", True), ("node_past_above_vdd", False),
                                      ("node_inside_below_vss", True), ("node_past_below_vss", False)])
def test_node_near_a_rail(standin_logs, case, ok):
    code, found, out = read_bench(standin_logs[case])
    assert code == 0
    assert ("tc_ppm" in found) == ok
    if not ok:
        # the deck judges the labelled nets alone, so it tries the point once, and the raw file refuses it
        assert re.search(rf"^tc: no figure: code 0110 at 105 °C: 1 nodes outside the rails after 1 of {TC_TRIES} tries "
                         r"\(xdut\.xr\.rb_1\)", out, re.M)


@pytest.mark.parametrize("count", [2, 3, 9])
def test_every_point_off_is_tried_by_every_route(standin_logs, count):
    path = standin_logs[f"off_{count}_points"]
    log = tc.read_log(path.read_text())
    off = [temp for (code, temp), point in log["sweep"].items() if point["apart"] > 0.01]
    assert len(off) == count and min(off) == OFF_HOT[count] + 1
    tries = {point["tries"] for (code, temp), point in log["sweep"].items() if temp in off}
    assert tries == {TC_TRIES}

    # the sweep, the whole-sweep tries past SWEEP_MOST points off, then each point's own tries
    whole = len(TC_SWEEP_RETRIES) if count > SWEEP_MOST else 0
    analyses = len(list(path.parent.glob("p*.raw")))
    print(f"{count} points off: {analyses} analyses", flush=True)
    assert analyses == len(log["search"]) + 1 + whole + count * len(TC_RETRIES)
    code, found, out = read_bench(path)
    assert code == 0 and "tc_ppm" not in found


def test_mirror_past_its_tolerance_gives_no_figure(standin_logs):
    code, found, out = read_bench(standin_logs["mirror_past"])
    assert code == 0 and "tc_ppm" not in found
    assert re.search(r"^tc: no figure: code 0110 at 105 °C: M1 leg at 1.0600 times the core current", out, re.M)


# Card scaling of the probe segment

def probe_ohm(card, temp):
    """Return the hand value of one unit segment at a temperature: the body at the card's tc1 and tc2,
    and two heads at the head model's."""
    width = float(DESIGN.res.rsplit("_", 1)[1].replace("p", "."))

    # card geometry: leff, weff, head
    weff = width - 0.056 + 2 * card.value("sw_polycd")
    body = card.value("sw_sky130_fd_pr__res_xhigh_po_rs") * (DESIGN.unit_l - 0.0592) / weff
    head = 188.2 / (weff + 1.41) * card.value("sw_poly_head_res")

    def scale(model):
        rise = temp - card.value("tnom", model=model)
        return 1 + card.value("tc1", model=model) * rise + card.value("tc2", model=model) * rise ** 2

    return body * scale(CARD_BODY) + 2 * head * scale("reshead")


def test_probe_follows_the_card_coefficients(standin_logs):
    log = tc.read_log(standin_logs["probe"].read_text())
    card = Card("models_resistors.spice", CARD_DEVICE, SECTION)
    assert log["card"]["tc1"] == pytest.approx(card.value("tc1", model=CARD_BODY))
    assert log["card"]["tc2"] == pytest.approx(card.value("tc2", model=CARD_BODY))
    assert log["card"]["tnom"] == pytest.approx(card.value("tnom", model=CARD_BODY))
    code, found, _ = read_bench(standin_logs["probe"])
    assert code == 0 and "tc_ppm" in found

    # compare both ends of the one sweep with the hand values
    assert sorted(log["probe"]) == list(ENDS)
    held = probe_ohm(card, TEMP)
    for temp, ohms in sorted(log["probe"].items()):
        hand = probe_ohm(card, temp)
        print(f"probe at {temp:g} °C: {ohms:.2f} Ohm, hand {hand:.2f} Ohm, at 27 °C {held:.2f} Ohm", flush=True)
        assert ohms == pytest.approx(hand, rel=PROBE_TOLERANCE)
        assert abs(held / ohms - 1) > 10 * PROBE_TOLERANCE


# Card view against ngspice's view on the real cell

def two_point_bench(bench):
    """Return the bench with its control block cut before the trim search, then a sweep of the two
    sweep ends at code 1000 that prints VREF."""
    head, marker, _ = bench.partition("\noption temp = 27\n")
    if not marker:
        raise ValueError("the bench holds no line 'option temp = 27'")
    return "\n".join([head, f"alter vcode dc = {REAL_CODE}", REAL_SWEEP, "print v(vref)", ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def real_logs(tmp_path_factory):
    """Run both views of the real cell at tt; return {bench: log text}, a failed run's log included."""
    root = tmp_path_factory.mktemp("tc_real")
    design = load_design(DESIGN_PATH)
    views = render(design)
    netlist = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("npn_array", "res_array", "bandgap"))
    views["benches/bandgap/tc_card.sp"] = render_bench(design, "tc_card", bodies=commands.res_bodies(netlist))
    for bench in ("tc", "tc_card"):
        path = f"benches/bandgap/{bench}.sp"
        views[path] = two_point_bench(views[path])
    assert "alter $body tc1 = $&card_tc1" in views["benches/bandgap/tc_card.sp"]
    jobs = [Job(bench, bench_deck(views, bench, SECTION, TEMP, VDD)) for bench in ("tc", "tc_card")]

    # Keep the logs of a failed run, so that the test shows what ngspice said.
    try:
        run_jobs(jobs, root, label="tc real cell", count=2)
    except SimulationError as error:
        print(error, flush=True)
    return {job.name: (root / job.name / "ngspice.out").read_text() for job in jobs}


def swept_vref(bench, text):
    """Return {temperature: VREF} of the printed sweep, failing on an ngspice error."""
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("Error")]
    if errors:
        pytest.fail(f"{bench}: ngspice reported errors:\n" + "\n".join(errors + ["log ends:"] + lines[-40:]))
    header = re.search(r"^Index\s+temp-sweep\s+v\(vref\)\s*$", text, re.M)
    if not header:
        pytest.fail(f"{bench}: no printed sweep of VREF; log ends:\n" + "\n".join(lines[-40:]))
    rows = re.findall(r"^\d+\s+(\S+)\s+(\S+)\s*$", text[header.end():], re.M)
    return {float(temp): float(value) for temp, value in rows}


def test_card_view_shifts_vref_at_both_ends(real_logs):
    ngspice = swept_vref("tc", real_logs["tc"])
    card = swept_vref("tc_card", real_logs["tc_card"])
    assert sorted(ngspice) == sorted(card) == sorted(CARD_SHIFT) == list(ENDS)
    for temp, shift in CARD_SHIFT.items():
        found = card[temp] - ngspice[temp]
        print(f"{temp:g} °C: VREF {ngspice[temp]:.6f} V ngspice, {card[temp]:.6f} V card, "
              f"card less ngspice {found * 1e3:+.3f} mV, expected {shift * 1e3:+.1f} mV", flush=True)
        assert found == pytest.approx(shift, rel=SHIFT_TOLERANCE)

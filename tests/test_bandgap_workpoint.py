"""Bandgap working-point check tests"""

import math
import re

import pytest

from gravel.bandgap import workpoint
from gravel.bandgap.emit import LABELLED, SWEEP_CODES, WP_RETRIES, WP_TRIES
from gravel.bandgap.characterise import bench_deck
from gravel.spice import Job, SimulationError, run_jobs, run_one
from judge_cases import BRANCH_LIMITS
from standin import DESIGN, NODES, VDD, judge_constants, rails_case, rails_nodes, standin_views, write_raw

GOOD = {"apart": 0.0004, "ratio": 1.05, "mirror": 1.0, "divider": 1.0, "alpha": 0.9, "wild": 0, "tries": 1,
        "raw": 1, "row": 0}

# Solution of the raw file p1.raw that every point of a written log names: row 0 inside the rails,
# row 1 with one unlabelled node 0.35 V above VDD
SOLUTION = {"v(vdd)": [3.3, 3.3], "v(vref)": [0.6, 0.6], "v(xdut.c1)": [1.3, 1.3], "v(xdut.xr.rb_1)": [0.6, 3.65]}


def line(label, **values):
    point = {**GOOD, "at": workpoint.POINTS[label], **values}
    return (f"wp: {label} at {point['at']:g} apart {point['apart']:g} ratio {point['ratio']:g} "
            f"mirror {point['mirror']:g} divider {point['divider']:g} alpha {point['alpha']:g} "
            f"wild {point['wild']} tries {point['tries']} raw {point['raw']} row {point['row']}")


def log(changes=None, drop=()):
    """Return a bench log with every point on its working point but the changed ones."""
    changes = changes or {}
    return "\n".join(["Doing analysis at TEMP = 27.000000"]
                     + [line(label, **changes.get(label, {})) for label in workpoint.LABELS if label not in drop]) + "\n"


def run(tmp_path, text, raw=True):
    path = tmp_path / "run.log"
    path.write_text(text)
    if raw:
        write_raw(tmp_path / "p1.raw", SOLUTION)
    return workpoint.main([str(path)])


def figures(out):
    return dict(re.findall(r"^(wp_\w+) = (\S+)$", out, re.M))


# Judging

def test_every_point_on_its_working_point_passes(tmp_path, capsys):
    assert run(tmp_path, log()) == 0
    found = figures(capsys.readouterr().out)
    assert found["wp_ok"] == "1" and found["wp_failed"] == "0" and found["wp_points"] == str(len(workpoint.LABELS))


@pytest.mark.parametrize("apart, ok", [(0.009, 1), (0.011, 0)])
def test_collectors_apart_one_step_inside_and_past(tmp_path, capsys, apart, ok):
    run(tmp_path, log({"code 0110": {"apart": apart, "tries": 3}}))
    out = capsys.readouterr().out
    print(out)
    assert figures(out)["wp_ok"] == str(ok)
    assert ("code 0110: collectors 11.00 mV apart after 3 tries" in out) == (not ok)


@pytest.mark.parametrize("ratio, ok", [(0.66, 1), (0.64, 0)])
def test_core_current_just_above_and_below_half(tmp_path, capsys, ratio, ok):
    run(tmp_path, log({"temp 1111 92": {"ratio": ratio}}))
    out = capsys.readouterr().out
    print(out)
    assert workpoint.HALF * workpoint.WORKING_DROP == pytest.approx(0.65)
    assert figures(out)["wp_ok"] == str(ok)
    assert ("under half its working value" in out) == (not ok)


@pytest.mark.parametrize("ratio, ok", [(1.29, 1), (1.31, 0)])
def test_core_current_just_below_and_above_the_working_drop(tmp_path, capsys, ratio, ok):
    run(tmp_path, log({"vdd 0000 3.4": {"ratio": ratio}}))
    out = capsys.readouterr().out
    print(out)
    assert figures(out)["wp_ok"] == str(ok)
    assert ("state of higher current" in out) == (not ok)




# Output branch and core
@pytest.mark.parametrize("changes, reason", list(BRANCH_LIMITS.values()), ids=list(BRANCH_LIMITS))
def test_output_branch_one_step_inside_and_past(tmp_path, capsys, changes, reason):
    assert (workpoint.MIRROR_TOL, workpoint.DIVIDER_TOL, workpoint.ALPHA_MAX) == (0.05, 0.05, 1.05)
    run(tmp_path, log({"temp 1000 26": changes}))
    out = capsys.readouterr().out
    print(out)
    assert figures(out)["wp_ok"] == ("0" if reason else "1")
    if reason:
        assert f"off the working point at temp 1000 26: {reason}" in out
    else:
        assert "off the working point" not in out


def test_node_outside_the_rails_fails(tmp_path, capsys):
    run(tmp_path, log({"code 0000": {"wild": 2, "tries": 3}}))
    out = capsys.readouterr().out
    assert figures(out)["wp_ok"] == "0"
    assert f"2 nodes outside the rails after 3 of {WP_TRIES} tries" in out


def test_unlabelled_node_outside_the_rails_in_the_raw_file_fails(tmp_path, capsys):
    run(tmp_path, log({"code 0101": {"row": 1}}))
    out = capsys.readouterr().out
    print(out)
    assert figures(out)["wp_ok"] == "0"
    assert "off the working point at code 0101: 1 nodes outside the rails after 1 of" in out
    assert "xdut.xr.rb_1" in out


def test_missing_raw_file_fails(tmp_path, capsys):
    assert run(tmp_path, log(), raw=False) == 2
    assert "p1.raw" in capsys.readouterr().err


def test_raw_file_short_of_a_point_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log({"code 0101": {"row": 1}}))
    raw = write_raw(tmp_path / "p1.raw", SOLUTION)
    raw.write_bytes(raw.read_bytes()[:-8 * len(SOLUTION)])
    assert workpoint.main([str(path)]) == 2
    print(capsys.readouterr().err)


def test_row_past_the_raw_file_fails(tmp_path, capsys):
    assert run(tmp_path, log({"code 0101": {"row": 2}})) == 2
    assert "row 2 is not one of the plot's 2 points" in capsys.readouterr().err


@pytest.mark.parametrize("order", [(1.10, 1.20), (1.20, 1.10)])
def test_greatest_drop_in_either_order(tmp_path, capsys, order):
    first, second = order
    run(tmp_path, log({"vdd 0000 3.6": {"ratio": first}, "temp 1111 -40": {"ratio": second}}))
    assert figures(capsys.readouterr().out)["wp_drop_max"] == "1.2000"


def test_retried_points_are_counted(tmp_path, capsys):
    run(tmp_path, log({"vdd 1000 3.2": {"tries": 2}, "code 0101": {"tries": 3}}))
    found = figures(capsys.readouterr().out)
    assert found["wp_retried"] == "2" and found["wp_ok"] == "1"


def test_every_point_off_prints_no_greatest_drop(tmp_path, capsys):
    run(tmp_path, log({label: {"apart": 0.2} for label in workpoint.LABELS}))
    found = figures(capsys.readouterr().out)
    assert found["wp_ok"] == "0" and "wp_drop_max" not in found


# Logs that cannot be judged

def test_unfinished_run_fails(tmp_path, capsys):
    assert run(tmp_path, log(drop={"temp 1000 125", "temp 1111 125"})) == 2
    assert "no result for temp 1000 125, temp 1111 125" in capsys.readouterr().err


def test_point_printed_twice_fails(tmp_path, capsys):
    assert run(tmp_path, log() + line("code 0011") + "\n") == 2
    assert "printed twice" in capsys.readouterr().err


def test_count_that_is_not_whole_fails(tmp_path, capsys):
    assert run(tmp_path, log({"temp 0000 26": {"wild": 0.5}})) == 2
    assert "is not a count" in capsys.readouterr().err


def test_ngspice_error_fails(tmp_path, capsys):
    assert run(tmp_path, "Error: no such vector v(xdut.c1)\n" + log()) == 2
    assert "ngspice reported" in capsys.readouterr().err


FIGURES = "mirror 1 divider 1 alpha 0.9"


@pytest.mark.parametrize("bad", [f"wp: code 0011 at 3 apart nan ratio 1 {FIGURES} wild 0 tries 1 raw 1 row 0",
                                 f"wp: code 0011 at 3 apart 0.001 ratio 1.0 {FIGURES} wild 0 raw 1 row 0",
                                 f"wp: code 0011 at 3 apart 1e-3 ratio one {FIGURES} wild 0 tries 1 raw 1 row 0",
                                 f"wp: code 0011 at 3 apart  ratio 1 {FIGURES} wild 0 tries 1 raw 1 row 0",
                                 "wp: code 0011 at 3 apart 0.001 ratio 1 wild 0 tries 1 raw 1 row 0",
                                 f"wp: code 0011 at 3 apart 0.001 ratio 1 {FIGURES} wild 0 tries 1",
                                 f"wp: code 0011 at 3 apart 0.001 ratio 1 {FIGURES} wild 0 tries 1 raw 1 row 0.5"])
def test_garbled_line_fails(tmp_path, capsys, bad):
    text = log(drop={"code 0011"}) + bad + "\n"
    assert run(tmp_path, text) == 2
    print(capsys.readouterr().err)


def test_negative_collector_difference_fails(tmp_path, capsys):
    assert run(tmp_path, log({"code 0011": {"apart": -0.0004}})) == 2
    assert "cannot be negative" in capsys.readouterr().err


@pytest.mark.parametrize("label, at", [("code 0011", 4), ("vdd 1111 3", 3.2), ("temp 0000 59", 26)])
def test_point_solved_at_another_value_fails(tmp_path, capsys, label, at):
    assert run(tmp_path, log({label: {"at": at}})) == 2
    assert f"{label}: the bench solved it at {at:g}" in capsys.readouterr().err


def test_index_past_the_end_of_a_sweep_fails(tmp_path, capsys):
    assert run(tmp_path, "Warning: upper limit 6 should be 5\n" + log()) == 2
    assert "ngspice reported" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert workpoint.main([str(tmp_path / "absent.log")]) == 2
    assert workpoint.main([]) == 2


def test_log_read_from_the_signoff_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(log())
    write_raw(tmp_path / "p1.raw", SOLUTION)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert workpoint.main([]) == 0
    assert figures(capsys.readouterr().out)["wp_ok"] == "1"


# The emitted bench on the stand-in

# Judge of the rendered bench: its constants and tolerances, and one step of each tolerance
JUDGE = judge_constants(standin_views("wp")["benches/bandgap/wp.sp"])
STEP = 0.002

# The stand-in's VB at 125 °C on its working point
VB_NORMAL = (NODES["vref"] - JUDGE["divider_i1"] * NODES["mirror"] * NODES["alpha"] * JUDGE["alpha_re"]
             * NODES["ratio"] * 8.617333e-5 * (125 + 273.15) * math.log(DESIGN.n)) / JUDGE["divider_vb"]


# Case: stand-in values and whether every point passes. A case past a limit is past it only above
# 100 °C, so that only the three 125 °C points of the temperature sweeps fail and are solved again.
STANDIN_CASES = {
    "collectors_9mv": ({"c1": 1.339}, 1),
    "collectors_11mv_c2_high": ({"c1_hot": 1.319}, 0),
    "ratio_above_half": ({"ratio": 0.66}, 1),
    "ratio_below_half": ({"ratio_hot": 0.64}, 0),
    "ratio_below_working": ({"ratio": 1.29}, 1),
    "ratio_above_working": ({"ratio_hot": 1.31}, 0),
}

# Cases of the output branch, the core's collector current and the rails, in a fixture of their own,
# so that the planted fault wp_apart_sign runs only the cases above
BRANCH_CASES = {
    "mirror_inside_high": ({"mirror_hot": 1 + JUDGE["mirror_tol"] - STEP}, 1),
    "mirror_past_high": ({"mirror_hot": 1 + JUDGE["mirror_tol"] + STEP}, 0),
    "mirror_inside_low": ({"mirror_hot": 1 - JUDGE["mirror_tol"] + STEP}, 1),
    "mirror_past_low": ({"mirror_hot": 1 - JUDGE["mirror_tol"] - STEP}, 0),
    "divider_inside_high": ({"divider_hot": 1 + JUDGE["divider_tol"] - STEP}, 1),
    "divider_past_high": ({"divider_hot": 1 + JUDGE["divider_tol"] + STEP}, 0),
    "divider_inside_low": ({"divider_hot": 1 - JUDGE["divider_tol"] + STEP}, 1),
    "divider_past_low": ({"divider_hot": 1 - JUDGE["divider_tol"] - STEP}, 0),
    "alpha_inside": ({"alpha_hot": JUDGE["alpha_max"] - STEP}, 1),
    "alpha_past": ({"alpha_hot": JUDGE["alpha_max"] + STEP}, 0),
    "m1_at_1p5_core": ({"mirror_hot": 1.5}, 0),
    "vref_0p8_normal_core": ({"vref_hot": 0.8, "vb_hot": VB_NORMAL}, 0),
    "node_inside_above_vdd": (rails_case(1, JUDGE["rail"] - 0.05), 1),
    "node_past_above_vdd": (rails_case(1, JUDGE["rail"] + 0.05), 0),
    "node_inside_below_vss": (rails_case(-1, JUDGE["rail"] - 0.05), 1),
    "node_past_below_vss": (rails_case(-1, JUDGE["rail"] + 0.05), 0),
}
HOT_LABELS = [f"temp {code:04b} 125" for code in SWEEP_CODES]


def cut_short(bench):
    """Return the bench with its control block ended before the temperature sweeps, as a run stopped there."""
    head, marker, _ = bench.partition("* temperature sweep at code 1000")
    if not marker:
        raise ValueError("the bench holds no temperature sweep")
    return head + ".endc\n.end\n"


@pytest.fixture(scope="module")
def standin_runs(tmp_path_factory):
    """Run the emitted working-point bench on the stand-in for every case; return {case: log path}."""
    root = tmp_path_factory.mktemp("wp_standin")
    jobs = [Job(case, bench_deck(standin_views("wp", **values), "wp", "tt", 27.0, VDD))
            for case, (values, _) in STANDIN_CASES.items()]
    views = standin_views("wp")
    views["benches/bandgap/wp.sp"] = cut_short(views["benches/bandgap/wp.sp"])
    jobs.append(Job("unfinished", bench_deck(views, "wp", "tt", 27.0, VDD)))
    folders = run_jobs(jobs, root, label="wp stand-in", count=2)
    logs = {name: folder / "ngspice.out" for name, folder in folders.items()}
    # a temperature sweep that ngspice refuses
    views = standin_views("wp")
    views["benches/bandgap/wp.sp"] = views["benches/bandgap/wp.sp"].replace("dc temp ", "dc tmep ")
    with pytest.raises(SimulationError):
        run_one(Job("refused", bench_deck(views, "wp", "tt", 27.0, VDD)), root / "refused")
    logs["refused"] = root / "refused" / "ngspice.out"
    return logs


@pytest.fixture(scope="module")
def branch_runs(tmp_path_factory):
    """Run the emitted working-point bench on the stand-in for every branch case; return {case: log path}."""
    jobs = [Job(case, bench_deck(standin_views("wp", **values), "wp", "tt", 27.0, VDD))
            for case, (values, _) in BRANCH_CASES.items()]
    folders = run_jobs(jobs, tmp_path_factory.mktemp("wp_branch"), label="wp branch stand-in", count=2)
    return {name: folder / "ngspice.out" for name, folder in folders.items()}


def check_case(tmp_path, capsys, log, ok):
    assert workpoint.main([str(log)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert figures(out)["wp_ok"] == str(ok)
    failed = re.findall(r"^workpoint: off the working point at (.+?):", out, re.M)
    assert failed == ([] if ok else HOT_LABELS)


@pytest.mark.parametrize("case", list(STANDIN_CASES))
def test_bench_on_the_standin(standin_runs, tmp_path, capsys, case):
    check_case(tmp_path, capsys, standin_runs[case], STANDIN_CASES[case][1])


@pytest.mark.parametrize("case", list(BRANCH_CASES))
def test_branch_on_the_standin(branch_runs, tmp_path, capsys, case):
    check_case(tmp_path, capsys, branch_runs[case], BRANCH_CASES[case][1])


def test_standin_healthy_point_prints_the_judge_figures(standin_runs):
    # the stand-in holds each figure at its value; VB follows VREF through the divider equation
    points = workpoint.read_points(standin_runs["collectors_9mv"].read_text())
    for label, point in points.items():
        assert point["mirror"] == pytest.approx(NODES["mirror"], rel=1e-4), label
        assert point["divider"] == pytest.approx(NODES["divider"], rel=1e-4), label
        assert point["alpha"] == pytest.approx(NODES["alpha"], rel=1e-4), label
        assert point["at"] == pytest.approx(workpoint.POINTS[label], abs=1e-3), label


def test_standin_vref_0p8_reads_the_divider_off_by_a_third(branch_runs):
    point = workpoint.read_points(branch_runs["vref_0p8_normal_core"].read_text())["temp 1000 125"]
    print(point, flush=True)
    assert point["divider"] == pytest.approx(0.8 / NODES["vref"], rel=0.01)
    assert point["mirror"] == pytest.approx(1.0, rel=1e-4)


def test_bench_prints_the_standin_figures(standin_runs):
    points = workpoint.read_points(standin_runs["collectors_9mv"].read_text())
    for label, point in points.items():
        assert point["apart"] == pytest.approx(0.009, rel=1e-6), label
        assert point["ratio"] == pytest.approx(1.05, rel=1e-3), label
        assert point["tries"] == 1, label
    # the points past a limit are solved again at every gmin, and still fail; the others once
    points = workpoint.read_points(standin_runs["ratio_below_half"].read_text())
    assert {label for label, point in points.items() if point["tries"] == WP_TRIES} == set(HOT_LABELS)
    assert {point["tries"] for label, point in points.items() if label not in HOT_LABELS} == {1}


def test_points_are_solved_again_at_their_own_temperature(standin_runs):
    log = standin_runs["ratio_below_half"].read_text()
    found = log.count("Doing analysis at TEMP = 125.000000 ")
    print(f"125 °C: {found} analyses", flush=True)
    # one op for each code and each later gmin
    assert found >= len(SWEEP_CODES) * sum(kind == "op" for kind, _ in WP_RETRIES)


def test_run_that_stops_early_fails(standin_runs, tmp_path, capsys):
    assert workpoint.main([str(standin_runs["unfinished"])]) == 2
    assert "did not finish" in capsys.readouterr().err


def test_run_with_an_ngspice_error_fails(standin_runs, tmp_path, capsys):
    assert workpoint.main([str(standin_runs["refused"])]) == 2
    print(capsys.readouterr().err)


def test_rails_list_holds_the_labelled_nets_only():
    nodes = rails_nodes(standin_views("wp")["benches/bandgap/wp.sp"])
    assert nodes == [f"xdut.{net}" for net in LABELLED] + ["vref"]


def test_unlabelled_node_past_a_rail_is_caught_by_the_raw_file_alone(branch_runs):
    # the in-deck check, on the labelled nets, passes the point; the post-processor refuses it
    points = workpoint.read_points(branch_runs["node_past_above_vdd"].read_text())
    assert all(points[label]["wild"] == 0 and points[label]["tries"] == 1 for label in HOT_LABELS)

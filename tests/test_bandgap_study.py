"""Model study verdict checks"""

import json
import math
import subprocess
from pathlib import Path

import pytest

from gravel.bandgap.spec import TOLERANCES, Comparison, compare, load_spec
from gravel.bandgap.study import MODEL_ROW, StudyError, _git_state, listed_misses, verdict

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "bandgap.toml"
PENDING = ROOT / "signoff" / "pending"
RESULTS = ROOT / "build" / "studies" / "bandgap_model" / "results.json"
HOLDS = {"bench": True, "model": True}


def comparison(name, where, holds):
    return Comparison(name, where, 1.0, 1.0 if holds else 2.0, 0.1, holds)


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


# Pending list

def test_listed_misses_reads_model_rows(tmp_path):
    path = pending(tmp_path, "bandgap:spec:tc                no tc bench yet",
                   "gravel:model:rb_quadratic        the quadratic rule misses",
                   "gravel:size                      optimiser not built")
    print(f"reading {path}", flush=True)
    assert listed_misses(path) == {"rb_quadratic": "the quadratic rule misses"}


@pytest.mark.parametrize("rows, message", [
    (["gravel:model:rb_quadratic"], "gives no reason"),
    (["gravel:model:rb_quadratic   "], "gives no reason"),
    (["gravel:model:nokit  a row that names no tolerance"], "names no tolerance"),
    (["gravel:model:  an empty name"], "names no tolerance"),
    (["gravel:model:ic  first", "gravel:model:ic  second"], "listed twice"),
], ids=["no-reason", "blank-reason", "unknown-name", "empty-name", "twice"])
def test_listed_misses_refuses_garbled_rows(tmp_path, rows, message):
    path = pending(tmp_path, *rows)
    print(f"rows {rows}: must raise naming '{message}'", flush=True)
    with pytest.raises(StudyError, match=message):
        listed_misses(path)


def test_listed_misses_refuses_a_missing_list(tmp_path):
    print("reading an absent pending list must raise", flush=True)
    with pytest.raises(StudyError, match="pending list missing"):
        listed_misses(tmp_path / "absent")


def test_committed_pending_list_reads():
    rows = listed_misses(PENDING)
    print(f"committed model rows: {sorted(rows)}", flush=True)
    assert set(rows) <= set(TOLERANCES)


# Verdict

def test_verdict_passes_listed_misses():
    comparisons = [comparison("ic", "nom 27 °C", True), comparison("rb_quadratic", "nom", False),
                   comparison("rb_quadratic", "high", True)]
    assert verdict(comparisons, HOLDS, {"rb_quadratic": "listed"}) == []


def test_verdict_refuses_an_unlisted_miss():
    comparisons = [comparison("ic", "nom 27 °C", False), comparison("rb_quadratic", "nom", False)]
    failures = verdict(comparisons, HOLDS, {"rb_quadratic": "listed"})
    print(failures, flush=True)
    assert len(failures) == 1 and failures[0].startswith("ic at nom 27 °C misses")
    assert f"{MODEL_ROW}ic" in failures[0]


def test_verdict_refuses_a_listed_row_now_met():
    comparisons = [comparison("rb_quadratic", "nom", True), comparison("rb_quadratic", "high", True)]
    failures = verdict(comparisons, HOLDS, {"rb_quadratic": "listed"})
    print(failures, flush=True)
    assert len(failures) == 1 and "remove the row" in failures[0]


def test_verdict_refuses_a_row_with_no_comparison():
    failures = verdict([comparison("ic", "nom 27 °C", True)], HOLDS, {"sigma": "listed"})
    print(failures, flush=True)
    assert len(failures) == 1 and "made no sigma comparison" in failures[0]


@pytest.mark.parametrize("holds", [{"bench": False, "model": True}, {"bench": True, "model": False}], ids=str)
def test_verdict_refuses_a_failed_sign_check(holds):
    failures = verdict([comparison("ic", "nom 27 °C", True)], holds, {})
    print(failures, flush=True)
    failed = [label for label in holds if not holds[label]]
    assert failures == [f"sign check fails on the {failed[0]}"]


# Verdict of the built study

@pytest.fixture(scope="module")
def results():
    if not RESULTS.is_file():
        pytest.fail(f"no study results in {RESULTS}: run make study")
    return json.loads(RESULTS.read_text())


def judged(results, spec):
    comparisons = [compare(spec.tolerance(c["name"]), c["where"], c["predicted"], c["measured"])
                   for c in results["comparisons"]]
    return verdict(comparisons, results["sign"]["holds"], listed_misses(PENDING))


def test_built_study_passes_with_its_list(results):
    print(f"{len(results['comparisons'])} comparisons, failures recorded: {results['failures']}", flush=True)
    assert results["failures"] == []
    assert judged(results, load_spec(SPEC)) == []


def test_tight_ic_tolerance_fails_the_built_study(results, tmp_path):
    text = SPEC.read_text()
    old = "[tolerance.ic]\nrel = 0.005\n"
    assert text.count(old) == 1
    path = tmp_path / "bandgap.toml"
    path.write_text(text.replace(old, "[tolerance.ic]\nrel = 1e-5\n"))
    failures = judged(results, load_spec(path))
    print(f"ic rel 1e-5: {len(failures)} failures, first: {failures[0] if failures else None}", flush=True)
    assert failures and all(f.startswith("ic at ") for f in failures)


def test_sigma_tolerance_refuses_a_sqrt2_slip(results):
    tolerance = load_spec(SPEC).tolerance("sigma")
    model = results["mismatch"]["sigma_model"]
    bench = results["mismatch"]["sigma_bench"]
    print(f"{results['mismatch']['samples']} samples: sigma model {model * 1e3:.4f} mV, bench {bench * 1e3:.4f} mV, "
          f"limit {tolerance.limit(bench) * 1e3:.4f} mV", flush=True)
    assert compare(tolerance, "as built", model, bench).holds
    for label, factor in (("times", math.sqrt(2)), ("over", 1 / math.sqrt(2))):
        print(f"model {label} sqrt(2): {model * factor * 1e3:.4f} mV must fail", flush=True)
        assert not compare(tolerance, label, model * factor, bench).holds


# Run name

def test_run_name_needs_git(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    print(f"naming the run in {tmp_path}, which is no git tree, must raise", flush=True)
    with pytest.raises(StudyError, match="git cannot read the tree"):
        _git_state()
    monkeypatch.setenv("PATH", str(tmp_path))
    print("naming the run without git on the PATH must raise", flush=True)
    with pytest.raises(StudyError, match="git cannot read the tree"):
        _git_state()


def test_run_name_in_the_project(monkeypatch):
    monkeypatch.chdir(ROOT)
    state = _git_state()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    print(f"run name {state}, HEAD {head.strip()}", flush=True)
    assert state.removesuffix("-dirty") == head.strip()

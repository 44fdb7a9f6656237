"""Bandgap start-up release tests"""

import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from gravel import kit as kits
from gravel.bandgap.characterise import bench_deck
from gravel.bandgap.design import load_design
from gravel.bandgap.emit import RELEASE, render
from gravel.bandgap.startup import PULLDOWN_VDS, release_hand, tail_reason
from gravel.spice import Job, SimulationError, printed_values, run_jobs, run_one

ROOT = Path(__file__).resolve().parents[1]
DESIGN = load_design(ROOT / "designs" / "bandgap.toml")
DOUBLED = replace(DESIGN, sense_legs=2 * DESIGN.sense_legs)
HALVED_RS = replace(DESIGN, sense_segments=DESIGN.sense_segments // 2)

# The hand figure leaves out the pull-down's drain voltage and reads three tables; a factor of 2
# in the mirror ratio, in Rs or in the release fraction falls outside this.
RELEASE_TOLERANCE = 0.20
# The pull-down alone at the bench's own gate and drain voltages must give the bench's leakage; a
# factor of 2 falls outside.
LEAK_TOLERANCE = 0.05

FIGURES = ["work_ua", "leak_frac", "pg_work_v", "su_work_v", "release_ua", "held", "tail_vds_v", "tail_vdsat_v",
           "tail_margin_v"]
# Process section, temperature and VDD of the runs: tt for the release, ff and 125 °C for the leakage
POINTS = {"release": ("tt", 27.0, 3.3), "leak": ("ff", 125.0, 3.6)}


def figures_of(folder):
    return printed_values((folder / "ngspice.out").read_text(), FIGURES)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run the release bench of the design at tt and at ff, 125 °C; return {name: figures}."""
    jobs = [Job("design", bench_deck(render(DESIGN), "release", *POINTS["release"])),
            Job("leak", bench_deck(render(DESIGN), "release", *POINTS["leak"]))]
    folders = run_jobs(jobs, tmp_path_factory.mktemp("release"), label="release", count=2)
    found = {name: figures_of(folder) for name, folder in folders.items()}
    for name, figures in found.items():
        print(name + ": " + ", ".join(f"{key} {value:.5g}" for key, value in figures.items()), flush=True)
    return found


def run_variant(design, name, factory):
    """Run the release bench of a variant of the design at tt; return its figures."""
    folder = run_one(Job(name, bench_deck(render(design), "release", *POINTS["release"])),
                     factory.mktemp(f"release_{name}") / name)
    figures = figures_of(folder)
    print(f"{name}: " + ", ".join(f"{key} {value:.5g}" for key, value in figures.items()), flush=True)
    return figures


@pytest.fixture(scope="module")
def doubled(tmp_path_factory):
    """Run the release bench of the design with twice the sense legs at tt; return its figures."""
    return run_variant(DOUBLED, "doubled", tmp_path_factory)


@pytest.fixture(scope="module")
def halved_rs(tmp_path_factory):
    """Run the release bench of the design with half the Rs segments at tt; return its figures."""
    return run_variant(HALVED_RS, "halved_rs", tmp_path_factory)


def hand(design, tables):
    section, temp, _ = POINTS["release"]
    return release_hand(design, section, temp, RELEASE["release_vdd"], "nom", RELEASE["release_fraction"], tables)


def test_release_current_against_the_hand_figure(tables, runs):
    by_hand = hand(DESIGN, tables) * 1e6
    simulated = runs["design"]["release_ua"]
    print(f"release at tt, 27 °C, {RELEASE['release_vdd']:g} V: simulated {simulated:.4f} uA, hand {by_hand:.4f} uA",
          flush=True)
    assert simulated == pytest.approx(by_hand, rel=RELEASE_TOLERANCE)
    # refuse a factor of 2 either way
    assert simulated != pytest.approx(2 * by_hand, rel=RELEASE_TOLERANCE)
    assert simulated != pytest.approx(by_hand / 2, rel=RELEASE_TOLERANCE)


def check_variant(variant, figures, runs, tables, what):
    """Hold a variant's release to its own hand figure, and refuse each hand figure against the other design."""
    by_hand = hand(variant, tables) * 1e6
    simulated = figures["release_ua"]
    print(f"{what}: simulated {simulated:.4f} uA, hand {by_hand:.4f} uA", flush=True)
    assert simulated == pytest.approx(by_hand, rel=RELEASE_TOLERANCE)
    assert simulated != pytest.approx(hand(DESIGN, tables) * 1e6, rel=RELEASE_TOLERANCE)
    assert runs["design"]["release_ua"] != pytest.approx(by_hand, rel=RELEASE_TOLERANCE)


@pytest.mark.xfail(strict=True, reason="listed miss gravel:test:release_two_sense_legs: with two sense legs the "
                   "release falls to about 0.2 uA at tt, where the collectors part at the held point, so the bench "
                   "prints no release", raises=(AssertionError, SimulationError))
def test_twice_the_sense_legs_halves_the_release(tables, runs, doubled):
    check_variant(DOUBLED, doubled, runs, tables, f"{DOUBLED.sense_legs} sense legs")


def test_half_the_rs_doubles_the_release(tables, runs, halved_rs):
    check_variant(HALVED_RS, halved_rs, runs, tables, f"{HALVED_RS.sense_segments} Rs segments")


def test_release_below_the_working_current_with_the_tail_in_saturation(runs):
    figures = runs["design"]
    assert 0 < figures["release_ua"] < figures["work_ua"]
    assert figures["tail_margin_v"] == pytest.approx(figures["tail_vds_v"] - figures["tail_vdsat_v"], abs=1e-9)
    assert figures["tail_margin_v"] > 0
    assert tail_reason(figures) is None


@pytest.mark.parametrize("shift, ok", [(0.010, True), (-0.010, False)], ids=["10mv_inside", "10mv_past"])
def test_tail_check_10mv_inside_and_past(runs, shift, ok):
    # stand-in: the design's VDSAT at release, with VSD 10 mV above or below it
    vdsat = runs["design"]["tail_vdsat_v"]
    reason = tail_reason({"tail_vds_v": vdsat + shift, "tail_vdsat_v": vdsat})
    print(reason, flush=True)
    assert (reason is None) == ok
    if not ok:
        assert "10.0 mV below its VDSAT" in reason


def pulldown_deck(section, temp, gate, drain, kit="sky130A"):
    """Return a deck of the start-up pull-down alone at a gate and drain voltage, printing its drain current."""
    device = DESIGN.pulldown
    return "\n".join([
        "start-up pull-down alone",
        kits.lib_line(section, kit),
        f".temp {temp:g}",
        "* a gmin far below the leakage, which ngspice would otherwise add across the drain junction",
        ".option gmin=1e-15",
        f"vd d 0 {drain:.9g}",
        f"vg g 0 {gate:.9g}",
        f"xm d g 0 0 sky130_fd_pr__{device.device} w={device.w} l={device.l}",
        ".control", "set num_threads=1", "op", "let leak_a = -i(vd)", "print leak_a", ".endc", ".end"]) + "\n"


def test_leakage_against_the_pull_down_alone(runs, tmp_path):
    section, temp, _ = POINTS["leak"]
    figures = runs["leak"]
    folder = run_one(Job("pulldown", pulldown_deck(section, temp, figures["su_work_v"], figures["pg_work_v"])),
                     tmp_path / "pulldown")
    alone = printed_values((folder / "ngspice.out").read_text(), ["leak_a"])["leak_a"]
    simulated = figures["leak_frac"] * figures["work_ua"] * 1e-6
    print(f"leakage at {section}, {temp:g} °C: in the cell {simulated:.4g} A, the pull-down alone {alone:.4g} A "
          f"(gate {figures['su_work_v']:.3g} V, drain {figures['pg_work_v']:.4g} V), share {figures['leak_frac']:.3g}",
          flush=True)
    assert simulated == pytest.approx(alone, rel=LEAK_TOLERANCE, abs=0)
    assert simulated != pytest.approx(2 * alone, rel=LEAK_TOLERANCE, abs=0)
    assert simulated != pytest.approx(alone / 2, rel=LEAK_TOLERANCE, abs=0)


def test_leakage_row_holds_the_share_of_the_specification():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "bandgap.toml").read_text())["spec"]}
    assert rows["startup_leak"]["figure"] == "release.leak_frac"
    assert rows["startup_leak"]["max"] == pytest.approx(1e-3)
    assert PULLDOWN_VDS > 0

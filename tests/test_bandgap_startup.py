"""Bandgap start-up release tests"""

import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from gravel import kit as kits
from gravel.bandgap.characterise import bench_deck
from gravel.bandgap.design import load_design
from gravel.bandgap import commands, oppoint, release
from gravel.bandgap.emit import RELEASE, render, render_bench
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

# Process section, temperature and VDD of the runs: tt for the release, ff and 125 °C for the leakage
POINTS = {"release": ("tt", 27.0, 3.3), "leak": ("ff", 125.0, 3.6)}

# Second reading of the release bench's currents: the schematic's own devices, probed by name
PROBES = {"release_ua": "xm2", "sense_ua": "xm6_1"}


def figures_of(folder, section):
    """Return the release post-processor's figures of a run, raising SimulationError where it gives
    no release."""
    found, reasons = release.release_figures(folder / "ngspice.out", DESIGN, section, POINTS["release"][1])
    if "release_ua" not in found:
        raise SimulationError(f"{folder.name}: no release figure: {'; '.join(reasons)}")
    return found


def leak_views():
    """Return the emitted views with the leakage bench as gravel.bandgap.commands renders it on the cell."""
    views = render(DESIGN)
    netlist = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("npn_array", "res_array", "bandgap"))
    views["benches/bandgap/leak.sp"] = render_bench(DESIGN, "leak", pulldowns=commands.pulldowns(netlist))
    return views


def probed_views():
    """Return the emitted views with the release bench printing, at its held point, the schematic's
    device currents and the tail device's VDSAT by their instance names."""
    views = render(DESIGN)
    pfet = f"msky130_fd_pr__{DESIGN.mirror.device}"
    lines = [f"let {name}_probe = abs(@m.xdut.{instance}.{pfet}[id]) * 1e6" for name, instance in PROBES.items()]
    lines += [f"let pulldown_probe = abs(@m.xdut.xmsu.msky130_fd_pr__{DESIGN.pulldown.device}[id]) * 1e6",
              f"let vdsat_probe = abs(@m.xdut.xm4_1.{pfet}[vdsat])",
              "print " + " ".join(f"{name}_probe" for name in [*PROBES, "pulldown", "vdsat"])]
    bench = views["benches/bandgap/release.sp"]
    views["benches/bandgap/release.sp"] = bench.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")
    return views


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run the release bench of the design at tt, with the device probes added, and the leakage bench at
    ff, 125 °C; return {name: figures}, with the folders under "folders"."""
    jobs = [Job("design", bench_deck(probed_views(), "release", *POINTS["release"])),
            Job("leak", bench_deck(leak_views(), "leak", *POINTS["leak"]))]
    folders = run_jobs(jobs, tmp_path_factory.mktemp("release"), label="release", count=2)
    found = {"design": figures_of(folders["design"], POINTS["release"][0])}
    leak, reasons = release.leak_figures(folders["leak"] / "ngspice.out")
    assert not reasons, reasons
    found["leak"] = leak
    found["folders"] = folders
    for name in ("design", "leak"):
        print(name + ": " + ", ".join(f"{key} {value:.5g}" for key, value in found[name].items()), flush=True)
    return found


def run_variant(design, name, factory):
    """Run the release bench of a variant of the design at tt; return its figures."""
    folder = run_one(Job(name, bench_deck(render(design), "release", *POINTS["release"])),
                     factory.mktemp(f"release_{name}") / name)
    figures = figures_of(folder, POINTS["release"][0])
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
    log = runs["folders"]["leak"] / "ngspice.out"
    point = oppoint.read_points(log, "leak", release.LEAK_FIELDS)["work"]
    nodes = oppoint.raw_values(log.parent, point, ("v(xdut.su)", "v(xdut.pg)"), "leak")
    gate, drain = nodes["v(xdut.su)"], nodes["v(xdut.pg)"]
    folder = run_one(Job("pulldown", pulldown_deck(section, temp, gate, drain)), tmp_path / "pulldown")
    alone = printed_values((folder / "ngspice.out").read_text(), ["leak_a"])["leak_a"]
    simulated = figures["leak_frac"] * figures["work_ua"] * 1e-6
    print(f"leakage at {section}, {temp:g} °C: in the cell {simulated:.4g} A, the pull-down alone {alone:.4g} A "
          f"(gate {gate:.3g} V, drain {drain:.4g} V), share {figures['leak_frac']:.3g}", flush=True)
    assert simulated == pytest.approx(alone, rel=LEAK_TOLERANCE, abs=0)
    assert simulated != pytest.approx(2 * alone, rel=LEAK_TOLERANCE, abs=0)
    assert simulated != pytest.approx(alone / 2, rel=LEAK_TOLERANCE, abs=0)


# The release bench's currents come from replicas of the labelled resistors, and the tail's VDSAT from
# the tables; the schematic's own device probes give the second reading. A factor of 2, or the Q1
# leg read for the Q2 leg, falls outside these. The tables hold devices 5 um wide, and the kit bins
# the pfet's model by width: at the tail's bias at tt the kit gives VDSAT 112.1 mV at 5 um and
# 106.8 mV at the tail's 8 um, and the tables' linear steps in VSB add 1.7 % (114.0 mV), so the
# tables read VDSAT about 7 % high, which leaves the tail margin low by 7 mV.
CURRENT_TOLERANCE = 1e-3
VDSAT_TOLERANCE = 0.10


def probed(runs):
    return printed_values((runs["folders"]["design"] / "ngspice.out").read_text(),
                          [f"{name}_probe" for name in [*PROBES, "pulldown", "vdsat"]])


@pytest.mark.parametrize("name", [*PROBES, "pulldown"])
def test_release_currents_against_the_device_probes(runs, name):
    figures = runs["design"]
    found = probed(runs)
    if name == "pulldown":
        # the pull-down's share of the sensed current, against the two devices' own currents
        replica, second = figures["held"], found["pulldown_probe"] / found["sense_ua_probe"]
    else:
        log = runs["folders"]["design"] / "ngspice.out"
        replica = oppoint.read_points(log, "release", release.RELEASE_FIELDS)["held"][name]
        second = found[f"{name}_probe"]
    print(f"{name}: replica {replica:.6g}, device probe {second:.6g}", flush=True)
    assert replica == pytest.approx(second, rel=CURRENT_TOLERANCE)
    assert replica != pytest.approx(2 * second, rel=CURRENT_TOLERANCE)


def test_tail_vdsat_from_the_tables_against_the_device(runs):
    figures = runs["design"]
    second = probed(runs)["vdsat_probe"]
    print(f"tail VDSAT: tables {figures['tail_vdsat_v']:.5f} V, device {second:.5f} V", flush=True)
    assert figures["tail_vdsat_v"] == pytest.approx(second, rel=VDSAT_TOLERANCE)
    assert figures["tail_vdsat_v"] != pytest.approx(2 * second, rel=VDSAT_TOLERANCE)
    assert figures["tail_vdsat_v"] != pytest.approx(second / 2, rel=VDSAT_TOLERANCE)


def test_release_post_needs_the_corner(runs, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert release.main([str(runs["folders"]["design"] / "ngspice.out")]) == 2
    assert "SIGNOFF_PROCESS" in capsys.readouterr().err


def test_release_log_short_of_its_held_point_fails(runs, tmp_path):
    text = (runs["folders"]["design"] / "ngspice.out").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("release: held")) + "\n"
    for raw in runs["folders"]["design"].glob("p*.raw"):
        (tmp_path / raw.name).write_bytes(raw.read_bytes())
    (tmp_path / "run.log").write_text(cut)
    with pytest.raises(oppoint.PointError, match="no release line for held"):
        release.release_figures(tmp_path / "run.log", DESIGN, "tt", 27.0)


def test_leakage_row_holds_the_share_of_the_specification():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "bandgap.toml").read_text())["spec"]}
    assert rows["startup_leak"]["figure"] == "leak.leak_frac"
    assert rows["startup_leak"]["max"] == pytest.approx(1e-3)
    assert PULLDOWN_VDS > 0

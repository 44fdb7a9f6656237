"""Bandgap cell simulation tests"""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from gravel.bandgap import characterise, oppoint, rails, supply
from gravel.bandgap.design import RON_LIMIT, idd_hand, load_design, switch_ron_hand
from gravel.bandgap.emit import RAIL_MARGIN, SETTLE, render
from gravel.bandgap.model import Core, CoreModel, Device
from gravel.spice import Job, SimulationError, run_jobs
from standin import NODES, standin_views
from standin import VDD as STANDIN_VDD

ROOT = Path(__file__).resolve().parents[1]
DESIGN = load_design(ROOT / "designs" / "bandgap.toml")
HALVED = replace(DESIGN, switch_count=DESIGN.switch_count // 2)

# A factor of 2, or a leg counted twice or left out (one leg in seven), falls outside these.
RON_TOLERANCE = 0.10
IDD_TOLERANCE = 0.05


def hand_ron(design, corner, tables):
    process, vdd, temp = characterise.CORNERS[corner]
    return switch_ron_hand(design, process, temp, vdd, characterise.SWITCH_SOURCE_V, root=tables)


@pytest.fixture(scope="module")
def full_ron(tmp_path_factory):
    """Simulate the on-resistance of the design's switch at every corner."""
    folder = tmp_path_factory.mktemp("switch_full")
    return characterise.switch_ron(DESIGN, list(characterise.CORNERS), folder, count=2)


@pytest.fixture(scope="module")
def halved_ron(tables, tmp_path_factory):
    """Simulate the switch of half the device count at its worst corner by hand; return (corner, Ohm)."""
    hand = {corner: hand_ron(HALVED, corner, tables) for corner in characterise.CORNERS}
    worst = max(hand, key=hand.get)
    folder = tmp_path_factory.mktemp("switch_halved")
    return worst, characterise.switch_ron(HALVED, [worst], folder, count=2)[worst]


def test_switch_on_resistance_at_its_worst_corner(tables, full_ron):
    hand = {corner: hand_ron(DESIGN, corner, tables) for corner in characterise.CORNERS}
    worst = max(hand, key=hand.get)
    print("hand on-resistance: " + ", ".join(f"{c} {r:.1f}" for c, r in hand.items()) + f"; worst {worst}", flush=True)
    print("simulated: " + ", ".join(f"{c} {r:.1f}" for c, r in full_ron.items()), flush=True)
    assert max(full_ron, key=full_ron.get) == worst
    assert full_ron[worst] == pytest.approx(hand[worst], rel=RON_TOLERANCE)
    assert max(full_ron.values()) <= RON_LIMIT


def test_halved_switch_against_its_simulation(tables, full_ron, halved_ron):
    corner, simulated = halved_ron
    hand_halved = hand_ron(HALVED, corner, tables)
    hand_full = hand_ron(DESIGN, corner, tables)
    print(f"{corner}: {HALVED.switch_count} devices simulated {simulated:.1f}, hand {hand_halved:.1f} Ohm; "
          f"{DESIGN.switch_count} devices simulated {full_ron[corner]:.1f}, hand {hand_full:.1f} Ohm", flush=True)
    assert simulated == pytest.approx(hand_halved, rel=RON_TOLERANCE), \
        f"{corner}: the halved switch simulates {simulated:.1f} Ohm against {hand_halved:.1f} Ohm by hand"

    # refuse each hand figure against the simulation of the other count
    assert simulated != pytest.approx(hand_full, rel=RON_TOLERANCE)
    assert full_ron[corner] != pytest.approx(hand_halved, rel=RON_TOLERANCE)


def test_idd_against_the_hand_sum_of_the_legs(tables, tmp_path):
    device = Device.load("nom", root=tables)
    rb = DESIGN.rb_units(DESIGN.power_up_code) * device.unit_r27
    model = CoreModel(device, Core(DESIGN.re_units, DESIGN.r2_units, DESIGN.r3_units, DESIGN.n), rb_hint=rb)
    ic = float(model.value("ic", 27.0, rb))
    hand = idd_hand(DESIGN, ic)
    found = characterise.supply_point(render(DESIGN), tmp_path, "tt", 27.0, 3.3)
    print(f"IC {ic * 1e6:.4f} uA, legs {DESIGN.legs}, hand idd {hand * 1e6:.4f} uA, "
          f"simulated {found['idd_ua']:.4f} uA, VREF {found['vref_v']:.5f} V", flush=True)
    assert found["idd_ua"] == pytest.approx(hand * 1e6, rel=IDD_TOLERANCE)
    one_leg = ic * 1e6
    assert abs(found["idd_ua"] - (hand * 1e6 + one_leg)) > IDD_TOLERANCE * found["idd_ua"]
    assert abs(found["idd_ua"] - (hand * 1e6 - one_leg)) > IDD_TOLERANCE * found["idd_ua"]


def test_broken_netlist_is_an_error(tmp_path):
    views = render(DESIGN)
    views["cells/bandgap.spice"] = views["cells/bandgap.spice"].replace(".ends bandgap", "")
    print("running the supply bench on a netlist without its .ends", flush=True)
    with pytest.raises(SimulationError):
        characterise.supply_point(views, tmp_path)


def test_cell_without_its_pull_down_prints_no_figure(tmp_path):
    views = render(DESIGN)
    cell = views["cells/bandgap.spice"]
    views["cells/bandgap.spice"] = "\n".join(line for line in cell.splitlines() if not line.startswith("xmsu ")) + "\n"
    print("running the supply bench on the cell without its start-up pull-down", flush=True)
    with pytest.raises(SimulationError, match="no value of idd_ua") as caught:
        characterise.supply_point(views, tmp_path)
    print(caught.value, flush=True)
    assert "apart" in str(caught.value) or "outside the rails" in str(caught.value)


# Working-point guard of the supply bench: the rails check of the labelled nets in the deck, the
# rails check of every node, the collectors and VREF in its post-processor

# One step past each guard limit, in volts
GUARD_STEP = {"collectors": 0.001, "vref": 0.01, "rail": 0.05}

# Case: c1 - c2 as (sign, steps from the collector limit) or None for equal collectors,
# VREF in steps from its limit or None for the nominal VREF, an unlabelled node as (side, steps
# from the rail margin) or None, and whether a figure is printed
GUARD_CASES = {
    "collectors_inside_c1_high": ((+1, -1), None, None, True),
    "collectors_inside_c2_high": ((-1, -1), None, None, True),
    "collectors_past_c1_high": ((+1, +1), None, None, False),
    "collectors_past_c2_high": ((-1, +1), None, None, False),
    "vref_above": (None, +1, None, True),
    "vref_below": (None, -1, None, False),
    "node_inside_above_vdd": (None, None, (+1, -1), True),
    "node_past_above_vdd": (None, None, (+1, +1), False),
    "node_inside_below_vss": (None, None, (-1, -1), True),
    "node_past_below_vss": (None, None, (-1, +1), False),
}
# Unlabelled node that the rails cases move: an Rb segment node, where ngspice has found solutions
# outside the rails, and which no bench names
WILD_NODE = "xdut.xr.rb_5"
MESSAGES = {"collectors": "collectors", "vref": "VREF collapsed", "node": "outside the rails"}


def guard_limits(bench):
    """Return the collector, VREF and rail limits of the supply bench's guard: the rail of the
    in-deck check from a rendered bench, refusing a bench without one, and the others from the
    post-processor, which must take the same rail."""
    found = re.findall(r"\(v\(\$node\) - v\(vdd\) gt ([^)\s]+)\)", bench, re.M)
    if len(found) < 1 or len(set(found)) != 1:
        raise ValueError(f"the supply bench holds {len(set(found))} guard limits on rail, expected 1")
    try:
        rail = float(found[0])
    except ValueError as error:
        raise ValueError(f"the guard limit on rail is not a number: {found[0]!r}") from error
    if rail != rails.RAIL:
        raise ValueError(f"the deck's rail {rail:g} V is not the post-processor's {rails.RAIL:g} V")
    return {"collectors": oppoint.COLLECTORS, "vref": supply.SETTLE["vref"], "rail": rail}


def standin_values(case, limits):
    """Return the stand-in's c1, c2, VREF and wild-node voltage for a case, one step inside or past the limits."""
    collectors, vref_steps, node, _ = GUARD_CASES[case]
    c2 = NODES["c2"]
    c1 = c2
    if collectors is not None:
        sign, steps = collectors
        c1 = c2 + sign * (limits["collectors"] + steps * GUARD_STEP["collectors"])
    vref = DESIGN.vref_v if vref_steps is None else limits["vref"] + vref_steps * GUARD_STEP["vref"]
    wild = 0.0
    if node is not None:
        side, steps = node
        margin = limits["rail"] + steps * GUARD_STEP["rail"]
        wild = STANDIN_VDD + margin if side > 0 else -margin
    return {"c1": c1, "c2": c2, "vref": vref, "wild": wild}


def standin_expected(case):
    collectors, vref_steps, node, _ = GUARD_CASES[case]
    return MESSAGES["collectors" if collectors else "vref" if vref_steps is not None else "node"]


@pytest.fixture(scope="module")
def guard_runs(tmp_path_factory):
    """Run the emitted supply bench on the stand-in for every case; return {case: (values, log path)}."""
    limits = guard_limits(render(DESIGN)["benches/bandgap/supply.sp"])
    print(f"guard limits: {limits}", flush=True)
    for name in GUARD_STEP:
        assert 0 < GUARD_STEP[name] < limits[name], f"a step of {GUARD_STEP[name]:g} V does not fit the {name} limit"
    values = {case: standin_values(case, limits) for case in GUARD_CASES}
    jobs = [Job(case, characterise.supply_deck(standin_views("supply", WILD_NODE, **values[case]), "tt", 27.0,
                                               STANDIN_VDD)) for case in GUARD_CASES]
    folders = run_jobs(jobs, tmp_path_factory.mktemp("guard"), label="supply guard", count=2)
    return {case: (values[case], folders[case] / "ngspice.out") for case in GUARD_CASES}


def test_guard_limits_are_those_of_the_emitter():
    assert guard_limits(render(DESIGN)["benches/bandgap/supply.sp"]) == {**SETTLE, "rail": RAIL_MARGIN}


def test_bench_without_a_guard_fails():
    bench = render(DESIGN)["benches/bandgap/supply.sp"]
    print("reading the guard limits of a bench without its rails check must fail", flush=True)
    with pytest.raises(ValueError, match="0 guard limits on rail"):
        guard_limits("\n".join(line for line in bench.splitlines() if "let wild = wild" not in line))
    with pytest.raises(ValueError, match="not a number"):
        guard_limits(bench.replace("v(vdd) gt 0.3", "v(vdd) gt ten"))
    with pytest.raises(ValueError, match="post-processor"):
        guard_limits(bench.replace("v(vdd) gt 0.3", "v(vdd) gt 0.4"))


@pytest.mark.parametrize("case", [case for case, row in GUARD_CASES.items() if row[-1]])
def test_guard_prints_inside_the_limits(guard_runs, case):
    values, log = guard_runs[case]
    found, reason = supply.figures(log)
    print(f"{case}: {values}, figures {found}, reason {reason}", flush=True)
    assert reason is None
    assert found["vref_v"] == pytest.approx(values["vref"], rel=1e-6)
    assert found["idd_ua"] == pytest.approx(STANDIN_VDD / NODES["load"] * 1e6, rel=1e-3)


@pytest.mark.parametrize("case", [case for case, row in GUARD_CASES.items() if not row[-1]])
def test_guard_prints_no_figure_past_the_limits(guard_runs, case):
    values, log = guard_runs[case]
    found, reason = supply.figures(log)
    print(f"{case}: {values}, figures {found}, reason {reason}", flush=True)
    assert not found, f"{case}: the guard printed {' and '.join(found)} one step past its limit"
    expected = standin_expected(case)
    assert expected in reason, f"{case}: the guard gave {reason!r}, not {expected!r}"


def test_unlabelled_node_past_a_rail_passes_the_deck_and_fails_the_raw_file(guard_runs):
    # the deck's own check sees only the labelled nets
    _, log = guard_runs["node_past_above_vdd"]
    point = oppoint.read_points(log, "supply", supply.FIELDS)["work"]
    print(point, flush=True)
    assert point["tries"] == 1 and point["outside"] == [WILD_NODE]


def test_supply_figures_against_a_second_reading(guard_runs):
    # idd from the raw file's source current against VDD over the stand-in's load, both orders
    _, log = guard_runs["collectors_inside_c1_high"]
    found, _ = supply.figures(log)
    assert found["idd_ua"] == pytest.approx(STANDIN_VDD / NODES["load"] * 1e6, rel=1e-6)
    assert found["idd_ua"] != pytest.approx(2 * STANDIN_VDD / NODES["load"] * 1e6, rel=0.1)


def test_supply_log_without_its_raw_file_fails(guard_runs, tmp_path):
    _, log = guard_runs["vref_above"]
    (tmp_path / "run.log").write_text(log.read_text())
    with pytest.raises(oppoint.PointError, match="p1.raw"):
        supply.figures(tmp_path / "run.log")


def test_corner_table_from_the_lock():
    assert characterise.CORNERS["sf_hot"] == ("sf", 3.0, 125.0)
    assert list(characterise.CORNERS) == ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]


def test_missing_or_garbled_corner_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no corner table"):
        characterise.sign_off_corners(tmp_path / "absent.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n')
    with pytest.raises(ValueError, match="no corner table"):
        characterise.sign_off_corners(garbled)

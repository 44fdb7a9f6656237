"""Bandgap specification and study helper checks"""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gravel.bandgap.model import ModelError, box_tc, least_inside, least_on_grid
from gravel.bandgap.spec import FACTOR_OF_TWO, TOLERANCES, SpecError, Tolerance, compare, load_spec, misses
from gravel.bandgap.study import StudyError, best_ratio_tc, least_rb, rises, trim_range

SPEC = Path(__file__).resolve().parents[1] / "specs" / "bandgap.toml"
BOX = np.arange(-40.0, 125.1, 5.0)
CODES = 16

# Typical bench figures of each tolerance: Rb in ohms, IC in A, VB, VREF and the VREF step in V, TC in ppm/°C
TYPICAL = {
    "rb_quadratic": 150e3,
    "rb_free": 150e3,
    "rb_best": 150e3,
    "ic": 1e-6,
    "vb": 0.6,
    "vref": 0.6,
    "tc": 20.0,
    "sensitivity": 3e-3,
    "sigma": 2e-3,
}

# A small TC, where the abs floor of the tc tolerance sets the limit
EDGE_CASES = [(name, TYPICAL[name]) for name in TOLERANCES] + [("tc", 2.0)]


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


# Committed specification

def test_committed_spec_loads(spec):
    print(f"loading {SPEC}", flush=True)
    named = set(tomllib.loads(SPEC.read_text())["tolerance"])
    assert named == set(TOLERANCES)
    assert set(spec.tolerances) == set(TOLERANCES)
    assert set(TYPICAL) == set(TOLERANCES)
    for name in TOLERANCES:
        tolerance = spec.tolerance(name)
        print(f"{name}: rel {tolerance.rel:g}, abs {tolerance.abs:g}, limit at {TYPICAL[name]:g} is "
              f"{tolerance.limit(TYPICAL[name]):.3g}", flush=True)
        assert isinstance(tolerance, Tolerance) and tolerance.name == name
        assert 0 <= tolerance.rel < FACTOR_OF_TWO
        assert tolerance.abs >= 0
        assert tolerance.limit(TYPICAL[name]) > 0
    assert spec.vref == pytest.approx(0.6)


# Tolerance edges

@pytest.mark.parametrize("name, measured", EDGE_CASES, ids=[f"{n}-{m:g}" for n, m in EDGE_CASES])
def test_tolerance_edges(spec, name, measured):
    tolerance = spec.tolerance(name)
    limit = tolerance.limit(measured)
    print(f"{name}: bench {measured:g}, limit {limit:.4g}", flush=True)

    # check just inside and just past the limit on either side
    for side in (1, -1):
        inside = measured + side * 0.99 * limit
        past = measured + side * 1.01 * limit
        assert compare(tolerance, "inside", inside, measured).holds, (name, side)
        assert not compare(tolerance, "past", past, measured).holds, (name, side)

    # swap the two figures: a larger bench figure only widens the limit, a smaller one only narrows it
    above = measured + 0.99 * limit
    below = measured - 1.01 * limit
    assert compare(tolerance, "swapped inside", measured, above).holds
    assert not compare(tolerance, "swapped past", measured, below).holds

    if tolerance.rel * abs(measured) > tolerance.abs:
        low = measured - 0.999 * limit
        print(f"{name}: limit scales with the bench figure, so the order of {low:.6g} and {measured:g} matters",
              flush=True)
        assert compare(tolerance, "model low", low, measured).holds
        assert not compare(tolerance, "bench low", measured, low).holds
    else:
        print(f"{name}: fixed limit, either order gives the same answer", flush=True)
        for side in (1, -1):
            inside = measured + side * 0.99 * limit
            past = measured + side * 1.01 * limit
            assert compare(tolerance, "swapped inside", measured, inside).holds, (name, side)
            assert not compare(tolerance, "swapped past", measured, past).holds, (name, side)


@pytest.mark.parametrize("name", TOLERANCES)
def test_factor_of_two_fails(spec, name):
    tolerance = spec.tolerance(name)
    measured = TYPICAL[name]
    wrong = {"doubled": 2 * measured, "halved": measured / 2, "sign flipped": -measured}
    comparisons = [compare(tolerance, "exact", measured, measured)]
    for label, value in wrong.items():
        print(f"{name}: {label} ({value:g} against {measured:g}) must fail in either order", flush=True)
        comparisons.append(compare(tolerance, f"model {label}", value, measured))
        comparisons.append(compare(tolerance, f"bench {label}", measured, value))
    assert comparisons[0].holds and comparisons[0].error == 0
    assert [c.where for c in misses(comparisons)] == [c.where for c in comparisons[1:]]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, True, False, "0.6"], ids=repr)
def test_compare_refuses_non_numbers(spec, value):
    tolerance = spec.tolerance("vref")
    print(f"comparing {value!r} must raise", flush=True)
    with pytest.raises(SpecError, match="not a finite number"):
        compare(tolerance, "refused", value, 0.6)
    with pytest.raises(SpecError, match="not a finite number"):
        compare(tolerance, "refused", 0.6, value)


# Garbled specification files

def edit_section(text, header, key, value):
    """Return text with key set to value in one section, replacing the key's line or adding one."""
    lines = text.splitlines()
    start = lines.index(header)
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("[")), len(lines))
    for k in range(start + 1, end):
        if lines[k].split("=")[0].strip() == key:
            lines[k] = f"{key} = {value}"
            break
    else:
        lines.insert(start + 1, f"{key} = {value}")
    return "\n".join(lines) + "\n"


def drop_section(text, header):
    lines = text.splitlines()
    start = lines.index(header)
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("[")), len(lines))
    return "\n".join(lines[:start] + lines[end:]) + "\n"


GARBLED = {
    "broken toml": (lambda t: t.replace("[tolerance.ic]", "[tolerance.ic"), "not valid TOML"),
    "unknown key": (lambda t: edit_section(t, "[tolerance.ic]", "margin", "0.1"), "unknown keys: margin"),
    "missing tolerance": (lambda t: drop_section(t, "[tolerance.sigma]"), "lacks sigma"),
    "rel of one half": (lambda t: edit_section(t, "[tolerance.sigma]", "rel", "0.5"),
                        "tolerance.sigma.rel = 0.5 would let a factor of 2 pass"),
    "string for a number": (lambda t: edit_section(t, "[tolerance.rb_free]", "rel", '"0.05"'),
                            "tolerance.rb_free.rel must be a number"),
    "unknown view": (lambda t: edit_section(t, "[study]", "views", '["nom", "nokit"]'), "nokit"),
}


def test_copy_of_spec_loads(tmp_path):
    path = tmp_path / "bandgap.toml"
    path.write_text(SPEC.read_text())
    print(f"an unchanged copy in {path} must load", flush=True)
    assert load_spec(path).tolerances == load_spec(SPEC).tolerances


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_spec_fails(tmp_path, case):
    garble, message = GARBLED[case]
    text = SPEC.read_text()
    garbled = garble(text)
    assert garbled != text
    path = tmp_path / "bandgap.toml"
    path.write_text(garbled)
    print(f"{case}: loading must fail naming '{message}'", flush=True)
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    print(f"{case}: {caught.value}", flush=True)
    assert message in str(caught.value)


def test_missing_spec_fails(tmp_path):
    path = tmp_path / "absent.toml"
    print(f"loading {path} must fail", flush=True)
    with pytest.raises(SpecError, match="specification missing") as caught:
        load_spec(path)
    assert str(path) in str(caught.value)


# Rb of least TC

def test_least_rb_picks_least_tc():
    rbs = [100e3, 120e3, 140e3]
    for tcs, expected in (([9.0, 4.0, 7.0], 120e3), ([7.0, 4.0, 9.0], 120e3), ([5.0, 4.0, 4.5, 6.0], 120e3)):
        sweep = rbs + [160e3] if len(tcs) == 4 else rbs
        print(f"TCs {tcs} over Rb {sweep}: expecting {expected / 1e3:g} kOhm", flush=True)
        assert least_rb(sweep, tcs) == expected
        assert least_rb(sweep[::-1], tcs[::-1]) == expected


@pytest.mark.parametrize("rbs, tcs", [
    ([100e3, 120e3, 140e3], [3.0, 4.0, 7.0]),
    ([100e3, 120e3, 140e3], [8.0, 6.0, 5.5]),
    ([140e3, 120e3, 100e3], [7.0, 4.0, 3.0]),
    ([120e3, 100e3, 140e3], [4.0, 3.0, 7.0]),
    ([120e3, 140e3, 100e3], [6.0, 5.5, 8.0]),
], ids=["first", "last", "first-reversed", "low-end-unsorted", "high-end-unsorted"])
def test_least_rb_refuses_an_end_of_the_sweep(rbs, tcs):
    print(f"TCs {tcs} over Rb {rbs}: the least lies at an end of the sweep, must raise", flush=True)
    with pytest.raises(ModelError, match="end of the grid") as caught:
        least_rb(rbs, tcs)
    print(f"refused: {caught.value}", flush=True)


def test_least_rb_refuses_bad_lists():
    print("unequal lengths, an empty sweep, a nan TC and a nan Rb must raise", flush=True)
    with pytest.raises(StudyError):
        least_rb([100e3, 120e3, 140e3], [9.0, 4.0])
    with pytest.raises(ModelError):
        least_rb([], [])
    with pytest.raises(ModelError):
        least_rb([100e3, 120e3, 140e3], [9.0, math.nan, 7.0])
    with pytest.raises(StudyError):
        least_rb([100e3, math.nan, 140e3], [9.0, 4.0, 7.0])


# Least value on a grid

@pytest.mark.parametrize("values, closed_start, expected", [
    ([3.0, 1.0, 2.0], False, 1), ([2.0, 1.0, 3.0], False, 1), ([1.0, 2.0, 3.0], True, 0)], ids=str)
def test_least_inside_picks_an_inner_or_bound_least(values, closed_start, expected):
    print(f"{values}, closed_start {closed_start}: expecting index {expected}", flush=True)
    assert least_inside(values, closed_start) == expected


@pytest.mark.parametrize("values, closed_start", [
    ([1.0, 2.0, 3.0], False), ([3.0, 2.0, 1.0], False), ([3.0, 2.0, 1.0], True)], ids=str)
def test_least_inside_refuses_an_end(values, closed_start):
    print(f"{values}, closed_start {closed_start}: must raise", flush=True)
    with pytest.raises(ModelError, match="end of the grid"):
        least_inside(values, closed_start)


GRID = np.linspace(0.0, 10.0, 11)


@pytest.mark.parametrize("centre", [3.3, 6.7])
def test_least_on_grid_finds_an_inner_least(centre):
    x, value = least_on_grid(lambda x: (x - centre) ** 2 + 1.0, GRID, xatol=1e-6)
    print(f"parabola about {centre}: least at {x:.6f}, value {value:.6f}", flush=True)
    assert x == pytest.approx(centre, abs=1e-4)
    assert value == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("centre, closed_start", [(-0.5, False), (10.5, False), (10.5, True), (0.2, False)],
                         ids=["below-start", "beyond-end", "beyond-end-closed-start", "at-start"])
def test_least_on_grid_refuses_an_end(centre, closed_start):
    print(f"parabola about {centre} on a grid 0 to 10, closed_start {closed_start}: must raise", flush=True)
    with pytest.raises(ModelError, match="end of the grid") as caught:
        least_on_grid(lambda x: (x - centre) ** 2, GRID, xatol=1e-6, closed_start=closed_start)
    print(f"refused: {caught.value}", flush=True)


def test_least_on_grid_takes_a_closed_start():
    x, value = least_on_grid(lambda x: (x + 0.5) ** 2, GRID, xatol=1e-9, closed_start=True)
    print(f"rising from a closed start at 0: least at {x:.3g}, value {value:.4g}", flush=True)
    assert x == pytest.approx(0.0, abs=1e-6) and value == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("grid", [[0.0, 1.0], [0.0, math.nan, 2.0], [0.0, 2.0, 1.0]], ids=str)
def test_least_on_grid_refuses_a_bad_grid(grid):
    print(f"grid {grid} must raise", flush=True)
    with pytest.raises(ModelError, match="grid search"):
        least_on_grid(lambda x: x, grid, xatol=1e-6)


def test_rises():
    print("strict rise passes, a flat step or a fall does not", flush=True)
    assert rises([1.0, 2.0, 3.5])
    assert not rises([1.0, 1.0, 2.0])
    assert not rises([1.0, 3.0, 2.0])
    assert not rises([3.0, 2.0, 1.0])
    for values in ([1.0, math.nan, 3.0], [1.0]):
        print(f"rises({values}) must raise", flush=True)
        with pytest.raises(StudyError):
            rises(values)


# Box TC

def test_box_tc_of_a_line():
    slope = 1e-5
    centre = 0.5 * (BOX[0] + BOX[-1])
    for factor in (1, 2):
        values = 0.6 + factor * slope * (BOX - centre)
        expected = factor * slope / 0.6 * 1e6
        found = box_tc(BOX, values)
        print(f"line of {factor * slope:g} V/°C about 0.6 V: box TC {found:.4f} ppm/°C, "
              f"expected {expected:.4f}", flush=True)
        assert found == pytest.approx(expected, rel=1e-12)
    assert box_tc(BOX, 0.6 + 2 * slope * (BOX - centre)) == pytest.approx(
        2 * box_tc(BOX, 0.6 + slope * (BOX - centre)), rel=1e-12)


def test_box_tc_refuses_bad_curves():
    print("a short, non-finite or negative curve must raise", flush=True)
    with pytest.raises(ModelError):
        box_tc(BOX, np.full(BOX.size - 1, 0.6))
    with pytest.raises(ModelError):
        box_tc(BOX, np.where(BOX == 25.0, np.nan, 0.6))
    with pytest.raises(ModelError):
        box_tc(BOX, np.full(BOX.size, -0.6))


# Trim range

def trim_codes(optima):
    fixed, lsb = trim_range(optima)
    return fixed, lsb, [(units - fixed) / lsb for units in optima]


@pytest.mark.parametrize("optima", [[24.0, 32.0, 44.0], [30.0], [24.5, 32.0, 44.7]], ids=str)
def test_trim_range_holds_optima(optima):
    fixed, lsb, codes = trim_codes(optima)
    print(f"optima {optima} units: fixed {fixed}, LSB {lsb}, codes {[round(c, 2) for c in codes]}", flush=True)
    assert isinstance(fixed, int) and isinstance(lsb, int) and fixed >= 1 and lsb >= 1
    for code in codes:
        assert 1 <= code <= CODES - 2


def test_trim_range_over_random_optima():
    # draw optima within a factor of 2 of one another, as the resistor views give
    generator = np.random.default_rng(4101)
    for _ in range(300):
        low = generator.uniform(5.0, 400.0)
        optima = [low, *generator.uniform(low, 2 * low, size=generator.integers(0, 5))]
        fixed, lsb, codes = trim_codes(optima)
        assert min(codes) >= 1 and max(codes) <= CODES - 2, (optima, fixed, lsb)
    print("300 random sets of optima each sit at interior codes", flush=True)


@pytest.mark.parametrize("optima", [[1.0], [12.0, 80.0, 350.0]], ids=str)
def test_trim_range_refuses_optima_too_low_or_too_far_apart(optima):
    print(f"optima {optima} units leave no fixed part of one unit or more: must raise", flush=True)
    with pytest.raises(StudyError, match="interior codes"):
        trim_range(optima)


@pytest.mark.parametrize("optima", [[24.0, -3.0], [0.0, 30.0], [24.0, math.nan], []], ids=str)
def test_trim_range_refuses_bad_optima(optima):
    print(f"optima {optima} must raise", flush=True)
    with pytest.raises(StudyError):
        trim_range(optima)


# Divider ratio left free

def test_best_ratio_tc():
    # VB falls 2 mV/°C and IR rises 4 nA/°C, so VB + t IR is flat at t = 500 kOhm
    vb = 0.65 - 2e-3 * (BOX - 27.0)
    ir = 1e-6 + 4e-9 * (BOX - 27.0)
    flat = best_ratio_tc(BOX, vb, ir)
    print(f"linear VB and IR: least TC {flat:.2e} ppm/°C", flush=True)
    assert flat < 0.01

    parabola = 2e-6 * (BOX - 42.5) ** 2
    curved = best_ratio_tc(BOX, vb + parabola, ir)
    expected = box_tc(BOX, vb + parabola + 5e5 * ir)
    print(f"with a parabola on VB: least TC {curved:.3f} ppm/°C, at the flat ratio {expected:.3f}", flush=True)
    assert curved > 1.0
    assert curved == pytest.approx(expected, rel=1e-3)


def test_best_ratio_tc_takes_zero_and_refuses_the_far_end():
    # VB and IR both fall, so every t > 0 steepens the curve and t = 0, a real bound, is the least
    vb = 0.65 - 2e-3 * (BOX - 27.0)
    ir = 1e-6 - 4e-9 * (BOX - 27.0)
    found = best_ratio_tc(BOX, vb, ir)
    print(f"falling VB and IR: least TC {found:.3f} ppm/°C, VB alone {box_tc(BOX, vb):.3f}", flush=True)
    assert found == pytest.approx(box_tc(BOX, vb), rel=1e-9)

    # IR rises so little that VB + t IR is flat only beyond the grid's top of 2 VB / IR
    ir = 1e-6 + 1e-12 * (BOX - 27.0)
    print("a flat ratio beyond the grid must raise", flush=True)
    with pytest.raises(ModelError, match="end of the grid"):
        best_ratio_tc(BOX, vb, ir)


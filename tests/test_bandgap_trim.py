"""Bandgap trim range tests"""

import tomllib
from pathlib import Path

import pytest

from gravel.bandgap.design import load_design

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "fixtures" / "bandgap_trim.toml"
DESIGN = load_design(ROOT / "designs" / "bandgap.toml")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
BENCHES = ("tc", "tc_card")


@pytest.fixture(scope="module")
def record():
    return tomllib.loads(RECORD.read_text())


def test_record_is_of_this_design(record):
    assert record["rb_fixed_units"] == DESIGN.rb_fixed_units
    assert tuple(record["trim_units"]) == DESIGN.trim_units
    assert record["power_up_code"] == DESIGN.power_up_code


def test_record_holds_both_views_at_every_corner(record):
    found = {(run["bench"], run["corner"]) for run in record["run"]}
    assert found == {(bench, corner) for bench in BENCHES for corner in CORNERS}


def test_every_corner_and_view_holds_a_trimmed_code(record):
    # a run that signoff voided holds its reason in place of a code
    for run in record["run"]:
        assert "trim_code" in run or run.get("reasons"), f"{run['bench']} {run['corner']} {run['vdd']} V"
    trimmed = {(run["bench"], run["corner"]) for run in record["run"] if "trim_code" in run}
    assert trimmed == {(bench, corner) for bench in BENCHES for corner in CORNERS}


def test_every_trimmed_code_lies_strictly_inside_the_range(record):
    for run in (run for run in record["run"] if "trim_code" in run):
        where = f"{run['bench']} {run['corner']} {run['vdd']} V"
        print(f"{where}: code {run['trim_code']:04b}, Rb {run['rb_units']:.2f} units", flush=True)
        assert 0 < run["trim_code"] < 15, where
        assert DESIGN.rb_units(15) < run["rb_units"] < DESIGN.rb_units(0), where


def test_tt_trims_to_the_power_up_code(record):
    # ngspice's view trims to the power-up code; the card view, whose resistors sit 0.5 % lower at
    # 27 °C, within one code of it
    for run in record["run"]:
        if run["corner"] == "tt" and "trim_code" in run:
            where = f"{run['bench']} {run['vdd']} V"
            assert abs(run["rb_units"] - DESIGN.rb_units(DESIGN.power_up_code)) < 1, where
            if run["bench"] == "tc":
                assert run["trim_code"] == DESIGN.power_up_code, where


def test_top_of_the_range_lies_below_twice_its_bottom():
    assert DESIGN.rb_units(0) < 2 * DESIGN.rb_units(15)


def test_doubled_rb_lies_outside_the_range(record):
    # a doubled Rb is least at code 1111, and even there it lies above what every corner needs
    needed = max(run["rb_units"] for run in record["run"] if "rb_units" in run)
    doubled = 2 * DESIGN.rb_units(15)
    print(f"Rb needed at most {needed:.2f} units, doubled Rb at least {doubled} units", flush=True)
    assert doubled > needed


@pytest.mark.parametrize("needed, inside", [(32.9, True), (33.1, False), (18.1, True), (17.9, False)])
def test_range_check_one_step_inside_and_past(needed, inside):
    assert (DESIGN.rb_units(15) < needed < DESIGN.rb_units(0)) == inside

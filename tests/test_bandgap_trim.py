"""Bandgap trim range tests"""

import shutil
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from gravel.bandgap import tc
from gravel.bandgap.characterise import bench_deck
from gravel.bandgap.design import load_design
from gravel.bandgap.emit import netlist_digest, render
from gravel.spice import Job, run_jobs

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
    assert record["netlist_sha256"] == netlist_digest(render(DESIGN))


@pytest.mark.parametrize("change", [{"r2_units": DESIGN.r2_units + 1}, {"re_units": DESIGN.re_units - 1},
                                    {"mirror": replace(DESIGN.mirror, w=DESIGN.mirror.w + 1)}],
                         ids=["r2", "re", "mirror_width"])
def test_record_refuses_another_design(record, change):
    assert record["netlist_sha256"] != netlist_digest(render(replace(DESIGN, **change)))


def test_digest_holds_in_any_checkout():
    # the design point read by another path renders other first lines, and the same circuit
    other = replace(DESIGN, path="elsewhere/designs/bandgap.toml")
    assert render(other)["cells/bandgap.spice"] != render(DESIGN)["cells/bandgap.spice"]
    assert netlist_digest(render(other)) == netlist_digest(render(DESIGN))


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


# Planted fault rb_2x, run on the cell itself because signoff cannot judge it while spec:tc fails
# without the fault

def test_doubled_rb_prints_no_box_figure(tmp_path, capsys):
    copy = tmp_path / "copy"
    (copy / "designs").mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "bandgap.toml", copy / "designs" / "bandgap.toml")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "rb_2x.patch")], cwd=copy, check=True)
    doubled = load_design(copy / "designs" / "bandgap.toml")
    assert doubled.rb_fixed_units == 2 * DESIGN.rb_fixed_units
    assert doubled.trim_units == tuple(2 * units for units in DESIGN.trim_units)

    # run the tc bench of the doubled design at tt, 27 °C and 3.3 V
    print("running the tc bench with Rb doubled", flush=True)
    job = Job("rb_2x", bench_deck(render(doubled), "tc", "tt", 27.0, 3.3))
    folder = run_jobs([job], tmp_path / "runs", label="rb_2x")["rb_2x"]
    code = tc.main([str(folder / "ngspice.out"), "--design", str(copy / "designs" / "bandgap.toml")])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert "tc: no figure: the nominal VREF 0.6 V lies outside the trim range" in out
    assert "tc_ppm" not in out

"""res_array values against the kit's card"""

from pathlib import Path

import pytest

from gravel import kit
from gravel.bandgap.design import load_design
from gravel.spice import Job, SimulationError, printed_values, run_one

ROOT = Path(__file__).resolve().parents[1]

DECK = """res_array values
.lib {lib} tt
.include {cell}
x1 re vss rbin t0 t1 t2 t3 rbout vss res_array
v0 vss 0 0
ire 0 re 1u
irb 0 rbin 1u
vout rbout 0 0
.control
set num_threads=1
op
print v(re) v(rbin) v(t0) v(t1) v(t2) v(t3)
.endc
.end
"""


def unit_ohm(length_um, width_um=1.41):
    """Segment resistance from the card: 2 kOhm/sq body on the effective size, plus two heads."""
    weff = width_um - 0.056
    body = 2000.0 * (length_um - 0.0592) / weff
    head = 188.2 / (weff + 1.41)
    return body + 2 * head


NODES = ("re", "rbin", "t0", "t1", "t2", "t3")


def simulate(tmp_path):
    deck = DECK.format(lib=kit.model_lib(), cell=ROOT / "cells/res_array.spice")
    folder = run_one(Job("res_values", deck), tmp_path / "res_values")
    values = printed_values((folder / "ngspice.out").read_text(), [f"v({node})" for node in NODES])
    return {node: values[f"v({node})"] for node in NODES}


def test_resistor_values_match_card(tmp_path):
    print("simulating res_array at tt, 27 °C")
    v = simulate(tmp_path)
    unit = unit_ohm(3.01)

    # 1 uA through each chain, so volts times 1e6 is ohms
    measured = {
        "Re": v["re"] * 1e6,
        "Rb fixed": (v["rbin"] - v["t0"]) * 1e6,
        "trim 1": (v["t0"] - v["t1"]) * 1e6,
        "trim 2": (v["t1"] - v["t2"]) * 1e6,
        "trim 4": (v["t2"] - v["t3"]) * 1e6,
        "trim 8": v["t3"] * 1e6,
    }
    design = load_design(ROOT / "designs" / "bandgap.toml")
    trim = design.trim_units
    expected = {"Re": design.re_units * unit, "Rb fixed": design.rb_fixed_units * unit, "trim 1": trim[0] * unit,
                "trim 2": trim[1] * unit, "trim 4": trim[2] * unit, "trim 8": trim[3] * unit}
    for name, value in measured.items():
        print(f"{name}: {value:.0f} Ohm, card {expected[name]:.0f} Ohm")
        assert value == pytest.approx(expected[name], rel=0.01), name


def test_hand_calculation_catches_double_length():
    assert unit_ohm(6.02) / unit_ohm(3.01) == pytest.approx(2.0, rel=0.05)
    assert unit_ohm(3.01) != pytest.approx(2 * unit_ohm(3.01), rel=0.01)


def test_missing_value_fails():
    with pytest.raises(SimulationError):
        printed_values("v(re) = 1.0e-01\n", ["v(re)", "v(rbin)"])


def test_garbled_value_fails():
    with pytest.raises(SimulationError):
        printed_values("v(re) = 1.0e-01\nv(rbin) = nan?\n", ["v(re)", "v(rbin)"])

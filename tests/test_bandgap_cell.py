"""Bandgap cell simulation tests"""

from dataclasses import replace
from pathlib import Path

import pytest

from gravel.bandgap import characterise
from gravel.bandgap.design import RON_LIMIT, idd_hand, load_design, switch_ron_hand
from gravel.bandgap.emit import render
from gravel.bandgap.model import Core, CoreModel, Device
from gravel.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = load_design(ROOT / "designs" / "bandgap.toml")

# A factor of 2, or a leg counted twice or left out (one leg in seven), falls outside these.
RON_TOLERANCE = 0.10
IDD_TOLERANCE = 0.05


def hand_ron(corner, tables):
    process, vdd, temp = characterise.CORNERS[corner]
    return switch_ron_hand(DESIGN, process, temp, vdd, characterise.SWITCH_SOURCE_V, root=tables)


def test_switch_on_resistance_at_its_worst_corner(tables, tmp_path):
    hand = {corner: hand_ron(corner, tables) for corner in characterise.CORNERS}
    worst = max(hand, key=hand.get)
    print("hand on-resistance: " + ", ".join(f"{c} {r:.1f}" for c, r in hand.items()) + f"; worst {worst}", flush=True)
    simulated = characterise.switch_ron(DESIGN, list(characterise.CORNERS), tmp_path)
    print("simulated: " + ", ".join(f"{c} {r:.1f}" for c, r in simulated.items()), flush=True)
    assert max(simulated, key=simulated.get) == worst
    assert simulated[worst] == pytest.approx(hand[worst], rel=RON_TOLERANCE)
    assert max(simulated.values()) <= RON_LIMIT


def test_switch_hand_calculation_sees_a_halved_width(tables):
    halved = replace(DESIGN, switch_count=DESIGN.switch_count // 2)
    process, vdd, temp = characterise.CORNERS["sf_hot"]
    ratio = switch_ron_hand(halved, process, temp, vdd, 0.85, tables) / hand_ron("sf_hot", tables)
    assert ratio == pytest.approx(2.0, rel=1e-6)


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


def test_dead_start_prints_no_figure(tmp_path):
    views = render(DESIGN)
    bench = views["benches/bandgap/supply.sp"]
    views["benches/bandgap/supply.sp"] = "\n".join(line for line in bench.splitlines()
                                                   if not line.startswith(".nodeset")) + "\n"
    print("running the supply bench without its .nodeset", flush=True)
    with pytest.raises(SimulationError, match="no value of idd_ua"):
        characterise.supply_point(views, tmp_path)
    out = (tmp_path / "supply" / "ngspice.out").read_text()
    print([line for line in out.splitlines() if line.startswith("supply:")], flush=True)
    assert "off the working point" in out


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

"""Bandgap design point and emitter tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from gravel.bandgap.design import DesignError, load_design
from gravel.bandgap import commands
from gravel.bandgap.emit import COMMAND_BENCHES, LABELLED, SHUNT, emit, render, render_bench

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "bandgap.toml"


def edited(tmp_path, old, new, count=1):
    """Write a copy of the design point with one text replaced."""
    text = DESIGN.read_text()
    assert text.count(old) == count, f"{old!r} is not in the design point {count} times"
    path = tmp_path / "bandgap.toml"
    path.write_text(text.replace(old, new))
    return path


def refused(tmp_path, path, words):
    """Emit from path into a fresh folder, expect DesignError naming words, and no file written."""
    out = tmp_path / "out"
    print(f"emitting from {path.name}, expecting: {words}", flush=True)
    with pytest.raises(DesignError) as caught:
        emit(path, out)
    print(f"refused: {caught.value}", flush=True)
    assert words in str(caught.value)
    assert not out.exists() or not any(out.rglob("*"))


# design point
def test_design_point_reads():
    design = load_design(DESIGN)
    assert design.rb_units(design.power_up_code) == design.rb_fixed_units + 7
    assert design.rb_units(0) == design.rb_fixed_units + sum(design.trim_units)
    assert design.rb_units(15) == design.rb_fixed_units
    assert design.mirror.area >= 32
    for code in (-1, 16, 1.0, True):
        with pytest.raises(DesignError):
            design.rb_units(code)


def test_missing_design_point_fails(tmp_path):
    refused(tmp_path, tmp_path / "absent.toml", "design point missing")


def test_garbled_width_fails(tmp_path):
    refused(tmp_path, edited(tmp_path, "w = 20.0", 'w = "wide"'), "w = 'wide' is not a number")


def test_width_off_grid_fails(tmp_path):
    refused(tmp_path, edited(tmp_path, "w = 20.0", "w = 20.002"), "off the 0.005 um grid")


def test_broken_toml_fails(tmp_path):
    refused(tmp_path, edited(tmp_path, "r3_units = 101", "r3_units = = 101"), "not valid TOML")


def test_missing_table_fails(tmp_path):
    refused(tmp_path, edited(tmp_path, "[switch]", "[switches]"), "table [switch] missing")


def test_small_mirror_fails(tmp_path):
    refused(tmp_path, edited(tmp_path, "w = 8.0\nl = 4.0", "w = 7.995\nl = 4.0"), "below 32 um2")
    refused(tmp_path, edited(tmp_path, "w = 8.0\nl = 4.0", "w = 4.0\nl = 7.995"), "below 32 um2")
    assert load_design(edited(tmp_path, "w = 8.0\nl = 4.0", "w = 6.4\nl = 5.0")).mirror.area == pytest.approx(32.0)


def test_power_up_code_at_an_end_fails(tmp_path):
    refused(tmp_path, edited(tmp_path, "power_up_code = 8", "power_up_code = 15"), "power_up_code")
    refused(tmp_path, edited(tmp_path, "power_up_code = 8", "power_up_code = 0"), "power_up_code")
    assert load_design(edited(tmp_path, "power_up_code = 8", "power_up_code = 14")).power_up_code == 14
    assert load_design(edited(tmp_path, "power_up_code = 8", "power_up_code = 1")).power_up_code == 1


def test_device_not_in_kit_fails(tmp_path):
    refused(tmp_path, edited(tmp_path, 'device = "nfet_g5v0d10v5"\nw = 5.0', 'device = "nokit"\nw = 5.0'),
            "not a nfet_ device")
    refused(tmp_path, edited(tmp_path, 'device = "nfet_g5v0d10v5"\nw = 5.0', 'device = "nfet_nokit"\nw = 5.0'),
            "device 'nfet_nokit' is not in the kit")


def test_unknown_kit_fails(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(ValueError):
        emit(DESIGN, out, kit="nokit")
    assert not out.exists()


def test_command_line_refuses_missing_design(tmp_path):
    command = [sys.executable, "-m", "gravel", "emit", "bandgap", "--design", str(tmp_path / "absent.toml"),
               "--out", str(tmp_path / "out")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stderr.strip(), flush=True)
    assert run.returncode != 0
    assert "design point missing" in run.stderr
    assert not (tmp_path / "out").exists()


# emitted views
def test_emitted_twice_is_byte_equal(tmp_path):
    first = emit(DESIGN, tmp_path / "a")
    second = emit(DESIGN, tmp_path / "b")
    assert [p.relative_to(tmp_path / "a") for p in first] == [p.relative_to(tmp_path / "b") for p in second]
    for a, b in zip(first, second):
        print(f"comparing {a.name}", flush=True)
        assert a.read_bytes() == b.read_bytes()


def changed_lines(old, new):
    """Return the lines of two equally long texts that differ, as (old, new) pairs."""
    old_lines, new_lines = old.splitlines(), new.splitlines()
    assert len(old_lines) == len(new_lines)
    return [(a, b) for a, b in zip(old_lines, new_lines) if a != b]


@pytest.mark.parametrize("old, new, instances", [
    ("[opamp.pair]\ndevice = \"pfet_g5v0d10v5\"\nw = 20.0", "[opamp.pair]\ndevice = \"pfet_g5v0d10v5\"\nw = 24.0",
     {"xmp1", "xmp2"}),
    ("[opamp.driver]\ndevice = \"nfet_g5v0d10v5\"\nw = 16.0", "[opamp.driver]\ndevice = \"nfet_g5v0d10v5\"\nw = 18.0",
     {"xmn3"}),
    ("[startup.pulldown]\ndevice = \"nfet_g5v0d10v5\"\nw = 1.0", "[startup.pulldown]\ndevice = \"nfet_g5v0d10v5\"\nw = 2.0",
     {"xmsu"}),
])
def test_changed_width_changes_only_its_device(tmp_path, monkeypatch, old, new, instances):
    # Render both from the same relative path, so that the generator line is alike.
    monkeypatch.chdir(tmp_path)
    relative = Path("designs/bandgap.toml")
    relative.parent.mkdir()
    relative.write_text(DESIGN.read_text())
    base = render(load_design(relative))["cells/bandgap.spice"]
    relative.write_text(edited(tmp_path, old, new).read_text())
    changed = render(load_design(relative))["cells/bandgap.spice"]
    pairs = changed_lines(base, changed)
    names = {a.split()[0] for a, _ in pairs}
    print(f"changed instances: {sorted(names)}", flush=True)
    assert names == instances
    for a, b in pairs:
        assert re.sub(r"w=\S+", "", a) == re.sub(r"w=\S+", "", b)


def test_netlist_counts_follow_the_design_point():
    design = load_design(DESIGN)
    netlist = render(design)["cells/bandgap.spice"]
    instances = [line.split()[0] for line in netlist.splitlines() if line.startswith("x")]
    assert len(instances) == len(set(instances)), "an instance name is used twice"
    assert sum(name.startswith("xs") for name in instances) == 4 * design.switch_count
    assert sum(name.startswith("xr2_") for name in instances) == design.r2_units
    assert sum(name.startswith("xr3_") for name in instances) == design.r3_units
    assert sum(name.startswith("xrs_") for name in instances) == design.sense_segments
    legs = sum(re.fullmatch(r"xm[0-9_]+", name) is not None for name in instances)
    assert legs == sum(design.legs.values())
    assert " m=" not in netlist
    assert netlist.splitlines()[0].startswith("* bandgap: generated by gravel emit from")
    cells = render(design)["cells/res_array.spice"]
    units = sum(line.startswith(("xre_", "xrb_", "xrt")) for line in cells.splitlines())
    assert units == design.re_units + design.rb_fixed_units + sum(design.trim_units)


# initial conditions and solver options of the benches
SEEDED = re.compile(r"^\s*\.(nodeset|ic)\b", re.I | re.M)


@pytest.mark.parametrize("text, seeded", [(".nodeset v(xdut.pg)=1.2\n", True), (".NODESET V(vb)=0.7\n", True),
                                          ("  .ic v(c1)=1\n", True), ("* no .nodeset here\n", False),
                                          (".include cells.spice\n", False)], ids=str)
def test_seed_pattern(text, seeded):
    assert bool(SEEDED.search(text)) == seeded


def test_no_bench_or_template_seeds_the_solution():
    texts = {name: text for name, text in render(load_design(DESIGN)).items() if name.startswith("benches/")}
    for folder in ("gravel/templates", "benches"):
        texts.update({str(path.relative_to(ROOT)): path.read_text() for path in sorted((ROOT / folder).rglob("*"))
                      if path.is_file()})
    print(f"{len(texts)} benches and templates read", flush=True)
    assert len([name for name in texts if name.endswith((".sp", ".j2"))]) >= 8
    seeded = sorted(name for name, text in texts.items() if SEEDED.search(text))
    assert seeded == []


def every_bench():
    """Return {path: text} of every bench: those written into benches/, and the command benches as
    gravel.bandgap.commands renders them on the committed cells."""
    design = load_design(DESIGN)
    views = {name: text for name, text in render(design).items() if name.startswith("benches/")}
    netlist = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("npn_array", "res_array", "bandgap"))
    extra = {"bodies": commands.res_bodies(netlist), "pulldowns": commands.pulldowns(netlist)}
    for bench in COMMAND_BENCHES:
        views[f"benches/bandgap/{bench}.sp"] = render_bench(design, bench, **extra)
    return views


# A name of a node inside the cell, as a bench writes it; a device path (b.xdut..., @m.xdut...) is not one
INNER = re.compile(r"(?<![\w.@])xdut\.([\w.#]+)")


def test_benches_name_only_the_labelled_nets():
    views = every_bench()
    named = {name: sorted(set(INNER.findall(text))) for name, text in views.items()}
    for name, nodes in named.items():
        print(f"{name}: {', '.join(nodes)}", flush=True)
        assert nodes, f"{name} names no net of the cell"
        assert set(nodes) <= set(LABELLED), f"{name} names {sorted(set(nodes) - set(LABELLED))}"


@pytest.mark.parametrize("text, found", [("let a = v(xdut.xr2_67.x0.t2)", ["xr2_67.x0.t2"]),
                                         ("alter b.xdut.xr.xre_1.x0.brbody tc1 = 1", []),
                                         ("let i = @m.xdut.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]", []),
                                         ("ipg vdd xdut.pg dc 0", ["pg"])], ids=str)
def test_inner_name_pattern(text, found):
    assert INNER.findall(text) == found


def test_only_the_working_point_bench_changes_the_solved_circuit():
    views = every_bench()
    options = {name: [line for line in text.splitlines() if line.lower().startswith(".option")]
               for name, text in views.items() if name.startswith("benches/")}
    print(options, flush=True)
    assert set(options) == {f"benches/bandgap/{bench}.sp" for bench in
                            ("supply", "wp", "release", "leak", "tc", "tc_card", "tc_codes", "tc_card_codes",
                             "tc_second_state")}
    for name, lines in options.items():
        assert len(lines) == 1, name
        found = circuit_settings(views[name])
        assert bool(found) == name.endswith("/wp.sp"), (name, found[:3])


@pytest.mark.parametrize("line", ["option rshunt=1e12", "option gmin=1e-13", ".option klu rshunt=9e14",
                                  "  option gmin=3e-12"])
def test_a_planted_circuit_setting_is_found(line):
    bench = every_bench()["benches/bandgap/tc.sp"]
    assert circuit_settings(bench) == []
    planted = bench.replace(".control\n", f".control\n{line}\n", 1)
    assert circuit_settings(planted) == [line]


def circuit_settings(bench):
    """Return the lines of a bench that change the solved circuit rather than the route to it: a shunt
    of more than 1 fS from every node, and any gmin other than ngspice's own 1e-12, which stays across
    every junction."""
    found = []
    for line in bench.splitlines():
        text = line.strip().lower()
        if not text.startswith((".option", "option")):
            continue
        gmin = re.search(r"\bgmin=(\S+)", text)
        shunt = re.search(r"\brshunt=(\S+)", text)
        if (shunt and float(shunt.group(1)) < float(SHUNT)) or (gmin and float(gmin.group(1)) != 1e-12):
            found.append(line)
    return found

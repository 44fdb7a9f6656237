"""Bandgap command bench tests"""

import os
import subprocess
from pathlib import Path

import pytest

from gravel import kit
from gravel.bandgap import commands
from gravel.bandgap.commands import NetlistError, pulldowns, res_bodies
from extracted import renamed_cell

ROOT = Path(__file__).resolve().parents[1]
CELLS = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("npn_array", "res_array", "bandgap"))
STEM = "m.xdut.{}.msky130_fd_pr__nfet_g5v0d10v5"

# Small flat cell as an extractor writes it: renamed devices and nets, both resistor forms, a
# parasitic capacitor and the pull-down with drain and source swapped
SMALL = """* small flat bandgap
.subckt bandgap VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0
X0 VDD a_12_40# VSS sky130_fd_pr__res_xhigh_po_1p41 l=30
X1 a_12_40# pg VSS sky130_fd_pr__res_xhigh_po w=1.41
+ l=30
C0 pg VSS 1.2f
X17 VSS su pg VSS sky130_fd_pr__nfet_g5v0d10v5 w = 1 l = 4
X18 su VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ; gate on VDD, not a pull-down
X19 pg a_30_8# VSS sky130_fd_pr__res_xhigh_po_0p69 l={5}
.ends bandgap
"""
SMALL_BODIES = ["b.xdut.x0.x0.brbody", "b.xdut.x1.brbody", "b.xdut.x19.x0.brbody"]


def flat_copy(text):
    """Return (text, expected bodies, expected pull-down stem) of the extraction-like copy of the
    cells (tests/extracted.py), with every third resistor put in the generic form and drain and
    source of the pull-down swapped."""
    copy = renamed_cell([text])
    head, *lines, tail = copy.splitlines()
    bodies, stem = [], None
    for k, line in enumerate(lines):
        words = line.split()
        device = words[0]
        at = next(j for j, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        model = words[at]
        if model.startswith("sky130_fd_pr__res_xhigh_po_"):
            if k % 3 == 0:
                width = model.rsplit("_", 1)[1].replace("p", ".")
                words[at:at + 1] = ["sky130_fd_pr__res_xhigh_po", f"w={width}"]
                bodies.append(f"b.xdut.{device}.brbody")
            else:
                bodies.append(f"b.xdut.{device}.x0.brbody")
        if copy.devices[device] == "xmsu":
            stem = STEM.format(device)
            words[1], words[3] = words[3], words[1]
        lines[k] = " ".join(words)
    return "\n".join([head, *lines, tail]) + "\n", bodies, stem


def refused(call, text, words, **extra):
    print(f"expecting refusal: {words}", flush=True)
    with pytest.raises(NetlistError) as caught:
        call(text, **extra)
    print(f"refused: {caught.value}", flush=True)
    assert words in str(caught.value)


# res_xhigh_po bodies
def test_bodies_in_the_hierarchy():
    bodies = res_bodies(CELLS)
    print(f"hierarchy: {len(bodies)} bodies, first {bodies[0]}", flush=True)
    assert len(bodies) == 387 == commands.design_body_count()
    assert len(set(bodies)) == len(bodies)
    assert "b.xdut.xr.xre_1.x0.brbody" in bodies
    assert "b.xdut.xrd1_1.x0.brbody" in bodies


def test_bodies_in_a_flat_copy():
    flat, expected, _ = flat_copy(CELLS)
    bodies = res_bodies(flat)
    generic = [body for body in bodies if not body.endswith(".x0.brbody")]
    print(f"flat copy: {len(bodies)} bodies, {len(generic)} in the generic form", flush=True)
    assert bodies == expected
    assert len(bodies) == 387 and generic


def test_bodies_in_a_small_flat_cell():
    assert res_bodies(SMALL, least=3) == SMALL_BODIES


def test_no_body_is_refused():
    text = "\n".join(line for line in CELLS.splitlines() if "res_xhigh_po" not in line)
    refused(res_bodies, text, "holds no sky130_fd_pr__res_xhigh_po body")
    refused(res_bodies, SMALL, "fewer than the 387 of the design point")


def test_one_body_fewer_is_refused():
    lines = CELLS.splitlines()
    lines.remove(next(line for line in lines if line.startswith("xre_5 ")))
    refused(res_bodies, "\n".join(lines), "holds 386 sky130_fd_pr__res_xhigh_po bodies, fewer than the 387")


def test_unknown_resistor_width_is_refused():
    refused(res_bodies, SMALL.replace("_0p69", "_0p70"), "a width the kit does not give", least=1)


# start-up pull-down
def test_pulldown_in_the_hierarchy():
    assert pulldowns(CELLS) == [STEM.format("xmsu")]


def test_pulldown_in_a_flat_copy():
    flat, _, stem = flat_copy(CELLS)
    found = pulldowns(flat)
    print(f"flat copy: pull-down {found}", flush=True)
    assert found == [stem] and stem != STEM.format("xmsu")
    assert pulldowns(SMALL) == [STEM.format("x17")]


def test_split_pulldown_gives_every_piece():
    split = SMALL.replace(".ends", "X40 pg su VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=1\n.ends")
    assert pulldowns(split) == [STEM.format("x17"), STEM.format("x40")]


def test_no_pulldown_is_refused():
    text = "\n".join(line for line in CELLS.splitlines() if not line.startswith("xmsu "))
    refused(pulldowns, text, "no sky130_fd_pr__nfet_g5v0d10v5 in the bandgap cell has its gate on su")


def test_multiplied_pulldown_is_refused():
    text = CELLS.replace("xmsu pg su VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=4.0",
                         "xmsu pg su VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=4.0 m=2")
    assert text != CELLS
    refused(pulldowns, text, "has m=2")


# netlist reading
@pytest.mark.parametrize("line, words", [
    ("xmsu", "needs nodes and a cell name"),
    ("x5 a w=1 b sky130_fd_pr__res_xhigh_po_1p41", "node or model after a parameter"),
    ("x5 a b vss sky130_fd_pr__res_xhigh_po_1p41 l={3.01", "unclosed brace"),
    ("r5 a", "needs 2 nodes"),
    ("x5 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=", "parameter without a name or value"),
    ("%5 a b vss sky130_fd_pr__res_xhigh_po_1p41", "not an element"),
])
def test_garbled_line_is_refused(line, words):
    text = SMALL.replace(".ends", line + "\n.ends")
    refused(res_bodies, text, words, least=1)


def test_broken_structure_is_refused():
    refused(res_bodies, "+ l=3\n" + SMALL, "continuation with no card before it", least=1)
    refused(res_bodies, SMALL.replace(".ends bandgap", ""), ".subckt bandgap has no .ends", least=1)
    refused(res_bodies, SMALL + ".ends\n", ".ends with no .subckt open", least=1)
    refused(res_bodies, SMALL.replace("bandgap", "core"), "defines no .subckt bandgap", least=1)
    refused(res_bodies, CELLS.replace("xr e2 VSS vb t0", "xr e2 vb t0"), "gives 8 nets to res_array", least=1)


def test_netlist_reading_follows_ngspice():
    subcircuits = commands.parse(SMALL.upper())
    cell = subcircuits["bandgap"]
    assert cell.ports[:2] == ["vdd", "vss"]
    assert [instance.name for instance in cell.instances] == ["x0", "x1", "c0", "x17", "x18", "x19"]
    assert cell.instances[1].params == {"w": "1.41", "l": "30"}
    assert cell.instances[3].params == {"w": "1", "l": "4"}
    assert cell.instances[2].nets == ["pg", "vss"]
    inner = {device.path: device.nets for device in commands.devices(commands.parse(CELLS))}
    assert inner["xdut.xr.xre_1"] == ["e2", "xr.re_1", "vss"]
    assert inner["xdut.xq.xq1"] == ["c1", "b1", "vss", "vss"]


def test_names_are_those_ngspice_gives(tmp_path):
    deck = tmp_path / "names.sp"
    bodies = res_bodies(SMALL, least=3)
    [stem] = pulldowns(SMALL)
    checks = [f"let found = found + (@{body}[i] ne 1e30)" for body in bodies]
    deck.write_text("\n".join(["names", kit.lib_line("tt"), SMALL, "vdd vdd 0 3.3",
                               "xdut vdd 0 vref 0 0 0 0 bandgap", ".control", "op", "let found = 0", *checks,
                               'echo "found $&found"', f"print @{stem}[id]", ".endc", ".end"]) + "\n")
    print("running ngspice on the small flat cell", flush=True)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = run.stdout + run.stderr
    print([line for line in out.splitlines() if line.startswith(("found", "@m"))], flush=True)
    assert run.returncode == 0
    assert "no such device" not in out
    assert f"found {len(bodies)}" in out
    assert f"@{stem}[id] = " in out


# runner
@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """Lay out a run folder as signoff gives it, on the committed cells."""
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    for name, value in (("DIR", folder), ("HEADER", header), ("NETLIST", netlist), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return folder


class StandIn:
    """A deck function and post-processor that record what they were given."""

    def __init__(self, deck, post_code=0):
        self.deck = deck
        self.post_code = post_code
        self.given = None
        self.logs = []

    def render(self, design, name, **extra):
        self.given = (name, extra)
        return self.deck

    def post(self, argv):
        self.logs.append(argv)
        print("standin_figure = 1")
        return self.post_code


GOOD_DECK = 'stand-in bench\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho "standin_probe_ok"\n.endc\n.end\n'


def test_runner_writes_the_deck_and_passes_the_post_through(signoff_run, capsys):
    stand_in = StandIn(GOOD_DECK)
    code = commands.main(["tc_card"], render=stand_in.render, post=stand_in.post)
    out, err = capsys.readouterr()
    print(err, flush=True)
    assert code == 0
    name, extra = stand_in.given
    assert name == "tc_card" and len(extra["bodies"]) == 387
    lines = (signoff_run / "run.sp").read_text().splitlines()
    assert lines[0] == "stand-in bench"
    assert lines[1] == f'.include "{os.environ["SIGNOFF_HEADER"]}"'
    assert lines[2] == f'.include "{os.environ["SIGNOFF_NETLIST"]}"'
    assert lines[3] == "v1 a 0 1"
    assert "standin_probe_ok" in (signoff_run / "run.log").read_text()
    assert stand_in.logs == [[str(signoff_run / "run.log")]]
    assert "standin_figure = 1" in out


def test_runner_gives_the_pulldowns_to_the_leak_deck(signoff_run):
    stand_in = StandIn(GOOD_DECK)
    assert commands.main(["leak"], render=stand_in.render, post=stand_in.post) == 0
    assert stand_in.given == ("leak", {"pulldowns": [STEM.format("xmsu")]})


def test_runner_returns_the_post_failure(signoff_run):
    stand_in = StandIn(GOOD_DECK, post_code=2)
    assert commands.main(["tc_card"], render=stand_in.render, post=stand_in.post) == 2


def test_runner_fails_when_ngspice_fails(signoff_run, capsys):
    stand_in = StandIn("stand-in bench\nx1 a 0 nosuchcell\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    code = commands.main(["tc_card"], render=stand_in.render, post=stand_in.post)
    err = capsys.readouterr().err
    print(err, flush=True)
    assert code != 0
    assert stand_in.logs == []
    assert "ngspice exited with" in err and "nosuchcell" in err


def test_runner_fails_without_a_log(signoff_run, tmp_path, monkeypatch, capsys):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nrm -f run.log\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    stand_in = StandIn(GOOD_DECK)
    code = commands.main(["tc_card"], render=stand_in.render, post=stand_in.post)
    err = capsys.readouterr().err
    print(err, flush=True)
    assert code != 0
    assert stand_in.logs == []
    assert "left no" in err


def test_runner_refuses_a_netlist_without_the_device(signoff_run, capsys):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    netlist.write_text("\n".join(line for line in CELLS.splitlines() if not line.startswith("xmsu ")))
    stand_in = StandIn(GOOD_DECK)
    code = commands.main(["leak"], render=stand_in.render, post=stand_in.post)
    err = capsys.readouterr().err
    print(err, flush=True)
    assert code == 2
    assert stand_in.given is None
    assert not (signoff_run / "run.sp").exists()


def test_runner_needs_the_signoff_environment(signoff_run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    stand_in = StandIn(GOOD_DECK)
    assert commands.main(["tc_card"], render=stand_in.render, post=stand_in.post) == 2
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err

"""Bandgap rails check tests"""

import re
import shutil

import numpy as np
import pytest

from gravel.bandgap import rails
from gravel.bandgap.emit import RAIL_MARGIN
from gravel.bandgap.rails import BENCH_NODES, RAIL, Plot, RailsError, describe, outside, read_plot, wild
from gravel.spice import Job, run_jobs

# Supply, trim-code source and a divider inside a subcircuit, as the benches hold them
SUPPLY = ["vdd vdd 0 3.3", "vcode code 0 15", "xdiv vdd mid half", "rmid mid 0 10k"]

# A node w inside xw held at gain x v(top) + offset
HELD = [".subckt held top params: gain=1 offset=0", "bw w 0 v = {gain} * v(top) + {offset}", "rw w 0 10k", ".ends",
        ".subckt half top bottom", "r1 top m 10k", "r2 m bottom 10k", ".ends"]

# VDD of the rows of the supply sweeps
ROWS = "dc vdd 3.2 3.4 0.1"


def held(gain, offset):
    return [f"xw vdd held gain={gain} offset={offset}"]


def deck(title, circuit, steps):
    """Return a deck that writes each analysis's plot to p1.raw, p2.raw, ... as the benches do."""
    lines = [f"* rails test: {title}", *circuit, *HELD, ".control", "set num_threads=1", "set filetype=binary",
             "let rawn = 1"]
    for step in steps:
        lines.append(step)
        if step.split()[0] in ("op", "dc"):
            lines += ["write p{$&rawn}.raw", "let rawn = rawn + 1"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def analyses(steps):
    return sum(step.split()[0] in ("op", "dc") for step in steps)


DECKS = {
    "op_above_0.35": (SUPPLY + held(1, 0.35), ["op"]),
    "op_above_0.25": (SUPPLY + held(1, 0.25), ["op"]),
    "op_below_0.35": (SUPPLY + held(0, -0.35), ["op"]),
    "op_below_0.25": (SUPPLY + held(0, -0.25), ["op"]),
    # w 0.45, 0.35 and 0.25 V above VDD at 3.2, 3.3 and 3.4 V
    "sweep_above": (SUPPLY + held(0, 3.65), [ROWS]),
    # w at -0.25, -0.35 and -0.45 V at 3.2, 3.3 and 3.4 V
    "sweep_below": (SUPPLY + held(-1, 2.95), [ROWS]),
    "sweeps": (SUPPLY + held(1, 0), ["op", "dc vcode 0 15 5", "dc temp -40 125 55", "dc vdd 3.0 3.6 0.2"]),
    # w 0.25 V above VDD in p1, then 0.35 V above in p2
    "two": (SUPPLY + held(0, 3.55), ["op", "alter vdd dc = 3.2", "op"]),
    "no_vdd": (["vs top 0 3.3", "xdiv top mid half", "rmid mid 0 10k"], ["op"]),
    "vdd_only": (["vdd vdd 0 3.3", "vcode code 0 15", "rload vdd 0 10k"], ["op"]),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run every deck once, refusing a run that wrote fewer raw files than it has analyses."""
    jobs = [Job(name, deck(name, circuit, steps), [f"p{k}.raw" for k in range(1, analyses(steps) + 1)])
            for name, (circuit, steps) in DECKS.items()]
    return run_jobs(jobs, tmp_path_factory.mktemp("rails"), label="rails")


def copied(runs, name, folder, numbers=(1,)):
    """Copy raw files of a run into folder, each as p<number>.raw, and return folder."""
    folder.mkdir(exist_ok=True)
    for number in numbers:
        shutil.copy(runs[name] / f"p{number}.raw", folder / f"p{number}.raw")
    return folder


def wild_node(runs, name, row):
    found = outside(read_plot(runs[name] / "p1.raw"), row)
    print(f"{name} row {row}: {describe(found)}", flush=True)
    return found


# Margin

def test_margin_is_the_emitter_margin():
    assert RAIL == RAIL_MARGIN == 0.3
    assert BENCH_NODES == {"code"}


@pytest.mark.parametrize("name, found", [
    ("op_above_0.35", ["xw.w"]), ("op_above_0.25", []), ("op_below_0.35", ["xw.w"]), ("op_below_0.25", [])])
def test_op_node_past_the_rail_by_0p35_is_refused_and_by_0p25_passes(runs, name, found):
    """A subcircuit node 0.35 V above VDD or below 0 leaves the rails; 0.25 V stays inside."""
    plot = read_plot(runs[name] / "p1.raw")
    assert "v(xw.w)" in plot.names and "v(xdiv.m)" in plot.names
    assert wild_node(runs, name, 0) == found


@pytest.mark.parametrize("name, found", [
    ("sweep_above", [["xw.w"], ["xw.w"], []]), ("sweep_below", [[], ["xw.w"], ["xw.w"]])])
def test_sweep_row_past_the_rail_by_0p35_is_refused_and_by_0p25_passes(runs, name, found):
    """Each row of a supply sweep is judged at its own VDD."""
    plot = read_plot(runs[name] / "p1.raw")
    assert plot.values.shape[0] == 3
    assert [wild_node(runs, name, row) for row in range(3)] == found


def test_not_a_number_counts_as_outside():
    """A node voltage that is not a number cannot be shown inside the rails."""
    plot = Plot(["v(vdd)", "v(a)", "v(b)"], ["voltage"] * 3, np.array([[3.3, np.nan, 1.0]]))
    assert outside(plot, 0) == ["a"]


# Nodes left out

def test_code_source_at_15_v_is_left_out(runs, monkeypatch):
    """v(code) holds 15 V at the op, which passes, and is refused once taken off BENCH_NODES."""
    plot = read_plot(runs["sweeps"] / "p1.raw")
    assert plot.values[0, plot.names.index("v(code)")] == pytest.approx(15)
    assert outside(plot, 0) == []
    monkeypatch.setattr(rails, "BENCH_NODES", frozenset())
    assert outside(plot, 0) == ["code"]


def test_code_sweep_variable_is_left_out(runs, monkeypatch):
    """A sweep of the trim-code source writes v(v-sweep), of type voltage, up to 15 V: it passes, and is
    refused once taken off."""
    plot = read_plot(runs["sweeps"] / "p2.raw")
    assert (plot.names[0], plot.kinds[0]) == ("v(v-sweep)", "voltage")
    assert plot.values[-1, 0] == pytest.approx(15)
    assert [outside(plot, row) for row in range(len(plot.values))] == [[]] * 4
    monkeypatch.setattr(rails, "SWEPT", "none")
    assert outside(plot, 3) == ["v-sweep"]


def test_temperature_sweep_variable_is_left_out(runs):
    """A temperature sweep writes temp-sweep, of its own type, from -40: no node voltage."""
    plot = read_plot(runs["sweeps"] / "p3.raw")
    print(f"temperature sweep: {plot.names[0]} of type {plot.kinds[0]}", flush=True)
    assert (plot.names[0], plot.kinds[0]) == ("temp-sweep", "temp-sweep")
    assert plot.values[0, 0] == pytest.approx(-40)
    assert [outside(plot, row) for row in range(len(plot.values))] == [[]] * 4


def test_supply_sweep_holds_vdd_besides_its_variable(runs):
    plot = read_plot(runs["sweeps"] / "p4.raw")
    print(f"supply sweep: {plot.names[0]} of type {plot.kinds[0]}", flush=True)
    assert (plot.names[0], plot.kinds[0]) == ("v(v-sweep)", "voltage")
    vdd = plot.values[:, plot.names.index("v(vdd)")]
    assert vdd == pytest.approx([3.0, 3.2, 3.4, 3.6])
    assert [outside(plot, row) for row in range(len(plot.values))] == [[]] * 4


# Refused files and points

def test_raw_file_cut_short_by_one_point_fails(runs, tmp_path):
    """The code sweep's file less the bytes of its last row fails, naming the point's label."""
    data = (runs["sweeps"] / "p2.raw").read_bytes()
    plot = read_plot(runs["sweeps"] / "p2.raw")
    (tmp_path / "p1.raw").write_bytes(data[:-8 * len(plot.names)])
    with pytest.raises(RailsError, match="cut short") as error:
        wild(tmp_path, {"code 1111": (1, 0)})
    print(error.value, flush=True)
    assert str(error.value).startswith("code 1111: ")


def test_raw_file_longer_than_its_header_fails(runs, tmp_path):
    (tmp_path / "p1.raw").write_bytes((runs["sweeps"] / "p1.raw").read_bytes() + bytes(8))
    with pytest.raises(RailsError, match="8 bytes past its data"):
        read_plot(tmp_path / "p1.raw")


def test_missing_raw_file_fails(runs, tmp_path):
    copied(runs, "sweeps", tmp_path)
    with pytest.raises(RailsError, match=r"^gone: raw file missing: .*p9\.raw") as error:
        wild(tmp_path, {"op": (1, 0), "gone": (9, 0)})
    print(error.value, flush=True)


GARBLES = {
    "no point count": (rb"No\. Points: \d+\n", b"", "lacks the variable or point count"),
    "count not a number": (rb"No\. Variables: \d+", b"No. Variables: many", "lacks the variable or point count"),
    "variable line without type": (rb"\n\t1\t(\S+)\t\S+\n", rb"\n\t1\t\1\n", "garbled variable line"),
    "variable line left out": (rb"\n\t1\t\S+\t\S+\n", b"\n", "garbled variable line"),
    "line without a colon": (rb"\nFlags:", b"\nFlags", "garbled header line"),
    "no binary data": (rb"Binary:\n", b"Values:\n", "no binary data"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_header_fails(runs, tmp_path, garble):
    pattern, replacement, message = GARBLES[garble]
    data = (runs["sweeps"] / "p1.raw").read_bytes()
    garbled, count = re.subn(pattern, replacement, data, count=1)
    assert count == 1
    (tmp_path / "p1.raw").write_bytes(garbled)
    with pytest.raises(RailsError, match=message) as error:
        read_plot(tmp_path / "p1.raw")
    print(f"{garble}: {error.value}", flush=True)


@pytest.mark.parametrize("text, message", [(b"", "holds no plot"), (b"garbage\n", "does not begin with a plot")])
def test_file_without_a_plot_fails(tmp_path, text, message):
    (tmp_path / "p1.raw").write_bytes(text)
    with pytest.raises(RailsError, match=message):
        read_plot(tmp_path / "p1.raw")


@pytest.mark.parametrize("name, row", [("sweeps", 1), ("sweep_above", 3), ("sweep_above", -1), ("sweeps", 0.0)])
def test_row_past_the_end_fails(runs, tmp_path, name, row):
    copied(runs, name, tmp_path)
    with pytest.raises(RailsError, match=r"^late: p1\.raw: row .* is not one of the plot's \d points") as error:
        wild(tmp_path, {"late": (1, row)})
    print(error.value, flush=True)


@pytest.mark.parametrize("name, message", [("no_vdd", "no v\\(vdd\\)"), ("vdd_only", "no node voltage besides")])
def test_plot_without_vdd_or_other_nodes_fails(runs, name, message):
    with pytest.raises(RailsError, match=message) as error:
        wild(runs[name], {name: (1, 0)})
    print(error.value, flush=True)


# Files and labels

@pytest.mark.parametrize("refs, found", [
    ({"first": (1, 0), "second": (2, 0)}, {"first": [], "second": ["xw.w"]}),
    ({"first": (2, 0), "second": (1, 0)}, {"first": ["xw.w"], "second": []})])
def test_wild_node_in_the_second_file_only_goes_to_its_label(runs, refs, found):
    got = wild(runs["two"], refs)
    print({label: describe(nodes) for label, nodes in got.items()}, flush=True)
    assert got == found


@pytest.mark.parametrize("first, second", [("clean", "cut"), ("cut", "clean")])
def test_failure_names_the_label_of_its_file(runs, tmp_path, first, second):
    """With p2.raw cut short, the error names the label that refers to p2, whichever comes first."""
    copied(runs, "two", tmp_path, (1, 2))
    data = (tmp_path / "p2.raw").read_bytes()
    (tmp_path / "p2.raw").write_bytes(data[:-8])
    with pytest.raises(RailsError, match=rf"^cut: raw file .*p2\.raw cut short"):
        wild(tmp_path, {first: (1 if first == "clean" else 2, 0), second: (1 if second == "clean" else 2, 0)})


def test_each_file_is_read_once(runs, monkeypatch):
    """Three rows of one sweep read its file once and are judged each at its own row."""
    reads = []
    monkeypatch.setattr(rails, "read_plot", lambda path: reads.append(path.name) or read_plot(path))
    found = wild(runs["sweep_above"], {f"vdd {vdd}": (1, row) for row, vdd in enumerate((3.2, 3.3, 3.4))})
    assert reads == ["p1.raw"]
    assert found == {"vdd 3.2": ["xw.w"], "vdd 3.3": ["xw.w"], "vdd 3.4": []}


def test_no_points_fails(tmp_path):
    with pytest.raises(RailsError, match="no points"):
        wild(tmp_path, {})


def test_points_refer_to_the_last_plot_of_a_file(runs, tmp_path):
    """A file of two plots is judged by its last: the wild one after the clean one, and the other way round."""
    clean = (runs["two"] / "p1.raw").read_bytes()
    wild_plot = (runs["two"] / "p2.raw").read_bytes()
    (tmp_path / "p1.raw").write_bytes(clean + wild_plot)
    (tmp_path / "p2.raw").write_bytes(wild_plot + clean)
    assert wild(tmp_path, {"wild last": (1, 0), "clean last": (2, 0)}) == {"wild last": ["xw.w"], "clean last": []}


# Report text

@pytest.mark.parametrize("names, most, text", [
    ([], 3, "none"),
    (["xw.w"], 3, "xw.w"),
    (["a", "b", "c"], 3, "a, b and c"),
    (["xdut.xr2_67.x0.t2", "xdut.xr2_68.x0.t1", "xdut.xr2_68.x0.t2"], 1, "xdut.xr2_67.x0.t2 and 2 more"),
    (["a", "b", "c", "d", "e"], 3, "a, b, c and 2 more")])
def test_describe_lists_the_first_names_and_counts_the_rest(names, most, text):
    assert describe(names, most) == text

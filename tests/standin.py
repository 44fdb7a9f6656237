"""Bandgap stand-in for the bench checks"""

import math
import re
from pathlib import Path

import numpy as np

from gravel.bandgap.design import load_design
from gravel.bandgap.emit import PROBE_BODY, render, render_bench

ROOT = Path(__file__).resolve().parents[1]
DESIGN = load_design(ROOT / "designs" / "bandgap.toml")
STANDIN = ROOT / "tests" / "cases" / "bandgap" / "standin.spice"

# Stand-in node voltages near the working point of the cell at VDD = 3.3 V
VDD = 3.3
NODES = {"c1": 1.33, "c2": 1.33, "ratio": 1.05, "vref": DESIGN.vref_v, "load": 1e6,
         "step": 0.0, "slope": 0.0, "kink": 0.0, "kink_code": -1,
         "alpha": 0.95, "mirror": 1.0, "divider": 1.0, "vb": 0.0}

# Temperature above which the stand-in takes its _hot values, in °C
HOT = 100.0

# Nodes that the stand-in holds itself
HELD = {"pg", "c1", "c2", "e2", "s1", "vb"}

# Values that take a _hot value above HOT, by default their own
HOT_VALUES = ("c1", "ratio", "alpha", "mirror", "divider", "vb", "vref")

# Constants and tolerances of the working-point judge, as a rendered bench writes them
JUDGE = {
    "degeneration": r"^let i1 = \(v\(vdd\) - v\(xdut\.s1\)\) / (\S+)$",
    "bias": r"^let icore = \(v\(xdut\.pg\) - v\(xdut\.c2\)\) / (\S+)$",
    "divider_vb": r"^let divider = v\(vref\) / \(abs\((\S+) \* v\(xdut\.vb\)",
    "divider_i1": r"^let divider = .* \+ (\S+) \* i1\)",
    "alpha_re": r"^let alpha = icore / \(abs\((\S+) \* v\(xdut\.e2\)\)",
    "mirror_tol": r"\(abs\(mirror - 1\) lt (\S+)\)",
    "divider_tol": r"\(abs\(divider - 1\) lt (\S+)\)",
    "alpha_max": r"\(alpha lt (\S+)\)",
    "rail": r"let wild = wild \+ \(v\(\$node\) - v\(vdd\) gt (\S+)\)",
}


# Node that the rails cases move past a rail: an unlabelled node inside an instance, which no bench
# names and only the post-processor's check of the raw file sees
RAILS_NODE = "xdut.xr.rb_1"


def rails_case(side, margin):
    """Return stand-in values that hold RAILS_NODE margin past a rail above HOT: above VDD for side 1,
    below VSS for side -1."""
    return {"node": RAILS_NODE, "wild_vdd": 1.0 if side > 0 else 0.0, "wild_hot": side * margin}


# Judge constants that the stand-in's nodes take
CELL_CONSTANTS = ("degeneration", "bias", "divider_vb", "divider_i1", "alpha_re")


def judge_constants(bench):
    """Return the judge's constants and tolerances as a rendered bench writes them, refusing a bench
    that writes any of them twice over with other values, or not at all."""
    found = {}
    for name, pattern in JUDGE.items():
        values = set(re.findall(pattern, bench, re.M))
        if len(values) != 1:
            raise ValueError(f"the bench writes the judge's {name} {len(values)} ways: {sorted(values)}")
        found[name] = float(values.pop())
    return found


def rails_nodes(bench):
    """Return the nets of the in-deck rails check of a rendered bench, in their order, refusing a
    bench without one."""
    lines = re.findall(r"^\s*foreach node ([^$\s].*)$", bench, re.M)
    if not lines:
        raise ValueError("the bench holds no rails check")
    return list(dict.fromkeys(name for line in lines for name in line.split()))


def other_nodes(nodes, wild_node):
    """Return (lines inside the cell, extra subcircuits) that give every node of the list a path to
    VSS, and wild_node a source at its wild values. A node below an instance (xdut.xr.rb_1, or
    xdut.xrs_1.x0.t1 inside a kit resistor) gets a stand-in subcircuit for each instance on its path."""
    tree = {}
    for name in nodes:
        parts = name.split(".")
        if parts[0] != "xdut" or len(parts) < 2 or any(not part for part in parts):
            raise ValueError(f"rails node {name!r} is not inside the cell")
        branch = tree
        for instance in parts[1:-1]:
            if not instance.startswith("x"):
                raise ValueError(f"rails node {name!r} passes through {instance!r}, which is not an instance")
            branch = branch.setdefault(instance, {})
        branch.setdefault("", []).append(parts[-1])

    extra = []

    def body(branch, path):
        lines = []
        for local in branch.get("", []):
            if not path and local in HELD:
                continue
            if wild_node == ".".join(["xdut", *path, local]):
                lines.append(f"b_{local} {local} VSS v = {{standin_wild_vdd}} * v(VDD, VSS) + "
                             f"(temper > {{standin_hot}} ? {{standin_wild_hot}} : {{standin_wild}})")
            else:
                lines.append(f"r_{local} {local} VSS 1e9")
        for instance, child in branch.items():
            if instance:
                name = "standin_" + "_".join([*path, instance])
                extra.append(f".subckt {name} VSS VDD")
                extra.extend(body(child, [*path, instance]))
                extra.append(f".ends {name}")
                lines.append(f"{instance} VSS VDD {name}")
        return lines

    return body(tree, []), extra


def standin_views(bench, wild_node=None, **values):
    """Return the rendered views with the bandgap cell replaced by the stand-in.

    values override NODES; each value of HOT_VALUES takes its _hot value above HOT, by default its
    own; wild_node (or values["node"], by default RAILS_NODE) is held at values["wild_vdd"] times VDD
    plus values["wild"], or values["wild_hot"] above HOT. Every other net of the bench's rails check
    gets 1 GOhm to VSS. The constants of the judge come from the
    rendered bench; the supply bench, which has no such judge, takes neutral ones.
    """
    values = dict(values)
    wild_node = values.pop("node", wild_node) or RAILS_NODE
    views = render(DESIGN)
    path = f"benches/bandgap/{bench}.sp"
    if path not in views:
        # a command bench, with the card view's probe segment as its one body
        views[path] = render_bench(DESIGN, bench, bodies=[PROBE_BODY])
    bench_text = views[path]
    nodes = [name for name in rails_nodes(bench_text) if name.startswith("xdut.")]
    if wild_node not in nodes:
        nodes.append(wild_node)
    if "let divider = " in bench_text:
        judged = {name: value for name, value in judge_constants(bench_text).items() if name in CELL_CONSTANTS}
    else:
        judged = {"degeneration": 1.0, "bias": 1.0, "divider_vb": 1.0, "divider_i1": 0.0, "alpha_re": 1.0}
    settings = {**NODES, "wild": 0.0, "wild_vdd": 0.0, "ln_n": math.log(DESIGN.n), "hot": HOT, **judged, **values}
    for name in HOT_VALUES + ("wild",):
        settings.setdefault(f"{name}_hot", settings[name])
    params = [f".param standin_{name}={value:.9g}" for name, value in settings.items()]
    lines, extra = other_nodes(nodes, wild_node)
    text = STANDIN.read_text()
    if text.count("* OTHER NODES\n") != 1:
        raise ValueError(f"{STANDIN} lacks its OTHER NODES line")
    text = text.replace("* OTHER NODES\n", "\n".join(lines) + "\n")
    views["cells/bandgap.spice"] = "\n".join(params + [text] + extra) + "\n"
    return views


def write_raw(path, columns):
    """Write a binary raw file as ngspice 45 writes a DC plot: columns is {vector name: values}, each
    a list of one value for each row; names v(...) are node voltages, i(...) branch currents."""
    names = list(columns)
    rows = len(columns[names[0]])
    if any(len(values) != rows for values in columns.values()):
        raise ValueError("every column needs the same number of rows")
    kinds = ["voltage" if name.startswith("v(") else "current" if name.startswith("i(") else "notype" for name in names]
    head = ["Title: stand-in", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    head += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    data = np.array([[float(columns[name][row]) for name in names] for row in range(rows)], dtype="<f8")
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())
    return Path(path)

"""Bandgap netlist and testbench emitter"""

import math
import os
import tempfile
from pathlib import Path

import jinja2

from .design import load_design

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
PREFIX = "sky130_fd_pr__"

# Working point test of the supply bench: collectors within 10 mV (about 1 mV apart at every corner) and VREF above 0.3 V
SETTLE = {"collectors": 0.01, "vref": 0.3}

# Rails of a solution: a node above VDD by more than this, or below VSS by more, is not one that the cell can reach
RAIL_MARGIN = 0.3

# gmin of each operating-point try: ngspice's own value first, then two others
GMIN_TRIES = ("1e-12", "1e-10", "1e-11")

# Codes and steps of the working-point bench's temperature and supply sweeps
SWEEP_CODES = (0, 8, 15)
TEMP_STEP = 15
VDD_STEP = -0.1

CELLS = {"bandgap": "bandgap.spice.j2", "res_array": "res_array.spice.j2"}
BENCHES = {"supply": "supply.sp.j2", "wp": "wp.sp.j2"}
PORTS = {"vdd", "vss", "vref", "trim3", "trim2", "trim1", "trim0"}


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, autoescape=False)


def _context(design):
    return {
        "d": design,
        "source": Path(design.path).as_posix(),
        "res": PREFIX + design.res,
        "long_l": design.long_l,
        "pfet": PREFIX + design.mirror.device,
        "cascode": PREFIX + design.cascode.device,
        "pair": PREFIX + design.pair.device,
        "load": PREFIX + design.load.device,
        "driver": PREFIX + design.driver.device,
        "switch": PREFIX + design.switch.device,
        "prefix": PREFIX,
        "code": design.power_up_code,
        "code_bits": format(design.power_up_code, "04b"),
        "settle": SETTLE,
        "rail": RAIL_MARGIN,
        "gmin_tries": GMIN_TRIES,
        "sweep_codes": [format(code, "04b") for code in SWEEP_CODES],
        "all_codes": [format(code, "04b") for code in range(16)],
        "ln_n": f"{math.log(design.n):.9g}",
        "temp_step": TEMP_STEP,
        "vdd_step": VDD_STEP,
    }


def inner_nodes(cells):
    """Return the probe names of every node inside the bandgap cell and its res_array, ports left out."""
    names = []
    for cell, prefix in (("bandgap", "xdut."), ("res_array", "xdut.xr.")):
        text = cells[f"cells/{cell}.spice"]
        found = []
        for line in text.splitlines():
            words = line.split()
            if not words or not words[0][0].lower() in "xmrcqd" or words[0].startswith("*"):
                continue
            # take the nodes: every word after the name up to the subcircuit or model name
            for word in words[1:]:
                if "=" in word or word.startswith(("sky130_fd_pr__", "npn_array", "res_array")):
                    break
                if word.lower() not in PORTS and word.lower() not in {"re_p", "re_n", "rb_in", "rb_t0", "rb_t1",
                                                                     "rb_t2", "rb_t3", "rb_out"}:
                    found.append(word)
        for word in dict.fromkeys(found):
            names.append(prefix + word)
    return names


def render(design, netlist=True, benches=True):
    """Return {relative path: text} of the cells and benches of a design point."""
    environment = _environment()
    context = _context(design)
    cells = {f"cells/{cell}.spice": environment.get_template(template).render(context)
             for cell, template in CELLS.items()}
    context["nodes"] = " ".join(inner_nodes(cells))
    views = dict(cells) if netlist else {}
    if benches:
        for bench, template in BENCHES.items():
            views[f"benches/bandgap/{bench}.sp"] = environment.get_template(template).render(context)
    return views


def write_views(views, out):
    """Write each view through a temporary file, so that a failed run leaves no partial file."""
    out = Path(out)
    written = []
    for relative, text in views.items():
        path = out / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
        try:
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
        written.append(path)
    return written


def emit(design_path="designs/bandgap.toml", out=".", netlist=True, benches=True, kit="sky130A"):
    """Render every view of the design point, then write them under out; return the written paths."""
    if not (netlist or benches):
        raise ValueError("nothing to emit: give --netlist, --benches or both")
    design = load_design(design_path, kit)
    return write_views(render(design, netlist, benches), out)

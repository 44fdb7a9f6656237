"""Bandgap netlist and testbench emitter"""

import os
import tempfile
from pathlib import Path

import jinja2

from .design import load_design

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
PREFIX = "sky130_fd_pr__"

# Working point of the benches, below VDD for the mirror gate and both collectors, in volts.
# It reaches the working point in every supply bench run: five corners, -40 and 125 °C, 3.0 and 3.6 V.
NODESET = {"pg": 1.73, "c2": 1.97, "e2": 0.09}

# Working point test of the benches: collectors within 10 mV (about 1 mV apart at every corner) and VREF above 0.3 V
SETTLE = {"collectors": 0.01, "vref": 0.3}

CELLS = {"bandgap": "bandgap.spice.j2", "res_array": "res_array.spice.j2"}
BENCHES = {"supply": "supply.sp.j2"}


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
        "code": design.power_up_code,
        "code_bits": format(design.power_up_code, "04b"),
        "nodeset": NODESET,
        "settle": SETTLE,
    }


def render(design, netlist=True, benches=True):
    """Return {relative path: text} of the cells and benches of a design point."""
    environment = _environment()
    context = _context(design)
    views = {}
    if netlist:
        for cell, template in CELLS.items():
            views[f"cells/{cell}.spice"] = environment.get_template(template).render(context)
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

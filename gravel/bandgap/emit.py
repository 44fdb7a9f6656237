"""Bandgap netlist and testbench emitter"""

import hashlib
import math
import os
import tempfile
from pathlib import Path

import jinja2

from .. import kit as kits
from ..card import Card
from .design import load_design

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
PREFIX = "sky130_fd_pr__"

# Working point test of the supply bench: collectors within 10 mV (about 1 mV apart at every corner) and VREF above 0.3 V
SETTLE = {"collectors": 0.01, "vref": 0.3}

# Rails of a solution: a node above VDD by more than this, or below VSS by more, is not one that the cell can reach
RAIL_MARGIN = 0.3

# Internal nets of the cell that the layout labels, and so the only ones that keep their names in the
# extracted netlist besides the ports (doc/layout.rst). A bench names no other net: the retries inside
# a deck decide on these, and the post-processors check every node of the raw file against the rails.
LABELLED = ("c1", "c2", "e2", "b1", "vb", "pg", "tail", "n1", "o1", "d1", "d2", "d3",
            "s1", "s2", "s3", "s4_1", "sn", "su")

# ngspice's own gmin, which every bench that prints a figure keeps
GMIN_OWN = "1e-12"

# gmin of the working-point bench's sweeps, its first try. In signoff sim runs of 2026-12-26 its five
# corners took 1286 s on one core each at 1e-10 against 1511 s at 1e-12 (fs_cold 225 against 392 s,
# tt 300 against 287 s), with 7 to 18 points retried against 8 to 37 and wp_ok 1 at every corner.
# The bench prints no VREF figure, and its judge's bounds lie far from the 0.4 % by which 1e-10 moves
# VREF at tt.
WP_GMIN = "1e-10"

# Later tries of a working-point sweep's point: op at five other gmin values, then two-point DC sweeps
# to the point from the point before it and from the point after it, at the sweep's own gmin. Each
# gmin takes gmin stepping down another path, and the cell's hard points land on the working point at
# some values and not at others: in scratch runs of 2026-12-25, fs_cold at code 1111 and 92 °C lands
# on it at 1e-9 only of 1e-14 to 1e-9, and tt at code 0000 and -40 °C at 3e-12, 1e-13 and 3e-11, not
# at 1e-12, 1e-11, 1e-10 or 1e-9. 1e-9 comes last, as the largest gmin that leaves the point within
# the judge's bounds (3e-9 raised the Re drop by a fifth at tt and -40 °C).
WP_RETRIES = (("op", GMIN_OWN), ("op", "1e-11"), ("op", "3e-12"), ("op", "1e-13"), ("op", "1e-9"),
              ("before", WP_GMIN), ("after", WP_GMIN))

# Codes, and (start, stop, step), of the working-point bench's supply and temperature sweeps
SWEEP_CODES = (0, 8, 15)
VDD_SWEEP = (3.6, 2.8, -0.2)
TEMP_SWEEP = (-40, 125, 33)

# Working point of the working-point bench: the Re drop in units of VT ln(N) lies between 1.05 and
# 1.24 at every corner, code and temperature (the base current through Rb and the NPN's nF raise it
# above 1), so it is at most WORKING_DROP on the working point. A drop below HALF x WORKING_DROP is
# below half of the working current, and a drop above WORKING_DROP is a state of higher current.
WORKING_DROP = 1.3
HALF = 0.5

# Output branch and core of the working point (architecture, Sign-off). Each current is a drop over
# its own resistor: the M1 leg's over its degeneration (VDD to s1), the core's collector current over
# rx (pg to c2), Q2's emitter current over Re (e2 to VSS). On the working point:
# - the M1 leg carries the core current within MIRROR_TOL;
# - VREF equals the divider equation from VB and the M1 leg's current within DIVIDER_TOL;
# - the core's collector current stays below ALPHA_MAX times Q2's emitter current. In the second
#   state of the cell (doc/bandgap.rst, Working point) both NPNs saturate: the mirror pushes about
#   twice the working current into the collectors, which sit near 0.15 V, and the excess leaves
#   through the forward-biased collector-base junctions into VB. M1 then still carries the rx
#   current and VREF still obeys the divider equation, so only this third test refuses that state:
#   there the collector current is 2.3 times the emitter current, against beta / (beta + 1) < 1
#   on the working point.
# The healthy spread of each figure is a few per mille at every corner (doc/bandgap.rst gives the
# runs); 3-sigma mismatch of the mirror pair and of the degeneration, rx, Re and divider segments
# adds under 2 %, and the segment ratio below under 1 %.
MIRROR_TOL = 0.05
DIVIDER_TOL = 0.05
ALPHA_MAX = 1.05

# Solver options of the benches: KLU, because the default sparse solver loses its pivots on the kit's
# resistor model ("Pivot for step not found"). In this cell most DC points fall back to gmin
# stepping, even 1 mV steps of VDD from a solved point, with or without ngspice's HSPICE mode (which
# signoff sets for the kit), and whatever the Newton limits: limits of 1000 gave no fewer bad points
# and ran slower. Gmin stepping can land where kit resistors hold tens of volts, past which the
# model's voltage term turns their resistance negative; the rails check refuses those.
SOLVER = "klu"

# Shunt from every node to ground in the benches that print a figure: 1 fS. Without it, gmin stepping
# from scratch in the card view at sf_hot and ff_hot overflowed the kit resistor's expression ("out of
# range for ^", an error that voids a run) in four to six of the trim search's operating points, and
# with it in none (scratch runs of 2026-12-26). VREF at sf_hot and 3.0 V read 1.1e-7 relative higher
# at 10 fS and 1.2e-6 at 100 fS than at 1 fS, so 1 fS moves it by about 1e-8, where the working-point
# bench's 1 pS moves it by 1.5e-5.
SHUNT = "1e15"

# Solver options of the supply, release and leakage benches, whose figures are single operating
# points: tolerances tight enough that the route ngspice takes to the point leaves the figures alike
# to 1e-6. At the defaults (reltol 1e-3, vntol 1 uV) the supply bench at tt, -40 °C and 3.0 V read
# VREF 5.8e-6 apart on the schematic and on a renamed, flattened copy of the cell, where dynamic gmin
# stepping failed on one and not on the other; with these both copies read alike at every supply
# run at tt, and the five runs took about the same time.
POINT_SOLVER = SOLVER + f" reltol=1e-6 vntol=1e-9 abstol=1e-15 rshunt={SHUNT}"

# Later tries of an operating point in a bench that prints a figure: the same circuit solved by
# another route, as (name, command before the try, command after it). gmin stays at ngspice's own
# 1e-12 in these benches, and the shunt at SHUNT, because both stay in the solved circuit: VREF at tt
# and code 1000 read 0.599189, 0.599210 and 0.599256 V at gmin 1e-13, 1e-12 and 3e-12 and 0.601473 V
# at 1e-10. Under each route the supply and leakage benches read VREF, idd and the leakage alike to
# under 1e-8 relative at tt and fs_cold, and the temperature benches the same extremes of VREF
# (doc/ci_time.rst, Solver settings).
# - itl2: gmin stepping with up to 200 Newton iterations a step, against ngspice's 50
# - noopiter: straight into gmin stepping, without the first Newton run from the initial guess
POINT_ROUTES = (("itl2", "option itl2=200", "option itl2=50"),
                ("noopiter", "optran 0 1 1 100n 10u 0", "optran 1 1 1 100n 10u 0"))

# Solver options of the working-point bench: rshunt adds 1 pS from every node to ground. In that
# bench at ss_cold, fs_cold and sf_hot (runs of 2026-12-25), KLU reported a singular matrix at a
# resistor node 42 to 63 times a run without it and 0 to 2 times with it; the fs_cold run, voided
# without it by an overflow error from the kit resistor during gmin stepping, finished with it; and
# the points retried went from 7, 4 and 34 to 9, 8 and 7. The working-point bench prints no VREF
# figure, so its shunts and its retries at other gmin values move no figure. Every other bench runs
# with SHUNT alone: 1 pS from every node moved VREF at tt and code 1000 by 9 uV, 1.5e-5 relative.
WP_SOLVER = SOLVER + " rshunt=1e12"

# Tries of a working-point sweep's point in all. The bench runs no sweep again whole: in signoff sim
# runs of 2026-12-26 with two whole-sweep tries at gmin 1e-10 and 3e-12 where more than 2 points of a
# sweep lay off the working point, its five corners took 1465 s on one core each against 1320 s
# without them in CI run P.
WP_TRIES = 1 + len(WP_RETRIES)

# Sweeps run again whole where more than this many of their points lie off the working point
SWEEP_MOST = 2

# Solver options of the temperature benches: reltol 1e-5. At the default 1e-3, VREF at tt and code
# 1000 stepped by 0.11 mV between -20 and -15 °C in a scratch sweep of 2026-12-25 (the second
# difference of VREF over the sweep reached 37 uV at 1e-4 and 18 uV at 1e-5), which is about 2 ppm/°C
# of box figure; the sweep took 24 s at 1e-4 and 26 s at 1e-5.
TC_SOLVER = SOLVER + f" reltol=1e-5 rshunt={SHUNT}"

# Later tries of a trim-search point at 27 °C: op by the other routes, then a sweep of VDD up from
# zero, the path of a slow power-up, all at ngspice's own gmin
TC_OP_RETRIES = (("op", "itl2"), ("op", "noopiter"), ("ramp", None))

# VDD step of that sweep in V
TC_RAMP_STEP = "0.1"

# Whole-sweep tries of a temperature sweep: where more than SWEEP_MOST of its points lie off the
# working point, the sweep is run again by the itl2 route, then from 125 °C down to -40 °C, whose
# first point is solved from scratch at the other end. At tt and 3.6 V (signoff sim of 2026-12-25) the
# sweep up from -40 °C left the working point at -35 °C and kept to the other state for all its
# points; by the itl2 route the same sweep held every point at tt and 3.6 V, and the card view's at
# fs_cold and 3.6 V (doc/ci_time.rst, Solver settings).
TC_SWEEP_RETRIES = (("same", "itl2"), ("reverse", None))

# Later tries of a single point of the temperature sweep: a sweep of VDD up from zero at that
# temperature, two-point sweeps from each neighbour, then op by the gmin-stepping route with longer
# steps. The VDD sweep comes first because it starts from the zero state, where no Newton step runs
# away: the two-point sweeps start from scratch at the neighbour, as an op does. Every point still
# off after the whole-sweep tries is tried again, however many there are: on a renamed copy of the
# cell at tt and 3.6 V the card view's sweep and both whole-sweep tries kept to another state from
# -30 °C up, and only the points' own tries can give that run a figure.

TC_RETRIES = (("ramp", None), ("before", None), ("after", None), ("op", "itl2"))

# Tries of a sweep's point in all: the sweep itself, the whole-sweep tries, then the point's own
TC_TRIES = 1 + len(TC_SWEEP_RETRIES) + len(TC_RETRIES)

# Temperature sweep of the temperature benches, (start, stop, step) in °C; 27 °C comes from the
# trim search's own operating point. A sampled sweep misses an interior extreme of VREF by at most
# K h^2 / 8 for a step h and a curvature K: with the 1.6e-6 V/K^2 that VREF reaches at -40 °C
# (fs_cold, 3.6 V), 5 °C leaves the box figure at most 0.05 ppm/°C low and 11 °C up to 0.24
# (doc/bandgap.rst, Temperature step).
TC_SWEEP = (-40, 125, 5)


def sweep_values(sweep):
    """Return the values of a DC sweep (start, stop, step), rounded as ngspice steps them."""
    start, stop, step = sweep
    count = int(round((stop - start) / step)) + 1
    return [round(start + k * step, 6) for k in range(count)]


def wp_points():
    """Return {sweep: [(label, value)]} of the working-point bench, in the order it prints them."""
    points = {}
    for code in SWEEP_CODES:
        bits = format(code, "04b")
        points[f"vdd {bits}"] = [(f"vdd {bits} {value:g}", value) for value in sweep_values(VDD_SWEEP)]
    points["code"] = [(f"code {code:04b}", code) for code in range(16)]
    for code in SWEEP_CODES:
        bits = format(code, "04b")
        points[f"temp {bits}"] = [(f"temp {bits} {value:g}", value) for value in sweep_values(TEMP_SWEEP)]
    return points


def tc_points(code):
    """Return [(label, temperature)] of the temperature sweep at one code, a number or an ngspice variable."""
    return [(f"sweep {code} {value:g}", value) for value in sweep_values(TC_SWEEP)]


# Release bench: the supply of the held point, the current pulled into the mirror gate there (well
# past what the start-up needs to take over at every corner), and the pull-down's least share of
# the sensed current that shows the start-up holding the core
RELEASE_INJECT_A = 2.5e-6
RELEASE = {"release_vdd": 2.8, "inject": f"{RELEASE_INJECT_A * 1e6:g}u", "release_fraction": 0.01}

CELLS = {"bandgap": "bandgap.spice.j2", "res_array": "res_array.spice.j2"}

# The cell's second state (doc/bandgap.rst, Working point): at sf process with low resistance and
# 3.0 V, code 1101 leaves its 27 °C point for a state with both NPNs saturated from -35 °C up, and
# code 1110 beside it stays on the working point
SECOND_STATE = {"codes": [13, 14], "case": "tests/cases/bandgap/second_state.toml"}

# Benches: template and its switches. tc_codes and tc_card_codes are the study of every code, run by
# studies/bandgap_codes.toml, and tc_second_state the project's case of the cell's second state, run
# by tests/cases/bandgap/second_state.toml; none is signed off.
BENCHES = {
    "supply": ("supply.sp.j2", {}),
    "wp": ("wp.sp.j2", {}),
    "release": ("release.sp.j2", {}),
    "leak": ("leak.sp.j2", {}),
    "tc": ("tc.sp.j2", {"card": False, "every_code": False}),
    "tc_card": ("tc.sp.j2", {"card": True, "every_code": False}),
    "tc_codes": ("tc.sp.j2", {"card": False, "every_code": True}),
    "tc_card_codes": ("tc.sp.j2", {"card": True, "every_code": True}),
    "tc_second_state": ("tc.sp.j2", {"card": False, "every_code": True, "codes": SECOND_STATE["codes"],
                                     "case": SECOND_STATE["case"]}),
}

# Benches that gravel.bandgap.commands renders at run time from the netlist that signoff hands it:
# the card views need the path of every res_xhigh_po body, and the leakage bench the pull-down's
# device name, which extraction changes. They are not written into benches/.
COMMAND_BENCHES = ("tc_card", "tc_card_codes", "leak")


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, autoescape=False)


def _context(design, kit="sky130A"):
    ratio = segment_ratio(design, kit)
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
        "pulldown": PREFIX + design.pulldown.device,
        "prefix": PREFIX,
        "code": design.power_up_code,
        "code_bits": format(design.power_up_code, "04b"),
        "settle": SETTLE,
        "collectors": f"{SETTLE['collectors']:g}",
        "rail": RAIL_MARGIN,
        "labelled": [f"xdut.{net}" for net in LABELLED] + ["vref"],
        "gmin_own": GMIN_OWN,
        "wp_gmin": WP_GMIN,
        "wp_retries": WP_RETRIES,
        "sweep_codes": [format(code, "04b") for code in SWEEP_CODES],
        "all_codes": [format(code, "04b") for code in range(16)],
        "ln_n": f"{math.log(design.n):.9g}",
        "vdd_sweep": " ".join(f"{value:g}" for value in VDD_SWEEP),
        "temp_sweep": " ".join(f"{value:g}" for value in TEMP_SWEEP),
        "vdd_points": lambda bits: wp_points()[f"vdd {bits}"],
        "temp_points": lambda bits: wp_points()[f"temp {bits}"],
        "code_points": wp_points()["code"],
        "half_drop": f"{HALF * WORKING_DROP:g}",
        "degeneration": design.degeneration_segments,
        "bias": design.bias_segments,
        "divider_vb": f"{design.r3_units / (design.r2_units + design.r3_units):.9g}",
        "divider_i1": f"{design.r2_units * design.r3_units / (design.r2_units + design.r3_units) / ratio:.9g}",
        "alpha_re": f"{ratio / design.re_units:.9g}",
        "mirror_tol": f"{MIRROR_TOL:g}",
        "divider_tol": f"{DIVIDER_TOL:g}",
        "alpha_max": f"{ALPHA_MAX:g}",
        "temp_swept": f"v(drop) / {8.617333e-5 * math.log(design.n):.9g} - 273.15",
        "working_drop": f"{WORKING_DROP:g}",
        "solver": SOLVER,
        "point_solver": POINT_SOLVER,
        "wp_solver": WP_SOLVER,
        "tc_solver": TC_SOLVER,
        "tc_op_retries": TC_OP_RETRIES,
        "point_routes": POINT_ROUTES,
        "routes": {name: (on, off) for name, on, off in POINT_ROUTES},
        "sweep_most": SWEEP_MOST,
        "tc_sweep_retries": TC_SWEEP_RETRIES,
        "tc_ramp_step": TC_RAMP_STEP,
        "tc_retries": TC_RETRIES,
        "tc_sweep": " ".join(f"{value:g}" for value in TC_SWEEP),
        "tc_sweep_reverse": f"{TC_SWEEP[1]:g} {TC_SWEEP[0]:g} {-TC_SWEEP[2]:g}",
        "tc_temps": [f"{value:g}" for value in sweep_values(TC_SWEEP)],
        "sweep_points": tc_points,
        **card_coefficients(),
        **RELEASE,
        "inject_a": f"{RELEASE_INJECT_A:g}",
    }


# The kit's resistor and the model of its body
CARD_DEVICE = PREFIX + "res_xhigh_po"
CARD_BODY = "resbody"


def card_coefficients(kit="sky130A"):
    """Return the card's tc1, tc2 and tnom of the res_xhigh_po body as the card writes them, braces
    taken off: tc1 is an expression of the kit's sheet-resistance parameter, which each corner sets."""
    card = Card("models_resistors.spice", CARD_DEVICE, kits.RES_SECTIONS["nom"], kit)
    return {f"card_{name}": card.expression(name, model=CARD_BODY).strip().strip("{}").strip()
            for name in ("tc1", "tc2", "tnom")}


def segment_ratio(design, kit="sky130A"):
    """Return the resistance of a long segment (long_l) over that of a unit segment (unit_l), body and
    heads, from the card at nominal resistance: 9.870. Over the resistor corners it moves between 9.862
    and 9.875, and over -40 to 125 °C in the card view between 9.851 and 9.922 (the card's body and
    head coefficients, evaluated by gravel.card), so a judge that takes one value errs by under 1 %."""
    width = float(design.res.rsplit("_", 1)[-1].replace("p", "."))
    card = Card("models_resistors.spice", CARD_DEVICE, kits.RES_SECTIONS["nom"], kit)

    def ohms(length):
        return card.value("rbody", w=width, l=length) + 2 * card.value("rhead", w=width, l=length)

    return ohms(design.long_l) / ohms(design.unit_l)


# Names in one line of a foreach list, few enough for ngspice's line buffer
NODES_A_LINE = 100

# The card view's probe segment, a bench element beside the cell
PROBE_BODY = "b.xprobe.x0.brbody"


def node_lines(names):
    """Return the names in lists of NODES_A_LINE, one for each foreach line of a bench."""
    return [names[k:k + NODES_A_LINE] for k in range(0, len(names), NODES_A_LINE)]


def render(design, netlist=True, benches=True):
    """Return {relative path: text} of the cells and of the benches that are written into benches/."""
    environment = _environment()
    context = _context(design)
    views = {}
    if netlist:
        views.update({f"cells/{cell}.spice": environment.get_template(template).render(context)
                      for cell, template in CELLS.items()})
    if benches:
        for bench, (template, switches) in BENCHES.items():
            if bench not in COMMAND_BENCHES:
                views[f"benches/bandgap/{bench}.sp"] = environment.get_template(template).render(context, **switches)
    return views


def render_bench(design, bench, bodies=None, pulldowns=None):
    """Return the text of one bench, its title on the first line and no cells in it. The card views
    take the B source of every res_xhigh_po body of the cell (bodies), the leakage bench the probe
    stem of each pull-down device (pulldowns), both as found in the netlist that is simulated."""
    if bench not in BENCHES:
        raise ValueError(f"no bench {bench!r}; the bandgap has {', '.join(BENCHES)}")
    template, switches = BENCHES[bench]
    context = _context(design)
    if switches.get("card"):
        if not bodies:
            raise ValueError(f"the {bench} bench needs the cell's res_xhigh_po bodies")
        context["bodies"] = node_lines(list(bodies) + [PROBE_BODY])
    if bench == "leak":
        if not pulldowns:
            raise ValueError("the leak bench needs the pull-down's probe")
        context["pulldowns"] = list(pulldowns)
    return _environment().get_template(template).render(context, **switches)


def netlist_digest(views):
    """Return the SHA-256, in hex, of the emitted cell netlists, the bandgap cell and its res_array,
    with their comment lines left out: the first line names the design point by the path it was read
    from, which differs between checkouts."""
    digest = hashlib.sha256()
    for cell in sorted(CELLS):
        lines = [line for line in views[f"cells/{cell}.spice"].splitlines() if not line.lstrip().startswith("*")]
        digest.update("\n".join(lines).encode() + b"\n")
    return digest.hexdigest()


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

"""Bandgap core model"""

import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np
import sympy as sp
from scipy import constants, optimize

from .. import kit as kits
from ..card import Card
from ..lut import mismatch, npn, res
from ..lut.common import TableError

ZERO_C = constants.zero_Celsius
BOLTZMANN_Q = constants.k / constants.e
T27 = 27.0 + ZERO_C
MODEL = f"{npn.SUBCKT}_model"
CARD_NAMES = ("is", "nf", "ne", "vaf", "rb", "re", "tref", "eg", "xti", "tnf1", "tnf2", "tis1", "tis2",
              "ikf", "tikf1", "tikf2", "nkf")

# Passes that take beta, VCB and the knee at the current of the pass before, after a first one at 27 °C
OWN_PASSES = 1

# Box temperatures of the specification, and the centre about which the quadratic term is taken
BOX = tuple(float(t) for t in range(-40, 126, 5))
CENTRE = 0.5 * (BOX[0] + BOX[-1])

# Mismatch sources, each zero at the nominal point
SOURCES = {
    "vos": "opamp input offset (V)",
    "e23": "M2 against M3 current error",
    "e13": "M1 against M3 current error",
    "eq": "Q1 against Q2 VBE error (V)",
    "ere": "Re error",
    "erb": "Rb error",
    "er2": "R2 error",
    "er3": "R3 error",
}


class ModelError(ValueError):
    """A model input that is missing, garbled or outside the characterised range."""


@dataclass
class Core:
    """The parts of a core that the model needs, resistors in whole unit segments."""

    re_units: int
    r2_units: int
    r3_units: int
    n: int = 24
    vc: float = 1.6
    side: int = 1
    mirror_ro: float = math.inf

    def __post_init__(self):
        for name in ("re_units", "r2_units", "r3_units", "n"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ModelError(f"{name} must be a whole number of at least 1, not {value!r}")
        if self.side not in (1, 2):
            raise ModelError(f"Rb sits in the Q1 (1) or the Q2 (2) base, not {self.side!r}")
        if not (math.isfinite(self.vc) and self.vc > 0):
            raise ModelError(f"collector voltage must be positive, not {self.vc!r}")


def box_tc(temps, values):
    """Return the box temperature coefficient in ppm/°C of values over temps."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("the box method needs two or more finite values, one for each temperature")
    span = temps.max() - temps.min()
    mean = values.mean()
    if span <= 0 or mean <= 0:
        raise ModelError("the box method needs a temperature span and a positive mean")
    return float((values.max() - values.min()) / (mean * span) * 1e6)


@dataclass
class Device:
    """Card values, beta fits and resistor curve of one resistor view."""

    view: str
    card: dict
    temps: np.ndarray
    currents: tuple
    fits: dict
    unit_ohm: np.ndarray
    res_temps: np.ndarray

    @classmethod
    def load(cls, view, root="build/lut", kit="sky130A"):
        """Read the card and the built tables of one view, refusing a missing or garbled input."""
        if view not in kits.RES_SECTIONS:
            raise ModelError(f"view {view!r} is not one of {', '.join(kits.RES_SECTIONS)}")
        try:
            data = npn.load_npn(root)
            resistors = res.load_res(root)
        except (FileNotFoundError, TableError) as error:
            raise ModelError(f"device data missing or garbled: {error}") from error
        if view not in data.views or view not in resistors.ohms:
            raise ModelError(f"the tables under {root} lack the {view} view")
        fits = {c: data.fits[(view, npn.current_key(c))]["coefficients"] for c in data.currents}
        card = Card("models_bjt.spice", npn.SUBCKT, kits.RES_SECTIONS[view], kit)
        values = {name: card.value(name, model=MODEL) for name in CARD_NAMES}
        return cls(view, values, data.temps, data.currents, fits, resistors.ohms[view], resistors.temps)

    def beta_weights(self, current):
        """Return the two bracketing currents and the weight of the upper one.

        1/beta is interpolated along the card's own form, 1/beta = a + b IC^(nf/ne - 1).
        """
        if not (math.isfinite(current) and self.currents[0] <= current <= self.currents[-1]):
            raise ModelError(f"IC = {current:.3g} A is outside the swept currents "
                             f"{self.currents[0]:g} to {self.currents[-1]:g} A")
        upper = int(np.searchsorted(self.currents, current))
        upper = min(max(upper, 1), len(self.currents) - 1)
        low, high = self.currents[upper - 1], self.currents[upper]
        power = self.card["nf"] / self.card["ne"] - 1
        weight = (current ** power - low ** power) / (high ** power - low ** power)
        return low, high, weight

    def beta_expr(self, temp, current):
        """Return beta(T) as a sympy expression of T in kelvin, at a current that may itself be an expression of T.

        A fixed current must lie within the swept currents. A current that moves with T takes, at each
        temperature, the two swept currents about it, and follows the card's form past the ends.
        """
        x = temp - T27
        power = self.card["nf"] / self.card["ne"] - 1

        def poly(c):
            a, b, q = (sp.Float(v) for v in self.fits[c])
            return a + b * x + q * x ** 2

        def between(low, high, weight):
            return 1 / ((1 - weight) / poly(low) + weight / poly(high))

        if not isinstance(current, sp.Basic) or current.is_number:
            return between(*self.beta_weights(float(current)))
        pieces = []
        for low, high in zip(self.currents[:-1], self.currents[1:]):
            weight = (current ** power - low ** power) / (high ** power - low ** power)
            pieces.append((between(low, high, weight), current < high))
        pieces[-1] = (pieces[-1][0], True)
        return sp.Piecewise(*pieces)

    @cached_property
    def res_fit(self):
        """Return (R at 27 °C, c1, c2) of R(T) = R27 (1 + c1 dT + c2 dT^2) fitted to the sweep."""
        x = self.res_temps - 27.0
        coefficients = np.polynomial.polynomial.polyfit(x, self.unit_ohm, 2)
        fitted = np.polynomial.polynomial.polyval(x, coefficients)
        worst = float(np.max(np.abs(fitted / self.unit_ohm - 1)))
        if worst > 1e-4:
            raise ModelError(f"a quadratic leaves {worst:.3%} of the resistor sweep unfitted")
        r27 = coefficients[0]
        return float(r27), float(coefficients[1] / r27), float(coefficients[2] / r27)

    @property
    def unit_r27(self):
        return self.res_fit[0]

    def scale(self, temp_c):
        """Return R(T) / R(27 °C) of the fit, for temperatures in °C as numbers, arrays or a sympy expression."""
        _, c1, c2 = self.res_fit
        return 1 + c1 * (temp_c - 27.0) + c2 * (temp_c - 27.0) ** 2


class CoreModel:
    """VREF(T) of the core and divider in one view, with Rb and the mismatch sources as symbols."""

    def __init__(self, device, core, rb_hint=100e3):
        self.device = device
        self.core = core
        self.T = sp.Symbol("T", positive=True)
        self.rb = sp.Symbol("R_b", positive=True)
        self.errors = {name: sp.Symbol(name) for name in SOURCES}
        if device.card["nkf"] != 0.5:
            raise ModelError(f"the knee factor 1 + IC/IKF holds for nkf = 0.5, not {device.card['nkf']:g}")

        # find the 27 °C current of the hinted Rb, at which the first pass takes beta, starting from 1 uA
        current = 1e-6
        point = {self.T: sp.Float(T27), self.rb: sp.Float(rb_hint), **{e: 0 for e in self.errors.values()}}
        for _ in range(3):
            self._build(current)
            current = float(self.ic.xreplace(point))
            if not (math.isfinite(current) and current > 0):
                raise ModelError(f"Rb = {rb_hint:.4g} Ohm leaves no positive PTAT current")
        self._build(current)

    # Expressions

    def _build(self, current):
        c = self.device.card
        core = self.core
        T, e = self.T, self.errors
        tref = c["tref"] + ZERO_C
        dt = T - tref
        vt = sp.Float(BOLTZMANN_Q) * T
        nf = c["nf"] * (1 + c["tnf1"] * dt + c["tnf2"] * dt ** 2)
        saturation = c["is"] * sp.exp((T / tref - 1) * c["eg"] / vt + c["xti"] * sp.log(T / tref)) \
            * (1 + c["tis1"] * dt + c["tis2"] * dt ** 2)
        r27 = self.device.unit_r27
        scale = self.device.scale(T - ZERO_C)

        # resistors at temperature
        re_ohm = core.re_units * r27 * scale * (1 + e["ere"])
        rb_ohm = self.rb * scale * (1 + e["erb"])
        r2 = core.r2_units * r27 * scale * (1 + e["er2"])
        r3 = core.r3_units * r27 * scale * (1 + e["er3"])
        self.expr_scale = scale

        # high-injection knee, whose qb is exactly 1 + IC / (Early factor x IKF) with nkf = 0.5
        inverse_knee = 1 / (c["ikf"] * (1 + c["tikf1"] * dt + c["tikf2"] * dt ** 2)) if c["ikf"] > 0 else 0

        # M2 output, with the opamp offset across a finite mirror resistance
        ratio = 1 + e["e23"]
        if math.isfinite(core.mirror_ro):
            ratio = ratio - e["vos"] / (current * core.mirror_ro)

        rb_int, re_int, n = c["rb"], c["re"], core.n
        self.gamma = 1 + rb_ohm / re_ohm
        q1_base = rb_int + (rb_ohm if core.side == 1 else 0)

        def solve(at):
            """Return IC and the Q1 terms of VB, with beta, VCB and the knee taken at the current at."""
            vcb2 = core.vc - nf * vt * sp.log(at / saturation)
            fitted1 = self.device.beta_expr(T, at)
            # Q1's base sits lower by its Rb drop and its collector higher by the offset, so its Early factor differs.
            rb_drop = (rb_ohm if core.side == 1 else 0) * at / fitted1
            early1 = 1 + (vcb2 + e["vos"] + rb_drop) / c["vaf"]
            early2 = 1 + vcb2 / c["vaf"]
            beta1 = fitted1 * early1
            beta2 = self.device.beta_expr(T, at / n) * early2
            knee1 = 1 + ratio * at * inverse_knee / early1
            knee2 = 1 + at * inverse_knee / (n * early2)

            # equal base node: Q1 side minus Q2 side, solved for the Q2 collector current
            # gamma = 1 + Rb/Re bends the PTAT current through beta, with opposite signs in the two bases.
            if core.side == 1:
                bend = 1 + 1 / beta2 - ratio * (self.gamma - 1) / beta1
            else:
                bend = 1 + 1 / beta2 + (self.gamma - 1) / beta2
            parasitic = (1 + 1 / beta2) * re_int / n + rb_int / (n * beta2) \
                - ratio * (rb_int / beta1 + (1 + 1 / beta1) * re_int)
            ptat = nf * vt * sp.log(n * ratio * early2 / early1 * knee1 / knee2) + e["eq"]
            return ptat / (re_ohm * bend + parasitic), beta1, early1, knee1

        # take the first pass at the 27 °C current and each later one at the current of the pass before
        self.ic = sp.Float(current)
        for _ in range(OWN_PASSES + 1):
            self.ic, beta1, early1, knee1 = solve(self.ic)
        ic1 = ratio * self.ic
        vbe1 = nf * vt * sp.log(ic1 * knee1 / (saturation * early1))
        self.vb = ic1 * q1_base / beta1 + ic1 * (1 + 1 / beta1) * re_int + vbe1 + e["eq"]
        i1 = (1 + e["e13"]) * self.ic
        self.vref = (self.vb * r3 + i1 * r2 * r3) / (r2 + r3)

    # Numbers

    def _nominal(self, expression):
        return expression.subs({symbol: 0 for symbol in self.errors.values()})

    @cached_property
    def _arguments(self):
        return (self.T, self.rb, *self.errors.values())

    @cached_property
    def _forms(self):
        """Return the cse steps and every figure with its first two T derivatives, as small expressions."""
        labels = ("ic", "vb", "vref", "ir")
        steps, outputs = sp.cse([self.ic, self.vb, self.vref, self.ic * self.expr_scale])
        steps, first = differentiate(steps, outputs, self.T)
        steps, second = differentiate(steps, first, self.T)
        forms = dict(zip(labels, outputs))
        forms.update({f"d1_{label}": value for label, value in zip(labels, first)})
        forms.update({f"d2_{label}": value for label, value in zip(labels, second)})
        return steps, forms

    @cached_property
    def _functions(self):
        """Return one numpy function of (T, Rb, *errors) for every figure and derivative."""
        steps, forms = self._forms
        names = list(forms)
        joined = sp.lambdify(self._arguments, [forms[n] for n in names], "numpy",
                             cse=lambda expressions: (steps, expressions))
        return {name: (lambda k: lambda *a: joined(*a)[k])(index) for index, name in enumerate(names)}

    def evaluate(self, name, temp_c, rb, **errors):
        """Return a figure or a T derivative at temperatures in °C, an Rb in ohms at 27 °C and given errors."""
        if name not in self._functions:
            raise ModelError(f"the model has no figure {name!r}")
        unknown = set(errors) - set(SOURCES)
        if unknown:
            raise ModelError(f"unknown mismatch sources {', '.join(sorted(unknown))}")
        values = [float(errors.get(source, 0.0)) for source in SOURCES]
        temps = np.asarray(temp_c, dtype=float) + ZERO_C
        with np.errstate(all="ignore"):
            result = np.asarray(self._functions[name](temps, float(rb), *values), dtype=float)
        if not np.all(np.isfinite(result)):
            raise ModelError(f"{name} is not finite at Rb = {rb:.4g} Ohm")
        return result

    def value(self, name, temp_c, rb, **errors):
        """Return ic (A), vb or vref (V) at temperatures in °C and an Rb in ohms at 27 °C."""
        if name not in ("ic", "vb", "vref"):
            raise ModelError(f"the model has no figure {name!r}")
        return self.evaluate(name, temp_c, rb, **errors)

    def curvature(self, rb, temp_c=CENTRE):
        """Return d2 VREF / dT2 in V/K2 at a temperature."""
        return float(self.evaluate("d2_vref", temp_c, rb))

    def rb_quadratic(self, low=1e3, high=1e6):
        """Return the Rb that cancels the quadratic term of VREF(T) at the centre of the box.

        The root is found on the lambdified cse form of the sympy derivative, because the derivative
        written out as one expression in Rb takes about a minute to lambdify.
        """
        if self.curvature(low) * self.curvature(high) > 0:
            raise ModelError(f"no Rb between {low:g} and {high:g} Ohm cancels the quadratic term")
        return float(optimize.brentq(self.curvature, low, high, xtol=1e-4, rtol=1e-15))

    def tc(self, rb, temps=BOX):
        """Return the box TC in ppm/°C at one Rb."""
        return box_tc(temps, self.value("vref", np.asarray(temps), rb))

    def rb_best_tc(self, low, high, points=201):
        """Return the Rb of least box TC between low and high."""
        return least_on_grid(self.tc, np.linspace(low, high, points), xatol=1.0)[0]

    def rb_for_vref(self, vref, low=1e3, high=1e6, temp_c=27.0):
        """Return the Rb that trims VREF at a temperature to a value."""
        def error(r):
            return float(self.value("vref", temp_c, r)) - vref
        if error(low) * error(high) > 0:
            raise ModelError(f"VREF = {vref:g} V is not reached by Rb between {low:g} and {high:g} Ohm")
        return float(optimize.brentq(error, low, high, xtol=1e-3))

    @cached_property
    def _slopes(self):
        steps, outputs = sp.cse([self.vref])
        functions = {}
        for name, symbol in self.errors.items():
            extended, (slope,) = differentiate(steps, outputs, symbol)
            functions[name] = sp.lambdify(self._arguments, slope, "numpy",
                                          cse=lambda expressions, extended=extended: (extended, expressions))
        return functions

    def sensitivities(self, rb, temp_c=27.0):
        """Return d VREF / d source at the nominal point for each mismatch source."""
        point = (temp_c + ZERO_C, float(rb), *([0.0] * len(SOURCES)))
        return {name: float(function(*point)) for name, function in self._slopes.items()}

    def divider_for(self, vref, rb, temp_c=27.0):
        """Return (a, Rp) of a divider that gives vref at temp_c with no linear TC at the box centre.

        a is R3 / (R2 + R3) and Rp is R2 R3 / (R2 + R3) at 27 °C. The model's own divider is left out.
        """
        vb27, ir27 = (float(self.evaluate(name, temp_c, rb)) for name in ("vb", "ir"))
        slope_vb, slope_ir = (float(self.evaluate(f"d1_{name}", CENTRE, rb)) for name in ("vb", "ir"))
        a, rp = np.linalg.solve(np.array([[vb27, ir27], [slope_vb, slope_ir]]), np.array([vref, 0.0]))
        return float(a), float(rp)

    def divider_curvature(self, vref, rb):
        """Return d2 VREF / dT2 at the box centre with the divider of divider_for."""
        a, rp = self.divider_for(vref, rb)
        return a * float(self.evaluate("d2_vb", CENTRE, rb)) + rp * float(self.evaluate("d2_ir", CENTRE, rb))


def differentiate(steps, outputs, variable):
    """Return the steps and the derivatives of the outputs by variable, in forward mode over the cse steps.

    Each step gains a derivative step of its own, so no expression is ever expanded in full.
    """
    slopes = {}
    extended = []

    def total(expression):
        slope = sp.diff(expression, variable)
        for symbol in expression.free_symbols & slopes.keys():
            slope += sp.diff(expression, symbol) * slopes[symbol]
        return slope

    for symbol, value in steps:
        extended.append((symbol, value))
        slope = total(value)
        if slope != 0:
            slopes[symbol] = sp.Symbol(f"{symbol.name}_d_{variable.name}")
            extended.append((slopes[symbol], slope))
    return extended, [total(output) for output in outputs]


def least_index(values):
    """Return the index of the least value, refusing an empty list or a value that is not finite."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("the least value needs a list of finite values")
    return int(np.argmin(values))


def least_inside(values, closed_start=False):
    """Return the index of the least value, refusing one at either end of the list.

    The true least may lie beyond an end. closed_start marks the first value as taken at a real
    bound (a divider ratio of zero, say), where the least value may sit.
    """
    best = least_index(values)
    if best == len(values) - 1 or (best == 0 and not closed_start):
        raise ModelError(f"the least value lies at the end of the grid, point {best} of {len(values)}; "
                         f"widen the grid")
    return best


def least_on_grid(function, grid, xatol, closed_start=False):
    """Return (x, f(x)) of the least f, from the best grid point refined by a bounded search beside it.

    A least value at an end of the grid is refused as least_inside refuses it.
    """
    grid = np.asarray(grid, dtype=float)
    if grid.size < 3 or not np.all(np.isfinite(grid)) or not np.all(np.diff(grid) > 0):
        raise ModelError("a grid search needs three or more finite, rising points")
    values = [function(x) for x in grid]
    try:
        best = least_inside(values, closed_start)
    except ModelError as error:
        raise ModelError(f"{error} (x from {grid[0]:.6g} to {grid[-1]:.6g})") from error
    left, right = grid[max(best - 1, 0)], grid[best + 1]
    found = optimize.minimize_scalar(function, bounds=(left, right), method="bounded", options={"xatol": xatol})
    if found.fun < values[best]:
        return float(found.x), float(found.fun)
    return float(grid[best]), float(values[best])


def budget(model, rb, sigmas):
    """Return {source: (sensitivity, sigma, contribution to sigma of VREF)} and the root sum of squares."""
    missing = [s for s in SOURCES if s not in sigmas]
    if missing:
        raise ModelError(f"the budget lacks the sigma of {', '.join(missing)}")
    slopes = model.sensitivities(rb)
    rows = {name: (slopes[name], sigmas[name], abs(slopes[name]) * sigmas[name]) for name in SOURCES}
    total = math.sqrt(sum(row[2] ** 2 for row in rows.values()))
    return rows, total


def kit_sigmas(core, rb_units, root="build/lut", opamp=None, mirror=None):
    """Return the sigma of each source from the table's mismatch coefficients.

    A resistor of k unit segments, each drawn on its own, has sigma(one unit) / sqrt(k), and one
    unit is sigma of a unit pair over sqrt(2). The NPN error is Q1 against the mean of n units.
    opamp and mirror give the study sizes of those devices, or None for the ideal parts of the bench.
    """
    unit = mismatch.sigma_dr(res.WIDTH, res.LENGTH, root) / math.sqrt(2)
    single_vbe = mismatch.sigma_dvbe(root) / math.sqrt(2)
    sigmas = {
        "ere": unit / math.sqrt(core.re_units),
        "erb": unit / math.sqrt(rb_units) if rb_units else 0.0,
        "er2": unit / math.sqrt(core.r2_units),
        "er3": unit / math.sqrt(core.r3_units),
        "eq": single_vbe * math.sqrt(1 + 1 / core.n),
        "vos": 0.0,
        "e23": 0.0,
        "e13": 0.0,
    }
    if opamp is not None:
        pair = mismatch.sigma_dvth("pfet_g5v0d10v5", opamp["pair_w"], opamp["pair_l"], root)
        load = mismatch.sigma_dvth("nfet_g5v0d10v5", opamp["load_w"], opamp["load_l"], root)
        sigmas["vos"] = math.hypot(pair, opamp["load_gm_ratio"] * load)
    if mirror is not None:
        sigmas["e23"] = sigmas["e13"] = mirror_error(mirror, root)
    return sigmas


def mirror_error(mirror, root="build/lut"):
    """Return sigma of the current ratio of two degenerated mirror legs.

    With gm Rs = (gm/ID) times the degeneration drop, the device error is divided by 1 + gm Rs and
    the degeneration resistors pass gm Rs / (1 + gm Rs) of their own error.
    """
    gm_rs = mirror["gm_id"] * mirror["degeneration_v"]
    vth = mismatch.sigma_dvth("pfet_g5v0d10v5", mirror["w"], mirror["l"], root)
    beta = mismatch.sigma_dbeta("pfet_g5v0d10v5", mirror["w"], mirror["l"], root)
    units = mirror["degeneration_units"]
    resistor = mismatch.sigma_dr(res.WIDTH, res.LENGTH, root) / math.sqrt(units)
    device = math.hypot(mirror["gm_id"] * vth, beta) / (1 + gm_rs)
    return math.hypot(device, gm_rs / (1 + gm_rs) * resistor)

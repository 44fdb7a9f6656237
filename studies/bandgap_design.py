"""Joint sizing of Rb and the divider

Finds, with the sympy model of the core at nominal resistance, the Rb and the divider that give
the least worst box TC of the two resistor views at VREF = 0.6 V: the view that ngspice applies
and the card's view, whose tc1 and tc2 scale every resistor. It then prints both figures for the
whole-segment values of designs/bandgap.toml. Run from the repository root after make lut:

    .venv/bin/python studies/bandgap_design.py
"""

import sys

import numpy as np

from gravel.bandgap.design import load_design
from gravel.bandgap.model import BOX, Core, CoreModel, Device, box_tc, least_inside, least_on_grid
from gravel.lut import res

VIEW = "nom"
RB_GRID = np.arange(80e3, 141e3, 5e3)
TEMPS = np.array(BOX)


class CardDevice(Device):
    """A resistor view with the card's body and head coefficients on top of the swept R(T)."""

    card_values = None

    def scale(self, temp_c):
        card = self.card_values
        body = card["rs_ohm_per_sq"] * res.LENGTH / res.WIDTH
        head = self.unit_r27 - body

        def factor(part, t):
            dt = t - part["tnom"]
            return 1 + part["tc1"] * dt + part["tc2"] * dt ** 2

        def card_ohm(t):
            return body * factor(card["body"], t) + head * factor(card["head"], t)

        return Device.scale(self, temp_c) * card_ohm(temp_c) / card_ohm(27.0)


def views_at(device, card, core, rb):
    """Return VB and I R of both views over the box, and both at 27 °C in the ngspice view."""
    swept = CoreModel(device, core, rb_hint=rb)
    carded = CoreModel(card, core, rb_hint=rb)
    figures = [(m.evaluate("vb", TEMPS, rb), m.evaluate("ir", TEMPS, rb)) for m in (swept, carded)]
    return figures, float(swept.evaluate("vb", 27.0, rb)), float(swept.evaluate("ir", 27.0, rb))


def worst_tc(figures, a, rp):
    return max(box_tc(TEMPS, a * vb + rp * ir) for vb, ir in figures)


def main():
    design = load_design()
    device = Device.load(VIEW)
    card = CardDevice(**{k: getattr(device, k) for k in device.__dataclass_fields__})
    card.card_values = res.load_res().card[VIEW]
    core = Core(design.re_units, 1, 1, design.n)
    unit = device.unit_r27

    # divider for each Rb: VREF = a VB + Rp I R at 27 °C, t = Rp / a left free
    print(f"{'Rb kOhm':>8s} {'worst':>6s} {'ngspice':>8s} {'card':>6s} {'a':>6s} {'Rp kOhm':>8s}")
    rows = []
    for rb in RB_GRID:
        figures, vb27, ir27 = views_at(device, card, core, rb)

        def divider(t):
            a = design.vref_v / (vb27 + t * ir27)
            return a, a * t

        grid = np.linspace(0.0, 2.0 * vb27 / ir27, 201)
        t, worst = least_on_grid(lambda t: worst_tc(figures, *divider(t)), grid, xatol=1e-4 * grid[-1],
                                 closed_start=True)
        a, rp = divider(t)
        each = [box_tc(TEMPS, a * vb + rp * ir) for vb, ir in figures]
        print(f"{rb / 1e3:8.1f} {worst:6.1f} {each[0]:8.1f} {each[1]:6.1f} {a:6.3f} {rp / 1e3:8.1f}")
        rows.append((rb, worst, a, rp))

    # refuse a least worst TC at an end of the Rb grid
    rb, worst, a, rp = rows[least_inside([row[1] for row in rows])]
    print(f"least worst TC {worst:.1f} ppm/°C at Rb {rb / 1e3:.0f} kOhm ({rb / unit:.1f} units), "
          f"R2 {rp / a / unit:.1f} and R3 {rp / (1 - a) / unit:.1f} units")

    # the design point in whole segments, at the power-up code
    units = design.rb_units(design.power_up_code)
    core = Core(design.re_units, design.r2_units, design.r3_units, design.n)
    rb = units * unit
    swept, carded = CoreModel(device, core, rb_hint=rb), CoreModel(card, core, rb_hint=rb)
    vref = float(swept.value("vref", 27.0, rb))
    tcs = [box_tc(TEMPS, m.value("vref", TEMPS, rb)) for m in (swept, carded)]
    print(f"design point: Rb {units} units ({rb / 1e3:.1f} kOhm), R2 {design.r2_units}, R3 {design.r3_units} units, "
          f"VREF {vref:.4f} V at 27 °C, untrimmed TC {tcs[0]:.1f} (ngspice) and {tcs[1]:.1f} (card) ppm/°C")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bandgap start-up release by hand

The start-up's sense leg is one more leg of the PTAT mirror, so it carries the mirror's unit current
times sense_legs. That current drops across Rs (sense_segments long segments) into the gate sn of a
ratioed inverter: a wide nfet against a long, narrow pfet, so that the inverter's threshold sits near
the nfet's threshold. The inverter output su drives the pull-down on the mirror gate. The start-up
counts as released where the pull-down carries release_fraction of the sensed current, and the
release current is the core current (one unit leg) there.

The hand figure solves those three devices from the gm/ID tables and Rs from the resistor table. It
leaves out the pull-down's drain voltage (held at PULLDOWN_VDS) and the gate leakage of the inverter.
"""

from scipy.optimize import brentq

from .. import lut
from ..lut.res import LENGTH, WIDTH, load_res, resistance

# Drain voltage of the pull-down at release, the mirror gate: about VDD less the mirror's VSG
PULLDOWN_VDS = 1.0


def long_resistance(long_l, view, temp, root=None):
    """Return one long segment of the resistor in Ohm: the unit segment's heads and its body scaled in length."""
    root = root if root is not None else lut.default_root()
    data = load_res(root)
    sheet = data.card[view]["rs_ohm_per_sq"]
    unit_27 = resistance(view, 27.0, root)
    head = unit_27 - sheet * LENGTH / WIDTH
    return (head + sheet * long_l / WIDTH) * resistance(view, temp, root) / unit_27


def inverter_output(design, corner, temp, vdd, sn, root=None):
    """Return the inverter output su at input sn, where the nfet's current meets the pfet's."""
    n = lut.table(design.inverter_n.device, corner, temp, root)
    p = lut.table(design.inverter_p.device, corner, temp, root)
    low = n.axes["vds"][0]
    high = vdd - p.axes["vds"][0]

    def excess(su):
        pull_up = p.lookup("id_w", l=design.inverter_p.l, vgs=vdd - sn, vds=vdd - su, vsb=0.0) * design.inverter_p.w
        pull_down = n.lookup("id_w", l=design.inverter_n.l, vgs=sn, vds=su, vsb=0.0) * design.inverter_n.w
        return pull_up - pull_down

    if excess(low) <= 0:
        return low
    if excess(high) >= 0:
        return high
    return brentq(excess, low, high, xtol=1e-6)


def release_hand(design, corner, temp, vdd, view, fraction, root=None):
    """Return the core current in A at release: the sensed current at which the pull-down carries
    fraction of it, over the sense leg's share of the mirror (sense_legs unit legs)."""
    rs = design.sense_segments * long_resistance(design.long_l, view, temp, root)
    pull = lut.table(design.pulldown.device, corner, temp, root)

    def held(current):
        su = inverter_output(design, corner, temp, vdd, current * rs, root)
        pulldown = pull.lookup("id_w", l=design.pulldown.l, vgs=su, vds=PULLDOWN_VDS, vsb=0.0) * design.pulldown.w
        return pulldown / current - fraction

    # sensed current from a tenth of a nanoamp up to the current that puts sn at VDD
    sensed = brentq(held, 1e-10, vdd / rs, xtol=1e-12)
    return sensed / design.sense_legs


def tail_reason(figures):
    """Return why the opamp's tail is out of saturation at release, from the release bench's printed
    tail VSD and VDSAT, or None where VSD lies above VDSAT."""
    margin = figures["tail_vds_v"] - figures["tail_vdsat_v"]
    if not margin > 0:
        return (f"tail VSD {figures['tail_vds_v']:.3f} V lies {-margin * 1e3:.1f} mV below its VDSAT "
                f"{figures['tail_vdsat_v']:.3f} V at release")
    return None

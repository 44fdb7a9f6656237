"""Re and Rb resistor row generator"""

from laygo2.object.database import Design
import numpy as np

from .. import kit as kits
from . import tech
from .tech import RULES, rect, res_head_boxes

DUMMIES = 1
RING_GAP = 2000


def ports(trim):
    taps = [f"RB_T{k}" for k in range(len(trim))]
    return ["RE_P", "RE_N", "RB_IN", *taps, "RB_OUT", "VSS"]


def chain_nodes(start, count):
    """Terminal nodes of a serpentine chain: (segment, 'bottom'|'top') of each end and junction.

    Junction j joins segments j and j + 1, at the top for even j and at the bottom for odd j.
    """
    nodes = [(start, "bottom")]
    for j in range(count - 1):
        nodes.append((start + j, "top" if j % 2 == 0 else "bottom"))
    if count == 1:
        last = "top"
    else:
        last = "bottom" if (count - 2) % 2 == 0 else "top"
    nodes.append((start + count - 1, last))
    return nodes


def generate(re_units, rb_units, trim, unit_length, dummies=DUMMIES, kit="sky130A"):
    """Return the laygo2 design of the resistor row and its port labels; the unit length is in nm."""
    kits.kit_root(kit)
    if re_units < 1 or rb_units < 1 or dummies < 0 or any(t < 1 for t in trim):
        raise ValueError("segment counts must be positive")
    length = tech.snap(unit_length)
    if length < 500:
        raise ValueError("unit length below 0.5 um")
    pitch = RULES["res_pitch"]
    width = RULES["res_width"]
    head = RULES["res_head"]
    rb_total = rb_units + sum(trim)
    count = 2 * dummies + re_units + rb_total
    dsn = Design(name="res_array", libname="gravel")
    grid = tech.res_grid()
    template = tech.res_template()

    # place the segments
    kinds = ["dummy"] * dummies + ["re"] * re_units + ["rb"] * rb_total + ["dummy"] * dummies
    for i, kind in enumerate(kinds):
        inst = template.generate(name=f"R{kind}_{i}", params={"length": length})
        dsn.place(inst, grid, mn=[i, 0])

    # implants over the whole row
    span = count * pitch - (pitch - width)
    dsn.append(rect("urpm", -RULES["urpm_enc"], -head - RULES["urpm_enc"],
                    span + RULES["urpm_enc"], length + head + RULES["urpm_enc"]))
    dsn.append(rect("psdm", -110, -head - 110, span + 110, length + head + 110))

    def head_box(segment, end):
        bottom, top = res_head_boxes(segment * pitch, 0, length)
        return bottom if end == "bottom" else top

    # serpentine links
    def link(segment, end):
        a = head_box(segment, end)
        b = head_box(segment + 1, end)
        dsn.append(rect("met1", a[0], a[1], b[2], b[3]))

    labels = []

    def label(text, segment, end):
        x0, y0, x1, y1 = head_box(segment, end)
        labels.append(("met1", text, (x0 + x1) // 2, (y0 + y1) // 2))

    re_start = dummies
    for j in range(re_units - 1):
        link(re_start + j, "top" if j % 2 == 0 else "bottom")
    re_nodes = chain_nodes(re_start, re_units)
    label("RE_P", *re_nodes[0])
    label("RE_N", *re_nodes[-1])

    rb_start = dummies + re_units
    for j in range(rb_total - 1):
        link(rb_start + j, "top" if j % 2 == 0 else "bottom")
    rb_nodes = chain_nodes(rb_start, rb_total)
    label("RB_IN", *rb_nodes[0])
    boundary = rb_units
    for k, units in enumerate(trim):
        # node k sits after the fixed part and the first k trim segments
        label(f"RB_T{k}", *rb_nodes[boundary])
        boundary += units
    label("RB_OUT", *rb_nodes[-1])

    # guard ring, with the dummies tied to it at both heads
    ring_box = (-RING_GAP - 660, -head - RING_GAP - 660, span + RING_GAP + 660, length + head + RING_GAP + 660)
    ring_template = tech.guard_ring_template()
    ring = ring_template.generate(name="guard_ring",
                                  params={"width": ring_box[2] - ring_box[0],
                                          "height": ring_box[3] - ring_box[1]})
    ring.xy = np.array(ring_box[:2])
    dsn.append(ring)
    for segment in list(range(dummies)) + list(range(count - dummies, count)):
        for end in ("bottom", "top"):
            x0, y0, x1, y1 = head_box(segment, end)
            if segment < dummies:
                dsn.append(rect("met1", ring_box[0] + 200, y0, x1, y1))
            else:
                dsn.append(rect("met1", x0, y0, ring_box[2] - 200, y1))
    labels.append(("met1", "VSS", (ring_box[0] + ring_box[2]) // 2, ring_box[1] + 330))
    return dsn, labels

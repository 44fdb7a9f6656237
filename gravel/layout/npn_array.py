"""NPN core array generator"""

import numpy as np
from laygo2.object.database import Design

from .. import kit as kits
from . import tech
from .tech import NPN_PITCH, NPN_SIZE, rect

# Q1 (A) in the centre of a 5x5 common-centroid array, the 24 units of Q2 (B) around it
PATTERN = ("BBBBB",
           "BBBBB",
           "BBABB",
           "BBBBB",
           "BBBBB")

PORTS = ("C1", "B1", "E1", "C2", "B2", "E2", "VSS")

# met2 tracks inside a unit: collector ring bottom, emitter, base ring top
TRACK_C = (650, 940)
TRACK_E = (4060, 4560)
TRACK_B = (5670, 5960)
# via1 boxes of each terminal, relative to the unit origin
VIA_C = (1500, 650, 7100, 940)
VIA_E = (3805, 4060, 4815, 4560)
VIA_B = (2900, 5670, 5700, 5960)
# met3 risers of Q1 relative to its origin
RISER_X = {"C": 1500, "B": 4310, "E": 7100}
MET3_W = 400
TRUNK_GAP = 1200
RING_GAP = 3000


def _vias(x, y, box):
    x0, y0, x1, y1 = box
    return tech.cut_row("via", x + x0 + 85, y + y0 + 70, x + x1 - 85, y + y1 - 70,
                        tech.RULES["via1"], tech.RULES["via1_space"])


def _via2(xc, y0, y1):
    """via2 between a met2 track (y0..y1) and a met3 line centred on xc."""
    return [rect("via2", xc - 100, (y0 + y1) // 2 - 100, xc + 100, (y0 + y1) // 2 + 100)]


def _met2(x0, x1, track, y):
    return rect("met2", x0, y + track[0], x1, y + track[1])


def generate(pattern=PATTERN, kit="sky130A"):
    """Return the laygo2 design of the array and its port labels."""
    kits.kit_root(kit)
    rows = [list(r) for r in reversed(pattern)]
    ncol, nrow = len(rows[0]), len(rows)
    if any(len(r) != ncol for r in rows) or any(c not in "AB." for r in rows for c in r):
        raise ValueError("pattern must be rows of equal length made of A, B and .")
    if sum(row.count("A") for row in rows) != 1:
        raise ValueError("pattern must hold exactly one Q1 unit (A)")
    dsn = Design(name="npn_array", libname="gravel")
    grid = tech.npn_grid()
    template = tech.npn_template()

    # place the units
    for r, row in enumerate(rows):
        for c, kind in enumerate(row):
            if kind == ".":
                continue
            inst = template.generate(name=f"Q{kind}_{c}_{r}")
            dsn.place(inst, grid, mn=[c, r])

    width = (ncol - 1) * NPN_PITCH + NPN_SIZE
    height = (nrow - 1) * NPN_PITCH + NPN_SIZE
    step = MET3_W + 400
    left = [-TRUNK_GAP - MET3_W // 2 - k * step for k in range(3)]
    right = [width + TRUNK_GAP + MET3_W // 2 + k * step for k in range(3)]
    top = height + RING_GAP + 1500
    nets = ("C", "B", "E")
    tracks = {"C": TRACK_C, "B": TRACK_B, "E": TRACK_E}
    vias = {"C": VIA_C, "B": VIA_B, "E": VIA_E}

    # route each row of Q2 units to the trunks, around any Q1 unit
    for r, row in enumerate(rows):
        y = r * NPN_PITCH
        blocks = [c for c, kind in enumerate(row) if kind == "A"]
        edges = [-10 ** 9] + [c * NPN_PITCH for c in blocks] + [10 ** 9]
        for i in range(len(edges) - 1):
            lo = edges[i] + NPN_SIZE + 2000 if i > 0 else None
            hi = edges[i + 1] - 2000 if i + 1 < len(edges) - 1 else None
            members = [c for c, kind in enumerate(row) if kind == "B"
                       and (lo is None or c * NPN_PITCH >= lo) and (hi is None or c * NPN_PITCH + NPN_SIZE <= hi)]
            if not members:
                continue
            for k, net in enumerate(nets):
                x0 = left[k] - MET3_W // 2 if lo is None else lo
                x1 = right[k] + MET3_W // 2 if hi is None else hi
                dsn.append(_met2(x0, x1, tracks[net], y))
                if lo is None:
                    for s in _via2(left[k], y + tracks[net][0], y + tracks[net][1]):
                        dsn.append(s)
                if hi is None:
                    for s in _via2(right[k], y + tracks[net][0], y + tracks[net][1]):
                        dsn.append(s)
                for c in members:
                    for s in _vias(c * NPN_PITCH, y, vias[net]):
                        dsn.append(s)

    # Q2 trunks on both sides
    y_low = min(TRACK_C) - 300
    for k, net in enumerate(nets):
        for xc in (left[k], right[k]):
            dsn.append(rect("met3", xc - MET3_W // 2, y_low, xc + MET3_W // 2, top))

    # Q1 stubs and risers
    for r, row in enumerate(rows):
        for c, kind in enumerate(row):
            if kind != "A":
                continue
            x, y = c * NPN_PITCH, r * NPN_PITCH
            for net in nets:
                bx0, _, bx1, _ = vias[net]
                xc = x + RISER_X[net]
                dsn.append(_met2(x + min(bx0, RISER_X[net] - 300), x + max(bx1, RISER_X[net] + 300),
                                 tracks[net], y))
                for s in _vias(x, y, vias[net]):
                    dsn.append(s)
                for s in _via2(xc, y + tracks[net][0], y + tracks[net][1]):
                    dsn.append(s)
                dsn.append(rect("met3", xc - MET3_W // 2, y + tracks[net][0] - 100, xc + MET3_W // 2, top))

    # substrate guard ring
    ring_box = (left[2] - MET3_W // 2 - RING_GAP, -RING_GAP,
                right[2] + MET3_W // 2 + RING_GAP, height + RING_GAP)
    ring_template = tech.guard_ring_template()
    ring = ring_template.generate(
        name="guard_ring",
        params={"width": ring_box[2] - ring_box[0], "height": ring_box[3] - ring_box[1]})
    ring.xy = np.array(ring_box[:2])
    dsn.append(ring)

    # port labels: Q1 on its risers, Q2 on the left trunks, VSS on the ring
    labels = []
    q1 = [(c, r) for r, row in enumerate(rows) for c, kind in enumerate(row) if kind == "A"]
    if q1:
        c, r = q1[0]
        for net in nets:
            labels.append(("met3", f"{net}1", c * NPN_PITCH + RISER_X[net], top - 300))
    for k, net in enumerate(nets):
        labels.append(("met3", f"{net}2", left[k], top - 300))
    labels.append(("met1", "VSS", (ring_box[0] + ring_box[2]) // 2, ring_box[1] + 330))
    return dsn, labels

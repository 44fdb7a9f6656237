"""sky130 5 V layout technology"""

import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Rect, Pin, VirtualInstance
from laygo2.object.template import NativeInstanceTemplate, UserDefinedTemplate

from ..kit import kit_root

# Coordinates are integers in nm. The drawing grid is 5 nm.
GRID = 5

# GDS layer map, (name, purpose) to (layer, datatype)
LAYERS = {
    ("dnwell", "drawing"): (64, 18),
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("poly", "res"): (66, 13),
    ("licon1", "drawing"): (66, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "label"): (70, 5),
    ("met3", "pin"): (70, 16),
    ("urpm", "drawing"): (79, 20),
    ("npc", "drawing"): (95, 20),
    ("psdm", "drawing"): (94, 20),
    ("nsdm", "drawing"): (93, 44),
    ("prbndry", "boundary"): (235, 4),
}

# Design rules used by the generators (nm)
RULES = {
    "licon": 170, "licon_space": 170, "tap_licon_enc": 120, "li_licon_enc": 80,
    "mcon": 170, "mcon_space": 190, "met1_mcon_enc": 60,
    "via1": 150, "via1_space": 170, "met1_via1_enc": 85, "met2_via1_enc": 85,
    "via2": 200, "via2_space": 200, "met2_via2_enc": 85, "met3_via2_enc": 65,
    "met1_width": 140, "met2_width": 140, "met3_width": 300, "met3_space": 300,
    "psdm_tap_enc": 125,
    # res_xhigh_po unit segment
    "res_width": 1410, "res_head": 2080, "res_pitch": 1890, "urpm_enc": 200,
    "npc_enc": 95, "res_licon_w": 190, "res_licon_l": 2000,
}

# Kit device cells placed by reference
NPN_CELL = "sky130_fd_pr__rf_npn_05v5_W1p00L1p00"
NPN_SIZE = 8620
# Metal1 terminals of the NPN cell, relative to its origin
NPN_EMITTER = ((3805, 3805), (4815, 4815))
NPN_BASE_RING = ((2660, 2660), (5960, 5960), 290)
NPN_COLLECTOR_RING = ((650, 650), (7970, 7970), 290)
# Deep n-well spacing (dnwell.3) sets the unit pitch: 7.82 um well plus 6.3 um
NPN_PITCH = 14120


def kit_gds(kit="sky130A"):
    path = kit_root(kit) / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"
    if not path.is_file():
        raise RuntimeError(f"kit device library missing: {path}")
    return path


def snap(value):
    return int(round(value / GRID)) * GRID


def rect(layer, x0, y0, x1, y1, netname=None):
    return Rect(xy=np.array([[snap(x0), snap(y0)], [snap(x1), snap(y1)]]),
                layer=list(layer if len(layer) == 2 else (layer, "drawing")),
                netname=netname)


def layer(name, purpose="drawing"):
    return [name, purpose]


# placement grid of the NPN array
def npn_grid():
    gx = OneDimGrid(name="npn_x", scope=[0, NPN_PITCH], elements=[0])
    gy = OneDimGrid(name="npn_y", scope=[0, NPN_PITCH], elements=[0])
    return PlacementGrid(name="npn_placement", vgrid=gx, hgrid=gy)


# placement grid of the resistor row
def res_grid():
    pitch = RULES["res_pitch"]
    gx = OneDimGrid(name="res_x", scope=[0, pitch], elements=[0])
    gy = OneDimGrid(name="res_y", scope=[0, pitch], elements=[0])
    return PlacementGrid(name="res_placement", vgrid=gx, hgrid=gy)


def npn_template():
    size = NPN_SIZE
    pins = {
        "E": Pin(xy=np.array(NPN_EMITTER), layer=layer("met1", "pin"), netname="E"),
        "B": Pin(xy=np.array(NPN_BASE_RING[:2]), layer=layer("met1", "pin"), netname="B"),
        "C": Pin(xy=np.array(NPN_COLLECTOR_RING[:2]), layer=layer("met1", "pin"), netname="C"),
    }
    return NativeInstanceTemplate(libname="sky130_fd_pr", cellname=NPN_CELL,
                                  bbox=np.array([[0, 0], [size, size]]), pins=pins)


# contact and via rows
def cut_row(cut, x0, y0, x1, y1, size, space):
    """Fill a box with a centred array of square cuts."""
    shapes = []
    pitch = size + space
    nx = max(1, (x1 - x0 + space) // pitch)
    ny = max(1, (y1 - y0 + space) // pitch)
    sx = x0 + ((x1 - x0) - (nx * pitch - space)) // 2
    sy = y0 + ((y1 - y0) - (ny * pitch - space)) // 2
    for i in range(nx):
        for j in range(ny):
            cx = snap(sx + i * pitch)
            cy = snap(sy + j * pitch)
            shapes.append(rect(cut, cx, cy, cx + size, cy + size))
    return shapes


def ring_shapes(x0, y0, x1, y1, width):
    """Four boxes of one layer forming a closed ring."""
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]


def guard_ring(x0, y0, x1, y1, netname="VSS"):
    """Substrate tap ring with local interconnect and metal1, outer edge at the box."""
    shapes = []
    enc = RULES["psdm_tap_enc"]
    tap_w = RULES["licon"] + 2 * RULES["tap_licon_enc"]
    tx0, ty0, tx1, ty1 = x0 + enc, y0 + enc, x1 - enc, y1 - enc
    for box in ring_shapes(x0, y0, x1, y1, tap_w + 2 * enc):
        shapes.append(rect("psdm", *box))
    for box in ring_shapes(tx0, ty0, tx1, ty1, tap_w):
        shapes.append(rect("tap", *box))
        shapes.append(rect("li1", *box))
        shapes.append(rect("met1", *box, netname=netname))
    # contacts along each side, kept clear of the corners
    lic, lsp = RULES["licon"], RULES["licon_space"]
    mc, msp = RULES["mcon"], RULES["mcon_space"]
    c = RULES["tap_licon_enc"]
    sides = [(tx0 + tap_w, ty0 + c, tx1 - tap_w, ty0 + c + lic),
             (tx0 + tap_w, ty1 - c - lic, tx1 - tap_w, ty1 - c),
             (tx0 + c, ty0 + tap_w, tx0 + c + lic, ty1 - tap_w),
             (tx1 - c - lic, ty0 + tap_w, tx1 - c, ty1 - tap_w)]
    for sx0, sy0, sx1, sy1 in sides:
        shapes += cut_row("licon1", sx0, sy0, sx1, sy1, lic, lsp)
        shapes += cut_row("mcon", sx0, sy0, sx1, sy1, mc, msp)
    return shapes


def guard_ring_template():
    def bbox(params):
        return np.array([[0, 0], [params["width"], params["height"]]])

    def pins(params):
        w = RULES["licon"] + 2 * RULES["tap_licon_enc"]
        return {"VSS": Pin(xy=np.array([[0, 0], [params["width"], w]]),
                           layer=layer("met1", "pin"), netname="VSS")}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"s{i}": s for i, s in enumerate(
            guard_ring(0, 0, params["width"], params["height"]))}
        return VirtualInstance(name=name, libname="gravel", cellname="guard_ring",
                               xy=np.array([0, 0]), native_elements=elements,
                               transform=transform, pins=pins(params))

    return UserDefinedTemplate(name="guard_ring", bbox_func=bbox, pins_func=pins,
                               generate_func=generate)


def res_segment(x0, y0, length):
    """One res_xhigh_po segment 1.41 um wide, body from y0 to y0 + length."""
    w, head = RULES["res_width"], RULES["res_head"]
    y1 = y0 + length
    shapes = [rect("poly", x0, y0 - head, x0 + w, y1 + head),
              rect(("poly", "res"), x0, y0, x0 + w, y1),
              rect("npc", x0 - RULES["npc_enc"], y0 - head - RULES["npc_enc"],
                   x0 + w + RULES["npc_enc"], y1 + head + RULES["npc_enc"])]
    # heads: two contact slots, local interconnect, mcon and metal1 each
    lw, ll = RULES["res_licon_w"], RULES["res_licon_l"]
    for bottom in (True, False):
        sy0 = y0 - ll if bottom else y1
        for sx in (x0 + 255, x0 + w - 255 - lw):
            shapes.append(rect("licon1", sx, sy0, sx + lw, sy0 + ll))
        if bottom:
            shapes.append(rect("li1", x0, y0 - head, x0 + w, y0 + 80))
        else:
            shapes.append(rect("li1", x0, y1 - 80, x0 + w, y1 + head))
    for mx0, my0, mx1, my1 in res_head_boxes(x0, y0, length):
        shapes.append(rect("met1", mx0, my0, mx1, my1))
        shapes += cut_row("mcon", mx0 + 30, my0 + 60, mx1 - 30, my1 - 60,
                          RULES["mcon"], RULES["mcon_space"])
    return shapes


def res_head_boxes(x0, y0, length):
    """Metal1 boxes of the bottom and top heads of a segment."""
    w, head = RULES["res_width"], RULES["res_head"]
    y1 = y0 + length
    return ((x0 + 50, y0 - head + 30, x0 + w - 50, y0 + 55),
            (x0 + 50, y1 - 55, x0 + w - 50, y1 + head - 30))


def res_template():
    def bbox(params):
        return np.array([[0, -RULES["res_head"]],
                         [RULES["res_width"], params["length"] + RULES["res_head"]]])

    def pins(params):
        bottom, top = res_head_boxes(0, 0, params["length"])
        return {"R0": Pin(xy=np.array([bottom[:2], bottom[2:]]), layer=layer("met1", "pin"), netname="R0"),
                "R1": Pin(xy=np.array([top[:2], top[2:]]), layer=layer("met1", "pin"), netname="R1")}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"s{i}": s for i, s in enumerate(res_segment(0, 0, params["length"]))}
        return VirtualInstance(name=name, libname="gravel", cellname="res_xhigh_po_unit",
                               xy=np.array([0, 0]), native_elements=elements,
                               transform=transform, pins=pins(params))

    return UserDefinedTemplate(name="res_xhigh_po_unit", bbox_func=bbox, pins_func=pins,
                               generate_func=generate)

"""Layout check of the bandgap cells"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .npn_array import PORTS
from .tech import GRID, LAYERS, NPN_CELL, NPN_EMITTER

GDS_HEADER = b"\x00\x06\x00\x02"
METALS = ("met1", "via", "met2", "via2", "met3")
LABELS = {"met1": ("met1", "label"), "met3": ("met3", "label")}
# N = 24: one Q1 unit against 24 Q2 units
Q1_UNITS = 1
Q2_UNITS = 24


@dataclass
class Result:
    name: str
    lines: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def note(self, text):
        self.lines.append(f"{self.name}: {text}")

    def miss(self, text):
        self.misses.append(f"{self.name}: {text}")
        self.lines.append(f"{self.name}: MISS {text}")


def _index(layout, name, purpose="drawing"):
    return layout.layer(*LAYERS[(name, purpose)])


def _um(value):
    return f"{value / 1000:.3f}"


# connectivity
def trace(layout, top):
    """Extract the metal nets of the flattened cell, named by the port labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(_index(layout, name), name) for name in METALS}
    for name in METALS:
        l2n.connect(layers[name])
    for lower, upper in zip(METALS, METALS[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, key in LABELS.items():
        texts = l2n.make_text_layer(_index(layout, *key), f"{name}_label")
        l2n.connect(layers[name], texts)
    l2n.extract_netlist()

    # collect the metal1 of every net once
    circuit = l2n.netlist().top_circuit()
    metal1 = []
    for net in circuit.each_net():
        region = l2n.shapes_of_net(net, layers["met1"], True)
        if not region.is_empty():
            metal1.append((net.name or net.expanded_name(), region))
    return metal1


def probe(metal1, area):
    """Names of the nets whose metal1 overlaps the area."""
    return sorted({name for name, region in metal1 if not (region & area).is_empty()})


# guard ring
def check_ring(layout, top, boxes, what, metal1, result):
    """Confirm a closed tap ring of the top cell around every box and its metal on VSS."""
    # Take the tap of the top cell only, because the kit NPN cells hold tap rings of their own.
    tap = kdb.Region(top.shapes(_index(layout, "tap"))).merged()
    inside = kdb.Region()
    for box in boxes:
        inside.insert(box)

    ring = None
    holes = 0
    for polygon in tap.each():
        for h in range(polygon.holes()):
            holes += 1
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(h))))
            if (inside - hole).is_empty():
                ring = kdb.Region(polygon)

    if tap.is_empty():
        result.miss("guard ring missing, the top cell holds no tap")
    elif holes == 0:
        result.miss("guard ring open, the tap of the top cell holds no closed ring")
    elif ring is None:
        result.miss(f"guard ring does not enclose every {what}")
    else:
        result.note(f"guard ring closed around {len(boxes)} {what}s")

    # probe the ring metal
    names = probe(metal1, ring if ring is not None else tap)
    if names == ["VSS"]:
        result.note("guard ring metal on VSS")
    else:
        result.miss(f"guard ring metal not on VSS alone (nets: {', '.join(names) or 'none'})")


def report_area(top, result):
    box = top.dbbox()
    result.note(f"area {box.area():.1f} um2 ({box.width():.3f} x {box.height():.3f} um)")


# npn_array
def check_npn(layout, top, result):
    metal1 = trace(layout, top)
    kit = layout.cell(NPN_CELL)
    units = []
    if kit is not None:
        walk = kdb.RecursiveInstanceIterator(layout, top)
        walk.targets = [kit.cell_index()]
        while not walk.at_end():
            units.append(walk.trans() * walk.inst_trans())
            walk.next()

    # sort the units by the net of their emitter
    boxes = [kit.bbox().transformed(trans) for trans in units]
    emitter = kdb.Box(*NPN_EMITTER[0], *NPN_EMITTER[1])
    q1, q2 = [], []
    for trans, box in zip(units, boxes):
        names = probe(metal1, kdb.Region(emitter.transformed(trans)))
        if names == ["E1"]:
            q1.append(box)
        elif names == ["E2"]:
            q2.append(box)
        else:
            state = "on net" if any(name in PORTS for name in names) else "on no named net"
            found = ", ".join(names) or "no metal1"
            result.miss(f"unit at ({_um(box.left)}, {_um(box.bottom)}) um has its emitter {state} ({found})")
    result.note(f"units {len(units)}, Q1 {len(q1)} on E1, Q2 {len(q2)} on E2")
    if len(q1) != Q1_UNITS or len(q2) != Q2_UNITS:
        result.miss(f"expected {Q1_UNITS} Q1 and {Q2_UNITS} Q2 units, found {len(q1)} and {len(q2)}")

    # compare centres at twice their value, to keep them integer
    if len(q1) == 1 and q2:
        qx, qy = q1[0].left + q1[0].right, q1[0].bottom + q1[0].top
        array = kdb.Box()
        for box in boxes:
            array += box
        dx, dy = array.left + array.right - qx, array.bottom + array.top - qy
        offset = math.hypot(dx, dy) / 2
        text = f"Q1 centre offset from the array centre {offset:.2f} nm (limit {GRID} nm)"
        if dx * dx + dy * dy <= (2 * GRID) ** 2:
            result.note(text)
        else:
            result.miss(text)

        n = len(q2)
        dx = sum(box.left + box.right for box in q2) - n * qx
        dy = sum(box.bottom + box.top for box in q2) - n * qy
        offset = math.hypot(dx, dy) / (2 * n)
        text = f"Q2 centroid offset from the Q1 centre {offset:.2f} nm (limit {GRID} nm)"
        if dx * dx + dy * dy <= (2 * GRID * n) ** 2:
            result.note(text)
        else:
            result.miss(text)
    else:
        result.miss("Q1 centre and Q2 centroid undecided without one Q1 and some Q2 units")

    check_ring(layout, top, boxes, "unit", metal1, result)
    report_area(top, result)


# res_array
def check_res(layout, top, result):
    metal1 = trace(layout, top)
    poly = kdb.Region(top.begin_shapes_rec(_index(layout, "poly"))).merged()
    marker = kdb.Region(top.begin_shapes_rec(_index(layout, "poly", "res"))).merged()
    segments = sorted(poly.overlapping(marker).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    if not segments:
        result.miss("no res_xhigh_po segments found")
        report_area(top, result)
        return

    # find the dummies, tied to VSS at both heads
    dummies = []
    for polygon in segments:
        heads = list((kdb.Region(polygon) - marker).each())
        nets = [probe(metal1, kdb.Region(head)) for head in heads]
        dummies.append(len(heads) == 2 and all(names == ["VSS"] for names in nets))
    result.note(f"segments {len(segments)}, dummies {sum(dummies)}")
    for end, index in (("left", 0), ("right", -1)):
        if not dummies[index]:
            box = segments[index].bbox()
            result.miss(f"no dummy at the {end} end, the segment at x = {_um(box.left)} um "
                        "is not tied to VSS at both heads")

    check_ring(layout, top, [p.bbox() for p in segments], "segment", metal1, result)
    report_area(top, result)


CHECKS = {"npn_array": check_npn, "res_array": check_res}


def run_check(name, path):
    """Check one cell's GDS. Any failure to read or check it is a miss."""
    result = Result(name)
    path = Path(path)
    result.note(f"checking {path}")
    try:
        if name not in CHECKS:
            result.miss(f"no layout check for cell {name}")
        elif not path.is_file():
            result.miss(f"GDS file missing: {path}")
        else:
            # refuse anything that is not GDS before KLayout guesses another format
            with path.open("rb") as stream:
                head = stream.read(4)
            if head != GDS_HEADER:
                result.miss(f"{path} is not a GDS stream file")
            else:
                layout = kdb.Layout()
                layout.read(str(path))
                top = layout.cell(name)
                if top is None:
                    result.miss(f"top cell {name} missing from {path}")
                else:
                    CHECKS[name](layout, top, result)
    except Exception as error:
        result.miss(f"check stopped: {type(error).__name__}: {error}".strip())
    result.note("PASS" if not result.misses else f"FAIL, {len(result.misses)} misses")
    return result


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    usage = f"usage: gravel check-layout CELL GDS [CELL GDS ...], CELL one of {', '.join(CHECKS)}"
    if not argv or len(argv) % 2 or any(name not in CHECKS for name in argv[::2]):
        print(usage, file=sys.stderr)
        return 2
    misses = 0
    for name, path in zip(argv[::2], argv[1::2]):
        result = run_check(name, Path(path))
        print("\n".join(result.lines), flush=True)
        misses += len(result.misses)
    print("layout check: " + ("PASS" if misses == 0 else f"FAIL, {misses} misses"))
    return 0 if misses == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())

"""laygo2 design to GDS"""

import klayout.db as kdb
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

from .tech import LAYERS, kit_gds

# laygo2 0.6.9's GDS export stops with "No module named 'gdspy'", and gdspy is
# not part of the project, so designs are written with klayout.db instead.
WRITER = ("laygo2 placement and templates, GDS written by klayout.db because "
          "laygo2.interface.gds.export fails with \"No module named 'gdspy'\"")


def _layer(layout, name):
    key = tuple(name)
    if key not in LAYERS:
        raise KeyError(f"layer {key} has no GDS number")
    return layout.layer(*LAYERS[key])


def _box(xy, dx=0, dy=0):
    (x0, y0), (x1, y1) = xy
    return kdb.Box(int(min(x0, x1)) + dx, int(min(y0, y1)) + dy,
                   int(max(x0, x1)) + dx, int(max(y0, y1)) + dy)


def _kit_cell(layout, name, kit, cache):
    """Copy a kit device cell from the kit library into the layout being written."""
    if name in cache:
        return cache[name]
    source = kdb.Layout()
    source.read(str(kit_gds(kit)))
    if not source.has_cell(name):
        raise RuntimeError(f"kit cell {name} not in {kit_gds(kit)}")
    target = layout.create_cell(name)
    target.copy_tree(source.cell(name))
    cache[name] = target
    return target


def write_gds(design, path, kit="sky130A", labels=()):
    """Write a laygo2 Design to GDS. labels is a list of (layer, text, x, y)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(design.name)
    cache = {}

    def emit(obj, dx=0, dy=0):
        if isinstance(obj, Instance) and obj.transform != "R0":
            raise ValueError(f"instance {obj.name}: only R0 placement is written, not {obj.transform}")
        if isinstance(obj, VirtualInstance):
            ox, oy = (int(v) for v in obj.xy)
            for element in obj.native_elements.values():
                emit(element, dx + ox, dy + oy)
        elif isinstance(obj, Instance):
            cell = _kit_cell(layout, obj.cellname, kit, cache)
            x, y = (int(v) for v in obj.xy)
            top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x + dx, y + dy)))
        elif isinstance(obj, Pin):
            top.shapes(_layer(layout, obj.layer)).insert(_box(obj.xy, dx, dy))
        elif isinstance(obj, Rect):
            top.shapes(_layer(layout, obj.layer)).insert(_box(obj.xy, dx, dy))
        else:
            raise TypeError(f"cannot write {type(obj).__name__}")

    for _, obj in design.items():
        emit(obj)

    # port labels on metal, in the top cell
    for name, text, x, y in labels:
        top.shapes(_layer(layout, (name, "label"))).insert(kdb.Text(text, kdb.Trans(int(x), int(y))))

    # merge each drawn layer of the top cell
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5,):
            continue
        region = kdb.Region(top.shapes(index))
        region.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(region)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path

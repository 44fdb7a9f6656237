"""Bandgap cell layouts"""

import sys
from pathlib import Path

from .. import kit as kits
from . import check, export, npn_array, res_array


def run(kit="sky130A", out=Path("build"), check_cells=True):
    """Draw the bandgap's cells, write their GDS and, unless told not to, run the layout check."""
    try:
        kits.kit_root(kit)
    except (ValueError, RuntimeError) as error:
        print(f"gravel layout: {error}", file=sys.stderr)
        return 2
    gds = out / "gds"
    report = out / "layout" / "bandgap.txt"
    lines = ["bandgap layout report",
             "writer: " + export.WRITER]

    # draw the cells
    cells = {}
    for name, generator in (("npn_array", npn_array.generate), ("res_array", res_array.generate)):
        print(f"drawing {name}", flush=True)
        design, labels = generator(kit=kit)
        cells[name] = export.write_gds(design, gds / f"{name}.gds", kit=kit, labels=labels)
        lines.append(f"{name}: {cells[name]}")

    if not check_cells:
        print("layout check not run (gravel draw)")
        return 0

    # check them
    misses = 0
    for name, path in cells.items():
        result = check.run_check(name, path)
        lines += result.lines
        misses += len(result.misses)
    lines.append("layout check: " + ("PASS" if misses == 0 else f"FAIL, {misses} misses"))
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if misses == 0 else 1

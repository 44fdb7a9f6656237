"""Bandgap cell layouts"""

import sys
from pathlib import Path

from .. import kit as kits
from ..bandgap.design import load_design
from . import check, export, npn_array, res_array


def res_counts(design):
    """Return the res_array generator's arguments for a design point."""
    return dict(re_units=design.re_units, rb_units=design.rb_fixed_units, trim=design.trim_units,
                unit_length=round(design.unit_l * 1000))


def run(kit="sky130A", out=Path("build"), check_cells=True, design_path="designs/bandgap.toml"):
    """Draw the bandgap's cells, write their GDS and, unless told not to, run the layout check."""
    try:
        kits.kit_root(kit)
        design = load_design(design_path, kit)
    except (ValueError, RuntimeError) as error:
        print(f"gravel layout: {error}", file=sys.stderr)
        return 2
    gds = out / "gds"
    report = out / "layout" / "bandgap.txt"
    lines = ["bandgap layout report",
             "writer: " + export.WRITER]

    # draw the cells
    cells = {}
    for name, generator, options in (("npn_array", npn_array.generate, {}),
                                      ("res_array", res_array.generate, res_counts(design))):
        print(f"drawing {name}", flush=True)
        drawn, labels = generator(kit=kit, **options)
        cells[name] = export.write_gds(drawn, gds / f"{name}.gds", kit=kit, labels=labels)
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

"""Layout check tests"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from gravel.bandgap.design import load_design
from gravel.layout import check, export, npn_array, res_array
from gravel.layout.bandgap import res_counts
from gravel.layout.tech import LAYERS, NPN_EMITTER, NPN_PITCH

ROOT = Path(__file__).resolve().parents[1]
DESIGN = load_design(ROOT / "designs" / "bandgap.toml")
RES = res_counts(DESIGN)
SEGMENTS = 2 + DESIGN.re_units + DESIGN.rb_fixed_units + sum(DESIGN.trim_units)


def build(generator, path, **options):
    print(f"drawing {path.name}", flush=True)
    design, labels = generator(**options)
    return export.write_gds(design, path, labels=labels)


def edit_copy(source, target, edit):
    """Write a copy of a GDS after edit(layout, top) has changed it."""
    layout = kdb.Layout()
    layout.read(str(source))
    edit(layout, layout.top_cell())
    layout.write(str(target))
    return target


def checked(name, path):
    result = check.run_check(name, path)
    print("\n".join(result.lines), flush=True)
    return result


def misses_naming(result, words):
    return [miss for miss in result.misses if words in miss]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    return {"npn_array": build(npn_array.generate, folder / "npn_array.gds"),
            "res_array": build(res_array.generate, folder / "res_array.gds", **RES)}


def move_unit(layout, top, x, y, dx, dy):
    """Shift the NPN unit placed at (x, y) by (dx, dy)."""
    found = [inst for inst in top.each_inst() if (inst.trans.disp.x, inst.trans.disp.y) == (x, y)]
    assert len(found) == 1
    found[0].trans = kdb.Trans(x + dx, y + dy)


# clean cells
def test_clean_npn_array_passes(clean):
    result = checked("npn_array", clean["npn_array"])
    assert result.misses == []
    assert any("units 25, Q1 1 on E1, Q2 24 on E2" in line for line in result.lines)
    assert any("area" in line for line in result.lines)


def test_clean_res_array_passes(clean):
    result = checked("res_array", clean["res_array"])
    assert result.misses == []
    assert any(f"segments {SEGMENTS}, dummies 2" in line for line in result.lines)


# guard ring
def test_broken_ring_fails(clean, tmp_path):
    def cut(layout, top):
        tap = layout.layer(*LAYERS[("tap", "drawing")])
        ring = kdb.Region(top.shapes(tap)).bbox()
        middle = ring.center().y
        gap = kdb.Region(kdb.Box(ring.left - 100, middle - 500, ring.left + 1000, middle + 500))
        for key in (("tap", "drawing"), ("li1", "drawing"), ("met1", "drawing")):
            shapes = top.shapes(layout.layer(*LAYERS[key]))
            region = kdb.Region(shapes) - gap
            shapes.clear()
            shapes.insert(region)

    path = edit_copy(clean["npn_array"], tmp_path / "ring_cut.gds", cut)
    result = checked("npn_array", path)
    assert misses_naming(result, "guard ring open")


def test_removed_ring_fails(clean, tmp_path):
    def remove(layout, top):
        for key in (("tap", "drawing"), ("li1", "drawing"), ("met1", "drawing")):
            top.shapes(layout.layer(*LAYERS[key])).clear()

    path = edit_copy(clean["npn_array"], tmp_path / "ring_removed.gds", remove)
    result = checked("npn_array", path)
    assert misses_naming(result, "guard ring missing")
    assert misses_naming(result, "guard ring metal not on VSS")


# unit count and emitter nets
def test_removed_unit_fails(clean, tmp_path):
    def remove(layout, top):
        found = [inst for inst in top.each_inst() if inst.trans.disp == kdb.Vector(0, 0)]
        assert len(found) == 1
        found[0].delete()

    path = edit_copy(clean["npn_array"], tmp_path / "unit_removed.gds", remove)
    result = checked("npn_array", path)
    assert misses_naming(result, "expected 1 Q1 and 24 Q2 units, found 1 and 23")


def test_floating_emitter_fails(clean, tmp_path):
    def cut(layout, top):
        x0, y0 = NPN_EMITTER[0]
        x1, y1 = NPN_EMITTER[1]
        shapes = top.shapes(layout.layer(*LAYERS[("via", "drawing")]))
        emitter = kdb.Box(x0 + NPN_PITCH, y0 + NPN_PITCH, x1 + NPN_PITCH, y1 + NPN_PITCH)
        for shape in [s for s in shapes.each() if s.bbox().overlaps(emitter)]:
            shapes.erase(shape)

    path = edit_copy(clean["npn_array"], tmp_path / "emitter_open.gds", cut)
    result = checked("npn_array", path)
    assert misses_naming(result, "(14.120, 14.120) um has its emitter on no named net")
    assert misses_naming(result, "found 1 and 23")


# centre and centroid
def test_moved_q1_fails_centre(tmp_path):
    pattern = ("BBBBB", "BBBBB", "BABBB", "BBBBB", "BBBBB")
    path = build(npn_array.generate, tmp_path / "npn_array.gds", pattern=pattern)
    result = checked("npn_array", path)
    assert misses_naming(result, "Q1 centre offset")


@pytest.mark.parametrize("move, passes", [(120, True), (125, False)])
def test_q2_centroid_limit(clean, tmp_path, move, passes):
    # Move an inner Q2 unit, so the array outline stays put and the centroid shifts by move / 24.
    path = edit_copy(clean["npn_array"], tmp_path / f"q2_{move}.gds",
                     lambda layout, top: move_unit(layout, top, NPN_PITCH, NPN_PITCH, move, 0))
    result = checked("npn_array", path)
    assert bool(misses_naming(result, "Q2 centroid")) != passes
    assert (result.misses == []) == passes


@pytest.mark.parametrize("move, passes", [((5, 0), True), ((10, 0), False), ((0, -5), True), ((0, -10), False)],
                         ids=["x5", "x10", "y5", "y10"])
def test_q1_centre_limit(clean, tmp_path, move, passes):
    path = edit_copy(clean["npn_array"], tmp_path / "q1_moved.gds",
                     lambda layout, top: move_unit(layout, top, 2 * NPN_PITCH, 2 * NPN_PITCH, *move))
    result = checked("npn_array", path)
    assert bool(misses_naming(result, "Q1 centre offset")) != passes
    assert (result.misses == []) == passes


# dummies
def test_no_dummies_fails(tmp_path):
    path = build(res_array.generate, tmp_path / "res_array.gds", dummies=0, **RES)
    result = checked("res_array", path)
    assert misses_naming(result, "no dummy at the left end")
    assert misses_naming(result, "no dummy at the right end")


def test_right_dummy_removed_fails(clean, tmp_path):
    def remove(layout, top):
        keys = [("poly", "drawing"), ("poly", "res")]
        poly = kdb.Region(top.shapes(layout.layer(*LAYERS[keys[0]])))
        edge = max(polygon.bbox().left for polygon in poly.each())
        for key in keys:
            shapes = top.shapes(layout.layer(*LAYERS[key]))
            for shape in [s for s in shapes.each() if s.bbox().left >= edge]:
                shapes.erase(shape)

    path = edit_copy(clean["res_array"], tmp_path / "right_dummy.gds", remove)
    result = checked("res_array", path)
    assert any(f"segments {SEGMENTS - 1}, dummies 1" in line for line in result.lines)
    assert misses_naming(result, "no dummy at the right end")
    assert not misses_naming(result, "no dummy at the left end")


# unreadable files
def test_missing_file_fails(tmp_path):
    result = checked("npn_array", tmp_path / "absent.gds")
    assert misses_naming(result, "missing")


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "npn_array.gds"
    path.write_bytes(os.urandom(4096))
    result = checked("npn_array", path)
    assert result.misses


def test_truncated_gds_fails(clean, tmp_path):
    data = clean["res_array"].read_bytes()
    path = tmp_path / "res_array.gds"
    path.write_bytes(data[: len(data) // 2])
    result = checked("res_array", path)
    assert misses_naming(result, "check stopped")


def test_wrong_top_cell_fails(clean):
    result = checked("res_array", clean["npn_array"])
    assert misses_naming(result, "top cell res_array missing")


# command line
def test_main_exit_codes(clean, tmp_path):
    print("running check.main", flush=True)
    assert check.main(["npn_array", str(clean["npn_array"]), "res_array", str(clean["res_array"])]) == 0
    assert check.main(["npn_array", str(tmp_path / "absent.gds")]) == 1
    assert check.main(["npn_array"]) == 2
    assert check.main(["inverter", str(clean["npn_array"])]) == 2
    assert check.main([]) == 2


def test_unknown_kit_refused(tmp_path):
    print("drawing with kit nokit", flush=True)
    with pytest.raises(ValueError):
        npn_array.generate(kit="nokit")
    with pytest.raises(ValueError):
        res_array.generate(kit="nokit", **RES)
    command = [sys.executable, "-m", "gravel", "layout", "bandgap", "--kit", "nokit", "--out", str(tmp_path)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stderr.strip(), flush=True)
    assert run.returncode != 0
    assert not (tmp_path / "gds").exists()


def test_second_q1_refused():
    print("pattern with two Q1 units")
    with pytest.raises(ValueError):
        npn_array.generate(pattern=("BBBBB", "BBBBB", "BAABB", "BBBBB", "BBBBB"))


def test_turned_instance_refused(tmp_path):
    print("NPN unit turned by 90 degrees")
    design, labels = npn_array.generate()
    for _, obj in design.items():
        if getattr(obj, "cellname", None) == "sky130_fd_pr__rf_npn_05v5_W1p00L1p00":
            obj.transform = "R90"
            break
    with pytest.raises(ValueError):
        export.write_gds(design, tmp_path / "turned.gds", labels=labels)

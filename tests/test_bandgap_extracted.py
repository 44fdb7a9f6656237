"""Bandgap benches on a copy in the form of an extraction"""

import os
import re
import subprocess
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from extracted import (CELL, LABELLED, ROOT, SOURCES, compare_runs, copy_config, read_subcircuits,
                       renamed_cell, write_copy)
from gravel.kit import model_lib
from gravel.spice import read_raw

PORTS = ("VDD", "VSS", "VREF", "TRIM3", "TRIM2", "TRIM1", "TRIM0")
KIT = re.compile(r"^(x\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)(.*)$", re.I)
SPEC = Path(os.environ.get("GRAVEL_REFERENCE", "build/signoff/bandgap/spec"))
COPY_DIR = ROOT / "build" / "extracted" / "copy"

# Operating point: tt, 27 °C, 3.3 V, code 1000
VDD = 3.3
CODE = {"TRIM3": VDD, "TRIM2": 0.0, "TRIM1": 0.0, "TRIM0": 0.0}
OP_TOLERANCE = 1e-6

# Working point: collectors within this of each other, VREF above this
APART_MAX = 0.01
VREF_MIN = 0.3


def sources():
    return [(ROOT / path).read_text() for path in SOURCES]


@pytest.fixture(scope="module")
def copy():
    print(f"copy of {', '.join(SOURCES)}", flush=True)
    return renamed_cell(sources())


def sections(text):
    """Return {lower-case subcircuit: [(instance, [nets], model, parameters)]} of a plain netlist."""
    found, inside = {}, None
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0].startswith("*"):
            continue
        if parts[0].lower() == ".subckt":
            inside = found.setdefault(parts[1].lower(), [])
        elif parts[0].lower() == ".ends":
            inside = None
        elif inside is not None:
            plain = [part for part in parts if "=" not in part]
            inside.append((plain[0].lower(), [net.lower() for net in plain[1:-1]], plain[-1],
                           tuple(part for part in parts if "=" in part)))
    return found


def source_devices():
    """Return {dotted instance: (model, [dotted nets], parameters)} of the committed hierarchy, walked as
    ngspice names it."""
    cells = sections("\n".join(sources()))
    heads = {}
    for text in sources():
        for name, *ports in re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text):
            heads[name.lower()] = ports[0].lower().split()
    found = {}

    def walk(name, nets, path):
        for instance, pins, model, values in cells[name]:
            mapped = [nets.get(pin, path + pin) for pin in pins]
            if model.lower() in cells:
                walk(model.lower(), dict(zip(heads[model.lower()], mapped)), f"{path}{instance}.")
            else:
                found[path + instance] = (model, mapped, values)

    walk(CELL, {port.lower(): port.lower() for port in PORTS}, "")
    return found


# the copy's form

def test_copy_holds_the_same_kit_devices(copy):
    hierarchy = source_devices()
    flat = sections(copy)[CELL]
    print(f"{len(hierarchy)} kit devices in the hierarchy, {len(flat)} in the copy", flush=True)
    assert all(model.startswith("sky130_fd_pr__") for _, _, model, _ in flat)
    assert Counter(model for model, _, _ in hierarchy.values()) == Counter(model for _, _, model, _ in flat)
    assert Counter((model, values) for model, _, values in hierarchy.values()) == \
        Counter((model, values) for _, _, model, values in flat)


def test_copy_counts_by_the_arrays_instances(copy):
    top, *arrays = sources()
    expected = Counter(match[3] for match in map(KIT.match, top.splitlines()) if match)
    for text in arrays:
        name = re.search(r"(?im)^\.subckt\s+(\S+)", text)[1]
        instances = len(re.findall(rf"(?im)^x\S+\s.*\s{name}\s*$", top))
        units = Counter(match[3] for match in map(KIT.match, text.splitlines()) if match)
        print(f"{name}: {instances} instance of {sum(units.values())} devices", flush=True)
        assert instances == 1
        expected += units
    assert Counter(model for _, _, model, _ in sections(copy)[CELL]) == expected


def test_copy_keeps_the_connectivity(copy):
    hierarchy = source_devices()
    kept = {net.lower() for net in PORTS} | set(LABELLED)
    back = copy.nets
    assert len(set(back.values())) == len(back), "two copy nets map to one source net"
    checked = 0
    for name, nets, model, values in sections(copy)[CELL]:
        source = copy.devices[name]
        old_model, old_nets, old_values = hierarchy.pop(source)
        mapped = [net if net in kept else back[net] for net in nets]
        assert (model, mapped, values) == (old_model, old_nets, old_values), f"{name} stands for {source}"
        checked += 1
    print(f"{checked} devices connected as in the hierarchy", flush=True)
    assert not hierarchy, f"{len(hierarchy)} devices of the hierarchy missing from the copy"


def test_copy_drops_every_source_name(copy):
    texts = sources()
    cells = read_subcircuits(texts)
    names = {cell.lower() for cell in cells}
    for cell in cells.values():
        names |= {device.name.lower() for device in cell.devices}
        names |= {net.lower() for device in cell.devices for net in device.nets}
        names |= {port.lower() for port in cell.ports}
    flat = sections(copy)[CELL]
    used = {name for name, _, _, _ in flat} | {net for _, nets, _, _ in flat for net in nets}
    survivors = (used & names) - {net.lower() for net in PORTS} - set(LABELLED)
    print(f"{len(used)} names in the copy, {len(survivors)} taken from the source", flush=True)
    assert not survivors
    words = {word.lower() for text in texts for word in re.findall(r"\w+", text)}
    assert not (set(copy.nets) | set(copy.devices)) & words
    assert set(LABELLED) <= used
    assert copy.splitlines()[0] == ".subckt bandgap " + " ".join(PORTS)
    assert not re.search(r"(?i)\b(res_array|npn_array)\b", copy)


def test_copy_order_differs_from_the_source(copy):
    numbers = [int(name[3:]) for name in copy.nets]
    order = [int(name[1:]) for name in copy.devices]
    lines = [int(line.split()[0][1:]) for line in copy.splitlines()[1:-1]]
    assert numbers != sorted(numbers)
    assert order != sorted(order)
    assert lines != sorted(lines) and lines != order
    assert renamed_cell(sources()) == copy
    assert renamed_cell(sources(), seed=7) != copy


def test_copy_reads_continuations_comments_and_case():
    top = """* hand-made top
.SUBCKT bandgap VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0
* the mirror
xm1 D1 PG mid Vdd sky130_fd_pr__pfet_g5v0d10v5 $ inline note
+ w = 8.0
* a comment between
+ l=4.0 mult=2
xa mid vref Vss leg ; another note
.ends
"""
    leg = ".subckt leg A B VSS\nxr a inner vss sky130_fd_pr__res_xhigh_po_1p41 l=30.0\nxs INNER b VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01\n.ends leg\n"
    found = renamed_cell([top, leg])
    flat = sections(found)[CELL]
    print(found, flush=True)
    assert len(flat) == 3
    mid = {old: new for new, old in found.nets.items()}
    assert sorted(mid) == ["mid", "xa.inner"]
    mirror = next(line for line in flat if line[2] == "sky130_fd_pr__pfet_g5v0d10v5")
    assert mirror[1] == ["d1", "pg", mid["mid"], "vdd"]
    assert mirror[3] == ("w=8.0", "l=4.0", "mult=2")
    assert "VDD" in found and "Vdd" not in found


def test_copy_reads_one_netlist_of_all_three(copy):
    texts = sources()
    assert renamed_cell(["\n".join(texts)]) == copy
    assert renamed_cell([*texts, "\n".join(texts[1:])]) == copy
    changed = texts[2].replace("xq2_24 C2 B2 E2 VSS", "xq2_24 C2 B2 E1 VSS")
    with pytest.raises(ValueError, match="npn_array is defined twice, in different ways"):
        renamed_cell([*texts, changed])


# refusals

@pytest.mark.parametrize("texts, message", [
    (["\n".join(sources()[1:])], "no .subckt bandgap"),
    ([sources()[0], sources()[1]], "npn_array, which is neither defined nor a kit device"),
    (["\n".join(sources()).replace("VSS npn_array", "VSS unknown_array")], "neither defined nor a kit"),
    ([".subckt bandgap VDD VSS\nxm1 VDD\n.ends\n"], "no nets or no subcircuit"),
    ([".subckt bandgap VDD VSS\nr1 VDD VSS 1k\n.ends\n"], "no subcircuit instance"),
    ([".subckt bandgap VDD VSS\nxm1 VDD VSS sky130_fd_pr__res_xhigh_po_1p41 l=1 stray\n.ends\n"], "a word after"),
    ([".subckt bandgap VDD VSS\nxm1 VDD VSS sky130_fd_pr__res_xhigh_po_1p41 l=1\n"], "has no .ends"),
], ids=["no_bandgap", "npn_array_missing", "undefined", "no_model", "resistor_card", "stray_word", "no_ends"])
def test_copy_refuses(texts, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        renamed_cell(texts)


# operating point on both

def op_deck(cells):
    lines = ["bandgap operating point at code 1000",
             ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".temp 27",
             ".option klu",
             *cells.splitlines(),
             f"vdd vdd 0 {VDD:g}",
             *(f"v{port.lower()} {port.lower()} 0 {level:g}" for port, level in CODE.items()),
             "xdut vdd 0 vref trim3 trim2 trim1 trim0 bandgap",
             ".control",
             "set num_threads=1",
             "op",
             "write op.raw v(vref) " + " ".join(f"v(xdut.{net})" for net in LABELLED),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def run_op(folder, cells):
    """Run the deck in its folder with the project's start-up file; return {net: V}."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nunset ngbehavior\nset num_threads=1\n")
    (folder / "op.sp").write_text(op_deck(cells))
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                         env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "ngspice.out").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, f"ngspice failed in {folder}: {run.stderr[-300:]}"
    traces = read_raw(folder / "op.raw")
    return {net: float(traces[f"v(xdut.{net})" if net != "vref" else "v(vref)"][0]) for net in ("vref", *LABELLED)}


def test_operating_point_matches_the_hierarchy(copy, tmp_path):
    model_lib()
    start = time.monotonic()
    decks = {"hierarchy": "\n".join(sources()), "copy": copy}
    print("operating point at tt, 27 °C, 3.3 V, code 1000: hierarchy and copy", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_op, tmp_path / name, cells) for name, cells in decks.items()}
        found = {name: future.result() for name, future in futures.items()}
    print(f"both runs done in {time.monotonic() - start:.1f} s", flush=True)

    # check both sit at the working point
    for name, volts in found.items():
        print(f"{name}: VREF {volts['vref']:.9f} V, c1 {volts['c1']:.6f} V, c2 {volts['c2']:.6f} V", flush=True)
        assert abs(volts["c1"] - volts["c2"]) < APART_MAX and volts["vref"] > VREF_MIN, f"{name} is off the working point"

    worst = max(abs(found["copy"][net] / found["hierarchy"][net] - 1) for net in found["copy"])
    print(f"worst relative difference {worst:.2e}", flush=True)
    for net, volts in found["hierarchy"].items():
        assert found["copy"][net] == pytest.approx(volts, rel=OP_TOLERANCE), net


# signoff configuration of the copy

def test_copy_config_sets_only_the_schematic(tmp_path):
    copy_path = write_copy(tmp_path / "copy")
    assert copy_path.read_text().startswith("* bandgap: generated by tests/extracted.py")
    inside = ROOT / "build" / "extracted" / "test_config"
    config = copy_config(ROOT, inside / "bandgap.spice", tmp_path / "bandgap.toml")
    before = tomllib.loads((ROOT / "signoff" / "bandgap.toml").read_text())
    after = tomllib.loads(config.read_text())
    entry = next(cell for cell in after["cell"] if cell["name"] == CELL)
    print(f"[[cell]] {CELL}: {entry}", flush=True)
    assert entry.pop("schematic") == "build/extracted/test_config/bandgap.spice"
    assert after == before
    with pytest.raises(ValueError, match="outside the project"):
        copy_config(ROOT, tmp_path / "bandgap.spice", tmp_path / "other.toml")

    # validate it with signoff
    done = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout.strip(), flush=True)
    assert done.returncode == 0, done.stdout + done.stderr


# run comparison

def spec_folder(root, values):
    """Write a spec folder of {bench/run: log text} and return it."""
    for place, text in values.items():
        path = root / place
        path.mkdir(parents=True)
        (path / ("command.log" if place.startswith("cmd") else "run.log")).write_text(text)
    return root


SUPPLY = "Circuit: * run at tt\nidd_ua = 8.5234050973e+00\nvref_v = 6.0015016779e-01\n"
WP = "Warning: Model issue on line 39 :\nwp: code 1000 at 8 apart 1.2e-06 ratio 1.1 wild 0 tries 1\nwp_ok = 1\n"


@pytest.mark.parametrize("swap", [False, True], ids=["reference_first", "copy_first"])
def test_compare_runs(tmp_path, swap):
    base = {"supply/tt_temp_27_vdd_3.3": SUPPLY, "wp/tt": WP, "cmd/tt": "dc: vref 0.6\nsigma = 0.004\n"}
    same = spec_folder(tmp_path / "same", base)
    moved = spec_folder(tmp_path / "moved", base | {"supply/tt_temp_27_vdd_3.3": SUPPLY.replace("6.0015016779e-01", f"{0.60015016779 * (1 + 2e-6):.10e}"),
                                                     "wp/tt": WP.replace("1.2e-06", "1.2000024e-06").replace("ratio 1.1", "ratio 1.1000022")})
    fewer = spec_folder(tmp_path / "fewer", {key: text for key, text in base.items() if key != "wp/tt"})
    extra = spec_folder(tmp_path / "extra", base | {"wp/tt": WP + "wp: note code 1000 lies off the working point\n"})
    benches = ["supply", "wp", "cmd"]

    def compare(first, second, **options):
        return compare_runs(second, first, benches, **options) if swap else compare_runs(first, second, benches, **options)

    assert compare(same, same) == []
    misses = compare(same, moved)
    print("\n".join(misses), flush=True)
    assert len(misses) == 2
    assert "vref_v" in misses[0] and "ratio" in misses[1]
    assert compare(same, moved, tolerance=3e-6) == []
    misses = compare(same, fewer)
    assert misses == [f"wp/tt: run only {'on the copy' if swap else 'in the reference'}"]
    misses = compare(same, extra)
    assert len(misses) == 1 and "wp: note code # lies off the working point" in misses[0]

    # a count of points solved again is the route's, and goes with the routes
    retried = spec_folder(tmp_path / "retried", base | {"wp/tt": WP + "wp_retried = 3\n"})
    again = spec_folder(tmp_path / "again", base | {"wp/tt": WP + "wp_retried = 5\n"})
    routes = []
    assert compare(retried, again, routes=routes) == []
    assert len(routes) == 1 and "wp_retried" in routes[0]
    assert len(compare(retried, again)) == 1
    assert compare(same, same, prefix="ss") == [f"{bench}: no run at ss on either side" for bench in benches]


# benches on the copy

def reference_runs(spec):
    """Return {bench: [tt runs]} of a signoff spec folder."""
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        tt = sorted(run.name for run in bench.iterdir() if run.is_dir() and run.name.startswith("tt"))
        if tt:
            found[bench.name] = tt
    return found


def config_benches():
    """Return the names of the benches of the sign-off configuration."""
    return [bench["name"] for bench in tomllib.loads((ROOT / "signoff" / "bandgap.toml").read_text())["bench"]]


def simulate(config, benches, out):
    """Run signoff sim on benches at tt with the schematic view, echoing its output."""
    start = time.monotonic()
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--corner", "tt", "--out", str(out)]
    print(" ".join(command), flush=True)
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as done:
        for line in done.stdout:
            print(line.rstrip(), flush=True)
    print(f"signoff sim done in {time.monotonic() - start:.0f} s, exit code {done.returncode}", flush=True)


@pytest.fixture(scope="module")
def copy_runs():
    """Run every bench at tt on the copy, and on the schematic those benches that the reference holds
    at no tt run; return {bench: (reference spec folder, copy spec folder)}."""
    spec = SPEC if SPEC.is_absolute() else ROOT / SPEC
    if not spec.is_dir():
        pytest.fail(f"no reference spec folder at {spec}: run signoff on the schematic first, "
                    "or point GRAVEL_REFERENCE at one")
    benches = config_benches()
    found = reference_runs(spec)
    print("reference runs at tt: " + "; ".join(f"{bench} {len(runs)}" for bench, runs in found.items()), flush=True)

    # write the copy and its configuration
    copy_path = write_copy(COPY_DIR)
    config = copy_config(ROOT, copy_path, COPY_DIR / "bandgap.toml")
    out = COPY_DIR / "signoff"
    print(f"copy {copy_path.relative_to(ROOT)}, configuration {config.relative_to(ROOT)}", flush=True)

    # run on the schematic at tt the benches whose rows hold other corners
    missing = [bench for bench in benches if bench not in found]
    if missing:
        simulate("signoff/bandgap.toml", missing, COPY_DIR / "reference")

    # run every bench on the copy
    simulate(config.relative_to(ROOT), benches, out)

    # check the copy stood in for the cell
    logs = sorted((out / "spec").glob("*/*/cells.spice"))
    assert logs, "signoff wrote no run folder"
    for path in logs:
        assert not re.search(r"(?i)\b(res_array|npn_array)\b", path.read_text()), f"{path} holds the hierarchy"
    return {bench: (COPY_DIR / "reference" / "spec" if bench in missing else spec, out / "spec") for bench in benches}


# Runs at tt of each bench, by the start of their folder names: the supply bench's five crossings of
# temperature and VDD in one case, each supply of the temperature benches in a case of its own
RUNS = [("supply", "tt"), ("wp", "tt"), ("release", "tt"), ("leak", "tt"), ("tc", "tt_vdd_3.0"),
        ("tc", "tt_vdd_3.6"), ("tc_card", "tt_vdd_3.0"), ("tc_card", "tt_vdd_3.6")]

# Tolerance of the figures of the temperature benches: they solve at reltol 1e-5, and a point that
# ngspice reaches from another starting point on the copy, whose devices come in another order, agrees
# to that. Every other bench is held to 1e-6.
TOLERANCE = {"tc": 1e-5, "tc_card": 1e-5}

# Listed misses (gravel:test:extracted_route in signoff/pending): on the copy, whose devices come in
# another order, ngspice takes another route to some points. Every try of a bench that prints a figure
# solves the same circuit, so such points agree within the bench's tolerance, but a route through gmin
# stepping can still log the kit resistor's overflow, which voids the run. The working-point bench
# still retries at other gmin values and solves at ngspice's reltol of 1e-3.
ROUTE_MISSES = {
    ("wp", "tt"): "the copy reaches 13 points by later tries against 18 on the schematic, and points solved on "
                  "the same try agree only to about 1e-4, inside the bench's reltol of 1e-3 (the collectors "
                  "0.341942 against 0.341982 mV apart at code 1001), past the 1e-6 that the comparison holds; "
                  "wp_ok 1 on both",
    ("tc_card", "tt_vdd_3.6"): "the copy's sweep kept to another state from -35 °C up; the whole sweep by the "
                               "itl2 route took one point back and a sweep of VDD from zero the other 32, but "
                               "gmin stepping in one of those tries logged the kit resistor's overflow (out of "
                               "range for ^), so the run is voided although every point ends on the working "
                               "point; the schematic's run prints 26.09 ppm/°C",
}


def case(bench, prefix):
    marks = []
    if (bench, prefix) in ROUTE_MISSES:
        marks = [pytest.mark.xfail(strict=True, reason="listed miss gravel:test:extracted_route: "
                                   + ROUTE_MISSES[bench, prefix])]
    return pytest.param(bench, prefix, marks=marks, id=f"{bench}-{prefix}")


@pytest.mark.extracted
@pytest.mark.parametrize("bench, prefix", [case(bench, prefix) for bench, prefix in RUNS])
def test_bench_on_the_copy_matches_the_schematic(copy_runs, bench, prefix):
    reference, copied = copy_runs[bench]
    routes = []
    misses = compare_runs(reference, copied, [bench], prefix=prefix, routes=routes,
                          tolerance=TOLERANCE.get(bench, 1e-6))
    for line in routes:
        print(f"another route: {line}", flush=True)
    for miss in misses:
        print(miss, flush=True)
    print(f"{bench} {prefix}: {len(misses)} misses, {len(routes)} points solved on another try", flush=True)
    assert not misses, "\n".join(misses[:40])


@pytest.mark.extracted
def test_every_run_is_compared(copy_runs):
    for bench, (reference, copied) in copy_runs.items():
        for folder in (reference, copied):
            names = sorted(path.name for path in (folder / bench).iterdir() if path.is_dir() and path.name.startswith("tt"))
            assert names, f"{bench}: no run at tt in {folder}"
            for name in names:
                assert any(run == bench and name.startswith(prefix) for run, prefix in RUNS), \
                    f"{bench}/{name} is not compared"

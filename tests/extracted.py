"""Bandgap copy in the form of an extraction"""

import math
import random
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gravel.bandgap.emit import LABELLED

ROOT = Path(__file__).resolve().parents[1]
CELL = "bandgap"
SOURCES = ("cells/bandgap.spice", "cells/res_array.spice", "cells/npn_array.spice")
CONFIG = "signoff/bandgap.toml"
KIT = "sky130_fd_pr__"


# Nets that ngspice holds global in every subcircuit
GROUND = ("0", "gnd")

# A word of a SPICE line, with quoted and braced expressions kept whole
WORD = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{])+""")
NET = re.compile(r"""[^\s'"{}=]+""")

# Logs of a signoff run folder that hold figures
LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Take point lines only under a lower-case prefix: ngspice's own messages (Warning:, Note:) start with a
# capital, and name nodes that differ between the copy and the hierarchy.
POINT = re.compile(r"^([a-z][a-z0-9_]*):((?:[ \t]+[^\s:=()]+)+)[ \t]*$")

# Point-line numbers closer than this, in V, A or the bench's own units, are equal
POINT_FLOOR = 1e-9

# Words of a point line that are bookkeeping, not figures: the raw file and row of its solution,
# which count the analyses run before it
BOOKKEEPING = re.compile(r" raw \S+ row \S+")

# Figures that count the points solved again, which depend on the route ngspice takes, not on the cell
ROUTE_FIGURES = ("tc_retried", "wp_retried")


@dataclass
class Device:
    name: str
    nets: list
    model: str
    values: list


@dataclass
class Subcircuit:
    name: str
    ports: list
    values: list
    devices: list = field(default_factory=list)


class Copy(str):
    """The copy's text; nets and devices map its names back to the source's, in ngspice's dotted form."""

    nets: dict
    devices: dict


def logical_lines(text):
    """Return the lines that ngspice reads: comments dropped, continuations joined, control blocks left out."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$|;.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    kept, control = [], False
    for line in lines:
        card = line.split()[0].lower()
        if card == ".control":
            control = True
        elif card == ".endc":
            control = False
        elif not control:
            kept.append(line)
    return kept


def words(line):
    found = WORD.findall(re.sub(r"\s*=\s*", "=", line))
    return [word for word in found if word.lower() != "params:"]


def parse_device(line, where):
    """Return the Device of an instance line, refusing any other element and any line out of form."""
    parts = words(line)
    if not parts[0].lower().startswith("x"):
        raise ValueError(f"{where}: {line!r} is no subcircuit instance; the kit gives its devices as subcircuits")
    named = next((k for k, word in enumerate(parts) if "=" in word), len(parts))
    plain, values = parts[:named], parts[named:]
    if len(plain) < 3:
        raise ValueError(f"{where}: {line!r} has no nets or no subcircuit")
    if any("=" not in word for word in values):
        raise ValueError(f"{where}: {line!r} has a word after its parameters")
    if not all(NET.fullmatch(net) for net in plain[1:]):
        raise ValueError(f"{where}: {line!r} has an expression where a net or a subcircuit belongs")
    return Device(plain[0], plain[1:-1], plain[-1], values)


def read_subcircuits(texts):
    """Return {lower-case name: Subcircuit} of every definition in the texts.

    A subcircuit defined twice must be defined the same way both times, as when signoff hands the cells
    once more in a bench's netlist."""
    found = {}
    for number, text in enumerate(texts, 1):
        inside = None
        for line in logical_lines(text):
            parts = words(line)
            card = parts[0].lower()
            where = f"netlist {number}" + (f", .subckt {inside.name}" if inside else "")
            if card == ".subckt":
                if inside:
                    raise ValueError(f"{where}: a .subckt inside another is not read")
                if len(parts) < 2:
                    raise ValueError(f"{where}: .subckt without a name")
                inside = Subcircuit(parts[1], [w for w in parts[2:] if "=" not in w], [w for w in parts[2:] if "=" in w])
            elif card == ".ends":
                if not inside:
                    raise ValueError(f"{where}: .ends without a .subckt")
                key = inside.name.lower()
                if key in found and found[key] != inside:
                    raise ValueError(f"{inside.name} is defined twice, in different ways")
                found[key] = inside
                inside = None
            elif inside and card.startswith("."):
                raise ValueError(f"{where}: {parts[0]} inside a subcircuit can't be carried into the copy")
            elif inside:
                inside.devices.append(parse_device(line, where))
        if inside:
            raise ValueError(f"netlist {number}: .subckt {inside.name} has no .ends")
    return found


def flatten(cells, name=CELL):
    """Return [(dotted instance, [dotted nets], model, values)] of the kit devices under one subcircuit.

    A net inside an instance xr is xr.net, as ngspice names it; the top cell's nets are bare."""
    if name.lower() not in cells:
        raise ValueError(f"no .subckt {name} in the netlists")
    found = []

    def expand(cell, nets, path, chain):
        for device in cell.devices:
            local = [net.lower() for net in device.nets]
            mapped = [net if net in GROUND else nets.get(net, path + net) for net in local]
            key = device.model.lower()
            if key.startswith(KIT):
                found.append((path + device.name.lower(), mapped, device.model, device.values))
                continue
            if key not in cells:
                raise ValueError(f"{device.name} in {cell.name} is an instance of {device.model}, "
                                 "which is neither defined nor a kit device")
            if key in chain:
                raise ValueError(f"{device.model} holds itself")
            below = cells[key]
            if device.values or below.values:
                raise ValueError(f"{device.name} in {cell.name}: the copy can't carry parameters into {below.name}")
            if len(mapped) != len(below.ports):
                raise ValueError(f"{device.name} in {cell.name} gives {len(mapped)} nets to {below.name}, "
                                 f"which has {len(below.ports)} ports")
            ports = dict(zip((port.lower() for port in below.ports), mapped))
            expand(below, ports, f"{path}{device.name.lower()}.", (*chain, key))

    top = cells[name.lower()]
    expand(top, {port.lower(): port.lower() for port in top.ports}, "", (name.lower(),))
    return found


def fresh_names(prefix, count, taken):
    """Return count names prefix1, prefix2, ... that are not among the taken words."""
    names, number = [], 0
    while len(names) < count:
        number += 1
        if f"{prefix}{number}" not in taken:
            names.append(f"{prefix}{number}")
    return names


def shuffled(items, rng):
    """Return the items in a random order, never the one given."""
    items = list(items)
    order = items[:]
    rng.shuffle(order)
    if len(items) > 1 and order == items:
        order = order[1:] + order[:1]
    return order


def renamed_cell(texts, seed=28):
    """Return the flat bandgap subcircuit with new device and net names, as an extraction would give it.

    The ports and the labelled nets keep their names; the result's nets and devices attributes map the new
    names back to the source's."""
    cells = read_subcircuits(texts)
    devices = flatten(cells)
    top = cells[CELL]
    ports = {port.lower(): port for port in top.ports}
    kept = {**{net: net for net in GROUND}, **{net: net for net in LABELLED}, **ports}
    taken = {word.lower() for text in texts for word in re.findall(r"\w+", text)}
    rng = random.Random(seed)

    # rename the inner nets
    inner = list(dict.fromkeys(net for _, nets, _, _ in devices for net in nets if net not in kept))
    net_names = dict(zip(inner, shuffled(fresh_names("net", len(inner), taken), rng)))

    # rename the devices, and write them in another order
    device_names = shuffled(fresh_names("x", len(devices), taken), rng)
    lines = []
    for new, (_, nets, model, values) in zip(device_names, devices):
        lines.append(" ".join([new, *(kept.get(net) or net_names[net] for net in nets), model, *values]))
    head = " ".join([".subckt", top.name, *top.ports])
    copy = Copy("\n".join([head, *shuffled(lines, rng), f".ends {top.name}"]) + "\n")
    copy.nets = {new: old for old, new in net_names.items()}
    copy.devices = {new: old for new, (old, *_) in zip(device_names, devices)}
    return copy


def write_copy(out_dir):
    """Write the copy of the committed cells to out_dir/bandgap.spice and return its path."""
    texts = [(ROOT / path).read_text() for path in SOURCES]
    copy = renamed_cell(texts)
    path = Path(out_dir) / f"{CELL}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    head = (f"* {CELL}: generated by tests/extracted.py from {', '.join(SOURCES)}; a test copy flattened and "
            "renamed as an extraction would be, not an extracted netlist")
    path.write_text(head + "\n" + copy)
    return path


def copy_config(root, copy_path, out):
    """Write signoff/bandgap.toml of the project at root to out, with the bandgap cell's schematic set to the
    copy; return out."""
    root = Path(root).resolve()
    try:
        relative = Path(copy_path).resolve().relative_to(root)
    except ValueError:
        raise ValueError(f"the copy {copy_path} lies outside the project at {root}") from None
    source = (root / CONFIG).read_text()
    setting = f'schematic = "{relative.as_posix()}"'

    # find the bandgap [[cell]] table
    lines = source.splitlines()
    table, start, end = None, None, None
    for k, line in enumerate(lines):
        if re.match(r"\s*\[", line):
            if start is not None and end is None:
                end = k
            table = line.strip()
        elif table == "[[cell]]" and re.fullmatch(rf'\s*name\s*=\s*"{CELL}"\s*(#.*)?', line):
            start = k
    if start is None:
        raise ValueError(f"{CONFIG} has no [[cell]] named {CELL}")
    end = len(lines) if end is None else end

    # set its schematic, in place of any it had
    old = [k for k in range(start, end) if re.match(r"\s*schematic\s*=", lines[k])]
    if old:
        lines[old[0]] = setting
    else:
        lines.insert(start + 1, setting)
    text = "\n".join(lines) + "\n"

    # check that only the schematic changed
    before, after = tomllib.loads(source), tomllib.loads(text)
    entry = next(cell for cell in after["cell"] if cell.get("name") == CELL)
    entry.pop("schematic")
    for cell in before["cell"]:
        if cell.get("name") == CELL:
            cell.pop("schematic", None)
    if before != after:
        raise ValueError(f"setting the schematic of {CELL} changed more of {CONFIG}")

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def number(word):
    try:
        return float(word.rstrip(","))
    except ValueError:
        return None


def read_log(path):
    """Return ({figure: [values]}, {(prefix, words, occurrence): [numbers]}) of one log.

    A point line's words are its words with each number put as #, so that lines pair by their words and,
    among lines of the same words, by their order."""
    figures, points, seen = {}, {}, {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if found := FIGURE.match(line):
            if (value := number(found[2])) is not None:
                figures.setdefault(found[1].lower(), []).append(value)
        elif found := POINT.match(BOOKKEEPING.sub("", line)):
            tokens = found[2].split()
            # skip a command's progress lines, which name the run folder
            if any("/" in token for token in tokens):
                continue
            shape = (found[1], " ".join("#" if number(token) is not None else token for token in tokens))
            seen[shape] = seen.get(shape, 0) + 1
            tries = number(tokens[tokens.index("tries") + 1]) if "tries" in tokens[:-1] else None
            points[(*shape, seen[shape])] = ([value for value in map(number, tokens) if value is not None], tries)
    return figures, points


def close(first, second, relative, floor=0.0):
    if math.isnan(first) or math.isnan(second):
        return math.isnan(first) and math.isnan(second)
    return abs(first - second) <= max(relative * max(abs(first), abs(second)), floor)


def compare_logs(label, reference, copy, tolerance, routes=None):
    """Return the misses between two logs: every figure within tolerance, and every point line that
    both netlists solved on the same try. A point solved on another try took another route, and goes
    into routes, a list, instead, as does a count of the points solved again."""
    misses = []
    ref_figures, ref_points = read_log(reference)
    copy_figures, copy_points = read_log(copy)

    # figure lines
    for name in sorted(ref_figures.keys() | copy_figures.keys()):
        old, new = ref_figures.get(name, []), copy_figures.get(name, [])
        if len(old) != len(new):
            misses.append(f"{label}: {name} printed {len(old)} times in the reference, {len(new)} times on the copy")
            continue
        for k, (a, b) in enumerate(zip(old, new)):
            if close(a, b, tolerance):
                continue
            text = f"{label}: {name}[{k}] = {a:.10g} in the reference, {b:.10g} on the copy"
            if name in ROUTE_FIGURES and routes is not None:
                routes.append(text)
            else:
                misses.append(text)

    # bench point lines
    for key in sorted(ref_points.keys() | copy_points.keys(), key=str):
        prefix, shape, count = key
        line = f"{prefix}: {shape} (#{count})"
        if key not in copy_points:
            misses.append(f"{label}: point line '{line}' only in the reference")
        elif key not in ref_points:
            misses.append(f"{label}: point line '{line}' only on the copy")
        elif ref_points[key][1] != copy_points[key][1]:
            if routes is not None:
                routes.append(f"{label}: point line '{line}' solved on try {ref_points[key][1]:g} in the reference, "
                              f"{copy_points[key][1]:g} on the copy")
        elif not all(close(a, b, tolerance, POINT_FLOOR) for a, b in zip(ref_points[key][0], copy_points[key][0])):
            misses.append(f"{label}: point line '{line}' reads {ref_points[key][0]} in the reference, "
                          f"{copy_points[key][0]} on the copy")
    return misses


def runs(folder, bench, prefix):
    place = Path(folder) / bench
    if not place.is_dir():
        return set()
    return {run.name for run in place.iterdir() if run.is_dir() and run.name.startswith(prefix)}


def compare_runs(reference_dir, copy_dir, benches, tolerance=1e-6, prefix="", routes=None):
    """Return the misses between two signoff spec folders, over the runs of the benches whose folder names
    start with prefix; an empty list when every figure and every point line solved on the same try
    agrees. Points solved on another try go into routes, a list, when given."""
    misses = []
    for bench in benches:
        old, new = runs(reference_dir, bench, prefix), runs(copy_dir, bench, prefix)
        if not old | new:
            misses.append(f"{bench}: no run{' at ' + prefix if prefix else ''} on either side")
        for run in sorted(old ^ new):
            misses.append(f"{bench}/{run}: run only {'in the reference' if run in old else 'on the copy'}")
        for run in sorted(old & new):
            label = f"{bench}/{run}"
            here, there = Path(reference_dir) / bench / run, Path(copy_dir) / bench / run
            logs = [name for name in LOGS if (here / name).is_file() or (there / name).is_file()]
            if not logs:
                misses.append(f"{label}: no log on either side")
            for name in logs:
                if not (here / name).is_file() or not (there / name).is_file():
                    side = "reference" if (here / name).is_file() else "copy"
                    misses.append(f"{label}: {name} only on the {side} side")
                else:
                    misses += compare_logs(f"{label}/{name}", here / name, there / name, tolerance, routes)
    return misses

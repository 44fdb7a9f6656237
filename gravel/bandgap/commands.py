"""Bandgap command benches"""

import argparse
import functools
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import release, tc
from .design import load_design
from .emit import render_bench

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "bandgap.toml"
TOP = "bandgap"
DUT = "xdut"
PREFIX = "sky130_fd_pr__"

# The kit's resistor: widths that wrap the generic subcircuit as x0, whose body rbody ngspice turns
# into a B source because its value holds v()
RES = PREFIX + "res_xhigh_po"
RES_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
BODY = "brbody"

# Start-up pull-down: the kit subcircuit and the MOSFET inside it that @m probes read
PULLDOWN = PREFIX + "nfet_g5v0d10v5"
PULLDOWN_INNER = "m" + PULLDOWN
PULLDOWN_GATE = "su"
PULLDOWN_DRAIN = "pg"

# Nodes of each primitive element ahead of its value or model; other letters take every positional
# word but the last as nodes, as an X line does
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4,
         "d": 2, "j": 3, "z": 3, "m": 4, "k": 0, "t": 4, "s": 4, "w": 2, "o": 4, "u": 3}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """A netlist that the command benches cannot read, or that lacks a device they probe."""


class CommandError(ValueError):
    """A run that cannot start: no signoff environment, deck function or post-processor."""


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    """A kit device under the bench's instance, with its ngspice path and its nets named in the top cell."""

    path: str
    cell: str
    nets: list
    params: dict


def _words(line, number):
    """Split a card into words, keeping braces and quotes whole and joining name = value."""
    words, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            quote = None if char == quote else quote
        elif char in "'\"":
            current += char
            quote = char
        elif char == "{":
            current += char
            depth += 1
        elif char == "}":
            if depth == 0:
                raise NetlistError(f"line {number}: unmatched brace: {line}")
            current += char
            depth -= 1
        elif char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise NetlistError(f"line {number}: unclosed {'brace' if depth else 'quote'}: {line}")
    if current:
        words.append(current)

    # join name = value and name= value
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    if any(word.startswith("=") or word.endswith("=") for word in joined):
        raise NetlistError(f"line {number}: parameter without a name or value: {line}")
    return joined


def _cards(text):
    """Yield (line number, card) of a netlist in lower case, comments dropped and continuations joined."""
    card, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(;|\s\$|//).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if card is None:
                raise NetlistError(f"line {number}: continuation with no card before it: {raw.strip()}")
            card += " " + line[1:]
            continue
        if card is not None:
            yield start, card.lower()
        card, start = line, number
    if card is not None:
        yield start, card.lower()


def _split(words, number, card):
    """Return the positional words and the parameters of an element, refusing a node after a parameter."""
    positional, params = [], {}
    for word in words:
        if word == "params:":
            continue
        if "=" in word:
            name, _, value = word.partition("=")
            params[name] = value
        elif params:
            raise NetlistError(f"line {number}: node or model after a parameter: {card}")
        else:
            positional.append(word)
    return positional, params


def _instance(words, number, card):
    name = words[0]
    positional, params = _split(words[1:], number, card)
    letter = name[0]
    if not letter.isalpha():
        raise NetlistError(f"line {number}: not an element: {card}")
    count = NODES.get(letter)
    if count is None:
        if len(positional) < 2:
            raise NetlistError(f"line {number}: {name} needs nodes and a cell name: {card}")
        return Instance(name, positional[:-1], positional[-1], params)
    if len(positional) < count:
        raise NetlistError(f"line {number}: {name} needs {count} nodes: {card}")
    rest = positional[count:]
    cell = rest[0] if rest and rest[0][0].isalpha() else ""
    return Instance(name, positional[:count], cell, params)


def parse(text):
    """Return {name: Subcircuit} of the subcircuits a netlist defines, the first of each name as ngspice keeps it."""
    found, current = {}, None
    for number, card in _cards(text):
        words = _words(card, number)
        keyword = words[0]

        # subcircuit bounds
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {current.name}, which is not read")
            positional, _ = _split(words[1:], number, card)
            if not positional:
                raise NetlistError(f"line {number}: .subckt without a name")
            current = Subcircuit(positional[0], positional[1:])
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends with no .subckt open")
            found.setdefault(current.name, current)
            current = None
            continue
        if keyword == ".end":
            break

        # other control cards and top-level elements
        if keyword.startswith(".") or current is None:
            continue
        current.instances.append(_instance(words, number, card))
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return found


def devices(subcircuits, top=TOP, path=DUT):
    """Return the devices below top that the netlist does not define, walking its own subcircuits."""
    if top not in subcircuits:
        raise NetlistError(f"the netlist defines no .subckt {top}")
    found = []

    def walk(cell, prefix, nets, stack):
        if cell.name in stack:
            raise NetlistError(f".subckt {cell.name} instantiates itself through {' '.join(stack)}")
        for instance in cell.instances:
            named = [nets.get(net, net if net == "0" else f"{prefix}{net}") for net in instance.nets]
            inner = f"{path}.{prefix}{instance.name}"
            below = subcircuits.get(instance.cell) if instance.name.startswith("x") else None
            if below is None:
                found.append(Device(inner, instance.cell, named, instance.params))
                continue
            if len(below.ports) != len(instance.nets):
                raise NetlistError(f"{instance.name} in {cell.name} gives {len(instance.nets)} nets to "
                                   f"{below.name}, which has {len(below.ports)} ports")
            walk(below, f"{prefix}{instance.name}.", dict(zip(below.ports, named)), stack + [cell.name])

    cell = subcircuits[top]
    walk(cell, "", {port: port for port in cell.ports}, [])
    return found


def spice_number(text):
    """Return the value of a SPICE number such as 1, 2.5u or {3}, or None for an expression."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip("{}'\" "))
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# res_xhigh_po bodies
def _body(device):
    if device.cell == RES:
        return f"b.{device.path}.{BODY}"
    if device.cell.startswith(RES + "_"):
        if device.cell[len(RES) + 1:] not in RES_WIDTHS:
            raise NetlistError(f"{device.path} is a {device.cell}, a width the kit does not give")
        return f"b.{device.path}.x0.{BODY}"
    return None


def bodies_in(text):
    """Return the B source of every res_xhigh_po body below the bandgap cell, in netlist order."""
    return [body for body in map(_body, devices(parse(text))) if body]


@functools.cache
def design_body_count(path=DESIGN):
    """Return the count of res_xhigh_po segments in the cell rendered from the design point."""
    from .emit import render
    views = render(load_design(path), netlist=True, benches=False)
    return len(bodies_in("\n".join(views.values())))


def res_bodies(text, least=None):
    """Return the B source of every res_xhigh_po body in the netlist, refusing fewer than the design
    point holds (or than least)."""
    bodies = bodies_in(text)
    least = design_body_count() if least is None else least
    if not bodies:
        raise NetlistError(f"the bandgap cell holds no {RES} body")
    if len(bodies) < least:
        raise NetlistError(f"the bandgap cell holds {len(bodies)} {RES} bodies, fewer than the {least} of the design point")
    return bodies


# start-up pull-down
def pulldowns(text):
    """Return the @m probe stem of each start-up pull-down: a PULLDOWN device in the bandgap cell
    with its gate on su and a diffusion on pg, either way round."""
    found = []
    for device in devices(parse(text)):
        if device.cell != PULLDOWN or len(device.nets) != 4:
            continue
        drain, gate, source, _ = device.nets
        if gate != PULLDOWN_GATE or PULLDOWN_DRAIN not in (drain, source):
            continue
        multiple = device.params.get("m", "1")
        if spice_number(multiple) != 1:
            raise NetlistError(f"pull-down {device.path} has m={multiple}; an @m probe reads one of the devices")
        found.append(f"m.{device.path}.{PULLDOWN_INNER}")
    if not found:
        raise NetlistError(f"no {PULLDOWN} in the bandgap cell has its gate on {PULLDOWN_GATE} and a diffusion on {PULLDOWN_DRAIN}")
    return found


# runner
def _post(bench):
    """Return the post-processor of a bench: it takes the log's path in a list, prints the figures
    and returns an exit code."""
    if bench == "tc_card":
        return tc.main
    if bench == "tc_card_codes":
        return lambda argv: tc.main([*argv, "--codes"])
    return release.leak_main


# Benches, with the keyword of the devices that each needs and the finder of those devices
BENCHES = {"tc_card": ("bodies", res_bodies), "tc_card_codes": ("bodies", res_bodies),
           "leak": ("pulldowns", pulldowns)}


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise CommandError(f"{name} is not set: run under signoff")
    return Path(value)


def _first_error(log):
    for line in log.read_text(errors="replace").splitlines():
        if re.match(r"\s*error\b", line, re.I):
            return line.strip()
    return None


def write_deck(deck, folder, header, netlist):
    """Write run.sp: the deck's title, the corner's header and the cells, then the rest of the deck."""
    title, _, rest = deck.partition("\n")
    if not title.strip():
        raise CommandError("the rendered deck has no title line")
    path = folder / "run.sp"
    path.write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{rest}')
    return path


def simulate(folder):
    """Run ngspice on run.sp in folder, output to run.log; return (return code, log path)."""
    log = folder / "run.log"
    log.unlink(missing_ok=True)

    # Line-buffer stdout, because a message on stderr can otherwise land inside a printed figure.
    command = ["ngspice", "-b", "run.sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            output.write(f"Error: {error}\n")
            return 127, log
    return done.returncode, log


def main(argv=None, render=None, post=None):
    parser = argparse.ArgumentParser(prog="python -m gravel.bandgap.commands",
                                     description="Run a bandgap bench on the netlist that signoff gives")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    keyword, finder = BENCHES[args.bench]
    tag = args.bench

    # read the cells and render the deck
    try:
        folder = _environment("SIGNOFF_DIR")
        header = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        found = finder(netlist.read_text())
        print(f"{tag}: {len(found)} {keyword} in {netlist.name}", file=sys.stderr, flush=True)
        render = render or render_bench
        post = post or _post(args.bench)
        deck = render(load_design(os.path.relpath(DESIGN)), args.bench, **{keyword: found})
        deck_path = write_deck(deck, folder, header, netlist)
    except OSError as error:
        print(f"{tag}: file unreadable: {error}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 2

    # simulate
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"{tag}: ngspice on {deck_path} at {corner}", file=sys.stderr, flush=True)
    code, log = simulate(folder)
    if not log.is_file():
        print(f"{tag}: ngspice left no {log}", file=sys.stderr)
        return 1
    if code != 0:
        reason = _first_error(log) or "no error line in the log"
        print(f"{tag}: ngspice exited with {code} at {corner}: {reason}; see {log}", file=sys.stderr)
        return code if code > 0 else 1

    # read the figures
    sys.stdout.flush()
    code = post([str(log)])
    if code:
        print(f"{tag}: the post-processor refused {log} with {code}", file=sys.stderr)
    return code


if __name__ == "__main__":
    raise SystemExit(main())
